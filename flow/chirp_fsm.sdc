# chirp_fsm constraints, for the stock flow and its timing bench

current_design chirp_fsm

# Clock from the divider
# The fastest divided ring is 55 MHz (code 0, fast_cold, extracted core), and
# we time the state machine at 100 MHz to keep margin over it.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Kit buffers at the pins
# As in chirp_ctrl, a buf_1 drives each input, and each output sees a buf_2's
# input (1.8 fF) and a short wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.002 [all_outputs]

# cycles, from a host register
# It is sampled only in IDLE, after the release of en has passed the
# synchroniser, so a one-cycle budget is conservative.
set_input_delay -max 2.0 -clock clk [get_ports {cycles[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {cycles[*]}]

# Outputs to the bank, driver and ring
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# en and rst_n come from the power manager and the power-on reset with no clock,
# and only their release is synchronised (two stages on clk). Their paths, the
# gate into ring_en and the synchroniser's resets, get a bound of half a period
# instead (less the output delay on ring_en), and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en rst_n}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
