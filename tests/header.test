source [file join [file dirname [file normalize [info script]]] common.tcl]
configure -verbose {body pass error}

set cases [file join $::amber_test_root tests cases header]
set base [file join $cases input_threshold_40.lib]
set bent [file join $cases bent_waveform.lib]
set work [scratch header]

# Read a text file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a text file
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write an edited copy of the 40% case and insist that each edit applies
proc variant {name args} {
    set text [read_text $::base]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "variant $name: '$from' is not in the case"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::work $name.lib]
    write_text $path $text
    return $path
}

# Return the number of the first line that holds a text
proc line_of {path text} {
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string first $text $line] >= 0} {
            return $number
        }
    }
    error "line_of: '$text' is not in $path"
}

# Return the number of the last line of a file
proc last_line {path} {
    return [llength [split [string trimright [read_text $path] \n] \n]]
}

# Return the error code and message of a script that should fail
proc failure {script} {
    if {![catch {uplevel 1 $script} result options]} {
        return [list none "no error, returned $result"]
    }
    return [list [dict get $options -errorcode] $result]
}

# Check that reading a header fails at a line with a message
proc read_failure {path line phrase} {
    lassign [failure [list amber::header::read $path]] code message
    puts "  $message"
    if {$code ne {AMBER HEADER}} {
        return "wrong error code $code"
    }
    if {![string match "$path:$line: *" $message]} {
        return "message does not start with $path:$line:"
    }
    if {[string first $phrase $message] < 0} {
        return "message lacks \"$phrase\""
    }
    return ok
}

# Check an argument error of a header proc
proc call_failure {script phrase} {
    lassign [failure [list uplevel 1 $script]] code message
    puts "  $message"
    if {$code ne {AMBER HEADER} || [string first $phrase $message] < 0} {
        return "wrong failure: $code $message"
    }
    return ok
}

# Compare ramp points with hand values, times within 1e-6 of the last hand time
proc ramp_check {points expected} {
    puts "  ramp [join [lmap point $points {format {(%.6g ns, %g)} [expr {[lindex $point 0] * 1e9}] [lindex $point 1]}] {, }]"
    if {[llength $points] != [llength $expected]} {
        return "got [llength $points] points, expected [llength $expected]"
    }
    set span [lindex $expected end 0]
    foreach point $points want $expected {
        lassign $point time fraction
        lassign $want hand_time hand_fraction
        if {abs($time - $hand_time) > 1e-6 * $span || $fraction != $hand_fraction} {
            return "point $point, expected $want"
        }
    }
    return ok
}

# Return the three points of a straight ramp whose full swing takes a time
proc straight {full edge} {
    if {$edge eq "rise"} {
        return [list {0 0} [list [expr {$full / 2}] 0.5] [list $full 1]]
    }
    return [list {0 1} [list [expr {$full / 2}] 0.5] [list $full 0]]
}

