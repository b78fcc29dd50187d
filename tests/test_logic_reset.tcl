# Logic reset bench test

package require json

set reset_root [file dirname $here]
set reset_build [file join $reset_root build logic reset]
set reset_script [file join $reset_root scripts logic_reset.tcl]
set reset_source [file join $reset_root logic coilclk_ctrl.sv]
set reset_faults [file join $here faults reset]
file mkdir $reset_build

# Run the bench script on one source and return what it prints, with its messages after a line
# of dashes
proc reset_bench {source name} {
    set folder [file join $::reset_build $name]
    file delete -force $folder
    set status [catch {exec tclsh $::reset_script -source $source -dir $folder 2> $folder.err} output]
    set channel [open $folder.err]
    set messages [read $channel]
    close $channel
    if {$status} {
        error "$output\n$messages"
    }
    return "$output\n----\n$messages"
}

proc reset_figure {output figure} {
    if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
        error "no $figure line"
    }
    return $value
}

# Names written by a nonblocking assignment anywhere in a source, from Verilator's syntax tree.
# It is a second reading of the registers, independent of the Yosys netlist that the bench uses.
proc assigned_registers {source} {
    set folder [file join $::reset_build verilator]
    file delete -force $folder
    exec verilator --json-only -Wno-fatal --top-module coilclk_ctrl --Mdir $folder $source 2>@1
    set channel [open [file join $folder Vcoilclk_ctrl.tree.json]]
    set tree [json::json2dict [read $channel]]
    close $channel
    set names {}
    walk_tree $tree 0 names
    return [lsort -unique $names]
}

proc walk_tree {node inside names_variable} {
    upvar 1 $names_variable names
    if {[dict get $node type] eq "VARREF" && $inside && [dict get $node access] eq "WR"} {
        lappend names [dict get $node name]
    }
    dict for {key value} $node {
        if {[string index $key end] ne "p" || [catch {llength $value}]} {
            continue
        }
        foreach child $value {
            if {[catch {dict exists $child type} has_type] || !$has_type} {
                continue
            }
            set below [expr {$inside || ([dict get $node type] eq "ASSIGNDLY" && $key eq "lhsp")}]
            walk_tree $child $below names
        }
    }
}

# The design as written
puts "  running the reset bench on logic/coilclk_ctrl.sv"
set output [reset_bench $reset_source reset_product]
check "no unknown output after reset" {[reset_figure $output unknown_outputs] == 0}
check "no unknown register after reset" {[reset_figure $output unknown_registers] == 0}
check "CPU seconds printed" {[regexp {cpu_s = [0-9.]+} $output]}

# The bench's register list against a second reading of the source
set channel [open [file join $reset_build reset_product registers.txt]]
set listed {}
foreach line [split [string trim [read $channel]] "\n"] {
    lappend listed [string map {coilclk_ctrl/ ""} [string trim $line]]
}
close $channel
set listed [lsort -unique $listed]
set assigned [assigned_registers $reset_source]
puts "  [llength $listed] registers in the netlist, [llength $assigned] names assigned with <="
check "the bench checks every register ([llength $listed])" {
    [reset_figure $output registers_checked] == [llength $listed]
}
check "netlist registers and nonblocking assignments agree" {$listed eq $assigned}
foreach name {state cal_phase search_bit window_busy wait_timer unlocked_timer run_offset fb_binary} {
    check "$name is in the register list" {$name in $listed}
}

# A copy with one reset removed, or a register added without one, must be caught by name, by the
# count or by a failed run. A copy without the reset of state hangs at a wait, so its run must
# fail on the timeout. One that is not caught is listed as a miss.
foreach {name register} {
    cal_phase cal_phase
    search_bit search_bit
    window_busy window_busy
    wait_timer wait_timer
    state state
    tail tail
    unlocked_timer unlocked_timer
    run_offset run_offset
    clean_count clean_count
    fb_binary fb_binary
    new_register lost_windows
} {
    set patch [file join $reset_faults $name.patch]
    set copy [file join $reset_build reset_$name.sv]
    set channel [open $patch]
    set comment [gets $channel]
    close $channel
    check "$name.patch says it is a deliberate test bug" {[string match "Deliberate test bug:*" $comment]}
    if {[catch {exec patch -s -o $copy $reset_source $patch 2>@1} message]} {
        check "$name.patch applies ($message)" 0
        continue
    }
    puts "  running the reset bench on a copy with $name.patch"
    set failed [catch {reset_bench $copy reset_$name} output]
    set named [regexp "unknown register $register at" $output]
    if {$name eq "state"} {
        check "$name: the run fails on the timeout" {$failed && [string match "*timed out*" $output]}
        check "$name: unknown register $register reported" {$named}
    } else {
        if {$failed} {
            set result "the run fails"
        } else {
            set result "unknown_registers = [reset_figure $output unknown_registers]"
        }
        if {$named && ($failed || [reset_figure $output unknown_registers] > 0)} {
            check "$name is caught ($result, $register named)" 1
        } else {
            set missed "$name.patch, $result, $register not named"
            known_miss "reset bench" $missed
            puts "  miss  $missed"
        }
    }
}

# Garbled source must fail
puts "  running the reset bench on a garbled source"
set garbled_file [file join $reset_build reset_garbled.sv]
set channel [open $garbled_file w]
puts $channel "module coilclk_ctrl (input logic clk_logic"
close $channel
check_error "garbled source fails" {reset_bench $garbled_file reset_garbled}

# Write a stand-in logic with the product's ports and the given body
proc stand_in {path comment body} {
    set channel [open $path w]
    puts $channel "// Deliberate test bug: $comment"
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
    puts $channel $body
    puts $channel "endmodule"
    close $channel
    return $path
}

# A logic that stops the simulation before the count must fail
puts "  running the reset bench on a logic that ends the simulation at once"
set silent_file [stand_in [file join $reset_build reset_silent.sv] \
    "the logic ends the simulation before the count." \
    "    reg locked;\n    always @(posedge clk_logic or negedge rst_n) locked <= !rst_n ? 1'b0 : 1'b1;\n    initial \$finish;"]
check_error "missing count fails" {reset_bench $silent_file reset_silent}

# A logic with no register must fail
puts "  running the reset bench on a logic with no register"
set flat_file [stand_in [file join $reset_build reset_flat.sv] \
    "the logic holds no register, so the bench has nothing to check." \
    "    assign locked = 1'b0;"]
check_error "no register fails" {reset_bench $flat_file reset_flat}

# A missing source must fail
check_error "missing source fails" {reset_bench [file join $reset_build no_such_logic.sv] reset_missing}
