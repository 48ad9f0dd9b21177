Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below names the failing case, how bad it is, what was changed and which test or run
covers it. Findings R1 to R9 come from the first review. S1 to S3 come from a second reading of the
plan and the specification, and were taken on while the first lane was built. R10 to R13 come from
the review of the changes after the first lane. C1 to C8 are changes to the plan made while the
logic, the model and the corners were built, each with the run that shows it. C9 to C13 are
changes made while the sampler was drawn, extracted and put back into the lane. C14 and C15 came
with the logic's flow, C16 closed the ctle's misses at a crossed corner, and C17 came with the
drawn CTLE. R14 to R21 come from
the review of the release and were repaired with the half-rate mode. R22 to R26 come from the
review of the second phase: R23 to R25 were repaired with the half-rate mode, and R22 and R26
with the drawn termination and CTLE. R27 to R34 come from the review of the third-phase plan. R28,
R30, R31 and R34 were taken up with the cost of CI, R27 and R29 with the demultiplexer redesigned
for its drawing, and R32 and R33 wait for the receiver views. R35 is a fault found in the built
logic.

Every covering bench named here runs in CI at tt, ss and ff unless the row says otherwise. A
covering test that is not built yet is marked so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At reset the logic holds start low, every demultiplexer counter stops, ck4 of phase 0 stops,
       and the logic, which runs on that clock only, can never raise start.
     - high
     - Phase 0's counter (master) is never held and clocks the logic from power-up. Its start
       output passes two synchronising flip-flops and rises at count 0. Slaves hold their preset
       while start is low.
     - Bench ``demux_chain`` (seven demultiplexers from their DC state) at tt, ss and ff, row
       ``demux_start_chain``. The lane starts every block from its DC state and raises start at
       6.37 ns. The logic bench (``tb/logic_bench.py``) powers up the model with the slave
       counters held, and the Icarus reset test counts unknown outputs after reset (rows
       ``logic_failures`` and ``logic_unknown_outputs``).
   * - R2
     - Counter and shift register both move on ck, and q is loaded through ck4, one buffer delay
       later. The margin is a buffer delay less setup, of either sign.
     - high
     - q is loaded on ck with an enable decoded from the count, so the shift register has been
       stable for a whole UI. ck4 rises on the same edge.
     - Bench ``demux`` at tt, ss and ff with phase 0's ck4 load (60 fF), rows
       ``demux_word_setup``, ``demux_word_hold``, ``demux_data_setup`` and ``demux_data_hold``.
   * - R3
     - A backward wrap of the pick from 0 to 6 repeats a bit instead of emitting the new one,
       about 6000 times in 10\ :sup:`6` bits at -6000 ppm.
     - medium
     - The picker keeps the last UI of the previous pair and emits its phase-6 sample. A forward
       wrap drops the phase-0 sample of the first UI.
     - RTL testbench ``tb/rx_tb.sv`` at +6000 and -6000 ppm, with wraps counted in both directions
       and the payload compared in order. Bench ``model``: 10\ :sup:`6` bits and more at +6000 and
       -6000 ppm through the real RTL, rows ``errors_plus_6000ppm`` and ``errors_minus_6000ppm``.
   * - R4
     - 350 UI at 1000 ppm drift 0.35 UI, so in most start phases the transistor lane never wraps
       and the drop and keep paths never run on transistors.
     - medium
     - The lane takes its TX delay from the model's pick at the corner (change C4): each of its two
       runs puts the model's wrap at its own UI inside the checked bits. The bench counts the wraps
       after the first lock.
     - Row ``lane_phase_wraps`` at every corner.
   * - R5
     - No bench printed energy per bit, and the ±10000 ppm stretch runs were missing.
     - high
     - The lane deck feeds the CTLEs (with the bias reference), the samplers with their clock
       buffers and the demultiplexers from separate sources and prints energy per bit over the
       checked bits.
     - Row ``energy_typical``. Bench ``model`` prints the stretch rows ``errors_plus_10000ppm`` and
       ``errors_minus_10000ppm``.
   * - R6
     - ngspice devices are silent in transient, so a majority of 32 decisions repeats one decision.
       Whether a mismatch draw survives ``alterparam`` and ``reset`` must be shown.
     - medium
     - The offset bench finds trip points with a slow ramp and checks one trip point twice across a
       reset before it reports. Noise enters the model only.
     - Bench ``offset``: each sample's trip point is found twice across ``alterparam`` and
       ``reset`` and the run fails if it moved; row ``sampler_offset_trimmed``.
   * - R7
     - ctle #1 is powered down during calibration, so its offset reaches every sampler untouched.
       Small devices give about 17 mV of threshold error.
     - high
     - ctle #1 is sized for 2 mV rms or less at the sampler input (input devices of 15 µm\ :sup:`2`
       or more, large tails). The offset bench prints the error with ctle #1 on.
     - Bench ``offset`` at tt, ss and ff with 20 samples prints ``residual_mv`` with ctle #1 on,
       row ``sampler_offset_trimmed``.
   * - R8
     - Held UIs before idle decode as 1s and pack a false word, and idle fired during calibration.
     - medium
     - Idle enters at the sixth held UI, in acquire and track only. Decoded bits pass a 5-bit delay,
       so held UIs are dropped. In idle the pick is frozen and word_valid, the stuffing-error
       count and the checker stop.
     - ``tb/rx_tb.sv`` bursts with idle gaps and wake; the logic bench's burst case; bench
       ``model``, row ``wake_from_idle``.
   * - R9
     - A sampler whose calibration failed still votes and can be picked.
     - medium
     - A phase with cal_fail set is masked. The vote copies the previous phase's sample into it and
       the pick never lands on it.
     - ``tb/rx_tb.sv`` with one phase masked and its sampler stuck, at +6000 and -6000 ppm. The
       logic bench puts one sampler beyond the trim range, checks that it is flagged and masked
       and that the link stays error-free, row ``logic_calibration_failure_case``.
   * - S1
     - A missed 1 UI pulse after a 5 UI run gives six held UIs, idle is entered, the two wrong bits
       are dropped in the 5-bit delay and the self-synchronising checker locks again with no error
       counted.
     - high
     - The lane bench compares the delivered payload with the sent one in order, from the first
       lock to the end with no realignment, and counts every short word (an idle entry inside a
       burst) as an error.
     - Bench ``lane`` and ``tests/test_measure.py``; bench ``model`` compares the same way
       (``model/run.py`` and ``tests/test_model.py``).
   * - S2
     - A fast transmitter with a payload that needs no stuffing delivers 8.008 bits a word clock at
       +1000 ppm, and after about 1000 word clocks two words fall in one clock and one is lost.
     - medium
     - The packer has a second word output with its own valid flag, used in a clock where it holds
       16 bits or more.
     - ``tb/rx_tb.sv`` with 3000 words of 0x00 and 0x55 at +1000 and +6000 ppm.
   * - S3
     - Idle entry cleared the packer and dropped up to 7 payload bits at the end of a burst.
     - medium
     - On idle entry the packer's remaining bits leave as a short word with its bit count
       (word_bits) before the packer is cleared.
     - ``tb/rx_tb.sv`` with burst lengths giving each of the eight remainders.
   * - R10
     - The landed trim unit was about 20 mV a step (trip points at 2.5, 23, 47, 79, 135 and 243 mV
       for codes 0, 1, 2, 4, 8 and 16), so the SAR left up to one step and the sampler bench's
       search could not bracket the range.
     - high
     - The trim became binary MOS varactors on dp (positive codes) and dn (negative codes), with
       the SR latch in which each StrongARM output drives both q and qb, the opposite side through
       an inverter, with weak keepers (63 transistors with the clock buffer).
     - Bench ``sampler`` at tt, ss and ff brackets the trip point at every code and the 5 mV
       decision with the demultiplexer as load: rows ``sampler_decision``, ``sampler_trim_step``,
       ``sampler_trim_range`` and ``sampler_trim_monotonic``. Bench ``offset``, row
       ``sampler_offset_trimmed``.
   * - R11
     - A trip-point ramp at every code of 20 samples at three corners would cost 210 to 320 CPU
       minutes.
     - high
     - The offset bench runs offset_cal's search as clocked decisions with ctle #1 powered down,
       two decisions a step (change C6), and ramps only the final code, once before and once after
       a reset.
     - Bench ``offset``; its 60 runs cost 27.7 CPU minutes when first run in full.
   * - R12
     - The demultiplexer of 254 transistors made most of the lane's devices, and the lane cost 12.4
       CPU s a UI.
     - medium
     - The demultiplexer is 150 transistors of dynamic flip-flops, a binary counter and word
       latches (change C8). The lane takes its TX delay from the model and runs two runs of 160 UI
       in parallel at PRBS offsets 0x5A and 0x27.
     - Bench ``lane`` prints ``cpu_s_per_ui``; ``.ci/run`` prints its wall time and CPU minutes.
       Benches ``demux`` and ``demux_chain`` at tt, ss and ff.
   * - R13
     - The destuffer woke during calibration, when the search flips the samplers, and held UIs
       decoded as 1s, with stuffing errors, false words and wraps after every power-up.
     - medium
     - Outside acquire and track, wake_seq holds the data path in idle, so no word, count or wrap
       is made, and the counts start from zero at the first acquire after calibration.
     - Logic bench case: power-up and calibration on a perfect line, then zero stuffing errors,
       zero words and zero wraps before the first burst; row ``logic_failures``.
   * - C1
     - The review left open the kickback between seven samplers that search at once.
     - low
     - None needed: seven samplers on one ctle #2 in a run of the offset deck at tt (outside CI)
       moved the residual by about 1.2 mV, against 5.8 mV for the worst sample with one sampler.
     - The run is recorded in the design notes (offset bench). No CI bench holds seven samplers
       under mismatch.
   * - C2
     - The review left open ctle #1's headroom at line common modes of 0.8 and 1.0 V.
     - medium
     - The pad and ctle decks take the line common mode as a parameter (``linecm``).
     - ``make crossed`` outside CI; its results are in the crossed-corner table of the design notes.
       The line common mode's one miss (ctle #2's common-mode shift at 1.0 V) closed with C16.
   * - C3
     - Crossed corners put the peaking of code 7 at 9.66 dB a stage (limit 9 dB).
     - medium
     - The boost bank became 0.13, 0.27 and 0.54 pF across; code 6 is the default.
     - Bench ``ctle`` at tt, ss and ff, rows ``ctle_peaking_low`` and ``ctle_peaking_high``;
       ``make crossed``.
   * - C4
     - A TX delay from a transistor probe cost a run of its own, and a single wrap aim left the
       first run of the model's TX delay with no wrap in the checked bits.
     - medium
     - The lane takes its trim codes from the logic's calibration on the model at the corner and
       its TX delays from the model's pick, with the model's wrap put at UI 95 in one run and UI
       125 in the other.
     - Bench ``lane``, row ``lane_phase_wraps`` at tt, ss and ff; row ``model_agreement``.
   * - C5
     - The pick wrapped forward and straight back at the 6/0 boundary when edges straddled two
       positions (4 backward wraps beside 127 forward ones at +6000 ppm).
     - medium
     - A move across the boundary needs two more edges at the new peak than at the old one, and
       a crossing is counted as a wrap only after three windows in a row that held edges, so the
       pick's move onto a new burst is not counted.
     - Logic bench at ±6000 ppm; bench ``model`` at ±6000 and ±10000 ppm; the planted fault
       ``vote_drops_last_ui`` is caught by row ``logic_failures``.
   * - C6
     - A silent sampler with 1 to 4 mV of hysteresis gives alternating decisions inside that band,
       which a majority of 32 counts as a tie, a 0.
     - low
     - The offset bench keeps a bit only on two decisions of 1 in a row; offset_cal keeps the
       majority of 32 with a tie counted as 0.
     - Bench ``offset``, and the logic bench's calibration cases.
   * - C7
     - Dynamic nodes of the demultiplexer have no DC path, and the lane's operating point failed.
     - low
     - Every deck that holds a demultiplexer sets a shunt on every node: 10 Gohm (0.12 nA at vdd)
       in the lane, demux, demux_chain, sampler and characterisation decks, 100 Mohm in the offset
       bench, whose trip bracket it leaves unchanged.
     - Benches ``lane``, ``demux``, ``demux_chain``, ``sampler`` and ``offset`` reach their
       operating points at tt, ss and ff and at the crossed corners.
   * - C8
     - The first dynamic demultiplexer loaded the word from a master latch that opened 100 ps
       before the word window closed (word setup -53 ps at tt), its counter could not be written
       at ss and -40 C, and its start synchroniser's keeper left the slaves a UI late there.
     - high
     - The word latches read the register as it stands after the load edge; the counter's master
       keepers are clocked off while the master is open; the start synchroniser holds its own
       output through a select instead of a keeper; the word latch keepers are 2 um long.
     - Benches ``demux`` and ``demux_chain`` at tt, ss and ff and at the four crossed corners.
   * - C9
     - The plan's offset trim of binary MOS varactors in units of 0.15 um: drawn, the 62 units'
       contacts put 6.5 fF of fixed wiring on dp and dn, and the range fell from 51 to 25 mV at
       ss with two reversals (extracted).
     - high
     - Each bit is one varactor finger a half (one for bit 0), l = 0.2 um, in one row mirrored about
       bit 0 beside the core; bits 3 and 4 are 4 % and 6 % short of their units so that no step
       exceeds the mean by much. The switches sit in the clock rows below the bank.
     - Sampler bench rows ``sampler_trim_step``, ``sampler_trim_range`` and
       ``sampler_trim_monotonic`` at tt, ss and ff on the extracted sampler; the planted fault
       ``sampler_trim_bits_crossed``; offset bench row ``sampler_offset_trimmed``.
   * - C10
     - The drawn input pair needs matching and a symmetric load on dp and dn; a first layout with
       dn's bar beside the tail's clock had a code 0 offset of -4.1 mV at ss.
     - medium
     - Eight fingers a side of 1.25 um in units of two (A B B A A B B A) with an off dummy finger
       at each end (in the schematic, between tail and vss); dp's and dn's bars cross over at the
       centre of the pair.
     - LVS in ``signoff run signoff/sampler.toml``; sampler bench ``offset_mv`` at tt, ss and ff;
       offset bench row ``sampler_offset_trimmed``; the planted fault
       ``sampler_crossover_via_missing`` is caught by LVS.
   * - C11
     - The drawn sampler's wiring slowed the decision: 328.5 ps at ss extracted, against 264 ps on
       the schematic. The plan budgets 300 ps on the schematic and 350 ps drawn.
     - medium
     - The tail is 21 um in twenty fingers, and the clock buffer, the latch nmos, the lp and ln
       reset and the SR latch are 1.5 times their first widths (22 % more power). The locked row
       ``decision_time`` holds the drawn sampler to 350 ps, and the project's row
       ``sampler_decision``, judged on the drawn sampler, to 300 ps (290.1 ps at ss).
     - ``signoff run signoff/sampler.toml`` (row ``decision_time`` at tt, ss and ff); row
       ``sampler_decision`` in ``signoff run signoff/cutos.toml`` at tt, ss and ff.
   * - C12
     - The pad, ctle and offset benches stood the seven sampler inputs in by 12 fF (9.15 fF in the
       offset bench); the drawn sampler's input is 15.8 fF at ff.
     - low
     - They take 16 fF a sampler input, the drawn sampler's largest over the corners.
     - Rows ``return_loss``, ``ctle_output_pole`` (2.43 GHz at ss) and ``sampler_offset_trimmed``.
   * - C13
     - With the drawn sampler the transistors wrap 20 to 30 UI before the model's pick, so a wrap
       aimed at UI 95 fell before the lock and the lane counted none at tt.
     - medium
     - The lane's two runs aim the model's wrap at UI 115 and UI 140.
     - Bench ``lane``, row ``lane_phase_wraps`` at tt, ss and ff.
   * - C14
     - The word clock came straight from the divide-by-2 register. The stock flow's tree builder
       cannot start a generated clock there, skipped the net because it also drove the port buffer
       of ``word_clock``, and left 800 clock pins unbuffered (setup -17.9 ns at the slow corner).
     - high
     - The divider's output passes an AND gate with the synchronised reset before it clocks
       anything (no cycle changes, as the register is held at 0 in reset), the generated clock sits
       on the gate's output with the gate's reset input disabled for timing, and the tree is built
       of buf_8 and buf_16.
     - Bench ``flow``, rows ``setup_slack_slow``, ``hold_slack_slow``, ``setup_slack_fast``,
       ``hold_slack_fast``, ``flow_derate`` and ``route_violations`` (one run, no process corner);
       the RTL testbenches, the reset test and bench ``logic`` give the same figures as before the
       gate.
   * - C15
     - The plan gives the words' and the register port's timing against nothing, and the trim,
       boost, ctle_pd and start outputs feed analog circuits with no clock of their own.
     - medium
     - The host takes words, flags, status and register reads on the rising edge of the word clock
       as it leaves port ``word_clock``, one word clock after they were sent (1.0 ns of wire and
       setup, 0.1 ns of hold), and drives the register port from that edge (0.2 to 2.0 ns). The
       analog controls settle within 4 ns of the launching register's clock and have no hold
       check. The reset release has no removal check against the word clock, whose first edge
       comes one ck4 period after it. All in ``flow/constraint.sdc`` and the datasheet.
     - Bench ``flow`` (the six rows above).
   * - C16
     - At fast transistors, worst-case passives and -40 C (outside the locked corners), ctle #2's
       output pole fell to 1.92 GHz with the drawn sampler's load, and its output common mode
       moved by -50.3 mV when ctle #1 powered down with the line at 1.0 V.
     - low
     - Cross-coupled 10 fF neutralisation capacitors from each output to the opposite gate, a 7 ohm
       resistor under each tail (72 ohm under the reference diode) and a 20 kohm resistor across
       the sources (2.18 GHz and -42.6 mV there).
     - ``make crossed`` (outside CI); rows ``ctle_output_pole``, ``ctle_calibration_common_mode``,
       ``ctle_peaking_low``, ``ctle_peaking_high``, ``return_loss`` and ``sampler_offset_trimmed``
       at tt, ss and ff in CI.
   * - C17
     - Drawn, the CTLE's input pair of 10 fingers has no exact common centroid in units of two.
     - low
     - The pair has 8 fingers of the same W/L (A B B A A B B A), the boost switches 5 fingers of
       the same W so that each switch node gets three strips, and the end fingers of the pair and of each tail row are off dummies that stand
       in the schematic. The ctle's wire estimates left its schematic, and the routes between cells
       are estimated in the lane and the benches (R26).
     - LVS in ``signoff run signoff/ctle.toml``; rows ``ctle_output_pole``, ``ctle_peaking_low``,
       ``ctle_peaking_high`` and ``ctle_calibration_common_mode`` on the extracted CTLE at tt, ss
       and ff in CI (commit 96de133).
   * - R14
     - The ctle and pad benches hung 112 fF a side on ctle #2 for seven sampler inputs but left out
       the lane's 20 fF fan-out wire, so the output pole read about 7 % high (2.43 GHz at ss).
     - medium
     - Both benches load ctle #2 as the lane does at any instant: the 20 fF wire a side and seven
       extracted samplers, three decided with the clock high and four in reset, each with its
       demultiplexer's input capacitance. The characterisation's ctle deck holds the same load.
       The pole is 2.27 GHz at ss, and 2.00 GHz at the crossing ff_wcs (1.98 GHz with the line at
       0.8 V, in ``signoff/pending`` as a crossed-corner miss).
     - Benches ``ctle`` and ``pad`` at tt, ss and ff, rows ``ctle_output_pole`` and
       ``return_loss``; ``make crossed`` for ff_wcs (outside CI).
   * - R15
     - The demultiplexer benches made ck and ckb with their own inverters and pass gate, loaded by
       the demultiplexer alone, so the margins were never measured with the sampler's real clock
       crossing and StrongARM load.
     - medium
     - Both benches clock the demultiplexer through a sampler instance (extracted) with its inputs
       held, one per phase in the start chain, at 1 GHz and 0.5 GHz. The sampler bench's
       ``ck_skew_ps`` is a row.
     - Benches ``demux`` and ``demux_chain`` at tt, ss and ff at both rates (``at`` on their rows);
       row ``sampler_clock_skew``.
   * - R16
     - Wraps were counted to the end of the replay, so a wrap with few or no compared bits after it
       could meet ``lane_phase_wraps``.
     - low
     - A wrap counts when its bits, which reach the delivered words 6 word clocks after the logic
       counts it, lie inside the compared bits and 16 or more compared bits follow them. The bench
       prints each counted wrap's word clock and the compared bits after it.
     - Benches ``lane`` and ``lane_half``, rows ``lane_phase_wraps`` and ``lane_half_phase_wraps``;
       unit tests in ``tests/test_lane.py`` (the rule, and the 6 word clocks measured on the replay
       at ±6000 ppm).
   * - R17
     - The energy figure left out the power that the seven bench clock phases put into the clock
       buffers (about 250 um of gate).
     - low
     - Each phase reaches its lane pin through a probe, and the energy adds the power its source
       delivers over the checked bits (0.34 pJ a bit at tt at either rate).
     - Benches ``lane`` and ``lane_half``, rows ``energy_typical`` and ``energy_half_typical``;
       unit tests of ``line/measure.delivered_power`` (C V\ :sup:`2` f of a clock into a gate at
       two rates, the wrong sign, a window outside the run).
   * - R18
     - The model compared bits up to the shorter stream, so bits sent but never delivered after the
       first lock were not errors.
     - medium
     - Where the whole payload lies on the model's line (bench ``model``, bench ``model_half``, the
       logic bench), every sent bit after the first lock that was not delivered is an error.
     - Benches ``model`` and ``model_half``; unit tests of ``compare_in_order`` and ``check_bits``
       with a truncated delivery.
   * - R19
     - The lane took the trim codes from the model's calibration but dropped its cal_fail flags.
     - low
     - The lane stops with a message naming the flagged phase.
     - Benches ``lane`` and ``lane_half``; unit test with a flagged phase.
   * - R20
     - The transistor deck read the boost code from the budget and the model used the register's
       reset value, so the two could differ without a failure.
     - low
     - ``model/budget.json`` keeps one code a rate (6 at the full rate, 4 at the half rate), read by
       ``line/rates.py``. The model writes it to the boost register after reset, checks that the
       logic holds it, and the deck uses the same code.
     - Benches ``lane``, ``lane_half``, ``model`` and ``model_half``, rows ``model_agreement`` and
       ``model_agreement_half``; unit tests in ``tests/test_rates.py``.
   * - R21
     - The model's offset sigmas were stated, not measured at the corner.
     - low
     - The stated 10 mV and 2 mV stay. Bench ``model`` prints them, and bench ``offset`` prints each
       sample's untrimmed offset of sampler and ctle #2 and ctle #1's offset, whose sigmas rows hold
       at or below the stated ones.
     - Bench ``model``; bench ``offset`` at tt, ss and ff with 20 samples, rows
       ``sampler_offset_sigma`` and ``ctle1_offset_sigma``.
   * - R22
     - A circuit fault on a drawn block no longer reaches what signoff simulates, so the CTLE fault
       would stop moving ``model_eye`` once the ctle is drawn.
     - high
     - A circuit fault on a drawn block changes its layout script too and rebuilds the layout, as the
       trim fault already does.
     - Fault ``ctle_loads_half_length`` draws the loads at half length in ``layout/ctle.tcl`` and
       the schematic alike (``build = "make layout"``) and must fail ``model_eye`` in
       ``signoff run signoff/cutos.toml``; bench ``model`` at tt on the patched copy gave 63 mV
       (``signoff sim``), and the clean-clone ``.ci/run`` of commit 96de133 caught it with the
       other two faults.
   * - R23
     - Benches ``lane_half`` and ``model_half`` left at the full rate, or a model run at 0 ppm or at
       one sign twice, would meet every half-rate row.
     - medium
     - Each bench prints the UI its sources were written with, and the model bench the offsets it
       ran; locked rows hold them.
     - Rows ``lane_half_ui``, ``model_half_ui``, ``offset_plus_half`` and ``offset_minus_half``.
   * - R24
     - A 10 pJ stretch row for the half rate could not be met with 2 mA tails, and a halved tail had
       no port.
     - medium
     - No stretch row; the halved tail is later work.
     - Row ``energy_half_typical`` (20 pJ) on bench ``lane_half`` at tt.
   * - R25
     - One half-rate run at the 20 ps cap would break the CI aims.
     - medium
     - The cap does not set the half rate's cost: a 40 ps cap took 14 % more iterations than 20 ps,
       all in rejected steps. The lane runs at 20 ps at both rates with ngspice's truncation error
       factor at 14 at the half rate and 12 at the full rate, where 14 let the time step collapse at
       ff; 14 takes 21 % (half rate) and 38 % (full rate) off the iterations of the default 7, and
       that control is checked against half the cap at the default factor. The half rate makes two
       runs of 105 UI a corner side by side, not one of 170, so that no single run sets CI's wall
       time. The CI aims are still missed (``ci_cost`` in ``signoff/pending``).
     - ``make timestep`` (outside CI, recorded in the design notes, run on commit 163c32f with the
       factor at 12 at the full rate and 14 at the half rate); ``.ci/run`` prints its wall time and
       CPU minutes.
   * - R26
     - Once the ctle and termination are drawn, the routes between cells fall out of every netlist.
     - low
     - The ctle's wire estimates left its schematic with its layout. Routes between cells are
       estimated in ``blocks/lane.spice`` and in the benches that join cells (``pad``, ``ctle``,
       ``offset`` and the characterisation's ``char_ctle``): 15 fF a side from the pad to the
       termination and ctle #1, 10 fF from ctle #1 to ctle #2, and the 20 fF fan-out wire.
       ``signoff/term.toml`` lists the drawn ctle as its load.
     - Benches ``pad``, ``ctle``, ``offset``, ``lane`` and ``lane_half`` at tt, ss and ff; bench
       ``pad`` in ``signoff/term.toml`` and bench ``ctle`` in ``signoff/ctle.toml``.
   * - R27
     - The demultiplexer was sized for wire loads that no drawing reaches: 45 fF of estimates against
       381 to 501 fF in three drawings, which lost words at 1 GHz.
     - high
     - Redesigned for its drawing. ``layout/demux.tcl`` draws each kind of cell once and places
       the 150-transistor block in three rows, ``make demux-placement`` extracts it, and
       ``blocks/demux.spice`` takes its wire loads from that extraction net by net (180 fF in all).
       Flip-flops of transmission gates written every half UI, a two-flip-flop Johnson counter and
       the word loaded into flip-flops through a one-gate enable, each device sized against the
       drawn loads. The drawing completed, checked and extracted stands in ``signoff/pending`` as
       ``demux_drawn``.
     - Benches ``demux`` and ``demux_chain`` at tt, ss and ff at both rates on the schematic with
       the placement's loads (rows ``demux_pattern``, ``demux_word_setup``, ``demux_word_hold``,
       ``demux_data_setup``, ``demux_data_hold``, ``demux_power`` and ``demux_start_chain``);
       bench ``sampler`` in ``signoff/sampler.toml`` with the new demultiplexer as its load; both
       lanes. Not built yet: ``signoff/demux.toml`` and the benches on the extraction
       (``demux_drawn``).
   * - R28
     - CI had no room to grow: 93 min 20 s and 670.5 CPU minutes (commit 38be117) and 102 min 42 s
       and 756.3 CPU minutes (commit 3a20911) on an idle 8-core machine, against 120 minutes a
       landing.
     - high
     - ``.ci/run`` runs a fixed reference deck first and prints its CPU seconds, and prints each
       bench's CPU minutes and the longest single run from /proc samples. Each bench runs in one
       configuration, the offset bench's demultiplexer is its input capacitance, bench
       ``demux_chain`` ends after one check of every phase, and cutos gets three workers a core.
       The 30-minute aim stays in ``signoff/pending`` as ``ci_cost``.
     - ``.ci/run``'s cost print; the before-and-after table in the design notes, section *Cost of CI*.
   * - R29
     - A word load half a UI from the shift would move q out of the capture window, and Johnson
       presets loaded as binary counts would put phases 1 and 4 one UI off.
     - medium
     - The word loads on the edge on which ck4 rises, through en, a NOR of ck4 and j0, and q is one
       inverter after the word flip-flops. The presets are the Johnson states 00, 01 and 11 in the
       lane, bench ``demux_chain`` and the model, which decodes them back to counts.
     - Bench ``demux``, rows ``demux_q_early`` (q changes 0 ps or more after ck4) and
       ``demux_q_late`` (phase 6's q within 1.2 UI of phase 0's ck4) at tt, ss and ff and both
       rates, with the planted fault ``word_loaded_on_falling_edge`` (the word flip-flops on the
       falling edge) caught by ``demux_q_late``; bench ``demux_chain`` (row
       ``demux_start_chain``); the logic bench; bench ``flow``.
   * - R30
     - The plan's 60-minute ceiling did not follow from its levers, one of which had been measured as
       a loss.
     - high
     - Ceiling 75 minutes; each bench's CPU measured and printed; the half rate keeps two runs of
       105 UI a corner, since one of 150 UI would be the longest run of CI; merged fingers counted
       only with a measured gain and a comparison at every corner.
     - ``.ci/run``'s cost print (each bench, the longest single run, the total).
   * - R31
     - The merged-finger check could not see what merging changes: the kit multiplies junction
       areas by m, Magic gives a shared net's area to one finger, and the first check ran at tt only.
     - medium
     - Areas and perimeters shared out per finger, computed junctions (``as`` of 0) merged only
       with each other, and merged against unmerged by transient. Screened at tt to 40 ns (design
       notes, section *Cost of CI*), about a fifth cheaper with the ck-gated fingers kept; not on the
       main line until compared at tt, ss and ff and both rates.
     - The AC test of a merged group's junction capacitance on branch ``merge-fingers``; the
       three-corner comparison is not run yet (``ci_cost``).
   * - R32
     - The jitter-tolerance plateau was neither the specification's nor inside the plan's budget.
     - medium
     - Not built yet. The plan's mask stands in ``signoff/pending`` as ``receiver_views``.
     - Not built yet (the model's tolerance search and the mask points in CI).
   * - R33
     - A valid-word repair at the rate change alone would leave the same fault at wake.
     - medium
     - Not built yet (``receiver_views``, with ``rate_change_first_word``).
     - Not built yet (logic bench wake cases across the 6 to 0 boundary, row ``wake_from_idle``).
   * - R34
     - The lane deck did not always simulate at ff: outside the project, another clock offset and TX
       delay stopped it at 72.5 ns on a 2.5e-23 s step at pad_p.
     - medium
     - Traced at ff with the factor at 14, where run 0x27 stopped at 28.2 ns: a Newton iterate held
       NaN, ngspice retried every smaller step from it, and the message named pad_p as the first
       node that still moved. The deck reruns a transient that stopped short from power-up at a
       tighter factor (design notes, section *Cost of CI*).
     - ``make lane-robust``: the full-rate lane at ff for TX delays of 0.1, 0.43 and 0.77 UI at
       +6000 and -3000 ppm, 160 UI each, recorded in the design notes.
   * - R35
     - Calibration off straight after reset, line idling high: a never-sent one-bit word flagged
       valid in acquire.
     - low
     - The data path's hold ends six word clocks late, once its words were sampled after it.
     - Logic bench (no corner), row ``logic_quiet_line_words``.
