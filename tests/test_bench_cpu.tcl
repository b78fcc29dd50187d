# CPU summary tests

source [file join [file dirname [file normalize [info script]]] .. scripts bench_cpu.tcl]

set cpu_build [file join [file dirname [file dirname [file normalize [info script]]]] build tests bench_cpu]

# Write a run folder with one log
proc cpu_run {root bench run log text} {
    set folder [file join $root spec $bench $run]
    file mkdir $folder
    set channel [open [file join $folder $log] w]
    puts -nonewline $channel $text
    close $channel
}

# known answer, largest run in either order
puts "  known answer"
set root [file join $cpu_build known]
file delete -force $root
cpu_run $root amplitude tt_band_0 run.log "tank\ncpu_s = 90\nerror_pct = 1\n"
cpu_run $root amplitude tt_band_1 run.log "cpu_s = 150\n"
cpu_run $root amplitude tt_band_2 run.log "cpu_s = 60\n"
cpu_run $root loop tt command.log "cycles_cpu_s = 400\ntotal_cpu_s = 750.5\n"
set result [bench_cpu::summary $root]
check_near "amplitude total" [dict get $result amplitude cpu_s] 300 1e-9
check "amplitude runs" {[dict get $result amplitude runs] == 3}
check "largest amplitude run" {[dict get $result amplitude largest_run] eq "tt_band_1"}
check_near "loop total from total_cpu_s" [dict get $result loop cpu_s] 750.5 1e-9

# a run without a CPU figure fails
puts "  missing and garbled figures"
set root [file join $cpu_build missing]
file delete -force $root
cpu_run $root vco tt run.log "coverage_low_ghz = 6.1\n"
check_error "run without cpu_s fails" {bench_cpu::summary $root}

set root [file join $cpu_build garbled]
file delete -force $root
cpu_run $root vco tt run.log "cpu_s = 1O.5\n"
check_error "garbled cpu_s fails" {bench_cpu::summary $root}

set root [file join $cpu_build twice]
file delete -force $root
cpu_run $root vco tt run.log "cpu_s = 10\ncpu_s = 12\n"
check_error "two cpu_s lines in one run fail" {bench_cpu::summary $root}

check_error "missing folder fails" {bench_cpu::summary [file join $cpu_build nothing_here]}
