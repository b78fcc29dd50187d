# Loop bench fits and stimuli

namespace eval loop_fit {}

proc loop_fit::say {message} {
    puts stderr "loop_fit: $message"
}

# Read a table of numbers with a fixed column count
proc loop_fit::read_table {path columns} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set data [read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $data "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != $columns} {
            error "$path line $line_number: expected $columns numbers, found '[string range $line 0 60]'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $line_number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {![llength $rows]} {
        error "$path holds no data rows"
    }
    return $rows
}

# Take one column of a table
proc loop_fit::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# Interpolated crossings of a threshold, rising or falling
proc loop_fit::crossings {times values threshold {direction rise}} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set found {}
    set last_t ""
    foreach t $times v $values {
        if {$last_t ne ""} {
            set up [expr {$last_v < $threshold && $v >= $threshold}]
            set down [expr {$last_v > $threshold && $v <= $threshold}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$last_t + ($threshold - $last_v) * ($t - $last_t) / ($v - $last_v)}]
            }
        }
        set last_t $t
        set last_v $v
    }
    return $found
}

# Frequency from rising zero crossings in a window
# Trapezoidal steps of h read a frequency low by (omega h)^2/12, so the mean of h^2 over the
# window's own time points corrects it.
proc loop_fit::window_frequency {times values start stop} {
    set window_times {}
    set window_values {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    set edges [crossings $window_times $window_values 0.0 rise]
    if {[llength $edges] < 3} {
        error "only [llength $edges] rising crossings between $start and $stop s"
    }
    set frequency [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]

    set sum 0.0
    set count 0
    set previous ""
    foreach t $window_times {
        if {$previous ne ""} {
            set sum [expr {$sum + ($t - $previous) ** 2}]
            incr count
        }
        set previous $t
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    return [expr {$frequency * (1 + $omega ** 2 * ($sum / $count) / 12.0)}]
}

# Least-squares polynomial, coefficients from the constant term up
proc loop_fit::polyfit {xs ys order} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        error "polyfit: [llength $xs] x values against [llength $ys] y values"
    }
    if {$n <= $order} {
        error "polyfit: $n points can't fix order $order"
    }

    # Centre and scale x so the normal equations stay well conditioned
    set sum 0.0
    foreach x $xs { set sum [expr {$sum + $x}] }
    set centre [expr {$sum / $n}]
    set span 0.0
    foreach x $xs { set span [expr {max($span, abs($x - $centre))}] }
    if {$span == 0} {
        error "polyfit: every x value is the same"
    }

    # Build the normal equations
    set size [expr {$order + 1}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach x $xs y $ys {
        set u [expr {($x - $centre) / $span}]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $u ** ($i + $j)}]
            }
            set a($i,$size) [expr {$a($i,$size) + $y * $u ** $i}]
        }
    }

    # Solve by elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$k)) < 1e-300} {
            error "polyfit: singular system"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $a($k,$j)
            set a($k,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set value $a($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set value [expr {$value - $a($i,$j) * $scaled($j)}]
        }
        set scaled($i) [expr {$value / $a($i,$i)}]
    }

    # Expand back into powers of x
    set coefficients [lrepeat $size 0.0]
    for {set i 0} {$i < $size} {incr i} {
        for {set k 0} {$k <= $i} {incr k} {
            set term [expr {$scaled($i) * [binomial $i $k] * (-$centre) ** ($i - $k) / $span ** $i}]
            lset coefficients $k [expr {[lindex $coefficients $k] + $term}]
        }
    }
    return $coefficients
}

proc loop_fit::binomial {n k} {
    set result 1.0
    for {set i 1} {$i <= $k} {incr i} {
        set result [expr {$result * ($n - $k + $i) / $i}]
    }
    return $result
}

proc loop_fit::polyval {coefficients x} {
    set value 0.0
    foreach c [lreverse $coefficients] {
        set value [expr {$value * $x + $c}]
    }
    return $value
}

