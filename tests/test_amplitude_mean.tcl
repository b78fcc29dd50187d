# Amplitude error by corner tests

set mean_root [file dirname $here]
source [file join $mean_root scripts amplitude_mean.tcl]
set mean_case [file join $mean_root tests cases amplitude_mean]
set mean_build [file join $mean_root build tests amplitude_mean]

# Copy the case and change one file with a substitution
proc mean_variant {name path pattern replacement} {
    global mean_case mean_build
    set folder [file join $mean_build $name]
    file delete -force $folder
    file mkdir $mean_build
    file copy $mean_case $folder
    if {$path ne ""} {
        set file [file join $folder $path]
        set channel [open $file]
        set text [read $channel]
        close $channel
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "the pattern '$pattern' is not in $path"
        }
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# known answer: ss worst is negative and before a smaller positive, tt worst is positive and after
puts "  known answer"
set result [amplitude_mean::evaluate $mean_case]
check "two corners" {[lsort [dict keys $result]] eq {ss_1v14_125C tt_1v20_27C}}
check_near "ss mean" [dict get $result ss_1v14_125C mean] -2.53125 1e-9
check_near "ss worst" [dict get $result ss_1v14_125C worst] -6.5 1e-9
check "ss worst band" {[dict get $result ss_1v14_125C worst_band] == 5}
check_near "tt mean" [dict get $result tt_1v20_27C mean] 0.890625 1e-9
check_near "tt worst" [dict get $result tt_1v20_27C worst] 5.25 1e-9
check "tt worst band" {[dict get $result tt_1v20_27C worst_band] == 12}
check "target rows left out" {[dict size [dict get $result ss_1v14_125C errors]] == 16}

# the sign of a band follows its run's log
puts "  sign from the log"
set folder [mean_variant sign spec/amplitude/ss_1v14_125C_band_11.0/post.log {^error_signed_pct = 6.00$} {error_signed_pct = -6.00}]
set result [amplitude_mean::evaluate $folder]
check_near "mean with band 11 negative" [dict get $result ss_1v14_125C mean] -3.28125 1e-9

# quoted conditions with a comma are one field
check "quoted field" {[amplitude_mean::csv_fields {a,"b, c",1} test] eq {a {b, c} 1}}

# missing and garbled input
puts "  bad input"
check_error "missing folder" {amplitude_mean::evaluate [file join $mean_build nothing]}
set folder [mean_variant no_log "" "" ""]
file delete [file join $folder spec amplitude tt_1v20_27C_band_4.0 post.log]
check_error "missing run log" {amplitude_mean::evaluate $folder}
set folder [mean_variant no_band spec/values.csv {^amplitude_accuracy,ss_1v14_125C band=7.0,.*\n} {}]
check_error "missing band" {amplitude_mean::evaluate $folder}
set folder [mean_variant twice spec/values.csv {^(amplitude_accuracy,ss_1v14_125C band=7.0,.*)$} "\\1\n\\1"]
check_error "band twice" {amplitude_mean::evaluate $folder}
set folder [mean_variant garbled_value spec/values.csv {^amplitude_accuracy,ss_1v14_125C band=7.0,4.00,} {amplitude_accuracy,ss_1v14_125C band=7.0,4.O0,}]
check_error "garbled value" {amplitude_mean::evaluate $folder}
set folder [mean_variant short_line spec/values.csv {^amplitude_accuracy,ss_1v14_125C band=7.0,.*$} {amplitude_accuracy,ss_1v14_125C band=7.0}]
check_error "short line" {amplitude_mean::evaluate $folder}
set folder [mean_variant no_header spec/values.csv {^row,where,value,unit,netlist\n} {}]
check_error "no header" {amplitude_mean::evaluate $folder}
set folder [mean_variant garbled_log spec/amplitude/ss_1v14_125C_band_3.0/post.log {^error_signed_pct = .*$} {error_signed_pct = -4.0.0}]
check_error "garbled log line" {amplitude_mean::evaluate $folder}
set folder [mean_variant no_log_line spec/amplitude/ss_1v14_125C_band_3.0/post.log {^error_signed_pct = .*\n} {}]
check_error "no error_signed_pct line" {amplitude_mean::evaluate $folder}
set folder [mean_variant disagree spec/amplitude/ss_1v14_125C_band_3.0/post.log {^error_signed_pct = .*$} {error_signed_pct = -8.00}]
check_error "log disagrees with values.csv" {amplitude_mean::evaluate $folder}
set folder [mean_variant no_band_number spec/values.csv {^amplitude_accuracy,ss_1v14_125C band=7.0,} {amplitude_accuracy,ss_1v14_125C amp_code=11.0,}]
check_error "conditions without a band" {amplitude_mean::evaluate $folder}
set folder [mean_variant no_rows spec/values.csv {(?n)^amplitude_accuracy,(.|\n)*} {}]
check_error "no accuracy rows" {amplitude_mean::evaluate $folder}

# the script as make runs it
puts "  script"
set script [file join $mean_root scripts amplitude_mean.tcl]
set status [catch {exec tclsh $script $mean_case} output]
check "exits zero on a good folder" {$status == 0}
check "prints the ss mean" {[regexp {ss_1v14_125C mean_error_signed_pct = -2\.53} $output]}
check "prints the tt worst" {[regexp {tt_1v20_27C worst_error_signed_pct = 5\.25 \(band 12\)} $output]}
set status [catch {exec tclsh $script [file join $mean_build nothing]} output]
check "exits non-zero on a missing folder" {$status != 0}
set status [catch {exec tclsh $script} output]
check "exits non-zero without an argument" {$status != 0}
