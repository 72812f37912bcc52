# Numerical functions

namespace eval amber::stats {}

# Throw a stats error
proc amber::stats::Fail {message {kind {}}} {
    return -code error -level 2 -errorcode [list AMBER STATS {*}$kind] $message
}

# Check that an argument is a finite number
proc amber::stats::Number {label value} {
    if {![amber::units::finite $value]} {
        Fail "$label \"$value\" is not a finite number"
    }
}

# Check that an argument is a probability strictly between 0 and 1
proc amber::stats::Open {label value} {
    Number $label $value
    if {$value <= 0 || $value >= 1} {
        Fail "$label \"$value\" must lie strictly between 0 and 1"
    }
}

# Check that an argument is a positive number
proc amber::stats::Positive {label value} {
    Number $label $value
    if {$value <= 0} {
        Fail "$label \"$value\" must be positive"
    }
}

# Parse a plain non-negative integer
proc amber::stats::Count {label value} {
    if {![regexp {^[0-9]{1,15}$} $value]} {
        Fail "$label \"$value\" is not a whole number from 0 to 999999999999999"
    }
    scan $value %lld count
    return $count
}

# Return log(1 + x)
proc amber::stats::log1p {x} {
    Number x $x
    if {$x < -1} {
        Fail "log1p of x \"$x\" is undefined below -1"
    }
    if {$x == -1} {
        return -Inf
    }
    return [Log1p $x]
}

# Correct the rounding of 1 + x by the ratio x / (u - 1)
proc amber::stats::Log1p {x} {
    set u [expr {1.0 + $x}]
    if {$u == 1.0} {
        return [expr {double($x)}]
    }
    return [expr {log($u) * ($x / ($u - 1.0))}]
}

# Return exp(x) - 1
proc amber::stats::expm1 {x} {
    if {[string is double -strict $x] && [string match -nocase -inf* $x]} {
        return -1.0
    }
    Number x $x
    set u [expr {exp($x)}]
    if {![amber::units::finite $u]} {
        Fail "expm1 of x \"$x\" overflows"
    }
    if {$u == 1.0} {
        return [expr {double($x)}]
    }

    # Correct the rounding of exp(x) by the ratio x / log(u)
    set less [expr {$u - 1.0}]
    if {$less == -1.0} {
        return -1.0
    }
    return [expr {$less * ($x / log($u))}]
}

# Return exp(-y * y / 2) * factor for y >= 0
proc amber::stats::Gauss {y {factor 1.0}} {
    # Split y * y into an exact square and a small rest to keep its digits
    set head [expr {floor($y * 16.0) / 16.0}]
    set rest [expr {($y - $head) * ($y + $head)}]
    return [expr {exp(-0.5 * $head * $head) * (exp(-0.5 * $rest) * $factor)}]
}

# Return Phi(x) - 1/2 for |x| up to 0.67448975 (Cody, Rational Chebyshev approximations for the error function)
proc amber::stats::Half {x} {
    set square [expr {$x * $x}]
    set top [expr {0.065682337918207449113 * $square}]
    set bottom $square
    foreach a {2.2352520354606839287 161.02823106855587881 1067.6894854603709582} \
            b {47.20258190468824187 976.09855173777669322 10260.932208618978205} {
        set top [expr {($top + $a) * $square}]
        set bottom [expr {($bottom + $b) * $square}]
    }
    return [expr {$x * ($top + 18154.981253343561249) / ($bottom + 45507.789335026729956)}]
}

