# Cycle count and correction sign tests

set loop_cycles_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $loop_cycles_root scripts loop_cycles.tcl]

namespace eval cycles_test {
    variable scratch [file join $::loop_cycles_root build tests loop_cycles]
    variable cases [file join $::loop_cycles_root tests cases]
    variable period 5e-9
    variable release 20.5e-9
    variable ramp 40e-12
    variable high 2.5e-9
    variable vdd 1.2
    variable fast_step 10e-12
    variable slow_step 10e-12
    variable c_vctrl 0.56e-12
    variable pump_current 400e-6
    variable reset_delay 150e-12
    variable f_vco 6.4e9
    variable f_before 6.3e9
    variable folders 0
}

# Clock level from the latest rising-edge crossing at or before a time
proc cycles_test::clock_level {t edge} {
    variable ramp
    variable high
    variable vdd
    if {$edge eq ""} {
        return 0.0
    }
    set u [expr {$t - $edge + $ramp / 2.0}]
    if {$u < 0 || $u >= $high + $ramp} {
        return 0.0
    }
    if {$u < $ramp} {
        return [expr {$vdd * $u / $ramp}]
    }
    if {$u < $high} {
        return $vdd
    }
    return [expr {$vdd * (1.0 - ($u - $high) / $ramp)}]
}

# Latest edge that has started its ramp, moving an index forward
proc cycles_test::latest {edges indexName t} {
    variable ramp
    upvar 1 $indexName index
    while {$index + 1 < [llength $edges] && [lindex $edges [expr {$index + 1}]] - $ramp / 2.0 <= $t} {
        incr index
    }
    if {$index < 0} {
        return ""
    }
    return [lindex $edges $index]
}

# Tank phase in cycles, stepping by counts between fb edges
proc cycles_test::tank_phase {t fb_edges counts phases index} {
    variable f_vco
    variable f_before
    if {$index < 0} {
        return [expr {0.3 - $f_before * ([lindex $fb_edges 0] - $t)}]
    }
    set start [lindex $fb_edges $index]
    if {$index + 1 >= [llength $fb_edges]} {
        return [expr {[lindex $phases $index] + $f_vco * ($t - $start)}]
    }
    set end [lindex $fb_edges [expr {$index + 1}]]
    return [expr {[lindex $phases $index] + [lindex $counts $index] * ($t - $start) / ($end - $start)}]
}

