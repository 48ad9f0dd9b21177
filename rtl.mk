# LANE LOGIC
RTL_SOURCES := rtl/capture.sv rtl/vote.sv rtl/nrzi_decode.sv rtl/destuff.sv \
               rtl/prbs7_check.sv rtl/cutos_rx.sv rtl/offset_cal.sv rtl/wake_seq.sv \
               rtl/regs.sv rtl/cutos_logic.sv
RTL_TOP     := cutos_logic
RTL_BUILD   := build/rtl
RTL_ICARUS  := iverilog -g2012 -Wall -Wno-timescale

# Included files would otherwise set the default goal of the including Makefile.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: rtl-build rtl-test rtl-sim rtl-control rtl-reset rtl-lint rtl-synth rtl-replay

rtl-build: $(RTL_BUILD)/rx_tb.vvp $(RTL_BUILD)/replay.vvp $(RTL_BUILD)/control_tb.vvp \
           $(RTL_BUILD)/reset_tb.vvp

rtl-test: rtl-lint rtl-sim rtl-control rtl-reset

rtl-sim: $(RTL_BUILD)/rx_tb.vvp
	vvp -n $<

rtl-control: $(RTL_BUILD)/control_tb.vvp
	vvp -n $<

# The bench exits non-zero only when it cannot run, so the figure is checked here.
rtl-reset: $(RTL_BUILD)/reset_tb.vvp
	vvp -n $< > $(RTL_BUILD)/reset.log || { cat $(RTL_BUILD)/reset.log; exit 1; }
	cat $(RTL_BUILD)/reset.log
	grep '^unknown_outputs = ' $(RTL_BUILD)/reset.log | tail -n 1 | grep -qx 'unknown_outputs = 0'

rtl-lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)

# read_slang turns an incomplete always_comb into a logic loop rather than a
# latch, so check -assert is the test that catches one.
rtl-synth: | $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p 'read_slang $(RTL_SOURCES); synth -top $(RTL_TOP); check -assert; select -assert-none t:$$_DLATCH*; tee -o $(RTL_BUILD)/synth_stat.txt stat'

# make rtl-replay WORDS=path/to/demux_words.txt
rtl-replay: $(RTL_BUILD)/replay.vvp
	vvp -n $< +words=$(WORDS)

$(RTL_BUILD)/rx_tb.vvp: $(RTL_SOURCES) tb/rx_tb.sv | $(RTL_BUILD)
	$(RTL_ICARUS) -s rx_tb -o $@ $^

$(RTL_BUILD)/replay.vvp: $(RTL_SOURCES) tb/replay.sv | $(RTL_BUILD)
	$(RTL_ICARUS) -s replay -o $@ $^

$(RTL_BUILD)/control_tb.vvp: $(RTL_SOURCES) tb/control_tb.sv | $(RTL_BUILD)
	$(RTL_ICARUS) -s control_tb -o $@ $^

$(RTL_BUILD)/reset_tb.vvp: $(RTL_SOURCES) tb/reset_tb.sv | $(RTL_BUILD)
	$(RTL_ICARUS) -s reset_tb -o $@ $^

$(RTL_BUILD):
	mkdir -p $@

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
