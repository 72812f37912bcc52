source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::amber_test_root tests cases kit]
set minikit [file join $cases minikit]
set expected [file join $cases expected]

# Read a file as bytes
proc read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Write a file as bytes
proc write_bytes {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# Hash files with sha256sum and return a dictionary
proc sha256sum {args} {
    set hashes {}
    foreach path $args line [split [string trim [exec sha256sum {*}$args]] \n] {
        dict set hashes $path [lindex $line 0]
    }
    return $hashes
}

# Fill the placeholders of an expected file
proc expected_text {name kit out} {
    set flattener [file join $::amber_test_root src base kit.tcl]
    set text [read_bytes [file join $::expected $name]]
    set text [string map [list @KIT@ $kit @OUT@ $out @FLATTENER@ [dict get [sha256sum $flattener] $flattener]] $text]
    while {[regexp -indices {@(OUT)?SHA:([^@]+)@} $text whole output relative]} {
        set base [expr {[lindex $output 0] >= 0 ? $out : $kit}]
        set path [file join $base [string range $text {*}$relative]]
        set hex [expr {[file isfile $path] ? [dict get [sha256sum $path] $path] : "missing"}]
        set text [string replace $text {*}$whole $hex]
    }
    return $text
}

# Return the error code and message of a flatten that should fail
proc flatten_error {section out {kit ""}} {
    if {$kit eq ""} {
        set kit $::minikit
    }
    if {![catch {amber::kit::flatten $section $out $kit} result options]} {
        return "no error, wrote $result"
    }
    return [list [dict get $options -errorcode] $result]
}

# Return the error code and message of a script that should fail
proc failure {script} {
    if {![catch {uplevel 1 $script} result options]} {
        return "no error, returned $result"
    }
    return [list [dict get $options -errorcode] $result]
}

# Save environment variables, noting those that are unset
proc save_env {args} {
    set saved {}
    foreach name $args {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
    }
    return $saved
}

# Restore environment variables saved by save_env
proc restore_env {saved} {
    dict for {name value} $saved {
        if {[llength $value] > 0} {
            set ::env($name) [lindex $value 0]
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

# Return the inode of a file
proc inode {path} {
    file stat $path status
    return $status(ino)
}

# Copy a kit into a fresh scratch folder, keeping its folder name
proc scratch_copy {name source} {
    set folder [file join [scratch $name] [file tail $source]]
    file copy $source $folder
    return $folder
}

# List every file below a folder, relative to it
proc tree {folder {prefix ""}} {
    set result {}
    foreach item [lsort [glob -nocomplain -directory [file join $folder $prefix] *]] {
        set relative [string trimleft [file join $prefix [file tail $item]] /]
        if {[file isdirectory $item]} {
            lappend result {*}[tree $folder $relative]
        } else {
            lappend result $relative
        }
    }
    return $result
}

# Follow every include from a file and return the files reached
proc reached_files {top} {
    set found [list $top]
    set queue [list $top]
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        set number 0
        foreach line [split [read_bytes $current] \n] {
            incr number
            if {[regexp -nocase {^\s*\.lib\M} $line]} {
                error "$current:$number: .lib reached"
            }
            if {![regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)} $line -> target]} {
                continue
            }
            set path [file normalize [file join [file dirname $current] $target]]
            if {![file isfile $path]} {
                error "$current:$number: include $target not found"
            }
            if {$path ni $found} {
                lappend found $path
                lappend queue $path
            }
        }
    }
    return $found
}

# Run ngspice on a deck in its own folder and return what it prints
proc ngspice_run {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    write_bytes [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_bytes [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.sp 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        error "ngspice failed in $folder: [string range $output end-2000 end]"
    }
    return $output
}

# Read a value that ngspice printed as NAME = VALUE
proc printed {output name} {
    foreach line [split $output \n] {
        set parts [split $line =]
        if {[llength $parts] == 2 && [string trim [lindex $parts 0]] eq $name} {
            set value [string trim [lindex $parts 1]]
            if {[string is double -strict $value]} {
                return $value
            }
        }
    }
    error "ngspice printed no value for $name: [string range $output end-2000 end]"
}

# Evaluate a kit expression with values, subcircuit assignments and zero nominal shifts
proc kit_eval {expression values assignments} {
    set tcl ""
    set rest [string trim $expression]
    while {$rest ne ""} {
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest token]} {
            set rest [string range $rest [string length $token] end]
            set name [string tolower $token]
            if {[regexp {^\s*\(} $rest]} {
                append tcl $name
            } elseif {[dict exists $values $name]} {
                append tcl "([dict get $values $name])"
            } elseif {[dict exists $assignments $name]} {
                append tcl "([kit_eval [dict get $assignments $name] $values $assignments])"
            } elseif {[string match sw_vth0_* $name]} {
                # Nominal shifts are set to zero because they cancel between twins.
                append tcl 0.0
            } else {
                error "no value for $token in $expression"
            }
        } elseif {[regexp {^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $rest token]} {
            set rest [string range $rest [string length $token] end]
            append tcl [expr {[string is integer -strict $token] ? "$token.0" : $token}]
        } else {
            set token [string index $rest 0]
            set rest [string range $rest 1 end]
            append tcl [string map {\{ ( \} )} $token]
        }
        set rest [string trimleft $rest]
    }
    return [expr $tcl]
}

# Return the delvto expression and the braced assignments of a kit subcircuit
proc kit_subckt {kit name} {
    set text [read_bytes [file join $kit libs.tech combined continuous models_fet.spice]]
    set inside 0
    set delvto ""
    set assignments {}
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp "^\\.ends\\s+$name\\s*$" $line]} {
            break
        }
        if {!$inside || [regexp {^\s*\*} $line]} {
            continue
        }
        foreach {- param value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*\{([^{}]*)\}} $line] {
            dict set assignments [string tolower $param] $value
        }
    }
    if {![dict exists $assignments delvto]} {
        error "no delvto line in subcircuit $name"
    }
    set delvto [dict get $assignments delvto]
    dict unset assignments delvto
    return [list $delvto $assignments]
}

