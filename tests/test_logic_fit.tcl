# Logic bench fit tests

source [file join [file dirname [file normalize [info script]]] .. scripts logic_fit.tcl]

namespace eval logic_fit_test {
    variable pi [expr {acos(-1)}]
    variable scratch [file join [file dirname [file normalize [info script]]] .. build tests logic_fit]
    variable truth {p0 1.75e-20 c0 6.0e-22 c1 1.2e-21 c2 2.4e-21 c3 4.8e-21
                    q1 1.1e-21 q2 -5.9e-21 q3 2.9e-21 h 3.7e-21}
}
file mkdir $logic_fit_test::scratch

# Write a case file under build/tests, which the last line of this file removes
proc logic_fit_test::temporary {text} {
    variable scratch
    return [case_file $scratch $text]
}

# Frequency of the model with the given coefficients, bit order and signs
proc logic_fit_test::frequency {model band vctrl amplitude {bits {0 1 2 3}}} {
    set inverse [dict get $model p0]
    foreach bit {0 1 2 3} source $bits {
        set inverse [expr {$inverse + [dict get $model c$bit] * (($band >> $source) & 1)}]
    }
    set inverse [expr {$inverse + [dict get $model q1] * $vctrl + [dict get $model q2] * $vctrl ** 2
                       + [dict get $model q3] * $vctrl ** 3 + [dict get $model h] * $amplitude}]
    return [expr {1.0 / sqrt($inverse)}]
}

# Points like the tuning runs': a staircase and a tail sweep in band 0, the bits at one level
proc logic_fit_test::points {model {bits {0 1 2 3}}} {
    set points {}
    foreach v {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0} {
        set amplitude [expr {0.85 + 0.15 * ($v - 0.6)}]
        lappend points [dict create band 0 vctrl $v amplitude $amplitude \
            frequency [frequency $model 0 $v $amplitude $bits]]
    }
    foreach amplitude {0.5 0.62 0.78 0.89 1.0} {
        lappend points [dict create band 0 vctrl 0.6 amplitude $amplitude \
            frequency [frequency $model 0 0.6 $amplitude $bits]]
    }
    foreach band {1 3 7 15} amplitude {0.86 0.83 0.78 0.69} {
        lappend points [dict create band $band vctrl 0.6 amplitude $amplitude \
            frequency [frequency $model $band 0.6 $amplitude $bits]]
    }
    foreach amplitude {0.57 0.83 1.02} {
        lappend points [dict create band 15 vctrl 0.6 amplitude $amplitude \
            frequency [frequency $model 15 0.6 $amplitude $bits]]
    }
    return $points
}

# Square wave from rising and falling edge times with 20 ps ramps, sampled at time
proc logic_fit_test::square {rises falls time vdd} {
    set level 0.0
    set last -1.0
    foreach edge [concat [lmap t $rises {list $t 1}] [lmap t $falls {list $t 0}]] {
        lassign $edge at high
        if {$at - 10e-12 <= $time && $at > $last} {
            set last $at
            set fraction [expr {min(1.0, ($time - $at + 10e-12) / 20e-12)}]
            set level [expr {$high ? $fraction : 1.0 - $fraction}]
        }
    }
    return [expr {$level * $vdd}]
}

puts "  least squares"
set matrix {{1 0} {1 1} {1 2} {1 3}}
set fitted [logic_fit::least_squares $matrix {1 3 5 7}]
check_near "intercept of a line" [lindex $fitted 0] 1.0 1e-9
check_near "slope of a line" [lindex $fitted 1] 2.0 1e-9
check_error "two equal columns can't be told apart" {logic_fit::least_squares {{1 1} {2 2} {3 3}} {1 2 3}}
check_error "fewer rows than unknowns" {logic_fit::least_squares {{1 2 3}} {1}}
check_error "rows against values" {logic_fit::least_squares {{1 0} {1 1}} {1}}

