# Timed path of the amber chain

# Read the settings from the environment
foreach name {AMBER_LIBERTY AMBER_TRANSITION AMBER_LOAD} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "the environment variable $name is not set"
    }
}

# Read the libraries and link the chain
foreach library $::env(AMBER_LIBERTY) {
    read_liberty $library
}
set_cmd_units -time ns -capacitance pF
read_verilog [file join [file dirname [info script]] chain.v]
link_design amber_chain

# Drive the input and load the output
set_input_transition $::env(AMBER_TRANSITION) [get_ports in]
set_load $::env(AMBER_LOAD) [get_ports out]

# Print the arrival at out for each edge at in
foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -${edge}_from [get_ports in] -to [get_ports out]]
    if {[llength $ends] != 1} {
        error "found [llength $ends] paths from a $edge at in to out, expected 1"
    }
    set last [lindex [get_property [lindex $ends 0] points] end]
    set pin [get_full_name [get_property $last pin]]
    if {$pin ne "out"} {
        error "the $edge path ends at $pin, not at out"
    }
    puts "path $edge = [get_property $last arrival]"
}
