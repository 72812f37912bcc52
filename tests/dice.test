# DICE latch tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set dice [dict get $cells amber_dice_1]
set models [amber::qcrit::models $spec]
set fields [amber::deck::models $models]
set plan [dict get [amber::qcrit::plan $spec $cells amber_dice_1] amber_dice_1]

# Return the planned strike of the DICE latch on a node or pair in a state
proc strike_of {state nodes} {
    foreach strike $::plan {
        if {[dict get $strike state] eq $state && [dict get $strike nodes] eq $nodes} {
            return $strike
        }
    }
    error "no strike amber_dice_1 $state $nodes in the plan"
}

# Return the nominal rows of the DICE latch, read through the cache that the main job fills
proc nominal_rows {} {
    if {![info exists ::nominal]} {
        set ::nominal [amber::qcrit::run -only amber_dice_1 -out [scratch dice-nominal] -jobs 2]
    }
    return $::nominal
}

puts "dice.test: the netlist and the cell list"

test dice-netlist-1 {each loop node is pulled up by the node before it and down by the node after it, the gates write D buffered and inverted, and Q inverts X2} -body {
    set found {}
    foreach device [dict get $dice devices] {
        lassign [dict get $device pins] drain gate source
        set type [expr {[string match *nfet* [dict get $device model]] ? "n" : "p"}]
        lappend found [list $type $drain $gate $source]
    }
    set missing {}
    set ring {X1 X2 X3 X4}
    foreach node $ring before [list X4 X1 X2 X3] after [list X2 X3 X4 X1] data {DP DN DP DN} {
        foreach wanted [list [list p $node $before VPWR] [list n $node $after VGND] [list n $data GP $node] [list p $data GN $node]] {
            if {$wanted ni $found} {
                lappend missing $wanted
            }
        }
    }
    foreach wanted {{n GN GATE VGND} {p GN GATE VPWR} {n GP GN VGND} {p GP GN VPWR} {n DN D VGND} {p DN D VPWR} {n DP DN VGND} {p DP DN VPWR} {n Q X2 VGND} {p Q X2 VPWR}} {
        if {$wanted ni $found} {
            lappend missing $wanted
        }
    }
    set types [lsort -unique [lmap device [dict get $dice devices] {dict get $device model}]]
    list [llength $found] $missing $types [dict get $dice ports]
} -result {26 {} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {D GATE VGND VNB VPB VPWR Q}}

test dice-list-1 {both states list every single node and every pair once, with D opposite to Q and GATE low} -body {
    set rows {}
    foreach state {q0 q1} {
        set strikes [lmap strike $plan {
            if {[dict get $strike state] ne $state} continue
            lsort [dict get $strike nodes]
        }]
        set inputs [dict get $dice states $state inputs]
        set levels [dict get $dice states $state holds]
        lappend rows [list $state [llength $strikes] [llength [lsort -unique $strikes]] \
            [expr {[dict get $inputs D] != [dict get $levels Q]}] [dict get $inputs GATE] \
            [expr {[dict get $levels X1] == [dict get $levels Q] && [dict get $levels X2] != [dict get $levels Q]}]]
    }
    set rows
} -result {{q0 10 10 1 0 1} {q1 10 10 1 0 1}}

test dice-list-2 {every strike's mark matches the nominal run: the flip strikes flip at or below qmax/2 and the hold strikes read none} -body {
    set result [nominal_rows]
    set marks {}
    foreach row [dict get $result rows] {
        set value [dict get $row qcrit]
        set shown [expr {$value eq "none" ? "none" : "[amber::units::format_fc $value] fC"}]
        puts "  [dict get $row strike] [dict get $row state] [dict get $row expect]: $shown"
        lappend marks [list [dict get $row expect] [expr {$value eq "none" ? "none" : $value <= [dict get $spec cells amber_dice_1 qmax] / 2.0}]]
    }
    list [dict get $result errors] [lsort [lsort -unique $marks]] [llength [lsearch -all -exact $marks {flip 1}]] \
        [llength [lsearch -all -exact $marks {hold none}]]
} -result {0 {{flip 1} {hold none}} 8 12}

test dice-list-3 {at qmax every hold strike moves each struck node past VDD/2 and leaves every loop node within 10% of its level} -body {
    set vdd [dict get $spec corner supply]
    set rows {}
    foreach row [dict get [nominal_rows] rows] {
        if {[dict get $row expect] ne "hold"} {
            continue
        }
        set levels [dict get $dice states [dict get $row state] holds]
        set crossed 1
        dict for {node level} [dict get $row extreme] {
            set crossed [expr {$crossed && ([dict get $levels $node] ? $level < $vdd / 2.0 : $level > $vdd / 2.0)}]
        }
        set recovered 1
        dict for {node level} [dict get $row final] {
            set recovered [expr {$recovered && abs($level - [dict get $levels $node] * $vdd) <= 0.1 * $vdd}]
        }
        lappend rows [list [dict size [dict get $row extreme]] [dict size [dict get $row final]] $crossed $recovered]
    }
    lsort -unique $rows
} -result {{1 4 1 1} {2 4 1 1}}

