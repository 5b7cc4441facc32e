# pll_ctrl power in lock

# Final netlist and parasitics at tt
read_liberty $::env(LOCK_LIBERTY)
read_verilog $::env(LOCK_NETLIST)
link_design pll_ctrl
read_spef $::env(LOCK_SPEF)

# Clocks at the rates counted in the dumped interval
foreach {clock period} $::env(LOCK_CLOCKS) {
    create_clock -name $clock -period $period [get_ports $clock]
}
set_propagated_clock [all_clocks]

# Activity of the locked interval, then power by group
read_vcd -scope $::env(LOCK_SCOPE) $::env(LOCK_VCD)
report_activity_annotation
report_power -digits 6
