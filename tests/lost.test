# Lost samples and failed decks
source [file join [file dirname [file normalize [info script]]] common.tcl]
configure -verbose {body pass error}

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set models [amber::qcrit::models $spec]
set fields [amber::deck::models $models]
set scales [dict get $spec samples sss_scales]

# The latch's feedback nfet XMN4 drives F, and through the feedback gate M, in state q1 (M = 1).
# A short probe of XMN4.mm_vth0 alone gave M q1 = 2.29 fC at -20, a flip at no charge at -22 and -23,
# and M held at 1.29 V at the strike at -40, far outside the 1.62 V that the 10% band allows.
set lost_value -40.0
set no_charge_value -22.0
set holding_value -20.0

# Read the nominal Qcrit of some cells through the cache
proc nominal {names} {
    set measured [amber::qcrit::run -only $names -out [scratch lost-nominal] -jobs 2]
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

# Return a point of a cell that is zero but for one variable
proc single {id name variable value} {
    set variables [amber::sample::cell_variables $id $name]
    set point [lrepeat [llength $variables] 0.0]
    set index [lsearch -exact $variables $variable]
    if {$index < 0} {
        error "$name has no variable $variable"
    }
    lset point $index $value
    return $point
}

# Draw the first points of a seed and stream
proc points {seed stream count dimension {scale 1.0}} {
    set random [amber::random::stream $seed $stream]
    set values [amber::random::normals random [expr {$count * $dimension}]]
    if {$scale != 1.0} {
        set values [lmap value $values {expr {$scale * $value}}]
    }
    set result {}
    for {set first 0} {$first < [llength $values]} {incr first $dimension} {
        lappend result [lrange $values $first [expr {$first + $dimension - 1}]]
    }
    return $result
}

# Return the lines of a cached deck's log that begin with a word
proc log_lines {id name point word} {
    upvar #0 amber::sample::run$id run
    set key $run(point,$name,$point)
    set chan [open [amber::path build cache $key out.log] r]
    set text [read $chan]
    close $chan
    return [lsearch -all -inline -glob [split $text \n] "$word*"]
}

puts "lost.test: sample records"

set lost_records {
    {qcrit {M q0} 1.18e-14} {bracket {M q0} {1.17e-14 1.19e-14 7}} {widen {M q0} 0}
    {qcrit {M q1} lost} {bracket {M q1} {7.48e-15 lost 0}} {widen {M q1} 0}
}

# Check records and return the reason of a refusal
proc refusal {records} {
    if {[catch {amber::sample::check {{M q0} {M q1}} $records} message]} {
        return $message
    }
    return accepted
}

test lost-check-1 {records with a lost strike pass} -body {
    refusal $lost_records
} -result accepted

test lost-check-2 {a garbled lost record, or a lost Qcrit whose bracket does not end lost, is refused} -body {
    set results {}
    foreach {index record} {
        3 {qcrit {M q1} lots}
        4 {bracket {M q1} {7.48e-15 lots 0}}
        4 {bracket {M q1} {lost lost 0}}
        4 {bracket {M q1} {7.48e-15 7.5e-15 0}}
        4 {bracket {M q1} {7.48e-15 none 0}}
        1 {bracket {M q0} {1.17e-14 lost 7}}
    } {
        lappend results [refusal [lreplace $lost_records $index $index $record]]
    }
    join $results \n
} -result {qcrit M q1 reads 'lots', which is neither a number nor none or lost
value 'lots' is not a number, none or lost in line 'bracket M q1 = 7.48e-15 lots 0'
value 'lost' is not a number in line 'bracket M q1 = lost lost 0'
qcrit M q1 is 'lost' but its bracket ends at '7.5e-15'
qcrit M q1 is 'lost' but its bracket ends at 'none'
qcrit M q0 is '1.18e-14' but its bracket ends at 'lost'}

test lost-check-3 {a nominal deck's records may read none but never lost} -body {
    set records {{qcrit {M q1} lost} {bracket {M q1} {7.48e-15 lost 12}}}
    list [catch {amber::qcrit::check {{M q1}} $records} message] $message \
        [catch {amber::qcrit::check {{M q1}} {{qcrit {M q1} none} {bracket {M q1} {6e-14 none 0}}}}]
} -result {1 {qcrit M q1 reads 'lost', which is neither a number nor none} 0}

puts "lost.test: the latch under a mismatch that loses M"

test lost-latch-1 {the latch's sample deck reads lost on both q1 strikes at the point where M is not held, and the job passes} -body {
    set id [sample_run amber_dlatch_1]
    set point [single $id amber_dlatch_1 XMN4.mm_vth0 $lost_value]
    set measured [lindex [amber::sample::measure $id amber_dlatch_1 [list $point]] 0]
    set records [lindex [amber::sample::records $id amber_dlatch_1 [list $point]] 0]
    set lines [log_lines $id amber_dlatch_1 $point lost:]
    foreach line $lines {
        puts "  XMN4.mm_vth0 = $lost_value: $line"
    }
    set levels [lmap line $lines {
        if {![regexp {on xdut\.M before the strike at (\S+) V$} $line -> level]} {
            error "the lost line '$line' gives no level of M"
        }
        set level
    }]
    puts "  the q0 strikes read M q0 [dict get $measured {M q0}] and MB q0 [dict get $measured {MB q0}]"
    amber::sample::destroy $id

    # Hold q0 to a reading other than lost, because the strong XMN4 keeps MB q0 past qmax (none)
    list [dict get $measured {M q1}] [dict get $measured {MB q1}] \
        [string is double -strict [dict get $measured {M q0}]] [expr {[dict get $measured {MB q0}] ne "lost"}] \
        [lindex [dict get $records {M q1} bracket] 1] [llength $levels] \
        [expr {[llength $levels] == 2 && [tcl::mathfunc::max {*}$levels] < 0.9 * 1.8}]
} -result {lost lost 1 1 lost 2 1}

test lost-latch-2 {a lost strike fails at every Qspec, because it counts as a Qcrit of 0} -body {
    set id [sample_run amber_dlatch_1]
    set point [single $id amber_dlatch_1 XMN4.mm_vth0 $lost_value]
    set results {}
    foreach qspec {5e-15 1e-18 6e-14} {
        set state [amber::sample::state $id amber_dlatch_1 {M q1} $qspec]
        set value [lindex [amber::limit::evaluate $state [list $point]] 0]
        set outcome [lindex [{*}[dict get $state outcomes] [list $point]] 0]
        puts "  M q1 at Qspec [amber::units::format_fc $qspec] fC: g = $value, outcome $outcome"
        lappend results [expr {$value == -$qspec}] [lindex $outcome 0]
    }
    amber::sample::destroy $id
    set results
} -result {1 lost 1 lost 1 lost}

test lost-latch-3 {the same mismatch in the nominal deck fails the job with the error line} -body {
    set cell [dict get $cells amber_dlatch_1]
    set strikes [dict get [amber::qcrit::plan $spec $cells amber_dlatch_1] amber_dlatch_1]
    set variables [amber::sample::variables $cell [amber::kit::mismatch_params [lindex $models 1]]]
    set point [lrepeat [llength $variables] 0.0]
    lset point [lsearch -exact $variables XMN4.mm_vth0] $lost_value
    set job [amber::deck::qcrit $spec $cell $strikes $fields -mismatch [amber::sample::mismatch $variables $point]]
    dict set job label "amber_dlatch_1 nominal deck at XMN4.mm_vth0 = $lost_value"
    set dir [scratch lost-nominal-deck]
    set code [catch {amber::pool::run [list $job] -jobs 1 -cache [file join $dir cache] -runs [file join $dir run]} message]
    puts "  [lindex [split $message \n] 1]"
    list $code [string match "*ngspice reported 'error: state q1 is not held on xdut.M before the strike'*" $message]
} -result {1 1}

test lost-latch-4 {a latch that flips at no charge reads lost at -22, and one that holds at -20 reads a number} -body {
    set id [sample_run amber_dlatch_1]
    set flipping [single $id amber_dlatch_1 XMN4.mm_vth0 $no_charge_value]
    set holding [single $id amber_dlatch_1 XMN4.mm_vth0 $holding_value]
    lassign [amber::sample::measure $id amber_dlatch_1 [list $flipping $holding]] first second
    lassign [amber::sample::records $id amber_dlatch_1 [list $flipping]] records
    set lines [log_lines $id amber_dlatch_1 $flipping lost:]
    foreach line $lines {
        puts "  XMN4.mm_vth0 = $no_charge_value: $line"
    }
    puts "  XMN4.mm_vth0 = $holding_value: M q1 [amber::units::format_fc [dict get $second {M q1}]] fC,\
        bracket [dict get [lindex [amber::sample::records $id amber_dlatch_1 [list $holding]] 0] {M q1} bracket]"
    amber::sample::destroy $id
    list [dict get $first {M q1}] [dict get $first {MB q1}] [dict get $records {M q1} bracket] \
        [expr {[dict get $records {M q1} widen] > 0}] $lines \
        [expr {[dict get $second {M q1}] > 0 && [dict get $second {M q1}] < 6.8e-15}]
} -result {lost lost {0 lost 0} 1 {{lost: strike M q1 flips at no charge} {lost: strike MB q1 flips at no charge}} 1}

puts "lost.test: counting"

# Tell each point's outcome: z0 below -1 is lost, z0 above 1.2 is a failed deck, and otherwise g = 0.5 - z1
proc stand_in_outcomes {points} {
    lmap point $points {
        lassign $point z0 z1
        if {$z0 < -1.0} {
            list lost -5e-15
        } elseif {$z0 > 1.2} {
            list failed deck-[format %.6f $z0]
        } else {
            list measured [expr {0.5 - $z1}]
        }
    }
}

# Return g for the points that a plain evaluation may see
proc stand_in_values {points} {
    lmap outcome [stand_in_outcomes $points] {lindex $outcome 1}
}

# Build the stand-in limit state
proc stand_in {{outcomes stand_in_outcomes}} {
    set state [amber::limit::create "stand-in" {z0 z1} stand_in_values]
    dict set state outcomes $outcomes
    return $state
}

test lost-count-1 {Monte Carlo counts lost points as failures, apart, and leaves failed decks out of N, as a hand count of the stream does} -body {
    set result [amber::mc::run [stand_in] 200 1]
    set lost 0
    set failed 0
    set failures 0
    foreach point [points 1 $amber::mc::stream 200 2] {
        lassign $point z0 z1
        if {$z0 < -1.0} {
            incr lost
            incr failures
        } elseif {$z0 > 1.2} {
            incr failed
        } elseif {$z1 > 0.5} {
            incr failures
        }
    }
    set counted [expr {200 - $failed}]
    puts "  run: [dict get $result failures] failures of [dict get $result count], [dict get $result lost] lost,\
        [llength [dict get $result failed]] failed decks; hand: $failures of $counted, $lost lost, $failed failed"
    list [expr {[dict get $result failures] == $failures}] [expr {[dict get $result lost] == $lost}] \
        [expr {[dict get $result count] == $counted}] [expr {[llength [dict get $result failed]] == $failed}] \
        [expr {$lost > 0 && $failed > 0}] [expr {[dict get $result p] == double($failures) / $counted}] \
        [expr {[list [dict get $result lower] [dict get $result upper]] eq [amber::stats::clopper_pearson $failures $counted]}]
} -result {1 1 1 1 1 1 1}

test lost-count-2 {a scaled count takes the same outcomes, and a plain count refuses failed decks} -body {
    set tally [amber::mc::tally [stand_in] 50 3 1 103]
    set lost 0
    set failed 0
    foreach point [points 1 103 50 2 3] {
        if {[lindex $point 0] < -1.0} {
            incr lost
        } elseif {[lindex $point 0] > 1.2} {
            incr failed
        }
    }
    set code [catch {amber::mc::failures [stand_in] 50 3 1 103} message]
    puts "  scale 3: [dict get $tally lost] lost, [llength [dict get $tally failed]] failed; hand $lost and $failed; $message"
    list [expr {[dict get $tally lost] == $lost}] [expr {[llength [dict get $tally failed]] == $failed}] \
        [expr {[dict get $tally counted] == 50 - $failed}] $code [string match "$failed of 50 samples of stand-in have no value*" $message]
} -result {1 1 1 1 1}

# Return outcomes of a garbled kind, value or length
proc garbled_kind {points} {lmap point $points {list maybe 1.0}}
proc garbled_value {points} {lmap point $points {list lost NaN}}
proc garbled_length {points} {lrange [stand_in_outcomes $points] 1 end}
proc garbled_pair {points} {lmap point $points {list measured}}

test lost-count-3 {an outcome of an unknown kind, a value that is not finite, a short list or a missing value fails} -body {
    set results {}
    foreach command {garbled_kind garbled_value garbled_length garbled_pair} {
        catch {amber::mc::tally [stand_in $command] 3 1.0 1 1} message
        lappend results [regsub -all {\{[^\}]*\}} $message P]
    }
    join $results \n
} -result {limit state stand-in returned the kind "maybe" at point P, not measured, lost or failed
limit state stand-in returned "NaN" at point P, which is not a finite number
limit state stand-in returned an outcome list that does not hold one outcome for each of 3 points
limit state stand-in returned "measured" at point P, which is not a kind and a value}

