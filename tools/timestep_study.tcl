#!/usr/bin/env tclsh
# Qcrit against the transient time step
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root src]
package require amber

set options [dict merge {-steps {0.25ps 0.5ps 1ps 2ps 4ps} -latch 20 -flipflop 10 -jobs 2 -seed 1 -limit 0.5% -plain 0.5ps} $argv]
set steps [lmap step [dict get $options -steps] {amber::units::parse $step time}]
set limit [amber::units::parse [dict get $options -limit] fraction]
set counts [dict create amber_dlatch_1 [dict get $options -latch] amber_dfrtp_1 [dict get $options -flipflop]]
set out [amber::path build timestep]

# Format a time in ps
proc ps {seconds} {
    return [format %gps [expr {$seconds * 1e12}]]
}
file mkdir $out

# Load the spec without its early stop, the cells and the models
set spec [amber::levers::without [amber::spec::load [amber::spec::default_file]] early {}]
set cells [amber::cells::load]
set names [lsort -unique [lmap strike [dict get $spec strikes] {dict get $strike cell}]]
set plan [amber::qcrit::plan $spec $cells $names]
set flat [amber::qcrit::models $spec]
set models [amber::deck::models $flat]
set params [amber::kit::mismatch_params [lindex $flat 1]]
set bracket [dict get $spec samples bracket]
puts "timestep_study: steps [join [dict get $options -steps] {, }], [dict get $options -latch] latch and [dict get $options -flipflop] flip-flop samples, seed [dict get $options -seed]"

# Start the sample brackets from the nominal Qcrit at the plain step
set plain [dict replace $spec timestep [amber::units::parse [dict get $options -plain] time]]
set nominal {}
dict for {name count} $counts {
    set job [amber::deck::qcrit $plain [dict get $cells $name] [dict get $plan $name] $models]
    dict set job label "$name nominal at the plain step"
    dict set nominal $name [amber::sample::values [lindex [amber::pool::run [list $job] -jobs 1] 0]]
}

# Draw the Monte Carlo points that the mc stage draws first
set points {}
dict for {name count} $counts {
    set cell [dict get $cells $name]
    set variables [amber::sample::variables $cell $params]
    set random [amber::random::stream [dict get $options -seed] $amber::mc::stream]
    set values [amber::random::normals random [expr {$count * [llength $variables]}]]
    for {set index 0} {$index < $count} {incr index} {
        set first [expr {$index * [llength $variables]}]
        dict set points $name $index [amber::sample::mismatch $variables \
            [lrange $values $first [expr {$first + [llength $variables] - 1}]]]
    }
}

# Write the nominal and sample decks at every step
set jobs {}
set labels {}
foreach step $steps {
    set stepped [dict replace $spec timestep $step]
    foreach name $names {
        set job [amber::deck::qcrit $stepped [dict get $cells $name] [dict get $plan $name] $models]
        dict set job label "$name nominal [ps $step]"
        lappend jobs $job
        lappend labels [list $step $name nominal]
    }
    dict for {name count} $counts {
        for {set index 0} {$index < $count} {incr index} {
            set job [amber::deck::qcrit $stepped [dict get $cells $name] [dict get $plan $name] $models \
                -mismatch [dict get $points $name $index] -nominal [dict get $nominal $name] -bracket $bracket]
            dict set job label "$name sample $index [ps $step]"
            lappend jobs $job
            lappend labels [list $step $name $index]
        }
    }
}

# Run each step's decks in one pool call, and keep a step whose decks fail out of the comparison
puts "timestep_study: [llength $jobs] decks to the pool on [dict get $options -jobs] jobs"
set results {}
set failed {}
foreach step $steps {
    set members [lsearch -all -index 0 -real $labels $step]
    set step_jobs [lmap index $members {lindex $jobs $index}]
    if {[catch {amber::pool::run $step_jobs -jobs [dict get $options -jobs]} step_results]} {
        dict set failed $step $step_results
        set step_results [lrepeat [llength $members] {}]
    }
    foreach index $members result $step_results {
        dict set results $index $result
    }
}

# Collect Qcrit by step, cell, sample and pair
set qcrit {}
set index -1
foreach label $labels job $jobs {
    incr index
    lassign $label step name sample
    if {[dict exists $failed $step]} {
        continue
    }
    set result [dict get $results $index]
    dict for {pair value} [amber::sample::values $result] {
        dict set qcrit $step $name $sample $pair $value
    }
}

# Compare each step with half of it
set lines [list [format "%-8s %-8s %-14s %6s %12s %s" step half cell decks "largest dev" "at"]]
set chosen ""
foreach step $steps {
    set half [expr {$step / 2.0}]
    set match [lsearch -exact -real $steps $half]
    if {$match < 0} {
        continue
    }
    set half [lindex $steps $match]
    if {[dict exists $failed $step] || [dict exists $failed $half]} {
        lappend lines [format "%-8s %-8s decks failed at [ps [expr {[dict exists $failed $step] ? $step : $half}]]" \
            [ps $step] [ps $half]]
        continue
    }
    set worst 0.0
    foreach name $names {
        set cell_worst 0.0
        set where ""
        set decks 0
        dict for {sample pairs} [dict get $qcrit $step $name] {
            incr decks
            dict for {pair value} $pairs {
                set other [dict get $qcrit $half $name $sample $pair]
                if {$value eq "none" || $other eq "none"} {
                    if {$value ne $other} {
                        set cell_worst Inf
                        set where "$sample [join $pair] none at one step only"
                    }
                    continue
                }
                set deviation [expr {abs($value - $other) / $other}]
                if {$deviation > $cell_worst} {
                    set cell_worst $deviation
                    set where "$sample [join $pair] [amber::units::format_fc $value] against [amber::units::format_fc $other] fC"
                }
            }
        }
        set worst [expr {max($worst, $cell_worst)}]
        lappend lines [format "%-8s %-8s %-14s %6d %11.3f%% %s" [ps $step] \
            [ps $half] $name $decks [expr {100.0 * $cell_worst}] $where]
    }
    if {$worst <= $limit} {
        set chosen $step
    }
}

dict for {step message} $failed {
    lappend lines "" "decks at [ps $step] failed:" {*}[lrange [split $message \n] 0 10]
}
if {$chosen eq ""} {
    lappend lines "" "no step keeps every Qcrit within [dict get $options -limit] of its value at half that step"
} else {
    lappend lines "" "largest step that keeps every Qcrit within [dict get $options -limit] of its value at half that step: [ps $chosen]"
}
set text [join $lines \n]
puts $text
amber::qcrit::write_file [file join $out report.txt] $text\n
