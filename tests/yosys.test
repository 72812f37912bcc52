# Yosys mapping tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [file join $::amber_test_root tests cases yosys small.v]
set hand [file join $::amber_test_root tests cases timing hand_tt_025C_1v80.lib]
set library [file join $::amber_test_root build liberty amber_tt_025C_1v80.lib]
set allowed {amber_inv_1 amber_inv_4 amber_nand2_1 amber_nor2_1 amber_buf_1 amber_dlatch_1 amber_dfrtp_1 amber_dice_1}

# Run a script that must fail and return its error code and message
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Check the stat -json text of a mapped design and return its cell counts by type
proc mapped_cells {text} {
    if {![regexp {"design":\s*\{[^{}]*"num_cells":\s*(\S+?),[^{}]*"num_cells_by_type":\s*\{([^{}]*)\}} $text -> cells types]} {
        error "the Yosys statistics have no design cell counts"
    }
    set counts {}
    set total 0
    foreach item [split $types ,] {
        if {[string trim $item] eq ""} {
            continue
        }
        if {![regexp {^\s*"([^"]+)":\s*(\S+)\s*$} $item -> type count]} {
            error "the Yosys statistics list '[string trim $item]' as a cell count"
        }
        if {$type ni $::allowed} {
            error "the design is mapped to $count of $type, which is none of [join $::allowed {, }]"
        }
        if {![string is entier -strict $count] || $count < 1} {
            error "the design is mapped to '$count' of $type"
        }
        dict set counts $type $count
        incr total $count
    }
    if {![string is entier -strict $cells] || $total != $cells} {
        error "the Yosys statistics count $cells cells but list $total by type"
    }
    if {$total == 0} {
        error "the design is mapped to no cell"
    }
    return $counts
}

# Map the small design onto a library with Yosys and ABC and return its cell counts by type
proc map_small {name library} {
    return [map_design $name $::small amber_small $library 0]
}

# Map a design onto a library, its registers first with dfflibmap, and return its cell counts by type
# A cell named in excluded is kept from dfflibmap with -dont_use.
# Yosys runs with TERM=xterm and TMPDIR=/tmp because its ABC hangs under a dumb terminal or a long TMPDIR.
proc map_design {name verilog top library registers {excluded {}}} {
    if {![file isfile $library]} {
        error "Liberty file $library does not exist"
    }
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    set dir [scratch yosys-$name]
    set stat [file join $dir stat.json]
    set steps [list "read_verilog $verilog" "synth -top $top"]
    if {$registers} {
        lappend steps "dfflibmap[join [lmap cell $excluded {format " -dont_use %s" $cell}] {}] -liberty $library"
    }
    lappend steps "abc -liberty $library" "tee -q -o $stat stat -json -liberty $library"
    if {[catch {exec env TERM=xterm TMPDIR=/tmp yosys -q -l [file join $dir yosys.log] -p [join $steps "; "] 2>@1} output]} {
        error "yosys could not map [file tail $verilog] onto $library:\n[regsub {\nchild process exited abnormally$} $output {}]"
    }
    if {![file isfile $stat]} {
        error "yosys wrote no statistics to $stat"
    }
    return [mapped_cells [slurp $stat]]
}

# Write a hand-made library with one text replaced and insist that it was there
proc hand_variant {name from to} {
    set text [slurp $::hand]
    set at [string first $from $text]
    if {$at < 0} {
        error "hand_variant: '$from' is not in the hand-made library"
    }
    set path [file join [scratch yosys-lib-$name] $name.lib]
    spill $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    return $path
}

# Return stat -json text with the given cells by type
proc stat_text {total counts} {
    set types {}
    dict for {type count} $counts {
        lappend types "\"$type\": $count"
    }
    return "{\"design\": {\"num_cells\": $total, \"num_cells_by_type\": {[join $types {, }]}}}"
}

puts "yosys.test: statistics"

test yosys-stat-1 {amber cells are counted by type} -body {
    mapped_cells [stat_text 8 {amber_inv_1 4 amber_nand2_1 4}]
} -result {amber_inv_1 4 amber_nand2_1 4}

test yosys-stat-2 {a cell of another type fails, whether listed first or last} -body {
    list [failure {mapped_cells [stat_text 3 {amber_inv_1 2 {$_NOT_} 1}]}] \
        [failure {mapped_cells [stat_text 3 {pad_buf 1 amber_nand2_1 2}]}]
} -result {{NONE {the design is mapped to 1 of $_NOT_, which is none of amber_inv_1, amber_inv_4, amber_nand2_1, amber_nor2_1, amber_buf_1, amber_dlatch_1, amber_dfrtp_1, amber_dice_1}} {NONE {the design is mapped to 1 of pad_buf, which is none of amber_inv_1, amber_inv_4, amber_nand2_1, amber_nor2_1, amber_buf_1, amber_dlatch_1, amber_dfrtp_1, amber_dice_1}}}

test yosys-stat-3 {no cell at all fails} -body {
    failure {mapped_cells [stat_text 0 {}]}
} -result {NONE {the design is mapped to no cell}}

test yosys-stat-4 {a total that disagrees with the counts by type fails} -body {
    failure {mapped_cells [stat_text 9 {amber_inv_1 4 amber_nand2_1 4}]}
} -result {NONE {the Yosys statistics count 9 cells but list 8 by type}}

test yosys-stat-5 {garbled or incomplete statistics fail} -body {
    list [failure {mapped_cells {{"design": {"num_cells": 2}}}}] \
        [failure {mapped_cells [stat_text 2 {amber_inv_1 two}]}] \
        [failure {mapped_cells {{"design": {"num_cells": 2, "num_cells_by_type": {amber_inv_1: 2}}}}}]
} -result {{NONE {the Yosys statistics have no design cell counts}} {NONE {the design is mapped to 'two' of amber_inv_1}} {NONE {the Yosys statistics list 'amber_inv_1: 2' as a cell count}}}

puts "yosys.test: mapping onto the hand-made library"

# The hand-made library holds two function classes, and ABC's read_lib takes no fewer than three
test yosys-hand-1 {ABC's refusal of the two-class hand-made library is reported with its reason} -body {
    failure {map_small hand $hand}
} -match glob -result "NONE {yosys could not map small.v onto *hand_tt_025C_1v80.lib:\n*Library with only 2 cell classes cannot be used.*}"

# Add a buffer that is too large to be picked, because ABC refuses a library of fewer than three function classes
set buffer_cell {
    cell ("pad_buf") {
        area : 100000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
        }
    }
}

