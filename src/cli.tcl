# Command line

namespace eval amber::cli {
    variable usage {usage: amber-upset COMMAND ?options?

commands:
  run     every built stage on the spec (now: qcrit)
  qcrit   nominal Qcrit of every strike in the spec
  pending print signoff/pending; fails if an accuracy check stands on it
  help    this text

options:
  -spec FILE    spec file (default: spec/sky130A_tt.spec)
  -jobs N       ngspice processes at once (default: the core count)
  -cells LIST   only these cells of the spec}
}

# Parse command options into a dict
proc amber::cli::options {words} {
    set options [dict create]
    while {[llength $words] > 0} {
        set words [lassign $words flag]
        if {$flag ni {-spec -jobs -cells}} {
            return -code error -errorcode {AMBER USAGE} "unknown option '$flag'"
        }
        if {[llength $words] == 0} {
            return -code error -errorcode {AMBER USAGE} "option $flag needs a value"
        }
        set words [lassign $words value]
        if {$flag eq "-jobs" && (![string is integer -strict $value] || $value < 1)} {
            return -code error -errorcode {AMBER USAGE} "-jobs takes a count of at least 1, not '$value'"
        }
        dict set options $flag $value
    }
    return $options
}

# Run the qcrit stage and print its report
proc amber::cli::qcrit {options} {
    set arguments [list]
    foreach {flag key} {-spec -spec -jobs -jobs -cells -only} {
        if {[dict exists $options $flag]} {
            lappend arguments $key [dict get $options $flag]
        }
    }
    set started [clock milliseconds]
    set result [amber::qcrit::run {*}$arguments]
    puts [dict get $result report]
    puts [format "stage qcrit: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {[dict get $result errors] > 0} {
        puts "qcrit: [dict get $result errors] error(s); no replay values were written"
        return 1
    }
    puts "qcrit: replay values in [dict get $result replay]"
    return 0
}

# Dispatch a command line and return the exit code
proc amber::cli::main {argv} {
    variable usage
    set words [lassign $argv command]
    if {$command in {"" help -h --help}} {
        puts $usage
        return [expr {$command eq "" ? 2 : 0}]
    }
    if {[catch {
        set options [options $words]
        switch -- $command {
            run - qcrit {
                set code [qcrit $options]
            }
            pending {
                set code [amber::pending::gate]
            }
            default {
                return -code error -errorcode {AMBER USAGE} "unknown command '$command'"
            }
        }
    } message detail]} {
        set code [dict get $detail -errorcode]
        if {[lindex $code 0] ne "AMBER"} {
            puts stderr [dict get $detail -errorinfo]
        }
        puts stderr "amber-upset: $message"
        if {[lindex $code 1] eq "USAGE"} {
            puts stderr $usage
        }
        return 2
    }
    return $code
}
