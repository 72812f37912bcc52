source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::amber_test_root tests cases spec]
set dir [scratch spec]
set base [file join $cases base.spec]

# Write a copy of the base spec with lines replaced or appended
proc variant {name edits} {
    set channel [open $::base r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    foreach {number text} $edits {
        if {$number > [llength $lines]} {
            lappend lines $text
        } else {
            lset lines [expr {$number - 1}] $text
        }
    }
    set file [file join $::dir $name.spec]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

# Load a spec and return its error code and message, with the path shown as FILE
proc load_error {file} {
    if {![catch {amber::spec::load $file} message options]} {
        return loaded
    }
    return [list [dict get $options -errorcode] [string map [list $file FILE] $message]]
}

# Load a variant of the base spec and return its error
proc variant_error {name edits} {
    return [load_error [variant $name $edits]]
}

# Load a variant of the base spec and return the spec
proc variant_spec {name edits} {
    return [amber::spec::load [variant $name $edits]]
}

# Tell whether two numbers agree to a relative 1e-12
proc close_to {actual expected} {
    return [expr {abs($actual - $expected) <= 1e-12 * abs($expected)}]
}

puts "spec.test: units"

test units-1.1 {every unit of every dimension round-trips} -body {
    set table {
        time {fs -15 ps -12 ns -9 us -6 ms -3 s 0}
        charge {aC -18 fC -15 pC -12 nC -9 C 0}
        voltage {uV -6 mV -3 V 0}
        temperature {degC 0}
        fraction {% -2}
        sigma {sigma 0}
        ratio {x 0}
        angle {deg 0}
    }
    set bad {}
    dict for {dimension units} $table {
        dict for {unit exponent} $units {
            set value [amber::units::parse 1.5$unit $dimension]
            if {![close_to $value [expr {1.5 * pow(10, $exponent)}]]} {
                lappend bad 1.5$unit=$value
            }
            if {![close_to [expr {$value / pow(10, $exponent)}] 1.5]} {
                lappend bad back:1.5$unit
            }
            foreach other [dict keys $table] {
                if {$other ne $dimension && ![catch {amber::units::parse 1.5$unit $other}]} {
                    lappend bad $unit:$other
                }
            }
        }
    }
    set bad
} -result {}

test units-1.2 {values are rounded once from the decimal text} -body {
    list [expr {[amber::units::parse 0.02fC charge] == 2e-17}] \
        [expr {[amber::units::parse 1e3fs time] == 1e-12}] \
        [expr {[amber::units::parse 0.5ps time] == 5e-13}] \
        [expr {[amber::units::parse .5ns time] == 5e-10}] \
        [expr {[amber::units::parse 3% fraction] == 0.03}] \
        [amber::units::parse -5mV voltage] \
        [amber::units::parse 25degC temperature]
} -result {1 1 1 1 1 -0.005 25.0}

test units-1.3 {a bare number fails} -body {
    catch {amber::units::parse 5 time} message options
    list [dict get $options -errorcode] $message
} -result {{AMBER UNIT} {"5" has no unit, expected a time in fs ps ns us ms s}}

test units-1.4 {an unknown unit fails} -body {
    catch {amber::units::parse 5pz charge} message options
    list [dict get $options -errorcode] $message
} -result {{AMBER UNIT} {"5pz" has an unknown unit "pz", expected a charge in aC fC pC nC C}}

test units-1.5 {units are case-sensitive} -body {
    catch {amber::units::parse 5FC charge} message
    set message
} -result {"5FC" has an unknown unit "FC", expected a charge in aC fC pC nC C}

test units-1.6 {a unit of the wrong dimension fails} -body {
    catch {amber::units::parse 5ps charge} message options
    list [dict get $options -errorcode] $message
} -result {{AMBER UNIT} {"5ps" is a time, expected a charge in aC fC pC nC C}}

test units-1.7 {garbled numbers fail} -body {
    set messages {}
    foreach value {1.2.3fC fC {} {5 fC} 0x10fC} {
        catch {amber::units::parse $value charge} message
        lappend messages $message
    }
    join $messages \n
} -result {"1.2.3fC" is not a number with a unit, expected a charge in aC fC pC nC C
"fC" is not a number with a unit, expected a charge in aC fC pC nC C
"" is not a number with a unit, expected a charge in aC fC pC nC C
"5 fC" is not a number with a unit, expected a charge in aC fC pC nC C
"0x10fC" is not a number with a unit, expected a charge in aC fC pC nC C}

test units-1.8 {a value too large for a double fails} -body {
    catch {amber::units::parse 1e999fC charge} message
    set message
} -result {"1e999fC" is not a charge of finite size}

test units-1.9 {an unknown dimension fails} -body {
    catch {amber::units::parse 5ps length} message options
    list [dict get $options -errorcode] $message
} -result {{AMBER UNIT} {unknown dimension "length", expected one of time charge voltage capacitance temperature fraction sigma ratio angle}}

test units-2.1 {format_fc gives six significant digits in fC} -body {
    list [amber::units::format_fc 1.234567e-14] [amber::units::format_fc 5e-15] \
        [amber::units::format_fc 2e-17] [amber::units::format_fc -1.5e-15]
} -result {12.3457 5 0.02 -1.5}

test units-2.2 {format_fc refuses a non-number} -body {
    set messages {}
    foreach value {abc {} NaN Inf} {
        catch {amber::units::format_fc $value} message options
        lappend messages [dict get $options -errorcode] $message
    }
    set messages
} -result {{AMBER UNIT} {"abc" is not a finite charge in coulombs} {AMBER UNIT} {"" is not a finite charge in coulombs} {AMBER UNIT} {"NaN" is not a finite charge in coulombs} {AMBER UNIT} {"Inf" is not a finite charge in coulombs}}

test units-3.1 {counts are plain non-negative integers} -body {
    list [amber::units::count 0] [amber::units::count 200] [amber::units::count 007]
} -result {0 200 7}

test units-3.2 {a count with a unit, a sign or a fraction fails} -body {
    set messages {}
    foreach value {200x 2.5 -1 {} 1e3} {
        catch {amber::units::count $value} message options
        lappend messages [dict get $options -errorcode] $message
    }
    set messages
} -result {{AMBER UNIT} {"200x" is not a count, expected a plain non-negative integer} {AMBER UNIT} {"2.5" is not a count, expected a plain non-negative integer} {AMBER UNIT} {"-1" is not a count, expected a plain non-negative integer} {AMBER UNIT} {"" is not a count, expected a plain non-negative integer} {AMBER UNIT} {"1e3" is not a count, expected a plain non-negative integer}}

puts "spec.test: shipped spec"

test spec-1.1 {the shipped spec loads with its values in SI units} -body {
    set spec [amber::spec::load [amber::spec::default_file]]
    list [dict get $spec file] \
        [dict get $spec corner section] [dict get $spec corner supply] [dict get $spec corner temp] \
        [dict get $spec pulse rise] [dict get $spec pulse fall] [dict get $spec pulse delay] \
        [dict get $spec timestep] [dict get $spec replay] \
        [dict get $spec qspec] [amber::spec::qspec $spec amber_inv_4] [amber::spec::qspec $spec amber_inv_1] \
        [dict keys [dict get $spec cells]] \
        [dict get $spec cells amber_inv_1 qmax] [dict get $spec cells amber_inv_4 qmax] \
        [dict get $spec cells amber_nand2_1 resolution] [dict get $spec cells amber_nand2_1 window] \
        [dict get $spec sigma_targets] [dict get $spec disagree_factor] [dict get $spec samples]
} -result [list [amber::path spec sky130A_tt.spec] \
    tt 1.8 25.0 5e-12 5e-11 2e-11 2e-12 {relative 0.03 absolute 1e-16} \
    {default 5e-15 cells {amber_inv_4 2e-14}} 2e-14 5e-15 \
    {amber_inv_1 amber_inv_4 amber_nand2_1 amber_nor2_1 amber_buf_1 amber_dlatch_1 amber_dfrtp_1} 6e-14 2.4e-13 2e-17 5e-11 \
    {4.0 5.0 6.0} 2.0 {mc 200 sss_scales {2 3 4 5 6} sss_count 100 wcp_starts 6 seed 1 bootstrap 1000 bracket 0.1 predict 3.0 mc_cells {amber_inv_1 amber_nand2_1 amber_dlatch_1} sss_cells {amber_inv_1 amber_nand2_1 amber_dlatch_1} wcp_cells {} sss_counts {amber_dlatch_1 50}}]

test spec-1.2 {the shipped spec lists its strikes in file order} -body {
    set spec [amber::spec::load [amber::spec::default_file]]
    set rows {}
    foreach strike [dict get $spec strikes] {
        lappend rows [dict get $strike cell]/[dict get $strike state]/[dict get $strike nodes]/[dict get $strike polarity]/[dict get $strike observe]
    }
    set rows
} -result {amber_inv_1/a0/Y/sink/Y amber_inv_1/a1/Y/source/Y amber_inv_4/a0/Y/sink/Y amber_inv_4/a1/Y/source/Y amber_nand2_1/b00/Y/sink/Y amber_nand2_1/b01/Y/sink/Y amber_nand2_1/b10/Y/sink/Y amber_nand2_1/b11/Y/source/Y amber_nor2_1/n00/Y/sink/Y amber_nor2_1/n01/Y/source/Y amber_nor2_1/n10/Y/source/Y amber_nor2_1/n11/Y/source/Y amber_buf_1/a0/N/sink/N amber_buf_1/a0/Y/source/Y amber_buf_1/a1/N/source/N amber_buf_1/a1/Y/sink/Y amber_dlatch_1/q0/M/source/Q amber_dlatch_1/q0/MB/sink/Q amber_dlatch_1/q1/M/sink/Q amber_dlatch_1/q1/MB/source/Q amber_dfrtp_1/l0/S/sink/Q amber_dfrtp_1/l0/SN/source/Q amber_dfrtp_1/l1/S/source/Q amber_dfrtp_1/l1/SN/sink/Q amber_dfrtp_1/h0/M/source/Q amber_dfrtp_1/h0/MB/sink/Q amber_dfrtp_1/h1/M/sink/Q amber_dfrtp_1/h1/MB/source/Q}

test spec-1.3 {the base case loads with its lines recorded} -body {
    set spec [amber::spec::load $base]
    list [dict get $spec corner line] [dict get $spec pulse line] \
        [dict get $spec cells amber_inv_1 line] [dict get [lindex [dict get $spec strikes] 0] line]
} -result {2 3 7 8}

puts "spec.test: values with units"

test spec-2.1 {a bare number fails at its line} -body {
    variant_error bare {4 {timestep 5}}
} -result {{AMBER SPEC} {FILE:4: timestep "5" has no unit, expected a time in fs ps ns us ms s}}

test spec-2.2 {an unknown unit fails at its line} -body {
    variant_error unknown_unit {7 {cell amber_inv_1 -window 50ps -qmax 40pz -resolution 0.02fC}}
} -result {{AMBER SPEC} {FILE:7: -qmax "40pz" has an unknown unit "pz", expected a charge in aC fC pC nC C}}

test spec-2.3 {a unit of the wrong dimension fails at its line} -body {
    variant_error wrong_dimension {6 {qspec 5ps}}
} -result {{AMBER SPEC} {FILE:6: qspec "5ps" is a time, expected a charge in aC fC pC nC C}}

test spec-2.4 {a garbled number fails at its line} -body {
    variant_error garbled {2 {corner tt -supply 1.2.3V -temp 25degC}}
} -result {{AMBER SPEC} {FILE:2: -supply "1.2.3V" is not a number with a unit, expected a voltage in uV mV V}}

test spec-2.5 {an infinite value fails} -body {
    variant_error infinite {3 {pulse -rise 5ps -fall 1e999ps -delay 20ps}}
} -result {{AMBER SPEC} {FILE:3: -fall "1e999ps" is not a time of finite size}}

test spec-2.6 {zero and negative values fail where a positive one is due} -body {
    list [variant_error zero_timestep {4 {timestep 0ps}}] \
        [variant_error negative_delay {3 {pulse -rise 5ps -fall 50ps -delay -1ps}}] \
        [variant_error zero_qspec {6 {qspec 0fC}}] \
        [variant_error negative_supply {2 {corner tt -supply -1.8V -temp 25degC}}]
} -result {{{AMBER SPEC} {FILE:4: timestep 0ps must be greater than zero}} {{AMBER SPEC} {FILE:3: -delay -1ps must be greater than zero}} {{AMBER SPEC} {FILE:6: qspec 0fC must be greater than zero}} {{AMBER SPEC} {FILE:2: -supply -1.8V must be greater than zero}}}

test spec-2.7 {a temperature must lie above absolute zero} -body {
    list [variant_error cold {2 {corner tt -supply 1.8V -temp -273.15degC}}] \
        [dict get [variant_spec cool {2 {corner tt -supply 1.8V -temp -273.14degC}}] corner temp]
} -result {{{AMBER SPEC} {FILE:2: -temp -273.15degC is not above absolute zero}} -273.14}

puts "spec.test: interpreter"

test spec-3.1 {an unknown command fails at its line} -body {
    variant_error set {1 {set x 1}}
} -result {{AMBER SPEC} {FILE:1: unknown command "set"}}

test spec-3.2 {command substitution finds no commands} -body {
    list [variant_error exec {7 {cell [exec ls] -window 50ps -qmax 40fC -resolution 0.02fC}}] \
        [variant_error expr {4 {timestep [expr 1]ps}}] \
        [variant_error mathop {4 {timestep [tcl::mathop::+ 1 2]ps}}] \
        [variant_error namespace {9 {sigma_targets [namespace current]}}]
} -result {{{AMBER SPEC} {FILE:7: unknown command "exec"}} {{AMBER SPEC} {FILE:4: unknown command "expr"}} {{AMBER SPEC} {FILE:4: unknown command "tcl::mathop::+"}} {{AMBER SPEC} {FILE:9: unknown command "namespace"}}}

test spec-3.3 {variables are not known} -body {
    variant_error variable {7 {cell $tcl_version -window 50ps -qmax 40fC -resolution 0.02fC}}
} -result {{AMBER SPEC} {FILE:7: unknown variable "tcl_version"}}

test spec-3.4 {garbled Tcl fails at its line} -body {
    variant_error quote {2 {corner tt -supply "1.8V"x -temp 25degC}}
} -result {{AMBER SPEC} {FILE:2: extra characters after close-quote}}

test spec-3.5 {commands over several lines keep their first line numbers} -body {
    load_error [file join $cases multiline.spec]
} -result {{AMBER SPEC} {FILE:16: qspec given again, first at line 7}}

test spec-3.6 {commands over several lines load} -body {
    set channel [open [file join $cases multiline.spec] r]
    set lines [lrange [split [string trimright [read $channel] \n] \n] 0 end-1]
    close $channel
    set file [file join $dir multiline_good.spec]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    set spec [amber::spec::load $file]
    list [dict get $spec corner line] [dict get $spec timestep] \
        [dict get [lindex [dict get $spec strikes] 0] nodes] [dict get $spec samples sss_scales]
} -result {2 5e-13 {Y A} {2 3 4 5 6}}

test spec-3.7 {an unclosed command fails at its first line} -body {
    load_error [file join $cases unclosed.spec]
} -result {{AMBER SPEC} {FILE:3: command is not complete at the end of the file}}

test spec-3.8 {a missing file fails clearly} -body {
    set file [file join $dir absent.spec]
    catch {amber::spec::load $file} message options
    list [dict get $options -errorcode] [string map [list $file FILE] $message]
} -result {{AMBER SPEC} {spec file FILE does not exist}}

test spec-3.9 {a folder in place of the file fails clearly} -body {
    catch {amber::spec::load $dir} message options
    list [dict get $options -errorcode] [string map [list $dir FOLDER] $message]
} -result {{AMBER SPEC} {spec file FOLDER does not exist}}

puts "spec.test: entries"

test spec-4.1 {a missing corner is reported at the last line} -body {
    variant_error no_corner {2 {# no corner}}
} -result {{AMBER SPEC} {FILE:11: missing entry corner}}

test spec-4.2 {a missing strike is reported at the last line} -body {
    variant_error no_strike {8 {}}
} -result {{AMBER SPEC} {FILE:11: missing entry strike}}

test spec-4.3 {other missing entries are reported} -body {
    list [variant_error no_cell {7 {} 8 {}}] [variant_error no_samples {11 {}}] \
        [variant_error no_qspec {6 {}}] [variant_error no_replay {5 {}}]
} -result {{{AMBER SPEC} {FILE:11: missing entry cell}} {{AMBER SPEC} {FILE:11: missing entry samples}} {{AMBER SPEC} {FILE:11: missing entry qspec}} {{AMBER SPEC} {FILE:11: missing entry replay}}}

test spec-4.4 {an empty file misses its first entry} -body {
    set file [file join $dir empty.spec]
    close [open $file w]
    load_error $file
} -result {{AMBER SPEC} {FILE:1: missing entry corner}}

test spec-4.5 {a repeated entry fails at its second line} -body {
    list [variant_error corner_twice {12 {corner ff -supply 1.95V -temp 100degC}}] \
        [variant_error qspec_twice {12 {qspec 6fC}}] \
        [variant_error cell_twice {12 {cell amber_inv_1 -window 50ps -qmax 40fC -resolution 0.02fC}}] \
        [variant_error cell_qspec_twice {12 {qspec 6fC -cell amber_inv_1} 13 {qspec 7fC -cell amber_inv_1}}]
} -result {{{AMBER SPEC} {FILE:12: corner given again, first at line 2}} {{AMBER SPEC} {FILE:12: qspec given again, first at line 6}} {{AMBER SPEC} {FILE:12: cell amber_inv_1 given again, first at line 7}} {{AMBER SPEC} {FILE:13: qspec -cell amber_inv_1 given again, first at line 12}}}

test spec-4.6 {unknown, repeated, missing and valueless options fail} -body {
    list [variant_error unknown_option {4 {replay -relative 3% -absolute 0.1fC -extra 1x}}] \
        [variant_error repeated_option {3 {pulse -rise 5ps -rise 6ps -fall 50ps -delay 20ps}}] \
        [variant_error missing_option {3 {pulse -rise 5ps -fall 50ps}}] \
        [variant_error valueless_option {3 {pulse -rise 5ps -fall 50ps -delay}}] \
        [variant_error no_section {2 {corner -supply 1.8V -temp 25degC}}]
} -result {{{AMBER SPEC} {FILE:4: unknown option "-extra" of replay, expected -relative -absolute}} {{AMBER SPEC} {FILE:3: option -rise of pulse given twice}} {{AMBER SPEC} {FILE:3: pulse needs option -delay}} {{AMBER SPEC} {FILE:3: option -delay of pulse has no value}} {{AMBER SPEC} {FILE:2: corner needs a model section before its options}}}

test spec-4.7 {a name with spaces or punctuation fails} -body {
    list [variant_error spaced_section {2 {corner {t t} -supply 1.8V -temp 25degC}}] \
        [variant_error dotted_cell {7 {cell amber.inv -window 50ps -qmax 40fC -resolution 0.02fC}}]
} -result {{{AMBER SPEC} {FILE:2: corner section "t t" is not a plain name of letters, digits and underscores}} {{AMBER SPEC} {FILE:7: cell "amber.inv" is not a plain name of letters, digits and underscores}}}

puts "spec.test: pulse, replay and sampling limits"

test spec-5.1 {the rise must be shorter than the fall} -body {
    list [variant_error rise_equal {3 {pulse -rise 50ps -fall 50ps -delay 20ps}}] \
        [dict get [variant_spec rise_below {3 {pulse -rise 49.9ps -fall 50ps -delay 20ps}}] pulse rise]
} -result {{{AMBER SPEC} {FILE:3: -rise 50ps must be shorter than -fall 50ps}} 4.99e-11}

test spec-5.2 {the relative tolerance must lie between 0% and 100%} -body {
    list [variant_error relative_full {5 {replay -relative 100% -absolute 0.1fC}}] \
        [variant_error relative_zero {5 {replay -relative 0% -absolute 0.1fC}}] \
        [dict get [variant_spec relative_high {5 {replay -relative 99.9% -absolute 0.1fC}}] replay relative]
} -result {{{AMBER SPEC} {FILE:5: -relative 100% must be below 100%}} {{AMBER SPEC} {FILE:5: -relative 0% must be greater than zero}} 0.999}

test spec-5.3 {sigma targets must be positive and ascending} -body {
    list [variant_error sigma_descending {9 {sigma_targets 5sigma 4sigma}}] \
        [variant_error sigma_equal {9 {sigma_targets 4sigma 4sigma}}] \
        [variant_error sigma_zero {9 {sigma_targets 0sigma 4sigma}}] \
        [variant_error sigma_none {9 {sigma_targets}}] \
        [dict get [variant_spec sigma_one {9 {sigma_targets 4.5sigma}}] sigma_targets]
} -result {{{AMBER SPEC} {FILE:9: sigma_targets 4sigma must be above the target before it}} {{AMBER SPEC} {FILE:9: sigma_targets 4sigma must be above the target before it}} {{AMBER SPEC} {FILE:9: sigma_targets 0sigma must be greater than zero}} {{AMBER SPEC} {FILE:9: sigma_targets needs at least one value}} 4.5}

test spec-5.4 {the disagreement factor must exceed 1x} -body {
    list [variant_error factor_one {10 {disagree_factor 1x}}] \
        [dict get [variant_spec factor_above {10 {disagree_factor 1.01x}}] disagree_factor]
} -result {{{AMBER SPEC} {FILE:10: disagree_factor 1x must be greater than 1x}} 1.01}

test spec-5.5 {sample counts must be positive integers without units} -body {
    list [variant_error mc_zero {11 {samples -mc 0 -sss_scales {2 3} -sss_count 200 -wcp_starts 6 -seed 1}}] \
        [variant_error mc_fraction {11 {samples -mc 2.5 -sss_scales {2 3} -sss_count 200 -wcp_starts 6 -seed 1}}] \
        [variant_error mc_unit {11 {samples -mc 200x -sss_scales {2 3} -sss_count 200 -wcp_starts 6 -seed 1}}] \
        [dict get [variant_spec seed_zero {11 {samples -mc 1 -sss_scales {2} -sss_count 1 -wcp_starts 1 -seed 0}}] samples]
} -result {{{AMBER SPEC} {FILE:11: -mc 0 must be at least 1}} {{AMBER SPEC} {FILE:11: -mc "2.5" is not a count, expected a plain non-negative integer}} {{AMBER SPEC} {FILE:11: -mc "200x" is not a count, expected a plain non-negative integer}} {mc 1 sss_scales 2 sss_count 1 wcp_starts 1 seed 0 mc_cells {} sss_cells {} wcp_cells {} sss_counts {}}}

test spec-5.6 {scales must be at least 2, unique and ascending} -body {
    list [variant_error scale_one {11 {samples -mc 200 -sss_scales {1 2} -sss_count 200 -wcp_starts 6 -seed 1}}] \
        [variant_error scale_equal {11 {samples -mc 200 -sss_scales {2 2} -sss_count 200 -wcp_starts 6 -seed 1}}] \
        [variant_error scale_descending {11 {samples -mc 200 -sss_scales {3 2} -sss_count 200 -wcp_starts 6 -seed 1}}] \
        [variant_error scale_none {11 {samples -mc 200 -sss_scales {} -sss_count 200 -wcp_starts 6 -seed 1}}]
} -result {{{AMBER SPEC} {FILE:11: -sss_scales 1 must be at least 2}} {{AMBER SPEC} {FILE:11: -sss_scales 2 is repeated}} {{AMBER SPEC} {FILE:11: -sss_scales 2 must be above the scale before it}} {{AMBER SPEC} {FILE:11: -sss_scales "" must be a list of one or more counts}}}

test spec-5.7 {a scale list that is not a Tcl list fails} -body {
    variant_error scale_garbled [list 11 "samples -mc 200 -sss_scales \"2 \\\{3\" -sss_count 200 -wcp_starts 6 -seed 1"]
} -result [list {AMBER SPEC} "FILE:11: -sss_scales \"2 \{3\" must be a list of one or more counts"]

test spec-5.8 {the sample bracket lies strictly between 0% and 100% and the bootstrap count is at least 1} -body {
    set line {samples -mc 200 -sss_scales {2 3} -sss_count 200 -wcp_starts 6 -seed 1}
    list [variant_error bracket_zero [list 11 "$line -bracket 0%"]] \
        [variant_error bracket_whole [list 11 "$line -bracket 100%"]] \
        [variant_error bracket_bare [list 11 "$line -bracket 10"]] \
        [variant_error bootstrap_zero [list 11 "$line -bootstrap 0"]] \
        [dict get [variant_spec bracket_edges [list 11 "$line -bracket 99.9% -bootstrap 1"]] samples]
} -result {{{AMBER SPEC} {FILE:11: -bracket 0% must lie above 0% and below 100%}} {{AMBER SPEC} {FILE:11: -bracket 100% must lie above 0% and below 100%}} {{AMBER SPEC} {FILE:11: -bracket "10" has no unit, expected a fraction in %}} {{AMBER SPEC} {FILE:11: -bootstrap 0 must be at least 1}} {mc 200 sss_scales {2 3} sss_count 200 wcp_starts 6 seed 1 bootstrap 1 bracket 0.999 mc_cells {} sss_cells {} wcp_cells {} sss_counts {}}}

test spec-5.10 {the sampled cells are struck cells of the spec, each named once} -body {
    set line {samples -mc 200 -sss_scales {2 3} -sss_count 200 -wcp_starts 6 -seed 1}
    list [dict get [variant_spec sampled [list 11 "$line -mc_cells amber_inv_1 -sss_cells {amber_inv_1}"]] samples sss_cells] \
        [variant_error sampled_unknown [list 11 "$line -mc_cells {amber_inv_1 amber_nokit_1}"]] \
        [variant_error sampled_twice [list 11 "$line -sss_cells {amber_inv_1 amber_inv_1}"]] \
        [variant_error sampled_empty [list 11 "$line -mc_cells {}"]] \
        [variant_error sampled_garbled [list 11 "$line -sss_cells amber-inv"]]
} -result {amber_inv_1 {{AMBER SPEC} {FILE:11: samples -mc_cells names amber_nokit_1, which has no strike}} {{AMBER SPEC} {FILE:11: -sss_cells names amber_inv_1 twice}} {{AMBER SPEC} {FILE:11: -mc_cells "" must be a list of one or more cell names}} {{AMBER SPEC} {FILE:11: -sss_cells "amber-inv" is not a plain name of letters, digits and underscores}}}

test spec-5.13 {the searched cells are struck cells of the spec, each named once, and none when left out} -body {
    set line {samples -mc 200 -sss_scales {2 3} -sss_count 200 -wcp_starts 6 -seed 1}
    list [dict get [variant_spec searched [list 11 "$line -wcp_cells {amber_inv_1}"]] samples wcp_cells] \
        [dict get [variant_spec unsearched [list 11 $line]] samples wcp_cells] \
        [variant_error searched_unknown [list 11 "$line -wcp_cells {amber_inv_1 amber_nokit_1}"]] \
        [variant_error searched_twice [list 11 "$line -wcp_cells {amber_inv_1 amber_inv_1}"]] \
        [variant_error searched_empty [list 11 "$line -wcp_cells {}"]] \
        [variant_error searched_garbled [list 11 "$line -wcp_cells amber-inv"]]
} -result {amber_inv_1 {} {{AMBER SPEC} {FILE:11: samples -wcp_cells names amber_nokit_1, which has no strike}} {{AMBER SPEC} {FILE:11: -wcp_cells names amber_inv_1 twice}} {{AMBER SPEC} {FILE:11: -wcp_cells "" must be a list of one or more cell names}} {{AMBER SPEC} {FILE:11: -wcp_cells "amber-inv" is not a plain name of letters, digits and underscores}}}

test spec-5.9 {a proof point names a strike of the spec, at most once, with qmax at least twice its Qspec} -body {
    list [dict get [variant_spec proof_good {12 {proof amber_inv_1 -state a0 -node Y -qspec 20fC}}] proofs] \
        [variant_error proof_state {12 {proof amber_inv_1 -state a1 -node Y -qspec 13fC}}] \
        [variant_error proof_high {12 {proof amber_inv_1 -state a0 -node Y -qspec 20.001fC}}] \
        [variant_error proof_twice {12 {proof amber_inv_1 -state a0 -node Y -qspec 13fC
proof amber_inv_1 -state a0 -node Y -qspec 12fC}}] \
        [variant_error proof_unit {12 {proof amber_inv_1 -state a0 -node Y -qspec 13}}]
} -result {{{cell amber_inv_1 state a0 nodes Y qspec 2e-14 line 12}} {{AMBER SPEC} {FILE:12: proof names no strike of the spec (amber_inv_1 state a1 node Y)}} {{AMBER SPEC} {FILE:12: qmax 40fC of amber_inv_1 is below twice the proof Qspec 20.001fC}} {{AMBER SPEC} {FILE:13: proof of amber_inv_1 state a0 node Y given again, first at line 12}} {{AMBER SPEC} {FILE:12: -qspec "13" has no unit, expected a charge in aC fC pC nC C}}}

puts "spec.test: cell limits"

test spec-6.1 {qmax just below twice Qspec fails at the cell line} -body {
    variant_error qmax_below {7 {cell amber_inv_1 -window 50ps -qmax 9.999fC -resolution 0.02fC}}
} -result {{AMBER SPEC} {FILE:7: qmax 9.999fC of amber_inv_1 is below twice Qspec 5fC}}

test spec-6.2 {qmax exactly twice Qspec passes} -body {
    dict get [variant_spec qmax_twice {7 {cell amber_inv_1 -window 50ps -qmax 10fC -resolution 0.02fC}}] cells amber_inv_1 qmax
} -result 1e-14

test spec-6.3 {resolution just above a third of the absolute tolerance fails} -body {
    variant_error resolution_above {7 {cell amber_inv_1 -window 50ps -qmax 40fC -resolution 0.0334fC}}
} -result {{AMBER SPEC} {FILE:7: resolution 0.0334fC of amber_inv_1 is above a third of the replay absolute tolerance 0.1fC (0.0333333fC)}}

test spec-6.4 {resolution just below a third of the absolute tolerance passes} -body {
    dict get [variant_spec resolution_below {7 {cell amber_inv_1 -window 50ps -qmax 40fC -resolution 0.0333fC}}] cells amber_inv_1 resolution
} -result 3.33e-17

test spec-6.5 {resolution exactly a third of the absolute tolerance passes} -body {
    dict get [variant_spec resolution_third {5 {replay -relative 3% -absolute 0.3fC} 7 {cell amber_inv_1 -window 50ps -qmax 40fC -resolution 0.1fC}}] cells amber_inv_1 resolution
} -result 1e-16

test spec-6.6 {a replay entry after the cell still bounds its resolution} -body {
    variant_error replay_after {5 {} 7 {cell amber_inv_1 -window 50ps -qmax 40fC -resolution 0.05fC} 12 {replay -relative 3% -absolute 0.1fC}}
} -result {{AMBER SPEC} {FILE:7: resolution 0.05fC of amber_inv_1 is above a third of the replay absolute tolerance 0.1fC (0.0333333fC)}}

test spec-6.7 {the resolution must be below qmax and every value positive} -body {
    list [variant_error resolution_qmax {7 {cell amber_inv_1 -window 50ps -qmax 40fC -resolution 40fC}}] \
        [variant_error window_zero {7 {cell amber_inv_1 -window 0ps -qmax 40fC -resolution 0.02fC}}]
} -result {{{AMBER SPEC} {FILE:7: -resolution 40fC must be below -qmax 40fC}} {{AMBER SPEC} {FILE:7: -window 0ps must be greater than zero}}}

test spec-6.8 {a per-cell Qspec raises the qmax bound} -body {
    list [variant_error cell_qspec_below {7 {cell amber_inv_1 -window 50ps -qmax 39.99fC -resolution 0.02fC} 12 {qspec 20fC -cell amber_inv_1}}] \
        [amber::spec::qspec [variant_spec cell_qspec_twice {12 {qspec 20fC -cell amber_inv_1}}] amber_inv_1]
} -result {{{AMBER SPEC} {FILE:7: qmax 39.99fC of amber_inv_1 is below twice Qspec 20fC}} 2e-14}

test spec-6.9 {a per-cell Qspec of an unknown cell fails at its own line} -body {
    variant_error cell_qspec_unknown {12 {qspec 20fC -cell amber_inv_9}}
} -result {{AMBER SPEC} {FILE:12: qspec -cell names amber_inv_9, which has no cell entry}}

puts "spec.test: strikes"

test spec-7.1 {a strike of an unknown cell fails at its own line} -body {
    variant_error strike_unknown {12 {strike amber_inv_9 -state a0 -node Y -polarity sink -observe Y}}
} -result {{AMBER SPEC} {FILE:12: strike names amber_inv_9, which has no cell entry}}

test spec-7.2 {a strike may come before its cell} -body {
    set spec [variant_spec strike_first {1 {strike amber_inv_4 -state a1 -node Y -polarity source -observe Y} 12 {cell amber_inv_4 -window 50ps -qmax 160fC -resolution 0.02fC}}]
    list [dict get [lindex [dict get $spec strikes] 0] cell] [dict get [lindex [dict get $spec strikes] 0] line] \
        [dict keys [dict get $spec cells]]
} -result {amber_inv_4 1 {amber_inv_1 amber_inv_4}}

test spec-7.3 {the first problem by line is reported in either order} -body {
    list [variant_error order_qspec_first {12 {qspec 20fC -cell nocell} 13 {strike nocell -state a0 -node Y -polarity sink -observe Y}}] \
        [variant_error order_strike_first {12 {strike nocell -state a0 -node Y -polarity sink -observe Y} 13 {qspec 20fC -cell nocell}}]
} -result {{{AMBER SPEC} {FILE:12: qspec -cell names nocell, which has no cell entry}} {{AMBER SPEC} {FILE:12: strike names nocell, which has no cell entry}}}

test spec-7.4 {a polarity other than sink or source fails} -body {
    variant_error polarity {8 {strike amber_inv_1 -state a0 -node Y -polarity both -observe Y}}
} -result {{AMBER SPEC} {FILE:8: -polarity "both" must be sink or source}}

test spec-7.5 {a node pair must name two different nodes} -body {
    list [variant_error pair_equal {8 {strike amber_inv_1 -state a0 -node {Y Y} -polarity sink -observe Y}}] \
        [variant_error pair_three {8 {strike amber_inv_1 -state a0 -node {Y A B} -polarity sink -observe Y}}] \
        [variant_error pair_none {8 {strike amber_inv_1 -state a0 -node {} -polarity sink -observe Y}}] \
        [dict get [lindex [dict get [variant_spec pair_good {8 {strike amber_inv_1 -state a0 -node {Y A} -polarity sink -observe Y}}] strikes] 0] nodes]
} -result {{{AMBER SPEC} {FILE:8: -node pair "Y Y" names the same node twice}} {{AMBER SPEC} {FILE:8: -node "Y A B" must be one node name or a pair of two}} {{AMBER SPEC} {FILE:8: -node "" must be one node name or a pair of two}} {Y A}}

test spec-7.6 {a repeated strike fails at its second line} -body {
    list [variant_error strike_twice {12 {strike amber_inv_1 -state a0 -node Y -polarity source -observe Y}}] \
        [variant_error pair_twice {8 {strike amber_inv_1 -state a0 -node {Y A} -polarity sink -observe Y} 12 {strike amber_inv_1 -state a0 -node {A Y} -polarity sink -observe Y}}] \
        [llength [dict get [variant_spec strike_other_state {12 {strike amber_inv_1 -state a1 -node Y -polarity source -observe Y}}] strikes]]
} -result {{{AMBER SPEC} {FILE:12: strike of amber_inv_1 state a0 node Y given again, first at line 8}} {{AMBER SPEC} {FILE:12: strike of amber_inv_1 state a0 node A Y given again, first at line 8}} 2}

puts "spec.test: path cases"

# Lines that give both path cases and their settings
set path_lines {
    12 {path_case one-path -mean 20ps -sigma 5ps -limit 45ps}
    13 {path_case ten-path -mean 20ps -sigma 5ps -limit 45ps -more 10 -more_sigma 4ps}
    14 {path_samples -mc 1000 -sss_scales {2 3 4 5 6} -sss_count 100000 -bootstrap 1000 -importance 200 -seed 1}
    15 {path_search -starts 6 -axes 2 -step 0.001sigma -iterations 50 -halvings 10 -tolerance 1e-6sigma -angle 10deg -reach 8sigma}
}

# Load the base spec with the path lines, some of them replaced
proc path_variant {name edits} {
    set lines [dict merge $::path_lines $edits]
    set kept {}
    dict for {number text} $lines {
        if {$text ne {}} {
            lappend kept $number $text
        }
    }
    return [variant $name $kept]
}

test spec-8.1 {the shipped spec holds both path cases in SI units} -body {
    set spec [amber::spec::load [amber::spec::default_file]]
    list [dict keys [dict get $spec path_cases]] \
        [dict remove [amber::spec::path_case $spec ten-path] line] \
        [dict get $spec path_samples] [dict get $spec path_search]
} -result {{one-path ten-path} {name ten-path mean 2e-11 sigma 5e-12 limit 4.5e-11 more 10 more_sigma 4e-12} {mc 100000 sss_scales {2 3 4 5 6} sss_count 100000 bootstrap 1000 importance 200 seed 1} {starts 6 axes 2 step 0.001 iterations 50 halvings 10 difference central tolerance 1e-6 angle 10.0 reach 8.0}}

test spec-8.2 {a one-path case has no further paths} -body {
    set spec [amber::spec::load [path_variant paths {}]]
    dict remove [amber::spec::path_case $spec one-path] line
} -result {name one-path mean 2e-11 sigma 5e-12 limit 4.5e-11 more 0 more_sigma 5e-12}

test spec-8.3 {a negative sigma, a missing limit and a lone -more fail at their lines} -body {
    list [load_error [path_variant negative_sigma {12 {path_case one-path -mean 20ps -sigma -5ps -limit 45ps}}]] \
        [load_error [path_variant no_limit {12 {path_case one-path -mean 20ps -sigma 5ps}}]] \
        [load_error [path_variant lone_more {13 {path_case ten-path -mean 20ps -sigma 5ps -limit 45ps -more 10}}]] \
        [load_error [path_variant bare_limit {12 {path_case one-path -mean 20ps -sigma 5ps -limit 45}}]]
} -result {{{AMBER SPEC} {FILE:12: -sigma -5ps must be greater than zero}} {{AMBER SPEC} {FILE:12: path_case needs option -limit}} {{AMBER SPEC} {FILE:13: path_case options -more and -more_sigma must be given together}} {{AMBER SPEC} {FILE:12: -limit "45" has no unit, expected a time in fs ps ns us ms s}}}

test spec-8.4 {an empty or repeated scale list of the path samples fails} -body {
    list [load_error [path_variant empty_scales {14 {path_samples -mc 1000 -sss_scales {} -sss_count 100000 -bootstrap 1000 -importance 200 -seed 1}}]] \
        [load_error [path_variant repeated_scales {14 {path_samples -mc 1000 -sss_scales {2 3 3 4} -sss_count 100000 -bootstrap 1000 -importance 200 -seed 1}}]]
} -result {{{AMBER SPEC} {FILE:14: -sss_scales "" must be a list of one or more counts}} {{AMBER SPEC} {FILE:14: -sss_scales 3 is repeated}}}

test spec-8.5 {path cases need their samples and search settings} -body {
    list [load_error [path_variant no_samples {14 {}}]] [load_error [path_variant no_search {15 {}}]]
} -result {{{AMBER SPEC} {FILE:14: missing entry path_samples, which the path cases need}} {{AMBER SPEC} {FILE:14: missing entry path_search, which the path cases need}}}

test spec-8.6 {axis starts must fit in the start count, and the angle below 180 degrees} -body {
    list [load_error [path_variant few_starts {15 {path_search -starts 4 -axes 2 -step 0.001sigma -iterations 50 -halvings 10 -tolerance 1e-6sigma -angle 10deg -reach 8sigma}}]] \
        [dict get [amber::spec::load [path_variant just_enough {15 {path_search -starts 5 -axes 2 -step 0.001sigma -iterations 50 -halvings 10 -tolerance 1e-6sigma -angle 10deg -reach 8sigma}}]] path_search starts] \
        [load_error [path_variant wide_angle {15 {path_search -starts 6 -axes 2 -step 0.001sigma -iterations 50 -halvings 10 -tolerance 1e-6sigma -angle 180deg -reach 8sigma}}]] \
        [load_error [path_variant step_unit {15 {path_search -starts 6 -axes 2 -step 0.001ps -iterations 50 -halvings 10 -tolerance 1e-6sigma -angle 10deg -reach 8sigma}}]]
} -result {{{AMBER SPEC} {FILE:15: -axes 2 needs at least 5 starts, not 4}} 5 {{AMBER SPEC} {FILE:15: -angle 180deg must be below 180deg}} {{AMBER SPEC} {FILE:15: -step "0.001ps" is a time, expected a sigma level in sigma}}}

test spec-8.10 {halvings and the difference scheme of the search: none, a fraction, an unknown scheme, forward and the default} -body {
    set line {path_search -starts 6 -axes 2 -step 0.001sigma -iterations 50 -tolerance 1e-6sigma -angle 10deg -reach 8sigma}
    list [load_error [path_variant no_halvings [list 15 $line]]] \
        [load_error [path_variant half_halving [list 15 "$line -halvings 0.5"]]] \
        [dict get [amber::spec::load [path_variant no_halving [list 15 "$line -halvings 0"]]] path_search halvings] \
        [load_error [path_variant backward [list 15 "$line -halvings 10 -difference backward"]]] \
        [dict get [amber::spec::load [path_variant forward [list 15 "$line -halvings 10 -difference forward"]]] path_search difference] \
        [dict get [amber::spec::load [path_variant central [list 15 "$line -halvings 10"]]] path_search difference]
} -result {{{AMBER SPEC} {FILE:15: path_search needs option -halvings}} {{AMBER SPEC} {FILE:15: -halvings "0.5" is not a count, expected a plain non-negative integer}} 0 {{AMBER SPEC} {FILE:15: -difference "backward" must be central or forward}} forward central}

test spec-8.11 {the search entry of the cell decks takes the starts of samples, and needs its resolution and two importance samples} -body {
    set line {search -axes 2 -step 0.5sigma -iterations 20 -halvings 8 -tolerance 0.01sigma -angle 10deg -reach 6sigma}
    list [dict get [amber::spec::load [amber::spec::default_file]] search] \
        [dict get [variant_spec search_good [list 12 "$line -resolution 0.0005fC -importance 2"]] search importance] \
        [variant_error search_one [list 12 "$line -resolution 0.0005fC -importance 1"]] \
        [variant_error search_bare [list 12 "$line -resolution 0.0005 -importance 200"]] \
        [variant_error search_missing [list 12 "$line -importance 200"]] \
        [variant_error search_first [list 11 "$line -resolution 0.0005fC -importance 200" 12 {samples -mc 200 -sss_scales {2 3} -sss_count 200 -wcp_starts 6 -seed 1}]] \
        [variant_error search_axes [list 12 "search -axes 3 -step 0.5sigma -iterations 20 -halvings 8 -tolerance 0.01sigma -angle 10deg -reach 6sigma -resolution 0.0005fC -importance 200"]]
} -result {{starts 6 axes 2 step 0.5 iterations 20 halvings 8 difference central tolerance 0.01 angle 10.0 reach 6.0 resolution 5e-19 importance 200} 2 {{AMBER SPEC} {FILE:12: -importance 1 must be at least 2}} {{AMBER SPEC} {FILE:12: -resolution "0.0005" has no unit, expected a charge in aC fC pC nC C}} {{AMBER SPEC} {FILE:12: search needs option -resolution}} {{AMBER SPEC} {FILE:11: search must follow the samples entry, whose -wcp_starts it takes}} {{AMBER SPEC} {FILE:12: -axes 3 needs at least 7 starts, not 6}}}

test spec-8.12 {the constraint entry reads its grid and bisection settings and refuses ones that do not fit} -body {
    set line {constraint -transition {10ps 500ps} -points 3 -span 400ps -window 500ps}
    list [dict remove [dict get [amber::spec::load [amber::spec::default_file]] constraint] line] \
        [variant_error constraint_even [list 12 "$line -resolution 400ps"]] \
        [dict get [variant_spec constraint_fine [list 12 "$line -resolution 399ps"]] constraint resolution] \
        [variant_error constraint_falling [list 12 {constraint -transition {500ps 10ps} -points 3 -span 400ps -window 500ps -resolution 1ps}]] \
        [variant_error constraint_bare [list 12 {constraint -transition {10ps 500ps} -points 3 -span 400 -window 500ps -resolution 1ps}]] \
        [variant_error constraint_one [list 12 {constraint -transition {10ps 500ps} -points 1 -span 400ps -window 500ps -resolution 1ps}]]
} -result {{transition {1e-11 5e-10} points 3 span 4e-10 resolution 5e-13 window 5e-10} {{AMBER SPEC} {FILE:12: -resolution 400ps must be below the span 400ps}} 3.99e-10 {{AMBER SPEC} {FILE:12: -transition "500ps 10ps" must rise from the first value to the last}} {{AMBER SPEC} {FILE:12: -span "400" has no unit, expected a time in fs ps ns us ms s}} {{AMBER SPEC} {FILE:12: -points 1 must be at least 2}}}

test spec-8.7 {an unknown case name fails with the cases the spec has} -body {
    set spec [amber::spec::load [path_variant cases {}]]
    list [catch {amber::spec::path_case $spec nokit-path} message] [string map [list [dict get $spec file] FILE] $message] \
        [catch {amber::spec::path_case [amber::spec::load $base] one-path} message] [string map [list $base FILE] $message]
} -result {1 {spec FILE has no path_case nokit-path (cases: one-path, ten-path)} 1 {spec FILE has no path_case one-path (cases: none)}}

test spec-8.8 {a case given twice fails at its second line} -body {
    load_error [path_variant twice {13 {path_case one-path -mean 20ps -sigma 5ps -limit 45ps}}]
} -result {{AMBER SPEC} {FILE:13: path_case one-path given again, first at line 12}}

test spec-8.9 {importance sampling needs two samples and a seed must be below 2^32} -body {
    list [load_error [path_variant one_sample {14 {path_samples -mc 1000 -sss_scales {2 3} -sss_count 100 -bootstrap 10 -importance 1 -seed 1}}]] \
        [dict get [amber::spec::load [path_variant two_samples {14 {path_samples -mc 1000 -sss_scales {2 3} -sss_count 100 -bootstrap 10 -importance 2 -seed 4294967295}}]] path_samples importance] \
        [load_error [path_variant wide_seed {14 {path_samples -mc 1000 -sss_scales {2 3} -sss_count 100 -bootstrap 10 -importance 2 -seed 4294967296}}]] \
        [variant_error cell_seed {11 {samples -mc 200 -sss_scales {2 3} -sss_count 200 -wcp_starts 6 -seed 4294967296}}]
} -result {{{AMBER SPEC} {FILE:14: -importance 1 must be at least 2}} 2 {{AMBER SPEC} {FILE:14: -seed 4294967296 must be below 2^32}} {{AMBER SPEC} {FILE:11: -seed 4294967296 must be below 2^32}}}

# Liberty settings
set liberty_line {liberty -transition {10ps 1.5ns} -load {0.5fF 180fF} -points 7 -added 12 -relative 2% -absolute 1ps -timestep 1ps -pin_transition 100ps}

test spec-5.9 {the predicted bracket spans 1x to 10x of the residual, and a value just past either end fails} -body {
    set line {samples -mc 200 -sss_scales {2 3} -sss_count 200 -wcp_starts 6 -seed 1 -bracket 10%}
    list [variant_error predict_low [list 11 "$line -predict 0.99x"]] \
        [variant_error predict_high [list 11 "$line -predict 10.01x"]] \
        [variant_error predict_bare [list 11 "$line -predict 3"]] \
        [dict get [variant_spec predict_one [list 11 "$line -predict 1x"]] samples predict] \
        [dict get [variant_spec predict_ten [list 11 "$line -predict 10x"]] samples predict]
} -result {{{AMBER SPEC} {FILE:11: -predict 0.99x must lie from 1x to 10x}} {{AMBER SPEC} {FILE:11: -predict 10.01x must lie from 1x to 10x}} {{AMBER SPEC} {FILE:11: -predict "3" has no unit, expected a ratio in x}} 1.0 10.0}

test spec-5.12 {an SSS count of a cell must name a cell of -sss_cells and a count of at least 1} -body {
    set line {samples -mc 200 -sss_scales {2 3} -sss_count 200 -wcp_starts 6 -seed 1 -sss_cells {amber_inv_1}}
    list [dict get [variant_spec counts_good [list 11 "$line -sss_counts {amber_inv_1 1}"]] samples sss_counts] \
        [dict get [variant_spec counts_none [list 11 $line]] samples sss_counts] \
        [variant_error counts_zero [list 11 "$line -sss_counts {amber_inv_1 0}"]] \
        [variant_error counts_other [list 11 "$line -sss_counts {amber_nand2_1 50}"]] \
        [variant_error counts_odd [list 11 "$line -sss_counts {amber_inv_1}"]]
} -result {{amber_inv_1 1} {} {{AMBER SPEC} {FILE:11: -sss_counts amber_inv_1 0 must be at least 1}} {{AMBER SPEC} {FILE:11: -sss_counts names amber_nand2_1, which -sss_cells does not list}} {{AMBER SPEC} {FILE:11: -sss_counts "amber_inv_1" must be pairs of a cell name and a count}}}

test spec-5.10 {the early stop is read into shares of the supply and a time, and is empty when not given} -body {
    list [dict get [variant_spec early [list 12 "early_stop -flip 90% -hold 10% -settle 100ps"]] early_stop] \
        [dict get [amber::spec::load $base] early_stop]
} -result {{flip 0.9 hold 0.1 settle 1e-10 line 12} {}}

test spec-5.11 {an early stop just past each limit fails at its line} -body {
    list [variant_error flip_half [list 12 "early_stop -flip 50% -hold 10% -settle 100ps"]] \
        [variant_error flip_whole [list 12 "early_stop -flip 100% -hold 10% -settle 100ps"]] \
        [variant_error hold_zero [list 12 "early_stop -flip 90% -hold 0% -settle 100ps"]] \
        [variant_error hold_half [list 12 "early_stop -flip 90% -hold 50% -settle 100ps"]] \
        [variant_error settle_negative [list 12 "early_stop -flip 90% -hold 10% -settle -1ps"]] \
        [variant_error settle_missing [list 12 "early_stop -flip 90% -hold 10%"]] \
        [dict get [variant_spec early_edges [list 12 "early_stop -flip 50.1% -hold 49.9% -settle 0ps"]] early_stop]
} -result {{{AMBER SPEC} {FILE:12: -flip 50% must lie above 50% and below 100%}} {{AMBER SPEC} {FILE:12: -flip 100% must lie above 50% and below 100%}} {{AMBER SPEC} {FILE:12: -hold 0% must lie above 0% and below 50%}} {{AMBER SPEC} {FILE:12: -hold 50% must lie above 0% and below 50%}} {{AMBER SPEC} {FILE:12: -settle -1ps must not be negative}} {{AMBER SPEC} {FILE:12: early_stop needs option -settle}} {flip 0.501 hold 0.499 settle 0.0 line 12}}

test spec-9.1 {the liberty entry is read into SI values} -body {
    set spec [variant_spec liberty [list 12 $liberty_line]]
    dict remove [dict get $spec liberty] line
} -result {transition {1e-11 1.5e-9} load {5e-16 1.8e-13} points 7 added 12 relative 0.02 absolute 1e-12 timestep 1e-12 pin_transition 1e-10}

test spec-9.2 {a range that does not rise, a load without its unit and a single point fail at the line} -body {
    list [variant_error falling [list 12 [string map {{10ps 1.5ns} {1.5ns 1.5ns}} $liberty_line]]] \
        [variant_error bare_load [list 12 [string map {0.5fF 0.5} $liberty_line]]] \
        [variant_error one_point [list 12 [string map {{-points 7} {-points 1}} $liberty_line]]] \
        [variant_error load_time [list 12 [string map {180fF 180ps} $liberty_line]]]
} -result {{{AMBER SPEC} {FILE:12: -transition "1.5ns 1.5ns" must rise from the first value to the last}} {{AMBER SPEC} {FILE:12: -load "0.5" has no unit, expected a capacitance in aF fF pF nF F}} {{AMBER SPEC} {FILE:12: -points 1 must be at least 2}} {{AMBER SPEC} {FILE:12: -load "180ps" is a time, expected a capacitance in aF fF pF nF F}}}

test spec-9.3 {a negative load and a range of three values fail} -body {
    list [variant_error negative [list 12 [string map {0.5fF -0.5fF} $liberty_line]]] \
        [variant_error three [list 12 [string map {{10ps 1.5ns} {10ps 1ns 1.5ns}} $liberty_line]]]
} -result {{{AMBER SPEC} {FILE:12: -load -0.5fF must be greater than zero}} {{AMBER SPEC} {FILE:12: -transition "10ps 1ns 1.5ns" must be a first and a last value}}}

test spec-9.5 {a relative bound of 0% and a negative count of added points fail, 0 added points are read} -body {
    list [variant_error zero_relative [list 12 [string map {{-relative 2%} {-relative 0%}} $liberty_line]]] \
        [variant_error negative_added [list 12 [string map {{-added 12} {-added -1}} $liberty_line]]] \
        [dict get [variant_spec no_added [list 12 [string map {{-added 12} {-added 0}} $liberty_line]]] liberty added]
} -result {{{AMBER SPEC} {FILE:12: -relative 0% must be greater than zero}} {{AMBER SPEC} {FILE:12: -added "-1" is not a count, expected a plain non-negative integer}} 0}

test spec-9.4 {a spec without the liberty entry loads, and the Liberty stage then refuses it} -body {
    set spec [amber::spec::load $base]
    list [dict get $spec liberty] [catch {amber::liberty::run -spec $base} message] [string map [list $base FILE] $message]
} -result {{} 1 {spec FILE has no liberty entry}}

cleanupTests
