#!/usr/bin/env tclsh
# CPU time by bench

namespace eval bench_cpu {}

# Take the CPU figure of one run from its log
proc bench_cpu::run_seconds {folder} {
    set logs [lsort [glob -nocomplain -directory $folder -types f run.log command.log]]
    if {[llength $logs] == 0} {
        error "$folder holds no run.log or command.log"
    }
    set text ""
    foreach log $logs {
        set channel [open $log]
        append text [read $channel] \n
        close $channel
    }

    # Command benches print one total; decks print one cpu_s line
    set totals [regexp -all -inline -line {^total_cpu_s = (\S+)\s*$} $text]
    set singles [regexp -all -inline -line {^cpu_s = (\S+)\s*$} $text]
    if {[llength $totals] == 2} {
        set value [lindex $totals 1]
    } elseif {[llength $totals] == 0 && [llength $singles] == 2} {
        set value [lindex $singles 1]
    } else {
        error "$folder: expected one total_cpu_s or one cpu_s line, found [expr {[llength $totals] / 2}] and [expr {[llength $singles] / 2}]"
    }
    if {![string is double -strict $value] || $value < 0} {
        error "$folder: CPU figure '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Sum the runs of every bench under a signoff output folder
proc bench_cpu::summary {out} {
    set spec [file join $out spec]
    if {![file isdirectory $spec]} {
        error "$out has no spec folder"
    }
    set result {}
    foreach bench [lsort [glob -nocomplain -directory $spec -types d *]] {
        set runs [lsort [glob -nocomplain -directory $bench -types d *]]
        if {[llength $runs] == 0} {
            continue
        }
        set total 0.0
        set largest -1.0
        set largest_run ""
        foreach run $runs {
            set seconds [run_seconds $run]
            set total [expr {$total + $seconds}]
            if {$seconds > $largest} {
                set largest $seconds
                set largest_run [file tail $run]
            }
        }
        dict set result [file tail $bench] [dict create runs [llength $runs] cpu_s $total \
            largest_s $largest largest_run $largest_run]
    }
    if {[dict size $result] == 0} {
        error "$spec holds no bench runs"
    }
    return $result
}

# Print one line a bench and the sum
proc bench_cpu::report {out} {
    set all 0.0
    dict for {bench figures} [summary $out] {
        dict with figures {
            puts [format "bench_cpu: %-12s %3d runs %8.1f CPU s (%5.1f min), largest %.1f s (%s)" \
                $bench $runs $cpu_s [expr {$cpu_s / 60}] $largest_s $largest_run]
            set all [expr {$all + $cpu_s}]
        }
    }
    puts [format "bench_cpu: all benches %.1f CPU s (%.1f min)" $all [expr {$all / 60}]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: bench_cpu.tcl SIGNOFF_OUTPUT_FOLDER"
        exit 2
    }
    if {[catch {bench_cpu::report [lindex $argv 0]} message]} {
        puts stderr "bench_cpu: error: $message"
        exit 1
    }
}
