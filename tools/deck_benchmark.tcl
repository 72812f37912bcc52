#!/usr/bin/env tclsh
# Sample deck writing benchmark
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root src]
package require amber

set options [dict merge {-decks 50 -jobs 3 -seed 1} $argv]
set count [dict get $options -decks]
set cells_named {amber_nand2_1 amber_inv_1}
set scratch [amber::path build deck_benchmark]
file delete -force $scratch

# Load the spec, the cells and the models of one run
set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set plan [amber::qcrit::plan $spec $cells $cells_named]
set flat [amber::qcrit::models $spec]
set started [clock microseconds]
set models [amber::deck::models $flat]
set setup [expr {([clock microseconds] - $started) / 1e6}]
puts [format "deck_benchmark: run object in %.3f s" $setup]

# Start the sample brackets from the nominal Qcrit
set measured [amber::qcrit::run -only $cells_named -out [file join $scratch nominal] -jobs [dict get $options -jobs]]
set nominal {}
foreach row [dict get $measured rows] {
    dict set nominal [dict get $row cell] [list [dict get $row strike] [dict get $row state]] [dict get $row qcrit]
}
set params [amber::kit::mismatch_params [lindex $flat 1]]

# Write and key sample decks with mismatch on every transistor
set state [amber::random::stream [dict get $options -seed] $amber::mc::stream]
set jobs {}
set writing 0.0
for {set index 0} {$index < $count} {incr index} {
    set name [lindex $cells_named [expr {$index % [llength $cells_named]}]]
    set cell [dict get $cells $name]
    set variables [amber::sample::variables $cell $params]
    set point [amber::random::normals state [llength $variables]]
    set started [clock microseconds]
    set job [amber::deck::qcrit $spec $cell [dict get $plan $name] $models \
        -mismatch [amber::sample::mismatch $variables $point] \
        -nominal [dict get $nominal $name] -bracket [dict get $spec samples bracket]]
    amber::pool::key [dict get $job deck]
    set writing [expr {$writing + ([clock microseconds] - $started) / 1e6}]
    dict set job label $name.$index
    lappend jobs $job
}
puts [format "deck_benchmark: wrote and keyed %d decks in %.3f s (%.1f ms a deck)" \
    $count $writing [expr {1e3 * $writing / $count}]]

# Time every ngspice run from its start to its end
proc note {event label key} {
    global begun spent
    set now [clock microseconds]
    switch -- $event {
        started {
            set begun($label) $now
        }
        finished - failed {
            set spent [expr {$spent + ($now - $begun($label)) / 1e6}]
            puts "deck_benchmark: $event $label"
        }
        cached {
            puts stderr "deck_benchmark: $label was cached, so the scratch cache was not empty"
            exit 1
        }
    }
}
set spent 0.0
amber::pool::run $jobs -jobs [dict get $options -jobs] -cache [file join $scratch cache] \
    -runs [file join $scratch run] -progress note

# Compare deck writing with ngspice
puts [format "deck_benchmark: ngspice %.3f s over %d runs (%.3f s a run)" $spent $count [expr {$spent / $count}]]
puts [format "deck_benchmark: deck writing and keying is %.2f%% of ngspice time (%.2f%% with the run object)" \
    [expr {100.0 * $writing / $spent}] [expr {100.0 * ($writing + $setup) / $spent}]]
file delete -force $scratch
