# Arc and Liberty tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
configure -verbose {body pass error}

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set models [amber::deck::models [amber::qcrit::models $spec]]
set kit_header [amber::header::read [amber::header::kit_file]]
set library [amber::path build liberty amber_tt_025C_1v80.lib]

# Run jobs in a scratch cache
proc run_jobs {name jobs} {
    set dir [scratch liberty-$name]
    return [amber::pool::run $jobs -jobs 2 -cache [file join $dir cache] -runs [file join $dir run]]
}

# Return a cell dict for a netlist written in the test
proc test_cell {name text function} {
    return [dict create name $name ports {A VGND VNB VPB VPWR Y} inputs A outputs Y drive 1 \
        text $text functions [dict create Y [dict create text $function line 0]] devices {} \
        loops {} phases {} states {} register {} arcs {} constraints {}]
}

# Read the library that the Liberty stage wrote
proc library_text {} {
    if {![file isfile $::library]} {
        error "no library at $::library: run bin/amber-upset liberty first"
    }
    set chan [open $::library r]
    set text [read $chan]
    close $chan
    return $text
}

# Arcs from functions
test liberty-arcs-1 {an inverter has a rise and a fall arc, each driven by the opposite input edge} -body {
    lmap arc [amber::arcs::arcs [dict get $cells amber_inv_1]] {
        list [dict get $arc pin] [dict get $arc input_edge] [dict get $arc edge] [dict get $arc sense] [dict get $arc side]
    }
} -result {{A fall rise negative_unate {}} {A rise fall negative_unate {}}}

test liberty-arcs-2 {each NAND input is timed with the other input at 1} -body {
    lmap arc [amber::arcs::arcs [dict get $cells amber_nand2_1]] {
        list [dict get $arc pin] [dict get $arc edge] [dict get $arc side] [dict get $arc sense]
    }
} -result {{A rise {B 1} negative_unate} {A fall {B 1} negative_unate} {B rise {A 1} negative_unate} {B fall {A 1} negative_unate}}

test liberty-arcs-3 {a buffer function gives positive_unate arcs driven by the same edge} -body {
    set cell [test_cell amber_buffer "" A]
    lmap arc [amber::arcs::arcs $cell] {list [dict get $arc input_edge] [dict get $arc edge] [dict get $arc sense]}
} -result {{rise rise positive_unate} {fall fall positive_unate}}

test liberty-arcs-4 {a function whose pin acts in two side states is refused} -body {
    set cell [test_cell amber_xor "" "A^B"]
    dict set cell inputs {A B}
    list [catch {amber::arcs::arcs $cell} message] $message
} -result {1 {amber_xor: A moves Y in 2 side states; only cells with one are characterised}}

# Measurement against a closed form
# A ramp of length T into R and C crosses a level where T v/V = t - tau (1 - exp(-t/tau)) while the ramp
# lasts, and where v/V = 1 - tau/T (exp(T/tau) - 1) exp(-t/tau) after it.
proc rc_level {t ramp tau} {
    if {$t <= $ramp} {
        return [expr {($t - $tau * (1.0 - exp(-$t / $tau))) / $ramp}]
    }
    return [expr {1.0 - $tau / $ramp * (exp($ramp / $tau) - 1.0) * exp(-$t / $tau)}]
}

