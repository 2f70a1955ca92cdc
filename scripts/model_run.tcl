#!/usr/bin/env tclsh
# Real-number model bench

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here linearity.tcl]
source [file join $here figures.tcl]
source [file join $here model.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "model: $name is not set" }
    return $::env($name)
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Deck from a bench file: its title, the run's header and cells, then its body with every
# include named from the bench's own folder
proc deck_from {bench} {
    set folder [file dirname $bench]
    set lines [split [read_file $bench] \n]
    set text "[lindex $lines 0]\n.include $::header\n.include $::netlist\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name] && [file pathtype $name] eq "relative"} {
            set line ".include [file join $folder $name]"
        }
        append text $line\n
    }
    return $text
}

# Run one deck in the run folder; a run that stops or writes no output fails
proc simulate {name text outputs} {
    puts "model: $name"
    write_file $name.sp $text
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "model: ngspice stopped in $name ($message); see $name.log"
    }
    puts [format "model: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[regexp -line {^.*(Error|error:|Timestep too small|simulation\(s\) aborted).*$} [read_file $name.log] line]} {
        error "model: $name.log reports: $line"
    }
    foreach output $outputs {
        if {![file exists $output] || [file size $output] == 0} { error "model: $name wrote no $output" }
    }
}

set folder [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
cd $folder

# ngspice start-up: the kit's models, one thread
set ::env(PDK) ihp-sg13g2
set init [read_file [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]]
write_file .spiceinit "$init\nset num_threads=1\n"

# Unit currents, every unit its own device
set units [model::units_deck [read_file $netlist]]
simulate units [string map [list "* UNITS" $units] [deck_from [file join $root benches blocks model_units.sp]]] units.raw
set currents [model::array_currents [model::read_raw units.raw]]

# Sink gain at every trim code
simulate sink_gain [deck_from [file join $root benches blocks sink_gain.sp]] sink_gain.txt
set gains [model::sink_gains sink_gain.txt]

# Output path: transimpedance, output at zero current, slew and settling
simulate outpath [deck_from [file join $root benches outpath.sp]] outpath.txt
set sweep [measure::read_wrdata outpath.txt {out vref}]
set path [figures::outpath $sweep]
set outpath [dict create r_t [expr {1e3 * [dict get $path transimpedance_kohm]}] \
    v_zero [measure::value_at [dict get $sweep scale] [dict get $sweep out] 0.0]]
simulate outpath_step [deck_from [file join $root benches blocks outpath_step.sp]] outpath_step.txt
set step [model::step_figures [measure::read_wrdata outpath_step.txt {out}] [expr {1e-3 * [dict get $path lsb_mv]}]]

# Current at which the calibration decision flips
simulate comparator_offset [deck_from [file join $root benches blocks comparator_offset.sp]] comparator_offset.txt
set offset [model::read_offset comparator_offset.txt]

# Model: carry before trim, calibration, every code
model::write_params model_params.txt $currents $gains $outpath $step $offset
puts "model: calibration and 1024 codes in Icarus"
exec iverilog -g2012 -s model_tb -o model.vvp [file join $root rtl thedra_ctrl.sv] \
    [file join $root rtl thedra_model.sv] [file join $root benches model_tb.sv] 2>@1
exec vvp -n model.vvp +params=model_params.txt +table=model_codes.txt +info=model_info.txt > model.log 2>@1
set info [model::read_info model_info.txt]

# Linearity against the end-point line
set table [linearity::read_table model_codes.txt]
if {[dict size $table] != 1024} { error "model: model_codes.txt holds [dict size $table] codes" }
set lsb [linearity::lsb $table]
set inl [linearity::worst [dict values [linearity::inl $table]]]
set dnl [linearity::dnl $table]
measure::figure inl_lsb [expr {abs($inl)}]
measure::figure dnl_lsb [expr {abs([linearity::worst [dict values $dnl]])}]
measure::figure dnl_carry_lsb [dict get $dnl 512]
measure::figure dnl_carry_raw_lsb [expr {([dict get $info raw_512] - [dict get $info raw_511]) / $lsb - 1.0}]
measure::figure trim_code [dict get $info trim]
measure::figure ready_cycles [dict get $info ready_cycles]
measure::figure lsb_mv [expr {1e3 * $lsb}]
measure::figure i_offset_na [expr {1e9 * $offset}]
