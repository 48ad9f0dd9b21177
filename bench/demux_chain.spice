Cutos demux start chain from power-up, seven phases clocked through their samplers

.param ui=1n ramp=62.5p lead=0.21875
.csparam ui={ui}
.csparam supply={vdd}

* SUPPLIES
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* BENCH CLOCK PHASES, k/7 UI APART
* A tanh of a sine gives 50 ps from 10 to 90 % at any period with no breakpoints, as in the lane's
* clocks (2.1972 is 2 atanh 0.8). Each brace term inside a B source stands in parentheses, because
* ngspice misread a sum in braces there and moved every edge by 62 ps. Phase 0's first edge at lead
* puts t = 0 midway between two of the fourteen edges of a period at 1 GHz (40 ps from the nearest at
* 0.5 GHz), because with phase 2 on an edge at t = 0 the operating point failed at ss and -40 C.
bclk0 clk0_src 0 v = ({vdd})*0.5*(1 + tanh(({2.1972*ui/(6.2831853*50p)})*sin(({6.2831853/ui})*(time - ({lead*ui + ramp/2})))))
bclk1 clk1_src 0 v = ({vdd})*0.5*(1 + tanh(({2.1972*ui/(6.2831853*50p)})*sin(({6.2831853/ui})*(time - ({(lead + 1/7)*ui + ramp/2})))))
bclk2 clk2_src 0 v = ({vdd})*0.5*(1 + tanh(({2.1972*ui/(6.2831853*50p)})*sin(({6.2831853/ui})*(time - ({(lead + 2/7)*ui + ramp/2})))))
bclk3 clk3_src 0 v = ({vdd})*0.5*(1 + tanh(({2.1972*ui/(6.2831853*50p)})*sin(({6.2831853/ui})*(time - ({(lead + 3/7)*ui + ramp/2})))))
bclk4 clk4_src 0 v = ({vdd})*0.5*(1 + tanh(({2.1972*ui/(6.2831853*50p)})*sin(({6.2831853/ui})*(time - ({(lead + 4/7)*ui + ramp/2})))))
bclk5 clk5_src 0 v = ({vdd})*0.5*(1 + tanh(({2.1972*ui/(6.2831853*50p)})*sin(({6.2831853/ui})*(time - ({(lead + 5/7)*ui + ramp/2})))))
bclk6 clk6_src 0 v = ({vdd})*0.5*(1 + tanh(({2.1972*ui/(6.2831853*50p)})*sin(({6.2831853/ui})*(time - ({(lead + 6/7)*ui + ramp/2})))))
rclk0 clk0_src clk0 50
rclk1 clk1_src clk1 50
rclk2 clk2_src clk2 50
rclk3 clk3_src clk3 50
rclk4 clk4_src clk4 50
rclk5 clk5_src clk5 50
rclk6 clk6_src clk6 50

* SAMPLERS
* The seven inputs share one source, held 50 mV negative about a copy of one ctle output leg behind
* the ctle's 300 ohm and the lane's 20 fF of fan-out wire, so every q stays low and holds its demux's
* d still. Each sampler's ck and ckb clock its own phase's demux.
vrep vrep 0 dc {vdd}
xrrep vrep cmref 0 rppd w=10u l=10.12u
irep cmref 0 dc 1m
bsrcp srcp 0 v = v(cmref) - 0.025
bsrcn srcn 0 v = v(cmref) + 0.025
rsrcp srcp eye_p 300
rsrcn srcn eye_n 300
.include $ROOT/blocks/routes.spice
xroute_fanout eye_p eye_n 0 route_fanout
xsampler0 eye_p eye_n clk0 0 0 0 0 0 0 d_0 db_0 ck_0 ckb_0 vdd 0 sampler
xsampler1 eye_p eye_n clk1 0 0 0 0 0 0 d_1 db_1 ck_1 ckb_1 vdd 0 sampler
xsampler2 eye_p eye_n clk2 0 0 0 0 0 0 d_2 db_2 ck_2 ckb_2 vdd 0 sampler
xsampler3 eye_p eye_n clk3 0 0 0 0 0 0 d_3 db_3 ck_3 ckb_3 vdd 0 sampler
xsampler4 eye_p eye_n clk4 0 0 0 0 0 0 d_4 db_4 ck_4 ckb_4 vdd 0 sampler
xsampler5 eye_p eye_n clk5 0 0 0 0 0 0 d_5 db_5 ck_5 ckb_5 vdd 0 sampler
xsampler6 eye_p eye_n clk6 0 0 0 0 0 0 d_6 db_6 ck_6 ckb_6 vdd 0 sampler

