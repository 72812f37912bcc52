# Worst-case point search

namespace eval amber::wcp {
    variable stream 2
    variable margin 2.0
}

# Throw a search error
proc amber::wcp::Fail {message} {
    return -code error -level 2 -errorcode {AMBER WCP} $message
}

# Check the settings and return them as numbers
# The difference scheme is central unless the settings name forward.
proc amber::wcp::Settings {settings} {
    if {[catch {dict size $settings}]} {
        Fail "settings \"$settings\" are not a dict"
    }
    foreach key {starts axes step iterations halvings tolerance angle reach seed stream} {
        if {![dict exists $settings $key]} {
            Fail "setting $key is missing"
        }
    }
    if {![dict exists $settings difference]} {
        dict set settings difference central
    }
    if {[dict get $settings difference] ni {central forward}} {
        Fail "setting difference \"[dict get $settings difference]\" must be central or forward"
    }

    # Read the counts
    foreach {key least} {starts 1 axes 0 iterations 1 halvings 0} {
        set value [dict get $settings $key]
        if {![regexp {^[0-9]{1,9}$} $value] || [scan $value %d] < $least} {
            Fail "setting $key \"$value\" must be a count of at least $least"
        }
        dict set settings $key [scan $value %d]
    }
    set axes [dict get $settings axes]
    set starts [dict get $settings starts]
    if {1 + 2 * $axes > $starts} {
        Fail "setting axes $axes needs [expr {1 + 2 * $axes}] starts, but starts is $starts"
    }

    # Read the numbers
    foreach {key high} {step Inf tolerance Inf angle 180 reach Inf} {
        set value [dict get $settings $key]
        if {![amber::units::finite $value] || $value <= 0 || $value >= $high} {
            set range [expr {$high eq "Inf" ? "above 0" : "between 0 and $high, both excluded"}]
            Fail "setting $key \"$value\" must be a number $range"
        }
        dict set settings $key [expr {double($value)}]
    }
    if {[catch {amber::random::stream [dict get $settings seed] [dict get $settings stream]} message]} {
        Fail "setting $message"
    }
    return $settings
}

