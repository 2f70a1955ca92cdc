#!/usr/bin/env tclsh
# Array schematic writer

set unit_w 0.8u
set unit_l 7u
set switch_w 0.5u
set switch_l 0.5u
set driver_w 1u
set driver_l 0.6u

set out [open [lindex $argv 0] w]
source [file join [file dirname [info script]] schematic.tcl]

# Write the ports
puts "array_sch.tcl: writing [lindex $argv 0]"
set ports [list iopin VDD iopin VSS ipin VGP iopin REFD]
for {set bit 0} {$bit < 9} {incr bit} { lappend ports ipin B$bit }
for {set bit 0} {$bit < 9} {incr bit} { lappend ports ipin BB$bit }
lappend ports ipin HS ipin HSB iopin OUTL iopin DMPL iopin SEGD iopin VSWL
header array_sch.tcl $ports

# Unit stack: two 0.8/7 um devices in series, 11.2 um2 for 0.74 % at 3 sigma over 512 units
proc stack {prefix x y copies drain} {
    mos sg13_hv_pmos ${prefix}a $x $y $::unit_w $::unit_l 1 ${prefix}_mid VGP VDD VDD $copies
    mos sg13_hv_pmos ${prefix}b $x [expr {$y + 80}] $::unit_w $::unit_l 1 $drain VGP ${prefix}_mid VDD $copies
}

# Reference, ten units
note 0 -460 "Reference: 10 units, their drain REFD held by the bias cell"
stack MR 0 -400 10 ref_drain
mos sg13_hv_pmos SR 0 -240 $switch_w $switch_l 1 REFD VSWL ref_drain VDD 10
note 60 -250 "always-on copy of a bit switch, so the drop matches the bits"

# Switch driver: an inverter from VDD to its low rail
proc driver {name x y input output low} {
    mos sg13_hv_pmos ${name}p $x $y $::driver_w $::driver_l 1 $output $input VDD VDD
    mos sg13_hv_nmos ${name}n $x [expr {$y + 80}] $::driver_w $::driver_l 1 $output $input $low VSS
}

# Binary bits, switched between the out line and the dump line
for {set bit 0} {$bit < 9} {incr bit} {
    set x [expr {300 + 250 * $bit}]
    set copies [expr {1 << $bit}]
    note $x -460 "Bit $bit: $copies unit(s)"
    stack MU$bit $x -400 $copies bit$bit
    mos sg13_hv_pmos SO$bit $x -240 $switch_w $switch_l 1 OUTL G$bit bit$bit VDD $copies
    driver DO$bit $x -100 BB$bit G$bit VSWL
    mos sg13_hv_pmos SD$bit [expr {$x + 100}] -240 $switch_w $switch_l 1 DMPL H$bit bit$bit VDD $copies
    driver DD$bit [expr {$x + 100}] -100 B$bit H$bit VSS
}
note 300 -160 "Switches are 0.5/0.5 um a unit, so every bit drops about 1 mV at 100 nA a unit"
note 300 60 "An on gate at VSS would take about 0.7 %/V of the line current at 100 kHz from the
ripple on its channel. The out-line gates turn on to VSWL, which follows VDD, through inverters
from BB. The dump line's current is lost anyway, so its inverters, from B, turn on to VSS and
only match the delay."

# Segment feeding the mirror
set x 2700
note $x -460 "Segment: 512 units into the mirror, as 16 stacks of 32"
note $x -430 "A device with m copies draws one width error for all of them, so the segment
is split into 16 instances to average the width term like the array's units."
for {set group 0} {$group < 16} {incr group} {
    stack MS$group $x [expr {-400 + 160 * $group}] 32 seg_drain
}
mos sg13_hv_pmos SS [expr {$x + 150}] -240 $switch_w $switch_l 1 SEGD VSWL seg_drain VDD 512

# Dump floor
set x 3000
note $x -460 "Dump floor: 4 units, with the cascode dummy 0.5 uA"
stack MF $x -400 4 DMPL

# Half step: eight unit stacks in series make one eighth of a unit
set x 3300
note $x -460 "Half step: 16 unit devices in series, 1/8 unit"
set previous VDD
for {set index 0} {$index < 16} {incr index} {
    set next [expr {$index == 15 ? "half" : "half_$index"}]
    mos sg13_hv_pmos MH$index $x [expr {-400 + 80 * $index}] $unit_w $unit_l 1 $next VGP $previous VDD 1
    set previous $next
}
mos sg13_hv_pmos SHO [expr {$x + 150}] 900 $switch_w $switch_l 1 OUTL GH half VDD 1
driver DHO [expr {$x + 150}] 1040 HS GH VSWL
mos sg13_hv_pmos SHD [expr {$x + 250}] 900 $switch_w $switch_l 1 DMPL HH half VDD 1
driver DHD [expr {$x + 250}] 1040 HSB HH VSS

# Estimated wire loads
note 0 1100 "Wire loads for a 160 um square array, about 0.2 fF/um"
wire_load CW1 0 1200 OUTL 60f VDD
wire_load CW2 100 1200 DMPL 60f VDD
wire_load CW3 200 1200 SEGD 40f VDD
wire_load CW4 300 1200 VGP 120f VDD
wire_load CW5 400 1200 REFD 20f VDD
wire_load CW6 500 1200 VSWL 60f

close $out
