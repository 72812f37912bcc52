# Spec file reader

namespace eval amber::spec {
    variable commands {
        corner pulse timestep replay qspec cell strike
        sigma_targets disagree_factor samples
    }
    variable optional {path_case path_samples path_search liberty proof search constraint early_stop}
    variable reading {}
}

# Return the shipped spec file
proc amber::spec::default_file {} {
    return [amber::path spec sky130A_tt.spec]
}

# Return the Qspec of a cell
proc amber::spec::qspec {spec cell} {
    set qspec [dict get $spec qspec]
    if {[dict exists $qspec cells $cell]} {
        return [dict get $qspec cells $cell]
    }
    return [dict get $qspec default]
}

# Read a spec file into a dict
proc amber::spec::load {file} {
    variable commands
    variable optional
    variable reading

    # Read the file
    set file [file normalize $file]
    if {![file isfile $file]} {
        return -code error -errorcode {AMBER SPEC} "spec file $file does not exist"
    }
    if {[catch {
        set channel [open $file r]
        try {
            fconfigure $channel -encoding utf-8
            set text [read $channel]
        } finally {
            close $channel
        }
    } message]} {
        return -code error -errorcode {AMBER SPEC} "cannot read spec file $file ($message)"
    }
    set lines [split $text \n]
    if {[lindex $lines end] eq {}} {
        set lines [lrange $lines 0 end-1]
    }
    set last [expr {max(1, [llength $lines])}]

    # Build an interpreter that knows only the spec commands
    set interp [interp create -safe]
    try {
        $interp eval {
            foreach variable [info globals] {
                unset $variable
            }
        }
        foreach command [$interp eval {info commands}] {
            $interp hide $command
        }
        $interp invokehidden namespace delete {*}[$interp invokehidden namespace children ::]
        foreach command [concat $commands $optional] {
            $interp alias $command [namespace current]::read_$command
        }

        # Evaluate one complete command at a time
        set reading [dict create line 0 seen {} qspec_cells {} cells {} strikes {} path_cases {} proofs {}]
        set chunk {}
        set first 0
        set number 0
        foreach line $lines {
            incr number
            if {$chunk eq {}} {
                set first $number
                set chunk $line
            } else {
                append chunk \n $line
            }
            if {![info complete $chunk\n]} {
                continue
            }
            dict set reading line $first
            if {[catch {$interp eval $chunk} message options]} {
                Fail $file $first [Explain $message $options]
            }
            set chunk {}
        }
        if {$chunk ne {}} {
            Fail $file $first "command is not complete at the end of the file"
        }

        # Check the whole file
        return [Finish $file $last]
    } finally {
        interp delete $interp
        set reading {}
    }
}

# Throw a spec error at a line
proc amber::spec::Fail {file line message} {
    return -code error -level 2 -errorcode {AMBER SPEC} "$file:$line: $message"
}

# Throw a spec error from a spec command
proc amber::spec::Error {message} {
    return -code error -level 2 -errorcode {AMBER SPEC} $message
}

# Reword an error from the spec interpreter
proc amber::spec::Explain {message options} {
    set code [dict get $options -errorcode]
    if {[lrange $code 0 2] eq {TCL LOOKUP COMMAND}} {
        return "unknown command \"[lindex $code 3]\""
    }
    if {[lrange $code 0 2] eq {TCL LOOKUP VARNAME}} {
        return "unknown variable \"[lindex $code 3]\""
    }
    return $message
}

# Record an entry that may be given only once
proc amber::spec::Once {name} {
    variable reading
    set line [dict get $reading line]
    if {[dict exists $reading seen $name]} {
        Error "$name given again, first at line [dict get $reading seen $name]"
    }
    dict set reading seen $name $line
    return $line
}