puts "  oscillator fit from known coefficients"
set points [logic_fit_test::points $logic_fit_test::truth]
set fit [logic_fit::fit_inv_f2 $points]
foreach name {p0 c0 c1 c2 c3 q1 q2 q3 h} {
    set expected [dict get $logic_fit_test::truth $name]
    check_near "$name recovered within 1e-6" [expr {[dict get $fit $name] / $expected}] 1.0 1e-6
}
dict set fit vmin 0.2
dict set fit vmax 1.0
check "the fit passes its physical checks" {[catch {logic_fit::check_fit $fit 0.2 1.0}] == 0}
check_near "no residual" [logic_fit::largest_magnitude [logic_fit::residuals $fit $points]] 0.0 1e-9
check_near "band 9 from the fit" [expr {[logic_fit::model_frequency $fit 9 0.6 0.77] / 1e9}] \
    [expr {[logic_fit_test::frequency $logic_fit_test::truth 9 0.6 0.77] / 1e9}] 1e-6
check_near "vctrl is clamped at vmax" [logic_fit::model_frequency $fit 9 1.4 0.77] \
    [logic_fit::model_frequency $fit 9 1.0 0.77] 1e-3
set halved [dict replace $logic_fit_test::truth c0 3.0e-22]
check "bit 0 at half its weight reads half" \
    {abs([dict get [logic_fit::fit_inv_f2 [logic_fit_test::points $halved]] c0] / 3.0e-22 - 1) < 1e-6}

puts "  swapped bits and signs are caught"
set swapped [logic_fit::fit_inv_f2 [logic_fit_test::points $logic_fit_test::truth {3 1 2 0}]]
check_error "bits 0 and 3 swapped" {logic_fit::check_fit $swapped 0.2 1.0}
set swapped [logic_fit::fit_inv_f2 [logic_fit_test::points $logic_fit_test::truth {1 0 2 3}]]
check_error "bits 0 and 1 swapped" {logic_fit::check_fit $swapped 0.2 1.0}
set inverted [dict replace $logic_fit_test::truth q1 -1.1e-21 q2 5.9e-21 q3 -2.9e-21]
check_error "1/f^2 rising with vctrl" {logic_fit::check_fit [logic_fit::fit_inv_f2 [logic_fit_test::points $inverted]] 0.2 1.0}
set inverted [dict replace $logic_fit_test::truth h -3.7e-21]
check_error "1/f^2 falling with amplitude" {logic_fit::check_fit [logic_fit::fit_inv_f2 [logic_fit_test::points $inverted]] 0.2 1.0}
set inverted [dict replace $logic_fit_test::truth c2 -2.4e-21]
check_error "a bit that lowers 1/f^2" {logic_fit::check_fit [logic_fit::fit_inv_f2 [logic_fit_test::points $inverted]] 0.2 1.0}
check_error "a point without frequency" {logic_fit::fit_inv_f2 [list [dict create band 0 vctrl 0.6 amplitude 0.8]]}
check_error "a band outside 0-15" {logic_fit::terms 16 0.6 0.8}

puts "  worst residual in both orders"
check_near "larger magnitude last" [logic_fit::largest_magnitude {0.001 -0.004}] 0.004 1e-12
check_near "larger magnitude first" [logic_fit::largest_magnitude {-0.004 0.001}] 0.004 1e-12

puts "  band for the chain deck"
set table [dict create bands {0 15} codes {0 23 63} table {{0.41 0.89 1.26} {0.24 0.69 1.23}}]
lassign [logic_fit::chain_band $fit $table 23 6.4e9 0.6] band level
set f_low [logic_fit::model_frequency $fit $band 0.2 [logic_fit::table_amplitude $table $band 23]]
check "a band around 6.4 GHz is picked" {$band >= 6 && $band <= 10}
check_near "its control voltage gives 6.4 GHz" \
    [expr {[logic_fit::model_frequency $fit $band $level [logic_fit::table_amplitude $table $band 23]] / 1e9}] 6.4 1e-6
foreach other [list [expr {$band - 1}] [expr {$band + 1}]] {
    set other_level [logic_fit::band_vctrl $fit $other [logic_fit::table_amplitude $table $other 23] 6.4e9]
    check "band $other lies no nearer the middle" {$other_level eq "" || abs($other_level - 0.6) >= abs($level - 0.6)}
}
check_error "no band reaches 9 GHz" {logic_fit::chain_band $fit $table 23 9e9 0.6}

