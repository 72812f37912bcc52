# Timing constraints of the storage cells

namespace eval amber::constraints {
    variable settle 50e-12
    variable push 0.1
    variable band 0.1

    # Related edge, sign of the separation and criterion of each kind
    # A separation grows in the safe direction, so the least passing one is the constraint.
    variable kinds {
        setup_rising {related rise sign - judge capture trigger related}
        recovery_rising {related rise sign - judge capture trigger related}
        hold_rising {related rise sign + judge capture trigger related}
        removal_rising {related rise sign + judge stay from start}
        setup_falling {related fall sign - judge capture trigger constrained}
        hold_falling {related fall sign + judge stay from constrained}
    }
}

proc amber::constraints::Fail {message} {
    return -code error -errorcode {AMBER CONSTRAINTS} $message
}

proc amber::constraints::Reject {message} {
    return -code error -errorcode {AMBER CONSTRAINTS REJECT} $message
}

# Return the label of a constraint
proc amber::constraints::label {entry} {
    set text "[dict get $entry cell] [dict get $entry kind] [dict get $entry pin] [dict get $entry edge]"
    if {[dict get $entry related] ne ""} {
        append text " against [dict get $entry related]"
    }
    return $text
}

# Return the key of a point as the deck prints it
proc amber::constraints::key {constrained related} {
    return [list [amber::deck::number $constrained] [amber::deck::number $related]]
}

# Return the time at which a ramp crosses a fraction of the supply
proc amber::constraints::Crossing {points level} {
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first t0 v0
        lassign $second t1 v1
        if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    Fail "the ramp never crosses [format %g $level] of the supply"
}

# Return the points of a ramp, the time of its threshold crossing and its length
proc amber::constraints::Ramp {header slew edge} {
    set points [amber::header::ramp $header $slew $edge]
    set cross [Crossing $points [amber::header::threshold $header input $edge]]
    return [list $points $cross [lindex $points end 0]]
}

# Write PWL pairs of a ramp whose threshold crossing is at a fixed time
proc amber::constraints::Fixed {points cross at vdd} {
    set pairs {}
    foreach point $points {
        lassign $point time fraction
        lappend pairs [amber::deck::number [expr {$at - $cross + $time}]] [amber::deck::number [expr {$fraction * $vdd}]]
    }
    return $pairs
}

# Write the control lines that place a ramp's threshold crossing at au_t, and its PWL pairs
proc amber::constraints::Moving {points cross vdd} {
    set lets {}
    set pairs {}
    set index 0
    foreach point $points {
        lassign $point time fraction
        incr index
        lappend lets "  let au_p$index = au_t + [amber::deck::number [expr {$time - $cross}]]"
        lappend pairs "\$&au_p$index" [amber::deck::number [expr {$fraction * $vdd}]]
    }
    return [list $lets $pairs]
}

# Write the input sources at their state levels, the pulsed pin through a second source in series
proc amber::constraints::Inputs {cell levels kind pin vdd} {
    set inputs {}
    foreach input [dict get $cell inputs] {
        set level [amber::deck::number [expr {[dict get $levels inputs $input] * $vdd}]]
        set tag [string tolower $input]
        if {$kind eq "pulse" && $input eq $pin} {
            lappend inputs "Vau_in_$tag $input au_pulse pwl(0 $level 1 $level)" "Vau_pulse au_pulse 0 pwl(0 0 1 0)"
        } else {
            lappend inputs "Vau_in_$tag $input 0 pwl(0 $level 1 $level)"
        }
    }
    return $inputs
}

# Return the criterion of a kind: its judge, the pin whose edge starts the delay and the bottom of the bracket
proc amber::constraints::Criterion {kind span resolution} {
    variable kinds
    if {$kind eq "pulse"} {
        return [dict create judge capture trigger none low [expr {$resolution}]]
    }
    set rule [dict get $kinds $kind]
    set trigger [expr {[dict exists $rule trigger] ? [dict get $rule trigger] : "none"}]
    return [dict create judge [dict get $rule judge] trigger $trigger low [expr {-$span}]]
}

