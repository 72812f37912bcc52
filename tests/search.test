# Worst-case point tests on cell decks
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set models [amber::qcrit::models $spec]
set settings [dict get $spec search]

# Return the error code and message of a script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Return the item name of a proof point
proc item_of {point} {
    return [string tolower [join [list [dict get $point cell] {*}[dict get $point pair]] _]]
}

# Tell whether the hand design point -g0 grad / |grad|^2 lies within 5% of beta of the search's point
proc hand_agrees {g0 gradient beta point} {
    set squared [amber::wcp::Dot $gradient $gradient]
    set hand [lmap component $gradient {expr {-$g0 * $component / $squared}}]
    set hand_beta [expr {$g0 / sqrt($squared)}]
    set apart [amber::wcp::Norm [lmap a $hand b $point {expr {$a - $b}}]]
    return [expr {abs($hand_beta - $beta) <= 0.05 * abs($beta) && $apart <= 0.05 * abs($beta)}]
}

puts "search.test: resolution and tolerance against the Monte Carlo sigma"

test search-limits-1 {a resolution at 1% of h sigma passes and one just above it fails} -body {
    set base [dict merge $settings {step 0.5 tolerance 0.01}]
    list [amber::search::limits [dict merge $base {resolution 1.5e-18}] 0.3e-15] \
        [failure {amber::search::limits [dict merge $base {resolution 1.502e-18}] 0.3e-15}]
} -result {{} {{AMBER SEARCH} {search resolution 0.001502 fC is above 1% of the step 0.5 sigma times the Monte Carlo sigma 0.3 fC (0.0015 fC)}}}

test search-limits-2 {a tolerance at half a grid step over sigma passes and one just below it fails} -body {
    set base [dict merge $settings {step 0.5 resolution 1e-18}]
    list [amber::search::limits [dict merge $base {tolerance 0.0025}] 0.2e-15] \
        [failure {amber::search::limits [dict merge $base {tolerance 0.00249}] 0.2e-15}]
} -result {{} {{AMBER SEARCH} {search tolerance 0.00249 sigma is below half a grid step, 0.001 fC over the Monte Carlo sigma 0.2 fC (0.0025 sigma)}}}

test search-limits-3 {a zero or garbled sigma fails} -body {
    list [failure {amber::search::limits $settings 0.0}] [failure {amber::search::limits $settings wide}]
} -result {{{AMBER SEARCH} {the Monte Carlo sigma "0.0" of the strike must be a charge above 0}} {{AMBER SEARCH} {the Monte Carlo sigma "wide" of the strike must be a charge above 0}}}

test search-limits-4 {a strike whose sigma the resolution does not meet keeps its row, not estimated with the reason and no deck} -body {
    set settings [dict get $spec search]
    set reason [lindex [failure {amber::search::limits $settings 0.05e-15}] 1]
    set point [dict create cell amber_dfrtp_1 pair {SN l1} qspec 5e-15 limit spec sigma 0.05e-15 \
        mc {failures 0 count 200 lower 0.0 upper 0.0182753} search [amber::search::Unsearched $settings 1 5e-15 $reason]]
    set row [amber::search::Row $spec $point [file join [scratch search-unsearched] keys]]
    set lines [amber::search::Describe $point]
    set report [amber::wcp::report [dict get $point search] {name "amber_dfrtp_1 SN l1" variables {}}]
    list [dict get $row status] [expr {[dict get $row reason] eq $reason}] [dict get $row search_decks] [dict get $row converged] \
        [dict get $row limit] [string match "*search resolution 0.0005 fC is above 1% of the step*" $reason] \
        [lindex $lines end] [regexp -line {^global: not estimated, search resolution} $report]
} -result {{not estimated} 1 0 0 spec 1 {  importance sampling        not run, because the search was not estimated} 1}

puts "search.test: the floor of the search resolution"

test search-floor-1 {the floor is one unit in the sixth significant digit of Qspec, on either side of a decade} -body {
    lmap qspec {5e-15 9.99999e-15 1e-14 1.00001e-14 13.9e-15 5e-16} {amber::search::floor $qspec}
} -result {1e-20 1e-20 1e-19 1e-19 1e-19 1e-21}

