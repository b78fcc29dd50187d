# Model bench fits

source [file join [file dirname [file normalize [info script]]] logic_fit.tcl]

namespace eval model_fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable templates [file join $root benches model]

    # Control-voltage window and the lock range of the oscillator
    variable window_low 0.35
    variable window_high 0.85
    variable window_middle 0.6
    variable lock_low 6.24e9
    variable lock_high 6.56e9
    variable target 6.4e9
    variable reference 200e6
    variable divide 32

    # Default amplitude target code of the logic
    variable amp_code 11

    # Band runs: the tank starts at the low end of the window, then vctrl ramps to the high end
    # The .ic kick brings the tank within 1% of its amplitude in 1.5 ns (tt, band 9).
    variable band_settle 2.0e-9
    variable band_ramp 6.0e-9
    variable band_order 3
    variable band_tolerance 0.0005
    variable least_cycles 20

    # Chain deck's run past 32 tank periods after the releasing edge
    # At ss the first fb edge came after the stop that serves at tt.
    variable chain_overrun 1.5e-9

    # Amplitude a band run may show at the middle of the window, against the target
    variable amplitude_tolerance 0.12

    # Phase errors of the dead-zone run, after one pair for the release
    variable dead_zone_errors {20e-12 10e-12 5e-12 2e-12 0.0 -2e-12 -5e-12 -10e-12 -20e-12}
    variable dead_zone_step 2e-12
    variable dead_zone_max_step 10e-12

    # Filter impedance: DC feed, fitted band, AC levels and the leakage sweep
    variable feed_henry 1e3
    variable fit_low 1e6
    variable fit_high 50e6
    variable filter_levels {0.35 0.6 0.85}
    variable leakage_step 0.05
    variable filter_tolerance 0.03

    # Points a lockable span of a band is sampled at
    variable margin_points 11

    # Control voltages at which the charge gain is also measured, beside the lock point
    # A run at the low end too would take the bench to about 250 CPU s at ff. The high end is the
    # one kept, because there the gain stands furthest above Icp (2.1 times at ff against 1.2 at
    # the low end), and where it is near Icp the margin with Icp already counts.
    variable charge_levels {0.85}
}

proc model_fit::number {value what} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

# Amplitude target of a code, V
proc model_fit::target_amplitude {code} {
    return [expr {0.5 + $code * 0.4 / 15.0}]
}

# Amplitude of a band at a tail code from the table, corrected by the bands measured at one code
# The table holds two bands and interpolates linearly between them, which reads up to about 2%
# high in the middle bands. corrections is a dict of band to the measured over the table's
# amplitude at the reset code, interpolated linearly between the measured bands.
proc model_fit::band_amplitude {amplitude corrections band code} {
    set value [logic_fit::table_amplitude $amplitude $band $code]
    if {[dict size $corrections]} {
        set bands [lsort -integer [dict keys $corrections]]
        set ratios [lmap measured $bands {dict get $corrections $measured}]
        set value [expr {$value * [logic_fit::interpolate $bands $ratios $band]}]
    }
    return $value
}

# Ratio of measured to table amplitude at the reset code in each band of the bit run
proc model_fit::amplitude_corrections {amplitude windows code} {
    set corrections {}
    foreach window $windows {
        if {[dict get $window role] ne "bit" || [dict get $window code] != $code} {
            continue
        }
        set band [dict get $window band]
        set table [logic_fit::table_amplitude $amplitude $band $code]
        dict set corrections $band [expr {[dict get $window amplitude] / $table}]
    }
    if {![dict size $corrections]} {
        error "the bit run holds no window at tail code $code"
    }
    return $corrections
}

# Tail code a calibration ends on: the lowest whose amplitude reaches the target
# scale multiplies the table's amplitude. Returns 63 when even full scale stays below the
# target, as the logic's cal_fail leaves it.
proc model_fit::calibrated_code {amplitude corrections band goal {scale 1.0}} {
    for {set code 0} {$code < 64} {incr code} {
        if {$scale * [band_amplitude $amplitude $corrections $band $code] >= $goal} {
            return $code
        }
    }
    return 63
}

# Control voltage of a band run, held while the tank starts, then ramped
proc model_fit::band_ramp {} {
    variable window_low
    variable window_high
    variable band_settle
    variable band_ramp
    set start $band_settle
    set stop [expr {$band_settle + $band_ramp}]
    return [dict create low $window_low high $window_high start $start stop $stop \
        pwl [format "0 %g %.4e %g %.4e %g" $window_low $start $window_low $stop $window_high]]
}

