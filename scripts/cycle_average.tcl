# Control voltage by reference cycle

namespace eval cycle_average {}

# Check that a sampled waveform is numeric and ordered in time
proc cycle_average::check_samples {times values} {
    if {[llength $times] < 2} {
        error "fewer than two samples"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set last ""
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "sample '$t $v' is not a pair of numbers"
        }
        if {$last ne "" && $t <= $last} {
            error "time does not increase at [format %.6g $t] s"
        }
        set last $t
    }
}

# Running integral of a sampled waveform, by trapezoids
proc cycle_average::integral {times values} {
    check_samples $times $values
    set sum 0.0
    set result [list $sum]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend result $sum
    }
    return $result
}

# Value at a time, interpolated between samples
proc cycle_average::value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times $low] || $t > [lindex $times $high]} {
        error "time [format %.6g $t] s is outside the samples"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Average over each interval between consecutive edges, from a running integral
# Returns start, end and average for every whole cycle inside the samples.
proc cycle_average::averages {times integrals edges} {
    check_samples $times $integrals
    set inside {}
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "edge '$edge' is not a number"
        }
        if {$edge >= [lindex $times 0] && $edge <= [lindex $times end]} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 2} {
        error "fewer than two edges inside the samples, so no whole cycle"
    }
    set result {}
    foreach start [lrange $inside 0 end-1] end [lrange $inside 1 end] {
        if {$end <= $start} {
            error "edges are not in increasing order at [format %.6g $end] s"
        }
        set area [expr {[value_at $times $integrals $end] - [value_at $times $integrals $start]}]
        lappend result [list $start $end [expr {$area / ($end - $start)}]]
    }
    return $result
}

# Moving average over a window, from a running integral
# Samples within half a window of either end are left out.
proc cycle_average::smooth {times integrals window} {
    check_samples $times $integrals
    if {![string is double -strict $window] || $window <= 0} {
        error "window '$window' is not a positive time"
    }
    set half [expr {0.5 * $window}]
    set first [expr {[lindex $times 0] + $half}]
    set last [expr {[lindex $times end] - $half}]
    set kept {}
    set values {}
    foreach t $times {
        if {$t >= $first && $t <= $last} {
            lappend kept $t
            lappend values [expr {([value_at $times $integrals [expr {$t + $half}]]
                                   - [value_at $times $integrals [expr {$t - $half}]]) / $window}]
        }
    }
    if {[llength $kept] < 2} {
        error "the window is longer than the samples"
    }
    return [list $kept $values]
}

# Largest peak-to-peak within one cycle over the last cycles
proc cycle_average::ripple {times values cycles count} {
    check_samples $times $values
    if {[llength $cycles] < $count} {
        error "only [llength $cycles] cycles, at least $count are needed for the ripple"
    }
    set largest 0.0
    set index 0
    foreach cycle [lrange $cycles end-[expr {$count - 1}] end] {
        lassign $cycle start end
        set low [value_at $times $values $start]
        set high $low
        while {$index < [llength $times] && [lindex $times $index] < $start} {
            incr index
        }
        while {$index < [llength $times] && [lindex $times $index] <= $end} {
            set v [lindex $values $index]
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
            incr index
        }
        set last [value_at $times $values $end]
        set low [expr {min($low, $last)}]
        set high [expr {max($high, $last)}]
        set largest [expr {max($largest, $high - $low)}]
    }
    return $largest
}

# Write the cycle averages for the plot, the ripple in the first line
proc cycle_average::write_table {path cycles ripple count} {
    set channel [open $path w]
    puts $channel [format "# vctrl averaged over each reference cycle, ripple_mv = %.3f within a cycle over the last %d" \
        [expr {$ripple * 1e3}] $count]
    puts $channel "# time_ns vctrl_v"
    foreach cycle $cycles {
        lassign $cycle start end average
        puts $channel [format "%.3f %.6f" [expr {0.5 * ($start + $end) * 1e9}] $average]
    }
    close $channel
}

# Read the ripple back from a written table
proc cycle_average::read_ripple {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    if {![regexp {ripple_mv = ([-+0-9.eE]+)} $first -> value] || ![string is double -strict $value]} {
        error "$path names no ripple in its first line"
    }
    return $value
}
