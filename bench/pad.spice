Differential return loss at the pad, termination with the first CTLE

.param linecm=0.9

* LINE PORTS
* Each leg is driven from 50 ohm, so the differential reference is 100 ohm and SDD11 = 2 v(pad_p,pad_n) - 1.
vport_p linep 0 dc {linecm} ac 0.5
vport_n linen 0 dc {linecm} ac 0.5 180
rport_p linep pad_p 50
rport_n linen pad_n 50

* PAD AND ESD
cpad_p pad_p 0 200f
cpad_n pad_n 0 200f

* TERMINATION
xterm pad_p pad_n 0 term

* CTLE CHAIN
vdd vdd 0 {vdd}
iref1 vdd ibias1 100u
iref2 vdd ibias2 100u
vboost0 boost0 0 0
vboost1 boost1 0 0
vboost2 boost2 0 0
xctle1 pad_p pad_n outp1 outn1 boost0 boost1 boost2 0 ibias1 vdd 0 ctle
xctle2 outp1 outn1 outp2 outn2 boost0 boost1 boost2 0 ibias2 vdd 0 ctle

* ROUTES BETWEEN CELLS
.include $ROOT/blocks/routes.spice
xroute_pad pad_p pad_n 0 route_pad
xroute_stages outp1 outn1 0 route_stages
xroute_fanout outp2 outn2 0 route_fanout

* SAMPLER LOAD
* The seven drawn samplers load ctle #2 as in the ctle bench: three decided with the clock high
* and four in reset, each q, ck and ckb loaded by its demultiplexer's input.
xsampler0 outp2 outn2 vdd 0 0 0 0 0 0 q0 qb0 ck0 ckb0 vdd 0 sampler
xsampler1 outp2 outn2 vdd 0 0 0 0 0 0 q1 qb1 ck1 ckb1 vdd 0 sampler
xsampler2 outp2 outn2 vdd 0 0 0 0 0 0 q2 qb2 ck2 ckb2 vdd 0 sampler
xsampler3 outp2 outn2 0 0 0 0 0 0 0 q3 qb3 ck3 ckb3 vdd 0 sampler
xsampler4 outp2 outn2 0 0 0 0 0 0 0 q4 qb4 ck4 ckb4 vdd 0 sampler
xsampler5 outp2 outn2 0 0 0 0 0 0 0 q5 qb5 ck5 ckb5 vdd 0 sampler
xsampler6 outp2 outn2 0 0 0 0 0 0 0 q6 qb6 ck6 ckb6 vdd 0 sampler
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
vln0 xsampler0.ln vdd 0
vlp1 xsampler1.lp vdd 0
vln1 xsampler1.ln 0 0
vlp2 xsampler2.lp 0 0
vln2 xsampler2.ln vdd 0

.control
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"

* WORST OVER BOOST CODES
* The boost code changes how much of the input pair's Cgs the pad sees, so every code is swept.
set worst = -1000
set worst500 = -1000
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
  op
  foreach k 0 1 2
    if abs(v(q$k) - v(qb$k)) lt 0.9*$vhigh
      echo "error: sampler $k is not decided at code $code"
      set undecided = 1
    end
  end
  ac lin 500 1e6 5e8
  let sdd11 = db(2*v(pad_p,pad_n)-1)
  let high = vecmax(sdd11)
  let last = sdd11[length(sdd11)-1]
  if high > $worst
    set worst = "$&high"
  end
  if last > $worst500
    set worst500 = "$&last"
  end
end
if $undecided = 0
  echo "return_loss_db = $worst"
  echo "sdd11_500mhz_db = $worst500"
end
.endc
.end
