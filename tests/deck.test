# Qcrit deck writer tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::amber_test_root tests cases deck]
set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set case_cells [amber::cells::load [file join $cases cells.tcl]]
set models [list flat [file join $cases models.spice]]
set manifests [scratch deck-manifests]

# Pin the version line so that no ngspice process is started
set amber::deck::ngspice_version ngspice-test

# Return the spec's strikes of one cell
proc spec_strikes {cell} {
    set strikes {}
    foreach strike [dict get $::spec strikes] {
        if {[dict get $strike cell] eq $cell} {
            lappend strikes $strike
        }
    }
    return $strikes
}

# Return the spec's strike of one cell and state with other fields replaced
proc spec_strike {cell state args} {
    foreach strike [spec_strikes $cell] {
        if {[dict get $strike state] eq $state} {
            return [dict merge $strike $args]
        }
    }
    error "spec_strike: no strike of $cell in state $state"
}

# Write the deck of one cell of the shipped list with a new run object
proc inv_deck {{models ""}} {
    if {$models eq ""} {
        set models $::models
    }
    set run [amber::deck::models $models $::manifests]
    return [amber::deck::qcrit $::spec [dict get $::cells amber_inv_1] [spec_strikes amber_inv_1] $run]
}

# Return the lines of the bisection block of one strike
proc strike_block {deck strike state} {
    set lines [split $deck \n]
    set first [lsearch -exact $lines "* strike $strike state $state"]
    if {$first < 0} {
        error "strike_block: no block for $strike in state $state"
    }
    set next [lsearch -regexp -start [expr {$first + 1}] $lines {^(?:\* strike |echo amber_done )}]
    if {$next < 0} {
        error "strike_block: the block for $strike in state $state has no end"
    }
    return [lrange $lines $first [expr {$next - 1}]]
}

# Return the comment lines at the head of a deck
proc header {deck} {
    set lines {}
    foreach line [split $deck \n] {
        if {[string index $line 0] ne "*"} {
            break
        }
        lappend lines $line
    }
    return $lines
}

# Return the lines of a text that match a glob pattern
proc matching {text pattern} {
    return [lsearch -all -inline -glob [split $text \n] $pattern]
}

# Read a file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file
proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy the case model files into a scratch folder and return the top file
proc scratch_models {name} {
    set dir [scratch $name]
    foreach path [glob -directory $::cases *] {
        file copy $path $dir
    }
    return [file join $dir models.spice]
}

# Return the manifest that sha256sum gives for files below the project root
proc sha256sum_manifest {files} {
    set root $::amber_test_root/
    set relative [lmap path $files {string range $path [string length $root] end}]
    set here [pwd]
    cd $::amber_test_root
    try {
        set text [exec sha256sum {*}$relative]
    } finally {
        cd $here
    }
    return $text\n
}

# List the SPICE files below a folder of the project, relative to the project root
proc spice_below {args} {
    set found {}
    set queue [list [file join {*}$args]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue folder]
        foreach item [glob -nocomplain -directory [file join $::amber_test_root $folder] *] {
            set relative [file join $folder [file tail $item]]
            if {[file isdirectory $item]} {
                lappend queue $relative
            } elseif {[file extension $item] eq ".spice"} {
                lappend found $relative
            }
        }
    }
    return $found
}

# Return the manifest line of a deck's header as sha256sum gives it for a manifest file
proc manifest_line {path} {
    return "*models-manifest [lindex [exec sha256sum $path] 0]"
}

puts "deck.test: bisection steps"

test deck-steps-1 {a ratio of exactly a power of two needs that many steps} -body {
    list [amber::deck::steps 1.0 0.125] [amber::deck::steps 64e-15 1e-15] \
        [amber::deck::steps [amber::units::parse 20.48fC charge] [amber::units::parse 0.02fC charge]] \
        [amber::deck::steps 2.0 1.0]
} -result {3 6 10 1}

