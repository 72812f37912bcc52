# Command line tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run the command line and return its exit code and output
proc cli {args} {
    set status [catch {exec [info nameofexecutable] [amber::path bin amber-upset] {*}$args 2>@1} output detail]
    set code 0
    if {$status} {
        set code [lindex [dict get $detail -errorcode] end]
    }
    return [list $code $output]
}

puts "cli: options"

test cli-1 {-jobs 1 is taken and -jobs 0 is refused} -body {
    list [amber::cli::options {-jobs 1}] [catch {amber::cli::options {-jobs 0}} message] $message
} -result {{-jobs 1} 1 {-jobs takes a count of at least 1, not '0'}}

test cli-2 {a garbled count, a missing value and an unknown option are refused} -body {
    list [catch {amber::cli::options {-jobs two}}] [catch {amber::cli::options {-spec}} message] $message \
        [catch {amber::cli::options {-fast 1}} message] $message
} -result {1 1 {option -spec needs a value} 1 {unknown option '-fast'}}

test cli-3 {an unknown command exits 2 with the usage} -body {
    lassign [cli nokit_command] code output
    list $code [string match "*unknown command 'nokit_command'*usage:*" $output]
} -result {2 1}

test cli-4 {help exits 0 and no command exits 2} -body {
    list [lindex [cli help] 0] [lindex [cli] 0]
} -result {0 2}

test cli-5 {a spec that does not exist exits 2 naming it} -body {
    lassign [cli qcrit -spec [file join [scratch cli] missing.spec]] code output
    list $code [string match "*missing.spec*" $output]
} -result {2 1}

test cli-6 {pending prints the list and exits 0 on the project's own list} -body {
    lassign [cli pending] code output
    list $code [string match "pending: * row(s)*" $output]
} -result {0 1}

test cli-12 {cell names are separated by spaces or commas, and a list of none is refused} -body {
    list [amber::cli::options {-cells amber_inv_1,amber_nand2_1}] [amber::cli::options {-cells {amber_inv_1, amber_nand2_1}}] \
        [amber::cli::options {-cells amber_inv_1}] [catch {amber::cli::options {-cells ,}} message] $message
} -result {{-cells {amber_inv_1 amber_nand2_1}} {-cells {amber_inv_1 amber_nand2_1}} {-cells amber_inv_1} 1 {-cells needs at least one cell name}}

puts "cli: the main job (a copy of the project without the liberty entry)"

test cli-13 {a run whose liberty stage fails names it and starts no later stage} -setup {
    set copy [file join /tmp amber-run-[pid]]
    file delete -force $copy
} -body {
    copy_project $::amber_test_root $copy
    set spec [file join $copy spec sky130A_tt.spec]
    set text [amber::kit::read_text $spec]
    regsub -line {^liberty .*$} $text {} text
    amber::kit::write_text [file join $copy spec no_liberty.spec] $text
    set here [pwd]
    cd $copy
    try {
        set status [catch {exec [info nameofexecutable] bin/amber-upset run -spec spec/no_liberty.spec \
            -cells amber_inv_1 -jobs 2 2>@1} output detail]
    } finally {
        cd $here
    }
    set stages [regexp -all -inline -line {^run: .*$} $output]
    puts [join $stages \n]
    list $status [lindex [dict get $detail -errorcode] end] [lmap line $stages {regsub { (in|after) [0-9.]+ s} $line {}}]
} -cleanup {
    file delete -force $copy
} -result {1 1 {{run: stage qcrit started} {run: stage qcrit passed} {run: stage liberty started} {run: stage liberty failed: spec spec/no_liberty.spec has no liberty entry} {run: stopped at stage liberty; not started: mc, sss, wcp, paths, estimates}}}

puts "cli: a subset of cells (a copy of the project, so that no report of the main job is replaced)"

# Run the command line in a copy of the project and return its exit code and output
proc cli_in {copy args} {
    set here [pwd]
    cd $copy
    try {
        set status [catch {exec [info nameofexecutable] bin/amber-upset {*}$args 2>@1} output detail]
    } finally {
        cd $here
    }
    puts "  amber-upset $args\n$output"
    return [list [expr {$status ? [lindex [dict get $detail -errorcode] end] : 0}] $output]
}

test cli-17 {run takes -samples and refuses -seed, and qcrit, liberty and estimates refuse -samples, before any deck} -body {
    set rows {}
    foreach words {{run -seed 3} {qcrit -samples 50} {liberty -samples 50} {estimates -samples 50}} {
        lassign [cli {*}$words] code output
        lappend rows $code [lindex [split $output \n] 0]
    }
    list {*}$rows [dict get [amber::cli::options {-samples 200 -cells amber_dlatch_1}] -samples]
} -result {2 {amber-upset: -seed does not apply to run} 2 {amber-upset: -samples does not apply to qcrit} 2 {amber-upset: -samples does not apply to liberty} 2 {amber-upset: -samples does not apply to estimates} 200}

