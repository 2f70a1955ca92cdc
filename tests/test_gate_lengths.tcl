#!/usr/bin/env tclsh
# Gate length tests

set here [file dirname [file normalize [info script]]]
source [file join $here checks.tcl]
source [file join $here .. scripts gate_lengths.tcl]
set cases [file join $here cases]
set script [file join $here .. scripts gate_lengths.tcl]

# read values and their units
puts "gate lengths: units"
check_near "0.6u is 0.6 um" [gate_lengths::microns 0.6u] 0.6 1e-12
check_near "500n is 0.5 um" [gate_lengths::microns 500n] 0.5 1e-12
check_near "6e-7 is 0.6 um" [gate_lengths::microns 6e-7] 0.6 1e-12
check_error "a length with an unknown suffix fails" {gate_lengths::microns 0.6q} "*not a length*"

# rated devices pass, low-voltage devices are not counted
puts "gate lengths: rated devices"
set devices [gate_lengths::devices [file join $cases gate_lengths_rated.spice]]
check_equal "three HV devices, continuation line joined" [llength $devices] 3
check_equal "none short at the rated lengths" [llength [gate_lengths::short $devices]] 0

# short devices, by type: a 0.5 um PMOS is rated, a 0.5 um NMOS is not
puts "gate lengths: short devices"
set short [gate_lengths::short [gate_lengths::devices [file join $cases gate_lengths_short.spice]]]
check_equal "two short devices" [llength $short] 2
check_equal "the 0.5 um NMOS is short" [lindex $short 0 0] XM1
check_equal "the 0.45 um PMOS is short" [lindex $short 1 0] XM3
check_near "its rated length is 0.5 um" [lindex $short 1 3] 0.5 1e-12
set short [gate_lengths::short [gate_lengths::devices [file join $cases gate_lengths_extracted.spice]]]
check_equal "extracted form: one short device" [llength $short] 1
check_equal "extracted form: the switch X0" [lindex $short 0 0] X0

# missing and garbled input
puts "gate lengths: bad input"
check_error "a missing netlist fails" {gate_lengths::devices [file join $cases no_such_netlist.spice]} "*no netlist*"
check_error "a device without a length fails" {gate_lengths::devices [file join $cases gate_lengths_no_length.spice]} "*no gate length*"
check_error "a garbled length fails" {gate_lengths::devices [file join $cases gate_lengths_garbled.spice]} "*not a length*"
check_error "a netlist without HV devices fails" {gate_lengths::devices [file join $cases gate_lengths_none.spice]} "*no HV device*"

# command line exit codes
puts "gate lengths: command line"
check_equal "rated netlist exits 0" [catch {exec tclsh $script [file join $cases gate_lengths_rated.spice]}] 0
catch {exec tclsh $script [file join $cases gate_lengths_rated.spice] [file join $cases gate_lengths_short.spice]} output options
check_equal "a short device exits 1" [lindex [dict get $options -errorcode] end] 1
check "the count names both short devices" {[string match "*short_devices = 2*" $output]}
catch {exec tclsh $script [file join $cases gate_lengths_garbled.spice]} output options
check_equal "a garbled netlist exits 2" [lindex [dict get $options -errorcode] end] 2

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
