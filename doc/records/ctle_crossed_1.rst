Rows ctle_output_pole and ctle_calibration_common_mode, attempt 1: neutralisation and tail resistors
====================================================================================================

Both rows missed at ff_wcs (ff, 1.26 V, -40 C, wcs passives) with ctle #2 loaded by seven drawn
sampler inputs of 16 fF. The input pair, the loads and the 600 ohm degeneration resistor were left
as they were, and three groups of devices were added to the stage.

- Neutralisation capacitors of 10 fF (cap_cmim, 2.6 by 2.6 um) from each output to the gate on the
  same side (outp to inp, outn to inn). At ff and -40 C ctle #2's gate-drain overlap (22 fF) fed its
  output back through ctle #1's 294 ohm output and ctle #2's own gm (10.7 mS), which split the poles
  of the two stages and pulled ctle #2's output pole down with the boost code (1.98 GHz at code 0,
  1.92 GHz at code 7). The capacitors cancel half of that feedback.
- Tail resistors of 7 ohm (rsil, 10 by 9 um) under each tail and 72 ohm (1 by 9 um) under the
  reference diode, which gives both sides of the mirror about the same drop. At ff and -40 C ctle
  #2's tails run in weak inversion (gm 21 mS, gds 0.70 mS at 1.07 mA). When ctle #1 is powered
  down, ctle #2's sources rose by 0.25 V and its current by 0.32 mA. The resistors raise the
  tails' output resistance by about 15 %.
- A 20 kohm rppd resistor (0.5 by 38 um, the bank's bias resistor) across the sources. Stiffer tails
  take less away from the 600 ohm at DC, which raised code 7's peaking by about 0.1 dB at ff_wcs.
  The parallel resistor brings the DC degeneration back to where it was at that crossing.

The candidate was chosen after variants on a copy of the ctle bench deck, outside signoff, at
ff_wcs:

- Neutralisation alone, 0, 10, 20 and 30 fF: output pole 1.92, 2.17, 2.38 and 2.55 GHz with the
  line at 0.9 V.
- Longer tails at the same W/L (725/1.0, 870/1.2 and 1160/1.6 um): calibration shift -47.6, -45.4
  and -41.7 mV with the line at 1.0 V, but code 7's peaking at 9.02, 9.15 and 9.38 dB, because the
  tail drains add capacitance to the sources and the tails take less of the degeneration away.
- 16 ohm tail resistors alone: -33.8 mV, but code 7 at 9.23 dB.

Figures at ff_wcs, before and after:

.. list-table::
   :header-rows: 1

   * - Line common mode
     - ctle_output_pole
     - ctle_calibration_common_mode
     - ctle_peaking_low
     - ctle_peaking_high
   * - 0.8 V
     - 1.90 → 2.16 GHz
     - -44.4 → -38.1 mV
     - 5.87 → 5.85 dB
     - 8.68 → 8.63 dB
   * - 0.9 V
     - 1.92 → 2.18 GHz
     - -47.4 → -40.4 mV
     - 5.94 → 5.92 dB
     - 8.78 → 8.74 dB
   * - 1.0 V
     - 1.95 → 2.17 GHz
     - -50.3 → -42.6 mV
     - 5.99 → 5.97 dB
     - 8.87 → 8.81 dB

Figures at the locked corners, before and after. The offset residual is the worst of 20 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - ctle_peaking_low (dB)
     - 4.98 → 4.95
     - 5.56 → 5.53
     - 4.21 → 4.17
   * - ctle_peaking_high (dB)
     - 7.60 → 7.53
     - 7.69 → 7.63
     - 7.02 → 6.94
   * - ctle_output_pole (GHz)
     - 2.50 → 2.63
     - 2.26 → 2.43
     - 2.69 → 2.83
   * - ctle_calibration_common_mode (mV)
     - -36.1 → -31.6
     - -39.7 → -34.8
     - -32.0 → -28.0
   * - return_loss (dB)
     - -31.6 → -31.8
     - -24.4 → -24.5
     - -25.4 → -25.4
   * - sampler_offset_trimmed (mV)
     - 4.94 → 5.30
     - 3.78 → 4.17
     - 5.91 → 6.31

Over the crossed corners and the line common modes of 0.8, 0.9 and 1.0 V the worst figures are
now: peaking of code 0 3.89 dB (ss_bcs, 0.8 V; 3.94 dB before), peaking of code 7 8.81 dB (ff_wcs,
1.0 V; 8.87 dB before), output pole 2.16 GHz (ff_wcs, 0.8 V), calibration shift -42.6 mV (ff_wcs,
1.0 V) and return loss -24.4 dB (ss, 1.0 V). The DC gain of a stage moves by 0.05 dB or less and
the supply current by less than 1 %.

Notes:

- The neutralisation raises the output pole of each stage but does not widen the chain. On a copy
  of the bench deck (AC at 100 points a decade), the response from ctle #1's input to ctle #2's
  output up to 2 GHz moves by 0.1 dB or less at tt, ss, ff and ff_wcs, and the gain at 500 MHz at
  code 6 falls by 0.03 to 0.08 dB. Above 2 GHz it falls by up to 0.3 dB at 3 GHz and 0.6 dB at
  4 GHz (ss). The chain's -3 dB frequency at code 7 stays at 2.69 GHz at ff_wcs and goes from 2.63
  to 2.57 GHz at ss. Stage 1 gains what stage 2 loses, because ctle #2's input no longer carries
  the Miller-multiplied overlap while its output carries the new capacitors. Full neutralisation
  (20 fF) costs about twice as much above 2 GHz (0.57 dB at 3 GHz at ss), so half was taken.
- The offset residual's spread is about the same as before (mean 2.96 against 2.91 mV at tt,
  standard deviation 1.19 against 1.10 mV), and the worst sample is about 0.4 mV higher at each
  corner.
- The ctle bench's tail_vds_min reads the tail drains against vss, so it now overstates the tails'
  own Vds by the drop of about 8 mV across the tail resistors (0.249 V at ss with the line at 0.8 V).
- The planted fault ``ctle_loads_half_length`` still applies to the block (offset 3 lines).
- The model and lane benches, which characterise the CTLE, were not run on this block.

Runs, with the block in place:

- ``signoff sim bench/crossed.toml ctle --corner ff_wcs -j 2 --out build/ctle_crossed/final_ff_wcs``
- ``signoff sim bench/crossed.toml ctle --corner ff_wcs --at linecm=0.8,1.0 -j 2 --out build/ctle_crossed/final_ff_wcs_linecm``
- ``signoff sim signoff/cutos.toml ctle pad --corner tt,ss,ff -j 2 --out build/ctle_crossed/final_locked``
- ``signoff sim bench/crossed.toml pad ctle --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/ctle_crossed/final_crossed``
- ``signoff sim bench/crossed.toml pad ctle --corner tt,ss,ff,ss_cold,ff_hot_low,ss_bcs,ff_wcs --at linecm=0.8,1.0 -j 2 --out build/ctle_crossed/final_crossed_linecm``
- ``signoff sim signoff/cutos.toml offset --corner tt,ss,ff -j 2 --out ../cand1_offset``, run in a
  copy of the project (build/ctle_crossed/tree) that holds the same devices. Only the comments differ.

The figures before are from the same commands on the previous block
(``signoff sim signoff/cutos.toml ctle pad --corner tt,ss,ff -j 2 --out build/ctle_crossed/base_locked``
and ``signoff sim bench/crossed.toml ctle --corner ff_wcs -j 2 --out ../base_wcs`` in the copy)
and, for the offset residual, from the last full run of the offset bench on the previous block.
