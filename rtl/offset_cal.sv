// Sampler offset calibration, a successive-approximation search of all seven trims at once.
module offset_cal #(
  parameter int SETTLE_CYCLES = 6    // ck4 cycles a new code gets before its words are counted
) (
  input  logic        word_clock,
  input  logic        rst_n,
  input  logic        cal,
  input  logic [55:0] samples,       // from capture, index 7 * ui + phase
  output logic [41:0] trim,          // phase k at [6k+5:6k], sign-magnitude
  output logic        done,          // search finished, cleared while cal is low
  output logic [6:0]  cal_fail
);

  // STEP TIMING
  // The search runs on the word clock, so that nothing crosses from ck4, and
  // a word clock of samples holds the two demux words loaded 2 and 1 ck4
  // cycles before its edge. A code changes at a word-clock edge, and the pairs
  // counted are the first four whose older word is loaded SETTLE_CYCLES or
  // more ck4 cycles later, an odd count being rounded up by one. Four pairs
  // are the 8 ck4 words of 4 bits, 32 decisions a phase.
  localparam int FIRST_SUM  = (SETTLE_CYCLES + 1) / 2 + 1;
  localparam int DECIDE     = FIRST_SUM + 4;
  localparam int TICK_WIDTH = $clog2(DECIDE + 1);

  logic [6:0][3:0] ones;             // 1s of a phase in this pair of words

  always_comb
    for (int phase = 0; phase < 7; phase++) begin
      ones[phase] = '0;
      for (int ui = 0; ui < 8; ui++)
        ones[phase] = ones[phase] + 4'(samples[7 * ui + phase]);
    end

  // SEARCH
  // found holds the offset-binary result u, 0 to 63, and the code is u - 32
  // clipped at -31 so that it fits sign-magnitude.
  logic                  running_q;
  logic [2:0]            bit_q;
  logic [TICK_WIDTH-1:0] tick_q;
  logic [6:0][5:0]       count_q;    // 1s of the step, 0 to 32
  logic [6:0][5:0]       found_q;
  logic [6:0][5:0]       code_q;

  logic [6:0][5:0]       trial;
  logic [6:0][5:0]       kept;
  logic [6:0][5:0]       next_trial;
  logic [5:0]            next_bit;

  function automatic logic [5:0] code_of(input logic [5:0] value);
    if (value[5])
      return {1'b0, value[4:0]};
    else if (value == 6'd0)
      return {1'b1, 5'd31};
    else
      return {1'b1, 5'(6'd32 - value)};
  endfunction

  // A tie of 16 out of 32 counts as 0, so the bit is dropped and the search
  // takes the lower of the two codes.
  always_comb begin
    next_bit = (bit_q == 3'd0) ? 6'd0 : 6'd1 << (bit_q - 3'd1);
    for (int phase = 0; phase < 7; phase++) begin
      trial[phase]      = found_q[phase] | (6'd1 << bit_q);
      kept[phase]       = (count_q[phase] > 6'd16) ? trial[phase] : found_q[phase];
      next_trial[phase] = kept[phase] | next_bit;
    end
  end

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      running_q <= 1'b0;
      done      <= 1'b0;
      bit_q     <= '0;
      tick_q    <= '0;
      count_q   <= '0;
      found_q   <= '0;
      code_q    <= '0;
      cal_fail  <= '0;
    end else if (!cal) begin
      // a search cut short by the time-out leaves every code at 0
      running_q <= 1'b0;
      done      <= 1'b0;
      if (running_q) begin
        code_q   <= '0;
        cal_fail <= '0;
      end
    end else if (!running_q && !done) begin
      running_q <= 1'b1;
      bit_q     <= 3'd5;
      tick_q    <= '0;
      count_q   <= '0;
      found_q   <= '0;
      cal_fail  <= '0;
      for (int phase = 0; phase < 7; phase++)
        code_q[phase] <= code_of(6'd32);
    end else if (running_q) begin
      if (int'(tick_q) >= FIRST_SUM && int'(tick_q) < DECIDE)
        for (int phase = 0; phase < 7; phase++)
          count_q[phase] <= count_q[phase] + 6'(ones[phase]);

      if (int'(tick_q) == DECIDE) begin
        found_q <= kept;
        count_q <= '0;
        tick_q  <= '0;
        for (int phase = 0; phase < 7; phase++)
          code_q[phase] <= code_of(next_trial[phase]);
        if (bit_q == 3'd0) begin
          running_q <= 1'b0;
          done      <= 1'b1;
          for (int phase = 0; phase < 7; phase++)
            cal_fail[phase] <= kept[phase] == 6'd63 || kept[phase] == 6'd0;
        end else
          bit_q <= bit_q - 3'd1;
      end else
        tick_q <= tick_q + 1'b1;
    end

  assign trim = code_q;

endmodule