# Control voltage of a ramp at a time
proc model_fit::ramp_level {ramp time} {
    dict with ramp {}
    if {$time <= $start} {
        return $low
    }
    if {$time >= $stop} {
        return $high
    }
    return [expr {$low + ($high - $low) * ($time - $start) / ($stop - $start)}]
}

# Mean of a piecewise-linear signal between two times
proc model_fit::segment_mean {times values from to} {
    if {$to <= $from} {
        error "an empty span from $from to $to s"
    }
    set count [llength $times]
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error [format "the span %.4g-%.4g s lies outside the record" $from $to]
    }
    set first [lsearch -sorted -real -bisect $times $from]
    set area 0.0
    set t_last $from
    set v_last [value_at $times $values $from $first]
    for {set i [expr {$first + 1}]} {$i < $count && [lindex $times $i] < $to} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        set area [expr {$area + 0.5 * ($v + $v_last) * ($t - $t_last)}]
        set t_last $t
        set v_last $v
    }
    set v_end [value_at $times $values $to [expr {$i - 1}]]
    set area [expr {$area + 0.5 * ($v_end + $v_last) * ($to - $t_last)}]
    return [expr {$area / ($to - $from)}]
}

# Linear interpolation of a signal at a time, from the index of the sample at or before it
proc model_fit::value_at {times values time index} {
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Tank cycles of a band run during the ramp
# path holds time, tank voltage and the current into the vctrl source. Each cycle runs between
# rising zero crossings and gives its control voltage at the middle, its frequency with the
# trapezoidal correction from its own steps, its amplitude and the mean charge the source has
# put on vctrl over it, so the varactor's ripple at twice the tank frequency averages out.
proc model_fit::band_cycles {path ramp} {
    variable least_cycles
    set rows [loop_fit::read_table $path 3]
    set times [loop_fit::column $rows 0]
    set tank [loop_fit::column $rows 1]
    set charges {}
    foreach q [loop_fit::integrate $times [loop_fit::column $rows 2]] {
        lappend charges [expr {-$q}]
    }
    set edges [loop_fit::crossings $times $tank 0.0 rise]
    set start [dict get $ramp start]
    set stop [dict get $ramp stop]
    set pi [expr {acos(-1)}]
    set cycles {}
    set index 0
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        set from [lindex $edges $k]
        set to [lindex $edges $k+1]
        if {$from < $start || $to > $stop} {
            continue
        }

        # Steps, peak and valley inside the cycle
        while {[lindex $times $index] < $from} {
            incr index
        }
        set squares 0.0
        set steps 0
        set high $index
        set low $index
        for {set i $index} {$i < [llength $times] && [lindex $times $i] <= $to} {incr i} {
            if {$i > 0} {
                set squares [expr {$squares + ([lindex $times $i] - [lindex $times $i-1]) ** 2}]
                incr steps
            }
            if {[lindex $tank $i] > [lindex $tank $high]} {
                set high $i
            }
            if {[lindex $tank $i] < [lindex $tank $low]} {
                set low $i
            }
        }
        if {$steps < 4} {
            error [format "only %d time steps in the tank cycle at %.4g s of %s" $steps $from $path]
        }
        set frequency [expr {1.0 / ($to - $from)}]
        set frequency [expr {$frequency * (1 + (2 * $pi * $frequency) ** 2 * ($squares / $steps) / 12.0)}]
        set amplitude [expr {([amplitude_result::refine $times $tank $high]
                              - [amplitude_result::refine $times $tank $low]) / 2.0}]
        lappend cycles [dict create vctrl [ramp_level $ramp [expr {0.5 * ($from + $to)}]] \
            frequency $frequency amplitude $amplitude charge [segment_mean $times $charges $from $to]]
    }
    if {[llength $cycles] < $least_cycles} {
        error "only [llength $cycles] tank cycles during the ramp of $path, $least_cycles needed"
    }
    return $cycles
}

# Fit frequency, charge and amplitude of a band's cycles against the control voltage
# Returns the polynomials and the fit's worst relative frequency error. Checks that the frequency
# rises with vctrl and the varactor's capacitance, less the wiring, stays positive.
proc model_fit::band_fit {cycles wiring low high} {
    variable band_order
    set levels [lmap cycle $cycles {dict get $cycle vctrl}]
    set fit [dict create low $low high $high wiring $wiring]
    foreach name {frequency charge amplitude} {
        set values [lmap cycle $cycles {dict get $cycle $name}]
        dict set fit $name [loop_fit::polyfit $levels $values $band_order]
    }
    set worst 0.0
    foreach cycle $cycles {
        set model [loop_fit::polyval [dict get $fit frequency] [dict get $cycle vctrl]]
        set worst [expr {max($worst, abs($model / [dict get $cycle frequency] - 1))}]
    }
    dict set fit residual $worst
    for {set n 0} {$n <= 50} {incr n} {
        set v [expr {$low + ($high - $low) * $n / 50.0}]
        if {[gain $fit $v] <= 0} {
            error [format "the band's frequency does not rise with vctrl at %.3f V" $v]
        }
        if {[varactor $fit $v] <= 0} {
            error [format "the varactor reads %.4g F at %.3f V" [varactor $fit $v] $v]
        }
    }
    return $fit
}

