# Amplitude result tests

source [file join [file dirname [file normalize [info script]]] .. scripts amplitude_result.tcl]

# Logic states at 1 ns: det_en at 100 ns, the given tail codes 10 ns apart, cal_done after the last
proc logic_table {codes amp {fail 0} {vdd 1.2} {enabled 1} {finished 1}} {
    set text "time v(det_en) v(cal_done) v(cal_fail) t5 t4 t3 t2 t1 t0 a3 a2 a1 a0\n"
    set enable 100
    set done [expr {$enable + 10 * ([llength $codes] - 1)}]
    for {set ns 0} {$ns <= $done + 14} {incr ns} {
        set det [expr {$enabled && $ns >= $enable && ($ns < $done || !$finished)}]
        set cal_done [expr {$finished && $ns >= $done}]
        set cal_fail [expr {$ns >= $done && $fail}]
        if {$ns < $enable} {
            set code 23
        } else {
            set code [lindex $codes [expr {min(($ns - $enable) / 10, [llength $codes] - 1)}]]
        }
        set row [format "%.9e" [expr {$ns * 1e-9}]]
        foreach bit [list $det $cal_done $cal_fail] {
            append row " " [expr {$bit * $vdd}]
        }
        for {set b 5} {$b >= 0} {incr b -1} {
            append row " " [expr {(($code >> $b) & 1) * $vdd}]
        }
        for {set b 3} {$b >= 0} {incr b -1} {
            append row " " [expr {(($amp >> $b) & 1) * $vdd}]
        }
        append row \n
        append text $row
    }
    return $text
}

# A tank at rest until start_ns, then a sinusoid of the given peak at 6.4 GHz, 3 ps steps
proc tank_table {start_ns end_ns peak {offset 0.0} {early_peak {}} {switch_ns 0}} {
    set text "time tank\n"
    set step 3e-12
    set steps [expr {int($end_ns * 1e-9 / $step)}]
    for {set i 0} {$i <= $steps} {incr i} {
        set time [expr {$i * $step}]
        if {$time < $start_ns * 1e-9} {
            set value 0.0
        } else {
            set size $peak
            if {$early_peak ne "" && $time < $switch_ns * 1e-9} {
                set size $early_peak
            }
            set value [expr {$offset + $size * sin(2 * 3.14159265358979 * 6.4e9 * ($time - $start_ns * 1e-9) + 0.3)}]
        }
        append text [format "%.9e %.6e\n" $time $value]
    }
    return $text
}

# Device voltages at 5 ps from from_ns to end_ns: a tank of the given differential peak about
# 1.0 V (peak_after from after_ns on), the tail at 0.3 V, vctrl at 0.5 V, band pins from the code
# and fixed switch terminals {b0p b0n b1p b1n b2p b2n b3p b3n}
proc stress_table {from_ns end_ns peak peak_after after_ns band terminals {columns 16} {early_peak {}} {early_ns 0}} {
    set text "time tankp tankn tail vctrl band3 band2 band1 band0 b0p b0n b1p b1n b2p b2n b3p b3n\n"
    set step 5e-12
    for {set i [expr {int($from_ns * 1e-9 / $step)}]} {$i * $step <= $end_ns * 1e-9} {incr i} {
        set time [expr {$i * $step}]
        set size [expr {$time < $after_ns * 1e-9 ? $peak : $peak_after}]
        if {$early_peak ne "" && $time < $early_ns * 1e-9} {
            set size $early_peak
        }
        set swing [expr {$size / 2 * sin(2 * 3.14159265358979 * 6.4e9 * $time)}]
        set row [list [format %.9e $time] [expr {1.0 + $swing}] [expr {1.0 - $swing}] 0.3 0.5]
        for {set b 3} {$b >= 0} {incr b -1} {
            lappend row [expr {(($band >> $b) & 1) * 1.2}]
        }
        lappend row {*}$terminals
        append text [join [lrange $row 0 $columns] " "] \n
    }
    return $text
}

