# Liberty header reader

namespace eval amber::header {
    variable kit_lib sky130_fd_sc_hd__tt_025C_1v80.lib
    variable units {
        time_unit {time s}
        voltage_unit {voltage V}
        current_unit {current A}
        leakage_power_unit {leakage_power W}
        pulling_resistance_unit {pulling_resistance ohm}
    }
    variable percentages {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable numbers {slew_derate_from_library nom_process nom_voltage nom_temperature}
    variable supplies {VPWR VGND VPB VNB}
    variable prefixes {f -15 p -12 n -9 u -6 m -3 {} 0 k 3}
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"[^"\n]*"|\\[ \t\r]*\n|\n|[ \t\r]+|[:;(){},]|(?:[^\s:;(){},"\\/]|/(?!\*))+|.}
}

# Throw a header error
proc amber::header::Fail {message} {
    return -code error -level 2 -errorcode {AMBER HEADER} $message
}

# Return the kit's typical-corner Liberty file
proc amber::header::kit_file {} {
    variable kit_lib
    set path [file join [amber::kit::root] libs.ref sky130_fd_sc_hd lib $kit_lib]
    if {![file isfile $path]} {
        Fail "kit Liberty file $path not found"
    }
    return $path
}

# Read the lines above the first cell group
proc amber::header::Text {path} {
    if {[catch {open $path r} channel]} {
        Fail "$path: cannot open the Liberty file: $channel"
    }
    fconfigure $channel -encoding iso8859-1
    set text ""
    set end 0
    while {[gets $channel line] >= 0} {
        incr end
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }
        append text $line \n
    }
    close $channel
    return [list $text [expr {max($end, 1)}]]
}