proc loop_fit::polyder {coefficients} {
    set derivative {}
    for {set i 1} {$i < [llength $coefficients]} {incr i} {
        lappend derivative [expr {$i * [lindex $coefficients $i]}]
    }
    if {![llength $derivative]} {
        return {0.0}
    }
    return $derivative
}

# Control voltage at which a fitted curve reaches a frequency
# Returns an empty string when the curve misses it inside the window. Of several crossings the
# one nearest the middle of the window is taken.
proc loop_fit::curve_crossing {coefficients target low high} {
    set points 400
    set best ""
    set middle [expr {($low + $high) / 2.0}]
    set x0 $low
    set y0 [expr {[polyval $coefficients $x0] - $target}]
    for {set n 1} {$n <= $points} {incr n} {
        set x1 [expr {$low + ($high - $low) * $n / double($points)}]
        set y1 [expr {[polyval $coefficients $x1] - $target}]
        if {$y0 == 0 || ($y0 < 0) != ($y1 < 0)} {
            set a $x0
            set b $x1
            set ya $y0
            for {set i 0} {$i < 60 && $ya != 0} {incr i} {
                set m [expr {($a + $b) / 2.0}]
                set ym [expr {[polyval $coefficients $m] - $target}]
                if {($ym < 0) == ($ya < 0)} {
                    set a $m
                    set ya $ym
                } else {
                    set b $m
                }
            }
            set root [expr {$ya == 0 ? $a : ($a + $b) / 2.0}]
            if {$best eq "" || abs($root - $middle) < abs($best - $middle)} {
                set best $root
            }
        }
        set x0 $x1
        set y0 $y1
    }
    return $best
}

# Band whose crossing lies nearest the middle of the window
# crossings is a dict of band to control voltage, with "" for a band that misses the target.
proc loop_fit::pick_band {crossings middle} {
    set best ""
    dict for {band voltage} $crossings {
        if {$voltage eq ""} {
            continue
        }
        if {$best eq "" || abs($voltage - $middle) < abs([dict get $crossings $best] - $middle)} {
            set best $band
        }
    }
    if {$best eq ""} {
        error "no band reaches the target inside the window"
    }
    return $best
}

# Whether the bands measured so far bracket the middle of the window
# A higher band code tunes lower, so its crossing sits at a higher control voltage. Returns the
# next band to measure, or "" once the nearest band is known.
proc loop_fit::next_band {crossings frequencies target middle} {
    set bands [lsort -integer [dict keys $crossings]]
    set below ""
    set above ""
    foreach band $bands {
        set voltage [dict get $crossings $band]
        if {$voltage eq ""} {
            # Decide the side from the frequency at the middle of the window
            set side [expr {[dict get $frequencies $band] > $target ? "low" : "high"}]
        } else {
            set side [expr {$voltage < $middle ? "low" : "high"}]
        }
        if {$side eq "low"} {
            set below $band
        } elseif {$above eq ""} {
            set above $band
        }
    }
    if {$below ne "" && $above ne ""} {
        return ""
    }
    if {$below eq ""} {
        set next [expr {[lindex $bands 0] - 1}]
    } else {
        set next [expr {[lindex $bands end] + 1}]
    }
    if {$next < 0 || $next > 15} {
        return ""
    }
    return $next
}

# Least-squares line through time and value pairs
proc loop_fit::line_fit {times values} {
    set n [llength $times]
    if {$n < 2} {
        error "a line needs two points, found $n"
    }
    set st 0.0
    set sv 0.0
    foreach t $times v $values {
        set st [expr {$st + $t}]
        set sv [expr {$sv + $v}]
    }
    set mt [expr {$st / $n}]
    set mv [expr {$sv / $n}]
    set stt 0.0
    set stv 0.0
    foreach t $times v $values {
        set stt [expr {$stt + ($t - $mt) ** 2}]
        set stv [expr {$stv + ($t - $mt) * ($v - $mv)}]
    }
    if {$stt == 0} {
        error "a line needs two distinct times"
    }
    set slope [expr {$stv / $stt}]
    return [list [expr {$mv - $slope * $mt}] $slope]
}

