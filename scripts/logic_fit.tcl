# Logic bench block fits

source [file join [file dirname [file normalize [info script]]] loop_fit.tcl]
source [file join [file dirname [file normalize [info script]]] amplitude_result.tcl]

namespace eval logic_fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable templates [file join $root benches logic]

    # Time step of the decks that hold the tank
    variable step 3e-12

    # Reset tail code of the logic
    variable reset_tail 23

    # Tail codes of the amplitude table, in the order they are stepped
    variable table_codes {63 48 32 23 16 8 4 0}

    # Control voltage range of the oscillator fit
    variable vctrl_middle 0.6
    variable vctrl_levels {0.45 0.3 0.2 0.75 0.9 1.0}

    # Bands of the bit run, each with one more bit set, and the band no run fits
    variable bit_bands {0 1 3 7 15}
    variable check_band 9
    variable check_levels {0.6 0.35 0.85}

    # Pump sweep at the reset current code
    variable pump_low 0.2
    variable pump_high 1.0
    variable pump_step 0.05

    # Lock window search
    # The pfd bench's rows hold win_bad clear at 400 ps and set at 1 ns on both sides, so the
    # first run tries that span and the second splits the bracket it leaves into four.
    variable window_first {1000e-12 800e-12 600e-12 400e-12}
    variable window_runs 2
    variable window_split 4
    variable window_step 5e-12
    variable window_max_step 25e-12

    # First fb edge of a lock window run, on the stand-in div4 clock's third edge
    variable window_fb 1.45e-9

    # Amplitudes of the windows that enter the oscillator fit
    # The logic counts fb only at a calibrated amplitude, so the fit takes the targets (0.5-0.9 V)
    # with some margin. Outside them 1/f^2 bends away from a line in the amplitude, and the tank
    # passes there only during a calibration.
    variable amplitude_floor 0.45
    variable amplitude_ceiling 1.05

    # Physical checks of the fit, and its allowed frequency error, under half a band step
    variable bit_ratio_low 1.6
    variable bit_ratio_high 2.4
    variable fit_tolerance 0.005
    variable check_tolerance 0.005

    # Run one deck at a time, because signoff gives the bench one worker
    variable slots 1

    variable total_cpu 0.0
    variable running {}
}

proc logic_fit::say {message} {
    puts stderr "logic_fit: $message"
    flush stderr
}

proc logic_fit::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Fill a deck template
proc logic_fit::write_deck {template path substitutions} {
    if {![file exists $template]} {
        error "no such template: $template"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map $substitutions $text]
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        error "$template: placeholder $left left unfilled"
    }
    write_file $path $text
}

# Load the kit's device models in a run folder, or only the settings for a behavioural deck
proc logic_fit::write_spiceinit {directory {kit_models 1}} {
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    if {$kit_models} {
        set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
        foreach model {psp103 psp103_nqs r3_cmc mosvar} {
            append text "osdi [file join $kit $model.osdi]\n"
        }
    }
    write_file [file join $directory .spiceinit] $text
}

# State of a process from /proc
proc logic_fit::process_stat {process} {
    if {[catch {open /proc/$process/stat r} channel]} {
        return {}
    }
    set text [read $channel]
    close $channel
    return [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
}

# Start one deck in its own folder, once a core is free
proc logic_fit::start_deck {deck} {
    variable running
    variable slots
    while 1 {
        set busy 0
        foreach process $running {
            if {[lindex [process_stat $process] 0] ni {"" Z}} {
                incr busy
            }
        }
        if {$busy < $slots} {
            break
        }
        after 500
    }
    set directory [file dirname $deck]
    set name [file rootname [file tail $deck]]
    set log [file join $directory $name.log]
    set times [file join $directory $name.cpu]
    set label [file join [file tail $directory] $name]
    write_spiceinit $directory
    file delete $log $times
    say "starting $label"
    set here [pwd]
    cd $directory
    set pipe [open |[list /usr/bin/time -f "%U %S" -o $times ngspice -b $deck >& $log] w]
    cd $here
    lappend running [pid $pipe]
    return [dict create pipe $pipe process [pid $pipe] log $log times $times name $name label $label]
}

# Stop the decks still running, the timer's ngspice first
proc logic_fit::stop_running {} {
    variable running
    foreach process $running {
        if {![catch {open /proc/$process/task/$process/children r} channel]} {
            set children [read $channel]
            close $channel
            foreach child $children {
                catch {exec kill $child}
            }
        }
        catch {exec kill $process}
        say "stopped process $process"
    }
    set running {}
}

# Stop on an error in a deck's log
# ngspice exits 0 after many errors, so the log is searched as well. A deck whose control
# script stops the transient on a condition and resumes it sets stops.
proc logic_fit::check_log {name log text {stops 0}} {
    foreach line [split $text "\n"] {
        # Read a message that the OSDI debug output runs into by its own prefix
        # The kit's models print "OSDI(debug) n." without a newline, so ngspice's own
        # warning can start anywhere in that line. Keep the line from its last prefix on.
        if {[string match "OSDI(debug)*" $line]} {
            set starts [regexp -all -inline -indices -nocase {(warning|error|fatal)\s*:} $line]
            if {[llength $starts]} {
                set line [string range $line [lindex $starts end-1 0] end]
            }
        }
        if {[regexp -nocase {^\s*warning:} $line]} {
            continue
        }
        if {!$stops && [string match -nocase "*simulation interrupted*" $line]} {
            error "$name: $line (see $log)"
        }
        if {[regexp -nocase {^\s*(error|fatal)|error:|aborted|timestep too small|singular matrix|cannot open file} $line]} {
            error "$name: $line (see $log)"
        }
    }
}

# Wait for a deck, check its log and return its CPU seconds
proc logic_fit::finish_deck {run} {
    variable total_cpu
    variable running
    dict with run {}
    while {[lindex [process_stat $process] 0] ni {"" Z}} {
        after 500
    }
    set running [lsearch -all -inline -not -exact $running $process]
    set status [catch {close $pipe} message]
    if {![file exists $log]} {
        error "$name: ngspice wrote no log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "$name: ngspice failed ($message), see $log"
    }
    check_log $name $log $text
    if {![file exists $times]} {
        error "$name: no CPU time recorded"
    }
    set channel [open $times r]
    set fields [read $channel]
    close $channel
    if {[llength $fields] < 2 || ![string is double -strict [lindex $fields 0]] ||
        ![string is double -strict [lindex $fields 1]]} {
        error "$name: unreadable CPU time '$fields'"
    }
    set cpu [expr {[lindex $fields 0] + [lindex $fields 1]}]
    set total_cpu [expr {$total_cpu + $cpu}]
    say [format "%s took %.1f CPU s, %.1f CPU s in all" $label $cpu $total_cpu]
    return $cpu
}

# Figures a deck printed as name = number
proc logic_fit::deck_figure {log name} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        error "[file tail $log] printed no number for $name"
    }
    return $value
}

