# Nominal Qcrit tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]

# Write a spec variant with lines replaced and return its path
proc spec_variant {name replacements} {
    set channel [open [amber::spec::default_file] r]
    set lines [split [read $channel] \n]
    close $channel
    foreach {pattern line} $replacements {
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0} {
            error "no line matches $pattern"
        }
        lset lines $index $line
    }
    set path [file join [scratch qcrit-$name] variant.spec]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Return the line number of the first line matching a pattern
proc line_of {file pattern} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    return [expr {[lsearch -regexp $lines $pattern] + 1}]
}

# Return a measured result dict for one strike of amber_inv_1, with further records of a hold strike
proc fake_result {value low high steps {charge ""} {more {}}} {
    set records [list [list qcrit {Y a0} [list $value]] [list bracket {Y a0} [list $low $high $steps]]]
    if {$charge ne ""} {
        lappend records [list charge {Y a0} [list $charge]]
    }
    lappend records {*}$more
    return [dict create key k0 records $records done [llength $records]]
}

# Return the first value of one record of a pool result as a number
proc record_value {result name pair} {
    return [amber::pool::value [lindex [dict get [amber::pool::records $result $name] $pair] 0]]
}

set strike_a0 {cell amber_inv_1 state a0 nodes Y polarity sink observe Y expect flip line 1}

puts "qcrit: plan"

test qcrit-plan-1 {the shipped spec joins with the cell list} -body {
    set plan [amber::qcrit::plan $spec $cells]
    set expects {}
    dict for {name strikes} $plan {
        foreach strike $strikes {
            lappend expects [dict get $strike expect]
        }
    }
    list [dict keys $plan] [llength [dict get $plan amber_nand2_1]] [lsort -unique $expects]
} -result {{amber_inv_1 amber_inv_4 amber_nand2_1 amber_nor2_1 amber_buf_1 amber_dlatch_1 amber_dfrtp_1 amber_dice_1} 4 {flip hold}}

test qcrit-plan-2 {a sink strike on a node that stores 0 fails at the spec line} -body {
    set file [spec_variant sink_on_zero {{-state a1 -node Y -polarity source} {strike amber_inv_1 -state a1 -node Y -polarity sink -observe Y}}]
    set line [line_of $file {-state a1 -node Y -polarity sink}]
    list [catch {amber::qcrit::plan [amber::spec::load $file] $cells} message] \
        [string match "*variant.spec:$line: sink on Y, which stores 0 in state a1*" $message]
} -result {1 1}

test qcrit-plan-3 {a source strike on a node that stores 1 fails} -body {
    set file [spec_variant source_on_one {{amber_inv_4 -state a0} {strike amber_inv_4 -state a0 -node Y -polarity source -observe Y}}]
    list [catch {amber::qcrit::plan [amber::spec::load $file] $cells} message] \
        [string match "*source on Y, which stores 1 in state a0*" $message]
} -result {1 1}

test qcrit-plan-4 {a strike that the cell list does not hold fails} -body {
    set file [spec_variant unlisted {{amber_nand2_1 -state b01} {strike amber_nand2_1 -state b01 -node MID -polarity source -observe Y}}]
    list [catch {amber::qcrit::plan [amber::spec::load $file] $cells} message] \
        [string match "*strike on MID in state b01 is not in the cell list of amber_nand2_1*" $message]
} -result {1 1}

test qcrit-plan-5 {a cell of the spec that is missing from the cell list fails} -body {
    set list [file join [scratch qcrit-cells] cells.tcl]
    file copy -force [amber::path cells amber_inv_1.sp] [file join [file dirname $list] amber_inv_1.sp]
    set channel [open $list w]
    puts $channel "cell amber_inv_1 {
        netlist amber_inv_1.sp
        kind inverter
        inputs A
        outputs Y
        storage Y
        state a0 -inputs {A 0} -holds {Y 1}
        state a1 -inputs {A 1} -holds {Y 0}
        strike a0 Y -expect flip
        strike a1 Y -expect flip
    }"
    close $channel
    list [catch {amber::qcrit::plan $spec [amber::cells::load $list]} message] \
        [string match "*cell amber_inv_4 is not in the cell list" $message]
} -result {1 1}

