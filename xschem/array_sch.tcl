#!/usr/bin/env tclsh
# Array schematic writer

set unit_w 0.8u
set unit_l 7u
set switch_w 0.5u
set switch_l 0.45u

set out [open [lindex $argv 0] w]
set label 0

proc put {text} { puts $::out $text }

# Place one kit MOS with a label on every pin
proc mos {model name x y w l m drain gate source body} {
    put "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name l=$l w=$w ng=1 m=$m model=$model spiceprefix=X}"
    if {[string match *pmos $model]} {
        set pins [list 20 -30 $source 20 30 $drain]
    } else {
        set pins [list 20 -30 $drain 20 30 $source]
    }
    lappend pins -20 0 $gate 20 0 $body
    foreach {dx dy net} $pins {
        set flip [expr {$dx < 0 ? 0 : 1}]
        put "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr ::label] lab=$net}"
    }
}

proc note {x y text {size 0.2}} { put "T {$text} $x $y 0 0 $size $size {}" }

proc wire_load {name x y net value} {
    put "C {sg13g2_pr/cap_cpara.sym} $x $y 0 0 {name=$name model=cparasitic C=$value spiceprefix=X}"
    put "C {lab_pin.sym} $x [expr {$y - 30}] 0 1 {name=l[incr ::label] lab=$net}"
    put "C {lab_pin.sym} $x [expr {$y + 30}] 0 1 {name=l[incr ::label] lab=VDD}"
}

# Header and ports
put "v {xschem version=3.4.7 file_version=1.2}"
foreach section {G K V S E} { put "$section {}" }
note 0 -560 "Written by xschem/array_sch.tcl; edit the script, not this file." 0.3
set ports [list iopin VDD iopin VSS ipin VGP iopin DREF]
for {set bit 0} {$bit < 9} {incr bit} { lappend ports ipin B$bit }
for {set bit 0} {$bit < 9} {incr bit} { lappend ports ipin BB$bit }
lappend ports ipin HS ipin HSB iopin OUTL iopin DMPL iopin SEGD
set y -500
foreach {kind net} $ports {
    put "C {$kind.sym} -400 $y 0 0 {name=p[incr label] lab=$net}"
    incr y 30
}

# Unit stack: two 0.8/7 um devices in series, 11.2 um2 for 0.74 % at 3 sigma over 512 units
proc stack {prefix x y copies drain} {
    mos sg13_hv_pmos ${prefix}a $x $y $::unit_w $::unit_l $copies ${prefix}_mid VGP VDD VDD
    mos sg13_hv_pmos ${prefix}b $x [expr {$y + 80}] $::unit_w $::unit_l $copies $drain VGP ${prefix}_mid VDD
}

# Reference, ten units
note 0 -460 "Reference: 10 units, held at DREF by the bias cell"
stack MR 0 -400 10 ref_drain
mos sg13_hv_pmos SR 0 -240 $switch_w $switch_l 10 DREF VSS ref_drain VDD
note 60 -250 "always-on copy of a bit switch, so the drop matches the bits"

# Binary bits, switched between the out line and the dump line
for {set bit 0} {$bit < 9} {incr bit} {
    set x [expr {300 + 250 * $bit}]
    set copies [expr {1 << $bit}]
    note $x -460 "Bit $bit: $copies unit(s)"
    stack MU$bit $x -400 $copies bit$bit
    mos sg13_hv_pmos SO$bit $x -240 $switch_w $switch_l $copies OUTL B$bit bit$bit VDD
    mos sg13_hv_pmos SD$bit [expr {$x + 100}] -240 $switch_w $switch_l $copies DMPL BB$bit bit$bit VDD
}
note 300 -160 "Switches are 0.5/0.45 um a unit, so every bit drops about 1 mV at 100 nA a unit"

# Segment feeding the mirror
set x 2700
note $x -460 "Segment: 512 units into the mirror, as 16 stacks of 32"
note $x -430 "A device with m copies draws one width error for all of them, so the segment
is split into 16 instances to average the width term like the array's units."
for {set group 0} {$group < 16} {incr group} {
    stack MS$group $x [expr {-400 + 160 * $group}] 32 seg_drain
}
mos sg13_hv_pmos SS [expr {$x + 150}] -240 $switch_w $switch_l 512 SEGD VSS seg_drain VDD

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
    mos sg13_hv_pmos MH$index $x [expr {-400 + 80 * $index}] $unit_w $unit_l 1 $next VGP $previous VDD
    set previous $next
}
mos sg13_hv_pmos SHO [expr {$x + 150}] 900 $switch_w $switch_l 1 OUTL HSB half VDD
mos sg13_hv_pmos SHD [expr {$x + 250}] 900 $switch_w $switch_l 1 DMPL HS half VDD

# Estimated wire loads
note 0 1100 "Wire loads for a 160 um square array, about 0.2 fF/um"
wire_load CW1 0 1200 OUTL 60f
wire_load CW2 100 1200 DMPL 60f
wire_load CW3 200 1200 SEGD 40f
wire_load CW4 300 1200 VGP 120f
wire_load CW5 400 1200 DREF 20f

close $out