# Band or tail code as bit sources through 500 Ohm
# changes lists time and code pairs, the first at time zero. Each bit moves in 50 ps.
proc logic_fit::code_sources {prefix bits changes vdd} {
    if {[lindex $changes 0] != 0} {
        error "the $prefix code must be set from time zero"
    }
    set text ""
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set points {}
        set last ""
        foreach {time code} $changes {
            if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
                error "$prefix code '$code' does not fit $bits bits"
            }
            set level [expr {(($code >> $bit) & 1) * $vdd}]
            if {$last eq ""} {
                lappend points 0 $level
            } elseif {$level != $last} {
                lappend points [format %.4e [expr {$time - 25e-12}]] $last [format %.4e [expr {$time + 25e-12}]] $level
            }
            set last $level
        }
        append text "v$prefix$bit drive_$prefix$bit 0 pwl([join $points])\n"
        append text "r$prefix$bit drive_$prefix$bit $prefix$bit 500\n"
    }
    return $text
}

# Stimulus and windows of a tuning run
# steps lists dicts of band, code, vctrl, hold, settle and role. Each step holds its codes and
# control voltage for hold seconds, and its window is the part after settle. Codes and the
# control voltage move in 50 ps around the start of each step.
proc logic_fit::tuning_schedule {steps vdd} {
    set time 0.0
    set band_changes {}
    set code_changes {}
    set levels {}
    set windows {}
    foreach step $steps {
        foreach key {band code vctrl hold settle role} {
            if {![dict exists $step $key]} {
                error "tuning step '$step' has no $key"
            }
        }
        set hold [dict get $step hold]
        set settle [dict get $step settle]
        set level [dict get $step vctrl]
        if {$settle >= $hold} {
            error "a step of $hold s can't settle for $settle s"
        }
        lappend band_changes $time [dict get $step band]
        lappend code_changes $time [dict get $step code]
        if {$time == 0} {
            lappend levels 0 $level
        } else {
            lappend levels [format %.4e [expr {$time - 25e-12}]] $previous [format %.4e [expr {$time + 25e-12}]] $level
        }
        set end [expr {$time + $hold}]
        lappend windows [dict merge $step [dict create start [expr {$time + $settle}] stop $end step_time $time]]
        set time $end
        set previous $level
    }
    lappend levels [format %.4e $time] $previous
    return [dict create stop $time windows $windows \
        codes "[code_sources band 4 $band_changes $vdd][code_sources tail 6 $code_changes $vdd]" \
        vctrl [join $levels]]
}

# Steps of the three tuning runs
# Every run starts from the operating point, where the switch terminals of clear bits sit at
# vss, and the terminals of a bit cleared later start there too and load the tank for hundreds
# of ns. So bits are only ever set within a run. The table run steps the tail down from full
# scale in band 0, with the control voltage staircase at the reset code. The bit run sets the
# bits from band 0 up to band 15 at the reset code, then steps the tail there. The check run
# holds a band that no other run fits.
proc logic_fit::tuning_steps {} {
    variable reset_tail
    variable table_codes
    variable vctrl_middle
    variable vctrl_levels
    variable bit_bands
    variable check_band
    variable check_levels
    set start {hold 4.5e-9 settle 3.0e-9}
    set code_step {hold 2.6e-9 settle 1.3e-9}
    set level_step {hold 2.5e-9 settle 0.5e-9}
    set band_step {hold 2.5e-9 settle 0.7e-9}

    set table {}
    foreach code $table_codes {
        set timing [expr {[llength $table] ? $code_step : $start}]
        lappend table [dict merge $timing [dict create band 0 code $code vctrl $vctrl_middle role table \
            table 1 staircase [expr {$code == $reset_tail}]]]
        if {$code == $reset_tail} {
            foreach level $vctrl_levels {
                lappend table [dict merge $level_step [dict create band 0 code $code vctrl $level role vctrl \
                    table 0 staircase 1]]
            }
        }
    }

    set bits {}
    foreach band $bit_bands {
        set timing [expr {[llength $bits] ? $band_step : $start}]
        lappend bits [dict merge $timing [dict create band $band code $reset_tail vctrl $vctrl_middle role bit \
            table [expr {$band == 15}] staircase 0]]
    }
    if {[lindex $bit_bands end] != 15} {
        error "the bit run must end in band 15"
    }
    set previous $reset_tail
    foreach code $table_codes {
        if {$code == $reset_tail} {
            continue
        }
        # A rise of the tail overshoots for about 2 ns
        set timing [expr {$code > $previous ? {hold 3.5e-9 settle 2.0e-9} : $code_step}]
        lappend bits [dict merge $timing [dict create band 15 code $code vctrl $vctrl_middle role table \
            table 1 staircase 0]]
        set previous $code
    }

    set check {}
    foreach level $check_levels {
        set timing [expr {[llength $check] ? $level_step : $start}]
        lappend check [dict merge $timing [dict create band $check_band code $reset_tail vctrl $level role check \
            table 0 staircase 0]]
    }
    return [dict create table $table bits $bits check $check]
}

# Frequency and amplitude in each window of a tuning run
proc logic_fit::read_windows {path windows} {
    set rows [loop_fit::read_table $path 3]
    set times [loop_fit::column $rows 0]
    set values [loop_fit::column $rows 1]
    set result {}
    foreach window $windows {
        set start [dict get $window start]
        set stop [dict get $window stop]
        set frequency [loop_fit::window_frequency $times $values $start $stop]
        set cycles [amplitude_result::cycle_amplitudes $rows $start $stop]
        if {[llength $cycles] < 5} {
            error "only [llength $cycles] tank cycles in the window at [format %.3g $start] s of $path"
        }
        set sum 0.0
        foreach cycle $cycles {
            set sum [expr {$sum + [lindex $cycle 2]}]
        }
        dict set window frequency $frequency
        dict set window amplitude [expr {$sum / [llength $cycles]}]
        lappend result $window
    }
    return $result
}

# Relative frequency correction of the trapezoidal rule at a frequency and mean squared step
proc logic_fit::step_correction {frequency times start stop} {
    set sum 0.0
    set count 0
    set previous ""
    foreach t $times {
        if {$t < $start || $t > $stop} {
            continue
        }
        if {$previous ne ""} {
            set sum [expr {$sum + ($t - $previous) ** 2}]
            incr count
        }
        set previous $t
    }
    if {!$count} {
        error "no time steps between $start and $stop s"
    }
    return [expr {(2 * acos(-1) * $frequency) ** 2 * ($sum / $count) / 12.0}]
}