# Write both tables of a synthetic run into a new folder
# errors: fb minus ref of each pair after the release
# charges: net pump charge of each pair's cycle
# counts: tank cycles in each fb period
# The pump's up pulse starts at the ref edge and its down pulse at the fb edge, both ending
# a reset delay after the later edge, so each window sees two gross pulses and their net.
proc cycles_test::write_run {errors charges counts args} {
    variable scratch
    variable period
    variable release
    variable vdd
    variable fast_step
    variable slow_step
    variable c_vctrl
    variable pump_current
    variable reset_delay
    variable folders

    set options [dict merge {stop_after 3e-9 i_vdd 5e-3 i_vco 3e-3 i_vdd_end 6e-3 drop ""
                             ripple_pp 0.0 ripple_hz 12.6e9 c_pump 0.0} $args]
    set folder [file join $scratch run[incr folders]]
    file delete -force $folder
    file mkdir $folder

    # Edges of the reference and of the feedback after release
    set pairs [llength $errors]
    set ref_edges {}
    for {set k -2} {$k <= $pairs + 1} {incr k} {
        lappend ref_edges [expr {$release + $k * $period}]
    }
    set fb_edges {}
    for {set k 0} {$k < $pairs} {incr k} {
        lappend fb_edges [expr {$release + ($k + 1) * $period + [lindex $errors $k]}]
    }
    set div_rst_fall [expr {$release - $period + 0.3e-9}]
    set start [expr {$div_rst_fall - 2e-9}]
    set stop [expr {$release + $pairs * $period + [dict get $options stop_after]}]

    # Up and down pulses of each pair, as start, end and charge
    set pulses {}
    for {set k 0} {$k < $pairs} {incr k} {
        set ref [expr {$release + ($k + 1) * $period}]
        set fb [lindex $fb_edges $k]
        set end [expr {max($ref, $fb) + $reset_delay}]
        set up [expr {$pump_current * ($end - $ref)}]
        lappend pulses $ref $end $up $fb $end [expr {[lindex $charges $k] - $up}]
    }
    set power_from [expr {[lindex $ref_edges end] - 5 * $period}]
    while {[lindex $ref_edges end] > $stop} {
        set ref_edges [lrange $ref_edges 0 end-1]
        set power_from [expr {[lindex $ref_edges end] - 5 * $period}]
    }

    # Fast table
    set phases {0.3}
    foreach count $counts {
        lappend phases [expr {[lindex $phases end] + $count}]
    }
    set ref_index -1
    set fb_index -1
    set tank_index -1
    set names {time tank ref fb}
    set channel [open [file join $folder cycles_fast.txt] w]
    puts $channel [join [lsearch -all -inline -not -exact $names [dict get $options drop]] " "]
    set rows [expr {int(($stop - $start) / $fast_step)}]
    for {set n 0} {$n <= $rows} {incr n} {
        set t [expr {$start + $n * $fast_step}]
        while {$tank_index + 1 < [llength $fb_edges] && [lindex $fb_edges [expr {$tank_index + 1}]] <= $t} {
            incr tank_index
        }
        set phase [tank_phase $t $fb_edges $counts $phases $tank_index]
        set values [dict create time $t \
            tank [expr {0.6 * sin(2 * 3.14159265358979 * $phase)}] \
            ref [clock_level $t [latest $ref_edges ref_index $t]] \
            fb [clock_level $t [latest $fb_edges fb_index $t]]]
        set row {}
        foreach name $names {
            if {$name ne [dict get $options drop]} {
                lappend row [format %.6e [dict get $values $name]]
            }
        }
        puts $channel " [join $row "  "] "
    }
    close $channel

    # Slow table, with the varactor's ripple on vctrl and its current through the pump's
    # own capacitance
    set names {time div_rst vctrl zero vdd q_vdd q_vco q_pump}
    set channel [open [file join $folder cycles_slow.txt] w]
    puts $channel [join [lsearch -all -inline -not -exact $names [dict get $options drop]] " "]
    set rows [expr {int(($stop - $start) / $slow_step)}]
    set i_vdd [dict get $options i_vdd]
    set i_vdd_end [dict get $options i_vdd_end]
    set i_vco [dict get $options i_vco]
    set ripple_amplitude [expr {[dict get $options ripple_pp] / 2.0}]
    set ripple_omega [expr {2 * 3.14159265358979 * [dict get $options ripple_hz]}]
    set c_pump [dict get $options c_pump]
    for {set n 0} {$n <= $rows} {incr n} {
        set t [expr {$start + $n * $slow_step}]
        set u [expr {($t - $div_rst_fall) / 50e-12 + 0.5}]
        set div_rst [expr {$vdd * (1.0 - min(max($u, 0.0), 1.0))}]
        set pumped 0.0
        set net 0.0
        foreach {from to charge} $pulses {
            set share [expr {min(max(($t - $from) / ($to - $from), 0.0), 1.0)}]
            set pumped [expr {$pumped + $charge * $share}]
        }
        set ripple [expr {$ripple_amplitude * sin($ripple_omega * $t)}]
        set values [dict create time $t div_rst $div_rst \
            vctrl [expr {0.6 + $pumped / $c_vctrl + $ripple}] zero [expr {0.57 + 1e6 * $t}] vdd $vdd \
            q_vdd [expr {-$i_vdd * ($t - $start) - ($i_vdd_end - $i_vdd) * max($t - $power_from, 0.0)}] \
            q_vco [expr {-$i_vco * ($t - $start)}] \
            q_pump [expr {1e-12 + $pumped + $c_pump * $ripple}]]
        set row {}
        foreach name $names {
            if {$name ne [dict get $options drop]} {
                lappend row [format %.6e [dict get $values $name]]
            }
        }
        puts $channel " [join $row "  "] "
    }
    close $channel
    return $folder
}

# Copy a run into a new folder, to be spoiled
proc cycles_test::copy_run {source} {
    variable scratch
    variable folders
    set folder [file join $scratch run[incr folders]]
    file delete -force $folder
    file copy $source $folder
    return $folder
}

proc cycles_test::measure {folder} {
    return [loop_cycles::measure $folder]
}

