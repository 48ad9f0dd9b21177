// Self-synchronising PRBS7 checker (x^7 + x^6 + 1) on the destuffed bits.
module prbs7_check (
  input  logic        word_clock,
  input  logic        rst_n,
  input  logic        clear,         // lock, history and totals to zero
  input  logic [8:0]  bits,          // oldest in bit 0
  input  logic [3:0]  bit_count,
  input  logic        flush,         // idle entry before bit flush_at
  input  logic [3:0]  flush_at,
  output logic        locked,
  output logic [31:0] bit_total,
  output logic [31:0] error_total
);

  logic [6:0]  history_q;          // newest in bit 0
  logic [2:0]  fill_q;             // bits of history since the last idle entry
  logic [2:0]  good_q;             // correct predictions in a row
  logic [3:0]  checked_q;
  logic [3:0]  wrong_q;

  logic [15:0] stream;
  logic [8:0]  ready;
  logic [8:0]  match;
  logic [8:0]  good;
  logic [8:0]  seven;
  logic        any_wrong;
  logic [3:0]  last_wrong;
  logic [3:0]  ready_count;
  logic [4:0]  good_total;
  logic [4:0]  fill_total;
  logic [2:0]  good_next;
  logic [2:0]  fill_next;
  logic [6:0]  history_next;
  logic        locked_next;
  logic [8:0]  checked;
  logic [8:0]  wrong;
  logic [3:0]  checked_sum;
  logic [3:0]  wrong_sum;
  logic [31:0] bit_sum;
  logic [31:0] error_sum;

  // PREDICT AND COMPARE
  // Every bit is predicted from the two taps 6 and 7 bits back. The checker
  // locks at the end of the word clock that completes seven correct
  // predictions in a row and counts from the next one. Idle entry clears the
  // lock and the history count, and at most three bits follow it in a clock,
  // so no bit after it is ever ready in that clock.
  assign stream = {bits, history_q[0], history_q[1], history_q[2], history_q[3],
                   history_q[4], history_q[5], history_q[6]};

  always_comb begin
    for (int index = 0; index < 9; index++) begin
      ready[index]   = index < int'(bit_count) && !(flush && index >= int'(flush_at))
                       && int'(fill_q) + index >= 7;
      match[index]   = bits[index] == (stream[index + 1] ^ stream[index]);
      good[index]    = ready[index] && match[index];
      checked[index] = locked && ready[index];
      wrong[index]   = locked && ready[index] && !match[index];
    end

    // seven good predictions ending at this bit, the run carried in included
    for (int index = 0; index < 9; index++)
      seven[index] = &(good | ~(9'h1ff >> (8 - index)) | ((index >= 7) ? 9'h1ff >> (15 - index) : 9'h000))
                     && (index >= 6 || int'(good_q) >= 6 - index);

    any_wrong   = 1'b0;
    last_wrong  = '0;
    ready_count = '0;
    for (int index = 0; index < 9; index++) begin
      if (ready[index] && !match[index]) begin
        any_wrong  = 1'b1;
        last_wrong = 4'(index);
      end
      ready_count = ready_count + 4'(ready[index]);
    end

    good_total = any_wrong ? 5'(bit_count - last_wrong - 4'd1) : 5'(good_q) + 5'(ready_count);
    fill_total = flush ? 5'(bit_count - flush_at) : 5'(fill_q) + 5'(bit_count);
    if (flush)
      good_next = 3'd0;
    else
      good_next = (good_total > 5'd7) ? 3'd7 : good_total[2:0];
    fill_next   = (fill_total > 5'd7) ? 3'd7 : fill_total[2:0];
    locked_next = !flush && (locked || |seven);

    history_next = '0;
    for (int index = 0; index < 7; index++)
      history_next[index] = stream[int'(bit_count) + 6 - index];
  end

  // COUNT
  // The totals stop within 15 of full scale so that saturation needs no
  // carry out of the 32-bit add.
  always_comb begin
    checked_sum = '0;
    wrong_sum   = '0;
    for (int index = 0; index < 9; index++) begin
      checked_sum = checked_sum + 4'(checked[index]);
      wrong_sum   = wrong_sum + 4'(wrong[index]);
    end
  end

  assign bit_sum   = (&bit_total[31:4]) ? 32'hffff_ffff : bit_total + 32'(checked_q);
  assign error_sum = (&error_total[31:4]) ? 32'hffff_ffff : error_total + 32'(wrong_q);

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      history_q   <= '0;
      fill_q      <= '0;
      good_q      <= '0;
      locked      <= 1'b0;
      checked_q   <= '0;
      wrong_q     <= '0;
      bit_total   <= '0;
      error_total <= '0;
    end else if (clear) begin
      history_q   <= '0;
      fill_q      <= '0;
      good_q      <= '0;
      locked      <= 1'b0;
      checked_q   <= '0;
      wrong_q     <= '0;
      bit_total   <= '0;
      error_total <= '0;
    end else begin
      history_q   <= history_next;
      fill_q      <= fill_next;
      good_q      <= good_next;
      locked      <= locked_next;
      checked_q   <= checked_sum;
      wrong_q     <= wrong_sum;
      bit_total   <= bit_sum;
      error_total <= error_sum;
    end

endmodule
