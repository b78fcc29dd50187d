# Logic reset bench test

set reset_root [file dirname $here]
set reset_build [file join $reset_root build logic]
set reset_script [file join $reset_root scripts logic_reset.tcl]
set reset_source [file join $reset_root logic coilclk_ctrl.sv]
file mkdir $reset_build

# Run the bench script on one source and return what it prints
proc reset_bench {source name} {
    set folder [file join $::reset_build $name]
    file delete -force $folder
    return [exec tclsh $::reset_script -source $source -dir $folder 2> $folder.err]
}

# Remove the reset of tail in a copy and expect the bench to see it
set text [read [set channel [open $reset_source]]]
close $channel
set mutant_file [file join $reset_build reset_mutant.sv]
check "tail reset found for the planted bug" {![catch {
    write_planted_copy $text {\n\s*tail\s+<= TAIL_RESET;\n} "\n" "the reset of tail is removed." $mutant_file
}]}
puts "  running the reset bench on a copy without the tail reset"
set output [reset_bench $mutant_file reset_mutant]
check "missing reset is caught ([string map {\n ", "} $output])" {
    [regexp {unknown_outputs = (\d+)} $output -> count] && $count > 0
}
check "CPU seconds printed" {[regexp {cpu_s = [0-9.]+} $output]}

# Garbled source must fail
puts "  running the reset bench on a garbled source"
set garbled_file [file join $reset_build reset_garbled.sv]
set channel [open $garbled_file w]
puts $channel "module coilclk_ctrl (input logic clk_logic"
close $channel
check_error "garbled source fails" {reset_bench $garbled_file reset_garbled}

# A logic that stops the simulation before the count must fail
puts "  running the reset bench on a logic that ends the simulation at once"
set silent_file [file join $reset_build reset_silent.sv]
set channel [open $silent_file w]
puts $channel "// Deliberate test bug: the logic ends the simulation before the count."
puts $channel "module coilclk_ctrl (clk_logic, rst_n, fb_div2, cmp_out, win_bad, band, tail, icp_sel, hold,"
puts $channel "    cp_en, det_en, amp_code, out_sel, div_rst, ldo_en, reg_addr, reg_wdata, reg_write,"
puts $channel "    reg_rdata, locked, cal_done, cal_fail);"
puts $channel "    input clk_logic, rst_n, fb_div2, cmp_out, win_bad, reg_write;"
puts $channel "    input \[3:0\] reg_addr;"
puts $channel "    input \[7:0\] reg_wdata;"
puts $channel "    output \[3:0\] band, amp_code;"
puts $channel "    output \[5:0\] tail;"
puts $channel "    output \[1:0\] icp_sel, out_sel;"
puts $channel "    output hold, cp_en, det_en, div_rst, ldo_en, locked, cal_done, cal_fail;"
puts $channel "    output \[7:0\] reg_rdata;"
puts $channel "    initial \$finish;"
puts $channel "endmodule"
close $channel
check_error "missing count fails" {reset_bench $silent_file reset_silent}

# A missing source must fail
check_error "missing source fails" {reset_bench [file join $reset_build no_such_logic.sv] reset_missing}
