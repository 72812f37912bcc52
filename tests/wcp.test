# Worst-case point search tests
source [file join [file dirname [info script]] common.tcl]

set settings {starts 6 axes 2 step 0.001 iterations 50 halvings 10 tolerance 1e-6 angle 10 reach 8 seed 1 stream 2}
set one_path {name one-path mean 20e-12 sigma 5e-12 limit 45e-12 more 0 more_sigma 4e-12}
set ten_path {name ten-path mean 20e-12 sigma 5e-12 limit 45e-12 more 10 more_sigma 4e-12}

# Search a case with the shared settings and some changed
proc search_case {case args} {
    return [amber::wcp::search [amber::analytic::state $case] [dict merge $::settings $args]]
}

# Return the error code and message of a script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Count the calls and points seen by an evaluator
proc counting {command points} {
    incr ::seen_batches
    incr ::seen_points [llength $points]
    return [{*}$command $points]
}

# Return the same value at every point
proc constant {value points} {
    return [lrepeat [llength $points] $value]
}

# Return g = 2 - z0, moved off the boundary on every single-point batch
proc shifted {points} {
    set values [lmap point $points {expr {2.0 - [lindex $point 0]}}]
    if {[llength $points] == 1} {
        set values [lmap value $values {expr {$value + 1e-3}}]
    }
    return $values
}

# Return a word where a number belongs
proc garbled {points} {
    return [lrepeat [llength $points] slow]
}

# Return one value too few
proc short {points} {
    return [lrepeat [expr {[llength $points] - 1}] 1.0]
}

# Return g = 3 sqrt(a^2 + b^2) - (a z0 + b z1), a plane at distance 3 along (a, b)
proc plane {a b points} {
    set reach [expr {3.0 * sqrt($a * $a + $b * $b)}]
    return [lmap point $points {expr {$reach - $a * [lindex $point 0] - $b * [lindex $point 1]}}]
}

# Build a converged start at a point
proc converged {point} {
    set distance [expr {sqrt([amber::wcp::Dot $point $point])}]
    return [dict create status converged point $point distance $distance beta $distance]
}

puts "wcp.test: one path"

test wcp-one-1 {the one-path search finds beta 5} -body {
    set result [search_case $one_path]
    puts "one-path: beta [dict get $result beta], p [dict get $result p]"
    list [dict get $result status] [expr {abs([dict get $result beta] - 5.0) <= 1e-6}]
} -result {estimated 1}

test wcp-one-2 {p agrees with Q(5) from scipy} -body {
    set result [search_case $one_path]
    set tail [python_check {from scipy.stats import norm; print(repr(float(norm.sf(5.0))))}]
    puts "one-path: p [dict get $result p], scipy Q(5) $tail"
    expr {abs([dict get $result p] / $tail - 1.0) <= 1e-5}
} -result 1

test wcp-one-3 {path0 holds the whole distance} -body {
    set dominant [dict get [search_case $one_path] dominant]
    puts "one-path: dominant $dominant"
    list [llength $dominant] [lindex $dominant 0 0] [expr {[lindex $dominant 0 1] == 1.0}]
} -result {1 path0 1}

test wcp-one-4 {g0 over the gradient length is 5 by hand, and the search agrees} -body {
    set result [search_case $one_path]
    set linear [expr {[dict get $result g0] / abs([lindex [dict get $result gradient0] 0])}]
    puts "one-path: g0 [dict get $result g0], gradient0 [dict get $result gradient0], ratio $linear"

    # Slack 25 ps over sigma 5 ps
    list [expr {abs($linear - 25.0 / 5.0) <= 1e-9}] [expr {abs([dict get $result beta] - $linear) <= 1e-6}]
} -result {1 1}

test wcp-one-5 {the counts equal the points and batches the evaluator sees} -body {
    set state [amber::analytic::state $one_path]
    dict set state evaluate [list counting [dict get $state evaluate]]
    set ::seen_batches 0
    set ::seen_points 0
    set result [amber::wcp::search $state $settings]
    puts "one-path: [dict get $result evaluations] evaluations in [dict get $result batches] batches,\
        evaluator saw $::seen_points in $::seen_batches"
    list [expr {[dict get $result evaluations] == $::seen_points}] \
        [expr {[dict get $result batches] == $::seen_batches}] [expr {$::seen_points > 0}]
} -result {1 1 1}