puts "  amplitude table"
set windows {}
foreach band {0 15} scale {1.0 0.8} {
    foreach code {63 40 23 8 0} {
        lappend windows [dict create band $band code $code table 1 amplitude [expr {$scale * (0.4 + 0.0135 * $code)}]]
    }
}
lappend windows [dict create band 7 code 23 table 0 amplitude 0.7]
set amplitude [logic_fit::amplitude_table $windows {0 15} {63 40 23 8 0}]
check "codes rise" {[dict get $amplitude codes] eq {0 8 23 40 63}}
check_near "band 15 at code 23" [lindex [dict get $amplitude table] 1 2] [expr {0.8 * (0.4 + 0.0135 * 23)}] 1e-12
check_near "linear in code between entries" [logic_fit::table_amplitude $amplitude 0 30] [expr {0.4 + 0.0135 * 30}] 1e-12
check_near "linear in band" [logic_fit::table_amplitude $amplitude 7.5 23] [expr {0.9 * (0.4 + 0.0135 * 23)}] 1e-12
check_error "a missing code fails" {logic_fit::amplitude_table $windows {0 15} {63 40 23 16 8 0}}
check_error "a missing band fails" {logic_fit::amplitude_table $windows {0 7 15} {63 40 23 8 0}}
set falling [lreplace $windows 1 1 [dict create band 0 code 40 table 1 amplitude 1.5]]
check_error "an amplitude that falls with code fails" {logic_fit::amplitude_table $falling {0 15} {63 40 23 8 0}}
check_near "a straight row interpolates exactly" [logic_fit::interpolation_error {0 8 16} {0.4 0.5 0.6} 0.3 0.9] 0.0 1e-12
set bent [logic_fit::interpolation_error {0 8 16} {0.4 0.6 0.7} 0.3 0.9]
check "a bent row shows its error" {$bent > 0.01 && $bent < 0.1}

puts "  schedule of a tuning run"
set steps [list \
    [dict create band 0 code 63 vctrl 0.6 hold 4.5e-9 settle 3.0e-9 role table table 1 staircase 0] \
    [dict create band 1 code 23 vctrl 0.4 hold 2.5e-9 settle 0.5e-9 role bit table 0 staircase 0]]
set schedule [logic_fit::tuning_schedule $steps 1.2]
check_near "stops after both steps" [dict get $schedule stop] 7.0e-9 1e-18
check_near "second window starts after its settle" [dict get [lindex [dict get $schedule windows] 1] start] 5.0e-9 1e-18
check "band 0 bit rises at 4.5 ns" {[string match "*vband0 drive_band0 0 pwl(0 0.0 4.4750e-09 0.0 4.5250e-09 1.2)*" [dict get $schedule codes]]}
check "tail bit 5 falls at 4.5 ns" {[string match "*vtail5 drive_tail5 0 pwl(0 1.2 4.4750e-09 1.2 4.5250e-09 0.0)*" [dict get $schedule codes]]}
check "tail bit 4 holds from 63 to 23" {[string match "*vtail4 drive_tail4 0 pwl(0 1.2)\n*" [dict get $schedule codes]]}
check_error "a step that can't settle" {logic_fit::tuning_schedule [list [dict create band 0 code 0 vctrl 0.6 hold 1e-9 settle 2e-9 role table]] 1.2}
check_error "a code too large for its bits" {logic_fit::code_sources tail 6 {0 64} 1.2}
set runs [logic_fit::tuning_steps]
set fitted_bands {}
dict for {name run} $runs {
    foreach step $run {
        if {[dict get $step role] ne "check"} {
            lappend fitted_bands [dict get $step band]
        }
    }
}
check "the check band is fitted nowhere" {$logic_fit::check_band ni $fitted_bands}
set bit_rows {}
foreach band [lsort -integer -unique $fitted_bands] {
    lappend bit_rows [lrange [logic_fit::terms $band 0.6 0.8] 0 4]
}
check "the fitted bands tell every bit apart" {[catch {logic_fit::least_squares $bit_rows [lrepeat [llength $bit_rows] 1.0]}] == 0}

