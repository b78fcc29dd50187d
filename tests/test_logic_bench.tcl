# Logic bench check tests

source [file join [file dirname [file normalize [info script]]] .. scripts logic_bench.tcl]

namespace eval logic_bench_test {
    variable scratch [file join [file dirname [file normalize [info script]]] .. build tests logic_bench]
}
file mkdir $logic_bench_test::scratch

# Write a case file under build/tests, which the last line of this file removes
proc logic_bench_test::temporary {text} {
    variable scratch
    return [case_file $scratch $text]
}

# A fit with known answers
# Band 7 runs at 6.4 GHz at 0.6 V, each band up is 1.25% slower, the gain is 300 MHz/V and the
# amplitude is 0.3 V + 20 mV a tail code in every band.
proc logic_bench_test::fit {} {
    set target [expr {1.0 / (6.4e9 * 6.4e9)}]
    set unit [expr {0.025 * $target}]
    set q1 [expr {-2.0 * 300e6 / pow(6.4e9, 3)}]
    set p0 [expr {$target - 7 * $unit - 0.6 * $q1}]
    return [dict create \
        inv_f2 [dict create p0 $p0 c0 $unit c1 [expr {2 * $unit}] c2 [expr {4 * $unit}] c3 [expr {8 * $unit}] \
                    q1 $q1 q2 0.0 q3 0.0 h 0.0 vmin 0.2 vmax 1.0 step_bias 0.0] \
        amplitude [dict create bands {0 15} codes {0 63} table {{0.3 1.56} {0.3 1.56}}] \
        pump [dict create vctrl {0.2 0.6 1.0} up {420e-6 400e-6 380e-6} down {380e-6 400e-6 420e-6}] \
        pfd [dict create clk_to_out 100e-12 reset_pulse 150e-12 window_early 500e-12 window_late 520e-12] \
        divider [dict create release_delay 4.7e-9 steady_delay 0.5e-9 fb_div2_delay 100e-12 \
                     logic_clock_delay 150e-12 retime_delay 100e-12 cvaractor 0.2e-12] \
        vpreset 0.6 cpu 1.0]
}

# A copy of a dict with one value changed
proc logic_bench_test::altered {data keys value} {
    dict set data {*}$keys $value
    return $data
}

# Records of a run from a list of {time_ns signal value}, every signal starting at 0 or as given
proc logic_bench_test::records {events {start {}}} {
    set names {ref_d fb_d clk_d hold_d cp_en_d det_en_d div_rst_d chain_rst_d locked_d cal_done_d
               cal_fail_d win_bad_d write_d band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d
               tail2_d tail1_d tail0_d amp3_d amp2_d amp1_d amp0_d rdata7_d rdata6_d rdata5_d rdata4_d
               rdata3_d rdata2_d rdata1_d rdata0_d}
    set records {}
    foreach name $names {
        dict set records $name [list 0.0 [expr {[dict exists $start $name] ? [dict get $start $name] : 0}]]
    }
    foreach event [lsort -real -index 0 $events] {
        lassign $event time name value
        dict lappend records $name [expr {$time * 1e-9}] $value
    }
    return $records
}

# Events that set a code's bits
proc logic_bench_test::code {time name value} {
    set bits [dict get {band 4 tail 6 amp 4 rdata 8} $name]
    set events {}
    for {set k 0} {$k < $bits} {incr k} {
        set prefix [expr {$name eq "amp" ? "amp" : $name}]
        lappend events [list $time ${prefix}[expr {$bits - 1 - $k}]_d [expr {($value >> ($bits - 1 - $k)) & 1}]]
    }
    return $events
}

# An automatic sequence on a 10 ns logic clock
# The bias wait ends at 150 ns, the first calibration in band 8 ends at tail first_tail, the
# search visits bands 4, 6, 7 and 8, the chosen band 7 calibrates to final_tail, the recount
# runs 25 cycles, and the loop releases at 1160 ns and locks at 1500 ns.
proc logic_bench_test::sequence {args} {
    set options [dict merge {first_band 8 first_tail 24 search_tail "" final_tail 25 move 0 lock 1
                             extra {} drop {}} $args]
    dict with options {}
    set events {}
    for {set t 5} {$t < 3000} {incr t 10} {
        lappend events [list $t clk_d 1] [list [expr {$t + 5}] clk_d 0]
    }
    for {set t 0} {$t < 3000} {incr t 5} {
        lappend events [list $t ref_d 1] [list [expr {$t + 2.5}] ref_d 0]
    }
    lappend events {*}[code 1 band 8] {*}[code 1 tail 23] {*}[code 1 amp 11]

    # First calibration
    lappend events {*}[code 150 band $first_band] [list 150 det_en_d 1]
    set time 170
    foreach tail {63 55 47 39 31 23 24} {
        lappend events {*}[code $time tail $tail]
        incr time 10
    }
    lappend events {*}[code 260 tail $first_tail] [list 260 det_en_d 0]

    # Search at the calibrated code
    lappend events {*}[code 300 band 4] {*}[code 400 band 6] {*}[code 500 band 7] {*}[code 600 band 8]
    if {$search_tail ne ""} {
        lappend events {*}[code 450 tail $search_tail]
    }
    lappend events {*}[code 700 band 7]

    # Calibration in the chosen band and the recount
    lappend events [list 800 det_en_d 1]
    set time 820
    foreach tail {63 55 47 39 31 23 24} {
        lappend events {*}[code $time tail $tail]
        incr time 10
    }
    lappend events {*}[code 900 tail $final_tail] [list 900 det_en_d 0] [list 900 cal_done_d 1]
    set release 1160
    if {$move} {
        lappend events {*}[code 1150 band 6] [list 1250 det_en_d 1]
        set time 1270
        foreach tail {63 55 47 39 31 23 24} {
            lappend events {*}[code $time tail $tail]
            incr time 10
        }
        lappend events {*}[code 1350 tail $final_tail] [list 1350 det_en_d 0]
        set release 1400
    }

    # Release and lock
    lappend events [list [expr {$release - 10}] div_rst_d 1] [list [expr {$release - 5}] chain_rst_d 1] \
        [list $release div_rst_d 0] [list $release hold_d 0] [list $release cp_en_d 1] \
        [list [expr {$release + 5}] chain_rst_d 0]
    for {set t [expr {$release + 9.9}]} {$t < 3000} {set t [expr {$t + 5}]} {
        lappend events [list $t fb_d 1] [list [expr {$t + 2.5}] fb_d 0]
    }
    if {$lock} {
        lappend events [list [expr {$release + 340}] locked_d 1]
    }
    lappend events {*}$extra
    set events [lmap event $events {expr {[lindex $event 1] in $drop ? [continue] : $event}}]
    return [records $events {hold_d 1 div_rst_d 1 chain_rst_d 1}]
}

