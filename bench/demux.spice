Cutos demux timing of the word load and the d capture, clocked through the sampler

.param ui=1n ramp=62.5p dshift=0.4n ts=0.35n th=0.35n
.csparam ui={ui}

* SUPPLIES
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* BENCH CLOCK
* A tanh of a sine gives 50 ps from 10 to 90 % at any period with no breakpoints, as in the lane's
* clocks (2.1972 is 2 atanh 0.8). Each brace term inside the B source stands in parentheses, because
* ngspice misread the sum {0.2*ui + ramp/2} there and moved every edge by 62 ps.
bclk clk_src 0 v = ({vdd})*0.5*(1 + tanh(({2.1972*ui/(6.2831853*50p)})*sin(({6.2831853/ui})*(time - ({0.2*ui + ramp/2})))))
rclk clk_src clk 50

* SAMPLER
* It clocks the demux as in the lane. Its input is held 50 mV positive about a copy of one ctle output
* leg behind the ctle's 300 ohm, so q stays high. q drives a copy of the demux's input inverter and
* wire, because d comes from the data driver here.
vrep vrep 0 dc {vdd}
xrrep vrep cmref 0 rppd w=10u l=10.12u
irep cmref 0 dc 1m
bsrcp srcp 0 v = v(cmref) + 0.025
bsrcn srcn 0 v = v(cmref) - 0.025
rsrcp srcp inp 300
rsrcn srcn inn 300
xsampler inp inn clk 0 0 0 0 0 0 sq sqb ck ckb vdd 0 sampler
xlsqn lsq sq 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlsqp lsq sq vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xwsq sq 0 cparasitic c=2f

* DATA DRIVER
* Source levels are inverted by the driver. Bit k of the pattern is launched dshift after UI k starts.
vdat dat_src 0 PWL(
+ 0 0 {1*ui-ramp/2} 0 {1*ui+ramp/2} {vdd} {5*ui-ramp/2} {vdd} {5*ui+ramp/2} 0 {6*ui-ramp/2} 0 {6*ui+ramp/2} {vdd}
+ {8*ui-ramp/2} {vdd} {8*ui+ramp/2} 0 {9*ui-ramp/2} 0 {9*ui+ramp/2} {vdd} {10*ui-ramp/2} {vdd} {10*ui+ramp/2} 0 {12*ui-ramp/2} 0 {12*ui+ramp/2} {vdd}
+ {14*ui-ramp/2} {vdd} {14*ui+ramp/2} 0 {19*ui-ramp/2} 0 {19*ui+ramp/2} {vdd} {22*ui-ramp/2} {vdd} {22*ui+ramp/2} 0 {24*ui-ramp/2} 0 {24*ui+ramp/2} {vdd}
+ {25*ui-ramp/2} {vdd} {25*ui+ramp/2} 0 {28*ui-ramp/2} 0 {28*ui+ramp/2} {vdd} {29*ui-ramp/2} {vdd} {29*ui+ramp/2} 0 {30*ui-ramp/2} 0 {30*ui+ramp/2} {vdd}
+ {31*ui-ramp/2} {vdd} {31*ui+ramp/2} 0 {32*ui-ramp/2} 0 {32*ui+ramp/2} {vdd} {36*ui-ramp/2} {vdd} {36*ui+ramp/2} 0 {37*ui-ramp/2} 0 {37*ui+ramp/2} {vdd}
+ {39*ui-ramp/2} {vdd} {39*ui+ramp/2} 0 {40*ui-ramp/2} 0 {40*ui+ramp/2} {vdd} ) td={dshift}
rdat dat_src dat_in 50
xddn d dat_in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xddp d dat_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* DEVICE UNDER TEST
vstart start_src 0 PULSE(0 {vdd} {13.37*ui} {ramp} {ramp} {100*ui} {200*ui})
rstart start_src start_in 50
xdut d ck ckb vdd_dut start_in start_out 0 0 q0 q1 q2 q3 ck4 vdd_dut 0 demux

