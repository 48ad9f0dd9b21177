Cutos characterisation, CTLE chain loaded by seven samplers
.include @header@
.include @netlist@
.include @root@/blocks/routes.spice

* SUPPLIES AND BIAS
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
iref1 vddc ibias1 100u
iref2 vddc ibias2 100u

* LINE
* A differential source behind 50 ohm a leg at the line common mode of 0.9 V.
vline diff 0 dc 0 ac 1
vlinecm cm 0 0.9
eline_p linep cm diff 0 0.5
eline_n linen cm diff 0 -0.5
rline_p linep pad_p 50
rline_n linen pad_n 50

* CONTROLS
vboost0 boostsrc0 0 dc 0
vboost1 boostsrc1 0 dc 0
vboost2 boostsrc2 0 dc 0
rboost0 boostsrc0 boost0 50
rboost1 boostsrc1 boost1 50
rboost2 boostsrc2 boost2 50
rpd pd 0 50

* FRONT END
xterm pad_p pad_n 0 term
xctle1 pad_p pad_n mid_p mid_n boost0 boost1 boost2 pd ibias1 vddc 0 ctle
xctle2 mid_p mid_n eye_p eye_n boost0 boost1 boost2 0 ibias2 vddc 0 ctle

* ROUTES BETWEEN CELLS
xroute_pad pad_p pad_n 0 route_pad
xroute_stages mid_p mid_n 0 route_stages
xroute_fanout eye_p eye_n 0 route_fanout

* SAMPLERS
* Three samplers sit decided with the clock high and four in reset, as the lane's seven phases load
* ctle #2 at any instant. Their q, ck and ckb carry the demux estimate of bench/sampler.spice, since
* nothing moves there.
rclk clk 0 50
rclkhigh clkhigh vdds 50
rtrim trim 0 50
@samplers@

* The direct Newton start never converges with the samplers in reset, so it is skipped, and 10 Gohm
* from every node to ground (about 0.1 nA) shortens gmin stepping on their floating nodes.
.options noopiter rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
let vsup = @vdd@
let total = 0

* BOOST CODES
foreach code 0 1 2 3 4 5 6 7
  let bit = $code - 2*floor($code/2)
  let level = vsup*bit
  alter vboost0 dc = $&level
  let bit = floor($code/2) - 2*floor($code/4)
  let level = vsup*bit
  alter vboost1 dc = $&level
  let bit = floor($code/4)
  let level = vsup*bit
  alter vboost2 dc = $&level

  ac dec @ac_points@ @ac_start@ @ac_stop@
  let vpad = v(pad_p) - v(pad_n)
  let vmid = v(mid_p) - v(mid_n)
  let veye = v(eye_p) - v(eye_n)
  wrdata char_ctle_ac_{$code}.txt vpad vmid veye
  destroy all

  * output noise at the lowest and highest codes
  if ($code = 0) or ($code = 7)
    noise v(eye_p, eye_n) vline dec 10 @noise_start@ @noise_stop@
    let total = onoise_total
    echo "noise_$code = $&total"
    destroy all
  end
end
.endc
.end
