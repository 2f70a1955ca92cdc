# Block runs in a command bench's folder

package provide blockrun 1.0
namespace eval blockrun {}

proc blockrun::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "blockrun: $name is not set" }
    return $::env($name)
}

proc blockrun::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc blockrun::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Enter the run folder and start ngspice as the kit sets it up, on one thread
proc blockrun::setup {} {
    variable header [environment SIGNOFF_HEADER]
    variable netlist [environment SIGNOFF_NETLIST]
    cd [environment SIGNOFF_DIR]
    set ::env(PDK) ihp-sg13g2
    set init [read_file [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]]
    write_file .spiceinit "$init\nset num_threads=1\n"
}

# Deck from a bench file: its title, the run's header and cells, then its body with every
# include named from the bench's own folder
proc blockrun::deck_from {bench} {
    variable header
    variable netlist
    set folder [file dirname $bench]
    set lines [split [read_file $bench] \n]
    set text "[lindex $lines 0]\n.include $header\n.include $netlist\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name] && [file pathtype $name] eq "relative"} {
            set line ".include [file join $folder $name]"
        }
        append text $line\n
    }
    return $text
}

# Run one deck; a run that stops, reports an error or writes no output fails
proc blockrun::simulate {name text outputs} {
    puts "blockrun: $name"
    write_file $name.sp $text
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "blockrun: ngspice stopped in $name ($message); see $name.log"
    }
    puts [format "blockrun: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[regexp -line {^.*(Error|error:|Timestep too small|simulation\(s\) aborted).*$} [read_file $name.log] line]} {
        error "blockrun: $name.log reports: $line"
    }
    foreach output $outputs {
        if {![file exists $output] || [file size $output] == 0} { error "blockrun: $name wrote no $output" }
    }
}

# The model's block runs at the run's corner and seed, written as its parameter file. The
# comparator's threshold is measured only for a model that calibrates; it returns the threshold
# as a current into SUM (A).
proc blockrun::model_params {root path {calibrates 1}} {
    variable netlist

    # unit currents, every unit its own device
    set units [model::units_deck [read_file $netlist]]
    append units [model::units_nodesets $units]
    simulate units [string map [list "* UNITS" $units] [deck_from [file join $root benches blocks model_units.sp]]] units.raw
    set currents [model::array_currents [model::read_raw units.raw]]

    # sink gain at every trim code
    simulate sink_gain [deck_from [file join $root benches blocks sink_gain.sp]] sink_gain.txt
    set gains [model::sink_gains sink_gain.txt]

    # output path: transimpedance, output at zero current, slew and settling
    simulate outpath [deck_from [file join $root benches outpath.sp]] outpath.txt
    set sweep [measure::read_wrdata outpath.txt {out vref}]
    set path_figures [figures::outpath $sweep]
    set outpath [dict create r_t [expr {1e3 * [dict get $path_figures transimpedance_kohm]}] \
        v_zero [measure::value_at [dict get $sweep scale] [dict get $sweep out] 0.0]]
    simulate outpath_step [deck_from [file join $root benches blocks outpath_step.sp]] outpath_step.txt
    set step [model::step_figures [measure::read_wrdata outpath_step.txt {out}] [expr {1e-3 * [dict get $path_figures lsb_mv]}]]

    # current at which the calibration decision flips
    set offset 0.0
    if {$calibrates} {
        simulate comparator_offset [deck_from [file join $root benches blocks comparator_offset.sp]] comparator_offset.txt
        set offset [model::read_offset comparator_offset.txt]
    }

    model::write_params $path $currents $gains $outpath $step $offset
    return $offset
}

# Build the model and its sweep in Icarus and run it with the given plusargs
proc blockrun::model_sweep {root log args} {
    exec iverilog -g2012 -s model_tb -o model.vvp [file join $root rtl thedra_ctrl.sv] \
        [file join $root rtl thedra_model.sv] [file join $root benches model_tb.sv] 2>@1
    if {[catch {exec vvp -n model.vvp {*}$args > $log 2>@1} message]} {
        error "blockrun: the model sweep stopped ($message); see $log"
    }
}