test search-floor-2 {a zero, negative or garbled Qspec fails} -body {
    lmap qspec {0.0 -5e-15 5fC} {lindex [failure {amber::search::floor $qspec}] 1}
} -result {{Qspec "0.0" must be a charge above 0 to set the floor of the search resolution} {Qspec "-5e-15" must be a charge above 0 to set the floor of the search resolution} {Qspec "5fC" must be a charge above 0 to set the floor of the search resolution}}

puts "search.test: the proof points of a subset of cells"

test search-subset-1 {a subset searches every strike of its cells at the cell's own Qspec and their proof points, and naming no cell keeps every proof point} -body {
    set listed [dict replace $spec samples [dict replace [dict get $spec samples] wcp_cells amber_nand2_1]]
    list [lmap target [amber::search::targets $spec {amber_inv_4 amber_inv_1}] {
            list [lindex $target 0] [lindex $target 1] [amber::units::format_fc [lindex $target 2]] [lindex $target 3]
        }] \
        [lmap target [amber::search::targets $spec amber_nand2_1] {lrange $target 0 1}] \
        [lmap target [amber::search::targets $spec {}] {lindex $target 3}] \
        [lmap target [amber::search::targets $listed {}] {list [lindex $target 1] [lindex $target 3]}]
} -result {{{amber_inv_1 {Y a0} 5 spec} {amber_inv_1 {Y a1} 5 spec} {amber_inv_4 {Y a0} 20 spec} {amber_inv_4 {Y a1} 20 spec} {amber_inv_1 {Y a0} 13.9 proof} {amber_inv_1 {Y a1} 22.8 proof}} {{amber_nand2_1 {Y b00}} {amber_nand2_1 {Y b01}} {amber_nand2_1 {Y b10}} {amber_nand2_1 {Y b11}} {amber_nand2_1 {Y b11}}} {proof proof proof proof} {{{Y b00} spec} {{Y b01} spec} {{Y b10} spec} {{Y b11} spec} {{Y a0} proof} {{Y a1} proof} {{Y b11} proof} {{M q1} proof}}}

test search-subset-3 {wcp leaves out the strikes that the cell list marks hold} -body {
    set cells [amber::cells::load ""]
    set all [amber::search::targets $spec amber_dice_1]
    set flips [amber::search::targets $spec amber_dice_1 $cells]
    list [llength $all] [lmap target $flips {join [lindex $target 1] " "}]
} -result {20 {{X1+X2 q0} {X3+X4 q0} {X1+X3 q0} {X2+X4 q0} {X2+X3 q1} {X4+X1 q1} {X1+X3 q1} {X2+X4 q1}}}

test search-subset-2 {a spec with no proof point and no cell to search fails before any deck, and a cell not in the spec fails naming it} -body {
    set out [scratch search-subset]
    set file [file join $out bare.spec]
    set lines [lmap line [split [amber::kit::read_text [dict get $spec file]] \n] {
        expr {[string match "proof *" $line] ? [continue] : $line}
    }]
    amber::kit::write_text $file [join $lines \n]
    list [string map [list $file FILE] [failure {amber::search::run -spec $file -out $out -jobs 1}]] \
        [file exists [file join $out cache]] \
        [string map [list [dict get $spec file] FILE] [failure {amber::search::targets $spec {amber_inv_1 nokit_cell}}]] \
        [string map [list [dict get $spec file] FILE] [failure {amber::search::run -cells nokit_cell -out $out}]]
} -result {{{AMBER SEARCH} {FILE: no proof entry, no cell of samples -wcp_cells and no cell of -cells has a strike, so wcp has nothing to search}} 0 {{AMBER SEARCH} {FILE: cell nokit_cell is not in the spec}} {{AMBER SEARCH} {FILE: cell nokit_cell is not in the spec}}}

puts "search.test: the proof points, read through the cache that bin/amber-upset run fills"

set run [amber::search::run -out [scratch search-run] -jobs 2]
puts [dict get $run report]
set points [dict get $run points]

test search-proof-1 {the WCP p of every proof point lies inside its 200-sample Monte Carlo interval} -body {
    set found {}
    foreach point $points {
        set result [dict get $point search]
        set brute [dict get $point mc]
        if {[dict get $result status] ne "estimated"} {
            dict set found [item_of $point] "search not estimated: [dict get $result reason]"
        } elseif {![dict get $point inside]} {
            dict set found [item_of $point] [format "beta %.4g, p %.4g outside %.4g .. %.4g" [dict get $result beta] \
                [dict get $result p] [dict get $brute lower] [dict get $brute upper]]
        }
    }
    list [llength $points] [listed_misses wcp_proof $found]
} -result {4 {{} {}}}

