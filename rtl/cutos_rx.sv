// Receive data path of the Cutos lane, from demux words to checked 8-bit words.
module cutos_rx (
  input  logic        ck4,
  input  logic        rst_n,
  input  logic [27:0] demux_q,
  input  logic [6:0]  cal_fail,
  input  logic        idle_enable,
  input  logic        hold,          // held in idle, counts cleared, from the sequencer
  output logic [7:0]  word,
  output logic        word_valid,
  output logic [3:0]  word_bits,
  output logic [7:0]  word2,
  output logic        word2_valid,
  output logic        word_clock,
  output logic [55:0] samples,       // paired demux words, index 7 * ui + phase
  output logic [2:0]  pick,
  output logic        idle,
  output logic [15:0] wraps_forward,
  output logic [15:0] wraps_backward,
  output logic [15:0] stuff_errors,
  output logic        prbs_locked,
  output logic [31:0] prbs_bits,
  output logic [31:0] prbs_errors
);

  logic [1:0]  reset_sync;
  logic        core_rst_n;
  logic        word_clock_q;
  logic [6:0]  history;
  logic [8:0]  line_bits;
  logic [3:0]  line_count;
  logic [8:0]  decoded;
  logic [3:0]  decoded_count;
  logic [8:0]  data;
  logic [3:0]  data_count;
  logic        flush;
  logic [3:0]  flush_at;

  localparam int HOLD_TAIL_WORDS = 6;  // samples to the destuffer's input in 5 word clocks, and the reference bit's word
  logic [HOLD_TAIL_WORDS-1:0] hold_tail;
  logic        held;

  // RESET
  // Released on ck4 while the word clock is still held, so the word-clock
  // flops leave reset a full ck4 period before their first edge.
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // WORD CLOCK
  // The divider's output passes a gate before it clocks anything: the stock
  // flow's tree builder cannot start a generated clock at a register's own
  // output, and it moves inverters. Gating with the reset changes nothing, as
  // the register is held at 0 while core_rst_n is low, and synthesis keeps it.
  always_ff @(posedge ck4 or negedge core_rst_n)
    if (!core_rst_n)
      word_clock_q <= 1'b0;
    else
      word_clock_q <= ~word_clock_q;

  assign word_clock = word_clock_q & core_rst_n;

  // HOLD
  // A pair of samples reaches the destuffer five word clocks after capture
  // takes it, and the NRZI decoder sets its first bit against the last bit of
  // the pair before. The hold therefore rises at once but ends for the data
  // path only after HOLD_TAIL_WORDS more word clocks, when the words it lets
  // through and the bit they are decoded against were all sampled after the
  // sequencer's hold ended. Samples taken before, the reset's zeros or the
  // preset words of demultiplexers that start has not reached, never make a
  // word, however short the start state. The tail starts empty, because the
  // sequencer holds from reset on, so a data path whose hold is tied low (the
  // lane's replay) runs from its first word.
  always_ff @(posedge word_clock or negedge core_rst_n)
    if (!core_rst_n)
      hold_tail <= '0;
    else
      hold_tail <= {hold_tail[HOLD_TAIL_WORDS-2:0], hold};

  assign held = hold || |hold_tail;

  // DATA PATH
  capture u_capture (
    .ck4        (ck4),
    .word_clock (word_clock),
    .rst_n      (core_rst_n),
    .demux_q    (demux_q),
    .samples    (samples),
    .history    (history)
  );

  vote u_vote (
    .word_clock     (word_clock),
    .rst_n          (core_rst_n),
    .samples        (samples),
    .history        (history),
    .cal_fail       (cal_fail),
    .clear          (held),
    .bits           (line_bits),
    .bit_count      (line_count),
    .pick           (pick),
    .wraps_forward  (wraps_forward),
    .wraps_backward (wraps_backward)
  );

  nrzi_decode u_nrzi_decode (
    .word_clock (word_clock),
    .rst_n      (core_rst_n),
    .line_bits  (line_bits),
    .line_count (line_count),
    .bits       (decoded),
    .bit_count  (decoded_count)
  );

  destuff u_destuff (
    .word_clock   (word_clock),
    .rst_n        (core_rst_n),
    .idle_enable  (idle_enable),
    .hold         (held),
    .bits         (decoded),
    .bit_count    (decoded_count),
    .data         (data),
    .data_count   (data_count),
    .flush        (flush),
    .flush_at     (flush_at),
    .word         (word),
    .word_valid   (word_valid),
    .word_bits    (word_bits),
    .word2        (word2),
    .word2_valid  (word2_valid),
    .idle         (idle),
    .stuff_errors (stuff_errors)
  );

  prbs7_check u_prbs7_check (
    .word_clock  (word_clock),
    .rst_n       (core_rst_n),
    .clear       (held),
    .bits        (data),
    .bit_count   (data_count),
    .flush       (flush),
    .flush_at    (flush_at),
    .locked      (prbs_locked),
    .bit_total   (prbs_bits),
    .error_total (prbs_errors)
  );

endmodule
