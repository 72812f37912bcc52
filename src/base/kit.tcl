# sky130 model flattener
package require Tcl 8.6

namespace eval amber::kit {
    variable format "amber kit flatten 2"
    variable source [file normalize [info script]]
    variable random_functions {agauss 3 gauss 3 aunif 2 unif 2 limit 2}
}

# Raise a kit error
proc amber::kit::fail {message} {
    return -code error -errorcode {AMBER KIT} $message
}

# Return the kit folder named by PDK_ROOT and PDK
proc amber::kit::root {} {
    global env
    set pdk_root /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set pdk_root $env(PDK_ROOT)
    }
    set pdk sky130A
    if {[info exists env(PDK)] && $env(PDK) ne ""} {
        set pdk $env(PDK)
    }
    set kit [file normalize [file join $pdk_root $pdk]]
    if {![file isdirectory $kit]} {
        fail "PDK $pdk not found: there is no folder $kit"
    }
    if {![file isfile [file join $kit libs.tech combined sky130.lib.spice]]} {
        fail "PDK $pdk at $kit has no libs.tech/combined/sky130.lib.spice"
    }
    return $kit
}

# Return the combined model library of a kit
proc amber::kit::lib_file {{kitroot ""}} {
    if {$kitroot eq ""} {
        set kitroot [root]
    }
    set kitroot [file normalize $kitroot]
    if {![file isdirectory $kitroot]} {
        fail "kit [file tail $kitroot] not found: there is no folder $kitroot"
    }
    set path [file join $kitroot libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        fail "kit [file tail $kitroot] at $kitroot has no libs.tech/combined/sky130.lib.spice"
    }
    return $path
}

# Hash one file
proc amber::kit::file_sha256 {path} {
    set path [file normalize $path]
    return [dict get [files_sha256 [list $path]] $path]
}

# Hash many files with one sha256sum run
proc amber::kit::files_sha256 {paths} {
    if {[auto_execok sha256sum] eq ""} {
        fail "sha256sum not found on PATH, it is needed to hash kit files"
    }
    foreach path $paths {
        if {![file isfile $path]} {
            fail "cannot hash $path: no such file"
        }
    }
    if {[llength $paths] == 0} {
        return {}
    }
    if {[catch {exec sha256sum -- {*}$paths} output]} {
        fail "sha256sum failed: $output"
    }
    set lines [split [string trimright $output \n] \n]
    if {[llength $lines] != [llength $paths]} {
        fail "sha256sum printed [llength $lines] lines for [llength $paths] files"
    }
    set hashes {}
    foreach path $paths line $lines {
        if {![regexp {^\\?([0-9a-f]{64}) } $line -> hex]} {
            fail "cannot read sha256sum line: $line"
        }
        dict set hashes $path $hex
    }
    return $hashes
}

# Read a text file byte for byte
proc amber::kit::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1 -translation lf
    set text [read $channel]
    close $channel
    return $text
}

# Write a file under a temporary name, then rename it into place
proc amber::kit::write_text {path text} {
    file mkdir [file dirname $path]
    set temporary "$path.tmp[pid]"
    set channel [open $temporary w]
    fconfigure $channel -encoding iso8859-1 -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Return a path relative to the kit, or fail if it lies outside
proc amber::kit::kit_relative {kitroot path where} {
    set prefix $kitroot/
    if {![string equal -length [string length $prefix] $prefix $path]} {
        fail "$where: include $path lies outside the kit $kitroot"
    }
    return [string range $path [string length $prefix] end]
}

# Return the lines of one section of the combined library
proc amber::kit::section_lines {lib section} {
    set lines [split [read_text $lib] \n]
    set first -1
    set last -1
    set number 0
    foreach line $lines {
        incr number
        if {$first < 0} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]
                && [string equal -nocase $name $section]} {
                set first $number
            }
        } elseif {[regexp -nocase {^\s*\.endl\M} $line]} {
            set last $number
            break
        }
    }
    if {$first < 0} {
        fail "section $section not found in $lib"
    }
    if {$last < 0} {
        fail "section $section in $lib has no .endl"
    }
    return [list $first [lrange $lines $first [expr {$last - 2}]]]
}

