# Logic bench procedures

namespace eval logic_bench {
    variable bits {band {band3 band2 band1 band0} tail {tail5 tail4 tail3 tail2 tail1 tail0}
                   amp_code {amp3 amp2 amp1 amp0} rdata {rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0}}
}

# Linear interpolation in a table, held at its ends
proc logic_bench::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || ![llength $xs]} {
        error "table of [llength $xs] points against [llength $ys] values"
    }
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x1 [lindex $xs $k]
        if {$x <= $x1} {
            set x0 [lindex $xs $k-1]
            set y0 [lindex $ys $k-1]
            set y1 [lindex $ys $k]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Model amplitude in V for a band and tail code, linear in code and band
proc logic_bench::amplitude {fit band code {scale 1.0}} {
    set table [dict get $fit amplitude]
    set bands [dict get $table bands]
    set codes [dict get $table codes]
    set values {}
    foreach row [dict get $table table] {
        lappend values [interpolate $codes $row $code]
    }
    return [expr {$scale * [interpolate $bands $values $band]}]
}

# Amplitude target of a code, V
proc logic_bench::target {code} {
    return [expr {0.5 + $code * 0.4 / 15.0}]
}

# Model oscillator frequency in Hz
proc logic_bench::frequency {fit band vctrl amplitude} {
    set model [dict get $fit inv_f2]
    dict with model {}
    if {$vctrl < $vmin} {
        set vctrl $vmin
    }
    if {$vctrl > $vmax} {
        set vctrl $vmax
    }
    set inverse [expr {$p0 + $c0 * ($band & 1) + $c1 * (($band >> 1) & 1) + $c2 * (($band >> 2) & 1)
                       + $c3 * (($band >> 3) & 1) + $vctrl * ($q1 + $vctrl * ($q2 + $vctrl * $q3)) + $h * $amplitude}]
    if {$inverse <= 0} {
        error "the model gives no frequency in band $band at $vctrl V"
    }
    return [expr {1.0 / sqrt($inverse)}]
}

# Lowest tail code whose model amplitude reaches the target, or 64 when none does
proc logic_bench::lowest_tail {fit band amp_code scale} {
    set goal [target $amp_code]
    for {set code 0} {$code < 64} {incr code} {
        if {[amplitude $fit $band $code $scale] >= $goal} {
            return $code
        }
    }
    return 64
}

# Control voltage at which a band reaches a frequency, by bisection over the fitted range
# Returns an empty string when the band can't reach it.
proc logic_bench::vctrl_for {fit band amplitude frequency} {
    set model [dict get $fit inv_f2]
    set low [dict get $model vmin]
    set high [dict get $model vmax]
    set f_low [logic_bench::frequency $fit $band $low $amplitude]
    set f_high [logic_bench::frequency $fit $band $high $amplitude]
    if {($f_low - $frequency) * ($f_high - $frequency) > 0} {
        return ""
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [logic_bench::frequency $fit $band $middle $amplitude]
        if {($f_low - $frequency) * ($f_middle - $frequency) <= 0} {
            set high $middle
        } else {
            set low $middle
            set f_low $f_middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Table file of the XSPICE table2D model
# rows holds one list of values against xs for each of ys. The model returns nothing outside
# its table, so callers extend the table past every input's range.
proc logic_bench::table2d_text {title xs ys rows} {
    if {[llength $rows] != [llength $ys]} {
        error "table of [llength $rows] rows for [llength $ys] y values"
    }
    set text "* $title\n[llength $xs]\n[llength $ys]\n"
    append text [join [lmap x $xs {format %.6g $x}] " "] "\n"
    append text [join [lmap y $ys {format %.6g $y}] " "] "\n"
    foreach row $rows {
        if {[llength $row] != [llength $xs]} {
            error "table row of [llength $row] values for [llength $xs] x values"
        }
        append text [join [lmap value $row {format %.6g $value}] " "] "\n"
    }
    return $text
}

# Amplitude table against tail code (x) and band code (y), one row for every band
# The codes are the fit's own, so the table interpolates as the fit does, and one code and
# band more on each side keep the inputs inside while bits change.
proc logic_bench::amplitude_table {fit} {
    set codes [lsort -real -unique [concat -1 0 [dict get $fit amplitude codes] 63 64]]
    set bands {}
    set rows {}
    for {set band -1} {$band <= 16} {incr band} {
        lappend bands $band
        set row {}
        foreach code $codes {
            lappend row [amplitude $fit [expr {min(15, max(0, $band))}] [expr {min(63, max(0, $code))}]]
        }
        lappend rows $row
    }
    return [table2d_text "tank amplitude in V against tail code and band" $codes $bands $rows]
}

# Pump current table against vctrl (x) and switch level (y), for one direction
# Outside the fitted range the current falls linearly to nothing at the rail it drives
# towards, which stands for the pump's compliance.
proc logic_bench::pump_table {fit direction vdd} {
    set pump [dict get $fit pump]
    set levels [dict get $pump vctrl]
    set currents [dict get $pump $direction]
    if {[llength $levels] != [llength $currents] || [llength $levels] < 2} {
        error "pump table of [llength $levels] levels against [llength $currents] $direction currents"
    }
    foreach value [concat $levels $currents] {
        if {![string is double -strict $value]} {
            error "pump table value '$value' is not a number"
        }
    }
    if {[lsort -real $levels] ne $levels || [llength [lsort -unique -real $levels]] != [llength $levels]} {
        error "pump table levels are not rising"
    }
    if {[lindex $levels 0] <= 0 || [lindex $levels end] >= $vdd} {
        error "pump table levels do not lie between the rails"
    }
    set xs $levels
    set ys $currents
    if {$direction eq "up"} {
        lappend xs $vdd [expr {2 * $vdd}]
        lappend ys 0.0 0.0
        set xs [linsert $xs 0 [expr {-$vdd}]]
        set ys [linsert $ys 0 [lindex $ys 0]]
    } else {
        set xs [linsert $xs 0 [expr {-$vdd}] 0.0]
        set ys [linsert $ys 0 0.0 0.0]
        lappend xs [expr {2 * $vdd}]
        lappend ys [lindex $ys end]
    }
    set off [lrepeat [llength $xs] 0.0]
    return [table2d_text "pump $direction current in A against vctrl and switch level" \
        $xs {-0.5 0 1 1.5} [list $off $off $ys $ys]]
}

# Read a VCD file of one-bit signals into a dict of name -> {time value time value ...}
# Times are in s. Every signal starts with its $dumpvars value at time zero.
proc logic_bench::read_vcd {path} {
    if {![file exists $path]} {
        error "no such record: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set unit ""
    set names {}
    set records {}
    set time ""
    set header 1
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$header} {
            if {[regexp {^\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end$} $line -> count prefix]} {
                set unit [expr {$count * [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $prefix]}]
            } elseif {[regexp {^\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end$} $line -> code name]} {
                dict set names $code $name
                dict set records $name {}
            } elseif {[string match {$var*} $line]} {
                error "$path line $number: only one-bit signals are read, found '$line'"
            } elseif {$line eq {$enddefinitions $end}} {
                set header 0
                if {$unit eq ""} {
                    error "$path: no timescale before the definitions end"
                }
                if {![dict size $names]} {
                    error "$path: no signals defined"
                }
            }
            continue
        }
        if {$line in {{$dumpvars} {$end}}} {
            if {$line eq {$dumpvars}} {
                set time 0.0
            }
            continue
        }
        if {[regexp {^#(\d+)$} $line -> stamp]} {
            set time [expr {$stamp * $unit}]
            continue
        }
        if {[regexp {^([01xzXZ])(\S+)$} $line -> value code] && [dict exists $names $code] && $time ne ""} {
            set name [dict get $names $code]
            dict lappend records $name $time [string tolower $value]
            continue
        }
        error "$path line $number: unreadable '[string range $line 0 40]'"
    }
    if {$header} {
        error "$path: the definitions never end"
    }
    return $records
}

# Value of one signal's record at a time (the last change at or before it)
proc logic_bench::value_at {changes time} {
    set value x
    foreach {at level} $changes {
        if {$at > $time} {
            break
        }
        set value $level
    }
    return $value
}

# Changes of a code made of one-bit records, most significant first, as {time code ...}
# A code with an unknown bit reads as x.
proc logic_bench::code_changes {records names} {
    set times {}
    foreach name $names {
        if {![dict exists $records $name]} {
            error "no record of $name"
        }
        foreach {at level} [dict get $records $name] {
            lappend times $at
        }
    }
    set changes {}
    set last ""
    foreach at [lsort -real -unique $times] {
        set code 0
        foreach name $names {
            set level [value_at [dict get $records $name] $at]
            if {$level ni {0 1}} {
                set code x
                break
            }
            set code [expr {2 * $code + $level}]
        }
        if {$code ne $last} {
            lappend changes $at $code
            set last $code
        }
    }
    return $changes
}

# Times at which a one-bit record rises (or falls)
proc logic_bench::edges {changes {direction rise}} {
    set found {}
    set last ""
    foreach {at level} $changes {
        if {$direction eq "rise" && $last eq "0" && $level eq "1"} {
            lappend found $at
        } elseif {$direction eq "fall" && $last eq "1" && $level eq "0"} {
            lappend found $at
        }
        set last $level
    }
    return $found
}

# Control script of a case
# steps is a list of commands run in order, each stopping the transient or changing a source:
#   until time T | until after D | until cycles N | until locked | until unlocked | until held
#   until released | until calibrating | until calibrated
#   write ADDRESS DATA | read ADDRESS | reference FREQUENCY | mark NAME
# Every stop is bounded by limit (s), and a case that passes it records the step it waited on.
# until cycles counts logic cycles at the reference of the moment. A write toggles the request,
# which the bench turns into one write pulse, and the script then waits four logic cycles so that
# the address and data hold through it. A read sets the address and waits four logic cycles, so a
# mark after it times reg_rdata.
proc logic_bench::control_script {steps limit frequency nominal vdd max_step record} {
    set conditions {
        locked {v(locked) > @HALF@}
        unlocked {v(locked) < @HALF@}
        held {v(hold) > @HALF@}
        released {v(hold) < @HALF@}
        calibrating {v(det_en) > @HALF@}
        calibrated {v(det_en) < @HALF@}
    }
    set half [expr {0.5 * $vdd}]
    set lines [list "let limit = [format %.6e $limit]" "let timed_out = 0" "let now = 0"]
    set request 0
    set started 0
    set index 0
    foreach step $steps {
        incr index
        set arguments [lassign $step command]
        switch -- $command {
            until {
                lassign $arguments kind value
                set stop {}
                switch -- $kind {
                    time {
                        lappend stop "stop when time > [format %.6e $value]"
                    }
                    after {
                        lappend stop "let target = now + [format %.6e $value]" {stop when time > $&target}
                    }
                    cycles {
                        if {![string is integer -strict $value] || $value <= 0} {
                            error "step $index: '$value' is not a positive number of cycles"
                        }
                        lappend stop "let target = now + [format %.6e [expr {2.0 * $value / $frequency}]]" {stop when time > $&target}
                    }
                    default {
                        if {![dict exists $conditions $kind]} {
                            error "step $index: unknown condition '$kind'"
                        }
                        lappend stop "stop when [string map [list @HALF@ $half] [dict get $conditions $kind]]"
                    }
                }
                lappend lines "if timed_out = 0" "  delete all" {  stop when time > $&limit}
                foreach line $stop {
                    lappend lines "  $line"
                }
                if {$started} {
                    lappend lines "  resume"
                } else {
                    lappend lines "  tran 5n [format %.6e [expr {$limit + 1e-6}]] 0 [format %.6e $max_step]"
                    set started 1
                }
                lappend lines "  let now = time\[length(time) - 1\]" \
                    "  if now ge limit" "    let timed_out = $index" "  end" "end"
            }
            write {
                lassign $arguments address data
                if {![string is integer -strict $address] || $address < 0 || $address > 15
                    || ![string is integer -strict $data] || $data < 0 || $data > 255} {
                    error "step $index: write '$arguments' is not an address 0-15 and data 0-255"
                }
                if {!$started} {
                    error "step $index: a write must follow a stop"
                }
                lappend lines "if timed_out = 0"
                for {set bit 3} {$bit >= 0} {incr bit -1} {
                    lappend lines "  alter vaddr$bit dc = [expr {(($address >> $bit) & 1) * $vdd}]"
                }
                for {set bit 7} {$bit >= 0} {incr bit -1} {
                    lappend lines "  alter vdata$bit dc = [expr {(($data >> $bit) & 1) * $vdd}]"
                }
                set request [expr {1 - $request}]
                lappend lines "  alter vrequest dc = [expr {$request * $vdd}]" \
                    "  echo \"write_[format %02d $index] = \$&now\"" \
                    "  delete all" {  stop when time > $&limit} \
                    "  let target = now + [format %.6e [expr {8.0 / $frequency}]]" \
                    {  stop when time > $&target} "  resume" \
                    "  let now = time\[length(time) - 1\]" "end"
            }
            read {
                set address [lindex $arguments 0]
                if {[llength $arguments] != 1 || ![string is integer -strict $address] || $address < 0 || $address > 15} {
                    error "step $index: read '$arguments' is not an address 0-15"
                }
                if {!$started} {
                    error "step $index: a read must follow a stop"
                }
                lappend lines "if timed_out = 0"
                for {set bit 3} {$bit >= 0} {incr bit -1} {
                    lappend lines "  alter vaddr$bit dc = [expr {(($address >> $bit) & 1) * $vdd}]"
                }
                lappend lines "  delete all" {  stop when time > $&limit} \
                    "  let target = now + [format %.6e [expr {8.0 / $frequency}]]" \
                    {  stop when time > $&target} "  resume" \
                    "  let now = time\[length(time) - 1\]" "end"
            }
            reference {
                set frequency [lindex $arguments 0]
                if {![string is double -strict $frequency] || $frequency <= 0} {
                    error "step $index: reference frequency '$frequency' is not positive"
                }
                if {!$started} {
                    error "step $index: a reference change must follow a stop"
                }
                lappend lines "if timed_out = 0" \
                    "  alter vfrequency dc = [format %.9g [expr {($frequency - $nominal) / 1e9}]]" \
                    "  echo \"reference_[format %02d $index] = \$&now\"" "end"
            }
            mark {
                lappend lines "echo \"mark_[lindex $arguments 0] = \$&now\""
            }
            default {
                error "step $index: unknown command '$command'"
            }
        }
    }
    if {!$started} {
        error "the steps never start the transient"
    }
    lappend lines {echo "timed_out_step = $&timed_out"} {echo "stop_time = $&now"}
    return [join [concat $lines $record] "\n"]
}

# Check that the fit holds every key the model uses, each a number where one is expected
proc logic_bench::check_fit {fit} {
    set needed {
        inv_f2 {p0 c0 c1 c2 c3 q1 q2 q3 h vmin vmax}
        pfd {clk_to_out reset_pulse window_early window_late}
        divider {release_delay steady_delay fb_div2_delay logic_clock_delay retime_delay cvaractor}
    }
    dict for {group keys} $needed {
        if {![dict exists $fit $group]} {
            error "the fit gives no $group"
        }
        foreach key $keys {
            if {![dict exists $fit $group $key] || ![string is double -strict [dict get $fit $group $key]]} {
                error "the fit's $group has no number for $key"
            }
        }
    }
    foreach key {vpreset} {
        if {![dict exists $fit $key] || ![string is double -strict [dict get $fit $key]]} {
            error "the fit gives no number for $key"
        }
    }
    foreach group {amplitude pump} keys {{bands codes table} {vctrl up down}} {
        foreach key $keys {
            if {![dict exists $fit $group $key]} {
                error "the fit's $group has no $key"
            }
        }
    }
    foreach {group key} {pfd clk_to_out pfd reset_pulse pfd window_early pfd window_late
                         divider release_delay divider steady_delay divider cvaractor} {
        if {[dict get $fit $group $key] <= 0} {
            error "the fit's $group $key is not positive"
        }
    }
    return 1
}

# Start phase and arming time of the oscillator model
# The model's divided phase starts at phase0 when the analog view of chain_rst crosses half the
# supply, 10 ps into its 20 ps fall, and fb rises as the phase passes 3 pi/2, so the first edge comes
# release_delay after chain_rst falls with the steady delay added after the model. The chain's
# release delay is taken at the nominal frequency. Edges are armed from one horizon before that
# crossing, or from release when it comes sooner, so the crossing a period earlier is skipped.
proc logic_bench::release_parameters {fit nominal horizon} {
    set divider [dict get $fit divider]
    set period [expr {1.0 / $nominal}]
    set lead [expr {[dict get $divider release_delay] - [dict get $divider steady_delay] - 10e-12}]
    if {$lead <= 0} {
        error [format "release delay %.1f ps is shorter than the steady delay %.1f ps" \
            [expr {[dict get $divider release_delay] * 1e12}] [expr {[dict get $divider steady_delay] * 1e12}]]
    }
    if {$horizon >= $period} {
        error [format "the edge horizon of %.2f ns is not shorter than the divided period" [expr {$horizon * 1e9}]]
    }
    set pi [expr {acos(-1)}]
    set phase [expr {1.5 * $pi - 2 * $pi * $lead / $period}]
    set phase [expr {$phase - 2 * $pi * floor($phase / (2 * $pi))}]
    set arm [expr {max(0.0, $lead - $horizon)}]
    return [list $phase $arm]
}

# Substitutions of the deck template that come from the fit
proc logic_bench::model_substitutions {fit vdd nominal max_step} {
    check_fit $fit
    set model [dict get $fit inv_f2]
    set divider [dict get $fit divider]
    set pfd [dict get $fit pfd]
    set horizon [expr {1.2 * $max_step}]
    lassign [release_parameters $fit $nominal $horizon] phase0 arm
    set clk_to_out [dict get $pfd clk_to_out]
    set reset_pulse [dict get $pfd reset_pulse]

    # Count the oneshot's ramps and the inverter after the bridge into the steady delay
    # Ramps of 100 ps let the time step grow back within a few points after each edge.
    set edge_ramp 100e-12
    set bridge_delay [expr {[dict get $divider steady_delay] - 2 * $edge_ramp - 1e-12}]
    if {$bridge_delay < 1e-12} {
        error [format "the steady delay of %.1f ps is shorter than the edge timer's ramps" [expr {[dict get $divider steady_delay] * 1e12}]]
    }

    # Keep the XSPICE delays above the 1 ps of the flops' own edges
    set flop_delay [expr {max(1e-12, $clk_to_out - 1e-12)}]
    set and_delay [expr {max(1e-12, $reset_pulse - 3e-12)}]

    set substitutions {}
    foreach key {p0 c0 c1 c2 c3 q1 q2 q3 h vmin vmax} {
        lappend substitutions @[string toupper $key]@ [format %.9e [dict get $model $key]]
    }
    lappend substitutions \
        @NOMINAL@ [format %.9e $nominal] @PHASE0@ [format %.9f $phase0] @ARM@ [format %.6e $arm] \
        @HORIZON@ [format %.6e $horizon] @MAXSTEP@ [format %.6e $max_step] \
        @FB_BRIDGE_DELAY@ [format %.6e $bridge_delay] @EDGE_RISE@ [format %.6e $edge_ramp] @EDGE_FALL@ [format %.6e $edge_ramp] \
        @FB_DIV2_DELAY@ [format %.6e [dict get $divider fb_div2_delay]] \
        @LOGIC_CLOCK_DELAY@ [format %.6e [dict get $divider logic_clock_delay]] \
        @RETIME_DELAY@ [format %.6e [dict get $divider retime_delay]] \
        @CVARACTOR@ [format %.6e [dict get $divider cvaractor]] \
        @CLK_TO_OUT@ [format %.6e $flop_delay] @RESET_DELAY@ [format %.6e $and_delay] \
        @LATE_DELAY@ [format %.6e [expr {[dict get $pfd window_late] + $clk_to_out + $reset_pulse}]] \
        @EARLY_DELAY@ [format %.6e [expr {[dict get $pfd window_early] + $clk_to_out + $reset_pulse}]] \
        @VPRESET@ [format %.6f [dict get $fit vpreset]] @VDD@ $vdd
    return $substitutions
}

# Counts of the band search's windows, W cycles of clk_logic at the reference
proc logic_bench::window_count {fit band tail scale vctrl reference {window 512}} {
    set amplitude [amplitude $fit $band $tail $scale]
    return [expr {$window * [frequency $fit $band $vctrl $amplitude] / (32.0 * $reference)}]
}

# The logic's band search on model counts
# Mirrors the sequencer: four binary trials from band 8, a higher band being slower, then the
# neighbour of the last trial on the other side, keeping the count nearest the window. Returns
# the trial bands and counts, the band of the four trials alone and the chosen band.
proc logic_bench::emulate_search {fit tail scale vctrl reference {window 512}} {
    set band 8
    set trials {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set count [expr {round([window_count $fit $band $tail $scale $vctrl $reference $window])}]
        lappend trials $band $count
        set resolved [expr {$count > $window ? $band : ($band & ~(1 << $bit))}]
        if {$bit > 0} {
            set band [expr {$resolved | (1 << ($bit - 1))}]
        }
    }
    set last $band
    set last_distance [expr {abs($count - $window)}]
    if {$band != $resolved} {
        set other $resolved
    } elseif {$resolved == 15} {
        set other 14
    } else {
        set other [expr {$resolved + 1}]
    }
    set count [expr {round([window_count $fit $other $tail $scale $vctrl $reference $window])}]
    lappend trials $other $count
    set chosen [expr {abs($count - $window) < $last_distance ? $other : $last}]
    return [dict create trials $trials four_trials $resolved chosen $chosen]
}

# Summary of a case's records: the codes, calibrations, releases and locks
proc logic_bench::summarize {records} {
    variable bits
    foreach name {clk_d ref_d fb_d hold_d cp_en_d det_en_d div_rst_d chain_rst_d locked_d
                  cal_done_d cal_fail_d win_bad_d write_d} {
        if {![dict exists $records $name]} {
            error "the record holds no $name"
        }
    }
    set summary [dict create]
    foreach {code names} $bits {
        dict set summary $code [code_changes $records [lmap name $names {string cat $name _d}]]
    }
    foreach name {clk ref fb} {
        dict set summary ${name}_edges [edges [dict get $records ${name}_d]]
    }

    # Calibrations as det_en pulses, split where band or amp_code changes
    # A calibration that ends with a held write pending is followed by the next on the same edge,
    # which changes the band or the target, while det_en stays high.
    set calibrations {}
    set rises [edges [dict get $records det_en_d] rise]
    set falls [edges [dict get $records det_en_d] fall]
    foreach rise $rises {
        set fall [first_after $falls $rise]
        set limit [expr {$fall eq "" ? 1e30 : $fall}]
        set cuts {}
        foreach code {band amp_code} {
            foreach {time value} [changes_between [dict get $summary $code] [expr {$rise + 1e-12}] $limit] {
                lappend cuts $time
            }
        }
        set bounds [concat $rise [lsort -real -unique $cuts] [list $fall]]
        foreach start [lrange $bounds 0 end-1] end [lrange $bounds 1 end] {
            set calibration [dict create start $start end $end \
                band [value_after [dict get $summary band] $start] amp_code [value_after [dict get $summary amp_code] $start]]
            if {$end ne ""} {
                # Read the results a picosecond after the last edge, which sets them
                dict set calibration tail [value_after [dict get $summary tail] $end]
                if {$end eq $fall} {
                    dict set calibration cal_fail [value_after [dict get $records cal_fail_d] $end]
                    dict set calibration cal_done [value_after [dict get $records cal_done_d] $end]
                } else {
                    dict set calibration cal_fail ""
                    dict set calibration cal_done ""
                }
            }
            lappend calibrations $calibration
        }
    }
    dict set summary calibrations $calibrations

    dict set summary releases [edges [dict get $records hold_d] fall]
    dict set summary holds [edges [dict get $records hold_d] rise]
    dict set summary chain_releases [edges [dict get $records chain_rst_d] fall]
    dict set summary lock_rises [edges [dict get $records locked_d] rise]
    dict set summary lock_falls [edges [dict get $records locked_d] fall]
    dict set summary writes [edges [dict get $records write_d] rise]
    dict set summary div_rst_rises [edges [dict get $records div_rst_d] rise]
    dict set summary records $records
    return $summary
}

# Times of a list that fall within an interval
proc logic_bench::between {times from to} {
    set found {}
    foreach time $times {
        if {$time > $from && $time < $to} {
            lappend found $time
        }
    }
    return $found
}

# Code changes ({time code ...}) that fall within an interval
proc logic_bench::changes_between {changes from to} {
    set found {}
    foreach {time code} $changes {
        if {$time > $from && $time < $to} {
            lappend found $time $code
        }
    }
    return $found
}

# First time of a list after a time, or an empty string
proc logic_bench::first_after {times time} {
    foreach at $times {
        if {$at > $time} {
            return $at
        }
    }
    return ""
}

# Calibrations that start within an interval
proc logic_bench::calibrations_between {summary from to} {
    set found {}
    foreach calibration [dict get $summary calibrations] {
        set start [dict get $calibration start]
        if {$start > $from && $start < $to} {
            lappend found $calibration
        }
    }
    return $found
}

# Phase error of the first fb edge after a chain release, against the nearest reference edge
proc logic_bench::release_error {summary release} {
    set first [first_after [dict get $summary fb_edges] $release]
    if {$first eq ""} {
        error [format "no fb edge after the release at %.3f us" [expr {$release * 1e6}]]
    }
    set nearest ""
    foreach edge [dict get $summary ref_edges] {
        if {$nearest eq "" || abs($edge - $first) < abs($nearest - $first)} {
            set nearest $edge
        }
    }
    if {$nearest eq ""} {
        error "no reference edges"
    }
    return [list [expr {$first - $nearest}] [expr {$first - $release}]]
}

# Analog table rows ({time vctrl ...}) within an interval
proc logic_bench::rows_between {rows from to} {
    set found {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $from && $time <= $to} {
            lappend found $row
        }
    }
    return $found
}

# Read the wrdata table of the analog records: time and vctrl, filter_zero, frequency, amplitude
proc logic_bench::read_analog {path} {
    if {![file exists $path]} {
        error "no such record: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 8} {
            error "$path line $number: expected 8 columns, found [llength $values]"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows [list [lindex $values 0] [lindex $values 1] [lindex $values 3] [lindex $values 5] [lindex $values 7]]
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# One check's outcome
proc logic_bench::verdict {name passed message} {
    return [list $name [expr {$passed ? 1 : 0}] $message]
}

# Changes of a code after a time, or a note that it stayed put
proc logic_bench::value_after {changes time} {
    return [value_at $changes [expr {$time + 1e-12}]]
}

# Bias wait: nothing may change band or tail before that many clk_logic edges after reset
proc logic_bench::wait_checks {summary reset cycles} {
    set first ""
    foreach code {band tail} {
        foreach {time value} [dict get $summary $code] {
            if {$time > $reset} {
                if {$first eq "" || $time < $first} {
                    set first $time
                }
                break
            }
        }
    }
    if {$first eq ""} {
        return [list [list [verdict bias_wait 0 "band and tail never change after reset"]] {}]
    }
    set edges [llength [between [dict get $summary clk_edges] $reset $first]]
    return [list [list [verdict bias_wait [expr {$edges >= $cycles}] \
        [format "band or tail changes %.3f us after reset, after %d of the %d logic cycles" \
            [expr {($first - $reset) * 1e6}] $edges $cycles]]] \
        [dict create wait_cycles $edges]]
}

# Sequence in automatic mode between two times: calibration in the reset band, band search at
# its code, calibration, recount, at most one move and its calibration, release
proc logic_bench::sequence_checks {summary from to reset_band window} {
    set results {}
    set release [first_after [dict get $summary releases] $from]
    if {$release eq "" || $release > $to} {
        return [list [list [verdict sequence_release 0 "no release after the sequence starts"]] {}]
    }
    set calibrations [calibrations_between $summary $from $release]
    set count [llength $calibrations]
    lappend results [verdict sequence_calibrations [expr {$count == 2 || $count == 3}] \
        "$count calibrations before release, 2 or 3 expected"]
    if {$count < 2} {
        return [list $results {}]
    }
    foreach calibration $calibrations {
        if {[dict get $calibration end] eq ""} {
            lappend results [verdict sequence_calibration_end 0 "a calibration never ends"]
            return [list $results {}]
        }
    }
    lassign $calibrations first second third
    set clk [dict get $summary clk_edges]

    # Calibration in the reset band, then the search at its tail code
    lappend results [verdict first_calibration_band [expr {[dict get $first band] == $reset_band}] \
        "first calibration in band [dict get $first band], not in the reset band $reset_band"]
    set search_from [dict get $first end]
    set search_to [dict get $second start]
    set trials [expr {[llength [changes_between [dict get $summary band] $search_from $search_to]] / 2}]
    lappend results [verdict search_trials [expr {$trials >= 3}] \
        "$trials band changes between the first two calibrations, at least 3 expected"]
    set tails [changes_between [dict get $summary tail] $search_from [expr {$search_to - 1e-12}]]
    set held [expr {[value_after [dict get $summary tail] $search_from] == [dict get $first tail]}]
    lappend results [verdict search_tail [expr {$held && ![llength $tails]}] \
        [format "the search runs at tail codes %s, not at the calibrated %s" \
            [concat [value_after [dict get $summary tail] $search_from] [dict values $tails]] [dict get $first tail]]]

    # Recount after the calibration in the chosen band, up to the move's band change or release
    set recount_to $release
    if {$count == 3} {
        set change [changes_between [dict get $summary band] [dict get $second end] [dict get $third start]]
        if {[llength $change]} {
            set recount_to [lindex $change 0]
        }
    }
    set cycles [llength [between $clk [dict get $second end] $recount_to]]
    set moves [changes_between [dict get $summary band] [dict get $second end] [expr {$recount_to - 1e-12}]]
    lappend results [verdict recount [expr {$cycles >= $window && ![llength $moves]}] \
        "[expr {[llength $moves] / 2}] band changes and $cycles logic cycles between the chosen band's calibration and the count's end, a $window-cycle count expected"]
    if {$count == 3} {
        set step [expr {abs([dict get $third band] - [dict get $second band])}]
        lappend results [verdict recount_move [expr {$step == 1}] \
            "the recount moves band [dict get $second band] to [dict get $third band]"]
        set late [changes_between [dict get $summary band] [dict get $third end] $release]
        set cycles [llength [between $clk [dict get $third end] $release]]
        lappend results [verdict single_move [expr {![llength $late] && $cycles < $window}] \
            "after the move's calibration: [expr {[llength $late] / 2}] band changes and $cycles logic cycles before release"]
    }
    return [list $results [dict create calibrations $count]]
}

# End of a sequence: release, lock, status, the band's reach by the model, the tail code and vctrl
# context: reference (Hz), scale, window {low high}, tail_slack (codes)
proc logic_bench::end_checks {summary rows fit from to context} {
    set results {}
    set figures {}
    dict with context {}
    set release [first_after [dict get $summary releases] $from]
    if {$release eq "" || $release > $to} {
        return [list [list [verdict release 0 "no release"]] {}]
    }
    set lock [first_after [dict get $summary lock_rises] $release]
    lappend results [verdict locked [expr {$lock ne "" && $lock < $to}] "locked never rises after the release"]
    set chain [first_after [dict get $summary chain_releases] $release]
    if {$chain ne "" && $chain < $to} {
        if {![catch {release_error $summary $chain} measured]} {
            lassign $measured error delay
            dict set figures release_error_ps [expr {$error * 1e12}]
            dict set figures model_release_delay_ps [expr {$delay * 1e12}]
        }
    }
    if {$lock eq "" || $lock > $to} {
        return [list $results $figures]
    }
    dict set figures lock_after_release_us [expr {($lock - $release) * 1e6}]

    set band [value_after [dict get $summary band] $lock]
    set tail [value_after [dict get $summary tail] $lock]
    set amp_code [value_after [dict get $summary amp_code] $lock]
    if {![string is integer -strict $band] || ![string is integer -strict $tail] || ![string is integer -strict $amp_code]} {
        lappend results [verdict codes_known 0 "band $band, tail $tail or amp_code $amp_code unknown at lock"]
        return [list $results $figures]
    }
    dict set figures band $band
    dict set figures tail $tail
    set records [dict get $summary records]
    set done [value_at [dict get $records cal_done_d] $lock]
    set fail [value_at [dict get $records cal_fail_d] $lock]
    lappend results [verdict status [expr {$done eq "1" && $fail eq "0"}] "cal_done $done and cal_fail $fail at lock"]

    # The final band reaches the reference by the model, at the calibrated amplitude
    set amplitude [amplitude $fit $band $tail $scale]
    set needed [vctrl_for $fit $band $amplitude [expr {32.0 * $reference}]]
    lassign $window low high
    if {$needed eq ""} {
        lappend results [verdict band_reach 0 [format "band %d can't reach %.4f GHz by the model" $band [expr {32e-9 * $reference}]]]
    } else {
        dict set figures model_vctrl_v $needed
        lappend results [verdict band_reach [expr {$needed >= $low && $needed <= $high}] \
            [format "band %d reaches %.4f GHz at %.3f V by the model, outside %.2f-%.2f V" \
                $band [expr {32e-9 * $reference}] $needed $low $high]]
    }

    # The tail is the lowest code that keeps the model amplitude at its target
    # The logic may end one code higher on a reading taken before the detector settled, never lower.
    set lowest [lowest_tail $fit $band $amp_code $scale]
    lappend results [verdict tail_code [expr {$tail >= $lowest && $tail <= $lowest + $tail_slack}] \
        "tail $tail in band $band, the lowest code at the target of code $amp_code is $lowest"]

    # vctrl stays inside the window while locked
    set unlock [first_after [dict get $summary lock_falls] $lock]
    set until [expr {$unlock eq "" || $unlock > $to ? $to : $unlock}]
    set samples [rows_between $rows $lock $until]
    if {![llength $samples]} {
        lappend results [verdict vctrl_window 0 "no vctrl samples while locked"]
    } else {
        set values [lmap row $samples {lindex $row 1}]
        set lowest_v [tcl::mathfunc::min {*}$values]
        set highest_v [tcl::mathfunc::max {*}$values]
        dict set figures vctrl_v [lindex $values end]
        lappend results [verdict vctrl_window [expr {$lowest_v >= $low && $highest_v <= $high}] \
            [format "vctrl %.3f-%.3f V while locked, outside %.2f-%.2f V" $lowest_v $highest_v $low $high]]
    }
    dict set figures lock_time $lock
    dict set figures release_time $release
    return [list $results $figures]
}

# A calibration that can't succeed: the last one before release ends in cal_fail at a given tail,
# and cal_fail stays set
proc logic_bench::failed_calibration_checks {summary from to expected} {
    set release [first_after [dict get $summary releases] $from]
    if {$release eq "" || $release > $to} {
        return [list [list [verdict release 0 "no release"]] {}]
    }
    set calibrations [calibrations_between $summary $from $release]
    if {![llength $calibrations] || [dict get [lindex $calibrations end] end] eq ""} {
        return [list [list [verdict calibration 0 "no finished calibration before release"]] {}]
    }
    set last [lindex $calibrations end]
    set results [list \
        [verdict cal_fail [expr {[dict get $last cal_fail] eq "1"}] "the last calibration ends with cal_fail [dict get $last cal_fail]"] \
        [verdict failed_tail [expr {[dict get $last tail] eq $expected}] "the last calibration leaves tail [dict get $last tail], not $expected"]]
    set records [dict get $summary records]
    set after [value_at [dict get $records cal_fail_d] $to]
    lappend results [verdict cal_fail_held [expr {$after eq "1"}] "cal_fail reads $after at the end of the run"]
    return [list $results [dict create band [dict get $last band] tail [dict get $last tail] calibrations [llength $calibrations]]]
}

# Codes that never move while a calibration sweeps
# A band or target change while det_en is high must start a new calibration, whose first tail
# change is the rise to full scale; any other step means the change came in the middle of a sweep.
proc logic_bench::sweep_checks {summary from to} {
    set results {}
    set records [dict get $summary records]
    set rises [edges [dict get $records det_en_d] rise]
    set falls [edges [dict get $records det_en_d] fall]
    foreach code {amp_code band} {
        set moved {}
        foreach rise $rises {
            if {$rise < $from || $rise > $to} {
                continue
            }
            set fall [first_after $falls $rise]
            set limit [expr {$fall eq "" ? $to : $fall}]
            foreach {time value} [changes_between [dict get $summary $code] [expr {$rise + 1e-12}] $limit] {
                set next [changes_between [dict get $summary tail] [expr {$time + 1e-12}] $limit]
                if {![llength $next] || [lindex $next 1] != 63} {
                    lappend moved [format "%.3f us" [expr {$time * 1e6}]]
                }
            }
        }
        lappend results [verdict ${code}_in_sweep [expr {![llength $moved]}] "$code changes during a calibration's sweep at [join $moved {, }]"]
    }
    return [list $results {}]
}

# A register write that lands during a sequence: it waits for the sweep, and the last calibration
# before the next release runs at the written band or target
proc logic_bench::held_write_checks {summary write code value fit scale slack} {
    set results {}
    set release [first_after [dict get $summary releases] $write]
    if {$release eq ""} {
        return [list [list [verdict held_write_release 0 "no release after the write"]] {}]
    }
    set running [expr {[value_at [dict get [dict get $summary records] hold_d] $write] eq "1"}]
    lappend results [verdict held_write_during_sequence $running \
        [format "the write at %.3f us lands after the release, not during the sequence" [expr {$write * 1e6}]]]
    set calibrations [calibrations_between $summary $write $release]
    set last [lindex $calibrations end]
    if {![llength $calibrations] || [dict get $last end] eq ""} {
        lappend results [verdict held_write_calibration 0 "no calibration between the write and the release"]
        return [list $results {}]
    }
    lappend results [verdict held_write_applied [expr {[dict get $last $code] == $value}] \
        "the last calibration before release runs at $code [dict get $last $code], not the written $value"]
    set lowest [lowest_tail $fit [dict get $last band] [dict get $last amp_code] $scale]
    lappend results [verdict held_write_tail [expr {[dict get $last tail] >= $lowest && [dict get $last tail] <= $lowest + $slack}] \
        "tail [dict get $last tail] after the write, the lowest code at its target is $lowest"]
    return [list $results [dict create tail [dict get $last tail] band [dict get $last band]]]
}

# A register write after lock: the loop is held at once and calibrates at the written band or
# target, after the band wait when the band changes
proc logic_bench::prompt_write_checks {summary write code value fit scale slack response wait} {
    set results {}
    set clk [dict get $summary clk_edges]
    set hold [first_after [dict get $summary holds] $write]
    set held [expr {$hold eq "" ? -1 : [llength [between $clk $write $hold]]}]
    lappend results [verdict prompt_write_hold [expr {$held >= 0 && $held <= $response}] \
        "hold rises $held logic cycles after the write, within $response expected"]
    set start [first_after [lmap calibration [dict get $summary calibrations] {dict get $calibration start}] $write]
    if {$start eq ""} {
        lappend results [verdict prompt_write_calibration 0 "no calibration after the write"]
        return [list $results {}]
    }
    set delay [llength [between $clk $write $start]]
    lappend results [verdict prompt_write_start [expr {$delay <= $response + $wait}] \
        "calibration starts $delay logic cycles after the write, within [expr {$response + $wait}] expected"]
    set calibration [lindex [calibrations_between $summary [expr {$start - 1e-12}] [expr {$start + 1e-12}]] 0]
    lappend results [verdict prompt_write_applied [expr {[dict get $calibration $code] == $value}] \
        "the calibration after the write runs at $code [dict get $calibration $code], not the written $value"]
    if {[dict get $calibration end] ne ""} {
        set lowest [lowest_tail $fit [dict get $calibration band] [dict get $calibration amp_code] $scale]
        set tail [dict get $calibration tail]
        lappend results [verdict prompt_write_tail [expr {$tail >= $lowest && $tail <= $lowest + $slack}] \
            "tail $tail after the write, the lowest code at its target is $lowest"]
    } else {
        lappend results [verdict prompt_write_tail 0 "the calibration after the write never ends"]
    }
    return [list $results [dict create hold_cycles $held start_cycles $delay]]
}

# Loss of lock on a reference step the band can't follow: lock drops, the band search and
# calibration run again without the bias wait, and the loop locks in another band
proc logic_bench::relock_checks {summary step to wait} {
    set results {}
    set band_before [value_at [dict get $summary band] $step]
    set fall [first_after [dict get $summary lock_falls] $step]
    if {$fall eq "" || $fall > $to} {
        return [list [list [verdict lock_lost 0 "locked stays high after the reference step"]] {}]
    }
    lappend results [verdict lock_lost 1 ""]
    set release [first_after [dict get $summary releases] $fall]
    set lock [expr {$release eq "" ? "" : [first_after [dict get $summary lock_rises] $release]}]
    if {$lock eq "" || $lock > $to} {
        lappend results [verdict relocked 0 "the loop never locks again after the reference step"]
        return [list $results {}]
    }
    lappend results [verdict relocked 1 ""]
    set calibrations [calibrations_between $summary $fall $release]
    set trials [expr {[llength [changes_between [dict get $summary band] $fall $release]] / 2}]
    lappend results [verdict research [expr {[llength $calibrations] >= 1 && $trials >= 3}] \
        "[llength $calibrations] calibrations and $trials band changes between the loss of lock and the release"]
    set first ""
    foreach {time value} [dict get $summary band] {
        if {$time > $fall} {
            set first $time
            break
        }
    }
    foreach calibration $calibrations {
        if {$first eq "" || [dict get $calibration start] < $first} {
            set first [dict get $calibration start]
        }
    }
    set cycles [expr {$first eq "" ? -1 : [llength [between [dict get $summary clk_edges] $fall $first]]}]
    lappend results [verdict no_bias_wait [expr {$cycles >= 0 && $cycles < $wait}] \
        "the new search starts $cycles logic cycles after the loss of lock, within $wait expected"]
    set band_after [value_after [dict get $summary band] $lock]
    lappend results [verdict new_band [expr {$band_after != $band_before}] "the loop locks again in its old band $band_before"]
    return [list $results [dict create band_before $band_before band_after $band_after \
        research_start_cycles $cycles relock_after_step_us [expr {($lock - $step) * 1e6}]]]
}

# A phase step the loop can follow: lock drops through win_bad and returns with no new sequence
proc logic_bench::phase_step_checks {summary step to} {
    set results {}
    set fall [first_after [dict get $summary lock_falls] $step]
    if {$fall eq "" || $fall > $to} {
        return [list [list [verdict phase_lock_lost 0 "locked stays high after the phase step"]] {}]
    }
    lappend results [verdict phase_lock_lost 1 ""]
    set records [dict get $summary records]
    set bad [value_at [dict get $records win_bad_d] $fall]
    set rises [between [edges [dict get $records win_bad_d] rise] $step $fall]
    lappend results [verdict phase_win_bad [expr {[llength $rises] > 0 || $bad eq "1"}] "win_bad never rises before the loss of lock"]
    set lock [first_after [dict get $summary lock_rises] $fall]
    if {$lock eq "" || $lock > $to} {
        lappend results [verdict phase_relocked 0 "the loop never locks again after the phase step"]
        return [list $results {}]
    }
    lappend results [verdict phase_relocked 1 ""]
    set moves [expr {[llength [changes_between [dict get $summary band] $step $lock]] / 2}]
    set calibrations [llength [calibrations_between $summary $step $lock]]
    set holds [llength [between [dict get $summary holds] $step $lock]]
    lappend results [verdict phase_no_sequence [expr {!$moves && !$calibrations && !$holds}] \
        "$moves band changes, $calibrations calibrations and $holds holds between the phase step and the new lock"]
    return [list $results [dict create relock_after_phase_step_us [expr {($lock - $step) * 1e6}]]]
}

# Cycle slips of fb against the reference over an interval
# The fb edge nearest the first reference edge is paired with it and each later fb edge with the
# next reference edge, so a slip shows as a phase error that has moved by half a period or more.
# Reference edges within a period of the interval's end are left out, because their fb edge may
# come after the record ends. Returns the slips, the largest movement of the phase error and the
# first phase error, both in s, and the number of reference edges compared.
proc logic_bench::cycle_slips {ref fb from to} {
    set all [between $ref $from $to]
    if {[llength $all] < 3} {
        error [format "fewer than three reference edges between %.3f and %.3f us" [expr {$from * 1e6}] [expr {$to * 1e6}]]
    }
    set period [expr {([lindex $all end] - [lindex $all 0]) / ([llength $all] - 1)}]
    set refs [between $all $from [expr {$to - $period}]]
    set first [lindex $refs 0]
    set start ""
    set index 0
    foreach edge $fb {
        if {$start eq "" || abs($edge - $first) < abs([lindex $fb $start] - $first)} {
            set start $index
        }
        incr index
    }
    if {$start eq "" || abs([lindex $fb $start] - $first) > 0.5 * $period} {
        error [format "no fb edge within half a period of the reference edge at %.3f us" [expr {$first * 1e6}]]
    }
    set offset [expr {[lindex $fb $start] - $first}]
    set largest 0.0
    set index $start
    foreach edge $refs {
        # fb edges that end early have missed at least one cycle
        if {$index >= [llength $fb]} {
            set largest [expr {max($largest, $period)}]
            break
        }
        set largest [expr {max($largest, abs([lindex $fb $index] - $edge - $offset))}]
        incr index
    }
    return [list [expr {int(floor($largest / $period + 0.5))}] $largest $offset [llength $refs]]
}

# A reference stepped beyond the reach of the locked band: a new search starts within wait logic
# cycles of the step, and the loop locks again in a band on the reference's side, where a higher
# band is slower
proc logic_bench::drift_checks {summary step to wait up} {
    set results {}
    set clk [dict get $summary clk_edges]
    set band_before [value_at [dict get $summary band] $step]
    set figures [dict create band_before $band_before]
    set hold [first_after [dict get $summary holds] $step]
    if {$hold eq "" || $hold > $to} {
        lappend results [verdict research_start 0 \
            "no new search in the [llength [between $clk $step $to]] logic cycles after the step"]
        return [list $results $figures]
    }
    set cycles [llength [between $clk $step $hold]]
    dict set figures research_start_cycles $cycles
    lappend results [verdict research_start [expr {$cycles <= $wait}] \
        "the new search starts $cycles logic cycles after the step, within $wait expected"]
    set release [first_after [dict get $summary releases] $hold]
    set lock [expr {$release eq "" ? "" : [first_after [dict get $summary lock_rises] $release]}]
    if {$lock eq "" || $lock > $to} {
        lappend results [verdict relocked 0 "the loop never locks again after the new search"]
        return [list $results $figures]
    }
    lappend results [verdict relocked 1 ""]
    set band_after [value_after [dict get $summary band] $lock]
    dict set figures band_after $band_after
    dict set figures relock_after_step_us [expr {($lock - $step) * 1e6}]
    dict set figures relock_time $lock
    set side [expr {$up ? "lower" : "higher"}]
    if {![string is integer -strict $band_before] || ![string is integer -strict $band_after]} {
        lappend results [verdict new_band 0 "band $band_before before the step or $band_after after the new lock unknown"]
    } else {
        set moved [expr {$up ? $band_after < $band_before : $band_after > $band_before}]
        lappend results [verdict new_band $moved "the loop locks again in band $band_after after band $band_before, a $side band expected"]
    }
    return [list $results $figures]
}

# A new lock that holds: for at least cycles logic cycles locked stays high, no new sequence
# starts and fb slips no cycle against the reference
proc logic_bench::lock_hold_checks {summary from to cycles} {
    set results {}
    set watched [llength [between [dict get $summary clk_edges] $from $to]]
    set figures [dict create watch_cycles $watched]
    lappend results [verdict watch_length [expr {$watched >= $cycles}] \
        "the new lock is watched for $watched logic cycles, $cycles expected"]
    set falls [between [dict get $summary lock_falls] $from $to]
    set message ""
    if {[llength $falls]} {
        set message [format "locked falls %d times after the new lock, first at %.3f us" [llength $falls] [expr {[lindex $falls 0] * 1e6}]]
    }
    lappend results [verdict lock_held [expr {![llength $falls]}] $message]
    set holds [llength [between [dict get $summary holds] $from $to]]
    set moves [expr {[llength [changes_between [dict get $summary band] $from $to]] / 2}]
    set sweeps [llength [between [edges [dict get $summary records det_en_d] rise] $from $to]]
    lappend results [verdict no_new_sequence [expr {!$holds && !$moves && !$sweeps}] \
        "$holds holds, $moves band changes and $sweeps calibrations after the new lock"]
    if {[catch {cycle_slips [dict get $summary ref_edges] [dict get $summary fb_edges] $from $to} slip]} {
        lappend results [verdict no_slip 0 "the slips can't be read: $slip"]
        return [list $results $figures]
    }
    lassign $slip slips largest offset compared
    dict set figures slips $slips
    dict set figures phase_movement_ps [expr {$largest * 1e12}]
    lappend results [verdict no_slip [expr {$slips == 0}] \
        [format "%d cycle slips after the new lock, the phase error moving %.0f ps over %d reference cycles" \
            $slips [expr {$largest * 1e12}] $compared]]
    return [list $results $figures]
}

# A reference outside every band: the search ends in an end band, and the sequence stops with
# the out-of-range bit set in STATUS, the loop never released and nothing moving while it waits
# from starts the sequence, and STATUS is read at stop and again at watched, at least cycles
# logic cycles later. div_rst is low while the sequence counts, and a release is its pulse
# followed by the fall of hold.
proc logic_bench::out_of_range_checks {summary from stop watched band reset_tail cycles} {
    set results {}
    set clk [dict get $summary clk_edges]
    set records [dict get $summary records]
    set rises [edges [dict get $records det_en_d] rise]

    # The search ran, from the calibration that starts it
    set calibrations [llength [calibrations_between $summary [expr {$from - 1e-9}] $stop]]
    set trials [expr {[llength [changes_between [dict get $summary band] $from $stop]] / 2}]
    lappend results [verdict searched [expr {$calibrations >= 1 && $trials >= 3}] \
        "$calibrations calibrations and $trials band changes before the stop"]

    # No release at any time
    set releases [llength [between [dict get $summary releases] $from $watched]]
    set pulses [llength [between [dict get $summary div_rst_rises] $from $watched]]
    set pump [llength [between [edges [dict get $records cp_en_d] rise] $from $watched]]
    lappend results [verdict no_release [expr {!$releases && !$pulses && !$pump}] \
        "$releases falls of hold, $pulses div_rst pulses and $pump rises of cp_en in [llength [between $clk $from $watched]] logic cycles"]

    # Status read through the register port
    set status ""
    foreach time [list $stop $watched] name {status_at_stop status_watched} {
        set status [value_at [dict get $summary rdata] $time]
        if {![string is integer -strict $status]} {
            lappend results [verdict $name 0 [format "STATUS reads %s at %.3f us" $status [expr {$time * 1e6}]]]
        } else {
            lappend results [verdict $name [expr {($status & 0x81) == 0x80}] \
                [format "STATUS reads 0x%02x at %.3f us, out of range (bit 7) without locked (bit 0) expected" $status [expr {$time * 1e6}]]]
        }
    }

    # Nothing moves while it waits, and the codes are parked
    set watch [llength [between $clk $stop $watched]]
    set moves {}
    foreach code {band tail amp_code} {
        set count [expr {[llength [changes_between [dict get $summary $code] $stop $watched]] / 2}]
        if {$count} {
            lappend moves "$count $code changes"
        }
    }
    set sweeps [llength [between $rises $stop $watched]]
    if {$sweeps} {
        lappend moves "$sweeps calibrations"
    }
    lappend results [verdict stopped [expr {$watch >= $cycles && ![llength $moves]}] \
        "[join [concat $moves [list "$watch logic cycles watched of $cycles"]] {, }] after the stop"]
    set final [value_at [dict get $summary band] $watched]
    lappend results [verdict stop_band [expr {$final eq $band}] "the search stops in band $final, not in band $band"]
    set parked {}
    foreach {name signal expected} [list tail {} $reset_tail det_en det_en_d 0 hold hold_d 1 cp_en cp_en_d 0] {
        set value [expr {$signal eq "" ? [value_at [dict get $summary $name] $watched] : [value_at [dict get $records $signal] $watched]}]
        if {$value ne $expected} {
            lappend parked "$name $value, not $expected"
        }
    }
    lappend results [verdict parked [expr {![llength $parked]}] "at the end of the watch: [join $parked {, }]"]

    # Time from the start to the last code change before the stop
    set last $from
    foreach code {band tail} {
        foreach {time value} [changes_between [dict get $summary $code] $from $stop] {
            set last [expr {max($last, $time)}]
        }
    }
    foreach time [concat [between $rises $from $stop] [between [edges [dict get $records det_en_d] fall] $from $stop]] {
        set last [expr {max($last, $time)}]
    }
    return [list $results [dict create stop_cycles [llength [between $clk $from $last]] calibrations $calibrations \
        band $final status $status]]
}

# Phase step of a reference from its edges, against the period before it
proc logic_bench::phase_step_size {edges from to} {
    set before [between $edges [expr {$from - 40e-9}] $from]
    set after [between $edges [expr {$to + 20e-9}] [expr {$to + 60e-9}]]
    if {[llength $before] < 2 || [llength $after] < 2} {
        error "too few reference edges around the phase step"
    }
    set period [expr {([lindex $before end] - [lindex $before 0]) / ([llength $before] - 1)}]
    set later [expr {([lindex $after end] - [lindex $after 0]) / ([llength $after] - 1)}]
    set cycles [expr {([lindex $after 0] - [lindex $before end]) / $period}]
    set shift [expr {([lindex $after 0] - [lindex $before end]) - round($cycles) * $period}]
    return [list $shift $period $later]
}

# Control voltage a band needs for a frequency at its own calibrated tail, or "" when out of reach
proc logic_bench::needed_vctrl {fit band amp_code frequency} {
    set tail [lowest_tail $fit $band $amp_code 1.0]
    return [vctrl_for $fit $band [amplitude $fit $band $tail] $frequency]
}

# Simulated time of a number of logic cycles at a reference
proc logic_bench::cycles_time {cycles reference} {
    return [expr {2.0 * $cycles / $reference}]
}

# Band that the automatic sequence ends in by the model: the search, then one move when the
# recount at the chosen band's calibrated tail, with vctrl at vpreset, is more than half a step off
proc logic_bench::sequence_band {fit search_tail amp_code vpreset reference half {window 512}} {
    set band [dict get [emulate_search $fit $search_tail 1.0 $vpreset $reference $window] chosen]
    set tail [lowest_tail $fit $band $amp_code 1.0]
    set error [expr {round([window_count $fit $band $tail 1.0 $vpreset $reference $window]) - $window}]
    if {$error > $half && $band < 15} {
        incr band
    } elseif {$error < -$half && $band > 0} {
        incr band -1
    }
    return $band
}

# Lowest and highest reference that the bank reaches by the model: band 15 and band 0 over the
# fitted control range, each at its calibrated tail
proc logic_bench::bank_span {fit amp_code} {
    set vmin [dict get $fit inv_f2 vmin]
    set vmax [dict get $fit inv_f2 vmax]
    set fast [amplitude $fit 0 [lowest_tail $fit 0 $amp_code 1.0]]
    set slow [amplitude $fit 15 [lowest_tail $fit 15 $amp_code 1.0]]
    set low ""
    set high ""
    for {set k 0} {$k <= 40} {incr k} {
        set vctrl [expr {$vmin + ($vmax - $vmin) * $k / 40.0}]
        set top [expr {[frequency $fit 0 $vctrl $fast] / 32.0}]
        set bottom [expr {[frequency $fit 15 $vctrl $slow] / 32.0}]
        if {$high eq "" || $top > $high} {
            set high $top
        }
        if {$low eq "" || $bottom < $low} {
            set low $bottom
        }
    }
    return [list $low $high]
}

# Reference at a band edge, on a grid from low to high
# The four binary trials must end one band from the band the fifth trial keeps, and the kept
# band must reach inside the window. With out_of_reach 1 the four-trial band must also be out
# of reach of the window; with 0 it may reach, and the fifth trial must keep the other band by
# at least margin counts, so that the count window's phase can't turn the choice.
# Of those references the one nearest the centre of the range is returned with both bands,
# or an empty list when there is none.
proc logic_bench::edge_reference {fit search_tail amp_code vpreset window low high step {out_of_reach 1} {margin 0}} {
    lassign $window bottom top
    set best {}
    set centre [expr {0.5 * ($low + $high)}]
    for {set reference $low} {$reference <= $high + 1.0} {set reference [expr {$reference + $step}]} {
        set search [emulate_search $fit $search_tail 1.0 $vpreset $reference]
        set four [dict get $search four_trials]
        set kept [dict get $search chosen]
        if {$four == $kept} {
            continue
        }
        set target [expr {32.0 * $reference}]
        set four_v [needed_vctrl $fit $four $amp_code $target]
        set kept_v [needed_vctrl $fit $kept $amp_code $target]
        if {$kept_v eq "" || $kept_v < $bottom || $kept_v > $top} {
            continue
        }
        if {$out_of_reach && $four_v ne "" && $four_v >= $bottom && $four_v <= $top} {
            continue
        }
        if {!$out_of_reach} {
            set four_off [expr {abs([window_count $fit $four $search_tail 1.0 $vpreset $reference] - 512)}]
            set kept_off [expr {abs([window_count $fit $kept $search_tail 1.0 $vpreset $reference] - 512)}]
            if {$four_off - $kept_off < $margin} {
                continue
            }
        }
        if {![llength $best] || abs($reference - $centre) < abs([lindex $best 0] - $centre)} {
            set best [list $reference $four $kept]
        }
    }
    return $best
}

# Reference between two bands at which the count after calibration moves the band
# The search must keep its band by at least search_margin counts over the other candidate, so
# the band is certain, and the kept band, counted at its own calibrated tail with vctrl at
# vpreset, must read beyond half + 1 + margin counts, so the count moves it whatever the phase of
# its window. Of those references the one that leaves the new band furthest off, nearest to
# moving it back, is returned with the kept band, the band it moves to, both distances and 1.
# Without such a reference, the one at which the kept band reads furthest off is returned with 0,
# or an empty list when the search never keeps a band by the margin.
proc logic_bench::recount_reference {fit search_tail amp_code vpreset low high step half margin search_margin {window 512}} {
    set certain {}
    set likely {}
    for {set reference $low} {$reference <= $high + 1.0} {set reference [expr {$reference + $step}]} {
        set search [emulate_search $fit $search_tail 1.0 $vpreset $reference $window]
        set kept [dict get $search chosen]
        set distances {}
        foreach {band count} [lrange [dict get $search trials] end-3 end] {
            dict set distances $band [expr {abs([window_count $fit $band $search_tail 1.0 $vpreset $reference $window] - $window)}]
        }
        set others [lmap {band distance} $distances {expr {$band == $kept ? [continue] : $distance}}]
        if {![dict exists $distances $kept] || ![llength $others]
            || [tcl::mathfunc::min {*}$others] - [dict get $distances $kept] < $search_margin} {
            continue
        }
        set tail [lowest_tail $fit $kept $amp_code 1.0]
        set error [expr {[window_count $fit $kept $tail 1.0 $vpreset $reference $window] - $window}]

        # A higher band is slower, so a fast count moves up
        set moved [expr {$error > 0 ? $kept + 1 : $kept - 1}]
        if {$moved < 0 || $moved > 15} {
            continue
        }
        set tail [lowest_tail $fit $moved $amp_code 1.0]
        set after [expr {abs([window_count $fit $moved $tail 1.0 $vpreset $reference $window] - $window)}]
        set candidate [list $reference $kept $moved [expr {abs($error)}] $after]
        if {abs($error) >= $half + 1 + $margin} {
            if {![llength $certain] || $after > [lindex $certain 4]} {
                set certain $candidate
            }
        } elseif {![llength $likely] || abs($error) > [lindex $likely 3]} {
            set likely $candidate
        }
    }
    if {[llength $certain]} {
        return [concat $certain 1]
    }
    if {[llength $likely]} {
        return [concat $likely 0]
    }
    return {}
}
