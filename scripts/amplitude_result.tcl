#!/usr/bin/env tclsh
# Amplitude calibration result

namespace eval amplitude_result {
    variable logic_name amplitude_logic.txt
    variable tank_name amplitude_tank.txt
    variable envelope_name amplitude_envelope.txt
    variable stress_name amplitude_stress.txt

    # Skip the detector's switch-off before averaging
    variable settle_after_done 4e-9
    variable least_cycles 20

    # Programmed amplitude, differential peak
    variable target_low_v 0.5
    variable target_step_v [expr {0.4 / 15}]

    variable logic_columns {det_en cal_done cal_fail tail5 tail4 tail3 tail2 tail1 tail0 amp3 amp2 amp1 amp0}

    # Device voltages, against the gate-source rating at 125 C
    variable stress_columns {tankp tankn tail vctrl band3 band2 band1 band0 b0p b0n b1p b1n b2p b2n b3p b3n}
    variable rating_v 1.65

    # The logic holds the previous code for two 100 MHz cycles after det_en, and the bench
    # shortens that hold. A held code above the rating is charged for the whole hold.
    variable held_s 20e-9
}

# Check one field
proc amplitude_result::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Parse a table written by wrdata with one time column and a header of names
proc amplitude_result::parse {text columns source} {
    set rows {}
    set line_number 0
    set header_seen 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {!$header_seen} {
            if {[lindex $fields 0] ne "time"} {
                error "$source line $line_number: expected a header starting with 'time'"
            }
            set header_seen 1
            continue
        }
        if {[llength $fields] != $columns + 1} {
            error "$source line $line_number: expected [expr {$columns + 1}] fields, got [llength $fields]"
        }
        set row {}
        foreach field $fields {
            if {[string is double -strict $field] && ![string match -nocase {*[inx]*} $field]} {
                lappend row [expr {double($field)}]
            } else {
                lappend row [number $field "$source line $line_number"]
            }
        }
        lappend rows $row
    }
    if {!$header_seen || [llength $rows] == 0} {
        error "$source holds no data"
    }

    # Require rising time. ngspice writes ten digits, so the tiny steps that follow a
    # breakpoint can print as one time, and only the first of those rows is kept.
    set previous -1e99
    set kept {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $previous} {
            error "$source: time falls at [format %.6g $time]"
        }
        if {$time > $previous} {
            lappend kept $row
        }
        set previous $time
    }
    return $kept
}

# Read the logic states into a list of dicts
proc amplitude_result::logic_states {rows vdd} {
    variable logic_columns
    set half [expr {$vdd / 2}]
    set states {}
    foreach row $rows {
        set state [dict create time [lindex $row 0]]
        set index 1
        foreach name $logic_columns {
            dict set state $name [expr {[lindex $row $index] > $half}]
            incr index
        }
        set tail 0
        foreach bit {tail5 tail4 tail3 tail2 tail1 tail0} {
            set tail [expr {2 * $tail + [dict get $state $bit]}]
        }
        set amp 0
        foreach bit {amp3 amp2 amp1 amp0} {
            set amp [expr {2 * $amp + [dict get $state $bit]}]
        }
        dict set state tail $tail
        dict set state amp $amp
        lappend states $state
    }
    return $states
}

