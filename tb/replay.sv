`timescale 1ns / 1ps

module replay;

  localparam int RESET_WORDS = 2;
  localparam int FLUSH_WORDS = 48;   // held line after the last word, enough to reach idle

  // DESIGN UNDER TEST
  logic        ck4 = 1'b1;
  logic        rst_n = 1'b0;
  logic [27:0] demux_q = '0;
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
    .cal_fail       (7'd0),
    .idle_enable    (1'b1),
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

  // ck4 at 4 ns, falling edge i at 4 i + 2 ns
  always #2 ck4 = ~ck4;

  // WORD FILE
  logic [27:0] words[$];

  function automatic bit blank(input string text);
    for (int index = 0; index < text.len(); index++)
      if (text[index] != " " && text[index] != "\t" && text[index] != "\r" && text[index] != "\n")
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic load(input string path);
    int          file;
    int          line_number;
    int          fields;
    string       text;
    string       rest;
    logic [63:0] value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "replay: cannot open %s", path);

    line_number = 0;
    while ($fgets(text, file) != 0) begin
      line_number = line_number + 1;
      rest   = "";
      fields = $sscanf(text, "%h %s", value, rest);
      if (blank(text))
        continue;
      if (fields != 1 || $isunknown(value) || value > 64'h0fff_ffff)
        $fatal(1, "replay: %s line %0d is not one 28-bit hex word", path, line_number);
      words.push_back(value[27:0]);
    end
    $fclose(file);

    if (words.size() == 0)
      $fatal(1, "replay: %s holds no words", path);
  endtask

  // DELIVERED WORDS
  int cycle = 0;

  always @(posedge word_clock)
    cycle <= cycle + 1;

  always @(negedge word_clock) begin
    if (word_valid)
      $display("word %0d %02h %0d", cycle, word, word_bits);
    if (word2_valid)
      $display("word %0d %02h 8", cycle, word2);
  end

  // PICK WRAPS
  logic [15:0] forward_seen = '0;
  logic [15:0] backward_seen = '0;

  always @(negedge word_clock) begin
    if (rst_n && wraps_forward != forward_seen)
      $display("wrap %0d forward", cycle);
    if (rst_n && wraps_backward != backward_seen)
      $display("wrap %0d backward", cycle);
    forward_seen  <= wraps_forward;
    backward_seen <= wraps_backward;
  end

  // RUN
  // After the last word the last sample in time is held, so the logic enters idle
  // and flushes the bits still in its pipeline as a short word.
  initial begin
    string       path;
    logic [27:0] last;

    if (!$value$plusargs("words=%s", path))
      $fatal(1, "replay: no word file given, use +words=PATH");
    load(path);

    for (int index = 0; index < words.size() + FLUSH_WORDS; index++) begin
      #1;
      if (index == RESET_WORDS)
        rst_n = 1'b1;
      if (index == words.size())
        $display("words_end = %0d", cycle);
      if (index < words.size()) begin
        demux_q = words[index];
        last    = words[index];
      end else
        demux_q = {28{last[27]}};
      #3;
    end

    if ($isunknown(pick) || $isunknown(wraps_forward) || $isunknown(wraps_backward) ||
        $isunknown(prbs_bits) || $isunknown(prbs_errors) || $isunknown(stuff_errors))
      $fatal(1, "replay: unknown figures at the end of the run");

    $display("pick_final = %0d", pick);
    $display("wraps_forward = %0d", wraps_forward);
    $display("wraps_backward = %0d", wraps_backward);
    $display("prbs_bits = %0d", prbs_bits);
    $display("prbs_errors = %0d", prbs_errors);
    $display("stuff_errors = %0d", stuff_errors);
    $finish;
  end

endmodule
