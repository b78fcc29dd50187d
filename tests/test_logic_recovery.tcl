# Logic recovery test

set recovery_root [file dirname $here]
set recovery_build [file join $recovery_root build logic recovery]
set recovery_bench [file join $recovery_root benches logic recovery_tb.sv]
set recovery_source [file join $recovery_root logic coilclk_ctrl.sv]
set recovery_faults [file join $here faults recovery]
file mkdir $recovery_build

# Compile the bench around one source, run one group and return the log
proc recovery_run {source name group} {
    set vvp [file join $::recovery_build $name.vvp]
    exec iverilog -g2012 -o $vvp $source $::recovery_bench 2>@1
    return [exec vvp -n $vvp +group=$group 2>@1]
}

proc recovery_failures {log} {
    if {![regexp {recovery_failures = (\d+)} $log -> count]} {
        error "no recovery_failures line"
    }
    return $count
}

# Run the design as it is
puts "  running recovery_tb on logic/coilclk_ctrl.sv"
set log [recovery_run $recovery_source recovery_tb all]
foreach line [split $log "\n"] {
    if {[string match "  FAIL  *" $line]} { puts "  $line" }
}
set count [recovery_failures $log]
check "recovery as written (recovery_failures = $count)" {$count == 0}
foreach group {lock window count slip range tail} {
    check "recovery_tb runs the $group group" {[string match "*pass  $group: *" $log]}
}

# A group the bench does not have must fail
set log [recovery_run $recovery_source recovery_no_group nothing]
check "an unknown group fails" {[recovery_failures $log] > 0}

# Apply each planted patch to a copy and expect the checks of its rule to fail
set planted {
    lock_cycles_32 lock {{lock: declared 130} {lock: not declared}}
    lock_cycles_32 slip {{slip: 0.095% beyond reach searches}}
    window_rule_missing window {{window: new search 512 cycles after lock} {window: new search 512 cycles after a release}}
    window_timer_kept window {{window: no search after losses}}
    count_rule_missing count {{count: two counts above} {count: two counts below}}
    count_sign_ignored count {{count: counts one edge below, then one above}}
    count_windows_apart count {{count: jitter across the sampling edge}}
    range_no_stop range {{range: stops in band 15}}
    range_restarts_itself range {{range: no search, calibration or release}}
    range_write_ignored range {{range: a register write starts the sequence again}}
    range_tail_kept range {{range: tail at its reset code}}
    range_status_missing range {{range: stops in band 15 with STATUS bit 7 set}}
    tail_reads_in_use tail {{tail: TAIL reads back 45}}
    used_reads_register tail {{tail: address 8 reads the tail in use}}
}
foreach {name group expected} $planted {
    set patch [file join $recovery_faults $name.patch]
    set copy [file join $recovery_build recovery_$name.sv]
    set channel [open $patch]
    set comment [gets $channel]
    close $channel
    check "$name.patch says it is a deliberate test bug" {[string match "Deliberate test bug:*" $comment]}
    if {[catch {exec patch -s -o $copy $recovery_source $patch 2>@1} message]} {
        check "$name.patch applies ($message)" 0
        continue
    }
    puts "  running the $group group of recovery_tb on a copy with $name.patch"
    if {[catch {recovery_run $copy recovery_$name $group} log]} {
        check "$name runs ($log)" 0
        continue
    }
    foreach name_start $expected {
        check "$name fails '$name_start'" {[string match "*FAIL  $name_start*" $log]}
    }
}
