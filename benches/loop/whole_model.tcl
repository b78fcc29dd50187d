# Model against the whole transistor loop, sourced by benches/loop.tcl with --whole-model

source [file join $root scripts loop_model.tcl]
set whole_files [loop_model::whole_inputs $whole_model]
say "comparing the model with the whole transistor run in $whole_model"

# Step 1 and pre-run figures of the whole run
set whole_figures [loop_model::log_figures [dict get $whole_files log] \
    {preset_band vctrl_6g4_v chain_delay_ps fb_rise_ps c_vctrl_total_pf lock_time_ns whole_cpu_s}]
dict with whole_figures {}
set chain_delay [expr {$chain_delay_ps * 1e-12}]
set fb_rise_time [expr {$fb_rise_ps * 1e-12}]
set c_total [expr {$c_vctrl_total_pf * 1e-12}]
set vctrl_6g4 $vctrl_6g4_v
set reference_period [expr {1.0 / $reference_hz}]

# Preset band's tuning curve, fitted as step 1 fits it
set levels {}
set frequencies {}
foreach row [loop_fit::read_table [dict get $whole_files tuning] 3] {
    lassign $row band level frequency
    if {$band == $preset_band} {
        lappend levels $level
        lappend frequencies [expr {$frequency * 1e9}]
    }
}
if {[llength $levels] != $tuning_levels} {
    error "the whole run's tuning table holds [llength $levels] points of band $preset_band, $tuning_levels needed"
}
set coefficients [loop_fit::polyfit $levels $frequencies $fit_order]

set channel [open $top_file r]
set retimed [regexp {\stspc_dff\s} [read $channel]]
close $channel
set probed_top [loop_cycles::probed_top $top_file [file join $run_dir coilclk_probed.spice]]

# Start, release and reference of the whole run's lock deck
set start [loop_model::read_start [dict get $whole_files start]]
set table [loop_cycles::read_table [dict get $whole_files slow] {time div_rst}]
set whole_falls [loop_cycles::crossings [dict get $table time] [dict get $table div_rst] [expr {$vdd / 2.0}] fall]
if {[llength $whole_falls] != 1} {
    error "div_rst falls [llength $whole_falls] times in the whole run, once is needed"
}
set transistor_rst_fall [lindex $whole_falls 0]
set channel [open [dict get $whole_files deck] r]
set whole_deck [read $channel]
close $channel
if {![regexp {\nvref ref_source 0 pwl\(([^)]*)\)} $whole_deck -> whole_reference]
    || ![regexp {\n\.ic v\(xip\.vctrl\)=(\S+)} $whole_deck -> drift_vctrl0]} {
    error "[dict get $whole_files deck] holds no reference or start of vctrl"
}
set drift_stimulus_file [dict get $whole_files stimulus]
proc drift_reference {stop} {
    set points [regexp -all -inline {\S+} $::whole_reference]
    if {[llength $points] < 4 || [lindex $points end-1] < $stop} {
        error [format "the whole run's reference ends before %.1f ns" [expr {$stop * 1e9}]]
    }
    return $::whole_reference
}

set model_dir [file join $run_dir model]
source [file join $templates model_step.tcl]

# Compare the whole run
# Overshoot and settling are judged about each run's own final error, the mean of its last
# 20 pairs, because both settle to a static error of about 18 ps.
set agreement [loop_model::agreement $transistor_errors $model_errors]
set k 0
foreach transistor_error $transistor_errors model_error $model_errors {
    say [format "pair %3d: transistors %+7.1f ps, model %+7.1f ps, difference %+6.1f ps" [expr {$k + 1}] \
        [expr {$transistor_error * 1e12}] [expr {$model_error * 1e12}] [expr {($model_error - $transistor_error) * 1e12}]]
    incr k
}
set lock_window 20e-12
set rows {}
foreach side {transistors model} errors [list $transistor_errors $model_errors] {
    set settling [loop_model::settling $errors $lock_window]
    set final [dict get $settling final_s]
    set overshoot [loop_model::overshoot $errors $final]
    dict set rows $side [dict create final $final settle [dict get $settling first_pair] \
        overshoot [dict get $overshoot overshoot_s] overshoot_pair [dict get $overshoot pair] \
        overshoot_pct [dict get $overshoot pct]]
    figure whole_${side}_final_ps [expr {$final * 1e12}] %.2f
    figure whole_${side}_overshoot_ps [expr {[dict get $overshoot overshoot_s] * 1e12}] %.1f
    figure whole_${side}_overshoot_pair [expr {[dict get $overshoot pair] + 1}] %d
    figure whole_${side}_settle_ns [expr {[dict get $settling first_pair] * $reference_period * 1e9}] %.1f
}
figure whole_pairs [llength $transistor_errors] %d
figure whole_error_pct [dict get $agreement error_pct] %.1f
figure whole_worst_pair [expr {[dict get $agreement worst_pair] + 1}] %d
figure whole_model_cpu_s [expr {$model_fit_cpu + $drift_cpu + $model_cpu}] %.1f

# Side by side
set first_ps [expr {$phase_step * 1e12}]
puts ""
puts [format "Model against the whole transistor run, first pair %+.1f ps, %d pairs" $first_ps [llength $transistor_errors]]
puts [format "  %-44s %14s %14s" "" transistors model]
puts [format "  %-44s %14s %14s" "overshoot past the final error, ps (pair)" \
    [format "%.1f (%d)" [expr {[dict get $rows transistors overshoot] * 1e12}] [expr {[dict get $rows transistors overshoot_pair] + 1}]] \
    [format "%.1f (%d)" [expr {[dict get $rows model overshoot] * 1e12}] [expr {[dict get $rows model overshoot_pair] + 1}]]]
puts [format "  %-44s %14.1f %14.1f" "overshoot, % of the first pair less the final" \
    [dict get $rows transistors overshoot_pct] [dict get $rows model overshoot_pct]]
puts [format "  %-44s %14.1f %14.1f" "within 20 ps of the final error from, ns" \
    [expr {[dict get $rows transistors settle] * $reference_period * 1e9}] \
    [expr {[dict get $rows model settle] * $reference_period * 1e9}]]
puts [format "  %-44s %14.2f %14.2f" "final error (last 20 pairs), ps" \
    [expr {[dict get $rows transistors final] * 1e12}] [expr {[dict get $rows model final] * 1e12}]]
puts [format "  largest difference %.1f ps at pair %d, %.1f%% of the first pair" \
    [expr {[dict get $agreement worst_s] * 1e12}] [expr {[dict get $agreement worst_pair] + 1}] [dict get $agreement error_pct]]
puts [format "  the whole run's own lock time %.1f ns, its run %.0f CPU s; this comparison %.1f CPU s" \
    $lock_time_ns $whole_cpu_s [expr {$model_fit_cpu + $drift_cpu + $model_cpu}]]
