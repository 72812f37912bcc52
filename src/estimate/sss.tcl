# Scaled-sigma sampling

namespace eval amber::sss {
    variable bootstrap_stream 99
    variable decades 2
}

# Throw an SSS error
proc amber::sss::Fail {message} {
    return -code error -level 2 -errorcode {AMBER SSS} $message
}

# Check a scale list against the values given for it
proc amber::sss::Check {scales values what} {
    if {[catch {llength $scales} length] || $length == 0} {
        Fail "the scale list \"$scales\" must hold one or more scales"
    }
    if {[catch {llength $values} count] || $count != $length} {
        Fail "$length scales need $length $what, not \"$values\""
    }
    set seen {}
    foreach scale $scales {
        if {![amber::units::finite $scale] || $scale <= 0} {
            Fail "scale \"$scale\" must be a positive number"
        }
        if {[expr {double($scale)}] in $seen} {
            Fail "scale $scale is repeated in \"$scales\""
        }
        lappend seen [expr {double($scale)}]
    }
}

# Return the stream that samples one scale
proc amber::sss::stream_of {scale} {
    if {![string is entier -strict $scale] || $scale < 1 || $scale > 1000} {
        Fail "sampled scale \"$scale\" must be a whole number from 1 to 1000"
    }
    return [expr {100 + $scale}]
}

# Evaluate the fitted log p at a scale, empty when it is not finite
proc amber::sss::Model {fit scale} {
    dict with fit {
        if {[catch {expr {$a + $b * log($scale) + $c / ($scale * $scale)}} value]} {
            return {}
        }
    }
    if {![amber::units::finite $value]} {
        return {}
    }
    return $value
}

# Fit log p = a + b log s + c/s^2 over the scales with failures and extrapolate
proc amber::sss::extrapolate {scales rates} {
    Check $scales $rates rates
    foreach rate $rates {
        if {![amber::units::finite $rate] || $rate < 0 || $rate > 1} {
            Fail "rate \"$rate\" must be a number from 0 to 1"
        }
    }
    set result [dict create status {not estimated} reason {} scales $scales rates $rates \
        used {} a {} b {} c {} p {}]

    # Take the scales that saw failures
    set used {}
    set values {}
    foreach scale $scales rate $rates {
        if {$rate > 0} {
            lappend used $scale
            lappend values [expr {log($rate)}]
        }
    }
    dict set result used $used
    if {[llength $used] < 3} {
        dict set result reason "failures at [llength $used] of [llength $scales] scales, and the fit needs three"
        return $result
    }

    # Fit with the c column scaled by a power of two
    # The column is fitted as (u/s)^2, with u the power of two at or below the least scale, and c is
    # multiplied back by u^2, because the fit squares 1/s^2 and at scales near 1e-90 that leaves the
    # range of a double. A power of two changes no rounding, so the fit is the same to the last digit
    # wherever the plain column stays in range.
    set unit [expr {2.0 ** floor(log([tcl::mathfunc::min {*}$used]) / log(2.0))}]
    set rows [lmap scale $used {
        set ratio [expr {$scale / $unit}]
        list 1.0 [expr {log($scale)}] [expr {1.0 / ($ratio * $ratio)}]
    }]
    if {[catch {amber::stats::least_squares $rows $values} coefficients options]} {
        if {[lrange [dict get $options -errorcode] 0 2] ne {AMBER STATS SINGULAR}} {
            return -options $options $coefficients
        }
        dict set result reason "the fit is singular ($coefficients)"
        return $result
    }
    lassign $coefficients a b c
    set c [expr {$c * $unit * $unit}]
    set fit [dict create a $a b $b c $c]
    dict set result a $a
    dict set result b $b
    dict set result c $c

    # Evaluate the model at s = 1
    set scale 1.0
    set logp [Model $fit $scale]
    if {$logp eq {}} {
        dict set result reason "the fitted model is not finite at s = [format %g $scale]"
        return $result
    }
    set p [expr {exp($logp)}]
    if {$p == 0.0} {
        dict set result reason "p = exp([format %.6g $logp]) underflows to 0"
        return $result
    }
    if {$p > 1.0} {
        dict set result p $p
        dict set result reason "p = [format %.6g $p] is above 1"
        return $result
    }
    dict set result p $p
    dict set result status estimated
    return $result
}

