# Command line

namespace eval amber::cli {
    variable factor 1.5
    variable usage {usage: amber-upset COMMAND ?options?

commands:
  run       every built stage in order: qcrit, liberty, mc, sss, wcp, the path cases and estimates
  qcrit     nominal Qcrit of every strike in the spec
  liberty   Liberty tables of the spec's combinational and storage cells
  mc        brute Monte Carlo on the spec's cell decks, or on a path case (-case)
  sss       scaled-sigma sampling on the proof cells' decks, or on a path case (-case)
  wcp       worst-case point and importance sampling on the decks of the proof points and of the
            searched cells' strikes at their own Qspec, or on a path case (-case)
  estimates the table of estimates of every strike from the mc, sss and wcp results
  pending   print signoff/pending; fails if an accuracy check stands on it
  help      this text

options (each may also be written with two dashes, as in --case):
  -spec FILE    spec file (default: spec/sky130A_tt.spec)
  -jobs N       ngspice processes at once (default: what nproc gives)
  -cells LIST   only these cells of the spec, separated by spaces or commas
  -case NAME    a path case of the spec (one-path, ten-path)
  -limit TIME   the path case's delay limit instead of the spec's (30ps)
  -seed N       seed instead of the spec's samples (or path_samples) seed
  -samples N    Monte Carlo count, or count per scale for sss (run gives it to both)}
}

# Parse command options into a dict
proc amber::cli::options {words} {
    set options [dict create]
    while {[llength $words] > 0} {
        set words [lassign $words flag]
        if {[string match --?* $flag]} {
            set flag [string range $flag 1 end]
        }
        if {$flag ni {-spec -jobs -cells -case -limit -seed -samples}} {
            return -code error -errorcode {AMBER USAGE} "unknown option '$flag'"
        }
        if {[llength $words] == 0} {
            return -code error -errorcode {AMBER USAGE} "option $flag needs a value"
        }
        set words [lassign $words value]
        if {$flag eq "-cells"} {
            set value [regexp -all -inline {[^\s,]+} $value]
            if {[llength $value] == 0} {
                return -code error -errorcode {AMBER USAGE} "-cells needs at least one cell name"
            }
        }
        if {$flag in {-jobs -samples} && (![regexp {^[0-9]+$} $value] || [scan $value %d] < 1)} {
            return -code error -errorcode {AMBER USAGE} "$flag takes a count of at least 1, not '$value'"
        }
        if {$flag eq "-seed" && (![regexp {^[0-9]{1,10}$} $value] || [scan $value %d] >= 2**32)} {
            return -code error -errorcode {AMBER USAGE} "-seed takes a count below 2^32, not '$value'"
        }
        if {$flag in {-jobs -samples -seed}} {
            set value [scan $value %d]
        }
        dict set options $flag $value
    }
    return $options
}

# Run the qcrit stage and print its report
proc amber::cli::qcrit {options} {
    set arguments [list]
    foreach {flag key} {-spec -spec -jobs -jobs -cells -only} {
        if {[dict exists $options $flag]} {
            lappend arguments $key [dict get $options $flag]
        }
    }
    set started [clock milliseconds]
    set result [amber::qcrit::run {*}$arguments]
    puts [dict get $result report]
    puts [format "stage qcrit: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {[dict get $result errors] > 0} {
        puts "qcrit: [dict get $result errors] error(s); no replay values were written"
        return 1
    }
    puts "qcrit: replay values in [dict get $result replay]"
    return 0
}

# Run the Liberty stage and print its report
proc amber::cli::liberty {options} {
    set arguments [list]
    foreach {flag key} {-spec -spec -jobs -jobs -cells -cells} {
        if {[dict exists $options $flag]} {
            lappend arguments $key [dict get $options $flag]
        }
    }
    set result [amber::liberty::run {*}$arguments]
    puts [dict get $result report]
    puts "liberty: library in [dict get $result library]"
    return 0
}

# Print the path case of a command and return its spec, case and limit state
proc amber::cli::PathCase {command options} {
    if {![dict exists $options -case]} {
        return -code error -errorcode {AMBER USAGE} \
            "$command runs on a path case of the spec for now; give -case one-path or -case ten-path"
    }
    foreach flag {-jobs -cells} {
        if {[dict exists $options $flag]} {
            return -code error -errorcode {AMBER USAGE} "$flag does not apply to a path case"
        }
    }
    set file [expr {[dict exists $options -spec] ? [dict get $options -spec] : [amber::spec::default_file]}]
    set spec [amber::spec::load $file]
    set case [amber::spec::path_case $spec [dict get $options -case]]
    if {[dict exists $options -limit]} {
        if {[catch {amber::units::parse [dict get $options -limit] time} limit]} {
            return -code error -errorcode {AMBER USAGE} "-limit $limit"
        }
        dict set case limit $limit
    }
    if {[dict exists $options -seed]} {
        dict set spec path_samples seed [dict get $options -seed]
    }

    # Describe the case and its exact p
    set paths [expr {1 + [dict get $case more]}]
    set text "Path case [dict get $case name]: $paths path[expr {$paths > 1 ? "s" : ""}]"
    append text [format ", mean %g ps, sigma %g ps" [expr {[dict get $case mean] * 1e12}] \
        [expr {[dict get $case sigma] * 1e12}]]
    if {[dict get $case more] > 0} {
        append text [format " (%d more at %g ps)" [dict get $case more] [expr {[dict get $case more_sigma] * 1e12}]]
    }
    append text [format ", limit %g ps" [expr {[dict get $case limit] * 1e12}]]
    puts $text
    set exact [amber::analytic::exact $case]
    puts [format "  %-22s %.4g (%s)" "exact p" $exact [Sigma $exact]]
    return [list $spec $case [amber::analytic::state $case] $exact]
}