# Find the calibration in the logic states
# A code counts as a step once it holds for two samples, so a sample taken on an edge
# of the tail bits adds no step.
proc amplitude_result::calibration {states} {
    # The bench takes its operating point with det_en high, so the first sample may read high
    # before the logic's reset pulls det_en low. Calibration starts where det_en rises.
    set enable_index -1
    for {set index 1} {$index < [llength $states]} {incr index} {
        if {[dict get [lindex $states $index] det_en] && ![dict get [lindex $states [expr {$index - 1}]] det_en]} {
            set enable_index $index
            break
        }
    }
    if {$enable_index < 0} {
        error "det_en never rises"
    }
    set done_index -1
    for {set index $enable_index} {$index < [llength $states]} {incr index} {
        if {[dict get [lindex $states $index] cal_done]} {
            set done_index $index
            break
        }
    }
    if {$done_index < 0} {
        error "cal_done never rises after det_en"
    }
    if {$done_index + 2 >= [llength $states]} {
        error "the states end within 2 samples of cal_done"
    }
    if {[dict get [lindex $states $done_index] det_en] && [dict get [lindex $states [expr {$done_index + 2}]] det_en]} {
        error "det_en stays high after cal_done"
    }

    # codes from enable to done
    set codes {}
    set times {}
    set previous_times {}
    set held -1
    for {set index [expr {$enable_index + 1}]} {$index <= $done_index + 2} {incr index} {
        set code [dict get [lindex $states $index] tail]
        set next [dict get [lindex $states [expr {min($index + 1, [llength $states] - 1)}]] tail]
        if {$code == $next && $code != $held} {
            lappend codes $code
            lappend times [dict get [lindex $states $index] time]
            lappend previous_times [dict get [lindex $states [expr {$index - 1}]] time]
            set held $code
        }
    }

    # Split off the code held before the tail rises to full scale
    set full_index [lsearch -exact -integer $codes 63]
    if {$full_index < 0} {
        error "the tail never reaches full scale after det_en"
    }
    if {$full_index > 1} {
        error "the tail holds [lrange $codes 0 [expr {$full_index - 1}]] before full scale, not one code"
    }
    set wait_code [expr {$full_index == 1 ? [lindex $codes 0] : -1}]
    set full_start [lindex $times $full_index]
    set held_end [lindex $previous_times $full_index]
    if {$full_index == 0} {
        set full_start [dict get [lindex $states $enable_index] time]
        set held_end $full_start
    }
    set full_end [dict get [lindex $states $done_index] time]
    if {$full_index + 1 < [llength $times]} {
        set full_end [lindex $times [expr {$full_index + 1}]]
    }
    set codes [lrange $codes $full_index end]

    set after [lindex $states [expr {$done_index + 2}]]
    return [dict create \
        enable_time [dict get [lindex $states $enable_index] time] \
        full_start $full_start \
        held_end $held_end \
        done_time [dict get [lindex $states $done_index] time] \
        codes $codes \
        wait_code $wait_code \
        full_scale_time [expr {$full_end - $full_start}] \
        steps [expr {[llength $codes] - 1}] \
        start_code [lindex $codes 0] \
        tail_code [dict get $after tail] \
        amp_code [dict get $after amp] \
        cal_fail [dict get $after cal_fail]]
}

# Half peak-to-peak of every whole tank cycle between start_time and end_time
# Each cycle runs between rising zero crossings, and its extremes are refined by a parabola
# through the largest sample and its neighbours. Returns {start end amplitude} a cycle.
proc amplitude_result::cycle_amplitudes {rows start_time {end_time Inf}} {
    set times {}
    set values {}
    foreach row $rows {
        if {[lindex $row 0] >= $start_time && [lindex $row 0] <= $end_time} {
            lappend times [lindex $row 0]
            lappend values [lindex $row 1]
        }
    }
    set crossings {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values [expr {$i - 1}]] < 0 && [lindex $values $i] >= 0} {
            lappend crossings $i
        }
    }
    set result {}
    for {set c 0} {$c < [llength $crossings] - 1} {incr c} {
        set from [lindex $crossings $c]
        set to [lindex $crossings [expr {$c + 1}]]
        set high_index $from
        set low_index $from
        for {set i $from} {$i < $to} {incr i} {
            if {[lindex $values $i] > [lindex $values $high_index]} { set high_index $i }
            if {[lindex $values $i] < [lindex $values $low_index]} { set low_index $i }
        }
        set high [refine $times $values $high_index]
        set low [refine $times $values $low_index]
        lappend result [list [lindex $times $from] [lindex $times $to] [expr {($high - $low) / 2.0}]]
    }
    return $result
}

# Average the cycle amplitudes from start_time on
proc amplitude_result::amplitude {rows start_time {end_time Inf}} {
    variable least_cycles
    set cycles [cycle_amplitudes $rows $start_time $end_time]
    if {[llength $cycles] < $least_cycles} {
        error "only [llength $cycles] whole tank cycles after [format %.4g $start_time] s, $least_cycles needed"
    }
    set sum 0.0
    set largest 0.0
    foreach cycle $cycles {
        set sum [expr {$sum + [lindex $cycle 2]}]
        set largest [expr {max($largest, [lindex $cycle 2])}]
    }
    set span [expr {[lindex $cycles end 1] - [lindex $cycles 0 0]}]
    return [dict create amplitude_v [expr {$sum / [llength $cycles]}] cycles [llength $cycles] \
        largest_v $largest frequency_ghz [expr {1e-9 * [llength $cycles] / $span}]]
}

