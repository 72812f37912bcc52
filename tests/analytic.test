# Analytic path case tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set one [amber::spec::path_case $spec one-path]
set ten [amber::spec::path_case $spec ten-path]
set scales {2 3 4 5 6}

# Return the scipy values of both cases' exact p at scales 1 and 2 to 6
proc scipy_tables {} {
    return [python_check {
from scipy.stats import norm
import numpy as np
for s in [1, 2, 3, 4, 5, 6]:
    one = norm.sf(5.0 / s)
    ten = -np.expm1(norm.logcdf(5.0 / s) + 10 * norm.logcdf(6.25 / s))
    print(repr(float(one)), repr(float(ten)))
}]
}

# Tell whether two numbers agree to a relative tolerance
proc near {actual expected tolerance} {
    return [expr {abs($actual - $expected) <= $tolerance * abs($expected)}]
}

puts "analytic: exact p and scaled tables"

test analytic-1.1 {exact p of both cases at s = 1 to 6 agrees with scipy to 1e-10} -body {
    set bad {}
    foreach scale {1 2 3 4 5 6} {one_expected ten_expected} [scipy_tables] {
        set one_p [amber::analytic::exact $::one $scale]
        set ten_p [amber::analytic::exact $::ten $scale]
        puts [format "  s = %d  one-path %.10g (scipy %.10g)  ten-path %.10g (scipy %.10g)" \
            $scale $one_p $one_expected $ten_p $ten_expected]
        if {![near $one_p $one_expected 1e-10] || ![near $ten_p $ten_expected 1e-10]} {
            lappend bad $scale
        }
    }
    set bad
} -result {}

test analytic-1.2 {the recomputed tables match the document's printed digits, with its misprints listed} -body {
    # Reference document "MunEDA mocks both Solido HSMC and Cadence SSS for lame Monte Carlo", section 3
    set printed {
        one-path {2 0.00621 3 0.04779 4 0.10565 5 0.15866 6 0.20233 1 2.867E-7}
        ten-path {2 0.01501 3 0.21087 4 0.51358 5 0.72454 6 0.84070 1 2.887E-7}
    }
    set found {}
    foreach {name table} $printed {
        set case [expr {$name eq "one-path" ? $::one : $::ten}]
        foreach {scale text} $table {
            set value [amber::analytic::exact $case $scale]

            # Round to the printed digits: decimals for the table, four significant digits for p
            if {[string match *E* $text]} {
                regsub {E([-+])0*([0-9])} [format %.3E $value] {E\1\2} rounded
            } else {
                set decimals [expr {[string length $text] - [string first . $text] - 1}]
                set rounded [format %.${decimals}f $value]
            }
            if {$rounded ne $text} {
                dict set found ${name}_s$scale "printed $text, recomputed [format %.8g $value]"
            }
        }
    }
    listed_misses analytic_printed_table $found
} -result {{} {}}

test analytic-1.3 {the extra paths add about 10 Q(6.25) to the one-path p} -body {
    set difference [expr {[amber::analytic::exact $ten] - [amber::analytic::exact $one]}]
    set hand [expr {10 * [amber::stats::normal_tail 6.25]}]
    puts [format "  difference %.6g, 10 Q(6.25) %.6g" $difference $hand]
    near $difference $hand 1e-3
} -result 1

test analytic-1.4 {a limit below the mean gives p above one half} -body {
    set case [dict replace $one limit 15e-12]
    format %.10f [amber::analytic::exact $case]
} -result [format %.10f [python_check {from scipy.stats import norm; print(repr(float(norm.cdf(1.0))))}]]

test analytic-1.5 {a scale that is not a positive number fails} -body {
    list [catch {amber::analytic::exact $one 0} message] $message \
        [catch {amber::analytic::exact $one -1} message] $message \
        [catch {amber::analytic::exact $one abc} message] $message
} -result {1 {scale "0" must be a positive number} 1 {scale "-1" must be a positive number} 1 {scale "abc" must be a positive number}}

puts "analytic: limit state"

test analytic-2.1 {g at hand-worked points of the ten-path case} -body {
    set state [amber::analytic::state $ten]
    set origin [lrepeat 11 0.0]
    set critical [lreplace $origin 0 0 1.0]
    set third [lreplace $origin 3 3 7.0]
    set later [lreplace $critical 3 3 1.5]
    set earlier [lreplace [lreplace $origin 0 0 2.0] 3 3 1.0]
    lmap value [amber::limit::evaluate $state [list $origin $critical $third $later $earlier]] {
        format %.6g [expr {$value * 1e12}]
    }
} -result {25 20 -3 19 15}

test analytic-2.2 {the variables are named by path, the critical path first} -body {
    set state [amber::analytic::state $ten]
    list [amber::limit::dimension $state] [lrange [dict get $state variables] 0 2] \
        [amber::limit::dimension [amber::analytic::state $one]]
} -result {11 {path0 path1 path2} 1}

test analytic-2.3 {a point of the wrong length and a garbled evaluator fail with the state's name} -body {
    set state [amber::analytic::state $ten]
    set broken [amber::limit::create broken {x y} [list apply {{points} {lmap point $points {list NaN}}}]]
    set short [amber::limit::create short {x} [list apply {{points} {list}}]]
    list [catch {amber::limit::evaluate $state {{0 0}}} message] $message \
        [catch {amber::limit::evaluate $broken {{0 0}}} message] $message \
        [catch {amber::limit::evaluate $short {{0}}} message] $message
} -result {1 {limit state ten-path takes points of 11 values, not 2} 1 {limit state broken returned "NaN" at point {0 0}, which is not a finite number} 1 {limit state short returned 0 values for 1 points}}

test analytic-2.4 {a limit state needs variables, unique names and an evaluator} -body {
    list [catch {amber::limit::create empty {} list} message] $message \
        [catch {amber::limit::create twice {x x} list} message] $message \
        [catch {amber::limit::create none {x} {}} message] $message
} -result {1 {limit state empty needs at least one variable} 1 {limit state twice names a variable twice} 1 {limit state none needs an evaluator command}}

cleanupTests
