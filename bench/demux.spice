Cutos demux timing of the word load and the d capture

.param dshift=0.4n ts=0.35n th=0.35n

* SUPPLIES
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* CLOCK DRIVER
* The true phase goes through an always-on pass gate so that it crosses the complement, which has one more inverter.
vclk clk_src 0 PULSE(0 {vdd} 0.2n 62.5p 62.5p 0.4375n 1n)
rclk clk_src clk_in 50
xkan ck1 clk_in 0 0 sg13_lv_nmos w=6u l=0.13u
xkap ck1 clk_in vdd vdd sg13_lv_pmos w=12u l=0.13u
xkgn ck1 vdd ck2 0 sg13_lv_nmos w=6u l=0.13u
xkgp ck1 0 ck2 vdd sg13_lv_pmos w=6u l=0.13u
xkbn ck3 ck1 0 0 sg13_lv_nmos w=4u l=0.13u
xkbp ck3 ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u
xkcn ck ck2 0 0 sg13_lv_nmos w=8u l=0.13u
xkcp ck ck2 vdd vdd sg13_lv_pmos w=16u l=0.13u
xkdn ckb ck3 0 0 sg13_lv_nmos w=8u l=0.13u
xkdp ckb ck3 vdd vdd sg13_lv_pmos w=16u l=0.13u
xwck ck 0 cparasitic c=10f
xwckb ckb 0 cparasitic c=10f

* DATA DRIVER
* Source levels are inverted by the driver. Bit k of the pattern is launched dshift after edge k of the source clock.
vdat dat_src 0 PWL(
+ 0.0n 0 0.96875n 0 1.03125n {vdd} 4.96875n {vdd} 5.03125n 0 5.96875n 0
+ 6.03125n {vdd} 7.96875n {vdd} 8.03125n 0 8.96875n 0 9.03125n {vdd} 9.96875n {vdd}
+ 10.03125n 0 11.96875n 0 12.03125n {vdd} 13.96875n {vdd} 14.03125n 0 18.96875n 0
+ 19.03125n {vdd} 21.96875n {vdd} 22.03125n 0 23.96875n 0 24.03125n {vdd} 24.96875n {vdd}
+ 25.03125n 0 27.96875n 0 28.03125n {vdd} 28.96875n {vdd} 29.03125n 0 29.96875n 0
+ 30.03125n {vdd} 30.96875n {vdd} 31.03125n 0 31.96875n 0 32.03125n {vdd} 35.96875n {vdd}
+ 36.03125n 0 36.96875n 0 37.03125n {vdd} 38.96875n {vdd} 39.03125n 0 39.96875n 0
+ 40.03125n {vdd} ) td={dshift}
rdat dat_src dat_in 50
xddn d dat_in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xddp d dat_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* DEVICE UNDER TEST
vstart start_src 0 PULSE(0 {vdd} 13.37n 62.5p 62.5p 100n 200n)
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
* Four more flip-flops of the demux on the same ck and ckb, so that setup and hold are taken with the real clock edges.
* They are the demux's own flip-flop, the one that takes d and every bit of the shift register.
* Each is held at its old value until edge 2, then sees a setup step (ts before the edge) or a hold pulse (th after it).
vsr sr_src 0 PULSE({vdd} 0 {2.2n - ts} 62.5p 62.5p 10n 20n)
vsf sf_src 0 PULSE(0 {vdd} {2.2n - ts} 62.5p 62.5p 10n 20n)
vhr hr_src 0 PULSE({vdd} 0 1.6n 62.5p 62.5p {0.6n + th - 62.5p} 20n)
vhf hf_src 0 PULSE(0 {vdd} 1.6n 62.5p 62.5p {0.6n + th - 62.5p} 20n)
rsr sr_src sr_in 50
rsf sf_src sf_in 50
rhr hr_src hr_in 50
rhf hf_src hf_in 50
xsrn dsr sr_in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xsrp dsr sr_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xsfn dsf sf_in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xsfp dsf sf_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xhrn dhr hr_in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xhrp dhr hr_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xhfn dhf hf_in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xhfp dhf hf_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xfsr dsr asr msr ssr qsr ck ckb vdd 0 demux_ff
xfsf dsf asf msf ssf qsf ck ckb vdd 0 demux_ff
xfhr dhr ahr mhr shr qhr ck ckb vdd 0 demux_ff
xfhf dhf ahf mhf shf qhf ck ckb vdd 0 demux_ff
xwqsr qsr 0 cparasitic c=3f
xwqsf qsf 0 cparasitic c=3f
xwqhr qhr 0 cparasitic c=3f
xwqhf qhf 0 cparasitic c=3f

