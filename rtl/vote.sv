// Vote integrator and phase picker, one bit per UI out of the 7x samples.
module vote (
  input  logic        word_clock,
  input  logic        rst_n,
  input  logic [55:0] samples,        // index 7 * ui + phase
  input  logic [6:0]  history,        // last UI of the previous pair
  input  logic [6:0]  cal_fail,
  input  logic        clear,          // wrap counts to zero
  output logic [8:0]  bits,           // oldest in bit 0
  output logic [3:0]  bit_count,      // 7, 8 or 9
  output logic [2:0]  pick,
  output logic [15:0] wraps_forward,
  output logic [15:0] wraps_backward
);

  logic [6:0]      mask_q;
  logic [6:0]      mask;
  logic [6:0][2:0] back;
  logic [6:0][2:0] back_q;           // steps back to the nearest unmasked phase
  logic [6:0][2:0] moved;
  logic [6:0][2:0] moved_q;          // pick for each raw pick, off masked phases

  logic [62:0]     stream;
  logic [55:0]     masked;
  logic [6:0][2:0] count;
  logic [55:0]     masked_q;
  logic [6:0]      history_q;
  logic [6:0][2:0] count_q;

  logic [6:0]      top;
  logic [2:0]      lowest;
  logic [2:0]      peak;
  logic [2:0]      candidate;
  logic [2:0]      pick_candidate;
  logic            crossing;
  logic [2:0]      peak_next;
  logic [2:0]      pick_next;
  logic            cross_forward;
  logic            cross_backward;
  logic [1:0]      active_age_q;      // windows in a row that held an edge, up to 3
  logic            counted_q;
  logic [55:0]     picked_samples;
  logic [6:0]      picked_history;
  logic            cross_forward_q;
  logic            cross_backward_q;

  logic [7:0]      column;

  // MASK TABLES
  // A mask with every phase set would leave nothing to pick, so it is ignored.
  // The tables follow cal_fail two word clocks late, which only matters while
  // calibration changes it.
  assign mask = &mask_q ? 7'd0 : mask_q;

  always_comb
    for (int phase = 0; phase < 7; phase++) begin
      back[phase] = 3'd0;
      for (int step = 6; step >= 0; step--)
        if (!mask[(phase - step + 7) % 7])
          back[phase] = 3'(step);

      moved[phase] = 3'(phase);
      for (int step = 6; step >= 0; step--)
        if (!mask[(phase + step) % 7])
          moved[phase] = 3'((phase + step) % 7);
    end

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      mask_q  <= '0;
      back_q  <= '0;
      moved_q <= {3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0};
    end else begin
      mask_q  <= cal_fail;
      back_q  <= back;
      moved_q <= moved;
    end

  // MASKED SAMPLES AND COUNTS
  // A masked phase copies the previous phase, phase 0 copying phase 6 of the
  // UI before, so it adds no transition of its own. Position k counts the
  // edges between samples k-1 and k over UIs 1 to 7.
  assign stream = {samples, history};

  always_comb begin
    for (int index = 0; index < 56; index++)
      masked[index] = stream[index + 7 - int'(back_q[index % 7])];

    for (int phase = 0; phase < 7; phase++) begin
      count[phase] = 3'd0;
      for (int ui = 1; ui < 8; ui++)
        count[phase] = count[phase] + 3'(masked[7 * ui + phase] ^ masked[7 * ui + phase - 1]);
    end
  end

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      masked_q  <= '0;
      history_q <= '0;
      count_q   <= '0;
    end else begin
      masked_q  <= masked;
      history_q <= history;
      count_q   <= count;
    end

  // PEAK AND PICK
  // Ties keep the current peak when it is among the maxima, otherwise the
  // lowest index wins. An empty window (a held line in idle) ties all seven,
  // so the pick stays frozen. The data phase sits 3 steps after the peak and
  // moves forward off a masked phase.
  function automatic logic [2:0] data_phase(input logic [2:0] from_peak);
    return moved_q[(from_peak > 3'd3) ? from_peak - 3'd4 : from_peak + 3'd3];
  endfunction

  // A move of 1 to 3 steps is forward and one of 4 to 6 backward, and it
  // crosses the UI boundary when the index wraps the other way.
  function automatic logic wraps_forward_from(input logic [2:0] from, input logic [2:0] to);
    return (to < from) && (from - to) >= 3'd4;
  endfunction

  function automatic logic wraps_backward_from(input logic [2:0] from, input logic [2:0] to);
    return (to > from) && (to - from) >= 3'd4;
  endfunction

  // Edges that straddle two positions split their count between them, and at
  // the 6/0 boundary that made the pick wrap forward and straight back. A move
  // across the boundary therefore needs two more edges at the new peak than at
  // the old one.
  always_comb begin
    for (int phase = 0; phase < 7; phase++) begin
      top[phase] = 1'b1;
      for (int other = 0; other < 7; other++)
        if (count_q[other] > count_q[phase])
          top[phase] = 1'b0;
    end

    lowest = 3'd0;
    for (int phase = 6; phase >= 0; phase--)
      if (top[phase])
        lowest = 3'(phase);

    candidate      = top[peak] ? peak : lowest;
    pick_candidate = data_phase(candidate);
    crossing       = wraps_forward_from(pick, pick_candidate) || wraps_backward_from(pick, pick_candidate);
    if (crossing && 4'(count_q[candidate]) < 4'(count_q[peak]) + 4'd2)
      peak_next = peak;
    else
      peak_next = candidate;
    pick_next = data_phase(peak_next);

    cross_forward  = wraps_forward_from(pick, pick_next);
    cross_backward = wraps_backward_from(pick, pick_next);
  end

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      peak             <= 3'd0;
      pick             <= 3'd3;
      cross_forward_q  <= 1'b0;
      cross_backward_q <= 1'b0;
      active_age_q     <= '0;
      counted_q        <= 1'b0;
      picked_samples   <= '0;
      picked_history   <= '0;
    end else begin
      peak             <= peak_next;
      pick             <= pick_next;
      cross_forward_q  <= cross_forward;
      cross_backward_q <= cross_backward;
      active_age_q     <= !(|count_q) ? 2'd0 : (active_age_q == 2'd3) ? 2'd3 : active_age_q + 2'd1;
      counted_q        <= active_age_q == 2'd3;
      picked_samples   <= masked_q;
      picked_history   <= history_q;
    end

  // BIT SELECT
  // A forward crossing drops the first UI, whose sample repeats the last bit
  // of the previous pair. A backward crossing first emits the sample of the
  // previous pair's last UI, a bit that would otherwise be skipped. A crossing
  // within the first three windows after an empty one is the pick finding a new
  // burst, not a drift, so it is not counted as a wrap: the first window of a
  // burst may hold too few edges to move the pick across the boundary.
  always_comb
    for (int ui = 0; ui < 8; ui++)
      column[ui] = picked_samples[7 * ui + int'(pick)];

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      bits           <= '0;
      bit_count      <= '0;
      wraps_forward  <= '0;
      wraps_backward <= '0;
    end else begin
      if (cross_forward_q) begin
        bits      <= {2'b00, column[7:1]};
        bit_count <= 4'd7;
      end else if (cross_backward_q) begin
        bits      <= {column, picked_history[pick]};
        bit_count <= 4'd9;
      end else begin
        bits      <= {1'b0, column};
        bit_count <= 4'd8;
      end

      if (clear) begin
        wraps_forward  <= '0;
        wraps_backward <= '0;
      end else begin
        if (cross_forward_q && counted_q && wraps_forward != 16'hffff)
          wraps_forward <= wraps_forward + 16'd1;
        if (cross_backward_q && counted_q && wraps_backward != 16'hffff)
          wraps_backward <= wraps_backward + 16'd1;
      end
    end

endmodule
