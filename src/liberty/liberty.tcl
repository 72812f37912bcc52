# Liberty writer

namespace eval amber::liberty {
    variable library amber_tt_025C_1v80
    variable site_width 0.46
    variable row_height 2.72
    variable template amber_delay
    variable pg_pins {
        VGND primary_ground
        VNB pwell
        VPB nwell
        VPWR primary_power
    }
}

proc amber::liberty::Fail {message} {
    return -code error -errorcode {AMBER LIBERTY} $message
}

# Return the area of a cell in square micrometres
# One site for each transistor of the fuller diffusion row, plus one, at the hd row height.
proc amber::liberty::area {cell} {
    variable site_width
    variable row_height
    set counts {nfet 0 pfet 0}
    foreach device [dict get $cell devices] {
        if {![regexp {__(nfet|pfet)_} [dict get $device model] -> kind]} {
            Fail "[dict get $cell name]: device [dict get $device name] is neither an nfet nor a pfet"
        }
        dict incr counts $kind
    }
    set sites [expr {max([dict get $counts nfet], [dict get $counts pfet]) + 1}]
    return [expr {$sites * $site_width * $row_height}]
}

# Format a number for Liberty
proc amber::liberty::Number {value} {
    if {![amber::units::finite $value]} {
        Fail "value '$value' is not a finite number"
    }
    return [format %.6g $value]
}

# Format a list of numbers in library units
proc amber::liberty::Row {values scale} {
    foreach value $values {
        if {![amber::units::finite $value]} {
            Fail "value '$value' is not a finite number"
        }
    }
    return "\"[join [lmap value $values {Number [expr {$value / $scale}]}] {, }]\""
}

# Write one table group
# A constraint table is indexed by the constrained and the related pin's transitions, and a pulse
# width table by the pulsed pin's own transition alone.
proc amber::liberty::Table {name xs ys table factor time capacitance {kind delay}} {
    amber::grid::check_axis "input transition" $xs transition
    if {$kind eq "pulse"} {
        if {[llength $table] != [llength $xs]} {
            Fail "$name has [llength $table] values for [llength $xs] transitions"
        }
        return [list "$name (\"[Template [llength $xs] 0 pulse]\") \{" "    index_1 ([Row $xs $time]);" \
            "    values ([Row $table $time]);" "\}"]
    }
    if {$kind eq "constraint"} {
        amber::grid::check_axis "related transition" $ys transition
        set lines [list "$name (\"[Template [llength $xs] [llength $ys] constraint]\") \{"]
        lappend lines "    index_1 ([Row $xs $time]);"
        lappend lines "    index_2 ([Row $ys $time]);"
    } else {
        amber::grid::check_axis load $ys load
        set lines [list "$name (\"[Template [llength $xs] [llength $ys]]\") \{"]
        lappend lines "    index_1 ([Row $xs $time]);"
        lappend lines "    index_2 ([Row $ys $capacitance]);"
    }
    set rows [lmap row $table {Row [lmap value $row {expr {$value * $factor}}] $time}]
    lappend lines "    values ([join $rows ", \\\n        "]);"
    lappend lines "\}"
    return $lines
}

# Indent a list of lines
proc amber::liberty::Indent {lines {depth 1}} {
    set pad [string repeat "    " $depth]
    return [lmap line $lines {expr {$line eq "" ? "" : "$pad$line"}}]
}