# Extreme of the parabola through three samples around index
proc amplitude_result::refine {times values index} {
    if {$index < 1 || $index >= [llength $values] - 1} {
        return [lindex $values $index]
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set t2 [lindex $times [expr {$index + 1}]]
    set y0 [lindex $values [expr {$index - 1}]]
    set y1 [lindex $values $index]
    set y2 [lindex $values [expr {$index + 1}]]

    # divided differences of the parabola
    set d01 [expr {($y1 - $y0) / ($t1 - $t0)}]
    set d12 [expr {($y2 - $y1) / ($t2 - $t1)}]
    set a [expr {($d12 - $d01) / ($t2 - $t0)}]
    if {$a == 0} {
        return $y1
    }
    set b [expr {$d01 - $a * ($t0 + $t1)}]
    set t_peak [expr {-$b / (2 * $a)}]
    if {$t_peak < $t0 || $t_peak > $t2} {
        return $y1
    }
    return [expr {$y0 + $d01 * ($t_peak - $t0) + $a * ($t_peak - $t0) * ($t_peak - $t1)}]
}

# Largest device voltages of one sample
# The pair's and the varactor's gates are inverted whenever they are high, so their oxide
# sees the channel and the drain, not the bulk. A band switch counts while its gate is low.
proc amplitude_result::sample_stress {values vdd} {
    variable stress_columns
    foreach name $stress_columns value $values {
        set $name $value
    }
    set pair_oxide [expr {max(abs($tankp - $tail), abs($tankn - $tail), abs($tankp - $tankn))}]
    set pair_ds [expr {max(abs($tankp - $tail), abs($tankn - $tail))}]
    set varactor_oxide [expr {max(abs($tankp - $vctrl), abs($tankn - $vctrl))}]
    set switch_oxide 0.0
    set switch_ds 0.0
    foreach bit {0 1 2 3} {
        set gate [set band$bit]
        if {$gate > $vdd / 2} {
            continue
        }
        set plus [set b${bit}p]
        set minus [set b${bit}n]
        set switch_oxide [expr {max($switch_oxide, abs($plus - $gate), abs($minus - $gate))}]
        set switch_ds [expr {max($switch_ds, abs($plus - $minus), abs($plus), abs($minus))}]
    }
    return [list $pair_oxide $pair_ds $varactor_oxide $switch_oxide $switch_ds]
}

# Largest device voltages between start_time and end_time, and the time any is above the rating
# The time above the rating interpolates each step linearly across the rating.
proc amplitude_result::stress {rows vdd start_time end_time} {
    variable rating_v
    set names {pair_oxide_v pair_ds_v varactor_oxide_v switch_oxide_v switch_ds_v}
    set largest {0.0 0.0 0.0 0.0 0.0}
    set samples 0
    set above 0.0
    set previous_time {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start_time || $time > $end_time} {
            continue
        }
        set values [sample_stress [lrange $row 1 end] $vdd]
        set largest [lmap old $largest new $values {expr {max($old, $new)}}]
        set worst [tcl::mathfunc::max {*}$values]
        if {$previous_time ne ""} {
            set step [expr {$time - $previous_time}]
            if {$previous_worst > $rating_v && $worst > $rating_v} {
                set above [expr {$above + $step}]
            } elseif {$previous_worst > $rating_v || $worst > $rating_v} {
                set high [expr {max($previous_worst, $worst)}]
                set low [expr {min($previous_worst, $worst)}]
                set above [expr {$above + $step * ($high - $rating_v) / ($high - $low)}]
            }
        }
        set previous_time $time
        set previous_worst $worst
        incr samples
    }
    if {$samples < 2} {
        error "no device voltages between [format %.4g $start_time] s and [format %.4g $end_time] s"
    }
    set result [dict create above_ns [expr {1e9 * $above}]]
    foreach name $names value $largest {
        dict set result $name $value
    }
    return $result
}

# Programmed amplitude of a code
proc amplitude_result::target {code} {
    variable target_low_v
    variable target_step_v
    if {$code < 0 || $code > 15} {
        error "amplitude code $code is outside 0-15"
    }
    return [expr {$target_low_v + $code * $target_step_v}]
}

# Compute every figure of one run
proc amplitude_result::evaluate {logic_text tank_text vdd {stress_text {}}} {
    variable logic_columns
    variable stress_columns
    variable settle_after_done
    variable held_s
    set tank_rows [parse $tank_text 1 tank]

    # The logic states are resampled up to the run's stop limit, so drop those past the tank's end
    set logic_rows {}
    foreach row [parse $logic_text [llength $logic_columns] logic] {
        if {[lindex $row 0] <= [lindex $tank_rows end 0]} {
            lappend logic_rows $row
        }
    }
    set states [logic_states $logic_rows $vdd]
    set result [calibration $states]

    set tank [amplitude $tank_rows [expr {[dict get $result done_time] + $settle_after_done}]]
    set result [dict merge $result $tank]

    # largest swing the devices see during calibration
    set during [amplitude $tank_rows [dict get $result enable_time] [dict get $result done_time]]
    dict set result peak_amplitude_v [dict get $during largest_v]

    # every cycle, for the plot
    dict set result envelope [cycle_amplitudes $tank_rows 0]
    set target [target [dict get $result amp_code]]
    set error [expr {100.0 * ([dict get $result amplitude_v] - $target) / $target}]
    dict set result target_v $target
    dict set result error_signed_pct $error
    dict set result error_pct [expr {abs($error)}]

    # device voltages during calibration and after it
    if {$stress_text ne ""} {
        set stress_rows [parse $stress_text [llength $stress_columns] stress]
        set enable [dict get $result enable_time]
        set done [dict get $result done_time]
        dict set result stress_cal [stress $stress_rows $vdd $enable $done]
        dict set result stress_after [stress $stress_rows $vdd $done Inf]

        # Charge the part of the hold that the bench leaves out. The held code is judged up to
        # its last logic sample, because the sample that first reads full scale can follow the
        # step by up to 1 ns.
        set bench_held [expr {[dict get $result full_start] - $enable}]
        set skipped 0.0
        if {$bench_held > 0} {
            set held [stress $stress_rows $vdd $enable [dict get $result held_end]]
            dict set result stress_held $held
            if {[dict get $held above_ns] > 0 && $bench_held < $held_s} {
                set skipped [expr {$held_s - $bench_held}]
            }
        }
        dict set result held_time $bench_held
        dict set result overstress_ns [expr {[dict get $result stress_cal above_ns] + 1e9 * $skipped}]
    }
    return $result
}

