# Drawing procedures of the schematic writers

set label 0

proc put {text} { puts $::out $text }

# Write the header, the writer's name and the ports
proc header {writer ports} {
    put "v {xschem version=3.4.7 file_version=1.2}"
    foreach section {G K V S E} { put "$section {}" }
    note 0 -560 "Written by xschem/$writer; edit the script, not this file." 0.3
    set y -500
    foreach {kind net} $ports {
        put "C {$kind.sym} -400 $y 0 0 {name=p[incr ::label] lab=$net}"
        incr y 30
    }
}

# Place one kit MOS with a label on every pin
proc mos {model name x y w l ng drain gate source body {m 1}} {
    put "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=$m model=$model spiceprefix=X}"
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

# Place a two-pin kit device
proc two_pin {symbol name x y params top bottom} {
    put "C {sg13g2_pr/$symbol.sym} $x $y 0 0 {name=$name $params spiceprefix=X}"
    put "C {lab_pin.sym} $x [expr {$y - 30}] 0 1 {name=l[incr ::label] lab=$top}"
    put "C {lab_pin.sym} $x [expr {$y + 30}] 0 1 {name=l[incr ::label] lab=$bottom}"
}

proc wire_load {name x y net value {ground VSS}} {
    two_pin cap_cpara $name $x $y "model=cparasitic C=$value" $net $ground
}

proc mim {name x y w top bottom} {
    two_pin cap_cmim $name $x $y "model=cap_cmim w=$w l=$w m=1" $top $bottom
}

# Folded-cascode OTA, NMOS input (polarity n) or PMOS input (polarity p)
proc ota {polarity prefix x0 y0 nets} {
    dict with nets {}
    if {$polarity eq "n"} {
        set input sg13_hv_nmos
        set fold sg13_hv_pmos
        set load sg13_hv_nmos
        set low $VSS
        set high $VDD
        set tail_bias $VBN
        set fold_bias $VBP
        set fold_cascode ${prefix}vcp
        set load_cascode ${prefix}vcn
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
        set low $VDD
        set high $VSS
        set tail_bias $VBP
        set fold_bias $VBN
        set fold_cascode ${prefix}vcn
        set load_cascode ${prefix}vcp
        set input_w 10u
        set input_l 1u
        set input_ng 2
        set cap_w 14u
        set input_note "Wide 10/1 um pair in weak inversion for gm, the mirror loop needs its UGB above 2 MHz"
        set cap_note "Output capacitor sets the mirror loop UGB near 3.5 MHz"
    }
    set p $prefix

    # Input pair and tail
    note $x0 [expr {$y0 - 460}] "Input pair" 0.4
    mos $input ${p}MT $x0 [expr {$y0 - 380}] 2u 2u 1 ${p}tail $tail_bias $low $low
    mos $input ${p}M1 $x0 [expr {$y0 - 260}] $input_w $input_l $input_ng ${p}fa $INP ${p}tail $low
    mos $input ${p}M2 [expr {$x0 + 200}] [expr {$y0 - 260}] $input_w $input_l $input_ng ${p}fb $INN ${p}tail $low
    note $x0 [expr {$y0 - 200}] $input_note

    # Folding current sources and their cascodes
    set x [expr {$x0 + 500}]
    note $x [expr {$y0 - 460}] "Folding branches, 1 uA each" 0.4
    mos $fold ${p}M3 $x [expr {$y0 - 380}] 2u 2u 1 ${p}fa $fold_bias $high $high
    mos $fold ${p}M4 [expr {$x + 200}] [expr {$y0 - 380}] 2u 2u 1 ${p}fb $fold_bias $high $high
    mos $fold ${p}M5 $x [expr {$y0 - 260}] 2u 1u 1 ${p}na $fold_cascode ${p}fa $high
    mos $fold ${p}M6 [expr {$x + 200}] [expr {$y0 - 260}] 2u 1u 1 $OUT $fold_cascode ${p}fb $high

    # Cascoded mirror load, diode on the INP side
    set x [expr {$x0 + 1000}]
    note $x [expr {$y0 - 460}] "Cascoded mirror load" 0.4
    mos $load ${p}M7 $x [expr {$y0 - 380}] 2u 1u 1 ${p}na $load_cascode ${p}sa $low
    mos $load ${p}M8 [expr {$x + 200}] [expr {$y0 - 380}] 2u 1u 1 $OUT $load_cascode ${p}sb $low
    mos $load ${p}M9 $x [expr {$y0 - 260}] 2u 4u 1 ${p}sa ${p}na $low $low
    mos $load ${p}M10 [expr {$x + 200}] [expr {$y0 - 260}] 2u 4u 1 ${p}sb ${p}na $low $low
    note $x [expr {$y0 - 200}] "Mirror devices 2/4 um at 0.5 uA keep their drains 0.2 V from the rail under the cascodes"

    # Cascode biases from the shared VBN and VBP
    note $x0 [expr {$y0 - 60}] "Cascode biases" 0.4
    mos sg13_hv_pmos ${p}M11 $x0 $y0 2u 2u 1 ${p}vcn $VBP $VDD $VDD
    set previous ${p}vcn
    for {set index 0} {$index < 4} {incr index} {
        set next [expr {$index == 3 ? $VSS : "${p}n$index"}]
        mos sg13_hv_nmos ${p}M[expr {12 + $index}] $x0 [expr {$y0 + 100 + 80 * $index}] 2u 2u 1 $previous ${p}vcn $next $VSS
        set previous $next
    }
    set x [expr {$x0 + 400}]
    mos sg13_hv_nmos ${p}M16 $x $y0 2u 2u 1 ${p}vcp $VBN $VSS $VSS
    set previous ${p}vcp
    for {set index 0} {$index < 4} {incr index} {
        set next [expr {$index == 3 ? $VDD : "${p}p$index"}]
        mos sg13_hv_pmos ${p}M[expr {17 + $index}] $x [expr {$y0 + 100 + 80 * $index}] 2u 2u 1 $previous ${p}vcp $next $VDD
        set previous $next
    }
    note $x0 [expr {$y0 + 460}] "Four 2/2 um diodes in series at 1 uA give a cascode bias about 0.15 V beyond one gate-source voltage"

    # Compensation
    set x [expr {$x0 + 800}]
    note $x [expr {$y0 - 60}] "Compensation" 0.4
    if {$polarity eq "n"} {
        mim ${p}C1 $x [expr {$y0 + 40}] $cap_w $VDD $OUT
    } else {
        mim ${p}C1 $x [expr {$y0 + 40}] $cap_w $OUT $VSS
    }
    note [expr {$x + 60}] [expr {$y0 + 20}] $cap_note
}
