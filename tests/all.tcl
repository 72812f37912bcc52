# Test runner
# Each test file runs in its own tclsh, and a file that prints no tcltest total counts as failed.
set here [file dirname [file normalize [info script]]]

# Check the tools and the checkers' Python
source [file join $here setup.tcl]

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv] > 0} {
    set picked {}
    foreach pattern $argv {
        foreach file $files {
            if {[string match $pattern [file tail $file]]} {
                lappend picked $file
            }
        }
    }
    set files [lsort -unique $picked]
}
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test files matched"
    exit 2
}

set passed 0
set failed 0
set broken {}
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "== $name: no tcltest total, counted as one failure ($seconds s)"
        incr failed
        lappend broken $name
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        puts "== $name: $skip skipped, counted as failures"
        incr failed $skip
    }
    puts "== $name: $pass passed, $fail failed ($seconds s)"
}
if {[llength $broken] > 0} {
    puts "files without a total: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