# Find the parenthesis that closes the one at open
proc amber::kit::matching_close {line open} {
    set depth 0
    set length [string length $line]
    for {set i $open} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$char in {( \{ [}} {
            incr depth
        } elseif {$char in {) \} ]}} {
            incr depth -1
            if {$depth == 0} {
                return $i
            }
        }
    }
    return -1
}

# Find the unmatched opening bracket left of index
proc amber::kit::enclosing_open {line index} {
    set depth 0
    for {set i [expr {$index - 1}]} {$i >= 0} {incr i -1} {
        set char [string index $line $i]
        if {$char in {) \} ]}} {
            incr depth
        } elseif {$char in {( \{ [}} {
            if {$depth == 0} {
                return $i
            }
            incr depth -1
        }
    }
    return -1
}

# Return the last non-blank character before index
proc amber::kit::previous_char {line index} {
    for {set i [expr {$index - 1}]} {$i >= 0} {incr i -1} {
        set char [string index $line $i]
        if {![string is space $char]} {
            return $char
        }
    }
    return ""
}

# Return the first non-blank character after index
proc amber::kit::next_char {line index} {
    set length [string length $line]
    for {set i [expr {$index + 1}]} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {![string is space $char]} {
            return $char
        }
    }
    return ""
}

# Tell whether the sign at index adds or subtracts two terms
proc amber::kit::additive {line index} {
    set before [previous_char $line $index]
    if {$before eq ""} {
        return 1
    }
    if {$before in {* / ( \{ [ , = ^ < > ? : & | !}} {
        return 0
    }
    set head [string range $line [expr {max(0, $index - 40)}] [expr {$index - 1}]]
    if {[regexp {(^|[^A-Za-z0-9_.])([0-9]+\.?[0-9]*|\.[0-9]+)[eE]$} $head]} {
        return 0
    }
    return 1
}

# Tell whether the blank at index separates two operands
proc amber::kit::operand_gap {line index} {
    set before [previous_char $line $index]
    set after [next_char $line $index]
    return [expr {[regexp {[A-Za-z0-9_.)\}\]]} $before] && [regexp {[A-Za-z0-9_.(\{]} $after]}]
}

# Find the boundary of the product term left of index
proc amber::kit::term_left {line index} {
    return [term_edge $line $index -1]
}

# Find the boundary of the product term right of index
proc amber::kit::term_right {line index} {
    return [term_edge $line $index 1]
}

# Walk from index in one direction to the edge of its product term
proc amber::kit::term_edge {line index step} {
    set length [string length $line]
    if {$step < 0} {
        set inward {) \} ]}
        set outward {( \{ [}
        set edge -1
    } else {
        set inward {( \{ [}
        set outward {) \} ]}
        set edge $length
    }
    set depth 0
    for {set i [expr {$index + $step}]} {$i >= 0 && $i < $length} {incr i $step} {
        set char [string index $line $i]
        if {$char in $inward} {
            incr depth
            continue
        }
        if {$char in $outward} {
            if {$depth == 0} {
                return $i
            }
            incr depth -1
            continue
        }
        if {$depth > 0} {
            continue
        }
        if {$char in {, = ' \" < > ? : & |}} {
            return $i
        }
        if {$char in {+ -} && [additive $line $i]} {
            return $i
        }
        if {[string is space $char] && [operand_gap $line $i]} {
            return $i
        }
    }
    return $edge
}

# Tell whether a switch multiplies a term at its top level
proc amber::kit::has_factor {term name} {
    foreach range [regexp -all -inline -indices -nocase "\\m${name}\\M" $term] {
        set start [lindex $range 0]
        set prefix [string range $term 0 [expr {$start - 1}]]
        set depth [expr {[regexp -all {[(\{\[]} $prefix] - [regexp -all {[)\}\]]} $prefix]}]
        if {$depth == 0 && [previous_char $term $start] ne "/"} {
            return 1
        }
    }
    return 0
}

# Classify one random draw by the switch that scales it
proc amber::kit::classify {line from to} {
    set terms {}
    while 1 {
        set left [term_left $line $from]
        set right [term_right $line $to]
        set term [string range $line [expr {$left + 1}] [expr {$right - 1}]]
        lappend terms $term
        set mismatch [has_factor $term MC_MM_SWITCH]
        set process [has_factor $term MC_PR_SWITCH]
        if {$mismatch && $process} {
            return [list both $terms]
        }
        if {$mismatch} {
            return [list mismatch $terms]
        }
        if {$process} {
            return [list process $terms]
        }

        # Climb out of the enclosing group or call
        set char [string index $line $left]
        if {$left < 0 || $char ni {( \{ [ ,}} {
            return [list none $terms]
        }
        set open $left
        if {$char eq ","} {
            set open [enclosing_open $line $left]
            if {$open < 0} {
                return [list none $terms]
            }
        }
        set close [matching_close $line $open]
        if {$close < 0} {
            return [list none $terms]
        }
        set from $open
        while {$from > 0 && [regexp {[A-Za-z0-9_]} [string index $line [expr {$from - 1}]]]} {
            incr from -1
        }
        set to $close
    }
}

# Split the arguments of a call at top-level commas
proc amber::kit::call_arguments {text} {
    set arguments {}
    set depth 0
    set current ""
    foreach char [split $text ""] {
        if {$char in {( \{ [}} {
            incr depth
        } elseif {$char in {) \} ]}} {
            incr depth -1
        } elseif {$char eq "," && $depth == 0} {
            lappend arguments [string trim $current]
            set current ""
            continue
        }
        append current $char
    }
    lappend arguments [string trim $current]
    return $arguments
}

# Tell whether an expression is the number given
proc amber::kit::is_number {text value} {
    return [expr {[string is double -strict $text] && $text == $value}]
}

# Derive the base of a mismatch parameter name
proc amber::kit::mismatch_base {terms target subckt} {
    set suffix _[string tolower $subckt]
    foreach term $terms {
        if {[regexp -nocase {\msw_mm_(\w+)} $term -> rest]} {
            set rest [string tolower $rest]
            if {[string match *?$suffix $rest]} {
                return [string range $rest 0 end-[string length $suffix]]
            }
            set cut [string first _sky130_ $rest]
            if {$cut > 0} {
                return [string range $rest 0 [expr {$cut - 1}]]
            }
            if {[string match sky130_*__?* $rest]} {
                return [string range $rest [expr {[string first __ $rest] + 2}] end]
            }
            return $rest
        }
    }
    return [string tolower $target]
}

# Return the parameter that an expression at index assigns
proc amber::kit::assigned_name {line index} {
    set head [string range $line 0 [expr {$index - 1}]]
    set name ""
    foreach {whole identifier} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} $head] {
        set name $identifier
    }
    return $name
}

# Rewrite the random draws and collect the includes of one file
proc amber::kit::parse {path lines offset kitroot} {
    set scan [Scan $path $lines $offset $kitroot]
    set subckts [dict get $scan subckts]
    set draws [dict get $scan draws]
    lassign [DrawNames $lines $subckts $draws] names added
    set edits [Rewrite $path $lines $offset [dict get $scan replacements] $draws $names]

    # Refuse any AGAUSS that is left
    foreach index [dict get $scan suspects] {
        set line [expr {[dict exists $edits $index] ? [dict get $edits $index] : [lindex $lines $index]}]
        if {[string match -nocase *agauss* $line]} {
            fail "$path:[expr {$index + $offset + 1}]: AGAUSS remains after rewriting"
        }
    }

    # Declare the new parameters on each .subckt line
    # ngspice passes an instance parameter into a subcircuit only if the
    # .subckt line declares it.
    set mismatch {}
    dict for {id params} $added {
        set index [dict get $subckts $id line]
        set line [expr {[dict exists $edits $index] ? [dict get $edits $index] : [lindex $lines $index]}]
        set line [string trimright $line]
        foreach param $params {
            append line " $param=0"
        }
        dict set edits $index $line
        lappend mismatch [list [dict get $subckts $id name] $params]
    }
    return [dict create includes [dict get $scan includes] edits $edits mismatch $mismatch]
}

# Walk the lines of one file for its subcircuits, includes and random calls
proc amber::kit::Scan {path lines offset kitroot} {
    set includes {}
    set replacements {}
    set draws {}
    set subckts {}
    set stack {}
    set suspects {}
    set card -1
    set cards 0
    set index -1
    foreach line $lines {
        incr index
        set number [expr {$index + $offset + 1}]
        set where $path:$number
        set trimmed [string trimleft $line]
        set first [string index $trimmed 0]
        if {$first eq "" || $first eq "*"} {
            continue
        }
        if {$first ne "+"} {
            set card -1
        }

        # Track subcircuits, model cards and includes
        if {$first eq "."} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $trimmed -> name]} {
                set id [dict size $subckts]
                dict set subckts $id [dict create name $name line $index last -1 where $where]
                lappend stack $id
            } elseif {[regexp -nocase {^\.ends\M} $trimmed]} {
                if {[llength $stack] == 0} {
                    fail "$where: .ends without .subckt"
                }
                dict set subckts [lindex $stack end] last $index
                set stack [lrange $stack 0 end-1]
            } elseif {[regexp -nocase {^\.model\M} $trimmed]} {
                set card [incr cards]
            } elseif {[regexp -nocase {^\.inc(?:lude)?\s+(.*)$} $trimmed -> argument]} {
                lappend includes [list $index [IncludeTarget $path $kitroot $where $argument]]
            } elseif {[regexp -nocase {^\.(lib|endl)\M} $trimmed -> keyword]} {
                fail "$where: .$keyword inside a reached file is not supported by the flattener"
            }
        }

        # Skip lines without random calls
        if {![regexp -nocase {gauss|unif|limit} $line]} {
            continue
        }
        if {[string match -nocase *agauss* $line]} {
            lappend suspects $index
        }
        Calls $where $line $index $stack $subckts $card replacements draws
    }
    if {[llength $stack] > 0} {
        set open [dict get $subckts [lindex $stack end]]
        fail "[dict get $open where]: .subckt [dict get $open name] has no .ends"
    }
    return [dict create includes $includes replacements $replacements draws $draws \
        subckts $subckts suspects $suspects]
}

# Resolve the file that an .include line names
proc amber::kit::IncludeTarget {path kitroot where argument} {
    set argument [string trim $argument]
    if {[regexp {^"([^"]*)"} $argument -> name] || [regexp {^'([^']*)'} $argument -> name]} {
        set target $name
    } else {
        set target [lindex [split $argument] 0]
    }
    if {$target eq ""} {
        fail "$where: .include names no file"
    }
    set resolved [file normalize [file join [file dirname $path] $target]]
    if {![file isfile $resolved]} {
        fail "$where: included file $target not found (looked for $resolved)"
    }
    kit_relative $kitroot $resolved $where
    return $resolved
}

# Classify every random call on one line as a process or a mismatch draw
proc amber::kit::Calls {where line index stack subckts card replacementsVar drawsVar} {
    variable random_functions
    upvar 1 $replacementsVar replacements $drawsVar draws
    set pattern {(?:^|[^A-Za-z0-9_])((agauss|gauss|aunif|unif|limit)\s*\()}
    foreach {- range function} [regexp -all -inline -indices -nocase $pattern $line] {
        lassign $range start open
        set function [string tolower [string range $line {*}$function]]
        set label [string toupper $function]
        set close [matching_close $line $open]
        if {$close < 0} {
            fail "$where: unbalanced $label call"
        }
        set arguments [call_arguments [string range $line [expr {$open + 1}] [expr {$close - 1}]]]
        set count [dict get $random_functions $function]
        if {[llength $arguments] != $count} {
            fail "$where: $label takes $count arguments, found [llength $arguments]"
        }
        lassign [classify $line $start $close] kind terms
        switch -- $kind {
            both {
                fail "$where: $label under both MC_MM_SWITCH and MC_PR_SWITCH"
            }
            none {
                fail "$where: $label under neither MC_MM_SWITCH nor MC_PR_SWITCH"
            }
            process {
                set nominal [lindex $arguments 0]
                set text [expr {[is_number $nominal 0] ? "0" : "($nominal)"}]
                lappend replacements [list $index $start $close text $text]
            }
            mismatch {
                if {[llength $stack] == 0} {
                    fail "$where: mismatch $label outside any .subckt"
                }
                if {$function ni {agauss gauss}} {
                    fail "$where: mismatch $label is not a Gaussian draw, the flattener handles only AGAUSS and GAUSS"
                }
                set subckt [dict get $subckts [lindex $stack end] name]
                set base [mismatch_base $terms [assigned_name $line $start] $subckt]
                if {$base eq ""} {
                    fail "$where: cannot name the mismatch $label, it scales no sw_mm_ parameter and assigns none"
                }
                set scope [expr {$card < 0 ? "body" : "card$card"}]
                lappend replacements [list $index $start $close draw [llength $draws]]
                lappend draws [dict create subckt [lindex $stack end] base $base \
                    scope $scope function $function arguments $arguments]
            }
        }
    }
}

# Name the mismatch draws of each subcircuit
# Returns the name of every draw and, for each subcircuit, the names it adds.
proc amber::kit::DrawNames {lines subckts draws} {
    set names {}
    set added {}
    set sequences {}
    set counts {}
    foreach draw $draws {
        set id [dict get $draw subckt]
        set base [dict get $draw base]
        if {[dict get $draw scope] eq "body"} {
            dict incr counts [list $id body $base]
        }
    }
    set used {}
    foreach draw $draws {
        set id [dict get $draw subckt]
        set base [dict get $draw base]
        set scope [dict get $draw scope]
        dict incr used [list $id $scope $base]
        set position [dict get $used [list $id $scope $base]]
        if {$scope ne "body" && [dict exists $counts [list $id body $base]]} {
            incr position [dict get $counts [list $id body $base]]
        }
        set name [sequence_name $lines $subckts $id $base $position sequences]
        lappend names $name
        if {![dict exists $added $id] || $name ni [dict get $added $id]} {
            dict lappend added $id $name
        }
    }
    return [list $names $added]
}

# Apply the replacements and brace every bare value that held a draw
# ngspice reads a value such as {A} + B whole only while its line holds a
# random call, so a rewritten value that is not one group is put in braces.
proc amber::kit::Rewrite {path lines offset replacements draws names} {
    set edits {}
    set byline {}
    foreach replacement $replacements {
        dict lappend byline [lindex $replacement 0] $replacement
    }
    dict for {index list} $byline {
        set line [lindex $lines $index]
        set changes {}
        set ranges {}
        foreach replacement $list {
            lassign $replacement - start close kind text
            if {$kind eq "draw"} {
                set draw [lindex $draws $text]
                set text [draw_text [dict get $draw function] [dict get $draw arguments] [lindex $names $text]]
            }
            lappend changes [list $start $close $text]
            set range [value_range $line $start]
            if {[llength $range] > 0 && $range ni $ranges} {
                lappend ranges $range
            }
        }
        foreach range $ranges {
            lappend changes {*}[brace_changes $line {*}$range]
        }
        set line [apply_changes $line $changes]
        if {[regexp -nocase {(^|[^A-Za-z0-9_])(gauss|aunif|unif|limit)\s*\(} $line]} {
            fail "$path:[expr {$index + $offset + 1}]: a random call remains after rewriting"
        }
        dict set edits $index $line
    }
    return $edits
}

# Find the value of the assignment that holds index
proc amber::kit::value_range {line index} {
    set head [string range $line 0 [expr {$index - 1}]]
    set ranges [regexp -all -inline -indices {[A-Za-z_][A-Za-z0-9_]*\s*=(?!=)} $head]
    if {[llength $ranges] == 0} {
        return {}
    }
    set start [expr {[lindex $ranges end 1] + 1}]
    set length [string length $line]
    while {$start < $length && [string is space [string index $line $start]]} {
        incr start
    }
    set depth 0
    set quoted 0
    set end [expr {$length - 1}]
    for {set i $start} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$char eq "'"} {
            set quoted [expr {!$quoted}]
        } elseif {$quoted} {
            continue
        } elseif {$char in {( \{ [}} {
            incr depth
        } elseif {$char in {) \} ]}} {
            incr depth -1
        } elseif {$depth == 0 && $char eq ";"} {
            set end [expr {$i - 1}]
            break
        } elseif {$depth == 0 && [string is space $char] && [operand_gap $line $i]
                && [regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=(?!=)} [string range $line $i end]]} {
            set end [expr {$i - 1}]
            break
        }
    }
    while {$end > $start && [string is space [string index $line $end]]} {
        incr end -1
    }
    return [list $start $end]
}

