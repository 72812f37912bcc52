# Pending list reader

namespace eval amber::pending {
    # Accuracy checks may never stand on the list
    variable accuracy {arcs reference timed_paths unseen_points kit_median}
}

proc amber::pending::fail {message} {
    return -code error -errorcode {AMBER PENDING} $message
}

# Read the pending list into rows of key, reason and line
proc amber::pending::load {{file ""}} {
    if {$file eq ""} {
        set file [amber::path signoff pending]
    }
    if {![file readable $file]} {
        fail "pending list $file cannot be read"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set rows {}
    set keys {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $trimmed -> key reason]} {
            fail "$file:$number: a row needs a key and a reason"
        }
        set parts [split $key :]
        if {[llength $parts] < 2 || [llength $parts] > 3 || "" in $parts} {
            fail "$file:$number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        if {$key in $keys} {
            fail "$file:$number: key '$key' is listed twice"
        }
        lappend keys $key
        lappend rows [dict create key $key reason $reason line $number \
            name [lindex $parts 0] check [lindex $parts 1] item [lindex $parts 2]]
    }
    return $rows
}

# Return the rows that name an accuracy check
# A build row names a part that does not exist yet, so only its CHECK field is read.
proc amber::pending::accuracy_rows {rows} {
    variable accuracy
    set found {}
    foreach row $rows {
        set words [list [dict get $row check]]
        if {[dict get $row check] ne "build"} {
            lappend words [dict get $row item]
        }
        foreach word $words {
            foreach check $accuracy {
                if {[string match -nocase *$check* $word]} {
                    lappend found $row
                    break
                }
            }
        }
    }
    return [lsort -unique $found]
}

# Print the list and fail when an accuracy check stands on it
proc amber::pending::gate {{file ""}} {
    set rows [load $file]
    puts "pending: [llength $rows] row(s)"
    foreach row $rows {
        puts "  [dict get $row key]  [dict get $row reason]"
    }
    set bad [accuracy_rows $rows]
    foreach row $bad {
        puts "pending: accuracy check [dict get $row key] may not stand on the list (line [dict get $row line])"
    }
    return [expr {[llength $bad] > 0 ? 1 : 0}]
}
