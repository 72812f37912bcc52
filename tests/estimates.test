# Table of estimates tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [amber::spec::load [amber::spec::default_file]]
set folder [scratch estimates]

# Read the nominal Qcrit of the main job through the cache
set measured [amber::qcrit::run -out [file join $folder nominal]]
set nominal [dict create]
foreach row [dict get $measured rows] {
    dict set nominal [dict get $row cell] [list [dict get $row strike] [dict get $row state]] [dict get $row qcrit]
}

# Columns of each results file, in the order the stages write them
set columns {
    mc {cell strike state limit qspec_fC count drawn failures lost failed p lower upper seed stream table}
    sss {cell strike state limit qspec_fC status reason p lower upper scales samples failures lost left
        a b c refits seed streams bootstrap_stream table}
    wcp {cell strike state limit qspec_fC status reason beta p dominant converged starts resolution_fC floor_fC
        refinements search_decks is_p is_stderr is_failures is_count is_reason importance_decks mc_failures
        mc_count mc_lower mc_upper sigma_fC seed search_stream importance_stream keys}
}

# Return a results row of a stage for one limit, with the given figures in place of the defaults
proc result_row {stage name pair kind qspec args} {
    set row [dict create cell $name strike [lindex $pair 0] state [lindex $pair 1] limit $kind \
        qspec_fC [amber::units::format_fc $qspec]]
    switch -- $stage {
        mc {
            set defaults {count 200 drawn 200 failures 0 lost 0 failed 0 p 0 lower 0 upper 0.0182753403551
                seed 1 stream 1}
            dict set row table build/mc/$name.tsv
        }
        sss {
            set defaults {status {not estimated} reason {failures at 0 of 5 scales, and the fit needs three}
                p - lower - upper - scales {2 3 4 5 6} samples 100 failures {0 0 0 0 0} lost {0 0 0 0 0} left -
                a - b - c - refits 1000 seed 1 streams {102 103 104 105 106} bootstrap_stream 99}
            dict set row table build/sss/$name.tsv
        }
        wcp {
            set defaults {status estimated reason - beta 2 p 0.0227501319482 dominant {XMP0.mm_vth0 100.0%}
                converged 6 starts 6 resolution_fC 0.0005 floor_fC 0.0001 refinements 0 search_decks 80
                is_p 0.022 is_stderr 0.002 is_failures 90 is_count 200 is_reason - importance_decks 200 mc_failures 8
                mc_count 200 mc_lower 0.0174248089945 mc_upper 0.077291968226 sigma_fC 0.3 seed 1
                search_stream 2 importance_stream 3}
            dict set row keys build/wcp/${name}_[join $pair _]_[amber::units::format_fc $qspec]fC.keys
        }
    }
    return [dict merge $row $defaults $args]
}

# Write a results file from rows, with columns dropped and lines replaced on request
proc write_results {path stage rows {drop {}} {replace {}}} {
    set header [lmap column [dict get $::columns $stage] {expr {$column in $drop ? [continue] : $column}}]
    set lines [list "# test results" [join $header \t]]
    foreach row $rows {
        lappend lines [join [lmap column $header {dict get $row $column}] \t]
    }
    dict for {index line} $replace {
        lset lines $index $line
    }
    amber::kit::write_text $path [join $lines \n]\n
    return $path
}

# Return results rows of every limit of some cells, with figures of their own for some limits
# figures is a dict of stage to a dict of "strike state limit" to the figures of that row. Without
# searched, wcp gives the proof points alone, as it does on a spec without samples -wcp_cells.
proc cell_rows {stage names figures {searched 1}} {
    set rows {}
    foreach name $names {
        foreach limit [amber::estimates::Limits $::spec $name] {
            lassign $limit pair kind qspec
            if {$stage eq "wcp" && $kind ne "proof" && !$searched} {
                continue
            }
            set own {}
            if {[dict exists $figures $stage "$name [join $pair] $kind"]} {
                set own [dict get $figures $stage "$name [join $pair] $kind"]
            }
            lappend rows [result_row $stage $name $pair $kind $qspec {*}$own]
        }
    }
    return $rows
}

# Write the three results files of some cells and return their paths
proc write_cells {folder names figures {searched 1}} {
    set paths {}
    foreach stage {mc sss wcp} {
        dict set paths $stage [write_results [file join $folder $stage.tsv] $stage \
            [cell_rows $stage $names $figures $searched]]
    }
    return $paths
}

# Return the rows of a table as a dict of "strike state limit" to the row
proc by_limit {table name} {
    set result {}
    foreach row [dict get $table $name] {
        dict set result "[dict get $row strike] [dict get $row state] [dict get $row limit]" $row
    }
    return $result
}