# Capacitance from the charge drawn by a voltage step
# The charge before and after the step is fitted by a line each, which removes leakage, the
# current into a slow branch and any ripple that averages out over the windows. Both lines are
# taken at the step's middle.
proc loop_fit::step_capacitance {times charges step_time dv settle window} {
    if {$dv == 0} {
        error "the step has no height"
    }
    foreach side {before after} {
        set ${side}_t {}
        set ${side}_q {}
    }
    set before_start [expr {$step_time - $settle - $window}]
    set before_stop [expr {$step_time - $settle}]
    set after_start [expr {$step_time + $settle}]
    set after_stop [expr {$step_time + $settle + $window}]
    foreach t $times q $charges {
        if {$t >= $before_start && $t <= $before_stop} {
            lappend before_t $t
            lappend before_q $q
        } elseif {$t >= $after_start && $t <= $after_stop} {
            lappend after_t $t
            lappend after_q $q
        }
    }
    if {[llength $before_t] < 10 || [llength $after_t] < 10} {
        error "too few points around the step at $step_time s"
    }
    lassign [line_fit $before_t $before_q] b0 b1
    lassign [line_fit $after_t $after_q] a0 a1
    return [expr {(($a0 + $a1 * $step_time) - ($b0 + $b1 * $step_time)) / $dv}]
}

# Running charge from a current, by the trapezoid rule
proc loop_fit::integrate {times currents} {
    set charges {}
    set total 0.0
    set last_t ""
    foreach t $times i $currents {
        if {$last_t ne ""} {
            set total [expr {$total + 0.5 * ($i + $last_i) * ($t - $last_t)}]
        }
        lappend charges $total
        set last_t $t
        set last_i $i
    }
    return $charges
}

# First edge after a time
proc loop_fit::first_after {edges time} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    error "no edge after [format %.4g $time] s"
}

# Latest edge before a time
proc loop_fit::last_before {edges time} {
    set found ""
    foreach edge $edges {
        if {$edge < $time} {
            set found $edge
        }
    }
    if {$found eq ""} {
        error "no edge before [format %.4g $time] s"
    }
    return $found
}

# Edge of a list nearest a time
proc loop_fit::nearest {edges time} {
    if {![llength $edges]} {
        error "no edges to compare with"
    }
    set best [lindex $edges 0]
    foreach edge $edges {
        if {abs($edge - $time) < abs($best - $time)} {
            set best $edge
        }
    }
    return $best
}

# Delay through a chain of stages by walking back from an output edge
# stages lists the rising-edge times of each stage from the output back to the first clock.
proc loop_fit::chain_delay {stages output_edge} {
    set edge $output_edge
    foreach clock [lrange $stages 1 end] {
        set edge [last_before $clock $edge]
    }
    return [expr {$output_edge - $edge}]
}

# Release figures from the reset fall, fb edges and ref edges
proc loop_fit::release_figures {reset_fall fb_edges ref_edges} {
    set first [first_after $fb_edges $reset_fall]
    set partner [nearest $ref_edges $first]
    return [dict create \
        release_delay [expr {$first - $reset_fall}] \
        release_error [expr {$first - $partner}] \
        first_fb $first]
}

