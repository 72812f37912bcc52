#!/usr/bin/env tclsh
# Each deck cost lever against the decks without it
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root src]
package require amber

set options [dict merge {-latch 20 -latch6 10 -flipflop 10 -plain 0.5ps -jobs 2 -limit 0.5%} $argv]
set plain [amber::units::parse [dict get $options -plain] time]
set limit [amber::units::parse [dict get $options -limit] fraction]
set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set sets [list \
    "latch at scale 1" [dict create amber_dlatch_1 [amber::levers::draw $spec $cells amber_dlatch_1 [dict get $options -latch] 1]] \
    "latch at scale 6" [dict create amber_dlatch_1 [amber::levers::draw $spec $cells amber_dlatch_1 [dict get $options -latch6] 6]] \
    "flip-flop at scale 1" [dict create amber_dfrtp_1 [amber::levers::draw $spec $cells amber_dfrtp_1 [dict get $options -flipflop] 1]]]

# Measure the shipped decks and each lever taken out, with the shipped gradient throughout
set failed 0
foreach {label points} $sets {
    lassign [amber::levers::measure $spec $cells $points [dict get $options -jobs]] shipped models
    foreach lever $amber::levers::names {
        lassign [amber::levers::measure [amber::levers::without $spec $lever $plain] $cells $points \
            [dict get $options -jobs] $models] without
        set result [amber::levers::compare $without $shipped]
        set verdict [expr {[dict get $result worst] <= $limit && [dict get $result nones] == 0 ? "within" : "OUTSIDE"}]
        if {$verdict ne "within"} {
            set failed 1
        }
        puts [format "lever_proof: %-20s %-8s largest change %.4f%% (%s), none changed %d, brackets changed %d, %s %s" \
            $label $lever [expr {100.0 * [dict get $result worst]}] [dict get $result where] \
            [dict get $result nones] [dict get $result brackets] $verdict [dict get $options -limit]]
    }
}
exit $failed
