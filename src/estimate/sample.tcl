# Sampling on cell decks

namespace eval amber::sample {
    variable runs 0
}

# Throw a sampling error
proc amber::sample::Fail {message} {
    return -code error -level 2 -errorcode {AMBER SAMPLE} $message
}

# Refuse a sample deck's records with a reason
proc amber::sample::Reject {reason} {
    return -code error -errorcode {AMBER SAMPLE REJECT} $reason
}

# Return the mismatch variables of a cell in netlist order
# params is a dict of device model to its mismatch parameters, as the flattener lists them.
proc amber::sample::variables {cell params} {
    set names {}
    foreach device [dict get $cell devices] {
        set model [dict get $device model]
        if {![dict exists $params $model] || [llength [dict get $params $model]] == 0} {
            Fail "device [dict get $device name] of [dict get $cell name]: the flattened models give $model no mismatch parameter"
        }
        foreach param [dict get $params $model] {
            lappend names [dict get $device name].$param
        }
    }
    return $names
}

# Turn a point into the parameter values of each instance
proc amber::sample::mismatch {variables point} {
    if {[llength $variables] != [llength $point]} {
        Fail "a point of [llength $point] values does not match [llength $variables] mismatch variables"
    }
    set result [dict create]
    foreach name $variables value $point {
        if {![regexp {^([^.]+)\.([a-z0-9_]+)$} $name -> instance param]} {
            Fail "mismatch variable '$name' is not INSTANCE.PARAMETER"
        }
        if {![amber::units::finite $value]} {
            Fail "mismatch value '$value' of $name is not a finite number"
        }
        dict set result $instance $param $value
    }
    return $result
}

# Refuse sample deck records that do not answer every pair with a Qcrit, none or lost and a widening count
proc amber::sample::check {expect records} {
    set rest {}
    set widen {}
    foreach record $records {
        lassign $record name keys values
        if {$name ne "widen"} {
            lappend rest $record
            continue
        }
        set line [join [list $name {*}$keys = {*}$values]]
        if {$keys ni $expect} {
            Reject "unexpected pair $keys in line '$line'"
        }
        if {[dict exists $widen $keys]} {
            Reject "widen $keys appears twice"
        }
        if {[llength $values] != 1 || ![regexp {^[0-9]{1,3}$} [lindex $values 0]]} {
            Reject "widening count in line '$line' is not one whole number"
        }
        dict set widen $keys [lindex $values 0]
    }
    if {[catch {amber::qcrit::check $expect $rest {none lost}} message]} {
        Reject $message
    }
    foreach pair $expect {
        if {![dict exists $widen $pair]} {
            Reject "no widen line for $pair"
        }
    }

    # Hold every Qcrit to a number, none or lost, and a lost one to a bracket that ends lost
    set found {}
    foreach record $rest {
        lassign $record name keys values
        dict set found $name $keys $values
    }
    dict for {pair values} [dict get $found qcrit] {
        set value [lindex $values 0]
        if {$value ni {none lost} && [catch {amber::pool::value $value}]} {
            Reject "value '$value' is not a number, none or lost in line 'qcrit [join $pair] = $value'"
        }
        set bracket [dict get $found bracket $pair]
        set line "bracket [join $pair] = [join $bracket]"
        lassign $bracket low high
        if {[catch {amber::pool::value $low}]} {
            Reject "value '$low' is not a number in line '$line'"
        }
        if {$high ni {none lost} && [catch {amber::pool::value $high}]} {
            Reject "value '$high' is not a number, none or lost in line '$line'"
        }
        if {($value eq "lost") != ($high eq "lost")} {
            Reject "qcrit [join $pair] is '$value' but its bracket ends at '$high'"
        }
    }
}

# Read the Qcrit of every pair from a sample deck's result, a number, none or lost
proc amber::sample::values {entry} {
    set result [dict create]
    dict for {pair values} [amber::pool::records $entry qcrit] {
        dict set result $pair [Value [lindex $values 0]]
    }
    return $result
}

# Convert one printed Qcrit
proc amber::sample::Value {text} {
    if {$text eq "lost"} {
        return lost
    }
    return [amber::pool::value $text]
}

# Read the Qcrit, bracket and widening records of every pair from a sample deck's result
proc amber::sample::Records {entry} {
    set result [dict create]
    foreach name {qcrit bracket widen} {
        dict for {pair values} [amber::pool::records $entry $name] {
            dict set result $pair $name $values
        }
    }
    dict for {pair record} $result {
        dict set result $pair qcrit [Value [lindex [dict get $record qcrit] 0]]
    }
    return $result
}

# Measure every pair of a cell at a list of points and return their full records
proc amber::sample::records {id name points} {
    upvar #0 [namespace current]::run$id run
    measure $id $name $points
    return [lmap point $points {
        set key $run(point,$name,$point)
        if {[info exists run(failed,$key)]} {
            Fail "deck $key of $name failed, so it has no records: $run(failed,$key)"
        }
        set run(records,$key)
    }]
}

