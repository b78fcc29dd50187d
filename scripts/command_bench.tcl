# Command bench start-up

# Report progress under the bench's name
proc say {message} {
    puts stderr "$::bench_name: $message"
    flush stderr
}

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
    flush stdout
}

# Read the signoff environment and make the run folder
# Returns the run folder, header, netlist and supply. A bench started outside signoff stops here.
proc bench_environment {bench {more {}}} {
    set ::bench_name $bench
    foreach name [concat {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} $more] {
        if {![info exists ::env($name)]} {
            puts stderr "$bench: $name is not set; run this bench through signoff"
            exit 1
        }
    }
    file mkdir $::env(SIGNOFF_DIR)
    return [list $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD)]
}