# Compare written Liberty fields with the kit's, field by field, in Python
set field_check {
import re, sys

def header(path):
    lines = []
    with open(path, encoding='latin-1') as handle:
        for line in handle:
            if re.match(r'\s*cell\s*\(', line):
                break
            lines.append(line)
    text = re.sub(r'/\*.*?\*/', ' ', ''.join(lines), flags=re.S)
    text = re.sub(r'\\[ \t]*\n', ' ', text)
    fields, scope = {}, []
    for line in text.split('\n'):
        line = line.strip()
        if not line:
            continue
        if line == '\x7d':
            scope.pop()
            continue
        match = re.fullmatch(r'(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{', line)
        if match:
            name = f'{match[1]}({match[2]})'
            if scope:
                fields.setdefault('/'.join(scope[1:] + [name]), []).append('group')
            scope.append(name)
            continue
        match = re.fullmatch(r'(\w+)\s*:\s*(.*?)\s*;?', line)
        if match:
            fields.setdefault('/'.join(scope[1:] + [match[1]]), []).append(match[2])
            continue
        match = re.fullmatch(r'(\w+)\s*\((.*)\)\s*;?', line)
        if match:
            name, items = match[1], re.findall(r'"[^"]*"|[^,\s]+', match[2])
            if name == 'voltage_map':
                name, items = f'voltage_map({items[0].strip(chr(34))})', items[1:]
            fields.setdefault('/'.join(scope[1:] + [name]), []).append(items)
            continue
        sys.exit(f'{path}: cannot parse {line!r}')
    return fields

def value(raw):
    result = []
    for item in raw if isinstance(raw, list) else [raw]:
        inner = item[1:-1] if item.startswith('"') else item
        try:
            result.append([float(part) for part in inner.split(',')])
        except ValueError:
            result.append(item)
    return result

kit, written = header(sys.argv[1]), header(sys.argv[2])
keys = sys.argv[3:]
differ = 0
for key in keys:
    ours, theirs = written.get(key, []), kit.get(key, [])
    if len(ours) != 1 or len(theirs) != 1:
        print(f'{key}: kit has {len(theirs)}, written has {len(ours)} DIFFERENT')
        differ += 1
        continue
    same = value(ours[0]) == value(theirs[0])
    differ += not same
    print(f'{key}: kit {theirs[0]}, written {ours[0]}', 'same' if same else 'DIFFERENT')
extra = sorted(set(written) - set(keys))
for key in extra:
    print(f'{key}: written but not expected')
print(f'compared {len(keys)} fields, {differ} differ, {len(extra)} extra')
}

set field_keys {
    delay_model time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
    capacitive_load_unit
    input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library nom_process nom_voltage nom_temperature default_operating_conditions
    operating_conditions(tt_025C_1v80) operating_conditions(tt_025C_1v80)/voltage
    operating_conditions(tt_025C_1v80)/process operating_conditions(tt_025C_1v80)/temperature
    operating_conditions(tt_025C_1v80)/tree_type
    voltage_map(VPWR) voltage_map(VGND) voltage_map(VPB) voltage_map(VNB)
    lu_table_template(driver_waveform_template)
    lu_table_template(driver_waveform_template)/variable_1 lu_table_template(driver_waveform_template)/variable_2
    lu_table_template(driver_waveform_template)/index_1 lu_table_template(driver_waveform_template)/index_2
    normalized_driver_waveform(driver_waveform_template)
    normalized_driver_waveform(driver_waveform_template)/index_1 normalized_driver_waveform(driver_waveform_template)/index_2
    normalized_driver_waveform(driver_waveform_template)/driver_waveform_name
    normalized_driver_waveform(driver_waveform_template)/values
}

# Read the kit once for the tests below
set kit [amber::header::kit_file]
set kit_header [amber::header::read $kit]

# Compare the written lines with the kit field by field
test header-kit-fields {every written field equals the kit's} -body {
    set written [file join $work written.lib]
    write_text $written "library (amber_tt_025C_1v80) \{\n    [join [amber::header::lines $kit_header] "\n    "]\n\}\n"
    set output [python_check $field_check $kit $written {*}$field_keys]
    puts $output
    lindex [split $output \n] end
} -result "compared [llength $field_keys] fields, 0 differ, 0 extra"

test header-library-fields {the library that the Liberty stage wrote carries every kit field unchanged} -body {
    set library [amber::path build liberty amber_tt_025C_1v80.lib]
    if {![file isfile $library]} {
        error "no library at $library: run bin/amber-upset liberty first"
    }
    set output [python_check $field_check $kit $library {*}$field_keys]
    puts $output

    # Allow only the delay and constraint templates and the Qcrit attribute declarations as fields of the library's own
    set own {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+): written but not expected$} $line -> key]
                && ![string match lu_table_template(amber_delay_*)* $key]
                && ![string match lu_table_template(amber_constraint_*)* $key] && $key ne "define"} {
            lappend own $key
        }
    }
    set defines [regexp -all -inline -line {^\s*define \(.*$} [amber::kit::read_text $library]]
    set others [lsearch -all -inline -not -regexp $defines {define \("amber_qcrit_\w+_fc", "cell", "float"\);}]
    list [regexp -line "^compared [llength $field_keys] fields, 0 differ, \\d+ extra\$" $output] $own \
        [expr {[llength $defines] > 0}] $others
} -result {1 {} 1 {}}

