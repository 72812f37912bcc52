#!/usr/bin/env tclsh
# Constraints against the largest transient step
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root src]
package require amber

set options [dict merge {-steps {1ps 5ps} -transitions {10ps 122.474ps 1.5ns} -jobs 2} $argv]
set steps [lmap step [dict get $options -steps] {amber::units::parse $step time}]
set axis [lmap transition [dict get $options -transitions] {amber::units::parse $transition time}]
set out [amber::path build constraint_step]
file mkdir $out

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set models [amber::deck::models [amber::qcrit::models $spec]]
set header [amber::header::read [amber::header::kit_file]]
puts "constraint_step_study: steps [join [dict get $options -steps] {, }] at transitions [join [dict get $options -transitions] {, }]"

# Bisect every table of the storage cells on one grid at each step, three points to a deck
set values {}
set seconds {}
foreach step $steps {
    set jobs {}
    set labels {}
    foreach name {amber_dlatch_1 amber_dfrtp_1 amber_dice_1} {
        set cell [dict get $cells $name]
        foreach entry [dict get $cell constraints] {
            set entry [dict merge $entry [dict create cell $name]]
            set points {}
            foreach constrained $axis {
                if {[dict get $entry kind] eq "pulse"} {
                    lappend points [list $constrained $constrained]
                    continue
                }
                foreach related $axis {
                    lappend points [list $constrained $related]
                }
            }
            foreach chunk [amber::constraints::Chunks $points 3] {
                lappend jobs [amber::constraints::deck $spec $models $header $cell $entry $chunk -step $step]
                lappend labels [amber::constraints::label $entry]
            }
        }
    }
    set started [clock milliseconds]
    set results [amber::pool::run $jobs -jobs [dict get $options -jobs]]
    dict set seconds $step [expr {([clock milliseconds] - $started) / 1000.0}]
    foreach label $labels entry $results {
        dict for {key value} [amber::pool::records $entry constraint] {
            dict set values $step [list $label $key] [amber::pool::value [lindex $value 0]]
        }
    }
    puts "constraint_step_study: [llength $jobs] decks at [format %gps [expr {$step * 1e12}]] in [dict get $seconds $step] s"
}

# Compare every step with the first
set reference [lindex $steps 0]
set lines [list "Constraints at each largest transient step against [format %gps [expr {$reference * 1e12}]]"]
foreach step [lrange $steps 1 end] {
    set rows {}
    dict for {point value} [dict get $values $step] {
        lappend rows [list [expr {abs($value - [dict get $values $reference $point]) * 1e12}] $point]
    }
    set rows [lsort -real -decreasing -index 0 $rows]
    set past [llength [lmap row $rows {if {[lindex $row 0] <= 0.5} continue; set row}]]
    lappend lines [format "%gps: %d points, %.1f s against %.1f s, largest change %.3f ps at %s, %d points past 0.5 ps" \
        [expr {$step * 1e12}] [llength $rows] [dict get $seconds $step] [dict get $seconds $reference] \
        [lindex $rows 0 0] [join [lindex $rows 0 1] { at }] $past]
    foreach row [lrange $rows 0 4] {
        lappend lines [format "  %.3f ps  %s" {*}$row]
    }
}
amber::kit::write_text [file join $out report.txt] [join $lines \n]\n
puts [join $lines \n]