# Return the dot product of two vectors
proc amber::wcp::Dot {first second} {
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# Return the length of a vector
proc amber::wcp::Norm {vector} {
    return [expr {sqrt([Dot $vector $vector])}]
}

# Evaluate one batch and count it
proc amber::wcp::Evaluate {state points tallyVar} {
    upvar 1 $tallyVar tally
    dict incr tally batches
    dict incr tally evaluations [llength $points]
    return [amber::limit::evaluate $state $points]
}

# Return g and its finite-difference gradient at a point
# A central difference costs 2n + 1 evaluations and a forward one n + 1.
proc amber::wcp::Gradient {state point step scheme tallyVar} {
    upvar 1 $tallyVar tally
    set points [list $point]
    set signs [expr {$scheme eq "central" ? {1 -1} : {1}}]
    for {set index 0} {$index < [llength $point]} {incr index} {
        set value [lindex $point $index]
        foreach sign $signs {
            lappend points [lreplace $point $index $index [expr {$value + $sign * $step}]]
        }
    }
    set values [Evaluate $state $points tally]
    set g [lindex $values 0]
    set gradient {}
    if {$scheme eq "central"} {
        foreach {above below} [lrange $values 1 end] {
            lappend gradient [expr {($above - $below) / (2.0 * $step)}]
        }
    } else {
        foreach value [lrange $values 1 end] {
            lappend gradient [expr {($value - $g) / $step}]
        }
    }
    return [list $g $gradient]
}

# Return the coarsest grid of g that the merit line search resolves at a tolerance
# A step of one tolerance at distance r lowers the merit by about r tol, and one grid step
# moves c |g| by c grid with c = 2 r / |grad g|. Holding c grid to a tenth of r tol gives
# a grid of 0.05 tol |grad g|, whatever the distance, so the grid follows the slope reached.
proc amber::wcp::grid {tolerance norm} {
    return [expr {0.05 * $tolerance * $norm}]
}

# Return the grid to ask for, the current one halved until it meets the rule, or nothing
proc amber::wcp::Finer {current wanted} {
    if {$current <= $wanted} {
        return {}
    }
    set grid $current
    while {$grid > $wanted} {
        set grid [expr {$grid / 2.0}]
    }
    return $grid
}

# Refine the grid of g until it meets the rule at a point, and return g and its gradient on it
# g and the gradient are measured again after every refinement, so the merit and the HL-RF
# target never mix two grids. A state without the resolution hook is left as it is.
proc amber::wcp::Refine {state settings point measured tallyVar} {
    upvar 1 $tallyVar tally
    set current [amber::limit::resolution $state]
    if {$current eq {}} {
        return $measured
    }
    lassign $measured g gradient
    while {1} {
        set norm [Norm $gradient]
        if {$norm == 0 || ![amber::units::finite $norm]} {
            break
        }
        set wanted [grid [dict get $settings tolerance] $norm]
        set asked [Finer $current $wanted]
        if {$asked eq {}} {
            break
        }

        # Stop at the state's floor
        set granted [amber::limit::refine $state $asked]
        if {$granted >= $current} {
            dict set tally floored 1
            break
        }

        # Measure again on the finer grid
        set current $granted
        set before [dict get $tally evaluations]
        lassign [Gradient $state $point [dict get $settings step] [dict get $settings difference] tally] g gradient
        dict incr tally refinements
        dict incr tally refined [expr {[dict get $tally evaluations] - $before}]
    }
    return [list $g $gradient]
}

# Tell whether a point has converged in beta, where no halving of its step lowers the merit
# Along the boundary the full step lowers 0.5 |z|^2 by only about half its squared length, which
# the grid of g hides far from the origin, while beta changes by the gain |z| - |target| alone.
# A point within the tolerance of the boundary whose gain is within the tolerance has converged in
# beta, but only where g is read on a grid that meets the rule of amber::wcp::grid there.
proc amber::wcp::settled {g norm gain grid tolerance} {
    if {$grid eq {} || $grid > [grid $tolerance $norm]} {
        return 0
    }
    return [expr {abs($g) / $norm <= $tolerance && $gain <= $tolerance}]
}

# Return the merit 0.5 |z|^2 + c |g| of a point
proc amber::wcp::Merit {point g weight} {
    return [expr {0.5 * [Dot $point $point] + $weight * abs($g)}]
}

# Walk improved HL-RF steps from a start
# Each step takes the HL-RF direction and a length found by halving on the merit, because plain
# HL-RF steps cycle where beta times the boundary's curvature exceeds 1. FIRST holds g and the
# gradient at the start when they are already known. The grid of g is refined to the rule of
# amber::wcp::grid at every point reached, before the step from it is tried. A point where the
# limit state has no value ends the walk as not converged.
proc amber::wcp::Walk {state settings point first tallyVar} {
    upvar 1 $tallyVar tally
    set progress [dict create iterations 0 steps 0 halvings 0 point $point]
    try {
        return [Steps $state $settings $point $first tally progress]
    } trap {AMBER LIMIT UNDEFINED} {message} {
        return [dict merge $progress [dict create status "not converged" reason $message]]
    }
}

# Walk the steps of amber::wcp::Walk, keeping the iteration, counts and point in PROGRESS
proc amber::wcp::Steps {state settings point first tallyVar progressVar} {
    upvar 1 $progressVar progress
    upvar 1 $tallyVar tally
    set step [dict get $settings step]
    set scheme [dict get $settings difference]
    set tolerance [dict get $settings tolerance]
    set iterations [dict get $settings iterations]
    set halvings [dict get $settings halvings]
    set steps 0
    set halved 0
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        set progress [dict create iterations $iteration steps $steps halvings $halved point $point]
        if {$iteration == 1 && $first ne {}} {
            lassign $first g gradient
        } else {
            lassign [Gradient $state $point $step $scheme tally] g gradient
        }
        lassign [Refine $state $settings $point [list $g $gradient] tally] g gradient

        # Aim at the nearest point of the linearised boundary
        set squared [Dot $gradient $gradient]
        if {$squared == 0} {
            return [dict create status "not estimated" reason "zero gradient at iteration $iteration" \
                iterations $iteration steps $steps halvings $halved point $point]
        }
        set scale [expr {([Dot $gradient $point] - $g) / $squared}]
        set target [lmap component $gradient {expr {$scale * $component}}]
        if {![amber::units::finite $squared] || ![amber::units::finite [Dot $target $target]]} {
            return [dict create status "not estimated" reason "step at iteration $iteration is not a finite number" \
                iterations $iteration steps $steps halvings $halved point $point]
        }
        set norm [expr {sqrt($squared)}]
        set direction [lmap a $target b $point {expr {$a - $b}}]
        set length [Norm $direction]

        # Test convergence on the full step, and accept its end only on a fresh evaluation
        if {$length <= $tolerance && abs($g) / $norm <= $tolerance} {
            set point $target
            set g [lindex [Evaluate $state [list $point] tally] 0]
            set offset [expr {abs($g) / $norm}]
            if {$offset > $tolerance} {
                return [dict create status "not converged" \
                    reason "end point is [format %.3g $offset] sigma off the boundary on a fresh evaluation" \
                    iterations $iteration steps $steps halvings $halved point $point]
            }
            return [dict create status converged reason {} rule point iterations $iteration steps $steps \
                halvings $halved point $point]
        }

        # Halve the step until the merit falls enough
        set weight [expr {2.0 * max([Norm $point], [Norm $target]) / $norm}]
        set merit [Merit $point $g $weight]
        set slope [expr {[Dot $point $direction] - $weight * abs($g)}]
        set fraction 1.0
        set accepted 0
        for {set trial 0} {$trial <= $halvings} {incr trial} {
            set candidate [lmap z $point d $direction {expr {$z + $fraction * $d}}]
            set value [lindex [Evaluate $state [list $candidate] tally] 0]
            if {[Merit $candidate $value $weight] <= $merit + 0.5 * $fraction * $slope} {
                set accepted 1
                break
            }
            if {$trial < $halvings} {
                set fraction [expr {$fraction / 2.0}]
                incr halved
            }
        }
        # Stop on beta where the merit no longer sees the step
        set gain [expr {[Norm $point] - [Norm $target]}]
        if {!$accepted && [settled $g $norm $gain [amber::limit::resolution $state] $tolerance]} {
            return [dict create status converged reason {} rule beta iterations $iteration steps $steps \
                halvings $halved point $point]
        }
        if {!$accepted} {
            return [dict create status "not converged" \
                reason "no step down to [format %g $fraction] of the HL-RF step lowers the merit at iteration $iteration" \
                iterations $iteration steps $steps halvings $halved point $point]
        }
        set point $candidate
        incr steps
    }
    return [dict create status "not converged" reason "iteration limit $iterations reached" \
        iterations $iterations steps $steps halvings $halved point $point]
}

