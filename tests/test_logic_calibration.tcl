# Logic amplitude calibration test

set calibration_root [file dirname $here]
set calibration_build [file join $calibration_root build logic]
set calibration_bench [file join $calibration_root benches logic calibration_tb.sv]
set calibration_source [file join $calibration_root logic coilclk_ctrl.sv]
file mkdir $calibration_build

# Run the design as it is
puts "  running calibration_tb on logic/coilclk_ctrl.sv"
set count [logic_bench_count $calibration_bench $calibration_source calibration_tb calibration_failures]
check "calibration as written (calibration_failures = $count)" {$count == 0}

# Plant each bug in a copy and expect the bench to see it
set text [read [set channel [open $calibration_source]]]
close $channel
set planted {
    no_second_reading
    {the fine pass ends on its first low reading without judging the code above again.}
    {if \(!cmp_out\)\n(\s*)tail_next = tail \+ 6'd1;\n(\s*)else if \(tail == 6'd0\)}
    "if (!cmp_out) begin\n\\1tail_next = tail + 6'd1;\n\\1cal_finish = 1'b1;\n\\2end else if (tail == 6'd0)"
    full_scale_wait
    {the tail goes to full scale as the calibration starts.}
    {(\n(\s*)hold            <= 1'b1;\n\s*cp_en           <= 1'b0;\n\s*det_en          <= !band_wait;)}
    "\n\\2tail            <= TAIL_FULL;\\1"
    wrapped_full_scale
    {a low second reading at full scale wraps the tail to code 0.}
    {if \(!cmp_out && tail != TAIL_FULL\)}
    "if (!cmp_out)"
}
foreach {name comment pattern replacement} $planted {
    set path [file join $calibration_build calibration_$name.sv]
    check "pattern found for $name" {![catch {write_planted_copy $text $pattern $replacement $comment $path}]}
    puts "  running calibration_tb on a copy where $comment"
    set count [logic_bench_count $calibration_bench $path calibration_$name calibration_failures]
    check "$name is caught (calibration_failures = $count)" {$count > 0}
}
