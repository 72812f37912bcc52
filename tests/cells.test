# Cell list reader tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::amber_test_root tests cases cells]

# Copy the case folder, edit one of its files and return the cell list path
proc variant {name file edits} {
    set dir [scratch cells-$name]
    foreach path [glob -directory $::cases *] {
        file copy $path $dir
    }
    set path [file join $dir $file]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "variant: '$from' is not in $file"
        }
        set text [string map [list $from $to] $text]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [file join $dir cells.tcl]
}

# Load a cell list and return its error code and message, with the folder shown as DIR
proc load_error {list} {
    if {![catch {amber::cells::load $list} message options]} {
        return loaded
    }
    return [list [dict get $options -errorcode] \
        [string map [list [file dirname [file normalize $list]]/ DIR/] $message]]
}

# Edit a copy of the cases and return the load error
proc variant_error {name file edits} {
    return [load_error [variant $name $file $edits]]
}

# Return the named fields of each state or strike
proc pick {entries fields} {
    set result {}
    foreach entry $entries {
        lappend result [lmap field $fields {dict get $entry $field}]
    }
    return $result
}

puts "cells.test: the shipped list"

test cells-shipped-1 {the shipped list holds eight cells in file order} -body {
    dict keys [amber::cells::load]
} -result {amber_inv_1 amber_inv_4 amber_nand2_1 amber_nor2_1 amber_buf_1 amber_dlatch_1 amber_dfrtp_1 amber_dice_1}

test cells-shipped-2 {ports follow the kit order of inputs, rails and outputs} -body {
    set cells [amber::cells::load]
    lmap name [dict keys $cells] {dict get $cells $name ports}
} -result {{A VGND VNB VPB VPWR Y} {A VGND VNB VPB VPWR Y} {A B VGND VNB VPB VPWR Y} {A B VGND VNB VPB VPWR Y} {A VGND VNB VPB VPWR Y} {D GATE VGND VNB VPB VPWR Q} {CLK D RESET_B VGND VNB VPB VPWR Q} {D GATE VGND VNB VPB VPWR Q}}

test cells-shipped-3 {device counts are 2, 8, 4, 4, 4, 14, 26 and 26} -body {
    set cells [amber::cells::load]
    lmap name [dict keys $cells] {llength [dict get $cells $name devices]}
} -result {2 8 4 4 4 14 26 26}

test cells-shipped-4 {device counts agree with a count of instance lines by Python} -body {
    set cells [amber::cells::load]
    set counted [python_check {
import sys
for path in sys.argv[1:]:
    with open(path) as netlist:
        print(sum(1 for line in netlist if line[:1] in "xX"))
} {*}[lmap name [dict keys $cells] {dict get $cells $name path}]]
    expr {[split $counted \n] eq [lmap name [dict keys $cells] {llength [dict get $cells $name devices]}]}
} -result 1

test cells-shipped-5 {a device keeps its pins, model and sizes} -body {
    set device [lindex [dict get [amber::cells::load] amber_nand2_1 devices] 0]
    list [dict get $device name] [dict get $device pins] [dict get $device model] [dict get $device params]
} -result {XMNA {Y A MID VNB} sky130_fd_pr__nfet_01v8 {w 0.65 l 0.15}}

test cells-shipped-6 {states of the inverter carry their levels and lines} -body {
    set states [dict get [amber::cells::load] amber_inv_1 states]
    lmap state [dict keys $states] {list $state {*}[dict values [dict get $states $state]]}
} -result {{a0 {A 0} {Y 1} {} 11} {a1 {A 1} {Y 0} {} 12}}

test cells-shipped-7 {strikes of the NAND carry their states, nodes, expectations and lines} -body {
    pick [dict get [amber::cells::load] amber_nand2_1 strikes] {state nodes expect line}
} -result {{b00 Y flip 43} {b01 Y flip 44} {b10 Y flip 45} {b11 Y flip 46}}