* LOADS
* Every q feeds one flip-flop of the logic, taken as a small gate plus 10 fF of wire.
* ck4 clocks the logic, taken as 30 fF of clock input plus 30 fF of wire.
xlq0n lq0 q0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq0p lq0 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlq1n lq1 q1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq1p lq1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlq2n lq2 q2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq2p lq2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlq3n lq3 q3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq3p lq3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwq0 q0 0 cparasitic c=10f
xwq1 q1 0 cparasitic c=10f
xwq2 q2 0 cparasitic c=10f
xwq3 q3 0 cparasitic c=10f
xlck4 ck4 0 cap_cmim w=4.4u l=4.4u
xwck4 ck4 0 cparasitic c=30f
xwstart start_out 0 cparasitic c=12f

* FLIP-FLOP CHARACTERISATION
* Four more flip-flops of the demux on the same ck and ckb, so that setup and hold are taken with the
* real clock edges. The setup pair sits behind a word mux with its select high, as the word takes
* its bits, and the hold pair is bare, as the shift register takes d, so each time is the worse of the
* two paths. Each is held at its old value until edge 2, then sees a setup step (ts before the edge)
* or a hold pulse (th after it).
vsr sr_src 0 PULSE({vdd} 0 {2.2*ui - ts} {ramp} {ramp} {10*ui} {20*ui})
vsf sf_src 0 PULSE(0 {vdd} {2.2*ui - ts} {ramp} {ramp} {10*ui} {20*ui})
vhr hr_src 0 PULSE({vdd} 0 {1.6*ui} {ramp} {ramp} {0.6*ui + th - ramp} {20*ui})
vhf hf_src 0 PULSE(0 {vdd} {1.6*ui} {ramp} {ramp} {0.6*ui + th - ramp} {20*ui})
rsr sr_src sr_in 50
xsrn dsr sr_in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xsrp dsr sr_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
rsf sf_src sf_in 50
xsfn dsf sf_in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xsfp dsf sf_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
rhr hr_src hr_in 50
xhrn dhr hr_in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xhrp dhr hr_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
rhf hf_src hf_in 50
xhfn dhf hf_in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xhfp dhf hf_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmsr dsr qsr isr vdd 0 vdd 0 demux_mux
xfsr isr qsr qbsr ck ckb vdd 0 demux_ff
xmsf dsf qsf isf vdd 0 vdd 0 demux_mux
xfsf isf qsf qbsf ck ckb vdd 0 demux_ff
xfhr dhr qhr qbhr ck ckb vdd 0 demux_ff
xfhf dhf qhf qbhf ck ckb vdd 0 demux_ff
xwqsr qsr 0 cparasitic c=3f
xwqsf qsf 0 cparasitic c=3f
xwqhr qhr 0 cparasitic c=3f
xwqhf qhf 0 cparasitic c=3f

* The flip-flops' storage nodes have no DC path while their gates are off, so the operating point
* needs a shunt. 10 Gohm on every node draws 0.12 nA at vdd.
.options rshunt=1e10

.control
set num_threads=1

* RESULTS KEPT ACROSS RUNS
compose bits values 1 0 0 0 0 1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0
let nui = 28
let edge = vector(28)
let t_setup = 1
let t_hold = 1
let tcq_ref = 0
let pass_setup = 0
let pass_hold = 0
* The search brackets are the flip-flop's own times, the same at any period.
let su_lo = -0.15n
let su_hi = 0.35n
let ho_lo = -0.35n
let ho_hi = 0.35n
let iter = 0
let dshift0 = 0.4*ui
let d_off_min = 1
let d_off_max = 0
let word_errors = 0
let words = 0
let before_min = 1
let after_min = 1
let d_before_min = 1
let d_after_min = 1
let pin_before_min = 1
let pin_after_min = 1
let skew_max = -1
let early_min = 1
let duty_sum = 0
let duty_count = 0
let idd = 0
let vsupply = 0
let start_errors = 0
let ck_edge = 1
let ck_cross = 1
let skew_rise = 1
let skew_fall = 1
let pass_no = 0

