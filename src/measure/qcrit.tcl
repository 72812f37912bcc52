# Nominal Qcrit of the listed cells

namespace eval amber::qcrit {
    # ngspice's integral of the strike current must match the bisected charge this closely
    variable charge_tolerance 0.01
}

proc amber::qcrit::fail {message} {
    return -code error -errorcode {AMBER QCRIT} $message
}

# Refuse a pool result with a reason
proc amber::qcrit::Reject {reason} {
    return -code error -errorcode {AMBER QCRIT REJECT} $reason
}

# Refuse pool records that do not answer the expected (strike, state) pairs
# words are the readings a qcrit line may give instead of a number: none in a nominal deck, and
# also lost in a sample deck.
proc amber::qcrit::check {expect records {words none}} {
    # Check the expected pairs
    if {[catch {llength $expect} size] || $size == 0} {
        Reject "no (strike, state) pair is expected"
    }
    set pairs {}
    foreach pair $expect {
        if {[catch {llength $pair} size] || $size != 2
                || ![regexp {^[A-Za-z0-9_.]+(?:\+[A-Za-z0-9_.]+)?$} [lindex $pair 0]]
                || ![regexp {^[A-Za-z0-9_.]+$} [lindex $pair 1]]} {
            Reject "malformed expected pair '$pair'"
        }
        set pair [list {*}$pair]
        if {$pair in $pairs} {
            Reject "the pair '$pair' is expected twice"
        }
        lappend pairs $pair
    }

    # Check each line on its own
    set sizes {qcrit 1 bracket 3 charge 1}
    set found {qcrit {} bracket {} charge {}}
    foreach record $records {
        lassign $record name keys values
        set line [join [list $name {*}$keys = {*}$values]]
        if {![dict exists $sizes $name]} {
            Reject "unexpected line '$line'"
        }
        if {$keys ni $pairs} {
            Reject "unexpected pair $keys"
        }
        if {[dict exists $found $name $keys]} {
            Reject "$name $keys appears twice"
        }
        if {[llength $values] != [dict get $sizes $name]} {
            Reject "line '$line' holds [llength $values] values instead of [dict get $sizes $name]"
        }
        if {$name ne "qcrit" && [lindex $values 0] eq "none"} {
            Reject "value 'none' is not a number in line '$line'"
        }
        if {$name eq "bracket" && ![regexp {^[0-9]{1,9}$} [lindex $values 2]]} {
            Reject "count '[lindex $values 2]' is not a whole number in line '$line'"
        }
        dict set found $name $keys $values
    }

    # Pair every expected strike with its qcrit and bracket
    foreach pair $pairs {
        foreach name {qcrit bracket} {
            if {![dict exists $found $name $pair]} {
                Reject "no $name line for $pair"
            }
        }
        set value [lindex [dict get $found qcrit $pair] 0]
        set high [lindex [dict get $found bracket $pair] 1]
        if {$value ni $words && [catch {amber::pool::value $value}]} {
            Reject "qcrit $pair reads '$value', which is neither a number nor [join $words { or }]"
        }
        if {($value eq "none") != ($high eq "none")} {
            Reject "qcrit $pair is '$value' but its bracket ends at '$high'"
        }
    }

    # Allow a charge only beside a measured Qcrit
    foreach pair [dict keys [dict get $found charge]] {
        if {[dict get $found qcrit $pair] eq "none"} {
            Reject "charge $pair has no measured qcrit beside it"
        }
    }
}

# Refuse pool records of a deck with hold strikes that do not answer every strike and hold figure
# holds is a dict of (strike, state) pair to its struck nodes and loop nodes. Each hold strike prints
# the extreme level of every struck node and the level of every loop node at the end of the window.
proc amber::qcrit::check_holds {expect holds records} {
    set rest {}
    set found {}
    foreach record $records {
        lassign $record name keys values
        if {$name ni {extreme final}} {
            lappend rest $record
            continue
        }
        set line [join [list $name {*}$keys = {*}$values]]
        set pair [lrange $keys 0 1]
        if {[llength $keys] != 3 || ![dict exists $holds $pair]} {
            Reject "unexpected line '$line'"
        }
        set group [expr {$name eq "extreme" ? "struck" : "loop"}]
        if {[lindex $keys 2] ni [dict get $holds $pair $group]} {
            Reject "line '$line' names a node that the hold strike does not measure"
        }
        if {[llength $values] != 1 || [catch {amber::pool::value [lindex $values 0]} value] || $value eq "none"} {
            Reject "line '$line' does not hold one level"
        }
        dict set found $name $pair [lindex $keys 2] $value
    }
    check $expect $rest
    dict for {pair entry} $holds {
        foreach {name group} {extreme struck final loop} {
            foreach node [dict get $entry $group] {
                if {![dict exists $found $name $pair $node]} {
                    Reject "no $name line for $pair on $node"
                }
            }
        }
    }
}