# Find the time a level is crossed by bisection
proc rc_crossing {level ramp tau} {
    set low 0.0
    set high [expr {$ramp + 20.0 * $tau}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[rc_level $middle $ramp $tau] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

test liberty-measure-1 {delay and 20-80% slew of a ramp through 10 kohm and 15 fF agree with the closed form within 1%} -body {
    set text ".subckt amber_rc A VGND VNB VPB VPWR Y\nR1 A Y 10k\nC1 Y VGND 10f\n.ends amber_rc"
    set cell [test_cell amber_rc $text A]
    set arc [lindex [amber::arcs::arcs $cell] 0]
    set job [amber::arcs::deck $spec $models $kit_header $cell $arc {{6e-11 5e-15}}]
    set values [amber::arcs::values [lindex [run_jobs rc [list $job]] 0]]
    set measured [dict get $values {6e-11 5e-15}]

    # Work the same figures out from the closed form
    set ramp [expr {6e-11 / 0.6}]
    set tau [expr {10e3 * 15e-15}]
    set delay [expr {[rc_crossing 0.5 $ramp $tau] - $ramp / 2.0}]
    set slew [expr {[rc_crossing 0.8 $ramp $tau] - [rc_crossing 0.2 $ramp $tau]}]
    puts [format "  delay %.4g ps by hand, %.4g ps measured; slew %.4g ps by hand, %.4g ps measured" \
        [expr {$delay * 1e12}] [expr {[dict get $measured delay] * 1e12}] \
        [expr {$slew * 1e12}] [expr {[dict get $measured slew] * 1e12}]]
    list [expr {abs([dict get $measured delay] / $delay - 1.0) < 0.01}] \
        [expr {abs([dict get $measured slew] / $slew - 1.0) < 0.01}]
} -result {1 1}

test liberty-measure-2 {an arc whose output never crosses its threshold fails the job, with no value} -body {
    set cell [dict get $cells amber_nand2_1]
    set arc [lindex [amber::arcs::arcs $cell] 1]
    dict set arc side {B 0}
    set job [amber::arcs::deck $spec $models $kit_header $cell $arc {{1e-10 1e-14}}]
    set code [catch {run_jobs never [list $job]} message]
    list $code [regexp {amber_nand2_1 A->Y fall: ngspice reported 'Error: measure\s+au_delay} $message]
} -result {1 1}

test liberty-measure-3 {a negative load and a transition of 0 are refused before any deck is written, a load of 0 is not} -body {
    set cell [dict get $cells amber_inv_1]
    set arc [lindex [amber::arcs::arcs $cell] 0]
    set results {}
    foreach point {{1e-10 -1e-15} {0 1e-15}} {
        lappend results [catch {amber::arcs::deck $spec $models $kit_header $cell $arc [list $point]} message] $message
    }
    lappend results [catch {amber::arcs::deck $spec $models $kit_header $cell $arc {{1e-10 0}}}]
} -result {1 {amber_inv_1 A->Y rise: point slew 1e-10, load -1e-15 is not a positive transition and a load of at least 0} 1 {amber_inv_1 A->Y rise: point slew 0, load 1e-15 is not a positive transition and a load of at least 0} 0}

test liberty-measure-4 {the header case with input thresholds at 40% gives different measured delays} -body {
    set case [amber::header::read [file join $::amber_test_root tests cases header input_threshold_40.lib]]
    set cell [dict get $cells amber_inv_1]
    set delays {}
    foreach header [list $kit_header $case] {
        set jobs [lmap arc [amber::arcs::arcs $cell] {amber::arcs::deck $spec $models $header $cell $arc {{2e-10 1e-14}}}]
        foreach entry [run_jobs threshold $jobs] {
            lappend delays [dict get [amber::arcs::values $entry] {2e-10 1e-14} delay]
        }
    }
    lassign $delays kit_rise kit_fall case_rise case_fall
    puts [format "  kit: rise %.4g ps fall %.4g ps; 40%% case: rise %.4g ps fall %.4g ps" \
        [expr {$kit_rise * 1e12}] [expr {$kit_fall * 1e12}] [expr {$case_rise * 1e12}] [expr {$case_fall * 1e12}]]
    list [expr {abs($case_rise - $kit_rise) > 5e-12}] [expr {abs($case_fall - $kit_fall) > 5e-12}]
} -result {1 1}

test liberty-measure-5 {a record for a point the deck does not hold is refused} -body {
    list [catch {amber::arcs::check {{1e-10 1e-14}} {{delay {1e-10 1e-14} 1e-11} {slew {1e-10 1e-14} 1e-11} {delay {2e-10 1e-14} 1e-11}}} message] $message
} -result {1 {delay at 2e-10 1e-14 is not a point of the deck}}

test liberty-measure-6 {a point without its slew record is refused} -body {
    list [catch {amber::arcs::check {{1e-10 1e-14}} {{delay {1e-10 1e-14} 1e-11}}} message] $message
} -result {1 {no slew record at 1e-10 1e-14}}

test liberty-measure-7 {input capacitance of 5 fF to ground plus a 0.5 fF load behind 1 kohm reads 5.5 fF on both edges} -body {
    set text ".subckt amber_rc A VGND VNB VPB VPWR Y\nC1 A VGND 5f\nR1 A Y 1k\n.ends amber_rc"
    set cell [test_cell amber_rc $text A]
    set entry [lindex [run_jobs pin [list [amber::arcs::pin_deck $spec $models $kit_header $cell]]] 0]
    set values [amber::arcs::capacitances $entry [dict get $spec corner supply]]
    lmap edge {rise fall} {format %.4f [expr {[dict get $values A $edge] * 1e15}]}
} -result {5.5000 5.5000}

test liberty-measure-7b {D of the flip-flop, which has no delay arc, swings with CLK low and RESET_B high, the state of its setup} -body {
    set deck [dict get [amber::arcs::pin_deck $spec $models $kit_header [dict get $cells amber_dfrtp_1]] deck]
    set blocks {}
    foreach edge {rise fall} {
        if {![regexp "\\* pin D $edge\n(.*?)\nalter @vau_in_d" $deck -> block]} {
            error "the deck has no block of D $edge"
        }
        lappend blocks [lsort [split $block \n]]
    }
    set blocks
} -result {{{alter @vau_in_clk[pwl] = [ 0 0 1 0 ]} {alter @vau_in_reset_b[pwl] = [ 0 1.8 1 1.8 ]}} {{alter @vau_in_clk[pwl] = [ 0 0 1 0 ]} {alter @vau_in_reset_b[pwl] = [ 0 1.8 1 1.8 ]}}}

test liberty-measure-8 {a buffer's fast output under a slow input reads within 1% of a run with a 0.25 ps step} -body {
    set cell [dict get $cells amber_buf_1]
    set arc [lindex [amber::arcs::arcs $cell] 0]
    set job [amber::arcs::deck $spec $models $kit_header $cell $arc {{1.5e-9 5e-16}}]

    # Rerun the same deck with its transient step replaced
    set fine $job
    if {![regsub -line {^tran \S+ } [dict get $job deck] {tran 2.5e-13 } text]} {
        error "the deck has no tran line"
    }
    dict set fine deck $text
    set figures {}
    foreach entry [run_jobs step [list $job $fine]] {
        lappend figures [dict get [amber::arcs::values $entry] {1.5e-09 5e-16}]
    }
    lassign $figures coarse reference
    puts [format "  delay %.4g ps against %.4g ps; slew %.4g ps against %.4g ps" \
        [expr {[dict get $coarse delay] * 1e12}] [expr {[dict get $reference delay] * 1e12}] \
        [expr {[dict get $coarse slew] * 1e12}] [expr {[dict get $reference slew] * 1e12}]]
    lmap name {delay slew} {
        expr {abs([dict get $coarse $name] / [dict get $reference $name] - 1.0) < 0.01}
    }
} -result {1 1}

test liberty-measure-9 {a none delay, a slew of zero and a record of two values are refused} -body {
    set key {1e-10 1e-14}
    lmap records [list \
        [list [list delay $key none] [list slew $key 1e-11]] \
        [list [list delay $key 1e-11] [list slew $key 0]] \
        [list [list delay $key {1e-11 2e-11}] [list slew $key 1e-11]]] {
        list [catch {amber::arcs::check [list $key] $records} message] $message
    }
} -result {{1 {delay at 1e-10 1e-14 reads none}} {1 {slew at 1e-10 1e-14 is 0.0, not a positive time}} {1 {delay at 1e-10 1e-14 has 2 values instead of one}}}

test liberty-measure-10 {a charge record that is missing, none or of an unknown pin is refused} -body {
    set keys {{A rise} {A fall}}
    lmap records [list \
        [list [list charge {A rise} -4e-15]] \
        [list [list charge {A rise} -4e-15] [list charge {A fall} none]] \
        [list [list charge {A rise} -4e-15] [list charge {A fall} 4e-15] [list charge {B rise} -4e-15]]] {
        list [catch {amber::arcs::check_charges $keys $records} message] $message
    }
} -result {{1 {no charge record at A fall}} {1 {charge at A fall is not one number}} {1 {charge at B rise is not a pin and edge of the deck}}}

test liberty-measure-11 {a charge drawn with the wrong sign for its edge is no capacitance} -body {
    set entry [dict create records {{charge {A rise} 3.6e-15} {charge {A fall} 3.6e-15}}]
    list [catch {amber::arcs::capacitances $entry 1.8} message] $message
} -result {1 {input A drew a charge of 3.6e-15 C on its rise edge, which is no positive capacitance}}

test liberty-worst-1 {the worst midpoint is the largest error over its bound, in both orders} -body {
    set settings {relative 0.02 absolute 1e-12}
    set table {{10e-12 10e-12} {10e-12 10e-12}}
    set small {x 1.5e-11 y 0 xi 0 yi {}}
    set large {x 1.5e-11 y 1e-15 xi 0 yi {}}
    lmap order [list [list $small 10.5e-12 $large 8e-12] [list $large 8e-12 $small 10.5e-12]] {
        lassign $order first one second two
        set worst [amber::arcs::Worst {1e-11 2e-11} {0 1e-15} $table [list $first $second] [list $one $two] $settings]
        format "%.3g %.3g %g" [dict get $worst ratio] [dict get $worst error] [dict get $worst y]
    }
} -result {{2 2e-12 1e-15} {2 2e-12 1e-15}}

# Area rule
test liberty-area-1 {area is one 0.46 um site per transistor of the fuller row plus one, at 2.72 um} -body {
    lmap name {amber_inv_1 amber_inv_4 amber_nand2_1 amber_nor2_1 amber_buf_1} {
        set cell [dict get $cells $name]
        set n 0
        set p 0
        foreach device [dict get $cell devices] {
            if {[string match *nfet* [dict get $device model]]} {incr n} else {incr p}
        }
        set hand [expr {(max($n, $p) + 1) * 0.46 * 2.72}]
        format "%s %.4f %.4f" $name $hand [amber::liberty::area $cell]
    }
} -result {{amber_inv_1 2.5024 2.5024} {amber_inv_4 6.2560 6.2560} {amber_nand2_1 3.7536 3.7536} {amber_nor2_1 3.7536 3.7536} {amber_buf_1 3.7536 3.7536}}

# The written library
test liberty-file-1 {the written library names its generator first and holds the eight cells} -body {
    set text [library_text]
    list [string match "/\\* Written by bin/amber-upset liberty*" $text] \
        [regexp -all {\n    cell \("amber_(inv_1|inv_4|nand2_1|nor2_1|buf_1|dlatch_1|dfrtp_1|dice_1)"\)} $text] \
        [regexp -all {\n    cell \(} $text]
} -result {1 8 8}

test liberty-file-2 {functions and timing senses are written as the cell list gives them} -body {
    set text [library_text]
    list [regexp -all {function : "!A";} $text] [regexp -all {function : "!\(A&B\)";} $text] \
        [regexp -all {function : "!\(A\|B\)";} $text] [regexp -all {function : "A";} $text] \
        [regexp -all {timing_sense : "negative_unate";} $text] [regexp -all {timing_sense : "positive_unate";} $text]
} -result {2 1 1 1 6 4}

test liberty-file-5 {the two latches and the flip-flop carry their register groups, clock pins and edge, clear and transparent arcs} -body {
    set text [library_text]
    list [regexp -all {ff \("IQ","IQN"\) \{\s*next_state : "D";\s*clocked_on : "CLK";\s*clear : "!RESET_B";\s*\}} $text] \
        [regexp -all {latch \("IQ","IQN"\) \{\s*enable : "GATE";\s*data_in : "D";\s*\}} $text] \
        [regexp -all {function : "IQ";} $text] [regexp -all {clock : true;} $text] \
        [regexp -all {related_pin : "(CLK|GATE)";\s*timing_type : "rising_edge";} $text] \
        [regexp -all {related_pin : "RESET_B";\s*timing_sense : "positive_unate";\s*timing_type : "clear";\s*cell_fall} $text] \
        [regexp -all {related_pin : "D";\s*timing_sense : "positive_unate";\s*timing_type : "combinational";} $text]
} -result {1 2 3 3 3 1 2}

test liberty-file-3 {every table's index increases and every value row has one entry per load} -body {
    set text [library_text]
    set tables 0
    foreach {- index1 index2 values} [regexp -all -inline {index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);} $text] {
        set xs [split [string map {" " ""} $index1] ,]
        set ys [split [string map {" " ""} $index2] ,]
        amber::grid::check_axis index_1 $xs transition
        amber::grid::check_axis index_2 $ys load
        set rows [regexp -all -inline {"[^"]*"} $values]
        if {[llength $rows] != [llength $xs]} {
            error "table has [llength $rows] rows for [llength $xs] transitions"
        }
        foreach row $rows {
            if {[llength [split $row ,]] != [llength $ys]} {
                error "row $row does not have [llength $ys] entries"
            }
        }
        incr tables
    }
    set tables
} -result 63

test liberty-file-6 {the storage cells carry their constraint groups on transition templates that the library declares, and their pulse widths as min_pulse_width tables on a one-axis template} -body {
    set text [library_text]

    # Check each pulse width table's index and its count of values
    set pulses {}
    foreach {- name index values} [regexp -all -inline {((?:rise|fall)_constraint) \("amber_constraint_5"\) \{\s*index_1 \("([^"]*)"\);\s*values \("([^"]*)"\);\s*\}} $text] {
        set xs [split [string map {" " ""} $index] ,]
        amber::grid::check_axis index_1 $xs transition
        if {[llength [split $values ,]] != [llength $xs]} {
            error "$name table has [llength [split $values ,]] values for [llength $xs] transitions"
        }
        lappend pulses $name
    }

    # Check that every constraint table names a template of its own shape
    set undeclared {}
    foreach {- name rows columns index1 index2} [regexp -all -inline {((?:rise|fall)_constraint) \("amber_constraint_(\d+)_(\d+)"\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);} $text] {
        set template "lu_table_template (\"amber_constraint_${rows}_$columns\") \{\n        variable_1 : \"constrained_pin_transition\";\n        variable_2 : \"related_pin_transition\";"
        if {[llength [split $index1 ,]] != $rows || [llength [split $index2 ,]] != $columns
                || [string first $template $text] < 0} {
            lappend undeclared "$name amber_constraint_${rows}_$columns"
        }
    }
    list [regexp -all {timing_type : "(setup|hold)_(rising|falling)";} $text] \
        [regexp -all {timing_type : "(recovery|removal)_rising";} $text] \
        [regexp -all {rise_constraint \("amber_constraint_\d+_\d+"\)} $text] [regexp -all {fall_constraint \("amber_constraint_\d+_\d+"\)} $text] \
        $undeclared \
        [regexp -all {related_pin : "(GATE|CLK|RESET_B)";\s*related_output_pin : "Q";\s*timing_type : "min_pulse_width";} $text] \
        [lsort $pulses] \
        [regexp -all {lu_table_template \("amber_constraint_5"\) \{\s*variable_1 : "related_pin_transition";\s*index_1 \("1, 2, 3, 4, 5"\);\s*\}} $text] \
        [regexp -all {min_pulse_width_(high|low)} $text]
} -result {6 2 7 6 {} 4 {fall_constraint fall_constraint rise_constraint rise_constraint rise_constraint} 1 0}

# Return a pulse width as the constraint stage measures it
proc pulse_item {pin edge widths} {
    return [dict create entry [dict create kind pulse pin $pin edge $edge related "" state l0 cell amber_dfrtp_1] \
        label "amber_dfrtp_1 pulse $pin $edge" key 0 xs {1e-11 7.07107e-11 5e-10} table $widths]
}

test liberty-pulse-1 {a high pulse is written as rise_constraint and a low pulse as fall_constraint of one group, in either order} -body {
    set high [pulse_item CLK high {1e-10 2e-10 4e-10}]
    set low [pulse_item CLK low {1.5e-10 2.5e-10 4.5e-10}]
    set first [amber::liberty::Constraints CLK Q [list $high $low] 1e-9 1e-12]
    set second [amber::liberty::Constraints CLK Q [list $low $high] 1e-9 1e-12]
    list [expr {$first eq $second}] [join $first \n]
} -result {1 {        timing () {
            related_pin : "CLK";
            related_output_pin : "Q";
            timing_type : "min_pulse_width";
            fall_constraint ("amber_constraint_3") {
                index_1 ("0.01, 0.0707107, 0.5");
                values ("0.15, 0.25, 0.45");
            }
            rise_constraint ("amber_constraint_3") {
                index_1 ("0.01, 0.0707107, 0.5");
                values ("0.1, 0.2, 0.4");
            }
        }}}

test liberty-pulse-2 {a pulse table short of a value, a width of none, a sense other than high or low and two high pulses of one pin are refused} -body {
    set high [pulse_item CLK high {1e-10 2e-10 4e-10}]
    lmap measured [list [list [pulse_item CLK high {1e-10 2e-10}]] [list [pulse_item CLK high {1e-10 none 4e-10}]] \
        [list [pulse_item CLK wide {1e-10 2e-10 4e-10}]] [list $high $high]] {
        list [catch {amber::liberty::Constraints CLK Q $measured 1e-9 1e-12} message] $message
    }
} -result {{1 {rise_constraint has 2 values for 3 transitions}} {1 {value 'none' is not a finite number}} {1 {the pulse width of CLK is wide, not high or low}} {1 {CLK has two high pulse widths}}}

test liberty-file-4 {a table with an index that does not increase is refused by the writer} -body {
    list [catch {amber::liberty::Table cell_rise {1e-11 1e-11} {1e-15 2e-15} {{1e-11 2e-11} {3e-11 4e-11}} 1.0 1e-9 1e-12} message] $message
} -result {1 {input transition index is not increasing at position 2: 1e-11 after 1e-11}}

puts "liberty.test: Qcrit attributes"

# Return the Qcrit attributes of every cell group in a library text
proc library_qcrits {text} {
    set result {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^    cell \("([^"]+)"\) \{$} $line -> cell]} {
            set name $cell
        } elseif {[regexp {^        (amber_qcrit_\w+) : (\S+);$} $line -> attribute value]} {
            dict set result $name $attribute $value
        }
    }
    return $result
}

test liberty-qcrit-1 {every flip strike's Qcrit attribute equals the Qcrit report's printed value, the least is the least, and no hold strike has one} -body {
    set path [amber::path build qcrit report.txt]
    if {![file isfile $path]} {
        error "$path is missing; run bin/amber-upset run first"
    }
    set written [library_qcrits [library_text]]
    set compared 0
    set holds 0
    set misses {}
    set least {}
    foreach line [split [amber::kit::read_text $path] \n] {
        if {![regexp {^(amber_\w+)\s+(\S+)\s+(\S+)\s+(flip|hold)\s+(\S+)\s} $line -> cell strike state expect value]} {
            continue
        }
        if {![dict exists $written $cell]} {
            continue
        }
        set attribute [string tolower "amber_qcrit_[string map {+ _} $strike]_${state}_fc"]

        # Check that a hold strike wrote nothing
        if {$expect eq "hold"} {
            if {[dict exists $written $cell $attribute]} {
                lappend misses "$cell $attribute"
            }
            incr holds
            continue
        }
        if {![dict exists $written $cell $attribute] || [dict get $written $cell $attribute] ne $value} {
            lappend misses "$cell $attribute"
        }
        if {![dict exists $least $cell] || $value < [dict get $least $cell]} {
            dict set least $cell $value
        }
        incr compared
    }
    dict for {cell value} $least {
        if {[dict get $written $cell amber_qcrit_min_fc] != $value} {
            lappend misses "$cell amber_qcrit_min_fc"
        }
    }
    set attributes [llength [concat {*}[dict values $written]]]
    puts "  $compared flip strikes compared, $holds hold strikes without an attribute, [dict size $least] cells, misses: $misses"
    list $compared $holds [expr {$attributes / 2}] $misses [regexp -all {define \("amber_qcrit_\w+", "cell", "float"\);} [library_text]]
} -result {36 12 44 {} 33}

# Build a Qcrit row as amber::qcrit::run returns it
proc qcrit_row {cell strike state qcrit {expect flip} {errors {}}} {
    return [dict create cell $cell strike $strike state $state expect $expect qcrit $qcrit errors $errors]
}

test liberty-qcrit-2 {the least Qcrit of a cell is picked in either order, and a pair of nodes names both} -body {
    set first [amber::liberty::qcrit_attributes [list [qcrit_row amber_buf_1 N a0 1.2e-14] [qcrit_row amber_buf_1 Y a0 1.1e-14]]]
    set second [amber::liberty::qcrit_attributes [list [qcrit_row amber_buf_1 Y a0 1.1e-14] [qcrit_row amber_buf_1 N a0 1.2e-14]]]
    set pair [amber::liberty::qcrit_attributes [list [qcrit_row amber_dice_1 A+B q0 7.4e-15]]]
    list [dict get $first amber_buf_1 least] [dict get $second amber_buf_1 least] [dict keys [dict get $pair amber_dice_1 strikes]]
} -result {1.1e-14 1.1e-14 amber_qcrit_a_b_q0_fc}

test liberty-qcrit-4 {the least of two unequal pair Qcrits is picked in either order, and a hold strike between them writes nothing} -body {
    set low [qcrit_row amber_dice_1 X4+X1 q1 4.66553e-15]
    set high [qcrit_row amber_dice_1 X2+X3 q1 5.31006e-15]
    set hold [qcrit_row amber_dice_1 X1+X2 q1 none hold]
    lmap rows [list [list $low $hold $high] [list $high $hold $low]] {
        set entry [dict get [amber::liberty::qcrit_attributes $rows] amber_dice_1]
        list [dict get $entry least] [lsort [dict keys [dict get $entry strikes]]]
    }
} -result {{4.66553e-15 {amber_qcrit_x2_x3_q1_fc amber_qcrit_x4_x1_q1_fc}} {4.66553e-15 {amber_qcrit_x2_x3_q1_fc amber_qcrit_x4_x1_q1_fc}}}

test liberty-qcrit-3 {a strike that reads none or carries an error stops the library} -body {
    list [catch {amber::liberty::qcrit_attributes [list [qcrit_row amber_inv_1 Y a0 none]]} message] $message \
        [catch {amber::liberty::qcrit_attributes [list [qcrit_row amber_inv_1 Y a1 3e-14 flip {{Qcrit 30 fC is above qmax/2 (30 fC)}}]]} message] $message
} -result {1 {Qcrit of amber_inv_1 Y a0 reads none, so it has no attribute} 1 {Qcrit of amber_inv_1 Y a1 has an error: Qcrit 30 fC is above qmax/2 (30 fC)}}

test liberty-qcrit-5 {a flip pair strike that reads none stops the library and names the strike, with or without the Qcrit run's error} -body {
    set hold [qcrit_row amber_dice_1 X1 q1 none hold]
    set flip [qcrit_row amber_dice_1 X4+X1 q1 4.66553e-15]
    list [catch {amber::liberty::qcrit_attributes [list $flip $hold [qcrit_row amber_dice_1 X2+X3 q1 none]]} message] $message \
        [catch {amber::liberty::qcrit_attributes [list $hold [qcrit_row amber_dice_1 X2+X3 q1 none flip \
            {{must flip but reads none (no flip at qmax 60 fC)}}] $flip]} message] $message
} -result {1 {Qcrit of amber_dice_1 X2+X3 q1 reads none, so it has no attribute} 1 {Qcrit of amber_dice_1 X2+X3 q1 has an error: must flip but reads none (no flip at qmax 60 fC)}}

test liberty-qcrit-6 {a hold strike with a value, a missing or unknown mark, a cell of hold strikes only, an unreadable name and a name given twice are refused} -body {
    set flip [qcrit_row amber_dice_1 X4+X1 q1 4.66553e-15]
    set unmarked [dict remove [qcrit_row amber_dice_1 X2+X3 q1 5.31006e-15] expect]
    lmap rows [list \
        [list $flip [qcrit_row amber_dice_1 X1 q1 3e-14 hold]] \
        [list $flip $unmarked] \
        [list $flip [qcrit_row amber_dice_1 X2+X3 q1 5.31006e-15 maybe]] \
        [list [qcrit_row amber_dice_1 X1 q1 none hold] [qcrit_row amber_dice_1 X2 q1 none hold]] \
        [list [qcrit_row amber_dice_1 X4-X1 q1 4.66553e-15]] \
        [list $flip [qcrit_row amber_dice_1 x4_x1 q1 5e-15]]] {
        list [catch {amber::liberty::qcrit_attributes $rows} message] $message
    }
} -result {{1 {Qcrit of amber_dice_1 X1 q1 reads 3e-14 though the strike must hold}} {1 {Qcrit of amber_dice_1 X2+X3 q1 is marked neither flip nor hold}} {1 {Qcrit of amber_dice_1 X2+X3 q1 is marked neither flip nor hold}} {1 {amber_dice_1 has no flip strike, so amber_qcrit_min_fc has no value}} {1 {Qcrit of amber_dice_1 X4-X1 q1 gives the attribute name amber_qcrit_x4-x1_q1_fc, which Liberty cannot read}} {1 {Qcrit of amber_dice_1 x4_x1 q1 gives the attribute amber_qcrit_x4_x1_q1_fc a second time}}}

cleanupTests
