# Constraint tests of the storage cells
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set models [amber::deck::models [amber::qcrit::models $spec]]
set header [amber::header::read [amber::header::kit_file]]
set storage [list [dict get $cells amber_dlatch_1] [dict get $cells amber_dfrtp_1]]
set resolution [dict get $spec constraint resolution]

# Return the error code and message of a script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Return a constraint entry of a cell by kind, pin and edge
proc entry_of {name kind pin edge} {
    foreach entry [dict get $::cells $name constraints] {
        if {[dict get $entry kind] eq $kind && [dict get $entry pin] eq $pin && [dict get $entry edge] eq $edge} {
            return [dict merge $entry [dict create cell $name]]
        }
    }
    error "no constraint $kind $pin $edge of $name"
}

# Write a cell list of the latch netlist with a body and return its load error
proc latch_list_error {name body} {
    set dir [scratch constraints-list-$name]
    file copy [amber::path cells amber_dlatch_1.sp] $dir
    amber::kit::write_text [file join $dir cells.tcl] "cell amber_dlatch_1 {\n$body\n}\n"
    if {![catch {amber::cells::load [file join $dir cells.tcl]} message options]} {
        return loaded
    }
    return [string map [list $dir/ DIR/] $message]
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

# Read a pulse width table of a pin from the written library, transitions and widths in seconds
proc written_widths {cell pin table} {
    set path [amber::path build liberty amber_tt_025C_1v80.lib]
    if {![file isfile $path]} {
        error "no library at $path: run bin/amber-upset liberty first"
    }
    set body [liberty_group [liberty_group [amber::kit::read_text $path] "cell (\"$cell\")"] "pin (\"$pin\")"]
    set groups [lsearch -all -inline -regexp [liberty_groups $body "timing ()"] {timing_type : "min_pulse_width";}]
    if {[llength $groups] != 1} {
        error "$cell $pin has [llength $groups] min_pulse_width groups"
    }
    set group [lindex $groups 0]
    if {![regexp "related_pin : \"$pin\";" $group] || ![regexp {related_output_pin : "Q";} $group]} {
        error "the min_pulse_width group of $cell $pin is not related to $pin itself with Q as its output"
    }
    set body [liberty_group $group "$table ("]
    if {![regexp {index_1 \("([^"]*)"\);\s*values \("([^"]*)"\);} $body -> index values]} {
        error "$table of $cell $pin is not one index_1 and one row of values"
    }
    return [list [lmap value [split $index ,] {expr {$value * 1e-9}}] [lmap value [split $values ,] {expr {$value * 1e-9}}]]
}

# Run replay decks and return the pass flags by label and point key with separation
proc replay {decks} {
    set result {}
    foreach job $decks entry [amber::pool::run $decks -jobs 2] {
        dict for {key values} [amber::pool::records $entry pass] {
            dict set result [dict get $job label] $key [expr {int([amber::pool::value [lindex $values 0]])}]
        }
    }
    return $result
}

puts "constraints.test: the cell list"

test constraints-list-1 {the latch lists four constraint tables and a pulse, the flip-flop six and three pulses} -body {
    lmap cell $storage {
        lmap entry [dict get $cell constraints] {
            join [list [dict get $entry kind] [dict get $entry pin] [dict get $entry edge] [dict get $entry related] [dict get $entry state]] /
        }
    }
} -result {{setup_falling/D/rise/GATE/t0 setup_falling/D/fall/GATE/t1 hold_falling/D/rise/GATE/t0 hold_falling/D/fall/GATE/t1 pulse/GATE/high//q0} {setup_rising/D/rise/CLK/s0 setup_rising/D/fall/CLK/s1 hold_rising/D/fall/CLK/l0 hold_rising/D/rise/CLK/l1 recovery_rising/RESET_B/rise/CLK/r0 removal_rising/RESET_B/rise/CLK/r0 pulse/CLK/high//l0 pulse/CLK/low//h0 pulse/RESET_B/low//l1}}

test constraints-list-2 {constraint and pulse entries that do not fit fail at their lines} -body {
    set head "    netlist amber_dlatch_1.sp\n    kind latch\n    inputs {D GATE}\n    outputs Q\n    storage {M MB Q}\n    loop latch {M MB}\n    phase low -closed latch\n    phase high -closed {}"
    set states "    state q0 -inputs {D 1 GATE 0} -holds {M 0 MB 1 Q 0} -phase low\n    state t0 -inputs {D 0 GATE 1} -holds {M 0 MB 1 Q 0} -phase high\n    strike q0 M -expect flip"
    set register "    register latch -enable GATE -data_in D"
    set results {}
    foreach {name line} {
        kind {constraint setup_sideways D rise -related GATE -state t0}
        pin {constraint setup_falling E rise -related GATE -state t0}
        related {constraint setup_falling D rise -related CLK -state t0}
        level {constraint setup_falling D fall -related GATE -state t0}
        state {constraint setup_falling D rise -related GATE -state t7}
        pulse {pulse GATE wide -state q0}
        pulse_level {pulse GATE low -state q0}
    } {
        lappend results [latch_list_error $name "$head\n$register\n$states\n    $line"]
    }
    lappend results [latch_list_error unregistered "$head\n$states\n    constraint setup_falling D rise -related GATE -state t0"]
    join $results \n
} -result {DIR/cells.tcl:14: expected 'constraint setup_rising|hold_rising|recovery_rising|removal_rising|setup_falling|hold_falling PIN rise|fall -related PIN -state STATE'
DIR/cells.tcl:14: pin E is not an input of amber_dlatch_1
DIR/cells.tcl:14: related CLK is not an input of amber_dlatch_1
DIR/cells.tcl:14: setup_falling of D fall starts from state t0, where D is not at 1
DIR/cells.tcl:14: setup_falling names unknown state t7 of amber_dlatch_1
DIR/cells.tcl:14: expected 'pulse PIN high|low -state STATE'
DIR/cells.tcl:14: pulse of GATE low starts from state q0, where GATE is not at 1
DIR/cells.tcl:13: constraint and pulse entries belong to a cell with a register group}

puts "constraints.test: deck text"

test constraints-deck-1 {a setup deck at 10 ps bisects over 400 ps and half its 16.7 ps ramp on either side in 11 steps of a 0.5 ps resolution, with a 5 ps largest step and each run ending 500 ps after its later ramp, and states its criterion} -body {
    set deck [dict get [amber::constraints::deck $spec $models $header [dict get $cells amber_dfrtp_1] \
        [entry_of amber_dfrtp_1 setup_rising D rise] {{1e-11 1e-11}}] deck]
    list [regexp -line {^\*criterion least separation at which Q takes 1 with its delay at most 10% above that at the longest$} $deck] \
        [regexp -line {^let au_lo = -4\.08333e-10$} $deck] [regexp -line {^let au_hi = 4\.08333e-10$} $deck] [regexp -line {^repeat 11$} $deck] \
        [regexp -all -line {^  let au_t = \S+ - au_sep$} $deck] \
        [regexp -all -line {^  tran 1e-12 \$&au_run 0 5e-12$} $deck] [regexp -all -line {^  let au_stop = au_stop \+ 5e-10$} $deck] \
        [regexp -line {^    meas tran au_delay trig v\(CLK\) val=0\.9 rise=1 targ v\(Q\) val=0\.9 rise=1$} $deck]
} -result {1 1 1 1 3 3 3 1}

test constraints-deck-2 {a pulse deck moves the second edge of a series source, and a removal deck judges Q's level from the first edge} -body {
    set pulse [dict get [amber::constraints::deck $spec $models $header [dict get $cells amber_dfrtp_1] \
        [entry_of amber_dfrtp_1 pulse CLK high] {{1e-10 1e-10}}] deck]
    set removal [dict get [amber::constraints::deck $spec $models $header [dict get $cells amber_dfrtp_1] \
        [entry_of amber_dfrtp_1 removal_rising RESET_B rise] {{1e-10 1e-10}}] deck]
    list [regexp -line {^Vau_in_clk CLK au_pulse pwl\(0 0 1 0\)$} $pulse] [regexp -line {^let au_lo = 5e-13$} $pulse] \
        [regexp -all -line {^  alter @vau_pulse\[pwl\] = \[ 0 0 \$&au_p1 0 \$&au_p2 -0\.9 \$&au_p3 -1\.8 \]$} $pulse] \
        [regexp -all -line {^  let au_t = \S+ \+ au_sep$} $removal] \
        [regexp -all -line {^  meas tran au_qext max v\(Q\) from=5e-11 to=\S+$} $removal]
} -result {1 1 3 3 3}

test constraints-deck-3 {a deck with no point, a point given twice or a replay without its separations fails} -body {
    set cell [dict get $cells amber_dfrtp_1]
    set entry [entry_of amber_dfrtp_1 setup_rising D rise]
    list [failure {amber::constraints::deck $spec $models $header $cell $entry {}}] \
        [failure {amber::constraints::deck $spec $models $header $cell $entry {{1e-11 1e-11} {1e-11 1e-11}}}] \
        [failure {amber::constraints::deck $spec $models $header $cell $entry {{1e-11 1e-11}} -separations {{2e-11 2e-11} 1e-11}}]
} -result {{{AMBER CONSTRAINTS} {amber_dfrtp_1 setup_rising D rise against CLK: no point to run}} {{AMBER CONSTRAINTS} {amber_dfrtp_1 setup_rising D rise against CLK: point 1e-11 1e-11 is given twice}} {{AMBER CONSTRAINTS} {amber_dfrtp_1 setup_rising D rise against CLK: no separation to replay at point 1e-11 1e-11}}}

test constraints-deck-4 {a pulse bracket reaches 400 ps past the separation at which a 10 ps or a 500 ps pulse first reaches its far rail, and a setup bracket 400 ps past half the longer ramp} -body {
    set cell [dict get $cells amber_dfrtp_1]
    set pulse [dict get [amber::constraints::deck $spec $models $header $cell \
        [entry_of amber_dfrtp_1 pulse CLK low] {{1e-11 1e-11} {5e-10 5e-10}}] deck]
    set setup [dict get [amber::constraints::deck $spec $models $header $cell \
        [entry_of amber_dfrtp_1 setup_rising D rise] {{5e-10 5e-10}}] deck]
    list [regexp -all -inline -line {^let au_hi = \S+$} $pulse] [regexp -all -inline -line {^repeat \d+$} $pulse] \
        [regexp -all -inline -line {^let au_hi = \S+$} $setup]
} -result {{{let au_hi = 4.16667e-10} {let au_hi = 1.23333e-09}} {{repeat 10} {repeat 12}} {{let au_hi = 8.16667e-10}}}

test constraints-deck-5 {a bracket that a midpoint test found runs its top for the reference, then both of its ends, and halves within it; one above the top fails} -body {
    set cell [dict get $cells amber_dfrtp_1]
    set entry [entry_of amber_dfrtp_1 setup_rising D rise]
    set deck [dict get [amber::constraints::deck $spec $models $header $cell $entry {{1e-11 1e-11} {7e-11 7e-11}} \
        -brackets {{1e-11 1e-11} {8e-12 1.2e-11}}] deck]
    list [regexp -all -line {^let au_sep = 4\.08333e-10$} $deck] [regexp -all -inline -line {^let au_(?:lo|hi) = \S+$} $deck] \
        [regexp -all -inline -line {^repeat \d+$} $deck] [regexp -all -line {^let au_sep = au_hi$} $deck] \
        [failure {amber::constraints::deck $spec $models $header $cell $entry {{1e-11 1e-11}} -brackets {{1e-11 1e-11} {8e-12 5e-10}}}]
} -result {1 {{let au_lo = 8e-12} {let au_hi = 1.2e-11} {let au_lo = -4.58333e-10} {let au_hi = 4.58333e-10}} {{repeat 3} {repeat 11}} 1 {{AMBER CONSTRAINTS} {amber_dfrtp_1 setup_rising D rise against CLK: bracket 8e-12 .. 5e-10 at point 1e-11 1e-11 does not lie below the top 4.08333e-10}}}

test constraints-window-1 {a table value stands for direct values within 5% of them or 2 ps, on either sign, by hand} -body {
    # 100 ps: 100/1.05 and 100/0.95; 10 ps: 8 and 12 ps; 0: -2 and 2 ps; -30 ps: -32 and -28 ps; -100 ps: -100/0.95 and -100/1.05
    lmap value {100e-12 10e-12 0.0 -30e-12 -100e-12} {
        lmap bound [amber::constraints::window $value 0.05 2e-12] {format %.4f [expr {$bound * 1e12}]}
    }
} -result {{95.2381 105.2632} {8.0000 12.0000} {-2.0000 2.0000} {-32.0000 -28.0000} {-105.2632 -95.2381}}

test constraints-chunks-1 {points go to decks of eight, the last one short, or of a size given} -body {
    list [amber::constraints::Chunks {a b c d e f g h i}] [amber::constraints::Chunks {a b c d e} 2] [amber::constraints::Chunks {}]
} -result {{{a b c d e f g h} i} {{a b} {c d} e} {}}

# Build a pulse width state of three transitions whose two midpoints missed their tests, with their bisected values
proc pulse_state {first second} {
    set state [dict create xs {1e-11 2e-11 4e-11} ys {} added {x 0 y 0} rounds 0 done 0 measured {} tested {}]
    foreach x {1e-11 2e-11 4e-11} value {10e-12 20e-12 40e-12} {
        dict set state measured [amber::constraints::key $x $x] $value
    }
    foreach x {1.5e-11 3e-11} value {15e-12 30e-12} direct [list $first $second] {
        dict set state measured [amber::constraints::key $x $x] $direct
        dict set state tested [amber::constraints::key $x $x] [dict create point $x value $value within 0]
    }
    return $state
}

test constraints-split-1 {the worst missed midpoint is the larger error over its bound in either order, a midpoint within its bound is no miss, and each miss splits its interval} -body {
    set settings {relative 0.05 absolute 2e-12 added 8}
    set rows {}
    foreach {first second} {20e-12 33e-12 18e-12 35e-12 16.9e-12 30e-12} {
        set state [amber::constraints::Split [pulse_state $first $second] $settings]
        lappend rows [list [dict get $state worst point] [format %.2f [dict get $state worst ratio]] \
            [llength [dict get $state misses]] [dict get $state xs] [dict get $state done]]
    }
    set rows
} -result {{1.5e-11 2.50 2 {1e-11 1.5e-11 2e-11 3e-11 4e-11} 0} {3e-11 2.50 2 {1e-11 1.5e-11 2e-11 3e-11 4e-11} 0} {1.5e-11 0.95 0 {1e-11 2e-11 4e-11} 1}}

test constraints-split-2 {a miss past the limit of added points stays missing and ends the table} -body {
    set state [amber::constraints::Split [dict merge [pulse_state 20e-12 33e-12] {added {x 8 y 0}}] {relative 0.05 absolute 2e-12 added 8}]
    list [dict get $state done] [llength [dict get $state misses]] [dict get $state xs]
} -result {1 2 {1e-11 2e-11 4e-11}}

test constraints-check-1 {records that miss a point, give two values, name another point or read none are refused} -body {
    set keys {{1e-11 1e-11} {5e-10 1e-11}}
    set good [list [list constraint {1e-11 1e-11} 1.5e-11] [list constraint {5e-10 1e-11} 3e-11]]
    list [catch {amber::constraints::check $keys $good}] \
        [failure {amber::constraints::check $keys [lrange $good 0 0]}] \
        [failure {amber::constraints::check $keys [list [list constraint {1e-11 1e-11} {1e-11 2e-11}] [lindex $good 1]]}] \
        [failure {amber::constraints::check $keys [list {*}$good [list constraint {7e-11 1e-11} 1e-11]]}] \
        [failure {amber::constraints::check $keys [list [list constraint {1e-11 1e-11} none] [lindex $good 1]]}] \
        [failure {amber::constraints::check_replay {{1e-11 1e-11 2e-11}} [list [list pass {1e-11 1e-11 2e-11} 0.5]]}]
} -result {0 {{AMBER CONSTRAINTS REJECT} {no constraint record at 5e-10 1e-11}} {{AMBER CONSTRAINTS REJECT} {constraint at 1e-11 1e-11 is not one number}} {{AMBER CONSTRAINTS REJECT} {constraint at 7e-11 1e-11 is not a point of the deck}} {{AMBER CONSTRAINTS REJECT} {constraint at 1e-11 1e-11 is not one number}} {{AMBER CONSTRAINTS REJECT} {pass at 1e-11 1e-11 2e-11 is not 0 or 1}}}

puts "constraints.test: the characterised values, read through the cache that bin/amber-upset run fills"

# Characterise the latch and the flip-flop once, through the cache
proc measured {} {
    if {![info exists ::measured]} {
        set ::measured [amber::constraints::characterise $::spec $::models $::header $::storage -jobs 2]
    }
    return $::measured
}

test constraints-corners-1 {at the four corners of every table and every point of each pulse table the criterion is met at the tabled value and missed two resolutions below it} -body {
    set decks {}
    set wanted {}
    dict for {name items} [measured] {
        foreach item $items {
            set entry [dict get $item entry]
            set cell [dict get $cells $name]
            if {[dict get $entry kind] eq "pulse"} {
                set points [lmap transition [dict get $item xs] {list $transition $transition}]
                set values [dict get $item table]
            } else {
                set xs [dict get $item xs]
                set ys [dict get $item ys]
                set points {}
                set values {}
                foreach row {0 end} {
                    foreach column {0 end} {
                        lappend points [list [lindex $xs $row] [lindex $ys $column]]
                        lappend values [lindex [dict get $item table] $row $column]
                    }
                }
            }
            set separations {}
            foreach point $points value $values {
                set key [amber::constraints::key {*}$point]
                dict set separations $key [list $value [expr {$value - 2 * $resolution}]]
                dict set wanted "[dict get $item label] replay" $key $value
            }
            lappend decks [amber::constraints::deck $spec $models $header $cell $entry $points -separations $separations]
        }
    }
    set flags [replay $decks]
    set found {}
    set checked 0
    dict for {label points} $wanted {
        dict for {key value} $points {
            set at [dict get $flags $label [list {*}$key [amber::deck::number $value]]]
            set below [dict get $flags $label [list {*}$key [amber::deck::number [expr {$value - 2 * $resolution}]]]]
            puts [format "  %s at %s: %.4g ps %s, two resolutions below %s" $label $key [expr {$value * 1e12}] \
                [expr {$at ? "met" : "MISSED"}] [expr {$below ? "STILL MET" : "missed"}]]
            if {!($at == 1 && $below == 0)} {
                dict set found [string map {" " _} "$label $key"] "met $at at the value and $below below it"
            }
            incr checked
        }
    }
    puts "  $checked points replayed"
    listed_misses constraint_corner $found
} -result {{} {}}

test constraints-liberty-1 {each high pulse is written as rise_constraint and each low pulse as fall_constraint of its pin, and the swapped sense fails} -body {
    set results {}
    foreach sense {written swapped} {
        set matched 0
        dict for {name items} [measured] {
            foreach item $items {
                set entry [dict get $item entry]
                if {[dict get $entry kind] ne "pulse"} {
                    continue
                }
                set high [expr {[dict get $entry edge] eq "high"}]
                if {$sense eq "swapped"} {
                    set high [expr {!$high}]
                }
                set table [expr {$high ? "rise_constraint" : "fall_constraint"}]
                if {[catch {written_widths $name [dict get $entry pin] $table} written]} {
                    puts "  $sense: [dict get $item label] as $table: $written"
                    continue
                }
                # Compare within the library's six significant digits
                lassign $written xs widths
                set same [expr {[llength $xs] == [llength [dict get $item xs]] && [llength $widths] == [llength [dict get $item table]]}]
                foreach transition $xs axis [dict get $item xs] width $widths expected [dict get $item table] {
                    if {$same && (abs($transition / $axis - 1.0) > 1e-5 || abs($width / $expected - 1.0) > 1e-5)} {
                        set same 0
                    }
                }
                puts [format "  %s: %s as %s: %s ps, characterised %s ps" $sense [dict get $item label] $table \
                    [join [lmap width $widths {format %.4g [expr {$width * 1e12}]}] {, }] \
                    [join [lmap width [dict get $item table] {format %.4g [expr {$width * 1e12}]}] {, }]]
                incr matched $same
            }
        }
        lappend results $matched
    }
    set results
} -result {4 0}

test constraints-sweep-1 {a setup and a removal value of the flip-flop agree within one step with a sweep of the separation in 1 ps steps} -body {
    set cell [dict get $cells amber_dfrtp_1]
    set rows {}
    foreach {kind pin} {setup_rising D removal_rising RESET_B} {
        set entry [entry_of amber_dfrtp_1 $kind $pin rise]
        foreach candidate [dict get [measured] amber_dfrtp_1] {
            if {[dict get $candidate label] eq [amber::constraints::label $entry]} {
                set item $candidate
            }
        }
        set xs [dict get $item xs]
        set point [list [lindex $xs 1] [lindex [dict get $item ys] 1]]
        set value [lindex [dict get $item table] 1 1]
        set steps {}
        for {set index -10} {$index <= 10} {incr index} {
            lappend steps [expr {round($value * 1e12) * 1e-12 + $index * 1e-12}]
        }
        set key [amber::constraints::key {*}$point]
        set flags [replay [list [amber::constraints::deck $spec $models $header $cell $entry [list $point] \
            -separations [dict create $key $steps]]]]
        set least {}
        set passes {}
        foreach separation $steps {
            set flag [dict get $flags "[amber::constraints::label $entry] replay" [list {*}$key [amber::deck::number $separation]]]
            lappend passes $flag
            if {$flag && $least eq {}} {
                set least $separation
            }
        }
        puts [format "  %s at %s: bisected %.4g ps, sweep passes %s, least passing %s ps" $kind $key [expr {$value * 1e12}] \
            [join $passes {}] [expr {$least eq {} ? "none" : [format %.4g [expr {$least * 1e12}]]}]]
        lappend rows [expr {$least ne {} && abs($least - $value) <= 1e-12 + 1e-15}]
    }
    set rows
} -result {1 1}

test constraints-pool-1 {every constraint deck visits a separation where the cell fails and still passes the pool with no error line} -body {
    set bad {}
    set decks 0
    dict for {name items} [measured] {
        foreach item $items {
            foreach key [dict get $item decks] {
                set log [amber::kit::read_text [amber::path build cache $key out.log]]
                if {[regexp -line -nocase {^\s*error} $log]} {
                    lappend bad [dict get $item label]
                }
                incr decks
            }
        }
    }
    puts "  $decks decks of [llength [concat {*}[dict values [measured]]]] tables read"
    list [llength [concat {*}[dict values [measured]]]] $bad
} -result {14 {}}

cleanupTests
