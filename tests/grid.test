# Table grid tests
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

# Return the next double above or below a positive value
proc next_double {value step} {
    binary scan [binary format d $value] w bits
    binary scan [binary format w [expr {$bits + $step}]] d next
    return $next
}

# Build a miss as misses returns it
proc miss {x y xi yi error bound} {
    return [dict create x $x y $y xi $xi yi $yi direct 0 interpolated $error error $error bound $bound]
}

# Return the split intervals of a refinement as axis, interval and value
proc splits {result} {
    set rows {}
    foreach entry [dict get $result split] {
        lappend rows [list [dict get $entry axis] [dict get $entry interval] [dict get $entry value]]
    }
    return $rows
}

set hand_xs {1e-11 3e-11 7e-11}
set hand_ys {0 2e-15 6e-15}
set hand_table {{10e-12 14e-12 23e-12} {15e-12 21e-12 33e-12} {26e-12 35e-12 52e-12}}

puts "grid: bilinear interpolation"

test grid-bilinear-1 {bilinear matches a hand calculation off and on the grid lines of a 3 by 3 table} -body {
    # Fractions t along x and u along y, corners in ps
    # (1.5e-11, 1e-15)  t 0.25 u 0.5   0.375*10 + 0.125*15 + 0.375*14 + 0.125*21 = 13.5
    # (6e-11, 3e-15)    t 0.75 u 0.25  0.1875*21 + 0.5625*35 + 0.0625*33 + 0.1875*52 = 35.4375
    # (3e-11, 1.5e-15)  x line, u 0.75  0.25*15 + 0.75*21 = 19.5
    # (4e-11, 2e-15)    y line, t 0.25  0.75*21 + 0.25*35 = 24.5
    # (7e-11, 6e-15)    last corner = 52
    set results {}
    foreach {x y expected} {1.5e-11 1e-15 13.5e-12 6e-11 3e-15 35.4375e-12 3e-11 1.5e-15 19.5e-12
            4e-11 2e-15 24.5e-12 7e-11 6e-15 52e-12} {
        set value [amber::grid::bilinear $::hand_xs $::hand_ys $::hand_table $x $y]
        puts "  ($x, $y): $value, by hand $expected"
        lappend results [near $value $expected 1e-12]
    }
    set results
} -result {1 1 1 1 1}

test grid-bilinear-2 {bilinear agrees with scipy RegularGridInterpolator at 20 points of a 7 by 7 table} -body {
    set xs [amber::grid::geometric 1e-11 1.5e-9 7]
    set ys {0 5e-16 1.2e-15 3e-15 7e-15 1.8e-14 4.5e-14}
    set state [amber::random::stream 7 0]
    set table {}
    foreach x $xs {
        set row {}
        foreach draw [amber::random::uniforms state 7] {
            lappend row [expr {(5 + 40 * $draw) * 1e-12}]
        }
        lappend table $row
    }
    set rows {}
    foreach {a b c d} [amber::random::uniforms state 80] {
        set i [expr {int(6 * $a)}]
        set j [expr {int(6 * $c)}]
        set x [expr {[lindex $xs $i] + $b * ([lindex $xs $i+1] - [lindex $xs $i])}]
        set y [expr {[lindex $ys $j] + $d * ([lindex $ys $j+1] - [lindex $ys $j])}]
        lappend rows "$x $y [amber::grid::bilinear $xs $ys $table $x $y]"
    }
    set distinct [llength [lsort -unique -real [concat {*}$table]]]
    puts "  $distinct distinct values in the table"
    set report [python_check {
import sys
import numpy as np
from scipy.interpolate import RegularGridInterpolator
xs = np.array([float(v) for v in sys.argv[1].split()])
ys = np.array([float(v) for v in sys.argv[2].split()])
table = np.array([float(v) for v in sys.argv[3].split()]).reshape(len(xs), len(ys))
interpolate = RegularGridInterpolator((xs, ys), table, method="linear")
worst = 0.0
for line in sys.argv[4].splitlines():
    x, y, mine = map(float, line.split())
    expected = float(interpolate([[x, y]])[0])
    worst = max(worst, abs(mine - expected) / abs(expected))
    if abs(mine - expected) > 1e-12 * abs(expected):
        print("miss", repr(x), repr(y), repr(mine), repr(expected))
print("note", len(sys.argv[4].splitlines()), "points, worst relative difference", "%.2g" % worst)
} $xs $ys [concat {*}$table] [join $rows \n]]
    set misses {}
    foreach line [split $report \n] {
        puts "  $line"
        if {[lindex $line 0] ne "note"} {
            lappend misses $line
        }
    }
    list $distinct [llength $rows] $misses
} -result {49 20 {}}