# Return Q(y) / exp(-y * y / 2) for y above 0.67448975 (same source)
proc amber::stats::Ratio {y} {
    if {$y <= 5.656854249492380195} {
        set top [expr {1.0765576773720192317e-8 * $y}]
        set bottom $y
        foreach c {0.39894151208813466764 8.8831497943883759412 93.506656132177855979
                597.27027639480026226 2494.5375852903726711 6848.1904505362823326
                11602.651437647350124} \
                d {22.266688044328115691 235.38790178262499861 1519.377599407554805
                6485.558298266760755 18615.571640885098091 34900.952721145977266
                38912.003286093271411} {
            set top [expr {($top + $c) * $y}]
            set bottom [expr {($bottom + $d) * $y}]
        }
        return [expr {($top + 9842.7148383839780218) / ($bottom + 19685.429676859990727)}]
    }
    set inverse [expr {1.0 / ($y * $y)}]
    set top [expr {0.02307344176494017303 * $inverse}]
    set bottom $inverse
    foreach p {0.21589853405795699 0.1274011611602473639 0.022235277870649807 0.001421619193227893466} \
            q {1.28426009614491121 0.468238212480865118 0.0659881378689285515 0.00378239633202758244} {
        set top [expr {($top + $p) * $inverse}]
        set bottom [expr {($bottom + $q) * $inverse}]
    }
    set term [expr {$inverse * ($top + 2.9112874951168792e-5) / ($bottom + 7.29751555083966205e-5)}]
    return [expr {(0.39894228040143267794 - $term) / $y}]
}

# Return {Phi(x) Q(x)}, each to full relative accuracy
proc amber::stats::Both {x} {
    set y [expr {abs($x)}]
    if {$y <= 0.67448975} {
        set half [Half $x]
        return [list [expr {0.5 + $half}] [expr {0.5 - $half}]]
    }

    # Return 0.0 past 40 sigma, where the tail is far below the least double
    set small 0.0
    if {$y <= 40.0} {
        set small [Gauss $y [Ratio $y]]
    }
    if {$x > 0} {
        return [list [expr {1.0 - $small}] $small]
    }
    return [list $small [expr {1.0 - $small}]]
}

# Return the standard normal density
proc amber::stats::normal_pdf {x} {
    Number x $x
    set y [expr {abs($x)}]
    if {$y > 40.0} {
        return 0.0
    }
    return [Gauss $y 0.39894228040143267794]
}

# Return Phi(x)
proc amber::stats::normal_cdf {x} {
    Number x $x
    return [lindex [Both $x] 0]
}

# Return Q(x) = 1 - Phi(x)
proc amber::stats::normal_tail {x} {
    Number x $x
    return [lindex [Both $x] 1]
}

# Return x with Q(x) = p
proc amber::stats::tail_sigma {p} {
    Open p $p
    return [Sigma $p]
}

# Return x with Phi(x) = p
proc amber::stats::normal_quantile {p} {
    Open p $p
    return [expr {0.0 - [Sigma $p]}]
}

# Solve Q(x) = tail by Newton steps from a rough start
proc amber::stats::Sigma {tail} {
    # Solve the upper half through 1 - tail, which is exact there
    if {$tail > 0.75} {
        return [expr {0.0 - [Sigma [expr {1.0 - $tail}]]}]
    }

    # Step on Phi(x) - 1/2 near the middle, where it keeps its digits
    if {$tail >= 0.25} {
        set target [expr {0.5 - $tail}]
        set x [expr {$target * 2.5066282746310002}]
        for {set step 0} {$step < 50} {incr step} {
            set change [expr {([Half $x] - $target) / [Gauss [expr {abs($x)}] 0.39894228040143267794]}]
            set x [expr {$x - $change}]
            if {abs($change) <= 1e-14 * abs($x)} {
                return $x
            }
        }
        Fail "tail_sigma of p \"$tail\" did not converge in 50 Newton steps"
    }

    # Step on log Q(x) in the tail, whose concavity keeps every step after the first above the root
    set target [expr {log($tail)}]
    set x [expr {sqrt(-2.0 * $target)}]
    for {set step 0} {$step < 50} {incr step} {
        set ratio [Ratio $x]
        set head [expr {floor($x * 16.0) / 16.0}]
        set logq [expr {-0.5 * $head * $head - 0.5 * ($x - $head) * ($x + $head) + log($ratio)}]
        set change [expr {($logq - $target) * $ratio * 2.5066282746310002}]
        set x [expr {$x + $change}]
        if {abs($change) <= 1e-14 * $x} {
            return $x
        }
    }
    Fail "tail_sigma of p \"$tail\" did not converge in 50 Newton steps"
}