* SETUP AND HOLD SEARCH
while iter lt 9
  if iter gt 0
    let ts_try = (su_lo + su_hi)/2
    let th_try = (ho_lo + ho_hi)/2
  else
    let ts_try = su_hi
    let th_try = ho_hi
  end
  alterparam ts = $&ts_try
  alterparam th = $&th_try
  reset
  let tstop = 3.3*ui
  tran 1p $&tstop 0 20p

  let vh = vecmax(v(vdd))/2
  let tt = time
  let npt = length(tt)
  let tl = tt[0,npt-2]
  let tr = tt[1,npt-1]
  let ix = vector(npt)
  let s_ck = v(ck)
  let s_dsr = v(dsr)
  let s_dsf = v(dsf)
  let s_dhr = v(dhr)
  let s_dhf = v(dhf)
  let s_qsr = v(qsr)
  let s_qsf = v(qsf)
  let s_qhr = v(qhr)
  let s_qhf = v(qhf)
  foreach sig ck dsr dsf dhr dhf qsr qsf qhr qhf
    let sv = s_$sig
    let xa = sv[0,npt-2] - vh
    let xb = sv[1,npt-1] - vh
    let up_$sig = (xa lt 0) and (xb ge 0)
    let dn_$sig = (xa ge 0) and (xb lt 0)
    let ch_$sig = up_$sig + dn_$sig
    let tc_$sig = tl + (tr - tl)*(0 - xa)/(xb - xa + 10*(1 - ch_$sig))
  end

  let wn = (tr gt 2.1*ui) and (tr le 2.7*ui)
  let clock = vecmin(up_ck*wn*tc_ck + (1 - up_ck*wn))

  * tcq at the relaxed first step
  if iter eq 0
    let wn = (tr gt clock) and (tr le clock + 0.6*ui)
    foreach sig qsr qsf qhr qhf
      let tq = vecmin(ch_$sig*wn*tc_$sig + (1 - ch_$sig*wn)) - clock
      if tq gt tcq_ref
        let tcq_ref = tq
      end
    end
  end

  * data offsets at the flip-flop pins
  let wn = (tr gt clock - 0.8*ui) and (tr le clock + 0.6*ui)
  let su_pin = clock - vecmax(ch_dsr*wn*tc_dsr)
  let su_pin2 = clock - vecmax(ch_dsf*wn*tc_dsf)
  if su_pin2 lt su_pin
    let su_pin = su_pin2
  end
  let wn = (tr gt clock - 0.45*ui) and (tr le clock + 0.6*ui)
  let ho_pin = vecmax(ch_dhr*wn*tc_dhr) - clock
  let ho_pin2 = vecmax(ch_dhf*wn*tc_dhf) - clock
  if ho_pin2 lt ho_pin
    let ho_pin = ho_pin2
  end

  * captured values, in time and after
  let ok_setup = 1
  let ok_hold = 1
  let probes = vector(2)
  let probes[0] = clock + 1.1*tcq_ref
  let probes[1] = clock + 0.8*ui
  let pk = 0
  while pk lt 2
    let tprobe = probes[pk]
    let pos = vecmax((tt lt tprobe)*ix) + 1
    let sv = s_qsr
    if sv[pos] lt vh
      let ok_setup = 0
    end
    let sv = s_qsf
    if sv[pos] gt vh
      let ok_setup = 0
    end
    let sv = s_qhr
    if sv[pos] lt vh
      let ok_hold = 0
    end
    let sv = s_qhf
    if sv[pos] gt vh
      let ok_hold = 0
    end
    let pk = pk + 1
  end

  if ok_setup
    let su_hi = ts_try
    let t_setup = su_pin
    let pass_setup = 1
  else
    let su_lo = ts_try
  end
  if ok_hold
    let ho_hi = th_try
    let t_hold = ho_pin
    let pass_hold = 1
  else
    let ho_lo = th_try
  end
  if iter eq 0
    if not (ok_setup and ok_hold)
      echo "relaxed setup or hold step failed, margins forced to fail"
      let iter = 9
    end
  end
  let iter = iter + 1
  destroy all
end
if not (pass_setup and pass_hold)
  let t_setup = 1
  let t_hold = 1
end

