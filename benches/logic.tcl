# Logic bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_bench.tcl]
source [file join $root scripts loop_fit.tcl]
source [file join $root scripts logic_fit.tcl]

# Reference range and control-voltage window
set nominal 200e6
set references_low 195e6
set references_high 205e6
set reference_grid 0.02e6
set window {0.35 0.85}

# Logic constants the checks follow
set reset_band 8
set reset_amp_code 11
set count_window 512
set bias_wait 6400
set band_wait 100
set band_half_step 3
set reset_release 4e-9
set reset_tail 23
set status_address 4

# Check limits
# A loss of lock by count is seen at the end of the window running at the loss, and a loop left
# unlocked searches again after one window, so the new search starts within two windows and the
# band wait. The written codes reach the sequencer within a few logic cycles of the write pulse.
set research_cycles 1200
set response_cycles 8
# A new lock is watched for two count windows, long enough for either new-search rule to act on a
# loop that still slips. A running loop costs about ten times the CPU of a held one, so the drift
# cases step the reference 20 logic cycles after the first lock. A sequence takes about 3700 logic cycles from its first calibration, so a
# reference outside every band must stop it within 4000, and it is then watched for as long as a
# running loop takes to start a new search.
set lock_watch 1024
set stop_cycles 4000
set stop_watch 1200
set tail_slack 1
set count_margin 0.2
set search_margin 0.5

# Drift cases: the reference beyond the reach of the band locked at the nominal reference, by
# 0.18% (205.0 MHz at the first fits) and by 0.095%, which slips a cycle about every 5 us
set drift_beyond 0.0018
set slip_beyond 0.00095
set outside_margin 0.02

# Model settings
# The hold resistor is a few times the hold switch's on resistance, so that with 2 ns steps the
# trapezoidal integration of vctrl on C2 damps instead of ringing.
set max_step 2e-9
set hold_ohms 1000

# Read the signoff environment
source [file join $root scripts command_bench.tcl]
lassign [bench_environment logic] run_dir header netlist vdd

