// Wake sequencer from reset through start, calibration and ctle settling to data.
module wake_seq #(
  parameter int START_WORDS       = 4,    // 32 UI for a start chain of about 10 UI
  parameter int CAL_TIMEOUT_WORDS = 512,
  parameter int CTLE_SETTLE_WORDS = 16,   // 128 ns for ctle #1 to leave power-down, about 65 ns at ss
  parameter int ACQUIRE_WORDS     = 16
) (
  input  logic       word_clock,
  input  logic       rst_n,
  input  logic       run,
  input  logic       cal_enable,
  input  logic       recalibrate,
  input  logic       cal_finished,        // offset_cal done, only while cal is high
  input  logic       idle,                // data path idle
  output logic [2:0] state,
  output logic       start,
  output logic       cal,
  output logic       ctle_pd,
  output logic       hold,                // data path held in idle, counts cleared
  output logic       cal_done,
  output logic       cal_timeout
);

  // STATES
  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] START   = 3'd1;
  localparam logic [2:0] CAL     = 3'd2;
  localparam logic [2:0] SETTLE  = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;
  localparam logic [2:0] IDLE    = 3'd6;

  localparam int LONGER_WAIT = (START_WORDS > CTLE_SETTLE_WORDS) ? START_WORDS : CTLE_SETTLE_WORDS;
  localparam int LONGER_RUN  = (CAL_TIMEOUT_WORDS > ACQUIRE_WORDS) ? CAL_TIMEOUT_WORDS : ACQUIRE_WORDS;
  localparam int COUNT_WIDTH = $clog2(((LONGER_WAIT > LONGER_RUN) ? LONGER_WAIT : LONGER_RUN) + 1);

  logic [COUNT_WIDTH-1:0] count_q;        // word clocks in this state, wrapping in track and idle
  logic [2:0]             next;
  logic                   idle_q;
  logic                   timed_out;
  logic                   awake;

  // NEXT STATE
  // Acquire lasts ACQUIRE_WORDS word clocks and then passes to track if the
  // data path is awake. The blind picker has nothing to lock, so track only
  // marks that the first words are due, on any payload, not only PRBS7. The
  // data path is still idle when the hold ends, so within acquire only an
  // idle entry (a rising idle) leaves early, and a line that stays quiet
  // goes to idle at the end of acquire.
  always_comb begin
    timed_out = int'(count_q) == CAL_TIMEOUT_WORDS - 1;
    awake     = state == ACQUIRE || state == TRACK || state == IDLE;

    next = state;
    case (state)
      RESET:   if (run) next = START;
      START:   if (int'(count_q) == START_WORDS - 1) next = cal_enable ? CAL : ACQUIRE;
      CAL:     if (cal_finished || timed_out) next = SETTLE;
      SETTLE:  if (int'(count_q) == CTLE_SETTLE_WORDS - 1) next = ACQUIRE;
      ACQUIRE: if (idle && !idle_q) next = IDLE;
               else if (int'(count_q) == ACQUIRE_WORDS - 1) next = idle ? IDLE : TRACK;
      TRACK:   if (idle) next = IDLE;
      IDLE:    if (!idle) next = ACQUIRE;
      default: next = RESET;
    endcase

    // a request in start, cal or settle is dropped
    if (awake && recalibrate)
      next = CAL;
    if (!run)
      next = RESET;
  end

  // The hold covers reset, start, cal and settle. Idle is the data path's own
  // idle, which the next transition leaves, so it is not held. The hold
  // follows the next state, so that no word and no count leaves the data
  // path in the word clock at which the state changes.
  assign hold = !(next == ACQUIRE || next == TRACK || next == IDLE);

  // STATE AND OUTPUTS
  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      state       <= RESET;
      count_q     <= '0;
      idle_q      <= 1'b1;
      start       <= 1'b0;
      cal         <= 1'b0;
      ctle_pd     <= 1'b0;
      cal_done    <= 1'b0;
      cal_timeout <= 1'b0;
    end else begin
      state   <= next;
      idle_q  <= idle;
      count_q <= (next != state) ? '0 : count_q + 1'b1;
      start   <= next != RESET;
      cal     <= next == CAL;
      ctle_pd <= next == CAL;

      if (next == CAL && state != CAL) begin
        cal_done    <= 1'b0;
        cal_timeout <= 1'b0;
      end else if (state == CAL && next == SETTLE) begin
        cal_done    <= cal_finished;
        cal_timeout <= !cal_finished;
      end
    end

endmodule
