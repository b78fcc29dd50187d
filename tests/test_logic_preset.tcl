# Logic preset release test

set preset_root [file dirname $here]
set preset_build [file join $preset_root build logic]
file mkdir $preset_build

# Compile the preset bench around one source and return its failure count
proc logic_preset_failures {source name} {
    global preset_root preset_build
    set vvp [file join $preset_build $name.vvp]
    set bench [file join $preset_root benches logic preset_tb.sv]
    exec iverilog -g2012 -o $vvp $source $bench 2>@1
    set log [exec vvp -n $vvp 2>@1]
    if {![regexp {preset_failures = (\d+)} $log -> count]} {
        error "no preset_failures line from $name"
    }
    return $count
}

# Run the design as it is
puts "  running preset_tb on logic/coilclk_ctrl.sv"
set count [logic_preset_failures [file join $preset_root logic coilclk_ctrl.sv] preset_tb]
check "preset release as written (preset_failures = $count)" {$count == 0}

# Release hold a cycle after div_rst in a copy and expect the bench to see it
set text [read [set channel [open [file join $preset_root logic coilclk_ctrl.sv]]]]
close $channel
set patched [regsub {\n(\s*)hold    <= 1'b0;\n(\s*)cp_en   <= 1'b1;\n(\s*)state   <= S_RUN;} $text \
    "\n\\1if (div_rst == 1'b0) begin hold <= 1'b0; cp_en <= 1'b1; state <= S_RUN; end" mutant]
check "release found for the planted bug" {$patched == 1}
set mutant_file [file join $preset_build preset_mutant.sv]
set channel [open $mutant_file w]
puts $channel "// Deliberate test bug: hold and the pump are released a cycle after the divider chain."
puts -nonewline $channel $mutant
close $channel

puts "  running preset_tb on a copy with a late release"
set count [logic_preset_failures $mutant_file preset_mutant]
check "late release is caught (preset_failures = $count)" {$count > 0}

# Skip the bias wait in a preset release in a copy and expect the bench to see it
set patched [regsub {if \(state == S_WAIT && !wait_done\)\n\s*;\n\s*else if \(preset\)} $text \
    "if (preset)" mutant]
check "bias wait found for the planted bug" {$patched == 1}
set mutant_file [file join $preset_build preset_wait_mutant.sv]
set channel [open $mutant_file w]
puts $channel "// Deliberate test bug: a preset release no longer waits for the bias."
puts -nonewline $channel $mutant
close $channel

puts "  running preset_tb on a copy that skips the bias wait"
set count [logic_preset_failures $mutant_file preset_wait_mutant]
check "skipped wait is caught (preset_failures = $count)" {$count > 0}
