`timescale 1ns / 1ps

// STATE AND HOLD MONITOR
module control_monitor (
  input  logic        word_clock,
  input  logic        rst_n,
  input  logic [2:0]  state,
  input  logic        start,
  input  logic        ctle_pd,
  input  logic        word_valid,
  input  logic        word2_valid,
  input  logic        idle,
  input  logic        prbs_locked,
  input  logic [31:0] prbs_bits,
  input  logic [31:0] prbs_errors,
  input  logic [15:0] stuff_errors,
  input  logic [15:0] wraps_forward,
  input  logic [15:0] wraps_backward
);

  localparam logic [2:0] SETTLE  = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;
  localparam logic [2:0] IDLE    = 3'd6;
  localparam logic [2:0] CAL     = 3'd2;
  localparam logic [2:0] RESET   = 3'd0;

  int          words = 0;             // word clocks since reset
  int          log_state[256];
  int          log_word[256];
  int          log_count = 0;
  int          hold_faults = 0;       // word clocks in which the hold leaked
  int          output_faults = 0;     // start or ctle_pd not matching the state
  int          acquire_faults = 0;    // counts not zero at the first acquire after calibration
  int          unknown_faults = 0;
  int          delivered = 0;         // word_valid and word2_valid
  logic [2:0]  last_state = 3'd7;      // logs the first state seen, start after a reset
  bit          held;

  always @(negedge word_clock)
    if (rst_n) begin
      words = words + 1;

      if ($isunknown(state) || $isunknown(start) || $isunknown(ctle_pd) || $isunknown(word_valid) ||
          $isunknown(word2_valid) || $isunknown(idle) || $isunknown(prbs_bits) || $isunknown(prbs_errors) ||
          $isunknown(stuff_errors) || $isunknown(wraps_forward) || $isunknown(wraps_backward))
        unknown_faults = unknown_faults + 1;

      if (state != last_state && log_count < 256) begin
        log_state[log_count] = state;
        log_word[log_count]  = words;
        log_count            = log_count + 1;
      end

      held = !(state == ACQUIRE || state == TRACK || state == IDLE);
      if (held && (word_valid || word2_valid || !idle || prbs_locked || prbs_bits != 0 ||
                   prbs_errors != 0 || stuff_errors != 0 || wraps_forward != 0 || wraps_backward != 0))
        hold_faults = hold_faults + 1;

      if (ctle_pd != (state == CAL) || start != (state != RESET))
        output_faults = output_faults + 1;

      if (state == ACQUIRE && last_state == SETTLE &&
          (prbs_bits != 0 || prbs_errors != 0 || stuff_errors != 0 || wraps_forward != 0 ||
           wraps_backward != 0))
        acquire_faults = acquire_faults + 1;

      delivered  = delivered + int'(word_valid) + int'(word2_valid);
      last_state = state;
    end

endmodule


module control_tb;

  // TIMING
  localparam int SETTLE_CYCLES      = 6;
  localparam int LATE_SETTLE_CYCLES = 200;  // makes the search outlast the time-out
  localparam int START_WORDS        = 4;
  localparam int CAL_TIMEOUT_WORDS  = 512;
  localparam int CTLE_SETTLE_WORDS  = 16;
  localparam int ACQUIRE_WORDS      = 16;

  // The bench applies a new trim only SETTLE_CYCLES ck4 cycles after it
  // changes, the latest that the settle wait covers, so exact codes also show
  // that the counted words come after the wait.
  localparam int TRIM_LAG = SETTLE_CYCLES;

  localparam real PPM       = 6000.0;     // sampling clock fast, forward wraps
  localparam real DELAY     = 0.37;       // UI
  localparam real AMPLITUDE = 40.0;       // sampler input, trim steps

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] START   = 3'd1;
  localparam logic [2:0] CAL     = 3'd2;
  localparam logic [2:0] SETTLE  = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;
  localparam logic [2:0] IDLE    = 3'd6;

  localparam int MODE_OFFSET = 0;         // ideal comparator with an offset
  localparam int MODE_TIE    = 1;         // 16 ones in any 8 words
  localparam int MODE_OVER   = 2;         // 17 ones in any 8 words
  localparam int MODE_SETTLE = 3;         // 1111 until settled, then 16 ones in any 8 words

  // DESIGNS UNDER TEST
  logic        ck4 = 1'b0;
  logic        rst_n = 1'b0;
  logic [27:0] demux_q = '0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_wr = 1'b0;
  logic [7:0]  reg_rdata;
  logic        start;
  logic        ctle_pd;
  logic [2:0]  boost;
  logic [41:0] trim;
  logic [7:0]  word;
  logic        word_valid;
  logic [3:0]  word_bits;
  logic [7:0]  word2;
  logic        word2_valid;
  logic        word_clock;
  logic [2:0]  state;
  logic        cal_done;
  logic [6:0]  cal_fail;
  logic        idle;
  logic [2:0]  pick;
  logic [15:0] wraps_forward;
  logic [15:0] wraps_backward;
  logic [15:0] stuff_errors;
  logic        prbs_locked;
  logic [31:0] prbs_bits;
  logic [31:0] prbs_errors;

  cutos_logic #(
    .SETTLE_CYCLES     (SETTLE_CYCLES),
    .START_WORDS       (START_WORDS),
    .CAL_TIMEOUT_WORDS (CAL_TIMEOUT_WORDS),
    .CTLE_SETTLE_WORDS (CTLE_SETTLE_WORDS),
    .ACQUIRE_WORDS     (ACQUIRE_WORDS)
  ) dut (
    .ck4 (ck4), .rst_n (rst_n), .demux_q (demux_q),
    .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_wr (reg_wr), .reg_rdata (reg_rdata),
    .start (start), .ctle_pd (ctle_pd), .boost (boost), .trim (trim),
    .word (word), .word_valid (word_valid), .word_bits (word_bits), .word2 (word2),
    .word2_valid (word2_valid), .word_clock (word_clock), .state (state), .cal_done (cal_done),
    .cal_fail (cal_fail), .idle (idle), .pick (pick), .wraps_forward (wraps_forward),
    .wraps_backward (wraps_backward), .stuff_errors (stuff_errors), .prbs_locked (prbs_locked),
    .prbs_bits (prbs_bits), .prbs_errors (prbs_errors)
  );

  control_monitor dut_monitor (
    .word_clock (word_clock), .rst_n (rst_n), .state (state), .start (start), .ctle_pd (ctle_pd),
    .word_valid (word_valid), .word2_valid (word2_valid), .idle (idle), .prbs_locked (prbs_locked),
    .prbs_bits (prbs_bits), .prbs_errors (prbs_errors), .stuff_errors (stuff_errors),
    .wraps_forward (wraps_forward), .wraps_backward (wraps_backward)
  );

  // The second design searches too slowly and must time out. It sees the same
  // demux words, which follow the first design's trims.
  logic [3:0]  late_addr = '0;
  logic [7:0]  late_rdata;
  logic        late_start;
  logic        late_ctle_pd;
  logic [41:0] late_trim;
  logic        late_word_valid;
  logic        late_word2_valid;
  logic        late_word_clock;
  logic [2:0]  late_state;
  logic        late_cal_done;
  logic [6:0]  late_cal_fail;
  logic        late_idle;
  logic [15:0] late_wraps_forward;
  logic [15:0] late_wraps_backward;
  logic [15:0] late_stuff_errors;
  logic        late_prbs_locked;
  logic [31:0] late_prbs_bits;
  logic [31:0] late_prbs_errors;

  cutos_logic #(
    .SETTLE_CYCLES (LATE_SETTLE_CYCLES)
  ) late (
    .ck4 (ck4), .rst_n (rst_n), .demux_q (demux_q),
    .reg_addr (late_addr), .reg_wdata (8'd0), .reg_wr (1'b0), .reg_rdata (late_rdata),
    .start (late_start), .ctle_pd (late_ctle_pd), .boost (), .trim (late_trim),
    .word (), .word_valid (late_word_valid), .word_bits (), .word2 (),
    .word2_valid (late_word2_valid), .word_clock (late_word_clock), .state (late_state),
    .cal_done (late_cal_done), .cal_fail (late_cal_fail), .idle (late_idle), .pick (),
    .wraps_forward (late_wraps_forward), .wraps_backward (late_wraps_backward),
    .stuff_errors (late_stuff_errors), .prbs_locked (late_prbs_locked),
    .prbs_bits (late_prbs_bits), .prbs_errors (late_prbs_errors)
  );

  control_monitor late_monitor (
    .word_clock (late_word_clock), .rst_n (rst_n), .state (late_state), .start (late_start),
    .ctle_pd (late_ctle_pd), .word_valid (late_word_valid), .word2_valid (late_word2_valid),
    .idle (late_idle), .prbs_locked (late_prbs_locked), .prbs_bits (late_prbs_bits),
    .prbs_errors (late_prbs_errors), .stuff_errors (late_stuff_errors),
    .wraps_forward (late_wraps_forward), .wraps_backward (late_wraps_backward)
  );

  always #2 ck4 = ~ck4;

  // CHECKS
  int failures = 0;

  task automatic fail(input string reason);
    $display("  FAIL %s", reason);
    failures = failures + 1;
  endtask

  task automatic expect_equal(input string what, input longint got, input longint expected);
    if (got != expected)
      fail($sformatf("%s = %0d, expected %0d", what, got, expected));
  endtask

  // SAMPLERS
  real         offset[7];                // threshold, in trim steps
  int          mode[7];

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic logic [5:0] sign_magnitude(input int code);
    return (code < 0) ? {1'b1, 5'(-code)} : {1'b0, 5'(code)};
  endfunction

  // TRANSMITTER
  // PRBS7 with a 0 stuffed after four 1s and NRZI, a 0 toggling the line.
  bit          line[$];                  // level of each UI
  bit          level = 1'b0;
  logic [6:0]  prbs_state = 7'b1011001;
  int          word_index = 0;           // ck4 words driven
  real         tclk = 1.0 / (1.0 + PPM * 1.0e-6);

  task automatic line_bit(input bit value);
    if (!value)
      level = ~level;
    line.push_back(level);
  endtask

  task automatic prbs_bit(output bit value);
    value      = prbs_state[6] ^ prbs_state[5];
    prbs_state = {prbs_state[5:0], value};
  endtask

  // line position, in UI, that the samplers reach a few words from now
  function automatic int line_ahead();
    return $rtoi((4.0 * (word_index + 2)) * tclk + DELAY) + 1;
  endfunction

  task automatic hold_line();
    while (line.size() < line_ahead())
      line.push_back(level);
  endtask

  // A burst starts and ends with a 0. A stuffing violation (a 1 sent in the
  // stuffed place) is placed only before a 0, so the line never holds 6 UI.
  int burst_start_ui;

  task automatic send_burst(input int count, input int violation_after);
    bit value;
    bit next;
    int ones;
    int sent;
    hold_line();
    burst_start_ui = line.size();
    line_bit(1'b0);
    ones = 0;
    sent = 0;
    prbs_bit(value);
    while (sent < count || value != 1'b0) begin
      prbs_bit(next);
      line_bit(value);
      sent = sent + 1;
      if (value) begin
        ones = ones + 1;
        if (ones == 4) begin
          if (violation_after >= 0 && sent > violation_after && !next) begin
            line_bit(1'b1);
            violation_after = -1;
          end else
            line_bit(1'b0);
          ones = 0;
        end
      end else
        ones = 0;
      value = next;
    end
    line_bit(1'b0);
  endtask

  function automatic bit level_at(input real t);
    int n;
    n = $rtoi($floor(t));
    if (n < 0)
      return 1'b0;
    if (n >= line.size())
      return level;
    return line[n];
  endfunction

  // DEMUX WORDS
  // Word m is loaded at ck4 edge m and is decided with the trim and ctle_pd of
  // edge m - TRIM_LAG. With ctle #1 powered down the samplers see 0. A settle
  // probe gives all 1s on words loaded fewer than SETTLE_CYCLES edges after its
  // code changed, so a single early word counted turns its ties into 1s.
  logic [42:0] lagged[$];
  logic [41:0] previous_trim = '0;
  int          changed_at[7] = '{0, 0, 0, 0, 0, 0, 0};
  real         first_word_time;

  always @(posedge ck4) begin : drive
    logic [42:0] applied;
    real         t;
    real         threshold;
    real         input_level;
    bit          value;
    #1;
    if (word_index == 0)
      first_word_time = $realtime;
    lagged.push_back({ctle_pd, trim});
    if (lagged.size() > TRIM_LAG + 1)
      lagged.delete(0);
    applied = lagged[0];
    for (int phase = 0; phase < 7; phase++)
      if (trim[6 * phase +: 6] != previous_trim[6 * phase +: 6])
        changed_at[phase] = word_index;
    previous_trim = trim;
    for (int ui = 0; ui < 4; ui++)
      for (int phase = 0; phase < 7; phase++) begin
        case (mode[phase])
          MODE_TIE:  value = (ui % 2) == 0;
          MODE_OVER: value = (word_index % 8 == 0) ? ui != 3 : (ui % 2) == 0;
          MODE_SETTLE: value = (word_index - changed_at[phase] < SETTLE_CYCLES) || (ui % 2) == 0;
          default: begin
            t           = (4.0 * word_index + ui + phase / 7.0) * tclk + DELAY;
            input_level = applied[42] ? 0.0 : (level_at(t) ? AMPLITUDE : -AMPLITUDE);
            threshold   = offset[phase] + signed_code(applied[6 * phase +: 6]);
            value       = input_level > threshold;
          end
        endcase
        demux_q[4 * phase + ui] = value;
      end
    word_index = word_index + 1;
  end

  // REFERENCE SEARCH
  // The search exactly as specified, on the ideal decision of each sampler.
  function automatic int reference_found(input int phase);
    int  found;
    int  trial;
    int  code;
    bit  above;
    found = 0;
    for (int position = 5; position >= 0; position--) begin
      trial = found | (1 << position);
      code  = (trial - 32 < -31) ? -31 : trial - 32;
      case (mode[phase])
        MODE_TIE:    above = 1'b0;
        MODE_SETTLE: above = 1'b0;
        MODE_OVER:   above = 1'b1;
        default:   above = 0.0 > offset[phase] + code;
      endcase
      if (above)
        found = trial;
    end
    return found;
  endfunction

  logic [41:0] calibrated;               // codes the search must find
  logic [6:0]  failed_phases;

  task automatic set_offsets(input real offset0, input real offset1, input real offset2,
                             input real offset3, input real offset4, input real offset5,
                             input real offset6);
    offset[0] = offset0;
    offset[1] = offset1;
    offset[2] = offset2;
    offset[3] = offset3;
    offset[4] = offset4;
    offset[5] = offset5;
    offset[6] = offset6;
    for (int phase = 0; phase < 7; phase++)
      mode[phase] = MODE_OFFSET;
  endtask

  task automatic find_reference();
    int found;
    for (int phase = 0; phase < 7; phase++) begin
      found                      = reference_found(phase);
      calibrated[6 * phase +: 6] = sign_magnitude((found - 32 < -31) ? -31 : found - 32);
      failed_phases[phase]       = found == 63 || found == 0;
    end
  endtask

  // Codes against the reference, and on their own: an ideal comparator inside
  // the range lands within one code below its balance point.
  task automatic check_codes(input string name, input logic [6:0] expected_fail);
    int  code;
    real balance;
    for (int phase = 0; phase < 7; phase++) begin
      code = signed_code(trim[6 * phase +: 6]);
      expect_equal($sformatf("%s phase %0d code", name, phase), code,
                   signed_code(calibrated[6 * phase +: 6]));
      balance = -offset[phase];
      if (mode[phase] == MODE_OFFSET && balance > -31.0 && balance < 31.0 &&
          (real'(code) >= balance || real'(code) < balance - 1.0))
        fail($sformatf("%s phase %0d code %0d not within one code of %0.2f", name, phase, code, balance));
      if (trim[6 * phase +: 6] == 6'b100000)
        fail($sformatf("%s phase %0d code is minus zero", name, phase));
    end
    expect_equal({name, " cal_fail"}, cal_fail, expected_fail);
    expect_equal({name, " reference cal_fail"}, failed_phases, expected_fail);
    $display("%s codes %0d %0d %0d %0d %0d %0d %0d cal_fail %07b", name,
             signed_code(trim[5:0]), signed_code(trim[11:6]), signed_code(trim[17:12]),
             signed_code(trim[23:18]), signed_code(trim[29:24]), signed_code(trim[35:30]),
             signed_code(trim[41:36]), cal_fail);
  endtask

  // REGISTER PORT
  // Set up between word-clock edges, taken at the rising edge.
  task automatic reg_write(input logic [3:0] address, input logic [7:0] data);
    @(negedge word_clock);
    reg_addr  = address;
    reg_wdata = data;
    reg_wr    = 1'b1;
    @(negedge word_clock);
    reg_wr    = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] address, output logic [7:0] data);
    @(negedge word_clock);
    reg_addr = address;
    reg_wr   = 1'b0;
    @(negedge word_clock);
    data = reg_rdata;
  endtask

  task automatic late_read(input logic [3:0] address, output logic [7:0] data);
    @(negedge late_word_clock);
    late_addr = address;
    @(negedge late_word_clock);
    data = late_rdata;
  endtask

  // WAITING
  task automatic wait_state(input logic [2:0] target, input int limit, input string why);
    int count;
    count = 0;
    while (state != target && count < limit) begin
      @(negedge word_clock);
      count = count + 1;
    end
    if (state != target)
      fail($sformatf("%s: state %0d after %0d word clocks, expected %0d", why, state, limit, target));
  endtask

  task automatic wait_words(input int count);
    repeat (count) begin
      @(negedge word_clock);
      hold_line();
    end
  endtask

  // logged state at entry index, and the word clocks spent in it when length > 0
  task automatic check_step(input string name, input int index, input logic [2:0] expected_state,
                            input int length);
    if (index >= dut_monitor.log_count)
      fail($sformatf("%s: no state logged at entry %0d", name, index));
    else begin
      expect_equal($sformatf("%s entry %0d state", name, index), dut_monitor.log_state[index],
                   expected_state);
      if (length > 0)
        expect_equal($sformatf("%s state %0d word clocks", name, expected_state),
                     dut_monitor.log_word[index + 1] - dut_monitor.log_word[index], length);
    end
  endtask

  // CASES
  localparam int CAL_WORDS = 6 * ((SETTLE_CYCLES + 1) / 2 + 6) + 2;

  logic [7:0]  value;
  logic [41:0] kept_codes;
  logic [41:0] override;
  logic [31:0] expected;
  logic [31:0] snapshot;
  logic [31:0] counts[5];
  int          mark;
  int          prbs_before;
  int          delivered_before;
  real         transition_time;
  real         wake_words;

  initial begin
    set_offsets(-20.3, -7.6, -0.4, 0.3, 5.2, 13.9, 26.4);
    find_reference();

    // POWER-UP ON A BUSY LINE
    // The burst runs through calibration, so the search and the line both
    // toggle the samplers while the data path is held.
    repeat (6) @(posedge ck4);
    if (state !== RESET || start !== 1'b0 || ctle_pd !== 1'b0 || word_valid !== 1'b0)
      fail("outputs in reset");
    #0.5 rst_n = 1'b1;
    send_burst(3000, -1);
    wait_state(TRACK, 200, "power-up");
    check_step("power-up", 0, START, START_WORDS);
    check_step("power-up", 1, CAL, CAL_WORDS);
    check_step("power-up", 2, SETTLE, CTLE_SETTLE_WORDS);
    check_step("power-up", 3, ACQUIRE, ACQUIRE_WORDS);
    check_step("power-up", 4, TRACK, 0);
    $display("calibration = %0d word clocks, %0d ck4 cycles", CAL_WORDS, 2 * CAL_WORDS);
    expect_equal("cal_done", cal_done, 1);
    check_codes("offsets", 7'd0);
    kept_codes = trim;

    wait_state(IDLE, 600, "end of the first burst");
    if (prbs_bits < 1500)
      fail($sformatf("prbs_bits = %0d after the first burst", prbs_bits));
    expect_equal("prbs_errors after the first burst", prbs_errors, 0);
    if (wraps_forward == 0)
      fail("no forward wrap at +6000 ppm");

    // WAKE FROM IDLE
    wait_words(60);
    expect_equal("state after 60 quiet word clocks", state, IDLE);
    prbs_before      = prbs_bits;
    delivered_before = dut_monitor.delivered;
    send_burst(2000, 400);
    transition_time = first_word_time + (burst_start_ui - DELAY) / tclk;
    wait_state(ACQUIRE, 40, "wake");
    while (dut_monitor.delivered == delivered_before)
      @(negedge word_clock);
    wake_words = ($realtime - transition_time) / 8.0;
    $display("wake = %0.1f word clocks from the first transition at the samplers to the first word", wake_words);
    if (wake_words > 16.0)
      fail("first word more than 16 word clocks after the first transition");
    mark = dut_monitor.log_count;
    wait_state(TRACK, 40, "track after wake");
    expect_equal("acquire word clocks after wake",
                 dut_monitor.log_word[mark] - dut_monitor.log_word[mark - 1], ACQUIRE_WORDS);
    expect_equal("codes kept through idle", trim, kept_codes);

    // REGISTERS
    reg_read(4'd0, value);
    expect_equal("control after reset", value, 8'h07);
    reg_read(4'd1, value);
    expect_equal("boost register after reset", value, 6);
    expect_equal("boost after reset", boost, 6);
    reg_read(4'd2, value);
    expect_equal("status", value, {1'b0, idle, prbs_locked, 1'b0, 1'b1, TRACK});
    reg_read(4'd3, value);
    expect_equal("cal_fail register", value, 0);
    for (int phase = 0; phase < 7; phase++) begin
      reg_read(4'(4 + phase), value);
      expect_equal($sformatf("trim register %0d", phase), value, {2'b00, trim[6 * phase +: 6]});
    end
    reg_write(4'd1, 8'hfb);
    expect_equal("boost written", boost, 3);
    reg_read(4'd1, value);
    expect_equal("boost read back", value, 3);
    reg_write(4'd1, 8'h06);
    reg_write(4'd2, 8'hff);
    reg_read(4'd2, value);
    expect_equal("status after a write", value[2:0], TRACK);
    reg_write(4'd3, 8'h7f);
    reg_read(4'd3, value);
    expect_equal("cal_fail after a write", value, 0);

    // counts, read as snapshots while the burst keeps them moving
    for (int select = 0; select < 6; select++) begin
      reg_write(4'd11, 8'(select));
      reg_read(4'd11, value);
      expect_equal("count select read back", value, select);
      @(negedge word_clock);
      reg_addr  = 4'd12;
      counts[0] = prbs_bits;
      counts[1] = prbs_errors;
      counts[2] = {16'd0, stuff_errors};
      counts[3] = {16'd0, wraps_forward};
      counts[4] = {16'd0, wraps_backward};
      expected  = (select < 5) ? counts[select] : 32'd0;
      @(negedge word_clock);
      snapshot[7:0] = reg_rdata;
      reg_read(4'd13, value);
      snapshot[15:8] = value;
      reg_read(4'd14, value);
      snapshot[23:16] = value;
      reg_read(4'd15, value);
      snapshot[31:24] = value;
      expect_equal($sformatf("count %0d snapshot", select), snapshot, expected);
      if (select == 0 && prbs_bits == snapshot)
        fail("prbs_bits did not move during the snapshot reads");
    end

    // trim override, taken only with the override bit
    for (int phase = 0; phase < 7; phase++)
      override[6 * phase +: 6] = sign_magnitude((phase % 2 == 0) ? -(phase + 3) : 2 * phase + 1);
    for (int phase = 0; phase < 7; phase++)
      reg_write(4'(4 + phase), {2'b11, override[6 * phase +: 6]});
    expect_equal("trim with override off", trim, kept_codes);
    reg_read(4'd4, value);
    expect_equal("trim register with override off", value, {2'b00, kept_codes[5:0]});
    reg_write(4'd0, 8'h0f);
    expect_equal("trim with override on", trim, override);
    reg_read(4'd10, value);
    expect_equal("trim register with override on", value, {2'b00, override[41:36]});

    wait_state(IDLE, 400, "end of the second burst");
    expect_equal("stuff_errors after one violation", stuff_errors, 1);
    expect_equal("prbs_errors after the second burst", prbs_errors, 0);
    if (prbs_bits < prbs_before + 1500)
      fail($sformatf("prbs_bits went from %0d to %0d over the second burst", prbs_before, prbs_bits));

    // RECALIBRATION DURING A BURST
    // Override still on, which the search must not see. Phases 2 and 5 tie
    // and lean one way, so both fail and are masked for the next burst.
    set_offsets(3.3, -11.7, 0.0, 22.2, -28.8, 0.0, 9.1);
    mode[2] = MODE_TIE;
    mode[5] = MODE_OVER;
    find_reference();
    send_burst(2500, -1);
    wait_state(TRACK, 60, "track before the recalibration");
    if (prbs_bits == 0 || stuff_errors == 0 || wraps_forward == 0)
      fail("counts already zero before the recalibration");
    mark = dut_monitor.log_count;
    reg_write(4'd0, 8'h1f);
    @(negedge word_clock);
    expect_equal("state after the request", state, CAL);
    reg_read(4'd0, value);
    expect_equal("recalibrate reads 0", value, 8'h0f);
    if (trim == override)
      fail("override applied during calibration");
    wait_state(TRACK, 200, "track after the recalibration");
    check_step("recalibration", mark, CAL, CAL_WORDS);
    check_step("recalibration", mark + 1, SETTLE, CTLE_SETTLE_WORDS);
    check_step("recalibration", mark + 2, ACQUIRE, ACQUIRE_WORDS);
    check_step("recalibration", mark + 3, TRACK, 0);
    expect_equal("trim with override after calibration", trim, override);
    reg_write(4'd0, 8'h07);
    check_codes("ties", 7'b0100100);
    reg_read(4'd3, value);
    expect_equal("cal_fail register", value, 8'b00100100);
    wait_state(IDLE, 400, "end of the masked burst");
    expect_equal("prbs_errors with two phases masked", prbs_errors, 0);
    if (prbs_bits < 1000)
      fail($sformatf("prbs_bits = %0d with two phases masked", prbs_bits));

    // RANGE ENDS ON A QUIET LINE
    // Balance points just inside and just outside both ends, and far outside.
    set_offsets(-30.5, -31.5, 30.5, 31.5, -45.0, 45.0, -0.6);
    find_reference();
    mark = dut_monitor.log_count;
    reg_write(4'd0, 8'h17);
    @(negedge word_clock);
    expect_equal("state after the request in idle", state, CAL);
    wait_state(IDLE, 200, "idle after calibrating on a quiet line");
    check_step("quiet recalibration", mark, CAL, CAL_WORDS);
    check_step("quiet recalibration", mark + 1, SETTLE, CTLE_SETTLE_WORDS);
    check_step("quiet recalibration", mark + 2, ACQUIRE, ACQUIRE_WORDS);
    check_step("quiet recalibration", mark + 3, IDLE, 0);
    check_codes("range ends", 7'b0111010);
    kept_codes = trim;

    // RESTART WITHOUT CALIBRATION
    mark = dut_monitor.log_count;
    reg_write(4'd0, 8'h06);
    @(negedge word_clock);
    expect_equal("state with run off", state, RESET);
    expect_equal("start with run off", start, 0);
    wait_words(5);
    expect_equal("state held with run off", state, RESET);
    reg_write(4'd0, 8'h05);
    wait_state(IDLE, 100, "idle after a restart without calibration");
    check_step("restart", mark, RESET, 0);
    check_step("restart", mark + 1, START, START_WORDS);
    check_step("restart", mark + 2, ACQUIRE, ACQUIRE_WORDS);
    check_step("restart", mark + 3, IDLE, 0);
    expect_equal("codes kept through the restart", trim, kept_codes);
    reg_read(4'd2, value);
    expect_equal("status after the restart", value, {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, IDLE});

    // SETTLE PROBE
    // Every phase but one is a settle probe, the odd one in range.
    set_offsets(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 12.5);
    for (int phase = 0; phase < 6; phase++)
      mode[phase] = MODE_SETTLE;
    find_reference();
    reg_write(4'd0, 8'h17);
    @(negedge word_clock);
    expect_equal("state after the probe request", state, CAL);
    wait_state(SETTLE, 100, "settle after the probe calibration");
    check_codes("settle probe", 7'b0111111);

    // TIME-OUT
    while (late_state == RESET || late_state == START || late_state == CAL)
      @(negedge late_word_clock);
    expect_equal("time-out state sequence", late_monitor.log_state[1], CAL);
    expect_equal("time-out word clocks", late_monitor.log_word[2] - late_monitor.log_word[1],
                 CAL_TIMEOUT_WORDS);
    expect_equal("state after the time-out", late_monitor.log_state[2], SETTLE);
    expect_equal("cal_done after the time-out", late_cal_done, 0);
    late_read(4'd2, value);
    expect_equal("status time-out bit", value[4:3], 2'b10);
    expect_equal("trim after the time-out", late_trim, 0);
    expect_equal("cal_fail after the time-out", late_cal_fail, 0);
    expect_equal("time-out hold faults", late_monitor.hold_faults, 0);

    // WHOLE RUN
    expect_equal("hold faults", dut_monitor.hold_faults, 0);
    expect_equal("start and ctle_pd faults", dut_monitor.output_faults + late_monitor.output_faults, 0);
    expect_equal("counts not zero at acquire", dut_monitor.acquire_faults, 0);
    expect_equal("unknown outputs", dut_monitor.unknown_faults + late_monitor.unknown_faults, 0);

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "control_tb: %0d failed checks", failures);
    $finish;
  end

  // the line is extended as time passes so that it is held between bursts
  always @(negedge word_clock)
    hold_line();

endmodule
