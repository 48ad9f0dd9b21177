Cutos sampler offset after trim, under mismatch

* SUPPLY AND BIAS REFERENCES
vvdd vdd 0 dc {vdd}
iref1 vdd ibias1 100u
iref2 vdd ibias2 100u

* LINE
* The differential level is vstart plus a ramp of 1 mV/ns scaled by the gain of eramp.
.param line_start = 0
vstart start 0 dc {line_start}
vunit unit 0 pwl(0 0 100n 0.1)
eramp diff start unit 0 0
vlinecm cm 0 dc 0.9
eline_p linep cm diff 0 0.5
eline_n linen cm diff 0 -0.5
rline_p linep pad_p 50
rline_n linen pad_n 50
cpad_p pad_p 0 200f
cpad_n pad_n 0 200f

* CONTROLS
* Boost code 6. The trim code is one signed number, decoded to the sign-magnitude levels that
* the logic drives.
vpd pd 0 dc 0
vboost0 boost0 0 dc 0
vboost1 boost1 0 dc {vdd}
vboost2 boost2 0 dc {vdd}
vcode trim_code 0 dc 0
bmagnitude magnitude 0 v = floor(abs(v(trim_code)) + 0.5)
btrim0 trim0 0 v = {vdd}*(v(magnitude) - 2*floor(v(magnitude)/2))
btrim1 trim1 0 v = {vdd}*(floor(v(magnitude)/2) - 2*floor(v(magnitude)/4))
btrim2 trim2 0 v = {vdd}*(floor(v(magnitude)/4) - 2*floor(v(magnitude)/8))
btrim3 trim3 0 v = {vdd}*(floor(v(magnitude)/8) - 2*floor(v(magnitude)/16))
btrim4 trim4 0 v = {vdd}*(floor(v(magnitude)/16) - 2*floor(v(magnitude)/32))
btrim5 trim5 0 v = v(trim_code) < -0.5 ? {vdd} : 0

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 0.1n 62.5p 62.5p 437.5p 1n)
rclk clksrc clk 50

* FRONT END
xterm pad_p pad_n 0 term
xctle1 pad_p pad_n mid_p mid_n boost0 boost1 boost2 pd ibias1 vdd 0 ctle
xctle2 mid_p mid_n eye_p eye_n boost0 boost1 boost2 0 ibias2 vdd 0 ctle

* ROUTES BETWEEN CELLS
.include $ROOT/blocks/routes.spice
xroute_pad pad_p pad_n 0 route_pad
xroute_stages mid_p mid_n 0 route_stages
xroute_fanout eye_p eye_n 0 route_fanout

* OTHER SAMPLERS
* The other six samplers stand as 16 fF each, the mean of cin_reset_ff and cin_evaluate_ff at ff
* in the sampler bench (13.1 and 18.8). At this sampler's rising edge phases 4 to 6 evaluate and
* phases 1 to 3 are in reset, so the mean holds. Static drawn samplers were tried in their place
* and cost 165 CPU s a run at tt as six instances and 69 s as one instance of m=6, against 34 s
* with these capacitors. Three of each state as two instances of m=3 moved the residual by 2 uV.
xcothers_p eye_p 0 cparasitic c=96f
xcothers_n eye_n 0 cparasitic c=96f

* SAMPLER
* The demultiplexer stands as its input capacitance at tt (3, 49 and 48 fF), as in the ctle and pad
* benches.
xsampler eye_p eye_n clk trim0 trim1 trim2 trim3 trim4 trim5 q qb ck ckb vdd 0 sampler
xcq q 0 cparasitic c=3f
xcck ck 0 cparasitic c=49f
xcckb ckb 0 cparasitic c=48f

* Every transient starts from a decision of 1.
.ic v(q)={vdd} v(qb)=0

.control
set num_threads=1

* With the default truncation error the trip points moved by up to 4.5 mV, so trtol is 2.
option noopiter noinit trtol=2

* STATE
* Cycle k starts to rise at 0.1 ns + k ns and its input is taken 31 ps later, at mid-edge of
* the source. The decision is read 0.55 ns after the start of the edge.
let vsup = @vvdd[dc]
set vhigh = "$&vsup"
let first_edge = 0.1e-9
let sample_at = 31.25e-12
let read_at = 0.55e-9
let slope = 0.45e-3     ; V a cycle at the sampler input
let window_top = 1.7    ; mV above the trip that the search predicts
let band_max = 5        ; mV, widest hysteresis expected
let trim_step = 2.3     ; mV a code, to place the search at code 0
let max_cycles = 24
let u = 0
let bit = 5
let trial = 32
let code = 0
let ones = 0
let warm = 1
let undecided = 0
let search_cycles = 0
let od = 0
let o_on = 0
let o_off = 0
let gain = 0
let ctle1_mv = 0
let line_gain = 0
let line_start = 0
let line_first = vector(4)
let start_mv = 0
let search = 0
let repeated = 0
let direction = 0
let ramp_gain = 0
let attempt = 0
let cycle = 0
let flipped = 0
let tnext = 0
let n = 0
let qd = 0
let vin = 0
let ts = 0
let i1 = 0
let x0 = 0
let x1 = 0
let x = 0
let edge = 0
let trip = vector(4)
let width = vector(4)
let flip_input = vector(4)
let edge_input = vector(4)
let flip_cycle = vector(4)
let start_input = vector(4)
let flip_first = 0
let edge_first = 0
let shift = 0
let start_shift = 0
let untrimmed = 0
let failures = 0

