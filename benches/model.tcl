# Model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

# Read the signoff environment
source [file join $root scripts command_bench.tcl]
lassign [bench_environment model] run_dir header netlist vdd

# Run the decks a step holds and return their CPU seconds
proc run_decks {decks} {
    set cpu 0.0
    foreach deck $decks {
        set cpu [expr {$cpu + [logic_fit::finish_deck [logic_fit::start_deck $deck]]}]
    }
    return $cpu
}

# Phase margin and crossover at each point from the loop equations, and their CPU seconds
# A point lists band, vctrl, gain, pump current, R, C1, total C2, delay and reference.
proc margins {directory name points} {
    set points_file [file join $directory ${name}_points.txt]
    set results_file [file join $directory ${name}_margins.txt]
    set times_file [file join $directory ${name}_margins.cpu]
    set text "# band vctrl_v kvco_hz_per_v icp_a r_ohm c1_f c2_f delay_s reference_hz\n"
    foreach point $points {
        append text [format "%d %.6f %.6e %.6e %.6e %.6e %.6e %.6e %.6e\n" {*}$point]
    }
    logic_fit::write_file $points_file $text
    file delete $results_file
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times_file python3 [file join $::root model phase_margin.py] \
            $points_file $results_file --divide $model_fit::divide 2>@1} message]} {
        error "the loop equations failed: $message"
    }
    set channel [open $times_file r]
    lassign [read $channel] user system
    close $channel
    return [list [model_fit::read_margins $results_file [llength $points]] [expr {$user + $system}]]
}