test search-proof-2 {importance sampling lies within a factor of 1.5 of the WCP p at every proof point} -body {
    set found {}
    foreach point $points {
        if {![dict exists $point compared]} {
            dict set found [item_of $point] "no importance sampling, because the search was not estimated"
        } elseif {![dict get $point compared within]} {
            dict set found [item_of $point] [format "importance sampling %.4g against WCP p %.4g, ratio %.4g" \
                [dict get $point importance p] [dict get $point search p] [dict get $point compared ratio]]
        }
    }
    listed_misses wcp_importance $found
} -result {{} {}}

test search-hand-1 {the design point from the gradient at the origin agrees within 5% of beta, and a swapped gradient sign fails} -body {
    set found {}
    set swapped_rows {}
    foreach point $points {
        set result [dict get $point search]
        set g0 [dict get $result g0]
        set gradient [dict get $result gradient0]
        set swapped [lmap component $gradient {expr {-$component}}]
        set hand [expr {$g0 / [amber::wcp::Norm $gradient]}]
        puts [format "  %s: hand beta %.5g against %.5g" [item_of $point] $hand [dict get $result beta]]
        if {![hand_agrees $g0 $gradient [dict get $result beta] [dict get $result point]]} {
            dict set found [item_of $point] [format "hand beta %.4g against the search's %.4g" $hand [dict get $result beta]]
        }
        lappend swapped_rows [hand_agrees $g0 $swapped [dict get $result beta] [dict get $result point]]
    }
    list [listed_misses wcp_hand $found] $swapped_rows
} -result {{{} {}} {0 0 0 0}}

test search-dominant-1 {the dominant devices at amber_nand2_1 Y b11 are both series nfets} -body {
    set point [lindex $points [lsearch -exact [lmap point $points {item_of $point}] amber_nand2_1_y_b11]]
    set dominant [dict get $point search dominant]
    puts "  amber_nand2_1 Y b11: [amber::wcp::Shares $dominant]"
    set kinds {}
    foreach pair $dominant {
        set instance [lindex [split [lindex $pair 0] .] 0]
        foreach device [dict get $cells amber_nand2_1 devices] {
            if {[dict get $device name] eq $instance} {
                lappend kinds $instance [dict get $device model]
            }
        }
    }
    lsort -stride 2 $kinds
} -result {XMNA sky130_fd_pr__nfet_01v8 XMNB sky130_fd_pr__nfet_01v8}

test search-resolution-1 {every proof point ends within the rule's grid at the origin, between the floor and the spec's resolution} -body {
    set rows {}
    foreach point $points {
        set result [dict get $point search]
        set rule [amber::wcp::grid [dict get $settings tolerance] [amber::wcp::Norm [dict get $result gradient0]]]
        set resolution [dict get $result resolution]
        puts [format "  %s: rule at the origin %.4g fC, resolution %.4g fC from %.4g fC, floor %.4g fC, %s taking %d decks" \
            [item_of $point] [expr {$rule * 1e15}] [expr {$resolution * 1e15}] [expr {[dict get $result grid] * 1e15}] \
            [expr {[dict get $result floor] * 1e15}] [amber::wcp::Count [dict get $result refinements] refinement] \
            [dict get $result refined]]
        lappend rows [expr {$resolution <= $rule || [dict get $result floored]}] \
            [expr {[dict get $result floor] <= $resolution && $resolution <= [dict get $settings resolution]}]
    }
    list $rows [llength [regexp -all -line -inline {^  search resolution +[0-9.e-]+ fC} [dict get $run report]]]
} -result {{1 1 1 1 1 1 1 1} 4}

puts "search.test: differences, a zero gradient and the iteration limit on amber_inv_1 and the proof decks"

# Prepare the nominal Qcrit and plan of the proof cells
lassign [amber::sample::Prepare wcp [amber::sample::Options wcp [list -out [scratch search-prepare] -jobs 2]] \
    {amber_inv_1 amber_nand2_1 amber_dlatch_1}] spec plan nominal sampled
amber::sample::destroy $sampled

