#!/usr/bin/env tclsh
# Controller through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

# CI starts from a bare environment, so the flow is taken from its usual place when FLOW_HOME is unset.
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    set ::env(FLOW_HOME) /opt/orfs/flow
}
set flow_makefile [file join $::env(FLOW_HOME) Makefile]
set design_config [file join $root flow ctrl config.mk]
set work [file join $root build flow]
set flow_log [file join $work flow.log]
set variant ihp-sg13g2/thedra_ctrl/base
set results [file join $work results $variant]
set logs [file join $work logs $variant]
set cores 2
set start [clock seconds]

proc progress {message} {
    set elapsed [expr {[clock seconds] - $::start}]
    puts [format "ctrl_flow %4d s: %s" $elapsed $message]
    flush stdout
}

proc fail {message} {
    puts stderr "ctrl_flow: $message"
    exit 1
}

# Run make in the work folder, so that nothing lands in FLOW_HOME. The outer make's flags are
# dropped to keep its job server and silence out of the flow.
proc flow_make {args} {
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set ::env(TMPDIR) /tmp
    set command [list make -f $::flow_makefile DESIGN_CONFIG=$::design_config \
        WORK_HOME=$::work NUM_CORES=$::cores {*}$args]
    set here [pwd]
    cd $::work
    set status [catch {exec {*}$command >>& $::flow_log} message]
    cd $here
    if {$status} {
        fail "make $args failed, see $::flow_log"
    }
}

# one flow variable as the flow sees it
proc flow_variable {name} {
    set command [list make -s -f $::flow_makefile DESIGN_CONFIG=$::design_config \
        WORK_HOME=$::work NUM_CORES=$::cores print-$name]
    set here [pwd]
    cd $::work
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    if {$status || ![regexp -line "^$name: (.+)\$" $output -> value]} {
        fail "cannot read $name from the flow: $output"
    }
    return [string trim $value]
}

# check the tools
foreach tool {make yosys openroad sta klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {![file isfile $flow_makefile]} {
    fail "no stock flow at $::env(FLOW_HOME)"
}

# start from an empty work folder
file delete -force $work
file mkdir $work
progress "stock flow from $::env(FLOW_HOME) on $cores cores, log in $flow_log"

# RTL to routed design
foreach {target what} {
    synth "synthesis with read_slang"
    floorplan "floorplan, tracks and power grid"
    place "placement"
    cts "clock tree and timing repair"
    route "global and detailed routing, fill cells"
    finish "parasitic extraction, final netlist and GDS"
} {
    progress "$what (make $target)"
    flow_make $target
}
foreach name {6_final.v 6_final.spef 6_final.gds} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow left no $name in $results"
    }
}

# router violations
if {[catch {ctrlflow::route_violations [file join $logs 5_2_route.log]} violations]} {
    fail $violations
}
progress "detailed router left $violations violations"

# time each corner on its own
set setup {}
set hold {}
foreach corner {slow fast} {
    set liberty [flow_variable [string toupper $corner]_LIB_FILES]
    if {[llength $liberty] != 1 || ![file isfile $liberty]} {
        fail "expected one Liberty file at the $corner corner, got '$liberty'"
    }
    progress "OpenSTA at the $corner corner with [file tail $liberty]"
    set report [file join $work timing_$corner.rpt]
    set ::env(CTRL_LIBERTY) $liberty
    set ::env(CTRL_NETLIST) [file join $results 6_final.v]
    set ::env(CTRL_SPEF) [file join $results 6_final.spef]
    set ::env(CTRL_SDC) [file join $root flow ctrl constraint.sdc]
    set ::env(CTRL_REPORT) $report
    set sta_log [file join $work timing_$corner.log]
    if {[catch {exec sta -no_init -no_splash -exit [file join $root flow ctrl_timing.tcl] >& $sta_log}]} {
        fail "OpenSTA failed at the $corner corner, see $sta_log"
    }
    if {[catch {ctrlflow::read_slacks $report} slacks]} {
        fail $slacks
    }
    progress [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" \
        $corner [dict get $slacks setup] [dict get $slacks hold]]
    lappend setup [dict get $slacks setup]
    lappend hold [dict get $slacks hold]
}

# figures
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" [ctrlflow::worst $setup]]
puts [format "hold_slack_ns = %.3f" [ctrlflow::worst $hold]]
progress "done"