# Return the index of the least of a list of values, ties to the lower index
proc amber::wcp::least {distances} {
    if {[catch {llength $distances} count] || $count == 0} {
        Fail "no distance to pick the least from"
    }
    set best 0
    set index 0
    foreach distance $distances {
        if {![amber::units::finite $distance]} {
            Fail "distance \"$distance\" is not a finite number"
        }
        if {$distance < [lindex $distances $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# Return the variables whose share of the squared distance exceeds 10%, largest first
proc amber::wcp::Dominant {variables point} {
    set squared [Dot $point $point]
    if {$squared == 0} {
        return {}
    }
    set shares {}
    foreach name $variables component $point {
        set share [expr {$component * $component / $squared}]
        if {$share > 0.1} {
            lappend shares [list $name $share]
        }
    }
    return [lsort -real -decreasing -index 1 $shares]
}

# Tell whether two points lie within the region angle of each other
# A point within the tolerance of the origin has no direction, so it matches only another such point.
proc amber::wcp::Within {first second cosine tolerance} {
    set a [Norm $first]
    set b [Norm $second]
    if {$a <= $tolerance || $b <= $tolerance} {
        return [expr {$a <= $tolerance && $b <= $tolerance}]
    }
    return [expr {[Dot $first $second] >= $cosine * $a * $b}]
}

# Group the converged starts into regions, nearest first
proc amber::wcp::Regions {starts variables angle tolerance} {
    set order {}
    set index 0
    foreach entry $starts {
        if {[dict get $entry status] eq "converged"} {
            lappend order [list $index [dict get $entry distance]]
        }
        incr index
    }
    set cosine [expr {cos($angle * acos(-1) / 180.0)}]
    set regions {}
    foreach pair [lsort -real -index 1 $order] {
        lassign $pair member distance
        set point [dict get [lindex $starts $member] point]
        set joined 0
        for {set region 0} {$region < [llength $regions] && !$joined} {incr region} {
            set entry [lindex $regions $region]
            if {[Within [dict get $entry point] $point $cosine $tolerance]} {
                dict lappend entry starts $member
                lset regions $region $entry
                set joined 1
            }
        }
        if {!$joined} {
            lappend regions [dict create beta [dict get [lindex $starts $member] beta] point $point \
                distance $distance starts [list $member] dominant [Dominant $variables $point]]
        }
    }
    return $regions
}

# Search the worst-case point of a limit state from several starts
proc amber::wcp::search {state settings} {
    set settings [Settings $settings]
    set step [dict get $settings step]
    set scheme [dict get $settings difference]
    set variables [dict get $state variables]
    set dimension [amber::limit::dimension $state]
    set tally {evaluations 0 batches 0 refinements 0 refined 0 floored 0}
    set grid [amber::limit::resolution $state]
    set result [dict create status "not estimated" reason {} g0 {} gradient0 {} starts {} regions {} \
        global {} beta {} p {} point {} dominant {} reach {} evaluations 0 batches 0 \
        difference $scheme seed [dict get $settings seed] stream [dict get $settings stream] \
        grid $grid resolution $grid refinements 0 refined 0 floored 0]

    # Evaluate the origin and its gradient on the grid that the rule asks for there
    set origin [lrepeat $dimension 0.0]
    try {
        lassign [Gradient $state $origin $step $scheme tally] g0 gradient0
        lassign [Refine $state $settings $origin [list $g0 $gradient0] tally] g0 gradient0
    } trap {AMBER LIMIT UNDEFINED} {message} {
        dict set result reason "no gradient at the origin: $message"
        return [dict merge $result $tally [dict create resolution [amber::limit::resolution $state]]]
    }
    dict set result g0 $g0
    dict set result gradient0 $gradient0
    if {[Dot $gradient0 $gradient0] == 0} {
        dict set result reason "the gradient at the origin is zero in every variable"
        return [dict merge $result $tally [dict create resolution [amber::limit::resolution $state]]]
    }

    # Place the starts on the steepest axes, no further out than the reach
    # An axis that barely moves g would put its start where the linearised g is zero, far
    # outside any cell's working range. The reach is widened to twice the linear distance at
    # the origin, because a g that flattens along the way (a Qcrit that saturates) puts beta
    # well beyond that distance, and the steepest axis start must be able to lie beyond beta.
    variable margin
    set linear [expr {abs($g0) / [Norm $gradient0]}]
    set reach [expr {max([dict get $settings reach], $margin * $linear)}]
    dict set result reach $reach
    set plan [list [list origin origin $origin]]
    set slopes {}
    set index 0
    foreach component $gradient0 {
        if {$component != 0} {
            lappend slopes [list $index [expr {abs($component)}]]
        }
        incr index
    }
    set slopes [lsort -real -decreasing -index 1 $slopes]
    foreach slope [lrange $slopes 0 [dict get $settings axes]-1] {
        lassign $slope index size
        set length [expr {min(abs($g0) / $size, $reach)}]
        foreach sign {+ -} distance [list $length [expr {-$length}]] {
            lappend plan [list axis $sign[lindex $variables $index] [lreplace $origin $index $index $distance]]
        }
    }

    # Draw the random starts
    set random [amber::random::stream [dict get $settings seed] [dict get $settings stream]]
    set count [expr {[dict get $settings starts] - [llength $plan]}]
    set normals [amber::random::normals random [expr {$count * $dimension}]]
    for {set index 0} {$index < $count} {incr index} {
        lappend plan [list random "random [expr {$index + 1}]" \
            [lrange $normals [expr {$index * $dimension}] [expr {($index + 1) * $dimension - 1}]]]
    }

    # Walk from every start
    set sign [expr {$g0 >= 0 ? 1 : -1}]
    set starts {}
    foreach entry $plan {
        lassign $entry kind label start
        set first [expr {$kind eq "origin" ? [list $g0 $gradient0] : {}}]
        set walk [Walk $state $settings $start $first tally]
        dict set walk resolution [amber::limit::resolution $state]
        dict set walk distance {}
        dict set walk beta {}
        if {[dict get $walk status] eq "converged"} {
            set distance [Norm [dict get $walk point]]
            dict set walk distance $distance
            dict set walk beta [expr {$sign * $distance}]
        }
        lappend starts [dict merge [dict create kind $kind label $label start $start] $walk]
    }
    dict set result starts $starts
    dict set result resolution [amber::limit::resolution $state]
    foreach key {evaluations batches refinements refined floored} {
        dict set result $key [dict get $tally $key]
    }

    # Group the converged starts
    set regions [Regions $starts $variables [dict get $settings angle] [dict get $settings tolerance]]
    if {[llength $regions] == 0} {
        set reached [lsort -real [lmap entry $starts {Norm [dict get $entry point]}]]
        set span [format %.4g [lindex $reached 0]]
        if {[format %.4g [lindex $reached end]] ne $span} {
            append span [format " to %.4g" [lindex $reached end]]
        }
        dict set result reason "no start converged, and the starts ended $span sigma from the origin"
        return $result
    }
    dict set result regions $regions

    # Report the nearest region
    set global [least [lmap region $regions {dict get $region distance}]]
    set chosen [lindex $regions $global]
    dict set result status estimated
    dict set result global $global
    dict set result beta [dict get $chosen beta]
    dict set result p [amber::stats::normal_tail [dict get $chosen beta]]
    dict set result point [dict get $chosen point]
    dict set result dominant [dict get $chosen dominant]
    return $result
}

# Format the dominant variables with their shares in percent
proc amber::wcp::Shares {dominant} {
    set words {}
    foreach pair $dominant {
        lassign $pair name share
        lappend words [format "%s %.1f%%" $name [expr {100 * $share}]]
    }
    return [join $words ", "]
}

# Return a count and a noun, plural unless the count is 1
proc amber::wcp::Count {count noun} {
    return [expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}]
}

# Return a plain-text report of a search
proc amber::wcp::report {result state} {
    set lines [list "Worst-case point search of [dict get $state name], dimension [amber::limit::dimension $state]"]
    lappend lines [format "%-12s %-7s %10s %6s %9s  %s" start kind iterations steps halvings result]
    foreach entry [dict get $result starts] {
        set outcome [dict get $entry status]
        if {$outcome eq "converged"} {
            set outcome "beta [format %.6g [dict get $entry beta]]"
            if {[dict get $entry rule] eq "beta"} {
                append outcome " on the beta rule"
            }
        } elseif {[dict get $entry reason] ne {}} {
            append outcome ", [dict get $entry reason]"
        }
        if {[dict get $entry resolution] ne {}} {
            append outcome ", grid [format %.4g [dict get $entry resolution]] at the end"
        }
        lappend lines [format "%-12s %-7s %10d %6d %9d  %s" [dict get $entry label] [dict get $entry kind] \
            [dict get $entry iterations] [dict get $entry steps] [dict get $entry halvings] $outcome]
    }

    # List the regions
    set number 0
    foreach region [dict get $result regions] {
        incr number
        set labels [lmap member [dict get $region starts] {dict get [lindex [dict get $result starts] $member] label}]
        lappend lines [format "region %d: beta %.6g, dominant %s, starts %s" $number [dict get $region beta] \
            [Shares [dict get $region dominant]] [join $labels ", "]]
    }

    # Give the global result and the counts
    if {[dict get $result status] eq "estimated"} {
        lappend lines [format "global: region %d, beta %.6g, p %.4g, dominant %s" \
            [expr {[dict get $result global] + 1}] [dict get $result beta] [dict get $result p] \
            [Shares [dict get $result dominant]]]
    } else {
        lappend lines "global: not estimated, [dict get $result reason]"
    }
    lappend lines "[dict get $result evaluations] g evaluations in [dict get $result batches] batches,\
        [dict get $result difference] differences, seed [dict get $result seed], stream [dict get $result stream]"

    # Give the grid of a state with the resolution hook
    if {[dict get $result grid] ne {}} {
        set line [format "grid of g %.4g" [dict get $result resolution]]
        if {[dict get $result refinements] == 0} {
            append line ", not refined"
        } else {
            append line [format " at the end, from %.4g, %s taking %d of the evaluations" [dict get $result grid] \
                [Count [dict get $result refinements] refinement] [dict get $result refined]]
        }
        if {[dict get $result floored]} {
            append line ", held at the state's floor"
        }
        lappend lines $line
    }
    return [join $lines \n]
}
