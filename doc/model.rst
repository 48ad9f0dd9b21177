Lane model
==========

The lane model closes the real logic (``cutos_logic`` and everything below it in ``rtl/``) around
real-number SystemVerilog models of the channel, the two CTLE stages, the seven samplers, the seven
demultiplexers and the seven clock phases. Verilator compiles it with the RTL as it stands, and
``model/run.py`` drives it. Every analog number comes from ``params.json``, which
``bench/characterise.py`` writes from block simulations at the corner, so the same build serves
every corner. Calibration, wake from idle and runs of 10^6 bits and more are made in the model,
which the transistor lane cannot afford.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Contents
   * - ``channel.sv``
     - pad voltage as an FIR of the line symbols through the ladder's pulse response
   * - ``ctle.sv``
     - one CTLE stage, bilinear sections of its poles and zeros, then a tanh limit
   * - ``front_end.sv``
     - channel, ctle #1 and ctle #2 on the time grid, read by the samplers at any instant
   * - ``sampler.sv``
     - offset, trim, input noise and resolution time of one StrongARM sampler
   * - ``demux.sv``
     - 1:4 demultiplexer with its counter, word load, start hand-off and output delays
   * - ``clocks.sv``
     - seven clock phases with the clock offset and random jitter
   * - ``lane_model.sv``
     - top: line file, blocks, ``cutos_logic``, reset, register writes and the event log
   * - ``params.sv``, ``noise.sv``
     - parameter file reader, seeded Gaussian source (xorshift64* and Box-Muller)

Channel
-------

The transmitter is ``line/tx.py``, the same one the transistor lane uses, and the model reads its
line levels from a file. With a(n) = +1 or -1 the level of UI n, the differential pad voltage on the
grid t_j = t_tx + j dt is

   v_pad(t_j) = sum over n of a(n) p(t_j - t_tx - n UI)

where p is ``channel.pulse_v`` (one +1 symbol, 0.4 V a side into 100 ohm, edges and pad capacitance
included), dt is ``time_step_s`` (32 points a UI) and t_tx the TX delay. The line holds its first
level before the pattern and its last level after it, so the run starts at the DC value.

The UI is ``ui_s`` of the parameter file, 1 ns at the full rate and 2 ns at the half rate.
``bench/characterise.py`` writes the pulse for one symbol of that UI, on a grid of UI / 32, and keeps
40 ns of it at either rate. The block decks run on the 1 GHz bench clock at both rates, because a
decision, an edge and a flip-flop's timing do not depend on the period, and the sampler resets for
half a period, so the 1 GHz figures are the harder ones. Only the sampler's ``decision_limit_s``
(one UI less the demultiplexer's setup) follows the rate.

CTLE
----

Each stage of each boost code is

   H(s) = G prod(1 + s/wz) / ( prod(1 + s/wp) prod(1 + s/(w0 Q) + s^2/w0^2) )

followed by y = L tanh(x / L), with G, the zeros, poles, pole pairs and L from ``ctle.boost_codes``.
Each factor goes through the bilinear transform with its corner prewarped,
c = cot(pi f dt), so a pole's -3 dB point and the DC gain are exact on the grid. Each real pole
takes one zero if one is left and each pole pair up to two, and a section without a zero of its own
gets one at Nyquist. Every section has unit DC gain.

- ``ctle_pd`` from the logic forces ctle #1's output to zero, as ctle #1's outputs sit at vdd
  through equal loads.
- The model runs only the filters of the present ``boost`` code. A change of code restarts both
  stages from rest, a transient of a few ns. The code is set once.

Sampler
-------

Phase k decides at its clock edge t_k plus its jitter, on

   v = v_ctle2(t_k + j) + v_os1 + n - (v_os,k + code_k trim_step_v)

and q takes v > 0. The decision time is t_d = decision_5mv_s + tau_s ln(5 mV / abs(v)), and a
decision with t_d above ``decision_limit_s`` leaves q as it was, so the demultiplexer takes the
previous one again.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Source
   * - v_ctle2
     - ctle #2 output, linear between grid points
   * - n
     - Gaussian, ``noise_rms_v``, a seeded generator for each phase
   * - code_k
     - sign-magnitude trim from the logic, bit 6k+5 the sign, a positive code raises the threshold
   * - v_os,k
     - trip point at code 0 from ``trim_trips_v`` plus a draw of ``offset_sigma_v`` (one die, seed 1)
   * - v_os1
     - ctle #1's offset at the sampler input, a draw of ``ctle1_offset_sigma_v``, zero while ctle #1
       is powered down, so calibration never sees it

Demultiplexer and clocks
------------------------

The demultiplexer shifts q in on every rising ck, loads the word on the edge that leaves count 3
and raises ck4 on that same edge. The word holds the bit taken at that edge and the three before
it, q0 the oldest UI, as the transistor demultiplexer's word latches do. ck4 follows ``ck_to_ck4_s`` after the edge and
the word ``ck_to_q_s``. Phase 0 is the master. Its counter runs from power-up, it retimes start and
passes it on when its count is 0. The other six hold their counters at their preset until start
reaches them, so a logic that never raised start would leave six words frozen. Start goes 0, 3, 6,
2, 5, 1, 4 with presets 0, 0, 1, 1, 2, 2.

start_out changes at its edge with no delay. The word's clock to q (446 ps at ss in the
characterisation) is longer than a hop of 3/7 UI, while the start flip-flops are faster, and the
hop's own timing belongs to the ``demux_chain`` bench.