# Return the Stirling series remainder of log Gamma(z)
proc amber::stats::Correction {z} {
    # Step small arguments up by the exact difference (w + 1/2) log(1 + 1/w) - 1 of each step
    set sum 0.0
    while {$z < 10.0} {
        if {$z < 1.0} {
            set sum [expr {$sum + ($z + 0.5) * ([Log1p $z] - log($z)) - 1.0}]
        } else {
            # Sum the difference as a series in u = 1 / (2 w + 1), which has no cancellation
            set square [expr {1.0 / (2.0 * $z + 1.0) ** 2}]
            set series 0.0
            for {set k 18} {$k >= 1} {incr k -1} {
                set series [expr {($series + 1.0 / (2 * $k + 1)) * $square}]
            }
            set sum [expr {$sum + $series}]
        }
        set z [expr {$z + 1.0}]
    }

    # Add the Stirling series, whose first omitted term is below 2e-18 from z = 10
    set w [expr {1.0 / ($z * $z)}]
    set series -0.029550653594771242
    foreach coefficient {0.0064102564102564103 -0.0019175269175269175 0.00084175084175084175
            -0.00059523809523809524 0.00079365079365079365 -0.0027777777777777778 0.083333333333333333} {
        set series [expr {$series * $w + $coefficient}]
    }
    return [expr {$sum + $series / $z}]
}

# Return log Gamma(x) for x > 0 without checks
proc amber::stats::LnGamma {x} {
    return [expr {($x - 0.5) * log($x) - $x + 0.91893853320467274178 + [Correction $x]}]
}

# Return log Gamma(x)
proc amber::stats::ln_gamma {x} {
    Positive x $x
    set value [LnGamma $x]
    if {![amber::units::finite $value]} {
        Fail "ln_gamma of x \"$x\" overflows"
    }
    return $value
}

# Return log(1 + e) - e for |e| up to 0.6 by the series in e / (2 + e)
proc amber::stats::Log1pmx {e} {
    set t [expr {$e / (2.0 + $e)}]
    set square [expr {$t * $t}]
    set sum 0.0
    for {set k 61} {$k >= 3} {incr k -2} {
        set sum [expr {($sum + 1.0 / $k) * $square}]
    }
    return [expr {2.0 * $t * $sum - $e * $e / (2.0 + $e)}]
}

# Return log of x^a (1-x)^b / B(a, b) (DiDonato and Morris, Algorithm 708, BRCOMP)
proc amber::stats::LogFront {x a b lambda corrections} {
    set x0 [expr {$a / ($a + $b)}]
    set y0 [expr {$b / ($a + $b)}]

    # Measure both factors against their values at the mean, where their logs nearly cancel
    set e [expr {-$lambda / $a}]
    if {abs($e) > 0.6} {
        set u [expr {$e - log($x) + log($x0)}]
    } else {
        set u [expr {-[Log1pmx $e]}]
    }
    set e [expr {$lambda / $b}]
    if {abs($e) > 0.6} {
        set v [expr {$e - [Log1p [expr {-$x}]] + log($y0)}]
    } else {
        set v [expr {-[Log1pmx $e]}]
    }
    return [expr {-($a * $u + $b * $v) + 0.5 * log($b * $x0) - 0.91893853320467274178 - $corrections}]
}