# Analog rows every 5 ns with a constant vctrl, and one row changed
proc logic_bench_test::rows {vctrl {at ""} {value ""}} {
    set rows {}
    for {set t 0} {$t < 3000} {incr t 5} {
        set v [expr {$at ne "" && $t == $at ? $value : $vctrl}]
        lappend rows [list [expr {$t * 1e-9}] $v $v 6.4 0.8]
    }
    return $rows
}

# Names of the failed checks in an outcome
proc logic_bench_test::failed {outcome} {
    set names {}
    foreach result [lindex $outcome 0] {
        if {![lindex $result 1]} {
            lappend names [lindex $result 0]
        }
    }
    return $names
}

set fit [logic_bench_test::fit]
set context {reference 200e6 scale 1.0 window {0.35 0.85} tail_slack 1}

puts "  the fitted model"
check_near "band 7 at 0.6 V runs at 6.4 GHz" [expr {[logic_bench::frequency $fit 7 0.6 0.8] / 1e9}] 6.4 1e-9
check "band 8 runs 1.25% slower than band 7" \
    {abs([logic_bench::frequency $fit 7 0.6 0.8] / [logic_bench::frequency $fit 8 0.6 0.8] - 1.01242) < 2e-4}
check_near "band 7 reaches 6.4 GHz at 0.6 V" [logic_bench::vctrl_for $fit 7 0.8 6.4e9] 0.6 1e-6
check_near "band 8 needs 0.866 V" [logic_bench::vctrl_for $fit 8 0.8 6.4e9] 0.866 2e-3
check "band 5 can't reach 6.4 GHz" {[logic_bench::vctrl_for $fit 5 0.8 6.4e9] eq ""}
check_near "amplitude at code 25" [logic_bench::amplitude $fit 7 25] 0.8 1e-9
check_near "amplitude between codes" [logic_bench::amplitude $fit 7 24.5] 0.79 1e-9
check "lowest tail for target 11 (0.793 V) is 25" {[logic_bench::lowest_tail $fit 7 11 1.0] == 25}
check "0.8 of the amplitude needs code 35" {[logic_bench::lowest_tail $fit 7 11 0.8] == 35}
check "no code reaches at a tenth of the amplitude" {[logic_bench::lowest_tail $fit 7 11 0.1] == 64}
check_error "a fit without a pump fails" {logic_bench::check_fit [dict remove $fit pump]}
check_error "a fit with a garbled delay fails" {logic_bench::check_fit [logic_bench_test::altered $fit {divider release_delay} 4.7ns]}
check "the whole fit passes" {[logic_bench::check_fit $fit]}

puts "  band search on model counts"
set search [logic_bench::emulate_search $fit 25 1.0 0.6 200e6]
check "trials 8, 4, 6, 7 and the neighbour 6" {[lmap {band count} [dict get $search trials] {set band}] eq {8 4 6 7 6}}
check "four trials end in band 6" {[dict get $search four_trials] == 6}
check "the fifth trial keeps band 7" {[dict get $search chosen] == 7}
check_near "band 8 counts 6.3 slow at 200 MHz" \
    [expr {[logic_bench::window_count $fit 8 25 1.0 0.6 200e6] - 512}] -6.29 0.02
set edge [logic_bench::edge_reference $fit 25 11 0.6 {0.35 0.85} 195e6 205e6 0.05e6]
check "an edge reference keeps a reachable band over an unreachable four-trial band" {[llength $edge] == 3
    && [lindex $edge 1] != [lindex $edge 2]
    && [logic_bench::needed_vctrl $fit [lindex $edge 2] 11 [expr {32 * [lindex $edge 0]}]] ne ""}
set reaching [logic_bench::edge_reference $fit 25 11 0.6 {0.35 0.85} 195e6 205e6 0.05e6 0]
check "without the reach rule an edge reference still has the fifth trial override the four" \
    {[llength $reaching] == 3 && [lindex $reaching 1] != [lindex $reaching 2]}
