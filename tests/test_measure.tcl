#!/usr/bin/env tclsh
# Measurement tests

set here [file dirname [file normalize [info script]]]
source [file join $here checks.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts linearity.tcl]
source [file join $here .. scripts figures.tcl]
set cases [file join $here cases]

set misses {}

# sample a function of time
proc sampled {from to step body} {
    set times {}
    set values {}
    for {set index 0} {$from + $index * $step <= $to + 1e-15} {incr index} {
        set t [expr {$from + $index * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

puts "reading wrdata files"
set data [measure::read_wrdata [file join $cases wrdata_two.txt] {a b}]
check "scale column" {[dict get $data scale] eq {0.00000000e+00 1.00000000e-06 2.00000000e-06}}
check "second vector is b, not a" {[lindex [dict get $data b] 2] == -6.0 && [lindex [dict get $data a] 2] == 5.0}
check_error "missing file fails" {measure::read_wrdata [file join $cases no_such_file.txt] {a b}} "*no data file*"
check_error "garbled number fails" {measure::read_wrdata [file join $cases wrdata_garbled.txt] {a b}} "*not a number*"
check_error "short line fails" {measure::read_wrdata [file join $cases wrdata_short.txt] {a b}} "*fields*"
check_error "wrong vector count fails" {measure::read_wrdata [file join $cases wrdata_two.txt] {a}} "*fields*"

puts "interpolation and crossings"
lassign [sampled 0 10e-6 0.1e-6 {expr {sin(2 * acos(-1) * $t / 4e-6)}}] sine_times sine
check_near "value at 1 us of a 4 us sine" [measure::value_at $sine_times $sine 1e-6] 1.0 1e-3
check_error "time outside the run fails" {measure::value_at $sine_times $sine 11e-6} "*outside the run*"
check_near "first rising crossing of 0.5" [measure::first_crossing $sine_times $sine 0.5 rise] [expr {4e-6 / 12.0}] 2e-8
check_near "first falling crossing of 0.5" [measure::first_crossing $sine_times $sine 0.5 fall] [expr {4e-6 * 5 / 12.0}] 2e-8
check "three rising crossings in 10 us" {[llength [measure::crossings $sine_times $sine 0.5 rise]] == 3}
check_error "no crossing fails" {measure::first_crossing $sine_times $sine 2.0 rise} "*no rise crossing*"

puts "settling"
# 1 V step at 1 us with a 1 us time constant: 1 mV is reached after ln(1000) us
lassign [sampled 0 20e-6 0.01e-6 {expr {$t < 1e-6 ? 0.0 : 1.0 - exp(-($t - 1e-6) / 1e-6)}}] times step
check_near "settling of one time constant to 1 mV" [measure::settle_time $times $step 1e-6 19e-6 1e-3] [expr {log(1000) * 1e-6}] 2e-8
check_near "settling of a falling step" [measure::settle_time $times [lmap v $step {expr {2.0 - $v}}] 1e-6 19e-6 1e-3] [expr {log(1000) * 1e-6}] 2e-8
check_near "a waveform that never settles gets the whole window" [measure::settle_time $sine_times $sine 1e-6 9e-6 1e-3] 8e-6 1e-12

puts "averages"
lassign [sampled 0 4e-6 0.01e-6 {expr {1.0 + $t / 1e-6}}] times ramp
check_near "average of a ramp" [measure::average $times $ramp 1e-6 3e-6] 3.0 1e-9
check_error "empty window fails" {measure::average $times $ramp 2e-6 2e-6} "*empty window*"

puts "worst of a list"
check "worst of 2 and -5" {[measure::worst {2 -5 1}] == -5}
check "worst of -2 and 5" {[measure::worst {-2 5 1}] == 5}
check_error "worst of nothing fails" {measure::worst {}} "*nothing*"

puts "phase margin"
# T = A / ((1 + s/p1)(1 + s/p2)), A = 1000, p1 = 1 kHz, p2 = 1 MHz
proc two_pole {f} {
    set x1 [expr {$f / 1e3}]
    set x2 [expr {$f / 1e6}]
    set dr [expr {1.0 - $x1 * $x2}]
    set di [expr {$x1 + $x2}]
    set d [expr {$dr * $dr + $di * $di}]
    return [list [expr {1000.0 * $dr / $d}] [expr {-1000.0 * $di / $d}]]
}
set frequencies {}
set real {}
set imaginary {}
for {set index 0} {$index <= 120} {incr index} {
    set f [expr {10.0 ** (1 + $index * 0.05)}]
    lassign [two_pole $f] re im
    lappend frequencies $f
    lappend real $re
    lappend imaginary $im
}
# unity gain by bisection on the exact expression
set low 1e3
set high 1e8
for {set step 0} {$step < 100} {incr step} {
    set middle [expr {sqrt($low * $high)}]
    lassign [two_pole $middle] re im
    if {hypot($re, $im) > 1.0} { set low $middle } else { set high $middle }
}
set expected_margin [expr {180.0 - atan($low / 1e3) * 180 / acos(-1) - atan($low / 1e6) * 180 / acos(-1)}]
lassign [measure::phase_margin $frequencies $real $imaginary] ugf margin
check_near "unity-gain frequency of the two-pole loop" [expr {$ugf / $low}] 1.0 0.01
check_near "phase margin of the two-pole loop" $margin $expected_margin 0.5
check_error "positive feedback fails" {measure::phase_margin $frequencies [lmap v $real {expr {-$v}}] [lmap v $imaginary {expr {-$v}}]} "*not near zero*"
check_error "a loop below one fails" {measure::phase_margin $frequencies [lmap v $real {expr {$v * 1e-4}}] [lmap v $imaginary {expr {$v * 1e-4}}]} "*below one*"

puts "gain margin"
# T = A / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), A = 1000, p1 = 1 kHz, p2 = 5 MHz, p3 = 20 MHz
proc three_pole {f} { pole_response 1000.0 {1e3 5e6 20e6} $f }
proc response {body from decades points} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set index 0} {$index <= $decades * $points} {incr index} {
        set f [expr {$from * 10.0 ** ($index / double($points))}]
        lassign [apply [list f $body] $f] re im
        lappend frequencies $f
        lappend real $re
        lappend imaginary $im
    }
    return [list $frequencies $real $imaginary]
}
lassign [response {three_pole $f} 10.0 8 20] frequencies real imaginary
# -180 degrees by bisection on the exact phase
set low 1e6
set high 1e9
for {set step 0} {$step < 100} {incr step} {
    set middle [expr {sqrt($low * $high)}]
    set phase 0.0
    foreach pole {1e3 5e6 20e6} { set phase [expr {$phase + atan($middle / $pole) * 180 / acos(-1)}] }
    if {$phase < 180.0} { set low $middle } else { set high $middle }
}
lassign [three_pole $low] re im
set expected_gain [expr {-20.0 * log10(hypot($re, $im))}]
set margin [measure::gain_margin $frequencies $real $imaginary]
check "the three-pole loop reaches -180 degrees" {[dict get $margin found] == 1}
check_near "frequency of -180 degrees" [expr {[dict get $margin frequency] / $low}] 1.0 0.01
check_near "gain margin of the three-pole loop" [dict get $margin margin_db] $expected_gain 0.1
check "the three-pole margin is about 28 dB" {$expected_gain > 27.0 && $expected_gain < 29.0}
set doubled [measure::gain_margin $frequencies [lmap v $real {expr {2 * $v}}] [lmap v $imaginary {expr {2 * $v}}]]
check_near "twice the gain takes 6.02 dB off the margin" [expr {[dict get $margin margin_db] - [dict get $doubled margin_db]}] 6.0206 0.01
check_error "positive feedback fails" {measure::gain_margin $frequencies [lmap v $real {expr {-$v}}] [lmap v $imaginary {expr {-$v}}]} "*not near zero*"
check_error "a loop below one fails" {measure::gain_margin $frequencies [lmap v $real {expr {$v * 1e-4}}] [lmap v $imaginary {expr {$v * 1e-4}}]} "*below one*"
check_error "frequencies and points that differ fail" {measure::gain_margin [lrange $frequencies 1 end] $real $imaginary} "*frequencies for*"
check_error "an empty loop gain fails" {measure::gain_margin {} {} {}} "*two or more points*"

# A loop whose phase falls through -180 degrees at 10^6.5 Hz, rises back through it at
# 10^7.5 Hz and falls through again at 10^8.5 Hz, with given gains there in dB below one;
# magnitude in dB and phase in degrees are piecewise linear in log frequency
proc piecewise {points x} {
    for {set index 1} {$index < [llength $points] - 1} {incr index} {
        if {$x <= [lindex $points $index 0]} break
    }
    lassign [lindex $points [expr {$index - 1}]] x0 y0
    lassign [lindex $points $index] x1 y1
    return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
}
proc bent_loop {first rise second} {
    set gains [list {1 40} [list 6.5 -$first] [list 7.5 -$rise] [list 8.5 -$second] [list 9 [expr {-$second - 5}]]]
    set phases {{1 0} {6 -170} {7 -190} {8 -170} {9 -190}}
    set frequencies {}
    set real {}
    set imaginary {}
    for {set index 0} {$index <= 160} {incr index} {
        set decade [expr {1 + $index * 0.05}]
        set magnitude [expr {10.0 ** ([piecewise $gains $decade] / 20.0)}]
        set phase [expr {[piecewise $phases $decade] * acos(-1) / 180}]
        lappend frequencies [expr {10.0 ** $decade}]
        lappend real [expr {$magnitude * cos($phase)}]
        lappend imaginary [expr {$magnitude * sin($phase)}]
    }
    return [list $frequencies $real $imaginary]
}
set first_worse [measure::gain_margin {*}[bent_loop 8.0 20.0 14.0]]
check_near "the lower of two margins, first crossing" [dict get $first_worse margin_db] 8.0 0.05
check_near "and its frequency" [expr {log10([dict get $first_worse frequency])}] 6.5 0.01
set second_worse [measure::gain_margin {*}[bent_loop 14.0 20.0 8.0]]
check_near "the lower of two margins, last crossing" [dict get $second_worse margin_db] 8.0 0.05
check_near "and its frequency" [expr {log10([dict get $second_worse frequency])}] 8.5 0.01
set rising [measure::gain_margin {*}[bent_loop 14.0 10.0 20.0]]
check_near "the rise back through -180 degrees counts" [dict get $rising margin_db] 10.0 0.05
check_near "at its own frequency" [expr {log10([dict get $rising frequency])}] 7.5 0.01

# one pole: the phase never reaches -180 degrees
lassign [response {list [expr {1000.0 / (1.0 + ($f / 1e3) ** 2)}] [expr {-1000.0 * ($f / 1e3) / (1.0 + ($f / 1e3) ** 2)}]} 10.0 7 20] frequencies real imaginary
set margin [measure::gain_margin $frequencies $real $imaginary]
check "a one-pole loop is not given a margin" {[dict get $margin found] == 0}
check_near "it gives the top frequency of the run" [dict get $margin frequency] 1e8 1e-3
check_near "and the gain there, 40 dB below one" [dict get $margin margin_db] 40.0 0.01

# a second turn: -540 degrees counts as -180
lassign [response {three_pole $f} 10.0 8 20] frequencies real imaginary
set shifted [measure::gain_margin $frequencies $real $imaginary]
set turned {}
foreach re $real im $imaginary f $frequencies {
    # multiply by a delay that adds -360 degrees by 1 GHz, at no change of magnitude
    set angle [expr {-2.0 * acos(-1) * $f / 1e9}]
    lappend turned [list [expr {$re * cos($angle) - $im * sin($angle)}] [expr {$re * sin($angle) + $im * cos($angle)}]]
}
set margin [measure::gain_margin $frequencies [lmap pair $turned {lindex $pair 0}] [lmap pair $turned {lindex $pair 1}]]
check "a loop with a delay still reaches -180 degrees" {[dict get $margin found] == 1}
check "the delay lowers the margin" {[dict get $margin margin_db] < [dict get $shifted margin_db]}

puts "loop margins from the two injection runs"
# driver -K behind Ro into ZL = Ro: the loop gain is K / 2
proc complex_divide {ar ai br bi} {
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc injection_runs {gain_body} {
    lassign [response $gain_body 10.0 8 20] frequencies real imaginary
    set voltage [dict create scale $frequencies ret_re {} ret_im {} fwd_re {} fwd_im {}]
    set current [dict create scale $frequencies probe_re {} probe_im {}]
    foreach kr $real ki $imaginary {
        set kr [expr {2.0 * $kr}]
        set ki [expr {2.0 * $ki}]
        lassign [complex_divide 1.0 0.0 [expr {2.0 + $kr}] $ki] fr fi
        lassign [complex_divide [expr {1.0 + $kr}] $ki [expr {2.0 + $kr}] $ki] pr pi
        dict lappend voltage fwd_re $fr
        dict lappend voltage fwd_im $fi
        dict lappend voltage ret_re [expr {$fr - 1.0}]
        dict lappend voltage ret_im $fi
        dict lappend current probe_re $pr
        dict lappend current probe_im $pi
    }
    return [list $voltage $current]
}
lassign [injection_runs {three_pole $f}] voltage current
set margins [figures::loop_margins $voltage $current]
check_near "gain margin through the injection runs" [dict get $margins gm_db] $expected_gain 0.1
check "found through the injection runs" {[dict get $margins gm_found] == 1}
lassign [measure::phase_margin {*}[response {three_pole $f} 10.0 8 20]] ugf phase
check_near "phase margin from the same runs" [dict get $margins pm_deg] $phase 0.01
set short $current
dict set short scale [lrange [dict get $current scale] 1 end]
check_error "runs with different frequencies fail" {figures::loop_margins $voltage $short} "*different frequencies*"
check_error "a garbled loop file fails" {measure::read_wrdata [file join $cases loop_garbled_v.txt] {ret_re ret_im fwd_re fwd_im}} "*not a number*"
check_error "a loop file with a missing column fails" {measure::read_wrdata [file join $cases loop_short_i.txt] {probe_re probe_im}} "*fields*"

puts "double injection"
# driver -K behind Ro into a load ZL: the loop gain is K ZL / (ZL + Ro)
foreach {gain source load} {100.0 1e3 3e3 20.0 5e3 1e3} {
    set forward [expr {1.0 / (1.0 + $gain + $source / $load)}]
    set return [expr {$forward - 1.0}]
    set node [expr {1.0 / (1.0 / $load + ($gain + 1.0) / $source)}]
    set probe [expr {($gain + 1.0) * $node / $source}]
    lassign [measure::loop_gain [list $return 0] [list $forward 0] [list $probe 0]] re im
    check_near "loop gain, K $gain, Ro $source, ZL $load" $re [expr {$gain * $load / ($load + $source)}] 1e-6
    check_near "no imaginary part for real impedances" $im 0.0 1e-9
}

puts "figures"
check_error "a figure that is not a number fails" {measure::figure x nan} "*not a finite number*"

puts "full-scale figures"
# Each code reaches the output at its CODE edge and settles exponentially with 0.3 us. One end
# code clips 3 LSB towards the middle.
proc fullscale_level {code clipped} {
    set lsb 2e-3
    set level [expr {1.65 + ($code - 512) * $lsb}]
    if {$code == $clipped} { set level [expr {$level + ($code == 0 ? 3 : -3) * $lsb}] }
    return $level
}
proc fullscale_case {clipped} {
    set times {}
    set out {}
    set segments [list 0 128 25e-6 384 31e-6 640 37e-6 896 43e-6 0 49.001e-6 1023 57.001e-6 0 1e9 0]
    for {set index 0} {$index <= 6500} {incr index} {
        set t [expr {$index * 0.01e-6}]
        lappend times $t
        set from [fullscale_level 128 $clipped]
        set to $from
        set begin 0
        for {set step 0} {$step + 2 < [llength $segments]} {incr step 2} {
            set start [lindex $segments $step]
            if {$t >= $start} {
                set from $to
                set to [fullscale_level [lindex $segments [expr {$step + 1}]] $clipped]
                set begin $start
            }
        }
        lappend out [expr {$to + ($from - $to) * exp(-($t - $begin) / 0.3e-6)}]
    }
    return [dict create scale $times out $out]
}
set low_clip [fullscale_case 0]
set result [figures::fullscale $low_clip]
check_near "span of 1023 LSB less the 3 LSB clip" [dict get $result span_v] [expr {1020 * 2e-3}] 1e-5
check_near "end error of the clipped code 0" [dict get $result end_error_lsb] 3.0 0.01
check "the clip shows at the low end, positive" {[dict get $result end_error_low_lsb] > 2.9}
set lsb [expr {1020 * 2e-3 / 1023}]
set rise_expected [expr {0.3 * log((1023 - 3) * 2e-3 / $lsb)}]
check_near "rise settles in 0.3 us times ln(step / LSB)" [dict get $result settle_us] $rise_expected 0.02
check_near "fall settles likewise" [dict get $result settle_fall_us] $rise_expected 0.02
set result [figures::fullscale [fullscale_case 1023]]
check_near "end error of the clipped code 1023" [dict get $result end_error_lsb] 3.0 0.01
check "the clip shows at the high end, negative" {[dict get $result end_error_high_lsb] < -2.9 && abs([dict get $result end_error_low_lsb]) < 0.01}
check_error "a falling transfer fails" {figures::fullscale [dict replace $low_clip out [lmap v [dict get $low_clip out] {expr {3.3 - $v}}]]} "*not above*"

puts "calibration figures"
# reset released at 5 us, ready at 67 us, trim 37, carry +0.3 LSB, drains at the integrations
proc calibration_case {outl_values d2_values} {
    set times {}
    foreach name {out idd ready rst_n fs t0 t1 t2 t3 t4 t5 outl_dref d2_d1} { set column($name) {} }
    set lsb 2e-3
    set levels {0 -1.024 72e-6 1.022 78e-6 -0.002 84e-6 0.0006}
    for {set index 0} {$index <= 9800} {incr index} {
        set t [expr {$index * 0.01e-6}]
        lappend times $t
        set level -1.024
        foreach {start value} $levels { if {$t >= $start} { set level $value } }
        lappend column(out) [expr {1.65 + $level}]
        lappend column(idd) [expr {$t >= 97e-6 ? 210e-6 : 100e-6}]
        lappend column(ready) [expr {$t >= 67e-6 ? 1.2 : 0.0}]
        lappend column(rst_n) [expr {$t >= 5e-6 ? 1.2 : 0.0}]
        # feedback opens at 30, 40 and 50 us
        set open [expr {($t >= 30e-6 && $t < 33e-6) || ($t >= 40e-6 && $t < 43e-6) || ($t >= 50e-6 && $t < 53e-6)}]
        lappend column(fs) [expr {$open ? 0.0 : 1.2}]
        foreach bit {0 1 2 3 4 5} {
            lappend column(t$bit) [expr {(37 >> $bit) & 1 ? 1.2 : 0.0}]
        }
        set which [expr {$t < 35e-6 ? 0 : ($t < 45e-6 ? 1 : 2)}]
        lappend column(outl_dref) [lindex $outl_values $which]
        lappend column(d2_d1) [lindex $d2_values $which]
    }
    set data [dict create scale $times]
    foreach name [array names column] { dict set data $name $column($name) }
    return $data
}
set result [figures::calibrate [calibration_case {0.002 -0.005 0.001} {-0.002 0.005 0.001}] 1.2]
check_near "ready 62 cycles after release" [dict get $result ready_cycles] 62.0 0.01
check "trim code 37 read LSB first" {[dict get $result trim_code] == 37}
check_near "LSB of 2.0 mV" [dict get $result lsb_mv] 2.0 1e-6
check_near "carry of +0.3 LSB" [dict get $result dnl_carry_lsb] 0.3 1e-6
check_near "supply current at code 512" [dict get $result idd_ua] 210.0 1e-6
check "three integrations" {[dict get $result integrations] == 3}
check_near "worst line offset -5 mV, second of three" [dict get $result outl_dref_mv] -5.0 1e-9
check_near "worst mirror offset +5 mV, second of three" [dict get $result d2_d1_mv] 5.0 1e-9
set result [figures::calibrate [calibration_case {-0.006 0.005 0.001} {0.006 -0.005 0.001}] 1.2]
check_near "worst line offset -6 mV, first of three" [dict get $result outl_dref_mv] -6.0 1e-9
check_near "worst mirror offset +6 mV, first of three" [dict get $result d2_d1_mv] 6.0 1e-9
check_near "output at ready lies on code 0" [dict get $result ready_error_lsb] 0.0 1e-6
set broken [calibration_case {0 0 0} {0 0 0}]
dict set broken ready [lrepeat [llength [dict get $broken scale]] 0.0]
check_error "no ready fails" {figures::calibrate $broken 1.2} "*no rise crossing*"
set late [calibration_case {0 0 0} {0 0 0}]
dict set late ready [lmap t [dict get $late scale] {expr {$t >= 73e-6 ? 1.2 : 0.0}}]
check_error "ready after the codes began fails" {figures::calibrate $late 1.2} "*after the codes began*"
set dropped [calibration_case {0 0 0} {0 0 0}]
dict set dropped ready [lmap t [dict get $dropped scale] {expr {$t >= 67e-6 && $t < 80e-6 ? 1.2 : 0.0}}]
check_error "ready that falls again fails" {figures::calibrate $dropped 1.2} "*fell*"

puts "time into a band"
lassign [sampled 0 20e-6 0.01e-6 {expr {$t < 1e-6 ? 0.0 : 1.0 - exp(-($t - 1e-6) / 1e-6)}}] times step
check_near "rising step enters 1 mV of 1 V after ln(1000) us" [measure::time_into_band $times $step 1e-6 19e-6 1.0 1e-3] [expr {log(1000) * 1e-6}] 2e-8
check_near "falling step likewise" [measure::time_into_band $times [lmap v $step {expr {2.0 - $v}}] 1e-6 19e-6 1.0 1e-3] [expr {log(1000) * 1e-6}] 2e-8
check_near "a target 2 mV off the final level is never reached" [measure::time_into_band $times $step 1e-6 19e-6 1.002 1e-3] 18e-6 1e-12
check_near "a waveform inside from the start takes no time" [measure::time_into_band $times [lrepeat [llength $times] 1.0] 1e-6 19e-6 1.0 1e-3] 0.0 1e-12
check_near "leaving the band again restarts the time" [measure::time_into_band $sine_times [lmap v $sine {expr {abs($v) < 0.5 ? 0.0 : $v}}] 0 9e-6 0.0 0.1] 9e-6 1e-12
check_error "a window beyond the run fails" {measure::time_into_band $times $step 1e-6 21e-6 1.0 1e-3} "*outside the run*"
check_error "an empty window fails" {measure::time_into_band $times $step 5e-6 5e-6 1.0 1e-3} "*empty window*"

puts "start-up figures"
lassign [figures::lsb_range] lsb_low lsb_high
check "LSB range from rppd holds 1.78 to 2.24 mV" {$lsb_low > 1.6e-3 && $lsb_low < 1.78e-3 && $lsb_high > 2.24e-3 && $lsb_high < 2.4e-3}

# Each power-up settles from 0 V with its own time constant to VREF + (code - 512) LSB plus an
# offset; codes are 512, 0, 512, 0 in the bench's order of power-ups.
proc startup_case {taus {offsets {0 0 0 0}} {lsb 2e-3} {vref 1.65}} {
    set ramp_ends {10e-6 55e-6 100e-6 145e-6}
    set codes {512 0 512 0}
    set times {}
    set out {}
    set gate {}
    for {set index 0} {$index <= 3480} {incr index} {
        set t [expr {$index * 0.05e-6}]
        lappend times $t
        set segment [expr {min(3, int($t / 45e-6))}]
        set begin [lindex $ramp_ends $segment]
        set level [expr {$vref + ([lindex $codes $segment] - 512) * $lsb + [lindex $offsets $segment]}]
        set tau [lindex $taus $segment]
        lappend out [expr {$t < $begin ? 0.0 : $level * (1.0 - exp(-($t - $begin) / $tau))}]
        lappend gate [expr {$t < $begin ? 0.0 : 1.0 - exp(-($t - $begin) / 1e-6)}]
    }
    return [dict create scale $times out $out vref [lrepeat [llength $times] $vref] vdd_vgp $gate]
}
set rise512 [expr {log(1.65 / 2e-3)}]
set rise0 [expr {log((1.65 - 1.024) / 2e-3)}]
set result [figures::startup [startup_case {2e-6 1e-6 0.5e-6 0.5e-6}]]
check_near "LSB of the run is 2.0 mV" [dict get $result lsb_mv] 2.0 1e-6
check "the LSB is accepted" {[dict get $result lsb_valid] == 1}
check_near "VDD first, code 512: 2 us times ln(1.65 V / 2 mV)" [dict get $result start_vdd_first_code512_us] [expr {2 * $rise512}] 0.02
check_near "VDD first, code 0: 1 us times ln(0.626 V / 2 mV)" [dict get $result start_vdd_first_code0_us] $rise0 0.02
check_near "VDDL first, code 512" [dict get $result start_vddl_first_code512_us] [expr {0.5 * $rise512}] 0.02
check_near "start-up is the slowest, VDD first at code 512" [dict get $result start_us] [expr {2 * $rise512}] 0.02
check_near "gate line settles in ln(1000) us" [dict get $result vgp_settle_us] [expr {log(1000)}] 0.02
set result [figures::startup [startup_case {0.5e-6 0.5e-6 1e-6 2e-6}]]
check_near "start-up is the slowest, VDDL first at code 0" [dict get $result start_us] [expr {2 * $rise0}] 0.02
check_near "VDD first, code 512 is quick in that case" [dict get $result start_vdd_first_code512_us] [expr {0.5 * $rise512}] 0.02
set result [figures::startup [startup_case {1e-6 1e-6 1e-6 1e-6} {0 0 0 0} 2.2e-3]]
check_near "an LSB of 2.2 mV is taken from the run" [dict get $result lsb_mv] 2.2 1e-6
set result [figures::startup [startup_case {1e-6 1e-6 1e-6 1e-6} {0.006 0.006 0.006 0.006}]]
check_near "an output 3 LSB off VREF never reaches its band" [dict get $result start_us] 28.99 1e-6
set result [figures::startup [startup_case {1e-6 1e-6 1e-6 1e-6} {0 0 0 -1.5e-3}]]
check_near "one power-up 0.75 LSB low still enters its band" [dict get $result start_us] [expr {log(1.65 / 2e-3)}] 0.05

puts "start-up figures of dead outputs"
set flat [startup_case {1e-6 1e-6 1e-6 1e-6}]
dict set flat out [lrepeat [llength [dict get $flat scale]] 0.0]
set result [figures::startup $flat]
check "an output stuck at 0 V refuses the LSB" {[dict get $result lsb_valid] == 0}
check_near "an output stuck at 0 V fails the row" [dict get $result start_us] 28.99 1e-6
dict set flat out [lrepeat [llength [dict get $flat scale]] 1.65]
check_near "an output resting at VREF fails the row" [dict get [figures::startup $flat] start_us] 28.99 1e-6
set reversed [startup_case {1e-6 1e-6 1e-6 1e-6} {0 2.048 0 2.048}]
check_near "a reversed transfer fails the row" [dict get [figures::startup $reversed] start_us] 28.99 1e-6
set dead [startup_case {1e-6 1e-6 1e-6 1e-6} {0 0 0 1.024}]
check_near "code 0 dead after VDDL first fails the row" [dict get [figures::startup $dead] start_us] 28.99 1e-6
set halved [startup_case {1e-6 1e-6 1e-6 1e-6} {0 0 0 0} 1e-3]
check_near "half the LSB fails the row" [dict get [figures::startup $halved] start_us] 28.99 1e-6

puts "start-up figures of missing or garbled data"
set missing [startup_case {1e-6 1e-6 1e-6 1e-6}]
dict unset missing vref
check_error "no VREF fails" {figures::startup $missing} "*not known in dictionary*"
set stopped [startup_case {1e-6 1e-6 1e-6 1e-6}]
foreach name {scale out vref vdd_vgp} { dict set stopped $name [lrange [dict get $stopped $name] 0 1000] }
check_error "a run that stopped early fails" {figures::startup $stopped} "*outside the run*"
check_error "a garbled start-up file fails" {measure::read_wrdata [file join $cases startup_garbled.txt] {out vref vdd_vgp}} "*not a number*"

puts "rejection"
check_near "rejection of a gain of 0.01" [figures::psrr [dict create scale {1e4 1e5 1e6} gain {0.001 0.01 0.1}] 1e5] 40.0 1e-9

puts "rejection over the band"
# gain rising as f / 10 MHz, 20 samples a decade from 10 kHz to 1 MHz
proc psrr_case {body} {
    set scale {}
    set gain {}
    for {set index 0} {$index <= 40} {incr index} {
        set f [expr {1e4 * 10 ** ($index / 20.0)}]
        lappend scale $f
        lappend gain [apply [list f $body] $f]
    }
    return [dict create scale $scale gain $gain]
}
set rising [psrr_case {expr {$f / 1e7}}]
check_near "rising gain: worst at the 300 kHz edge" [figures::psrr_band $rising 10e3 300e3] [expr {-20 * log10(0.03)}] 0.01
set result [figures::psrr_code $rising 0]
check_near "code 0 at 100 kHz" [dict get $result psrr_code0_db] 40.0 1e-9
check_near "code 0 at 1 MHz" [dict get $result psrr_code0_1mhz_db] 20.0 1e-9
check_near "code 0 over the band" [dict get $result psrr_code0_band_db] 30.46 0.01
check "code 512 names" {[lsort [dict keys [figures::psrr_code $rising 512]]] eq {psrr_1mhz_db psrr_band_db psrr_db}}
set falling [psrr_case {expr {1e2 / $f}}]
check_near "falling gain: worst at the 10 kHz edge" [figures::psrr_band $falling 10e3 300e3] 40.0 1e-9
set peak [psrr_case {expr {abs(log10($f / 2e5)) < 0.01 ? 0.02 : 0.001}}]
check_near "a peak inside the band is the worst" [figures::psrr_band $peak 10e3 300e3] [expr {-20 * log10(0.02)}] 1e-9
set outside [psrr_case {expr {$f > 4e5 ? 0.5 : 0.001}}]
check_near "a peak above the band is not counted" [figures::psrr_band $outside 10e3 300e3] 60.0 1e-9
set pair [dict create scale {1e4 1e5 3e5 1e6} gain {0.002 0.004 0.001 0.01}]
check_near "worst second of four" [figures::psrr_band $pair 10e3 300e3] [expr {-20 * log10(0.004)}] 1e-9
dict set pair gain {0.004 0.002 0.003 0.01}
check_near "worst first of four" [figures::psrr_band $pair 10e3 300e3] [expr {-20 * log10(0.004)}] 1e-9
set short [dict create scale {1e4 1e5 2e5} gain {0.001 0.001 0.001}]
check_error "a run that ends below 300 kHz fails" {figures::psrr_band $short 10e3 300e3} "*not the band*"
set late [dict create scale {2e4 1e5 1e6} gain {0.001 0.001 0.001}]
check_error "a run that starts above 10 kHz fails" {figures::psrr_band $late 10e3 300e3} "*not the band*"
set below [dict create scale {1e4 1e5 5e5} gain {0.001 0.001 0.001}]
check_error "a run that ends below 1 MHz fails" {figures::psrr_code $below 0} "*outside the run*"
set dead [dict create scale {1e4 1e5 1e6} gain {0.001 0.0 0.001}]
check_error "a zero gain fails" {figures::psrr_band $dead 10e3 300e3} "*no gain*"
check_error "a garbled rejection file fails" {measure::read_wrdata [file join $cases psrr_band_garbled.txt] {gain}} "*fields*"

puts "output path figures"
# OUT = VREF - 20 kOhm * I plus a bow of given heights at -25.6 uA and +25.6 uA, zero at the ends
proc outpath_case {low_bow high_bow {resistance 20e3}} {
    set currents {}
    set out {}
    set vref {}
    for {set index -256} {$index <= 256} {incr index} {
        set current [expr {$index * 0.2e-6}]
        set x [expr {$current / 51.2e-6}]
        set bow [expr {$x < 0 ? $low_bow * 4 * (-$x) * (1 + $x) : $high_bow * 4 * $x * (1 - $x)}]
        lappend currents $current
        lappend out [expr {1.65 + 0.3e-3 - $resistance * $current + $bow}]
        lappend vref 1.65
    }
    return [dict create scale $currents out $out vref $vref]
}
set result [figures::outpath [outpath_case 0.0 0.0]]
check_near "transimpedance of 20 kOhm" [dict get $result transimpedance_kohm] 20.0 1e-9
check_near "LSB of 2.0 mV" [dict get $result lsb_mv] 2.0 1e-9
check_near "straight line has no INL" [dict get $result inl_lsb] 0.0 1e-9
check_near "output at zero current 0.3 mV above VREF" [dict get $result out_zero_mv] 0.3 1e-9
set result [figures::outpath [outpath_case 0.6e-3 -1.0e-3]]
check_near "worst bow -0.5 LSB on the high side" [dict get $result inl_signed_lsb] -0.5 1e-9
check_near "INL is its magnitude" [dict get $result inl_lsb] 0.5 1e-9
set result [figures::outpath [outpath_case -1.0e-3 0.6e-3]]
check_near "worst bow -0.5 LSB on the low side" [dict get $result inl_signed_lsb] -0.5 1e-9
set result [figures::outpath [outpath_case 0.8e-3 -0.2e-3 10e3]]
check_near "0.8 mV bow at 10 kOhm is 0.8 LSB of 1 mV" [dict get $result inl_signed_lsb] 0.8 1e-9
check_near "transimpedance of 10 kOhm" [dict get $result transimpedance_kohm] 10.0 1e-9
set rising [outpath_case 0.0 0.0]
dict set rising out [lmap value [dict get $rising out] {expr {3.3 - $value}}]
check_error "an output rising with the current fails" {figures::outpath $rising} "*does not fall*"
set reversed [outpath_case 0.0 0.0]
dict set reversed scale [lreverse [dict get $reversed scale]]
check_error "a falling sweep fails" {figures::outpath $reversed} "*does not rise*"
set positive [outpath_case 0.0 0.0]
dict set positive scale [lmap value [dict get $positive scale] {expr {$value + 60e-6}}]
check_error "a sweep without zero current fails" {figures::outpath $positive} "*outside the run*"
check_error "a garbled data file fails" {measure::read_wrdata [file join $cases outpath_garbled.txt] {out vref}} "*not a number*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
