Cutos characterisation, sampler trip points, sampling instant and decision times
.include @header@
.include @netlist@

.param qstart=0

* SUPPLY AND CLOCK
vdds vdds 0 {vdd}
@clock@

* INPUT
* Each leg is the common mode of ctle #2 and half of a differential input, behind the 300 ohm
* output resistance of ctle #2. The input is a preset for the first clock cycle, which leaves
* the previous decision and the state of a running clock, then a DC level and a step, which the
* searches alter.
vcm cm 0 dc @cm@
vpreset preset 0 pulse(0 0 @preset_end@ 50p 50p 10n 20n)
vlevel level 0 dc 0
vstep step 0 pulse(0 0 1n 10p 10p 10n 20n)
bsrcp srcp 0 v = v(cm) + (v(preset) + v(level) + v(step))/2
bsrcn srcn 0 v = v(cm) - (v(preset) + v(level) + v(step))/2
rsrcp srcp inp 300
rsrcn srcn inn 300

* TRIM
vtrim0 trimsrc0 0 dc 0
vtrim1 trimsrc1 0 dc 0
vtrim2 trimsrc2 0 dc 0
vtrim3 trimsrc3 0 dc 0
vtrim4 trimsrc4 0 dc 0
vtrim5 trimsrc5 0 dc 0
rtrim0 trimsrc0 trim0 50
rtrim1 trimsrc1 trim1 50
rtrim2 trimsrc2 trim2 50
rtrim3 trimsrc3 trim3 50
rtrim4 trimsrc4 trim4 50
rtrim5 trimsrc5 trim5 50

* SAMPLER AND DEMUX LOAD
* The demux inputs are capacitors of the charge that the demux deck drew at this corner, because a
* demux in every trial would cost most of the budget in operating points.
xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb ck ckb vdds 0 sampler
cdemuxd q 0 @c_d@
cdemuxck ck 0 @c_ck@
cdemuxckb ckb 0 @c_ckb@

* q and qb start from the preset decision, as the operating point would leave them mid-rail.
.ic v(q)={qstart} v(qb)={vdd-qstart}

* The direct Newton start never converges on the sampler, so it is skipped.
.options noopiter

.control
let vsup = @vdd@
let vh = vsup/2
let tfirst = @first_edge@
let ttrial = tfirst + 1n
let tread = ttrial + 0.7n
let tstop = ttrial + 0.72n
let unsettled = 0
let wrong = 0
let trip = 0
let pre = 0
let center = 0
let center_after_one = 0
let x = 0
let lo = 0
let hi = 0
let j = 0
let k = 0

* TRIP POINTS
* Bisection on the DC level at each trim code after each previous decision. The decision is read
* from q and qb after the clock has fallen, as the SR latch holds it for the demux.
compose words values @trip_words@
compose previous values @trip_previous@
compose steps values @trip_steps@
compose lows values @trip_lows@
compose highs values @trip_highs@
let trips = vector(length(words))
while k < length(words)
  let word = words[k]
  let negative = floor(word/32)
  let level0 = vsup*(word - 2*floor(word/2))
  let level1 = vsup*(floor(word/2) - 2*floor(word/4))
  let level2 = vsup*(floor(word/4) - 2*floor(word/8))
  let level3 = vsup*(floor(word/8) - 2*floor(word/16))
  let level4 = vsup*(floor(word/16) - 2*floor(word/32))
  let level5 = vsup*negative
  let pre = (2*previous[k] - 1)*@preset_v@
  if previous[k] > 0.5
    alterparam qstart = @vdd@
  else
    alterparam qstart = 0
  end
  reset
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  alter vtrim5 dc = $&level5
  alter @vpreset[pulse] = [ $&pre 0 @preset_end@ 50p 50p 10n 20n ]
  let lo = lows[k]
  let hi = highs[k]
  let j = 0
  while j < steps[k]
    let x = (lo + hi)/2
    alter vlevel dc = $&x
    tran 5p $&tstop 0 20p
    let qdiff = v(q) - v(qb)
    meas tran decision find qdiff at=$&tread
    if abs(decision) < 0.5*vsup
      let unsettled = unsettled + 1
    end
    if decision > 0
      let hi = x
    else
      let lo = x
    end
    destroy all
    let j = j + 1
  end
  let trip = (lo + hi)/2
  let trips[k] = trip
  echo "trip_$&k = $&trip"
  let k = k + 1
