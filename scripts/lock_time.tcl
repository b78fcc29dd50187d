#!/usr/bin/env tclsh
# Lock time from a phase-error record

namespace eval lock_time {
    variable defaults {
        vdd 1.2
        window_ps 20
        settled_cycles 20
        locked_cycles 40
        table ""
    }
}

proc lock_time::say {message} {
    puts stderr "lock_time: $message"
}

# Read a wrdata table into edge lists
proc lock_time::read_edges {path threshold} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set data [read $channel]
    close $channel

    set ref_edges {}
    set fb_edges {}
    set release_times {}
    set rows 0
    set columns 0
    set line_number 0

    foreach line [split $data "\n"] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }

        # Take the column count from the first row
        if {$columns == 0} {
            if {[catch {llength $line} columns] || $columns < 6 || $columns % 2} {
                error "$path line $line_number: expected time and value pairs for ref, fb and hold, found '[string range $line 0 60]'"
            }
            set format [string repeat "%g " $columns]%s
            set names {t_ref v_ref t_fb v_fb t_hold v_hold}
            for {set i 6} {$i < $columns} {incr i} {
                lappend names unused
            }
            lappend names extra
        }

        # Reject short, long or non-numeric rows
        if {[scan $line $format {*}$names] != $columns} {
            error "$path line $line_number: expected $columns numbers, found '[string range $line 0 60]'"
        }

        # Find threshold crossings against the previous row
        if {[incr rows] > 1} {
            if {$last_ref < $threshold && $v_ref >= $threshold} {
                lappend ref_edges [expr {$time_ref + ($threshold - $last_ref) * ($t_ref - $time_ref) / ($v_ref - $last_ref)}]
            }
            if {$last_fb < $threshold && $v_fb >= $threshold} {
                lappend fb_edges [expr {$time_fb + ($threshold - $last_fb) * ($t_fb - $time_fb) / ($v_fb - $last_fb)}]
            }
            if {$last_hold > $threshold && $v_hold <= $threshold} {
                lappend release_times [expr {$time_hold + ($threshold - $last_hold) * ($t_hold - $time_hold) / ($v_hold - $last_hold)}]
            }
        }
        set time_ref $t_ref
        set last_ref $v_ref
        set time_fb $t_fb
        set last_fb $v_fb
        set time_hold $t_hold
        set last_hold $v_hold
    }

    if {$rows == 0} {
        error "$path holds no data rows"
    }
    return [list $rows $ref_edges $fb_edges $release_times]
}

# Pair each ref edge with the nearest fb edge
proc lock_time::pair_edges {ref_edges fb_edges} {
    set pairs {}
    set count [llength $fb_edges]
    if {$count == 0} {
        return $pairs
    }
    set j 0
    foreach t_ref $ref_edges {
        while {$j + 1 < $count
               && abs([lindex $fb_edges [expr {$j + 1}]] - $t_ref) <= abs([lindex $fb_edges $j] - $t_ref)} {
            incr j
        }
        lappend pairs $t_ref [expr {[lindex $fb_edges $j] - $t_ref}]
    }
    return $pairs
}

# Measure lock time, release error and static error
proc lock_time::measure {path args} {
    variable defaults
    foreach key [dict keys $args] {
        if {![dict exists $defaults $key]} {
            error "unknown option '$key'"
        }
    }
    set options [dict merge $defaults $args]
    dict with options {}

    set threshold [expr {$vdd / 2.0}]
    set window [expr {$window_ps * 1e-12}]

    lassign [read_edges $path $threshold] rows ref_edges fb_edges release_times
    say "read $rows rows, [llength $ref_edges] ref edges, [llength $fb_edges] fb edges"

    if {[llength $release_times] == 0} {
        error "hold never falls through [format %.3g $threshold] V, so there is no release"
    }
    set release [lindex $release_times 0]

    # Keep the pairs whose ref edge follows the release
    set times {}
    set errors {}
    foreach {t_ref error_s} [pair_edges $ref_edges $fb_edges] {
        if {$t_ref > $release} {
            lappend times $t_ref
            lappend errors $error_s
        }
    }
    set cycles [llength $errors]
    say "release at [format %.3f [expr {$release * 1e9}]] ns, $cycles reference cycles after it"
    set needed [expr {max($settled_cycles, $locked_cycles)}]
    if {$cycles < $needed} {
        error "only $cycles reference cycles after release, at least $needed are needed"
    }

    # Average the last cycles for the settled value
    set total 0.0
    foreach value [lrange $errors end-[expr {$settled_cycles - 1}] end] {
        set total [expr {$total + $value}]
    }
    set settled [expr {$total / $settled_cycles}]

    # Walk back from the end while the error stays in the window
    set first $cycles
    for {set i [expr {$cycles - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $errors $i] - $settled) > $window} {
            break
        }
        set first $i
    }
    set following [expr {$cycles - $first}]
    if {$following < $locked_cycles} {
        error "phase error settles only $following reference cycles before the end, at least $locked_cycles are needed"
    }

    # Write the phase-error table
    if {$table ne ""} {
        set channel [open $table w]
        foreach t $times value $errors {
            puts $channel [format "%.6e %.6e" $t $value]
        }
        close $channel
        say "wrote $cycles phase errors to $table"
    }

    return [dict create \
        lock_time_ns [expr {([lindex $times $first] - $release) * 1e9}] \
        phase_error_release_ps [expr {[lindex $errors 0] * 1e12}] \
        static_phase_error_ps [expr {$settled * 1e12}] \
        release_ns [expr {$release * 1e9}] \
        cycles $cycles]
}

proc lock_time::usage {} {
    return "usage: lock_time.tcl ?-vdd V? ?-window_ps PS? ?-table FILE? EDGES_FILE"
}

proc lock_time::main {argv} {
    set options {}
    set path ""

    # Parse the command line
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -vdd - -window_ps - -table {
                if {![llength $argv]} {
                    error "$word needs a value\n[usage]"
                }
                set argv [lassign $argv value]
                dict set options [string range $word 1 end] $value
            }
            default {
                if {[string match -* $word] || $path ne ""} {
                    error "unexpected argument '$word'\n[usage]"
                }
                set path $word
            }
        }
    }
    if {$path eq ""} {
        error [usage]
    }

    set result [measure $path {*}$options]
    puts [format "lock_time_ns = %.2f" [dict get $result lock_time_ns]]
    puts [format "phase_error_release_ps = %.1f" [dict get $result phase_error_release_ps]]
    puts [format "static_phase_error_ps = %.2f" [dict get $result static_phase_error_ps]]
}

if {[info script] eq $::argv0} {
    if {[catch {lock_time::main $::argv} message]} {
        puts stderr "lock_time: $message"
        exit 1
    }
}
