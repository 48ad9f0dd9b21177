Row sampler_decision, attempt 4: the sizing of the cold-corner attempt drawn
============================================================================

The second cold-corner attempt (Crossed corner ss_cold, attempt 2) estimated 282.3 ps at ss for
widths 1.5 times the committed ones in the tail, clock buffer, latch, lp and ln reset and SR
latch, on the extracted netlist with its wiring unchanged. This attempt draws that sizing. Before
it, the drawn sampler with its trim bank as changed for row sampler_trim_step decided in
328.5 ps at ss.

Choice of devices
-----------------

Before drawing, each group was left out in turn from the full set, by editing the committed
extracted netlist and running the timing part of the bench deck at ss:

==================================  ==========
Set                                 Decision
==================================  ==========
none                                328.5 ps
every group 1.5x                    283.6 ps
without the latch pmos              283.7 ps
without the clock buffer            287.6 ps
without the tail                    291.6 ps
without the SR input inverters      295.6 ps
without the SR drivers              292.9 ps
without the lp and ln reset         300.5 ps
without the latch nmos              303.0 ps
==================================  ==========

The latch pmos gained nothing and stay at 2 um. Every other group was drawn. A first drawn
version without the clock buffer decided in 294.1 ps at ss, but there the heavier tail gate
slowed ck, so that ck fell 22.9 ps after ckb rose, against 18.0 ps before. Scaling only part of
the buffer (the ck driver, or the ck driver and its input inverter) on the extracted netlist
either left that overlap as it was or moved one of its edges by 10 to 20 ps, so the whole buffer
was scaled, as in the estimate.

What
----

=======================================  ==================  ====================
Devices                                  Before              After
=======================================  ==================  ====================
xmtail                                   14 um, 14 fingers   21 um, 20 fingers
xmc1n, xmc1p (clock input inverter)      3, 6 um             4.5, 9 um
xmc2n, xmc2p (ck driver)                 6, 12 um            9, 18 um
xmtgn, xmtgp (transmission gate)         1.5, 3 um           2.25, 4.5 um
xmc3n, xmc3p (ckb driver)                5, 10 um            7.5, 15 um
xmln1, xmln2 (latch nmos)                2 um                3 um
xmrl1, xmrl2 (lp and ln reset)           0.8 um              1.2 um
SR input inverters (nmos, pmos)          0.3, 0.5 um         0.45, 0.75 um
xmqu, xmbu, xmqd, xmbd (SR drivers)      1, 1, 0.8, 0.8 um   1.5, 1.5, 1.2, 1.2 um
=======================================  ==================  ====================

The floorplan keeps its order and its mirror about the axis. The layout changes are:

- The tail has twenty fingers of 1.05 um, because fourteen of 1.5 um would not fit under the
  pair. It now reaches under the pair's end dummies, so their vss tie drops on metal3
  over the tail's gate bar instead of on metal1.
- The latch nmos grow 0.5 um downwards over the input lines. The pair's two inner inn units join
  the outer ones over the gates, so that no inn riser stands under the latch.
- The lp and ln reset devices and the dp and dn reset devices have their gates 0.2 um lower, so
  that 1.2 um clears the taps of the vdd rail above.
- The SR latch rows move up by 0.35 um and the top vss rail by 0.75 um.
- The clock buffer's fingers are 1.5 um. Its gate lines sit 0.5 um under the trim switches', and
  the bottom vdd rail and the clk line move 0.95 um down, the trim bus 1.05 um.

The cell grows from 874.9 to 948.0 um2. DRC is clean in the kit's deck and LVS matches.

Figures
-------

Extracted, before and after (decision for 5 mV, largest trim step, trim range on the smaller
side, code 0 offset after a decision of 0, supply power, input capacitance):

==============  ==========  =========  ==========  ==========  ========  ========
Run             Decision    Step       Range       Offset      Power     Input
==============  ==========  =========  ==========  ==========  ========  ========
tt, before      227.0 ps    2.73 mV    56.58 mV    -0.94 mV    379 uW    15.4 fF
tt, after       201.9 ps    2.72 mV    57.41 mV    -0.75 mV    464 uW    15.5 fF
ss, before      328.5 ps    2.70 mV    47.55 mV    1.44 mV     338 uW    14.8 fF
ss, after       290.1 ps    2.66 mV    47.77 mV    0.56 mV     414 uW    15.0 fF
ff, before      159.7 ps    2.87 mV    69.87 mV    -2.06 mV    427 uW    15.8 fF
ff, after       142.2 ps    2.84 mV    69.76 mV    -1.75 mV    525 uW    16.0 fF
==============  ==========  =========  ==========  ==========  ========  ========

- The decision at ss is 290.1 ps, under the project's 300 ps by 9.9 ps. The drawn version is
  6.4 ps slower than the estimate, because tail, lp, ln, q, qb and the clock nets carry more
  wiring (lp 4.2 fF against 3.8, ck 16.3 against 13.6).
- The schematic with the same sizes decides in 247.9 ps at ss.
- Trim reversals are 0 at every corner.
- ck falls 18.1 ps after ckb rises at ss (18.0 before), 14.0 ps at tt and 10.1 ps at ff.
  Kickback stays at 10.7 to 11.4 mV.
- Power rises by 22 to 23 %. Seven samplers add about 0.6 pJ a bit at tt to the lane's energy.
- The worst trimmed offset of 20 mismatch samples (row sampler_offset_trimmed, 10 mV) is 6.82,
  4.01 and 6.95 mV at tt, ss and ff, against 5.20, 4.55 and 7.37 mV before.

Runs, from the project's root::

    make layout
    signoff run signoff/sampler.toml
    signoff sim signoff/cutos.toml sampler --corner tt,ss,ff -j 1 --out build/w/t2_rows
    signoff sim signoff/cutos.toml sampler --corner ss --schematic -j 1 --out build/w/t2_sch_ss
    signoff sim signoff/cutos.toml offset --corner ss -j 1 --out build/w/offset_ss
    signoff sim signoff/cutos.toml offset --corner tt,ff -j 2 --out build/w/offset_ttff

The figures before come from the same commands on the previous commit.

The trials that chose the devices ran the bench deck that signoff wrote for ss, cut after its
timing run, on edited copies of the extracted netlist.
