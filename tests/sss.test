# Scaled-sigma sampling tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set one [amber::spec::path_case $spec one-path]
set ten [amber::spec::path_case $spec ten-path]
set scales {2 3 4 5 6}

# Return the exact rates of a case at the scales
proc exact_rates {case} {
    return [lmap row [amber::analytic::table $case $::scales] {lindex $row 1}]
}

# Return numpy's least-squares a, b, c and exp(a + c) for a table
proc numpy_fit {rates} {
    return [python_check {
import sys
import numpy as np
scales = np.array([2.0, 3.0, 4.0, 5.0, 6.0])
rates = np.array([float(value) for value in sys.argv[1:]])
design = np.column_stack([np.ones_like(scales), np.log(scales), 1.0 / scales**2])
(a, b, c), *_ = np.linalg.lstsq(design, np.log(rates), rcond=None)
print(repr(float(a)), repr(float(b)), repr(float(c)), repr(float(np.exp(a + c))))
} {*}[lmap rate $rates {format %.17g $rate}]]
}

# Tell whether every pair of numbers agrees to a relative tolerance
proc all_near {actual expected tolerance} {
    foreach value $actual reference $expected {
        if {abs($value - $reference) > $tolerance * abs($reference)} {
            return 0
        }
    }
    return 1
}

# Return a table of rates that follows the model exactly
proc model_rates {a b c} {
    return [lmap scale $::scales {expr {exp($a + $b * log($scale) + $c / ($scale * $scale))}}]
}

puts "sss: fit on the exact tables"

test sss-1.1 {the one-path exact-table fit and its p at s = 1 agree with numpy} -body {
    set fit [amber::sss::extrapolate $scales [exact_rates $one]]
    set ours [list [dict get $fit a] [dict get $fit b] [dict get $fit c] [dict get $fit p]]
    set numpy [numpy_fit [exact_rates $one]]
    puts [format "  one-path  a %.6g  b %.6g  c %.6g  p %s  (numpy p %.6g)" {*}[lrange $ours 0 2] \
        [expr {[dict get $fit status] eq "estimated" ? [format %.6g [dict get $fit p]] : "not estimated: [dict get $fit reason]"}] \
        [lindex $numpy 3]]
    puts "  the reference document prints a = -2.079, b = 0.477, c = -13.34 and p = 2.017E-7 for comparison"
    list [dict get $fit status] [all_near $ours $numpy 1e-9]
} -result {estimated 1}

test sss-1.2 {the ten-path exact-table fit and its p at s = 1 agree with numpy} -body {
    set fit [amber::sss::extrapolate $scales [exact_rates $ten]]
    set ours [list [dict get $fit a] [dict get $fit b] [dict get $fit c] [dict get $fit p]]
    set numpy [numpy_fit [exact_rates $ten]]
    puts [format "  ten-path  a %.6g  b %.6g  c %.6g  p %.6g  (numpy p %.6g)" {*}$ours [lindex $numpy 3]]
    puts "  the reference document prints p = 4.152E-9 for comparison"
    list [dict get $fit status] [all_near $ours $numpy 1e-9]
} -result {estimated 1}

test sss-1.3 {SSS is optimistic on the ten-path exact table} -body {
    set ratios {}
    foreach case [list $one $ten] {
        set fit [amber::sss::extrapolate $scales [exact_rates $case]]
        set ratio [expr {[dict get $fit p] / [amber::analytic::exact $case]}]
        puts [format "  %s  SSS p %.4g  exact p %.4g  ratio %.4g" [dict get $case name] \
            [dict get $fit p] [amber::analytic::exact $case] $ratio]
        lappend ratios $ratio
    }
    lassign $ratios one_ratio ten_ratio
    list [expr {$ten_ratio < 0.1}] [expr {$ten_ratio < $one_ratio}]
} -result {1 1}

puts "sss: limits of the estimate"

test sss-2.1 {two scales with failures are not estimated and three are} -body {
    set two [amber::sss::extrapolate $scales {0 0 0 0.1 0.2}]
    set three [amber::sss::extrapolate $scales [lreplace [exact_rates $one] 0 1 0 0]]
    list [dict get $two status] [dict get $two reason] [dict get $two used] \
        [dict get $three status] [dict get $three used]
} -result {{not estimated} {failures at 2 of 5 scales, and the fit needs three} {5 6} estimated {4 5 6}}

