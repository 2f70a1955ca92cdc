#!/usr/bin/env tclsh
# Crossing runs of the block benches

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable benches {mirror_trim outpath gateline switch_charge lshift psrr}

    # name process vdd vddl temp res cap hbt purpose
    variable corners {
        {tt tt 3.3 1.2 27 {} {} {} "locked typical corner, for reference"}
        {ss_cold_vddl_high ss 3.0 1.32 -40 wcs wcs wcs "the locked slow and cold corner with the logic supply at its top"}
        {ss_hot ss 3.0 1.08 125 wcs wcs wcs "slow devices hot at the low supply, least headroom"}
        {ff_hot_low ff 3.0 1.08 125 bcs bcs bcs "fast and hot at the low supplies"}
        {sf_cold sf 3.0 1.08 -40 {} {} {} "slow NMOS and fast PMOS, cold"}
        {sf_hot sf 3.0 1.08 125 {} {} {} "slow NMOS and fast PMOS, hot"}
        {fs_cold fs 3.0 1.08 -40 {} {} {} "fast NMOS and slow PMOS, cold"}
        {fs_hot fs 3.0 1.08 125 {} {} {} "fast NMOS and slow PMOS, hot"}
        {ff_hot_wcs ff 3.6 1.32 125 wcs wcs bcs "fast and hot devices with slow passives"}
        {ss_cold_bcs ss 3.0 1.08 -40 bcs bcs wcs "slow and cold devices with fast passives"}
        {ff_cold_wcs ff 3.6 1.32 -40 wcs wcs bcs "fast devices cold at the high supplies with slow passives, where the amplifier rang"}
        {ff_cold_bcs ff 3.6 1.32 -40 bcs bcs bcs "fast devices cold at the high supplies with fast passives"}
    }

    variable jobs 3
}

# Parse one TOML value of the kinds that the sign-off files use
proc crossings::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} { return $inner }
    if {$text in {true false}} { return [expr {$text eq "true"}] }
    if {[string is double -strict $text]} { return $text }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            lappend items [toml_value $item $where]
        }
        return $items
    }
    if {[regexp {^\{.*\}$} $text]} { return $text }
    error "crossings: $where has a value that cannot be read: $text"
}

proc crossings::strip_comment {line} {
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set character [string index $line $index]
        if {$character eq "\""} { set quoted [expr {!$quoted}] }
        if {$character eq "#" && !$quoted} { return [string range $line 0 [expr {$index - 1}]] }
    }
    return $line
}

# Read the [[spec]] rows of a sign-off file
proc crossings::read_rows {path} {
    if {![file readable $path]} { error "crossings: no rows file $path" }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set row {}
    set table ""
    set pending ""
    set number 0
    foreach line $lines {
        incr number
        # join arrays that run over several lines
        if {$pending ne ""} {
            append pending " " [string trim $line]
            if {[string first \] $line] < 0} continue
            set line $pending
            set pending ""
        }
        set bare [string trim [strip_comment $line]]
        if {$bare eq ""} continue
        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $bare -> name] || [regexp {^\[\s*([A-Za-z_.]+)\s*\]$} $bare -> name]} {
            if {$table eq "spec"} { lappend rows [check_row $row $path] }
            set table $name
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $bare -> key text]} {
            error "crossings: $path line $number cannot be read: $line"
        }
        if {[string index $text 0] eq "\[" && [string first \] $text] < 0} {
            set pending $bare
            continue
        }
        if {$table eq "spec"} {
            dict set row $key [toml_value $text "$path line $number"]
        }
    }
    if {$table eq "spec"} { lappend rows [check_row $row $path] }
    return $rows
}

proc crossings::check_row {row path} {
    foreach key {name figure} {
        if {![dict exists $row $key]} { error "crossings: a row in $path has no $key" }
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "crossings: row [dict get $row name] in $path has no limit"
    }
    foreach key {min max} {
        if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
            error "crossings: row [dict get $row name] in $path has a $key that is not a number"
        }
    }
    foreach {key default} {unit "" stretch 0 corners {} samples 0} {
        if {![dict exists $row $key]} { dict set row $key $default }
    }
    return $row
}

