.subckt lane pad_p pad_n clk0 clk1 clk2 clk3 clk4 clk5 clk6 start boost0 boost1 boost2 pd ibias1
+ ibias2 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4
+ trim5_5 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 eye_p eye_n ck4 q0_0 q0_1 q0_2 q0_3 q1_0
+ q1_1 q1_2 q1_3 q2_0 q2_1 q2_2 q2_3 q3_0 q3_1 q3_2 q3_3 q4_0 q4_1 q4_2 q4_3 q5_0 q5_1 q5_2 q5_3
+ q6_0 q6_1 q6_2 q6_3 vdd_ctle vdd_samp vdd_demux vss

* FRONT END
xterm pad_p pad_n vss term
xctle1 pad_p pad_n mid_p mid_n boost0 boost1 boost2 pd ibias1 vdd_ctle vss ctle
xctle2 mid_p mid_n eye_p eye_n boost0 boost1 boost2 vss ibias2 vdd_ctle vss ctle

* ROUTES BETWEEN CELLS
xroute_pad pad_p pad_n vss route_pad
xroute_stages mid_p mid_n vss route_stages
xroute_fanout eye_p eye_n vss route_fanout

* SAMPLERS
xsampler0 eye_p eye_n clk0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 d0 db0 sck0 sckb0 vdd_samp vss sampler
xsampler1 eye_p eye_n clk1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 d1 db1 sck1 sckb1 vdd_samp vss sampler
xsampler2 eye_p eye_n clk2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 d2 db2 sck2 sckb2 vdd_samp vss sampler
xsampler3 eye_p eye_n clk3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 d3 db3 sck3 sckb3 vdd_samp vss sampler
xsampler4 eye_p eye_n clk4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 d4 db4 sck4 sckb4 vdd_samp vss sampler
xsampler5 eye_p eye_n clk5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 d5 db5 sck5 sckb5 vdd_samp vss sampler
xsampler6 eye_p eye_n clk6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 d6 db6 sck6 sckb6 vdd_samp vss sampler

* DEMULTIPLEXERS
* Start runs 0, 3, 6, 2, 5, 1, 4, 3/7 UI a hop; presets make every count equal phase 0's. A preset
* (preset1 preset0) is the Johnson state of the first count: 00, 01 and 11 for counts 0, 1 and 2.
xdemux0 d0 sck0 sckb0 vdd_demux start start0 vss vss q0_0 q0_1 q0_2 q0_3 ck4 vdd_demux vss demux
xdemux3 d3 sck3 sckb3 vss start0 start3 vss vss q3_0 q3_1 q3_2 q3_3 word_ck3 vdd_demux vss demux
xdemux6 d6 sck6 sckb6 vss start3 start6 vss vss q6_0 q6_1 q6_2 q6_3 word_ck6 vdd_demux vss demux
xdemux2 d2 sck2 sckb2 vss start6 start2 vdd_demux vss q2_0 q2_1 q2_2 q2_3 word_ck2 vdd_demux vss demux
xdemux5 d5 sck5 sckb5 vss start2 start5 vdd_demux vss q5_0 q5_1 q5_2 q5_3 word_ck5 vdd_demux vss demux
xdemux1 d1 sck1 sckb1 vss start5 start1 vdd_demux vdd_demux q1_0 q1_1 q1_2 q1_3 word_ck1 vdd_demux vss demux
xdemux4 d4 sck4 sckb4 vss start1 start4 vdd_demux vdd_demux q4_0 q4_1 q4_2 q4_3 word_ck4 vdd_demux vss demux

* LOADS
* Each word bit runs to the capture flip-flops of the logic; ck4 of phase 0 is the logic's clock.
xcq0_0 q0_0 vss cparasitic c=10f
xcq0_1 q0_1 vss cparasitic c=10f
xcq0_2 q0_2 vss cparasitic c=10f
xcq0_3 q0_3 vss cparasitic c=10f
xcq1_0 q1_0 vss cparasitic c=10f
xcq1_1 q1_1 vss cparasitic c=10f
xcq1_2 q1_2 vss cparasitic c=10f
xcq1_3 q1_3 vss cparasitic c=10f
xcq2_0 q2_0 vss cparasitic c=10f
xcq2_1 q2_1 vss cparasitic c=10f
xcq2_2 q2_2 vss cparasitic c=10f
xcq2_3 q2_3 vss cparasitic c=10f
xcq3_0 q3_0 vss cparasitic c=10f
xcq3_1 q3_1 vss cparasitic c=10f
xcq3_2 q3_2 vss cparasitic c=10f
xcq3_3 q3_3 vss cparasitic c=10f
xcq4_0 q4_0 vss cparasitic c=10f
xcq4_1 q4_1 vss cparasitic c=10f
xcq4_2 q4_2 vss cparasitic c=10f
xcq4_3 q4_3 vss cparasitic c=10f
xcq5_0 q5_0 vss cparasitic c=10f
xcq5_1 q5_1 vss cparasitic c=10f
xcq5_2 q5_2 vss cparasitic c=10f
xcq5_3 q5_3 vss cparasitic c=10f
xcq6_0 q6_0 vss cparasitic c=10f
xcq6_1 q6_1 vss cparasitic c=10f
xcq6_2 q6_2 vss cparasitic c=10f
xcq6_3 q6_3 vss cparasitic c=10f
xcck4 ck4 vss cparasitic c=60f    ; logic clock input 30 fF and its wire
.ends lane
