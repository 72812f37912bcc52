# Importance sampling tests
source [file join [file dirname [info script]] common.tcl]

set settings {starts 6 axes 2 step 0.001 iterations 50 halvings 10 tolerance 1e-6 angle 10 reach 8 seed 1 stream 2}
set one_path {name one-path mean 20e-12 sigma 5e-12 limit 45e-12 more 0 more_sigma 4e-12}
set ten_path {name ten-path mean 20e-12 sigma 5e-12 limit 45e-12 more 10 more_sigma 4e-12}
set near_path {name near-path mean 20e-12 sigma 5e-12 limit 30e-12 more 0 more_sigma 4e-12}

# Return the error code and message of a script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Return g = 2 - z0 at every point
proc plane {points} {
    return [lmap point $points {expr {2.0 - [lindex $point 0]}}]
}

# Return the global point of a case's search
proc centre_of {case} {
    return [dict get [amber::wcp::search [amber::analytic::state $case] $::settings] point]
}

puts "importance.test: both cases at the search's global point"

test importance-case-1 {the one-path estimate lies within a factor of 1.5 of the exact value} -body {
    set estimate [amber::importance::estimate [amber::analytic::state $one_path] [centre_of $one_path] 200 1 3]
    set exact [amber::analytic::exact $one_path]
    set compared [amber::importance::compare [dict get $estimate p] $exact 1.5]
    puts "one-path: p [dict get $estimate p], stderr [dict get $estimate stderr],\
        [dict get $estimate failures] failures, exact $exact, ratio [dict get $compared ratio]"
    dict get $compared within
} -result 1

test importance-case-2 {the ten-path estimate lies within a factor of 1.5 of the exact value} -body {
    set estimate [amber::importance::estimate [amber::analytic::state $ten_path] [centre_of $ten_path] 200 1 3]
    set exact [amber::analytic::exact $ten_path]
    set compared [amber::importance::compare [dict get $estimate p] $exact 1.5]
    puts "ten-path: p [dict get $estimate p], stderr [dict get $estimate stderr],\
        [dict get $estimate failures] failures, exact $exact, ratio [dict get $compared ratio]"
    dict get $compared within
} -result 1

# Allow 3 of 20 seeds outside the factor. The estimator's relative spread at beta 5 with 200 samples
# is about 17%, so a factor of 1.5 lies only two to three standard errors from the exact value.
test importance-seeds-1 {at least 17 of the seeds 1 to 20 lie within a factor of 1.5 on both cases} -body {
    set counts {}
    foreach case [list $one_path $ten_path] {
        set state [amber::analytic::state $case]
        set centre [centre_of $case]
        set exact [amber::analytic::exact $case]
        set within 0
        for {set seed 1} {$seed <= 20} {incr seed} {
            set estimate [amber::importance::estimate $state $centre 200 $seed 3]
            set compared [amber::importance::compare [dict get $estimate p] $exact 1.5]
            puts "[dict get $case name] seed $seed: ratio [format %.4f [dict get $compared ratio]]"
            incr within [dict get $compared within]
        }
        puts "[dict get $case name]: $within of 20 within a factor of 1.5"
        lappend counts [expr {$within >= 17}]
    }
    set counts
} -result {1 1}

puts "importance.test: second calculations"

test importance-check-1 {a 30 ps limit at centre 2 lies within 4 standard errors of Q(2) from scipy} -body {
    set estimate [amber::importance::estimate [amber::analytic::state $near_path] {2.0} 200 1 3]
    set tail [python_check {from scipy.stats import norm; print(repr(float(norm.sf(2.0))))}]
    puts "near-path: p [dict get $estimate p], stderr [dict get $estimate stderr], scipy Q(2) $tail"
    expr {abs([dict get $estimate p] - $tail) <= 4 * [dict get $estimate stderr]}
} -result 1

test importance-check-2 {p, standard error and failures agree with numpy on the same samples} -body {
    set count 50
    set centre {1.5 -0.5}
    set state [amber::limit::create plane {z0 z1} plane]
    set estimate [amber::importance::estimate $state $centre $count 7 3]

    # Draw the same normals, sample by sample
    set random [amber::random::stream 7 3]
    set normals [amber::random::normals random [expr {2 * $count}]]
    set numbers [python_check {
import sys
import numpy as np
centre = np.array([1.5, -0.5])
z = centre + np.array([float(value) for value in sys.argv[1:]]).reshape(-1, 2)
failing = 2.0 - z[:, 0] < 0
weighted = np.where(failing, np.exp(-z @ centre + centre @ centre / 2), 0.0)
print(repr(float(weighted.mean())), repr(float(weighted.std(ddof=1) / np.sqrt(len(weighted)))), int(failing.sum()))
} {*}$normals]
    lassign $numbers p stderr failures
    puts "plane: p [dict get $estimate p] against $p, stderr [dict get $estimate stderr] against $stderr,\
        failures [dict get $estimate failures] against $failures"
    list [expr {abs([dict get $estimate p] / $p - 1.0) <= 1e-9}] \
        [expr {abs([dict get $estimate stderr] / $stderr - 1.0) <= 1e-9}] \
        [expr {[dict get $estimate failures] == $failures}] [expr {$failures > 0}] \
        [dict get $estimate count] [dict get $estimate seed] [dict get $estimate stream]
} -result {1 1 1 1 50 7 3}

