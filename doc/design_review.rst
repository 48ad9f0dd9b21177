Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below names the failing case, how bad it is, what was changed and which test or run
covers it. Findings R1 to R9 come from the first review. S1 to S3 come from a second reading of the
plan and the specification, and were taken on while the first lane was built.

A covering test that is not built yet is marked so, and its part stands in ``signoff/pending``.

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
       6.37 ns. The logic bench and Icarus reset test with the model demultiplexer are not built
       yet.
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
       and the payload compared in order. The model rows at ±6000 ppm are not built yet.
   * - R4
     - 350 UI at 1000 ppm drift 0.35 UI, so in most start phases the transistor lane never wraps
       and the drop and keep paths never run on transistors.
     - medium
     - A 16 UI probe run of the lane measures the path delay and the sampling clock at the
       corner, and the TX delay is set so that the 6 to 0 wrap falls at UI 160, the middle of the
       checked bits. The bench counts the wraps after the first lock.
     - Row ``lane_phase_wraps`` at every corner.
   * - R5
     - No bench printed energy per bit, and the ±10000 ppm stretch runs were missing.
     - high
     - The lane deck feeds the CTLEs (with the bias reference), the samplers with their clock
       buffers and the demultiplexers from separate sources and prints energy per bit over the
       checked bits.
     - Row ``energy_typical``. The stretch rows wait for the model bench, not built yet.
   * - R6
     - ngspice devices are silent in transient, so a majority of 32 decisions repeats one decision.
       Whether a mismatch draw survives ``alterparam`` and ``reset`` must be shown.
     - medium
     - The offset bench finds trip points with a slow ramp and checks one trip point twice across a
       reset before it reports. Noise enters the model only.
     - Offset bench and row ``sampler_offset_trimmed``, not built yet.
   * - R7
     - ctle #1 is powered down during calibration, so its offset reaches every sampler untouched.
       Small devices give about 17 mV of threshold error.
     - high
     - ctle #1 is sized for 2 mV rms or less at the sampler input (input devices of 15 µm\ :sup:`2`
       or more, large tails). The offset bench prints the error with ctle #1 on.
     - Offset bench at tt, ss and ff with 20 samples, not built yet.
   * - R8
     - Held UIs before idle decode as 1s and pack a false word, and idle fired during calibration.
     - medium
     - Idle enters at the sixth held UI, in acquire and track only. Decoded bits pass a 5-bit delay,
       so held UIs are dropped. In idle the pick is frozen and word_valid, the stuffing-error
       count and the checker stop.
     - ``tb/rx_tb.sv`` bursts with idle gaps and wake. The wake sequencer and the model row
       ``wake_from_idle`` are not built yet.
   * - R9
     - A sampler whose calibration failed still votes and can be picked.
     - medium
     - A phase with cal_fail set is masked. The vote copies the previous phase's sample into it and
       the pick never lands on it.
     - ``tb/rx_tb.sv`` with one phase masked and its sampler stuck, at +6000 and -6000 ppm. The
       row ``logic_calibration_failure_case`` waits for the logic bench around the model.
   * - S1
     - A missed 1 UI pulse after a 5 UI run gives six held UIs, idle is entered, the two wrong bits
       are dropped in the 5-bit delay and the self-synchronising checker locks again with no error
       counted.
     - high
     - The lane bench compares the delivered payload with the sent one in order, from the first
       lock to the end with no realignment, and counts every short word (an idle entry inside a
       burst) as an error.
     - Bench ``lane`` and ``tests/test_measure.py``. The model bench must do the same and is not
       built yet.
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