test qcrit-plan-6 {-only keeps one cell and an unknown one fails} -body {
    list [dict keys [amber::qcrit::plan $spec $cells amber_inv_4]] \
        [catch {amber::qcrit::plan $spec $cells {amber_inv_4 nokit_cell}} message] $message
} -match glob -result {amber_inv_4 1 {*no strike of cell nokit_cell}}

puts "qcrit: judging a measured strike"

test qcrit-judge-1 {a finite Qcrit inside its bracket passes} -body {
    dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result 14.48e-15 14.47e-15 14.49e-15 12 14.481e-15]] errors
} -result {}

test qcrit-judge-2 {none on a strike that must flip is an error} -body {
    dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result none 60e-15 none 0]] errors
} -result {{must flip but reads none (no flip at qmax 60 fC)}}

test qcrit-judge-3 {none on a strike that must hold passes and a flip fails} -body {
    set hold [dict replace $strike_a0 expect hold levels {Y 1} loop {}]
    set crossed {{extreme {Y a0 Y} 0.2}}
    list [dict get [amber::qcrit::judge $spec amber_inv_1 $hold [fake_result none 60e-15 none 0 "" $crossed]] errors] \
        [dict get [amber::qcrit::judge $spec amber_inv_1 $hold [fake_result 14.48e-15 14.47e-15 14.49e-15 12 14.48e-15 $crossed]] errors]
} -result {{} {{must hold but flips at 14.48 fC}}}

test qcrit-judge-4 {Qcrit just above qmax/2 is an error and just below is not} -body {
    list [dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result 30.001e-15 29.995e-15 30.005e-15 12 30.001e-15]] errors] \
        [dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result 29.999e-15 29.99e-15 30.0e-15 12 29.999e-15]] errors]
} -result {{{Qcrit 30.001 fC is above qmax/2 (30 fC)}} {}}

test qcrit-judge-5 {a bracket just wider than the resolution is an error} -body {
    list [dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result 14.48e-15 14.469e-15 14.4901e-15 12 14.48e-15]] errors] \
        [dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result 14.48e-15 14.47e-15 14.4899e-15 12 14.48e-15]] errors] \
        [dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result 14.50e-15 14.47e-15 14.49e-15 12 14.50e-15]] errors]
} -result {{{bracket 14.469 .. 14.4901 fC does not hold Qcrit to the resolution}} {} {{bracket 14.47 .. 14.49 fC does not hold Qcrit to the resolution}}}

test qcrit-judge-6 {an integrated charge just over 1% away is an error, on either side} -body {
    set q 14.48e-15
    list [llength [dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result $q 14.47e-15 14.49e-15 12 [expr {$q * 1.0101}]]] errors]] \
        [llength [dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result $q 14.47e-15 14.49e-15 12 [expr {$q * 0.9899}]]] errors]] \
        [llength [dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result $q 14.47e-15 14.49e-15 12 [expr {$q * 1.0099}]]] errors]] \
        [llength [dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result $q 14.47e-15 14.49e-15 12 [expr {$q * 0.9901}]]] errors]] \
        [dict get [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result $q 14.47e-15 14.49e-15 12]] errors]
} -result {1 1 0 0 {{no charge integral was printed}}}

test qcrit-judge-7 {charge_error of a zero Qcrit is infinite, not a Tcl error} -body {
    list [amber::qcrit::charge_error 1e-15 0.0] [expr {abs([amber::qcrit::charge_error 1.1e-15 1e-15] - 0.1) < 1e-12}]
} -result {Inf 1}

puts "qcrit: report and replay values"

test qcrit-report-1 {the report prints values in fC, the bracket, steps and key} -body {
    set row [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result 14.48e-15 14.47e-15 14.49e-15 12 14.481e-15]]
    set text [amber::qcrit::report $spec [list $row]]
    list [regexp {amber_inv_1\s+Y\s+a0\s+flip\s+14.48\s+12\s+14.47 .. 14.49\s+14.481\s+k0} $text] \
        [string match "*ERROR*" $text]
} -result {1 0}

test qcrit-report-2 {an error is printed plainly under the table} -body {
    set row [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result none 60e-15 none 0]]
    lindex [split [amber::qcrit::report $spec [list $row]] \n] end
} -result {ERROR amber_inv_1 Y a0: must flip but reads none (no flip at qmax 60 fC)}

