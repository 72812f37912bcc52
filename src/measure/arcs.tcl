# Timing arcs and input capacitance

namespace eval amber::arcs {
    # Drive resistance per unit of drive strength that bounds each transient
    # A run stops once the output is halfway past its last slew threshold, so the bound only has to be
    # above every cell's own resistance.
    variable resistance 10e3
    variable settle 50e-12

    # Time steps across the output's fastest swing, whatever the input ramp
    # The resistance is below every cell's own, and a buffer's output edge stays fast under a slow input.
    variable fast_resistance 2e3
    variable steps 100
}

proc amber::arcs::Fail {message} {
    return -code error -errorcode {AMBER ARCS} $message
}

proc amber::arcs::Reject {message} {
    return -code error -errorcode {AMBER ARCS REJECT} $message
}

# List the arcs of a cell, one for each output edge
proc amber::arcs::arcs {cell} {
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]
    set result {}

    # Take a storage cell's arcs from its list, each from a state to the other level of its output
    if {[dict size [dict get $cell register]] > 0} {
        set output [lindex [dict get $cell outputs] 0]
        foreach entry [dict get $cell arcs] {
            set pin [dict get $entry pin]
            set state [dict get $entry state]
            set levels [dict get $cell states $state]
            set edge [expr {[dict get $levels holds $output] ? "fall" : "rise"}]
            set sense [expr {[dict get $entry type] eq "rising_edge" ? "non_unate" : "positive_unate"}]
            lappend result [dict create cell $name pin $pin output $output edge $edge \
                input_edge [dict get $entry edge] side [dict remove [dict get $levels inputs] $pin] \
                sense $sense type [dict get $entry type] state $state]
        }
        return $result
    }

    dict for {output entry} [dict get $cell functions] {
        foreach pin $inputs {
            set others [lsearch -all -inline -exact -not $inputs $pin]

            # Find the side states in which the pin moves the output
            set sides {}
            set rising 0
            set falling 0
            for {set code 0} {$code < (1 << [llength $others])} {incr code} {
                set side {}
                set bit 0
                foreach other $others {
                    dict set side $other [expr {($code >> $bit) & 1}]
                    incr bit
                }
                set low [amber::cells::evaluate $cell $output [dict merge $side [list $pin 0]]]
                set high [amber::cells::evaluate $cell $output [dict merge $side [list $pin 1]]]
                if {$low != $high} {
                    lappend sides $side
                    incr [expr {$high ? "rising" : "falling"}]
                }
            }
            if {[llength $sides] == 0} {
                continue
            }
            if {[llength $sides] > 1} {
                Fail "$name: $pin moves $output in [llength $sides] side states; only cells with one are characterised"
            }
            set sense [expr {$rising > 0 ? ($falling > 0 ? "non_unate" : "positive_unate") : "negative_unate"}]
            foreach edge {rise fall} {
                if {$sense eq "positive_unate"} {
                    set input $edge
                } else {
                    set input [expr {$edge eq "rise" ? "fall" : "rise"}]
                }
                lappend result [dict create cell $name pin $pin output $output edge $edge \
                    input_edge $input side [lindex $sides 0] sense $sense type combinational state {}]
            }
        }
    }
    return $result
}

# Return the label of an arc
proc amber::arcs::label {arc} {
    return "[dict get $arc cell] [dict get $arc pin]->[dict get $arc output] [dict get $arc edge]"
}

# Write the input waveform as PWL pairs after the settling time
proc amber::arcs::Pwl {header slew edge vdd} {
    variable settle
    set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set pairs [list 0 [amber::deck::number $start]]
    foreach point [amber::header::ramp $header $slew $edge] {
        lassign $point time fraction
        lappend pairs [amber::deck::number [expr {$settle + $time}]] \
            [amber::deck::number [expr {$fraction * $vdd}]]
    }
    return $pairs
}

# Return the time that a ramp takes from start to end
proc amber::arcs::Span {header slew edge} {
    return [lindex [amber::header::ramp $header $slew $edge] end 0]
}

# Return the template values that every deck of a cell shares
proc amber::arcs::Common {spec models cell} {
    return [dict merge [amber::deck::corner_fields $spec $models] [dict create \
        CELL [dict get $cell name] \
        NETLIST [string trimright [dict get $cell text]] \
        PORTS [join [amber::deck::ports $cell]]]]
}

# Return the key of a point as the deck prints it
proc amber::arcs::key {slew load} {
    return [list [amber::deck::number $slew] [amber::deck::number $load]]
}

