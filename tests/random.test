# Random stream tests
source [file join [file dirname [info script]] common.tcl]

# Keep numpy on one core
foreach name {OMP_NUM_THREADS OPENBLAS_NUM_THREADS MKL_NUM_THREADS} {
    set ::env($name) 1
}

# Run a script that must fail and return its error code and message
proc failure {script} {
    if {[catch {uplevel 1 $script} message options] != 1} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Format numbers to 15 decimals
proc fixed {values} {
    set formatted {}
    foreach value $values {
        lappend formatted [format %.15f $value]
    }
    return $formatted
}

# Seed SplitMix64 and run MRG32k3a as published, independently of src/base/random.tcl
set python_streams {
import sys
M1, M2 = 4294967087, 4294944443
NORM = 2.328306549295727688e-10
MASK = (1 << 64) - 1

def splitmix64(x):
    x = (x + 0x9E3779B97F4A7C15) & MASK
    z = x
    z = ((z ^ (z >> 30)) * 0xBF58476D1CE4E5B9) & MASK
    z = ((z ^ (z >> 27)) * 0x94D049BB133111EB) & MASK
    return x, z ^ (z >> 31)

def seed_state(seed, stream):
    x = (seed << 32) | stream
    words = []
    for index in range(6):
        x, z = splitmix64(x)
        modulus = M1 if index < 3 else M2
        words.append(1 + z % (modulus - 1))
    return words

def mrg32k3a(state, count):
    s10, s11, s12, s20, s21, s22 = state
    values = []
    for _ in range(count):
        p1 = (1403580 * s11 - 810728 * s10) % M1
        s10, s11, s12 = s11, s12, p1
        p2 = (527612 * s22 - 1370589 * s20) % M2
        s20, s21, s22 = s21, s22, p2
        values.append((p1 - p2) * NORM if p1 > p2 else (p1 - p2 + M1) * NORM)
    return values

print("splitmix64", splitmix64(0)[1])
print("published", repr(mrg32k3a([12345] * 6, 1)[0]))
words = sys.argv[1:]
for seed, stream in zip(words[0::2], words[1::2]):
    print("stream", seed, stream, " ".join(repr(v) for v in mrg32k3a(seed_state(int(seed), int(stream)), 1000)))
}

puts "random: published values"

test random-1 {the all-12345 state gives the published first MRG32k3a output} -body {
    set state {12345 12345 12345 12345 12345 12345}
    format %.16f [amber::random::uniforms state 1]
} -result 0.1270111220465771

test random-2 {the first three uniforms of stream 1 0 are pinned to 15 digits} -body {
    set state [amber::random::stream 1 0]
    fixed [amber::random::uniforms state 3]
} -result {0.553445127819801 0.286666903092227 0.068870668375189}

test random-3 {an independent Python SplitMix64 and MRG32k3a give the same first 1000 uniforms of two streams} -body {
    set lines [split [python_check $::python_streams 1 0 4294967295 123456789] \n]
    set results {}
    foreach line $lines {
        switch [lindex $line 0] {
            splitmix64 {
                # SplitMix64 from state 0 gives 0xE220A8397B1DCDAF first
                lappend results [expr {[lindex $line 1] == 0xE220A8397B1DCDAF}]
            }
            published {
                lappend results [expr {[format %.15f [lindex $line 1]] eq "0.127011122046577"}]
            }
            stream {
                lassign $line - seed stream
                set state [amber::random::stream $seed $stream]
                set mine [amber::random::uniforms state 1000]
                set same 0
                foreach value $mine expected [lrange $line 3 end] {
                    incr same [expr {$value == $expected}]
                }
                puts "  stream $seed $stream: $same of 1000 uniforms equal"
                lappend results $same
            }
        }
    }
    set results
} -result {1 1 1000 1000}

puts "random: normals"

test random-4 {20000 normals of one stream pass scipy kstest and have the right mean and variance} -body {
    set state [amber::random::stream 42 7]
    set values [amber::random::normals state 20000]
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set variance [expr {$sum / ($count - 1)}]

    # The bounds are five standard errors, 1 / sqrt(N) for the mean and sqrt(2 / N) for the variance,
    # and a Kolmogorov-Smirnov p-value of at least 1e-4
    set file [file join [scratch random-normals] values.txt]
    set channel [open $file w]
    puts $channel [join $values \n]
    close $channel
    set pvalue [python_check {
import sys
import numpy as np
from scipy.stats import kstest
print(repr(float(kstest(np.loadtxt(sys.argv[1]), "norm").pvalue)))
} $file]
    puts [format "  mean %.4g, variance %.4g, Kolmogorov-Smirnov p-value %.3g" $mean $variance $pvalue]
    list [expr {abs($mean) <= 5.0 / sqrt($count)}] [expr {abs($variance - 1.0) <= 5.0 * sqrt(2.0 / $count)}] \
        [expr {$pvalue >= 1e-4}]
} -result {1 1 1}

test random-5 {the first pair of normals matches Box-Muller on the first two uniforms by hand} -body {
    set state [amber::random::stream 9 9]
    lassign [amber::random::uniforms state 2] first second
    set state [amber::random::stream 9 9]
    lassign [amber::random::normals state 2] cosine sine
    set radius [expr {sqrt(-2.0 * log($first))}]
    set angle [expr {8.0 * atan(1.0) * $second}]
    list [expr {abs($cosine - $radius * cos($angle)) <= 1e-15 * $radius}] \
        [expr {abs($sine - $radius * sin($angle)) <= 1e-15 * $radius}]
} -result {1 1}

test random-6 {an odd count of normals drops the last sine value} -body {
    set state [amber::random::stream 9 9]
    set three [amber::random::normals state 3]
    set state [amber::random::stream 9 9]
    set four [amber::random::normals state 4]
    list [llength $three] [expr {$three eq [lrange $four 0 2]}]
} -result {3 1}

puts "random: streams"

test random-7 {the same seed and stream give the same values, and streams and seeds differ} -body {
    set first [amber::random::stream 5 1]
    set second [amber::random::stream 5 1]
    set a [amber::random::uniforms first 50]
    set b [amber::random::uniforms second 50]
    set other [amber::random::stream 5 2]
    set seed [amber::random::stream 6 1]
    list [expr {$a eq $b}] [expr {$first eq $second}] \
        [expr {[amber::random::uniforms other 50] ne $a}] [expr {[amber::random::uniforms seed 50] ne $a}]
} -result {1 1 1 1}

test random-8 {drawing in two calls continues the stream of one call} -body {
    set state [amber::random::stream 8 8]
    set whole [amber::random::uniforms state 10]
    set state [amber::random::stream 8 8]
    set parts [concat [amber::random::uniforms state 4] [amber::random::uniforms state 6]]
    expr {$whole eq $parts}
} -result 1

test random-9 {every uniform lies strictly between 0 and 1} -body {
    set state [amber::random::stream 2 3]
    set outside 0
    foreach value [amber::random::uniforms state 5000] {
        if {$value <= 0 || $value >= 1} {
            incr outside
        }
    }
    set outside
} -result 0

puts "random: garbled input"

test random-10 {seeds and streams outside 0 to 2^32 - 1 or not integers fail, and the top value passes} -body {
    list [llength [amber::random::stream 4294967295 4294967295]] \
        [failure {amber::random::stream -1}] [failure {amber::random::stream 4294967296}] \
        [failure {amber::random::stream abc}] [failure {amber::random::stream {}}] \
        [failure {amber::random::stream 1 4294967296}] [failure {amber::random::stream 1 2.5}]
} -result {6 {{AMBER RANDOM} {seed "-1" must be an integer from 0 to 4294967295}} {{AMBER RANDOM} {seed "4294967296" must be an integer from 0 to 4294967295}} {{AMBER RANDOM} {seed "abc" must be an integer from 0 to 4294967295}} {{AMBER RANDOM} {seed "" must be an integer from 0 to 4294967295}} {{AMBER RANDOM} {stream "4294967296" must be an integer from 0 to 4294967295}} {{AMBER RANDOM} {stream "2.5" must be an integer from 0 to 4294967295}}}

test random-11 {garbled states fail} -body {
    set five {1 2 3 4 5}
    set seven {1 2 3 4 5 6 7}
    set zero_first {0 0 0 1 2 3}
    set zero_second {1 2 3 0 0 0}
    set zero_padded {00 0 0 1 2 3}
    set text {1 2 abc 4 5 6}
    set unquoted {1 2 "3 4 5 6}
    set results {}
    foreach name {five seven zero_first zero_second zero_padded text} {
        lappend results [failure [list amber::random::uniforms $name 1]]
    }
    lappend results [expr {[failure {amber::random::uniforms unquoted 1}] eq \
        [list {AMBER RANDOM} "a stream state must hold six words, not \"$unquoted\""]}]
} -result {{{AMBER RANDOM} {a stream state must hold six words, not "1 2 3 4 5"}} {{AMBER RANDOM} {a stream state must hold six words, not "1 2 3 4 5 6 7"}} {{AMBER RANDOM} {a stream state may not have an all-zero half}} {{AMBER RANDOM} {a stream state may not have an all-zero half}} {{AMBER RANDOM} {a stream state may not have an all-zero half}} {{AMBER RANDOM} {stream state word 2 "abc" is out of range}} 1}

test random-12 {state words just past each modulus fail and the largest words pass} -body {
    set largest {4294967086 1 1 4294944442 1 1}
    set first_past {4294967087 1 1 1 1 1}
    set second_past {1 1 1 4294944443 1 1}
    list [llength [amber::random::uniforms largest 1]] \
        [failure {amber::random::uniforms first_past 1}] [failure {amber::random::uniforms second_past 1}]
} -result {1 {{AMBER RANDOM} {stream state word 0 "4294967087" is out of range}} {{AMBER RANDOM} {stream state word 3 "4294944443" is out of range}}}

test random-13 {a negative or garbled count fails} -body {
    set state [amber::random::stream 1 1]
    list [llength [amber::random::uniforms state 0]] [failure {amber::random::uniforms state -1}] \
        [failure {amber::random::normals state abc}]
} -result {0 {{AMBER RANDOM} {count "-1" must be a non-negative integer}} {{AMBER RANDOM} {count "abc" must be a non-negative integer}}}

cleanupTests
