Row sampler_trim_step: bits 0 and 1 of the drawn bank
=====================================================

The sampler bench measures a step at the lowest code of every carry (codes 0 to 4 on each side,
and 7, 8, 15, 16 and 31). On the committed drawn sampler at ff the step from code 1 to 2 was
3.15 mV (3.06 mV on the negative side), over the 3 mV of row sampler_trim_step.
Bit 0's varactor (0.29 um) was 0.83 of a unit of 0.35 um and bit 1 two whole units, so bit 1
moved the trip by more than twice bit 0.

Bit 0 first had a whole unit. At ff its step from code 0 became 3.13 mV, because the first
varactor switched on moves the trip by more per unit than the later ones. Bit 0 of 0.32 um gave
2.91 mV at ff with 1 to 2 at 2.89 mV. The bank below takes a little off bit 1 as well, so that
those two steps both stay near 2.85 mV at ff.

What:

========  ========  ========  ============================
Bit       Before    After     Devices
========  ========  ========  ============================
0         0.29 um   0.31 um   xmvp0, xmvn0 (one finger)
1         0.7 um    0.68 um   xmvp1, xmvn1 (a finger a half)
2         1.4 um    1.4 um    xmvp2, xmvn2
3         2.68 um   2.68 um   xmvp3, xmvn3
4         5.24 um   5.24 um   xmvp4, xmvn4
========  ========  ========  ============================

The layout's bank table follows (rows z0, a1 and b1). The fingers keep their centres and grow
along the gate, so the row's wiring is unchanged.

Figures, extracted (decision for 5 mV, largest step over every code pair searched, trim range on
the smaller side after a decision, code 0 offset after a decision of 0, supply power):

==============  ==========  =========  ==========  ==========  ========
Run             Decision    Step       Range       Offset      Power
==============  ==========  =========  ==========  ==========  ========
tt, before      227.0 ps    2.73 mV    56.52 mV    -0.94 mV    379 uW
tt, after       227.0 ps    2.73 mV    56.58 mV    -0.94 mV    379 uW
ss, before      328.5 ps    2.64 mV    47.54 mV    1.44 mV     338 uW
ss, after       328.5 ps    2.70 mV    47.55 mV    1.44 mV     338 uW
ff, before      159.7 ps    3.15 mV    69.85 mV    -2.06 mV    427 uW
ff, after       159.7 ps    2.87 mV    69.87 mV    -2.06 mV    427 uW
==============  ==========  =========  ==========  ==========  ========

Steps at ff after the change, positive and negative codes:

==========  ==========  ==========
Codes       Positive    Negative
==========  ==========  ==========
0 to 1      2.82 mV     2.74 mV
1 to 2      2.87 mV     2.79 mV
2 to 3      2.71 mV     2.70 mV
3 to 4      2.58 mV     2.53 mV
7 to 8      2.68 mV     2.58 mV
15 to 16    2.63 mV     2.57 mV
==========  ==========  ==========

- The largest step at tt and ss is still 15 to 16 (2.73 and 2.70 mV), which bit 4 sets.
- Trim reversals are 0 at every corner. Input capacitance (15.4 fF at tt), area (875 um2) and
  the decision time do not move.
- DRC is clean in the kit's deck and LVS matches.

Runs::

    make layout
    signoff run signoff/sampler.toml
    signoff sim signoff/cutos.toml sampler --corner tt,ss -j 2 --out build/w/t1_031ts
    signoff sim signoff/cutos.toml sampler --corner ff -j 1 --out build/w/t1_031