* START FROM THE LOGIC
* It rises at a time unrelated to the clocks, so demux 0 synchronises it.
vstart start_src 0 PULSE(0 {vdd} {4.77*ui} {ramp} {ramp} {100*ui} {200*ui})
rstart start_src start_0 50

* DEMULTIPLEXERS
* The start chain runs 0, 3, 6, 2, 5, 1, 4 and net start_k is the start input of phase k.
* Presets (preset1 preset0) are Johnson states: 00 for phases 3 and 6, 01 for 2 and 5 and 11 for 1 and 4.
* Every d is its sampler's q, held low, so the data path holds still and only the clocks and counters move.
xd0 d_0 ck_0 ckb_0 vdd_dut start_0 start_3 0 0 q0_0 q1_0 q2_0 q3_0 ck4_0 vdd_dut 0 demux
xd3 d_3 ck_3 ckb_3 0 start_3 start_6 0 0 q0_3 q1_3 q2_3 q3_3 ck4_3 vdd_dut 0 demux
xd6 d_6 ck_6 ckb_6 0 start_6 start_2 0 0 q0_6 q1_6 q2_6 q3_6 ck4_6 vdd_dut 0 demux
xd2 d_2 ck_2 ckb_2 0 start_2 start_5 vdd_dut 0 q0_2 q1_2 q2_2 q3_2 ck4_2 vdd_dut 0 demux
xd5 d_5 ck_5 ckb_5 0 start_5 start_1 vdd_dut 0 q0_5 q1_5 q2_5 q3_5 ck4_5 vdd_dut 0 demux
xd1 d_1 ck_1 ckb_1 0 start_1 start_4 vdd_dut vdd_dut q0_1 q1_1 q2_1 q3_1 ck4_1 vdd_dut 0 demux
xd4 d_4 ck_4 ckb_4 0 start_4 start_done vdd_dut vdd_dut q0_4 q1_4 q2_4 q3_4 ck4_4 vdd_dut 0 demux

* LOADS
* ck4 of phase 0 clocks the logic, taken as 30 fF of clock input plus 30 fF of wire.
* The other ck4 outputs and every q carry 12 fF, a logic input and its wire.
xlck4 ck4_0 0 cap_cmim w=4.4u l=4.4u
xwck4_0 ck4_0 0 cparasitic c=30f
xwck4_1 ck4_1 0 cparasitic c=12f
xwck4_2 ck4_2 0 cparasitic c=12f
xwck4_3 ck4_3 0 cparasitic c=12f
xwck4_4 ck4_4 0 cparasitic c=12f
xwck4_5 ck4_5 0 cparasitic c=12f
xwck4_6 ck4_6 0 cparasitic c=12f
xwq0_0 q0_0 0 cparasitic c=12f
xwq1_0 q1_0 0 cparasitic c=12f
xwq2_0 q2_0 0 cparasitic c=12f
xwq3_0 q3_0 0 cparasitic c=12f
xwq0_1 q0_1 0 cparasitic c=12f
xwq1_1 q1_1 0 cparasitic c=12f
xwq2_1 q2_1 0 cparasitic c=12f
xwq3_1 q3_1 0 cparasitic c=12f
xwq0_2 q0_2 0 cparasitic c=12f
xwq1_2 q1_2 0 cparasitic c=12f
xwq2_2 q2_2 0 cparasitic c=12f
xwq3_2 q3_2 0 cparasitic c=12f
xwq0_3 q0_3 0 cparasitic c=12f
xwq1_3 q1_3 0 cparasitic c=12f
xwq2_3 q2_3 0 cparasitic c=12f
xwq3_3 q3_3 0 cparasitic c=12f
xwq0_4 q0_4 0 cparasitic c=12f
xwq1_4 q1_4 0 cparasitic c=12f
xwq2_4 q2_4 0 cparasitic c=12f
xwq3_4 q3_4 0 cparasitic c=12f
xwq0_5 q0_5 0 cparasitic c=12f
xwq1_5 q1_5 0 cparasitic c=12f
xwq2_5 q2_5 0 cparasitic c=12f
xwq3_5 q3_5 0 cparasitic c=12f
xwq0_6 q0_6 0 cparasitic c=12f
xwq1_6 q1_6 0 cparasitic c=12f
xwq2_6 q2_6 0 cparasitic c=12f
xwq3_6 q3_6 0 cparasitic c=12f

