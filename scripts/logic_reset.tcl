#!/usr/bin/env tclsh
# Logic reset bench

set root [file dirname [file dirname [file normalize [info script]]]]

proc say {message} {
    puts stderr "logic_reset: $message"
    flush stderr
}

proc fail {message} {
    say "error: $message"
    exit 1
}

# Read the options
set source [file join $root logic coilclk_ctrl.sv]
set run_dir ""
if {[info exists ::env(SIGNOFF_DIR)]} {
    set run_dir $::env(SIGNOFF_DIR)
}
if {[llength $argv] % 2} {
    fail "usage: tclsh scripts/logic_reset.tcl ?-source FILE? ?-dir FOLDER?"
}
foreach {option value} $argv {
    switch -- $option {
        -source { set source [file normalize $value] }
        -dir    { set run_dir [file normalize $value] }
        default { fail "unknown option '$option'" }
    }
}
if {$run_dir eq ""} {
    fail "no run folder; run this bench through signoff or give -dir"
}
set bench [file join $root benches logic reset_tb.sv]
foreach file [list $source $bench] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}
file mkdir $run_dir

# Run one tool under /usr/bin/time and return its CPU seconds
proc run_timed {name log command} {
    set times [file join $::run_dir $name.cpu]
    file delete $times
    say "running $name"
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times {*}$command >& $log} message]} {
        fail "$name failed ($message), see $log"
    }
    set channel [open $times r]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^([0-9.]+) ([0-9.]+)$} [lindex [split $text "\n"] end] -> user system]} {
        fail "$name: unreadable CPU times '$text' in $times"
    }
    return [expr {$user + $system}]
}

# Compile and run the reset testbench
set vvp [file join $run_dir reset_tb.vvp]
set compile_log [file join $run_dir reset_tb_compile.log]
set run_log [file join $run_dir reset_tb.log]
set cpu [run_timed iverilog $compile_log [list iverilog -g2012 -o $vvp $source $bench]]
set cpu [expr {$cpu + [run_timed vvp $run_log [list vvp -n $vvp]]}]

# Read the count
set channel [open $run_log r]
set text [read $channel]
close $channel
set counts [regexp -all -inline -line {^unknown_outputs = (\d+)$} $text]
if {[llength $counts] != 2} {
    fail "no single unknown_outputs line in $run_log"
}
foreach line [split $text "\n"] {
    if {[string match "  unknown output *" $line]} {
        say [string trim $line]
    }
}
puts [format "cpu_s = %.2f" $cpu]
puts "unknown_outputs = [lindex $counts 1]"
