# Pending list tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set dir [scratch pending]

# Write a pending list and return its path
proc pending_file {name text} {
    set file [file join $::dir $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Load a pending list and return its error code and message, with the path shown as FILE
proc load_error {file} {
    if {![catch {amber::pending::load $file} message options]} {
        return loaded
    }
    return [list [dict get $options -errorcode] [string map [list $file FILE] $message]]
}

# Return the keys of rows
proc keys {rows} {
    return [lmap row $rows {dict get $row key}]
}

puts "pending.test: reading rows"

test pending-load-1 {rows parse into key, reason, line and key parts} -body {
    set file [pending_file rows {upset:build:liberty_writer the Liberty writer is not built yet
upset:replay   the replay benches wait for the flattened models
}]
    lmap row [amber::pending::load $file] {
        lmap field {key reason line name check item} {dict get $row $field}
    }
} -result {{upset:build:liberty_writer {the Liberty writer is not built yet} 1 upset build liberty_writer} {upset:replay {the replay benches wait for the flattened models} 2 upset replay {}}}

test pending-load-2 {comments and blank lines are skipped but counted} -body {
    set file [pending_file comments "# Pending checks\n\n   \n  # indented comment\nupset:build:liberty_writer not built yet\n"]
    lmap row [amber::pending::load $file] {list [dict get $row key] [dict get $row line]}
} -result {{upset:build:liberty_writer 5}}

test pending-load-3 {a list with only comments has no rows} -body {
    amber::pending::load [pending_file empty "# Pending checks\n\n"]
} -result {}

test pending-load-4 {a file without a final newline keeps its last row} -body {
    keys [amber::pending::load [pending_file unterminated "upset:build:liberty_writer not built yet"]]
} -result {upset:build:liberty_writer}

puts "pending.test: refused rows"

test pending-refuse-1 {a key without a colon fails with its line} -body {
    load_error [pending_file bare "# Pending checks\nupset not built yet\n"]
} -result {{AMBER PENDING} {FILE:2: key 'upset' is not NAME:CHECK or NAME:CHECK:ITEM}}

test pending-refuse-2 {a key with four parts fails with its line} -body {
    load_error [pending_file four "upset:build:liberty:writer not built yet\n"]
} -result {{AMBER PENDING} {FILE:1: key 'upset:build:liberty:writer' is not NAME:CHECK or NAME:CHECK:ITEM}}

test pending-refuse-3 {a key with an empty part fails with its line} -body {
    load_error [pending_file empty_part "\nupset::liberty_writer not built yet\n"]
} -result {{AMBER PENDING} {FILE:2: key 'upset::liberty_writer' is not NAME:CHECK or NAME:CHECK:ITEM}}

test pending-refuse-4 {a key ending in a colon fails with its line} -body {
    load_error [pending_file trailing "upset:build: not built yet\n"]
} -result {{AMBER PENDING} {FILE:1: key 'upset:build:' is not NAME:CHECK or NAME:CHECK:ITEM}}

test pending-refuse-5 {a row without a reason fails with its line} -body {
    load_error [pending_file no_reason "upset:replay waits for models\nupset:build:liberty_writer   \n"]
} -result {{AMBER PENDING} {FILE:2: a row needs a key and a reason}}

test pending-refuse-6 {a repeated key fails at its second line} -body {
    load_error [pending_file repeated "upset:replay waits for models\n\nupset:replay still waits\n"]
} -result {{AMBER PENDING} {FILE:3: key 'upset:replay' is listed twice}}

test pending-refuse-7 {a missing file fails} -body {
    load_error [file join $dir nothing]
} -result {{AMBER PENDING} {pending list FILE cannot be read}}

puts "pending.test: accuracy rows"

test pending-accuracy-1 {each accuracy word is flagged as a check} -body {
    set file [pending_file checks {upset:arcs reason one
upset:reference reason two
upset:timed_paths reason three
upset:unseen_points reason four
upset:kit_median reason five
}]
    lsort [keys [amber::pending::accuracy_rows [amber::pending::load $file]]]
} -result {upset:arcs upset:kit_median upset:reference upset:timed_paths upset:unseen_points}

test pending-accuracy-2 {each accuracy word is flagged as an item} -body {
    set file [pending_file items {upset:liberty:arcs reason one
upset:replay:reference reason two
upset:sta:timed_paths reason three
upset:model:unseen_points reason four
upset:sampling:kit_median reason five
}]
    lsort [keys [amber::pending::accuracy_rows [amber::pending::load $file]]]
} -result {upset:liberty:arcs upset:model:unseen_points upset:replay:reference upset:sampling:kit_median upset:sta:timed_paths}

test pending-accuracy-3 {a word inside a longer check or item name is flagged, in any case} -body {
    set file [pending_file inside {upset:liberty:all_Arcs reason one
upset:Reference_cells reason two
}]
    lsort [keys [amber::pending::accuracy_rows [amber::pending::load $file]]]
} -result {upset:Reference_cells upset:liberty:all_Arcs}

test pending-accuracy-4 {other checks and items are not flagged} -body {
    set file [pending_file others {upset:build:liberty_writer the Liberty writer is not built yet
upset:replay waits for models
upset:docs:guide is being written
}]
    amber::pending::accuracy_rows [amber::pending::load $file]
} -result {}

test pending-accuracy-5 {an accuracy word in the name or the reason alone is not flagged} -body {
    set file [pending_file name_only {arcs:build:liberty_writer not built yet
upset:build:liberty_writer the arcs and the reference wait for it
}]
    amber::pending::accuracy_rows [amber::pending::load $file]
} -result {}

test pending-accuracy-6 {a row flagged for its check and its item is returned once} -body {
    set file [pending_file both "upset:arcs:reference reason\n"]
    keys [amber::pending::accuracy_rows [amber::pending::load $file]]
} -result {upset:arcs:reference}

test pending-accuracy-7 {only the accuracy row of a mixed list is flagged} -body {
    set file [pending_file mixed {upset:build:liberty_writer not built yet
upset:liberty:arcs not measured yet
upset:replay waits for models
}]
    set rows [amber::pending::accuracy_rows [amber::pending::load $file]]
    lmap row $rows {list [dict get $row key] [dict get $row line]}
} -result {{upset:liberty:arcs 2}}

puts "pending.test: the gate"

test pending-gate-1 {the gate passes a list without accuracy rows} -body {
    amber::pending::gate [pending_file gate_clean {# Pending checks
upset:build:liberty_writer the Liberty writer is not built yet
}]
} -result 0 -output {pending: 1 row(s)
  upset:build:liberty_writer  the Liberty writer is not built yet
}

test pending-gate-2 {the gate fails a list with an accuracy row and names its line} -body {
    amber::pending::gate [pending_file gate_accuracy {upset:build:liberty_writer not built yet
upset:liberty:arcs not measured yet
}]
} -result 1 -output {pending: 2 row(s)
  upset:build:liberty_writer  not built yet
  upset:liberty:arcs  not measured yet
pending: accuracy check upset:liberty:arcs may not stand on the list (line 2)
}

test pending-gate-3 {the gate passes an empty list} -body {
    amber::pending::gate [pending_file gate_empty "# Pending checks\n"]
} -result 0 -output "pending: 0 row(s)\n"

test pending-gate-4 {the gate of a missing list fails with an error} -body {
    amber::pending::gate [file join $dir nothing]
} -returnCodes error -match glob -result {pending list */nothing cannot be read}

puts "pending.test: the project list"

test pending-project-1 {the project's own pending list holds no accuracy check} -body {
    set rows [amber::pending::load]
    keys [amber::pending::accuracy_rows $rows]
} -result {}

cleanupTests
