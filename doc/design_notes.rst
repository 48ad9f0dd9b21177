Design notes
============

Each entry is a design failure met while the lane was built, with its cause and the fix. Figures are
from the schematic benches or the model runs named in each entry.

Channel
-------

- At 1 ns of delay the skin inductance of a 14 dB trace was as large as its outer inductance, so
  the impedance swept from 85 to 35 ohm and the return loss was -8 dB at 100 MHz. The trace is now
  2 ns long, and its impedance stays between 62 and 47 ohm.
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
- The crossed corners put the peaking of code 7 at 9.24 dB at ss and -40 C and at 9.66 dB with fast
  transistors and worst-case passives (limit 9 dB a stage), with 0.23, 0.46 and 0.92 pF across in the
  boost bank. The bank is now 0.13, 0.27 and 0.54 pF across, which gives 8.79 dB at the worst
  crossing (ctle bench on the schematic, ``bench/crossed.toml``). The model budget then gives a
  230 mV eye at code 6 at tt, against 245 mV before. ``model/budget.py`` takes the lowest code within
  1 % of the best eye, because code 7 gained 0.2 mV for more crossing jitter.

Demultiplexer
-------------

These notes cover the demultiplexers before the redesign for the drawing, which has its own
section below.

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
- The static demultiplexer of 254 transistors, seven times over, was most of the lane's devices;
  the first transistor lane cost 12.4, 8.9 and 13.3 CPU s a UI at tt, ss and ff, and the CI run
  that held it took 71 minutes wall and 316 CPU minutes. The demultiplexer is now 150
  transistors: dynamic flip-flops of 8 transistors in the shift register, a binary counter with
  clocked master keepers, and latches of 6 transistors for the word. With it and the sampler of 63
  transistors the lane costs 4.49, 2.62 and 5.83 CPU s a UI at tt, ss and ff (bench ``lane``,
  schematic, two runs of 160 UI a corner), and ``.ci/run`` in a clean clone took 20 minutes 53 s
  wall and 100.5 CPU minutes.
- The counter and the start chain of dynamic flip-flops have no stable DC state, and the lane's
  operating point failed on their floating nodes. Weak keepers (0.15 um wide, 0.5 to 1 um long) on
  the counter's and the start chain's storage nodes make them bistable.
- The first dynamic version took the word from the register as it stood before the load edge, with
  the oldest bit in a master latch of its own. That master opens when ck falls, about 70 ps after
  it, while the load window closed 170 ps after ck fell, so q0 took the next bit and moved 53 ps
  after the window closed (``demux`` bench at tt: word setup margin -53 ps, -51 to -112 ps at the
  three corners). The word latches now read the four register bits held after the load edge, which
  have settled before the window opens and hold until the next rising edge, and the master and the
  second kind of latch are gone. Word setup margin 299, 237 and 350 ps and latch hold 388, 338 and
  431 ps at tt, ss and ff (``demux`` bench, schematic). The word now holds the bit taken at the load
  edge, one UI later than before; the model's demultiplexer and the characterisation's word reader
  follow it.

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
- The first offset_cal ran on the rising edge of ck4 and fed word-clock flip-flops. Icarus lets a
  word-clock flip-flop see a ck4 flip-flop's new value on the shared edge, where silicon sees the old
  one. The search now runs on the word clock from the captured samples.
- Acquire first ended on the destuffer's idle flag, which the hold keeps high until the first decoded
  0, so every calibration gave an acquire of one word clock and a false visit to idle. Only a rising
  idle now ends acquire early.
- With the hold taken from the registered state, a word or a count showed in two word clocks of
  calibration. The hold is now decoded from the next state.
- The logic bench saw 4 backward wraps beside 127 forward ones at +6000 ppm, with no bit error. Edges
  that straddle two positions split their count between them, and at the 6/0 boundary the pick
  wrapped forward and straight back. A move across the boundary now needs two more edges at the new
  peak than at the old one, and a crossing out of an empty window (the pick finding a new burst) is
  not counted. The bench then counted 124 forward and no backward wraps, and the model stayed
  error-free at ±6000 and ±10000 ppm (10\ :sup:`6` bits each at tt).
- When the demultiplexer's word moved one UI later (see Demultiplexer), the logic bench's +6000 ppm
  case counted one backward wrap at the first burst after idle (``logic`` bench: 1 failure). The
  first window of the burst held too few edges to move the pick across the boundary, so the move
  came one window later, out of a window that was no longer empty, and was counted. A crossing is
  now counted only after three windows in a row that held edges; the bench then counted 124
  forward and no backward wraps at +6000 ppm and the planted fault ``vote_drops_last_ui`` was still
  caught.
- With calibration turned off straight after reset (control 0x05) on a line idling high, the logic
  flagged a one-bit word 0x00, a 0 never sent, about 11 word clocks after the release, in acquire
  (logic bench on commit 5923cff, cases ``no_cal_high_p6000`` and ``no_cal_high_m6000``: one word
  each, ``words_before_burst_no_calibration`` = 2, 8 failed checks; the line idling low gave none).
  The hold ended with the start state while the data path, five word clocks deep, still held
  samples taken in it: the reset's zeros and, in the model, the zeros of the six demultiplexers
  that start had not reached yet. The NRZI decoder took its reference level from those zeros, so
  the line's first 1 decoded as a toggle, woke the destuffer, and six 1s later the bit was flushed
  as a short word at idle entry. After a calibration the hold outlasts those samples by hundreds of
  word clocks. A first repair marked each pair of samples filled once both demultiplexer words had
  been taken since reset and started the decoder's reference at the first filled bit: it cleared
  the case in Icarus with every demux_q bit at 1, but the model still gave both words, because
  there the zeros came from the unstarted demultiplexers. The data path's hold now ends six word
  clocks after the sequencer's (``cutos_rx``), when the words let through and the bit they are
  decoded against were all sampled after it. The logic bench then gave 0 words and no failed check,
  and every other figure of the bench was unchanged, the rate change's first word still with 2
  wrong bits; 40 further runs of the case outside the bench (line high and low, -10000 to
  +10000 ppm, the write at word clock 1 to 3, release at 9 to 16 ns, quiet lead of 300 to 800 UI)
  gave no word before the burst and no wrong bit in it. The model bench at tt (``signoff sim``
  ``model model_half``) kept the wake at 12 word clocks and no error at +-6000 and +-10000 ppm.

Logic flow
----------

The logic goes through the kit's stock OpenROAD flow with ``flow/run.sh`` (``flow/config.mk``,
``flow/constraint.sdc``); bench ``flow`` runs it and reads the timing back at the slow and the fast
corner, each in a session with only that corner's library, on the flow's own extracted parasitics.

- With the generated word clock on the divider's output, the tree builder skipped the word clock:
  its net also drove the port buffer of ``word_clock``, a buffer of the tree builder's own list
  (CTS-0105). Nothing buffered the 800 clock pins and setup missed by 17.9 ns. The tree's buffers
  are now buf_8 and buf_16 only.
- A divider with its clock taken from an inverter after the register (the register holding the
  complement) crashed the tree builder, which clones clock inverters before it starts. Synthesis
  also folded that inverter into the register when the complement reset to 1. The divider's output
  now passes an AND gate with the synchronised reset (``cutos_rx``), which changes no cycle, and the
  generated clock sits on the gate's output.
- OpenSTA then traced the word clock's latency through the gate's reset input, 3.4 ns through the
  reset buffers and hold delays, and the flow chased removal misses of 3.4 ns. The reset input of
  the gate is disabled for timing.
- The release of the synchronised reset had a removal check against a word-clock edge on the same
  ck4 edge. That edge never comes, as the word clock is held low in reset and first rises one ck4
  period after the release, but the flow repaired it with delay cells on the reset tree until the
  recovery check failed at the slow corner. The removal check against the word clock is a false
  path; the recovery check and the divider's own removal check stand.
- The trim, boost, ctle_pd and start outputs were bounded at 4 ns from the word clock's ideal edge,
  of which the tree took 2.6 ns at the slow corner (-0.06 ns). They settle over a calibration step of
  6 ck4 cycles, and the bound now counts from the launching register's clock pin.
- With 100 um between the tree's buffers, ck4's root drove 16 branches against the
  library's fanout limit of 8. At 50 um the tree has a buffer at every level.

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
- With the dynamic demultiplexers the lane's operating point failed (every node NaN, "timestep too
  small"), because their storage nodes have no DC path. A 10 Gohm shunt on every node
  (``rshunt=1e10``) lets it converge and draws 0.12 nA a node.
- The first lane run on the model's TX delay compared 270 bits at tt without error but saw no
  wrap. The model put its wrap at UI 81, so at the pick's first acquisition (about UI 15) the data
  phase sat 0.07 UI before the 6/0 boundary, and the transistors, whose path is 35 ps longer than
  the model's, acquired on the other side of it. The two runs then put the model's wrap at UI 95 and
  UI 125 (each within 18 UI), so that one of them keeps clear of the boundary at acquisition and
  still wraps inside the checked bits whichever way the model errs by a few tens of ps.
- With the drawn sampler in all seven phases the transistors wrapped 20 to 30 UI before the
  model's pick: at tt both runs wrapped at word clock 9 and 10, before the lock at 11, so the lane
  counted no wrap (signoff sim signoff/cutos.toml lane --corner tt). The aims are now UI 115 and
  UI 140.

Sampler
-------

- A current trim of long devices (L of 1.2 to 1.5 um) on dp and dn, as first planned, moved the trip
  by about 1.5 mV for 31 units at tt, and at L = 1.2 um the wrong way, because the channel
  capacitance of the devices outweighed their current. Versions with a shared steering node left a
  46 mV gap of the wrong sign between codes -0 and +0.
- Varactors on lp and ln gave a step that followed the CTLE common mode by about 80 % between 0.84
  and 1.02 V, and a ratio of 1.7 between ff and ss. The same capacitance on dp and dn moves about
  25 %, so the binary varactor bank sits on dp (positive codes) and dn (negative codes). A shared
  bank with sign switches left a ±75 mV gap at code 0.
