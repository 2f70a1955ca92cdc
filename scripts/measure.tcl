# Waveform measurements

package provide measure 1.0
namespace eval measure {}

# Read an ngspice wrdata file: a scale column and a value column for every vector
proc measure::read_wrdata {path names} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale {}
    set columns [lrepeat [llength $names] {}]
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2 * [llength $names]} {
            error "measure: $path line [expr {$count + 1}] has [llength $line] fields, expected [expr {2 * [llength $names]}]"
        }
        foreach field $line {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "measure: $path line [expr {$count + 1}] has a field that is not a number: $field"
            }
        }
        lappend scale [lindex $line 0]
        for {set index 0} {$index < [llength $names]} {incr index} {
            lset columns $index [list {*}[lindex $columns $index] [lindex $line [expr {2 * $index + 1}]]]
        }
        incr count
    }
    if {$count < 2} {
        error "measure: $path holds $count samples"
    }
    set result [dict create scale $scale]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# Linear interpolation of a waveform at one time
proc measure::value_at {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "measure: time $time is outside the run ([lindex $times 0] to [lindex $times $last])"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Every crossing of a level in one direction (rise or fall), interpolated
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous_value < $level && $value >= $level}]
        set falling [expr {$previous_value > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# First crossing after a time; an error when there is none
proc measure::first_crossing {times values level direction {after -1e99}} {
    foreach time [crossings $times $values $level $direction] {
        if {$time > $after} { return $time }
    }
    error "measure: no $direction crossing of $level after $after"
}

# Time from start until the waveform stays within band of its value at stop. A waveform still
# outside the band in the last tenth of the window has not settled, and gets the whole window,
# so that a limit shorter than the window fails instead of the run.
proc measure::settle_time {times values start stop band} {
    set final [value_at $times $values $stop]
    set last_outside ""
    set previous_time ""
    set previous_error ""
    foreach time $times value $values {
        if {$time < $start} continue
        if {$time > $stop} break
        set error [expr {abs($value - $final)}]
        if {$error > $band} {
            set last_outside $time
            set exit $time
        } elseif {$last_outside ne "" && $previous_time eq $last_outside} {
            # interpolate the exit from the band
            set exit [expr {$previous_time + ($previous_error - $band) * ($time - $previous_time) / ($previous_error - $error)}]
        }
        set previous_time $time
        set previous_error $error
    }
    if {$last_outside eq ""} { return 0.0 }
    if {$last_outside > $stop - 0.1 * ($stop - $start)} {
        return [expr {$stop - $start}]
    }
    return [expr {$exit - $start}]
}

# Time from start until the waveform stays within band of a target up to stop. A waveform
# outside the band at stop gets the whole window, so that a limit shorter than the window fails.
proc measure::time_into_band {times values start stop target band} {
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: window $start to $stop is outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set entry $start
    set previous_time $start
    set previous_error [expr {abs([value_at $times $values $start] - $target)}]
    set inside [expr {$previous_error <= $band}]
    foreach time $times value $values {
        if {$time <= $start} continue
        if {$time > $stop} {
            set time $stop
            set value [value_at $times $values $stop]
        }
        set error [expr {abs($value - $target)}]
        if {$error > $band} {
            set inside 0
        } elseif {!$inside} {
            # interpolate the entry into the band
            set entry [expr {$previous_time + ($previous_error - $band) * ($time - $previous_time) / ($previous_error - $error)}]
            set inside 1
        }
        set previous_time $time
        set previous_error $error
        if {$time >= $stop} break
    }
    if {!$inside} { return [expr {$stop - $start}] }
    return [expr {$entry - $start}]
}

# Time average over a window (trapezoids)
proc measure::average {times values from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    set area 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set end_value [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($end_value + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Magnitudes and unwrapped phases in degrees of a loop gain given as real and imaginary parts.
# The loop must start above one and near zero degrees.
proc measure::loop_phases {real imaginary} {
    if {[llength $real] < 2 || [llength $real] != [llength $imaginary]} {
        error "measure: the loop gain needs two or more points with both parts"
    }
    set pi [expr {acos(-1)}]
    set previous_phase {}
    set offset 0.0
    set phases {}
    set magnitudes {}
    foreach re $real im $imaginary {
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous_phase ne ""} {
            while {$phase + $offset - $previous_phase > 180.0} { set offset [expr {$offset - 360.0}] }
            while {$phase + $offset - $previous_phase < -180.0} { set offset [expr {$offset + 360.0}] }
        }
        set phase [expr {$phase + $offset}]
        lappend phases $phase
        lappend magnitudes [expr {hypot($re, $im)}]
        set previous_phase $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "measure: the loop gain is below one at the lowest frequency"
    }
    if {[lindex $phases 0] > 45.0 || [lindex $phases 0] < -45.0} {
        error "measure: the loop gain starts at [format %.1f [lindex $phases 0]] degrees, not near zero (positive feedback or a reversed probe)"
    }
    return [list $magnitudes $phases]
}

# Unity-gain frequency and phase margin of a loop gain given as real and imaginary parts
proc measure::phase_margin {frequencies real imaginary} {
    lassign [loop_phases $real $imaginary] magnitudes phases
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        set m1 [lindex $magnitudes $index]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set ugf [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$index - 1}]]
            set p1 [lindex $phases $index]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            return [list $ugf [expr {180.0 + $phase}]]
        }
    }
    error "measure: the loop gain never falls through one"
}

