# Deck cost lever tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set latch [dict get $cells amber_dlatch_1]
set early [dict create flip 0.9 hold 0.1 settle 1e-10 line 0]
set stopped [dict replace $spec early_stop $early]

# Return the error code and message of a script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Run ngspice on a deck in a scratch folder and return what it prints
proc run_spice {name text} {
    set dir [scratch levers-$name]
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec ngspice -b [file join $dir deck.sp] 2>@1} output]
    if {$status != 0} {
        error "ngspice failed on $name: [string range $output end-2000 end]"
    }
    return $output
}

# Run the latch's early stop on stand-in loop nodes and return the end time and the level read
# Each stand-in node sits at its stored level until the strike and then moves to the given
# share of the supply by 40 ps after it. Q stays at its stored level, so a whole transient
# reads a hold.
proc stand_in {name state shares} {
    set vdd [dict get $::spec corner supply]
    set tdelay [dict get $::spec pulse delay]
    set tstop [expr {$tdelay + [dict get $::spec cells amber_dlatch_1 window]}]
    set holds [dict get $::latch states $state holds]
    set strike [dict create state $state nodes M polarity sink observe Q]
    lassign [amber::deck::EarlyStop $::stopped $::latch $strike [dict get $holds Q] $tdelay $tstop] stop_when read_end
    set lines [list "* early stop stand-in $name" ".subckt stand tie"]
    foreach node {M MB} share $shares {
        set start [expr {[dict get $holds $node] * $vdd}]
        set end [expr {$share * $vdd}]
        lappend lines "V[string tolower $node] [string tolower $node] 0 PWL(0 $start $tdelay $start [expr {$tdelay + 40e-12}] $end)"
    }
    lappend lines ".ends" "Xdut 0 stand" "VQ Q 0 [expr {[dict get $holds Q] * $vdd}]" \
        "Vau_time au_time 0 PWL(0 0 1 1)" ".control" "set num_threads=1" \
        [string trimright $stop_when \n] "  tran 0.5p [expr {$tstop + 0.5e-12}] 0 0.5p" $read_end \
        "echo result \$&au_tlast \$&au_vend" ".endc" ".end"
    set output [run_spice $name [join $lines \n]\n]
    if {[regexp -line {^error: .*$} $output line]} {
        return $line
    }
    if {![regexp -line {^result (\S+) (\S+)$} $output -> time level]} {
        error "no result line from $name: [string range $output end-1000 end]"
    }
    return [list [expr {$time < $tstop ? "stopped" : "whole"}] [format %.3g $level]]
}

test levers-stop-1 {q0: M at 91% and MB at 9% of the supply, past 90% of their opposite rails, stop as a flip} -body {
    stand_in flip91 q0 {0.91 0.09}
} -result {stopped 1.8}

test levers-stop-2 {q0: M at 89% of the supply, short of 90% of its opposite rail, runs the whole window} -body {
    stand_in flip89 q0 {0.89 0.09}
} -result {whole 0}

test levers-stop-3 {q1: M at 9% and MB at 91%, past 90% of their opposite rails, stop as a flip} -body {
    stand_in flip91_q1 q1 {0.09 0.91}
} -result {stopped 0}

test levers-stop-4 {q1: MB at 89%, short of 90% of its opposite rail, runs the whole window} -body {
    stand_in flip89_q1 q1 {0.09 0.89}
} -result {whole 1.8}

test levers-stop-5 {q0: M 9% from its own rail and MB 9% from its own, after the settle time, stop as a hold} -body {
    stand_in hold9 q0 {0.09 0.91}
} -result {stopped 0}

test levers-stop-6 {q0: M 11% from its own rail runs the whole window} -body {
    stand_in hold11 q0 {0.11 0.91}
} -result {whole 0}

test levers-stop-7 {q1: MB 11% from its own rail runs the whole window} -body {
    stand_in hold11_q1 q1 {0.91 0.11}
} -result {whole 1.8}

test levers-stop-8 {q1: both nodes 9% from their own rails stop as a hold} -body {
    stand_in hold9_q1 q1 {0.91 0.09}
} -result {stopped 1.8}