# Least squares by Householder reflections
# matrix lists the rows; returns the coefficients.
proc logic_fit::least_squares {matrix values} {
    set rows [llength $matrix]
    if {$rows != [llength $values]} {
        error "least squares: $rows rows against [llength $values] values"
    }
    set columns [llength [lindex $matrix 0]]
    if {$rows < $columns} {
        error "least squares: $rows rows can't fix $columns unknowns"
    }
    for {set i 0} {$i < $rows} {incr i} {
        set row [lindex $matrix $i]
        if {[llength $row] != $columns} {
            error "least squares: row $i holds [llength $row] values, not $columns"
        }
        for {set j 0} {$j < $columns} {incr j} {
            set a($i,$j) [expr {double([lindex $row $j])}]
        }
        set b($i) [expr {double([lindex $values $i])}]
    }

    # Scale the columns to unit length
    for {set j 0} {$j < $columns} {incr j} {
        set norm 0.0
        for {set i 0} {$i < $rows} {incr i} {
            set norm [expr {$norm + $a($i,$j) ** 2}]
        }
        set scale($j) [expr {sqrt($norm)}]
        if {$scale($j) == 0} {
            error "least squares: unknown $j never appears"
        }
        for {set i 0} {$i < $rows} {incr i} {
            set a($i,$j) [expr {$a($i,$j) / $scale($j)}]
        }
    }

    # Reduce to triangular form
    for {set k 0} {$k < $columns} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set norm [expr {$norm + $a($i,$k) ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-9} {
            error "least squares: the data can't tell unknown $k from the others"
        }
        set alpha [expr {$a($k,$k) > 0 ? -$norm : $norm}]
        for {set i $k} {$i < $rows} {incr i} {
            set u($i) $a($i,$k)
        }
        set u($k) [expr {$u($k) - $alpha}]
        set length 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set length [expr {$length + $u($i) ** 2}]
        }
        for {set j $k} {$j < $columns} {incr j} {
            set dot 0.0
            for {set i $k} {$i < $rows} {incr i} {
                set dot [expr {$dot + $u($i) * $a($i,$j)}]
            }
            set factor [expr {2 * $dot / $length}]
            for {set i $k} {$i < $rows} {incr i} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $u($i)}]
            }
        }
        set dot 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set dot [expr {$dot + $u($i) * $b($i)}]
        }
        set factor [expr {2 * $dot / $length}]
        for {set i $k} {$i < $rows} {incr i} {
            set b($i) [expr {$b($i) - $factor * $u($i)}]
        }
    }

    # Solve back
    for {set k [expr {$columns - 1}]} {$k >= 0} {incr k -1} {
        set value $b($k)
        for {set j [expr {$k + 1}]} {$j < $columns} {incr j} {
            set value [expr {$value - $a($k,$j) * $x($j)}]
        }
        set x($k) [expr {$value / $a($k,$k)}]
    }
    set result {}
    for {set j 0} {$j < $columns} {incr j} {
        lappend result [expr {$x($j) / $scale($j)}]
    }
    return $result
}

# Model terms of one point: constant, band bits, control voltage powers, amplitude
proc logic_fit::terms {band vctrl amplitude} {
    if {![string is integer -strict $band] || $band < 0 || $band > 15} {
        error "band '$band' is not within 0-15"
    }
    return [list 1.0 [expr {$band & 1}] [expr {($band >> 1) & 1}] [expr {($band >> 2) & 1}] \
        [expr {($band >> 3) & 1}] $vctrl [expr {$vctrl ** 2}] [expr {$vctrl ** 3}] $amplitude]
}

# Fit 1/f^2 to the band bits, the control voltage and the amplitude
# points lists dicts of band, vctrl, amplitude and frequency. Each point weighs by its own
# 1/f^2, so the fit minimises relative error.
proc logic_fit::fit_inv_f2 {points} {
    set names {p0 c0 c1 c2 c3 q1 q2 q3 h}
    set matrix {}
    set values {}
    foreach point $points {
        foreach key {band vctrl amplitude frequency} {
            if {![dict exists $point $key]} {
                error "fit point '$point' has no $key"
            }
            set $key [dict get $point $key]
        }
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "fit point has frequency '$frequency'"
        }
        set row {}
        foreach term [terms $band $vctrl $amplitude] {
            lappend row [expr {$term * $frequency ** 2}]
        }
        lappend matrix $row
        lappend values 1.0
    }
    set fit {}
    foreach name $names value [least_squares $matrix $values] {
        dict set fit $name $value
    }
    return $fit
}

# Model frequency of a band at a control voltage and amplitude
proc logic_fit::model_frequency {fit band vctrl amplitude} {
    if {[dict exists $fit vmin]} {
        set vctrl [expr {min(max($vctrl, [dict get $fit vmin]), [dict get $fit vmax])}]
    }
    set inverse 0.0
    foreach name {p0 c0 c1 c2 c3 q1 q2 q3 h} term [terms $band $vctrl $amplitude] {
        set inverse [expr {$inverse + [dict get $fit $name] * $term}]
    }
    if {$inverse <= 0} {
        error "the fit gives no frequency for band $band at $vctrl V"
    }
    return [expr {1.0 / sqrt($inverse)}]
}

# Relative frequency error of the fit at each point
proc logic_fit::residuals {fit points} {
    set result {}
    foreach point $points {
        set model [model_frequency $fit [dict get $point band] [dict get $point vctrl] [dict get $point amplitude]]
        lappend result [expr {$model / [dict get $point frequency] - 1}]
    }
    return $result
}

