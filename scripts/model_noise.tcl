# Jitter estimate of the model bench

if {![namespace exists logic_fit]} {
    source [file join [file dirname [file normalize [info script]]] logic_fit.tcl]
}
if {![namespace exists cycle_average]} {
    source [file join [file dirname [file normalize [info script]]] cycle_average.tcl]
}

namespace eval model_noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable templates [file join $root benches noise]

    # Keys of the loop dictionary that the estimate reads
    variable loop_keys {kvco_hz_per_v icp_a r_ohm c1_f c2_f delay_s reference_hz divide band tail vctrl_v
        reset_pulse_s}

    # Impulse sensitivity run
    # 21 kicks step through the cycle, the last on the first one's phase, and a 22nd of twice
    # the charge checks the linearity. The tank recovers its amplitude with a time constant of
    # 0.36-0.45 ns over the corners, and its phase keeps moving while it does, so each kick's
    # step is fitted together with that recovery over the 1.2 ns before the next kick.
    variable kick_count 20
    variable kick_charge 5e-15
    variable kick_width 2e-12
    variable kick_cycles 8
    variable kick_skip 0.15e-9
    variable kick_guard 20e-12
    variable kick_start 4e-9
    variable recovery_low 0.05e-9
    variable recovery_high 3e-9
    variable steps_per_cycle 200

    # Start-up kick
    # A charge of 0.3 pC across the tank starts it near its final amplitude in every band, so it
    # settles within about 2 ns. An initial condition on the tank nodes would force a large coil
    # current, and the operating point with it failed at ff_1v26_m40C.
    variable start_charge 0.3e-12
    variable start_width 20e-12

    # Bias points of the noise runs, a cycle split into this many phases
    variable phase_count 20

    # Noise frequencies: offsets five points a decade, and the white level above them
    variable decade_points 5
    variable offset_low 1e4
    variable offset_high 1e8
    variable white_hz 1e9
    variable edge_high 1e11
    variable pump_high 2e10

    # Edges run
    # The whole chain down to the retime flop's data runs, and the reference's first edge at
    # 0.5 ns clears chain_rst if the operating point left it set. After a reference period the
    # PFD resets once a period, as in lock though at some phase offset, and the edges are read
    # in the last period and a ns before it, so that the last dn edge has its whole path there.
    variable edge_steps_per_cycle 50
    variable edge_first 0.5e-9
    variable edge_periods 2.3
    variable edge_lead 1e-9

    # Edges that set the reference and feedback timing at the PFD, each a block instance, its
    # net or differential pair, the crossing's direction and how the net is driven. A coupled
    # net takes its edge through a capacitor and a slewing net from the devices on it.
    variable reference_path {
        {xrefbuf ref_b fall slewing} {xrefbuf ref rise slewing}
        {xpfd upb fall slewing} {xpfd up rise slewing}
    }
    variable feedback_path {
        {xdiv2 {clkp clkn} fall coupled} {xdiv2 {outp outn} rise slewing}
        {xconv a1 rise coupled} {xconv b1 fall slewing} {xconv a2 fall coupled} {xconv b2 rise slewing}
        {xconv outb fall slewing} {xconv out rise slewing}
        {xdiv4 y fall slewing} {xdiv4 q rise slewing}
        {xretime4 q fall slewing} {xretime4 qb rise slewing}
        {xpfd dnb fall slewing} {xpfd dn rise slewing}
    }
}

proc model_noise::say {message} {
    puts stderr "model_noise: $message"
    flush stderr
}

# Kick times and charges
# Kick k comes k (cycles + 1/count) periods after the first, so the kicks step through the cycle.
# Kick count repeats the first phase, so a period that is a little off leaves no gap at the end
# of the cycle, and one more kick of twice the charge follows.
proc model_noise::kick_schedule {start period count charge cycles} {
    if {![string is double -strict $period] || $period <= 0 || $count < 2 || $charge == 0 || $cycles < 1} {
        error "kick schedule: period $period, count $count, charge $charge, cycles $cycles"
    }
    set kicks {}
    for {set k 0} {$k <= $count + 1} {incr k} {
        set q [expr {$k > $count ? 2.0 * $charge : $charge}]
        lappend kicks [dict create time [expr {$start + $k * ($cycles + 1.0 / $count) * $period}] charge $q]
    }
    return $kicks
}

# PWL text of triangular kicks of a given width
proc model_noise::kick_pwl {kicks width} {
    set points [list 0 0]
    set last 0.0
    foreach kick $kicks {
        set time [dict get $kick time]
        set peak [expr {2.0 * [dict get $kick charge] / $width}]
        if {$time - 0.5 * $width <= $last} {
            error "kicks at [format %.4g $time] s overlap"
        }
        lappend points [format %.6e [expr {$time - 0.5 * $width}]] 0 \
            [format %.6e $time] [format %.6e $peak] [format %.6e [expr {$time + 0.5 * $width}]] 0
        set last [expr {$time + 0.5 * $width}]
    }
    return [join $points]
}

# Alternating zero crossings of a differential tank voltage, indexed in periods
# Rising crossings get whole indices and falling ones halves. Returns a list of index and time.
proc model_noise::indexed_crossings {times values} {
    set rises [loop_fit::crossings $times $values 0.0 rise]
    set falls [loop_fit::crossings $times $values 0.0 fall]
    if {[llength $rises] < 3 || [llength $falls] < 3} {
        error "the tank crosses zero only [llength $rises] times rising and [llength $falls] falling"
    }
    set merged {}
    foreach t $rises { lappend merged [list $t rise] }
    foreach t $falls { lappend merged [list $t fall] }
    set merged [lsort -real -index 0 $merged]
    set index [expr {[lindex $merged 0 1] eq "rise" ? 0.0 : -0.5}]
    set previous ""
    set result {}
    foreach item $merged {
        lassign $item t kind
        if {$kind eq $previous} {
            error [format "two %s crossings in a row at %.4g s" $kind $t]
        }
        lappend result $index $t
        set index [expr {$index + 0.5}]
        set previous $kind
    }
    return $result
}

# Rising crossing times from an indexed list
proc model_noise::rising_times {crossings} {
    set times {}
    foreach {index t} $crossings {
        if {$index == floor($index)} {
            lappend times $t
        }
    }
    return $times
}