# Return I_x(a, b) over the front factor by continued fraction (same source, BFRAC)
proc amber::stats::Fraction {a b x y lambda} {
    set limit [expr {200 + int(20.0 * sqrt(max($a, $b)))}]
    set c [expr {1.0 + $lambda}]
    set c0 [expr {$b / $a}]
    set c1 [expr {1.0 + 1.0 / $a}]
    set p 1.0
    set s [expr {$a + 1.0}]
    set an 0.0
    set bn 1.0
    set anp1 1.0
    set bnp1 [expr {$c / $c1}]
    set r [expr {$c1 / $c}]
    for {set n 1} {$n <= $limit} {incr n} {
        set t [expr {$n / $a}]
        set w [expr {$n * ($b - $n) * $x}]
        set e [expr {$a / $s}]
        set alpha [expr {$p * ($p + $c0) * $e * $e * ($w * $x)}]
        set e [expr {(1.0 + $t) / ($c1 + 2.0 * $t)}]
        set beta [expr {$n + $w / $s + $e * ($c + $n * ($y + 1.0))}]
        set p [expr {1.0 + $t}]
        set s [expr {$s + 2.0}]
        set next [expr {$alpha * $an + $beta * $anp1}]
        set an $anp1
        set anp1 $next
        set next [expr {$alpha * $bn + $beta * $bnp1}]
        set bn $bnp1
        set bnp1 $next
        set previous $r
        set r [expr {$anp1 / $bnp1}]
        if {abs($r - $previous) <= 1e-15 * $r} {
            return $r
        }

        # Rescale so the convergents stay in range
        set an [expr {$an / $bnp1}]
        set bn [expr {$bn / $bnp1}]
        set anp1 $r
        set bnp1 1.0
    }
    Fail "the incomplete beta fraction at x $x, a $a, b $b did not converge in $limit terms"
}

# Return the Stirling remainders of log B(a, b)
proc amber::stats::Corrections {a b} {
    return [expr {[Correction $a] + [Correction $b] - [Correction [expr {$a + $b}]]}]
}

# Return {I_x(a, b) 1-I_x(a, b) index}, where index names the one formed by subtraction
proc amber::stats::Pair {x a b corrections} {
    if {$x <= 0} {
        return {0.0 1.0 -1}
    }
    if {$x >= 1} {
        return {1.0 0.0 -1}
    }
    set a [expr {double($a)}]
    set b [expr {double($b)}]

    # Form lambda = a - (a + b) x from whichever of x and 1 - x is exact
    set y [expr {1.0 - $x}]
    if {$x <= 0.5} {
        set lambda [expr {$a - ($a + $b) * $x}]
    } else {
        set lambda [expr {($a + $b) * $y - $b}]
    }

    # Expand the side where the fraction converges fast, and clip rounding past 1
    set front [LogFront $x $a $b $lambda $corrections]
    if {$x < ($a + 1.0) / ($a + $b + 2.0)} {
        set value [expr {min(1.0, exp($front + log([Fraction $a $b $x $y $lambda])))}]
        return [list $value [expr {1.0 - $value}] 1]
    }
    set value [expr {min(1.0, exp($front + log([Fraction $b $a $y $x [expr {-$lambda}]])))}]
    return [list [expr {1.0 - $value}] $value 0]
}

# Check the arguments of the beta functions
proc amber::stats::Shape {label value a b} {
    Number $label $value
    if {$value < 0 || $value > 1} {
        Fail "$label \"$value\" must lie from 0 to 1"
    }
    Positive a $a
    Positive b $b
    if {min($a, $b) / (double($a) + $b) == 0} {
        Fail "a \"$a\" and b \"$b\" lie too far apart for their ratio to be a double"
    }
}

# Return the regularized incomplete beta function I_x(a, b)
proc amber::stats::beta_regularized {x a b} {
    Shape x $x $a $b
    lassign [Pair $x $a $b [Corrections $a $b]] lower upper subtracted

    # Refuse a small value formed as 1 minus the other side, which happens for a shape far below 1
    if {$subtracted == 0 && $lower < 1e-3} {
        Fail "beta_regularized of x \"$x\", a \"$a\", b \"$b\" would keep fewer than 12 digits, because it is below 1e-3 and formed as 1 - I_(1-x)(b, a)"
    }
    return $lower
}

# Return the 64-bit pattern of a double
proc amber::stats::Bits {x} {
    binary scan [binary format q $x] w bits
    return $bits
}

# Return the double of a 64-bit pattern
proc amber::stats::Real {bits} {
    binary scan [binary format w $bits] q x
    return $x
}

