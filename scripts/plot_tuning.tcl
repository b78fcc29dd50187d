#!/usr/bin/env tclsh
# VCO tuning plot

source [file join [file dirname [file normalize [info script]]] vco_coverage.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/plot_tuning.tcl TABLE PNG ?TITLE?"
    exit 2
}
lassign $argv table_path png_path title

# read the table
puts "plot_tuning: reading $table_path"
if {[catch {vco_coverage::read_table $table_path} tables]} {
    puts stderr "plot_tuning: error: $tables"
    exit 1
}
if {![dict exists $tables $vco_coverage::reset_target]} {
    puts stderr "plot_tuning: error: the table holds no bands at the reset target"
    exit 1
}
set table [dict get $tables $vco_coverage::reset_target]

# write one data block a band
set channel [file tempfile data_path plot_tuning.dat]
dict for {band points} $table {
    puts $channel "# band $band"
    foreach point $points {
        puts $channel [join $point " "]
    }
    puts $channel "\n"
}
close $channel

# draw the bands and the locked range
set commands [join [list \
    "set terminal pngcairo size 900,600" \
    "set output '$png_path'" \
    "set xlabel 'vctrl (V)'" \
    "set ylabel 'frequency (GHz)'" \
    "set grid" \
    "set key off" \
    "set title '$title' noenhanced" \
    "set arrow from 0.35,6.24 to 0.85,6.24 nohead dashtype 2" \
    "set arrow from 0.35,6.56 to 0.85,6.56 nohead dashtype 2" \
    "plot '$data_path' using 1:2 with linespoints pointtype 7 pointsize 0.5"] \n]
set status [catch {exec gnuplot << $commands} message]
file delete $data_path
if {$status} {
    puts stderr "plot_tuning: error: gnuplot failed: $message"
    exit 1
}
puts "plot_tuning: wrote $png_path"
