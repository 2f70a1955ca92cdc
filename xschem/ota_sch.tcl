#!/usr/bin/env tclsh
# NMOS-input OTA schematic writer

set out [open [lindex $argv 0] w]
source [file join [file dirname [info script]] schematic.tcl]

# Write the cell
puts "ota_sch.tcl: writing [lindex $argv 0]"
header ota_sch.tcl {iopin VDD iopin VSS ipin VBN ipin VBP ipin INP ipin INN opin OUT}
ota n "" 0 0 {VDD VDD VSS VSS VBN VBN VBP VBP INP INP INN INN OUT OUT}

# Estimate the wire loads
note 0 640 "Wire loads" 0.4
note 0 680 "OUT: the route to the line cascode's gate, about 40 um of Metal2. fa and fb: four drains and
sources each on about 20 um. na: two drains and two gates on about 25 um. The tail and the cascode
biases: short straps of about 15 um"
set x 0
foreach {name net value} {CW1 OUT 5f CW2 fa 2f CW3 fb 2f CW4 na 2.5f CW5 tail 1.5f CW6 vcp 1.5f CW7 vcn 1.5f} {
    wire_load $name $x 860 $net $value
    incr x 120
}
close $out
