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

puts "  bad arguments"
check_error "partial filter" {loop_figures --r 12e3}
check_error "non-numeric gain" {loop_figures --kvco fast}
