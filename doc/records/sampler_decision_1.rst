Row sampler_decision, attempt 1: the first drawn sampler
========================================================

What: the first layout that passed DRC and LVS. Unit varactors of 0.15 um (62 fingers a side) in
four rows beside the core, the input pair's dp, tail and dn bars stacked one above the other, each
latch output on two strips with two metal3 risers, the cross-coupling of lp and ln on metal3
lines side by side.

Figure: 371.2 ps at ss for 5 mV, extracted (limit 300 ps). dp and dn carried 17 fF of wiring each,
lp and ln 4.3 fF. Trim range 25.5 mV with two reversals, code 0 offset 4.3 mV.

Run: signoff sim signoff/sampler.toml sampler --corner ss, on that layout.