test grid-bilinear-3 {a point one double outside the index or not a number fails} -body {
    set above [next_double 7e-11 1]
    set below [next_double 1e-11 -1]
    set high [next_double 6e-15 1]
    puts "  x $above and $below, y $high"
    list [failure {amber::grid::bilinear $::hand_xs $::hand_ys $::hand_table $above 1e-15}] \
        [failure {amber::grid::bilinear $::hand_xs $::hand_ys $::hand_table $below 1e-15}] \
        [failure {amber::grid::bilinear $::hand_xs $::hand_ys $::hand_table 2e-11 $high}] \
        [failure {amber::grid::bilinear $::hand_xs $::hand_ys $::hand_table 2e-11 -1e-30}] \
        [failure {amber::grid::bilinear $::hand_xs $::hand_ys $::hand_table abc 1e-15}]
} -result {{{AMBER GRID} {input transition 7.000000000000002e-11 lies outside the index, which runs from 1e-11 to 7e-11}} {{AMBER GRID} {input transition 9.999999999999998e-12 lies outside the index, which runs from 1e-11 to 7e-11}} {{AMBER GRID} {load 6.0000000000000005e-15 lies outside the index, which runs from 0 to 6e-15}} {{AMBER GRID} {load -1e-30 lies outside the index, which runs from 0 to 6e-15}} {{AMBER GRID} {input transition "abc" is not a finite number}}}

test grid-lookup-1 {lookup reads a table as bilinear inside and along its end intervals past both ends of both indexes, by hand} -body {
    # Fractions t along x and u along y from the nearest end interval, corners in ps
    # (6e-11, 3e-15)   inside the last intervals                                         35.4375
    # (9e-11, 8e-15)   t 1.5 u 1.5 on {15 21 / 26 35}, columns 1 and 2: -0.5*39 + 1.5*60.5 = 71.25
    # (5e-12, -1e-15)  t -0.25 u -0.5 on {10 14 / 15 21}: 1.25*8 - 0.25*12           = 7
    # (9e-11, 1e-15)   t 1.5 u 0.5 on {15 21 / 26 35}: -0.5*18 + 1.5*30.5               = 36.75
    # (2e-11, 7e-15)   t 0.5 u 1.25 on {14 23 / 21 33}: 0.5*25.25 + 0.5*36               = 30.625
    set results {}
    foreach {x y expected} {6e-11 3e-15 35.4375e-12 9e-11 8e-15 71.25e-12 5e-12 -1e-15 7e-12
            9e-11 1e-15 36.75e-12 2e-11 7e-15 30.625e-12} {
        set value [amber::grid::lookup $::hand_xs $::hand_ys $::hand_table $x $y]
        puts "  ($x, $y): $value, by hand $expected"
        lappend results [near $value $expected 1e-12]
    }
    set results
} -result {1 1 1 1 1}

