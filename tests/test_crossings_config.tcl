# Crossings configuration against the locked limits


namespace eval crossings_config {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Locked row whose bound each figure of the crossings must keep
    variable locked_row {
        vco.coverage_low_ghz vco_low_end
        vco.coverage_lowest_low_ghz vco_low_end
        vco.coverage_high_ghz vco_high_end
        vco.coverage_lowest_high_ghz vco_high_end
        vco.overlap_pct band_overlap
        vco.overlap_lowest_pct band_overlap
    }
}

# Differences of the crossings configuration from the locked limits
proc crossings_config::compare {crossings limits} {
    variable locked_row
    set problems {}
    set locked {}
    foreach row [dict get $limits spec] {
        dict set locked [dict get $row name] $row
    }
    set slow {}
    foreach corner [dict get $limits corner] {
        if {[dict get $corner process] eq "ss"} {
            set slow $corner
        }
    }

    # One corner: the slow corner's devices, supplies and coil with bcs passives
    set corners [dict get $crossings corner]
    if {[llength $corners] != 1} {
        lappend problems "expected one corner, found [llength $corners]"
    } else {
        set corner [lindex $corners 0]
        foreach key {process vdd params} {
            if {![dict exists $corner $key] || [dict get $corner $key] ne [dict get $slow $key]} {
                lappend problems "corner $key differs from the slow corner's"
            }
        }
        foreach key {res cap hbt} {
            if {![dict exists $corner $key] || [dict get $corner $key] ne "bcs"} {
                lappend problems "corner $key is not bcs"
            }
        }
    }

    # Every row keeps its locked row's bound, at both temperature ends
    if {![dict exists $crossings spec] || [llength [dict get $crossings spec]] == 0} {
        lappend problems "no rows"
        return $problems
    }
    foreach row [dict get $crossings spec] {
        set name [dict get $row name]
        set figure [dict get $row figure]
        if {![dict exists $locked_row $figure]} {
            lappend problems "row $name reads $figure, which no locked row bounds"
            continue
        }
        set original [dict get $locked [dict get $locked_row $figure]]
        foreach bound {min max} {
            set here [expr {[dict exists $row $bound] ? [dict get $row $bound] : ""}]
            set there [expr {[dict exists $original $bound] ? [dict get $original $bound] : ""}]
            if {$here eq "" && $there eq ""} {
                continue
            }
            if {$here eq "" || $there eq "" || $here != $there} {
                lappend problems "row $name: $bound '$here' against the locked '$there'"
            }
        }
        if {![dict exists $row at temp] || [lsort -real [dict get $row at temp]] ne {-40 125}} {
            lappend problems "row $name does not run both temperature ends"
        }
        foreach key {corners stretch samples out_of_reach} {
            if {[dict exists $row $key]} {
                lappend problems "row $name sets $key"
            }
        }
    }
    return $problems
}

namespace eval crossings_config {
    puts "  signoff/coilclk_crossings.toml against the locked limits"
    set crossings [load_toml [file join $root signoff coilclk_crossings.toml]]
    set limits [load_toml [file join $root signoff coilclk.limits.toml]]
    set problems [compare $crossings $limits]
    check_no_problems $problems
    set figures [lmap row [dict get $crossings spec] {dict get $row figure}]
    check "holds both low ends" {"vco.coverage_low_ghz" in $figures && "vco.coverage_lowest_low_ghz" in $figures}

    puts "  changed copies"
    set rows [dict get $crossings spec]
    set eased $rows
    lset eased 0 [dict replace [lindex $eased 0] max 6.30]
    check "an eased low end is found" {[llength [compare [dict replace $crossings spec $eased] $limits]] == 1}
    set one_end $rows
    lset one_end 0 [dict replace [lindex $one_end 0] at [dict create temp 125 lowest 1]]
    check "a row at one temperature is found" {[llength [compare [dict replace $crossings spec $one_end] $limits]] == 1}
    set corners [dict get $crossings corner]
    lset corners 0 [dict replace [lindex $corners 0] cap wcs]
    check "wcs capacitors are found" {[llength [compare [dict replace $crossings corner $corners] $limits]] == 1}
    set corners [dict get $crossings corner]
    lset corners 0 [dict replace [lindex $corners 0] params [dict create vdd_vco 0.95 coil_q 10]]
    check "another vdd_vco is found" {[llength [compare [dict replace $crossings corner $corners] $limits]] == 1}
    set unbounded [concat $rows [list [dict create name made_up figure vco.kvco_mhz_per_v max 400 at [dict create temp {-40 125}]]]]
    check "a row without a locked bound is found" {[llength [compare [dict replace $crossings spec $unbounded] $limits]] == 1}
    check "no rows is found" {[llength [compare [dict remove $crossings spec] $limits]] == 1}
}
