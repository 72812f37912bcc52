source [file join [file dirname [file normalize [info script]]] common.tcl]
configure -verbose {body pass error}

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set models [amber::qcrit::models $spec]
set fields [amber::deck::models $models]
set mc_out [file join $::amber_test_root build mc]

# Read the nominal Qcrit of some cells through the cache
proc nominal {names} {
    set measured [amber::qcrit::run -only $names -out [scratch sample-nominal] -jobs 2]
    set result {}
    foreach row [dict get $measured rows] {
        dict set result [dict get $row cell] [list [dict get $row strike] [dict get $row state]] [dict get $row qcrit]
    }
    return $result
}

# Create a sampling run over some cells
proc sample_run {names} {
    set plan [amber::qcrit::plan $::spec $::cells $names]
    return [amber::sample::create $::spec $::cells $plan [nominal $names] $::models -jobs 2 \
        -bracket [dict get $::spec samples bracket]]
}

# Draw the first points of a seed and stream
proc points {seed stream count dimension} {
    set random [amber::random::stream $seed $stream]
    set values [amber::random::normals random [expr {$count * $dimension}]]
    set result {}
    for {set first 0} {$first < [llength $values]} {incr first $dimension} {
        lappend result [lrange $values $first [expr {$first + $dimension - 1}]]
    }
    return $result
}

# Write the sample deck of amber_inv_1 at a point
proc inv_sample_deck {point} {
    set cell [dict get $::cells amber_inv_1]
    set plan [amber::qcrit::plan $::spec $::cells amber_inv_1]
    set variables [amber::sample::variables $cell [amber::kit::mismatch_params [lindex $::models 1]]]
    return [amber::deck::qcrit $::spec $cell [dict get $plan amber_inv_1] $::fields \
        -mismatch [amber::sample::mismatch $variables $point] \
        -nominal {{Y a0} 1.448e-14 {Y a1} 2.51147e-14} -bracket 0.1]
}

# Read a table that a sampling command wrote
proc read_table {path} {
    if {![file isfile $path]} {
        error "$path is missing; run bin/amber-upset mc first"
    }
    set chan [open $path r]
    set lines [split [string trimright [read $chan] \n] \n]
    close $chan
    set header [split [lindex $lines 1] \t]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set row {}
        foreach name $header value [split $line \t] {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

# Read the Monte Carlo report lines of a cell, pair and limit
proc report_line {cell strike state limit} {
    set path [file join $::mc_out report.txt]
    if {![file isfile $path]} {
        error "$path is missing; run bin/amber-upset mc first"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 3] eq [list $cell $strike $state $limit]} {
            return $words
        }
    }
    error "no report line for $cell $strike $state $limit"
}

puts "sample.test: mismatch vector"

test sample-variables-1 {z has one entry per device and mismatch parameter, in netlist order} -body {
    set params [amber::kit::mismatch_params [lindex $models 1]]
    list [amber::sample::variables [dict get $cells amber_inv_1] $params] \
        [amber::sample::variables [dict get $cells amber_nand2_1] $params]
} -result {{XMN0.mm_vth0 XMP0.mm_vth0} {XMNA.mm_vth0 XMNB.mm_vth0 XMPA.mm_vth0 XMPB.mm_vth0}}

test sample-variables-2 {a device model without a mismatch parameter fails} -body {
    list [catch {amber::sample::variables [dict get $cells amber_inv_1] {sky130_fd_pr__nfet_01v8 mm_vth0}} message] $message \
        [catch {amber::sample::variables [dict get $cells amber_inv_1] {sky130_fd_pr__nfet_01v8 mm_vth0 sky130_fd_pr__pfet_01v8 {}}}]
} -result {1 {device XMP0 of amber_inv_1: the flattened models give sky130_fd_pr__pfet_01v8 no mismatch parameter} 1}

test sample-mismatch-1 {a point becomes the values of each instance} -body {
    amber::sample::mismatch {XMN0.mm_vth0 XMP0.mm_vth0} {-1.5 0.25}
} -result {XMN0 {mm_vth0 -1.5} XMP0 {mm_vth0 0.25}}

test sample-mismatch-2 {a point of the wrong length, a value that is not finite or a garbled name fails} -body {
    list [catch {amber::sample::mismatch {XMN0.mm_vth0 XMP0.mm_vth0} {1.0}} first] $first \
        [catch {amber::sample::mismatch {XMN0.mm_vth0} {Inf}} second] $second \
        [catch {amber::sample::mismatch {XMN0} {1.0}} third] $third
} -result {1 {a point of 1 values does not match 2 mismatch variables} 1 {mismatch value 'Inf' of XMN0.mm_vth0 is not a finite number} 1 {mismatch variable 'XMN0' is not INSTANCE.PARAMETER}}

test sample-seed-1 {the first values of seed 1, stream 1 stay as pinned} -body {
    lmap value [lindex [points 1 $amber::mc::stream 1 2] 0] {format %.6f $value}
} -result {-0.148030 0.945897}

