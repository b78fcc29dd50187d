# Loop bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_fit.tcl]
source [file join $root scripts lock_time.tcl]
source [file join $root scripts cycle_average.tcl]

# Preset codes and measurement settings
set preset_tail 23
set first_band 9
set target_hz 6.4e9
set window_low 0.35
set window_high 0.85
set window_middle 0.6
set tuning_levels 7
set tuning_step 2e-12
set fit_order 3
set divide 32
set reference_hz 200e6
set reference_edge 100e-12
set phase_step_target 150e-12
set phase_step_low 100e-12
set phase_step_high 200e-12
set settle_after_release 2.2e-6
set model_c2_pf 0.48
set cycles_step 3e-12
set drift_bin 2.5e-9
set drift_shift_limit 0.5e-9
set whole_cycles 100
set whole [expr {[lsearch -exact $argv --whole] >= 0}]
set whole_model ""
if {[set index [lsearch -exact $argv --whole-model]] >= 0} {
    set whole_model [lindex $argv $index+1]
    if {$whole_model eq ""} {
        error "--whole-model needs the whole run's folder"
    }
}
set settle_step 50e-12
set model_rout 500
set locked_cycles 40

# Read the signoff environment
# The comparison with make loop's whole run starts outside signoff, on that run's own header
# and netlist, so that the model is fitted to the circuit it is compared with.
source [file join $root scripts command_bench.tcl]
if {$whole_model ne ""} {
    source [file join $root scripts loop_model.tcl]
    set whole_model [file normalize $whole_model]
    if {[catch {loop_model::whole_inputs $whole_model} whole_files]} {
        puts stderr "loop: $whole_files"
        exit 1
    }
    set channel [open [dict get $whole_files header] r]
    set whole_header [read $channel]
    close $channel
    if {![regexp -line {^\.param vdd=(\S+)$} $whole_header -> whole_vdd]} {
        error "[dict get $whole_files header] sets no vdd"
    }
    set ::env(SIGNOFF_DIR) [file join $root build loop_model [file tail $whole_model]]
    set ::env(SIGNOFF_HEADER) [dict get $whole_files header]
    set ::env(SIGNOFF_NETLIST) [dict get $whole_files netlist]
    set ::env(SIGNOFF_VDD) $whole_vdd
    set ::env(SIGNOFF_CORNER) [file tail $whole_model]
    file delete -force $::env(SIGNOFF_DIR)
}
lassign [bench_environment loop SIGNOFF_CORNER] run_dir header netlist vdd
set top_file [file join $root circuits coilclk.spice]

# Load the kit's device models in every run folder
proc write_spiceinit {directory} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set norefvalue"
    puts $channel "set numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $kit $model.osdi]"
    }
    close $channel
}

# Fill a deck template
proc write_deck {template path substitutions} {
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map $substitutions $text]
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        error "$template: placeholder $left left unfilled"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# State and CPU seconds of a process and the processes under it, from /proc
set clock_ticks [exec getconf CLK_TCK]
proc process_stat {process} {
    if {[catch {open /proc/$process/stat r} channel]} {
        return {}
    }
    set text [read $channel]
    close $channel
    return [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
}

proc process_cpu {process} {
    set fields [process_stat $process]
    if {![llength $fields]} {
        return 0.0
    }
    set cpu [expr {double([tcl::mathop::+ {*}[lrange $fields 11 14]]) / $::clock_ticks}]
    if {![catch {open /proc/$process/task/$process/children r} channel]} {
        foreach child [read $channel] {
            set cpu [expr {$cpu + [process_cpu $child]}]
        }
        close $channel
    }
    return $cpu
}

set total_cpu 0.0
set progress_seconds 120

# Run one deck and return its CPU seconds
# ngspice exits 0 after many errors, so the log is searched as well. A long deck reports
# its CPU every two minutes, so the console shows that the run goes on.
proc run_deck {deck} {
    set directory [file dirname $deck]
    set name [file rootname [file tail $deck]]
    set log [file join $directory $name.log]
    set times [file join $directory $name.cpu]
    set label [file rootname [string range $deck [string length $::run_dir]+1 end]]
    write_spiceinit $directory
    say "running $label"
    set here [pwd]
    cd $directory
    set pipe [open |[list /usr/bin/time -f "%U %S" -o $times ngspice -b $deck >& $log] w]
    cd $here
    set process [pid $pipe]
    set waited 0
    while {[lindex [process_stat $process] 0] ni {"" Z}} {
        after 1000
        if {[incr waited] % $::progress_seconds == 0} {
            say [format "%s running, %.0f CPU s so far" $label [process_cpu $process]]
        }
    }
    set status [catch {close $pipe} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "$name: ngspice failed ($message), see $log"
    }
    foreach line [split $text "\n"] {
        # Read a message that the OSDI debug output runs into by its own prefix
        # The kit's models print "OSDI(debug) n." and their vmax message without a newline,
        # and ngspice's own warning during gmin stepping then starts anywhere in that line,
        # even inside the unfinished vmax message. Keep the line from its last prefix on.
        if {[string match "OSDI(debug)*" $line]} {
            set starts [regexp -all -inline -indices -nocase {(warning|error|fatal)\s*:} $line]
            if {[llength $starts]} {
                set line [string range $line [lindex $starts end-1 0] end]
            }
        }
        if {[regexp -nocase {^\s*warning:} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)|simulation interrupted|aborted|timestep too small|singular matrix} $line]} {
            error "$name: $line (see $log)"
        }
    }
    set channel [open $times r]
    lassign [read $channel] user system
    close $channel
    set cpu [expr {$user + $system}]
    set ::total_cpu [expr {$::total_cpu + $cpu}]
    say [format "%s took %.1f CPU s, %.1f CPU s in all" $label $cpu $::total_cpu]
    return $cpu
}

