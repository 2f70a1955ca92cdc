#!/usr/bin/env tclsh
# Folded-cascode OTA schematic writer

# Usage: ota_sch.tcl ota_n|ota_p OUTPUT.sch
set cell [lindex $argv 0]
set out [open [lindex $argv 1] w]
set label 0

proc put {text} { puts $::out $text }

# Place one kit MOS with a label on every pin
proc mos {model name x y w l ng drain gate source body} {
    put "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=$model spiceprefix=X}"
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

proc mim {name x y side w top bottom} {
    put "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$w l=$w m=1 spiceprefix=X}"
    put "C {lab_pin.sym} $x [expr {$y - 30}] 0 1 {name=l[incr ::label] lab=$top}"
    put "C {lab_pin.sym} $x [expr {$y + 30}] 0 1 {name=l[incr ::label] lab=$bottom}"
}

# Polarity of each device group
if {$cell eq "ota_n"} {
    set input sg13_hv_nmos
    set fold sg13_hv_pmos
    set load sg13_hv_nmos
    set low VSS
    set high VDD
    set tail_bias VBN
    set fold_bias VBP
    set fold_cascode vcp
    set load_cascode vcn
    set input_w 0.5u
    set input_l 20u
    set input_ng 1
    set cap_w 40u
    set input_note "Long 0.5/20 um pair: gm about 2 uS sets the loop bandwidth near 60 kHz with the 2.4 pF output capacitor"
    set cap_note "Output capacitor to VDD, so the cascode gate follows the supply; it is the dominant pole of the line loop"
} else {
    set input sg13_hv_pmos
    set fold sg13_hv_nmos
    set load sg13_hv_pmos
    set low VDD
    set high VSS
    set tail_bias VBP
    set fold_bias VBN
    set fold_cascode vcn
    set load_cascode vcp
    set input_w 10u
    set input_l 1u
    set input_ng 2
    set cap_w 14u
    set input_note "Wide 10/1 um pair in weak inversion for gm, the mirror loop needs its UGB above 2 MHz"
    set cap_note "Output capacitor sets the mirror loop UGB near 3.5 MHz"
}

# Header and ports
put "v {xschem version=3.4.7 file_version=1.2}"
foreach section {G K V S E} { put "$section {}" }
note 0 -560 "Written by xschem/ota_sch.tcl; edit the script, not this file." 0.3
set y -500
foreach {kind net} {iopin VDD iopin VSS ipin VBN ipin VBP ipin INP ipin INN opin OUT} {
    put "C {$kind.sym} -400 $y 0 0 {name=p[incr label] lab=$net}"
    incr y 40
}

# Input pair and tail
note 0 -460 "Input pair" 0.4
mos $input MT 0 -380 2u 2u 1 tail $tail_bias $low $low
mos $input M1 0 -260 $input_w $input_l $input_ng fa INP tail $low
mos $input M2 200 -260 $input_w $input_l $input_ng fb INN tail $low
note 0 -200 $input_note

# Folding current sources and their cascodes
note 500 -460 "Folding branches, 1 uA each" 0.4
mos $fold M3 500 -380 2u 2u 1 fa $fold_bias $high $high
mos $fold M4 700 -380 2u 2u 1 fb $fold_bias $high $high
mos $fold M5 500 -260 2u 1u 1 na $fold_cascode fa $high
mos $fold M6 700 -260 2u 1u 1 OUT $fold_cascode fb $high

# Cascoded mirror load, diode on the INP side
note 1000 -460 "Cascoded mirror load" 0.4
mos $load M7 1000 -380 2u 1u 1 na $load_cascode sa $low
mos $load M8 1200 -380 2u 1u 1 OUT $load_cascode sb $low
mos $load M9 1000 -260 2u 4u 1 sa na $low $low
mos $load M10 1200 -260 2u 4u 1 sb na $low $low
note 1000 -200 "Mirror devices 2/4 um at 0.5 uA keep their drains 0.2 V from the rail under the cascodes"

# Cascode biases from the shared VBN and VBP
note 0 -60 "Cascode biases" 0.4
mos sg13_hv_pmos M11 0 0 2u 2u 1 vcn VBP VDD VDD
set previous vcn
for {set index 0} {$index < 4} {incr index} {
    set next [expr {$index == 3 ? "VSS" : "n$index"}]
    mos sg13_hv_nmos M[expr {12 + $index}] 0 [expr {100 + 80 * $index}] 2u 2u 1 $previous vcn $next VSS
    set previous $next
}
mos sg13_hv_nmos M16 400 0 2u 2u 1 vcp VBN VSS VSS
set previous vcp
for {set index 0} {$index < 4} {incr index} {
    set next [expr {$index == 3 ? "VDD" : "p$index"}]
    mos sg13_hv_pmos M[expr {17 + $index}] 400 [expr {100 + 80 * $index}] 2u 2u 1 $previous vcp $next VDD
    set previous $next
}
note 0 460 "Four 2/2 um diodes in series at 1 uA give a cascode bias about 0.15 V beyond one gate-source voltage"

# Compensation
note 800 -60 "Compensation" 0.4
if {$cell eq "ota_n"} {
    mim C1 800 40 0 $cap_w VDD OUT
} else {
    mim C1 800 40 0 $cap_w OUT VSS
}
note 860 20 $cap_note

close $out
