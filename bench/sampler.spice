Cutos sampler with clock buffer and demultiplexer load

* SUPPLIES
vvdd vdd 0 dc {vdd}
vvddd vdd_demux 0 dc {vdd}

* CLOCK
* Rising edges start at 0.1 ns + n ns, so a single-cycle trial decides on the first edge. vclkdc
* holds clk high for the operating point of the evaluation phase.
vclk clksrc 0 pulse(0 {vdd} 0.1n 62.5p 62.5p 437.5p 1n)
vclkdc clksum clksrc dc 0
rclk clksum clk 50

* INPUT COMMON MODE
* A copy of one ctle output leg (its rppd load and 1 mA) sets the common mode at each corner.
vrep vrep 0 dc {vdd}
xrrep vrep cmref 0 rppd w=10u l=10.12u
irep cmref 0 dc 1m

* INPUTS
* Each leg is the common mode plus the timing waveforms (gated by vmain), a DC step and a one-cycle
* preset, all behind the 300 ohm output resistance of the ctle. vcmon = 0 pulls both legs to 0 V.
vmain main 0 dc 1
vcmon cmon 0 dc 1
vstep step 0 dc 0
vpregain pregain 0 dc 0
vpreset preset 0 pwl(0 1 0.75n 1 0.8n 0)
vdiff diff 0 pwl(
+ 0n -100m 0.75n -100m 0.8n 5m 1.75n 5m 1.8n -5m 2.75n -5m 2.8n 5m 3.75n 5m
+ 3.8n -5m 4.75n -5m 4.8n 200m 5.75n 200m 5.8n -5m 6.75n -5m 6.8n -200m 7.75n -200m
+ 7.8n 5m 8.75n 5m 8.8n -5m 9.75n -5m 9.8n 5m 10.75n 5m 10.8n -5m 11.75n -5m
+ 11.8n 5m )
vcmoff cmoff 0 pwl(0 0 8.75n 0 8.8n -40m 10.75n -40m 10.8n 40m)
bsrcp srcp 0 v = v(cmon)*(v(cmref) + v(main)*(v(cmoff) + 0.5*v(diff))
+ + 0.5*v(step) + 0.5*v(pregain)*v(preset))
bsrcn srcn 0 v = v(cmon)*(v(cmref) + v(main)*(v(cmoff) - 0.5*v(diff))
+ - 0.5*v(step) - 0.5*v(pregain)*v(preset))
vip srcp srcp_r dc 0 ac 0
vin srcn srcn_r dc 0 ac 0
rsrcp srcp_r inp 300
rsrcn srcn_r inn 300

* TRIM
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 0

* DEVICE UNDER TEST
xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb ck ckb vdd 0 sampler

* DEMULTIPLEXER LOAD
* Phase 0's demultiplexer: master, never held, on its own supply. Its word outputs carry the lane's
* 10 fF each. Where the demultiplexer is a cell of the configuration, signoff supplies it and drops
* this copy; signoff/sampler.toml, which judges the drawn sampler alone, takes it from here.
.include $ROOT/blocks/demux.spice
xdemux q ck ckb vdd_demux 0 start_out 0 0 word0 word1 word2 word3 ck4 vdd_demux 0 demux
xlw0 word0 0 cparasitic c=10f
xlw1 word1 0 cparasitic c=10f
xlw2 word2 0 cparasitic c=10f
xlw3 word3 0 cparasitic c=10f

* Every operating point starts from q = 0, the previous decision of a rising input ramp.
.ic v(q)=0 v(qb)={vdd}
.option noinit
* The demux load's dynamic nodes have no DC path, so the operating point needs a shunt. 10 Gohm
* on every node draws 0.12 nA at vdd.
.options rshunt=1e10

.control
set num_threads=1

