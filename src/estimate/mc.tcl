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

# Count the failures among samples of z ~ N(0, scale^2 I)
proc amber::mc::failures {state count scale seed stream} {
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
        foreach value [amber::limit::evaluate $state $points] {
            if {$value < 0} {
                incr failures
            }
        }
    }
    return $failures
}

# Estimate the failure probability with a Clopper-Pearson interval
proc amber::mc::run {state count seed {confidence 0.95}} {
    variable stream
    set failures [failures $state $count 1.0 $seed $stream]
    lassign [amber::stats::clopper_pearson $failures $count $confidence] lower upper
    return [dict create name [dict get $state name] count $count failures $failures \
        p [expr {double($failures) / $count}] lower $lower upper $upper \
        confidence $confidence seed $seed stream $stream]
}

# Format a Monte Carlo result
proc amber::mc::report {result} {
    set percent [format %g [expr {100.0 * [dict get $result confidence]}]]
    set lines [list "Monte Carlo on [dict get $result name]"]
    lappend lines [format "  %-22s %d (seed %d, stream %d)" samples [dict get $result count] \
        [dict get $result seed] [dict get $result stream]]
    lappend lines [format "  %-22s %d" failures [dict get $result failures]]
    lappend lines [format "  %-22s %.4g" p [dict get $result p]]
    lappend lines [format "  %-22s %.4g .. %.4g (Clopper-Pearson)" "$percent% interval" \
        [dict get $result lower] [dict get $result upper]]
    return [join $lines \n]
}