# Place a pulse with its first edge fixed and its second edge at au_t
# Returns the alter line of the fixed edge, the control lines of the moved one, the top of the bracket,
# the end of the run and the start of a level judgement.
proc amber::constraints::Pulse {header levels entry slew vdd span window} {
    variable settle
    set pin [dict get $entry pin]
    set edge [dict get $entry edge]
    set first [expr {$edge eq "high" ? "rise" : "fall"}]
    set second [expr {$edge eq "high" ? "fall" : "rise"}]
    lassign [Ramp $header $slew $first] first_points first_cross first_length
    lassign [Ramp $header $slew $second] second_points second_cross second_length
    set origin [expr {$settle + 10e-12 + $first_cross}]
    set base [expr {[dict get $levels inputs $pin] * $vdd}]
    set fixed "alter @vau_in_[string tolower $pin]\[pwl\] = \[ 0 [amber::deck::number $base] [join [Fixed $first_points $first_cross $origin $vdd]] \]"

    # Step the series source by the opposite swing, so that the pin returns to its level
    set delta [lmap point $second_points {list [lindex $point 0] [expr {[lindex $point 1] - ($edge eq "high" ? 1.0 : 0.0)}]}]
    lassign [Moving $delta $second_cross $vdd] lets pairs
    set moves [concat [list "  let au_t = [amber::deck::number $origin] + au_sep"] $lets \
        [list "  alter @vau_pulse\[pwl\] = \[ 0 0 [join $pairs] \]"]]

    # Put the top of the bracket the span past the separation at which the pin first reaches its
    # far rail, because the top must pass and a slow pulse narrower than its ramp peaks short of the rail
    set top [expr {$first_length - $first_cross + $second_cross + $span}]
    return [dict create fixed $fixed moves $moves top $top end [expr {$origin + $top + $second_length + $window}] from {}]
}

# Place the related edge fixed and the constrained edge at au_t, moved by the separation
# Returns what Pulse returns.
proc amber::constraints::Edges {header levels entry constrained_slew related_slew vdd span window} {
    variable settle
    variable kinds
    set rule [dict get $kinds [dict get $entry kind]]
    set pin [dict get $entry pin]
    set related [dict get $entry related]
    lassign [Ramp $header $related_slew [dict get $rule related]] related_points related_cross related_length
    lassign [Ramp $header $constrained_slew [dict get $entry edge]] constrained_points constrained_cross constrained_length
    set origin [expr {$settle + 10e-12 + $span + max($constrained_cross, $related_cross)}]
    set related_start [expr {[dict get $levels inputs $related] * $vdd}]
    set fixed "alter @vau_in_[string tolower $related]\[pwl\] = \[ 0 [amber::deck::number $related_start] [join [Fixed $related_points $related_cross $origin $vdd]] \]"
    set constrained_start [expr {[dict get $levels inputs $pin] * $vdd}]
    lassign [Moving $constrained_points $constrained_cross $vdd] lets pairs
    set moves [concat [list "  let au_t = [amber::deck::number $origin] [dict get $rule sign] au_sep"] $lets \
        [list "  alter @vau_in_[string tolower $pin]\[pwl\] = \[ 0 [amber::deck::number $constrained_start] [join $pairs] \]"]]
    set end [expr {$origin + $span + $constrained_length + $related_length + $window}]
    set from [expr {![dict exists $rule from] ? "" : [dict get $rule from] eq "start" ? [amber::deck::number $settle] : "\$&au_t"}]
    return [dict create fixed $fixed moves $moves top $span end $end from $from]
}

