#!/usr/bin/env tclsh
# Sample deck cost before and after the deck cost levers
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root src]
package require amber

set options [dict merge {-cells {amber_inv_1 amber_dlatch_1 amber_dfrtp_1} -plain 0.5ps -seed 1} $argv]
set plain [amber::units::parse [dict get $options -plain] time]
set names [dict get $options -cells]
set scratch [amber::path build lever_benchmark]
file delete -force $scratch

# Load the shipped spec and the spec without any lever
set shipped [amber::spec::load [amber::spec::default_file]]
set before $shipped
foreach lever $amber::levers::names {
    set before [amber::levers::without $before $lever $plain]
}
set cells [amber::cells::load]
set flat [amber::qcrit::models $shipped]
set params [amber::kit::mismatch_params [lindex $flat 1]]

# Write one sample deck of each cell at the first Monte Carlo point under a spec
# The gradient decks of a predicted bracket run through the project's cache and are not timed.
proc sample_decks {spec label} {
    global cells names params options
    set plan [amber::qcrit::plan $spec $cells $names]
    set models [amber::qcrit::models $spec]
    set fields [amber::deck::models $models]
    set nominal [amber::levers::nominal $spec $cells $names 1]
    set id [amber::sample::create $spec $cells $plan $nominal $models -jobs 2 \
        -bracket [dict get $spec samples bracket] -label lever_benchmark]
    set jobs {}
    foreach name $names {
        if {[dict exists $spec samples predict]} {
            amber::sample::predict $id $name 1.0 [dict get $spec samples predict] \
                [file join $::scratch gradient $name.tsv] "tools/lever_benchmark.tcl"
        }
        set variables [amber::sample::variables [dict get $cells $name] $params]
        set random [amber::random::stream [dict get $options -seed] $amber::mc::stream]
        set point [amber::random::normals random [llength $variables]]
        set job [amber::deck::qcrit $spec [dict get $cells $name] [dict get $plan $name] $fields \
            -mismatch [amber::sample::mismatch $variables $point] -nominal [dict get $nominal $name] \
            -bracket [dict get $spec samples bracket] -centres [amber::sample::centres $id $name $point]]
        dict set job label "$name $label"
        lappend jobs $job
    }
    amber::sample::destroy $id
    return $jobs
}

# Time every ngspice run from its start to its end
proc note {event label key} {
    global begun spent
    set now [clock microseconds]
    switch -- $event {
        started {
            set begun($label) $now
        }
        finished - failed {
            set spent($label) [expr {($now - $begun($label)) / 1e6}]
        }
        cached {
            puts stderr "lever_benchmark: $label was cached, so the scratch cache was not empty"
            exit 1
        }
    }
}

# Run the decks one at a time in a scratch cache
set jobs [concat [sample_decks $before before] [sample_decks $shipped after]]
set results [amber::pool::run $jobs -jobs 1 -cache [file join $scratch cache] -runs [file join $scratch run] -progress note]

# Count the transients of each deck in its log
proc transients {result} {
    set channel [open [file join $::scratch cache [dict get $result key] out.log] r]
    set text [read $channel]
    close $channel
    return [regexp -all {Initial Transient Solution} $text]
}
set count [llength $names]
puts [format "%-16s %10s %10s %7s %16s %16s" cell "before s" "after s" ratio "before tr/strike" "after tr/strike"]
foreach name $names job_before [lrange $jobs 0 [expr {$count - 1}]] job_after [lrange $jobs $count end] \
        result_before [lrange $results 0 [expr {$count - 1}]] result_after [lrange $results $count end] {
    set strikes [llength [dict get $job_before expect]]
    set seconds_before $spent([dict get $job_before label])
    set seconds_after $spent([dict get $job_after label])
    puts [format "%-16s %10.2f %10.2f %6.2fx %16.1f %16.1f" $name $seconds_before $seconds_after \
        [expr {$seconds_before / $seconds_after}] \
        [expr {double([transients $result_before]) / $strikes}] [expr {double([transients $result_after]) / $strikes}]]
}
file delete -force $scratch