# Create a sampling run over some cells
# nominal is a dict of cell name to a dict of (strike, state) pairs to nominal Qcrit.
proc amber::sample::create {spec cells plan nominal models args} {
    variable runs
    set options [dict merge [dict create -jobs {} -bracket {} -label sample -resolution {}] $args]
    set id [incr runs]
    upvar #0 [namespace current]::run$id run
    array unset run
    set run(spec) $spec
    set run(plan) $plan
    set run(nominal) $nominal
    set run(models) $models
    set run(fields) [amber::deck::models $models]
    set run(jobs) [dict get $options -jobs]
    set run(bracket) [dict get $options -bracket]
    set run(resolution) [dict get $options -resolution]
    set run(label) [dict get $options -label]
    set run(context) {}
    set run(cached) 0
    set params [amber::kit::mismatch_params [lindex $models 1]]
    dict for {name strikes} $plan {
        set run(cell,$name) [dict get $cells $name]
        set run(variables,$name) [variables [dict get $cells $name] $params]
        set run(pairs,$name) [lmap strike $strikes {
            list [join [dict get $strike nodes] +] [dict get $strike state]
        }]
        set run(rows,$name) {}
        set run(decks,$name) 0
        set run(ran,$name) 0
        set run(milliseconds,$name) 0
    }
    return $id
}

# Drop a run and its memo
proc amber::sample::destroy {id} {
    upvar #0 [namespace current]::run$id run
    array unset run
}

# Return the mismatch variables of a cell in a run
proc amber::sample::cell_variables {id name} {
    upvar #0 [namespace current]::run$id run
    return $run(variables,$name)
}

# Return the bisection resolution of a run's decks, or set it first
# Setting it drops the memo of points to decks, because those decks bisect to the old resolution.
proc amber::sample::resolution {id args} {
    upvar #0 [namespace current]::run$id run
    if {[llength $args] > 1} {
        Fail "a run takes one resolution, not [llength $args]"
    }
    if {[llength $args] == 1} {
        set value [lindex $args 0]
        if {![amber::units::finite $value] || $value <= 0} {
            Fail "the resolution of a run must be a charge above 0, not \"$value\""
        }
        set run(resolution) [expr {double($value)}]
        array unset run point,*
    }
    return $run(resolution)
}

# Return the sampled pairs of a cell in a run
proc amber::sample::pairs {id name} {
    upvar #0 [namespace current]::run$id run
    return $run(pairs,$name)
}

# Name the estimator, scale, seed and stream of the points that come next
proc amber::sample::context {id estimator scale seed stream} {
    upvar #0 [namespace current]::run$id run
    set run(context) [list $estimator $scale $seed $stream]
    foreach name [array names run drawn,*] {
        unset run($name)
    }
}

# Return a limit state g(z) = Qcrit(z) - Qspec for one pair of a cell
# A strike that does not flip at qmax gives qmax - Qspec, a lower bound of g that only
# its sign may be read from. A lost strike counts as a Qcrit of 0. The state also tells
# the Monte Carlo count which points were lost and which decks failed.
proc amber::sample::state {id name pair qspec} {
    upvar #0 [namespace current]::run$id run
    if {$pair ni $run(pairs,$name)} {
        Fail "$name has no sampled strike [join $pair]"
    }
    set state [amber::limit::create "$name [join $pair] at [amber::units::format_fc $qspec] fC" \
        $run(variables,$name) [list amber::sample::Evaluate $id $name $pair $qspec]]
    dict set state outcomes [list amber::sample::Outcomes $id $name $pair $qspec]
    return $state
}

# Evaluate g at a list of points
proc amber::sample::Evaluate {id name pair qspec points} {
    upvar #0 [namespace current]::run$id run
    set values {}
    foreach outcome [Outcomes $id $name $pair $qspec $points] {
        lassign $outcome kind value
        if {$kind eq "failed"} {
            return -code error -errorcode {AMBER LIMIT UNDEFINED} \
                "deck $value of $name failed, so g of [join $pair] has no value there: $run(failed,$value)"
        }
        lappend values $value
    }
    return $values
}

# Return the kind and value of g at each point: measured and g, lost and g, or failed and the deck key
proc amber::sample::Outcomes {id name pair qspec points} {
    upvar #0 [namespace current]::run$id run
    set qmax [dict get $run(spec) cells $name qmax]
    set outcomes {}
    foreach measured [measure $id $name $points] point $points {
        set qcrit [dict get $measured $pair]
        switch -- $qcrit {
            none {
                lappend outcomes [list measured [expr {$qmax - $qspec}]]
            }
            lost {
                lappend outcomes [list lost [expr {0.0 - $qspec}]]
            }
            failed {
                lappend outcomes [list failed $run(point,$name,$point)]
            }
            default {
                lappend outcomes [list measured [expr {$qcrit - $qspec}]]
            }
        }
    }
    return $outcomes
}

