#!/usr/bin/env tclsh
# NMOS-input OTA schematic writer

set out [open [lindex $argv 0] w]
source [file join [file dirname [info script]] schematic.tcl]

# Write the cell
puts "ota_sch.tcl: writing [lindex $argv 0]"
header ota_sch.tcl {iopin VDD iopin VSS ipin VBN ipin VBP ipin INP ipin INN opin OUT}
ota n "" 0 0 {VDD VDD VSS VSS VBN VBN VBP VBP INP INP INN INN OUT OUT}
close $out
