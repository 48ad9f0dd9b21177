Row sampler_decision, attempt 2: lighter dp, dn, lp and ln
==========================================================

What: the varactors became one finger a half of each bit in one mirrored row beside the core
(dp and dn wiring 17 to 9.7 fF); dp's and dn's bars cross over at the centre of the pair; each
latch output sits on the middle strip of its two-finger devices with one metal3 riser; lp crosses
to the other side's gates on metal2 and ln on metal4, so that they no longer run side by side
(their coupling 1.27 to 0.7 fF).

Figure: 330.0 ps at ss for 5 mV, extracted (limit 300 ps). On the way, removing only the 1.27 fF
between lp and ln from the extracted netlist had taken 42 ps off.

Run: signoff sim signoff/sampler.toml sampler --corner ss, on that layout.
