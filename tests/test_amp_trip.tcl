# Amplitude trip tests

source [file join [file dirname [file normalize [info script]]] .. scripts amp_trip.tcl]

# A run of the trip bench: one tank level a clock cycle, set 2 ns after each falling edge,
# a 100 MHz clock falling at 5 ns + k 10 ns, and the comparator reading high whenever the
# level held at the edge is above trip_v. forced maps a cycle to a reading that overrides it.
proc trip_table {levels trip_v {code 11} {vdd 1.2} {forced {}}} {
    set text "time tank v(cmp_out) v(clk_logic) a3 a2 a1 a0\n"
    set step 6e-12
    set end_ns [expr {7 + 10 * ([llength $levels] - 1)}]
    set steps [expr {int($end_ns * 1e-9 / $step)}]
    set pins {}
    for {set b 3} {$b >= 0} {incr b -1} {
        lappend pins [expr {(($code >> $b) & 1) * $vdd}]
    }
    set out 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set time [expr {$i * $step}]
        set ns [expr {$time * 1e9}]
        set segment [expr {$ns < 7 ? 0 : int(($ns - 7) / 10) + 1}]
        set level [lindex $levels [expr {min($segment, [llength $levels] - 1)}]]
        set tank [expr {$level * sin(2 * 3.14159265358979 * 6.4e9 * $time + 0.7)}]

        # clock high for the first 5 ns of each 10 ns
        set phase [expr {fmod($ns, 10.0)}]
        set clk [expr {$phase < 5.0 ? $vdd : 0.0}]

        # the comparator output follows 0.3 ns after each falling edge
        if {$phase >= 5.3 && $phase < 5.3 + $step * 1e9} {
            set decided [lindex $levels $segment]
            set out [expr {$decided > $trip_v ? $vdd : 0.0}]
            if {[dict exists $forced $segment]} {
                set out [expr {[dict get $forced $segment] * $vdd}]
            }
        }
        append text [format "%.9e %.6e %.4f %.4f %s\n" $time $tank $out $clk [join $pins " "]]
    }
    return $text
}

# known answer: levels of a halving search around a trip at 0.80 V
set result [amp_trip::evaluate [trip_table {0.80 0.81 0.75 0.78 0.795 0.8025 0.79875 0.800625} 0.80] 1.2]
check "halving search, code 11" {[dict get $result code] == 11}
check_near "halving search, trip between 0.79875 and 0.800625 V" [dict get $result trip_v] 0.7996875 0.0003
check_near "halving search, error against 0.7933 V" [dict get $result trip_error_pct] [expr {100 * (0.7996875 / (0.5 + 11 * 0.4 / 15) - 1)}] 0.04
check "halving search, seven decisions after the settling time" {[dict get $result decisions] == 7}

# a trip below the target gives a negative error of the same size
set result [amp_trip::evaluate [trip_table {0.78 0.78 0.70 0.74 0.76 0.77 0.775 0.7825 0.77875} 0.7775] 1.2]
check_near "trip below target" [dict get $result trip_v] 0.776875 0.0003
check "trip below target, negative error" {[dict get $result trip_error_pct] < -2.0 && [dict get $result trip_error_pct] > -2.2}

# falling and rising ramps across one trip agree
set falling [amp_trip::evaluate [trip_table {0.90 0.90 0.88 0.86 0.84 0.82 0.80 0.78 0.76} 0.81] 1.2]
set rising [amp_trip::evaluate [trip_table {0.70 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84} 0.81] 1.2]
check_near "falling ramp, between 0.80 and 0.82 V" [dict get $falling trip_v] 0.81 0.0003
check_near "rising ramp, between 0.80 and 0.82 V" [dict get $rising trip_v] 0.81 0.0003

# the code sets the target
set result [amp_trip::evaluate [trip_table {0.92 0.92 0.96 0.88 0.90 0.91} 0.905 15] 1.2]
check_near "code 15, target 0.9 V" [dict get $result target_v] 0.9 1e-9
check_near "code 15, trip" [dict get $result trip_v] 0.905 0.0003

# the decision at 5 ns falls in the settling time and is left out
set result [amp_trip::evaluate [trip_table {0.95 0.81 0.75 0.78 0.795 0.8025 0.79875 0.800625} 0.80 11 1.2 {0 0}] 1.2]
check_near "settling decision left out" [dict get $result trip_v] 0.7996875 0.0003

# the supply sets the threshold of the clock and the decisions
set result [amp_trip::evaluate [trip_table {0.80 0.81 0.75 0.78 0.795 0.8025 0.79875 0.800625} 0.80 11 1.14] 1.14]
check_near "ss supply" [dict get $result trip_v] 0.7996875 0.0003

# runs that do not cross the trip, or cross it twice
check_error "every decision high" {amp_trip::evaluate [trip_table {0.90 0.90 0.88 0.86} 0.70] 1.2}
check_error "every decision low" {amp_trip::evaluate [trip_table {0.70 0.70 0.72 0.74} 0.90] 1.2}
check_error "high below low" {amp_trip::evaluate [trip_table {0.80 0.84 0.76 0.78 0.82} 0.79 11 1.2 {2 1}] 1.2}

# missing and garbled input
check_error "empty table" {amp_trip::evaluate "" 1.2}
check_error "header only" {amp_trip::evaluate "time tank v(cmp_out) v(clk_logic) a3 a2 a1 a0\n" 1.2}
set text [trip_table {0.80 0.81 0.75 0.78} 0.80]
check_error "garbled number" {amp_trip::evaluate [string map {"e-09 " "e-09x "} $text] 1.2}
check_error "missing column" {amp_trip::evaluate [regsub -all -line { \S+$} $text ""] 1.2}
set no_clock [regsub -all -line {^(\S+ \S+ \S+) \S+} $text {\1 1.2000}]
check_error "no clock edge" {amp_trip::evaluate $no_clock 1.2}
check_error "missing run folder" {amp_trip::main [list [file join [pwd] no_such_folder] 1.2]}
check_error "garbled supply" {amp_trip::main [list [pwd] 1.2V]}
