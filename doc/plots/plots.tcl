#!/usr/bin/env tclsh
# Datasheet plots: runs the benches at tt and writes the PNGs in doc/plots

namespace eval plots {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
}
source [file join $plots::root scripts measure.tcl]
source [file join $plots::root scripts linearity.tcl]
source [file join $plots::root scripts figures.tcl]

namespace eval plots {
    variable benches {model fullscale psrr stability}

    # stability states in normal mode: 1 is code 0, 2 code 1023, 4 code 512
    variable normal_states {0 1 1023 2 512 4}

    # window of each full-scale edge, from its CODE edge
    variable edge_before 0.5e-6
}

# Run one bench at typical with nominal devices; a missed row still leaves its data files
proc plots::run_bench {bench} {
    variable root
    set folder [file join $root build plots $bench]
    puts "plots: signoff sim $bench at tt"
    set command [list signoff sim signoff/thedra.toml $bench --corner tt --samples 0 --out $folder]
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "plots: signoff sim $bench did not run: $message" }
        puts "plots: signoff sim $bench exited with [lindex $code 2]; its data files are read and checked"
    }
    return $folder
}

# Path of a data file that a bench wrote in its typical run folder
proc plots::run_file {folder bench name} {
    set path [file join $folder spec $bench tt $name]
    if {![file readable $path]} { error "plots: $bench wrote no $name (looked for $path)" }
    return $path
}

proc plots::write_rows {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
    return $path
}

# Code, volts, INL and DNL against the end-point line; code 0 has no DNL
proc plots::transfer_rows {table} {
    set inl [linearity::inl $table]
    set dnl [linearity::dnl $table]
    set rows {}
    dict for {code volts} $table {
        set step NaN
        if {[dict exists $dnl $code]} { set step [dict get $dnl $code] }
        lappend rows [list $code $volts [dict get $inl $code] $step]
    }
    return $rows
}

# Time from the edge in us, volts and error from the settled level in LSB, over one edge
proc plots::edge_rows {data edge settled lsb} {
    variable edge_before
    if {$lsb <= 0} { error "plots: the LSB must be positive, not $lsb" }
    set times [dict get $data scale]
    set out [dict get $data out]
    if {$edge - $edge_before < [lindex $times 0]} { error "plots: the run starts after the edge at $edge s" }
    set final [measure::value_at $times $out $settled]
    set rows {}
    foreach time $times value $out {
        if {$time < $edge - $edge_before} continue
        if {$time > $settled} break
        lappend rows [list [expr {1e6 * ($time - $edge)}] $value [expr {($value - $final) / $lsb}]]
    }
    return $rows
}

# Frequency and rejection in dB from the gain of the supply to the output
proc plots::rejection_rows {data} {
    set rows {}
    foreach frequency [dict get $data scale] gain [dict get $data gain] {
        if {$gain <= 0} { error "plots: no gain from the supply to the output at $frequency Hz" }
        lappend rows [list $frequency [expr {-20.0 * log10($gain)}]]
    }
    return $rows
}

# Frequency, gain in dB and phase in degrees, unwrapped from the lowest frequency
proc plots::bode_rows {frequencies real imaginary} {
    set pi [expr {acos(-1)}]
    set offset 0.0
    set previous ""
    set rows {}
    foreach frequency $frequencies re $real im $imaginary {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} { error "plots: zero loop gain at $frequency Hz" }
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180.0} { set offset [expr {$offset - 360.0}] }
            while {$phase + $offset - $previous < -180.0} { set offset [expr {$offset + 360.0}] }
        }
        set phase [expr {$phase + $offset}]
        set previous $phase
        lappend rows [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $rows
}

# Loop gain of one state from the voltage and current injection runs of the stability bench
proc plots::loop_rows {voltage current} {
    return [bode_rows {*}[figures::loop_response $voltage $current]]
}

proc plots::gnuplot {script settings} {
    variable here
    set assignments [join [lmap {name value} $settings {format "%s='%s'" $name $value}] "; "]
    exec gnuplot -e $assignments [file join $here $script] 2>@ stderr
    set png [file join $here [file rootname $script].png]
    puts "plots: wrote $png ([file size $png] bytes)"
}

# Transfer and linearity from the model's 1024 codes
proc plots::model {folder data} {
    set table [linearity::read_table [run_file $folder model model_codes.txt]]
    if {[dict size $table] != 1024} { error "plots: the model wrote [dict size $table] codes, expected 1024" }
    set path [write_rows [file join $data transfer.dat] "code volts inl_lsb dnl_lsb" [transfer_rows $table]]
    gnuplot transfer.gp [list data $path]
    gnuplot linearity.gp [list data $path]
}

# Both full-scale edges at 27 C, with the settling times that the bench figures give
proc plots::fullscale {folder data} {
    set waveform [measure::read_wrdata [run_file $folder fullscale fullscale.txt] {out}]
    set result [figures::fullscale $waveform]
    set lsb [expr {[dict get $result span_v] / 1023.0}]
    set times $figures::fullscale_times
    set rise [write_rows [file join $data fullscale_rise.dat] "us_from_edge volts error_lsb" \
        [edge_rows $waveform [dict get $times rise] [dict get $times code1023] $lsb]]
    set fall [write_rows [file join $data fullscale_fall.dat] "us_from_edge volts error_lsb" \
        [edge_rows $waveform [dict get $times fall] [dict get $times code0_after] $lsb]]
    set settings [list rise $rise fall $fall \
        settle_rise [format %.2f [dict get $result settle_us]] settle_fall [format %.2f [dict get $result settle_fall_us]]]
    gnuplot fullscale_step.gp $settings
    gnuplot fullscale_settle.gp $settings
}

# Rejection at codes 0, 512 and 1023
proc plots::psrr {folder data} {
    set settings {}
    foreach code {0 512 1023} {
        set gain [measure::read_wrdata [run_file $folder psrr psrr$code.txt] {gain}]
        lappend settings code$code [write_rows [file join $data psrr$code.dat] "hz db" [rejection_rows $gain]]
    }
    gnuplot psrr.gp $settings
}

# Amplifier loop gain in normal mode
proc plots::stability {folder data} {
    variable normal_states
    set settings {}
    foreach {code state} $normal_states {
        set voltage [measure::read_wrdata [run_file $folder stability loop_amp_${state}_v.txt] {ret_re ret_im fwd_re fwd_im}]
        set current [measure::read_wrdata [run_file $folder stability loop_amp_${state}_i.txt] {probe_re probe_im}]
        lassign [figures::loop_margin $voltage $current] ugf margin
        lappend settings code$code [write_rows [file join $data loop_amp_$code.dat] "hz gain_db phase_deg" [loop_rows $voltage $current]]
        lappend settings margin$code [format %.1f $margin] ugf$code [format %.2f [expr {$ugf / 1e6}]]
    }
    gnuplot loop_gain.gp $settings
}

# Run the benches, or with --reuse read the run folders of an earlier run
proc plots::main {arguments} {
    variable root
    variable benches
    if {[llength $arguments] > 1 || ([llength $arguments] == 1 && [lindex $arguments 0] ne "--reuse")} {
        error "usage: tclsh doc/plots/plots.tcl ?--reuse?"
    }
    set reuse [expr {[lindex $arguments 0] eq "--reuse"}]
    cd $root
    set data [file join $root build plots data]
    file mkdir $data
    foreach bench $benches {
        if {$reuse} {
            set folder [file join $root build plots $bench]
        } else {
            set folder [run_bench $bench]
        }
        $bench $folder $data
    }
    puts "plots: done"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
