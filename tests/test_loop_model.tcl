# Model against transistor cycles tests

set loop_model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $loop_model_root scripts loop_fit.tcl]
source [file join $loop_model_root scripts loop_model.tcl]

namespace eval model_test {
    variable scratch [file join $::loop_model_root build tests loop_model]
    variable transistor_ps {-62.2 -57.2 -48.8 -40.1 -31.0 -22.4 -14.9 -8.0 -1.9 4.1 12.5}
}
file mkdir $model_test::scratch

proc model_test::seconds {values} {
    return [lmap value $values {expr {$value * 1e-12}}]
}

# Model errors: the transistors' with a difference added at some pairs
proc model_test::moved {base args} {
    foreach {index difference} $args {
        lset base $index [expr {[lindex $base $index] + $difference}]
    }
    return [seconds $base]
}

proc model_test::share {transistor model args} {
    return [dict get [loop_model::agreement [seconds $transistor] $model {*}$args] error_pct]
}

set transistor $model_test::transistor_ps

puts "  known answers"
check_near "equal runs agree exactly" [model_test::share $transistor [model_test::seconds $transistor]] 0.0 1e-9
check_near "6.22 ps off at one cycle of a -62.2 ps step is 10%" \
    [model_test::share $transistor [model_test::moved $transistor 4 6.22]] 10.0 1e-6
check_near "twice the difference is twice the share" \
    [model_test::share $transistor [model_test::moved $transistor 4 12.44]] 20.0 1e-6
check_near "a difference below the transistors' counts the same" \
    [model_test::share $transistor [model_test::moved $transistor 4 -6.22]] 10.0 1e-6
set result [loop_model::agreement [model_test::seconds $transistor] [model_test::moved $transistor 9 -3.11]]
check "the worst pair is the one moved" {[dict get $result worst_pair] == 9}
check_near "the worst difference in ps" [expr {[dict get $result worst_s] * 1e12}] 3.11 1e-9
check_near "the step is the first pair" [expr {[dict get $result step_s] * 1e12}] -62.2 1e-9

puts "  a late first pair"
set late {94.4 88.5 80.1 70.2 61.0 52.3 44.8 37.9 31.2 26.0 21.6}
check_near "9.44 ps off a +94.4 ps step is 10%" [model_test::share $late [model_test::moved $late 6 9.44]] 10.0 1e-6
check_near "the same miss of the mirrored run is 10%" \
    [model_test::share [lmap value $late {expr {-$value}}] [model_test::moved [lmap value $late {expr {-$value}}] 6 -9.44]] 10.0 1e-6

puts "  swapped sign"
set swapped [list [lindex $transistor 0]]
foreach value [lrange $transistor 1 end] {
    lappend swapped [expr {-$value}]
}
check_near "a model that corrects the wrong way is 2 x 57.2 / 62.2 off" \
    [model_test::share $transistor [model_test::seconds $swapped]] [expr {100 * 2 * 57.2 / 62.2}] 1e-6
check_error "a model whose first pair has the other sign" \
    {model_test::share $transistor [model_test::seconds [lmap value $transistor {expr {-$value}}]]}

puts "  unequal differences in both orders"
set forward [loop_model::agreement [model_test::seconds $transistor] [model_test::moved $transistor 2 3.0 7 -5.0]]
set backward [loop_model::agreement [model_test::seconds $transistor] [model_test::moved $transistor 2 -5.0 7 3.0]]
check_near "small then large: the large one" [expr {[dict get $forward worst_s] * 1e12}] 5.0 1e-9
check "small then large: at the later pair" {[dict get $forward worst_pair] == 7}
check_near "large then small: the large one" [expr {[dict get $backward worst_s] * 1e12}] 5.0 1e-9
check "large then small: at the earlier pair" {[dict get $backward worst_pair] == 2}