* The demux's dynamic nodes and the nodes between its clocked keeper devices have no DC path, so
* the operating point needs a shunt. 10 Gohm on every node draws 0.12 nA at vdd.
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
let su_lo = -0.15n
let su_hi = 0.35n
let ho_lo = -0.35n
let ho_hi = 0.35n
let iter = 0
let dshift0 = 0.4n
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
let window_min = 1
let latch_hold_min = 1
let skew_max = -1
let duty_sum = 0
let duty_count = 0
let idd = 0
let start_errors = 0
let ck_edge = 1
let ck_skew = 1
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
  tran 1p 3.3n 0 20p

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

  let wn = (tr gt 2.1n) and (tr le 2.7n)
  let clock = vecmin(up_ck*wn*tc_ck + (1 - up_ck*wn))

  * tcq at the relaxed first step
  if iter eq 0
    let wn = (tr gt clock) and (tr le clock + 0.6n)
    foreach sig qsr qsf qhr qhf
      let tq = vecmin(ch_$sig*wn*tc_$sig + (1 - ch_$sig*wn)) - clock
      if tq gt tcq_ref
        let tcq_ref = tq
      end
    end
  end

  * data offsets at the flip-flop pins
  let wn = (tr gt clock - 0.8n) and (tr le clock + 0.6n)
  let su_pin = clock - vecmax(ch_dsr*wn*tc_dsr)
  let su_pin2 = clock - vecmax(ch_dsf*wn*tc_dsf)
  if su_pin2 lt su_pin
    let su_pin = su_pin2
  end
  let wn = (tr gt clock - 0.45n) and (tr le clock + 0.6n)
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
  let probes[1] = clock + 0.8n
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
  if pass_no eq 0
    tran 1p 8.3n 0 20p
  else
    tran 1p 28.3n 0 20p
  end

  let vh = vecmax(v(vdd))/2
  let tt = time
  let npt = length(tt)
  let tl = tt[0,npt-2]
  let tr = tt[1,npt-1]
  let tstop = tt[npt-1]
  let ix = vector(npt)
  let s_ck = v(ck)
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
  let s_sr3 = v(xdut.sr3)
  let s_load = v(xdut.load)
  let s_so = v(start_out)
  foreach sig ck d dn ck4 q0 q1 q2 q3 sr0 sr1 sr2 sr3 load so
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
    let tnom = 0.2n + nn*1n
    let wn = (tr gt tnom) and (tr le tnom + 0.5n)
    let edge[nn] = vecmin(up_ck*wn*tc_ck + (1 - up_ck*wn))
    let nn = nn + 1
  end

  * clock edge and phase crossing at the pins
  if pass_no eq 1
    let wn = (tr gt edge[10] - 0.2n) and (tr le edge[10] + 0.2n)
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
    let ck_skew = t_cross - edge[10]
  end

  * d after and before each edge
  * The margins are taken at dn, the flip-flop input behind the block's input inverter.
  let nn = 1
  while nn lt nui
    if pass_no eq 0
      let wn = (tr gt edge[nn] - 0.4n) and (tr le edge[nn] + 0.6n)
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
        let wn = (tr gt edge[nn]) and (tr le edge[nn] + 0.95n)
        let after = vecmin(ch_$node*wn*tc_$node + (1 - ch_$node*wn)) - edge[nn]
        let wn = (tr gt edge[nn] - 0.95n) and (tr le edge[nn])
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
      let tprobe = edge[nn] - 0.3n
      let pos = vecmax((tt lt tprobe)*ix) + 1
      let low_before = s_ck4[pos] lt vh
      let tprobe = edge[nn] + 0.5n
      let pos = vecmax((tt lt tprobe)*ix) + 1
      let high_after = s_ck4[pos] gt vh
      if low_before and high_after
        let words = words + 1

        * word against the pattern
        let tprobe = edge[nn] + 0.6n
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

        * stability of the shift register at the load edge
        * The masters of the next stages take the word at this edge, and the word latches pass it on.
        let wn = (tr gt edge[nn] - 1.3n) and (tr le edge[nn])
        let wa = (tr gt edge[nn]) and (tr le edge[nn] + 0.9n)
        foreach node sr0 sr1 sr2 sr3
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

        * word latch window
        * Each latch must have its output settled before the load window closes, and its input must hold
        * until after it closes. The outputs are loop nodes of their latches, so one that moves after the
        * close gives a negative margin.
        let close = vecmin(dn_load*wa*tc_load + (1 - dn_load*wa))
        if close gt edge[nn] + 0.85n
          echo "no load window after a ck4 edge, margins forced to fail"
          let window_min = -1
        end
        let wz = (tr gt edge[nn]) and (tr le edge[nn] + 0.95n)
        foreach node q0 q1 q2 q3
          let t_last = vecmax(ch_$node*wz*tc_$node)
          if t_last gt 0
            if close - t_last lt window_min
              let window_min = close - t_last
            end
          end
        end
        let wi = (tr gt close) and (tr le close + 0.9n)
        foreach node sr3 sr2 sr1 sr0
          let t_first = vecmin(ch_$node*wi*tc_$node + (1 - ch_$node*wi)) - close
          if t_first lt latch_hold_min
            let latch_hold_min = t_first
          end
        end

        * ck4 edge, duty and q settling
        let rise = vecmin(up_ck4*wa*tc_ck4 + (1 - up_ck4*wa))
        let wn = (tr gt rise) and (tr le rise + 3.5n)
        let fall = vecmin(dn_ck4*wn*tc_ck4 + (1 - dn_ck4*wn))
        let wn = (tr gt rise + 0.5n) and (tr le rise + 4.5n)
        let rise_next = vecmin(up_ck4*wn*tc_ck4 + (1 - up_ck4*wn))
        if rise_next lt tstop
          let duty_sum = duty_sum + (fall - rise)/(rise_next - rise)
          let duty_count = duty_count + 1
        end
        let wn = (tr gt edge[nn]) and (tr le edge[nn] + 0.6n)
        foreach out q0 q1 q2 q3
          let settle = vecmax(ch_$out*wn*tc_$out)
          if settle gt 0
            if settle - rise gt skew_max
              let skew_max = settle - rise
            end
          end
        end
      end
      let nn = nn + 1
    end
  end

  * start_out rises with ck4
  if pass_no gt 0
    let wn = (tr gt 13n)
    let t_start = vecmin(up_so*wn*tc_so + (1 - up_so*wn))
    let wn = (tr gt t_start - 0.4n) and (tr le t_start + 0.4n)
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
  end

  let pass_no = pass_no + 1
  destroy all
