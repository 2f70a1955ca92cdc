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