puts "  lists and inputs that must fail"
check_error "one model pair fewer" {model_test::share $transistor [lrange [model_test::seconds $transistor] 0 end-1]}
check_error "one transistor pair fewer" {model_test::share [lrange $transistor 0 end-1] [model_test::seconds $transistor]}
check_error "nine cycles after the first pair" {model_test::share [lrange $transistor 0 9] [model_test::seconds [lrange $transistor 0 9]]}
check_error "no pairs at all" {loop_model::agreement {} {}}
check_error "a garbled model error" {loop_model::agreement [model_test::seconds $transistor] [lreplace [model_test::seconds $transistor] 3 3 -4.0e-1x]}
check_error "a missing transistor error" {loop_model::agreement [lreplace [model_test::seconds $transistor] 5 5 {}] [model_test::seconds $transistor]}
check_error "a model first pair 1.5 ps off" {model_test::share $transistor [model_test::moved $transistor 0 1.5]}
set small [lmap value $transistor {expr {$value * 0.35}}]
check_error "a 21.8 ps step is below the 25 ps floor" {model_test::share $small [model_test::seconds $small]}
set just [lmap value $transistor {expr {$value * 0.41}}]
check_near "a 25.5 ps step is judged" [model_test::share $just [model_test::seconds $just]] 0.0 1e-9

puts "  start state file"
set good "# start\nrelease_s 4.0752e-08\nwindow_start_s 3.8752e-08\nf_before_hz 6406730000\n"
append good "vctrl_start_v 0.5912\nzero_start_v 0.5668\n"
set index 0
foreach value $transistor {
    append good [format "pair %2d %.6e\n" $index [expr {$value * 1e-12}]]
    incr index
}
set start [loop_model::read_start [case_file $model_test::scratch $good]]
check_near "release" [dict get $start release_s] 4.0752e-08 1e-18
check_near "frequency before release" [dict get $start f_before_hz] 6.40673e9 1
check_near "zero node" [dict get $start zero_start_v] 0.5668 1e-9
check "eleven pairs" {[llength [dict get $start errors]] == 11}
check_near "last pair (ps)" [expr {[lindex [dict get $start errors] end] * 1e12}] 12.5 1e-6
check_error "a missing file" {loop_model::read_start /nonexistent/cycles_start.txt}
check_error "a garbled number" {loop_model::read_start [case_file $model_test::scratch [string map {0.5912 0.59l2} $good]]}
check_error "no zero node" {loop_model::read_start [case_file $model_test::scratch [regsub {zero_start_v[^\n]*\n} $good ""]]}
check_error "no pairs" {loop_model::read_start [case_file $model_test::scratch [regsub -all {pair[^\n]*\n} $good ""]]}
check_error "pairs out of order" {loop_model::read_start [case_file $model_test::scratch [string map {"pair  3" "pair  4"} $good]]}
check_error "a name given twice" {loop_model::read_start [case_file $model_test::scratch "${good}release_s 4e-8\n"]}
check_error "an unknown line" {loop_model::read_start [case_file $model_test::scratch "${good}vctrl 0.6\n"]}
check_error "an empty file" {loop_model::read_start [case_file $model_test::scratch ""]}

puts "  filter relaxation and the anchored curve"
set filter [dict create r 8e3 c1 19e-12 c2 0.57e-12]
set tau [expr {8e3 * 19e-12 * 0.57e-12 / (19.57e-12)}]
set final [expr {(19e-12 * 0.56 + 0.57e-12 * 0.60) / 19.57e-12}]
check_near "vctrl at time zero" [loop_model::relaxed $filter 0.60 0.56 0.0] 0.60 1e-12
check_near "vctrl after one time constant (mV)" [expr {1e3 * [loop_model::relaxed $filter 0.60 0.56 $tau]}] \
    [expr {1e3 * ($final + (0.60 - $final) * exp(-1))}] 1e-9
check_near "vctrl settles where the charge shares (mV)" [expr {1e3 * [loop_model::relaxed $filter 0.60 0.56 1e-6]}] [expr {1e3 * $final}] 1e-9
check_near "cycles of a flat curve" [loop_model::cycles {6.4e9 0 0 0} 0.3 0.9 $filter 0.6 0.56 0.0 2e-9] 12.8 1e-9
check_near "cycles of a line at a still vctrl" [loop_model::cycles {6.2e9 0.3e9 0 0} 0.3 0.9 $filter 0.6 0.6 0.0 2e-9] \
    [expr {(6.2e9 + 0.18e9) * 2e-9}] 1e-6
set curve [loop_model::anchored {6.2e9 0.3e9 0 0} 0.3 0.9 $filter 0.6 0.6 2e-9 6.40673e9]
check_near "anchored at a still vctrl, the curve meets the frequency there (MHz)" \
    [expr {[loop_model::curve $curve 0.3 0.9 0.6] / 1e6}] 6406.73 1e-6
