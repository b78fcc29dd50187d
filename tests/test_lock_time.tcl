# Lock-time measurement tests

source [file join [file dirname [file normalize [info script]]] .. scripts lock_time.tcl]

namespace eval lock_time_test {
    variable period 5e-9
    variable first_edge 1e-9
    variable sample 20e-12
    variable ramp 80e-12
    variable ref_high 2.5e-9
    variable fb_high 2.0e-9
    variable vdd 1.2
    variable files {}
}

# Clock level at a time after its rising ramp starts
proc lock_time_test::level {u high} {
    variable ramp
    variable vdd
    variable period
    if {$u < 0 || $u >= $period} {
        return 0.0
    }
    if {$u < $ramp} {
        return [expr {$vdd * $u / $ramp}]
    }
    if {$u < $high} {
        return $vdd
    }
    if {$u < $high + $ramp} {
        return [expr {$vdd * (1.0 - ($u - $high) / $ramp)}]
    }
    return 0.0
}

# Write a wrdata-style table of ref, fb and hold
# The fb clock has a shorter high time than ref, so a measurement on the wrong edge is caught.
proc lock_time_test::write_table {errors release} {
    variable period
    variable first_edge
    variable sample
    variable ramp
    variable ref_high
    variable fb_high
    variable vdd
    variable files

    set channel [file tempfile path lock_time_case.txt]
    lappend files $path
    set cycles [llength $errors]
    set stop [expr {$first_edge + $cycles * $period}]
    set steps [expr {int(round($stop / $sample))}]

    for {set n 0} {$n <= $steps} {incr n} {
        set t [expr {$n * $sample}]
        set k [expr {int(floor(($t - $first_edge) / $period))}]

        # Level of ref from its own cycle
        set v_ref [level [expr {$t - $first_edge - $k * $period}] $ref_high]

        # Level of fb from whichever shifted cycle covers this time
        set v_fb 0.0
        foreach j [list $k [expr {$k - 1}] [expr {$k + 1}]] {
            if {$j < 0 || $j >= $cycles} {
                continue
            }
            set start [expr {$first_edge + $j * $period + [lindex $errors $j]}]
            set u [expr {$t - $start}]
            if {$u >= 0 && $u < $period} {
                set v_fb [level $u $fb_high]
                break
            }
        }

        # Fall of hold over 100 ps from the release time
        if {$release eq "" || $t <= $release} {
            set v_hold $vdd
        } elseif {$t >= $release + 100e-12} {
            set v_hold 0.0
        } else {
            set v_hold [expr {$vdd * (1.0 - ($t - $release) / 100e-12)}]
        }

        puts $channel [format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e " \
            $t $v_ref $t $v_fb $t $v_hold]
    }
    close $channel
    return $path
}

# Phase errors of an exponential settling
proc lock_time_test::exponential {cycles release initial tau static} {
    variable period
    variable first_edge
    set errors {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t [expr {$first_edge + $k * $period}]
        if {$t <= $release} {
            lappend errors $initial
        } else {
            lappend errors [expr {$initial * exp(-($t - $release) / $tau) + $static}]
        }
    }
    return $errors
}

# Expected figures from the phase errors themselves
proc lock_time_test::expected {errors release} {
    variable period
    variable first_edge
    set hold_crossing [expr {$release + 50e-12}]
    set times {}
    set after {}
    for {set k 0} {$k < [llength $errors]} {incr k} {
        set t [expr {$first_edge + $k * $period + 40e-12}]
        if {$t > $hold_crossing} {
            lappend times $t
            lappend after [lindex $errors $k]
        }
    }
    set total 0.0
    foreach value [lrange $after end-19 end] {
        set total [expr {$total + $value}]
    }
    set settled [expr {$total / 20.0}]
    set first [llength $after]
    for {set i [expr {[llength $after] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $after $i] - $settled) > 20e-12} {
            break
        }
        set first $i
    }
    return [dict create \
        lock_time_ns [expr {([lindex $times $first] - $hold_crossing) * 1e9}] \
        phase_error_release_ps [expr {[lindex $after 0] * 1e12}] \
        static_phase_error_ps [expr {$settled * 1e12}]]
}

puts "  settling with fb late"
set release 10.3e-9
set errors [lock_time_test::exponential 140 $release 150e-12 60e-9 5e-12]
set path [lock_time_test::write_table $errors $release]
set expect [lock_time_test::expected $errors $release]
set result [lock_time::measure $path]
check_near "late lock time" [dict get $result lock_time_ns] [dict get $expect lock_time_ns] 0.5
check_near "late lock time within a cycle after tau ln(150/20)" [dict get $result lock_time_ns] 123.4 2.6
check_near "late release error" [dict get $result phase_error_release_ps] [dict get $expect phase_error_release_ps] 0.5
check "late release error is positive" {[dict get $result phase_error_release_ps] > 100}
check_near "late static error" [dict get $result static_phase_error_ps] [dict get $expect static_phase_error_ps] 0.05
check_near "late static error near its offset" [dict get $result static_phase_error_ps] 5.0 0.5