puts "  frequency and amplitude of a window"
set step 3e-12
set true_hz 6.4e9
set omega [expr {2 * $logic_fit_test::pi * $true_hz}]
set read_hz [expr {$true_hz / (1 + ($omega * $step) ** 2 / 12.0)}]
set text ""
for {set n 0} {$n < 2000} {incr n} {
    set t [expr {$n * $step}]
    set peak [expr {$t < 3e-9 ? 0.8 : 0.5}]
    append text [format "%.9e %.6e %.3e\n" $t [expr {$peak * sin(2 * $logic_fit_test::pi * $read_hz * $t)}] 0.0]
}
set path [logic_fit_test::temporary $text]
set measured [logic_fit::read_windows $path [list [dict create start 0.5e-9 stop 2.9e-9] [dict create start 3.1e-9 stop 5.9e-9]]]
check_near "6.4 GHz in the first window" [expr {[dict get [lindex $measured 0] frequency] / 1e9}] 6.4 2e-5
check_near "0.8 V in the first window" [dict get [lindex $measured 0] amplitude] 0.8 1e-3
check_near "0.5 V in the second window" [dict get [lindex $measured 1] amplitude] 0.5 1e-3
check_near "trapezoidal correction at 3 ps and 6.4 GHz" \
    [logic_fit::step_correction 6.4e9 {0 3e-12 6e-12 9e-12} 0 1] [expr {($omega * 3e-12) ** 2 / 12.0}] 1e-12
check_error "a missing tank table fails" {logic_fit::read_windows [file join $logic_fit_test::scratch none.txt] {}}
set garbled [logic_fit_test::temporary "0 0.1 0\n3e-12 x 0\n"]
check_error "a garbled tank table fails" {logic_fit::read_windows $garbled [list [dict create start 0 stop 1e-9]]}
set short [logic_fit_test::temporary [join [lrange [split $text "\n"] 0 200] "\n"]]
check_error "a window without enough cycles fails" {logic_fit::read_windows $short [list [dict create start 0 stop 0.55e-9]]}

puts "  varactor charge from a staircase"
# Charge q = c0 v + c1 v^2 / 2, so the capacitance at 0.6 V is c0 + 0.6 c1; the current
# also carries a ripple at twice the tank frequency, as the varactor pair draws.
set c0 250e-15
set c1 -150e-15
set stair {}
foreach level {0.6 0.5 0.4 0.3 0.2 0.7 0.8 0.9} {
    lappend stair [dict create band 0 code 23 vctrl $level hold 2.5e-9 settle 0.5e-9 role vctrl table 0 staircase 1]
}
set schedule [logic_fit::tuning_schedule $stair 1.2]
set points [dict get $schedule vctrl]
set text ""
set previous_q ""
for {set n 0} {$n * $step <= [dict get $schedule stop]} {incr n} {
    set t [expr {$n * $step}]
    set v [logic_fit::interpolate [lmap {a b} $points {set a}] [lmap {a b} $points {set b}] $t]
    set q [expr {$c0 * $v + $c1 * $v ** 2 / 2}]
    set current [expr {$previous_q eq "" ? 0.0 : -($q - $previous_q) / $step}]
    set current [expr {$current + 2e-4 * sin(2 * $logic_fit_test::pi * 12.8e9 * $t)}]
    append text [format "%.9e 0.0 %.6e\n" $t $current]
    set previous_q $q
}
set staircase [logic_fit::varactor_charge [logic_fit_test::temporary $text] [dict get $schedule windows]]
set charge_fit [loop_fit::polyfit [dict get $staircase voltages] [dict get $staircase charges] 3]
check_near "capacitance at 0.6 V in fF" [expr {[loop_fit::polyval [loop_fit::polyder $charge_fit] 0.6] * 1e15}] \
    [expr {($c0 + 0.6 * $c1) * 1e15}] 1.0
check_near "first step reads the chord in fF" [expr {[lindex [dict get $staircase steps] 0 2] * 1e15}] \
    [expr {($c0 + 0.55 * $c1) * 1e15}] 1.0
check_error "too few levels" {logic_fit::varactor_charge [logic_fit_test::temporary $text] [lrange [dict get $schedule windows] 0 2]}
check_near "wiring on vctrl" [logic_fit::wiring_capacitance "cw_vctrl vctrl vss 20f\ncw_ref ref vss 10f\ncx vss vctrl 5e-15\n" vctrl] 25e-15 1e-20
check_error "a wiring value that is not a number" {logic_fit::wiring_capacitance "cw vctrl vss twenty" vctrl}

