Cutos sampler with clock buffer

* SUPPLY AND CLOCK
vvdd vdd 0 dc {vdd}
vclk clksrc 0 pulse(0 {vdd} 0.2n 62.5p 62.5p 437.5p 1n)
rclk clksrc clk 50

* INPUTS
* Each leg is the common mode, the stimulus waveform, a one-cycle preset that fixes the
* previous decision for the trip-point searches, and a DC step, all behind the 300 ohm
* output resistance of the CTLE. The searches set the waveform gain to 0 and the preset to +/-1.
vcm cm 0 dc 0.9
vwavep wavep 0 pwl(
+ 0n 10m 0.7n 10m 0.75n -2.5m 1.7n -2.5m 1.75n 2.5m 2.7n 2.5m
+ 2.75n -2.5m 3.7n -2.5m 3.75n -47.5m 4.7n -47.5m 4.75n -52.5m 5.7n -52.5m
+ 5.75n -47.5m 6.7n -47.5m 6.75n 47.5m 7.7n 47.5m 7.75n 52.5m 8.7n 52.5m
+ 8.75n 47.5m 9.7n 47.5m 9.75n 100m 10.7n 100m 10.75n -100m 11.7n -100m
+ 11.75n 100m 12.7n 100m 12.75n -100m 13.7n -100m 13.75n 2.5m 14.7n 2.5m
+ 14.75n 100m 15.7n 100m 15.75n -2.5m 16.7n -2.5m 16.75n -20m 23.2n -20m
+ 28.2n 80m 28.7n 80m 28.75n -50m 33.2n -50m 38.2n -50m )
vwaven waven 0 pwl(
+ 0n -10m 0.7n -10m 0.75n 2.5m 1.7n 2.5m 1.75n -2.5m 2.7n -2.5m
+ 2.75n 2.5m 3.7n 2.5m 3.75n -52.5m 4.7n -52.5m 4.75n -47.5m 5.7n -47.5m
+ 5.75n -52.5m 6.7n -52.5m 6.75n 52.5m 7.7n 52.5m 7.75n 47.5m 8.7n 47.5m
+ 8.75n 52.5m 9.7n 52.5m 9.75n -100m 10.7n -100m 10.75n 100m 11.7n 100m
+ 11.75n -100m 12.7n -100m 12.75n 100m 13.7n 100m 13.75n -2.5m 14.7n -2.5m
+ 14.75n -100m 15.7n -100m 15.75n 2.5m 16.7n 2.5m 16.75n -50m 23.2n -50m
+ 28.2n -50m 28.7n -50m 28.75n -20m 33.2n -20m 38.2n 80m )
vpreset preset 0 pwl(0 100m 0.7n 100m 0.75n 0)
ewavep wp cm wavep 0 1
ewaven wn cm waven 0 1
epresetp pp wp preset 0 0
epresetn pn wn preset 0 0
vstepp srcp pp dc 0
vstepn srcn pn dc 0
rsrcp srcp inp 300
rsrcn srcn inn 300

* TRIM
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 0

* DEVICE UNDER TEST AND LOADS
* The demultiplexer is estimated as 3 fF on q and qb and 40 fF on ck and ckb.
xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb ck ckb vdd 0 sampler
xlq q 0 cparasitic c=3f
xlqb qb 0 cparasitic c=3f
xlck ck 0 cparasitic c=40f
xlckb ckb 0 cparasitic c=40f

.control
set num_threads=1

* SEARCH STATE
* Trim words are sign*32 + magnitude, in order of signed code from -31 to +31. The last
* entry repeats code +0 after a decision of 1, for the hysteresis.
compose words values 63 49 48 47 40 39 34 33 32 0 1 2 7 8 15 16 17 31 0
compose codes values -31 -17 -16 -15 -8 -7 -2 -1 0 0 1 2 7 8 15 16 17 31 0
compose previous values -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 1
let trips = vector(length(words))
let search_errors = 0
let vsup = 0
let lo = 0
let hi = 0
let x = 0
let j = 0
let k = 0

* MAIN RUN
tran 2p 38.3n
let vsup = v(vdd)[0]
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup

