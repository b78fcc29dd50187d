#!/usr/bin/env tclsh
# Count and correction from a short whole-loop run

namespace eval loop_cycles {
    variable here [file dirname [file normalize [info script]]]
    variable defaults {
        dead_band_ps 2
        min_periods 9
        min_cycles 10
        power_cycles 5
        before_ns 2
        divide 32
        c1 ""
        c2 ""
    }
    variable fast_columns {time tank ref fb}
    variable slow_columns {time div_rst vctrl zero vdd q_vdd q_vco}

    # Kit MIM density and edge term at the typical corner, and the wiring on vctrl
    variable mim_area 1.5e-3
    variable mim_edge 40e-12
    variable vctrl_wiring 20e-15
}

proc loop_cycles::say {message} {
    puts stderr "loop_cycles: $message"
}

# Read a wrdata table with a header of vector names
proc loop_cycles::read_table {path required} {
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

# Filter capacitances from the loop filter's cap_cmim sizes
proc loop_cycles::filter_capacitances {} {
    variable here
    variable mim_area
    variable mim_edge
    variable vctrl_wiring
    set path [file join $here .. circuits loop_filter.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach {name node} {c1 zero c2 vctrl} {
        set pattern "\\n\\s*x\\S+\\s+$node\\s+vss\\s+cap_cmim\\s+w=(\[0-9.\]+)u\\s+l=(\[0-9.\]+)u"
        if {![regexp -nocase $pattern $text -> width length]} {
            error "$path has no cap_cmim from $node to vss"
        }
        set area [expr {$width * $length * 1e-12}]
        set edge [expr {2.0 * ($width + $length) * 1e-6}]
        set $name [expr {$area * $mim_area + $edge * $mim_edge}]
    }
    return [list $c1 [expr {$c2 + $vctrl_wiring}]]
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
    if {$c1 eq "" || $c2 eq ""} {
        lassign [filter_capacitances] c1 c2
    }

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

    # Read the stored charge at quiet points between the pairs
    set period [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]
    set quiet [list [expr {($release + min([lindex $refs 0], [lindex $fbs 0])) / 2.0}]]
    for {set k 1} {$k < $pairs} {incr k} {
        set previous [expr {max([lindex $refs [expr {$k - 1}]], [lindex $fbs [expr {$k - 1}]])}]
        set next [expr {min([lindex $refs $k], [lindex $fbs $k])}]
        lappend quiet [expr {($previous + $next) / 2.0}]
    }
    set last [expr {max([lindex $refs end], [lindex $fbs end]) + $period / 2.0}]
    if {$last <= [lindex $slow_time end]} {
        lappend quiet $last
    }
    set charges {}
    foreach t $quiet {
        set zero [value_at $slow_time [dict get $slow zero] $t]
        set vctrl [value_at $slow_time [dict get $slow vctrl] $t]
        lappend charges [expr {$c1 * $zero + $c2 * $vctrl}]
    }

    # Judge every cycle after the first pair
    set dead_band [expr {$dead_band_ps * 1e-12}]
    set cycles [expr {[llength $charges] - 2}]
    if {$cycles < $min_cycles} {
        error "only [expr {max($cycles, 0)}] reference cycles after the first pair, at least $min_cycles are needed"
    }
    set wrong_sign 0
    set judged 0
    for {set k 1} {$k <= $cycles} {incr k} {
        set error_s [lindex $errors $k]
        set charge [expr {[lindex $charges [expr {$k + 1}]] - [lindex $charges $k]}]
        if {abs($error_s) <= $dead_band} {
            continue
        }
        incr judged
        if {$error_s * $charge <= 0} {
            incr wrong_sign
            say [format "cycle %d: fb %+.1f ps with %+.3f fC" [expr {$k + 1}] [expr {$error_s * 1e12}] [expr {$charge * 1e15}]]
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
        vctrl_end_v $vctrl_end \
        release_ns [expr {$release * 1e9}]]
    if {$judged > 0} {
        dict set result wrong_sign_cycles $wrong_sign
    }
    return $result
}

# The optional second argument is the total capacitance on vctrl in farads, as a bench measured
# it. The varactor and the pump's own capacitance hold charge that the filter's C2 leaves out.
proc loop_cycles::main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: loop_cycles.tcl RUN_FOLDER ?C_VCTRL?"
    }
    set options {}
    if {[llength $argv] == 2} {
        set c_vctrl [lindex $argv 1]
        if {![string is double -strict $c_vctrl] || $c_vctrl <= 0 || $c_vctrl > 1e-9} {
            error "the capacitance on vctrl '$c_vctrl' is not a value in farads"
        }
        lassign [filter_capacitances] c1
        set options [list c1 $c1 c2 $c_vctrl]
    }
    set result [measure [lindex $argv 0] {*}$options]
    puts [format "wrong_counts = %d" [dict get $result wrong_counts]]
    puts [format "counts_checked = %d" [dict get $result counts_checked]]
    if {[dict exists $result wrong_sign_cycles]} {
        puts [format "wrong_sign_cycles = %d" [dict get $result wrong_sign_cycles]]
    }
    puts [format "sign_cycles_checked = %d" [dict get $result sign_cycles_checked]]
    puts [format "power_mw = %.3f" [dict get $result power_mw]]
    puts [format "f_before_release_ghz = %.5f" [dict get $result f_before_release_ghz]]
    puts [format "cycles_phase_error_release_ps = %.1f" [dict get $result phase_error_release_ps]]
    puts [format "cycles_vctrl_end_v = %.4f" [dict get $result vctrl_end_v]]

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