# Return the cell list's entry of a strike on some nodes in a state, or nothing
proc amber::qcrit::listed {cell state nodes} {
    set found {}
    foreach entry [dict get $cell strikes] {
        if {[dict get $entry state] eq $state && [lsort [dict get $entry nodes]] eq [lsort $nodes]} {
            set found $entry
        }
    }
    return $found
}

# Join the spec's strikes with the cell list
# Returns a dict of cell name to a list of strikes with their expectation.
proc amber::qcrit::plan {spec cells {only {}}} {
    set file [dict get $spec file]
    set plan [dict create]
    foreach strike [dict get $spec strikes] {
        set name [dict get $strike cell]
        if {[llength $only] > 0 && $name ni $only} {
            continue
        }
        set where "$file:[dict get $strike line]"
        if {![dict exists $cells $name]} {
            fail "$where: cell $name is not in the cell list"
        }
        set cell [dict get $cells $name]
        set state [dict get $strike state]
        set nodes [dict get $strike nodes]
        set listed [listed $cell $state $nodes]
        if {$listed eq ""} {
            fail "$where: strike on [join $nodes +] in state $state is not in the cell list of $name"
        }

        # Check each node's polarity against its stored level
        if {[catch {amber::spec::polarities $strike} polarities]} {
            fail "$where: $polarities"
        }
        foreach node $nodes polarity $polarities {
            set level [dict get $cell states $state holds $node]
            set wanted [expr {$level ? "sink" : "source"}]
            if {$polarity ne $wanted} {
                fail "$where: $polarity on $node, which stores $level in state $state; only $wanted moves it towards the other level"
            }
        }
        set observe [dict get $strike observe]
        if {![dict exists $cell states $state holds $observe]} {
            fail "$where: observed node $observe has no stored level in state $state of $name"
        }
        dict set strike expect [dict get $listed expect]
        dict set strike levels [dict get $cell states $state holds]
        dict set strike loop [lindex [amber::cells::writes $cell $state] 1]
        dict lappend plan $name $strike
    }
    foreach name $only {
        if {![dict exists $plan $name]} {
            fail "$file: no strike of cell $name"
        }
    }
    if {[dict size $plan] == 0} {
        fail "$file: no strike to run"
    }
    return $plan
}

# Judge one measured strike and return its report row
proc amber::qcrit::judge {spec name strike result} {
    variable charge_tolerance
    set limits [dict get $spec cells $name]
    set qmax [dict get $limits qmax]
    set resolution [dict get $limits resolution]
    set pair [list [join [dict get $strike nodes] +] [dict get $strike state]]
    set value [amber::pool::value [lindex [dict get [amber::pool::records $result qcrit] $pair] 0]]
    lassign [dict get [amber::pool::records $result bracket] $pair] low high steps
    set low [amber::pool::value $low]
    set high [amber::pool::value $high]
    set steps [scan $steps %d]
    set charges [amber::pool::records $result charge]
    set row [dict create cell $name strike [lindex $pair 0] state [lindex $pair 1] \
        expect [dict get $strike expect] qcrit $value low $low high $high steps $steps \
        charge "" key [dict get $result key] errors {} extreme {} final {}]
    set errors {}

    # Judge a hold strike's run at qmax whether or not it flipped
    if {[dict get $strike expect] eq "hold"} {
        foreach record {extreme final} {
            set figures {}
            dict for {keys values} [amber::pool::records $result $record] {
                if {[lrange $keys 0 1] eq $pair} {
                    dict set figures [lindex $keys 2] [amber::pool::value [lindex $values 0]]
                }
            }
            dict set row $record $figures
        }
        lappend errors {*}[hold_errors $spec $name $strike [dict get $row extreme] [dict get $row final]]
    }

    if {$value eq "none"} {
        if {[dict get $strike expect] eq "flip"} {
            lappend errors "must flip but reads none (no flip at qmax [amber::units::format_fc $qmax] fC)"
        }
        dict set row errors $errors
        return $row
    }

    if {[dict get $strike expect] eq "hold"} {
        lappend errors "must hold but flips at [amber::units::format_fc $value] fC"
    }
    if {$value > $qmax / 2.0} {
        lappend errors "Qcrit [amber::units::format_fc $value] fC is above qmax/2 ([amber::units::format_fc [expr {$qmax / 2.0}]] fC)"
    }
    if {!($low <= $value && $value <= $high) || $high - $low > $resolution} {
        lappend errors "bracket [amber::units::format_fc $low] .. [amber::units::format_fc $high] fC does not hold Qcrit to the resolution"
    }
    if {![dict exists $charges $pair]} {
        lappend errors "no charge integral was printed"
    } else {
        set charge [amber::pool::value [lindex [dict get $charges $pair] 0]]
        dict set row charge $charge
        if {[charge_error $charge $value] > $charge_tolerance} {
            lappend errors "ngspice's integral of the strike current, [amber::units::format_fc $charge] fC, differs from Qcrit by more than [expr {$charge_tolerance * 100}]%"
        }
    }
    dict set row errors $errors
    return $row
}