# Write the deck of one arc at a list of {slew load} points
# models is what amber::deck::models returns.
proc amber::arcs::deck {spec models header cell arc points} {
    variable resistance
    variable settle
    variable fast_resistance
    variable steps
    set vdd [dict get $spec corner supply]
    set settings [dict get $spec liberty]
    set edge [dict get $arc edge]
    set input [dict get $arc input_edge]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set drive [dict get $cell drive]
    if {[llength $points] == 0} {
        Fail "[label $arc]: no point to run"
    }

    # Hold the side inputs
    set sides {}
    dict for {side level} [dict get $arc side] {
        lappend sides "Vau_side_[string tolower $side] $side 0 [amber::deck::number [expr {$level * $vdd}]]"
    }

    # Write a storage cell's state through switches that open halfway to the input edge, and check it there
    # Its output edge comes after the clock-to-output time, which the drive bound does not cover.
    set state [dict get $arc state]
    set writes {}
    set check {}
    set intrinsic 0.0
    if {$state ne ""} {
        lassign [amber::deck::switches $vdd [expr {$settle / 2.0}]] on off
        lappend sides {*}[amber::deck::switch_sources $cell $vdd $off]
        set writes [amber::deck::write_state $cell $state $vdd $on $off]
        set nodes [concat [lindex [amber::cells::writes $cell $state] 1] [list $output]]
        set check [amber::deck::check_nodes $cell $state $nodes $vdd $settle "the input edge"]
        set intrinsic 1e-9
    }

    # Measure between the library's thresholds
    set low [amber::header::threshold $header slew_lower $edge]
    set high [amber::header::threshold $header slew_upper $edge]
    lassign [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}] from to
    set blocks {}
    set keys {}
    foreach point $points {
        lassign $point slew load
        if {!($slew > 0) || !($load >= 0)} {
            Fail "[label $arc]: point slew $slew, load $load is not a positive transition and a load of at least 0"
        }
        set key [key $slew $load]
        if {$key in $keys} {
            Fail "[label $arc]: point $key is given twice"
        }
        lappend keys $key
        set span [Span $header $slew $input]
        set stop [expr {$settle + $span + 3.0 * $resistance / $drive * $load + 50e-12 + $intrinsic}]
        set step [expr {max([dict get $settings timestep], ($fast_resistance / $drive * $load) / $steps)}]
        set block [amber::deck::fill arc_point.sp [dict create \
            SLEW [lindex $key 0] \
            LOAD [lindex $key 1] \
            PWL [join [Pwl $header $slew $input $vdd]] \
            TSTEP [amber::deck::number $step] \
            TSTOP [amber::deck::number $stop] \
            PIN $pin \
            OUTPUT $output \
            INPUT_EDGE $input \
            EDGE $edge \
            IN_LEVEL [amber::deck::number [expr {[amber::header::threshold $header input $input] * $vdd}]] \
            OUT_LEVEL [amber::deck::number [expr {[amber::header::threshold $header output $edge] * $vdd}]] \
            SLEW_FROM [amber::deck::number [expr {$from * $vdd}]] \
            STOP_TEST [expr {$edge eq "rise" ? "gt" : "lt"}] \
            STOP_LEVEL [amber::deck::number [expr {($edge eq "rise" ? (1.0 + $high) / 2.0 : $low / 2.0) * $vdd}]] \
            SLEW_TO [amber::deck::number [expr {$to * $vdd}]]]]
        if {[llength $check] > 0} {
            set block [string map [list "destroy all\n" "[join $check \n]\ndestroy all\n"] $block]
        }
        lappend blocks $block
    }

    set side_text [expr {[dict size [dict get $arc side]] ? [join [dict get $arc side]] : "no side input"}]
    if {$state ne ""} {
        append side_text ", from state $state"
    }
    set text [amber::deck::fill arc.sp [dict merge [Common $spec $models $cell] [dict create \
        PIN $pin \
        OUTPUT $output \
        EDGE $edge \
        INPUT_EDGE $input \
        SIDE $side_text \
        SIDES [join $sides \n] \
        START [amber::deck::number [expr {$input eq "rise" ? 0.0 : $vdd}]] \
        POINTS [join [concat $writes $blocks] \n]]]]
    return [dict create deck $text label [label $arc] records {delay slew} \
        check [list amber::arcs::check $keys]]
}

# Refuse arc records that do not give one delay and one slew at each point
proc amber::arcs::check {keys records} {
    set seen {}
    foreach record $records {
        lassign $record name key values
        if {$key ni $keys} {
            Reject "$name at $key is not a point of the deck"
        }
        if {[llength $values] != 1} {
            Reject "$name at $key has [llength $values] values instead of one"
        }
        set value [amber::pool::value [lindex $values 0]]
        if {$value eq "none"} {
            Reject "$name at $key reads none"
        }
        if {$name eq "slew" && !($value > 0)} {
            Reject "slew at $key is $value, not a positive time"
        }
        dict set seen [list $name $key] 1
    }
    foreach key $keys {
        foreach name {delay slew} {
            if {![dict exists $seen [list $name $key]]} {
                Reject "no $name record at $key"
            }
        }
    }
}