check "no edge reference where the fifth trial must win by more counts than any band can" \
    {![llength [logic_bench::edge_reference $fit 25 11 0.6 {0.35 0.85} 195e6 205e6 0.05e6 0 600]]}
check "no edge reference in a window out of the model's range" \
    {![llength [logic_bench::edge_reference $fit 25 11 0.6 {1.1 1.2} 195e6 205e6 0.05e6]]}
set middle [logic_bench::recount_reference $fit 25 11 0.6 195e6 205e6 0.05e6 3 0.2 0.5]
check "the recount reference moves up from a fast count or down from a slow one" {[llength $middle] == 6
    && abs([lindex $middle 1] - [lindex $middle 2]) == 1 && [lindex $middle 3] > 3}
check "without an amplitude term no count is off by more than half a step, so no move is certain" \
    {[lindex $middle 3] < 3.3 && [lindex $middle 5] == 0}

puts "  model tables and deck values"
set table [split [string trim [logic_bench::pump_table $fit up 1.2]] "\n"]
check "up table holds the fitted current at 0.6 V" {[lsearch -exact [lindex $table end] 0.0004] >= 0}
check "up current falls to nothing at the supply" {[lindex [lindex $table end] end-1] == 0}
set table [split [string trim [logic_bench::pump_table $fit down 1.2]] "\n"]
check "down current falls to nothing at 0 V" {[lindex [lindex $table end] 1] == 0}
check_error "a garbled pump value fails" {logic_bench::pump_table [logic_bench_test::altered $fit {pump up} {1 x 2}] up 1.2}
check_error "falling pump levels fail" {logic_bench::pump_table [logic_bench_test::altered $fit {pump vctrl} {1.0 0.6 0.2}] up 1.2}
set table [split [string trim [logic_bench::amplitude_table $fit]] "\n"]
check "amplitude table covers 18 bands" {[lindex $table 2] == 18}
check_error "a short amplitude row fails" {logic_bench::table2d_text t {0 1} {0} {{1}}}
lassign [logic_bench::release_parameters $fit 200e6 2.4e-9] phase0 arm
check_near "start phase 3 pi/2 less 4.19 ns of a 5 ns turn" $phase0 \
    [expr {1.5 * acos(-1) - 2 * acos(-1) * 4.19 / 5.0 + 2 * acos(-1)}] 1e-9
check_near "armed 2.4 ns before the first edge" [expr {$arm * 1e9}] 1.79 1e-9
check_error "a release delay below the steady delay fails" \
    {logic_bench::release_parameters [logic_bench_test::altered $fit {divider release_delay} 0.4e-9] 200e6 2.4e-9}
check_error "a horizon over the period fails" {logic_bench::release_parameters $fit 200e6 6e-9}
set substitutions [logic_bench::model_substitutions $fit 1.2 200e6 2e-9]
check_near "late window sampled at 520 + 100 + 150 ps" [expr {[dict get $substitutions @LATE_DELAY@] * 1e12}] 770 1e-6
check_near "early window sampled at 500 + 100 + 150 ps" [expr {[dict get $substitutions @EARLY_DELAY@] * 1e12}] 750 1e-6
check_near "bridge delay leaves 201 ps of the steady delay to the edge timer" \
    [expr {[dict get $substitutions @FB_BRIDGE_DELAY@] * 1e12}] 299 1e-6

puts "  control script"
set script [logic_bench::control_script {{until locked} {write 2 14} {reference 205e6} {until after 1e-6}} \
    60e-6 200e6 200e6 1.2 2e-9 {}]
check "the first stop starts the transient" {[string first "tran 5n" $script] >= 0 && [string first "resume" $script] > [string first "tran 5n" $script]}
check "the write sets address 2 and data 14" {[string first "alter vaddr1 dc = 1.2" $script] > 0 && [string first "alter vdata3 dc = 1.2" $script] > 0 && [string first "alter vdata0 dc = 0" $script] > 0}
check "the reference moves 5 MHz up" {[string first "alter vfrequency dc = 0.005" $script] > 0}
check_error "a write before the first stop fails" {logic_bench::control_script {{write 2 14} {until locked}} 1e-6 200e6 200e6 1.2 2e-9 {}}
check_error "an unknown condition fails" {logic_bench::control_script {{until sideways}} 1e-6 200e6 200e6 1.2 2e-9 {}}
check_error "an address over 15 fails" {logic_bench::control_script {{until locked} {write 16 1}} 1e-6 200e6 200e6 1.2 2e-9 {}}
set script [logic_bench::control_script {{until locked} {read 4} {until cycles 100} {until held}} 60e-6 200e6 200e6 1.2 2e-9 {}]
check "a read sets address 4 without a write request" {[string first "alter vaddr2 dc = 1.2" $script] > 0 && [string first "alter vaddr0 dc = 0" $script] > 0 && [string first "vrequest" $script] < 0}
check "100 logic cycles at 200 MHz wait 1 us" {[string first "let target = now + 1.000000e-06" $script] > 0}
check "held waits for hold to rise" {[string first "stop when v(hold) > 0.6" $script] > 0}
check_error "a read before the first stop fails" {logic_bench::control_script {{read 4} {until locked}} 1e-6 200e6 200e6 1.2 2e-9 {}}
check_error "a read of address 16 fails" {logic_bench::control_script {{until locked} {read 16}} 1e-6 200e6 200e6 1.2 2e-9 {}}
check_error "a garbled cycle count fails" {logic_bench::control_script {{until cycles 1e3}} 1e-6 200e6 200e6 1.2 2e-9 {}}
check_error "zero cycles fail" {logic_bench::control_script {{until cycles 0}} 1e-6 200e6 200e6 1.2 2e-9 {}}