end

* FIGURES
if words lt 10
  let word_errors = word_errors + 4*(10 - words)
end
* A window in which nothing moved would read as a huge margin, so it is taken as a failure.
if (before_min gt 1.2n) or (after_min gt 0.8n) or (d_before_min gt 0.9n) or (d_after_min gt 0.9n) or (window_min gt 0.8n) or (latch_hold_min gt 0.85n)
  echo "no transition seen in a timing window, margins forced to fail"
  let t_setup = 1
  let t_hold = 1
end
let setup_margin = (before_min - t_setup)*1e12
let hold_margin = (after_min - t_hold)*1e12
if window_min*1e12 lt setup_margin
  let setup_margin = window_min*1e12
end
if latch_hold_min*1e12 lt hold_margin
  let hold_margin = latch_hold_min*1e12
end
let window_ps = window_min*1e12
let latch_hold_ps = latch_hold_min*1e12
let d_setup_margin = (d_before_min - t_setup)*1e12
let d_hold_margin = (d_after_min - t_hold)*1e12
let setup_ps = t_setup*1e12
let hold_ps = t_hold*1e12
let d_early_ps = pin_after_min*1e12
let d_late_ps = (1n - pin_before_min)*1e12
let duty = 0
if duty_count gt 0
  let duty = 100*duty_sum/duty_count
end
let skew = skew_max*1e12
let idd_ua = idd*1e6
let ck_edge_ps = ck_edge*1e12
let ck_skew_ps = ck_skew*1e12
echo "ck_edge_ps = $&ck_edge_ps"
echo "ck_cross_ps = $&ck_skew_ps"
echo "flop_setup_ps = $&setup_ps"
echo "flop_hold_ps = $&hold_ps"
echo "d_early_ps = $&d_early_ps"
echo "d_late_ps = $&d_late_ps"
echo "latch_window_ps = $&window_ps"
echo "latch_hold_ps = $&latch_hold_ps"
echo "setup_margin_ps = $&setup_margin"
echo "hold_margin_ps = $&hold_margin"
echo "d_setup_margin_ps = $&d_setup_margin"
echo "d_hold_margin_ps = $&d_hold_margin"
echo "ck4_duty_pct = $&duty"
echo "q_to_ck4_skew_ps = $&skew"
echo "idd_ua = $&idd_ua"
echo "words_checked = $&words"
echo "pattern_errors = $&word_errors"
echo "start_errors = $&start_errors"
.endc

.end