* SEARCH
* ctle #1 is powered down and the clock runs at 1 GHz from one operating point.
* The sampler's threshold rises by 1 to 4 mV after a decision of 1, so inside that band the
* decisions alternate and a majority of 32 is a tie of 16, which offset_cal counts as 0. A bit
* is therefore kept on two decisions of 1 in a row and dropped on the first 0.
* A new code is set at the read, 0.45 ns before the next edge. The first cycle follows the
* operating point and is not counted.
alter vpd dc = $vhigh
alter vcode dc = 0
let tnext = first_edge + read_at
stop when time > $&tnext
tran 20p 30n
let od = v(eye_p) - v(eye_n)
let o_off = od[0]
while bit ge 0
  let n = length(time)
  let qd = v(q)[n-1] - v(qb)[n-1]
  if warm
    let warm = 0
  else
    if abs(qd) lt 0.1*vsup
      let undecided = undecided + 1
    end
    if qd gt 0
      let ones = ones + 1
    else
      let ones = 0
    end
    if ones ne 1
      if ones eq 2
        let u = trial
      end
      let ones = 0
      let bit = bit - 1
      if bit ge 0
        let trial = u + 2^bit
        let code = trial - 32
        if code lt -31
          let code = -31
        end
        alter vcode dc = $&code
      end
    end
  end
  if bit ge 0
    let cycle = cycle + 1
    let tnext = first_edge + cycle*1e-9 + read_at
    delete all
    stop when time > $&tnext
    resume
  end
end
delete all
destroy all
let search_cycles = cycle + 1
let code = u - 32
if code lt -31
  let code = -31
end
if u eq 0
  let failures = failures + 1
  echo "error: the search ended at u = 0, below the trim range"
end
if u eq 63
  let failures = failures + 1
  echo "error: the search ended at u = 63, above the trim range"
end

* OPERATING POINTS
* Zero line and a 20 mV line with ctle #1 on.
alter vpd dc = 0
dc vstart 0.02 0 -0.02
let od = v(eye_p) - v(eye_n)
let o_on = od[1]
let gain = (od[0] - od[1])/0.02
let ctle1_mv = (o_on - o_off)*1e3
destroy all
alter vcode dc = $&code
let line_gain = slope/gain/1e-3

