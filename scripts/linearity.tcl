# End-point linearity

package provide linearity 1.0
namespace eval linearity {}

# Read a table of code and volts, one pair a line; the result is a dict in rising code order
proc linearity::read_table {path} {
    if {![file readable $path]} {
        error "linearity: no table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {llength $line} count] || $count != 2} {
            error "linearity: $path line $number is not a code and a voltage: $line"
        }
        lassign $line code volts
        foreach field [list $code $volts] {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "linearity: $path line $number has a field that is not a number: $field"
            }
        }

        # wrdata writes the code as a float
        if {$code != round($code) || $code < 0} {
            error "linearity: $path line $number has a code that is not a whole number: $code"
        }
        set code [expr {int(round($code))}]
        if {[dict exists $table $code]} {
            error "linearity: $path has code $code twice"
        }
        dict set table $code [expr {double($volts)}]
    }
    if {[dict size $table] < 2} {
        error "linearity: $path holds [dict size $table] codes, at least 2 are needed"
    }

    # sort by code
    set sorted [dict create]
    foreach code [lsort -integer [dict keys $table]] {
        dict set sorted $code [dict get $table $code]
    }
    return $sorted
}

# Slope of the line through the lowest and the highest code, in volts a code
proc linearity::lsb {table} {
    set codes [lsort -integer [dict keys $table]]
    if {[llength $codes] < 2} {
        error "linearity: a line needs at least 2 codes"
    }
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set slope [expr {([dict get $table $high] - [dict get $table $low]) / double($high - $low)}]
    if {$slope == 0} {
        error "linearity: the output does not move between codes $low and $high"
    }
    return $slope
}

# INL of every code against the end-point line, in LSB of that line
proc linearity::inl {table} {
    set slope [lsb $table]
    set low [lindex [lsort -integer [dict keys $table]] 0]
    set start [dict get $table $low]
    set result [dict create]
    dict for {code volts} $table {
        dict set result $code [expr {($volts - $start - $slope * ($code - $low)) / $slope}]
    }
    return $result
}

# DNL of each step to a code from the code below it, in LSB of the end-point line unless one
# is given (volts a code); every code must follow the one before
proc linearity::dnl {table {slope ""}} {
    if {$slope eq ""} {
        set slope [lsb $table]
    } elseif {![string is double -strict $slope] || $slope == 0} {
        error "linearity: the LSB must be a nonzero number, not $slope"
    }
    set codes [lsort -integer [dict keys $table]]
    if {[llength $codes] < 2} {
        error "linearity: a step needs at least 2 codes"
    }
    set result [dict create]
    foreach previous [lrange $codes 0 end-1] code [lrange $codes 1 end] {
        if {$code != $previous + 1} {
            error "linearity: codes $previous and $code are not consecutive"
        }
        set step [expr {[dict get $table $code] - [dict get $table $previous]}]
        dict set result $code [expr {$step / $slope - 1.0}]
    }
    return $result
}

# The value farthest from zero, with its sign
proc linearity::worst {values} {
    if {[llength $values] == 0} {
        error "linearity: nothing to pick a worst from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "linearity: $value is not a number"
        }
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}
