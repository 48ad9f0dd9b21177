Long sweeps
===========

The lane recovers the clock by blind oversampling. Every word clock of 8 UI the logic counts the
transitions at each of the seven phases, takes the data phase 3 steps after the busiest one and
wraps the pick across the UI boundary as the receiver clock drifts against the line. A wrap
forward drops one bit and a wrap backward adds one, so the data path follows any offset as long as
the pick keeps up with the drift. The note *Lane model* (section *Results with the fixed
parameter set*) gives 0 errors in 10^6 bits at ±6000 and ±10000 ppm at tt, ss and ff. We ran two longer sweeps on the model to see how far
that margin goes and how the bathtub moves over the corners.

Both sweeps are make targets in ``sweeps.mk``, run by hand and outside CI, and every figure below
is from the real-number model with the real logic in ``rtl/``. Each corner's ``params.json`` comes
from bench ``model`` at that corner (``signoff sim signoff/cutos.toml model --corner CORNER``), with
the sampler extracted from its layout and the other blocks from their schematics. The targets copy
it to ``build/sweeps/params_CORNER.json`` and characterise again when a block, the channel or the
drawn sampler changes. The model adds the sampler noise of that characterisation (0.62, 0.64 and
0.58 mV rms at tt, ss and ff) and 0.01 UI rms of white random jitter on every sampling instant, and
draws one die (seed 1). It carries no supply noise, deterministic jitter or duty-cycle error. The
runs below were made on the blocks, the logic and the model of commit c2ef9e5.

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

.. table:: Model at tt, ``make sweep-ppm``, 0.62 mV rms sampler noise, 0.01 UI rms jitter

   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   Offset   Bits       Errors    Errors     Bits lost   Wraps forward  Wraps    Lock
   ppm                 in order  realigned  / repeated  / backward     missing
   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   +10,000  1,001,000  0         0          0 / 0       10,325 / 0     0.3      kept
   +12,000  1,001,000  0         0          0 / 0       12,391 / 0     -0.7     kept
   +14,000  1,001,000  0         0          0 / 0       14,456 / 0     -0.6     kept
   +15,000  1,001,000  0         0          0 / 0       15,488 / 0     -0.1     kept
   +16,000  1,001,000  479,423   0          0 / 7       16,514 / 0     6.4      kept
   +17,000  1,001,000  501,773   0          0 / 21      17,531 / 0     22.0     kept
   +17,500  1,001,000  496,050   0          0 / 39      18,030 / 0     39.2     kept
   +18,000  1,001,000  504,115   0          0 / 45      18,541 / 0     44.5     kept
   +20,000  1,001,000  502,553   1          0 / 70      20,581 / 0     69.6     kept
   +24,000  1,001,000  500,789   61         0 / 239     24,525 / 0     255.7    2 relocks from bit 199,533, 6 bits garbled
   -10,000  1,001,000  0         0          0 / 0       0 / 10,325     0.3      kept
   -12,000  1,001,000  0         0          0 / 0       0 / 12,390     0.3      kept
   -14,000  1,001,000  0         0          0 / 0       0 / 14,455     0.4      kept
   -15,000  1,001,000  0         0          0 / 0       0 / 15,488     -0.1     kept
   -16,000  1,001,000  0         0          0 / 0       0 / 16,520     0.4      kept
   -17,000  1,001,000  2         2          0 / 0       0 / 17,551     2.0      kept
   -17,500  1,001,000  7         7          0 / 0       0 / 18,062     7.2      kept
   -18,000  1,000,999  150,937   16         1 / 0       0 / 18,568     17.5     kept
   -20,000  1,000,955  503,683   99         45 / 0      0 / 20,506     144.6    kept
   -24,000  1,000,596  500,301   167        439 / 0     0 / 24,217     563.7    159 relocks from bit 9,778, 1,805 bits garbled
   =======  =========  ========  =========  ==========  =============  =======  ==============================================

