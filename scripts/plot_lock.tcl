#!/usr/bin/env tclsh
# Lock transient plot

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/plot_lock.tcl RUN_FOLDER PNG ?TITLE?"
    exit 2
}
lassign $argv folder png_path title

# check the run's tables
set phase_path [file join $folder phase_error.txt]
set vctrl_path [file join $folder loop_vctrl.txt]
foreach path [list $phase_path $vctrl_path] {
    if {![file readable $path] || [file size $path] == 0} {
        puts stderr "plot_lock: error: no table at $path"
        exit 1
    }
}
puts "plot_lock: reading $folder"

# draw vctrl and the phase error on one time axis
set commands [join [list \
    "set terminal pngcairo size 900,650" \
    "set output '$png_path'" \
    "set multiplot layout 2,1 title '$title' noenhanced" \
    "set grid" \
    "set key off" \
    "set ylabel 'vctrl (V)'" \
    "plot '$vctrl_path' every 20 using (\$1*1e9):2 with lines linewidth 1.5" \
    "set xlabel 'time (ns)'" \
    "set ylabel 'phase error, fb - ref (ps)'" \
    "plot '$phase_path' using (\$1*1e9):(\$2*1e12) with linespoints pointtype 7 pointsize 0.4" \
    "unset multiplot"] \n]
if {[catch {exec gnuplot << $commands} message]} {
    puts stderr "plot_lock: error: gnuplot failed: $message"
    exit 1
}
puts "plot_lock: wrote $png_path"