test cells-shipped-8 {cell lines, kinds and storage nodes} -body {
    set cells [amber::cells::load]
    lmap name [dict keys $cells] {
        list [dict get $cells $name line] [dict get $cells $name kind] [dict get $cells $name storage]
    }
} -result {{3 inverter Y} {17 inverter Y} {31 nand2 Y} {49 nor2 Y} {67 buffer {N Y}} {83 latch {M MB Q}} {113 flip-flop {M MB S SN Q}} {155 latch {X1 X2 X3 X4 Q}}}

test cells-shipped-9 {the default file is the shipped list} -body {
    expr {[amber::cells::load] eq [amber::cells::load [amber::cells::default_file]]}
} -result 1

puts "cells.test: the case list"

test cells-case-1 {a pair strike and an internal storage node load} -body {
    set cell [dict get [amber::cells::load [file join $cases cells.tcl]] amber_nand2_1]
    list [dict get $cell storage] [dict get $cell states b11 holds] \
        [pick [dict get $cell strikes] {state nodes expect line}]
} -result {{Y MID} {Y 0 MID 0} {{b00 Y flip 23} {b11 Y flip 24} {b11 {Y MID} hold 25}}}

test cells-case-2 {a copy with no edit loads} -body {
    load_error [variant unedited cells.tcl {}]
} -result loaded

puts "cells.test: netlist errors"

test cells-netlist-1 {a wrong port order names the netlist and its subcircuit line} -body {
    variant_error ports amber_inv_1.sp {"A VGND VNB VPB VPWR Y" "A VPWR VGND VNB VPB Y"}
} -result {{AMBER CELLS} {DIR/amber_inv_1.sp:2: ports of amber_inv_1 are 'A VPWR VGND VNB VPB Y', expected 'A VGND VNB VPB VPWR Y' (inputs, VGND VNB VPB VPWR, outputs)}}

test cells-netlist-2 {swapped inputs are a wrong port order} -body {
    variant_error inputs amber_nand2_1.sp {"amber_nand2_1 A B VGND" "amber_nand2_1 B A VGND"}
} -result {{AMBER CELLS} {DIR/amber_nand2_1.sp:2: ports of amber_nand2_1 are 'B A VGND VNB VPB VPWR Y', expected 'A B VGND VNB VPB VPWR Y' (inputs, VGND VNB VPB VPWR, outputs)}}

test cells-netlist-3 {a device model outside nfet_01v8 and pfet_01v8 fails} -body {
    variant_error model amber_inv_1.sp {"VNB sky130_fd_pr__nfet_01v8 " "VNB sky130_fd_pr__nfet_01v8_lvt "}
} -result {{AMBER CELLS} {DIR/amber_inv_1.sp:3: device model sky130_fd_pr__nfet_01v8_lvt is not one of sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}}

test cells-netlist-4 {a device without w fails} -body {
    variant_error width amber_inv_1.sp {"w=1.0 " ""}
} -result {{AMBER CELLS} {DIR/amber_inv_1.sp:4: device XMP0 needs w and l}}

test cells-netlist-5 {a device without l fails} -body {
    variant_error length amber_inv_1.sp {"w=0.65 l=0.15" "w=0.65"}
} -result {{AMBER CELLS} {DIR/amber_inv_1.sp:3: device XMN0 needs w and l}}

test cells-netlist-6 {a device parameter that is not a number fails} -body {
    variant_error number amber_inv_1.sp {"w=0.65" "w=wide"}
} -result {{AMBER CELLS} {DIR/amber_inv_1.sp:3: device parameter 'w=wide' is not KEY=NUMBER}}

test cells-netlist-7 {a storage node absent from the netlist fails at the cell line} -body {
    variant_error storage cells.tcl {"storage Y\n" "storage {Y N1}\n"}
} -result {{AMBER CELLS} {DIR/cells.tcl:3: storage node N1 of amber_inv_1 is not in its netlist}}

test cells-netlist-8 {a missing netlist file fails at the cell line} -body {
    variant_error missing cells.tcl {"netlist amber_inv_1.sp" "netlist amber_inv_2.sp"}
} -result {{AMBER CELLS} {DIR/cells.tcl:3: netlist DIR/amber_inv_2.sp of amber_inv_1 cannot be read}}