test wcp-one-6 {starts come in the order origin, axes and random, the random ones from the stream} -body {
    set result [search_case $one_path]
    set random [amber::random::stream 1 2]
    set normals [amber::random::normals random 3]
    set starts [dict get $result starts]
    list [lmap entry $starts {dict get $entry kind}] [lmap entry $starts {dict get $entry label}] \
        [lmap entry [lrange $starts 0 2] {format %.6f [dict get $entry start]}] \
        [expr {[lmap entry [lrange $starts 3 end] {dict get $entry start}] eq $normals}]
} -result {{origin axis axis random random random} {origin +path0 -path0 {random 1} {random 2} {random 3}} {0.000000 5.000000 -5.000000} 1}

test wcp-one-7 {the report gives the starts, the regions and the global result} -body {
    set state [amber::analytic::state $one_path]
    set text [amber::wcp::report [amber::wcp::search $state $settings] $state]
    puts $text

    # Count by hand: 3 at the origin; origin start 1 + 3 + 1; +path0 3 + 1; -path0 and each random start 3 + 1 + 3 + 1
    list [regexp -line {^origin\s+origin\s+2\s+1\s+0\s+beta 5$} $text] \
        [regexp -line {^region 1: beta 5, dominant path0 100.0%, starts origin, } $text] \
        [regexp -line {^global: region 1, beta 5, p 2.867e-07, dominant path0 100.0%$} $text] \
        [regexp -line {^44 g evaluations in 22 batches, central differences, seed 1, stream 2$} $text]
} -result {1 1 1 1}

test wcp-one-8 {the origin start takes one full step, because the merit weight is positive at the origin} -body {
    set result [search_case $one_path starts 1 axes 0]
    set entry [lindex [dict get $result starts] 0]
    puts "one-path origin: [dict get $entry iterations] iterations, [dict get $entry steps] step,\
        [dict get $entry halvings] halvings, beta [dict get $entry beta]"
    list [dict get $entry status] [dict get $entry steps] [dict get $entry halvings] \
        [expr {abs([dict get $entry beta] - 5.0) <= 1e-9}]
} -result {converged 1 0 1}

puts "wcp.test: ten paths"

test wcp-ten-1 {the gradient at the origin and the steepest axes, ties to the lower index, in both schemes} -body {
    set rows {}

    # Every path ties at the origin, so a step down in one path leaves the others at the maximum
    foreach {scheme first other} {forward 5e-12 4e-12 central 2.5e-12 2e-12} {
        set result [search_case $ten_path difference $scheme]
        set gradient [dict get $result gradient0]
        puts "ten-path $scheme: gradient0 $gradient"
        lappend rows [expr {abs([lindex $gradient 0] + $first) <= 1e-20}] \
            [expr {[lmap value [lrange $gradient 1 end] {expr {abs($value + $other) <= 1e-20}}] eq [lrepeat 10 1]}] \
            [lmap entry [dict get $result starts] {dict get $entry label}]
    }
    set rows
} -result {1 1 {origin +path0 -path0 +path1 -path1 {random 1}} 1 1 {origin +path0 -path0 +path1 -path1 {random 1}}}

test wcp-ten-2 {every seed from 1 to 10 finds beta 5 and reports beta 6.25 as other regions} -body {
    set found {}
    set lacking {}
    foreach seed {1 2 3 4 5 6 7 8 9 10} {
        set result [search_case $ten_path seed $seed]
        set counts {0 0 0}
        foreach entry [dict get $result starts] {
            set beta [dict get $entry beta]
            if {$beta ne {} && abs($beta - 5.0) <= 1e-6} {
                lset counts 0 [expr {[lindex $counts 0] + 1}]
            } elseif {$beta ne {} && abs($beta - 6.25) <= 1e-6} {
                lset counts 1 [expr {[lindex $counts 1] + 1}]
            } else {
                lset counts 2 [expr {[lindex $counts 2] + 1}]
            }
        }
        set others 0
        set index 0
        foreach region [dict get $result regions] {
            if {$index != [dict get $result global] && abs([dict get $region beta] - 6.25) <= 1e-6} {
                incr others
            }
            incr index
        }
        puts "ten-path seed $seed: global beta [dict get $result beta], starts at 5, 6.25 and elsewhere: $counts,\
            other regions at 6.25: $others"
        if {!([dict get $result beta] ne {} && abs([dict get $result beta] - 5.0) <= 1e-6)} {
            dict set found seed_$seed "global beta [dict get $result beta]"
        }
        if {$others == 0} {
            lappend lacking $seed
        }
    }
    list [listed_misses wcp_ten_path_global $found] $lacking
} -result {{{} {}} {}}