puts "dice.test: a pair strike with one source's polarity reversed (one deck)"

test dice-reversed-1 {the least pair of each state with one source reversed, first or second, reads none at qmax and fails as a flip strike} -body {
    set dir [scratch dice-reversed]
    set first [dict replace [strike_of q1 {X4 X1}] polarity {sink sink}]
    set second [dict replace [strike_of q0 {X3 X4}] polarity {source source}]
    set job [amber::deck::qcrit $spec $dice [list $first $second] $fields]
    amber::kit::write_text [file join $dir deck.sp] [dict get $job deck]
    set result [lindex [amber::pool::run [list $job] -jobs 1 -cache [file join $dir cache] -runs [file join $dir run]] 0]
    set signs [regexp -all -inline -line {^  let au_amp[12] = \S+ \* au_amp$} [dict get $job deck]]
    set rows {}
    foreach strike [list $first $second] {
        set row [amber::qcrit::judge $spec amber_dice_1 $strike $result]
        puts "  [dict get $row strike] [dict get $row state] with [dict get $strike polarity]: [dict get $row qcrit], [dict get $row errors]"
        lappend rows $row
    }
    set report [amber::qcrit::report $spec $rows]
    list [lsort -unique $signs] [lmap row $rows {dict get $row qcrit}] [regexp -all -line {^ERROR amber_dice_1 (X4\+X1 q1|X3\+X4 q0): must flip but reads none \(no flip at qmax 60 fC\)$} $report]
} -result {{{  let au_amp1 = -1 * au_amp} {  let au_amp1 = 1 * au_amp} {  let au_amp2 = -1 * au_amp} {  let au_amp2 = 1 * au_amp}} {none none} 2}

puts "dice.test: hold strikes at a qmax too small to cross VDD/2 (one deck)"

test dice-weak-1 {a single-node and a pair hold strike at 1 fC are errors that name the strike and each node short of VDD/2} -body {
    set dir [scratch dice-weak]
    set kept {}
    foreach line [split [amber::kit::read_text [amber::spec::default_file]] \n] {
        if {[regexp {^strike amber_dice_1 -state q1 -node (X1|\{X1 X2\}) } $line] || ![string match "strike amber_dice_1 *" $line]} {
            lappend kept $line
        }
    }
    set text [join $kept \n]
    regsub -line {^cell amber_dice_1 .*$} $text "cell amber_dice_1 -window 1000ps -qmax 1fC -resolution 0.02fC\nqspec 0.5fC -cell amber_dice_1" text
    amber::kit::write_text [file join $dir weak.spec] $text
    set result [amber::qcrit::run -spec [file join $dir weak.spec] -only amber_dice_1 -out $dir -jobs 2]
    puts [dict get $result report]
    set named [regexp -all -inline -line {^ERROR amber_dice_1 (\S+ q1): at qmax 1 fC (X[12]) reaches only \S+ V and never crosses VDD/2 \(0\.900 V\), so the hold strike proves nothing$} [dict get $result report]]
    list [dict get $result errors] [lmap {line strike node} $named {list $strike $node}] [file exists [file join $dir replay.spice]]
} -result {3 {{{X1 q1} X1} {{X1+X2 q1} X1} {{X1+X2 q1} X2}} 0}

puts "dice.test: a loop node written just past the 10% band and just inside it (four decks of one halving)"

