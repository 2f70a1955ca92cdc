#!/usr/bin/env tclsh
# Rated gate lengths of the HV devices

package provide gate_lengths 1.0
namespace eval gate_lengths {
    # The process specification rates the HV gate for these lengths and longer, in um.
    variable rated {sg13_hv_nmos 0.6 sg13_hv_pmos 0.5}
}

# Read a SPICE value with an optional scale suffix, in um
proc gate_lengths::microns {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]} {
        error "gate_lengths: '$text' is not a length"
    }
    set metres [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]])}]
    return [expr {$metres * 1e6}]
}

# Join continuation lines and drop comments
proc gate_lengths::statements {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { error "gate_lengths: a continuation line opens the file" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Every HV device of one netlist as {name model length_um}
proc gate_lengths::devices {path} {
    variable rated
    if {![file readable $path]} { error "gate_lengths: no netlist $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach statement [statements $text] {
        set words [regexp -all -inline {\S+} $statement]
        set models [lmap word $words {expr {[dict exists $rated [string tolower $word]] ? [string tolower $word] : [continue]}}]
        if {[llength $models] == 0} continue
        if {![string match -nocase {[xm]*} [lindex $words 0]]} continue
        set length ""
        foreach word $words {
            if {[regexp -nocase {^l=(.*)$} $word -> value]} { set length [microns $value] }
        }
        if {$length eq ""} { error "gate_lengths: $path: [lindex $words 0] has no gate length" }
        lappend found [list [lindex $words 0] [lindex $models 0] $length]
    }
    if {[llength $found] == 0} { error "gate_lengths: $path holds no HV device" }
    return $found
}

# Devices shorter than their rated length, as {name model length_um rated_um}
proc gate_lengths::short {devices} {
    variable rated
    set short {}
    foreach device $devices {
        lassign $device name model length
        set minimum [dict get $rated $model]
        if {$length < $minimum - 1e-6} { lappend short [list $name $model $length $minimum] }
    }
    return $short
}

# Command line: every netlist named, each short device listed
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: gate_lengths.tcl NETLIST ..."
        exit 2
    }
    set failures 0
    foreach path $argv {
        if {[catch {gate_lengths::devices $path} devices]} {
            puts stderr $devices
            exit 2
        }
        set short [gate_lengths::short $devices]
        puts "gate_lengths: $path: [llength $devices] HV devices, [llength $short] short"
        foreach device $short {
            lassign $device name model length minimum
            puts [format "  %s %s l = %g um, rated from %g um" $name $model $length $minimum]
        }
        incr failures [llength $short]
    }
    puts "short_devices = $failures"
    exit [expr {$failures > 0}]
}