test sss-2.2 {p just above 1 is not estimated and just below is} -body {
    set above [amber::sss::extrapolate $scales [model_rates [expr {1e-4 - 1.0}] 0.0 1.0]]
    set below [amber::sss::extrapolate $scales [model_rates [expr {-1e-4 - 1.0}] 0.0 1.0]]
    list [dict get $above status] [dict get $above reason] [dict get $below status] \
        [format %.6f [dict get $below p]]
} -result {{not estimated} {p = 1.0001 is above 1} estimated 0.999900}

test sss-2.3 {an interval just over two decades is too wide and one just under is not} -body {
    list [amber::sss::Width 1e-9 1.0001e-7] [amber::sss::Width 1e-9 0.9999e-7] \
        [amber::sss::Width 0.0 1e-9]
} -result {{the bootstrap interval 1e-09 .. 1e-07 spans more than 2 decades} {} {the bootstrap interval 0 .. 1e-09 spans more than 2 decades}}

test sss-2.4 {a model that is not finite reads as empty, never as a Tcl error} -body {
    list [amber::sss::Model {a -2.0 b 0.5 c -13.0} 0.0] [amber::sss::Model {a -2.0 b -0.5 c -13.0} 0.0] \
        [format %.6g [amber::sss::Model {a -2.0 b 0.5 c -13.0} 1.0]]
} -result {{} {} -15}

test sss-2.5 {scales a millionth apart make the fit singular, and the reason says so} -body {
    set fit [amber::sss::extrapolate {2 2.000001 2.000002} {0.1 0.2 0.3}]
    puts "  [dict get $fit status]: [dict get $fit reason]"
    list [dict get $fit status] [dict get $fit reason] [dict get $fit used] [dict get $fit p]
} -result {{not estimated} {the fit is singular (column 2 is within 1e-12 of the span of the columns before it, so the fit is rank deficient)} {2 2.000001 2.000002} {}}

test sss-2.6 {an error of the fit other than a singular one is raised unchanged} -setup {
    # Stand in a fit that fails for a reason other than singularity
    rename amber::stats::least_squares amber::stats::SavedLeastSquares
    proc amber::stats::least_squares {rows values} {
        return -code error -errorcode {AMBER STATS} "values must hold one value for each of the [llength $rows] rows"
    }
} -body {
    if {[catch {amber::sss::extrapolate $scales [exact_rates $one]} message options]} {
        set outcome [list raised [dict get $options -errorcode] $message]
    } else {
        set outcome [list returned [dict get $message reason]]
    }
    puts "  $outcome"
    set outcome
} -cleanup {
    rename amber::stats::least_squares {}
    rename amber::stats::SavedLeastSquares amber::stats::least_squares
} -result {raised {AMBER STATS} {values must hold one value for each of the 5 rows}}

puts "sss: garbled input"

test sss-3.1 {an empty, repeated or garbled scale list fails} -body {
    list [catch {amber::sss::extrapolate {} {}} message] $message \
        [catch {amber::sss::extrapolate {2 3 3} {0.1 0.2 0.3}} message] $message \
        [catch {amber::sss::extrapolate {2 3 0} {0.1 0.2 0.3}} message] $message \
        [catch {amber::sss::extrapolate "2 \{3" {0.1 0.2}} message] $message
} -result [list 1 {the scale list "" must hold one or more scales} 1 {scale 3 is repeated in "2 3 3"} 1 {scale "0" must be a positive number} 1 "the scale list \"2 \{3\" must hold one or more scales"]