# Phase step of each kick, for one recovery time constant
# Around kick k the crossing times are fitted by a line and a curvature term, an offset of the
# rising crossings against the falling ones (the tank is not quite symmetric), the tail of the
# previous kick's recovery, the kick's step and its own recovery, which decays as
# exp(-(t - t_k)/tau). Crossings just after a kick, and within guard before one, are left out.
# A positive step is a phase advance. Returns the kicks and the summed squared residual.
proc model_noise::kick_fit {crossings kicks tau skip guard} {
    set pi [expr {acos(-1)}]
    set rises [rising_times $crossings]
    set result {}
    set total 0.0
    set count [llength $kicks]
    for {set k 0} {$k < $count} {incr k} {
        set time [dict get [lindex $kicks $k] time]
        if {$k > 0} {
            set start [expr {[dict get [lindex $kicks [expr {$k - 1}]] time] + $skip}]
        } elseif {$count > 1} {
            set start [expr {2 * $time - [dict get [lindex $kicks 1] time] + $skip}]
        } else {
            error "the kick fit needs two kicks"
        }
        set stop [expr {$k + 1 < $count ? [dict get [lindex $kicks [expr {$k + 1}]] time] - $guard : "inf"}]

        # Build the rows around the kick
        set matrix {}
        set values {}
        set first ""
        set before 0
        set after 0
        foreach {index t} $crossings {
            if {$t < $start || $t > $stop || ($t > $time - $guard && $t < $time + $skip)} {
                continue
            }
            if {$first eq ""} {
                set first $index
            }
            set n [expr {$index - $first}]
            set decay [expr {exp(-($t - $time) / $tau)}]
            set step [expr {$t > $time ? 1.0 : 0.0}]
            set rising [expr {$index == floor($index) ? 1.0 : 0.0}]
            lappend matrix [list 1.0 $n [expr {$n * $n}] $rising $decay $step [expr {$step * $decay}]]
            lappend values $t
            if {$step > 0} { incr after } else { incr before }
        }
        if {$before < 5 || $after < 5} {
            error [format "kick %d at %.4g s has %d crossings before it and %d after" $k $time $before $after]
        }
        set coefficients [logic_fit::least_squares $matrix $values]
        foreach row $matrix value $values {
            set model 0.0
            foreach term $row coefficient $coefficients {
                set model [expr {$model + $term * $coefficient}]
            }
            set total [expr {$total + ($value - $model) ** 2}]
        }

        # Read the phase of the kick from the rising crossing before it
        set period [lindex $coefficients 1]
        set shift [lindex $coefficients 5]
        set rise [loop_fit::last_before $rises $time]
        set theta [expr {2 * $pi * ($time - $rise) / $period}]
        if {$theta >= 2 * $pi} {
            error [format "kick %d at %.4g s lies more than a period after the last rising crossing" $k $time]
        }
        set phase [expr {-2 * $pi * $shift / $period}]
        set charge [dict get [lindex $kicks $k] charge]
        lappend result [dict create time $time theta $theta step $phase charge $charge \
            gamma [expr {$phase / $charge}] period $period]
    }
    return [list $result $total]
}

# Recovery time constant of least residual, by golden-section search on its logarithm
proc model_noise::recovery_fit {crossings kicks skip guard low high} {
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [lindex [kick_fit $crossings $kicks [expr {exp($c)}] $skip $guard] 1]
    set fd [lindex [kick_fit $crossings $kicks [expr {exp($d)}] $skip $guard] 1]
    for {set i 0} {$i < 14} {incr i} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [lindex [kick_fit $crossings $kicks [expr {exp($c)}] $skip $guard] 1]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [lindex [kick_fit $crossings $kicks [expr {exp($d)}] $skip $guard] 1]
        }
    }
    set tau [expr {exp(($a + $b) / 2)}]
    if {abs(log($tau / $low)) < 0.05 || abs(log($tau / $high)) < 0.05} {
        error [format "the recovery time constant runs to the end of its range (%.3g s)" $tau]
    }
    lassign [kick_fit $crossings $kicks $tau $skip $guard] steps residual
    return [dict create tau $tau steps $steps residual $residual]
}

# Tank voltages at evenly spaced phases of the last whole cycle before a time
# The phase is counted from the rising zero crossing of tankp - tankn.
proc model_noise::phase_points {times tank_p tank_n crossings before count} {
    set pi [expr {acos(-1)}]
    set rises [rising_times $crossings]
    set end [loop_fit::last_before $rises $before]
    set start [loop_fit::last_before $rises $end]
    set period [expr {$end - $start}]
    set points {}
    for {set j 0} {$j < $count} {incr j} {
        set time [expr {$start + $period * $j / double($count)}]
        lappend points [dict create theta [expr {2 * $pi * $j / double($count)}] time $time \
            tank_p [cycle_average::value_at $times $tank_p $time] tank_n [cycle_average::value_at $times $tank_n $time]]
    }
    return $points
}

# Control lines of the core noise runs, one pair of analyses a phase
proc model_noise::core_runs {points decade_points low high carrier} {
    set text ""
    set j 0
    foreach point $points {
        append text [format "alter vhp dc = %.6f\nalter vhn dc = %.6f\n" [dict get $point tank_p] [dict get $point tank_n]]
        append text "noise v(sense) vctl dec $decade_points $low $high 1\n"
        append text "setplot noise1\nwrdata core_offsets_$j.txt all\ndestroy all\n"
        append text "noise v(sense) vctl lin 1 $carrier $carrier 1\n"
        append text "setplot noise1\nwrdata core_carrier_$j.txt all\ndestroy all\necho \"phase $j done\"\n"
        incr j
    }
    return $text
}

