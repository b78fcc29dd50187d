#!/usr/bin/env tclsh
# Amplitude error by corner

namespace eval amplitude_mean {
    variable row_name amplitude_accuracy
    variable bench_name amplitude
    variable bands 16
    variable header {row where value unit netlist}

    # error_pct is printed with two decimals
    variable agreement_pct 0.006
}

proc amplitude_mean::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc amplitude_mean::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Split one CSV line, with fields in double quotes where they hold a comma
proc amplitude_mean::csv_fields {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $line $i]
        if {$quoted} {
            if {$character eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $character
            }
        } elseif {$character eq "\""} {
            if {$field ne ""} {
                error "$where: a quote inside a field"
            }
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "$where: an unclosed quote"
    }
    lappend fields $field
    return $fields
}

# Rows of the accuracy row in values.csv, as {corner band value folder}
proc amplitude_mean::accuracy_rows {text source} {
    variable row_name
    variable header
    set rows {}
    set line_number 0
    set header_seen 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [csv_fields $line "$source line $line_number"]
        if {[llength $fields] != [llength $header]} {
            error "$source line $line_number: expected [llength $header] fields, got [llength $fields]"
        }
        if {!$header_seen} {
            if {$fields ne $header} {
                error "$source line $line_number: expected the header '[join $header ,]'"
            }
            set header_seen 1
            continue
        }
        lassign $fields row where value
        if {$row ne $row_name} {
            continue
        }
        set value [number $value "$source line $line_number"]
        if {![regexp {^(\S+)((?: [A-Za-z_]\w*=\S+)*)$} $where -> corner changes]} {
            error "$source line $line_number: cannot read the conditions '$where'"
        }
        if {![regexp {(?:^| )band=([0-9]+)(?:\.0*)?(?: |$)} $changes -> band]} {
            error "$source line $line_number: no whole band in '$where'"
        }
        regsub -all {[^A-Za-z0-9_.+-]} $where _ folder
        lappend rows [list $corner [scan $band %d] $value $folder]
    }
    if {!$header_seen} {
        error "$source holds no header"
    }
    if {[llength $rows] == 0} {
        error "$source holds no $row_name row"
    }
    return $rows
}

# Signed error that one run printed
proc amplitude_mean::signed_error {log source} {
    set found [regexp -all -line -inline {^error_signed_pct = (.*)$} $log]
    if {[llength $found] != 2} {
        error "$source: expected one error_signed_pct line, found [expr {[llength $found] / 2}]"
    }
    return [number [string trim [lindex $found 1]] $source]
}

# Mean and worst signed error of every corner
proc amplitude_mean::evaluate {folder} {
    variable bench_name
    variable bands
    variable agreement_pct
    set table [file join $folder spec values.csv]
    set rows [accuracy_rows [read_file $table] $table]

    # Each band once a corner
    set errors [dict create]
    foreach row $rows {
        lassign $row corner band value run
        if {[dict exists $errors $corner $band]} {
            error "$table: band $band appears twice at $corner"
        }
        set log_path [file join $folder spec $bench_name $run post.log]
        set signed [signed_error [read_file $log_path] $log_path]
        if {abs(abs($signed) - $value) > $agreement_pct} {
            error "$log_path: error_signed_pct $signed does not match error_pct $value in $table"
        }
        dict set errors $corner $band $signed
    }

    set result [dict create]
    foreach corner [lsort [dict keys $errors]] {
        set sum 0.0
        set worst_band -1
        set worst 0.0
        for {set band 0} {$band < $bands} {incr band} {
            if {![dict exists $errors $corner $band]} {
                error "$table: band $band is missing at $corner"
            }
            set signed [dict get $errors $corner $band]
            set sum [expr {$sum + $signed}]
            if {$worst_band < 0 || abs($signed) > abs($worst)} {
                set worst $signed
                set worst_band $band
            }
        }
        if {[dict size [dict get $errors $corner]] != $bands} {
            error "$table: [dict size [dict get $errors $corner]] bands at $corner, not $bands"
        }
        dict set result $corner [dict create mean [expr {$sum / $bands}] worst $worst \
            worst_band $worst_band errors [dict get $errors $corner]]
    }
    return $result
}

proc amplitude_mean::main {arguments} {
    if {[llength $arguments] != 1} {
        error "give the signoff folder (build/signoff/NAME) as the only argument"
    }
    set folder [lindex $arguments 0]
    puts "amplitude_mean: reading [file join $folder spec values.csv]"
    set result [evaluate $folder]
    dict for {corner figures} $result {
        set line {}
        set errors [dict get $figures errors]
        foreach band [lsort -integer [dict keys $errors]] {
            lappend line [format "%d:%+.2f" $band [dict get $errors $band]]
        }
        puts "amplitude_mean: $corner signed error by band [join $line { }]"
        puts [format "%s mean_error_signed_pct = %.2f" $corner [dict get $figures mean]]
        puts [format "%s worst_error_signed_pct = %.2f (band %d)" $corner [dict get $figures worst] \
            [dict get $figures worst_band]]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {amplitude_mean::main $argv} message]} {
        puts stderr "amplitude_mean: error: $message"
        exit 1
    }
}
