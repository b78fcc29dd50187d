#!/usr/bin/env tclsh
# Project test runner

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]

# Run every test file
foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    puts "[file tail $file]"
    if {[catch {source $file} message]} {
        incr harness::failed
        puts "  FAIL  [file tail $file] stopped: $message"
    }
}

# Print the listed misses
if {[llength $harness::misses]} {
    puts "Known misses, listed and not failing the run:"
    foreach miss $harness::misses { puts "  $miss" }
}

puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0}]