test sample-seed-2 {two seeds give different z} -body {
    expr {[points 1 $amber::mc::stream 3 2] ne [points 2 $amber::mc::stream 3 2]}
} -result 1

test sample-seed-3 {the same seed gives the same deck keys as the Monte Carlo run's table} -body {
    # Start from the nominal Qcrit and the gradient table that the main job's Monte Carlo used
    set measured [amber::qcrit::run -only amber_inv_1 -out [scratch sample-seed-nominal] -jobs 2]
    set nominal {}
    foreach row [dict get $measured rows] {
        dict set nominal [list [dict get $row strike] [dict get $row state]] [dict get $row qcrit]
    }
    set cell [dict get $cells amber_inv_1]
    set plan [amber::qcrit::plan $spec $cells amber_inv_1]
    set id [amber::sample::create $spec $cells $plan [dict create amber_inv_1 $nominal] $models \
        -bracket [dict get $spec samples bracket] -label test]
    set variables [amber::sample::cell_variables $id amber_inv_1]
    amber::sample::use_model $id amber_inv_1 [amber::gradient::read [amber::path build gradient amber_inv_1.tsv] \
        [amber::sample::pairs $id amber_inv_1] $variables 1.0] [dict get $spec samples predict]
    set rows [lrange [read_table [file join $mc_out amber_inv_1.tsv]] 0 2]
    set keys {}
    foreach point [points 1 $amber::mc::stream 3 2] {
        set job [amber::deck::qcrit $spec $cell [dict get $plan amber_inv_1] $fields \
            -mismatch [amber::sample::mismatch $variables $point] -nominal $nominal \
            -bracket [dict get $spec samples bracket] -centres [amber::sample::centres $id amber_inv_1 $point]]
        lappend keys [amber::pool::key [dict get $job deck]]
    }
    amber::sample::destroy $id
    list [expr {$keys eq [lmap row $rows {dict get $row key}]}] \
        [expr {[lsort -unique $keys] eq [lsort $keys]}]
} -result {1 1}

test sample-picked-1 {each sampling stage picks the named cells, else the spec's list, else its default, and an unknown stage fails} -body {
    set bare [dict replace $spec samples [dict replace [dict get $spec samples] mc_cells {} sss_cells {}]]
    set listed [dict replace $spec samples [dict replace [dict get $spec samples] wcp_cells amber_dlatch_1]]
    list [amber::sample::picked $spec mc {}] [amber::sample::picked $spec mc amber_nor2_1] \
        [amber::sample::picked $bare mc {}] [amber::sample::picked $spec sss {}] [amber::sample::picked $bare sss {}] \
        [amber::sample::picked $spec wcp {}] [amber::sample::picked $listed wcp {}] \
        [amber::sample::picked $listed wcp {amber_inv_4 amber_nand2_1}] \
        [catch {amber::sample::picked $spec nokit {}} message] $message
} -result {{amber_inv_1 amber_nand2_1 amber_dlatch_1 amber_dice_1} amber_nor2_1 {amber_buf_1 amber_dfrtp_1 amber_dice_1 amber_dlatch_1 amber_inv_1 amber_inv_4 amber_nand2_1 amber_nor2_1} {amber_inv_1 amber_nand2_1 amber_dlatch_1} {amber_dlatch_1 amber_inv_1 amber_nand2_1} {} amber_dlatch_1 {amber_inv_4 amber_nand2_1} 1 {unknown sampling stage "nokit", expected mc, sss or wcp}}

test sample-picked-2 {wcp judges the cell's own Qspec on its picked cells, and every proof point, or those of the named cells} -body {
    set listed [dict replace $spec samples [dict replace [dict get $spec samples] wcp_cells amber_dlatch_1]]
    set rows {}
    foreach {use names name kind} {
        spec {} amber_inv_1 spec  spec {} amber_inv_1 proof  listed {} amber_dlatch_1 spec  listed {} amber_inv_1 spec
        spec amber_nand2_1 amber_inv_1 proof  spec amber_nand2_1 amber_nand2_1 proof  spec amber_nand2_1 amber_nand2_1 spec
        spec {} amber_inv_1 nokit} {
        lappend rows [amber::sample::covers [set $use] wcp $names $name $kind]
    }
    lappend rows [amber::sample::covers $spec mc {} amber_inv_1 spec] [amber::sample::covers $spec mc {} amber_nor2_1 proof]
} -result {0 1 1 0 0 1 1 0 1 0}

