# Logic preset release test

set preset_root [file dirname $here]
set preset_build [file join $preset_root build logic]
set preset_bench [file join $preset_root benches logic preset_tb.sv]
set preset_source [file join $preset_root logic coilclk_ctrl.sv]
file mkdir $preset_build

# Run the design as it is
puts "  running preset_tb on logic/coilclk_ctrl.sv"
set count [logic_bench_count $preset_bench $preset_source preset_tb preset_failures]
check "preset release as written (preset_failures = $count)" {$count == 0}

# Plant each bug in a copy and expect the bench to see it
set text [read [set channel [open $preset_source]]]
close $channel
set planted {
    late_release
    {hold and the pump are released a cycle after the divider chain.}
    {\n(\s*)hold    <= 1'b0;\n(\s*)cp_en   <= 1'b1;\n(\s*)state   <= S_RUN;}
    "\n\\1if (div_rst == 1'b0) begin hold <= 1'b0; cp_en <= 1'b1; state <= S_RUN; end"
    skipped_wait
    {a preset release no longer waits for the bias.}
    {if \(!wait_done\)\n\s*;\n\s*else if \(preset\)}
    "if (preset)"
}
foreach {name comment pattern replacement} $planted {
    set path [file join $preset_build preset_$name.sv]
    check "pattern found for $name" {![catch {write_planted_copy $text $pattern $replacement $comment $path}]}
    puts "  running preset_tb on a copy where $comment"
    set count [logic_bench_count $preset_bench $path preset_$name preset_failures]
    check "$name is caught (preset_failures = $count)" {$count > 0}
}
