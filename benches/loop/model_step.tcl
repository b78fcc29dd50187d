# Behavioural loop from a transistor run's start, sourced by benches/loop.tcl

# The caller sets model_dir, start, transistor_rst_fall, drift_stimulus_file, drift_vctrl0 and
# probed_top, and defines drift_reference, which gives the transistor run's reference to a time.
source [file join $root scripts logic_fit.tcl]
source [file join $root scripts logic_bench.tcl]
set model_fit_cpu 0.0

set transistor_errors [dict get $start errors]
set phase_step [lindex $transistor_errors 0]
if {abs($phase_step) < $loop_model::floor} {
    error [format "the transistor run's first pair is %.1f ps apart, under the %.0f ps floor of the comparison" \
        [expr {$phase_step * 1e12}] [expr {$loop_model::floor * 1e12}]]
}

# Pump currents at the reset current code
set pump_dir [file join $model_dir pump]
file mkdir $pump_dir
write_file [file join $pump_dir part.spice] [loop_fit::part_netlist $top_file coilclk pump_part \
    {vref_bias charge_pump} {vdd vss ldo_en up upb dn dnb cp_en hold icp_sel1 icp_sel0 vctrl}]
set deck [file join $pump_dir pump.sp]
write_deck [file join $root benches logic fit_pump.sp] $deck [list \
    @HEADER@ $header @NETLIST@ $netlist @PART@ [file join $pump_dir part.spice] @VDD@ $vdd \
    @VLOW@ $logic_fit::pump_low @VHIGH@ $logic_fit::pump_high @VSTEP@ $logic_fit::pump_step]
set model_fit_cpu [expr {$model_fit_cpu + [run_deck $deck]}]
set pump [logic_fit::pump_currents [file join $pump_dir pump_up.txt] [file join $pump_dir pump_down.txt] \
    $logic_fit::pump_low $logic_fit::pump_high]
set pump_dc [expr {0.5 * ([logic_fit::interpolate [dict get $pump vctrl] [dict get $pump up] $vctrl_6g4]
                          + [logic_fit::interpolate [dict get $pump vctrl] [dict get $pump down] $vctrl_6g4])}]

# PFD and pump over pairs around the range that ten cycles from the first pair cover
# The loop's error runs from the first pair towards zero and about a third past it, so the
# pairs span that. The placed edges come out about 30 ps early, so they are set that much
# later, and the pairs within 20 ps of the range enter the pump's line.
set pairs_low [expr {min($phase_step, -$phase_step / 3.0)}]
set pairs_high [expr {max($phase_step, -$phase_step / 3.0)}]
set pairs_count 8
set placed {}
for {set k 0} {$k < $pairs_count} {incr k} {
    lappend placed [expr {$pairs_high + 30e-12 - ($pairs_high - $pairs_low) * $k / ($pairs_count - 1.0)}]
}
set pairs_dir [file join $model_dir pairs]
file mkdir $pairs_dir
write_file [file join $pairs_dir part.spice] [loop_fit::part_netlist $probed_top coilclk pairs_part \
    {vref_bias ref_buffer pfd charge_pump div_release {cmos_div2 2 ref} {cmos_div2 2 fb} tspc_dff} \
    {vdd vss ref_in div4 fbr div_rst hold cp_en icp_sel1 icp_sel0 ldo_en pump_out win_bad}]
lassign [logic_fit::window_reference $placed $logic_fit::window_fb 0.0 $vdd] pairs_reference pairs_stop
set deck [file join $pairs_dir pairs.sp]
write_deck [file join $templates pairs.sp] $deck [list \
    @HEADER@ $header @NETLIST@ $netlist @PART@ [file join $pairs_dir part.spice] @REFERENCE@ $pairs_reference \
    @CLOCK_DELAY@ 0.18n @DATA_DELAY@ 1.3n @VCTRL@ [format %.6f $vctrl_6g4] \
    @STOP@ [format %.4e $pairs_stop] @STEP@ [format %.3e $logic_fit::window_step] \
    @MAXSTEP@ [format %.3e $logic_fit::window_max_step]]
