# Model bench fit tests

source [file join [file dirname [file normalize [info script]]] .. scripts model_fit.tcl]

namespace eval model_fit_test {
    variable pi [expr {acos(-1)}]
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests model_fit]
}
file mkdir $model_fit_test::scratch

proc model_fit_test::temporary {text} {
    variable scratch
    return [case_file $scratch $text]
}

# Band run record: tank and the current into the vctrl source over a ramp
# The frequency is f0 + gain (v - 0.6), the amplitude 0.8 + 0.2 (v - 0.6), and the varactor
# holds capacitance on vctrl, with a ripple at twice the tank frequency on the current.
proc model_fit_test::band_record {ramp f0 gain capacitance {sign 1} {step 1e-12}} {
    variable pi
    set stop [dict get $ramp stop]
    set slope [expr {([dict get $ramp high] - [dict get $ramp low]) / ([dict get $ramp stop] - [dict get $ramp start])}]
    set phase 0.0
    set text ""
    set count [expr {int(round($stop / $step))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * $step}]
        set v [model_fit::ramp_level $ramp $t]
        set f [expr {$f0 + $gain * ($v - 0.6)}]
        set amplitude [expr {0.8 + 0.2 * ($v - 0.6)}]
        set moving [expr {$t > [dict get $ramp start] && $t < [dict get $ramp stop]}]
        set current [expr {-$sign * ($capacitance * $slope * $moving + 2e-4 * sin(2 * $phase))}]
        append text [format "%.6e %.6e %.6e\n" $t [expr {$amplitude * sin($phase)}] $current]
        set phase [expr {$phase + 2 * $pi * $f * $step}]
    }
    return [temporary $text]
}

# Impedance rows of R in series with C1, all beside C2 and a feed inductor
proc model_fit_test::filter_rows {resistance c1 c2 feed {shunt 0}} {
    variable pi
    set rows {}
    foreach decade {3 4 5 6 7 8 9} {
        foreach step {1.0 1.5 2.2 3.3 4.7 6.8} {
            set f [expr {$step * 10 ** $decade}]
            set w [expr {2 * $pi * $f}]
            set d [expr {1 + ($w * $resistance * $c1) ** 2}]
            set a [expr {$w ** 2 * $resistance * $c1 ** 2 / $d + $shunt}]
            set b [expr {$w * $c2 + $w * $c1 / $d - 1.0 / ($w * $feed)}]
            set y2 [expr {$a ** 2 + $b ** 2}]
            lappend rows [list $f [expr {$a / $y2}] [expr {-$b / $y2}]]
        }
    }
    return $rows
}

puts "  amplitude target and calibrated code"
check_near "code 11 targets 0.7933 V" [model_fit::target_amplitude 11] 0.79333 1e-4
check_near "code 0 targets 0.5 V" [model_fit::target_amplitude 0] 0.5 1e-9
check_near "code 15 targets 0.9 V" [model_fit::target_amplitude 15] 0.9 1e-9
set table [dict create bands {0 15} codes {0 16 32 63} table {{0.4 0.7 0.9 1.2} {0.3 0.5 0.7 1.1}}]
check "band 0 reaches 0.8 V at code 24" {[model_fit::calibrated_code $table {} 0 0.8] == 24}
check "band 15 reaches 0.8 V at code 40" {[model_fit::calibrated_code $table {} 15 0.8] == 40}
check "the middle band interpolates between them" {[model_fit::calibrated_code $table {} 7 0.8] > 24 &&
    [model_fit::calibrated_code $table {} 7 0.8] < 40}
check "twice the amplitude reaches 0.8 V at code 0" {[model_fit::calibrated_code $table {} 0 0.8 2.0] == 0}
check "half the amplitude needs a higher code" {[model_fit::calibrated_code $table {} 0 0.8 0.5] > 40}
check "a target above full scale leaves code 63" {[model_fit::calibrated_code $table {} 0 2.0] == 63}
check "a correction of half in band 15 needs code 56 for 0.5 V" \
    {[model_fit::calibrated_code $table {0 1.0 15 0.5} 15 0.5] == 56}
check_near "a correction interpolates between the measured bands" \
    [model_fit::band_amplitude $table {0 1.0 15 0.5} 7.5 32] [expr {0.8 * 0.75}] 1e-9