test header-kit-end {reading stops at the first cell line} -body {
    list [dict get $kit_header end] [expr {[line_of $kit "cell ("] == [dict get $kit_header end]}]
} -result {163 1}

test header-round-trip {the written lines read back to the same lines} -body {
    set path [file join $work round_trip.lib]
    write_text $path "library (amber_tt_025C_1v80) \{\n[join [amber::header::lines $kit_header] \n]\n\}\n"
    expr {[amber::header::lines [amber::header::read $path]] eq [amber::header::lines $kit_header]}
} -result 1

test header-input-40 {the 40% case differs from the kit only in its input thresholds} -body {
    set header [amber::header::read $base]
    set changed {}
    foreach ours [amber::header::lines $header] theirs [amber::header::lines $kit_header] {
        if {$ours ne $theirs} {
            lappend changed $ours
        }
    }
    puts "  changed: [join $changed {, }]"
    list $changed [amber::header::threshold $header input rise] [amber::header::threshold $header input fall] \
        [amber::header::threshold $header output rise]
} -result {{{input_threshold_pct_rise : 40.000000000;} {input_threshold_pct_fall : 40.000000000;}} 0.4 0.4 0.5}

test header-thresholds {thresholds of the kit as fractions} -body {
    lmap {name edge} {input rise output fall slew_lower rise slew_upper fall} {
        amber::header::threshold $kit_header $name $edge
    }
} -result {0.5 0.5 0.2 0.8}

test header-threshold-unknown {an unknown threshold name fails} -body {
    call_failure {amber::header::threshold $kit_header slew_middle rise} "unknown threshold"
} -result ok

test header-line-numbers {fields keep their kit lines} -body {
    list [dict get $kit_header attributes time_unit line] [dict get $kit_header capacitive_load_unit line] \
        [dict get $kit_header voltage_map VPB line] [dict get $kit_header waveform values lines]
} -result {15 20 142 {127 128 129 130 131 132 133 134}}

# Fail on missing and garbled fields
test header-missing-unit {a missing time_unit fails at the end of the header} -body {
    set path [variant no_time_unit "    time_unit : \"1ns\";\n" ""]
    read_failure $path [last_line $path] "time_unit is missing"
} -result ok

test header-garbled-number {a garbled number fails at its line} -body {
    set path [variant garbled_number "nom_voltage : 1.8000000000;" "nom_voltage : 1.8.0;"]
    read_failure $path [line_of $path nom_voltage] "nom_voltage \"1.8.0\" is not a number"
} -result ok

test header-infinite-number {a number too large for a double fails} -body {
    set path [variant infinite_number "nom_temperature : 25.000000000;" "nom_temperature : 1e999;"]
    read_failure $path [line_of $path nom_temperature] "is not a finite number"
} -result ok

test header-missing-supply {a missing voltage_map VPB fails at the end of the header} -body {
    set path [variant no_vpb "    voltage_map(\"VPB\", 1.8000000000);\n" ""]
    read_failure $path [last_line $path] "voltage_map VPB is missing"
} -result ok

test header-short-row {a waveform row with a value missing fails at the row} -body {
    set path [variant short_row "\"0.0000000000, 0.1020620700, 0.2041241500\"" "\"0.0000000000, 0.1020620700\""]
    read_failure $path [line_of $path 0.1020620700] "has 2 values for 3 values of index_2"
} -result ok