# Read a case: phase errors, the locked error and the pump's gain, with a weaker gain far
# from lock where the case gives one
proc cycles_test::read_case {name} {
    variable cases
    set path [file join $cases loop_cycles_$name.txt]
    set channel [open $path r]
    set case {far_ps 1e9 far_gain_fc_per_ps 0}
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        dict set case [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
    set errors {}
    set charges {}
    set locked [expr {[dict get $case locked_ps] * 1e-12}]
    set gain [expr {[dict get $case gain_fc_per_ps] * 1e-3}]
    set far [expr {[dict get $case far_ps] * 1e-12}]
    set far_gain [expr {[dict get $case far_gain_fc_per_ps] * 1e-3}]
    foreach value [dict get $case errors_ps] {
        set error_s [expr {$value * 1e-12}]
        set offset [expr {$error_s - $locked}]
        if {abs($offset) > $far} {
            set sign [expr {$offset > 0 ? 1.0 : -1.0}]
            set charge [expr {$sign * ($gain * $far + $far_gain * (abs($offset) - $far))}]
        } else {
            set charge [expr {$gain * $offset}]
        }
        lappend errors $error_s
        lappend charges $charge
    }
    return [list $errors $charges]
}

# Flip the sign of some cycles' charge
proc cycles_test::flip {charges args} {
    foreach index $args {
        lset charges $index [expr {-[lindex $charges $index]}]
    }
    return $charges
}

# Expected control voltage over the last five reference cycles
# Each pulse ramps while it lasts, so inside the window it counts from its midpoint.
proc cycles_test::vctrl_average {errors charges} {
    variable period
    variable release
    variable c_vctrl
    variable reset_delay
    set pairs [llength $errors]
    set to [expr {$release + $pairs * $period}]
    set from [expr {$to - 5 * $period}]
    set total 0.0
    for {set k 0} {$k < $pairs} {incr k} {
        set ref [expr {$release + ($k + 1) * $period}]
        set fb [expr {$ref + [lindex $errors $k]}]
        set end [expr {max($ref, $fb) + $reset_delay}]
        set up [expr {$::cycles_test::pump_current * ($end - $ref)}]
        foreach {begin charge} [list $ref $up $fb [expr {[lindex $charges $k] - $up}]] {
            set middle [expr {($begin + $end) / 2.0}]
            set share [expr {min(max(($to - $middle) / ($to - $from), 0.0), 1.0)}]
            set total [expr {$total + $charge * $share}]
        }
    }
    return [expr {0.6 + $total / $c_vctrl}]
}

# Replace one line of a table
proc cycles_test::garble {folder file index replacement} {
    set path [file join $folder $file]
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines $index $index $replacement] "\n"]
    close $channel
}

set counts [lrepeat 10 32]
set script [file join $loop_cycles_root scripts loop_cycles.tcl]

puts "  late feedback onto a +10 ps locked error"
lassign [cycles_test::read_case late] late late_charges
set good [cycles_test::write_run $late $late_charges $counts]
set result [cycles_test::measure $good]
check "late: no wrong count" {[dict get $result wrong_counts] == 0}
check "late: ten fb periods counted" {[dict get $result counts_checked] == 10}
check "late: no wrong sign, the cycle at +4 ps drawing down charge" {[dict get $result wrong_sign_cycles] == 0}
check "late: eight cycles outside the dead band" {[dict get $result sign_cycles_checked] == 8}
check_near "late: locked error" [dict get $result locked_error_ps] 10.0 0.05
check_near "late: pump gain" [dict get $result pump_gain_fc_per_ps] 0.4 0.002
check_near "late: release error" [dict get $result phase_error_release_ps] 37.0 0.05
check_near "late: tank before release" [dict get $result f_before_release_ghz] 6.3 0.0005
check_near "late: power with the oscillator at vdd" [dict get $result power_mw] [expr {1.2 * (6 + 3)}] 0.01
check_near "late: final control voltage" [dict get $result vctrl_end_v] [cycles_test::vctrl_average $late $late_charges] 2e-6
set start [dict get $result start]
check_near "late: release at the releasing ref edge (ns)" [expr {[dict get $start release_s] * 1e9}] 20.5 0.001
check_near "late: window starts 2 ns before the release (ns)" [expr {[dict get $start window_start_s] * 1e9}] 18.5 0.001
check_near "late: frequency before release at full precision (GHz)" [expr {[dict get $start f_before_hz] * 1e-9}] 6.3 0.0005
check_near "late: vctrl at the window's start" [dict get $start vctrl_start_v] 0.6 1e-6
check_near "late: zero node at the window's start" [dict get $start zero_start_v] [expr {0.57 + 1e6 * 18.5e-9}] 1e-6
check "late: the first pair and ten cycles are kept" {[llength [dict get $result pair_errors]] == 11}
check_near "late: first pair kept (ps)" [expr {[lindex [dict get $result pair_errors] 0] * 1e12}] 37.0 0.05
check_near "late: last cycle kept (ps)" [expr {[lindex [dict get $result pair_errors] end] * 1e12}] 1.5 0.05