# Split option words against the allowed options
proc amber::spec::Options {command words allowed {optional {}}} {
    if {[llength $words] % 2 != 0} {
        Error "option [lindex $words end] of $command has no value"
    }
    set options {}
    foreach {option value} $words {
        if {$option ni $allowed && $option ni $optional} {
            Error "unknown option \"$option\" of $command, expected [join [concat $allowed $optional]]"
        }
        if {[dict exists $options $option]} {
            Error "option $option of $command given twice"
        }
        dict set options $option $value
    }
    foreach option $allowed {
        if {![dict exists $options $option]} {
            Error "$command needs option $option"
        }
    }
    return $options
}

# Parse a value with a unit
proc amber::spec::Value {label text dimension} {
    if {[catch {amber::units::parse $text $dimension} value]} {
        Error "$label $value"
    }
    return $value
}

# Parse a value that must be positive
proc amber::spec::Positive {label text dimension} {
    set value [Value $label $text $dimension]
    if {$value <= 0} {
        Error "$label $text must be greater than zero"
    }
    return $value
}

# Parse a count
proc amber::spec::Count {label text {least 0}} {
    if {[catch {amber::units::count $text} value]} {
        Error "$label $value"
    }
    if {$value < $least} {
        Error "$label $text must be at least $least"
    }
    return $value
}

# Parse a seed of the random streams
proc amber::spec::Seed {text} {
    set value [Count -seed $text]
    if {$value >= 2**32} {
        Error "-seed $text must be below 2^32"
    }
    return $value
}

# Check a plain name for a section, cell, state or node
proc amber::spec::Name {label text} {
    if {![regexp {^[A-Za-z0-9_]+$} $text]} {
        Error "$label \"$text\" is not a plain name of letters, digits and underscores"
    }
    return $text
}

# Take the positional word before the options of a command
proc amber::spec::Leading {command words what} {
    if {[llength $words] == 0 || [string match -* [lindex $words 0]]} {
        Error "$command needs $what before its options"
    }
    return [lindex $words 0]
}

# Read the corner entry
proc amber::spec::read_corner {args} {
    variable reading
    set line [Once corner]
    set section [Name "corner section" [Leading corner $args "a model section"]]
    set options [Options corner [lrange $args 1 end] {-supply -temp}]
    set supply [Positive -supply [dict get $options -supply] voltage]
    set text [dict get $options -temp]
    set temp [Value -temp $text temperature]
    if {$temp <= -273.15} {
        Error "-temp $text is not above absolute zero"
    }
    dict set reading spec corner [dict create section $section supply $supply temp $temp line $line]
    return
}

# Read the pulse entry
proc amber::spec::read_pulse {args} {
    variable reading
    set line [Once pulse]
    set options [Options pulse $args {-rise -fall -delay}]
    foreach name {rise fall delay} {
        set $name [Positive -$name [dict get $options -$name] time]
    }
    if {$rise >= $fall} {
        Error "-rise [dict get $options -rise] must be shorter than -fall [dict get $options -fall]"
    }
    dict set reading spec pulse [dict create rise $rise fall $fall delay $delay line $line]
    return
}

# Read the timestep entry
proc amber::spec::read_timestep {args} {
    variable reading
    Once timestep
    if {[llength $args] != 1} {
        Error "timestep needs exactly one value"
    }
    dict set reading spec timestep [Positive timestep [lindex $args 0] time]
    return
}

# Read the early stop of the loop cells' transients
proc amber::spec::read_early_stop {args} {
    variable reading
    set line [Once early_stop]
    set options [Options early_stop $args {-flip -hold -settle}]
    set flip [Value -flip [dict get $options -flip] fraction]
    if {!($flip > 0.5) || $flip >= 1} {
        Error "-flip [dict get $options -flip] must lie above 50% and below 100%"
    }
    set hold [Value -hold [dict get $options -hold] fraction]
    if {!($hold > 0) || $hold >= 0.5} {
        Error "-hold [dict get $options -hold] must lie above 0% and below 50%"
    }
    set settle [Value -settle [dict get $options -settle] time]
    if {$settle < 0} {
        Error "-settle [dict get $options -settle] must not be negative"
    }
    dict set reading spec early_stop [dict create flip $flip hold $hold settle $settle line $line]
    return
}