proc amplitude_result::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Print the figures for signoff
# A calibration that fails is printed and then ends the run with an error, so the row fails.
proc amplitude_result::main {arguments} {
    variable logic_name
    variable tank_name
    variable envelope_name
    variable stress_name
    if {[llength $arguments] >= 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "give the run folder as an argument or set SIGNOFF_DIR"
    }
    if {[llength $arguments] >= 2} {
        set vdd [lindex $arguments 1]
    } elseif {[info exists ::env(SIGNOFF_VDD)]} {
        set vdd $::env(SIGNOFF_VDD)
    } else {
        error "give the supply as an argument or set SIGNOFF_VDD"
    }
    set vdd [number $vdd supply]
    puts "amplitude_result: reading $folder"
    set result [evaluate [read_file [file join $folder $logic_name]] \
        [read_file [file join $folder $tank_name]] $vdd [read_file [file join $folder $stress_name]]]

    # write the envelope for the plot
    set channel [open [file join $folder $envelope_name] w]
    puts $channel "# time_ns amplitude_v"
    foreach cycle [dict get $result envelope] {
        puts $channel [format "%.4f %.5f" [expr {1e9 * [lindex $cycle 0]}] [lindex $cycle 2]]
    }
    close $channel

    if {[dict get $result wait_code] >= 0} {
        puts "amplitude_result: tail code [dict get $result wait_code] after det_en, then [join [dict get $result codes] { }]"
    } else {
        puts "amplitude_result: tail codes [join [dict get $result codes] { }]"
    }
    puts [format "amplitude_result: det_en at %.1f ns, cal_done at %.1f ns, %d cycles averaged at %.3f GHz" \
        [expr {1e9 * [dict get $result enable_time]}] [expr {1e9 * [dict get $result done_time]}] \
        [dict get $result cycles] [dict get $result frequency_ghz]]
    puts [format "amplitude_v = %.4f" [dict get $result amplitude_v]]
    puts [format "target_v = %.4f" [dict get $result target_v]]
    puts [format "peak_amplitude_v = %.4f" [dict get $result peak_amplitude_v]]
    puts [format "error_signed_pct = %.2f" [dict get $result error_signed_pct]]
    puts [format "tail_code = %d" [dict get $result tail_code]]
    puts [format "steps = %d" [dict get $result steps]]
    puts [format "cal_ns = %.1f" [expr {1e9 * ([dict get $result done_time] - [dict get $result enable_time])}]]
    puts [format "full_scale_ns = %.1f" [expr {1e9 * [dict get $result full_scale_time]}]]
    puts [format "cal_fail = %d" [dict get $result cal_fail]]
    foreach phase {cal after} {
        set stress [dict get $result stress_$phase]
        foreach name {pair_oxide_v pair_ds_v varactor_oxide_v switch_oxide_v switch_ds_v} {
            puts [format "%s_%s = %.4f" [string range $name 0 end-2] ${phase}_v [dict get $stress $name]]
        }
    }
    puts [format "held_ns = %.1f" [expr {1e9 * [dict get $result held_time]}]]
    if {[dict exists $result stress_held]} {
        set held [dict get $result stress_held]
        puts [format "held_largest_v = %.4f" [tcl::mathfunc::max {*}[lmap name {pair_oxide_v pair_ds_v varactor_oxide_v switch_oxide_v switch_ds_v} {dict get $held $name}]]]
    }
    puts [format "overstress_ns = %.2f" [dict get $result overstress_ns]]
    if {[dict get $result cal_fail]} {
        error "calibration failed (cal_fail) at tail code [dict get $result tail_code]"
    }
    puts [format "error_pct = %.2f" [dict get $result error_pct]]
}

if {[info script] eq $::argv0} {
    if {[catch {amplitude_result::main $argv} message]} {
        puts stderr "amplitude_result: error: $message"
        exit 1
    }
}