test yosys-hand-2 {with a third function class the small design maps onto the amber cells only} -body {
    set padded [hand_variant padded "\n\}" "\n$buffer_cell\}"]
    set counts [map_small padded $padded]
    puts "  hand-made library with a buffer: $counts"
    expr {[llength $counts] > 0}
} -result 1

test yosys-hand-3 {a library without the NAND function fails clearly} -body {
    set inverters [hand_variant inverters {function : "(!A) | (!B)";} {}]
    failure {map_small inverters $inverters}
} -match glob -result "NONE {yosys could not map small.v onto *inverters.lib:\n*Library with only 1 cell classes cannot be used.*}"

test yosys-hand-4 {a missing library fails} -body {
    set missing [file join [scratch yosys-missing] absent.lib]
    failure {map_small missing $missing}
} -result [list NONE "Liberty file [file join $::amber_test_root build test yosys-missing absent.lib] does not exist"]

puts "yosys.test: mapping onto the characterised library"

test yosys-map-1 {the small design maps onto the characterised amber cells only} -body {
    set counts [map_small amber $library]
    puts "  [file tail $library]: $counts"
    expr {[llength $counts] > 0}
} -result 1

test yosys-map-2 {a flip-flop with asynchronous reset maps through dfflibmap onto amber_dfrtp_1, and its logic onto amber cells} -body {
    set counts [map_design registered [file join $::amber_test_root tests cases yosys registered.v] amber_registered $library 1]
    puts "  registered.v: $counts"
    list [dict get $counts amber_dfrtp_1] [expr {[dict size $counts] > 1}]
} -result {1 1}

# Both latches match the design's latch with three pins and a non-inverted output, and dfflibmap takes the smaller area
test yosys-map-3 {a latch maps through dfflibmap onto amber_dlatch_1, not the larger amber_dice_1, and its logic onto amber cells} -body {
    set counts [map_design latched [file join $::amber_test_root tests cases yosys latched.v] amber_latched $library 1]
    puts "  latched.v: $counts"
    list [dict get $counts amber_dlatch_1] [dict exists $counts amber_dice_1] [expr {[dict size $counts] > 1}]
} -result {1 0 1}

test yosys-map-6 {the same latch maps onto amber_dice_1 with its area written below the latch's, or with amber_dlatch_1 kept from dfflibmap} -body {
    set text [slurp $library]
    if {![regsub {(\n    cell \("amber_dice_1"\) \{\s*area : )[0-9.]+;} $text {\15;} smaller]} {
        error "the library has no area of amber_dice_1 to change"
    }
    set path [file join [scratch yosys-lib-small-dice] small_dice.lib]
    spill $path $smaller
    set latched [file join $::amber_test_root tests cases yosys latched.v]
    set small [map_design small_dice $latched amber_latched $path 1]
    set kept [map_design dont_use $latched amber_latched $library 1 amber_dlatch_1]
    puts "  latched.v with amber_dice_1 at 5 um2: $small; with -dont_use amber_dlatch_1: $kept"
    lmap counts [list $small $kept] {list [dict get $counts amber_dice_1] [dict exists $counts amber_dlatch_1]}
} -result {{1 0} {1 0}}

test yosys-map-4 {the flip-flop design without its register step leaves a Yosys flip-flop, which fails} -body {
    failure {map_design unmapped [file join $::amber_test_root tests cases yosys registered.v] amber_registered $library 0}
} -match glob -result {NONE {the design is mapped to 1 of $_DFF_PN0_, which is none of *}}

test yosys-map-5 {a library whose flip-flop lacks its ff group cannot map the register, and the mapping fails with Yosys's reason} -body {
    set text [slurp $library]
    if {![regsub {\n        ff \("IQ","IQN"\) \{[^\}]*\}} $text {} stripped]} {
        error "the library has no ff group to take out"
    }
    set path [file join [scratch yosys-lib-no-ff] no_ff.lib]
    spill $path $stripped
    failure {map_design no_ff [file join $::amber_test_root tests cases yosys registered.v] amber_registered $path 1}
} -match glob -result "NONE {yosys could not map registered.v onto *no_ff.lib:\n*cannot be legalized*}"

cleanupTests