test wcp-plane-1 {a plane gives beta 3 and shares a^2 and b^2 over their sum by hand, largest first in both orders} -body {
    set rows {}
    foreach {a b} {1.0 2.0 2.0 1.0} {
        set state [amber::limit::create plane {x y} [list plane $a $b]]
        set result [amber::wcp::search $state $::settings]
        puts "plane $a $b: beta [dict get $result beta], dominant [dict get $result dominant]"
        lappend rows [format %.6f [dict get $result beta]] \
            [lmap pair [dict get $result dominant] {list [lindex $pair 0] [format %.6f [lindex $pair 1]]}]
    }
    set rows
} -result {3.000000 {{y 0.800000} {x 0.200000}} 3.000000 {{x 0.800000} {y 0.200000}}}

puts "wcp.test: curved boundary"

# Return g = beta - u + k v^2 / 2 in axes (u, v) turned by an angle from (z0, z1)
# The boundary bends away from the origin, so the design point is beta along u for every k > 0.
proc parabola {beta curvature angle points} {
    set radians [expr {$angle * acos(-1) / 180.0}]
    set c [expr {cos($radians)}]
    set s [expr {sin($radians)}]
    return [lmap point $points {
        lassign $point x y
        set u [expr {$c * $x + $s * $y}]
        set v [expr {-$s * $x + $c * $y}]
        expr {$beta - $u + 0.5 * $curvature * $v * $v}
    }]
}

# Walk plain HL-RF steps with the exact gradient and return the iterations taken, or the limit
proc plain_hlrf {beta curvature angle start limit} {
    set radians [expr {$angle * acos(-1) / 180.0}]
    set c [expr {cos($radians)}]
    set s [expr {sin($radians)}]
    set point $start
    for {set iteration 1} {$iteration <= $limit} {incr iteration} {
        lassign $point x y
        set v [expr {-$s * $x + $c * $y}]
        set g [lindex [parabola $beta $curvature $angle [list $point]] 0]
        set gradient [list [expr {-$c - $curvature * $v * $s}] [expr {-$s + $curvature * $v * $c}]]
        set scale [expr {([amber::wcp::Dot $gradient $point] - $g) / [amber::wcp::Dot $gradient $gradient]}]
        set next [lmap component $gradient {expr {$scale * $component}}]
        set moved [amber::wcp::Norm [lmap a $next b $point {expr {$a - $b}}]]
        set point $next
        if {$moved <= 1e-6} {
            return $iteration
        }
    }
    return $limit
}

test wcp-curved-1 {beta 3 and curvature 0.8: every start converges to beta 3 within 1e-3, where plain HL-RF steps from every start but the origin reach the limit} -body {
    set state [amber::limit::create parabola {z0 z1} {parabola 3.0 0.8 30.0}]
    set result [amber::wcp::search $state $settings]
    puts [amber::wcp::report $result $state]
    set rows {}
    foreach entry [dict get $result starts] {
        set plain [plain_hlrf 3.0 0.8 30.0 [dict get $entry start] 50]
        puts "parabola [dict get $entry label]: [dict get $entry iterations] iterations with the line search,\
            plain HL-RF [expr {$plain < 50 ? "converges in $plain" : "reaches the limit of 50"}]"
        lappend rows [dict get $entry kind] [dict get $entry status] \
            [expr {abs([dict get $entry beta] - 3.0) <= 1e-3}] [expr {$plain >= 50}]
    }
    list [dict get $result status] [expr {abs([dict get $result beta] - 3.0) <= 1e-3}] [llength [dict get $result regions]] $rows
} -result {estimated 1 1 {origin converged 1 0 axis converged 1 1 axis converged 1 1 axis converged 1 1 axis converged 1 1 random converged 1 1}}

# Return g = 1 - z0 near the origin and 5 further out, so no step along the HL-RF direction lowers the merit
proc ledge {points} {
    return [lmap point $points {
        expr {[amber::wcp::Norm $point] <= 0.01 ? 1.0 - [lindex $point 0] : 5.0}
    }]
}

