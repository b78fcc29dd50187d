# Reference-cycle average tests

source [file join [file dirname [file normalize [info script]]] .. scripts cycle_average.tcl]

namespace eval cycle_average_test {
    variable period 5e-9
    variable step 10e-12
}

# vctrl with a pump pulse each cycle and a fast ripple
# The pulse is 300 ps wide and starts 200 ps after each edge, as the pump's pulse does in lock.
proc cycle_average_test::waveform {cycles base pulses {ripple 0.0}} {
    variable period
    variable step
    set times {}
    set values {}
    set count [expr {int(round($cycles * $period / $step)) + 5}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * $step}]
        set k [expr {min(int(floor($t / $period)), $cycles - 1)}]
        set u [expr {$t - $k * $period}]
        set v [expr {$base + $ripple * sin(2 * 3.14159265358979 * 12.6e9 * $t)}]
        if {$u >= 200e-12 && $u < 500e-12} {
            set v [expr {$v + [lindex $pulses $k]}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc cycle_average_test::edges {cycles} {
    variable period
    set edges {}
    for {set k 0} {$k <= $cycles} {incr k} {
        lappend edges [expr {$k * $period}]
    }
    return $edges
}

namespace eval cycle_average_test {
    puts "  known answer: 40 mV pulses of 300 ps every 5 ns on 0.6 V"
    lassign [waveform 6 0.6 [lrepeat 6 0.04]] times values
    set cycles [cycle_average::averages $times [cycle_average::integral $times $values] [edges 6]]
    check "six whole cycles" {[llength $cycles] == 6}
    check_near "average of the third cycle in V" [lindex $cycles 2 2] 0.6024 1e-5
    check_near "third cycle starts at 10 ns" [lindex $cycles 2 0] 10e-9 1e-15
    check_near "ripple in mV" [expr {1e3 * [cycle_average::ripple $times $values $cycles 4]}] 40.0 0.01

    puts "  a 12.6 GHz ripple of 30 mV peak-to-peak averages out"
    lassign [waveform 6 0.6 [lrepeat 6 0.0] 0.015] times values
    set cycles [cycle_average::averages $times [cycle_average::integral $times $values] [edges 6]]
    check_near "average with the ripple in V" [lindex $cycles 3 2] 0.6 2e-5
    check_near "ripple is the fast ripple in mV" [expr {1e3 * [cycle_average::ripple $times $values $cycles 4]}] 30.0 0.3

    puts "  a moving average over two ripple periods keeps the pulses and drops the ripple"
    set window [expr {2.0 / 12.6e9}]
    lassign [waveform 6 0.6 [lrepeat 6 0.0] 0.015] times values
    lassign [cycle_average::smooth $times [cycle_average::integral $times $values] $window] smooth_times smooth_values
    check_near "ripple left after smoothing, in mV" [expr {1e3 * [cycle_average::ripple $smooth_times $smooth_values [lrange $cycles 0 end-1] 4]}] 0.0 0.5
    lassign [waveform 6 0.6 [lrepeat 6 0.04] 0.015] times values
    lassign [cycle_average::smooth $times [cycle_average::integral $times $values] $window] smooth_times smooth_values
    check_near "pulse kept after smoothing, in mV" [expr {1e3 * [cycle_average::ripple $smooth_times $smooth_values [lrange $cycles 0 end-1] 4]}] 40.0 0.5
    check_near "smoothing keeps the level in V" [lindex $smooth_values 100] 0.6 1e-4
    check_error "window of zero" {cycle_average::smooth $times [cycle_average::integral $times $values] 0}
    check_error "window longer than the samples" {cycle_average::smooth {0 1e-12} {0 1e-12} 1e-9}

    puts "  a falling pulse gives a lower average"
    lassign [waveform 6 0.6 [lrepeat 6 -0.04]] times values
    set cycles [cycle_average::averages $times [cycle_average::integral $times $values] [edges 6]]
    check_near "average with down pulses in V" [lindex $cycles 1 2] 0.5976 1e-5

    puts "  the largest ripple in either order"
    lassign [waveform 6 0.6 {0.01 0.01 0.03 0.05 0.02 0.03}] times values
    set cycles [cycle_average::averages $times [cycle_average::integral $times $values] [edges 6]]
    check_near "largest last, in mV" [expr {1e3 * [cycle_average::ripple $times $values $cycles 4]}] 50.0 0.01
    lassign [waveform 6 0.6 {0.01 0.01 0.05 0.03 0.02 0.03}] times values
    set cycles [cycle_average::averages $times [cycle_average::integral $times $values] [edges 6]]
    check_near "largest first, in mV" [expr {1e3 * [cycle_average::ripple $times $values $cycles 4]}] 50.0 0.01
    check_near "only the last cycles count, in mV" [expr {1e3 * [cycle_average::ripple $times $values $cycles 3]}] 30.0 0.01

    puts "  edges between samples"
    set shifted {}
    foreach edge [edges 6] {
        lappend shifted [expr {$edge + 3e-12}]
    }
    lassign [waveform 6 0.6 [lrepeat 6 0.04]] times values
    set cycles [cycle_average::averages $times [cycle_average::integral $times $values] $shifted]
    check "six whole cycles inside the samples" {[llength $cycles] == 6}
    check_near "average with shifted edges in V" [lindex $cycles 2 2] 0.6024 1e-5

    puts "  table and ripple line"
    set path [file join [file dirname [file normalize [info script]]] .. build tests cycle_average.txt]
    file mkdir [file dirname $path]
    cycle_average::write_table $path $cycles 0.0123 4
    check_near "ripple read back in mV" [cycle_average::read_ripple $path] 12.3 1e-6
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    check "one row a cycle after two header lines" {[llength $lines] == 8}
    check "first row at the middle of its cycle" {[lindex $lines 2] eq "2.503 0.602400"}

    puts "  missing or garbled input"
    check_error "no samples" {cycle_average::integral {} {}}
    check_error "one sample" {cycle_average::integral {0} {0.6}}
    check_error "unequal lengths" {cycle_average::integral {0 1e-9 2e-9} {0.6 0.6}}
    check_error "non-numeric value" {cycle_average::integral {0 1e-9 2e-9} {0.6 nan? 0.6}}
    check_error "time going back" {cycle_average::integral {0 2e-9 1e-9} {0.6 0.6 0.6}}
    check_error "one edge inside" {cycle_average::averages {0 1e-9 2e-9} {0 1 2} {1e-9 5e-9}}
    check_error "garbled edge" {cycle_average::averages {0 1e-9 2e-9} {0 1 2} {0 x 2e-9}}
    check_error "edges out of order" {cycle_average::averages {0 1e-9 2e-9} {0 1 2} {0 2e-9 1e-9}}
    check_error "too few cycles for the ripple" {cycle_average::ripple $times $values $cycles 40}
    check_error "no table" {cycle_average::read_ripple [file join [file dirname $path] no_such_table.txt]}
    set channel [open $path w]
    puts $channel "# time_ns vctrl_v"
    puts $channel "5.0 0.6"
    close $channel
    check_error "table without its ripple" {cycle_average::read_ripple $path}
    file delete $path
}
