# VCO coverage tests

source [file join [file dirname [file normalize [info script]]] .. scripts vco_coverage.tcl]

# Build a table of straight bands, each given as {low_ghz slope_ghz_per_v}, at one amplitude target
proc straight_bands {bands {target 11} {header 1}} {
    set text [expr {$header ? "# target_code band tail_code amp_v vctrl_v freq_ghz\n" : ""}]
    set band 0
    foreach spec $bands {
        lassign $spec low slope
        foreach vctrl {0.35 0.6 0.85} {
            append text [format "%d %d %d 0.79 %.9f %.9f\n" $target $band [expr {16 + $band}] \
                $vctrl [expr {$low + $slope * ($vctrl - 0.35)}]]
        }
        incr band
    }
    return $text
}

# Exit status of a command, stderr ignored
proc exit_status {args} {
    if {[catch {exec -ignorestderr {*}$args} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        return -1
    }
    return 0
}

proc summary_of {bands} {
    return [vco_coverage::summary [dict get [vco_coverage::parse [straight_bands $bands]] 11]]
}

# known answer, least overlap in the second pair
puts "  known answer"
set result [summary_of {{6.50 0.25} {6.42 0.25} {6.30 0.30}}]
check_near "coverage low" [dict get $result coverage_low_ghz] 6.30 1e-6
check_near "coverage high" [dict get $result coverage_high_ghz] 6.625 1e-6
check_near "overlap" [dict get $result overlap_pct] 24.0 1e-3
check "least overlap's pair" {[dict get $result overlap_band] == 1}
check "band at 6.4 GHz" {[dict get $result band_at_6g4] == 2}
check_near "gain at 6.4 GHz" [dict get $result kvco_mhz_per_v] 300.0 1e-3
check_near "least gain" [dict get $result kvco_min_mhz_per_v] 250.0 1e-3
check_near "largest gain" [dict get $result kvco_max_mhz_per_v] 300.0 1e-3

# least overlap in the first pair
puts "  overlap order"
set result [summary_of {{6.50 0.25} {6.39 0.25} {6.30 0.30}}]
check_near "least overlap first pair" [dict get $result overlap_pct] 12.0 1e-3

# two bands cross 6.4 GHz, either one nearer mid window
puts "  band nearest mid window"
set result [summary_of {{6.35 0.25} {6.28 0.30}}]
check "lower band nearer" {[dict get $result band_at_6g4] == 0}
check_near "gain of the lower band" [dict get $result kvco_mhz_per_v] 250.0 1e-3
set result [summary_of {{6.38 0.25} {6.30 0.30}}]
check "upper band nearer" {[dict get $result band_at_6g4] == 1}
check_near "gain of the upper band" [dict get $result kvco_mhz_per_v] 300.0 1e-3

# a gap above 6.4 GHz ends the coverage there
puts "  gap"
set result [summary_of {{6.50 0.25} {6.30 0.30}}]
check_near "coverage stops at the gap" [dict get $result coverage_high_ghz] 6.45 1e-6
check_near "coverage low below the gap" [dict get $result coverage_low_ghz] 6.30 1e-6
check_near "gap as negative overlap" [dict get $result overlap_pct] -40.0 1e-3
check_error "6.4 GHz inside a gap" {summary_of {{6.42 0.25} {6.24 0.30}}}

# broken input
puts "  broken input"
check_error "missing table" {vco_coverage::read_table /nonexistent/vco_tuning.txt}
check_error "empty table" {vco_coverage::parse "# target_code band tail_code amp_v vctrl_v freq_ghz\n\n"}
check_error "nan frequency" {vco_coverage::parse "11 0 16 0.8 0.35 6.5\n11 0 16 0.8 0.85 nan\n"}
check_error "short line" {vco_coverage::parse "11 0 16 0.8 0.35 6.5\n11 0 16 0.8 0.85\n"}
check_error "line without target and code" {vco_coverage::parse "0 0.35 6.5\n0 0.85 6.6\n"}
check_error "text in a number" {vco_coverage::parse "11 0 16 0.8 0.35 6.5\n11 0 16 0.8 0.85 6.6GHz\n"}
check_error "tail code not a code" {vco_coverage::parse "11 0 1.5 0.8 0.35 6.5\n11 0 1.5 0.8 0.85 6.6\n"}
check_error "zero amplitude" {vco_coverage::parse "11 0 16 0 0.35 6.5\n11 0 16 0 0.85 6.6\n"}
check_error "missing band" {vco_coverage::parse "11 0 16 0.8 0.35 6.5\n11 0 16 0.8 0.85 6.6\n11 2 17 0.8 0.35 6.4\n11 2 17 0.8 0.85 6.5\n"}
check_error "single point band" {vco_coverage::parse "11 0 16 0.8 0.35 6.5\n11 0 16 0.8 0.85 6.6\n11 1 17 0.8 0.35 6.4\n"}

# each target on its own
puts "  two targets"
set tables [vco_coverage::parse "[straight_bands {{6.40 0.25} {6.35 0.25}}][straight_bands {{6.50 0.25} {6.30 0.30}} 15 0]"]
check "both targets parsed" {[lsort [dict keys $tables]] eq {11 15}}
check_near "reset target overlap" [dict get [vco_coverage::summary [dict get $tables 11]] overlap_pct] 60.0 1e-3
check_near "highest target gap" [dict get [vco_coverage::summary [dict get $tables 15]] overlap_pct] -40.0 1e-3

# run as a command
puts "  command line"
set script [file join [file dirname [file normalize [info script]]] .. scripts vco_coverage.tcl]
set channel [file tempfile table_path vco_tuning.txt]
puts -nonewline $channel [straight_bands {{6.50 0.25} {6.42 0.25} {6.30 0.30}}]
close $channel
set output [exec tclsh $script $table_path]
check "prints coverage_low_ghz" {[string match "*coverage_low_ghz = 6.3000*" $output]}
check "prints overlap_pct" {[string match "*overlap_pct = 24.0*" $output]}
check "prints band_at_6g4" {[string match "*band_at_6g4 = 2*" $output]}
check "no highest target figure without its bands" {![string match "*overlap_highest_pct*" $output]}
set channel [open $table_path w]
puts -nonewline $channel "[straight_bands {{6.50 0.25} {6.42 0.25} {6.30 0.30}}][straight_bands {{6.50 0.25} {6.39 0.25} {6.30 0.30}} 15 0]"
close $channel
set output [exec tclsh $script $table_path]
check "prints overlap_highest_pct" {[string match "*overlap_highest_pct = 12.0*" $output]}
check "reset target still gives overlap_pct" {[string match "*overlap_pct = 24.0*" $output]}
set channel [open $table_path w]
puts -nonewline $channel "[straight_bands {{6.50 0.25} {6.42 0.25} {6.30 0.30}}][straight_bands {{6.50 0.25} {6.39 0.25} {6.30 0.30}} 0 0]"
close $channel
set output [exec tclsh $script $table_path]
check "prints overlap_lowest_pct" {[string match "*overlap_lowest_pct = 12.0*" $output]}
check "prints coverage_lowest_low_ghz, above the 6.24 GHz bound" {[string match "*coverage_lowest_low_ghz = 6.3000*" $output]}
check "prints coverage_lowest_high_ghz" {[string match "*coverage_lowest_high_ghz = 6.6250*" $output]}
check "no highest target figure with the lowest alone" {![string match "*overlap_highest_pct*" $output]}
set channel [open $table_path w]
puts -nonewline $channel [straight_bands {{6.50 0.25} {6.42 0.25}} 15]
close $channel
check "exits non-zero without the reset target" {[exit_status tclsh $script $table_path] != 0}
set channel [open $table_path w]
puts -nonewline $channel "[straight_bands {{6.50 0.25} {6.42 0.25}}][straight_bands {{6.50 0.25} {6.42 0.25}} 7 0]"
close $channel
check "exits non-zero on a target the bench does not run" {[exit_status tclsh $script $table_path] != 0}
set channel [open $table_path w]
puts $channel "11 0 16 0.8 0.35 6.5\n11 0 16 0.8 0.85 ?"
close $channel
check "exits non-zero on a garbled table" {[exit_status tclsh $script $table_path] != 0}
check "exits non-zero on a missing table" {[exit_status tclsh $script /nonexistent/vco_tuning.txt] != 0}
file delete $table_path