# Return the Qcrit attributes of the cells, the least first, from the rows of a Qcrit run
# A hold strike has no Qcrit below qmax, so it writes no attribute and takes no part in the least.
# A flip strike that reads none or any strike with an error stops the library, because it has no value to write.
proc amber::liberty::qcrit_attributes {rows} {
    set result {}
    set struck {}
    foreach row $rows {
        set name [dict get $row cell]
        set label "$name [dict get $row strike] [dict get $row state]"
        dict set struck $name 1
        if {[llength [dict get $row errors]] > 0} {
            Fail "Qcrit of $label has an error: [join [dict get $row errors] {; }]"
        }
        if {![dict exists $row expect] || [dict get $row expect] ni {flip hold}} {
            Fail "Qcrit of $label is marked neither flip nor hold"
        }

        # Skip a hold strike, which must read none
        if {[dict get $row expect] eq "hold"} {
            if {[dict get $row qcrit] ne "none"} {
                Fail "Qcrit of $label reads [dict get $row qcrit] though the strike must hold"
            }
            continue
        }
        if {[dict get $row qcrit] eq "none"} {
            Fail "Qcrit of $label reads none, so it has no attribute"
        }

        # Name a pair strike after both of its nodes
        set attribute [string tolower "amber_qcrit_[string map {+ _} [dict get $row strike]]_[dict get $row state]_fc"]
        if {![regexp {^[a-z0-9_]+$} $attribute]} {
            Fail "Qcrit of $label gives the attribute name $attribute, which Liberty cannot read"
        }
        if {[dict exists $result $name strikes $attribute]} {
            Fail "Qcrit of $label gives the attribute $attribute a second time"
        }
        dict set result $name strikes $attribute [dict get $row qcrit]
    }
    foreach name [dict keys $struck] {
        if {![dict exists $result $name]} {
            Fail "$name has no flip strike, so amber_qcrit_min_fc has no value"
        }
    }
    dict for {name entry} $result {
        dict set result $name least [tcl::mathfunc::min {*}[dict values [dict get $entry strikes]]]
    }
    return $result
}

# Write the constraint groups and the pulse width group of one input of a storage cell
# A high pulse is written as rise_constraint and a low pulse as fall_constraint.
proc amber::liberty::Constraints {pin output measured time farad} {
    set groups {}
    set widths {}
    set tables {}
    foreach item $measured {
        set entry [dict get $item entry]
        if {[dict get $entry pin] ne $pin} {
            continue
        }
        if {[dict get $entry kind] eq "pulse"} {
            set edge [dict get $entry edge]
            if {$edge ni {high low}} {
                Fail "the pulse width of $pin is $edge, not high or low"
            }
            set name [expr {$edge eq "high" ? "rise_constraint" : "fall_constraint"}]
            if {[dict exists $widths $name]} {
                Fail "$pin has two $edge pulse widths"
            }
            dict set widths $name $item
            continue
        }
        dict lappend tables [list [dict get $entry related] [dict get $entry kind]] $item
    }
    dict for {group items} $tables {
        lassign $group related kind
        set lines [list "timing () \{" "    related_pin : \"$related\";" "    timing_type : \"$kind\";"]
        foreach item [lsort -command {apply {{a b} {string compare [dict get $a entry edge] [dict get $b entry edge]}}} $items] {
            set name [expr {[dict get $item entry edge] eq "rise" ? "rise_constraint" : "fall_constraint"}]
            lappend lines {*}[Indent [Table $name [dict get $item xs] [dict get $item ys] [dict get $item table] 1.0 $time $farad constraint]]
        }
        lappend lines "\}"
        lappend groups {*}[Indent $lines 2]
    }

    # Pulse widths, related to the pin itself
    if {[dict size $widths] > 0} {
        set lines [list "timing () \{" "    related_pin : \"$pin\";" "    related_output_pin : \"$output\";" \
            "    timing_type : \"min_pulse_width\";"]
        foreach name [lsort [dict keys $widths]] {
            set item [dict get $widths $name]
            lappend lines {*}[Indent [Table $name [dict get $item xs] {} [dict get $item table] 1.0 $time $farad pulse]]
        }
        lappend lines "\}"
        lappend groups {*}[Indent $lines 2]
    }
    return $groups
}

