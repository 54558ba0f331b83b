Crossed corners
===============

Written by ``scripts/sweeps.py crossed`` (``make crossed``) from ``signoff sim sweeps/crossed.toml``, schematic netlists except where the configuration names a layout. Each bench ran once at each crossing, and a value marked (over) is past the limit beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_1p32V_m40C
     - ff_1p08V_85C
     - ss_bcs_1p08V_m40C
     - ff_wcs_1p32V_85C
     - sf_1p08V_m40C
     - fs_1p08V_m40C
   * - comparator.delay_ns
     - max 12
     - 1.5
     - 1.063
     - 2.123
     - 0.8336
     - 1.533
     - 1.387
   * - comparator.offset_mv
     - 
     - 0.1587
     - 0.144
     - 0.144
     - 0.2368
     - 0.144
     - 0.1538
   * - comparator.kickback_mv
     - 
     - 1.11e-13
     - 0.0001
     - 1.11e-13
     - 1.11e-13
     - 1.11e-13
     - 1.11e-13
   * - comparator_noise.noise_uv
     - 
     - 207.2
     - 298.9
     - 188.4
     - 322.8
     - 195
     - 191.4
   * - settle.error_lsb at vin_fs_-1.0
     - max 0.5
     - 0.0005832
     - 0.02669
     - 0.008198
     - 0.03638
     - 
     - 
   * - settle.error_lsb at vin_fs_0.0
     - max 0.5
     - 0.0003005
     - 0.0003078
     - 0.00439
     - 0.0003487
     - 
     - 
   * - settle.error_lsb at vin_fs_1.0
     - max 0.5
     - 8.633e-05
     - 0.02727
     - 0.008669
     - 0.03699
     - 
     - 
   * - stress.voltage_v at vdd_1.08
     - max 1.65
     - 1.337
     - 1.25
     - 1.3
     - 1.288
     - 
     - 
   * - stress.gate_v at vdd_1.08
     - 
     - 1.259
     - 1.194
     - 1.218
     - 1.238
     - 
     - 
   * - stress.voltage_v at vdd_1.32
     - max 1.65
     - 1.603
     - 1.505
     - 1.563
     - 1.557
     - 
     - 
   * - stress.gate_v at vdd_1.32
     - 
     - 1.529
     - 1.45
     - 1.478
     - 1.504
     - 
     - 
   * - convert.error_lsb at reset_clocks_2.0_vin_fs_-0.494
     - max 3
     - 0.072
     - 0.928
     - 0.072
     - 0.072
     - 
     - 
   * - convert.power_uw at reset_clocks_2.0_vin_fs_-0.494
     - 
     - 23.13
     - 24.48
     - 20.08
     - 30.16
     - 
     - 
   * - convert.vcm_offset_mv at reset_clocks_2.0_vin_fs_-0.494
     - max 40
     - 22.13
     - 9.08
     - 21.38
     - 14.5
     - 
     - 
   * - convert.error_lsb at reset_clocks_2.0_vin_fs_0.9
     - max 3
     - 0.2
     - 0.8
     - 0.2
     - 0.8
     - 
     - 
   * - convert.power_uw at reset_clocks_2.0_vin_fs_0.9
     - 
     - 18.52
     - 20.62
     - 16.19
     - 25
     - 
     - 
   * - convert.vcm_offset_mv at reset_clocks_2.0_vin_fs_0.9
     - max 40
     - 21.99
     - 8.92
     - 21.17
     - 14.35
     - 
     - 
   * - startup.wakeup_us
     - max 4
     - 2.28
     - 2.28
     - 2.28
     - 2.28
     - 
     - 
   * - startup.vcm_in_band_us
     - 
     - 1.468
     - 1.468
     - 1.468
     - 1.468
     - 
     - 
   * - startup.gate_settled_us
     - 
     - 1.468
     - 1.468
     - 1.468
     - 1.468
     - 
     - 