# Return why an interval is too wide to estimate, or an empty string
proc amber::sss::Width {lower upper} {
    variable decades
    if {$lower <= 0 || $upper > $lower * 10.0 ** $decades} {
        return "the bootstrap interval [format %.4g $lower] .. [format %.4g $upper] spans more than $decades decades"
    }
    return {}
}

# Refit counts drawn from the measured rates and return the interval of p
proc amber::sss::bootstrap {scales counts samples refits seed {confidence 0.95}} {
    variable bootstrap_stream
    set random [amber::random::stream $seed $bootstrap_stream]
    set estimates {}
    set failed 0
    set first {}
    for {set refit 0} {$refit < $refits} {incr refit} {
        set rates {}
        foreach count $counts {
            set drawn [amber::stats::binomial random $samples [expr {double($count) / $samples}]]
            lappend rates [expr {double($drawn) / $samples}]
        }
        set fit [extrapolate $scales $rates]
        if {[dict get $fit status] eq "estimated"} {
            lappend estimates [dict get $fit p]
        } else {
            incr failed
            if {$first eq {}} {
                set first [dict get $fit reason]
            }
        }
    }
    if {$failed > 0} {
        return [dict create status {not estimated} \
            reason "$failed of $refits refits were not estimated, the first because $first"]
    }
    set tail [expr {(1.0 - $confidence) / 2.0}]
    return [dict create status estimated reason {} \
        lower [amber::stats::percentile $estimates $tail] \
        upper [amber::stats::percentile $estimates [expr {1.0 - $tail}]]]
}

# Estimate p from failure counts at each scale, with a bootstrap interval
# -left is a dict of the scales left out of the fit, each with the keys of its failed decks, and
# -lost the lost samples among the failures at each scale, which the report shows.
proc amber::sss::estimate {scales counts samples refits seed args} {
    variable bootstrap_stream
    set options [dict create -left {} -lost {}]
    if {[llength $args] % 2 != 0} {
        Fail "options must come in pairs, got \"$args\""
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            Fail "unknown option \"$option\", expected -left or -lost"
        }
        dict set options $option $value
    }
    foreach {label value least} [list samples $samples 1 refits $refits 1] {
        if {![string is entier -strict $value] || $value < $least} {
            Fail "$label \"$value\" must be a whole number of at least $least"
        }
    }
    Check $scales $counts counts
    foreach count $counts {
        if {![string is entier -strict $count] || $count < 0 || $count > $samples} {
            Fail "failure count \"$count\" must be a whole number from 0 to $samples"
        }
    }

    # Check the lost counts and the scales left out
    set lost [dict get $options -lost]
    if {[llength $lost] > 0} {
        Check $scales $lost "lost counts"
        foreach count $counts value $lost {
            if {![string is entier -strict $value] || $value < 0 || $value > $count} {
                Fail "lost count \"$value\" must be a whole number from 0 to the $count failures of its scale"
            }
        }
    }
    set left [dict get $options -left]
    if {[catch {dict size $left}]} {
        Fail "the scales left out \"$left\" must be a dict of scale to failed decks"
    }
    dict for {scale keys} $left {
        if {[lsearch -exact -real $scales $scale] < 0 || [llength $keys] == 0} {
            Fail "scale \"$scale\" is left out with the failed decks \"$keys\", but it must be a sampled scale with at least one deck"
        }
    }

    # Fit the scales that are not left out
    set kept {}
    set kept_counts {}
    foreach scale $scales count $counts {
        if {[lsearch -exact -real [dict keys $left] $scale] < 0} {
            lappend kept $scale
            lappend kept_counts $count
        }
    }
    if {[llength $kept] == 0} {
        set result [dict create status {not estimated} reason "every scale was left out for failed decks" \
            scales {} rates {} used {} a {} b {} c {} p {}]
    } else {
        set result [extrapolate $kept [lmap count $kept_counts {expr {double($count) / $samples}}]]
    }
    if {[dict size $left] > 0 && [dict get $result status] ne "estimated" && [llength $kept] > 0} {
        dict set result reason "[dict get $result reason], with scale [join [dict keys $left] {, }] left out for failed decks"
    }
    dict set result scales $scales
    dict set result counts $counts
    dict set result fitted $kept
    dict set result left $left
    dict set result lost $lost
    dict set result samples $samples
    dict set result refits $refits
    dict set result seed $seed
    dict set result stream $bootstrap_stream
    dict set result lower {}
    dict set result upper {}
    if {[dict get $result status] ne "estimated"} {
        return $result
    }

    # Bound the estimate and judge the interval width
    set interval [bootstrap $kept $kept_counts $samples $refits $seed]
    dict set result status {not estimated}
    if {[dict get $interval status] ne "estimated"} {
        dict set result reason [dict get $interval reason]
        return $result
    }
    dict set result lower [dict get $interval lower]
    dict set result upper [dict get $interval upper]
    set wide [Width [dict get $interval lower] [dict get $interval upper]]
    if {$wide ne {}} {
        dict set result reason $wide
        return $result
    }
    dict set result status estimated
    return $result
}

