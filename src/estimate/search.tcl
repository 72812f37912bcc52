# Worst-case point on cell decks

namespace eval amber::search {
    variable factor 1.5
}

# Throw a search error
proc amber::search::Fail {message} {
    return -code error -level 2 -errorcode {AMBER SEARCH} $message
}

# Return the limits that wcp searches, as cell, pair, Qspec and limit kind
# Every strike of the picked cells is searched at the cell's own Qspec, and then every proof
# point of the spec, or those of the named cells. A strike that the cell list marks hold is left
# out, because it has no Qcrit below qmax.
proc amber::search::targets {spec names {cells {}}} {
    foreach name $names {
        if {![dict exists $spec cells $name]} {
            Fail "[dict get $spec file]: cell $name is not in the spec"
        }
    }
    set result {}
    set picked [amber::sample::picked $spec wcp $names]
    foreach strike [dict get $spec strikes] {
        set cell [dict get $strike cell]
        if {$cell in $picked && ![Holds $cells $strike]} {
            lappend result [list $cell [list [join [dict get $strike nodes] +] [dict get $strike state]] \
                [amber::spec::qspec $spec $cell] spec]
        }
    }
    foreach proof [dict get $spec proofs] {
        set cell [dict get $proof cell]
        if {[amber::sample::covers $spec wcp $names $cell proof]} {
            lappend result [list $cell [list [join [dict get $proof nodes] +] [dict get $proof state]] \
                [dict get $proof qspec] proof]
        }
    }
    return $result
}

# Tell whether the cell list marks a strike of the spec as one that must hold
proc amber::search::Holds {cells strike} {
    set name [dict get $strike cell]
    if {![dict exists $cells $name]} {
        return 0
    }
    set entry [amber::qcrit::listed [dict get $cells $name] [dict get $strike state] [dict get $strike nodes]]
    return [expr {$entry ne {} && [dict get $entry expect] eq "hold"}]
}

# Check the search resolution and tolerance against a strike's Monte Carlo sigma
# The difference of two bisected values is off by up to a grid step over 2h, so the grid
# step must be at most 1% of h sigma, and a stop tolerance below half a grid step in z
# could never be met.
proc amber::search::limits {settings sigma} {
    set resolution [dict get $settings resolution]
    set step [dict get $settings step]
    set tolerance [dict get $settings tolerance]
    if {![amber::units::finite $sigma] || $sigma <= 0} {
        Fail "the Monte Carlo sigma \"$sigma\" of the strike must be a charge above 0"
    }
    set finest [expr {0.01 * $step * $sigma}]
    if {$resolution > $finest * (1.0 + 1e-9)} {
        Fail [format "search resolution %s fC is above 1%% of the step %g sigma times the Monte Carlo sigma %s fC (%s fC)" \
            [amber::units::format_fc $resolution] $step [amber::units::format_fc $sigma] [amber::units::format_fc $finest]]
    }
    set least [expr {0.5 * $resolution / $sigma}]
    if {$tolerance < $least * (1.0 - 1e-9)} {
        Fail [format "search tolerance %g sigma is below half a grid step, %s fC over the Monte Carlo sigma %s fC (%.3g sigma)" \
            $tolerance [amber::units::format_fc $resolution] [amber::units::format_fc $sigma] $least]
    }
}

# Return the finest search resolution at a Qspec, one unit in its sixth significant digit
# The decks echo Qcrit to six significant digits, so bisecting a Qcrit near Qspec below that
# unit adds transients and changes no value that is read back.
proc amber::search::floor {qspec} {
    if {![amber::units::finite $qspec] || $qspec <= 0} {
        Fail "Qspec \"$qspec\" must be a charge above 0 to set the floor of the search resolution"
    }
    set exponent [expr {int(floor(log10($qspec)))}]
    if {double("1e[expr {$exponent + 1}]") <= $qspec} {
        incr exponent
    } elseif {double("1e$exponent") > $qspec} {
        incr exponent -1
    }
    return [expr {double("1e[expr {$exponent - 5}]")}]
}

# Report the resolution of a search run, or refine it to a finer grid but not below the floor
proc amber::search::Resolution {id floor args} {
    set current [amber::sample::resolution $id]
    if {[llength $args] == 0} {
        return $current
    }
    set grid [expr {max([lindex $args 0], $floor)}]
    if {$grid >= $current} {
        return $current
    }
    return [amber::sample::resolution $id $grid]
}

