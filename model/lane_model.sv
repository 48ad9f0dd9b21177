// Lane model: the real logic closed around the channel, CTLE, sampler, demultiplexer and clock models.
module lane_model;

  timeunit 1ns;
  timeprecision 1fs;

  localparam int PHASES = 7;

  // Start passes from phase k to phase k + 3, so phases 3 and 6 start in the UI of phase 0,
  // 2 and 5 one UI later and 1 and 4 two UIs later.
  // Johnson state (j1 j0) of each slave's first count: 00, 01 and 11 for counts 0, 1 and 2
  localparam logic [1:0] PRESET [PHASES] = '{2'b00, 2'b11, 2'b01, 2'b00, 2'b11, 2'b01, 2'b00};

  logic [PHASES-1:0] ck;
  real               jitter_s [PHASES];
  logic [PHASES-1:0] sample;
  int                late [PHASES];
  logic [PHASES-1:0] ck4;
  logic [PHASES-1:0] start_out;
  logic [27:0]       demux_q;

  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_wr = 1'b0;
  logic [7:0]  reg_rdata;
  logic        start;
  logic        ctle_pd;
  logic [2:0]  boost;
  logic [41:0] trim;
  logic [7:0]  word;
  logic        word_valid;
  logic [3:0]  word_bits;
  logic [7:0]  word2;
  logic        word2_valid;
  logic        word_clock;
  logic [2:0]  state;
  logic        cal_done;
  logic [6:0]  cal_fail;
  logic        idle;
  logic [2:0]  pick;
  logic [15:0] wraps_forward;
  logic [15:0] wraps_backward;
  logic [15:0] stuff_errors;
  logic        prbs_locked;
  logic [31:0] prbs_bits;
  logic [31:0] prbs_errors;

  // LINE AND FRONT END
  // The line arrives as its UI count and then hex words of 32 levels, UI 0 in bit 0.
  bit levels[];
  int events;

  initial begin
    string       path;
    int          file;
    int          count;
    logic [31:0] packed_levels;
    real         tx_delay_s;
    real         dump_from_s;
    real         dump_to_s;

    if (!$value$plusargs("levels=%s", path))
      $fatal(1, "model: no +levels= file");
    file = $fopen(path, "r");
    if (file == 0 || $fscanf(file, "%d", count) != 1 || count < 1)
      $fatal(1, "model: cannot read the line levels in %s", path);
    levels = new[count];
    for (int index = 0; index < count; index += 32) begin
      if ($fscanf(file, "%h", packed_levels) != 1)
        $fatal(1, "model: %s is cut short", path);
      for (int bit_index = 0; bit_index < 32 && index + bit_index < count; bit_index++)
        levels[index + bit_index] = packed_levels[bit_index];
    end
    $fclose(file);

    // arguments are read into variables first, as everywhere in the model (see front_end.sv)
    tx_delay_s             = model_params::number("run.tx_delay_s");
    front_end_model::chain = new(levels, tx_delay_s);
    front_end_model::chain.ctle_pd = ctle_pd;
    front_end_model::chain.set_boost(int'(boost));
    if ($value$plusargs("dump=%s", path)) begin
      dump_from_s = model_params::number("run.dump_from_s");
      dump_to_s   = model_params::number("run.dump_to_s");
      front_end_model::chain.dump(path, dump_from_s, dump_to_s);
    end

    if (!$value$plusargs("events=%s", path))
      $fatal(1, "model: no +events= file");
    events = $fopen(path, "w");
    if (events == 0)
      $fatal(1, "model: cannot write %s", path);
  end

  // CLOCKS, SAMPLERS AND DEMULTIPLEXERS
  clocks #(.PHASES(PHASES)) u_clocks (
    .ck       (ck),
    .jitter_s (jitter_s)
  );

  for (genvar k = 0; k < PHASES; k++) begin : phase
    sampler #(.PHASE(k)) u_sampler (
      .ck       (ck[k]),
      .jitter_s (jitter_s[k]),
      .trim     (trim[6 * k +: 6]),
      .q        (sample[k]),
      .late     (late[k])
    );

    demux u_demux (
      .ck        (ck[k]),
      .d         (sample[k]),
      .master    (k == 0),
      .start_in  ((k == 0) ? start : start_out[(k + 4) % PHASES]),
      .preset    (PRESET[k]),
      .start_out (start_out[k]),
      .q         (demux_q[4 * k +: 4]),
      .ck4       (ck4[k])
    );
  end

  // LOGIC
  cutos_logic u_logic (
    .ck4            (ck4[0]),
    .rst_n          (rst_n),
    .demux_q        (demux_q),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_wr         (reg_wr),
    .reg_rdata      (reg_rdata),
    .start          (start),
    .ctle_pd        (ctle_pd),
    .boost          (boost),
    .trim           (trim),
    .word           (word),
    .word_valid     (word_valid),
    .word_bits      (word_bits),
    .word2          (word2),
    .word2_valid    (word2_valid),
    .word_clock     (word_clock),
    .state          (state),
    .cal_done       (cal_done),
    .cal_fail       (cal_fail),
    .idle           (idle),
    .pick           (pick),
    .wraps_forward  (wraps_forward),
    .wraps_backward (wraps_backward),
    .stuff_errors   (stuff_errors),
    .prbs_locked    (prbs_locked),
    .prbs_bits      (prbs_bits),
    .prbs_errors    (prbs_errors)
  );

  always @(ctle_pd or boost)
    if (front_end_model::chain != null) begin
      front_end_model::chain.ctle_pd = ctle_pd;
      front_end_model::chain.set_boost(int'(boost));
    end

  // RESET
  // Asserted from power-up and released at a time unrelated to any clock edge. The build runs
  // the initial X to 0 edges, so the asynchronous resets behind the logic's synchroniser run.
  // Each later pulse is an assertion and a release time.
  real pulses[$];

  initial begin
    real now_ns;
    pulses = model_params::vector("run.reset_pulses_s");
    if (pulses.size() % 2 != 0)
      $fatal(1, "model: reset pulses come in twos");
    #(1e9 * model_params::number("run.reset_release_s"));
    rst_n = 1'b1;
    for (int index = 0; index < pulses.size(); index += 2) begin
      now_ns = $realtime;
      #(1e9 * pulses[index] - now_ns);
      rst_n  = 1'b0;
      now_ns = $realtime;
      #(1e9 * pulses[index + 1] - now_ns);
      rst_n = 1'b1;
    end
  end

  // REGISTER WRITES AND READS
  // Each write is (word clock, address, data) and each read (word clock, address), in order of
  // word clock, driven after the falling edge so that the logic takes it on the next rising one.
  // A read is logged one word clock later, when reg_rdata holds it, with the logic's outputs as
  // they stood when the address was driven, which are the values that the register block read.
  longint word_clocks = 0;
  real    word_edge_ns = 0.0;
  real    writes[$];
  int     next_write = 0;
  real    reads[$];
  int     next_read = 0;
  bit     read_due = 1'b0;
  string  read_seen;

  initial begin
    writes = model_params::vector("run.register_writes");
    if (writes.size() % 3 != 0)
      $fatal(1, "model: register writes come in threes");
    reads = model_params::vector("run.register_reads");
    if (reads.size() % 2 != 0)
      $fatal(1, "model: register reads come in twos");
  end

  // Every edge trigger also fires once at time 0, which is not a word clock.
  always @(posedge word_clock) if ($realtime > 0.0)
    word_edge_ns = $realtime;

  // The logic's word clock stops while rst_n is low, so the count pauses there, and a write
  // meant for the n-th word clock after a release goes at the count of that release plus n.
  longint released_word_clocks[$];

  always @(posedge rst_n) if ($realtime > 0.0)
    released_word_clocks.push_back(word_clocks);

  always @(negedge word_clock) if ($realtime > 0.0) begin
    word_clocks++;
    reg_wr = 1'b0;
    if (read_due)
      $fwrite(events, "r %.6f %0d %0d %s\n", word_edge_ns, reg_addr, reg_rdata, read_seen);
    read_due = 1'b0;
    if (next_write < writes.size() && longint'(writes[next_write]) == word_clocks) begin
      reg_addr   = 4'(int'(writes[next_write + 1]));
      reg_wdata  = 8'(int'(writes[next_write + 2]));
      reg_wr     = 1'b1;
      next_write += 3;
    end else if (next_read < reads.size() && longint'(reads[next_read]) == word_clocks) begin
      reg_addr  = 4'(int'(reads[next_read + 1]));
      read_due  = 1'b1;
      read_seen = $sformatf("%0d %0d %0d %0d %0d %0d %011x %0d %0d %0d %0d %0d", state, cal_done, cal_fail,
                            idle, prbs_locked, boost, trim, prbs_bits, prbs_errors, stuff_errors,
                            wraps_forward, wraps_backward);
      next_read += 2;
    end
  end

  // EVENTS
  // One line an event, the time being that of the word clock's rising edge in ns:
  //   w time bits value      delivered word, word2 following word
  //   p time pick            pick at every word clock, when asked for
  //   i time idle            idle changes
  //   s time state cal_done cal_fail trim0 .. trim6   state, calibration or trim changes
  //   c time state wraps_forward wraps_backward stuff_errors prbs_bits prbs_errors
  //                          count changes, prbs_bits only outside acquire, track and idle
  //   r time address data state cal_done cal_fail idle prbs_locked boost trim counts
  //                          register read, as above
  bit          log_picks;
  logic [2:0]  state_seen = '1;
  logic        cal_done_seen = 1'b1;
  logic [6:0]  cal_fail_seen = '1;
  logic [41:0] trim_seen = '1;
  logic        idle_seen = 1'b0;

  function automatic int code(input int k);
    return trim[6 * k + 5] ? -int'(trim[6 * k +: 5]) : int'(trim[6 * k +: 5]);
  endfunction

  always @(negedge word_clock) if ($realtime > 0.0) begin
    if (word_valid)
      $fwrite(events, "w %.6f %0d %02x\n", word_edge_ns, word_bits, word);
    if (word2_valid)
      $fwrite(events, "w %.6f 8 %02x\n", word_edge_ns, word2);
    if (log_picks)
      $fwrite(events, "p %.6f %0d\n", word_edge_ns, pick);
    if (idle != idle_seen)
      $fwrite(events, "i %.6f %0d\n", word_edge_ns, idle);
    idle_seen = idle;
  end

  logic [15:0] wraps_forward_seen = '0;
  logic [15:0] wraps_backward_seen = '0;
  logic [15:0] stuff_errors_seen = '0;
  logic [31:0] prbs_bits_seen = '0;
  logic [31:0] prbs_errors_seen = '0;

  always @(negedge word_clock) if ($realtime > 0.0) begin
    if (wraps_forward != wraps_forward_seen || wraps_backward != wraps_backward_seen
        || stuff_errors != stuff_errors_seen || prbs_errors != prbs_errors_seen
        || (state < 3'd4 && prbs_bits != prbs_bits_seen))
      $fwrite(events, "c %.6f %0d %0d %0d %0d %0d %0d\n", word_edge_ns, state, wraps_forward, wraps_backward,
              stuff_errors, prbs_bits, prbs_errors);
    wraps_forward_seen  = wraps_forward;
    wraps_backward_seen = wraps_backward;
    stuff_errors_seen   = stuff_errors;
    prbs_bits_seen      = prbs_bits;
    prbs_errors_seen    = prbs_errors;
  end

  // Calibration moves the trims between word clocks, so they are watched on every ck4 edge.
  always @(posedge ck4[0])
    if ($realtime > 0.0 && (state != state_seen || cal_done != cal_done_seen || cal_fail != cal_fail_seen
                            || trim != trim_seen)) begin
      $fwrite(events, "s %.6f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime, state, cal_done,
              cal_fail, code(0), code(1), code(2), code(3), code(4), code(5), code(6));
      state_seen    = state;
      cal_done_seen = cal_done;
      cal_fail_seen = cal_fail;
      trim_seen     = trim;
    end

  // WORD CLOCKS OF THE DEMULTIPLEXERS
  // The first change of each ck4 shows when its counter left its preset, and the last rising
  // edge where its words load against those of phase 0. For every rise of start, each phase
  // also keeps its last change before it (where its counter stopped at the preset), its first
  // change after it and its last rising edge while start stayed high, PHASES entries a rise.
  real ck4_first_ns [PHASES];
  real ck4_rise_ns [PHASES];
  real ck4_change_ns [PHASES];
  real start_rise_ns[$];
  real ck4_held_ns[$];
  real ck4_restart_ns[$];
  real ck4_started_rise_ns[$];

  always @(posedge start) if ($realtime > 0.0) begin
    start_rise_ns.push_back($realtime);
    for (int k = 0; k < PHASES; k++) begin
      ck4_held_ns.push_back(ck4_change_ns[k]);
      ck4_restart_ns.push_back(0.0);
      ck4_started_rise_ns.push_back(0.0);
    end
  end

  for (genvar k = 0; k < PHASES; k++) begin : word_clock_watch
    real now_ns;
    int  entry;

    initial begin
      ck4_first_ns[k]  = 0.0;
      ck4_rise_ns[k]   = 0.0;
      ck4_change_ns[k] = 0.0;
    end

    always @(ck4[k]) begin
      now_ns = $realtime;
      if (now_ns > 0.0) begin
        if (ck4_first_ns[k] == 0.0)
          ck4_first_ns[k] = now_ns;
        if (ck4[k])
          ck4_rise_ns[k] = now_ns;
        ck4_change_ns[k] = now_ns;
        entry = PHASES * (start_rise_ns.size() - 1) + k;
        if (entry >= 0 && ck4_restart_ns[entry] == 0.0)
          ck4_restart_ns[entry] = now_ns;
        if (entry >= 0 && ck4[k] && start)
          ck4_started_rise_ns[entry] = now_ns;
      end
    end
  end

  // END OF RUN
  initial begin
    int late_total;
    log_picks = model_params::number("run.log_picks") != 0.0;
    #(1e9 * model_params::number("run.stop_s"));
    late_total = 0;
    foreach (late[k])
      late_total += late[k];
    $fclose(events);
    $display("state = %0d", state);
    $display("cal_done = %0d", cal_done);
    $display("cal_fail = %0d", cal_fail);
    for (int k = 0; k < PHASES; k++)
      $display("trim_%0d = %0d", k, code(k));
    $display("boost = %0d", boost);
    $display("start = %0d", start);
    $display("word_clocks = %0d", word_clocks);
    $display("wraps_forward = %0d", wraps_forward);
    $display("wraps_backward = %0d", wraps_backward);
    $display("stuff_errors = %0d", stuff_errors);
    $display("prbs_locked = %0d", prbs_locked);
    $display("prbs_bits = %0d", prbs_bits);
    $display("prbs_errors = %0d", prbs_errors);
    $display("late_decisions = %0d", late_total);
    for (int k = 0; k < PHASES; k++) begin
      $display("ck4_first_change_fs_%0d = %0d", k, longint'(1e6 * ck4_first_ns[k]));
      $display("ck4_last_rise_fs_%0d = %0d", k, longint'(1e6 * ck4_rise_ns[k]));
    end
    foreach (released_word_clocks[index])
      $display("word_clocks_at_release_%0d = %0d", index, released_word_clocks[index]);
    foreach (start_rise_ns[index]) begin
      $display("start_rise_fs_%0d = %0d", index, longint'(1e6 * start_rise_ns[index]));
      for (int k = 0; k < PHASES; k++) begin
        $display("ck4_held_fs_%0d_%0d = %0d", index, k, longint'(1e6 * ck4_held_ns[PHASES * index + k]));
        $display("ck4_restart_fs_%0d_%0d = %0d", index, k, longint'(1e6 * ck4_restart_ns[PHASES * index + k]));
        $display("ck4_started_rise_fs_%0d_%0d = %0d", index, k,
                 longint'(1e6 * ck4_started_rise_ns[PHASES * index + k]));
      end
    end
    $finish;
  end

endmodule