# Logic states as the bench writes them: det_en high at the operating point, low through the
# reset and writes, and high from 100 ns, with code 23 held for hold_ns and then the given codes
# 10 ns apart
proc hold_table {hold_ns codes amp {vdd 1.2} {low_between 1}} {
    set text "time v(det_en) v(cal_done) v(cal_fail) t5 t4 t3 t2 t1 t0 a3 a2 a1 a0\n"
    set enable 100
    set done [expr {$enable + $hold_ns + 10 * ([llength $codes] - 1)}]
    for {set ns 0} {$ns <= $done + 14} {incr ns} {
        set det [expr {($ns == 0) || (($ns >= $enable || !$low_between) && $ns < $done)}]
        set cal_done [expr {$ns >= $done}]
        if {$ns < $enable + $hold_ns} {
            set code 23
        } else {
            set code [lindex $codes [expr {min(($ns - $enable - $hold_ns) / 10, [llength $codes] - 1)}]]
        }
        set row [format "%.9e" [expr {$ns * 1e-9}]]
        foreach bit [list $det $cal_done 0] {
            append row " " [expr {$bit * $vdd}]
        }
        for {set b 5} {$b >= 0} {incr b -1} {
            append row " " [expr {(($code >> $b) & 1) * $vdd}]
        }
        for {set b 3} {$b >= 0} {incr b -1} {
            append row " " [expr {(($amp >> $b) & 1) * $vdd}]
        }
        append text $row \n
    }
    return $text
}

# Coarse and fine codes of one calibration: 63 down in eights to 15, back to 22, down to 19, back one
set codes {63 55 47 39 31 23 15 22 21 20 19 20}
set done_ns [expr {100 + 10 * ([llength $codes] - 1)}]

# known answer, code 11 (0.7933 V) read at 0.8 V
puts "  known answer"
set result [amplitude_result::evaluate [logic_table $codes 11] [tank_table 100.5 [expr {$done_ns + 14}] 0.8] 1.2]
check_near "amplitude" [dict get $result amplitude_v] 0.8 2e-4
check_near "target" [dict get $result target_v] 0.793333 1e-5
check_near "error" [dict get $result error_pct] 0.840 0.03
check "error sign" {[dict get $result error_signed_pct] > 0}
check "tail code" {[dict get $result tail_code] == 20}
check "steps" {[dict get $result steps] == 11}
check "starts at full scale" {[dict get $result start_code] == 63}
check "no cal_fail" {[dict get $result cal_fail] == 0}
check "at least 20 cycles" {[dict get $result cycles] >= 20}
check_near "frequency" [dict get $result frequency_ghz] 6.4 0.01
check_near "largest swing during calibration" [dict get $result peak_amplitude_v] 0.8 2e-4

# a factor of 2 in the amplitude or a low reading
puts "  amplitude below target"
set result [amplitude_result::evaluate [logic_table $codes 15] [tank_table 100.5 [expr {$done_ns + 14}] 0.45] 1.2]
check_near "error at half the target" [dict get $result error_pct] 50.0 0.1
check "negative signed error" {[dict get $result error_signed_pct] < 0}

# logic states resampled past the tank's end are left out
puts "  states past the end"
set padded [logic_table $codes 11]
append padded "[format %.9e [expr {($done_ns + 20) * 1e-9}]] 0 0 1.2 0 0 0 0 0 0 1.2 1.2 1.2 1.2\n"
set result [amplitude_result::evaluate $padded [tank_table 100.5 [expr {$done_ns + 14}] 0.8] 1.2]
check "no cal_fail from a state past the end" {[dict get $result cal_fail] == 0}
check "amplitude code from the run" {[dict get $result amp_code] == 11}

# a full-scale swing early in calibration is the peak, and is left out of the final reading
puts "  full-scale swing"
set result [amplitude_result::evaluate [logic_table $codes 11] [tank_table 100.5 [expr {$done_ns + 14}] 0.8 0.0 1.6 160] 1.2]
check_near "peak during calibration" [dict get $result peak_amplitude_v] 1.6 5e-4
check_near "final reading" [dict get $result amplitude_v] 0.8 2e-4

# a differential offset does not move the reading
puts "  offset"
set result [amplitude_result::evaluate [logic_table $codes 0] [tank_table 100.5 [expr {$done_ns + 14}] 0.5 0.02] 1.2]
check_near "offset ignored" [dict get $result amplitude_v] 0.5 2e-4

# the codes in both orders of a fine pass
puts "  step count"
set result [amplitude_result::evaluate [logic_table {63 55 47 54 53 54} 5] [tank_table 100.5 [expr {100 + 50 + 14}] 0.6] 1.2]
check "steps of a short calibration" {[dict get $result steps] == 5}
check "final code" {[dict get $result tail_code] == 54}

