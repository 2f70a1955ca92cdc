# Test checks

set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "pass  $name"
    } else {
        incr ::failed
        puts "FAIL  $name: $condition"
    }
}

proc check_equal {name value expected} {
    if {$value == $expected} {
        incr ::passed
        puts "pass  $name ($value)"
    } else {
        incr ::failed
        puts "FAIL  $name: $value, expected $expected"
    }
}

proc check_near {name value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        incr ::passed
        puts "pass  $name ($value)"
    } else {
        incr ::failed
        puts "FAIL  $name: $value, expected $expected within $tolerance"
    }
}

# The script must fail with a message that matches the pattern
proc check_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr ::passed
            puts "pass  $name (error: $message)"
            return
        }
        incr ::failed
        puts "FAIL  $name: wrong error: $message"
        return
    }
    incr ::failed
    puts "FAIL  $name: no error"
}

# Real and imaginary parts of gain / ((1 + jf/p1)(1 + jf/p2)...) at frequency f
proc pole_response {gain poles f} {
    set re $gain
    set im 0.0
    foreach pole $poles {
        set x [expr {$f / $pole}]
        set d [expr {1.0 + $x * $x}]
        lassign [list [expr {($re + $im * $x) / $d}] [expr {($im - $re * $x) / $d}]] re im
    }
    return [list $re $im]
}
