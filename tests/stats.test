# Numerical function tests
source [file join [file dirname [info script]] common.tcl]

# Keep numpy on one core
foreach name {OMP_NUM_THREADS OPENBLAS_NUM_THREADS MKL_NUM_THREADS} {
    set ::env($name) 1
}

# Tell whether two numbers agree to a relative tolerance
proc near {actual expected tolerance} {
    return [expr {abs($actual - $expected) <= $tolerance * abs($expected)}]
}

# Run a script that must fail and return its error code and message
proc failure {script} {
    if {[catch {uplevel 1 $script} message options] != 1} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Return the rows of a Python report whose first word is not ok, after printing them all
proc report_misses {text} {
    set misses {}
    foreach line [split $text \n] {
        puts "  $line"
        if {[lindex $line 0] ni {ok note}} {
            lappend misses $line
        }
    }
    return $misses
}

set normal_points {5 6.25 8 0.001 -0.001 0.67448975 0.67448976 5.656854249 5.65685425 37.519 37.52}
for {set step -152} {$step <= 152} {incr step} {
    lappend normal_points [expr {$step / 4.0}]
}
set quantile_points {1e-300 1e-200 1e-100 1e-50 1e-20 1e-12 1e-9 2.866515718791939e-07 1e-3 0.025 0.1
    0.2499999 0.25 0.2500001 0.3 0.4999999999 0.5 0.5000000001 0.7 0.75 0.9 0.975
    0.999999999 0.999999999999 0.9999999999999999}

# Return the scipy normal values as a dict, computed once for the file
proc normal_reference {} {
    if {[info exists ::normal_reference]} {
        return $::normal_reference
    }

    # Where norm.sf underflows below the least normal double, take exp(norm.logsf) instead
    set lines [python_check {
import sys
import numpy as np
from scipy.stats import norm
tiny = np.finfo(float).tiny
def value(direct, logged):
    return direct if direct >= tiny else np.exp(logged)
for token in sys.argv[1].split():
    x = float(token)
    print("x", token, repr(float(value(norm.sf(x), norm.logsf(x)))), repr(float(value(norm.cdf(x), norm.logcdf(x)))),
          repr(float(value(norm.pdf(x), norm.logpdf(x)))))
for token in sys.argv[2].split():
    p = float(token)
    print("p", token, repr(float(norm.ppf(p))), repr(float(norm.isf(p))))
print("ten", "p", repr(float(-np.expm1(np.log1p(-norm.sf(5.0)) + 10 * np.log1p(-norm.sf(6.25))))))
} $::normal_points $::quantile_points]
    set ::normal_reference [dict create]
    foreach line [split $lines \n] {
        dict set ::normal_reference [lindex $line 0] [lindex $line 1] [lrange $line 2 end]
    }
    return $::normal_reference
}

# Tell whether a value is within a relative bound of a reference
# A subnormal value holds fewer digits, so two steps of the least subnormal (4.9e-324) always pass.
proc close_to {actual expected tolerance} {
    return [expr {abs($actual - $expected) <= max($tolerance * abs($expected), 2 * 5e-324)}]
}

puts "stats: normal distribution"

test stats-normal-1 {normal_tail, normal_cdf and normal_pdf agree with scipy to 1e-12 from -38 to 38} -body {
    set misses {}
    set worst 0.0
    foreach x $::normal_points {
        set mine [list [amber::stats::normal_tail $x] [amber::stats::normal_cdf $x] [amber::stats::normal_pdf $x]]
        foreach name {normal_tail normal_cdf normal_pdf} actual $mine expected [dict get [normal_reference] x $x] {
            if {![close_to $actual $expected 1e-12]} {
                lappend misses [list $name $x $actual $expected]
            } elseif {$expected >= 2.2250738585072014e-308} {
                set worst [expr {max($worst, abs($actual - $expected) / $expected)}]
            }
        }
    }
    puts [format "  %d points, worst relative difference in the normal range %.2g" [llength $::normal_points] $worst]
    set misses
} -result {}

test stats-normal-2 {Q(5) is the exact one-path p and the ten-path p agrees with scipy} -body {
    set one [amber::stats::normal_tail 5]
    set passing [expr {[amber::stats::log1p [expr {-$one}]] + 10 * [amber::stats::log1p [expr {-[amber::stats::normal_tail 6.25]}]]}]
    set ten [expr {-[amber::stats::expm1 $passing]}]
    set expected [dict get [normal_reference] ten p]
    puts "  Q(5) = $one, 1 - Phi(5) Phi(6.25)^10 = $ten (scipy $expected)"
    list [near $one 2.866515718791939e-07 1e-15] [near $ten $expected 1e-12]
} -result {1 1}

test stats-normal-3 {the tcllib figures are not used} -body {
    set one [amber::stats::normal_tail 5]
    list [expr {abs($one - 2.964e-7) > 0.03 * 2.964e-7}] \
        [package provide math::statistics] [package provide math::special]
} -result {1 {} {}}

test stats-normal-4 {the density at 1 matches the hand value exp(-1/2) / sqrt(2 pi)} -body {
    near [amber::stats::normal_pdf 1] [expr {exp(-0.5) / sqrt(8.0 * atan(1.0))}] 1e-15
} -result 1

test stats-normal-5 {tails past the least double return 0.0 and 1.0} -body {
    list [amber::stats::normal_tail 39] [amber::stats::normal_tail 1e300] [amber::stats::normal_tail -1e300] \
        [amber::stats::normal_cdf -1e300] [amber::stats::normal_pdf 1e300]
} -result {0.0 0.0 1.0 0.0 0.0}

test stats-normal-6 {an argument that is not a finite number fails} -body {
    list [failure {amber::stats::normal_tail abc}] [failure {amber::stats::normal_cdf Inf}] \
        [failure {amber::stats::normal_pdf NaN}] [failure {amber::stats::normal_tail {}}]
} -result {{{AMBER STATS} {x "abc" is not a finite number}} {{AMBER STATS} {x "Inf" is not a finite number}} {{AMBER STATS} {x "NaN" is not a finite number}} {{AMBER STATS} {x "" is not a finite number}}}

test stats-quantile-1 {normal_quantile and tail_sigma agree with scipy ppf and isf to 1e-12 and round trip} -body {
    set misses {}
    foreach p $::quantile_points {
        set quantile [amber::stats::normal_quantile $p]
        set sigma [amber::stats::tail_sigma $p]
        lassign [dict get [normal_reference] p $p] ppf isf
        foreach name {normal_quantile tail_sigma normal_cdf normal_tail} \
                actual [list $quantile $sigma [amber::stats::normal_cdf $quantile] [amber::stats::normal_tail $sigma]] \
                expected [list $ppf $isf $p $p] {
            if {![close_to $actual $expected 1e-12]} {
                lappend misses [list $name $p $actual $expected]
            }
        }
    }
    puts "  [llength $::quantile_points] probabilities, tail_sigma(1e-300) = [amber::stats::tail_sigma 1e-300]"
    set misses
} -result {}

test stats-quantile-2 {p = 1/2 gives 0.0 and the tails are mirror images} -body {
    list [amber::stats::normal_quantile 0.5] [amber::stats::tail_sigma 0.5] \
        [expr {[amber::stats::tail_sigma 1e-9] == -[amber::stats::normal_quantile 1e-9]}]
} -result {0.0 0.0 1}

test stats-quantile-3 {p outside (0, 1) or not a number fails} -body {
    set results {}
    foreach p {0 1 -0.1 1.5 abc} {
        lappend results [failure [list amber::stats::normal_quantile $p]] [failure [list amber::stats::tail_sigma $p]]
    }
    lsort -unique $results
} -result {{{AMBER STATS} {p "-0.1" must lie strictly between 0 and 1}} {{AMBER STATS} {p "0" must lie strictly between 0 and 1}} {{AMBER STATS} {p "1" must lie strictly between 0 and 1}} {{AMBER STATS} {p "1.5" must lie strictly between 0 and 1}} {{AMBER STATS} {p "abc" is not a finite number}}}

puts "stats: log1p, expm1 and ln_gamma"

test stats-log1p-1 {log1p and expm1 agree with numpy to 1e-15} -body {
    set rows {}
    foreach x {1e-300 1e-17 -1e-17 1e-10 -1e-10 1e-5 0.5 -0.5 -0.9999999999 1 100 1e300} {
        lappend rows "log1p $x [amber::stats::log1p $x]"
    }
    foreach x {-745 -700 -50 -1 -1e-10 -1e-300 1e-300 1e-10 1e-5 0.5 1 50 700 709.78} {
        lappend rows "expm1 $x [amber::stats::expm1 $x]"
    }
    report_misses [python_check {
import sys
import numpy as np
for line in sys.argv[1].splitlines():
    name, x, mine = line.split()
    expected = getattr(np, name)(float(x))
    if abs(float(mine) - expected) > 1e-15 * abs(expected):
        print("miss", name, x, mine, repr(expected))
print("note", len(sys.argv[1].splitlines()), "values")
} [join $rows \n]]
} -result {}

test stats-log1p-2 {the limits of log1p and expm1} -body {
    list [amber::stats::log1p -1] [failure {amber::stats::log1p -1.0000000000000002}] \
        [amber::stats::expm1 -Inf] [failure {amber::stats::expm1 709.79}] \
        [failure {amber::stats::log1p abc}] [failure {amber::stats::expm1 Inf}]
} -result {-Inf {{AMBER STATS} {log1p of x "-1.0000000000000002" is undefined below -1}} -1.0 {{AMBER STATS} {expm1 of x "709.79" overflows}} {{AMBER STATS} {x "abc" is not a finite number}} {{AMBER STATS} {x "Inf" is not a finite number}}}

test stats-gamma-1 {ln_gamma agrees with scipy gammaln to 1e-14 of the larger of 1 and the value} -body {
    set rows {}
    foreach x {1e-300 1e-5 0.1 0.5 1 1.5 2 2.5 3.7 10 14.999 15 15.001 123.4 2e6 1e300} {
        lappend rows "$x [amber::stats::ln_gamma $x]"
    }
    report_misses [python_check {
import sys
from scipy.special import gammaln
for line in sys.argv[1].splitlines():
    x, mine = map(float, line.split())
    expected = gammaln(x)
    if abs(mine - expected) > 1e-14 * max(1.0, abs(expected)):
        print("miss", repr(x), repr(mine), repr(expected))
print("note", len(sys.argv[1].splitlines()), "values")
} [join $rows \n]]
} -result {}

test stats-gamma-2 {ln_gamma matches log(24) at 5 and log(pi) / 2 at 1/2} -body {
    list [near [amber::stats::ln_gamma 5] [expr {log(24.0)}] 1e-15] \
        [near [amber::stats::ln_gamma 0.5] [expr {0.5 * log(4.0 * atan(1.0))}] 1e-15]
} -result {1 1}

test stats-gamma-3 {ln_gamma fails at 0, below 0, on text and just past overflow} -body {
    list [string is double [amber::stats::ln_gamma 2.5e305]] [failure {amber::stats::ln_gamma 2.6e305}] \
        [failure {amber::stats::ln_gamma 0}] [failure {amber::stats::ln_gamma -1}] [failure {amber::stats::ln_gamma abc}]
} -result {1 {{AMBER STATS} {ln_gamma of x "2.6e305" overflows}} {{AMBER STATS} {x "0" must be positive}} {{AMBER STATS} {x "-1" must be positive}} {{AMBER STATS} {x "abc" is not a finite number}}}

set beta_shapes {1,2e5 0.5,0.5 2,3 6,195 7,194 200,1 50000,50001 2e5,2e5 0.01,1e5}
set beta_points {1e-200 1e-12 1e-7 1e-5 1e-3 0.01 0.03 0.1 0.3 0.4969 0.5 0.5031 0.7 0.9 0.99 0.999999}
set beta_levels {1e-12 1e-6 0.025 0.5 0.975 0.999999}
set interval_cases {0 200 200 200 1 200 6 200 199 200 0 100000 3 100000 50000 100000}

# Return the scipy beta values as a dict, computed once for the file
proc beta_reference {} {
    if {[info exists ::beta_reference]} {
        return $::beta_reference
    }

    # Each regularized value comes with its condition number x f(x) / I.
    # Where beta.ppf stops at the least normal double although I there already exceeds q,
    # the quantile lies below that double, and the row says so with a last word of 1.
    set lines [python_check {
import sys
import numpy as np
from scipy.special import betainc
from scipy.stats import beta
tiny = np.finfo(float).tiny
def condition(x, a, b, value):
    return x * beta.pdf(x, a, b) / value if value > 0 else 0.0
for shape in sys.argv[1].split():
    a, b = map(float, shape.split(","))
    for token in sys.argv[2].split():
        x = float(token)
        forms = [("scipy", betainc(a, b, x))]
        if a == 1:
            forms.append(("1-(1-x)^b", -np.expm1(b * np.log1p(-x))))
        if a == 0.5 and b == 0.5:
            forms.append(("2asin(sqrt(x))/pi", 2 * np.arcsin(np.sqrt(x)) / np.pi))
        for name, value in forms:
            print("I", shape, token, name, repr(float(value)), repr(float(condition(x, a, b, value))))
    for token in sys.argv[3].split():
        q = float(token)
        quantile = beta.ppf(q, a, b)
        below = int(quantile <= tiny and betainc(a, b, quantile) > q)
        print("ppf", shape, token, repr(float(quantile)), below)
words = sys.argv[4].split()
alpha = 1.0 - 0.95
for k, n in zip(map(int, words[0::2]), map(int, words[1::2])):
    lower = 0.0 if k == 0 else beta.ppf(alpha / 2, k, n - k + 1)
    upper = 1.0 if k == n else beta.ppf(1 - alpha / 2, k + 1, n - k)
    print("cp", k, n, repr(float(lower)), repr(float(upper)))
} $::beta_shapes $::beta_points $::beta_levels $::interval_cases]
    set ::beta_reference [dict create]
    foreach line [split $lines \n] {
        switch [lindex $line 0] {
            I {dict lappend ::beta_reference [lrange $line 0 2] [lrange $line 3 end]}
            default {dict set ::beta_reference [lrange $line 0 2] [lrange $line 3 end]}
        }
    }
    return $::beta_reference
}

puts "stats: incomplete beta"

test stats-beta-1 {beta_regularized agrees with scipy betainc and the closed forms} -body {
    # Rounding x alone moves I by its condition number times 1.1e-16,
    # so the bound is the larger of 1e-12 and 1e-15 times that number.
    # Values below 1e-290 are only required to be below 1e-290 on both sides.
    set misses {}
    set count 0
    foreach shape $::beta_shapes {
        lassign [split $shape ,] a b
        foreach x $::beta_points {
            set mine [amber::stats::beta_regularized $x $a $b]
            foreach form [dict get [beta_reference] [list I $shape $x]] {
                lassign $form name expected condition
                incr count
                if {$expected < 1e-290} {
                    set good [expr {$mine < 1e-290}]
                } else {
                    set good [near $mine $expected [expr {max(1e-12, 1e-15 * $condition)}]]
                }
                if {!$good} {
                    lappend misses [list $name $shape $x $mine $expected $condition]
                }
            }
        }
    }
    puts "  $count comparisons"
    set misses
} -result {}

test stats-beta-2 {beta_regularized at the ends and at hand values} -body {
    list [amber::stats::beta_regularized 0 3 4] [amber::stats::beta_regularized 1 3 4] \
        [near [amber::stats::beta_regularized 0.5 2 2] 0.5 1e-15] \
        [near [amber::stats::beta_regularized 0.25 1 1] 0.25 1e-15] \
        [near [amber::stats::beta_regularized 0.3 2 3] [expr {6 * 0.09 * 0.49 + 4 * 0.027 * 0.7 + 0.0081}] 1e-14]
} -result {0.0 1.0 1 1 1}

test stats-beta-3 {beta_quantile agrees with scipy beta.ppf to 1e-12} -body {
    set misses {}
    foreach shape $::beta_shapes {
        lassign [split $shape ,] a b
        foreach q $::beta_levels {
            set mine [amber::stats::beta_quantile $q $a $b]
            lassign [dict get [beta_reference] [list ppf $shape $q]] expected below
            if {$below} {
                set good [expr {$mine < $expected}]
            } else {
                set good [near $mine $expected 1e-12]
            }
            if {!$good} {
                lappend misses [list $shape $q $mine $expected]
            }
        }
    }
    puts "  [expr {[llength $::beta_shapes] * [llength $::beta_levels]}] quantiles"
    set misses
} -result {}

test stats-beta-4 {beta_quantile just inside 0 and 1 matches the closed forms} -body {
    set rows {}
    foreach {q a b} {1e-300 1 2e5 0.9999999999999999 1 2e5 1e-150 0.5 0.5 1e-12 0.5 0.5 0.9999999999999999 0.5 0.5} {
        lappend rows "$q $a $b [amber::stats::beta_quantile $q $a $b]"
    }
    report_misses [python_check {
import sys
import numpy as np
for line in sys.argv[1].splitlines():
    q, a, b, mine = map(float, line.split())
    if a == 1:
        expected = -np.expm1(np.log1p(-q) / b)
    else:
        expected = np.sin(np.pi * q / 2) ** 2
    if abs(mine - expected) > 1e-12 * expected:
        print("miss", repr(q), a, b, repr(mine), repr(expected))
    else:
        print("ok", repr(q), a, b, repr(mine))
} [join $rows \n]]
} -result {}

test stats-beta-5 {beta_quantile at q = 0 and 1 and just past them} -body {
    list [amber::stats::beta_quantile 0 2 3] [amber::stats::beta_quantile 1 2 3] \
        [failure {amber::stats::beta_quantile -5e-324 2 3}] [failure {amber::stats::beta_quantile 1.0000000000000002 2 3}]
} -result {0.0 1.0 {{AMBER STATS} {q "-5e-324" must lie from 0 to 1}} {{AMBER STATS} {q "1.0000000000000002" must lie from 0 to 1}}}

test stats-beta-6 {garbled beta arguments fail} -body {
    list [failure {amber::stats::beta_regularized abc 1 2}] [failure {amber::stats::beta_regularized 1.5 1 2}] \
        [failure {amber::stats::beta_regularized 0.5 0 2}] [failure {amber::stats::beta_regularized 0.5 1 -2}] \
        [failure {amber::stats::beta_quantile 0.5 NaN 2}]
} -result {{{AMBER STATS} {x "abc" is not a finite number}} {{AMBER STATS} {x "1.5" must lie from 0 to 1}} {{AMBER STATS} {a "0" must be positive}} {{AMBER STATS} {b "-2" must be positive}} {{AMBER STATS} {a "NaN" is not a finite number}}}

test stats-beta-7 {a tail below 1e-3 formed by subtraction fails, and one just above it passes} -body {
    set value [amber::stats::beta_regularized 0.7 1 1e-3]
    set quantile [amber::stats::beta_quantile 1.05e-3 1 8e-4]
    list [near $value [expr {-[amber::stats::expm1 [expr {1e-3 * [amber::stats::log1p -0.7]}]]}] 1e-12] \
        [near $quantile [expr {-[amber::stats::expm1 [expr {[amber::stats::log1p -1.05e-3] / 8e-4}]]}] 1e-12] \
        [failure {amber::stats::beta_regularized 0.7 1 8e-4}] [failure {amber::stats::beta_quantile 9.5e-4 1 8e-4}]
} -result {1 1 {{AMBER STATS} {beta_regularized of x "0.7", a "1", b "8e-4" would keep fewer than 12 digits, because it is below 1e-3 and formed as 1 - I_(1-x)(b, a)}} {{AMBER STATS} {beta_quantile of q "9.5e-4", a "1", b "8e-4" would keep fewer than 12 digits, because its tail there is below 1e-3 and formed by subtraction}}}

test stats-beta-8 {shapes whose ratio underflows fail} -body {
    failure {amber::stats::beta_regularized 0.5 1e-300 1e300}
} -result {{AMBER STATS} {a "1e-300" and b "1e300" lie too far apart for their ratio to be a double}}

puts "stats: Clopper-Pearson"

test stats-cp-1 {clopper_pearson agrees with scipy beta quantiles to 1e-12} -body {
    set misses {}
    foreach {k n} $::interval_cases {
        lassign [amber::stats::clopper_pearson $k $n] lower upper
        lassign [dict get [beta_reference] [list cp $k $n]] low high
        puts "  k $k n $n: $lower .. $upper"
        if {($k == 0 ? $lower != 0.0 : ![near $lower $low 1e-12]) || ($k == $n ? $upper != 1.0 : ![near $upper $high 1e-12])} {
            lappend misses [list $k $n $lower $upper $low $high]
        }
    }
    set misses
} -result {}

test stats-cp-2 {with no failure the upper bound is 1 - (0.025)^(1/n) by hand} -body {
    lassign [amber::stats::clopper_pearson 0 200] lower upper
    list $lower [near $upper [expr {1.0 - pow((1.0 - 0.95) / 2.0, 1.0 / 200)}] 1e-12]
} -result {0.0 1}

test stats-cp-3 {the default confidence is 0.95 and 0.99 widens the interval} -body {
    lassign [amber::stats::clopper_pearson 6 200 0.99] lower upper
    lassign [amber::stats::clopper_pearson 6 200] lower95 upper95
    list [expr {[amber::stats::clopper_pearson 6 200] eq [amber::stats::clopper_pearson 6 200 0.95]}] \
        [expr {$lower < $lower95 && $upper > $upper95}]
} -result {1 1}

test stats-cp-4 {k = n passes and k = n + 1 and garbled counts fail} -body {
    list [lindex [amber::stats::clopper_pearson 200 200] 1] \
        [failure {amber::stats::clopper_pearson 201 200}] [failure {amber::stats::clopper_pearson -1 200}] \
        [failure {amber::stats::clopper_pearson 1.5 200}] [failure {amber::stats::clopper_pearson 0 0}] \
        [failure {amber::stats::clopper_pearson 0 abc}]
} -result {1.0 {{AMBER STATS} {failures "201" exceed samples "200"}} {{AMBER STATS} {failures "-1" is not a whole number from 0 to 999999999999999}} {{AMBER STATS} {failures "1.5" is not a whole number from 0 to 999999999999999}} {{AMBER STATS} {samples "0" must be at least 1}} {{AMBER STATS} {samples "abc" is not a whole number from 0 to 999999999999999}}}

test stats-cp-5 {a confidence outside (0, 1) fails} -body {
    list [failure {amber::stats::clopper_pearson 1 200 0}] [failure {amber::stats::clopper_pearson 1 200 1}] \
        [failure {amber::stats::clopper_pearson 1 200 abc}]
} -result {{{AMBER STATS} {confidence "0" must lie strictly between 0 and 1}} {{AMBER STATS} {confidence "1" must lie strictly between 0 and 1}} {{AMBER STATS} {confidence "abc" is not a finite number}}}

puts "stats: binomial draws"

# Draw COUNT binomial values from a fresh stream
proc binomial_draws {seed stream count trials probability} {
    set state [amber::random::stream $seed $stream]
    set draws {}
    for {set index 0} {$index < $count} {incr index} {
        lappend draws [amber::stats::binomial state $trials $probability]
    }
    return $draws
}

# Return the rows whose histogram fails a chi-square test against scipy binom
# Each row is "trials probability draw count draw count ...".
# Tail bins are merged until each expects at least 5 draws.
# The bound is a chi-square p-value of at least 1e-4.
proc binomial_chi_square {rows} {
    report_misses [python_check {
import sys
import numpy as np
from scipy.stats import binom, chi2
for line in sys.argv[1].splitlines():
    words = line.split()
    n, p = int(words[0]), float(words[1])
    counts = {int(k): int(c) for k, c in zip(words[2::2], words[3::2])}
    total = sum(counts.values())
    low, high = int(binom.ppf(1e-9, n, p)), int(binom.isf(1e-9, n, p))
    values = np.arange(low, high + 1)
    expected = total * binom.pmf(values, n, p)
    expected[0] = total * binom.cdf(low, n, p)
    expected[-1] = total * binom.sf(high - 1, n, p)
    observed = np.array([counts.get(int(v), 0) for v in values], dtype=float)
    observed[0] = sum(c for k, c in counts.items() if k <= low)
    observed[-1] = sum(c for k, c in counts.items() if k >= high)
    bins = []
    current_e = current_o = 0.0
    for e, o in zip(expected, observed):
        current_e += e
        current_o += o
        if current_e >= 5:
            bins.append([current_e, current_o])
            current_e = current_o = 0.0
    bins[-1][0] += current_e
    bins[-1][1] += current_o
    statistic = sum((o - e) ** 2 / e for e, o in bins)
    pvalue = chi2.sf(statistic, len(bins) - 1)
    word = "ok" if pvalue >= 1e-4 else "miss"
    print(word, n, p, "chi-square %.2f on %d bins, p-value %.3g" % (statistic, len(bins), pvalue))
} [join $rows \n]]
}

test stats-binomial-1 {the mean and variance of 10000 draws lie within five standard errors} -body {
    # The standard error of the sample variance is sigma^2 sqrt((2 + kurtosis) / N),
    # with the binomial excess kurtosis (1 - 6 p q) / (n p q).
    set misses {}
    set stream 0
    foreach {trials probability} {200 0.03 100000 2.9e-7 100000 0.0062 100000 0.84 100000 0.16 1000000 0.5} {
        set draws [binomial_draws 17 [incr stream] 10000 $trials $probability]
        set count [llength $draws]
        set mean [expr {[tcl::mathop::+ {*}$draws] / double($count)}]
        set sum 0.0
        foreach draw $draws {
            set sum [expr {$sum + ($draw - $mean) ** 2}]
        }
        set variance [expr {$sum / ($count - 1)}]
        set expected_mean [expr {$trials * $probability}]
        set expected_variance [expr {$trials * $probability * (1.0 - $probability)}]
        set kurtosis [expr {(1.0 - 6.0 * $probability * (1.0 - $probability)) / $expected_variance}]
        set mean_bound [expr {5.0 * sqrt($expected_variance / $count)}]
        set variance_bound [expr {5.0 * $expected_variance * sqrt((2.0 + $kurtosis) / $count)}]
        puts [format "  n %-7s p %-7s mean %.6g (expected %.6g +- %.3g), variance %.6g (expected %.6g +- %.3g)" \
            $trials $probability $mean $expected_mean $mean_bound $variance $expected_variance $variance_bound]
        if {abs($mean - $expected_mean) > $mean_bound || abs($variance - $expected_variance) > $variance_bound} {
            lappend misses [list $trials $probability $mean $variance]
        }
    }
    set misses
} -result {}

test stats-binomial-2 {histograms pass a chi-square test against scipy binom, either side of n p = 10} -body {
    set rows {}
    set stream 10
    foreach {trials probability} {200 0.03 100000 0.0062 1000 0.0099 1000 0.0101} {
        set histogram [dict create]
        foreach draw [binomial_draws 23 [incr stream] 10000 $trials $probability] {
            dict incr histogram $draw
        }
        lappend rows "$trials $probability $histogram"
    }

    binomial_chi_square $rows
} -result {}

test stats-binomial-3 {the same stream gives the same draws twice} -body {
    set first [binomial_draws 5 9 300 100000 0.0062]
    set second [binomial_draws 5 9 300 100000 0.0062]
    list [expr {$first eq $second}] [expr {$first ne [binomial_draws 5 10 300 100000 0.0062]}]
} -result {1 1}

test stats-binomial-4 {probability 0 or 1 and no trials return without drawing} -body {
    set state [amber::random::stream 3 4]
    set before $state
    list [amber::stats::binomial state 500 0] [amber::stats::binomial state 500 1] \
        [amber::stats::binomial state 0 0.3] [expr {$state eq $before}]
} -result {0 500 0 1}

test stats-binomial-5 {garbled trials, probability and state fail, and 15 digits of trials pass} -body {
    set state [amber::random::stream 3 4]
    set short [lrange $state 0 4]
    list [string is entier [amber::stats::binomial state 999999999999999 1e-15]] \
        [failure {amber::stats::binomial state 1000000000000000 1e-15}] [failure {amber::stats::binomial state -1 0.5}] [failure {amber::stats::binomial state 2.5 0.5}] \
        [failure {amber::stats::binomial state 10 1.5}] [failure {amber::stats::binomial state 10 abc}] \
        [expr {[failure {amber::stats::binomial short 10 0.5}] eq [list {AMBER RANDOM} "a stream state must hold six words, not \"$short\""]}]
} -result {1 {{AMBER STATS} {trials "1000000000000000" is not a whole number from 0 to 999999999999999}} {{AMBER STATS} {trials "-1" is not a whole number from 0 to 999999999999999}} {{AMBER STATS} {trials "2.5" is not a whole number from 0 to 999999999999999}} {{AMBER STATS} {probability "1.5" must lie from 0 to 1}} {{AMBER STATS} {probability "abc" is not a finite number}} 1}

test stats-binomial-6 {50000 draws at each of two BTRD pairs pass a chi-square test against scipy binom} -body {
    # Take n p = 10, where BTRD takes over from inversion, and n p = 300, where candidates more than 15 from the mode go through the squeeze
    set rows {}
    set stream 20
    foreach {trials probability} {20 0.5 1000 0.3} {
        set histogram [dict create]
        foreach draw [binomial_draws 37 [incr stream] 50000 $trials $probability] {
            dict incr histogram $draw
        }
        lappend rows "$trials $probability $histogram"
    }
    binomial_chi_square $rows
} -result {}

# Return the draws that BTRD accepts at the first candidate from each pair of uniforms
# A refused candidate asks for a third uniform, which is answered with an error.
proc first_candidates {trials probability pairs} {
    rename ::amber::random::uniforms ::amber::random::SavedUniforms
    proc ::amber::random::uniforms {stateVar count} {
        if {[llength $::queued_uniforms] == 0} {
            return -code error -errorcode {TEST REFUSED} "the candidate was refused"
        }
        set ::queued_uniforms [lassign $::queued_uniforms value]
        return [list $value]
    }
    set accepted {}
    try {
        foreach pair $pairs {
            set ::queued_uniforms $pair
            try {
                lappend accepted [amber::stats::binomial state $trials $probability]
            } trap {TEST REFUSED} {} {}
        }
    } finally {
        rename ::amber::random::uniforms {}
        rename ::amber::random::SavedUniforms ::amber::random::uniforms
    }
    return $accepted
}

test stats-binomial-7 {no BTRD candidate at the top of the hat is accepted, so the hat covers the binomial mass} -body {
    # Hold the first uniform just below 1, which puts the candidate above the box, and sweep the second across the hat.
    # A candidate at height v is accepted only where the mass exceeds v times the hat. An acceptance this close to 1 means the hat dips below the mass.
    set pairs {}
    for {set index 0} {$index < 2000} {incr index} {
        lappend pairs [list 0.999999 [expr {($index + 0.5) / 2000.0}]]
    }
    set misses {}
    foreach {trials probability} {20 0.5 30 0.65 1000 0.0101 200 0.1 1000 0.3 100000 0.0062} {
        set accepted [first_candidates $trials $probability $pairs]
        puts "  n $trials p $probability: [llength $accepted] of [llength $pairs] candidates accepted"
        if {[llength $accepted] > 0} {
            lappend misses [list $trials $probability [lsort -integer -unique $accepted]]
        }
    }
    set misses
} -result {}

puts "stats: least squares"

test stats-lsq-1 {the one-path fit log p = a + b log s + c / s^2 agrees with numpy lstsq to 1e-10} -body {
    set rows {}
    set values {}
    foreach scale {2 3 4 5 6} {
        lappend rows [list 1.0 [expr {log($scale)}] [expr {1.0 / ($scale * $scale)}]]
        lappend values [expr {log([amber::stats::normal_tail [expr {5.0 / $scale}]])}]
    }
    set coefficients [amber::stats::least_squares $rows $values]
    puts "  a b c = $coefficients"
    report_misses [python_check {
import sys
import numpy as np
rows = np.array([[float(v) for v in row.split()] for row in sys.argv[1].split(";")])
values = np.array([float(v) for v in sys.argv[2].split()])
mine = [float(v) for v in sys.argv[3].split()]
expected = np.linalg.lstsq(rows, values, rcond=None)[0]
for name, m, e in zip("abc", mine, expected):
    print("ok" if abs(m - e) <= 1e-10 * abs(e) else "miss", name, repr(m), repr(float(e)))
} [join $rows {;}] $values $coefficients]
} -result {}

test stats-lsq-2 {exact and averaged fits by hand} -body {
    set line [amber::stats::least_squares {{1 0} {1 1} {1 2}} {1 3 5}]
    set mean [amber::stats::least_squares {1 1 1 1} {1 2 3 7}]
    list [near [lindex $line 0] 1.0 1e-14] [near [lindex $line 1] 2.0 1e-14] [near [lindex $mean 0] 3.25 1e-15]
} -result {1 1 1}

test stats-lsq-3 {two equal columns are rank deficient} -body {
    failure {amber::stats::least_squares {{1 2 2} {1 3 3} {1 5 5} {1 7 7}} {1 2 3 4}}
} -result {{AMBER STATS SINGULAR} {column 2 is within 1e-12 of the span of the columns before it, so the fit is rank deficient}}

test stats-lsq-4 {a column 1.1e-12 off the span of the others passes and 0.9e-12 fails} -body {
    set results {}
    foreach offset {1.1e-12 0.9e-12} {
        set rows {}
        foreach sign {1 -1 1 -1} {
            lappend rows [list 1.0 [expr {1.0 + $sign * $offset}]]
        }
        if {[catch {amber::stats::least_squares $rows {1 2 3 4}} message options]} {
            lappend results [dict get $options -errorcode]
        } else {
            lappend results fitted
        }
    }
    set results
} -result {fitted {AMBER STATS SINGULAR}}

test stats-lsq-5 {fewer rows than columns fails and as many rows passes} -body {
    list [llength [amber::stats::least_squares {{1 0 0} {0 1 0} {0 0 1}} {1 2 3}]] \
        [failure {amber::stats::least_squares {{1 0 0} {0 1 0}} {1 2}}]
} -result {3 {{AMBER STATS SINGULAR} {there are fewer rows (2) than columns (3)}}}

test stats-lsq-6 {non-finite entries, ragged rows and a short value list fail} -body {
    list [failure {amber::stats::least_squares {{1 NaN} {1 2} {1 3}} {1 2 3}}] \
        [failure {amber::stats::least_squares {{1 1} {1 2} {1 3}} {1 Inf 3}}] \
        [failure {amber::stats::least_squares {{1 1} {1 2 3} {1 3}} {1 2 3}}] \
        [failure {amber::stats::least_squares {{1 1} {1 2} {1 3}} {1 2}}]
} -result {{{AMBER STATS SINGULAR} {row 0 entry 1 "NaN" is not a finite number}} {{AMBER STATS SINGULAR} {row 1 entry 2 "Inf" is not a finite number}} {{AMBER STATS} {row 1 must hold 2 numbers, not "1 2 3"}} {{AMBER STATS} {values must hold one value for each of the 3 rows}}}

puts "stats: percentile"

test stats-percentile-1 {percentile equals numpy.percentile on an unsorted list with repeats} -body {
    set values {5 1 3 3 9 7 3 2 8 1 6 3.5 -2.25}
    set mine {}
    foreach fraction {0 0.025 0.5 0.975 1 0.3 0.75} {
        lappend mine [amber::stats::percentile $values $fraction]
    }
    set expected [python_check {
import sys
import numpy as np
values = [float(v) for v in sys.argv[1].split()]
print(" ".join(repr(float(v)) for v in np.percentile(values, [0, 2.5, 50, 97.5, 100, 30, 75])))
} $values]
    puts "  $mine"
    expr {$mine == $expected ? "equal" : "$mine != $expected"}
} -result equal

test stats-percentile-2 {two unequal values in both orders interpolate as numpy and by hand} -body {
    set mine {}
    foreach values {{1 4} {4 1}} {
        foreach fraction {0.3 0.8} {
            lappend mine [amber::stats::percentile $values $fraction]
        }
    }
    set expected [python_check {
import numpy as np
print(" ".join(repr(float(np.percentile(v, q))) for v in ([1, 4], [4, 1]) for q in (30, 80)))
}]
    list [expr {$mine == $expected}] [near [lindex $mine 0] 1.9 1e-15] [near [lindex $mine 1] 3.4 1e-15]
} -result {1 1 1}

test stats-percentile-3 {an empty list, a fraction outside 0 to 1 and a garbled value fail} -body {
    list [failure {amber::stats::percentile {} 0.5}] [failure {amber::stats::percentile {1 2} 1.0000000000000002}] \
        [failure {amber::stats::percentile {1 2} -0.1}] [failure {amber::stats::percentile {1 abc} 0.5}]
} -result {{{AMBER STATS} {values must be a non-empty list of numbers}} {{AMBER STATS} {fraction "1.0000000000000002" must lie from 0 to 1}} {{AMBER STATS} {fraction "-0.1" must lie from 0 to 1}} {{AMBER STATS} {value 1 "abc" is not a finite number}}}

cleanupTests
