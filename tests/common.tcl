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

# Copy the folders that a Qcrit run reads into a new project folder
proc copy_project {from to} {
    file mkdir [file join $to build]
    foreach name {bin src templates cells spec build/models} {
        file copy [file join $from $name] [file join $to $name]
    }
}

# Run a Python checker and return what it prints
proc python_check {script args} {
    set python [expr {[info exists ::env(AMBER_PYTHON)] ? $::env(AMBER_PYTHON) : "python3"}]
    return [exec $python -c $script {*}$args]
}

# Compare the misses that a test found with its rows upset:miss:CHECK.ITEM in signoff/pending
# A found miss without a row, or a row whose miss did not occur, is returned for the test to fail on.
proc listed_misses {check found} {
    set listed {}
    foreach row [amber::pending::load] {
        if {[dict get $row name] eq "upset" && [dict get $row check] eq "miss"} {
            set item [dict get $row item]
            if {[string match $check.* $item]} {
                dict set listed [string range $item [string length $check.] end] [dict get $row reason]
            }
        }
    }
    set unlisted {}
    foreach {item text} $found {
        if {[dict exists $listed $item]} {
            puts "  listed miss $check.$item: $text"
        } else {
            puts "  MISS NOT LISTED $check.$item: $text"
            lappend unlisted $item
        }
    }
    set stale {}
    foreach item [dict keys $listed] {
        if {![dict exists $found $item]} {
            puts "  LISTED MISS DID NOT OCCUR $check.$item"
            lappend stale $item
        }
    }
    return [list $unlisted $stale]
}
