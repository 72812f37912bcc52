# Table grids

namespace eval amber::grid {}

# Throw a grid error
proc amber::grid::Fail {message} {
    return -code error -level 2 -errorcode {AMBER GRID} $message
}

# Round a value as a deck prints it
proc amber::grid::Round {value} {
    return [format %.6g $value]
}

# Return the length of a list argument
proc amber::grid::Length {label value} {
    if {[catch {llength $value} length]} {
        Fail "$label is not a list: $value"
    }
    return $length
}

# Parse a whole-number argument
proc amber::grid::Count {label value least} {
    if {![regexp {^[0-9]{1,9}$} $value] || [scan $value %d] < $least} {
        Fail "$label \"$value\" must be a whole number of at least $least"
    }
    return [scan $value %d]
}

# Return COUNT values from FIRST to LAST with a constant ratio
proc amber::grid::geometric {first last count} {
    foreach label {first last} {
        set value [set $label]
        if {![amber::units::finite $value] || $value <= 0} {
            Fail "$label value \"$value\" must be a positive finite number"
        }
    }
    if {$last <= $first} {
        Fail "last value $last must be above the first value $first"
    }
    set count [Count count $count 2]

    # Round the inner values and keep the ends as given
    set ratio [expr {double($last) / $first}]
    set values [list $first]
    for {set index 1} {$index < $count - 1} {incr index} {
        lappend values [Round [expr {$first * pow($ratio, double($index) / ($count - 1))}]]
    }
    lappend values $last

    # Check that the rounding kept every step
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $values $index] <= [lindex $values $index-1]} {
            Fail "$count values from $first to $last do not increase at 6 digits ([lindex $values $index-1] then [lindex $values $index])"
        }
    }
    return $values
}

# Check a table index of KIND transition or load
proc amber::grid::check_axis {name values kind} {
    if {$kind ni {transition load}} {
        Fail "axis kind \"$kind\" must be transition or load"
    }
    if {[Length "$name index" $values] < 2} {
        Fail "$name index needs at least 2 values, not \"$values\""
    }
    set position 0
    foreach value $values {
        incr position
        if {![amber::units::finite $value]} {
            Fail "$name index holds a value that is not a finite number at position $position: $value"
        }
        if {$kind eq "transition" && $value <= 0} {
            Fail "$name index holds a value that is not positive at position $position: $value"
        }
        if {$kind eq "load" && $value < 0} {
            Fail "$name index holds a negative value at position $position: $value"
        }
        if {$position > 1 && $value <= $previous} {
            Fail "$name index is not increasing at position $position: $value after $previous"
        }
        set previous $value
    }
}

# Check both indexes of a table
proc amber::grid::CheckAxes {xs ys} {
    check_axis "input transition" $xs transition
    check_axis load $ys load
}

# Check a table against its indexes
proc amber::grid::CheckTable {xs ys table} {
    CheckAxes $xs $ys
    set rows [Length table $table]
    if {$rows != [llength $xs]} {
        Fail "table has $rows rows, the input transition index has [llength $xs] values"
    }
    set row 0
    foreach values $table {
        incr row
        set columns [Length "table row $row" $values]
        if {$columns != [llength $ys]} {
            Fail "table row $row has $columns entries, the load index has [llength $ys] values"
        }
        set column 0
        foreach value $values {
            incr column
            if {![amber::units::finite $value]} {
                Fail "table entry at row $row, column $column is not a finite number: $value"
            }
        }
    }
}

# Return the interval of an index that holds a value and the fraction along it
# With -reach, a value outside the index takes the nearest end interval and a fraction past 0 or 1.
proc amber::grid::Locate {name index value {reach ""}} {
    if {![amber::units::finite $value]} {
        Fail "$name \"$value\" is not a finite number"
    }
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$reach ne "-reach" && ($value < $first || $value > $last)} {
        Fail "$name $value lies outside the index, which runs from $first to $last"
    }
    set interval 0
    while {$interval < [llength $index] - 2 && $value >= [lindex $index $interval+1]} {
        incr interval
    }
    set low [lindex $index $interval]
    set high [lindex $index $interval+1]
    return [list $interval [expr {($value - $low) / (double($high) - $low)}]]
}

# Interpolate a checked table, bilinear inside the index and, with -reach, linearly along the end
# intervals outside it
proc amber::grid::Interpolate {xs ys table x y {reach ""}} {
    lassign [Locate "input transition" $xs $x $reach] row t
    lassign [Locate load $ys $y $reach] column u
    set low [lindex $table $row]
    set high [lindex $table $row+1]
    return [expr {(1 - $t) * ((1 - $u) * [lindex $low $column] + $u * [lindex $low $column+1])
        + $t * ((1 - $u) * [lindex $high $column] + $u * [lindex $high $column+1])}]
}

