#!/usr/bin/env tclsh
# Lock transient plot

source [file join [file dirname [file normalize [info script]]] cycle_average.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/plot_lock.tcl VCTRL_TABLE PHASE_TABLE PNG TITLE"
    exit 2
}
lassign $argv vctrl_path phase_path png_path title

# Check both tables and read the ripple
foreach path [list $vctrl_path $phase_path] {
    if {![file readable $path] || [file size $path] == 0} {
        puts stderr "plot_lock: error: no table at $path"
        exit 1
    }
}
if {[catch {cycle_average::read_ripple $vctrl_path} ripple]} {
    puts stderr "plot_lock: error: $ripple"
    exit 1
}
puts "plot_lock: reading $vctrl_path and $phase_path"

# Draw the cycle-averaged vctrl (time in ns) and the phase error (time and error in s)
set label [format "ripple in lock %.1f mV p-p within a reference cycle" $ripple]
set commands [join [list \
    "set terminal pngcairo size 800,560 font ',10'" \
    "set output '$png_path'" \
    "set multiplot layout 2,1 title '$title' noenhanced" \
    "set grid" \
    "set key off" \
    "set ylabel 'vctrl, reference-cycle average (V)'" \
    "set label 1 '$label' at graph 0.98, graph 0.12 right noenhanced" \
    "plot '$vctrl_path' using 1:2 with linespoints pointtype 7 pointsize 0.3 linewidth 1.5" \
    "unset label 1" \
    "set xrange \[GPVAL_X_MIN:GPVAL_X_MAX\]" \
    "set xlabel 'time (ns)'" \
    "set ylabel 'phase error, fb - ref (ps)'" \
    "plot '$phase_path' using (\$1*1e9):(\$2*1e12) with linespoints pointtype 7 pointsize 0.4" \
    "unset multiplot"] \n]
if {[catch {exec gnuplot << $commands} message]} {
    puts stderr "plot_lock: error: gnuplot failed: $message"
    exit 1
}
puts "plot_lock: wrote $png_path"
