# Latches driven by library cells
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set flat [amber::qcrit::models $spec]
set models [amber::deck::models $flat]
set header [amber::header::read [amber::header::kit_file]]
set vdd [dict get $spec corner supply]
set library [file join $::amber_test_root build liberty amber_tt_025C_1v80.lib]

# Run a script that must fail and return its error code and message
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Return the levels of every write event at D and Q as a table of wanted levels gives them, shifted by an offset
proc levels {offset {event ""} {pin ""}} {
    set result {}
    foreach {name moves wanted} $::amber::timing::write_events {
        foreach node {D Q} {
            set value [expr {[dict get $wanted $node] * $::vdd}]
            if {$name eq $event && $node eq $pin} {
                set value [expr {$value + $offset}]
            }
            dict set result $name $node $value
        }
    }
    return $result
}

# Run write decks in a scratch cache and return their pool results
proc write_results {name jobs} {
    set dir [scratch drive-$name]
    return [amber::pool::run $jobs -cache $dir/cache -runs $dir/runs]
}

# Return the largest distance of D or Q from its wanted rail over the events of a write check
proc farthest {levels} {
    set largest 0.0
    foreach {event moves wanted} $::amber::timing::write_events {
        foreach pin {D Q} {
            set largest [expr {max($largest, abs([dict get $levels $event $pin] - [dict get $wanted $pin] * $::vdd))}]
        }
    }
    return $largest
}

# Format a delay in ps
proc ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

puts "drive.test: judging the levels of a write check"

test drive-judge-1 {levels on their rails pass, and a level 0.179 V off passes while 0.181 V off misses, above and below, on D and on Q} -body {
    set result [list [amber::timing::write_misses [levels 0] $vdd]]
    foreach {event pin offset} {open_rise D -0.179 open_rise D -0.181 open_fall Q 0.179 open_fall Q 0.181
            closed_fall Q -0.181 opens_on_0 D 0.181} {
        lappend result [amber::timing::write_misses [levels $offset $event $pin] $vdd]
    }
    set result
} -result {{} {} {{open_rise: D at 1.619 V, where D must be at 1.8 V and Q at 1.8 V}} {} {{open_fall: Q at 0.181 V, where D must be at 0 V and Q at 0 V}} {{closed_fall: Q at 1.619 V, where D must be at 0 V and Q at 1.8 V}} {{opens_on_0: D at 0.181 V, where D must be at 0 V and Q at 0 V}}}

test drive-judge-2 {a stalled D and an unwritten Q are both named in one line} -body {
    set read [levels 0]
    dict set read opens_on_1 D 0.511
    dict set read opens_on_1 Q 0.0
    amber::timing::write_misses $read $vdd
} -result {{opens_on_1: D at 0.511 V, Q at 0.000 V, where D must be at 1.8 V and Q at 1.8 V}}

test drive-judge-3 {a missing event, a missing pin or a garbled level fails} -body {
    set read [levels 0]
    list [failure {amber::timing::write_misses [dict remove $read closed_rise] $vdd}] \
        [failure {amber::timing::write_misses [dict set read open_fall [dict create D 0.0]] $vdd}] \
        [failure {amber::timing::write_misses [dict set read open_fall [dict create D 0.0 Q 0.0x1]] $vdd}] \
        [failure {amber::timing::write_misses [dict set read open_fall [dict create D NaN Q 0.0]] $vdd}]
} -result {{{AMBER TIMING} {the levels of closed_rise are missing}} {{AMBER TIMING} {the Q level of open_fall is not a voltage}} {{AMBER TIMING} {the Q level of open_fall is not a voltage}} {{AMBER TIMING} {the D level of open_fall is not a voltage}}}

test drive-records-1 {one record of two levels for every event passes, and a missing, repeated, unknown, short or garbled one fails} -body {
    set good [lmap {event moves wanted} $::amber::timing::write_events {list level $event {1.8 1.8}}]
    list [amber::timing::check_levels $good] \
        [failure {amber::timing::check_levels [lrange $good 1 end]}] \
        [failure {amber::timing::check_levels [concat $good [list [lindex $good 0]]]}] \
        [failure {amber::timing::check_levels [concat $good [list {level closed {0 0}}]]}] \
        [failure {amber::timing::check_levels [lreplace $good 0 0 {level open_rise 1.8}]}] \
        [failure {amber::timing::check_levels [lreplace $good 0 0 {level open_rise {1.8 1.8x}}]}] \
        [failure {amber::timing::check_levels [lreplace $good 0 0 {path open_rise {1.8 1.8}}]}]
} -result {{} {{AMBER TIMING} {no levels of open_rise were printed}} {{AMBER TIMING} {the levels of open_rise are printed twice}} {{AMBER TIMING} {'level closed {0 0}' is not a level record of a write event}} {{AMBER TIMING} {'level open_rise 1.8' is not a level record of a write event}} {{AMBER TIMING} {the levels of open_rise read '1.8x', not a voltage}} {{AMBER TIMING} {'path open_rise {1.8 1.8}' is not a level record of a write event}}}

