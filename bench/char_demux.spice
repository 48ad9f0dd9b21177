Cutos characterisation, demux delays and data setup on a sampler clock buffer
.include @header@
.include @netlist@

* SUPPLIES
vdds vdds 0 {vdd}
vddd vddd 0 {vdd}
vdrive vdrive 0 {vdd}

* BENCH CLOCK
@clock@

* SAMPLER
* The sampler only buffers the clock here. Its input is held 50 mV positive, so q stays high,
* and q carries the estimated demux input in place of the demux, which takes d from the driver.
vcm cm 0 dc @cm@
bsrcp srcp 0 v = v(cm) + 0.025
bsrcn srcn 0 v = v(cm) - 0.025
rsrcp srcp inp 300
rsrcn srcn inn 300
rtrim0 trim0 0 50
rtrim1 trim1 0 50
rtrim2 trim2 0 50
rtrim3 trim3 0 50
rtrim4 trim4 0 50
rtrim5 trim5 0 50
xsampler inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 sq sqb ck ckb vdds 0 sampler
xwsq sq 0 cparasitic c=3f

* DATA DRIVER
* An inverter about as strong as the sampler output stage, from a source with 50 ps edges.
vdata dsrc 0 pwl(
@data@
+ )
rdata dsrc din 50
xdrn dd din 0 0 sg13_lv_nmos w=0.8u l=0.13u
xdrp dd din vdrive vdrive sg13_lv_pmos w=1u l=0.13u

* PROBES
vmck ck ckd 0
vmckb ckb ckbd 0
vmd dd d 0

* DEMULTIPLEXER, PHASE 0
rstart vdrive start 50
xdemux d ckd ckbd vddd start start_out 0 0 q0 q1 q2 q3 ck4 vddd 0 demux

* LOADS
* Each word bit drives a logic input and its wire, ck4 the logic clock, start_out the next phase.
xlq0n lq0 q0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq0p lq0 q0 vdrive vdrive sg13_lv_pmos w=1u l=0.13u
xlq1n lq1 q1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq1p lq1 q1 vdrive vdrive sg13_lv_pmos w=1u l=0.13u
xlq2n lq2 q2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq2p lq2 q2 vdrive vdrive sg13_lv_pmos w=1u l=0.13u
xlq3n lq3 q3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq3p lq3 q3 vdrive vdrive sg13_lv_pmos w=1u l=0.13u
xwq0 q0 0 cparasitic c=10f
xwq1 q1 0 cparasitic c=10f
xwq2 q2 0 cparasitic c=10f
xwq3 q3 0 cparasitic c=10f
xwck4 ck4 0 cparasitic c=60f
xwstart start_out 0 cparasitic c=12f

* Every node gets 10 Gohm to ground, about 0.1 nA, so that the operating point settles the nodes
* that the demux flip-flops leave floating. Without it gmin and source stepping both failed at ss.
.options noopiter rshunt=1e10

.control
set filetype=binary
tran 5p @stop@ 0 20p
write char_demux.raw v(clk_src) v(ck) v(ckb) v(d) v(ck4) v(q0) v(q1) v(q2) v(q3) i(vmck) i(vmckb) i(vmd)
.endc
.end