puts "  records"
set vcd "\$timescale 1 ps \$end\n\$var wire 1 ! clk_d \$end\n\$var wire 1 \" band3_d \$end\n\$enddefinitions \$end\n\$dumpvars\n0!\nx\"\n\$end\n#5000\n1!\n1\"\n#10000\n0!\n"
set records [logic_bench::read_vcd [logic_bench_test::temporary $vcd]]
set rises [logic_bench::edges [dict get $records clk_d]]
set falls [logic_bench::edges [dict get $records clk_d] fall]
check "clock rises once, at 5 ns" {[llength $rises] == 1 && abs([lindex $rises 0] - 5e-9) < 1e-15}
check "clock falls once, at 10 ns" {[llength $falls] == 1 && abs([lindex $falls 0] - 10e-9) < 1e-15}
check "band3 unknown at the start" {[logic_bench::value_at [dict get $records band3_d] 1e-9] eq "x"}
check "band3 high after 5 ns" {[logic_bench::value_at [dict get $records band3_d] 6e-9] eq "1"}
check_error "a missing record fails" {logic_bench::read_vcd [file join $logic_bench_test::scratch none.vcd]}
check_error "a garbled change fails" {logic_bench::read_vcd [logic_bench_test::temporary [string map {"1!" "2!"} $vcd]]}
check_error "a record without a timescale fails" {logic_bench::read_vcd [logic_bench_test::temporary [string map {"\$timescale 1 ps \$end\n" ""} $vcd]]}
check_error "a record cut before its definitions end fails" {logic_bench::read_vcd [logic_bench_test::temporary [string range $vcd 0 60]]}
set records [logic_bench_test::records [concat [logic_bench_test::code 10 band 9] [list {20 band0_d x}]]]
check "band code 9 from its bits" {[logic_bench::value_at [logic_bench::code_changes $records {band3_d band2_d band1_d band0_d}] 15e-9] == 9}
check "an unknown bit makes the code unknown" {[logic_bench::value_at [logic_bench::code_changes $records {band3_d band2_d band1_d band0_d}] 25e-9] eq "x"}
check_error "a code with a missing bit fails" {logic_bench::code_changes $records {band3_d band9_d}}
check_error "a summary without det_en fails" {logic_bench::summarize [dict remove $records det_en_d]}
set rows [logic_bench::read_analog [logic_bench_test::temporary " 0 0.6 0 0.6 0 6.4 0 0.8\n 5e-9 0.61 5e-9 0.6 5e-9 6.4 5e-9 0.8\n"]]
check "analog rows read time and vctrl" {[lindex $rows 1 0] == 5e-9 && [lindex $rows 1 1] == 0.61}
check_error "a garbled analog row fails" {logic_bench::read_analog [logic_bench_test::temporary " 0 0.6 0 0.6 0 nan? 0 0.8\n"]}
check_error "a short analog row fails" {logic_bench::read_analog [logic_bench_test::temporary " 0 0.6 0 0.6\n"]}

puts "  bias wait"
set summary [logic_bench::summarize [logic_bench_test::sequence]]
check "the tail first moves after 17 cycles" {[logic_bench_test::failed [logic_bench::wait_checks $summary 4e-9 17]] eq {}}
check "17 cycles are short of 18" {[logic_bench_test::failed [logic_bench::wait_checks $summary 4e-9 18]] eq {bias_wait}}

puts "  sequence"
check "a good sequence passes" {[logic_bench_test::failed [logic_bench::sequence_checks $summary 4e-9 3e-6 8 20]] eq {}}
check "the recount must last the window" {[logic_bench_test::failed [logic_bench::sequence_checks $summary 4e-9 3e-6 8 30]] eq {recount}}
set summary [logic_bench::summarize [logic_bench_test::sequence first_band 9]]
check "a first calibration outside the reset band fails" {"first_calibration_band" in [logic_bench_test::failed [logic_bench::sequence_checks $summary 4e-9 3e-6 8 20]]}
set summary [logic_bench::summarize [logic_bench_test::sequence search_tail 63]]
check "a search at full scale fails" {[logic_bench_test::failed [logic_bench::sequence_checks $summary 4e-9 3e-6 8 20]] eq {search_tail}}
set summary [logic_bench::summarize [logic_bench_test::sequence move 1]]
check "a move after the recount with one calibration passes" {[logic_bench_test::failed [logic_bench::sequence_checks $summary 4e-9 3e-6 8 20]] eq {}}
set summary [logic_bench::summarize [logic_bench_test::sequence move 1 extra [logic_bench_test::code 1380 band 7]]]
check "a second move fails" {"single_move" in [logic_bench_test::failed [logic_bench::sequence_checks $summary 4e-9 3e-6 8 20]]}
set summary [logic_bench::summarize [logic_bench_test::sequence drop hold_d]]
check "no release fails" {[logic_bench_test::failed [logic_bench::sequence_checks $summary 4e-9 3e-6 8 20]] eq {sequence_release}}

