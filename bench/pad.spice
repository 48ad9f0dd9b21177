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

* SAMPLER LOAD
* Seven sampler inputs at 16 fF a side: the drawn sampler's input capacitance, 15.8 fF at ff in
* its own bench on the extracted layout (signoff/sampler.toml), the largest of the three corners.
xsamplerp outp2 0 cparasitic c=112f
xsamplern outn2 0 cparasitic c=112f

.control
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"

* WORST OVER BOOST CODES
* The boost code changes how much of the input pair's Cgs the pad sees, so every code is swept.
set worst = -1000
set worst500 = -1000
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
echo "return_loss_db = $worst"
echo "sdd11_500mhz_db = $worst500"
.endc
.end
