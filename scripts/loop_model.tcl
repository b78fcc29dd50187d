# Behavioural loop against the ten transistor cycles

source [file join [file dirname [file normalize [info script]]] loop_cycles.tcl]

namespace eval loop_model {
    # Smallest first-pair error that the share is judged on
    # Each side reads its edges to about 1 ps, so a 25 ps step keeps that reading under a tenth
    # of the step and under half the 20% allowance.
    variable floor 25e-12

    # Largest miss of the model's first pair against the transistors'
    variable first_tolerance 1e-12

    # Cycles compared after the first pair
    variable min_cycles 10

    variable start_keys {release_s window_start_s f_before_hz vctrl_start_v zero_start_v}
}

proc loop_model::say {message} {
    puts stderr "loop_model: $message"
}

proc loop_model::number {value what} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

# Start state and pair errors written by the ten-cycle measurement
# Lines hold a name and a number, or "pair", its index and its error in s.
proc loop_model::read_start {path} {
    variable start_keys
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set start {}
    set errors {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set name [lindex $fields 0]
        if {$name eq "pair" && [llength $fields] == 3} {
            set index [lindex $fields 1]
            if {![string is integer -strict $index] || $index != [llength $errors]} {
                error "$path line $line_number: pair '$index' out of order"
            }
            lappend errors [number [lindex $fields 2] "$path line $line_number: error"]
        } elseif {$name in $start_keys && [llength $fields] == 2} {
            if {[dict exists $start $name]} {
                error "$path line $line_number: $name given twice"
            }
            dict set start $name [number [lindex $fields 1] "$path line $line_number: $name"]
        } else {
            error "$path line $line_number: can't read '[string range $line 0 60]'"
        }
    }
    foreach name $start_keys {
        if {![dict exists $start $name]} {
            error "$path gives no $name"
        }
    }
    if {![llength $errors]} {
        error "$path gives no pair"
    }
    dict set start errors $errors
    return $start
}

# Worst difference of the model's pair errors from the transistors', as a share of the step
# Both lists start with the first pair after release, whose transistor error is the step. The
# model starts from that pair, so it must match it; every later pair is compared.
proc loop_model::agreement {transistor model {floor ""} {first_tolerance ""} {min_cycles ""}} {
    foreach name {floor first_tolerance min_cycles} {
        if {[set $name] eq ""} {
            set $name [set [namespace current]::$name]
        }
    }
    foreach name {transistor model} {
        foreach value [set $name] {
            number $value "$name pair error"
        }
    }
    if {[llength $transistor] != [llength $model]} {
        error "[llength $transistor] transistor pairs against [llength $model] model pairs"
    }
    if {[llength $transistor] < $min_cycles + 1} {
        error "[llength $transistor] pairs, the first and $min_cycles more are needed"
    }
    set step [lindex $transistor 0]
    if {abs($step) < $floor} {
        error [format "the first pair's error of %.1f ps is below the %.0f ps floor" \
            [expr {$step * 1e12}] [expr {$floor * 1e12}]]
    }
    set first_miss [expr {[lindex $model 0] - $step}]
    if {abs($first_miss) > $first_tolerance} {
        error [format "the model's first pair is %.2f ps from the transistors'" [expr {$first_miss * 1e12}]]
    }
    set worst 0.0
    set worst_pair 0
    for {set k 1} {$k < [llength $transistor]} {incr k} {
        set difference [expr {abs([lindex $model $k] - [lindex $transistor $k])}]
        if {$difference > $worst || $worst_pair == 0} {
            set worst $difference
            set worst_pair $k
        }
    }
    return [dict create error_pct [expr {100.0 * $worst / abs($step)}] worst_s $worst \
        worst_pair $worst_pair step_s $step last [expr {$worst_pair == [llength $transistor] - 1}]]
}

# Control voltage while no pump pulse flows, as C2 shares its charge with C1 through R
proc loop_model::relaxed {filter vctrl0 zero0 t} {
    dict with filter {}
    set sum [expr {$c1 + $c2}]
    set tau [expr {$r * $c1 * $c2 / $sum}]
    return [expr {($c1 * $zero0 + $c2 * $vctrl0) / $sum + $c1 / $sum * ($vctrl0 - $zero0) * exp(-$t / $tau)}]
}

proc loop_model::curve {coefficients vmin vmax v} {
    set v [expr {min(max($v, $vmin), $vmax)}]
    return [loop_fit::polyval $coefficients $v]
}