# Run one deck and return its CPU seconds
set total_cpu 0.0
proc run_deck {deck kit_models} {
    set directory [file dirname $deck]
    set name [file rootname [file tail $deck]]
    set log [file join $directory $name.log]
    set times [file join $directory $name.cpu]
    logic_fit::write_spiceinit $directory $kit_models
    set here [pwd]
    cd $directory
    set status [catch {exec /usr/bin/time -f "%U %S" -o $times ngspice -b $deck >& $log} message]
    cd $here
    if {$status} {
        error "$name: ngspice failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    logic_fit::check_log $name $log $text 1
    set channel [open $times r]
    lassign [read $channel] user system
    close $channel
    set cpu [expr {$user + $system}]
    set ::total_cpu [expr {$::total_cpu + $cpu}]
    return $cpu
}

# Figures printed by a deck as name = number
proc deck_figures {log} {
    set channel [open $log r]
    set figures {}
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

# Step 1: block fits at the corner
if {[catch {logic_fit::measure $run_dir $header $netlist $vdd} fit]} {
    say "the block fits failed: $fit"
    exit 1
}
if {[catch {logic_bench::check_fit $fit} message]} {
    say "the block fits are incomplete: $message"
    exit 1
}
set fit_cpu [expr {[dict exists $fit cpu] ? [dict get $fit cpu] : 0.0}]
figure fit_cpu_s $fit_cpu %.1f

# Step 2: loop filter and the wiring on vctrl at the corner
set filter_dir [file join $run_dir filter]
file mkdir $filter_dir
logic_fit::write_file [file join $filter_dir part.spice] [loop_fit::part_netlist [file join $root circuits coilclk.spice] \
    coilclk filter_part {loop_filter} {vss vctrl}]
set deck [file join $filter_dir filter.sp]
logic_fit::write_deck [file join $root benches logic filter.sp] $deck [list \
    @HEADER@ $header @NETLIST@ $netlist @PART@ [file join $filter_dir part.spice]]
if {[catch {run_deck $deck 1} filter_cpu]} {
    say "the filter run failed: $filter_cpu"
    exit 1
}
set filter [deck_figures [file join $filter_dir filter.log]]
foreach name {r_ohm c1_f c2_f} {
    if {![dict exists $filter $name] || [dict get $filter $name] <= 0} {
        say "the filter run printed no positive $name"
        exit 1
    }
}
figure filter_r_kohm [expr {[dict get $filter r_ohm] / 1e3}] %.3f
figure filter_c1_pf [expr {[dict get $filter c1_f] * 1e12}] %.3f
figure filter_c2_pf [expr {[dict get $filter c2_f] * 1e12}] %.4f

# Step 3: model tables and the fitted deck values
set model_dir [file join $run_dir model]
file mkdir $model_dir
logic_fit::write_file [file join $model_dir amplitude.tbl] [logic_bench::amplitude_table $fit]
logic_fit::write_file [file join $model_dir up.tbl] [logic_bench::pump_table $fit up $vdd]
logic_fit::write_file [file join $model_dir down.tbl] [logic_bench::pump_table $fit down $vdd]
logic_fit::write_file [file join $model_dir start.txt] "* power_on rst_n\n0 1s 1s\n0.5e-9 1s 0s\n1.0e-9 0s 0s\n$reset_release 0s 1s\n"
set common [concat [logic_bench::model_substitutions $fit $vdd $nominal $max_step] [list \
    @ROOT@ $root @START@ [file join $model_dir start.txt] \
    @AMPLITUDE_TABLE@ [file join $model_dir amplitude.tbl] \
    @PUMP_UP@ [file join $model_dir up.tbl] @PUMP_DOWN@ [file join $model_dir down.tbl] \
    @HOLD_OHMS@ $hold_ohms @R_FILTER@ [dict get $filter r_ohm] \
    @C1_FILTER@ [dict get $filter c1_f] @C2_FILTER@ [dict get $filter c2_f]]]

# Records every case writes
set signals {ref_d fb_d clk_d chain_rst_d band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d
             tail2_d tail1_d tail0_d amp3_d amp2_d amp1_d amp0_d hold_d cp_en_d det_en_d div_rst_d
             cmp_d win_bad_d locked_d cal_done_d cal_fail_d write_d
             rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d}
set record [list "eprvcd [join $signals { }] > logic.vcd" \
    "linearize v(vctrl) v(filter_zero) v(frequency) v(amplitude)" \
    "wrdata analog.txt v(vctrl) v(filter_zero) v(frequency) v(amplitude)"]

# Step 4: the cases, chosen from the model

# Search code: the first calibration in the reset band at the reset target
set vpreset [dict get $fit vpreset]
set search_tail [logic_bench::lowest_tail $fit $reset_band $reset_amp_code 1.0]

# Reference at a band edge, where four search trials end one band off and out of reach
# Where the bands overlap by more than the step below mid window, as in this bank at tt, no
# reference leaves the four-trial band out of reach, and the case takes a reference at which
# the fifth trial overrides a four-trial band that still reaches, by at least 1.5 counts, more
# than a count window's phase can move either count.
set edge_choice [logic_bench::edge_reference $fit $search_tail $reset_amp_code $vpreset $window \
    $references_low $references_high $reference_grid]
set edge_out_of_reach 1
if {![llength $edge_choice]} {
    set edge_out_of_reach 0
    set edge_choice [logic_bench::edge_reference $fit $search_tail $reset_amp_code $vpreset $window \
        $references_low $references_high $reference_grid 0 1.5]
}

# Reference between two bands, where the count after calibration moves the band
# The fitted bands may step too little for a certain move within the reference range, so the
# range is widened 10 MHz at a time, as far as the bank reaches, until one is found.
set middle_choice {}
foreach widen {0 10e6 20e6} {
    set middle_choice [logic_bench::recount_reference $fit $search_tail $reset_amp_code $vpreset \
        [expr {$references_low - $widen}] [expr {$references_high + $widen}] $reference_grid \
        $band_half_step $count_margin $search_margin]
    if {$widen == 0} {
        set range_choice $middle_choice
    }
    if {[llength $middle_choice] && [lindex $middle_choice end]} {
        break
    }
}

# Reach of the band that the nominal reference locks in, at its calibrated tail
set drift_band [logic_bench::sequence_band $fit $search_tail $reset_amp_code $vpreset $nominal $band_half_step]
set drift_tail [logic_bench::lowest_tail $fit $drift_band $reset_amp_code 1.0]
set drift_reach [expr {[logic_bench::frequency $fit $drift_band [dict get $fit inv_f2 vmax] \
    [logic_bench::amplitude $fit $drift_band $drift_tail]] / 32.0}]
set drift_reference [expr {$drift_reach * (1 + $drift_beyond)}]
set slip_reference [expr {$drift_reach * (1 + $slip_beyond)}]

# References outside every band, beyond band 0's highest and band 15's lowest frequency
lassign [logic_bench::bank_span $fit $reset_amp_code] bank_low bank_high
set outside_high [expr {$bank_high * (1 + $outside_margin)}]
set outside_low [expr {$bank_low * (1 - $outside_margin)}]

# Amplitude scales for the failed calibrations
set full_scale {}
set lowest_code {}
for {set band 0} {$band < 16} {incr band} {
    lappend full_scale [logic_bench::amplitude $fit $band 63]
    lappend lowest_code [logic_bench::amplitude $fit $band 0]
}
set weak_scale [expr {0.8 * [logic_bench::target $reset_amp_code] / [tcl::mathfunc::max {*}$full_scale]}]
set strong_scale [expr {1.25 * [logic_bench::target 0] / [tcl::mathfunc::min {*}$lowest_code]}]

# Band the model reaches best at the nominal reference, and a far band for the manual writes
set best_band ""
for {set band 0} {$band < 16} {incr band} {
    set tail [logic_bench::lowest_tail $fit $band 8 1.0]
    set needed [logic_bench::vctrl_for $fit $band [logic_bench::amplitude $fit $band $tail] [expr {32 * $nominal}]]
    if {$needed ne "" && ($best_band eq "" || abs($needed - 0.6) < abs([lindex $best_band 1] - 0.6))} {
        set best_band [list $band $needed]
    }
}
set manual_band [lindex $best_band 0]
set far_band [expr {($manual_band + 8) % 16}]

# Phase step: the reference runs 20% fast for 11 ns, which moves its edges 2.2 ns early
set phase_step_time 11e-9
set phase_step_reference [expr {1.2 * 205e6}]

# Cases 1 and 7 run the full bias wait: case 1 checks it, and case 7 tells a new search after a
# lost count from one after the wait.
set vvp_full [file join $root build logic coilclk_ctrl.vvp]
set vvp_short [file join $root build logic coilclk_ctrl_short.vvp]
set cases [list \
    [dict create name case1 label "cold start at 200 MHz" vvp $vvp_full reference $nominal scale 1.0 limit 130e-6 \
        steps {{until locked} {mark locked} {until after 1e-6}}] \
    [dict create name case2 label "205 MHz" vvp $vvp_short reference 205e6 scale 1.0 limit 60e-6 \
        steps {{until locked} {mark locked} {until after 1e-6}}] \
    [dict create name case3 label "band edge" vvp $vvp_short reference [lindex $edge_choice 0] scale 1.0 limit 60e-6 \
        steps {{until locked} {mark locked} {until after 1e-6}}] \
    [dict create name case4 label "midway between bands" vvp $vvp_short reference [lindex $middle_choice 0] scale 1.0 limit 70e-6 \
        steps {{until locked} {mark locked} {until after 1e-6}}] \
    [dict create name case5_weak label "weak tank" vvp $vvp_short reference $nominal scale $weak_scale limit 60e-6 \
        steps {{until released} {until after 0.3e-6}}] \
    [dict create name case5_strong label "strong tank" vvp $vvp_short reference $nominal scale $strong_scale limit 60e-6 \
        steps {{until time 100e-9} {write 2 0} {until released} {until after 0.3e-6}}] \
    [dict create name case6 label "register writes" vvp $vvp_short reference $nominal scale 1.0 limit 90e-6 \
        steps [list {until calibrating} {until calibrated} {until after 3e-6} {write 2 14} \
                   {until locked} {until after 0.3e-6} {write 2 8} {until unlocked} {until locked} {until after 0.3e-6} \
                   [list write 1 $far_band] {write 0 1} [list write 1 $manual_band] \
                   {until locked} {until after 0.5e-6}]] \
    [dict create name case7 label "195 MHz, loss of lock and relock" vvp $vvp_full reference 195e6 scale 1.0 limit 200e-6 \
        steps [list {until locked} {mark locked} {until after 0.5e-6} {reference 205e6} {mark step} \
                   {until unlocked} {until locked} {mark relocked} {until after 0.5e-6} \
                   [list reference $phase_step_reference] {mark phase} [list until after $phase_step_time] {reference 205e6} {mark phase_end} \
                   {until unlocked} {until locked} {mark phase_relocked} {until after 0.5e-6}]] \
    [dict create name case8 label "drift 0.18% beyond the band's reach" vvp $vvp_short reference $nominal scale 1.0 \
        limit [logic_bench::cycles_time 11000 $nominal] \
        steps [list {until locked} {mark locked} {until cycles 20} [list reference $drift_reference] {mark step} \
                   {until held} {until released} {until locked} {mark relocked} [list until cycles $lock_watch]]] \
    [dict create name case8_slow label "drift 0.095% beyond the band's reach" vvp $vvp_short reference $nominal scale 1.0 \
        limit [logic_bench::cycles_time 11000 $nominal] \
        steps [list {until locked} {mark locked} {until cycles 20} [list reference $slip_reference] {mark step} \
                   {until held} {until released} {until locked} {mark relocked} [list until cycles $lock_watch]]] \
    [dict create name case9 label "references outside every band" vvp $vvp_short reference $outside_high scale 1.0 \
        limit [expr {[logic_bench::cycles_time [expr {$stop_cycles + $stop_watch + 200}] $outside_high] \
                     + [logic_bench::cycles_time [expr {$stop_cycles + $stop_watch + 200}] $outside_low]}] \
        steps [list {until calibrating} {mark start} [list until cycles $stop_cycles] [list read $status_address] {mark stop} \
                   [list until cycles $stop_watch] [list read $status_address] {mark watched} \
                   [list reference $outside_low] {write 0 2} {mark restart} [list until cycles $stop_cycles] \
                   [list read $status_address] {mark stop_low} [list until cycles $stop_watch] [list read $status_address] \
                   {mark watched_low}]]]

figure search_tail $search_tail %d
if {[llength $edge_choice]} {
    lassign $edge_choice edge_reference edge_four edge_kept
    figure case3_reference_mhz [expr {$edge_reference / 1e6}] %.4f
    figure case3_four_trial_band $edge_four %d
    figure case3_model_band $edge_kept %d
    figure case3_four_trial_out_of_reach $edge_out_of_reach %d
}
set middle_certain 0
if {[llength $middle_choice]} {
    lassign $middle_choice middle_reference middle_kept middle_moved middle_counts middle_moved_counts middle_certain
    figure case4_reference_mhz [expr {$middle_reference / 1e6}] %.4f
    figure case4_model_search_band $middle_kept %d
    figure case4_model_moved_band $middle_moved %d
    figure case4_model_recount_counts $middle_counts %.2f
    figure case4_model_moved_counts $middle_moved_counts %.2f
    figure case4_model_move_certain $middle_certain %d
}
if {[llength $range_choice]} {
    lassign $range_choice range_reference range_kept range_moved range_counts
    figure range_move_reference_mhz [expr {$range_reference / 1e6}] %.4f
    figure range_move_counts $range_counts %.2f
    figure range_move_certain [lindex $range_choice end] %d
}
figure case8_model_band $drift_band %d
figure case8_reach_mhz [expr {$drift_reach / 1e6}] %.4f
figure case8_reference_mhz [expr {$drift_reference / 1e6}] %.4f
figure case8_slow_reference_mhz [expr {$slip_reference / 1e6}] %.4f
figure case9_high_reference_mhz [expr {$outside_high / 1e6}] %.3f
figure case9_low_reference_mhz [expr {$outside_low / 1e6}] %.3f

set failures 0
set cases_run 0
set broken 0
set case_cpu 0.0

# Count a case's verdicts and print the failed ones
proc judge {label outcome} {
    lassign $outcome results figures
    foreach result $results {
        lassign $result name passed message
        if {!$passed} {
            incr ::failures
            say "$label: FAIL $name: $message"
        }
    }
    return $figures
}

# Print a case's figures under its name
proc case_figures {name figures {keys {}}} {
    dict for {key value} $figures {
        if {[llength $keys] && $key ni $keys} {
            continue
        }
        if {[string is double -strict $value]} {
            figure ${name}_$key $value
        }
    }
}

# Run the cases named on the command line, or every case
if {[llength $argv]} {
    set cases [lmap case $cases {expr {[dict get $case name] in $argv ? $case : [continue]}}]
}

foreach case $cases {
    dict with case {}
    incr cases_run
    set directory [file join $run_dir $name]
    file mkdir $directory
    say "$name: $label"
    if {$reference eq ""} {
        incr failures
        incr broken
        say "$name: FAIL reference: the model gives no reference for this case within [expr {$references_low / 1e6}]-[expr {$references_high / 1e6}] MHz"
        continue
    }

    # Run the case
    set deck [file join $directory loop.sp]
    if {[catch {
        logic_fit::write_deck [file join $root benches logic loop.sp] $deck [concat $common [list \
            @VVP@ $vvp @REFERENCE_OFFSET@ [format %.9g [expr {($reference - $nominal) / 1e9}]] \
            @REFERENCE_LOW@ [format %.9e [expr {$nominal - 1e8}]] @REFERENCE_HIGH@ [format %.9e [expr {$nominal + 1e8}]] \
            @AMPLITUDE_SCALE@ [format %.6g $scale] \
            @CONTROL@ [logic_bench::control_script $steps $limit $reference $nominal $vdd $max_step $record]]]
        set cpu [run_deck $deck 0]
        set log [deck_figures [file join $directory loop.log]]
        set records [logic_bench::read_vcd [file join $directory logic.vcd]]
        set rows [logic_bench::read_analog [file join $directory analog.txt]]
        set summary [logic_bench::summarize $records]
        foreach needed {timed_out_step stop_time} {
            if {![dict exists $log $needed]} {
                error "the run printed no $needed"
            }
        }
    } message]} {
        incr failures
        incr broken
        say "$name: FAIL run: $message"
        continue
    }
    set case_cpu [expr {$case_cpu + $cpu}]
    set stop [dict get $log stop_time]

    # Drop the rows that linearize pads past the last stop
    set rows [logic_bench::rows_between $rows 0 $stop]
    set stuck [expr {int([dict get $log timed_out_step])}]
    if {$stuck} {
        incr failures
        say "$name: FAIL steps: the run reached its limit waiting on step $stuck, '[lindex $steps $stuck-1]'"
    }
    say [format "%s: %.1f us simulated in %.1f CPU s" $name [expr {$stop * 1e6}] $cpu]
    figure ${name}_cpu_s $cpu %.1f
    figure ${name}_simulated_us [expr {$stop * 1e6}] %.2f
    set context [dict create reference $reference scale $scale window $window tail_slack $tail_slack]

    # Codes that must not move during a sweep, in every case
    judge $name [logic_bench::sweep_checks $summary 0 $stop]

    switch -glob -- $name {
        case1 {
            case_figures $name [judge $name [logic_bench::wait_checks $summary $reset_release $bias_wait]]
            judge $name [logic_bench::sequence_checks $summary $reset_release $stop $reset_band $count_window]
            set figures [judge $name [logic_bench::end_checks $summary $rows $fit $reset_release $stop $context]]
            case_figures $name $figures {band tail lock_after_release_us release_error_ps model_release_delay_ps model_vctrl_v vctrl_v}
            if {[dict exists $figures lock_time]} {
                figure lock_time_us [expr {([dict get $figures lock_time] - $reset_release) * 1e6}] %.3f
                figure lock_after_release_us [dict get $figures lock_after_release_us] %.3f
            }
            if {[dict exists $figures release_error_ps]} {
                figure release_error_ps [dict get $figures release_error_ps] %.1f
            }
        }
        case2 - case3 - case4 {
            set sequence [judge $name [logic_bench::sequence_checks $summary $reset_release $stop $reset_band $count_window]]
            case_figures $name $sequence
            set figures [judge $name [logic_bench::end_checks $summary $rows $fit $reset_release $stop $context]]
            case_figures $name $figures {band tail lock_after_release_us release_error_ps model_vctrl_v vctrl_v}
            set band [expr {[dict exists $figures band] ? [dict get $figures band] : ""}]
            if {$name eq "case3"} {
                set four [lindex $edge_choice 1]
                judge $name [list [list [logic_bench::verdict not_four_trial_band [expr {$band ne "" && $band != $four}] \
                    "the loop ends in band $band, where four search trials would end"]] {}]
            }
            # A move the model makes certain must happen
            if {$name eq "case4" && $middle_certain} {
                set count [expr {[dict exists $sequence calibrations] ? [dict get $sequence calibrations] : 0}]
                judge $name [list [list [logic_bench::verdict recount_moved [expr {$count == 3 && $band eq $middle_moved}] \
                    "$count calibrations and final band $band, where the model's count moves the band to $middle_moved"]] {}]
            }
        }
        case5_weak {
            case_figures $name [judge $name [logic_bench::failed_calibration_checks $summary $reset_release $stop 63]]
        }
        case5_strong {
            set first [lindex [dict get $summary calibrations] 0]
            judge $name [list [list [logic_bench::verdict written_target \
                [expr {$first ne "" && [dict get $first amp_code] == 0}] "the first calibration does not run at the written target 0"]] {}]
            case_figures $name [judge $name [logic_bench::failed_calibration_checks $summary $reset_release $stop 0]]
        }
        case6 {
            set writes [dict get $summary writes]
            if {[llength $writes] != 5} {
                judge $name [list [list [logic_bench::verdict writes 0 "[llength $writes] write pulses, 5 expected"]] {}]
            } else {
                lassign $writes amp_held amp_prompt band_far manual band_held
                case_figures ${name}_held_target [judge "$name held target" \
                    [logic_bench::held_write_checks $summary $amp_held amp_code 14 $fit $scale $tail_slack]]
                case_figures ${name}_prompt_target [judge "$name prompt target" \
                    [logic_bench::prompt_write_checks $summary $amp_prompt amp_code 8 $fit $scale $tail_slack $response_cycles 0]]
                case_figures ${name}_prompt_band [judge "$name prompt band" \
                    [logic_bench::prompt_write_checks $summary $manual band $far_band $fit $scale $tail_slack $response_cycles $band_wait]]
                case_figures ${name}_held_band [judge "$name held band" \
                    [logic_bench::held_write_checks $summary $band_held band $manual_band $fit $scale $tail_slack]]
                set figures [judge $name [logic_bench::end_checks $summary $rows $fit $band_held $stop $context]]
                case_figures $name $figures {band tail lock_after_release_us}
            }
        }
        case7 {
            foreach mark {step phase phase_end} {
                if {![dict exists $log mark_$mark]} {
                    dict set log mark_$mark $stop
                }
            }
            set step [dict get $log mark_step]
            set phase [dict get $log mark_phase]
            set before [dict merge $context [dict create reference 195e6]]
            judge "$name at 195 MHz" [logic_bench::sequence_checks $summary $reset_release $step $reset_band $count_window]
            set figures [judge "$name at 195 MHz" [logic_bench::end_checks $summary $rows $fit $reset_release $step $before]]
            case_figures case2_195 $figures {band tail lock_after_release_us release_error_ps model_vctrl_v vctrl_v}
            case_figures $name [judge "$name reference step" [logic_bench::relock_checks $summary $step $phase $research_cycles]]
            set after [dict merge $context [dict create reference 205e6]]
            set figures [judge "$name at 205 MHz" [logic_bench::end_checks $summary $rows $fit $step $phase $after]]
            case_figures ${name}_205 $figures {band tail}
            case_figures $name [judge "$name phase step" [logic_bench::phase_step_checks $summary $phase $stop]]
            if {![catch {logic_bench::phase_step_size [dict get $summary ref_edges] $phase [dict get $log mark_phase_end]} size]} {
                figure ${name}_phase_step_ns [expr {[lindex $size 0] * 1e9}] %.3f
            }
        }
        case8 - case8_slow {
            if {![dict exists $log mark_step]} {
                dict set log mark_step $stop
            }
            set step [dict get $log mark_step]
            set new_reference [expr {$name eq "case8" ? $drift_reference : $slip_reference}]
            set before [dict merge $context [dict create reference $nominal]]
            judge "$name at 200 MHz" [logic_bench::sequence_checks $summary $reset_release $step $reset_band $count_window]
            set figures [judge "$name at 200 MHz" [logic_bench::end_checks $summary $rows $fit $reset_release $step $before]]
            set band [expr {[dict exists $figures band] ? [dict get $figures band] : ""}]
            judge $name [list [list [logic_bench::verdict start_band [expr {$band eq $drift_band}] \
                "the loop locks in band $band at 200 MHz, not in band $drift_band, whose reach sets the step"]] {}]
            set drift [judge "$name step" [logic_bench::drift_checks $summary $step $stop $research_cycles 1]]
            case_figures $name $drift {band_before band_after research_start_cycles relock_after_step_us}
            set after [dict merge $context [dict create reference $new_reference]]
            case_figures $name [judge "$name new search" [logic_bench::sequence_checks $summary $step $stop $reset_band $count_window]]
            set figures [judge "$name new lock" [logic_bench::end_checks $summary $rows $fit $step $stop $after]]
            case_figures $name $figures {tail lock_after_release_us model_vctrl_v vctrl_v}
            if {[dict exists $drift relock_time]} {
                case_figures $name [judge "$name new lock" \
                    [logic_bench::lock_hold_checks $summary [dict get $drift relock_time] $stop $lock_watch]]
            }
        }
        case9 {
            foreach mark {start stop watched restart stop_low watched_low} {
                if {![dict exists $log mark_$mark]} {
                    dict set log mark_$mark $stop
                }
            }
            case_figures ${name}_high [judge "$name above band 0" [logic_bench::out_of_range_checks $summary \
                [dict get $log mark_start] [dict get $log mark_stop] [dict get $log mark_watched] 0 $reset_tail $stop_watch]]
            case_figures ${name}_low [judge "$name below band 15" [logic_bench::out_of_range_checks $summary \
                [dict get $log mark_restart] [dict get $log mark_stop_low] [dict get $log mark_watched_low] 15 $reset_tail $stop_watch]]
        }
    }
}

figure cases $cases_run %d
figure failures $failures %d
figure cpu_s [expr {$fit_cpu + $total_cpu}] %.1f
figure cases_cpu_s $case_cpu %.1f
exit [expr {$broken ? 1 : 0}]