Rising edge m of phase k lies at t_0 + (7m + k) T / 7, with T = UI / (1 + ppm 1e-6) and
t_0 = edge_s / 1.6 + ``sample_delay_s``, where the bench clock crosses half supply and then the
sampler buffer and aperture delay it. A positive ppm is a receiver clock faster than the line.
Each sampling instant gets its own Gaussian jitter of ``rj_rms_ui``, white and seeded.

Runs
----

``model_bench(params, folder, boost, long_runs)`` builds the model and makes its runs, each from
power-up: reset released at 10.37 ns, the host's write of the rate's boost code at word clock 2
(the register block is reset with the logic, so the write must follow the release), start,
calibration by the real ``offset_cal`` on a static line of 5000 UI, then the pattern. The boost code
comes from ``model/budget.json`` through ``line/rates.py``, the same code that the transistor deck
uses, and a run whose logic did not hold it stops the bench. Delivered bits are compared with the
sent payload in order from the first lock with ``line/measure.compare_in_order``, with no
realignment. Every burst lies whole on the model's line, so a sent bit after the first lock that
was never delivered is an error. A short word that is not the last of its burst and every idle
entry beyond one a burst count as errors as well. At the half rate (bench ``model_half``) the
stretch runs at ±10000 ppm are left out.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 60

   * - Run
     - Offset
     - Jitter
     - Pattern
   * - wake
     - +6000 ppm
     - 0.01 UI
     - a burst of 2000 bits, then 11 bursts of 143 to 373 bits after idle gaps of 29 to 199 UI
   * - p6000, m6000
     - ±6000 ppm
     - 0.01 UI
     - one burst of 1,001,000 PRBS7 bits
   * - p10000, m10000
     - ±10000 ppm
     - 0.01 UI
     - the same burst

The four long runs send the same payload, since every PRBS7 seed gives the same sequence shifted,
and each has its own jitter and noise seeds. The jitter is ``clocks.rj_rms_ui`` of the parameter
file.

Wake is counted for each burst after idle, with the codes kept, from its first transition at the
transmitter to the rising word clock that presents its first error-free word. The figure is the
worst burst, so it includes the flight time through the channel (about 0.3 word clock).

``simulate`` also takes ``register_writes`` and ``register_reads`` (word clock and address), and
the model's event log gives every register read, the wake sequencer's state changes and the
words with their word clock. It takes ``reset_pulses``, each an assertion and a release time of
rst_n after the power-up release, and ``rate_changes``, each a time and a new UI for the clock
phases at the same ppm. At a change the first edge due keeps its place and phase, and the edges
after it follow at the new period, with the random jitter the same fraction of the UI. The line
keeps the UI of the parameter file, so a 0.5 GBd line is written as the 1 GBd line with every level
held for two UIs, which is exact because the channel and the CTLE are linear and the edges are the
same. Register accesses are counted in the logic's word clocks from power-up. That clock stops
while rst_n is low, so the count pauses there, and the model prints it at each release
(``word_clocks_at_release_n``). For each rise n of start it prints, for every phase, the last ck4
change before it, the first after it and the last rise while start stayed high. The logic bench (``tb/logic_bench.py``) drives its cases through
these, on the fixed parameter set below, and checks the logic's answers from the log.

``lane_support(params, folder, levels, ppm, tx_delay_s, boost)`` runs the transistor lane's line from
power-up and returns the trims the logic found, cal_fail, the pick at every word clock with its
time, and ctle #2's output on its grid. The transistor lane has no mismatch, noise source or
jitter, so this run gives each sampler only the trip point at code 0 and the clocks no jitter.
The sampler noise stays in, because calibration decides by majority over it. A build of the
present sources in the folder is reused, so every call should get the same folder.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - ``wake_word_clocks``
     - worst wake over the bursts of the wake run (limit 16)
   * - ``errors_p6000``, ``errors_m6000``
     - bit errors at +6000 and -6000 ppm, jitter 0.01 UI rms
   * - ``bits_p6000``, ``bits_m6000``
     - bits compared in those runs
   * - ``ui_ps``, ``offset_p_ppm``, ``offset_m_ppm``, ``rj_ui``, ``boost_code``
     - UI, offsets, rms jitter and boost code the runs assumed (``ui_ps`` printed by ``bench/lane.py``)
   * - ``offset_sigma_mv``, ``ctle1_offset_sigma_mv``
     - stated sigmas of the sampler and ctle #1 offset draws, which rows ``sampler_offset_sigma`` and
       ``ctle1_offset_sigma`` hold at or above bench ``offset``'s own
   * - ``errors_p10000``, ``errors_m10000``
     - bit errors of the stretch runs
   * - ``eye_mv``
     - inner eye at ctle #2 over the first burst of the wake run, noiseless
   * - ``trim_0`` to ``trim_6``, ``cal_fail``, ``cal_ns``
     - codes and flags after calibration, and when it finished
   * - ``wraps_forward_*``, ``wraps_backward_*``, ``late_decisions_*``
     - the logic's wrap counts and the decisions that missed the demultiplexer, by run
   * - ``cpu_s_*``
     - CPU seconds of the build and of each run