test lost-count-4 {sample decks that read lost or failed count as a failure or not at all, and the table shows them} -body {
    set id [sample_run amber_inv_1]
    upvar #0 amber::sample::run$id run
    set values {1.40e-14 1.50e-14 none lost failed 1.45e-14}
    set index 0
    foreach point [points 1 $amber::mc::stream 6 2] value $values {
        set key stand-in-$index
        set run(point,amber_inv_1,$point) $key
        set run(result,$key) [dict create {Y a0} $value {Y a1} 2.5e-14]
        if {$value eq "failed"} {
            set run(failed,$key) "ngspice reported 'Error: stand-in'"
            set run(result,$key) [dict create {Y a0} failed {Y a1} failed]
        }
        incr index
    }
    amber::sample::context $id mc 1 1 $amber::mc::stream
    set result [amber::mc::run [amber::sample::state $id amber_inv_1 {Y a0} 1.42e-14] 6 1]
    set table [split [string trim [amber::sample::table $id amber_inv_1 test]] \n]
    set evaluated [catch {amber::limit::evaluate [amber::sample::state $id amber_inv_1 {Y a0} 1.42e-14] \
        [points 1 $amber::mc::stream 6 2]} message]
    amber::sample::destroy $id

    # Count by hand: 1.40 fails, none holds, lost fails, the failed deck is not counted
    puts "  [dict get $result failures] of [dict get $result count] failing, [dict get $result lost] lost, failed [dict get $result failed]"
    puts "  $message"
    list [dict get $result failures] [dict get $result count] [dict get $result lost] [dict get $result failed] \
        [lmap line [lrange $table 2 end] {lrange [split $line \t] end-2 end}] [lindex [split [lindex $table 1] \t] end] \
        $evaluated [string match "deck stand-in-4 of amber_inv_1 failed, *Error: stand-in*" $message]
} -result {2 5 1 stand-in-4 {{14 25 0} {15 25 0} {none 25 0} {lost 25 1} {failed failed 0} {14.5 25 0}} lost 1 1}