check_near "anchored keeps the gain" [lindex $curve 1] 0.3e9 1e-3
set curve [loop_model::anchored {6.2e9 0.3e9 0 0} 0.3 0.9 $filter 0.6 0.56 2e-9 6.40673e9]
check_near "anchored on a relaxing vctrl, the mean over the window is the frequency (MHz)" \
    [expr {[loop_model::cycles $curve 0.3 0.9 $filter 0.6 0.56 0.0 2e-9] / 2e-9 / 1e6}] 6406.73 1e-6
check "relaxing down, the anchored frequency at time zero is above the mean" \
    {[loop_model::curve $curve 0.3 0.9 0.6] > 6.40673e9}

puts "  start phase"
set pi [expr {acos(-1)}]
set phase [loop_model::start_phase {6.4e9 0 0 0} 0.3 0.9 $filter 0.6 0.56 6.9378e-9 32 0.0]
set expected [expr {1.5 * $pi - 2 * $pi * 200e6 * 6.9378e-9}]
set expected [expr {$expected - 2 * $pi * floor($expected / (2 * $pi))}]
check_near "a flat curve turns back by the time to the first edge" $phase $expected 1e-9
set delayed [loop_model::start_phase {6.4e9 0 0 0} 0.3 0.9 $filter 0.6 0.56 6.9378e-9 32 0.5e-9]
set difference [expr {$delayed - $phase}]
set difference [expr {$difference - 2 * $pi * floor($difference / (2 * $pi))}]
check_near "a chain delay moves the state ahead by its turn" $difference [expr {2 * $pi * 200e6 * 0.5e-9}] 1e-9

puts "  drift against the curve"

# Tank of a drifting oscillator on a 2 ps grid, with vctrl as given
# The frequency is the curve's at vctrl plus a drift that falls by rate Hz a second from start
# on. The tank's phase is integrated step by step, so its period follows both.
proc model_test::drift_run {curve vctrl_of rate start stop} {
    set times {}
    set tank {}
    set vctrl {}
    set phase 0.0
    set pi [expr {acos(-1)}]
    for {set n 0} {$n * 2e-12 <= $stop} {incr n} {
        set t [expr {$n * 2e-12}]
        set v [expr $vctrl_of]
        set frequency [expr {[loop_model::curve $curve 0.3 0.9 $v] - ($t > $start ? $rate * ($t - $start) : 0.0)}]
        lappend times $t
        lappend tank [expr {sin($phase)}]
        lappend vctrl $v
        set phase [expr {$phase + 2 * $pi * $frequency * 2e-12}]
    }
    return [list $times $tank $vctrl]
}

set curve {6.2e9 0.3e9 0 0}
lassign [model_test::drift_run $curve {0.6} 1e14 4e-9 14e-9] times tank vctrl
set drift [loop_model::drift $times $tank $vctrl $curve 0.3 0.9 2e-9 4e-9 2.5e-9]
check_near "no drift over the window (MHz)" [expr {[loop_model::drift_at $drift 1.25e-9] / 1e6}] 0.0 0.02
check_near "a bin centred 6.75 ns after the drift starts is 0.675 MHz down" \
    [expr {[lindex $drift 7] / 1e6}] -0.675 0.02
check_near "its time from the window's start (ns)" [expr {[lindex $drift 6] * 1e9}] 8.75 1e-9
check "the drift falls from bin to bin" {[lindex $drift 5] > [lindex $drift 7] && [lindex $drift 7] > [lindex $drift 9]}
lassign [model_test::drift_run $curve {0.6} -1e14 4e-9 14e-9] times tank vctrl
set rising [loop_model::drift $times $tank $vctrl $curve 0.3 0.9 2e-9 4e-9 2.5e-9]
check_near "a rising drift has the other sign (MHz)" [expr {[lindex $rising 7] / 1e6}] 0.675 0.02

# A vctrl ramp moves the frequency along the curve, which the drift leaves out
lassign [model_test::drift_run $curve {0.55 + 2e6 * $t} 1e14 4e-9 14e-9] times tank vctrl
set ramped [loop_model::drift $times $tank $vctrl $curve 0.3 0.9 2e-9 4e-9 2.5e-9]
check_near "a vctrl ramp of 2 mV a ns under the same drift (MHz)" [expr {[lindex $ramped 7] / 1e6}] -0.675 0.02
check_near "a curve of twice the gain reads 0.6 MHz a ns of the ramp as drift, 7.75 ns past the window's middle (MHz)" \
    [expr {[lindex [loop_model::drift $times $tank $vctrl {6.2e9 0.6e9 0 0} 0.3 0.9 2e-9 4e-9 2.5e-9] 7] / 1e6}] \
    [expr {-0.675 - 0.6 * 7.75}] 0.05