puts "  pump sweeps"
set up_text ""
set down_text ""
foreach v {0.2 0.6 1.0} up {4.2e-4 4.1e-4 3.6e-4} down {4.3e-4 4.2e-4 3.9e-4} {
    append up_text [format "%.3f %.4e 0.609\n" $v $up]
    append down_text [format "%.3f %.4e 0.609\n" $v $down]
}
set pump [logic_fit::pump_currents [logic_fit_test::temporary $up_text] [logic_fit_test::temporary $down_text] 0.2 1.0]
check_near "up current at 1 V" [lindex [dict get $pump up] 2] 3.6e-4 1e-12
check_near "down current at 0.2 V" [lindex [dict get $pump down] 0] 4.3e-4 1e-12
check_near "vref" [dict get $pump vref] 0.609 1e-9
check_error "a missing sweep fails" {logic_fit::pump_currents [file join $logic_fit_test::scratch none.txt] \
    [logic_fit_test::temporary $down_text] 0.2 1.0}
check_error "a sweep over the wrong range fails" {logic_fit::pump_currents [logic_fit_test::temporary $up_text] \
    [logic_fit_test::temporary $down_text] 0.3 1.0}
check_error "a current of the wrong sign fails" {logic_fit::pump_currents \
    [logic_fit_test::temporary [string map {4.2000e-04 -4.2000e-04} $up_text]] [logic_fit_test::temporary $down_text] 0.2 1.0}
check_error "a garbled sweep fails" {logic_fit::pump_currents [logic_fit_test::temporary "0.2 abc 0.6\n"] \
    [logic_fit_test::temporary $down_text] 0.2 1.0}

puts "  lock window pairs"
# Three pairs 5 ns apart after a releasing edge: fb 300 ps late, 700 ps early and 600 ps late,
# with up and dn 80 and 70 ps after their inputs and a 150 ps reset
set vdd 1.2
set refs {1.0e-9 6.0e-9 11.7e-9 16.0e-9}
set fbs {6.3e-9 11.0e-9 16.6e-9}
set up_rises {}
set dn_rises {}
set falls {}
set bad_rises {}
set bad_falls {}
foreach ref [lrange $refs 1 end] fb $fbs bad {0 1 1} {
    lappend up_rises [expr {$ref + 80e-12}]
    lappend dn_rises [expr {$fb + 70e-12}]
    lappend falls [expr {max($ref + 80e-12, $fb + 70e-12) + 150e-12}]
    lappend [expr {$bad ? "bad_rises" : "bad_falls"}] [expr {$ref + 3.2e-9}]
}
set text ""
for {set t 0.0} {$t < 21.0e-9} {set t [expr {$t + 5e-12}]} {
    set row [format "%.6e" $t]
    foreach column [list \
        [list $refs [lmap r $refs {expr {$r + 2.5e-9}}]] \
        [list $fbs [lmap f $fbs {expr {$f + 2.5e-9}}]] \
        [list $bad_rises $bad_falls] [list $up_rises $falls] [list $dn_rises $falls] \
        [list [lmap f $fbs {expr {$f + 100e-12}}] [lmap f $fbs {expr {$f + 2.1e-9}}]] \
        [list [lmap r $refs {expr {$r + 150e-12}}] [lmap r $refs {expr {$r + 2.15e-9}}]]] {
        append row " " [format %.4f [logic_fit_test::square {*}$column $t $vdd]]
    }
    append row " 0.6\n"
    append text $row
}
set window_path [logic_fit_test::temporary $text]
set pairs [logic_fit::window_pairs $window_path $vdd]
check "three pairs" {[llength $pairs] == 3}
check_near "first error, fb late, in ps" [expr {[dict get [lindex $pairs 0] error] * 1e12}] 300 1
check_near "second error, fb early, in ps" [expr {[dict get [lindex $pairs 1] error] * 1e12}] -700 1
check "win_bad read clear, set, set" {[lmap p $pairs {dict get $p bad}] eq {0 1 1}}
check_near "ref to up in ps" [expr {[dict get [lindex $pairs 0] ref_to_up] * 1e12}] 80 1
check_near "fb to dn in ps" [expr {[dict get [lindex $pairs 1] fb_to_dn] * 1e12}] 70 1
check_near "reset pulse in ps" [expr {[dict get [lindex $pairs 2] reset_pulse] * 1e12}] 150 1
set unpaired [logic_fit_test::temporary [regsub -all -line {^(\S+ \S+ \S+ \S+ \S+) \S+} $text {\1 0.0000}]]
check_error "a dn that never follows its fb fails" {logic_fit::window_pairs $unpaired $vdd}
check_error "a garbled window table fails" {logic_fit::window_pairs [logic_fit_test::temporary "0 1 2\n"] $vdd}
check_error "a missing window table fails" {logic_fit::window_pairs [file join $logic_fit_test::scratch none.txt] $vdd}