# the previous code is held before full scale
puts "  code held before full scale"
set result [amplitude_result::evaluate [logic_table {23 23 63 63 55 47 54 53 54} 5] [tank_table 100.5 [expr {100 + 80 + 14}] 0.6] 1.2]
check "code before full scale" {[dict get $result wait_code] == 23}
check "codes from full scale" {[dict get $result codes] eq {63 55 47 54 53 54}}
check "steps from full scale" {[dict get $result steps] == 5}
check_near "time at full scale" [expr {1e9 * [dict get $result full_scale_time]}] 20.0 0.01
set result [amplitude_result::evaluate [logic_table {63 55 47 54 53 54} 5] [tank_table 100.5 [expr {100 + 50 + 14}] 0.6] 1.2]
check "no code before full scale" {[dict get $result wait_code] == -1}
check_near "time at full scale from det_en" [expr {1e9 * [dict get $result full_scale_time]}] 10.0 0.01
check_error "never at full scale" {amplitude_result::evaluate [logic_table {23 23 55 47 54 53 54} 5] [tank_table 100.5 [expr {100 + 60 + 14}] 0.6] 1.2}
check_error "two codes before full scale" {amplitude_result::evaluate [logic_table {23 30 63 55 47 54 53 54} 5] [tank_table 100.5 [expr {100 + 70 + 14}] 0.6] 1.2}

# det_en high at the operating point, then low until calibration starts
puts "  det_en high at the operating point"
set hold_codes {63 63 55 47 54 53 54}
set hold_terminals {0.7 0.2 0.0 0.0 0.0 0.0 0.0 0.0}
set hold_done [expr {100 + 3 + 10 * ([llength $hold_codes] - 1)}]
set result [amplitude_result::evaluate [hold_table 3 $hold_codes 5] [tank_table 100.5 [expr {$hold_done + 14}] 0.6] 1.2 \
    [stress_table 0 [expr {$hold_done + 14}] 0.8 0.8 $hold_done 14 $hold_terminals]]
check_near "calibration starts where det_en rises" [expr {1e9 * [dict get $result enable_time]}] 100.0 1e-6
check "code held before full scale" {[dict get $result wait_code] == 23}
check "codes from full scale" {[dict get $result codes] eq {63 55 47 54 53 54}}
check_near "time at full scale" [expr {1e9 * [dict get $result full_scale_time]}] 20.0 0.01
check_near "bench's hold" [expr {1e9 * [dict get $result held_time]}] 3.0 0.01
check_error "det_en high from the operating point on" {amplitude_result::evaluate [hold_table 3 $hold_codes 5 1.2 0] [tank_table 100.5 [expr {$hold_done + 14}] 0.6] 1.2}

# a held code above the rating is charged for the whole hold
puts "  held code above the rating"
set full_ns 1.8
set above_fraction [expr {1 - 2 * asin(1.65 / $full_ns) / 3.14159265358979}]
set result [amplitude_result::evaluate [hold_table 3 $hold_codes 5] [tank_table 100.5 [expr {$hold_done + 14}] 0.6] 1.2 \
    [stress_table 0 [expr {$hold_done + 14}] $full_ns 0.8 $hold_done 14 $hold_terminals 16 0.8 103]]
check_near "held code below the rating adds nothing" [dict get $result overstress_ns] [dict get $result stress_cal above_ns] 1e-9
check_near "time above from full scale" [dict get $result overstress_ns] [expr {($hold_done - 103) * $above_fraction}] 0.6
set result [amplitude_result::evaluate [hold_table 3 $hold_codes 5] [tank_table 100.5 [expr {$hold_done + 14}] 0.6] 1.2 \
    [stress_table 0 [expr {$hold_done + 14}] $full_ns 0.8 $hold_done 14 $hold_terminals 16 0.8 102.5]]
check_near "a step between logic samples is not charged to the hold" [dict get $result overstress_ns] [dict get $result stress_cal above_ns] 1e-9
check_near "held stress read" [tcl::mathfunc::max {*}[dict values [dict remove [dict get $result stress_held] above_ns]]] 1.1 0.01
set result [amplitude_result::evaluate [hold_table 3 $hold_codes 5] [tank_table 100.5 [expr {$hold_done + 14}] 0.6] 1.2 \
    [stress_table 0 [expr {$hold_done + 14}] $full_ns 0.8 $hold_done 14 $hold_terminals]]
check_near "the measured part" [dict get $result stress_cal above_ns] [expr {($hold_done - 100) * $above_fraction}] 0.6
check_near "a 3 ns hold above the rating counts 17 ns more" \
    [expr {[dict get $result overstress_ns] - [dict get $result stress_cal above_ns]}] 17.0 1e-6
set whole_done [expr {100 + 20 + 10 * ([llength $hold_codes] - 1)}]
set result [amplitude_result::evaluate [hold_table 20 $hold_codes 5] [tank_table 100.5 [expr {$whole_done + 14}] 0.6] 1.2 \
    [stress_table 0 [expr {$whole_done + 14}] $full_ns 0.8 $whole_done 14 $hold_terminals]]
