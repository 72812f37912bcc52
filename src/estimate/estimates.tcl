# Table of estimates

namespace eval amber::estimates {
    # Columns that the table reads from each stage's results file, with the kind of each value
    variable kinds {
        mc {
            cell text strike text state text limit limit qspec_fC number count count drawn count
            failures count lost count failed count p figure lower figure upper figure seed count stream count
            table text
        }
        sss {
            cell text strike text state text limit limit qspec_fC number status status reason text
            p figure lower figure upper figure scales numbers samples count failures counts lost counts
            left text a figure b figure c figure refits count seed count streams counts bootstrap_stream count
            table text
        }
        wcp {
            cell text strike text state text limit limit qspec_fC number status status reason text
            beta figure p figure dominant text converged count starts count resolution_fC number
            floor_fC number refinements count search_decks count is_p figure is_stderr figure
            is_failures whole is_count whole is_reason text importance_decks count mc_failures count mc_count count
            mc_lower figure mc_upper figure sigma_fC number seed count search_stream count
            importance_stream count keys text
        }
    }
    variable names {mc "Monte Carlo" sss "scaled-sigma sampling" wcp "worst-case point"}
    variable z 1.96
}

# Throw an estimates error
proc amber::estimates::Fail {message} {
    return -code error -level 2 -errorcode {AMBER ESTIMATES} $message
}

# Tell whether a results value is of its column's kind
proc amber::estimates::Valid {kind value} {
    switch -- $kind {
        text {
            return [expr {$value ne ""}]
        }
        limit {
            return [expr {$value in {spec proof}}]
        }
        status {
            return [expr {$value in {estimated {not estimated}}}]
        }
        number {
            return [expr {[string is double -strict $value] && [amber::units::finite $value]}]
        }
        figure {
            return [expr {$value eq "-" || [Valid number $value]}]
        }
        count {
            return [regexp {^[0-9]{1,12}$} $value]
        }
        whole {
            return [expr {$value eq "-" || [Valid count $value]}]
        }
        numbers - counts {
            set single [expr {$kind eq "numbers" ? "number" : "count"}]
            set words [regexp -all -inline {\S+} $value]
            if {[llength $words] == 0} {
                return 0
            }
            foreach word $words {
                if {![Valid $single $word]} {
                    return 0
                }
            }
            return 1
        }
    }
    return 0
}

# Read a stage's results file into a dict of (cell, strike, state, limit) to its row
# A missing file, a missing column, a row of the wrong width or a value of the wrong kind is an
# error that names the stage and the file.
proc amber::estimates::read_results {stage path} {
    variable kinds
    variable names
    set what "the $stage results file $path"
    if {![file isfile $path]} {
        Fail "$what is missing, so the $stage stage has to run before the estimates ([dict get $names $stage])"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set header {}
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]

        # Check the header for every column the table reads
        if {$header eq ""} {
            set header $fields
            foreach column [dict keys [dict get $kinds $stage]] {
                if {$column ni $header} {
                    Fail "$what has no column '$column'"
                }
            }
            continue
        }

        # Check the width and the kind of every value
        if {[llength $fields] != [llength $header]} {
            Fail "$what, line $number: [llength $fields] values for [llength $header] columns"
        }
        set row [dict create]
        foreach column $header value $fields {
            dict set row $column $value
        }
        dict for {column kind} [dict get $kinds $stage] {
            if {![Valid $kind [dict get $row $column]]} {
                Fail "$what, line $number: '[dict get $row $column]' in column $column is not a $kind value"
            }
        }
        Consistent $stage $what $number $row
        set key [list [dict get $row cell] [dict get $row strike] [dict get $row state] [dict get $row limit]]
        if {[dict exists $rows $key]} {
            Fail "$what, line $number: [join $key] appears twice"
        }
        dict set rows $key $row
    }
    if {$header eq ""} {
        Fail "$what has no header line"
    }
    return $rows
}

