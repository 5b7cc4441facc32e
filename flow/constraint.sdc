# pll_ctrl constraints

current_design pll_ctrl

# Clocks
set ref_period 20.0
set fb_period 3.3
set host_period 10.0

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb -period $fb_period [get_ports fb]
create_clock -name clk_host -period $host_period [get_ports clk_host]

# Create fbq only where the RTL has the port, so that one SDC serves the logic with and without it
set count_clocks {fb}
if {[llength [get_ports -quiet fbq]]} {
    create_clock -name fbq -period $fb_period -waveform [list 0 [expr {$fb_period / 2}]] [get_ports fbq]
    lappend count_clocks fbq
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Every crossing between these clocks ends in a two-flop synchroniser or a handshake that holds
# the word still (the document pll_ctrl, section Timing)
set clock_groups {}
foreach clock [concat clk_ref $count_clocks clk_host] {
    lappend clock_groups -group [get_clocks $clock]
}
set_clock_groups -asynchronous -name domains {*}$clock_groups

# Ports of each domain
set analog_outputs [get_ports {en_bias pre pfd_en ph_run ph_sel cal_up cal_dn oe range band[*]
                               ip[*] ii[*] nload[*] lim lock cal_error}]
set dll_outputs [get_ports -quiet {dll_en dll_pre dband[*] dll_lock dll_error}]
set gated_outputs [get_ports {pfd_en oe lock}]
set dll_gated_outputs [get_ports -quiet dll_lock]
set fb_outputs [get_ports -quiet hold]
set host_inputs [get_ports {host_sel host_write host_addr[*] host_wdata[*]}]
set host_outputs [get_ports {host_rdata[*] lost ref_lost}]
set async_inputs [get_ports {rst_n wide}]
set dll_inputs [get_ports -quiet {early dwide vwin dtick}]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set io_share 0.2

set host_clock [at_mean_arrival clk_host]
set_input_delay {*}$host_clock -max [expr {$io_share * $host_period}] $host_inputs
set_input_delay {*}$host_clock -min 0.0 $host_inputs
set_output_delay {*}$host_clock -max [expr {$io_share * $host_period}] $host_outputs
set_output_delay {*}$host_clock -min 0.0 $host_outputs

set ref_clock [at_mean_arrival clk_ref]
set_output_delay {*}$ref_clock -max [expr {$io_share * $ref_period}] $analog_outputs
set_output_delay {*}$ref_clock -min 0.0 $analog_outputs
if {[llength $dll_outputs]} {
    set_output_delay {*}$ref_clock -max [expr {$io_share * $ref_period}] $dll_outputs
    set_output_delay {*}$ref_clock -min 0.0 $dll_outputs
}

# The reference-loss gate drives pfd_en, oe and lock from fb too, so those keep a second budget
set fb_clock [at_mean_arrival fb]
set_output_delay {*}$fb_clock -max [expr {$io_share * $fb_period}] -add_delay $gated_outputs
set_output_delay {*}$fb_clock -min 0.0 -add_delay $gated_outputs
if {[llength $dll_gated_outputs]} {
    set_output_delay {*}$fb_clock -max [expr {$io_share * $fb_period}] -add_delay $dll_gated_outputs
    set_output_delay {*}$fb_clock -min 0.0 -add_delay $dll_gated_outputs
}
if {[llength $fb_outputs]} {
    set_output_delay {*}$fb_clock -max [expr {$io_share * $fb_period}] $fb_outputs
    set_output_delay {*}$fb_clock -min 0.0 $fb_outputs
}

# The reset, wide and the DLL's inputs reach only synchronisers and the reset synchronisers'
# clears, so they are bounded from the pin with no hold check
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
if {[llength $dll_inputs]} {
    set_max_delay 5.0 -ignore_clock_latency -from $dll_inputs
    set_false_path -hold -from $dll_inputs
}