# Names of the thedra rows on the pending list
proc crossings::read_pending {path} {
    if {![file readable $path]} { return {} }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^thedra:spec:(\S+)} $line -> name]} { lappend names $name }
    }
    return $names
}

# Figures of one run from signoff's printed lines ("bench corner: name=value, ...")
proc crossings::read_figures {path bench corner} {
    if {![file readable $path]} { error "crossings: no log $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    set prefix "$bench $corner: "
    foreach line [split $text \n] {
        if {[string first $prefix $line] != 0} continue
        foreach pair [split [string range $line [string length $prefix] end] ,] {
            set pair [string trim $pair]
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $pair -> name value]} {
                error "crossings: $path has a garbled figure: $pair"
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "crossings: $path has a figure that is not a number: $name=$value"
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} { error "crossings: no figures of $bench at $corner in $path" }
    return $figures
}

# Margin of a value against a row, negative when the row is missed
proc crossings::margin {row value} {
    set margin Inf
    if {[dict exists $row min]} { set margin [expr {min($margin, $value - [dict get $row min])}] }
    if {[dict exists $row max]} { set margin [expr {min($margin, [dict get $row max] - $value)}] }
    return $margin
}

# The value with the least margin; the first one wins a tie
proc crossings::worst {row values} {
    if {[llength $values] == 0} { error "crossings: no values to judge" }
    set worst [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {[margin $row $value] < [margin $row $worst]} { set worst $value }
    }
    return $worst
}

# Verdict of a row over the corners (a dict of corner and value, "" where a run gave none)
proc crossings::judge {row values {pending {}}} {
    set result [dict create worst "" corner "" verdict ""]
    if {[llength [dict get $row corners]] > 0 && [dict get $row corners] eq {tt}} {
        return [dict replace $result verdict "typical only"]
    }
    set missed {}
    set absent {}
    set found {}
    dict for {corner value} $values {
        if {$value eq ""} {
            lappend absent $corner
            continue
        }
        lappend found $value
        if {[margin $row $value] < 0} { lappend missed $corner }
    }
    if {[llength $found] == 0} { return [dict replace $result verdict "no figure"] }
    set worst [worst $row $found]
    dict for {corner value} $values {
        if {$value ne "" && $value == $worst} break
    }
    if {[llength $missed] == 0} {
        set verdict met
    } elseif {[llength $missed] == [dict size $values]} {
        set verdict "missed at every corner"
    } else {
        set verdict "missed at [join $missed {, }]"
    }
    if {[llength $absent] > 0} { append verdict ", no figure at [join $absent {, }]" }
    if {[llength $missed] > 0 && [dict get $row name] in $pending} { append verdict ", pending" }
    if {[dict get $row stretch]} { set verdict "stretch, $verdict" }
    return [dict create worst $worst corner $corner verdict $verdict]
}

proc crossings::limit_text {row} {
    set unit [dict get $row unit]
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min]"
    } else {
        set text "at most [dict get $row max]"
    }
    if {$unit ne ""} { append text " $unit" }
    return $text
}

# Configuration with the crossing corners, beside the runs
proc crossings::write_config {path} {
    variable corners
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Written by scripts/crossings.tcl: thedra with the crossing corners"
    puts $channel "include = \[\"signoff/thedra.toml\"\]"
    foreach corner [lrange $corners 1 end] {
        lassign $corner name process vdd vddl temp res cap hbt
        puts $channel ""
        puts $channel "\[\[corner\]\]"
        puts $channel "name = \"$name\""
        puts $channel "process = \"$process\""
        puts $channel "vdd = $vdd"
        puts $channel "temp = $temp"
        foreach key {res cap hbt} {
            if {[set $key] ne ""} { puts $channel "$key = \"[set $key]\"" }
        }
        puts $channel "params = {vddl = $vddl}"
    }
    close $channel
}

