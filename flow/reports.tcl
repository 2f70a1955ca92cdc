# Flow report readers
namespace eval ctrlflow {}

# read a whole file, failing on a missing or empty one
proc ctrlflow::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$what at $path is empty"
    }
    return $text
}

# violations left by the last pass of the detailed router
proc ctrlflow::route_violations {path} {
    set count ""
    set complete 0
    foreach line [split [read_text $path "detailed route log"] \n] {
        if {[string match "*Complete detail routing*" $line]} {
            set complete 1
            continue
        }
        if {![string match "*Number of violations*" $line]} {
            continue
        }
        if {![regexp {Number of violations\s*=\s*(\S+?)\.?\s*$} $line -> value]
            || ![string is digit -strict $value]} {
            error "unreadable violation count '[string trim $line]' in $path"
        }
        set count [scan $value %d]
        set complete 0
    }
    if {$count eq ""} {
        error "no violation count in $path"
    }
    if {!$complete} {
        error "detailed routing did not complete in $path"
    }
    return $count
}

# worst setup and hold slack of an OpenSTA path report
proc ctrlflow::read_slacks {path} {
    set slacks [dict create max {} min {}]
    set type ""
    foreach line [split [read_text $path "timing report"] \n] {
        if {[regexp {^\s*Path Type:\s*(\S+)} $line -> type]} {
            if {![dict exists $slacks $type]} {
                error "unknown path type '$type' in $path"
            }
            continue
        }
        if {![string match "*slack (*" $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "unreadable slack line '[string trim $line]' in $path"
        }
        if {![string is double -strict $value]} {
            error "slack '$value' is not a number in $path"
        }
        if {($verdict eq "MET" && $value < 0.0) || ($verdict eq "VIOLATED" && $value > 0.0)} {
            error "slack $value marked $verdict in $path"
        }
        if {$type eq ""} {
            error "slack before any path type in $path"
        }
        dict lappend slacks $type $value
        set type ""
    }
    foreach {type check} {max setup min hold} {
        if {[llength [dict get $slacks $type]] == 0} {
            error "no $check path in $path"
        }
    }
    return [dict create \
        setup [worst [dict get $slacks max]] \
        hold [worst [dict get $slacks min]]]
}

# smallest of a list of slacks
proc ctrlflow::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to compare"
    }
    set result [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $result} {
            set result $value
        }
    }
    return $result
}
