PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/cutos.toml

.PHONY: build test lane eye signoff channel budget clean crossed timestep lane-robust layout layout-plot demux-placement flow python-packages

# BUILD
build: channel-check rtl-build layout

python-packages:
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

channel:
	$(PYTHON) channel/ladder.py --plot doc/channel_loss.png

# The committed channel deck must be the one its generator writes.
channel-check:
	$(PYTHON) channel/ladder.py --output build/channel/channel.spice
	cmp build/channel/channel.spice channel/channel.spice

budget:
	$(SIGNOFF) sim signoff/ctle.toml ctle --corner tt --out build/budget
	$(PYTHON) model/budget.py build/budget/spec/ctle/tt/ctle_ac.txt

# TESTS
test: rtl-test
	$(PYTHON) -m pytest -q tests

# SIMULATION
# make lane RATE=half runs bench lane_half; make lane eye EYE_CORNER=ss plots that run's eye.
EYE_CORNER ?= tt
RATE ?= full
LANE_BENCH = $(if $(filter half,$(RATE)),lane_half,lane)
EYE_PNG = doc/eye_$(EYE_CORNER)$(if $(filter half,$(RATE)),_half).png

lane: python-packages layout
	$(SIGNOFF) sim $(CONFIG) $(LANE_BENCH) --corner $(EYE_CORNER) --out build/lane

eye:
	$(PYTHON) bench/plot_eye.py build/lane/spec/$(LANE_BENCH)/$(EYE_CORNER)/lane_5a.raw $(EYE_CORNER) $(EYE_PNG) --rate $(RATE)

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

include rtl.mk
include sweeps.mk

# CROSSED CORNERS
# Run by hand, outside CI: each block's shortest bench at the crossings of the specification's
# ranges (bench/crossed.toml), and the pad and ctle benches at line common modes of 0.8 and 1.0 V.
CROSSED = bench/crossed.toml
CROSSED_CORNERS = ss_cold,ff_hot_low,ss_bcs,ff_wcs

crossed:
	$(SIGNOFF) sim $(CROSSED) pad ctle sampler demux demux_chain --corner $(CROSSED_CORNERS) --out build/crossed/blocks
	$(SIGNOFF) sim $(CROSSED) pad ctle --corner tt,ss,ff,$(CROSSED_CORNERS) --at linecm=0.8,1.0 --out build/crossed/linecm

# TIME STEP
# Run by hand, outside CI: the lane at each rate with its own time step control and at half the cap
# with ngspice's default truncation error factor, at tt (bench/timestep.toml). The control holds when
# both give the same words, the eye within 1 mV and the energy within 1 %.
TIMESTEP = build/timestep/spec

timestep:
	$(SIGNOFF) sim bench/timestep.toml lane lane_fine lane_half lane_half_fine --corner tt --out build/timestep
	$(PYTHON) bench/compare_step.py $(TIMESTEP)/lane/tt $(TIMESTEP)/lane_fine/tt
	$(PYTHON) bench/compare_step.py $(TIMESTEP)/lane_half/tt $(TIMESTEP)/lane_half_fine/tt

# LANE AT FF, SIX STIMULI
# Run by hand, outside CI: the full-rate lane deck at ff for TX delays of 0.1, 0.43 and 0.77 UI at
# +6000 and -3000 ppm, 160 UI each (bench/lane_robust.toml). Every run must reach its end.
lane-robust: python-packages layout
	$(SIGNOFF) sim bench/lane_robust.toml lane_fast lane_slow --corner ff --out build/lane_robust

# LAYOUT
# The drawn blocks: Magic runs each layout script in an empty folder and writes its GDS, which
# signoff checks, extracts and simulates (each block in its own configuration and in
# signoff/cutos.toml). layout-plot renders the committed doc/layout_*.png from them.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BLOCKS = sampler term ctle demux
LAYOUT_GDS = $(LAYOUT_BLOCKS:%=build/layout/%.gds)

layout: $(LAYOUT_GDS)

# Each script reads its GDS path from its block's name in capitals with _GDS (SAMPLER_GDS,
# TERM_GDS, CTLE_GDS), since the shell's own TERM names the terminal.
build/layout/%.gds: layout/%.tcl
	@command -v magic >/dev/null || { echo "layout: magic is not installed"; exit 1; }
	rm -rf build/layout/magic_$* $@
	mkdir -p build/layout/magic_$*
	cd build/layout/magic_$* && $(shell echo $* | tr a-z A-Z)_GDS=../$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@if grep -q "^Error" build/layout/magic_$*/magic.log || [ ! -s $@ ]; then tail -20 build/layout/magic_$*/magic.log; echo "layout: Magic did not write $@"; rm -f $@; exit 1; fi

# The demultiplexer's placement, extracted for its wiring net by net, from which the schematic's
# wire estimates are taken (bench/net_caps.py prints every net).
demux-placement: build/layout/demux.gds
	$(SIGNOFF) extract bench/demux_placement.toml demux
	$(PYTHON_EXE) bench/net_caps.py build/extracted/demux.spice --ground vss,vdd --partners 4

layout-plot: $(LAYOUT_GDS)
	for block in $(LAYOUT_BLOCKS); do $(PYTHON_EXE) layout/plot_layout.py build/layout/$$block.gds doc/layout_$$block.png || exit 1; done

# LOGIC FLOW
# The logic through the kit's stock OpenROAD flow (flow/config.mk, flow/constraint.sdc), then
# timed at the slow and fast corners one at a time; prints the figures of bench flow.
flow:
	rm -rf build/flow/work
	sh flow/run.sh build/flow/work
	$(PYTHON) bench/flow.py --read build/flow/work