# Figures printed by a deck as name = number
proc deck_figures {deck} {
    set log [file rootname $deck].log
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

proc need {figures name deck} {
    if {![dict exists $figures $name]} {
        error "[file tail $deck] printed no $name"
    }
    return [dict get $figures $name]
}

set templates [file join $root benches loop]
set step1_cpu 0.0

# The model against make loop's whole transistor run, outside CI
if {$whole_model ne ""} {
    source [file join $templates whole_model.tcl]
    exit 0
}

# Step 1: oscillator tuning in the bands around the target

set tuning_dir [file join $run_dir tuning]
file mkdir $tuning_dir
write_file [file join $tuning_dir part.spice] [loop_fit::part_netlist $top_file coilclk tuning_part \
    {vref_bias vco_core coil peak_detector cml_div2} \
    {vdd vss vdd_vco vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 det_en ldo_en}]

# Build the staircase: a longer first level for start-up, then 3.5 ns a level
set levels {}
set windows {}
set points {}
set time 0.0
for {set k 0} {$k < $tuning_levels} {incr k} {
    set level [expr {$window_low + ($window_high - $window_low) * $k / ($tuning_levels - 1.0)}]
    set hold [expr {$k == 0 ? 5.5e-9 : 3.4e-9}]
    if {$k > 0} {
        set time [expr {$time + 0.1e-9}]
    }
    lappend points $time $level
    set time [expr {$time + $hold}]
    lappend points $time $level
    lappend levels $level
    lappend windows [list [expr {$time - 3.1e-9}] $time]
}
set tuning_stop $time
set staircase ""
foreach {t v} $points {
    append staircase [format " %.4e %.6f" $t $v]
}

# Measure bands one at a time until the crossings bracket the middle of the window
set crossings {}
set middle_frequencies {}
set curves {}
set pending [list $first_band]
while {[llength $pending]} {
    set deck [file join $tuning_dir tuning_[join $pending _].sp]
    write_deck [file join $templates tuning.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ [file join $tuning_dir part.spice] \
        @TAIL@ $preset_tail @BANDS@ [join $pending " "] @VCTRL@ [string trim $staircase] \
        @STOP@ [format %.4e $tuning_stop] @STEP@ [format %.3e $tuning_step]]
    set step1_cpu [expr {$step1_cpu + [run_deck $deck]}]

    foreach band $pending {
        set rows [loop_fit::read_table [file join $tuning_dir tuning_band$band] 2]
        set times [loop_fit::column $rows 0]
        set values [loop_fit::column $rows 1]
        set frequencies {}
        foreach window $windows level $levels {
            lappend frequencies [loop_fit::window_frequency $times $values {*}$window]
            say [format "band %d, %.3f V: %.4f GHz" $band $level [expr {[lindex $frequencies end] / 1e9}]]
        }
        set coefficients [loop_fit::polyfit $levels $frequencies $fit_order]
        dict set curves $band [list $levels $frequencies $coefficients]
        dict set crossings $band [loop_fit::curve_crossing $coefficients $target_hz $window_low $window_high]
        dict set middle_frequencies $band [loop_fit::polyval $coefficients $window_middle]
    }
    set next [loop_fit::next_band $crossings $middle_frequencies $target_hz $window_middle]
    set pending [expr {$next eq "" || [dict exists $crossings $next] ? {} : [list $next]}]
}

# Pick the preset band and its fitted curve
set preset_band [loop_fit::pick_band $crossings $window_middle]
lassign [dict get $curves $preset_band] levels frequencies coefficients
set vctrl_6g4 [dict get $crossings $preset_band]
set kvco [loop_fit::polyval [loop_fit::polyder $coefficients] $vctrl_6g4]
figure preset_band $preset_band %d
figure vctrl_6g4_v $vctrl_6g4 %.4f
figure kvco_mhz_per_v [expr {$kvco / 1e6}] %.1f
set channel [open [file join $run_dir tuning.txt] w]
puts $channel "# band vctrl_v freq_ghz"
dict for {band curve} $curves {
    foreach level [lindex $curve 0] frequency [lindex $curve 1] {
        puts $channel [format "%d %.4f %.6f" $band $level [expr {$frequency / 1e9}]]
    }
}
close $channel

# Step 1: divider chain timing and varactor load in the preset band

set chain_dir [file join $run_dir chain]
file mkdir $chain_dir
set channel [open $top_file r]
set retimed [regexp {\stspc_dff\s} [read $channel]]
close $channel
write_file [file join $chain_dir part.spice] [loop_fit::part_netlist $top_file coilclk chain_part \
    [concat {vref_bias ref_buffer pfd div_release vco_core coil peak_detector cml_div2 cml_to_cmos tspc_div2* cmos_div2* output_buffer} \
        [expr {$retimed ? "tspc_dff" : ""}]] \
    {vdd vss vdd_vco ref_in vctrl div_rst band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
     det_en ldo_en out_sel1 out_sel0 clk_outp clk_outn}]

# Release between reference edges, the chain leaves reset at the next one
# The second ref edge releases it, and the varactor step follows its second fb edge.
set chain_ref_delay 0.5e-9
set chain_release [expr {$chain_ref_delay + 1.0 / $reference_hz + 0.3e-9}]
set varactor_step 0.05
set varactor_time [expr {$chain_ref_delay + 4.0 / $reference_hz + 1.5e-9}]
set chain_stop [expr {$varactor_time + 2.6e-9}]
set deck [file join $chain_dir chain.sp]
write_deck [file join $templates chain.sp] $deck [list \
    @HEADER@ $header @NETLIST@ $netlist @PART@ [file join $chain_dir part.spice] \
    @BAND@ $preset_band @TAIL@ $preset_tail @REF_DELAY@ [format %.4e $chain_ref_delay] \
    @RELEASE@ [format %.4e $chain_release] @RELEASE_END@ [format %.4e [expr {$chain_release + 50e-12}]] \
    @VCTRL@ [format %.6f $vctrl_6g4] @VCTRL_HIGH@ [format %.6f [expr {$vctrl_6g4 + $varactor_step}]] \
    @STEP_TIME@ [format %.4e $varactor_time] @STEP_END@ [format %.4e [expr {$varactor_time + 50e-12}]] \
    @STOP@ [format %.4e $chain_stop] @STEP@ [format %.3e $tuning_step]]
set step1_cpu [expr {$step1_cpu + [run_deck $deck]}]

# Find the edges of every stage
set rows [loop_fit::read_table [file join $chain_dir chain_edges.txt] 22]
set times [loop_fit::column $rows 0]
set half [expr {$vdd / 2.0}]
set stage_names {tank div2_cml div2 div4 div8 div16 fb}
foreach name $stage_names index {1 3 5 7 9 11 13} {
    set threshold [expr {$index <= 3 ? 0.0 : $half}]
    dict set edges $name [loop_fit::crossings $times [loop_fit::column $rows $index] $threshold rise]
}
set ref_edges [loop_fit::crossings $times [loop_fit::column $rows 15] $half rise]
set reset_falls [loop_fit::crossings $times [loop_fit::column $rows 17] $half fall]
set fb_div2_edges [loop_fit::crossings $times [loop_fit::column $rows 19] $half rise]
if {![llength $reset_falls]} {
    error "chain_rst never falls in the chain deck"
}
set reset_fall [lindex $reset_falls end]

# Release delay and error at the PFD inputs
set fb_edges [dict get $edges fb]
set release [loop_fit::release_figures $reset_fall $fb_edges $ref_edges]
set release_delay [dict get $release release_delay]
set release_error [dict get $release release_error]
figure chain_release_delay_ns [expr {$release_delay * 1e9}] %.4f
figure release_error_ps [expr {$release_error * 1e12}] %.1f

# Steady delay from the tank to fb, on the edges after the first
# A retimed fb follows a div4 edge, otherwise the last divider's clock.
set stages {}
set walk [expr {$retimed ? {fb div4 div2 div2_cml tank} : [lreverse $stage_names]}]
foreach name $walk {
    lappend stages [dict get $edges $name]
}
set steady {}
foreach edge $fb_edges {
    if {$edge > [dict get $release first_fb] && $edge < $varactor_time} {
        lappend steady [loop_fit::chain_delay $stages $edge]
    }
}
if {![llength $steady]} {
    error "no fb edge after the first before the varactor step"
}
set chain_delay [expr {[tcl::mathop::+ {*}$steady] / [llength $steady]}]
figure chain_delay_ps [expr {$chain_delay * 1e12}] %.1f

# fb edge rate and the delay to fb_div2
set fb_values [loop_fit::column $rows 13]
set last_fb [lindex $fb_edges end]
set fb_rise_time [expr {([loop_fit::nearest [loop_fit::crossings $times $fb_values [expr {0.8 * $vdd}] rise] $last_fb]
                        - [loop_fit::nearest [loop_fit::crossings $times $fb_values [expr {0.2 * $vdd}] rise] $last_fb]) / 0.6}]
set last_fb_div2 [lindex $fb_div2_edges end]
set fb_div2_delay [expr {$last_fb_div2 - [loop_fit::last_before $fb_edges $last_fb_div2]}]
figure fb_rise_ps [expr {$fb_rise_time * 1e12}] %.1f
figure fb_div2_delay_ps [expr {$fb_div2_delay * 1e12}] %.1f

# Oscillator frequency with the chain running, against the fit
set tank_values [loop_fit::column $rows 1]
set chain_frequency [loop_fit::window_frequency $times $tank_values [expr {$varactor_time - 10e-9}] [expr {$varactor_time - 0.2e-9}]]
set fit_offset [expr {$chain_frequency / $target_hz - 1}]
figure f_chain_ghz [expr {$chain_frequency / 1e9}] %.5f
figure fit_offset_pct [expr {$fit_offset * 100}] %.4f

# Varactor capacitance from the charge drawn by the vctrl step
set charges [loop_fit::integrate $times [loop_fit::column $rows 21]]
set drawn {}
foreach q $charges {
    lappend drawn [expr {-$q}]
}
set c_varactor [loop_fit::step_capacitance $times $drawn [expr {$varactor_time + 25e-12}] $varactor_step 0.3e-9 2.2e-9]
figure c_varactor_pf [expr {$c_varactor * 1e12}] %.4f
figure step1_cpu_s $step1_cpu %.1f

# Step 2: release edge and the load on vctrl

set settle_dir [file join $run_dir settle]
file mkdir $settle_dir
set stimulus_file [file join $settle_dir loop.stim]
set stimulus [loop_fit::stimulus $preset_tail $preset_band]
write_file $stimulus_file $stimulus
set writes_end [lindex [split [string trim $stimulus] "\n"] end 0]

# The PFD stays on ref and chain_rst, so both nets carry the settling run's load
write_file [file join $settle_dir prerun_part.spice] [join [list \
    [loop_fit::part_netlist $top_file coilclk release_part \
        {ref_buffer {cmos_div2* 2 ref} div_release pfd} {vdd vss ref_in clk_logic div_rst chain_rst fb}] \
    [loop_fit::part_netlist $top_file coilclk load_part \
        {vref_bias charge_pump loop_filter} {vdd vss ldo_en hold cp_en icp_sel1 icp_sel0 up upb dn dnb vctrl}]] "\n"]

set reference_period [expr {1.0 / $reference_hz}]
set reference_first 0.5e-9
set reference_high [expr {0.5 * $reference_period - $reference_edge}]
set load_step_time 40e-9
set load_step 0.05
set vpreset_guess 0.6
set prerun_stop 130e-9
set deck [file join $settle_dir prerun.sp]
write_deck [file join $templates prerun.sp] $deck [list \
    @HEADER@ $header @NETLIST@ $netlist @PART@ [file join $settle_dir prerun_part.spice] @ROOT@ $root \
    @STIM@ $stimulus_file \
    @REFERENCE@ [loop_fit::reference_pwl $reference_first $reference_period $reference_edge $reference_high \
                     $vdd $prerun_stop 0 0.0] \
    @VCTRL@ $vpreset_guess @VCTRL_HIGH@ [expr {$vpreset_guess + $load_step}] \
    @STEP_TIME@ [format %.4e $load_step_time] @STEP_END@ [format %.4e [expr {$load_step_time + 50e-12}]] \
    @STOP@ [format %.4e $prerun_stop] @MAXSTEP@ [format %.3e $settle_step]]
set prerun_cpu [run_deck $deck]

# Find the releasing reference edge
set rows [loop_fit::read_table [file join $settle_dir prerun_edges.txt] 6]
set times [loop_fit::column $rows 0]
set releases [loop_fit::crossings $times [loop_fit::column $rows 3] [expr {$vdd / 2.0}] fall]
if {![llength $releases]} {
    error "chain_rst never falls in the pre-run, so the logic never released"
}
set release_time [lindex $releases end]
if {[llength $releases] != 1} {
    error "chain_rst falls [llength $releases] times in the pre-run; the logic must release once, after its writes"
}
if {$release_time < $writes_end} {
    error [format "chain_rst last falls at %.3f ns, before the register writes end at %.3f ns" \
        [expr {$release_time * 1e9}] [expr {$writes_end * 1e9}]]
}
set release_index [loop_fit::edge_index $reference_first $reference_period $release_time]
say [format "chain_rst falls at %.3f ns, after reference edge %d" [expr {$release_time * 1e9}] $release_index]

# Shift the model's release by the extra load of the divider chain's resets
# In the settling run chain_rst drives only the PFD, and the time step is coarser, so it falls
# earlier after its ref edge than in the chain deck. The model counts its delay from chain_rst,
# so the difference is added.
set prerun_ref_edges [loop_fit::crossings $times [loop_fit::column $rows 1] [expr {$vdd / 2.0}] rise]
set rst_lag_light [expr {$release_time - [loop_fit::last_before $prerun_ref_edges $release_time]}]
set rst_lag_chain [expr {$reset_fall - [loop_fit::last_before $ref_edges $reset_fall]}]
set rst_load_shift [expr {$rst_lag_chain - $rst_lag_light}]
figure chain_rst_load_shift_ps [expr {$rst_load_shift * 1e12}] %.1f

# Total capacitance on vctrl against the model's C2
set charges [loop_fit::integrate $times [loop_fit::column $rows 5]]
set drawn {}
foreach q $charges {
    lappend drawn [expr {-$q}]
}
set c_load [loop_fit::step_capacitance $times $drawn [expr {$load_step_time + 25e-12}] $load_step 0.3e-9 2.0e-9]
set c_total [expr {$c_load + $c_varactor}]
figure c_vctrl_load_pf [expr {$c_load * 1e12}] %.4f
figure c_vctrl_total_pf [expr {$c_total * 1e12}] %.4f
figure c2_model_pf $model_c2_pf %.3f

# The whole transistor loop from preset codes, outside CI
if {$whole} {
    source [file join $templates whole.tcl]
    exit 0
}

# Step 2: settling run

set settle_stop [expr {$release_time + $settle_after_release + 2e-9}]

# Fit the model to the chain as measured
set scale [expr {1 + $fit_offset}]
set model_coefficients {}
foreach c $coefficients {
    lappend model_coefficients [expr {$c * $scale}]
}
set model_release_delay [expr {$release_delay + $rst_load_shift}]
set phase0 [loop_fit::start_phase $chain_frequency $divide $model_release_delay $chain_delay]
say [format "model: phase0 %.4f rad, delay %.1f ps" $phase0 [expr {$chain_delay * 1e12}]]

# Drive fb through about the on resistance of the flop that drives it
# fb crosses later by the RC into its load (wiring and the PFD input, about 20 fF), so the
# model's delay is shortened by that much.
set fb_load 20e-15
set model_delay [expr {$chain_delay - $model_rout * $fb_load}]
set model_arm [expr {$model_release_delay - 0.25 * $divide / $chain_frequency}]

write_file [file join $settle_dir part.spice] [loop_fit::part_netlist $top_file coilclk settle_part \
    {vref_bias ref_buffer pfd charge_pump loop_filter div_release {cmos_div2* 2 ref}} \
    {vdd vss ref_in clk_logic win_bad hold cp_en icp_sel1 icp_sel0 div_rst ldo_en vctrl chain_rst fb}]
proc settle_deck {name stop delta} {
    upvar #0 settle_dir settle_dir templates templates header header netlist netlist root root \
        stimulus_file stimulus_file reference_first reference_first reference_period reference_period \
        reference_edge reference_edge reference_high reference_high vdd vdd release_index release_index \
        model_coefficients model_coefficients window_low window_low window_high window_high phase0 phase0 \
        c_varactor c_varactor model_delay model_delay model_arm model_arm fb_rise_time fb_rise_time \
        model_rout model_rout fb_div2_delay fb_div2_delay settle_step settle_step
    set folder [file join $settle_dir $name]
    file mkdir $folder
    set reference [loop_fit::reference_pwl $reference_first $reference_period $reference_edge $reference_high \
        $vdd [expr {$stop + $reference_period}] $release_index $delta]
    set deck [file join $folder settle.sp]
    write_deck [file join $templates settle.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ [file join $settle_dir part.spice] @ROOT@ $root \
        @STIM@ $stimulus_file @REFERENCE@ $reference \
        @C0@ [lindex $model_coefficients 0] @C1@ [lindex $model_coefficients 1] \
        @C2@ [lindex $model_coefficients 2] @C3@ [lindex $model_coefficients 3] \
        @VMIN@ [expr {$window_low - 0.05}] @VMAX@ [expr {$window_high + 0.05}] \
        @PHASE0@ [format %.6f $phase0] @I0@ [format %.6f [expr {cos($phase0)}]] @Q0@ [format %.6f [expr {sin($phase0)}]] \
        @CVARACTOR@ [format %.4e $c_varactor] @DELAY@ [format %.4e $model_delay] @ARM@ [format %.4e $model_arm] \
        @FB_RISE@ [format %.4e [expr {0.6 * $fb_rise_time}]] @ROUT@ $model_rout \
        @FB_DIV_DELAY@ [format %.4e $fb_div2_delay] \
        @STOP@ [format %.4e $stop] @MAXSTEP@ [format %.3e $settle_step]]
    return [list $folder [run_deck $deck]]
}

# Run the model to its first pair with the reference unshifted, then shift the reference after
# the releasing edge by what the first pair lacks of 150 ps. The model's release error differs
# from the chain deck's, because vctrl sits at vpreset, not at the 6.4 GHz voltage, until release.
lassign [settle_deck probe [expr {$release_time + 2.2 * $reference_period}] 0.0] probe_dir probe_cpu
lassign [lock_time::read_edges [file join $probe_dir settle_edges.txt] [expr {$vdd / 2.0}]] \
    probe_rows probe_refs probe_fbs probe_releases
if {![llength $probe_releases]} {
    error "chain_rst never falls in the settling probe"
}
set probe_first ""
foreach {t_ref error_s} [lock_time::pair_edges $probe_refs $probe_fbs] {
    if {$t_ref > [lindex $probe_releases 0]} {
        set probe_first $error_s
        break
    }
}
if {$probe_first eq ""} {
    error "no pair after release in the settling probe"
}
set delta [expr {$probe_first - $phase_step_target}]
say [format "settling probe: first pair %.1f ps, reference shifted by %.1f ps" \
    [expr {$probe_first * 1e12}] [expr {-$delta * 1e12}]]
lassign [settle_deck run $settle_stop $delta] settle_run_dir settle_cpu
set settle_cpu [expr {$settle_cpu + $probe_cpu}]

# Lock time and phase error, released by chain_rst
set phase_table [file join $run_dir settle_phase_error.txt]
set result [lock_time::measure [file join $settle_run_dir settle_edges.txt] vdd $vdd table $phase_table]
set first_error [expr {[dict get $result phase_error_release_ps] * 1e-12}]
figure lock_time_ns [dict get $result lock_time_ns] %.2f
figure phase_error_release_ps [expr {$first_error * 1e12}] %.1f
figure model_release_error_ps [expr {$probe_first * 1e12}] %.1f
figure static_phase_error_ps [dict get $result static_phase_error_ps] %.2f

# Spread of the locked phase error
set locked_errors [loop_fit::column [loop_fit::read_table $phase_table 2] 1]
figure locked_error_spread_ps [expr {[loop_fit::spread $locked_errors $locked_cycles] * 1e12}] %.2f

# Control voltage averaged over each reference cycle, and its ripple in lock
# The deck integrates vctrl at every time step, so the averages keep the pump's pulses.
set rows [loop_fit::read_table [file join $settle_run_dir settle_vctrl.txt] 6]
set times [loop_fit::column $rows 0]
lassign [lock_time::read_edges [file join $settle_run_dir settle_edges.txt] [expr {$vdd / 2.0}]] \
    settle_edge_rows settle_ref_edges
set vctrl_cycles [cycle_average::averages $times [loop_fit::column $rows 5] $settle_ref_edges]
set vctrl_ripple [cycle_average::ripple $times [loop_fit::column $rows 1] $vctrl_cycles $locked_cycles]
cycle_average::write_table [file join $run_dir settle_vctrl.txt] $vctrl_cycles $vctrl_ripple $locked_cycles
set sum 0.0
foreach cycle [lrange $vctrl_cycles end-[expr {$locked_cycles - 1}] end] {
    set sum [expr {$sum + [lindex $cycle 2]}]
}
figure vctrl_locked_v [expr {$sum / $locked_cycles}] %.4f
figure vctrl_ripple_mv [expr {$vctrl_ripple * 1e3}] %.2f
figure prerun_cpu_s $prerun_cpu %.1f
figure settle_cpu_s $settle_cpu %.1f

if {$first_error < $phase_step_low || $first_error > $phase_step_high} {
    error [format "the first pair after release is %.1f ps apart, outside %.0f-%.0f ps" \
        [expr {$first_error * 1e12}] [expr {$phase_step_low * 1e12}] [expr {$phase_step_high * 1e12}]]
}

# Step 3: ten reference cycles on transistors, started in lock
# The reference has no phase step here. The CML divider runs free, so the first pair's error
# follows the tank's phase at release, which the chain deck can't predict; it is printed.
# Each cycle's net charge is read from the pump's own output current, and its sign is judged
# about the run's locked error, where a line through the cycles' charge against their phase
# error crosses zero (cycles_locked_error_ps). The static phase error keeps its own row.

set cycles_template [file join $templates cycles.sp]
set cycles_script [file join $root scripts loop_cycles.tcl]
foreach needed [list $cycles_template $cycles_script] {
    if {![file exists $needed]} {
        error "step 3 can't run: $needed is missing"
    }
}
set cycles_dir [file join $run_dir cycles]
file mkdir $cycles_dir
source $cycles_script
set probed_top [loop_cycles::probed_top $top_file [file join $cycles_dir coilclk_probed.spice]]

# Clock the logic at 500 MHz until its register writes end
# Before the release the logic only counts cycles, so the reference runs at 1 GHz through the
# reset, the three writes and most of the bias wait, as in the amplitude bench. The reference's
# own 200 MHz edges start on the first edge of its grid after the writes, and the bench requires
# at least three of them before the releasing edge, so the release flop, the PFD, the clk_logic
# divider and the logic's last cycles run on the real reference. The tank, bias and filter
# start from the same initial conditions, and C1 loses less of its charge to the hold switch
# before release.
set fast_scale 0.2
set fast_period [expr {$fast_scale * $reference_period}]
set fast_stimulus [loop_fit::stimulus $preset_tail $preset_band $fast_scale $fast_period $reference_first]
set fast_stimulus_file [file join $cycles_dir fast.stim]
write_file $fast_stimulus_file $fast_stimulus
set fast_writes_end [lindex [split [string trim $fast_stimulus] "\n"] end 0]
set fast_index [expr {int(ceil(($fast_writes_end - $reference_first) / $reference_period))}]
set fast_until [expr {$reference_first + $fast_index * $reference_period}]
set real_edges_needed 3
figure cycles_fast_reference_until_ns [expr {$fast_until * 1e9}] %.2f

# Find the release with the fast start on the pre-run's light deck
set fast_prerun_stop [expr {$fast_until + 8 * $reference_period}]
set deck [file join $cycles_dir prerun.sp]
write_deck [file join $templates prerun.sp] $deck [list \
    @HEADER@ $header @NETLIST@ $netlist @PART@ [file join $settle_dir prerun_part.spice] @ROOT@ $root \
    @STIM@ $fast_stimulus_file \
    @REFERENCE@ [loop_fit::reference_pwl $reference_first $reference_period $reference_edge $reference_high \
                     $vdd [expr {$fast_prerun_stop + $reference_period}] $fast_index 0.0 $fast_period $fast_until] \
    @VCTRL@ $vpreset_guess @VCTRL_HIGH@ $vpreset_guess \
    @STEP_TIME@ [format %.4e $load_step_time] @STEP_END@ [format %.4e [expr {$load_step_time + 50e-12}]] \
    @STOP@ [format %.4e $fast_prerun_stop] @MAXSTEP@ [format %.3e $settle_step]]
set cycles_prerun_cpu [run_deck $deck]
set rows [loop_fit::read_table [file join $cycles_dir prerun_edges.txt] 6]
set releases [loop_fit::crossings [loop_fit::column $rows 0] [loop_fit::column $rows 3] [expr {$vdd / 2.0}] fall]
if {[llength $releases] != 1} {
    error "chain_rst falls [llength $releases] times in the fast pre-run; the logic must release once"
}
set fast_release [lindex $releases 0]
set real_edges [expr {int(floor(($fast_release - $fast_until) / $reference_period)) + 1}]
if {$fast_release < $fast_writes_end || $real_edges - 1 < $real_edges_needed} {
    error [format "with the fast start chain_rst falls at %.3f ns, %d reference edges after the fast clock ends at %.1f ns" \
        [expr {$fast_release * 1e9}] [expr {$real_edges - 1}] [expr {$fast_until * 1e9}]]
}
say [format "fast start: chain_rst falls at %.3f ns, on the reference's own edge %d" \
    [expr {$fast_release * 1e9}] $real_edges]
figure cycles_prerun_cpu_s $cycles_prerun_cpu %.1f

# Stop 0.7 of a period after the twelfth ref edge
# The step 3 measurement reads the pump charge half a period after the last pair, so ten whole
# cycles follow the first pair only with that much left over. The whole deck's clk_logic divider
# can start in the other phase from the pre-run's, which releases the chain one reference period
# later, so one more period is run.
set cycles_stop [expr {$fast_release + 12.7 * $reference_period}]
set deck [file join $cycles_dir cycles.sp]
write_deck $cycles_template $deck [list \
    @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @TOP@ $probed_top @STIM@ $fast_stimulus_file \
    @REFERENCE@ [loop_fit::reference_pwl $reference_first $reference_period $reference_edge $reference_high \
                     $vdd [expr {$cycles_stop + $reference_period}] $fast_index 0.0 $fast_period $fast_until] \
    @VCTRL0@ [format %.6f $vctrl_6g4] @STOP@ [format %.4e $cycles_stop] \
    @BAND@ $preset_band @TAIL@ $preset_tail @STEP@ [format %.3e $cycles_step]]
set cycles_cpu [run_deck $deck]
if {[catch {exec tclsh $cycles_script $cycles_dir 2>@ stderr} output]} {
    error "step 3 measurement failed: $output"
}
puts $output

# The whole deck must release on the reference's own edges too
if {![regexp {(?:^|\n)cycles_release_ns = ([-+0-9.eE]+)} $output -> cycles_release_ns]} {
    error "step 3 measurement printed no cycles_release_ns"
}
if {$cycles_release_ns * 1e-9 - $fast_until < $real_edges_needed * $reference_period} {
    error [format "the ten-cycle run released at %.3f ns, fewer than %d reference periods after the fast clock" \
        $cycles_release_ns $real_edges_needed]
}
figure cycles_cpu_s $cycles_cpu %.1f

# Step 4: the model against the ten transistor cycles
# The model's pump, PFD and filter come from short runs of this corner's blocks, and its
# oscillator from step 1's tuning curve, moved to the frequency that the drift run shows
# before release. It starts from the drift run's state at the start of the window in which the
# ten-cycle run measured the tank before release, and its first pair matches the ten-cycle run's.

source [file join $root scripts loop_model.tcl]
set model_dir [file join $run_dir model]
set start [loop_model::read_start [file join $cycles_dir cycles_start.txt]]
set table [loop_cycles::read_table [file join $cycles_dir cycles_slow.txt] {time div_rst}]
set cycles_falls [loop_cycles::crossings [dict get $table time] [dict get $table div_rst] [expr {$vdd / 2.0}] fall]
if {[llength $cycles_falls] != 1} {
    error "div_rst falls [llength $cycles_falls] times in the ten-cycle run, once is needed"
}
set transistor_rst_fall [lindex $cycles_falls 0]
set drift_stimulus_file $fast_stimulus_file
set drift_vctrl0 $vctrl_6g4
proc drift_reference {stop} {
    global reference_first reference_period reference_edge reference_high vdd fast_index fast_period fast_until
    return [loop_fit::reference_pwl $reference_first $reference_period $reference_edge $reference_high \
        $vdd $stop $fast_index 0.0 $fast_period $fast_until]
}
source [file join $templates model_step.tcl]

# Compare every cycle after the first pair
set agreement [loop_model::agreement $transistor_errors $model_errors]
set k 0
foreach transistor_error $transistor_errors model_error $model_errors {
    say [format "pair %2d: transistors %+7.1f ps, model %+7.1f ps, difference %+6.1f ps" [expr {$k + 1}] \
        [expr {$transistor_error * 1e12}] [expr {$model_error * 1e12}] [expr {($model_error - $transistor_error) * 1e12}]]
    incr k
}
figure model_error_pct [dict get $agreement error_pct] %.1f
figure model_worst_pair [expr {[dict get $agreement worst_pair] + 1}] %d
figure model_worst_pair_last [dict get $agreement last] %d
if {[dict get $agreement last]} {
    say [format "the worst pair is the last compared (pair %d), so the difference may grow after it" \
        [llength $transistor_errors]]
}

# Overshoot past zero of both runs over the pairs compared
foreach side {transistors model} errors [list $transistor_errors $model_errors] {
    set overshoot [loop_model::overshoot $errors]
    figure model_overshoot_${side}_ps [expr {[dict get $overshoot overshoot_s] * 1e12}] %.1f
    figure model_overshoot_${side}_pct [dict get $overshoot pct] %.1f
    if {[dict get $overshoot last]} {
        say "the overshoot on $side is largest at the last pair compared, so it may grow after it"
    }
}
figure model_step_cpu_s [expr {$model_fit_cpu + $drift_cpu + $model_cpu}] %.1f
figure total_cpu_s [expr {$step1_cpu + $prerun_cpu + $settle_cpu + $cycles_prerun_cpu + $cycles_cpu + $model_fit_cpu + $drift_cpu + $model_cpu}] %.1f
