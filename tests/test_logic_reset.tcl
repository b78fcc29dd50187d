# Logic reset test

set reset_root [file dirname $here]
set reset_build [file join $reset_root build logic]
set reset_bench [file join $reset_root benches logic reset_tb.sv]
set reset_source [file join $reset_root logic coilclk_ctrl.sv]
file mkdir $reset_build

# Run the design as it is
puts "  running reset_tb on logic/coilclk_ctrl.sv"
set count [logic_bench_count $reset_bench $reset_source reset_tb unknown_outputs]
check "no unknown output after reset (unknown_outputs = $count)" {$count == 0}

# Remove the reset of tail in a copy and expect the bench to see it
set text [read [set channel [open $reset_source]]]
close $channel
set mutant_file [file join $reset_build reset_mutant.sv]
check "tail reset found for the planted bug" {![catch {
    write_planted_copy $text {\n\s*tail\s+<= TAIL_RESET;\n} "\n" "the reset of tail is removed." $mutant_file
}]}
puts "  running reset_tb on a copy without the tail reset"
set count [logic_bench_count $reset_bench $mutant_file reset_mutant unknown_outputs]
check "missing reset is caught (unknown_outputs = $count)" {$count > 0}

# Garbled source must fail
set garbled_file [file join $reset_build reset_garbled.sv]
set channel [open $garbled_file w]
puts $channel "module coilclk_ctrl (input logic clk_logic"
close $channel
check_error "garbled source fails" {logic_bench_count $reset_bench $garbled_file reset_garbled unknown_outputs}