test wcp-curved-2 {a merit that no halving lowers within the count reads not converged at the last point} -body {
    set state [amber::limit::create ledge {z0 z1} ledge]
    set result [amber::wcp::search $state [dict merge $settings {starts 1 axes 0 halvings 4}]]
    set entry [lindex [dict get $result starts] 0]
    puts "ledge: [dict get $entry status], [dict get $entry reason], point [dict get $entry point]"

    # Count by hand: 5 at the origin and one for each of the 5 step lengths
    list [dict get $entry status] [dict get $entry reason] [dict get $entry point] [dict get $entry beta] \
        [dict get $entry halvings] [dict get $result evaluations] [dict get $result status]
} -result {{not converged} {no step down to 0.0625 of the HL-RF step lowers the merit at iteration 1} {0.0 0.0} {} 4 10 {not estimated}}

test wcp-reach-1 {an axis start stops at the reach, and a steep axis starts where the linearised g is zero} -body {
    # A plane at distance 3 whose second axis slope is 0.01 would put that axis start at 300
    set rows {}
    foreach reach {8.0 400.0} {
        set state [amber::limit::create plane {x y} {plane 1.0 0.01}]
        set result [amber::wcp::search $state [dict merge $settings [list reach $reach]]]
        set starts [lmap entry [lrange [dict get $result starts] 1 4] {
            list [dict get $entry label] [lmap value [dict get $entry start] {format %.4f $value}]
        }]
        puts "plane 1 0.01, reach $reach: axis starts $starts, beta [dict get $result beta]"
        lappend rows $starts [format %.6f [dict get $result beta]]
    }
    set rows
} -result {{{+x {3.0001 0.0000}} {-x {-3.0001 0.0000}} {+y {0.0000 8.0000}} {-y {0.0000 -8.0000}}} 3.000000 {{+x {3.0001 0.0000}} {-x {-3.0001 0.0000}} {+y {0.0000 300.0150}} {-y {0.0000 -300.0150}}} 3.000000}

# Return g = 10 sqrt(a^2 + b^2) - (a z0 + b z1), a plane at distance 10 along (a, b)
proc plane10 {a b points} {
    set reach [expr {10.0 * sqrt($a * $a + $b * $b)}]
    return [lmap point $points {expr {$reach - $a * [lindex $point 0] - $b * [lindex $point 1]}}]
}

test wcp-reach-2 {the reach widens to twice the linear distance at the origin, and a larger reach setting still wins} -body {
    # A plane at distance 10 whose second axis slope is 0.2 would put that axis start at 51
    set rows {}
    foreach reach {6.0 19.99 20.01} {
        set state [amber::limit::create plane {x y} {plane10 1.0 0.2}]
        set result [amber::wcp::search $state [dict merge $settings [list reach $reach]]]
        set starts [lmap entry [lmap index {1 3} {lindex [dict get $result starts] $index}] {
            list [dict get $entry label] [lmap value [dict get $entry start] {format %.4f $value}]
        }]
        puts "plane 1 0.2 at 10, reach $reach: reach used [format %.4f [dict get $result reach]], axis starts $starts,\
            beta [dict get $result beta]"
        lappend rows [format %.4f [dict get $result reach]] $starts
    }
    set rows
} -result {20.0000 {{+x {10.1980 0.0000}} {+y {0.0000 20.0000}}} 20.0000 {{+x {10.1980 0.0000}} {+y {0.0000 20.0000}}} 20.0100 {{+x {10.1980 0.0000}} {+y {0.0000 20.0100}}}}

puts "wcp.test: grid of g"

# Return g = beta |a| - a . z rounded to the grid in ::grid, as a bisection would
proc gridded {beta slopes points} {
    set norm [amber::wcp::Norm $slopes]
    return [lmap point $points {
        set g [expr {$beta * $norm - [amber::wcp::Dot $slopes $point]}]
        expr {$::grid * round($g / $::grid)}
    }]
}

# Report the grid in ::grid, or refine it but never below ::floor
proc grid_hook {args} {
    if {[llength $args] == 0} {
        return $::grid
    }
    lappend ::asked [lindex $args 0]
    set ::grid [expr {max(min([lindex $args 0], $::grid), $::floor)}]
    return $::grid
}

# Return a grid that is not a number
proc garbled_hook {args} {
    return fine
}

# Build the gridded plane at beta 10 in 14 variables with slopes 1 to 14 over their length
proc gridded_state {hook} {
    set slopes {}
    set variables {}
    for {set index 1} {$index <= 14} {incr index} {
        lappend slopes [expr {$index / sqrt(1015.0)}]
        lappend variables z$index
    }
    return [amber::limit::create gridded $variables [list gridded 10.0 $slopes] $hook]
}

set cell_settings {starts 6 axes 2 step 0.5 iterations 20 halvings 8 difference central tolerance 0.01 angle 10 reach 6
    seed 1 stream 2}