puts "lost.test: scaled-sigma sampling with a scale left out"

# Return exact rates of a model at the shipped scales
proc model_counts {a b c samples} {
    lmap scale $::scales {expr {round($samples * exp($a + $b * log($scale) + $c / ($scale * $scale)))}}
}

test lost-sss-1 {a scale left out for a failed deck is fitted without and named in the report} -body {
    set counts [model_counts -2.0 0.5 -13.0 100000]
    set whole [amber::sss::estimate $scales $counts 100000 50 1]
    set fit [amber::sss::estimate $scales $counts 100000 50 1 -left {3 {deck-three}} -lost {0 0 0 2 0}]
    set kept [amber::sss::estimate {2 4 5 6} [lreplace $counts 1 1] 100000 50 1]
    dict set fit name stand-in
    set report [amber::sss::report $fit]
    puts [join [lrange [split $report \n] 0 7] \n]
    list [dict get $fit fitted] [dict get $fit used] [expr {[dict get $fit p] == [dict get $kept p]}] \
        [expr {[dict get $fit p] != [dict get $whole p]}] \
        [regexp -line {^  3      left out of the fit, 1 of 100000 decks failed: deck-three$} $report] \
        [regexp -line {^  5      100000 +\d+ +2 +[0-9.e-]+$} $report]
} -result {{2 4 5 6} {2 4 5 6} 1 1 1 1}