# Impulse sensitivity by periodic linear interpolation in a table of theta and gamma
proc model_noise::isf_at {table theta} {
    set pi [expr {acos(-1)}]
    set count [llength $table]
    if {$count < 2} {
        error "the impulse sensitivity table holds $count points"
    }
    set theta [expr {$theta - 2 * $pi * floor($theta / (2 * $pi))}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $table $i] t0 g0
        lassign [lindex $table [expr {($i + 1) % $count}]] t1 g1
        if {$i + 1 == $count} {
            set t1 [expr {$t1 + 2 * $pi}]
        }
        set t [expr {$theta < $t0 ? $theta + 2 * $pi : $theta}]
        if {$t >= $t0 && $t <= $t1} {
            return [expr {$t1 == $t0 ? $g0 : $g0 + ($g1 - $g0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    error "theta $theta is not covered by the table"
}

# Mean and rms of the impulse sensitivity over a cycle, and the linearity of the last kick
# steps lists the kicks of one charge first and the kick of twice the charge last. Their
# phases are sorted and integrated by the trapezoid rule around the cycle. The kicks are timed
# from a period that can be off by 0.05%, which moves the last kicks by up to a step, so a gap
# of three steps is allowed. The double kick's sensitivity is compared with the others' at its
# phase, in percent of the rms, because it can land where the sensitivity crosses zero. More than
# 10% means that a step was misread, and fails.
proc model_noise::isf_summary {steps} {
    set pi [expr {acos(-1)}]
    if {[llength $steps] < 5} {
        error "[llength $steps] kicks are too few for the impulse sensitivity"
    }
    set table {}
    foreach step [lrange $steps 0 end-1] {
        lappend table [list [dict get $step theta] [dict get $step gamma]]
    }
    set table [lsort -real -index 0 $table]
    set widest 0.0
    set sum 0.0
    set squares 0.0
    set count [llength $table]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $table $i] t0 g0
        lassign [lindex $table [expr {($i + 1) % $count}]] t1 g1
        if {$i + 1 == $count} {
            set t1 [expr {$t1 + 2 * $pi}]
        }
        set width [expr {$t1 - $t0}]
        set widest [expr {max($widest, $width)}]
        set sum [expr {$sum + 0.5 * ($g0 + $g1) * $width}]
        set squares [expr {$squares + ($g0 * $g0 + $g0 * $g1 + $g1 * $g1) / 3.0 * $width}]
    }
    if {$widest > 6 * $pi / $count} {
        error [format "the kicks leave a gap of %.2f rad in the cycle" $widest]
    }
    set rms [expr {sqrt($squares / (2 * $pi))}]
    if {$rms == 0} {
        error "the impulse sensitivity is zero"
    }
    set last [lindex $steps end]
    set linearity [expr {100 * ([dict get $last gamma] - [isf_at $table [dict get $last theta]]) / $rms}]
    if {abs($linearity) > 10} {
        error [format "the kick of twice the charge reads %.1f%% of the rms off the others" $linearity]
    }
    return [dict create table $table dc [expr {$sum / (2 * $pi)}] rms $rms linearity_pct $linearity widest_gap $widest]
}

# Spectra written by wrdata with vector names
# A name of the kit's resistor model holds spaces ("1/f noise"), so each word that doesn't start
# a new vector belongs to the name before it. Returns the frequencies and a dict of name to values.
proc model_noise::read_spectra {path} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set data [read $channel]
    close $channel

    set names {}
    foreach word [regexp -all -inline {\S+} $header] {
        if {[regexp {^(onoise_|inoise_|frequency$)} $word] || ![llength $names]} {
            lappend names $word
        } else {
            lset names end "[lindex $names end] $word"
        }
    }
    if {[lindex $names 0] ne "frequency"} {
        error "$path: the first column is '[lindex $names 0]', not frequency"
    }

    # Keep the first of repeated names (wrdata repeats the scale, the model repeats a part)
    set keep {}
    set seen [dict create]
    for {set i 0} {$i < [llength $names]} {incr i} {
        if {![dict exists $seen [lindex $names $i]]} {
            dict set seen [lindex $names $i] 1
            lappend keep $i
        }
    }

    set columns [dict create]
    set line_number 1
    foreach line [split $data "\n"] {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            error "$path line $line_number: [llength $values] values for [llength $names] names"
        }
        foreach i $keep {
            set name [lindex $names $i]
            set value [lindex $values $i]
            if {![string is double -strict $value]} {
                error "$path line $line_number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {![dict exists $columns frequency]} {
        error "$path holds no data rows"
    }
    if {![dict exists $columns onoise_spectrum]} {
        error "$path holds no onoise_spectrum"
    }
    return [dict create frequencies [dict get $columns frequency] columns $columns]
}

# Noise of each device, without its parts
# A device's parts are named after it with a suffix (_flicker, _idid, _thermal and so on), so a
# name that extends another name is a part. The devices must add up to the total.
proc model_noise::device_totals {spectra} {
    set columns [dict get $spectra columns]
    set names {}
    foreach name [dict keys $columns] {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            dict set names $name 1
        }
    }
    set devices [dict create]
    foreach name [dict keys $names] {
        set part 0
        foreach index [lsearch -all [split $name ""] _] {
            if {[dict exists $names [string range $name 0 [expr {$index - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set devices [string range $name 7 end] [dict get $columns $name]
        }
    }
    if {![dict size $devices]} {
        error "no device noise in the spectra"
    }

    # Check the sum
    set total [dict get $columns onoise_spectrum]
    for {set i 0} {$i < [llength $total]} {incr i} {
        set sum 0.0
        dict for {device values} $devices {
            set sum [expr {$sum + [lindex $values $i]}]
        }
        set expected [lindex $total $i]
        if {abs($sum - $expected) > 1e-6 * abs($expected) + 1e-40} {
            error [format "the devices add up to %.6g, not the total %.6g" $sum $expected]
        }
    }
    return $devices
}

# Block of a device from its instance path (n.xip.xvco.xm1.nsg13_lv_nmos gives xvco)
# Elements of the deck itself are the code drivers.
proc model_noise::device_block {device} {
    set parts [lrange [split $device .] 1 end]
    if {[lindex $parts 0] eq "xip"} {
        set parts [lrange $parts 1 end]
    }
    if {[llength $parts] < 2} {
        return drivers
    }
    return [lindex $parts 0]
}

# Sum of device spectra by block
proc model_noise::block_sums {devices} {
    set sums [dict create]
    dict for {device values} $devices {
        set sums [add_spectrum $sums [device_block $device] $values]
    }
    return $sums
}

# Add a spectrum to a dictionary entry, element by element
proc model_noise::add_spectrum {sums key values} {
    if {![dict exists $sums $key]} {
        dict set sums $key $values
        return $sums
    }
    set added {}
    foreach a [dict get $sums $key] b $values {
        lappend added [expr {$a + $b}]
    }
    dict set sums $key $added
    return $sums
}

# Free-running phase noise of the oscillator from cyclostationary device noise
# For each device, with gamma in rad/C at the phases of the bias points and S its noise current
# into the tank at those phases (A^2/Hz, one-sided), the phase noise at an offset df is
#   S_phi(df) = {[mean(gamma sqrt(S(df)))]^2 + mean(gamma^2 S(f0)) - [mean(gamma sqrt(S(f0)))]^2} / (2 pi df)^2
# The first term is the noise near the carrier's own frequency (flicker and white) through the
# effective sensitivity's mean, the rest is the white noise at the harmonics through its other
# Fourier terms, each harmonic taken at the carrier's noise level. Devices are independent, so
# their phase noise adds. Returns the phase noise by block, one value an offset.
proc model_noise::oscillator_phase_noise {gammas offsets offset_devices carrier_devices} {
    set pi [expr {acos(-1)}]
    set count [llength $gammas]
    if {$count < 4 || [llength $offset_devices] != $count || [llength $carrier_devices] != $count} {
        error "oscillator phase noise: $count phases against [llength $offset_devices] and [llength $carrier_devices] noise runs"
    }
    set devices [dict keys [lindex $offset_devices 0]]
    foreach phase_devices [concat $offset_devices $carrier_devices] {
        if {[lsort [dict keys $phase_devices]] ne [lsort $devices]} {
            error "the noise runs name different devices"
        }
    }

    set result [dict create]
    foreach device $devices {
        set block [device_block $device]

        # Harmonics at the carrier's level
        set mean 0.0
        set squares 0.0
        foreach gamma $gammas phase_devices $carrier_devices {
            set level [lindex [dict get $phase_devices $device] 0]
            if {$level < 0} {
                error "$device has negative noise at the carrier"
            }
            set mean [expr {$mean + $gamma * sqrt($level) / $count}]
            set squares [expr {$squares + $gamma * $gamma * $level / $count}]
        }
        set harmonics [expr {max($squares - $mean * $mean, 0.0)}]

        # Baseband through the mean
        set values {}
        for {set i 0} {$i < [llength $offsets]} {incr i} {
            set mean 0.0
            foreach gamma $gammas phase_devices $offset_devices {
                set level [lindex [dict get $phase_devices $device] $i]
                if {$level < 0} {
                    error "$device has negative noise at [lindex $offsets $i] Hz"
                }
                set mean [expr {$mean + $gamma * sqrt($level) / $count}]
            }
            lappend values [expr {($mean * $mean + $harmonics) / (2 * $pi * [lindex $offsets $i]) ** 2}]
        }
        set result [add_spectrum $result $block $values]
    }
    return $result
}

# Phase noise of a stationary noise current into the tank, such as the coil's loss
proc model_noise::stationary_phase_noise {gamma_dc gamma_rms offsets spectrum carrier_level} {
    set pi [expr {acos(-1)}]
    if {[llength $offsets] != [llength $spectrum]} {
        error "stationary phase noise: [llength $offsets] offsets against [llength $spectrum] values"
    }
    set harmonics [expr {max($gamma_rms ** 2 - $gamma_dc ** 2, 0.0)}]
    set values {}
    foreach offset $offsets level $spectrum {
        lappend values [expr {($gamma_dc ** 2 * $level + $harmonics * $carrier_level) / (2 * $pi * $offset) ** 2}]
    }
    return $values
}

# Phase noise in dBc/Hz at an offset, interpolated on log scales
proc model_noise::dbc_at {offsets values offset} {
    if {$offset < [lindex $offsets 0] * (1 - 1e-9) || $offset > [lindex $offsets end] * (1 + 1e-9)} {
        error [format "%.4g Hz lies outside the phase noise table" $offset]
    }
    set logs {}
    foreach value $values {
        if {$value <= 0} {
            error "phase noise must be positive"
        }
        lappend logs [expr {log10($value)}]
    }
    set xs {}
    foreach f $offsets {
        lappend xs [expr {log10($f)}]
    }
    return [expr {10 * ([logic_fit::interpolate $xs $logs [expr {log10($offset)}]] - log10(2.0))}]
}

# Pump current noise into vctrl over a reference period
# The switches carry both currents for the reset pulse, a duty d of the period, so the on-state
# noise is multiplied by a pulse train whose Fourier terms are d sinc(n d) at n f_ref. The slow
# noise passes through the mean d, and each harmonic folds the noise around n f_ref down:
#   S(f) = d^2 S_on(f) + sum over n >= 1 of 2 d^2 sinc^2(n d) S_on(n f_ref) + S_idle(f)
# The sum runs to the top of the on-state spectrum, above which the pump's noise has rolled off.
proc model_noise::pump_spectrum {duty reference_hz frequencies on_spectrum idle_spectrum offsets} {
    set pi [expr {acos(-1)}]
    if {$duty <= 0 || $duty >= 1} {
        error "pump duty $duty is not within 0-1"
    }
    if {[llength $on_spectrum] != [llength $frequencies] || [llength $idle_spectrum] != [llength $frequencies]} {
        error "pump spectra differ in length from their frequencies"
    }
    set harmonics [expr {int(floor([lindex $frequencies end] * (1 + 1e-9) / $reference_hz))}]
    if {$harmonics < 1} {
        error "the pump spectrum stops below the reference frequency"
    }
    set folded 0.0
    for {set n 1} {$n <= $harmonics} {incr n} {
        set x [expr {$pi * $n * $duty}]
        set folded [expr {$folded + 2 * $duty ** 2 * (sin($x) / $x) ** 2 \
            * [spectrum_at $frequencies $on_spectrum [expr {min($n * $reference_hz, [lindex $frequencies end])}]]}]
    }
    set values {}
    foreach offset $offsets {
        lappend values [expr {$duty ** 2 * [spectrum_at $frequencies $on_spectrum $offset] + $folded \
            + [spectrum_at $frequencies $idle_spectrum $offset]}]
    }
    return $values
}

# Ports and element lines of a subcircuit in a netlist file
proc model_noise::subckt {path cell} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set ports ""
    set lines {}
    set inside 0
    foreach line [loop_fit::spice_lines $text] {
        set words [regexp -all -inline {\S+} [regsub {[;$].*} $line ""]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {$inside && $first eq ".ends"} {
            return [dict create ports $ports lines $lines]
        }
        if {$inside} {
            if {[string index $first 0] eq "."} {
                error "$path: $cell holds a '[lindex $words 0]' line"
            }
            lappend lines $words
        }
    }
    error "$path holds no complete subcircuit $cell"
}

# Nodes of an element line with their roles: channel, gate, bulk or passive
proc model_noise::element_nodes {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind in {c r l}} {
        return [list [list [lindex $words 1] passive] [list [lindex $words 2] passive]]
    }
    if {$kind ne "x"} {
        error "element '[lindex $words 0]' is neither a subcircuit nor a passive"
    }
    set end [llength $words]
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] >= 0} {
            set end $i
            break
        }
    }
    set model [lindex $words [expr {$end - 1}]]
    set nodes [lrange $words 1 [expr {$end - 2}]]
    if {[regexp {_(nmos|pmos)$} $model]} {
        if {[llength $nodes] != 4} {
            error "MOS '[lindex $words 0]' has [llength $nodes] nodes"
        }
        return [list [list [lindex $nodes 0] channel] [list [lindex $nodes 1] gate] \
            [list [lindex $nodes 2] channel] [list [lindex $nodes 3] bulk]]
    }
    set result {}
    foreach node $nodes {
        lappend result [list $node passive]
    }
    return $result
}

# Nets of a block to hold: every port but the supplies, and every net on a gate or a passive
proc model_noise::held_nets {block supplies} {
    set held {}
    foreach port [dict get $block ports] {
        if {$port ni $supplies && $port ni $held} {
            lappend held $port
        }
    }
    set internal {}
    foreach words [dict get $block lines] {
        foreach item [element_nodes $words] {
            lassign $item node role
            if {$role ne "channel" && $node ni $supplies && $node ni $held && $node ni $internal} {
                lappend internal $node
            }
        }
    }
    return [concat $held [lsort $internal]]
}

# Cell and nets of an instance in the top level
proc model_noise::top_instance {path cell instance} {
    set top [subckt $path $cell]
    foreach words [dict get $top lines] {
        if {[lindex $words 0] eq $instance} {
            return [dict create cell [lindex $words end] nets [lrange $words 1 end-1]]
        }
    }
    error "$path has no instance $instance in $cell"
}

# Vector name of a block's net in the edges run
# A net that the part brings out is a node of the deck itself.
proc model_noise::net_vector {instance ports nets net part_ports} {
    set index [lsearch -exact $ports $net]
    if {$index < 0} {
        return "v(xip.$instance.$net)"
    }
    set top [lindex $nets $index]
    return [expr {$top in $part_ports ? "v($top)" : "v(xip.$top)"}]
}

# Table written by wrdata with one time column and named vectors
proc model_noise::read_record {path} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set names [regexp -all -inline {\S+} [gets $channel]]
    set data [read $channel]
    close $channel
    if {[lindex $names 0] ne "time"} {
        error "$path: the first column is '[lindex $names 0]', not time"
    }
    set columns [lrepeat [llength $names] {}]
    set line_number 1
    foreach line [split $data "\n"] {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            error "$path line $line_number: [llength $values] values for [llength $names] names"
        }
        set i 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path line $line_number: '$value' is not a number"
            }
            lset columns $i end+1 $value
            incr i
        }
    }
    if {![llength [lindex $columns 0]]} {
        error "$path holds no data rows"
    }
    set record [dict create]
    foreach name $names column $columns {
        dict set record $name $column
    }
    return $record
}

