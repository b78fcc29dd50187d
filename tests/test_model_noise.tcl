# Jitter estimate tests

source [file join [file dirname [file normalize [info script]]] .. scripts model_noise.tcl]

namespace eval model_noise_test {
    variable pi [expr {acos(-1)}]
}

# Write case files under build/tests, which the last line of this file removes
set model_noise_test::scratch [file join [file dirname [file normalize [info script]]] .. build tests model_noise]
file mkdir $model_noise_test::scratch
proc model_noise_test::temporary {text} {
    variable scratch
    return [case_file $scratch $text]
}

# Crossing times of a tank kicked by a known sensitivity
# Each kick k advances the phase by gamma(theta_k) q_k and starts a recovery of recovery times
# that step, decaying with tau. A kick's phase counts the advance of the kicks before it. Rising
# crossings come offset late by the asymmetry.
proc model_noise_test::kicked_crossings {kicks period gamma tau recovery asymmetry stop} {
    variable pi
    set steps {}
    foreach kick $kicks {
        set time [dict get $kick time]
        set advance [advance $kicks $steps $time $tau $recovery]
        set theta [expr {2 * $pi * ($time - 1e-9) / $period + $advance}]
        lappend steps [expr {[{*}$gamma $theta] * [dict get $kick charge]}]
    }
    set result {}
    set n 0
    while 1 {
        set index [expr {$n / 2.0}]
        set t [expr {1e-9 + $period * $index + ($n % 2 == 0 ? $asymmetry : 0.0)}]
        if {$t > $stop} {
            break
        }
        set shift [advance $kicks $steps $t $tau $recovery]
        lappend result $index [expr {$t - $shift * $period / (2 * $pi)}]
        incr n
    }
    return $result
}

# Phase advance at a time from the kicks before it
proc model_noise_test::advance {kicks steps t tau recovery} {
    set shift 0.0
    foreach kick $kicks step $steps {
        set time [dict get $kick time]
        if {$step ne "" && $time < $t} {
            set shift [expr {$shift + $step * (1 + $recovery * exp(-($t - $time) / $tau))}]
        }
    }
    return $shift
}

proc model_noise_test::sine_gamma {theta} {
    return [expr {2e12 * sin($theta + 0.4) + 1e11}]
}

puts "  kick schedule"
set period 156.25e-12
set kicks [model_noise::kick_schedule 5e-9 $period 20 5e-15 8]
check "22 kicks" {[llength $kicks] == 22}
check "the last kick carries twice the charge" {[dict get [lindex $kicks end] charge] == 10e-15}
check "the one before it carries the charge" {[dict get [lindex $kicks end-1] charge] == 5e-15}
check_near "kicks step by 8.05 periods" [expr {([dict get [lindex $kicks 1] time] - [dict get [lindex $kicks 0] time]) / $period}] 8.05 1e-9
check_near "kick 20 repeats the first phase" \
    [expr {fmod(([dict get [lindex $kicks 20] time] - 5e-9) / $period, 1.0)}] 0.0 1e-9
check_error "a negative period fails" {model_noise::kick_schedule 5e-9 -1e-12 20 5e-15 8}
check_error "a period that isn't a number fails" {model_noise::kick_schedule 5e-9 fast 20 5e-15 8}
set pwl [model_noise::kick_pwl [lrange $kicks 0 1] 2e-12]
check_near "a 5 fC triangle of 2 ps peaks at 5 mA" [lindex $pwl 5] 5e-3 1e-12
check_error "overlapping kicks fail" {model_noise::kick_pwl [list [dict create time 1e-9 charge 1e-15] [dict create time 1.001e-9 charge 1e-15]] 2e-12}

puts "  zero crossings of a sine"
set times {}
set values {}
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i * 1e-12}]
    lappend times $t
    lappend values [expr {sin(2 * $model_noise_test::pi * ($t - 0.1e-9) / $period)}]
}
set crossings [model_noise::indexed_crossings $times $values]
check "first crossing falls at index -0.5" {[lindex $crossings 0] == -0.5}
check_near "first falling crossing at 21.875 ps" [expr {[lindex $crossings 1] * 1e12}] 21.875 0.05
check "first rising crossing at index 0" {[lindex $crossings 2] == 0.0}
check_near "rising crossing at 100 ps" [expr {[lindex $crossings 3] * 1e12}] 100.0 0.05
check "rising times take whole indices only" {[llength [model_noise::rising_times $crossings]] == [llength $crossings] / 4}
check_error "a flat record fails" {model_noise::indexed_crossings {0 1 2 3} {1 1 1 1}}

