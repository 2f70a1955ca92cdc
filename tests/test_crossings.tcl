#!/usr/bin/env tclsh
# Crossing run tests

set here [file dirname [file normalize [info script]]]
source [file join $here checks.tcl]
source [file join $here .. scripts crossings.tcl]
set cases [file join $here cases]

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "pass  $name"
    } else {
        incr ::failed
        puts "FAIL  $name: [uplevel 1 [list subst $condition]]"
    }
}

proc row_named {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "no row $name"
}

puts "printed figures"
set log [file join $cases crossings_run.log]
set hot [crossings::read_figures $log demo hot]
check "five figures at hot" {[dict size $hot] == 5}
check "step read with its sign" {[dict get $hot step_lsb] == -0.62}
check "exponent kept" {[dict get $hot other] == 1e-9}
set cold [crossings::read_figures $log demo cold]
check "one figure at cold, not from another bench" {[dict size $cold] == 1 && [dict get $cold gain_db] == 21.8}
check_error "a corner without a line fails" {crossings::read_figures $log demo tt} "*no figures*"
check_error "another bench's line is not taken" {crossings::read_figures $log dem hot} "*no figures*"
check_error "a missing log fails" {crossings::read_figures [file join $cases no_such.log] demo hot} "*no log*"
check_error "a garbled figure fails" {crossings::read_figures [file join $cases crossings_garbled.log] demo hot} "*not a number*"

puts "rows"
set rows [crossings::read_rows [file join $cases crossings_rows.toml]]
check "four rows, none from other tables" {[llength $rows] == 4}
set gain [row_named $rows demo_gain]
set step [row_named $rows demo_step]
set current [row_named $rows demo_current]
set delay [row_named $rows demo_delay]
check "a # inside a string is kept" {[string match *#* [dict get $gain about]]}
check "limits of both ends" {[dict get $step min] == -0.5 && [dict get $step max] == 0.5}
check "a comment after a value is dropped" {[dict get $delay max] == 2.0 && [dict get $delay stretch]}
check "limit text" {[crossings::limit_text $step] eq "-0.5 to 0.5 LSB" && [crossings::limit_text $gain] eq "at least 40 dB"}
check_error "a missing rows file fails" {crossings::read_rows [file join $cases no_such.toml]} "*no rows file*"
check_error "a garbled limit fails" {crossings::read_rows [file join $cases crossings_garbled.toml]} "*cannot be read*"

puts "worst of unequal values"
check "lower of a minimum, both orders" {[crossings::worst $gain {45 41}] == 41 && [crossings::worst $gain {41 45}] == 41}
check "higher of a maximum, both orders" {[crossings::worst $current {300 450}] == 450 && [crossings::worst $current {450 300}] == 450}
check "nearer end of a band, both orders" {[crossings::worst $step {0.2 -0.45}] == -0.45 && [crossings::worst $step {-0.45 0.2}] == -0.45}
check_error "nothing to judge fails" {crossings::worst $gain {}} "*no values*"

puts "verdicts"
check "53.9 dB meets 40 dB" {[dict get [crossings::judge $gain {hot 53.9}] verdict] eq "met"}
check "half of 40 dB misses" {[dict get [crossings::judge $gain {hot 20.0}] verdict] eq "missed at every corner"}
check "a step of the wrong sign misses" {[dict get [crossings::judge $step {hot -0.62 cold 0.1}] verdict] eq "missed at hot"}
set judged [crossings::judge $step {hot 0.3 cold -0.4}]
check "worst of two corners, and where" {[dict get $judged worst] == -0.4 && [dict get $judged corner] eq "cold"}
set judged [crossings::judge $step {hot -0.4 cold 0.3}]
check "worst of two corners in the other order" {[dict get $judged worst] == -0.4 && [dict get $judged corner] eq "hot"}
check "a pending row says so" {[dict get [crossings::judge $gain {hot 53.9 cold 21.8} {demo_gain}] verdict] eq "missed at cold, pending"}
check "a missing figure is named" {[dict get [crossings::judge $gain {hot 53.9 cold {}}] verdict] eq "met, no figure at cold"}
check "no figure at all" {[dict get [crossings::judge $gain {hot {} cold {}}] verdict] eq "no figure"}
check "a typical-only row is not judged" {[dict get [crossings::judge $current {hot 812}] verdict] eq "typical only"}
check "a stretch row says so" {[dict get [crossings::judge $delay {hot 2.4}] verdict] eq "stretch, missed at every corner"}

puts "crossing corners"
set written [file join [file dirname [info script]] .. build crossings test_config.toml]
crossings::write_config $written
set channel [open $written r]
set text [read $channel]
close $channel
foreach {name res} {ff_cold_wcs wcs ff_cold_bcs bcs} {
    set pattern "*name = \"$name\"\nprocess = \"ff\"\nvdd = 3.6\ntemp = -40\nres = \"$res\"\ncap = \"$res\"\nhbt = \"bcs\"\nparams = {vddl = 1.32}*"
    check "fast devices at 3.6 V and -40 C with $res passives" {[string match $pattern $text]}
}
check "the typical corner is not written again" {![string match {*name = "tt"*} $text]}
check "the configuration includes the project's" {[string match {*include = \["signoff/thedra.toml"\]*} $text]}

puts "page"
set crossings::benches {demo}
set crossings::corners {{hot ff 3.0 1.08 125 bcs bcs bcs "hot"} {cold ss 3.0 1.08 -40 wcs wcs wcs "cold"}}
set page [file join [file dirname [info script]] .. build crossings test.rst]
file mkdir [file dirname $page]
set results [dict create demo [dict create hot $hot cold {}]]
set failures [crossings::write_doc $page $results $rows {}]
set channel [open $page r]
set text [read $channel]
close $channel
check "a run without figures is counted" {$failures == 1}
check "and listed" {[string match "*``demo`` at ``cold`` gave no figures*" $text]}
check "a figure keeps its printed form" {[string match "*- 1e-9\n*" $text]}
check "a missed row is listed with its worst value" {[string match "*``demo_step`` (-0.5 to 0.5 LSB) is missed at hot, no figure at cold. The worst value is -0.62 LSB at ``hot``.*" $text]}
check "the page names its writer" {[string match ".. Written by scripts/crossings.tcl*" $text]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