puts "estimates: rows keep their own figures"

# Figures that differ between the two strikes of amber_inv_1 at their proof points
set figures {
    mc {
        {amber_inv_1 Y a0 proof} {failures 3 p 0.015 lower 0.00310 upper 0.0432}
        {amber_inv_1 Y a1 proof} {failures 11 p 0.055 lower 0.0278 upper 0.0963}
    }
    sss {
        {amber_inv_1 Y a0 proof} {status estimated reason - p 0.0201 lower 0.011 upper 0.035 failures {4 9 15 22 30}}
        {amber_inv_1 Y a1 proof} {status estimated reason - p 0.0412 lower 0.024 upper 0.070 failures {8 16 25 31 38}}
    }
    wcp {
        {amber_inv_1 Y a0 proof} {beta 1.9 p 0.0287165598160 is_p 0.028 is_stderr 0.003 keys build/wcp/a0.keys}
        {amber_inv_1 Y a1 proof} {beta 2.1 p 0.0178644205628 is_p 0.018 is_stderr 0.002 keys build/wcp/a1.keys}
    }
}

# Return the figures of the two proof rows of amber_inv_1 in a table
proc proof_figures {table} {
    set rows [by_limit $table amber_inv_1]
    return [lmap key {{Y a0 proof} {Y a1 proof}} {
        set row [dict get $rows $key]
        list $key [dict get $row mc_failures] [dict get $row mc_upper] [dict get $row sss_p] [dict get $row sss_failures] \
            [dict get $row wcp_beta] [dict get $row is_p] [dict get $row wcp_keys]
    }]
}

test estimates-1.1 {two strikes keep their own figures whichever comes first in the results files} -body {
    set forward [write_cells [file join $folder forward] amber_inv_1 $figures]
    set paths [dict create]
    foreach stage {mc sss wcp} {
        set rows [cell_rows $stage amber_inv_1 $figures]
        dict set paths $stage [write_results [file join $folder backward_$stage.tsv] $stage [lreverse $rows]]
    }
    set first [proof_figures [amber::estimates::table $spec amber_inv_1 $nominal $forward]]
    set second [proof_figures [amber::estimates::table $spec amber_inv_1 $nominal $paths]]
    puts "  forward:  $first"
    puts "  backward: $second"
    list [expr {$first eq $second}] $first
} -result {1 {{{Y a0 proof} 3 0.0432 0.0201 {4 9 15 22 30} 1.9 0.028 build/wcp/a0.keys} {{Y a1 proof} 11 0.0963 0.0412 {8 16 25 31 38} 2.1 0.018 build/wcp/a1.keys}}}

test estimates-1.2 {two cells keep their own rows in both orders of the cell list} -body {
    set cells {amber_inv_1 amber_nand2_1}
    set both $figures
    dict set both mc {amber_nand2_1 Y b11 proof} {failures 6 p 0.03 lower 0.011 upper 0.064}
    set paths [write_cells [file join $folder two] $cells $both]
    set forward [amber::estimates::table $spec $cells $nominal $paths]
    set backward [amber::estimates::table $spec [lreverse $cells] $nominal $paths]
    set found {}
    foreach table [list $forward $backward] {
        lappend found [dict keys $table] [proof_figures $table] \
            [dict get [by_limit $table amber_nand2_1] {Y b11 proof} mc_failures] \
            [dict get [by_limit $table amber_nand2_1] {Y b11 spec} mc_failures]
    }
    puts "  cell order forward [lindex $found 0], backward [lindex $found 4]"
    list [lindex $found 0] [lindex $found 4] [expr {[lindex $found 1] eq [lindex $found 5]}] \
        [lindex $found 2] [lindex $found 3] [lindex $found 6] [lindex $found 7]
} -result {{amber_inv_1 amber_nand2_1} {amber_nand2_1 amber_inv_1} 1 6 0 6 0}

puts "estimates: verdicts on either side of Phi(-4)"