# Return g = 36 - z0 at every point
proc far_plane {points} {
    return [lmap point $points {expr {36.0 - [lindex $point 0]}}]
}

test importance-check-3 {at beta 36, where the squares of the weights underflow, p and the standard error agree with numpy scaled by the largest weight} -body {
    set count 200
    set centre {36.0 0.0}
    set state [amber::limit::create far_plane {z0 z1} far_plane]
    set estimate [amber::importance::estimate $state $centre $count 1 3]
    set random [amber::random::stream 1 3]
    set normals [amber::random::normals random [expr {2 * $count}]]
    set numbers [python_check {
import sys
import numpy as np
from scipy.stats import norm
centre = np.array([36.0, 0.0])
z = centre + np.array([float(value) for value in sys.argv[1:]]).reshape(-1, 2)
failing = 36.0 - z[:, 0] < 0
exponents = -z @ centre + centre @ centre / 2
largest = exponents[failing].max()
scaled = np.where(failing, np.exp(exponents - largest), 0.0)
scale = np.exp(largest)
print(repr(float(scaled.mean() * scale)), repr(float(scaled.std(ddof=1) / np.sqrt(len(scaled)) * scale)), repr(float(norm.sf(36.0))))
} {*}$normals]
    lassign $numbers p stderr tail
    puts "far plane: p [dict get $estimate p] against $p (Q(36) $tail), stderr [dict get $estimate stderr] against $stderr"
    list [expr {abs([dict get $estimate p] / $p - 1.0) <= 1e-9}] [expr {[dict get $estimate stderr] > 0}] \
        [expr {abs([dict get $estimate stderr] / $stderr - 1.0) <= 1e-9}] \
        [expr {abs([dict get $estimate p] - $tail) <= 4 * [dict get $estimate stderr]}]
} -result {1 1 1 1}

puts "importance.test: compare"

test importance-compare-1 {unequal values in either order, just inside and just past the factor} -body {
    lmap pair {{2.98e-7 2e-7} {2e-7 2.98e-7} {3.02e-7 2e-7} {2e-7 3.02e-7}} {
        set compared [amber::importance::compare {*}$pair 1.5]
        list [format %.4f [dict get $compared ratio]] [dict get $compared within]
    }
} -result {{1.4900 1} {0.6711 1} {1.5100 0} {0.6623 0}}

test importance-compare-2 {an estimate of 0 is outside every factor} -body {
    amber::importance::compare 0 2.887e-7 1.5
} -result {ratio 0.0 within 0}

test importance-compare-3 {garbled values fail} -body {
    list [failure {amber::importance::compare none 1e-7 1.5}] [failure {amber::importance::compare 1e-7 0 1.5}] \
        [failure {amber::importance::compare 1e-7 1e-7 0.9}] [failure {amber::importance::compare -1e-7 1e-7 1.5}]
} -result {{{AMBER IMPORTANCE} {estimate "none" must be a number of at least 0}} {{AMBER IMPORTANCE} {reference "0" must be a number above 0}} {{AMBER IMPORTANCE} {factor "0.9" must be a number of at least 1}} {{AMBER IMPORTANCE} {estimate "-1e-7" must be a number of at least 0}}}

puts "importance.test: garbled input"

test importance-input-1 {counts of 0 and 1 fail and a count of 2 runs} -body {
    set state [amber::analytic::state $near_path]
    list [failure {amber::importance::estimate $state {2.0} 0 1 3}] \
        [failure {amber::importance::estimate $state {2.0} 1 1 3}] \
        [dict get [amber::importance::estimate $state {2.0} 2 1 3] count]
} -result {{{AMBER IMPORTANCE} {count "0" must be a count of at least 2, so the standard error can be estimated}} {{AMBER IMPORTANCE} {count "1" must be a count of at least 2, so the standard error can be estimated}} 2}

test importance-input-2 {a centre of the wrong length or with a word fails} -body {
    set state [amber::analytic::state $near_path]
    list [failure {amber::importance::estimate $state {2.0 0.0} 200 1 3}] \
        [failure {amber::importance::estimate $state {} 200 1 3}] \
        [failure {amber::importance::estimate $state {two} 200 1 3}] \
        [failure {amber::importance::estimate $state "\"2.0" 200 1 3}]
} -result {{{AMBER IMPORTANCE} {centre "2.0 0.0" must give one number for each of the 1 variables}} {{AMBER IMPORTANCE} {centre "" must give one number for each of the 1 variables}} {{AMBER IMPORTANCE} {centre value "two" is not a finite number}} {{AMBER IMPORTANCE} {centre ""2.0" must give one number for each of the 1 variables}}}

test importance-input-3 {a garbled seed or stream fails} -body {
    set state [amber::analytic::state $near_path]
    list [failure {amber::importance::estimate $state {2.0} 200 x 3}] \
        [failure {amber::importance::estimate $state {2.0} 200 1 -3}]
} -result {{{AMBER IMPORTANCE} {seed "x" must be an integer from 0 to 4294967295}} {{AMBER IMPORTANCE} {stream "-3" must be an integer from 0 to 4294967295}}}

cleanupTests