test header-missing-row {a waveform with a row missing fails at its values} -body {
    set path [variant missing_row "            \"0.0000000000, 0.1020620700, 0.2041241500\", \\\n" ""]
    read_failure $path [line_of $path values(] "7 rows of values for 8 values of index_1"
} -result ok

test header-flat-row {a waveform row that does not rise fails at the row} -body {
    set path [variant flat_row "0.0000000000, 0.2352590100, 0.4705180100" "0.0000000000, 0.2352590100, 0.2352590100"]
    read_failure $path [line_of $path 0.2352590100] "does not rise"
} -result ok

test header-index-range {a waveform index_2 that stops short of 1 fails} -body {
    set path [variant index_range "index_2(\"0.0000000000, 0.5000000000, 1.0000000000\")" "index_2(\"0.0000000000, 0.5000000000, 0.9000000000\")"]
    read_failure $path [line_of $path 0.9000000000] "must run from 0 to 1"
} -result ok

test header-template-variable {a template that does not index by transition fails} -body {
    set path [variant template_variable "variable_1 : \"input_net_transition\"" "variable_1 : \"total_output_net_capacitance\""]
    read_failure $path [line_of $path variable_1] "expected input_net_transition"
} -result ok

test header-lower-equal {a slew lower threshold equal to the upper fails} -body {
    set path [variant lower_equal "slew_lower_threshold_pct_rise : 20.000000000" "slew_lower_threshold_pct_rise : 80.000000000"]
    read_failure $path [line_of $path slew_upper_threshold_pct_rise] "is not above slew_lower_threshold_pct_rise"
} -result ok

test header-lower-above {slew thresholds in the wrong order fail} -body {
    set path [variant lower_above "slew_lower_threshold_pct_fall : 20.000000000" "slew_lower_threshold_pct_fall : 90.000000000"]
    read_failure $path [line_of $path slew_upper_threshold_pct_fall] "is not above slew_lower_threshold_pct_fall"
} -result ok

test header-lower-just-below {a slew lower threshold just below the upper is read} -body {
    set path [variant lower_below "slew_lower_threshold_pct_rise : 20.000000000" "slew_lower_threshold_pct_rise : 79.990000000"]
    format %.6g [amber::header::threshold [amber::header::read $path] slew_lower rise]
} -result 0.7999

test header-percent-above {a percentage just above 100 fails} -body {
    set path [variant percent_above "output_threshold_pct_rise : 50.000000000" "output_threshold_pct_rise : 100.01"]
    read_failure $path [line_of $path output_threshold_pct_rise] "lies outside 0 to 100"
} -result ok

test header-percent-below {a percentage just below 0 fails} -body {
    set path [variant percent_below "output_threshold_pct_fall : 50.000000000" "output_threshold_pct_fall : -0.01"]
    read_failure $path [line_of $path output_threshold_pct_fall] "lies outside 0 to 100"
} -result ok

test header-percent-ends {percentages of exactly 0 and 100 are read} -body {
    set path [variant percent_ends "output_threshold_pct_rise : 50.000000000" "output_threshold_pct_rise : 100" \
        "output_threshold_pct_fall : 50.000000000" "output_threshold_pct_fall : 0"]
    set header [amber::header::read $path]
    list [amber::header::threshold $header output rise] [amber::header::threshold $header output fall]
} -result {1.0 0.0}

test header-derate-zero {a derate of 0 fails} -body {
    set path [variant derate_zero "slew_derate_from_library : 1.0000000000" "slew_derate_from_library : 0"]
    read_failure $path [line_of $path slew_derate_from_library] "is not positive"
} -result ok

test header-repeated {a repeated field fails at its second line} -body {
    set path [variant repeated "    voltage_unit : \"1V\";\n" "    voltage_unit : \"1V\";\n    voltage_unit : \"1V\";\n"]
    read_failure $path [expr {[line_of $path voltage_unit] + 1}] "voltage_unit is repeated, first at line [line_of $path voltage_unit]"
} -result ok

test header-unit-form {a unit without its number fails} -body {
    set path [variant unit_form "time_unit : \"1ns\"" "time_unit : \"ns\""]
    read_failure $path [line_of $path time_unit] "is not a number followed by a unit"
} -result ok

test header-unit-base {a time unit in amperes fails} -body {
    set path [variant unit_base "time_unit : \"1ns\"" "time_unit : \"1nA\""]
    read_failure $path [line_of $path time_unit] "is not in s"
} -result ok

test header-unit-prefix {a unit with an unknown prefix fails} -body {
    set path [variant unit_prefix "current_unit : \"1mA\"" "current_unit : \"1xA\""]
    read_failure $path [line_of $path current_unit] "unknown prefix \"x\""
} -result ok

test header-operating-name {operating conditions that the default does not name fail} -body {
    set path [variant operating_name "default_operating_conditions : \"tt_025C_1v80\"" "default_operating_conditions : \"ss_100C_1v60\""]
    read_failure $path [last_line $path] "operating_conditions ss_100C_1v60 is missing"
} -result ok

test header-lost-brace {a lost closing brace that the library's own brace makes up fails as a missing field} -body {
    set path [variant lost_brace "        tree_type : \"balanced_tree\";\n    \}\n" "        tree_type : \"balanced_tree\";\n"]
    read_failure $path [last_line $path] "input_threshold_pct_rise is missing"
} -result ok

test header-open-group {a group left open above the first cell fails at its line} -body {
    set path [variant open_group "        tree_type : \"balanced_tree\";\n    \}\n" "        tree_type : \"balanced_tree\";\n" \
        "80.00000000;\n\}\n" "80.00000000;\n"]
    read_failure $path [line_of $path "operating_conditions ("] "is not closed"
} -result ok

test header-unclosed-string {a string that is not closed fails at its line} -body {
    set path [variant unclosed_string "delay_model : \"table_lookup\";" "delay_model : \"table_lookup;"]
    read_failure $path [line_of $path delay_model] "not closed on its line"
} -result ok

test header-missing-file {a missing file fails with its path} -body {
    set path [file join $work no_such.lib]
    lassign [failure [list amber::header::read $path]] code message
    puts "  $message"
    list $code [string match "$path: cannot open*" $message]
} -result {{AMBER HEADER} 1}

test header-kit-missing {a kit root that is not found fails} -body {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? [list $::env(PDK_ROOT)] : {}}]
    set ::env(PDK_ROOT) [scratch header_empty_kit]
    set result [failure {amber::header::kit_file}]
    if {[llength $saved]} {
        set ::env(PDK_ROOT) [lindex $saved 0]
    } else {
        unset ::env(PDK_ROOT)
    }
    puts "  [lindex $result 1]"
    string match "*not found*" [lindex $result 1]
} -result 1

