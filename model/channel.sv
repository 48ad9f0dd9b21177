// Channel as the ladder's pulse response, an FIR on the line symbols evaluated on the time grid.
package channel_model;

  localparam int MAX_POINTS = 8192;    // pulse length in grid steps
  localparam int MAX_TAPS   = 256;     // pulse length in UI

  // Fixed arrays, since Verilator indexes a dynamic array through a deque.
  class channel;
    local real weight[MAX_POINTS];     // pulse(offset + k UI) at offset * taps + k
    local int  steps_per_ui;
    local int  taps;                   // symbols that reach the present grid point, a multiple of 4
    local bit  levels[];               // line level of each UI
    local real history[MAX_TAPS];      // a(symbol - k) at k
    local int  position;               // grid steps from the start of UI 0
    local int  symbol;                 // UI of history[0]

    // The line holds levels[0] from minus infinity, so a start before UI 0 begins at the DC
    // value of that level. start is the first grid index, counted from the start of UI 0.
    function new(input real pulse_v[$], input int steps_per_ui, input bit line[], input int start);
      this.steps_per_ui = steps_per_ui;
      taps              = ((pulse_v.size() + steps_per_ui - 1) / steps_per_ui + 3) / 4 * 4;
      if (taps * steps_per_ui > MAX_POINTS || taps > MAX_TAPS)
        $fatal(1, "model: a channel pulse of %0d points is too long", pulse_v.size());
      for (int offset = 0; offset < steps_per_ui; offset++)
        for (int k = 0; k < taps; k++)
          weight[offset * taps + k] = (offset + k * steps_per_ui < pulse_v.size())
                                    ? pulse_v[offset + k * steps_per_ui] : 0.0;
      levels   = line;
      position = start;
      symbol   = floor_div(start, steps_per_ui);
      for (int k = 0; k < taps; k++)
        history[k] = sign(symbol - k);
    endfunction

    local function int floor_div(input int value, input int divisor);
      return (value >= 0) ? value / divisor : -((-value + divisor - 1) / divisor);
    endfunction

    // a(n) = +1 or -1, the first level before the line starts and the last one after it ends
    local function real sign(input int n);
      int index;
      index = (n < 0) ? 0 : (n >= levels.size()) ? levels.size() - 1 : n;
      return levels[index] ? 1.0 : -1.0;
    endfunction

    // v(t) = sum over n of a(n) * pulse(t - n UI), one grid step a call
    function real step();
      int  offset;
      int  first;
      real partial[4];

      offset = position - symbol * steps_per_ui;
      if (offset == steps_per_ui) begin
        for (int k = taps - 1; k > 0; k--)
          history[k] = history[k - 1];
        symbol++;
        history[0] = sign(symbol);
        offset     = 0;
      end

      // four partial sums, which the compiler can overlap
      first = offset * taps;
      for (int lane = 0; lane < 4; lane++)
        partial[lane] = 0.0;
      for (int k = 0; k < taps; k += 4)
        for (int lane = 0; lane < 4; lane++)
          partial[lane] += history[k + lane] * weight[first + k + lane];
      position++;
      return (partial[0] + partial[1]) + (partial[2] + partial[3]);
    endfunction
  endclass

endpackage
