# Timed path tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::amber_test_root tests cases timing]
set hand [file join $cases hand_tt_025C_1v80.lib]
set liberty_dir [file join $::amber_test_root build liberty]
set library [file join $liberty_dir amber_tt_025C_1v80.lib]

# Run a script that must fail and return its error code and message
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Write a variant of the hand-made library and insist that the change was made
proc hand_variant {name from to} {
    set channel [open $::hand r]
    set text [read $channel]
    close $channel
    set at [string first $from $text]
    if {$at < 0} {
        error "hand_variant: '$from' is not in the hand-made library"
    }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    set path [file join [scratch timing-$name] $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Format a delay in ps
proc ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

puts "timing.test: OpenSTA output"

set good_output "path rise = 0.164346\npath fall = 0.212442\n"

test timing-parse-1 {the path lines are read in ns and returned in seconds} -body {
    set delays [amber::timing::parse $good_output]
    list [expr {abs([dict get $delays rise] - 1.64346e-10) < 1e-20}] \
        [expr {abs([dict get $delays fall] - 2.12442e-10) < 1e-20}]
} -result {1 1}

test timing-parse-2 {a warning line fails and is named} -body {
    failure {amber::timing::parse "Warning 1294: chain.lib line 85, port C not found.\n$good_output"}
} -result {{AMBER TIMING} {OpenSTA reported 'Warning 1294: chain.lib line 85, port C not found.'}}

test timing-parse-3 {an error line in any case fails and is named} -body {
    failure {amber::timing::parse "${good_output}ERROR: something went wrong\n"}
} -result {{AMBER TIMING} {OpenSTA reported 'ERROR: something went wrong'}}

test timing-parse-4 {a missing fall line fails} -body {
    failure {amber::timing::parse "path rise = 0.164346\n"}
} -result {{AMBER TIMING} {OpenSTA printed no fall path}}

test timing-parse-5 {a missing rise line fails} -body {
    failure {amber::timing::parse "path fall = 0.212442\n"}
} -result {{AMBER TIMING} {OpenSTA printed no rise path}}

test timing-parse-6 {a repeated rise line fails} -body {
    failure {amber::timing::parse "${good_output}path rise = 0.1\n"}
} -result {{AMBER TIMING} {OpenSTA printed the rise path twice, again in 'path rise = 0.1'}}

test timing-parse-7 {a garbled number fails} -body {
    failure {amber::timing::parse "path rise = 0.16x346\npath fall = 0.212442\n"}
} -result {{AMBER TIMING} {OpenSTA printed '0.16x346', not a number, in 'path rise = 0.16x346'}}

test timing-parse-8 {a number too large for a double fails} -body {
    failure {amber::timing::parse "path rise = 1e999\npath fall = 0.212442\n"}
} -result {{AMBER TIMING} {OpenSTA printed '1e999', not a number, in 'path rise = 1e999'}}

test timing-parse-9 {a failed exit fails even with both path lines} -body {
    failure {amber::timing::parse $good_output 1}
} -result {{AMBER TIMING} {OpenSTA exited with status 1}}

test timing-parse-10 {a stray line fails} -body {
    failure {amber::timing::parse "${good_output}slack 0.1\n"}
} -result {{AMBER TIMING} {OpenSTA printed 'slack 0.1', expected 'path rise = DELAY' or 'path fall = DELAY'}}

test timing-parse-11 {no output at all fails} -body {
    failure {amber::timing::parse ""}
} -result {{AMBER TIMING} {OpenSTA printed no rise path}}

puts "timing.test: compare"

test timing-compare-1 {the error is |sta - spice| / spice, by hand} -body {
    set result [amber::timing::compare {rise 150e-12 fall 100e-12} {rise 120e-12 fall 125e-12} -relative 0.5]
    list [format %.12f [dict get $result rise error]] [format %.12f [dict get $result fall error]] \
        [dict get $result rise sta] [dict get $result fall spice]
} -result {0.250000000000 0.200000000000 150e-12 125e-12}

test timing-compare-2 {sta 10.1% above spice on the rise fails and names the edge} -body {
    failure {amber::timing::compare {rise 110.1e-12 fall 100e-12} {rise 100e-12 fall 100e-12}}
} -result {{AMBER TIMING} {rise path: OpenSTA 110.1 ps, ngspice 100 ps, 10.10% apart, more than 10%}}

test timing-compare-3 {sta 10.1% below spice on the fall fails and names the edge} -body {
    failure {amber::timing::compare {rise 100e-12 fall 89.9e-12} {rise 100e-12 fall 100e-12}}
} -result {{AMBER TIMING} {fall path: OpenSTA 89.9 ps, ngspice 100 ps, 10.10% apart, more than 10%}}

test timing-compare-4 {sta 9.9% above or below spice passes} -body {
    set above [amber::timing::compare {rise 109.9e-12 fall 109.9e-12} {rise 100e-12 fall 100e-12}]
    set below [amber::timing::compare {rise 90.1e-12 fall 90.1e-12} {rise 100e-12 fall 100e-12}]
    list [format %.4f [dict get $above rise error]] [format %.4f [dict get $below fall error]]
} -result {0.0990 0.0990}

test timing-compare-5 {both edges past the bound are both named} -body {
    lindex [failure {amber::timing::compare {rise 120e-12 fall 80e-12} {rise 100e-12 fall 100e-12}}] 1
} -result "rise path: OpenSTA 120 ps, ngspice 100 ps, 20.00% apart, more than 10%\nfall path: OpenSTA 80 ps, ngspice 100 ps, 20.00% apart, more than 10%"

test timing-compare-6 {a missing, non-finite or non-positive delay fails} -body {
    set good {rise 100e-12 fall 100e-12}
    list [failure {amber::timing::compare {rise 100e-12} $good}] \
        [failure {amber::timing::compare $good {rise Inf fall 100e-12}}] \
        [failure {amber::timing::compare $good {rise 100e-12 fall NaN}}] \
        [failure {amber::timing::compare {rise 0 fall 100e-12} $good}] \
        [failure {amber::timing::compare $good {rise -1e-12 fall 100e-12}}] \
        [failure {amber::timing::compare "rise \{" $good}]
} -result {{{AMBER TIMING} {the OpenSTA fall delay is missing}} {{AMBER TIMING} {the ngspice rise delay 'Inf' is not a finite positive number}} {{AMBER TIMING} {the ngspice fall delay 'NaN' is not a finite positive number}} {{AMBER TIMING} {the OpenSTA rise delay '0' is not a finite positive number}} {{AMBER TIMING} {the ngspice rise delay '-1e-12' is not a finite positive number}} {{AMBER TIMING} {the OpenSTA rise delay is missing}}}

test timing-compare-7 {a tighter bound is taken and a garbled one fails} -body {
    list [lindex [failure {amber::timing::compare {rise 106e-12 fall 100e-12} {rise 100e-12 fall 100e-12} -relative 0.05}] 1] \
        [failure {amber::timing::compare {rise 1 fall 1} {rise 1 fall 1} -relative 5%}]
} -result {{rise path: OpenSTA 106 ps, ngspice 100 ps, 6.00% apart, more than 5%} {{AMBER TIMING} {-relative '5%' is not a finite positive number}}}

puts "timing.test: nearer"

test timing-nearer-1 {the distances to each ngspice edge are returned, by hand} -body {
    set result [amber::timing::nearer {rise 110e-12 fall 170e-12} {rise 100e-12 fall 200e-12}]
    list [format %.2f [expr {[dict get $result rise own] * 1e12}]] [format %.2f [expr {[dict get $result rise other] * 1e12}]] \
        [format %.2f [expr {[dict get $result fall own] * 1e12}]] [format %.2f [expr {[dict get $result fall other] * 1e12}]]
} -result {10.00 90.00 30.00 70.00}

test timing-nearer-2 {own edges pass and swapped edges fail on both edges, with the ngspice rise below or above the fall} -body {
    set result {}
    foreach spice {{rise 100e-12 fall 120e-12} {rise 120e-12 fall 100e-12}} {
        set sta [dict create rise [expr {[dict get $spice rise] + 1e-12}] fall [expr {[dict get $spice fall] + 1e-12}]]
        set swapped [dict create rise [dict get $sta fall] fall [dict get $sta rise]]
        lappend result [dict keys [amber::timing::nearer $sta $spice]] \
            [lindex [failure {amber::timing::nearer $swapped $spice}] 1]
    }
    join $result \n
} -result {rise fall
rise path: OpenSTA 121.0000 ps lies 21.0000 ps from the ngspice rise (100.0000 ps) and 1.0000 ps from the ngspice fall (120.0000 ps), not nearer its own edge by more than 0.001 ps
fall path: OpenSTA 101.0000 ps lies 19.0000 ps from the ngspice fall (120.0000 ps) and 1.0000 ps from the ngspice rise (100.0000 ps), not nearer its own edge by more than 0.001 ps
rise fall
rise path: OpenSTA 101.0000 ps lies 19.0000 ps from the ngspice rise (120.0000 ps) and 1.0000 ps from the ngspice fall (100.0000 ps), not nearer its own edge by more than 0.001 ps
fall path: OpenSTA 121.0000 ps lies 21.0000 ps from the ngspice fall (100.0000 ps) and 1.0000 ps from the ngspice rise (120.0000 ps), not nearer its own edge by more than 0.001 ps}

test timing-nearer-3 {a tie or a margin within 1 fs fails, and a margin just past 1 fs passes} -body {
    set spice {rise 300e-12 fall 350e-12}
    list [failure {amber::timing::nearer {rise 325e-12 fall 350e-12} $spice}] \
        [failure {amber::timing::nearer {rise 324.9996e-12 fall 350e-12} $spice}] \
        [dict keys [amber::timing::nearer {rise 324.9994e-12 fall 350e-12} $spice]] \
        [failure {amber::timing::nearer {rise 300e-12 fall 325.0004e-12} $spice}] \
        [dict keys [amber::timing::nearer {rise 300e-12 fall 325.0006e-12} $spice]]
} -result {{{AMBER TIMING} {rise path: OpenSTA 325.0000 ps lies 25.0000 ps from the ngspice rise (300.0000 ps) and 25.0000 ps from the ngspice fall (350.0000 ps), not nearer its own edge by more than 0.001 ps}} {{AMBER TIMING} {rise path: OpenSTA 324.9996 ps lies 24.9996 ps from the ngspice rise (300.0000 ps) and 25.0004 ps from the ngspice fall (350.0000 ps), not nearer its own edge by more than 0.001 ps}} {rise fall} {{AMBER TIMING} {fall path: OpenSTA 325.0004 ps lies 24.9996 ps from the ngspice fall (350.0000 ps) and 25.0004 ps from the ngspice rise (300.0000 ps), not nearer its own edge by more than 0.001 ps}} {rise fall}}

test timing-nearer-4 {equal ngspice edges cannot tell the edges apart and fail on both} -body {
    lindex [failure {amber::timing::nearer {rise 100e-12 fall 100e-12} {rise 100e-12 fall 100e-12}}] 1
} -result "rise path: OpenSTA 100.0000 ps lies 0.0000 ps from the ngspice rise (100.0000 ps) and 0.0000 ps from the ngspice fall (100.0000 ps), not nearer its own edge by more than 0.001 ps\nfall path: OpenSTA 100.0000 ps lies 0.0000 ps from the ngspice fall (100.0000 ps) and 0.0000 ps from the ngspice rise (100.0000 ps), not nearer its own edge by more than 0.001 ps"

test timing-nearer-5 {a missing, non-finite, non-positive or garbled delay fails} -body {
    set good {rise 100e-12 fall 200e-12}
    list [failure {amber::timing::nearer {rise 100e-12} $good}] \
        [failure {amber::timing::nearer $good {fall 200e-12}}] \
        [failure {amber::timing::nearer $good {rise 100e-12 fall Inf}}] \
        [failure {amber::timing::nearer {rise 0 fall 200e-12} $good}] \
        [failure {amber::timing::nearer $good "rise \{"}]
} -result {{{AMBER TIMING} {the OpenSTA fall delay is missing}} {{AMBER TIMING} {the ngspice rise delay is missing}} {{AMBER TIMING} {the ngspice fall delay 'Inf' is not a finite positive number}} {{AMBER TIMING} {the OpenSTA rise delay '0' is not a finite positive number}} {{AMBER TIMING} {the ngspice rise delay is missing}}}

puts "timing.test: ngspice path records"

test timing-records-1 {one rise and one fall record pass} -body {
    amber::timing::check_records {{path {rise} {1.48139E-10}} {path {fall} {1.78953E-10}}}
} -result {}

test timing-records-2 {a missing, repeated or none edge fails} -body {
    list [failure {amber::timing::check_records {{path {rise} {1.48139E-10}}}}] \
        [failure {amber::timing::check_records {{path {rise} {1e-10}} {path {rise} {2e-10}} {path {fall} {1e-10}}}}] \
        [failure {amber::timing::check_records {{path {rise} {none}} {path {fall} {1e-10}}}}] \
        [failure {amber::timing::check_records {}}] \
        [failure {amber::timing::check_records {{path {up} {1e-10}} {path {fall} {1e-10}}}}]
} -result {{{AMBER TIMING} {no fall path was printed}} {{AMBER TIMING} {the rise path is printed twice}} {{AMBER TIMING} {the rise path reads 'none', not a delay}} {{AMBER TIMING} {no rise path was printed}} {{AMBER TIMING} {'path {up} {1e-10}' is not a path record of a rise or a fall}}}

puts "timing.test: options"

test timing-options-1 {a garbled, negative or unknown option fails} -body {
    list [failure {amber::timing::sta [list $hand] -transition 100ps}] \
        [failure {amber::timing::sta [list $hand] -load -20e-15}] \
        [failure {amber::timing::sta [list $hand] -slew 1e-10}] \
        [failure {amber::timing::sta [list $hand] -load}]
} -result {{{AMBER TIMING} {-transition '100ps' is not a finite positive number}} {{AMBER TIMING} {-load '-20e-15' is not a finite positive number}} {{AMBER TIMING} {unknown option '-slew', expected -transition or -load}} {{AMBER TIMING} {options must come in pairs, got '-load'}}}

puts "timing.test: OpenSTA on the hand-made library"

test timing-hand-1 {the hand-made library reads with no warning} -body {
    amber::timing::check_liberty [list $hand]
} -result [list $hand]

test timing-hand-2 {the chain delays match a bilinear lookup of the hand-made tables} -body {
    set delays [amber::timing::sta [list $hand]]
    puts "  hand-made library: rise [ps [dict get $delays rise]] ps, fall [ps [dict get $delays fall]] ps"

    # Walk the chain in Python with the tables, pin loads and the stated transition and load
    set expected [python_check {
import sys
import numpy as np
from scipy.interpolate import RegularGridInterpolator
slews = [0.01, 0.5]
loads = [0.0005, 0.1]
tables = {
    "amber_inv_1": {"cell_rise": [[.02, .6], [.12, .75]], "rise_transition": [[.02, 1.0], [.15, 1.05]],
                    "cell_fall": [[.015, .4], [.09, .5]], "fall_transition": [[.015, .6], [.12, .65]]},
    "amber_nand2_1": {"cell_rise": [[.022, .62], [.13, .78]], "rise_transition": [[.022, 1.02], [.16, 1.08]],
                      "cell_fall": [[.025, .7], [.14, .82]], "fall_transition": [[.025, 1.1], [.18, 1.15]]},
    "amber_inv_4": {"cell_rise": [[.015, .17], [.1, .28]], "rise_transition": [[.015, .26], [.12, .32]],
                    "cell_fall": [[.012, .11], [.08, .2]], "fall_transition": [[.012, .16], [.1, .21]]},
}
transition = float(sys.argv[1]) * 1e9
load = float(sys.argv[2]) * 1e12
chain = [("amber_inv_1", 0.0024), ("amber_nand2_1", 0.009), ("amber_inv_4", load)]
def look(cell, table, slew, cap):
    return float(RegularGridInterpolator((slews, loads), np.array(tables[cell][table]))([slew, cap])[0])
for start in ("rise", "fall"):
    edge, slew, total = start, transition, 0.0
    for cell, cap in chain:
        edge = "fall" if edge == "rise" else "rise"
        total += look(cell, "cell_" + edge, slew, cap)
        slew = look(cell, edge + "_transition", slew, cap)
    print(repr(total * 1e-9))
} $amber::timing::transition $amber::timing::load]
    lassign $expected rise fall
    puts "  Python lookup: rise [ps $rise] ps, fall [ps $fall] ps"

    # OpenSTA prints six decimals in ns, so allow 1e-15 s
    list [expr {abs([dict get $delays rise] - $rise) < 1e-15}] [expr {abs([dict get $delays fall] - $fall) < 1e-15}]
} -result {1 1}

test timing-hand-3 {a library that makes OpenSTA warn is caught when read and when timed} -body {
    set broken [hand_variant related_pin {related_pin : "A";} {related_pin : "C";}]
    list [failure {amber::timing::check_liberty [list $broken]}] [failure {amber::timing::sta [list $broken]}]
} -match regexp -result {^\{\{AMBER TIMING\} \{OpenSTA reported 'Warning \d+: \S+related_pin.lib line \d+, port C not found.'\}\} \{\{AMBER TIMING\} \{OpenSTA reported 'Warning \d+: \S+related_pin.lib line \d+, port C not found.'\}\}$}

test timing-hand-4 {a missing library or none at all fails} -body {
    set missing [file join [scratch timing-missing] absent.lib]
    list [failure {amber::timing::sta [list $missing]}] [lindex [failure {amber::timing::check_liberty [list $missing]}] 0] \
        [failure {amber::timing::sta {}}] [failure {amber::timing::check_liberty {}}]
} -result [list [list {AMBER TIMING} "Liberty file [file join $::amber_test_root build test timing-missing absent.lib] cannot be read"] {AMBER TIMING} {{AMBER TIMING} {no Liberty file to time the chain with}} {{AMBER TIMING} {no Liberty file to read}}]

test timing-hand-5 {sta missing from PATH fails} -body {
    set path $::env(PATH)
    set ::env(PATH) [scratch timing-no-sta]
    array unset ::auto_execs
    try {
        failure {amber::timing::sta [list $hand]}
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs
    }
} -result {{AMBER TIMING} {OpenSTA (sta) is not on PATH}}

test timing-hand-6 {a folder given as the Liberty file fails before OpenSTA runs} -body {
    set folder [scratch timing-folder]
    set result [failure {amber::timing::sta [list $folder]}]
    puts "  folder as Liberty file: [lindex $result 1]"
    set result
} -result [list {AMBER TIMING} "Liberty file [file join $::amber_test_root build test timing-folder] cannot be read"]

puts "timing.test: Liberty files under build/liberty"

test timing-liberty-1 {OpenSTA reads every Liberty file under build/liberty with no warning} -body {
    if {![file isdirectory $liberty_dir]} {
        error "there is no folder $liberty_dir, so run bin/amber-upset liberty"
    }
    set files [lsort [glob -nocomplain -directory $liberty_dir *.lib]]
    if {[llength $files] == 0} {
        error "there is no Liberty file in $liberty_dir"
    }
    foreach file $files {
        amber::timing::check_liberty [list $file]
        puts "  read with no warning: $file"
    }
    expr {$library in $files}
} -result 1
puts "timing.test: the chain deck"

set spec [amber::spec::load [amber::spec::default_file]]
set models [amber::deck::models [amber::qcrit::models $spec]]

# Read the kit's Liberty header
proc kit_header {} {
    return [amber::header::read [amber::header::kit_file]]
}

test timing-deck-0 {a stage with a port left open or a cell not in the list fails} -body {
    set cells [amber::cells::load]
    list [amber::timing::Stage $cells stage2 amber_nand2_1 {A first B au_vpwr Y second}] \
        [failure {amber::timing::Stage $cells stage2 amber_nand2_1 {A first Y second}}] \
        [failure {amber::timing::Stage $cells stage2 amber_xor2_1 {A first B au_vpwr Y second}}]
} -result {{Xstage2 first au_vpwr 0 0 au_vpwr au_vpwr second amber_nand2_1} {{AMBER TIMING} {port B of amber_nand2_1 has no net in the chain}} {{AMBER TIMING} {cell amber_xor2_1 is not in the cell list}}}

test timing-deck-1 {the deck drives in with the kit's ramp at the stated transition} -body {
    set job [amber::timing::chain_deck $spec $models [kit_header]]
    set deck [dict get $job deck]

    # The kit's ramp takes transition / 0.6 for the full swing, so 50% is at 83.33 ps and 100% at 166.67 ps after the 100 ps settling delay
    list [regexp -line {^Vau_in in 0 PWL\(0 0 1e-10 0 1\.83333e-10 0\.9 2\.66667e-10 1\.8\)$} $deck] \
        [regexp -line {^alter @vau_in\[pwl\] = \[ 0 1\.8 1e-10 1\.8 1\.83333e-10 0\.9 2\.66667e-10 0 \]$} $deck] \
        [regexp -line {^Xstage2 first au_vpwr 0 0 au_vpwr au_vpwr second amber_nand2_1$} $deck] \
        [regexp -line {^Cau_load out 0 2e-14$} $deck] \
        [regexp -line {trig v\(in\) val=0\.9 rise=1 targ v\(out\) val=0\.9 td=1e-10 fall=1$} $deck] \
        [dict get $job records] [dict get $job label]
} -result {1 1 1 1 1 path amber_chain}

test timing-deck-2 {an output that never crosses fails the job with a clear message} -body {
    set job [amber::timing::chain_deck $spec $models [kit_header] -load 1e-9]
    set dir [scratch timing-deck-stuck]
    failure {amber::pool::run [list $job] -jobs 1 -cache $dir/cache -runs $dir/runs}
} -match glob -result {{AMBER POOL} {*amber_chain: *au_rise*}}

puts "timing.test: the timed path against ngspice"

set spice_figures {}

# Time the chain once in ngspice, then in OpenSTA
proc path_figures {} {
    if {$::spice_figures eq ""} {
        set job [amber::timing::chain_deck $::spec $::models [kit_header]]
        set dir [scratch timing-path]
        set entry [lindex [amber::pool::run [list $job] -jobs 1 -cache $dir/cache -runs $dir/runs] 0]
        set ::spice_figures [amber::timing::delays $entry]
        puts "  ngspice: rise [ps [dict get $::spice_figures rise]] ps, fall [ps [dict get $::spice_figures fall]] ps"
    }
    set sta [amber::timing::sta [list $::library]]
    puts "  OpenSTA: rise [ps [dict get $sta rise]] ps, fall [ps [dict get $sta fall]] ps"
    return [list $sta $::spice_figures]
}

test timing-path-1 {the characterised library times both edges of the chain within 10% of ngspice} -body {
    lassign [path_figures] sta spice
    set result [amber::timing::compare $sta $spice]
    foreach edge {rise fall} {
        puts "  $edge path error [format %.2f [expr {[dict get $result $edge error] * 100}]]%"
    }
    dict keys $result
} -result {rise fall}

test timing-path-2 {a swapped edge fails the compare in both directions} -body {
    lassign [path_figures] sta spice

    # Show that the chain's own edges differ by more than the bound, so that a swap can be caught
    set rise [dict get $spice rise]
    set fall [dict get $spice fall]
    puts "  ngspice rise and fall differ by [format %.1f [expr {abs($rise - $fall) / $fall * 100}]]% of the fall and [format %.1f [expr {abs($rise - $fall) / $rise * 100}]]% of the rise"
    lassign [failure {amber::timing::compare $sta [dict create rise $fall fall $rise]}] code message
    puts "  swapped: [join [split $message \n] {; }]"
    list $code [regexp -line {^rise path: } $message] [regexp -line {^fall path: } $message]
} -result {{AMBER TIMING} 1 1}


puts "timing.test: the register path in OpenSTA"

set register_text ""

# Run the register script once at the stated transition and keep what it prints
proc register_output {} {
    if {$::register_text eq ""} {
        set settings [dict create AMBER_LIBERTY [list $::library] \
            AMBER_TRANSITION [format %.6g [expr {$amber::timing::transition * 1e9}]] \
            AMBER_PERIOD [format %.6g [expr {$amber::timing::period * 1e9}]]]
        lassign [amber::timing::Run time_register.tcl $settings] text status
        if {$status ne "0"} {
            error "time_register.tcl exited with status $status: $text"
        }
        set ::register_text $text
    }
    return $::register_text
}

test timing-register-sta-1 {the register script prints one arrival and one setup check at capture/D for each edge} -body {
    set text [register_output]
    puts "  time_register.tcl printed: [join [split [string trim $text] \n] {; }]"
    set figures [amber::timing::parse_register $text]
    puts "  OpenSTA: rise [ps [dict get $figures rise]] ps, fall [ps [dict get $figures fall]] ps"
    list [regexp {^path rise = \S+\npath fall = \S+\nsetup rise = \S+ transition \S+ clock \S+ slack \S+\nsetup fall = \S+ transition \S+ clock \S+ slack \S+$} [string trim $text]] \
        [dict keys $figures] [dict keys [dict get $figures setup]] [dict keys [dict get $figures setup rise]]
} -result {1 {rise fall setup} {rise fall} {time transition clock slack}}

test timing-register-sta-2 {a garbled or missing path line of the register script fails} -body {
    lassign [split [string trim [register_output]] \n] rise fall setup_rise setup_fall
    set checks "$setup_rise\n$setup_fall\n"
    set unset [lindex [amber::timing::Run time_register.tcl [dict create AMBER_LIBERTY [list $library]]] 0]
    set results [list [failure {amber::timing::parse_register "$fall\n$checks"}] \
        [failure {amber::timing::parse_register "$rise\n$checks"}] \
        [failure {amber::timing::parse_register "[string map {. x} $rise]\n$fall\n$checks"}] \
        [failure {amber::timing::parse_register "[string map {rise ris} $rise]\n$fall\n$checks"}] \
        [failure {amber::timing::parse_register "$rise\n$fall\n$checks" 1}] \
        [failure {amber::timing::parse_register $unset}]]
    foreach result $results {
        puts "  [lindex $result 1]"
    }
    set results
} -match glob -result {{{AMBER TIMING} {OpenSTA printed no rise path}} {{AMBER TIMING} {OpenSTA printed no fall path}} {{AMBER TIMING} {OpenSTA printed '*x*', not a number, in 'path rise = *x*'}} {{AMBER TIMING} {OpenSTA printed 'path ris = *', expected 'path EDGE = DELAY' or 'setup EDGE = TIME transition SLEW clock SLEW slack SLACK'}} {{AMBER TIMING} {OpenSTA exited with status 1}} {{AMBER TIMING} {OpenSTA reported '*the environment variable AMBER_TRANSITION is not set'}}}

test timing-register-sta-3 {a library without the flip-flop, no library or a -load option fails} -body {
    list [failure {amber::timing::register_sta [list $hand]}] \
        [failure {amber::timing::register_sta {}}] \
        [failure {amber::timing::register_sta [list $library] -load 20e-15}]
} -match glob -result {{{AMBER TIMING} {OpenSTA reported 'Warning *module amber_dfrtp_1 not found*'}} {{AMBER TIMING} {no Liberty file to time the register path with}} {{AMBER TIMING} {unknown option '-load', expected -transition}}}

test timing-register-sta-4 {a faster clock edge gives earlier arrivals on both edges} -body {
    set slow [amber::timing::register_sta [list $library]]
    set fast [amber::timing::register_sta [list $library] -transition 50e-12]
    puts "  100 ps clock: rise [ps [dict get $slow rise]] ps, fall [ps [dict get $slow fall]] ps"
    puts "  50 ps clock: rise [ps [dict get $fast rise]] ps, fall [ps [dict get $fast fall]] ps"
    list [expr {[dict get $fast rise] < [dict get $slow rise]}] [expr {[dict get $fast fall] < [dict get $slow fall]}]
} -result {1 1}

test timing-register-sta-5 {a garbled, repeated or missing setup line of the register script fails} -body {
    lassign [split [string trim [register_output]] \n] rise fall setup_rise setup_fall
    set paths "$rise\n$fall\n"
    set unset [lindex [amber::timing::Run time_register.tcl [dict create AMBER_LIBERTY [list $library] AMBER_TRANSITION 0.1]] 0]
    set results [list [failure {amber::timing::parse_register "$paths$setup_rise\n"}] \
        [failure {amber::timing::parse_register "$paths$setup_fall\n"}] \
        [failure {amber::timing::parse_register "$paths$setup_rise\n$setup_fall\n$setup_rise\n"}] \
        [failure {amber::timing::parse_register "$paths[string map {. x} $setup_rise]\n$setup_fall\n"}] \
        [failure {amber::timing::parse_register "$paths[regsub {clock \S+} $setup_rise {clock 0}]\n$setup_fall\n"}] \
        [failure {amber::timing::parse_register "$paths[regsub { slack \S+} $setup_rise {}]\n$setup_fall\n"}] \
        [failure {amber::timing::parse_register $unset}]]
    foreach result $results {
        puts "  [lindex $result 1]"
    }
    set results
} -match glob -result {{{AMBER TIMING} {OpenSTA printed no setup check for a fall at capture/D}} {{AMBER TIMING} {OpenSTA printed no setup check for a rise at capture/D}} {{AMBER TIMING} {OpenSTA printed the rise setup check twice, again in 'setup rise = *'}} {{AMBER TIMING} {OpenSTA printed '-0x*', not a number, in 'setup rise = -0x*'}} {{AMBER TIMING} {OpenSTA printed a clock of '0', not positive, in 'setup rise = * clock 0 slack *'}} {{AMBER TIMING} {OpenSTA printed 'setup rise = * clock *', expected 'path EDGE = DELAY' or 'setup EDGE = TIME transition SLEW clock SLEW slack SLACK'}} {{AMBER TIMING} {OpenSTA reported '*the environment variable AMBER_PERIOD is not set'}}}

puts "timing.test: the setup check at capture/D"

# Return the bodies of the groups in a Liberty text whose header begins with a prefix
proc liberty_groups {text prefix} {
    set bodies {}
    set at 0
    while {[set at [string first $prefix $text $at]] >= 0} {
        set open [string first "\{" $text $at]
        if {$open < 0} {
            error "liberty_groups: '$prefix' opens no group"
        }
        set depth 0
        for {set index $open} {$index < [string length $text]} {incr index} {
            set character [string index $text $index]
            if {$character eq "\{"} {
                incr depth
            } elseif {$character eq "\}" && [incr depth -1] == 0} {
                break
            }
        }
        if {$depth != 0} {
            error "liberty_groups: the group of '$prefix' is not closed"
        }
        lappend bodies [string range $text $open+1 $index-1]
        set at $index
    }
    return $bodies
}

# Return the body of the one group whose header begins with a prefix
proc liberty_group {text prefix} {
    set bodies [liberty_groups $text $prefix]
    if {[llength $bodies] != 1} {
        error "liberty_group: found [llength $bodies] groups '$prefix', expected 1"
    }
    return [lindex $bodies 0]
}

# Return the quoted lists of a Liberty attribute as Tcl lists of numbers
proc liberty_lists {body attribute} {
    if {![regexp "\\m$attribute \\((\[^)\]*)\\)" $body -> arguments]} {
        error "liberty_lists: there is no $attribute in '$body'"
    }
    set lists {}
    foreach {-> quoted} [regexp -all -inline {"([^"]*)"} $arguments] {
        lappend lists [string map {, " "} $quoted]
    }
    return $lists
}

set setup_tables {}

# Read the setup_rising table of capture/D for a D edge from the written library, in ns
# Returns the D transitions, the CLK transitions and the rows.
proc setup_table {edge} {
    if {![dict exists $::setup_tables $edge]} {
        set channel [open $::library r]
        set text [read $channel]
        close $channel
        set pin [liberty_group [liberty_group $text {cell ("amber_dfrtp_1")}] {pin ("D")}]
        set setup {}
        foreach timing [liberty_groups $pin {timing ()}] {
            if {[regexp {related_pin : "CLK";} $timing] && [regexp {timing_type : "setup_rising";} $timing]} {
                lappend setup $timing
            }
        }
        if {[llength $setup] != 1} {
            error "found [llength $setup] setup_rising groups on D of amber_dfrtp_1, expected 1"
        }
        set setup [lindex $setup 0]

        # Check that index_1 is the D transition and index_2 the CLK transition
        if {![regexp "${edge}_constraint \\(\"(\[^\"\]+)\"\\)" $setup -> template]} {
            error "the setup_rising group on D has no ${edge}_constraint"
        }
        set variables [liberty_group $text "lu_table_template (\"$template\")"]
        if {![regexp {variable_1 : "?constrained_pin_transition"?;} $variables]
                || ![regexp {variable_2 : "?related_pin_transition"?;} $variables]} {
            error "the template $template does not index the D transition first and the CLK transition second"
        }

        set table [liberty_group $setup "${edge}_constraint ("]
        dict set ::setup_tables $edge [list [lindex [liberty_lists $table index_1] 0] \
            [lindex [liberty_lists $table index_2] 0] [liberty_lists $table values]]
    }
    return [dict get $::setup_tables $edge]
}

# Look up a setup_rising table at a check's D and CLK transitions, in seconds
proc setup_lookup {edge check} {
    lassign [setup_table $edge] transitions clocks table
    return [expr {[amber::grid::bilinear $transitions $clocks $table \
        [expr {[dict get $check transition] * 1e9}] [expr {[dict get $check clock] * 1e9}]] * 1e-9}]
}

# Tell whether a setup time lies within 1% or 0.5 ps of a library value
proc setup_close {time value} {
    expr {abs($time - $value) <= max(0.01 * abs($value), 0.5e-12)}
}

test timing-register-setup-1 {OpenSTA applies the library setup_rising value at the path's D and CLK transitions} -body {
    set checks [dict get [amber::timing::parse_register [register_output]] setup]
    set result {}
    foreach edge {rise fall} {
        set check [dict get $checks $edge]
        set value [setup_lookup $edge $check]
        puts "  D $edge at [ps [dict get $check transition]] ps, CLK at [ps [dict get $check clock]] ps:\
            OpenSTA setup [ps [dict get $check time]] ps, library ${edge}_constraint [ps $value] ps,\
            [format %.4f [expr {abs([dict get $check time] - $value) * 1e12}]] ps apart"
        lappend result [setup_close [dict get $check time] $value] \
            [expr {abs([dict get $check clock] - $amber::timing::transition) < 1e-15}]
    }
    set result
} -result {1 1 1 1}

test timing-register-setup-2 {the other edge's table misses the setup time that OpenSTA applied} -body {
    set checks [dict get [amber::timing::parse_register [register_output]] setup]
    set result {}
    foreach edge {rise fall} other {fall rise} {
        set check [dict get $checks $edge]
        set value [setup_lookup $other $check]
        puts "  D $edge: OpenSTA setup [ps [dict get $check time]] ps, library ${other}_constraint [ps $value] ps,\
            [format %.2f [expr {abs([dict get $check time] - $value) * 1e12}]] ps apart"
        lappend result [setup_close [dict get $check time] $value]
    }
    set result
} -result {0 0}

test timing-register-setup-3 {each slack is the period less the setup time and the arrival of its D edge} -body {
    set figures [amber::timing::parse_register [register_output]]
    set result {}
    foreach edge {rise fall} launch {fall rise} {
        set check [dict get $figures setup $edge]
        set arrival [dict get $figures $launch]
        set expected [expr {$amber::timing::period - [dict get $check time] - $arrival}]
        puts "  D $edge: slack [ps [dict get $check slack]] ps at a period of [ps $amber::timing::period] ps,\
            arrival [ps $arrival] ps, setup [ps [dict get $check time]] ps"

        # Both clock pins sit on the port with no wire, so the capture edge comes exactly one period late
        # OpenSTA prints three of these figures to six decimals in ns, so allow 2e-15 s
        lappend result [expr {abs([dict get $check slack] - $expected) < 2e-15}]
    }
    set result
} -result {1 1}

puts "timing.test: the register deck"

test timing-register-deck-1 {the deck resets the launch flip-flop and clocks it with the kit's ramp at the stated transition} -body {
    set job [amber::timing::register_deck $spec $models [kit_header]]
    set deck [dict get $job deck]

    # The clock rises at 1.1 ns and 3.1 ns and falls at 2.1 ns, and data falls at 1.6 ns while the clock is high
    list [regexp -line {^Vau_clk clk 0 PWL\(0 0 1\.1e-09 0 1\.18333e-09 0\.9 1\.26667e-09 1\.8 2\.1e-09 1\.8 2\.18333e-09 0\.9 2\.26667e-09 0 3\.1e-09 0 3\.18333e-09 0\.9 3\.26667e-09 1\.8\)$} $deck] \
        [regexp -line {^Vau_reset reset 0 PWL\(0 0 1e-10 0 1\.83333e-10 0\.9 2\.66667e-10 1\.8\)$} $deck] \
        [regexp -line {^Vau_data data 0 PWL\(0 1\.8 1\.6e-09 1\.8 1\.68333e-09 0\.9 1\.76667e-09 0\)$} $deck] \
        [regexp -line {^Xlaunch clk data reset 0 0 au_vpwr au_vpwr q amber_dfrtp_1$} $deck] \
        [regexp -line {^Xcapture clk d au_vpwr 0 0 au_vpwr au_vpwr out amber_dfrtp_1$} $deck] \
        [regexp -all -line {^\.subckt amber_dfrtp_1 } $deck] \
        [regexp -line {trig v\(clk\) val=0\.9 td=1\.1e-09 rise=1 targ v\(d\) val=0\.9 td=1\.1e-09 fall=1$} $deck] \
        [regexp -line {trig v\(clk\) val=0\.9 td=3\.1e-09 rise=1 targ v\(d\) val=0\.9 td=3\.1e-09 rise=1$} $deck] \
        [regexp -all -line {^  echo error: state l0 is not held on \S+ before the first clock rise$} $deck] \
        [regexp -all -line {^  echo error: state l1 is not held on \S+ before the second clock rise$} $deck] \
        [dict get $job records] [dict get $job label]
} -result {1 1 1 1 1 1 1 1 5 5 path amber_register}

test timing-register-deck-2 {a transition too long for the window or a -load option fails} -body {
    list [failure {amber::timing::register_deck $spec $models [kit_header] -transition 400e-12}] \
        [failure {amber::timing::register_deck $spec $models [kit_header] -load 20e-15}]
} -result {{{AMBER TIMING} {an edge at a transition of 4e-10 s takes 6.66667e-10 s, not less than half the 1e-09 s window}} {{AMBER TIMING} {unknown option '-load', expected -transition}}}

test timing-register-deck-3 {a launch state that was not written fails the job and names the node} -body {
    set job [amber::timing::register_deck $spec $models [kit_header]]

    # Hold data low from the start, so the master holds a zero before the first clock rise
    set deck [dict get $job deck]
    if {![regsub -line {^Vau_data data 0 PWL\(.*\)$} $deck {Vau_data data 0 0} deck]} {
        error "the deck has no data source to hold low"
    }
    dict set job deck $deck
    set dir [scratch timing-register-state]
    set result [failure {amber::pool::run [list $job] -jobs 1 -cache $dir/cache -runs $dir/runs}]
    puts "  data held low: [string trim [lindex [split [lindex $result 1] \n] end]]"
    set result
} -match glob -result {{AMBER POOL} {*amber_register: ngspice reported 'error: state l0 is not held on xlaunch.m before the first clock rise'*}}

puts "timing.test: the register path against ngspice"

set register_spice {}

# Time the register path once in ngspice, then in OpenSTA
proc register_figures {} {
    if {$::register_spice eq ""} {
        set job [amber::timing::register_deck $::spec $::models [kit_header]]
        set dir [scratch timing-register]
        set entry [lindex [amber::pool::run [list $job] -jobs 1 -cache $dir/cache -runs $dir/runs] 0]
        set ::register_spice [amber::timing::delays $entry]
        puts "  ngspice: rise [ps [dict get $::register_spice rise]] ps, fall [ps [dict get $::register_spice fall]] ps"
    }
    set sta [amber::timing::register_sta [list $::library]]
    puts "  OpenSTA: rise [ps [dict get $sta rise]] ps, fall [ps [dict get $sta fall]] ps"
    return [list $sta $::register_spice]
}

test timing-register-1 {the characterised library times both edges at launch/Q within 10% of ngspice and nearer their own edges} -body {
    lassign [register_figures] sta spice
    set result [amber::timing::compare $sta $spice]
    set distances [amber::timing::nearer $sta $spice]
    foreach edge {rise fall} {
        puts "  $edge path error [format %.2f [expr {[dict get $result $edge error] * 100}]]%,\
            [ps [dict get $distances $edge own]] ps from its own ngspice edge and [ps [dict get $distances $edge other]] ps from the other"
    }
    list [dict keys $result] [dict keys $distances]
} -result {{rise fall} {rise fall}}

test timing-register-2 {comparing one edge of OpenSTA with the other edge of ngspice fails} -body {
    lassign [register_figures] sta spice
    set rise [dict get $spice rise]
    set fall [dict get $spice fall]
    puts "  ngspice rise and fall differ by [format %.1f [expr {abs($rise - $fall) / $fall * 100}]]% of the fall and [format %.1f [expr {abs($rise - $fall) / $rise * 100}]]% of the rise"
    lassign [failure {amber::timing::compare $sta [dict create rise $fall fall $rise]}] code message
    puts "  swapped: [join [split $message \n] {; }]"

    # Show each swapped pair, because a pair can land inside the bound while the other misses
    foreach edge {rise fall} other {fall rise} {
        set error [expr {abs([dict get $sta $edge] - [dict get $spice $other]) / [dict get $spice $other]}]
        puts "  OpenSTA $edge against ngspice $other: [format %.2f [expr {$error * 100}]]% apart"
    }
    list $code [expr {[regexp -line {^rise path: } $message] || [regexp -line {^fall path: } $message]}]
} -result {{AMBER TIMING} 1}

test timing-register-3 {the register figures with the two OpenSTA edges swapped fail the nearer check on both edges} -body {
    lassign [register_figures] sta spice
    set swapped [dict create rise [dict get $sta fall] fall [dict get $sta rise]]

    # Show what the 10% bound alone makes of the swap
    set compared [failure {amber::timing::compare $swapped $spice}]
    if {$compared eq "no failure"} {
        puts "  swapped, 10% bound: passes on both edges"
    } else {
        puts "  swapped, 10% bound: [join [split [lindex $compared 1] \n] {; }]"
    }

    lassign [failure {amber::timing::nearer $swapped $spice}] code message
    puts "  swapped, nearer: [join [split $message \n] {; }]"
    list $code [regexp -line {^rise path: } $message] [regexp -line {^fall path: } $message]
} -result {{AMBER TIMING} 1 1}

cleanupTests