puts "  end of a sequence"
set summary [logic_bench::summarize [logic_bench_test::sequence]]
set outcome [logic_bench::end_checks $summary [logic_bench_test::rows 0.6] $fit 4e-9 3e-6 $context]
check "a good end passes" {[logic_bench_test::failed $outcome] eq {}}
check_near "locked 340 ns after release" [dict get [lindex $outcome 1] lock_after_release_us] 0.34 1e-9
check_near "first fb edge 100 ps before its reference edge" [dict get [lindex $outcome 1] release_error_ps] -100 1e-3
check_near "band 7 needs 0.6 V by the model" [dict get [lindex $outcome 1] model_vctrl_v] 0.6 1e-6
set outcome [logic_bench::end_checks $summary [logic_bench_test::rows 0.6 1800 0.3] $fit 4e-9 3e-6 $context]
check "a low vctrl sample while locked fails" {[logic_bench_test::failed $outcome] eq {vctrl_window}}
set outcome [logic_bench::end_checks $summary [logic_bench_test::rows 0.6 1800 0.9] $fit 4e-9 3e-6 $context]
check "a high vctrl sample while locked fails" {[logic_bench_test::failed $outcome] eq {vctrl_window}}
set outcome [logic_bench::end_checks $summary [logic_bench_test::rows 0.6 1400 0.3] $fit 4e-9 3e-6 $context]
check "a low sample before lock passes" {[logic_bench_test::failed $outcome] eq {}}
set outcome [logic_bench::end_checks $summary [logic_bench_test::rows 0.6] $fit 4e-9 3e-6 [dict replace $context reference 195e6]]
check "band 7 can't reach 6.24 GHz in the window" {[logic_bench_test::failed $outcome] eq {band_reach}}
foreach tail {24 27} {
    set outcome [logic_bench::end_checks [logic_bench::summarize [logic_bench_test::sequence final_tail $tail]] \
        [logic_bench_test::rows 0.6] $fit 4e-9 3e-6 $context]
    check "tail $tail against the lowest code 25 fails" {[logic_bench_test::failed $outcome] eq {tail_code}}
}
set outcome [logic_bench::end_checks [logic_bench::summarize [logic_bench_test::sequence final_tail 26]] \
    [logic_bench_test::rows 0.6] $fit 4e-9 3e-6 $context]
check "tail 26, one code over the lowest, passes" {[logic_bench_test::failed $outcome] eq {}}
set outcome [logic_bench::end_checks [logic_bench::summarize [logic_bench_test::sequence lock 0]] \
    [logic_bench_test::rows 0.6] $fit 4e-9 3e-6 $context]
check "a loop that never locks fails" {[logic_bench_test::failed $outcome] eq {locked}}
set outcome [logic_bench::end_checks [logic_bench::summarize [logic_bench_test::sequence extra {{950 cal_fail_d 1}}]] \
    [logic_bench_test::rows 0.6] $fit 4e-9 3e-6 $context]
check "cal_fail at lock fails" {[logic_bench_test::failed $outcome] eq {status}}

puts "  failed calibrations"
set summary [logic_bench::summarize [logic_bench_test::sequence final_tail 63 extra {{900 cal_fail_d 1}}]]
check "a weak tank ending at 63 with cal_fail passes" {[logic_bench_test::failed [logic_bench::failed_calibration_checks $summary 4e-9 3e-6 63]] eq {}}
check "the same run fails against code 0" {[logic_bench_test::failed [logic_bench::failed_calibration_checks $summary 4e-9 3e-6 0]] eq {failed_tail}}
set summary [logic_bench::summarize [logic_bench_test::sequence final_tail 63 extra {{900 cal_fail_d 1} {1000 cal_fail_d 0}}]]
check "cal_fail cleared before the end fails" {[logic_bench_test::failed [logic_bench::failed_calibration_checks $summary 4e-9 3e-6 63]] eq {cal_fail_held}}
set summary [logic_bench::summarize [logic_bench_test::sequence final_tail 63]]
check "no cal_fail fails" {[logic_bench_test::failed [logic_bench::failed_calibration_checks $summary 4e-9 3e-6 63]] eq {cal_fail cal_fail_held}}

puts "  codes during a sweep"
set summary [logic_bench::summarize [logic_bench_test::sequence extra [logic_bench_test::code 845 amp 14]]]
check "a target change in the middle of a sweep fails" {[logic_bench_test::failed [logic_bench::sweep_checks $summary 0 3e-6]] eq {amp_code_in_sweep}}
set summary [logic_bench::summarize [logic_bench_test::sequence extra [concat [logic_bench_test::code 810 band 6]]]]
check "a band change followed by the full-scale start passes" {[logic_bench_test::failed [logic_bench::sweep_checks $summary 0 3e-6]] eq {}}
check "that change splits the calibration in two" {[llength [logic_bench::calibrations_between $summary 700e-9 1000e-9]] == 2}

