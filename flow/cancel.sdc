current_design cancel

set period 15.625
create_clock -name clk -period $period [get_ports CLK]

# BIT INPUTS
# DOUT, DOUT2 and EN2 change after CLK falls and are sampled on the next rise.
# The comparator bench reads CLK falling to DOUT at 3.34 ns at ss_cold, its
# slowest corner, and DOUT2 comes from a copy of the same quantizer. Hold is
# judged as if they could change right at the fall.
set bit_valid_ns 3.4
set bits [get_ports {DOUT DOUT2 EN2}]
set_input_delay -max [expr {$period / 2 + $bit_valid_ns}] -clock clk $bits
set_input_delay -min [expr {$period / 2}] -clock clk $bits

# RESET
# RSTN is asynchronous to CLK, so its release is not timed. At an edge that
# it races, each register it clears either stays cleared or loads a value
# that only starts VALID or the start-up count a cycle later.
set_input_delay 0 -clock clk [get_ports RSTN]
set_false_path -from [get_ports RSTN]

# OUTPUTS
# The DSP has given no setup budget yet, so a fifth of the period is kept.
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
