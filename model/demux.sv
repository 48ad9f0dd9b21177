// 1:4 demultiplexer with its start hand-off, counting in step with phase 0.
module demux (
  input  logic       ck,
  input  logic       d,
  input  logic       master,
  input  logic       start_in,
  input  logic [1:0] preset,       // Johnson state (j1 j0) of the first count
  output logic       start_out,
  output logic [3:0] q,            // q[0] the oldest UI
  output logic       ck4
);

  timeunit 1ns;
  timeprecision 1fs;

  logic [2:0] shift;               // shift[0] the newest
  logic [1:0] count;
  logic       started;
  logic       synced;
  logic [1:0] count_next;
  logic       synced_next;
  logic       ck4_next;                // value of ck4 after its pending update
  real        ck_to_q_ns;
  real        ck_to_ck4_ns;

  // The counter runs through the Johnson states 00, 01, 11, 10 as counts 0 to 3.
  function automatic logic [1:0] johnson_count(input logic [1:0] state);
    case (state)
      2'b00:   return 2'd0;
      2'b01:   return 2'd1;
      2'b11:   return 2'd2;
      default: return 2'd3;
    endcase
  endfunction

  initial begin
    ck_to_q_ns   = 1e9 * model_params::number("demux.ck_to_q_s");
    ck_to_ck4_ns = 1e9 * model_params::number("demux.ck_to_ck4_s");
    shift        = '0;
    q            = '0;
    started      = 1'b0;
    synced       = 1'b0;
    start_out    = 1'b0;
    count        = master ? 2'(int'(model_params::number("run.master_count"))) : johnson_count(preset);
    ck4          = count < 2'd2;
    ck4_next     = ck4;
  end

  // COUNT, SHIFT AND LOAD
  // A slave counter shows its preset while start has not reached it, and counts from the
  // UI after the edge that takes start. The word loads on the edge that leaves count 3, the
  // same edge on which ck4 rises, and holds the bit taken at that edge and the three before
  // it. The master passes start on only at that edge.
  // start_out follows its edge with no delay, since the parameter file gives the word's clock to
  // q, which at ss is longer than the 3/7 UI of a hop, and the start flip-flops are faster. The
  // hop's own timing is the demux_chain bench's. ck4 is scheduled only when it changes, because
  // every delayed update is a time step of its own. An edge counts only with ck high, as in the
  // sampler, because of the trigger at time 0.
  always @(posedge ck) if (ck) begin
    count_next  = (!master && !started) ? johnson_count(preset) : count + 2'd1;
    synced_next = (count == 2'd3) ? started : synced;

    if (count == 2'd3)
      q <= #(ck_to_q_ns) {d, shift[0], shift[1], shift[2]};
    if ((count_next < 2'd2) != ck4_next) begin
      ck4_next = count_next < 2'd2;
      ck4 <= #(ck_to_ck4_ns) ck4_next;
    end
    start_out <= master ? synced_next : start_in;

    shift   <= {shift[1:0], d};
    started <= start_in;
    synced  <= synced_next;
    count   <= count_next;
  end

endmodule
