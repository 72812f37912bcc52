# Storage cell tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set models [amber::qcrit::models $spec]
set fields [amber::deck::models $models]
set plan [amber::qcrit::plan $spec $cells {amber_dlatch_1 amber_dfrtp_1}]

# Return the error code and message of a script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Return the planned strike of a cell on a node in a state
proc strike_of {name state node} {
    foreach strike [dict get $::plan $name] {
        if {[dict get $strike state] eq $state && [dict get $strike nodes] eq $node} {
            return $strike
        }
    }
    error "no strike $name $state $node in the plan"
}

# Write a cell list of the latch netlist with a body and return its load error
proc latch_list_error {name body} {
    set dir [scratch storage-list-$name]
    file copy [amber::path cells amber_dlatch_1.sp] $dir
    amber::kit::write_text [file join $dir cells.tcl] "cell amber_dlatch_1 {\n$body\n}\n"
    if {![catch {amber::cells::load [file join $dir cells.tcl]} message options]} {
        return loaded
    }
    return [string map [list $dir/ DIR/] $message]
}

# Run one deck through the pool in a scratch cache and return the error text, or passed
proc run_alone {name job} {
    set dir [scratch storage-run-$name]
    if {[catch {amber::pool::run [list $job] -jobs 1 -cache [file join $dir cache] -runs [file join $dir run]} message]} {
        return $message
    }
    return passed
}

puts "storage.test: the cell list"

test storage-list-1 {each state writes the loops closed in its phase and checks every loop node} -body {
    list [amber::cells::writes [dict get $cells amber_dlatch_1] q0] [amber::cells::writes [dict get $cells amber_dfrtp_1] l1] \
        [amber::cells::writes [dict get $cells amber_dfrtp_1] h0] [amber::cells::writes [dict get $cells amber_inv_1] a0]
} -result {{{M MB} {M MB}} {{S SN} {M MB S SN}} {{M MB} {M MB S SN}} {{} {}}}

test storage-list-2 {loops, phases and phased states that do not fit fail at their lines} -body {
    set head "    netlist amber_dlatch_1.sp\n    kind latch\n    inputs {D GATE}\n    outputs Q\n    storage {M MB Q}"
    set state "    state q0 -inputs {D 1 GATE 0} -holds {M 0 MB 1 Q 0}"
    set strike "    strike q0 M -expect flip"
    set results {}
    foreach {name body} [list \
        outside "$head\n    loop latch {M F}\n    phase low -closed latch\n$state -phase low\n$strike" \
        shared "$head\n    loop latch {M MB}\n    loop other {MB Q}\n    phase low -closed latch\n$state -phase low\n$strike" \
        unknown "$head\n    loop latch {M MB}\n    phase low -closed master\n$state -phase low\n$strike" \
        unphased "$head\n    loop latch {M MB}\n    phase low -closed latch\n$state\n$strike" \
        unlevelled "$head\n    loop latch {M MB Q}\n    phase low -closed latch\n    state q0 -inputs {D 1 GATE 0} -holds {M 0 MB 1} -phase low\n    strike q0 M -expect flip" \
        loopless "$head\n$state -phase low\n$strike" \
        single "$head\n    loop latch {M}\n    phase low -closed latch\n$state -phase low\n$strike" \
        misspelt "$head\n    loop latch {M MB}\n    phase low -closed latch\n$state -phases low\n$strike"] {
        lappend results [latch_list_error $name $body]
    }
    join $results \n
} -result {DIR/cells.tcl:7: loop latch names F, which is not a storage node of amber_dlatch_1
DIR/cells.tcl:8: loop other names MB, which another loop of amber_dlatch_1 holds
DIR/cells.tcl:8: phase low closes loop master, which amber_dlatch_1 does not list
DIR/cells.tcl:9: state q0 of amber_dlatch_1 needs a phase of the cell (low)
DIR/cells.tcl:9: state q0 gives no level for loop node Q
DIR/cells.tcl:7: state q0 names phase low, but amber_dlatch_1 has no loop
DIR/cells.tcl:7: expected 'loop NAME {NODE NODE ...}' with at least two nodes
DIR/cells.tcl:9: expected 'state NAME -inputs {PIN LEVEL ...} -holds {NODE LEVEL ...} ?-phase PHASE?'}

