Cutos receiver slice
====================

Cutos receives one NRZ lane at 1 GBd and delivers 8-bit words at 125 MHz with a word-valid flag.
It is built in IHP SG13G2 1.2 V CMOS. The line is DC coupled and terminated in 50 ohm a leg. Two
source-degenerated CTLE stages equalise a board trace of 14 dB loss at 500 MHz. Seven StrongARM
samplers fire at full rate on bench clock phases 1/7 UI apart, and each feeds a 1:4 transistor
demultiplexer. The logic counts transitions over 7 phases by 7 bits, picks the data phase and
decodes NRZI, removes the stuffed zeros and packs words. A half-rate mode runs the same lane at
0.5 GBd with the clock phases at 0.5 GHz and words at 62.5 MHz.

Every figure below names the run that made it and says whether it comes from the model, a
schematic or an extracted layout. The termination, the CTLE and the sampler with its clock buffer
are drawn and extracted, and the lane and the model's characterisation use their extracted
netlists (the CTLE in both stages, the sampler in all seven phases); the demultiplexers are
schematics carrying the wire loads of the demultiplexer's extracted placement.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.2 V ±5 % (1.14 to 1.26 V)
   * - Junction temperature
     - -40 to 125 °C
   * - Corners signed off
     - tt (1.2 V, 25 °C), ss (1.14 V, 125 °C, worst-case passives), ff (1.26 V, -40 °C,
       best-case passives)
   * - Line rate
     - 1 GBd NRZ, or 0.5 GBd in the half-rate mode; NRZI coded, a zero stuffed after four ones (no
       run longer than 5 UI)
   * - Line
     - DC coupled, 50 ohm a leg; the bench transmitter is a 50 ohm driver of 800 mVppd with 50 ps
       edges into a board trace of 14 dB loss at 500 MHz with 200 fF at each end
   * - Clock phases
     - seven phases of 1 GHz (0.5 GHz in the half-rate mode), 1/7 UI apart, at a frequency offset
       from the data (1000 ppm on transistors, ±6000 ppm in the model)
   * - Logic clocks
     - ck4 of phase 0 at 250 MHz (125 MHz), the word clock at 125 MHz (62.5 MHz) divided from it

Modes
-----

The figures of both rates are from the clean-clone ``.ci/run`` of commit 260886f (benches
``lane``, ``model``, ``lane_half`` and ``model_half``). Transistor figures use the extracted
termination, CTLE and sampler and the demultiplexer's schematic with the wire loads of its
extracted placement. The clean-clone ``.ci/run`` of commit 89714ef, with the b2 caps of the drawn
CTLE 0.45 um higher, gave the same figures but the half rate's eye at ss (229.1 mV) and the full
rate's demultiplexer power (0.745 mW).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Full rate
     - Half rate
     - Source
   * - Line rate, clock phases
     - 1 GBd, 7 x 1 GHz
     - 0.5 GBd, 7 x 0.5 GHz
     -
   * - ck4, word clock
     - 250 MHz, 125 MHz
     - 125 MHz, 62.5 MHz
     -
   * - Boost code
     - 6
     - 4
     - ``model/budget.py`` at tt
   * - Calibration after reset
     - 500 ns
     - 992 ns
     - model, tt
   * - Inner eye at ctle #2 at ss, seven samplers firing
     - 227.0 mV
     - 229.2 mV
     - lane, extracted
   * - Energy per bit at tt (limit 28 pJ; 20 pJ at the half rate)
     - 9.91 pJ
     - 14.99 pJ
     - lane, extracted
   * - Power at tt: CTLEs and bias references (vddc)
     - 5.075 mW
     - 5.073 mW
     - lane, extracted
   * - Power at tt: samplers with clock buffers (vdds)
     - 3.740 mW
     - 1.879 mW
     - lane, extracted
   * - Power at tt: demultiplexers (vddd)
     - 0.744 mW
     - 0.373 mW
     - lane, extracted
   * - Power at tt: the seven clock sources into the lane
     - 0.346 mW
     - 0.172 mW
     - lane, extracted
   * - Bit errors and bits compared at tt, ss, ff, 1000 ppm
     - 0 in 277, 0 in 277, 0 in 277
     - 0 in 176, 0 in 176, 0 in 176
     - lane, extracted
   * - Errors in 1,001,000 bits at +6000 and -6000 ppm, every corner
     - 0, 0
     - 0, 0
     - model
   * - Wake from idle with kept codes, worst of 11 bursts, every corner
     - 12 word clocks
     - 12 word clocks
     - model

