package model_source;

  typedef enum int {DC, SINE, RANDOM} shape_t;

  // differential volts; the random value is drawn anew for every conversion
  typedef struct {
    shape_t shape;
    real    level;
    real    amplitude;
    real    frequency;
    real    phase;
    real    low;
    real    high;
  } waveform_t;

  waveform_t waveform;
  real common_mode = 0.5;
  real held = 0.0;

  function automatic void next_conversion(model_random::stream draws);
    if (waveform.shape == RANDOM)
      held = waveform.low + (waveform.high - waveform.low) * draws.uniform();
  endfunction

  function automatic real differential(real t);
    case (waveform.shape)
      SINE: return waveform.amplitude * $sin(6.283185307179586 * waveform.frequency * t + waveform.phase);
      RANDOM: return held;
      default: return waveform.level;
    endcase
  endfunction

  // vinp, or vinn when negative is set
  function automatic real voltage(bit negative, real t);
    real half_swing;
    half_swing = differential(t) / 2.0;
    return negative ? common_mode - half_swing : common_mode + half_swing;
  endfunction

endpackage
