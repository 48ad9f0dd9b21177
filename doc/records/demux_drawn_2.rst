Drawn demultiplexer, attempt 2: the counter's paths together
=============================================================

What: the row of attempt 1 reordered so that each counter path sits in the order it runs (y
gates, y flip-flop, toggle, count 3 select, xor, x gates, x flip-flop), the hold nor before it,
the ck4 buffer and the start chain after it; long nets on every other track; one free track
between ck and ckb. No size changed. Commits bdcf6af and 28a5cae of branch ``demux-layout``; DRC
clean, LVS match, the layout fault caught.

Figures of the extraction: area 3712.6 um2, wiring 437.0 fF; ck 34.3 fF (9.1 fF of it to ckb),
ckb 30.1 fF, c0 20.5 fF, c1 16.2 fF, csx about 20 fF, xin 9.9 fF, q0 to q3 13.1 to 15.7 fF.

Runs (``signoff run signoff/demux.toml -j 3`` on 28a5cae; the schematic with its wire estimates
from ``signoff sim signoff/cutos.toml demux --corner tt,ss,ff --at ui=1n,2n`` on 793c3e1). Each
cell gives pattern errors, word load setup and hold margin:

=========  ==========================  =====================
Corner     Extracted                   Schematic
=========  ==========================  =====================
tt, 1 GHz  40 errors, no word loaded   0, 283.8, 90.5 ps
tt, 2 ns   0, 517.4, 140.1 ps          0, 784.0, 90.5 ps
ss, 1 GHz  32 errors, 2 words loaded   0, 201.1, 128.8 ps
ss, 2 ns   2 errors, 305.8, 206.3 ps   0, 702.0, 128.8 ps
ff, 1 GHz  1 error, 138.8, 96.3 ps     0, 340.5, 63.9 ps
ff, 2 ns   0, 649.8, 96.3 ps           0, 840.6, 63.9 ps
=========  ==========================  =====================

With no word loaded the bench printed margins of 0 ps, which met the locked row ``word_hold``;
bench ``demux`` now forces its margins to fail when a word is missing, and
``signoff/demux.toml`` on the branch judges the words too (rows ``word_pattern`` and
``word_pattern_half``).
``signoff sim signoff/cutos.toml demux_chain --corner tt`` on bdcf6af: misaligned 7 at 1 GHz, 0 at
0.5 GHz.

On the extraction at tt the x master node cx_a reached only 0.89 V and c1 never rose. Taking the
wiring off any one counter path restored the count, and xcy's output inverter at twice its width
mended tt but not ss. The two errors at ss and 0.5 GHz are not explained by speed; the shift
register's flip-flops have no keeper, and their a and s nodes ran on shared tracks beside switching
nets, so coupling onto those floating nodes is the likely cause. It was not traced.

Result: not taken.