set model_fit_cpu [expr {$model_fit_cpu + [run_deck $deck]}]
set pairs [logic_fit::window_pairs [file join $pairs_dir window_edges.txt] $vdd]
set table [loop_cycles::read_table [file join $pairs_dir pairs_charge.txt] {time q_pump} first]
set charges [loop_model::pair_charges $pairs [dict get $table time] [dict get $table q_pump] $reference_period]
set errors {}
set ref_to_up {}
set fb_to_dn {}
set reset_pulses {}
foreach pair $pairs charge $charges {
    lappend errors [dict get $pair error]
    lappend ref_to_up [dict get $pair ref_to_up]
    lappend fb_to_dn [dict get $pair fb_to_dn]
    lappend reset_pulses [dict get $pair reset_pulse]
    say [format "pump pair: fb %+6.1f ps, %+6.2f fC" [expr {[dict get $pair error] * 1e12}] [expr {$charge * 1e15}]]
}
set pfd [dict create ref_to_up [logic_fit::mean $ref_to_up] fb_to_dn [logic_fit::mean $fb_to_dn] \
    reset_pulse [logic_fit::mean $reset_pulses]]
set pump_line [loop_model::pump_line $errors $charges [expr {$pairs_low - 20e-12}] [expr {$pairs_high + 20e-12}]]

# Scale the pump's currents to the pairs' charge against error, and turn its switches on
# apart by what the pairs' charge at zero error asks beyond the PFD's own skew
set pump_scale [expr {[dict get $pump_line slope] / $pump_dc}]
set pump_skew [expr {[dict get $pump_line intercept] / [dict get $pump_line slope]}]
set switch_skew [expr {$pump_skew - ([dict get $pfd fb_to_dn] - [dict get $pfd ref_to_up])}]
if {abs($switch_skew) > 0.5 * [dict get $pfd reset_pulse]} {
    error [format "the pump's switches would turn on %.1f ps apart, more than half the %.1f ps reset pulse" \
        [expr {$switch_skew * 1e12}] [expr {[dict get $pfd reset_pulse] * 1e12}]]
}
set scaled [dict create vctrl [dict get $pump vctrl] \
    up [lmap value [dict get $pump up] {expr {$value * $pump_scale}}] \
    down [lmap value [dict get $pump down] {expr {$value * $pump_scale}}]]
write_file [file join $pump_dir up.tbl] [logic_bench::pump_table [dict create pump $scaled] up $vdd]
write_file [file join $pump_dir down.tbl] [logic_bench::pump_table [dict create pump $scaled] down $vdd]

# Loop filter and its wiring
set filter_dir [file join $model_dir filter]
file mkdir $filter_dir
write_file [file join $filter_dir part.spice] [loop_fit::part_netlist $top_file coilclk filter_part \
    {loop_filter} {vss vctrl}]
set deck [file join $filter_dir filter.sp]
write_deck [file join $root benches logic filter.sp] $deck [list \
    @HEADER@ $header @NETLIST@ $netlist @PART@ [file join $filter_dir part.spice]]
set model_fit_cpu [expr {$model_fit_cpu + [run_deck $deck]}]
set filter_figures [deck_figures $deck]
set filter [dict create \
    r [need $filter_figures r_ohm $deck] c1 [need $filter_figures c1_f $deck] c2 $c_total]

figure model_pump_dc_ua [expr {$pump_dc * 1e6}] %.2f
figure model_pump_pairs_ua [expr {[dict get $pump_line slope] * 1e6}] %.2f
figure model_pump_skew_ps [expr {$pump_skew * 1e12}] %.1f
figure model_pump_pairs_used [dict get $pump_line pairs] %d
figure model_ref_to_up_ps [expr {[dict get $pfd ref_to_up] * 1e12}] %.1f
figure model_fb_to_dn_ps [expr {[dict get $pfd fb_to_dn] * 1e12}] %.1f
figure model_reset_pulse_ps [expr {[dict get $pfd reset_pulse] * 1e12}] %.1f
figure model_filter_r_kohm [expr {[dict get $filter r] / 1e3}] %.3f
figure model_filter_c1_pf [expr {[dict get $filter c1] * 1e12}] %.3f
figure model_c2_total_pf [expr {$c_total * 1e12}] %.4f
figure model_fit_cpu_s $model_fit_cpu %.1f

# Window before release
set model_window [expr {[dict get $start release_s] - [dict get $start window_start_s]}]
set model_vmin [expr {$window_low - 0.05}]
set model_vmax [expr {$window_high + 0.05}]
set model_stop [expr {$model_window + ([llength $transistor_errors] + 0.6) * $reference_period}]