puts "  lock window brackets"
set made {}
foreach error {1000e-12 600e-12 450e-12 -450e-12 -550e-12 -900e-12} bad {1 1 0 0 1 1} {
    lappend made [dict create error $error bad $bad]
}
check "fb late bracket" {[logic_fit::window_bracket $made late] eq {4.5e-10 6e-10}}
check "fb late bracket, pairs reversed" {[logic_fit::window_bracket [lreverse $made] late] eq {4.5e-10 6e-10}}
check "fb early bracket" {[logic_fit::window_bracket $made early] eq {4.5e-10 5.5e-10}}
check "fb early bracket, pairs reversed" {[logic_fit::window_bracket [lreverse $made] early] eq {4.5e-10 5.5e-10}}
check_error "win_bad set below a clear error fails" \
    {logic_fit::window_bracket [concat $made [list [dict create error 400e-12 bad 1]]] late}
check_error "win_bad never set fails" {logic_fit::window_bracket [lrange $made 2 3] early}
lassign [logic_fit::window_reference {500e-12 -500e-12} 1.45e-9 0.0 1.2] reference stop
check "the releasing edge follows the first fb edge" {[lindex $reference 2] > 1.45e-9}
check_near "the late pair's ref edge sits 500 ps before its fb edge" [lindex $reference 10] [expr {6.45e-9 - 500e-12 - 50e-12}] 1e-15
check_error "overlapping reference edges fail" {logic_fit::window_reference {-500e-12 3000e-12} 1.45e-9 0.0 1.2}

puts "  delays of the clock and fb dividers"
set delays [logic_fit::window_delays $window_path $vdd 0.5e-9]
check_near "fb_div2 follows fb by 100 ps" [expr {[logic_fit::mean [dict get $delays fb_div2]] * 1e12}] 100 1
check_near "clk_logic follows ref by 150 ps" [expr {[logic_fit::mean [dict get $delays clk_logic]] * 1e12}] 150 1
check_error "no edge after the end" {logic_fit::edge_delays {1e-9 2e-9} {1.1e-9 2.1e-9} 3e-9}
check_near "delays between edge lists" [logic_fit::mean [logic_fit::edge_delays {1e-9 2e-9} {1.1e-9 2.2e-9} 0]] 150e-12 1e-18

