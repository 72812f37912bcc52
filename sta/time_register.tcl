# Timed path of the amber register

# Read the settings from the environment
foreach name {AMBER_LIBERTY AMBER_TRANSITION AMBER_PERIOD} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "the environment variable $name is not set"
    }
}

# Read the libraries and link the register path
foreach library $::env(AMBER_LIBERTY) {
    read_liberty $library
}
set_cmd_units -time ns -capacitance pF
read_verilog [file join [file dirname [info script]] register.v]
link_design amber_register

# Create the clock and drive it
# An ideal clock reaches launch/CLK with a zero slew whatever set_input_transition says,
# so the clock is propagated and its slew at the pin is checked.
create_clock -name clk -period $::env(AMBER_PERIOD) [get_ports clk]
set_input_transition $::env(AMBER_TRANSITION) [get_ports clk]
set_propagated_clock [get_clocks clk]
set slew [get_property [get_pins launch/CLK] slew_max_rise]
if {abs($slew - $::env(AMBER_TRANSITION)) > 1e-5} {
    error "the clock reaches launch/CLK with a slew of $slew, expected $::env(AMBER_TRANSITION)"
}

# Print the arrival at capture/D for each edge at launch/Q
foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -rise_from [get_pins launch/CLK] \
        -${edge}_through [get_pins launch/Q] -to [get_pins capture/D]]
    if {[llength $ends] != 1} {
        error "found [llength $ends] paths from a clock rise at launch/CLK through a $edge at launch/Q to capture/D, expected 1"
    }
    set last [lindex [get_property [lindex $ends 0] points] end]
    set pin [get_full_name [get_property $last pin]]
    if {$pin ne "capture/D"} {
        error "the $edge path ends at $pin, not at capture/D"
    }
    puts "path $edge = [get_property $last arrival]"
}

# Print the setup check at capture/D for each edge that reaches it
# OpenSTA evaluates the setup arc at the late analysis point, so the late slews are the ones
# its table was read at. The margin of a path end comes in seconds, whatever set_cmd_units says.
foreach edge {rise fall} {
    set ends [find_timing_paths -path_delay max -from [get_pins launch/CLK] -${edge}_to [get_pins capture/D]]
    if {[llength $ends] != 1} {
        error "found [llength $ends] setup checks of a $edge at capture/D from launch/CLK, expected 1"
    }
    set end [lindex $ends 0]
    set pin [get_full_name [get_property $end endpoint]]
    if {![$end is_check] || [$end check_role] ne "setup" || $pin ne "capture/D"} {
        error "the $edge path ends in a [$end check_role] check at $pin, not a setup check at capture/D"
    }
    set setup [format %.6f [sta::time_sta_ui [$end margin]]]
    set transition [get_property [get_pins capture/D] slew_max_$edge]
    set clock [get_property [get_pins capture/CLK] slew_max_rise]
    puts "setup $edge = $setup transition $transition clock $clock slack [get_property $end slack]"
}
