# Cutos

Cutos is one NRZ receiver lane at 1 GBd for the host link of an accelerator chip, from the pad to an
8-bit word at 125 MHz, in IHP SG13G2 1.2 V CMOS. Clock recovery is blind 7x oversampling with a
vote integrator: seven StrongARM samplers fire at full rate on clock phases 1/7 UI apart, the logic
counts transitions over a window of 7 phases by 7 bits and picks the data phase from that count.
Nothing has to lock, so the lane wakes within a few words and keeps its trim codes through idle.
A half-rate mode runs the same lane at 0.5 GBd: the host holds rst_n, halves the seven clock
phases to 0.5 GHz, releases rst_n and writes the half rate's boost code (4 against 6), and the
word clock runs at 62.5 MHz.

```
 bench TX (50 ohm, 800 mVppd, 50 ps edges, PRBS7, stuffing, NRZI)
        |
 board trace (RLGC ladder, 14 dB at 500 MHz, 200 fF pad and ESD at each end)
        |
 pad -> term -> ctle #1 -> ctle #2 --+--> sampler[0..6] --> demux[0..6] --28 bits, ck4--> logic
                                     |       ^ bench clock phase k, 1 GHz x (1 + ppm), k/7 UI
                                     +-- seven sampler inputs load ctle #2
```

The analog blocks are hand-written SPICE subcircuits in `blocks/` on the kit's devices. The
termination, the CTLE and the sampler with its clock buffer are also drawn in Magic, each by its
own script (`layout/term.tcl`, `layout/ctle.tcl`, `layout/sampler.tcl`, all built by `make layout`)
and checked and extracted in its own configuration (`signoff/term.toml`, `signoff/ctle.toml`,
`signoff/sampler.toml`). Their extracted netlists stand in the lane (the CTLE in both stages, the
sampler in all seven phases) and in every bench of `signoff/cutos.toml`; the demultiplexer is
still a schematic, whose wire loads come from its placement (`layout/demux.tcl`, extracted by
`make demux-placement`), and the routes between cells are estimates in one include,
`blocks/routes.spice`. The logic
in `rtl/` is synthesisable SystemVerilog: the data path, the offset calibration, the wake sequencer
and a register block under one top, `cutos_logic`, which goes through the kit's stock OpenROAD
flow by `flow/run.sh` to a routed layout. `model/` holds a real-number SystemVerilog
model of the channel and every block, which Verilator runs with the real logic. The channel ladder
in `channel/` and the bench transmitter in `line/tx.py` belong to the testbench.

## Results

Transistor figures come from the termination, the CTLE and the sampler extracted from their drawn
layouts (the CTLE in both stages, the sampler in all seven phases of the lane) and the
demultiplexer's schematic with the wire loads of its extracted placement, with the routes between
cells estimated. Model figures come from the
real-number model, characterised on those same netlists at that corner. Every figure of both
rates is from the named bench in the clean-clone `.ci/run` of commit 260886f, in which all four
configurations ended SIGNOFF PASS, but the offset row, from the clean-clone `.ci/run` of commit
89714ef (all four SIGNOFF PASS), whose mismatch samples are new draws because the CTLE's
extraction lists its devices in a new order. That run gave every other figure of these tables the
same, but the half rate's eye at ss (229.1 mV) and eye difference at ff (2.6 %). The datasheet
(`doc/datasheet.rst`) holds every figure over the corners.

