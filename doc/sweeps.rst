Long sweeps
===========

The lane recovers the clock by blind oversampling. Every word clock of 8 UI the logic counts the
transitions at each of the seven phases, takes the data phase 3 steps after the busiest one and
wraps the pick across the UI boundary as the receiver clock drifts against the line. A wrap
forward drops one bit and a wrap backward adds one, so the data path follows any offset as long as
the pick keeps up with the drift. The note *Lane model* (section *Results with the fixed
parameter set*) gives 0 errors in 10^6 bits at ±6000 and ±10000 ppm at tt, ss and ff. Two longer sweeps on the model show how far
that margin goes and how the bathtub moves over the corners.

Both sweeps are make targets in ``sweeps.mk``, run by hand and outside CI, and every figure below
is from the real-number model with the real logic in ``rtl/``. Each corner's ``params.json`` comes
from bench ``model`` at that corner (``signoff sim signoff/cutos.toml model --corner CORNER``), with
the sampler extracted from its layout and the other blocks from their schematics. The targets copy
it to ``build/sweeps/params_CORNER.json`` and characterise again when a block, the channel or the
drawn sampler changes. The model adds the sampler noise of that characterisation (0.61, 0.63 and
0.57 mV rms at tt, ss and ff) and 0.01 UI rms of white random jitter on every sampling instant, and
draws one die (seed 1). It carries no supply noise, deterministic jitter or duty-cycle error. The
runs below were made on the blocks, the logic and the model of commit a3f1bdd.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Target
     - Runs
     - Results
   * - ``make sweep-ppm``
     - ``model/sweep_ppm.py`` at tt, ss and ff, every offset at both signs
     - ``build/sweeps/ppm_CORNER/results.json`` and ``table.txt``
   * - ``make bathtub-corners``
     - ``model/plot_bathtub.py`` at tt, ss and ff
     - ``build/sweeps/bathtub/bathtub_CORNER.png`` and ``.json``
   * - ``make bathtub-plots``
     - ``make bathtub-corners``, then the ss and ff plots copied into ``doc/``
     - ``doc/bathtub_ss.png``, ``doc/bathtub_ff.png``

The targets run one corner after another, each with three simulations at once, so they should not
be started with ``make -j``.

Frequency offset
----------------

Each point is one run from power-up, with calibration on 5000 UI of static line and then one burst
of 1,001,000 PRBS7 payload bits (10^6 and a margin for the first lock, the payload of bench
``model``). The count is fixed, never a time. Positive offsets use jitter seed 23 and noise seed
33 and negative ones seeds 24 and 34, those of the bench's runs at +10000 and -10000 ppm, which the
sweep's first points repeat exactly. The offsets are 10000 to 14000 ppm in steps of 2000, then
15000, 16000, 17000, 17500 and 18000 ppm around the first errors, and 20000 and 24000 ppm beyond
them.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Column
     - Meaning
   * - Bits
     - payload bits compared in order from the first lock
   * - Errors in order
     - errors as bench ``model`` counts them, with no realignment, so a single slip costs about
       half of the bits after it
   * - Errors realigned
     - wrong bits left when each slip is taken up (a window of 64 bits with more than 16
       mismatches, resolved by the shift of up to 3 bits that the next 256 bits confirm)
   * - Bits lost / repeated
     - the sum of those shifts, each way
   * - Wraps forward / backward
     - the logic's own counts (16 bits, saturating at 65535, never reached here)
   * - Wraps missing
     - the drift in UI (line UIs of the burst times the offset) less the net wraps in its
       direction, where ±1 is normal
   * - Lock
     - kept when no idle entry fell inside the burst and no shift beyond 3 bits was needed.
       Otherwise the number of relocks (64 bits matching again within 512 bits of where they were
       due), where the first loss fell and the bits garbled in between

The lane reached track after calibration in every run, and no run entered idle inside the burst.