# Reference source as a PWL value list with a phase step
# Edge n rises at first + n period; every edge after the releasing one moves by delta.
# With a fast period, edges come at that period until fast_until, which must lie on the
# reference's own grid, and the reference's own edges follow from there.
proc loop_fit::reference_pwl {first period edge high vdd stop release_index delta {fast_period 0} {fast_until 0}} {
    if {$period <= 0 || $edge <= 0 || $high <= $edge || $high + 2 * $edge >= $period + $delta} {
        error "reference shape doesn't fit: period $period, edge $edge, high $high, delta $delta"
    }
    set points [list 0 0]
    set n 0
    if {$fast_period > 0} {
        set fast_high [expr {0.5 * $fast_period - $edge}]
        set grid [expr {($fast_until - $first) / $period}]
        if {$fast_high <= $edge || $fast_period >= $period || abs($grid - round($grid)) > 1e-6 || $grid < 1} {
            error "fast reference doesn't fit: period $fast_period until $fast_until"
        }
        set n [expr {int(round($grid))}]
        if {$n > $release_index} {
            error "the fast reference runs past the releasing edge $release_index"
        }
        for {set m 0} {$first + ($m + 1) * $fast_period <= $fast_until + 1e-15} {incr m} {
            set start [expr {$first + $m * $fast_period}]
            lappend points $start 0 [expr {$start + $edge}] $vdd \
                [expr {$start + $edge + $fast_high}] $vdd [expr {$start + 2 * $edge + $fast_high}] 0
        }
    }
    while 1 {
        set start [expr {$first + $n * $period + ($n > $release_index ? $delta : 0.0)}]
        if {$start >= $stop} {
            break
        }
        lappend points $start 0 [expr {$start + $edge}] $vdd \
            [expr {$start + $edge + $high}] $vdd [expr {$start + 2 * $edge + $high}] 0
        incr n
    }
    if {$n <= $release_index + 1} {
        error "the reference stops before the edge after release $release_index"
    }
    set text ""
    foreach {t v} $points {
        append text [format " %.6e %g" $t $v]
    }
    return [string trim $text]
}

# Start phase of the behavioural state
# The state's delayed copy first rises through 3 pi/2 a chain delay after the state itself, so the
# state starts lead = release_delay - chain_delay short of that angle, modulo one turn. fb is armed
# a quarter period before the first edge, which needs a release delay over half a period.
proc loop_fit::start_phase {frequency divide release_delay chain_delay} {
    set period [expr {$divide / double($frequency)}]
    set lead [expr {$release_delay - $chain_delay}]
    if {$lead <= 0 || $release_delay <= 0.5 * $period} {
        error [format "release delay %.1f ps and chain delay %.1f ps leave no room to arm fb (period %.1f ps)" \
            [expr {$release_delay * 1e12}] [expr {$chain_delay * 1e12}] [expr {$period * 1e12}]]
    }
    set pi [expr {acos(-1)}]
    set phase [expr {1.5 * $pi - 2 * $pi * $lead / $period}]
    return [expr {$phase - 2 * $pi * floor($phase / (2 * $pi))}]
}