* SEARCH LIST
* Words are sign*32 + magnitude. Mode 0 decides once from the operating point, which is cheap and
* gives the steps between codes. Modes 1 and 2 decide after a preset decision of 0 and of 1, so
* that dp and dn carry what a previous cycle left on them, and give the range, offset and hysteresis.
* Entries with ends = 1 try both ends of the whole window first, and a half window of 0 searches all
* of it. The others search around a line through the nearest codes already found on their side.
* The whole window, ±150 mV, brackets codes ±31 of the drawn sampler and of its schematic, whose
* varactors, sized for the drawn dp, reach ±116 mV at ff.
* Codes 2, 3 and 4 come last, so that every carry (into bits 0 to 4) has a step at its lowest
* code: the trip moves less per unit as the code grows, so that step is the carry's largest.
compose words values 0 32 31 63 15 47 16 48 7 39 8 40 1 33 0 0 31 63 2 34 3 35 4 36
compose modes values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 2 1 1 0 0 0 0 0 0
compose ends values 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose halves values 16m 4m 0 8m 4m 4m 2m 2m 3m 3m 2m 2m 2m 2m 2m 8m 4m 4m 2m 2m 2m 2m 2m 2m

* SEARCH STATE
* Everything that outlives one analysis is made here, before the first one, so that destroy all
* leaves it in place.
let entries = length(words)
let trips = vector(entries)
let byslot = vector(64)
let measured = vector(64)*0
let vsup = @vvdd[dc]
let window = 0.15
let resolution = 6.25e-5
let search_errors = 0
let widened = 0
let k = 0
let j = 0
let steps = 0
let x = 0
let lo = 0
let hi = 0
let lo0 = 0
let hi0 = 0
let half = 0
let wide = 0
let first = 0
let mode = 0
let word = 0
let negative = 0
let magnitude = 0
let slot = 0
let below = 0
let above = 0
let code_below = 0
let code_above = 0
let code_here = 0
let tstop = 0
let decision = 0
let last = 0
let predicted = 0
let vh = 0
let v10 = 0
let v90 = 0
let power_uw = 0
let tau_t = vector(3)
let tau_x = vector(3)
let cin = vector(4)

* TIMING RUN
* Each meas sends its own print to /dev/null, so that only the echo lines are read as figures.
tran 5p 13.1n
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup

* clock buffer
meas tran tclkr when v(clk)=$&vh rise=1 from=2n > /dev/null
meas tran tckr when v(ck)=$&vh rise=1 from=2n > /dev/null
meas tran tckbf when v(ckb)=$&vh fall=1 from=2n > /dev/null
meas tran tclkf when v(clk)=$&vh fall=1 from=2.5n > /dev/null
meas tran tckf when v(ck)=$&vh fall=1 from=2.5n > /dev/null
meas tran tckbr when v(ckb)=$&vh rise=1 from=2.5n > /dev/null
meas tran tck10 when v(ck)=$&v10 rise=1 from=2n > /dev/null
meas tran tck90 when v(ck)=$&v90 rise=1 from=2n > /dev/null
meas tran tck90f when v(ck)=$&v90 fall=1 from=2.5n > /dev/null
meas tran tck10f when v(ck)=$&v10 fall=1 from=2.5n > /dev/null
meas tran tckb90 when v(ckb)=$&v90 fall=1 from=2n > /dev/null
meas tran tckb10 when v(ckb)=$&v10 fall=1 from=2n > /dev/null
meas tran tckb10r when v(ckb)=$&v10 rise=1 from=2.5n > /dev/null
meas tran tckb90r when v(ckb)=$&v90 rise=1 from=2.5n > /dev/null
let ck_delay_ps = (tckr - tclkr)*1e12
let ck_delay_fall_ps = (tckf - tclkf)*1e12
let ck_skew_rise_ps = (tckr - tckbf)*1e12
let ck_skew_fall_ps = (tckf - tckbr)*1e12
let ck_skew_ps = max(abs(ck_skew_rise_ps), abs(ck_skew_fall_ps))
let edges = vector(4)
let edges[0] = tck90 - tck10
let edges[1] = tck10f - tck90f
let edges[2] = tckb10 - tckb90
let edges[3] = tckb90r - tckb10r
let ck_edge_ps = vecmax(edges)*1e12