test deck-steps-2 {a ratio just above a power of two needs one more step} -body {
    list [amber::deck::steps 1.0 0.1249] [amber::deck::steps 64.1e-15 1e-15] \
        [amber::deck::steps [amber::units::parse 20.49fC charge] [amber::units::parse 0.02fC charge]] \
        [amber::deck::steps 2.0 0.999]
} -result {4 7 11 2}

test deck-steps-3 {a ratio just below a power of two needs no extra step} -body {
    list [amber::deck::steps 1.0 0.1251] [amber::deck::steps 63.9e-15 1e-15]
} -result {3 6}

test deck-steps-4 {the shipped cells need the steps Python computes} -body {
    set ours {}
    set arguments {}
    dict for {cell limits} [dict get $spec cells] {
        lappend ours [amber::deck::steps [dict get $limits qmax] [dict get $limits resolution]]
        lappend arguments [dict get $limits qmax] [dict get $limits resolution]
    }
    set theirs [python_check {
import math, sys
values = [float(text) for text in sys.argv[1:]]
print(" ".join(str(math.ceil(math.log2(values[i] / values[i + 1]))) for i in range(0, len(values), 2)))
} {*}$arguments]
    list $ours [expr {$ours eq $theirs}]
} -result {{12 14 12 13 12 12 12 12} 1}

test deck-steps-5 {a resolution equal to qmax fails} -body {
    amber::deck::steps 60e-15 60e-15
} -returnCodes error -result {cannot bisect [0, 60e-15] to a resolution of 60e-15}

test deck-steps-6 {a resolution above qmax fails} -body {
    amber::deck::steps 60e-15 61e-15
} -returnCodes error -result {cannot bisect [0, 60e-15] to a resolution of 61e-15}

test deck-steps-7 {a zero resolution fails} -body {
    amber::deck::steps 60e-15 0
} -returnCodes error -result {cannot bisect [0, 60e-15] to a resolution of 0}

test deck-steps-8 {a zero qmax fails} -body {
    amber::deck::steps 0 0.02e-15
} -returnCodes error -result {cannot bisect [0, 0] to a resolution of 0.02e-15}

test deck-steps-9 {a negative resolution fails with the deck error code} -body {
    list [catch {amber::deck::steps 60e-15 -1e-15} message options] [dict get $options -errorcode]
} -result {1 {AMBER DECK}}

puts "deck.test: templates"

# Return a value for every placeholder of the main template
proc main_values {} {
    set values {}
    foreach key {CELL MODELS_KIND SECTION NGSPICE MANIFEST MODELS TEMP NETLIST VDD INPUTS PORTS SOURCES STRIKES} {
        dict set values $key [string tolower $key]
    }
    return $values
}

test deck-fill-1 {a template with every placeholder filled leaves none behind} -body {
    set text [amber::deck::fill qcrit.sp [main_values]]
    list [regexp {@[A-Z_]+@} $text] [lindex [split $text \n] 0]
} -result {0 {* amber-upset Qcrit deck for cell}}

test deck-fill-2 {an unfilled placeholder fails and is named} -body {
    amber::deck::fill qcrit.sp [dict remove [main_values] MANIFEST]
} -returnCodes error -result {template qcrit.sp: placeholder @MANIFEST@ has no value}

test deck-fill-3 {the strike template with no values fails at its first placeholder} -body {
    list [catch {amber::deck::fill qcrit_strike.sp {}} message options] $message [dict get $options -errorcode]
} -result {1 {template qcrit_strike.sp: placeholder @STRIKE@ has no value} {AMBER DECK}}

puts "deck.test: included files"

test deck-include-1 {nested relative includes are followed from each file's own folder} -body {
    set files [amber::deck::include_closure [file join $cases models.spice]]
    lmap path $files {string range $path [string length $cases/] end}
} -result {models.spice corner/tt.spice lib/devices.spice}

test deck-include-2 {a .lib line is followed into its section only} -body {
    set files [amber::deck::include_closure [file join $cases top.spice]]
    lmap path $files {string range $path [string length $cases/] end}
} -result {top.spice library.lib corner/tt.spice lib/devices.spice}

