# Constraint tables and pin capacitance against direct runs where the tables hold no value
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set flat [amber::qcrit::models $spec]
set models [amber::deck::models $flat]
set header [amber::header::read [amber::header::kit_file]]
set vdd [dict get $spec corner supply]
set library [file join $::amber_test_root build liberty amber_tt_025C_1v80.lib]

# The worst error of a table against direct runs, 5% or 2 ps, whichever is larger
set relative 0.05
set absolute 2e-12

# Every delay table runs to this transition, so OpenSTA reads constraints up to it too
set last [lindex [dict get $spec liberty transition] 1]

# Run a script that must fail and return its error code and message
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Return the bodies of the groups in a Liberty text that open with a prefix
proc liberty_groups {text prefix} {
    set bodies {}
    set at 0
    while {[set at [string first $prefix $text $at]] >= 0} {
        set open [string first "\{" $text $at]
        set depth 0
        for {set index $open} {$open >= 0 && $index < [string length $text]} {incr index} {
            set character [string index $text $index]
            if {$character eq "\{"} {
                incr depth
            } elseif {$character eq "\}" && [incr depth -1] == 0} {
                break
            }
        }
        if {$open < 0 || $depth != 0} {
            error "the group of '$prefix' is not closed"
        }
        lappend bodies [string range $text $open+1 $index-1]
        set at $index
    }
    return $bodies
}

# Return the one group of a prefix
proc liberty_group {text prefix} {
    set bodies [liberty_groups $text $prefix]
    if {[llength $bodies] != 1} {
        error "found [llength $bodies] groups '$prefix', expected 1"
    }
    return [lindex $bodies 0]
}

# Read a list of numbers in ns from a Liberty string into seconds
proc seconds {text} {
    return [lmap value [split $text ,] {expr {[string trim $value] * 1e-9}}]
}

