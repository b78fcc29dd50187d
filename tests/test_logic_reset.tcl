# Logic reset test

set logic_root [file dirname $here]
set logic_build [file join $logic_root build logic]
file mkdir $logic_build

# Compile the reset bench around one source and return its count
proc logic_reset_count {source name} {
    global logic_root logic_build
    set vvp [file join $logic_build $name.vvp]
    set bench [file join $logic_root benches logic reset_tb.sv]
    exec iverilog -g2012 -o $vvp $source $bench 2>@1
    set log [exec vvp -n $vvp 2>@1]
    if {![regexp {unknown_outputs = (\d+)} $log -> count]} {
        error "no unknown_outputs line from $name"
    }
    return $count
}

# Run the design as it is
puts "  running reset_tb on logic/coilclk_ctrl.sv"
set count [logic_reset_count [file join $logic_root logic coilclk_ctrl.sv] reset_tb]
check "no unknown output after reset (unknown_outputs = $count)" {$count == 0}

# Remove the reset of tail in a copy and expect the bench to see it
set text [read [set channel [open [file join $logic_root logic coilclk_ctrl.sv]]]]
close $channel
set patched [regsub {\n\s*tail\s+<= TAIL_RESET;\n} $text "\n" mutant]
check "tail reset found for the planted bug" {$patched == 1}
set mutant_file [file join $logic_build reset_mutant.sv]
set channel [open $mutant_file w]
puts $channel "// Deliberate test bug: the reset of tail is removed."
puts -nonewline $channel $mutant
close $channel

puts "  running reset_tb on a copy without the tail reset"
set count [logic_reset_count $mutant_file reset_mutant]
check "missing reset is caught (unknown_outputs = $count)" {$count > 0}

# Garbled source must fail
set garbled_file [file join $logic_build reset_garbled.sv]
set channel [open $garbled_file w]
puts $channel "module coilclk_ctrl (input logic clk_logic"
close $channel
check_error "garbled source fails" {logic_reset_count $garbled_file reset_garbled}