proc logic_fit::largest_magnitude {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Physical checks of a fit
# A set bit adds capacitance, and the bank is binary, so every bit raises 1/f^2 by about twice
# the one below. The varactor loses capacitance as vctrl rises, and a larger swing lowers the
# frequency. A swapped bit, bank order or sign fails one of these.
proc logic_fit::check_fit {fit vmin vmax} {
    variable bit_ratio_low
    variable bit_ratio_high
    foreach bit {0 1 2 3} {
        if {[dict get $fit c$bit] <= 0} {
            error [format "band bit %d lowers 1/f^2 (c%d = %.4g s^2)" $bit $bit [dict get $fit c$bit]]
        }
    }
    foreach bit {1 2 3} {
        set ratio [expr {[dict get $fit c$bit] / [dict get $fit c[expr {$bit - 1}]]}]
        if {$ratio < $bit_ratio_low || $ratio > $bit_ratio_high} {
            error [format "band bit %d weighs %.3f times bit %d, not about 2" $bit $ratio [expr {$bit - 1}]]
        }
    }
    for {set n 0} {$n <= 40} {incr n} {
        set v [expr {$vmin + ($vmax - $vmin) * $n / 40.0}]
        set slope [expr {[dict get $fit q1] + 2 * [dict get $fit q2] * $v + 3 * [dict get $fit q3] * $v ** 2}]
        if {$slope >= 0} {
            error [format "1/f^2 does not fall with vctrl at %.3f V" $v]
        }
    }
    if {[dict get $fit h] <= 0} {
        error [format "1/f^2 falls with amplitude (h = %.4g s^2/V)" [dict get $fit h]]
    }
}

# Amplitude table from the windows at the middle control voltage
# Returns {bands codes table} with codes rising, one table row a band.
proc logic_fit::amplitude_table {windows bands codes} {
    set codes [lsort -integer -unique $codes]
    set table {}
    foreach band $bands {
        set row {}
        foreach code $codes {
            set found ""
            foreach window $windows {
                if {[dict get $window table] && [dict get $window band] == $band &&
                    [dict get $window code] == $code} {
                    set found [dict get $window amplitude]
                }
            }
            if {$found eq ""} {
                error "no amplitude for band $band at tail code $code"
            }
            if {[llength $row] && $found <= [lindex $row end]} {
                error [format "band %d: the amplitude at tail code %d (%.4f V) is not above the code below" \
                    $band $code $found]
            }
            lappend row $found
        }
        lappend table $row
    }
    return [dict create bands $bands codes $codes table $table]
}

# Worst error of linear interpolation between table codes, estimated from the parabola through
# each interval and its neighbour, over the intervals whose amplitude overlaps low-high
proc logic_fit::interpolation_error {codes row low high} {
    set worst 0.0
    set count [llength $codes]
    for {set i 0} {$i < $count - 1} {incr i} {
        set a0 [lindex $row $i]
        set a1 [lindex $row $i+1]
        if {max($a0, $a1) < $low || min($a0, $a1) > $high} {
            continue
        }
        set k [expr {$i + 2 < $count ? $i + 2 : $i - 1}]
        if {$k < 0} {
            continue
        }
        set x0 [lindex $codes $i]
        set x1 [lindex $codes $i+1]
        set x2 [lindex $codes $k]
        set a2 [lindex $row $k]
        set middle [expr {($x0 + $x1) / 2.0}]
        set parabola [expr {$a0 * ($middle - $x1) * ($middle - $x2) / (($x0 - $x1) * ($x0 - $x2))
                          + $a1 * ($middle - $x0) * ($middle - $x2) / (($x1 - $x0) * ($x1 - $x2))
                          + $a2 * ($middle - $x0) * ($middle - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
        set line [expr {($a0 + $a1) / 2.0}]
        set worst [expr {max($worst, abs($line / $parabola - 1))}]
    }
    return $worst
}

# Amplitude at a band and tail code, linear in code and in band
proc logic_fit::table_amplitude {amplitude band code} {
    set bands [dict get $amplitude bands]
    set codes [dict get $amplitude codes]
    set rows {}
    foreach row [dict get $amplitude table] {
        lappend rows [interpolate $codes $row $code]
    }
    return [interpolate $bands $rows $band]
}

proc logic_fit::interpolate {xs ys x} {
    if {[llength $xs] == 1} {
        return [lindex $ys 0]
    }
    set x [expr {min(max($x, [lindex $xs 0]), [lindex $xs end])}]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $i+1]
        if {$x <= $x1} {
            set y0 [lindex $ys $i]
            set y1 [lindex $ys $i+1]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Control voltage at which a band reaches a frequency, or "" when it misses inside the range
proc logic_fit::band_vctrl {fit band amplitude frequency} {
    set low [dict get $fit vmin]
    set high [dict get $fit vmax]
    set f_low [model_frequency $fit $band $low $amplitude]
    set f_high [model_frequency $fit $band $high $amplitude]
    if {($f_low - $frequency) * ($f_high - $frequency) > 0} {
        return ""
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set f_middle [model_frequency $fit $band $middle $amplitude]
        if {($f_low - $frequency) * ($f_middle - $frequency) <= 0} {
            set high $middle
        } else {
            set low $middle
            set f_low $f_middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Band whose control voltage for a frequency lies nearest the middle, at a tail code
# Returns the band and that control voltage.
proc logic_fit::chain_band {fit amplitude code frequency middle} {
    set best ""
    for {set band 0} {$band < 16} {incr band} {
        set level [band_vctrl $fit $band [table_amplitude $amplitude $band $code] $frequency]
        if {$level ne "" && ($best eq "" || abs($level - $middle) < abs($best_level - $middle))} {
            set best $band
            set best_level $level
        }
    }
    if {$best eq ""} {
        error [format "no band reaches %.4g GHz within %.2f-%.2f V at tail code %d" \
            [expr {$frequency / 1e9}] [dict get $fit vmin] [dict get $fit vmax] $code]
    }
    return [list $best $best_level]
}

# Charge against control voltage from the staircase
# Each step's charge comes from lines fitted before and after it, so the varactor's charge at
# every level follows from the first by summing the steps in the order they were taken.
proc logic_fit::varactor_charge {path windows} {
    set rows [loop_fit::read_table $path 3]
    set times [loop_fit::column $rows 0]
    set drawn {}
    foreach q [loop_fit::integrate $times [loop_fit::column $rows 2]] {
        lappend drawn [expr {-$q}]
    }
    set levels {}
    foreach window $windows {
        if {[dict exists $window staircase] && [dict get $window staircase]} {
            lappend levels $window
        }
    }
    if {[llength $levels] < 4} {
        error "the staircase holds [llength $levels] control voltage levels, at least 4 needed"
    }
    set voltages [list [dict get [lindex $levels 0] vctrl]]
    set charges [list 0.0]
    set steps {}
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set before [lindex $levels $k-1]
        set after [lindex $levels $k]
        set step_time [dict get $after step_time]
        if {abs($step_time - [dict get $before stop]) > 1e-15} {
            error "control voltage levels $k-1 and $k are not adjacent"
        }
        set dv [expr {[dict get $after vctrl] - [dict get $before vctrl]}]
        set settle 0.3e-9
        set span [expr {min([dict get $before stop] - [dict get $before step_time],
                            [dict get $after stop] - $step_time) - $settle - 0.1e-9}]
        set capacitance [loop_fit::step_capacitance $times $drawn $step_time $dv $settle $span]
        lappend voltages [dict get $after vctrl]
        lappend charges [expr {[lindex $charges end] + $capacitance * $dv}]
        lappend steps [list [dict get $before vctrl] [dict get $after vctrl] $capacitance]
    }
    return [dict create voltages $voltages charges $charges steps $steps]
}

# Capacitance of vctrl wiring in a part netlist
proc logic_fit::wiring_capacitance {part net} {
    set total 0.0
    foreach line [split $part "\n"] {
        if {[regexp -nocase "^c\\S*\\s+$net\\s+\\S+\\s+(\\S+)\\s*\$" $line -> value] ||
            [regexp -nocase "^c\\S*\\s+\\S+\\s+$net\\s+(\\S+)\\s*\$" $line -> value]} {
            set total [expr {$total + [spice_number $value]}]
        }
    }
    return $total
}

proc logic_fit::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# Up and down currents from the pump sweeps
proc logic_fit::pump_currents {up_path down_path low high} {
    set up_rows [loop_fit::read_table $up_path 3]
    set down_rows [loop_fit::read_table $down_path 3]
    set voltages [loop_fit::column $up_rows 0]
    if {$voltages ne [loop_fit::column $down_rows 0]} {
        error "the up and down sweeps hold different control voltages"
    }
    if {abs([lindex $voltages 0] - $low) > 1e-6 || abs([lindex $voltages end] - $high) > 1e-6} {
        error "the pump sweep runs [lindex $voltages 0]-[lindex $voltages end] V, not $low-$high V"
    }
    set up [loop_fit::column $up_rows 1]
    set down [loop_fit::column $down_rows 1]
    foreach name {up down} {
        foreach value [set $name] voltage $voltages {
            if {$value <= 0} {
                error [format "the pump's %s current is %.4g A at %.3f V" $name $value $voltage]
            }
        }
    }
    set vref [concat [loop_fit::column $up_rows 2] [loop_fit::column $down_rows 2]]
    return [dict create vctrl $voltages up $up down $down \
        vref [expr {[tcl::mathop::+ {*}$vref] / [llength $vref]}]]
}

# Reference source for a lock window run
# The releasing edge comes just after the first fb edge, while the last divider's stand-in is
# high, so fb next falls and rises 5 ns later, and that edge meets the first placed ref edge.
# Each placed edge sits error before its fb edge, so a positive error is fb late. Errors fall
# from one cycle to the next, so no reference period is shorter than 5 ns less the largest fall.
proc logic_fit::window_reference {errors first_fb offset vdd} {
    set points {0 0}
    set starts [list [expr {$first_fb + 0.25e-9}]]
    set cycle 1
    foreach error $errors {
        lappend starts [expr {$first_fb + 5e-9 * $cycle - $error - $offset - 50e-12}]
        incr cycle
    }
    foreach start $starts {
        if {$start <= [lindex $points end-1]} {
            error "the reference edges of the lock window run overlap"
        }
        lappend points [format %.5e $start] 0 [format %.5e [expr {$start + 100e-12}]] $vdd \
            [format %.5e [expr {$start + 2.5e-9}]] $vdd [format %.5e [expr {$start + 2.6e-9}]] 0
    }
    return [list [join $points] [expr {$start + 4.6e-9}]]
}

# Lock window deck for a list of phase errors
proc logic_fit::window_deck {folder errors header netlist part vdd offset} {
    variable templates
    variable window_step
    variable window_max_step
    variable window_fb
    file mkdir $folder
    set deck [file join $folder window.sp]
    lassign [window_reference $errors $window_fb $offset $vdd] reference stop
    write_deck [file join $templates fit_window.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ $part @REFERENCE@ $reference \
        @CLOCK_DELAY@ 0.18n @DATA_DELAY@ 1.3n \
        @STOP@ [format %.4e $stop] @STEP@ [format %.3e $window_step] @MAXSTEP@ [format %.3e $window_max_step]]
    return $deck
}

# Pairs of a lock window run
# Returns a dict a pair with its phase error, the PFD's delays and reset pulse, and win_bad
# read 4.4 ns after the ref edge, when both samplers have decided and hold.
proc logic_fit::window_pairs {path vdd} {
    set rows [loop_fit::read_table $path 9]
    set times [loop_fit::column $rows 0]
    set half [expr {$vdd / 2.0}]
    foreach {name index} {ref 1 fb 2 bad 3 up 4 dn 5} {
        set values($name) [loop_fit::column $rows $index]
        set rises($name) [loop_fit::crossings $times $values($name) $half rise]
        set falls($name) [loop_fit::crossings $times $values($name) $half fall]
    }
    set pairs {}
    foreach ref [lrange $rises(ref) 1 end] {
        set fb [loop_fit::nearest $rises(fb) $ref]
        set first [expr {min($ref, $fb)}]
        set second [expr {max($ref, $fb)}]
        set up [loop_fit::first_after $rises(up) [expr {$ref - 20e-12}]]
        set dn [loop_fit::first_after $rises(dn) [expr {$fb - 20e-12}]]
        set reset [expr {min([loop_fit::first_after $falls(up) $up], [loop_fit::first_after $falls(dn) $dn])}]
        if {$up - $ref > 0.5e-9 || $dn - $fb > 0.5e-9 || $reset <= max($up, $dn)} {
            error [format "the PFD did not pair the ref edge at %.4g s with the fb edge at %.4g s" $ref $fb]
        }
        set sample [expr {$ref + 4.4e-9}]
        if {$sample > [lindex $times end]} {
            error "the run stops before win_bad is read for the ref edge at [format %.4g $ref] s"
        }
        set index [lsearch -sorted -real -bisect $times $sample]
        set level [lindex $values(bad) $index]
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            error [format "win_bad sits at %.3f V, undecided, after the ref edge at %.4g s" $level $ref]
        }
        lappend pairs [dict create ref $ref fb $fb error [expr {$fb - $ref}] \
            ref_to_up [expr {$up - $ref}] fb_to_dn [expr {$dn - $fb}] \
            reset_pulse [expr {$reset - max($up, $dn)}] bad [expr {$level > $half}]]
    }
    if {![llength $pairs]} {
        error "$path holds no ref and fb pair"
    }
    return $pairs
}

# Bracket of the window edge on one side from pairs
# side is late (fb after ref) or early. Returns {clear set}: the largest error magnitude read
# clear and the smallest read set. Every clear magnitude must lie below every set one.
proc logic_fit::window_bracket {pairs side} {
    set clear ""
    set set_at ""
    foreach pair $pairs {
        set error [dict get $pair error]
        if {($side eq "late") != ($error > 0)} {
            continue
        }
        set magnitude [expr {abs($error)}]
        if {[dict get $pair bad]} {
            if {$set_at eq "" || $magnitude < $set_at} {
                set set_at $magnitude
            }
        } elseif {$clear eq "" || $magnitude > $clear} {
            set clear $magnitude
        }
    }
    if {$clear eq "" || $set_at eq ""} {
        error "win_bad is [expr {$clear eq "" ? "never clear" : "never set"}] with fb $side"
    }
    if {$clear >= $set_at} {
        error [format "win_bad is set at %.1f ps but clear at %.1f ps with fb %s" \
            [expr {$set_at * 1e12}] [expr {$clear * 1e12}] $side]
    }
    return [list $clear $set_at]
}

# Rising delays from each edge of one signal to the next of another
proc logic_fit::edge_delays {from_edges to_edges after} {
    set delays {}
    foreach edge $to_edges {
        if {$edge <= $after} {
            continue
        }
        lappend delays [expr {$edge - [loop_fit::last_before $from_edges $edge]}]
    }
    if {![llength $delays]} {
        error "no edge to time after [format %.4g $after] s"
    }
    return $delays
}

proc logic_fit::mean {values} {
    if {![llength $values]} {
        error "the mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Clock and fb_div2 delays of a lock window run, after the first pair
proc logic_fit::window_delays {path vdd after} {
    set rows [loop_fit::read_table $path 9]
    set times [loop_fit::column $rows 0]
    set half [expr {$vdd / 2.0}]
    set ref [loop_fit::crossings $times [loop_fit::column $rows 1] $half rise]
    set fb [loop_fit::crossings $times [loop_fit::column $rows 2] $half rise]
    set fb_div2 [loop_fit::crossings $times [loop_fit::column $rows 6] $half rise]
    set clk_logic [loop_fit::crossings $times [loop_fit::column $rows 7] $half rise]
    return [dict create fb_div2 [edge_delays $fb $fb_div2 $after] clk_logic [edge_delays $ref $clk_logic $after]]
}

# Chain timing from the chain deck
proc logic_fit::chain_timing {path vdd window_start} {
    set rows [loop_fit::read_table $path 8]
    set times [loop_fit::column $rows 0]
    set half [expr {$vdd / 2.0}]
    foreach {name index threshold} [list tank 1 0.0 div2_cml 2 0.0 div2 3 $half div4 4 $half fb 5 $half ref 6 $half] {
        set edges($name) [loop_fit::crossings $times [loop_fit::column $rows $index] $threshold rise]
    }
    set reset_falls [loop_fit::crossings $times [loop_fit::column $rows 7] $half fall]
    if {[llength $reset_falls] != 1} {
        error "chain_rst falls [llength $reset_falls] times in the chain deck, not once"
    }
    set reset_fall [lindex $reset_falls 0]
    if {[catch {loop_fit::first_after $edges(fb) $reset_fall} first_fb]} {
        error "no fb edge after chain_rst falls before the chain deck stops"
    }

    # The first fb edge takes the same path as every later one, so its delay is the steady one
    set stages {}
    foreach name {fb div4 div2 div2_cml tank} {
        lappend stages $edges($name)
    }
    set frequency [loop_fit::window_frequency $times [loop_fit::column $rows 1] $window_start $first_fb]
    set cycles [amplitude_result::cycle_amplitudes $rows $window_start $first_fb]
    set sum 0.0
    foreach cycle $cycles {
        set sum [expr {$sum + [lindex $cycle 2]}]
    }
    return [dict create \
        release_delay [expr {$first_fb - $reset_fall}] \
        steady_delay [loop_fit::chain_delay $stages $first_fb] \
        retime_delay [expr {$reset_fall - [loop_fit::last_before $edges(ref) $reset_fall]}] \
        frequency $frequency amplitude [expr {$sum / [llength $cycles]}] \
        step_correction [step_correction $frequency $times $window_start $first_fb]]
}

# Part netlists of the fit decks, cut from the top level
# Returns a dict of part name to its path and text.
proc logic_fit::write_parts {fit_dir} {
    variable root
    set top [file join $root circuits coilclk.spice]
    set parts [dict create \
        tuning [list {vref_bias vco_core coil peak_detector cml_div2} \
            {vdd vss vdd_vco vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 det_en ldo_en}] \
        chain [list {vref_bias ref_buffer pfd div_release vco_core coil peak_detector cml_div2 cml_to_cmos
                     tspc_div2* cmos_div2* output_buffer tspc_dff} \
            {vdd vss vdd_vco ref_in vctrl div_rst band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
             det_en ldo_en out_sel1 out_sel0 clk_outp clk_outn}] \
        window [list {vref_bias ref_buffer pfd charge_pump loop_filter div_release {cmos_div2 2 ref}
                      {cmos_div2 2 fb} tspc_dff} \
            {vdd vss ref_in div4 fbr div_rst hold cp_en icp_sel1 icp_sel0 ldo_en vctrl win_bad}] \
        pump [list {vref_bias charge_pump} \
            {vdd vss ldo_en up upb dn dnb cp_en hold icp_sel1 icp_sel0 vctrl}]]
    set result {}
    dict for {name spec} $parts {
        set text [loop_fit::part_netlist $top coilclk ${name}_part {*}$spec]
        set path [file join $fit_dir ${name}_part.spice]
        write_file $path $text
        dict set result $name [dict create path $path text $text]
    }
    return $result
}

# Write and start one tuning run
# Returns the run and its schedule.
proc logic_fit::start_tuning {folder steps header netlist part vdd} {
    variable templates
    variable step
    set schedule [tuning_schedule $steps $vdd]
    file mkdir $folder
    set deck [file join $folder tuning.sp]
    write_deck [file join $templates fit_tuning.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ $part \
        @CODES@ [string trimright [dict get $schedule codes]] \
        @VCTRL@ [dict get $schedule vctrl] \
        @STOP@ [format %.4e [dict get $schedule stop]] @STEP@ [format %.3e $step]]
    return [list [start_deck $deck] $schedule]
}

# Phase errors of the first lock window run, falling
proc logic_fit::first_window_errors {} {
    variable window_first
    set errors {}
    foreach magnitude $window_first {
        lappend errors $magnitude
    }
    foreach magnitude [lreverse $window_first] {
        lappend errors [expr {-$magnitude}]
    }
    return [lsort -real -decreasing $errors]
}

# Write and start the chain deck in one band at a tail code and control voltage
# It stops 32 tank periods and a little more after the releasing edge, past the first fb edge at
# tt; slower corners need a longer overrun. Returns the run and the start of the window in which
# the chain's tank frequency and amplitude are read.
proc logic_fit::start_chain {folder header netlist part vdd band code vctrl {overrun 0.2e-9}} {
    variable templates
    variable step
    file mkdir $folder
    set release_edge 3.5e-9
    set period [expr {1.0 / 6.4e9}]
    set chain_stop [expr {$release_edge + 0.15e-9 + 32 * $period + $overrun}]
    set reference [list 0 0 0.45e-9 0 0.55e-9 $vdd 1.45e-9 $vdd 1.55e-9 0 \
        [expr {$release_edge - 50e-12}] 0 [expr {$release_edge + 50e-12}] $vdd \
        [expr {$release_edge + 2.45e-9}] $vdd [expr {$release_edge + 2.55e-9}] 0]
    set deck [file join $folder chain.sp]
    write_deck [file join $templates fit_chain.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ $part \
        @REFERENCE@ [join [lmap value $reference {format %.4e $value}]] \
        @RELEASE@ 1.8e-9 @RELEASE_END@ 1.85e-9 \
        @BAND@ $band @TAIL@ $code @VCTRL@ [format %.6f $vctrl] \
        @STOP@ [format %.4e $chain_stop] @STEP@ [format %.3e $step]]
    return [list [start_deck $deck] [expr {$release_edge - 0.5e-9}]]
}

# Write and start the pump sweeps at the reset current code
proc logic_fit::start_pump {folder header netlist part vdd} {
    variable templates
    variable pump_low
    variable pump_high
    variable pump_step
    file mkdir $folder
    set deck [file join $folder pump.sp]
    write_deck [file join $templates fit_pump.sp] $deck [list \
        @HEADER@ $header @NETLIST@ $netlist @PART@ $part @VDD@ $vdd \
        @VLOW@ $pump_low @VHIGH@ $pump_high @VSTEP@ $pump_step]
    return [start_deck $deck]
}

# Up and down currents of a finished pump sweep
proc logic_fit::read_pump {folder} {
    variable pump_low
    variable pump_high
    return [pump_currents [file join $folder pump_up.txt] [file join $folder pump_down.txt] $pump_low $pump_high]
}

# Readable dump of the model
proc logic_fit::dump {path result notes} {
    set text "# Behavioural model of the logic bench, fitted at this corner\n\n"
    append text "## Oscillator, 1/f^2 = p0 + c0 b0 + c1 b1 + c2 b2 + c3 b3 + q1 v + q2 v^2 + q3 v^3 + h A\n"
    dict for {name value} [dict get $result inv_f2] {
        append text [format "%-10s %.6e\n" $name $value]
    }
    append text "\n## Amplitude at vctrl 0.6 V (V), one row a band\n"
    set amplitude [dict get $result amplitude]
    append text [format "%-6s" band]
    foreach code [dict get $amplitude codes] {
        append text [format " %7s" "code$code"]
    }
    append text "\n"
    foreach band [dict get $amplitude bands] row [dict get $amplitude table] {
        append text [format "%-6d" $band]
        foreach value $row {
            append text [format " %7.4f" $value]
        }
        append text "\n"
    }
    append text "\n## Pump at the reset current code\n"
    append text "# vctrl_v up_ua down_ua\n"
    set pump [dict get $result pump]
    foreach v [dict get $pump vctrl] up [dict get $pump up] down [dict get $pump down] {
        append text [format "%.3f %8.2f %8.2f\n" $v [expr {$up * 1e6}] [expr {$down * 1e6}]]
    }
    append text "\n## PFD (s)\n"
    dict for {name value} [dict get $result pfd] {
        append text [format "%-20s %.4e\n" $name $value]
    }
    append text "\n## Dividers (s) and varactor (F)\n"
    dict for {name value} [dict get $result divider] {
        append text [format "%-20s %.4e\n" $name $value]
    }
    append text [format "\nvpreset_v %.5f\ncpu_s %.1f\n" [dict get $result vpreset] [dict get $result cpu]]
    append text "\n## Measurements\n$notes"
    write_file $path $text
}

# Run every deck of the fit step under run_dir/fit and return the model
# Decks still running when a step fails are stopped.
proc logic_fit::measure {run_dir header netlist vdd} {
    if {[catch {measure_decks $run_dir $header $netlist $vdd} result options]} {
        stop_running
        return -options $options $result
    }
    return $result
}

proc logic_fit::measure_decks {run_dir header netlist vdd} {
    variable vctrl_middle
    variable vctrl_levels
    variable check_band
    variable reset_tail
    variable table_codes
    variable window_runs
    variable window_split
    variable amplitude_floor
    variable amplitude_ceiling
    variable fit_tolerance
    variable check_tolerance
    variable total_cpu 0.0

    foreach file [list $header $netlist] {
        if {![file exists $file]} {
            error "no such file: $file"
        }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a voltage"
    }
    set fit_dir [file join $run_dir fit]
    file mkdir $fit_dir
    set notes ""
    set cpu_parts {}

    # Write the part netlists
    dict for {name part} [write_parts $fit_dir] {
        set part_text($name) [dict get $part text]
        set part_file($name) [dict get $part path]
    }

    # Tuning runs
    set runs {}
    set tuning [tuning_steps]
    dict for {name steps} $tuning {
        lassign [start_tuning [file join $fit_dir tuning_$name] $steps $header $netlist $part_file(tuning) $vdd] \
            run schedule($name)
        dict set runs tuning_$name $run
    }

    # Lock window, first run, beside the tuning runs
    set window_offset 0.0
    set window_pairs {}
    set window_cpu 0.0
    set errors [first_window_errors]
    set intended($fit_dir/window_1) $errors
    dict set runs window_1 [start_deck [window_deck [file join $fit_dir window_1] $errors \
        $header $netlist $part_file(window) $vdd $window_offset]]

    # Read the tuning runs
    set windows {}
    foreach name [dict keys $tuning] {
        set cpu [finish_deck [dict get $runs tuning_$name]]
        dict set cpu_parts tuning_$name $cpu
        set path [file join $fit_dir tuning_$name tuning_tank.txt]
        set measured($name) [read_windows $path [dict get $schedule($name) windows]]
        set windows [concat $windows $measured($name)]
    }
    set vpreset [deck_figure [file join $fit_dir tuning_table tuning.log] vref_v]

    # Fit the oscillator on the windows within the amplitude range, the check band's left out
    set fit_points {}
    set check_points {}
    set rows [loop_fit::read_table [file join $fit_dir tuning_table tuning_tank.txt] 3]
    set corrections {}
    set outside_points {}
    foreach window $windows {
        set level [dict get $window amplitude]
        if {[dict get $window role] eq "check"} {
            lappend check_points $window
        } elseif {$level < $amplitude_floor || $level > $amplitude_ceiling} {
            dict set window role outside
            lappend outside_points $window
        } else {
            lappend fit_points $window
        }
    }
    # Step bias: the trapezoidal correction of the table run's windows, taken to 6.4 GHz
    set table_times [loop_fit::column $rows 0]
    foreach window $measured(table) {
        set frequency [dict get $window frequency]
        set correction [step_correction $frequency $table_times [dict get $window start] [dict get $window stop]]
        lappend corrections [expr {$correction * (6.4e9 / $frequency) ** 2}]
    }
    set fit [fit_inv_f2 $fit_points]
    set vmin [tcl::mathfunc::min $vctrl_middle {*}$vctrl_levels]
    set vmax [tcl::mathfunc::max $vctrl_middle {*}$vctrl_levels]
    dict set fit vmin $vmin
    dict set fit vmax $vmax
    dict set fit step_bias [mean $corrections]
    check_fit $fit $vmin $vmax
    set fit_residuals [residuals $fit $fit_points]
    set check_residuals [residuals $fit $check_points]
    set outside_residuals [residuals $fit $outside_points]
    set fit_worst [largest_magnitude $fit_residuals]
    set check_worst [largest_magnitude $check_residuals]
    say [format "oscillator fit: %d windows within %.3f%%, band %d within %.3f%%" \
        [llength $fit_points] [expr {100 * $fit_worst}] $check_band [expr {100 * $check_worst}]]

    append notes "# Tuning windows: role band code vctrl_v amplitude_v freq_ghz residual_pct\n"
    append notes [format "# Roles table, vctrl and bit are fitted, outside lies beyond %.2f-%.2f V, check is never fitted\n" \
        $amplitude_floor $amplitude_ceiling]
    foreach window [concat $fit_points $outside_points $check_points] \
        residual [concat $fit_residuals $outside_residuals $check_residuals] {
        append notes [format "%-6s %2d %2d %.3f %.4f %.5f %+.3f\n" [dict get $window role] [dict get $window band] \
            [dict get $window code] [dict get $window vctrl] [dict get $window amplitude] \
            [expr {[dict get $window frequency] / 1e9}] [expr {100 * $residual}]]
    }

    # Amplitude table
    set amplitude [amplitude_table $windows {0 15} $table_codes]
    set interpolation 0.0
    foreach row [dict get $amplitude table] {
        set interpolation [expr {max($interpolation, [interpolation_error [dict get $amplitude codes] $row 0.5 0.9])}]
    }
    append notes [format "Estimated worst linear interpolation error of the table at 0.5-0.9 V: %.2f%%\n" \
        [expr {100 * $interpolation}]]

    # Compare the table with the bands it interpolates
    append notes "# Amplitude of bands between the table's: band code measured_v table_v error_pct\n"
    foreach window $windows {
        set band [dict get $window band]
        if {$band in [dict get $amplitude bands] || [dict get $window vctrl] != $vctrl_middle} {
            continue
        }
        set table_value [table_amplitude $amplitude $band [dict get $window code]]
        append notes [format "%2d %2d %.4f %.4f %+.2f\n" $band [dict get $window code] [dict get $window amplitude] \
            $table_value [expr {100 * ($table_value / [dict get $window amplitude] - 1)}]]
    }

    # Varactor charge against control voltage, its slope at the middle less the wiring
    set staircase [varactor_charge [file join $fit_dir tuning_table tuning_tank.txt] $measured(table)]
    set charge_fit [loop_fit::polyfit [dict get $staircase voltages] [dict get $staircase charges] 3]
    set wiring [wiring_capacitance $part_text(tuning) vctrl]
    set c_varactor [expr {[loop_fit::polyval [loop_fit::polyder $charge_fit] $vctrl_middle] - $wiring}]
    if {$c_varactor <= 0} {
        error [format "the varactor reads %.4g F on vctrl" $c_varactor]
    }
    append notes "# Staircase steps on vctrl, wiring included: from_v to_v capacitance_ff\n"
    foreach item [dict get $staircase steps] {
        append notes [format "%.3f %.3f %.2f\n" {*}[lrange $item 0 1] [expr {[lindex $item 2] * 1e15}]]
    }
    append notes [format "Wiring on vctrl in the part: %.1f fF\n" [expr {$wiring * 1e15}]]

    # Chain deck in the band that reaches 6.4 GHz nearest the middle at the reset code
    lassign [chain_band $fit $amplitude $reset_tail 6.4e9 $vctrl_middle] near_band near_vctrl
    set chain_dir [file join $fit_dir chain]
    lassign [start_chain $chain_dir $header $netlist $part_file(chain) $vdd $near_band $reset_tail $near_vctrl] \
        run chain_window
    dict set runs chain $run

    # Pump sweeps beside the chain deck
    set pump_dir [file join $fit_dir pump]
    dict set runs pump [start_pump $pump_dir $header $netlist $part_file(pump) $vdd]

    # Lock window: narrow the bracket on both sides, one run at a time
    for {set run 1} {$run <= $window_runs} {incr run} {
        set folder [file join $fit_dir window_$run]
        set cpu [finish_deck [dict get $runs window_$run]]
        set window_cpu [expr {$window_cpu + $cpu}]
        set pairs [window_pairs [file join $folder window_edges.txt] $vdd]
        set window_pairs [concat $window_pairs $pairs]
        set shifts {}
        foreach pair $pairs intended_error $intended($folder) {
            lappend shifts [expr {[dict get $pair error] - $intended_error}]
        }
        if {[llength $pairs] != [llength $intended($folder)]} {
            error "window run $run holds [llength $pairs] pairs for [llength $intended($folder)] placed edges"
        }
        set window_offset [expr {$window_offset - [mean $shifts]}]
        set late [window_bracket $window_pairs late]
        set early [window_bracket $window_pairs early]
        say [format "window run %d: fb late %.1f-%.1f ps, fb early %.1f-%.1f ps" $run \
            {*}[lmap value [concat $late $early] {expr {$value * 1e12}}]]
        if {$run == $window_runs} {
            break
        }
        set errors {}
        for {set k 1} {$k < $window_split} {incr k} {
            lappend errors [expr {[lindex $late 0] + ([lindex $late 1] - [lindex $late 0]) * $k / double($window_split)}]
            lappend errors [expr {-([lindex $early 0] + ([lindex $early 1] - [lindex $early 0]) * $k / double($window_split))}]
        }
        set errors [lsort -real -decreasing $errors]
        set next [file join $fit_dir window_[expr {$run + 1}]]
        set intended($next) $errors
        dict set runs window_[expr {$run + 1}] [start_deck [window_deck $next $errors \
            $header $netlist $part_file(window) $vdd $window_offset]]
    }
    dict set cpu_parts window $window_cpu

    # PFD and divider delays from the lock window runs
    set ref_to_up {}
    set fb_to_dn {}
    set reset_pulses {}
    foreach pair $window_pairs {
        lappend ref_to_up [dict get $pair ref_to_up]
        lappend fb_to_dn [dict get $pair fb_to_dn]
        lappend reset_pulses [dict get $pair reset_pulse]
    }
    set late [window_bracket $window_pairs late]
    set early [window_bracket $window_pairs early]
    set pfd [dict create \
        clk_to_out [mean [concat $ref_to_up $fb_to_dn]] \
        reset_pulse [mean $reset_pulses] \
        window_early [mean $early] \
        window_late [mean $late]]
    set first_pair [dict get [lindex $window_pairs 0] ref]
    set delays [window_delays [file join $fit_dir window_1 window_edges.txt] $vdd $first_pair]
    append notes [format "PFD: ref to up %.1f ps, fb to dn %.1f ps, reset pulse %.1f-%.1f ps over %d pairs\n" \
        [expr {[mean $ref_to_up] * 1e12}] [expr {[mean $fb_to_dn] * 1e12}] \
        [expr {[tcl::mathfunc::min {*}$reset_pulses] * 1e12}] [expr {[tcl::mathfunc::max {*}$reset_pulses] * 1e12}] \
        [llength $window_pairs]]
    append notes [format "Window brackets: fb late %.1f-%.1f ps, fb early %.1f-%.1f ps\n" \
        {*}[lmap value [concat $late $early] {expr {$value * 1e12}}]]

    # Chain and pump results
    set cpu [finish_deck [dict get $runs chain]]
    dict set cpu_parts chain $cpu
    set chain [chain_timing [file join $chain_dir chain_edges.txt] $vdd $chain_window]
    set chain_point [dict create band $near_band vctrl $near_vctrl amplitude [dict get $chain amplitude] \
        frequency [dict get $chain frequency]]
    set chain_residual [lindex [residuals $fit [list $chain_point]] 0]
    set table_residual [expr {[model_frequency $fit $near_band $near_vctrl [table_amplitude $amplitude $near_band $reset_tail]] \
        / [dict get $chain frequency] - 1}]
    say [format "chain deck in band %d at %.4f V: %.5f GHz, fit %+.3f%% (%+.3f%% from the table's amplitude)" \
        $near_band $near_vctrl [expr {[dict get $chain frequency] / 1e9}] [expr {100 * $chain_residual}] \
        [expr {100 * $table_residual}]]
    append notes [format "Chain deck: band %d, code %d, %.4f V, %.4f V amplitude (table %.4f V), %.5f GHz, fit %+.3f%%, with the table's amplitude %+.3f%%\n" \
        $near_band $reset_tail $near_vctrl [dict get $chain amplitude] [table_amplitude $amplitude $near_band $reset_tail] \
        [expr {[dict get $chain frequency] / 1e9}] [expr {100 * $chain_residual}] [expr {100 * $table_residual}]]
    set cpu [finish_deck [dict get $runs pump]]
    dict set cpu_parts pump $cpu
    set pump [read_pump $pump_dir]
    append notes [format "vref in the pump sweeps %.5f V, at the table run's operating point %.5f V\n" \
        [dict get $pump vref] $vpreset]
    if {abs([dict get $pump vref] - $vpreset) > 1e-3} {
        error [format "vref differs between the pump sweeps (%.4f V) and the tuning run (%.4f V)" \
            [dict get $pump vref] $vpreset]
    }
    dict unset pump vref

    set divider [dict create \
        release_delay [dict get $chain release_delay] \
        steady_delay [dict get $chain steady_delay] \
        fb_div2_delay [mean [dict get $delays fb_div2]] \
        logic_clock_delay [mean [dict get $delays clk_logic]] \
        retime_delay [dict get $chain retime_delay] \
        cvaractor $c_varactor]

    append notes "CPU s by part:"
    dict for {name cpu} $cpu_parts {
        append notes [format " %s %.1f" $name $cpu]
    }
    append notes "\n"
    set result [dict create inv_f2 $fit amplitude $amplitude pump $pump pfd $pfd divider $divider \
        vpreset $vpreset cpu $total_cpu]
    dump [file join $fit_dir logic_model.txt] $result $notes
    say [format "fit step took %.1f CPU s" $total_cpu]

    # Judge the oscillator fit, with the band it did not fit and the chain deck, once the dump is written
    set check_worst [expr {max($check_worst, abs($chain_residual))}]
    if {$fit_worst > $fit_tolerance} {
        error [format "the oscillator fit misses a fitted window by %.3f%%" [expr {100 * $fit_worst}]]
    }
    if {$check_worst > $check_tolerance} {
        error [format "the oscillator fit misses an unfitted band by %.3f%%" [expr {100 * $check_worst}]]
    }
    return $result
}