# Integral of the oscillator frequency over the relaxation, in cycles, by Simpson's rule
# A drift, as time and Hz pairs, adds its own integral.
proc loop_model::cycles {coefficients vmin vmax filter vctrl0 zero0 from to {intervals 400} {drift {}}} {
    if {$to <= $from} {
        error "no time from $from to $to s"
    }
    set h [expr {($to - $from) / double($intervals)}]
    set sum 0.0
    for {set n 0} {$n <= $intervals} {incr n} {
        set t [expr {$from + $n * $h}]
        set weight [expr {$n == 0 || $n == $intervals ? 1 : ($n % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * [curve $coefficients $vmin $vmax [relaxed $filter $vctrl0 $zero0 $t]]}]
    }
    set total [expr {$sum * $h / 3.0}]
    if {[llength $drift]} {
        set total [expr {$total + [drift_cycles $drift $from $to]}]
    }
    return $total
}

# Tuning curve moved to the measured frequency
# The fitted curve keeps its gain, and its constant term moves so that the mean frequency over
# the window before release, along the model's own relaxation of vctrl and with its drift, is
# the one measured.
proc loop_model::anchored {coefficients vmin vmax filter vctrl0 zero0 window frequency {drift {}}} {
    set mean [expr {[cycles $coefficients $vmin $vmax $filter $vctrl0 $zero0 0.0 $window 400 $drift] / $window}]
    lset coefficients 0 [expr {[lindex $coefficients 0] + $frequency - $mean}]
    return $coefficients
}

# Start phase of the divided state that puts the first fb edge at a time
# fb rises as the state, less the chain delay's rotation, passes 3 pi/2.
proc loop_model::start_phase {coefficients vmin vmax filter vctrl0 zero0 first_fb divide delay {drift {}}} {
    set pi [expr {acos(-1)}]
    set turns [expr {[cycles $coefficients $vmin $vmax $filter $vctrl0 $zero0 0.0 $first_fb 400 $drift] / $divide}]
    set frequency [expr {[curve $coefficients $vmin $vmax [relaxed $filter $vctrl0 $zero0 $first_fb]]
                         + [drift_at $drift $first_fb]}]
    set theta [expr {2 * $pi * $frequency / $divide * $delay}]
    set phase [expr {1.5 * $pi + $theta - 2 * $pi * $turns}]
    return [expr {$phase - 2 * $pi * floor($phase / (2 * $pi))}]
}

# Reference for the d_source, rising at each edge and falling half a period later
proc loop_model::reference_text {edges period} {
    set text "* ref\n0 0s\n"
    set last 0.0
    foreach edge $edges {
        if {$edge <= $last} {
            error "reference edges must rise after time zero and after each other"
        }
        append text [format "%.6e 1s\n%.6e 0s\n" $edge [expr {$edge + 0.5 * $period}]]
        set last [expr {$edge + 0.5 * $period}]
    }
    return $text
}

# Pair each ref edge after a time with the fb edge of the same order
proc loop_model::pair_errors {ref_edges fb_edges after} {
    set refs {}
    foreach t $ref_edges {
        if {$t > $after} {
            lappend refs $t
        }
    }
    set fbs {}
    foreach t $fb_edges {
        if {$t > $after} {
            lappend fbs $t
        }
    }
    set errors {}
    foreach ref $refs fb $fbs {
        if {$ref eq "" || $fb eq ""} {
            break
        }
        lappend errors [expr {$fb - $ref}]
    }
    return $errors
}

# Edges, pair errors and the oscillator's mean frequency over the window from a model run
# A reference edge is where its view starts to rise, and an fb edge where the model's own fb
# crosses half the supply, ahead of the bridge that feeds the PFD.
proc loop_model::read_run {path vdd window divide} {
    set table [loop_cycles::read_table $path {time v(ref_view) v(fb) v(vctrl) v(zero) v(vco_i) v(vco_q)} first]
    set times [dict get $table time]
    set ref_edges [loop_cycles::crossings $times [dict get $table v(ref_view)] [expr {0.01 * $vdd}] rise]
    set fb_edges [loop_cycles::crossings $times [dict get $table v(fb)] [expr {0.5 * $vdd}] rise]
    if {$window <= [lindex $times 0] || $window >= [lindex $times end]} {
        error "the model run does not cover the window of [format %.3g $window] s"
    }

    # Turn of the divided state over the window, unwrapped at every time point
    set pi [expr {acos(-1)}]
    set turned 0.0
    set previous ""
    foreach t $times i [dict get $table v(vco_i)] q [dict get $table v(vco_q)] {
        if {$t > $window} {
            break
        }
        set angle [expr {atan2($q, $i)}]
        if {$previous ne ""} {
            set step [expr {$angle - $previous}]
            set step [expr {$step - 2 * $pi * round($step / (2 * $pi))}]
            set turned [expr {$turned + $step}]
        }
        set previous $angle
    }
    set i_end [loop_cycles::value_at $times [dict get $table v(vco_i)] $window]
    set q_end [loop_cycles::value_at $times [dict get $table v(vco_q)] $window]
    set step [expr {atan2($q_end, $i_end) - $previous}]
    set turned [expr {$turned + $step - 2 * $pi * round($step / (2 * $pi))}]

    return [dict create \
        errors [pair_errors $ref_edges $fb_edges $window] \
        frequency [expr {$divide * $turned / (2 * $pi * $window)}] \
        vctrl_release [loop_cycles::value_at $times [dict get $table v(vctrl)] $window] \
        zero_release [loop_cycles::value_at $times [dict get $table v(zero)] $window]]
}

# Net pump charge of each PFD pair
# pairs lists dicts with the ref and fb edge of each pair. The charge is read midway between
# neighbouring pairs, and half a reference period before the first and after the last, so each
# reading spans one pair's pulses and their tails.
proc loop_model::pair_charges {pairs times charges period} {
    if {![llength $pairs]} {
        error "no pairs to read the pump's charge over"
    }
    set points [list [expr {min([dict get [lindex $pairs 0] ref], [dict get [lindex $pairs 0] fb]) - 0.5 * $period}]]
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        set previous [lindex $pairs $k-1]
        set next [lindex $pairs $k]
        lappend points [expr {(max([dict get $previous ref], [dict get $previous fb])
                               + min([dict get $next ref], [dict get $next fb])) / 2.0}]
    }
    set last [lindex $pairs end]
    lappend points [expr {max([dict get $last ref], [dict get $last fb]) + 0.5 * $period}]
    set readings {}
    foreach t $points {
        lappend readings [loop_cycles::value_at $times $charges $t]
    }
    set result {}
    for {set k 0} {$k < [llength $pairs]} {incr k} {
        lappend result [expr {[lindex $readings $k+1] - [lindex $readings $k]}]
    }
    return $result
}

