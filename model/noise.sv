// Seeded Gaussian source for sampler noise and clock jitter.
package noise;

  class gaussian;
    local longint unsigned state;
    local bit              spare_ready;
    local real             spare;

    // The seed is scrambled so that neighbouring seeds give unrelated streams.
    function new(input longint unsigned seed);
      state = (seed + 64'd1) * 64'h9e37_79b9_7f4a_7c15;
      repeat (4)
        void'(uniform());
      spare_ready = 1'b0;
    endfunction

    // xorshift64*, 53 bits into (0, 1)
    function real uniform();
      state = state ^ (state >> 12);
      state = state ^ (state << 25);
      state = state ^ (state >> 27);
      return (real'((state * 64'h2545_f491_4f6c_dd1d) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller, unit variance
    function real next();
      real radius;
      real angle;
      if (spare_ready) begin
        spare_ready = 1'b0;
        return spare;
      end
      radius      = $sqrt(-2.0 * $ln(uniform()));
      angle       = 6.283185307179586 * uniform();
      spare       = radius * $sin(angle);
      spare_ready = 1'b1;
      return radius * $cos(angle);
    endfunction
  endclass

endpackage
