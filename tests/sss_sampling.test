# Scaled-sigma sampling on analytic samples
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set samples [dict get $spec path_samples]
set scales [dict get $samples sss_scales]
set count [dict get $samples sss_count]
set refits [dict get $samples bootstrap]
set seeds {1 2 3 4}

# Run SSS on a case for every seed and return seed, p and interval rows
proc sampled {name} {
    set case [amber::spec::path_case $::spec $name]
    set state [amber::analytic::state $case]
    set exact [amber::analytic::exact $case]
    set rows {}
    foreach seed $::seeds {
        set result [amber::sss::run $state $::scales $::count $::refits $seed]
        if {[dict get $result status] eq "estimated"} {
            puts [format "  %s seed %d: counts %s, p %.4g (%.4g .. %.4g), ratio to exact %.4g" $name $seed \
                [dict get $result counts] [dict get $result p] [dict get $result lower] \
                [dict get $result upper] [expr {[dict get $result p] / $exact}]]
        } else {
            puts [format "  %s seed %d: counts %s, not estimated: %s" $name $seed \
                [dict get $result counts] [dict get $result reason]]
        }
        lappend rows $seed $result
    }
    return $rows
}

puts "sss_sampling: $count samples per scale at scales $scales, seeds $seeds"

test sss_sampling-1.1 {SSS on ten-path samples is optimistic for every seed, misses listed} -body {
    set exact [amber::analytic::exact [amber::spec::path_case $spec ten-path]]
    set found {}
    foreach {seed result} [sampled ten-path] {
        if {[dict get $result status] ne "estimated"} {
            dict set found seed_$seed "not estimated: [dict get $result reason]"
        } elseif {[dict get $result p] >= $exact} {
            dict set found seed_$seed "p [format %.4g [dict get $result p]] is not below the exact [format %.4g $exact]"
        }
    }
    listed_misses sss_ten_path_optimism $found
} -result {{} {}}

test sss_sampling-1.2 {SSS on one-path samples lands within a factor of 10 of the exact p, misses listed} -body {
    set exact [amber::analytic::exact [amber::spec::path_case $spec one-path]]
    set found {}
    foreach {seed result} [sampled one-path] {
        if {[dict get $result status] ne "estimated"} {
            dict set found seed_$seed "not estimated: [dict get $result reason]"
            continue
        }
        set ratio [expr {[dict get $result p] / $exact}]
        if {$ratio < 0.1 || $ratio > 10.0} {
            dict set found seed_$seed "ratio [format %.4g $ratio] to the exact p"
        }
    }
    listed_misses sss_one_path_factor_10 $found
} -result {{} {}}

cleanupTests
