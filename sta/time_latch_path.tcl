# Timed path through a transparent latch

# Read the settings from the environment
foreach name {AMBER_LIBERTY AMBER_DESIGN AMBER_TRANSITION AMBER_LOAD AMBER_DELAY} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "the environment variable $name is not set"
    }
}

# Read the libraries and link the path
foreach library $::env(AMBER_LIBERTY) {
    read_liberty $library
}
set_cmd_units -time ns -capacitance pF
read_verilog [file join [file dirname [info script]] latch_path.v]
link_design $::env(AMBER_DESIGN)

# Open the latch with a clock on GATE and let the edge at in arrive while it is open
# OpenSTA times D to Q of a latch only as time borrowed in its open phase, so the path to out
# starts at the latch and the arrival at in comes back out of its arrival at out.
create_clock -name gate -period [expr {20.0 * $::env(AMBER_DELAY)}] [get_ports gate]
set_input_delay $::env(AMBER_DELAY) -clock gate [get_ports in]
set_input_transition $::env(AMBER_TRANSITION) [get_ports in]
set_load $::env(AMBER_LOAD) [get_ports out]

# Print the delay from in to out for each edge at in, which the inverter turns over at D
foreach edge {rise fall} other {fall rise} {
    set ends [find_timing_paths -unconstrained -path_delay max -${other}_to [get_ports out]]
    if {[llength $ends] != 1} {
        error "found [llength $ends] paths to a $other at out, expected 1"
    }
    set end [lindex $ends 0]
    set pins [lreverse [lmap pin [[$end path] pins] {get_full_name $pin}]]
    if {$pins ne {in stage1/A stage1/Y stage2/D stage2/Q out}} {
        error "the $other at out comes through [join $pins {, }], not from in through stage2/D"
    }
    set last [lindex [get_property $end points] end]
    puts "path $edge = [format %.6f [expr {[get_property $last arrival] - $::env(AMBER_DELAY)}]]"
}