check_near "the IP's whole hold adds nothing" [dict get $result overstress_ns] [dict get $result stress_cal above_ns] 1e-9
check "the whole hold is above the rating too" {[dict get $result stress_held above_ns] > 4}

# cal_fail is reported
puts "  cal_fail"
set result [amplitude_result::evaluate [logic_table {63 63} 15 1] [tank_table 100.5 [expr {110 + 14}] 0.85] 1.2]
check "cal_fail read" {[dict get $result cal_fail] == 1}

# device voltages: a 1.8 V tank during calibration, 0.8 V after
puts "  device voltages"
set short_codes {63 55 47 54 53 54}
set short_done 150
set terminals {0.7 0.2 0.0 0.0 0.0 0.0 0.0 0.0}
set result [amplitude_result::evaluate [logic_table $short_codes 5] [tank_table 100.5 164 0.6] 1.2 \
    [stress_table 95 164 1.8 0.8 $short_done 14 $terminals]]
set during [dict get $result stress_cal]
set after [dict get $result stress_after]
check_near "pair oxide, tank peak" [dict get $during pair_oxide_v] 1.8 0.01
check_near "pair drain-source, drain over tail" [dict get $during pair_ds_v] 1.6 0.01
check_near "varactor oxide over vctrl" [dict get $during varactor_oxide_v] 1.4 0.01
check_near "switch oxide of the clear bit" [dict get $during switch_oxide_v] 0.7 1e-6
check_near "switch drain-source" [dict get $during switch_ds_v] 0.7 1e-6

# the tank is above 1.65 V for 26.1% of the 50 ns window
check_near "time above the rating" [dict get $during above_ns] [expr {50 * (1 - 2 * asin(1.65 / 1.8) / 3.14159265358979)}] 0.3
check_near "pair oxide after calibration" [dict get $after pair_oxide_v] 1.1 0.01
check_near "varactor oxide after calibration" [dict get $after varactor_oxide_v] 0.9 0.01
check_near "nothing above the rating after calibration" [dict get $after above_ns] 0.0 1e-9

# the largest of each device group, either way round
puts "  worst device"
set low {0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.3}
check_near "switch b0n over b0p" [lindex [amplitude_result::sample_stress [list 1.0 1.0 0.3 0.5 0 0 0 0 0.2 0.9 {*}[lrange $low 2 end]] 1.2] 3] 0.9 1e-9
check_near "switch b0p over b0n" [lindex [amplitude_result::sample_stress [list 1.0 1.0 0.3 0.5 0 0 0 0 0.9 0.2 {*}[lrange $low 2 end]] 1.2] 3] 0.9 1e-9
check_near "switch bit 3 over bit 0" [lindex [amplitude_result::sample_stress [list 1.0 1.0 0.3 0.5 0 0 0 0 0.4 0.3 0.3 0.3 0.3 0.3 1.1 0.3] 1.2] 3] 1.1 1e-9
check_near "switch bit 0 over bit 3" [lindex [amplitude_result::sample_stress [list 1.0 1.0 0.3 0.5 0 0 0 0 1.1 0.3 0.3 0.3 0.3 0.3 0.4 0.3] 1.2] 3] 1.1 1e-9
check_near "set bit left out" [lindex [amplitude_result::sample_stress [list 1.0 1.0 0.3 0.5 1.2 0 0 0 0.4 0.3 0.3 0.3 0.3 0.3 1.9 0.3] 1.2] 3] 0.4 1e-9
check_near "pair, tankp high" [lindex [amplitude_result::sample_stress [list 1.8 0.2 0.3 0.5 0 0 0 0 {*}$low] 1.2] 0] 1.6 1e-9
check_near "pair, tankn high" [lindex [amplitude_result::sample_stress [list 0.2 1.8 0.3 0.5 0 0 0 0 {*}$low] 1.2] 0] 1.6 1e-9
check_near "varactor, tankp high" [lindex [amplitude_result::sample_stress [list 1.9 1.0 0.3 0.5 0 0 0 0 {*}$low] 1.2] 2] 1.4 1e-9
check_near "varactor, tankn high" [lindex [amplitude_result::sample_stress [list 1.0 1.9 0.3 0.5 0 0 0 0 {*}$low] 1.2] 2] 1.4 1e-9