puts "  sensitivity from kicked crossings, sinusoid of 2e12 rad/C and a mean of 1e11"
set kicks [model_noise::kick_schedule 2e-9 $period 20 5e-15 8]
set stop [expr {[dict get [lindex $kicks end] time] + 1.5e-9}]
set crossings [model_noise_test::kicked_crossings $kicks $period model_noise_test::sine_gamma 0.37e-9 -0.3 3e-15 $stop]
set fit [model_noise::recovery_fit $crossings $kicks 0.15e-9 20e-12 0.05e-9 3e-9]
check_near "recovery time constant in ns" [expr {[dict get $fit tau] * 1e9}] 0.37 0.01
set summary [model_noise::isf_summary [dict get $fit steps]]
check_near "rms in 1e12 rad/C" [expr {[dict get $summary rms] / 1e12}] [expr {sqrt(2.0 + 0.01)}] 0.02
check_near "mean in 1e12 rad/C" [expr {[dict get $summary dc] / 1e12}] 0.1 0.01
check_near "linear, so the double kick reads 0% off" [dict get $summary linearity_pct] 0.0 1.0
set step [lindex [dict get $fit steps] 0]
check_near "first kick's sensitivity" [expr {[dict get $step gamma] / 1e12}] \
    [expr {[model_noise_test::sine_gamma [dict get $step theta]] / 1e12}] 0.01
check_near "sensitivity interpolated at 1.17 rad, its peak" \
    [expr {[model_noise::isf_at [dict get $summary table] [expr {$model_noise_test::pi / 2 - 0.4}]] / 1e12}] 2.1 0.04
set wrong [model_noise::kick_fit $crossings $kicks 1.5e-9 0.15e-9 20e-12]
check "a wrong time constant leaves a larger residual" {[lindex $wrong 1] > 10 * [dict get $fit residual]}
check_error "kicks that leave a gap fail" {model_noise::isf_summary [lrange [dict get $fit steps] 0 9]}
set misread [lreplace [dict get $fit steps] end end [dict replace [lindex [dict get $fit steps] end] \
    gamma [expr {[dict get [lindex [dict get $fit steps] end] gamma] + 0.15 * [dict get $summary rms]}]]]
check_error "a double kick 15% of the rms off fails" {model_noise::isf_summary $misread}
set drifted [model_noise::kick_schedule 2e-9 [expr {$period * 0.9995}] 20 5e-15 8]
set crossings [model_noise_test::kicked_crossings $drifted $period model_noise_test::sine_gamma 0.37e-9 -0.3 3e-15 $stop]
set fit [model_noise::recovery_fit $crossings $drifted 0.15e-9 20e-12 0.05e-9 3e-9]
check "kicks timed on a period 0.05% short still cover the cycle" {[catch {model_noise::isf_summary [dict get $fit steps]}] == 0}
check_error "a time constant range that misses fails" {model_noise::recovery_fit $crossings $kicks 0.15e-9 20e-12 1e-9 3e-9}

puts "  spectra with spaced names and repeated columns"
set text " frequency         frequency         inoise_spectrum   onoise_n.x.m1.n onoise_n.x.m1.n_flicker onoise_n.x.m1.n_flicker onoise_n.x.r1.nr1 onoise_n.x.r1.nr1_1/f noise onoise_spectrum\n"
append text " 1e4 1e4 5 3e-20 0 2e-20 1e-20 2e-21 4e-20\n 1e5 1e5 5 2e-20 0 1e-20 1e-20 1e-21 3e-20\n"
set spectra [model_noise::read_spectra [model_noise_test::temporary $text]]
check "two frequencies" {[dict get $spectra frequencies] eq {1e4 1e5}}
check "a name with a space is one column" {[dict exists [dict get $spectra columns] "onoise_n.x.r1.nr1_1/f noise"]}
set devices [model_noise::device_totals $spectra]
check "two devices without their parts" {[lsort [dict keys $devices]] eq {n.x.m1.n n.x.r1.nr1}}
check "device values kept" {[dict get $devices n.x.m1.n] eq {3e-20 2e-20}}
set bad [string map {"4e-20\n" "5e-20\n"} $text]
check_error "devices that miss the total fail" {model_noise::device_totals [model_noise::read_spectra [model_noise_test::temporary $bad]]}
check_error "a garbled value fails" {model_noise::read_spectra [model_noise_test::temporary [string map {2e-21 2x-21} $text]]}
check_error "a short row fails" {model_noise::read_spectra [model_noise_test::temporary [string map {" 4e-20\n" "\n"} $text]]}
check_error "a missing file fails" {model_noise::read_spectra [file join $model_noise_test::scratch none.txt]}
check "block of a core device" {[model_noise::device_block n.xip.xvco.xm1.nsg13_lv_nmos] eq "xvco"}
check "block of a coil resistor" {[model_noise::device_block r.xcoil.rp] eq "xcoil"}
check "block of a code driver" {[model_noise::device_block r.rtail0] eq "drivers"}
set sums [model_noise::block_sums [dict create n.xip.xa.m1.n {1 2} n.xip.xa.m2.n {3 4} n.xip.xb.m1.n {5 6}]]
check "block sums" {[dict get $sums xa] eq {4 6} && [dict get $sums xb] eq {5 6}}
check_error "a missing block fails" {model_noise::add_blocks $sums {xa xc} 2}

