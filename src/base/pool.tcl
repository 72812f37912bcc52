# ngspice job pool and result cache

namespace eval amber::pool {
    variable calls 0
    variable name {[A-Za-z_][A-Za-z0-9_]*}
    variable token {[A-Za-z0-9_.+-]+}
    variable number {[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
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
    if {[catch {
        set chan [open |[list sha256sum -] r+]
        fconfigure $chan -translation binary
        puts -nonewline $chan [encoding convertto utf-8 $text]
        chan close $chan write
        set output [read $chan]
        close $chan
    } message]} {
        catch {close $chan}
        Fail "cannot hash the deck with sha256sum: $message"
    }
    if {![regexp {^([0-9a-f]{64}) } $output -> digest]} {
        Fail "sha256sum printed '$output' instead of a digest"
    }
    return $digest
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

# Count the cores that this process may run on
# nproc honours the CPU affinity mask, which /proc/cpuinfo does not.
proc amber::pool::Cores {} {
    if {[catch {exec nproc} output]} {
        Fail "cannot count the cores with nproc ($output), so give -jobs"
    }
    set output [string trim $output]
    if {![regexp {^[0-9]{1,6}$} $output] || [scan $output %d] < 1} {
        Fail "nproc printed '$output' instead of a core count, so give -jobs"
    }
    return [scan $output %d]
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

# Check the record names and the check command of a job
proc amber::pool::CheckJob {label job} {
    variable name
    set names [dict get $job records]
    if {[catch {llength $names} size] || $size == 0} {
        Fail "job '$label' declares no record names"
    }
    foreach item $names {
        if {![regexp "^${name}\$" $item] || $item in {amber_done end}} {
            Fail "job '$label' has a malformed record name '$item'"
        }
        if {[llength [lsearch -all -exact $names $item]] > 1} {
            Fail "job '$label' declares the record name '$item' twice"
        }
    }
    if {[dict exists $job check] && ([catch {llength [dict get $job check]} size] || $size == 0)} {
        Fail "job '$label' has a check that is not a command prefix"
    }
}

# Convert one printed value to a double or the word none
proc amber::pool::value {text} {
    variable number
    if {$text eq "none"} {
        return none
    }
    if {![regexp "^${number}\$" $text] || [scan $text %g value] != 1
            || !(abs($value) <= 1.7976931348623157e308)} {
        Fail "value '$text' is not a number"
    }
    return $value
}

# Turn printed lines into records and the done count
# Without names every line but amber_done is a record, as in a result file.
proc amber::pool::Parse {lines names} {
    variable name
    variable token
    set records {}
    set seen {}
    set done ""
    foreach line $lines {
        set line [string trim $line]
        regexp {^\S*} $line head

        # Take the closing count
        if {$head eq "amber_done"} {
            if {![regexp {^amber_done\s+(\S+)$} $line -> total]} {
                Reject "cannot parse the line '$line'"
            }
            if {![regexp {^[0-9]{1,9}$} $total]} {
                Reject "count '$total' is not a whole number in line '$line'"
            }
            if {$done ne ""} {
                Reject "amber_done appears twice"
            }
            set done [scan $total %d]
            continue
        }

        # Skip ngspice's own lines
        if {[llength $names] > 0 && $head ni $names} {
            continue
        }

        # Split a record into its name, keys and values
        if {![regexp "^(${name})((?:\\s+${token})*)\\s+=((?:\\s+\\S+)+)\$" $line -> head keys values]} {
            Reject "cannot parse the line '$line'"
        }
        set keys [regexp -all -inline {\S+} $keys]
        set values [regexp -all -inline {\S+} $values]
        foreach item $values {
            if {$item ne "lost" && [catch {value $item}]} {
                Reject "value '$item' is not a number in line '$line'"
            }
        }
        set identity [list $head {*}$keys]
        if {[dict exists $seen $identity]} {
            Reject "[join $identity] appears twice"
        }
        dict set seen $identity 1
        lappend records [list $head $keys $values]
    }

    # Compare the done count with the record lines
    if {$done eq ""} {
        Reject "amber_done is missing"
    }
    if {$done != [llength $records]} {
        Reject "amber_done says $done but [llength $records] record lines were printed"
    }
    return [list $records $done]
}

# Check ngspice's output and parse its records
proc amber::pool::Analyse {lines status names} {
    foreach line $lines {
        if {[regexp -nocase {\merror\M} $line]} {
            Reject "ngspice reported '[string trim $line]'"
        }
    }
    if {$status ne ""} {
        Reject $status
    }
    return [Parse $lines $names]
}

# Format the result file of an entry
proc amber::pool::ResultText {key records done} {
    set text ""
    foreach record $records {
        lassign $record head keys values
        append text [join [list $head {*}$keys = {*}$values]] \n
    }
    return "${text}amber_done $done\nend $key\n"
}

# Parse the result file of an entry
proc amber::pool::ParseResult {text key} {
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^end\s+(\S+)$} [lindex $lines end] -> found]} {
        Reject "the result is truncated (no end line)"
    }
    if {$found ne $key} {
        Reject "the result ends with key $found instead of $key"
    }
    return [Parse [lrange $lines 0 end-1] {}]
}

# Read and parse the result of a cache entry
proc amber::pool::ReadEntry {dir} {
    foreach file {deck.sp out.log result} {
        if {![file isfile [file join $dir $file]]} {
            Fail "cache entry $dir lacks $file"
        }
    }
    if {[catch {ReadText [file join $dir result]} text]} {
        Fail "cannot read cache entry $dir: $text"
    }
    if {[catch {ParseResult $text [file tail $dir]} parsed]} {
        Fail "cache entry $dir is broken: $parsed"
    }
    return $parsed
}

# Build the result dict of a job
proc amber::pool::Entry {key cached dir parsed} {
    lassign $parsed records done
    return [dict create key $key cached $cached dir $dir records $records done $done]
}

# Return the result dict of a cache entry
proc amber::pool::read_entry {dir} {
    set dir [file normalize $dir]
    return [Entry [file tail $dir] 1 $dir [ReadEntry $dir]]
}

# Return a dict from keys to values for one record name of a result
proc amber::pool::records {entry name} {
    set found {}
    foreach record [dict get $entry records] {
        if {[lindex $record 0] eq $name} {
            dict set found [lindex $record 1] [lindex $record 2]
        }
    }
    return $found
}

# Refuse records that a job does not declare or that its check rejects
proc amber::pool::Accept {job records} {
    foreach record $records {
        if {[lindex $record 0] ni [dict get $job records]} {
            Reject "record name '[lindex $record 0]' is not declared by the job"
        }
    }
    if {[dict exists $job check]} {
        uplevel #0 [linsert [dict get $job check] end $records]
    }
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

# Link the project's models folder into a run folder
# A deck names the flattened models as models/FILE, so that its key holds no
# path of the checkout. ngspice 45 tries a relative include in its working
# folder before the including file's folder, so the run folder must hold
# nothing else that an include could name.
proc amber::pool::Link {dir} {
    set models [amber::path build models]
    if {[file isdirectory $models]} {
        file link -symbolic [file join $dir models] $models
    }
}

# Remove the models link once ngspice has ended
# A link into the checkout must not reach the cache, where a copy of the
# project would carry it along.
proc amber::pool::Unlink {dir} {
    set link [file join $dir models]
    if {![catch {file type $link} type] && $type eq "link"} {
        file delete $link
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
        Link $dir
    } message]} {
        Failed $id $key run "cannot prepare the run folder: $message"
        return
    }
    if {$state(ngspice) eq ""} {
        Failed $id $key run "ngspice was not found on PATH"
        return
    }