# Drift run: the transistor run's circuit, logic, stimulus and reference with the pump idle
# The logic sets the band and tail codes only after its power-on pulse, and the tank then
# drifts by a few MHz at a fixed vctrl, which step 1's curve doesn't hold. This run holds
# every stage on the tank as the transistor run does, at its time step, and leaves out only
# the PFD, so vctrl stays on the filter after release. It gives the model its frequency and
# state before release and its drift after, and the transistor run's own frequency is only
# printed against it.
set drift_dir [file join $model_dir drift]
file mkdir $drift_dir
write_file [file join $drift_dir part.spice] [loop_fit::part_netlist $top_file coilclk drift_part \
    [concat {vref_bias ref_buffer charge_pump loop_filter vco_core coil peak_detector amp_reference comparator
             cml_div2 cml_to_cmos tspc_div2 cmos_div2 output_buffer div_release} \
        [expr {$retimed ? "tspc_dff" : ""}]] \
    {vdd vss vdd_vco ref_in clk_outp clk_outn clk_logic fb_div2 cmp_out vctrl
     band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 icp_sel1 icp_sel0
     hold cp_en det_en amp_code3 amp_code2 amp_code1 amp_code0 out_sel1 out_sel0 div_rst ldo_en
     up upb dn dnb}]
set drift_stop [expr {[dict get $start window_start_s] + $model_stop + $drift_bin}]
set deck [file join $drift_dir drift.sp]
write_deck [file join $templates drift.sp] $deck [list \
    @HEADER@ $header @NETLIST@ $netlist @PART@ [file join $drift_dir part.spice] @ROOT@ $root \
    @STIM@ $drift_stimulus_file @REFERENCE@ [drift_reference [expr {$drift_stop + $reference_period}]] \
    @VCTRL0@ [format %.6f $drift_vctrl0] @STOP@ [format %.4e $drift_stop] @STEP@ [format %.3e $cycles_step]]
set drift_cpu [run_deck $deck]

# Line the drift run up with the transistor run on the fall of div_rst, which opens the hold switch
set table [loop_cycles::read_table [file join $drift_dir drift_run.txt] {time tank vctrl div_rst zero} first]
set drift_falls [loop_cycles::crossings [dict get $table time] [dict get $table div_rst] [expr {$vdd / 2.0}] fall]
if {[llength $drift_falls] != 1} {
    error "div_rst falls [llength $drift_falls] times in the drift run, once is needed"
}
set drift_shift [expr {[lindex $drift_falls 0] - $transistor_rst_fall}]
if {abs($drift_shift) > $drift_shift_limit} {
    error [format "div_rst falls %.1f ps apart in the drift run and the transistor run" [expr {$drift_shift * 1e12}]]
}
set drift_window [expr {[dict get $start window_start_s] + $drift_shift}]

# Frequency and state before release, from the drift run
set f_before [loop_model::window_frequency [dict get $table time] [dict get $table tank] \
    $drift_window [expr {$drift_window + $model_window}]]
set drift_state [loop_model::start_state [dict get $table time] [dict get $table tank] \
    [dict get $table vctrl] [dict get $table zero] $drift_window]
set vctrl0 [dict get $drift_state vctrl]
set zero0 [dict get $drift_state zero]
set deck_offset [loop_model::frequency_offset [dict get $start f_before_hz] $f_before]
figure model_f_before_ghz [expr {$f_before / 1e9}] %.5f
figure model_deck_offset_mhz [expr {[dict get $deck_offset hz] / 1e6}] %.3f
figure model_deck_offset_pct [dict get $deck_offset pct] %.4f
figure model_deck_vctrl_offset_mv [expr {([dict get $start vctrl_start_v] - $vctrl0) * 1e3}] %.2f
if {abs([dict get $deck_offset hz]) > 0.5e6} {
    say [format "the transistor run's tank runs %+.2f MHz from the drift run's before release, more than 0.5 MHz, so a load on the tank differs" \
        [expr {[dict get $deck_offset hz] / 1e6}]]
}

# Drift against step 1's curve from the window's start on
set drift [loop_model::drift [dict get $table time] [dict get $table tank] [dict get $table vctrl] \
    $coefficients $model_vmin $model_vmax $drift_window [expr {$drift_window + $model_window}] $drift_bin]
set last_pair [expr {$model_window + [llength $transistor_errors] * $reference_period}]
figure model_drift_mhz [expr {[loop_model::drift_at $drift $last_pair] / 1e6}] %.3f
figure model_drift_shift_ps [expr {$drift_shift * 1e12}] %.1f
figure model_drift_cpu_s $drift_cpu %.1f

set model_curve [loop_model::anchored $coefficients $model_vmin $model_vmax $filter $vctrl0 $zero0 \
    $model_window $f_before $drift]