# Build ramps from the driver waveform
test header-ramp-between {the kit's ramp at 0.1 ns, between two values of index_1} -body {
    set slew 0.1e-9
    list [ramp_check [amber::header::ramp $kit_header $slew rise] [straight [expr {$slew / 0.6}] rise]] \
        [ramp_check [amber::header::ramp $kit_header $slew fall] [straight [expr {$slew / 0.6}] fall]]
} -result {ok ok}

test header-ramp-grid {the kit's ramp at a value of index_1} -body {
    set slew 0.1224745e-9
    list [ramp_check [amber::header::ramp $kit_header $slew rise] [straight [expr {$slew / 0.6}] rise]] \
        [ramp_check [amber::header::ramp $kit_header $slew fall] [straight [expr {$slew / 0.6}] fall]]
} -result {ok ok}

# With 10% and 90% thresholds and a derate of 0.5, the threshold time is
# 0.05 ns for a 0.1 ns slew, so the full swing takes 0.05 / 0.8 ns.
test header-ramp-derate {a ramp with 10/90 thresholds and a derate of 0.5} -body {
    set path [variant derate_half "slew_derate_from_library : 1.0000000000" "slew_derate_from_library : 0.5" \
        "slew_lower_threshold_pct_rise : 20.000000000" "slew_lower_threshold_pct_rise : 10" \
        "slew_lower_threshold_pct_fall : 20.000000000" "slew_lower_threshold_pct_fall : 10" \
        "slew_upper_threshold_pct_rise :  80.00000000" "slew_upper_threshold_pct_rise : 90" \
        "slew_upper_threshold_pct_fall :  80.00000000" "slew_upper_threshold_pct_fall : 90"]
    set header [amber::header::read $path]
    list [ramp_check [amber::header::ramp $header 0.1e-9 rise] [straight 0.0625e-9 rise]] \
        [ramp_check [amber::header::ramp $header 0.1e-9 fall] [straight 0.0625e-9 fall]]
} -result {ok ok}