test sample-sampled-1 {the sampling stages leave out hold strikes, and mc takes the listed state of the DICE latch unless cells are named} -body {
    set plan [amber::qcrit::plan $spec $cells amber_dice_1]
    set rows {}
    foreach {command names} {mc {} mc amber_dice_1 sss {} wcp amber_dice_1} {
        set kept [dict get [amber::sample::Sampled $spec $command $plan $names] amber_dice_1]
        lappend rows [lmap strike $kept {string cat [join [dict get $strike nodes] +] " " [dict get $strike state]}]
    }
    set held [dict create amber_dice_1 [lsearch -all -inline -index 1 -exact [lmap strike [dict get $plan amber_dice_1] {
        list $strike [dict get $strike expect]}] hold]]
    list {*}$rows [dict size [amber::sample::Sampled $spec mc [dict create amber_dice_1 [lmap pair [dict get $held amber_dice_1] {lindex $pair 0}]] {}]] \
        [amber::sample::covers $spec mc {} amber_dice_1 spec q0] [amber::sample::covers $spec mc {} amber_dice_1 spec q1] \
        [amber::sample::covers $spec mc amber_dice_1 amber_dice_1 spec q0] [amber::sample::covers $spec sss {} amber_dice_1 spec q0]
} -result {{{X2+X3 q1} {X4+X1 q1} {X1+X3 q1} {X2+X4 q1}} {{X1+X2 q0} {X3+X4 q0} {X1+X3 q0} {X2+X4 q0} {X2+X3 q1} {X4+X1 q1} {X1+X3 q1} {X2+X4 q1}} {{X1+X2 q0} {X3+X4 q0} {X1+X3 q0} {X2+X4 q0} {X2+X3 q1} {X4+X1 q1} {X1+X3 q1} {X2+X4 q1}} {{X1+X2 q0} {X3+X4 q0} {X1+X3 q0} {X2+X4 q0} {X2+X3 q1} {X4+X1 q1} {X1+X3 q1} {X2+X4 q1}} 0 0 1 1 0}

puts "sample.test: sample decks"

test sample-bracket-1 {the widening counts reach qmax and zero exactly at their limits} -body {
    list [amber::deck::sample_bracket 16.0 0.25 48.0] [lrange [amber::deck::sample_bracket 16.0 0.25 48.001] 3 4] \
        [lrange [amber::deck::sample_bracket 16.0 0.25 47.999] 3 4] [lrange [amber::deck::sample_bracket 15.999 0.25 48.0] 3 4]
} -result {{12.0 20.0 4.0 4 3} {5 3} {4 3} {5 3}}

test sample-bracket-2 {the top of the first bracket stops at qmax} -body {
    amber::deck::sample_bracket 30.0 0.5 40.0
} -result {15.0 40.0 15.0 1 2}

test sample-deck-1 {a sample deck refuses a bracket fraction out of range and a missing or wrong nominal value} -body {
    set cell [dict get $cells amber_inv_1]
    set strikes [dict get [amber::qcrit::plan $spec $cells amber_inv_1] amber_inv_1]
    set good {{Y a0} 1.448e-14 {Y a1} 2.51147e-14}
    set results {}
    foreach {nominal fraction} [list $good 0 $good 1 $good 10% {{Y a0} 1.448e-14} 0.1 \
            {{Y a0} 1.448e-14 {Y a1} 3.1e-14} 0.1 {{Y a0} 1.448e-14 {Y a1} -1e-15} 0.1] {
        catch {amber::deck::qcrit $spec $cell $strikes $fields -nominal $nominal -bracket $fraction} message
        lappend results $message
    }
    join $results \n
} -result {the starting bracket of a sample deck must be a fraction between 0 and 1, not '0'
the starting bracket of a sample deck must be a fraction between 0 and 1, not '1'
the starting bracket of a sample deck must be a fraction between 0 and 1, not '10%'
no nominal Qcrit of amber_inv_1 Y a1 to start the sample bracket from
nominal Qcrit '3.1e-14' of amber_inv_1 Y a1 is not a charge in (0, qmax/2]
nominal Qcrit '-1e-15' of amber_inv_1 Y a1 is not a charge in (0, qmax/2]}

test sample-deck-3 {a search resolution sets the stop and the halving count of a sample deck, and a garbled one fails} -body {
    set cell [dict get $cells amber_inv_1]
    set strikes [dict get [amber::qcrit::plan $spec $cells amber_inv_1] amber_inv_1]
    set good {{Y a0} 1.448e-14 {Y a1} 2.51147e-14}
    set own [amber::deck::qcrit $spec $cell $strikes $fields -nominal $good -bracket 0.1]
    set fine [amber::deck::qcrit $spec $cell $strikes $fields -nominal $good -bracket 0.1 -resolution 5e-19]
    set stops {}
    foreach job [list $own $fine] {
        lappend stops [dict get $job steps] [lsort -unique [regexp -all -inline -line {if au_hi - au_lo le \S+} [dict get $job deck]]]
    }

    # Count by hand: ceil(log2(60 fC / 0.02 fC)) = 12 and ceil(log2(60 fC / 0.0005 fC)) = 17
    lappend stops [catch {amber::deck::qcrit $spec $cell $strikes $fields -nominal $good -bracket 0.1 -resolution fine} message] $message \
        [catch {amber::deck::qcrit $spec $cell $strikes $fields -nominal $good -bracket 0.1 -resolution 0} message] $message
} -result {12 {{if au_hi - au_lo le 2e-17}} 17 {{if au_hi - au_lo le 5e-19}} 1 {the resolution of a sample deck must be a charge above 0, not 'fine'} 1 {the resolution of a sample deck must be a charge above 0, not '0'}}