# Read the replay tolerance
proc amber::spec::read_replay {args} {
    variable reading
    Once replay
    set options [Options replay $args {-relative -absolute}]
    set text [dict get $options -relative]
    set relative [Positive -relative $text fraction]
    if {$relative >= 1.0} {
        Error "-relative $text must be below 100%"
    }
    set absolute [Positive -absolute [dict get $options -absolute] charge]
    dict set reading spec replay [dict create relative $relative absolute $absolute]
    dict set reading absolute_text [dict get $options -absolute]
    return
}

# Read the default or a per-cell Qspec
proc amber::spec::read_qspec {args} {
    variable reading
    if {[llength $args] == 0} {
        Error "qspec needs a charge"
    }
    set text [lindex $args 0]
    set options [Options qspec [lrange $args 1 end] {} {-cell}]
    set value [Positive qspec $text charge]
    if {![dict exists $options -cell]} {
        Once qspec
        dict set reading spec qspec default $value
        return
    }
    set cell [Name "qspec -cell" [dict get $options -cell]]
    set line [Once "qspec -cell $cell"]
    dict set reading qspec_cells $cell [dict create value $value line $line]
    return
}

# Read a cell entry
proc amber::spec::read_cell {args} {
    variable reading
    set cell [Name cell [Leading cell $args "a cell name"]]
    set line [Once "cell $cell"]
    set options [Options cell [lrange $args 1 end] {-window -qmax -resolution}]
    set window [Positive -window [dict get $options -window] time]
    set qmax [Positive -qmax [dict get $options -qmax] charge]
    set resolution [Positive -resolution [dict get $options -resolution] charge]
    if {$resolution >= $qmax} {
        Error "-resolution [dict get $options -resolution] must be below -qmax [dict get $options -qmax]"
    }
    dict set reading cells $cell [dict create window $window qmax $qmax \
        resolution $resolution line $line]
    return
}

# Check a struck node or node pair
proc amber::spec::Nodes {text} {
    if {[catch {llength $text} count] || $count < 1 || $count > 2} {
        Error "-node \"$text\" must be one node name or a pair of two"
    }
    foreach node $text {
        Name -node $node
    }
    if {$count == 2 && [lindex $text 0] eq [lindex $text 1]} {
        Error "-node pair \"$text\" names the same node twice"
    }
    return $text
}

# Check the polarity of a strike, one word for every node or one word for each node in node order
proc amber::spec::Polarity {text nodes} {
    if {[catch {llength $text} count] || $count < 1 || [llength [lsearch -all -inline -not -regexp $text {^(sink|source)$}]] > 0} {
        Error "-polarity \"$text\" must be sink or source"
    }
    if {$count > 1 && $count != [llength $nodes]} {
        Error "-polarity \"$text\" names $count polarities, but -node \"$nodes\" names [llength $nodes] node(s)"
    }
    return [list {*}$text]
}

# Return the polarity of each struck node of a strike, in node order
proc amber::spec::polarities {strike} {
    set nodes [dict get $strike nodes]
    set polarity [dict get $strike polarity]
    if {[llength $polarity] == 1} {
        return [lrepeat [llength $nodes] $polarity]
    }
    if {[llength $polarity] != [llength $nodes]} {
        return -code error -errorcode {AMBER SPEC} "strike on [join $nodes +] names [llength $polarity] polarities for [llength $nodes] nodes"
    }
    return $polarity
}

