# Whole transistor loop from preset codes, sourced by benches/loop.tcl with --whole

source [file join $root scripts loop_cycles.tcl]

# Fill the whole deck and run it
proc whole_run {name stop delta vctrl0} {
    global templates header netlist root stimulus_file reference_first reference_period
    global reference_edge reference_high vdd release_index preset_band preset_tail whole_dir cycles_step
    set folder [file join $whole_dir $name]
    file mkdir $folder
    set top [loop_cycles::probed_top [file join $root circuits coilclk.spice] [file join $folder coilclk_probed.spice]]
    set deck [file join $folder cycles.sp]
    write_deck [file join $templates cycles.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @TOP@ $top @STIM@ $stimulus_file \
        @REFERENCE@ [loop_fit::reference_pwl $reference_first $reference_period $reference_edge $reference_high \
                         $vdd [expr {$stop + $reference_period}] $release_index $delta] \
        @VCTRL0@ [format %.6f $vctrl0] @STOP@ [format %.4e $stop] \
        @BAND@ $preset_band @TAIL@ $preset_tail @STEP@ [format %.3e $cycles_step]]
    return [list $folder [run_deck $deck]]
}

# First pair after the release, from a run's written edges
proc whole_first_pair {folder} {
    set fast [loop_cycles::read_table [file join $folder cycles_fast.txt] {time ref fb}]
    set slow [loop_cycles::read_table [file join $folder cycles_slow.txt] {time div_rst}]
    set half [expr {$::vdd / 2.0}]
    set falls [loop_cycles::crossings [dict get $slow time] [dict get $slow div_rst] $half fall]
    if {![llength $falls]} {
        error "div_rst never falls in $folder"
    }
    set ref_edges [loop_cycles::crossings [dict get $fast time] [dict get $fast ref] $half rise]
    set fb_edges [loop_cycles::crossings [dict get $fast time] [dict get $fast fb] $half rise]
    set release [loop_fit::first_after $ref_edges [lindex $falls end]]
    set first_ref [loop_fit::first_after $ref_edges $release]
    set first_fb [loop_fit::first_after $fb_edges $release]
    return [list $release [expr {$first_fb - $first_ref}]]
}

set whole_dir [file join $run_dir whole]
file mkdir $whole_dir

# Run to the first pair with the reference unshifted
# The CML divider runs free, so the first pair's error follows the tank's phase at release.
# A first run finds it, and the long run shifts the reference after the releasing edge,
# which leaves everything before that edge as it was.
set probe_stop [expr {$release_time + 2.2 * $reference_period}]
lassign [whole_run probe $probe_stop 0.0 $vpreset_guess] probe_dir probe_cpu
lassign [whole_first_pair $probe_dir] probe_release probe_error
say [format "probe: chain released at %.3f ns, first pair %.1f ps" [expr {$probe_release * 1e9}] [expr {$probe_error * 1e12}]]
figure whole_probe_cpu_s $probe_cpu %.1f

# Long run, with the first pair 150 ps apart
set whole_delta [expr {$probe_error - $phase_step_target}]
set whole_stop [expr {$release_time + $whole_cycles * $reference_period}]
say [format "lock run: %.0f ns from preset codes, about 4.5 CPU s a ns" [expr {$whole_stop * 1e9}]]
lassign [whole_run lock $whole_stop $whole_delta $vpreset_guess] lock_dir lock_cpu
lassign [whole_first_pair $lock_dir] lock_release lock_error
if {abs($lock_release - $probe_release) > 1e-12 * 5} {
    error [format "the long run released at %.3f ns, not at %.3f ns as the probe did" \
        [expr {$lock_release * 1e9}] [expr {$probe_release * 1e9}]]
}

# Lock time from the edges, released after the releasing reference edge
set fast [loop_cycles::read_table [file join $lock_dir cycles_fast.txt] {time ref fb}]
set edges_file [file join $lock_dir lock_edges.txt]
set channel [open $edges_file w]
set hold_fall [expr {$lock_release + 1e-9}]
foreach t [dict get $fast time] r [dict get $fast ref] f [dict get $fast fb] {
    set h [expr {$t < $hold_fall ? $vdd : 0.0}]
    puts $channel "$t $r $t $f $t $h"
}
close $channel
set phase_table [file join $run_dir whole_phase_error.txt]
set result [lock_time::measure $edges_file vdd $vdd table $phase_table]
figure lock_time_ns [dict get $result lock_time_ns] %.2f
figure phase_error_release_ps [dict get $result phase_error_release_ps] %.1f
figure static_phase_error_ps [dict get $result static_phase_error_ps] %.2f

# Counts, signs and power over the whole run
if {[catch {exec tclsh [file join $root scripts loop_cycles.tcl] $lock_dir 2>@ stderr} output]} {
    error "whole-loop measurement failed: $output"
}
puts $output

# vctrl averaged over each reference cycle, from the 10 ps table
# The table is resampled from every time step, so the averages keep the pump's pulses.
set slow [loop_cycles::read_table [file join $lock_dir cycles_slow.txt] {time vctrl}]
set slow_times [dict get $slow time]
set slow_vctrl [dict get $slow vctrl]
set slow_integral [cycle_average::integral $slow_times $slow_vctrl]
set whole_ref_edges [loop_cycles::crossings [dict get $fast time] [dict get $fast ref] [expr {$vdd / 2.0}] rise]
set vctrl_cycles [cycle_average::averages $slow_times $slow_integral $whole_ref_edges]
set vctrl_ripple_unfiltered [cycle_average::ripple $slow_times $slow_vctrl $vctrl_cycles $locked_cycles]

# Ripple at the reference rate, from vctrl averaged over one tank period
# The varactors put a ripple at twice the tank frequency on vctrl, which that window cancels,
# so what remains is the pump's pulse.
lassign [cycle_average::smooth $slow_times $slow_integral [expr {1.0 / ($divide * $reference_hz)}]] \
    smooth_times smooth_vctrl
set ripple_cycles {}
foreach cycle $vctrl_cycles {
    if {[lindex $cycle 0] >= [lindex $smooth_times 0] && [lindex $cycle 1] <= [lindex $smooth_times end]} {
        lappend ripple_cycles $cycle
    }
}
set vctrl_ripple [cycle_average::ripple $smooth_times $smooth_vctrl $ripple_cycles $locked_cycles]
cycle_average::write_table [file join $run_dir whole_vctrl.txt] $vctrl_cycles $vctrl_ripple $locked_cycles
figure vctrl_ripple_mv [expr {$vctrl_ripple * 1e3}] %.2f
figure vctrl_ripple_unfiltered_mv [expr {$vctrl_ripple_unfiltered * 1e3}] %.2f
figure whole_cpu_s [expr {$step1_cpu + $prerun_cpu + $probe_cpu + $lock_cpu}] %.1f
figure whole_simulated_ns [expr {$whole_stop * 1e9}] %.1f
