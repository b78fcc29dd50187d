# Logic sequence test

set sequence_root [file dirname $here]
set sequence_build [file join $sequence_root build logic]
set sequence_bench [file join $sequence_root benches logic sequence_tb.sv]
set sequence_source [file join $sequence_root logic coilclk_ctrl.sv]
file mkdir $sequence_build

# Run the design as it is
puts "  running sequence_tb on logic/coilclk_ctrl.sv"
set count [logic_bench_count $sequence_bench $sequence_source sequence_tb sequence_failures]
check "sequence as written (sequence_failures = $count)" {$count == 0}

# Plant each bug in a copy and expect the bench to see it
set text [read [set channel [open $sequence_source]]]
close $channel
set planted {
    full_scale_search
    {the band search runs at full-scale tail.}
    {(\n(\s*)state            <= S_SEARCH;)}
    "\\1\n\\2tail             <= TAIL_FULL;"
    no_band_wait
    {a calibration or count starts in the cycle the band changes.}
    {assign band_wait    = \(band_next != band\) \|\| !band_settled;}
    "assign band_wait    = !band_settled;"
    second_recount
    {a band moved up after the recount is counted again.}
    {(cal_band  = band \+ 4'd1;)}
    "\\1\n                            cal_after = NEXT_RECOUNT;"
    no_search_after_loss
    {a lost count never starts a new search.}
    {assign new_search   = \(count_lost \|\| }
    "assign new_search   = ("
    manual_search_after_loss
    {a manual loop searches again after a lost count.}
    {lock_overdue\) && !manual;}
    "lock_overdue);"
    first_window_ignored
    {the first window after release does not count.}
    {run_window <= 1'b1;}
    "run_window <= locked;"
}
foreach {name comment pattern replacement} $planted {
    set path [file join $sequence_build sequence_$name.sv]
    check "pattern found for $name" {![catch {write_planted_copy $text $pattern $replacement $comment $path}]}
    puts "  running sequence_tb on a copy where $comment"
    set count [logic_bench_count $sequence_bench $path sequence_$name sequence_failures]
    check "$name is caught (sequence_failures = $count)" {$count > 0}
}
