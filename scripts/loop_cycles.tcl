#!/usr/bin/env tclsh
# Count and correction from a short whole-loop run

namespace eval loop_cycles {
    variable defaults {
        dead_band_ps 3
        fit_span_ps 30
        min_fit_spread_ps 6
        min_gain_fc_per_ps 0.05
        min_periods 9
        min_cycles 10
        power_cycles 5
        before_ns 2
        divide 32
    }
    variable fast_columns {time tank ref fb}
    variable slow_columns {time div_rst vctrl zero vdd q_vdd q_vco q_pump}
}

proc loop_cycles::say {message} {
    puts stderr "loop_cycles: $message"
}

# Read a wrdata table with a header of vector names
# Raw time points written to a few digits can print one time twice after a breakpoint; with
# repeats set to first, the first of such rows is kept instead of failing.
proc loop_cycles::read_table {path required {repeats fail}} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    # Map the header names to columns
    set header {}
    set start 0
    foreach line $lines {
        incr start
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {![llength $header]} {
        error "$path is empty"
    }
    foreach name $header {
        if {[string is double -strict $name]} {
            error "$path has no header line of vector names"
        }
    }
    set indices {}
    foreach name $required {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path has no column '$name' (found: $header)"
        }
        lappend indices $index
    }
    set width [llength $header]

    # Reject short, long, non-numeric or unordered rows
    set columns [lrepeat [llength $required] {}]
    set line_number $start
    set last_time ""
    foreach line [lrange $lines $start end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            error "$path line $line_number: expected $width numbers, found '[string range $line 0 60]'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $line_number: '$field' is not a number"
            }
        }
        set time [lindex $fields [lindex $indices 0]]
        if {$last_time ne "" && $time == $last_time && $repeats eq "first"} {
            continue
        }
        if {$last_time ne "" && $time <= $last_time} {
            error "$path line $line_number: time does not increase"
        }
        set last_time $time
        set i 0
        foreach index $indices {
            lset columns $i end+1 [lindex $fields $index]
            incr i
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds fewer than two data rows"
    }
    set table {}
    foreach name $required column $columns {
        dict set table $name $column
    }
    return $table
}

# Interpolated times where a signal crosses a level
proc loop_cycles::crossings {times values level direction} {
    set found {}
    set last_time ""
    foreach t $times v $values {
        if {$last_time ne ""} {
            if {($direction eq "rise" && $last_value < $level && $v >= $level)
                || ($direction eq "fall" && $last_value > $level && $v <= $level)} {
                lappend found [expr {$last_time + ($level - $last_value) * ($t - $last_time) / ($v - $last_value)}]
            }
        }
        set last_time $t
        set last_value $v
    }
    return $found
}