set windows [list [dict create role bit band 0 code 23 amplitude 0.88] [dict create role bit band 15 code 23 amplitude 0.6] \
    [dict create role table band 15 code 32 amplitude 0.8]]
set corrections [model_fit::amplitude_corrections $table $windows 23]
check_near "band 0 correction" [dict get $corrections 0] [expr {0.88 / (0.7 + 0.2 * 7 / 16.0)}] 1e-9
check "only the bit run's windows correct the table" {[dict size $corrections] == 2}
check_error "a bit run with no window at the code fails" {model_fit::amplitude_corrections $table $windows 31}

puts "  ramp and spans"
set ramp [model_fit::band_ramp]
check_near "the ramp holds the low end while the tank starts" [model_fit::ramp_level $ramp 1e-9] 0.35 1e-12
check_near "the ramp reaches the high end" [model_fit::ramp_level $ramp [dict get $ramp stop]] 0.85 1e-12
check_near "the ramp crosses the middle halfway" \
    [model_fit::ramp_level $ramp [expr {0.5 * ([dict get $ramp start] + [dict get $ramp stop])}]] 0.6 1e-12
check_near "mean of a line over part of its span" [model_fit::segment_mean {0 1 2} {0 2 4} 0.5 1.5] 2.0 1e-12
check_near "mean of a step signal" [model_fit::segment_mean {0 1 1 2} {0 0 4 4} 0.0 2.0] 2.0 1e-12
check_error "a span outside the record fails" {model_fit::segment_mean {0 1 2} {0 2 4} 1.0 3.0}
check_error "an empty span fails" {model_fit::segment_mean {0 1 2} {0 2 4} 1.0 1.0}

puts "  band run with a known tuning curve"
set record [model_fit_test::band_record $ramp 6.4e9 300e6 200e-15]
set cycles [model_fit::band_cycles $record $ramp]
check "the ramp holds about 40 tank cycles" {[llength $cycles] > 35 && [llength $cycles] < 45}
set fit [model_fit::band_fit $cycles 20e-15 0.35 0.85]
check_near "frequency at the middle" [expr {[model_fit::frequency $fit 0.6] / 6.4e9}] 1.0 3e-4
check_near "gain at the middle" [expr {[model_fit::gain $fit 0.6] / 300e6}] 1.0 0.01
check_near "gain at the low end" [expr {[model_fit::gain $fit 0.4] / 300e6}] 1.0 0.02
check_near "varactor less the wiring" [expr {[model_fit::varactor $fit 0.6] / 180e-15}] 1.0 0.02
check_near "amplitude at the middle" [model_fit::amplitude $fit 0.6] 0.8 0.005
check "the fit follows the cycles" {[dict get $fit residual] < 1e-4}
check_error "a frequency that falls with vctrl fails" {
    model_fit::band_fit [model_fit::band_cycles [model_fit_test::band_record $ramp 6.4e9 -300e6 200e-15] $ramp] \
        20e-15 0.35 0.85}
check_error "a current of the wrong sign fails" {
    model_fit::band_fit [model_fit::band_cycles [model_fit_test::band_record $ramp 6.4e9 300e6 200e-15 -1] $ramp] \
        20e-15 0.35 0.85}
set short [dict merge $ramp [dict create stop 2.5e-9]]
check_error "a ramp of a few cycles fails" {model_fit::band_cycles $record $short}
check_error "a record that is not numbers fails" {model_fit::band_cycles [model_fit_test::temporary "0 x 1\n"] $ramp}
check_error "a missing record fails" {model_fit::band_cycles [file join $model_fit_test::scratch none.txt] $ramp}

