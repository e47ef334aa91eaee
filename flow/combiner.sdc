current_design combiner

# CLOCK
set clk_period 62.5
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR BITS
# comp1 decides at the rising edge and comp2 at the falling edge, and each SR latch may move from
# its own edge on. 5 ns is the comparator's resolve limit.
set_input_delay -clock clk -max 5.0 [get_ports v1]
set_input_delay -clock clk -min 0.0 [get_ports v1]
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports v2]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports v2]

# CONTROL
# TEST and RST_N are timed as the outputs of a register on the rising edge, with the same 5 ns.
set_input_delay -clock clk -max 5.0 [get_ports {test rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {test rst_n}]

# WORD OUTPUT
# The decimator takes DOUT at the next rising edge, and half the period is left to the wiring
# and its setup, so the word must be out within 31.25 ns of the edge that registers it.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {dout[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*]}]
set_load 0.02 [get_ports {dout[*]}]