# Run queue, at most $jobs signoff processes at once
proc crossings::start_next {} {
    variable queue
    variable active
    variable config
    variable folder
    variable total
    while {$active < $::crossings::jobs && [llength $queue] > 0} {
        set queue [lassign $queue run]
        lassign $run bench corner
        set log [file join $folder logs $bench.$corner.log]
        set out [file join $folder runs $bench.$corner]
        set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $out]
        set channel [open |[list {*}$command 2>@1] r]
        fconfigure $channel -blocking 0
        set sink [open $log w]
        puts $sink [join $command]
        incr active
        variable started
        incr started
        puts "crossings: start $bench at $corner ($started of $total)"
        fileevent $channel readable [list crossings::collect $channel $sink $bench $corner [clock milliseconds]]
    }
    if {$active == 0 && [llength $queue] == 0} { set ::crossings::finished 1 }
}

proc crossings::collect {channel sink bench corner start} {
    variable active
    variable results
    variable times
    variable folder
    puts -nonewline $sink [read $channel]
    if {![eof $channel]} return
    # Keep the exit status for the message only. signoff sim exits 1 when a row misses, so a run
    # is judged by whether it printed figures.
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set status [lindex $code 2] }
    }
    close $sink
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    dict set times $bench $corner $seconds
    set log [file join $folder logs $bench.$corner.log]
    if {[catch {read_figures $log $bench $corner} figures]} {
        dict set results $bench $corner {}
        puts "crossings: FAIL $bench at $corner, exit $status after [format %.1f $seconds] s: $figures"
    } else {
        dict set results $bench $corner $figures
        puts "crossings: $bench at $corner, [dict size $figures] figures in [format %.1f $seconds] s"
    }
    incr active -1
    start_next
}

proc crossings::run_all {config folder} {
    variable benches
    variable corners
    set ::crossings::config $config
    set ::crossings::folder $folder
    set ::crossings::queue {}
    foreach corner $corners {
        foreach bench $benches {
            lappend ::crossings::queue [list $bench [lindex $corner 0]]
        }
    }
    set ::crossings::total [llength $::crossings::queue]
    set ::crossings::started 0
    set ::crossings::active 0
    set ::crossings::results [dict create]
    set ::crossings::times [dict create]
    file mkdir [file join $folder logs] [file join $folder runs]
    start_next
    vwait ::crossings::finished
    return $::crossings::results
}