test cells-netlist-9 {a subcircuit with another name fails} -body {
    variant_error subckt amber_inv_1.sp {".subckt amber_inv_1" ".subckt amber_inv_2"}
} -result {{AMBER CELLS} {DIR/amber_inv_1.sp:2: subcircuit amber_inv_2 is not amber_inv_1}}

test cells-netlist-10 {a netlist without .ends fails} -body {
    variant_error ends amber_inv_1.sp {".ends amber_inv_1\n" ""}
} -result {{AMBER CELLS} {DIR/amber_inv_1.sp:5: subcircuit amber_inv_1 has no .ends}}

puts "cells.test: state errors"

test cells-state-1 {a state that misses an input fails at the state line} -body {
    variant_error miss cells.tcl {"state b00 -inputs {A 0 B 0}" "state b00 -inputs {A 0}"}
} -result {{AMBER CELLS} {DIR/cells.tcl:21: state b00 must set every input of amber_nand2_1 exactly once (A B)}}

test cells-state-2 {a state that repeats an input fails at the state line} -body {
    variant_error repeat cells.tcl {"state b00 -inputs {A 0 B 0}" "state b00 -inputs {A 0 B 0 A 1}"}
} -result {{AMBER CELLS} {DIR/cells.tcl:21: state b00: inputs names a node twice}}

test cells-state-3 {a state that sets a pin which is not an input fails} -body {
    variant_error extra cells.tcl {"state b00 -inputs {A 0 B 0}" "state b00 -inputs {A 0 B 0 C 1}"}
} -result {{AMBER CELLS} {DIR/cells.tcl:21: state b00 must set every input of amber_nand2_1 exactly once (A B)}}

test cells-state-4 {an input level of 2 fails} -body {
    variant_error input_level cells.tcl {"state a1 -inputs {A 1}" "state a1 -inputs {A 2}"}
} -result {{AMBER CELLS} {DIR/cells.tcl:10: state a1: level '2' of A is not 0 or 1}}

test cells-state-5 {a held level of -1 fails} -body {
    variant_error held_level cells.tcl {"-holds {Y 0}" "-holds {Y -1}"}
} -result {{AMBER CELLS} {DIR/cells.tcl:10: state a1: level '-1' of Y is not 0 or 1}}

test cells-state-6 {a level written as 1.0 fails} -body {
    variant_error decimal_level cells.tcl {"-holds {Y 1}\n    state a1" "-holds {Y 1.0}\n    state a1"}
} -result {{AMBER CELLS} {DIR/cells.tcl:9: state a0: level '1.0' of Y is not 0 or 1}}

test cells-state-7 {a held node that is not a storage node fails} -body {
    variant_error held_node cells.tcl {"-holds {Y 0 MID 0}" "-holds {Y 0 A 0}"}
} -result {{AMBER CELLS} {DIR/cells.tcl:22: state b11 holds A, which is not a storage node of amber_nand2_1}}

test cells-state-8 {a state listed twice fails} -body {
    variant_error twice cells.tcl {"state a1 -inputs {A 1}" "state a0 -inputs {A 1}"}
} -result {{AMBER CELLS} {DIR/cells.tcl:10: state a0 is listed twice}}

puts "cells.test: strike errors"

test cells-strike-1 {a strike naming an unknown state fails at the strike line} -body {
    variant_error unknown_state cells.tcl {"strike a1 Y" "strike a2 Y"}
} -result {{AMBER CELLS} {DIR/cells.tcl:12: strike names unknown state a2 of amber_inv_1}}

test cells-strike-2 {a strike on a node with no stored level in its state fails} -body {
    variant_error no_level cells.tcl {"strike b00 Y -expect flip" "strike b00 MID -expect flip"}
} -result {{AMBER CELLS} {DIR/cells.tcl:23: strike on MID in state b00: the state gives no stored level for MID}}

