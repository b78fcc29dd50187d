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

# cal_fail is reported
puts "  cal_fail"
set result [amplitude_result::evaluate [logic_table {63 63} 15 1] [tank_table 100.5 [expr {110 + 14}] 0.85] 1.2]
check "cal_fail read" {[dict get $result cal_fail] == 1}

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

# the script as signoff runs it
puts "  script"
set script [file join [file dirname [file normalize [info script]]] .. scripts amplitude_result.tcl]
set folder [file join [file dirname [file normalize [info script]]] .. build tests amplitude]
file mkdir $folder
proc write_run {folder logic tank} {
    foreach {name text} [list amplitude_logic.txt $logic amplitude_tank.txt $tank] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}
write_run $folder [logic_table $codes 11] [tank_table 100.5 [expr {$done_ns + 14}] 0.8]
set status [catch {exec tclsh $script $folder 1.2} output]
check "exits zero on a good run" {$status == 0}
check "prints error_pct" {[regexp {error_pct = 0\.84} $output]}
check "prints steps" {[regexp {steps = 11} $output]}
check "prints full_scale_ns" {[regexp {full_scale_ns = 10\.0} $output]}
check "writes the envelope" {[file size [file join $folder amplitude_envelope.txt]] > 0}
write_run $folder [logic_table {63 63} 15 1] [tank_table 100.5 124 0.85]
set status [catch {exec tclsh $script $folder 1.2} output]
check "exits non-zero on cal_fail" {$status != 0}
check "no error_pct on cal_fail" {![regexp {error_pct =} $output]}
set status [catch {exec tclsh $script [file join $folder missing] 1.2} output]
check "exits non-zero on a missing run" {$status != 0}