# Refuse a row whose figures do not fit its status
proc amber::estimates::Consistent {stage what number row} {
    set needed {}
    switch -- $stage {
        mc {
            if {[dict get $row count] > 0} {
                set needed {p lower upper}
            }
        }
        sss {
            if {[dict get $row status] eq "estimated"} {
                set needed {p lower upper}
            }
            set scales [llength [dict get $row scales]]
            foreach column {failures lost streams} {
                if {[llength [dict get $row $column]] != $scales} {
                    Fail "$what, line $number: $column gives [llength [dict get $row $column]] values for $scales scales"
                }
            }
        }
        wcp {
            if {[dict get $row status] eq "estimated"} {
                set needed {beta p}
                if {[dict get $row is_reason] eq "-"} {
                    lappend needed is_p is_stderr
                }
            }
        }
    }
    foreach column $needed {
        if {[dict get $row $column] eq "-"} {
            Fail "$what, line $number: column $column has no value, which the row's figures need"
        }
    }
}

# Return the limits of every strike of a cell, the cell's own Qspec and then any proof point
proc amber::estimates::Limits {spec name} {
    set result {}
    foreach strike [dict get $spec strikes] {
        if {[dict get $strike cell] ne $name} {
            continue
        }
        set pair [list [join [dict get $strike nodes] +] [dict get $strike state]]
        foreach limit [amber::sample::limits $spec $name $pair] {
            lappend result [list $pair {*}$limit]
        }
    }
    return $result
}

# Find the results row of one limit, or empty where the stage did not judge it
# A limit that the stage judges must have a row, at the Qspec that the spec gives it.
proc amber::estimates::Find {spec stage path rows judged name pair kind qspec} {
    set key [list $name {*}$pair $kind]
    set what "the $stage results file $path"
    if {![dict exists $rows $key]} {
        if {$judged} {
            Fail "$what has no row of $name [join $pair] at its $kind Qspec [amber::units::format_fc $qspec] fC,\
                which the $stage stage judges, so run that stage again"
        }
        return {}
    }
    set row [dict get $rows $key]
    if {[dict get $row qspec_fC] ne [amber::units::format_fc $qspec]} {
        Fail "$what judges $name [join $pair] at [dict get $row qspec_fC] fC, but its $kind Qspec in the spec is\
            [amber::units::format_fc $qspec] fC"
    }
    return $row
}

# Format a probability of the table
proc amber::estimates::Figure {value} {
    return [format %.6g $value]
}

# Tell whether an estimate shows p below Phi(-target)
# An estimate shows it when its 95% upper bound lies below Phi(-target): the Clopper-Pearson upper end
# for Monte Carlo, the bootstrap upper end for SSS, p + 1.96 standard errors for importance sampling,
# and Phi(-beta) itself for the worst-case point, which has no interval.
proc amber::estimates::below {bound target} {
    return [expr {$bound < [amber::stats::normal_tail $target] ? "yes" : "no"}]
}