# Return x with I_x(a, b) = q
proc amber::stats::beta_quantile {q a b} {
    Shape q $q $a $b
    if {$q == 0} {
        return 0.0
    }
    if {$q == 1} {
        return 1.0
    }

    # Bisect the bit patterns of the doubles in [0, 1] down to two neighbours
    # The bracket spans fewer than 2^62 patterns, so at most 62 halvings close it.
    set side [expr {$q > 0.5 ? 1 : 0}]
    set target [expr {$side ? 1.0 - $q : double($q)}]
    set low 0
    set high [Bits 1.0]
    set ends [list [list [expr {-$target}] 0] [list [expr {1.0 - $target}] 0]]
    set corrections [Corrections $a $b]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set pair [Pair [Real $middle] $a $b $corrections]

        # Compare the smaller tail, so neither side loses digits
        lassign $pair lower upper subtracted
        if {$side} {
            set miss [expr {$target - $upper}]
        } else {
            set miss [expr {$lower - $target}]
        }
        set end [list $miss [expr {$subtracted == $side}]]
        if {$miss < 0} {
            set low $middle
            lset ends 0 $end
        } else {
            set high $middle
            lset ends 1 $end
        }
    }

    # Take the nearer neighbour, unless its tail came from a subtraction that left too few digits
    lassign $ends below above
    set chosen [expr {abs([lindex $below 0]) < abs([lindex $above 0]) ? $low : $high}]
    set end [expr {$chosen == $low ? $below : $above}]
    if {[lindex $end 1] && $target < 1e-3} {
        Fail "beta_quantile of q \"$q\", a \"$a\", b \"$b\" would keep fewer than 12 digits, because its tail there is below 1e-3 and formed by subtraction"
    }
    return [Real $chosen]
}

# Return the two-sided Clopper-Pearson interval {lower upper}
proc amber::stats::clopper_pearson {failures samples {confidence 0.95}} {
    set k [Count failures $failures]
    set n [Count samples $samples]
    if {$n < 1} {
        Fail "samples \"$samples\" must be at least 1"
    }
    if {$k > $n} {
        Fail "failures \"$failures\" exceed samples \"$samples\""
    }
    Open confidence $confidence
    set lower 0.0
    if {$k > 0} {
        set lower [beta_quantile [expr {(1.0 - $confidence) / 2.0}] $k [expr {$n - $k + 1}]]
    }
    set upper 1.0
    if {$k < $n} {
        set upper [beta_quantile [expr {(1.0 + $confidence) / 2.0}] [expr {$k + 1}] [expr {$n - $k}]]
    }
    return [list $lower $upper]
}

# Return the Stirling remainder of log k! as BTRD uses it
proc amber::stats::Factorial {k} {
    return [Correction [expr {$k + 1.0}]]
}

# Draw one Binomial(trials, probability) value
proc amber::stats::binomial {stateVar trials probability} {
    upvar 1 $stateVar state
    set n [Count trials $trials]
    Number probability $probability
    if {$probability < 0 || $probability > 1} {
        Fail "probability \"$probability\" must lie from 0 to 1"
    }
    if {$probability == 0 || $n == 0} {
        return 0
    }
    if {$probability == 1} {
        return $n
    }

    # Draw the count of the rarer outcome and mirror it back
    set p [expr {min(double($probability), 1.0 - $probability)}]
    if {$n * $p < 10.0} {
        set count [Inversion state $n $p]
    } else {
        set count [Btrd state $n $p]
    }
    if {$p < $probability} {
        return [expr {$n - $count}]
    }
    return $count
}

# Draw by inversion from zero, for a mean below 10
proc amber::stats::Inversion {stateVar n p} {
    upvar 1 $stateVar state
    set ratio [expr {$p / (1.0 - $p)}]
    set start [expr {exp($n * [Log1p [expr {-$p}]])}]

    # Redraw when rounding leaves the uniform above the summed masses
    for {set attempt 0} {$attempt < 1000} {incr attempt} {
        set u [lindex [amber::random::uniforms state 1] 0]
        set mass $start
        for {set k 0} {$k <= $n && $mass > 0} {incr k} {
            if {$u <= $mass} {
                return $k
            }
            set u [expr {$u - $mass}]
            set mass [expr {$mass * (($n - $k) * $ratio / ($k + 1))}]
        }
    }
    Fail "binomial inversion at n $n, p $p left the uniform above the summed masses 1000 times"
}