# Gain margin of a loop gain given as real and imaginary parts: how far in dB the magnitude lies
# below one where the unwrapped phase passes -180 degrees (or -540, ...), the smallest of them
# when it passes more than once. The result is a dict of found, frequency and margin_db. When
# the phase never reaches -180 degrees within the run, found is 0, frequency is the highest
# frequency of the run, and margin_db is the magnitude there in dB below one, which is only a
# bound within the run.
proc measure::gain_margin {frequencies real imaginary} {
    lassign [loop_phases $real $imaginary] magnitudes phases
    if {[llength $frequencies] != [llength $magnitudes]} {
        error "measure: [llength $frequencies] frequencies for [llength $magnitudes] points of the loop gain"
    }
    set found 0
    set worst_frequency ""
    set worst_margin ""
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        set p0 [lindex $phases [expr {$index - 1}]]
        set p1 [lindex $phases $index]
        # odd multiples of -180 degrees passed between the two points, either way
        set turns [expr {int(floor((-min($p0, $p1) - 180.0) / 360.0))}]
        for {set turn 0} {$turn <= $turns} {incr turn} {
            set level [expr {-180.0 - 360.0 * $turn}]
            if {!(($p0 > $level && $p1 <= $level) || ($p0 < $level && $p1 >= $level))} continue
            set fraction [expr {($level - $p0) / ($p1 - $p0)}]
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set m0 [lindex $magnitudes [expr {$index - 1}]]
            set m1 [lindex $magnitudes $index]
            set frequency [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set margin [expr {-20.0 * log10($m0) - $fraction * 20.0 * (log10($m1) - log10($m0))}]
            if {!$found || $margin < $worst_margin} {
                set worst_frequency $frequency
                set worst_margin $margin
            }
            set found 1
        }
    }
    if {!$found} {
        set worst_frequency [lindex $frequencies end]
        set worst_margin [expr {-20.0 * log10([lindex $magnitudes end])}]
    }
    return [dict create found $found frequency $worst_frequency margin_db $worst_margin]
}

# Loop gain from the two runs of a double injection (voltage run, current run)
proc measure::loop_gain {voltage_return voltage_forward current_probe} {
    # each argument is a complex number {re im}
    lassign $voltage_return ar ai
    lassign $voltage_forward br bi
    lassign $current_probe cr ci
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} { error "measure: zero forward voltage in the voltage run" }
    set tvr [expr {-($ar * $br + $ai * $bi) / $denominator}]
    set tvi [expr {-($ai * $br - $ar * $bi) / $denominator}]
    set dr [expr {1.0 - $cr}]
    set di [expr {-$ci}]
    set denominator [expr {$dr * $dr + $di * $di}]
    if {$denominator == 0} { error "measure: the current run shows no load current" }
    set tir [expr {($cr * $dr + $ci * $di) / $denominator}]
    set tii [expr {($ci * $dr - $cr * $di) / $denominator}]
    set nr [expr {$tvr * $tir - $tvi * $tii - 1.0}]
    set ni [expr {$tvr * $tii + $tvi * $tir}]
    set mr [expr {$tvr + $tir + 2.0}]
    set mi [expr {$tvi + $tii}]
    set denominator [expr {$mr * $mr + $mi * $mi}]
    return [list [expr {($nr * $mr + $ni * $mi) / $denominator}] [expr {($ni * $mr - $nr * $mi) / $denominator}]]
}

# The value farthest from zero, with its sign
proc measure::worst {values} {
    if {[llength $values] == 0} { error "measure: nothing to pick a worst from" }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# Print one figure for signoff
proc measure::figure {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "measure: figure $name is not a finite number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}
