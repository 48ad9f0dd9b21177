# RECEIVE DATA PATH
RTL_SOURCES := rtl/capture.sv rtl/vote.sv rtl/nrzi_decode.sv rtl/destuff.sv \
               rtl/prbs7_check.sv rtl/cutos_rx.sv
RTL_BUILD   := build/rtl
RTL_ICARUS  := iverilog -g2012 -Wall -Wno-timescale

# Included files would otherwise set the default goal of the including Makefile.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: rtl-build rtl-test rtl-sim rtl-lint rtl-synth rtl-replay

rtl-build: $(RTL_BUILD)/rx_tb.vvp $(RTL_BUILD)/replay.vvp

rtl-test: rtl-lint rtl-sim

rtl-sim: $(RTL_BUILD)/rx_tb.vvp
	vvp -n $<

rtl-lint:
	verilator --lint-only -Wall --top-module cutos_rx $(RTL_SOURCES)

# read_slang turns an incomplete always_comb into a logic loop rather than a
# latch, so check -assert is the test that catches one.
rtl-synth: | $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p 'read_slang $(RTL_SOURCES); synth -top cutos_rx; check -assert; select -assert-none t:$$_DLATCH*; tee -o $(RTL_BUILD)/synth_stat.txt stat'

# make rtl-replay WORDS=path/to/demux_words.txt
rtl-replay: $(RTL_BUILD)/replay.vvp
	vvp -n $< +words=$(WORDS)

$(RTL_BUILD)/rx_tb.vvp: $(RTL_SOURCES) tb/rx_tb.sv | $(RTL_BUILD)
	$(RTL_ICARUS) -s rx_tb -o $@ $^

$(RTL_BUILD)/replay.vvp: $(RTL_SOURCES) tb/replay.sv | $(RTL_BUILD)
	$(RTL_ICARUS) -s replay -o $@ $^

$(RTL_BUILD):
	mkdir -p $@

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