# Read a numeric parameter from the kit continuous files
proc kit_param {kit name} {
    foreach path [lsort [glob [file join $kit libs.tech combined continuous *.spice]]] {
        if {[regexp -line -nocase "^(?:\\.param|\\+)\\s+$name\\s*=\\s*(\\S+)" [read_bytes $path] -> value]} {
            return $value
        }
    }
    error "parameter $name not found in the kit continuous files"
}

# Return the threshold shift that the kit expression gives for one geometry
proc kit_shift {kit subckt l w mm} {
    lassign [kit_subckt $kit $subckt] delvto assignments
    set switch sw_mm_vth0_$subckt
    set values [dict create l $l w $w mult 1.0 mismatch_factor 1.0 mc_mm_switch 1.0 \
        $switch [kit_param $kit $switch]]
    set pattern {AGAUSS\(0,1\.0,1\)}
    set draws [regexp -all $pattern [concat $delvto {*}[dict values $assignments]]]
    if {$draws != 1} {
        error "expected one AGAUSS(0,1.0,1) in the delvto of $subckt, found $draws"
    }
    foreach key [dict keys $assignments] {
        dict set assignments $key [regsub $pattern [dict get $assignments $key] mm_draw]
    }
    set delvto [regsub $pattern $delvto mm_draw]
    set high [kit_eval $delvto [dict replace $values mm_draw $mm] $assignments]
    set low [kit_eval $delvto [dict replace $values mm_draw 0.0] $assignments]
    return [expr {$high - $low}]
}

# Miniature kit
puts "kit.test: flattening the miniature kit"
set mini_out [scratch kit_mini]
set mini_top ""
if {[catch {amber::kit::flatten tt_mm $mini_out $minikit} message]} {
    puts "kit.test: flatten of the miniature kit failed: $message"
} else {
    set mini_top $message
}

test kit-1.1 {flatten returns the absolute path of the top file} -body {
    list [string equal $mini_top [file join $mini_out sky130_tt_mm.spice]] \
        [file pathtype $mini_top] [file isfile $mini_top]
} -result {1 absolute 1}

