Cutos receiver slice
====================

Cutos receives one NRZ lane at 1 GBd and delivers 8-bit words at 125 MHz with a word-valid flag.
It is built in IHP SG13G2 1.2 V CMOS. The line is DC coupled and terminated in 50 ohm a leg. Two
source-degenerated CTLE stages equalise a board trace of 14 dB loss at 500 MHz. Seven StrongARM
samplers fire at full rate on bench clock phases 1/7 UI apart, and each feeds a 1:4 transistor
demultiplexer. The logic counts transitions over 7 phases by 7 bits, picks the data phase and
decodes NRZI, removes the stuffed zeros and packs words.

Every figure below names the run that made it. None comes from a layout yet: the sampler is not
drawn, so every transistor figure is from the schematic.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Block
     - Ports
     - Function
   * - term
     - pad_p pad_n vss
     - 2 x 50 ohm rppd to a centre tap, 2 pF or more of cap_cmim to vss
   * - ctle
     - inp inn outp outn boost0 boost1 boost2 pd ibias vdd vss
     - NMOS pair with rppd loads of 270 ohm, split 1 mA tails, Rs 600 ohm and a switched Cs
       bank, 100 uA reference into ibias, pd turns both tails off
   * - sampler
     - inp inn clk trim0 ... trim5 q qb ck ckb vdd vss
     - StrongARM latch, NAND SR latch, sign-magnitude trim (trim5 is the sign) and the phase's
       clock buffer, which also drives the demultiplexer
   * - demux
     - d ck ckb master start_in start_out preset0 preset1 q0 q1 q2 q3 ck4 vdd vss
     - 4-bit shift register, Johnson counter and word register on ck, q0 the oldest bit,
       ck4 at 250 MHz rising with the word, start chain 0, 3, 6, 2, 5, 1, 4

Logic
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port of cutos_rx
     - Function
   * - ck4, rst_n
     - phase 0's ck4 at 250 MHz, asynchronous reset with synchronous release
   * - demux_q[27:0]
     - bit 4k + u is phase k's q[u]
   * - cal_fail[6:0]
     - a set bit masks that phase from the vote and the pick
   * - idle_enable
     - allows idle entry at the sixth UI with no transition
   * - word[7:0], word_valid, word_bits[3:0]
     - first word of the clock, LSB first; word_bits below 8 marks the short word at idle entry
   * - word2[7:0], word2_valid
     - second word, in a clock where the packer holds 16 bits or more
   * - word_clock
     - the 125 MHz word clock divided from ck4
   * - pick[2:0], idle
     - data phase and line state
   * - wraps_forward, wraps_backward
     - pick moves across the 6/0 boundary, 16-bit saturating
   * - stuff_errors, prbs_locked, prbs_bits, prbs_errors
     - stuffing errors and the PRBS7 checker

Results
-------

The measured figures and the runs that made them are in the table of results in the README.
