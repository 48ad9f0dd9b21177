`timescale 1ns / 1ps

module rx_tb;

  // DESIGN UNDER TEST
  logic        ck4 = 1'b0;
  logic        rst_n = 1'b0;
  logic [27:0] demux_q = '0;
  logic [6:0]  cal_fail = '0;
  logic        idle_enable = 1'b1;
  logic [7:0]  word;
  logic        word_valid;
  logic [3:0]  word_bits;
  logic [7:0]  word2;
  logic        word2_valid;
  logic        word_clock;
  logic [2:0]  pick;
  logic        idle;
  logic [15:0] wraps_forward;
  logic [15:0] wraps_backward;
  logic [15:0] stuff_errors;
  logic        prbs_locked;
  logic [31:0] prbs_bits;
  logic [31:0] prbs_errors;

  cutos_rx dut (
    .ck4            (ck4),
    .rst_n          (rst_n),
    .demux_q        (demux_q),
    .cal_fail       (cal_fail),
    .idle_enable    (idle_enable),
    .hold           (1'b0),
    .word           (word),
    .word_valid     (word_valid),
    .word_bits      (word_bits),
    .word2          (word2),
    .word2_valid    (word2_valid),
    .word_clock     (word_clock),
    .samples        (),
    .pick           (pick),
    .idle           (idle),
    .wraps_forward  (wraps_forward),
    .wraps_backward (wraps_backward),
    .stuff_errors   (stuff_errors),
    .prbs_locked    (prbs_locked),
    .prbs_bits      (prbs_bits),
    .prbs_errors    (prbs_errors)
  );

  // ck4 at 250 MHz, the clock offset being carried by the sample times
  always #2 ck4 = ~ck4;

  localparam int FAULT_NONE     = 0;
  localparam int FAULT_STUCK0   = 1;
  localparam int FAULT_STUCK1   = 2;
  localparam int FAULT_INVERTED = 3;

  localparam int LEAD_UI       = 64;   // held line before the first burst
  localparam int FLUSH_WORDS   = 48;   // ck4 words after the last UI
  localparam int ALIGN_BITS    = 64;
  localparam real JITTER_RMS   = 0.01; // UI

  // TRANSMITTER
  bit          sent[$];                // payload bits, destuffed, in order
  int          burst_first[$];
  int          burst_size[$];
  bit          line[$];                // line level of each UI
  real         jitter[$];              // edge time offset at the start of each UI
  bit          level;
  int          ones;
  logic [6:0]  prbs_state;
  bit          chunk[$];
  int unsigned seed_state;
  int          expected_stuff_errors;
  int          idle_release_word;      // ck4 word at which idle_enable rises, -1 to keep it high

  task automatic prbs_bit(output bit value);
    value      = prbs_state[6] ^ prbs_state[5];
    prbs_state = {prbs_state[5:0], value};
  endtask

  // PRBS7 piece that starts and ends with a 0, at least count bits long and of
  // the same length modulo 8
  task automatic prbs_chunk(input int count);
    bit value;
    chunk.delete();
    do prbs_bit(value); while (value != 1'b0);
    chunk.push_back(1'b0);
    while (chunk.size() < count) begin
      prbs_bit(value);
      chunk.push_back(value);
    end
    while (chunk[chunk.size() - 1] != 1'b0)
      repeat (8) begin
        prbs_bit(value);
        chunk.push_back(value);
      end
  endtask

  task automatic byte_chunk(input logic [7:0] value, input int count);
    chunk.delete();
    repeat (count)
      for (int index = 0; index < 8; index++)
        chunk.push_back(value[index]);
  endtask

  task automatic line_bit(input bit value);
    if (!value)
      level = ~level;
    line.push_back(level);
  endtask

  task automatic hold_line(input int count);
    repeat (count)
      line.push_back(level);
  endtask

  task automatic burst_begin();
    burst_first.push_back(sent.size());
    ones = 0;
  endtask

  task automatic burst_end();
    burst_size.push_back(sent.size() - burst_first[burst_first.size() - 1]);
  endtask

  // stuff a 0 after four 1s, then NRZI with 0 toggling
  int violations;                      // stuffed 0s still to be sent as 1s
  int violation_gap;

  task automatic send_chunk();
    foreach (chunk[index]) begin
      sent.push_back(chunk[index]);
      line_bit(chunk[index]);
      violation_gap = violation_gap + 1;
      if (chunk[index]) begin
        ones = ones + 1;
        if (ones == 4) begin
          // a 1 in the stuffed place, only before a 0 so the line never holds 6 UI
          if (violations > 0 && violation_gap > 200 && index + 1 < chunk.size() && !chunk[index + 1]) begin
            line_bit(1'b1);
            violations    = violations - 1;
            violation_gap = 0;
          end else
            line_bit(1'b0);
          ones = 0;
        end
      end else
        ones = 0;
    end
  endtask

  task automatic new_stream();
    sent.delete();
    burst_first.delete();
    burst_size.delete();
    line.delete();
    level         = 1'b0;
    prbs_state    = 7'b1011001;
    violations    = 0;
    violation_gap = 0;
    expected_stuff_errors = 0;
    idle_release_word     = -1;
    hold_line(LEAD_UI);
  endtask

  // SAMPLING
  task automatic uniform(output real value);
    seed_state = seed_state ^ (seed_state << 13);
    seed_state = seed_state ^ (seed_state >> 17);
    seed_state = seed_state ^ (seed_state << 5);
    value = real'(seed_state) / 4294967296.0;
  endtask

  // sum of twelve uniforms, close enough to a unit Gaussian
  task automatic gauss(output real value);
    real part;
    value = -6.0;
    repeat (12) begin
      uniform(part);
      value = value + part;
    end
  endtask

  task automatic make_jitter(input int unsigned seed);
    real value;
    seed_state = seed;
    jitter.delete();
    repeat (line.size()) begin
      gauss(value);
      jitter.push_back(JITTER_RMS * value);
    end
  endtask

  // line level at time t in ns, edge n lying at n + jitter[n]
  function automatic bit level_at(real t);
    int n;
    if (t < 0.0)
      return line[0];
    n = $rtoi($floor(t));
    if (n >= line.size())
      return line[line.size() - 1];
    if (n + 1 < line.size() && t >= real'(n + 1) + jitter[n + 1])
      return line[n + 1];
    if (t < real'(n) + jitter[n])
      return (n > 0) ? line[n - 1] : line[0];
    return line[n];
  endfunction

  // OUTPUT COLLECTOR
  bit          collecting;
  bit          got[$];
  int          word_size[$];
  int          segment_first_bit[$];
  int          segment_first_word[$];
  int          segment_end_bit[$];
  int          segment_end_word[$];
  int          lock_at;
  int          word2_count;
  int          valid_in_idle;
  int          bad_word_bits;
  int          unknown_outputs;
  bit          idle_before;

  task automatic clear_collector();
    got.delete();
    word_size.delete();
    segment_first_bit.delete();
    segment_first_word.delete();
    segment_end_bit.delete();
    segment_end_word.delete();
    lock_at         = -1;
    word2_count     = 0;
    valid_in_idle   = 0;
    bad_word_bits   = 0;
    unknown_outputs = 0;
    idle_before     = 1'b1;
  endtask

  always @(negedge word_clock)
    if (collecting) begin
      // Icarus 13 misreads $isunknown of this whole concatenation, so the
      // outputs are tested one by one
      if ($isunknown(word) || $isunknown(word_valid) || $isunknown(word_bits) ||
          $isunknown(word2) || $isunknown(word2_valid) || $isunknown(pick) ||
          $isunknown(idle) || $isunknown(wraps_forward) || $isunknown(wraps_backward) ||
          $isunknown(stuff_errors) || $isunknown(prbs_locked) || $isunknown(prbs_bits) ||
          $isunknown(prbs_errors))
        unknown_outputs = unknown_outputs + 1;

      if (idle_before && !idle) begin
        segment_first_bit.push_back(got.size());
        segment_first_word.push_back(word_size.size());
      end

      if (idle && (word_valid || word2_valid))
        valid_in_idle = valid_in_idle + 1;

      if (word_valid) begin
        if (word_bits < 1 || word_bits > 8)
          bad_word_bits = bad_word_bits + 1;
        for (int index = 0; index < word_bits && index < 8; index++)
          got.push_back(word[index]);
        word_size.push_back(word_bits);
      end

      if (word2_valid) begin
        for (int index = 0; index < 8; index++)
          got.push_back(word2[index]);
        word_size.push_back(8);
        word2_count = word2_count + 1;
      end

      if (!idle_before && idle) begin
        segment_end_bit.push_back(got.size());
        segment_end_word.push_back(word_size.size());
      end

      if (prbs_locked && lock_at < 0)
        lock_at = got.size();

      idle_before = idle;
    end

  // CASE RUNNER
  int failures = 0;
  int cases    = 0;
  int case_failures;
  string case_name;

  task automatic fail(input string reason);
    $display("  %s fails: %s", case_name, reason);
    failures      = failures + 1;
    case_failures = case_failures + 1;
  endtask

  // ppm > 0 is a sampling clock faster than the line, which gives forward wraps
  task automatic run_line(input real ppm, input real offset, input int unsigned seed,
                          input int fault_phase, input int fault_kind);
    real tclk;
    real t;
    int  words;
    bit  sample;

    make_jitter(seed);
    tclk  = 1.0 / (1.0 + ppm * 1.0e-6);
    words = $rtoi(real'(line.size()) / (4.0 * tclk)) + FLUSH_WORDS;

    cal_fail    = (fault_kind == FAULT_NONE) ? 7'd0 : 7'(1 << fault_phase);
    idle_enable = idle_release_word < 0;
    rst_n       = 1'b0;
    demux_q     = '0;
    repeat (4) @(posedge ck4);
    #0.5 rst_n = 1'b1;
    clear_collector();
    collecting = 1'b1;

    for (int index = 0; index < words; index++) begin
      @(posedge ck4);
      #1;
      if (index == idle_release_word)
        idle_enable = 1'b1;
      for (int ui = 0; ui < 4; ui++)
        for (int phase = 0; phase < 7; phase++) begin
          t      = offset + (4.0 * index + ui + phase / 7.0) * tclk;
          sample = level_at(t);
          if (phase == fault_phase)
            case (fault_kind)
              FAULT_STUCK0:   sample = 1'b0;
              FAULT_STUCK1:   sample = 1'b1;
              FAULT_INVERTED: sample = ~sample;
              default:        ;
            endcase
          demux_q[4 * phase + ui] = sample;
        end
    end

    @(negedge word_clock);
    collecting = 1'b0;
  endtask

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    cases         = cases + 1;
  endtask

  task automatic common_checks();
    if (unknown_outputs != 0)
      fail($sformatf("%0d word clocks with unknown outputs", unknown_outputs));
    if (valid_in_idle != 0)
      fail($sformatf("%0d words delivered in idle", valid_in_idle));
    if (bad_word_bits != 0)
      fail($sformatf("%0d words with word_bits outside 1 to 8", bad_word_bits));
    if (stuff_errors != expected_stuff_errors)
      fail($sformatf("stuff_errors = %0d, expected %0d", stuff_errors, expected_stuff_errors));
    if (!idle)
      fail("no idle after the last burst");
  endtask

  // first offset in sent[first .. last) that matches ALIGN_BITS of got from start
  function automatic int align(input int start, input int first, input int last);
    bit same;
    if (start < 0 || start + ALIGN_BITS > got.size())
      return -1;
    for (int offset = first; offset + ALIGN_BITS <= last; offset++) begin
      same = 1'b1;
      for (int index = 0; index < ALIGN_BITS && same; index++)
        same = (got[start + index] == sent[offset + index]);
      if (same)
        return offset;
    end
    return -1;
  endfunction

  // in-order comparison with no realignment, a slip counting as errors
  function automatic int compare(input int start, input int stop, input int first, input int last);
    int errors;
    int length;
    errors = 0;
    length = (stop - start < last - first) ? stop - start : last - first;
    for (int index = 0; index < length; index++)
      if (got[start + index] != sent[first + index])
        errors = errors + 1;
    errors = errors + (stop - start - (last - first) < 0 ? last - first - (stop - start)
                                                       : stop - start - (last - first));
    return errors;
  endfunction

  task automatic check_wraps(input real ppm, input int span_ui);
    real expected;
    real net;
    expected = span_ui * ppm * 1.0e-6;
    net      = real'(wraps_forward) - real'(wraps_backward);
    if (net > expected + 1.5 || net < expected - 1.5)
      fail($sformatf("net wraps %0.0f, expected %0.1f", net, expected));
    if (ppm > 0.0 && wraps_backward > wraps_forward)
      fail("more backward than forward wraps on a fast sampling clock");
    if (ppm < 0.0 && wraps_forward > wraps_backward)
      fail("more forward than backward wraps on a slow sampling clock");
  endtask

  task automatic report(input real ppm, input int checked, input int errors);
    $display("case %s: ppm=%0d bits_checked=%0d bit_errors=%0d prbs_bits=%0d prbs_errors=%0d stuff_errors=%0d wraps_forward=%0d wraps_backward=%0d word2=%0d %s",
             case_name, $rtoi(ppm), checked, errors, prbs_bits, prbs_errors, stuff_errors,
             wraps_forward, wraps_backward, word2_count, (case_failures == 0) ? "pass" : "FAIL");
  endtask

  // one burst checked in order from the first lock to its end
  task automatic check_stream(input real ppm, input bit check_prbs, input bit need_word2);
    int offset;
    int errors;
    int checked;
    errors  = 0;
    checked = 0;
    common_checks();
    if (segment_end_bit.size() != 1)
      fail($sformatf("%0d idle entries, expected one at the end", segment_end_bit.size()));
    if (lock_at < 0)
      fail("checker never locked");
    else begin
      offset = align(lock_at, 0, sent.size());
      if (offset < 0)
        fail("no alignment at lock");
      else begin
        checked = got.size() - lock_at;
        errors  = compare(lock_at, got.size(), offset, sent.size());
        if (errors != 0)
          fail($sformatf("%0d bit errors against the sent payload", errors));
      end
    end
    if (check_prbs && prbs_errors != 0)
      fail($sformatf("prbs_errors = %0d", prbs_errors));
    if (check_prbs && prbs_bits < sent.size() - 100)
      fail($sformatf("prbs_bits = %0d of %0d sent", prbs_bits, sent.size()));
    if (need_word2 && word2_count == 0)
      fail("word2 never used");
    check_wraps(ppm, line.size() - LEAD_UI);
    report(ppm, checked, errors);
  endtask

  task automatic stream_case(input string name, input real ppm, input real offset,
                             input int unsigned seed, input int fault_phase, input int fault_kind);
    begin_case(name);
    new_stream();
    burst_begin();
    prbs_chunk(3000);
    send_chunk();
    burst_end();
    run_line(ppm, offset, seed, fault_phase, fault_kind);
    check_stream(ppm, 1'b1, 1'b0);
  endtask

  // 0x00 and 0x55 carry no four 1s, so nothing is stuffed and a fast
  // transmitter delivers more than 8 bits a word clock
  task automatic unstuffed_case(input string name, input real ppm, input real offset,
                                input int unsigned seed);
    begin_case(name);
    new_stream();
    burst_begin();
    prbs_chunk(128);
    send_chunk();
    byte_chunk(8'h00, 1500);
    send_chunk();
    byte_chunk(8'h55, 1500);
    send_chunk();
    prbs_chunk(64);
    send_chunk();
    burst_end();
    run_line(ppm, offset, seed, 0, FAULT_NONE);
    check_stream(ppm, 1'b0, 1'b1);
  endtask

  // Every stuffing violation is counted and its bit dropped, so the payload
  // still comes out whole.
  task automatic violation_case(input string name, input real ppm, input real offset,
                                input int unsigned seed);
    begin_case(name);
    new_stream();
    violations            = 5;
    expected_stuff_errors = 5;
    burst_begin();
    prbs_chunk(2000);
    send_chunk();
    burst_end();
    run_line(ppm, offset, seed, 0, FAULT_NONE);
    if (violations != 0)
      fail($sformatf("%0d violations could not be placed", violations));
    check_stream(ppm, 1'b1, 1'b0);
  endtask

  // With idle detection off a 40 UI hold is data, forty 1s of which every
  // fifth is a stuffing error. idle_enable rises inside the second burst so
  // that the end of the stream still flushes.
  task automatic idle_disabled_case(input string name, input real ppm, input real offset,
                                    input int unsigned seed);
    begin_case(name);
    new_stream();
    burst_begin();
    prbs_chunk(400);
    send_chunk();
    hold_line(40);
    repeat (32)
      sent.push_back(1'b1);
    prbs_chunk(1000);
    send_chunk();
    burst_end();
    expected_stuff_errors = 8;
    idle_release_word     = (line.size() - 400) / 4;
    run_line(ppm, offset, seed, 0, FAULT_NONE);
    idle_release_word     = -1;
    check_stream(ppm, 1'b0, 1'b0);
  endtask

  // a long burst to lock, then eight bursts leaving 0 to 7 bits for the tail
  task automatic burst_case(input string name, input real ppm, input real offset,
                            input int unsigned seed);
    int offset_sent;
    int errors;
    int checked;
    int first_word;
    int last_word;
    int tail;
    int expected_tail;
    begin_case(name);
    new_stream();
    burst_begin();
    prbs_chunk(200);
    send_chunk();
    burst_end();
    for (int remainder = 0; remainder < 8; remainder++) begin
      hold_line(20 + 3 * remainder);
      burst_begin();
      prbs_chunk(48 + remainder);
      send_chunk();
      burst_end();
    end
    run_line(ppm, offset, seed, 0, FAULT_NONE);

    errors  = 0;
    checked = 0;
    common_checks();
    if (segment_end_bit.size() != burst_size.size() || segment_first_bit.size() != burst_size.size())
      fail($sformatf("%0d bursts delivered, %0d sent", segment_end_bit.size(), burst_size.size()));
    else if (lock_at < 0 || lock_at >= segment_end_bit[0])
      fail("checker did not lock in the first burst");
    else begin
      offset_sent = align(lock_at, 0, burst_size[0]);
      if (offset_sent < 0)
        fail("no alignment at lock");
      else begin
        checked = segment_end_bit[0] - lock_at;
        errors  = compare(lock_at, segment_end_bit[0], offset_sent, burst_size[0]);
      end
      for (int burst = 1; burst < burst_size.size(); burst++) begin
        checked = checked + segment_end_bit[burst] - segment_first_bit[burst];
        errors  = errors + compare(segment_first_bit[burst], segment_end_bit[burst],
                                   burst_first[burst], burst_first[burst] + burst_size[burst]);
      end
      if (errors != 0)
        fail($sformatf("%0d bit errors against the sent bursts", errors));

      // only the last word of a burst may be short, and then by the remainder
      for (int burst = 0; burst < burst_size.size(); burst++) begin
        first_word    = segment_first_word[burst];
        last_word     = segment_end_word[burst] - 1;
        expected_tail = (burst_size[burst] % 8 == 0) ? 8 : burst_size[burst] % 8;
        tail          = (last_word >= first_word) ? word_size[last_word] : 0;
        if (tail != expected_tail)
          fail($sformatf("burst %0d of %0d bits ends in a word of %0d bits", burst,
                         burst_size[burst], tail));
        for (int index = first_word; index < last_word; index++)
          if (word_size[index] != 8)
            fail($sformatf("burst %0d has a short word before its end", burst));
      end
    end
    if (prbs_errors != 0)
      fail($sformatf("prbs_errors = %0d", prbs_errors));
    if (prbs_bits == 0)
      fail("no PRBS bits checked");
    report(ppm, checked, errors);
  endtask

  // CASES
  initial begin
    collecting = 1'b0;

    stream_case("zero_ppm", 0.0, 0.13, 11, 0, FAULT_NONE);
    stream_case("plus_6000_ppm", 6000.0, 0.61, 12, 0, FAULT_NONE);
    stream_case("minus_6000_ppm", -6000.0, 0.37, 13, 0, FAULT_NONE);
    unstuffed_case("unstuffed_tx_fast_1000_ppm", -1000.0, 0.52, 14);
    unstuffed_case("unstuffed_tx_fast_6000_ppm", -6000.0, 0.08, 15);
    burst_case("bursts_plus_1000_ppm", 1000.0, 0.77, 16);
    burst_case("bursts_minus_6000_ppm", -6000.0, 0.29, 17);
    violation_case("stuffing_violations", 1000.0, 0.35, 22);
    idle_disabled_case("idle_detection_off", -1000.0, 0.85, 23);
    stream_case("cal_fail_phase0_inverted_plus_6000_ppm", 6000.0, 0.44, 18, 0, FAULT_INVERTED);
    stream_case("cal_fail_phase6_stuck1_minus_6000_ppm", -6000.0, 0.91, 19, 6, FAULT_STUCK1);
    stream_case("cal_fail_phase3_stuck0_minus_6000_ppm", -6000.0, 0.18, 20, 3, FAULT_STUCK0);
    stream_case("cal_fail_phase4_inverted_plus_6000_ppm", 6000.0, 0.66, 21, 4, FAULT_INVERTED);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    if (failures != 0)
      $fatal(1, "rx_tb: %0d failed checks", failures);
    $finish;
  end

endmodule
