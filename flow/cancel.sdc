current_design cancel

set period 15.625
create_clock -name clk -period $period [get_ports CLK]

# BIT INPUTS
# DOUT, DOUT2 and EN2 change after CLK falls and are sampled on the next rise.
# Their valid time after CLK falls at the slowest corner is the one number to
# update when the comparator bench gives its figure.
set bit_valid_ns 3.4
set_input_delay [expr {$period / 2 + $bit_valid_ns}] -clock clk [get_ports {DOUT DOUT2 EN2}]

# RESET
# RSTN is asynchronous to CLK, so its release is not timed. At the edge it
# may race, each register it clears keeps its reset value or takes one that
# only delays the count by a cycle.
set_input_delay 0 -clock clk [get_ports RSTN]
set_false_path -from [get_ports RSTN]

# OUTPUTS
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
