Crossed corner ss_cold, attempt 2: tail, latch, SR latch and clock buffer
=========================================================================

The second attempt went after the decision time. In cycle 1 of the bench at ss_cold (extracted,
committed layout) dp and dn reach 0.05 V 120 ps after ck. lp and ln then sag together to about
0.6 V and split slowly, by 0.1 V at 194 ps and 0.5 V at 318 ps, and q crosses half supply at
394 ps. At ss the same points fall at 112, 176, 252 and 320 ps. At 1 uA/um the lv nmos and pmos
thresholds are 0.52 and 0.54 V at ss and -40 C, so at 1.14 V the latch keeps 80 mV above the sum
of both thresholds (330 mV at ss, 370 mV at tt). Regeneration from 0.1 to 0.5 V therefore takes
124 ps at ss_cold against 76 ps at ss.

Single changes on the extracted netlist at ss_cold each gained 9 ps or less:

==========================  ==========
Change                      Decision
==========================  ==========
none                        394.1 ps
tail 1.5x                   390.0 ps
ck driver and its input     389.4 ps
latch nmos 1.5x             385.5 ps
latch nmos 2x               396.3 ps
latch nmos 3x               462.3 ps
latch pmos 1.5x             398.6 ps
input pair 1.3x             390.0 ps
SR latch drivers 1.5x       395.3 ps
lp and ln reset 0.6x        442.7 ps
lp and ln reset 1.5x        387.6 ps
==========================  ==========

Together they gain more than their sum, because the drawn wiring of lp, ln, lpb and lnb stays
while the devices that drive it grow. Beyond the set below, the SR latch at twice its width gave
345.8 ps and the tail at 28 um 347.9 ps.

What: every width below 1.5 times its committed value, with the finger counts kept. The input
pair, keepers, dp and dn resets and varactors are unchanged.

=======================================  ==================  ====================
Devices                                  Before              After
=======================================  ==================  ====================
xmtail                                   14 um               21 um
xmc1n, xmc1p (clock input inverter)      3, 6 um             4.5, 9 um
xmc2n, xmc2p (ck driver)                 6, 12 um            9, 18 um
xmtgn, xmtgp (transmission gate)         1.5, 3 um           2.25, 4.5 um
xmc3n, xmc3p (ckb driver)                5, 10 um            7.5, 15 um
xmln1, xmln2, xmlp1, xmlp2 (latch)       2 um                3 um
xmrl1, xmrl2 (lp and ln reset)           0.8 um              1.2 um
SR input inverters (nmos, pmos)          0.3, 0.5 um         0.45, 0.75 um
xmqu, xmbu, xmqd, xmbd (SR drivers)      1, 1, 0.8, 0.8 um   1.5, 1.5, 1.2, 1.2 um
=======================================  ==================  ====================

The whole clock buffer was scaled, so the ckb branch keeps its skew to ck (13.8 ps at ss_cold,
17.1 ps at ss, against 14.4 and 18.0 ps before).

Figures, drawn (estimate, method as in attempt 1) unless marked:

==================  ==========  ==========  =========  ==========  ========
Run                 Decision    Range       Step       Offset      Power
==================  ==========  ==========  =========  ==========  ========
ss_cold             350.0 ps    38.22 mV    2.15 mV    3.13 mV     399 uW
ss_cold, schematic  317.4 ps    70.33 mV    2.22 mV    1.31 mV     354 uW
ss_bcs              279.5 ps    51.66 mV    2.87 mV    0.06 mV     405 uW
tt                  195.8 ps    57.67 mV    2.70 mV    -0.69 mV    455 uW
ss                  282.3 ps    48.25 mV    2.72 mV    0.44 mV     406 uW
ff                  138.1 ps    70.76 mV    2.64 mV    -1.50 mV    515 uW
==================  ==========  ==========  =========  ==========  ========

- At ss_cold the decision falls from 394.1 to 350.0 ps, exactly the drawn budget and 50 ps over
  the project's 300 ps. The schematic with the same sizes still takes 317.4 ps.
- The estimate holds the wiring at its drawn value, although larger devices need longer strips.
  With every wiring capacitance on tail, dp, dn, lp, ln, lpb, lnb, q, qb and the clock nets raised
  by 20 %, the timing part of the bench deck gives 365.9 ps at ss_cold and 295.8 ps at ss.
- At the locked ss the decision falls from 328.5 to 282.3 ps, under the project's 300 ps. Only a
  drawn version can confirm this.
- Power rises by 20 % at every corner. Seven samplers add about 0.5 pJ a bit at tt to the lane's
  8.22 pJ (row 28 pJ). Input capacitance and kickback stay within 0.1 fF and 0.6 mV.
- The trim range does not move (38.22 mV at ss_cold). The threshold's dependence on the previous
  decision at ss_cold falls from 11.5 to 5.1 mV, which halves the code 0 offset there.

Runs, from the project's root, on copies under ``build/sampler_cold/a2``::

    signoff sim build/sampler_cold/a2/crossed.toml sampler --corner ss_cold,ss_bcs -j 2 --out build/sampler_cold/runs/a2_crossed
    signoff sim build/sampler_cold/a2/crossed.toml sampler --corner ss_cold --schematic -j 1 --out build/sampler_cold/runs/a2_cold_sch
    signoff sim build/sampler_cold/a2/cutos.toml sampler --corner tt,ss,ff -j 2 --out build/sampler_cold/runs/a2_locked

The single changes and the wiring allowance ran the bench deck that signoff wrote for ss_cold and ss,
cut after its timing run, on the edited netlists (``build/sampler_cold/quick``).
