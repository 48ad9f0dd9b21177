# Cutos

Cutos is one NRZ receiver lane at 1 GBd for the host link of an accelerator chip, from the pad to an
8-bit word at 125 MHz, in IHP SG13G2 1.2 V CMOS. Clock recovery is blind 7x oversampling with a
vote integrator: seven StrongARM samplers fire at full rate on clock phases 1/7 UI apart, the logic
counts transitions over a window of 7 phases by 7 bits and picks the data phase from that count.
Nothing has to lock, so the lane wakes within a few words and keeps its trim codes through idle.

```
 bench TX (50 ohm, 800 mVppd, 50 ps edges, PRBS7, stuffing, NRZI)
        |
 board trace (RLGC ladder, 14 dB at 500 MHz, 200 fF pad and ESD at each end)
        |
 pad -> term -> ctle #1 -> ctle #2 --+--> sampler[0..6] --> demux[0..6] --28 bits, ck4--> logic
                                     |       ^ bench clock phase k, 1 GHz x (1 + ppm), k/7 UI
                                     +-- seven sampler inputs load ctle #2
```

The analog blocks are hand-written SPICE subcircuits in `blocks/` on the kit's devices. The logic
in `rtl/` is synthesisable SystemVerilog. The channel ladder in `channel/` and the bench transmitter
in `model/tx.py` belong to the testbench.

## Results

All transistor figures are from the schematic (no block is drawn yet). They come from the
`signoff run` that `.ci/run` made in a clean clone at commit c82a253, from the
benches named in the last column; `signoff sim signoff/cutos.toml BENCH --corner C` repeats one.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors through channel and lane | 0 | 0 | 0 | 0 | bench `lane`, schematic |
| Bits compared, in order from the first lock | 287 | 287 | 287 | 254 or more | bench `lane`, schematic |
| Clock offset | 1000 ppm | 1000 ppm | 1000 ppm | 1000 ppm or more | bench `lane` |
| Pick wraps inside the checked bits | 3 | 7 | 1 | 1 or more | bench `lane`, schematic |
| Inner eye at ctle #2, seven samplers firing | 241 mV | 237 mV | 228 mV | 80 mV at ss | bench `lane`, schematic |
| Energy per bit, termination to demultiplexer outputs | 8.15 pJ | 7.39 pJ | 9.08 pJ | 28 pJ at tt | bench `lane`, schematic |
| Return loss at the pad, worst to 500 MHz | -31.3 dB | -24.4 dB | -25.3 dB | -10 dB or better | bench `pad`, schematic |
| CTLE peaking at 500 MHz, codes 0 to 7 | 5.0 to 8.4 dB | 5.6 to 8.2 dB | 4.2 to 8.1 dB | 3 to 9 dB | bench `ctle`, schematic |
| CTLE output pole, worst | 2.45 GHz | 2.32 GHz | 2.63 GHz | 2 GHz or more | bench `ctle`, schematic |
| Word load setup and hold margin in the demultiplexer | 588, 124 ps | 394, 180 ps | 720, 89 ps | positive | bench `demux`, schematic |
| Demultiplexers out of step after start | 0 | 0 | 0 | 0 | bench `demux_chain`, schematic |
| Lane simulation cost | 12.4 CPU s a UI | 8.9 CPU s a UI | 13.3 CPU s a UI | | bench `lane` |

The boost code is 6, picked by `model/budget.py` from the channel's S21 and the ctle bench's AC
response at tt. That linear estimate (model) gives a 245 mV eye and 0.26 UI of timing margin on
each side at 10^-12. The RTL testbench `tb/rx_tb.sv` passes its 13 cases, from 0 to ±6000 ppm with
0.01 UI rms jitter on the line edges, with the payload compared in order.

A short run proves no low error rate: the lane compares 287 bits, and ngspice's devices are
silent in transient. No noise or random jitter is in the transistor lane.

Open rows and parts are listed in `signoff/pending`. Among them: the model, the offset bench,
calibration, the wake sequencer, the registers, the OpenROAD flow, the drawn sampler and the four
planted faults are not built yet, and the sampler's own bench does not run yet.

## Commands

Run the lane at the typical corner (about 70 minutes on one core, 310 UI at 12 CPU s a UI):

```
make lane
```

Run the tests as CI does, then sign off every configuration:

```
.ci/run
```

`make test` runs the unit tests, the RTL lint and the RTL testbench alone. The whole CI run is
bound by the lane, which takes about 75 minutes a corner with the corners in parallel (75 minutes
for the whole of `.ci/run` on 8 cores). That is far
beyond the 30 minutes that CI aims at, because the plan's estimate of 1 CPU s a UI proved 12 times
too low (see the design notes).

## Sign-off

The project is signed off by `signoff`, a tool installed on the build machine and needed here
(`signoff help` describes it). `.ci/run` builds everything from source, runs `make test` and then
`signoff run` on each configuration in `signoff/`. The last line of a run decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints with the reason for each row.

The locked rows of the specification are in `signoff/cutos.limits.toml`, a byte-equal copy of the
locked file that is never edited. `signoff/cutos.toml` includes it and adds the cells and benches.

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/` | term, ctle, sampler, demux and the lane that instantiates them |
| `bench/` | ngspice testbenches of the blocks |
| `channel/` | RLGC ladder generator and the generated channel deck |
| `model/` | bench transmitter, lane bench, measurements and the link budget |
| `rtl/`, `tb/` | receive data path and its testbenches |
| `tests/` | unit tests of the measurements, channel and transmitter |
| `doc/` | datasheet, design notes, design review and plots |

## Tools

ngspice 45, Icarus Verilog 13, Verilator 5, Yosys and `signoff` must be on the path, with the
IHP SG13G2 PDK under `$PDK_ROOT`. Python 3.11 needs the packages in `requirements.txt`, which
`.ci/run` installs.