# Return the errors of a hold strike's run at qmax
# Every struck node must cross VDD/2 away from its stored level, or the strike proves nothing, and
# every loop node must end the window within 10% of the supply of its stored level.
proc amber::qcrit::hold_errors {spec name strike extreme final} {
    set vdd [dict get $spec corner supply]
    set qmax [amber::units::format_fc [dict get $spec cells $name qmax]]
    set half [expr {$vdd / 2.0}]
    foreach key {levels loop} {
        if {![dict exists $strike $key]} {
            return [list "the hold strike carries no $key of its state to judge its run at qmax by"]
        }
    }
    set levels [dict get $strike levels]
    set errors {}
    foreach node [dict get $strike nodes] {
        if {![dict exists $extreme $node]} {
            lappend errors "no extreme level of $node was printed for the run at qmax"
            continue
        }
        set level [dict get $extreme $node]
        set crossed [expr {[dict get $levels $node] ? $level < $half : $level > $half}]
        if {!$crossed} {
            lappend errors "at qmax $qmax fC $node reaches only [Volts $level] V and never crosses VDD/2 ([Volts $half] V), so the hold strike proves nothing"
        }
    }
    foreach node [dict get $strike loop] {
        if {![dict exists $final $node]} {
            lappend errors "no level of $node at the end of the window was printed for the run at qmax"
            continue
        }
        set stored [expr {[dict get $levels $node] * $vdd}]
        set level [dict get $final $node]
        if {abs($level - $stored) > 0.1 * $vdd} {
            lappend errors "after the strike at qmax $qmax fC $node ends the window at [Volts $level] V, more than 10% of the supply from its stored [Volts $stored] V"
        }
    }
    return $errors
}

# Format a level in volts for the report
proc amber::qcrit::Volts {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        return 0.000
    }
    return $text
}

# Return the relative difference of the integrated charge from Qcrit
proc amber::qcrit::charge_error {charge qcrit} {
    if {!($qcrit > 0)} {
        return Inf
    }
    return [expr {abs($charge - $qcrit) / $qcrit}]
}

# Format the report table
proc amber::qcrit::report {spec rows} {
    set corner [dict get $spec corner]
    set pulse [dict get $spec pulse]
    set lines {}
    lappend lines [format "Qcrit at %s, %s V, %s C; pulse rise %s ps, fall %s ps, delay %s ps" \
        [dict get $corner section] [dict get $corner supply] [dict get $corner temp] \
        [format %g [expr {[dict get $pulse rise] * 1e12}]] \
        [format %g [expr {[dict get $pulse fall] * 1e12}]] \
        [format %g [expr {[dict get $pulse delay] * 1e12}]]]
    lappend lines ""
    set header [format "%-14s %-6s %-5s %-6s %10s %5s %21s %10s  %s" \
        cell strike state expect "Qcrit fC" steps "bracket fC" "charge fC" deck]
    lappend lines $header
    lappend lines [string repeat - [string length $header]]
    set errors {}
    foreach row $rows {
        set value [dict get $row qcrit]
        if {$value eq "none"} {
            set shown none
            set bracket "[amber::units::format_fc [dict get $row low]] .. none"
        } else {
            set shown [amber::units::format_fc $value]
            set bracket "[amber::units::format_fc [dict get $row low]] .. [amber::units::format_fc [dict get $row high]]"
        }
        set charge [expr {[dict get $row charge] eq "" ? "-" : [amber::units::format_fc [dict get $row charge]]}]
        lappend lines [format "%-14s %-6s %-5s %-6s %10s %5s %21s %10s  %s" \
            [dict get $row cell] [dict get $row strike] [dict get $row state] [dict get $row expect] \
            $shown [dict get $row steps] $bracket $charge [dict get $row key]]
        foreach error [dict get $row errors] {
            lappend errors "ERROR [dict get $row cell] [dict get $row strike] [dict get $row state]: $error"
        }
    }
    lappend lines {*}[HoldReport $spec $rows]
    if {[llength $errors] > 0} {
        lappend lines ""
        lappend lines {*}$errors
    }
    return [join $lines \n]
}

