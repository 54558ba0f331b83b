package model_random;

  // splitmix64, so that every stream is fixed by its seed alone
  class stream;
    longint unsigned state;

    function new(longint unsigned seed);
      state = seed;
    endfunction

    function longint unsigned next();
      longint unsigned z;
      state = state + 64'h9e37_79b9_7f4a_7c15;
      z = state;
      z = (z ^ (z >> 30)) * 64'hbf58_476d_1ce4_e5b9;
      z = (z ^ (z >> 27)) * 64'h94d0_49bb_1331_11eb;
      return z ^ (z >> 31);
    endfunction

    // on (0, 1) and never 0, so that the logarithm below stays finite
    function real uniform();
      longint unsigned bits;
      bits = next() >> 11;
      return (real'(bits) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller, one value a call
    function real gaussian();
      real radius, angle;
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 6.283185307179586 * uniform();
      return radius * $cos(angle);
    endfunction
  endclass

endpackage
