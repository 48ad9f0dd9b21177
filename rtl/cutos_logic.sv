// Logic of the Cutos lane: data path, calibration, wake sequencer and registers.
module cutos_logic #(
  parameter int SETTLE_CYCLES     = 6,     // trim and demux settling in a calibration step, in ck4 cycles
  parameter int START_WORDS       = 4,
  parameter int CAL_TIMEOUT_WORDS = 512,
  parameter int CTLE_SETTLE_WORDS = 16,
  parameter int ACQUIRE_WORDS     = 16
) (
  input  logic        ck4,            // phase 0 demux ck4, 250 MHz
  input  logic        rst_n,          // asynchronous, active low
  input  logic [27:0] demux_q,        // bit 4k + u is phase k's q[u], q0 the oldest
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_wr,
  output logic [7:0]  reg_rdata,
  output logic        start,          // to demux 0 start_in
  output logic        ctle_pd,        // ctle #1 power-down, high during calibration
  output logic [2:0]  boost,
  output logic [41:0] trim,           // phase k at [6k+5:6k], bit 6k+5 the sign
  output logic [7:0]  word,
  output logic        word_valid,
  output logic [3:0]  word_bits,
  output logic [7:0]  word2,
  output logic        word2_valid,
  output logic        word_clock,
  output logic [2:0]  state,
  output logic        cal_done,
  output logic [6:0]  cal_fail,
  output logic        idle,
  output logic [2:0]  pick,
  output logic [15:0] wraps_forward,
  output logic [15:0] wraps_backward,
  output logic [15:0] stuff_errors,
  output logic        prbs_locked,
  output logic [31:0] prbs_bits,
  output logic [31:0] prbs_errors
);

  logic [1:0]  reset_sync;
  logic        core_rst_n;
  logic        run;
  logic        cal_enable;
  logic        idle_enable;
  logic        trim_override;
  logic        recalibrate;
  logic [41:0] override_trim;
  logic        cal;
  logic        hold;
  logic        cal_finished;
  logic        cal_timeout;
  logic [41:0] cal_trim;
  logic [55:0] samples;

  // RESET
  // The same synchroniser as in cutos_rx, so the word-clock flops here leave
  // reset with the word clock still held.
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // DATA PATH
  cutos_rx u_cutos_rx (
    .ck4            (ck4),
    .rst_n          (rst_n),
    .demux_q        (demux_q),
    .cal_fail       (cal_fail),
    .idle_enable    (idle_enable),
    .hold           (hold),
    .word           (word),
    .word_valid     (word_valid),
    .word_bits      (word_bits),
    .word2          (word2),
    .word2_valid    (word2_valid),
    .word_clock     (word_clock),
    .samples        (samples),
    .pick           (pick),
    .idle           (idle),
    .wraps_forward  (wraps_forward),
    .wraps_backward (wraps_backward),
    .stuff_errors   (stuff_errors),
    .prbs_locked    (prbs_locked),
    .prbs_bits      (prbs_bits),
    .prbs_errors    (prbs_errors)
  );

  // CALIBRATION
  offset_cal #(
    .SETTLE_CYCLES (SETTLE_CYCLES)
  ) u_offset_cal (
    .word_clock (word_clock),
    .rst_n      (core_rst_n),
    .cal        (cal),
    .samples    (samples),
    .trim       (cal_trim),
    .done       (cal_finished),
    .cal_fail   (cal_fail)
  );

  // The search drives its own trial codes, so the override applies only
  // outside calibration.
  assign trim = (trim_override && !cal) ? override_trim : cal_trim;

  // SEQUENCER
  wake_seq #(
    .START_WORDS       (START_WORDS),
    .CAL_TIMEOUT_WORDS (CAL_TIMEOUT_WORDS),
    .CTLE_SETTLE_WORDS (CTLE_SETTLE_WORDS),
    .ACQUIRE_WORDS     (ACQUIRE_WORDS)
  ) u_wake_seq (
    .word_clock   (word_clock),
    .rst_n        (core_rst_n),
    .run          (run),
    .cal_enable   (cal_enable),
    .recalibrate  (recalibrate),
    .cal_finished (cal_finished),
    .idle         (idle),
    .state        (state),
    .start        (start),
    .cal          (cal),
    .ctle_pd      (ctle_pd),
    .hold         (hold),
    .cal_done     (cal_done),
    .cal_timeout  (cal_timeout)
  );

  // REGISTERS
  regs u_regs (
    .word_clock     (word_clock),
    .rst_n          (core_rst_n),
    .addr           (reg_addr),
    .wdata          (reg_wdata),
    .wr             (reg_wr),
    .rdata          (reg_rdata),
    .run            (run),
    .cal_enable     (cal_enable),
    .idle_enable    (idle_enable),
    .trim_override  (trim_override),
    .recalibrate    (recalibrate),
    .boost          (boost),
    .override_trim  (override_trim),
    .state          (state),
    .cal_done       (cal_done),
    .cal_timeout    (cal_timeout),
    .prbs_locked    (prbs_locked),
    .idle           (idle),
    .cal_fail       (cal_fail),
    .trim           (trim),
    .prbs_bits      (prbs_bits),
    .prbs_errors    (prbs_errors),
    .stuff_errors   (stuff_errors),
    .wraps_forward  (wraps_forward),
    .wraps_backward (wraps_backward)
  );

endmodule