puts "drive.test: the write deck"

test drive-deck-1 {an inverting driver moves its input against D, a buffer with it, GATE closes at 11 ns, and D and Q are read 4.9 ns after each event} -body {
    set inverter [dict get [amber::timing::write_deck $spec $models $header amber_inv_1 amber_dice_1] deck]
    set buffer [dict get [amber::timing::write_deck $spec $models $header amber_buf_1 amber_dice_1] deck]

    # The kit's ramp at 50 ps takes 83.3 ps for the full swing
    list [regexp -line {^Vau_in in 0 PWL\(0 1\.8 1e-09 1\.8 1\.04167e-09 0\.9 1\.08333e-09 0 6e-09 0 } $inverter] \
        [regexp -line {^Vau_in in 0 PWL\(0 0 1e-09 0 1\.04167e-09 0\.9 1\.08333e-09 1\.8 6e-09 1\.8 } $buffer] \
        [regexp -line {^Vau_gate gate 0 PWL\(0 1\.8 1\.1e-08 1\.8 1\.10417e-08 0\.9 1\.10833e-08 0 1\.6e-08 0 } $inverter] \
        [regexp -line {^Xdriver in 0 0 au_vpwr au_vpwr data amber_inv_1$} $inverter] \
        [regexp -line {^Xlatch data gate 0 0 au_vpwr au_vpwr q amber_dice_1$} $inverter] \
        [regexp -line {^Cau_load q 0 5e-15$} $inverter] \
        [regexp -all -line {^meas tran au_v[dq] find v\((data|q)\) at=(5\.9e-09|1\.09e-08|1\.59e-08|2\.09e-08|2\.59e-08|3\.09e-08)$} $inverter] \
        [regexp -line {^echo level opens_on_1 = \$&au_vd \$&au_vq$} $inverter] \
        [regexp -line {^echo amber_done 6$} $inverter]
} -result {1 1 1 1 1 1 12 1 1}

test drive-deck-2 {mismatch values land on the instances of the cell they are given for} -body {
    set deck [dict get [amber::timing::write_deck $spec $models $header amber_inv_1 amber_dice_1 \
        -mismatch {amber_inv_1 {XMN0 {mm_vth0 1.5}} amber_dice_1 {XMN0 {mm_vth0 -2.25}}}] deck]
    list [regexp -all -line {^XMN0 .* mm_vth0=1\.5$} $deck] [regexp -all -line {^XMN0 .* mm_vth0=-2\.25$} $deck] \
        [regexp -all {mm_vth0=} $deck]
} -result {1 1 2}

test drive-deck-3 {an unknown option, a garbled load, a driver not in the list or one of two inputs fails} -body {
    list [failure {amber::timing::write_deck $spec $models $header amber_inv_1 amber_dice_1 -period 1e-9}] \
        [failure {amber::timing::write_deck $spec $models $header amber_inv_1 amber_dice_1 -load 5fF}] \
        [failure {amber::timing::write_deck $spec $models $header amber_xor2_1 amber_dice_1}] \
        [failure {amber::timing::write_deck $spec $models $header amber_nand2_1 amber_dice_1}]
} -result {{{AMBER TIMING} {unknown option '-period', expected -transition, -load or -mismatch}} {{AMBER TIMING} {-load '5fF' is not a finite positive number}} {{AMBER TIMING} {cell amber_xor2_1 is not in the cell list}} {{AMBER TIMING} {amber_nand2_1 is not a cell of one input and one output}}}

puts "drive.test: the latches written through D by x1 cells (four decks)"

set written {}

# Run the write check of every x1 driver into both latches once
proc written {} {
    if {$::written eq ""} {
        set jobs {}
        foreach driver {amber_inv_1 amber_buf_1} {
            foreach latch {amber_dice_1 amber_dlatch_1} {
                lappend jobs [amber::timing::write_deck $::spec $::models $::header $driver $latch]
            }
        }
        foreach entry [write_results written $jobs] job $jobs {
            set levels [amber::timing::write_levels $entry]
            set misses [amber::timing::write_misses $levels $::vdd]
            dict set ::written [dict get $job label] $misses
            set text [join [lmap {event read} $levels {format "%s D %.3f Q %.3f" $event [dict get $read D] [dict get $read Q]}] {, }]
            puts "  [dict get $job label]: $text"
        }
    }
    return $::written
}

test drive-write-1 {amber_inv_1 and amber_buf_1 each write amber_dice_1 both ways with GATE high and when GATE opens onto a held D, and leave Q alone with GATE low} -body {
    lmap driver {amber_inv_1 amber_buf_1} {dict get [written] "$driver into amber_dice_1"}
} -result {{} {}}

test drive-write-2 {amber_inv_1 and amber_buf_1 each write amber_dlatch_1 in the same events} -body {
    lmap driver {amber_inv_1 amber_buf_1} {dict get [written] "$driver into amber_dlatch_1"}
} -result {{} {}}

puts "drive.test: amber_dice_1 written by amber_inv_1 under local mismatch (100 decks)"

test drive-mismatch-1 {amber_inv_1 writes amber_dice_1 in each of 100 local-mismatch samples of both cells} -body {
    set params [amber::kit::mismatch_params [lindex $flat 1]]
    set cells [amber::cells::load]
    set state [amber::random::stream 1 4]
    set jobs {}
    for {set index 0} {$index < 100} {incr index} {
        set mismatch {}
        foreach name {amber_inv_1 amber_dice_1} {
            set variables [amber::sample::variables [dict get $cells $name] $params]
            dict set mismatch $name [amber::sample::mismatch $variables \
                [amber::random::normals state [llength $variables]]]
        }
        lappend jobs [amber::timing::write_deck $spec $models $header amber_inv_1 amber_dice_1 -mismatch $mismatch]
    }
    set found {}
    set worst {0.0 0}
    set index 0
    foreach entry [write_results mismatch $jobs] {
        set levels [amber::timing::write_levels $entry]
        set misses [amber::timing::write_misses $levels $vdd]
        if {[llength $misses] > 0} {
            lappend found sample_$index [join $misses {; }]
        }
        if {[farthest $levels] > [lindex $worst 0]} {
            set worst [list [farthest $levels] $index]
        }
        incr index
    }
    puts "  [expr {100 - [llength $found] / 2}] of 100 samples written, D and Q at most [format %.3g [lindex $worst 0]] V from their rails (sample [lindex $worst 1])"
    listed_misses drive_mismatch $found
} -result {{} {}}

puts "drive.test: timed paths from amber_inv_1 through D to Q (four decks)"

# Time a latch path in ngspice and OpenSTA at one input transition and a 5 fF load
proc latch_path {path transition} {
    set job [amber::timing::chain_deck $::spec $::models $::header -path $path -transition $transition -load 5e-15]
    set entry [lindex [write_results path-$path [list $job]] 0]
    set spice [amber::timing::delays $entry]
    set sta [amber::timing::sta [list $::library] -path $path -transition $transition -load 5e-15]
    set result [amber::timing::compare $sta $spice]
    amber::timing::nearer $sta $spice
    foreach edge {rise fall} {
        puts "  $path at [ps $transition] ps, $edge at in: OpenSTA [ps [dict get $sta $edge]] ps, ngspice [ps [dict get $spice $edge]] ps,\
            [format %.2f [expr {[dict get $result $edge error] * 100}]]%"
    }
    return [dict keys $result]
}

test drive-path-1 {the path through amber_dice_1 agrees with OpenSTA within 10% on both edges, at a 40 ps and a 400 ps transition} -body {
    list [latch_path dice 40e-12] [latch_path dice 400e-12]
} -result {{rise fall} {rise fall}}

test drive-path-2 {the path through amber_dlatch_1 agrees with OpenSTA within 10% on both edges, at a 40 ps and a 400 ps transition} -body {
    list [latch_path dlatch 40e-12] [latch_path dlatch 400e-12]
} -result {{rise fall} {rise fall}}

test drive-path-3 {an unknown path, a path option without its value or a library without the latch fails} -body {
    set hand [file join $::amber_test_root tests cases timing hand_tt_025C_1v80.lib]
    list [failure {amber::timing::chain_deck $spec $models $header -path xor}] \
        [failure {amber::timing::sta [list $library] -path}] \
        [lindex [failure {amber::timing::sta [list $hand] -path dice}] 0]
} -result {{{AMBER TIMING} {unknown timed path 'xor', expected chain or dice or dlatch}} {{AMBER TIMING} {options must come in pairs, got '-path'}} {AMBER TIMING}}

cleanupTests