proc model_fit::frequency {fit v} {
    return [loop_fit::polyval [dict get $fit frequency] $v]
}

proc model_fit::gain {fit v} {
    return [loop_fit::polyval [loop_fit::polyder [dict get $fit frequency]] $v]
}

proc model_fit::amplitude {fit v} {
    return [loop_fit::polyval [dict get $fit amplitude] $v]
}

# Large-signal capacitance of the varactor on vctrl, the wiring taken out
proc model_fit::varactor {fit v} {
    return [expr {[loop_fit::polyval [loop_fit::polyder [dict get $fit charge]] $v] - [dict get $fit wiring]}]
}

# Control voltage at which a band reaches a frequency inside its window, or ""
proc model_fit::crossing {fit frequency} {
    return [loop_fit::curve_crossing [dict get $fit frequency] $frequency [dict get $fit low] [dict get $fit high]]
}

# Band that reaches a frequency nearest the middle of the window
# fits is a dict of band to its fit. Returns the band and its control voltage.
proc model_fit::lock_band {fits frequency middle} {
    set crossings {}
    dict for {band fit} $fits {
        dict set crossings $band [crossing $fit $frequency]
    }
    set band [loop_fit::pick_band $crossings $middle]
    return [list $band [dict get $crossings $band]]
}

# Control voltages at which a band can be left locked
# These are the points of the window at which the band's frequency lies within the lock range.
# The frequency rises with vctrl, so they form one span, sampled at count points with its ends.
proc model_fit::lock_span {fit low_frequency high_frequency count} {
    set low [dict get $fit low]
    set high [dict get $fit high]
    set from [expr {[frequency $fit $low] >= $low_frequency ? $low : [crossing $fit $low_frequency]}]
    set to [expr {[frequency $fit $high] <= $high_frequency ? $high : [crossing $fit $high_frequency]}]
    if {$from eq "" || $to eq "" || $from >= $to} {
        return {}
    }
    set points {}
    for {set n 0} {$n < $count} {incr n} {
        lappend points [expr {$from + ($to - $from) * $n / double($count - 1)}]
    }
    return $points
}

# Pump current at a control voltage, the mean of up and down
proc model_fit::pump_current {pump v} {
    set voltages [dict get $pump vctrl]
    set up [logic_fit::interpolate $voltages [dict get $pump up] $v]
    set down [logic_fit::interpolate $voltages [dict get $pump down] $v]
    return [list [expr {0.5 * ($up + $down)}] $up $down]
}

# Net charge into vctrl over each pair of the dead-zone run
# A pair's cycle runs half a period either side of its ref edge. path holds time and the
# current into the source that holds vctrl, which is the pump's current into vctrl. Each result
# holds the phase error, the charge and the pair's parity, 0 or 1 in turn.
proc model_fit::pair_charges {path pairs period} {
    set rows [loop_fit::read_table $path 2]
    set times [loop_fit::column $rows 0]
    set charges [loop_fit::integrate $times [loop_fit::column $rows 1]]
    set result {}
    foreach pair $pairs {
        set ref [dict get $pair ref]
        set from [expr {$ref - 0.5 * $period}]
        set to [expr {$ref + 0.5 * $period}]
        if {$from < [lindex $times 0] || $to > [lindex $times end]} {
            error [format "the cycle of the ref edge at %.4g s runs past the record of %s" $ref $path]
        }
        set before [value_at $times $charges $from [lsearch -sorted -real -bisect $times $from]]
        set after [value_at $times $charges $to [lsearch -sorted -real -bisect $times $to]]
        lappend result [list [dict get $pair error] [expr {$after - $before}] [expr {[llength $result] % 2}]]
    }
    return $result
}