# Return the table row of one limit, with the upper bound of each estimate that was made
proc amber::estimates::Row {spec name pair kind qspec nominal found} {
    variable z
    set none "not estimated: not sampled in this run"
    set row [dict create cell $name strike [lindex $pair 0] state [lindex $pair 1] limit $kind \
        qspec_fC [amber::units::format_fc $qspec] \
        nominal_qcrit_fC [expr {$nominal eq "none" ? "none" : [amber::units::format_fc $nominal]}]]
    set bounds [dict create]
    set seeds [dict create]

    # Take the Monte Carlo figures
    set mc [dict get $found mc]
    if {$mc eq ""} {
        foreach column {mc_failures mc_count mc_lost mc_p mc_lower mc_upper mc_table} {
            dict set row $column $none
        }
    } else {
        dict set row mc_failures [dict get $mc failures]
        dict set row mc_count [dict get $mc count]
        dict set row mc_lost [dict get $mc lost]
        if {[dict get $mc count] == 0} {
            foreach column {mc_p mc_lower mc_upper} {
                dict set row $column "not estimated: every deck failed"
            }
        } else {
            foreach column {p lower upper} {
                dict set row mc_$column [Figure [dict get $mc $column]]
            }
            dict set bounds mc [dict get $mc upper]
        }
        dict set row mc_table [dict get $mc table]
        dict set seeds mc [dict get $mc seed]
    }

    # Take the SSS figures
    set sss [dict get $found sss]
    if {$sss eq ""} {
        foreach column {sss_p sss_lower sss_upper sss_scales sss_failures sss_lost sss_table} {
            dict set row $column $none
        }
    } else {
        if {[dict get $sss status] eq "estimated"} {
            foreach column {p lower upper} {
                dict set row sss_$column [Figure [dict get $sss $column]]
            }
            dict set bounds sss [dict get $sss upper]
        } else {
            foreach column {sss_p sss_lower sss_upper} {
                dict set row $column "not estimated: [dict get $sss reason]"
            }
        }
        foreach column {scales failures lost table} {
            dict set row sss_$column [dict get $sss $column]
        }
        dict set seeds sss [dict get $sss seed]
    }

    # Take the worst-case point and importance sampling
    set wcp [dict get $found wcp]
    set columns {wcp_beta wcp_p wcp_dominant wcp_converged wcp_resolution_fC is_p is_stderr wcp_keys}
    if {$wcp eq ""} {
        foreach column $columns {
            dict set row $column "not estimated: not searched in this run"
        }
    } else {
        dict set row wcp_converged "[dict get $wcp converged] of [dict get $wcp starts]"
        dict set row wcp_resolution_fC [dict get $wcp resolution_fC]
        dict set row wcp_keys [dict get $wcp keys]
        if {[dict get $wcp status] eq "estimated"} {
            set beta [dict get $wcp beta]
            set tail [amber::stats::normal_tail $beta]
            dict set row wcp_beta [format %.6g $beta]
            dict set row wcp_p [Figure $tail]
            dict set row wcp_dominant [dict get $wcp dominant]
            dict set bounds wcp $tail
            if {[dict get $wcp is_reason] eq "-"} {
                dict set row is_p [Figure [dict get $wcp is_p]]
                dict set row is_stderr [Figure [dict get $wcp is_stderr]]
                dict set bounds is [expr {[dict get $wcp is_p] + $z * [dict get $wcp is_stderr]}]
            } else {
                foreach column {is_p is_stderr} {
                    dict set row $column "not estimated: [dict get $wcp is_reason]"
                }
            }
        } else {
            foreach column {wcp_beta wcp_p wcp_dominant} {
                dict set row $column "not estimated: [dict get $wcp reason]"
            }
            foreach column {is_p is_stderr} {
                dict set row $column "not estimated: the search was not estimated"
            }
        }
        dict set seeds wcp [dict get $wcp seed]
    }

    # Judge every estimate against every sigma target
    foreach target [dict get $spec sigma_targets] {
        foreach estimate {mc sss wcp is} {
            set column ${estimate}_below_[format %g $target]sigma
            if {[dict exists $bounds $estimate]} {
                dict set row $column [below [dict get $bounds $estimate] $target]
            } else {
                dict set row $column "not estimated"
            }
        }
    }
    if {[llength [lsort -unique [dict values $seeds]]] == 1} {
        dict set row seed [lindex [dict values $seeds] 0]
    } elseif {[dict size $seeds] == 0} {
        dict set row seed "not estimated: no stage judged this limit"
    } else {
        dict set row seed [join [lmap {stage seed} $seeds {list $stage $seed}] ", "]
    }
    return $row
}

# Return the columns of the table in their order
proc amber::estimates::columns {spec} {
    set columns {cell strike state limit qspec_fC nominal_qcrit_fC mc_failures mc_count mc_lost mc_p mc_lower mc_upper
        sss_p sss_lower sss_upper sss_scales sss_failures sss_lost
        wcp_beta wcp_p wcp_dominant wcp_converged wcp_resolution_fC is_p is_stderr}
    foreach target [dict get $spec sigma_targets] {
        foreach estimate {mc sss wcp is} {
            lappend columns ${estimate}_below_[format %g $target]sigma
        }
    }
    lappend columns seed mc_table sss_table wcp_keys
    return $columns
}