puts "  settling with fb early and a slower decay"
set errors [lock_time_test::exponential 140 $release -150e-12 120e-9 -8e-12]
set path [lock_time_test::write_table $errors $release]
set expect [lock_time_test::expected $errors $release]
set result [lock_time::measure $path]
check_near "early lock time" [dict get $result lock_time_ns] [dict get $expect lock_time_ns] 0.5
check "early lock time about twice the late one" {[dict get $result lock_time_ns] > 200}
check_near "early release error" [dict get $result phase_error_release_ps] [dict get $expect phase_error_release_ps] 0.5
check "early release error is negative" {[dict get $result phase_error_release_ps] < -100}
check_near "early static error" [dict get $result static_phase_error_ps] [dict get $expect static_phase_error_ps] 0.05
check "early static error is negative" {[dict get $result static_phase_error_ps] < -7}

puts "  phase-error table"
close [file tempfile table lock_time_table.txt]
lappend lock_time_test::files $table
set result [lock_time::measure $path table $table]
set channel [open $table r]
set rows [split [string trim [read $channel]] "\n"]
close $channel
check "table has a row per cycle" {[llength $rows] == [dict get $result cycles]}
check_near "table first error in ps" [expr {[lindex $rows 0 1] * 1e12}] [dict get $result phase_error_release_ps] 0.01

puts "  constant error with exactly enough cycles"
set path [lock_time_test::write_table [lrepeat 44 150e-12] 10.3e-9]
set result [lock_time::measure $path]
check_near "locked at the first edge with 42 cycles left" [dict get $result lock_time_ns] 0.69 0.01

puts "  runs that must fail"
set errors {}
for {set k 0} {$k < 140} {incr k} {
    lappend errors [expr {80e-12 * sin(2 * 3.14159265 * $k / 12.0)}]
}
set path [lock_time_test::write_table $errors $release]
check_error "undamped ringing" {lock_time::measure $path}

set errors [lock_time_test::exponential 140 $release 150e-12 60e-9 0]
lset errors end-30 60e-12
set path [lock_time_test::write_table $errors $release]
check_error "settles with fewer than 40 cycles left" {lock_time::measure $path}

set path [lock_time_test::write_table [lrepeat 140 150e-12] ""]
check_error "hold never released" {lock_time::measure $path}

set path [lock_time_test::write_table [lrepeat 41 150e-12] 10.3e-9]
check_error "39 cycles after release" {lock_time::measure $path}

puts "  missing and garbled files"
check_error "missing file" {lock_time::measure /nonexistent/edges.txt}

close [file tempfile empty lock_time_empty.txt]
lappend lock_time_test::files $empty
check_error "empty file" {lock_time::measure $empty}

set good [lock_time_test::write_table [lock_time_test::exponential 140 $release 150e-12 60e-9 0] $release]
set channel [open $good r]
set lines [split [read $channel] "\n"]
close $channel

proc lock_time_test::garble {lines index replacement} {
    variable files
    set channel [file tempfile path lock_time_garbled.txt]
    lappend files $path
    puts -nonewline $channel [join [lreplace $lines $index $index $replacement] "\n"]
    close $channel
    return $path
}

set path [lock_time_test::garble $lines 5000 "1.0e-7 0.0 1.0e-7 abc 1.0e-7 0.0"]
check_error "non-numeric value" {lock_time::measure $path}

set path [lock_time_test::garble $lines 5000 "1.0e-7 0.0 1.0e-7 0.0 1.0e-7"]
check_error "short row" {lock_time::measure $path}

set path [lock_time_test::garble $lines 5000 "1.0e-7 0.0 1.0e-7 0.0 1.0e-7 0.0 1.0e-7"]
check_error "long row" {lock_time::measure $path}

set path [lock_time_test::garble $lines 0 "time ref fb hold"]
check_error "header line" {lock_time::measure $path}

puts "  command line"
set script [file join [file dirname [file normalize [info script]]] .. scripts lock_time.tcl]
set output [exec [info nameofexecutable] $script $good 2>@1]
check "prints lock_time_ns" {[regexp {lock_time_ns = [0-9.]+} $output]}
check "prints phase_error_release_ps" {[regexp {phase_error_release_ps = [0-9.]+} $output]}
check "prints static_phase_error_ps" {[regexp {static_phase_error_ps = -?[0-9.]+} $output]}
check_error "exits non-zero on a missing file" {exec [info nameofexecutable] $script /nonexistent/edges.txt}

foreach path $lock_time_test::files {
    file delete $path
}