test deck-include-3 {a section given for the top file picks that section only} -body {
    set files [amber::deck::include_closure [file join $cases library.lib] ff]
    lmap path $files {string range $path [string length $cases/] end}
} -result {library.lib corner/ff.spice}

test deck-include-4 {a file reached twice is listed once} -body {
    set dir [scratch deck-include-4]
    spill [file join $dir top.spice] ".include \"a.spice\"\n.include 'b.spice'\n"
    spill [file join $dir a.spice] ".include \"common.spice\"\n"
    spill [file join $dir b.spice] ".include \"common.spice\"\n.include \"top.spice\"\n"
    spill [file join $dir common.spice] "* common\n"
    lmap path [amber::deck::include_closure [file join $dir top.spice]] {file tail $path}
} -result {top.spice a.spice b.spice common.spice}

test deck-include-5 {a missing included file fails} -body {
    set dir [scratch deck-include-5]
    spill [file join $dir top.spice] ".include \"sub/absent.spice\"\n"
    list [catch {amber::deck::include_closure [file join $dir top.spice]} message options] \
        [expr {$message eq "included file [file join $dir sub absent.spice] cannot be read"}] \
        [dict get $options -errorcode]
} -result {1 1 {AMBER DECK}}

test deck-include-6 {a missing top file fails} -body {
    set dir [scratch deck-include-6]
    amber::deck::include_closure [file join $dir absent.spice]
} -returnCodes error -match glob -result {included file */deck-include-6/absent.spice cannot be read}

test deck-include-7 {a missing file in an unused section is not read} -body {
    set dir [scratch deck-include-7]
    spill [file join $dir library.lib] ".lib tt\n.include \"tt.spice\"\n.endl tt\n.lib ss\n.include \"absent.spice\"\n.endl ss\n"
    spill [file join $dir tt.spice] "* tt\n"
    lmap path [amber::deck::include_closure [file join $dir library.lib] tt] {file tail $path}
} -result {library.lib tt.spice}

puts "deck.test: netlist text"

test deck-netlist-1 {mismatch values are added to the named instances only} -body {
    set cell [dict get $cells amber_inv_4]
    set text [amber::deck::netlist_text $cell {XMN1 {mm_vth0 0.0123456789 mm_toxe -0.02} XMP3 {mm_vth0 -0.01}}]
    set ours [split $text \n]
    set theirs [split [string trimright [dict get $cell text]] \n]
    set changed {}
    foreach mine $ours original $theirs {
        if {$mine ne $original} {
            lappend changed [string range $mine [string length $original] end]
        }
    }
    list [llength $ours] [llength $theirs] $changed
} -result {11 11 {{ mm_vth0=0.0123457 mm_toxe=-0.02} { mm_vth0=-0.01}}}

test deck-netlist-2 {no mismatch leaves the netlist as read} -body {
    set cell [dict get $cells amber_inv_4]
    expr {[amber::deck::netlist_text $cell {}] eq [string trimright [dict get $cell text]]}
} -result 1

test deck-netlist-3 {a mismatch reaches the deck} -body {
    set deck [dict get [amber::deck::qcrit $spec [dict get $cells amber_inv_1] [spec_strikes amber_inv_1] \
        [amber::deck::models $models $manifests] -mismatch {XMP0 {mm_vth0 0.015}}] deck]
    matching $deck XM*
} -result {{XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 mm_vth0=0.015}}

puts "deck.test: deck header"

test deck-header-1 {the header pins ngspice to one thread} -body {
    set deck [dict get [inv_deck] deck]
    list [lindex [header $deck] 0] [lsearch -inline -all -glob [header $deck] {\*spiceinit*}]
} -result {{* amber-upset Qcrit deck for amber_inv_1} {{*spiceinit set ngbehavior=hsa} {*spiceinit set ng_nomodcheck} {*spiceinit set num_threads=1}}}