test storage-list-3 {register groups and sequential arcs that do not fit fail at their lines} -body {
    set head "    netlist amber_dlatch_1.sp\n    kind latch\n    inputs {D GATE}\n    outputs Q\n    storage {M MB Q}\n    loop latch {M MB}\n    phase low -closed latch"
    set state "    state q0 -inputs {D 1 GATE 0} -holds {M 0 MB 1 Q 0} -phase low\n    strike q0 M -expect flip"
    set register "    register latch -enable GATE -data_in D"
    set results {}
    foreach {name body} [list \
        kind "$head\n    register flop -enable GATE -data_in D\n$state" \
        missing "$head\n    register latch -enable GATE\n$state" \
        pin "$head\n    register latch -enable CLK -data_in D\n$state" \
        twice "$head\n$register\n$register\n$state" \
        type "$head\n$register\n$state\n    arc GATE rise -state q0 -type falling_edge" \
        level "$head\n$register\n$state\n    arc GATE fall -state q0 -type rising_edge" \
        unknown "$head\n$register\n$state\n    arc GATE rise -state q7 -type rising_edge" \
        input "$head\n$register\n$state\n    arc Q rise -state q0 -type rising_edge" \
        unregistered "$head\n$state\n    arc GATE rise -state q0 -type rising_edge"] {
        lappend results [latch_list_error $name $body]
    }
    join $results \n
} -result {DIR/cells.tcl:9: expected 'register ff -next_state PIN -clocked_on PIN -clear EXPRESSION' or 'register latch -enable PIN -data_in PIN'
DIR/cells.tcl:9: expected 'register ff -next_state PIN -clocked_on PIN -clear EXPRESSION' or 'register latch -enable PIN -data_in PIN'
DIR/cells.tcl:9: register enable CLK is not an input of amber_dlatch_1
DIR/cells.tcl:10: register is listed twice
DIR/cells.tcl:12: arc type 'falling_edge' is not rising_edge, combinational or clear
DIR/cells.tcl:12: arc GATE fall starts from state q0, where GATE is not at 1
DIR/cells.tcl:12: arc names unknown state q7 of amber_dlatch_1
DIR/cells.tcl:12: arc pin Q is not an input of amber_dlatch_1
DIR/cells.tcl:11: arc entries belong to a cell with a register group}

test storage-arcs-1 {the storage cells' arcs run from their states to the other level of Q} -body {
    set rows {}
    foreach name {amber_dlatch_1 amber_dfrtp_1} {
        foreach arc [amber::arcs::arcs [dict get $cells $name]] {
            lappend rows [list [amber::arcs::label $arc] [dict get $arc input_edge] [dict get $arc type] [dict get $arc state] [dict get $arc side]]
        }
    }
    join $rows \n
} -result {{amber_dlatch_1 GATE->Q rise} rise rising_edge q0 {D 1}
{amber_dlatch_1 GATE->Q fall} rise rising_edge q1 {D 0}
{amber_dlatch_1 D->Q rise} rise combinational t0 {GATE 1}
{amber_dlatch_1 D->Q fall} fall combinational t1 {GATE 1}
{amber_dfrtp_1 CLK->Q rise} rise rising_edge l0 {D 1 RESET_B 1}
{amber_dfrtp_1 CLK->Q fall} rise rising_edge l1 {D 0 RESET_B 1}
{amber_dfrtp_1 RESET_B->Q fall} fall clear h1 {CLK 1 D 0}}

test storage-arcs-2 {an arc deck writes its state through switches that open at 25 ps and checks every loop node and Q at the edge} -body {
    set header [amber::header::read [amber::header::kit_file]]
    set arc [lindex [amber::arcs::arcs [dict get $cells amber_dfrtp_1]] 0]
    set deck [dict get [amber::arcs::deck $spec $fields $header [dict get $cells amber_dfrtp_1] $arc {{1e-11 5e-16} {1e-10 1e-14}}] deck]
    list [regexp -all -line {^Sau_w_\S+ au_w_\S+ xdut\.\S+ au_c_\S+ 0 au_switch$} $deck] \
        [lsort [regexp -all -inline -line {^alter vau_w_\S+ dc = \S+$} $deck]] \
        [regexp -all -line {^alter @vau_c_(s|sn)\[pwl\] = \[ 0 1\.8 2\.5e-11 1\.8 2\.6e-11 0 \]$} $deck] \
        [regexp -all -line {^  echo error: state l0 is not held on \S+ before the input edge$} $deck] \
        [regexp -all -line {^meas tran au_vhold find v\(Q\) at=5e-11$} $deck]
} -result {4 {{alter vau_w_s dc = 1.8} {alter vau_w_sn dc = 0}} 2 10 2}

