# Brute Monte Carlo tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set one [amber::spec::path_case $spec one-path]
set ten [amber::spec::path_case $spec ten-path]

puts "mc: counts against the stream"

test mc-1.1 {failures equal a hand count of the same stream's values} -body {
    set case [dict replace $one limit 30e-12]
    set result [amber::mc::run [amber::analytic::state $case] 200 1]
    set random [amber::random::stream 1 1]
    set hand 0
    foreach z [amber::random::normals random 200] {
        if {20e-12 + 5e-12 * $z > 30e-12} {
            incr hand
        }
    }
    puts "  one-path at 30 ps: [dict get $result failures] failures, hand count $hand"
    list [expr {[dict get $result failures] == $hand}] [dict get $result p] \
        [expr {[list [dict get $result lower] [dict get $result upper]] eq [amber::stats::clopper_pearson $hand 200]}]
} -result {1 0.03 1}

test mc-1.2 {a scaled run counts the same stream's values times the scale} -body {
    set random [amber::random::stream 4 103]
    set hand 0
    foreach z [amber::random::normals random 3000] {
        if {3.0 * 5e-12 * $z > 25e-12} {
            incr hand
        }
    }
    set counted [amber::mc::failures [amber::analytic::state $one] 3000 3 4 103]
    puts "  one-path at s = 3: $counted failures, hand count $hand"
    expr {$counted == $hand && $hand > 0}
} -result 1

test mc-1.3 {the block size does not change the samples} -body {
    set state [amber::analytic::state [dict replace $ten limit 30e-12]]
    set large [amber::mc::failures $state 1001 1.0 2 1]
    set saved $amber::mc::block
    set amber::mc::block 6
    set small [amber::mc::failures $state 1001 1.0 2 1]
    set amber::mc::block $saved
    puts "  ten-path at 30 ps: $large failures in blocks of $saved, $small in blocks of 6"
    expr {$large == $small && $large > 0}
} -result 1

test mc-1.4 {no failures and all failures give the one-sided bounds} -body {
    set none [amber::mc::run [amber::analytic::state [dict replace $one limit 100e-12]] 200 1]
    set all [amber::mc::run [amber::analytic::state [dict replace $one limit -100e-12]] 200 1]
    list [dict get $none failures] [dict get $none lower] [format %.10f [dict get $none upper]] \
        [dict get $all failures] [format %.10f [dict get $all lower]] [dict get $all upper]
} -result [list 0 0.0 [format %.10f [expr {1.0 - 0.025 ** (1.0 / 200)}]] \
    200 [format %.10f [expr {0.025 ** (1.0 / 200)}]] 1.0]

puts "mc: interval coverage"

# Return the seeds whose interval misses the exact p, and print the coverage
proc coverage {case count seeds} {
    set exact [amber::analytic::exact $case]
    set state [amber::analytic::state $case]
    set missed {}
    foreach seed $seeds {
        set result [amber::mc::run $state $count $seed]
        if {$exact < [dict get $result lower] || $exact > [dict get $result upper]} {
            lappend missed $seed
        }
    }
    set covered [expr {double([llength $seeds] - [llength $missed]) / [llength $seeds]}]
    puts [format "  %s at %g ps, exact p %.4g, %d samples: coverage %.2f over %d seeds, missed by seeds %s" \
        [dict get $case name] [expr {[dict get $case limit] * 1e12}] $exact $count $covered \
        [llength $seeds] [expr {[llength $missed] ? $missed : "none"}]]
    return $covered
}

# Clopper-Pearson covers at least 95% by construction; 88% over 100 seeds is 3 standard deviations below.
test mc-2.1 {the interval covers the exact p for most seeds on the one-path case at p = Q(2)} -body {
    set seeds {}
    for {set seed 1} {$seed <= 100} {incr seed} {
        lappend seeds $seed
    }
    expr {[coverage [dict replace $one limit 30e-12] 200 $seeds] >= 0.88}
} -result 1

test mc-2.2 {the interval covers the exact p for most seeds on the ten-path case at 32 ps} -body {
    set seeds {}
    for {set seed 1} {$seed <= 100} {incr seed} {
        lappend seeds $seed
    }
    expr {[coverage [dict replace $ten limit 32e-12] 200 $seeds] >= 0.88}
} -result 1

puts "mc: garbled input"

test mc-3.1 {a count below 1, a garbled scale and a garbled seed fail} -body {
    set state [amber::analytic::state $one]
    list [catch {amber::mc::run $state 0 1} message] $message \
        [catch {amber::mc::failures $state 10 0 1 1} message] $message \
        [catch {amber::mc::failures $state 10 1.0 -1 1} message] $message \
        [catch {amber::mc::run $state abc 1} message] $message
} -result {1 {sample count "0" must be a whole number of at least 1} 1 {scale "0" must be a positive number} 1 {seed "-1" must be an integer from 0 to 4294967295} 1 {sample count "abc" must be a whole number of at least 1}}

cleanupTests