test lost-sss-2 {leaving a scale out below three scales with failures, or every scale, is not estimated with the reason} -body {
    set two [amber::sss::estimate $scales {0 0 3 5 9} 100 50 1 -left {4 {deck-four}}]
    set none [amber::sss::estimate {2 3} {1 2} 100 50 1 -left {2 {deck-two} 3 {deck-three}}]
    list [dict get $two status] [dict get $two reason] [dict get $none status] [dict get $none reason]
} -result {{not estimated} {failures at 2 of 4 scales, and the fit needs three, with scale 4 left out for failed decks} {not estimated} {every scale was left out for failed decks}}

test lost-sss-3 {a scale left out that was not sampled, one without decks, and lost counts out of range fail} -body {
    set results {}
    foreach options {{-left {7 {deck}}} {-left {3 {}}} {-lost {0 0 4 0 0}} {-lost {0 0}} {-lost {0 0 x 0 0}} {-scales 1}} {
        catch {amber::sss::estimate $scales {0 1 3 5 9} 100 50 1 {*}$options} message
        lappend results $message
    }
    join $results \n
} -result {scale "7" is left out with the failed decks "deck", but it must be a sampled scale with at least one deck
scale "3" is left out with the failed decks "", but it must be a sampled scale with at least one deck
lost count "4" must be a whole number from 0 to the 3 failures of its scale
5 scales need 5 lost counts, not "0 0"
lost count "x" must be a whole number from 0 to the 3 failures of its scale
unknown option "-scales", expected -left or -lost}

