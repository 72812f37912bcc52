# Limit states

namespace eval amber::limit {}

# Throw a limit-state error
proc amber::limit::Fail {message} {
    return -code error -level 2 -errorcode {AMBER LIMIT} $message
}

# Build a limit state from its name, variable names and evaluator
proc amber::limit::create {name variables evaluate} {
    if {[catch {llength $variables} count] || $count == 0} {
        Fail "limit state $name needs at least one variable"
    }
    if {[llength [lsort -unique $variables]] != $count} {
        Fail "limit state $name names a variable twice"
    }
    if {[catch {llength $evaluate} words] || $words == 0} {
        Fail "limit state $name needs an evaluator command"
    }
    return [dict create name $name variables $variables evaluate $evaluate]
}

# Return the number of variables of a limit state
proc amber::limit::dimension {state} {
    return [llength [dict get $state variables]]
}

# Evaluate g at a list of points and check every value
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