test sss-3.2 {rates, counts and lengths out of range fail} -body {
    list [catch {amber::sss::extrapolate {2 3 4} {0.1 0.2}} message] $message \
        [catch {amber::sss::extrapolate {2 3 4} {0.1 0.2 1.5}} message] $message \
        [catch {amber::sss::extrapolate {2 3 4} {0.1 0.2 NaN}} message] $message \
        [catch {amber::sss::estimate {2 3 4} {1 2 201} 200 10 1} message] $message \
        [catch {amber::sss::estimate {2 3 4} {1 2 3} 0 10 1} message] $message \
        [catch {amber::sss::estimate {2 3 4} {1 2 3} 200 0 1} message] $message
} -result {1 {3 scales need 3 rates, not "0.1 0.2"} 1 {rate "1.5" must be a number from 0 to 1} 1 {rate "NaN" must be a number from 0 to 1} 1 {failure count "201" must be a whole number from 0 to 200} 1 {samples "0" must be a whole number of at least 1} 1 {refits "0" must be a whole number of at least 1}}

puts "sss: scales far from 1"

# Return a, b, c and exp(a + c) of the plain fit, with the column 1/s^2 as it stands
proc plain_fit {scales rates} {
    set rows [lmap scale $scales {list 1.0 [expr {log($scale)}] [expr {1.0 / ($scale * $scale)}]}]
    lassign [amber::stats::least_squares $rows [lmap rate $rates {expr {log($rate)}}]] a b c
    return [list $a $b $c [expr {exp($a + $c)}]]
}

# Return numpy's a, b, c for any scales, with every column of the design divided by its largest entry
proc numpy_scaled_fit {scales rates} {
    return [python_check {
import sys
import numpy as np
count = (len(sys.argv) - 1) // 2
scales = np.array([float(value) for value in sys.argv[1:1 + count]])
rates = np.array([float(value) for value in sys.argv[1 + count:]])
design = np.column_stack([np.ones_like(scales), np.log(scales), 1.0 / scales**2])
largest = np.abs(design).max(axis=0)
solution, *_ = np.linalg.lstsq(design / largest, np.log(rates), rcond=None)
print(*(repr(float(value)) for value in solution / largest))
} {*}[lmap value [concat $scales $rates] {format %.17g $value}]]
}

test sss-5.1 {the shipped scales give the plain fit to the last digit} -body {
    set same {}
    foreach name {one-path ten-path three-scale} rates [list [exact_rates $one] [exact_rates $ten] \
            [lreplace [exact_rates $one] 0 1 0 0]] {
        set fit [amber::sss::extrapolate $scales $rates]
        set ours [lmap key {a b c p} {format %.17g [dict get $fit $key]}]
        set used [dict get $fit used]
        set plain [lmap value [plain_fit $used [lrange $rates end-[expr {[llength $used] - 1}] end]] {format %.17g $value}]
        puts "  $name  a b c p  $ours"
        lappend same [expr {$ours eq $plain}]
    }
    set same
} -result {1 1 1}

test sss-5.2 {scales 1e-90 and 1e90 times the shipped ones fit as numpy does and as the shipped scales predict} -body {
    set rates [exact_rates $one]
    set shipped [amber::sss::extrapolate $scales $rates]
    set results {}
    foreach factor {1e-90 1e90} {
        set far [lmap scale $scales {expr {$factor * $scale}}]
        set plain [catch {plain_fit $far $rates} message options]
        set fit [amber::sss::extrapolate $far $rates]
        set ours [lmap key {a b c} {dict get $fit $key}]

        # Shift the shipped fit: a - b log(f), b and c f^2
        set a [dict get $shipped a]
        set b [dict get $shipped b]
        set c [dict get $shipped c]
        set expected [list [expr {$a - $b * log($factor)}] $b [expr {$c * $factor * $factor}]]
        set numpy [numpy_scaled_fit $far $rates]
        puts [format "  scales %g x {%s}  a %.10g  b %.10g  c %.10g  (%s: %s)" $factor $scales {*}$ours \
            [dict get $fit status] [dict get $fit reason]]
        puts "  numpy $numpy; the plain column [expr {$plain ? "raises [lrange [dict get $options -errorcode] 0 1]" : "fits"}]"
        lappend results [expr {$plain ? [lrange [dict get $options -errorcode] 0 1] : "fits"}] \
            [all_near $ours $numpy 1e-9] [all_near $ours $expected 1e-9] \
            [regsub -all -- {-?[0-9][-+0-9.e]*} [dict get $fit reason] N]
    }
    set results
} -result {{ARITH DOMAIN} 1 1 {p = N is above N} {ARITH DOMAIN} 1 1 {p = exp(N) underflows to N}}