# a switch terminal alone above the rating counts as overstress
set result [amplitude_result::evaluate [logic_table $short_codes 5] [tank_table 100.5 164 0.6] 1.2 \
    [stress_table 95 164 0.8 0.8 $short_done 14 {1.7 0.2 0.0 0.0 0.0 0.0 0.0 0.0}]]
check_near "terminal above the rating for the whole calibration" [dict get $result stress_cal above_ns] 50.0 0.01

# garbled and missing input
puts "  bad input"
check_error "no det_en" {amplitude_result::evaluate [logic_table $codes 11 0 1.2 0] [tank_table 100.5 [expr {$done_ns + 14}] 0.8] 1.2}
check_error "no cal_done" {amplitude_result::evaluate [logic_table $codes 11 0 1.2 1 0] [tank_table 100.5 [expr {$done_ns + 14}] 0.8] 1.2}
check_error "too few cycles" {amplitude_result::evaluate [logic_table $codes 11] [tank_table 100.5 [expr {$done_ns + 6}] 0.8] 1.2}
check_error "nan field" {amplitude_result::parse "time a\n1e-9 nan\n" 1 logic}
check_error "short line" {amplitude_result::evaluate [logic_table $codes 11] "time tank\n0 0\n1e-12\n" 1.2}
check_error "missing header" {amplitude_result::parse "0 0\n1e-12 0.1\n" 1 tank}
check_error "empty table" {amplitude_result::parse "" 1 tank}
check_error "time falling" {amplitude_result::parse "time tank\n2e-12 0\n1e-12 0.1\n" 1 tank}
check "repeated time kept once" {[llength [amplitude_result::parse "time tank\n1e-12 0\n1e-12 0.1\n2e-12 0.2\n" 1 tank]] == 2}
check_error "missing file" {amplitude_result::read_file /nonexistent/amplitude_tank.txt}
check_error "code out of range" {amplitude_result::target 16}
check_error "stress table short a column" {amplitude_result::evaluate [logic_table $short_codes 5] [tank_table 100.5 164 0.6] 1.2 [stress_table 95 164 1.8 0.8 150 14 $terminals 15]}
check_error "stress table ends before calibration" {amplitude_result::evaluate [logic_table $short_codes 5] [tank_table 100.5 164 0.6] 1.2 [stress_table 20 60 1.8 0.8 150 14 $terminals]}
check_error "garbled stress value" {amplitude_result::parse "time a b\n1e-9 0.1 x\n" 2 stress}

# the script as signoff runs it
puts "  script"
set script [file join [file dirname [file normalize [info script]]] .. scripts amplitude_result.tcl]
set folder [file join [file dirname [file normalize [info script]]] .. build tests amplitude]
file mkdir $folder
proc write_run {folder logic tank stress} {
    foreach {name text} [list amplitude_logic.txt $logic amplitude_tank.txt $tank amplitude_stress.txt $stress] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}
write_run $folder [logic_table $codes 11] [tank_table 100.5 [expr {$done_ns + 14}] 0.8] \
    [stress_table 95 [expr {$done_ns + 14}] 1.8 0.8 $done_ns 14 $terminals]
set status [catch {exec tclsh $script $folder 1.2} output]
check "exits zero on a good run" {$status == 0}
check "prints error_pct" {[regexp {error_pct = 0\.84} $output]}
check "prints steps" {[regexp {steps = 11} $output]}
check "prints full_scale_ns" {[regexp {full_scale_ns = 10\.0} $output]}
check "writes the envelope" {[file size [file join $folder amplitude_envelope.txt]] > 0}
check "prints the pair oxide during calibration" {[regexp {pair_oxide_cal_v = 1\.79} $output]}
check "prints the varactor oxide after calibration" {[regexp {varactor_oxide_after_v = 0\.9} $output]}
check "prints the time above the rating" {[regexp {overstress_ns = 2[89]\.} $output]}
check "prints the bench's hold" {[regexp {held_ns = 0\.0} $output]}
file delete [file join $folder amplitude_stress.txt]
set status [catch {exec tclsh $script $folder 1.2} output]
check "exits non-zero without the device voltages" {$status != 0}
write_run $folder [logic_table {63 63} 15 1] [tank_table 100.5 124 0.85] [stress_table 95 124 0.85 0.85 110 14 $terminals]
set status [catch {exec tclsh $script $folder 1.2} output]
check "exits non-zero on cal_fail" {$status != 0}
check "no error_pct on cal_fail" {![regexp {error_pct =} $output]}
set status [catch {exec tclsh $script [file join $folder missing] 1.2} output]
check "exits non-zero on a missing run" {$status != 0}
