`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 10;
  localparam int RUN_CYCLES   = 600;      // ck4 cycles after reset, through calibration to acquire
  localparam int OUTPUT_BITS  = 206;

  // DESIGN UNDER TEST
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

  cutos_logic dut (
    .ck4 (ck4), .rst_n (rst_n), .demux_q (demux_q),
    .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_wr (reg_wr), .reg_rdata (reg_rdata),
    .start (start), .ctle_pd (ctle_pd), .boost (boost), .trim (trim),
    .word (word), .word_valid (word_valid), .word_bits (word_bits), .word2 (word2),
    .word2_valid (word2_valid), .word_clock (word_clock), .state (state), .cal_done (cal_done),
    .cal_fail (cal_fail), .idle (idle), .pick (pick), .wraps_forward (wraps_forward),
    .wraps_backward (wraps_backward), .stuff_errors (stuff_errors), .prbs_locked (prbs_locked),
    .prbs_bits (prbs_bits), .prbs_errors (prbs_errors)
  );

  always #2 ck4 = ~ck4;

  // DEMUX WORDS
  // A PRBS7 line without stuffing, NRZI coded, sampled 1/7 UI apart with the
  // sampling clock 6000 ppm fast.
  logic [6:0] prbs_state = 7'b1011001;
  bit         line[$];
  bit         level = 1'b0;
  int         word_index = 0;

  function automatic bit level_at(input real t);
    int n;
    n = $rtoi($floor(t));
    while (n >= line.size()) begin
      prbs_state = {prbs_state[5:0], prbs_state[6] ^ prbs_state[5]};
      if (!prbs_state[0])
        level = ~level;
      line.push_back(level);
    end
    return line[n];
  endfunction

  always @(posedge ck4) begin
    #1;
    for (int ui = 0; ui < 4; ui++)
      for (int phase = 0; phase < 7; phase++)
        demux_q[4 * phase + ui] = level_at((4.0 * word_index + ui + phase / 7.0) / 1.006 + 0.4);
    word_index = word_index + 1;
  end

  // OUTPUT CHECK
  // Each output bit is tested alone, because Icarus 13 gave a wrong
  // $isunknown on a wide concatenation. A bit counts once however often it
  // is unknown.
  bit [OUTPUT_BITS-1:0] unknown;
  int                   position;

  task automatic check_output(input string name, input logic [63:0] value, input int width);
    for (int index = 0; index < width; index++) begin
      if ($isunknown(value[index]) && !unknown[position + index])
        $display("unknown %s[%0d] at %0t", name, index, $time);
      if ($isunknown(value[index]))
        unknown[position + index] = 1'b1;
    end
    position = position + width;
  endtask

  task automatic check_outputs();
    position = 0;
    check_output("reg_rdata", 64'(reg_rdata), 8);
    check_output("start", 64'(start), 1);
    check_output("ctle_pd", 64'(ctle_pd), 1);
    check_output("boost", 64'(boost), 3);
    check_output("trim", 64'(trim), 42);
    check_output("word", 64'(word), 8);
    check_output("word_valid", 64'(word_valid), 1);
    check_output("word_bits", 64'(word_bits), 4);
    check_output("word2", 64'(word2), 8);
    check_output("word2_valid", 64'(word2_valid), 1);
    check_output("word_clock", 64'(word_clock), 1);
    check_output("state", 64'(state), 3);
    check_output("cal_done", 64'(cal_done), 1);
    check_output("cal_fail", 64'(cal_fail), 7);
    check_output("idle", 64'(idle), 1);
    check_output("pick", 64'(pick), 3);
    check_output("wraps_forward", 64'(wraps_forward), 16);
    check_output("wraps_backward", 64'(wraps_backward), 16);
    check_output("stuff_errors", 64'(stuff_errors), 16);
    check_output("prbs_locked", 64'(prbs_locked), 1);
    check_output("prbs_bits", 64'(prbs_bits), 32);
    check_output("prbs_errors", 64'(prbs_errors), 32);
    if (position != OUTPUT_BITS)
      $fatal(1, "reset_tb: %0d output bits checked, expected %0d", position, OUTPUT_BITS);
  endtask

  // RUN
  // The register port reads every address in turn, so that each read path is
  // checked as well.
  int word_clocks = 0;
  int starts = 0;
  int unknown_count;

  always @(posedge word_clock)
    word_clocks = word_clocks + 1;

  always @(posedge start)
    starts = starts + 1;

  initial begin
    unknown = '0;
    repeat (RESET_CYCLES) @(posedge ck4);
    #0.5 rst_n = 1'b1;

    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(negedge ck4);
      check_outputs();
      if (cycle % 2 == 0)
        reg_addr = reg_addr + 4'd1;
    end

    // a design that never ran has proved nothing
    if (word_clocks < RUN_CYCLES / 2 - 4)
      $fatal(1, "reset_tb: %0d word clocks in %0d ck4 cycles", word_clocks, RUN_CYCLES);
    if (starts != 1)
      $fatal(1, "reset_tb: start rose %0d times", starts);
    if (state === 3'd0 || state === 3'd1 || state === 3'd2 || state === 3'd3)
      $fatal(1, "reset_tb: state %0d at the end, calibration not passed", state);

    unknown_count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      unknown_count = unknown_count + int'(unknown[index]);
    $display("ck4_cycles = %0d", RUN_CYCLES);
    $display("output_bits = %0d", OUTPUT_BITS);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
