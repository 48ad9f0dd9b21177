# LONG SWEEPS
# Run by hand, outside CI, from the model only. Each corner's params.json comes from bench model
# at that corner and is kept as build/sweeps/params_CORNER.json. Run these targets without -j,
# because each sweep already runs SWEEP_JOBS simulations at once.
PYTHON ?= python3
SIGNOFF ?= signoff
SWEEP_CONFIG = signoff/cutos.toml
SWEEPS = build/sweeps
SWEEP_CORNERS = tt ss ff
SWEEP_OFFSETS = 10000,12000,14000,15000,16000,17000,17500,18000,20000,24000
SWEEP_BITS = 1000000
SWEEP_JOBS = 3

SWEEP_PARAMS = $(foreach corner,$(SWEEP_CORNERS),$(SWEEPS)/params_$(corner).json)
PARAMS_SOURCES = $(wildcard blocks/*.spice bench/*.spice) bench/characterise.py bench/lane.py line/measure.py \
	bench/rawfile.py line/tx.py line/rates.py channel/ladder.py channel/channel.spice model/fit.py model/budget.json \
	build/layout/sampler.gds

.PHONY: sweep-ppm bathtub-corners bathtub-plots

$(SWEEPS)/params_%.json: $(PARAMS_SOURCES)
	rm -rf $(SWEEPS)/model_$*
	$(SIGNOFF) sim $(SWEEP_CONFIG) model --corner $* --out $(SWEEPS)/model_$*
	cp $(SWEEPS)/model_$*/spec/model/$*/params.json $@

# FREQUENCY OFFSET
# Every offset at both signs, SWEEP_BITS payload bits a point, fixed seeds. A corner whose runs
# fail does not stop the others, and the target fails at the end.
sweep-ppm: $(SWEEP_PARAMS)
	@status=0; for corner in $(SWEEP_CORNERS); do \
	  $(PYTHON) model/sweep_ppm.py $(SWEEPS)/params_$$corner.json $(SWEEPS)/ppm_$$corner \
	    --offsets $(SWEEP_OFFSETS) --bits $(SWEEP_BITS) --jobs $(SWEEP_JOBS) || status=1; \
	done; exit $$status

# BATHTUB
# bathtub-plots copies the ss and ff plots into doc/ beside the committed typical one.
bathtub-corners: $(SWEEP_PARAMS)
	@status=0; for corner in $(SWEEP_CORNERS); do \
	  echo "bathtub at $$corner"; \
	  $(PYTHON) model/plot_bathtub.py $(SWEEPS)/params_$$corner.json $(SWEEPS)/bathtub/bathtub_$$corner.png \
	    --folder $(SWEEPS)/bathtub/$$corner --summary $(SWEEPS)/bathtub/bathtub_$$corner.json || status=1; \
	done; exit $$status

bathtub-plots: bathtub-corners
	cp $(SWEEPS)/bathtub/bathtub_ss.png doc/bathtub_ss.png
	cp $(SWEEPS)/bathtub/bathtub_ff.png doc/bathtub_ff.png
