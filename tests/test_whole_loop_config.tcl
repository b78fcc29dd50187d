# Whole-loop configuration against the locked limits


namespace eval whole_loop_config {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Locked rows on bench loop that the whole run can't measure
    variable not_measured {model_agreement}
}

# Rows of a configuration by name
proc whole_loop_config::rows {config} {
    set rows {}
    if {[dict exists $config spec]} {
        foreach row [dict get $config spec] {
            dict set rows [dict get $row name] $row
        }
    }
    return $rows
}

# Differences of the whole-loop configuration from the locked limits and the project's rows
proc whole_loop_config::compare {whole limits project} {
    variable not_measured
    set problems {}

    # Same corners as the locked file
    if {[dict exists $whole include]} {
        lappend problems "includes [dict get $whole include]"
    }
    foreach key {kind kit corner} {
        if {![dict exists $whole $key] || [dict get $whole $key] ne [dict get $limits $key]} {
            lappend problems "$key differs from the locked file"
        }
    }

    # Every row is a locked or project row, unchanged
    set known [dict merge [rows $project] [rows $limits]]
    dict for {name row} [rows $whole] {
        if {![dict exists $known $name]} {
            lappend problems "row $name is neither locked nor the project's"
        } elseif {[lsort -stride 2 $row] ne [lsort -stride 2 [dict get $known $name]]} {
            lappend problems "row $name differs from its original"
        }
    }

    # Every locked row on the loop bench is here, or can't be measured by this run
    dict for {name row} [rows $limits] {
        if {[string match loop.* [dict get $row figure]] && ![dict exists [rows $whole] $name]
            && $name ni $not_measured} {
            lappend problems "locked row $name is missing"
        }
    }
    return $problems
}

namespace eval whole_loop_config {
    puts "  benches/whole_loop.toml against the locked limits"
    set whole [load_toml [file join $root benches whole_loop.toml]]
    set limits [load_toml [file join $root signoff coilclk.limits.toml]]
    set project [load_toml [file join $root signoff coilclk.toml]]
    set problems [compare $whole $limits $project]
    check_no_problems $problems
    check "holds the lock rows" {[dict exists [rows $whole] lock_typical] && [dict exists [rows $whole] lock_every_corner]}
    check "holds power and the counts" {[dict exists [rows $whole] power] && [dict exists [rows $whole] loop_cycle_counts]}
    check "runs the whole loop" {[dict get [lindex [dict get $whole bench] 0] command] eq "tclsh benches/loop.tcl --whole"}

    puts "  changed copies"
    set eased [dict get $whole spec]
    lset eased 0 [dict replace [lindex $eased 0] max 3000]
    check "an eased lock limit is found" {[llength [compare [dict replace $whole spec $eased] $limits $project]] == 1}
    set corners [dict get $whole corner]
    lset corners 0 [dict replace [lindex $corners 0] temp 25]
    check "a changed corner is found" {[llength [compare [dict replace $whole corner $corners] $limits $project]] == 1}
    set dropped [lrange [dict get $whole spec] 1 end]
    check "a dropped locked row is found" {[llength [compare [dict replace $whole spec $dropped] $limits $project]] == 1}
    set own [concat [dict get $whole spec] [list [dict create name made_up figure loop.power_mw max 400]]]
    check "a made-up row is found" {[llength [compare [dict replace $whole spec $own] $limits $project]] == 1}
    check "an include is found" {[llength [compare [dict replace $whole include signoff/coilclk.limits.toml] $limits $project]] == 1}

    puts "  missing or garbled input"
    set garbled [file join $root build tests garbled.toml]
    file mkdir [file dirname $garbled]
    set channel [open $garbled w]
    puts $channel "kind = \"models\"\n\[\[spec\]\nname = "
    close $channel
    check_error "garbled TOML" {load_toml $garbled}
    file delete $garbled
    check_error "no file" {load_toml [file join $root benches no_such.toml]}
}
