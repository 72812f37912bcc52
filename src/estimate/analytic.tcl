# Analytic path-delay cases

namespace eval amber::analytic {}

# Return the sigma of every path of a case, the critical path first
proc amber::analytic::sigmas {case} {
    set sigmas [list [dict get $case sigma]]
    for {set index 0} {$index < [dict get $case more]} {incr index} {
        lappend sigmas [dict get $case more_sigma]
    }
    return $sigmas
}

# Return the limit state g(z) = limit - max(mean + sigma z) of a case
proc amber::analytic::state {case} {
    set sigmas [sigmas $case]
    set variables {}
    for {set index 0} {$index < [llength $sigmas]} {incr index} {
        lappend variables path$index
    }
    set slack [expr {[dict get $case limit] - [dict get $case mean]}]
    return [amber::limit::create [dict get $case name] $variables \
        [list [namespace current]::Slack $slack $sigmas]]
}

# Evaluate the slack at a list of points
proc amber::analytic::Slack {slack sigmas points} {
    set values {}
    foreach point $points {
        set worst [expr {[lindex $sigmas 0] * [lindex $point 0]}]
        foreach sigma [lrange $sigmas 1 end] z [lrange $point 1 end] {
            set delay [expr {$sigma * $z}]
            if {$delay > $worst} {
                set worst $delay
            }
        }
        lappend values [expr {$slack - $worst}]
    }
    return $values
}

# Return the exact failure probability of a case with every sigma scaled
proc amber::analytic::exact {case {scale 1.0}} {
    if {![amber::units::finite $scale] || $scale <= 0} {
        return -code error -errorcode {AMBER ANALYTIC} "scale \"$scale\" must be a positive number"
    }

    # Sum the log pass probabilities, so a tail near 1e-9 keeps its digits
    set slack [expr {[dict get $case limit] - [dict get $case mean]}]
    set passing 0.0
    foreach sigma [sigmas $case] {
        set tail [amber::stats::normal_tail [expr {$slack / ($scale * $sigma)}]]
        set passing [expr {$passing + [amber::stats::log1p [expr {-$tail}]]}]
    }
    return [expr {-[amber::stats::expm1 $passing]}]
}

# Return the exact table of scale and failure probability
proc amber::analytic::table {case scales} {
    set rows {}
    foreach scale $scales {
        lappend rows [list $scale [exact $case $scale]]
    }
    return $rows
}