.. table:: Model at tt, ``make sweep-ppm``, 0.61 mV rms sampler noise, 0.01 UI rms jitter

   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   Offset   Bits       Errors    Errors     Bits lost   Wraps forward  Wraps    Lock
   ppm                 in order  realigned  / repeated  / backward     missing
   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   +10,000  1,001,000  0         0          0 / 0       10,325 / 0     0.3      kept
   +12,000  1,001,000  0         0          0 / 0       12,391 / 0     -0.7     kept
   +14,000  1,001,000  0         0          0 / 0       14,456 / 0     -0.6     kept
   +15,000  1,001,000  0         0          0 / 0       15,488 / 0     -0.1     kept
   +16,000  1,001,000  452,093   0          0 / 6       16,515 / 0     5.4      kept
   +17,000  1,001,000  501,760   0          0 / 25      17,527 / 0     26.0     kept
   +17,500  1,001,000  496,034   0          0 / 40      18,029 / 0     40.2     kept
   +18,000  1,001,000  504,100   0          0 / 39      18,547 / 0     38.5     kept
   +20,000  1,001,000  502,540   0          0 / 60      20,591 / 0     59.6     kept
   +24,000  1,001,000  503,583   122        0 / 214     24,516 / 0     264.7    kept
   -10,000  1,001,000  0         0          0 / 0       0 / 10,325     0.3      kept
   -12,000  1,001,000  0         0          0 / 0       0 / 12,390     0.3      kept
   -14,000  1,001,000  0         0          0 / 0       0 / 14,455     0.4      kept
   -15,000  1,001,000  0         0          0 / 0       0 / 15,488     -0.1     kept
   -16,000  1,001,000  1         1          0 / 0       0 / 16,519     1.4      kept
   -17,000  1,001,000  1         1          0 / 0       0 / 17,552     1.0      kept
   -17,500  1,001,000  8         8          0 / 0       0 / 18,061     8.2      kept
   -18,000  1,000,998  268,952   17         2 / 0       0 / 18,566     19.5     kept
   -20,000  1,000,970  503,683   96         30 / 0      0 / 20,524     126.6    kept
   -24,000  1,000,627  487,308   219        418 / 0     0 / 24,226     554.7    151 relocks from bit 9,779, 1,678 bits garbled
   =======  =========  ========  =========  ==========  =============  =======  ==============================================

.. table:: Model at ss, ``make sweep-ppm``, 0.63 mV rms sampler noise, 0.01 UI rms jitter

   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   Offset   Bits       Errors    Errors     Bits lost   Wraps forward  Wraps    Lock
   ppm                 in order  realigned  / repeated  / backward     missing
   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   +10,000  1,001,000  0         0          0 / 0       10,325 / 0     0.3      kept
   +12,000  1,001,000  0         0          0 / 0       12,391 / 0     -0.7     kept
   +14,000  1,001,000  0         0          0 / 0       14,456 / 0     -0.6     kept
   +15,000  1,001,000  0         0          0 / 0       15,488 / 0     -0.1     kept
   +16,000  1,001,000  398,774   0          0 / 5       16,516 / 0     4.4      kept
   +17,000  1,001,000  460,041   0          0 / 21      17,531 / 0     22.0     kept
   +17,500  1,001,000  493,514   0          0 / 20      18,049 / 0     20.2     kept
   +18,000  1,001,000  483,361   0          0 / 30      18,556 / 0     29.5     kept
   +20,000  1,001,000  502,507   1          0 / 49      20,602 / 0     48.6     kept
   +24,000  1,001,000  501,528   157        0 / 397     24,332 / 0     448.7    2 relocks from bit 713,260, 0 bits garbled
   -10,000  1,001,000  0         0          0 / 0       1 / 10,326     0.3      kept
   -12,000  1,001,000  0         0          0 / 0       0 / 12,390     0.3      kept
   -14,000  1,001,000  0         0          0 / 0       0 / 14,455     0.4      kept
   -15,000  1,001,000  0         0          0 / 0       0 / 15,488     -0.1     kept
   -16,000  1,000,992  464,776   2          5 / 0       0 / 16,513     7.4      kept
   -17,000  1,000,993  490,759   5          7 / 0       0 / 17,541     12.0     kept
   -17,500  1,000,983  489,982   9          17 / 0      0 / 18,042     27.2     kept
   -18,000  1,000,973  489,865   20         27 / 0      0 / 18,538     47.5     kept
   -20,000  1,000,854  501,332   88         147 / 0     0 / 20,416     234.6    1 relock from bit 196,560, 2 bits garbled
   -24,000  1,000,420  496,482   354        642 / 0     0 / 23,942     838.7    228 relocks from bit 9,778, 2,575 bits garbled
   =======  =========  ========  =========  ==========  =============  =======  ==============================================

.. table:: Model at ff, ``make sweep-ppm``, 0.57 mV rms sampler noise, 0.01 UI rms jitter

   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   Offset   Bits       Errors    Errors     Bits lost   Wraps forward  Wraps    Lock
   ppm                 in order  realigned  / repeated  / backward     missing
   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   +10,000  1,001,000  0         0          0 / 0       10,325 / 0     0.3      kept
   +12,000  1,001,000  0         0          0 / 0       12,391 / 0     -0.7     kept
   +14,000  1,001,000  0         0          0 / 0       14,456 / 0     -0.6     kept
   +15,000  1,001,000  0         0          0 / 0       15,488 / 0     -0.1     kept
   +16,000  1,001,000  287,413   0          0 / 1       16,520 / 0     0.4      kept
   +17,000  1,001,000  501,760   0          0 / 3       17,549 / 0     4.0      kept
   +17,500  1,000,995  489,357   0          0 / 16      18,053 / 0     16.2     kept
   +18,000  1,001,000  483,357   0          0 / 25      18,560 / 0     25.5     kept
   +20,000  1,001,000  495,171   0          0 / 63      20,588 / 0     62.6     kept
   +24,000  1,001,000  504,288   55         0 / 104     24,629 / 0     151.7    kept
   -10,000  1,001,000  0         0          0 / 0       0 / 10,325     0.3      kept
   -12,000  1,001,000  0         0          0 / 0       0 / 12,390     0.3      kept
   -14,000  1,001,000  0         0          0 / 0       0 / 14,455     0.4      kept
   -15,000  1,001,000  0         0          0 / 0       0 / 15,488     -0.1     kept
   -16,000  1,001,000  5         5          0 / 0       0 / 16,515     5.4      kept
   -17,000  1,000,997  405,966   4          3 / 0       0 / 17,546     7.0      kept
   -17,500  1,000,994  356,113   13         6 / 0       0 / 18,050     19.2     kept
   -18,000  1,000,985  394,959   24         15 / 0      0 / 18,546     39.5     kept
   -20,000  1,000,945  503,671   88         55 / 0      0 / 20,507     143.6    kept
   -24,000  1,000,689  494,702   226        291 / 0     0 / 24,358     422.7    90 relocks from bit 10,818, 1,129 bits garbled
   =======  =========  ========  =========  ==========  =============  =======  ==============================================