# Format the equivalent sigma of a probability
proc amber::cli::Sigma {p} {
    if {$p <= 0.0 || $p >= 1.0} {
        return "no equivalent sigma"
    }
    return [format "%.3f sigma" [amber::stats::tail_sigma $p]]
}

# Pass a sampling command on to the cell decks
proc amber::cli::Cells {command options} {
    if {[dict exists $options -limit]} {
        return -code error -errorcode {AMBER USAGE} "-limit applies only to a path case"
    }
    set arguments {}
    foreach flag {-spec -jobs -cells -samples -seed} {
        if {[dict exists $options $flag]} {
            lappend arguments $flag [dict get $options $flag]
        }
    }
    set result [amber::sample::$command {*}$arguments]
    puts [dict get $result report]
    return 0
}

# Run Monte Carlo on a path case or on the cell decks
proc amber::cli::mc {options} {
    if {![dict exists $options -case]} {
        return [Cells mc $options]
    }
    set started [clock milliseconds]
    lassign [PathCase mc $options] spec case state exact
    set samples [dict get $spec path_samples]
    set count [expr {[dict exists $options -samples] ? [dict get $options -samples] : [dict get $samples mc]}]
    set result [amber::mc::run $state $count [dict get $samples seed]]
    puts [amber::mc::report $result]
    set covered [expr {[dict get $result lower] <= $exact && $exact <= [dict get $result upper]}]
    puts [format "  %-22s %s" "exact p in interval" [expr {$covered ? "yes" : "no"}]]
    puts [format "stage mc: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}

# Run scaled-sigma sampling on a path case, and fit the exact table too, or on the cell decks
proc amber::cli::sss {options} {
    if {![dict exists $options -case]} {
        return [Cells sss $options]
    }
    set started [clock milliseconds]
    lassign [PathCase sss $options] spec case state exact
    set samples [dict get $spec path_samples]
    set scales [dict get $samples sss_scales]
    set count [expr {[dict exists $options -samples] ? [dict get $options -samples] : [dict get $samples sss_count]}]

    # Fit the exact table
    set rates [lmap row [amber::analytic::table $case $scales] {lindex $row 1}]
    set table [amber::sss::extrapolate $scales $rates]
    puts "  exact table"
    foreach scale $scales rate $rates {
        puts [format "  %-6s %.5g" $scale $rate]
    }
    puts [amber::sss::Summary $table]
    Ratio [dict get $table status] [dict get $table p] $exact

    # Sample every scale
    set result [amber::sss::run $state $scales $count [dict get $samples bootstrap] [dict get $samples seed]]
    puts [amber::sss::report $result]
    puts "  streams of the scales: [join [lmap scale $scales {amber::sss::stream_of $scale}] {, }] (seed [dict get $samples seed])"
    Ratio [dict get $result status] [dict get $result p] $exact
    puts [format "stage sss: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}

# Print an estimate's ratio to the exact p
proc amber::cli::Ratio {status p exact} {
    if {$status ne "estimated"} {
        return
    }
    set ratio [expr {$p / $exact}]
    set sense {}
    if {$ratio < 0.99} {
        set sense " (optimistic)"
    } elseif {$ratio > 1.01} {
        set sense " (pessimistic)"
    }
    puts [format "  %-22s %.4g%s" "ratio to exact p" $ratio $sense]
}

# Run the worst-case point search and importance sampling on a path case or on the proof points
proc amber::cli::wcp {options} {
    variable factor
    set started [clock milliseconds]
    if {![dict exists $options -case]} {
        foreach flag {-limit -samples -seed} {
            if {[dict exists $options $flag]} {
                return -code error -errorcode {AMBER USAGE} "$flag does not apply to wcp on cell decks"
            }
        }
        set result [amber::search::run {*}[dict filter $options key -spec -jobs -cells]]
        puts [dict get $result report]
        return 0
    }
    if {[dict exists $options -samples]} {
        return -code error -errorcode {AMBER USAGE} "-samples does not apply to wcp; the spec's path_samples -importance sets its count"
    }
    lassign [PathCase wcp $options] spec case state exact
    set samples [dict get $spec path_samples]
    set seed [dict get $samples seed]
    set settings [dict merge [dict get $spec path_search] [dict create seed $seed stream $amber::wcp::stream]]
    set result [amber::wcp::search $state $settings]
    puts [amber::wcp::report $result $state]
    if {[dict get $result status] ne "estimated"} {
        puts "wcp: the search was not estimated, so importance sampling cannot hold it"
        return 1
    }
    Ratio estimated [dict get $result p] $exact

    # Hold the WCP value to importance sampling at the worst-case point
    set count [dict get $samples importance]
    set sampled [amber::importance::estimate $state [dict get $result point] $count $seed $amber::importance::stream]
    set compared [amber::importance::compare [dict get $sampled p] [dict get $result p] $factor]
    puts [format "  %-22s %.4g +- %.2g (%d samples, %d failing, seed %d, stream %d)" \
        "importance sampling" [dict get $sampled p] [dict get $sampled stderr] $count \
        [dict get $sampled failures] $seed [dict get $sampled stream]]
    puts [format "  %-22s %.4g" "ratio to WCP p" [dict get $compared ratio]]
    puts [format "stage wcp: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {![dict get $compared within]} {
        puts "wcp: importance sampling differs from the WCP p by more than a factor of $factor"
        return 1
    }
    return 0
}

# Write the table of estimates and print its report
proc amber::cli::estimates {options} {
    set result [amber::estimates::run {*}[dict filter $options key -spec -jobs -cells]]
    puts [dict get $result report]
    return 0
}

# Run the path cases of the spec with mc, sss and wcp
proc amber::cli::paths {options} {
    set file [expr {[dict exists $options -spec] ? [dict get $options -spec] : [amber::spec::default_file]}]
    set spec [amber::spec::load $file]
    set code 0
    foreach name [dict keys [dict get $spec path_cases]] {
        foreach command {mc sss wcp} {
            if {[$command [dict create -spec $file -case $name]] != 0} {
                puts "paths: $command on $name failed"
                set code 1
            }
        }
    }
    return $code
}

# Run every built stage in order, stopping at the first that fails
proc amber::cli::run {options} {
    set stages {qcrit liberty mc sss wcp paths estimates}
    set shared [dict filter $options key -spec -jobs -cells]
    set sampled [dict filter $options key -spec -jobs -cells -samples]
    foreach stage $stages {
        puts "run: stage $stage started"
        flush stdout
        set started [clock milliseconds]
        switch -- $stage {
            paths {
                set arguments [dict filter $shared key -spec]
            }
            mc - sss {
                set arguments $sampled
            }
            default {
                set arguments $shared
            }
        }
        set failed [catch {$stage $arguments} code detail]
        set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
        if {$failed} {
            if {[lindex [dict get $detail -errorcode] 0] ne "AMBER"} {
                puts stderr [dict get $detail -errorinfo]
            }
            puts "run: stage $stage failed after $seconds s: $code"
        } elseif {$code != 0} {
            set failed 1
            puts "run: stage $stage failed after $seconds s with exit code $code"
        } else {
            puts "run: stage $stage passed in $seconds s"
            continue
        }
        set rest [lrange $stages [lsearch -exact $stages $stage]+1 end]
        puts "run: stopped at stage $stage[expr {[llength $rest] > 0 ? "; not started: [join $rest {, }]" : ""}]"
        return 1
    }
    puts "run: every stage passed"
    return 0
}

# Dispatch a command line and return the exit code
proc amber::cli::main {argv} {
    variable usage
    set words [lassign $argv command]
    if {$command in {"" help -h --help}} {
        puts $usage
        return [expr {$command eq "" ? 2 : 0}]
    }
    if {[catch {
        set options [options $words]
        switch -- $command {
            run - qcrit - liberty - estimates {
                set refused [expr {$command eq "run" ? {-case -limit -seed} : {-case -limit -seed -samples}}]
                foreach flag $refused {
                    if {[dict exists $options $flag]} {
                        return -code error -errorcode {AMBER USAGE} "$flag does not apply to $command"
                    }
                }
                set code [$command $options]
            }
            mc - sss - wcp {
                set code [$command $options]
            }
            pending {
                set code [amber::pending::gate]
            }
            default {
                return -code error -errorcode {AMBER USAGE} "unknown command '$command'"
            }
        }
    } message detail]} {
        set code [dict get $detail -errorcode]
        if {[lindex $code 0] ne "AMBER"} {
            puts stderr [dict get $detail -errorinfo]
        }
        puts stderr "amber-upset: $message"
        if {[lindex $code 1] eq "USAGE"} {
            puts stderr $usage
        }
        return 2
    }
    return $code
}