test deck-header-2 {the header holds the hash of a manifest that lists every included file as sha256sum gives it} -body {
    set deck [dict get [inv_deck] deck]
    set files [amber::deck::include_closure [file join $cases models.spice]]
    set manifest [file join $manifests flat_models.manifest]
    list [llength [split [string trim [slurp $manifest]] \n]] \
        [expr {[slurp $manifest] eq [sha256sum_manifest $files]}] \
        [expr {[lsearch -inline -all -glob [header $deck] {\*models-manifest *}] eq [list [manifest_line $manifest]]}] \
        [lsearch -inline -all -glob [header $deck] {\*sha256 *}]
} -result {3 1 1 {}}

test deck-header-3 {the model line includes the flat file by its full path} -body {
    set deck [dict get [inv_deck] deck]
    list [expr {[lsearch -exact [split $deck \n] ".include \"[file join $cases models.spice]\""] >= 0}] \
        [lsearch -inline [header $deck] {\*models *}]
} -result {1 {*models flat models}}

test deck-header-4 {a model kind other than flat or lib fails} -body {
    inv_deck [list combined [file join $cases models.spice]]
} -returnCodes error -result {unknown model kind combined}

test deck-header-5 {a missing flat model file fails} -body {
    inv_deck [list flat [file join [scratch deck-header-5] absent.spice]]
} -returnCodes error -match glob -result {included file */deck-header-5/absent.spice cannot be read}

test deck-header-6 {a manifest folder that is a file fails} -body {
    set folder [file join [scratch deck-header-6] taken]
    spill $folder "* not a folder\n"
    amber::deck::models $models $folder
} -returnCodes error -match glob -result {*deck-header-6/taken*}

test deck-header-7 {the kit's own library is named by its full path and its manifest keeps the kit paths} -body {
    set lib [file join $cases library.lib]
    set run [amber::deck::models [list lib $lib ff] $manifests]
    list [expr {[dict get $run line] eq ".lib \"$lib\" ff"}] [dict get $run kind] [dict get $run section] \
        [lmap line [split [string trim [slurp [file join $manifests lib_ff.manifest]]] \n] {lindex $line 1}] \
        [expr {[dict get $run manifest] eq [lindex [exec sha256sum [file join $manifests lib_ff.manifest]] 0]}]
} -result {1 lib ff {tests/cases/deck/library.lib tests/cases/deck/corner/ff.spice} 1}

puts "deck.test: paths free of the checkout"

test deck-path-1 {a model file below build/models is named through the models link, and one just outside by its full path} -body {
    list [amber::deck::model_path [amber::path build models sky130_tt_mm.spice]] \
        [amber::deck::model_path [amber::path build models libs.tech combined corners tt.spice]] \
        [expr {[amber::deck::model_path [amber::path build models_old sky130_tt_mm.spice]] eq [amber::path build models_old sky130_tt_mm.spice]}] \
        [expr {[amber::deck::model_path [amber::path build models]] eq [amber::path build models]}]
} -result {models/sky130_tt_mm.spice models/libs.tech/combined/corners/tt.spice 1 1}

test deck-path-2 {a manifest names a file in the checkout from the project root, and one just outside by its full path} -body {
    list [amber::deck::manifest_path [amber::path tests cases deck models.spice]] \
        [expr {[amber::deck::manifest_path $::amber_test_root-old/models.spice] eq "$::amber_test_root-old/models.spice"}] \
        [amber::deck::manifest_path /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice]
} -result {tests/cases/deck/models.spice 1 /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice}

