# ngspice job pool and result cache
package require sha256

namespace eval amber::pool {
    variable calls 0
    variable word {[A-Za-z0-9_.]+}
    variable strike {[A-Za-z0-9_.]+(?:\+[A-Za-z0-9_.]+)?}
    variable number {[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable count {[0-9]{1,9}}
}

# Raise a pool error
proc amber::pool::Fail {message} {
    return -code error -errorcode {AMBER POOL} "pool: $message"
}

# Reject a run or an entry with a reason
proc amber::pool::Reject {reason} {
    return -code error -errorcode {AMBER POOL REJECT} $reason
}

# Return the cache key of a deck
proc amber::pool::key {text} {
    return [sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# Write text exactly as given
proc amber::pool::WriteText {path text} {
    set chan [open $path w]
    fconfigure $chan -translation lf -encoding utf-8
    puts -nonewline $chan $text
    close $chan
}

# Read text exactly as stored
proc amber::pool::ReadText {path} {
    set chan [open $path r]
    fconfigure $chan -translation lf -encoding utf-8
    set text [read $chan]
    close $chan
    return $text
}

# Count the cores of this machine
proc amber::pool::Cores {} {
    if {![catch {ReadText /proc/cpuinfo} text]} {
        set cores [regexp -all -line {^processor\s*:} $text]
        if {$cores > 0} {
            return $cores
        }
    }
    if {![catch {exec nproc} output]} {
        set output [string trim $output]
        if {[string is integer -strict $output] && $output > 0} {
            return $output
        }
    }
    Fail "cannot count the cores from /proc/cpuinfo or nproc, so give -jobs"
}

# Find ngspice on the search path
proc amber::pool::Ngspice {} {
    global env
    if {![info exists env(PATH)]} {
        return ""
    }
    foreach folder [split $env(PATH) :] {
        if {$folder eq ""} {
            continue
        }
        set program [file join $folder ngspice]
        if {[file isfile $program] && [file executable $program]} {
            return $program
        }
    }
    return ""
}

# Collect the .spiceinit lines from the deck header
proc amber::pool::Spiceinit {deck} {
    set settings {}
    set index 0
    foreach line [split $deck \n] {
        set line [string trimright $line \r]

        # Treat the title line as header whatever it holds
        if {$index > 0 && [string index $line 0] ne "*"} {
            break
        }
        incr index
        if {[regexp {^\*spiceinit\s+(\S.*?)\s*$} $line -> setting]} {
            lappend settings $setting
        }
    }
    return $settings
}

# Refuse a deck that does not pin ngspice to one thread
proc amber::pool::CheckThreads {label settings} {
    set single 0
    foreach setting $settings {
        if {[regexp {^set\s+num_threads\s*=\s*(.*)$} $setting -> threads]} {
            if {$threads ne "1"} {
                Fail "deck of job '$label' sets num_threads=$threads, but every ngspice run must use one thread"
            }
            set single 1
        }
    }
    if {!$single} {
        Fail "deck of job '$label' lacks the header line '*spiceinit set num_threads=1'"
    }
}

# Check the expected pairs of a job
proc amber::pool::CheckExpect {label expect} {
    variable word
    variable strike
    if {[catch {llength $expect} size] || $size == 0} {
        Fail "job '$label' expects no (strike, state) pairs"
    }
    set seen {}
    foreach pair $expect {
        if {[catch {llength $pair} size] || $size != 2
                || ![regexp "^${strike}\$" [lindex $pair 0]]
                || ![regexp "^${word}\$" [lindex $pair 1]]} {
            Fail "job '$label' has a malformed expected pair '$pair'"
        }
        if {[dict exists $seen [list {*}$pair]]} {
            Fail "job '$label' expects the pair '$pair' twice"
        }
        dict set seen [list {*}$pair] 1
    }
    return [dict keys $seen]
}

# Check one number as printed by ngspice
proc amber::pool::Value {text line allowNone} {
    variable number
    if {$allowNone && $text eq "none"} {
        return $text
    }
    if {![regexp "^${number}\$" $text] || [scan $text %g value] != 1
            || !(abs($value) <= 1.7976931348623157e308)} {
        Reject "value '$text' is not a number in line '$line'"
    }
    return $text
}

# Check one step or line count
proc amber::pool::Count {text line} {
    variable count
    if {![regexp "^${count}\$" $text]} {
        Reject "count '$text' is not a whole number in line '$line'"
    }
    return $text
}

# Turn ngspice output into result records
proc amber::pool::Analyse {lines status} {
    variable word
    variable strike

    # Stop at the first line that reports an error
    foreach line $lines {
        if {[regexp -nocase {\merror\M} $line]} {
            Reject "ngspice reported '[string trim $line]'"
        }
    }
    if {$status ne ""} {
        Reject $status
    }

    # Parse the lines echoed by the deck
    set records {}
    set done {}
    foreach line $lines {
        set line [string trim $line]
        set head [lindex [split $line] 0]
        switch -exact -- $head {
            qcrit {
                if {![regexp "^qcrit\\s+(${strike})\\s+(${word})\\s+=\\s+(\\S+)\$" $line \
                        -> name state value]} {
                    Reject "cannot parse the line '$line'"
                }
                lappend records [list qcrit $name $state [Value $value $line 1]]
            }
            charge {
                if {![regexp "^charge\\s+(${strike})\\s+(${word})\\s+=\\s+(\\S+)\$" $line \
                        -> name state value]} {
                    Reject "cannot parse the line '$line'"
                }
                lappend records [list charge $name $state [Value $value $line 0]]
            }
            bracket {
                if {![regexp "^bracket\\s+(${strike})\\s+(${word})\\s+=\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\$" \
                        $line -> name state low high steps]} {
                    Reject "cannot parse the line '$line'"
                }
                lappend records [list bracket $name $state [Value $low $line 0] \
                        [Value $high $line 1] [Count $steps $line]]
            }
            amber_done {
                if {![regexp {^amber_done\s+(\S+)$} $line -> total]} {
                    Reject "cannot parse the line '$line'"
                }
                if {$done ne ""} {
                    Reject "amber_done appears twice"
                }
                set done [list done [Count $total $line]]
            }
        }
    }
    if {$done eq ""} {
        Reject "amber_done is missing"
    }
    lappend records $done
    return $records
}

# Check that the records agree with each other and with the expected pairs
proc amber::pool::CheckRecords {records {expect {}}} {
    set qcrit {}
    set bracket {}
    set charge {}
    set done {}

    # Index the records and refuse duplicates
    foreach record $records {
        set kind [lindex $record 0]
        set pair [lrange $record 1 2]
        switch -exact -- $kind {
            qcrit -
            bracket -
            charge {
                if {[dict exists [set $kind] $pair]} {
                    Reject "$kind $pair appears twice"
                }
                dict set $kind $pair [lrange $record 3 end]
            }
            done {
                if {$done ne ""} {
                    Reject "done appears twice"
                }
                set done [lindex $record 1]
            }
        }
    }

    # Compare with the expected pairs
    if {[llength $expect] > 0} {
        foreach pair $expect {
            if {![dict exists $qcrit $pair]} {
                Reject "no qcrit line for $pair"
            }
            if {![dict exists $bracket $pair]} {
                Reject "no bracket line for $pair"
            }
        }
        foreach pair [concat [dict keys $qcrit] [dict keys $bracket] [dict keys $charge]] {
            if {$pair ni $expect} {
                Reject "unexpected pair $pair"
            }
        }
    }

    # Pair every qcrit with its bracket
    dict for {pair value} $qcrit {
        if {![dict exists $bracket $pair]} {
            Reject "qcrit $pair has no bracket line"
        }
        set high [lindex [dict get $bracket $pair] 1]
        if {($value eq "none") != ($high eq "none")} {
            Reject "qcrit $pair is '$value' but its bracket ends at '$high'"
        }
    }
    foreach pair [dict keys $bracket] {
        if {![dict exists $qcrit $pair]} {
            Reject "bracket $pair has no qcrit line"
        }
    }

    # Allow a charge line only beside a measured Qcrit
    foreach pair [dict keys $charge] {
        if {![dict exists $qcrit $pair] || [dict get $qcrit $pair] eq "none"} {
            Reject "charge $pair has no measured qcrit beside it"
        }
    }

    # Compare the done count
    if {$done eq ""} {
        Reject "the done count is missing"
    }
    if {[scan $done %d] != [dict size $qcrit]} {
        Reject "amber_done says $done but [dict size $qcrit] qcrit lines were printed"
    }
}

# Format the result file of an entry
proc amber::pool::ResultText {key records} {
    set text ""
    foreach record $records {
        append text [join $record " "] \n
    }
    append text "end $key" \n
    return $text
}

# Parse the result file of an entry
proc amber::pool::ParseResult {text key} {
    variable word
    variable strike
    set lines [split [string trimright $text \n] \n]

    # Check the end line before anything else
    set last [lindex $lines end]
    if {![regexp {^end\s+(\S+)$} $last -> found]} {
        Reject "the result is truncated (no end line)"
    }
    if {$found ne $key} {
        Reject "the result ends with key $found instead of $key"
    }

    # Parse every other line
    set records {}
    foreach line [lrange $lines 0 end-1] {
        if {[regexp "^qcrit (${strike}) (${word}) (\\S+)\$" $line -> name state value]} {
            lappend records [list qcrit $name $state [Value $value $line 1]]
        } elseif {[regexp "^charge (${strike}) (${word}) (\\S+)\$" $line -> name state value]} {
            lappend records [list charge $name $state [Value $value $line 0]]
        } elseif {[regexp "^bracket (${strike}) (${word}) (\\S+) (\\S+) (\\S+)\$" $line \
                -> name state low high steps]} {
            lappend records [list bracket $name $state [Value $low $line 0] \
                    [Value $high $line 1] [Count $steps $line]]
        } elseif {[regexp {^done (\S+)$} $line -> total]} {
            lappend records [list done [Count $total $line]]
        } else {
            Reject "cannot parse the line '$line'"
        }
    }
    return $records
}

# Convert a stored number
proc amber::pool::Number {text} {
    if {$text eq "none"} {
        return none
    }
    scan $text %g value
    return $value
}

# Build the result dict of a job
proc amber::pool::Entry {key cached dir records} {
    set qcrit {}
    set bracket {}
    set charge {}
    set done 0
    foreach record $records {
        switch -exact -- [lindex $record 0] {
            qcrit {
                lassign $record - name state value
                dict set qcrit [list $name $state] [Number $value]
            }
            bracket {
                lassign $record - name state low high steps
                dict set bracket [list $name $state] \
                        [list [Number $low] [Number $high] [scan $steps %d]]
            }
            charge {
                lassign $record - name state value
                dict set charge [list $name $state] [Number $value]
            }
            done {
                set done [scan [lindex $record 1] %d]
            }
        }
    }
    return [dict create key $key cached $cached dir $dir qcrit $qcrit \
            bracket $bracket charge $charge done $done]
}

# Read and check the records of a cache entry
proc amber::pool::ReadRecords {dir} {
    set key [file tail $dir]
    foreach name {deck.sp out.log result} {
        if {![file isfile [file join $dir $name]]} {
            Fail "cache entry $dir lacks $name"
        }
    }
    if {[catch {ReadText [file join $dir result]} text]} {
        Fail "cannot read cache entry $dir: $text"
    }
    if {[catch {
        set records [ParseResult $text $key]
        CheckRecords $records
    } reason]} {
        Fail "cache entry $dir is broken: $reason"
    }
    return $records
}

# Return the result dict of a cache entry
proc amber::pool::read_entry {dir} {
    set dir [file normalize $dir]
    set records [ReadRecords $dir]
    return [Entry [file tail $dir] 1 $dir $records]
}

# Report progress to the caller
proc amber::pool::Progress {id event label key} {
    upvar #0 [namespace current]::call$id state
    if {$state(progress) eq ""} {
        return
    }
    if {[catch {uplevel #0 [linsert $state(progress) end $event $label $key]} message]} {
        if {$state(callback) eq ""} {
            set state(callback) $message
        }
    }
}

# Start one run in its own folder
proc amber::pool::Start {id key} {
    upvar #0 [namespace current]::call$id state
    set first [lindex $state(jobs,$key) 0]
    set label [dict get $state(job,$first) label]
    set deck [dict get $state(job,$first) deck]
    set dir [file join $state(runs) $key]

    # Prepare the run folder
    if {[catch {
        file delete -force $dir
        file mkdir $dir
        WriteText [file join $dir deck.sp] $deck
        WriteText [file join $dir .spiceinit] [join [Spiceinit $deck] \n]\n
    } message]} {
        Record $id $key "cannot prepare the run folder: $message"
        return
    }
    if {$state(ngspice) eq ""} {
        Record $id $key "ngspice was not found on PATH"
        return
    }

    # Start ngspice inside the run folder so it reads the local .spiceinit
    set home [pwd]
    if {[catch {
        cd $dir
        set chan [open |[list $state(ngspice) -b deck.sp < /dev/null 2>@1] r]
    } message]} {
        cd $home
        Record $id $key "cannot start ngspice: $message"
        return
    }
    cd $home
    fconfigure $chan -blocking 0 -translation auto
    set state(lines,$key) {}
    incr state(running)
    Progress $id started $label $key
    fileevent $chan readable [list [namespace current]::Readable $id $key $chan]
}

# Read the lines a run has printed so far
proc amber::pool::ReadLines {chan name} {
    upvar 1 $name lines
    while {[gets $chan line] >= 0} {
        lappend lines $line
    }
    return [eof $chan]
}

# Collect output and finish the run at end of file
proc amber::pool::Readable {id key chan} {
    upvar #0 [namespace current]::call$id state
    set status ""
    if {[catch {ReadLines $chan state(lines,$key)} ended]} {
        set status "cannot read the ngspice output: $ended"
    } elseif {!$ended} {
        return
    }

    # Close in blocking mode so the exit status is collected
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    if {[catch {close $chan} message options] && $status eq ""} {
        set code [dict get $options -errorcode]
        switch -exact -- [lindex $code 0] {
            CHILDSTATUS {
                set status "ngspice exited with status [lindex $code 2]"
            }
            CHILDKILLED {
                set status "ngspice was killed by [lindex $code 2]"
            }
            default {
                set status "ngspice failed: $message"
            }
        }
    }
    incr state(running) -1
    Finish $id $key $state(lines,$key) $status
    unset state(lines,$key)
    set state(wake) 1
}

# Check a finished run and move it into the cache
proc amber::pool::Finish {id key lines status} {
    upvar #0 [namespace current]::call$id state
    set dir [file join $state(runs) $key]
    set entry [file join $state(cache) $key]
    if {[catch {
        WriteText [file join $dir out.log] [join $lines \n]\n
        set records [Analyse $lines $status]
        foreach index $state(jobs,$key) {
            CheckRecords $records [dict get $state(job,$index) expect]
        }

        # Publish the result file, then the whole folder, each with one rename
        set part [file join $dir result.part]
        WriteText $part [ResultText $key $records]
        file rename -force $part [file join $dir result]
        if {[file exists $entry]} {
            ReadRecords $entry
            file delete -force $dir
        } else {
            file rename $dir $entry
        }
    } reason]} {
        Record $id $key [regsub {^pool: } $reason {}]
        return
    }
    foreach index $state(jobs,$key) {
        set state(result,$index) [Entry $key 0 $entry $records]
        Progress $id finished [dict get $state(job,$index) label] $key
    }
}

# Record a failed run against every job that shares its deck
proc amber::pool::Record {id key reason} {
    upvar #0 [namespace current]::call$id state
    set dir [file join $state(runs) $key]
    foreach index $state(jobs,$key) {
        set label [dict get $state(job,$index) label]
        set state(failure,$index) [list $label $dir $reason]
        Progress $id failed $label $key
    }
}

# Run decks through ngspice, using the cache where it can
proc amber::pool::run {jobs args} {
    variable calls

    # Read the options
    set options [dict create -jobs {} -cache [amber::path build cache] \
            -runs [amber::path build run] -progress {}]
    if {[llength $args] % 2 != 0} {
        Fail "options must come in pairs, got '$args'"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            Fail "unknown option '$name', expected -jobs, -cache, -runs or -progress"
        }
        dict set options $name $value
    }
    set limit [dict get $options -jobs]
    if {$limit eq ""} {
        set limit [Cores]
    }
    if {![regexp {^[0-9]{1,6}$} $limit] || [scan $limit %d] < 1} {
        Fail "-jobs must be a whole number of at least 1, got '$limit'"
    }
    set limit [scan $limit %d]
    set cache [file normalize [dict get $options -cache]]
    set runs [file normalize [dict get $options -runs]]

    # Check every job before anything runs
    if {[catch {llength $jobs} total]} {
        Fail "the job list is not a list"
    }
    set checked {}
    set index 0
    foreach job $jobs {
        if {[catch {dict size $job}]} {
            Fail "job $index is not a dict"
        }
        foreach field {deck expect label} {
            if {![dict exists $job $field]} {
                Fail "job $index has no '$field'"
            }
        }
        set label [dict get $job label]
        set deck [dict get $job deck]
        dict set job expect [CheckExpect $label [dict get $job expect]]
        CheckThreads $label [Spiceinit $deck]
        dict set job key [key $deck]
        lappend checked $job
        incr index
    }

    # Set up the state of this call
    set id [incr calls]
    upvar #0 [namespace current]::call$id state
    array set state [list running 0 wake 0 callback {} limit $limit \
            cache $cache runs $runs progress [dict get $options -progress] \
            ngspice {} queue {}]
    try {
        if {[catch {file mkdir $cache $runs} message]} {
            Fail "cannot create the cache or run folder: $message"
        }

        # Take what the cache holds and queue each other deck once
        set index 0
        foreach job $checked {
            set key [dict get $job key]
            set label [dict get $job label]
            set state(job,$index) $job
            set entry [file join $cache $key]
            if {[file exists $entry]} {
                set records [ReadRecords $entry]
                if {[ReadText [file join $entry deck.sp]] ne [dict get $job deck]} {
                    Fail "cache entry $entry holds another deck than job '$label'"
                }
                if {[catch {CheckRecords $records [dict get $job expect]} reason]} {
                    Fail "cache entry $entry does not match job '$label': $reason"
                }
                set state(result,$index) [Entry $key 1 $entry $records]
                Progress $id cached $label $key
            } else {
                if {![info exists state(jobs,$key)]} {
                    lappend state(queue) $key
                }
                lappend state(jobs,$key) $index
            }
            incr index
        }
        if {[llength $state(queue)] > 0} {
            set state(ngspice) [Ngspice]
        }

        # Keep at most the limit of runs going until the queue is empty
        while {$state(running) > 0 || [llength $state(queue)] > 0} {
            while {$state(running) < $limit && [llength $state(queue)] > 0} {
                set key [lindex $state(queue) 0]
                set state(queue) [lrange $state(queue) 1 end]
                Start $id $key
            }
            if {$state(running) > 0} {
                vwait [namespace current]::call${id}(wake)
            }
        }

        # Report every failed job in job order
        set failures {}
        for {set index 0} {$index < $total} {incr index} {
            if {[info exists state(failure,$index)]} {
                lassign $state(failure,$index) label dir reason
                lappend failures "  $label: $reason (run folder $dir)"
            }
        }
        if {[llength $failures] > 0} {
            Fail "[llength $failures] of $total jobs failed\n[join $failures \n]"
        }
        if {$state(callback) ne ""} {
            Fail "the progress command failed: $state(callback)"
        }

        set results {}
        for {set index 0} {$index < $total} {incr index} {
            lappend results $state(result,$index)
        }
        return $results
    } finally {
        unset state
    }
}
