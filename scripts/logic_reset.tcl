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

# List every register of the design from its Yosys netlist, so that a new one can't be left out
# of the check. A memory would hold state that the testbench can't reach by name, so it fails.
set register_list [file join $run_dir registers.txt]
set yosys_script [file join $run_dir registers.ys]
set channel [open $yosys_script w]
puts $channel "read_slang $source --top coilclk_ctrl"
puts $channel "proc"
puts $channel "select -assert-none t:\$mem*"
puts $channel "select -set registers t:*dff* t:*dlatch* t:\$sr"
puts $channel "tee -q -o $register_list select -list @registers %x:+\[Q\] @registers %d"
close $channel
set cpu [run_timed yosys [file join $run_dir registers.log] [list yosys -q -s $yosys_script]]

set channel [open $register_list r]
set registers {}
foreach line [split [read $channel] "\n"] {
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    if {![regexp {^coilclk_ctrl/([A-Za-z_][A-Za-z0-9_]*)$} $line -> name]} {
        fail "register '$line' in $register_list is not a plain name in coilclk_ctrl"
    }
    lappend registers $name
}
close $channel
set registers [lsort -unique $registers]
if {[llength $registers] == 0} {
    fail "no registers found in $source"
}
say "checking [llength $registers] registers"

# Write the testbench's register list
set channel [open [file join $run_dir reset_registers.svh] w]
puts $channel "// Registers of coilclk_ctrl, written by scripts/logic_reset.tcl from the Yosys netlist"
puts $channel ""
puts $channel "localparam int REGISTER_COUNT = [llength $registers];"
puts $channel ""
puts $channel "function automatic string register_name(input int index);"
puts $channel "    case (index)"
set index 0
foreach name $registers {
    puts $channel "        $index: register_name = \"$name\";"
    incr index
}
puts $channel "        default: register_name = \"?\";"
puts $channel "    endcase"
puts $channel "endfunction"
puts $channel ""
puts $channel "logic \[REGISTER_COUNT-1:0\] register_unknown;"
puts $channel ""
set index 0
foreach name $registers {
    puts $channel "assign register_unknown\[$index\] = (^dut.$name) === 1'bx;"
    incr index
}
close $channel

# Compile and run the reset testbench
set vvp [file join $run_dir reset_tb.vvp]
set compile_log [file join $run_dir reset_tb_compile.log]
set run_log [file join $run_dir reset_tb.log]
set cpu [expr {$cpu + [run_timed iverilog $compile_log [list iverilog -g2012 -I $run_dir -o $vvp $source $bench]]}]
set cpu [expr {$cpu + [run_timed vvp $run_log [list vvp -n $vvp]]}]

# Read the counts
set channel [open $run_log r]
set text [read $channel]
close $channel
foreach line [split $text "\n"] {
    if {[string match "  unknown *" $line]} {
        say [string trim $line]
    }
}
if {[regexp -line {^reset_timeout at (.*)$} $text -> when]} {
    fail "the reset testbench timed out at $when, see $run_log"
}
set figures {}
foreach figure {registers_checked unknown_outputs unknown_registers} {
    set counts [regexp -all -inline -line "^$figure = (\\d+)\$" $text]
    if {[llength $counts] != 2} {
        fail "no single $figure line in $run_log"
    }
    dict set figures $figure [lindex $counts 1]
}
if {[dict get $figures registers_checked] != [llength $registers]} {
    fail "the testbench checked [dict get $figures registers_checked] registers of [llength $registers]"
}
puts [format "cpu_s = %.2f" $cpu]
dict for {figure value} $figures {
    puts "$figure = $value"
}