puts "lost.test: decks that fail in ngspice"

# Write a small deck that prints one record, or fails on a subcircuit that does not exist
proc small_deck {name broken} {
    set lines [list "* $name" "*spiceinit set num_threads=1" "V1 a 0 1" "R1 a 0 1k"]
    if {$broken} {
        lappend lines "Xbroken a 0 amber_no_such_cell"
    }
    lappend lines .control op "echo flag $name = 1" "echo amber_done 1" .endc .end
    return [dict create deck [join $lines \n]\n label $name records flag]
}

test lost-pool-1 {with -failed return a failed deck comes back with its reason and the others run, and by default the call fails} -body {
    set dir [scratch lost-pool-1]
    set jobs [list [small_deck good 0] [small_deck broken 1]]
    set results [amber::pool::run $jobs -jobs 1 -cache [file join $dir cache] -runs [file join $dir run] -failed return]
    lassign $results good broken
    puts "  broken: [dict get $broken failed]"
    set raised [catch {amber::pool::run $jobs -jobs 1 -cache [file join $dir cache] -runs [file join $dir run]} message]
    list [amber::pool::records $good flag] [lsort [dict keys $broken]] \
        [expr {[dict get $broken key] eq [amber::pool::key [dict get [lindex $jobs 1] deck]]}] \
        [file isfile [file join [dict get $broken dir] deck.sp]] [string match "*ngspice reported*" [dict get $broken failed]] \
        $raised [string match "pool: 1 of 2 jobs failed\n  broken: ngspice reported*" $message]
} -result {{good 1} {dir failed key label} 1 1 1 1 1}

test lost-pool-2 {a pool that cannot run ngspice fails even with -failed return, and a garbled -failed is refused} -body {
    set dir [scratch lost-pool-2]
    file mkdir [file join $dir bin]
    file link -symbolic [file join $dir bin sha256sum] [auto_execok sha256sum]
    set saved $::env(PATH)
    set ::env(PATH) [file join $dir bin]
    set code [catch {amber::pool::run [list [small_deck alone 0]] -jobs 1 -cache [file join $dir cache] \
        -runs [file join $dir run] -failed return} message]
    set ::env(PATH) $saved
    list $code [string match "*alone: ngspice was not found on PATH*" $message] \
        [catch {amber::pool::run [list [small_deck alone 0]] -failed keep} refused] $refused
} -result {1 1 1 {pool: -failed must be raise or return, got 'keep'}}