# Read the measured delay and slew of every point of a finished arc job
proc amber::arcs::values {entry} {
    set result {}
    foreach name {delay slew} {
        dict for {key values} [amber::pool::records $entry $name] {
            dict set result $key $name [amber::pool::value [lindex $values 0]]
        }
    }
    return $result
}

# Write the input capacitance deck of a cell
proc amber::arcs::pin_deck {spec models header cell} {
    variable settle
    set vdd [dict get $spec corner supply]
    set settings [dict get $spec liberty]
    set slew [dict get $settings pin_transition]
    set load [lindex [dict get $settings load] 0]

    # Drive every input from its own source
    set inputs {}
    foreach pin [dict get $cell inputs] {
        lappend inputs "Vau_in_[string tolower $pin] $pin 0 pwl(0 0 1 0)"
    }
    set loads {}
    foreach output [dict get $cell outputs] {
        lappend loads "Cau_load_[string tolower $output] $output 0 [amber::deck::number $load]"
    }

    # Swing each input with the others at its arc's side state, and an input without a delay arc
    # (D of a flip-flop) at the state of its first constraint, in which the cell samples it
    set sides {}
    foreach arc [arcs $cell] {
        dict set sides [dict get $arc pin] [dict get $arc side]
    }
    foreach entry [dict get $cell constraints] {
        set pin [dict get $entry pin]
        if {![dict exists $sides $pin]} {
            dict set sides $pin [dict remove [dict get $cell states [dict get $entry state] inputs] $pin]
        }
    }
    set blocks {}
    set keys {}
    foreach pin [dict get $cell inputs] {
        set side [expr {[dict exists $sides $pin] ? [dict get $sides $pin] : {}}]
        foreach edge {rise fall} {
            set levels {}
            foreach other [dict get $cell inputs] {
                if {$other eq $pin} {
                    continue
                }
                set level [expr {[dict exists $side $other] ? [dict get $side $other] : 0}]
                set value [amber::deck::number [expr {$level * $vdd}]]
                lappend levels "alter @vau_in_[string tolower $other]\[pwl\] = \[ 0 $value 1 $value \]"
            }
            set stop [expr {$settle + [Span $header $slew $edge] + 1e-9}]
            lappend blocks [amber::deck::fill pin_edge.sp [dict create \
                PIN $pin \
                EDGE $edge \
                SET_INPUTS [join $levels \n] \
                SOURCE [string tolower $pin] \
                PWL [join [Pwl $header $slew $edge $vdd]] \
                TSTEP [amber::deck::number [dict get $settings timestep]] \
                TSTOP [amber::deck::number $stop]]]
            lappend keys [list $pin $edge]
        }
    }

    set text [amber::deck::fill pin.sp [dict merge [Common $spec $models $cell] [dict create \
        INPUTS [join $inputs \n] \
        LOADS [join $loads \n] \
        EDGES [join $blocks \n]]]]
    return [dict create deck $text label "[dict get $cell name] input capacitance" records {charge} \
        check [list amber::arcs::check_charges $keys]]
}

# Refuse charge records that do not cover every pin and edge
proc amber::arcs::check_charges {keys records} {
    set seen {}
    foreach record $records {
        lassign $record - key values
        if {$key ni $keys} {
            Reject "charge at $key is not a pin and edge of the deck"
        }
        if {[llength $values] != 1 || [amber::pool::value [lindex $values 0]] eq "none"} {
            Reject "charge at $key is not one number"
        }
        dict set seen $key 1
    }
    foreach key $keys {
        if {![dict exists $seen $key]} {
            Reject "no charge record at $key"
        }
    }
}

# Turn the charges of a pin deck into capacitances
# The supply sources the charge of a rising input, so ngspice's current through it is negative then.
proc amber::arcs::capacitances {entry vdd} {
    set result {}
    dict for {key values} [amber::pool::records $entry charge] {
        lassign $key pin edge
        set charge [amber::pool::value [lindex $values 0]]
        set capacitance [expr {($edge eq "rise" ? -$charge : $charge) / $vdd}]
        if {!($capacitance > 0)} {
            Fail "input $pin drew a charge of $charge C on its $edge edge, which is no positive capacitance"
        }
        dict set result $pin $edge $capacitance
    }
    return $result
}