# Read a strike entry
proc amber::spec::read_strike {args} {
    variable reading
    set line [dict get $reading line]
    set cell [Name strike [Leading strike $args "a cell name"]]
    set options [Options strike [lrange $args 1 end] {-state -node -polarity -observe}]
    set state [Name -state [dict get $options -state]]
    set observe [Name -observe [dict get $options -observe]]

    set text [Nodes [dict get $options -node]]
    set polarity [Polarity [dict get $options -polarity] $text]

    # Refuse a repeated strike
    set key [list $cell $state [lsort $text]]
    foreach strike [dict get $reading strikes] {
        if {[list [dict get $strike cell] [dict get $strike state] [lsort [dict get $strike nodes]]] eq $key} {
            Error "strike of $cell state $state node $text given again, first at line [dict get $strike line]"
        }
    }
    dict lappend reading strikes [dict create cell $cell state $state nodes [list {*}$text] \
        polarity $polarity observe $observe line $line]
    return
}

# Read the sigma targets
proc amber::spec::read_sigma_targets {args} {
    variable reading
    Once sigma_targets
    if {[llength $args] == 0} {
        Error "sigma_targets needs at least one value"
    }
    set targets {}
    foreach text $args {
        set target [Positive sigma_targets $text sigma]
        if {[llength $targets] > 0 && $target <= [lindex $targets end]} {
            Error "sigma_targets $text must be above the target before it"
        }
        lappend targets $target
    }
    dict set reading spec sigma_targets $targets
    return
}

# Read the disagreement factor
proc amber::spec::read_disagree_factor {args} {
    variable reading
    Once disagree_factor
    if {[llength $args] != 1} {
        Error "disagree_factor needs exactly one value"
    }
    set text [lindex $args 0]
    set factor [Value disagree_factor $text ratio]
    if {$factor <= 1.0} {
        Error "disagree_factor $text must be greater than 1x"
    }
    dict set reading spec disagree_factor $factor
    return
}

# Read the sample counts
proc amber::spec::read_samples {args} {
    variable reading
    Once samples
    set options [Options samples $args {-mc -sss_scales -sss_count -wcp_starts -seed} {-bootstrap -bracket -predict -mc_cells -sss_cells -sss_counts -wcp_cells -mc_states}]
    set mc [Count -mc [dict get $options -mc] 1]
    set count [Count -sss_count [dict get $options -sss_count] 1]
    set starts [Count -wcp_starts [dict get $options -wcp_starts] 1]
    set seed [Seed [dict get $options -seed]]

    set scales [Scales [dict get $options -sss_scales]]
    set samples [dict create mc $mc sss_scales $scales sss_count $count wcp_starts $starts seed $seed]

    # Read the settings of the cell decks
    if {[dict exists $options -bootstrap]} {
        dict set samples bootstrap [Count -bootstrap [dict get $options -bootstrap] 1]
    }
    if {[dict exists $options -bracket]} {
        set bracket [Value -bracket [dict get $options -bracket] fraction]
        if {!($bracket > 0) || $bracket >= 1} {
            Error "-bracket [dict get $options -bracket] must lie above 0% and below 100%"
        }
        dict set samples bracket $bracket
    }
    if {[dict exists $options -predict]} {
        set predict [Value -predict [dict get $options -predict] ratio]
        if {!($predict >= 1) || $predict > 10} {
            Error "-predict [dict get $options -predict] must lie from 1x to 10x"
        }
        dict set samples predict $predict
    }

    # Read the cells that each sampling command runs on
    foreach key {mc_cells sss_cells wcp_cells} {
        dict set samples $key {}
        if {![dict exists $options -$key]} {
            continue
        }
        set text [dict get $options -$key]
        if {[catch {llength $text} count] || $count == 0} {
            Error "-$key \"$text\" must be a list of one or more cell names"
        }
        foreach name $text {
            Name -$key $name
            if {$name in [dict get $samples $key]} {
                Error "-$key names $name twice"
            }
            dict lappend samples $key $name
        }
    }

    # Read the SSS counts of the cells that differ from -sss_count
    dict set samples sss_counts {}
    if {[dict exists $options -sss_counts]} {
        set text [dict get $options -sss_counts]
        if {[catch {dict size $text} size] || $size == 0} {
            Error "-sss_counts \"$text\" must be pairs of a cell name and a count"
        }
        dict for {name value} $text {
            Name -sss_counts $name
            if {$name ni [dict get $samples sss_cells]} {
                Error "-sss_counts names $name, which -sss_cells does not list"
            }
            dict set samples sss_counts $name [Count "-sss_counts $name" $value 1]
        }
    }

    # Read the states that mc samples of a listed cell
    dict set samples mc_states {}
    if {[dict exists $options -mc_states]} {
        set text [dict get $options -mc_states]
        if {[catch {llength $text} count] || $count == 0 || $count % 2 != 0} {
            Error "-mc_states \"$text\" must be pairs of a cell name and a state"
        }
        foreach {name state} $text {
            Name -mc_states $name
            Name "-mc_states $name" $state
            if {$name ni [dict get $samples mc_cells]} {
                Error "-mc_states names $name, which -mc_cells does not list"
            }
            if {[dict exists $samples mc_states $name] && $state in [dict get $samples mc_states $name]} {
                Error "-mc_states names $name $state twice"
            }
            dict lappend samples mc_states $name $state
        }
    }
    dict set reading spec samples $samples
    dict set reading samples_line [dict get $reading line]
    return
}

