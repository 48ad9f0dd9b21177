Drawn demultiplexer, attempt 3: two rows and stronger counter gates
====================================================================

What: two rows with their own pmos, gate and nmos channels and rails, joined on metal3 at the
right edge. Row 0 holds the d inverter, the shift register and the word latches; row 1 the hold
nor, the y counter, the load window between the two counter flip-flops whose masters it decodes,
the count 3 select, the xor, the x counter, the ck4 buffer and the start chain. Each long net runs
on one main track with a short bar and a metal3 riser for each group of strips; ck and ckb lie
side by side with an empty track on each side. The counter and its gates were widened against
their extracted loads, each change with its node's wiring beside the device:

========================  ==============================  ===============================
Device                    Was                             Now
========================  ==============================  ===============================
xcy                       wt 0.6, wmn 0.4, wmp 0.8,       wt 1.2, wmn 0.8, wmp 1.6,
                          wn 0.4, wp 0.8 um               wn 1, wp 2 um
xcx                       wt 0.6, wmn 0.6, wmp 1.2,       wt 1.2, wmn 0.8, wmp 1.6,
                          wn 1.2, wp 1.2 um               wn 1.2, wp 2.4 um
xc0b                      0.6 / 1.2 um                    1 / 2 um
xor, xhxc, xhyc           0.6 um                          1.6, 1.6, 1 um
load nand, load inverter  0.3 / 0.6, 0.4 / 0.8 um         0.6 / 1, 0.6 / 1.2 um
xs1, xs2 outputs          0.4 / 0.8, 0.3 / 0.6 um         0.6 / 1.2, 0.5 / 1 um
========================  ==============================  ===============================

Commits b90b9c9 and f90460a of branch ``demux-layout``; DRC clean, LVS match, the layout fault
caught. Area 71.1 x 33.1 um (2355 um2), wiring 380.7 fF: ck 41.5 fF, ckb 39.3 fF, c0 20.0 fF, c1
18.7 fF, started 33.4 fF; the shift register's a and s nodes 2.5 to 2.9 fF.

Runs (``signoff run signoff/demux.toml -j 2`` and ``signoff sim signoff/cutos.toml demux_chain
--corner C`` on b90b9c9). Bench ``demux``: pattern errors, word load setup and hold margin; bench
``demux_chain``: phases out of step.

=========  ==========================  ==============
Corner     demux                       demux_chain
=========  ==========================  ==============
tt, 1 GHz  14 errors, 86.3, 117.1 ps   2
tt, 2 ns   0, 555.3, 117.1 ps          0
ss, 1 GHz  40 errors, no count         7
ss, 2 ns   0, 377.2, 166.4 ps          0 (start_done high from the operating point)
ff, 1 GHz  0, 177.2, 77.9 ps           0
ff, 2 ns   0, 678.7, 77.9 ps           0
=========  ==========================  ==============

At tt on ideal clocks of 50 ps edges the counter of this extraction divides by 4, and in bench
``demux`` it counts with a ck4 duty of 47.8 %; the wrong bits come from the word latches. Their
input gate passes a one through its pmos only while loadb is low, loadb rises at the falling clock
edge and load falls 200 ps later, so the whole gate is on for about 250 ps, in which x reached
0.85 V, and the 2 um keeper then held x and q near mid-rail. The same netlist with the four input
gates and the load inverter at twice their width (edited in the extraction, not drawn) gave 4
errors at tt and no count at ss. At ss the counter does not count; the three pass gates in series
into the x master are the likely limit, which was not confirmed.

Result: not taken. Wiring fell by only 13 % from attempt 2, because most of it is metal2 length
and coupling between neighbouring tracks in the channels. A layout whose flip-flops and latches
are wired inside their own cells, or a counter and latch with static gates that tolerate the
drawn loads, is the next step.