# Return the verdicts of every estimate at 4, 5 and 6 sigma for upper bounds of Phi(-4) times a factor
proc verdicts {folder factor} {
    set bound [expr {[amber::stats::normal_tail 4.0] * $factor}]
    set stderr [expr {[amber::stats::normal_tail 4.0] * 0.01}]
    set own [dict create \
        mc [dict create {amber_inv_1 Y a0 proof} [list failures 0 p 0 lower 0 upper [format %.17g $bound]]] \
        sss [dict create {amber_inv_1 Y a0 proof} [list status estimated reason - \
            p [format %.17g [expr {$bound / 2}]] lower [format %.17g [expr {$bound / 4}]] upper [format %.17g $bound]]] \
        wcp [dict create {amber_inv_1 Y a0 proof} [list beta [format %.17g [amber::stats::tail_sigma $bound]] \
            p [format %.17g $bound] is_p [format %.17g [expr {$bound - 1.96 * $stderr}]] is_stderr [format %.17g $stderr]]]]
    set paths [write_cells $folder amber_inv_1 $own]
    set row [dict get [by_limit [amber::estimates::table $::spec amber_inv_1 $::nominal $paths] amber_inv_1] {Y a0 proof}]
    set result {}
    foreach target {4 5 6} {
        lappend result [lmap estimate {mc sss wcp is} {dict get $row ${estimate}_below_${target}sigma}]
    }
    puts "  Phi(-4) times $factor: [join $result {; }]"
    return $result
}

test estimates-2.1 {an upper bound just above Phi(-4) shows no estimate below it} -body {
    verdicts [file join $folder above] 1.0001
} -result {{no no no no} {no no no no} {no no no no}}

test estimates-2.2 {an upper bound just below Phi(-4) shows every estimate below it and none below Phi(-5)} -body {
    verdicts [file join $folder below] 0.9999
} -result {{yes yes yes yes} {no no no no} {no no no no}}

test estimates-2.3 {an estimate that was not made reads not estimated, never yes or no} -body {
    set paths [write_cells [file join $folder none] amber_inv_1 {
        mc {{amber_inv_1 Y a0 proof} {count 0 failures 0 failed 200 p - lower - upper -}}
        wcp {{amber_inv_1 Y a0 proof} {status {not estimated} reason {no start converged} beta - p -
            is_p - is_stderr - is_failures - is_count - importance_decks 0}}
    }]
    set row [dict get [by_limit [amber::estimates::table $spec amber_inv_1 $nominal $paths] amber_inv_1] {Y a0 proof}]
    list [lmap estimate {mc sss wcp is} {dict get $row ${estimate}_below_4sigma}] [dict get $row mc_p] \
        [dict get $row sss_p] [dict get $row wcp_beta] [dict get $row is_p]
} -result {{{not estimated} {not estimated} {not estimated} {not estimated}} {not estimated: every deck failed} {not estimated: failures at 0 of 5 scales, and the fit needs three} {not estimated: no start converged} {not estimated: the search was not estimated}}

test estimates-2.4 {a search whose importance sampling was not made keeps its beta and gives the reason in the IS columns} -body {
    set reason "deck 0123 of amber_inv_1 failed, so g of Y a0 has no value there: ngspice stopped"
    set paths [write_cells [file join $folder unsampled] amber_inv_1 [list \
        wcp [list {amber_inv_1 Y a0 proof} [list is_p - is_stderr - is_failures - is_count - is_reason $reason]]]]
    set row [dict get [by_limit [amber::estimates::table $spec amber_inv_1 $nominal $paths] amber_inv_1] {Y a0 proof}]
    set broken [write_cells [file join $folder unexplained] amber_inv_1 {
        wcp {{amber_inv_1 Y a0 proof} {is_p - is_stderr - is_failures - is_count -}}
    }]
    list [dict get $row wcp_beta] [expr {[dict get $row is_p] eq "not estimated: $reason"}] \
        [dict get $row is_below_4sigma] [dict get $row wcp_below_4sigma] \
        [catch {amber::estimates::table $spec amber_inv_1 $nominal $broken} message] \
        [string match "*column is_p has no value*" $message]
} -result {2 1 {not estimated} no 1 1}

puts "estimates: limits that a stage did not judge"

test estimates-3.1 {a cell outside the stages' lists reads not sampled and not searched} -body {
    set narrow [dict replace $spec proofs [lrange [dict get $spec proofs] 0 1]]
    dict set narrow samples mc_cells amber_inv_1
    dict set narrow samples sss_cells amber_inv_1
    set paths [write_cells [file join $folder narrow] amber_inv_1 {} 0]
    set table [amber::estimates::table $narrow {} $nominal $paths]
    set latch [dict get [by_limit $table amber_dlatch_1] {M q1 spec}]
    set inverter [dict get [by_limit $table amber_inv_1] {Y a0 spec}]
    puts "  [dict size $table] cells, latch M q1: [dict get $latch mc_p]; [dict get $latch wcp_beta]"
    list [dict size $table] [dict get $latch mc_p] [dict get $latch sss_failures] [dict get $latch wcp_beta] \
        [dict get $latch mc_below_4sigma] [dict get $inverter wcp_keys] [dict get $inverter mc_count]
} -result {8 {not estimated: not sampled in this run} {not estimated: not sampled in this run} {not estimated: not searched in this run} {not estimated} {not estimated: not searched in this run} 200}