# Read the table of a constraint entry from the written library
# Returns the constrained transitions, the related ones (none for a pulse width) and the values, in
# seconds, or nothing when the library leaves the table out.
proc written_table {entry} {
    if {![file isfile $::library]} {
        error "no library at $::library: run bin/amber-upset liberty first"
    }
    set cell [liberty_group [amber::kit::read_text $::library] "cell (\"[dict get $entry cell]\")"]
    set pin [dict get $entry pin]
    set body [liberty_group $cell "pin (\"$pin\")"]
    if {[dict get $entry kind] eq "pulse"} {
        set type min_pulse_width
        set related $pin
        set name [expr {[dict get $entry edge] eq "high" ? "rise_constraint" : "fall_constraint"}]
    } else {
        set type [dict get $entry kind]
        set related [dict get $entry related]
        set name [expr {[dict get $entry edge] eq "rise" ? "rise_constraint" : "fall_constraint"}]
    }
    set groups {}
    foreach group [liberty_groups $body "timing ()"] {
        if {[regexp "timing_type : \"$type\";" $group] && [regexp "related_pin : \"$related\";" $group]} {
            lappend groups $group
        }
    }
    if {[llength $groups] > 1} {
        error "[dict get $entry cell] $pin has [llength $groups] $type groups related to $related"
    }
    if {[llength $groups] == 0 || [llength [liberty_groups [lindex $groups 0] "$name ("]] == 0} {
        return {}
    }
    set table [liberty_group [lindex $groups 0] "$name ("]
    if {$type eq "min_pulse_width"} {
        if {![regexp {index_1 \("([^"]*)"\);\s*values \("([^"]*)"\);} $table -> xs values]} {
            error "$name of [dict get $entry cell] $pin is not one index_1 and one row of values"
        }
        return [list [seconds $xs] {} [seconds $values]]
    }
    if {![regexp {index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*)\);} $table -> xs ys rows]} {
        error "$name of [dict get $entry cell] $pin $type is not two indexes and a table of values"
    }
    set values [lmap row [regexp -all -inline {"[^"]*"} $rows] {seconds [string trim $row \"]}]
    return [list [seconds $xs] [seconds $ys] $values]
}

# Format seconds in ps
proc ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

puts "unseen.test: the points and the comparison"

test unseen-points-1 {a 3 by 3 grid gives the midpoints of its end intervals with the last transition on each axis, and the thirds} -body {
    set points [amber::constraints::unseen 1.5e-9 {1e-11 7e-11 5e-10} {1e-11 7e-11 5e-10}]
    list [llength $points] [lrange $points 0 2] [lrange $points end-3 end]
} -result {13 {{4e-11 4e-11} {4e-11 2.85e-10} {4e-11 1.5e-09}} {{3e-11 3e-11} {3e-11 3.56667e-10} {3.56667e-10 3e-11} {3.56667e-10 3.56667e-10}}}

test unseen-points-2 {a grid that ends at the last transition leaves out the corner that it holds, and a pulse axis gives its own points} -body {
    list [lsearch -exact [amber::constraints::unseen 1.5e-9 {1e-11 7e-11 1.5e-9} {1e-11 7e-11 1.5e-9}] {1.5e-09 1.5e-09}] \
        [llength [amber::constraints::unseen 1.5e-9 {1e-11 7e-11 1.5e-9} {1e-11 7e-11 1.5e-9}]] \
        [amber::constraints::unseen 1.5e-9 {1e-11 7e-11 1.5e-9}] \
        [failure {amber::constraints::unseen 1.5e-9 {1e-11}}]
} -result {-1 12 {3e-11 4e-11 7.85e-10 1.02333e-09} {{AMBER CONSTRAINTS} {an axis of 1 transitions has no interval}}}

test unseen-compare-1 {an error just inside 5% or 2 ps passes and just past it misses, above and below, and the table is read past its ends} -body {
    # The table rises by 10 ps per 10 ps of x and 20 ps per 10 ps of y from 100 ps, so it reads 100 ps at (10 ps, 10 ps)
    set xs {1e-11 2e-11}
    set ys {1e-11 2e-11}
    set table {{100e-12 120e-12} {110e-12 130e-12}}
    set rows [amber::constraints::compare $xs $ys $table {{1e-11 1e-11} {1e-11 1e-11} {1e-11 1e-11} {1e-11 1e-11} {3e-11 1e-11} {1e-11 3e-11}} \
        {95.3e-12 95.2e-12 104.9e-12 105.4e-12 120e-12 140e-12} 0.05 2e-12]
    list [lmap row $rows {dict get $row miss}] [lmap row $rows {ps [dict get $row table]}]
} -result {{0 1 0 1 0 0} {100.00 100.00 100.00 100.00 120.00 140.00}}

test unseen-compare-2 {below 40 ps the 2 ps bound holds, on either side, and a one-axis table is read past its end} -body {
    set rows [amber::constraints::compare {1e-11 2e-11} {} {10e-12 20e-12} {1e-11 1e-11 3e-11 3e-11} \
        {12.1e-12 7.9e-12 28.1e-12 31.9e-12} 0.05 2e-12]
    list [lmap row $rows {dict get $row miss}] [lmap row $rows {ps [dict get $row bound]}]
} -result {{1 1 0 0} {2.00 2.00 2.00 2.00}}

test unseen-compare-3 {a missing direct value, one that is not a number or a garbled table fails} -body {
    list [failure {amber::constraints::compare {1e-11 2e-11} {} {1e-11 2e-11} {1e-11 2e-11} {1e-11} 0.05 2e-12}] \
        [failure {amber::constraints::compare {1e-11 2e-11} {} {1e-11 2e-11} {1e-11} {NaN} 0.05 2e-12}] \
        [lindex [failure {amber::constraints::compare {1e-11 2e-11} {1e-11 2e-11} {{1 2} {3 x}} {{1e-11 1e-11}} {1e-12} 0.05 2e-12}] 0]
} -result {{{AMBER CONSTRAINTS} {2 points but 1 direct values}} {{AMBER CONSTRAINTS} {the direct value at 1e-11 is not a finite number: NaN}} {AMBER GRID}}

puts "unseen.test: every constraint table of the storage cells against bisection where it holds no value"

set direct {}
set left_out {}

# Run bisection decks of a few points each and return the value of each point, or the reason its deck failed
# A point with a bracket is bisected within it, and where an end of that bracket answers wrongly its
# deck fails, so its points run again over the full bracket.
proc bisect {jobs} {
    set dir [scratch unseen-direct]
    set values {}
    foreach {cell entry runs brackets} $jobs {
        for {set first 0} {$first < [llength $runs]} {incr first 4} {
            set chunk [lrange $runs $first [expr {$first + 3}]]
            set narrow [dict filter $brackets script {key bracket} {expr {[list {*}$key] in $chunk}}]
            set job [amber::constraints::deck $::spec $::models $::header $cell $entry $chunk]
            lappend wide $job
            if {[catch {amber::constraints::deck $::spec $::models $::header $cell $entry $chunk -brackets $narrow} narrowed]} {
                set narrowed $job
            }
            lappend decks $narrowed
            lappend chunks [list [dict get $entry cell] [amber::constraints::label $entry] $chunk]
        }
    }
    set again {}
    foreach chunk $chunks entry [amber::pool::run $decks -cache $dir/cache -runs $dir/runs -failed return] job $wide {
        if {[dict exists $entry failed]} {
            lappend again $chunk $job
            continue
        }
        lassign $chunk - label points
        foreach point $points {
            dict set values $label [amber::constraints::key {*}$point] \
                [amber::pool::value [lindex [dict get [amber::pool::records $entry constraint] [amber::constraints::key {*}$point]] 0]]
        }
    }
    if {[llength $again] > 0} {
        puts "  [expr {[llength $again] / 2}] decks ran again over the full bracket"
        foreach {chunk job} $again entry [amber::pool::run [dict values $again] -cache $dir/cache -runs $dir/runs -failed return] {
            lassign $chunk - label points
            foreach point $points {
                if {[dict exists $entry failed]} {
                    dict set values $label [amber::constraints::key {*}$point] [list failed [dict get $entry failed]]
                } else {
                    dict set values $label [amber::constraints::key {*}$point] \
                        [amber::pool::value [lindex [dict get [amber::pool::records $entry constraint] [amber::constraints::key {*}$point]] 0]]
                }
            }
        }
    }
    return $values
}

# Bisect every constraint table of the storage cells at its unseen points once
proc direct_values {} {
    if {$::direct ne ""} {
        return $::direct
    }
    set items {}
    set jobs {}
    foreach name {amber_dlatch_1 amber_dfrtp_1 amber_dice_1} {
        set cell [dict get $::cells $name]
        foreach entry [dict get $cell constraints] {
            set entry [dict merge $entry [dict create cell $name]]
            set written [written_table $entry]
            if {[llength $written] == 0} {
                lappend ::left_out [amber::constraints::label $entry]
                continue
            }
            lassign $written xs ys table
            set points [amber::constraints::unseen $::last $xs $ys]
            set runs {}
            set brackets {}
            foreach point $points {
                if {[llength $ys] == 0} {
                    set run [list $point $point]
                    set value [amber::grid::linear $xs $table $point]
                } else {
                    set run $point
                    set value [amber::grid::lookup $xs $ys $table {*}$point]
                }
                lappend runs $run
                dict set brackets [amber::constraints::key {*}$run] [amber::constraints::window $value $::relative $::absolute]
            }
            lappend items [dict create entry $entry xs $xs ys $ys table $table points $points runs $runs]
            lappend jobs $cell $entry $runs $brackets
        }
    }
    set values [bisect $jobs]
    foreach item $items {
        set label [amber::constraints::label [dict get $item entry]]
        set measured {}
        foreach run [dict get $item runs] {
            set value [dict get $values $label [amber::constraints::key {*}$run]]
            if {[lindex $value 0] eq "failed"} {
                dict set item failed [lindex $value 1]
            }
            lappend measured $value
        }
        dict set item direct $measured
        lappend ::direct $item
    }
    return $::direct
}

test unseen-tables-1 {every setup, hold, recovery, removal and pulse width table of the library lies within 5% or 2 ps of bisection where it holds no value} -body {
    set misses {}
    set count 0
    set worst {0 {}}
    foreach item [direct_values] {
        set label [amber::constraints::label [dict get $item entry]]
        if {[dict exists $item failed]} {
            lappend misses "$label: the deck failed, [dict get $item failed]"
            puts "  MISS $label: the deck failed, [dict get $item failed]"
            continue
        }
        set rows [amber::constraints::compare [dict get $item xs] [dict get $item ys] [dict get $item table] \
            [dict get $item points] [dict get $item direct] $relative $absolute]
        foreach row $rows {
            incr count
            set ratio [expr {abs([dict get $row error]) / [dict get $row bound]}]
            set text [format "%s at %s: table %s ps, bisected %s ps, error %+.2f ps against %.2f ps" $label \
                [lmap value [dict get $row point] {ps $value}] [ps [dict get $row table]] [ps [dict get $row direct]] \
                [expr {[dict get $row error] * 1e12}] [expr {[dict get $row bound] * 1e12}]]
            if {$ratio > [lindex $worst 0]} {
                set worst [list $ratio $text]
            }
            if {[dict get $row miss]} {
                lappend misses $text
                puts "  MISS $text"
            }
        }
    }
    puts "  [expr {$count - [llength $misses]}] of $count points within the bound, the worst at [format %.2f [lindex $worst 0]] of it: [lindex $worst 1]"
    set misses
} -result {}

test unseen-left-1 {every table that the library leaves out for midpoints that still miss stands on the pending list} -body {
    direct_values
    set found {}
    foreach label $::left_out {
        dict set found [string tolower [string map {" " _} [lrange $label 0 3]]] "$label is left out of the library"
    }
    listed_misses constraint_midpoints $found
} -result {{} {}}

puts "unseen.test: D of amber_dfrtp_1 with CLK low and RESET_B high (one deck)"

test unseen-capacitance-1 {D of amber_dfrtp_1 draws within 5% of the library's rise and fall capacitance while the master follows it} -body {
    set cell [dict get $cells amber_dfrtp_1]
    set body [liberty_group [liberty_group [amber::kit::read_text $library] "cell (\"amber_dfrtp_1\")"] "pin (\"D\")"]
    foreach edge {rise fall} {
        if {![regexp "\n\\s*${edge}_capacitance : (\\S+);" $body -> value]} {
            error "D of amber_dfrtp_1 has no ${edge}_capacitance"
        }
        dict set written $edge [expr {$value * 1e-12}]
    }

    # Ramp D up at 0.2 ns and down at 1.2 ns in 166.7 ps, and take each edge's charge from its source
    set dir [scratch unseen-capacitance]
    set nets [dict create CLK clk D d RESET_B reset Q q VGND 0 VNB 0 VPB vpwr VPWR vpwr]
    set pins [lmap port [dict get $cell ports] {dict get $nets $port}]
    set lines [list "* D of amber_dfrtp_1 with CLK low and RESET_B high" ".include \"[lindex $flat 1]\"" \
        ".temp [dict get $spec corner temp]" [amber::deck::netlist_text $cell {}] "vpwr vpwr 0 $vdd" \
        "vclk clk 0 0" "vreset reset 0 $vdd" "vd d 0 pwl(0 0 0.2n 0 0.366667n $vdd 1.2n $vdd 1.366667n 0)" \
        "xdut [join $pins] amber_dfrtp_1" "cq q 0 0.5f" ".control" "set num_threads=1" \
        "tran 1p 2.2n 0 1p" "meas tran au_rise integ i(vd) from=0.1n to=1.1n" "meas tran au_fall integ i(vd) from=1.1n to=2.2n" \
        "echo rise = \$&au_rise" "echo fall = \$&au_fall" ".endc" ".end"]
    amber::kit::write_text [file join $dir d.sp] [join $lines \n]\n
    set output [exec ngspice -b [file join $dir d.sp] 2>@1]
    set result {}
    foreach edge {rise fall} sign {-1 1} {
        if {![regexp -line "^$edge = (\\S+)$" $output -> charge]} {
            error "the deck printed no $edge charge"
        }
        set measured [expr {$sign * $charge / $vdd}]
        set error [expr {([dict get $written $edge] - $measured) / $measured}]
        puts [format "  D %s: library %.3f fF, measured %.3f fF, %+.1f%%" $edge [expr {[dict get $written $edge] * 1e15}] \
            [expr {$measured * 1e15}] [expr {$error * 100}]]
        lappend result [expr {abs($error) <= $relative}]
    }
    set result
} -result {1 1}

cleanupTests