Results with the fixed parameter set
------------------------------------

``tests/cases/model_params_tt.json`` holds a fixed set made once (CTLE fitted to the ctle bench at
tt on the schematic, the channel from ``channel/ladder.py``, nominal sampler, demultiplexer and
clock values, and the offset sigmas stated in ``bench/characterise.py``). The logic bench runs on
it. ``python3 model/run.py tests/cases/model_params_tt.json build/model/bench6`` gave, from the
model with the RTL as it stands:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Model
     - Limit
   * - Wake from idle, worst and best of 11 bursts
     - 12 and 11 word clocks
     - 16
   * - Errors at +6000 and -6000 ppm, 0.01 UI rms jitter
     - 0 and 0
     - 0
   * - Bits compared in each
     - 1,001,000
     - 10^6
   * - Errors at +10000 and -10000 ppm (stretch)
     - 0 and 0
     -
   * - Inner eye at ctle #2, boost 6
     - 238 mV
     -
   * - Wraps with and against the drift at +6000, -6000, +10000 and -10000 ppm
     - 6198 and 3, 6249 and 54, 10325 and 0, 10330 and 5
     -
   * - Bits checked by the logic's own PRBS7 checker in each long run, errors
     - 1,000,979 to 1,000,983, 0
     -

The wraps against the drift in the long runs were not examined one by one; with 0 errors in
each run, the data path delivered every bit in order through them.

These are estimates from the model with 0.8 mV rms of sampler noise and 0.01 UI rms of random
jitter. A run of 10^6 bits proves no rate much below 10^-6. The bench at each corner prints its
own figures from its own characterisation. On the ``params.json`` that ``bench/characterise.py``
wrote at tt, ss and ff with the sampler extracted from its layout and the other blocks from their
schematics (bench ``model`` in ``signoff run --release signoff/cutos.toml`` on commit a3f1bdd), the
bench gave 0 errors in all five runs at every corner, 1,001,000 bits in each long run, a wake of 12
word clocks and an eye of 226.1, 212.1 and 210.7 mV.

Cost
----

The build takes 34 to 39 CPU s (the runtime library at -O1 and the design in one translation unit
at -O2). A run costs about 18 to 22 CPU us a UI, of which the grid (40 taps and two CTLE stages,
32 times a UI) is about 40 % and the scheduler most of the rest, with seven clock and about four
demultiplexer time steps a UI. The bench above took 134 CPU s in all (build 39 s, runs 84 s, the
driver's own Python about 11 s), beside the characterisation, and 122 and 125 CPU s on the tt and
ss parameters. Run times vary by about 20 % with the load of the machine. Each test of
``tests/test_model.py`` takes under 1 s after one shared build.

Plots
-----

``model/plot_training.py params.json out.png`` plots each phase's trim code through the steps of
calibration, from a model run with the bench's die. ``model/plot_bathtub.py params.json out.png``
plots the bit error probability against sampling phase at ctle #2 over 2900 UI, from the model's
noiseless waveform with its sampler noise and random jitter, and prints the opening at 10^-12.
Both are run by hand with a ``params.json`` from a characterisation at tt.

Simulator notes
---------------

- Verilator starts every variable at 0 without an event, so the asynchronous resets behind the
  logic's synchroniser never ran and the logic stayed in reset state 0 with boost 0. The build
  uses ``--x-initial-edge``. That option also fires every edge trigger once at time 0, so the
  sampler and demultiplexer act on an edge only with ck high.
- A parameter lookup written as an argument of a constructor arrived as a wrong value (NaN out
  of every CTLE stage), and a queue pop written as the argument of a function returning an array
  gave a wrong array (DC gain 26.7 for 0.65). Such arguments go through variables first.
- Dynamic arrays and queues are indexed through a deque, which took 60 % of a run, so the hot
  arrays are of fixed size. Package functions are copied into every call, so the parameter table
  is a class with static methods.
- Every delayed update is a time step of its own. Each phase is high for 3/7 of a period, so its
  fall shares a time step with another phase's rise, and ck4 is scheduled only when it changes.

Not modelled
------------

- Noise of the CTLE chain is lumped into the sampler's input noise. There is no supply noise,
  kickback between samplers, deterministic jitter or duty-cycle error.
- The sampler's threshold is linear in its code, and its decision time follows the one law above
  for both directions.
- The demultiplexer's own setup and hold are covered only through ``decision_limit_s``.
