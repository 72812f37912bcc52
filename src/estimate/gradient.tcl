# Qcrit gradient at the origin

namespace eval amber::gradient {
    variable header {strike state variable minus_fc nominal_fc plus_fc}
}

# Throw a gradient error
proc amber::gradient::Fail {message} {
    return -code error -level 2 -errorcode {AMBER GRADIENT} $message
}

# Return the points of central differences at step h along every axis: -h e1, +h e1, -h e2, ...
proc amber::gradient::points {dimension step} {
    if {![string is entier -strict $dimension] || $dimension < 1} {
        Fail "the dimension \"$dimension\" must be a whole number of at least 1"
    }
    if {![amber::units::finite $step] || $step <= 0} {
        Fail "the step \"$step\" must be a positive number"
    }
    set points {}
    for {set axis 0} {$axis < $dimension} {incr axis} {
        foreach sign {-1 1} {
            set point [lrepeat $dimension 0.0]
            lset point $axis [expr {$sign * $step}]
            lappend points $point
        }
    }
    return $points
}

# Return the text of a gradient table
# nominal is a dict of pair to Qcrit; measured is a list of dicts of pair to Qcrit, one per point
# in the order of points.
proc amber::gradient::text {name step variables nominal measured command} {
    variable header
    set lines [list "# Qcrit of $name at -h and +h along every mismatch variable, h = $step sigma, in fC, written by $command" \
        [join $header \t]]
    dict for {pair value} $nominal {
        set axis 0
        foreach variable $variables {
            set minus [dict get [lindex $measured [expr {2 * $axis}]] $pair]
            set plus [dict get [lindex $measured [expr {2 * $axis + 1}]] $pair]
            set row [list {*}$pair $variable]
            foreach charge [list $minus $value $plus] side {-h 0 +h} {
                if {$charge in {none lost failed}} {
                    Fail "$name [join $pair] reads $charge at $side on $variable, so it has no gradient"
                }
                lappend row [amber::units::format_fc $charge]
            }
            lappend lines [join $row \t]
            incr axis
        }
    }
    return [join $lines \n]\n
}

# Read a gradient table into a dict of pair to {nominal gradient curvature}, in coulombs per sigma
proc amber::gradient::read {path pairs variables step} {
    variable header
    if {![file isfile $path]} {
        Fail "gradient table $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trimright [chan read $channel] \n] \n]
    close $channel
    if {[lindex $lines 1] ne [join $header \t]} {
        Fail "$path:2: expected the header '[join $header { }]'"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 6} {
            Fail "$path:$number: expected 6 tab-separated fields, found [llength $fields]"
        }
        lassign $fields strike state variable minus nominal plus
        foreach charge [list $minus $nominal $plus] {
            if {![amber::units::finite $charge] || $charge <= 0} {
                Fail "$path:$number: '$charge' is not a charge in fC above 0"
            }
        }
        set key [list $strike $state $variable]
        if {[dict exists $rows $key]} {
            Fail "$path:$number: $strike $state $variable appears twice"
        }
        dict set rows $key [list [expr {$minus * 1e-15}] [expr {$nominal * 1e-15}] [expr {$plus * 1e-15}]]
    }

    # Form the model of every pair
    set model {}
    foreach pair $pairs {
        set gradient {}
        set curvature {}
        set base ""
        foreach variable $variables {
            if {![dict exists $rows [list {*}$pair $variable]]} {
                Fail "$path: no row for [join $pair] $variable"
            }
            lassign [dict get $rows [list {*}$pair $variable]] minus nominal plus
            if {$base ne "" && $nominal != $base} {
                Fail "$path: [join $pair] has two nominal values, [amber::units::format_fc $base] and [amber::units::format_fc $nominal] fC"
            }
            set base $nominal
            lappend gradient [expr {($plus - $minus) / (2.0 * $step)}]
            lappend curvature [expr {($plus + $minus - 2.0 * $nominal) / ($step * $step)}]
        }
        dict set model $pair [list $base $gradient $curvature]
    }
    if {[dict size $rows] != [llength $pairs] * [llength $variables]} {
        Fail "$path: [dict size $rows] rows, expected [expr {[llength $pairs] * [llength $variables]}]"
    }
    return $model
}

# Return the predicted Qcrit of a pair at a point and the half-width of its bracket
# The bracket spans count times the RMS of the model's quadratic part at the point's own scale,
# |z|^2 / n, and is never narrower than floor.
proc amber::gradient::bracket {model point count floor} {
    lassign $model nominal gradient curvature
    if {[llength $point] != [llength $gradient]} {
        Fail "the point has [llength $point] values, the gradient [llength $gradient]"
    }
    set predicted $nominal
    set squares 0.0
    foreach value $point slope $gradient {
        set predicted [expr {$predicted + $slope * $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set sum 0.0
    set sum_squares 0.0
    foreach bend $curvature {
        set sum [expr {$sum + $bend / 2.0}]
        set sum_squares [expr {$sum_squares + $bend * $bend / 2.0}]
    }
    set scale2 [expr {$squares / [llength $point]}]
    set residual [expr {$scale2 * sqrt($sum * $sum + $sum_squares)}]
    return [list $predicted [expr {max($count * $residual, $floor)}]]
}