# Crossings of a waveform after a time, each with its slew rate
proc model_noise::slew_crossings {times values threshold direction after} {
    set found {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        if {$t0 < $after} {
            continue
        }
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set up [expr {$v0 < $threshold && $v1 >= $threshold}]
        set down [expr {$v0 > $threshold && $v1 <= $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [list [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}] \
                [expr {abs($v1 - $v0) / ($t1 - $t0)}]]
        }
    }
    return $found
}

# Waveform of a net or a differential pair
proc model_noise::path_waveform {record vectors net} {
    if {[llength $net] == 1} {
        return [dict get $record [dict get $vectors $net]]
    }
    set difference {}
    foreach p [dict get $record [dict get $vectors [lindex $net 0]]] n [dict get $record [dict get $vectors [lindex $net 1]]] {
        lappend difference [expr {$p - $n}]
    }
    return $difference
}

# Crossing of every net on a path, walked back from the last
# blocks maps each instance to its ports, nets, held nets and vector names. Each crossing is the
# last one before the crossing of the next net, or the nearest one where the next net is coupled
# and can cross first. It must lie within half the net's own period of the next crossing, so a
# wrong edge direction shows up as an error, and a net that swings less than least_swing volts
# has no edge. Each event keeps the held nets' voltages.
proc model_noise::path_events {record blocks path start {least_swing 0.1}} {
    set times [dict get $record time]
    set events {}
    set next ""
    set next_mode ""
    set next_label ""
    foreach element [lreverse $path] {
        lassign $element instance net direction mode
        if {$direction ni {rise fall} || $mode ni {slewing coupled}} {
            error "path element '$element' has no direction or mode"
        }
        set vectors [dict get $blocks $instance vectors]
        set values [path_waveform $record $vectors $net]

        # Take the swing and threshold over the window
        set window {}
        foreach t $times v $values {
            if {$t >= $start} {
                lappend window $v
            }
        }
        set high [tcl::mathfunc::max {*}$window]
        set low [tcl::mathfunc::min {*}$window]
        set threshold [expr {[llength $net] == 2 ? 0.0 : ($high + $low) / 2.0}]
        set label "$instance [join $net /]"
        if {$high - $low < $least_swing} {
            error [format "%s swings only %.3f V after %.4g s" $label [expr {$high - $low}] $start]
        }
        set found [slew_crossings $times $values $threshold $direction $start]
        if {![llength $found]} {
            error "$label never crosses [format %.3f $threshold] V ($direction) after [format %.4g $start] s"
        }

        # Pick the crossing that drives the next one
        if {$next eq ""} {
            set index [expr {[llength $found] - 1}]
        } else {
            set index -1
            for {set i 0} {$i < [llength $found]} {incr i} {
                set t [lindex $found $i 0]
                if {$next_mode eq "coupled"} {
                    if {$index < 0 || abs($t - $next) < abs([lindex $found $index 0] - $next)} {
                        set index $i
                    }
                } elseif {$t <= $next} {
                    set index $i
                }
            }
            if {$index < 0} {
                error "$label doesn't cross ($direction) before $next_label"
            }
            set half [expr {$index > 0 ? ([lindex $found $index 0] - [lindex $found [expr {$index - 1}] 0]) / 2.0 : 1e-9}]
            if {abs($next - [lindex $found $index 0]) >= $half} {
                error [format "%s leads %s by %.1f ps, more than half its period" \
                    $label $next_label [expr {($next - [lindex $found $index 0]) * 1e12}]]
            }
        }
        lassign [lindex $found $index] time slew

        set voltages [dict create]
        foreach held [dict get $blocks $instance held] {
            dict set voltages $held [cycle_average::value_at $times [dict get $record [dict get $vectors $held]] $time]
        }
        lappend events [dict create instance $instance net $net direction $direction mode $mode \
            time $time slew $slew swing [expr {$high - $low}] voltages $voltages]
        set next $time
        set next_mode $mode
        set next_label $label
    }
    return [lreverse $events]
}