test cli-14 {wcp on a spec with no proof point and no cell to search exits 2 naming the spec, without a deck} -setup {
    set copy [file join /tmp amber-subset-[pid]]
    file delete -force $copy
    copy_project $::amber_test_root $copy
} -body {
    set file [file join $copy spec sky130A_tt.spec]
    set lines [lmap line [split [amber::kit::read_text $file] \n] {expr {[string match "proof *" $line] ? [continue] : $line}}]
    amber::kit::write_text $file [join $lines \n]
    lassign [cli_in $copy wcp -jobs 1] code output
    list $code [string map [list $file FILE] [lindex [split $output \n] 0]] [file exists [file join $copy build cache]]
} -cleanup {
    file delete -force $copy
} -result {2 {amber-upset: FILE: no proof entry, no cell of samples -wcp_cells and no cell of -cells has a strike, so wcp has nothing to search} 0}

test cli-15 {a subset that names a cell not in the spec fails naming it, in wcp and in the main job} -setup {
    set copy [file join /tmp amber-subset-[pid]]
    file delete -force $copy
    copy_project $::amber_test_root $copy
} -body {
    set file [file join $copy spec sky130A_tt.spec]
    lassign [cli_in $copy wcp -cells amber_inv_4,nokit_cell -jobs 1] wcp_code wcp_output
    lassign [cli_in $copy run -cells nokit_cell -jobs 1] run_code run_output
    set stages [regexp -all -inline -line {^run: .*$} $run_output]
    list $wcp_code [string map [list $file FILE] [lindex [split $wcp_output \n] 0]] \
        $run_code [string map [list $file FILE] [lmap line $stages {regsub { (in|after) [0-9.]+ s} $line {}}]]
} -cleanup {
    file delete -force $copy
} -result {2 {amber-upset: FILE: cell nokit_cell is not in the spec} 1 {{run: stage qcrit started} {run: stage qcrit failed: FILE: no strike of cell nokit_cell} {run: stopped at stage qcrit; not started: liberty, mc, sss, wcp, paths, estimates}}}

test cli-16 {estimates on the main job's results exits 0 and ends with its stage time} -body {
    lassign [cli estimates] code output
    list $code [regexp {\nstage estimates: [0-9.]+ s$} $output] [lindex [cli estimates -case one-path] 0]
} -result {0 1 2}

puts "cli: path cases"

test cli-7 {two-dash options are taken and a garbled seed or sample count is refused} -body {
    list [amber::cli::options {--case one-path --seed 3 -samples 010}] \
        [catch {amber::cli::options {--seed -1}} message] $message \
        [catch {amber::cli::options {--samples 0}} message] $message \
        [catch {amber::cli::options {--seed 4294967296}} message] $message
} -result {{-case one-path -seed 3 -samples 10} 1 {-seed takes a count below 2^32, not '-1'} 1 {-samples takes a count of at least 1, not '0'} 1 {-seed takes a count below 2^32, not '4294967296'}}

test cli-8 {mc on a path case prints the exact p, the interval and the seed} -body {
    lassign [cli mc --case one-path --limit 30ps --samples 400 --seed 2] code output
    puts $output
    list $code [regexp {exact p +0\.02275 } $output] [regexp {samples +400 \(seed 2, stream 1\)} $output] \
        [regexp {95% interval +[0-9.e-]+ \.\. [0-9.e-]+ \(Clopper-Pearson\)} $output]
} -result {0 1 1 1}

test cli-9 {sss on a path case prints the exact-table fit and the sampled estimate} -body {
    lassign [cli sss --case ten-path --samples 300] code output
    puts $output
    list $code [regexp {a = 1\.282, b = -0\.4885, c = -20\.58} $output] \
        [regexp {ratio to exact p +0\.01438 \(optimistic\)} $output] [regexp {streams of the scales: 102, 103, 104, 105, 106 \(seed 1\)} $output]
} -result {0 1 1 1}

test cli-10 {wcp on a path case prints beta 5 and the importance-sampling ratio} -body {
    lassign [cli wcp --case one-path] code output
    puts $output
    list $code [regexp {importance sampling +[0-9.e-]+} $output] [regexp {ratio to WCP p +[0-9.]+} $output]
} -result {0 1 1}

test cli-11 {wcp on cells with a seed, mc with a limit but no case, an unknown case or -jobs on a path case is refused} -body {
    set results {}
    foreach words {{wcp --seed 3} {mc --limit 30ps} {sss --case nokit-path} {wcp --case one-path -jobs 2} {qcrit --case one-path} {mc --case one-path --limit 30}} {
        lassign [cli {*}$words] code output
        lappend results $code [string map [list [amber::spec::default_file] FILE] [lindex [split $output \n] 0]]
    }
    set results
} -result {2 {amber-upset: -seed does not apply to wcp on cell decks} 2 {amber-upset: -limit applies only to a path case} 2 {amber-upset: spec FILE has no path_case nokit-path (cases: one-path, ten-path)} 2 {amber-upset: -jobs does not apply to a path case} 2 {amber-upset: -case does not apply to qcrit} 2 {amber-upset: -limit "30" has no unit, expected a time in fs ps ns us ms s}}

cleanupTests