* DATA TIMING RUNS
* Run 0 finds the data driver's offset, run 1 puts d 80 ps after ck and run 2 puts it 300 ps after.
* Both offsets stand for the sampler's clock to q, so they stay the same at any period.
while pass_no lt 3
  if pass_no eq 0
    let dshift_try = dshift0
  end
  if pass_no eq 1
    let dshift_try = dshift0 + 80p - d_off_min
  end
  if pass_no eq 2
    let dshift_try = dshift0 + 300p - d_off_max
  end
  alterparam dshift = $&dshift_try
  alterparam ts = 0.35n
  alterparam th = 0.35n
  reset
  let tstop = 28.3*ui
  if pass_no eq 0
    let tstop = 8.3*ui
  end
  tran 1p $&tstop 0 20p

  let vh = vecmax(v(vdd))/2
  let tt = time
  let npt = length(tt)
  let tl = tt[0,npt-2]
  let tr = tt[1,npt-1]
  let tstop = tt[npt-1]
  let ix = vector(npt)
  let s_ck = v(ck)
  let s_ckb = v(ckb)
  let s_d = v(d)
  let s_dn = v(xdut.dn)
  let s_ck4 = v(ck4)
  let s_q0 = v(q0)
  let s_q1 = v(q1)
  let s_q2 = v(q2)
  let s_q3 = v(q3)
  let s_sr0 = v(xdut.sr0)
  let s_sr1 = v(xdut.sr1)
  let s_sr2 = v(xdut.sr2)
  let s_so = v(start_out)
  foreach sig ck ckb d dn ck4 q0 q1 q2 q3 sr0 sr1 sr2 so
    let sv = s_$sig
    let xa = sv[0,npt-2] - vh
    let xb = sv[1,npt-1] - vh
    let up_$sig = (xa lt 0) and (xb ge 0)
    let dn_$sig = (xa ge 0) and (xb lt 0)
    let ch_$sig = up_$sig + dn_$sig
    let tc_$sig = tl + (tr - tl)*(0 - xa)/(xb - xa + 10*(1 - ch_$sig))
  end

  * ck edges at the pins
  let nn = 0
  while nn lt nui
    let tnom = (0.2 + nn)*ui
    let wn = (tr gt tnom) and (tr le tnom + 0.5*ui)
    let edge[nn] = vecmin(up_ck*wn*tc_ck + (1 - up_ck*wn))
    let nn = nn + 1
  end

  * clock edge and phase crossing at the pins
  if pass_no eq 1
    let wn = (tr gt edge[10] - 0.2*ui) and (tr le edge[10] + 0.2*ui)
    let xa = s_ck[0,npt-2] - 0.2*vh
    let xb = s_ck[1,npt-1] - 0.2*vh
    let up_low = (xa lt 0) and (xb ge 0)
    let t_low = vecmin(up_low*wn*(tl + (tr - tl)*(0 - xa)/(xb - xa + 10*(1 - up_low))) + (1 - up_low*wn))
    let xa = s_ck[0,npt-2] - 1.8*vh
    let xb = s_ck[1,npt-1] - 1.8*vh
    let up_high = (xa lt 0) and (xb ge 0)
    let t_high = vecmin(up_high*wn*(tl + (tr - tl)*(0 - xa)/(xb - xa + 10*(1 - up_high))) + (1 - up_high*wn))
    let ck_edge = t_high - t_low
    let spread = v(ck) - v(ckb)
    let xa = spread[0,npt-2]
    let xb = spread[1,npt-1]
    let up_cross = (xa lt 0) and (xb ge 0)
    let t_cross = vecmin(up_cross*wn*(tl + (tr - tl)*(0 - xa)/(xb - xa + 10*(1 - up_cross))) + (1 - up_cross*wn))
    let ck_cross = t_cross - edge[10]

    * ck against ckb at half supply, the largest of each edge with its sign
    let skew_rise = 0
    let skew_fall = 0
    let nn = 1
    while nn lt nui - 1
      let wn = (tr gt edge[nn] - 0.2*ui) and (tr le edge[nn] + 0.2*ui)
      let t_ckb = vecmin(dn_ckb*wn*tc_ckb + (1 - dn_ckb*wn))
      if abs(edge[nn] - t_ckb) gt abs(skew_rise)
        let skew_rise = edge[nn] - t_ckb
      end
      let wn = (tr gt edge[nn]) and (tr le edge[nn] + 0.9*ui)
      let t_fall = vecmin(dn_ck*wn*tc_ck + (1 - dn_ck*wn))
      let wn = (tr gt t_fall - 0.2*ui) and (tr le t_fall + 0.2*ui)
      let t_ckb = vecmin(up_ckb*wn*tc_ckb + (1 - up_ckb*wn))
      if abs(t_fall - t_ckb) gt abs(skew_fall)
        let skew_fall = t_fall - t_ckb
      end
      let nn = nn + 1
    end
  end

  * d after and before each edge
  * The margins are taken at dn, the flip-flop input behind the block's input inverter.
  let nn = 1
  while nn lt nui
    if pass_no eq 0
      let wn = (tr gt edge[nn] - 0.4*ui) and (tr le edge[nn] + 0.6*ui)
      let t_first = vecmin(ch_d*wn*tc_d + (1 - ch_d*wn))
      if t_first lt tstop
        let after = t_first - edge[nn]
        if after lt d_off_min
          let d_off_min = after
        end
        if after gt d_off_max
          let d_off_max = after
        end
      end
    else
      let at_pin = 1
      foreach node d dn
        let wn = (tr gt edge[nn]) and (tr le edge[nn] + 0.95*ui)
        let after = vecmin(ch_$node*wn*tc_$node + (1 - ch_$node*wn)) - edge[nn]
        let wn = (tr gt edge[nn] - 0.95*ui) and (tr le edge[nn])
        let t_last = vecmax(ch_$node*wn*tc_$node)
        let before = 1
        if t_last gt 0
          let before = edge[nn] - t_last
        end
        if at_pin
          if after lt pin_after_min
            let pin_after_min = after
          end
          if before lt pin_before_min
            let pin_before_min = before
          end
        else
          if after lt d_after_min
            let d_after_min = after
          end
          if before lt d_before_min
            let d_before_min = before
          end
        end
        let at_pin = 0
      end
    end
    let nn = nn + 1
  end

  * word loads
  if pass_no gt 0
    let nn = 5
    while nn lt nui - 1
      let tprobe = edge[nn] - 0.3*ui
      let pos = vecmax((tt lt tprobe)*ix) + 1
      let low_before = s_ck4[pos] lt vh
      let tprobe = edge[nn] + 0.5*ui
      let pos = vecmax((tt lt tprobe)*ix) + 1
      let high_after = s_ck4[pos] gt vh
      if low_before and high_after
        let words = words + 1

        * word against the pattern
        let tprobe = edge[nn] + 0.6*ui
        let pos = vecmax((tt lt tprobe)*ix) + 1
        let bit = 0
        foreach out q0 q1 q2 q3
          let sv = s_$out
          let seen = sv[pos] gt vh
          let sent = bits[nn - 4 + bit]
          if seen ne sent
            let word_errors = word_errors + 1
          end
          let bit = bit + 1
        end

        * stability of the word's sources at the load edge
        let wn = (tr gt edge[nn] - 1.3*ui) and (tr le edge[nn])
        let wa = (tr gt edge[nn]) and (tr le edge[nn] + 0.9*ui)
        foreach node dn sr0 sr1 sr2
          let t_last = vecmax(ch_$node*wn*tc_$node)
          if t_last gt 0
            if edge[nn] - t_last lt before_min
              let before_min = edge[nn] - t_last
            end
          end
          let t_first = vecmin(ch_$node*wa*tc_$node + (1 - ch_$node*wa)) - edge[nn]
          if t_first lt after_min
            let after_min = t_first
          end
        end

        * ck4 edge, duty and q settling
        let rise = vecmin(up_ck4*wa*tc_ck4 + (1 - up_ck4*wa))
        let wn = (tr gt rise) and (tr le rise + 3.5*ui)
        let fall = vecmin(dn_ck4*wn*tc_ck4 + (1 - dn_ck4*wn))
        let wn = (tr gt rise + 0.5*ui) and (tr le rise + 4.5*ui)
        let rise_next = vecmin(up_ck4*wn*tc_ck4 + (1 - up_ck4*wn))
        if rise_next lt tstop
          let duty_sum = duty_sum + (fall - rise)/(rise_next - rise)
          let duty_count = duty_count + 1
        end
        let wn = (tr gt edge[nn]) and (tr le edge[nn] + 0.6*ui)
        foreach out q0 q1 q2 q3
          let settle = vecmax(ch_$out*wn*tc_$out)
          if settle gt 0
            if settle - rise gt skew_max
              let skew_max = settle - rise
            end
            let first = vecmin(ch_$out*wn*tc_$out + (1 - ch_$out*wn))
            if first - rise lt early_min
              let early_min = first - rise
            end
          end
        end
      end
      let nn = nn + 1
    end
  end

  * start_out rises with ck4
  if pass_no gt 0
    let wn = (tr gt 13*ui)
    let t_start = vecmin(up_so*wn*tc_so + (1 - up_so*wn))
    let wn = (tr gt t_start - 0.4*ui) and (tr le t_start + 0.4*ui)
    let t_ck4 = vecmin(up_ck4*wn*tc_ck4 + (1 - up_ck4*wn))
    if (t_start gt tstop) or (t_ck4 gt tstop)
      let start_errors = start_errors + 1
    end
  end

  * supply current of the demux over 20 UI
  if pass_no eq 1
    let ia = i(vdut)
    let wn = (tr gt edge[5]) and (tr le edge[25])
    let charge = (ia[0,npt-2] + ia[1,npt-1])/2*(tr - tl)*wn
    let idd = -mean(charge)*length(charge)/(edge[25] - edge[5])
    let vsupply = vecmax(v(vdd))
  end

  let pass_no = pass_no + 1
  destroy all
