#!/usr/bin/env tclsh
# Phase noise plot by source

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/plot_noise.tcl PHASE_NOISE_TABLE OSCILLATOR_TABLE PNG TITLE"
    exit 2
}
lassign $argv locked_path free_path png_path title

# Read the column names of both tables
foreach path [list $locked_path $free_path] {
    if {![file readable $path] || [file size $path] == 0} {
        puts stderr "plot_noise: error: no table at $path"
        exit 1
    }
    set channel [open $path r]
    set header [gets $channel]
    set rows [llength [split [string trim [read $channel]] "\n"]]
    close $channel
    if {![regexp {^# offset_hz (.*)$} $header -> names] || $rows < 2} {
        puts stderr "plot_noise: error: $path has no offset_hz header or fewer than two rows"
        exit 1
    }
    set columns($path) [lsearch -all -inline -regexp [regexp -all -inline {\S+} $names] {_dbc$}]
}
if {[lindex $columns($locked_path) 0] ne "total_dbc" || [lindex $columns($free_path) 0] ne "free_running_dbc"} {
    puts stderr "plot_noise: error: the tables don't start with total_dbc and free_running_dbc"
    exit 1
}
puts "plot_noise: reading $locked_path and $free_path"

# Draw each source in the loop, their sum, and the free-running oscillator
set plots [list "'$free_path' using 1:2 with lines dashtype 2 linecolor rgb 'gray40' linewidth 2 title 'oscillator, free-running'"]
lappend plots "'$locked_path' using 1:2 with lines linecolor rgb 'black' linewidth 3 title 'total, locked'"
set colours {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #17becf}
set column 3
foreach name [lrange $columns($locked_path) 1 end] {
    set label [string map {_dbc "" _ " "} $name]
    set colour [lindex $colours [expr {($column - 3) % [llength $colours]}]]
    lappend plots "'$locked_path' using 1:$column with lines linecolor rgb '$colour' linewidth 1.5 title '$label'"
    incr column
}
# Double a quote in the title, as gnuplot's quoted strings need
set quoted [string map {' ''} $title]
set commands [join [list \
    "set terminal pngcairo size 800,560 font ',10'" \
    "set output '$png_path'" \
    "set title '$quoted' noenhanced" \
    "set logscale x" \
    "set format x '10^{%L}'" \
    "set grid" \
    "set key below maxrows 2" \
    "set xlabel 'offset from 6.4 GHz (Hz)'" \
    "set ylabel 'L(f), estimate (dBc/Hz)'" \
    "plot [join $plots ", "]"] \n]
if {[catch {exec gnuplot << $commands} message]} {
    puts stderr "plot_noise: error: gnuplot failed: $message"
    exit 1
}
puts "plot_noise: wrote $png_path"