test sample-deck-2 {every instance line of a sample deck carries its value} -body {
    set deck [dict get [inv_sample_deck {-1.25 0.5}] deck]
    list [regexp -all -line {^XMN0 .* mm_vth0=-1.25$} $deck] [regexp -all -line {^XMP0 .* mm_vth0=0.5$} $deck]
} -result {1 1}

test sample-zero-1 {with z = 0 the sample decks give the nominal Qcrit within the resolution} -body {
    set names {amber_inv_1 amber_nand2_1}
    set id [sample_run $names]
    set nominal [nominal $names]
    set results {}
    foreach name $names {
        set resolution [dict get $spec cells $name resolution]
        set zero [lrepeat [llength [amber::sample::cell_variables $id $name]] 0.0]
        set measured [lindex [amber::sample::measure $id $name [list $zero]] 0]
        dict for {pair value} [dict get $nominal $name] {
            set difference [expr {abs([dict get $measured $pair] - $value)}]
            puts "  $name [join $pair] nominal [amber::units::format_fc $value] fC, z = 0 [amber::units::format_fc [dict get $measured $pair]] fC"
            lappend results [expr {$difference <= $resolution}]
        }
    }
    amber::sample::destroy $id
    set results
} -result {1 1 1 1 1 1}

test sample-second-1 {the least Qcrit of amber_inv_1 Y a1 in the Monte Carlo table agrees with a full bisection at the same z} -body {
    set rows [read_table [file join $mc_out amber_inv_1.tsv]]
    set least [lindex [lsort -real -index 1 [lmap row $rows {list $row [dict get $row qcrit_Y_a1_fC]}]] 0 0]
    set point [list [dict get $least XMN0.mm_vth0] [dict get $least XMP0.mm_vth0]]
    set cell [dict get $cells amber_inv_1]
    set variables {XMN0.mm_vth0 XMP0.mm_vth0}
    set strikes [dict get [amber::qcrit::plan $spec $cells amber_inv_1] amber_inv_1]
    set job [amber::deck::qcrit $spec $cell $strikes $fields -mismatch [amber::sample::mismatch $variables $point]]
    set result [lindex [amber::pool::run [list $job] -jobs 1] 0]
    set full [amber::pool::value [lindex [dict get [amber::pool::records $result qcrit] {Y a1}] 0]]
    puts "  sample [dict get $least index]: table [dict get $least qcrit_Y_a1_fC] fC, full bisection [amber::units::format_fc $full] fC"
    expr {abs($full * 1e15 - [dict get $least qcrit_Y_a1_fC]) <= [dict get $spec cells amber_inv_1 resolution] * 1e15}
} -result 1

test sample-sense-1 {amber_inv_1 Y a0 follows the pfet and Y a1 the nfet, and amber_nand2_1 Y b11 follows both nfets} -body {
    set names {amber_inv_1 amber_nand2_1}
    set id [sample_run $names]
    set results {}
    foreach name $names {
        set variables [amber::sample::cell_variables $id $name]
        set points [list [lrepeat [llength $variables] 0.0]]
        foreach variable $variables {
            set point [lrepeat [llength $variables] 0.0]
            lset point [lsearch -exact $variables $variable] 1.0
            lappend points $point
        }
        set measured [amber::sample::measure $id $name $points]
        set base [lindex $measured 0]
        foreach variable $variables values [lrange $measured 1 end] {
            dict for {pair value} $values {
                dict set shift $name $pair $variable [expr {([dict get $values $pair] - [dict get $base $pair]) * 1e15}]
            }
        }
    }
    amber::sample::destroy $id
    dict for {name pairs} $shift {
        dict for {pair moves} $pairs {
            puts "  $name [join $pair] at +1: [join [lmap {variable move} $moves {format "%s %+.3f fC" $variable $move}] {, }]"
        }
    }

    # Compare each deciding device with the others, beyond the 0.02 fC resolution
    set inv [dict get $shift amber_inv_1]
    set nand [dict get $shift amber_nand2_1 {Y b11}]
    list [expr {abs([dict get $inv {Y a0} XMP0.mm_vth0]) > 5 * max(0.02, abs([dict get $inv {Y a0} XMN0.mm_vth0]))}] \
        [expr {abs([dict get $inv {Y a1} XMN0.mm_vth0]) > 5 * max(0.02, abs([dict get $inv {Y a1} XMP0.mm_vth0]))}] \
        [expr {[dict get $nand XMNA.mm_vth0] < -0.1 && [dict get $nand XMNB.mm_vth0] < -0.02}]
} -result {1 1 1}

puts "sample.test: bracket widening at scale 6"

# Points of the latch within 4 sigma at scale 6 (|z_i| <= 24), found by a probe of its sample deck
# along XMN4.mm_vth0 alone (M q1 lost from -21.8 on) and on a grid of XMN3 and XMN4
set scale_low {0 0 0 0 0 0 0 0 -21.5 0 0 0 0 0}
set scale_high {0 0 0 0 0 0 -16 0 22 0 0 0 0 0}