# Read a proof point, a strike's own Qspec where p is a few percent
proc amber::spec::read_proof {args} {
    variable reading
    set line [dict get $reading line]
    set cell [Name proof [Leading proof $args "a cell name"]]
    set options [Options proof [lrange $args 1 end] {-state -node -qspec}]
    set state [Name -state [dict get $options -state]]
    set text [Nodes [dict get $options -node]]
    set qspec [Positive -qspec [dict get $options -qspec] charge]
    foreach proof [dict get $reading proofs] {
        if {[dict get $proof cell] eq $cell && [dict get $proof state] eq $state
                && [lsort [dict get $proof nodes]] eq [lsort $text]} {
            Error "proof of $cell state $state node $text given again, first at line [dict get $proof line]"
        }
    }
    dict lappend reading proofs [dict create cell $cell state $state nodes [list {*}$text] \
        qspec $qspec line $line]
    return
}

# Parse an ascending list of SSS scales
proc amber::spec::Scales {text} {
    if {[catch {llength $text} length] || $length == 0} {
        Error "-sss_scales \"$text\" must be a list of one or more counts"
    }
    set scales {}
    foreach item $text {
        set scale [Count -sss_scales $item 2]
        if {$scale in $scales} {
            Error "-sss_scales $item is repeated"
        }
        if {[llength $scales] > 0 && $scale < [lindex $scales end]} {
            Error "-sss_scales $item must be above the scale before it"
        }
        lappend scales $scale
    }
    return $scales
}

# Read an analytic path case
proc amber::spec::read_path_case {args} {
    variable reading
    set name [Leading path_case $args "a case name"]
    if {![regexp {^[A-Za-z0-9_-]+$} $name]} {
        Error "path_case \"$name\" is not a plain name of letters, digits, underscores and hyphens"
    }
    set line [Once "path_case $name"]
    set options [Options path_case [lrange $args 1 end] {-mean -sigma -limit} {-more -more_sigma}]
    set mean [Value -mean [dict get $options -mean] time]
    set sigma [Positive -sigma [dict get $options -sigma] time]
    set limit [Value -limit [dict get $options -limit] time]

    # Take the further paths as a pair of options
    set more 0
    set more_sigma $sigma
    if {[dict exists $options -more] != [dict exists $options -more_sigma]} {
        Error "path_case options -more and -more_sigma must be given together"
    }
    if {[dict exists $options -more]} {
        set more [Count -more [dict get $options -more] 1]
        set more_sigma [Positive -more_sigma [dict get $options -more_sigma] time]
    }
    dict set reading path_cases $name [dict create name $name mean $mean sigma $sigma \
        limit $limit more $more more_sigma $more_sigma line $line]
    return
}