Every corner delivered every bit without error up to ±15000 ppm. Errors first appear at:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Positive offsets
     - Negative offsets
     - Last offsets without error
   * - tt
     - +16000 ppm, 6 bits repeated
     - -16000 ppm, 1 bit error
     - +15000 and -15000 ppm
   * - ss
     - +16000 ppm, 5 bits repeated
     - -16000 ppm, 5 bits lost, 2 bit errors
     - +15000 and -15000 ppm
   * - ff
     - +16000 ppm, 1 bit repeated
     - -16000 ppm, 5 bit errors
     - +15000 and -15000 ppm

- At positive offsets every failure is a forward wrap that did not happen. The bits repeated match
  the wraps missing to within one at every point up to 20000 ppm (6 bits against 5.4 wraps at
  +16000 ppm at tt, 60 against 59.6 at +20000 ppm). The realigned bit errors at positive offsets
  stay at 0 up to 20000 ppm at tt and ff, and reach 1 at ss.
- At negative offsets scattered bit errors come first, and then lost bits, which are fewer than
  the wraps missing (30 bits against 126.6 wraps at -20000 ppm at tt). Where the other wraps went
  has not been traced.
- Every onset lies below 17857 ppm, where the drift reaches one phase step (1/7 UI) in a word
  clock of 8 UI. A move of the pick across the UI boundary needs two more transitions at the new
  peak than at the old one, and that rule is expected to hold the pick back once the edges move by
  most of a step in every window. The first missed wrap has not been traced in the logic.
- At +24000 and -24000 ppm the alignment was lost and found again 0 and 151 times at tt, 2 and 228
  times at ss, and 0 and 90 times at ff, with up to 2575 bits garbled.
- At ss the model saw one decision too late for the demultiplexer in four of the 20 runs, none of
  which caused an error at ±15000 ppm or less. At tt and ff there were none.

The specification asks for ±6000 ppm, and the model holds ±15000 ppm, 2.5 times that, at every
corner. A run of 10^6 bits proves no rate much below 10^-6, and the onset moves with the seeds.

Bathtub
-------

``model/plot_bathtub.py`` runs the model at 0 ppm, takes the noiseless ctle #2 output over 2900 UI
of PRBS7, and gives the bit error probability at each of 128 sampling phases of the UI from the
corner's sampler noise and 0.01 UI rms of Gaussian jitter. The opening is the widest run of phases
at or below 10^-12, counted in steps of 1/128 UI.

.. list-table:: Bathtub at ctle #2 from the model, ``make bathtub-corners``
   :header-rows: 1
   :widths: 12 18 22 18 30

   * - Corner
     - Opening at 10^-12
     - Sampler noise, rms
     - Jitter, rms
     - Plot
   * - tt
     - 0.812 UI
     - 0.61 mV
     - 0.01 UI
     - ``doc/bathtub_tt.png``
   * - ss
     - 0.789 UI
     - 0.63 mV
     - 0.01 UI
     - ``doc/bathtub_ss.png``
   * - ff
     - 0.836 UI
     - 0.57 mV
     - 0.01 UI
     - ``doc/bathtub_ff.png``

The openings differ by 0.047 UI over the corners, ss being the narrowest. At ff the eye's centre
falls near the edge of the UI as the plot aligns it, so the bathtub wraps around phase 0 and the
opening is counted across it.

Cost
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Command
     - Wall
     - CPU
     - Notes
   * - ``make sweep-ppm``, with bench ``model`` at three corners
     - 386 s
     - 732 s
     - bench ``model`` about 70 s a corner
   * - ``make sweep-ppm``, parameters up to date
     - 180 s
     - 510 s
     - 60 points, 6.5 to 8.8 CPU s each
   * - ``make bathtub-plots``
     - 35 s
     - 44 s
     - build and one run a corner

The costs above were measured on the runs of commit c2ef9e5. The sweep of commit a3f1bdd, with its
parameters up to date and beside a sign-off run, took 60 to 70 s wall and 170 to 182 CPU s a
corner.