test qcrit-replay-1 {replay values are written in fC and the pulse in seconds} -body {
    set row [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result 14.48e-15 14.47e-15 14.49e-15 12 14.481e-15]]
    set text [amber::qcrit::replay_text $spec [list $row]]
    list [regexp -line {^\.param q_amber_inv_1_y_a0 = 14\.48$} $text] \
        [regexp -line {^\.param au_tau_f = 5e-11$} $text] \
        [regexp -line {^\.param au_window_amber_nand2_1 = 5e-11$} $text]
} -result {1 1 1}

puts "qcrit: ngspice runs (amber_inv_1, flattened and kit models)"

set models [amber::deck::models [amber::qcrit::models $spec]]
set inv [dict get $cells amber_inv_1]
set inv_strikes [dict get [amber::qcrit::plan $spec $cells amber_inv_1] amber_inv_1]

test qcrit-run-1 {every strike of amber_inv_1 gives a finite Qcrit and a matching integral} -body {
    set cache [scratch qcrit-run]
    set result [lindex [amber::pool::run [list [amber::deck::qcrit $spec $inv $inv_strikes $models]] \
        -jobs 2 -cache $cache/cache -runs $cache/runs] 0]
    set rows {}
    foreach strike $inv_strikes {
        set row [amber::qcrit::judge $spec amber_inv_1 $strike $result]
        puts "  [dict get $row state]: Qcrit [amber::units::format_fc [dict get $row qcrit]] fC, charge [amber::units::format_fc [dict get $row charge]] fC"
        # Compare the bracket width with qmax / 2^steps and Qcrit with the bracket midpoint
        # ngspice's echo prints 6 significant digits, so each end may be off by 5e-6 of its value.
        set width [expr {[dict get $row high] - [dict get $row low]}]
        set hand [expr {[dict get $spec cells amber_inv_1 qmax] / 2.0 ** [dict get $row steps]}]
        set middle [expr {([dict get $row high] + [dict get $row low]) / 2.0}]
        set printed [expr {1e-5 * [dict get $row high]}]
        lappend rows [list [string is double -strict [dict get $row qcrit]] [dict get $row steps] [dict get $row errors] \
            [expr {abs($width - $hand) <= $printed}] [expr {abs([dict get $row qcrit] - $middle) <= $printed}]]
    }
    set rows
} -result {{1 12 {} 1 1} {1 12 {} 1 1}}

test qcrit-run-2 {the same deck run twice gives the same result text} -body {
    set deck [amber::deck::qcrit $spec $inv [lrange $inv_strikes 0 0] $models]
    set first [scratch qcrit-twice-1]
    set second [scratch qcrit-twice-2]
    set one [lindex [amber::pool::run [list $deck] -jobs 1 -cache $first/cache -runs $first/runs] 0]
    set two [lindex [amber::pool::run [list $deck] -jobs 1 -cache $second/cache -runs $second/runs] 0]
    set texts {}
    foreach entry [list $one $two] {
        set channel [open [file join [dict get $entry dir] result]]
        lappend texts [read $channel]
        close $channel
    }
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [dict get $one cached] [dict get $two cached]
} -result {1 0 0}

test qcrit-run-3 {Qcrit through the kit's .lib tt and through the flattened tt_mm agree within the resolution} -body {
    set deck_flat [amber::deck::qcrit $spec $inv [lrange $inv_strikes 0 0] $models]
    set deck_lib [amber::deck::qcrit $spec $inv [lrange $inv_strikes 0 0] [amber::deck::models [list lib [amber::kit::lib_file] tt]]]
    set scratch [scratch qcrit-lib]
    lassign [amber::pool::run [list $deck_flat $deck_lib] -jobs 2 -cache $scratch/cache -runs $scratch/runs] flat lib
    set flat_qcrit [record_value $flat qcrit {Y a0}]
    set lib_qcrit [record_value $lib qcrit {Y a0}]
    set difference [expr {abs($flat_qcrit - $lib_qcrit)}]
    puts "  flattened [amber::units::format_fc $flat_qcrit] fC, .lib tt [amber::units::format_fc $lib_qcrit] fC"
    expr {$difference <= [dict get $spec cells amber_inv_1 resolution]}
} -result 1