set number 1
foreach {name relative} {
    sky130_tt_mm.spice sky130_tt_mm.spice
    parameters_tt.spice libs.tech/combined/continuous/parameters_tt.spice
    models_fet.spice libs.tech/combined/continuous/models_fet.spice
    mini_special_nfet__tt.pm3.spice libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice
    tt.spice libs.tech/combined/corners/tt.spice
    tt_mm.mismatch tt_mm.mismatch
} {
    test kit-1.[incr number] "written $relative has the expected text" -body {
        read_bytes [file join $mini_out $relative]
    } -result [expected_text $name $minikit $mini_out]
}

test kit-1.8 {only files with draws or rewritten includes are copied} -body {
    tree $mini_out
} -result [list libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice \
    libs.tech/combined/continuous/models_fet.spice \
    libs.tech/combined/continuous/parameters_tt.spice \
    libs.tech/combined/corners/tt.spice sky130_tt_mm.spice tt_mm.mismatch]

test kit-1.9 {mismatch_params reads the list beside the top file} -body {
    amber::kit::mismatch_params $mini_top
} -result {mini_nfet mm_vth0 mini_pfet {mm_vth0 mm_vth0_2} mini_res mm_r mini_special_nfet {mm_toxe mm_vth0}}

test kit-1.10 {a section without draws includes the kit files unchanged} -setup {
    set out [scratch kit_mini_ss]
} -body {
    set top [amber::kit::flatten ss $out $minikit]
    list [string equal [read_bytes $top] [expected_text sky130_ss.spice $minikit $out]] \
        [read_bytes [file join $out ss.mismatch]] [amber::kit::mismatch_params $top] [tree $out]
} -result {1 {} {} {sky130_ss.spice ss.mismatch}}

# Faults in the miniature kit
test kit-1.11 {an AGAUSS under neither switch fails naming file and line} -body {
    flatten_error no_switch [scratch kit_fault]
} -result [list {AMBER KIT} "$minikit/libs.tech/combined/faults/no_switch.spice:3: AGAUSS under neither MC_MM_SWITCH nor MC_PR_SWITCH"]

test kit-1.12 {a mismatch AGAUSS outside a subcircuit fails} -body {
    flatten_error outside [scratch kit_fault]
} -result [list {AMBER KIT} "$minikit/libs.tech/combined/faults/outside.spice:3: mismatch AGAUSS outside any .subckt"]

test kit-1.13 {an AGAUSS under both switches fails} -body {
    flatten_error both_switches [scratch kit_fault]
} -result [list {AMBER KIT} "$minikit/libs.tech/combined/faults/both_switches.spice:2: AGAUSS under both MC_MM_SWITCH and MC_PR_SWITCH"]

test kit-1.14 {a missing include fails} -body {
    flatten_error missing_include [scratch kit_fault]
} -result [list {AMBER KIT} "$minikit/libs.tech/combined/faults/missing_include.spice:3: included file absent.spice not found (looked for $minikit/libs.tech/combined/faults/absent.spice)"]

test kit-1.15 {a .lib inside a reached file fails} -body {
    flatten_error nested_lib [scratch kit_fault]
} -result [list {AMBER KIT} "$minikit/libs.tech/combined/faults/nested_lib.spice:2: .lib inside a reached file is not supported by the flattener"]

test kit-1.16 {an AGAUSS left after rewriting fails} -body {
    flatten_error leftover [scratch kit_fault]
} -result [list {AMBER KIT} "$minikit/libs.tech/combined/faults/leftover.spice:2: AGAUSS remains after rewriting"]

test kit-1.17 {an AGAUSS call with two arguments fails} -body {
    flatten_error short_call [scratch kit_fault]
} -result [list {AMBER KIT} "$minikit/libs.tech/combined/faults/short_call.spice:2: AGAUSS takes 3 arguments, found 2"]

test kit-1.18 {a subcircuit without .ends fails} -body {
    flatten_error open_subckt [scratch kit_fault]
} -result [list {AMBER KIT} "$minikit/libs.tech/combined/faults/open_subckt.spice:2: .subckt mini_open has no .ends"]

test kit-1.19 {a uniform mismatch draw fails} -body {
    flatten_error uniform [scratch kit_fault]
} -result [list {AMBER KIT} "$minikit/libs.tech/combined/faults/uniform.spice:3: mismatch UNIF is not a Gaussian draw, the flattener handles only AGAUSS and GAUSS"]

