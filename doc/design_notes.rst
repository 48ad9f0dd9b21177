Design notes
============

Each entry is a design failure met while the first lane was built, with its cause and the fix.
Figures are from the schematic benches named in each entry.

Channel
-------

- At 1 ns of delay the skin inductance of a 14 dB trace was as large as its outer inductance, so
  the impedance swept from 85 to 35 ohm and the return loss was -8 dB at 100 MHz. We moved to a
  2 ns trace, which stays between 62 and 47 ohm.
- Skin and dielectric networks in every section cost 3.3 ms a time point for 128 sections. They
  now sit on every second section with four skin and three dielectric arms. Every fourth section
  made the loss non-monotonic above 8.9 GHz.
- The first pulse-response test missed the inverse FFT by 4 % of the peak because the pulse
  spectrum's centre left out half a ramp (31 ps). The spectrum is now centred on the trapezoid.

CTLE
----

- ctle #2's tails fell into triode at ss. ctle #1's output sat at 0.81 V and put ctle #2's sources
  at 0.22 V against a 0.30 V Vdsat of a 160/1.6 um tail, so the degeneration collapsed (gain up
  0.9 dB, peaking down 1.5 dB). The tails are now 580/0.8 um and the loads 270 ohm, which lifts
  ctle #2's input common mode by about 30 mV.
- ctle #1's pole fell with the boost code (2.0 GHz at ss) because a large Cs ties ctle #2's
  sources together and ctle #1 then sees its whole Cgs. Wider and shorter input devices made it
  worse through drain junction capacitance. A 50/0.3 um input pair (15 um2) with 270 ohm loads
  holds 2.3 GHz.
- The kit's tail current rises about 0.5 mA/V with drain voltage, so an exact 1:10 mirror gave
  2.07 mA at tt. The tails have 58 fingers against the diode's 6.
- The first peaking range missed 3 dB at code 0 at ff and reached only 6.6 dB at code 7 at tt.
  Rs is now 600 ohm with a fixed 0.9 pF and a 0.23 pF step. The cost is about -3.7 dB of DC gain
  a stage at tt.
- ``.meas`` inside a control block prints ``name = value`` lines that signoff reads as figures, so
  the ctle bench computes crossings with vector arithmetic instead.

Demultiplexer
-------------

- A 12-transistor flip-flop with always-on keepers left the Johnson counter stuck at 00, because
  the master keeper won against the write path through the enable mux. Clocked keepers (16
  transistors) make no write ratioed.
- The count-3 NOR that drives ten pass gates rose 280 ps after the edge at tt. Wider pull-ups
  raised the setup margin of the word load from 487 to 588 ps at tt.
- Each start hop at ss first took 1 + 3/7 UI, so six phases were out of step. Clock to start_out
  was 340 to 380 ps through a pass-gate mux and two buffers. start_in now reaches only the gate of
  the first start flip-flop, and start_out is an inverter fed from the slave nodes through a static
  select gate, which gives 208 ps at ss.
- The operating point brings the chain's start up high at power-up at every corner. The chain
  clears when phase 0's synchroniser samples start low and then restarts cleanly, and the
  ``demux_chain`` bench takes the last rise of start.

Logic
-----

- Idle detection, the 5-bit delay, the destuffer and the packer first ran as serial loops over up
  to 9 bits in one word clock, 126 generic gate levels deep. They were rewritten in parallel form
  and pipelined (three vote stages, four destuff stages, registered checker sums).
- After that rewrite the 4-bit sum of packer fill and bit count (7 + 9) wrapped to 0 and lost
  about 100 checked bits at -6000 ppm. The sums are 5 bits wide.
- Icarus 13 does not take ``inside`` and returned 1 for ``$isunknown`` of a 139-bit concatenation
  with no X in it. The expressions are written out and each output is tested alone.
- ``read_slang`` turns an incomplete ``always_comb`` into a logic loop, not a latch cell, so the
  synthesis check uses ``check -assert``.

Lane
----

- The kit's ``cparasitic`` is a subcircuit, so a wire load written as a capacitor (``c...``) stops
  ngspice with "unknown parameter". Wire loads are instances (``x...``).
- The plan's CPU estimate of about 1 s a UI is wrong by an order of magnitude. With about 2200
  transistors the lane costs 30 ms an iteration (about 14 us a PSP device) and took 167 time
  points a ns, about 23 s a UI. Solver options (gear or trapezoidal, KLU, bypass, looser reltol
  and trtol) changed it by less than 5 %. The seven PULSE clock sources put 28 breakpoints in
  every ns. Clocks made as the tanh of a sine keep the 50 ps 10-90 % edges without breakpoints
  and cut the time points by 45 %, to about 12 s a UI.
- The lane bench first counted every short word after the lock as an idle entry inside the
  burst. The replay holds the line after the last demultiplexer word, so the logic enters idle at
  the end of every run and flushes the bits still in its pipeline. The replay now prints where the
  words end, and only short words before that count as errors. Dropping the hold instead lost
  about 80 UI of simulated line at the end of every run.
- At ss and ff the first ck4 edges after power-up caught some demultiplexer outputs at mid-rail,
  because slave counters run before the start chain has passed, and the word reader stopped the
  bench. Outputs are now held to logic levels only from 12 UI after start is raised.