test qcrit-run-4 {the strike charge I(tau_f - tau_r) matches ngspice's integral at a hand-set amplitude} -body {
    # Drive 100 uA into a grounded 0 V sense source, with the deck's own source lines
    set deck [amber::deck::qcrit $spec $inv [lrange $inv_strikes 0 0] $models]
    set text [dict get $deck deck]
    set rise [dict get $spec pulse rise]
    set fall [dict get $spec pulse fall]
    set amplitude 1e-4
    set hand [expr {$amplitude * ($fall - $rise)}]
    set lines [list "* strike charge check" {*}[regexp -all -inline -line {^\*spiceinit .*$} $text]]
    lappend lines {*}[regexp -all -inline -line {^(?:iau_s_y|vau_k_y) .*$} $text]
    lappend lines "vau_y Y 0 0.9" ".control" \
        "alter @iau_s_y\[exp\] = \[ 0 $amplitude [dict get $spec pulse delay] $rise [dict get $spec pulse delay] $fall \]" \
        "tran 0.5p 1.1n 0 0.5p" "meas tran au_qint integ i(vau_k_y) from=0 to=1.1n" \
        "echo qcrit Y a0 = \$&au_qint" "echo bracket Y a0 = 0 \$&au_qint 0" "echo amber_done 2" ".endc" ".end"
    set scratch [scratch qcrit-charge]
    set job [dict create deck [join $lines \n] label charge records {qcrit bracket} check {amber::qcrit::check {{Y a0}}}]
    set result [lindex [amber::pool::run [list $job] -jobs 1 -cache $scratch/cache -runs $scratch/runs] 0]
    set integral [record_value $result qcrit {Y a0}]
    puts "  hand I(tau_f - tau_r) [amber::units::format_fc $hand] fC, ngspice integral [amber::units::format_fc $integral] fC"
    expr {abs($integral - $hand) / $hand < 0.005}
} -result 1

test qcrit-run-5 {a state that the inputs do not hold fails the job with the deck's own error line} -body {
    # Claim that Y stores 0 with A = 0, which the inverter cannot hold
    set wrong [dict get $cells amber_inv_1]
    dict set wrong states a0 holds Y 0
    set strike [dict create cell amber_inv_1 state a0 nodes Y polarity source observe Y expect flip line 1]
    set deck [amber::deck::qcrit $spec $wrong [list $strike] $models]
    set scratch [scratch qcrit-state]
    list [catch {amber::pool::run [list $deck] -jobs 1 -cache $scratch/cache -runs $scratch/runs} message] \
        [string match "*state a0 is not held on Y before the strike*" $message] \
        [llength [glob -nocomplain -directory $scratch/cache *]]
} -result {1 1 0}

test qcrit-run-6 {a strike that does not flip at qmax prints a none qcrit and bracket that the pool counts and accepts} -body {
    # Shrink qmax so that the first transient cannot flip Y
    set small $spec
    dict set small cells amber_inv_1 qmax 2e-16
    dict set small cells amber_inv_1 resolution 1e-16
    set deck [amber::deck::qcrit $small $inv [lrange $inv_strikes 0 0] $models]
    set scratch [scratch qcrit-none]
    set result [lindex [amber::pool::run [list $deck] -jobs 1 -cache $scratch/cache -runs $scratch/runs] 0]
    set row [amber::qcrit::judge $small amber_inv_1 [lindex $inv_strikes 0] $result]
    list [dict get $result records] [dict get $result done] [dict get $row qcrit] [dict get $row errors]
} -result {{{qcrit {Y a0} none} {bracket {Y a0} {2E-16 none 0}}} 2 none {{must flip but reads none (no flip at qmax 0.2 fC)}}}

puts "qcrit: the check of pool records"

# Build pool records from lines written as ngspice echoes them
proc lines_records {lines} {
    lmap line $lines {
        regexp {^(\S+) (\S+) (\S+) = (.*)$} $line -> name strike state values
        list $name [list $strike $state] $values
    }
}

set good_lines {{qcrit Y a0 = 1.4e-14} {bracket Y a0 = 1.39e-14 1.41e-14 12} {charge Y a0 = 1.401e-14}
    {qcrit Y a1 = none} {bracket Y a1 = 6e-14 none 0}}

test qcrit-check-1 {records that answer every expected pair pass} -body {
    amber::qcrit::check {{Y a0} {Y a1}} [lines_records $good_lines]
} -result {}

