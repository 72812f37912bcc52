# Timing constraints of the storage cells

namespace eval amber::constraints {
    variable settle 50e-12
    variable push 0.1
    variable band 0.1

    # Most points of one bisection deck and of one deck of midpoint tests
    variable chunk 8
    variable tests_chunk 36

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

# Write the control lines that place a ramp's threshold crossing at a time variable, and its PWL pairs
proc amber::constraints::Moving {points cross vdd {at au_t} {prefix au_p}} {
    set lets {}
    set pairs {}
    set index 0
    foreach point $points {
        lassign $point time fraction
        incr index
        lappend lets "  let $prefix$index = $at + [amber::deck::number [expr {$time - $cross}]]"
        lappend pairs "\$&$prefix$index" [amber::deck::number [expr {$fraction * $vdd}]]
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
# Returns the alter line of the fixed edge, the control lines of the moved one, which end the run at
# au_stop, the top of the bracket and the start of a level judgement.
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
        [list "  alter @vau_pulse\[pwl\] = \[ 0 0 [join $pairs] \]" \
            "  let au_stop = au_t + [amber::deck::number [expr {$second_length - $second_cross + $window}]]"]]

    # Put the top of the bracket the span past the separation at which the pin first reaches its
    # far rail, because the top must pass and a slow pulse narrower than its ramp peaks short of the rail
    set top [expr {$first_length - $first_cross + $second_cross + $span}]
    return [dict create fixed $fixed moves $moves top $top from {}]
}

# Place the related edge at au_r and the constrained edge at au_t, the separation apart
# Each run starts the earlier ramp just after the state is written and ends the window after the later
# one, so a long bracket does not lengthen every run. Returns what Pulse returns.
proc amber::constraints::Edges {header levels entry constrained_slew related_slew vdd span window} {
    variable settle
    variable kinds
    set rule [dict get $kinds [dict get $entry kind]]
    set sign [dict get $rule sign]
    set pin [dict get $entry pin]
    set related [dict get $entry related]
    lassign [Ramp $header $related_slew [dict get $rule related]] related_points related_cross related_length
    lassign [Ramp $header $constrained_slew [dict get $entry edge]] constrained_points constrained_cross constrained_length

    # Reach past half the longer ramp, because a constraint grows with the transitions
    set span [expr {$span + max($constrained_length, $related_length) / 2.0}]

    # Place the related crossing so that neither ramp starts before the first edge may
    set first [expr {$settle + 10e-12}]
    set moves [list "  let au_r = [amber::deck::number [expr {$first + $related_cross}]]" \
        "  let au_c = [amber::deck::number [expr {$first + $constrained_cross}]] [expr {$sign eq "-" ? "+" : "-"}] au_sep" \
        "  if au_c gt au_r" "    let au_r = au_c" "  end" "  let au_t = au_r $sign au_sep"]
    lassign [Moving $related_points $related_cross $vdd au_r au_q] related_lets related_pairs
    lassign [Moving $constrained_points $constrained_cross $vdd] lets pairs
    set related_start [amber::deck::number [expr {[dict get $levels inputs $related] * $vdd}]]
    set constrained_start [amber::deck::number [expr {[dict get $levels inputs $pin] * $vdd}]]
    lappend moves {*}$related_lets \
        "  alter @vau_in_[string tolower $related]\[pwl\] = \[ 0 $related_start [join $related_pairs] \]" \
        {*}$lets "  alter @vau_in_[string tolower $pin]\[pwl\] = \[ 0 $constrained_start [join $pairs] \]"

    # End the window after the later ramp
    lappend moves "  let au_stop = au_r + [amber::deck::number [expr {$related_length - $related_cross}]]" \
        "  let au_c = au_t + [amber::deck::number [expr {$constrained_length - $constrained_cross}]]" \
        "  if au_c gt au_stop" "    let au_stop = au_c" "  end" "  let au_stop = au_stop + [amber::deck::number $window]"
    set from [expr {![dict exists $rule from] ? "" : [dict get $rule from] eq "start" ? [amber::deck::number $settle] : "\$&au_t"}]
    return [dict create fixed {} moves $moves top $span low [expr {-$span}] from $from]
}

# Write the lines that judge one run and set au_pass
proc amber::constraints::Judge {header entry criterion output final placed vdd} {
    variable push
    variable band
    variable kinds
    set judge [dict get $criterion judge]
    set trigger [dict get $criterion trigger]
    set out_level [amber::deck::number [expr {$final * $vdd}]]
    set within [amber::deck::number [expr {$band * $vdd}]]
    set lines [list "  meas tran au_qend find v($output) at=\$&au_stop" "  let au_pass = 0"]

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
    lappend lines "  meas tran au_qext $extreme v($output) from=[dict get $placed from] to=\$&au_stop" \
        "  if abs(au_qext - $out_level) lt $within" "    let au_pass = 1" "  end"
    return $lines
}

# Write the control lines of one run, which ends at au_stop
# The transient runs past the end to the next whole step but one, because a switch breakpoint can
# leave the last time point a rounding short of the stop.
proc amber::constraints::Run {placed check judge step tmax} {
    set tran [list "  let au_run = (floor(au_stop / [amber::deck::number $step]) + 2) * [amber::deck::number $step]" \
        "  tran [amber::deck::number $step] \$&au_run 0 [amber::deck::number $tmax]"]
    return [join [concat [dict get $placed moves] $tran $check $judge [list "  destroy all"]] \n]
}

# Write the deck of one constraint at a list of {constrained related} transition points
# models is what amber::deck::models returns. With -separations, a dict of point key to a list of
# separations, the deck runs those separations and prints whether each passes instead of bisecting.
# -brackets, a dict of point key to a failing and a passing separation, narrows the bisection there.
# -step gives the largest transient step in place of the spec's.
proc amber::constraints::deck {spec models header cell entry points args} {
    set options [dict merge {-separations {} -brackets {} -step {}} $args]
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
    set tmax [expr {[dict get $options -step] eq "" ? [dict get $settings step] : [dict get $options -step]}]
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
        set run [Run $placed $check [Judge $header $entry $criterion $output $final $placed $vdd] $step $tmax]
        set top [dict get $placed top]
        set low [expr {[dict exists $placed low] ? [dict get $placed low] : [dict get $criterion low]}]
        set fields [dict create KEY $key LABEL $label SET_RELATED [dict get $placed fixed] RUN $run]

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
            lappend blocks [amber::deck::fill constraint_replay.sp [dict merge $fields [dict create \
                TOP [amber::deck::number $top] SEPARATIONS [join $runs \n]]]]
        } else {
            # A bracket that a midpoint test has found runs within it, after the top gives the reference
            set high {}
            set hi $top
            if {[dict exists $options -brackets $key]} {
                lassign [dict get $options -brackets $key] low hi
                if {!($low < $hi && $hi <= $top)} {
                    Fail "$label: bracket [amber::deck::number $low] .. [amber::deck::number $hi] at point $key does not lie below the top [amber::deck::number $top]"
                }
                set high [join [list "let au_sep = au_hi" $run "if au_pass eq 0" \
                    "  echo error: $label at $key does not pass at the top of its bracket" "end"] \n]
            }
            set steps [expr {max(1, int(ceil(log(($hi - $low) / $resolution) / log(2) - 1e-9)))}]
            lappend blocks [amber::deck::fill constraint_point.sp [dict merge $fields [dict create \
                TOP [amber::deck::number $top] HIGH $high \
                LO [amber::deck::number $low] HI [amber::deck::number $hi] STEPS $steps \
                RESOLUTION [amber::deck::number $resolution]]]]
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

# Characterise every constraint of the cells on a refined grid
# Each table starts on the spec's geometric grid. A round bisects its new grid points, then runs each
# midpoint (along each axis and at each cell's centre, along the one axis of a pulse width) at the
# table's value plus and minus the bound: a midpoint that works above and is disturbed below lies
# within the bound. A midpoint that misses is bisected, and its interval is split, worst first, up to
# the spec's count of added points on each axis. Returns a dict of cell name to a list of dicts: the
# entry, its axes and its table (one width at each transition of xs for a pulse), the worst midpoint
# as a share of its bound, the midpoints left missing, the rounds and the deck keys.
proc amber::constraints::characterise {spec models header cells args} {
    variable tests_chunk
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
    set pool {}
    foreach option {-jobs -progress} {
        if {[dict get $options $option] ne ""} {
            lappend pool $option [dict get $options $option]
        }
    }

    # Start every table on the spec's grid, a pulse width on its pin's transitions alone
    set states {}
    foreach item $entries {
        lassign $item cell entry
        set ys [expr {[dict get $entry kind] eq "pulse" ? {} : $axis}]
        lappend states [dict create cell $cell entry $entry xs $axis ys $ys measured {} tested {} \
            added {x 0 y 0} done 0 rounds 0 decks {} bisections 0 tests 0 misses {} worst {ratio 0.0}]
    }

    while 1 {
        set active [lsearch -all [lmap state $states {dict get $state done}] 0]
        if {[llength $active] == 0} {
            break
        }

        # Bisect the new grid points
        set states [Bisect $spec $models $header $states $active Grid $pool]

        # Run the midpoints above and below the table's value
        set jobs {}
        set tests {}
        foreach index $active {
            set state [lindex $states $index]
            set separations {}
            set predictions {}
            foreach point [Middles [dict get $state xs] [dict get $state ys]] {
                set key [key {*}[Run_point $state $point]]
                set value [Read $state $point]
                if {[dict exists $state tested $key] && [dict get $state tested $key value] == $value} {
                    continue
                }
                lassign [window $value [dict get $settings relative] [dict get $settings absolute]] low high
                dict set separations $key [list $high $low]
                dict set predictions $key [dict create point $point value $value low $low high $high]
            }
            set runs [lmap key [dict keys $separations] {list [lindex $key 0] [lindex $key 1]}]
            foreach chunk [Chunks $runs $tests_chunk] {
                set part [dict filter $separations script {key pair} {expr {[list {*}$key] in $chunk}}]
                lappend jobs [Job $spec $models $header [dict get $state cell] [dict get $state entry] $chunk \
                    -separations $part]
                lappend tests [list $index $part $predictions]
            }
        }
        foreach test $tests entry [Pool $spec $jobs $pool] {
            lassign $test index separations predictions
            set state [lindex $states $index]
            set flags [amber::pool::records $entry pass]
            dict lappend state decks [dict get $entry key]
            dict for {key pair} $separations {
                lassign $pair above below
                set works [expr {int([amber::pool::value [lindex [dict get $flags [list {*}$key [amber::deck::number $above]]] 0]])}]
                set disturbed [expr {!int([amber::pool::value [lindex [dict get $flags [list {*}$key [amber::deck::number $below]]] 0]])}]
                dict incr state tests
                dict set state tested $key [dict merge [dict get $predictions $key] \
                    [dict create within [expr {$works && $disturbed}]]]
            }
            lset states $index $state
        }

        # Bisect the midpoints that miss, then split their intervals
        set states [Bisect $spec $models $header $states $active Missed $pool]
        foreach index $active {
            lset states $index [Split [lindex $states $index] $settings]
        }
    }

    set result {}
    foreach state $states {
        set entry [dict get $state entry]
        set measured [dict create entry $entry label [label $entry] key [lindex [dict get $state decks] end] \
            decks [dict get $state decks] rounds [dict get $state rounds] bisections [dict get $state bisections] \
            tests [dict get $state tests] \
            added [dict get $state added] worst [dict get $state worst] misses [dict get $state misses] \
            xs [dict get $state xs]]
        if {[dict get $entry kind] eq "pulse"} {
            dict set measured table [lmap x [dict get $state xs] {Read $state $x}]
        } else {
            dict set measured ys [dict get $state ys]
            dict set measured table [lmap x [dict get $state xs] {
                lmap y [dict get $state ys] {Read $state [list $x $y]}
            }]
        }
        dict lappend result [dict get $entry cell] $measured
    }
    return $result
}

# Return the {constrained related} transitions that a deck runs for a point of a table
proc amber::constraints::Run_point {state point} {
    if {[llength [dict get $state ys]] == 0} {
        return [list $point $point]
    }
    return $point
}

# Return the value of a table at a grid point or, between grid points, its interpolated value
proc amber::constraints::Read {state point} {
    set measured [dict get $state measured]
    set key [key {*}[Run_point $state $point]]
    if {[dict exists $measured $key]} {
        return [dict get $measured $key]
    }
    set xs [dict get $state xs]
    set ys [dict get $state ys]
    if {[llength $ys] == 0} {
        return [amber::grid::linear $xs [lmap x $xs {dict get $measured [key $x $x]}] $point]
    }
    set table [lmap x $xs {lmap y $ys {dict get $measured [key $x $y]}}]
    return [amber::grid::lookup $xs $ys $table {*}$point]
}

# Return the grid points of a table, each {x y}, or each x for a pulse width
proc amber::constraints::Grid {state} {
    set xs [dict get $state xs]
    set ys [dict get $state ys]
    if {[llength $ys] == 0} {
        return $xs
    }
    set points {}
    foreach x $xs {
        foreach y $ys {
            lappend points [list $x $y]
        }
    }
    return $points
}

# Return the midpoints that missed their test and have no bisected value
proc amber::constraints::Missed {state} {
    set points {}
    dict for {key test} [dict get $state tested] {
        if {![dict get $test within]} {
            lappend points [dict get $test point]
        }
    }
    return $points
}

# Return the midpoints of a table: along each axis on every grid line and at every cell's centre
proc amber::constraints::Middles {xs ys} {
    if {[llength $ys] == 0} {
        return [lmap low [lrange $xs 0 end-1] high [lrange $xs 1 end] {
            amber::deck::number [expr {($low + $high) / 2.0}]
        }]
    }
    return [lmap point [amber::grid::midpoints $xs $ys] {list [dict get $point x] [dict get $point y]}]
}

# Run constraint decks and run each one that fails again at the step of the Liberty decks
# A transient at the larger step can stop with ngspice's "Timestep too small" where the finer one
# does not, so a failed deck is measured again rather than left without a value. Each job carries
# the arguments that wrote it.
proc amber::constraints::Pool {spec jobs pool} {
    set results [amber::pool::run $jobs {*}$pool -failed return]
    set again {}
    set places {}
    foreach job $jobs entry $results place [lsearch -all $results *] {
        if {[dict exists $entry failed]} {
            lappend again [deck {*}[dict get $job arguments] -step [dict get $spec liberty timestep]]
            lappend places $place
            puts stderr "constraints: [dict get $job label] failed ([dict get $entry failed]), so it runs again at the Liberty step"
        }
    }
    if {[llength $again] > 0} {
        foreach place $places entry [amber::pool::run $again {*}$pool] {
            lset results $place $entry
        }
    }
    return $results
}

# Write a deck and keep the arguments that wrote it in its job
proc amber::constraints::Job {spec models header cell entry points args} {
    set job [deck $spec $models $header $cell $entry $points {*}$args]
    dict set job arguments [list $spec $models $header $cell $entry $points {*}$args]
    return $job
}

# Return the least and the greatest direct value that a table value stands for within the larger of a
# share of the direct value and an absolute bound
# A midpoint whose cell works at the greatest and is disturbed at the least therefore meets the bound.
proc amber::constraints::window {value relative absolute} {
    if {$value >= 0} {
        return [list [expr {min($value - $absolute, $value / (1.0 + $relative))}] \
            [expr {max($value + $absolute, $value / (1.0 - $relative))}]]
    }
    return [list [expr {min($value - $absolute, $value / (1.0 - $relative))}] \
        [expr {max($value + $absolute, $value / (1.0 + $relative))}]]
}

# Split the points of a table into decks of a few points, so that every job of the pool stays busy
# while the larger tables of a round finish
proc amber::constraints::Chunks {points {size {}}} {
    variable chunk
    if {$size eq ""} {
        set size $chunk
    }
    set chunks {}
    for {set first 0} {$first < [llength $points]} {incr first $size} {
        lappend chunks [lrange $points $first [expr {$first + $size - 1}]]
    }
    return $chunks
}

# Bisect the points that a chooser names and that have no value yet, a few to a deck
proc amber::constraints::Bisect {spec models header states active chooser pool} {
    set jobs {}
    set owners {}
    foreach index $active {
        set state [lindex $states $index]
        set runs {}
        set brackets {}
        foreach point [$chooser $state] {
            set run [Run_point $state $point]
            set key [key {*}$run]
            if {[dict exists $state measured $key] || $run in $runs} {
                continue
            }
            lappend runs $run

            # A midpoint that met its test already lies within its bound of the value tested
            if {[dict exists $state tested $key] && [dict get $state tested $key within]} {
                dict set brackets $key [list [dict get $state tested $key low] [dict get $state tested $key high]]
            }
        }
        foreach chunk [Chunks $runs] {
            lappend jobs [Job $spec $models $header [dict get $state cell] [dict get $state entry] $chunk -brackets $brackets]
            lappend owners [list $index $chunk]
        }
    }
    foreach owner $owners entry [Pool $spec $jobs $pool] {
        lassign $owner index runs
        set state [lindex $states $index]
        set values [amber::pool::records $entry constraint]
        foreach run $runs {
            set key [key {*}$run]
            dict set state measured $key [amber::pool::value [lindex [dict get $values $key] 0]]
        }
        dict lappend state decks [dict get $entry key]
        dict incr state bisections [llength $runs]
        lset states $index $state
    }
    return $states
}

# Judge the midpoints of a round and split the intervals of those that miss
proc amber::constraints::Split {state settings} {
    dict incr state rounds
    set xs [dict get $state xs]
    set ys [dict get $state ys]
    set pulse [expr {[llength $ys] == 0}]

    # Compare every midpoint with the table, bisected where its test missed
    set misses {}
    set worst [dict create ratio 0.0]
    foreach point [Middles $xs $ys] {
        set run [Run_point $state $point]
        set test [dict get $state tested [key {*}$run]]
        if {[dict get $test within]} {
            continue
        }
        set direct [dict get $state measured [key {*}$run]]
        set error [expr {[dict get $test value] - $direct}]
        set bound [expr {max([dict get $settings relative] * abs($direct), [dict get $settings absolute])}]
        set ratio [expr {abs($error) / $bound}]
        if {$ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio error $error direct $direct point $point]
        }
        if {$ratio <= 1.0} {
            continue
        }
        if {$pulse} {
            set x $point
            set y [lindex $ys 0]
        } else {
            lassign $point x y
        }
        set xi [expr {[lsearch -exact -real $xs $x] >= 0 ? {} : [Interval $xs $x]}]
        set yi [expr {$pulse || [lsearch -exact -real $ys $y] >= 0 ? {} : [Interval $ys $y]}]
        lappend misses [dict create x $x y [expr {$pulse ? 0.0 : $y}] xi $xi yi $yi error $error bound $bound]
    }
    dict set state worst $worst
    dict set state misses $misses
    if {[llength $misses] == 0} {
        dict set state done 1
        return $state
    }

    # Split along the one axis of a pulse width as along x of a table with one load
    set split [amber::grid::refine $xs [expr {$pulse ? {0.0 1.0} : $ys}] $misses [dict get $state added] [dict get $settings added]]
    if {[llength [dict get $split split]] == 0} {
        dict set state done 1
        dict set state misses [dict get $split left]
        return $state
    }
    dict set state xs [dict get $split xs]
    if {!$pulse} {
        dict set state ys [dict get $split ys]
    }
    dict set state added [dict get $split added]
    return $state
}

# Return the interval of an axis that holds a transition between its grid values
proc amber::constraints::Interval {axis value} {
    set interval 0
    while {$interval < [llength $axis] - 2 && $value >= [lindex $axis $interval+1]} {
        incr interval
    }
    return $interval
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
