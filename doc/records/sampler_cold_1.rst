Crossed corner ss_cold, attempt 1: a larger varactor bank
=========================================================

At ss_cold (ss, 1.14 V, -40 C, wcs passives) the drawn sampler decides 5 mV in 394.1 ps and trims
37.98 mV on its smaller side, against the project's 300 ps (row sampler_decision) and 45 mV (row
sampler_trim_range). At the locked corners the drawn range is 47.5 mV or more, so the first attempt
grew the bank.

What: every varactor of both banks 25 % wider, with the switches, pull-ups and the rest of the
sampler unchanged.

========  ========  ========
Bit       Before    After
========  ========  ========
0         0.29 um   0.3625 um
1         0.7 um    0.875 um
2         1.4 um    1.75 um
3         2.68 um   3.35 um
4         5.24 um   6.55 um
========  ========  ========

Method: the drawn figures are estimates. In signoff's extraction of the committed layout each
changed finger was given its new width and a junction area scaled with it, and the wiring was left
as extracted. That netlist was set as the sampler's extracted netlist in a copy of the
configuration, next to a copy of the schematic changed alike. The wider fingers would make the
bank row taller and add a little wiring to dp and dn, which the estimate leaves out. Attempts 2
and 3 use the same method.

Figures (decision for 5 mV, trim range on the smaller side, largest step, code 0 offset after a
decision of 0, supply power):

==================  ==========  ==========  =========  ==========  ========
Run                 Decision    Range       Step       Offset      Power
==================  ==========  ==========  =========  ==========  ========
ss_cold, before     394.1 ps    37.98 mV    2.10 mV    6.13 mV     334 uW
ss_cold, drawn      395.0 ps    43.45 mV    2.60 mV    6.19 mV     340 uW
ss_cold, schematic  329.9 ps    79.77 mV    2.68 mV    1.94 mV     289 uW
ss_bcs, before      328.2 ps    50.61 mV    2.83 mV    1.00 mV     337 uW
ss_bcs, drawn       330.3 ps    56.78 mV    3.53 mV    1.06 mV     343 uW
tt, before          227.0 ps    56.52 mV    2.73 mV    -0.94 mV    379 uW
tt, drawn           228.6 ps    63.92 mV    3.44 mV    -0.88 mV    387 uW
ss, before          328.5 ps    47.54 mV    2.64 mV    1.44 mV     338 uW
ss, drawn           331.3 ps    53.46 mV    3.36 mV    1.56 mV     345 uW
ff, before          159.7 ps    69.85 mV    2.71 mV    -2.06 mV    427 uW
ff, drawn           160.8 ps    78.53 mV    3.27 mV    -1.94 mV    436 uW
==================  ==========  ==========  =========  ==========  ========

- 25 % more varactor gave 14 % more range at ss_cold (43.45 mV), still 1.6 mV short of 45 mV.
- The largest step passed 3 mV at tt, ss and ff and at ss_bcs. At ff even the step from code 0
  to 1 is 3.04 mV, so no reweighting of bits 3 and 4 can keep this bank inside the step row.
- The decision is measured at code 0, where every varactor is off, and moved by 1 to 3 ps.
- The schematic alone has range to spare (79.8 mV) but misses the decision at ss_cold by 30 ps.

Runs, from the project's root, on copies under ``build/sampler_cold/a1`` (``cutos.toml`` and
``crossed.toml`` point at the copied blocks and at the edited extracted netlist)::

    signoff sim build/sampler_cold/a1/crossed.toml sampler --corner ss_cold,ss_bcs -j 2 --out build/sampler_cold/runs/a1_crossed
    signoff sim build/sampler_cold/a1/crossed.toml sampler --corner ss_cold --schematic -j 1 --out build/sampler_cold/runs/a1_cold_sch
    signoff sim build/sampler_cold/a1/cutos.toml sampler --corner tt,ss,ff -j 2 --out build/sampler_cold/runs/a1_locked

The figures before the change come from the same commands on ``build/sampler_cold/base``, whose
configuration points at the layout built from the committed script.