# Return the bilinear value of TABLE at input transition X and load Y
proc amber::grid::bilinear {xs ys table x y} {
    CheckTable $xs $ys $table
    return [Interpolate $xs $ys $table $x $y]
}

# Return the value of TABLE at X and Y as a table_lookup reader takes it, bilinear inside the
# index and extended linearly along the end intervals outside it
proc amber::grid::lookup {xs ys table x y} {
    CheckTable $xs $ys $table
    return [Interpolate $xs $ys $table $x $y -reach]
}

# Return the value of a one-axis table at X, linear inside the index and along its end intervals outside it
proc amber::grid::linear {xs values x} {
    check_axis index $xs transition
    if {[Length values $values] != [llength $xs]} {
        Fail "[llength $values] values for an index of [llength $xs]"
    }
    foreach value $values {
        if {![amber::units::finite $value]} {
            Fail "table entry is not a finite number: $value"
        }
    }
    lassign [Locate index $xs $x -reach] interval t
    return [expr {(1 - $t) * [lindex $values $interval] + $t * [lindex $values $interval+1]}]
}

# Return the rounded midpoints of the intervals of an index
proc amber::grid::Middles {name index} {
    set middles {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        set middle [Round [expr {($low + $high) / 2.0}]]
        if {$middle <= $low || $middle >= $high} {
            Fail "the midpoint of the $name interval from $low to $high rounds onto one of its ends at 6 digits"
        }
        lappend middles $middle
    }
    return $middles
}

# Return the points to run in a refinement round
proc amber::grid::midpoints {xs ys} {
    CheckAxes $xs $ys
    set xmiddles [Middles "input transition" $xs]
    set ymiddles [Middles load $ys]
    set points {}

    # Add the input transition midpoints on every load
    set xi 0
    foreach x $xmiddles {
        foreach y $ys {
            lappend points [dict create x $x y $y xi $xi yi {}]
        }
        incr xi
    }

    # Add the load midpoints on every input transition
    set yi 0
    foreach y $ymiddles {
        foreach x $xs {
            lappend points [dict create x $x y $y xi {} yi $yi]
        }
        incr yi
    }

    # Add the cell centres
    set xi 0
    foreach x $xmiddles {
        set yi 0
        foreach y $ymiddles {
            lappend points [dict create x $x y $y xi $xi yi $yi]
            incr yi
        }
        incr xi
    }
    return $points
}

# Return the points where the table misses the direct values
proc amber::grid::misses {xs ys table points direct args} {
    set relative 0.02
    set absolute 1e-12
    if {[llength $args] % 2} {
        Fail "option [lindex $args end] needs a value"
    }
    foreach {option value} $args {
        if {$option ni {-relative -absolute}} {
            Fail "unknown option \"$option\", expected -relative or -absolute"
        }
        if {![amber::units::finite $value] || $value < 0 || ($option eq "-absolute" && $value == 0)} {
            Fail "$option \"$value\" must be a finite number above 0"
        }
        set [string range $option 1 end] $value
    }
    CheckTable $xs $ys $table
    if {[Length points $points] != [Length "direct values" $direct]} {
        Fail "[llength $points] points but [llength $direct] direct values"
    }

    # Compare each direct value with the table
    set found {}
    set position 0
    foreach point $points value $direct {
        incr position
        if {[catch {dict get $point x} x] || [catch {dict get $point y} y]} {
            Fail "point $position is not a dict with x and y: $point"
        }
        if {![amber::units::finite $value]} {
            Fail "direct value $position is not a finite number: $value"
        }
        set interpolated [Interpolate $xs $ys $table $x $y]
        set difference [expr {$interpolated - $value}]
        set bound [expr {max($relative * abs($value), $absolute)}]
        if {abs($difference) > $bound} {
            lappend found [dict merge $point [dict create direct $value interpolated $interpolated \
                error $difference bound $bound]]
        }
    }
    return $found
}

# Check the interval number of a miss on one index
proc amber::grid::Interval {position name value index} {
    if {$value eq {}} {
        return {}
    }
    if {![regexp {^[0-9]{1,9}$} $value] || [scan $value %d] > [llength $index] - 2} {
        Fail "miss $position names $name interval \"$value\", which does not lie between two index values"
    }
    return [scan $value %d]
}

# Raise the ratio kept for a key in a caller's dict of axes
proc amber::grid::Worst {dictVar axis key ratio} {
    upvar 1 $dictVar table
    if {![dict exists $table $axis $key] || [dict get $table $axis $key] < $ratio} {
        dict set table $axis $key $ratio
    }
}