puts "  oscillator phase noise, known answers"
set gammas {}
set shaped {}
set count 16
for {set j 0} {$j < $count} {incr j} {
    set theta [expr {2 * $model_noise_test::pi * $j / $count}]
    lappend gammas [expr {1e12 * cos($theta)}]
    lappend shaped [expr {(1 + cos($theta)) ** 2}]
}
set offsets {1e5 1e6}
set white_runs {}
set carrier_runs {}
foreach gamma $gammas {
    lappend white_runs [dict create n.xip.xvco.m1.n {1e-22 1e-22}]
    lappend carrier_runs [dict create n.xip.xvco.m1.n {1e-22}]
}
set result [model_noise::oscillator_phase_noise $gammas $offsets $white_runs $carrier_runs]
set expected [expr {0.5 * 1e24 * 1e-22 / (2 * $model_noise_test::pi * 1e6) ** 2}]
check_near "white source: mean(gamma^2) S / (2 pi df)^2 at 1 MHz, relative" [expr {[lindex [dict get $result xvco] 1] / $expected}] 1.0 1e-9
check_near "and 20 dB more at 100 kHz" [expr {[lindex [dict get $result xvco] 0] / [lindex [dict get $result xvco] 1]}] 100.0 1e-6
set slow_runs {}
set carrier_runs {}
foreach shape $shaped {
    lappend slow_runs [dict create n.xip.xvco.m1.n [list [expr {1e-20 * $shape}] [expr {1e-20 * $shape}]]]
    lappend carrier_runs [dict create n.xip.xvco.m1.n {0.0}]
}
set result [model_noise::oscillator_phase_noise $gammas $offsets $slow_runs $carrier_runs]
set expected [expr {0.25 * 1e24 * 1e-20 / (2 * $model_noise_test::pi * 1e6) ** 2}]
check_near "slow noise shaped (1 + cos)^2 under gamma cos: mean term A^2 S0 / 4, relative" \
    [expr {[lindex [dict get $result xvco] 1] / $expected}] 1.0 1e-9
check_error "a negative noise value fails" {model_noise::oscillator_phase_noise $gammas $offsets \
    [lreplace $white_runs 0 0 [dict create n.xip.xvco.m1.n {-1e-22 1e-22}]] $carrier_runs}
check_error "runs that name different devices fail" {model_noise::oscillator_phase_noise $gammas $offsets \
    [lreplace $white_runs 0 0 [dict create n.xip.xvco.m2.n {1e-22 1e-22}]] $carrier_runs}
check_error "too few phases fail" {model_noise::oscillator_phase_noise {1 2} $offsets [lrange $white_runs 0 1] [lrange $carrier_runs 0 1]}
set coil [model_noise::stationary_phase_noise 1e11 1e12 {1e6} {4e-21} 1e-22]
set expected [expr {(1e22 * 4e-21 + (1e24 - 1e22) * 1e-22) / (2 * $model_noise_test::pi * 1e6) ** 2}]
check_near "stationary source: mean through dc, the rest at the carrier, relative" [expr {[lindex $coil 0] / $expected}] 1.0 1e-9
check_near "phase noise of 2e-12 rad^2/Hz is -120 dBc/Hz" [model_noise::dbc_at {1e5 1e7} {2e-10 2e-14} 1e6] -120.0 1e-9
check_error "an offset outside the table fails" {model_noise::dbc_at {1e5 1e7} {2e-10 2e-14} 1e8}

