#!/usr/bin/env tclsh
# Nodeset writer for the static benches

# Corners in the order the expression picks them; the supply tells them apart.
set corners {ss_cold tt ff_hot}
set states {512 0 1023 cal}
set sources {v(vdd) v(vddl) v(vref_source) v(bits_source) v(msb_source) v(high_source) v(ci_source) v(low_source)}

proc read_nodes {path} {
    if {![file readable $path]} { error "nodesets: no node file $path" }
    set channel [open $path r]
    set nodes [dict create]
    while {[gets $channel line] >= 0} {
        if {[string match {\**} $line] || [string trim $line] eq ""} continue
        if {![regexp {^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$} $line -> node value] || ![string is double -strict $value]} {
            close $channel
            error "nodesets: $path has a line that is not a node voltage: $line"
        }
        dict set nodes $node $value
    }
    close $channel
    if {[dict size $nodes] == 0} { error "nodesets: $path holds no node" }
    return $nodes
}

# the corner choice for one state
proc by_supply {values} {
    lassign $values slow typical fast
    return "(vdd<3.15 ? $slow : vdd>3.45 ? $fast : $typical)"
}

if {[llength $argv] != 2} {
    puts stderr "usage: nodesets.tcl RUN_FOLDER OUTPUT"
    exit 2
}
lassign $argv folder output

# read every corner and state
foreach corner $corners {
    foreach state $states {
        set path [file join $folder $corner nodes_$state.txt]
        puts "nodesets: reading $path"
        set data($corner,$state) [read_nodes $path]
    }
}

# write one line a node
set names [lsort [dict keys $data(tt,512)]]
set lines {}
foreach node $names {
    if {$node in $sources} continue
    # Skip the inner nodes of the drawn sink's devices, which its extracted netlist numbers afresh
    if {[regexp {xsink\.x[^.]*\.} $node]} continue
    foreach state $states {
        set values {}
        foreach corner $corners {
            if {![dict exists $data($corner,$state) $node]} { error "nodesets: $node is missing at $corner, state $state" }
            lappend values [format %.6g [dict get $data($corner,$state) $node]]
        }
        set pick($state) [by_supply $values]
    }
    lappend lines ".nodeset $node={ci_on ? $pick(cal) : msb_on ? (bits_on ? $pick(1023) : $pick(512)) : $pick(0)}"
}

set channel [open $output w]
puts $channel "* THEDRA nodesets for the static benches"
puts $channel "* Written by scripts/nodesets.tcl from the nodesets bench (make nodesets); do not edit."
puts $channel "* Each node takes its settled voltage from a supply ramp at the corner that the supply"
puts $channel "* names and in the state that bits_on, msb_on and ci_on select."
puts $channel [join $lines \n]
close $channel
puts "nodesets: [llength $lines] nodes written to $output"