puts "  lock band and lockable span"
proc model_fit_test::line_fit {f0 gain} {
    return [dict create low 0.35 high 0.85 wiring 0.0 frequency [list [expr {$f0 - 0.6 * $gain}] $gain] \
        charge {0.0 1e-13} amplitude {0.8}]
}
set low_band [model_fit_test::line_fit 6.35e9 250e6]
set high_band [model_fit_test::line_fit 6.42e9 250e6]
check_near "crossing of 6.4 GHz" [model_fit::crossing $low_band 6.4e9] 0.8 1e-6
check "a band that misses the frequency has no crossing" {[model_fit::crossing $low_band 7e9] eq ""}
lassign [model_fit::lock_band [dict create 7 $low_band 8 $high_band] 6.4e9 0.6] band level
check "lock band nearest the middle, one order" {$band == 8 && abs($level - 0.52) < 1e-6}
lassign [model_fit::lock_band [dict create 8 $high_band 7 $low_band] 6.4e9 0.6] band level
check "lock band nearest the middle, other order" {$band == 8}
check_error "no band reaches the frequency" {model_fit::lock_band [dict create 7 $low_band] 7e9 0.6}
set span [model_fit::lock_span [model_fit_test::line_fit 6.4e9 800e6] 6.24e9 6.56e9 11]
check "span starts where the band reaches 6.24 GHz" {abs([lindex $span 0] - 0.4) < 1e-6}
check "span ends where the band reaches 6.56 GHz" {abs([lindex $span end] - 0.8) < 1e-6}
check "span holds the points asked for" {[llength $span] == 11}
set span [model_fit::lock_span $low_band 6.24e9 6.56e9 5]
check "a band inside the range spans the window" {abs([lindex $span 0] - 0.35) < 1e-9 && abs([lindex $span end] - 0.85) < 1e-9}
check "a band outside the range spans nothing" {[model_fit::lock_span [model_fit_test::line_fit 7e9 250e6] 6.24e9 6.56e9 5] eq ""}

puts "  pump current"
set pump [dict create vctrl {0.2 1.0} up {400e-6 380e-6} down {420e-6 400e-6}]
lassign [model_fit::pump_current $pump 0.6] icp up down
check_near "mean of up and down" $icp 400e-6 1e-12
check_near "up at the middle" $up 390e-6 1e-12
check_near "down at the middle" $down 410e-6 1e-12

puts "  dead zone"
set points {}
foreach error {20e-12 10e-12 5e-12 2e-12 0 -2e-12 -5e-12 -10e-12 -20e-12} {
    lappend points [list $error [expr {0.4e-3 * ($error - 8e-12)}] [expr {[llength $points] % 2}]]
}
set zone [model_fit::dead_zone $points]
check_near "gain of a linear pump, fC a ps" [expr {[dict get $zone gain] * 1e3}] 0.4 1e-6
check_near "charge zero" [expr {[dict get $zone zero] * 1e12}] 8.0 1e-6
check_near "no dead zone" [dict get $zone width] 0.0 1e-15
set zone [model_fit::dead_zone [lreverse $points]]
check_near "the order of the cycles does not matter" [expr {[dict get $zone gain] * 1e3}] 0.4 1e-6
set alternating [lmap point $points {lassign $point e q p; list $e [expr {$q + ($p ? -0.8e-15 : 0.8e-15)}] $p}]
set zone [model_fit::dead_zone $alternating]
check_near "an alternation of 0.8 fC is found" [expr {[dict get $zone alternation] * 1e15}] 0.8 1e-6
check_near "and taken out of the gain" [expr {[dict get $zone gain] * 1e3}] 0.4 1e-6
check_near "and out of the dead zone" [dict get $zone width] 0.0 1e-15
set flat {}
foreach point $points {
    lassign $point error charge parity
    if {abs($error) <= 2e-12} {
        set charge [expr {0.4e-3 * -8e-12}]
    }
    lappend flat [list $error $charge $parity]
}
check_near "a flat span from -2 to 2 ps reads 4 ps" [expr {[dict get [model_fit::dead_zone $flat] width] * 1e12}] 4.0 1e-6
check_error "a pump whose charge falls with fb late fails" {
    model_fit::dead_zone [lmap point $points {lassign $point e q p; list $e [expr {-$q}] $p}]}
check_error "errors on one side of zero fail" {
    model_fit::dead_zone [lmap point $points {lassign $point e q p; list [expr {abs($e) + 1e-12}] $q $p}]}
check_error "too few cycles fail" {model_fit::dead_zone [lrange $points 0 2]}
check_error "a garbled charge fails" {model_fit::dead_zone [lreplace $points 3 3 {-2e-12 nan 1}]}
check_error "a point without its parity fails" {model_fit::dead_zone [lreplace $points 3 3 {-2e-12 1e-15}]}
check_error "cycles of one parity fail" {model_fit::dead_zone [lmap point $points {lreplace $point 2 2 0}]}