# Write the latch's sample deck and its full bisection deck at a point
proc latch_decks {point} {
    set cell [dict get $::cells amber_dlatch_1]
    set strikes [dict get [amber::qcrit::plan $::spec $::cells amber_dlatch_1] amber_dlatch_1]
    set variables [amber::sample::variables $cell [amber::kit::mismatch_params [lindex $::models 1]]]
    set mismatch [amber::sample::mismatch $variables $point]
    set nominal [dict get [nominal amber_dlatch_1] amber_dlatch_1]
    set sample [amber::deck::qcrit $::spec $cell $strikes $::fields -mismatch $mismatch \
        -nominal $nominal -bracket [dict get $::spec samples bracket]]
    set full [amber::deck::qcrit $::spec $cell $strikes $::fields -mismatch $mismatch]
    return [list $nominal $sample $full]
}

test sample-scale-1 {at a scale-6 point of the latch, M q1 lies below 0.2 of its nominal Qcrit, its bracket bottom reaches 0, and a full bisection agrees} -body {
    lassign [latch_decks $scale_low] nominal sample full
    set dir [scratch sample-scale-low]
    lassign [amber::pool::run [list $sample $full] -jobs 2 -cache [file join $dir cache] -runs [file join $dir run]] \
        sampled bisected
    set pair {M q1}
    set value [dict get [amber::sample::values $sampled] $pair]
    lassign [dict get [amber::pool::records $sampled bracket] $pair] low high steps
    set widen [lindex [dict get [amber::pool::records $sampled widen] $pair] 0]
    set second [amber::pool::value [lindex [dict get [amber::pool::records $bisected qcrit] $pair] 0]]
    puts "  M q1 at the low point: [amber::units::format_fc $value] fC against a nominal\
        [amber::units::format_fc [dict get $nominal $pair]] fC, bracket $low $high $steps, widen $widen,\
        full bisection [amber::units::format_fc $second] fC"

    # Count the lowerings that take the bottom to 0 and the last bottom above it
    set qmax [dict get $spec cells amber_dlatch_1 qmax]
    lassign [amber::deck::sample_bracket [dict get $nominal $pair] [dict get $spec samples bracket] $qmax] \
        bottom top half rises falls
    set last [expr {[dict get $nominal $pair] - $half * 2 ** ($falls - 2)}]

    # Check that the halved bracket is one step of [0, last] halved as often, so that its bisection began at 0
    set step [expr {$last / 2 ** $steps}]
    set resolution [dict get $spec cells amber_dlatch_1 resolution]
    list [expr {$value > 0 && $value < 0.2 * [dict get $nominal $pair]}] [expr {$widen == $falls - 1}] \
        [expr {abs($low / $step - round($low / $step)) <= 1e-3 && abs(($high - $low) / $step - 1) <= 1e-3}] \
        [expr {abs($value - $second) <= $resolution}]
} -result {1 1 1 1}

test sample-scale-2 {at a scale-6 point of the latch, MB q1 does not flip by qmax, so it reads none with its bracket top at qmax, and no strike is lost} -body {
    lassign [latch_decks $scale_high] nominal sample
    set dir [scratch sample-scale-high]
    set sampled [lindex [amber::pool::run [list $sample] -jobs 1 -cache [file join $dir cache] -runs [file join $dir run]] 0]
    set values [amber::sample::values $sampled]
    set pair {MB q1}
    lassign [dict get [amber::pool::records $sampled bracket] $pair] top reading steps
    set widen [lindex [dict get [amber::pool::records $sampled widen] $pair] 0]
    puts "  at the high point: [join [lmap {name value} $values {
        string cat [join $name] " " [expr {[string is double -strict $value] ? "[amber::units::format_fc $value] fC" : $value}]
    }] {, }], MB q1 bracket $top $reading $steps, widen $widen"
    set qmax [dict get $spec cells amber_dlatch_1 qmax]
    lassign [amber::deck::sample_bracket [dict get $nominal $pair] [dict get $spec samples bracket] $qmax] \
        bottom first half rises falls
    list [dict get $values $pair] $reading [expr {$top == $qmax}] [expr {$widen == $rises - 1}] \
        [lsearch -exact [dict values $values] lost]
} -result {none none 1 1 -1}

puts "sample.test: sample records"

set good_records {
    {qcrit {Y a0} 1.4e-14} {bracket {Y a0} {1.39e-14 1.41e-14 7}} {widen {Y a0} 0}
    {qcrit {Y a1} none} {bracket {Y a1} {6e-14 none 0}} {widen {Y a1} 3}
}

# Check records and return the reason of a refusal
proc refusal {records} {
    if {[catch {amber::sample::check {{Y a0} {Y a1}} $records} message]} {
        return $message
    }
    return accepted
}