# Read the sample counts of the path cases
proc amber::spec::read_path_samples {args} {
    variable reading
    Once path_samples
    set options [Options path_samples $args {-mc -sss_scales -sss_count -bootstrap -importance -seed}]
    set mc [Count -mc [dict get $options -mc] 1]
    set scales [Scales [dict get $options -sss_scales]]
    set count [Count -sss_count [dict get $options -sss_count] 1]
    set bootstrap [Count -bootstrap [dict get $options -bootstrap] 1]
    set importance [Count -importance [dict get $options -importance] 2]
    set seed [Seed [dict get $options -seed]]
    dict set reading spec path_samples [dict create mc $mc sss_scales $scales sss_count $count \
        bootstrap $bootstrap importance $importance seed $seed]
    return
}

# Read the worst-case point settings of the path cases
proc amber::spec::read_path_search {args} {
    variable reading
    Once path_search
    set options [Options path_search $args {-starts -axes -step -iterations -halvings -tolerance -angle -reach} {-difference}]
    set starts [Count -starts [dict get $options -starts] 1]
    dict set reading spec path_search [Search $starts $options]
    return
}

# Read the worst-case point settings of the cell decks
# The starts and the seed are those of the samples entry.
proc amber::spec::read_search {args} {
    variable reading
    Once search
    set options [Options search $args {-axes -step -iterations -halvings -tolerance -angle -reach -resolution -importance} {-difference}]
    if {![dict exists $reading spec samples]} {
        Error "search must follow the samples entry, whose -wcp_starts it takes"
    }
    set search [Search [dict get $reading spec samples wcp_starts] $options]
    dict set search resolution [Positive -resolution [dict get $options -resolution] charge]
    dict set search importance [Count -importance [dict get $options -importance] 2]
    dict set reading spec search $search
    return
}

# Check the search settings shared by the path cases and the cell decks
proc amber::spec::Search {starts options} {
    set axes [Count -axes [dict get $options -axes]]
    if {1 + 2 * $axes > $starts} {
        Error "-axes $axes needs at least [expr {1 + 2 * $axes}] starts, not $starts"
    }
    set step [Positive -step [dict get $options -step] sigma]
    set iterations [Count -iterations [dict get $options -iterations] 1]
    set halvings [Count -halvings [dict get $options -halvings]]
    set difference central
    if {[dict exists $options -difference]} {
        set difference [dict get $options -difference]
        if {$difference ni {central forward}} {
            Error "-difference \"$difference\" must be central or forward"
        }
    }
    set tolerance [Positive -tolerance [dict get $options -tolerance] sigma]
    set text [dict get $options -angle]
    set angle [Positive -angle $text angle]
    if {$angle >= 180.0} {
        Error "-angle $text must be below 180deg"
    }
    set reach [Positive -reach [dict get $options -reach] sigma]
    return [dict create starts $starts axes $axes step $step iterations $iterations halvings $halvings \
        difference $difference tolerance $tolerance angle $angle reach $reach]
}

# Return an analytic path case of a spec
proc amber::spec::path_case {spec name} {
    if {![dict exists $spec path_cases $name]} {
        set known [dict keys [dict get $spec path_cases]]
        if {[llength $known] == 0} {
            set known none
        }
        return -code error -errorcode {AMBER SPEC} \
            "spec [dict get $spec file] has no path_case $name (cases: [join $known {, }])"
    }
    return [dict get $spec path_cases $name]
}