puts "  drift inputs that must fail"
check_error "a window before the run" {loop_model::drift $times $tank $vctrl $curve 0.3 0.9 -1e-9 1e-9 2.5e-9}
check_error "a window past the run" {loop_model::drift $times $tank $vctrl $curve 0.3 0.9 13e-9 15e-9 2.5e-9}
check_error "a window that ends before it starts" {loop_model::drift $times $tank $vctrl $curve 0.3 0.9 4e-9 2e-9 2.5e-9}
check_error "one vctrl point fewer" {loop_model::drift $times $tank [lrange $vctrl 1 end] $curve 0.3 0.9 2e-9 4e-9 2.5e-9}
check_error "a garbled tank value" {loop_model::drift $times [lreplace $tank 100 100 0.3x] $vctrl $curve 0.3 0.9 2e-9 4e-9 2.5e-9}
check_error "a time that steps back" {loop_model::drift [lreplace $times 200 200 1e-12] $tank $vctrl $curve 0.3 0.9 2e-9 4e-9 2.5e-9}
check_error "a tank that never turns" {loop_model::drift $times [lrepeat [llength $tank] 0.1] $vctrl $curve 0.3 0.9 2e-9 4e-9 2.5e-9}

puts "  drift points, value and integral"
set pairs {1e-9 0.0 3e-9 -2e6 5e-9 -4e6}
check_near "held at the first point before it" [loop_model::drift_at $pairs 0.2e-9] 0.0 1e-9
check_near "on the line between points (MHz)" [expr {[loop_model::drift_at $pairs 4e-9] / 1e6}] -3.0 1e-9
check_near "held at the last point after it (MHz)" [expr {[loop_model::drift_at $pairs 9e-9] / 1e6}] -4.0 1e-9
check_near "no drift, no value" [loop_model::drift_at {} 4e-9] 0.0 0.0
check_near "integral from 0 to 5 ns (cycles)" [loop_model::drift_cycles $pairs 0.0 5e-9] -0.008 1e-12
check_near "integral from 4 to 7 ns (cycles)" [loop_model::drift_cycles $pairs 4e-9 7e-9] -0.0115 1e-12
check_near "a drift adds its turns to the curve's" \
    [expr {[loop_model::cycles {6.4e9 0 0 0} 0.3 0.9 $filter 0.6 0.56 0.0 5e-9 400 $pairs] - 32.0}] -0.008 1e-9
set curve [loop_model::anchored {6.4e9 0 0 0} 0.3 0.9 $filter 0.6 0.56 2e-9 6.4e9 $pairs]
check_near "anchored with a drift, the mean over the window is still the frequency (MHz)" \
    [expr {[loop_model::cycles $curve 0.3 0.9 $filter 0.6 0.56 0.0 2e-9 400 $pairs] / 2e-9 / 1e6}] 6400.0 1e-6
set plain [loop_model::start_phase {6.4e9 0 0 0} 0.3 0.9 $filter 0.6 0.56 5e-9 32 0.0]
set drifting [loop_model::start_phase {6.4e9 0 0 0} 0.3 0.9 $filter 0.6 0.56 5e-9 32 0.0 $pairs]
set difference [expr {$drifting - $plain}]
set difference [expr {$difference - 2 * $pi * round($difference / (2 * $pi))}]
check_near "a slower start turns the start phase ahead by its lost turns" $difference [expr {2 * $pi * 0.008 / 32}] 1e-9
set text [loop_model::drift_pwl $pairs]
check "the PWL is in MHz and held from time zero" {$text eq "0 0.000000 1.000000e-09 0.000000 3.000000e-09 -2.000000 5.000000e-09 -4.000000"}
check_error "a PWL of one point" {loop_model::drift_pwl {1e-9 0.0}}
check_error "a PWL with a value missing" {loop_model::drift_pwl {1e-9 0.0 3e-9}}
check_error "a PWL out of order" {loop_model::drift_pwl {3e-9 0.0 1e-9 -2e6}}
check_error "a garbled PWL value" {loop_model::drift_pwl {1e-9 0.0 3e-9 -2e6x}}