test sss-5.3 {a p just above the least double is estimated and one just below underflows and is not} -body {
    set above [amber::sss::extrapolate $scales [model_rates -345.0 0.0 -400.0]]
    set below [amber::sss::extrapolate $scales [model_rates -345.2 0.0 -400.0]]
    puts "  a + c = -745.0: [dict get $above status], p [dict get $above p]; a + c = -745.2: [dict get $below reason]"
    list [dict get $above status] [expr {[dict get $above p] > 0}] [dict get $below status] [dict get $below p] \
        [string match {p = exp(-745.2*) underflows to 0} [dict get $below reason]]
} -result {estimated 1 {not estimated} {} 1}

test sss-5.4 {a missing rate list, a scale that reads as 0 and a garbled or infinite scale near 1e-90 fail} -body {
    list [catch {amber::sss::extrapolate {1e-90 2e-90 3e-90} {}} message] $message \
        [catch {amber::sss::extrapolate {1e-400 2e-90 3e-90} {0.1 0.2 0.3}} message] $message \
        [catch {amber::sss::extrapolate {1e-90 2e-90 3e-90x} {0.1 0.2 0.3}} message] $message \
        [catch {amber::sss::extrapolate {1e-90 2e-90 Inf} {0.1 0.2 0.3}} message] $message
} -result {1 {3 scales need 3 rates, not ""} 1 {scale "1e-400" must be a positive number} 1 {scale "3e-90x" must be a positive number} 1 {scale "Inf" must be a positive number}}

puts "sss: bootstrap interval"

# Counts of the ten-path case at 1e5 samples per scale, rounded from the exact table
set ten_counts [lmap rate [exact_rates $ten] {expr {round($rate * 100000)}}]

test sss-4.1 {the bootstrap interval agrees with a numpy bootstrap of the same counts} -body {
    set result [amber::sss::estimate $scales $ten_counts 100000 1000 1]
    set numpy [python_check {
import sys
import numpy as np
scales = np.array([2.0, 3.0, 4.0, 5.0, 6.0])
counts = np.array([int(value) for value in sys.argv[1:]])
design = np.column_stack([np.ones_like(scales), np.log(scales), 1.0 / scales**2])
generator = np.random.default_rng(7)
drawn = generator.binomial(100000, counts / 100000.0, size=(20000, 5))
estimates = []
for row in drawn:
    (a, b, c), *_ = np.linalg.lstsq(design, np.log(row / 100000.0), rcond=None)
    estimates.append(np.exp(a + c))
print(repr(float(np.percentile(estimates, 2.5))), repr(float(np.percentile(estimates, 97.5))))
} {*}$ten_counts]
    puts [format "  ours %.4g .. %.4g (1000 refits)  numpy %.4g .. %.4g (20000 refits)  p %.4g" \
        [dict get $result lower] [dict get $result upper] {*}$numpy [dict get $result p]]
    list [dict get $result status] \
        [all_near [list [dict get $result lower] [dict get $result upper]] $numpy 0.15] \
        [expr {[dict get $result lower] < [dict get $result p] && [dict get $result p] < [dict get $result upper]}]
} -result {estimated 1 1}

test sss-4.2 {refits that lose a scale's failures leave the interval not estimated} -body {
    set result [amber::sss::estimate $scales {0 0 1 3 6} 200 200 1]
    list [dict get $result status] [string match "* of 200 refits were not estimated, the first because *" \
        [dict get $result reason]]
} -result {{not estimated} 1}

test sss-4.3 {the same seed gives the same interval} -body {
    set first [amber::sss::estimate $scales $ten_counts 100000 50 3]
    set second [amber::sss::estimate $scales $ten_counts 100000 50 3]
    list [expr {[dict get $first lower] == [dict get $second lower]}] \
        [expr {[dict get $first upper] == [dict get $second upper]}] [dict get $first stream]
} -result {1 1 99}

cleanupTests