# Write the lines that judge one run and set au_pass
proc amber::constraints::Judge {header entry criterion output final placed vdd} {
    variable push
    variable band
    variable kinds
    set judge [dict get $criterion judge]
    set trigger [dict get $criterion trigger]
    set end [dict get $placed end]
    set out_level [amber::deck::number [expr {$final * $vdd}]]
    set within [amber::deck::number [expr {$band * $vdd}]]
    set lines [list "  meas tran au_qend find v($output) at=[amber::deck::number $end]" "  let au_pass = 0"]

    # Capture by level alone
    if {$judge eq "capture" && $trigger eq "none"} {
        lappend lines "  if abs(au_qend - $out_level) lt $within" "    let au_pass = 1" "  end"
        return $lines
    }

    # Capture by level, then by a delay no more than the push above the reference
    if {$judge eq "capture"} {
        set related_edge [dict get $kinds [dict get $entry kind] related]
        set trigger_pin [expr {$trigger eq "related" ? [dict get $entry related] : [dict get $entry pin]}]
        set trigger_edge [expr {$trigger eq "related" ? $related_edge : [dict get $entry edge]}]
        set output_edge [expr {$final ? "rise" : "fall"}]
        lappend lines "  if abs(au_qend - $out_level) lt $within" \
            "    meas tran au_delay trig v($trigger_pin) val=[amber::deck::number [expr {[amber::header::threshold $header input $trigger_edge] * $vdd}]] $trigger_edge=1 targ v($output) val=[amber::deck::number [expr {[amber::header::threshold $header output $output_edge] * $vdd}]] $output_edge=1" \
            "    if au_ref eq 0" "      let au_ref = au_delay" "    end" \
            "    if au_delay le [amber::deck::number [expr {1.0 + $push}]] * au_ref" "      let au_pass = 1" "    end" "  end"
        return $lines
    }

    # Stay within the band from the start of the judgement to the end
    set extreme [expr {$final ? "min" : "max"}]
    lappend lines "  meas tran au_qext $extreme v($output) from=[dict get $placed from] to=[amber::deck::number $end]" \
        "  if abs(au_qext - $out_level) lt $within" "    let au_pass = 1" "  end"
    return $lines
}

# Write the control lines of one run
# The transient runs one step past the end, because a switch breakpoint can leave the last time
# point a rounding short of the stop.
proc amber::constraints::Run {placed check judge step} {
    set stop [expr {[dict get $placed end] + $step}]
    set tran "  tran [amber::deck::number $step] [amber::deck::number $stop] 0 [amber::deck::number $step]"
    return [join [concat [dict get $placed moves] [list $tran] $check $judge [list "  destroy all"]] \n]
}

# Write the deck of one constraint at a list of {constrained related} transition points
# models is what amber::deck::models returns. With -separations, a dict of point key to a list of
# separations, the deck runs those separations and prints whether each passes instead of bisecting.
proc amber::constraints::deck {spec models header cell entry points args} {
    set options [dict merge {-separations {}} $args]
    set replay [expr {[dict size [dict get $options -separations]] > 0}]
    variable settle
    variable push
    variable band
    set vdd [dict get $spec corner supply]
    set settings [dict get $spec constraint]
    set span [dict get $settings span]
    set window [dict get $settings window]
    set resolution [dict get $settings resolution]
    set step [dict get $spec liberty timestep]
    set kind [dict get $entry kind]
    set state [dict get $entry state]
    set output [lindex [dict get $cell outputs] 0]
    set levels [dict get $cell states $state]
    set start [dict get $levels holds $output]
    set label [label $entry]
    if {[llength $points] == 0} {
        Fail "$label: no point to run"
    }

    # Write the state through switches that open halfway to the first edge
    lassign [amber::deck::switches $vdd [expr {$settle / 2.0}]] on off
    set switches [amber::deck::switch_sources $cell $vdd $off]
    set writes [amber::deck::write_state $cell $state $vdd $on $off]
    set nodes [concat [lindex [amber::cells::writes $cell $state] 1] [list $output]]
    set check [lmap line [amber::deck::check_nodes $cell $state $nodes $vdd $settle "the first edge"] {string cat "  " $line}]

    # Choose the criterion
    set criterion [Criterion $kind $span $resolution]
    set judge [dict get $criterion judge]
    set low [dict get $criterion low]
    set final [expr {$judge eq "capture" ? 1 - $start : $start}]

    set blocks {}
    set keys {}
    set expect {}
    foreach point $points {
        lassign $point constrained_slew related_slew
        set key [key $constrained_slew $related_slew]
        if {$key in $keys} {
            Fail "$label: point $key is given twice"
        }
        lappend keys $key

        # Place the edges and write one run
        if {$kind eq "pulse"} {
            set placed [Pulse $header $levels $entry $constrained_slew $vdd $span $window]
        } else {
            set placed [Edges $header $levels $entry $constrained_slew $related_slew $vdd $span $window]
        }
        set run [Run $placed $check [Judge $header $entry $criterion $output $final $placed $vdd] $step]
        set top [dict get $placed top]
        set fields [dict create KEY $key LABEL $label SET_RELATED [dict get $placed fixed] HI [amber::deck::number $top] RUN $run]

        # Replay the given separations, or bisect
        if {$replay} {
            if {![dict exists $options -separations $key]} {
                Fail "$label: no separation to replay at point $key"
            }
            set runs {}
            foreach separation [dict get $options -separations $key] {
                set text [amber::deck::number $separation]
                lappend runs "let au_sep = $text" $run "echo pass $key $text = \$&au_pass" "let au_done = au_done + 1"
                lappend expect [list {*}$key $text]
            }
            lappend blocks [amber::deck::fill constraint_replay.sp [dict merge $fields [dict create SEPARATIONS [join $runs \n]]]]
        } else {
            set steps [expr {int(ceil(log(($top - $low) / $resolution) / log(2)))}]
            lappend blocks [amber::deck::fill constraint_point.sp [dict merge $fields [dict create \
                LO [amber::deck::number $low] STEPS $steps RESOLUTION [amber::deck::number $resolution]]]]
        }
    }

    set criterion [expr {$judge eq "capture"
        ? "least separation at which Q takes [expr {$final}] with its delay at most [expr {round(100 * $push)}]% above that at the longest"
        : "least separation at which Q stays within [expr {round(100 * $band)}]% of [expr {$final}]"}]
    set related [dict get $entry related]
    set text [amber::deck::fill constraint.sp [dict merge [amber::arcs::Common $spec $models $cell] [dict create \
        KIND $kind \
        PIN [dict get $entry pin] \
        EDGE [dict get $entry edge] \
        RELATED [expr {$related eq "" ? "itself" : $related}] \
        CRITERION $criterion \
        INPUTS [join [Inputs $cell $levels $kind [dict get $entry pin] $vdd] \n] \
        OUTPUT $output \
        LOAD [amber::deck::number [lindex [dict get $spec liberty load] 0]] \
        SWITCHES [join $switches \n] \
        WRITES [join $writes \n] \
        POINTS [join $blocks \n]]]]
    if {$replay} {
        return [dict create deck $text label "$label replay" records {pass} check [list amber::constraints::check_replay $expect]]
    }
    return [dict create deck $text label $label records {constraint} check [list amber::constraints::check $keys]]
}