# Gain, zero and dead zone of charge against phase error
# points lists phase error, net charge and parity. The clk_logic and fb /2 dividers load ref and
# fb differently on alternate cycles, which moves the charge by up to 1.3 fC between them, so a
# term of opposite sign on the two parities is fitted with the line and taken out. The gain is
# the line's slope, and the dead zone the summed width of the intervals between neighbouring
# errors over which the corrected charge rises by less than half that gain.
proc model_fit::dead_zone {points} {
    if {[llength $points] < 5} {
        error "[llength $points] phase errors, at least 5 needed for the dead zone"
    }
    set matrix {}
    set charges {}
    set counts {0 0}
    foreach point $points {
        if {[llength $point] != 3} {
            error "a dead-zone point holds [llength $point] values, not 3"
        }
        lassign $point error charge parity
        number $error "phase error"
        number $charge "charge"
        if {$parity ni {0 1}} {
            error "parity '$parity' is neither 0 nor 1"
        }
        lset counts $parity [expr {[lindex $counts $parity] + 1}]
        lappend matrix [list 1.0 $error [expr {$parity ? -1.0 : 1.0}]]
        lappend charges $charge
    }
    if {[lindex $counts 0] < 2 || [lindex $counts 1] < 2} {
        error "the dead zone needs at least two cycles of each parity"
    }
    lassign [logic_fit::least_squares $matrix $charges] intercept slope alternation
    if {$slope <= 0} {
        error [format "the pump's charge falls as fb comes later (%.4g C/s)" $slope]
    }
    set corrected {}
    foreach point $points {
        lassign $point error charge parity
        lappend corrected [list $error [expr {$charge - ($parity ? -$alternation : $alternation)}]]
    }
    set corrected [lsort -real -index 0 $corrected]
    if {[lindex $corrected 0 0] >= 0 || [lindex $corrected end 0] <= 0} {
        error "the phase errors do not lie on both sides of zero"
    }
    set width 0.0
    for {set k 1} {$k < [llength $corrected]} {incr k} {
        lassign [lindex $corrected $k-1] e0 q0
        lassign [lindex $corrected $k] e1 q1
        if {$e1 - $e0 <= 0} {
            error "two cycles have the same phase error"
        }
        if {($q1 - $q0) / ($e1 - $e0) < 0.5 * $slope} {
            set width [expr {$width + $e1 - $e0}]
        }
    }
    return [dict create gain $slope zero [expr {-$intercept / $slope}] width $width \
        alternation $alternation corrected $corrected]
}

# R, C1 and C2 from the admittance on vctrl
# rows hold frequency and the real and imaginary impedance for a 1 A drive; the feed inductor's
# admittance is taken out. Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in R C1, C1 + C2
# and R C1 C2, so each point gives two equations, weighed by 1/|Y|. Returns the values and the
# worst relative admittance error over the band.
proc model_fit::filter_fit {rows feed low high} {
    set pi [expr {acos(-1)}]
    set matrix {}
    set values {}
    set points {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "a filter row holds [llength $row] values, not 3"
        }
        lassign $row f zr zi
        foreach value $row {
            number $value "filter value"
        }
        if {$f < $low || $f > $high} {
            continue
        }
        set w [expr {2 * $pi * $f}]
        set z2 [expr {$zr ** 2 + $zi ** 2}]
        if {$z2 == 0} {
            error "zero impedance at $f Hz"
        }
        set a [expr {$zr / $z2}]
        set b [expr {-$zi / $z2 + 1.0 / ($w * $feed)}]
        set weight [expr {1.0 / hypot($a, $b)}]
        lappend matrix [list [expr {-$w * $b * $weight}] 0.0 [expr {$w ** 2 * $weight}]]
        lappend values [expr {-$a * $weight}]
        lappend matrix [list [expr {$w * $a * $weight}] [expr {-$w * $weight}] 0.0]
        lappend values [expr {-$b * $weight}]
        lappend points [list $w $a $b]
    }
    if {[llength $points] < 3} {
        error "[llength $points] filter points within [format %.3g $low]-[format %.3g $high] Hz, at least 3 needed"
    }
    lassign [logic_fit::least_squares $matrix $values] tau total product
    if {$tau <= 0 || $total <= 0 || $product <= 0} {
        error [format "the filter fit gives no RC network (R C1 %.4g s, C1 + C2 %.4g F)" $tau $total]
    }
    set c2 [expr {$product / $tau}]
    set c1 [expr {$total - $c2}]
    if {$c1 <= 0} {
        error [format "the filter fit gives C1 %.4g F" $c1]
    }
    set resistance [expr {$tau / $c1}]
    set worst 0.0
    foreach point $points {
        lassign $point w a b
        # Model admittance against the measured one
        set denominator [expr {1 + ($w * $tau) ** 2}]
        set model_a [expr {$w ** 2 * $tau * $c1 / $denominator}]
        set model_b [expr {$w * $c2 + $w * $c1 / $denominator}]
        set error [expr {hypot($a - $model_a, $b - $model_b) / hypot($model_a, $model_b)}]
        set worst [expr {max($worst, $error)}]
    }
    return [dict create r $resistance c1 $c1 c2 $c2 residual $worst]
}

