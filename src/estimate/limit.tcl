# Limit states

namespace eval amber::limit {}

# Throw a limit-state error
proc amber::limit::Fail {message} {
    return -code error -level 2 -errorcode {AMBER LIMIT} $message
}

# Build a limit state from its name, variable names, evaluator and optional resolution hook
# The hook is called with no argument for the grid that g is evaluated on, and with a finer
# grid to ask for it. It returns the grid it evaluates on from then on.
proc amber::limit::create {name variables evaluate {resolution {}}} {
    if {[catch {llength $variables} count] || $count == 0} {
        Fail "limit state $name needs at least one variable"
    }
    if {[llength [lsort -unique $variables]] != $count} {
        Fail "limit state $name names a variable twice"
    }
    if {[catch {llength $evaluate} words] || $words == 0} {
        Fail "limit state $name needs an evaluator command"
    }
    if {[catch {llength $resolution}]} {
        Fail "limit state $name has a resolution hook that is not a command"
    }
    set state [dict create name $name variables $variables evaluate $evaluate]
    if {[llength $resolution] > 0} {
        dict set state resolution $resolution
    }
    return $state
}

# Return the number of variables of a limit state
proc amber::limit::dimension {state} {
    return [llength [dict get $state variables]]
}

# Evaluate g at a list of points and check every value
# An evaluator that has no value at a point throws the error code {AMBER LIMIT UNDEFINED}, which
# the search takes as the end of one walk and not of the whole search.
proc amber::limit::evaluate {state points} {
    set name [dict get $state name]
    set dimension [dimension $state]
    foreach point $points {
        if {[llength $point] != $dimension} {
            Fail "limit state $name takes points of $dimension values, not [llength $point]"
        }
    }
    set values [{*}[dict get $state evaluate] $points]
    if {[llength $values] != [llength $points]} {
        Fail "limit state $name returned [llength $values] values for [llength $points] points"
    }
    foreach value $values point $points {
        if {![amber::units::finite $value]} {
            Fail "limit state $name returned \"$value\" at point {$point}, which is not a finite number"
        }
    }
    return $values
}

# Return the grid that g of a limit state is evaluated on, or nothing for a state without the hook
proc amber::limit::resolution {state} {
    if {![dict exists $state resolution]} {
        return {}
    }
    return [Grid $state [{*}[dict get $state resolution]]]
}

# Ask a limit state for a finer grid and return the grid it evaluates on from then on
proc amber::limit::refine {state grid} {
    if {![dict exists $state resolution]} {
        Fail "limit state [dict get $state name] has no resolution hook to refine"
    }
    if {![amber::units::finite $grid] || $grid <= 0} {
        Fail "limit state [dict get $state name] cannot be refined to a grid of \"$grid\""
    }
    return [Grid $state [{*}[dict get $state resolution] $grid]]
}

# Check a grid that a resolution hook returned
proc amber::limit::Grid {state grid} {
    if {![amber::units::finite $grid] || $grid <= 0} {
        Fail "limit state [dict get $state name] gave a grid of \"$grid\", which is not a number above 0"
    }
    return $grid
}