puts "  reference and pairs"
set text [loop_model::reference_text {7e-9 12e-9} 5e-9]
check "the reference rises and falls at each edge" {[string match "*7.000000e-09 1s\n9.500000e-09 0s\n1.200000e-08 1s\n1.450000e-08 0s\n" $text]}
check_error "edges out of order" {loop_model::reference_text {7e-9 6e-9} 5e-9}
check_error "an edge at time zero" {loop_model::reference_text {0 5e-9} 5e-9}
set errors [loop_model::pair_errors {2e-9 7e-9 12e-9 17e-9} {6.94e-9 12.05e-9 16.9e-9} 2e-9]
check "pairs after the release in order" {[llength $errors] == 3}
check_near "first pair (ps)" [expr {[lindex $errors 0] * 1e12}] -60.0 1e-6
check_near "second pair (ps)" [expr {[lindex $errors 1] * 1e12}] 50.0 1e-6

puts "  model run table"
# A state turning at 200.2 MHz, ref edges every 5 ns from 7 ns and fb 40 ps late
# The reference's view ramps up over 20 ps from each edge, so it crosses 1% of the supply 0.2 ps
# after it, and fb crosses half the supply at its edge.
proc model_test::write_run {path args} {
    set options [dict merge {drop "" fb_late 40e-12 repeat 0 fall 0} $args]
    set names {time v(ref_view) v(fb) v(vctrl) v(zero) v(vco_i) v(vco_q)}
    set names [lsearch -all -inline -not -exact $names [dict get $options drop]]
    set text "[join $names " "]\n"
    set pi [expr {acos(-1)}]
    set last ""
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$n * 10e-12}]
        set ref 0.0
        set fb 0.0
        foreach edge {7e-9 12e-9 17e-9} {
            set ref [expr {max($ref, min(max(($t - $edge) / 20e-12, 0.0), 1.0) * 1.2 * ($t < $edge + 2.5e-9))}]
            set late [expr {$edge + [dict get $options fb_late]}]
            set fb [expr {max($fb, min(max(($t - $late) / 40e-12 + 0.5, 0.0), 1.0) * 1.2 * ($t < $late + 2.5e-9))}]
        }
        set angle [expr {0.3 + 2 * $pi * 200.2e6 * $t}]
        set values [dict create time $t v(ref_view) $ref v(fb) $fb v(vctrl) [expr {0.6 - 1e6 * $t}] \
            v(zero) 0.57 v(vco_i) [expr {cos($angle)}] v(vco_q) [expr {sin($angle)}]]
        set row [lmap name $names {format %.12g [dict get $values $name]}]
        append text "[join $row " "]\n"
        if {$n == 500 && [dict get $options repeat]} {
            append text "[join $row " "]\n"
        }
        if {$n == 600 && [dict get $options fall]} {
            append text "[join [lreplace $row 0 0 [format %.12g [expr {$t - 5e-12}]]] " "]\n"
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
set path [model_test::write_run [file join $model_test::scratch run.txt]]
set run [loop_model::read_run $path 1.2 2e-9 32]
check "three pairs after the release" {[llength [dict get $run errors]] == 3}
check_near "each pair 40 ps late, less the view's 0.2 ps (ps)" [expr {[lindex [dict get $run errors] 2] * 1e12}] 39.8 0.01
check_near "frequency over the window (GHz)" [expr {[dict get $run frequency] / 1e9}] [expr {32 * 0.2002}] 1e-6
check_near "vctrl at release" [dict get $run vctrl_release] 0.598 1e-9
set path [model_test::write_run [file join $model_test::scratch early.txt] fb_late -25e-12]
check_near "fb early reads negative (ps)" [expr {[lindex [dict get [loop_model::read_run $path 1.2 2e-9 32] errors] 0] * 1e12}] -25.2 0.01
set path [model_test::write_run [file join $model_test::scratch repeat.txt] repeat 1]
check "a time printed twice keeps the first row" {[llength [dict get [loop_model::read_run $path 1.2 2e-9 32] errors]] == 3}
set path [model_test::write_run [file join $model_test::scratch fall.txt] fall 1]
check_error "time that falls" {loop_model::read_run $path 1.2 2e-9 32}
set path [model_test::write_run [file join $model_test::scratch drop.txt] drop v(vco_q)]
check_error "no quadrature column" {loop_model::read_run $path 1.2 2e-9 32}
check_error "a missing run table" {loop_model::read_run /nonexistent/model_run.txt 1.2 2e-9 32}
check_error "a window past the run" {loop_model::read_run [file join $model_test::scratch run.txt] 1.2 30e-9 32}

puts "  pump charge over pairs"
# Three pairs 5 ns apart, each charge a ramp of 200 ps from the earlier edge of its pair
proc model_test::pairs_and_charge {pair_errors pair_charges} {
    set pairs {}
    set times {}
    set charges {}
    set total 0.0
    set k 0
    foreach error_s $pair_errors charge $pair_charges {
        set ref [expr {10e-9 + 5e-9 * $k}]
        set fb [expr {$ref + $error_s}]
        lappend pairs [dict create ref $ref fb $fb error $error_s]
        set begin [expr {min($ref, $fb)}]
        lappend times [expr {$begin - 1e-9}] $begin [expr {$begin + 200e-12}]
        lappend charges $total $total [expr {$total + $charge}]
        set total [expr {$total + $charge}]
        incr k
    }
    lappend times [expr {10e-9 + 5e-9 * $k + 1e-9}]
    lappend charges $total
    return [list $pairs [linsert $times 0 0.0] [linsert $charges 0 0.0]]
}
lassign [model_test::pairs_and_charge {-60e-12 20e-12 90e-12} {-30e-15 5e-15 41e-15}] pairs times charges
set read [loop_model::pair_charges $pairs $times $charges 5e-9]
check_near "first pair's charge (fC)" [expr {[lindex $read 0] * 1e15}] -30.0 1e-9
check_near "second pair's charge (fC)" [expr {[lindex $read 1] * 1e15}] 5.0 1e-9
check_near "third pair's charge (fC)" [expr {[lindex $read 2] * 1e15}] 41.0 1e-9
check_error "no pairs" {loop_model::pair_charges {} $times $charges 5e-9}
check_error "a table that ends before the last pair settles" {loop_model::pair_charges $pairs [lrange $times 0 end-1] [lrange $charges 0 end-1] 5e-9}

puts "  pump line"
set pair_errors {}
set pair_charges {}
foreach e_ps {-180 -120 -62 -40 -20 0 20 45 300} {
    lappend pair_errors [expr {$e_ps * 1e-12}]
    lappend pair_charges [expr {($e_ps < 200 ? 0.51e-3 * $e_ps * 1e-12 - 10.7e-15 : 0.0)}]
}
set line [loop_model::pump_line $pair_errors $pair_charges -200e-12 100e-12]
check_near "510 uA of charge a ps" [expr {[dict get $line slope] * 1e6}] 510.0 1e-6
check_near "-10.7 fC at zero error" [expr {[dict get $line intercept] * 1e15}] -10.7 1e-6
check "the pair outside the range is left out" {[dict get $line pairs] == 8}
set line [loop_model::pump_line $pair_errors $pair_charges -70e-12 30e-12]
check "a narrower range takes five pairs" {[dict get $line pairs] == 5}
check_near "the same line over them" [expr {[dict get $line slope] * 1e6}] 510.0 1e-6
check_error "two pairs in range" {loop_model::pump_line $pair_errors $pair_charges -70e-12 -30e-12}
check_error "a pump whose charge falls with the error" \
    {loop_model::pump_line $pair_errors [lmap value $pair_charges {expr {-$value}}] -200e-12 100e-12}
check_error "one charge fewer" {loop_model::pump_line $pair_errors [lrange $pair_charges 1 end] -200e-12 100e-12}
check_error "a garbled charge" {loop_model::pump_line $pair_errors [lreplace $pair_charges 2 2 nan] -200e-12 100e-12}

puts "  the worst pair when it is the last compared"
set result [loop_model::agreement [model_test::seconds $transistor] [model_test::moved $transistor 10 5.0]]
check "a difference at the last pair flags it" {[dict get $result last] == 1 && [dict get $result worst_pair] == 10}
set result [loop_model::agreement [model_test::seconds $transistor] [model_test::moved $transistor 10 5.0 9 -6.0]]
check "a larger one just before it does not" {[dict get $result last] == 0 && [dict get $result worst_pair] == 9}

puts "  overshoot"
set result [loop_model::overshoot [model_test::seconds $transistor]]
check_near "the tt run overshoots zero by 12.5 ps" [expr {[dict get $result overshoot_s] * 1e12}] 12.5 1e-9
check_near "20.1% of the 62.2 ps step" [dict get $result pct] [expr {100 * 12.5 / 62.2}] 1e-9
check "at its last pair, which is flagged" {[dict get $result pair] == 10 && [dict get $result last] == 1}
set result [loop_model::overshoot [model_test::seconds {94.4 40.0 -9.0 -20.0 -11.0 -3.0}]]
check_near "a late first pair overshoots below zero (ps)" [expr {[dict get $result overshoot_s] * 1e12}] 20.0 1e-9
check "at pair 3 of 5, not flagged" {[dict get $result pair] == 3 && [dict get $result last] == 0}
set result [loop_model::overshoot [model_test::seconds {150.0 60.0 30.0 12.0 16.0 18.0}] 18e-12]
check_near "about a final error of 18 ps, 6 ps past it" [expr {[dict get $result overshoot_s] * 1e12}] 6.0 1e-9
check_near "as 4.6% of the 132 ps step to it" [dict get $result pct] [expr {100 * 6.0 / 132.0}] 1e-9
set forward [loop_model::overshoot [model_test::seconds {100.0 -10.0 -20.0 -5.0}]]
set backward [loop_model::overshoot [model_test::seconds {100.0 -20.0 -10.0 -5.0}]]
check "small then large: the large one, later" {abs([dict get $forward overshoot_s] - 20e-12) < 1e-18 && [dict get $forward pair] == 2}
check "large then small: the large one, earlier" {abs([dict get $backward overshoot_s] - 20e-12) < 1e-18 && [dict get $backward pair] == 1}
set result [loop_model::overshoot [model_test::seconds {-62.2 -40.0 -20.0 -5.0}]]
check "a response that never passes zero has none" {[dict get $result overshoot_s] == 0.0 && [dict get $result pair] == -1 && [dict get $result last] == 0}
set result [loop_model::overshoot [model_test::seconds {-62.2 -40.0 5.0 -5.0}]]
check "a swapped side is not an overshoot of the other" {abs([dict get $result overshoot_s] - 5e-12) < 1e-18}
check_error "one pair" {loop_model::overshoot {-62.2e-12}}
check_error "a garbled pair" {loop_model::overshoot {-62.2e-12 1.0e-1l2}}
check_error "a first pair on the level" {loop_model::overshoot {18e-12 10e-12 20e-12} 18e-12}

puts "  settling"
set response {150.0 100.0 60.0 30.0 25.0}
for {set k 0} {$k < 60} {incr k} {
    lappend response 18.0
}
set result [loop_model::settling [model_test::seconds $response] 20e-12]
check_near "final error over the last 20 pairs (ps)" [expr {[dict get $result final_s] * 1e12}] 18.0 1e-9
check "within 20 ps from pair 3 on" {[dict get $result first_pair] == 3}
check "within 10 ps only from pair 4" {[dict get [loop_model::settling [model_test::seconds $response] 10e-12] first_pair] == 4}
set late [lreplace $response 30 30 45.0]
check "a late excursion past the window moves it to the pair after" \
    {[dict get [loop_model::settling [model_test::seconds $late] 20e-12] first_pair] == 31}
set early [lreplace $response 3 3 45.0]
check "an early one before the settled pairs moves it too" \
    {[dict get [loop_model::settling [model_test::seconds $early] 20e-12] first_pair] == 4}
set ringing {}
for {set k 0} {$k < 50} {incr k} {
    lappend ringing [expr {$k % 2 ? -30.0 : 30.0}]
}
check_error "a run that never stays within the window" {loop_model::settling [model_test::seconds $ringing] 20e-12}
check_error "39 pairs" {loop_model::settling [model_test::seconds [lrange $response 0 38]] 20e-12}
check_error "a garbled pair" {loop_model::settling [lreplace [model_test::seconds $response] 7 7 18e-l2] 20e-12}
check_error "no window" {loop_model::settling [model_test::seconds $response] 0}

puts "  frequency and state from a tank run"
set times {}
set tank {}
set vctrl {}
set zero {}
set pi [expr {acos(-1)}]
for {set n 0} {$n <= 6000} {incr n} {
    set t [expr {$n * 1e-12}]
    lappend times $t
    lappend tank [expr {0.8 * sin(2 * $pi * 6.4e9 * $t + 0.3)}]
    lappend vctrl [expr {0.6 + 0.02 * sin(4 * $pi * 6.4e9 * $t)}]
    lappend zero [expr {0.55 + 1e7 * $t}]
}
check_near "a 6.4 GHz tank over 2-4 ns (MHz)" [expr {[loop_model::window_frequency $times $tank 2e-9 4e-9] / 1e6}] 6400.0 0.05
set slower [lmap t $times {expr {0.8 * sin(2 * $pi * 6.397e9 * $t)}}]
check_near "3 MHz slower reads 3 MHz slower (MHz)" \
    [expr {([loop_model::window_frequency $times $tank 2e-9 4e-9] - [loop_model::window_frequency $times $slower 2e-9 4e-9]) / 1e6}] 3.0 0.1
set state [loop_model::start_state $times $tank $vctrl $zero 2e-9]
check_near "vctrl over the tank period, without its ripple (mV)" [expr {[dict get $state vctrl] * 1e3}] 600.0 0.2
check_near "the zero node at the time (mV)" [expr {[dict get $state zero] * 1e3}] 570.0 1e-6
check_error "a window past the run" {loop_model::window_frequency $times $tank 5e-9 7e-9}
check_error "a window that ends before it starts" {loop_model::window_frequency $times $tank 4e-9 2e-9}
check_error "a tank that never turns" {loop_model::window_frequency $times [lrepeat [llength $times] 0.1] 2e-9 4e-9}
check_error "a garbled tank value" {loop_model::window_frequency $times [lreplace $tank 9 9 0.1x] 2e-9 4e-9}
check_error "one tank point fewer" {loop_model::window_frequency $times [lrange $tank 1 end] 2e-9 4e-9}
check_error "a state before the first tank period" {loop_model::start_state $times $tank $vctrl $zero 0.05e-9}
check_error "one zero point fewer" {loop_model::start_state $times $tank $vctrl [lrange $zero 1 end] 2e-9}

puts "  the transistor run's frequency against the drift run's"
set offset [loop_model::frequency_offset 6406734724.64 6406690000.0]
check_near "45 kHz above (MHz)" [expr {[dict get $offset hz] / 1e6}] 0.0447 1e-4
check_near "as a percentage" [dict get $offset pct] [expr {100 * 44724.64 / 6406690000.0}] 1e-9
check_near "swapped, the sign turns (MHz)" [expr {[dict get [loop_model::frequency_offset 6406690000.0 6406734724.64] hz] / 1e6}] -0.0447 1e-4
check_error "a garbled frequency" {loop_model::frequency_offset 6.4e9x 6.4e9}
check_error "no drift run frequency" {loop_model::frequency_offset 6.4e9 {}}
check_error "a zero frequency" {loop_model::frequency_offset 6.4e9 0}

puts "  inputs of the comparison with the whole run"
set whole [file join $model_test::scratch whole]
foreach path {header.spice cells.spice command.log tuning.txt settle/loop.stim whole/lock/cycles.sp
              whole/lock/cycles_start.txt whole/lock/cycles_slow.txt} {
    file mkdir [file dirname [file join $whole $path]]
    set channel [open [file join $whole $path] w]
    puts $channel "* $path"
    close $channel
}
check "a whole run with every file is read" {[dict get [loop_model::whole_inputs $whole] start] eq [file join $whole whole/lock/cycles_start.txt]}
check_error "no whole run" {loop_model::whole_inputs [file join $model_test::scratch nowhere]}
file delete [file join $whole whole/lock/cycles_start.txt]
check_error "a whole run without its start file" {loop_model::whole_inputs $whole}
close [open [file join $whole whole/lock/cycles_start.txt] w]
check_error "a whole run with an empty start file" {loop_model::whole_inputs $whole}
set status [catch {exec tclsh [file join $loop_model_root benches loop.tcl] --whole-model [file join $model_test::scratch nowhere]} message]
check "the make target fails without make loop's run" {$status == 1 && [string match "*run make loop first*" $message]}

set log [case_file $model_test::scratch "loop: band 8\npreset_band = 8\nchain_delay_ps = 487.1\nkvco = 3x\n"]
set figures [loop_model::log_figures $log {preset_band chain_delay_ps}]
check_near "a figure from a log" [dict get $figures chain_delay_ps] 487.1 1e-9
check_error "a figure the log lacks" {loop_model::log_figures $log {preset_band lock_time_ns}}
check_error "a garbled figure" {loop_model::log_figures $log {kvco}}
check_error "a figure given twice" {loop_model::log_figures [case_file $model_test::scratch "a = 1\na = 2\n"] {a}}
check_error "no log" {loop_model::log_figures /nonexistent/command.log {a}}

file delete -force $model_test::scratch