test estimates-3.4 {a cell of samples -wcp_cells needs a search row at its own Qspec, and a proof point needs its row too} -body {
    set listed $spec
    dict set listed samples mc_cells amber_inv_1
    dict set listed samples sss_cells amber_inv_1
    dict set listed samples wcp_cells amber_inv_1
    set proofs [lrange [dict get $spec proofs] 0 1]
    dict set listed proofs $proofs
    set bare [write_cells [file join $folder listed_bare] amber_inv_1 {} 0]
    set full [write_cells [file join $folder listed_full] amber_inv_1 {wcp {{amber_inv_1 Y a0 spec} {beta 24.5}}}]
    set failed [catch {amber::estimates::table $listed {} $nominal $bare} message]
    set row [dict get [by_limit [amber::estimates::table $listed {} $nominal $full] amber_inv_1] {Y a0 spec}]
    set rows [lrange [cell_rows wcp amber_inv_1 {}] 0 end-1]
    set short [dict replace $full wcp [write_results [file join $folder listed_short wcp.tsv] wcp $rows]]
    set missing [catch {amber::estimates::table $listed {} $nominal $short} other]
    list $failed [string match "*wcp results file * has no row of amber_inv_1 Y a0 at its spec Qspec 5 fC*" $message] \
        [dict get $row wcp_beta] $missing [string match "*has no row of amber_inv_1 Y a1 at its proof Qspec 22.8 fC*" $other]
} -result {1 1 24.5 1 1}

test estimates-3.2 {a cell that a stage judges but whose row is missing fails naming the stage and the file} -body {
    set paths [write_cells [file join $folder short] amber_inv_1 {}]
    set rows [lrange [cell_rows mc amber_inv_1 {}] 1 end]
    dict set paths mc [write_results [file join $folder short mc.tsv] mc $rows]
    list [catch {amber::estimates::table $spec amber_inv_1 $nominal $paths} message] $message
} -match glob -result "1 {the mc results file [file join $folder short mc.tsv] has no row of amber_inv_1 Y a0 at its spec Qspec 5 fC,*}"

test estimates-3.3 {a row at another Qspec than the spec's fails naming the stage and the file} -body {
    set paths [write_cells [file join $folder moved] amber_inv_1 {
        wcp {{amber_inv_1 Y a1 proof} {qspec_fC 22.9}}
    }]
    list [catch {amber::estimates::table $spec amber_inv_1 $nominal $paths} message] $message
} -match glob -result "1 {the wcp results file * judges amber_inv_1 Y a1 at 22.9 fC, but its proof Qspec in the spec is 22.8 fC}"

puts "estimates: broken results files"

# Run the table on one broken results file and return whether it failed naming the stage and the file
proc broken {folder stage how} {
    set paths [write_cells $folder amber_inv_1 {}]
    set path [dict get $paths $stage]
    set rows [cell_rows $stage amber_inv_1 {}]
    switch -- $how {
        garbled {
            set line [join [lmap column [dict get $::columns $stage] {
                expr {$column eq "seed" ? "one" : [dict get [lindex $rows 0] $column]}
            }] \t]
            write_results $path $stage $rows {} [dict create 2 $line]
        }
        short {
            set line [join [lrange [split [join [lmap column [dict get $::columns $stage] {
                dict get [lindex $rows 0] $column
            }] \t] \t] 0 end-1] \t]
            write_results $path $stage $rows {} [dict create 3 $line]
        }
        column {
            write_results $path $stage $rows seed
        }
        missing {
            file delete $path
        }
    }
    set failed [catch {amber::estimates::table $::spec amber_inv_1 $::nominal $paths} message]
    puts "  $stage, $how: $message"
    return [list $failed [string match "*the $stage results file $path*" $message]]
}

test estimates-4.1 {a value of the wrong kind fails in every stage's file} -body {
    lmap stage {mc sss wcp} {broken [file join $folder garbled] $stage garbled}
} -result {{1 1} {1 1} {1 1}}

test estimates-4.2 {a row with a value missing fails in every stage's file} -body {
    lmap stage {mc sss wcp} {broken [file join $folder short] $stage short}
} -result {{1 1} {1 1} {1 1}}

test estimates-4.3 {a missing column fails in every stage's file} -body {
    lmap stage {mc sss wcp} {broken [file join $folder column] $stage column}
} -result {{1 1} {1 1} {1 1}}

