// The seven bench clock phases, as the samplers see them after their clock buffers.
module clocks #(
  parameter int PHASES = 7
) (
  output logic [PHASES-1:0] ck,
  output real               jitter_s [PHASES]    // offset of each phase's sampling instant from its edge
);

  timeunit 1ns;
  timeprecision 1fs;

  real            period_s;
  real            now_ns;
  real            first_s;
  real            jitter_rms_s;
  longint         seed;
  longint         step;
  int             phase;
  noise::gaussian jitter [PHASES];

  // Edge step lies at first + step T / 7 with T = UI / (1 + ppm 1e-6), so a positive ppm is a
  // receiver clock faster than the line, and it is the rising edge of phase step mod 7. Edges are
  // placed from the step count, never by adding periods, so no rounding builds up over a run.
  function automatic real edge_ns(input longint index);
    return 1e9 * (first_s + real'(index) * period_s / PHASES);
  endfunction

  function automatic void configure();
    period_s     = model_params::number("ui_s") / (1.0 + 1e-6 * model_params::number("run.ppm"));
    first_s      = 0.5 * model_params::number("clocks.edge_s") / 0.8 + model_params::number("sampler.sample_delay_s");
    jitter_rms_s = model_params::number("run.rj_rms_ui") * model_params::number("ui_s");
    for (int k = 0; k < PHASES; k++) begin
      seed      = longint'(model_params::number("run.jitter_seed")) * PHASES + k;
      jitter[k] = new(seed);
    end
  endfunction

  // Each phase is high for 3/7 of a period, so it falls on the rising edge of the phase three
  // after it, and a UI costs seven time steps and seven delays.
  initial begin
    ck = '0;
    for (int k = 0; k < PHASES; k++)
      jitter_s[k] = 0.0;
    step = 0;
    configure();
    forever begin
      now_ns = $realtime;
      #(edge_ns(step) - now_ns);
      phase                    = int'(step % PHASES);
      jitter_s[phase]          = jitter_rms_s * jitter[phase].next();
      ck[phase]                = 1'b1;
      ck[(phase + 4) % PHASES] = 1'b0;
      step++;
    end
  end

endmodule
