# Loop equation tests

set loop_script [file join [file dirname [file normalize [info script]]] .. model loop.py]

# Run loop.py and collect its figures
proc loop_figures {args} {
    global loop_script
    set python [auto_execok python3]
    if {$python eq ""} {
        error "python3 not found"
    }
    set figures {}
    foreach line [split [exec {*}$python $loop_script {*}$args] "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

puts "  design point at 250 MHz/V and 400 uA"
set figures [loop_figures --kvco 250e6 --icp 400e-6]
check_near "designed R in kOhm" [dict get $figures r_kohm] 12.2 0.1
check_near "designed C1 in pF" [dict get $figures c1_pf] 10.85 0.05
check_near "designed C2 in pF" [dict get $figures c2_pf] 0.278 0.003
check_near "designed crossover in MHz" [dict get $figures crossover_mhz] 6.0 0.01
check_near "designed zero in MHz" [dict get $figures zero_mhz] 1.2 0.01
check_near "designed pole in MHz" [dict get $figures pole_mhz] 48.0 0.1

puts "  drawn filter, 12 kOhm, 11 pF and 0.28 pF"
set figures [loop_figures --kvco 250e6 --icp 400e-6 --r 12e3 --c1 11e-12 --c2 0.28e-12]
check_near "crossover in MHz" [dict get $figures crossover_mhz] 5.90 0.03
check_near "phase margin with 3 ns of delay" [dict get $figures phase_margin_deg] 65.15 0.3
check_near "loop delay in ns" [dict get $figures loop_delay_ns] 3.0 0.001
check "closed-loop bandwidth above crossover" {[dict get $figures closed_loop_bandwidth_mhz] > [dict get $figures crossover_mhz]}

puts "  gain 1.5 times nominal"
set high [loop_figures --kvco 375e6 --icp 400e-6 --r 12e3 --c1 11e-12 --c2 0.28e-12]
check "crossover rises with gain" {[dict get $high crossover_mhz] > 1.4 * [dict get $figures crossover_mhz]}
check "phase margin at least 60 degrees" {[dict get $high phase_margin_deg] >= 60}

puts "  fitted loop at tt, 316 MHz/V, 418 uA, 20.2 pF, 0.578 pF and 3.06 ns, three resistors"
# The answers come from the phase summed by hand: atan(w R C1) - atan(w R C1 C2 / (C1 + C2)) - w T.
set fitted {--kvco 316e6 --icp 418e-6 --divide 32 --c1 20.2e-12 --c2 0.578e-12 --reference 200e6 --divider-delay 0.56e-9}
foreach {resistance margin crossover} {3e3 41.01 2.681 300 2.28 2.247 100 -0.89 2.244} {
    set figures [loop_figures {*}$fitted --r $resistance]
    check_near "margin at $resistance Ohm in degrees" [dict get $figures phase_margin_deg] $margin 0.1
    check_near "crossover at $resistance Ohm in MHz" [dict get $figures crossover_mhz] $crossover 0.005
}
check "100 Ohm leaves a negative margin" {[dict get $figures phase_margin_deg] < 0}
check_error "a phase beyond -360 degrees at the crossover fails" {loop_figures {*}$fitted --r 100 --kvco 3.16e12}

puts "  bad arguments"
check_error "partial filter" {loop_figures --r 12e3}
check_error "non-numeric gain" {loop_figures --kvco fast}
check_error "negative C1" {loop_figures --kvco 316e6 --icp 418e-6 --r 3e3 --c1=-20.2e-12 --c2 0.578e-12}
check_error "zero C2" {loop_figures --kvco 316e6 --icp 418e-6 --r 3e3 --c1 20.2e-12 --c2 0}
check_error "C2 not a number" {loop_figures --kvco 316e6 --icp 418e-6 --r 3e3 --c1 20.2e-12 --c2 nan}
check_error "negative delay" {loop_figures --kvco 316e6 --icp 418e-6 --r 3e3 --c1 20.2e-12 --c2 0.578e-12 --divider-delay=-1e-9}
