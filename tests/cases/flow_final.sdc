###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_ref -period 20.0000 [get_ports {clk_ref}]
set_clock_uncertainty -setup 0.2000 clk_ref
set_clock_uncertainty -hold 0.0500 clk_ref
set_propagated_clock [get_clocks {clk_ref}]
set_load -pin_load 0.0100 [get_ports {lock}]
###############################################################################
# Design Rules
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