Full rate, 1 GBd:

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors through channel and lane, 1000 ppm offset | 0 | 0 | 0 | 0 | bench `lane`, extracted |
| Bits compared, in order from the first lock | 277 | 277 | 277 | 254 or more | bench `lane`, extracted |
| Inner eye at ctle #2, seven samplers firing | 229.6 mV | 227.0 mV | 210.3 mV | 80 mV at ss | bench `lane`, extracted |
| Eye difference, model against transistors | 0.9 % | 6.5 % | 6.2 % | 20 % or less | bench `lane`, extracted and model |
| Energy per bit, termination to demultiplexer outputs with the clock sources | 9.91 pJ | 9.06 pJ | 10.90 pJ | 28 pJ at tt | bench `lane`, extracted |
| Worst sampler offset after trim, 20 mismatch samples | 5.46 mV | 3.74 mV | 5.21 mV | 10 mV or less | bench `offset`, extracted |
| Return loss at the pad, worst to 500 MHz | -30.9 dB | -24.2 dB | -25.2 dB | -10 dB or better | bench `pad`, extracted |
| CTLE output pole, worst stage and code, lane's load | 2.29 GHz | 2.10 GHz | 2.45 GHz | 2 GHz or more | bench `ctle`, extracted |
| Wake from idle with kept codes, worst of 11 bursts (word clocks) | 12 | 12 | 12 | 16 or less | bench `model`, model |
| Errors in 1,001,000 bits at +6000 and -6000 ppm, 0.01 UI rms jitter | 0, 0 | 0, 0 | 0, 0 | 0 | bench `model`, model |
| Errors at +10000 and -10000 ppm (stretch) | 0, 0 | 0, 0 | 0, 0 | 0 | bench `model`, model |
| Sampler decision for 5 mV, demultiplexer load | 202.5 ps | 290.8 ps | 142.2 ps | 350 ps (locked); 300 ps (project) | bench `sampler`, extracted |
| q after ck4 of its own phase, first and last move, 1 GHz | 73 to 119 ps | 134 to 280 ps | 46 to 72 ps | 0 ps or more; phase 6 within 1.2 UI | bench `demux`, schematic |
| Power of seven demultiplexers, 1 GHz | 0.93 mW | 0.87 mW | 0.98 mW | 2.1 mW at tt | bench `demux`, schematic |

Half rate, 0.5 GBd:

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors through channel and lane, 1000 ppm offset | 0 | 0 | 0 | 0 | bench `lane_half`, extracted |
| Bits compared, in order from the first lock, two runs | 176 | 176 | 176 | 127 or more | bench `lane_half`, extracted |
| Inner eye at ctle #2, seven samplers firing | 234.7 mV | 229.2 mV | 222.8 mV | 80 mV at ss | bench `lane_half`, extracted |
| Eye difference, model against transistors | 3.4 % | 9.1 % | 2.7 % | 20 % or less | bench `lane_half`, extracted and model |
| Energy per bit, termination to demultiplexer outputs with the clock sources | 14.99 pJ | 13.75 pJ | 16.51 pJ | 20 pJ at tt | bench `lane_half`, extracted |
| Wake from idle with kept codes, worst of 11 bursts (word clocks) | 12 | 12 | 12 | 16 or less | bench `model_half`, model |
| Errors in 1,001,000 bits at +6000 and -6000 ppm, 0.01 UI rms jitter | 0, 0 | 0, 0 | 0, 0 | 0 | bench `model_half`, model |
| Demultiplexer word load setup and hold margin at 0.5 GHz | 1474, 167 ps | 1363, 238 ps | 1548, 115 ps | positive | bench `demux`, schematic |