# Node name of a block's net in the edge noise deck
proc model_noise::probe_node {instance net supplies} {
    if {$net eq "vss"} {
        return 0
    }
    if {$net in $supplies} {
        return $net
    }
    return "${instance}_$net"
}

# Probe copies of the path blocks, their instances and hold sources
proc model_noise::probe_text {blocks supplies} {
    set text ""
    set cells {}
    dict for {instance block} $blocks {
        set cell [dict get $block cell]
        set ports [dict get $block ports]
        set internal {}
        foreach net [dict get $block held] {
            if {$net ni $ports} {
                lappend internal $net
            }
        }
        if {$cell ni $cells} {
            append text ".subckt ${cell}_probe [join [concat $ports $internal]]\n"
            foreach words [dict get $block lines] {
                append text "[join $words]\n"
            }
            append text ".ends ${cell}_probe\n\n"
            lappend cells $cell
        }
        set nodes {}
        foreach port [concat $ports $internal] {
            if {$port in $ports && $port in $supplies} {
                lappend nodes [probe_node $instance [lindex [dict get $block nets] [lsearch -exact $ports $port]] $supplies]
            } else {
                lappend nodes [probe_node $instance $port $supplies]
            }
        }
        append text "x$instance [join $nodes] ${cell}_probe\n"
        foreach net [dict get $block held] {
            set node [probe_node $instance $net $supplies]
            append text "vh_$node ${node}_h 0 0\nrh_$node ${node}_h $node 1e-3\n"
        }
        append text "\n"
    }
    return $text
}

# Control lines of the edge noise runs and the current sensors of the slewing nets
# A slewing net's current is read at its crossing voltage and again with the net raised by
# step volts (a pair split evenly), which gives its small-signal conductance.
proc model_noise::edge_runs {events supplies decade_points low high {step 1e-3}} {
    set sensors ""
    set runs ""
    set k 0
    foreach event $events {
        set instance [dict get $event instance]
        set net [dict get $event net]
        set nodes {}
        foreach part $net {
            lappend nodes [probe_node $instance $part $supplies]
        }
        set voltages [dict get $event voltages]
        dict for {held voltage} $voltages {
            append runs [format "alter vh_%s dc = %.6f\n" [probe_node $instance $held $supplies] $voltage]
        }
        if {[dict get $event mode] eq "coupled"} {
            foreach node $nodes {
                append runs "alter rh_$node = 1e12\n"
            }
            set output [expr {[llength $nodes] == 1 ? "v([lindex $nodes 0])" : "v([join $nodes ,])"}]
        } else {
            if {[llength $nodes] == 1} {
                append sensors "hedge$k sedge$k 0 vh_[lindex $nodes 0] 1\n"
                set current "i(vh_[lindex $nodes 0])"
                set shifts [list [lindex $net 0] $step]
            } else {
                append sensors "hedge$k sedge$k medge$k vh_[lindex $nodes 0] 0.5\n"
                append sensors "hedge${k}n medge$k 0 vh_[lindex $nodes 1] -0.5\n"
                set current "0.5 * (i(vh_[lindex $nodes 0]) - i(vh_[lindex $nodes 1]))"
                set shifts [list [lindex $net 0] [expr {$step / 2.0}] [lindex $net 1] [expr {-$step / 2.0}]]
            }
            append runs "op\nlet edge_current = $current\necho \"edge_current_$k = \$&edge_current\"\ndestroy all\n"
            foreach {part shift} $shifts {
                append runs [format "alter vh_%s dc = %.6f\n" [probe_node $instance $part $supplies] \
                    [expr {[dict get $voltages $part] + $shift}]]
            }
            append runs "op\nlet edge_current = $current\necho \"edge_shifted_$k = \$&edge_current\"\ndestroy all\n"
            foreach {part shift} $shifts {
                append runs [format "alter vh_%s dc = %.6f\n" [probe_node $instance $part $supplies] \
                    [dict get $voltages $part]]
            }
            set output "v(sedge$k)"
        }
        append runs "noise $output vnin dec $decade_points $low $high 1\nsetplot noise1\n"
        append runs "wrdata edge_$k.txt onoise_spectrum\ndestroy all\n"
        if {[dict get $event mode] eq "coupled"} {
            foreach node $nodes {
                append runs "alter rh_$node = 1e-3\n"
            }
        }
        incr k
    }
    return [list $sensors $runs]
}