- The 120-transistor sampler spent most of its devices on the trim decode. One NMOS pass from its
  side's rail and one PMOS pull-up a control node bring it to 63 transistors.
- A 0.3 um dp and dn reset left the last decision on those nodes, which moved the threshold by
  -8 mV at tt and -19 mV at ss, and made 5 mV decisions look 60 ps faster than they were. A full
  2.4 um PMOS reset leaves about 1 mV of trim range to the previous decision at ss.
- Clock buffers of four and six devices left 36 to 60 ps between ck and ckb, a race in the
  demultiplexer's flip-flops. The ckb branch now passes an always-on transmission gate where the
  ck branch has an inverter (skew 6 to 8 ps).
- In the sampler bench ``>`` and ``<`` inside ``let`` and ``while`` are file redirections in
  ngspice's control language, so every decision read as 1. The decks use ``gt`` and ``lt``.

Drawn sampler
-------------

The sampler with its clock buffer is drawn by ``layout/sampler.tcl``. Each entry names the run
that showed it; "extracted" means signoff's capacitance-only extraction of the drawn sampler
(``signoff run signoff/sampler.toml`` or ``signoff sim signoff/sampler.toml sampler``).

- DRC failures met in Magic's own rules before the kit's deck, each fixed in the script: metal1
  landings of vias too close to the generator's gate contacts (0.16 to 0.175 um against 0.18),
  metal2 and metal3 pieces between two vias below the minimum area (0.144 um2) until the middle
  metal of every stack got a square of its own, metal3 risers 0.2 um apart, notches where a
  landing stood proud of a gate bar of its own net, a diffusion 0.09 um from its neighbour, and
  the n-well missing around the vdd rails' taps. The kit's KLayout deck has found nothing since
  the first clean run in Magic; its density rules are not run on this block.
- LVS failures met, each fixed: q shorted to qb where the two drains' metal3 risers of the SR
  latch stood in one column; inp shorted to tail through a dummy's gate tie that reached the next
  finger's gate contact; clkd shorted to clk where a via's metal2 square touched the transmission
  gate's drain bar; the second inverter's pmos drains left off ck because the metal2 riser missed
  the nmos bar; one of each latch output's two strips left unjoined; the dn bar stopping short of
  its extension to the reset device. Each showed as an unmatched net in ``signoff extract``.
- Magic gives a device whose source and drain are one net the whole diffusion area of that net,
  and the kit's model computes its own area for every device given none, so such nodes carry
  their junctions twice in the extracted netlist. The pair's end dummies (all terminals on tail)
  put 4.8 um2 of extra junction on tail, and the first varactor bank's dummy (all terminals on dp)
  6.8 um2 on dp. The pair's dummies now hold their gate and outer strip on vss, so they are off
  devices between tail and vss and are in the schematic, and the bank has no dummy.
- The first drawn sampler decided in 371 ps at ss with a trim range of 25 mV, two reversals and a
  code 0 offset of 4 mV (extracted). dp and dn carried 17 fF of wiring each against the 1 fF
  estimate, 6.5 fF of it to the 62 unit varactors' control nodes, and the trim range
  with the junctions counted once was 39 mV. The varactors are now one finger a half of each bit
  (one for bit 0), in a single mirrored row beside the core: dp fell to 9.7 fF.
- With one finger a half, bits 3 and 4 moved the trip by more per unit than bits 0 to 2: at ff the
  7 to 8 step was 2.95 mV and the 15 to 16 step 2.87 mV against a mean of 2.4 mV a unit, and
  widening every bit by 3 % took the 15 to 16 step to 3.7 mV, over the 3 mV row. Bits 3 and 4 are
  now 4 % and 6 % short of 8 and 16 units, and the steps searched then (0 to 1, 7 to 8 and 15 to
  16) were 2.71 mV or less at ff, with the range at ss 47.5 mV (extracted, signoff sim
  signoff/sampler.toml sampler --corner tt,ss,ff).