test sample-check-1 {good records with a none pass} -body {
    refusal $good_records
} -result accepted

test sample-check-2 {a missing widen line, a repeated one, a garbled count, a count past 999 and a foreign pair are refused} -body {
    list [refusal [lrange $good_records 0 4]] \
        [refusal [linsert $good_records end {widen {Y a1} 3}]] \
        [refusal [lreplace $good_records 2 2 {widen {Y a0} 1.5}]] \
        [refusal [lreplace $good_records 2 2 {widen {Y a0} {1 2}}]] \
        [refusal [lreplace $good_records 2 2 {widen {Y a0} 1000}]] \
        [refusal [lreplace $good_records 2 2 {widen {Y a0} 999}]] \
        [refusal [linsert $good_records end {widen {Y b0} 1}]] \
        [refusal [lreplace $good_records 0 0]]
} -result {{no widen line for Y a1} {widen Y a1 appears twice} {widening count in line 'widen Y a0 = 1.5' is not one whole number} {widening count in line 'widen Y a0 = 1 2' is not one whole number} {widening count in line 'widen Y a0 = 1000' is not one whole number} accepted {unexpected pair Y b0 in line 'widen Y b0 = 1'} {no qcrit line for Y a0}}

# Run a changed sample deck in a scratch pool and return its failure
proc sample_failure {name from to} {
    set dir [scratch sample-$name]
    set job [inv_sample_deck {0.0 0.0}]
    set deck [dict get $job deck]
    if {[string first $from $deck] < 0} {
        error "'$from' is not in the deck"
    }
    dict set job deck [string map [list $from $to] $deck]
    dict set job label "amber_inv_1 sample $name"
    if {![catch {amber::pool::run [list $job] -jobs 1 -cache [file join $dir cache] -runs [file join $dir run]} message]} {
        return "no failure"
    }
    set key [amber::pool::key [dict get $job deck]]
    return [list [string match "*amber_inv_1 sample $name*" $message] \
        [string match "*[file join $dir run $key]*" $message] $message]
}

test sample-pool-1 {a sample deck without one strike's qcrit line fails its job and names the deck} -body {
    set failure [sample_failure missing "  echo qcrit Y a1 = \$&au_q\n" "  let au_done = au_done - 1\n"]
    puts "  [lindex $failure 2]"
    lrange $failure 0 1
} -result {1 1}

test sample-pool-2 {a sample deck with a garbled number fails its job and names the deck} -body {
    set failure [sample_failure garbled "echo widen Y a0 = \$&au_grow" "echo widen Y a0 = 1x"]
    puts "  [lindex $failure 2]"
    lrange $failure 0 1
} -result {1 1}

test sample-pool-3 {a sample deck whose count disagrees fails its job and names the deck} -body {
    set failure [sample_failure count "echo widen Y a0 = \$&au_grow\nlet au_done = au_done + 3" \
        "echo widen Y a0 = \$&au_grow\nlet au_done = au_done + 4"]
    puts "  [lindex $failure 2]"
    lrange $failure 0 1
} -result {1 1}

puts "sample.test: limit state"

test sample-none-1 {a strike reading none is no failure, and the table prints none} -body {
    set id [sample_run amber_inv_1]
    upvar #0 amber::sample::run$id run
    set point {9.0 9.0}
    set run(point,amber_inv_1,$point) nokey
    set run(result,nokey) {{Y a0} none {Y a1} 2.0e-14}
    amber::sample::context $id mc 1 1 1
    set values [amber::limit::evaluate [amber::sample::state $id amber_inv_1 {Y a0} 5e-15] [list $point]]
    set other [amber::limit::evaluate [amber::sample::state $id amber_inv_1 {Y a1} 2.1e-14] [list $point]]
    set table [amber::sample::table $id amber_inv_1 test]
    amber::sample::destroy $id
    list [expr {[lindex $values 0] > 0}] [expr {[lindex $other 0] < 0}] \
        [lrange [split [lindex [split [string trim $table] \n] end] \t] end-2 end]
} -result {1 1 {none 20 0}}

test sample-none-2 {a sample deck whose strike does not flip by qmax prints none, and the job passes} -body {
    set cell [dict get $cells amber_inv_1]
    set plan [amber::qcrit::plan $spec $cells amber_inv_1]
    set job [amber::deck::qcrit $spec $cell [dict get $plan amber_inv_1] $fields -mismatch {} \
        -nominal {{Y a0} 1.448e-14 {Y a1} 2e-15} -bracket 0.1]

    # Lower qmax of the a1 block to 5 fC, under its Qcrit of about 25 fC
    set deck [dict get $job deck]
    set cut [string first "* strike Y state a1" $deck]
    set tail [string range $deck $cut end]
    if {$cut < 0 || [string first "6e-14" $tail] < 0} {
        error "the a1 block or its qmax is not in the deck"
    }
    dict set job deck "[string range $deck 0 [expr {$cut - 1}]][string map {6e-14 5e-15} $tail]"
    set dir [scratch sample-none]
    set result [lindex [amber::pool::run [list $job] -jobs 1 -cache [file join $dir cache] -runs [file join $dir run]] 0]
    list [dict get [amber::sample::values $result] {Y a1}] [dict get [amber::pool::records $result bracket] {Y a1}] \
        [expr {abs([dict get [amber::sample::values $result] {Y a0}] - 1.448e-14) <= 2e-17}]
} -result {none {5E-15 none 0} 1}

