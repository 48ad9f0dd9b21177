Drawn demultiplexer, attempt 1: one row on shared tracks
========================================================

What: the 150 transistors of ``blocks/demux.spice``, one finger each, in one row of pmos over nmos
columns from the sampler side to the logic side (d inverter, shift register, word latches, load
window, counter, start chain, ck4 buffer). Every net, the flip-flops' own nodes included, ran on a
hand-listed metal2 track of the channel above the pmos, below the nmos or between the gates, with
ck and ckb as the middle pair of the gate channel. The estimated wire loads left the schematic.
Commit c5531cc of branch ``demux-layout``; DRC clean, LVS match.

Figures of the capacitance-only extraction (``signoff extract``):

=====================  ==========
Area                   118.2 x 25.1 um (2968.2 um2)
Wiring, all nets       501.4 fF
ck, ckb                42.8, 41.7 fF (the schematic's estimate: 8 fF each)
c0, xin, started       34.9, 37.0, 35.0 fF (estimates 2, none, 2 fF)
q0 to q3               23.7 to 33.6 fF
=====================  ==========

Runs, at tt with the route estimates of the lane (2 fF on each of q, ck and ckb from the sampler,
12 fF a start hop):

- ``signoff sim signoff/cutos.toml demux_chain --corner tt``: misaligned 7 at 1 GHz (three hop
  slips, no ck4 period to check), 2 at 0.5 GHz. Row ``demux_start_chain`` missed.
- ``signoff sim signoff/cutos.toml lane --corner tt``: the lane stopped with "ck4 rises at ck edges
  [1, 9, 17], not every fourth".
- One demux on ideal clocks of 50 ps edges, master set: c0 changed 510 ps after the first rising
  edge, c0b reached the y master's input 80 ps before the master shut, and the counter divided by
  8. The schematic on the same deck divides by 4, with c0 160 ps after the edge.

Result: not taken. The counter's nodes carry ten to twenty times the load they were sized for.