puts "  pump gating"
set frequencies {1e4 1e6 1e8 1e9 2e10}
set flat [lrepeat 5 1e-22]
set none [lrepeat 5 1e-40]
set gated [model_noise::pump_spectrum 0.03 200e6 $frequencies $flat $none {1e6}]
set folded 0.0
for {set n 1} {$n <= 100} {incr n} {
    set x [expr {$model_noise_test::pi * $n * 0.03}]
    set folded [expr {$folded + 2 * 0.03 ** 2 * (sin($x) / $x) ** 2}]
}
check_near "flat on-state noise gated at 3%: d^2 and 100 harmonics, relative" \
    [expr {[lindex $gated 0] / ((0.03 ** 2 + $folded) * 1e-22)}] 1.0 1e-6
check_near "which is within 5% of d times the noise" [expr {[lindex $gated 0] / 3e-24}] 1.0 0.05
set slow [list 1e-18 1e-22 1e-22 1e-22 1e-22]
set gated [model_noise::pump_spectrum 0.03 200e6 $frequencies $slow $none {1e4}]
check_near "slow noise passes as d^2, relative" [expr {([lindex $gated 0] - $folded * 1e-22) / (9e-4 * 1e-18)}] 1.0 1e-6
set idle [model_noise::pump_spectrum 0.03 200e6 $frequencies $none [lrepeat 5 5e-25] {1e6}]
check_near "idle noise adds whole" [expr {[lindex $idle 0] / 5e-25}] 1.0 1e-6
check_error "a duty of 1 fails" {model_noise::pump_spectrum 1.0 200e6 $frequencies $flat $flat {1e6}}
check_error "a spectrum below the reference fails" {model_noise::pump_spectrum 0.03 200e6 {1e4 1e6} {1 1} {1 1} {1e5}}

puts "  integrals and interpolation on log scales"
check_near "1/f^2 from 1 to 10 kHz: 0.9e-3 relative" \
    [expr {[model_noise::integrate_spectrum {1e3 1e4} {1e-6 1e-8}] / 9e-4}] 1.0 1e-9
check_near "1/f from 1 kHz to 1 MHz: ln(1000)" [model_noise::integrate_spectrum {1e3 1e6} {1e-3 1e-6}] [expr {log(1000.0)}] 1e-9
check_near "flat" [model_noise::integrate_spectrum {1 2 4} {3 3 3}] 9.0 1e-9
check_error "falling frequencies fail" {model_noise::integrate_spectrum {2 1} {1 1}}
check_near "1/f^2 midway on a log scale" [model_noise::spectrum_at {1e3 1e5} {1 1e-4} 1e4] 1e-2 1e-12
check_error "a frequency outside fails" {model_noise::spectrum_at {1e3 1e5} {1 1e-4} 1e6}

puts "  edge timing"
set flat_spectrum [lrepeat 3 1e-22]
set event [dict create instance x net out mode slewing slew 2e10 swing 1.2]
set timing [model_noise::edge_timing $event {1e4 1e9 1e11} $flat_spectrum 400e-6 0.0 {1e6} 200e6 1e9]
set time [expr {1.2 / 4e10}]
check_near "integrating node: S t / (2 I^2), in fs" [expr {[dict get $timing sigma] * 1e15}] \
    [expr {sqrt(1e-22 * $time / (2 * 400e-6 ** 2)) * 1e15}] 1e-6
check_near "capacitance I / slew, in fF" [expr {[dict get $timing capacitance] * 1e15}] 20.0 1e-9
check_near "sampled once a period: 2 sigma^2 / f_ref" [lindex [dict get $timing sequence] 0] \
    [expr {2 * [dict get $timing sigma] ** 2 / 200e6}] 1e-40
set held [model_noise::edge_timing $event {1e4 1e9 1e11} $flat_spectrum -400e-6 0.1 {1e6} 200e6 1e9]
set capacitance 20e-15
check_near "fast node settles to S / (4 g C), over the slew, in fs" [expr {[dict get $held sigma] * 1e15}] \
    [expr {sqrt(1e-22 / (4 * 0.1 * $capacitance)) / 2e10 * 1e15}] 0.01