proc measure {run_dir header netlist vdd} {
    set root $::root
    set templates $model_fit::templates
    set fit_dir [file join $run_dir fit]
    file mkdir $fit_dir
    foreach file [list $header $netlist] {
        if {![file exists $file]} {
            error "no such file: $file"
        }
    }
    set cpu {}

    # Write the part netlists
    dict for {name part} [logic_fit::write_parts $fit_dir] {
        set part_file($name) [dict get $part path]
        set part_text($name) [dict get $part text]
    }
    set part_file(filter) [file join $fit_dir filter_part.spice]
    logic_fit::write_file $part_file(filter) [loop_fit::part_netlist [file join $root circuits coilclk.spice] \
        coilclk filter_part {vref_bias charge_pump loop_filter} \
        {vdd vss ldo_en up upb dn dnb cp_en hold icp_sel1 icp_sel0 vctrl}]

    # Step 1: amplitude table from the logic fit's table and bit runs
    set steps [logic_fit::tuning_steps]
    set windows {}
    set tuning_cpu 0.0
    foreach name {table bits} {
        lassign [logic_fit::start_tuning [file join $fit_dir tuning_$name] [dict get $steps $name] \
            $header $netlist $part_file(tuning) $vdd] run schedule
        set tuning_cpu [expr {$tuning_cpu + [logic_fit::finish_deck $run]}]
        set windows [concat $windows [logic_fit::read_windows [file join $fit_dir tuning_$name tuning_tank.txt] \
            [dict get $schedule windows]]]
    }
    set vpreset [logic_fit::deck_figure [file join $fit_dir tuning_table tuning.log] vref_v]
    set amplitude [logic_fit::amplitude_table $windows {0 15} $logic_fit::table_codes]
    set corrections [model_fit::amplitude_corrections $amplitude $windows $logic_fit::reset_tail]
    dict set cpu tuning $tuning_cpu
    figure tuning_cpu_s $tuning_cpu %.1f

    # Step 2: every band at its calibrated code, vctrl ramped across the window
    # The table, stepped within one run, read band 15 about 4% low against a run held at one code
    # at tt, so each band's code also takes the ratio that the band before it measured.
    set goal [model_fit::target_amplitude $model_fit::amp_code]
    set wiring [logic_fit::wiring_capacitance $part_text(tuning) vctrl]
    set ramp [model_fit::band_ramp]
    set fits {}
    set codes {}
    set bands_cpu 0.0
    set scale 1.0
    for {set band 0} {$band < 16} {incr band} {
        set code [model_fit::calibrated_code $amplitude $corrections $band $goal $scale]
        dict set codes $band $code
        set folder [file join $fit_dir band_$band]
        file mkdir $folder
        set deck [file join $folder band.sp]
        logic_fit::write_deck [file join $templates band.sp] $deck [list \
            @HEADER@ $header @NETLIST@ $netlist @PART@ $part_file(tuning) \
            @BAND@ $band @TAIL@ $code @VCTRL@ [dict get $ramp pwl] \
            @STOP@ [format %.4e [dict get $ramp stop]] @STEP@ [format %.3e $logic_fit::step]]
        set bands_cpu [expr {$bands_cpu + [run_decks [list $deck]]}]
        set cycles [model_fit::band_cycles [file join $folder band_tank.txt] $ramp]
        set fit [model_fit::band_fit $cycles $wiring $model_fit::window_low $model_fit::window_high]
        if {[dict get $fit residual] > $model_fit::band_tolerance} {
            error [format "band %d: the tuning fit misses a cycle by %.3f%%" $band [expr {100 * [dict get $fit residual]}]]
        }
        dict set fits $band $fit
        set measured [model_fit::amplitude $fit $vpreset]
        set scale [expr {$measured / [model_fit::band_amplitude $amplitude $corrections $band $code]}]
        say [format "band %d, code %d: %.4f-%.4f GHz, %.4f V at %.3f V, %.3f times the table" $band $code \
            [expr {[model_fit::frequency $fit $model_fit::window_low] / 1e9}] \
            [expr {[model_fit::frequency $fit $model_fit::window_high] / 1e9}] $measured $vpreset $scale]
    }
    dict set cpu bands $bands_cpu
    figure bands_cpu_s $bands_cpu %.1f

    # Write the band table
    set text "# Band runs at the calibrated tail code, target [format %.4f $goal] V; gain and varactor from cubic fits\n"
    append text "# band tail amplitude_v vctrl_v freq_ghz gain_mhz_per_v varactor_ff\n"
    dict for {band fit} $fits {
        for {set n 0} {$n <= 10} {incr n} {
            set v [expr {$model_fit::window_low + ($model_fit::window_high - $model_fit::window_low) * $n / 10.0}]
            append text [format "%2d %2d %.4f %.3f %.5f %.1f %.1f\n" $band [dict get $codes $band] \
                [model_fit::amplitude $fit $v] $v [expr {[model_fit::frequency $fit $v] / 1e9}] \
                [expr {[model_fit::gain $fit $v] / 1e6}] [expr {[model_fit::varactor $fit $v] * 1e15}]]
        }
    }
    logic_fit::write_file [file join $run_dir bands.txt] $text

    # Each band's amplitude at the calibration's control voltage against the target
    set worst_amplitude 0.0
    dict for {band fit} $fits {
        set code [dict get $codes $band]
        set level [model_fit::amplitude $fit $vpreset]
        set deviation [expr {$level / $goal - 1}]
        if {$code > 0 && $code < 63 && abs($deviation) > abs($worst_amplitude)} {
            set worst_amplitude $deviation
        }
    }
    figure amplitude_error_pct [expr {100 * $worst_amplitude}] %.2f
    if {abs($worst_amplitude) > $model_fit::amplitude_tolerance} {
        error [format "a band runs %.1f%% off the amplitude target at its chosen code" [expr {100 * $worst_amplitude}]]
    }

    # Gain at 6.4 GHz in the band that reaches it nearest the middle, and over every band
    lassign [model_fit::lock_band $fits $model_fit::target $model_fit::window_middle] lock_band lock_vctrl
    set lock_fit [dict get $fits $lock_band]
    set lock_code [dict get $codes $lock_band]
    set kvco [model_fit::gain $lock_fit $lock_vctrl]
    figure lock_band $lock_band %d
    figure lock_tail $lock_code %d
    figure vctrl_6g4_v $lock_vctrl %.4f
    figure kvco_6g4_mhz_per_v [expr {$kvco / 1e6}] %.1f
    set gains {}
    dict for {band fit} $fits {
        for {set n 0} {$n <= 50} {incr n} {
            set v [expr {$model_fit::window_low + ($model_fit::window_high - $model_fit::window_low) * $n / 50.0}]
            lappend gains [model_fit::gain $fit $v]
        }
    }
    figure kvco_least_mhz_per_v [expr {[tcl::mathfunc::min {*}$gains] / 1e6}] %.1f
    figure kvco_largest_mhz_per_v [expr {[tcl::mathfunc::max {*}$gains] / 1e6}] %.1f

    # Step 3: divider chain in the lock band at its code and the 6.4 GHz control voltage
    set chain_dir [file join $fit_dir chain]
    lassign [logic_fit::start_chain $chain_dir $header $netlist $part_file(chain) $vdd $lock_band $lock_code $lock_vctrl \
        $model_fit::chain_overrun] run chain_window
    set chain_cpu [logic_fit::finish_deck $run]
    set chain [logic_fit::chain_timing [file join $chain_dir chain_edges.txt] $vdd $chain_window]
    set divider_delay [dict get $chain steady_delay]
    set chain_offset [expr {[dict get $chain frequency] / $model_fit::target - 1}]
    dict set cpu chain $chain_cpu
    figure divider_delay_ps [expr {$divider_delay * 1e12}] %.1f
    figure chain_offset_pct [expr {100 * $chain_offset}] %.3f
    figure chain_cpu_s $chain_cpu %.1f

    # Step 4: dead zone, a short probe for the placement of the edges, then the run
    set period [expr {1.0 / $model_fit::reference}]
    set dead_zone_cpu 0.0
    set offset 0.0
    foreach name {probe run} errors [list {0.0} $model_fit::dead_zone_errors] {
        set folder [file join $fit_dir dead_zone_$name]
        file mkdir $folder
        lassign [logic_fit::window_reference $errors $logic_fit::window_fb $offset $vdd] reference stop
        set deck [file join $folder dead_zone.sp]
        logic_fit::write_deck [file join $templates dead_zone.sp] $deck [list \
            @HEADER@ $header @NETLIST@ $netlist @PART@ $part_file(window) @REFERENCE@ $reference \
            @CLOCK_DELAY@ 0.18n @DATA_DELAY@ 1.3n @VCTRL@ [format %.6f $lock_vctrl] \
            @STOP@ [format %.4e $stop] @STEP@ [format %.3e $model_fit::dead_zone_step] \
            @MAXSTEP@ [format %.3e $model_fit::dead_zone_max_step]]
        set dead_zone_cpu [expr {$dead_zone_cpu + [run_decks [list $deck]]}]
        set pairs [logic_fit::window_pairs [file join $folder dead_zone_edges.txt] $vdd]
        if {[llength $pairs] != [llength $errors]} {
            error "the dead-zone $name holds [llength $pairs] pairs for [llength $errors] placed edges"
        }
        if {$name eq "probe"} {
            set offset [expr {[lindex $errors 0] - [dict get [lindex $pairs 0] error]}]
            say [format "dead-zone probe: edges land %.1f ps from where they were placed" [expr {-$offset * 1e12}]]
        }
    }
    set charges [model_fit::pair_charges [file join $folder dead_zone_current.txt] $pairs $period]
    set zone [model_fit::dead_zone $charges]
    set text "# phase_error_ps charge_fc parity corrected_charge_fc\n"
    foreach point [lsort -real -index 0 $charges] item [dict get $zone corrected] {
        append text [format "%.2f %.3f %d %.3f\n" [expr {[lindex $point 0] * 1e12}] [expr {[lindex $point 1] * 1e15}] \
            [lindex $point 2] [expr {[lindex $item 1] * 1e15}]]
    }
    logic_fit::write_file [file join $run_dir dead_zone.txt] $text
    set pfd_delay [logic_fit::mean [concat [lmap pair $pairs {dict get $pair ref_to_up}] \
        [lmap pair $pairs {dict get $pair fb_to_dn}]]]
    set reset_pulse [logic_fit::mean [lmap pair $pairs {dict get $pair reset_pulse}]]

    # Repeat the run at the other control voltages for the charge gain alone
    # The probe at the lock point serves these runs too, because nothing on the edges' path sees vctrl.
    set gains [dict create $lock_vctrl [dict get $zone gain]]
    foreach level $model_fit::charge_levels {
        set name [string map {. v} [format %.2f $level]]
        set folder [file join $fit_dir dead_zone_$name]
        file mkdir $folder
        lassign [logic_fit::window_reference $model_fit::dead_zone_errors $logic_fit::window_fb $offset $vdd] reference stop
        set deck [file join $folder dead_zone.sp]
        logic_fit::write_deck [file join $templates dead_zone.sp] $deck [list \
            @HEADER@ $header @NETLIST@ $netlist @PART@ $part_file(window) @REFERENCE@ $reference \
            @CLOCK_DELAY@ 0.18n @DATA_DELAY@ 1.3n @VCTRL@ [format %.6f $level] \
            @STOP@ [format %.4e $stop] @STEP@ [format %.3e $model_fit::dead_zone_step] \
            @MAXSTEP@ [format %.3e $model_fit::dead_zone_max_step]]
        set dead_zone_cpu [expr {$dead_zone_cpu + [run_decks [list $deck]]}]
        set level_pairs [logic_fit::window_pairs [file join $folder dead_zone_edges.txt] $vdd]
        if {[llength $level_pairs] != [llength $model_fit::dead_zone_errors]} {
            error "the dead-zone run at $level V holds [llength $level_pairs] pairs for [llength $model_fit::dead_zone_errors] placed edges"
        }
        set level_zone [model_fit::dead_zone [model_fit::pair_charges [file join $folder dead_zone_current.txt] \
            $level_pairs $period]]
        dict set gains $level [dict get $level_zone gain]
        figure pump_gain_${name}_fc_per_ps [expr {[dict get $level_zone gain] * 1e3}] %.4f
    }
    set spread [expr {([tcl::mathfunc::max {*}[dict values $gains]] - [tcl::mathfunc::min {*}[dict values $gains]]) \
        / [dict get $zone gain]}]
    say [format "charge gain %s fC/ps at %s V, and each lockable point takes the nearest" \
        [join [lmap level [lsort -real [dict keys $gains]] {format %.4f [expr {[dict get $gains $level] * 1e3}]}] ", "] \
        [join [lmap level [lsort -real [dict keys $gains]] {format %.3f $level}] ", "]]
    dict set cpu dead_zone $dead_zone_cpu
    figure dead_zone_ps [expr {[dict get $zone width] * 1e12}] %.1f
    figure pump_gain_fc_per_ps [expr {[dict get $zone gain] * 1e3}] %.4f
    figure pump_gain_spread_pct [expr {100 * $spread}] %.1f
    figure charge_zero_ps [expr {[dict get $zone zero] * 1e12}] %.2f
    figure charge_alternation_fc [expr {[dict get $zone alternation] * 1e15}] %.3f
    figure pfd_delay_ps [expr {$pfd_delay * 1e12}] %.1f
    figure reset_pulse_ps [expr {$reset_pulse * 1e12}] %.1f
    figure dead_zone_cpu_s $dead_zone_cpu %.1f

    # Step 5: pump currents over the window
    set pump_cpu [logic_fit::finish_deck [logic_fit::start_pump [file join $fit_dir pump] $header $netlist \
        $part_file(pump) $vdd]]
    set pump [logic_fit::read_pump [file join $fit_dir pump]]
    dict set cpu pump $pump_cpu
    figure pump_cpu_s $pump_cpu %.1f

    # Step 6: filter impedance with the idle pump, and the pump's leakage
    set filter_dir [file join $fit_dir filter]
    file mkdir $filter_dir
    set levels ""
    set index 0
    foreach level $model_fit::filter_levels {
        incr index
        append levels "alter vfeed dc = $level\nac dec 20 10k 10g\nlet zr = real(v(vctrl))\nlet zi = imag(v(vctrl))\n"
        append levels "wrdata filter_ac_$index.txt zr zi\n"
    }
    set deck [file join $filter_dir filter.sp]
    logic_fit::write_deck [file join $templates filter.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ $part_file(filter) @FEED@ $model_fit::feed_henry \
        @VLOW@ $model_fit::window_low @VHIGH@ $model_fit::window_high @VSTEP@ $model_fit::leakage_step \
        @LEVELS@ [string trimright $levels]]
    set filter_cpu [run_decks [list $deck]]
    set filters {}
    set index 0
    foreach level $model_fit::filter_levels {
        incr index
        set rows [loop_fit::read_table [file join $filter_dir filter_ac_$index.txt] 3]
        set filter [model_fit::filter_fit $rows $model_fit::feed_henry $model_fit::fit_low $model_fit::fit_high]
        if {[dict get $filter residual] > $model_fit::filter_tolerance} {
            error [format "the R, C1, C2 network misses the admittance on vctrl at %.2f V by %.1f%%" \
                $level [expr {100 * [dict get $filter residual]}]]
        }
        dict set filters $level $filter
    }
    set leakage [model_fit::largest_leakage [loop_fit::read_table [file join $filter_dir filter_leakage.txt] 2]]
    dict set cpu filter $filter_cpu
    figure leakage_na [expr {[lindex $leakage 1] * 1e9}] %.3f
    figure leakage_vctrl_v [lindex $leakage 0] %.2f
    figure filter_cpu_s $filter_cpu %.1f

    # Loop values at the 6.4 GHz point of the lock band
    set filter [model_fit::filter_at $filters $lock_vctrl]
    lassign [model_fit::pump_current $pump $lock_vctrl] icp icp_up icp_down
    set c_varactor [model_fit::varactor $lock_fit $lock_vctrl]
    set c2_total [expr {[dict get $filter c2] + $c_varactor}]
    set delay [expr {$divider_delay + $pfd_delay}]
    figure icp_ua [expr {$icp * 1e6}] %.2f
    figure icp_mismatch_pct [expr {100 * ($icp_up - $icp_down) / $icp}] %.2f
    figure r_kohm [expr {[dict get $filter r] / 1e3}] %.4f
    figure c1_pf [expr {[dict get $filter c1] * 1e12}] %.3f
    figure c2_filter_pf [expr {[dict get $filter c2] * 1e12}] %.4f
    figure c_varactor_pf [expr {$c_varactor * 1e12}] %.4f
    figure c2_total_pf [expr {$c2_total * 1e12}] %.4f
    figure filter_fit_error_pct [expr {100 * [tcl::mathfunc::max {*}[lmap level [dict keys $filters] {
        dict get $filters $level residual}]]}] %.2f
    figure icp_r_v [expr {$icp * [dict get $filter r]}] %.4f
    figure loop_delay_ns [expr {(0.5 / $model_fit::reference + $delay) * 1e9}] %.4f

    # Step 7: phase margin at every lockable point of every band
    set margin_dir [file join $run_dir margin]
    file mkdir $margin_dir
    set points {}
    set spans {}
    dict for {band fit} $fits {
        set levels [model_fit::lock_span $fit $model_fit::lock_low $model_fit::lock_high $model_fit::margin_points]
        dict set spans $band $levels
        foreach v $levels {
            set values [model_fit::filter_at $filters $v]
            lappend points [list $band $v [model_fit::gain $fit $v] [lindex [model_fit::pump_current $pump $v] 0] \
                [dict get $values r] [dict get $values c1] [expr {[dict get $values c2] + [model_fit::varactor $fit $v]}] \
                $delay [expr {[model_fit::frequency $fit $v] / $model_fit::divide}]]
        }
    }
    if {![llength $points]} {
        error "no band reaches [format %.2f $model_fit::lock_low]-[format %.2f $model_fit::lock_high] GHz inside the window"
    }
    lassign [margins $margin_dir icp $points] results margin_cpu
    set worst [lindex [model_fit::worst_margins $results] 0]

    # Repeat with the pump's measured charge gain in place of its current
    set charged [lmap point $points {lreplace $point 3 3 [model_fit::nearest_gain $gains [lindex $point 1]]}]
    lassign [margins $margin_dir charge_gain $charged] charge_results cpu_used
    set margin_cpu [expr {$margin_cpu + $cpu_used}]
    set charge_worst [lindex [model_fit::worst_margins $charge_results] 0]
    dict set cpu margin $margin_cpu

    # Take the lower margin of the two at each point
    # Near lock the pump's net charge grows faster with the phase error than Icp gives, while a
    # large error sees Icp, so neither gain alone is the loop's.
    set lower [model_fit::lower_margins $results $charge_results]
    lassign [model_fit::worst_margins $lower] judged by_band

    # Write the margin table
    set text "# Phase margin at each control voltage at which the band lies within 6.24-6.56 GHz, the lower of the\n"
    append text "# margins with the pump's DC current and with its charge gain near lock, and the gain that set it\n"
    append text "# band tail vctrl_v margin_deg set_by dc_current_deg charge_gain_deg crossover_mhz kvco_mhz_per_v icp_ua charge_gain_fc_per_ps c2_total_pf\n"
    set index 0
    dict for {band fit} $fits {
        if {![dict exists $by_band $band]} {
            append text [format "%2d %2d - - - - - - - - - -\n" $band [dict get $codes $band]]
            continue
        }
        foreach v [dict get $spans $band] {
            set result [lindex $lower $index]
            incr index
            if {[dict get $result band] != $band} {
                error "the margin of point $index belongs to band [dict get $result band], not $band"
            }
            append text [format "%2d %2d %.4f %.2f %-11s %.2f %.2f %.3f %.1f %.1f %.4f %.4f\n" $band [dict get $codes $band] \
                $v [dict get $result margin] [dict get $result gain] [dict get $result dc_margin] \
                [dict get $result charge_margin] [expr {[dict get $result crossover] / 1e6}] \
                [expr {[model_fit::gain $fit $v] / 1e6}] [expr {[lindex [model_fit::pump_current $pump $v] 0] * 1e6}] \
                [expr {[model_fit::nearest_gain $gains $v] * 1e3}] \
                [expr {([dict get [model_fit::filter_at $filters $v] c2] + [model_fit::varactor $fit $v]) * 1e12}]]
        }
    }
    logic_fit::write_file [file join $run_dir margins.txt] $text
    set lock_gains {}
    dict for {band levels} $spans {
        foreach v $levels {
            lappend lock_gains [model_fit::gain [dict get $fits $band] $v]
        }
    }
    figure lockable_bands [dict size $by_band] %d
    figure kvco_lock_least_mhz_per_v [expr {[tcl::mathfunc::min {*}$lock_gains] / 1e6}] %.1f
    figure kvco_lock_largest_mhz_per_v [expr {[tcl::mathfunc::max {*}$lock_gains] / 1e6}] %.1f
    figure icp_margin_deg [dict get $worst margin] %.2f
    figure icp_worst_band [dict get $worst band] %d
    figure icp_worst_vctrl_v [dict get $worst vctrl] %.4f
    figure icp_crossover_mhz [expr {[dict get $worst crossover] / 1e6}] %.3f
    figure charge_gain_margin_deg [dict get $charge_worst margin] %.2f
    figure charge_gain_worst_band [dict get $charge_worst band] %d
    figure charge_gain_worst_vctrl_v [dict get $charge_worst vctrl] %.4f
    figure charge_gain_crossover_mhz [expr {[dict get $charge_worst crossover] / 1e6}] %.3f

    # Judge the lowest margin of all
    say "the lowest margin is set by the [dict get {dc_current {pump's DC current} charge_gain {charge gain near lock}} [dict get $judged gain]]"
    figure phase_margin_deg [dict get $judged margin] %.2f
    figure worst_band [dict get $judged band] %d
    figure worst_vctrl_v [dict get $judged vctrl] %.4f
    figure crossover_mhz [expr {[dict get $judged crossover] / 1e6}] %.3f
    figure margin_cpu_s $margin_cpu %.1f

    set fit_cpu [tcl::mathop::+ {*}[dict values $cpu]]
    figure fit_cpu_s $fit_cpu %.1f
    return [dict create fit_cpu $fit_cpu loop [dict create \
        kvco_hz_per_v $kvco icp_a $icp r_ohm [dict get $filter r] c1_f [dict get $filter c1] c2_f $c2_total \
        delay_s $delay reference_hz $model_fit::reference divide $model_fit::divide band $lock_band tail $lock_code \
        vctrl_v $lock_vctrl reset_pulse_s $reset_pulse vpreset_v $vpreset]]
}

# Steps 1-7: block fits and phase margin
if {[catch {measure $run_dir $header $netlist $vdd} result]} {
    logic_fit::stop_running
    say "the block fits failed: $result"
    exit 1
}
set loop [dict get $result loop]
set channel [open [file join $run_dir loop.txt] w]
dict for {key value} $loop {
    puts $channel "$key $value"
}
close $channel

# Step 8: jitter estimate
if {[catch {source [file join $root scripts model_noise.tcl]} message]} {
    say "the jitter step can't be loaded: $message"
    exit 1
}
if {[catch {model_noise::measure $run_dir $header $netlist $vdd $loop} noise]} {
    say "the jitter estimate failed: $noise"
    exit 1
}
foreach key {jitter_rms_ps cpu_s} {
    if {![dict exists $noise $key] || ![string is double -strict [dict get $noise $key]]} {
        say "the jitter estimate gives no number for $key"
        exit 1
    }
}
figure jitter_cpu_s [dict get $noise cpu_s] %.1f
figure total_cpu_s [expr {[dict get $result fit_cpu] + [dict get $noise cpu_s]}] %.1f
