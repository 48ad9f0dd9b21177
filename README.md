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

RESULTS_TABLE

## Commands

Run the lane at the typical corner (about RUN_MINUTES minutes on one core):

```
make lane
```

Run the tests as CI does, then sign off every configuration:

```
.ci/run
```

`make test` runs the unit tests, the RTL lint and the RTL testbench alone.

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