* CLOCK BUFFER
meas tran tclkr when v(clk)=$&vh rise=1 from=1.9n
meas tran tckr when v(ck)=$&vh rise=1 from=1.9n
meas tran tckbf when v(ckb)=$&vh fall=1 from=1.9n
meas tran tclkf when v(clk)=$&vh fall=1 from=2.4n
meas tran tckf when v(ck)=$&vh fall=1 from=2.4n
meas tran tckbr when v(ckb)=$&vh rise=1 from=2.4n
let ck_delay_ps = (tckr - tclkr)*1e12
let ck_delay_fall_ps = (tckf - tclkf)*1e12
let ck_skew_ps = max(abs(tckr - tckbf), abs(tckf - tckbr))*1e12
meas tran tck10 when v(ck)=$&v10 rise=1 from=1.9n
meas tran tck90 when v(ck)=$&v90 rise=1 from=1.9n
meas tran tck90f when v(ck)=$&v90 fall=1 from=2.4n
meas tran tck10f when v(ck)=$&v10 fall=1 from=2.4n
meas tran tckb90 when v(ckb)=$&v90 fall=1 from=1.9n
meas tran tckb10 when v(ckb)=$&v10 fall=1 from=1.9n
meas tran tckb10r when v(ckb)=$&v10 rise=1 from=2.4n
meas tran tckb90r when v(ckb)=$&v90 rise=1 from=2.4n
let edges = vector(4)
let edges[0] = tck90 - tck10
let edges[1] = tck10f - tck90f
let edges[2] = tckb10 - tckb90
let edges[3] = tckb90r - tckb10r
let ck_edge_ps = vecmax(edges)*1e12

* DECISION TIMES
* Every listed cycle flips q. Cycles 10 to 13 carry 200 mV, the others 5 mV at a common
* mode of 0.9 V, 0.85 V (cycles 4 to 6) or 0.95 V (cycles 7 to 9).
let delay_max = 0
let delay_min = 1
let wrong = 0
let din = v(srcp) - v(srcn)
foreach cycle 1 2 3 4 5 6 7 8 9 10 11 12 13 14 16
  let start = ($cycle + 0.2 - 0.3)*1e-9
  let settle = ($cycle + 0.2 + 0.45)*1e-9
  meas tran tedge when v(ck)=$&vh rise=1 from=$&start
  meas tran tout when v(q)=$&vh cross=1 from=$&start
  meas tran qend find v(q) at=$&settle
  meas tran dend find din at=$&settle
  let delay = tout - tedge
  if (qend > vh) ne (dend > 0)
    let wrong = wrong + 1
  end
  if tout > settle
    let wrong = wrong + 1
  end
  if delay > delay_max
    let delay_max = delay
  end
  if delay < delay_min
    let delay_min = delay
  end
end
let decision_ps = delay_max*1e12
let clk_to_q_min_ps = delay_min*1e12
let decision_errors = wrong

* KICKBACK
let kick = v(inp) - v(inn) - din
meas tran kick_hi max kick from=0.7n to=3.7n
meas tran kick_lo min kick from=0.7n to=3.7n
let kickback_mv = max(abs(kick_hi), abs(kick_lo))*1e3
let kick_leg = v(inp) - v(srcp)
meas tran kick_leg_hi max kick_leg from=0.7n to=3.7n
meas tran kick_leg_lo min kick_leg from=0.7n to=3.7n
let kickback_leg_mv = max(abs(kick_leg_hi), abs(kick_leg_lo))*1e3

* SUPPLY CURRENT
meas tran idd_avg avg i(vvdd) from=1.2n to=10.2n
let idd_ua = -idd_avg*1e6

* INPUT CAPACITANCE
* Average input current while a leg ramps 100 mV in 5 ns, less the current with it held.
let iin_p = -i(vstepp)
let iin_n = -i(vstepn)
meas tran ip_hold avg iin_p from=19.2n to=23.2n
meas tran ip_ramp avg iin_p from=23.2n to=28.2n
meas tran in_hold avg iin_n from=29.2n to=33.2n
meas tran in_ramp avg iin_n from=33.2n to=38.2n
let cin_p_ff = (ip_ramp - ip_hold)*5e-9/0.1*1e15
let cin_n_ff = (in_ramp - in_hold)*5e-9/0.1*1e15
let cin_ff = max(cin_p_ff, cin_n_ff)

