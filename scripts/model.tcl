# Model parameters from block runs

package provide model 1.0
namespace eval model {}

# Lines of one subcircuit of a netlist, continuation lines joined
proc model::subckt {netlist name} {
    set lines {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $netlist] \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} { return $lines }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend lines $line
    }
    error "model: the netlist holds no complete subcircuit $name"
}

# One kit device line: name, nodes, model and parameters
proc model::device {lines name} {
    foreach line $lines {
        if {[string equal -nocase [lindex $line 0] $name]} {
            set parameters {}
            foreach field [lrange $line 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
                    error "model: device $name has a field that is not a parameter: $field"
                }
                dict set parameters [string tolower $key] $value
            }
            foreach key {w l ng m} {
                if {![dict exists $parameters $key]} { error "model: device $name has no $key" }
            }
            return [dict create nodes [lrange $line 1 4] model [lindex $line 5] parameters $parameters]
        }
    }
    error "model: no device $name"
}

# One unit stack as two m = 1 devices, its drain into an ammeter on the line
proc model::stack {top bottom name} {
    set text ""
    foreach {part device drain source} [list a $top ${name}_mid vdd b $bottom ${name}_drain ${name}_mid] {
        set size [dict get $device parameters]
        append text [format "x%s%s %s vgp %s vdd %s w=%s l=%s ng=%s m=1\n" \
            $name $part $drain $source [dict get $device model] [dict get $size w] [dict get $size l] [dict get $size ng]]
    }
    append text "v$name ${name}_drain line 0\n"
    return $text
}

# Array with every unit as its own pair of m = 1 devices, at the operating point of the macro.
# The bias cell and the reference set VGP as in the macro; the lines are held at DREF, as the
# active cascodes hold them, and the bit switches are left out.
proc model::units_deck {netlist} {
    set array [subckt $netlist array]
    set cascode [subckt $netlist casc_p]
    set deck ""

    # reference, unrolled, through its switch into DREF
    set top [device $array XMRa]
    set bottom [device $array XMRb]
    set copies [dict get $top parameters m]
    for {set index 0} {$index < $copies} {incr index} {
        append deck [string map [list "vref_$index ref_${index}_drain line 0" "vref_$index ref_${index}_drain ref_drain 0"] \
            [stack $top $bottom ref_$index]]
    }
    set switch [device $array XSR]
    set size [dict get $switch parameters]
    lassign [lmap node [lrange [dict get $switch nodes] 0 1] {expr {[string equal -nocase $node VSS] ? 0 : [string tolower $node]}}] drain gate
    append deck [format "xsr %s %s ref_drain vdd %s w=%s l=%s ng=%s m=%s\n" $drain $gate [dict get $switch model] \
        [dict get $size w] [dict get $size l] [dict get $size ng] [dict get $size m]]

    # bits
    for {set bit 0} {$bit < 9} {incr bit} {
        set top [device $array XMU${bit}a]
        set bottom [device $array XMU${bit}b]
        if {[dict get $top parameters m] != (1 << $bit)} {
            error "model: bit $bit has [dict get $top parameters m] units, expected [expr {1 << $bit}]"
        }
        for {set index 0} {$index < (1 << $bit)} {incr index} {
            append deck [stack $top $bottom u_${bit}_$index]
        }
    }

    # segment groups
    set count 0
    for {set group 0} {![catch {device $array XMS${group}a} top]} {incr group} {
        set bottom [device $array XMS${group}b]
        for {set index 0} {$index < [dict get $top parameters m]} {incr index} {
            append deck [stack $top $bottom s_$count]
            incr count
        }
    }
    if {$count != 512} { error "model: the segment has $count units, expected 512" }

    # cascode dummy units of the out line and the segment
    foreach name {dummy_out dummy_segment} {
        append deck [stack [device $cascode XM2] [device $cascode XM3] $name]
    }

    # half step, its devices in series
    set previous vdd
    for {set index 0} {![catch {device $array XMH$index} part]} {incr index} {
        set size [dict get $part parameters]
        append deck [format "xh%d half_%d vgp %s vdd %s w=%s l=%s ng=%s m=%s\n" $index $index $previous \
            [dict get $part model] [dict get $size w] [dict get $size l] [dict get $size ng] [dict get $size m]]
        set previous half_$index
    }
    if {$index < 2} { error "model: the half step has $index devices" }
    append deck "vhalf $previous line 0\n"
    return $deck
}