# Return the Monte Carlo result and Qcrit sigma of a pair, read through the sampling decks
proc amber::search::monte_carlo {spec sampled name pair qspec} {
    set seed [dict get $spec samples seed]
    amber::sample::context $sampled mc 1 $seed $amber::mc::stream
    set brute [amber::mc::run [amber::sample::state $sampled $name $pair $qspec] [dict get $spec samples mc] $seed]
    set values [amber::sample::column $sampled $name $pair mc 1]
    foreach word {none lost failed} {
        if {$word in $values} {
            Fail "$name [join $pair] reads $word in a Monte Carlo sample, so its sigma is not defined"
        }
    }
    return [list $brute [lindex [amber::stats::moments $values] 1]]
}

# Create a run of single-strike decks of one pair
# An empty resolution keeps the cell's own.
proc amber::search::single {spec cells models plan nominal name pair resolution label jobs} {
    set chosen {}
    foreach strike [dict get $plan $name] {
        if {[list [join [dict get $strike nodes] +] [dict get $strike state]] eq $pair} {
            lappend chosen $strike
        }
    }
    if {[llength $chosen] != 1} {
        Fail "$name has no strike [join $pair] to search"
    }
    return [amber::sample::create $spec $cells [dict create $name $chosen] \
        [dict create $name [dict create $pair [dict get $nominal $name $pair]]] $models -jobs $jobs \
        -bracket [dict get $spec samples bracket] -label $label -resolution $resolution]
}

# Search the worst-case point of a pair on single-strike decks from the search resolution
# The search refines the resolution as it walks (amber::wcp::grid), down to the floor of Qspec.
proc amber::search::walk {spec cells models plan nominal name pair qspec jobs {changes {}}} {
    set settings [dict merge [dict get $spec search] $changes]
    set seed [dict get $spec samples seed]
    set floor [floor $qspec]
    set fine [single $spec $cells $models $plan $nominal $name $pair [dict get $settings resolution] wcp $jobs]
    try {
        amber::sample::context $fine wcp 1 $seed $amber::wcp::stream
        set sampled [amber::sample::state $fine $name $pair $qspec]
        set state [amber::limit::create [dict get $sampled name] [dict get $sampled variables] \
            [dict get $sampled evaluate] [list amber::search::Resolution $fine $floor]]
        set result [amber::wcp::search $state [dict merge $settings [dict create seed $seed stream $amber::wcp::stream]]]
        dict set result floor $floor
        dict set result decks [amber::sample::counts $fine $name]
        dict set result keys [amber::sample::keys $fine $name]
    } finally {
        amber::sample::destroy $fine
    }
    return $result
}

# Return the result of a search that could not start, with its reason
proc amber::search::Unsearched {settings seed qspec reason} {
    set resolution [dict get $settings resolution]
    return [dict create status "not estimated" reason $reason g0 {} gradient0 {} starts {} regions {} global {} \
        beta {} p {} point {} dominant {} reach {} evaluations 0 batches 0 difference [dict get $settings difference] \
        seed $seed stream $amber::wcp::stream grid $resolution resolution $resolution refinements 0 refined 0 \
        floored 0 floor [floor $qspec] decks {decks 0 ran 0 milliseconds 0} keys {}]
}

# Search one limit of a strike and hold it to Monte Carlo and importance sampling
proc amber::search::Point {spec cells models plan nominal sampled name pair qspec kind jobs} {
    variable factor
    set settings [dict get $spec search]
    set seed [dict get $spec samples seed]
    lassign [monte_carlo $spec $sampled $name $pair $qspec] brute sigma
    set point [dict create cell $name pair $pair qspec $qspec limit $kind mc $brute sigma $sigma]
    try {
        limits $settings $sigma
    } trap {AMBER SEARCH} {message} {
        dict set point search [Unsearched $settings $seed $qspec $message]
        return $point
    }
    set result [walk $spec $cells $models $plan $nominal $name $pair $qspec $jobs]
    dict set point search $result
    if {[dict get $result status] ne "estimated"} {
        return $point
    }

    if {[dict get $result p] <= 0} {
        dict set point importance_reason "the WCP p underflows to 0, so importance sampling has nothing to hold"
        return $point
    }

    # Sample around the worst-case point at the cell's own resolution
    set shifted [single $spec $cells $models $plan $nominal $name $pair {} importance $jobs]
    try {
        amber::sample::context $shifted importance 1 $seed $amber::importance::stream
        set state [amber::sample::state $shifted $name $pair $qspec]
        set sampled_p [amber::importance::estimate $state [dict get $result point] [dict get $settings importance] \
            $seed $amber::importance::stream]
        dict set point importance $sampled_p
    } trap {AMBER LIMIT UNDEFINED} {message} {
        dict set point importance_reason $message
    } finally {
        dict set point importance_decks [amber::sample::counts $shifted $name]
        dict set point importance_keys [amber::sample::keys $shifted $name]
        amber::sample::destroy $shifted
    }
    if {[dict exists $point importance_reason]} {
        return $point
    }
    dict set point compared [amber::importance::compare [dict get $sampled_p p] [dict get $result p] $factor]
    dict set point inside [expr {[dict get $brute lower] <= [dict get $result p] && [dict get $result p] <= [dict get $brute upper]}]
    return $point
}

