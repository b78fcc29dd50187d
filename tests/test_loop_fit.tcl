# Loop bench fit tests

source [file join [file dirname [file normalize [info script]]] .. scripts loop_fit.tcl]

namespace eval loop_fit_test {
    variable pi [expr {acos(-1)}]
}

# Write a case file under build/tests, which the last line of this file removes
set loop_fit_test::scratch [file join [file dirname [file normalize [info script]]] .. build tests loop_fit]
file mkdir $loop_fit_test::scratch
proc loop_fit_test::temporary {text} {
    variable scratch
    return [case_file $scratch $text]
}

puts "  crossings of a ramp"
set times {0 1 2 3 4 5}
set values {0 2 4 2 0 2}
check "one rising crossing at 0.5" {[loop_fit::crossings $times $values 1.0 rise] eq {0.5 4.5}}
check "one falling crossing at 3.5" {[loop_fit::crossings $times $values 1.0 fall] eq {3.5}}
check_error "lengths must match" {loop_fit::crossings {0 1} {0} 0.5}

puts "  frequency with the trapezoidal correction"
set step 2e-12
set true_hz 6.4e9
set omega [expr {2 * $loop_fit_test::pi * $true_hz}]
set read_hz [expr {$true_hz / (1 + ($omega * $step) ** 2 / 12.0)}]
set times {}
set values {}
for {set n 0} {$n < 2000} {incr n} {
    set t [expr {$n * $step}]
    lappend times $t
    lappend values [expr {sin(2 * $loop_fit_test::pi * $read_hz * $t + 0.3)}]
}
set measured [loop_fit::window_frequency $times $values 0.2e-9 3.8e-9]
check_near "6.4 GHz recovered within 20 kHz" [expr {$measured / 1e9}] 6.4 2e-5
check "correction raises the reading by 0.054%" {abs($measured / $read_hz - 1 - 5.39e-4) < 2e-5}
check_error "a window without crossings fails" {loop_fit::window_frequency $times $values 0 10e-12}

puts "  cubic fit"
set xs {0.35 0.43 0.52 0.6 0.68 0.77 0.85}
set ys {}
foreach x $xs {
    lappend ys [expr {6.2e9 + 2.9e8 * $x - 4e7 * $x ** 2 + 3e7 * $x ** 3}]
}
set fitted [loop_fit::polyfit $xs $ys 3]
check_near "constant term" [expr {[lindex $fitted 0] / 1e9}] 6.2 1e-6
check_near "linear term" [expr {[lindex $fitted 1] / 1e8}] 2.9 1e-5
check_near "quadratic term" [expr {[lindex $fitted 2] / 1e7}] -4.0 1e-4
check_near "cubic term" [expr {[lindex $fitted 3] / 1e7}] 3.0 1e-4
check_near "slope at 0.6 V in MHz/V" [expr {[loop_fit::polyval [loop_fit::polyder $fitted] 0.6] / 1e6}] \
    [expr {290 - 80 * 0.6 + 90 * 0.36}] 1e-3
check_error "too few points" {loop_fit::polyfit {0.4 0.5 0.6} {1 2 3} 3}
check_error "unequal lists" {loop_fit::polyfit {0.4 0.5 0.6 0.7} {1 2 3} 1}

puts "  crossing of 6.4 GHz"
set line {6.3e9 3e8}
check_near "rising line crosses at 0.3333 V" [loop_fit::curve_crossing $line 6.4e9 0.0 1.0] 0.33333 1e-5
check "falling line crosses at 0.6667 V" {abs([loop_fit::curve_crossing {6.6e9 -3e8} 6.4e9 0 1] - 0.66667) < 1e-5}
check "a curve that misses gives nothing" {[loop_fit::curve_crossing $line 6.0e9 0.35 0.85] eq ""}

puts "  preset band"
check "band 9 at 0.71 V beats band 8 at 0.48 V" {[loop_fit::pick_band {8 0.48 9 0.71} 0.6] == 9}
check "same in the other order" {[loop_fit::pick_band {9 0.71 8 0.48} 0.6] == 9}
check "band 8 at 0.52 V beats band 9 at 0.71 V" {[loop_fit::pick_band {8 0.52 9 0.71} 0.6] == 8}
check "same in the other order" {[loop_fit::pick_band {9 0.71 8 0.52} 0.6] == 8}
check "a band that misses is skipped" {[loop_fit::pick_band {7 {} 8 0.52} 0.6] == 8}
check_error "no band reaches the target" {loop_fit::pick_band {7 {} 8 {}} 0.6}

