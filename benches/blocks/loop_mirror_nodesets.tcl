#!/usr/bin/env tclsh
# Nodesets for the trim sweep bench

# Usage: loop_mirror_nodesets.tcl TT_NODES SS_COLD_NODES FF_HOT_NODES [BENCH] > BENCH_nodesets.spice
# Each input is the wrnodev file that loop_mirror.sp (or sink_gain.sp) writes at trim code 32
# in its run folder. For comparator_offset.sp, run its circuit with an op and wrnodev in place
# of its control block at each corner.

# Read one wrnodev file into a dict of node voltages
proc read_nodes {path} {
    set channel [open $path r]
    set nodes [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = (\S+)} $line -> node value]} {
            dict set nodes $node $value
        }
    }
    close $channel
    if {[dict size $nodes] == 0} {
        error "no node voltages in $path"
    }
    return $nodes
}

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: loop_mirror_nodesets.tcl TT SS_COLD FF_HOT \[BENCH\]"
    exit 1
}
set bench [expr {[llength $argv] == 4 ? [lindex $argv 3] : "loop_mirror"}]
lassign [lmap path [lrange $argv 0 2] {read_nodes $path}] typical slow fast
puts stderr "loop_mirror_nodesets: [dict size $typical] nodes at tt"

puts "* Nodesets of the $bench bench at trim code 32"
puts "* Written by benches/blocks/loop_mirror_nodesets.tcl from the tt, ss_cold and ff_hot operating points."
puts "* Each node is a quadratic in vdd through the three corners (3.0, 3.3 and 3.6 V)."

# Skip the supply, device-internal nodes and the trim segments' switched top nodes, which move
# by about 2 V with the code. The drawn sink's extracted netlist numbers its devices afresh, so
# their inner nodes (xsink.xota_c1.1) are skipped too.
dict for {node value} $typical {
    if {$node eq "vdd" || [string match *#* $node] || [regexp {^xsink\.trim[0-5]$} $node]
        || [regexp {^xsink\.x[^.]*\.} $node]} {
        continue
    }
    if {![dict exists $slow $node] || ![dict exists $fast $node]} {
        error "node $node is missing at a corner"
    }
    set low [dict get $slow $node]
    set high [dict get $fast $node]
    set slope [expr {($high - $low) / 0.6}]
    set curve [expr {($high + $low - 2 * $value) / 0.18}]
    puts [format ".nodeset v(%s)={%.4f%+.4f*(vdd-3.3)%+.4f*(vdd-3.3)**2}" $node $value $slope $curve]
}