set first_fb [expr {$model_window + $reference_period + $phase_step}]
set start_phase [loop_model::start_phase $model_curve $model_vmin $model_vmax $filter $vctrl0 $zero0 \
    $first_fb $divide $chain_delay $drift]
set first_frequency [expr {[loop_model::curve $model_curve $model_vmin $model_vmax \
    [loop_model::relaxed $filter $vctrl0 $zero0 $first_fb]] + [loop_model::drift_at $drift $first_fb]}]
set start_arm [expr {$first_fb - 0.25 * $divide / $first_frequency}]
set model_edges {}
for {set k 1} {$k <= [llength $transistor_errors] + 1} {incr k} {
    lappend model_edges [expr {$model_window + $k * $reference_period}]
}
set reference_file [file join $model_dir reference.txt]
write_file $reference_file [loop_model::reference_text $model_edges $reference_period]
say [format "model: start %.4f V on vctrl, %.4f V on the zero node, %.5f GHz before release (drift run)" \
    $vctrl0 $zero0 [expr {$f_before / 1e9}]]

# Run the model, and once more with its phase moved if its first pair misses the transistors'
# Nothing acts on the oscillator before the first pair but the filter's own relaxation, so the
# move lands the first pair within a small fraction of a ps.
set model_cpu 0.0
set model_step 1e-12
for {set attempt 1} {$attempt <= 2} {incr attempt} {
    set folder [file join $model_dir run$attempt]
    file mkdir $folder
    set deck [file join $folder model.sp]
    write_deck [file join $templates model.sp] $deck [list \
        @VDD@ $vdd @ROOT@ $root @RELEASE@ [format %.4e $model_window] @REFERENCE@ $reference_file \
        @C0@ [lindex $model_curve 0] @C1@ [lindex $model_curve 1] \
        @C2@ [lindex $model_curve 2] @C3@ [lindex $model_curve 3] \
        @VMIN@ $model_vmin @VMAX@ $model_vmax \
        @PHASE0@ [format %.9f $start_phase] @I0@ [format %.9f [expr {cos($start_phase)}]] @Q0@ [format %.9f [expr {sin($start_phase)}]] \
        @DELAY@ [format %.4e $chain_delay] @ARM@ [format %.4e $start_arm] \
        @FB_RISE@ [format %.4e [expr {0.6 * $fb_rise_time}]] @ROUT@ $model_rout \
        @REF_TO_UP@ [format %.4e [expr {[dict get $pfd ref_to_up] - 1e-12}]] \
        @FB_TO_DN@ [format %.4e [expr {[dict get $pfd fb_to_dn] - 2e-12}]] \
        @UP_ON@ [format %.4e [expr {1e-12 + max(0.0, -$switch_skew)}]] \
        @DN_ON@ [format %.4e [expr {1e-12 + max(0.0, $switch_skew)}]] \
        @RESET_DELAY@ [format %.4e [expr {[dict get $pfd reset_pulse] - 2e-12}]] \
        @PUMP_UP@ [file join $pump_dir up.tbl] @PUMP_DOWN@ [file join $pump_dir down.tbl] \
        @R_FILTER@ [dict get $filter r] @C1_FILTER@ [dict get $filter c1] @C2_FILTER@ [dict get $filter c2] \
        @VCTRL0@ [format %.6f $vctrl0] @ZERO0@ [format %.6f $zero0] \
        @DRIFT@ [loop_model::drift_pwl $drift] \
        @STOP@ [format %.4e $model_stop] @MAXSTEP@ [format %.3e $model_step]]
    set model_cpu [expr {$model_cpu + [run_deck $deck]}]
    set model_run [loop_model::read_run [file join $folder model_run.txt] $vdd $model_window $divide]
    set model_errors [dict get $model_run errors]
    if {![llength $model_errors]} {
        error "the model run holds no pair after release"
    }
    set miss [expr {[lindex $model_errors 0] - [lindex $transistor_errors 0]}]
    say [format "model run %d: first pair %+.2f ps, %+.2f ps from the transistors'" $attempt \
        [expr {[lindex $model_errors 0] * 1e12}] [expr {$miss * 1e12}]]
    if {abs($miss) < 0.2e-12} {
        break
    }
    set start_phase [expr {$start_phase + 2 * acos(-1) * $first_frequency / $divide * $miss}]
}
set model_errors [lrange $model_errors 0 [expr {[llength $transistor_errors] - 1}]]
figure model_frequency_offset_pct [expr {100 * ([dict get $model_run frequency] / $f_before - 1)}] %.5f
figure model_cpu_s $model_cpu %.1f