test kit-1.20 {a section without .endl fails} -body {
    flatten_error no_end [scratch kit_fault]
} -result [list {AMBER KIT} "section no_end in $minikit/libs.tech/combined/sky130.lib.spice has no .endl"]

test kit-1.21 {a missing section fails} -body {
    flatten_error ff_mm [scratch kit_fault]
} -result [list {AMBER KIT} "section ff_mm not found in $minikit/libs.tech/combined/sky130.lib.spice"]

test kit-1.22 {a garbled section name fails} -body {
    flatten_error {tt mm} [scratch kit_fault]
} -result [list {AMBER KIT} {bad section name "tt mm"}]

test kit-1.23 {a failed flatten writes no top file} -setup {
    set out [scratch kit_fault]
} -body {
    flatten_error no_switch $out
    file exists [file join $out sky130_no_switch.spice]
} -result 0

# Kit location
test kit-1.24 {a kit root that does not exist fails} -body {
    flatten_error tt_mm [scratch kit_fault] [file join $cases nokit]
} -result [list {AMBER KIT} "kit nokit not found: there is no folder [file join $cases nokit]"]

test kit-1.25 {root fails for a PDK name that is not installed} -setup {
    set saved [save_env PDK_ROOT PDK]
} -body {
    set ::env(PDK_ROOT) $cases
    set ::env(PDK) nokit
    failure {amber::kit::root}
} -cleanup {
    restore_env $saved
} -result [list {AMBER KIT} "PDK nokit not found: there is no folder [file join $cases nokit]"]

test kit-1.26 {root joins PDK_ROOT and PDK} -setup {
    set saved [save_env PDK_ROOT PDK]
} -body {
    set ::env(PDK_ROOT) $cases
    set ::env(PDK) minikit
    list [string equal [amber::kit::root] $minikit] \
        [string equal [amber::kit::lib_file] [file join $minikit libs.tech combined sky130.lib.spice]]
} -cleanup {
    restore_env $saved
} -result {1 1}

test kit-1.27 {a kit folder without the combined library fails} -body {
    failure {amber::kit::lib_file $expected}
} -result [list {AMBER KIT} "kit expected at $expected has no libs.tech/combined/sky130.lib.spice"]

# Reuse of earlier output
test kit-1.28 {a second flatten reuses complete output} -body {
    set before [list [inode $mini_top] [inode [file join $mini_out libs.tech combined continuous models_fet.spice]]]
    amber::kit::flatten tt_mm $mini_out $minikit
    set after [list [inode $mini_top] [inode [file join $mini_out libs.tech combined continuous models_fet.spice]]]
    string equal $before $after
} -result 1

test kit-1.29 {a changed kit file that is not copied forces a rewrite} -setup {
    set kit [scratch_copy kit_copy $minikit]
    set out [scratch kit_copy_out]
    set top [amber::kit::flatten tt_mm $out $kit]
    set before [inode $top]
} -body {
    set all [file join $kit libs.tech combined corners all.spice]
    write_bytes $all "[read_bytes $all]* Local edit\n"
    amber::kit::flatten tt_mm $out $kit
    list [expr {[inode $top] != $before}] [string equal [read_bytes $top] [expected_text sky130_tt_mm.spice $kit $out]]
} -result {1 1}

test kit-1.30 {a damaged output file forces a rewrite} -setup {
    set kit [scratch_copy kit_copy $minikit]
    set out [scratch kit_copy_out]
    amber::kit::flatten tt_mm $out $kit
    set copy [file join $out libs.tech combined continuous models_fet.spice]
    set good [read_bytes $copy]
} -body {
    write_bytes $copy "$good* damage\n"
    amber::kit::flatten tt_mm $out $kit
    string equal [read_bytes $copy] $good
} -result 1

test kit-1.31 {a flatten interrupted before its top file is redone} -setup {
    set kit [scratch_copy kit_copy $minikit]
    set out [scratch kit_copy_out]
    set top [amber::kit::flatten tt_mm $out $kit]
    set good [read_bytes $top]
} -body {
    file delete $top
    amber::kit::flatten tt_mm $out $kit
    string equal [read_bytes $top] $good
} -result 1

