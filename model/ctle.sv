// CTLE stage as bilinear sections of its fitted poles and zeros, then a tanh limit.
package ctle_model;

  typedef real poly_t[3];          // coefficients of z^0, z^-1, z^-2

  localparam int MAX_SECTIONS = 8;

  // Fixed arrays, since Verilator indexes a queue through a deque.
  class ctle_stage;
    local real b0[MAX_SECTIONS], b1[MAX_SECTIONS], b2[MAX_SECTIONS], a1[MAX_SECTIONS], a2[MAX_SECTIONS];
    local real state1[MAX_SECTIONS], state2[MAX_SECTIONS];
    local int  sections;
    local real gain;
    local real limit;

    // H(s) = dc_gain * prod(1 + s / wz) / (prod(1 + s / wp) * prod(1 + s / (w0 q) + s^2 / w0^2))
    // Every real pole takes one zero if one is left, and a pole pair takes up to two. A section
    // without its zero gets one at Nyquist, as the bilinear transform of a pole alone does.
    function new(input real dc_gain, input real zeros_hz[$], input real poles_hz[$],
                 input real pair_hz[$], input real pair_q[$], input real limit_v, input real step_s);
      real   zeros[$];
      poly_t numerator;
      poly_t second;

      gain     = dc_gain;
      limit    = limit_v;
      zeros    = zeros_hz;
      sections = 0;
      if (poles_hz.size() + pair_hz.size() > MAX_SECTIONS)
        $fatal(1, "model: a CTLE stage has more than %0d sections", MAX_SECTIONS);
      if (pair_hz.size() != pair_q.size())
        $fatal(1, "model: pole pairs need one q each");

      foreach (poles_hz[index]) begin
        numerator = next_zero(zeros, step_s);
        add_section(numerator, corner(poles_hz[index], step_s));
      end
      foreach (pair_hz[index]) begin
        numerator = next_zero(zeros, step_s);
        second    = next_zero(zeros, step_s);
        add_section(product(numerator, second), pair(pair_hz[index], pair_q[index], step_s));
      end
      if (zeros.size() != 0)
        $fatal(1, "model: a CTLE stage has more zeros than poles");
    endfunction

    // The zero is taken off the list before the call, because Verilator 5.046 returned a wrong
    // array from corner() when the pop was written as its argument.
    local function poly_t next_zero(ref real zeros[$], input real step_s);
      real freq_hz;
      if (zeros.size() == 0)
        return nyquist();
      freq_hz = zeros.pop_front();
      return corner(freq_hz, step_s);
    endfunction

    // BILINEAR FACTORS
    // The corner is prewarped, c = cot(pi f T), so the digital filter keeps it exactly.
    local function poly_t corner(input real freq_hz, input real step_s);
      real c;
      c = 1.0 / $tan(3.141592653589793 * freq_hz * step_s);
      return '{1.0 + c, 1.0 - c, 0.0};
    endfunction

    local function poly_t nyquist();
      return '{1.0, 1.0, 0.0};
    endfunction

    local function poly_t pair(input real freq_hz, input real q, input real step_s);
      real c;
      c = 1.0 / $tan(3.141592653589793 * freq_hz * step_s);
      return '{1.0 + c / q + c * c, 2.0 - 2.0 * c * c, 1.0 - c / q + c * c};
    endfunction

    local function poly_t product(input poly_t first, input poly_t second);
      return '{first[0] * second[0], first[0] * second[1] + first[1] * second[0], first[1] * second[1]};
    endfunction

    // Each factor is 2 at DC on both sides, so a section has unit DC gain.
    local function void add_section(input poly_t numerator, input poly_t denominator);
      b0[sections]     = numerator[0] / denominator[0];
      b1[sections]     = numerator[1] / denominator[0];
      b2[sections]     = numerator[2] / denominator[0];
      a1[sections]     = denominator[1] / denominator[0];
      a2[sections]     = denominator[2] / denominator[0];
      state1[sections] = 0.0;
      state2[sections] = 0.0;
      sections++;
    endfunction

    // FILTER
    // transposed direct form II, one grid step a call
    function real linear(input real x);
      real y;
      y = gain * x;
      for (int index = 0; index < sections; index++) begin
        x              = y;
        y              = b0[index] * x + state1[index];
        state1[index]  = b1[index] * x - a1[index] * y + state2[index];
        state2[index]  = b2[index] * x - a2[index] * y;
      end
      return y;
    endfunction

    function void clear();
      for (int index = 0; index < sections; index++) begin
        state1[index] = 0.0;
        state2[index] = 0.0;
      end
    endfunction

    function real step(input real x);
      return limit * $tanh(linear(x) / limit);
    endfunction
  endclass

endpackage