end

* FIGURES
if words lt 10
  let word_errors = word_errors + 4*(10 - words)
end
* A window in which nothing moved would read as a huge margin, and a run that loaded fewer words
* than it sent has windows of nothing, so both are taken as failures.
if (before_min gt 1.2*ui) or (after_min gt 0.8*ui) or (d_before_min gt 0.9*ui) or (d_after_min gt 0.9*ui) or (words lt 10) or (early_min gt 0.8*ui)
  echo "no transition seen in a timing window or a word missing, margins forced to fail"
  let t_setup = 1
  let t_hold = 1
end
let setup_margin = (before_min - t_setup)*1e12
let hold_margin = (after_min - t_hold)*1e12
let d_setup_margin = (d_before_min - t_setup)*1e12
let d_hold_margin = (d_after_min - t_hold)*1e12
let setup_ps = t_setup*1e12
let hold_ps = t_hold*1e12
let d_early_ps = pin_after_min*1e12
let d_late_ps = (ui - pin_before_min)*1e12
let duty = 0
if duty_count gt 0
  let duty = 100*duty_sum/duty_count
end
let skew = skew_max*1e12
let q_early_ps = early_min*1e12
let q_late_ui = 6/7 + skew_max/ui
* with no q change seen both figures fail
if skew_max lt 0
  let q_late_ui = 99
  let q_early_ps = -999