test grid-lookup-2 {linear reads a one-axis table inside, in its last interval and past both ends, by hand, and refuses a garbled one} -body {
    set values {10e-12 14e-12 23e-12}
    list [lmap x {2e-11 5e-11 9e-11 0.0} expected {12e-12 18.5e-12 27.5e-12 8e-12} {
            near [amber::grid::linear $::hand_xs $values $x] $expected 1e-12
        }] \
        [lindex [failure {amber::grid::linear $::hand_xs {10e-12 14e-12} 2e-11}] 1] \
        [lindex [failure {amber::grid::linear $::hand_xs {10e-12 14e-12 NaN} 2e-11}] 1] \
        [lindex [failure {amber::grid::linear $::hand_xs $values abc}] 1] \
        [lindex [failure {amber::grid::lookup $::hand_xs $::hand_ys $::hand_table 2e-11 Inf}] 1]
} -result {{1 1 1 1} {2 values for an index of 3} {table entry is not a finite number: NaN} {index "abc" is not a finite number} {load "Inf" is not a finite number}}

test grid-bilinear-4 {a table one row short, a row one entry short or a non-finite entry fails} -body {
    set short [lrange $::hand_table 0 1]
    set narrow [lreplace $::hand_table 1 1 {15e-12 21e-12}]
    set infinite [lreplace $::hand_table 2 2 {Inf 35e-12 52e-12}]
    set garbled [lreplace $::hand_table 0 0 {10e-12 14ps 23e-12}]
    set unlisted {"10e-12 14e-12}
    list [failure {amber::grid::bilinear $::hand_xs $::hand_ys $short 2e-11 1e-15}] \
        [failure {amber::grid::bilinear $::hand_xs $::hand_ys $narrow 2e-11 1e-15}] \
        [failure {amber::grid::bilinear $::hand_xs $::hand_ys $infinite 2e-11 1e-15}] \
        [failure {amber::grid::bilinear $::hand_xs $::hand_ys $garbled 2e-11 1e-15}] \
        [failure {amber::grid::bilinear $::hand_xs $::hand_ys $unlisted 2e-11 1e-15}]
} -result {{{AMBER GRID} {table has 2 rows, the input transition index has 3 values}} {{AMBER GRID} {table row 2 has 2 entries, the load index has 3 values}} {{AMBER GRID} {table entry at row 3, column 1 is not a finite number: Inf}} {{AMBER GRID} {table entry at row 1, column 2 is not a finite number: 14ps}} {{AMBER GRID} {table is not a list: "10e-12 14e-12}}}

puts "grid: indexes"

test grid-axis-1 {a load index may start at 0 and a transition index just above it} -body {
    list [amber::grid::check_axis load {0 1e-15} load] [amber::grid::check_axis "input transition" {5e-324 1e-15} transition]
} -result {{} {}}

test grid-axis-2 {equal values, a negative load, a transition of 0, one value and a garbled value fail} -body {
    list [failure {amber::grid::check_axis "input transition" {1e-11 5e-11 5e-11} transition}] \
        [failure {amber::grid::check_axis load {-1e-15 0 1e-15} load}] \
        [failure {amber::grid::check_axis "input transition" {0 1e-11} transition}] \
        [failure {amber::grid::check_axis load {1e-15} load}] \
        [failure {amber::grid::check_axis load {0 NaN} load}] \
        [failure {amber::grid::check_axis load {0 1e-15} slew}]
} -result {{{AMBER GRID} {input transition index is not increasing at position 3: 5e-11 after 5e-11}} {{AMBER GRID} {load index holds a negative value at position 1: -1e-15}} {{AMBER GRID} {input transition index holds a value that is not positive at position 1: 0}} {{AMBER GRID} {load index needs at least 2 values, not "1e-15"}} {{AMBER GRID} {load index holds a value that is not a finite number at position 2: NaN}} {{AMBER GRID} {axis kind "slew" must be transition or load}}}

test grid-geometric-1 {0.01 ns to 1.5 ns in 7 values keeps the ends and a ratio of 150^(1/6) to 6 digits} -body {
    set first [amber::units::parse 0.01ns time]
    set last [amber::units::parse 1.5ns time]
    set values [amber::grid::geometric $first $last 7]
    puts "  $values"

    # 150^(1/6) = 2.30506 to 6 digits, so the second value is 2.30506e-11
    set ratio [expr {exp(log(150.0) / 6)}]
    set steady {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend steady [expr {abs($high / $low / $ratio - 1) < 1e-5}]
    }
    list [lindex $values 0] [lindex $values end] [llength $values] [lindex $values 1] [format %.6g $ratio] $steady
} -result {1e-11 1.5e-9 7 2.30506e-11 2.30506 {1 1 1 1 1 1}}

test grid-geometric-2 {count 1, a zero or infinite end, equal ends and a rounding onto an end fail} -body {
    list [failure {amber::grid::geometric 1e-11 1.5e-9 1}] [failure {amber::grid::geometric 1e-11 1.5e-9 2.5}] \
        [failure {amber::grid::geometric 0 1.5e-9 7}] [failure {amber::grid::geometric 1e-11 Inf 7}] \
        [failure {amber::grid::geometric 1e-11 1e-11 7}] [failure {amber::grid::geometric 1 1.00001 3}] \
        [amber::grid::geometric 1e-11 1.5e-9 2]
} -result {{{AMBER GRID} {count "1" must be a whole number of at least 2}} {{AMBER GRID} {count "2.5" must be a whole number of at least 2}} {{AMBER GRID} {first value "0" must be a positive finite number}} {{AMBER GRID} {last value "Inf" must be a positive finite number}} {{AMBER GRID} {last value 1e-11 must be above the first value 1e-11}} {{AMBER GRID} {3 values from 1 to 1.00001 do not increase at 6 digits (1 then 1)}} {1e-11 1.5e-9}}

puts "grid: refinement points and misses"

test grid-midpoints-1 {midpoints gives the rounded interval midpoints on every grid line and the cell centres} -body {
    set points [amber::grid::midpoints {1e-11 2.30506e-11 5.31329e-11} {0 1e-15}]
    puts "  [llength $points] points"
    set points
} -result {{x 1.65253e-11 y 0 xi 0 yi {}} {x 1.65253e-11 y 1e-15 xi 0 yi {}} {x 3.80918e-11 y 0 xi 1 yi {}} {x 3.80918e-11 y 1e-15 xi 1 yi {}} {x 1e-11 y 5e-16 xi {} yi 0} {x 2.30506e-11 y 5e-16 xi {} yi 0} {x 5.31329e-11 y 5e-16 xi {} yi 0} {x 1.65253e-11 y 5e-16 xi 0 yi 0} {x 3.80918e-11 y 5e-16 xi 1 yi 0}}

test grid-midpoints-2 {a midpoint that rounds onto an end and a garbled index fail} -body {
    list [failure {amber::grid::midpoints {1 1.000001} {0 1e-15}}] [failure {amber::grid::midpoints {1e-11 3e-11} {0 0}}]
} -result {{{AMBER GRID} {the midpoint of the input transition interval from 1 to 1.000001 rounds onto one of its ends at 6 digits}} {{AMBER GRID} {load index is not increasing at position 2: 0 after 0}}}

# A cell whose delay crosses zero along x at the first load and reaches 150 ps at the centre of the second load
set cross_xs {5e-10 1.5e-9}
set cross_ys {5e-16 2e-15}
set cross_table {{4.8e-12 120e-12} {-4e-12 180e-12}}

test grid-misses-1 {near zero the 1 ps floor settles a miss that 2% alone would flag} -body {
    # Bilinear at (1e-9, 5e-16) = (4.8 - 4) / 2 = 0.4 ps
    set point [dict create x 1e-9 y 5e-16 xi 0 yi {}]
    set floor [amber::grid::misses $::cross_xs $::cross_ys $::cross_table [list $point $point] {-0.3e-12 -0.7e-12}]
    set relative [amber::grid::misses $::cross_xs $::cross_ys $::cross_table [list $point] {-0.3e-12} -absolute 1e-18]
    puts "  direct -0.3 ps and -0.7 ps against 0.4 ps: [llength $floor] flagged with the floor, [llength $relative] without it for -0.3 ps"
    set flagged [lindex $floor 0]
    list [llength $floor] [dict get $flagged direct] [near [dict get $flagged error] 1.1e-12 1e-12] [dict get $flagged bound] \
        [llength $relative] [near [dict get [lindex $relative 0] bound] 0.006e-12 1e-12]
} -result {1 -0.7e-12 1 1e-12 1 1}

test grid-misses-2 {a 150 ps delay off by 2.1% is flagged and by 1.9% is not, in both directions} -body {
    # Bilinear at (1e-9, 2e-15) = (120 + 180) / 2 = 150 ps
    set point [dict create x 1e-9 y 2e-15 xi 0 yi {}]
    set direct {}
    foreach share {0.021 0.019 -0.021 -0.019} {
        lappend direct [expr {150e-12 / (1 + $share)}]
    }
    set found [amber::grid::misses $::cross_xs $::cross_ys $::cross_table [lrepeat 4 $point] $direct]
    set rows {}
    foreach miss $found {
        set direct [dict get $miss direct]
        set share [expr {[dict get $miss error] / $direct}]
        puts [format "  direct %.4f ps, error %+.4f ps, bound %.4f ps" [expr {$direct * 1e12}] \
            [expr {[dict get $miss error] * 1e12}] [expr {[dict get $miss bound] * 1e12}]]
        lappend rows [format %.4f $share] [near [dict get $miss bound] [expr {0.02 * $direct}] 1e-12] \
            [near [dict get $miss interpolated] 150e-12 1e-12]
    }
    set rows
} -result {0.0210 1 1 -0.0210 1 1}

test grid-misses-3 {unequal lists, a non-finite direct value, a garbled point and a bad option fail} -body {
    set point [dict create x 1e-9 y 2e-15 xi 0 yi {}]
    list [failure {amber::grid::misses $::cross_xs $::cross_ys $::cross_table [list $point $point] {150e-12}}] \
        [failure {amber::grid::misses $::cross_xs $::cross_ys $::cross_table [list $point] {NaN}}] \
        [failure {amber::grid::misses $::cross_xs $::cross_ys $::cross_table {{x 1e-9}} {150e-12}}] \
        [failure {amber::grid::misses $::cross_xs $::cross_ys $::cross_table [list $point] {150e-12} -absolute 0}] \
        [failure {amber::grid::misses $::cross_xs $::cross_ys $::cross_table [list $point] {150e-12} -relative}] \
        [failure {amber::grid::misses $::cross_xs $::cross_ys $::cross_table [list $point] {150e-12} -ratio 0.02}]
} -result {{{AMBER GRID} {2 points but 1 direct values}} {{AMBER GRID} {direct value 1 is not a finite number: NaN}} {{AMBER GRID} {point 1 is not a dict with x and y: x 1e-9}} {{AMBER GRID} {-absolute "0" must be a finite number above 0}} {{AMBER GRID} {option -relative needs a value}} {{AMBER GRID} {unknown option "-ratio", expected -relative or -absolute}}}

puts "grid: refinement"

set refine_xs {1e-11 3e-11 7e-11 1.5e-10}
set refine_ys {0 2e-15 6e-15}

test grid-refine-1 {the interval with the larger error over bound is split first, in both orders} -body {
    # Ratio 3 at interval 0 against ratio 2 at interval 2, then the sizes swapped
    set results {}
    foreach {first second} {3e-12 -2e-12 2e-12 -3e-12} {
        set low [miss 2e-11 0 0 {} $first 1e-12]
        set high [miss 1.1e-10 2e-15 2 {} $second 1e-12]
        foreach misses [list [list $low $high] [list $high $low]] {
            set result [amber::grid::refine $::refine_xs $::refine_ys $misses {x 0 y 0} 1]
            puts "  ratios [expr {abs($first) / 1e-12}] and [expr {abs($second) / 1e-12}]: split [splits $result]"
            lappend results [splits $result] [expr {[dict get [lindex [dict get $result left] 0] error] == ($first > abs($second) ? $second : $first)}]
        }
    }

    # Error over bound decides, not the error alone
    set larger [miss 2e-11 0 0 {} 3e-12 2e-12]
    set smaller [miss 1.1e-10 2e-15 2 {} 2e-12 1e-12]
    lappend results [splits [amber::grid::refine $::refine_xs $::refine_ys [list $larger $smaller] {x 0 y 0} 1]]
} -result {{{x 0 2e-11}} 1 {{x 0 2e-11}} 1 {{x 2 1.1e-10}} 1 {{x 2 1.1e-10}} 1 {{x 2 1.1e-10}}}

test grid-refine-2 {reaching the limit on one axis stops its splits and returns the misses left} -body {
    set misses [list [miss 2e-11 0 0 {} 2e-12 1e-12] [miss 5e-11 0 1 {} 3e-12 1e-12] \
        [miss 1.1e-10 0 2 {} 4e-12 1e-12] [miss 1e-11 1e-15 {} 0 2e-12 1e-12]]
    set partly [amber::grid::refine $::refine_xs $::refine_ys $misses {x 1 y 0} 2]
    set full [amber::grid::refine $::refine_xs $::refine_ys $misses {x 2 y 0} 2]
    set none [amber::grid::refine $::refine_xs $::refine_ys $misses {x 0 y 0} 0]
    foreach label {partly full none} {
        set result [set $label]
        puts "  $label: added [dict get $result added], split [splits $result], [llength [dict get $result left]] left"
    }
    list [dict get $partly xs] [dict get $partly ys] [dict get $partly added] [splits $partly] \
        [lmap miss [dict get $partly left] {dict get $miss xi}] \
        [dict get $full xs] [dict get $full added] [splits $full] [llength [dict get $full left]] \
        [dict get $none xs] [dict get $none ys] [llength [dict get $none left]]
} -result {{1e-11 3e-11 7e-11 1.1e-10 1.5e-10} {0 1e-15 2e-15 6e-15} {x 2 y 1} {{x 2 1.1e-10} {y 0 1e-15}} {0 1} {1e-11 3e-11 7e-11 1.5e-10} {x 2 y 1} {{y 0 1e-15}} 3 {1e-11 3e-11 7e-11 1.5e-10} {0 2e-15 6e-15} 4}

test grid-refine-3 {a cell centre splits the axis whose edge midpoints missed worse, or both} -body {
    # Cell (1, 0) has x edges at loads 0 and 2e-15 and y edges at transitions 3e-11 and 7e-11
    set centre [miss 5e-11 1e-15 1 0 5e-12 1e-12]
    set along [miss 5e-11 2e-15 1 {} 2e-12 1e-12]
    set across [miss 3e-11 1e-15 {} 0 1.5e-12 1e-12]
    set strong [miss 7e-11 1e-15 {} 0 3e-12 1e-12]
    set elsewhere [miss 5e-11 6e-15 1 {} 4e-12 1e-12]
    set results {}
    foreach {label misses} [list alone [list $centre] "x edge" [list $centre $along] "y edge" [list $across $centre] \
            "both, x worse" [list $centre $along $across] "both, y worse" [list $strong $along $centre] \
            "tie" [list $centre $along [miss 3e-11 1e-15 {} 0 2e-12 1e-12]] "other cell" [list $elsewhere $centre]] {
        set result [amber::grid::refine $::refine_xs $::refine_ys $misses {x 0 y 0} 4]
        set worst {}
        foreach entry [dict get $result split] {
            lappend worst [dict get $entry axis][dict get $entry interval]=[dict get $entry worst]
        }
        puts "  $label: $worst"
        lappend results $worst
    }
    set results
} -result {{x1=5.0 y0=5.0} x1=5.0 y0=5.0 {x1=5.0 y0=1.5} {x1=2.0 y0=5.0} {x1=5.0 y0=5.0} {x1=5.0 y0=5.0}}

test grid-refine-4 {a negative limit, garbled counts and garbled misses fail} -body {
    set good [miss 2e-11 0 0 {} 2e-12 1e-12]
    list [failure {amber::grid::refine $::refine_xs $::refine_ys [list $good] {x 0 y 0} -1}] \
        [failure {amber::grid::refine $::refine_xs $::refine_ys [list $good] {x 0} 2}] \
        [failure {amber::grid::refine $::refine_xs $::refine_ys [list $good] {x 3 y 0} 2}] \
        [failure {amber::grid::refine $::refine_xs $::refine_ys [list [dict remove $good bound]] {x 0 y 0} 2}] \
        [failure {amber::grid::refine $::refine_xs $::refine_ys [list [dict replace $good error Inf]] {x 0 y 0} 2}] \
        [failure {amber::grid::refine $::refine_xs $::refine_ys [list [dict replace $good bound 0]] {x 0 y 0} 2}] \
        [failure {amber::grid::refine $::refine_xs $::refine_ys [list [dict replace $good xi 3]] {x 0 y 0} 2}] \
        [failure {amber::grid::refine $::refine_xs $::refine_ys [list [dict replace $good y 1e-15]] {x 0 y 0} 2}] \
        [failure {amber::grid::refine $::refine_xs $::refine_ys [list [dict replace $good xi {}]] {x 0 y 0} 2}]
} -result {{{AMBER GRID} {limit "-1" must be a whole number of at least 0}} {{AMBER GRID} {added counts must be a dict with x and y, not "x 0"}} {{AMBER GRID} {added count on x is 3, above the limit 2}} {{AMBER GRID} {miss 1 lacks bound or is not a dict: x 2e-11 y 0 xi 0 yi {} direct 0 interpolated 2e-12 error 2e-12}} {{AMBER GRID} {miss 1 has an error that is not a finite number: Inf}} {{AMBER GRID} {miss 1 has a bound that is not a finite number above 0: 0}} {{AMBER GRID} {miss 1 names input transition interval "3", which does not lie between two index values}} {{AMBER GRID} {miss 1 has load 1e-15, which is not a load index value}} {{AMBER GRID} {miss 1 lies on both indexes, not between index values}}}

test grid-refine-5 {one round from midpoints through misses to refine on a curved table} -body {
    # Delay 1e-12 + x^2 / 2e-10 + 2000 y, so only the input transition intervals miss
    set table {}
    foreach x $::refine_xs {
        set row {}
        foreach y $::refine_ys {
            lappend row [expr {1e-12 + $x * $x / 2e-10 + 2000 * $y}]
        }
        lappend table $row
    }
    set points [amber::grid::midpoints $::refine_xs $::refine_ys]
    set direct [lmap point $points {expr {1e-12 + [dict get $point x] ** 2 / 2e-10 + 2000 * [dict get $point y]}}]
    set found [amber::grid::misses $::refine_xs $::refine_ys $table $points $direct]
    set result [amber::grid::refine $::refine_xs $::refine_ys $found {x 0 y 0} 1]
    puts "  [llength $points] points, [llength $found] misses, split [splits $result], [llength [dict get $result left]] left"
    list [llength $points] [lsort -unique [lmap miss $found {dict get $miss xi}]] [splits $result] [dict get $result added]
} -result {23 {1 2} {{x 2 1.1e-10}} {x 1 y 0}}

cleanupTests
