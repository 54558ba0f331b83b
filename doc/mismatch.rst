Mismatch records
================

Written by ``scripts/sweeps.py mismatch`` (``make mismatch``) from ``signoff sim signoff/intsplitsar.toml``, on the netlists that the configuration names.

Comparator
----------

200 fixed-seed mismatch samples at ss_1p08V_m40C, each decision taken 0.5 mV beyond its own trip point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst decision time
     - 2.298 ns
   * - trip point mean
     - +0.38 mV
   * - trip point sigma
     - 2.55 mV
   * - largest trip point magnitude
     - 6.42 mV

Converter offsets before calibration
------------------------------------

First conversion after reset at vin_fs = 0 and tt_1p20V_27C, with nominal devices and in 8 fixed-seed mismatch samples. A half's value is its own result in output LSB with nominal weights, and the converter's is dout - 512.

.. list-table::
   :header-rows: 1

   * - Run
     - Half A (LSB)
     - Half B (LSB)
     - Converter (LSB)
   * - nominal devices
     - +0.5
     - -0.5
     - +0
   * - sample 1
     - -2.5
     - -1.5
     - -2
   * - sample 2
     - +0.5
     - +0.5
     - +1
   * - sample 3
     - +1.5
     - -2.5
     - +0
   * - sample 4
     - +1.5
     - +0.5
     - +1
   * - sample 5
     - +0.5
     - +2.5
     - +2
   * - sample 6
     - +2.5
     - -0.5
     - +1
   * - sample 7
     - +1.5
     - +0.5
     - +1
   * - sample 8
     - -0.5
     - -0.5
     - +0
   * - rms of the 8 samples
     - 1.58
     - 1.41
     - 1.22