# Sample every scale and estimate p
proc amber::sss::run {state scales samples refits seed} {
    Check $scales $scales scales
    set counts {}
    foreach scale $scales {
        lappend counts [amber::mc::failures $state $samples $scale $seed [stream_of $scale]]
    }
    set result [estimate $scales $counts $samples $refits $seed]
    dict set result name [dict get $state name]
    return $result
}

# Format an SSS result
# A result with lost counts shows them beside the failures, and a scale left out names its failed decks.
proc amber::sss::report {result} {
    set lines [list "Scaled-sigma sampling on [dict get $result name]"]
    set lost [expr {[dict exists $result lost] ? [dict get $result lost] : {}}]
    set left [expr {[dict exists $result left] ? [dict get $result left] : {}}]
    if {[llength $lost] > 0} {
        lappend lines [format "  %-6s %-9s %-9s %-6s %s" scale samples failures lost p(s)]
    } else {
        lappend lines [format "  %-6s %-9s %-9s %s" scale samples failures p(s)]
    }
    set samples [dict get $result samples]
    foreach scale [dict get $result scales] count [dict get $result counts] number $lost {
        if {[dict exists $left $scale]} {
            set keys [dict get $left $scale]
            lappend lines [format "  %-6s left out of the fit, %d of %d decks failed: %s" $scale [llength $keys] $samples \
                [join $keys {, }]]
        } elseif {[llength $lost] > 0} {
            lappend lines [format "  %-6s %-9d %-9d %-6d %.5g" $scale $samples $count $number \
                [expr {double($count) / $samples}]]
        } else {
            lappend lines [format "  %-6s %-9d %-9d %.5g" $scale $samples $count \
                [expr {double($count) / $samples}]]
        }
    }
    lappend lines [Summary $result]
    if {[dict get $result lower] ne {}} {
        lappend lines [format "  %-22s %.4g .. %.4g (bootstrap, %d refits, seed %d, stream %d)" \
            "95% interval" [dict get $result lower] [dict get $result upper] \
            [dict get $result refits] [dict get $result seed] [dict get $result stream]]
    }
    return [join $lines \n]
}

# Format the fit and the extrapolated p of a result
proc amber::sss::Summary {result} {
    set lines {}
    if {[dict get $result a] ne {}} {
        lappend lines [format "  %-22s a = %.4g, b = %.4g, c = %.4g over scales %s" fit \
            [dict get $result a] [dict get $result b] [dict get $result c] [dict get $result used]]
    }
    if {[dict get $result status] eq "estimated"} {
        set p [dict get $result p]
        lappend lines [format "  %-22s %.4g (%.3f sigma)" "p = exp(a + c)" $p [amber::stats::tail_sigma $p]]
    } else {
        lappend lines [format "  %-22s not estimated: %s" "p = exp(a + c)" [dict get $result reason]]
    }
    return [join $lines \n]
}