puts "  register writes"
set write_events {{620 write_d 1} {630 write_d 0}}
set summary [logic_bench::summarize [logic_bench_test::sequence extra [concat $write_events [logic_bench_test::code 800 amp 14]] final_tail 29]]
set outcome [logic_bench::held_write_checks $summary 620e-9 amp_code 14 $fit 1.0 1]
check "a target written during the search applies at the next calibration" {[logic_bench_test::failed $outcome] eq {}}
set summary [logic_bench::summarize [logic_bench_test::sequence extra $write_events final_tail 29]]
set outcome [logic_bench::held_write_checks $summary 620e-9 amp_code 14 $fit 1.0 1]
check "a target never applied fails" {[logic_bench_test::failed $outcome] eq {held_write_applied held_write_tail}}
set outcome [logic_bench::held_write_checks $summary 2000e-9 amp_code 14 $fit 1.0 1]
check "a write with no release after it fails" {[logic_bench_test::failed $outcome] eq {held_write_release}}
set prompt [concat {{1800 write_d 1} {1810 write_d 0} {1820 hold_d 1} {1820 locked_d 0} {1830 det_en_d 1}} \
    [logic_bench_test::code 1820 amp 8] [logic_bench_test::code 1900 tail 21] {{1900 det_en_d 0}}]
set summary [logic_bench::summarize [logic_bench_test::sequence extra $prompt]]
set outcome [logic_bench::prompt_write_checks $summary 1800e-9 amp_code 8 $fit 1.0 1 8 0]
check "a target written after lock calibrates at once" {[logic_bench_test::failed $outcome] eq {}}
set outcome [logic_bench::prompt_write_checks $summary 1700e-9 amp_code 8 $fit 1.0 1 8 0]
check "a response 13 cycles late fails" {[logic_bench_test::failed $outcome] eq {prompt_write_hold prompt_write_start}}
set outcome [logic_bench::prompt_write_checks $summary 1800e-9 amp_code 9 $fit 1.0 1 8 0]
check "a calibration at another target fails" {[logic_bench_test::failed $outcome] eq {prompt_write_applied}}

puts "  loss of lock and relock"
set relock [concat {{2000 locked_d 0} {2010 hold_d 1}} [logic_bench_test::code 2010 band 8] \
    {{2020 det_en_d 1} {2100 det_en_d 0}} [logic_bench_test::code 2200 band 4] [logic_bench_test::code 2300 band 6] \
    [logic_bench_test::code 2400 band 5] {{2500 det_en_d 1} {2600 det_en_d 0} {2700 hold_d 0} {2900 locked_d 1}}]
set summary [logic_bench::summarize [logic_bench_test::sequence extra $relock]]
set outcome [logic_bench::relock_checks $summary 1990e-9 3e-6 100]
check "a new search and lock in band 5 passes" {[logic_bench_test::failed $outcome] eq {}}
check "the search starts one cycle after the loss" {[dict get [lindex $outcome 1] research_start_cycles] == 1}
set outcome [logic_bench::relock_checks $summary 1990e-9 3e-6 1]
check "a search later than allowed fails" {[logic_bench_test::failed $outcome] eq {no_bias_wait}}
set outcome [logic_bench::phase_step_checks $summary 1990e-9 3e-6]
check "a new search after a phase step fails" {"phase_no_sequence" in [logic_bench_test::failed $outcome]}
set phase {{2000 win_bad_d 1} {2040 win_bad_d 0} {2045 locked_d 0} {2400 locked_d 1}}
set summary [logic_bench::summarize [logic_bench_test::sequence extra $phase]]
check "a phase step through win_bad passes" {[logic_bench_test::failed [logic_bench::phase_step_checks $summary 1990e-9 3e-6]] eq {}}
check "the same loss fails as a reference step, with no new release" {"relocked" in [logic_bench_test::failed [logic_bench::relock_checks $summary 1990e-9 3e-6 100]]}
set summary [logic_bench::summarize [logic_bench_test::sequence]]
check "no loss of lock fails" {[logic_bench_test::failed [logic_bench::phase_step_checks $summary 1990e-9 3e-6]] eq {phase_lock_lost}}

puts "  cycle slips"
set ref {}
set steady {}
set slow {}
set fast {}
for {set n 0} {$n < 500} {incr n} {
    lappend ref [expr {$n * 5e-9}]
    lappend steady [expr {$n * 5e-9 + 0.1e-9}]
    lappend slow [expr {$n * 5.01e-9 + 0.1e-9}]
    lappend fast [expr {$n * 4.99e-9 + 0.1e-9}]
}
lassign [logic_bench::cycle_slips $ref $steady 1e-9 2000e-9] slips largest offset compared
check "a steady fb slips no cycle" {$slips == 0 && $largest < 1e-15}
check_near "fb 100 ps after its reference edge" [expr {$offset * 1e12}] 100 1e-6
check "every reference edge but the last period's is compared" {$compared == 398}
lassign [logic_bench::cycle_slips $ref $slow 1e-9 1000e-9] slips largest
check "fb 0.2% slow for 1 us moves 1.97 ns and slips no cycle" {$slips == 0 && abs($largest - 1.97e-9) < 1e-12}
lassign [logic_bench::cycle_slips $ref $slow 1e-9 2000e-9] slips largest
check "fb 0.2% slow for 2 us moves 3.97 ns and slips one cycle" {$slips == 1 && abs($largest - 3.97e-9) < 1e-12}
lassign [logic_bench::cycle_slips $ref $fast 1e-9 2000e-9] slips largest
check "fb 0.2% fast for 2 us slips one cycle" {$slips == 1 && abs($largest - 3.97e-9) < 1e-12}
lassign [logic_bench::cycle_slips $ref [lreplace $steady 200 200] 1e-9 2000e-9] slips largest
check "one fb edge missing slips one cycle" {$slips == 1 && abs($largest - 5e-9) < 1e-12}
lassign [logic_bench::cycle_slips $ref [lrange $steady 0 300] 1e-9 2000e-9] slips
check "fb edges that end early slip" {$slips >= 1}
check_error "no fb edges fail" {logic_bench::cycle_slips $ref {} 1e-9 2000e-9}
check_error "fb edges far from the reference's fail" {logic_bench::cycle_slips $ref [lrange $steady 300 end] 1e-9 1000e-9}
check_error "too few reference edges fail" {logic_bench::cycle_slips [lrange $ref 0 1] $steady 0 2000e-9}

