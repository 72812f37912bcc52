# Mean-shifted importance sampling

namespace eval amber::importance {
    variable stream 3
}

# Throw an importance-sampling error
proc amber::importance::Fail {message} {
    return -code error -level 2 -errorcode {AMBER IMPORTANCE} $message
}

# Estimate the failure probability with samples drawn around a centre
proc amber::importance::estimate {state centre count seed stream} {
    set dimension [amber::limit::dimension $state]
    if {![regexp {^[0-9]{1,9}$} $count] || [scan $count %d] < 2} {
        Fail "count \"$count\" must be a count of at least 2, so the standard error can be estimated"
    }
    set count [scan $count %d]
    if {[catch {llength $centre} length] || $length != $dimension} {
        Fail "centre \"$centre\" must give one number for each of the $dimension variables"
    }
    foreach value $centre {
        if {![amber::units::finite $value]} {
            Fail "centre value \"$value\" is not a finite number"
        }
    }
    if {[catch {amber::random::stream $seed $stream} random]} {
        Fail $random
    }

    # Shift every sample by the centre
    set normals [amber::random::normals random [expr {$count * $dimension}]]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set offset [expr {$index * $dimension}]
        lappend points [lmap shift $centre value [lrange $normals $offset [expr {$offset + $dimension - 1}]] {
            expr {$shift + $value}
        }]
    }
    set values [amber::limit::evaluate $state $points]

    # Weight the failing samples by the density ratio
    # The weights are taken relative to the largest, because far out their squares underflow
    # (a weight near Phi(-36) squares to below the least double), and the scale is put back last.
    set half 0.0
    foreach shift $centre {
        set half [expr {$half + $shift * $shift / 2.0}]
    }
    set exponents {}
    set failures 0
    foreach value $values point $points {
        if {$value >= 0} {
            lappend exponents {}
            continue
        }
        set exponent $half
        foreach shift $centre coordinate $point {
            set exponent [expr {$exponent - $shift * $coordinate}]
        }
        if {![amber::units::finite $exponent]} {
            Fail "weight exponent of sample {$point} is not a finite number"
        }
        lappend exponents $exponent
        incr failures
    }
    set largest [expr {$failures > 0 ? [tcl::mathfunc::max {*}[lsearch -all -inline -not -exact $exponents {}]] : 0.0}]
    set weights [lmap exponent $exponents {expr {$exponent eq {} ? 0.0 : exp($exponent - $largest)}}]

    # Take the mean and its standard error
    lassign [amber::stats::moments $weights] mean deviation
    set scale [expr {exp($largest)}]
    set p [expr {$mean * $scale}]
    set stderr [expr {$deviation / sqrt($count) * $scale}]
    if {![amber::units::finite $p] || ![amber::units::finite $stderr]} {
        Fail "estimate $p with standard error $stderr is not finite"
    }
    return [dict create p $p stderr $stderr failures $failures count $count seed $seed stream $stream]
}

# Compare an estimate with a reference and tell whether it lies within a factor
proc amber::importance::compare {estimate reference factor} {
    if {![amber::units::finite $estimate] || $estimate < 0} {
        Fail "estimate \"$estimate\" must be a number of at least 0"
    }
    if {![amber::units::finite $reference] || $reference <= 0} {
        Fail "reference \"$reference\" must be a number above 0"
    }
    if {![amber::units::finite $factor] || $factor < 1} {
        Fail "factor \"$factor\" must be a number of at least 1"
    }
    set ratio [expr {double($estimate) / $reference}]
    return [dict create ratio $ratio within [expr {$ratio >= 1.0 / $factor && $ratio <= $factor}]]
}
