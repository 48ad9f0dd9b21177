* Extraction covers the wiring inside each drawn cell only, so the routes between cells are
* estimates, kept here once for the lane and every bench that joins cells.

.subckt route_pad pad_p pad_n vss
xpad_p pad_p vss cparasitic c=15f ; pad to the termination and ctle #1, about 100 um of 4 um metal2
xpad_n pad_n vss cparasitic c=15f
.ends route_pad

.subckt route_stages mid_p mid_n vss
xmid_p mid_p vss cparasitic c=10f ; ctle #1 to ctle #2
xmid_n mid_n vss cparasitic c=10f
.ends route_stages

.subckt route_fanout eye_p eye_n vss
xeye_p eye_p vss cparasitic c=20f ; ctle #2 fanned out to seven samplers
xeye_n eye_n vss cparasitic c=20f
.ends route_fanout