The logic's routed layout is timed at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C)
libraries with a 5 % derate, early and late, on cells and nets (bench `flow`, one run with no
process corner: the stock OpenROAD flow by `flow/run.sh`, then one timing session a corner on the
flow's extracted parasitics). Its figures are from the clean-clone `.ci/run` of commit 227bb80,
and the runs of 44ce9cb and 89714ef gave the same.
The logic bench around the model ends with 0 failures and the Icarus reset test with 0 unknown
outputs (bench `logic`, same run).

| Figure | slow | fast | Limit | Source |
|---|---|---|---|---|
| Worst setup slack | 0.424 ns | 0.817 ns | 0 or more | bench `flow`, routed logic |
| Worst hold slack | 0.031 ns | 0.050 ns | 0 or more | bench `flow`, routed logic |
| Derate, early and late, cells and nets | 5 % | 5 % | 5 % or more | bench `flow` |
| Detailed-routing DRC and antenna violations | 0 | | 0 | bench `flow`, routed logic |
| Standard cells and their area | 6726, 111872 um2 | | | bench `flow`, routed logic |

A short run proves no low error rate: the transistor lane compares 277 bits a corner at the full
rate and 170 at the half rate, and
ngspice's devices are silent in transient. The model carries the noise and jitter, with 10^6 bits
and more a run, so its error counts are estimates for the sampler noise and random jitter it
assumes. Longer sweeps outside CI (`make sweep-ppm`, `make bathtub-corners`) are recorded in
`doc/sweeps.rst`, and the crossed corners (`make crossed`) in `doc/design_notes.rst`.

## Status

The half-rate mode, the drawn termination and CTLE and the demultiplexer redesigned for its
drawing are built and signed off. The clean-clone `.ci/run` of commit 260886f (2026-12-23, empty
HOME, alone on this machine's 8 cores) ended SIGNOFF PASS for all four configurations (`cutos`,
`sampler`, `term`, `ctle`), with every row of both rates met and every planted fault caught, in
54 min 19 s wall and 381.2 CPU minutes, over CI's aims (`ci_cost`); its reference deck took
8.05 CPU s. The clean clone of commit e15df2f, which adds the demultiplexer's planted fault, ended
SIGNOFF PASS for all four with 3 of 3 faults caught in `cutos`, in 51 min 9 s wall and 364.9 CPU
minutes. The clean clones of commits 227bb80 and 44ce9cb, whose data path's hold ends six word
clocks after the sequencer's, each ended SIGNOFF PASS for all four with 3 of 3 faults caught in
`cutos`, in 84 min 19 s wall and 612.0 CPU minutes, and 83 min 49 s and 601.4 CPU minutes: over
the 75-minute ceiling, with nothing else running. Their reference deck took 13.39 and 11.99 CPU s
(13.51 and 17.10 s on the idle machine between them) against 8.05 s for 260886f, and the
full-rate lane at ff, whose decks these commits do not change, took 78.5 and 77.0 minutes wall
against 50.8; that the machine ran slower is the likely cause, but the reference deck's spread
does not measure it closely enough to scale the runs. The clean clone of commit 89714ef, whose
drawn CTLE has its b2 caps 0.45 um higher so that their Metal5 plates keep the kit's wide-metal
space (Mn.f) from the b1 plates, ended SIGNOFF PASS for all four with 3 of 3 faults caught in
`cutos`, in 49 min 9 s wall and 348.7 CPU minutes, with the reference deck at 6.92 CPU s and the
full-rate lane at ff at 45.9 minutes wall.
`make lane-robust` last ran on commit a4f8ad4, before the redesign, with every run
reaching its end (design notes, section *Cost of CI*). The release of the
full rate was signed off with `signoff run --release` on commit a3f1bdd (2026-12-20).

The demultiplexer has been redesigned for its drawing. `layout/demux.tcl` places its cells and
`make demux-placement` extracts that placement, from which `blocks/demux.spice` takes its wire
loads net by net; the lane and every bench simulate that schematic. Its drawing is not complete or
signed off yet (`demux_drawn`). The previous design's three drawings lost words at 1 GHz
(`doc/records/demux_drawn_1.rst` to `_3.rst`).

`signoff/pending` keeps seven rows. `crossed_sampler` and `crossed_ctle_pole` are misses at crossed
corners outside the judged ones (`make crossed`); three recorded attempts show the sampler's out of
reach for this latch and a five-bit trim magnitude (`doc/records/sampler_cold_1.rst` to `_3.rst`).
`rate_change_first_word` is the 2 wrong bits in the first word after the host returns to the full
rate. `ci_cost` is the cost of CI, which is over its aims (below), and `ci_bench_cpu` says why
each bench's CPU is sampled from /proc. `demux_drawn` is the drawing of the redesigned
demultiplexer (above), and `receiver_views` the datasheet's receiver views, not built yet.

## Commands

Run the lane at the typical corner, or at the half rate; either builds the drawn sampler and
installs the Python packages of `requirements.txt` first (about 30 minutes on two cores at the
full rate and 32 at the half rate, on this machine):

```
make lane
make lane RATE=half
```

`make lane eye` (with `EYE_CORNER=ss` and `RATE=half` as needed) plots that run's eye at ctle #2.
`make timestep` runs the lane at tt at each rate with its own cap on the time step and again at
half the cap with ngspice's default truncation error factor, and compares the two
(`bench/compare_step.py`). `make lane-robust` runs the full-rate lane deck at ff for TX delays of
0.1, 0.43 and 0.77 UI at +6000 and -3000 ppm, 160 UI each (about 35 minutes on 8 cores), and fails
if any run stops before its end.

Run the tests as CI does, then sign off every configuration:

```
.ci/run
```

`make test` runs the unit tests, the RTL lint, the RTL testbenches and the reset test. `make layout`
draws the termination, the CTLE, the sampler and the demultiplexer's placement into
`build/layout/` (part of `make build`), and `make layout-plot` renders their committed PNGs.
`make demux-placement` extracts the demultiplexer's placement and prints every net's capacitance,
from which the wire loads of `blocks/demux.spice` are taken. `make flow` takes the
logic through the stock OpenROAD flow into `build/flow/work` and prints bench `flow`'s figures.
`make crossed`, `make sweep-ppm` and `make bathtub-corners` (or `make bathtub-plots`) run the
crossed corners and the long sweeps. `.ci/run` prints its wall time and CPU minutes at its end; it
aims at 30 minutes on 8 cores and 200 CPU minutes, and misses both: the clean clone of commit
260886f took 54 minutes 19 s wall and 381.2 CPU minutes. The transistor lanes at both rates and
three corners cost 238 CPU minutes of it, and the offset bench's 60 mismatch runs are the next
largest part (design notes, section *Cost of CI*).

## Sign-off

The project is signed off by `signoff`, a tool installed on the build machine and needed here
(`signoff help` describes it). `.ci/run` builds everything from source, runs `make test` and then
`signoff run` on each configuration in `signoff/`. The last line of a run decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints with the reason for each row.

The locked rows of the specification are in `signoff/cutos.limits.toml`,
`signoff/sampler.limits.toml`, `signoff/ctle.limits.toml` and `signoff/term.limits.toml`,
byte-equal copies of the locked files that are never edited. `signoff/cutos.toml` includes the
first and adds the cells and benches of the lane, with the logic's, the CTLE's and the demultiplexer's planted faults;
every bench there simulates the drawn blocks from their extracted layouts. Each drawn block is
signed off alone in its own configuration, which includes its locked file: DRC in the kit's deck,
LVS, extraction, the block's bench at tt, ss and ff with the project's own rows on it, and the
planted faults (`signoff/sampler.toml` with the trim fault and the layout fault,
`signoff/ctle.toml` and `signoff/term.toml` with theirs). Bench `pad` runs in `cutos` and `term`,
since both locked files hold its return-loss row; every other bench runs in one configuration.
`signoff/demux.limits.toml` waits for the drawn demultiplexer's configuration (`demux_drawn`).

`.ci/run` first runs a fixed reference deck (`bench/reference.spice`, 310 kit devices, one
thread) and prints its CPU seconds, so that costs on different machines compare as ratios. At its
end it prints the CPU minutes of each bench, summed over corners, samples and faults, and the
longest single run, sampled from /proc while signoff runs (`bench/ci_cost.py`), then its wall
time and total CPU minutes.

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/` | term, ctle, sampler, demux and the lane that instantiates them |
| `layout/` | the sampler's Magic script and the script that plots its layout |
| `bench/` | ngspice decks of the blocks, the lane bench's driver (`lane.py`), the raw-file reader, the block characterisation for the model, the crossed corners and the reference deck of CI's cost |
| `channel/` | RLGC ladder generator and the generated channel deck |
| `line/` | what the model and the transistor benches share: line rates and boost codes, the bench transmitter, and the measurements of words, eye and energy |
| `model/` | real-number SystemVerilog model, its driver (`run.py`), the link budget and the plots of calibration and bathtub |
| `rtl/`, `tb/` | the logic, its testbenches, the reset test and the logic bench around the model |
| `flow/` | the logic's stock OpenROAD flow: `run.sh`, `config.mk`, `constraint.sdc` and the per-corner timing |
| `tests/` | unit tests; `cases/` the fixed model parameter set; `faults/` the planted faults |
| `sweeps.mk`, `rtl.mk` | the long sweeps' and the logic's make targets, included by the `Makefile` |
| `doc/` | datasheet, design notes, design review, model description, long sweeps, plots; `records/` the recorded design attempts |
| `signoff/` | the project's configuration, the locked limits and the list of open items |

## Tools

ngspice 45, Icarus Verilog 13, Verilator 5, Yosys, OpenROAD, Magic, Netgen, KLayout and `signoff`
must be on the path, with the IHP SG13G2 PDK under `$PDK_ROOT` and the OpenROAD flow scripts with
their ihp-sg13g2 platform under `$FLOW_HOME`. The layout plot needs the klayout Python
module (`$PYTHON_EXE`). Python 3.11 needs the packages in `requirements.txt`, which
`.ci/run` installs.