puts "  drift beyond a band's reach"
set research [concat {{1700 locked_d 0} {1800 hold_d 1}} [logic_bench_test::code 1800 band 8] \
    {{1810 det_en_d 1} {1900 det_en_d 0}} [logic_bench_test::code 2000 band 4] [logic_bench_test::code 2100 band 6] \
    [logic_bench_test::code 2200 band 5] {{2250 det_en_d 1} {2350 det_en_d 0} {2400 hold_d 0} {2600 locked_d 1}}]
set summary [logic_bench::summarize [logic_bench_test::sequence extra $research]]
set outcome [logic_bench::drift_checks $summary 1690e-9 3e-6 100 1]
check "a new search within 100 cycles and a lock in band 5 pass" {[logic_bench_test::failed $outcome] eq {}}
check "the new search starts 11 cycles after the step" {[dict get [lindex $outcome 1] research_start_cycles] == 11}
check_near "relocked 0.91 us after the step" [dict get [lindex $outcome 1] relock_after_step_us] 0.91 1e-9
check "from band 7 to band 5" {[dict get [lindex $outcome 1] band_before] == 7 && [dict get [lindex $outcome 1] band_after] == 5}
check "a search later than 10 cycles fails" {[logic_bench_test::failed [logic_bench::drift_checks $summary 1690e-9 3e-6 10 1]] eq {research_start}}
check "a lower band after a lower reference fails" {[logic_bench_test::failed [logic_bench::drift_checks $summary 1690e-9 3e-6 100 0]] eq {new_band}}
check "a new lock after the end of the run fails" {[logic_bench_test::failed [logic_bench::drift_checks $summary 1690e-9 2.5e-6 100 1]] eq {relocked}}
set summary [logic_bench::summarize [logic_bench_test::sequence extra {{1700 locked_d 0}}]]
check "no new search fails" {[logic_bench_test::failed [logic_bench::drift_checks $summary 1690e-9 3e-6 100 1]] eq {research_start}}
set summary [logic_bench::summarize [logic_bench_test::sequence extra [concat $research {{2450 band0_d x}}]]]
check "an unknown band after the new lock fails" {[logic_bench_test::failed [logic_bench::drift_checks $summary 1690e-9 3e-6 100 1]] eq {new_band}}

puts "  a new lock that holds"
set summary [logic_bench::summarize [logic_bench_test::sequence]]
set outcome [logic_bench::lock_hold_checks $summary 1500e-9 3e-6 120]
check "a steady lock for 150 cycles passes" {[logic_bench_test::failed $outcome] eq {}}
check "150 cycles watched with no slip" {[dict get [lindex $outcome 1] watch_cycles] == 150 && [dict get [lindex $outcome 1] slips] == 0}
check "a watch short of 200 cycles fails" {[logic_bench_test::failed [logic_bench::lock_hold_checks $summary 1500e-9 3e-6 200]] eq {watch_length}}
set summary [logic_bench::summarize [logic_bench_test::sequence extra {{2003.0 fb_d 1} {2004.0 fb_d 0}}]]
set outcome [logic_bench::lock_hold_checks $summary 1500e-9 3e-6 120]
check "an extra fb edge slips a cycle" {[logic_bench_test::failed $outcome] eq {no_slip}}
check_near "the phase error moves 5 ns" [dict get [lindex $outcome 1] phase_movement_ps] 5000 1e-3
set summary [logic_bench::summarize [logic_bench_test::sequence extra {{2000 locked_d 0} {2100 locked_d 1}}]]
check "a loss of the new lock fails" {[logic_bench_test::failed [logic_bench::lock_hold_checks $summary 1500e-9 3e-6 120]] eq {lock_held}}
set summary [logic_bench::summarize [logic_bench_test::sequence extra [concat {{2000 hold_d 1}} [logic_bench_test::code 2000 band 8]]]]
check "a new search after the new lock fails" {"no_new_sequence" in [logic_bench_test::failed [logic_bench::lock_hold_checks $summary 1500e-9 3e-6 120]]}
set summary [logic_bench::summarize [logic_bench_test::sequence drop fb_d]]
check "no fb edges fail" {[logic_bench_test::failed [logic_bench::lock_hold_checks $summary 1500e-9 3e-6 120]] eq {no_slip}}