end
let idd_ua = idd*1e6
let power7_mw = 7*idd*vsupply*1e3
let ck_edge_ps = ck_edge*1e12
let ck_cross_ps = ck_cross*1e12
let ck_skew_rise_ps = skew_rise*1e12
let ck_skew_fall_ps = skew_fall*1e12
let ck_skew_ps = max(abs(ck_skew_rise_ps), abs(ck_skew_fall_ps))
echo "ck_edge_ps = $&ck_edge_ps"
echo "ck_cross_ps = $&ck_cross_ps"
echo "ck_skew_rise_ps = $&ck_skew_rise_ps"
echo "ck_skew_fall_ps = $&ck_skew_fall_ps"
echo "ck_skew_ps = $&ck_skew_ps"
echo "flop_setup_ps = $&setup_ps"
echo "flop_hold_ps = $&hold_ps"
echo "d_early_ps = $&d_early_ps"
echo "d_late_ps = $&d_late_ps"
echo "setup_margin_ps = $&setup_margin"
echo "hold_margin_ps = $&hold_margin"
echo "d_setup_margin_ps = $&d_setup_margin"
echo "d_hold_margin_ps = $&d_hold_margin"
echo "ck4_duty_pct = $&duty"
echo "q_to_ck4_skew_ps = $&skew"
echo "q_early_ps = $&q_early_ps"
echo "q_late_ui = $&q_late_ui"
echo "idd_ua = $&idd_ua"
echo "power7_mw = $&power7_mw"
echo "words_checked = $&words"
echo "pattern_errors = $&word_errors"
echo "start_errors = $&start_errors"
.endc

.end