puts "  chain timing"
# A 6.4 GHz tank; div2_cml and div2 rise 30 and 80 ps after every second tank edge, div4 60 ps
# after every second div2 edge, and fb 90 ps after the div4 edge that follows chain_rst by
# 4.5 ns, so fb follows its tank edge by 230 ps. chain_rst falls 100 ps after the ref edge at 2 ns.
set period [expr {1 / 6.4e9}]
set tank_rises {}
for {set k 0} {$k < 60} {incr k} {
    lappend tank_rises [expr {0.1e-9 + $k * $period}]
}
set div2_cml {}
set div2 {}
foreach edge $tank_rises index [lsearch -all $tank_rises *] {
    if {$index % 2 == 0} {
        lappend div2_cml [expr {$edge + 30e-12}]
        lappend div2 [expr {$edge + 80e-12}]
    }
}
set div4 {}
foreach edge $div2 index [lsearch -all $div2 *] {
    if {$index % 2 == 0} {
        lappend div4 [expr {$edge + 60e-12}]
    }
}
set reset_fall 2.1e-9
set fb [expr {[loop_fit::first_after $div4 [expr {$reset_fall + 4.5e-9}]] + 90e-12}]
set text ""
for {set t 0.0} {$t < 8.0e-9} {set t [expr {$t + 3e-12}]} {
    set tank [expr {0.8 * sin(2 * $logic_fit_test::pi * ($t - 0.1e-9) / $period)}]
    set cml [expr {0.3 * sin($logic_fit_test::pi * ($t - 0.1e-9 - 30e-12) / $period)}]
    append text [format "%.6e %.5f %.5f %.4f %.4f %.4f %.4f %.4f\n" $t $tank $cml \
        [logic_fit_test::square $div2 [lmap e $div2 {expr {$e + $period}}] $t $vdd] \
        [logic_fit_test::square $div4 [lmap e $div4 {expr {$e + 2 * $period}}] $t $vdd] \
        [logic_fit_test::square [list $fb] {} $t $vdd] \
        [logic_fit_test::square {2.0e-9} {4.5e-9} $t $vdd] \
        [logic_fit_test::square {-1e-9} [list $reset_fall] $t $vdd]]
}
set chain [logic_fit::chain_timing [logic_fit_test::temporary $text] $vdd 0.5e-9]
check_near "steady delay in ps" [expr {[dict get $chain steady_delay] * 1e12}] 230 1
check_near "release delay in ns" [expr {[dict get $chain release_delay] * 1e9}] [expr {($fb - $reset_fall) * 1e9}] 1e-3
check_near "retime delay in ps" [expr {[dict get $chain retime_delay] * 1e12}] 100 1
check_near "tank frequency with the 3 ps correction in GHz" [expr {[dict get $chain frequency] / 1e9}] \
    [expr {6.4 * (1 + (2 * $logic_fit_test::pi * 6.4e9 * 3e-12) ** 2 / 12)}] 1e-4
check_near "tank amplitude" [dict get $chain amplitude] 0.8 1e-3
check_error "a missing chain table fails" {logic_fit::chain_timing [file join $logic_fit_test::scratch none.txt] $vdd 0}
check_error "a chain table whose reset never falls fails" \
    {logic_fit::chain_timing [logic_fit_test::temporary [regsub -all -line { \S+$} $text " 1.2"]] $vdd 0.5e-9}

puts "  SPICE numbers"
check_near "20f" [logic_fit::spice_number 20f] 20e-15 1e-24
check_near "1.5meg" [logic_fit::spice_number 1.5meg] 1.5e6 1e-6
check_error "twenty" {logic_fit::spice_number twenty}

puts "  deck logs"
check "a log with warnings only passes" {![catch {logic_fit::check_log deck deck.log "Warning: gmin stepping failed\nNo. of Data Rows : 20\n"}]}
check "a warning that the kit's debug output runs into passes" \
    {![catch {logic_fit::check_log deck deck.log "OSDI(debug) 1.Warning: model check\n"}]}
check_error "an error line fails" {logic_fit::check_log deck deck.log "Error: unknown subckt: xdut\n"}
check_error "an error that the kit's debug output runs into fails" \
    {logic_fit::check_log deck deck.log "OSDI(debug) 1.error: no such model\n"}
check_error "timestep too small fails" {logic_fit::check_log deck deck.log "doAnalyses: TRAN:  Timestep too small\n"}
check_error "an interrupted transient fails" {logic_fit::check_log deck deck.log "tran simulation interrupted\n"}
check "an interrupted transient passes when the deck stops it" \
    {![catch {logic_fit::check_log deck deck.log "tran simulation interrupted\n" 1}]}
check_error "a missing include fails even when the deck stops" \
    {logic_fit::check_log deck deck.log "cannot open file model.inc\n" 1}

puts "  first lock window run"
set errors [logic_fit::first_window_errors]
check "the first run places every error on both sides" {[llength $errors] == 2 * [llength $logic_fit::window_first]}
check "its errors fall from fb late to fb early" {$errors eq [lsort -real -decreasing $errors] &&
    [lindex $errors 0] == [tcl::mathfunc::max {*}$logic_fit::window_first] &&
    [lindex $errors end] == -[tcl::mathfunc::max {*}$logic_fit::window_first]}

file delete -force $logic_fit_test::scratch
