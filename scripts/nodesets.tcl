#!/usr/bin/env tclsh
# Nodeset writer for the static benches

# Corners in the order the expression picks them; the supply tells them apart.
set corners {ss_cold tt ff_hot}
set states {512 0 1023 cal 511}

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

# the corner choice for one state; a file of one corner takes its value alone
proc by_supply {values} {
    lassign $values slow typical fast
    if {$slow eq $typical && $typical eq $fast} { return $slow }
    return "(vdd<3.15 ? $slow : vdd>3.45 ? $fast : $typical)"
}

# the bit that a node follows, or -1 for a node shared by all bits
proc bit_of {node} {
    set patterns {
        {^v\(b([0-8])\)$}
        {^v\(xanalog\.b([0-8])hb?\)$}
        {^v\(xanalog\.xlb([0-8])\.}
        {^v\(xanalog\.xarray\.bit([0-8])\)$}
        {^v\(xanalog\.xarray\.mu([0-8])_mid\)$}
        {^v\(xanalog\.xarray\.[gh]([0-8])\)$}
    }
    foreach pattern $patterns {
        if {[regexp $pattern $node -> bit]} { return $bit }
    }
    return -1
}

# the bias cell's nodes under the names of the block decks, which hold it on its own
proc bias_name {node} {
    set names {v(ibias) v(ibias) v(xanalog.vbn) v(vbn) v(xanalog.vbp) v(vbp) v(vgp_d) v(vgp)
        v(xanalog.dref) v(dref) v(xanalog.xarray.ref_drain) v(ref_drain) v(xanalog.refd) v(refd)
        v(xanalog.vswl) v(vswl)}
    if {[dict exists $names $node]} { return [dict get $names $node] }
    if {[regexp {^v\(xanalog\.xbias\.([^.)]+)\)$} $node -> inner]} { return "v(xbias.$inner)" }
    return ""
}

# a quadratic in the supply through the three corners (3.0, 3.3 and 3.6 V)
proc quadratic {values} {
    lassign $values slow typical fast
    set slope [expr {($fast - $slow) / 0.6}]
    set curve [expr {($fast - 2.0 * $typical + $slow) / 0.18}]
    return [format "%.4f%+.4f*(vdd-3.3)%+.4f*(vdd-3.3)**2" $typical $slope $curve]
}

# OUTPUT "-" writes the bias file alone, from the state of code 0, and BIAS_OUTPUT "-" skips it.
# With one CORNER the static file is written from that run folder alone; 512_from_cal then makes
# the state of code 512 from the calibration's closed phase.
set usage "usage: nodesets.tcl RUN_FOLDER OUTPUT|- BIAS_OUTPUT|- ?CORNER ?512_from_cal??"
if {[llength $argv] < 3 || [llength $argv] > 5 || ([llength $argv] == 5 && [lindex $argv 4] ne "512_from_cal")} {
    puts stderr $usage
    exit 2
}
lassign $argv folder output bias_output single stand_in
if {$output eq "-" && $bias_output eq "-"} {
    puts stderr $usage
    exit 2
}
if {$single ne "" && $bias_output ne "-"} {
    puts stderr "nodesets: the bias file needs the three corners, so give BIAS_OUTPUT as - with one corner"
    exit 2
}
if {$single ne ""} { set corners [list $single $single $single] }
if {$output eq "-"} { set states {0} }