# Build the table rows of some cells from the nominal Qcrit and the results of each stage
# nominal is a dict of cell to (strike, state) pair to Qcrit or none, and results a dict of stage
# to its results file.
proc amber::estimates::table {spec cells nominal results} {
    set read [dict create]
    dict for {stage path} $results {
        dict set read $stage [read_results $stage $path]
    }
    set names $cells
    if {[llength $names] == 0} {
        set names [dict keys [dict get $spec cells]]
    }
    set table [dict create]
    foreach name $names {
        if {![dict exists $spec cells $name]} {
            Fail "[dict get $spec file]: cell $name is not in the spec"
        }
        set rows {}
        foreach limit [Limits $spec $name] {
            lassign $limit pair kind qspec
            if {![dict exists $nominal $name $pair]} {
                Fail "no nominal Qcrit of $name [join $pair] was given to the table of estimates"
            }

            # Leave out a hold strike, which the qcrit stage proves at qmax
            if {[dict get $nominal $name $pair] eq "none"} {
                continue
            }
            set found [dict create]
            foreach stage {mc sss wcp} {
                dict set found $stage [Find $spec $stage [dict get $results $stage] [dict get $read $stage] \
                    [amber::sample::covers $spec $stage $cells $name $kind [lindex $pair 1]] $name $pair $kind $qspec]
            }
            lappend rows [Row $spec $name $pair $kind $qspec [dict get $nominal $name $pair] $found]
        }
        dict set table $name $rows
    }
    return $table
}

# Format one cell's rows as a tab-separated file
proc amber::estimates::tsv {spec name rows} {
    set columns [columns $spec]
    set lines [list "# Estimates of $name, written by bin/amber-upset estimates" [join $columns \t]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
    }
    return [join $lines \n]\n
}

# Format rows of words as aligned text under a header, the last column left unpadded
proc amber::estimates::Aligned {header rows} {
    set widths [lmap word $header {string length $word}]
    foreach row $rows {
        set index 0
        foreach word $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $word])}]
            incr index
        }
    }
    set lines {}
    foreach row [list $header {*}$rows] {
        set words [lmap word $row width $widths {format %-*s $width $word}]
        lappend lines [string trimright "  [join $words {  }]"]
    }
    return $lines
}

# Return the words of a group of columns, or its one reason where every column gives the same one
proc amber::estimates::Group {row columns} {
    set values [lmap column $columns {dict get $row $column}]
    if {[llength [lsort -unique $values]] == 1 && [string match "not estimated*" [lindex $values 0]]} {
        return [list [lindex $values 0]]
    }
    return $values
}

