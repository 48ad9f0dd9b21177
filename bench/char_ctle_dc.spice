Cutos characterisation, CTLE DC transfer, common modes and the sampler input pair noise
.include @header@
.include @netlist@

* SUPPLIES AND BIAS
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
iref1 vddc ibias1 100u
iref2 vddc ibias2 100u
iref3 vddc ibias3 100u

* LINE
vline diff 0 dc 0
vlinecm cm 0 0.9
eline_p linep cm diff 0 0.5
eline_n linen cm diff 0 -0.5
rline_p linep pad_p 50
rline_n linen pad_n 50

* CHAIN
* The samplers and wires of the lane draw no DC current, so they are left out here.
xterm pad_p pad_n 0 term
xctle1 pad_p pad_n mid_p mid_n 0 0 0 0 ibias1 vddc 0 ctle
xctle2 mid_p mid_n eye_p eye_n 0 0 0 0 ibias2 vddc 0 ctle

* CTLE #2 ALONE
* A copy of ctle #2 driven at ctle #1's output common mode over the whole swing of ctle #1.
vstagecm stagecm 0 dc 0.9
vstage stagein 0 dc 0
estage_p stage_p stagecm stagein 0 0.5
estage_n stage_n stagecm stagein 0 -0.5
xctle2dc stage_p stage_n stageout_p stageout_n 0 0 0 0 ibias3 vddc 0 ctle

* SAMPLER INPUT PAIR
* The sampler's own input devices at the start of evaluation, sources at vss and drains held at
* vdd, with their differential drain current read through a transresistance of 1 kohm.
vpaircm paircm 0 dc 0.9
vpair pairin 0 dc 0 ac 1
epair_p pairg_p paircm pairin 0 0.5
epair_n pairg_n paircm pairin 0 -0.5
vpaird_p vdds paird_p 0
vpaird_n vdds paird_n 0
@pair@
hpair_p pairout_p 0 vpaird_p 1k
hpair_n pairout_n 0 vpaird_n 1k

.control
set wr_singlescale
set wr_vecnames
let vsup = @vdd@
let cm_eye = 0
let cm_mid = 0
let span = 0
let lowest = 0

* OPERATING POINT
op
let cm_eye = (v(eye_p) + v(eye_n))/2
let cm_mid = (v(mid_p) + v(mid_n))/2
echo "cm_eye = $&cm_eye"
echo "cm_mid = $&cm_mid"
alter vpaircm dc = $&cm_eye
alter vstagecm dc = $&cm_mid

* DC TRANSFER
* ctle #1 from the pads, and the copy of ctle #2 from its inputs.
dc vline -1.2 1.2 0.02
let vpad = v(pad_p) - v(pad_n)
let vmid = v(mid_p) - v(mid_n)
wrdata char_ctle_dc.txt vpad vmid
let span = 2*(vsup - cm_mid)
let lowest = -span
dc vstage $&lowest $&span 0.01
let vin = v(stage_p) - v(stage_n)
let vout = v(stageout_p) - v(stageout_n)
wrdata char_ctle2_dc.txt vin vout

* SAMPLER PAIR NOISE
noise v(pairout_p, pairout_n) vpair dec 10 @noise_start@ @noise_stop@
setplot previous
let pair_density = inoise_spectrum
wrdata char_pair_noise.txt pair_density
.endc
.end
