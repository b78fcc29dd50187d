#!/usr/bin/env tclsh
# VCO band coverage

namespace eval vco_coverage {
    # Amplitude codes: the reset target, which the coverage and the overlap row take, and the highest
    variable reset_target 11
    variable highest_target 15
    variable lowest_target 0
    variable centre_ghz 6.4
    variable mid_window_v 0.6
    variable table_name vco_tuning.txt
}

# Check one field of the table
proc vco_coverage::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Parse the table into target -> band -> points {vctrl freq}, sorted by vctrl
# Each line holds the amplitude target's code, the band, the calibrated tail code, the amplitude,
# vctrl and the frequency.
proc vco_coverage::parse {text {source table}} {
    set tables [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$source line $line_number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "$where: expected target, band, tail code, amplitude, vctrl and frequency, got '$line'"
        }
        lassign $fields target band tail amp vctrl freq
        foreach {name value} [list target $target band $band "tail code" $tail] {
            if {![regexp {^[0-9]+$} $value]} {
                error "$where: $name '$value' is not a code"
            }
        }
        set target [scan $target %d]
        set band [scan $band %d]
        set amp [number $amp $where]
        set vctrl [number $vctrl $where]
        set freq [number $freq $where]
        if {$freq <= 0} {
            error "$where: frequency $freq is not positive"
        }
        if {$amp <= 0} {
            error "$where: amplitude $amp is not positive"
        }
        set points {}
        if {[dict exists $tables $target $band]} {
            set points [dict get $tables $target $band]
        }
        dict set tables $target $band [linsert $points end [list $vctrl $freq]]
    }
    if {[dict size $tables] == 0} {
        error "$source holds no data"
    }

    # check every band of every target
    dict for {target table} $tables {
        set codes [lsort -integer [dict keys $table]]
        set expected [lindex $codes 0]
        foreach band $codes {
            if {$band != $expected} {
                error "$source: target $target, band $expected is missing"
            }
            incr expected
            set points [lsort -real -index 0 [dict get $table $band]]
            if {[llength $points] < 2} {
                error "$source: target $target, band $band has fewer than two points"
            }
            for {set i 1} {$i < [llength $points]} {incr i} {
                if {[lindex $points $i 0] == [lindex $points [expr {$i - 1}] 0]} {
                    error "$source: target $target, band $band repeats vctrl [lindex $points $i 0]"
                }
            }
            dict set table $band $points
        }
        dict set tables $target $table
    }
    return $tables
}

# Read the table from a file
proc vco_coverage::read_table {path} {
    if {![file readable $path]} {
        error "cannot read the tuning table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse $text [file tail $path]]
}

# Lowest and highest frequency of a band
proc vco_coverage::span {points} {
    set freqs [lmap point $points {lindex $point 1}]
    return [list [tcl::mathfunc::min {*}$freqs] [tcl::mathfunc::max {*}$freqs]]
}

# Slope in GHz/V at vctrl, averaged over both segments at a table point
proc vco_coverage::slope_at {points vctrl} {
    set slopes {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] v0 f0
        lassign [lindex $points $i] v1 f1
        if {$vctrl >= $v0 && $vctrl <= $v1} {
            lappend slopes [expr {($f1 - $f0) / ($v1 - $v0)}]
        }
    }
    if {[llength $slopes] == 0} {
        error "vctrl $vctrl is outside the band's table"
    }
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}

