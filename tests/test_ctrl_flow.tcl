#!/usr/bin/env tclsh
# Flow report reader tests

set here [file dirname [file normalize [info script]]]
source [file join $here checks.tcl]
source [file join $here .. flow reports.tcl]
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

puts "detailed router violations"
check_equal "clean route ends at 0 after 75, 31 and 1" \
    [ctrlflow::route_violations [case ctrl_flow_route.log]] 0
check_equal "last pass counts, not the first or the largest" \
    [ctrlflow::route_violations [case ctrl_flow_route_left.log]] 4
check_error "missing log fails" \
    {ctrlflow::route_violations [case no_such_route.log]} "no detailed route log*"
check_error "garbled count fails" \
    {ctrlflow::route_violations [case ctrl_flow_route_garbled.log]} "unreadable violation count*"
check_error "log cut inside a pass fails" \
    {ctrlflow::route_violations [case ctrl_flow_route_cut.log]} "detailed routing did not complete*"
check_error "log without a count fails" \
    {ctrlflow::route_violations [case ctrl_flow_route_none.log]} "no violation count*"

puts "slack of one corner"
set slow [ctrlflow::read_slacks [case ctrl_flow_slow.rpt]]
set fast [ctrlflow::read_slacks [case ctrl_flow_fast.rpt]]
check_equal "setup, smaller path first" [dict get $slow setup] 198.563
check_equal "setup, smaller path second" [dict get $fast setup] 199.403
check_equal "hold at slow" [dict get $slow hold] 0.380
check_equal "hold at fast" [dict get $fast hold] 0.101
set violated [ctrlflow::read_slacks [case ctrl_flow_violated.rpt]]
check_equal "violated hold keeps its sign" [dict get $violated hold] -0.042
check_equal "setup beside a violated hold" [dict get $violated setup] 12.500
check_error "missing report fails" \
    {ctrlflow::read_slacks [case no_such_timing.rpt]} "no timing report*"
check_error "empty report fails" \
    {ctrlflow::read_slacks [case ctrl_flow_empty.rpt]} "*is empty"
check_error "garbled slack fails" \
    {ctrlflow::read_slacks [case ctrl_flow_garbled.rpt]} "*not a number*"
check_error "report without a hold path fails" \
    {ctrlflow::read_slacks [case ctrl_flow_setup_only.rpt]} "no hold path*"
check_error "negative slack marked MET fails" \
    {ctrlflow::read_slacks [case ctrl_flow_sign.rpt]} "*marked MET*"

puts "worst of the two corners"
foreach order {{slow fast} {fast slow}} {
    set setup {}
    set hold {}
    foreach corner $order {
        lappend setup [dict get [set $corner] setup]
        lappend hold [dict get [set $corner] hold]
    }
    check_equal "setup from slow, order $order" [ctrlflow::worst $setup] 198.563
    check_equal "hold from fast, order $order" [ctrlflow::worst $hold] 0.101
}
check_equal "negative slack is the worst" [ctrlflow::worst {0.380 -0.042 0.101}] -0.042
check_error "no corner fails" {ctrlflow::worst {}} "no slack*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