# Write the group of one cell
proc amber::liberty::Cell {header cell arcs capacitance {qcrit {}} {constraints {}}} {
    variable pg_pins
    set name [dict get $cell name]
    set time [amber::header::scale $header time]
    set farad [amber::header::scale $header capacitance]
    set derate [dict get $header attributes slew_derate_from_library number]

    set lines [list "cell (\"$name\") \{"]
    lappend lines "    area : [Number [area $cell]];"
    if {[dict size $qcrit] > 0} {
        lappend lines "    amber_qcrit_min_fc : [amber::units::format_fc [dict get $qcrit least]];"
        dict for {attribute value} [dict get $qcrit strikes] {
            lappend lines "    $attribute : [amber::units::format_fc $value];"
        }
    }
    foreach {pin type} $pg_pins {
        lappend lines "    pg_pin (\"$pin\") \{" "        pg_type : \"$type\";" \
            "        voltage_name : \"$pin\";" "    \}"
    }

    # Register group of a storage cell
    set register [dict get $cell register]
    set clocks {}
    if {[dict size $register] > 0} {
        set kind [dict get $register kind]
        lappend lines "    $kind (\"IQ\",\"IQN\") \{"
        foreach key [expr {$kind eq "ff" ? {next_state clocked_on clear} : {enable data_in}}] {
            lappend lines "        $key : \"[dict get $register $key]\";"
        }
        lappend lines "    \}"
        foreach key {clocked_on enable} {
            if {[dict exists $register $key]} {
                lappend clocks [dict get $register $key]
            }
        }
    }

    # Inputs
    foreach pin [dict get $cell inputs] {
        if {![dict exists $capacitance $pin rise] || ![dict exists $capacitance $pin fall]} {
            Fail "$name: input $pin has no measured capacitance"
        }
        set rise [dict get $capacitance $pin rise]
        set fall [dict get $capacitance $pin fall]
        lappend lines "    pin (\"$pin\") \{" "        direction : \"input\";"
        if {$pin in $clocks} {
            lappend lines "        clock : true;"
        }
        lappend lines "        capacitance : [Number [expr {($rise + $fall) / 2.0 / $farad}]];" \
            "        rise_capacitance : [Number [expr {$rise / $farad}]];" \
            "        fall_capacitance : [Number [expr {$fall / $farad}]];" \
            "        related_power_pin : \"VPWR\";" \
            "        related_ground_pin : \"VGND\";"
        lappend lines {*}[Constraints $pin [lindex [dict get $cell outputs] 0] $constraints $time $farad] "    \}"
    }

    # Outputs with one timing group for each related pin
    foreach output [dict get $cell outputs] {
        if {[dict size $register] > 0} {
            set function IQ
        } elseif {[dict exists $cell functions $output]} {
            set function [dict get $cell functions $output text]
        } else {
            Fail "$name: output $output has no function"
        }
        set loads {}
        set groups {}
        foreach pin [dict get $cell inputs] {
            set tables {}
            set sense ""
            set type ""
            foreach edge {rise fall} {
                set found {}
                dict for {label entry} $arcs {
                    set arc [dict get $entry arc]
                    if {[dict get $arc cell] eq $name && [dict get $arc output] eq $output
                            && [dict get $arc pin] eq $pin && [dict get $arc edge] eq $edge} {
                        set found $entry
                    }
                }
                if {$found eq ""} {
                    continue
                }
                set sense [dict get $found arc sense]
                set type [dict get $found arc type]
                lappend loads [lindex [dict get $found ys] end]
                # Table a transition as the threshold time over the derate
                lappend tables [list cell_$edge [dict get $found xs] [dict get $found ys] \
                    [dict get $found delay] 1.0] \
                    [list ${edge}_transition [dict get $found xs] [dict get $found ys] \
                    [dict get $found slew] [expr {1.0 / $derate}]]
            }
            if {[llength $tables] == 0} {
                continue
            }
            if {[llength $tables] != 4 && $type ne "clear"} {
                Fail "$name: arc $pin to $output has only one output edge"
            }

            # Leave the sense of an edge arc to the timing type
            set group [list "timing () \{" "    related_pin : \"$pin\";"]
            if {$type ne "rising_edge"} {
                lappend group "    timing_sense : \"$sense\";"
            }
            lappend group "    timing_type : \"$type\";"
            foreach table [lsort -index 0 $tables] {
                lassign $table kind xs ys values factor
                lappend group {*}[Indent [Table $kind $xs $ys $values $factor $time $farad]]
            }
            lappend group "\}"
            lappend groups {*}[Indent $group 2]
        }
        if {[llength $groups] == 0} {
            Fail "$name: output $output has no arc"
        }
        lappend lines "    pin (\"$output\") \{" \
            "        direction : \"output\";" \
            "        function : \"$function\";" \
            "        max_capacitance : [Number [expr {[tcl::mathfunc::min {*}$loads] / $farad}]];" \
            "        related_power_pin : \"VPWR\";" \
            "        related_ground_pin : \"VGND\";" \
            {*}$groups \
            "    \}"
    }
    lappend lines "\}"
    return $lines
}