# Format one cell's rows as aligned text, one table for each kind of figure
proc amber::estimates::Block {spec name rows} {
    set lines [list $name]
    set keys [lmap row $rows {
        list [dict get $row strike] [dict get $row state] [dict get $row limit] [dict get $row qspec_fC]
    }]

    # Tabulate Monte Carlo
    set table {}
    foreach row $rows key $keys {
        set words [Group $row {mc_failures mc_count mc_lost mc_p mc_lower mc_upper}]
        if {[llength $words] > 1} {
            lassign $words failures count lost p lower upper
            set words [list $failures/$count $lost $p "$lower .. $upper"]
        }
        lappend table [list {*}$key [dict get $row nominal_qcrit_fC] {*}$words]
    }
    lappend lines {*}[Aligned {strike state limit "Qspec fC" "nominal Qcrit fC" "MC failures" lost p \
        "95% interval (Clopper-Pearson)"} $table]

    # Tabulate SSS
    set table {}
    foreach row $rows key $keys {
        set words [Group $row {sss_scales sss_failures sss_lost sss_p}]
        if {[llength $words] > 1} {
            lassign $words scales failures lost p
            set estimate [expr {[string match "not estimated*" $p] ? $p
                : "$p, [dict get $row sss_lower] .. [dict get $row sss_upper]"}]
            set words [list [join $scales ,] [join $failures ,] [join $lost ,] $estimate]
        }
        lappend table [list {*}[lrange $key 0 2] {*}$words]
    }
    lappend lines "" {*}[Aligned {strike state limit "SSS scales" failures lost "p, 95% interval (bootstrap)"} $table]

    # Tabulate the worst-case point and importance sampling
    set table {}
    foreach row $rows key $keys {
        set words [Group $row {wcp_beta wcp_p wcp_converged wcp_resolution_fC is_p is_stderr wcp_dominant}]
        if {[llength $words] > 1} {
            lassign $words beta p converged resolution sampled stderr dominant
            set words [list $beta $p $converged $resolution [expr {[string match "not estimated*" $sampled] ? $sampled
                : "$sampled +- $stderr"}] $dominant]
        }
        lappend table [list {*}[lrange $key 0 2] {*}$words]
    }
    lappend lines "" {*}[Aligned {strike state limit beta Phi(-beta) converged "resolution fC" "IS p +- stderr" \
        "dominant devices"} $table]

    # Tabulate the verdicts, one line for each estimate
    set targets [dict get $spec sigma_targets]
    set table {}
    foreach row $rows key $keys {
        set first [join [lrange $key 0 2]]
        foreach estimate {mc sss wcp is} label {"Monte Carlo" SSS WCP IS} {
            lappend table [list $first $label {*}[lmap target $targets {
                dict get $row ${estimate}_below_[format %g $target]sigma
            }]]
            set first ""
        }
    }
    lappend lines "" {*}[Aligned [list "p below Phi(-target)" estimate {*}[lmap target $targets {
        format "%g sigma" $target
    }]] $table]

    # Name the seeds and sources
    set table [lmap row $rows key $keys {
        list {*}[lrange $key 0 2] [dict get $row seed] [dict get $row mc_table] [dict get $row sss_table] \
            [dict get $row wcp_keys]
    }]
    lappend lines "" {*}[Aligned {strike state limit seed "MC samples" "SSS samples" "WCP deck keys"} $table]
    return [join $lines \n]
}

# Build the table of estimates from the spec, the nominal Qcrit and the stages' results files
proc amber::estimates::run {args} {
    set options [dict merge [dict create -spec [amber::spec::default_file] -cells {} -jobs "" \
        -out [amber::path build estimates] -mc [amber::path build mc results.tsv] \
        -sss [amber::path build sss results.tsv] -wcp [amber::path build wcp results.tsv]] $args]
    set started [clock milliseconds]
    set spec [amber::spec::load [dict get $options -spec]]
    set cells [dict get $options -cells]
    foreach name $cells {
        if {![dict exists $spec cells $name]} {
            Fail "[dict get $spec file]: cell $name is not in the spec"
        }
    }
    set out [dict get $options -out]
    file delete -force [file join $out report.txt] {*}[glob -nocomplain -directory $out *.tsv]

    # Read the nominal Qcrit through the cache
    set nominal_options [list -spec [dict get $options -spec] -out [file join $out nominal]]
    if {[llength $cells] > 0} {
        lappend nominal_options -only $cells
    }
    if {[dict get $options -jobs] ne ""} {
        lappend nominal_options -jobs [dict get $options -jobs]
    }
    set measured [amber::qcrit::run {*}$nominal_options]
    if {[dict get $measured errors] > 0} {
        Fail "the nominal Qcrit has [dict get $measured errors] error(s):\n[dict get $measured report]"
    }
    set nominal [dict create]
    foreach row [dict get $measured rows] {
        dict set nominal [dict get $row cell] [list [dict get $row strike] [dict get $row state]] [dict get $row qcrit]
    }

    # Write one table for each cell and the report
    set results [dict create mc [dict get $options -mc] sss [dict get $options -sss] wcp [dict get $options -wcp]]
    set table [table $spec $cells $nominal $results]
    set lines [list "Estimates of p on cell decks, from the results of [join [dict values $results] {, }]"]
    lappend lines "An estimate shows p below Phi(-target) when its 95% upper bound lies below it."
    dict for {name rows} $table {
        set path [file join $out $name.tsv]
        amber::qcrit::write_file $path [tsv $spec $name $rows]
        lappend lines "" [Block $spec $name $rows] "  table in $path"
    }
    lappend lines "" [format "stage estimates: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    set text [join $lines \n]
    amber::qcrit::write_file [file join $out report.txt] $text\n
    return [dict create report $text table $table]
}
