# Cycle count and correction sign tests

set loop_cycles_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $loop_cycles_root scripts loop_cycles.tcl]

namespace eval cycles_test {
    variable scratch [file join $::loop_cycles_root build tests loop_cycles]
    variable period 5e-9
    variable release 20.5e-9
    variable ramp 40e-12
    variable high 2.5e-9
    variable vdd 1.2
    variable fast_step 10e-12
    variable slow_step 10e-12
    variable c1 19e-12
    variable c2 0.3e-12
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
# charges: net charge of each pair's cycle
# counts: tank cycles in each fb period
proc cycles_test::write_run {errors charges counts args} {
    variable scratch
    variable period
    variable release
    variable vdd
    variable fast_step
    variable slow_step
    variable c1
    variable c2
    variable folders

    set options [dict merge {stop_after 3e-9 i_vdd 5e-3 i_vco 3e-3 i_vdd_end 6e-3 drop ""} $args]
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

    # Charge steps 200 ps after each pair's later edge
    set steps {}
    for {set k 0} {$k < $pairs} {incr k} {
        set later [expr {max([lindex $fb_edges $k], $release + ($k + 1) * $period)}]
        lappend steps [expr {$later + 0.2e-9}] [lindex $charges $k]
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

    # Slow table
    set channel [open [file join $folder cycles_slow.txt] w]
    puts $channel "time div_rst vctrl zero vdd q_vdd q_vco"
    set rows [expr {int(($stop - $start) / $slow_step)}]
    set i_vdd [dict get $options i_vdd]
    set i_vdd_end [dict get $options i_vdd_end]
    set i_vco [dict get $options i_vco]
    for {set n 0} {$n <= $rows} {incr n} {
        set t [expr {$start + $n * $slow_step}]
        set u [expr {($t - $div_rst_fall) / 50e-12 + 0.5}]
        set div_rst [expr {$vdd * (1.0 - min(max($u, 0.0), 1.0))}]
        set charge 0.0
        foreach {when step} $steps {
            set u [expr {($t - $when) / 100e-12}]
            set charge [expr {$charge + $step * min(max($u, 0.0), 1.0)}]
        }
        set zero [expr {0.6 + $charge / ($c1 + $c2)}]
        set q_vdd [expr {-$i_vdd * ($t - $start) - ($i_vdd_end - $i_vdd) * max($t - $power_from, 0.0)}]
        set q_vco [expr {-$i_vco * ($t - $start)}]
        puts $channel [format " %.9e %.9e %.9e %.9e %.9e %.9e %.9e" $t $div_rst $zero $zero $vdd $q_vdd $q_vco]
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
    variable c1
    variable c2
    return [loop_cycles::measure $folder c1 $c1 c2 $c2]
}

# Expected control voltage over the last five reference cycles
# Each charge step is a 100 ps ramp, so inside the window it counts from its midpoint.
proc cycles_test::vctrl_average {errors charges} {
    variable period
    variable release
    variable c1
    variable c2
    set pairs [llength $errors]
    set to [expr {$release + $pairs * $period}]
    set from [expr {$to - 5 * $period}]
    set total 0.0
    for {set k 0} {$k < $pairs} {incr k} {
        set edge [expr {$release + ($k + 1) * $period}]
        set middle [expr {max($edge + [lindex $errors $k], $edge) + 0.25e-9}]
        set share [expr {min(max(($to - $middle) / ($to - $from), 0.0), 1.0)}]
        set total [expr {$total + [lindex $charges $k] * $share}]
    }
    return [expr {0.6 + $total / ($c1 + $c2)}]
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

set late {37e-12 30e-12 24e-12 19e-12 15e-12 12e-12 9e-12 7e-12 5.5e-12 4e-12 1.5e-12}
set early {-53e-12 -44e-12 -36e-12 -29e-12 -23e-12 -18e-12 -14e-12 -11e-12 -8e-12 -6e-12 -4.5e-12}
set right_late {}
foreach value $late {
    lappend right_late [expr {$value * 1e-4}]
}
set right_early {}
foreach value $early {
    lappend right_early [expr {$value * 1e-4}]
}
set counts [lrepeat 10 32]

puts "  late feedback, correct counts and signs"
set good [cycles_test::write_run $late $right_late $counts]
set result [cycles_test::measure $good]
check "late: no wrong count" {[dict get $result wrong_counts] == 0}
check "late: ten fb periods counted" {[dict get $result counts_checked] == 10}
check "late: no wrong sign" {[dict get $result wrong_sign_cycles] == 0}
check "late: nine cycles outside the dead band" {[dict get $result sign_cycles_checked] == 9}
check_near "late: release error" [dict get $result phase_error_release_ps] 37.0 0.05
check_near "late: tank before release" [dict get $result f_before_release_ghz] 6.3 0.0005
check_near "late: power with the oscillator at vdd" [dict get $result power_mw] [expr {1.2 * (6 + 3)}] 0.01
check_near "late: final control voltage" [dict get $result vctrl_end_v] [cycles_test::vctrl_average $late $right_late] 1e-7

puts "  early feedback, correct signs"
set folder [cycles_test::write_run $early $right_early $counts]
set result [cycles_test::measure $folder]
check "early: no wrong sign" {[dict get $result wrong_sign_cycles] == 0}
check "early: ten cycles outside the dead band" {[dict get $result sign_cycles_checked] == 10}
check_near "early: release error" [dict get $result phase_error_release_ps] -53.0 0.05

puts "  swapped signs, late and early"
set swapped $right_late
lset swapped 3 [expr {-[lindex $swapped 3]}]
set folder [cycles_test::write_run $late $swapped $counts]
set result [cycles_test::measure $folder]
check "late fb with falling charge is one wrong sign" {[dict get $result wrong_sign_cycles] == 1}

set swapped $right_early
lset swapped 5 [expr {-[lindex $swapped 5]}]
lset swapped 8 [expr {-[lindex $swapped 8]}]
set folder [cycles_test::write_run $early $swapped $counts]
set result [cycles_test::measure $folder]
check "early fb with rising charge is two wrong signs" {[dict get $result wrong_sign_cycles] == 2}

set swapped $right_late
lset swapped 0 [expr {-[lindex $swapped 0]}]
set folder [cycles_test::write_run $late $swapped $counts]
set result [cycles_test::measure $folder]
check "the first pair is not judged" {[dict get $result wrong_sign_cycles] == 0}

set swapped $right_late
lset swapped 10 [expr {-[lindex $swapped 10]}]
set folder [cycles_test::write_run $late $swapped $counts]
set result [cycles_test::measure $folder]
check "a swap inside the dead band is not judged" {[dict get $result wrong_sign_cycles] == 0}

set everything {}
foreach value $right_late {
    lappend everything [expr {-$value}]
}
set folder [cycles_test::write_run $late $everything $counts]
set result [cycles_test::measure $folder]
check "a pump of the wrong polarity fails every judged cycle" {[dict get $result wrong_sign_cycles] == 9}

puts "  wrong counts"
set odd $counts
lset odd 2 31
lset odd 6 33
set folder [cycles_test::write_run $late $right_late $odd]
set result [cycles_test::measure $folder]
check "31 and 33 among 32s are two wrong counts" {[dict get $result wrong_counts] == 2}

set odd $counts
lset odd 0 33
set folder [cycles_test::write_run $late $right_late $odd]
set result [cycles_test::measure $folder]
check "33 in the first period is one wrong count" {[dict get $result wrong_counts] == 1}

puts "  power"
set folder [cycles_test::write_run $late $right_late $counts i_vdd 2e-3 i_vdd_end 2e-3 i_vco 8e-3]
set result [cycles_test::measure $folder]
check_near "power is vdd times both currents" [dict get $result power_mw] 12.0 0.01
set folder [cycles_test::write_run $late $right_late $counts i_vdd 4e-3 i_vdd_end 8e-3 i_vco 1e-3]
set result [cycles_test::measure $folder]
check_near "power is read over the last five cycles" [dict get $result power_mw] 10.8 0.01

puts "  inputs that must fail"
check_error "missing folder" {cycles_test::measure /nonexistent/run}

set folder [cycles_test::copy_run $good]
file delete [file join $folder cycles_slow.txt]
check_error "missing slow table" {cycles_test::measure $folder}

set folder [cycles_test::write_run $late $right_late $counts drop fb]
check_error "missing fb column" {cycles_test::measure $folder}

set folder [cycles_test::copy_run $good]
cycles_test::garble $folder cycles_fast.txt 2000 " 1.0e-8 0.1 abc 0.0"
check_error "non-numeric value" {cycles_test::measure $folder}

set folder [cycles_test::copy_run $good]
cycles_test::garble $folder cycles_slow.txt 300 " 1.0e-8 0.1 0.6 0.6 1.2 0.0"
check_error "short row" {cycles_test::measure $folder}

set folder [cycles_test::copy_run $good]
cycles_test::garble $folder cycles_slow.txt 0 ""
check_error "no header line" {cycles_test::measure $folder}

set folder [cycles_test::copy_run $good]
close [open [file join $folder cycles_fast.txt] w]
check_error "empty fast table" {cycles_test::measure $folder}

set folder [cycles_test::write_run [lrange $late 0 8] [lrange $right_late 0 8] [lrange $counts 0 7]]
check_error "eight fb periods" {cycles_test::measure $folder}

set folder [cycles_test::write_run $late $right_late $counts stop_after 1e-9]
check_error "stops before the last cycle's charge settles" {cycles_test::measure $folder}

set flat [lrepeat 11 1e-12]
set folder [cycles_test::write_run $flat [lrepeat 11 0.0] $counts]
set script [file join $loop_cycles_root scripts loop_cycles.tcl]
check_error "no cycle outside the dead band exits non-zero" {exec [info nameofexecutable] $script $folder 2>@1}

puts "  command line"
set output [exec [info nameofexecutable] $script $good 2>@1]
foreach name {wrong_counts counts_checked wrong_sign_cycles sign_cycles_checked power_mw
              f_before_release_ghz cycles_phase_error_release_ps cycles_vctrl_end_v} {
    check "prints $name" {[regexp "(^|\n)$name = -?\[0-9.\]+" $output]}
}
check_error "exits non-zero on a missing folder" {exec [info nameofexecutable] $script /nonexistent/run 2>@1}
check_error "exits non-zero on a garbled capacitance" {exec [info nameofexecutable] $script $good 0.5pF 2>@1}
set output [exec [info nameofexecutable] $script $good 0.56e-12 2>@1]
check "takes the measured capacitance on vctrl" {[regexp {(^|\n)wrong_sign_cycles = 0} $output]}

file delete -force $cycles_test::scratch
