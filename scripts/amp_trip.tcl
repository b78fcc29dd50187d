#!/usr/bin/env tclsh
# Amplitude trip point

source [file join [file dirname [file normalize [info script]]] amplitude_result.tcl]

namespace eval amp_trip {
    variable table_name amp_trip.txt
    variable columns {tank out clk code3 code2 code1 code0}

    # Skip the decisions while the path settles from rest
    variable settle_time 10e-9

    # Read a decision after the latch has settled and before the next edge
    variable read_after 1.9e-9

    # Average the tank cycles over the last 2 ns before an edge
    variable window 2e-9
    variable least_cycles 5
}

# Times at which a column falls through a level, interpolated between samples
proc amp_trip::falling_edges {rows index level} {
    set edges {}
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set before [lindex $rows [expr {$i - 1}]]
        set after [lindex $rows $i]
        set v0 [lindex $before $index]
        set v1 [lindex $after $index]
        if {$v0 >= $level && $v1 < $level} {
            set t0 [lindex $before 0]
            set t1 [lindex $after 0]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($v0 - $level) / ($v0 - $v1)}]
        }
    }
    return $edges
}

# Value of a column at the first sample at or after a time
proc amp_trip::value_at {rows index time} {
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            return [lindex $row $index]
        }
    }
    error "no sample at or after [format %.4g $time] s"
}

# One decision a falling clock edge after the settling time: {edge_time amplitude_v high}
proc amp_trip::decisions {rows vdd} {
    variable settle_time
    variable read_after
    variable window
    variable least_cycles
    set half [expr {$vdd / 2.0}]
    set end_time [lindex $rows end 0]
    set tank_rows {}
    foreach row $rows {
        lappend tank_rows [lrange $row 0 1]
    }
    set cycles [amplitude_result::cycle_amplitudes $tank_rows 0]
    set result {}
    foreach edge [falling_edges $rows 3 $half] {
        if {$edge < $settle_time} {
            continue
        }
        if {$edge + $read_after > $end_time} {
            break
        }
        set sum 0.0
        set count 0
        foreach cycle $cycles {
            if {[lindex $cycle 0] >= $edge - $window && [lindex $cycle 1] <= $edge} {
                set sum [expr {$sum + [lindex $cycle 2]}]
                incr count
            }
        }
        if {$count < $least_cycles} {
            error "only $count whole tank cycles in the [format %.3g [expr {1e9 * $window}]] ns before the edge at [format %.2f [expr {1e9 * $edge}]] ns"
        }
        set high [expr {[value_at $rows 2 [expr {$edge + $read_after}]] > $half}]
        lappend result [list $edge [expr {$sum / $count}] $high]
    }
    return $result
}

# Compute the trip from the decisions of one run
# The trip lies between the lowest amplitude read high and the highest read low, and is
# taken as their midpoint. A run with no decision on one side, or with a high decision
# below a low one, has no trip.
proc amp_trip::evaluate {text vdd} {
    variable columns
    set rows [amplitude_result::parse $text [llength $columns] amp_trip]
    set half [expr {$vdd / 2.0}]

    # code pins at the end of the run
    set code 0
    foreach index {4 5 6 7} {
        set code [expr {2 * $code + ([lindex $rows end $index] > $half)}]
    }
    set target [amplitude_result::target $code]

    set list [decisions $rows $vdd]
    set lowest_high Inf
    set highest_low -Inf
    foreach decision $list {
        lassign $decision edge amplitude high
        if {$high} {
            set lowest_high [expr {min($lowest_high, $amplitude)}]
        } else {
            set highest_low [expr {max($highest_low, $amplitude)}]
        }
    }
    if {$lowest_high == Inf} {
        error "none of [llength $list] decisions reads high, the trip is above the amplitudes tried"
    }
    if {$highest_low == -Inf} {
        error "none of [llength $list] decisions reads low, the trip is below the amplitudes tried"
    }
    if {$lowest_high <= $highest_low} {
        error [format "a decision reads high at %.4f V, below one that reads low at %.4f V" $lowest_high $highest_low]
    }
    set trip [expr {($lowest_high + $highest_low) / 2.0}]
    return [dict create code $code target_v $target trip_v $trip \
        trip_error_pct [expr {100.0 * ($trip - $target) / $target}] \
        interval_pct [expr {100.0 * ($lowest_high - $highest_low) / $target}] \
        decisions [llength $list]]
}

# Print the figures for signoff
proc amp_trip::main {arguments} {
    variable table_name
    if {[llength $arguments] >= 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "give the run folder as an argument or set SIGNOFF_DIR"
    }
    if {[llength $arguments] >= 2} {
        set vdd [lindex $arguments 1]
    } elseif {[info exists ::env(SIGNOFF_VDD)]} {
        set vdd $::env(SIGNOFF_VDD)
    } else {
        error "give the supply as an argument or set SIGNOFF_VDD"
    }
    set vdd [amplitude_result::number $vdd supply]
    puts "amp_trip: reading $folder"
    set result [evaluate [amplitude_result::read_file [file join $folder $table_name]] $vdd]
    puts [format "amp_trip: code %d, %d decisions, trip within an interval of %.2f%% of the target" \
        [dict get $result code] [dict get $result decisions] [dict get $result interval_pct]]
    puts [format "target_v = %.4f" [dict get $result target_v]]
    puts [format "trip_v = %.4f" [dict get $result trip_v]]
    puts [format "trip_error_pct = %.2f" [dict get $result trip_error_pct]]
}

if {[info script] eq $::argv0} {
    if {[catch {amp_trip::main $argv} message]} {
        puts stderr "amp_trip: error: $message"
        exit 1
    }
}