test estimates-4.4 {a missing file fails for every stage} -body {
    lmap stage {mc sss wcp} {broken [file join $folder missing] $stage missing}
} -result {{1 1} {1 1} {1 1}}

puts "estimates: the table of the main job"

# Read a table of the main job into a list of row dicts
proc main_table {name} {
    set path [amber::path build estimates $name.tsv]
    if {![file isfile $path]} {
        error "$path is missing; run bin/amber-upset run first"
    }
    set lines [lsearch -all -inline -not -glob [split [string trimright [amber::kit::read_text $path] \n] \n] "#*"]
    set header [split [lindex $lines 0] \t]
    return [lmap line [lrange $lines 1 end] {
        set row {}
        foreach column $header value [split $line \t] {
            dict set row $column $value
        }
        set row
    }]
}

test estimates-5.1 {every cell has one row for each strike that flips and each proof point, and none for a hold strike} -body {
    set found {}
    set held 0
    dict for {name limits} [dict get $spec cells] {
        set wanted {}
        foreach strike [dict get $spec strikes] {
            set pair [list [join [dict get $strike nodes] +] [dict get $strike state]]
            if {[dict get $strike cell] eq $name && [dict get $nominal $name $pair] eq "none"} {
                incr held
            } elseif {[dict get $strike cell] eq $name} {
                lappend wanted "[join [dict get $strike nodes] +] [dict get $strike state] spec"
            }
        }
        foreach proof [dict get $spec proofs] {
            if {[dict get $proof cell] eq $name} {
                lappend wanted "[join [dict get $proof nodes] +] [dict get $proof state] proof"
            }
        }
        set rows [lmap row [main_table $name] {
            list [dict get $row strike] [dict get $row state] [dict get $row limit]
        }]
        set matched [expr {[lsort $rows] eq [lsort [lmap key $wanted {list {*}$key}]]}]
        puts "  $name: [llength $rows] rows, [llength $wanted] wanted"
        lappend found $matched
    }
    list [lsort -unique $found] $held
} -result {1 12}

test estimates-5.2 {the Monte Carlo figures of the proof points agree with the mc report} -body {
    set report [amber::kit::read_text [amber::path build mc report.txt]]
    set found {}
    foreach proof [dict get $spec proofs] {
        set name [dict get $proof cell]
        set strike [join [dict get $proof nodes] +]
        set state [dict get $proof state]
        set row [lsearch -inline -glob [main_table $name] "*strike $strike state $state limit proof*"]
        set line [regexp -line -inline "^$name +$strike +$state +proof .*\$" $report]
        set words [regexp -all -inline {\S+} [lindex $line 0]]
        lassign [lrange $words 5 end] counts lost p lower dots upper
        set table [list [dict get $row mc_failures]/[dict get $row mc_count] [dict get $row mc_lost] \
            [format %.4g [dict get $row mc_p]] [format %.4g [dict get $row mc_lower]] [format %.4g [dict get $row mc_upper]]]
        puts "  $name $strike $state: report $counts $lost $p $lower .. $upper, table [join $table]"
        lappend found [expr {$table eq [list $counts $lost $p $lower $upper]}]
    }
    lsort -unique $found
} -result 1

test estimates-5.3 {the latch's proof row counts the failures of its sample table by hand} -body {
    set proof [lsearch -inline -glob [dict get $spec proofs] "*cell amber_dlatch_1*"]
    set qspec [expr {[dict get $proof qspec] * 1e15}]
    set column qcrit_[join [dict get $proof nodes] +]_[dict get $proof state]_fC
    set lines [lsearch -all -inline -not -glob [split [string trimright \
        [amber::kit::read_text [amber::path build mc amber_dlatch_1.tsv]] \n] \n] "#*"]
    set header [split [lindex $lines 0] \t]
    set index [lsearch -exact $header $column]
    set count 0
    set failures 0
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[lindex $fields 0] ne "mc"} {
            continue
        }
        set value [lindex $fields $index]
        if {$value eq "failed"} {
            continue
        }
        incr count
        if {$value eq "lost" || ($value ne "none" && $value < $qspec)} {
            incr failures
        }
    }
    set row [lsearch -inline -glob [main_table amber_dlatch_1] "*limit proof*"]
    puts "  amber_dlatch_1 at [format %g $qspec] fC: $failures of $count by hand,\
        [dict get $row mc_failures] of [dict get $row mc_count] in the table"
    list [expr {$index >= 0}] [expr {$failures == [dict get $row mc_failures] && $count == [dict get $row mc_count]}] \
        [expr {$failures > 0}]
} -result {1 1 1}

cleanupTests
