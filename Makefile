PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/cutos.toml

.PHONY: build test lane eye signoff channel budget clean

# BUILD
build: channel-check rtl-build

channel:
	$(PYTHON) channel/ladder.py --plot doc/channel_loss.png

# The committed channel deck must be the one its generator writes.
channel-check:
	$(PYTHON) channel/ladder.py --output build/channel/channel.spice
	cmp build/channel/channel.spice channel/channel.spice

budget:
	$(SIGNOFF) sim $(CONFIG) ctle --corner tt
	$(PYTHON) model/budget.py build/signoff/cutos.sim.ctle/spec/ctle/tt/ctle_ac.txt

# TESTS
test: rtl-test
	$(PYTHON) -m pytest -q tests

# SIMULATION
lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# Eye plot from the last typical lane run.
eye:
	$(PYTHON) bench/plot_eye.py build/signoff/cutos.sim.lane/spec/lane/tt/lane_5a.raw tt doc/eye_tt.png

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

include rtl.mk
