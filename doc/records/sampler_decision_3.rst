Row sampler_decision, attempt 3: more tail current, then sizing on the extracted netlist
======================================================================================

What: the tail grew from 10 to 14 um and the varactors were sized for the drawn dp. Then, on the
extracted netlist with the schematic changed to match: SR input inverters of 0.15 and 0.3 um
(from 0.3 and 0.5), SR drivers of 1.5 um (from 1), and reset devices of 0.6 um (from 0.8).

Figure: 328.5 ps at ss for 5 mV, extracted (limit 300 ps); the sizing tries gave 350.0, 329.3 and
344.9 ps.

Analysis: with every wiring capacitance of lp, ln, lpb and lnb removed from the extracted netlist
the decision is 271.8 ps, so the latch outputs' 3.8 fF of wiring a side (1.25 fF of it to reach
the SR latch above the vdd rail) costs 56 ps. The schematic decides in 264.4 ps, inside the
plan's 300 ps, which the plan sets for the schematic; it gives the drawn sampler 350 ps, which the
locked row decision_time holds (328.5 ps at ss).

Runs: signoff run signoff/sampler.toml; signoff sim signoff/sampler.toml sampler --corner ss on
the extracted netlist with those changes (set as the cell's extracted netlist, with the schematic
changed alike).