puts "  band walk"
check "bracketed bands stop the walk" {[loop_fit::next_band {8 0.48 9 0.71} {8 6.43e9 9 6.36e9} 6.4e9 0.6] eq ""}
check "all below the middle walks up" {[loop_fit::next_band {8 0.40 9 0.52} {8 6.45e9 9 6.42e9} 6.4e9 0.6] == 10}
check "all above the middle walks down" {[loop_fit::next_band {8 0.66 9 0.80} {8 6.38e9 9 6.33e9} 6.4e9 0.6] == 7}
check "a too slow band with no crossing counts as above" \
    {[loop_fit::next_band {9 0.45 10 {}} {9 6.42e9 10 6.30e9} 6.4e9 0.6] eq ""}

puts "  capacitance from a step"
set times {}
set charges {}
set c_true 0.105e-12
set dv 0.05
for {set n 0} {$n < 4000} {incr n} {
    set t [expr {$n * 2e-12}]
    set q [expr {2e-6 * $t + 1.5e-15 * sin(2 * $loop_fit_test::pi * 12.8e9 * $t)}]
    if {$t >= 4e-9} {
        set q [expr {$q + $c_true * $dv + 5e-6 * ($t - 4e-9)}]
    }
    lappend times $t
    lappend charges $q
}
set c [loop_fit::step_capacitance $times $charges 4e-9 $dv 0.3e-9 2.5e-9]
check_near "0.105 pF under leakage, a slow branch and ripple" [expr {$c * 1e12}] 0.105 0.002
set c [loop_fit::step_capacitance $times $charges 4e-9 [expr {-$dv}] 0.3e-9 2.5e-9]
check "a falling step gives the opposite sign" {$c < 0}
check_error "no points around the step" {loop_fit::step_capacitance $times $charges 20e-9 $dv 0.3e-9 2e-9}
check_error "a step of no height" {loop_fit::step_capacitance $times $charges 4e-9 0 0.3e-9 2e-9}
set charges [loop_fit::integrate {0 1 2 3} {2 2 4 4}]
check "trapezoid integral" {$charges eq {0.0 2.0 5.0 9.0}}

puts "  chain and release edges"
set stages [list {10.5 15.5} {10.3 15.3} {10.25 12.75 15.25} {15.1 15.2 15.3}]
check_near "delay walked back through three stages" [loop_fit::chain_delay $stages 15.5] 0.3 1e-12
check_error "no clock edge before the output" {loop_fit::chain_delay [list {1.0} {2.0}] 1.0}
set figures [loop_fit::release_figures 10.0 {9.0 14.9 19.9} {5.0 10.0 15.0 20.0}]
check_near "release delay to the first fb edge after reset" [dict get $figures release_delay] 4.9 1e-9
check_near "fb early gives a negative error" [dict get $figures release_error] -0.1 1e-9
set figures [loop_fit::release_figures 10.0 {9.0 15.2 20.2} {20.0 5.0 15.0 10.0}]
check_near "fb late gives a positive error" [dict get $figures release_error] 0.2 1e-9