test wcp-grid-1 {the rule's grid is 0.05 tol |grad g|, and a grid above it is halved until it is not} -body {
    list [format %.4g [amber::wcp::grid 0.01 1.16e-16]] [amber::wcp::Finer 0.05 5e-4] \
        [amber::wcp::Finer 5.0005e-4 5e-4] [amber::wcp::Finer 5e-4 5e-4] [amber::wcp::Finer 4.9995e-4 5e-4]
} -result {5.8e-20 0.000390625 0.000250025 {} {}}

test wcp-grid-2 {at a point whose rule asks for 5e-4, a grid just past it is refined and measured again, and one just inside is not} -body {
    set rows {}
    foreach current {5.005e-4 4.995e-4} {
        set ::grid $current
        set ::floor 0.0
        set ::asked {}
        set state [amber::limit::create plane {x y} {plane 0.6 0.8} grid_hook]
        set tally {evaluations 0 batches 0 refinements 0 refined 0 floored 0}
        lassign [amber::wcp::Gradient $state {1.0 0.5} 0.5 central tally] g gradient
        set wanted [amber::wcp::grid 0.01 [amber::wcp::Norm $gradient]]
        amber::wcp::Refine $state $::cell_settings {1.0 0.5} [list $g $gradient] tally
        puts "grid $current against the rule's [format %.6g $wanted]: asked for {$::asked}, now $::grid,\
            [amber::wcp::Count [dict get $tally refinements] refinement] taking [dict get $tally refined] of [dict get $tally evaluations] evaluations"
        lappend rows [format %.6g $wanted] $::asked $::grid [dict get $tally refinements] [dict get $tally refined]
    }
    set rows
} -result {0.0005 0.00025025 0.00025025 1 5 0.0005 {} 4.995e-4 0 0}

test wcp-grid-3 {a plane at beta 10 in 14 variables on a bisection grid converges with the rule, and not on a grid 100 times coarser} -body {
    set rows {}
    foreach {label floor hook} {rule 0.0 grid_hook "no hook" 0.0 {} "floor 0.05" 0.05 grid_hook} {
        set ::grid 0.05
        set ::floor $floor
        set ::asked {}
        set state [gridded_state $hook]
        set result [amber::wcp::search $state $::cell_settings]
        set betas [lmap entry [dict get $result starts] {
            expr {[dict get $entry status] eq "converged" ? [format %.5f [dict get $entry beta]] : "-"}
        }]
        puts "gridded plane, $label: [dict get $result status], beta [dict get $result beta], starts $betas,\
            [dict get $result evaluations] evaluations, [dict get $result refined] of them after\
            [amber::wcp::Count [dict get $result refinements] refinement], grid $::grid"
        set converged [llength [lsearch -all -exact [lmap entry [dict get $result starts] {dict get $entry status}] converged]]
        set within [expr {[dict get $result beta] ne {} && abs([dict get $result beta] - 10.0) <= 0.01}]
        lappend rows $label [dict get $result status] $within $converged [dict get $result resolution] [dict get $result floored]
    }
    set rows
} -result {rule estimated 1 6 0.000390625 0 {no hook} {not estimated} 0 0 {} 0 {floor 0.05} {not estimated} 0 0 0.05 1}

test wcp-grid-4 {the report of a state with the hook gives its grid, and one without the hook gives none} -body {
    set ::grid 0.05
    set ::floor 0.0
    set state [gridded_state grid_hook]
    set text [amber::wcp::report [amber::wcp::search $state $::cell_settings] $state]
    puts $text
    set plain [amber::limit::create plane {x y} {plane 1.0 2.0}]
    set other [amber::wcp::report [amber::wcp::search $plain $::settings] $plain]
    list [regexp -line {^grid of g 0.0003906 at the end, from 0.05, 1 refinement taking 29 of the evaluations$} $text] \
        [regexp -line {^origin .* beta 10\.?[0-9]*, grid 0.0003906 at the end$} $text] [regexp {grid} $other]
} -result {1 1 0}