.. table:: Model at ss, ``make sweep-ppm``, 0.64 mV rms sampler noise, 0.01 UI rms jitter

   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   Offset   Bits       Errors    Errors     Bits lost   Wraps forward  Wraps    Lock
   ppm                 in order  realigned  / repeated  / backward     missing
   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   +10,000  1,001,000  0         0          0 / 0       10,325 / 0     0.3      kept
   +12,000  1,001,000  0         0          0 / 0       12,390 / 0     0.3      kept
   +14,000  1,001,000  0         0          0 / 0       14,456 / 0     -0.6     kept
   +15,000  1,001,000  0         0          0 / 0       15,488 / 0     -0.1     kept
   +16,000  1,001,000  351,419   0          0 / 7       16,514 / 0     6.4      kept
   +17,000  1,000,995  444,954   0          0 / 19      17,533 / 0     20.0     kept
   +17,500  1,001,000  485,204   0          0 / 28      18,041 / 0     28.2     kept
   +18,000  1,001,000  504,101   2          0 / 32      18,554 / 0     31.5     kept
   +20,000  1,001,000  502,521   7          0 / 57      20,594 / 0     56.6     kept
   +24,000  1,001,000  497,591   220        0 / 388     24,322 / 0     458.7    2 relocks from bit 840,309, 0 bits garbled
   -10,000  1,001,000  0         0          0 / 0       2 / 10,327     0.3      kept
   -12,000  1,001,000  0         0          0 / 0       0 / 12,390     0.3      kept
   -14,000  1,001,000  0         0          0 / 0       0 / 14,455     0.4      kept
   -15,000  1,001,000  1         1          0 / 0       0 / 15,487     0.9      kept
   -16,000  1,000,992  453,447   1          3 / 0       0 / 16,516     4.4      kept
   -17,000  1,000,990  477,513   5          10 / 0      0 / 17,538     15.0     kept
   -17,500  1,000,985  478,409   8          15 / 0      0 / 18,046     23.2     kept
   -18,000  1,000,981  498,622   23         19 / 0      0 / 18,543     42.5     kept
   -20,000  1,000,869  488,443   85         131 / 0     0 / 20,434     216.6    kept
   -24,000  1,000,451  496,020   294        617 / 0     0 / 23,976     804.7    210 relocks from bit 5,931, 2,301 bits garbled
   =======  =========  ========  =========  ==========  =============  =======  ==============================================

.. table:: Model at ff, ``make sweep-ppm``, 0.58 mV rms sampler noise, 0.01 UI rms jitter

   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   Offset   Bits       Errors    Errors     Bits lost   Wraps forward  Wraps    Lock
   ppm                 in order  realigned  / repeated  / backward     missing
   =======  =========  ========  =========  ==========  =============  =======  ==============================================
   +10,000  1,001,000  0         0          0 / 0       10,325 / 0     0.3      kept
   +12,000  1,001,000  0         0          0 / 0       12,390 / 0     0.3      kept
   +14,000  1,001,000  0         0          0 / 0       14,456 / 0     -0.6     kept
   +15,000  1,001,000  0         0          0 / 0       15,488 / 0     -0.1     kept
   +16,000  1,001,000  0         0          0 / 0       16,521 / 0     -0.6     kept
   +17,000  1,001,000  486,668   0          0 / 5       17,548 / 0     5.0      kept
   +17,500  1,001,000  491,866   0          0 / 23      18,046 / 0     23.2     kept
   +18,000  1,001,000  501,323   0          0 / 25      18,560 / 0     25.5     kept
   +20,000  1,001,000  487,403   0          0 / 64      20,587 / 0     63.6     kept
   +24,000  1,001,000  500,886   82         0 / 148     24,588 / 0     192.7    kept
   -10,000  1,001,000  0         0          0 / 0       0 / 10,325     0.3      kept
   -12,000  1,001,000  0         0          0 / 0       0 / 12,390     0.3      kept
   -14,000  1,001,000  0         0          0 / 0       0 / 14,455     0.4      kept
   -15,000  1,001,000  0         0          0 / 0       0 / 15,488     -0.1     kept
   -16,000  1,000,992  234,822   2          1 / 0       0 / 16,517     3.4      kept
   -17,000  1,000,999  60,875    4          1 / 0       0 / 17,548     5.0      kept
   -17,500  1,000,995  485,645   17         5 / 0       0 / 18,047     22.2     kept
   -18,000  1,000,983  486,668   21         17 / 0      0 / 18,547     38.5     kept
   -20,000  1,000,950  503,663   98         50 / 0      0 / 20,502     148.6    kept
   -24,000  1,000,675  499,264   175        330 / 0     0 / 24,331     449.7    109 relocks from bit 9,779, 1,113 bits garbled
   =======  =========  ========  =========  ==========  =============  =======  ==============================================

