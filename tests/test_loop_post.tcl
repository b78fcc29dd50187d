# Loop bench figures

source [file join [file dirname $here] scripts loop_post.tcl]
set scratch [file join [file dirname $here] build tests loop_post]
file mkdir $scratch

proc write_log {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read a known transient time and length
set log [file join $scratch known.log]
write_log $log "Doing analysis\nTransient analysis time = 0.5\nloop_stop_ns = 1000\nTransient analysis time = 1234.5\n"
check_near "last transient time is taken" [loop_post::cpu_seconds $log] 1234.5 1e-9
check_near "simulated length" [loop_post::simulated_ns $log] 1000 1e-9

# Reject a missing, garbled or zero time
check_error "missing log fails" { loop_post::cpu_seconds [file join $scratch none.log] }
write_log $log "Transient analysis time = fast\n"
check_error "garbled time fails" { loop_post::cpu_seconds $log }
write_log $log "Transient analysis time = 0\n"
check_error "zero time fails" { loop_post::cpu_seconds $log }
write_log $log "nothing here\n"
check_error "missing length fails" { loop_post::simulated_ns $log }