# Refuse records of a name that do not give one accepted value at each key
proc amber::constraints::Expect {name where keys records accepted reason} {
    set seen {}
    foreach record $records {
        lassign $record - key values
        if {$key ni $keys} {
            Reject "$name at $key is not $where of the deck"
        }
        if {[llength $values] != 1 || ![{*}$accepted [amber::pool::value [lindex $values 0]]]} {
            Reject "$name at $key is $reason"
        }
        dict set seen $key 1
    }
    foreach key $keys {
        if {![dict exists $seen $key]} {
            Reject "no $name record at $key"
        }
    }
}

# Refuse constraint records that do not give one value at each point
proc amber::constraints::check {keys records} {
    Expect constraint "a point" $keys $records {apply {{value} {expr {$value ne "none"}}}} "not one number"
}

# Refuse replay records that do not give one pass flag at each separation
proc amber::constraints::check_replay {keys records} {
    Expect pass "a separation" $keys $records {apply {{value} {expr {$value in {0 1 0.0 1.0}}}}} "not 0 or 1"
}

# Characterise every constraint of the cells on the spec's grid
# Returns a dict of cell name to a list of dicts: the entry, its axes and its table, which for a pulse
# is one width at each transition of xs.
proc amber::constraints::characterise {spec models header cells args} {
    set options [dict merge {-jobs {} -progress {}} $args]
    set entries {}
    foreach cell $cells {
        foreach entry [dict get $cell constraints] {
            lappend entries [list $cell [dict merge $entry [dict create cell [dict get $cell name]]]]
        }
    }
    if {[llength $entries] == 0} {
        return {}
    }
    if {[dict size [dict get $spec constraint]] == 0} {
        Fail "[dict get $spec file]: the constraint entry is missing, which the storage cells' constraints need"
    }
    set settings [dict get $spec constraint]
    lassign [dict get $settings transition] first last
    set axis [amber::grid::geometric $first $last [dict get $settings points]]

    # Run one deck for each table, a pulse at each transition of the pulsed pin
    set jobs {}
    foreach item $entries {
        lassign $item cell entry
        set points {}
        if {[dict get $entry kind] eq "pulse"} {
            foreach transition $axis {
                lappend points [list $transition $transition]
            }
        } else {
            foreach constrained $axis {
                foreach related $axis {
                    lappend points [list $constrained $related]
                }
            }
        }
        lappend jobs [deck $spec $models $header $cell $entry $points]
    }
    set pool {}
    foreach option {-jobs -progress} {
        if {[dict get $options $option] ne ""} {
            lappend pool $option [dict get $options $option]
        }
    }
    set result {}
    foreach item $entries job $jobs finished [amber::pool::run $jobs {*}$pool] {
        lassign $item cell entry
        set values [amber::pool::records $finished constraint]
        set measured [dict create entry $entry key [dict get $finished key] label [dict get $job label]]
        if {[dict get $entry kind] eq "pulse"} {
            dict set measured xs $axis
            dict set measured table [lmap transition $axis {
                amber::pool::value [lindex [dict get $values [key $transition $transition]] 0]
            }]
        } else {
            set table {}
            foreach constrained $axis {
                set row {}
                foreach related $axis {
                    lappend row [amber::pool::value [lindex [dict get $values [key $constrained $related]] 0]]
                }
                lappend table $row
            }
            dict set measured xs $axis
            dict set measured ys $axis
            dict set measured table $table
        }
        dict lappend result [dict get $cell name] $measured
    }
    return $result
}