test search-difference-1 {central differences at h and 2h agree within 2% at each proof point} -body {
    set rows {}
    foreach point $points {
        set name [dict get $point cell]
        set pair [dict get $point pair]
        set step [dict get $settings step]
        set fine [amber::search::single $spec $cells $models $plan $nominal $name $pair [dict get $settings resolution] wcp 2]
        set tally {evaluations 0 batches 0}
        try {
            set state [amber::sample::state $fine $name $pair [dict get $point qspec]]
            set origin [lrepeat [amber::limit::dimension $state] 0.0]
            lassign [amber::wcp::Gradient $state $origin [expr {2 * $step}] central tally] g0 wide
        } finally {
            amber::sample::destroy $fine
        }
        set gradient [dict get $point search gradient0]
        set apart [amber::wcp::Norm [lmap a $gradient b $wide {expr {$a - $b}}]]
        set share [expr {$apart / [amber::wcp::Norm $gradient]}]
        puts [format "  %s: gradient at h %s, at 2h %s, apart %.3g%%" [item_of $point] \
            [lmap value $gradient {format %.4g [expr {$value * 1e15}]}] \
            [lmap value $wide {format %.4g [expr {$value * 1e15}]}] [expr {100 * $share}]]
        lappend rows [expr {$share <= 0.02}]
    }
    set rows
} -result {1 1 1 1}

test search-refine-1 {the run's hook refines down to the floor and never coarsens, and a refined run writes the point's deck again} -body {
    set fine [amber::search::single $spec $cells $models $plan $nominal amber_inv_1 {Y a0} [dict get $settings resolution] wcp 2]
    try {
        set hook [list amber::search::Resolution $fine 1e-19]
        set grids [list [{*}$hook] [{*}$hook 2.5e-19] [{*}$hook 1e-18] [{*}$hook 5e-20] [{*}$hook 5e-20]]
        amber::sample::resolution $fine 5e-19
        set state [amber::sample::state $fine amber_inv_1 {Y a0} 13.9e-15]
        set decks {}
        set values {}
        foreach grid {5e-19 5e-19 1.25e-19} {
            if {$grid != [amber::sample::resolution $fine]} {
                amber::sample::resolution $fine $grid
            }
            lappend values [lindex [amber::limit::evaluate $state {{0.25 0.0}}] 0]
            lappend decks [dict get [amber::sample::counts $fine amber_inv_1] decks]
        }
    } finally {
        amber::sample::destroy $fine
    }
    puts [format "  grids %s, decks %s, g at (0.25, 0) %s fC" $grids $decks [lmap value $values {format %.6g [expr {$value * 1e15}]}]]
    list $grids $decks [expr {abs([lindex $values 2] - [lindex $values 0]) <= 5e-19}]
} -result {{5e-19 2.5e-19 2.5e-19 1e-19 1e-19} {1 1 2} 1}

test search-refine-2 {a garbled resolution or two of them fail} -body {
    set fine [amber::search::single $spec $cells $models $plan $nominal amber_inv_1 {Y a0} [dict get $settings resolution] wcp 2]
    try {
        list [failure {amber::sample::resolution $fine fine}] [failure {amber::sample::resolution $fine 0}] \
            [failure {amber::sample::resolution $fine 1e-19 2e-19}] [amber::sample::resolution $fine]
    } finally {
        amber::sample::destroy $fine
    }
} -result {{{AMBER SAMPLE} {the resolution of a run must be a charge above 0, not "fine"}} {{AMBER SAMPLE} {the resolution of a run must be a charge above 0, not "0"}} {{AMBER SAMPLE} {a run takes one resolution, not 2}} 5e-19}

test search-zero-1 {a step too small for the bisection gives a zero gradient and reads not estimated} -body {
    set result [amber::search::walk $spec $cells $models $plan $nominal amber_inv_1 {Y a0} 13.9e-15 2 {step 1e-9}]
    puts "  step 1e-9 sigma: [dict get $result status], [dict get $result reason], gradient [dict get $result gradient0]"
    list [dict get $result status] [dict get $result reason] [dict get $result beta] [dict get $result p]
} -result {{not estimated} {the gradient at the origin is zero in every variable} {} {}}

