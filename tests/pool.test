source [file join [file dirname [file normalize [info script]]] common.tcl]
configure -verbose {body pass error}

set cases [file join $::amber_test_root tests cases pool]
set good_expect {{Y a0} {Y a1} {N1+N2 a0}}

# Read a case deck
proc case_deck {name} {
    set chan [open [file join $::cases $name.sp] r]
    set text [read $chan]
    close $chan
    return $text
}

# Replace text in a deck and insist that it was there
proc variant {deck from to} {
    if {[string first $from $deck] < 0} {
        error "variant: '$from' is not in the deck"
    }
    return [string map [list $from $to] $deck]
}

# Build one Qcrit job
proc job {deck label {expect {}}} {
    if {$expect eq ""} {
        set expect $::good_expect
    }
    return [dict create deck $deck label $label records {qcrit bracket charge} \
            check [list amber::qcrit::check $expect]]
}

# Return the values of one record as printed
proc printed {result name keys} {
    return [dict get [amber::pool::records $result $name] $keys]
}

# Return the first value of one record as a number
proc number {result name keys} {
    return [amber::pool::value [lindex [printed $result $name $keys] 0]]
}

# Record progress events
proc note_event {event label key} {
    lappend ::events [list $event $label $key]
}

# Run jobs with a scratch cache and run folder
proc pool_run {dir jobs args} {
    set ::events {}
    return [amber::pool::run $jobs -jobs 1 -cache [file join $dir cache] \
            -runs [file join $dir run] -progress note_event {*}$args]
}

# Run one deck that must fail and return the message
proc pool_failure {dir deck {expect {}}} {
    set code [catch {pool_run $dir [list [job $deck case $expect]]} message options]
    if {$code == 0} {
        return "no failure"
    }
    set key [amber::pool::key $deck]
    set folder [file join $dir run $key]
    if {[dict get $options -errorcode] ne {AMBER POOL}} {
        return "wrong error code [dict get $options -errorcode]: $message"
    }
    if {[string first "(run folder $folder)" $message] < 0} {
        return "message does not name the run folder: $message"
    }
    if {[file exists [file join $dir cache $key]]} {
        return "a cache entry was written"
    }
    if {![file isfile [file join $folder deck.sp]]} {
        return "the run folder was not kept"
    }
    return $message
}

