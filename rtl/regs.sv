// Register block on the word clock, with the lane's control, status, trims and counts.
module regs (
  input  logic        word_clock,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        wr,
  output logic [7:0]  rdata,

  output logic        run,
  output logic        cal_enable,
  output logic        idle_enable,
  output logic        trim_override,
  output logic        recalibrate,         // one word clock
  output logic [2:0]  boost,
  output logic [41:0] override_trim,

  input  logic [2:0]  state,
  input  logic        cal_done,
  input  logic        cal_timeout,
  input  logic        prbs_locked,
  input  logic        idle,
  input  logic [6:0]  cal_fail,
  input  logic [41:0] trim,                // codes at the samplers
  input  logic [31:0] prbs_bits,
  input  logic [31:0] prbs_errors,
  input  logic [15:0] stuff_errors,
  input  logic [15:0] wraps_forward,
  input  logic [15:0] wraps_backward
);

  // ADDRESSES
  localparam logic [3:0] CONTROL      = 4'd0;
  localparam logic [3:0] BOOST        = 4'd1;
  localparam logic [3:0] STATUS       = 4'd2;
  localparam logic [3:0] CAL_FAIL     = 4'd3;
  localparam logic [3:0] TRIM_FIRST   = 4'd4;    // trims of phases 0 to 6 at 4 to 10
  localparam logic [3:0] COUNT_SELECT = 4'd11;
  localparam logic [3:0] COUNT_LOW    = 4'd12;   // count bytes 0 to 3 at 12 to 15

  localparam logic [7:0] CONTROL_RESET = 8'h07;  // run, calibrate, detect idle
  localparam logic [2:0] BOOST_RESET   = 3'd6;

  // COUNT SELECT
  logic [2:0]  select_q;
  logic [31:0] selected;
  logic [31:8] snapshot_q;

  always_comb
    case (select_q)
      3'd0:    selected = prbs_bits;
      3'd1:    selected = prbs_errors;
      3'd2:    selected = {16'd0, stuff_errors};
      3'd3:    selected = {16'd0, wraps_forward};
      3'd4:    selected = {16'd0, wraps_backward};
      default: selected = '0;
    endcase

  // WRITE
  // No register takes data bits 7 and 6.
  logic unused_wdata;

  assign unused_wdata = &wdata[7:6];

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      run           <= CONTROL_RESET[0];
      cal_enable    <= CONTROL_RESET[1];
      idle_enable   <= CONTROL_RESET[2];
      trim_override <= CONTROL_RESET[3];
      recalibrate   <= 1'b0;
      boost         <= BOOST_RESET;
      override_trim <= '0;
      select_q      <= '0;
    end else begin
      recalibrate <= 1'b0;
      if (wr)
        case (addr)
          CONTROL: begin
            run           <= wdata[0];
            cal_enable    <= wdata[1];
            idle_enable   <= wdata[2];
            trim_override <= wdata[3];
            recalibrate   <= wdata[4];
          end
          BOOST:        boost    <= wdata[2:0];
          COUNT_SELECT: select_q <= wdata[2:0];
          default:
            for (int phase = 0; phase < 7; phase++)
              if (addr == TRIM_FIRST + 4'(phase))
                override_trim[6 * phase +: 6] <= wdata[5:0];
        endcase
    end

  // READ
  // Reading the low count byte takes a snapshot of the whole selected count,
  // so the three upper bytes read afterwards belong to the same value.
  logic [7:0] read_value;

  always_comb begin
    case (addr)
      CONTROL:          read_value = {4'd0, trim_override, idle_enable, cal_enable, run};
      BOOST:            read_value = {5'd0, boost};
      STATUS:           read_value = {1'b0, idle, prbs_locked, cal_timeout, cal_done, state};
      CAL_FAIL:         read_value = {1'b0, cal_fail};
      COUNT_SELECT:     read_value = {5'd0, select_q};
      COUNT_LOW:        read_value = selected[7:0];
      COUNT_LOW + 4'd1: read_value = snapshot_q[15:8];
      COUNT_LOW + 4'd2: read_value = snapshot_q[23:16];
      COUNT_LOW + 4'd3: read_value = snapshot_q[31:24];
      default:          read_value = '0;
    endcase
    for (int phase = 0; phase < 7; phase++)
      if (addr == TRIM_FIRST + 4'(phase))
        read_value = {2'd0, trim[6 * phase +: 6]};
  end

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      rdata      <= '0;
      snapshot_q <= '0;
    end else begin
      rdata <= read_value;
      if (addr == COUNT_LOW && !wr)
        snapshot_q <= selected[31:8];
    end

endmodule