# Return the changes that put a bare value in braces
proc amber::kit::brace_changes {line start end} {
    set first [string index $line $start]
    if {$first in {\{ '} && [matching_group $line $start] == $end} {
        return {}
    }
    set changes [list [list $start [expr {$start - 1}] "\{"]]
    for {set i $start} {$i <= $end} {incr i} {
        set char [string index $line $i]
        if {$char eq "\{"} {
            lappend changes [list $i $i "("]
        } elseif {$char eq "\}"} {
            lappend changes [list $i $i ")"]
        }
    }
    lappend changes [list [expr {$end + 1}] $end "\}"]
    return $changes
}

# Find where a braced or quoted group that opens at index closes
proc amber::kit::matching_group {line index} {
    if {[string index $line $index] eq "'"} {
        return [string first ' $line [expr {$index + 1}]]
    }
    return [matching_close $line $index]
}

# Apply changes given as start, end and text, where end below start inserts
proc amber::kit::apply_changes {line changes} {
    set ordered [lsort -command [list apply {{a b} {
        set order [expr {[lindex $b 0] - [lindex $a 0]}]
        if {$order == 0} {
            set order [expr {[lindex $b 1] - [lindex $a 1]}]
        }
        return $order
    }}] $changes]
    foreach change $ordered {
        lassign $change start end text
        set line [string range $line 0 [expr {$start - 1}]]$text[string range $line [expr {$end + 1}] end]
    }
    return $line
}

# Return the text that replaces one mismatch draw
proc amber::kit::draw_text {function arguments name} {
    lassign [lmap argument $arguments {operand $argument}] nominal variation sigma
    set scaled [expr {[is_number $sigma 1] ? "$variation*$name" : "$variation/$sigma*$name"}]
    if {$function eq "gauss"} {
        return "($nominal*(1+$scaled))"
    }
    if {[is_number $nominal 0]} {
        if {[is_number $variation 1] && [is_number $sigma 1]} {
            return $name
        }
        return "($scaled)"
    }
    return "($nominal+$scaled)"
}

# Return an argument as an operand, in parentheses unless it is a plain word
proc amber::kit::operand {text} {
    if {[regexp {^[A-Za-z0-9_.]+$} $text]} {
        return $text
    }
    return "($text)"
}

# Return the name at a position in the sequence of one base
proc amber::kit::sequence_name {lines subckts id base position sequence_variable} {
    upvar 1 $sequence_variable sequences
    set key [list $id $base]
    set sequence [expr {[dict exists $sequences $key] ? [dict get $sequences $key] : {}}]
    set taken {}
    dict for {other names} $sequences {
        if {[lindex $other 0] == $id && $other ne $key} {
            lappend taken {*}$names
        }
    }
    set subckt [dict get $subckts $id]
    set body [join [lrange $lines [dict get $subckt line] [dict get $subckt last]] \n]
    set suffix 0
    if {[llength $sequence] > 0} {
        set suffix 1
        regexp {_([0-9]+)$} [string range [lindex $sequence end] [string length mm_$base] end] -> suffix
    }
    while {[llength $sequence] < $position} {
        incr suffix
        set candidate [expr {$suffix == 1 ? "mm_$base" : "mm_${base}_$suffix"}]
        if {$candidate in $sequence || $candidate in $taken
                || [regexp -nocase "(^|\[^A-Za-z0-9_\])${candidate}(\[^A-Za-z0-9_\]|$)" $body]} {
            continue
        }
        lappend sequence $candidate
    }
    dict set sequences $key $sequence
    return [lindex $sequence [expr {$position - 1}]]
}

# Load one reached file and everything it includes
proc amber::kit::visit {path kitroot graph_variable chain} {
    upvar 1 $graph_variable graph
    if {$path in $chain} {
        fail "include cycle: [join [concat $chain [list $path]] { -> }]"
    }
    if {[dict exists $graph $path]} {
        return [dict get $graph $path copy]
    }
    set lines [split [read_text $path] \n]
    set parsed [parse $path $lines 0 $kitroot]
    set copy [expr {[dict size [dict get $parsed edits]] > 0}]
    foreach include [dict get $parsed includes] {
        if {[visit [lindex $include 1] $kitroot graph [concat $chain [list $path]]]} {
            set copy 1
        }
    }
    dict set graph $path [dict merge $parsed [dict create lines $lines copy $copy]]
    return $copy
}

# Return the path that an include of a reached file should name
# A rewritten copy is named relative to the folder of the file that includes
# it, so that a copy of the output folder reads its own files.
proc amber::kit::include_target {graph kitroot outdir folder path} {
    if {[dict get $graph $path copy]} {
        return [relative_path $folder [file join $outdir [kit_relative $kitroot $path $path]]]
    }
    return $path
}

# Return the path of a file relative to a folder
proc amber::kit::relative_path {folder path} {
    set from [file split [file normalize $folder]]
    set to [file split [file normalize $path]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] - 1
            && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [file join {*}$parts {*}[lrange $to $common end]]
}

# Collect every kit file that a file reaches
proc amber::kit::reached {graph path} {
    set found [list $path]
    set queue [list $path]
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        foreach include [dict get $graph $current includes] {
            set target [lindex $include 1]
            if {$target ni $found} {
                lappend found $target
                lappend queue $target
            }
        }
    }
    return $found
}

# Read the header lines of a written top file
proc amber::kit::header {path} {
    set result {}
    foreach line [split [read_text $path] \n] {
        if {![string match {\**} $line]} {
            break
        }
        lappend result $line
    }
    return $result
}

# Tell whether an earlier flatten is complete and matches the kit
proc amber::kit::current {top kitroot section} {
    variable format
    variable source
    set header [header $top]
    if {[lindex $header 1] ne "* $format"
            || [lindex $header 2] ne "* kit $kitroot"
            || [lindex $header 3] ne "* section $section"} {
        return 0
    }
    set outdir [file dirname $top]
    set expected {}
    set kitfiles 0
    foreach line [lrange $header 4 end] {
        if {[regexp {^\* flattener-sha256 ([0-9a-f]{64})$} $line -> hex]} {
            dict set expected $source $hex
        } elseif {[regexp {^\* kit-sha256 ([0-9a-f]{64}) (.+)$} $line -> hex relative]} {
            dict set expected [file join $kitroot $relative] $hex
            incr kitfiles
        } elseif {[regexp {^\* output-sha256 ([0-9a-f]{64}) (.+)$} $line -> hex relative]} {
            dict set expected [file join $outdir $relative] $hex
        } else {
            return 0
        }
    }
    if {$kitfiles == 0 || ![dict exists $expected $source]} {
        return 0
    }
    foreach path [dict keys $expected] {
        if {![file isfile $path]} {
            return 0
        }
    }
    set actual [files_sha256 [dict keys $expected]]
    dict for {path hex} $expected {
        if {[dict get $actual $path] ne $hex} {
            return 0
        }
    }
    return 1
}

# Flatten one section of the combined library into an output folder
proc amber::kit::flatten {section outdir {kitroot ""}} {
    variable format
    variable source
    if {![regexp {^[A-Za-z0-9_]+$} $section]} {
        fail "bad section name \"$section\""
    }
    set lib [lib_file $kitroot]
    set kitroot [file dirname [file dirname [file dirname $lib]]]
    set kitname [file tail $kitroot]
    set outdir [file normalize $outdir]
    set top [file join $outdir sky130_$section.spice]

    # Reuse an earlier flatten whose hashes all match
    if {[file isfile $top]} {
        if {[current $top $kitroot $section]} {
            return $top
        }
        file delete $top
    }

    # Read the section and walk everything it reaches
    lassign [section_lines $lib $section] offset body
    set parsed [parse $lib $body $offset $kitroot]
    if {[llength [dict get $parsed mismatch]] > 0} {
        fail "$lib: section $section declares subcircuits, which the flattener does not support"
    }
    set graph {}
    foreach include [dict get $parsed includes] {
        visit [lindex $include 1] $kitroot graph [list $lib]
    }

    # Hash the kit files and the flattener itself
    # The flattener is hashed too, so that output of an older flattener is
    # never reused.
    set kitfiles [list $lib]
    foreach include [dict get $parsed includes] {
        foreach path [reached $graph [lindex $include 1]] {
            if {$path ni $kitfiles} {
                lappend kitfiles $path
            }
        }
    }
    set hashes [files_sha256 [concat $kitfiles [list $source]]]

    # Write a rewritten copy of every changed file
    set written {}
    set mismatch {}
    foreach path [lsort [dict keys $graph]] {
        set node [dict get $graph $path]
        if {![dict get $node copy]} {
            continue
        }
        set relative [kit_relative $kitroot $path $path]
        set text "* $kitname $relative rewritten by amber\n"
        append text "* $format\n"
        append text "* source-sha256 [dict get $hashes $path] $relative\n"
        foreach include [dict get $node includes] {
            set target [lindex $include 1]
            append text "* include-sha256 [dict get $hashes $target] [kit_relative $kitroot $target $path]\n"
        }
        set lines [dict get $node lines]
        dict for {index line} [dict get $node edits] {
            lset lines $index $line
        }
        set folder [file dirname [file join $outdir $relative]]
        foreach include [dict get $node includes] {
            lassign $include index target
            lset lines $index ".include \"[include_target $graph $kitroot $outdir $folder $target]\""
        }
        append text [join $lines \n]
        if {[string index $text end] ne "\n"} {
            append text \n
        }
        write_text [file join $outdir $relative] $text
        lappend written $relative
        foreach entry [dict get $node mismatch] {
            lassign $entry name params
            foreach param $params {
                if {![dict exists $mismatch $name] || $param ni [dict get $mismatch $name]} {
                    dict lappend mismatch $name $param
                }
            }
        }
    }

    # Write the mismatch parameter list
    set text ""
    foreach name [lsort [dict keys $mismatch]] {
        append text "$name [join [dict get $mismatch $name]]\n"
    }
    write_text [file join $outdir $section.mismatch] $text
    lappend written $section.mismatch
    set outputs [files_sha256 [lmap relative $written {file join $outdir $relative}]]

    # Write the top file last, so that it marks a complete flatten
    set text "* $kitname $section models flattened by amber\n"
    append text "* $format\n"
    append text "* kit $kitroot\n"
    append text "* section $section\n"
    append text "* flattener-sha256 [dict get $hashes $source]\n"
    foreach path [lsort $kitfiles] {
        append text "* kit-sha256 [dict get $hashes $path] [kit_relative $kitroot $path $lib]\n"
    }
    foreach relative [lsort $written] {
        append text "* output-sha256 [dict get $outputs [file join $outdir $relative]] $relative\n"
    }
    set includes {}
    foreach include [dict get $parsed includes] {
        dict set includes [lindex $include 0] [lindex $include 1]
    }
    set index -1
    foreach line $body {
        incr index
        if {[dict exists $includes $index]} {
            append text ".include \"[include_target $graph $kitroot $outdir $outdir [dict get $includes $index]]\"\n"
            continue
        }
        if {[dict exists $parsed edits $index]} {
            set line [dict get $parsed edits $index]
        }
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        append text $line\n
    }
    write_text $top $text
    return $top
}

# Read the mismatch parameters written beside a top file
proc amber::kit::mismatch_params {topfile} {
    if {![regexp {^sky130_(.+)\.spice$} [file tail $topfile] -> section]} {
        fail "$topfile is not a flattened top file (sky130_SECTION.spice)"
    }
    set path [file join [file dirname $topfile] $section.mismatch]
    if {![file isfile $path]} {
        fail "mismatch list $path not found"
    }
    set result {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [lindex $words 0]]} {
            fail "$path:$number: cannot read line \"$line\""
        }
        foreach param [lrange $words 1 end] {
            if {![regexp {^mm_[a-z0-9_]+$} $param]} {
                fail "$path:$number: bad parameter name \"$param\""
            }
        }
        dict set result [lindex $words 0] [lrange $words 1 end]
    }
    return $result
}