test cells-strike-3 {a repeated strike fails even with another expectation} -body {
    variant_error repeat cells.tcl {"strike a1 Y -expect flip" "strike a1 Y -expect flip\n    strike a1 Y -expect hold"}
} -result {{AMBER CELLS} {DIR/cells.tcl:13: strike a1 Y is listed twice}}

test cells-strike-4 {a pair repeated in the other order fails} -body {
    variant_error swapped cells.tcl {"strike b11 {Y MID} -expect hold" "strike b11 {Y MID} -expect hold\n    strike b11 {MID Y} -expect flip"}
} -match glob -result {{AMBER CELLS} {DIR/cells.tcl:26: strike b11 * is listed twice}}

test cells-strike-5 {an -expect word other than flip or hold fails} -body {
    variant_error expect cells.tcl {"strike a0 Y -expect flip" "strike a0 Y -expect flips"}
} -result {{AMBER CELLS} {DIR/cells.tcl:11: strike expectation 'flips' is not flip or hold}}

test cells-strike-6 {a misspelt -expect option fails} -body {
    variant_error option cells.tcl {"strike a0 Y -expect flip" "strike a0 Y -expects flip"}
} -result {{AMBER CELLS} {DIR/cells.tcl:11: expected 'strike STATE NODE -expect flip|hold'}}

test cells-strike-7 {a pair with equal nodes fails} -body {
    variant_error equal cells.tcl {"{Y MID} -expect" "{Y Y} -expect"}
} -result {{AMBER CELLS} {DIR/cells.tcl:25: a strike names one node or a pair of two different nodes}}

test cells-strike-8 {three struck nodes fail} -body {
    variant_error three cells.tcl {"{Y MID} -expect" "{Y MID A} -expect"}
} -result {{AMBER CELLS} {DIR/cells.tcl:25: a strike names one node or a pair of two different nodes}}

puts "cells.test: list errors"

test cells-list-1 {a missing cell list file fails} -body {
    set missing [file join [scratch cells-list-1] cells.tcl]
    list [catch {amber::cells::load $missing} message options] [dict get $options -errorcode] \
        [expr {$message eq "cell list [file normalize $missing] cannot be read"}]
} -result {1 {AMBER CELLS} 1}

test cells-list-2 {an unfinished brace fails at the line where its command starts} -body {
    variant_error brace cells.tcl {"    drive 1\n\}" "    drive 1\n"}
} -result {{AMBER CELLS} {DIR/cells.tcl:15: unfinished command}}

test cells-list-3 {an unknown cell entry fails at its line} -body {
    variant_error entry cells.tcl {"    kind inverter\n" "    kind inverter\n    height 4\n"}
} -result {{AMBER CELLS} {DIR/cells.tcl:6: unknown cell entry 'height'}}

test cells-list-4 {a cell listed twice fails at its second line} -body {
    variant_error twice cells.tcl {"cell amber_nand2_1 \{" "cell amber_inv_1 \{"}
} -result {{AMBER CELLS} {DIR/cells.tcl:15: cell amber_inv_1 is listed twice}}

test cells-list-5 {a top-level command other than cell fails} -body {
    variant_error top cells.tcl {"cell amber_nand2_1 \{" "cells amber_nand2_1 \{"}
} -result {{AMBER CELLS} {DIR/cells.tcl:15: expected 'cell NAME BODY', got 'cells'}}

test cells-list-6 {a cell without a storage entry fails at its line} -body {
    variant_error no_storage cells.tcl {"    storage Y\n" ""}
} -result {{AMBER CELLS} {DIR/cells.tcl:3: cell amber_inv_1 has no storage entry}}

test cells-list-7 {a list with only comments fails} -body {
    set file [file join [scratch cells-list-7] cells.tcl]
    set channel [open $file w]
    puts $channel "# Empty cell list"
    close $channel
    load_error $file
} -result {{AMBER CELLS} {DIR/cells.tcl:1: no cell is listed}}

puts "cells.test: the list is read as data"

