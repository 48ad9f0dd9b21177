Cutos receiver slice
====================

Cutos receives one NRZ lane at 1 GBd and delivers 8-bit words at 125 MHz with a word-valid flag.
It is built in IHP SG13G2 1.2 V CMOS. The line is DC coupled and terminated in 50 ohm a leg. Two
source-degenerated CTLE stages equalise a board trace of 14 dB loss at 500 MHz. Seven StrongARM
samplers fire at full rate on bench clock phases 1/7 UI apart, and each feeds a 1:4 transistor
demultiplexer. The logic counts transitions over 7 phases by 7 bits, picks the data phase and
decodes NRZI, removes the stuffed zeros and packs words.

Every figure below names the run that made it and says whether it comes from the model, a
schematic or an extracted layout. The sampler with its clock buffer is drawn and extracted, and
the lane and the model's characterisation use its extracted netlist in all seven phases; the
termination, the CTLEs and the demultiplexers are schematics.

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
     - 1 GBd NRZ, NRZI coded, a zero stuffed after four ones (no run longer than 5 UI)
   * - Line
     - DC coupled, 50 ohm a leg; the bench transmitter is a 50 ohm driver of 800 mVppd with 50 ps
       edges into a board trace of 14 dB loss at 500 MHz with 200 fF at each end
   * - Clock phases
     - seven phases of 1 GHz, 1/7 UI apart, at a frequency offset from the data (1000 ppm on
       transistors, ±6000 ppm in the model)
   * - Logic clocks
     - ck4 of phase 0 at 250 MHz, the word clock at 125 MHz divided from it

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
     - 150 transistors: 4-bit shift register of dynamic flip-flops, binary counter with
       clocked master keepers, four word latches open while ck is high in count 0 (the word holds
       the bit taken at the load edge and the three before it, q0 the oldest), ck4 at 250 MHz
       rising with the word, start chain 0, 3, 6, 2, 5, 1, 4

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

``signoff run signoff/sampler.toml`` (SIGNOFF PASS): no violation in the kit's KLayout deck
(density and antenna rules not run), LVS match of 65 devices and 15 ports, area 874.9 um2 (40.6
by 21.6 um), 160.6 fF of wiring capacitance in the capacitance-only extraction, and the planted
fault ``sampler_crossover_via_missing`` caught by LVS. The sampler bench loads it with a
demultiplexer's schematic.

.. list-table:: Sampler bench, schematic (``signoff sim signoff/cutos.toml sampler --corner tt,ss,ff --schematic``) against extracted layout (``signoff run signoff/sampler.toml``)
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
     - 186.3 ps
     - 227.0 ps
     - 264.4 ps
     - 328.5 ps
     - 132.1 ps
     - 159.7 ps
   * - Input capacitance, evaluate and reset mean
     - 12.3 fF
     - 15.4 fF
     - 11.6 fF
     - 14.8 fF
     - 12.9 fF
     - 15.8 fF
   * - Trim step, largest
     - 3.81 mV
     - 2.73 mV
     - 3.33 mV
     - 2.64 mV
     - 4.54 mV
     - 2.71 mV
   * - Trim range, smaller side
     - 98.9 mV
     - 56.5 mV
     - 85.4 mV
     - 47.5 mV
     - 116.3 mV
     - 69.9 mV
   * - Power with the clock buffer, 1 GHz
     - 326 uW
     - 379 uW
     - 287 uW
     - 338 uW
     - 373 uW
     - 427 uW

The varactors are sized for the drawn sampler, whose dp and dn carry 9.7 fF of wiring; on the
schematic alone the same widths give larger steps than the project's 3 mV. The plan budgets the
decision at 300 ps on the schematic and 350 ps drawn; the locked row ``decision_time`` holds the
drawn sampler to 350 ps, and the project's row ``sampler_decision`` (300 ps) stands out of reach
in ``signoff/pending``.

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
     - first word of the clock, LSB first; word_bits below 8 marks the short word at idle entry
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
on cells and nets. The figures are from its run on this commit's sources.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow (1.08 V, 125 °C)
     - fast (1.32 V, -40 °C)
   * - Worst setup slack
     - 0.578 ns
     - 0.819 ns
   * - Worst hold slack
     - 0.018 ns
     - 0.053 ns
   * - Standard cells (fill, decap and tap apart), area
     - 6685, 110582 um2
     -
   * - Die
     - 503.8 by 503.8 um
     -
   * - Detailed-routing DRC and antenna violations
     - 0
     -
   * - Flow cost on 4 threads
     - 316 s wall, 861 CPU s
     -

The flow's own report has no slew, capacitance or fanout violation. The parasitics come from the
flow's single OpenRCX rule set at both corners.

Wake sequencer
~~~~~~~~~~~~~~

States: 0 reset, 1 start (4 word clocks after start is raised), 2 calibration (ctle #1 powered
down, all seven samplers searched at once, time-out after 512 word clocks), 3 settle (16 word
clocks for ctle #1), 4 acquire (16 word clocks, or until the line goes idle), 5 track, 6 idle.
Outside acquire and track the data path is held in idle: no word, no count and no wrap. A wake
from idle keeps the trim codes.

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

Plots
-----

.. figure:: channel_loss.png

   Channel loss of the board trace with its pad and ESD capacitance (``channel/ladder.py``,
   ``make channel``).

.. figure:: eye_ss.png

   Eye at ctle #2 at the ss corner, seven extracted samplers firing (bench ``lane`` at ss,
   ``bench/plot_eye.py``).

.. figure:: bathtub_tt.png

   Bathtub at ctle #2 in the model at tt with the sampler noise and random jitter it assumes
   (``model/plot_bathtub.py`` on bench ``model``'s tt characterisation). The ss and ff bathtubs
   are ``bathtub_ss.png`` and ``bathtub_ff.png`` (``make bathtub-plots``).

.. figure:: training_tt.png

   Offset calibration in the model at tt, each phase's trim code over the search
   (``model/plot_training.py``).

.. figure:: layout_sampler.png

   The drawn sampler with its clock buffer (``layout/plot_layout.py``, ``make layout-plot``).