test storage-arcs-3 {an arc deck whose state is written wrong fails and names the node} -body {
    set header [amber::header::read [amber::header::kit_file]]
    set cell [dict get $cells amber_dfrtp_1]
    dict set cell states l0 holds SN 1
    set arc [lindex [amber::arcs::arcs $cell] 0]
    set message [run_alone arc_l0 [amber::arcs::deck $spec $fields $header $cell $arc {{1e-11 5e-16}}]]
    set named [lsort -unique [regexp -all -inline {state l0 is not held on \S+} $message]]
    puts "  CLK->Q rise from l0 with SN written at 1: $named"
    list [string match "*jobs failed*" $message] [expr {[llength $named] > 0}]
} -result {1 1}

puts "storage.test: deck text"

test storage-deck-1 {the latch deck writes both loop nodes through switches that open at half the strike delay} -body {
    set cell [dict get $cells amber_dlatch_1]
    set deck [dict get [amber::deck::qcrit $spec $cell [list [strike_of amber_dlatch_1 q0 M] [strike_of amber_dlatch_1 q1 MB]] $fields] deck]
    list [regexp -all -line {^Sau_w_(m|mb) au_w_\1 xdut\.(M|MB) au_c_\1 0 au_switch$} $deck] \
        [regexp -line {^\.model au_switch sw vt=0\.9 } $deck] \
        [regexp -all -line {^alter vau_w_m dc = 0$} $deck] [regexp -all -line {^alter vau_w_mb dc = 1\.8$} $deck] \
        [regexp -all -line {^alter vau_w_m dc = 1\.8$} $deck] [regexp -all -line {^alter vau_w_mb dc = 0$} $deck] \
        [regexp -all -line {^alter @vau_c_mb\[pwl\] = \[ 0 1\.8 1e-11 1\.8 1\.1e-11 0 \]$} $deck] \
        [regexp -all -line {^      echo error: state q[01] is not held on xdut\.(M|MB) before the strike$} $deck]
} -result {2 1 1 1 1 1 2 4}

