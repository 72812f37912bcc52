# Signoff sampler bench tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set cells [amber::cells::load]
set inv [dict get $cells amber_inv_1]
set models [amber::qcrit::models $spec]
set fields [amber::deck::models $models]
set bench [amber::path benches sampler_amber_inv_1.sp]

set mc_plain {
.param au_mc_amber_inv_1_y_a0_mean = 14
.param au_mc_amber_inv_1_y_a0_sigma = 0.5
.param au_mc_amber_inv_1_y_a1_mean = 26
.param au_mc_amber_inv_1_y_a1_sigma = 2
}

# Return the Monte Carlo text with one parameter line replaced, or dropped for an empty line
proc mc_with {name line} {
    set lines [lmap text [split [string trim $::mc_plain] \n] {
        expr {[string match ".param ${name} =*" $text] ? $line : $text}
    }]
    return [join $lines \n]\n
}

# Run the bench with plain ngspice as signoff would, on the flattened models
# The bench's $ROOT becomes a scratch folder that holds the replay and Monte Carlo files.
# Returns a dict of the figures printed, and the error lines under "errors".
proc run_bench {name cell mismatch mc {window ""}} {
    set root [scratch sampler-$name]
    file mkdir $root/build/qcrit $root/build/mc
    set replay [amber::qcrit::replay_text $::spec {}]
    if {$window ne ""} {
        regsub -line {^\.param au_window_amber_inv_1 = .*$} $replay ".param au_window_amber_inv_1 = $window" replay
    }
    amber::kit::write_text $root/build/qcrit/replay.spice $replay
    if {$mc ne ""} {
        amber::kit::write_text $root/build/mc/sampler.spice $mc
    }

    # Put models, conditions and the cell ahead of the bench's own lines
    set text [amber::kit::read_text $::bench]
    set body [string map [list {$ROOT} $root] [join [lrange [split $text \n] 1 end] \n]]
    set deck [list "* sampler bench test $name" \
        ".include \"[lindex $::models 1]\"" \
        ".temp [amber::deck::number [dict get $::spec corner temp]]" \
        ".param vdd=[amber::deck::number [dict get $::spec corner supply]]" \
        [amber::deck::netlist_text $cell $mismatch] $body]
    amber::kit::write_text $root/deck.sp [join $deck \n]
    amber::kit::write_text $root/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set home [pwd]
    cd $root
    catch {exec ngspice -b deck.sp 2>@1} output
    cd $home

    set found [dict create errors {}]
    foreach line [split $output \n] {
        if {[regexp {^(qcrit_a[01]_(?:fc|norm)) = (\S+)$} $line -> figure value]} {
            dict set found $figure $value
        }
        if {[regexp -nocase {^\s*error} $line]} {
            dict lappend found errors [string trim $line]
        }
    }
    return $found
}

# Return Qcrit of both strikes in fC from the project's own deck
proc project_qcrit {name cell mismatch} {
    set scratch [scratch sampler-project-$name]
    set strikes [dict get [amber::qcrit::plan $::spec $::cells amber_inv_1] amber_inv_1]
    set job [amber::deck::qcrit $::spec $cell $strikes $::fields -mismatch $mismatch]
    set result [lindex [amber::pool::run [list $job] -jobs 1 -cache $scratch/cache -runs $scratch/runs] 0]
    set records [amber::pool::records $result qcrit]
    lmap pair {{Y a0} {Y a1}} {
        expr {[amber::pool::value [lindex [dict get $records $pair] 0]] * 1e15}
    }
}

# Compare two values to the 6 digits that ngspice's echo prints
proc same_printed {first second} {
    expr {abs($first - $second) <= 1e-5 * max(abs($first), abs($second))}
}

puts "sampler: bisection against the project's deck"

test sampler-1.1 {nominal Qcrit of both strikes equals the project's deck} -body {
    set bench_figures [run_bench nominal $inv {} $mc_plain]
    lassign [project_qcrit nominal $inv {}] a0 a1
    puts "  bench [dict get $bench_figures qcrit_a0_fc] and [dict get $bench_figures qcrit_a1_fc] fC, project $a0 and $a1 fC"
    list [dict get $bench_figures errors] \
        [same_printed [dict get $bench_figures qcrit_a0_fc] $a0] [same_printed [dict get $bench_figures qcrit_a1_fc] $a1]
} -result {{} 1 1}