* decision times
* Every timed cycle flips q and qb. Cycles 1 to 4 carry 5 mV after 5 mV of the other sign, cycles 6
* and 8 carry 5 mV after 200 mV of the other sign, all at the common mode. Cycles 9 to 12 repeat
* 5 mV at the common mode less and plus 40 mV.
compose expected values 1 0 1 0 0 1 0 1 0 1
let index = 0
let delay_q = 0
let delay_qb = 0
let delay_cm = 0
let delay_min = 1
let wrong = 0
foreach cycle 1 2 3 4 6 8 9 10 11 12
  let start = ($cycle + 0.05)*1e-9
  let late = ($cycle + 1.05)*1e-9
  meas tran tedge when v(ck)=$&vh rise=1 from=$&start > /dev/null
  meas tran tq when v(q)=$&vh cross=1 from=$&start > /dev/null
  meas tran tqb when v(qb)=$&vh cross=1 from=$&start > /dev/null
  meas tran qlate find v(q) at=$&late > /dev/null
  if (qlate > vh) ne expected[index]
    let wrong = wrong + 1
  end
  if max(tq, tqb) > late or min(tq, tqb) < tedge
    let wrong = wrong + 1
  end
  if $cycle < 9
    let delay_q = max(delay_q, tq - tedge)
    let delay_qb = max(delay_qb, tqb - tedge)
  else
    let delay_cm = max(delay_cm, max(tq, tqb) - tedge)
  end
  let delay_min = min(delay_min, min(tq, tqb) - tedge)
  let index = index + 1
end
let decision_ps = max(delay_q, delay_qb)*1e12
let decision_q_ps = delay_q*1e12
let decision_qb_ps = delay_qb*1e12
let decision_cm_ps = delay_cm*1e12
let clk_to_q_min_ps = delay_min*1e12
if wrong > 0
  echo "error: $&wrong timed decisions came out wrong or late"
end

* kickback
let din = v(srcp) - v(srcn)
let kick = v(inp) - v(inn) - din
meas tran kick_hi max kick from=0.8n to=4.75n > /dev/null
meas tran kick_lo min kick from=0.8n to=4.75n > /dev/null
let kickback_mv = max(abs(kick_hi), abs(kick_lo))*1e3
let kick_leg = v(inp) - v(srcp)
meas tran kick_leg_hi max kick_leg from=0.8n to=4.75n > /dev/null
meas tran kick_leg_lo min kick_leg from=0.8n to=4.75n > /dev/null
let kickback_leg_mv = max(abs(kick_leg_hi), abs(kick_leg_lo))*1e3

* power
meas tran idd_avg avg i(vvdd) from=0.75n to=4.75n > /dev/null
let power_uw = -idd_avg*vsup*1e6

echo "ck_delay_ps = $&ck_delay_ps"
echo "ck_delay_fall_ps = $&ck_delay_fall_ps"
echo "ck_skew_rise_ps = $&ck_skew_rise_ps"
echo "ck_skew_fall_ps = $&ck_skew_fall_ps"
echo "ck_skew_ps = $&ck_skew_ps"
echo "ck_edge_ps = $&ck_edge_ps"
echo "decision_ps = $&decision_ps"
echo "decision_q_ps = $&decision_q_ps"
echo "decision_qb_ps = $&decision_qb_ps"
echo "decision_cm_ps = $&decision_cm_ps"
echo "clk_to_q_min_ps = $&clk_to_q_min_ps"
echo "kickback_mv = $&kickback_mv"
echo "kickback_leg_mv = $&kickback_leg_mv"
echo "power_uw = $&power_uw"
destroy all

* CLOCK BUFFER POWER
* Both legs at 0 V keep the input pair off, so the supply feeds the clock buffer, its loads and the
* clocked gates of the latch.
alter vcmon dc = 0
tran 5p 3.75n
meas tran idd_clock_avg avg i(vvdd) from=0.75n to=3.75n > /dev/null
let clock_power_uw = -idd_clock_avg*vsup*1e6
let core_power_uw = power_uw - clock_power_uw
echo "clock_power_uw = $&clock_power_uw"
echo "core_power_uw = $&core_power_uw"
destroy all
alter vcmon dc = 1
alter vmain dc = 0

* The demultiplexer is powered down from here on, as its latches make every operating point slow
* to solve and its load moves neither the input capacitance nor a trip point.
alter vvddd dc = 0

