current_design cutos_logic

# CLOCKS
# ck4 of phase 0: 250 MHz from demux 0, whose counter runs from power-up and never stops.
create_clock -name ck4 -period 4.0 [get_ports ck4]

# The 125 MHz word clock: cutos_rx's divide-by-2 register toggles on each rising ck4 and
# a gate after it drives the clock (its output is the net of port word_clock in the
# synthesised netlist). The tree starts at that gate.
set word_clock_root [get_pins -of_objects [get_nets word_clock] -filter "direction == output"]
create_generated_clock -name word_clock -source [get_ports ck4] -divide_by 2 $word_clock_root

# The gate's other input is the synchronised reset, which only holds the clock low in reset.
# Disabled, so that the word clock's latency is traced through the divider and not through
# the reset synchroniser and its buffers (OpenSTA takes the later of the two).
foreach pin [get_pins -of_objects [get_cells -of_objects $word_clock_root] -filter "direction == input"] {
  set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
  if {![string match {u_cutos_rx.word_clock_q*} [get_full_name [get_cells -of_objects $driver]]]} {
    set_disable_timing $pin
  }
}

# ck4 comes from a transistor divider of a 1 GHz phase with 0.01 UI (10 ps) rms jitter. The
# uncertainty covers that and the trees' variation across the die.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# DERATE
# 5 % on every cell and net, early and late, at each corner.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# DRIVERS AND LOADS
# Inputs come from static CMOS stages about as strong as a 4x buffer (the demux's output
# flip-flops, its ck4 buffer, the host's registers); outputs drive 10 fF of wire and gate.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DEMUX WORDS
# Each word changes 0 to 1.2 UI (1.2 ns) after ck4 rises and is taken on ck4's falling edge,
# 2 UI after the rise.
set demux_q [get_ports {demux_q[*]}]
set_input_delay -clock ck4 -max 1.2 $demux_q
set_input_delay -clock ck4 -min 0.0 $demux_q

# WORD INTERFACE
# Port word_clock carries the word clock to the interface that reads the words and drives the
# register port, so those ports are timed against its arrival at that port (a forwarded clock).
# The host takes the words, flags, status and register reads on that rising edge one word
# clock after they were sent: 1.0 ns of wire and setup at the host, and the outputs may not
# move in the 0.1 ns of its hold time.
set host_outputs [get_ports {word[*] word_valid word_bits[*] word2[*] word2_valid reg_rdata[*] \
                             state[*] cal_done cal_fail[*] idle pick[*] wraps_forward[*] \
                             wraps_backward[*] stuff_errors[*] prbs_locked prbs_bits[*] \
                             prbs_errors[*]}]
set_output_delay -clock word_clock -reference_pin [get_ports word_clock] -max  1.0 $host_outputs
set_output_delay -clock word_clock -reference_pin [get_ports word_clock] -min -0.1 $host_outputs

# The host drives the register port from its own registers on the same edge: they settle
# 0.2 to 2.0 ns after it.
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_wr}]
set_input_delay -clock word_clock -reference_pin [get_ports word_clock] -max 2.0 $host_inputs
set_input_delay -clock word_clock -reference_pin [get_ports word_clock] -min 0.2 $host_inputs

# ANALOG CONTROLS
# Trim codes, boost and ctle power-down set analog bias points that settle over several ck4
# cycles (a calibration step waits 6), and start is retimed by two flip-flops on phase 0's
# 1 GHz clock in demux 0. No register takes them on a word-clock edge, so they carry a bound
# of one ck4 period from the clock pin of the register that sends them, and no hold check.
set analog_outputs [get_ports {trim[*] boost[*] ctle_pd start}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks word_clock] -to $analog_outputs
# No hold check: no flip-flop of the word clock's takes these outputs.
set_false_path -hold -to $analog_outputs

# RESET
# The synchronised reset is released on a rising ck4 while the word clock is held low, and the
# word clock first rises one ck4 period later. A word-clock edge on the same ck4 edge as the
# release never occurs, so the release keeps its recovery check against the next word-clock
# edge and has no removal check against the word clock. (Against ck4, the divider's removal
# check stands.)
set_false_path -hold -from [get_cells {*reset_sync?1?*}] -to [get_clocks word_clock]

# rst_n asserts asynchronously; its release is retimed on ck4 by two-flip-flop synchronisers
# in cutos_logic and cutos_rx, so it carries a bound of one ck4 period and no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
# No hold check: the synchronisers' first stage takes the release at any time.
set_false_path -hold -from [get_ports rst_n]
