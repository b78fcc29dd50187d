#!/usr/bin/env tclsh
# Lock transient plot

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/plot_lock.tcl VCTRL_TABLE PHASE_TABLE PNG TITLE"
    exit 2
}
lassign $argv vctrl_path phase_path png_path title

# Check both tables
foreach path [list $vctrl_path $phase_path] {
    if {![file readable $path] || [file size $path] == 0} {
        puts stderr "plot_lock: error: no table at $path"
        exit 1
    }
}
puts "plot_lock: reading $vctrl_path and $phase_path"

# Draw vctrl (time in ns) and the phase error (time and error in s) on one time axis
set commands [join [list \
    "set terminal pngcairo size 900,650" \
    "set output '$png_path'" \
    "set multiplot layout 2,1 title '$title' noenhanced" \
    "set grid" \
    "set key off" \
    "set ylabel 'vctrl (V)'" \
    "plot '$vctrl_path' using 1:2 with lines linewidth 1.5" \
    "set xlabel 'time (ns)'" \
    "set ylabel 'phase error, fb - ref (ps)'" \
    "plot '$phase_path' using (\$1*1e9):(\$2*1e12) with linespoints pointtype 7 pointsize 0.4" \
    "unset multiplot"] \n]
if {[catch {exec gnuplot << $commands} message]} {
    puts stderr "plot_lock: error: gnuplot failed: $message"
    exit 1
}
puts "plot_lock: wrote $png_path"