test wcp-grid-5 {a hook that gives a word, a refinement without the hook or to a grid of 0, and a garbled hook fail} -body {
    set state [amber::limit::create plane {x y} {plane 1.0 2.0} garbled_hook]
    set plain [amber::limit::create plane {x y} {plane 1.0 2.0}]
    list [failure {amber::wcp::search $state $::cell_settings}] [failure {amber::limit::refine $plain 1e-3}] \
        [failure {amber::limit::refine [amber::limit::create plane {x y} {plane 1.0 2.0} grid_hook] 0}] \
        [failure {amber::limit::create plane {x y} {plane 1.0 2.0} "grid_hook \{"}] [amber::limit::resolution $plain]
} -result {{{AMBER LIMIT} {limit state plane gave a grid of "fine", which is not a number above 0}} {{AMBER LIMIT} {limit state plane has no resolution hook to refine}} {{AMBER LIMIT} {limit state plane cannot be refined to a grid of "0"}} {{AMBER LIMIT} {limit state plane has a resolution hook that is not a command}} {}}

puts "wcp.test: beta rule"

# Return g = 10 - u + k |v|^2 / 2 on the grid in ::grid, with u along the slopes of gridded_state
proc bowl {curvature points} {
    set slopes {}
    for {set index 1} {$index <= 14} {incr index} {
        lappend slopes [expr {$index / sqrt(1015.0)}]
    }
    return [lmap point $points {
        set u [amber::wcp::Dot $slopes $point]
        set g [expr {10.0 - $u + 0.5 * $curvature * ([amber::wcp::Dot $point $point] - $u * $u)}]
        expr {$::grid * round($g / $::grid)}
    }]
}

test wcp-beta-1 {the beta rule holds a point at the tolerance and not just past it, in the gain, the offset and the grid} -body {
    # The rule's grid at |grad g| 2 and tolerance 0.01 is 1e-3
    set rows {}
    foreach {g gain grid} {0.02 0.01 1e-3  0.0200001 0.01 1e-3  -0.02 0.01 1e-3  0.02 0.0100001 1e-3
            0.02 -0.5 1e-3  0.02 0.01 1.0000001e-3  0.02 0.01 {}} {
        lappend rows [amber::wcp::settled $g 2.0 $gain $grid 0.01]
    }
    set rows
} -result {1 0 1 0 1 0 0}

test wcp-beta-2 {a bowl at beta 10 in 14 variables on a bisection grid converges from every start, some of them on the beta rule where no halving lowers the merit} -body {
    set ::grid 0.05
    set ::floor 0.0
    set state [amber::limit::create bowl [dict get [gridded_state {}] variables] {bowl 0.05} grid_hook]
    set result [amber::wcp::search $state $::cell_settings]
    puts [amber::wcp::report $result $state]
    set rows {}
    foreach entry [dict get $result starts] {
        lappend rows [dict get $entry status] [dict get $entry rule] \
            [expr {abs([amber::wcp::Norm [dict get $entry point]] - 10.0) <= 0.01}]
    }
    list [dict get $result status] [expr {abs([dict get $result beta] - 10.0) <= 0.01}] $rows
} -result {estimated 1 {converged point 1 converged beta 1 converged point 1 converged point 1 converged beta 1 converged point 1}}

# Return g of a plane at beta 3, with no value where z0 lies below -0.5
proc holed {points} {
    foreach point $points {
        if {[lindex $point 0] < -0.5} {
            return -code error -errorcode {AMBER LIMIT UNDEFINED} "no value at z0 = [lindex $point 0]"
        }
    }
    return [plane 0.6 0.8 $points]
}

test wcp-undefined-1 {a start where g has no value ends as not converged with the evaluator's message, and no value at the origin is not estimated} -body {
    set state [amber::limit::create holed {z0 z1} holed]
    set result [amber::wcp::search $state $::settings]
    set rows [lmap entry [dict get $result starts] {list [dict get $entry label] [dict get $entry status] [dict get $entry reason]}]
    set none [amber::limit::create nowhere {z0 z1} {apply {points {return -code error -errorcode {AMBER LIMIT UNDEFINED} "deck 0123 failed"}}}]
    set empty [amber::wcp::search $none $::settings]
    list [dict get $result status] [format %.4f [dict get $result beta]] [lsearch -inline -index 0 $rows -z0] \
        [llength [lsearch -all -index 1 $rows converged]] [dict get $empty status] [dict get $empty reason]
} -result {estimated 3.0000 {-z0 {not converged} {no value at z0 = -5.000000000000551}} 5 {not estimated} {no gradient at the origin: deck 0123 failed}}

puts "wcp.test: least"

test wcp-least-1 {the least of unequal values in either order} -body {
    list [amber::wcp::least {3.0 1.0 2.0}] [amber::wcp::least {1.0 3.0}] [amber::wcp::least {3.0 1.0}]
} -result {1 0 1}