* START WIRES BETWEEN PHASES
xws3 start_3 0 cparasitic c=12f
xws6 start_6 0 cparasitic c=12f
xws2 start_2 0 cparasitic c=12f
xws5 start_5 0 cparasitic c=12f
xws1 start_1 0 cparasitic c=12f
xws4 start_4 0 cparasitic c=12f
xwsd start_done 0 cparasitic c=12f

* The demux's dynamic nodes have no DC path, so the operating point needs a shunt. With 10 Gohm
* they settled mid-rail on leakage at ss and 125 C and the operating point failed. 1 Gohm draws
* 1.1 nA at vdd and gives a 1 fF node a time constant of 1 us, far beyond the half UI it holds.
* Gear integration, as in the lane, because the trapezoidal rule stalled on a clock node at ff and
* 0.5 GHz.
.options method=gear rshunt=1e9

.control
set num_threads=1
let tstop = 17*ui
let vh = supply/2

* RUN TO START_0
* The run ends 1.25 UI after the first ck4_0 rise 0.2 UI past start_done, when phase 6 is at most
* 0.3 UI late, or at the 17 UI cap. A resume past the cap would restart the run, so each is guarded.
stop when v(start_0) gt $&vh
tran 1p $&tstop 0 20p
delete all
let npt = length(time)

* RUN TO START_DONE
* The last start_out may still be high from the operating point, and must fall before it can rise.
* Its level is taken into a vector first, because ngspice misparses v() inside a compound test.
let level = v(start_done)[npt-1]
if (level gt vh) and (time[npt-1] lt tstop)
  stop when v(start_done) lt $&vh
  resume
  delete all
  let npt = length(time)
end
if time[npt-1] lt tstop
  stop when v(start_done) gt $&vh
  resume
  delete all
  let npt = length(time)
end
let t_ready = tstop
if time[npt-1] lt tstop
  let xa = v(start_done)[npt-2] - vh
  let xb = v(start_done)[npt-1] - vh
  let t_ready = time[npt-2] + (time[npt-1] - time[npt-2])*(0 - xa)/(xb - xa) + 0.2*ui
end

* RUN TO THE FIRST CK4_0 RISE AFTER IT
let t_rise = 0
while (t_rise le t_ready) and (time[npt-1] lt tstop)
  if v(ck4_0)[npt-1] gt vh
    stop when v(ck4_0) lt $&vh
    resume
    delete all
    let npt = length(time)
  end
  if time[npt-1] lt tstop
    stop when v(ck4_0) gt $&vh
    resume
    delete all
    let npt = length(time)
  end
  let t_rise = time[npt-1]
end

* RUN ONE CHECK OF EVERY PHASE
let t_end = t_rise + 1.25*ui
while (time[npt-1] le t_end) and (time[npt-1] lt tstop)
  stop when time gt $&t_end
  resume
  delete all
  let npt = length(time)
