# Qcrit deck writer

namespace eval amber::deck {
    variable ngspice_version ""
}

proc amber::deck::fail {message} {
    return -code error -errorcode {AMBER DECK} $message
}

# Read a template and fill its placeholders
proc amber::deck::fill {name values} {
    set path [amber::path templates $name]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set map {}
    dict for {key value} $values {
        lappend map @${key}@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text left]} {
        fail "template $name: placeholder $left has no value"
    }
    return $text
}

# Format a number for a SPICE deck
proc amber::deck::number {value} {
    return [format %.6g $value]
}

# Return the ngspice version line once per process
proc amber::deck::ngspice_version {} {
    variable ngspice_version
    if {$ngspice_version eq ""} {
        if {[auto_execok ngspice] eq ""} {
            fail "ngspice is not on PATH"
        }
        catch {exec ngspice -v 2>@1} output
        if {![regexp {ngspice-(\S+)} $output -> version]} {
            fail "cannot read the ngspice version from: $output"
        }
        set ngspice_version ngspice-$version
    }
    return $ngspice_version
}

# List every file that a model file includes, itself first
# A `.lib FILE SECTION` line is followed into that section only.
proc amber::deck::include_closure {path {section ""}} {
    set seen [list]
    set queue [list [list [file normalize $path] $section]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue item]
        lassign $item file part
        if {[lsearch -exact $seen $file] < 0} {
            lappend seen $file
        }
        if {![file readable $file]} {
            fail "included file $file cannot be read"
        }
        set channel [open $file r]
        set lines [split [read $channel] \n]
        close $channel
        set inside [expr {$part eq ""}]
        foreach line $lines {
            if {[string index [string trimleft $line] 0] ne "."} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            set verb [string tolower [lindex $words 0]]
            if {$part ne ""} {
                if {$verb eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $part} {
                    set inside 1
                    continue
                }
                if {$verb eq ".endl"} {
                    set inside 0
                    continue
                }
            }
            if {!$inside} {
                continue
            }
            if {$verb eq ".include" || ($verb eq ".lib" && [llength $words] == 3)} {
                set target [string trim [lindex $words 1] {"'}]
                if {[file pathtype $target] ne "absolute"} {
                    set target [file join [file dirname $file] $target]
                }
                set target [file normalize $target]
                set sub [expr {$verb eq ".lib" ? [lindex $words 2] : ""}]
                if {[lsearch -exact $seen $target] < 0 || $sub ne ""} {
                    lappend queue [list $target $sub]
                }
            }
        }
    }
    return $seen
}

# Return a path below a folder relative to it, or the path itself when it lies elsewhere
proc amber::deck::below {folder path} {
    set folder [file normalize $folder]/
    if {[string equal -length [string length $folder] $folder $path]} {
        return [string range $path [string length $folder] end]
    }
    return $path
}

# Return the path by which a deck names a model file
# A file below build/models is named through the models link that the pool
# places in each run folder, so that no deck names the checkout.
proc amber::deck::model_path {path} {
    set relative [below [amber::path build models] $path]
    return [expr {$relative eq $path ? $path : "models/$relative"}]
}

# Return the path by which a manifest names a file
proc amber::deck::manifest_path {path} {
    return [below [amber::path] $path]
}

# Return the run object of a model choice: kind, section, model line and manifest hash
# models is {flat FILE} for the flattened section or {lib FILE SECTION} for the
# kit's own library, and the manifest goes into folder (build/models unless
# given). Each command builds one at its start and hands it to every deck it
# writes, and never keeps it, so an edited model file reaches the next run.
proc amber::deck::models {models {folder ""}} {
    lassign $models kind file section
    set file [file normalize $file]
    if {$folder eq ""} {
        set folder [amber::path build models]
    }
    switch -- $kind {
        flat {
            set section [file rootname [file tail $file]]
            set line ".include \"[model_path $file]\""
            set files [include_closure $file]
        }
        lib {
            set line ".lib \"[model_path $file]\" $section"
            set files [include_closure $file $section]
        }
        default {
            fail "unknown model kind $kind"
        }
    }

    # Write the manifest in sha256sum's format and hash it
    set hashes [amber::kit::files_sha256 $files]
    set lines {}
    foreach path $files {
        lappend lines "[dict get $hashes $path]  [manifest_path $path]"
    }
    set manifest [file join $folder ${kind}_$section.manifest]
    amber::kit::write_text $manifest [join $lines \n]\n
    return [dict create kind $kind section $section line $line manifest [amber::kit::file_sha256 $manifest]]
}

# Add per-instance mismatch values to a netlist
# mismatch is a dict of instance name to a dict of parameter values.
proc amber::deck::netlist_text {cell mismatch} {
    set lines {}
    foreach line [split [string trimright [dict get $cell text]] \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {$name ne "" && [dict exists $mismatch $name]} {
            dict for {param value} [dict get $mismatch $name] {
                append line " $param=[number $value]"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Tie a cell's rails to ground and the supply node and keep its other ports
proc amber::deck::ports {cell} {
    set pins {}
    foreach port [dict get $cell ports] {
        switch -- $port {
            VGND - VNB { lappend pins 0 }
            VPB - VPWR { lappend pins au_vpwr }
            default { lappend pins $port }
        }
    }
    return $pins
}

# Return the deck node of a cell node
proc amber::deck::node {cell name} {
    if {$name in [dict get $cell ports]} {
        return $name
    }
    return xdut.$name
}

# Return the strike source instance of a node
proc amber::deck::source_name {node} {
    return iau_s_[string map {. _} [string tolower $node]]
}

# Return the current sense source of a node
proc amber::deck::sense_name {node} {
    return vau_k_[string map {. _} [string tolower $node]]
}

# Return the template values of the models and the corner that every deck carries
proc amber::deck::corner_fields {spec models} {
    return [dict create \
        MODELS_KIND [dict get $models kind] \
        SECTION [dict get $models section] \
        NGSPICE [ngspice_version] \
        MANIFEST [dict get $models manifest] \
        MODELS [dict get $models line] \
        TEMP [number [dict get $spec corner temp]] \
        VDD [number [dict get $spec corner supply]]]
}

# Return the control waveforms of a write switch that is on until a release time, and of one that stays off
proc amber::deck::switches {vdd release} {
    set on "0 [number $vdd] [number $release] [number $vdd] [number [expr {$release + 1e-12}]] 0"
    set off "0 0 [number $release] 0 [number [expr {$release + 1e-12}]] 0"
    return [list $on $off]
}

# Return the switch, write source and control lines of every loop node of a cell
proc amber::deck::switch_sources {cell vdd control} {
    set lines {}
    dict for {loop entry} [dict get $cell loops] {
        foreach node [dict get $entry nodes] {
            if {[llength $lines] == 0} {
                lappend lines ".model au_switch sw vt=[number [expr {$vdd / 2.0}]] vh=0.1 ron=10 roff=1e12"
            }
            set tag [string tolower $node]
            lappend lines "Vau_w_$tag au_w_$tag 0 0" "Vau_c_$tag au_c_$tag 0 PWL($control)" \
                "Sau_w_$tag au_w_$tag [node $cell $node] au_c_$tag 0 au_switch"
        }
    }
    return $lines
}

# Return the lines that write a state's closed loops and open the other switches
proc amber::deck::write_state {cell state vdd on off} {
    set levels [dict get $cell states $state]
    lassign [amber::cells::writes $cell $state] written checked
    set lines {}
    foreach node $checked {
        set tag [string tolower $node]
        if {$node in $written} {
            lappend lines "alter vau_w_$tag dc = [number [expr {[dict get $levels holds $node] * $vdd}]]" \
                "alter @vau_c_$tag\[pwl\] = \[ $on \]"
        } else {
            lappend lines "alter @vau_c_$tag\[pwl\] = \[ $off \]"
        }
    }
    return $lines
}

# Return the control lines that check nodes against a state's stored levels at a time
# A node off by more than 10% of the supply prints an error line that names it, which fails the job.
proc amber::deck::check_nodes {cell state nodes vdd time {before "the strike"}} {
    set lines {}
    foreach node $nodes {
        lappend lines "meas tran au_vhold find v([node $cell $node]) at=[number $time]" \
            "if abs(au_vhold - [number [expr {[dict get $cell states $state holds $node] * $vdd}]]) gt [number [expr {0.1 * $vdd}]]" \
            "  echo error: state $state is not held on [node $cell $node] before $before" "end"
    }
    return $lines
}

# Write the Qcrit deck of one cell
# strikes is a list of dicts: state nodes polarity observe (as the spec gives them).
# models is what amber::deck::models returns. With -nominal (a dict of strike and state pairs
# to charges) the deck is a sample deck, whose bracket starts at -bracket times the nominal
# Qcrit on either side and widens by doubling. A sample strike whose state is not held before
# the strike, or that flips at no charge, reads lost.
proc amber::deck::qcrit {spec cell strikes models args} {
    set options [dict merge {-mismatch {} -nominal {} -bracket {} -resolution {} -centres {}} $args]
    set name [dict get $cell name]
    set vdd [dict get $spec corner supply]
    set pulse [dict get $spec pulse]
    set limits [dict get $spec cells $name]
    set tdelay [dict get $pulse delay]
    set rise [dict get $pulse rise]
    set fall [dict get $pulse fall]
    set tstop [expr {$tdelay + [dict get $limits window]}]
    set qmax [dict get $limits qmax]
    set resolution [dict get $limits resolution]
    if {[dict get $options -resolution] ne ""} {
        set resolution [dict get $options -resolution]
        if {![string is double -strict $resolution] || !($resolution > 0)} {
            fail "the resolution of a sample deck must be a charge above 0, not '$resolution'"
        }
    }
    set steps [steps $qmax $resolution]
    set shape "[number $tdelay] [number $rise] [number $tdelay] [number $fall]"
    set sample [expr {[dict size [dict get $options -nominal]] > 0}]
    if {$sample} {
        set fraction [dict get $options -bracket]
        if {![string is double -strict $fraction] || !($fraction > 0) || $fraction >= 1} {
            fail "the starting bracket of a sample deck must be a fraction between 0 and 1, not '$fraction'"
        }
    }

    # Tie the ports
    set pins [ports $cell]
    set inputs {}
    foreach pin [dict get $cell inputs] {
        lappend inputs "Vau_in_$pin $pin 0 0"
    }

    # Declare one source for each struck node
    set sources [StrikeSources $cell $strikes $shape]

    # Write the closed loops through switches that open halfway to the strike
    lassign [switches $vdd [expr {$tdelay / 2.0}]] on off
    lappend sources {*}[switch_sources $cell $vdd $off]

    # Give the stop conditions a node that follows time
    if {[Stops $spec $cell]} {
        lappend sources "Vau_time au_time 0 PWL(0 0 1 1)"
    }

    # Run a loop cell's transient one step past the window, because the switch breakpoints
    # leave its last time point a rounding short of the stop, where the end measurement fails
    set tran_stop $tstop
    if {[dict size [dict get $cell loops]] > 0} {
        set tran_stop [expr {$tstop + [dict get $spec timestep]}]
    }

    # Write one bisection block for each strike
    set timing [dict create vdd $vdd on $on off $off shape $shape rise $rise fall $fall \
        tdelay $tdelay tstop $tstop tran_stop $tran_stop qmax $qmax steps $steps]
    set blocks {}
    set expect {}
    set holds {}
    foreach strike $strikes {
        set values [StrikeValues $spec $cell $strike $timing]
        set pair [list [dict get $values STRIKE] [dict get $strike state]]
        lappend expect $pair
        if {$sample} {
            dict set values CHECK_STATE [join [SampleCheck $cell $strike $vdd $tdelay] \n]
            lappend blocks [SampleBlock $name $pair $values [dict get $options -nominal] $fraction $qmax $resolution \
                [dict get $options -centres]]
        } else {
            lappend blocks [fill qcrit_strike.sp $values]
            if {[dict exists $strike expect] && [dict get $strike expect] eq "hold"} {
                lassign [HoldValues $cell $strike $values $tdelay $tstop] fields measured
                lappend blocks [fill qcrit_hold.sp $fields]
                dict set holds $pair $measured
            }
        }
    }

    set text [fill qcrit.sp [dict merge [corner_fields $spec $models] [dict create \
        CELL $name \
        NETLIST [netlist_text $cell [dict get $options -mismatch]] \
        INPUTS [join $inputs \n] \
        PORTS [join $pins] \
        SOURCES [join $sources \n] \
        STRIKES [join $blocks \n]]]]
    if {$sample} {
        return [dict create deck $text label $name records {qcrit bracket widen} \
            check [list amber::sample::check $expect] expect $expect steps $steps]
    }
    if {[dict size $holds] > 0} {
        return [dict create deck $text label $name records {qcrit bracket charge extreme final} \
            check [list amber::qcrit::check_holds $expect $holds] expect $expect steps $steps]
    }
    return [dict create deck $text label $name records {qcrit bracket charge} \
        check [list amber::qcrit::check $expect] expect $expect steps $steps]
}

# Return the template fields of a hold strike's run at qmax and the nodes that it measures
# The run has no early stop, so the loop nodes are read at the end of the window. It prints the
# extreme level of each struck node after the strike's start and the level of every loop node at
# the end of the window, one record each.
proc amber::deck::HoldValues {cell strike values tdelay tstop} {
    set state [dict get $strike state]
    set levels [dict get $cell states $state holds]
    set loop [lindex [amber::cells::writes $cell $state] 1]
    set label "[dict get $values STRIKE] $state"
    set lines {}
    foreach node [dict get $strike nodes] {
        set kind [expr {[dict get $levels $node] ? "min" : "max"}]
        lappend lines "meas tran au_extreme $kind v([node $cell $node]) from=[number $tdelay] to=[number $tstop]" \
            "echo extreme $label $node = \$&au_extreme"
    }
    foreach node $loop {
        lappend lines "meas tran au_final find v([node $cell $node]) at=[number $tstop]" \
            "echo final $label $node = \$&au_final"
    }
    set fields [dict create]
    foreach key {STRIKE STATE SET_INPUTS QMAX TAU_SPAN TSTEP TRAN_STOP TDELAY OBSERVE CLEAR_AMPLITUDE} {
        dict set fields $key [dict get $values $key]
    }

    # Take the bisection block's lines out of its loop's indentation
    foreach key {SET_AMPLITUDE CHECK_STATE} {
        set text [dict get $values $key]
        regexp {^ *} $text indent
        dict set fields $key [regsub -all -line "^$indent" $text ""]
    }
    dict set fields MEASURE [join $lines \n]
    dict set fields RECORDS [expr {[llength [dict get $strike nodes]] + [llength $loop]}]
    return [list $fields [dict create struck [dict get $strike nodes] loop $loop]]
}

# Return the current source and sense lines of every struck node
proc amber::deck::StrikeSources {cell strikes shape} {
    set sources {}
    set declared {}
    foreach strike $strikes {
        foreach node [dict get $strike nodes] {
            set deck_node [node $cell $node]
            if {$deck_node ni $declared} {
                lappend declared $deck_node
                set sense [sense_name $deck_node]
                set inner au_n_[string map {. _} [string tolower $deck_node]]
                lappend sources "[source_name $deck_node] $deck_node $inner EXP(0 0 $shape)"
                lappend sources "$sense $inner 0 0"
            }
        }
    }
    return $sources
}

# Return the template fields of one strike's bisection block
proc amber::deck::StrikeValues {spec cell strike timing} {
    dict with timing {}
    set state [dict get $strike state]
    set levels [dict get $cell states $state]

    # Set the inputs and write the state
    set set_inputs {}
    dict for {pin level} [dict get $levels inputs] {
        lappend set_inputs "alter vau_in_[string tolower $pin] dc = [number [expr {$level * $vdd}]]"
    }
    lappend set_inputs {*}[write_state $cell $state $vdd $on $off]

    # Drive every struck node with the same amplitude, each with the sign of its own polarity
    set signs [lmap polarity [amber::spec::polarities $strike] {expr {$polarity eq "sink" ? 1 : -1}}]
    set init {}
    set set_amplitude {}
    set clear {}
    set index 0
    foreach node [dict get $strike nodes] sign $signs {
        incr index
        set source [source_name [node $cell $node]]
        lappend init "let au_amp$index = 0"
        lappend set_amplitude "  let au_amp$index = $sign * au_amp"
        lappend set_amplitude "  alter @$source\[exp\] = \[ 0 \$&au_amp$index $shape \]"
        lappend clear "alter @$source\[exp\] = \[ 0 0 $shape \]"
    }

    # Check every loop node and the observed node before the strike
    set observe [dict get $strike observe]
    set held [dict get $levels holds $observe]
    set band [number [expr {0.1 * $vdd}]]
    set others [lsearch -all -inline -exact -not [lindex [amber::cells::writes $cell $state] 1] $observe]
    set check [lmap line [check_nodes $cell $state $others $vdd $tdelay] {string cat "    " $line}]
    lappend check "    if abs(au_vpre - [number [expr {$held * $vdd}]]) gt $band" \
        "      echo error: state $state is not held on [node $cell $observe] before the strike" "    end"
    lassign [EarlyStop $spec $cell $strike $held $tdelay $tstop] stop_when read_end

    return [dict create \
        STRIKE [join [dict get $strike nodes] +] \
        STATE $state \
        SET_INPUTS [join $set_inputs \n] \
        QMAX [number $qmax] \
        STEPS $steps \
        INIT_AMPLITUDE [join $init \n] \
        TAU_SPAN [number [strike_charge 1.0 $rise $fall]] \
        SET_AMPLITUDE [join $set_amplitude \n] \
        TSTEP [number [dict get $spec timestep]] \
        TSTOP [number $tstop] \
        TRAN_STOP [number $tran_stop] \
        TDELAY [number $tdelay] \
        OBSERVE [node $cell $observe] \
        CHECK_STATE [join $check \n] \
        STOP_WHEN $stop_when \
        READ_END $read_end \
        FLIP_TEST [expr {$held ? "lt" : "gt"}] \
        HALF [number [expr {$vdd / 2.0}]] \
        CHARGE_STOP [number [expr {$tdelay + 20.0 * $fall}]] \
        SENSE [sense_name [node $cell [lindex [dict get $strike nodes] 0]]] \
        SENSE_SIGN [lindex $signs 0] \
        CLEAR_AMPLITUDE [join $clear \n]]
}

# Tell whether the transients of a cell stop once their outcome is decided
# A combinational cell's output follows the strike current until its window ends, so only
# a cell with a loop may stop early.
proc amber::deck::Stops {spec cell} {
    return [expr {[dict size [dict get $spec early_stop]] > 0 && [dict size [dict get $cell loops]] > 0}]
}

# Return the stop lines before a strike's transient and the lines that read its outcome
# A flip is decided once every node of the state's closed loops lies past the flip share of
# the supply towards its opposite rail, and a hold once, after the settle time, every loop node
# lies within the hold share of its own rail. A transient that was not stopped is read at the
# end of the window as before.
proc amber::deck::EarlyStop {spec cell strike held tdelay tstop} {
    set observe [node $cell [dict get $strike observe]]
    set end "  meas tran au_vend find v($observe) at=[number $tstop]"
    if {![Stops $spec $cell]} {
        return [list "" $end]
    }
    set vdd [dict get $spec corner supply]
    set early [dict get $spec early_stop]
    set state [dict get $strike state]
    set levels [dict get $cell states $state holds]
    lassign [amber::cells::writes $cell $state] written checked
    set high [number [expr {[dict get $early flip] * $vdd}]]
    set low [number [expr {(1.0 - [dict get $early flip]) * $vdd}]]
    set own_high [number [expr {(1.0 - [dict get $early hold]) * $vdd}]]
    set own_low [number [expr {[dict get $early hold] * $vdd}]]

    # Name the conditions of a flip and of a hold
    lassign [Conditions $cell $written $levels [list < $low] [list > $high]] flip flip_last
    lassign [Conditions $cell $checked $levels [list > $own_high] [list < $own_low]] hold hold_last
    set settle [number [expr {$tdelay + [dict get $early settle]}]]
    # A condition first met at the last time point would leave ngspice's pause request standing
    # and interrupt the next transient at its start, so no stop is taken from the window's end on.
    set before "when v(au_time) < [number $tstop]"
    set stop_when "  stop when v(au_time) > [number $tdelay] $before [join $flip]\n"
    append stop_when "  stop when v(au_time) > $settle $before [join $hold]\n"

    # Read a stopped transient from its last point, and a whole one at the end of the window
    set flipped [number [expr {$held ? 0.0 : $vdd}]]
    set kept [number [expr {$held * $vdd}]]
    set read_end [list "  delete all" \
        "  let au_last = length(time) - 1" \
        "  let au_tlast = time\[au_last\]" \
        "  if au_tlast lt [number $tstop]" \
        "    let au_decided = 0" \
        "    if [join $flip_last { & }]" \
        "      let au_vend = $flipped" \
        "      let au_decided = 1" \
        "    end" \
        "    if au_tlast gt $settle & [join $hold_last { & }]" \
        "      let au_vend = $kept" \
        "      let au_decided = 1" \
        "    end" \
        "    if au_decided eq 0" \
        "      echo error: strike [join [dict get $strike nodes] +] $state stopped undecided at \$&au_tlast" \
        "    end" \
        "  else" \
        "  $end" \
        "  end"]
    return [list $stop_when [join $read_end \n]]
}

# Return the stop conditions and the last-point tests that put every named node past a level
# one is the comparison and level of a node stored at 1, zero that of a node stored at 0.
proc amber::deck::Conditions {cell names levels one zero} {
    set stop {}
    set last {}
    foreach name $names {
        set node [node $cell $name]
        lassign [expr {[dict get $levels $name] ? $one : $zero}] compare level
        lappend stop "when v($node) $compare $level"
        lappend last "v($node)\[au_last\] [dict get {< lt > gt} $compare] $level"
    }
    return [list $stop $last]
}

# Return the lines that mark a sample's strike lost when a checked node is off its stored level
# The nominal deck prints an error line there instead. A sample prints the level and goes on to its
# next strike, because mismatch alone can leave a cell unable to hold its state.
proc amber::deck::SampleCheck {cell strike vdd tdelay} {
    set state [dict get $strike state]
    set levels [dict get $cell states $state holds]
    set observe [dict get $strike observe]
    set band [number [expr {0.1 * $vdd}]]

    # Measure every loop node, and take the observed node from the run's own measurement
    set lines {}
    set measured {}
    foreach node [lsearch -all -inline -exact -not [lindex [amber::cells::writes $cell $state] 1] $observe] {
        lappend measured $node au_vhold
    }
    lappend measured $observe au_vpre
    foreach {node vector} $measured {
        if {$vector eq "au_vhold"} {
            lappend lines "meas tran au_vhold find v([node $cell $node]) at=[number $tdelay]"
        }
        lappend lines "if abs($vector - [number [expr {[dict get $levels $node] * $vdd}]]) gt $band" \
            "  echo lost: state $state is not held on [node $cell $node] before the strike at \$&$vector V" \
            "  let au_lost = 1" "end"
    }
    return [lmap line $lines {string cat "    " $line}]
}

# Return the bisection block of one strike of a sample deck, bracketed around its nominal value
# A pair with a predicted centre and half-width starts from that bracket instead.
proc amber::deck::SampleBlock {name pair values nominals fraction qmax resolution {centres {}}} {
    lassign $pair strike_name state
    if {![dict exists $nominals $pair]} {
        fail "no nominal Qcrit of $name $strike_name $state to start the sample bracket from"
    }
    set nominal [dict get $nominals $pair]
    if {![string is double -strict $nominal] || !($nominal > 0) || $nominal > $qmax / 2.0} {
        fail "nominal Qcrit '$nominal' of $name $strike_name $state is not a charge in (0, qmax/2\]"
    }
    if {[dict exists $centres $pair]} {
        lassign [dict get $centres $pair] centre half
        if {![string is double -strict $centre] || ![string is double -strict $half] || !($half > 0)} {
            fail "predicted bracket '[dict get $centres $pair]' of $name $strike_name $state is not a charge and a half-width above 0"
        }
        set nominal [expr {min(max($centre, 0.0), $qmax)}]
        lassign [predicted_bracket $nominal $half $qmax] low high width rises falls
        set around "the prediction"
    } else {
        lassign [sample_bracket $nominal $fraction $qmax] low high width rises falls
        set around "the nominal"
    }
    dict set values RUN [fill sample_run.sp $values]

    # Allow one lowering past the count, because the printed bottom can stop a rounding short of zero
    return [fill sample_strike.sp [dict merge $values [dict create \
        AROUND $around NOMINAL [number $nominal] LOW [number $low] HIGH [number $high] WIDTH [number $width] \
        RISES $rises FALLS [expr {$falls + 1}] RESOLUTION [number $resolution]]]]
}

# Return the starting bracket of a sample and the counts of its widening loops
# The top doubles its distance from the nominal value until it reaches qmax, and the
# bottom until it reaches zero, so both loops end within their counts.
proc amber::deck::sample_bracket {nominal fraction qmax} {
    return [predicted_bracket $nominal [expr {$fraction * $nominal}] $qmax]
}


# Return a bracket of half-width half around a predicted centre and the counts of its widening loops
# The bracket is cut at 0 and qmax, and the counts reach both as in sample_bracket.
proc amber::deck::predicted_bracket {centre half qmax} {
    set low [expr {max($centre - $half, 0.0)}]
    set high [expr {min($centre + $half, $qmax)}]
    set rises 1
    while {$centre + $half * 2 ** ($rises - 1) < $qmax} {
        incr rises
    }
    set falls 1
    while {$centre - $half * 2 ** ($falls - 1) > 0} {
        incr falls
    }
    return [list $low $high $half $rises $falls]
}

# Return the bisection step count for a bracket and a resolution
proc amber::deck::steps {qmax resolution} {
    if {!($qmax > 0) || !($resolution > 0) || $resolution >= $qmax} {
        fail "cannot bisect \[0, $qmax\] to a resolution of $resolution"
    }
    return [expr {int(ceil(log($qmax / $resolution) / log(2)))}]
}

# Return the charge of a strike source at a current amplitude
# The deck divides the bisected charge by the charge of one ampere.
proc amber::deck::strike_charge {amplitude rise fall} {
    return [expr {$amplitude * ($fall - $rise)}]
}