# Integral of a spectrum taken as a power law between its points
proc model_noise::integrate_spectrum {frequencies values} {
    set total 0.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        set s0 [lindex $values [expr {$i - 1}]]
        set s1 [lindex $values $i]
        if {$f1 <= $f0 || $s0 < 0 || $s1 < 0} {
            error "integrate: frequencies must rise and values must not be negative"
        }
        if {$s0 == 0 || $s1 == 0} {
            set total [expr {$total + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
            continue
        }
        set slope [expr {log($s1 / $s0) / log($f1 / $f0)}]
        if {abs($slope + 1) < 1e-9} {
            set total [expr {$total + $s0 * $f0 * log($f1 / $f0)}]
        } else {
            set total [expr {$total + $s0 * $f0 / ($slope + 1) * (($f1 / $f0) ** ($slope + 1) - 1)}]
        }
    }
    return $total
}

# Value of a spectrum at a frequency, interpolated on log scales
proc model_noise::spectrum_at {frequencies values frequency} {
    if {$frequency < [lindex $frequencies 0] * (1 - 1e-9) || $frequency > [lindex $frequencies end] * (1 + 1e-9)} {
        error [format "%.4g Hz lies outside the spectrum" $frequency]
    }
    set xs {}
    set ys {}
    foreach f $frequencies v $values {
        if {$v <= 0} {
            error "a spectrum value is not positive"
        }
        lappend xs [expr {log($f)}]
        lappend ys [expr {log($v)}]
    }
    return [expr {exp([logic_fit::interpolate $xs $ys [expr {log($frequency)}]])}]
}

# Timing noise of one edge, sampled once a reference period
# A slewing net is held at its crossing, where its noise current S_i, the current I that slews
# it and its conductance g are read. Its capacitance is C = I / slew, and the edge takes
# t = swing / (2 slew) to reach its threshold. Over t the node integrates the noise current
# while g pulls it back with the time constant C / g, so white noise leaves a timing error of
#   sigma^2 = S_w t / (2 I^2) (1 - exp(-x)) / x,   x = 2 g t / C
# and slow noise one of (t / I)^2 S_i(f) [(1 - exp(-x/2)) / (x/2)]^2. A g below zero (a
# regenerating latch) makes the error grow instead. A coupled net is left free and its noise
# voltage, integrated over frequency, is read over the slew. Sampled at f_ref, the white part
# spreads evenly to f_ref / 2, so S_t(f) = 2 sigma^2 / f_ref plus the slow part.
# Returns the per-edge rms of the white part, S_t at the offsets and the capacitance.
proc model_noise::edge_timing {event frequencies spectrum current conductance offsets reference_hz white_hz} {
    set label "[dict get $event instance] [join [dict get $event net] /]"
    set slew [dict get $event slew]
    set swing [dict get $event swing]
    if {$slew <= 0 || $swing <= 0} {
        error "edge of $label has no slew"
    }
    set sequence {}
    if {[dict get $event mode] eq "coupled"} {
        set variance [expr {[integrate_spectrum $frequencies $spectrum] / $slew ** 2}]
        foreach offset $offsets {
            lappend sequence [expr {2 * $variance / $reference_hz}]
        }
        return [dict create sigma [expr {sqrt($variance)}] sequence $sequence capacitance "" time_constant ""]
    }

    set current [expr {abs($current)}]
    if {$current == 0} {
        error "edge of $label draws no current at its crossing"
    }
    set time [expr {$swing / (2 * $slew)}]
    set capacitance [expr {$current / $slew}]
    set x [expr {2 * $conductance * $time / $capacitance}]
    if {$x > 700 || $x < -50} {
        error [format "edge of %s: conductance %.3g S is out of range" $label $conductance]
    }
    set white_factor [expr {abs($x) < 1e-9 ? 1.0 : (1 - exp(-$x)) / $x}]
    set slow_factor [expr {abs($x) < 1e-9 ? 1.0 : ((1 - exp(-$x / 2)) / ($x / 2)) ** 2}]
    set white [spectrum_at $frequencies $spectrum $white_hz]
    set variance [expr {$white * $time / (2 * $current ** 2) * $white_factor}]
    foreach offset $offsets {
        set slow [expr {max([spectrum_at $frequencies $spectrum $offset] - $white, 0.0)}]
        lappend sequence [expr {2 * $variance / $reference_hz + ($time / $current) ** 2 * $slow * $slow_factor}]
    }
    return [dict create sigma [expr {sqrt($variance)}] sequence $sequence capacitance $capacitance \
        time_constant [expr {$conductance == 0 ? "" : $capacitance / $conductance}]]
}

# CPU seconds of this process so far
proc model_noise::own_cpu {} {
    set fields [logic_fit::process_stat [pid]]
    if {[llength $fields] < 13} {
        error "can't read this process's CPU time"
    }
    return [expr {double([lindex $fields 11] + [lindex $fields 12]) / [exec getconf CLK_TCK]}]
}

# Run one deck in its folder and return its CPU seconds
proc model_noise::run_deck {deck} {
    return [logic_fit::finish_deck [logic_fit::start_deck $deck]]
}

# Check the loop dictionary
proc model_noise::check_loop {loop} {
    variable loop_keys
    if {[catch {dict size $loop}]} {
        error "the loop values are not a dictionary"
    }
    foreach key $loop_keys {
        if {![dict exists $loop $key]} {
            error "the loop values hold no $key"
        }
        set value [dict get $loop $key]
        if {![string is double -strict $value]} {
            error "loop value $key '$value' is not a number"
        }
        if {$key ni {band tail} && $value <= 0} {
            error "loop value $key must be positive, not $value"
        }
    }
    foreach {key limit} {band 15 tail 63 divide 1000} {
        set value [dict get $loop $key]
        if {![string is integer -strict $value] || $value < 0 || $value > $limit} {
            error "loop value $key '$value' is not a whole number within 0-$limit"
        }
    }
    if {[dict get $loop reset_pulse_s] * [dict get $loop reference_hz] >= 1} {
        error "the reset pulse fills the reference period"
    }
}

# Write a table with a header line
proc model_noise::write_table {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

proc model_noise::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
    flush stdout
}

# Jitter estimate at the corner
proc model_noise::measure {run_dir header netlist vdd loop} {
    variable root
    variable templates
    variable kick_count
    variable kick_charge
    variable kick_width
    variable kick_cycles
    variable kick_skip
    variable kick_guard
    variable kick_start
    variable recovery_low
    variable recovery_high
    variable steps_per_cycle
    variable start_charge
    variable start_width
    variable phase_count
    variable decade_points
    variable offset_low
    variable offset_high
    variable white_hz
    variable edge_high
    variable pump_high
    variable edge_steps_per_cycle
    variable edge_first
    variable edge_periods
    variable edge_lead
    variable reference_path
    variable feedback_path

    set start_cpu [own_cpu]
    foreach file [list $header $netlist] {
        if {![file exists $file]} {
            error "no such file: $file"
        }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a voltage"
    }
    check_loop $loop
    dict with loop {}
    set folder [file join $run_dir noise]
    file mkdir $folder
    set top [file join $root circuits coilclk.spice]
    set cpu [dict create]
    say "every figure is an estimate from simulated sensitivities and device noise; the reference is noiseless"

    # Write the part netlists
    set parts [dict create \
        core [list {vref_bias vco_core coil peak_detector cml_div2} \
            {vdd vss vdd_vco vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 det_en ldo_en tankp tankn}] \
        core_noise [list {vref_bias vco_core peak_detector cml_div2} \
            {vdd vss vdd_vco vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 det_en ldo_en tankp tankn}] \
        edges [list {vref_bias ref_buffer pfd charge_pump div_release vco_core coil peak_detector cml_div2 cml_to_cmos
                     tspc_div2* cmos_div2* tspc_dff output_buffer} \
            {vdd vss vdd_vco ref_in vctrl div_rst band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
             det_en ldo_en cp_en hold icp_sel1 icp_sel0 out_sel1 out_sel0 clk_outp clk_outn tankp tankn}] \
        pump [list {vref_bias charge_pump loop_filter} \
            {vdd vss ldo_en up upb dn dnb cp_en hold icp_sel1 icp_sel0 vctrl}]]
    dict for {name spec} $parts {
        set part($name) [file join $folder ${name}_part.spice]
        logic_fit::write_file $part($name) [loop_fit::part_netlist $top coilclk ${name}_part {*}$spec]
    }
    set codes "[logic_fit::code_sources band 4 [list 0 $band] $vdd][logic_fit::code_sources tail 6 [list 0 $tail] $vdd]"
    set codes [string trimright $codes]

    # Start each transient's tank with one kick
    set start_kick [dict create time $start_width charge $start_charge]
    set start_pwl [kick_pwl [list $start_kick] $start_width]

    # Step 1: edges of the reference and feedback paths
    set blocks [dict create]
    set saves {}
    foreach element [concat $reference_path $feedback_path] {
        set instance [lindex $element 0]
        if {[dict exists $blocks $instance]} {
            continue
        }
        set placed [top_instance $top coilclk $instance]
        set block [subckt $netlist [dict get $placed cell]]
        if {[llength [dict get $block ports]] != [llength [dict get $placed nets]]} {
            error "$instance has [llength [dict get $placed nets]] nets for [llength [dict get $block ports]] ports"
        }
        set held [held_nets $block {vdd vss}]
        set vectors [dict create]
        foreach net $held {
            set vector [net_vector $instance [dict get $block ports] [dict get $placed nets] $net \
                [lindex [dict get $parts edges] 1]]
            dict set vectors $net $vector
            if {$vector ni $saves} {
                lappend saves $vector
            }
        }
        dict set blocks $instance [dict create cell [dict get $placed cell] ports [dict get $block ports] \
            nets [dict get $placed nets] lines [dict get $block lines] held $held vectors $vectors]
    }
    foreach vector {v(tankp) v(tankn)} {
        if {$vector ni $saves} {
            lappend saves $vector
        }
    }
    set nominal [expr {1.0 / ($divide * $reference_hz)}]
    set reference_period [expr {1.0 / $reference_hz}]
    set edge_stop [expr {$edge_first + $edge_periods * $reference_period}]
    set reference_points [list 0 0]
    for {set edge $edge_first} {$edge < $edge_stop} {set edge [expr {$edge + $reference_period}]} {
        lappend reference_points [format %.4e [expr {$edge - 50e-12}]] 0 [format %.4e [expr {$edge + 50e-12}]] $vdd \
            [format %.4e [expr {$edge + 0.5 * $reference_period - 50e-12}]] $vdd \
            [format %.4e [expr {$edge + 0.5 * $reference_period + 50e-12}]] 0
    }
    set edge_dir [file join $folder edges]
    file mkdir $edge_dir
    set deck [file join $edge_dir edges.sp]
    logic_fit::write_deck [file join $templates edges.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ $part(edges) @CODES@ $codes \
        @VCTRL@ [format %.6f $vctrl_v] @REFERENCE@ [join $reference_points] \
        @START@ $start_pwl @SAVES@ [join $saves] \
        @STEP@ [format %.4e [expr {$nominal / $edge_steps_per_cycle}]] @STOP@ [format %.4e $edge_stop]]
    dict set cpu edges [run_deck $deck]
    set record [read_record [file join $edge_dir edges_nets.txt]]
    set times [dict get $record time]
    set tank {}
    foreach p [dict get $record v(tankp)] n [dict get $record v(tankn)] {
        lappend tank [expr {$p - $n}]
    }
    set window_start [expr {$edge_stop - $reference_period - $edge_lead}]
    set frequency [loop_fit::window_frequency $times $tank $window_start $edge_stop]
    set period [expr {1.0 / $frequency}]
    say [format "tank runs at %.4f GHz in band %d, tail %d, %.4f V" [expr {$frequency / 1e9}] $band $tail $vctrl_v]
    set reference_events [path_events $record $blocks $reference_path $window_start]
    set feedback_events [path_events $record $blocks $feedback_path $window_start]

    # Step 2: impulse sensitivity
    # Trapezoidal steps of a 200th of a period run the tank slow by (2 pi / 200)^2 / 12, so the
    # kicks are timed on that longer period.
    set isf_dir [file join $folder isf]
    file mkdir $isf_dir
    set step [expr {$period / $steps_per_cycle}]
    set slow [expr {1 + (2 * acos(-1) * $step / $period) ** 2 / 12.0}]
    set kicks [kick_schedule $kick_start [expr {$period * $slow}] $kick_count $kick_charge $kick_cycles]
    set isf_stop [expr {[dict get [lindex $kicks end] time] + ($kick_cycles + 1) * $period}]
    set deck [file join $isf_dir isf.sp]
    logic_fit::write_deck [file join $templates isf.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ $part(core) @CODES@ $codes \
        @VCTRL@ [format %.6f $vctrl_v] @KICK_WIDTH@ [format %.3g $kick_width] \
        @KICKS@ [kick_pwl $kicks $kick_width] @START@ $start_pwl \
        @STEP@ [format %.4e $step] @STOP@ [format %.4e $isf_stop]]
    dict set cpu isf [run_deck $deck]
    set rows [loop_fit::read_table [file join $isf_dir isf_tank.txt] 3]
    set times [loop_fit::column $rows 0]
    set tank_p [loop_fit::column $rows 1]
    set tank_n [loop_fit::column $rows 2]
    set tank {}
    foreach p $tank_p n $tank_n {
        lappend tank [expr {$p - $n}]
    }
    set crossings [indexed_crossings $times $tank]
    set fit [recovery_fit $crossings $kicks $kick_skip $kick_guard $recovery_low $recovery_high]
    set isf [isf_summary [dict get $fit steps]]
    set rises [rising_times $crossings]
    set carrier [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
    set isf_rows {}
    foreach step [dict get $fit steps] {
        lappend isf_rows [format "%.5f %.5e %.4e %.5e" [dict get $step theta] [dict get $step gamma] \
            [dict get $step charge] [dict get $step step]]
    }
    write_table [file join $folder isf.txt] "theta_rad gamma_rad_per_c charge_c step_rad (last row: linearity kick)" $isf_rows
    figure isf_rms_rad_per_fc [expr {[dict get $isf rms] * 1e-15}]
    figure isf_dc_rad_per_fc [expr {[dict get $isf dc] * 1e-15}]
    figure isf_linearity_pct [dict get $isf linearity_pct] %.2f
    figure isf_recovery_ns [expr {[dict get $fit tau] * 1e9}]
    figure oscillator_ghz [expr {$carrier / 1e9}] %.5f

    # Step 3: device noise at the bias points of one cycle
    set points [phase_points $times $tank_p $tank_n $crossings [expr {$kick_start - $kick_guard}] $phase_count]
    set gammas {}
    foreach point $points {
        lappend gammas [isf_at [dict get $isf table] [dict get $point theta]]
    }
    set deck [file join $isf_dir core_noise.sp]
    set first [lindex $points 0]
    logic_fit::write_deck [file join $templates core_noise.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ $part(core_noise) @CODES@ $codes \
        @VCTRL@ [format %.6f $vctrl_v] @FIRST_P@ [format %.6f [dict get $first tank_p]] \
        @FIRST_N@ [format %.6f [dict get $first tank_n]] \
        @RUNS@ [core_runs $points $decade_points $offset_low $offset_high [format %.6e $carrier]]]
    set core_cpu [run_deck $deck]
    set deck [file join $isf_dir coil_noise.sp]
    logic_fit::write_deck [file join $templates coil_noise.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @POINTS@ $decade_points @FLOW@ $offset_low @FHIGH@ $offset_high \
        @CARRIER@ [format %.6e $carrier]]
    dict set cpu core_noise [expr {$core_cpu + [run_deck $deck]}]

    # Oscillator phase noise by block and the coil's
    set offset_devices {}
    set carrier_devices {}
    for {set j 0} {$j < [llength $points]} {incr j} {
        set spectra [read_spectra [file join $isf_dir core_offsets_$j.txt]]
        set offsets [dict get $spectra frequencies]
        lappend offset_devices [device_totals $spectra]
        lappend carrier_devices [device_totals [read_spectra [file join $isf_dir core_carrier_$j.txt]]]
    }
    set oscillator [oscillator_phase_noise $gammas $offsets $offset_devices $carrier_devices]
    set coil_spectra [read_spectra [file join $isf_dir coil_offsets.txt]]
    set coil_carrier [lindex [dict get [read_spectra [file join $isf_dir coil_carrier.txt]] columns onoise_spectrum] 0]
    set coil [stationary_phase_noise [dict get $isf dc] [dict get $isf rms] $offsets \
        [dict get $coil_spectra columns onoise_spectrum] $coil_carrier]
    set core_total {}
    for {set i 0} {$i < [llength $offsets]} {incr i} {
        set sum 0.0
        dict for {block values} $oscillator {
            set sum [expr {$sum + [lindex $values $i]}]
        }
        lappend core_total $sum
    }
    set free {}
    foreach a $core_total b $coil {
        lappend free [expr {$a + $b}]
    }
    set blocks_named [lsort [dict keys $oscillator]]
    set rows {}
    for {set i 0} {$i < [llength $offsets]} {incr i} {
        set row [format %.6e [lindex $offsets $i]]
        foreach values [list $free $core_total $coil] {
            append row [format " %.3f" [expr {10 * log10([lindex $values $i] / 2)}]]
        }
        foreach block $blocks_named {
            append row [format " %.3f" [expr {10 * log10([lindex [dict get $oscillator $block] $i] / 2)}]]
        }
        lappend rows $row
    }
    write_table [file join $folder oscillator.txt] \
        "offset_hz free_running_dbc core_dbc coil_dbc [join [lmap block $blocks_named {string cat ${block}_dbc}]] (free-running, estimate)" $rows
    figure vco_phase_noise_1mhz_dbc [dbc_at $offsets $free 1e6] %.2f
    figure vco_phase_noise_10mhz_dbc [dbc_at $offsets $free 1e7] %.2f

    # Step 4: pump and filter noise into vctrl
    set pump_dir [file join $folder pump]
    file mkdir $pump_dir
    set deck [file join $pump_dir pump_noise.sp]
    logic_fit::write_deck [file join $templates pump_noise.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ $part(pump) @VCTRL@ [format %.6f $vctrl_v] @VDD@ $vdd \
        @POINTS@ $decade_points @FLOW@ $offset_low @FHIGH@ $pump_high]
    dict set cpu pump [run_deck $deck]
    set on [read_spectra [file join $pump_dir pump_on.txt]]
    set idle [read_spectra [file join $pump_dir pump_idle.txt]]
    set on_blocks [block_sums [device_totals $on]]
    set idle_blocks [block_sums [device_totals $idle]]
    set pump_frequencies [dict get $on frequencies]
    if {[dict get $idle frequencies] ne $pump_frequencies} {
        error "the pump runs' frequencies differ"
    }
    set on_pump [add_blocks $on_blocks {xpump xbias} [llength $pump_frequencies]]
    set idle_pump [add_blocks $idle_blocks {xpump xbias} [llength $pump_frequencies]]
    set duty [expr {$reset_pulse_s * $reference_hz}]
    set pump [pump_spectrum $duty $reference_hz $pump_frequencies $on_pump $idle_pump $offsets]
    set filter {}
    set filter_spectrum [add_blocks $idle_blocks {xfilter} [llength $pump_frequencies]]
    foreach offset $offsets {
        lappend filter [spectrum_at $pump_frequencies $filter_spectrum $offset]
    }
    figure pump_duty $duty
    figure pump_noise_pa_per_rthz [expr {sqrt([spectrum_at $offsets $pump 1e6]) * 1e12}]
    figure filter_noise_pa_per_rthz [expr {sqrt([spectrum_at $offsets $filter 1e6]) * 1e12}]

    # Step 5: edge noise at the crossings
    set deck [file join $edge_dir edge_noise.sp]
    set events [concat $reference_events $feedback_events]
    set edge_step 1e-3
    lassign [edge_runs $events {vdd vss} $decade_points $offset_low $edge_high $edge_step] sensors runs
    logic_fit::write_deck [file join $templates edge_noise.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PROBES@ "[probe_text $blocks {vdd vss}]$sensors" @RUNS@ $runs]
    dict set cpu edge_noise [run_deck $deck]
    set channel [open [file join $edge_dir edge_noise.log] r]
    set text [read $channel]
    close $channel
    set reference_sequence [lrepeat [llength $offsets] 0.0]
    set feedback_sequence [lrepeat [llength $offsets] 0.0]
    set reference_variance 0.0
    set feedback_variance 0.0
    set rows {}
    set k 0
    foreach event $events {
        set current 0.0
        set conductance 0.0
        if {[dict get $event mode] eq "slewing"} {
            foreach name {current shifted} {
                if {![regexp -line "^edge_${name}_$k = (\\S+)\\s*\$" $text -> $name] || ![string is double -strict [set $name]]} {
                    error "edge_noise.log gives no $name current for edge $k"
                }
            }
            set conductance [expr {-($shifted - $current) / $edge_step}]
        }
        set spectra [read_spectra [file join $edge_dir edge_$k.txt]]
        set timing [edge_timing $event [dict get $spectra frequencies] [dict get $spectra columns onoise_spectrum] \
            $current $conductance $offsets $reference_hz $white_hz]
        set side [expr {$k < [llength $reference_events] ? "reference" : "feedback"}]
        set sequence {}
        foreach a [set ${side}_sequence] b [dict get $timing sequence] {
            lappend sequence [expr {$a + $b}]
        }
        set ${side}_sequence $sequence
        set ${side}_variance [expr {[set ${side}_variance] + [dict get $timing sigma] ** 2}]
        set capacitance [dict get $timing capacitance]
        set time_constant [dict get $timing time_constant]
        lappend rows [format "%s %s %s %s %s %.4f %.4f %.4f %s %s %s %.2f" $side [dict get $event instance] \
            [join [dict get $event net] /] [dict get $event direction] [dict get $event mode] \
            [expr {[dict get $event time] * 1e9}] [expr {[dict get $event slew] * 1e-12}] [dict get $event swing] \
            [expr {[dict get $event mode] eq "coupled" ? "-" : [format %.2f [expr {abs($current) * 1e6}]]}] \
            [expr {$capacitance eq "" ? "-" : [format %.2f [expr {$capacitance * 1e15}]]}] \
            [expr {$time_constant eq "" ? "-" : [format %.2f [expr {$time_constant * 1e12}]]}] \
            [expr {[dict get $timing sigma] * 1e15}]]
        incr k
    }
    write_table [file join $folder edges.txt] \
        "path instance net direction mode crossing_ns slew_v_per_ps swing_v current_ua capacitance_ff time_constant_ps white_rms_fs" $rows
    figure edge_reference_rms_fs [expr {sqrt($reference_variance) * 1e15}] %.3g
    figure edge_feedback_rms_fs [expr {sqrt($feedback_variance) * 1e15}] %.3g

    # Step 6: the loop's transfer and the jitter integral
    set rows {}
    for {set i 0} {$i < [llength $offsets]} {incr i} {
        set row [format %.6e [lindex $offsets $i]]
        foreach values [list $core_total $coil $pump $filter $reference_sequence $feedback_sequence] {
            append row [format " %.6e" [lindex $values $i]]
        }
        lappend rows $row
    }
    set sources [file join $folder sources.txt]
    write_table $sources "offset_hz vco:phase coil:phase pump:current filter:current reference:time feedback:time" $rows
    set budget [file join $folder phase_noise.txt]
    set times [file join $folder noise_budget.cpu]
    set command [list /usr/bin/time -f "%U %S" -o $times python3 [file join $root model noise_budget.py] \
        --table $sources --out $budget --kvco $kvco_hz_per_v --icp $icp_a --divide $divide \
        --r $r_ohm --c1 $c1_f --c2 $c2_f --reference $reference_hz --divider-delay $delay_s \
        --low $offset_low --high $offset_high]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "noise_budget.py failed: $output"
    }
    set channel [open $times r]
    lassign [read $channel] user system
    close $channel
    dict set cpu budget [expr {$user + $system}]
    set result [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
            figure $name $value
        }
    }
    if {![dict exists $result jitter_rms_ps]} {
        error "noise_budget.py printed no jitter_rms_ps"
    }

    # CPU of each part and in all
    dict set cpu scripts [expr {[own_cpu] - $start_cpu}]
    set total 0.0
    dict for {name seconds} $cpu {
        figure noise_${name}_cpu_s $seconds %.1f
        set total [expr {$total + $seconds}]
    }
    figure noise_cpu_s $total %.1f
    say "jitter_rms_ps is an estimate with the reference taken as noiseless"
    dict set result cpu_s $total
    return $result
}

# Sum of named blocks' spectra, each missing block an error
proc model_noise::add_blocks {sums names length} {
    set total [dict create total [lrepeat $length 0.0]]
    foreach name $names {
        if {![dict exists $sums $name]} {
            error "no noise from block $name"
        }
        set total [add_spectrum $total total [dict get $sums $name]]
    }
    return [dict get $total total]
}
