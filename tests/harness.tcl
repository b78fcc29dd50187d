# Test harness

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
    variable case_files 0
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

# Write a case file into a test's scratch folder and return its path
proc case_file {scratch text} {
    set path [file join $scratch case[incr harness::case_files].txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Record a known miss that does not fail the run
proc known_miss {name reason} {
    lappend harness::misses "$name: $reason"
}

# Compile a logic bench around one source, run it in Icarus and return the count it prints
proc logic_bench_count {bench source name figure} {
    set build [file join [file dirname $bench] .. .. build logic]
    file mkdir $build
    set vvp [file join $build $name.vvp]
    exec iverilog -g2012 -o $vvp $source $bench 2>@1
    set log [exec vvp -n $vvp 2>@1]
    if {![regexp "$figure = (\\d+)" $log -> count]} {
        error "no $figure line from $name"
    }
    return $count
}

# Write a copy of a source with a deliberate test bug, or fail when the pattern is gone
proc write_planted_copy {text pattern replacement comment path} {
    if {[regsub $pattern $text $replacement mutant] != 1} {
        error "the pattern for '$comment' is not in the source"
    }
    set channel [open $path w]
    puts $channel "// Deliberate test bug: $comment"
    puts -nonewline $channel $mutant
    close $channel
    return $path
}

# Read a TOML file into a dict through python3's tomllib
proc load_toml {path} {
    package require json
    set python [auto_execok python3]
    if {$python eq ""} {
        error "python3 not found"
    }
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set text [exec {*}$python -c {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))} $path]
    return [json::json2dict $text]
}

# Print each problem a comparison found and check that there is none
proc check_no_problems {problems} {
    foreach problem $problems {
        puts "        $problem"
    }
    check "no difference" {![llength $problems]}
}
