# Behavioural oscillator edge tests

set loop_vco_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $loop_vco_root scripts loop_fit.tcl]

namespace eval loop_vco_test {
    variable root $::loop_vco_root
    variable scratch [file join $::loop_vco_root build tests loop_vco]
    variable vdd 1.2
    variable release 2e-9
    variable release_delay 5.318e-9
    variable chain_delay 0.681e-9
    variable rise 33e-12
    variable rout 500
    variable load 10e-15
}

# Run the model alone at a fixed frequency and return its fb edges and the reset fall
proc loop_vco_test::run {frequency release_delay chain_delay} {
    variable root
    variable scratch
    variable vdd
    variable release
    variable rise
    variable rout
    variable load
    set osdi [file join $root build model loop_vco.osdi]
    if {![file exists $osdi]} {
        error "$osdi is missing, run make build first"
    }
    file mkdir $scratch
    set phase [loop_fit::start_phase $frequency 32 $release_delay $chain_delay]
    set delay [expr {$chain_delay - $rout * $load}]
    set arm [expr {$release_delay - 8 / $frequency}]
    set deck [file join $scratch loop_vco.sp]
    set channel [open $deck w]
    puts $channel "* Behavioural oscillator alone"
    puts $channel ".options method=trap"
    puts $channel "vctl vctrl 0 0.6"
    puts $channel "vrst rst 0 pwl(0 $vdd $release $vdd [expr {$release + 50e-12}] 0)"
    puts $channel "nvco vctrl rst i q age fb vco_model"
    puts $channel ".model vco_model loop_vco c0=$frequency phase0=$phase vdd=$vdd\
        delay=$delay arm=$arm rise=$rise rout=$rout"
    puts $channel ".ic v(i)=[expr {cos($phase)}] v(q)=[expr {sin($phase)}] v(age)=0"
    puts $channel "cfb fb 0 $load"
    puts $channel ".control"
    puts $channel "pre_osdi $osdi"
    puts $channel "tran 5p 24n 0 10p"
    puts $channel "wrdata [file join $scratch fb.txt] v(fb) v(rst)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    exec ngspice -b $deck > [file join $scratch loop_vco.log] 2>@1
    set rows [loop_fit::read_table [file join $scratch fb.txt] 4]
    set times [loop_fit::column $rows 0]
    set fb [loop_fit::column $rows 1]
    set half [expr {$vdd / 2}]
    return [dict create \
        rises [loop_fit::crossings $times $fb $half rise] \
        falls [loop_fit::crossings $times $fb $half fall] \
        low [loop_fit::crossings $times $fb [expr {0.2 * $vdd}] rise] \
        high [loop_fit::crossings $times $fb [expr {0.8 * $vdd}] rise] \
        release [lindex [loop_fit::crossings $times [loop_fit::column $rows 3] $half fall] 0]]
}

puts "  first fb edge and period at 6.4 GHz"
set result [loop_vco_test::run 6.4e9 5.318e-9 0.681e-9]
set rises [dict get $result rises]
set first [expr {[lindex $rises 0] - [dict get $result release]}]
check_near "first fb edge 5318 ps after release, within 3 ps" [expr {$first * 1e12}] 5318.0 3.0
check_near "fb period of 5000 ps within 0.5 ps" [expr {([lindex $rises end] - [lindex $rises 1]) / ([llength $rises] - 2) * 1e12}] 5000.0 0.5
check "no fb edge before the first" {[llength $rises] == 4}
set last [lindex $rises end]
set rise_2080 [expr {[loop_fit::nearest [dict get $result high] $last] - [loop_fit::nearest [dict get $result low] $last]}]
check_near "fb 20-80% rise of 33 ps within 5 ps" [expr {$rise_2080 * 1e12}] 33.0 5.0
set fall [lindex [dict get $result falls] end]
check_near "half duty" [expr {($fall - [loop_fit::last_before $rises $fall]) * 1e12}] 2500.0 5.0

puts "  first fb edge more than one period after release"
set result [loop_vco_test::run 6.4e9 5.496e-9 0.387e-9]
set rises [dict get $result rises]
check_near "first fb edge 5496 ps after release, within 3 ps" \
    [expr {([lindex $rises 0] - [dict get $result release]) * 1e12}] 5496.0 3.0
check "fb held low until then" {[llength $rises] == 4 && [lindex [dict get $result falls] 0] > [lindex $rises 0]}

puts "  first fb edge at 6.2 GHz"
set result [loop_vco_test::run 6.2e9 5.318e-9 0.681e-9]
set rises [dict get $result rises]
check_near "first fb edge still 5318 ps after release" [expr {([lindex $rises 0] - [dict get $result release]) * 1e12}] 5318.0 3.0
check_near "fb period of 5161 ps" [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1) * 1e12}] 5161.3 0.5