test sample-rows-1 {a sample index that gives another deck under the same estimator, scale and seed fails} -body {
    set id [sample_run amber_inv_1]
    upvar #0 amber::sample::run$id run
    foreach {point key} {{0.5 0.5} firstkey {0.25 0.25} secondkey} {
        set run(point,amber_inv_1,$point) $key
        set run(result,$key) {{Y a0} 1.4e-14 {Y a1} 2.5e-14}
    }
    amber::sample::context $id mc 1 1 1
    amber::sample::measure $id amber_inv_1 {{0.5 0.5}}
    amber::sample::context $id mc 1 1 1
    set again [catch {amber::sample::measure $id amber_inv_1 {{0.5 0.5}}}]
    amber::sample::context $id mc 1 1 1
    set other [catch {amber::sample::measure $id amber_inv_1 {{0.25 0.25}}} message]
    amber::sample::context $id sss 2 1 102
    set scaled [catch {amber::sample::measure $id amber_inv_1 {{0.25 0.25}}}]
    amber::sample::destroy $id
    list $again $other $message $scaled
} -result {0 1 {sample 0 of amber_inv_1 under mc 1 1 1 gave another deck than before} 0}

test sample-limits-1 {a proof strike is sampled against its proof Qspec as well as the cell's} -body {
    list [amber::sample::limits $spec amber_inv_1 {Y a0}] [amber::sample::limits $spec amber_nand2_1 {Y b01}] \
        [amber::sample::limits $spec amber_inv_4 {Y a0}]
} -result {{{spec 5e-15} {proof 1.39e-14}} {{spec 5e-15}} {{spec 2e-14}}}

test sample-moments-1 {mean and sample standard deviation, in either order, and too few values fail} -body {
    list [amber::stats::moments {1.0 2.0 4.0 8.0}] [amber::stats::moments {8.0 4.0 2.0 1.0}] \
        [catch {amber::stats::moments {1.0}} message] $message
} -result {{3.75 3.095695936834452} {3.75 3.095695936834452} 1 {the moments need at least two values, not 1}}

puts "sample.test: the Monte Carlo run"

test sample-mc-1 {the failure count at each proof point agrees with a count made from the per-sample table} -body {
    set results {}
    foreach proof [dict get $spec proofs] {
        set cell [dict get $proof cell]
        set state [dict get $proof state]
        set strike [join [dict get $proof nodes] +]
        set words [report_line $cell $strike $state proof]
        lassign [split [lindex $words 5] /] failures count
        set recount 0
        set total 0
        foreach row [read_table [file join $mc_out $cell.tsv]] {
            if {[dict get $row estimator] ne "mc"} {
                continue
            }
            set value [dict get $row qcrit_${strike}_${state}_fC]
            if {$value eq "failed"} {
                continue
            }
            incr total
            if {$value eq "lost" || ($value ne "none" && $value * 1e-15 < [dict get $proof qspec])} {
                incr recount
            }
        }
        puts "  $cell $strike $state at [amber::units::format_fc [dict get $proof qspec]] fC: report $failures/$count, table $recount/$total"
        lappend results [expr {$failures == $recount && $count == $total}]
    }
    set results
} -result {1 1 1 1}

test sample-mc-2 {the Clopper-Pearson interval of each proof point agrees with scipy} -body {
    set arguments {}
    foreach proof [dict get $spec proofs] {
        set words [report_line [dict get $proof cell] [join [dict get $proof nodes] +] [dict get $proof state] proof]
        lassign [split [lindex $words 5] /] failures count
        lappend arguments $failures $count [lindex $words 8] [lindex $words 10]
    }
    python_check {
import sys
from scipy.stats import beta
words = sys.argv[1:]
for index in range(0, len(words), 4):
    k, n, lower, upper = int(words[index]), int(words[index + 1]), float(words[index + 2]), float(words[index + 3])
    low = 0.0 if k == 0 else beta.ppf(0.025, k, n - k + 1)
    high = 1.0 if k == n else beta.ppf(0.975, k + 1, n - k)
    good = abs(lower - low) <= 1e-3 * low and abs(upper - high) <= 1e-3 * high
    print(k, n, "agrees" if good else "differs: %g %g against %g %g" % (lower, upper, low, high))
} {*}$arguments
} -match regexp -result {^\d+ 200 agrees\n\d+ 200 agrees\n\d+ 200 agrees\n\d+ 200 agrees$}