# Name the template of a table shape
proc amber::liberty::Template {rows columns {kind delay}} {
    variable template
    switch -- $kind {
        constraint {
            return amber_constraint_${rows}_$columns
        }
        pulse {
            return amber_constraint_$rows
        }
    }
    return ${template}_${rows}_$columns
}

# List 1 to a count as a template index
proc amber::liberty::Count {count} {
    set values {}
    for {set value 1} {$value <= $count} {incr value} {
        lappend values $value
    }
    return [join $values {, }]
}

# Write the whole library text
proc amber::liberty::text {header cells arcs capacitances generator {qcrits {}} {constraints {}}} {
    variable library
    set lines [list "/* $generator */" "library (\"$library\") \{"]
    lappend lines {*}[Indent [amber::header::lines $header]]

    # Declare the Qcrit attributes of the cells
    set names {}
    dict for {name entry} $qcrits {
        lappend names amber_qcrit_min_fc {*}[dict keys [dict get $entry strikes]]
    }
    foreach attribute [lsort -unique $names] {
        lappend lines "    define (\"$attribute\", \"cell\", \"float\");"
    }

    # Declare one template for each table shape, because ABC wants a table's index as long as its template's
    set shapes {}
    dict for {label entry} $arcs {
        dict set shapes [list [llength [dict get $entry xs]] [llength [dict get $entry ys]]] 1
    }
    foreach shape [lsort -integer -index 0 [lsort -integer -index 1 [dict keys $shapes]]] {
        lassign $shape rows columns
        lappend lines {*}[Indent [list "lu_table_template (\"[Template $rows $columns]\") \{" \
            "    variable_1 : \"input_net_transition\";" \
            "    variable_2 : \"total_output_net_capacitance\";" \
            "    index_1 (\"[Count $rows]\");" \
            "    index_2 (\"[Count $columns]\");" \
            "\}"]]
    }
    set shapes {}
    set lengths {}
    dict for {name items} $constraints {
        foreach item $items {
            if {[dict get $item entry kind] eq "pulse"} {
                dict set lengths [llength [dict get $item xs]] 1
            } else {
                dict set shapes [list [llength [dict get $item xs]] [llength [dict get $item ys]]] 1
            }
        }
    }
    foreach shape [lsort [dict keys $shapes]] {
        lassign $shape rows columns
        lappend lines {*}[Indent [list "lu_table_template (\"[Template $rows $columns constraint]\") \{" \
            "    variable_1 : \"constrained_pin_transition\";" \
            "    variable_2 : \"related_pin_transition\";" \
            "    index_1 (\"[Count $rows]\");" \
            "    index_2 (\"[Count $columns]\");" \
            "\}"]]
    }
    foreach rows [lsort -integer [dict keys $lengths]] {
        lappend lines {*}[Indent [list "lu_table_template (\"[Template $rows 0 pulse]\") \{" \
            "    variable_1 : \"related_pin_transition\";" \
            "    index_1 (\"[Count $rows]\");" \
            "\}"]]
    }
    foreach cell $cells {
        set name [dict get $cell name]
        set qcrit [expr {[dict exists $qcrits $name] ? [dict get $qcrits $name] : {}}]
        set measured [expr {[dict exists $constraints $name] ? [dict get $constraints $name] : {}}]
        lappend lines {*}[Indent [Cell $header $cell $arcs [dict get $capacitances $name] $qcrit $measured]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Characterise the cells and write the library and its report
proc amber::liberty::run {args} {
    variable library
    set options [dict merge {-spec "" -cells {} -jobs "" -out "" -header "" -models ""} $args]
    set started [clock milliseconds]
    set spec_file [dict get $options -spec]
    if {$spec_file eq ""} {
        set spec_file [amber::spec::default_file]
    }
    set spec [amber::spec::load $spec_file]
    if {[dict size [dict get $spec liberty]] == 0} {
        Fail "spec $spec_file has no liberty entry"
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [amber::path build liberty]
    }
    set header_file [dict get $options -header]
    if {$header_file eq ""} {
        set header_file [amber::header::kit_file]
    }
    set header [amber::header::read $header_file]
    set models [dict get $options -models]
    if {$models eq ""} {
        set models [amber::qcrit::models $spec]
    }
    set flat $models
    set models [amber::deck::models $models]

    # Take the spec's cells that have a function
    set listed [amber::cells::load]
    set cells {}
    foreach name [dict keys [dict get $spec cells]] {
        if {[llength [dict get $options -cells]] > 0 && $name ni [dict get $options -cells]} {
            continue
        }
        if {![dict exists $listed $name]} {
            Fail "cell $name of the spec is not in the cell list"
        }
        set cell [dict get $listed $name]
        if {[dict size [dict get $cell functions]] > 0 || [dict size [dict get $cell register]] > 0} {
            lappend cells $cell
        }
    }
    foreach name [dict get $options -cells] {
        if {$name ni [lmap cell $cells {dict get $cell name}]} {
            Fail "cell $name is not a cell of the spec with a function or a register"
        }
    }
    if {[llength $cells] == 0} {
        Fail "no cell of the spec has a function or a register to characterise"
    }
    set pool [list -progress amber::liberty::progress]
    if {[dict get $options -jobs] ne ""} {
        lappend pool -jobs [dict get $options -jobs]
    }

    # Measure the arcs and the input capacitances
    set arcs [amber::arcs::characterise $spec $models $header $cells {*}$pool]
    set jobs [lmap cell $cells {amber::arcs::pin_deck $spec $models $header $cell}]
    set capacitances {}
    foreach cell $cells entry [amber::pool::run $jobs {*}$pool] {
        dict set capacitances [dict get $cell name] \
            [amber::arcs::capacitances $entry [dict get $spec corner supply]]
        dict set pins [dict get $cell name] [dict get $entry key]
    }

    # Bisect the constraints of the storage cells, and leave out a table whose midpoints still miss
    # after its added points
    set constraints [amber::constraints::characterise $spec $models $header $cells {*}$pool]
    set kept {}
    dict for {name items} $constraints {
        dict set kept $name [lmap item $items {
            if {[llength [dict get $item misses]] > 0} continue
            set item
        }]
    }

    # Take the nominal Qcrit of every strike of the cells through the cache
    set qcrit_options [list -spec $spec_file -only [lmap cell $cells {dict get $cell name}] -out [file join $out qcrit] \
        -models $flat]
    if {[dict get $options -jobs] ne ""} {
        lappend qcrit_options -jobs [dict get $options -jobs]
    }
    set qcrits [qcrit_attributes [dict get [amber::qcrit::run {*}$qcrit_options] rows]]

    # Write the library and the report
    file mkdir $out
    set path [file join $out $library.lib]
    set generator "Written by bin/amber-upset liberty from the project's own ngspice runs; header fields from [file tail $header_file]"
    amber::qcrit::write_file $path [text $header $cells $arcs $capacitances $generator $qcrits $kept]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set report [report $spec $header_file $cells $arcs $capacitances $pins $seconds $constraints]
    amber::qcrit::write_file [file join $out report.txt] $report\n
    return [dict create library $path report $report arcs $arcs capacitances $capacitances]
}

# Format the Liberty report
proc amber::liberty::report {spec header_file cells arcs capacitances pins seconds {constraints {}}} {
    variable library
    set settings [dict get $spec liberty]
    set lines [list "Liberty $library, header fields from $header_file"]
    lappend lines [format "grid %d x %d geometric, refined where a midpoint misses %g%% or %g ps, at most %d added points per axis" \
        [dict get $settings points] [dict get $settings points] [expr {[dict get $settings relative] * 100}] \
        [expr {[dict get $settings absolute] * 1e12}] [dict get $settings added]]
    lappend lines ""
    set format "%-26s %-6s %-7s %6s %5s %10s  %-24s %-24s %s"
    set head [format $format arc grid added rounds decks transients "worst delay midpoint" "worst slew midpoint" left]
    lappend lines $head [string repeat - [string length $head]]
    set decks 0
    set transients 0
    dict for {label entry} $arcs {
        set cells_shown [format %dx%d [llength [dict get $entry xs]] [llength [dict get $entry ys]]]
        set added "[dict get $entry added x]+[dict get $entry added y]"
        set figures {}
        foreach name {delay slew} {
            set worst [dict get $entry worst $name]
            lappend figures [format "%.2f of bound (%+.3g ps)" [dict get $worst ratio] \
                [expr {[dict get $worst error] * 1e12}]]
        }
        lappend lines [format $format $label $cells_shown $added [dict get $entry rounds] \
            [llength [dict get $entry decks]] [dict get $entry transients] {*}$figures \
            [llength [dict get $entry misses]]]
        incr decks [llength [dict get $entry decks]]
        incr transients [dict get $entry transients]
    }
    lappend lines ""
    foreach cell $cells {
        set name [dict get $cell name]
        set text [format "%-14s area %.4g um2" $name [area $cell]]
        dict for {pin edges} [dict get $capacitances $name] {
            append text [format ", %s rise %.4g fF fall %.4g fF" $pin \
                [expr {[dict get $edges rise] * 1e15}] [expr {[dict get $edges fall] * 1e15}]]
        }
        lappend lines "$text (deck [string range [dict get $pins $name] 0 11])"
        incr decks
        incr transients [expr {2 * [llength [dict get $cell inputs]]}]
    }
    if {[dict size $constraints] > 0} {
        set settings [dict get $spec constraint]
        lappend lines "" [format "constraints: grid %d geometric from %g ps to %g ps on each axis, refined where a midpoint misses %g%% or %g ps, at most %d added points per axis" \
            [dict get $settings points] [expr {[lindex [dict get $settings transition] 0] * 1e12}] \
            [expr {[lindex [dict get $settings transition] 1] * 1e12}] [expr {[dict get $settings relative] * 100}] \
            [expr {[dict get $settings absolute] * 1e12}] [dict get $settings added]]
    }
    dict for {name items} $constraints {
        foreach item $items {
            set values [concat {*}[dict get $item table]]
            set grid [expr {[dict get $item entry kind] eq "pulse" ? [llength [dict get $item xs]]
                : "[llength [dict get $item xs]]x[llength [dict get $item ys]]"}]
            set worst [dict get $item worst ratio]
            set text [format "%.4g .. %.4g ps, grid %s, added %d+%d, %d rounds, %d bisections, %d midpoint tests, %s, %d missing" \
                [expr {[tcl::mathfunc::min {*}$values] * 1e12}] [expr {[tcl::mathfunc::max {*}$values] * 1e12}] $grid \
                [dict get $item added x] [dict get $item added y] [dict get $item rounds] [dict get $item bisections] \
                [dict get $item tests] [expr {$worst > 0 ? [format "worst missed midpoint %.2f of bound" $worst] : "every midpoint within"}] \
                [llength [dict get $item misses]]]
            if {[llength [dict get $item misses]] > 0} {
                set worst [dict get $item worst]
                append text [format ", left out of the library (the worst at %s: table %.4g ps, bisected %.4g ps)" \
                    [join [lmap value [dict get $worst point] {format %.4g [expr {$value * 1e12}]}] " / "] \
                    [expr {([dict get $worst direct] + [dict get $worst error]) * 1e12}] [expr {[dict get $worst direct] * 1e12}]]
            }
            lappend lines [format "%-52s %s (%d decks, last %s)" [dict get $item label] $text [llength [dict get $item decks]] \
                [string range [dict get $item key] 0 11]]
            incr decks [llength [dict get $item decks]]
        }
    }
    lappend lines ""
    lappend lines [format "liberty: %d decks, %d transients, %.1f s" $decks $transients $seconds]
    return [join $lines \n]
}

# Print pool progress
proc amber::liberty::progress {event label key} {
    puts stderr "liberty: $event $label [string range $key 0 11]"
}
