# amber package
package require Tcl 8.6
package provide amber 0.1

namespace eval amber {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Return a path below the project root
proc amber::path {args} {
    variable root
    return [file join $root {*}$args]
}

# Source the parts in load order
foreach amber_part {
    base/units base/spec base/cells base/kit measure/deck base/pool
    liberty/timing liberty/header measure/qcrit base/pending base/random
    base/stats liberty/grid measure/arcs measure/constraints liberty/liberty
    estimate/limit estimate/analytic estimate/mc estimate/sss estimate/sample
    estimate/wcp estimate/importance estimate/gradient estimate/search estimate/estimates measure/levers cli
} {
    source [file join [file dirname [info script]] {*}[file split $amber_part].tcl]
}
unset amber_part
