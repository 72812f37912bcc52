# Shared test set-up
package require tcltest
namespace import -force ::tcltest::*

set ::amber_test_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $::auto_path [file join $::amber_test_root src]] < 0} {
    lappend ::auto_path [file join $::amber_test_root src]
}
package require amber

# Return a fresh scratch folder under build/test
proc scratch {name} {
    set dir [file join $::amber_test_root build test $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run a Python checker and return what it prints
proc python_check {script args} {
    set python [expr {[info exists ::env(AMBER_PYTHON)] ? $::env(AMBER_PYTHON) : "python3"}]
    return [exec $python -c $script {*}$args]
}