# Spread (largest less smallest) of the last count values
proc loop_fit::spread {values count} {
    if {$count < 1 || [llength $values] < $count} {
        error "[llength $values] values, $count needed for the spread"
    }
    set tail [lrange $values end-[expr {$count - 1}] end]
    return [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
}

# Index of the latest reference edge before a time
proc loop_fit::edge_index {first period time} {
    set index [expr {int(floor(($time - $first) / $period))}]
    if {$index < 0} {
        error "time [format %.4g $time] s lies before the first reference edge"
    }
    return $index
}

# Nearest point of a grid, or the time itself without one
proc loop_fit::snap {time grid origin} {
    if {$grid <= 0} {
        return $time
    }
    return [expr {$origin + round(($time - $origin) / $grid) * $grid}]
}

# Reset and register writes for the logic's d_source
# rst_n starts high and falls at 0.5 ns, so the logic sees a falling edge and resets at once
# whatever the phase of clk_logic; a reset held from time zero shows no edge. The reset then
# takes two clk_logic cycles (20 ns) to leave the synchroniser, so the first write comes at
# 25 ns. Each write holds for 11 ns, longer than a logic cycle, so the logic samples it at least
# once. The writes follow back to back, and d_source changes every bit at one instant, so no
# edge sees half of one write and half of the next. A faster logic clock scales every time
# after the reset pulse; the co-simulated logic misses a reset edge much earlier than 0.5 ns.
# With a grid, those times move to the nearest grid point, the start of a fast reference edge.
# A write that lands between the fast edges can meet a rejected time step, which Icarus can't
# take back ("time reversal"), while the edge's own breakpoint is never stepped over.
proc loop_fit::stimulus {tail band {scale 1.0} {grid 0.0} {origin 0.0}} {
    foreach {name value limit} [list tail $tail 63 band $band 15] {
        if {![string is integer -strict $value] || $value < 0 || $value > $limit} {
            error "$name code '$value' is not within 0-$limit"
        }
    }
    if {![string is double -strict $scale] || $scale <= 0 || $scale > 1} {
        error "time scale '$scale' is not within 0-1"
    }
    set rows {}
    lappend rows [list 0.0 1 1 0 0]
    lappend rows [list 0.5e-9 1 0 0 0]
    lappend rows [list 1.0e-9 0 0 0 0]
    lappend rows [list [snap [expr {1.0e-9 + 3.0e-9 * $scale}] $grid $origin] 0 1 0 0]
    set time [expr {1.0e-9 + 24.0e-9 * $scale}]
    foreach {address data} [list 5 $tail 1 $band 0 5] {
        lappend rows [list [snap $time $grid $origin] 0 1 $address $data 1]
        set time [expr {$time + 11e-9 * $scale}]
    }
    lappend rows [list [snap $time $grid $origin] 0 1 $address $data 0]

    set text "* power_on rst_n reg_addr\[3:0\] reg_wdata\[7:0\] reg_write\n"
    foreach row $rows {
        lassign $row t power_on reset_n address data write
        set line [format "%-9.3e" $t]
        foreach bit [list $power_on $reset_n] {
            append line " ${bit}s"
        }
        for {set i 3} {$i >= 0} {incr i -1} {
            append line " [expr {($address >> $i) & 1}]s"
        }
        for {set i 7} {$i >= 0} {incr i -1} {
            append line " [expr {($data >> $i) & 1}]s"
        }
        append line " [expr {$write eq "" ? 0 : $write}]s"
        append text "$line\n"
    }
    return $text
}

# Join SPICE continuation lines
proc loop_fit::spice_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Part of the top level as its own subcircuit
# keep lists cell names, each optionally with a port index and the net it must hold, so that
# one of several instances of a cell can be chosen. Wiring capacitors on kept nets stay.
# ports names the top-level nets that the part brings out, in order.
proc loop_fit::part_netlist {top_path top_cell name keep ports} {
    if {![file exists $top_path]} {
        error "no such file: $top_path"
    }
    set channel [open $top_path r]
    set text [read $channel]
    close $channel

    # Find the top cell's body
    set body {}
    set inside 0
    foreach line [spice_lines $text] {
        set words [split [regsub -all {\s+} [string trim [regsub {[;$].*} $line ""]] " "] " "]
        if {![llength $words] || [lindex $words 0] eq "" || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $top_cell} {
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $words
        }
    }
    if {![llength $body]} {
        error "$top_path holds no subcircuit $top_cell"
    }

    # Keep the chosen instances
    set kept {}
    set nets {}
    foreach words $body {
        if {[string tolower [string index [lindex $words 0] 0]] ne "x"} {
            continue
        }
        set cell [lindex $words end]
        foreach item $keep {
            lassign $item pattern index net
            if {![string match $pattern $cell]} {
                continue
            }
            if {$index ne "" && [lindex $words [expr {$index + 1}]] ne $net} {
                continue
            }
            lappend kept [join $words " "]
            foreach node [lrange $words 1 end-1] {
                dict set nets $node 1
            }
            break
        }
    }
    foreach item $keep {
        lassign $item pattern index net
        set found 0
        foreach line $kept {
            if {[string match $pattern [lindex $line end]]} {
                set found 1
            }
        }
        if {!$found} {
            error "$top_path has no instance of $pattern[expr {$index ne "" ? " on $net" : ""}] in $top_cell"
        }
    }

    # Keep the wiring on kept nets
    foreach words $body {
        if {[string tolower [string index [lindex $words 0] 0]] eq "c" && [dict exists $nets [lindex $words 1]]} {
            lappend kept [join $words " "]
        }
    }

    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "port $port of $name reaches no kept instance"
        }
    }
    return ".subckt $name [join $ports " "]\n[join $kept "\n"]\n.ends $name\n"
}