# Linear interpolation at one time
proc loop_cycles::value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times $low] || $t > [lindex $times $high]} {
        error "time [format %.4g $t] s is outside the table"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Time average by the trapezoid rule
proc loop_cycles::average {times values from to} {
    set total 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set total [expr {$total + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        set previous_time $t
        set previous_value $v
    }
    set v [value_at $times $values $to]
    set total [expr {$total + 0.5 * ($v + $previous_value) * ($to - $previous_time)}]
    return [expr {$total / ($to - $from)}]
}

# Edges of a list that fall inside an interval
proc loop_cycles::between {edges from to} {
    set inside {}
    foreach t $edges {
        if {$t > $from && $t <= $to} {
            lappend inside $t
        }
    }
    return $inside
}

# Tank period around a time, from the rising edges on either side
proc loop_cycles::tank_period {edges t} {
    set before ""
    foreach edge $edges {
        if {$edge > $t} {
            if {$before eq ""} {
                return ""
            }
            return [list $before $edge]
        }
        set before $edge
    }
    return ""
}

# Least-squares line through points, as slope and intercept
proc loop_cycles::line {xs ys} {
    set n [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Locked phase error, where a line through the cycles' charge against their error crosses zero
# The fit starts from every cycle and is repeated on the cycles within span of the crossing
# until that set holds still, because over a long lock transient the pump's current moves
# with vctrl, which moves a single line's crossing away from the lock.
proc loop_cycles::locked_error {errors charges span min_spread} {
    set chosen {}
    for {set i 0} {$i < [llength $errors]} {incr i} {
        lappend chosen $i
    }
    set result ""
    for {set pass 0} {$pass < 10} {incr pass} {
        set xs {}
        set ys {}
        foreach i $chosen {
            lappend xs [lindex $errors $i]
            lappend ys [lindex $charges $i]
        }
        set spread [expr {[llength $xs] ? [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] : 0.0}]
        if {[llength $xs] < 3 || $spread < $min_spread} {
            if {$result ne ""} {
                break
            }
            error [format "the cycles' phase errors span %.1f ps over %d cycles, too little to find the locked error" \
                [expr {$spread * 1e12}] [llength $xs]]
        }
        lassign [line $xs $ys] slope intercept
        if {$slope == 0} {
            error "the cycles' charge does not follow their phase error"
        }
        set locked [expr {-$intercept / $slope}]
        set result [list $locked $slope [llength $chosen]]
        set near {}
        for {set i 0} {$i < [llength $errors]} {incr i} {
            if {abs([lindex $errors $i] - $locked) <= $span} {
                lappend near $i
            }
        }
        if {$near eq $chosen} {
            break
        }
        set chosen $near
    }
    return $result
}

# Copy of the top level with a 0 V source in series with the pump's output
# The source sits between the pump's vctrl pin and the net, so its current is the pump's own
# output, without the filter's or the varactor's. Nothing else in the copy changes.
proc loop_cycles::probed_top {top_path copy_path} {
    if {![file isfile $top_path]} {
        error "no such file: $top_path"
    }
    set channel [open $top_path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set found {}
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] > 2 && [string tolower [lindex $fields end]] eq "charge_pump"} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "$top_path holds [llength $found] single-line charge_pump instances, one is needed"
    }
    if {[lsearch -regexp $lines {\mpump_out\M}] >= 0} {
        error "$top_path already uses the net pump_out"
    }
    set index [lindex $found 0]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    set instance [lindex $fields 0]
    if {[lindex $fields end-1] ne "vctrl"} {
        error "$top_path: $instance drives '[lindex $fields end-1]', not vctrl"
    }
    set probed [join [lreplace $fields end-1 end-1 pump_out] " "]
    set lines [lreplace $lines $index $index $probed "vpump_out pump_out vctrl 0"]
    set channel [open $copy_path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
    return $copy_path
}

# Measure a run folder
proc loop_cycles::measure {folder args} {
    variable defaults
    variable fast_columns
    variable slow_columns
    foreach key [dict keys $args] {
        if {![dict exists $defaults $key]} {
            error "unknown option '$key'"
        }
    }
    set options [dict merge $defaults $args]
    dict with options {}

    # Read both tables
    set fast [read_table [file join $folder cycles_fast.txt] $fast_columns]
    set slow [read_table [file join $folder cycles_slow.txt] $slow_columns]
    set fast_time [dict get $fast time]
    set slow_time [dict get $slow time]
    say "read [llength $fast_time] fast rows and [llength $slow_time] slow rows"

    set vdd [average $slow_time [dict get $slow vdd] [lindex $slow_time 0] [lindex $slow_time end]]
    if {$vdd <= 0.1} {
        error "the vdd column averages [format %.3g $vdd] V"
    }
    set threshold [expr {$vdd / 2.0}]

    # Find the release, the first ref edge after div_rst falls
    set falls [crossings $slow_time [dict get $slow div_rst] $threshold fall]
    if {![llength $falls]} {
        error "div_rst never falls through [format %.3g $threshold] V"
    }
    set div_rst_fall [lindex $falls end]
    set ref_edges [crossings $fast_time [dict get $fast ref] $threshold rise]
    set fb_edges [crossings $fast_time [dict get $fast fb] $threshold rise]
    set tank_edges [crossings $fast_time [dict get $fast tank] 0.0 rise]
    set release ""
    foreach t $ref_edges {
        if {$t > $div_rst_fall} {
            set release $t
            break
        }
    }
    if {$release eq ""} {
        error "no ref edge after div_rst falls at [format %.3f [expr {$div_rst_fall * 1e9}]] ns"
    }
    say "div_rst falls at [format %.3f [expr {$div_rst_fall * 1e9}]] ns, chain released at [format %.3f [expr {$release * 1e9}]] ns"

    # Tank frequency before the release
    set from [expr {$release - $before_ns * 1e-9}]
    if {$from < [lindex $fast_time 0]} {
        error "the fast table starts less than $before_ns ns before the release"
    }
    set before [between $tank_edges $from $release]
    if {[llength $before] < 3} {
        error "only [llength $before] tank edges in the $before_ns ns before the release"
    }
    set f_before [expr {([llength $before] - 1) / ([lindex $before end] - [lindex $before 0])}]

    # Control voltage and the filter's zero node where that window starts
    # vctrl is averaged over the tank period around the start, which removes the varactor's ripple.
    set around [tank_period $tank_edges $from]
    if {$around eq "" || [lindex $around 0] < [lindex $slow_time 0]} {
        error "no tank period around the start of the window before the release"
    }
    set vctrl_start [average $slow_time [dict get $slow vctrl] {*}$around]
    set zero_start [value_at $slow_time [dict get $slow zero] $from]
    set window_start $from

    # Pair the edges in order, as the PFD sees them
    set refs [between $ref_edges $release [lindex $fast_time end]]
    set fbs [between $fb_edges $release [lindex $fast_time end]]
    set pairs [expr {min([llength $refs], [llength $fbs])}]
    set errors {}
    for {set k 0} {$k < $pairs} {incr k} {
        lappend errors [expr {[lindex $fbs $k] - [lindex $refs $k]}]
    }
    say "[llength $refs] ref edges and [llength $fbs] fb edges after the release"

    # Count tank cycles in each fb period
    set wrong_counts 0
    set periods 0
    for {set k 0} {$k + 1 < [llength $fbs]} {incr k} {
        set count [llength [between $tank_edges [lindex $fbs $k] [lindex $fbs [expr {$k + 1}]]]]
        incr periods
        if {$count != $divide} {
            incr wrong_counts
            say "fb period $periods holds $count tank cycles"
        }
    }
    if {$periods < $min_periods} {
        error "only $periods fb periods after the release, at least $min_periods are needed"
    }

    # Read the pump's charge at quiet points between the pairs
    # Each quiet point lies midway between two pairs, so a window between neighbours holds one
    # pump pulse. The charge is averaged over the tank period around the point, which removes
    # the varactor's ripple current at the tank frequency and its harmonics.
    set period [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]
    set quiet [list [expr {($release + min([lindex $refs 0], [lindex $fbs 0])) / 2.0}]]
    for {set k 1} {$k < $pairs} {incr k} {
        set previous [expr {max([lindex $refs [expr {$k - 1}]], [lindex $fbs [expr {$k - 1}]])}]
        set next [expr {min([lindex $refs $k], [lindex $fbs $k])}]
        lappend quiet [expr {($previous + $next) / 2.0}]
    }
    lappend quiet [expr {max([lindex $refs end], [lindex $fbs end]) + $period / 2.0}]
    set readings {}
    foreach t $quiet {
        set around [tank_period $tank_edges $t]
        if {$around eq "" || [lindex $around 1] > [lindex $slow_time end]} {
            break
        }
        lappend readings [average $slow_time [dict get $slow q_pump] {*}$around]
    }

    # Net charge and phase error of every cycle after the first pair
    set cycles [expr {[llength $readings] - 2}]
    if {$cycles < $min_cycles} {
        error "only [expr {max($cycles, 0)}] reference cycles after the first pair, at least $min_cycles are needed"
    }
    set cycle_errors {}
    set cycle_charges {}
    for {set k 1} {$k <= $cycles} {incr k} {
        lappend cycle_errors [lindex $errors $k]
        lappend cycle_charges [expr {[lindex $readings [expr {$k + 1}]] - [lindex $readings $k]}]
        say [format "cycle %d: fb %+.1f ps, pump %+.3f fC" [expr {$k + 1}] \
            [expr {[lindex $cycle_errors end] * 1e12}] [expr {[lindex $cycle_charges end] * 1e15}]]
    }

    # Judge each sign about the locked error, outside the dead band
    # A slope without the correcting sign makes every judged cycle wrong.
    lassign [locked_error $cycle_errors $cycle_charges [expr {$fit_span_ps * 1e-12}] \
        [expr {$min_fit_spread_ps * 1e-12}]] locked slope fitted
    if {abs($slope) < $min_gain_fc_per_ps * 1e-3} {
        error [format "the cycles' charge follows their phase error by %.4f fC a ps, under %.2f, so no pump is seen" \
            [expr {$slope * 1e3}] $min_gain_fc_per_ps]
    }
    say [format "locked error %+.2f ps from %d cycles, %.3f fC a ps" \
        [expr {$locked * 1e12}] $fitted [expr {$slope * 1e3}]]
    set dead_band [expr {$dead_band_ps * 1e-12}]
    set wrong_sign 0
    set judged 0
    foreach error_s $cycle_errors charge $cycle_charges {
        set offset [expr {$error_s - $locked}]
        if {abs($offset) <= $dead_band} {
            continue
        }
        incr judged
        if {$slope <= 0 || $offset * $charge <= 0} {
            incr wrong_sign
            say [format "wrong sign: fb %+.1f ps, %+.1f ps from lock, %+.3f fC" \
                [expr {$error_s * 1e12}] [expr {$offset * 1e12}] [expr {$charge * 1e15}]]
        }
    }
    say "$judged of $cycles cycles after the first pair are outside the ${dead_band_ps} ps dead band"

    # Power and control voltage over the last reference cycles
    set ends [between $ref_edges [lindex $slow_time 0] [lindex $slow_time end]]
    if {[llength $ends] < $power_cycles + 1} {
        error "fewer than $power_cycles reference cycles for the power"
    }
    set to [lindex $ends end]
    set from [lindex $ends end-$power_cycles]
    set charge 0.0
    foreach name {q_vdd q_vco} {
        set column [dict get $slow $name]
        set charge [expr {$charge + [value_at $slow_time $column $to] - [value_at $slow_time $column $from]}]
    }
    set power [expr {-$vdd * $charge / ($to - $from)}]
    set vctrl_end [average $slow_time [dict get $slow vctrl] $from $to]

    set result [dict create \
        wrong_counts $wrong_counts \
        counts_checked $periods \
        sign_cycles_checked $judged \
        power_mw [expr {$power * 1e3}] \
        f_before_release_ghz [expr {$f_before * 1e-9}] \
        phase_error_release_ps [expr {[lindex $errors 0] * 1e12}] \
        locked_error_ps [expr {$locked * 1e12}] \
        pump_gain_fc_per_ps [expr {$slope * 1e3}] \
        vctrl_end_v $vctrl_end \
        release_ns [expr {$release * 1e9}] \
        start [dict create release_s $release window_start_s $window_start f_before_hz $f_before \
            vctrl_start_v $vctrl_start zero_start_v $zero_start] \
        pair_errors [lrange $errors 0 $cycles]]
    if {$judged > 0} {
        dict set result wrong_sign_cycles $wrong_sign
    }
    return $result
}

# Start state and pair errors for the model run, at full precision
proc loop_cycles::write_start {path result} {
    set text "# Start of the window before release, and fb - ref of the first pair and each cycle after it (s)\n"
    dict for {name value} [dict get $result start] {
        append text [format "%-15s %.12g\n" $name $value]
    }
    set index 0
    foreach error_s [dict get $result pair_errors] {
        append text [format "pair %2d %.6e\n" $index $error_s]
        incr index
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc loop_cycles::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: loop_cycles.tcl RUN_FOLDER"
    }
    set result [measure [lindex $argv 0]]
    puts [format "wrong_counts = %d" [dict get $result wrong_counts]]
    puts [format "counts_checked = %d" [dict get $result counts_checked]]
    if {[dict exists $result wrong_sign_cycles]} {
        puts [format "wrong_sign_cycles = %d" [dict get $result wrong_sign_cycles]]
    }
    puts [format "sign_cycles_checked = %d" [dict get $result sign_cycles_checked]]
    puts [format "cycles_locked_error_ps = %.2f" [dict get $result locked_error_ps]]
    puts [format "cycles_pump_gain_fc_per_ps = %.4f" [dict get $result pump_gain_fc_per_ps]]
    puts [format "power_mw = %.3f" [dict get $result power_mw]]
    puts [format "f_before_release_ghz = %.5f" [dict get $result f_before_release_ghz]]
    puts [format "cycles_phase_error_release_ps = %.1f" [dict get $result phase_error_release_ps]]
    puts [format "cycles_vctrl_end_v = %.4f" [dict get $result vctrl_end_v]]
    puts [format "cycles_release_ns = %.3f" [dict get $result release_ns]]
    write_start [file join [lindex $argv 0] cycles_start.txt] $result

    # A run without one cycle outside the dead band shows no correction
    if {![dict exists $result wrong_sign_cycles]} {
        error "no reference cycle after the first pair is outside the dead band, so the sign is not shown"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {loop_cycles::main $::argv} message]} {
        puts stderr "loop_cycles: $message"
        exit 1
    }
}
