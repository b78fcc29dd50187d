# Loop bench figures

source [file join [file dirname [file normalize [info script]]] lock_time.tcl]

namespace eval loop_post {}

# Read the transient CPU time that rusage printed
proc loop_post::cpu_seconds {log_path} {
    if {![file readable $log_path]} {
        error "no simulator log at $log_path"
    }
    set channel [open $log_path]
    set text [read $channel]
    close $channel
    set matches [regexp -all -inline -line {^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)} $text]
    if {[llength $matches] == 0} {
        error "the log has no 'Transient analysis time' line"
    }
    set seconds [lindex $matches end]
    if {![string is double -strict $seconds] || $seconds <= 0} {
        error "unreadable transient time '$seconds'"
    }
    return $seconds
}

# Read the simulated length that the deck printed
proc loop_post::simulated_ns {log_path} {
    set channel [open $log_path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*loop_stop_ns\s*=\s*([0-9.eE+-]+)} $text -> value]} {
        error "the log has no loop_stop_ns line"
    }
    return $value
}

proc loop_post::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set log [file join $folder run.log]

    # Measure lock on the phase-error waveform
    puts stderr "loop_post: reading edges in $folder"
    set result [lock_time::measure [file join $folder loop_edges.txt] \
        vdd $env(SIGNOFF_VDD) table [file join $folder phase_error.txt]]
    puts [format "lock_time_ns = %.2f" [dict get $result lock_time_ns]]
    puts [format "phase_error_release_ps = %.1f" [dict get $result phase_error_release_ps]]
    puts [format "settled_phase_error_ps = %.2f" [dict get $result static_phase_error_ps]]
    puts [format "release_ns = %.2f" [dict get $result release_ns]]

    # Report the CPU cost
    set seconds [cpu_seconds $log]
    set length [simulated_ns $log]
    puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]
    puts [format "cpu_s_per_ns = %.3f" [expr {$seconds / $length}]]
}

if {[info script] eq $::argv0} {
    if {[catch {loop_post::main} message]} {
        puts stderr "loop_post: $message"
        exit 1
    }
}