* INPUT CAPACITANCE
* Small-signal capacitance of each leg at 100 MHz in the reset phase (clk low, tail floating) and in
* the evaluation phase (clk high, tail, dp and dn at vss), averaged as the phases are about equally
* long. A transient ramp gave no usable figure, as its few fF of charge drown in the kickback.
alter vstep dc = 0.03
let j = 0
while j < 4
  let leg = j - 2*floor(j/2)
  let phase = floor(j/2)
  let level = phase*vsup
  alter vclkdc dc = $&level
  let acp = 1 - leg
  alter vip acmag = $&acp
  alter vin acmag = $&leg
  ac lin 1 100meg 100meg
  if leg = 0
    let cin[j] = -imag(i(vip))/(2*pi*100e6)
  else
    let cin[j] = -imag(i(vin))/(2*pi*100e6)
  end
  destroy all
  let j = j + 1
end
alter vclkdc dc = 0
alter vip acmag = 0
alter vin acmag = 0
let cin_reset_ff = max(cin[0], cin[1])*1e15
let cin_evaluate_ff = max(cin[2], cin[3])*1e15
let cin_p_ff = (cin[0] + cin[2])/2*1e15
let cin_n_ff = (cin[1] + cin[3])/2*1e15
let cin_ff = max(cin_p_ff, cin_n_ff)
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_evaluate_ff = $&cin_evaluate_ff"
echo "cin_p_ff = $&cin_p_ff"
echo "cin_n_ff = $&cin_n_ff"
echo "cin_ff = $&cin_ff"

* TRIP POINTS
while k < entries
  let word = words[k]
  let mode = modes[k]
  let negative = floor(word/32)
  let magnitude = word - 32*negative
  let slot = negative*(63 - word) + (1 - negative)*(32 + word)
  let level0 = vsup*(word - 2*floor(word/2))
  let level1 = vsup*(floor(word/2) - 2*floor(word/4))
  let level2 = vsup*(floor(word/4) - 2*floor(word/8))
  let level3 = vsup*(floor(word/8) - 2*floor(word/16))
  let level4 = vsup*(floor(word/16) - 2*floor(word/32))
  let level5 = vsup*negative
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  alter vtrim5 dc = $&level5
  if mode = 0
    let tstop = 0.6e-9
    alter vpregain dc = 0
  else
    let tstop = 1.6e-9
    let pre = 0.3*(2*mode - 3)
    alter vpregain dc = $&pre
  end

* window
* Entries 0 to 3 hold codes +0, -0, +31 and -31, entries 14 and 15 code +0 after a decision of 0
* and of 1, and entries 16 and 17 codes +31 and -31 after a decision of 0. Code -31 is looked for
* where +31 would be, mirrored about the codes 0.
  let half = halves[k]
  if half = 0
    let wide = 1
  end
  if wide = 1
    let lo = -window
    let hi = window
  else
    if k = 0
      let predicted = 0
    end
    if k = 1 or k = 14 or k = 15
      let predicted = trips[0]
    end
    if k = 16 or k = 17
      let predicted = trips[k - 14]
    end
    if k = 3
      let predicted = trips[1] - trips[2] + trips[0]
    end
    if (k > 3 and k < 14) or k > 17
      let below = slot - 1
      while measured[below] = 0
        let below = below - 1
      end
      let above = slot + 1
      while measured[above] = 0
        let above = above + 1
      end
      let code_below = below - 32 + (below lt 32)
      let code_above = above - 32 + (above lt 32)
      let code_here = slot - 32 + (slot lt 32)
      let predicted = byslot[below] + (byslot[above] - byslot[below])*(code_here - code_below)/(code_above - code_below)
    end
    let lo = predicted - half
    let hi = predicted + half
  end
  let first = 2*max(ends[k], wide)
  let steps = ceil(ln((hi - lo)/resolution)/ln(2)) + first
  let lo0 = lo
  let hi0 = hi

* bisection, after the ends of the whole window where asked for
  let j = 0
  while j < steps
    let x = (lo + hi)/2
    if first > 0 and j = 0
      let x = -window
    end
    if first > 0 and j = 1
      let x = window
    end