test search-limit-1 {the origin start converges with exactly its iteration count and not with one fewer} -body {
    set changes {starts 1 axes 0}
    set found [amber::search::walk $spec $cells $models $plan $nominal amber_inv_1 {Y a0} 13.9e-15 2 $changes]
    set count [dict get [lindex [dict get $found starts] 0] iterations]
    set fewer [amber::search::walk $spec $cells $models $plan $nominal amber_inv_1 {Y a0} 13.9e-15 2 \
        [dict merge $changes [list iterations [expr {$count - 1}]]]]
    set last [lindex [dict get $fewer starts] 0]
    puts "  origin start: converges in $count iterations, with [expr {$count - 1}]: [dict get $last status] at {[dict get $last point]}"
    list [expr {$count >= 2}] [dict get $found status] [dict get $last status] \
        [expr {[dict get $last reason] eq "iteration limit [expr {$count - 1}] reached"}] \
        [expr {[llength [dict get $last point]] == 2 && [dict get $last point] ne {0.0 0.0}}] [dict get $last beta] \
        [dict get $fewer status]
} -result {1 estimated {not converged} 1 1 {} {not estimated}}

test search-garbled-1 {a gradient deck whose cached result lacks its qcrit line fails the search and names the deck} -setup {
    set step 0.37
    set name amber_inv_1
    set pair {Y a0}
    set run [amber::search::single $spec $cells $models $plan $nominal $name $pair [dict get $settings resolution] wcp 2]
    set variables [amber::sample::cell_variables $run $name]
    amber::sample::destroy $run

    # Write the deck at +h on the first variable as the run writes it
    set strike [lindex [dict get $plan $name] [lsearch -exact [lmap entry [dict get $plan $name] {dict get $entry state}] a0]]
    set job [amber::deck::qcrit $spec [dict get $cells $name] [list $strike] [amber::deck::models $models] \
        -mismatch [amber::sample::mismatch $variables [list $step 0.0]] -nominal [dict create $pair [dict get $nominal $name $pair]] \
        -bracket [dict get $spec samples bracket] -resolution [dict get $settings resolution]]
    set key [amber::pool::key [dict get $job deck]]
    set entry [amber::path build cache $key]
    set planted [expr {![file exists $entry]}]
    if {$planted} {
        file mkdir $entry
        amber::kit::write_text [file join $entry deck.sp] [dict get $job deck]
        amber::kit::write_text [file join $entry out.log] "planted entry without its qcrit line\n"
        amber::kit::write_text [file join $entry result] "bracket Y a0 = 1.4e-14 1.5e-14 11\nwiden Y a0 = 0\namber_done 2\nend $key\n"
    }
} -body {
    set outcome [failure {amber::search::walk $spec $cells $models $plan $nominal $name $pair 13.9e-15 2 \
        [list step $step starts 1 axes 0]}]
    puts "  [lindex $outcome 1]"
    list $planted [lindex $outcome 0] [string match "*$key*" [lindex $outcome 1]] [string match "*qcrit*" [lindex $outcome 1]]
} -cleanup {
    if {$planted} {
        file delete -force $entry
    }
} -result {1 {AMBER POOL} 1 1}

puts "search.test: a Qspec above the nominal Qcrit of amber_inv_1 Y a0"

test search-nominal-1 {a Qspec of 14.8 fC gives a negative beta and a p above 0.5 inside the Monte Carlo interval} -body {
    lassign [amber::sample::Prepare mc [amber::sample::Options mc [list -out [scratch search-mc] -jobs 2]] amber_inv_1] \
        spec_mc plan_mc nominal_mc sampled
    try {
        lassign [amber::search::monte_carlo $spec $sampled amber_inv_1 {Y a0} 14.8e-15] brute sigma
    } finally {
        amber::sample::destroy $sampled
    }
    set result [amber::search::walk $spec $cells $models $plan $nominal amber_inv_1 {Y a0} 14.8e-15 2]
    puts [format "  beta %.4g, p %.4g, Monte Carlo %d of %d failing, %.4g .. %.4g" [dict get $result beta] \
        [dict get $result p] [dict get $brute failures] [dict get $brute count] [dict get $brute lower] [dict get $brute upper]]
    list [dict get $result status] [expr {[dict get $result beta] < 0}] [expr {[dict get $result p] > 0.5}] \
        [expr {[dict get $brute lower] <= [dict get $result p] && [dict get $result p] <= [dict get $brute upper]}]
} -result {estimated 1 1 1}

cleanupTests
