# Cell list reader

namespace eval amber::cells {
    variable rails {VGND VNB VPB VPWR}
    variable devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
}

proc amber::cells::fail {file line message} {
    return -code error -errorcode {AMBER CELLS} "$file:$line: $message"
}

# Split Tcl text into commands with their first line numbers
# The text is read as data, so no substitution is ever evaluated.
proc amber::cells::commands {file text first} {
    set result {}
    set pending ""
    set start $first
    set number [expr {$first - 1}]
    foreach line [split $text \n] {
        incr number
        if {$pending eq ""} {
            set start $number
            if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} {
                continue
            }
        }
        append pending $line \n
        if {![info complete $pending]} {
            continue
        }
        if {[catch {llength $pending}]} {
            fail $file $start "cannot read the command as a list"
        }
        lappend result [list $start [string trim $pending]]
        set pending ""
    }
    if {$pending ne ""} {
        fail $file $start "unfinished command"
    }
    return $result
}

# Return the default cell list
proc amber::cells::default_file {} {
    return [amber::path cells cells.tcl]
}

# Read the cell list into a dict keyed by cell name
proc amber::cells::load {{file ""}} {
    if {$file eq ""} {
        set file [default_file]
    }
    set file [file normalize $file]
    if {![file readable $file]} {
        return -code error -errorcode {AMBER CELLS} "cell list $file cannot be read"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set cells [dict create]
    foreach command [commands $file $text 1] {
        lassign $command line words
        if {[lindex $words 0] ne "cell" || [llength $words] != 3} {
            fail $file $line "expected 'cell NAME BODY', got '[lindex $words 0]'"
        }
        set name [lindex $words 1]
        if {[dict exists $cells $name]} {
            fail $file $line "cell $name is listed twice"
        }
        dict set cells $name [read_cell $file $line $name [lindex $words 2]]
    }
    if {[dict size $cells] == 0} {
        fail $file 1 "no cell is listed"
    }
    return $cells
}

# Read one cell body and check it against its netlist
proc amber::cells::read_cell {file line name body} {
    set cell [dict create name $name line $line states {} strikes {} functions {} loops {} phases {} \
        register {} arcs {} constraints {}]
    foreach command [commands $file $body $line] {
        lassign $command at words
        set words [string map {\n " "} $words]
        set verb [lindex $words 0]
        switch -- $verb {
            netlist - kind {
                if {[llength $words] != 2} {
                    fail $file $at "$verb takes one value"
                }
                dict set cell $verb [lindex $words 1]
            }
            inputs - outputs - storage {
                if {[llength $words] != 2 || [llength [lindex $words 1]] == 0} {
                    fail $file $at "$verb takes one list of node names"
                }
                dict set cell $verb [lindex $words 1]
            }
            state {
                read_state $file $at cell $words
            }
            function {
                if {[llength $words] != 3} {
                    fail $file $at "expected 'function OUTPUT EXPRESSION'"
                }
                lassign $words - output expression
                if {[dict exists $cell functions $output]} {
                    fail $file $at "function of $output is listed twice"
                }
                dict set cell functions $output [dict create text $expression line $at]
            }
            drive {
                if {[llength $words] != 2 || ![regexp {^[1-9][0-9]{0,2}$} [lindex $words 1]]} {
                    fail $file $at "drive takes one whole number from 1 to 999"
                }
                dict set cell drive [lindex $words 1]
            }
            strike {
                read_strike $file $at cell $words
            }
            loop {
                if {[llength $words] != 3 || [llength [lindex $words 2]] < 2} {
                    fail $file $at "expected 'loop NAME {NODE NODE ...}' with at least two nodes"
                }
                lassign $words - loop nodes
                if {[dict exists $cell loops $loop]} {
                    fail $file $at "loop $loop is listed twice"
                }
                dict set cell loops $loop [dict create nodes $nodes line $at]
            }
            phase {
                if {[llength $words] != 4 || [lindex $words 2] ne "-closed"} {
                    fail $file $at "expected 'phase NAME -closed {LOOP ...}'"
                }
                lassign $words - phase - closed
                if {[dict exists $cell phases $phase]} {
                    fail $file $at "phase $phase is listed twice"
                }
                dict set cell phases $phase [dict create closed $closed line $at]
            }
            register {
                read_register $file $at cell $words
            }
            constraint {
                set kinds {setup_rising hold_rising recovery_rising removal_rising setup_falling hold_falling}
                if {[llength $words] != 8 || [lindex $words 4] ne "-related" || [lindex $words 6] ne "-state"
                        || [lindex $words 1] ni $kinds || [lindex $words 3] ni {rise fall}} {
                    fail $file $at "expected 'constraint [join $kinds |] PIN rise|fall -related PIN -state STATE'"
                }
                lassign $words - kind pin edge - related - state
                dict lappend cell constraints [dict create kind $kind pin $pin edge $edge related $related state $state line $at]
            }
            pulse {
                if {[llength $words] != 5 || [lindex $words 2] ni {high low} || [lindex $words 3] ne "-state"} {
                    fail $file $at "expected 'pulse PIN high|low -state STATE'"
                }
                lassign $words - pin edge - state
                dict lappend cell constraints [dict create kind pulse pin $pin edge $edge related "" state $state line $at]
            }
            arc {
                if {[llength $words] != 7 || [lindex $words 3] ne "-state" || [lindex $words 5] ne "-type"} {
                    fail $file $at "expected 'arc PIN rise|fall -state STATE -type rising_edge|combinational|clear'"
                }
                lassign $words - pin edge - state - type
                if {$edge ni {rise fall}} {
                    fail $file $at "arc edge '$edge' is not rise or fall"
                }
                if {$type ni {rising_edge combinational clear}} {
                    fail $file $at "arc type '$type' is not rising_edge, combinational or clear"
                }
                dict lappend cell arcs [dict create pin $pin edge $edge state $state type $type line $at]
            }
            default {
                fail $file $at "unknown cell entry '$verb'"
            }
        }
    }
    foreach key {netlist kind inputs outputs storage} {
        if {![dict exists $cell $key]} {
            fail $file $line "cell $name has no $key entry"
        }
    }
    check_cell $file $line cell
    return $cell
}

proc amber::cells::read_state {file at cellvar words} {
    upvar 1 $cellvar cell
    set state [lindex $words 1]
    if {[llength $words] ni {6 8} || [lindex $words 2] ne "-inputs" || [lindex $words 4] ne "-holds"
            || ([llength $words] == 8 && [lindex $words 6] ne "-phase")} {
        fail $file $at "expected 'state NAME -inputs {PIN LEVEL ...} -holds {NODE LEVEL ...} ?-phase PHASE?'"
    }
    if {[dict exists $cell states $state]} {
        fail $file $at "state $state is listed twice"
    }
    foreach key {inputs holds} list [list [lindex $words 3] [lindex $words 5]] {
        if {[llength $list] % 2 != 0 || [llength $list] == 0} {
            fail $file $at "state $state: $key needs node and level pairs"
        }
        if {[dict size $list] * 2 != [llength $list]} {
            fail $file $at "state $state: $key names a node twice"
        }
        foreach {node level} $list {
            if {$level ni {0 1}} {
                fail $file $at "state $state: level '$level' of $node is not 0 or 1"
            }
        }
    }
    dict set cell states $state [dict create inputs [lindex $words 3] holds [lindex $words 5] phase [lindex $words 7] line $at]
}

# Read the Liberty register group of a storage cell
proc amber::cells::read_register {file at cellvar words} {
    upvar 1 $cellvar cell
    set kind [lindex $words 1]
    set options [lrange $words 2 end]
    set keys [expr {$kind eq "ff" ? {-next_state -clocked_on -clear} : {-enable -data_in}}]
    if {$kind ni {ff latch} || [llength $options] % 2 != 0 || [lsort [dict keys $options]] ne [lsort $keys]} {
        fail $file $at "expected 'register ff -next_state PIN -clocked_on PIN -clear EXPRESSION' or 'register latch -enable PIN -data_in PIN'"
    }
    if {[dict size [dict get $cell register]] > 0} {
        fail $file $at "register is listed twice"
    }
    set register [dict create kind $kind line $at]
    dict for {key value} $options {
        dict set register [string range $key 1 end] $value
    }
    dict set cell register $register
}

proc amber::cells::read_strike {file at cellvar words} {
    upvar 1 $cellvar cell
    if {[llength $words] != 5 || [lindex $words 3] ne "-expect"} {
        fail $file $at "expected 'strike STATE NODE -expect flip|hold'"
    }
    lassign $words - state nodes - expect
    if {$expect ni {flip hold}} {
        fail $file $at "strike expectation '$expect' is not flip or hold"
    }
    if {[llength $nodes] < 1 || [llength $nodes] > 2 || [llength [lsort -unique $nodes]] != [llength $nodes]} {
        fail $file $at "a strike names one node or a pair of two different nodes"
    }
    foreach strike [dict get $cell strikes] {
        if {[dict get $strike state] eq $state && [lsort [dict get $strike nodes]] eq [lsort $nodes]} {
            fail $file $at "strike $state $nodes is listed twice"
        }
    }
    dict lappend cell strikes [dict create state $state nodes $nodes expect $expect line $at]
}

# Check states, strikes and the netlist of one cell
proc amber::cells::check_cell {file line cellvar} {
    upvar 1 $cellvar cell
    CheckNetlist $file $line cell
    set looped [CheckLoops $file $cell]
    CheckStates $file $line $cell $looped
    CheckRegister $file $cell
    CheckStrikes $file $line $cell
}

# Read the netlist of a cell and check its ports, functions and storage nodes
proc amber::cells::CheckNetlist {file line cellvar} {
    upvar 1 $cellvar cell
    variable rails
    set name [dict get $cell name]

    # Read the netlist
    set path [file join [file dirname $file] [dict get $cell netlist]]
    dict set cell path $path
    if {![file readable $path]} {
        fail $file $line "netlist $path of $name cannot be read"
    }
    set netlist [read_netlist $path $name]
    dict set cell text [dict get $netlist text]
    dict set cell devices [dict get $netlist devices]

    # Check the kit port order
    set ports [concat [dict get $cell inputs] $rails [dict get $cell outputs]]
    dict set cell ports $ports
    if {[dict get $netlist ports] ne $ports} {
        fail $path [dict get $netlist line] "ports of $name are '[dict get $netlist ports]', expected '$ports' (inputs, VGND VNB VPB VPWR, outputs)"
    }

    # Check the output functions
    dict for {output entry} [dict get $cell functions] {
        if {$output ni [dict get $cell outputs]} {
            fail $file [dict get $entry line] "function names $output, which is not an output of $name"
        }
        if {[catch {expression [dict get $entry text] [dict get $cell inputs]} reason]} {
            fail $file [dict get $entry line] "function of $output: $reason"
        }
    }

    # Check that storage nodes exist
    set nodes [dict get $netlist nodes]
    foreach node [dict get $cell storage] {
        if {$node ni $nodes} {
            fail $file $line "storage node $node of $name is not in its netlist"
        }
    }
}

# Check the loops and phases of a cell and return its loop nodes
proc amber::cells::CheckLoops {file cell} {
    set name [dict get $cell name]
    set looped {}
    dict for {loop entry} [dict get $cell loops] {
        foreach node [dict get $entry nodes] {
            if {$node ni [dict get $cell storage]} {
                fail $file [dict get $entry line] "loop $loop names $node, which is not a storage node of $name"
            }
            if {$node in $looped} {
                fail $file [dict get $entry line] "loop $loop names $node, which another loop of $name holds"
            }
            lappend looped $node
        }
    }
    dict for {phase entry} [dict get $cell phases] {
        foreach loop [dict get $entry closed] {
            if {![dict exists $cell loops $loop]} {
                fail $file [dict get $entry line] "phase $phase closes loop $loop, which $name does not list"
            }
        }
    }
    return $looped
}

# Check the states of a cell
proc amber::cells::CheckStates {file line cell looped} {
    set name [dict get $cell name]
    if {[dict size [dict get $cell states]] == 0} {
        fail $file $line "cell $name has no state"
    }
    dict for {state entry} [dict get $cell states] {
        set given [lsort [dict keys [dict get $entry inputs]]]
        if {$given ne [lsort [dict get $cell inputs]]} {
            fail $file [dict get $entry line] "state $state must set every input of $name exactly once ([dict get $cell inputs])"
        }
        foreach node [dict keys [dict get $entry holds]] {
            if {$node ni [dict get $cell storage]} {
                fail $file [dict get $entry line] "state $state holds $node, which is not a storage node of $name"
            }
        }
        set phase [dict get $entry phase]
        if {[llength $looped] == 0 && $phase ne ""} {
            fail $file [dict get $entry line] "state $state names phase $phase, but $name has no loop"
        }
        if {[llength $looped] > 0} {
            if {![dict exists $cell phases $phase]} {
                fail $file [dict get $entry line] "state $state of $name needs a phase of the cell ([join [dict keys [dict get $cell phases]] {, }])"
            }
            foreach node $looped {
                if {![dict exists $entry holds $node]} {
                    fail $file [dict get $entry line] "state $state gives no level for loop node $node"
                }
            }
        }
    }
}

# Check the register group, the constraints and the sequential arcs of a cell
proc amber::cells::CheckRegister {file cell} {
    set name [dict get $cell name]
    set register [dict get $cell register]
    if {[dict size $register] > 0} {
        if {[llength [dict get $cell outputs]] != 1 || [dict size [dict get $cell functions]] > 0} {
            fail $file [dict get $register line] "a register cell has one output and no function entry, because its output is IQ"
        }
        foreach key {next_state clocked_on enable data_in} {
            if {[dict exists $register $key] && [dict get $register $key] ni [dict get $cell inputs]} {
                fail $file [dict get $register line] "register $key [dict get $register $key] is not an input of $name"
            }
        }
        if {[dict exists $register clear] && [catch {expression [dict get $register clear] [dict get $cell inputs]} reason]} {
            fail $file [dict get $register line] "register clear: $reason"
        }
    }
    foreach entry [dict get $cell constraints] {
        set at [dict get $entry line]
        if {[dict size $register] == 0} {
            fail $file $at "constraint and pulse entries belong to a cell with a register group"
        }
        foreach key {pin related} {
            set value [dict get $entry $key]
            if {$value ne "" && $value ni [dict get $cell inputs]} {
                fail $file $at "$key $value is not an input of $name"
            }
        }
        set state [dict get $entry state]
        if {![dict exists $cell states $state]} {
            fail $file $at "[dict get $entry kind] names unknown state $state of $name"
        }
        set level [dict get $cell states $state inputs [dict get $entry pin]]
        set start [dict get {rise 0 fall 1 high 0 low 1} [dict get $entry edge]]
        if {$level != $start} {
            fail $file $at "[dict get $entry kind] of [dict get $entry pin] [dict get $entry edge] starts from state $state, where [dict get $entry pin] is not at $start"
        }
    }
    foreach arc [dict get $cell arcs] {
        set at [dict get $arc line]
        set pin [dict get $arc pin]
        set state [dict get $arc state]
        if {[dict size $register] == 0} {
            fail $file $at "arc entries belong to a cell with a register group"
        }
        if {$pin ni [dict get $cell inputs]} {
            fail $file $at "arc pin $pin is not an input of $name"
        }
        if {![dict exists $cell states $state]} {
            fail $file $at "arc names unknown state $state of $name"
        }
        set start [expr {[dict get $arc edge] eq "rise" ? 0 : 1}]
        if {[dict get $cell states $state inputs $pin] != $start} {
            fail $file $at "arc $pin [dict get $arc edge] starts from state $state, where $pin is not at $start"
        }
        set output [lindex [dict get $cell outputs] 0]
        if {![dict exists $cell states $state holds $output]} {
            fail $file $at "arc from state $state: the state gives no level for $output"
        }
    }
}

# Check the strikes of a cell
proc amber::cells::CheckStrikes {file line cell} {
    set name [dict get $cell name]
    if {[llength [dict get $cell strikes]] == 0} {
        fail $file $line "cell $name has no strike"
    }
    foreach strike [dict get $cell strikes] {
        set state [dict get $strike state]
        if {![dict exists $cell states $state]} {
            fail $file [dict get $strike line] "strike names unknown state $state of $name"
        }
        foreach node [dict get $strike nodes] {
            if {![dict exists $cell states $state holds $node]} {
                fail $file [dict get $strike line] "strike on $node in state $state: the state gives no stored level for $node"
            }
        }
    }
}

# Return the loop nodes that a state writes and the loop nodes that it checks
# The loops closed in the state's phase are written, and every loop node is checked.
proc amber::cells::writes {cell state} {
    set phase [dict get $cell states $state phase]
    set written {}
    if {$phase ne ""} {
        foreach loop [dict get $cell phases $phase closed] {
            lappend written {*}[dict get $cell loops $loop nodes]
        }
    }
    set checked {}
    dict for {loop entry} [dict get $cell loops] {
        lappend checked {*}[dict get $entry nodes]
    }
    return [list $written $checked]
}

# Read a cell netlist: ports, devices and nodes
proc amber::cells::read_netlist {path name} {
    variable devices
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set ports {}
    set nodes {}
    set list {}
    set inside 0
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set verb [string tolower [lindex $words 0]]
        if {$verb eq ".subckt"} {
            if {[lindex $words 1] ne $name} {
                fail $path $number "subcircuit [lindex $words 1] is not $name"
            }
            set ports [lrange $words 2 end]
            set nodes $ports
            set inside 1
            set header $number
            continue
        }
        if {[string match .ends* $verb]} {
            set inside 0
            continue
        }
        if {!$inside} {
            fail $path $number "line outside the subcircuit of $name"
        }
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6} {
            fail $path $number "expected a device instance 'XNAME D G S B MODEL w=.. l=..'"
        }
        set model [lindex $words 5]
        if {$model ni $devices} {
            fail $path $number "device model $model is not one of $devices"
        }
        set params [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=([0-9.eE+-]+)$} $word -> key value] || ![string is double -strict $value]} {
                fail $path $number "device parameter '$word' is not KEY=NUMBER"
            }
            dict set params [string tolower $key] $value
        }
        if {![dict exists $params w] || ![dict exists $params l]} {
            fail $path $number "device [lindex $words 0] needs w and l"
        }
        lappend list [dict create name [lindex $words 0] model $model pins [lrange $words 1 4] params $params]
        foreach node [lrange $words 1 4] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    if {$header == 0} {
        fail $path 1 "no .subckt $name"
    }
    if {$inside} {
        fail $path $number "subcircuit $name has no .ends"
    }
    if {[llength $list] == 0} {
        fail $path $header "subcircuit $name has no device"
    }
    return [dict create text $text ports $ports nodes $nodes devices $list line $header]
}

# Turn a Liberty function into a Tcl expression over input levels
# Only pin names, !, &, |, ^ and parentheses are accepted, so the result is safe for expr.
proc amber::cells::expression {text inputs} {
    set result ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S} $text] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {$token ni $inputs} {
                    return -code error -errorcode {AMBER CELLS} "'$token' is not an input ($inputs)"
                }
                append result " \$level($token)"
            }
            {^&$} { append result " &&" }
            {^\|$} { append result " ||" }
            {^[!^()]$} { append result " $token" }
            default {
                return -code error -errorcode {AMBER CELLS} "'$token' is not a pin name or one of ! & | ^ ( )"
            }
        }
    }
    if {[string trim $result] eq ""} {
        return -code error -errorcode {AMBER CELLS} "the function is empty"
    }
    array set level {}
    foreach pin $inputs {
        set level($pin) 0
    }
    if {[catch {expr $result} value]} {
        return -code error -errorcode {AMBER CELLS} "'$text' is not a well-formed function"
    }
    return $result
}

# Evaluate an output function at a dict of input levels
proc amber::cells::evaluate {cell output levels} {
    set text [dict get $cell functions $output text]
    array set level $levels
    return [expr [expression $text [dict get $cell inputs]] ? 1 : 0]
}