test sampler-1.2 {Qcrit with mismatch on both devices equals the project's deck} -body {
    set mismatch {XMN0 {mm_vth0 1.5} XMP0 {mm_vth0 -2}}
    set bench_figures [run_bench mismatch $inv $mismatch $mc_plain]
    lassign [project_qcrit mismatch $inv $mismatch] a0 a1
    puts "  bench [dict get $bench_figures qcrit_a0_fc] and [dict get $bench_figures qcrit_a1_fc] fC, project $a0 and $a1 fC"
    list [dict get $bench_figures errors] \
        [same_printed [dict get $bench_figures qcrit_a0_fc] $a0] [same_printed [dict get $bench_figures qcrit_a1_fc] $a1]
} -result {{} 1 1}

test sampler-1.3 {each strike is normalised by its own mean and sigma} -body {
    # The printed Qcrit is rounded to 6 digits, so the hand figure may be off by that much over sigma.
    set figures [run_bench normalised $inv {} $mc_plain]
    set checks {}
    foreach state {a0 a1} mean {14 26} sigma {0.5 2} {
        set qcrit [dict get $figures qcrit_${state}_fc]
        set norm [dict get $figures qcrit_${state}_norm]
        set hand [expr {($qcrit - $mean) / $sigma}]
        set allowed [expr {1e-5 * (abs($qcrit) / $sigma + abs($norm))}]
        puts "  $state: printed $norm, by hand $hand"
        lappend checks [expr {abs($norm - $hand) <= $allowed}]
    }
    set checks
} -result {1 1}

puts "sampler: inputs that must fail"

test sampler-2.1 {a missing Monte Carlo file stops the bench with an error and no figure} -body {
    set figures [run_bench missing $inv {} ""]
    list [expr {[llength [dict get $figures errors]] > 0}] [dict exists $figures qcrit_a0_norm] [dict exists $figures qcrit_a1_norm]
} -result {1 0 0}

test sampler-2.2 {a Monte Carlo file without one sigma stops the bench with an error and no figure} -body {
    set figures [run_bench garbled $inv {} [mc_with au_mc_amber_inv_1_y_a1_sigma ""]]
    list [expr {[llength [dict get $figures errors]] > 0}] [dict exists $figures qcrit_a1_norm]
} -result {1 0}

test sampler-2.3 {a sigma of zero is an error and one just above it is not} -body {
    set zero [run_bench sigma-zero $inv {} [mc_with au_mc_amber_inv_1_y_a0_sigma ".param au_mc_amber_inv_1_y_a0_sigma = 0"]]
    set small [run_bench sigma-small $inv {} [mc_with au_mc_amber_inv_1_y_a0_sigma ".param au_mc_amber_inv_1_y_a0_sigma = 1e-6"]]
    list [lsearch -inline [dict get $zero errors] "*sigma is not positive*"] [dict exists $zero qcrit_a0_norm] \
        [dict get $small errors] [dict exists $small qcrit_a0_norm]
} -result {{error: a Monte Carlo sigma is not positive} 0 {} 1}

test sampler-2.4 {a window too short to flip at qmax is an error} -body {
    set figures [run_bench short $inv {} $mc_plain 1e-13]
    list [lsearch -all -inline [dict get $figures errors] "*does not flip at qmax*"] [dict exists $figures qcrit_a0_fc]
} -result {{{error: state a0 does not flip at qmax} {error: state a1 does not flip at qmax}} 0}

test sampler-2.5 {a cell that cannot hold Y at 1 is an error in state a0} -body {
    # Tie the pfet's source to ground, so nothing pulls Y up
    set broken $inv
    dict set broken text [string map {"A VPWR VPB sky130_fd_pr__pfet_01v8" "A VGND VPB sky130_fd_pr__pfet_01v8"} [dict get $inv text]]
    set figures [run_bench unheld $broken {} $mc_plain]
    list [lsearch -all -inline [dict get $figures errors] "*not held*"] [dict exists $figures qcrit_a0_fc]
} -result {{{error: state a0 is not held on Y before the strike}} 0}

cleanupTests
