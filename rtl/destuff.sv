// Idle detection, 5-bit hold-off, destuffer and word packer.
module destuff (
  input  logic        word_clock,
  input  logic        rst_n,
  input  logic        idle_enable,
  input  logic        hold,          // forced idle with no wake, words and errors stopped
  input  logic [8:0]  bits,          // decoded, oldest in bit 0
  input  logic [3:0]  bit_count,
  output logic [8:0]  data,          // destuffed, to the checker
  output logic [3:0]  data_count,
  output logic        flush,         // idle entry, placed before data bit flush_at
  output logic [3:0]  flush_at,
  output logic [7:0]  word,
  output logic        word_valid,
  output logic [3:0]  word_bits,
  output logic [7:0]  word2,
  output logic        word2_valid,
  output logic        idle,
  output logic [15:0] stuff_errors
);

  // IDLE DETECTION
  logic        idle_q;
  logic [2:0]  run_q;              // decoded 1s in a row, saturating
  logic [8:0]  valid;
  logic [8:0]  ones_to;            // every bit up to this one is a 1
  logic [8:0]  long_run;           // sixth 1 in a row or later
  logic [8:0]  idle_after;
  logic [8:0]  idle_before;
  logic [8:0]  cut;
  logic [8:0]  wake;
  logic        idle_next;
  logic [3:0]  last_zero;
  logic        any_zero;
  logic [4:0]  run_total;
  logic [2:0]  run_next;
  logic        any_cut;
  logic [3:0]  first_cut;
  logic [3:0]  first_wake;
  logic [3:0]  last_wake;

  logic [8:0]  decoded_q;
  logic [3:0]  decoded_count_q;
  logic [3:0]  head_start_q;       // bits [head_start, head_end) precede the cut
  logic [3:0]  head_end_q;
  logic        head_cut_q;
  logic        tail_live_q;        // bits [tail_start, count) follow the last wake
  logic [3:0]  tail_start_q;

  // The sixth decoded 1 in a row enters idle, because stuffed data never holds
  // the line longer. Every bit in idle is dropped, and the first 0 wakes the
  // lane as the first bit of the burst. Two entries in one word clock (a burst
  // of one or two bits right after an entry) keep only the bits around them.
  // A hold makes every bit an idle bit, so a busy lane enters idle at its
  // first bit and an idle one cannot wake.
  always_comb begin
    for (int index = 0; index < 9; index++) begin
      valid[index]   = index < int'(bit_count);
      ones_to[index] = &(bits | ~(9'h1ff >> (8 - index)));
      if (index >= 5)
        long_run[index] = &bits[index -: 6];
      else
        long_run[index] = ones_to[index] && int'(run_q) >= 5 - index;
      idle_after[index] = hold || (bits[index] && ((idle_enable && long_run[index]) || (idle_q && ones_to[index])));
    end

    for (int index = 0; index < 9; index++) begin
      idle_before[index] = (index == 0) ? idle_q : idle_after[index - 1];
      cut[index]         = valid[index] && !idle_before[index] && idle_after[index];
      wake[index]        = valid[index] && idle_before[index] && !bits[index] && !hold;
    end

    idle_next = idle_q;
    any_zero  = 1'b0;
    last_zero = '0;
    for (int index = 0; index < 9; index++)
      if (valid[index]) begin
        idle_next = idle_after[index];
        if (!bits[index]) begin
          any_zero  = 1'b1;
          last_zero = 4'(index);
        end
      end

    run_total = any_zero ? 5'(bit_count - last_zero - 4'd1) : 5'(run_q) + 5'(bit_count);
    run_next  = (run_total > 5'd7) ? 3'd7 : run_total[2:0];

    any_cut    = |cut;
    first_cut  = '0;
    first_wake = '0;
    last_wake  = '0;
    for (int index = 8; index >= 0; index--) begin
      if (cut[index])
        first_cut = 4'(index);
      if (wake[index])
        first_wake = 4'(index);
    end
    for (int index = 0; index < 9; index++)
      if (wake[index])
        last_wake = 4'(index);
  end

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      idle_q          <= 1'b1;
      run_q           <= '0;
      decoded_q       <= '0;
      decoded_count_q <= '0;
      head_start_q    <= '0;
      head_end_q      <= '0;
      head_cut_q      <= 1'b0;
      tail_live_q     <= 1'b0;
      tail_start_q    <= '0;
    end else begin
      idle_q          <= idle_next;
      run_q           <= run_next;
      decoded_q       <= bits;
      decoded_count_q <= bit_count;
      head_start_q    <= !idle_q ? 4'd0 : (|wake) ? first_wake : bit_count;
      head_end_q      <= any_cut ? first_cut : bit_count;
      head_cut_q      <= any_cut;
      tail_live_q     <= any_cut && !idle_next;
      tail_start_q    <= last_wake;
    end

  // 5-BIT DELAY
  // An idle entry always comes right after five pushed 1s, which are exactly
  // the bits still in the delay, so the entry discards the whole delay.
  logic [4:0]  delay_q;            // oldest in bit 0
  logic [2:0]  delay_fill_q;
  logic [3:0]  head_length;
  logic [8:0]  head;
  logic [13:0] joined_head;
  logic [3:0]  head_total;
  logic [3:0]  head_release;
  logic [3:0]  tail_length;
  logic [8:0]  tail;
  logic [3:0]  tail_release;
  logic [8:0]  release_v;
  logic [3:0]  release_count_v;
  logic [4:0]  delay_v;
  logic [2:0]  delay_fill_v;

  logic [8:0]  release_q;
  logic [3:0]  release_count_q;
  logic        cut_q;
  logic [3:0]  cut_at_q;

  always_comb begin
    head_length  = head_end_q - head_start_q;
    head         = (decoded_q >> head_start_q) & ~(9'h1ff << head_length);
    joined_head  = {9'd0, delay_q & ~(5'h1f << delay_fill_q)} | ({5'd0, head} << delay_fill_q);
    head_total   = 4'(delay_fill_q) + head_length;
    head_release = (head_total > 4'd5) ? head_total - 4'd5 : 4'd0;

    tail_length  = tail_live_q ? decoded_count_q - tail_start_q : 4'd0;
    tail         = (decoded_q >> tail_start_q) & ~(9'h1ff << tail_length);
    tail_release = (tail_length > 4'd5) ? tail_length - 4'd5 : 4'd0;

    if (head_cut_q) begin
      release_v       = (joined_head[8:0] & ~(9'h1ff << head_release))
                      | ((tail & ~(9'h1ff << tail_release)) << head_release);
      release_count_v = head_release + tail_release;
      delay_v         = 5'(tail >> tail_release);
      delay_fill_v    = (tail_length > 4'd5) ? 3'd5 : tail_length[2:0];
    end else begin
      release_v       = joined_head[8:0] & ~(9'h1ff << head_release);
      release_count_v = head_release;
      delay_v         = 5'(joined_head >> head_release);
      delay_fill_v    = (head_total > 4'd5) ? 3'd5 : head_total[2:0];
    end
  end

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      delay_q         <= '0;
      delay_fill_q    <= '0;
      release_q       <= '0;
      release_count_q <= '0;
      cut_q           <= 1'b0;
      cut_at_q        <= '0;
    end else begin
      delay_q         <= delay_v;
      delay_fill_q    <= delay_fill_v;
      release_q       <= release_v;
      release_count_q <= release_count_v;
      cut_q           <= head_cut_q;
      cut_at_q        <= head_release;
    end

  // DESTUFF
  // The bit after four 1s is always dropped, and a 1 there is a stuffing error
  // after which the run starts again. So a bit is dropped when the 1s before it,
  // counted from the last 0, number 4 or 9. Drops are at least five bits
  // apart, so there are at most two a clock.
  logic [2:0]  ones_q;             // 1s since the last 0, modulo 5
  logic [8:0]  present;
  logic [8:0]  before_all_ones;
  logic [8:0]  drop;
  logic [8:0]  once;
  logic [8:0]  kept;
  logic [3:0]  first_drop;
  logic [3:0]  second_drop;
  logic [1:0]  drop_count;
  logic [1:0]  drops_before_cut;
  logic [1:0]  errors_v;
  logic [3:0]  trailing;
  logic        trailing_all;
  logic [3:0]  ones_total;
  logic [2:0]  ones_v;

  logic [8:0]  data_q;
  logic [3:0]  data_count_q;
  logic        flush_q;
  logic [3:0]  flush_at_q;
  logic [1:0]  errors_q;

  always_comb begin
    for (int index = 0; index < 9; index++) begin
      present[index]         = index < int'(release_count_q);
      before_all_ones[index] = (index == 0) || &(release_q | ~(9'h1ff >> (9 - index)));
      drop[index]            = present[index] && before_all_ones[index]
                               && (int'(ones_q) + index == 4 || int'(ones_q) + index == 9);
      if (index >= 5)
        drop[index] = drop[index] || (present[index] && !release_q[index - 5] && &release_q[index - 1 -: 4]);
      if (cut_q && int'(cut_at_q) == index)
        drop[index] = 1'b0;
    end

    first_drop  = 4'd15;
    second_drop = 4'd15;
    for (int index = 8; index >= 0; index--)
      if (drop[index]) begin
        second_drop = first_drop;
        first_drop  = 4'(index);
      end
    drop_count = 2'(first_drop != 4'd15) + 2'(second_drop != 4'd15);

    // remove the first drop, then the second one, now one place lower
    for (int index = 0; index < 9; index++)
      once[index] = (4'(index) < first_drop) ? release_q[index] : (index < 8) ? release_q[index + 1] : 1'b0;
    for (int index = 0; index < 9; index++)
      kept[index] = (4'(index) + 4'd1 < second_drop) ? once[index] : (index < 8) ? once[index + 1] : 1'b0;
    kept = kept & ~(9'h1ff << (release_count_q - 4'(drop_count)));

    drops_before_cut = 2'(first_drop < cut_at_q) + 2'(second_drop < cut_at_q);
    errors_v         = '0;
    for (int index = 0; index < 9; index++)
      errors_v = errors_v + 2'(drop[index] && release_q[index]);

    trailing     = '0;
    trailing_all = 1'b1;
    for (int index = 0; index < 9; index++)
      if (present[index]) begin
        if (release_q[index])
          trailing = trailing + 4'd1;
        else begin
          trailing     = '0;
          trailing_all = 1'b0;
        end
      end
    ones_total = trailing_all ? 4'(ones_q) + trailing : trailing;
    if (cut_q && cut_at_q >= release_count_q)
      ones_v = '0;
    else if (ones_total >= 4'd10)
      ones_v = 3'(ones_total - 4'd10);
    else if (ones_total >= 4'd5)
      ones_v = 3'(ones_total - 4'd5);
    else
      ones_v = ones_total[2:0];
  end

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      ones_q       <= '0;
      data_q       <= '0;
      data_count_q <= '0;
      flush_q      <= 1'b0;
      flush_at_q   <= '0;
      errors_q     <= '0;
    end else begin
      ones_q       <= ones_v;
      data_q       <= kept;
      data_count_q <= release_count_q - 4'(drop_count);
      flush_q      <= cut_q;
      flush_at_q   <= cut_at_q - 4'(drops_before_cut);
      errors_q     <= errors_v;
    end

  assign data       = data_q;
  assign data_count = data_count_q;
  assign flush      = flush_q;
  assign flush_at   = flush_at_q;

  // PACK
  // A cut leaves its remainder as a padded tail word for the next clock, where
  // it goes out first on word. At most three bits follow a cut in the same
  // clock, because the delay refills first, so the packer never holds more than
  // 12 bits beside a tail and two outputs always suffice.
  logic [6:0]  pack_q;
  logic [2:0]  pack_fill_q;
  logic        tail_valid_q;
  logic [7:0]  tail_q;
  logic [3:0]  tail_bits_q;
  logic [3:0]  idle_delay_q;

  logic [3:0]  before_count;
  logic [8:0]  before_bits;
  logic [2:0]  after_count;
  logic [6:0]  after_bits;
  logic [15:0] joined;
  logic [4:0]  total;
  logic [7:0]  rest;
  logic [3:0]  rest_count;
  logic [16:0] errors_sum;

  always_comb begin
    before_count = flush_q ? flush_at_q : data_count_q;
    before_bits  = data_q & ~(9'h1ff << before_count);
    after_count  = 3'(data_count_q - before_count);
    after_bits   = 7'(data_q >> before_count);

    joined = {9'd0, pack_q} | ({7'd0, before_bits} << pack_fill_q);
    total  = 5'(pack_fill_q) + 5'(before_count);
    if (total >= 5'd16) begin
      rest       = '0;
      rest_count = '0;
    end else if (total >= 5'd8) begin
      rest       = joined[15:8];
      rest_count = 4'(total - 5'd8);
    end else begin
      rest       = joined[7:0];
      rest_count = 4'(total);
    end
  end

  assign errors_sum = {1'b0, stuff_errors} + 17'(errors_q);

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      pack_q       <= '0;
      pack_fill_q  <= '0;
      tail_valid_q <= 1'b0;
      tail_q       <= '0;
      tail_bits_q  <= '0;
      word         <= '0;
      word_valid   <= 1'b0;
      word_bits    <= '0;
      word2        <= '0;
      word2_valid  <= 1'b0;
      stuff_errors <= '0;
      idle_delay_q <= '1;
      idle         <= 1'b1;
    end else if (hold) begin
      // the tail word of a burst cut by the hold is dropped with it
      pack_q       <= '0;
      pack_fill_q  <= '0;
      tail_valid_q <= 1'b0;
      tail_q       <= '0;
      tail_bits_q  <= '0;
      word_valid   <= 1'b0;
      word_bits    <= '0;
      word2_valid  <= 1'b0;
      stuff_errors <= '0;
      idle_delay_q <= '1;
      idle         <= 1'b1;
    end else begin
      if (tail_valid_q) begin
        word        <= tail_q;
        word_valid  <= 1'b1;
        word_bits   <= tail_bits_q;
        word2       <= joined[7:0];
        word2_valid <= total >= 5'd8;
      end else begin
        word        <= joined[7:0];
        word_valid  <= total >= 5'd8;
        word_bits   <= (total >= 5'd8) ? 4'd8 : 4'd0;
        word2       <= joined[15:8];
        word2_valid <= total >= 5'd16;
      end

      if (flush_q) begin
        tail_valid_q <= rest_count != 4'd0;
        tail_q       <= rest;
        tail_bits_q  <= rest_count;
        pack_q       <= after_bits;
        pack_fill_q  <= after_count;
      end else begin
        tail_valid_q <= 1'b0;
        pack_q       <= rest[6:0];
        pack_fill_q  <= 3'(rest_count);
      end

      stuff_errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];

      // idle rises one clock after the tail word and falls before the first
      // word of the next burst can arrive
      idle_delay_q <= {idle_delay_q[2:0], idle_q};
      idle         <= idle_delay_q[2] & idle_delay_q[3];
    end

endmodule