# Read the Liberty grid and measurement settings
proc amber::spec::read_liberty {args} {
    variable reading
    set line [Once liberty]
    set options [Options liberty $args {-transition -load -points -added -relative -absolute -timestep -pin_transition}]
    foreach {option dimension} {-transition time -load capacitance} {
        set text [dict get $options $option]
        if {[catch {llength $text} count] || $count != 2} {
            Error "$option \"$text\" must be a first and a last value"
        }
        set range {}
        foreach item $text {
            lappend range [Positive $option $item $dimension]
        }
        if {[lindex $range 1] <= [lindex $range 0]} {
            Error "$option \"$text\" must rise from the first value to the last"
        }
        set [string range $option 1 end] $range
    }
    set points [Count -points [dict get $options -points] 2]
    set added [Count -added [dict get $options -added]]
    set relative [Positive -relative [dict get $options -relative] fraction]
    set absolute [Positive -absolute [dict get $options -absolute] time]
    set timestep [Positive -timestep [dict get $options -timestep] time]
    set pin [Positive -pin_transition [dict get $options -pin_transition] time]
    dict set reading spec liberty [dict create transition $transition load $load points $points \
        added $added relative $relative absolute $absolute timestep $timestep pin_transition $pin line $line]
    return
}

# Read the grid and bisection settings of the storage cells' constraints
proc amber::spec::read_constraint {args} {
    variable reading
    set line [Once constraint]
    set options [Options constraint $args {-transition -points -added -relative -absolute -span -resolution -window -step}]
    set text [dict get $options -transition]
    if {[catch {llength $text} count] || $count != 2} {
        Error "-transition \"$text\" must be a first and a last value"
    }
    set range [lmap item $text {Positive -transition $item time}]
    if {[lindex $range 1] <= [lindex $range 0]} {
        Error "-transition \"$text\" must rise from the first value to the last"
    }
    set points [Count -points [dict get $options -points] 2]
    set added [Count -added [dict get $options -added]]
    set relative [Positive -relative [dict get $options -relative] fraction]
    set absolute [Positive -absolute [dict get $options -absolute] time]
    set span [Positive -span [dict get $options -span] time]
    set resolution [Positive -resolution [dict get $options -resolution] time]
    if {$resolution >= $span} {
        Error "-resolution [dict get $options -resolution] must be below the span [dict get $options -span]"
    }
    if {$absolute <= $resolution} {
        Error "-absolute [dict get $options -absolute] must be above the resolution [dict get $options -resolution]"
    }
    set window [Positive -window [dict get $options -window] time]
    set step [Positive -step [dict get $options -step] time]
    dict set reading spec constraint [dict create transition $range points $points added $added \
        relative $relative absolute $absolute span $span resolution $resolution window $window step $step line $line]
    return
}

