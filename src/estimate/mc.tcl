# Brute Monte Carlo

namespace eval amber::mc {
    # Keep the block even, so every block takes whole Box-Muller pairs
    variable block 10000
    variable stream 1
}

# Throw a Monte Carlo error
proc amber::mc::Fail {message} {
    return -code error -level 2 -errorcode {AMBER MC} $message
}

# Count the failures, lost points and failed decks among samples of z ~ N(0, scale^2 I)
# A state with an outcomes command gives each point's kind beside g: measured, lost (a failure
# apart from the others) or failed (a deck that did not run, which is counted neither way).
proc amber::mc::tally {state count scale seed stream} {
    variable block
    if {![string is entier -strict $count] || $count < 1} {
        Fail "sample count \"$count\" must be a whole number of at least 1"
    }
    if {![amber::units::finite $scale] || $scale <= 0} {
        Fail "scale \"$scale\" must be a positive number"
    }
    set random [amber::random::stream $seed $stream]
    set dimension [amber::limit::dimension $state]

    # Draw and evaluate one block at a time
    set failures 0
    set lost 0
    set counted 0
    set failed {}
    for {set done 0} {$done < $count} {incr done $size} {
        set size [expr {min($block, $count - $done)}]
        set values [amber::random::normals random [expr {$size * $dimension}]]
        if {$scale != 1.0} {
            set values [lmap value $values {expr {$scale * $value}}]
        }
        set points {}
        for {set first 0} {$first < [llength $values]} {incr first $dimension} {
            lappend points [lrange $values $first [expr {$first + $dimension - 1}]]
        }
        foreach outcome [Outcomes $state $points] {
            lassign $outcome kind value
            switch -- $kind {
                measured {
                    incr counted
                    if {$value < 0} {
                        incr failures
                    }
                }
                lost {
                    incr counted
                    incr failures
                    incr lost
                }
                failed {
                    lappend failed $value
                }
            }
        }
    }
    return [dict create failures $failures lost $lost counted $counted failed $failed]
}

# Return the kind and value of g at each point
proc amber::mc::Outcomes {state points} {
    if {![dict exists $state outcomes]} {
        return [lmap value [amber::limit::evaluate $state $points] {list measured $value}]
    }
    set name [dict get $state name]
    set outcomes [{*}[dict get $state outcomes] $points]
    if {[catch {llength $outcomes} size] || $size != [llength $points]} {
        Fail "limit state $name returned an outcome list that does not hold one outcome for each of [llength $points] points"
    }
    foreach outcome $outcomes point $points {
        if {[catch {llength $outcome} size] || $size != 2} {
            Fail "limit state $name returned \"$outcome\" at point {$point}, which is not a kind and a value"
        }
        lassign $outcome kind value
        switch -- $kind {
            measured - lost {
                if {![amber::units::finite $value]} {
                    Fail "limit state $name returned \"$value\" at point {$point}, which is not a finite number"
                }
            }
            failed {
                if {$value eq ""} {
                    Fail "limit state $name returned a failed point {$point} without its deck"
                }
            }
            default {
                Fail "limit state $name returned the kind \"$kind\" at point {$point}, not measured, lost or failed"
            }
        }
    }
    return $outcomes
}

# Count the failures among samples of z ~ N(0, scale^2 I), where every sample must have run
proc amber::mc::failures {state count scale seed stream} {
    set tally [tally $state $count $scale $seed $stream]
    set failed [dict get $tally failed]
    if {[llength $failed] > 0} {
        Fail "[llength $failed] of $count samples of [dict get $state name] have no value, the first in deck [lindex $failed 0]"
    }
    return [dict get $tally failures]
}

# Estimate the failure probability with a Clopper-Pearson interval
# Only the samples whose decks ran are counted, and the result names the failed decks.
proc amber::mc::run {state count seed {confidence 0.95}} {
    variable stream
    set tally [tally $state $count 1.0 $seed $stream]
    set counted [dict get $tally counted]
    set failures [dict get $tally failures]
    set result [dict create name [dict get $state name] count $counted drawn $count failures $failures \
        lost [dict get $tally lost] failed [dict get $tally failed] p {} lower {} upper {} \
        confidence $confidence seed $seed stream $stream]
    if {$counted == 0} {
        return $result
    }
    lassign [amber::stats::clopper_pearson $failures $counted $confidence] lower upper
    return [dict replace $result p [expr {double($failures) / $counted}] lower $lower upper $upper]
}

# Format a Monte Carlo result
proc amber::mc::report {result} {
    set percent [format %g [expr {100.0 * [dict get $result confidence]}]]
    set lines [list "Monte Carlo on [dict get $result name]"]
    lappend lines [format "  %-22s %d (seed %d, stream %d)" samples [dict get $result count] \
        [dict get $result seed] [dict get $result stream]]
    lappend lines [format "  %-22s %d" failures [dict get $result failures]]
    if {[dict get $result lost] > 0} {
        lappend lines [format "  %-22s %d" lost [dict get $result lost]]
    }
    if {[llength [dict get $result failed]] > 0} {
        lappend lines [format "  %-22s %d of %d, not counted: %s" "failed decks" [llength [dict get $result failed]] \
            [dict get $result drawn] [join [dict get $result failed] {, }]]
    }
    if {[dict get $result count] == 0} {
        lappend lines [format "  %-22s not estimated, because no sample was counted" p]
        return [join $lines \n]
    }
    lappend lines [format "  %-22s %.4g" p [dict get $result p]]
    lappend lines [format "  %-22s %.4g .. %.4g (Clopper-Pearson)" "$percent% interval" \
        [dict get $result lower] [dict get $result upper]]
    return [join $lines \n]
}