# Characterise every arc of the cells on a refined grid
# Returns a dict of arc label to its grid, tables, refinement figures and deck keys.
proc amber::arcs::characterise {spec models header cells args} {
    set options [dict merge {-jobs {} -progress {}} $args]
    set settings [dict get $spec liberty]
    lassign [dict get $settings transition] first_slew last_slew
    lassign [dict get $settings load] first_load last_load
    set count [dict get $settings points]

    # Start every arc on the geometric grid of its cell's drive
    set states {}
    foreach cell $cells {
        if {![dict exists $cell drive]} {
            Fail "[dict get $cell name] has no drive strength in the cell list"
        }
        set xs [amber::grid::geometric $first_slew $last_slew $count]
        set ys [amber::grid::geometric $first_load [expr {$last_load * [dict get $cell drive]}] $count]
        foreach arc [arcs $cell] {
            dict set states [label $arc] [dict create arc $arc cell $cell xs $xs ys $ys \
                measured {} added {x 0 y 0} done 0 rounds 0 decks {} transients 0 misses {} left {}]
        }
    }

    set pool {}
    foreach option {-jobs -progress} {
        if {[dict get $options $option] ne ""} {
            lappend pool $option [dict get $options $option]
        }
    }

    # Run each round's new points, then split the intervals that miss
    while 1 {
        set jobs {}
        set labels {}
        dict for {name state} $states {
            if {[dict get $state done]} {
                continue
            }
            set wanted {}
            foreach point [Points [dict get $state xs] [dict get $state ys]] {
                if {![dict exists $state measured [key {*}$point]] && $point ni $wanted} {
                    lappend wanted $point
                }
            }
            if {[llength $wanted] == 0} {
                Fail "$name: a refinement round has no new point to run"
            }
            lappend jobs [deck $spec $models $header [dict get $state cell] [dict get $state arc] $wanted]
            lappend labels $name
            dict set states $name transients [expr {[dict get $state transients] + [llength $wanted]}]
        }
        if {[llength $jobs] == 0} {
            break
        }
        foreach name $labels entry [amber::pool::run $jobs {*}$pool] {
            set state [dict get $states $name]
            dict set state measured [dict merge [dict get $state measured] [values $entry]]
            dict lappend state decks [dict get $entry key]
            dict incr state rounds
            set state [Judge $state $settings]
            dict set states $name $state
        }
    }

    # Keep the tables and the figures of the last round
    set result {}
    dict for {name state} $states {
        dict set result $name [dict remove $state cell measured]
    }
    return $result
}

# List the grid points and the midpoints of a grid
proc amber::arcs::Points {xs ys} {
    set points {}
    foreach x $xs {
        foreach y $ys {
            lappend points [list $x $y]
        }
    }
    foreach point [amber::grid::midpoints $xs $ys] {
        lappend points [list [dict get $point x] [dict get $point y]]
    }
    return $points
}

# Build the tables of an arc and decide whether its grid needs more points
proc amber::arcs::Judge {state settings} {
    set xs [dict get $state xs]
    set ys [dict get $state ys]
    set measured [dict get $state measured]
    foreach name {delay slew} {
        set table {}
        foreach x $xs {
            set row {}
            foreach y $ys {
                lappend row [dict get $measured [key $x $y] $name]
            }
            lappend table $row
        }
        dict set state $name $table
    }

    # Compare the tables with the direct runs between grid points
    set midpoints [amber::grid::midpoints $xs $ys]
    set misses {}
    set worst {}
    foreach name {delay slew} {
        set direct {}
        foreach point $midpoints {
            lappend direct [dict get $measured [key [dict get $point x] [dict get $point y]] $name]
        }
        set table [dict get $state $name]
        lappend misses {*}[amber::grid::misses $xs $ys $table $midpoints $direct \
            -relative [dict get $settings relative] -absolute [dict get $settings absolute]]
        dict set worst $name [Worst $xs $ys $table $midpoints $direct $settings]
    }
    dict set state worst $worst
    dict set state misses $misses
    if {[llength $misses] == 0} {
        dict set state done 1
        return $state
    }
    set split [amber::grid::refine $xs $ys $misses [dict get $state added] [dict get $settings added]]
    dict set state left [dict get $split left]
    if {[llength [dict get $split split]] == 0} {
        dict set state done 1
        return $state
    }
    dict set state xs [dict get $split xs]
    dict set state ys [dict get $split ys]
    dict set state added [dict get $split added]
    return $state
}

# Return the largest interpolation error between grid points, as a share of its bound
proc amber::arcs::Worst {xs ys table points direct settings} {
    set worst [dict create ratio 0.0 error 0.0 value 0.0 x {} y {}]
    foreach point $points value $direct {
        set x [dict get $point x]
        set y [dict get $point y]
        set error [expr {[amber::grid::bilinear $xs $ys $table $x $y] - $value}]
        set bound [expr {max([dict get $settings relative] * abs($value), [dict get $settings absolute])}]
        set ratio [expr {abs($error) / $bound}]
        if {$ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio error $error value $value x $x y $y]
        }
    }
    return $worst
}