test qcrit-check-2 {value counts other than one on qcrit and charge and three on bracket are refused} -body {
    lmap {index line} {
        0 {qcrit Y a0 = 1.4e-14 1.5e-14}
        1 {bracket Y a0 = 1.39e-14 1.41e-14}
        1 {bracket Y a0 = 1.39e-14 1.41e-14 12 13}
        2 {charge Y a0 = 1.401e-14 1.402e-14}
    } {
        list [catch {amber::qcrit::check {{Y a0} {Y a1}} [lines_records [lreplace $good_lines $index $index $line]]} message options] \
            [dict get $options -errorcode] $message
    }
} -result {{1 {AMBER QCRIT REJECT} {line 'qcrit Y a0 = 1.4e-14 1.5e-14' holds 2 values instead of 1}} {1 {AMBER QCRIT REJECT} {line 'bracket Y a0 = 1.39e-14 1.41e-14' holds 2 values instead of 3}} {1 {AMBER QCRIT REJECT} {line 'bracket Y a0 = 1.39e-14 1.41e-14 12 13' holds 4 values instead of 3}} {1 {AMBER QCRIT REJECT} {line 'charge Y a0 = 1.401e-14 1.402e-14' holds 2 values instead of 1}}}

test qcrit-check-3 {a record of another name is refused} -body {
    amber::qcrit::check {{Y a0} {Y a1}} [lines_records [linsert $good_lines 0 {span Y a0 = 1}]]
} -returnCodes error -result {unexpected line 'span Y a0 = 1'}

puts "qcrit: hold strikes at qmax"

# A DICE hold strike on the pair X1+X2 in q1, with its state's levels and loop as the plan gives them
set hold_pair [dict create cell amber_dice_1 state q1 nodes {X1 X2} polarity {sink source} observe Q expect hold \
    levels {X1 1 X2 0 X3 1 X4 0 Q 1} loop {X1 X2 X3 X4} line 1]
set settled {X1 1.8 X2 0 X3 1.8 X4 0}

test qcrit-hold-1 {a struck node just short of VDD/2 is an error and just past it is not, at either stored level} -body {
    list [amber::qcrit::hold_errors $spec amber_dice_1 $hold_pair {X1 0.8999 X2 0.9001} $settled] \
        [amber::qcrit::hold_errors $spec amber_dice_1 $hold_pair {X1 0.9001 X2 0.9001} $settled] \
        [amber::qcrit::hold_errors $spec amber_dice_1 $hold_pair {X1 0.8999 X2 0.8999} $settled]
} -result {{} {{at qmax 60 fC X1 reaches only 0.900 V and never crosses VDD/2 (0.900 V), so the hold strike proves nothing}} {{at qmax 60 fC X2 reaches only 0.900 V and never crosses VDD/2 (0.900 V), so the hold strike proves nothing}}}

test qcrit-hold-2 {a loop node just outside 10% of the supply at the end of the window is an error and just inside is not} -body {
    set crossed {X1 -0.87 X2 2.84}
    list [amber::qcrit::hold_errors $spec amber_dice_1 $hold_pair $crossed {X1 1.6201 X2 0.1799 X3 1.8 X4 0}] \
        [amber::qcrit::hold_errors $spec amber_dice_1 $hold_pair $crossed {X1 1.6199 X2 0 X3 1.8 X4 0}] \
        [amber::qcrit::hold_errors $spec amber_dice_1 $hold_pair $crossed {X1 1.8 X2 0 X3 1.8 X4 0.1801}]
} -result {{} {{after the strike at qmax 60 fC X1 ends the window at 1.620 V, more than 10% of the supply from its stored 1.800 V}} {{after the strike at qmax 60 fC X4 ends the window at 0.180 V, more than 10% of the supply from its stored 0.000 V}}}

test qcrit-hold-3 {a missing figure or a strike without its state's levels is an error} -body {
    list [amber::qcrit::hold_errors $spec amber_dice_1 $hold_pair {X2 2.84} {X1 1.8 X2 0 X4 0}] \
        [amber::qcrit::hold_errors $spec amber_dice_1 [dict remove $hold_pair levels] {X1 -0.87 X2 2.84} $settled]
} -result {{{no extreme level of X1 was printed for the run at qmax} {no level of X3 at the end of the window was printed for the run at qmax}} {{the hold strike carries no levels of its state to judge its run at qmax by}}}

