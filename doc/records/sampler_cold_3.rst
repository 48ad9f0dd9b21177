Crossed corner ss_cold, attempt 3: attempt 2 with the largest bank the step allows
==================================================================================

Attempt 1 showed that the step from code 0 to 1 at ff sets the bank's size, and attempt 2 that
sizing leaves the trim range where it was. The third attempt keeps attempt 2's sizing and grows the
bank until that step at ff reaches 3 mV. Bits 3 and 4 were shortened further, so that their carries
at ss_bcs (2.87 mV from 15 to 16 in attempt 2) stay under the row as well.

What: attempt 2's devices, and the varactors below (units of 0.425 um, half of bit 1).

========  ========  ========  ==========================
Bit       Before    After     After, in units
========  ========  ========  ==========================
0         0.29 um   0.355 um  0.84
1         0.7 um    0.85 um   2
2         1.4 um    1.71 um   4
3         2.68 um   3.2 um    7.53 (6 % short of 8)
4         5.24 um   6.2 um    14.59 (9 % short of 16)
========  ========  ========  ==========================

Figures, drawn (estimate, method as in attempt 1) unless marked:

==================  ==========  ==========  =========  ==========  ========
Run                 Decision    Range       Step       Offset      Power
==================  ==========  ==========  =========  ==========  ========
ss_cold             350.6 ps    42.70 mV    2.27 mV    3.19 mV     404 uW
ss_cold, schematic  318.4 ps    77.63 mV    2.63 mV    1.38 mV     360 uW
ss_bcs              280.9 ps    56.70 mV    2.85 mV    0.06 mV     409 uW
tt                  196.9 ps    63.65 mV    2.69 mV    -0.69 mV    461 uW
ss                  284.2 ps    52.98 mV    2.76 mV    0.44 mV     410 uW
ff                  138.8 ps    77.70 mV    2.92 mV    -1.44 mV    521 uW
==================  ==========  ==========  =========  ==========  ========

Every step that the bench searches stays under 3 mV, the largest being 0 to 1 at ff (2.92 mV).
The range at ss_cold is 42.70 mV, 2.3 mV short of the row, and the decision there is 350.6 ps.

The bench searches only the steps 0 to 1, 7 to 8 and 15 to 16 of each sign. With the search list's
negative codes replaced by codes +2 to +6, the bench deck at ff found steps of 3.44 mV (1 to 2) and
3.35 mV (5 to 6) in this bank, and 3.14 and 3.05 mV in the committed one. Bit 1 moves the trip by
more than twice bit 0, which is 0.83 of a unit, so the attempt fails the step row at ff after all.

Runs, from the project's root, on copies under ``build/sampler_cold/a3``::

    signoff sim build/sampler_cold/a3/crossed.toml sampler --corner ss_cold,ss_bcs -j 2 --out build/sampler_cold/runs/a3_crossed
    signoff sim build/sampler_cold/a3/crossed.toml sampler --corner ss_cold --schematic -j 1 --out build/sampler_cold/runs/a3_cold_sch
    signoff sim build/sampler_cold/a3/cutos.toml sampler --corner tt,ss,ff -j 2 --out build/sampler_cold/runs/a3_locked

The searches over more codes ran the bench deck that signoff wrote for ff, with its search list
changed, on the committed and the edited extracted netlists (``build/sampler_cold/quick``).

Analysis
--------

Both ss_cold rows are out of reach for this sampler.

Trim range. A capacitive trim on dp and dn moves the trip point roughly in proportion to the
input pair's overdrive, which is the input common mode less the nmos threshold. The common mode
comes from the bench's replica of a ctle output leg, and the threshold is taken at 1 uA/um. The
committed sampler's range follows that overdrive within 7 % at every corner run:

========  ===========  =========  ===========  ==========  ===============
Corner    Common mode  Threshold  Overdrive    Range       Range per volt
========  ===========  =========  ===========  ==========  ===============
ss_cold   0.846 V      0.520 V    0.326 V      37.98 mV    117 mV/V
ss        0.839 V      0.399 V    0.440 V      47.54 mV    108 mV/V
ss_bcs    0.892 V      0.399 V    0.493 V      50.61 mV    103 mV/V
tt        0.930 V      0.412 V    0.518 V      56.52 mV    109 mV/V
ff        1.018 V      0.399 V    0.619 V      69.85 mV    113 mV/V
========  ===========  =========  ===========  ==========  ===============

Any bank therefore trims about twice as much at ff as at ss_cold (1.84 times on the range after a
decision, 1.94 times from code 0 to 31 on single decisions). The trip point also bends over as dp
and dn carry more varactor. At ff bit 0 moves the trip by 2.65 mV from code 0 and by 2.30, 2.16 and
2.01 mV from codes 14, 22 and 30 (committed bank, codes +14 to +30 added to the search list), so the
slope at code 0 is 1.32 times the slope at code 31. Even with binary weights that track this curve
exactly, every step at ff within 3 mV allows about 31 x 3 mV x (1 + 1/1.32)/2, or 82 mV, from code
0 to 31 at ff, and so about 41 mV at ss_cold. A larger bank bends the curve further. With five
magnitude bits and the 3 mV step row, 45 mV at ss_cold is out of reach, and the committed bank
already passes 3 mV at ff on steps that the bench does not search.

The row would close with a sixth magnitude bit. A bank about 40 % larger than the committed one
(attempt 1 extrapolated) split into 63 codes gives about 46 mV at ss_cold with steps near 2.2 mV at
ff. At the locked corners that costs 2 to 5 ps of decision time for the extra off varactors
(attempt 1 measured 1 to 3 ps for a quarter more), a seventh trim line for each sampler (a trim bus
of 49 bits in place of 42), one more step in offset_cal's search, and a redrawn bank row. The
ranges at tt, ss and ff would grow and the steps would fall by about a quarter.

Decision. The latch regenerates slowly at ss_cold because 1.14 V leaves only 80 mV above the sum of
the nmos and pmos thresholds there, against 330 mV at ss. The best sizing tried leaves 317.4 ps on
the schematic, which has no wiring at all. On the extracted netlist latch nmos of two and three
times the committed width were slower than 1.5 times, and twice the SR latch or the tail on top of
attempt 2 gained only 2 to 4 ps. Sizing does not reach the project's 300 ps at ss_cold. The drawn
estimate of 350.0 to 350.6 ps meets the drawn budget of 350 ps with no margin, and 20 % more wiring
on the core nets would put it at 366 ps. A decision in 300 ps at ss_cold needs more headroom in the
latch, from a higher supply for the sampler or a latch of another kind, and neither was tried.

At the locked corners the sizing of attempts 2 and 3 costs 20 % more power (about 0.5 pJ a bit
for the lane at tt) and brings the decision at ss to 282 to 284 ps on the estimate, 296 ps with
20 % more wiring. That is under the project's 300 ps at ss, which the records of the row
sampler_decision hold out of reach, and it is worth a drawn version.
