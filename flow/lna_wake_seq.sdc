current_design lna_wake_seq

source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
# The system bench ramps clk linearly over 0.5 ns, which is 0.3 ns from 20 to 80%.
set_input_transition 0.3 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# ena comes from the enable NOR in lna_ctrl, which also drives the power-down inverter
# (about 30 fF). nor2_1 is weaker than that NOR on both edges, to keep the input slew
# pessimistic. bias_ok comes from a minimum inverter in lna_bias with 20 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports ena]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports bias_ok]
set_load 0.03 [get_ports ena]
set_load 0.02 [get_ports bias_ok]
set_load 0.02 [get_ports mute_req] ;# gates of the mute NOR in lna_ctrl
set_load 0.005 [get_ports ready]   ;# as in the system bench

# ASYNCHRONOUS INPUTS
# ena and bias_ok change at any phase of clk. Two-flop synchronisers and the clock gate make
# the crossing safe, so no setup or hold check against clk applies. The 5 ns bound keeps
# ena's reset fanout and both synchroniser inputs well inside one period.
set_input_delay 0.0 -clock clk [get_ports {ena bias_ok}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {ena bias_ok}]
set_false_path -hold -from [get_ports {ena bias_ok}]

# OUTPUTS
# The radio samples ready on clk and keeps 10 ns of the period for its own wiring and setup.
# mute_req feeds the analog mute, which has no clock, and takes the same budget.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 10.0 [get_ports {mute_req ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {mute_req ready}]