puts "  reference with a phase step"
set text [loop_fit::reference_pwl 0.5e-9 5e-9 100e-12 2.4e-9 1.2 30e-9 2 150e-12]
set starts [lmap {a b c d} [lmap {t v} [lrange $text 2 end] {set t}] {set a}]
check_near "edge 2 on time" [expr {[lindex $starts 2] * 1e9}] 10.5 1e-9
check_near "edge 3 moved 150 ps late" [expr {[lindex $starts 3] * 1e9}] 15.65 1e-9
check_near "edge 5 keeps the step" [expr {([lindex $starts 5] - [lindex $starts 4]) * 1e9}] 5.0 1e-9
set text [loop_fit::reference_pwl 0.5e-9 5e-9 100e-12 2.4e-9 1.2 30e-9 2 -80e-12]
set starts [lmap {a b c d} [lmap {t v} [lrange $text 2 end] {set t}] {set a}]
check_near "a negative step moves edge 3 early" [expr {[lindex $starts 3] * 1e9}] 15.42 1e-9
check_error "a high time longer than the period fails" {loop_fit::reference_pwl 0 5e-9 100e-12 5e-9 1.2 30e-9 2 0}
check_error "a reference that stops at release fails" {loop_fit::reference_pwl 0 5e-9 100e-12 2.4e-9 1.2 12e-9 2 0}
set text [loop_fit::reference_pwl 0.5e-9 5e-9 100e-12 2.4e-9 1.2 40e-9 4 0 1e-9 15.5e-9]
set starts [lmap {a b c d} [lmap {t v} [lrange $text 2 end] {set t}] {set a}]
set highs [lmap {a b c d} [lmap {t v} [lrange $text 2 end] {set t}] {expr {$c - $b}}]
check "fast reference: fifteen 1 GHz edges and five at 200 MHz" {[llength $starts] == 20}
check_near "fast reference: 1 ns apart" [expr {([lindex $starts 1] - [lindex $starts 0]) * 1e9}] 1.0 1e-9
check_near "fast reference: edge 14 at 14.5 ns" [expr {[lindex $starts 14] * 1e9}] 14.5 1e-9
check_near "fast reference: 0.4 ns high at 1 GHz" [expr {[lindex $highs 3] * 1e9}] 0.4 1e-9
check_near "fast reference: own edges from 15.5 ns" [expr {[lindex $starts 15] * 1e9}] 15.5 1e-9
check_near "fast reference: own period after" [expr {([lindex $starts 16] - [lindex $starts 15]) * 1e9}] 5.0 1e-9
check_near "fast reference: 2.4 ns high at 200 MHz" [expr {[lindex $highs 16] * 1e9}] 2.4 1e-9
set text [loop_fit::reference_pwl 0.5e-9 5e-9 100e-12 2.4e-9 1.2 40e-9 4 150e-12 1e-9 15.5e-9]
set starts [lmap {a b c d} [lmap {t v} [lrange $text 2 end] {set t}] {set a}]
check_near "fast reference: the step still follows the releasing edge" [expr {[lindex $starts 17] * 1e9}] 25.65 1e-9
check_error "a fast reference off the grid fails" {loop_fit::reference_pwl 0.5e-9 5e-9 100e-12 2.4e-9 1.2 40e-9 4 0 1e-9 14e-9}
check_error "a fast reference past release fails" {loop_fit::reference_pwl 0.5e-9 5e-9 100e-12 2.4e-9 1.2 40e-9 2 0 1e-9 15.5e-9}
check_error "a fast period too short for its edges fails" {loop_fit::reference_pwl 0.5e-9 5e-9 100e-12 2.4e-9 1.2 40e-9 4 0 0.3e-9 15.5e-9}
check "edge index of a time" {[loop_fit::edge_index 0.5e-9 5e-9 15.6e-9] == 3}
check_error "a time before the first edge" {loop_fit::edge_index 0.5e-9 5e-9 0.1e-9}

puts "  start phase of the behavioural state"
set pi $loop_fit_test::pi
set phase [loop_fit::start_phase 6.4e9 32 5.318e-9 0.681e-9]
set lead [expr {fmod(1.5 * $pi - $phase + 4 * $pi, 2 * $pi) / (2 * $pi) * 5e-9}]
check_near "first state crossing 4637 ps after release" [expr {$lead * 1e12}] 4637.0 0.01
check_near "start phase of 5.1685 rad" $phase 5.16855 1e-4
set phase [loop_fit::start_phase 6.4e9 32 3.0e-9 0.5e-9]
check_near "a 2.5 ns lead turns the start back by half a turn" \
    [expr {fmod(1.5 * $pi - $phase + 4 * $pi, 2 * $pi) / (2 * $pi)}] 0.5 1e-9
set phase [loop_fit::start_phase 6.4e9 32 5.496e-9 0.387e-9]
check_near "a lead longer than one period wraps to 0.0218 of a turn" \
    [expr {fmod(1.5 * $pi - $phase + 4 * $pi, 2 * $pi) / (2 * $pi)}] 0.0218 1e-9
check_error "release delay shorter than the chain delay" {loop_fit::start_phase 6.4e9 32 0.681e-9 5.318e-9}
check_error "release delay under half a period" {loop_fit::start_phase 6.4e9 32 2.4e-9 0.3e-9}
check_error "a frequency that isn't a number" {loop_fit::start_phase fast 32 5.318e-9 0.681e-9}

puts "  spread of the locked phase error"
check_near "spread of the last three" [loop_fit::spread {-90e-12 -20e-12 -22e-12 -21.5e-12} 3] 2e-12 1e-18
check_near "spread with the extremes swapped" [loop_fit::spread {-90e-12 -22e-12 -20e-12 -21.5e-12} 3] 2e-12 1e-18
check_near "a large early error is left out" [loop_fit::spread {50e-12 -21e-12 -21e-12} 2] 0.0 1e-18
check_error "fewer values than cycles" {loop_fit::spread {1 2} 3}
check_error "a word among the values" {loop_fit::spread {1 x 3} 3}

puts "  stimulus"
set lines [lrange [split [string trim [loop_fit::stimulus 23 9]] "\n"] 1 end]
check "four reset rows, three writes and a release of write" {[llength $lines] == 8}
check "rst_n starts high and falls at 0.5 ns" \
    {[lindex $lines 0 2] eq "1s" && [lindex $lines 1 0] == 0.5e-9 && [lindex $lines 1 2] eq "0s"}