puts "  pair charges"
set text ""
for {set n 0} {$n <= 2000} {incr n} {
    set t [expr {$n * 10e-12}]
    # A 100 ps pulse of 400 uA after each ref edge at 5 and 10 ns, down for the second
    set current 0.0
    if {$t >= 5.0e-9 && $t < 5.1e-9} {
        set current 400e-6
    } elseif {$t >= 10.0e-9 && $t < 10.1e-9} {
        set current -400e-6
    }
    append text [format "%.6e %.6e\n" $t $current]
}
set path [model_fit_test::temporary $text]
set charges [model_fit::pair_charges $path [list [dict create ref 5e-9 error 10e-12] [dict create ref 10e-9 error -10e-12]] 5e-9]
check_near "up pulse charge, fC" [expr {[lindex $charges 0 1] * 1e15}] 40.0 4.0
check_near "down pulse charge, fC" [expr {[lindex $charges 1 1] * 1e15}] -40.0 4.0
check "each charge keeps its error" {[lindex $charges 0 0] == 10e-12 && [lindex $charges 1 0] == -10e-12}
check "pairs alternate in parity" {[lindex $charges 0 2] == 0 && [lindex $charges 1 2] == 1}
check_error "a cycle past the record fails" {model_fit::pair_charges $path [list [dict create ref 18.5e-9 error 0]] 5e-9}

puts "  filter fit"
set rows [model_fit_test::filter_rows 8e3 19e-12 0.4e-12 1e3]
set filter [model_fit::filter_fit $rows 1e3 1e6 50e6]
check_near "R" [expr {[dict get $filter r] / 8e3}] 1.0 1e-4
check_near "C1" [expr {[dict get $filter c1] / 19e-12}] 1.0 1e-4
check_near "C2" [expr {[dict get $filter c2] / 0.4e-12}] 1.0 1e-4
check "an exact network leaves no residual" {[dict get $filter residual] < 1e-6}
set filter [model_fit::filter_fit [model_fit_test::filter_rows 4e3 38e-12 0.2e-12 1e3] 1e3 1e6 50e6]
check "half R, twice C1 and half C2 are told apart" {abs([dict get $filter r] / 4e3 - 1) < 1e-4 &&
    abs([dict get $filter c1] / 38e-12 - 1) < 1e-4 && abs([dict get $filter c2] / 0.2e-12 - 1) < 1e-4}
set filter [model_fit::filter_fit [model_fit_test::filter_rows 8e3 19e-12 0.4e-12 1e3 2e-5] 1e3 1e6 50e6]
check "a shunt the network can't hold shows in the residual" {[dict get $filter residual] > 0.02}
check_error "a garbled row fails" {model_fit::filter_fit [linsert $rows 10 {1e6 abc 3}] 1e3 1e6 50e6}
check_error "a short row fails" {model_fit::filter_fit [linsert $rows 10 {1e6 3}] 1e3 1e6 50e6}
check_error "a band with too few points fails" {model_fit::filter_fit $rows 1e3 1.1e6 1.2e6}
set filters [dict create 0.35 {r 8e3 c1 19e-12 c2 0.4e-12} 0.85 {r 9e3 c1 19e-12 c2 0.3e-12}]
check_near "filter values interpolate between levels" [dict get [model_fit::filter_at $filters 0.6] r] 8.5e3 1e-9

puts "  leakage"
lassign [model_fit::largest_leakage {{0.35 1e-11} {0.6 -3e-11} {0.85 2e-11}}] v current
check "largest leakage, signed, one order" {$current == -3e-11 && $v == 0.6}
lassign [model_fit::largest_leakage {{0.85 2e-11} {0.6 -3e-11} {0.35 1e-11}}] v current
check "largest leakage, other order" {$current == -3e-11}
check_error "no leakage rows fail" {model_fit::largest_leakage {}}
check_error "a garbled leakage fails" {model_fit::largest_leakage {{0.35 x}}}