test kit-1.32 {a stale top file is removed when the new flatten fails} -setup {
    set kit [scratch_copy kit_copy $minikit]
    set out [scratch kit_copy_out]
    set top [amber::kit::flatten tt_mm $out $kit]
} -body {
    set models [file join $kit libs.tech combined continuous models_fet.spice]
    write_bytes $models "[read_bytes $models].param sw_bad = {AGAUSS(0,1.0,1)}\n"
    list [lindex [flatten_error tt_mm $out $kit] 1] [file exists $top]
} -result [list "[file join $::amber_test_root build test kit_copy minikit libs.tech combined continuous models_fet.spice]:26: AGAUSS under neither MC_MM_SWITCH nor MC_PR_SWITCH" 0]

# File hashes and mismatch lists
test kit-1.33 {file_sha256 agrees with sha256sum} -body {
    set path [file join $minikit libs.tech combined sky130.lib.spice]
    string equal [amber::kit::file_sha256 $path] [dict get [sha256sum $path] $path]
} -result 1

test kit-1.34 {file_sha256 fails for a missing file} -body {
    failure {amber::kit::file_sha256 [file join $cases absent.spice]}
} -result [list {AMBER KIT} "cannot hash [file join $cases absent.spice]: no such file"]

test kit-1.35 {file_sha256 fails without sha256sum} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [scratch kit_empty_path]
    unset -nocomplain ::auto_execs
} -body {
    failure {amber::kit::file_sha256 [file join $minikit libs.tech combined sky130.lib.spice]}
} -cleanup {
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs
} -result [list {AMBER KIT} "sha256sum not found on PATH, it is needed to hash kit files"]

test kit-1.36 {mismatch_params fails when the list is missing} -setup {
    set out [scratch kit_mismatch]
} -body {
    failure {amber::kit::mismatch_params [file join $out sky130_tt_mm.spice]}
} -result [list {AMBER KIT} "mismatch list [file join $::amber_test_root build test kit_mismatch tt_mm.mismatch] not found"]

test kit-1.37 {mismatch_params fails on a garbled line} -setup {
    set out [scratch kit_mismatch]
    write_bytes [file join $out tt_mm.mismatch] "mini_nfet mm_vth0\nmini_pfet\n"
} -body {
    failure {amber::kit::mismatch_params [file join $out sky130_tt_mm.spice]}
} -result [list {AMBER KIT} "[file join $::amber_test_root build test kit_mismatch tt_mm.mismatch]:2: cannot read line \"mini_pfet\""]

test kit-1.38 {mismatch_params fails on a bad parameter name} -setup {
    set out [scratch kit_mismatch]
    write_bytes [file join $out tt_mm.mismatch] "mini_nfet vth0\n"
} -body {
    failure {amber::kit::mismatch_params [file join $out sky130_tt_mm.spice]}
} -result [list {AMBER KIT} "[file join $::amber_test_root build test kit_mismatch tt_mm.mismatch]:1: bad parameter name \"vth0\""]

test kit-1.39 {mismatch_params fails for a file that is not a top file} -body {
    failure {amber::kit::mismatch_params [file join $cases models.spice]}
} -result [list {AMBER KIT} "[file join $cases models.spice] is not a flattened top file (sky130_SECTION.spice)"]

