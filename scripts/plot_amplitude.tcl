#!/usr/bin/env tclsh
# Amplitude calibration plot

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh scripts/plot_amplitude.tcl RUN_FOLDER VDD TARGET_V PNG TITLE"
    exit 2
}
lassign $argv folder vdd target png_path title
set logic_path [file join $folder amplitude_logic.txt]
set envelope_path [file join $folder amplitude_envelope.txt]

# Check both tables
foreach path [list $logic_path $envelope_path] {
    if {![file readable $path] || [file size $path] == 0} {
        puts stderr "plot_amplitude: error: no table at $path"
        exit 1
    }
}
puts "plot_amplitude: reading $logic_path and $envelope_path"

# Rebuild the tail code from its bits (columns 5 to 10, most significant first)
set half [expr {$vdd / 2.0}]
set code "(32*(\$5>$half) + 16*(\$6>$half) + 8*(\$7>$half) + 4*(\$8>$half) + 2*(\$9>$half) + (\$10>$half))"

# Draw the tail code and the tank amplitude on one time axis
set commands [join [list \
    "set terminal pngcairo size 900,650" \
    "set output '$png_path'" \
    "stats '$envelope_path' using 1 nooutput" \
    "set xrange \[0:STATS_max\]" \
    "set multiplot layout 2,1 title '$title' noenhanced" \
    "set grid" \
    "set key off" \
    "set ylabel 'tail code'" \
    "set yrange \[0:66\]" \
    "plot '$logic_path' every ::1 using (\$1*1e9):$code with steps linewidth 1.5" \
    "set xlabel 'time (ns)'" \
    "set ylabel 'tank amplitude, differential peak (V)'" \
    "set yrange \[0:*\]" \
    "set key top right" \
    "plot '$envelope_path' using 1:2 with lines linewidth 1.5 title 'per cycle', $target with lines dashtype 2 title 'programmed'" \
    "unset multiplot"] \n]
if {[catch {exec gnuplot << $commands} message]} {
    puts stderr "plot_amplitude: error: gnuplot failed: $message"
    exit 1
}
puts "plot_amplitude: wrote $png_path"