# Nodes that follow CI, which are the only ones to differ between code 512 with C_int on SUM
# and code 512 in normal mode at DC
set ci_nodes {{^v\(ci\)$} {^v\(xanalog\.cihb?\)$} {^v\(xanalog\.xlci\.} {^v\(xanalog\.xfb\.(ct|xcint\.1)\)$}}
proc follows_ci {node} {
    foreach pattern $::ci_nodes {
        if {[regexp $pattern $node]} { return 1 }
    }
    return 0
}

# read every corner and state. With 512_from_cal the state 512 is made from the calibration's
# closed phase, with the CI nodes of state 511, for a corner whose ramp at 512 does not finish.
foreach corner $corners {
    foreach state $states {
        if {$stand_in ne "" && $state == 512} continue
        set path [file join $folder $corner nodes_$state.txt]
        puts "nodesets: reading $path"
        set data($corner,$state) [read_nodes $path]
    }
    if {$stand_in ne ""} {
        puts "nodesets: state 512 of $corner from its state cal, CI nodes from its state 511"
        set data($corner,512) [dict map {node volts} $data($corner,cal) {
            expr {[follows_ci $node] ? [dict get $data($corner,511) $node] : $volts}
        }]
    }
}

# write the bias cell's nodes for the block decks, from the state of code 0
if {$bias_output ne "-"} {
    set names [lsort [dict keys $data(tt,0)]]
    set bias_lines {}
    foreach node $names {
        set name [bias_name $node]
        if {$name eq ""} continue
        set values [lmap corner $corners {dict get $data($corner,0) $node}]
        lappend bias_lines ".nodeset $name={[quadratic $values]}"
    }
    if {[llength $bias_lines] < 6} { error "nodesets: only [llength $bias_lines] nodes of the bias cell found" }
    set channel [open $bias_output w]
    puts $channel "* THEDRA bias cell nodesets for the block decks"
    puts $channel "* Written by scripts/nodesets.tcl from the nodesets bench (make nodesets); do not edit."
    puts $channel "* Each node of the bias cell at code 0, as a quadratic in the supply through the three corners."
    puts $channel [join $bias_lines \n]
    close $channel
    puts "nodesets: [llength $bias_lines] bias nodes written to $bias_output"
}
if {$output eq "-"} exit

# write one line a node
set names [lsort [dict keys $data([lindex $corners 1],512)]]
set lines {}
foreach node $names {
    if {$node in {v(vdd) v(vddl)} || [string match {v(*_source)} $node]} continue
    # Skip the inner nodes of the drawn sink's devices, which its extracted netlist numbers afresh
    if {[regexp {xsink\.x[^.]*\.} $node]} continue
    foreach state $states {
        set values {}
        foreach corner $corners {
            if {![dict exists $data($corner,$state) $node]} { error "nodesets: $node is missing at $corner, state $state" }
            lappend values [dict get $data($corner,$state) $node]
        }
        set value($state) $values
        set pick($state) [by_supply [lmap item $values {format %.6g $item}]]
    }

    # A node of one bit takes its own bit's state. Every other node is interpolated on the
    # lower nine bits between codes 0 and 511, or 512 and 1023, because the line currents and
    # the output move with the code.
    set bit [bit_of $node]
    if {$bit >= 0} {
        set normal "msb_on ? (b${bit}_on ? $pick(1023) : $pick(512)) : (b${bit}_on ? $pick(511) : $pick(0))"
    } else {
        foreach {name low high} {upper 512 1023 bottom 0 511} {
            set step [by_supply [lmap a $value($low) b $value($high) {format %.6g [expr {$b - $a}]}]]
            set line($name) "$pick($low) + $step*lower/511"
        }
        set normal "msb_on ? ($line(upper)) : ($line(bottom))"
    }
    lappend lines ".nodeset $node={ci_on ? $pick(cal) : $normal}"
}

set channel [open $output w]
puts $channel "* THEDRA nodesets for the static benches"
if {$single eq ""} {
    puts $channel "* Written by scripts/nodesets.tcl from the nodesets bench (make nodesets); do not edit."
    puts $channel "* Each node takes its settled voltage from a supply ramp at the corner that the supply"
    puts $channel "* names, in the state that msb_on and ci_on select. A node of one bit follows that bit's"
} else {
    puts $channel "* Written by scripts/nodesets.tcl from the nodesets bench (make nodesets_ff_cold); do not edit."
    puts $channel "* Each node takes its settled voltage from a supply ramp in the run folder $single,"
    puts $channel "* in the state that msb_on and ci_on select. A node of one bit follows that bit's"
}
puts $channel "* b<N>_on, and every other node is interpolated on the lower nine bits (lower)."
if {$stand_in ne ""} {
    puts $channel "* State 512 is the calibration's closed phase with the CI nodes of state 511."
}
puts $channel [join $lines \n]
close $channel
puts "nodesets: [llength $lines] nodes written to $output"