# Paths of the output
test kit-1.40 {an output folder moved elsewhere is reused and reads only its own copies and the kit} -setup {
    set out [scratch kit_moved]
    file delete $out
    file copy $mini_out $out
} -body {
    set before [inode [file join $out sky130_tt_mm.spice]]
    set top [amber::kit::flatten tt_mm $out $minikit]
    set outside {}
    foreach path [reached_files $top] {
        if {![string match $out/* $path] && ![string match $minikit/* $path]} {
            lappend outside $path
        }
    }
    set naming {}
    foreach relative [tree $out] {
        if {[string first $mini_out [read_bytes [file join $out $relative]]] >= 0} {
            lappend naming $relative
        }
    }
    set reached [reached_files $top]
    list [expr {[inode $top] == $before}] [llength [lsearch -all -glob $reached $out/*]] \
        [llength [lsearch -all -glob $reached $minikit/*]] $outside $naming
} -result {1 5 2 {} {}}

test kit-1.41 {a top file of the earlier format, with the copies named by full path, is not reused} -setup {
    set kit [scratch_copy kit_copy $minikit]
    set out [scratch kit_copy_out]
    set top [amber::kit::flatten tt_mm $out $kit]
    set good [read_bytes $top]
} -body {
    write_bytes $top [string map [list "* amber kit flatten 2\n" "* amber kit flatten 1\n" \
        ".include \"libs.tech/" ".include \"$out/libs.tech/"] $good]
    list [amber::kit::current $top $kit tt_mm] [string equal [read_bytes [amber::kit::flatten tt_mm $out $kit]] $good]
} -result {0 1}

test kit-1.42 {relative_path climbs to the common folder and keeps a file in the folder itself bare} -body {
    list [amber::kit::relative_path /out /out/sky130_tt_mm.spice] \
        [amber::kit::relative_path /out/libs.tech/combined/corners /out/libs.ref/sky130_fd_pr/spice/a.spice] \
        [amber::kit::relative_path /out/libs.tech/combined/corners /out/libs.tech/combined/corners/tt/rf.spice] \
        [amber::kit::relative_path /out/libs.tech /outer/a.spice]
} -result {sky130_tt_mm.spice ../../../libs.ref/sky130_fd_pr/spice/a.spice tt/rf.spice ../../outer/a.spice}

# Mismatch parameter names
test kit-1.43 {a switch named after a kit model gives the name after its double underscore} -body {
    list [amber::kit::mismatch_base {{sw_mm_sky130_fd_pr__res_generic_po*agauss(0,1,1)}} r sky130_fd_pr__res_generic_po] \
        [amber::kit::mismatch_base {{sw_mm_sky130_fd_pr__pnp_05v5_w0p68l0p68_bf*agauss(0,1,1)}} bf sky130_fd_pr__pnp_05v5_W3p40L3p40] \
        [amber::kit::mismatch_base {{sw_mm_sky130_fd_pr__r*agauss(0,1,1)}} r sky130_fd_pr__res_generic_po] \
        [amber::kit::mismatch_base {{sw_mm_sky130_fd_pr__*agauss(0,1,1)}} r sky130_fd_pr__res_generic_po]
} -result {res_generic_po pnp_05v5_w0p68l0p68_bf r sky130_fd_pr__}

# Default kit name
test kit-1.44 {root takes sky130A under PDK_ROOT when PDK is unset} -setup {
    set saved [save_env PDK_ROOT PDK]
    set folder [scratch kit_default]
    file copy $minikit [file join $folder sky130A]
} -body {
    set ::env(PDK_ROOT) $folder
    unset -nocomplain ::env(PDK)
    string equal [amber::kit::root] [file join $folder sky130A]
} -cleanup {
    restore_env $saved
} -result 1

test kit-1.45 {root takes sky130A under PDK_ROOT when PDK is empty} -setup {
    set saved [save_env PDK_ROOT PDK]
    set folder [scratch kit_default]
    file copy $minikit [file join $folder sky130A]
} -body {
    set ::env(PDK_ROOT) $folder
    set ::env(PDK) ""
    string equal [amber::kit::root] [file join $folder sky130A]
} -cleanup {
    restore_env $saved
} -result 1

# Installed kit
puts "kit.test: flattening section tt_mm of the installed kit"
set real_kit ""
set real_top ""
set real_out [scratch kit_real]
if {[catch {
    set real_kit [amber::kit::root]
    set real_top [amber::kit::flatten tt_mm $real_out]
} message]} {
    puts "kit.test: flatten of the installed kit failed: $message"
}

test kit-2.1 {no AGAUSS or GAUSS call remains in any file that tt_mm reaches} -body {
    set found {}
    set files [reached_files $real_top]
    foreach path $files {
        set number 0
        foreach line [split [read_bytes $path] \n] {
            incr number
            if {![regexp {^\s*\*} $line] && [regexp -nocase {agauss|(^|[^a-z0-9_])gauss\s*\(} $line]} {
                lappend found $path:$number
            }
        }
    }
    list [expr {[llength $files] > 100}] $found
} -result {1 {}}

test kit-2.2 {the required mismatch parameters are listed} -body {
    set params [amber::kit::mismatch_params $real_top]
    lmap name {nfet_01v8 pfet_01v8 pfet_01v8_hvt special_nfet_01v8} {
        dict get $params sky130_fd_pr__$name
    }
} -result {mm_vth0 mm_vth0 mm_vth0 {mm_toxe mm_vth0 mm_voff}}

test kit-2.3 {the required mismatch parameters are declared on the .subckt lines} -body {
    set declared {}
    foreach path [reached_files $real_top] {
        foreach line [split [read_bytes $path] \n] {
            if {[regexp {^\.subckt\s+sky130_fd_pr__(nfet_01v8|pfet_01v8|pfet_01v8_hvt|special_nfet_01v8)\s} $line -> name]} {
                dict set declared $name [regexp -all -inline {mm_[a-z0-9_]+(?==0)} $line]
            }
        }
    }
    lmap name {nfet_01v8 pfet_01v8 pfet_01v8_hvt special_nfet_01v8} {
        dict get $declared $name
    }
} -result {mm_vth0 mm_vth0 mm_vth0 {mm_toxe mm_vth0 mm_voff}}

test kit-2.7 {the resistor and pnp switches named after kit models give their parameters} -body {
    set params [amber::kit::mismatch_params $real_top]
    lmap name {res_generic_po res_high_po res_iso_pw pnp_05v5_W0p68L0p68} {
        dict get $params sky130_fd_pr__$name
    }
} -result {mm_res_generic_po {mm_res_generic_po_head mm_res_high_po} mm_res_iso_pw {mm_pnp_05v5_w0p68l0p68_bf mm_pnp_05v5_w0p68l0p68_is}}

test kit-2.4 {the top file hashes every kit file that tt_mm reaches} -body {
    set kitfiles [list [file join $real_kit libs.tech combined sky130.lib.spice]]
    foreach path [lrange [reached_files $real_top] 1 end] {
        if {[string match $real_out/* $path]} {
            set path [file join $real_kit [string range $path [string length $real_out/] end]]
        }
        lappend kitfiles $path
    }
    set hashes [sha256sum {*}[lsort -unique $kitfiles]]
    set wanted {}
    dict for {path hex} $hashes {
        lappend wanted "$hex [string range $path [string length $real_kit/] end]"
    }
    set recorded {}
    foreach line [split [read_bytes $real_top] \n] {
        if {[regexp {^\* kit-sha256 (.*)$} $line -> entry]} {
            lappend recorded $entry
        }
    }
    list [expr {[llength $recorded] > 100}] [expr {[llength $recorded] == [llength $wanted]}] \
        [string equal [lsort $recorded] [lsort $wanted]]
} -result {1 1 1}

test kit-2.5 {every rewritten copy hashes its own source and its includes} -body {
    set wrong {}
    set copies [lsearch -all -inline -glob [tree $real_out] libs.*]
    set hashes [sha256sum {*}[lmap relative $copies {file join $real_kit $relative}]]
    foreach relative $copies {
        set lines [split [read_bytes [file join $real_out $relative]] \n]
        set source [lindex $lines 2]
        if {$source ne "* source-sha256 [dict get $hashes [file join $real_kit $relative]] $relative"} {
            lappend wrong $relative
        }
        foreach line $lines {
            if {[regexp {^\* include-sha256 ([0-9a-f]+) (.*)$} $line -> hex included]} {
                set path [file join $real_kit $included]
                if {$hex ne [dict get [sha256sum $path] $path]} {
                    lappend wrong "$relative includes $included"
                }
            }
        }
    }
    list [expr {[llength $copies] > 50}] $wrong
} -result {1 {}}

test kit-2.6 {flattening twice gives identical bytes} -body {
    set first {}
    foreach relative [tree $real_out] {
        dict set first $relative [read_bytes [file join $real_out $relative]]
    }
    file delete -force $real_out
    amber::kit::flatten tt_mm $real_out
    set second {}
    foreach relative [tree $real_out] {
        dict set second $relative [read_bytes [file join $real_out $relative]]
    }
    list [expr {[dict size $first] > 50}] [string equal $first $second]
} -result {1 1}

# Nominal equivalence with the kit library
puts "kit.test: nominal drain currents through .lib tt and the flattened tt_mm (about 10 s)"
set nominal_deck {* nominal drain currents
MODELS
vdn dn 0 1.8
vgn gn 0 1.8
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vdp dp 0 0
vsp sp 0 1.8
xp dp 0 sp sp sky130_fd_pr__pfet_01v8 w=1 l=0.15
.control
set numdgt=12
op
let idn = i(vdn)
let idp = i(vdp)
print idn idp
.endc
.end
}

test kit-3.1 {mm values of zero give the kit drain currents to six digits} -body {
    set lib [amber::kit::lib_file $real_kit]
    set reference [ngspice_run [scratch kit_nominal_lib] \
        [string map [list MODELS ".lib \"$lib\" tt"] $nominal_deck]]
    set flat [ngspice_run [scratch kit_nominal_flat] \
        [string map [list MODELS ".include \"$real_top\""] $nominal_deck]]
    set result {}
    foreach name {idn idp} {
        set a [printed $reference $name]
        set b [printed $flat $name]
        puts "kit.test: $name is $a A through .lib tt and $b A through the flattened tt_mm"
        lappend result $name [expr {$a != 0 && abs($a - $b) <= 5e-7 * abs($a)}]
    }
    set result
} -result {idn 1 idp 1}

# Mismatch size against the kit slope
puts "kit.test: threshold shifts at mm_vth0 of 1, 0 and -1"
set devices {}
set mismatch_deck "* mismatch threshold shifts\n.include \"$real_top\"\nvd d 0 0.1\nvg g 0 0.9\nvs sp 0 1.8\n"
foreach {type gate body} {nfet g 0 pfet 0 sp} {
    foreach {size w} {a 0.42 b 1.0} {
        foreach {sign mm} {p 1 z 0 m -1} {
            set instance x${type}_${size}_$sign
            if {$type eq "nfet"} {
                append mismatch_deck "$instance d $gate 0 $body sky130_fd_pr__nfet_01v8 w=$w l=0.15 mm_vth0=$mm\n"
            } else {
                append mismatch_deck "$instance 0 $gate sp $body sky130_fd_pr__pfet_01v8 w=$w l=0.15 mm_vth0=$mm\n"
            }
            lappend devices $type $size $sign "@m.$instance.msky130_fd_pr__${type}_01v8\[delvto\]"
        }
    }
}
append mismatch_deck ".control\nset numdgt=12\nop\n"
foreach {type size sign probe} $devices {
    append mismatch_deck "print $probe\n"
}
append mismatch_deck ".endc\n.end\n"
set shifts {}
if {[catch {
    set output [ngspice_run [scratch kit_mismatch_run] $mismatch_deck]
    foreach {type size sign probe} $devices {
        dict set shifts $type $size $sign [printed $output $probe]
    }
} message]} {
    puts "kit.test: mismatch run failed: $message"
}

set number 0
foreach {type w size} {nfet 0.42 a nfet 1.0 b pfet 0.42 a pfet 1.0 b} {
    test kit-4.[incr number] "$type ${w}x0.15 shifts by the kit slope at mm_vth0=1" -body {
        set measured [expr {[dict get $shifts $type $size p] - [dict get $shifts $type $size z]}]
        set expected [kit_shift $real_kit sky130_fd_pr__${type}_01v8 0.15 $w 1.0]
        puts [format "kit.test: %s %.2fx0.15 delvto shift %.4f mV, kit expression %.4f mV" \
            $type $w [expr {1000 * $measured}] [expr {1000 * $expected}]]
        list [expr {$expected > 0}] [expr {abs($measured / $expected - 1) < 1e-4}] \
            [format %.2f [expr {1000 * $expected}]] [format %.2f [expr {1000 * $measured}]]
    } -match glob -result {1 1 *}
    test kit-4.[incr number] "$type ${w}x0.15 shifts the other way at mm_vth0=-1" -body {
        set up [expr {[dict get $shifts $type $size p] - [dict get $shifts $type $size z]}]
        set down [expr {[dict get $shifts $type $size m] - [dict get $shifts $type $size z]}]
        list [expr {$down < 0}] [expr {abs($down / $up + 1) < 1e-4}]
    } -result {1 1}
}

test kit-4.9 {a 0.42x0.15 nfet_01v8 shifts by about 55 mV at mm_vth0=1} -body {
    set measured [expr {[dict get $shifts nfet a p] - [dict get $shifts nfet a z]}]
    expr {$measured > 0.050 && $measured < 0.060}
} -result 1

cleanupTests