puts "  worst margin"
set results [list [dict create band 7 vctrl 0.5 margin 62.0 crossover 5e6] \
    [dict create band 8 vctrl 0.4 margin 58.5 crossover 6e6] [dict create band 8 vctrl 0.7 margin 61.0 crossover 5.5e6]]
lassign [model_fit::worst_margins $results] worst by_band
check "worst margin, one order" {[dict get $worst band] == 8 && [dict get $worst vctrl] == 0.4}
lassign [model_fit::worst_margins [lreverse $results]] worst by_band
check "worst margin, other order" {[dict get $worst margin] == 58.5}
check "worst of each band" {[dict get $by_band 7 margin] == 62.0 && [dict get $by_band 8 margin] == 58.5}
check_error "no results fail" {model_fit::worst_margins {}}
check_error "a result without a margin fails" {model_fit::worst_margins [list [dict create band 7 vctrl 0.5 crossover 5e6]]}
check_error "a garbled margin fails" {model_fit::worst_margins [list [dict create band 7 vctrl 0.5 margin x crossover 5e6]]}
set path [model_fit_test::temporary "# band vctrl margin crossover\n7 0.5 62.0 5e6\n8 0.4 58.5 6e6\n"]
check "margins file read" {[llength [model_fit::read_margins $path 2]] == 2}
check_error "a margins file with a point missing fails" {model_fit::read_margins $path 3}
check_error "a garbled margins file fails" {model_fit::read_margins [model_fit_test::temporary "7 0.5 sixty 5e6\n"] 1}
check_error "a zero crossover fails" {model_fit::read_margins [model_fit_test::temporary "7 0.5 60 0\n"] 1}

puts "  charge gain nearest a point"
set gains [dict create 0.588 6.4e-4 0.35 4.4e-4 0.85 7.2e-4]
check "low point takes the low end" {[model_fit::nearest_gain $gains 0.36] == 4.4e-4}
check "middle point takes the lock point" {[model_fit::nearest_gain $gains 0.70] == 6.4e-4}
check "high point takes the high end" {[model_fit::nearest_gain $gains 0.74] == 7.2e-4}
check "a tie takes the lower level" {[model_fit::nearest_gain [dict create 0.4 1e-4 0.6 2e-4] 0.5] == 1e-4}
check "one level serves every point" {[model_fit::nearest_gain [dict create 0.588 6.4e-4] 0.85] == 6.4e-4}
check_error "no gain fails" {model_fit::nearest_gain {} 0.5}
check_error "a garbled gain fails" {model_fit::nearest_gain [dict create 0.588 fast] 0.5}
check_error "a negative gain fails" {model_fit::nearest_gain [dict create 0.588 -6.4e-4] 0.5}

puts "  lower margin of the two gains at each point"
set dc [list [dict create band 7 vctrl 0.5 margin 62.0 crossover 5e6] [dict create band 8 vctrl 0.4 margin 58.5 crossover 3e6]]
set charge [list [dict create band 7 vctrl 0.5 margin 60.0 crossover 7e6] [dict create band 8 vctrl 0.4 margin 61.5 crossover 4e6]]
set lower [model_fit::lower_margins $dc $charge]
check "charge gain sets the first point" {[dict get [lindex $lower 0] margin] == 60.0 && [dict get [lindex $lower 0] gain] eq "charge_gain"}
check "its crossover is the charge gain's" {[dict get [lindex $lower 0] crossover] == 7e6}
check "DC current sets the second point" {[dict get [lindex $lower 1] margin] == 58.5 && [dict get [lindex $lower 1] gain] eq "dc_current"}
check "both margins are kept" {[dict get [lindex $lower 1] dc_margin] == 58.5 && [dict get [lindex $lower 1] charge_margin] == 61.5}
set lower [model_fit::lower_margins $charge $dc]
check "lists swapped, the lower margins stay" {[dict get [lindex $lower 0] margin] == 60.0 && [dict get [lindex $lower 1] margin] == 58.5}
lassign [model_fit::worst_margins [model_fit::lower_margins $dc $charge]] worst
check "worst of the lower margins" {[dict get $worst margin] == 58.5 && [dict get $worst gain] eq "dc_current"}
check_error "lists of unequal length fail" {model_fit::lower_margins $dc [lrange $charge 0 0]}
check_error "empty lists fail" {model_fit::lower_margins {} {}}
check_error "lists of different points fail" {model_fit::lower_margins $dc [lreverse $charge]}
check_error "a garbled margin fails" {model_fit::lower_margins [lrange $dc 0 0] [list [dict create band 7 vctrl 0.5 margin x crossover 7e6]]}
check_error "a result without a crossover fails" {model_fit::lower_margins [lrange $dc 0 0] [list [dict create band 7 vctrl 0.5 margin 60]]}