# reStructuredText list table
proc crossings::table {channel widths header lines} {
    puts $channel ".. list-table::"
    puts $channel "   :header-rows: 1"
    puts $channel "   :widths: [join $widths]"
    puts $channel ""
    foreach line [list $header {*}$lines] {
        set first 1
        foreach cell $line {
            if {$cell eq ""} { set cell "\\-" }
            puts $channel [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    puts $channel ""
}

proc crossings::write_doc {path results rows pending} {
    variable benches
    variable corners
    set names [lmap corner $corners {lindex $corner 0}]
    set channel [open $path w]
    puts $channel ".. Written by scripts/crossings.tcl (make crossings). Edit the script, not this file."
    puts $channel ""
    puts $channel "Crossing runs"
    puts $channel "============="
    puts $channel ""
    puts $channel "The three locked corners put slow devices with the low supply and cold, and fast devices"
    puts $channel "with the high supply and hot. The specification allows any VDD from 3.0 to 3.6 V, VDDL from"
    puts $channel "1.08 to 1.32 V and any temperature from -40 to 125 C, so the shortest bench of each block"
    puts $channel "is also run at the crossings below. These runs are not part of CI. Every figure is judged"
    puts $channel "against the rows of the specification and of the project that hold it, at the corners"
    puts $channel "below as well as at typical. Rows with mismatch samples are judged on nominal devices here."
    puts $channel ""
    puts $channel "Corners"
    puts $channel "-------"
    puts $channel ""
    puts $channel "Passives are rppd and cmim. The macro contains no HBT, so the HBT corner follows the devices."
    puts $channel ""
    set lines {}
    foreach corner $corners {
        lassign $corner name process vdd vddl temp res cap hbt purpose
        set passives [expr {$res eq "" ? "typical" : $res}]
        lappend lines [list "``$name``" $process $vdd $vddl $temp $passives $purpose]
    }
    table $channel {18 8 6 6 8 8 40} {corner process "VDD (V)" "VDDL (V)" "temperature (C)" passives use} $lines
    puts $channel "To run them again (about four minutes, three runs at a time), enter the following command"
    puts $channel "from the root of the repository. It writes this page and stops with an error when a run"
    puts $channel "gives no figures."
    puts $channel ""
    puts $channel "    make crossings"
    puts $channel ""
    puts $channel "Each run is ``signoff sim build/crossings/crossings.toml BENCH --corner NAME --samples 0``,"
    puts $channel "where the configuration includes ``signoff/thedra.toml`` and adds the corners above."
    puts $channel ""

    set misses {}
    set failures {}
    foreach bench $benches {
        set title "Bench ``$bench``"
        puts $channel $title
        puts $channel [string repeat - [string length $title]]
        puts $channel ""
        set figures {}
        foreach name $names {
            set found [dict get $results $bench $name]
            if {[dict size $found] == 0} { lappend failures "``$bench`` at ``$name``" }
            foreach figure [dict keys $found] {
                if {$figure ni $figures} { lappend figures $figure }
            }
        }
        set lines {}
        foreach figure $figures {
            set values [dict create]
            foreach name $names {
                set found [dict get $results $bench $name]
                if {[dict exists $found $figure]} {
                    dict set values $name [dict get $found $figure]
                } else {
                    dict set values $name ""
                }
            }
            set held {}
            foreach row $rows {
                if {[dict get $row figure] eq "$bench.$figure"} { lappend held $row }
            }
            if {[llength $held] == 0} {
                lappend lines [list "``$figure``" "" {*}[dict values $values] "no row"]
                continue
            }
            foreach row $held {
                set judged [judge $row $values $pending]
                set verdict [dict get $judged verdict]
                set label "``$figure`` (``[dict get $row name]``)"
                lappend lines [list $label [limit_text $row] {*}[dict values $values] $verdict]
                if {[string match *missed* $verdict]} {
                    lappend misses [list $row $judged]
                }
            }
        }
        if {[llength $figures] == 0} {
            puts $channel "No run of this bench gave figures."
            puts $channel ""
            continue
        }
        set widths [list 24 10 {*}[lrepeat [llength $names] 8] 14]
        table $channel $widths [list figure limit {*}$names verdict] $lines
    }

    puts $channel "Missed rows and failed runs"
    puts $channel "---------------------------"
    puts $channel ""
    if {[llength $misses] == 0 && [llength $failures] == 0} {
        puts $channel "Every run gave its figures, and every row is met at every corner above."
    }
    foreach miss $misses {
        lassign $miss row judged
        set text "* ``[dict get $row name]`` ([limit_text $row]) is [dict get $judged verdict]."
        append text " The worst value is [dict get $judged worst] [dict get $row unit] at ``[dict get $judged corner]``."
        puts $channel [string map {" ." .} $text]
    }
    foreach failure $failures {
        puts $channel "* $failure gave no figures."
    }
    close $channel
    return [llength $failures]
}

proc crossings::main {} {
    variable root
    cd $root
    set folder build/crossings
    set config [file join $folder crossings.toml]
    write_config $config
    puts "crossings: wrote $config"

    set rows [concat [read_rows signoff/thedra.limits.toml] [read_rows signoff/thedra.toml]]
    set pending [read_pending signoff/pending]
    puts "crossings: [llength $rows] rows, [llength $pending] of them pending"

    set results [run_all $config $folder]
    dict for {bench per_corner} $::crossings::times {
        dict for {corner seconds} $per_corner {
            lappend summary [format "%-14s %-18s %6.1f s" $bench $corner $seconds]
        }
    }
    set failures [write_doc doc/crossings.rst $results $rows $pending]
    puts "crossings: run times"
    puts [join $summary \n]
    puts "crossings: wrote doc/crossings.rst"
    if {$failures > 0} {
        puts "crossings: $failures runs gave no figures"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    crossings::main
}