- That search missed the carries into bits 1 and 2. Searched on more codes at a crossed corner,
  the step from 1 to 2 was 3.15 mV at ff, because bit 0 was 0.83 of a unit and the first unit on
  moves the trip furthest. The sampler bench now measures a step at the lowest code of every carry
  (codes 0 to 4, 7, 8, 15 and 16 a side), and bits 0 and 1 are 0.31 and 0.68 um: every step is
  2.87 mV or less at ff (the bank's record, ``doc/records/sampler_bank_1.rst``).
- dn's bar ran at the bottom of the pair, next to the tail's clock, and dp's at the top, next to
  the input lines: ck coupled 0.77 fF into dn against 0.40 into dp, a code 0 offset of -4.1 mV at
  ss, and the 5 mV decision test failed on the slow side. The two bars cross over at the centre of
  the pair: offset +1.4 mV at ss and the ck coupling 0.46 and 0.50 fF.
- The latch outputs carry 3.8 fF of wiring a side, 1.25 fF of it to the SR latch's inputs above
  the vdd rail. Removing every wiring capacitance of lp, ln, lpb and lnb from the extracted
  netlist gives 272 ps at ss against 328.5 ps with it, so they cost 56 ps; the outputs' first
  coupling of 1.27 fF to each other cost 42 ps until they crossed on two metal levels (0.7 fF).
  Sizing tries on the extracted netlist at ss did not help: SR input inverters of 0.15 and 0.3 um
  350 ps, SR drivers of 1.5 um 329 ps, reset devices of 0.6 um 345 ps.
- The decision at ss was 328.5 ps extracted and 264.3 ps on the schematic (signoff sim
  signoff/cutos.toml sampler --corner ss --schematic), over the project's 300 ps for the drawn
  sampler, and three attempts on single groups of devices failed (records sampler_decision_1 to
  _3). Single groups gain little because the drawn wiring of lp, ln and the SR latch stays while
  the device that drives it grows; together they gain more than their sum. At the crossed corner
  ss_cold every group at 1.5 times its width was tried on the extraction first, and then drawn
  (record sampler_decision_4): the tail at 21 um in twenty fingers, the whole clock buffer, the
  latch nmos, the lp and ln reset and the SR latch. The decision at ss is 290.1 ps extracted
  (247.9 ps on the schematic), with 22 % more power and 948 um2 in place of 875 um2. The latch
  pmos at 1.5 times gained nothing and stay at 2 um, and the clock buffer was scaled whole because
  the heavier tail gate otherwise moved ck's fall against ckb's rise by 5 ps.
- The sampler bench's trim search window of ±90 mV did not bracket the schematic's codes ±31 once
  the varactors were sized for the drawn sampler's heavier dp. The window is ±150 mV.

Drawn termination and CTLE
--------------------------

The termination is drawn by ``layout/term.tcl`` and the CTLE, one layout for both stages, by
``layout/ctle.tcl``. Each is signed off in its own configuration (``signoff/term.toml`` with the
drawn ctle and samplers as its load, ``signoff/ctle.toml`` with the seven drawn samplers on ctle
#2), and ``signoff/cutos.toml`` simulates both extracted in every bench and both lanes. The routes
between cells are estimated in ``blocks/lane.spice`` and in the benches that join cells: 15 fF a
side from the pad to the termination and ctle #1, 10 fF a side from ctle #1 to ctle #2, and the
20 fF fan-out wire from ctle #2 to the seven samplers.

- Magic writes no EXTBlock (111/0) for rppd, and the kit's LVS deck finds an rppd only under it,
  so the first extraction of the termination held the capacitor alone and lost pad_p and pad_n
  from its ports. Each rppd's own cell now carries its outline (the poly grown by 0.18 um) as a
  ``MASKHINTS_EXTBLOCK`` property. A first hint taken from the cell's pSD came out 5 nm wide,
  because Magic makes pSD only when it writes the GDS, and a hint set on the CTLE's top cell was
  written only for its first rectangle.
- The termination's metal2 carries the line current at 4 um or more, twice the kit's 2 mA/um at
  105 C for the 125 C corner, and each head has 58 contacts and 47 vias. With the generator's
  vias left out, its metal1 covered only the contacts and the via rows failed V1.c and V1.c1 (188
  each), so each head has a metal1 row of its own. Bar contacts (``bar 1``) failed CntB.h1, so
  the resistors use square ones.
- DRC failures met on the CTLE, each fixed in the script: two tail rows' metal2 stubs to the bias
  trunk 0.16 um apart (M2.b), now one shared stub; xrref's EXTBlock within 0.31 um of the tap
  rail's pSD (EXTB.c), moved up 0.5 um; the diode's gate-drain landing 0.2 um from the rail's
  metal2 (M2.b), the rail narrowed.
- The Metal5 bottom plates of the b2 and b1 boost caps, 28.0 and 20.2 um wide, stood 0.25 um
  apart over a run of 20.2 um, against the kit's Mn.f (0.6 um beside a line wider than 10 um over
  a run of more than 10 um). The kit's KLayout deck, as the sign-off runs it, gave no marker: it
  measures each metal against its own wide part with shielding on, and the wide part's copy of
  the first plate shields the gap (KLayout's ``separation_check`` on two such plates gives no
  pair with shielding and two without). The b2 caps sit 0.45 um higher, 0.7 um from the b1
  plates, with b2's plate via moved up with them. A separation check of each wide shape against
  the other shapes of its layer (M1.e, M1.f, Mn.e and Mn.f on Metal1 to Metal5), written for this
  and run once with KLayout's Python module on the GDS of all four drawn blocks, found no other
  space below its rule; it is not part of CI.
- LVS failures met on the CTLE, each fixed: the output bars' extensions to the neutralisation caps
  and the srcn bar's extension started short of their bars, leaving the loads, the drains and the
  pair's sources off their ports; xrref's heads left off refs and vss after it moved; the
  switch-node resistors reached vss only through the taps because the vss trunks had no via to
  the rail's metal2.
- The pair has 8 fingers in place of 10 (the same W/L), so that units of two make an exact common
  centroid, and the boost switches have 5 fingers, so that each switch node gets three strips.
  The end fingers of the pair and of each tail row are drawn as off dummies and stand in the
  schematic. Both of the pair's end dummies sit on srcp, and cdeg's bottom plate lies on srcn,
  whose wiring is 107 fF against 93 fF on srcp. Neither moves the DC offset, and the ctle and
  offset benches run on this extraction.
- The output bars were first 2.8 fF apart from each other; 1.3 um between them and the loads
  0.6 um higher took the coupling to 1.7 fF and the ss pole from 2.09 to 2.10 GHz (``signoff sim
  signoff/ctle.toml ctle --corner ss``). The outputs carry 10.9 and 11.2 fF of wiring. With the
  route to ctle #2, ctle #1 is the worst stage at ss.
- The CTLE fault (load resistors at half their length) patched only the schematic, and the
  benches now simulate the extraction, which keeps the drawn loads. It now draws the loads
  at half length in ``layout/ctle.tcl`` as well and rebuilds the layout; on the patched copy the
  extraction holds 5.06 um loads and bench ``model`` at tt gives an eye of 63 mV
  (``signoff sim signoff/cutos.toml model --corner tt``).

Drawn demultiplexer
-------------------

This section is the previous demultiplexer, of a binary counter and word latches, which the next
section replaces. It was drawn by ``layout/demux.tcl`` on branch ``demux-layout``, with its own
configuration ``signoff/demux.toml``, the demux's layout key in ``signoff/cutos.toml``, and the
lane's route estimates from each sampler to its demultiplexer (2 fF on each of q, ck and ckb) and
along the start chain (12 fF a hop). The drawing is DRC clean, matches LVS and its layout fault (a
start keeper's gate drawn on the wrong net) is caught, but its extraction does not carry the words
at 1 GHz at tt and ss. It is therefore not on the main line, where the lane and every bench still
simulate the demultiplexer's schematic with its wire estimates, and ``signoff/pending`` holds it
(row ``demux_drawn``). The three attempts are recorded in ``doc/records/demux_drawn_1.rst`` to
``_3.rst``.

- The schematic's wire estimates were 1 to 2 fF a node and 8 fF on each clock. Drawn on shared
  channel tracks, the nodes carry 10 to 35 fF and the clocks 30 to 43 fF, because each net runs the
  length of its group on a metal2 track beside other switching nets and under the risers of the
  rest. Two rows in place of one took only 13 % off the wiring.
- The counter was sized for the estimates. With the drawn loads c0 changed 510 ps after the edge,
  the y master's input arrived 80 ps before the master shut, and the counter divided by 8. Shorter
  counter paths and wider counter gates mended it at tt and ff, not at ss.
- The word latches then lost bits at tt. The latch's input gate passes a one through its pmos only
  while loadb is low, and loadb rises at the falling clock edge while load falls 200 ps later, so
  the whole gate is on for about 250 ps, in which a 0.3 um gate left x at 0.85 V. The 2 um keeper
  then holds x and q near mid-rail for nanoseconds.
- ``signoff extract`` gives one flat netlist with no ``demux_ff``, which bench ``demux`` uses for
  its four timing flip-flops. On the branch the flip-flop has its own file, which
  ``blocks/demux.spice`` and the bench include.
- Bench ``demux`` printed setup and hold margins of 0 ps when no word was loaded, which met the
  0 ps rows. It now forces its margins to fail when a word is missing.
- DRC and LVS failures met, each fixed in the script: supply strips left off vdd and vss because
  the drawing loop skipped nets without a route entry (81 devices); the schematic's ideal wire
  loads, which LVS refuses; M1.b on the 0.5 and 2 um gates, whose generated gate contact ends
  0.145 um from the strips' metal1, now placed without it and given one square contact on a poly
  stub; gate lines of ck and ckb 0.07 um apart in one column, now the nmos shifted 0.6 um where
  its gate differs from the pmos's; port labels that Magic moved onto via layers; vdd shorted to
  vss where metal1 rail joins crossed the other row's rail, now joined on metal3; M2.d on 0.3 um
  rail-join pads, now 0.4 um; M3.b between a rail join and a signal riser.

Demultiplexer redesigned for its drawing
----------------------------------------

The drawn demultiplexer of the previous section failed because its schematic had been sized for
45 fF of wire estimates. We designed its successor the other way round. ``layout/demux.tcl`` draws
each kind of cell once, by one procedure (flip-flop, select, inverter, nor2, nand2, aoi21), and
places 30 cells in three rows with every net between cells drawn as a path on its own metal2 track
and metal3 riser. ``make demux-placement`` extracts that placement (capacitance only) and prints
every net's capacitance with its largest couplings, and the wire loads at the end of
``blocks/demux.spice`` are taken from it net by net, each comment naming the extracted figure.

.. figure:: layout_demux.png

   The demultiplexer's placement (``layout/demux.tcl``, rendered by ``layout/plot_layout.py``):
   the shift register and three word flip-flops in the bottom row, the selects, inverters and
   decodes in the middle row, and the last word flip-flop, the counter and the start chain in the
   top row.

- Every flip-flop is a master-slave pair of transmission gates and inverters (8 transistors), and
  every select a pair of transmission gates (4). The clocks never stop, the word and the
  synchroniser feed their own output back through their select while they are not loaded, and the
  held counter reloads its preset on every edge, so no node holds longer than half a UI and no write
  fights a keeper.
- The divide-by-4 is a Johnson counter of two flip-flops. The flip-flop that stores j1 inverted
  drives ck4, the loop's one inversion is an inverter on j0, and hold selects the preset at the
  input of each flip-flop. The presets (preset1 preset0) are the Johnson states of counts 0, 1 and
  2 (00, 01, 11), so the lane and bench ``demux_chain`` tie both presets high for phases 1 and 4,
  and the model decodes the state back to a count.
- The word is loaded on the edge on which ck4 rises, from the bit taken at that edge and the three
  before it. en, a NOR of ck4 and j0, is high through count 3 and picks the new word at the word
  flip-flops' selects. q is one inverter after the word flip-flops, so q changes after ck4 at every
  phase (bench ``demux``, rows ``demux_q_early`` and ``demux_q_late``).
- The block has 150 transistors, as before.

Placement against the old estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The final placement is 40.245 by 23.7 um and carries 180.01 fF of wiring (``make
demux-placement`` on the committed script, extracted layout). Each figure below is a net's whole
capacitance to the rails and to other nets. The old estimates are those of the 254- and
150-transistor schematics signed off before, for the net of the same role.

.. list-table::
   :header-rows: 1

   * - Net
     - Old estimate (fF)
     - Placement (fF)
     - Largest coupling (fF)
   * - ck
     - 8
     - 22.49
     - ckb 5.66
   * - ckb
     - 8
     - 24.65
     - ck 5.66
   * - en (old load)
     - 2
     - 13.10
     - enb 3.02
   * - enb (old loadb)
     - 2
     - 12.54
     - en 3.02
   * - d
     - 2
     - 1.03
     - ck 0.16
   * - dn
     - 1
     - 6.61
     - sr1 1.97
   * - sr0, sr1, sr2
     - 2 each
     - 8.68, 7.67, 7.56
     - sr2 1.96, dn 1.97, q0 2.41
   * - j0, ck4 (old c0, c1)
     - 2 each
     - 4.51, 5.80
     - ck 0.52, master 0.92
   * - hold, holdb
     - 2 each
     - 6.01, 4.83
     - each other 1.78
   * - started, synced
     - 2, 1
     - 6.84, 2.43
     - syi 0.60, syi 0.46
   * - start_out
     - 1
     - 2.53
     - oy 0.87
   * - q0 to q3
     - none
     - 9.03, 1.03, 3.66, 6.54
     - sr2 2.41, w1 0.28, q3 1.42, q0 2.28

Inside a flip-flop of default size the master node carries 1.25 to 1.28 fF, the master inverter's
output 0.86 to 0.91 fF and the slave node 1.14 to 1.18 fF. The slave nodes that leave their cell
carry more: j0_s 5.76, ck4_s 5.28, started_s 3.17 and synced_s 2.82 fF.

- The first placement put ck and ckb side by side on adjacent levels along both flip-flop rows:
  28.54 and 27.52 fF, 12.47 fF of it between them. Leaving the level between the two clock lines
  empty brought the coupling to 5.66 fF and each clock to 22 to 25 fF.
- The wiring is over the plan's 150 fF by 30 fF, and each clock input takes about 48 fF at tt
  (the characterisation's charge per edge, wire, gates and the ck to ckb coupling together)
  against the plan's 25 fF. The sampler's skew and decision rows, which judge the clock load, are
  met with it (bench ``sampler`` in ``signoff/sampler.toml``, schematic load: skew 14.4 ps of 25 and
  decision 290.8 ps of 300 at ss). The offset, ctle and pad benches, which stand the
  demultiplexer in as its input capacitance, now take 3, 49 and 48 fF on q, ck and ckb in place
  of 3, 19 and 20 fF.

Failures met
~~~~~~~~~~~~

- enb came first from an inverter on en. At ss the two select lines then moved apart in time,
  both gates of every select were half on together, and the word loaded late. enb is now a NAND of the counter's slave nodes, decoded in parallel
  with en from the same state, so both lines move together.
- The first en NOR was written with its two nmos in series. Both now go to vss.
- The characterisation's setup sweep read the bit taken at the load edge with the shifted bits,
  and the captured and missed bits overlapped. Kept apart, that bit still told nothing: it reaches
  its word flip-flop through the select, which held the previous word's newest bit, and because d
  toggles at every edge of the sweep that bit is always the same. In the first CI run of the
  redesign (commit 3c5fe17) the lane and the model at ss stopped on it ("rising d is captured
  282.4 ps before ck but missed 322.7 ps before it"). The sweep now reads only the shifted bits,
  which the first shift flip-flop takes, and bench ``demux`` times the path through the select.
  The first word, loaded through an enable decoded from the counter's power-up state, is not
  read, q3's moves are checked but not timed, and two reads of one offset within 2 ps may differ
  at the setup time itself.
- A swept bit taken inside the flip-flop's aperture leaves its word bit mid-rail for a whole word,
  because a dynamic master has no feedback to resolve it. The characterisation stopped on it at ss
  in the lane. Such a bit now counts as missed and its word is not timed, while a held bit at
  mid-rail still stops the run. The characterisation at ss then gives a setup of 222.5 ps and
  clock to q of 347.5 to 402.7 ps (the CI run's deck at ss read again).
- With the shunt of 10 Gohm that the benches had used, the floating nodes settled mid-rail on
  leakage at ss and 125 C, and the operating point of bench ``demux_chain`` failed with every node
  NaN. 1 Gohm holds a 1 fF node for 1 us, far beyond half a UI, and the operating point converges at
  every corner in bench ``demux_chain`` and the lane.
- The start hop missed its 3/7 UI at ss at 1 GHz. With start flip-flops of 1.2 um and an aoi21 of
  2.4 um pmos, clock to start_out was 309 ps, three hops slipped and six phases were out of step.
  With 4 um pmos it was 317 ps and one hop slipped. With 5 um pmos it was 287 ps, but the falling
  hop through the 0.4 um nmos took 1 + 3/7 UI, so stale state from the operating point was still in
  the chain when start rose and no ck4 period could be checked. A 1.2 um nmos alone slowed the rise
  to 438 ps with one slip. The start flip-flops' masters and slaves are now 1.5 um, the aoi's
  started_s nmos 1.2 um, and the placement puts the aoi beside the start flip-flop (started_s from
  4.77 to 3.17 fF). Clock to start_out is 204 ps at ss (bench ``demux_chain``, schematic).
- Widening the synchroniser's master behind a 0.3 um select left its input mid-rail when the clock
  rose at ss, because en rises 470 ps after the edge, and the synchroniser took start one word late.
  Its select is 0.8 um.
- With the final placement's loads, q1 (1.03 fF of wire) changed 55 ps before ck4 at ss at
  1 GHz. ck took 390 ps to ck4 there, 147 ps into ck4_s (5.28 fF and the 6.5 um output inverter)
  and 242 ps more into the logic's 60 fF. A wider master in the ck4 flip-flop behind the 0.3 um
  select made it worse (q 158 ps early), because the master then settled only 65 ps before the
  edge. The ck4 flip-flop now has 1.5 um gates, a 1.2/2.4 um master inverter fed through a 0.6 um
  select from a 0.5/1 um inverter, and a 5 um output pmos, which gives 221 ps from ck to ck4. The
  word's output inverters are sized to their loads (0.25 to 0.4 um nmos), so that the four bits
  change closer together.
- A 1.2 um pmos in that inverter broke the kit's Cnt.g1 rule at the vdd tap of row r2 and was
  drawn at 1 um.

Checks
~~~~~~

Bench ``demux`` and bench ``demux_chain`` on the schematic with these loads meet every row
(``signoff sim signoff/cutos.toml demux demux_chain --corner tt``, then ss and ff, both rates, on
the netlists of commit 3c5fe17).
At 1 GHz the word setup margin is 474, 363 and 547 ps at tt, ss and ff and the word hold margin
at least 167, 231 and 115 ps; q changes 73 to 119, 134 to 280 and 46 to 72 ps after ck4, which
puts phase 6's q at most 1.14 UI after phase 0's ck4 at ss; seven demultiplexers draw 0.93 mW at
tt. Clock to start_out is 135, 212 and 94 ps, and the chain is in step. At ss and 1 GHz we also
moved start's rise from 4.77 UI to 4.20, 4.45, 5.05, 5.35 and 5.60 UI, and the chain stayed in step
with clock to start_out of 212 to 216 ps.

Offset bench
------------

- The sampler's threshold rises by 1 to 4 mV after a decision of 1, so inside that band a constant
  input gives alternating decisions, which offset_cal's majority of 32 counts as a tie of 16, a 0.
  The bench keeps a bit only on two decisions of 1 in a row, which gives the same result on the
  silent transistors.
- The first decision after an operating point differs from one at 1 GHz by up to 3 mV at ff, which
  put the search one code off. The search runs at 1 GHz from a single operating point.
- At 20 ps time steps with the default ``trtol`` the trip came out 4.5 mV away from a 5 ps
  reference. ``trtol=2`` keeps it within one ramp step.
- The dynamic nodes of the new demultiplexer pushed every operating point into source stepping
  (4.3 s each). ``rshunt=1e8`` brings it to 0.7 s and leaves the trip bracket unchanged. ``reset``
  drops the options, so they are set again after it.
- The first complete bench cost 45 to 50 CPU s a run, two thirds of it in the demultiplexer load,
  against 30 s a run in the budget. It now costs 27 to 30 s a run.

Model
-----

- Verilator starts every variable at 0 with no event, so the logic's asynchronous resets never ran
  until the model was built with ``--x-initial-edge``. That option fires every edge trigger once at
  time 0, so the samplers and demultiplexers act only with their clock high.
- Verilator 5.046 passed wrong values into a constructor when a parameter lookup was written as the
  argument, and a wrong array when a queue pop was. The CTLE came out with a DC gain of 26.7 and then
  with NaN outputs. Every such argument is read into a variable first.
- The samplers read ``$realtime`` inside an expression, which Verilator rounded to whole
  nanoseconds, so all seven phases sampled the same instant and the pick did not move with the TX
  delay. The lane bench's search for a TX delay found it: 14 delays across a UI all gave the same
  pick. The time is now read into a variable first, and ``tests/test_model.py`` checks that a UI of
  TX delay moves the pick once round the seven phases. The model's earlier figures were made again.
- A run first cost 124 us a UI, 60 % of it in indexing dynamic arrays. Fixed-size arrays, one
  process for the seven clock phases and a single translation unit brought it to about 20 us a UI.

Characterisation
----------------

- Trim trials started from an operating point gave ±89 mV at codes ±31, against +68 and -71 mV
  after a running clock. Every trial now runs a preset cycle first.
- The CTLE deck cost 63 s, mostly gmin stepping with seven samplers on ctle #2. A separate DC deck,
  coarser AC and noise at two codes bring it to 13 to 15 s.
- In the chain ctle #2 compresses by 1.5 % only, so its limit was not set. A copy of ctle #2 is
  driven over ctle #1's whole output swing, and a stage that stays linear over every input it can
  get is given the smallest limit its DC transfer allows (2 % short of the line at the sweep's end).
- Decision times at 0.31 mV above the trip failed with the landed sampler, because the trip moves by
  a few tenths of a mV with the time step. The levels are now 5, 2.5 and 1.25 mV.

Crossed corners
---------------

Each block's shortest bench ran outside CI at the crossings of the specification's ranges
(``make crossed``, ``bench/crossed.toml``; the sampler extracted from its layout, the other blocks
schematic; the pad, ctle and sampler benches were run again after the sampler was drawn, with the
ctle loaded by seven drawn sampler inputs of 16 fF, and the ctle bench again at ff_wcs and ss_cold
with the lane's load of extracted samplers and wire): ss_cold (ss, 1.14 V, -40 C, wcs passives),
ff_hot_low (ff, 1.14 V, 125 C, bcs), ss_bcs (ss, 1.14 V, 125 C, bcs passives) and ff_wcs (ff,
1.26 V, -40 C, wcs passives), and the pad and ctle benches at line common modes of 0.8 and 1.0 V
at those four and at tt, ss and ff. The locked corners stay as they are. The table gives the worst
figure of each row over the crossings and where it fell.

.. list-table::
   :header-rows: 1
   :widths: 30 20 22 28

   * - Row (bench)
     - Limit
     - Worst crossing
     - Outcome
   * - return_loss (pad)
     - -10 dB or better
     - -24.4 dB at ss with 1.0 V
     - met
   * - ctle_peaking_high (ctle)
     - 9 dB or less
     - 8.74 dB, ff_wcs; 8.81 dB there with 1.0 V
     - met after the bank cut (9.66 dB before)
   * - ctle_peaking_low (ctle)
     - 3 dB or more
     - 3.89 dB, ss_bcs with 0.8 V
     - met
   * - ctle_output_pole (ctle)
     - 2 GHz or more
     - 2.00 GHz, ff_wcs; 1.98 GHz there with 0.8 V
     - missed by 1 % with the lane's load on ctle #2 (seven extracted samplers and the 20 fF wire);
       2.18 GHz with the 112 fF stand-ins after neutralisation (1.92 GHz before it); listed in
       ``signoff/pending``. The drawn and extracted ctle gives 1.90 GHz at ff_wcs and 1.88 GHz
       there with 0.8 V (``signoff sim bench/crossed.toml ctle --corner ff_wcs``, with and without
       ``--at linecm=0.8,1.0``, commit 96de133), where its peaking at code 7 is 8.91 dB with 1.0 V
       and the common-mode shift -42.6 mV; the other crossings were not run on the drawn ctle
   * - ctle_calibration_common_mode (ctle)
     - ±50 mV
     - -40.4 mV, ff_wcs; -42.6 mV there with 1.0 V
     - met after the tail resistors (-50.3 mV with 1.0 V before)
   * - sampler_decision (sampler)
     - 300 ps or less (project)
     - 362.4 ps, ss_cold; 288.3 ps, ss_bcs (extracted)
     - missed at ss_cold, out of reach (three records), listed in ``signoff/pending``
   * - sampler_trim_step (sampler)
     - 3 mV or less
     - 2.86 mV, ss_bcs (extracted)
     - met
   * - sampler_trim_range (sampler)
     - 45 mV or more
     - 37.9 mV, ss_cold (extracted)
     - missed at ss_cold, out of reach (three records), listed in ``signoff/pending``
   * - sampler_trim_monotonic (sampler)
     - 0
     - 0
     - met
   * - demux_pattern, demux_word_setup, demux_word_hold (demux)
     - 0 errors, positive margins
     - 0; 156.9 ps, ss_cold at 1 GHz; 66.4 ps, ff_wcs at both rates
     - met after the fixes below, clocked through the extracted sampler at 1 and 0.5 GHz
   * - demux_data_setup, demux_data_hold (demux)
     - positive
     - 599 ps, ss_bcs at 1 GHz; 113.8 ps, ff_wcs at 1 GHz
     - met at both rates
   * - demux_start_chain (demux_chain)
     - 0
     - 0 at both rates
     - met after the fixes below

- The first run of the 150-transistor demultiplexer at ss_cold found a counter that never left
  count 0 (c1 never rose, so ck4 stood still and no word loaded) and, once that was mended, all six
  slaves a UI late and 14 pattern errors. The x master's write path of three gates in series could
  not override its always-on keeper; its node stalled at 0.5 to 0.7 V. The counter's master
  keepers are now clocked off while the master is open. The start synchroniser's master had the
  same fight with its keeper through the count 3 gates; it now holds its own output through a
  select in counts 0 to 2 and has no keeper. A word latch took 650 ps to flip against its keeper;
  the keepers are now 2 um long (word setup margin 192 ps at ss_cold, pattern 0).
- The clocked keepers leave a node between two devices that are both off, which has no DC path,
  so the demux bench's operating point failed at ss_cold; the demux, demux_chain and sampler
  decks now set a 10 Gohm shunt on every node, as the lane does.
- With seven drawn sampler inputs of 16 fF on ctle #2, its output pole fell to 1.92 GHz at
  ff_wcs. At fast and cold, ctle #2's gate-drain overlap (22 fF) fed its output back through ctle
  #1's 294 ohm output and its own gm, which split the two stages' poles. Cross-coupled 10 fF MIM
  capacitors from each output to the opposite gate cancel half of that overlap (2.18 GHz). The
  transfer from ctle #1's input to ctle #2's output moves by 0.1 dB or less up to 2 GHz.
- At the same crossing with the line at 1.0 V, powering ctle #1 down moved ctle #2's output
  common mode by -50.3 mV: its tails run in weak inversion there and its current rose by 0.32 mA
  when its sources rose by 0.25 V. A 7 ohm rsil resistor under each tail (72 ohm under the
  reference diode) raises their output resistance by about 15 % (-42.6 mV). A 20 kohm resistor
  across the sources takes back the degeneration that the stiffer tails add, so code 7 stays at
  8.81 dB. The worst offset residual moved by about 0.4 mV at each corner (5.30, 4.17 and 6.31 mV
  at tt, ss and ff). Both changes are recorded in the ctle's crossed-corner record
  (``doc/records/ctle_crossed_1.rst``).
- The drawn sampler at ss_cold decided in 394.1 ps and trimmed 38.0 mV. Three attempts at that
  corner are recorded (records sampler_cold_1 to _3). At 1.14 V and -40 C the latch keeps only
  80 mV above the sum of its nmos and pmos thresholds, so it regenerates slowly, and sizing alone
  left 317 ps even on the schematic. The trim range follows the input pair's overdrive, which is
  smallest there, and five magnitude bits with every step within 3 mV at ff give at most about
  41 mV at ss_cold. The redrawn sampler (see Drawn sampler) decides in 362.4 ps there and trims
  37.9 mV. Both misses stand in ``signoff/pending`` as out of reach for this latch and this trim
  width. The 6.1 mV offset there was mostly the threshold's memory of the previous decision
  (11.5 mV at ss_cold against 2.8 mV at ss). The locked corners meet every row.

Repairs after the release
-------------------------

- The ctle and pad benches loaded ctle #2 with 112 fF a side for seven sampler inputs and left out
  the lane's 20 fF fan-out wire. They now hold seven extracted samplers and the wire as the lane
  loads ctle #2 at any instant: each phase is high for 3/7 of a period, so three samplers sit
  decided with the clock high and four in reset (18.1 fF against 12.9 fF a leg at tt in the
  sampler bench). The output pole fell from 2.63, 2.43 and 2.83 GHz to 2.42, 2.27 and 2.59 GHz at
  tt, ss and ff; peaking moved by 0.01 dB or less and the return loss not at all. All seven held
  decided gave 2.24, 2.11 and 2.39 GHz. The characterisation's ctle deck, which held all seven in
  reset, now holds the same three and four.
- With a balanced input, a sampler held with its clock high sits on the latch's metastable point
  whenever the operating point falls back to gmin stepping, which ignores nodesets (ff_wcs and
  ss_cold). Zero-volt sources now hold lp and ln of the decided samplers at decisions of 1, 0 and
  1, and the decks check each latch before they print a pole or a return loss. Real
  demultiplexers on the static samplers forced gmin stepping at every operating point (408 s
  against 56 s at tt), so their input capacitance stands in (3, 19 and 20 fF on q, ck and ckb).
- At ff_wcs the pole is 2.00 GHz, and 1.98 GHz with the line at 0.8 V, so the crossing misses the
  2 GHz budget by 1 %. It stands in ``signoff/pending``; the locked corners meet the row.
- The offset bench keeps six 16 fF capacitors for the other samplers: six static samplers cost
  165 CPU s a run against 34 s, and three in each state moved the residual by 2 uV. It now prints
  each sample's untrimmed offset of sampler and ctle #2 (a fourth trip search at code 0, about
  8 s a run) and ctle #1's offset. Their sigmas were 7.06, 6.68 and 7.90 mV and 0.89, 0.78 and
  0.96 mV at tt, ss and ff, under the model's stated 10 and 2 mV.
- The demultiplexer benches made ck and ckb with their own driver, which crossed 11 ps after ck's
  midpoint at tt. Clocked through the drawn sampler's buffer they cross 3 to 4 ps before it, so the
  flip-flop's hold time fell from -2.6 to -17.2 ps at tt. The word hold margin is 90.5, 128.8 and
  63.8 ps at tt, ss and ff (77.7 and 58.6 ps at tt and ss before), and the word setup margin fell
  from 302.8 to 283.8 ps at tt because the real buffer is slower into the counter.
- Written as a tanh of a sine with the period as a deck parameter, the demux bench's clock put its
  first edge 62.5 ps early at ui = 2 ns: ngspice misread ``(time - {0.2*ui + ramp/2})`` inside the
  B source. Every brace term in a B source now stands in parentheses.
- At 0.5 GHz the demultiplexer's dynamic nodes hold for 1 ns. At ff_hot_low the shift register's
  held nodes moved 8.1 mV over the last 500 ps of their hold, with a hold margin of 79.6 ps and
  no pattern error. The hold margins at 2 ns equal those at 1 ns at every corner.
- At 0.5 GHz the start chain bench found no operating point at ss_cold (outside the locked
  corners): with phase 0's first edge at 0.2 UI, phase 2 sat on an edge at t = 0 and every
  stepping method failed. Phase 0's first edge is now at 0.21875 UI, which puts t = 0 midway
  between two of the fourteen edges of a period at 1 GHz and 40 ps from the nearest at 0.5 GHz.
  The trapezoidal rule then stalled on phase 0's clock node at ff and 0.5 GHz (time step 2.5e-23
  s at 32 ns), so the chain deck now integrates by gear, as the lane does. All eight runs (tt, ss,
  ff and ss_cold at both rates) then gave no misaligned demultiplexer.
- Against 1 ps steps, the demux bench's 20 ps cap reads the hold margin 6.5 ps high at tt (90.5
  against 84.0 ps) and ``ck_skew_ps`` about 1 ps high, for a ninth of the CPU, so the cap stays.
- The demux kept at least 36 ps of hold margin at ff with ck and ckb skewed by -36 and +50 ps
  (delayed copies, outside the configuration), against 12 to 18 ps from the drawn sampler. Row
  ``sampler_clock_skew`` holds the sampler bench's skew at 25 ps.

Half-rate mode
--------------

The lane runs at 0.5 GBd with the same coding, swing, edges and channel, its seven bench clock
phases at 0.5 GHz and the logic unchanged. The UI is a parameter of the transmitter, the clock
sources, the characterisation, the model's driver, the lane bench and the budget
(``line/rates.py``), and benches ``model_half`` and ``lane_half`` are ``bench/lane.py`` with
``--rate half``.

- ``model/budget.py`` at 250 MHz (channel 9.35 dB) found the eye within 1 % of its best from code
  4 up (232.0 mV at code 4, 234.0 mV at code 6, ISI 0.017 UI at code 4), so the half rate runs at
  code 4 and the full rate stays at 6. The model read the boost register's reset value (6) while
  the deck read the budget, which would have held the two at different codes at the half rate.
  Both now take the rate's code from ``model/budget.json``, and the model writes it to the
  register after reset and stops if the logic does not hold it.
- The register block is reset with the rest of the logic, so the host's boost write cannot be made
  while rst_n is low, as the plan's rate-change sequence read. The host releases rst_n and writes
  the code in the next word clocks, while calibration holds ctle #1 down. The logic bench's case
  ``rate_change`` runs the whole sequence (full rate, reset, half rate, reset, full rate).
- In that case the burst after the return to the full rate delivered 2 wrong bits in its first
  word (1497 of 1500 bits compared from the first lock, none wrong after it). Calibration leaves the
  pick where its static line left it, and the burst's first window held too few edges to carry the
  pick across the UI boundary with the vote's two-edge margin. The case judges a burst after
  calibration from its first error-free word, as the wake row does, and prints the bits wrong from
  the first delivered one (``first_bits_wrong_rate_change_*``). Letting the first window after an
  empty one cross without the margin would remove it; the logic is unchanged and the miss stands
  in ``signoff/pending``.
- The first half-rate lane at tt compared 146 bits with no error but counted no wrap. The logic
  counts a wrap in the word clock in which the vote emits the wrapped pair, and those bits reach
  the delivered words about 6 word clocks later (5 to 7 on the replay at ±3000 and ±6000 ppm). The
  lane had wrapped at word clock 7 and delivered its first word at word clock 11, so the wrapped
  bits were compared, but the count started at the first lock. The same rule had dropped one of the
  full rate's two wraps at tt. A wrap now counts when its bits, 6 word clocks on, lie inside the
  compared bits and 16 or more compared bits follow them.
- The transistor lane wraps about 40 UI before the model at the full rate and about 33 UI before it
  at the half rate at tt, about 40 and 66 ps of the model's timing against the transistors'. The
  half rate's single run aimed the model's wrap at UI 100 of 170, so the transistors' fell near
  the middle of the compared bits (now two runs of 105 UI, see *Cost of CI*).
- The lane's 20 ps cap on the time step was expected to set the half rate's cost. From power-up to
  100 ns of the half-rate deck at tt, a 40 ps cap took 14 % more iterations than 20 ps, because it
  doubled the rejected time points, and 80 ps gave exactly the 40 ps run, so the cap no longer
  bound. The full rate behaved alike (6 % more at 40 ps). Every one of the seven phases' edges
  takes its own points, so a 2 ns UI costs about 1.45 times a 1 ns UI in iterations whatever the
  cap. ngspice's truncation error factor at 14 in place of 7 took the rejected points from a
  quarter of all to almost none and the iterations down by 21 % at the half rate and 38 % at the full
  rate. Both rates ran at a 20 ps cap with the factor at 14; the full rate now runs at 12 (see
  *Cost of CI*).
- A factor of 3 doubled the iterations and a first order of integration was slower still, so
  neither was taken further.
- ``make timestep`` runs the lane at tt at each rate with its own control (the 20 ps cap, the
  factor at 12 at the full rate and 14 at the half rate) and again at 10 ps with the default
  factor of 7, on the same codes and TX delays. Run on commit 163c32f, both rates delivered the
  same words from the logic with no error in 277 and 170 bits. At the full rate the eye differed
  by 0.5 mV (226.6 against 226.1 mV) and the energy by 0.44 % (9.13 against 9.09 pJ); 9
  demultiplexer samples differed, each a sampler firing on a data edge, and run 0x27 counted its
  wrap at word clock 13 against 19. At the half rate (two runs of 105 UI) 2 samples differed, the
  wraps fell in the same word clocks, the eye was 232.2 mV in both and the energy differed by
  0.21 % (14.20 against 14.17 pJ). The reference runs cost 1.5 times (full rate) and 1.6 times
  (half rate) as much CPU a UI, beside each other on the machine. A sampler on a data edge
  decides on the last ps of its input, so the comparison holds the logic's delivered words as
  the decisions and counts the samples that differ. The comparison was first run with the factor
  at 14 at both rates and one half-rate run of 170 UI, with the same outcome.

Cost of CI
----------

``.ci/run`` aims at 30 minutes wall on 8 cores and 200 CPU minutes. The release's run took 23
minutes 38 s and 131.8 CPU minutes (commit d11c850). With the half-rate benches, the
demultiplexer benches at both rates and the lane's load in the front-end benches, a clean clone of
commit 346a6f0 took 101 minutes 36 s wall and 547.1 CPU minutes, and failed.

- Lane run 0x27 at ff stopped at 103.4 ns on a time step of 2.5e-23 s ("trouble with node
  pad_p") with ngspice's truncation error factor at 14; runs 0x5A at ff and both runs at tt and ss
  ended. The same deck, stopped at 110 ns, ran through with the factor at 12, 10 and 7, and with 14
  and a 10 aF shunt capacitor on every node (``cshunt``). The line holds the same level from 101.5
  to 104.5 ns there, so no transmitter corner falls on it. The cause is not traced. The full rate
  now runs at 12, and ``make timestep`` was repeated at 12 (above). At ff to 110 ns the factor at
  12 took 42046 iterations and 1262 CPU s, against 37372 and 1123 s for 14 with the shunt.
- Each bench was timed with ``signoff sim signoff/cutos.toml BENCH --corner C`` on this machine
  (8 cores at 2.0 GHz), the three corners side by side, so the machine carried 4 to 20 runs. CPU
  seconds a corner (user and system), tt, ss and ff: lane 2699, 2547 and more than 2835 (run 0x27
  stopped at ff); model 184, 177, 178; model_half 180, 164, 157; offset 1209, 1179, 1220 (its 20
  samples a corner side by side); pad 65, 55, 56; ctle 136, 124, 128; sampler 264, 251, 256; demux
  at both rates 266, 301, 301; demux_chain at both rates 499, 438, 549.
- On the lane's deck at tt to 40 ns, alone on the machine, ngspice spent 86 % of its analysis in
  the devices' load, about 28 ms an iteration for 2243 kit devices (the extracted sampler's
  fingers counted one by one), and took 10767 iterations for 2149 time points: about 5 iterations a point and 54 points a UI, close to the 50 that the 20 ps
  cap allows. It cost 375 CPU s, 9 s a UI with the operating point, against the release's 4.49 s a
  UI at tt with the default factor on the machine where it was measured; the same deck with the
  default factor cost 531 s here beside three other runs.
- Attempts to cut the lane's cost, each on that deck at tt to 40 ns: a cap of 30 ps took 14 % fewer
  accepted points but 467 rejected ones and 10 % more iterations (11826), and 40 ps 8 % more (11610);
  reltol 2e-3 took 3 % off the iterations (10426), vntol 1e-5 with abstol 1e-10 2 % (10565), and
  KLU gave the same iterations in 4 % more time. None was taken.
- The lanes are set by the specification's bits at three corners: 254 bits or more at the full
  rate (two runs of 160 UI a corner) and 127 or more at the half rate (two runs of 105 UI a
  corner, below). The full rate cost 9.66, 9.26 and 13.43 CPU s a UI at tt, ss and ff in the CI
  run of commit b723eab, 173 CPU minutes of ngspice; the half rate 15.90, 14.94 and 18.73 CPU s a
  UI in the ``signoff sim`` runs of its present plan, 174 CPU minutes. The lanes alone are above
  the aim of 200 CPU minutes on this machine with the lane's present devices; the seven
  demultiplexers are about half of them.
- signoff starts a configuration's runs in the order of its rows, on as many workers as cores, and
  the half-rate lane's rows come last in the locked limits file. Its run at ff, the longest single
  run, therefore started behind some eighty short runs. ``.ci/run`` now gives the lane
  configuration half as many workers again as cores and runs the two configurations side by side.
- The clean clone of commit b723eab (factor 12 at the full rate, 12 workers, the configurations
  side by side) took 99 minutes 4 s wall and 442.4 CPU minutes. The full-rate lane compared 277
  bits with no error and 2 wraps at tt, ss and ff, at 9.66, 9.26 and 13.43 CPU s a UI, and
  every row but two groups was met. The half-rate lanes started 16 minutes into the sign-off, and
  the one at ss compared 146 bits with no error at 16.08 CPU s a UI after 70 minutes of wall time;
  those at tt and ff had used about 44 CPU minutes each when a command on the machine that matched their
  processes stopped them, so that run says nothing of them. The flow's run, at a load of about 17 on
  the 8 cores, passed its time-out of 45 minutes (515 s in the release's run); the time-out is
  now 90 minutes.
- The half-rate lane's single run of 170 UI would have cost about 53 CPU minutes at ff (18.73 CPU
  s a UI), more than any other run, and it set most of CI's wall time. It now makes two runs of 105 UI a corner side by side,
  PRBS offsets 0x5A and 0x27, about 80 compared bits each against the 127 asked in all. In the run at ss
  of commit b723eab the model's wrap at UI 93 left 122 of 146 compared bits after the
  transistors' wrapped bits, so the compared bits after a wrap were about the run's length plus 45
  less the model's wrap UI there; at the full rate the same sum lay between the length plus 21 and
  plus 77 over the corners. The aims are UI 80 and 100, late in each 105-UI run, so that one run
  or both keep their wrap inside the compared bits with 16 after it wherever the corner puts the
  transistors against the model. With ``signoff sim signoff/cutos.toml lane_half --corner C`` at
  tt, ss and ff every run compared 85 bits with no error and counted its wrap: 170 bits and 2
  wraps a corner, with 61 and 53 compared bits after the wraps at tt and ss (the model's wraps at
  UI 93 in both runs) and 61 and 29 at ff (UI 77 and 117). The bench took 32, 31 and 37 minutes
  wall on two cores each, the three corners side by side, against 70 minutes for the single run
  at ss in the CI run.
- The CI run of commit 163c32f, with these two runs a corner and the configurations side by side,
  passed in 86 minutes 12 s wall. Its log and CPU time are not on record here.
- The clean clone of commit 96de133, with the termination and the CTLE extracted and two more
  configurations (``term`` and ``ctle``) side by side with the others, ended SIGNOFF PASS in
  101 minutes 29 s wall and 733.0 CPU minutes. Magic extracts the CTLE's fingers one by one, 168
  transistors a stage against 41 devices in the schematic, and every bench with the front end
  carries two stages. The lanes cost 10.37, 9.83 and 14.48 CPU s a UI at tt, ss and ff at the
  full rate and 18.15, 18.37 and 20.46 at the half rate, about 385 CPU minutes together, and the
  offset bench's 60 runs took 234 minutes of wall time summed over its runs, the most of any
  other bench. Four configurations started 36
  workers on 8 cores, and the CPU time a run grows when runs share the machine, so part of the
  rise from 442.4 CPU minutes (commit b723eab) is the load.
- Magic extracts each finger of the drawn sampler as a transistor of its own: 160 in each of the
  seven samplers, half of the lane's kit devices with the demultiplexers. The fingers that share
  gate, bulk, width, length and their two nets are 64 transistors, so a netlist with each such
  group written once with ``m`` (each net's junction areas and perimeters summed and shared out
  again) was written and put in the place of Magic's netlist in the lane's deck. At tt to 40 ns,
  alone on the machine, the device load fell from 28 to 21 ms an iteration, but the run took 1445
  rejected time points, 19233 iterations and 502 CPU s, against 8, 10767 and 375 s for the
  extraction as Magic writes it (both with the truncation error factor at 14). ngspice bounds a
  device's truncation error by ``reltol`` times the larger of its charge and ``chgtol`` (10 fC);
  the gate of a 1.5 um finger holds about 3 fC at 1.2 V (estimated from the oxide capacitance),
  so each finger was held to the same 10 fC bound, and a device of
  m = 20 carries twenty fingers' error against that one bound. The clock buffer's merged drivers
  therefore cut the steps at every edge. Loosening ``chgtol`` or the truncation factor would
  loosen every other device as well, and the full rate already needed its factor lowered from 14
  to 12. Not taken; the script and its tests were not kept.
- The clean clone of commit 38be117, the same circuits with the demultiplexer bench's check of
  missing words, took 93 minutes 20 s wall and 670.5 CPU minutes with no other run on the machine,
  and gave the same figures of both lanes. The difference from 101 minutes 29 s and 733.0 CPU
  minutes for commit 96de133 was not traced.

Measured before the third phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench of commit 3a20911 was run with ``signoff sim signoff/cutos.toml BENCH --corner tt``
alone on an 8-core Intel Xeon at 2.0 GHz, with the reference deck (``bench/reference.py``) run alone
just before it. CPU is user and system time of the whole command. The minutes in CI are the tt
figure times the corners and the configurations that ran the bench then.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI then
     - CPU s at tt
     - Reference deck, CPU s
     - CPU min in CI, estimated
   * - ``pad``
     - 3 corners, in ``cutos`` and ``term``
     - 85.3
     - 11.60
     - 8.5
   * - ``ctle``
     - 3 corners, in ``cutos`` and ``ctle``
     - 149.6
     - 11.89
     - 15.0
   * - ``sampler``
     - 3 corners, in ``cutos`` and ``sampler``
     - 203.7
     - 14.17
     - 20.4
   * - ``demux``
     - 3 corners, both rates
     - 227.0
     - 18.10
     - 11.4
   * - ``demux_chain``
     - 3 corners, both rates
     - 473.8
     - 12.59
     - 23.7
   * - ``offset``
     - 3 corners, 20 samples each
     - 1354.4
     - 11.74
     - 67.7
   * - ``model``
     - 3 corners
     - 160.5
     - 10.86
     - 8.0
   * - ``model_half``
     - 3 corners
     - 126.7
     - 11.15
     - 6.3
   * - ``logic``
     - once
     - 29.4
     - 10.76
     - 0.5
   * - ``flow``
     - once, 4 threads
     - 2426.1 (857.7 s wall)
     - 11.23
     - 40.4
   * - ``lane``
     - 3 corners, 2 runs each
     - 2539.7 (1322 s wall, 7.58 CPU s a UI)
     - 12.56
     - 127.0
   * - ``lane_half``
     - 3 corners, 2 runs each
     - 3175.8 (1634 s wall, 14.62 CPU s a UI)
     - 10.59
     - 158.8

The sum is about 488 CPU minutes, and the planted faults' reruns add about 20. A lane costs more at
ff than at tt (14.5 against 10.4 CPU s a UI at the full rate in the CI run of commit 96de133), so
the estimate is low for the lanes. The reference deck's own time moved from 10.6 to 18.1 s over
the day on the same idle machine.

Levers of the third phase
~~~~~~~~~~~~~~~~~~~~~~~~~

- ``.ci/run`` runs the reference deck (``bench/reference.spice``, a ring of 155 inverters, 310 kit
  devices, 20 ns on one thread) before anything else and prints its CPU seconds, so that a cost
  measured on another machine compares as a ratio. signoff's report keeps each run's wall time but
  no CPU time, so ``bench/ci_cost.py`` samples every process under ``build/signoff`` from /proc twice
  a second while the configurations run and prints the CPU minutes of each bench, summed over
  corners, samples and faults, and the longest single run (``ci_bench_cpu`` in
  ``signoff/pending``).
- The drawn sampler's and CTLE's project rows and the trim fault are judged in
  ``signoff/sampler.toml`` and ``signoff/ctle.toml``, so benches ``sampler`` and ``ctle`` run in one
  configuration each, about 35 CPU minutes less by the table above. Bench ``pad`` still runs in
  ``cutos`` and ``term``, because both locked limits files hold its return-loss row.
- The offset bench loads its sampler with the demultiplexer's input capacitance at tt (3, 19 and
  20 fF), as benches ``ctle`` and ``pad`` do, in place of the circuit, whose dynamic nodes had also
  needed a 100 Mohm shunt on every node. With ``signoff sim`` beside other runs on an 8-core AMD
  EPYC at 2.0 GHz, the 20 samples took 605 CPU s at tt (1354 s with the circuit, alone on the
  Xeon) and 1229 s at ss and ff together. The worst trimmed offset stayed 4.48, 5.05 and 6.77 mV at
  tt, ss and ff, the untrimmed sigma moved from 7.47, 7.16 and 8.23 mV to 7.29, 7.07 and 7.91 mV,
  and ctle #1's sigma stayed 0.58, 0.51 and 0.63 mV (the CI run of commit 96de133 against these runs of the
  deck of commit 1c7f3c3, both on the extracted termination, CTLE and sampler). The CI run of
  commit a4f8ad4 gave the same figures.
- The lane starts each transistor run as soon as the model has chosen its TX delay, so the first
  run no longer waits for the second one's 28 model runs. ``.ci/run`` gives ``cutos`` three workers
  a core, so that the half-rate lane, whose runs come after some seventy short block runs in the
  order of the rows, starts within minutes, and the drawn blocks' configurations two each.
- The flow's four threads were measured against one (``FLOW_CORES=1``, commit 3a20911, alone):
  2925 CPU s and 2939 s wall against 2426 CPU s and 858 s wall, so the flow keeps four.
- Bench ``demux_chain`` ran a fixed 17 UI. It now pauses on ``stop when`` at start_0's rise,
  start_done's rise (after its fall, if the operating point left it high) and the first ck4_0 rise
  0.2 UI after that, and ends 1.25 UI later, where phase 6 is at most 0.3 UI late, or at the old
  17 UI if the chain never ends. A phase that does not rise inside the checked window is counted
  out of step, as before. With ``signoff sim`` of commits 2b1daec and 51fff0e (the extracted
  sampler and the demultiplexer's schematic, both rates side by side, other runs on the machine)
  the runs ended at 13.6 to 13.95 UI and took 186, 170 and 230 CPU s at tt, ss and ff against 237,
  226 and 296 s, with every printed figure the same to six digits. With phase 5's presets crossed in
  a copy of the deck, both versions printed misaligned = 1 at both rates, and with demux 4's start
  input grounded the new deck ran to the cap and printed misaligned = 7. ngspice reads ``v(...)``
  inside a compound ``if`` test wrongly and prints only "PPerror", which skipped a wait in the first
  version at ss, so the deck takes the level into a vector first. The first pause of every run logs
  "Too many iterations without convergence" followed by "tran simulation interrupted"; the run goes
  on and its figures match the fixed-length run's.
- Merged fingers were screened again on the lane's deck of run 0x5A at tt to 40 ns, the landed
  step control (gear, factor 12, 20 ps cap), one thread each, with the unmerged deck rerun in every
  round because the machine was shared (the same deck took 172 to 229 CPU s). Fingers sharing model,
  nets, W and L are written once with m and each junction area and perimeter set to the group's sum
  over m. The kit computes the junctions itself when ``as`` is 0, as on the trim's eight MOS
  capacitors a sampler, so those fingers merge only with each other. A merged device's drain and
  source capacitance matched its fingers' within 1e-7 in an ngspice AC run, gate on and off. The
  lane went from 2506 kit devices to 1762 (a sampler 94, a CTLE stage 27).

  .. list-table::
     :header-rows: 1

     * - Deck (extracted)
       - Iterations
       - Rejected points
       - CPU against the unmerged deck
       - Eye difference, mV
     * - unmerged
       - 10794
       - 12
       - 1
       - 0
     * - fingers merged
       - 13086
       - 441
       - 0.81, 0.87
       - 2.2
     * - fingers merged, ``chgtol=1e-13``
       - 10865
       - 16
       - 0.68, 0.71
       - 2.1
     * - fingers merged, factor 16
       - 11266
       - 109
       - 0.72, 0.74
       - 2.0
     * - fingers merged but those gated by ck
       - 10795
       - 12
       - 0.78, 0.81
       - 0.5
     * - unmerged, default factor 7
       - 17463
       - 1121
       - 1.53
       - 4.0

  The eye difference is the largest difference of eye_p - eye_n from the unmerged run over the
  40 ns, and the supply current's mean moved by 0.03 % or less. The rejected points come from the
  fingers gated by ck (the latch's tail, m = 10, and the precharge devices), whose one charge bound
  stands for ten; keeping the clock inverters unmerged changed nothing. The earlier trial's loss
  (502 against 375 CPU s, above) is reproduced by also merging fingers with drain and source
  exchanged (64 devices a sampler, 17645 iterations), which put the trim's computed junctions on
  fingers with drawn ones. So merging gains about a fifth of the lane's CPU at tt. It is not on the
  main line yet: the comparison against the unmerged deck at half the cap and the default factor at
  tt, ss and ff and both rates (about 900 CPU minutes) and the six stimuli of ``make lane-robust``
  were not run for it in this phase. The script and its test are kept on branch ``merge-fingers``.
- A review run outside the project stopped the full-rate lane at ff with the landed control
  (factor 12) at 72.5 ns, "trouble with node pad_p", with another clock offset and TX delay. Its
  stimulus is not on record. On the decks of commit 2b1daec at ff, run 0x27 with the factor at 14
  stopped at 28.2 ns on a step of 2.5e-23 s at pad_p, at exactly the same time with the KLU solver,
  with the nodes in another order (then naming eye_n) and with 10 aF on pad_p and pad_n. The
  steps ran at the 20 ps cap up to that time point, which then took 1414 iterations, 14 attempts of
  101 as the step was cut by 8 down to 2.5e-23 s. After the stop, ``show all`` gave NaN for every
  PSP instance's vds, vgs and ids and for most capacitor currents. Read from ngspice's source
  (dctran.c and niiter.c, not instrumented), a failed Newton step is retried at a smaller step from
  the failed iterate, not from the last accepted point, so once it holds NaN no step converges, and
  a NaN node passes the convergence test, so the message names the first node that still moves.
  pad_p is node 5 of the deck. The first NaN lands on demultiplexer 0's ck4 edge while sampler 1
  regenerates; which device gave it was not found. Any change that moves the time points carried
  the run past 40 ns (cshunt 10 aF, 10 aF on the channel's skin nodes, rshunt 1e12, the
  trapezoidal rule), which is why the factor at 12, 10 and 7 and the shunt had passed the notes'
  case and the shunt failed the review's. Capacitance on the pads alone changed nothing, itl4 and
  itl1 changed nothing (ngspice raises any limit below 100), and maxord 2 is already gear's
  default. The trapezoidal rule moved the eye by up to 5.8 mV against gear, so it was not taken.
- The lane deck now runs the transient again from power-up, at the factor less 1, less 2 and then
  at 7, whenever it ended short of its stop; a run that reaches its end is written as before. The
  bench reads each run's end from its waveform and prints its reruns. Run 0x27 with the factor at
  14 stopped at 28.2 ns and its rerun at 13 reached 110 ns, with the same word bits as the stopped
  run up to 28.2 ns and the eye within 0.47 mV rms (3.35 mV at most) from 8 ns on (891.7 CPU s in
  all). Three more stimuli at ff and
  factor 12 (TX delay 0.3 UI, -3000 ppm and +6000 ppm, 160 UI each, about 1010 CPU s each) and
  the rerun deck on run 0x27 all reached their end without a rerun. A rerun makes the stop
  unlikely rather than impossible, and costs the stopped part again.
- ``make lane-robust`` runs the full-rate lane deck at ff, as CI runs it (factor 12, 20 ps cap,
  160 UI, PRBS offset 0x5A, the model's trim codes), for TX delays of 0.1, 0.43 and 0.77 UI at
  +6000 and -3000 ppm, six runs side by side, and fails if any run ends short. On commit 550bccc
  (2026-12-22, alone on the machine, 35 min 26 s wall and 123.1 CPU minutes) the run at +6000 ppm
  and 766.7 ps stopped at 158.86 ns with "trouble with node pad_p", the review's failure at the
  landed factor, and its rerun at 11 reached 160 ns. Every run reached its end with no error in
  138 or 139 compared bits (415 at each offset), the eye at ctle #2 210.7 and 210.3 mV, one wrap
  counted at each offset, and 6.5 and 8.6 CPU s a UI at -3000 and +6000 ppm (the second with the
  rerun). On commit a4f8ad4 (2026-12-22, alone, after its CI run; 37 min 58 s wall and 131.0 CPU
  minutes) the six runs gave the same: the same run stopped at 158.86 ns and its rerun at 11 reached
  160 ns, no error in 415 compared bits at each offset, eyes of 210.7 and 210.3 mV, one wrap at
  each offset, and the model's wraps in the pattern at UI 108, 53 and 4 at +6000 ppm and none, none
  and 90 at -3000 ppm.
- The half rate keeps two runs of 105 UI a corner. One run of 150 UI would cost about 51 CPU minutes
  at ff (20.5 CPU s a UI), longer than any run of CI, and would give about 127 compared bits with no
  margin, and the merged deck, about a fifth cheaper at tt, is not yet compared at every corner
  (above).

After the third phase's levers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean clone of commit a4f8ad4 (2026-12-22, empty HOME, alone on an 8-core AMD EPYC at
2.0 GHz) ended SIGNOFF PASS in all four configurations, every row of both rates met and every
planted fault caught, in 42 minutes 44 s wall and 310.2 CPU minutes. Its reference deck took
8.58 CPU s. The CPU of each bench below is what ``bench/ci_cost.py`` sampled in that run, faults
included; the earlier figures are the table above scaled by the ratio of the two reference decks,
which moved by more than a half on the Xeon through one day, so the comparison holds to tens of
percent.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before, CPU min, scaled to 8.58 s
     - After, CPU min
     - Runs after
   * - ``lane_half``
     - 128.7
     - 103.1
     - 3 corners, 2 ngspice runs each
   * - ``lane``
     - 86.8
     - 89.0
     - 3 corners, 2 ngspice runs each
   * - ``offset``
     - 49.5
     - 32.8
     - 60
   * - ``flow``
     - 30.9
     - 26.8
     - 1
   * - ``sampler``
     - 12.4, and as much again in ``cutos``
     - 12.4, with the trim fault
     - 6
   * - ``demux_chain``
     - 16.2
     - 11.8
     - 6
   * - ``model``
     - 6.3
     - 10.3, with the CTLE fault
     - 6
   * - ``demux``
     - 5.4
     - 6.5
     - 6
   * - ``ctle``
     - 10.8, in two configurations
     - 4.2
     - 3
   * - ``model_half``
     - 4.8
     - 4.1
     - 3
   * - ``pad``
     - 6.3, in two configurations
     - 3.9, in two configurations
     - 6
   * - ``logic``
     - 0.4
     - 0.6, with the vote fault
     - 2

- The longest single run was the full-rate lane at ff, 37.4 minutes wall and 36.5 CPU minutes; the
  half-rate lane at ff took 33.3 minutes. The lanes cost 4.84, 4.61 and 6.62 CPU s a UI at tt, ss
  and ff at the full rate and 9.10, 9.01 and 10.46 at the half rate, with the same bits, wraps, eyes
  and energies as the run of commit 96de133 and no rerun.
- The clean clones of commits 38be117 and 3a20911, on the same kind of machine with the same lane
  decks, took 670.5 and 756.3 CPU minutes, and their lanes 10.4 and 14.5 CPU s a UI at tt and ff.
  By the table, the levers take about 40 CPU minutes off at this machine's speed (offset 17,
  benches sampler and ctle run once 19, demux_chain 4). The remaining fall, the lanes' cost a UI among it,
  follows the machine and its load on the day, which those runs did not measure, since they ran
  no reference deck.
- The 30-minute aim and the 200 CPU minutes are still missed (``ci_cost``). The lanes are 192 CPU
  minutes of the 310, and the merged fingers, about a fifth of a lane at tt, are the next lever.
- The redesigned demultiplexer raised the cost. The clean clone of commit 260886f, alone on this
  machine (reference deck 8.05 CPU s), took 54 min 19 s wall and 381.2 CPU minutes, all four
  configurations SIGNOFF PASS. Its lanes are 238 CPU minutes (6.12, 5.16 and 10.05 CPU s a UI at
  tt, ss and ff at the full rate and 10.28, 9.47 and 13.15 at the half rate), and the full-rate lane
  at ff, 50.8 minutes wall and 55.2 CPU minutes, is the longest run and sets the wall time. We
  have not measured which of the new demultiplexer's nodes cost the steps; its flip-flops are
  wider than before at ck4 and the start chain, and it carries 180 fF of wiring against 45 fF.
- signoff notes for bench ``demux_chain`` that "an operating point converged only by ngspice's
  transient fallback". The operating point converges by dynamic gmin stepping, as before, and the
  note follows the "Too many iterations without convergence" line that ngspice logs at the deck's
  first ``stop when`` pause.

Planted faults
--------------

- The CTLE fault (load resistors at half their length, half the gain of each stage) first put the
  model's wake at 29 word clocks at tt. Once the demultiplexer's word moved one UI later and the
  model's offsets were drawn from 10 mV, the same fault gave a wake of 12 word clocks and 0 errors
  with an eye at ctle #2 of 61.8 mV (bench ``model`` at tt on the patched copy), so
  ``wake_from_idle`` no longer caught it: the model's noise is well below any eye the fault leaves.
  The model's eye at ctle #2 is now a row of its own, ``model_eye``, which holds the
  specification's 80 mV at every corner, and the fault fails it at tt (61.8 mV).
- The trim fault (the dp side's bit 3 and bit 4 switch gates crossed) patched only the schematic.
  With the drawn sampler signoff simulates the extraction, which must match the schematic, so the
  patch no longer reached the simulation and its context no longer applied (``.ci/run`` on commit
  eca0317: "patch exited with 1"). It now crosses the two bus lines in ``layout/sampler.tcl`` as
  well and rebuilds the layout; the sampler bench sees one reversal at tt, ss and ff
  (``signoff run signoff/cutos.toml --only faults``).
- The demultiplexer's fault (``word_loaded_on_falling_edge``) gives the four word flip-flops ck and
  ckb the other way round, so the word loads on the falling edge, the hazard of R29. On the
  patched copy bench ``demux`` found no q move in its window at tt and ss at both rates and at ff
  at 0.5 GHz, with 24 and 29 pattern errors at 1 GHz at tt and ss, while at ff and 1 GHz q moved
  251 ps after ck4 and phase 6's q stayed at 1.11 UI (``signoff sim signoff/cutos.toml demux`` at
  each corner). It is caught by row ``demux_q_late``.
- The layout fault (``sampler_crossover_via_missing``) leaves out the via that takes dp from its
  top bar to its bottom bar at the crossover; LVS in ``signoff run signoff/sampler.toml`` finds
  the input pair's right-half dp strips on a net of their own.