test deck-path-3 {a deck of the flattened tt_mm models names no path of the checkout, nor does its manifest} -body {
    set run [amber::deck::models [amber::qcrit::models $spec]]
    set deck [dict get [amber::deck::qcrit $spec [dict get $cells amber_inv_1] [spec_strikes amber_inv_1] $run] deck]
    set manifest [slurp [amber::path build models flat_sky130_tt_mm.manifest]]
    set paths [lmap line [split [string trim $manifest] \n] {lindex $line 1}]
    list [string first $::amber_test_root $deck] [string first $::amber_test_root $manifest] \
        [dict get $run line] [expr {[llength $paths] > 100}] [lindex $paths 0] \
        [expr {[lsort [lsearch -all -inline -glob $paths build/models/*]] eq [lsort [spice_below build models]]}] \
        [expr {[llength [lsearch -all -glob $paths /opt/pdk/sky130A/*]] + [llength [lsearch -all -glob $paths build/models/*]] == [llength $paths]}]
} -result {-1 -1 {.include "models/sky130_tt_mm.spice"} 1 build/models/sky130_tt_mm.spice 1 1}

puts "deck.test: deck text and key"

test deck-key-1 {the same inputs give the same deck twice} -body {
    set first [inv_deck]
    set second [inv_deck]
    list [expr {$first eq $second}] \
        [expr {[amber::pool::key [dict get $first deck]] eq [amber::pool::key [dict get $second deck]]}]
} -result {1 1}

test deck-key-2 {an edited included file changes the deck text and its key} -body {
    set top [scratch_models deck-key-2]
    set devices [file join [file dirname $top] lib devices.spice]
    set before [dict get [inv_deck [list flat $top]] deck]
    spill $devices ".model au_test_nmos nmos level=1 vto=0.46\n.model au_test_pmos pmos level=1 vto=-0.455\n"
    set after [dict get [inv_deck [list flat $top]] deck]
    set files [amber::deck::include_closure $top]
    set manifest [file join $manifests flat_models.manifest]
    list [expr {$before ne $after}] [expr {[amber::pool::key $before] ne [amber::pool::key $after]}] \
        [expr {[slurp $manifest] eq [sha256sum_manifest $files]}] \
        [expr {[lsearch -inline -all -glob [header $after] {\*models-manifest *}] eq [list [manifest_line $manifest]]}]
} -result {1 1 1 1}

test deck-key-3 {an edit of the same size within the same second changes the deck text and its key} -body {
    set top [scratch_models deck-key-3]
    set devices [file join [file dirname $top] lib devices.spice]
    set before [dict get [inv_deck [list flat $top]] deck]
    set size [file size $devices]
    set second [file mtime $devices]

    # Keep the modification second so that the edit looks like one made within it
    spill $devices "* Device cards for the deck tests\n.model au_test_nmos nmos level=1 vto=0.46\n.model au_test_pmos pmos level=1 vto=-0.46\n"
    file mtime $devices $second
    set after [dict get [inv_deck [list flat $top]] deck]
    list [expr {[file size $devices] == $size}] [expr {$before ne $after}] \
        [expr {[amber::pool::key $before] ne [amber::pool::key $after]}]
} -result {1 1 1}

test deck-key-4 {an edit of a file in an unused section leaves the deck as it was} -body {
    set top [scratch_models deck-key-4]
    set models [list flat [file join [file dirname $top] top.spice]]
    set before [dict get [inv_deck $models] deck]
    spill [file join [file dirname $top] corner ff.spice] "* Edited fast corner\n.param au_test_tox = 3.9e-9\n"
    set after [dict get [inv_deck $models] deck]
    expr {$before eq $after}
} -result 1

puts "deck.test: strike blocks"

test deck-strike-1 {a sink strike alters its source with a positive amplitude} -body {
    matching [join [strike_block [dict get [inv_deck] deck] Y a0] \n] {*au_amp1 = *}
} -result {{let au_amp1 = 0} {  let au_amp1 = 1 * au_amp} {  let au_amp1 = 1 * au_amp}}

test deck-strike-2 {a source strike alters its source with a negative amplitude} -body {
    matching [join [strike_block [dict get [inv_deck] deck] Y a1] \n] {*au_amp1 = *}
} -result {{let au_amp1 = 0} {  let au_amp1 = -1 * au_amp} {  let au_amp1 = -1 * au_amp}}

test deck-strike-3 {the integrated charge takes the sign of the strike} -body {
    set deck [dict get [inv_deck] deck]
    list [matching [join [strike_block $deck Y a0] \n] {*au_charge = *au_qint}] \
        [matching [join [strike_block $deck Y a1] \n] {*au_charge = *au_qint}]
} -result {{{  let au_charge = 1 * au_qint}} {{  let au_charge = -1 * au_qint}}}

test deck-strike-4 {the flip test is lt for a node that stores 1 and gt for 0} -body {
    set deck [dict get [inv_deck] deck]
    list [matching [join [strike_block $deck Y a0] \n] {*if au_vend *}] \
        [matching [join [strike_block $deck Y a1] \n] {*if au_vend *}]
} -result {{{  if au_vend lt 0.9}} {{  if au_vend gt 0.9}}}

test deck-strike-5 {the held level is checked before the strike} -body {
    set deck [dict get [inv_deck] deck]
    list [matching [join [strike_block $deck Y a0] \n] {*if abs(au_vpre*}] \
        [matching [join [strike_block $deck Y a1] \n] {*if abs(au_vpre*}]
} -result {{{    if abs(au_vpre - 1.8) gt 0.18}} {{    if abs(au_vpre - 0) gt 0.18}}}

test deck-strike-6 {each block drives the inputs of its state} -body {
    set deck [dict get [inv_deck] deck]
    list [matching [join [strike_block $deck Y a0] \n] {alter vau_in_*}] \
        [matching [join [strike_block $deck Y a1] \n] {alter vau_in_*}]
} -result {{{alter vau_in_a dc = 0}} {{alter vau_in_a dc = 1.8}}}

test deck-strike-7 {the bisection step count in the deck equals steps} -body {
    set result [inv_deck]
    set steps [amber::deck::steps [dict get $spec cells amber_inv_1 qmax] [dict get $spec cells amber_inv_1 resolution]]
    set block [join [strike_block [dict get $result deck] Y a0] \n]
    list $steps [dict get $result steps] [matching $block {while au_step lt *}] \
        [matching $block {*echo bracket Y a0 = $&au_lo *}]
} -result {12 12 {{while au_step lt 12}} {{  echo bracket Y a0 = $&au_lo $&au_hi 12}}}

test deck-strike-8 {the transient stops at the strike delay plus the window} -body {
    set block [join [strike_block [dict get [inv_deck] deck] Y a0] \n]
    set stop [amber::deck::number [expr {[dict get $spec pulse delay] + [dict get $spec cells amber_inv_1 window]}]]
    list $stop [matching $block "  tran * $stop *"] [matching $block "*au_vend find*"]
} -result {7e-11 {{  tran 2e-12 7e-11 0 2e-12}} {{  meas tran au_vend find v(Y) at=7e-11}}}

test deck-strike-9 {the bisection starts at qmax of the cell} -body {
    matching [join [strike_block [dict get [inv_deck] deck] Y a0] \n] {let au_hi = *}
} -result {{let au_hi = 6e-14}}

test deck-strike-10 {the port node of the inverter is struck and observed directly} -body {
    set deck [dict get [inv_deck] deck]
    list [matching $deck iau_s_*] [matching $deck vau_k_*] [matching $deck Xdut*]
} -result {{{iau_s_y Y au_n_y EXP(0 0 2e-11 5e-12 2e-11 5e-11)}} {{vau_k_y au_n_y 0 0}} {{Xdut A 0 0 au_vpwr au_vpwr Y amber_inv_1}}}

test deck-strike-11 {one expect pair per strike, in strike order} -body {
    set result [inv_deck]
    list [dict get $result expect] [dict get $result label] \
        [llength [matching [dict get $result deck] {\* strike * state *}]]
} -result {{{Y a0} {Y a1}} amber_inv_1 2}

test deck-strike-12 {the charge that the deck sets is the charge of the EXP pulse as NumPy integrates it} -body {
    set rise [dict get $spec pulse rise]
    set fall [dict get $spec pulse fall]
    set delay [dict get $spec pulse delay]
    set amplitude 1e-3
    set ours [amber::deck::strike_charge $amplitude $rise $fall]
    set theirs [python_check {
import sys
import numpy
amplitude, rise, fall, delay = (float(text) for text in sys.argv[1:])
time = numpy.linspace(0.0, delay + 40 * fall, 2000001)
after = numpy.clip(time - delay, 0.0, None)
current = numpy.where(time < delay, 0.0,
    amplitude * ((1 - numpy.exp(-after / rise)) - (1 - numpy.exp(-after / fall))))
print(numpy.trapezoid(current, time))
} $amplitude $rise $fall $delay]
    list [expr {abs($ours - $theirs) <= 1e-6 * abs($ours)}] \
        [matching [join [strike_block [dict get [inv_deck] deck] Y a0] \n] {*let au_amp = au_q*}]
} -result {1 {{  let au_amp = au_q / 4.5e-11} {  let au_amp = au_q / 4.5e-11}}}

# Count the echo lines and the done increments of each branch of a block's report
proc done_counts {block} {
    set first [lsearch -exact $block "if au_none eq 1"]
    set counts {}
    foreach branch [list [lrange $block $first end] [lrange $block [lsearch -exact -start $first $block else] end]] {
        set stop [lsearch -regexp -start 1 $branch {^(?:else|end)$}]
        set branch [lrange $branch 1 [expr {$stop - 1}]]
        set added [lsearch -inline -regexp $branch {let au_done = au_done \+}]
        lappend counts [llength [lsearch -all -glob $branch {  echo *}]] [lindex $added end]
    }
    return $counts
}

test deck-strike-13 {au_done grows by the record lines each branch echoes, two for none and three for a measured strike} -body {
    set deck [dict get [inv_deck] deck]
    list [done_counts [strike_block $deck Y a0]] [done_counts [strike_block $deck Y a1]] \
        [matching $deck {echo amber_done *}]
} -result {{2 2 3 3} {2 2 3 3} {{echo amber_done $&au_done}}}

test deck-strike-14 {the job declares the Qcrit record names and the Qcrit check of its pairs} -body {
    set result [inv_deck]
    list [dict get $result records] [dict get $result check]
} -result {{qcrit bracket charge} {amber::qcrit::check {{Y a0} {Y a1}}}}

puts "deck.test: internal nodes and pairs"

# Write the deck of the case NAND with strikes on its output, its internal node and both
proc nand_deck {} {
    set strikes [list \
        [spec_strike amber_nand2_1 b11] \
        [spec_strike amber_nand2_1 b11 nodes MID observe MID] \
        [spec_strike amber_nand2_1 b11 nodes {Y MID}]]
    return [amber::deck::qcrit $::spec [dict get $::case_cells amber_nand2_1] $strikes [amber::deck::models $::models $::manifests]]
}

test deck-node-1 {an internal storage node maps to xdut.NODE} -body {
    set deck [dict get [nand_deck] deck]
    list [matching $deck iau_s_*] [matching $deck vau_k_*] \
        [matching [join [strike_block $deck MID b11] \n] {*au_vend find*}]
} -result {{{iau_s_y Y au_n_y EXP(0 0 2e-11 5e-12 2e-11 5e-11)} {iau_s_xdut_mid xdut.MID au_n_xdut_mid EXP(0 0 2e-11 5e-12 2e-11 5e-11)}} {{vau_k_y au_n_y 0 0} {vau_k_xdut_mid au_n_xdut_mid 0 0}} {{  meas tran au_vend find v(xdut.MID) at=7e-11}}}

test deck-node-2 {a pair strike drives both sources with the same sign} -body {
    set block [join [strike_block [dict get [nand_deck] deck] Y+MID b11] \n]
    list [lrange [matching $block {*au_amp? = *}] 0 3] [lrange [matching $block {*alter @iau_s_*}] 0 1]
} -result {{{let au_amp1 = 0} {let au_amp2 = 0} {  let au_amp1 = -1 * au_amp} {  let au_amp2 = -1 * au_amp}} {{  alter @iau_s_y[exp] = [ 0 $&au_amp1 2e-11 5e-12 2e-11 5e-11 ]} {  alter @iau_s_xdut_mid[exp] = [ 0 $&au_amp2 2e-11 5e-12 2e-11 5e-11 ]}}}

test deck-node-3 {every strike block clears the sources it drove} -body {
    set block [strike_block [dict get [nand_deck] deck] Y+MID b11]
    lsearch -all -inline -glob $block {alter @iau_s_*\[ 0 0 *}
} -result {{alter @iau_s_y[exp] = [ 0 0 2e-11 5e-12 2e-11 5e-11 ]} {alter @iau_s_xdut_mid[exp] = [ 0 0 2e-11 5e-12 2e-11 5e-11 ]}}

test deck-node-4 {one expect pair per strike, with pairs joined by a plus} -body {
    set result [nand_deck]
    list [dict get $result expect] [llength [matching [dict get $result deck] {\* strike * state *}]] [dict get $result steps]
} -result {{{Y b11} {MID b11} {Y+MID b11}} 3 12}

test deck-node-5 {the NAND inputs are tied in kit port order} -body {
    set deck [dict get [nand_deck] deck]
    list [matching $deck Xdut*] [matching $deck Vau_in_*] \
        [matching [join [strike_block $deck Y b11] \n] {alter vau_in_*}]
} -result {{{Xdut A B 0 0 au_vpwr au_vpwr Y amber_nand2_1}} {{Vau_in_A A 0 0} {Vau_in_B B 0 0}} {{alter vau_in_a dc = 1.8} {alter vau_in_b dc = 1.8}}}

puts "deck.test: a copy of the project at another path (two Qcrit runs in child processes)"

# Run the Qcrit stage in a project folder and return the pool's progress lines
proc qcrit_progress {folder} {
    puts "deck.test: bin/amber-upset qcrit in $folder"
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec [info nameofexecutable] bin/amber-upset qcrit -jobs 2 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        error "the Qcrit run in $folder failed: $output"
    }
    return [regexp -all -inline -line {^qcrit: (?:cached|started|finished|failed) .*$} $output]
}

# Return the files below a folder whose text holds a string
proc files_naming {folder text} {
    set found {}
    set queue [list $folder]
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        foreach item [glob -nocomplain -directory $current * .spiceinit] {
            if {[file type $item] eq "link"} {
                lappend found $item
            } elseif {[file isdirectory $item]} {
                lappend queue $item
            } elseif {[string first $text [slurp $item]] >= 0} {
                lappend found $item
            }
        }
    }
    return $found
}

# Count the progress lines of one event
proc events {lines event} {
    return [llength [lsearch -all -glob $lines "qcrit: $event *"]]
}

test deck-copy-1 {a copy of a project at another path finds every Qcrit deck in the cache that it carries} -setup {
    set base [file join /tmp amber-copy-[pid]]
    file delete -force $base
} -body {
    set first [file join $base first]
    set second [file join $base moved elsewhere]
    copy_project $::amber_test_root $first
    set before [qcrit_progress $first]
    file mkdir [file dirname $second]
    file copy $first $second
    set after [qcrit_progress $second]
    set count [dict size [dict get $spec cells]]
    puts "deck.test: [events $before finished] decks run in the first copy, [events $after cached] cached in the second"

    # Write the checkout's own deck of amber_inv_1 with the real ngspice version
    set pinned $amber::deck::ngspice_version
    set amber::deck::ngspice_version ""
    try {
        set run [amber::deck::models [amber::qcrit::models $spec]]
        set deck [dict get [amber::deck::qcrit $spec [dict get $cells amber_inv_1] [spec_strikes amber_inv_1] $run] deck]
    } finally {
        set amber::deck::ngspice_version $pinned
    }
    set report [slurp [file join $second build qcrit report.txt]]
    list [expr {[events $before started] == $count && [events $before finished] == $count}] \
        [expr {[events $after cached] == $count && [llength $after] == $count}] \
        [regexp -line "^amber_inv_1 .* [amber::pool::key $deck]\$" $report] \
        [files_naming [file join $second build] $first] \
        [files_naming [file join $second build] $::amber_test_root]
} -cleanup {
    file delete -force $base
} -result {1 1 1 {} {}}

cleanupTests