# Format the figures of the hold strikes' runs at qmax, or nothing when no strike must hold
proc amber::qcrit::HoldReport {spec rows} {
    set lines {}
    foreach row $rows {
        if {[dict get $row expect] ne "hold"} {
            continue
        }
        if {[llength $lines] == 0} {
            lappend lines "" "Hold strikes at qmax: extreme level of each struck node, and every loop node at the end of the window"
            set header [format "%-14s %-6s %-5s %8s  %-22s %s" cell strike state "qmax fC" "extreme V" "end of window V"]
            lappend lines $header [string repeat - [string length $header]]
        }
        set extreme [lmap {node level} [dict get $row extreme] {string cat $node " " [Volts $level]}]
        set final [lmap {node level} [dict get $row final] {string cat $node " " [Volts $level]}]
        lappend lines [format "%-14s %-6s %-5s %8s  %-22s %s" [dict get $row cell] [dict get $row strike] [dict get $row state] \
            [amber::units::format_fc [dict get $spec cells [dict get $row cell] qmax]] [join $extreme ", "] [join $final ", "]]
    }
    return $lines
}

# Write the replay values for the signoff benches
proc amber::qcrit::replay_text {spec rows} {
    set pulse [dict get $spec pulse]
    set lines [list "* Qcrit replay values in fC, written by bin/amber-upset qcrit"]
    lappend lines ".param au_tau_r = [amber::deck::number [dict get $pulse rise]]"
    lappend lines ".param au_tau_f = [amber::deck::number [dict get $pulse fall]]"
    lappend lines ".param au_td = [amber::deck::number [dict get $pulse delay]]"
    dict for {name limits} [dict get $spec cells] {
        lappend lines ".param au_window_[string tolower $name] = [amber::deck::number [dict get $limits window]]"
    }

    # Give a cell with hold strikes its qmax, the charge at which they are replayed
    set held {}
    foreach row $rows {
        if {[dict get $row expect] eq "hold" && [dict get $row cell] ni $held} {
            lappend held [dict get $row cell]
            lappend lines ".param au_qmax_[string tolower [dict get $row cell]] = [amber::units::format_fc [dict get $spec cells [dict get $row cell] qmax]]"
        }
    }
    foreach row $rows {
        if {[dict get $row qcrit] eq "none"} {
            continue
        }
        set name [string tolower "q_[dict get $row cell]_[string map {+ _} [dict get $row strike]]_[dict get $row state]"]
        lappend lines ".param $name = [amber::units::format_fc [dict get $row qcrit]]"
    }
    return [join $lines \n]\n
}

# Write a file through a temporary name
proc amber::qcrit::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Flatten the models of the spec's corner
proc amber::qcrit::models {spec} {
    set section [dict get $spec corner section]_mm
    set top [amber::kit::flatten $section [amber::path build models]]
    return [list flat $top]
}

# Measure and report nominal Qcrit
# Returns a dict: rows, report text, error count.
proc amber::qcrit::run {args} {
    set options [dict merge [dict create -spec "" -cells "" -jobs "" -only {} -models "" -out ""] $args]
    set spec_file [dict get $options -spec]
    if {$spec_file eq ""} {
        set spec_file [amber::spec::default_file]
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [amber::path build qcrit]
    }
    set replay [file join $out replay.spice]
    set spec [amber::spec::load $spec_file]
    set cells [amber::cells::load [dict get $options -cells]]
    set plan [plan $spec $cells [dict get $options -only]]

    # Drop the last results only once this run can measure
    file delete -force $replay [file join $out report.txt]
    set models [dict get $options -models]
    if {$models eq ""} {
        set models [models $spec]
    }
    set models [amber::deck::models $models]

    # Write one deck for each cell
    set jobs {}
    dict for {name strikes} $plan {
        lappend jobs [amber::deck::qcrit $spec [dict get $cells $name] $strikes $models]
    }

    # Run the decks
    set pool_options [list -progress amber::qcrit::progress]
    if {[dict get $options -jobs] ne ""} {
        lappend pool_options -jobs [dict get $options -jobs]
    }
    set results [amber::pool::run $jobs {*}$pool_options]

    # Judge every strike
    set rows {}
    set count 0
    foreach {name strikes} $plan result $results {
        foreach strike $strikes {
            set row [judge $spec $name $strike $result]
            incr count [llength [dict get $row errors]]
            lappend rows $row
        }
    }

    set text [report $spec $rows]
    write_file [file join $out report.txt] $text\n
    if {$count == 0} {
        write_file $replay [replay_text $spec $rows]
    }
    return [dict create rows $rows report $text errors $count replay $replay]
}

# Print pool progress
proc amber::qcrit::progress {event label key} {
    puts stderr "qcrit: $event $label [string range $key 0 11]"
}