check "tail write to address 5 with 23" {[lrange [lindex $lines 4] 1 end] eq {0s 1s 0s 1s 0s 1s 0s 0s 0s 1s 0s 1s 1s 1s 1s}}
check "writes start at 25 ns and hold 11 ns each" \
    {[lindex $lines 4 0] == 25e-9 && [lindex $lines 5 0] == 36e-9 && [lindex $lines 7 0] == 58e-9}
check "band write to address 1 with 9" {[lrange [lindex $lines 5] 3 end] eq {0s 0s 0s 1s 0s 0s 0s 0s 1s 0s 0s 1s 1s}}
check "control write of 0b101" {[lrange [lindex $lines 6] 3 end] eq {0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 0s 1s 1s}}
check "write released with the data held" {[lrange [lindex $lines 7] 3 end] eq {0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 0s 1s 0s}}
set lines [lrange [split [string trim [loop_fit::stimulus 23 9 0.2]] "\n"] 1 end]
check "scaled: the reset pulse keeps its times" {[lindex $lines 1 0] == 0.5e-9 && [lindex $lines 2 0] == 1e-9}
check "scaled: rst_n rises at 1.6 ns" {abs([lindex $lines 3 0] - 1.6e-9) < 1e-15}
check "scaled: writes start at 5.8 ns and hold 2.2 ns each" \
    {abs([lindex $lines 4 0] - 5.8e-9) < 1e-15 && abs([lindex $lines 5 0] - 8e-9) < 1e-15 && abs([lindex $lines 7 0] - 12.4e-9) < 1e-15}
check "scaled: the same control write" {[lrange [lindex $lines 6] 3 end] eq {0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 0s 1s 1s}}
set lines [lrange [split [string trim [loop_fit::stimulus 23 9 0.2 1e-9 0.5e-9]] "\n"] 1 end]
set times [lmap line $lines {lindex $line 0}]
check "on a 1 ns grid from 0.5 ns: rst_n at 1.5 ns, writes at 5.5, 7.5, 10.5 and 12.5 ns" \
    {[lmap t [lrange $times 3 end] {expr {round($t * 1e10)}}] eq {15 55 75 105 125}}
check "on the grid: the reset pulse keeps its times" {[lindex $times 1] == 0.5e-9 && [lindex $times 2] == 1e-9}
check_error "a scale of zero" {loop_fit::stimulus 23 9 0}
check_error "a scale above one" {loop_fit::stimulus 23 9 2}
check_error "tail code out of range" {loop_fit::stimulus 64 9}
check_error "band code not a number" {loop_fit::stimulus 24 nine}

puts "  tables"
set path [loop_fit_test::temporary "0 1\n1e-9 2\n"]
check "two rows read" {[llength [loop_fit::read_table $path 2]] == 2}
set path [loop_fit_test::temporary "0 1\n1e-9 x\n"]
check_error "a word in place of a number" {loop_fit::read_table $path 2}
set path [loop_fit_test::temporary "0 1 2\n"]
check_error "a row of the wrong width" {loop_fit::read_table $path 2}
check_error "a missing file" {loop_fit::read_table /nonexistent/loop_fit_case.txt 2}

puts "  parts of the top level"
set path [loop_fit_test::temporary [join {
    "* top"
    ".subckt top vdd vss ref_in out"
    "xbuf vdd vss ref_in ref buffer"
    "xdiv1 vdd vss ref vss half halfb div2"
    "xdiv2 vdd vss fast"
    "+ vss quarter quarterb div2"
    "cw_ref ref vss 10f"
    "cw_out out vss 10f"
    ".ends top"
} "\n"]]
set part [loop_fit::part_netlist $path top part {buffer {div2 2 ref}} {vdd vss ref_in half}]
check "the buffer stays" {[string match "*xbuf vdd vss ref_in ref buffer*" $part]}
check "the divider on ref stays" {[string match "*xdiv1 *" $part]}
check "the divider on fast goes" {![string match "*xdiv2 *" $part]}
check "wiring on a kept net stays" {[string match "*cw_ref*" $part] && ![string match "*cw_out*" $part]}
check "ports in order" {[string match ".subckt part vdd vss ref_in half\n*" $part]}
set part [loop_fit::part_netlist $path top part {{div2 2 fast}} {vdd quarter}]
check "a continued line is joined" {[string match "*xdiv2 vdd vss fast vss quarter quarterb div2*" $part]}
check_error "a port that reaches nothing" {loop_fit::part_netlist $path top part {buffer} {vdd out}}
check_error "a cell that isn't there" {loop_fit::part_netlist $path top part {pfd} {vdd}}
check_error "a top cell that isn't there" {loop_fit::part_netlist $path other part {buffer} {vdd}}

file delete -force $loop_fit_test::scratch