puts "lost.test: sampling commands with a failed deck"

# Break the deck of one cell at one point with a subcircuit that does not exist
proc break_deck {name point} {
    set ::broken [list $name $point]
    rename amber::deck::qcrit amber::deck::SavedQcrit
    proc amber::deck::qcrit {spec cell strikes models args} {
        set job [amber::deck::SavedQcrit $spec $cell $strikes $models {*}$args]
        lassign $::broken name point
        if {[dict exists $args -mismatch] && [dict get $cell name] eq $name} {
            set variables [amber::sample::variables $cell [amber::kit::mismatch_params [lindex $::models 1]]]
            if {[dict get $args -mismatch] eq [amber::sample::mismatch $variables $point]} {
                dict set job deck [string map [list "* device under strike\n" \
                    "Xau_broken au_vpwr 0 amber_no_such_cell\n* device under strike\n"] [dict get $job deck]]
            }
        }
        return $job
    }
}

# Restore the deck writer
proc mend_deck {} {
    rename amber::deck::qcrit {}
    rename amber::deck::SavedQcrit amber::deck::qcrit
}

test lost-mc-1 {Monte Carlo leaves a failed deck out of N and names its key} -setup {
    break_deck amber_inv_1 [lindex [points 1 $amber::mc::stream 2 2] 1]
} -body {
    set out [scratch lost-mc-1]
    set report [dict get [amber::sample::mc -cells amber_inv_1 -samples 4 -jobs 2 -out $out] report]
    set lines [split $report \n]
    foreach line $lines {
        if {[string match "amber_inv_1*" $line] || [string match "  *" $line]} {
            puts "  $line"
        }
    }
    set failed [lsearch -all -inline -regexp $lines {^  [0-9a-f]{64}: }]
    set key [string range [lindex $failed 0] 2 65]
    set rows [lrange [split [string trim [read [set chan [open [file join $out amber_inv_1.tsv]]]]] \n] 2 end]
    close $chan
    list [llength [lsearch -all -regexp $lines {^amber_inv_1 +Y +a[01] +(spec|proof) +[0-9.]+ +\d/3 +0 }]] \
        [lsearch -exact -inline $lines "amber_inv_1: 1 of 4 Monte Carlo decks failed in ngspice and are not counted"] \
        [llength $failed] [string match "*ngspice reported*" [lindex $failed 0]] \
        [lrange [split [lindex $rows 1] \t] end-2 end] [expr {[lindex [split [lindex $rows 1] \t] 5] eq $key}]
} -cleanup {
    mend_deck
} -result {4 {amber_inv_1: 1 of 4 Monte Carlo decks failed in ngspice and are not counted} 1 1 {failed failed 0} 1}

test lost-sss-4 {SSS leaves the scale of a failed deck out of the fit and names the scale and the key} -setup {
    break_deck amber_inv_1 [lindex [points 1 [amber::sss::stream_of 3] 1 2 3] 0]
} -body {
    set out [scratch lost-sss-4]
    set result [amber::sample::sss -cells amber_inv_1 -samples 3 -jobs 2 -out $out]
    set lines [split [dict get $result report] \n]
    set left [lsearch -all -inline -regexp $lines {^  3      left out of the fit, 1 of 3 decks failed: [0-9a-f]{64}$}]
    foreach line [lsearch -all -inline -glob $lines "*left out*"] {
        puts "  $line"
    }
    set fitted [lsort -unique [lmap item [dict get $result results] {dict get $item fitted}]]
    set keys [lsort -unique [lmap item [dict get $result results] {dict get $item left}]]
    list [llength $left] $fitted [llength $keys] [string equal [lindex $keys 0 1] [lindex [split [lindex $left 0]] end]]
} -cleanup {
    mend_deck
} -result {4 {{2 4 5 6}} 1 1}

cleanupTests