test cells-data-1 {a command substitution in a netlist entry never runs} -body {
    set list [variant exec_entry cells.tcl {"netlist amber_inv_1.sp" "netlist \[exec touch ran\]"}]
    set ran [file join [file dirname $list] ran]
    list [load_error $list] [file exists $ran] [file exists [file join [pwd] ran]]
} -result {{{AMBER CELLS} {DIR/cells.tcl:4: netlist takes one value}} 0 0}

test cells-data-2 {a braced command substitution stays a literal netlist name} -body {
    set list [variant exec_literal cells.tcl {"netlist amber_inv_1.sp" "netlist {\[exec touch ran\]}"}]
    set ran [file join [file dirname $list] ran]
    list [load_error $list] [file exists $ran] [file exists [file join [pwd] ran]]
} -result {{{AMBER CELLS} {DIR/cells.tcl:3: netlist DIR/[exec touch ran] of amber_inv_1 cannot be read}} 0 0}

test cells-data-3 {a command substitution in a cell name never runs} -body {
    set list [variant exec_name cells.tcl {"cell amber_inv_1 \{" "cell \[exec touch ran\] \{"}]
    set ran [file join [file dirname $list] ran]
    list [load_error $list] [file exists $ran] [file exists [file join [pwd] ran]]
} -result {{{AMBER CELLS} {DIR/cells.tcl:3: expected 'cell NAME BODY', got 'cell'}} 0 0}

test cells-data-4 {a variable reference stays literal} -body {
    set list [variant variable cells.tcl {"kind inverter" "kind \$env(HOME)"}]
    dict get [amber::cells::load $list] amber_inv_1 kind
} -result {$env(HOME)}

# Functions and drive strength
test cells-function-1 {a function is evaluated at every input vector} -body {
    set cell [dict get [amber::cells::load [file join $cases cells.tcl]] amber_nand2_1]
    set values {}
    foreach a {0 1} {
        foreach b {0 1} {
            lappend values [amber::cells::evaluate $cell Y [list A $a B $b]]
        }
    }
    list $values [dict get $cell drive]
} -result {{1 1 1 0} 1}

test cells-function-2 {a function over a pin that is not an input fails at its line} -body {
    variant_error unknown_pin cells.tcl {{function Y !(A&B)} {function Y !(A&C)}}
} -result {{AMBER CELLS} {DIR/cells.tcl:26: function of Y: 'C' is not an input (A B)}}

test cells-function-3 {an unbalanced function fails at its line} -body {
    variant_error unbalanced cells.tcl {{function Y !(A&B)} {function Y !(A&B}}
} -result {{AMBER CELLS} {DIR/cells.tcl:26: function of Y: '!(A&B' is not a well-formed function}}

test cells-function-4 {a Tcl command in a function is refused as a token, never run} -body {
    variant_error command cells.tcl {{function Y !(A&B)} {function Y {[exit]}}}
} -result {{AMBER CELLS} {DIR/cells.tcl:26: function of Y: '[' is not a pin name or one of ! & | ^ ( )}}

test cells-function-5 {a function of an output the cell does not have fails} -body {
    variant_error no_output cells.tcl {{function Y !(A&B)} {function Z !(A&B)}}
} -result {{AMBER CELLS} {DIR/cells.tcl:26: function names Z, which is not an output of amber_nand2_1}}

test cells-drive-1 {a drive strength of 0, a fraction or 1000 fails, 999 passes} -body {
    list [variant_error drive0 cells.tcl {{drive 1} {drive 0}}] \
        [variant_error drive_fraction cells.tcl {{drive 1} {drive 1.5}}] \
        [load_error [variant drive999 cells.tcl {{drive 1} {drive 999}}]] \
        [variant_error drive1000 cells.tcl {{drive 1} {drive 1000}}]
} -result {{{AMBER CELLS} {DIR/cells.tcl:27: drive takes one whole number from 1 to 999}} {{AMBER CELLS} {DIR/cells.tcl:27: drive takes one whole number from 1 to 999}} loaded {{AMBER CELLS} {DIR/cells.tcl:27: drive takes one whole number from 1 to 999}}}

cleanupTests