end
let center = trips[@zero_index@]
let center_after_one = trips[@zero_one_index@]
alterparam qstart = 0
reset

* SAMPLING INSTANT
* Bisection on the time of a 10 ps step of @step_v@ V about the code 0 trip point in the trial
* cycle, whose low level also sets the previous decision. A step before the instant decides 1.
* The first trial also gives the step's delay to the input pins.
let vlow = center - @step_v@/2
let vhigh = center + @step_v@/2
alter vlevel dc = 0
let lo = ttrial + @step_lo@
let hi = ttrial + @step_hi@
let j = 0
let pin_delay = 0
let source_time = 0
let ck_time = 0
while j < @step_steps@
  if j = 0
    let x = lo
  else
    let x = (lo + hi)/2
  end
  alter @vstep[pulse] = [ $&vlow $&vhigh $&x 10p 10p 10n 20n ]
  tran 5p $&tstop 0 10p
  let qdiff = v(q) - v(qb)
  let vin = v(inp) - v(inn)
  meas tran decision find qdiff at=$&tread
  meas tran tsource when v(clk_src)=$&vh rise=2
  meas tran tck when v(ck)=$&vh rise=2
  let source_time = tsource
  let ck_time = tck
  if j = 0
    let tfrom = x - 50p
    meas tran tpin when vin=$&center rise=1 from=$&tfrom
    let pin_delay = tpin - x
    if decision < 0
      let wrong = wrong + 1
    end
  else
    if abs(decision) < 0.5*vsup
      let unsettled = unsettled + 1
    end
    if decision > 0
      let lo = x
    else
      let hi = x
    end
  end
  destroy all
  let j = j + 1
end
let instant = (lo + hi)/2 + pin_delay
echo "step_lo = $&lo"
echo "step_hi = $&hi"
echo "pin_delay = $&pin_delay"
echo "source_edge = $&source_time"
echo "ck_edge = $&ck_time"
echo "sample_instant = $&instant"
alter @vstep[pulse] = [ 0 0 1n 10p 10p 10n 20n ]

* DECISION TIMES
* Clock rising at the ck port to q at half supply in the trial cycle, at each level above the
* code 0 trip point after a 0 and below it after a 1.
compose sizes values @decision_levels@
let k = 0
while k < length(sizes)
  foreach side 1 -1
    if $side > 0
      alterparam qstart = 0
    else
      alterparam qstart = @vdd@
    end
    reset
    let pre = -$side*@preset_v@
    alter @vpreset[pulse] = [ $&pre 0 @preset_end@ 50p 50p 10n 20n ]
    if $side > 0
      let x = center + sizes[k]
    else
      let x = center_after_one - sizes[k]
    end
    alter vlevel dc = $&x
    tran 5p $&tstop 0 10p
    let tfrom = ttrial - 0.3n
    meas tran tck when v(ck)=$&vh rise=1 from=$&tfrom
    if $side > 0
      meas tran tq when v(q)=$&vh rise=1 from=$&tfrom
    else
      meas tran tq when v(q)=$&vh fall=1 from=$&tfrom
    end
    let delay = tq - tck
    if $side > 0
      echo "decision_up_$&k = $&delay"
    else
      echo "decision_down_$&k = $&delay"
    end
    destroy all
  end
  let k = k + 1
end
echo "unsettled = $&unsettled"
echo "wrong = $&wrong"
.endc
.end