test levers-stop-12 {a hold first met after the window's end takes no stop, so the next transient still runs whole} -body {
    # M sits halfway until the window ends and reaches its own rail only on the last step, as a
    # slow recovery would; without the gate the pause request would cut the second run short.
    set vdd [dict get $spec corner supply]
    set tdelay [dict get $spec pulse delay]
    set tstop [expr {$tdelay + [dict get $spec cells amber_dlatch_1 window]}]
    set strike [dict create state q0 nodes M polarity sink observe Q]
    lassign [amber::deck::EarlyStop $stopped $latch $strike 0 $tdelay $tstop] stop_when read_end
    set lines [list "* early stop at the window's end" ".subckt stand tie" \
        "Vm m 0 PWL(0 0 $tdelay 0 [expr {$tdelay + 40e-12}] 0.9 $tstop 0.9 [expr {$tstop + 2e-12}] 0)" \
        "Vmb mb 0 [expr {$vdd}]" ".ends" "Xdut 0 stand" "VQ Q 0 0" "Vau_time au_time 0 PWL(0 0 1 1)" \
        ".control" "set num_threads=1"]
    foreach run {1 2} {
        lappend lines [string trimright $stop_when \n] "  tran 2p [expr {$tstop + 2e-12}] 0 2p" $read_end \
            "echo result $run \$&au_tlast" "destroy all"
    }
    lappend lines ".endc" ".end"
    set output [run_spice late [join $lines \n]\n]
    set ends {}
    foreach {- run time} [regexp -all -inline -line {^result (\d) (\S+)$} $output] {
        lappend ends [expr {$time >= $tstop}]
    }
    list $ends [regexp -line {^error} $output]
} -result {{1 1} 0}

test levers-stop-9 {a combinational cell writes no stop and reads its output at the end of the window} -body {
    set inverter [dict get $cells amber_inv_1]
    set strike [dict create state a0 nodes Y polarity source observe Y]
    amber::deck::EarlyStop $stopped $inverter $strike 0 2e-11 7e-11
} -result {{} {  meas tran au_vend find v(Y) at=7e-11}}

test levers-stop-10 {a spec without early_stop writes no stop for the latch} -body {
    set strike [dict create state q0 nodes M polarity sink observe Q]
    amber::deck::EarlyStop [amber::levers::without $spec early {}] $latch $strike 0 2e-11 5.2e-10
} -result {{} {  meas tran au_vend find v(Q) at=5.2e-10}}

test levers-stop-11 {the flip-flop's flip watches only the loop closed in the state's phase, and its hold every loop node} -body {
    set flop [dict get $cells amber_dfrtp_1]
    set strike [dict create state l0 nodes S polarity source observe Q]
    set stop_when [lindex [amber::deck::EarlyStop $stopped $flop $strike 0 2e-11 5.2e-10] 0]
    split [string trim $stop_when] \n
} -result {{stop when v(au_time) > 2e-11 when v(au_time) < 5.2e-10 when v(xdut.S) < 0.18 when v(xdut.SN) > 1.62} {  stop when v(au_time) > 1.2e-10 when v(au_time) < 5.2e-10 when v(xdut.M) > 1.62 when v(xdut.MB) < 0.18 when v(xdut.S) > 1.62 when v(xdut.SN) < 0.18}}