puts "  loop equations at points"
set script [file join $model_fit_test::root model phase_margin.py]
set points [model_fit_test::temporary \
    "# drawn values\n3 0.6 250e6 400e-6 12e3 11e-12 0.28e-12 0.5e-9 200e6\n4 0.7 375e6 400e-6 12e3 11e-12 0.28e-12 0.5e-9 200e6\n"]
set output [file join $model_fit_test::scratch margins_out.txt]
if {[catch {exec python3 $script $points $output} message]} {
    check "the loop equations run ($message)" 0
} else {
    set results [model_fit::read_margins $output 2]
    check_near "65.2 degrees at 250 MHz/V, 12 kOhm, 11 pF, 0.28 pF" [dict get [lindex $results 0] margin] 65.15 0.02
    check_near "crossover 5.90 MHz there" [expr {[dict get [lindex $results 0] crossover] / 1e6}] 5.897 0.005
    check_near "62.6 degrees at 375 MHz/V" [dict get [lindex $results 1] margin] 62.59 0.02
}
set halved [model_fit_test::temporary "3 0.6 250e6 400e-6 6e3 11e-12 0.28e-12 0.5e-9 200e6\n"]
if {![catch {exec python3 $script $halved $output}]} {
    set results [model_fit::read_margins $output 1]
    check "half the resistor costs margin" {[dict get [lindex $results 0] margin] < 55}
} else {
    check "the loop equations run on half the resistor" 0
}
set fitted "8 0.588 316e6 418e-6 %s 20.2e-12 0.578e-12 0.56e-9 200e6\n"
if {[catch {exec python3 $script [model_fit_test::temporary [format $fitted 3e3][format $fitted 100]] $output} message]} {
    check "the loop equations run on the tt fits ($message)" 0
} else {
    set results [model_fit::read_margins $output 2]
    check_near "41.0 degrees at the tt fits with 3 kOhm" [dict get [lindex $results 0] margin] 41.01 0.1
    check_near "-0.9 degrees with 100 Ohm, read unwrapped" [dict get [lindex $results 1] margin] -0.89 0.1
    check "the worst of the two is the negative one" {[dict get [lindex [model_fit::worst_margins $results] 0] margin] < 0}
}
check_error "a garbled point fails" {exec python3 $script [model_fit_test::temporary "3 0.6 fast\n"] $output}
check_error "a negative capacitance fails" {
    exec python3 $script [model_fit_test::temporary "8 0.588 316e6 418e-6 3e3 20.2e-12 -0.578e-12 0.56e-9 200e6\n"] $output}
check_error "a capacitance that is not a number fails" {
    exec python3 $script [model_fit_test::temporary "8 0.588 316e6 418e-6 3e3 20.2p 0.578e-12 0.56e-9 200e6\n"] $output}
check_error "an infinite capacitance fails" {
    exec python3 $script [model_fit_test::temporary "8 0.588 316e6 418e-6 3e3 inf 0.578e-12 0.56e-9 200e6\n"] $output}
check_error "a point with a field missing fails" {
    exec python3 $script [model_fit_test::temporary "8 0.588 316e6 418e-6 3e3 20.2e-12 0.56e-9 200e6\n"] $output}
check_error "a fractional band fails" {
    exec python3 $script [model_fit_test::temporary "8.5 0.588 316e6 418e-6 3e3 20.2e-12 0.578e-12 0.56e-9 200e6\n"] $output}
check_error "a zero current fails" {
    exec python3 $script [model_fit_test::temporary "3 0.6 250e6 0 12e3 11e-12 0.28e-12 0.5e-9 200e6\n"] $output}
check_error "a missing points file fails" {exec python3 $script [file join $model_fit_test::scratch none.txt] $output}

file delete -force $model_fit_test::scratch