# Return pool records of one DICE hold strike from lines as ngspice echoes them
proc hold_records {lines} {
    lmap line $lines {
        set words [regexp -all -inline {\S+} $line]
        set at [lsearch -exact $words =]
        list [lindex $words 0] [lrange $words 1 $at-1] [lrange $words $at+1 end]
    }
}

set hold_lines {{qcrit X1+X2 q1 = none} {bracket X1+X2 q1 = 6e-14 none 0} {extreme X1+X2 q1 X1 = -0.87}
    {extreme X1+X2 q1 X2 = 2.84} {final X1+X2 q1 X1 = 1.8} {final X1+X2 q1 X2 = 0} {final X1+X2 q1 X3 = 1.8}
    {final X1+X2 q1 X4 = 0}}
set hold_expect {{X1+X2 q1} {struck {X1 X2} loop {X1 X2 X3 X4}}}

test qcrit-hold-4 {a hold strike's records pass whole, and a missing, garbled or stray figure is refused} -body {
    set results [list [amber::qcrit::check_holds {{X1+X2 q1}} $hold_expect [hold_records $hold_lines]]]
    foreach {index line} {
        2 {}
        7 {}
        3 {extreme X1+X2 q1 X2 = none}
        3 {extreme X1+X2 q1 X2 = lost}
        3 {extreme X1+X2 q1 X2 = 2.84 2.85}
        3 {extreme X1+X2 q1 X3 = 2.84}
        4 {final X2+X3 q1 X1 = 1.8}
        4 {final X1+X2 q1 = 1.8}
        0 {qcrit X1+X2 q1 = garbled}
    } {
        set lines [expr {$line eq "" ? [lreplace $hold_lines $index $index] : [lreplace $hold_lines $index $index $line]}]
        lappend results [list [catch {amber::qcrit::check_holds {{X1+X2 q1}} $hold_expect [hold_records $lines]} message] $message]
    }
    join $results \n
} -result {
1 {no extreme line for X1+X2 q1 on X1}
1 {no final line for X1+X2 q1 on X4}
1 {line 'extreme X1+X2 q1 X2 = none' does not hold one level}
1 {line 'extreme X1+X2 q1 X2 = lost' does not hold one level}
1 {line 'extreme X1+X2 q1 X2 = 2.84 2.85' does not hold one level}
1 {line 'extreme X1+X2 q1 X3 = 2.84' names a node that the hold strike does not measure}
1 {unexpected line 'final X2+X3 q1 X1 = 1.8'}
1 {unexpected line 'final X1+X2 q1 = 1.8'}
1 {qcrit X1+X2 q1 reads 'garbled', which is neither a number nor none}}

test qcrit-hold-5 {the report lists the hold figures only when a strike must hold, and the replay values skip none but give qmax} -body {
    set result [dict create key k1 records [hold_records $hold_lines] done [llength $hold_lines]]
    set row [amber::qcrit::judge $spec amber_dice_1 $hold_pair $result]
    set flip [amber::qcrit::judge $spec amber_inv_1 $strike_a0 [fake_result 14.48e-15 14.47e-15 14.49e-15 12 14.481e-15]]
    set text [amber::qcrit::report $spec [list $flip $row]]
    set replay [amber::qcrit::replay_text $spec [list $flip $row]]
    list [dict get $row errors] [lindex [split $text \n] end] \
        [string match "*Hold strikes*" [amber::qcrit::report $spec [list $flip]]] \
        [regexp -line {^\.param q_amber_dice_1} $replay] [regexp -line {^\.param au_qmax_amber_dice_1 = 60$} $replay] \
        [regexp -line {^\.param au_qmax_amber_inv_1} $replay]
} -result {{} {amber_dice_1   X1+X2  q1          60  X1 -0.870, X2 2.840    X1 1.800, X2 0.000, X3 1.800, X4 0.000} 0 0 1 0}

test qcrit-run-7 {a spec that cannot be read leaves the last replay values in place} -body {
    set out [scratch qcrit-keep]
    set replay [file join $out replay.spice]
    set chan [open $replay w]
    puts $chan "* earlier replay values"
    close $chan
    set code [catch {amber::qcrit::run -spec [file join $out missing.spec] -out $out} message]
    list $code [file exists $replay]
} -result {1 1}

cleanupTests