# Nodesets for the inner nodes of the unrolled units: a stack's middle node sits about 70 mV
# below VDD at the three corners, and the half step's nodes fall about 7 mV a device
proc model::units_nodesets {deck} {
    set text ""
    set seen [dict create]

    # nodes that an ammeter ties to a line already have their voltage
    foreach line [split $deck \n] {
        if {[string match -nocase v* $line]} {
            foreach node [lrange $line 1 2] { dict set seen $node 0 }
        }
    }

    foreach line [split $deck \n] {
        if {![string match -nocase x* $line]} continue
        foreach node [lrange $line 1 3] {
            if {[dict exists $seen $node]} continue
            if {[regexp {^\w+_mid$} $node]} {
                append text ".nodeset v($node)={vdd-0.07}\n"
            } elseif {[regexp {^half_(\d+)$} $node -> index]} {
                append text [format ".nodeset v(%s)={vdd-%.4f}\n" $node [expr {0.007 * ($index + 1)}]]
            } else {
                continue
            }
            dict set seen $node 1
        }
    }
    if {$text eq ""} { error "model: the units deck has no inner nodes" }
    return $text
}

# Operating-point currents of an ngspice ASCII raw file, by name
proc model::read_raw {path} {
    if {![file readable $path]} { error "model: no raw file $path" }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set values {}
    set section ""
    set count -1
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            if {$points != 1} { error "model: $path holds $points points, expected one operating point" }
            continue
        }
        if {$line eq "Variables:"} { set section variables; continue }
        if {$line eq "Values:"} { set section values; continue }
        switch $section {
            variables {
                if {[llength $line] != 3} { error "model: $path has a garbled variable line: $line" }
                lappend names [string tolower [lindex $line 1]]
            }
            values {
                set line [string trim $line]
                if {$line eq ""} continue
                set field [lindex $line end]
                if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                    error "model: $path has a value that is not a number: $line"
                }
                lappend values $field
            }
        }
    }
    if {$count < 1 || [llength $names] != $count || [llength $values] != $count} {
        error "model: $path lists $count variables, [llength $names] names and [llength $values] values"
    }
    set result [dict create]
    foreach name $names value $values { dict set result $name $value }
    return $result
}

# Current of one ammeter of the units run
proc model::current {raw name} {
    if {![dict exists $raw "i(v$name)"]} { error "model: the units run has no current for $name" }
    return [dict get $raw "i(v$name)"]
}

# Unit, dummy, half-step and segment currents from the units run, as flowing out of the array
proc model::array_currents {raw} {
    set result [dict create]
    for {set bit 0} {$bit < 9} {incr bit} {
        for {set index 0} {$index < (1 << $bit)} {incr index} {
            dict set result unit $bit $index [current $raw u_${bit}_$index]
        }
    }
    set segment 0.0
    for {set index 0} {$index < 512} {incr index} {
        set segment [expr {$segment + [current $raw s_$index]}]
    }
    dict set result i_segment [expr {$segment + [current $raw dummy_segment]}]
    dict set result i_dummy [current $raw dummy_out]
    dict set result i_half [current $raw half]
    dict for {key value} $result {
        if {$key ne "unit" && $value <= 0} { error "model: $key is $value, not a current out of the array" }
    }
    return $result
}

