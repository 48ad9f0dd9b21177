CTLE chain, AC and DC transfer at every boost code

* SUPPLIES AND BIAS REFERENCES
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vref vref 0 {vdd}
iref1 vref ibias1 100u
iref2 vref ibias2 100u

.param linecm=0.9

* LINE
* The line is a differential source behind 50 ohm a leg at the line common mode.
vline diff 0 dc 0 ac 1
vlinecm cm 0 {linecm}
eline_p linep cm diff 0 0.5
eline_n linen cm diff 0 -0.5
rline_p linep inp1 50
rline_n linen inn1 50

* CONTROLS
vboost0 boost0 0 0
vboost1 boost1 0 0
vboost2 boost2 0 0
vpd1 pd1 0 0

* CHAIN
xctle1 inp1 inn1 outp1 outn1 boost0 boost1 boost2 pd1 ibias1 vdd1 0 ctle
xctle2 outp1 outn1 outp2 outn2 boost0 boost1 boost2 0 ibias2 vdd2 0 ctle

* ROUTES BETWEEN CELLS
.include $ROOT/blocks/routes.spice
xroute_stages outp1 outn1 0 route_stages
xroute_fanout outp2 outn2 0 route_fanout

* SAMPLER LOAD
* The seven drawn samplers load ctle #2 as in the lane. Each phase is high for 3/7 of a period, so at
* any instant three samplers have decided with the clock high and four are in reset. A decided
* sampler loads more (at tt 18.1 fF against 12.9 fF a leg in the sampler bench). Each q, ck and ckb
* carries the input capacitance of its demultiplexer (3, 49 and 48 fF at tt) in place of the
* circuit itself, which made the bench seven times slower.
vdds vdds 0 {vdd}
vsclk sclk 0 {vdd}
xsampler0 outp2 outn2 sclk 0 0 0 0 0 0 q0 qb0 ck0 ckb0 vdds 0 sampler
xsampler1 outp2 outn2 sclk 0 0 0 0 0 0 q1 qb1 ck1 ckb1 vdds 0 sampler
xsampler2 outp2 outn2 sclk 0 0 0 0 0 0 q2 qb2 ck2 ckb2 vdds 0 sampler
xsampler3 outp2 outn2 0 0 0 0 0 0 0 q3 qb3 ck3 ckb3 vdds 0 sampler
xsampler4 outp2 outn2 0 0 0 0 0 0 0 q4 qb4 ck4 ckb4 vdds 0 sampler
xsampler5 outp2 outn2 0 0 0 0 0 0 0 q5 qb5 ck5 ckb5 vdds 0 sampler
xsampler6 outp2 outn2 0 0 0 0 0 0 0 q6 qb6 ck6 ckb6 vdds 0 sampler
xcq0 q0 0 cparasitic c=3f
xcck0 ck0 0 cparasitic c=49f
xcckb0 ckb0 0 cparasitic c=48f
xcq1 q1 0 cparasitic c=3f
xcck1 ck1 0 cparasitic c=49f
xcckb1 ckb1 0 cparasitic c=48f
xcq2 q2 0 cparasitic c=3f
xcck2 ck2 0 cparasitic c=49f
xcckb2 ckb2 0 cparasitic c=48f
xcq3 q3 0 cparasitic c=3f
xcck3 ck3 0 cparasitic c=49f
xcckb3 ckb3 0 cparasitic c=48f
xcq4 q4 0 cparasitic c=3f
xcck4 ck4 0 cparasitic c=49f
xcckb4 ckb4 0 cparasitic c=48f
xcq5 q5 0 cparasitic c=3f
xcck5 ck5 0 cparasitic c=49f
xcckb5 ckb5 0 cparasitic c=48f
xcq6 q6 0 cparasitic c=3f
xcck6 ck6 0 cparasitic c=49f
xcckb6 ckb6 0 cparasitic c=48f

* Sources on lp and ln hold the three latches at decisions of 1, 0 and 1 and carry a few pA. Nodesets alone
* left the latches on their metastable point wherever the operating point fell back to gmin
* stepping, as at ss and -40 C.
vlp0 xsampler0.lp 0 0
vln0 xsampler0.ln vdds 0
vlp1 xsampler1.lp vdds 0
vln1 xsampler1.ln 0 0
vlp2 xsampler2.lp 0 0
vln2 xsampler2.ln vdds 0

* OUTPUT IMPEDANCE PROBES
izout1 outn1 outp1 dc 0 ac 0
izout2 outn2 outp2 dc 0 ac 0

.control
set wr_singlescale