set regenerating [model_noise::edge_timing $event {1e4 1e9 1e11} $flat_spectrum 400e-6 -1e-3 {1e6} 200e6 1e9]
check "a regenerating node grows past the integrator" {[dict get $regenerating sigma] > [dict get $timing sigma]}
set flicker [model_noise::edge_timing $event {1e4 1e9 1e11} {1e-17 1e-22 1e-22} 400e-6 0.0 {1e4} 200e6 1e9]
check_near "slow noise: (t / I)^2 S, relative" \
    [expr {([lindex [dict get $flicker sequence] 0] - 2 * [dict get $flicker sigma] ** 2 / 200e6) / (($time / 400e-6) ** 2 * (1e-17 - 1e-22))}] 1.0 1e-9
set coupled [dict create instance x net {p n} mode coupled slew 1e10 swing 1.0]
set timing [model_noise::edge_timing $coupled {1e4 1e11} {1e-17 1e-17} 0 0 {1e6} 200e6 1e9]
check_near "coupled node: integrated voltage over the slew, in fs" [expr {[dict get $timing sigma] * 1e15}] \
    [expr {sqrt(1e-17 * (1e11 - 1e4)) / 1e10 * 1e15}] 1e-6
check_error "a slewing node without current fails" {model_noise::edge_timing $event {1e4 1e9 1e11} $flat_spectrum 0.0 0.0 {1e6} 200e6 1e9}
check_error "an edge without slew fails" {model_noise::edge_timing [dict replace $event slew 0] {1e4 1e9 1e11} $flat_spectrum 1e-4 0.0 {1e6} 200e6 1e9}

puts "  nets of a block"
set block [dict create ports {vdd vss a y} lines {
    {xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u}
    {xn1 y a mid vss sg13_lv_nmos w=1u l=0.13u}
    {xn2 mid b vss vss sg13_lv_nmos w=1u l=0.13u}
    {xr b vss vss rppd w=1u l=2u b=0}
    {cw y vss 2f}}]
check "held: ports and gate or passive nets, not the stack node" {[model_noise::held_nets $block {vdd vss}] eq {a y b}}
check "roles of a MOS" {[model_noise::element_nodes {xp y a vdd vdd sg13_lv_pmos w=1u}] eq {{y channel} {a gate} {vdd channel} {vdd bulk}}}
check_error "a MOS with three nodes fails" {model_noise::element_nodes {xp y a vdd sg13_lv_pmos w=1u}}
check_error "an unknown element fails" {model_noise::element_nodes {q1 a b c npn}}
set path [model_noise_test::temporary ".subckt inv vdd vss a y\nxp y a vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends inv\n.subckt top vdd vss in out\nx1 vdd vss in out inv\n.ends top\n"]
check "subcircuit ports" {[dict get [model_noise::subckt $path inv] ports] eq {vdd vss a y}}
check "top instance" {[model_noise::top_instance $path top x1] eq {cell inv nets {vdd vss in out}}}
check_error "a missing subcircuit fails" {model_noise::subckt $path nand}
check_error "a missing instance fails" {model_noise::top_instance $path top x2}
check "port net of the part" {[model_noise::net_vector x1 {vdd vss a y} {vdd vss in out} a {in}] eq "v(in)"}
check "port net inside the part" {[model_noise::net_vector x1 {vdd vss a y} {vdd vss in out} y {in}] eq "v(xip.out)"}
check "internal net" {[model_noise::net_vector x1 {vdd vss a y} {vdd vss in out} mid {in}] eq "v(xip.x1.mid)"}

puts "  edges walked back along a path"
proc model_noise_test::ramp {times at direction} {
    set values {}
    foreach t $times {
        set level [expr {min(max(($t - $at) / 20e-12 + 0.5, 0.0), 1.0) * 1.2}]
        lappend values [expr {$direction eq "rise" ? $level : 1.2 - $level}]
    }
    return $values
}
set times {}
for {set i 0} {$i <= 1000} {incr i} {
    lappend times [expr {$i * 1e-12}]
}
set record [dict create time $times v(a) [model_noise_test::ramp $times 300e-12 rise] \
    v(b) [model_noise_test::ramp $times 330e-12 fall] v(c) [model_noise_test::ramp $times 365e-12 rise]]
