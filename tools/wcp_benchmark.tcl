#!/usr/bin/env tclsh
# Worst-case point deck count benchmark
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root src]
package require amber

set options [dict merge {-jobs 2} $argv]
set share 0.2

# Search every proof point, through the cache where the wcp stage has run
set run [amber::search::run -out [amber::path build wcp_benchmark] -jobs [dict get $options -jobs]]

# Compare each search with the Monte Carlo count for the same p
# The normal 95% interval of a Monte Carlo estimate has a half-width of 1.96 sqrt(p (1 - p) / N),
# so a half-width of 20% of p needs N = (1.96 / 0.2)^2 (1 - p) / p samples.
set quantile [amber::stats::normal_quantile 0.975]
puts [format "%-22s %8s %10s %12s %12s %12s %14s" point beta p "search decks" "IS decks" "all decks" "Monte Carlo N"]
foreach point [dict get $run points] {
    set label "[dict get $point cell] [join [dict get $point pair]]"
    set result [dict get $point search]
    set searched [dict get $result decks decks]
    if {[dict get $result status] ne "estimated"} {
        puts [format "%-22s %8s %10s %12d %12s %12s %14s" $label - - $searched - - "not estimated"]
        continue
    }
    set p [dict get $result p]
    set sampled [dict get $point importance_decks decks]
    set needed [expr {int(ceil(($quantile / $share) ** 2 * (1.0 - $p) / $p))}]
    puts [format "%-22s %8.4g %10.4g %12d %12d %12d %14d" $label [dict get $result beta] $p $searched $sampled \
        [expr {$searched + $sampled}] $needed]
}
puts "wcp_benchmark: Monte Carlo N gives a 95% interval half-width of [format %g [expr {100 * $share}]]% of p"