* OPERATING POINT
op
let vhigh = v(vdd1)
set vhigh = "$&vhigh"
let cmline = v(cm)
set cmline = "$&cmline"
let cm_out = (v(outp2)+v(outn2))/2
let idd_ma = -1000*i(vdd1)
let power_mw = -1000*v(vdd1)*(i(vdd1)+i(vdd2)+i(vref))
echo "cm_out = $&cm_out"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
set cmnormal = "$&cm_out"
set srcmin = 10
foreach node xctle1.srcp xctle1.srcn xctle2.srcp xctle2.srcn
  if v($node) < $srcmin
    let s = v($node)
    set srcmin = "$&s"
  end
end

* CALIBRATION
* ctle #1 is powered down, so ctle #2 sees both inputs at vdd.
alter vpd1 dc = $vhigh
op
let cm_cal = (v(outp2)+v(outn2))/2
let cm_shift_mv = 1000*(cm_cal-$cmnormal)
echo "cm_cal = $&cm_cal"
echo "cm_cal_shift_mv = $&cm_shift_mv"
foreach node xctle2.srcp xctle2.srcn
  if v($node) < $srcmin
    let s = v($node)
    set srcmin = "$&s"
  end
end
alter vpd1 dc = 0

* LINE COMMON MODE
foreach linecm 080 100
  let value = $linecm/100
  set value = "$&value"
  alter vlinecm dc = $value
  op
  foreach node xctle1.srcp xctle1.srcn xctle2.srcp xctle2.srcn
    if v($node) < $srcmin
      let s = v($node)
      set srcmin = "$&s"
    end
  end
  ac dec 50 5e5 2e10
  let response = db(v(outp1,outn1)/v(inp1,inn1))
  let g = response[0]
  echo "gain_db_cm$linecm = $&g"
end
alter vlinecm dc = $cmline
echo "tail_vds_min = $srcmin"

* DC TRANSFER
* ctle_dc.txt columns: differential input (V), ctle #1 differential output, ctle #2 differential output.
dc vline -0.3 0.3 0.005
wrdata ctle_dc.txt v(outp1,outn1) v(outp2,outn2)

* BOOST CODES
* Sweeps run at 50 points a decade from 0.5 MHz, so point 0 stands for DC and point 150 is 500 MHz.
* ctle_ac.txt columns: frequency (Hz), then for codes 0 to 7 in turn the real and imaginary parts of
* ctle #1 alone (outputs over inputs) and of the two stages (ctle #2 outputs over ctle #1 inputs).
set acvectors = ( )
set polemin = 1e3
set undecided = 0
foreach code 0 1 2 3 4 5 6 7
  let bit = $code - 2*floor($code/2)
  if bit > 0.5
    alter vboost0 dc = $vhigh
  else
    alter vboost0 dc = 0
  end
  let bit = floor($code/2) - 2*floor($code/4)
  if bit > 0.5
    alter vboost1 dc = $vhigh
  else
    alter vboost1 dc = 0
  end
  let bit = floor($code/4)
  if bit > 0.5
    alter vboost2 dc = $vhigh
  else
    alter vboost2 dc = 0
  end

  * samplers decided
  op
  foreach k 0 1 2
    if abs(v(q$k) - v(qb$k)) lt 0.9*$vhigh
      echo "error: sampler $k is not decided at code $code"
      set undecided = 1
    end
  end

  * transfer
  alter vline acmag = 1
  alter izout1 acmag = 0
  alter izout2 acmag = 0
  ac dec 50 5e5 2e10
  let stage = v(outp1,outn1)/v(inp1,inn1)
  let chain = v(outp2,outn2)/v(inp1,inn1)
  set acvectors = ( $acvectors {$curplot}.stage {$curplot}.chain )
  let response = db(stage)
  let peak = response[150]-response[0]
  echo "peak_db_$code = $&peak"
  if $code = 0
    let g = response[0]
    echo "gain_db = $&g"
  end

  * output poles
  * Each stage's output impedance with its own load is probed, and its -3 dB point is taken as the pole.
  alter vline acmag = 0
  foreach k 1 2
    alter izout1 acmag = 0
    alter izout2 acmag = 0
    alter izout$k acmag = 1
    ac dec 50 5e5 2e10
    let z = db(v(outp$k,outn$k))
    let target = z[0]-3
    let above = mean(z gt target)*length(z)
    if vecmin(z[0,above-1]) <= target
      echo "Error: output impedance of ctle #$k rises again past its -3 dB point at code $code"
    end
    let fa = real(frequency[above-1])
    let fb = real(frequency[above])
    let pole = fa*exp(ln(fb/fa)*(z[above-1]-target)/(z[above-1]-z[above]))/1e9
    if pole < $polemin
      set polemin = "$&pole"
    end
  end
end
if $undecided = 0
  echo "pole_ghz = $polemin"
end
wrdata ctle_ac.txt $acvectors
.endc
.end
