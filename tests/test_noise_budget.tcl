# Jitter budget tests

namespace eval noise_budget_test {
    variable script [file join [file dirname [file normalize [info script]]] .. model noise_budget.py]
    variable scratch [file join [file dirname [file normalize [info script]]] .. build tests noise_budget]
    variable loop_args {--kvco 312e6 --icp 418e-6 --divide 32 --r 8086 --c1 19e-12 --c2 0.597e-12
        --reference 200e6 --divider-delay 0.6e-9}
    variable pi [expr {acos(-1)}]
}
file mkdir $noise_budget_test::scratch

# Write a table of sources: header, then one row an offset from a command giving the values
proc noise_budget_test::table {header offsets script} {
    set text "# $header\n"
    foreach offset $offsets {
        append text "$offset [apply [list f $script] $offset]\n"
    }
    return [case_file $noise_budget_test::scratch $text]
}

# Run the budget and collect its figures
proc noise_budget_test::run {table args} {
    variable script
    variable loop_args
    set python [auto_execok python3]
    if {$python eq ""} {
        error "python3 not found"
    }
    set figures {}
    foreach line [split [exec {*}$python $script --table $table {*}$loop_args {*}$args] "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set decades {1e2 1e3 1e4 1e5 1e6 1e7 1e8 1e9 1e10}

puts "  white timing noise far inside the loop passes whole"
set table [noise_budget_test::table "offset_hz reference:time" $decades {return 1e-30}]
set figures [noise_budget_test::run $table --low 1e3 --high 1e4]
check_near "jitter sqrt(S_t (f2 - f1)) in ps" [dict get $figures jitter_rms_ps] [expr {sqrt(1e-30 * 9e3) * 1e12}] 5e-4
check_near "its share in %" [dict get $figures jitter_share_reference_pct] 100.0 1e-6

puts "  white pump current far inside the loop"
set table [noise_budget_test::table "offset_hz pump:current" $decades {return 1e-24}]
set figures [noise_budget_test::run $table --low 1e3 --high 1e4]
check_near "jitter sqrt(S_i (f2 - f1)) / (Icp f_ref) in fs" [dict get $figures jitter_pump_fs] \
    [expr {sqrt(1e-24 * 9e3) / (418e-6 * 200e6) * 1e15}] 0.01

puts "  free-running 1/f^2 far outside the loop passes whole"
set table [noise_budget_test::table "offset_hz vco:phase" $decades {return [expr {100.0 / $f ** 2}]}]
set figures [noise_budget_test::run $table --low 1e9 --high 1e10]
set expected [expr {sqrt(100.0 * (1e-9 - 1e-10)) / (2 * $noise_budget_test::pi * 6.4e9) * 1e12}]
check_near "jitter sqrt(K (1/f1 - 1/f2)) / (2 pi f_c) in ps" [dict get $figures jitter_rms_ps] $expected [expr {$expected * 1e-3}]

puts "  the loop suppresses the oscillator inside its band and the pump outside"
set table [noise_budget_test::table "offset_hz vco:phase pump:current" $decades {return [list [expr {100.0 / $f ** 2}] 1e-24]}]
set inside [noise_budget_test::run $table --low 1e3 --high 1e4]
set outside [noise_budget_test::run $table --low 1e9 --high 1e10]
set free [expr {sqrt(100.0 * (1e-3 - 1e-4)) / (2 * $noise_budget_test::pi * 6.4e9) * 1e15}]
check "oscillator inside at under 1e-3 of its free-running jitter" {[dict get $inside jitter_vco_fs] < 1e-3 * $free}
set whole [expr {sqrt(1e-24 * 9e9) / (418e-6 * 200e6) * 1e15}]
check "pump outside at under 1e-3 of its jitter passed whole" {[dict get $outside jitter_pump_fs] < 1e-3 * $whole}

puts "  shares of unequal sources, in both orders"
set table [noise_budget_test::table "offset_hz first:time second:time" $decades {return {4e-30 1e-30}}]
set figures [noise_budget_test::run $table --low 1e3 --high 1e4]
check_near "first share 80%" [dict get $figures jitter_share_first_pct] 80.0 0.01
check_near "second share 20%" [dict get $figures jitter_share_second_pct] 20.0 0.01
set table [noise_budget_test::table "offset_hz first:time second:time" $decades {return {1e-30 4e-30}}]
set figures [noise_budget_test::run $table --low 1e3 --high 1e4]
check_near "swapped: first share 20%" [dict get $figures jitter_share_first_pct] 20.0 0.01
check_near "swapped: second share 80%" [dict get $figures jitter_share_second_pct] 80.0 0.01

puts "  output table"
set out [file join $noise_budget_test::scratch phase_noise.txt]
set table [noise_budget_test::table "offset_hz reference:time" $decades {return 1e-30}]
noise_budget_test::run $table --low 1e3 --high 1e4 --out $out
set channel [open $out r]
set lines [split [string trim [read $channel]] "\n"]
close $channel
check "header names the total and the source" {[lindex $lines 0] eq "# offset_hz total_dbc reference_dbc"}
check "two offsets inside the integral" {[llength $lines] == 3}
set level [expr {10 * log10((2 * $noise_budget_test::pi * 6.4e9) ** 2 * 1e-30 / 2)}]
check_near "L at 1 kHz is (2 pi f_c)^2 S_t / 2 in dB" [lindex $lines 1 1] $level 0.05

puts "  bad tables"
check_error "missing table" {noise_budget_test::run [file join $noise_budget_test::scratch none.txt]}
check_error "unknown kind" {noise_budget_test::run [noise_budget_test::table "offset_hz vco:voltage" $decades {return 1}]}
check_error "header without offsets" {noise_budget_test::run [noise_budget_test::table "frequency vco:phase" $decades {return 1}]}
check_error "garbled row" {noise_budget_test::run [noise_budget_test::table "offset_hz vco:phase" $decades {return x1}]}
check_error "short row" {noise_budget_test::run [noise_budget_test::table "offset_hz vco:phase pump:current" $decades {return 1}]}
check_error "negative noise" {noise_budget_test::run [noise_budget_test::table "offset_hz pump:current" $decades {return -1e-24}]}
check_error "integral outside the table" {noise_budget_test::run [noise_budget_test::table "offset_hz pump:current" $decades {return 1e-24}] --low 1 --high 1e4}

file delete -force $noise_budget_test::scratch
