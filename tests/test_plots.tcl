#!/usr/bin/env tclsh
# Plot data tests

set here [file dirname [file normalize [info script]]]
source [file join $here checks.tcl]
source [file join $here .. doc plots plots.tcl]
set cases [file join $here cases]

# row of a table whose first column is nearest to a value
proc row_at {rows value} {
    set best [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row 0] - $value) < abs([lindex $best 0] - $value)} { set best $row }
    }
    return $best
}

puts "transfer rows"
# 2 mV a code with code 3 lifted by half an LSB
set table [dict create 0 1.000 1 1.002 2 1.004 3 1.007 4 1.008]
set rows [plots::transfer_rows $table]
check "one row a code" {[llength $rows] == 5}
check "code 0 has no DNL" {[lindex $rows 0 3] eq "NaN"}
check_near "INL of the lifted code" [lindex $rows 3 2] 0.5 1e-9
check_near "DNL into the lifted code" [lindex $rows 3 3] 0.5 1e-9
check_near "DNL out of the lifted code" [lindex $rows 4 3] -0.5 1e-9
check_error "a gap in the codes fails" {plots::transfer_rows [dict create 0 1.0 1 1.002 3 1.006]} "*not consecutive*"

puts "full-scale edges"
# rise from 0.5 V to 2.5 V at 1 us and fall back at 11 us, time constant 0.2 us, 10 mV an LSB
set times {}
set out {}
for {set index 0} {$index <= 2000} {incr index} {
    set time [expr {$index * 10e-9}]
    if {$time < 1e-6} {
        set value 0.5
    } elseif {$time < 11e-6} {
        set value [expr {2.5 - 2.0 * exp(-($time - 1e-6) / 0.2e-6)}]
    } else {
        set value [expr {0.5 + 2.0 * exp(-($time - 11e-6) / 0.2e-6)}]
    }
    lappend times $time
    lappend out $value
}
set waveform [dict create scale $times out $out]
set rise [plots::edge_rows $waveform 1e-6 10.9e-6 0.01]
set fall [plots::edge_rows $waveform 11e-6 19.9e-6 0.01]
check_near "rise starts half a microsecond before its edge" [lindex $rise 0 0] -0.5 1e-6
check_near "rise ends at its settled time" [lindex $rise end 0] 9.9 0.011
check_near "rise error one time constant after the edge" [lindex [row_at $rise 0.2] 2] [expr {-200.0 * exp(-1)}] 1e-6
check_near "fall error one time constant after the edge" [lindex [row_at $fall 0.2] 2] [expr {200.0 * exp(-1)}] 1e-6
check_near "level before the rise" [lindex $rise 0 1] 0.5 1e-12
check_near "level before the fall" [lindex $fall 0 1] 2.5 1e-6
check_error "an edge before the run fails" {plots::edge_rows $waveform 0.2e-6 10e-6 0.01} "*starts after the edge*"
check_error "a settled time past the run fails" {plots::edge_rows $waveform 11e-6 30e-6 0.01} "*outside the run*"
check_error "a negative LSB fails" {plots::edge_rows $waveform 1e-6 10e-6 -0.01} "*must be positive*"

puts "supply rejection"
set rows [plots::rejection_rows [dict create scale {1e4 1e5 1e6} gain {0.001 0.01 0.5}]]
check_near "gain 0.001 is 60 dB" [lindex $rows 0 1] 60.0 1e-9
check_near "gain 0.01 is 40 dB" [lindex $rows 1 1] 40.0 1e-9
check_near "gain 0.5 is 6.02 dB" [lindex $rows 2 1] 6.0206 1e-4
check_near "frequency kept" [lindex $rows 1 0] 1e5 1e-9
check_error "zero gain fails" {plots::rejection_rows [dict create scale {1e4 1e5} gain {0.01 0.0}]} "*no gain*"
check_error "garbled data file fails" {measure::read_wrdata [file join $cases psrr_garbled.txt] {gain}} "*not a number*"
check_error "missing data file fails" {measure::read_wrdata [file join $cases no_such_psrr.txt] {gain}} "*no data file*"

puts "loop gain"
# three poles at 1 kHz, 1 MHz and 10 MHz with a gain of 1000: the phase passes -180 and must not wrap
proc three_pole {f} { pole_response 1000.0 {1e3 1e6 1e7} $f }
set frequencies {}
set real {}
set imaginary {}
for {set index 0} {$index <= 140} {incr index} {
    set f [expr {10.0 ** (1 + $index * 0.05)}]
    lassign [three_pole $f] re im
    lappend frequencies $f
    lappend real $re
    lappend imaginary $im
}
set rows [plots::bode_rows $frequencies $real $imaginary]
set degrees [expr {180.0 / acos(-1)}]
check_near "low-frequency gain 60 dB" [lindex $rows 0 1] [expr {20.0 * log10(1000.0 / sqrt(1.0 + 1e-4))}] 1e-3
check_near "gain at the first pole" [lindex [row_at $rows 1e3] 1] [expr {60.0 - 10.0 * log10(2.0)}] 0.01
check_near "phase at the first pole" [lindex [row_at $rows 1e3] 2] -45.06 0.05
set expected [expr {-$degrees * (atan(1e7 / 1e3) + atan(10.0) + atan(1.0))}]
check_near "phase at 10 MHz, past -180" [lindex [row_at $rows 1e7] 2] $expected 0.01
check "phase falls all the way" {[lindex $rows end 2] < -250.0}

# an ideal current probe leaves the voltage run's loop gain, -return/forward
set voltage [dict create scale $frequencies ret_re [lmap v $real {expr {-$v}}] ret_im [lmap v $imaginary {expr {-$v}}] \
    fwd_re [lrepeat [llength $frequencies] 1.0] fwd_im [lrepeat [llength $frequencies] 0.0]]
set current [dict create scale $frequencies probe_re [lrepeat [llength $frequencies] [expr {1.0 - 1e-12}]] \
    probe_im [lrepeat [llength $frequencies] 0.0]]
set combined [plots::loop_rows $voltage $current]
check_near "double injection keeps the gain" [lindex [row_at $combined 1e3] 1] [lindex [row_at $rows 1e3] 1] 1e-3
check_near "double injection keeps the phase" [lindex [row_at $combined 1e7] 2] [lindex [row_at $rows 1e7] 2] 1e-3
dict set current scale [lreplace $frequencies 0 0 5.0]
check_error "runs at other frequencies fail" {plots::loop_rows $voltage $current} "*different frequencies*"
check_error "zero loop gain fails" {plots::bode_rows {1 10} {1.0 0.0} {0.0 0.0}} "*zero loop gain*"

puts "run folders"
check_error "a bench that wrote nothing fails" {plots::run_file [file join $cases no_such_run] psrr psrr512.txt} "*wrote no psrr512.txt*"
check_error "a model run of 4 codes fails" {plots::model [file join $cases plots_model] [file join $cases no_such_data]} "*wrote 4 codes, expected 1024*"
check_error "a model table with a garbled line fails" {linearity::read_table [file join $cases linearity_garbled.txt]} "*not a number*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