# Return the ratio kept for a key, or 0
proc amber::grid::Edge {edges axis key} {
    if {[dict exists $edges $axis $key]} {
        return [dict get $edges $axis $key]
    }
    return 0
}

# Choose the midpoints that join the indexes after a refinement round
proc amber::grid::refine {xs ys misses added limit} {
    CheckAxes $xs $ys
    set limit [Count limit $limit 0]
    set done {}
    foreach axis {x y} {
        if {[catch {dict get $added $axis} count]} {
            Fail "added counts must be a dict with x and y, not \"$added\""
        }
        if {[Count "added count on $axis" $count 0] > $limit} {
            Fail "added count on $axis is $count, above the limit $limit"
        }
        dict set done $axis [scan $count %d]
    }
    Length misses $misses

    # Read each miss and note the edge misses of every cell
    set entries {}
    set edges [dict create x {} y {}]
    set position 0
    foreach miss $misses {
        incr position
        foreach key {x y xi yi error bound} {
            if {[catch {dict get $miss $key} field($key)]} {
                Fail "miss $position lacks $key or is not a dict: $miss"
            }
        }
        if {![amber::units::finite $field(error)]} {
            Fail "miss $position has an error that is not a finite number: $field(error)"
        }
        if {![amber::units::finite $field(bound)] || $field(bound) <= 0} {
            Fail "miss $position has a bound that is not a finite number above 0: $field(bound)"
        }
        set xi [Interval $position "input transition" $field(xi) $xs]
        set yi [Interval $position load $field(yi) $ys]
        set ratio [expr {abs($field(error)) / double($field(bound))}]
        if {$xi eq {} && $yi eq {}} {
            Fail "miss $position lies on both indexes, not between index values"
        }
        if {$yi eq {}} {
            set line [lsearch -exact -real $ys $field(y)]
            if {$line < 0} {
                Fail "miss $position has load $field(y), which is not a load index value"
            }
            Worst edges x $xi,$line $ratio
        } elseif {$xi eq {}} {
            set line [lsearch -exact -real $xs $field(x)]
            if {$line < 0} {
                Fail "miss $position has input transition $field(x), which is not an input transition index value"
            }
            Worst edges y $line,$yi $ratio
        }
        lappend entries [list $miss $xi $yi $ratio]
    }

    # Nominate the intervals each miss would split
    set worst [dict create x {} y {}]
    set wanted {}
    foreach entry $entries {
        lassign [lrange $entry 1 end] xi yi ratio
        if {$yi eq {}} {
            set axes [list x $xi]
        } elseif {$xi eq {}} {
            set axes [list y $yi]
        } else {
            # Split the axis whose edge midpoints in this cell missed worse, and both on a tie or no edge miss
            set along [expr {max([Edge $edges x $xi,$yi], [Edge $edges x $xi,[expr {$yi + 1}]])}]
            set across [expr {max([Edge $edges y $xi,$yi], [Edge $edges y [expr {$xi + 1}],$yi])}]
            if {$along > $across} {
                set axes [list x $xi]
            } elseif {$across > $along} {
                set axes [list y $yi]
            } else {
                set axes [list x $xi y $yi]
            }
        }
        foreach {axis interval} $axes {
            Worst worst $axis $interval $ratio
        }
        lappend wanted $axes
    }

    # Split the worst intervals on each axis up to the limit
    set split {}
    set taken {}
    set new [dict create x {} y {}]
    foreach axis {x y} index [list $xs $ys] name {"input transition" load} {
        set pairs {}
        dict for {interval ratio} [dict get $worst $axis] {
            lappend pairs [list $interval $ratio]
        }
        foreach pair [lsort -real -decreasing -index 1 [lsort -integer -index 0 $pairs]] {
            lassign $pair interval ratio
            if {[dict get $done $axis] >= $limit} {
                break
            }
            set value [lindex [Middles $name [lrange $index $interval $interval+1]] 0]
            lappend split [dict create axis $axis interval $interval value $value worst $ratio]
            dict lappend new $axis $value
            dict set taken $axis $interval 1
            dict incr done $axis
        }
    }

    # Keep the misses whose intervals were not all split
    set left {}
    foreach entry $entries axes $wanted {
        foreach {axis interval} $axes {
            if {![dict exists $taken $axis $interval]} {
                lappend left [lindex $entry 0]
                break
            }
        }
    }
    return [dict create xs [lsort -real [concat $xs [dict get $new x]]] ys [lsort -real [concat $ys [dict get $new y]]] \
        added $done split $split left $left]
}