# Sink gain at each trim code, from the trim sweep's table of units of its 513-unit input
# (ngspice print: a header, then index and value)
proc model::sink_gains {path} {
    if {![file readable $path]} { error "model: no sink gain file $path" }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set gains {}
    set rules 0
    foreach line $lines {
        if {[regexp {^-+$} [string trim $line]]} { incr rules; continue }
        if {$rules < 2 || [string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "model: $path has a garbled line: $line"
        }
        lassign $line code units
        if {$code != [llength $gains]} { error "model: $path lists code $code where [llength $gains] was expected" }
        if {$units < 400 || $units > 600} { error "model: $path gives $units units at code $code" }
        lappend gains [expr {$units / 513.0}]
    }
    if {[llength $gains] != 64} { error "model: $path holds [llength $gains] trim codes, expected 64" }
    return $gains
}

# Slew rates and the settling time constant of OUT after full-scale steps at 2 and 12 us.
# The time constant is the time from 8 LSB to 1 LSB of error over ln 8. Settling is timed against
# the value at the end of the window, so OUT must be within 1 LSB in the first half of it;
# a tail still moving later would give a time constant that is too short.
proc model::step_figures {data lsb} {
    set times [dict get $data scale]
    set out [dict get $data out]
    set result [dict create]
    set taus {}
    foreach {edge start stop} {fall 2e-6 12e-6 rise 12e-6 22e-6} {
        set before [measure::value_at $times $out [expr {$start - 0.1e-6}]]
        set after [measure::value_at $times $out [expr {$stop - 0.1e-6}]]
        set swing [expr {$after - $before}]
        if {($edge eq "fall") != ($swing < 0)} { error "model: OUT does not $edge after $start s" }
        set low [expr {$before + 0.2 * $swing}]
        set high [expr {$before + 0.8 * $swing}]
        set first [measure::first_crossing $times $out $low $edge $start]
        set second [measure::first_crossing $times $out $high $edge $first]
        dict set result slew_$edge [expr {0.6 * abs($swing) / ($second - $first)}]
        set wide [measure::settle_time $times $out $start $stop [expr {8 * $lsb}]]
        set narrow [measure::settle_time $times $out $start $stop $lsb]
        if {$narrow > 0.5 * ($stop - $start) || $narrow <= $wide} {
            error "model: OUT does not settle to 1 LSB after the $edge step"
        }
        lappend taus [expr {($narrow - $wide) / log(8.0)}]
    }
    dict set result tau [tcl::mathfunc::max {*}$taus]
    return $result
}

# Current into SUM at which the calibration decision flips, from the comparator run's print
proc model::read_offset {path} {
    if {![file readable $path]} { error "model: no comparator offset file $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 1 || ![regexp {^i_offset\s*=\s*(\S+)$} [string trim [lindex $lines 0]] -> value]
            || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "model: $path does not hold one line \"i_offset = number\""
    }
    if {abs($value) >= 64e-9} { error "model: $path gives $value A, at the end of the 64 nA search" }
    return $value
}

# Parameter file of the model
proc model::write_params {path currents gains outpath step offset} {
    set channel [open $path w]
    dict for {bit units} [dict get $currents unit] {
        dict for {index value} $units {
            puts $channel [format "i_unit %d %d %.9e" $bit $index $value]
        }
    }
    foreach name {i_dummy i_half i_segment} {
        puts $channel [format "%s %.9e" $name [dict get $currents $name]]
    }
    set code 0
    foreach gain $gains {
        puts $channel [format "gain %d %.9e" $code $gain]
        incr code
    }
    puts $channel [format "r_t %.9e" [dict get $outpath r_t]]
    puts $channel [format "v_zero %.9e" [dict get $outpath v_zero]]
    puts $channel [format "i_offset %.9e" $offset]
    foreach name {slew_rise slew_fall tau} {
        puts $channel [format "%s %.9e" $name [dict get $step $name]]
    }
    close $channel
}

# Figures that the model sweep writes besides its table, "name value" a line
proc model::read_info {path} {
    if {![file readable $path]} { error "model: no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "model: $path has a garbled line: $line"
        }
        dict set result {*}$line
    }
    foreach name {raw_511 raw_512 ready_cycles trim} {
        if {![dict exists $result $name]} { error "model: $path has no $name" }
    }
    return $result
}
