# Routed controller timing at one corner
foreach name {CTRL_LIBERTY CTRL_NETLIST CTRL_SPEF CTRL_SDC CTRL_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "ctrl_timing: $name is not set"
        exit 1
    }
}

# routed design and its parasitics
set_cmd_units -time ns -capacitance pF
read_liberty $::env(CTRL_LIBERTY)
read_verilog $::env(CTRL_NETLIST)
link_design thedra_ctrl
read_spef $::env(CTRL_SPEF)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst path of each group, then the checks that would void them
set report $::env(CTRL_REPORT)
report_checks -path_delay max -group_path_count 1 -digits 3 -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 1 -digits 3 -format full_clock_expanded >> $report
report_parasitic_annotation -report_unannotated
if {![check_setup -verbose]} {
    puts stderr "ctrl_timing: the constraints leave paths unchecked"
    exit 1
}