test wcp-least-2 {a tie goes to the lower index} -body {
    amber::wcp::least {2.0 1.5 1.5}
} -result 1

test wcp-least-3 {an empty list fails} -body {
    failure {amber::wcp::least {}}
} -result {{AMBER WCP} {no distance to pick the least from}}

test wcp-least-4 {a word among the distances fails} -body {
    failure {amber::wcp::least {1.0 far}}
} -result {{AMBER WCP} {distance "far" is not a finite number}}

puts "wcp.test: regions"

test wcp-regions-1 {points 9.9 degrees apart share a region in either order} -body {
    set angle [expr {9.9 * acos(-1) / 180.0}]
    set near [converged {5.0 0.0}]
    set far [converged [list [expr {5.5 * cos($angle)}] [expr {5.5 * sin($angle)}]]]
    list [lmap region [amber::wcp::Regions [list $near $far] {a b} 10.0 1e-6] {dict get $region starts}] \
        [lmap region [amber::wcp::Regions [list $far $near] {a b} 10.0 1e-6] {dict get $region starts}] \
        [lmap region [amber::wcp::Regions [list $far $near] {a b} 10.0 1e-6] {dict get $region beta}]
} -result {{{0 1}} {{1 0}} 5.0}

test wcp-regions-2 {points 10.1 degrees apart open two regions, the nearer first} -body {
    set angle [expr {10.1 * acos(-1) / 180.0}]
    set near [converged {5.0 0.0}]
    set far [converged [list [expr {5.5 * cos($angle)}] [expr {5.5 * sin($angle)}]]]
    list [lmap region [amber::wcp::Regions [list $near $far] {a b} 10.0 1e-6] {dict get $region starts}] \
        [lmap region [amber::wcp::Regions [list $far $near] {a b} 10.0 1e-6] {dict get $region starts}]
} -result {{0 1} {1 0}}

test wcp-regions-3 {a boundary through the origin gives beta 0 and p 0.5} -body {
    set result [search_case {name edge mean 20e-12 sigma 5e-12 limit 20e-12 more 0 more_sigma 4e-12}]
    puts "edge: beta [dict get $result beta], p [dict get $result p], regions [llength [dict get $result regions]]"
    list [dict get $result status] [expr {abs([dict get $result beta]) <= 1e-6}] \
        [expr {abs([dict get $result p] - 0.5) <= 1e-6}] [llength [dict get $result regions]] [dict get $result dominant]
} -result {estimated 1 1 1 {}}

puts "wcp.test: iteration limit"

test wcp-limit-1 {the origin start converges with exactly n iterations and not with n - 1} -body {
    set found [lindex [dict get [search_case $one_path starts 1 axes 0] starts] 0]
    set count [dict get $found iterations]
    set enough [search_case $one_path starts 1 axes 0 iterations $count]
    set fewer [search_case $one_path starts 1 axes 0 iterations [expr {$count - 1}]]
    set last [lindex [dict get $fewer starts] 0]
    puts "one-path origin: converges in $count iterations, with [expr {$count - 1}]:\
        [dict get $last status] at {[dict get $last point]}"
    list [expr {$count >= 2}] [dict get [lindex [dict get $enough starts] 0] status] \
        [expr {abs([dict get $enough beta] - 5.0) <= 1e-6}] \
        [dict get $last status] [expr {[dict get $last iterations] == $count - 1}] \
        [expr {abs([lindex [dict get $last point] 0] - 5.0) <= 1e-9}] [dict get $last beta] \
        [dict get $fewer status] [dict get $fewer reason] [dict get $fewer beta]
} -result {1 converged 1 {not converged} 1 1 {} {not estimated} {no start converged, and the starts ended 5 sigma from the origin} {}}

test wcp-limit-2 {an end point off the boundary on its fresh evaluation is not accepted} -body {
    set state [amber::limit::create shifted z0 shifted]
    set result [amber::wcp::search $state [dict merge $settings {starts 1 axes 0}]]
    set entry [lindex [dict get $result starts] 0]
    puts "shifted: [dict get $entry status], [dict get $entry reason]"
    list [dict get $entry status] [dict get $entry reason] [dict get $result status]
} -result {{not converged} {end point is 0.001 sigma off the boundary on a fresh evaluation} {not estimated}}

puts "wcp.test: degenerate and nominal cases"