test storage-deck-2 {a flip-flop state writes only the loop that its phase closes, and an inverter deck has no switch} -body {
    set cell [dict get $cells amber_dfrtp_1]
    set deck [dict get [amber::deck::qcrit $spec $cell [list [strike_of amber_dfrtp_1 l0 S]] $fields] deck]
    set inverter [dict get [amber::deck::qcrit $spec [dict get $cells amber_inv_1] \
        [dict get [amber::qcrit::plan $spec $cells amber_inv_1] amber_inv_1] $fields] deck]
    list [lsort [regexp -all -inline -line {^alter vau_w_\S+ dc = \S+$} $deck]] \
        [lsort [regexp -all -inline -line {^alter @vau_c_\S+\[pwl\] = \[ 0 0 } $deck]] \
        [regexp -all -line {^      echo error: state l0 is not held on} $deck] [string match *au_switch* $inverter]
} -result {{{alter vau_w_s dc = 1.8} {alter vau_w_sn dc = 0}} {{alter @vau_c_m[pwl] = [ 0 0 } {alter @vau_c_mb[pwl] = [ 0 0 }} 5 0}

puts "storage.test: a state written with a wrong level (three single-strike decks)"

test storage-state-1 {a wrong level on one written loop node fails the job and names a node of that loop, for the latch and in each phase} -body {
    set results {}
    foreach {name state node level loop} {
        amber_dlatch_1 q0 M 1 {M MB}
        amber_dfrtp_1 l0 S 0 {S SN}
        amber_dfrtp_1 h0 M 1 {M MB}
    } {
        set cell [dict get $cells $name]
        dict set cell states $state holds $node $level
        set job [amber::deck::qcrit $spec $cell [list [strike_of $name $state $node]] $fields]
        set message [run_alone $name-$state $job]
        set named [regexp -all -inline "state $state is not held on xdut\\.(?:[join $loop |]) " $message]
        puts "  $name $state with $node at $level: [llength $named] error line(s) naming its loop: $named"
        lappend results [expr {[string match "*jobs failed*" $message] && [llength $named] > 0}]
    }
    set results
} -result {1 1 1}

test storage-state-2 {a wrong level on a loop node that the phase leaves open fails on exactly that node} -body {
    set cell [dict get $cells amber_dfrtp_1]
    dict set cell states l1 holds M 1
    set message [run_alone dfrtp_open [amber::deck::qcrit $spec $cell [list [strike_of amber_dfrtp_1 l1 SN]] $fields]]
    set named [lsort -unique [regexp -all -inline {is not held on \S+} $message]]
    puts "  amber_dfrtp_1 l1 with the open master at M = 1: $named"
    set named
} -result {{is not held on xdut.M}}

puts "storage.test: a loop node written just past the 10% band and just inside it (six decks of one halving)"

# Return a one-strike job whose write source puts a loop node at a level
# The node's switch opens at the strike delay, where the check reads it, instead of at half the delay,
# because the loop pulls an open node back towards its rail before the check (to 0.078 V from 0.19 V
# on M of the latch). One halving keeps the deck at three transients, and an echo prints the checked level.
proc band_job {name state node level} {
    set vdd [dict get $::spec corner supply]
    set qmax [dict get $::spec cells $name qmax]
    set job [amber::deck::qcrit $::spec [dict get $::cells $name] [list [strike_of $name $state $node]] $::fields \
        -resolution [expr {$qmax / 2.0}]]
    set deck [dict get $job deck]
    set tag [string tolower $node]
    set held [lindex [amber::deck::switches $vdd [dict get $::spec pulse delay]] 0]

    # Make each change on one line of the deck
    foreach {pattern replacement} [list \
        "^alter vau_w_$tag dc = \\S+\$" "alter vau_w_$tag dc = [amber::deck::number $level]" \
        "^alter @vau_c_$tag\\\[pwl\\\] = .*\$" "alter @vau_c_$tag\[pwl\] = \[ $held \]" \
        "^(\\s*)(meas tran au_vhold find v\\(xdut\\.$node\\) at=\\S+)\$" "\\1\\2\n\\1echo band xdut.$node = \$\\&au_vhold"] {
        if {[regsub -all -line $pattern $deck $replacement deck] != 1} {
            error "the deck of $name $state does not have one line that matches $pattern"
        }
    }
    dict set job deck $deck
    return $job
}

# Run a job through the pool below a folder and return its outcome, the nodes that its error lines name and the checked level
proc band_run {dir job} {
    set key [amber::pool::key [dict get $job deck]]
    set outcome passed
    set folder cache
    if {[catch {amber::pool::run [list $job] -jobs 1 -cache [file join $dir cache] -runs [file join $dir run]} message]} {
        if {![string match "pool: 1 of 1 jobs failed\n*" $message]} {
            error $message
        }
        set outcome failed
        set folder run
    }
    set log [amber::kit::read_text [file join $dir $folder $key out.log]]
    if {![regexp -line {^band \S+ = (\S+)$} $log -> level] || ![string is double -strict $level]} {
        error "the deck printed no level at the check:\n$log"
    }
    set named {}
    foreach {line node} [regexp -all -inline -line {^error: state \S+ is not held on (\S+) before the strike$} $log] {
        lappend named $node
    }
    return [list $outcome [lsort -unique $named] $level]
}

# Write one loop node 10 mV past the band and 10 mV inside it, and return what each deck gave
# The margin is far above the drop across the closed 10 ohm switch, which left the node within 0.4 mV of its source.
proc band_pair {dir name state node} {
    set vdd [dict get $::spec corner supply]
    set band [expr {0.1 * $vdd}]
    set stored [expr {[dict get $::cells $name states $state holds $node] * $vdd}]
    set toward [expr {$stored > $vdd / 2.0 ? -1 : 1}]
    set rows {}
    foreach {side offset} [list outside [expr {$band + 0.01}] inside [expr {$band - 0.01}]] {
        set started [clock milliseconds]
        set written [expr {$stored + $toward * $offset}]
        lassign [band_run [file join $dir $side] [band_job $name $state $node $written]] outcome named level
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        set where [expr {abs($level - $stored) > $band ? "outside" : "inside"}]
        puts [format "  %s %s %s written at %.2f V (stored %.1f V): %.5f V at the check, %s the band, job %s%s in %.2f s" \
            $name $state $node $written $stored $level $where $outcome [expr {[llength $named] ? " naming $named" : ""}] $seconds]
        lappend rows [list $side $outcome $named $where]
    }
    return $rows
}

test storage-band-1 {a latch loop node just past the band fails naming it, and just inside passes} -setup {
    set dir [file join /tmp amber-band-[pid]]
    file delete -force $dir
} -body {
    band_pair $dir amber_dlatch_1 q0 M
} -cleanup {
    file delete -force $dir
} -result {{outside failed xdut.M outside} {inside passed {} inside}}

test storage-band-2 {a slave loop node of the flip-flop with CLK low just past the band fails naming it, and just inside passes} -setup {
    set dir [file join /tmp amber-band-[pid]]
    file delete -force $dir
} -body {
    band_pair $dir amber_dfrtp_1 l0 S
} -cleanup {
    file delete -force $dir
} -result {{outside failed xdut.S outside} {inside passed {} inside}}

test storage-band-3 {a master loop node of the flip-flop with CLK high just past the band fails naming it, and just inside passes} -setup {
    set dir [file join /tmp amber-band-[pid]]
    file delete -force $dir
} -body {
    band_pair $dir amber_dfrtp_1 h0 M
} -cleanup {
    file delete -force $dir
} -result {{outside failed xdut.M outside} {inside passed {} inside}}

puts "storage.test: the state written through the cells' own inputs (three bisection decks)"

# Bisect one strike in a deck that writes the state only through the cell's inputs
# Each input is a PWL list in picoseconds and volts. The strike comes at 400 ps, after every edge.
proc input_qcrit {name node polarity observe held inputs} {
    set cell [dict get $::cells $name]
    set vdd [dict get $::spec corner supply]
    set window [dict get $::spec cells $name window]
    set qmax [dict get $::spec cells $name qmax]
    set steps [amber::deck::steps $qmax [dict get $::spec cells $name resolution]]
    set rise [dict get $::spec pulse rise]
    set fall [dict get $::spec pulse fall]
    set delay 4e-10
    set stop [expr {$delay + $window}]
    set shape "$delay $rise $delay $fall"
    set lines [list "* $name state written through its inputs" ".include \"[lindex $::models 1]\"" ".temp 25" \
        [amber::deck::netlist_text $cell {}] "vpwr vpwr 0 $vdd"]
    foreach pin [dict get $cell inputs] {
        set points {}
        foreach {time level} [dict get $inputs $pin] {
            lappend points ${time}p [expr {$level * $vdd}]
        }
        lappend lines "v[string tolower $pin] $pin 0 PWL([join $points])"
    }
    lappend lines "xdut [join [dict get $cell inputs]] 0 0 vpwr vpwr [join [dict get $cell outputs]] $name"
    set sign [expr {$polarity eq "sink" ? 1 : -1}]
    lappend lines "istrike xdut.[string tolower $node] 0 EXP(0 0 $shape)" ".control" "set num_threads=1" \
        "let lo = 0" "let hi = $qmax" "repeat $steps" "  let charge = (lo + hi) / 2" \
        "  let amp = $sign * charge / [expr {$fall - $rise}]" "  alter @istrike\[exp\] = \[ 0 \$&amp $shape \]" \
        "  tran [dict get $::spec timestep] [expr {$stop + [dict get $::spec timestep]}] 0 [dict get $::spec timestep]" \
        "  meas tran vend find v([string tolower $observe]) at=$stop" \
        "  if abs(vend - [expr {$held * $vdd}]) gt [expr {$vdd / 2.0}]" "    let hi = charge" "  else" "    let lo = charge" "  end" \
        "  destroy all" "end" "let charge = (lo + hi) / 2" "echo input_qcrit = \$&charge" ".endc" ".end"
    set dir [scratch storage-input-$name-$node]
    amber::kit::write_text [file join $dir deck.sp] [join $lines \n]\n
    amber::kit::write_text [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set here [pwd]
    cd $dir
    try {
        catch {exec ngspice -b deck.sp 2>@1} output
    } finally {
        cd $here
    }
    if {![regexp -line {^input_qcrit = (\S+)$} $output -> value] || [regexp -line {^Error} $output]} {
        error "the input-written deck of $name $node failed:\n$output"
    }
    return $value
}

test storage-second-1 {a state written through GATE, RESET_B or a CLK edge gives the switch-written Qcrit within the resolution} -body {
    set measured [amber::qcrit::run -only {amber_dlatch_1 amber_dfrtp_1} -out [scratch storage-nominal] -jobs 2]
    set results {}
    foreach {name state node inputs} {
        amber_dlatch_1 q0 M {D {0 0 200 0 220 1} GATE {0 1 100 1 120 0}}
        amber_dfrtp_1 l0 S {CLK {0 0} D {0 1} RESET_B {0 0 100 0 120 1}}
        amber_dfrtp_1 h0 M {CLK {0 0 100 0 120 1} D {0 0 200 0 220 1} RESET_B {0 1}}
    } {
        set strike [strike_of $name $state $node]
        set held [dict get $cells $name states $state holds Q]
        set value [input_qcrit $name $node [dict get $strike polarity] Q $held $inputs]
        foreach row [dict get $measured rows] {
            if {[dict get $row cell] eq $name && [dict get $row strike] eq $node && [dict get $row state] eq $state} {
                set switched [dict get $row qcrit]
            }
        }
        puts [format "  %s %s %s: through the inputs %.4f fC, through switches %.4f fC" $name $node $state \
            [expr {$value * 1e15}] [expr {$switched * 1e15}]]
        lappend results [expr {abs($value - $switched) <= [dict get $spec cells $name resolution]}]
    }
    set results
} -result {1 1 1}

puts "storage.test: the window, through the replay benches at the decks' own step"

# Run a replay bench with plain ngspice at a window and return its printed figures
# The bench's $ROOT becomes a scratch folder with the main job's replay values, the window replaced,
# and each pattern of changes replaced in those values on exactly one line.
proc replay_figures {name window {changes {}}} {
    set source [amber::path build qcrit replay.spice]
    if {![file isfile $source]} {
        error "$source is missing; run bin/amber-upset run first"
    }
    set root [scratch storage-window-$name-[format %g [expr {$window * 1e12}]]-[incr ::replay_runs]]
    file mkdir [file join $root build qcrit]
    set replay [amber::kit::read_text $source]
    if {![regsub -line "^\\.param au_window_$name = .*\$" $replay ".param au_window_$name = $window" replay]} {
        error "$source has no window of $name"
    }
    foreach {pattern replacement} $changes {
        if {[regsub -all -line $pattern $replay $replacement replay] != 1} {
            error "$source has not exactly one line that matches $pattern"
        }
    }
    amber::kit::write_text [file join $root build qcrit replay.spice] $replay
    set text [amber::kit::read_text [amber::path benches replay_$name.sp]]
    set step [amber::deck::number [dict get $::spec timestep]]
    set body [string map [list {$ROOT} $root {.tran 0.1p {tstop + 1p} 0 0.1p} ".tran $step {tstop + 1p} 0 $step"] \
        [join [lrange [split $text \n] 1 end] \n]]
    set deck [list "* replay bench of $name at a window of $window" ".include \"[lindex $::models 1]\"" ".temp 25" \
        ".param vdd=[dict get $::spec corner supply]" [amber::deck::netlist_text [dict get $::cells $name] {}] $body]
    amber::kit::write_text [file join $root deck.sp] [join $deck \n]
    amber::kit::write_text [file join $root .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set here [pwd]
    cd $root
    try {
        catch {exec ngspice -b deck.sp 2>@1} output
    } finally {
        cd $here
    }
    set figures {}
    foreach {line figure value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $output] {
        dict set figures $figure $value
    }
    if {[regexp -nocase -line {^Error} $output] || [dict size $figures] == 0} {
        error "the replay bench of $name failed:\n$output"
    }
    return $figures
}

test storage-window-1 {at Qcrit(1 + d) Q is still flipped at four times the window, and at Qcrit(1 - d) Q is within 10% of its rail at the window} -body {
    set vdd [dict get $spec corner supply]
    set results {}
    foreach name {amber_dlatch_1 amber_dfrtp_1} {
        set window [dict get $spec cells $name window]
        set short [replay_figures $name $window]
        set long [replay_figures $name [expr {4 * $window}]]
        foreach strike [dict get $plan $name] {
            set key [string tolower "[dict get $strike nodes]_[dict get $strike state]"]
            set rail [expr {[dict get $cells $name states [dict get $strike state] holds Q] * $vdd}]
            set low [dict get $short v_${key}_lo]
            puts [format "  %s %s: Q %.4g V at the window after Qcrit(1 - d), flipped %s at four windows after Qcrit(1 + d)" \
                $name $key $low [dict get $long ${key}_hi_flipped]]
            lappend results [expr {abs($low - $rail) <= 0.1 * $vdd && [dict get $long ${key}_hi_flipped] == 1}]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

puts "storage.test: the DICE replay bench against its signoff rows (nine bench runs)"

# Return the DICE latch's nominal rows, read through the cache that the main job fills
proc dice_nominal {} {
    if {![info exists ::dice_nominal]} {
        set ::dice_nominal [dict get [amber::qcrit::run -only amber_dice_1 -out [scratch storage-dice-nominal] -jobs 2] rows]
    }
    return $::dice_nominal
}

# Return the figure key of a nominal row (X4+X1 in q1 is x4_x1_q1)
proc dice_key {row} {
    return [string tolower "[string map {+ _} [dict get $row strike]]_[dict get $row state]"]
}

# Return the [[spec]] rows of a bench in signoff/amber.toml as a dict of name to figure, bound and limit
proc bench_rows {bench} {
    set text [amber::kit::read_text [amber::path signoff amber.toml]]
    set rows {}
    foreach block [lrange [split [string map [list "\n\[\[" \x01] $text] \x01] 1 end] {
        if {![string match "spec\]\]*" $block] || ![regexp -line "^figure = \"$bench\\.(\\w+)\"\$" $block -> figure]} {
            continue
        }
        set bounds [regexp -all -inline -line {^(min|max) = (\S+)$} $block]
        if {![regexp -line {^name = "(\w+)"$} $block -> name] || [llength $bounds] != 3
                || ![string is double -strict [lindex $bounds 2]]} {
            error "a row of $bench has no name or not exactly one numeric bound:\n$block"
        }
        dict set rows $name [lrange $bounds 1 2]
        dict lappend rows $name $figure
    }
    return $rows
}

# Judge rows on a bench's figures and return the names of the rows that fail
# A row whose figure was not printed, or is not a number, fails.
proc failing_rows {rows figures} {
    set failing {}
    dict for {name row} $rows {
        lassign $row bound limit figure
        if {![dict exists $figures $figure] || ![string is double -strict [dict get $figures $figure]]} {
            lappend failing $name
            continue
        }
        set value [dict get $figures $figure]
        if {$bound eq "min" ? $value < $limit : $value > $limit} {
            lappend failing $name
        }
    }
    return $failing
}

set dice_bench replay_amber_dice_1
set dice_window [dict get $spec cells amber_dice_1 window]

test storage-dice-1 {every DICE strike has its rows: two a flip strike, and a crossing on each struck node and a recovery on each loop node a hold strike} -body {
    set wanted {}
    foreach row [dice_nominal] {
        set key [dice_key $row]
        if {[dict get $row expect] eq "flip"} {
            dict set wanted qcrit_amber_dice_1_${key}_below [list max 0.5 ${key}_lo_flipped]
            dict set wanted qcrit_amber_dice_1_${key}_above [list min 0.5 ${key}_hi_flipped]
            continue
        }
        foreach node [split [dict get $row strike] +] {
            set node [string tolower $node]
            dict set wanted qcrit_amber_dice_1_${key}_${node}_crossing [list min 0 ${key}_${node}_crossing]
        }
        foreach node {x1 x2 x3 x4} {
            dict set wanted qcrit_amber_dice_1_${key}_${node}_recovery [list max 0.1 ${key}_${node}_offset]
        }
    }
    set rows [bench_rows $dice_bench]
    set differ {}
    foreach name [lsort -unique [concat [dict keys $wanted] [dict keys $rows]]] {
        set have [expr {[dict exists $rows $name] ? [dict get $rows $name] : "none"}]
        set want [expr {[dict exists $wanted $name] ? [dict get $wanted $name] : "none"}]
        if {$have ne $want && !([llength $have] == 3 && [llength $want] == 3
                && [lindex $have 0] eq [lindex $want 0] && [lindex $have 1] == [lindex $want 1] && [lindex $have 2] eq [lindex $want 2])} {
            lappend differ "$name: rows $have, wanted $want"
        }
    }
    puts "  [dict size $rows] rows of $dice_bench, [dict size $wanted] wanted"
    list [dict size $rows] $differ
} -result {80 {}}

test storage-dice-2 {at the decks' own step every DICE row passes, and each hold figure matches the qcrit stage's records} -body {
    set vdd [dict get $spec corner supply]
    set figures [replay_figures amber_dice_1 $dice_window]
    set apart {}
    foreach row [dice_nominal] {
        if {[dict get $row expect] ne "hold"} {
            continue
        }
        set key [dice_key $row]
        set levels [dict get $cells amber_dice_1 states [dict get $row state] holds]
        set shown {}
        dict for {node extreme} [dict get $row extreme] {
            set beyond [expr {[dict get $levels $node] ? $vdd / 2.0 - $extreme : $extreme - $vdd / 2.0}]
            set figure [dict get $figures ${key}_[string tolower $node]_crossing]
            lappend shown [format "%s crossing %.3f V (records %.3f V)" $node $figure $beyond]
            if {abs($figure - $beyond) > 0.05} {
                lappend apart "$key $node crossing"
            }
        }
        dict for {node final} [dict get $row final] {
            set offset [expr {abs($final - [dict get $levels $node] * $vdd) / $vdd}]
            set figure [dict get $figures ${key}_[string tolower $node]_offset]
            if {abs($figure - $offset) > 0.005} {
                lappend apart "$key $node offset"
            }
        }
        puts "  [dict get $row strike] [dict get $row state]: [join $shown {, }]"
    }
    list [failing_rows [bench_rows $dice_bench] $figures] $apart
} -result {{} {}}

test storage-dice-3 {with the hold strikes at 1 fC every crossing row fails and no other row} -body {
    set figures [replay_figures amber_dice_1 $dice_window {{^\.param au_qmax_amber_dice_1 = .*$} {.param au_qmax_amber_dice_1 = 1}}]
    set failing [failing_rows [bench_rows $dice_bench] $figures]
    foreach name [lsearch -all -inline $failing *_crossing] {
        puts [format "  %s: %.3f V" $name [dict get $figures [string map {qcrit_amber_dice_1_ {}} $name]]]
    }
    list [llength $failing] [llength [lsearch -all -inline -not $failing *_crossing]]
} -result {16 0}

test storage-dice-4 {with the window cut to 30 ps the recovery row of every struck node fails} -body {
    set figures [replay_figures amber_dice_1 30e-12]
    set failing [failing_rows [bench_rows $dice_bench] $figures]
    set kept {}
    foreach row [dice_nominal] {
        if {[dict get $row expect] ne "hold"} {
            continue
        }
        foreach node [split [dict get $row strike] +] {
            set name qcrit_amber_dice_1_[dice_key $row]_[string tolower $node]_recovery
            if {$name ni $failing} {
                lappend kept $name
            }
        }
    }
    puts "  [llength $failing] rows fail: [join $failing {, }]"
    set kept
} -result {}

test storage-dice-5 {a missing or garbled replay value fails the bench, and a Qcrit written with a unit fails its flip row} -body {
    set results {}
    foreach {label changes} {
        {no qmax} {{^\.param au_qmax_amber_dice_1 = .*\n} {}}
        {qmax sixty} {{^(\.param au_qmax_amber_dice_1 =) .*$} {\1 sixty}}
        {no Qcrit of X4+X1 q1} {{^\.param q_amber_dice_1_x4_x1_q1 = .*\n} {}}
    } {
        set outcome [expr {[catch {replay_figures amber_dice_1 $dice_window $changes} message] ? "failed" : "ran"}]
        puts "  $label: $outcome"
        lappend results [list $outcome [string match "the replay bench of amber_dice_1 failed:*" $message]]
    }
    set figures [replay_figures amber_dice_1 $dice_window {{^(\.param q_amber_dice_1_x4_x1_q1 = \S+)$} {\1f}}]
    set failing [failing_rows [bench_rows $dice_bench] $figures]
    puts "  X4+X1 q1 written in fC with an f suffix: [join $failing {, }]"
    lappend results $failing
} -result {{failed 1} {failed 1} {failed 1} qcrit_amber_dice_1_x4_x1_q1_above}

test storage-window-2 {on the DICE latch, at Qcrit(1 + d) Q is still flipped at four times the window, and at Qcrit(1 - d) Q is within 10% of its rail at the window} -body {
    set vdd [dict get $spec corner supply]
    set short [replay_figures amber_dice_1 $dice_window]
    set long [replay_figures amber_dice_1 [expr {4 * $dice_window}]]
    set results {}
    foreach row [dice_nominal] {
        if {[dict get $row expect] ne "flip"} {
            continue
        }
        set key [dice_key $row]
        set rail [expr {[dict get $cells amber_dice_1 states [dict get $row state] holds Q] * $vdd}]
        set low [dict get $short v_${key}_lo]
        puts [format "  amber_dice_1 %s: Q %.4g V at the window after Qcrit(1 - d), flipped %s at four windows after Qcrit(1 + d)" \
            $key $low [dict get $long ${key}_hi_flipped]]
        lappend results [expr {abs($low - $rail) <= 0.1 * $vdd && [dict get $long ${key}_hi_flipped] == 1}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

puts "storage.test: a strike that reads none at qmax"

test storage-none-1 {a latch strike above a lowered qmax reads none and fails as a flip strike} -body {
    set dir [scratch storage-none]
    set text [amber::kit::read_text [amber::spec::default_file]]
    regsub -line {^cell amber_dlatch_1 .*$} $text {cell amber_dlatch_1 -window 500ps -qmax 14fC -resolution 0.02fC} text
    amber::kit::write_text [file join $dir low.spec] $text
    set result [amber::qcrit::run -spec [file join $dir low.spec] -only amber_dlatch_1 -out $dir -jobs 2]
    set rows {}
    foreach row [dict get $result rows] {
        lappend rows [list [dict get $row strike] [dict get $row state] [expr {[dict get $row qcrit] eq "none" ? "none" : "value"}]]
    }
    puts [dict get $result report]
    list [dict get $result errors] $rows [regexp -all {must flip but reads none} [dict get $result report]] \
        [file exists [file join $dir replay.spice]]
} -result {3 {{M q0 value} {MB q0 none} {M q1 value} {MB q1 none}} 2 0}

cleanupTests