puts "  varactor ripple, 30 mV peak to peak at 12.6 GHz"
set folder [cycles_test::write_run $late $late_charges $counts ripple_pp 0.03 c_pump 100e-15]
set result [cycles_test::measure $folder]
check "ripple: no wrong sign" {[dict get $result wrong_sign_cycles] == 0}
check "ripple: eight cycles outside the dead band" {[dict get $result sign_cycles_checked] == 8}
check_near "ripple: locked error" [dict get $result locked_error_ps] 10.0 0.1
check_near "ripple: pump gain" [dict get $result pump_gain_fc_per_ps] 0.4 0.004
check_near "ripple: final control voltage" [dict get $result vctrl_end_v] [cycles_test::vctrl_average $late $late_charges] 5e-5
check_near "ripple: vctrl at the window's start, over a tank period" [dict get [dict get $result start] vctrl_start_v] 0.6 2e-4
set bare [loop_cycles::measure $folder]
set spoiled [cycles_test::write_run $late [cycles_test::flip $late_charges 8] $counts ripple_pp 0.03 c_pump 100e-15]
check "ripple: the down charge at +4 ps read up is one wrong sign" {[dict get [cycles_test::measure $spoiled] wrong_sign_cycles] == 1}

puts "  early feedback"
lassign [cycles_test::read_case early] early early_charges
set folder [cycles_test::write_run $early $early_charges $counts]
set result [cycles_test::measure $folder]
check "early: no wrong sign" {[dict get $result wrong_sign_cycles] == 0}
check "early: ten cycles outside the dead band" {[dict get $result sign_cycles_checked] == 10}
check_near "early: locked error" [dict get $result locked_error_ps] 10.0 0.05
check_near "early: release error" [dict get $result phase_error_release_ps] -53.0 0.05

puts "  overshoot through a -5 ps locked error"
lassign [cycles_test::read_case overshoot] overshoot overshoot_charges
set folder [cycles_test::write_run $overshoot $overshoot_charges $counts]
set result [cycles_test::measure $folder]
check "overshoot: no wrong sign" {[dict get $result wrong_sign_cycles] == 0}
check "overshoot: nine cycles outside the dead band" {[dict get $result sign_cycles_checked] == 9}
check_near "overshoot: locked error" [dict get $result locked_error_ps] -5.0 0.05
check_near "overshoot: pump gain" [dict get $result pump_gain_fc_per_ps] 0.55 0.003

puts "  swapped signs"
set folder [cycles_test::write_run $late [cycles_test::flip $late_charges 3] $counts]
check "late fb with down charge is one wrong sign" {[dict get [cycles_test::measure $folder] wrong_sign_cycles] == 1}

set folder [cycles_test::write_run $early [cycles_test::flip $early_charges 5 8] $counts]
check "early fb with up charge is two wrong signs" {[dict get [cycles_test::measure $folder] wrong_sign_cycles] == 2}

set folder [cycles_test::write_run $late [cycles_test::flip $late_charges 0] $counts]
check "the first pair is not judged" {[dict get [cycles_test::measure $folder] wrong_sign_cycles] == 0}

set folder [cycles_test::write_run $late [cycles_test::flip $late_charges 6] $counts]
check "a swap inside the dead band is not judged" {[dict get [cycles_test::measure $folder] wrong_sign_cycles] == 0}

set folder [cycles_test::write_run $late [cycles_test::flip $late_charges 0 1 2 3 4 5 6 7 8 9 10] $counts]
set result [cycles_test::measure $folder]
check "a pump of the wrong polarity fails every judged cycle" \
    {[dict get $result wrong_sign_cycles] == [dict get $result sign_cycles_checked] && [dict get $result sign_cycles_checked] >= 5}
check "a pump of the wrong polarity has a negative gain" {[dict get $result pump_gain_fc_per_ps] < 0}

