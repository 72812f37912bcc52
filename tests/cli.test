# Command line tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run the command line and return its exit code and output
proc cli {args} {
    set status [catch {exec [info nameofexecutable] [amber::path bin amber-upset] {*}$args 2>@1} output detail]
    set code 0
    if {$status} {
        set code [lindex [dict get $detail -errorcode] end]
    }
    return [list $code $output]
}

puts "cli: options"

test cli-1 {-jobs 1 is taken and -jobs 0 is refused} -body {
    list [amber::cli::options {-jobs 1}] [catch {amber::cli::options {-jobs 0}} message] $message
} -result {{-jobs 1} 1 {-jobs takes a count of at least 1, not '0'}}

test cli-2 {a garbled count, a missing value and an unknown option are refused} -body {
    list [catch {amber::cli::options {-jobs two}}] [catch {amber::cli::options {-spec}} message] $message \
        [catch {amber::cli::options {-fast 1}} message] $message
} -result {1 1 {option -spec needs a value} 1 {unknown option '-fast'}}

test cli-3 {an unknown command exits 2 with the usage} -body {
    lassign [cli nokit_command] code output
    list $code [string match "*unknown command 'nokit_command'*usage:*" $output]
} -result {2 1}

test cli-4 {help exits 0 and no command exits 2} -body {
    list [lindex [cli help] 0] [lindex [cli] 0]
} -result {0 2}

test cli-5 {a spec that does not exist exits 2 naming it} -body {
    lassign [cli qcrit -spec [file join [scratch cli] missing.spec]] code output
    list $code [string match "*missing.spec*" $output]
} -result {2 1}

test cli-6 {pending prints the list and exits 0 on the project's own list} -body {
    lassign [cli pending] code output
    list $code [string match "pending: * row(s)*" $output]
} -result {0 1}

cleanupTests