end

* CROSSINGS
let tt = time
let npt = length(tt)
let tl = tt[0,npt-2]
let tr = tt[1,npt-1]
let tstop = tt[npt-1]
foreach sig ck_0 ck_1 ck_2 ck_3 ck_4 ck_5 ck_6 ck4_0 ck4_1 ck4_2 ck4_3 ck4_4 ck4_5 ck4_6 start_0 start_3 start_6 start_2 start_5 start_1 start_4 start_done
  let sv = v($sig)
  let xa = sv[0,npt-2] - vh
  let xb = sv[1,npt-1] - vh
  let up_$sig = (xa lt 0) and (xb ge 0)
  let tc_$sig = tl + (tr - tl)*(0 - xa)/(xb - xa + 10*(1 - up_$sig))
end

* START THROUGH THE CHAIN
* The last start_out may come up high from the operating point, and must then clear before start rises.
let start_at = vecmin(up_start_0*tc_start_0 + (1 - up_start_0))
let early_start = vecmax(v(start_done)*(tt lt start_at)) gt vh
let wn = (tr gt start_at)
let done_at = vecmin(up_start_done*wn*tc_start_done + (1 - up_start_done*wn))
let chain = (done_at - start_at)*1e9

* CLOCK TO START_OUT AT EVERY HOP
* The last rise of each start_out is timed from its own phase's clock edge. A hop that misses its 3/7 UI
* window shows as a slip of one UI between consecutive start_out rises.
set nets = ( start_3 start_6 start_2 start_5 start_1 start_4 start_done )
let start_delay = 0
let hop_slips = 0
let t_before = 0
let hop = 0
foreach sender 0 3 6 2 5 1 4
  let hop = hop + 1
  set net = $nets[$&hop]
  let t_out = vecmax(up_$net*tc_$net)
  let t_clock = vecmax(up_ck_$sender*(tc_ck_$sender lt t_out)*tc_ck_$sender)
  if t_out - t_clock gt start_delay
    let start_delay = t_out - t_clock
  end
  if (hop gt 1) and (t_out - t_before gt 0.7*ui)
    let hop_slips = hop_slips + 1
  end
  let t_before = t_out
end
let start_delay_ps = start_delay*1e12

* CK4 PHASES AFTER START
* Each ck4 period of phase 0 that starts 0.2 UI after the last start_out, and has 1.25 UI of run
* after its rise, is checked. Every phase's ck4 must rise k/7 UI after phase 0's, within 0.3 UI.
let out_of_step = vector(7)*0
let periods = 0
let wn = (tr gt done_at + 0.2*ui)
let ref = vecmin(up_ck4_0*wn*tc_ck4_0 + (1 - up_ck4_0*wn))
while ref + 1.25*ui lt tstop
  let wn = (tr gt ref - 0.5*ui) and (tr le ref + 3.5*ui)
  let phase = 0
  foreach sig ck4_0 ck4_1 ck4_2 ck4_3 ck4_4 ck4_5 ck4_6
    let rise = vecmin(up_$sig*wn*tc_$sig + (1 - up_$sig*wn))
    let late = (rise - ref)/ui - phase/7
    if abs(late) gt 0.3
      let out_of_step[phase] = 1
    end
    let phase = phase + 1
  end
  let periods = periods + 1
  let wn = (tr gt ref + 0.5*ui)
  let ref = vecmin(up_ck4_0*wn*tc_ck4_0 + (1 - up_ck4_0*wn))
end
let misaligned = mean(out_of_step)*7
if periods eq 0
  let misaligned = 7
end

echo "chain_ns = $&chain"
echo "start_delay_ps = $&start_delay_ps"
echo "hop_slips = $&hop_slips"
echo "early_start = $&early_start"
echo "ck4_periods_checked = $&periods"
echo "misaligned = $&misaligned"
.endc

.end