# Leakage with the largest magnitude over a sweep, signed
proc model_fit::largest_leakage {rows} {
    if {![llength $rows]} {
        error "no leakage rows"
    }
    set largest ""
    foreach row $rows {
        lassign $row v current
        number $current "leakage"
        if {$largest eq "" || abs($current) > abs([lindex $largest 1])} {
            set largest [list $v $current]
        }
    }
    return $largest
}

# Filter values at a control voltage, linear between the measured levels
proc model_fit::filter_at {filters v} {
    set levels [lsort -real [dict keys $filters]]
    set result {}
    foreach name {r c1 c2} {
        set values [lmap level $levels {dict get $filters $level $name}]
        dict set result $name [logic_fit::interpolate $levels $values $v]
    }
    return $result
}

# Worst phase margin of a list of results
# results lists dicts with band, vctrl, margin and crossover. Returns the worst, and the worst of
# each band as a dict of band to result.
proc model_fit::worst_margins {results} {
    if {![llength $results]} {
        error "no phase margin to judge"
    }
    set worst ""
    set by_band {}
    foreach result $results {
        foreach key {band vctrl margin crossover} {
            if {![dict exists $result $key]} {
                error "a phase margin result has no $key"
            }
            number [dict get $result $key] $key
        }
        set margin [dict get $result margin]
        if {$worst eq "" || $margin < [dict get $worst margin]} {
            set worst $result
        }
        set band [dict get $result band]
        if {![dict exists $by_band $band] || $margin < [dict get $by_band $band margin]} {
            dict set by_band $band $result
        }
    }
    return [list $worst $by_band]
}

# Charge gain at a control voltage, taken from the measured level nearest it
# gains is a dict of control voltage to charge gain in C/s. On a tie the lower level is taken.
proc model_fit::nearest_gain {gains v} {
    if {![dict size $gains]} {
        error "no charge gain to take"
    }
    number $v "control voltage"
    set nearest ""
    foreach level [lsort -real [dict keys $gains]] {
        number $level "control voltage"
        if {$nearest eq "" || abs($level - $v) < abs($nearest - $v)} {
            set nearest $level
        }
    }
    set gain [number [dict get $gains $nearest] "charge gain"]
    if {$gain <= 0} {
        error "the charge gain at $nearest V is $gain C/s"
    }
    return $gain
}

# Lower of the two margins at each point
# Both lists hold the results at the same points in the same order, one with the pump's DC
# current and one with its charge gain. Each result returned names the gain that set it (gain is
# dc_current or charge_gain, the DC current on a tie) and keeps both margins.
proc model_fit::lower_margins {dc_results charge_results} {
    if {![llength $dc_results] || [llength $dc_results] != [llength $charge_results]} {
        error "[llength $dc_results] margins with the DC current against [llength $charge_results] with the charge gain"
    }
    set lower {}
    foreach dc $dc_results charge $charge_results {
        foreach result [list $dc $charge] {
            foreach key {band vctrl margin crossover} {
                if {![dict exists $result $key]} {
                    error "a phase margin result has no $key"
                }
                number [dict get $result $key] $key
            }
        }
        if {[dict get $dc band] != [dict get $charge band] || [dict get $dc vctrl] != [dict get $charge vctrl]} {
            error "the two margin lists hold different points"
        }
        set both [dict create dc_margin [dict get $dc margin] charge_margin [dict get $charge margin]]
        if {[dict get $charge margin] < [dict get $dc margin]} {
            lappend lower [dict merge $charge $both [dict create gain charge_gain]]
        } else {
            lappend lower [dict merge $dc $both [dict create gain dc_current]]
        }
    }
    return $lower
}

# Read the margins the loop equations give for the points
# Each line holds band, control voltage, phase margin in degrees and crossover in Hz.
proc model_fit::read_margins {path count} {
    set rows [loop_fit::read_table $path 4]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] margins for $count points"
    }
    set results {}
    foreach row $rows {
        lassign $row band vctrl margin crossover
        if {$crossover <= 0} {
            error "$path gives crossover $crossover Hz for band $band"
        }
        lappend results [dict create band [expr {int($band)}] vctrl $vctrl margin $margin crossover $crossover]
    }
    return $results
}