# Format the findings of one proof point
proc amber::search::Describe {point} {
    set result [dict get $point search]
    set lines {}
    set counts [dict get $result decks]
    set brute [dict get $point mc]
    lappend lines [format "  %-26s %d decks written, %d run" "search decks" [dict get $counts decks] [dict get $counts ran]]
    set grid [format "  %-26s %s fC" "search resolution" [amber::units::format_fc [dict get $result resolution]]]
    if {[dict get $result refinements] == 0} {
        append grid ", not refined"
    } else {
        append grid [format " at the end, from %s fC, %s taking %d decks" [amber::units::format_fc [dict get $result grid]] \
            [amber::wcp::Count [dict get $result refinements] refinement] [dict get $result refined]]
    }
    append grid [format ", floor %s fC" [amber::units::format_fc [dict get $result floor]]]
    if {[dict get $result floored]} {
        append grid ", held at the floor"
    }
    lappend lines $grid
    lappend lines [format "  %-26s %.4g .. %.4g (%d of %d failing), Qcrit sigma %.4g fC" "Monte Carlo 95%" \
        [dict get $brute lower] [dict get $brute upper] [dict get $brute failures] [dict get $brute count] \
        [expr {[dict get $point sigma] * 1e15}]]
    if {[dict get $result status] ne "estimated"} {
        lappend lines "  importance sampling        not run, because the search was not estimated"
        return $lines
    }
    if {[dict exists $point importance_reason]} {
        lappend lines [format "  %-26s not estimated: %s" "importance sampling" [dict get $point importance_reason]]
        return $lines
    }
    lappend lines [format "  %-26s %s" "WCP p in Monte Carlo 95%" [expr {[dict get $point inside] ? "yes" : "no"}]]
    set sampled [dict get $point importance]
    set compared [dict get $point compared]
    lappend lines [format "  %-26s %.4g +- %.2g (%d samples, %d failing, stream %d), ratio to WCP p %.4g" \
        "importance sampling" [dict get $sampled p] [dict get $sampled stderr] [dict get $sampled count] \
        [dict get $sampled failures] [dict get $sampled stream] [dict get $compared ratio]]
    set counts [dict get $point importance_decks]
    lappend lines [format "  %-26s %d decks written, %d run" "importance decks" [dict get $counts decks] [dict get $counts ran]]
    return $lines
}

# Return the keys file of a proof point
proc amber::search::keys_file {out name pair qspec} {
    return [file join $out "${name}_[join $pair _]_[amber::units::format_fc $qspec]fC.keys"]
}

# Write the deck keys of a proof point, the search's first and then those of importance sampling
proc amber::search::WriteKeys {path point} {
    set keys [dict get $point search keys]
    if {[dict exists $point importance_keys]} {
        lappend keys {*}[dict get $point importance_keys]
    }
    amber::qcrit::write_file $path [join $keys \n]\n
}