# Draw by transformed rejection with decomposition (Hormann, The generation of binomial random variates, BTRD)
proc amber::stats::Btrd {stateVar n p} {
    upvar 1 $stateVar state

    # Set up the hat
    set mode [expr {int(floor(($n + 1) * $p))}]
    set ratio [expr {$p / (1.0 - $p)}]
    set scaled [expr {($n + 1) * $ratio}]
    set variance [expr {$n * $p * (1.0 - $p)}]
    set spread [expr {sqrt($variance)}]
    set b [expr {1.15 + 2.53 * $spread}]
    set a [expr {-0.0873 + 0.0248 * $b + 0.01 * $p}]
    set c [expr {$n * $p + 0.5}]
    set alpha [expr {(2.83 + 5.1 / $b) * $spread}]
    set vr [expr {0.92 - 4.2 / $b}]
    set urvr [expr {0.86 * $vr}]

    for {set attempt 0} {$attempt < 1000} {incr attempt} {
        # Accept inside the box at once
        set v [lindex [amber::random::uniforms state 1] 0]
        if {$v <= $urvr} {
            set u [expr {$v / $vr - 0.43}]
            return [expr {int(floor((2.0 * $a / (0.5 - abs($u)) + $b) * $u + $c))}]
        }

        # Draw a point under the hat outside the box
        if {$v >= $vr} {
            set u [expr {[lindex [amber::random::uniforms state 1] 0] - 0.5}]
        } else {
            set u [expr {$v / $vr - 0.93}]
            set u [expr {($u < 0 ? -0.5 : 0.5) - $u}]
            set v [expr {[lindex [amber::random::uniforms state 1] 0] * $vr}]
        }
        set us [expr {0.5 - abs($u)}]
        set k [expr {int(floor((2.0 * $a / $us + $b) * $u + $c))}]
        if {$k < 0 || $k > $n} {
            continue
        }
        set v [expr {$v * $alpha / ($a / ($us * $us) + $b)}]
        set distance [expr {abs($k - $mode)}]

        # Compare with the mass ratio f(k) / f(mode) by recursion near the mode
        if {$distance <= 15} {
            set f 1.0
            for {set i [expr {$mode + 1}]} {$i <= $k} {incr i} {
                set f [expr {$f * ($scaled / $i - $ratio)}]
            }
            for {set i [expr {$k + 1}]} {$i <= $mode} {incr i} {
                set v [expr {$v * ($scaled / $i - $ratio)}]
            }
            if {$v <= $f} {
                return $k
            }
            continue
        }

        # Squeeze with bounds on the log ratio, then compare exactly
        set v [expr {log($v)}]
        set rho [expr {($distance / $variance) * ((($distance / 3.0 + 0.625) * $distance + 1.0 / 6.0) / $variance + 0.5)}]
        set t [expr {-$distance * double($distance) / (2.0 * $variance)}]
        if {$v < $t - $rho} {
            return $k
        }
        if {$v > $t + $rho} {
            continue
        }
        set nm [expr {$n - $mode + 1}]
        set h [expr {($mode + 0.5) * log(($mode + 1) / ($ratio * $nm)) + [Factorial $mode] + [Factorial [expr {$n - $mode}]]}]
        set nk [expr {$n - $k + 1}]
        if {$v <= $h + ($n + 1) * log(double($nm) / $nk) + ($k + 0.5) * log($nk * $ratio / ($k + 1)) - [Factorial $k] - [Factorial [expr {$n - $k}]]} {
            return $k
        }
    }
    Fail "binomial rejection at n $n, p $p refused 1000 candidates in a row"
}