# Read a whole file
proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# Write a whole file
proc spill {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Count how many runs were going at most
proc most_running {events} {
    set running 0
    set most 0
    foreach event $events {
        switch -- [lindex $event 0] {
            started {
                incr running
                set most [expr {max($most, $running)}]
            }
            finished -
            failed {
                incr running -1
            }
        }
    }
    return $most
}

# Drop the end line of a result
proc drop_end {text} {
    return [join [lrange [split [string trimright $text \n] \n] 0 end-1] \n]\n
}

puts "pool: good runs and the cache"

test pool-run-1 {a good deck runs and its result is parsed} -body {
    set dir [scratch pool-run-1]
    set deck [case_deck good]
    set result [lindex [pool_run $dir [list [job $deck good]]] 0]
    set key [amber::pool::key $deck]
    list [expr {[dict get $result key] eq $key}] [dict get $result cached] \
            [expr {[dict get $result dir] eq [file join $dir cache $key]}] \
            [expr {[number $result qcrit {Y a0}] == 1.00586e-14}] \
            [expr {[number $result qcrit {Y a1}] == 2.5e-15}] \
            [printed $result qcrit {N1+N2 a0}] \
            [printed $result bracket {Y a1}] [printed $result bracket {N1+N2 a0}] \
            [dict get $result done] [lsort [dict keys [amber::pool::records $result qcrit]]] \
            [lmap record [dict get $result records] {lindex $record 0}] \
            [expr {$::events eq [list [list started good $key] [list finished good $key]]}]
} -result {1 0 1 1 1 none {2.4e-15 2.6e-15 5} {5e-13 none 0} 6 {{N1+N2 a0} {Y a0} {Y a1}} {qcrit bracket qcrit bracket qcrit bracket} 1}

test pool-run-2 {the cache entry holds the deck, the log and a result that ends with its key} -body {
    set dir [scratch pool-run-2]
    set deck [case_deck good]
    set key [amber::pool::key $deck]
    pool_run $dir [list [job $deck good]]
    set entry [file join $dir cache $key]
    set lines [split [string trimright [slurp [file join $entry result]] \n] \n]
    list [expr {[slurp [file join $entry deck.sp]] eq $deck}] \
            [string match "*Compatibility modes selected: hs a*" [slurp [file join $entry out.log]]] \
            [slurp [file join $entry .spiceinit]] \
            [expr {[lindex $lines end] eq "end $key"}] [lrange $lines 0 end-1] \
            [file exists [file join $dir run $key]]
} -result {1 1 {set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
} 1 {{qcrit Y a0 = 1.00586E-14} {bracket Y a0 = 9.8e-15 1.03e-14 6} {qcrit Y a1 = 2.5e-15} {bracket Y a1 = 2.4e-15 2.6e-15 5} {qcrit N1+N2 a0 = none} {bracket N1+N2 a0 = 5e-13 none 0} {amber_done 6}} 0}

test pool-run-3 {a second call reads the cache and starts no ngspice} -body {
    set dir [scratch pool-run-3]
    set deck [case_deck good]
    set key [amber::pool::key $deck]
    set first [lindex [pool_run $dir [list [job $deck good]]] 0]
    file delete -force [file join $dir run]
    set second [lindex [pool_run $dir [list [job $deck good]]] 0]
    list [dict get $second cached] [expr {$::events eq [list [list cached good $key]]}] \
            [glob -nocomplain -directory [file join $dir run] *] \
            [expr {[dict remove $first cached] eq [dict remove $second cached]}]
} -result {1 1 {} 1}

test pool-run-4 {read_entry returns what the run returned} -body {
    set dir [scratch pool-run-4]
    set deck [case_deck good]
    set result [lindex [pool_run $dir [list [job $deck good]]] 0]
    set entry [amber::pool::read_entry [dict get $result dir]]
    list [dict get $entry cached] [expr {[dict remove $entry cached] eq [dict remove $result cached]}]
} -result {1 1}

test pool-run-5 {identical decks in one call run once} -body {
    set dir [scratch pool-run-5]
    set deck [case_deck good]
    set results [pool_run $dir [list [job $deck first] [job $deck second]]]
    set started [lsearch -all -inline -index 0 $::events started]
    set finished [lsearch -all -inline -index 0 $::events finished]
    list [llength $started] [lsort [lmap event $finished {lindex $event 1}]] \
            [expr {[lindex $results 0] eq [lindex $results 1]}]
} -result {1 {first second} 1}

test pool-run-6 {none values parse, including a none qcrit beside a numeric bracket low end} -body {
    set dir [scratch pool-run-6]
    set deck [variant [case_deck good] "echo bracket N1+N2 a0 = 5e-13 none 0" \
            "echo bracket N1+N2 a0 = 7.5E-13 none 0"]
    set result [lindex [pool_run $dir [list [job $deck none]]] 0]
    list [printed $result qcrit {N1+N2 a0}] [printed $result bracket {N1+N2 a0}] \
            [lmap text [printed $result bracket {N1+N2 a0}] {amber::pool::value $text}]
} -result {none {7.5E-13 none 0} {7.5e-13 none 0.0}}

test pool-run-7 {a cache entry with another expected set is an error} -body {
    set dir [scratch pool-run-7]
    set deck [case_deck good]
    pool_run $dir [list [job $deck good]]
    pool_run $dir [list [job $deck fewer {{Y a0} {Y a1}}]]
} -returnCodes error -match glob -result "pool: cache entry */cache/* does not match job 'fewer': unexpected pair N1+N2 a0"

# Copy a finished entry into the cache as soon as the run starts
proc plant_entry {event label key} {
    if {$event eq "started"} {
        file copy {*}$::plant
    }
}

test pool-run-8 {an entry that appears while the deck runs is checked and used} -body {
    set dir [scratch pool-run-8]
    set other [scratch pool-run-8-other]
    set deck [case_deck good]
    set key [amber::pool::key $deck]
    pool_run $other [list [job $deck good]]
    set ::plant [list [file join $other cache $key] [file join $dir cache $key]]
    set result [lindex [amber::pool::run [list [job $deck good]] -jobs 1 \
            -cache [file join $dir cache] -runs [file join $dir run] -progress plant_entry] 0]
    list [dict get $result cached] [expr {[dict get $result dir] eq [file join $dir cache $key]}] \
            [file exists [file join $dir run $key]] [file isfile [file join $dir cache $key result]]
} -result {0 1 0 1}

test pool-run-9 {a broken entry that appears while the deck runs fails the job} -body {
    set dir [scratch pool-run-9]
    set other [scratch pool-run-9-other]
    set deck [case_deck good]
    set key [amber::pool::key $deck]
    pool_run $other [list [job $deck good]]
    set result [file join $other cache $key result]
    spill $result [drop_end [slurp $result]]
    set ::plant [list [file join $other cache $key] [file join $dir cache $key]]
    list [catch {amber::pool::run [list [job $deck good]] -jobs 1 -cache [file join $dir cache] \
            -runs [file join $dir run] -progress plant_entry} message] $message \
            [file isfile [file join $dir run $key out.log]]
} -match glob -result {1 {pool: 1 of 1 jobs failed
  good: cache entry */pool-run-9/cache/* is broken: the result is truncated (no end line) (run folder */pool-run-9/run/*)} 1}

test pool-run-10 {the default job count is the size of the affinity mask as Python reads it} -body {
    expr {[amber::pool::Cores] == [python_check {import os; print(len(os.sched_getaffinity(0)))}]}
} -result 1

test pool-run-11 {expected pairs written with extra spaces still match} -body {
    set dir [scratch pool-run-11]
    set result [lindex [pool_run $dir [list [job [case_deck good] spaced {{Y  a0} { Y a1 } {N1+N2	a0}}]]] 0]
    dict get $result done
} -result 6

# Write a program that prints a fixed text
proc fake_program {dir name text} {
    set path [file join $dir $name]
    spill $path "#!/bin/sh\necho '$text'\n"
    file attributes $path -permissions 0755
}

test pool-run-12 {the default job count under taskset -c 0 is one, and one run goes at a time} -body {
    if {[auto_execok taskset] eq ""} {
        error "taskset (util-linux) is not on PATH"
    }
    set dir [scratch pool-run-12]
    set decks [lmap index {1 2} {variant [case_deck good] "* pool case with three strikes" "* pool case $index"}]
    set script [file join $dir child.tcl]
    spill $script {
        lassign $argv root dir decks expect
        source [file join $root tests common.tcl]
        set running 0
        set most 0
        proc note {event label key} {
            if {$event eq "started"} {
                set ::most [expr {max($::most, [incr ::running])}]
            } else {
                incr ::running -1
            }
        }
        set jobs [lmap deck $decks {dict create deck $deck label child records {qcrit bracket charge} \
                check [list amber::qcrit::check $expect]}]
        amber::pool::run $jobs -cache [file join $dir cache] -runs [file join $dir run] -progress note
        puts "[amber::pool::Cores] $most"
    }
    exec taskset -c 0 [info nameofexecutable] $script $::amber_test_root $dir $decks $::good_expect
} -result {1 1}

test pool-run-13 {an nproc that prints no core count fails with a request for -jobs} -setup {
    set saved_path $env(PATH)
} -body {
    set dir [scratch pool-run-13]
    set env(PATH) $dir
    lmap text {eight 0 {}} {
        fake_program $dir nproc $text
        list [catch {amber::pool::run {} -cache [file join $dir cache] -runs [file join $dir run]} message] $message
    }
} -cleanup {
    set env(PATH) $saved_path
} -result {{1 {pool: nproc printed 'eight' instead of a core count, so give -jobs}} {1 {pool: nproc printed '0' instead of a core count, so give -jobs}} {1 {pool: nproc printed '' instead of a core count, so give -jobs}}}

test pool-run-14 {a missing nproc fails with a request for -jobs} -setup {
    set saved_path $env(PATH)
} -body {
    set dir [scratch pool-run-14]
    set env(PATH) $dir
    amber::pool::run {} -cache [file join $dir cache] -runs [file join $dir run]
} -cleanup {
    set env(PATH) $saved_path
} -returnCodes error -match glob -result {pool: cannot count the cores with nproc (*), so give -jobs}

puts "pool: keys"

test pool-key-1 {the same text gives the same key and one changed character changes it} -body {
    set deck [case_deck good]
    set key [amber::pool::key $deck]
    list [regexp {^[0-9a-f]{64}$} $key] [expr {[amber::pool::key $deck] eq $key}] \
            [expr {[amber::pool::key [variant $deck 2.5e-15 2.6e-15]] ne $key}] \
            [expr {[amber::pool::key "$deck "] ne $key}]
} -result {1 1 1 1}

test pool-key-2 {decks that differ only in a header hash line get different keys} -body {
    set deck [case_deck good]
    set first [variant $deck "*spiceinit set num_threads=1\n" \
            "*spiceinit set num_threads=1\n* include cell.spice sha256 [string repeat 0 64]\n"]
    set second [variant $deck "*spiceinit set num_threads=1\n" \
            "*spiceinit set num_threads=1\n* include cell.spice sha256 [string repeat 0 63]1\n"]
    expr {[amber::pool::key $first] ne [amber::pool::key $second]}
} -result 1

test pool-key-3 {the key is the SHA-256 of the deck file as Python computes it} -body {
    set dir [scratch pool-key-3]
    set deck [case_deck good]
    set result [lindex [pool_run $dir [list [job $deck good]]] 0]
    set digest [python_check {
import hashlib, sys
with open(sys.argv[1], "rb") as deck:
    print(hashlib.sha256(deck.read()).hexdigest())
} [file join [dict get $result dir] deck.sp]]
    expr {$digest eq [dict get $result key]}
} -result 1

test pool-key-4 {the key of a deck with a non-ASCII comment is the SHA-256 of its UTF-8 file} -body {
    set dir [scratch pool-key-4]
    set deck [variant [case_deck good] "* pool case with three strikes\n" \
            "* pool case with three strikes\n* charge in \u00b5C, r\u00e9sum\u00e9 \u2713\n"]
    set result [lindex [pool_run $dir [list [job $deck utf8]]] 0]
    set python [python_check {
import hashlib, sys
with open(sys.argv[1], "rb") as deck:
    data = deck.read()
print(hashlib.sha256(data).hexdigest(), "\u00b5C, r\u00e9sum\u00e9 \u2713".encode("utf-8") in data)
} [file join [dict get $result dir] deck.sp]]
    list [expr {[lindex $python 0] eq [dict get $result key]}] [lindex $python 1] \
            [expr {[amber::pool::key $deck] ne [amber::pool::key [case_deck good]]}]
} -result {1 True 1}

puts "pool: broken cache entries"

# Build a cache entry, damage its result and call the pool again
proc damaged_entry {name edit} {
    set dir [scratch $name]
    set deck [case_deck good]
    set key [amber::pool::key $deck]
    pool_run $dir [list [job $deck good]]
    set result [file join $dir cache $key result]
    spill $result [{*}$edit [slurp $result]]
    set code [catch {pool_run $dir [list [job $deck good]]} message options]
    set entry [file normalize [file join $dir cache $key]]
    if {![catch {amber::pool::read_entry $entry} direct_message]} {
        set direct read
    } else {
        set direct [expr {$direct_message eq $message ? "same" : "other"}]
    }
    return [list $code [dict get $options -errorcode] \
            [expr {[string first "cache entry $entry " $message] >= 0}] \
            $direct [file isfile $result] \
            [llength [lsearch -all -index 0 $::events started]] $message]
}

# Garble the first qcrit line of a result
proc garble {text} {
    return [regsub {qcrit Y a0 = \S+} $text {qcrit Y}]
}

# Put a bad number on the first qcrit line of a result
proc bad_number {text} {
    return [regsub {qcrit Y a0 = \S+} $text {qcrit Y a0 = 1.2.3}]
}

# Name another key on the end line of a result
proc other_key {text} {
    return [regsub {end \S+} $text "end [string repeat f 64]"]
}

# Drop the done line of a result
proc drop_done {text} {
    return [regsub {amber_done 6\n} $text {}]
}

# Add lines to a result and count them in its done line
proc add_result_lines {lines text} {
    return [string map [list "amber_done 6\n" "[join $lines \n]\namber_done [expr {6 + [llength $lines]}]\n"] $text]
}

# Raise the done count of a result by one
proc raise_done {text} {
    return [regsub {amber_done 6\n} $text "amber_done 7\n"]
}

test pool-entry-1 {a result without its end line is an error naming the entry} -body {
    damaged_entry pool-entry-1 drop_end
} -match glob -result {1 {AMBER POOL} 1 same 1 0 {*is truncated (no end line)}}

test pool-entry-2 {a result with a garbled line is an error naming the entry} -body {
    damaged_entry pool-entry-2 garble
} -match glob -result {1 {AMBER POOL} 1 same 1 0 {*cannot parse the line 'qcrit Y'}}

test pool-entry-3 {a result whose end line names another key is an error naming the entry} -body {
    damaged_entry pool-entry-3 other_key
} -match glob -result "1 {AMBER POOL} 1 same 1 0 {*ends with key [string repeat f 64] instead of *}"

test pool-entry-4 {a result with a bad number is an error naming the entry} -body {
    damaged_entry pool-entry-4 bad_number
} -match glob -result {1 {AMBER POOL} 1 same 1 0 {*value '1.2.3' is not a number*}}

test pool-entry-5 {a result without its done line is an error naming the entry} -body {
    damaged_entry pool-entry-5 drop_done
} -match glob -result {1 {AMBER POOL} 1 same 1 0 {*is broken: amber_done is missing}}

test pool-entry-6 {an entry without its result file is an error naming the entry} -body {
    set dir [scratch pool-entry-6]
    set deck [case_deck good]
    set key [amber::pool::key $deck]
    pool_run $dir [list [job $deck good]]
    file delete [file join $dir cache $key result]
    pool_run $dir [list [job $deck good]]
} -returnCodes error -match glob -result "pool: cache entry */cache/* lacks result"

test pool-entry-7 {an entry holding another deck is an error naming the entry} -body {
    set dir [scratch pool-entry-7]
    set deck [case_deck good]
    set key [amber::pool::key $deck]
    pool_run $dir [list [job $deck good]]
    spill [file join $dir cache $key deck.sp] [variant $deck 2.5e-15 2.6e-15]
    pool_run $dir [list [job $deck good]]
} -returnCodes error -match glob -result "pool: cache entry */cache/* holds another deck than job 'good'"

test pool-entry-8 {read_entry of a missing folder is an error} -body {
    amber::pool::read_entry [file join [scratch pool-entry-8] nothing]
} -returnCodes error -match glob -result "pool: cache entry */nothing lacks deck.sp"

test pool-entry-9 {a result whose count differs from its record lines is an error naming the entry} -body {
    damaged_entry pool-entry-9 raise_done
} -match glob -result {1 {AMBER POOL} 1 same 1 0 {*is broken: amber_done says 7 but 6 record lines were printed}}

test pool-entry-10 {a cached record that the job does not declare is an error naming the entry} -body {
    damaged_entry pool-entry-10 {add_result_lines {{other Y a0 = 1}}}
} -match glob -result {1 {AMBER POOL} 1 read 1 0 {*does not match job 'good': record name 'other' is not declared by the job}}

puts "pool: failed runs"

test pool-fail-1 {an ngspice error line fails the job} -body {
    pool_failure [scratch pool-fail-1] [case_deck error] {{Y a0}}
} -match glob -result "pool: 1 of 1 jobs failed\n  case: ngspice reported 'Error: measure  au_vend *' (run folder *)"

test pool-fail-2 {a non-zero exit status fails the job} -body {
    pool_failure [scratch pool-fail-2] [variant [case_deck good] ".endc" "quit 3\n.endc"]
} -match glob -result "*case: ngspice exited with status 3 (run folder *)"

test pool-fail-3 {a missing qcrit line fails the job} -body {
    set deck [variant [case_deck good] "echo qcrit Y a1 = 2.5e-15\n" ""]
    pool_failure [scratch pool-fail-3] [variant $deck "amber_done 6" "amber_done 5"]
} -match glob -result "*case: no qcrit line for Y a1 (run folder *)"

test pool-fail-4 {a missing bracket line fails the job} -body {
    set deck [variant [case_deck good] "echo bracket Y a1 = 2.4e-15 2.6e-15 5\n" ""]
    pool_failure [scratch pool-fail-4] [variant $deck "amber_done 6" "amber_done 5"]
} -match glob -result "*case: no bracket line for Y a1 (run folder *)"

test pool-fail-5 {a duplicate qcrit line fails the job} -body {
    pool_failure [scratch pool-fail-5] [variant [case_deck good] "echo amber_done 6" \
            "echo qcrit Y a1 = 2.6e-15\necho amber_done 7"]
} -match glob -result "*case: qcrit Y a1 appears twice (run folder *)"

test pool-fail-6 {a duplicate bracket line fails the job} -body {
    pool_failure [scratch pool-fail-6] [variant [case_deck good] "echo amber_done 6" \
            "echo bracket Y a1 = 2.4e-15 2.6e-15 5\necho amber_done 7"]
} -match glob -result "*case: bracket Y a1 appears twice (run folder *)"

test pool-fail-7 {an unexpected pair fails the job} -body {
    pool_failure [scratch pool-fail-7] [variant [case_deck good] "echo amber_done 6" \
            "echo qcrit Y a2 = 3e-15\necho bracket Y a2 = 2.9e-15 3.1e-15 5\necho amber_done 8"]
} -match glob -result "*case: unexpected pair Y a2 (run folder *)"

test pool-fail-8 {a missing amber_done line fails the job} -body {
    pool_failure [scratch pool-fail-8] [variant [case_deck good] "echo amber_done 6\n" ""]
} -match glob -result "*case: amber_done is missing (run folder *)"

test pool-fail-9 {an amber_done count one above fails the job} -body {
    pool_failure [scratch pool-fail-9] [variant [case_deck good] "amber_done 6" "amber_done 7"]
} -match glob -result "*case: amber_done says 7 but 6 record lines were printed (run folder *)"

test pool-fail-10 {an amber_done count one below fails the job} -body {
    pool_failure [scratch pool-fail-10] [variant [case_deck good] "amber_done 6" "amber_done 5"]
} -match glob -result "*case: amber_done says 5 but 6 record lines were printed (run folder *)"

test pool-fail-11 {a second amber_done line fails the job} -body {
    pool_failure [scratch pool-fail-11] [variant [case_deck good] "echo amber_done 6" \
            "echo amber_done 6\necho amber_done 6"]
} -match glob -result "*case: amber_done appears twice (run folder *)"

test pool-fail-12 {an unparsable qcrit value fails the job} -body {
    pool_failure [scratch pool-fail-12] [variant [case_deck good] {$&q_y_a0} 1.2.3]
} -match glob -result "*case: value '1.2.3' is not a number in line 'qcrit Y a0 = 1.2.3' (run folder *)"

test pool-fail-13 {a value past the largest double fails the job} -body {
    pool_failure [scratch pool-fail-13] [variant [case_deck good] "qcrit Y a1 = 2.5e-15" "qcrit Y a1 = 1e309"]
} -match glob -result "*case: value '1e309' is not a number in line 'qcrit Y a1 = 1e309' (run folder *)"

test pool-fail-14 {a none low end of a bracket fails the job} -body {
    pool_failure [scratch pool-fail-14] [variant [case_deck good] "a0 = 5e-13 none 0" "a0 = none none 0"]
} -match glob -result "*case: value 'none' is not a number in line 'bracket N1+N2 a0 = none none 0' (run folder *)"

test pool-fail-15 {a fractional step count fails the job} -body {
    pool_failure [scratch pool-fail-15] [variant [case_deck good] "2.6e-15 5" "2.6e-15 5.5"]
} -match glob -result "*case: count '5.5' is not a whole number in line 'bracket Y a1 = 2.4e-15 2.6e-15 5.5' (run folder *)"

test pool-fail-16 {a qcrit line without a value fails the job} -body {
    pool_failure [scratch pool-fail-16] [variant [case_deck good] "qcrit Y a1 = 2.5e-15" "qcrit Y a1 ="]
} -match glob -result "*case: cannot parse the line 'qcrit Y a1 =' (run folder *)"

test pool-fail-17 {a none qcrit with a numeric bracket high end fails the job} -body {
    pool_failure [scratch pool-fail-17] [variant [case_deck good] "a0 = 5e-13 none 0" "a0 = 5e-13 6e-13 0"]
} -match glob -result "*case: qcrit N1+N2 a0 is 'none' but its bracket ends at '6e-13' (run folder *)"

test pool-fail-18 {a numeric qcrit with a none bracket high end fails the job} -body {
    pool_failure [scratch pool-fail-18] [variant [case_deck good] "2.4e-15 2.6e-15 5" "2.4e-15 none 5"]
} -match glob -result "*case: qcrit Y a1 is '2.5e-15' but its bracket ends at 'none' (run folder *)"

test pool-fail-19 {a missing ngspice fails every job} -setup {
    set saved_path $env(PATH)
} -body {
    set dir [scratch pool-fail-19]
    file mkdir [file join $dir bin]
    file link -symbolic [file join $dir bin sha256sum] [auto_execok sha256sum]
    set env(PATH) [file join $dir bin]
    pool_failure $dir [case_deck good]
} -cleanup {
    set env(PATH) $saved_path
} -match glob -result "*case: ngspice was not found on PATH (run folder *)"

test pool-fail-20 {a failed job reports the failed event} -body {
    set dir [scratch pool-fail-20]
    set deck [variant [case_deck good] "amber_done 6" "amber_done 7"]
    catch {pool_run $dir [list [job $deck case]]}
    lmap event $::events {lrange $event 0 1}
} -result {{started case} {failed case}}

puts "pool: refused jobs and options"

test pool-refuse-1 {a deck without the num_threads line is refused before it runs} -body {
    set dir [scratch pool-refuse-1]
    set deck [variant [case_deck good] "*spiceinit set num_threads=1\n" ""]
    list [catch {pool_run $dir [list [job $deck nothreads]]} message] $message \
            [glob -nocomplain -directory [file join $dir run] *]
} -result {1 {pool: deck of job 'nothreads' lacks the header line '*spiceinit set num_threads=1'} {}}

test pool-refuse-2 {a deck with two threads is refused} -body {
    set deck [variant [case_deck good] "num_threads=1" "num_threads=2"]
    pool_run [scratch pool-refuse-2] [list [job $deck twothreads]]
} -returnCodes error -result {pool: deck of job 'twothreads' sets num_threads=2, but every ngspice run must use one thread}

test pool-refuse-3 {a num_threads line below the header is not counted} -body {
    set deck [variant [case_deck good] "*spiceinit set num_threads=1\n" ""]
    set deck [variant $deck "v1 a 0 1\n" "v1 a 0 1\n*spiceinit set num_threads=1\n"]
    pool_run [scratch pool-refuse-3] [list [job $deck late]]
} -returnCodes error -result {pool: deck of job 'late' lacks the header line '*spiceinit set num_threads=1'}

test pool-refuse-4 {a job without records is refused} -body {
    pool_run [scratch pool-refuse-4] [list [dict create deck [case_deck good] label bare]]
} -returnCodes error -result {pool: job 0 has no 'records'}

test pool-refuse-5 {a job with an empty record list is refused} -body {
    pool_run [scratch pool-refuse-5] [list [dict create deck [case_deck good] records {} label empty]]
} -returnCodes error -result {pool: job 'empty' declares no record names}

test pool-refuse-6 {a malformed record name is refused} -body {
    set deck [case_deck good]
    lmap names {{qcrit 2nd} {qcrit bra-cket} {qcrit amber_done} {qcrit end} "qcrit \{"} {
        set dir [scratch pool-refuse-6]
        list [catch {pool_run $dir [list [dict create deck $deck records $names label odd]]} message] $message \
                [glob -nocomplain -directory [file join $dir run] *]
    }
} -result {{1 {pool: job 'odd' has a malformed record name '2nd'} {}} {1 {pool: job 'odd' has a malformed record name 'bra-cket'} {}} {1 {pool: job 'odd' has a malformed record name 'amber_done'} {}} {1 {pool: job 'odd' has a malformed record name 'end'} {}} {1 {pool: job 'odd' declares no record names} {}}}

test pool-refuse-7 {a record name given twice is refused} -body {
    pool_run [scratch pool-refuse-7] [list [dict create deck [case_deck good] records {qcrit bracket qcrit} label twice]]
} -returnCodes error -result {pool: job 'twice' declares the record name 'qcrit' twice}

test pool-refuse-8 {a job that is not a dict is refused} -body {
    pool_run [scratch pool-refuse-8] [list {deck}]
} -returnCodes error -result {pool: job 0 is not a dict}

test pool-refuse-9 {-jobs 0 is refused} -body {
    pool_run [scratch pool-refuse-9] [list [job [case_deck good] good]] -jobs 0
} -returnCodes error -result {pool: -jobs must be a whole number of at least 1, got '0'}

test pool-refuse-10 {an unknown option is refused} -body {
    pool_run [scratch pool-refuse-10] [list [job [case_deck good] good]] -threads 2
} -returnCodes error -result {pool: unknown option '-threads', expected -jobs, -cache, -runs, -progress or -failed}

# Fail on every progress event
proc broken_progress {args} {
    error broken
}

test pool-refuse-11 {a failing progress command is reported after the runs} -body {
    set dir [scratch pool-refuse-11]
    set deck [case_deck good]
    list [catch {amber::pool::run [list [job $deck good]] -jobs 1 -cache [file join $dir cache] \
            -runs [file join $dir run] -progress broken_progress} message] $message \
            [file isfile [file join $dir cache [amber::pool::key $deck] result]]
} -result {1 {pool: the progress command failed: broken} 1}

test pool-refuse-12 {a check that is not a command prefix is refused before anything runs} -body {
    set deck [case_deck good]
    lmap check [list "amber::qcrit::check \{" {}] {
        set dir [scratch pool-refuse-12]
        list [catch {pool_run $dir [list [dict create deck $deck records {qcrit bracket} check $check label odd]]} message] \
                $message [glob -nocomplain -directory [file join $dir run] *]
    }
} -result {{1 {pool: job 'odd' has a check that is not a command prefix} {}} {1 {pool: job 'odd' has a check that is not a command prefix} {}}}

test pool-refuse-13 {jobs that share a deck but declare other records are refused} -body {
    set deck [case_deck good]
    pool_run [scratch pool-refuse-13] [list [job $deck first] \
            [dict create deck $deck records {qcrit bracket} label second]]
} -returnCodes error -result {pool: job 'second' runs the deck of job 'first' but declares other records}

test pool-refuse-14 {jobs that share a deck and list the same records in another order are not refused and run it once} -body {
    set deck [case_deck good]
    set dir [scratch pool-refuse-14]
    set results [pool_run $dir [list [job $deck first] \
            [dict create deck $deck records {charge qcrit bracket} label second]]]
    list [llength [lsearch -all -index 0 $::events started]] \
            [expr {[dict get [lindex $results 0] records] eq [dict get [lindex $results 1] records]}]
} -result {1 1}

puts "pool: expected pairs through the Qcrit check"

test pool-expect-1 {a job with an empty expect fails in the Qcrit check} -body {
    set job [dict create deck [case_deck good] label case records {qcrit bracket charge} \
            check {amber::qcrit::check {}}]
    list [catch {pool_run [scratch pool-expect-1] [list $job]} message] $message
} -match glob -result {1 {pool: 1 of 1 jobs failed
  case: no (strike, state) pair is expected (run folder *)}}

test pool-expect-2 {a malformed expected pair fails in the Qcrit check} -body {
    pool_failure [scratch pool-expect-2] [case_deck good] {{Y a0} {Y}}
} -match glob -result "*case: malformed expected pair 'Y' (run folder *)"

test pool-expect-3 {an expected pair given twice fails in the Qcrit check} -body {
    pool_failure [scratch pool-expect-3] [case_deck good] {{Y a0} {Y a0}}
} -match glob -result "*case: the pair 'Y a0' is expected twice (run folder *)"

puts "pool: parallel runs"

test pool-parallel-1 {-jobs 2 keeps at most two runs going and returns results in job order} -body {
    set dir [scratch pool-parallel-1]
    set jobs {}
    set keys {}
    foreach index {1 2 3 4} {
        set deck [variant [case_deck good] "* pool case with three strikes" "* pool case $index"]
        lappend jobs [job $deck deck$index]
        lappend keys [amber::pool::key $deck]
    }
    set results [pool_run $dir $jobs -jobs 2]
    list [most_running $::events] [expr {[lmap result $results {dict get $result key}] eq $keys}] \
            [llength [lsearch -all -index 0 $::events finished]]
} -result {2 1 4}

test pool-parallel-2 {two failing jobs among good ones are both named and the good ones are cached} -body {
    set dir [scratch pool-parallel-2]
    set jobs {}
    set good_keys {}
    foreach index {1 2 3 4} {
        set deck [variant [case_deck good] "* pool case with three strikes" "* pool case $index"]
        lappend jobs [job $deck deck$index]
        lappend good_keys [amber::pool::key $deck]
    }
    set broken [variant [case_deck good] "echo amber_done 6\n" ""]
    set jobs [linsert $jobs 1 [job $broken nodone]]
    lappend jobs [job [case_deck error] errorline {{Y a0}}]
    set code [catch {pool_run $dir $jobs -jobs 2} message]
    set cached [lmap key $good_keys {file isfile [file join $dir cache $key result]}]
    set nodone [file join $dir run [amber::pool::key $broken]]
    set errorline [file join $dir run [amber::pool::key [case_deck error]]]
    list $code $cached [most_running $::events] [regexp -all -line {^  } $message] \
            [string match "pool: 2 of 6 jobs failed\n  nodone: amber_done is missing (run folder $nodone)\n  errorline: ngspice reported 'Error: *' (run folder $errorline)" $message]
} -result {1 {1 1 1 1} 2 2 1}

puts "pool: charge lines"

# Add echo lines to the good deck and count them in its done line
proc charge_deck {lines} {
    set echoes [join [lmap line $lines {string cat "echo " $line}] \n]
    return [variant [case_deck good] "echo amber_done 6" "$echoes\necho amber_done [expr {6 + [llength $lines]}]"]
}

test pool-charge-1 {charge lines beside numeric qcrit values parse into the charge dict} -body {
    set dir [scratch pool-charge-1]
    set deck [charge_deck {{charge Y a0 = 1.0061e-14} {charge Y a1 = 2.49E-15}}]
    set result [lindex [pool_run $dir [list [job $deck charged]]] 0]
    list [lsort [dict keys [amber::pool::records $result charge]]] \
            [expr {[number $result charge {Y a0}] == 1.0061e-14}] \
            [expr {[number $result charge {Y a1}] == 2.49e-15}] [dict get $result done]
} -result {{{Y a0} {Y a1}} 1 1 8}

test pool-charge-2 {charge lines survive a cache round trip} -body {
    set dir [scratch pool-charge-2]
    set deck [charge_deck {{charge Y a0 = 1.0061e-14} {charge Y a1 = 2.49E-15}}]
    set first [lindex [pool_run $dir [list [job $deck charged]]] 0]
    set second [lindex [pool_run $dir [list [job $deck charged]]] 0]
    set entry [amber::pool::read_entry [dict get $first dir]]
    set stored [lsearch -all -inline -glob [split [slurp [file join [dict get $first dir] result]] \n] {charge *}]
    list [dict get $second cached] [expr {[dict get $second records] eq [dict get $first records]}] \
            [expr {[dict get $entry records] eq [dict get $first records]}] $stored
} -result {1 1 1 {{charge Y a0 = 1.0061e-14} {charge Y a1 = 2.49E-15}}}

test pool-charge-3 {a deck without charge lines gives an empty charge dict} -body {
    set result [lindex [pool_run [scratch pool-charge-3] [list [job [case_deck good] good]]] 0]
    amber::pool::records $result charge
} -result {}

test pool-charge-4 {a charge line for a none qcrit fails the job} -body {
    pool_failure [scratch pool-charge-4] [charge_deck {{charge N1+N2 a0 = 5e-13}}]
} -match glob -result "*case: charge N1+N2 a0 has no measured qcrit beside it (run folder *)"

test pool-charge-5 {a duplicate charge line fails the job} -body {
    pool_failure [scratch pool-charge-5] [charge_deck {{charge Y a0 = 1.0061e-14} {charge Y a0 = 1.0061e-14}}]
} -match glob -result "*case: charge Y a0 appears twice (run folder *)"

test pool-charge-6 {an unparsable charge value fails the job} -body {
    pool_failure [scratch pool-charge-6] [charge_deck {{charge Y a0 = 1.0.61e-14}}]
} -match glob -result "*case: value '1.0.61e-14' is not a number in line 'charge Y a0 = 1.0.61e-14' (run folder *)"

test pool-charge-7 {a none charge value fails the job} -body {
    pool_failure [scratch pool-charge-7] [charge_deck {{charge Y a1 = none}}]
} -match glob -result "*case: value 'none' is not a number in line 'charge Y a1 = none' (run folder *)"

test pool-charge-8 {a charge line without a value fails the job} -body {
    pool_failure [scratch pool-charge-8] [charge_deck {{charge Y a1 =}}]
} -match glob -result "*case: cannot parse the line 'charge Y a1 =' (run folder *)"

test pool-charge-9 {a charge for an unexpected pair fails the job} -body {
    pool_failure [scratch pool-charge-9] [charge_deck {{charge Y a2 = 3e-15}}]
} -match glob -result "*case: unexpected pair Y a2 (run folder *)"

test pool-charge-10 {a cached charge without its qcrit is an error naming the entry} -body {
    damaged_entry pool-charge-10 {add_result_lines {{charge Y a2 = 3e-15}}}
} -match glob -result {1 {AMBER POOL} 1 read 1 0 {*does not match job 'good': unexpected pair Y a2}}

test pool-charge-11 {a cached charge beside a none qcrit is an error naming the entry} -body {
    damaged_entry pool-charge-11 {add_result_lines {{charge N1+N2 a0 = 5e-13}}}
} -match glob -result {1 {AMBER POOL} 1 read 1 0 {*does not match job 'good': charge N1+N2 a0 has no measured qcrit beside it}}

test pool-charge-12 {a cached charge with a bad number is an error naming the entry} -body {
    damaged_entry pool-charge-12 {add_result_lines {{charge Y a0 = 1.0.61e-14}}}
} -match glob -result {1 {AMBER POOL} 1 same 1 0 {*value '1.0.61e-14' is not a number*}}

test pool-charge-13 {a cached charge given twice is an error naming the entry} -body {
    damaged_entry pool-charge-13 {add_result_lines {{charge Y a0 = 1.0061e-14} {charge Y a0 = 1.0061e-14}}}
} -match glob -result {1 {AMBER POOL} 1 same 1 0 {*is broken: charge Y a0 appears twice}}

puts "pool: generic records"

set generic_deck [case_deck generic]

# Build one job of the generic case
proc generic_job {deck args} {
    return [dict create deck $deck label generic records {flag span} {*}$args]
}

# Remember the records that a check was given
proc keep_records {records} {
    set ::kept $records
}

# Refuse every result
proc refuse_span {reason records} {
    error $reason
}

test pool-generic-1 {a job without a check is accepted and zero keys and several values parse} -body {
    set result [lindex [pool_run [scratch pool-generic-1] [list [generic_job $generic_deck]]] 0]
    list [dict get $result records] [dict get $result done] [amber::pool::records $result flag] \
            [amber::pool::records $result span] [amber::pool::records $result other]
} -result {{{flag {} 1} {span {lo hi} {2.5e-9 1 none}}} 2 {{} 1} {{lo hi} {2.5e-9 1 none}} {}}

test pool-generic-2 {lines under names the job does not declare, the meas result among them, are ignored} -body {
    set result [lindex [pool_run [scratch pool-generic-2] [list [generic_job $generic_deck]]] 0]
    set log [split [slurp [file join [dict get $result dir] out.log]] \n]
    list [llength [lsearch -all -regexp $log {^au_x\s+=\s+1\.0+e\+00$}]] [lsearch -all -inline $log {other *}] \
            [lsort -unique [lmap record [dict get $result records] {lindex $record 0}]]
} -result {1 {{other lo = 1}} {flag span}}

test pool-generic-3 {a none value in a generic record is kept as none and converts to none} -body {
    set result [lindex [pool_run [scratch pool-generic-3] [list [generic_job $generic_deck]]] 0]
    set values [dict get [amber::pool::records $result span] {lo hi}]
    list [lindex $values 2] [lmap text $values {amber::pool::value $text}]
} -result {none {2.5e-9 1.0 none}}

test pool-generic-4 {a repeated name with the same keys fails and with other keys does not} -body {
    set twice [variant $generic_deck "echo flag = 1\n" "echo flag = 1\necho flag = 2\n"]
    set other [variant $generic_deck "echo flag = 1\n" "echo flag = 1\necho span lo = 3\n"]
    set other [variant $other "amber_done 2" "amber_done 3"]
    set result [lindex [pool_run [scratch pool-generic-4] [list [generic_job $other]]] 0]
    set code [catch {pool_run [scratch pool-generic-4-twice] [list [generic_job $twice]]} message]
    list $code [string match "*generic: flag appears twice (run folder *)" $message] \
            [dict keys [amber::pool::records $result span]]
} -result {1 1 {lo {lo hi}}}

test pool-generic-5 {a count of only the qcrit lines fails the job} -body {
    pool_failure [scratch pool-generic-5] [variant [case_deck good] "amber_done 6" "amber_done 3"]
} -match glob -result "*case: amber_done says 3 but 6 record lines were printed (run folder *)"

test pool-generic-6 {malformed lines under a declared name fail the job} -body {
    lmap {from to} {
        "echo flag = 1" "echo flag =1"
        "echo flag = 1" "echo flag ="
        "echo flag = 1" "echo flag a=b = 1"
        "echo flag = 1" "echo flag = 1 nan"
        "echo flag = 1" "echo flag = 1 +inf"
        "echo amber_done 2" "echo amber_done 2.0"
        "echo amber_done 2" "echo amber_done"
    } {
        set dir [scratch pool-generic-6]
        catch {pool_run $dir [list [generic_job [variant $::generic_deck $from $to]]]} message
        regsub { \(run folder .*} [lindex [split $message \n] 1] {}
    }
} -result {{  generic: cannot parse the line 'flag =1'} {  generic: cannot parse the line 'flag ='} {  generic: cannot parse the line 'flag a=b = 1'} {  generic: value 'nan' is not a number in line 'flag = 1 nan'} {  generic: value '+inf' is not a number in line 'flag = 1 +inf'} {  generic: count '2.0' is not a whole number in line 'amber_done 2.0'} {  generic: cannot parse the line 'amber_done'}}

test pool-generic-7 {the check is called with the parsed records and its error fails the job with its reason} -body {
    set dir [scratch pool-generic-7]
    set ::kept {}
    set result [lindex [pool_run $dir [list [generic_job $generic_deck check keep_records]]] 0]
    set kept $::kept
    set deck [variant $generic_deck "* pool case with generic records" "* pool case refused"]
    set code [catch {pool_run $dir [list [generic_job $deck check {refuse_span {span is too wide}}]]} message]
    list [expr {$kept eq [dict get $result records]}] $code \
            [string match "pool: 1 of 1 jobs failed\n  generic: span is too wide (run folder *)" $message] \
            [file exists [file join $dir cache [amber::pool::key $deck]]]
} -result {1 1 1 0}

test pool-generic-8 {a check that refuses a cache entry is an error naming the entry} -body {
    set dir [scratch pool-generic-8]
    pool_run $dir [list [generic_job $generic_deck]]
    set entry [file join $dir cache [amber::pool::key $generic_deck]]
    list [catch {pool_run $dir [list [generic_job $generic_deck check {refuse_span {span is too wide}}]]} message] \
            [expr {$message eq "pool: cache entry $entry does not match job 'generic': span is too wide"}] \
            [llength [lsearch -all -index 0 $::events started]]
} -result {1 1 0}

puts "pool: values"

test pool-value-1 {printed values convert to the same doubles as Python reads} -body {
    set texts {1.00586E-14 -.5e3 +7. 2.5e-15 0 1.7976931348623157e308 4.9e-324 -0.000125}
    set theirs [python_check {
import sys
print(" ".join(repr(float(text)) for text in sys.argv[1:]))
} {*}$texts]
    list [lmap text $texts their $theirs {expr {[amber::pool::value $text] == $their}}] [amber::pool::value none]
} -result {{1 1 1 1 1 1 1 1} none}

test pool-value-2 {values past the largest double and text that is not a number are refused} -body {
    lmap text {1.8e308 -1.8e308 nan inf 1.2.3 {} 0x10 1e NONE} {
        list [catch {amber::pool::value $text} message options] [dict get $options -errorcode] $message
    }
} -result {{1 {AMBER POOL} {pool: value '1.8e308' is not a number}} {1 {AMBER POOL} {pool: value '-1.8e308' is not a number}} {1 {AMBER POOL} {pool: value 'nan' is not a number}} {1 {AMBER POOL} {pool: value 'inf' is not a number}} {1 {AMBER POOL} {pool: value '1.2.3' is not a number}} {1 {AMBER POOL} {pool: value '' is not a number}} {1 {AMBER POOL} {pool: value '0x10' is not a number}} {1 {AMBER POOL} {pool: value '1e' is not a number}} {1 {AMBER POOL} {pool: value 'NONE' is not a number}}}

puts "pool: models link"

set probe_deck {* models link probe
*spiceinit set ngbehavior=hsa
*spiceinit set num_threads=1
.include "models/MODEL"
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vd d 0 1.8
vg g 0 1.8
.control
op
let au_id = -i(vd)
echo probe = $&au_id
echo amber_done 1
.endc
.end
}

# Return whether a path exists, a dangling link included
proc present {path} {
    return [expr {![catch {file lstat $path status}]}]
}

test pool-link-1 {a deck reads the flattened models through the models link, and its cache entry holds no link} -body {
    set dir [scratch pool-link-1]
    amber::kit::flatten tt_mm [amber::path build models]
    set deck [string map {MODEL sky130_tt_mm.spice} $probe_deck]
    set result [lindex [pool_run $dir [list [dict create deck $deck label probe records probe]]] 0]
    set current [lindex [dict get [amber::pool::records $result probe] {}] 0]
    list [dict get $result cached] [expr {$current > 1e-5 && $current < 1e-3}] \
        [present [file join [dict get $result dir] models]] [present [file join $dir run]/[dict get $result key]]
} -result {0 1 0 0}

test pool-link-2 {a deck whose model file is missing fails, and its run folder keeps no link} -body {
    set dir [scratch pool-link-2]
    set deck [string map {MODEL absent.spice} $probe_deck]
    set key [amber::pool::key $deck]
    list [catch {pool_run $dir [list [dict create deck $deck label probe records probe]]} message] \
        [string match "*probe: ngspice reported 'Error: Could not find include file models/absent.spice'*" $message] \
        [present [file join $dir run $key models]] [present [file join $dir cache $key]]
} -result {1 1 0 0}

cleanupTests
