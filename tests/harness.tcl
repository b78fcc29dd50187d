# Test harness

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
}

# Record one check
proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr harness::passed
        puts "  pass  $name"
    } else {
        incr harness::failed
        puts "  FAIL  $name"
    }
}

# Expect a script to raise an error
proc check_error {name script} {
    if {[catch {uplevel 1 $script} message]} {
        incr harness::passed
        puts "  pass  $name (error: [string range $message 0 60])"
    } else {
        incr harness::failed
        puts "  FAIL  $name (no error)"
    }
}

# Compare within a tolerance
proc check_near {name value expected tolerance} {
    check "$name ($value ~ $expected)" [expr {abs($value - $expected) <= $tolerance}]
}

# Record a known miss that does not fail the run
proc known_miss {name reason} {
    lappend harness::misses "$name: $reason"
}