# Line through the pump's charge against phase error, over the pairs within a range
# Returns the slope (A), the charge at zero error (C) and the pairs used.
proc loop_model::pump_line {errors charges low high {least 3}} {
    if {[llength $errors] != [llength $charges]} {
        error "[llength $errors] pair errors against [llength $charges] charges"
    }
    set xs {}
    set ys {}
    foreach x $errors y $charges {
        number $x "pair error"
        number $y "pair charge"
        if {$x >= $low && $x <= $high} {
            lappend xs $x
            lappend ys $y
        }
    }
    if {[llength $xs] < $least} {
        error [format "%d pairs between %.1f and %.1f ps, %d needed for the pump's line" \
            [llength $xs] [expr {$low * 1e12}] [expr {$high * 1e12}] $least]
    }
    lassign [loop_fit::line_fit $xs $ys] intercept slope
    if {$slope <= 0} {
        error [format "the pump's charge falls with the phase error (%.4g A)" $slope]
    }
    return [dict create slope $slope intercept $intercept pairs [llength $xs]]
}

# Oscillator drift against its tuning curve, relative to the window before release
# Each tank period gives a frequency and its mean vctrl, and the curve's frequency at that
# vctrl is taken off, so what is left moves with time alone. The means over bins of a given
# width, from the window's start on, are returned as time and Hz pairs, time counted from the
# window's start, less the mean over the window itself, to which the model is anchored.
proc loop_model::drift {times tank vctrl coefficients vmin vmax window_start window_end bin {least 4}} {
    foreach name {times tank vctrl} {
        foreach value [set $name] {
            number $value "drift run $name"
        }
    }
    if {[llength $tank] != [llength $times] || [llength $vctrl] != [llength $times]} {
        error "the drift run's columns differ in length"
    }
    if {$window_end <= $window_start || $bin <= 0} {
        error "no window from $window_start to $window_end s in bins of $bin s"
    }
    if {$window_start < [lindex $times 0] || $window_end >= [lindex $times end]} {
        error "the drift run does not cover the window from [format %.4g $window_start] s"
    }

    # Frequency of each tank period less the curve's at its mean vctrl
    # The mean comes from a running integral, because a run holds tens of thousands of points.
    set edges [loop_cycles::crossings $times $tank 0.0 rise]
    set integral [list 0.0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $vctrl 0 end-1] v1 [lrange $vctrl 1 end] {
        if {$t1 <= $t0} {
            error "the drift run's time does not rise at [format %.6g $t1] s"
        }
        lappend integral [expr {[lindex $integral end] + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    set centres {}
    set offsets {}
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        if {$to < $window_start} {
            continue
        }
        set v [expr {([loop_cycles::value_at $times $integral $to] - [loop_cycles::value_at $times $integral $from])
                     / ($to - $from)}]
        lappend centres [expr {0.5 * ($from + $to)}]
        lappend offsets [expr {1.0 / ($to - $from) - [curve $coefficients $vmin $vmax $v]}]
    }

    # Mean over the window, then over each bin after its start
    set reference [bin_mean $centres $offsets $window_start $window_end $least]
    set result {}
    for {set from $window_start} {$from + $bin <= [lindex $times end]} {set from [expr {$from + $bin}]} {
        set mean [bin_mean $centres $offsets $from [expr {$from + $bin}] $least]
        lappend result [expr {$from + 0.5 * $bin - $window_start}] [expr {$mean - $reference}]
    }
    if {[llength $result] < 4} {
        error "the drift run covers fewer than two bins after the window's start"
    }
    return $result
}

proc loop_model::bin_mean {centres values from to least} {
    set sum 0.0
    set count 0
    foreach t $centres value $values {
        if {$t >= $from && $t < $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count < $least} {
        error [format "%d tank periods from %.3f to %.3f ns, %d needed" $count [expr {$from * 1e9}] \
            [expr {$to * 1e9}] $least]
    }
    return [expr {$sum / $count}]
}

# Drift pairs as the points of a PWL source in MHz, held flat from time zero to the first
proc loop_model::drift_pwl {pairs} {
    if {[llength $pairs] < 4 || [llength $pairs] % 2} {
        error "a drift needs time and value pairs, at least two"
    }
    set text [format "0 %.6f" [expr {[lindex $pairs 1] * 1e-6}]]
    set last 0.0
    foreach {t value} $pairs {
        number $t "drift time"
        number $value "drift"
        if {$t <= $last} {
            error "drift times must rise after time zero"
        }
        append text [format " %.6e %.6f" $t [expr {$value * 1e-6}]]
        set last $t
    }
    return $text
}

# Drift at a time, on the line between its points and held flat outside them
proc loop_model::drift_at {pairs t} {
    if {![llength $pairs]} {
        return 0.0
    }
    lassign $pairs last_time last_value
    if {$t <= $last_time} {
        return $last_value
    }
    foreach {time value} [lrange $pairs 2 end] {
        if {$t <= $time} {
            return [expr {$last_value + ($value - $last_value) * ($t - $last_time) / ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $last_value
}

# Integral of the drift from one time to another, in cycles
proc loop_model::drift_cycles {pairs from to} {
    set times [list $from]
    foreach {time value} $pairs {
        if {$time > $from && $time < $to} {
            lappend times $time
        }
    }
    lappend times $to
    set total 0.0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        set total [expr {$total + 0.5 * ([drift_at $pairs $a] + [drift_at $pairs $b]) * ($b - $a)}]
    }
    return $total
}

# Mean frequency over a window, from the tank's rising zero crossings within it
proc loop_model::window_frequency {times tank from to {least 3}} {
    foreach name {times tank} {
        foreach value [set $name] {
            number $value "tank run $name"
        }
    }
    if {[llength $tank] != [llength $times]} {
        error "the tank run's columns differ in length"
    }
    if {$to <= $from} {
        error "no window from $from to $to s"
    }
    if {![llength $times] || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error [format "the tank run does not cover %.4g-%.4g s" $from $to]
    }
    set edges [loop_cycles::between [loop_cycles::crossings $times $tank 0.0 rise] $from $to]
    if {[llength $edges] < $least} {
        error [format "%d tank edges from %.3f to %.3f ns, %d needed" [llength $edges] \
            [expr {$from * 1e9}] [expr {$to * 1e9}] $least]
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Control voltage over the tank period around a time, and the filter's zero node at it
# The mean over one tank period removes the varactor's ripple, as the ten-cycle measurement does.
proc loop_model::start_state {times tank vctrl zero at} {
    foreach name {times tank vctrl zero} {
        if {[llength [set $name]] != [llength $times]} {
            error "the run's $name column differs in length"
        }
    }
    set around [loop_cycles::tank_period [loop_cycles::crossings $times $tank 0.0 rise] $at]
    if {$around eq "" || [lindex $around 0] < [lindex $times 0]} {
        error [format "no tank period around %.3f ns" [expr {$at * 1e9}]]
    }
    return [dict create vctrl [loop_cycles::average $times $vctrl {*}$around] \
        zero [loop_cycles::value_at $times $zero $at]]
}

# Largest excursion of the pair errors past a level, on the far side from the first pair
# The excursion is zero, at pair -1, when no pair passes the level. last is 1 when the largest
# excursion is at the last pair, so the response may go on past what was compared.
proc loop_model::overshoot {errors {level 0.0}} {
    foreach value $errors {
        number $value "pair error"
    }
    number $level "level"
    if {[llength $errors] < 2} {
        error "[llength $errors] pairs, an overshoot needs the first and one more"
    }
    set first [expr {[lindex $errors 0] - $level}]
    if {$first == 0} {
        error "the first pair sits on the level, so no side is defined"
    }
    set side [expr {$first > 0 ? 1.0 : -1.0}]
    set largest 0.0
    set pair -1
    for {set k 1} {$k < [llength $errors]} {incr k} {
        set past [expr {-$side * ([lindex $errors $k] - $level)}]
        if {$past > $largest} {
            set largest $past
            set pair $k
        }
    }
    return [dict create overshoot_s $largest pair $pair \
        pct [expr {100.0 * $largest / abs($first)}] \
        last [expr {$pair == [llength $errors] - 1}]]
}

# Final error over the last pairs, and the first pair from which every error stays within a
# window of it
proc loop_model::settling {errors window {settled 20}} {
    foreach value $errors {
        number $value "pair error"
    }
    if {$window <= 0} {
        error "a window of $window s"
    }
    set count [llength $errors]
    if {$count < 2 * $settled} {
        error "$count pairs, at least [expr {2 * $settled}] are needed to judge settling over the last $settled"
    }
    set final [expr {[tcl::mathop::+ {*}[lrange $errors end-[expr {$settled - 1}] end]] / double($settled)}]
    set first $count
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors $k] - $final) > $window} {
            break
        }
        set first $k
    }
    if {$count - $first < $settled} {
        error [format "the errors stay within %.1f ps of their final %.1f ps only over the last %d pairs, %d needed" \
            [expr {$window * 1e12}] [expr {$final * 1e12}] [expr {$count - $first}] $settled]
    }
    return [dict create final_s $final first_pair $first]
}

# Files of a whole transistor run of make loop that the model's comparison reads
proc loop_model::whole_inputs {folder} {
    if {![file isdirectory $folder]} {
        error "no whole transistor run in $folder; run make loop first"
    }
    set paths [dict create \
        header header.spice netlist cells.spice log command.log tuning tuning.txt \
        stimulus settle/loop.stim deck whole/lock/cycles.sp start whole/lock/cycles_start.txt \
        slow whole/lock/cycles_slow.txt]
    dict for {name path} $paths {
        set path [file join $folder $path]
        if {![file isfile $path] || [file size $path] == 0} {
            error "$path is missing or empty; run make loop first"
        }
        dict set paths $name $path
    }
    return $paths
}

# Figures printed as name = number in a log, each of the names given exactly once
proc loop_model::log_figures {path names} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {![llength $values]} {
            error "$path gives no $name"
        }
        if {[llength $values] > 2} {
            error "$path gives $name more than once"
        }
        dict set figures $name [number [lindex $values 1] "$path: $name"]
    }
    return $figures
}

# Transistor run's frequency before release less the drift run's, in Hz and %
proc loop_model::frequency_offset {transistors drift} {
    number $transistors "transistor frequency"
    number $drift "drift run frequency"
    if {$transistors <= 0 || $drift <= 0} {
        error "frequencies of $transistors and $drift Hz"
    }
    return [dict create hz [expr {$transistors - $drift}] pct [expr {100.0 * ($transistors / $drift - 1)}]]
}