# Return least-squares coefficients of rows against values by Householder QR
proc amber::stats::least_squares {rows values} {
    if {[catch {llength $rows} count] || $count == 0} {
        Fail "rows must be a non-empty list of rows"
    }
    if {[catch {llength $values} length] || $length != $count} {
        Fail "values must hold one value for each of the $count rows"
    }
    if {[catch {llength [lindex $rows 0]} width] || $width == 0} {
        Fail "row 0 must be a non-empty list of numbers"
    }
    if {$count < $width} {
        Fail "there are fewer rows ($count) than columns ($width)" SINGULAR
    }

    # Gather the columns with the values as the last one
    set columns [lrepeat [expr {$width + 1}] {}]
    foreach row $rows value $values index [Indices $count] {
        if {[catch {llength $row} size] || $size != $width} {
            Fail "row $index must hold $width numbers, not \"$row\""
        }
        foreach entry [concat $row [list $value]] column [Indices [expr {$width + 1}]] {
            if {![amber::units::finite $entry]} {
                Fail "row $index entry $column \"$entry\" is not a finite number" SINGULAR
            }
            lset columns $column end+1 [expr {double($entry)}]
        }
    }

    # Reflect each column onto the diagonal
    for {set j 0} {$j < $width} {incr j} {
        set vector [lrange [lindex $columns $j] $j end]
        set norm [Norm $vector]
        if {$norm <= 1e-12 * [Norm [lindex $columns $j]]} {
            Fail "column $j is within 1e-12 of the span of the columns before it, so the fit is rank deficient" SINGULAR
        }
        set alpha [expr {[lindex $vector 0] > 0 ? -$norm : $norm}]
        lset vector 0 [expr {[lindex $vector 0] - $alpha}]
        set scale 0.0
        foreach entry $vector {
            set scale [expr {$scale + $entry * $entry}]
        }
        for {set k $j} {$k <= $width} {incr k} {
            set column [lindex $columns $k]
            set dot 0.0
            foreach entry $vector value [lrange $column $j end] {
                set dot [expr {$dot + $entry * $value}]
            }
            set factor [expr {2.0 * $dot / $scale}]
            set i $j
            foreach entry $vector {
                lset column $i [expr {[lindex $column $i] - $factor * $entry}]
                incr i
            }
            lset columns $k $column
        }
    }

    # Solve the triangle from the bottom up
    set coefficients [lrepeat $width 0.0]
    for {set j [expr {$width - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $columns $width $j]
        for {set k [expr {$j + 1}]} {$k < $width} {incr k} {
            set sum [expr {$sum - [lindex $columns $k $j] * [lindex $coefficients $k]}]
        }
        lset coefficients $j [expr {$sum / [lindex $columns $j $j]}]
    }
    return $coefficients
}

# Return the integers from 0 below a count
proc amber::stats::Indices {count} {
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    return $indices
}

# Return the Euclidean norm of a list, scaled against overflow
proc amber::stats::Norm {vector} {
    set largest 0.0
    foreach entry $vector {
        set largest [expr {max($largest, abs($entry))}]
    }
    if {$largest == 0} {
        return 0.0
    }
    set sum 0.0
    foreach entry $vector {
        set sum [expr {$sum + ($entry / $largest) ** 2}]
    }
    return [expr {$largest * sqrt($sum)}]
}

# Return a quantile of a list as numpy.percentile does by default
proc amber::stats::percentile {values fraction} {
    Number fraction $fraction
    if {$fraction < 0 || $fraction > 1} {
        Fail "fraction \"$fraction\" must lie from 0 to 1"
    }
    if {[catch {llength $values} count] || $count == 0} {
        Fail "values must be a non-empty list of numbers"
    }
    set index 0
    foreach value $values {
        Number "value $index" $value
        incr index
    }

    # Interpolate between neighbours from the nearer one, as numpy does
    set sorted [lsort -real $values]
    set position [expr {($count - 1) * double($fraction)}]
    set below [expr {int(floor($position))}]
    set above [expr {min($below + 1, $count - 1)}]
    set weight [expr {$position - $below}]
    set first [expr {double([lindex $sorted $below])}]
    set last [expr {double([lindex $sorted $above])}]
    set difference [expr {$last - $first}]
    if {$weight >= 0.5} {
        return [expr {$last - $difference * (1.0 - $weight)}]
    }
    return [expr {$first + $difference * $weight}]
}

# Return the mean and the sample standard deviation of a list, in two passes
proc amber::stats::moments {values} {
    set count [llength $values]
    if {$count < 2} {
        Fail "the moments need at least two values, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}