# Split the header into tokens of kind word, string, newline or punctuation
proc amber::header::Tokens {path text} {
    variable token_pattern
    set tokens {}
    set line 1
    foreach range [regexp -all -inline -indices $token_pattern $text] {
        set token [string range $text {*}$range]
        set first [string index $token 0]
        if {$token eq "\n" || [string is space $token] || [string match {/\**} $token] || [regexp {^\\\s*\n$} $token]} {
            if {$token eq "\n"} {
                lappend tokens [list newline $token $line]
            }
            incr line [regexp -all {\n} $token]
            continue
        }
        if {$first eq "\"" && [string length $token] > 1} {
            lappend tokens [list string $token $line]
        } elseif {$first in {: ; ( ) \{ \} ,}} {
            lappend tokens [list $first $token $line]
        } elseif {$first eq "\""} {
            Fail "$path:$line: a string is not closed on its line"
        } elseif {$first eq "/"} {
            Fail "$path:$line: a comment is not closed"
        } elseif {[regexp {^[^\s:;(){},"\\]+$} $token]} {
            lappend tokens [list word $token $line]
        } else {
            Fail "$path:$line: unexpected character \"$token\""
        }
    }
    return $tokens
}

# Parse the tokens into attribute and group statements
proc amber::header::Statements {path tokens} {
    set statements {}
    set stack {}
    set count [llength $tokens]
    set index 0
    while {$index < $count} {
        lassign [lindex $tokens $index] kind text line
        if {$kind in {newline ;}} {
            incr index
            continue
        }
        if {$kind eq "\}"} {
            if {[llength $stack] == 0} {
                Fail "$path:$line: \"\}\" closes no group"
            }
            set stack [lrange $stack 0 end-1]
            incr index
            continue
        }
        if {$kind ne "word"} {
            Fail "$path:$line: expected an attribute or group name, found \"$text\""
        }
        set name $text
        set statement [dict create name $name line $line scope $stack args {} lines {}]
        lassign [lindex $tokens [incr index]] kind text

        # Read a simple attribute
        if {$kind eq ":"} {
            set values {}
            while {[lindex $tokens [incr index] 0] in {word string}} {
                lappend values [lindex $tokens $index 1]
            }
            if {[llength $values] != 1} {
                Fail "$path:$line: $name must have exactly one value"
            }
            dict set statement kind simple
            dict set statement args $values
            dict set statement lines [list $line]
        } elseif {$kind eq "("} {

            # Read the arguments of a complex attribute or group
            set argument {}
            while 1 {
                lassign [lindex $tokens [incr index]] kind text where
                if {$kind in {word string}} {
                    lappend argument $text $where
                    continue
                }
                if {$kind ni {, )}} {
                    Fail "$path:$line: the arguments of $name are not closed by \")\""
                }
                if {[llength $argument] == 2} {
                    dict lappend statement args [lindex $argument 0]
                    dict lappend statement lines [lindex $argument 1]
                } elseif {[llength $argument] > 0 || $kind eq "," || [llength [dict get $statement args]] > 0} {
                    Fail "$path:$line: cannot read the arguments of $name"
                }
                set argument {}
                if {$kind eq ")"} {
                    break
                }
            }
            if {[lindex $tokens [incr index] 0] eq "\{"} {
                dict set statement kind group
                lappend statements $statement
                lappend stack [expr {[llength $statements] - 1}]
                incr index
                continue
            }
            dict set statement kind complex
        } else {
            Fail "$path:$line: expected \":\" or \"(\" after $name"
        }

        # End the statement with a semicolon or a new line
        set kind [lindex $tokens $index 0]
        if {$kind eq ";"} {
            incr index
        } elseif {$kind ni {newline \} {}}} {
            Fail "$path:$line: $name is not ended by \";\" or a new line"
        }
        lappend statements $statement
    }

    # Check the library group and what is left open
    set first [lindex $statements 0]
    if {[llength $statements] == 0 || [dict get $first kind] ne "group" || [dict get $first name] ne "library"} {
        Fail "$path:[expr {[llength $statements] ? [dict get $first line] : 1}]: the file does not begin with a library group"
    }
    foreach id [lrange $stack 1 end] {
        set group [lindex $statements $id]
        Fail "$path:[dict get $group line]: group [dict get $group name] is not closed above the first cell"
    }
    foreach statement [lrange $statements 1 end] {
        if {[llength [dict get $statement scope]] == 0} {
            Fail "$path:[dict get $statement line]: [dict get $statement name] lies outside the library group"
        }
    }
    return $statements
}

# Remove the quotes of a string
proc amber::header::Bare {text} {
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    return $text
}

# Find the one statement of a name, and of a first argument when a key is given
proc amber::header::Pick {context parent name kind {key ""}} {
    lassign $context path end statements
    set kinds {
        simple "a simple attribute (name : value;)"
        complex "a complex attribute (name(...);)"
        group "a group"
    }
    set label $name
    if {$key ne ""} {
        set label "$name $key"
    }
    if {$parent > 0} {
        set group [lindex $statements $parent]
        append label " in [dict get $group name] [Bare [lindex [dict get $group args] 0]]"
    }
    set found {}
    set index -1
    foreach statement $statements {
        incr index
        if {[lindex [dict get $statement scope] end] == $parent && [dict get $statement name] eq $name
                && ($key eq "" || [Bare [lindex [dict get $statement args] 0]] eq $key)} {
            lappend found $index
        }
    }
    if {[llength $found] == 0} {
        Fail "$path:$end: $label is missing from the header"
    }
    set statement [lindex $statements [lindex $found 0]]
    set line [dict get $statement line]
    if {[llength $found] > 1} {
        Fail "$path:[dict get [lindex $statements [lindex $found 1]] line]: $label is repeated, first at line $line"
    }
    if {[dict get $statement kind] ne $kind} {
        Fail "$path:$line: $label must be [dict get $kinds $kind], not [dict get $kinds [dict get $statement kind]]"
    }
    if {$kind ne "simple" && [llength [dict get $statement args]] == 0} {
        Fail "$path:$line: $label has no arguments"
    }
    set record [dict create line $line]
    if {$kind eq "simple"} {
        dict set record text [lindex [dict get $statement args] 0]
        dict set record value [Bare [dict get $record text]]
    } else {
        dict set record args [dict get $statement args]
        dict set record lines [dict get $statement lines]
    }
    if {$kind eq "group"} {
        dict set record name [Bare [lindex [dict get $statement args] 0]]
        dict set record id [lindex $found 0]
    }
    return $record
}

# Read a table index of one string of rising numbers
proc amber::header::Index {context parent name} {
    set record [Pick $context $parent $name complex]
    set path [lindex $context 0]
    set line [dict get $record line]
    if {[llength [dict get $record args]] != 1} {
        Fail "$path:$line: $name must be one string of numbers"
    }
    dict set record numbers [Numbers $path $line $name [lindex [dict get $record args] 0]]
    Rising $path $line $name [dict get $record numbers]
    return $record
}

# Parse one number
proc amber::header::Number {path line name text} {
    variable number_pattern
    set text [string trim $text]
    if {![regexp $number_pattern $text]} {
        Fail "$path:$line: $name \"$text\" is not a number"
    }
    set number [expr {double($text)}]
    if {![amber::units::finite $number]} {
        Fail "$path:$line: $name \"$text\" is not a finite number"
    }
    return $number
}

# Parse a comma-separated list of numbers in one string
proc amber::header::Numbers {path line name text} {
    return [lmap item [split [Bare $text] ,] {Number $path $line $name $item}]
}

# Return the SI factor of a number and a prefixed unit
proc amber::header::Factor {path line name number unit base} {
    variable prefixes
    if {![string match *$base $unit]} {
        Fail "$path:$line: $name unit \"$unit\" is not in $base"
    }
    set prefix [string range $unit 0 end-[string length $base]]
    if {![dict exists $prefixes $prefix]} {
        Fail "$path:$line: $name unit \"$unit\" has an unknown prefix \"$prefix\", expected one of [join [lmap {key power} $prefixes {expr {$key eq "" ? "none" : $key}}]]"
    }
    if {[Number $path $line $name $number] <= 0} {
        Fail "$path:$line: $name \"$number$unit\" is not positive"
    }
    return [expr {double("[string trim $number]e[dict get $prefixes $prefix]")}]
}

# Check that a list of numbers rises strictly
proc amber::header::Rising {path line name numbers} {
    foreach before [lrange $numbers 0 end-1] after [lrange $numbers 1 end] {
        if {$after <= $before} {
            Fail "$path:$line: $name does not rise at $before, $after"
        }
    }
}

# Read the library header of a Liberty file
proc amber::header::read {path} {
    variable units
    variable percentages
    variable numbers
    variable supplies
    lassign [Text $path] text end
    set statements [Statements $path [Tokens $path $text]]
    set context [list $path $end $statements]
    set header [dict create path $path end $end]

    # Read the units
    foreach {name quantity} $units {
        lassign $quantity key base
        set record [Pick $context 0 $name simple]
        set line [dict get $record line]
        if {![regexp {^([0-9.]+)([A-Za-z]+)$} [dict get $record value] -> number unit]} {
            Fail "$path:$line: $name \"[dict get $record value]\" is not a number followed by a unit"
        }
        dict set record scale [Factor $path $line $name $number $unit $base]
        dict set header attributes $name $record
        dict set header scales $key [dict get $record scale]
    }
    set record [Pick $context 0 capacitive_load_unit complex]
    set line [dict get $record line]
    if {[llength [dict get $record args]] != 2} {
        Fail "$path:$line: capacitive_load_unit must have a number and a unit"
    }
    lassign [dict get $record args] number unit
    dict set record scale [Factor $path $line capacitive_load_unit $number [Bare $unit] f]
    dict set header capacitive_load_unit $record
    dict set header scales capacitance [dict get $record scale]

    # Read the thresholds and the other numbers
    foreach name [concat $percentages $numbers] {
        set record [Pick $context 0 $name simple]
        dict set record number [Number $path [dict get $record line] $name [dict get $record text]]
        dict set header attributes $name $record
    }
    foreach name $percentages {
        set record [dict get $header attributes $name]
        if {[dict get $record number] < 0 || [dict get $record number] > 100} {
            Fail "$path:[dict get $record line]: $name [dict get $record text] lies outside 0 to 100"
        }
    }
    foreach edge {rise fall} {
        set lower [dict get $header attributes slew_lower_threshold_pct_$edge]
        set upper [dict get $header attributes slew_upper_threshold_pct_$edge]
        if {[dict get $lower number] >= [dict get $upper number]} {
            Fail "$path:[dict get $upper line]: slew_upper_threshold_pct_$edge [dict get $upper text] is not above slew_lower_threshold_pct_$edge [dict get $lower text] of line [dict get $lower line]"
        }
    }
    set record [dict get $header attributes slew_derate_from_library]
    if {[dict get $record number] <= 0} {
        Fail "$path:[dict get $record line]: slew_derate_from_library [dict get $record text] is not positive"
    }
    dict set header attributes delay_model [Pick $context 0 delay_model simple]

    # Read the operating conditions that the library names
    set record [Pick $context 0 default_operating_conditions simple]
    dict set header attributes default_operating_conditions $record
    set group [Pick $context 0 operating_conditions group [dict get $record value]]
    foreach name {voltage process temperature tree_type} {
        set record [Pick $context [dict get $group id] $name simple]
        if {$name ne "tree_type"} {
            dict set record number [Number $path [dict get $record line] $name [dict get $record text]]
        }
        dict set group attributes $name $record
    }
    dict set header operating_conditions $group

    # Read the supply voltages
    foreach supply $supplies {
        set record [Pick $context 0 voltage_map complex $supply]
        if {[llength [dict get $record args]] != 2} {
            Fail "$path:[dict get $record line]: voltage_map $supply must have a name and a voltage"
        }
        dict set record number [Number $path [dict get $record line] "voltage_map $supply" [lindex [dict get $record args] 1]]
        dict set header voltage_map $supply $record
    }

    # Read the driver waveform
    set waveform [Pick $context 0 normalized_driver_waveform group]
    set id [dict get $waveform id]
    dict set waveform attributes driver_waveform_name [Pick $context $id driver_waveform_name simple]
    foreach name {index_1 index_2} {
        dict set waveform $name [Index $context $id $name]
    }
    set slews [dict get $waveform index_1 numbers]
    set voltages [dict get $waveform index_2 numbers]
    if {[lindex $slews 0] <= 0} {
        Fail "$path:[dict get $waveform index_1 line]: index_1 of the driver waveform must hold positive transitions"
    }
    if {[lindex $voltages 0] != 0 || [lindex $voltages end] != 1} {
        Fail "$path:[dict get $waveform index_2 line]: index_2 of the driver waveform must run from 0 to 1"
    }
    set record [Pick $context $id values complex]
    if {[llength [dict get $record args]] != [llength $slews]} {
        Fail "$path:[dict get $record line]: the driver waveform has [llength [dict get $record args]] rows of values for [llength $slews] values of index_1"
    }
    foreach row [dict get $record args] line [dict get $record lines] {
        set times [Numbers $path $line values $row]
        if {[llength $times] != [llength $voltages]} {
            Fail "$path:$line: a row of the driver waveform has [llength $times] values for [llength $voltages] values of index_2"
        }
        Rising $path $line "a row of the driver waveform" $times
        dict lappend record rows $times
    }
    dict set waveform values $record
    dict set header waveform $waveform

    # Read the template that the waveform names
    set template [Pick $context 0 lu_table_template group [dict get $waveform name]]
    set id [dict get $template id]
    foreach name {variable_1 variable_2} expected {input_net_transition normalized_voltage} {
        set record [Pick $context $id $name simple]
        if {[dict get $record value] ne $expected} {
            Fail "$path:[dict get $record line]: $name of template [dict get $template name] is \"[dict get $record value]\", expected $expected"
        }
        dict set template attributes $name $record
    }
    foreach name {index_1 index_2} {
        dict set template $name [Index $context $id $name]
    }
    dict set header template $template
    return $header
}

# Return the SI factor of one of the library's units
proc amber::header::scale {header quantity} {
    if {![dict exists $header scales $quantity]} {
        Fail "unknown quantity \"$quantity\", expected one of [join [dict keys [dict get $header scales]]]"
    }
    return [dict get $header scales $quantity]
}

# Return a threshold as a fraction of the swing
proc amber::header::threshold {header name edge} {
    if {$name ni {input output slew_lower slew_upper} || $edge ni {rise fall}} {
        Fail "unknown threshold \"$name $edge\", expected input, output, slew_lower or slew_upper and rise or fall"
    }
    return [expr {[dict get $header attributes ${name}_threshold_pct_$edge number] / 100.0}]
}

# Return the time at which a waveform row crosses a fraction of the swing
proc amber::header::Cross {voltages times fraction} {
    foreach v0 [lrange $voltages 0 end-1] v1 [lrange $voltages 1 end] t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        if {$fraction <= $v1} {
            return [expr {$t0 + ($fraction - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return [lindex $times end]
}

# Return the input waveform of a table transition as {seconds fraction} points
proc amber::header::ramp {header slew edge} {
    if {![amber::units::finite $slew] || $slew <= 0} {
        Fail "slew \"$slew\" must be a positive number of seconds"
    }
    if {$edge ni {rise fall}} {
        Fail "edge \"$edge\" must be rise or fall"
    }
    set unit [scale $header time]
    set slews [dict get $header waveform index_1 numbers]
    set voltages [dict get $header waveform index_2 numbers]
    set rows [dict get $header waveform values rows]

    # Interpolate the row at the slew, clamped at both ends
    set position [expr {$slew / $unit}]
    set row [lindex $rows 0]
    if {$position >= [lindex $slews end]} {
        set row [lindex $rows end]
    } elseif {$position > [lindex $slews 0]} {
        set index 1
        while {$position > [lindex $slews $index]} {
            incr index
        }
        set s0 [lindex $slews $index-1]
        set weight [expr {($position - $s0) / ([lindex $slews $index] - $s0)}]
        set row [lmap t0 [lindex $rows $index-1] t1 [lindex $rows $index] {
            expr {$t0 + $weight * ($t1 - $t0)}
        }]
    }

    # Measure the edge between its slew thresholds
    # A falling edge crosses its upper threshold first, at 1 - upper of the swing.
    set lower [threshold $header slew_lower $edge]
    set upper [threshold $header slew_upper $edge]
    if {$edge eq "fall"} {
        lassign [list [expr {1 - $upper}] [expr {1 - $lower}]] lower upper
    }
    set width [expr {([Cross $voltages $row $upper] - [Cross $voltages $row $lower]) * $unit}]

    # Stretch the row so that the threshold time is the slew times the derate
    # Liberty defines the table transition as the threshold time divided by
    # slew_derate_from_library.
    set derate [dict get $header attributes slew_derate_from_library number]
    set stretch [expr {$slew * $derate / $width}]
    set start [lindex $row 0]
    return [lmap time $row voltage $voltages {
        list [expr {($time - $start) * $unit * $stretch}] [expr {$edge eq "rise" ? $voltage : 1.0 - $voltage}]
    }]
}

# Return the Liberty lines of everything read, without the library group
proc amber::header::lines {header} {
    variable units
    variable percentages
    variable numbers
    variable supplies
    set result {}

    # Write the simple attributes and units
    foreach name [concat delay_model [dict keys $units] $percentages $numbers] {
        lappend result "$name : [dict get $header attributes $name text];"
    }
    lappend result "capacitive_load_unit([join [dict get $header capacitive_load_unit args] {, }]);"

    # Write the operating conditions and supplies
    set group [dict get $header operating_conditions]
    lappend result "operating_conditions ([join [dict get $group args] {, }]) \{"
    dict for {name record} [dict get $group attributes] {
        lappend result "    $name : [dict get $record text];"
    }
    lappend result "\}"
    lappend result "default_operating_conditions : [dict get $header attributes default_operating_conditions text];"
    foreach supply $supplies {
        lappend result "voltage_map([join [dict get $header voltage_map $supply args] {, }]);"
    }

    # Write the waveform template and the waveform
    set template [dict get $header template]
    lappend result "lu_table_template ([join [dict get $template args] {, }]) \{"
    dict for {name record} [dict get $template attributes] {
        lappend result "    $name : [dict get $record text];"
    }
    foreach name {index_1 index_2} {
        lappend result "    ${name}([join [dict get $template $name args] {, }]);"
    }
    lappend result "\}"
    set waveform [dict get $header waveform]
    lappend result "normalized_driver_waveform ([join [dict get $waveform args] {, }]) \{"
    foreach name {index_1 index_2} {
        lappend result "    ${name}([lindex [dict get $waveform $name args] 0]);"
    }
    lappend result "    driver_waveform_name : [dict get $waveform attributes driver_waveform_name text];"
    set rows [dict get $waveform values args]
    lappend result "    values([lindex $rows 0][expr {[llength $rows] > 1 ? ", \\" : ");"}]"
    foreach row [lrange $rows 1 end] more [lrange $rows 2 end] {
        lappend result "        $row[expr {$more ne "" ? ", \\" : ");"}]"
    }
    lappend result "\}"
    return $result
}