* A trial steps at 10 ps or finer, as trip points moved by up to 0.5 mV at 25 ps. Comparisons inside
* let are written gt and lt, because let reads > as an output redirection.
    alter vstep dc = $&x
    tran 10p $&tstop
    let last = length(time) - 1
    let decision = v(q)[last] gt v(qb)[last]
    if first > 0 and j < 2
      if decision ne j
        let search_errors = search_errors + 1
      end
    else
      if decision = 1
        let hi = x
      else
        let lo = x
      end
    end
    destroy all
    let j = j + 1
  end

* a search that never left an end of its window is repeated over the whole window
  if wide = 0 and (lo = lo0 or hi = hi0)
    let widened = widened + 1
    let wide = 1
  else
    let trips[k] = (lo + hi)/2
    if mode = 0
      let byslot[slot] = trips[k]
      let measured[slot] = 1
    end
    if mode = 1 and magnitude = 31
      let trip_mv = trips[k]*1e3
      if negative = 1
        echo "trip at code -31 after a preset decision: $&trip_mv mV"
      else
        echo "trip at code +31 after a preset decision: $&trip_mv mV"
      end
    end
    let wide = 0
    let k = k + 1
  end
end

* REGENERATION TIME CONSTANT
* Decision times of code +0 at 0.2, 1 and 5 mV above its trip point, fitted against the log of the
* overdrive.
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = 0
alter vpregain dc = 0
compose overdrives values 2e-4 1e-3 5e-3
let j = 0
while j < 3
  let x = trips[0] + overdrives[j]
  alter vstep dc = $&x
  tran 10p 0.75n
  meas tran tauedge when v(ck)=$&vh rise=1 > /dev/null
  meas tran tauq when v(q)=$&vh rise=1 > /dev/null
  let tau_t[j] = tauq - tauedge
  let tau_x[j] = ln(overdrives[j])
  destroy all
  let j = j + 1
end
let dx = tau_x - mean(tau_x)
let dt = tau_t - mean(tau_t)
let decision_tau_ps = -mean(dx*dt)/mean(dx*dx)*1e12

* TRIM FIGURES
if search_errors > 0
  echo "error: $&search_errors window ends decided the wrong way, so a trip point lies outside the window"
end
let step_max = 0
let step_min = 1
let reversals = 0
let previous = -1
let k = 0
while k < 64
  if measured[k] = 1
    if previous >= 0
      let step = byslot[k] - byslot[previous]
      if step < -2*resolution
        let reversals = reversals + 1
      end
      if k - previous = 1
        let step_max = max(step_max, abs(step))
        let step_min = min(step_min, step)
      end
    end
    let previous = k
  end
  let k = k + 1
end
* The range takes codes +0, +31 and -31 after a preset decision, and code -0 as +0 less the gap
* between them from the single decisions.
let trim_lsb_mv = step_max*1e3
let trim_step_min_mv = step_min*1e3
let trim_zero_gap_mv = (byslot[32] - byslot[31])*1e3
let trim_range_mv = min(trips[16] - trips[14], trips[14] - trim_zero_gap_mv/1e3 - trips[17])*1e3
let trim_range_start_mv = min(byslot[63] - byslot[32], byslot[31] - byslot[0])*1e3
let offset_mv = trips[14]*1e3
let hysteresis_mv = (trips[14] - trips[15])*1e3
let errors = vector(3)
let errors[0] = trips[0] - trips[14]
let errors[1] = trips[2] - trips[16]
let errors[2] = trips[3] - trips[17]
let start_error_mv = vecmax(abs(errors))*1e3

let k = 0
while k < 64
  if measured[k] = 1
    let trip_mv = byslot[k]*1e3
    if k < 32
      let code = 31 - k
      echo "trip at code -$&code: $&trip_mv mV"
    else
      let code = k - 32
      echo "trip at code +$&code: $&trip_mv mV"
    end
  end
  let k = k + 1
end
echo "search_errors = $&search_errors"
echo "search_widened = $&widened"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_range_start_mv = $&trim_range_start_mv"
echo "trim_zero_gap_mv = $&trim_zero_gap_mv"
echo "trim_reversals = $&reversals"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "start_error_mv = $&start_error_mv"
echo "decision_tau_ps = $&decision_tau_ps"
.endc
.end