# Return the transitions of an axis that neither its grid nor a halving of its intervals holds
# Returns the midpoints of the first and last intervals with the last transition, and the points a third
# along the first interval and two thirds along the last.
proc amber::constraints::Unseen {axis last} {
    if {[llength $axis] < 2} {
        Fail "an axis of [llength $axis] transitions has no interval"
    }
    lassign [lrange $axis 0 1] first second
    lassign [lrange $axis end-1 end] before end
    set middles [lsort -real -unique [list [amber::deck::number [expr {($first + $second) / 2.0}]] \
        [amber::deck::number [expr {($before + $end) / 2.0}]] [amber::deck::number $last]]]
    set thirds [lsort -real -unique [list [amber::deck::number [expr {$first + ($second - $first) / 3.0}]] \
        [amber::deck::number [expr {$before + 2.0 * ($end - $before) / 3.0}]]]]
    return [list $middles $thirds]
}

# Return the points of a table that its grid never held, for a check against direct runs
# A one-axis table of a pulse width takes its points along xs alone. A point whose every
# coordinate is a grid transition is left out.
proc amber::constraints::unseen {last xs {ys {}}} {
    lassign [Unseen $xs $last] xmiddles xthirds
    if {[llength $ys] == 0} {
        return [lmap x [lsort -real -unique [concat $xmiddles $xthirds]] {
            if {[lsearch -exact -real $xs $x] >= 0} continue
            set x
        }]
    }
    lassign [Unseen $ys $last] ymiddles ythirds
    set points {}
    foreach {xvalues yvalues} [list $xmiddles $ymiddles $xthirds $ythirds] {
        foreach x $xvalues {
            foreach y $yvalues {
                if {[lsearch -exact -real $xs $x] >= 0 && [lsearch -exact -real $ys $y] >= 0} {
                    continue
                }
                if {[list $x $y] ni $points} {
                    lappend points [list $x $y]
                }
            }
        }
    }
    return $points
}

# Compare a table with direct values at points, each within the larger of a share of the direct value and an absolute bound
# A table is read as a table_lookup reader takes it, linearly past its ends. points are {x y} pairs, or
# single transitions for a one-axis table. Returns one dict for each point with the table and direct
# values, the error of the table and its bound, and whether it misses.
proc amber::constraints::compare {xs ys table points direct relative absolute} {
    if {[llength $points] != [llength $direct]} {
        Fail "[llength $points] points but [llength $direct] direct values"
    }
    set rows {}
    foreach point $points value $direct {
        if {![amber::units::finite $value]} {
            Fail "the direct value at $point is not a finite number: $value"
        }
        if {[llength $ys] == 0} {
            set read [amber::grid::linear $xs $table $point]
        } else {
            set read [amber::grid::lookup $xs $ys $table {*}$point]
        }
        set error [expr {$read - $value}]
        set bound [expr {max($relative * abs($value), $absolute)}]
        lappend rows [dict create point $point table $read direct $value error $error bound $bound \
            miss [expr {abs($error) > $bound}]]
    }
    return $rows
}
