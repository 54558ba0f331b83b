Termination dither study
========================

Real-number model at ss_1p08V_m40C, with the parameters that the block simulations of a model bench run at that corner made. Each variant is a copy of the logic with only its dither changed. INL comes from the code density of a coherent sine of 2,097,152 conversions that overdrives the range by 0.5 dB, and SNDR from the FFT of 65,536 conversions of a -0.5 dBFS sine near fs/64. Calibrated weights were trained on that sine for 200,000 conversions and then frozen. Made by ``make model-study``.

.. list-table::
   :header-rows: 1

   * - Dither
     - Weights
     - INL (LSB)
     - SNDR (dB)
   * - each half from its own LFSR bit (as built)
     - nominal
     - 0.725
     - 58.38
   * - each half from its own LFSR bit (as built)
     - calibrated
     - 0.211
     - 59.58
   * - no dither
     - nominal
     - 0.753
     - 59.18
   * - no dither
     - calibrated
     - 0.536
     - 59.88
   * - half B the inverse of half A
     - nominal
     - 0.728
     - 58.71
   * - half B the inverse of half A
     - calibrated
     - 0.354
     - 59.44
