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
  real            jitter_rms_ui;
  real            ppm;
  real            changes[$];              // time and new UI of each rate change
  int             next_change;
  longint         seed;
  longint         step;
  longint         first_step;              // step placed at first_s
  int             phase;
  noise::gaussian jitter [PHASES];

  // Edge step lies at first + (step - first_step) T / 7 with T = UI / (1 + ppm 1e-6), so a
  // positive ppm is a receiver clock faster than the line, and it is the rising edge of phase
  // step mod 7. Edges are placed from the step count, never by adding periods, so no rounding
  // builds up over a run.
  function automatic real edge_ns(input longint index);
    return 1e9 * (first_s + real'(index - first_step) * period_s / PHASES);
  endfunction

  function automatic void configure();
    ppm           = model_params::number("run.ppm");
    period_s      = model_params::number("ui_s") / (1.0 + 1e-6 * ppm);
    first_s       = 0.5 * model_params::number("clocks.edge_s") / 0.8 + model_params::number("sampler.sample_delay_s");
    first_step    = 0;
    jitter_rms_ui = model_params::number("run.rj_rms_ui");
    jitter_rms_s  = jitter_rms_ui * model_params::number("ui_s");
    changes       = model_params::vector("run.rate_changes");
    next_change   = 0;
    for (int k = 0; k < PHASES; k++) begin
      seed      = longint'(model_params::number("run.jitter_seed")) * PHASES + k;
      jitter[k] = new(seed);
    end
  endfunction

  // RATE CHANGE
  // The first edge due at or after the change keeps its place and phase, and the edges after it
  // follow at the new period with the same offset. The jitter stays the same fraction of the UI.
  function automatic void change_rate();
    while (next_change < changes.size() && edge_ns(step) >= 1e9 * changes[next_change]) begin
      first_s      = first_s + real'(step - first_step) * period_s / PHASES;
      first_step   = step;
      period_s     = changes[next_change + 1] / (1.0 + 1e-6 * ppm);
      jitter_rms_s = jitter_rms_ui * changes[next_change + 1];
      next_change += 2;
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
      change_rate();
    end
  end

endmodule