# Return the results row of one proof point
proc amber::search::Row {spec point path} {
    set result [dict get $point search]
    set brute [dict get $point mc]
    set estimated [expr {[dict get $result status] eq "estimated"}]
    set row [dict create cell [dict get $point cell] strike [lindex [dict get $point pair] 0] \
        state [lindex [dict get $point pair] 1] limit [dict get $point limit] qspec_fC [amber::units::format_fc [dict get $point qspec]] \
        status [dict get $result status] reason [expr {$estimated ? "-" : [dict get $result reason]}] \
        beta [amber::sample::figure [dict get $result beta]] p [amber::sample::figure [dict get $result p]] \
        dominant [expr {[llength [dict get $result dominant]] == 0 ? "-" : [amber::wcp::Shares [dict get $result dominant]]}]]
    set converged 0
    foreach start [dict get $result starts] {
        if {[dict get $start status] eq "converged"} {
            incr converged
        }
    }
    dict set row converged $converged
    dict set row starts [llength [dict get $result starts]]
    dict set row resolution_fC [amber::units::format_fc [dict get $result resolution]]
    dict set row floor_fC [amber::units::format_fc [dict get $result floor]]
    dict set row refinements [dict get $result refinements]
    dict set row search_decks [llength [dict get $result keys]]

    # Give importance sampling where the search was estimated
    foreach key {is_p is_stderr is_failures is_count is_reason} {
        dict set row $key -
    }
    if {[dict exists $point importance_reason]} {
        dict set row is_reason [dict get $point importance_reason]
    }
    dict set row importance_decks 0
    if {[dict exists $point importance_keys]} {
        dict set row importance_decks [llength [dict get $point importance_keys]]
    }
    if {[dict exists $point importance]} {
        set sampled [dict get $point importance]
        dict set row is_p [amber::sample::figure [dict get $sampled p]]
        dict set row is_stderr [amber::sample::figure [dict get $sampled stderr]]
        dict set row is_failures [dict get $sampled failures]
        dict set row is_count [dict get $sampled count]
    }
    foreach key {failures count} {
        dict set row mc_$key [dict get $brute $key]
    }
    foreach key {lower upper} {
        dict set row mc_$key [amber::sample::figure [dict get $brute $key]]
    }
    dict set row sigma_fC [amber::units::format_fc [dict get $point sigma]]
    dict set row seed [dict get $spec samples seed]
    dict set row search_stream $amber::wcp::stream
    dict set row importance_stream $amber::importance::stream
    dict set row keys [amber::sample::relative $path]
    return $row
}

# Write the results file of the search stage
proc amber::search::Results {out rows} {
    set path [file join $out results.tsv]
    amber::sample::write_results $path "Worst-case point results on cell decks, written by bin/amber-upset wcp" {
        cell strike state limit qspec_fC status reason beta p dominant converged starts resolution_fC floor_fC
        refinements search_decks is_p is_stderr is_failures is_count is_reason importance_decks mc_failures mc_count
        mc_lower mc_upper sigma_fC seed search_stream importance_stream keys
    } $rows
    return $path
}

# Search the worst-case point of every limit that the stage judges and return the report
proc amber::search::run {args} {
    variable factor
    set options [amber::sample::Options wcp $args]
    set started [clock milliseconds]
    set spec [amber::spec::load [dict get $options -spec]]
    if {[dict size [dict get $spec search]] == 0} {
        Fail "[dict get $spec file]: the search entry is missing, so wcp cannot run on cell decks"
    }
    set targets [targets $spec [dict get $options -cells] [amber::cells::load [dict get $options -cellfile]]]
    if {[llength $targets] == 0} {
        Fail "[dict get $spec file]: no proof entry, no cell of samples -wcp_cells and no cell of -cells\
            has a strike, so wcp has nothing to search"
    }
    set names [lsort -unique [lmap target $targets {lindex $target 0}]]
    set out [dict get $options -out]
    file delete -force [file join $out report.txt] [file join $out results.tsv] \
        {*}[glob -nocomplain -directory $out *.keys]
    set heading "Worst-case point on cell decks"

    # Read the nominal Qcrit and the Monte Carlo decks through the cache
    lassign [amber::sample::Prepare wcp $options $names] spec plan nominal sampled
    set cells [amber::cells::load [dict get $options -cellfile]]
    set models [amber::qcrit::models $spec]
    set settings [dict get $spec search]
    set lines [list [format "$heading: step %g sigma, %s differences, resolution %s fC,\
        tolerance %g sigma, %d starts, at most %d iterations of %d halvings, seed %d" \
        [dict get $settings step] [dict get $settings difference] [amber::units::format_fc [dict get $settings resolution]] \
        [dict get $settings tolerance] [dict get $settings starts] [dict get $settings iterations] \
        [dict get $settings halvings] [dict get $spec samples seed]]]
    set points {}
    set rows {}
    try {
        foreach target $targets {
            lassign $target name pair qspec kind
            set point [Point $spec $cells $models $plan $nominal $sampled $name $pair $qspec $kind [dict get $options -jobs]]
            lappend points $point
            set state [amber::sample::state $sampled $name $pair $qspec]
            lappend lines "" [amber::wcp::report [dict get $point search] $state] {*}[Describe $point]

            # Keep the deck keys and the results row
            set path [keys_file $out $name $pair $qspec]
            WriteKeys $path $point
            lappend rows [Row $spec $point $path]
            lappend lines [format "  %-26s %s" "deck keys" $path]
        }
    } finally {
        amber::sample::destroy $sampled
    }
    lappend lines "" "results of every search in [Results $out $rows]"
    lappend lines "" [format "stage wcp: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    set text [join $lines \n]
    amber::qcrit::write_file [file join $out report.txt] $text\n
    return [dict create report $text points $points]
}