The power figures are each supply's mean over the checked bits of the lane's runs; the bias
references draw from vddc. At the half rate the samplers, the demultiplexers and the clock sources
draw half their full-rate power, while the CTLEs' static current stays, so the energy per bit
rises from 9.91 to 14.99 pJ, 10.1 pJ of it in the CTLEs.

To change the rate, the host holds rst_n low, sets the seven clock phases to the new rate,
releases rst_n and writes the rate's boost code to the boost register in the next word clocks,
while calibration holds ctle #1 down. Calibration and acquisition then run as after power-up, with
the trim codes found again. The logic bench's case ``rate_change`` runs full rate, reset, half
rate, reset, full rate: it compares 3001 bits of the half-rate burst with no error (row
``logic_rate_change_half_bits``), and the first word after the return to the full rate carries 2
wrong bits before the first lock (``rate_change_first_word`` in ``signoff/pending``).

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Block
     - Ports
     - Function
   * - term
     - pad_p pad_n vss
     - 2 x 50 ohm rppd to a centre tap, 2 pF or more of cap_cmim to vss
   * - ctle
     - inp inn outp outn boost0 boost1 boost2 pd ibias vdd vss
     - NMOS pair with rppd loads of 270 ohm, split 1 mA tails over 7 ohm resistors, Rs 600 ohm
       (20 kohm across it) and a switched Cs bank of 0.13, 0.27 and 0.54 pF across, 10 fF
       neutralisation from each output to the opposite gate, 100 uA reference into ibias, pd
       turns both tails off (ctle #1 during calibration)
   * - sampler
     - inp inn clk trim0 ... trim5 q qb ck ckb vdd vss
     - StrongARM latch of 65 transistors (two of them off dummies at the ends of the input pair),
       SR latch in which each StrongARM output drives both q and qb (the opposite side through an
       inverter) with weak keepers, binary MOS varactor trim on dp (positive codes) and dn
       (negative codes, trim5 the sign), and the phase's clock buffer, which also drives the
       demultiplexer. Drawn: see below
   * - demux
     - d ck ckb master start_in start_out preset0 preset1 q0 q1 q2 q3 ck4 vdd vss
     - 150 transistors, every flip-flop of transmission gates: input inverter and 3-bit shift
       register, four word flip-flops loaded through selects on the edge on which ck4 rises (the
       word holds the bit taken at that edge and the three before it, q0 the oldest, q one
       inverter after the load), Johnson divide-by-4 of two flip-flops with hold and presets
       (preset1 preset0 = 00, 01, 11 for counts 0, 1, 2), ck4 at 250 MHz, start chain 0, 3, 6, 2,
       5, 1, 4 through a retiming flip-flop, phase 0's synchroniser and an aoi21. Wire loads from
       its extracted placement (``make demux-placement``, 180 fF)

Drawn sampler
-------------

``layout/sampler.tcl`` draws the sampler with its clock buffer in Magic from the kit's own device
generators (``make layout``); ``doc/layout_sampler.png`` shows it (``layout/plot_layout.py``,
``make layout-plot``). The floorplan, bottom to top: the trim bus on metal2, the vdd rail, the
clock buffer with each side's five trim switches beside it, the vss rail, the tail, the input pair
(eight fingers a side in units of two, A B B A A B B A, an off dummy at each end, dp's and dn's
bars crossed over at the centre), the latch nmos and pmos with the reset devices outside them,
the vdd rail, the SR latch and the vss rail, with dp's varactors in one row left of the core and
dn's right of it, each bit's two fingers mirrored about bit 0.

``signoff run --release signoff/sampler.toml`` (SIGNOFF PASS, 2026-12-20): no violation in the kit's
KLayout deck (density and antenna rules not run), LVS match of 65 devices and 15 ports,
area 948.0 um2, 169.3 fF of wiring capacitance in the capacitance-only extraction, and
the planted fault ``sampler_crossover_via_missing`` caught by LVS. The sampler bench loads it with
a demultiplexer's schematic.

.. list-table:: Sampler bench, schematic (``signoff sim signoff/cutos.toml sampler --corner tt,ss,ff --schematic``) against extracted layout (``signoff run --release signoff/cutos.toml``), commit a3f1bdd
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt sch.
     - tt ext.
     - ss sch.
     - ss ext.
     - ff sch.
     - ff ext.
   * - Decision for 5 mV, ck to q or qb
     - 175.0 ps
     - 201.9 ps
     - 247.9 ps
     - 290.1 ps
     - 123.6 ps
     - 142.2 ps
   * - Input capacitance, evaluate and reset mean
     - 12.4 fF
     - 15.5 fF
     - 11.6 fF
     - 15.0 fF
     - 13.0 fF
     - 16.0 fF
   * - Trim step, largest
     - 4.17 mV
     - 2.72 mV
     - 3.61 mV
     - 2.66 mV
     - 4.99 mV
     - 2.84 mV
   * - Trim range, smaller side
     - 97.9 mV
     - 57.4 mV
     - 84.5 mV
     - 47.8 mV
     - 119.6 mV
     - 69.8 mV
   * - Power with the clock buffer, 1 GHz
     - 407 uW
     - 464 uW
     - 358 uW
     - 414 uW
     - 469 uW
     - 525 uW

The varactors are sized for the drawn sampler, whose dp and dn carry about 10 fF of wiring, so on
the schematic alone the same widths give larger steps than the project's 3 mV. The plan budgets
the decision at 300 ps on the schematic and 350 ps drawn. The locked row ``decision_time`` holds
the drawn sampler to 350 ps, and the project's row ``sampler_decision`` holds it to 300 ps.

Drawn termination and CTLE
--------------------------

``layout/term.tcl`` draws the termination: the two rppd legs side by side below the 40 um
cap_cmim, the pad straps on metal2 at 4 um or more for the line current, and the centre tap from
the legs' upper heads to the cap's top plate, whose bottom plate lies on vss. ``layout/ctle.tcl`` draws one CTLE for
both stages. From the top, the loads under the vdd rail, the output bars, the input pair (eight
fingers a side in units of two, A B B A A B B A, an off dummy at each end) with a neutralisation
cap at each end, the input lines, the cap field (cdeg in the middle, the boost pairs either
side), and beneath the cap field the tails (four rows of 29 fingers, A B B A from the top, off
dummies at the row ends), the boost switches, the degeneration resistors and the bias.
``doc/layout_term.png`` and ``doc/layout_ctle.png`` show them (``make layout-plot``).

In the clean-clone ``.ci/run`` of commit 89714ef, ``signoff run signoff/term.toml`` and
``signoff run signoff/ctle.toml`` ended SIGNOFF PASS: no violation in the kit's KLayout deck
(density and antenna rules not run), LVS match, and each layout fault caught by LVS
(``term_pad_via_missing``, ``ctle_boost1_gate_on_bit0``). The kit's deck, as the sign-off runs it,
gives no marker for the wide-metal spaces M1.e, M1.f, Mn.e and Mn.f between two shapes that are
both wide (design notes, section *Drawn termination and CTLE*). Those spaces were measured once
on the GDS of all four drawn blocks by a separation check of each wide shape against the other
shapes of its layer, outside CI: none is below its rule. The closest is Mn.f between the
Metal5 bottom plates of the b2 and b1 caps, 0.7 um against 0.6 um over a run of 20.2 um.

.. list-table:: Drawn blocks, commit 89714ef
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - term
     - ctle
   * - Area
     - 2204.8 um2
     - 6930 um2
   * - Wiring capacitance, capacitance-only extraction
     - 47.3 fF
     - 577.1 fF (10.9 fF on outp, 11.2 fF on outn)

The schematic figures are from ``signoff sim signoff/cutos.toml ctle --corner C`` and ``pad`` on
commit 163c32f, before either block was drawn, with the ctle's estimated wire loads (10 fF on each
output and 5 fF on each source) and no route estimates, and ctle #1's offset from bench
``offset`` in the clean-clone ``.ci/run`` of commit b723eab. The extracted figures are from the
clean-clone ``.ci/run`` of commit 89714ef (the CTLE in ``signoff/ctle.toml``, the termination in
``signoff/term.toml``, the offset in ``signoff/cutos.toml``), with the routes between cells
estimated (15 fF a side from the pad, 10 fF from ctle #1 to ctle #2, 20 fF of fan-out wire).
The run of commit 96de133, before the b2 caps moved 0.45 um, gave the same return loss, peaking,
DC gain and output pole.

.. list-table:: Termination and CTLE, schematic against extracted layout
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt sch.
     - tt ext.
     - ss sch.
     - ss ext.
     - ff sch.
     - ff ext.
   * - Return loss at the pad, worst to 500 MHz
     - -31.8 dB
     - -30.9 dB
     - -24.5 dB
     - -24.2 dB
     - -25.4 dB
     - -25.2 dB
   * - CTLE peaking at 500 MHz, code 0
     - 4.94 dB
     - 5.28 dB
     - 5.53 dB
     - 5.80 dB
     - 4.16 dB
     - 4.53 dB
   * - CTLE peaking at 500 MHz, code 7
     - 7.53 dB
     - 7.64 dB
     - 7.63 dB
     - 7.69 dB
     - 6.94 dB
     - 7.10 dB
   * - CTLE DC gain, one stage
     - -3.70 dB
     - -3.68 dB
     - -4.22 dB
     - -4.20 dB
     - -3.47 dB
     - -3.46 dB
   * - CTLE output pole, worst stage and code, lane's load
     - 2.42 GHz
     - 2.29 GHz
     - 2.27 GHz
     - 2.10 GHz
     - 2.59 GHz
     - 2.45 GHz
   * - ctle #1's offset at the sampler input, sigma of 20 samples
     - 0.89 mV
     - 0.97 mV
     - 0.78 mV
     - 0.80 mV
     - 0.96 mV
     - 1.07 mV

The drawn CTLE carries about 11 fF on each output against the 10 fF estimate, and the route to
ctle #2 adds 10 fF to ctle #1's load, so the output pole falls by 5 to 7 %. It keeps 5 % over the
2 GHz row at ss. The peaking rises by up to 0.4 dB at code 0 because the drawn sources carry more
capacitance than the 5 fF estimate, which lowers the degeneration's zero. ctle #1's offset at
the sampler input is 0.80 to 1.07 mV extracted against 0.78 to 0.96 mV on the schematic, each
the sigma of 20 mismatch samples a corner from one fixed seed. The kit's mismatch models give
each transistor instance its own ``agauss`` draws, and the run has one seed (``.option seed``),
so an extraction that lists the devices in another order gets other draws: the run of commit
96de133 gave 0.51 to 0.63 mV on the drawing before the b2 caps moved, whose extraction lists the
CTLE's devices in another order, and bench ``offset`` at tt on that drawing (commit a9a006b)
gave 0.58 mV again. A DC offset does not depend on the
wiring capacitance that the move changed, so the spread between the two runs is that of a
20-sample sigma, not a change of the circuit.

Logic
-----

``cutos_logic`` holds the whole logic on phase 0's ck4: the data path ``cutos_rx``, the
calibration ``offset_cal``, the wake sequencer ``wake_seq`` and the register block ``regs``.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Port of cutos_logic
     - Function
   * - ck4, rst_n
     - phase 0's ck4 at 250 MHz, asynchronous reset with synchronous release
   * - demux_q[27:0]
     - bit 4k + u is phase k's q[u], q0 the oldest
   * - reg_addr[3:0], reg_wdata[7:0], reg_wr, reg_rdata[7:0]
     - register port on the word clock; a read shows one word clock after the address
   * - start
     - to demux 0 start_in, raised after reset by the wake sequencer
   * - ctle_pd
     - powers ctle #1 down during calibration
   * - boost[2:0], trim[41:0]
     - CTLE boost code; phase k's trim code at [6k+5:6k], bit 6k+5 the sign
   * - word[7:0], word_valid, word_bits[3:0]
     - first word of the clock, LSB first; word_bits below 8 marks the short word at idle entry.
       Until the first error-free word after an entry into acquire, a word flagged valid can carry
       wrong or missing bits; the wake figure is timed to that word.
   * - word2[7:0], word2_valid
     - second word, in a clock where the packer holds 16 bits or more
   * - word_clock
     - the 125 MHz word clock divided from ck4
   * - state[2:0], cal_done, cal_fail[6:0], idle, pick[2:0]
     - wake sequencer state, calibration result (a set cal_fail bit masks that phase from the vote
       and the pick), line state and data phase
   * - wraps_forward, wraps_backward, stuff_errors, prbs_locked, prbs_bits, prbs_errors
     - 16-bit and 32-bit saturating counts and the PRBS7 checker, from zero at the first acquire
       after calibration

Interface timing
~~~~~~~~~~~~~~~~

The constraints are in ``flow/constraint.sdc``. Times are at the logic's ports.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Ports
     - Timing
   * - demux_q[27:0]
     - change 0 to 1.2 ns after ck4 rises, taken on ck4's falling edge
   * - word, word_valid, word_bits, word2, word2_valid, reg_rdata, status and counts
     - sent on the rising word clock, read by the host on the next rising edge of port
       ``word_clock``; 1.0 ns of wire and setup at the host, held 0.1 ns past that edge
   * - reg_addr, reg_wdata, reg_wr
     - driven by the host from the rising edge of port ``word_clock``, settled 0.2 to 2.0 ns after it
   * - trim, boost, ctle_pd, start
     - settle within 4 ns of the launching register's clock; start is retimed in demux 0
   * - rst_n
     - asserted asynchronously, released through a two-stage synchroniser on ck4

Logic layout
~~~~~~~~~~~~

Bench ``flow`` (``signoff sim signoff/cutos.toml flow``, or ``make flow``) takes ``cutos_logic``
through the kit's stock OpenROAD flow with ``flow/run.sh`` and then times the routed layout at each
corner in a session of its own, on the flow's extracted parasitics, with a 5 % derate early and late
on cells and nets. The figures are from its run in the clean-clone ``.ci/run`` of commit 227bb80.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow (1.08 V, 125 °C)
     - fast (1.32 V, -40 °C)
   * - Worst setup slack
     - 0.424 ns
     - 0.817 ns
   * - Worst hold slack
     - 0.031 ns
     - 0.050 ns
   * - Standard cells (fill, decap and tap apart), area
     - 6726, 111872 um2
     -
   * - Die
     - 506.5 by 506.5 um
     -
   * - Detailed-routing DRC and antenna violations
     - 0
     -
   * - Flow cost on 4 threads, in the sign-off run beside the other benches
     - 2377 s wall, 2834 CPU s
     -

The flow's own report has no slew, capacitance or fanout violation. The parasitics come from the
flow's single OpenRCX rule set at both corners.

Wake sequencer
~~~~~~~~~~~~~~

States: 0 reset, 1 start (4 word clocks after start is raised), 2 calibration (ctle #1 powered
down, all seven samplers searched at once, time-out after 512 word clocks), 3 settle (16 word
clocks for ctle #1), 4 acquire (16 word clocks, or until the line goes idle), 5 track, 6 idle.
Outside acquire and track the data path is held in idle: no word, no count and no wrap. The hold
ends for the data path six word clocks after the sequencer leaves it, when every word let through
and the bit it is decoded against were sampled after the hold, so a line that was quiet through
the hold gives no word, however short the start state (calibration off from reset). A wake from
idle keeps the trim codes.

Calibration
~~~~~~~~~~~

Successive approximation on each sampler's trim code, all seven at once, from the sign bit down.
Each step waits 6 ck4 cycles for the trim and the demultiplexer to settle and then takes a majority
of 32 decisions; a tie of 16 counts as 0. The search runs on an offset-binary result of 0 to 63
(code = result - 32); a phase whose result ends at 0 or 63, where the decision never flipped, sets
its cal_fail bit.

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 18 14 58

   * - Address
     - Name
     - Reset
     - Bits
   * - 0
     - control
     - 0x07
     - 0 run, 1 cal_enable, 2 idle_enable, 3 trim_override, 4 recalibrate (write only, one word
       clock)
   * - 1
     - boost
     - 6
     - 2:0 CTLE boost code
   * - 2
     - status
     - 0
     - 2:0 state, 3 cal_done, 4 cal_timeout, 5 prbs_locked, 6 idle (read only)
   * - 3
     - cal_fail
     - 0
     - 6:0 one bit a phase (read only)
   * - 4 to 10
     - trim 0 to 6
     - 0
     - 5:0 the code at the sampler; a write sets the override code, used while trim_override is set
   * - 11
     - count_select
     - 0
     - 2:0 selects prbs_bits, prbs_errors, stuff_errors, wraps_forward or wraps_backward
   * - 12 to 15
     - count bytes 0 to 3
     - 0
     - the selected count, LSB first; reading byte 0 takes a snapshot of bytes 1 to 3 (read only)

Results over corners
--------------------

Every figure is from the run of the named bench in the clean-clone ``.ci/run`` of commit 260886f
(2026-12-23, empty HOME, alone on this machine's 8 cores, reference deck 8.05 CPU s), in which all
four configurations ended SIGNOFF PASS. The flow's figures (section *Logic layout*) are those of
the release run of commit a3f1bdd, where they are recorded; the same run of 260886f met the same
flow rows. Transistor figures use the extracted termination, CTLE and sampler and the
demultiplexer's schematic with the wire loads of its extracted placement, with the routes between
cells estimated; model figures come from the real-number model characterised on those netlists at
the same corner. Bench ``offset`` loads its sampler with the demultiplexer's input capacitance
(3, 49 and 48 fF on q, ck and ckb) in place of the circuit.

The three offset rows are from the clean-clone ``.ci/run`` of commit 89714ef (2026-12-24, empty
HOME, alone on this machine's 8 cores, reference deck 6.92 CPU s), in which all four
configurations ended SIGNOFF PASS, with the b2 caps of the drawn CTLE 0.45 um higher. Its 20
mismatch samples a corner are new draws, as the CTLE's extraction lists its devices in a new
order (section *Drawn termination and CTLE*). Every other row of this table was read in that
run's report and logs and is the same, but the lane's simulation cost (5.41, 4.60 and 8.91 CPU s
a UI at tt, ss and ff).

.. csv-table::
   :header: "Figure", "tt", "ss", "ff", "Limit", "Source"
   :widths: 34, 12, 12, 12, 14, 16

   "PRBS7 bit errors through channel and lane, 1000 ppm", "0", "0", "0", "0", "lane, extracted"
   "Bits compared, in order from the first lock", "277", "277", "277", "254 or more", "lane, extracted"
   "Pick wraps inside the checked bits, 16 or more compared bits after each", "2", "2", "2", "1 or more", "lane, extracted"
   "Inner eye at ctle #2, seven samplers firing", "229.6 mV", "227.0 mV", "210.3 mV", "80 mV at ss", "lane, extracted"
   "Model's eye at ctle #2 on the same pattern", "229.8 mV", "214.5 mV", "223.3 mV", "", "lane, model"
   "Eye difference, model against transistors", "0.9 %", "6.5 %", "6.2 %", "20 % or less", "lane"
   "Energy per bit, termination to demultiplexer outputs, with the clock sources", "9.91 pJ", "9.06 pJ", "10.90 pJ", "28 pJ at tt", "lane, extracted"
   "Of it, the seven clock sources", "0.35 pJ", "0.32 pJ", "0.36 pJ", "", "lane, extracted"
   "Lane simulation cost, truncation error factor 12", "6.12 CPU s a UI", "5.16 CPU s a UI", "10.05 CPU s a UI", "", "lane"
   "Inner eye at ctle #2 in the model, wake run", "229.5 mV", "214.0 mV", "221.0 mV", "80 mV", "model"
   "Wake from idle with kept codes, worst of 11 bursts (word clocks)", "12", "12", "12", "16 or less", "model"
   "Errors in 1,001,000 bits at +6000 and -6000 ppm", "0, 0", "0, 0", "0, 0", "0", "model"
   "Errors at +10000 and -10000 ppm (stretch)", "0, 0", "0, 0", "0, 0", "0", "model"
   "Trim codes found by the logic on the model's die", "-2 -4 -2 7 -5 -2 3", "-3 -6 -2 8 -6 -3 3", "-1 -4 -1 6 -4 -2 3", "", "model"
   "Worst sampler offset after trim, 20 mismatch samples (run of 89714ef)", "5.46 mV", "3.74 mV", "5.21 mV", "10 mV or less", "offset, extracted"
   "Untrimmed offset of sampler and ctle #2, sigma of 20 samples (run of 89714ef)", "6.89 mV", "6.70 mV", "7.63 mV", "10 mV (project; the model draws from 10 mV)", "offset, extracted"
   "Offset of ctle #1 at the sampler input, sigma of 20 samples (run of 89714ef)", "0.97 mV", "0.80 mV", "1.07 mV", "2 mV (project; the model draws from 2 mV)", "offset, extracted"
   "Sampler decision for 5 mV, demultiplexer load", "202.5 ps", "290.8 ps", "142.2 ps", "350 ps (locked); 300 ps (project)", "sampler, extracted"
   "Sampler trim step, largest", "2.69 mV", "2.64 mV", "2.87 mV", "3 mV (project)", "sampler, extracted"
   "Sampler trim range, smaller side", "56.7 mV", "47.4 mV", "70.1 mV", "45 mV (project)", "sampler, extracted"
   "Skew of the sampler's ck and ckb at the demultiplexer", "10.9 ps", "14.4 ps", "7.7 ps", "25 ps (project)", "sampler, extracted"
   "Sampler input capacitance", "15.5 fF", "15.0 fF", "15.9 fF", "", "sampler, extracted"
   "Sampler power with its clock buffer and the demultiplexer's clock load, 1 GHz", "548 uW", "494 uW", "611 uW", "", "sampler, extracted"
   "Return loss at the pad, worst to 500 MHz", "-30.9 dB", "-24.2 dB", "-25.2 dB", "-10 dB or better", "pad, extracted"
   "CTLE peaking at 500 MHz, codes 0 to 7", "5.3 to 7.6 dB", "5.8 to 7.7 dB", "4.5 to 7.1 dB", "3 to 9 dB", "ctle, extracted"
   "CTLE output pole, worst stage and code, ctle #2 with the lane's load", "2.29 GHz", "2.10 GHz", "2.45 GHz", "2 GHz or more", "ctle, extracted"
   "Shift of ctle #2's output common mode, ctle #1 off", "-31.6 mV", "-34.8 mV", "-28.1 mV", "±50 mV", "ctle, extracted"
   "Word load setup and hold margin in the demultiplexer, 1 GHz", "474, 167 ps", "363, 231 ps", "547, 116 ps", "positive", "demux, schematic"
   "The same at 0.5 GHz", "1474, 167 ps", "1363, 238 ps", "1548, 115 ps", "positive", "demux, schematic"
   "Data setup and hold margin of the shift register, 1 GHz", "474, 168 ps", "359, 211 ps", "547, 143 ps", "positive", "demux, schematic"
   "The same at 0.5 GHz", "1474, 168 ps", "1362, 211 ps", "1548, 144 ps", "positive", "demux, schematic"
   "q after ck4 of its own phase, first and last move, 1 GHz", "73 to 119 ps", "134 to 280 ps", "46 to 72 ps", "0 ps or more", "demux, schematic"
   "Phase 6's q after phase 0's ck4, 1 GHz and 0.5 GHz", "0.98, 0.92 UI", "1.14, 0.95 UI", "0.93, 0.89 UI", "1.2 UI or less", "demux, schematic"
   "Power of seven demultiplexers, 1 GHz and 0.5 GHz", "0.93, 0.47 mW", "0.87, 0.44 mW", "0.98, 0.49 mW", "2.1 mW at tt, 1 GHz", "demux, schematic"
   "Clock to start_out, worst hop, 1 GHz and 0.5 GHz", "135, 136 ps", "212, 196 ps", "94, 96 ps", "", "demux_chain, schematic"
   "Demultiplexers out of step after start, 1 GHz and 0.5 GHz", "0, 0", "0, 0", "0, 0", "0", "demux_chain, schematic"

The demultiplexer benches clock each demultiplexer through an extracted sampler with its inputs
held, as in the lane. Their figures rest on the wire loads of the demultiplexer's extracted
placement (180 fF in all, each net's figure in ``blocks/demux.spice``), not on an extraction of a
finished drawing, which is still open (``demux_drawn``). The ctle and pad benches load ctle #2 with the lane's 20 fF wire a side and
seven extracted samplers, three decided and four in reset.

The lane runs with the trim codes that the logic's calibration found on the model at the same
corner, with the extracted sampler's trip points and no mismatch, as the transistor lane has none.
Its TX delays put the model's wrap inside the checked bits of each of its two runs of 160 UI
(PRBS offsets 0x5A and 0x27), aimed at UI 115 and UI 140. The boost code is 6, picked by
``model/budget.py`` from the channel's S21 and the ctle bench's AC response at tt (the lowest code
within 1 % of the best eye); the half rate runs at code 4, the lowest within 1 % of the best eye
at 250 MHz. The model draws each sampler's offset from a stated 10 mV rms with a fixed seed and
ctle #1's from 2 mV, no smaller than bench ``offset`` finds on the extracted sampler (sigmas of
6.89, 6.70 and 7.63 mV, and of 0.97, 0.80 and 1.07 mV, at tt, ss and ff, in the run of commit
89714ef). The model at tt, ss and ff opens 0.81, 0.79 and 0.84 UI at 10^-12 with the sampler noise and
0.01 UI rms of random jitter of its characterisation (``make bathtub-corners`` on the release's
characterisation, recorded with the frequency-offset sweep in ``doc/sweeps.rst``).

Half-rate results over corners
------------------------------

The half-rate figures are from benches ``lane_half`` and ``model_half`` in the clean-clone
``.ci/run`` of commit 260886f: two runs of 105 UI a corner side by side (PRBS offsets 0x5A and
0x27, the model's wrap aimed at UI 80 and 100), the same cap of 20 ps on the time step and a
truncation error factor of 14. In the clean-clone ``.ci/run`` of commit 89714ef every row was
read and is the same, but the eye at ss (229.1 mV), the eye difference at ff (2.6 %), the model's
wake-run eye at ff (226.9 mV) and the lane's simulation cost (8.88, 8.32 and 11.54 CPU s a UI).

.. csv-table::
   :header: "Figure", "tt", "ss", "ff", "Limit", "Source"
   :widths: 34, 12, 12, 12, 14, 16

   "PRBS7 bit errors through channel and lane, 1000 ppm", "0", "0", "0", "0", "lane_half, extracted"
   "Bits compared, in order from the first lock, two runs", "176", "176", "176", "127 or more", "lane_half, extracted"
   "Pick wraps inside the checked bits, 16 or more compared bits after each", "2", "2", "2", "1 or more", "lane_half, extracted"
   "Inner eye at ctle #2, seven samplers firing", "234.7 mV", "229.2 mV", "222.8 mV", "80 mV at ss", "lane_half, extracted"
   "Model's eye at ctle #2 on the same pattern", "226.7 mV", "208.3 mV", "228.7 mV", "", "lane_half, model"
   "Eye difference, model against transistors", "3.4 %", "9.1 %", "2.7 %", "20 % or less", "lane_half"
   "Energy per bit, termination to demultiplexer outputs, with the clock sources", "14.99 pJ", "13.75 pJ", "16.51 pJ", "20 pJ at tt", "lane_half, extracted"
   "Power of the CTLEs and bias references (vddc)", "5.073 mW", "4.664 mW", "5.591 mW", "", "lane_half, extracted"
   "Power of the samplers with their clock buffers (vdds)", "1.879 mW", "1.698 mW", "2.082 mW", "", "lane_half, extracted"
   "Power of the demultiplexers (vddd)", "0.373 mW", "0.351 mW", "0.398 mW", "", "lane_half, extracted"
   "Power of the seven clock sources into the lane", "0.172 mW", "0.161 mW", "0.184 mW", "", "lane_half, extracted"
   "Lane simulation cost, truncation error factor 14", "10.28 CPU s a UI", "9.47 CPU s a UI", "13.15 CPU s a UI", "", "lane_half"
   "Inner eye at ctle #2 in the model, wake run", "225.3 mV", "207.2 mV", "227.0 mV", "80 mV", "model_half"
   "Wake from idle with kept codes, worst of 11 bursts (word clocks)", "12", "12", "12", "16 or less", "model_half"
   "Errors in 1,001,000 bits at +6000 and -6000 ppm", "0, 0", "0, 0", "0, 0", "0", "model_half"
   "Calibration after reset", "992.3 ns", "992.5 ns", "992.3 ns", "", "model_half"

Plots
-----

.. figure:: channel_loss.png

   Channel loss of the board trace with its pad and ESD capacitance (``channel/ladder.py``,
   ``make channel``).

.. figure:: eye_ss.png

   Eye at ctle #2 at the ss corner, the drawn blocks extracted and seven samplers firing (run
   0x5A of bench ``lane`` at ss in the clean-clone ``.ci/run`` of commit 96de133,
   ``python3 bench/plot_eye.py RAW ss doc/eye_ss.png --run-ui 160``; ``make lane eye
   EYE_CORNER=ss`` repeats it in a run of its own). The inner eye over the UI plotted is 228.9 mV;
   the bench measured 229.2 mV over the checked bits of both runs. The typical corner's eye is
   ``eye_tt.png``, from run 0x5A at tt in the same CI run (231.3 mV plotted).

.. figure:: eye_ss_half.png

   Eye at ctle #2 at the ss corner at 0.5 GBd (run 0x5A of bench ``lane_half`` at ss in the
   clean-clone ``.ci/run`` of commit 96de133, ``python3 bench/plot_eye.py RAW ss
   doc/eye_ss_half.png --rate half --run-ui 105``). The inner eye over the 62 UI plotted is
   231.2 mV; the bench measured 230.4 mV over the checked bits of both runs.

.. figure:: bathtub_tt.png

   Bathtub at ctle #2 in the model at tt with the sampler noise and random jitter it assumes
   (``model/plot_bathtub.py`` on bench ``model``'s tt characterisation). The ss and ff bathtubs
   are ``bathtub_ss.png`` and ``bathtub_ff.png`` (``make bathtub-plots``).

.. figure:: training_tt.png

   Offset calibration in the model at tt, each phase's trim code over the search
   (``model/plot_training.py`` on bench ``model``'s tt characterisation in the same run).

.. figure:: layout_sampler.png

   The drawn sampler with its clock buffer (``layout/plot_layout.py``, ``make layout-plot``).
