// Channel, ctle #1 and ctle #2 on the time grid, read by the samplers at any instant.
package front_end_model;

  import channel_model::channel;
  import ctle_model::ctle_stage;

  localparam int CODES  = 8;
  localparam int RECENT = 512;     // grid points kept for the samplers, a power of 2

  class front_end;
    bit         ctle_pd;           // ctle #1 powered down, its output at zero
    local int   boost;
    local real  ctle1_offset_v;    // offset of ctle #1 at the sampler input, never calibrated

    local channel    line;
    local ctle_stage first[CODES];
    local ctle_stage second[CODES];
    local real       origin_s;     // time of grid index 0, the start of UI 0 at the transmitter
    local real       step_s;
    local real       recent[RECENT];
    local longint    newest;       // grid index of the newest point computed

    local int        dump_file;
    local real       dump_from_s;
    local real       dump_to_s;

    function new(input bit levels[], input real tx_delay_s);
      int                     steps_per_ui;
      int                     start;
      model_params::numbers_t pulse;

      step_s         = model_params::number("time_step_s");
      steps_per_ui   = int'(model_params::number("ui_s") / step_s);
      origin_s       = tx_delay_s;
      ctle1_offset_v = model_params::number("run.ctle1_offset_v");
      ctle_pd        = 1'b0;
      boost          = 0;
      dump_file      = 0;
      for (int code = 0; code < CODES; code++) begin
        first[code]  = stage(code, 0);
        second[code] = stage(code, 1);
      end

      // the grid starts a little before time 0, since the first samples come soon after it
      start  = -int'($ceil(tx_delay_s / step_s)) - 4;
      pulse  = model_params::vector("channel.pulse_v");
      line   = new(pulse, steps_per_ui, levels, start);
      newest = start - 1;
    endfunction

    // Every argument of a constructor is read into a variable first, because Verilator 5.046
    // passed wrong values when a parameter lookup was written as the argument.
    local function ctle_stage stage(input int code, input int index);
      string                  key;
      real                    dc_gain;
      real                    limit_v;
      model_params::numbers_t zeros;
      model_params::numbers_t poles;
      model_params::numbers_t pair_hz;
      model_params::numbers_t pair_q;

      key     = $sformatf("ctle.%0d.%0d.", code, index);
      dc_gain = model_params::number({key, "dc_gain"});
      limit_v = model_params::number({key, "limit_v"});
      zeros   = model_params::vector({key, "zeros_hz"});
      poles   = model_params::vector({key, "poles_hz"});
      pair_hz = model_params::vector({key, "pair_hz"});
      pair_q  = model_params::vector({key, "pair_q"});
      stage   = new(dc_gain, zeros, poles, pair_hz, pair_q, limit_v, step_s);
    endfunction

    // A new code restarts both stages from rest, a transient of a few ns, because the boost
    // code is set once and the model runs only the filters of the present one.
    function void set_boost(input int code);
      if (code == boost)
        return;
      boost = code;
      first[code].clear();
      second[code].clear();
    endfunction

    function real ctle1_offset();
      return ctle_pd ? 0.0 : ctle1_offset_v;
    endfunction

    function void dump(input string path, input real from_s, input real to_s);
      dump_file = $fopen(path, "w");
      if (dump_file == 0)
        $fatal(1, "model: cannot write %s", path);
      dump_from_s = from_s;
      dump_to_s   = to_s;
    endfunction

    local function int slot(input longint index);
      return int'(index & (RECENT - 1));
    endfunction

    // ONE GRID STEP
    local function void advance();
      real pad;
      real middle;
      real time_s;

      pad    = line.step();
      middle = first[boost].step(pad);
      if (ctle_pd)
        middle = 0.0;
      newest++;
      recent[slot(newest)] = second[boost].step(middle);

      if (dump_file != 0) begin
        time_s = origin_s + newest * step_s;
        if (time_s >= dump_from_s && time_s <= dump_to_s)
          $fwrite(dump_file, "%.9e %.6e\n", time_s, recent[slot(newest)]);
      end
    endfunction

    // ctle #2 differential output, linear between grid points
    function real ctle2_at(input real time_s);
      real    position;
      longint index;
      real    fraction;

      position = (time_s - origin_s) / step_s;
      index    = longint'($floor(position));
      fraction = position - index;
      while (newest < index + 1)
        advance();
      if (index < newest - RECENT + 2)
        $fatal(1, "model: a sampler asked for %g s, older than the grid it keeps", time_s);
      return (1.0 - fraction) * recent[slot(index)] + fraction * recent[slot(index + 1)];
    endfunction
  endclass

  front_end chain;

endpackage
