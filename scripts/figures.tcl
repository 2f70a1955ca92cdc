# Bench figures from waveform data

package provide figures 1.0
package require measure
package require linearity
namespace eval figures {}

# Calibration bench timing, as driven by benches/calibrate.sp
namespace eval figures {
    variable calibrate_times {codes_from 72e-6 code0 71.99e-6 code1023 77.99e-6 code511 83.99e-6 code512 97.99e-6 idd_from 97e-6 idd_to 98e-6 clock 1e-6}
    variable fullscale_times {code128 24.99e-6 code384 30.99e-6 code640 36.99e-6 code896 42.99e-6 code0 48.99e-6
        rise 49.001e-6 code1023 56.99e-6 fall 57.001e-6 code0_after 64.99e-6}
    variable startup_ramps {
        vdd_first_code512  {code 512 ramp_end 10e-6 final 38.99e-6}
        vdd_first_code0    {code 0 ramp_end 55e-6 final 83.99e-6}
        vddl_first_code512 {code 512 ramp_end 100e-6 final 128.99e-6}
        vddl_first_code0   {code 0 ramp_end 145e-6 final 173.99e-6}
    }
    variable vgp_band 1e-3

    # The LSB is 100 nA into rppd: 234 to 286 ohm/sq against 260 typical, TC1 170 ppm/K and
    # TC2 0.4 ppm/K2 from 27 C over -40 to 125 C, with 5 % more for the unit current.
    variable lsb_nominal 2e-3
    variable rppd {sheet_low 234.0 sheet_typical 260.0 sheet_high 286.0 tc1 170e-6 tc2 0.4e-6 tnom 27.0 cold -40.0 hot 125.0}
    variable unit_spread 0.05
}