* TRIP POINTS
* Four searches with ctle #1 on, each a ramp of 0.45 mV a cycle at the sampler input that stops
* at the first change of decision:
*   0  down from above at the final code, for the threshold after decisions of 1
*   1  up from below at the final code, for the threshold after decisions of 0
*   2  the shorter of the two again, after alterparam and reset
*   3  down from above at code 0, at 0.9 mV a cycle, placed by trim_step from search 0
* The CTLE takes up the slope in about two cycles, so a change before cycle 2 moves the start
* 3 mV back and runs again. Cycle 0 follows the operating point and is not used.
* The trip lies between the first input of the new decision and the nearest input of the old
* one. After a slow decision the sampler's kickback can move the next input by a few tenths of
* a mV, so the old inputs need not be monotonic.
* ngspice warns that the first stop of a new transient lies in the past of the paused one. The
* stop still acts.
let start_mv = window_top - ctle1_mv
while search lt 4
  if search eq 1
    let start_mv = trip[0] - band_max - 1.2
  end
  if search eq 3
    let start_mv = trip[0] - code*trim_step + 5
    alter vcode dc = 0
  end
  if search eq 2
    let repeated = flip_cycle[1] lt flip_cycle[0]
    let line_start = line_first[repeated]
    alterparam line_start = $&line_start
    reset
    option noopiter noinit trtol=2
    alter vcode dc = $&code
  end
  let direction = 1 - 2*(search ne 1)
  if search eq 2
    let direction = 2*repeated - 1
  end
  let ramp_gain = direction*line_gain*(1 + (search eq 3))
  alter eramp gain = $&ramp_gain
  let attempt = 0
  let flipped = 0
  while attempt lt 3
    if search ne 2
      let line_start = start_mv*1e-3/gain
      alter vstart dc = $&line_start
    end
    let edge = -direction*1e3
    let cycle = 0
    let tnext = first_edge + read_at
    stop when time > $&tnext
    tran 20p 30n
    let od = v(eye_p) - v(eye_n)
    let start_input[search] = od[0]*1e3
    while cycle lt max_cycles
      let n = length(time)
      let qd = v(q)[n-1] - v(qb)[n-1]
      let vin = v(eye_p) - v(eye_n)
      let ts = first_edge + cycle*1e-9 + sample_at
      let i1 = length(time) - floor(mean(time ge ts)*length(time) + 0.5)
      let x0 = vin[i1-1]
      let x1 = vin[i1]
      let x = (x0 + (x1 - x0)*(ts - time[i1-1])/(time[i1] - time[i1-1]) - o_on)*1e3
      if direction*qd gt 0
        let flipped = 1
        break
      end
      if cycle gt 0
        if direction*(x - edge) gt 0
          let edge = x
        end
      end
      let cycle = cycle + 1
      let tnext = first_edge + cycle*1e-9 + read_at
      delete all
      stop when time > $&tnext
      resume
    end
    delete all
    destroy all
    let attempt = attempt + 1
    if flipped*(cycle lt 2)
      let flipped = 0
      let start_mv = start_mv - 3*direction
      if search eq 2
        let attempt = 3
      end
    else
      let attempt = 3
    end
  end
  let line_first[search] = line_start
  if flipped
    let flip_cycle[search] = cycle
    let flip_input[search] = x
    let edge_input[search] = edge
    let trip[search] = (x + edge)/2
    let width[search] = abs(x - edge)
    if width[search] gt 1.5
      let failures = failures + 1
      echo "error: search $&search brackets its trip by more than 1.5 mV"
    end
  else
    let failures = failures + 1
    echo "error: search $&search found no trip"
  end
  let search = search + 1
end

* REPEAT
* The repeat must start from the same operating point, which shows the CTLE draw to the uV,
* and bracket its trip with the same two inputs. An input that lies on the trip can give either
* decision, and then the brackets are one step apart and share that input, on which the trip
* is set.
let flip_first = flip_input[repeated]
let edge_first = edge_input[repeated]
let shift = max(abs(flip_input[2] - flip_first), abs(edge_input[2] - edge_first))
if shift gt 0.1
  if abs(edge_input[2] - flip_first) le 0.1
    let shift = abs(edge_input[2] - flip_first)
    let trip[repeated] = flip_first
    let width[repeated] = 0
  end
  if abs(flip_input[2] - edge_first) le 0.1
    let shift = abs(flip_input[2] - edge_first)
    let trip[repeated] = edge_first
    let width[repeated] = 0
  end
end
let start_shift = abs(start_input[2] - start_input[repeated])
if shift gt 0.1
  let failures = failures + 1
  echo "error: the trip moved across alterparam and reset"
end
if start_shift gt 0.001
  let failures = failures + 1
  echo "error: the operating point moved across alterparam and reset"
end

* FIGURES
* The residual is the larger threshold error, each taken at the far end of its bracket.
* ctle1_offset_mv is the step of ctle #2's idle output when ctle #1 powers up, which the
* calibration never sees: ctle #1's offset through ctle #2, and the change of ctle #2's own
* offset from its calibration inputs at vdd to its working common mode.
* The untrimmed offset of the sampler with ctle #2 is the threshold after decisions of 1 at
* code 0, the one the calibration search sets, taken from ctle #2's idle output with ctle #1
* powered down. Its trip is found with ctle #1 on, about 30 mV higher in common mode
* (cm_cal_shift_mv of the ctle bench).
let untrimmed = trip[3] + ctle1_mv
let high = trip[0]
let low = trip[1]
let high_width = width[0]
let low_width = width[1]
let hysteresis = high - low
let residual = max(abs(high) + high_width/2, abs(low) + low_width/2)
let first_cycles = flip_cycle[0]
let second_cycles = flip_cycle[1]
let zero_cycles = flip_cycle[3]
echo "note: search $&search_cycles cycles, trips at cycles $&first_cycles, $&second_cycles and $&zero_cycles (code 0), $&undecided undecided, line gain $&gain"
echo "final_code = $&code"
echo "ctle1_offset_mv = $&ctle1_mv"
echo "trip_high_mv = $&high"
echo "trip_low_mv = $&low"
echo "trip_high_width_mv = $&high_width"
echo "trip_low_width_mv = $&low_width"
echo "hysteresis_mv = $&hysteresis"
echo "repeat_shift_mv = $&shift"
echo "repeat_start_shift_mv = $&start_shift"
if failures eq 0
  echo "residual_mv = $&residual"
  echo "untrimmed_offset_mv = $&untrimmed"
end
.endc
.end