puts "  reference outside every band"
# Bias wait to 100 ns, calibration in band 8, a search down to band 0, its calibration and recount,
# then the stop at 1000 ns with the tail at 23 and STATUS 0xe0 from 1100 ns
proc logic_bench_test::outside {args} {
    set options [dict merge {release "" status 0xe0 tail 23 extra {}} $args]
    dict with options {}
    set events {}
    for {set t 5} {$t < 3000} {incr t 10} {
        lappend events [list $t clk_d 1] [list [expr {$t + 5}] clk_d 0]
    }
    lappend events {*}[code 1 band 8] {*}[code 1 tail 23] {*}[code 1 amp 11]
    lappend events {100 det_en_d 1} {100 div_rst_d 0} {105 chain_rst_d 0} {*}[code 120 tail 63] {*}[code 140 tail 25] {200 det_en_d 0}
    lappend events {*}[code 300 band 4] {*}[code 400 band 2] {*}[code 500 band 1] {*}[code 600 band 0]
    lappend events {700 det_en_d 1} {*}[code 720 tail 63] {*}[code 740 tail 17] {800 det_en_d 0}
    lappend events {*}[code 1000 tail $tail] {*}[code 1100 rdata $status]
    if {$release ne ""} {
        lappend events [list [expr {$release - 10}] div_rst_d 1] [list [expr {$release - 5}] chain_rst_d 1] \
            [list $release div_rst_d 0] [list $release hold_d 0] [list $release cp_en_d 1] [list [expr {$release + 5}] chain_rst_d 0]
    }
    lappend events {*}$extra
    return [logic_bench::summarize [records $events {hold_d 1 div_rst_d 1 chain_rst_d 1}]]
}
set outcome [logic_bench::out_of_range_checks [logic_bench_test::outside] 95e-9 1200e-9 2000e-9 0 23 50]
check "a stop in band 0 with the bit set passes" {[logic_bench_test::failed $outcome] eq {}}
check "the sequence stops 90 cycles after it starts" {[dict get [lindex $outcome 1] stop_cycles] == 90}
check "two calibrations, band 0 and STATUS 0xe0" {[dict get [lindex $outcome 1] calibrations] == 2 && [dict get [lindex $outcome 1] band] == 0
    && [dict get [lindex $outcome 1] status] == 0xe0}
set outcome [logic_bench::out_of_range_checks [logic_bench_test::outside] 100e-9 1200e-9 2000e-9 0 23 50]
check "a calibration that starts with the sequence counts" {[dict get [lindex $outcome 1] calibrations] == 2}
check "band 15 expected fails" {[logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside] 95e-9 1200e-9 2000e-9 15 23 50]] eq {stop_band}}
check "a watch short of 90 cycles fails" {[logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside] 95e-9 1200e-9 2000e-9 0 23 90]] eq {stopped}}
check "STATUS without bit 7 fails" {[logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside status 0x60] 95e-9 1200e-9 2000e-9 0 23 50]] eq {status_at_stop status_watched}}
check "STATUS with locked fails" {[logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside status 0xe1] 95e-9 1200e-9 2000e-9 0 23 50]] eq {status_at_stop status_watched}}
check "STATUS read before it is set fails" {[logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside] 95e-9 1050e-9 2000e-9 0 23 50]] eq {status_at_stop}}
check "an unknown STATUS fails" {"status_watched" in [logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside extra {{1500 rdata7_d x}}] 95e-9 1200e-9 2000e-9 0 23 50]]}
check "a release fails" {[logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside release 1500] 95e-9 1200e-9 2000e-9 0 23 50]] eq {no_release parked}}
check "a release before the stop fails" {[logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside release 900 extra {{1000 hold_d 1} {1000 cp_en_d 0}}] 95e-9 1200e-9 2000e-9 0 23 50]] eq {no_release}}
check "the calibrated tail left in use fails" {[logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside tail 17] 95e-9 1200e-9 2000e-9 0 23 50]] eq {parked}}
check "a new search while stopped fails" {[logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside extra [concat [logic_bench_test::code 1500 band 8] {{1600 det_en_d 1}}]] 95e-9 1200e-9 2000e-9 0 23 50]] eq {stopped stop_band parked}}
check "no search before the stop fails" {"searched" in [logic_bench_test::failed [logic_bench::out_of_range_checks [logic_bench_test::outside] 650e-9 1200e-9 2000e-9 0 23 50]]}

puts "  chosen references"
check_near "100 logic cycles at 200 MHz take 1 us" [expr {[logic_bench::cycles_time 100 200e6] * 1e6}] 1.0 1e-12
check "200 MHz ends in band 7" {[logic_bench::sequence_band $fit 25 11 0.6 200e6 3] == 7}
check "200.8 MHz keeps band 7, counted 2 slow" {[logic_bench::sequence_band $fit 25 11 0.6 200.8e6 3] == 7}
check "200.8 MHz moves to band 6 when half a step is 1" {[logic_bench::sequence_band $fit 25 11 0.6 200.8e6 1] == 6}
lassign [logic_bench::bank_span $fit 11] low high
check_near "band 15 reaches down to 179.79 MHz" [expr {$low / 1e6}] 179.79 0.01
check_near "band 0 reaches up to 225.37 MHz" [expr {$high / 1e6}] 225.37 0.01

puts "  phase step size"
set edges {}
for {set n 0} {$n < 40} {incr n} {
    lappend edges [expr {$n * 5e-9 + ($n >= 20 ? -2.2e-9 : 0.0)}]
}
check_near "a 2.2 ns step forward" [expr {[lindex [logic_bench::phase_step_size $edges 96e-9 96e-9] 0] * 1e9}] -2.2 1e-9
check_error "too few edges fails" {logic_bench::phase_step_size [lrange $edges 0 5] 96e-9 96e-9}

file delete -force $logic_bench_test::scratch