# Lowest and highest LSB that the resistor's range and the unit current allow
proc figures::lsb_range {} {
    variable lsb_nominal
    variable rppd
    variable unit_spread
    dict with rppd {}
    set factors {}
    foreach temp [list $cold $tnom $hot] {
        set delta [expr {$temp - $tnom}]
        lappend factors [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
    }
    set low [expr {$lsb_nominal * $sheet_low / $sheet_typical * [tcl::mathfunc::min {*}$factors] * (1.0 - $unit_spread)}]
    set high [expr {$lsb_nominal * $sheet_high / $sheet_typical * [tcl::mathfunc::max {*}$factors] * (1.0 + $unit_spread)}]
    return [list $low $high]
}

# Figures of the calibration bench: data holds scale, out, idd, ready, rst_n, fs, t0..t5, outl_dref, d2_d1
proc figures::calibrate {data vddl} {
    variable calibrate_times
    set times [dict get $data scale]
    set threshold [expr {$vddl / 2.0}]
    set clock [dict get $calibrate_times clock]

    # find reset release and ready; every code is read after READY, which must stay high
    set release [measure::first_crossing $times [dict get $data rst_n] $threshold rise]
    set ready [measure::first_crossing $times [dict get $data ready] $threshold rise $release]
    set codes_from [dict get $calibrate_times codes_from]
    if {$ready >= $codes_from} {
        error "figures: READY rose at [format %.3f [expr {$ready * 1e6}]] us, after the codes began at [format %.3f [expr {$codes_from * 1e6}]] us"
    }
    if {[llength [measure::crossings $times [dict get $data ready] $threshold fall]] > 0} {
        error "figures: READY fell after it rose"
    }
    set result [dict create ready_cycles [expr {($ready - $release) / $clock}]]

    # read the trim code
    set code 0
    for {set bit 0} {$bit < 6} {incr bit} {
        set trim_level [lindex [dict get $data t$bit] end]
        if {$trim_level > $threshold} { incr code [expr {1 << $bit}] }
    }
    dict set result trim_code $code

    # settled outputs and the carry
    set out [dict get $data out]
    foreach name {code0 code1023 code511 code512} {
        set level($name) [measure::value_at $times $out [dict get $calibrate_times $name]]
    }
    set lsb [expr {($level(code1023) - $level(code0)) / 1023.0}]
    if {$lsb <= 0} { error "figures: code 1023 is not above code 0" }
    dict set result lsb_mv [expr {$lsb * 1e3}]
    dict set result dnl_carry_lsb [expr {($level(code512) - $level(code511)) / $lsb - 1.0}]
    dict set result ready_error_lsb [expr {([measure::value_at $times $out $ready] - $level(code0)) / $lsb}]

    # supply current at code 512
    set idd [measure::average $times [dict get $data idd] [dict get $calibrate_times idd_from] [dict get $calibrate_times idd_to]]
    dict set result idd_ua [expr {$idd * 1e6}]

    # line and mirror drains at the start of each integration
    set opens [measure::crossings $times [dict get $data fs] $threshold fall]
    set opens [lmap time $opens {expr {$time > $release ? $time : [continue]}}]
    if {[llength $opens] == 0} { error "figures: the feedback never opened during calibration" }
    dict set result integrations [llength $opens]
    dict set result outl_dref_mv [expr {1e3 * [measure::worst [lmap time $opens {measure::value_at $times [dict get $data outl_dref] $time}]]}]
    dict set result d2_d1_mv [expr {1e3 * [measure::worst [lmap time $opens {measure::value_at $times [dict get $data d2_d1] $time}]]}]
    return $result
}

# Figures of the full-scale bench: data holds scale and out. The macro runs untrimmed, where CODE
# passes to the switches without the register, so settling is timed from the CODE edge.
proc figures::fullscale {data} {
    variable fullscale_times
    set times [dict get $data scale]
    set out [dict get $data out]
    set rise [dict get $fullscale_times rise]
    set fall [dict get $fullscale_times fall]
    foreach name {code128 code384 code640 code896 code0 code1023 code0_after} {
        set level($name) [measure::value_at $times $out [dict get $fullscale_times $name]]
    }
    set span [expr {$level(code1023) - $level(code0)}]
    if {$span <= 0} { error "figures: code 1023 is not above code 0" }
    set lsb [expr {$span / 1023.0}]
    set result [dict create span_v $span]
    dict set result settle_us [expr {1e6 * [measure::settle_time $times $out $rise [dict get $fullscale_times code1023] $lsb]}]
    dict set result settle_fall_us [expr {1e6 * [measure::settle_time $times $out $fall [dict get $fullscale_times code0_after] $lsb]}]

    # end codes against the line through two codes of their half
    set low_step [expr {($level(code384) - $level(code128)) / 256.0}]
    set high_step [expr {($level(code896) - $level(code640)) / 256.0}]
    if {$low_step <= 0 || $high_step <= 0} { error "figures: the output does not rise with the code" }
    set low_error [expr {($level(code0) - ($level(code128) - 128 * $low_step)) / $low_step}]
    set high_error [expr {($level(code1023) - ($level(code896) + 127 * $high_step)) / $high_step}]
    dict set result end_error_lsb [expr {max(abs($low_error), abs($high_error))}]
    dict set result end_error_low_lsb $low_error
    dict set result end_error_high_lsb $high_error
    return $result
}

# Figures of the start-up bench: data holds scale, out, vref and vdd_vgp. Each power-up is timed
# from the end of its ramp until OUT stays within 1 LSB of VREF + (code - 512) LSB, with the
# LSB from the settled codes of the same run. An LSB outside lsb_range gives every power-up its
# whole window, so that a dead or flat output fails the row.
proc figures::startup {data} {
    variable startup_ramps
    variable vgp_band
    set times [dict get $data scale]
    set out [dict get $data out]
    set vref [dict get $data vref]

    # read the settled level of each code
    set settled [dict create 512 {} 0 {}]
    dict for {name ramp} $startup_ramps {
        dict with ramp {}
        dict lappend settled $code [measure::value_at $times $out $final]
    }
    foreach code {512 0} {
        set levels [dict get $settled $code]
        if {[llength $levels] == 0} { error "figures: no power-up at code $code" }
        set mean($code) [expr {[tcl::mathop::+ {*}$levels] / double([llength $levels])}]
    }
    set lsb [expr {($mean(512) - $mean(0)) / 512.0}]
    lassign [lsb_range] lsb_low lsb_high
    set valid [expr {$lsb >= $lsb_low && $lsb <= $lsb_high}]
    set result [dict create lsb_mv [expr {1e3 * $lsb}] lsb_valid $valid]

    # time each power-up into its band
    set starts {}
    set gates {}
    dict for {name ramp} $startup_ramps {
        dict with ramp {}
        if {$valid} {
            set target [expr {[measure::value_at $times $vref $final] + ($code - 512) * $lsb}]
            set start [measure::time_into_band $times $out $ramp_end $final $target $lsb]
        } else {
            set start [expr {$final - $ramp_end}]
        }
        lappend starts $start
        dict set result start_${name}_us [expr {1e6 * $start}]
        lappend gates [measure::settle_time $times [dict get $data vdd_vgp] $ramp_end $final $vgp_band]
    }
    dict set result start_us [expr {1e6 * [tcl::mathfunc::max {*}$starts]}]
    dict set result vgp_settle_us [expr {1e6 * [tcl::mathfunc::max {*}$gates]}]
    return $result
}

# Rejection at one frequency from a gain magnitude (scale, gain)
proc figures::psrr {data frequency} {
    set gain [measure::value_at [dict get $data scale] [dict get $data gain] $frequency]
    if {$gain <= 0} { error "figures: no gain from the supply to the output" }
    return [expr {-20.0 * log10($gain)}]
}

# Worst rejection over a band, from the samples inside it and the values at its edges. Both
# edges must lie inside the run, so that a sweep that stops short fails.
proc figures::psrr_band {data low high} {
    set frequencies [dict get $data scale]
    set gains [dict get $data gain]
    if {$high <= $low} { error "figures: empty band $low to $high Hz" }
    if {$low < [lindex $frequencies 0] || $high > [lindex $frequencies end]} {
        error "figures: the run covers [lindex $frequencies 0] to [lindex $frequencies end] Hz, not the band $low to $high Hz"
    }
    foreach gain $gains {
        if {$gain <= 0} { error "figures: no gain from the supply to the output" }
    }
    set worst [tcl::mathfunc::max [measure::value_at $frequencies $gains $low] [measure::value_at $frequencies $gains $high]]
    foreach frequency $frequencies gain $gains {
        if {$frequency > $low && $frequency < $high && $gain > $worst} { set worst $gain }
    }
    return [expr {-20.0 * log10($worst)}]
}

# Rejection figures of one code: 100 kHz, the worst over the band and 1 MHz
namespace eval figures {
    variable psrr_band {low 10e3 high 300e3 spot 100e3 top 1e6}
}

proc figures::psrr_code {data code} {
    variable psrr_band
    dict with psrr_band {}
    set prefix [expr {$code == 512 ? "psrr" : "psrr_code${code}"}]
    return [dict create ${prefix}_db [psrr $data $spot] ${prefix}_band_db [psrr_band $data $low $high] \
        ${prefix}_1mhz_db [psrr $data $top]]
}

# Loop gain of one loop at each frequency from the voltage run (ret_re ret_im fwd_re fwd_im)
# and the current run (probe_re probe_im), as lists of frequencies, real and imaginary parts
proc figures::loop_response {voltage current} {
    set frequencies [dict get $voltage scale]
    if {[dict get $current scale] ne $frequencies} { error "figures: the two runs have different frequencies" }
    set real {}
    set imaginary {}
    foreach ar [dict get $voltage ret_re] ai [dict get $voltage ret_im] br [dict get $voltage fwd_re] bi [dict get $voltage fwd_im] \
            cr [dict get $current probe_re] ci [dict get $current probe_im] {
        lassign [measure::loop_gain [list $ar $ai] [list $br $bi] [list $cr $ci]] re im
        lappend real $re
        lappend imaginary $im
    }
    return [list $frequencies $real $imaginary]
}

# Phase margin of one loop from its two injection runs
proc figures::loop_margin {voltage current} {
    return [measure::phase_margin {*}[loop_response $voltage $current]]
}

# Unity-gain frequency, phase margin and gain margin of one loop from its two injection runs,
# as a dict of ugf, pm_deg, gm_found, gm_frequency and gm_db (see measure::gain_margin)
proc figures::loop_margins {voltage current} {
    set response [loop_response $voltage $current]
    lassign [measure::phase_margin {*}$response] ugf margin
    set gain [measure::gain_margin {*}$response]
    return [dict create ugf $ugf pm_deg $margin gm_found [dict get $gain found] \
        gm_frequency [dict get $gain frequency] gm_db [dict get $gain margin_db]]
}

# Figures of the transfer bench from its table of code and volts: the worst INL against the
# line through codes 0 and 1023 (its size, and with its sign), that line's LSB, and the step from 511 to 512 at trim 32
namespace eval figures {
    variable transfer_codes {0 1 2 64 255 256 384 510 511 512 513 640 767 768 1022 1023}
}

proc figures::transfer {table} {
    variable transfer_codes
    set codes [dict keys $table]
    if {[llength $codes] != [llength $transfer_codes]} {
        error "figures: the transfer table holds [llength $codes] codes, expected [llength $transfer_codes]"
    }
    foreach code $transfer_codes {
        if {![dict exists $table $code]} { error "figures: the transfer table has no code $code" }
    }
    set slope [linearity::lsb $table]
    if {$slope <= 0} { error "figures: code 1023 is not above code 0" }

    set worst [linearity::worst [dict values [linearity::inl $table]]]
    set result [dict create inl_lsb [expr {abs($worst)}] inl_signed_lsb $worst]
    dict set result lsb_mv [expr {$slope * 1e3}]
    set carry [dict create 511 [dict get $table 511] 512 [dict get $table 512]]
    dict set result dnl_carry_lsb [dict get [linearity::dnl $carry $slope] 512]
    return $result
}

# Agreement of the model with the transistors at the same codes: each code's difference in LSB
# of the transistors' end-point line (model above transistors is positive) and the worst of them
proc figures::agreement {transistors model} {
    if {[lsort -integer [dict keys $transistors]] ne [lsort -integer [dict keys $model]]} {
        error "figures: the model and the transistors hold different codes"
    }
    set slope [linearity::lsb $transistors]
    set errors [dict create]
    set worst_code ""
    dict for {code volts} $transistors {
        set error [expr {([dict get $model $code] - $volts) / $slope}]
        dict set errors $code $error
        if {$worst_code eq "" || abs($error) > abs([dict get $errors $worst_code])} { set worst_code $code }
    }
    set worst [dict get $errors $worst_code]
    return [dict create error_lsb [expr {abs($worst)}] error_signed_lsb $worst worst_code $worst_code errors $errors]
}

# Figures of the output path: data holds scale (current into SUM), out and vref. The LSB is the
# end-point line's slope times one unit current.
proc figures::outpath {data {unit 100e-9}} {
    set currents [dict get $data scale]
    set out [dict get $data out]
    set first [lindex $currents 0]
    set last [lindex $currents end]
    if {$last <= $first} { error "figures: the current sweep does not rise" }

    # end-point line; OUT must fall as current flows into SUM
    set slope [expr {([lindex $out end] - [lindex $out 0]) / ($last - $first)}]
    if {$slope >= 0} { error "figures: the output does not fall with current into SUM" }
    set lsb [expr {-$slope * $unit}]

    # deviation from the line
    set deviations [lmap current $currents value $out {
        expr {($value - ([lindex $out 0] + $slope * ($current - $first))) / $lsb}
    }]
    set worst [measure::worst $deviations]
    set result [dict create inl_lsb [expr {abs($worst)}] inl_signed_lsb $worst]
    dict set result transimpedance_kohm [expr {-$slope / 1e3}]
    dict set result lsb_mv [expr {$lsb * 1e3}]

    # output at zero current against the reference
    set at_zero [measure::value_at $currents $out 0.0]
    set reference [measure::value_at $currents [dict get $data vref] 0.0]
    dict set result out_zero_mv [expr {1e3 * ($at_zero - $reference)}]
    return $result
}