# Check entries that depend on each other and assemble the spec
proc amber::spec::Finish {file last} {
    variable commands
    variable reading

    # Check for missing entries
    set seen [dict get $reading seen]
    foreach name $commands {
        switch -- $name {
            cell {set present [expr {[dict size [dict get $reading cells]] > 0}]}
            strike {set present [expr {[llength [dict get $reading strikes]] > 0}]}
            default {set present [dict exists $seen $name]}
        }
        if {!$present} {
            Fail $file $last "missing entry $name"
        }
    }

    # Require the path settings once a path case is given
    if {[dict size [dict get $reading path_cases]] > 0} {
        foreach name {path_samples path_search} {
            if {![dict exists $seen $name]} {
                Fail $file $last "missing entry $name, which the path cases need"
            }
        }
    }

    # Collect problems between entries, then report the first by line
    set problems {}
    set cells [dict get $reading cells]
    set default [dict get $reading spec qspec default]
    set cell_qspecs {}
    dict for {cell entry} [dict get $reading qspec_cells] {
        if {![dict exists $cells $cell]} {
            lappend problems [list [dict get $entry line] "qspec -cell names $cell, which has no cell entry"]
            continue
        }
        dict set cell_qspecs $cell [dict get $entry value]
    }
    set absolute [dict get $reading spec replay absolute]
    set absolute_text [dict get $reading absolute_text]
    dict for {cell entry} $cells {
        set line [dict get $entry line]
        set qspec $default
        if {[dict exists $cell_qspecs $cell]} {
            set qspec [dict get $cell_qspecs $cell]
        }
        set qmax [dict get $entry qmax]
        if {$qmax < 2.0 * $qspec} {
            lappend problems [list $line "qmax [Charge $qmax] of $cell is below twice Qspec [Charge $qspec]"]
        }

        # Allow a relative slack of 1e-9 because a third is not exact in binary
        set resolution [dict get $entry resolution]
        if {3.0 * $resolution > $absolute * (1.0 + 1e-9)} {
            lappend problems [list $line "resolution [Charge $resolution] of $cell is above a third\
                of the replay absolute tolerance $absolute_text ([Charge [expr {$absolute / 3.0}]])"]
        }
    }
    foreach strike [dict get $reading strikes] {
        set cell [dict get $strike cell]
        if {![dict exists $cells $cell]} {
            lappend problems [list [dict get $strike line] "strike names $cell, which has no cell entry"]
        }
    }
    dict for {cell states} [dict get $reading spec samples mc_states] {
        foreach state $states {
            set struck 0
            foreach strike [dict get $reading strikes] {
                if {[dict get $strike cell] eq $cell && [dict get $strike state] eq $state} {
                    set struck 1
                }
            }
            if {!$struck} {
                lappend problems [list [dict get $reading samples_line] "samples -mc_states names $cell $state, which has no strike"]
            }
        }
    }
    foreach key {mc_cells sss_cells wcp_cells} {
        foreach cell [dict get $reading spec samples $key] {
            set struck [lsearch -exact [lmap strike [dict get $reading strikes] {dict get $strike cell}] $cell]
            if {$struck < 0} {
                lappend problems [list [dict get $reading samples_line] "samples -$key names $cell, which has no strike"]
            }
        }
    }
    foreach proof [dict get $reading proofs] {
        set cell [dict get $proof cell]
        set found 0
        foreach strike [dict get $reading strikes] {
            if {[dict get $strike cell] eq $cell && [dict get $strike state] eq [dict get $proof state]
                    && [lsort [dict get $strike nodes]] eq [lsort [dict get $proof nodes]]} {
                set found 1
            }
        }
        if {!$found} {
            lappend problems [list [dict get $proof line] "proof names no strike of the spec\
                ($cell state [dict get $proof state] node [dict get $proof nodes])"]
        } elseif {[dict get $cells $cell qmax] < 2.0 * [dict get $proof qspec]} {
            lappend problems [list [dict get $proof line] "qmax [Charge [dict get $cells $cell qmax]] of $cell\
                is below twice the proof Qspec [Charge [dict get $proof qspec]]"]
        }
    }
    if {[llength $problems] > 0} {
        lassign [lindex [lsort -integer -index 0 $problems] 0] line message
        Fail $file $line $message
    }

    # Assemble the result
    set spec [dict get $reading spec]
    return [dict create \
        file $file \
        corner [dict get $spec corner] \
        pulse [dict get $spec pulse] \
        timestep [dict get $spec timestep] \
        replay [dict get $spec replay] \
        qspec [dict create default $default cells $cell_qspecs] \
        cells $cells \
        strikes [dict get $reading strikes] \
        sigma_targets [dict get $spec sigma_targets] \
        disagree_factor [dict get $spec disagree_factor] \
        samples [dict get $spec samples] \
        path_cases [dict get $reading path_cases] \
        path_samples [expr {[dict exists $spec path_samples] ? [dict get $spec path_samples] : {}}] \
        path_search [expr {[dict exists $spec path_search] ? [dict get $spec path_search] : {}}] \
        search [expr {[dict exists $spec search] ? [dict get $spec search] : {}}] \
        liberty [expr {[dict exists $spec liberty] ? [dict get $spec liberty] : {}}] \
        constraint [expr {[dict exists $spec constraint] ? [dict get $spec constraint] : {}}] \
        early_stop [expr {[dict exists $spec early_stop] ? [dict get $spec early_stop] : {}}] \
        proofs [dict get $reading proofs]]
}

# Format a charge for a message
proc amber::spec::Charge {coulombs} {
    return "[amber::units::format_fc $coulombs]fC"
}