# Write a gradient table of two pairs on two variables and return its path
# Each row is strike state variable minus nominal plus, in fC.
proc gradient_table {name rows {header {strike state variable minus_fc nominal_fc plus_fc}}} {
    set path [file join [scratch levers-gradient-$name] table.tsv]
    set lines [list "# test table" [join $header \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
set rows {
    {M q0 XMN0.mm_vth0 9 10 12}
    {M q0 XMP0.mm_vth0 10.5 10 9.5}
    {MB q0 XMN0.mm_vth0 20 20 20}
    {MB q0 XMP0.mm_vth0 19 20 22}
}
set pairs {{M q0} {MB q0}}
set variables {XMN0.mm_vth0 XMP0.mm_vth0}

# Round a model to six digits in fC
proc fc6 {values} {
    lmap value $values {format %.6g [expr {$value * 1e15}]}
}

test levers-gradient-1 {central differences along each axis, minus before plus} -body {
    list [amber::gradient::points 2 1.0] [failure {amber::gradient::points 0 1.0}] [failure {amber::gradient::points 2 0}]
} -result {{{-1.0 0.0} {1.0 0.0} {0.0 -1.0} {0.0 1.0}} {{AMBER GRADIENT} {the dimension "0" must be a whole number of at least 1}} {{AMBER GRADIENT} {the step "0" must be a positive number}}}

test levers-gradient-2 {the table gives the slope (plus - minus) / 2h and the curvature (plus + minus - 2 nominal) / h^2 by hand} -body {
    set model [amber::gradient::read [gradient_table round $rows] $pairs $variables 1.0]
    lassign [dict get $model {M q0}] nominal gradient curvature
    list [fc6 $nominal] [fc6 $gradient] [fc6 $curvature] [fc6 [lindex [dict get $model {MB q0}] 1]]
} -result {10 {1.5 -0.5} {1 0} {0 1.5}}

test levers-gradient-3 {a step of 0.5 sigma doubles the slope and quadruples the curvature of the same rows} -body {
    set model [amber::gradient::read [gradient_table half $rows] $pairs $variables 0.5]
    lassign [dict get $model {M q0}] nominal gradient curvature
    list [fc6 $gradient] [fc6 $curvature]
} -result {{3 -1} {4 0}}

test levers-gradient-4 {the bracket's centre and half-width at one point by hand} -body {
    # centre 10 + 1.5 * 2 - 0.5 * 1 = 12.5 fC; |z|^2 / n = 2.5; with curvatures 1 and 0 the
    # quadratic part has mean (1 + 0) / 2 = 0.5 and variance (1 + 0) / 2 = 0.5 at scale 1, so
    # its RMS is sqrt(0.75) and the half-width is 3 * 2.5 * sqrt(0.75) = 6.49519 fC
    set model [amber::gradient::read [gradient_table point $rows] $pairs $variables 1.0]
    fc6 [amber::gradient::bracket [dict get $model {M q0}] {2.0 1.0} 3 0]
} -result {12.5 6.49519}

test levers-gradient-5 {the floor holds where the residual is smaller, and a point of the wrong length fails} -body {
    set model [list 10e-15 {1e-15 0} {0 0}]
    list [fc6 [amber::gradient::bracket $model {1.0 0.0} 3 0.08e-15]] \
        [failure {amber::gradient::bracket $model {1.0} 3 0}]
} -result {{11 0.08} {{AMBER GRADIENT} {the point has 1 values, the gradient 2}}}

test levers-gradient-6 {a missing or garbled table fails and names the file} -body {
    set results {}
    set path [file join [scratch levers-gradient-missing] none.tsv]
    lappend results [failure {amber::gradient::read $path $pairs $variables 1.0}]
    foreach {name table header} [list \
        header $rows {strike state variable minus nominal plus} \
        fields [lreplace $rows 1 1 {M q0 XMP0.mm_vth0 10.5 10}] {} \
        number [lreplace $rows 1 1 {M q0 XMP0.mm_vth0 10.5 ten 9.5}] {} \
        zero [lreplace $rows 1 1 {M q0 XMP0.mm_vth0 0 10 9.5}] {} \
        twice [lreplace $rows 1 1 {M q0 XMN0.mm_vth0 9 10 12}] {} \
        row [lrange $rows 0 2] {} \
        nominal [lreplace $rows 1 1 {M q0 XMP0.mm_vth0 10.5 10.1 9.5}] {} \
        extra [concat $rows {{B q0 XMN0.mm_vth0 1 2 3}}] {}] {
        if {$header eq ""} {
            set file [gradient_table $name $table]
        } else {
            set file [gradient_table $name $table $header]
        }
        lappend results [string map [list $file FILE] [failure {amber::gradient::read $file $pairs $variables 1.0}]]
    }
    join [lmap result $results {string map [list $path MISSING] $result}] \n
} -result {{AMBER GRADIENT} {gradient table MISSING does not exist}
{AMBER GRADIENT} {FILE:2: expected the header 'strike state variable minus_fc nominal_fc plus_fc'}
{AMBER GRADIENT} {FILE:4: expected 6 tab-separated fields, found 5}
{AMBER GRADIENT} {FILE:4: 'ten' is not a charge in fC above 0}
{AMBER GRADIENT} {FILE:4: '0' is not a charge in fC above 0}
{AMBER GRADIENT} {FILE:4: M q0 XMN0.mm_vth0 appears twice}
{AMBER GRADIENT} {FILE: no row for MB q0 XMP0.mm_vth0}
{AMBER GRADIENT} {FILE: M q0 has two nominal values, 10 and 10.1 fC}
{AMBER GRADIENT} {FILE: 5 rows, expected 4}}

test levers-bracket-1 {a predicted bracket is cut at 0 and qmax and its widening counts reach both} -body {
    list [fc6 [lrange [amber::deck::predicted_bracket 5e-15 1e-15 60e-15] 0 2]] \
        [lrange [amber::deck::predicted_bracket 5e-15 1e-15 60e-15] 3 4] \
        [fc6 [lrange [amber::deck::predicted_bracket 0.5e-15 1e-15 60e-15] 0 2]] \
        [lrange [amber::deck::predicted_bracket 0.5e-15 1e-15 60e-15] 3 4] \
        [fc6 [lrange [amber::deck::predicted_bracket 59.5e-15 1e-15 60e-15] 0 2]] \
        [lrange [amber::deck::predicted_bracket 59.5e-15 1e-15 60e-15] 3 4]
} -result {{4 6 1} {7 4} {0 1.5 1} {7 1} {58.5 60 1} {1 7}}

# Return the Qcrit and bracket records of inverter sample decks at the origin, one deck per set of centres
proc inverter_records {spec nominal centre_sets} {
    set cell [dict get $::cells amber_inv_1]
    set plan [amber::qcrit::plan $spec $::cells amber_inv_1]
    set fields [amber::deck::models [amber::qcrit::models $spec]]
    set jobs {}
    foreach centres $centre_sets {
        set job [amber::deck::qcrit $spec $cell [dict get $plan amber_inv_1] $fields \
            -mismatch {} -nominal $nominal -bracket 0.1 -centres $centres]
        dict set job label "amber_inv_1 centres $centres"
        lappend jobs $job
    }
    lmap result [amber::pool::run $jobs -jobs 2] {amber::sample::Records $result}
}

test levers-bracket-2 {a prediction far above and far below Qcrit still finds it by widening, within the resolution of the fixed bracket} -body {
    set nominal {{Y a0} 14.5e-15 {Y a1} 25e-15}
    lassign [inverter_records $spec $nominal {{} {{Y a0} {40e-15 0.1e-15} {Y a1} {2e-15 0.1e-15}}}] fixed far
    set resolution [dict get $spec cells amber_inv_1 resolution]
    set results {}
    foreach pair {{Y a0} {Y a1}} {
        set difference [expr {abs([dict get $far $pair qcrit] - [dict get $fixed $pair qcrit])}]
        puts "  [join $pair]: fixed [amber::units::format_fc [dict get $fixed $pair qcrit]] fC, predicted far off\
            [amber::units::format_fc [dict get $far $pair qcrit]] fC after [dict get $far $pair widen] widenings"
        lappend results [expr {$difference <= $resolution}] [expr {[dict get $far $pair widen] >= 3}]
    }
    set results
} -result {1 1 1 1}

test levers-bracket-3 {a predicted bracket whose strike does not flip at qmax prints none} -body {
    set low [dict replace $spec cells [dict replace [dict get $spec cells] amber_inv_1 \
        [dict replace [dict get $spec cells amber_inv_1] qmax 12e-15]]]
    set nominal {{Y a0} 5e-15 {Y a1} 5e-15}
    set records [lindex [inverter_records $low $nominal {{{Y a0} {5e-15 0.2e-15} {Y a1} {5e-15 0.2e-15}}}] 0]
    list [dict get $records {Y a0} qcrit] [dict get $records {Y a1} qcrit]
} -result {none none}

test levers-compare-1 {the largest deviation is found in either order, none against a number is counted, and brackets are compared} -body {
    set a {c {{{X s} {qcrit 10e-15 bracket {1 2 3}}} {{X s} {qcrit 20e-15 bracket {1 2 3}}}}}
    set b {c {{{X s} {qcrit 10.04e-15 bracket {1 2 3}}} {{X s} {qcrit 20.2e-15 bracket {1 2 4}}}}}
    set c {c {{{X s} {qcrit 10.2e-15 bracket {1 2 3}}} {{X s} {qcrit 20.04e-15 bracket {1 2 3}}}}}
    set d {c {{{X s} {qcrit none bracket {1 2 3}}} {{X s} {qcrit 20e-15 bracket {1 2 3}}}}}
    set rows {}
    foreach {first second} [list $a $b $a $c $a $d $d $d] {
        set result [amber::levers::compare $first $second]
        lappend rows [format "%.4f %s %d %d" [expr {100 * [dict get $result worst]}] [dict get $result where] \
            [dict get $result nones] [dict get $result brackets]]
    }
    join $rows \n
} -result {1.0000 c point 1 X s 0 1
2.0000 c point 0 X s 0 0
0.0000  1 0
0.0000  0 0}

test levers-compare-2 {measurements of other cells, other point counts or a missing pair fail} -body {
    set a {c {{{X s} {qcrit 10e-15 bracket {}}}}}
    list [failure {amber::levers::compare $a {d {{{X s} {qcrit 10e-15 bracket {}}}}}}] \
        [failure {amber::levers::compare $a {c {{{X s} {qcrit 10e-15 bracket {}}} {{X s} {qcrit 10e-15 bracket {}}}}}}] \
        [failure {amber::levers::compare $a {c {{{Y s} {qcrit 10e-15 bracket {}}}}}}] \
        [failure {amber::levers::compare $a {c {{{X s} {qcrit 0 bracket {}}}}}}] \
        [failure {amber::levers::without $spec fast 5e-13}] \
        [failure {amber::levers::without $spec step 0}]
} -result {{{AMBER LEVERS} {the measurements hold other cells: c against d}} {{AMBER LEVERS} {c has 1 points against 2}} {{AMBER LEVERS} {c point 0 has no X s in the second measurement}} {{AMBER LEVERS} {c point 0 X s has a Qcrit that is not a charge above 0}} {{AMBER LEVERS} {unknown lever "fast", expected one of step, early, predict}} {{AMBER LEVERS} {the plain time step "0" must be a positive time}}}

# Measure sample decks with every lever and with each lever taken out, and judge each lever
# A lever passes when every Qcrit lies within 0.5% of the deck without it and no none changes.
# Taking out the early stop must also leave every bracket record as it was, which shows the
# same flip decision at every bisection step.
proc lever_proof {label name count scale} {
    set points [dict create $name [amber::levers::draw $::spec $::cells $name $count $scale]]
    lassign [amber::levers::measure $::spec $::cells $points 2] shipped models
    set verdicts {}
    foreach lever $amber::levers::names {
        lassign [amber::levers::measure [amber::levers::without $::spec $lever 0.5e-12] $::cells $points 2 $models] without
        set result [amber::levers::compare $without $shipped]
        puts [format "  %s, %s: largest change %.4f%% (%s), none changed %d, brackets changed %d" $label $lever \
            [expr {100.0 * [dict get $result worst]}] [dict get $result where] [dict get $result nones] \
            [dict get $result brackets]]
        set pass [expr {[dict get $result worst] <= 0.005 && [dict get $result nones] == 0}]
        if {$lever eq "early" && [dict get $result brackets] > 0} {
            set pass 0
        }
        lappend verdicts $lever $pass
    }
    return $verdicts
}

test levers-proof-1 {20 latch samples at scale 1: each lever within 0.5% of the deck without it} -body {
    lever_proof "latch at scale 1" amber_dlatch_1 20 1
} -result {step 1 early 1 predict 1}

test levers-proof-2 {10 latch samples at scale 6: each lever within 0.5% of the deck without it} -body {
    lever_proof "latch at scale 6" amber_dlatch_1 10 6
} -result {step 1 early 1 predict 1}

test levers-proof-3 {10 flip-flop samples at scale 1: each lever within 0.5% of the deck without it} -body {
    lever_proof "flip-flop at scale 1" amber_dfrtp_1 10 1
} -result {step 1 early 1 predict 1}

test levers-draw-1 {the points drawn for the proof are the first rows of the Monte Carlo table of the main job} -body {
    set table [amber::path build mc amber_dlatch_1.tsv]
    set channel [open $table r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex [lsearch -all -inline -regexp $lines {^estimator\t}] 0] \t]
    set first [expr {[lsearch -exact $header key] + 1}]
    set last [expr {[lsearch -regexp $header {^qcrit_}] - 1}]
    set columns [lrange [lsearch -all $header *] $first $last]
    set rows [lrange [lsearch -all -inline -regexp $lines {^mc\t1\t}] 0 2]
    set drawn [amber::levers::draw $spec $cells amber_dlatch_1 3 1]
    set same 1
    foreach row $rows point $drawn {
        set fields [split $row \t]
        foreach column $columns value $point {
            if {abs([lindex $fields $column] - $value) > 1e-6} {
                set same 0
            }
        }
    }
    list [llength $rows] [llength $columns] $same
} -result {3 14 1}

cleanupTests