# Measure every pair of a cell at a list of points, running only the decks not yet read
proc amber::sample::measure {id name points} {
    upvar #0 [namespace current]::run$id run
    set cell $run(cell,$name)
    set strikes [dict get $run(plan) $name]
    set nominal [dict get $run(nominal) $name]

    # Write every deck and find those this run has not read
    set keys {}
    set jobs {}
    set wanted {}
    foreach point $points {
        if {[info exists run(point,$name,$point)]} {
            lappend keys $run(point,$name,$point)
            continue
        }
        set job [amber::deck::qcrit $run(spec) $cell $strikes $run(fields) \
            -mismatch [mismatch $run(variables,$name) $point] \
            -nominal $nominal -bracket $run(bracket) -resolution $run(resolution) \
            -centres [centres $id $name $point]]
        set key [amber::pool::key [dict get $job deck]]
        lappend keys $key
        if {![info exists run(result,$key)] && $key ni $wanted} {
            lappend wanted $key
            dict set job label "$name sample [string range $key 0 11]"
            lappend jobs $job
        }
    }

    # Run the missing decks in one pool call
    if {[llength $jobs] > 0} {
        set options [list -progress [list amber::sample::Progress $id]]
        if {$run(jobs) ne ""} {
            lappend options -jobs $run(jobs)
        }
        set started [clock milliseconds]
        set before $run(cached)
        puts stderr "$run(label): [llength $jobs] decks of $name to the pool"
        set results [amber::pool::run $jobs -failed return {*}$options]
        set failed 0
        foreach key $wanted result $results {
            if {[dict get $result key] ne $key} {
                Fail "the pool returned deck [dict get $result key] for deck $key"
            }

            # Keep a failed deck's reason, and mark its pairs so that no count takes them
            if {[dict exists $result failed]} {
                incr failed
                set run(failed,$key) [dict get $result failed]
                set run(result,$key) [dict create]
                foreach pair $run(pairs,$name) {
                    dict set run(result,$key) $pair failed
                }
                puts stderr "$run(label): deck $key of $name failed: [dict get $result failed]"
                continue
            }
            set run(result,$key) [values $result]
            set run(records,$key) [Records $result]
        }
        puts stderr [format "%s: %d decks of %s done, %d from the cache, %d failed, in %.1f s" $run(label) \
            [llength $jobs] $name [expr {$run(cached) - $before}] $failed \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
        incr run(decks,$name) [llength $jobs]
        incr run(ran,$name) [expr {[llength $jobs] - ($run(cached) - $before)}]
        if {$run(cached) - $before < [llength $jobs]} {
            incr run(milliseconds,$name) [expr {[clock milliseconds] - $started}]
        }
    }

    # Log each point once under its estimator, scale and index
    foreach point $points key $keys {
        set run(point,$name,$point) $key
    }
    set context $run(context)
    set drawn [expr {[info exists run(drawn,$name)] ? $run(drawn,$name) : 0}]
    set measured {}
    foreach point $points key $keys {
        set row [list {*}$context $drawn]
        if {[dict exists $run(rows,$name) $row]} {
            if {[lindex [dict get $run(rows,$name) $row] 0] ne $key} {
                Fail "sample $drawn of $name under [join $context] gave another deck than before"
            }
        } else {
            dict set run(rows,$name) $row [list $key $point]
        }
        incr drawn
        lappend measured $run(result,$key)
    }
    set run(drawn,$name) $drawn
    return $measured
}

# Return the predicted bracket of every pair of a cell at a point, where it is narrower than the fixed one
proc amber::sample::centres {id name point} {
    upvar #0 [namespace current]::run$id run
    if {![info exists run(model,$name)]} {
        return {}
    }
    set resolution $run(resolution)
    if {$resolution eq ""} {
        set resolution [dict get $run(spec) cells $name resolution]
    }
    set centres {}
    dict for {pair model} $run(model,$name) {
        lassign [amber::gradient::bracket $model $point $run(predict) [expr {4.0 * $resolution}]] centre half
        if {$half < $run(bracket) * [dict get $run(nominal) $name $pair]} {
            dict set centres $pair [list $centre $half]
        }
    }
    return $centres
}

# Measure the Qcrit gradient of a cell at the origin and start its sample brackets from it
# The decks at -h and +h along every variable keep the fixed bracket, and their Qcrit are written
# to a table that is read back for the model.
proc amber::sample::predict {id name step count path command} {
    upvar #0 [namespace current]::run$id run
    set variables $run(variables,$name)
    set jobs {}
    foreach point [amber::gradient::points [llength $variables] $step] {
        set job [amber::deck::qcrit $run(spec) $run(cell,$name) [dict get $run(plan) $name] $run(fields) \
            -mismatch [mismatch $variables $point] -nominal [dict get $run(nominal) $name] \
            -bracket $run(bracket) -resolution $run(resolution)]
        dict set job label "$name gradient [llength $jobs]"
        lappend jobs $job
    }
    set options {}
    if {$run(jobs) ne ""} {
        lappend options -jobs $run(jobs)
    }
    set started [clock milliseconds]
    puts stderr "$run(label): [llength $jobs] gradient decks of $name to the pool"
    set results [amber::pool::run $jobs {*}$options]
    puts stderr [format "%s: %d gradient decks of %s done in %.1f s" $run(label) [llength $jobs] $name \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    amber::qcrit::write_file $path [amber::gradient::text $name $step $variables [dict get $run(nominal) $name] \
        [lmap result $results {values $result}] $command]
    use_model $id $name [amber::gradient::read $path $run(pairs,$name) $variables $step] $count
}

# Start a cell's sample brackets from a model of its pairs, count residuals wide
proc amber::sample::use_model {id name model count} {
    upvar #0 [namespace current]::run$id run
    foreach pair $run(pairs,$name) {
        if {![dict exists $model $pair]} {
            Fail "the model of $name has no pair [join $pair]"
        }
    }
    set run(model,$name) $model
    set run(predict) $count
}

# Return the model that a cell's sample brackets start from
proc amber::sample::model {id name} {
    upvar #0 [namespace current]::run$id run
    if {![info exists run(model,$name)]} {
        Fail "$name has no model to predict its sample brackets from"
    }
    return $run(model,$name)
}

# Count cached decks
proc amber::sample::Progress {id event label key} {
    upvar #0 [namespace current]::run$id run
    if {$event eq "cached"} {
        incr run(cached)
    }
}

# Return the deck counts and pool time of one cell in a run
proc amber::sample::counts {id name} {
    upvar #0 [namespace current]::run$id run
    return [dict create decks $run(decks,$name) ran $run(ran,$name) milliseconds $run(milliseconds,$name)]
}

# Write the per-sample table of one cell
# A Qcrit reads none, lost or failed where the deck printed no number, and the last column
# counts the pairs that the sample lost.
proc amber::sample::table {id name command} {
    upvar #0 [namespace current]::run$id run
    set pairs $run(pairs,$name)
    set header [list estimator scale seed stream index key {*}$run(variables,$name)]
    foreach pair $pairs {
        lappend header "qcrit_[join $pair _]_fC"
    }
    lappend header lost
    set lines [list "# Samples of $name, written by $command" [join $header \t]]
    dict for {row entry} $run(rows,$name) {
        lassign $entry key point
        set line [list {*}$row $key]
        foreach value $point {
            lappend line [format %.6f $value]
        }
        set measured $run(result,$key)
        set lost 0
        foreach pair $pairs {
            set qcrit [dict get $measured $pair]
            if {$qcrit eq "lost"} {
                incr lost
            }
            lappend line [expr {$qcrit in {none lost failed} ? $qcrit : [amber::units::format_fc $qcrit]}]
        }
        lappend line $lost
        lappend lines [join $line \t]
    }
    return [join $lines \n]\n
}

# Return the deck keys of a cell's rows in a run, each once, in the order they were first read
proc amber::sample::keys {id name} {
    upvar #0 [namespace current]::run$id run
    set result {}
    dict for {row entry} $run(rows,$name) {
        dict set result [lindex $entry 0] {}
    }
    return [dict keys $result]
}

# Return the key and reason of every failed deck among the rows of an estimator and scale
proc amber::sample::failed_decks {id name estimator scale} {
    upvar #0 [namespace current]::run$id run
    set result {}
    dict for {row entry} $run(rows,$name) {
        set key [lindex $entry 0]
        if {[lindex $row 0] eq $estimator && [lindex $row 1] == $scale && [info exists run(failed,$key)]
                && ![dict exists $result $key]} {
            dict set result $key $run(failed,$key)
        }
    }
    return $result
}

# Return the Qcrit values of one pair over the rows of an estimator and scale
proc amber::sample::column {id name pair estimator scale} {
    upvar #0 [namespace current]::run$id run
    set result {}
    dict for {row entry} $run(rows,$name) {
        if {[lindex $row 0] eq $estimator && [lindex $row 1] == $scale} {
            lappend result [dict get $run(result,[lindex $entry 0]) $pair]
        }
    }
    return $result
}

# Return the Qspec limits of a pair: the cell's own, then a proof point's
proc amber::sample::limits {spec name pair} {
    set limits [list [list spec [amber::spec::qspec $spec $name]]]
    foreach proof [dict get $spec proofs] {
        if {[dict get $proof cell] eq $name && [dict get $proof state] eq [lindex $pair 1]
                && [join [dict get $proof nodes] +] eq [lindex $pair 0]} {
            lappend limits [list proof [dict get $proof qspec]]
        }
    }
    return $limits
}

# Return each cell, pair, limit kind and Qspec that a plan is judged against
proc amber::sample::judged {spec plan} {
    set result {}
    dict for {name strikes} $plan {
        foreach strike $strikes {
            set pair [list [join [dict get $strike nodes] +] [dict get $strike state]]
            foreach limit [limits $spec $name $pair] {
                lappend result $name $pair {*}$limit
            }
        }
    }
    return $result
}

# Return the cells that a sampling stage runs on: those named, else the spec's list, else its default
# mc falls back on every struck cell and sss on the proof cells. For wcp these are the cells whose
# strikes are searched at the cell's own Qspec, and none by default, because the proof points are
# searched apart (amber::sample::covers).
proc amber::sample::picked {spec stage names} {
    set proofs [lsort -unique [lmap proof [dict get $spec proofs] {dict get $proof cell}]]
    switch -- $stage {
        mc {
            set listed [dict get $spec samples mc_cells]
            set fallback [lsort -unique [lmap strike [dict get $spec strikes] {dict get $strike cell}]]
        }
        sss {
            set listed [dict get $spec samples sss_cells]
            set fallback $proofs
        }
        wcp {
            set listed [dict get $spec samples wcp_cells]
            set fallback {}
        }
        default {
            Fail "unknown sampling stage \"$stage\", expected mc, sss or wcp"
        }
    }
    if {[llength $names] > 0} {
        return $names
    }
    if {[llength $listed] > 0} {
        return $listed
    }
    return $fallback
}

# Tell whether a sampling stage judges one limit of a cell, the cell's own Qspec or a proof point
# Every stage judges a proof point where it runs on the cell, and wcp searches every proof point
# of the spec, or those of the named cells. mc judges only the states of samples -mc_states of a
# listed cell when a state is given.
proc amber::sample::covers {spec stage names name kind {state {}}} {
    if {$state ne {} && [Unlisted $spec $stage $names $name $state]} {
        return 0
    }
    if {$name in [picked $spec $stage $names]} {
        return 1
    }
    if {$stage ne "wcp" || $kind ne "proof"} {
        return 0
    }
    return [expr {[llength $names] == 0 || $name in $names}]
}

# Tell whether mc leaves out a state of a cell, one that samples -mc_states does not name
# The named states hold only when no cells are named on the command line.
proc amber::sample::Unlisted {spec stage names name state} {
    set states [dict get $spec samples mc_states]
    return [expr {$stage eq "mc" && [llength $names] == 0 && [dict exists $states $name]
        && $state ni [dict get $states $name]}]
}

# Return the strikes of a plan that a sampling stage runs
# A hold strike has no Qcrit below qmax to sample, so it is left out, and mc takes only the
# states that samples -mc_states names of a listed cell, unless the cells are named.
proc amber::sample::Sampled {spec command plan names} {
    set result [dict create]
    dict for {name strikes} $plan {
        set kept {}
        foreach strike $strikes {
            if {[dict get $strike expect] eq "hold" || [Unlisted $spec $command $names $name [dict get $strike state]]} {
                continue
            }
            lappend kept $strike
        }
        if {[llength $kept] > 0} {
            dict set result $name $kept
        }
    }
    return $result
}

# Read the spec, measure the nominal Qcrit of the cells and create the run
proc amber::sample::Prepare {command options names} {
    set spec [amber::spec::load [dict get $options -spec]]
    set cells [amber::cells::load [dict get $options -cellfile]]
    set samples [dict get $spec samples]
    foreach {key what} {bracket "-bracket, the starting bracket of a sample deck"} {
        if {![dict exists $samples $key]} {
            Fail "[dict get $spec file]: the samples entry needs $what, for $command on cell decks"
        }
    }
    set names [picked $spec mc $names]
    set plan [Sampled $spec $command [amber::qcrit::plan $spec $cells $names] [dict get $options -cells]]

    # Start every sample bracket from the nominal Qcrit
    set out [dict get $options -out]
    set nominal_options [list -spec [dict get $options -spec] -only [dict keys $plan] \
        -out [file join $out nominal]]
    if {[dict get $options -jobs] ne ""} {
        lappend nominal_options -jobs [dict get $options -jobs]
    }
    set measured [amber::qcrit::run {*}$nominal_options]
    if {[dict get $measured errors] > 0} {
        Fail "the nominal Qcrit of [join [dict keys $plan] {, }] has [dict get $measured errors] error(s):\n[dict get $measured report]"
    }
    set nominal {}
    set wanted {}
    dict for {name strikes} $plan {
        foreach strike $strikes {
            lappend wanted [list $name [join [dict get $strike nodes] +] [dict get $strike state]]
        }
    }
    foreach row [dict get $measured rows] {
        if {[list [dict get $row cell] [dict get $row strike] [dict get $row state]] ni $wanted} {
            continue
        }
        if {[dict get $row qcrit] eq "none"} {
            Fail "[dict get $row cell] [dict get $row strike] [dict get $row state] reads none at nominal, so a sample bracket has no start"
        }
        dict set nominal [dict get $row cell] [list [dict get $row strike] [dict get $row state]] [dict get $row qcrit]
    }
    set id [create $spec $cells $plan $nominal [amber::qcrit::models $spec] \
        -jobs [dict get $options -jobs] -bracket [dict get $samples bracket] -label $command]

    # Predict each sample's bracket from the gradient at the origin
    if {[dict exists $samples predict]} {
        dict for {name strikes} $plan {
            predict $id $name 1.0 [dict get $samples predict] [amber::path build gradient $name.tsv] "bin/amber-upset $command"
        }
    }
    return [list $spec $plan $nominal $id]
}

# Fill in the options of a sampling command
proc amber::sample::Options {command arguments} {
    set options [dict merge [dict create -spec [amber::spec::default_file] -cellfile "" -cells {} \
        -jobs "" -samples "" -seed "" -out [amber::path build $command]] $arguments]
    if {[dict get $options -jobs] eq ""} {
        dict set options -jobs [amber::pool::Cores]
    }
    return $options
}

# Format the deck counts and times of every cell in a run
# A pool call keeps its jobs busy, so the pool time times the job count over the decks run
# is the time of one deck.
proc amber::sample::Budget {id command plan jobs} {
    set lines {}
    dict for {name strikes} $plan {
        set counts [counts $id $name]
        set ran [dict get $counts ran]
        set seconds [expr {[dict get $counts milliseconds] / 1000.0}]
        set line [format "%s decks of %s: %d written, %d run, %d from the cache, %.1f s in the pool on %d jobs" \
            $command $name [dict get $counts decks] $ran [expr {[dict get $counts decks] - $ran}] $seconds $jobs]
        if {$ran > 0} {
            append line [format ", %.2f s per deck" [expr {$seconds * min($jobs, $ran) / $ran}]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Write the mean and sigma of amber_inv_1's Monte Carlo Qcrit for the signoff sampler bench
# The decks that failed are left out, as the Monte Carlo count leaves them out.
proc amber::sample::sampler_text {id} {
    set lines [list "* Monte Carlo Qcrit of amber_inv_1 in fC, written by bin/amber-upset mc"]
    foreach state {a0 a1} {
        set values [lsearch -all -inline -exact -not [column $id amber_inv_1 [list Y $state] mc 1] failed]
        foreach word {none lost} {
            if {$word in $values} {
                Fail "amber_inv_1 Y $state reads $word in a Monte Carlo sample, so its mean is not defined"
            }
        }
        lassign [amber::stats::moments [lmap value $values {expr {$value * 1e15}}]] mean sigma
        lappend lines ".param au_mc_amber_inv_1_y_${state}_mean = [format %.6g $mean]"
        lappend lines ".param au_mc_amber_inv_1_y_${state}_sigma = [format %.6g $sigma]"
        lappend lines "* [llength $values] samples"
    }
    return [join $lines \n]\n
}

# Describe a pair's Qcrit over the Monte Carlo samples
proc amber::sample::Spread {id name pair} {
    set values [column $id $name $pair mc 1]
    set numbers [lmap value $values {
        if {$value in {none lost failed}} continue
        expr {$value * 1e15}
    }]
    set words {}
    foreach word {none lost failed} {
        set found [llength [lsearch -all -exact $values $word]]
        if {$found > 0} {
            lappend words "$word in $found"
        }
    }
    if {[llength $numbers] < 2} {
        return "Qcrit read a number in [llength $numbers] of [llength $values] samples ([join $words {, }])"
    }
    lassign [amber::stats::moments $numbers] mean sigma
    set text [format "Qcrit mean %.4g fC, sigma %.4g fC, least %.4g fC" $mean $sigma \
        [tcl::mathfunc::min {*}$numbers]]
    if {[llength $words] > 0} {
        append text ", [join $words {, }] samples"
    }
    return $text
}

# Return the report lines that name the failed decks of each cell under an estimator and scale
proc amber::sample::Failed {id plan estimator scale what} {
    set lines {}
    dict for {name strikes} $plan {
        set failed [failed_decks $id $name $estimator $scale]
        if {[dict size $failed] == 0} {
            continue
        }
        set drawn [llength [column $id $name [lindex [pairs $id $name] 0] $estimator $scale]]
        lappend lines "$name: [dict size $failed] of $drawn $what decks failed in ngspice and are not counted"
        dict for {key reason} $failed {
            lappend lines "  $key: [lindex [split $reason \n] 0]"
        }
    }
    return $lines
}

# Run brute Monte Carlo on the cell decks and return the report
proc amber::sample::mc {args} {
    set options [Options mc $args]
    set started [clock milliseconds]
    lassign [Prepare mc $options [dict get $options -cells]] spec plan nominal id
    set samples [dict get $spec samples]
    set count [expr {[dict get $options -samples] ne "" ? [dict get $options -samples] : [dict get $samples mc]}]
    set seed [expr {[dict get $options -seed] ne "" ? [dict get $options -seed] : [dict get $samples seed]}]
    set out [dict get $options -out]
    file delete -force [file join $out report.txt] [file join $out sampler.spice] [file join $out results.tsv]

    # Sample every pair against each of its limits
    set lines [list [format "Monte Carlo on cell decks: %d samples per cell, seed %d, stream %d, bracket %s%% of nominal" \
        $count $seed $amber::mc::stream [format %g [expr {100.0 * [dict get $samples bracket]}]]]]
    lappend lines ""
    set header [format "%-14s %-6s %-5s %-5s %8s %9s %5s %10s  %s" cell strike state limit "Qspec fC" failures lost p \
        "95% interval (Clopper-Pearson)"]
    lappend lines $header [string repeat - [string length $header]]
    set results {}
    foreach {name pair kind qspec} [judged $spec $plan] {
        context $id mc 1 $seed $amber::mc::stream
        set result [amber::mc::run [state $id $name $pair $qspec] $count $seed]
        lappend results [dict merge $result [dict create cell $name pair $pair limit $kind qspec $qspec]]
        set line [format "%-14s %-6s %-5s %-5s %8s %9s %5d" $name {*}$pair $kind [amber::units::format_fc $qspec] \
            "[dict get $result failures]/[dict get $result count]" [dict get $result lost]]
        if {[dict get $result count] == 0} {
            append line "  not estimated, because every deck failed"
        } else {
            append line [format " %10.4g  %.4g .. %.4g" [dict get $result p] [dict get $result lower] [dict get $result upper]]
        }
        lappend lines $line
    }

    # Name the failed decks, then describe the spread and the runs
    set failed [Failed $id $plan mc 1 "Monte Carlo"]
    if {[llength $failed] > 0} {
        lappend lines "" {*}$failed
    }
    lappend lines ""
    dict for {name strikes} $plan {
        foreach pair [pairs $id $name] {
            lappend lines [format "%-14s %-6s %-5s %s" $name {*}$pair [Spread $id $name $pair]]
        }
    }
    if {[dict exists $plan amber_inv_1]} {
        set sampler [file join $out sampler.spice]
        amber::qcrit::write_file $sampler [sampler_text $id]
        lappend lines "" "amber_inv_1: mean and sigma for the signoff sampler bench in $sampler"
    }
    return [Finish $id mc $plan $options $lines $results $started]
}

# Return the SSS count of a cell: the command's -samples, else the cell's own count, else the spec's
proc amber::sample::Count {options samples name} {
    if {[dict get $options -samples] ne ""} {
        return [dict get $options -samples]
    }
    if {[dict exists $samples sss_counts $name]} {
        return [dict get $samples sss_counts $name]
    }
    return [dict get $samples sss_count]
}

# Run scaled-sigma sampling on the cell decks and return the report
proc amber::sample::sss {args} {
    set options [Options sss $args]
    set started [clock milliseconds]
    set spec [amber::spec::load [dict get $options -spec]]
    set names [picked $spec sss [dict get $options -cells]]
    if {[llength $names] == 0} {
        Fail "[dict get $spec file]: neither samples -sss_cells nor a proof entry names a cell, so give -cells"
    }
    set samples [dict get $spec samples]
    if {![dict exists $samples bootstrap]} {
        Fail "[dict get $spec file]: the samples entry needs -bootstrap, the refit count of SSS on cell decks"
    }
    lassign [Prepare sss $options $names] spec plan nominal id
    set seed [expr {[dict get $options -seed] ne "" ? [dict get $options -seed] : [dict get $samples seed]}]
    set scales [dict get $samples sss_scales]
    set refits [dict get $samples bootstrap]
    set out [dict get $options -out]
    file delete -force [file join $out report.txt] [file join $out results.tsv]

    # Sample every scale of every pair, with the Monte Carlo interval beside it
    set counted [join [lmap name [dict keys $plan] {format "%s %d" $name [Count $options $samples $name]}] {, }]
    set lines [list [format "Scaled-sigma sampling on cell decks: samples at each scale %s (%s), seed %d, streams %s" \
        [join $scales {, }] $counted $seed [join [lmap scale $scales {amber::sss::stream_of $scale}] {, }]]]
    set results {}
    foreach {name pair kind qspec} [judged $spec $plan] {
        set count [Count $options $samples $name]
        set state [state $id $name $pair $qspec]
        set counts {}
        set lost {}
        set left {}
        foreach scale $scales {
            context $id sss $scale $seed [amber::sss::stream_of $scale]
            set tally [amber::mc::tally $state $count $scale $seed [amber::sss::stream_of $scale]]
            lappend counts [dict get $tally failures]
            lappend lost [dict get $tally lost]
            if {[llength [dict get $tally failed]] > 0} {
                dict set left $scale [dict get $tally failed]
            }
        }
        set result [amber::sss::estimate $scales $counts $count $refits $seed -left $left -lost $lost]
        dict set result name "$name [join $pair] at $kind Qspec [amber::units::format_fc $qspec] fC"
        context $id mc 1 $seed $amber::mc::stream
        set brute [amber::mc::run $state [dict get $samples mc] $seed]
        lappend results [dict merge $result [dict create cell $name pair $pair limit $kind qspec $qspec \
            mc $brute]]
        lappend lines "" [amber::sss::report $result]
        if {[dict get $brute count] == 0} {
            lappend lines [format "  %-22s not estimated, because every one of its %d decks failed" \
                "Monte Carlo 95%" [dict get $brute drawn]]
        } else {
            lappend lines [format "  %-22s %.4g .. %.4g (%d of %d failing, %d lost, seed %d, stream %d)" \
                "Monte Carlo 95%" [dict get $brute lower] [dict get $brute upper] \
                [dict get $brute failures] [dict get $brute count] [dict get $brute lost] $seed [dict get $brute stream]]
        }
        if {[llength [dict get $brute failed]] > 0} {
            lappend lines [format "  %-22s %d of %d, not counted: %s" "Monte Carlo failed" \
                [llength [dict get $brute failed]] [dict get $brute drawn] [join [dict get $brute failed] {, }]]
        }
    }

    return [Finish $id sss $plan $options $lines $results $started]
}

# Return a path below the project root relative to the root, and any other path as it is
proc amber::sample::relative {path} {
    set root [file split [amber::path]]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] eq $root && [llength $parts] > [llength $root]} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $path
}

# Format a figure of a results file, or - where it has no value
proc amber::sample::figure {value} {
    if {$value eq {}} {
        return -
    }
    return [format %.12g $value]
}

# Write a stage's results file, one tab-separated row for each judged limit
# A tab or line end inside a value is written as a space, so that every row keeps its columns.
proc amber::sample::write_results {path title columns rows} {
    set lines [list "# $title" [join $columns \t]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {
            string map {\t " " \n " "} [dict get $row $column]
        }] \t]
    }
    amber::qcrit::write_file $path [join $lines \n]\n
}

# Return the results row of a Monte Carlo result
proc amber::sample::McRow {result table} {
    set row [dict create cell [dict get $result cell] strike [lindex [dict get $result pair] 0] \
        state [lindex [dict get $result pair] 1] limit [dict get $result limit] \
        qspec_fC [amber::units::format_fc [dict get $result qspec]]]
    foreach key {count drawn failures lost} {
        dict set row $key [dict get $result $key]
    }
    dict set row failed [llength [dict get $result failed]]
    foreach key {p lower upper} {
        dict set row $key [figure [dict get $result $key]]
    }
    return [dict merge $row [dict create seed [dict get $result seed] stream [dict get $result stream] table $table]]
}

# Return the results row of an SSS result
proc amber::sample::SssRow {result table} {
    set row [dict create cell [dict get $result cell] strike [lindex [dict get $result pair] 0] \
        state [lindex [dict get $result pair] 1] limit [dict get $result limit] \
        qspec_fC [amber::units::format_fc [dict get $result qspec]] status [dict get $result status] \
        reason [expr {[dict get $result reason] eq {} ? "-" : [dict get $result reason]}]]
    foreach key {p lower upper} {
        dict set row $key [figure [dict get $result $key]]
    }
    set left [dict keys [dict get $result left]]
    dict set row scales [join [dict get $result scales]]
    dict set row samples [dict get $result samples]
    dict set row failures [join [dict get $result counts]]
    dict set row lost [join [dict get $result lost]]
    dict set row left [expr {[llength $left] == 0 ? "-" : [join $left]}]
    foreach key {a b c} {
        dict set row $key [figure [dict get $result $key]]
    }
    dict set row refits [dict get $result refits]
    dict set row seed [dict get $result seed]
    dict set row streams [join [lmap scale [dict get $result scales] {amber::sss::stream_of $scale}]]
    dict set row bootstrap_stream [dict get $result stream]
    dict set row table $table
    return $row
}

# Write the results file of a sampling command
proc amber::sample::Results {command out results} {
    if {$command eq "mc"} {
        set title "Monte Carlo results on cell decks, written by bin/amber-upset mc"
        set columns {cell strike state limit qspec_fC count drawn failures lost failed p lower upper seed stream table}
        set make McRow
    } else {
        set title "Scaled-sigma sampling results on cell decks, written by bin/amber-upset sss"
        set columns {cell strike state limit qspec_fC status reason p lower upper scales samples failures lost left
            a b c refits seed streams bootstrap_stream table}
        set make SssRow
    }
    set rows [lmap result $results {
        $make $result [relative [file join $out [dict get $result cell].tsv]]
    }]
    set path [file join $out results.tsv]
    write_results $path $title $columns $rows
    return $path
}

# Write the tables, the budget and the report of a sampling command, and drop its run
proc amber::sample::Finish {id command plan options lines results started} {
    set out [dict get $options -out]
    lappend lines ""
    dict for {name strikes} $plan {
        set table [file join $out $name.tsv]
        amber::qcrit::write_file $table [table $id $name "bin/amber-upset $command"]
        lappend lines "$name: samples with their deck keys in $table"
    }
    lappend lines "results of every judged limit in [Results $command $out $results]"
    lappend lines [Budget $id $command $plan [dict get $options -jobs]]
    lappend lines [format "stage %s: %.1f s" $command [expr {([clock milliseconds] - $started) / 1000.0}]]
    set text [join $lines \n]
    amber::qcrit::write_file [file join $out report.txt] $text\n
    destroy $id
    return [dict create report $text results $results]
}