set blocks [dict create x1 [dict create held {a b c} vectors {a v(a) b v(b) c v(c)}]]
set events [model_noise::path_events $record $blocks {{x1 a rise slewing} {x1 b fall slewing} {x1 c rise slewing}} 0.0]
check_near "a crosses at 300 ps" [expr {[dict get [lindex $events 0] time] * 1e12}] 300.0 1e-6
check_near "b crosses at 330 ps" [expr {[dict get [lindex $events 1] time] * 1e12}] 330.0 1e-6
check_near "slew 1.2 V in 20 ps" [expr {[dict get [lindex $events 2] slew] * 1e-12}] 0.06 1e-9
check_near "b held at 0.6 V at its own crossing" [dict get [lindex $events 1] voltages b] 0.6 1e-9
check_near "c held low at b's crossing" [dict get [lindex $events 1] voltages c] 0.0 1e-9
check_error "a net that only rises fails as a fall" {model_noise::path_events $record $blocks {{x1 a fall slewing} {x1 c rise slewing}} 0.0}
proc model_noise_test::square {times period delay} {
    set values {}
    foreach t $times {
        set phase [expr {fmod($t - $delay + 10 * $period, $period) / $period}]
        lappend values [expr {$phase < 0.5 ? 1.2 : 0.0}]
    }
    return $values
}
set periodic [dict create time $times v(a) [model_noise_test::square $times 200e-12 100e-12] \
    v(b) [model_noise_test::square $times 200e-12 130e-12]]
set blocks [dict create x1 [dict create held {a b} vectors {a v(a) b v(b)}]]
set events [model_noise::path_events $periodic $blocks {{x1 a rise slewing} {x1 b rise slewing}} 0.0]
check_near "periodic: b's last rise 30 ps after a's" \
    [expr {([dict get [lindex $events 1] time] - [dict get [lindex $events 0] time]) * 1e12}] 30.0 1.0
check_error "periodic: the wrong edge of a leads by more than half its period" \
    {model_noise::path_events $periodic $blocks {{x1 a fall slewing} {x1 b rise slewing}} 0.0}
check_error "a net that never crosses fails" {model_noise::path_events $record $blocks {{x1 a rise slewing}} 0.5e-9}
set flat [dict replace $record v(b) [lrepeat [llength $times] 0.6]]
check_error "a net that barely moves fails" {model_noise::path_events $flat [dict create x1 [dict create held {a b c} vectors {a v(a) b v(b) c v(c)}]] {{x1 a rise slewing} {x1 b fall slewing}} 0.0}
check_error "a path element without mode fails" {model_noise::path_events $record $blocks {{x1 a rise}} 0.0}

puts "  a coupled net takes its driver's nearest crossing, in both orders"
set record [dict create time $times v(a) [model_noise_test::ramp $times 300e-12 rise] \
    v(b) [model_noise_test::ramp $times 296e-12 rise]]
set blocks [dict create x1 [dict create held {a b} vectors {a v(a) b v(b)}]]
set events [model_noise::path_events $record $blocks {{x1 a rise slewing} {x1 b rise coupled}} 0.0]
check_near "driver crosses after the coupled net" [expr {[dict get [lindex $events 0] time] * 1e12}] 300.0 1e-6
set record [dict create time $times v(a) [model_noise_test::ramp $times 290e-12 rise] \
    v(b) [model_noise_test::ramp $times 296e-12 rise]]
set events [model_noise::path_events $record $blocks {{x1 a rise slewing} {x1 b rise coupled}} 0.0]
check_near "driver crosses before the coupled net" [expr {[dict get [lindex $events 0] time] * 1e12}] 290.0 1e-6

puts "  inputs of the estimate"
set loop [dict create kvco_hz_per_v 312e6 icp_a 418e-6 r_ohm 8086 c1_f 19.0e-12 c2_f 0.597e-12 delay_s 0.6e-9 \
    reference_hz 200e6 divide 32 band 8 tail 20 vctrl_v 0.567 reset_pulse_s 147e-12 vpreset_v 0.609]
check "the tt values pass" {[catch {model_noise::check_loop $loop}] == 0}
check_error "a missing key fails" {model_noise::check_loop [dict remove $loop icp_a]}
check_error "a value that isn't a number fails" {model_noise::check_loop [dict replace $loop r_ohm 8k]}
check_error "a band past 15 fails" {model_noise::check_loop [dict replace $loop band 16]}
check_error "a negative gain fails" {model_noise::check_loop [dict replace $loop kvco_hz_per_v -1e8]}
check_error "a reset pulse as long as the period fails" {model_noise::check_loop [dict replace $loop reset_pulse_s 5e-9]}
check_error "a list that isn't a dictionary fails" {model_noise::check_loop {1 2 3}}
set header [model_noise_test::temporary "* corner\n.param vdd=1.2\n"]
check_error "the measurement fails without its files" {model_noise::measure $model_noise_test::scratch \
    [file join $model_noise_test::scratch none.spice] $header 1.2 $loop}

file delete -force $model_noise_test::scratch
