// StrongARM sampler with offset, sign-magnitude trim, input noise and resolution time.
module sampler #(
  parameter int PHASE = 0
) (
  input  logic       ck,
  input  real        jitter_s,
  input  logic [5:0] trim,         // [5] sign, 1 negative, [4:0] magnitude
  output logic       q,
  output int         late          // decisions that missed the demultiplexer
);

  timeunit 1ns;
  timeprecision 1fs;

  real            offset_v;
  real            trim_step_v;
  real            noise_rms_v;
  real            decision_5mv_s;
  real            tau_s;
  real            decision_limit_s;
  longint         seed;
  noise::gaussian input_noise;

  initial begin
    q                = 1'b0;
    late             = 0;
    offset_v         = model_params::item("run.offset_v", PHASE);
    trim_step_v      = model_params::number("sampler.trim_step_v");
    noise_rms_v      = model_params::number("sampler.noise_rms_v");
    decision_5mv_s   = model_params::number("sampler.decision_5mv_s");
    tau_s            = model_params::number("sampler.tau_s");
    decision_limit_s = model_params::number("sampler.decision_limit_s");
    seed             = longint'(model_params::number("run.noise_seed")) * 7 + PHASE;
    input_noise      = new(seed);
  end

  function automatic int code(input logic [5:0] bits);
    return bits[5] ? -int'(bits[4:0]) : int'(bits[4:0]);
  endfunction

  // DECISION
  // The threshold is offset + code * step, so a positive code raises it. ctle #1's own offset
  // reaches the samplers only while it is powered. A decision later than the limit leaves q
  // as it was, so the demultiplexer takes the previous one again.
  real overdrive;
  real decision_s;
  real now_ns;

  // The build fires every edge trigger once at time 0 (--x-initial-edge, which the logic's
  // resets need), so an edge counts only with ck high.
  // $realtime is read into a variable first, because Verilator 5.046 rounded it to whole time
  // units inside the expression, which put all seven phases on the same instant.
  always @(posedge ck) if (ck) begin
    now_ns    = $realtime;
    overdrive = front_end_model::chain.ctle2_at(now_ns * 1e-9 + jitter_s)
              + front_end_model::chain.ctle1_offset()
              + noise_rms_v * input_noise.next()
              - (offset_v + code(trim) * trim_step_v);
    decision_s = (overdrive == 0.0) ? decision_limit_s + 1.0
               : decision_5mv_s + tau_s * $ln(0.005 / ((overdrive < 0.0) ? -overdrive : overdrive));
    if (decision_s > decision_limit_s)
      late <= late + 1;
    else
      q <= overdrive > 0.0;
  end

endmodule