echo "ck_delay_ps = $&ck_delay_ps"
echo "ck_delay_fall_ps = $&ck_delay_fall_ps"
echo "ck_skew_ps = $&ck_skew_ps"
echo "ck_edge_ps = $&ck_edge_ps"
echo "decision_ps = $&decision_ps"
echo "clk_to_q_min_ps = $&clk_to_q_min_ps"
echo "decision_errors = $&decision_errors"
echo "kickback_mv = $&kickback_mv"
echo "kickback_leg_mv = $&kickback_leg_mv"
echo "idd_ua = $&idd_ua"
echo "cin_p_ff = $&cin_p_ff"
echo "cin_n_ff = $&cin_n_ff"
echo "cin_ff = $&cin_ff"
destroy all

* CLOCK BUFFER CURRENT
* Both inputs at 0 V keep the input pair off, so the supply feeds the buffer and its loads.
alter ewavep gain = 0
alter ewaven gain = 0
alter vstepp dc = -0.9
alter vstepn dc = -0.9
tran 2p 4.2n
meas tran idd_clock_avg avg i(vvdd) from=1.2n to=4.2n
let idd_clock_ua = -idd_clock_avg*1e6
let idd_sampler_ua = idd_ua - idd_clock_ua
echo "idd_clock_ua = $&idd_clock_ua"
echo "idd_sampler_ua = $&idd_sampler_ua"
destroy all

* TRIP POINTS
* Bisection on the DC step between -120 mV and +120 mV, after a preset cycle that leaves
* q at the opposite decision. Both ends are tried first and must decide opposite ways.
while k < length(words)
  let word = words[k]
  let level0 = vsup*(word - 2*floor(word/2))
  let level1 = vsup*(floor(word/2) - 2*floor(word/4))
  let level2 = vsup*(floor(word/4) - 2*floor(word/8))
  let level3 = vsup*(floor(word/8) - 2*floor(word/16))
  let level4 = vsup*(floor(word/16) - 2*floor(word/32))
  let level5 = vsup*floor(word/32)
  let presetp = previous[k]
  let presetn = -previous[k]
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  alter vtrim5 dc = $&level5
  alter epresetp gain = $&presetp
  alter epresetn gain = $&presetn
  let lo = -0.12
  let hi = 0.12
  let j = 0
  while j < 14
    if j = 0
      let x = lo
    else
      if j = 1
        let x = hi
      else
        let x = (lo + hi)/2
      end
    end
    let stepp = x/2
    let stepn = -x/2
    alter vstepp dc = $&stepp
    alter vstepn dc = $&stepn
    tran 2p 1.7n
    let qdiff = v(q) - v(qb)
    meas tran decision find qdiff at=1.69n
    if j = 0
      if decision > 0
        let search_errors = search_errors + 1
      end
    else
      if j = 1
        if decision < 0
          let search_errors = search_errors + 1
        end
      else
        if decision > 0
          let hi = x
        else
          let lo = x
        end
      end
    end
    destroy all
    let j = j + 1
  end
  let trips[k] = (lo + hi)/2
  let k = k + 1
end

* TRIM FIGURES
* Steps between adjacent signed codes; codes -0 and +0 sit at entries 8 and 9.
let step_max = 0
let step_min = 1
let k = 1
while k < 18
  if (codes[k] - codes[k-1]) = 1
    let step = trips[k] - trips[k-1]
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
  end
  let k = k + 1
end
let trim_lsb_mv = step_max*1e3
let trim_step_min_mv = step_min*1e3
let trim_range_mv = min(trips[17] - trips[9], trips[8] - trips[0])*1e3
let trim_zero_mv = abs(trips[9] - trips[8])*1e3
let offset_mv = trips[9]*1e3
let hysteresis_mv = (trips[9] - trips[18])*1e3
let monotonic = 1
let k = 1
while k < 18
  if trips[k] < trips[k-1]
    let monotonic = 0
  end
  let k = k + 1
end
let k = 0
while k < 18
  let code = codes[k]
  let trip_mv = trips[k]*1e3
  echo "trip at code $&code: $&trip_mv mV"
  let k = k + 1
end
echo "search_errors = $&search_errors"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_zero_mv = $&trim_zero_mv"
echo "trim_monotonic = $&monotonic"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