Every corner delivered every bit without error up to ±14000 ppm, and up to ±15000 ppm except for
one bit error at -15000 ppm at ss. Errors first appear at:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Positive offsets
     - Negative offsets
     - Last offsets without error
   * - tt
     - +16000 ppm, 7 bits repeated
     - -17000 ppm, 2 bit errors
     - +15000 and -16000 ppm
   * - ss
     - +16000 ppm, 7 bits repeated
     - -15000 ppm, 1 bit error
     - +15000 and -14000 ppm
   * - ff
     - +17000 ppm, 5 bits repeated
     - -16000 ppm, 1 bit lost, 2 bit errors
     - +16000 and -15000 ppm

- At positive offsets every failure is a forward wrap that did not happen. The bits repeated match
  the wraps missing to within one at every point up to 20000 ppm (7 bits against 6.4 wraps at
  +16000 ppm at tt, 70 against 69.6 at +20000 ppm). The realigned bit errors at positive offsets
  stay at 0 or 1 up to 20000 ppm at tt and ff, and reach 7 at ss.
- At negative offsets scattered bit errors come first, and then lost bits, which are fewer than
  the wraps missing (45 bits against 144.6 wraps at -20000 ppm at tt). We have not traced where
  the other wraps went.
- Every onset lies below 17857 ppm, where the drift reaches one phase step (1/7 UI) in a word
  clock of 8 UI. A move of the pick across the UI boundary needs two more transitions at the new
  peak than at the old one, and we expect that rule to hold the pick back once the edges move by
  most of a step in every window. We have not traced the first missed wrap in the logic.
- At +24000 and -24000 ppm the alignment was lost and found again 2 and 159 times at tt, 2 and 210
  times at ss, and 0 and 109 times at ff, with up to 2301 bits garbled.
- The logic's PRBS7 checker counted about 3 to 4 errors for each slip and 3 for each bit error. At
  ss the model saw 0 to 2 decisions too late for the demultiplexer in most runs, none of which
  caused an error at ±14000 ppm or less. At tt and ff there were none.

The specification asks for ±6000 ppm, and the model holds ±14000 ppm, about 2.3 times that, at
every corner. A run of 10^6 bits proves no rate much below 10^-6, and the onset moves with the
seeds, as the single error at -15000 ppm at ss shows.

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
     - 0.820 UI
     - 0.62 mV
     - 0.01 UI
     - ``doc/bathtub_tt.png``
   * - ss
     - 0.797 UI
     - 0.64 mV
     - 0.01 UI
     - ``doc/bathtub_ss.png``
   * - ff
     - 0.828 UI
     - 0.58 mV
     - 0.01 UI
     - ``doc/bathtub_ff.png``

The openings differ by 0.031 UI over the corners, ss being the narrowest. The run at tt wrote a
plot identical to the committed ``doc/bathtub_tt.png``. At ff the eye's centre falls near the edge
of the UI as the plot aligns it, so the bathtub wraps around phase 0 and the opening is counted
across it.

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