test wcp-zero-1 {a constant evaluator reads not estimated} -body {
    set state [amber::limit::create flat {z0 z1} {constant 1e-12}]
    set result [amber::wcp::search $state $settings]
    puts "flat: [dict get $result status], [dict get $result reason]"
    list [dict get $result status] [dict get $result reason] [dict get $result beta] [dict get $result p] \
        [dict get $result starts] [dict get $result evaluations] [dict get $result batches]
} -result {{not estimated} {the gradient at the origin is zero in every variable} {} {} {} 5 1}

test wcp-nominal-1 {a 15 ps limit gives beta -1 and p = Phi(1)} -body {
    set case {name nominal mean 20e-12 sigma 5e-12 limit 15e-12 more 0 more_sigma 4e-12}
    set result [search_case $case]
    set phi [python_check {from scipy.stats import norm; print(repr(float(norm.cdf(1.0))))}]
    set exact [amber::analytic::exact $case]
    puts "nominal: beta [dict get $result beta], p [dict get $result p], scipy $phi, exact $exact"
    list [expr {abs([dict get $result beta] + 1.0) <= 1e-6}] [format %.4f [dict get $result p]] \
        [expr {abs([dict get $result p] - $phi) <= 1e-6}] [expr {abs([dict get $result p] - $exact) <= 1e-6}]
} -result {1 0.8413 1 1}

puts "wcp.test: garbled input"

test wcp-garbled-1 {a word from the evaluator fails with the limit state's message} -body {
    failure {amber::wcp::search [amber::limit::create slow {z0 z1} garbled] $settings}
} -result {{AMBER LIMIT} {limit state slow returned "slow" at point {0.0 0.0}, which is not a finite number}}

test wcp-garbled-2 {one value too few fails with the limit state's message} -body {
    failure {amber::wcp::search [amber::limit::create short {z0 z1} short] $settings}
} -result {{AMBER LIMIT} {limit state short returned 4 values for 5 points}}

test wcp-settings-1 {garbled, missing and just-out-of-range settings name their key} -body {
    set state [amber::analytic::state $one_path]
    set messages {}
    foreach {key value} {
        starts 0 axes 3 axes -1 step 0 step fine iterations 0 halvings -1 halvings 1.5 difference backward
        tolerance 0 tolerance NaN angle 0 angle 180 reach 0 reach Inf seed one stream 4294967296
    } {
        lappend messages [failure {amber::wcp::search $state [dict replace $settings $key $value]}]
    }
    lappend messages [failure {amber::wcp::search $state [dict remove $settings tolerance]}]
    lappend messages [failure {amber::wcp::search $state "starts"}]
    join $messages \n
} -result {{AMBER WCP} {setting starts "0" must be a count of at least 1}
{AMBER WCP} {setting axes 3 needs 7 starts, but starts is 6}
{AMBER WCP} {setting axes "-1" must be a count of at least 0}
{AMBER WCP} {setting step "0" must be a number above 0}
{AMBER WCP} {setting step "fine" must be a number above 0}
{AMBER WCP} {setting iterations "0" must be a count of at least 1}
{AMBER WCP} {setting halvings "-1" must be a count of at least 0}
{AMBER WCP} {setting halvings "1.5" must be a count of at least 0}
{AMBER WCP} {setting difference "backward" must be central or forward}
{AMBER WCP} {setting tolerance "0" must be a number above 0}
{AMBER WCP} {setting tolerance "NaN" must be a number above 0}
{AMBER WCP} {setting angle "0" must be a number between 0 and 180, both excluded}
{AMBER WCP} {setting angle "180" must be a number between 0 and 180, both excluded}
{AMBER WCP} {setting reach "0" must be a number above 0}
{AMBER WCP} {setting reach "Inf" must be a number above 0}
{AMBER WCP} {setting seed "one" must be an integer from 0 to 4294967295}
{AMBER WCP} {setting stream "4294967296" must be an integer from 0 to 4294967295}
{AMBER WCP} {setting tolerance is missing}
{AMBER WCP} {settings "starts" are not a dict}}

test wcp-settings-2 {the least settings at each limit run} -body {
    set result [search_case $one_path starts 1 axes 0 iterations 2 halvings 0 angle 0.001]
    list [dict get $result status] [llength [dict get $result starts]]
} -result {estimated 1}

test wcp-settings-3 {settings without a difference scheme take central differences} -body {
    set result [amber::wcp::search [amber::analytic::state $one_path] [dict remove $settings difference]]
    list [dict get $result difference] [dict get $result evaluations]
} -result {central 44}

cleanupTests