# The bent waveform's rows at 0.1 ns and 0.3 ns are (0, 0.1, 0.3) and
# (0, 0.4, 0.6) ns, so at 0.2 ns the row is (0, 0.25, 0.45) ns. Rising, 20%
# falls at 0.1 ns and 80% at 0.37 ns. Falling, the 70% and 10% levels are 0.3
# and 0.9 of the swing, at 0.15 ns and 0.41 ns.
test header-ramp-bent-rise {an interpolated row that is not straight, rising} -body {
    set header [amber::header::read $bent]
    set stretch [expr {0.2 / (0.37 - 0.1)}]
    ramp_check [amber::header::ramp $header 0.2e-9 rise] \
        [list {0 0} [list [expr {0.25e-9 * $stretch}] 0.5] [list [expr {0.45e-9 * $stretch}] 1]]
} -result ok

test header-ramp-bent-fall {an interpolated row that is not straight, falling with 10/70 thresholds} -body {
    set header [amber::header::read $bent]
    set stretch [expr {0.2 / (0.41 - 0.15)}]
    ramp_check [amber::header::ramp $header 0.2e-9 fall] \
        [list {0 1} [list [expr {0.25e-9 * $stretch}] 0.5] [list [expr {0.45e-9 * $stretch}] 0]]
} -result ok

# Below 0.1 ns the first row (0, 0.1, 0.3) ns is used, with 20% at 0.04 ns and
# 80% at 0.22 ns. Above 0.3 ns the last row (0, 0.4, 0.6) ns is used, with 20%
# at 0.16 ns and 80% at 0.52 ns.
test header-ramp-clamp {slews beyond index_1 take the end rows} -body {
    set header [amber::header::read $bent]
    set low [expr {0.05 / (0.22 - 0.04)}]
    set high [expr {0.5 / (0.52 - 0.16)}]
    list [ramp_check [amber::header::ramp $header 0.05e-9 rise] \
            [list {0 0} [list [expr {0.1e-9 * $low}] 0.5] [list [expr {0.3e-9 * $low}] 1]]] \
        [ramp_check [amber::header::ramp $header 0.5e-9 rise] \
            [list {0 0} [list [expr {0.4e-9 * $high}] 0.5] [list [expr {0.6e-9 * $high}] 1]]]
} -result {ok ok}

test header-ramp-refused {a slew that is not positive or an unknown edge fails} -body {
    lmap script {
        {amber::header::ramp $kit_header 0 rise}
        {amber::header::ramp $kit_header -1e-10 rise}
        {amber::header::ramp $kit_header fast rise}
        {amber::header::ramp $kit_header 1e-10 up}
    } phrase {
        "must be a positive" "must be a positive" "must be a positive" "must be rise or fall"
    } {
        call_failure $script $phrase
    }
} -result {ok ok ok ok}

# Scale the library units
test header-scale-kit {the kit's units in SI} -body {
    lmap quantity {time voltage current capacitance leakage_power pulling_resistance} {
        amber::header::scale $kit_header $quantity
    }
} -result {1e-9 1.0 0.001 1e-12 1e-9 1000.0}

test header-scale-small {picosecond and femtofarad units in SI} -body {
    set path [variant small_units "time_unit : \"1ns\"" "time_unit : \"1ps\"" \
        "capacitive_load_unit(1.0000000000, \"pf\")" "capacitive_load_unit(1, \"ff\")"]
    set header [amber::header::read $path]
    list [amber::header::scale $header time] [amber::header::scale $header capacitance]
} -result {1e-12 1e-15}

test header-scale-multiplier {a unit of 10ps in SI} -body {
    amber::header::scale [amber::header::read [variant ten_ps "time_unit : \"1ns\"" "time_unit : \"10ps\""]] time
} -result 1e-11

test header-scale-unknown {an unknown quantity fails} -body {
    call_failure {amber::header::scale $kit_header charge} "unknown quantity"
} -result ok

cleanupTests