test sample-mc-4 {the latch's failure and lost counts at every strike are recounted from its table, and its interval agrees with scipy} -body {
    set arguments {}
    set results {}
    set qspec [amber::spec::qspec $spec amber_dlatch_1]
    foreach strike [dict get [amber::qcrit::plan $spec $cells amber_dlatch_1] amber_dlatch_1] {
        set node [join [dict get $strike nodes] +]
        set state [dict get $strike state]
        set words [report_line amber_dlatch_1 $node $state spec]
        lassign [split [lindex $words 5] /] failures count
        set recount 0
        set lost 0
        set total 0
        foreach row [read_table [file join $mc_out amber_dlatch_1.tsv]] {
            if {[dict get $row estimator] ne "mc"} {
                continue
            }
            set value [dict get $row qcrit_${node}_${state}_fC]
            if {$value eq "failed"} {
                continue
            }
            incr total
            if {$value eq "lost"} {
                incr lost
            }
            if {$value eq "lost" || ($value ne "none" && $value * 1e-15 < $qspec)} {
                incr recount
            }
        }
        puts "  amber_dlatch_1 $node $state at [amber::units::format_fc $qspec] fC: report $failures/$count,\
            [lindex $words 6] lost, table $recount/$total, $lost lost"
        lappend results [expr {$failures == $recount && $count == $total && $total == [dict get $spec samples mc]
            && [lindex $words 6] == $lost}]
        lappend arguments $failures $count [lindex $words 8] [lindex $words 10]
    }
    lappend results [python_check {
import sys
from scipy.stats import beta
words = sys.argv[1:]
for index in range(0, len(words), 4):
    k, n, lower, upper = int(words[index]), int(words[index + 1]), float(words[index + 2]), float(words[index + 3])
    low = 0.0 if k == 0 else beta.ppf(0.025, k, n - k + 1)
    high = 1.0 if k == n else beta.ppf(0.975, k + 1, n - k)
    good = abs(lower - low) <= 1e-3 * low and abs(upper - high) <= 1e-3 * high
    print("agrees" if good else "differs: %g %g against %g %g" % (lower, upper, low, high))
} {*}$arguments]
} -result {1 1 1 1 {agrees
agrees
agrees
agrees}}

test sample-mc-3 {the sampler bench's mean and sigma agree with numpy over the table} -body {
    set path [file join $mc_out sampler.spice]
    if {![file isfile $path]} {
        error "$path is missing; run bin/amber-upset mc first"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set values {}
    foreach {whole name value} [regexp -all -inline -line {^\.param (\S+) = (\S+)$} $text] {
        lappend values $value
    }
    set column0 [lmap row [read_table [file join $mc_out amber_inv_1.tsv]] {dict get $row qcrit_Y_a0_fC}]
    set column1 [lmap row [read_table [file join $mc_out amber_inv_1.tsv]] {dict get $row qcrit_Y_a1_fC}]
    python_check {
import sys
import numpy as np
written = [float(word) for word in sys.argv[1].split()]
for index, column in enumerate(sys.argv[2:4]):
    values = np.array([float(word) for word in column.split()])
    mean, sigma = values.mean(), values.std(ddof=1)
    good = abs(written[2 * index] - mean) <= 1e-5 * mean and abs(written[2 * index + 1] - sigma) <= 1e-5 * sigma
    print("agrees" if good else "differs: %r against %g %g" % (written[2 * index:2 * index + 2], mean, sigma))
} $values $column0 $column1
} -result "agrees\nagrees"

test sample-sss-1 {the SSS report gives every proof strike a fit or a reason, with the Monte Carlo interval beside it} -body {
    set path [file join $::amber_test_root build sss report.txt]
    if {![file isfile $path]} {
        error "$path is missing; run bin/amber-upset sss first"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set results {}
    foreach proof [dict get $spec proofs] {
        set title "Scaled-sigma sampling on [dict get $proof cell] [join [dict get $proof nodes] +] [dict get $proof state]\
            at proof Qspec [amber::units::format_fc [dict get $proof qspec]] fC"
        set start [string first $title $text]
        if {$start < 0} {
            lappend results "no block for $title"
            continue
        }
        set block [lindex [split [string range $text $start end] \n] 0]
        foreach line [lrange [split [string range $text $start end] \n] 1 end] {
            if {$line eq ""} {
                break
            }
            append block \n $line
        }
        set estimate [regexp -line {^  p = exp\(a \+ c\) +([0-9.e+-]+ \(|not estimated: \S)} $block]
        set interval [regexp -line {^  95% interval +[0-9.e+-]+ \.\. [0-9.e+-]+ \(bootstrap} $block]
        set estimated [regexp -line {^  p = exp\(a \+ c\) +[0-9]} $block]
        set beside [regexp -line {^  Monte Carlo 95% +[0-9.e+-]+ \.\. [0-9.e+-]+ \(\d+ of 200 failing} $block]
        puts "  [dict get $proof cell] [dict get $proof state]: [lindex [regexp -inline -line {^  p = exp.*$} $block] 0]"
        lappend results [expr {$estimate && $beside && $interval == $estimated}]
    }
    set results
} -result {1 1 1 1}

cleanupTests
