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

foreach amber_part {units spec cells kit deck pool timing header qcrit pending random stats grid arcs constraints liberty limit analytic mc sss sample wcp importance search cli} {
    source [file join [file dirname [info script]] $amber_part.tcl]
}
unset amber_part