    # Start ngspice inside the run folder so it reads the local .spiceinit
    set home [pwd]
    if {[catch {
        cd $dir
        set chan [open |[list $state(ngspice) -b deck.sp < /dev/null 2>@1] r]
    } message]} {
        cd $home
        Unlink $dir
        Failed $id $key run "cannot start ngspice: $message"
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
    if {[catch {Unlink [file join $state(runs) $key]} message]} {
        Failed $id $key run "cannot remove the models link: $message"
    } else {
        Finish $id $key $state(lines,$key) $status
    }
    unset state(lines,$key)
    set state(wake) 1
}

# Check a finished run and move it into the cache
proc amber::pool::Finish {id key lines status} {
    upvar #0 [namespace current]::call$id state
    set dir [file join $state(runs) $key]
    set entry [file join $state(cache) $key]
    if {[catch {WriteText [file join $dir out.log] [join $lines \n]\n} reason]} {
        Failed $id $key run $reason
        return
    }

    # Judge what the deck printed
    if {[catch {
        set first $state(job,[lindex $state(jobs,$key) 0])
        set parsed [Analyse $lines $status [dict get $first records]]
        foreach index $state(jobs,$key) {
            Accept $state(job,$index) [lindex $parsed 0]
        }
    } reason]} {
        Failed $id $key deck [regsub {^pool: } $reason {}]
        return
    }

    # Publish the result file, then the whole folder, each with one rename
    if {[catch {
        set part [file join $dir result.part]
        WriteText $part [ResultText $key {*}$parsed]
        file rename -force $part [file join $dir result]
        if {[file exists $entry]} {
            ReadEntry $entry
            file delete -force $dir
        } else {
            file rename $dir $entry
        }
    } reason]} {
        Failed $id $key run [regsub {^pool: } $reason {}]
        return
    }
    foreach index $state(jobs,$key) {
        set state(result,$index) [Entry $key 0 $entry $parsed]
        Progress $id finished [dict get $state(job,$index) label] $key
    }
}

# Mark a failed run against every job that shares its deck
# kind is deck when ngspice ran and its output was refused, and run when the pool itself failed.
proc amber::pool::Failed {id key kind reason} {
    upvar #0 [namespace current]::call$id state
    set dir [file join $state(runs) $key]
    foreach index $state(jobs,$key) {
        set label [dict get $state(job,$index) label]
        set state(failure,$index) [list $label $dir $reason $kind]
        Progress $id failed $label $key
    }
}

# Run decks through ngspice, using the cache where it can
# With -failed return, a job whose deck ran but printed an error or a missing or refused record
# gives the dict key, label, dir and failed (the reason) in its place instead of failing the call.
proc amber::pool::run {jobs args} {
    variable calls

    # Read the options
    set options [dict create -jobs {} -cache [amber::path build cache] \
            -runs [amber::path build run] -progress {} -failed raise]
    if {[llength $args] % 2 != 0} {
        Fail "options must come in pairs, got '$args'"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            Fail "unknown option '$name', expected -jobs, -cache, -runs, -progress or -failed"
        }
        dict set options $name $value
    }
    set failed [dict get $options -failed]
    if {$failed ni {raise return}} {
        Fail "-failed must be raise or return, got '$failed'"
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
        foreach field {deck label records} {
            if {![dict exists $job $field]} {
                Fail "job $index has no '$field'"
            }
        }
        set label [dict get $job label]
        set deck [dict get $job deck]
        CheckJob $label $job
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
                set parsed [ReadEntry $entry]
                if {[ReadText [file join $entry deck.sp]] ne [dict get $job deck]} {
                    Fail "cache entry $entry holds another deck than job '$label'"
                }
                if {[catch {Accept $job [lindex $parsed 0]} reason]} {
                    Fail "cache entry $entry does not match job '$label': $reason"
                }
                set state(result,$index) [Entry $key 1 $entry $parsed]
                Progress $id cached $label $key
            } else {
                # Parse a shared deck once, so its jobs must declare the same records
                if {[info exists state(jobs,$key)]} {
                    set first $state(job,[lindex $state(jobs,$key) 0])
                    if {[lsort [dict get $first records]] ne [lsort [dict get $job records]]} {
                        Fail "job '$label' runs the deck of job '[dict get $first label]' but declares other records"
                    }
                } else {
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

        # Report every failed job in job order, or return those whose decks failed
        set failures {}
        for {set index 0} {$index < $total} {incr index} {
            if {[info exists state(failure,$index)]} {
                lassign $state(failure,$index) label dir reason kind
                if {$failed eq "return" && $kind eq "deck"} {
                    set state(result,$index) [dict create key [dict get $state(job,$index) key] \
                        label $label dir $dir failed $reason]
                    continue
                }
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