set halved {}
foreach charge $late_charges {
    lappend halved [expr {$charge / 2.0}]
}
set folder [cycles_test::write_run $late $halved $counts]
check_near "half the pump's charge reads half the gain" [dict get [cycles_test::measure $folder] pump_gain_fc_per_ps] 0.2 0.002

puts "  unequal wrong cycles in both orders"
set uneven $late_charges
lset uneven 2 -0.3e-15
lset uneven 3 -1.2e-15
set folder [cycles_test::write_run $late $uneven $counts]
set forward [cycles_test::measure $folder]
set uneven $late_charges
lset uneven 2 -1.2e-15
lset uneven 3 -0.3e-15
set folder [cycles_test::write_run $late $uneven $counts]
set backward [cycles_test::measure $folder]
check "a small and a large wrong charge are two wrong signs" {[dict get $forward wrong_sign_cycles] == 2}
check "a large and a small wrong charge are two wrong signs" {[dict get $backward wrong_sign_cycles] == 2}

set folder [cycles_test::write_run [lreverse $early] [lreverse $early_charges] $counts]
set result [cycles_test::measure $folder]
check_near "errors moving away from lock give the same locked error" [dict get $result locked_error_ps] 10.0 0.05
check "errors moving away from lock: no wrong sign" {[dict get $result wrong_sign_cycles] == 0}

puts "  lock from a 150 ps first pair, the gain weaker far from lock"
lassign [cycles_test::read_case lock] lock lock_charges
set folder [cycles_test::write_run $lock $lock_charges [lrepeat 19 32]]
set result [cycles_test::measure $folder]
lassign [loop_cycles::line [lrange $lock 1 end] [lrange $lock_charges 1 end]] slope intercept
check "lock: one line through every cycle crosses over 0.8 ps from lock" {abs(-$intercept / $slope - 10e-12) > 0.8e-12}
check_near "lock: locked error from the cycles near lock" [dict get $result locked_error_ps] 10.0 0.05
check "lock: no wrong sign" {[dict get $result wrong_sign_cycles] == 0}
check "lock: nine cycles outside the dead band" {[dict get $result sign_cycles_checked] == 9}

puts "  wrong counts"
set odd $counts
lset odd 2 31
lset odd 6 33
set folder [cycles_test::write_run $late $late_charges $odd]
check "31 and 33 among 32s are two wrong counts" {[dict get [cycles_test::measure $folder] wrong_counts] == 2}

set odd $counts
lset odd 0 33
set folder [cycles_test::write_run $late $late_charges $odd]
check "33 in the first period is one wrong count" {[dict get [cycles_test::measure $folder] wrong_counts] == 1}

puts "  power"
set folder [cycles_test::write_run $late $late_charges $counts i_vdd 2e-3 i_vdd_end 2e-3 i_vco 8e-3]
check_near "power is vdd times both currents" [dict get [cycles_test::measure $folder] power_mw] 12.0 0.01
set folder [cycles_test::write_run $late $late_charges $counts i_vdd 4e-3 i_vdd_end 8e-3 i_vco 1e-3]
check_near "power is read over the last five cycles" [dict get [cycles_test::measure $folder] power_mw] 10.8 0.01

puts "  inputs that must fail"
check_error "missing folder" {cycles_test::measure /nonexistent/run}

set folder [cycles_test::copy_run $good]
file delete [file join $folder cycles_slow.txt]
check_error "missing slow table" {cycles_test::measure $folder}

set folder [cycles_test::write_run $late $late_charges $counts drop fb]
check_error "missing fb column" {cycles_test::measure $folder}

set folder [cycles_test::write_run $late $late_charges $counts drop q_pump]
check_error "missing pump charge column" {cycles_test::measure $folder}

set folder [cycles_test::write_run $late $late_charges $counts drop zero]
check_error "missing zero node column" {cycles_test::measure $folder}

set folder [cycles_test::copy_run $good]
cycles_test::garble $folder cycles_fast.txt 2000 " 1.0e-8 0.1 abc 0.0"
check_error "non-numeric value" {cycles_test::measure $folder}

set folder [cycles_test::copy_run $good]
cycles_test::garble $folder cycles_slow.txt 300 " 1.0e-8 0.1 0.6 1.2 0.0 0.0"
check_error "short row" {cycles_test::measure $folder}

set folder [cycles_test::copy_run $good]
cycles_test::garble $folder cycles_slow.txt 0 ""
check_error "no header line" {cycles_test::measure $folder}