# Return a one-strike job whose write source puts a loop node at a level
# The node's switch opens at the strike delay, where the check reads it, because the loop pulls an
# open node back towards its rail before the check. One halving keeps the deck at three transients,
# and an echo prints the checked level.
proc band_job {strike node level} {
    set vdd [dict get $::spec corner supply]
    set qmax [dict get $::spec cells amber_dice_1 qmax]
    set job [amber::deck::qcrit $::spec $::dice [list $strike] $::fields -resolution [expr {$qmax / 2.0}]]
    set deck [dict get $job deck]
    set tag [string tolower $node]
    set held [lindex [amber::deck::switches $vdd [dict get $::spec pulse delay]] 0]

    # Make each change on one line of the deck
    foreach {pattern replacement} [list \
        "^alter vau_w_$tag dc = \\S+\$" "alter vau_w_$tag dc = [amber::deck::number $level]" \
        "^alter @vau_c_$tag\\\[pwl\\\] = .*\$" "alter @vau_c_$tag\[pwl\] = \[ $held \]" \
        "^(\\s*)(meas tran au_vhold find v\\(xdut\\.$node\\) at=\\S+)\$" "\\1\\2\n\\1echo band xdut.$node = \$\\&au_vhold"] {
        if {[regsub -all -line $pattern $deck $replacement deck] != 1} {
            error "the deck does not have one line that matches $pattern"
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

test dice-band-1 {X1 (at 1) and X4 (at 0) of q1 written 10 mV past the band fail naming the node, and 10 mV inside pass} -setup {
    set dir [file join /tmp amber-dice-band-[pid]]
    file delete -force $dir
} -body {
    set vdd [dict get $spec corner supply]
    set band [expr {0.1 * $vdd}]
    set strike [strike_of q1 {X4 X1}]
    set rows {}
    foreach node {X1 X4} {
        set stored [expr {[dict get $dice states q1 holds $node] * $vdd}]
        set toward [expr {$stored > $vdd / 2.0 ? -1 : 1}]
        foreach {side offset} [list outside [expr {$band + 0.01}] inside [expr {$band - 0.01}]] {
            set written [expr {$stored + $toward * $offset}]
            lassign [band_run [file join $dir $node $side] [band_job $strike $node $written]] outcome named level
            set where [expr {abs($level - $stored) > $band ? "outside" : "inside"}]
            puts [format "  %s q1 written at %.2f V (stored %.1f V): %.5f V at the check, %s the band, job %s%s" \
                $node $written $stored $level $where $outcome [expr {[llength $named] ? " naming $named" : ""}]]
            lappend rows [list $node $side $outcome $named $where]
        }
    }
    join $rows \n
} -cleanup {
    file delete -force $dir
} -result {X1 outside failed xdut.X1 outside
X1 inside passed {} inside
X4 outside failed xdut.X4 outside
X4 inside passed {} inside}

puts "dice.test: the least pair strike of each state through D and GATE edges (two bisection decks)"

# Bisect a pair strike in a deck that writes the state only through D and GATE
# Each input is a PWL list in picoseconds and levels. The strike comes at 400 ps, after every edge, and
# each of its two sources carries the same charge with the sign of its own polarity.
proc input_qcrit {strike inputs} {
    set vdd [dict get $::spec corner supply]
    set window [dict get $::spec cells amber_dice_1 window]
    set qmax [dict get $::spec cells amber_dice_1 qmax]
    set step [dict get $::spec timestep]
    set steps [amber::deck::steps $qmax [dict get $::spec cells amber_dice_1 resolution]]
    set rise [dict get $::spec pulse rise]
    set fall [dict get $::spec pulse fall]
    set delay 4e-10
    set stop [expr {$delay + $window}]
    set shape "$delay $rise $delay $fall"
    set held [dict get $::dice states [dict get $strike state] holds Q]
    set lines [list "* amber_dice_1 state written through D and GATE" ".include \"[lindex $::models 1]\"" ".temp 25" \
        [amber::deck::netlist_text $::dice {}] "vpwr vpwr 0 $vdd"]
    foreach pin {D GATE} {
        set points {}
        foreach {time level} [dict get $inputs $pin] {
            lappend points ${time}p [expr {$level * $vdd}]
        }
        lappend lines "v[string tolower $pin] $pin 0 PWL([join $points])"
    }
    lappend lines "xdut D GATE 0 0 vpwr vpwr Q amber_dice_1"
    set alters {}
    foreach node [dict get $strike nodes] polarity [amber::spec::polarities $strike] {
        set source istrike_[string tolower $node]
        lappend lines "$source xdut.[string tolower $node] 0 EXP(0 0 $shape)"
        lappend alters "  let amp = [expr {$polarity eq "sink" ? 1 : -1}] * charge / [expr {$fall - $rise}]" \
            "  alter @$source\[exp\] = \[ 0 \$&amp $shape \]"
    }
    lappend lines ".control" "set num_threads=1" "let lo = 0" "let hi = $qmax" "repeat $steps" "  let charge = (lo + hi) / 2" \
        {*}$alters "  tran $step [expr {$stop + $step}] 0 $step" "  meas tran vend find v(q) at=$stop" \
        "  if abs(vend - [expr {$held * $vdd}]) gt [expr {$vdd / 2.0}]" "    let hi = charge" "  else" "    let lo = charge" "  end" \
        "  destroy all" "end" "let charge = (lo + hi) / 2" "echo input_qcrit = \$&charge" ".endc" ".end"
    set dir [scratch dice-input-[dict get $strike state]]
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
        error "the input-written deck of [join [dict get $strike nodes] +] [dict get $strike state] failed:\n$output"
    }
    return $value
}

test dice-second-1 {the least pair strike of q0 and of q1, written through D and GATE, gives the switch-written Qcrit within the resolution} -body {
    set inputs {
        q0 {D {0 0 200 0 220 1} GATE {0 1 100 1 120 0}}
        q1 {D {0 1 200 1 220 0} GATE {0 1 100 1 120 0}}
    }
    set results {}
    foreach state {q0 q1} {
        set least {}
        foreach row [dict get [nominal_rows] rows] {
            if {[dict get $row state] eq $state && [dict get $row qcrit] ne "none"
                    && ($least eq "" || [dict get $row qcrit] < [dict get $least qcrit])} {
                set least $row
            }
        }
        set strike [strike_of $state [split [dict get $least strike] +]]
        set value [input_qcrit $strike [dict get $inputs $state]]
        puts [format "  %s %s: through D and GATE %.4f fC, through switches %.4f fC" [dict get $least strike] $state \
            [expr {$value * 1e15}] [expr {[dict get $least qcrit] * 1e15}]]
        lappend results [list [dict get $least strike] [expr {abs($value - [dict get $least qcrit]) <= [dict get $spec cells amber_dice_1 resolution]}]]
    }
    set results
} -result {{X3+X4 1} {X4+X1 1}}

cleanupTests
