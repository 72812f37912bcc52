# Seeded random streams

namespace eval amber::random {
    variable m1 4294967087
    variable m2 4294944443
    variable mask 0xFFFFFFFFFFFFFFFF
}

# Throw a random-stream error
proc amber::random::Fail {message} {
    return -code error -level 2 -errorcode {AMBER RANDOM} $message
}

# Return the state of stream STREAM of seed SEED
proc amber::random::stream {seed {stream 0}} {
    variable m1
    variable m2
    variable mask
    foreach label {seed stream} {
        set value [set $label]
        if {![regexp {^[0-9]{1,10}$} $value] || [scan $value %d] >= 2**32} {
            Fail "$label \"$value\" must be an integer from 0 to 4294967295"
        }
        set $label [scan $value %d]
    }

    # Spread seed and stream over six words with SplitMix64
    set x [expr {($seed << 32) | $stream}]
    set state {}
    for {set index 0} {$index < 6} {incr index} {
        set x [expr {($x + 0x9E3779B97F4A7C15) & $mask}]
        set z [expr {(($x ^ ($x >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
        set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
        set z [expr {$z ^ ($z >> 31)}]
        set modulus [expr {$index < 3 ? $m1 : $m2}]
        lappend state [expr {1 + $z % ($modulus - 1)}]
    }
    return $state
}

# Check a stream state held in a caller's variable
proc amber::random::Check {state} {
    variable m1
    variable m2
    if {[catch {llength $state} length] || $length != 6} {
        Fail "a stream state must hold six words, not \"$state\""
    }
    foreach word $state index {0 1 2 3 4 5} {
        set modulus [expr {$index < 3 ? $m1 : $m2}]
        if {![string is entier -strict $word] || $word < 0 || $word >= $modulus} {
            Fail "stream state word $index \"$word\" is out of range"
        }
    }
    if {[tcl::mathop::+ {*}[lrange $state 0 2]] == 0 || [tcl::mathop::+ {*}[lrange $state 3 5]] == 0} {
        Fail "a stream state may not have an all-zero half"
    }
}

# Draw COUNT uniform values in (0, 1) with MRG32k3a
proc amber::random::uniforms {stateVar count} {
    upvar 1 $stateVar state
    Check $state
    if {![string is entier -strict $count] || $count < 0} {
        Fail "count \"$count\" must be a non-negative integer"
    }
    lassign $state s10 s11 s12 s20 s21 s22
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set p1 [expr {(1403580 * $s11 - 810728 * $s10) % 4294967087}]
        set s10 $s11
        set s11 $s12
        set s12 $p1
        set p2 [expr {(527612 * $s22 - 1370589 * $s20) % 4294944443}]
        set s20 $s21
        set s21 $s22
        set s22 $p2
        if {$p1 > $p2} {
            lappend values [expr {($p1 - $p2) * 2.328306549295727688e-10}]
        } else {
            lappend values [expr {($p1 - $p2 + 4294967087) * 2.328306549295727688e-10}]
        }
    }
    set state [list $s10 $s11 $s12 $s20 $s21 $s22]
    return $values
}

# Draw COUNT standard normal values by Box-Muller pairs
proc amber::random::normals {stateVar count} {
    upvar 1 $stateVar state
    if {![string is entier -strict $count] || $count < 0} {
        Fail "count \"$count\" must be a non-negative integer"
    }

    # Draw whole pairs, so an odd count drops the last sine value
    set pairs [expr {($count + 1) / 2}]
    set values {}
    foreach {first second} [uniforms state [expr {2 * $pairs}]] {
        set radius [expr {sqrt(-2.0 * log($first))}]
        set angle [expr {6.283185307179586 * $second}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    if {[llength $values] > $count} {
        set values [lrange $values 0 end-1]
    }
    return $values
}