set folder [cycles_test::copy_run $good]
close [open [file join $folder cycles_fast.txt] w]
check_error "empty fast table" {cycles_test::measure $folder}

set folder [cycles_test::write_run [lrange $late 0 8] [lrange $late_charges 0 8] [lrange $counts 0 7]]
check_error "eight fb periods" {cycles_test::measure $folder}

set folder [cycles_test::write_run $late $late_charges $counts stop_after 1e-9]
check_error "stops before the last cycle's charge settles" {cycles_test::measure $folder}

lassign [cycles_test::read_case tight] tight tight_charges
set folder [cycles_test::write_run $tight $tight_charges $counts]
check_error "errors within 2 ps give no locked error" {cycles_test::measure $folder}
check_error "errors within 2 ps exit non-zero" {exec [info nameofexecutable] $script $folder 2>@1}

set folder [cycles_test::write_run $late [lrepeat 11 0.0] $counts]
check_error "a charge that ignores the error gives no locked error" {cycles_test::measure $folder}

puts "  command line"
set output [exec [info nameofexecutable] $script $good 2>@1]
foreach name {wrong_counts counts_checked wrong_sign_cycles sign_cycles_checked cycles_locked_error_ps
              cycles_pump_gain_fc_per_ps power_mw f_before_release_ghz cycles_phase_error_release_ps
              cycles_vctrl_end_v cycles_release_ns} {
    check "prints $name" {[regexp "(^|\n)$name = -?\[0-9.\]+" $output]}
}
check "prints the locked error" {[regexp {(^|\n)cycles_locked_error_ps = 10\.0[0-9]} $output]}
set channel [open [file join $good cycles_start.txt] r]
set written [read $channel]
close $channel
check "writes the window's start" {[regexp {(^|\n)window_start_s +1\.85e-08\n} $written]}
check "writes the first pair" {[regexp {\npair +0 3\.70*e-11\n} $written]}
check "writes ten cycles after it" {[regexp {\npair +10 } $written] && ![regexp {\npair +11 } $written]}
check_error "exits non-zero on a missing folder" {exec [info nameofexecutable] $script /nonexistent/run 2>@1}
check_error "exits non-zero on a second argument" {exec [info nameofexecutable] $script $good 0.56e-12 2>@1}

puts "  probe on the pump's output"
set top [file join $cycles_test::scratch top.spice]
set copy [file join $cycles_test::scratch probed.spice]
set channel [open $top w]
puts $channel ".subckt coilclk vdd vss\nxpfd vdd vss ref fb up dn pfd\nxpump vdd vss iref up dn hold vref vctrl charge_pump\nxfilter vctrl vss loop_filter\n.ends coilclk"
close $channel
loop_cycles::probed_top $top $copy
set channel [open $copy r]
set text [read $channel]
close $channel
check "the pump drives pump_out" {[regexp {\nxpump vdd vss iref up dn hold vref pump_out charge_pump\n} $text]}
check "a 0 V source joins pump_out to vctrl" {[regexp {\nvpump_out pump_out vctrl 0\n} $text]}
check "the filter stays on vctrl" {[regexp {\nxfilter vctrl vss loop_filter} $text]}
check_error "a missing top level" {loop_cycles::probed_top /nonexistent/top.spice $copy}
set channel [open $top w]
puts $channel ".subckt coilclk vdd vss\nxpump vdd vss iref up dn hold vref vctrl charge_pump\nxpump2 vdd vss iref up dn hold vref vctrl charge_pump\n.ends coilclk"
close $channel
check_error "two pumps" {loop_cycles::probed_top $top $copy}
set channel [open $top w]
puts $channel ".subckt coilclk vdd vss\nxpump vdd vss iref up dn hold vref vtune charge_pump\n.ends coilclk"
close $channel
check_error "a pump that drives another net" {loop_cycles::probed_top $top $copy}
set channel [open $top w]
puts $channel ".subckt coilclk vdd vss\nxfilter vctrl vss loop_filter\n.ends coilclk"
close $channel
check_error "no pump" {loop_cycles::probed_top $top $copy}
set probed [loop_cycles::probed_top [file join $loop_cycles_root circuits coilclk.spice] $copy]
check "the IP's top level takes the probe" {[file size $probed] > 0}

file delete -force $cycles_test::scratch