# Control voltages at which a band crosses a frequency
proc vco_coverage::crossings {points freq} {
    set found {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] v0 f0
        lassign [lindex $points $i] v1 f1
        if {$f0 == $f1} {
            if {$f0 == $freq} {
                lappend found $v0 $v1
            }
        } elseif {($freq - $f0) * ($freq - $f1) <= 0} {
            lappend found [expr {$v0 + ($freq - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        }
    }
    return $found
}

# Work out coverage, overlap and gain from a parsed table
proc vco_coverage::summary {table} {
    variable centre_ghz
    variable mid_window_v
    set codes [lsort -integer [dict keys $table]]
    if {[llength $codes] < 2} {
        error "the table holds a single band"
    }

    # find the span and mid-window gain of each band
    set spans [dict create]
    set gains [dict create]
    foreach band $codes {
        set points [dict get $table $band]
        lassign [span $points] low high
        if {$high <= $low} {
            error "band $band does not tune"
        }
        dict set spans $band [list $low $high]
        dict set gains $band [expr {1000.0 * [slope_at $points $mid_window_v]}]
    }

    # merge the spans into the coverage around the centre
    set intervals [lsort -real -index 0 [dict values $spans]]
    set coverage {}
    foreach interval $intervals {
        lassign $interval low high
        if {[llength $coverage] && $low <= [lindex $coverage end 1]} {
            set last [lindex $coverage end]
            lset coverage end 1 [expr {max([lindex $last 1], $high)}]
        } else {
            lappend coverage [list $low $high]
        }
    }
    set around {}
    foreach interval $coverage {
        lassign $interval low high
        if {$centre_ghz >= $low && $centre_ghz <= $high} {
            set around $interval
        }
    }
    if {$around eq ""} {
        error "no band covers $centre_ghz GHz"
    }

    # take the least overlap of neighbouring bands, negative for a gap
    set overlap {}
    foreach band [lrange $codes 0 end-1] {
        lassign [dict get $spans $band] low_a high_a
        lassign [dict get $spans [expr {$band + 1}]] low_b high_b
        set shared [expr {min($high_a, $high_b) - max($low_a, $low_b)}]
        set narrower [expr {min($high_a - $low_a, $high_b - $low_b)}]
        set share [expr {100.0 * $shared / $narrower}]
        if {$overlap eq "" || $share < $overlap} {
            set overlap $share
            set overlap_band $band
        }
    }

    # pick the band that crosses the centre nearest mid window
    set best_band {}
    foreach band $codes {
        foreach vctrl [crossings [dict get $table $band] $centre_ghz] {
            set distance [expr {abs($vctrl - $mid_window_v)}]
            if {$best_band eq "" || $distance < $best_distance} {
                set best_band $band
                set best_distance $distance
                set best_vctrl $vctrl
            }
        }
    }
    set kvco [expr {1000.0 * [slope_at [dict get $table $best_band] $best_vctrl]}]

    set gain_values [dict values $gains]
    return [dict create \
        coverage_low_ghz [lindex $around 0] \
        coverage_high_ghz [lindex $around 1] \
        overlap_pct $overlap \
        overlap_band $overlap_band \
        kvco_mhz_per_v $kvco \
        band_at_6g4 $best_band \
        vctrl_at_6g4 $best_vctrl \
        kvco_min_mhz_per_v [tcl::mathfunc::min {*}$gain_values] \
        kvco_max_mhz_per_v [tcl::mathfunc::max {*}$gain_values] \
        spans $spans \
        gains $gains]
}

# Print the figures for signoff
proc vco_coverage::main {arguments} {
    variable table_name
    variable reset_target
    variable highest_target
    variable lowest_target
    if {[llength $arguments] > 0} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $table_name]
    } else {
        error "give the table as an argument or set SIGNOFF_DIR"
    }
    puts "vco_coverage: reading $path"
    set tables [read_table $path]
    if {![dict exists $tables $reset_target]} {
        error "the table holds no bands at the reset target, amplitude code $reset_target"
    }
    foreach target [dict keys $tables] {
        if {$target ni [list $reset_target $highest_target $lowest_target]} {
            error "the table holds amplitude code $target, which the bench does not run"
        }
    }
    set result [summary [dict get $tables $reset_target]]

    # list the bands
    dict for {band interval} [dict get $result spans] {
        lassign $interval low high
        puts [format "band %2d: %.4f to %.4f GHz, %.0f MHz/V at mid window" \
            $band $low $high [dict get $result gains $band]]
    }
    puts [format "vco_coverage: 6.4 GHz falls in band %d at vctrl %.3f V" \
        [dict get $result band_at_6g4] [dict get $result vctrl_at_6g4]]

    # print the figures
    puts [format "coverage_low_ghz = %.4f" [dict get $result coverage_low_ghz]]
    puts [format "coverage_high_ghz = %.4f" [dict get $result coverage_high_ghz]]
    puts [format "vco_coverage: least overlap between bands %d and %d" \
        [dict get $result overlap_band] [expr {[dict get $result overlap_band] + 1}]]
    puts [format "overlap_pct = %.1f" [dict get $result overlap_pct]]
    puts [format "kvco_mhz_per_v = %.1f" [dict get $result kvco_mhz_per_v]]
    puts [format "band_at_6g4 = %d" [dict get $result band_at_6g4]]
    puts [format "kvco_min_mhz_per_v = %.1f" [dict get $result kvco_min_mhz_per_v]]
    puts [format "kvco_max_mhz_per_v = %.1f" [dict get $result kvco_max_mhz_per_v]]

    # the highest and lowest targets, where the bench ran them
    foreach {name target} [list highest $highest_target lowest $lowest_target] {
        if {![dict exists $tables $target]} {
            continue
        }
        set other [summary [dict get $tables $target]]
        puts [format "vco_coverage: least overlap at the %s target between bands %d and %d" \
            $name [dict get $other overlap_band] [expr {[dict get $other overlap_band] + 1}]]
        puts [format "overlap_%s_pct = %.1f" $name [dict get $other overlap_pct]]
        puts [format "coverage_%s_low_ghz = %.4f" $name [dict get $other coverage_low_ghz]]
        puts [format "coverage_%s_high_ghz = %.4f" $name [dict get $other coverage_high_ghz]]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {vco_coverage::main $argv} message]} {
        puts stderr "vco_coverage: error: $message"
        exit 1
    }
}
