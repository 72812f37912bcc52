# Test set-up tests
source [file join [file dirname [info script]] common.tcl]

set setup_script [file join $::amber_test_root tests setup.tcl]
set tools {ngspice sta yosys sha256sum taskset patch}

# Make a PATH folder that holds the named tools only
proc tool_folder {name names} {
    set dir [scratch setup/$name]
    foreach tool $names {
        file link -symbolic [file join $dir $tool] [lindex [auto_execok $tool] 0]
    }
    return $dir
}

# Make a fake Python that gives one reply before its pip runs and another after
# The pip of the fake records its arguments and PIP_CACHE_DIR, then exits with the given status.
proc fake_python {name before after {pip_status 0}} {
    set dir [scratch setup/python-$name]
    set program [file join $dir python]
    set channel [open $program w]
    puts $channel "#!/bin/sh"
    puts $channel "if \[ \"\$1\" = -m \]; then"
    puts $channel "    echo \"\$* cache=\${PIP_CACHE_DIR-unset}\" > $dir/pip"
    puts $channel "    \[ $pip_status -eq 0 \] && : > $dir/installed"
    puts $channel "    exit $pip_status"
    puts $channel "fi"
    puts $channel "if \[ -e $dir/installed \]; then"
    puts $channel "    printf '%s\\n' [join [lmap line $after {string cat ' $line '}] { }]"
    puts $channel "else"
    puts $channel "    printf '%s\\n' [join [lmap line $before {string cat ' $line '}] { }]"
    puts $channel "fi"
    puts $channel "exit 0"
    close $channel
    file attributes $program -permissions 0755
    return $program
}

# Run the set-up in a child tclsh with the given environment and return its exit code and output
proc run_setup {environment {script ""}} {
    if {$script eq ""} {
        set script $::setup_script
    }
    set status 0
    if {[catch {exec env {*}$environment [info nameofexecutable] $script none 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error "the set-up did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    puts "  exit code $status"
    foreach line [split $output \n] {
        puts "  | $line"
    }
    return [list $status $output]
}

# Return what the fake pip recorded, or not run
proc pip_record {program} {
    set record [file join [file dirname $program] pip]
    if {![file exists $record]} {
        return "not run"
    }
    set channel [open $record]
    set text [string trim [read $channel]]
    close $channel
    return [string map [list $::amber_test_root ROOT] $text]
}

set all_tools [tool_folder all $tools]

test setup-1 {every tool and both modules present pass without pip} -body {
    set python [fake_python present {"numpy 1.26.4" "scipy 1.11.4"} {}]
    lassign [run_setup [list PATH=$all_tools AMBER_PYTHON=$python]] status output
    list $status [regexp {has numpy 1.26.4 and scipy 1.11.4} $output] [pip_record $python]
} -result {0 1 {not run}}

test setup-2 {an AMBER_PYTHON that does not exist is refused} -body {
    lassign [run_setup [list PATH=$all_tools AMBER_PYTHON=/no/such/python]] status output
    list $status [string trim $output]
} -result {2 {set-up: ngspice, sta, yosys, sha256sum, taskset and patch are on PATH
set-up: the checkers' Python "/no/such/python" is not found. Set AMBER_PYTHON to a Python 3 or put python3 on PATH.}}

test setup-3 {a PATH without yosys is refused, naming yosys alone} -body {
    set python [fake_python no-yosys {"numpy 1.26.4" "scipy 1.11.4"} {}]
    set folder [tool_folder no-yosys [lsearch -all -inline -not -exact $tools yosys]]
    lassign [run_setup [list PATH=$folder AMBER_PYTHON=$python]] status output
    list $status [string trim $output]
} -result {2 {set-up: not on PATH: yosys. The test runner cannot install these, so install them and run it again.}}

test setup-4 {an empty PATH is refused, naming every tool} -body {
    set folder [tool_folder none {}]
    lassign [run_setup [list PATH=$folder]] status output
    list $status [string trim $output]
} -result {2 {set-up: not on PATH: ngspice, sta, yosys, sha256sum, taskset, patch. The test runner cannot install these, so install them and run it again.}}

test setup-5 {a missing scipy is installed with pip, with the cache under build when HOME is empty} -body {
    set python [fake_python install {"numpy 1.26.4" "scipy missing"} {"numpy 1.26.4" "scipy 1.11.4"}]
    lassign [run_setup [list -u PIP_CACHE_DIR PATH=$all_tools AMBER_PYTHON=$python HOME=]] status output
    list $status [regexp {HOME is unset, empty or not writable, so pip caches in \S+/build/cache/pip} $output] \
        [regexp {lacks scipy, installing numpy and scipy with pip} $output] \
        [regexp {has numpy 1.26.4 and scipy 1.11.4} $output] [pip_record $python]
} -result {0 1 1 1 {-m pip install --quiet --disable-pip-version-check numpy scipy cache=ROOT/build/cache/pip}}

test setup-6 {a writable HOME or a given PIP_CACHE_DIR keeps pip's own cache} -body {
    set home [scratch setup/home]
    set first [fake_python home {"numpy missing" "scipy missing"} {"numpy 1.26.4" "scipy 1.11.4"}]
    lassign [run_setup [list -u PIP_CACHE_DIR PATH=$all_tools AMBER_PYTHON=$first HOME=$home]] first_status
    set second [fake_python given {"numpy missing" "scipy 1.11.4"} {"numpy 1.26.4" "scipy 1.11.4"}]
    lassign [run_setup [list PIP_CACHE_DIR=/given/cache PATH=$all_tools AMBER_PYTHON=$second HOME=]] second_status
    list $first_status [lindex [pip_record $first] end] $second_status [lindex [pip_record $second] end]
} -result {0 cache=unset 0 cache=/given/cache}

test setup-7 {a failed pip stops the set-up} -body {
    set python [fake_python refused {"numpy missing" "scipy 1.11.4"} {} 1]
    lassign [run_setup [list PATH=$all_tools AMBER_PYTHON=$python]] status output
    list $status [regexp {set-up: pip could not install numpy and scipy into \S+python \(child process exited abnormally\)} $output]
} -result {2 1}

test setup-8 {a module still missing after pip stops the set-up} -body {
    set python [fake_python still {"numpy missing" "scipy missing"} {"numpy 1.26.4" "scipy missing"}]
    lassign [run_setup [list PATH=$all_tools AMBER_PYTHON=$python]] status output
    list $status [regexp {set-up: \S+python still lacks scipy after pip install} $output]
} -result {2 1}

test setup-9 {a garbled reply or a failing Python stops the set-up} -body {
    set garbled [fake_python garbled {"numpy 1.26.4" "scipy"} {}]
    lassign [run_setup [list PATH=$all_tools AMBER_PYTHON=$garbled]] garbled_status garbled_output
    set failing [scratch setup/failing]/python
    file link -symbolic $failing [lindex [auto_execok false] 0]
    lassign [run_setup [list PATH=$all_tools AMBER_PYTHON=$failing]] failing_status failing_output
    list $garbled_status [regexp {gave no version of scipy} $garbled_output] [pip_record $garbled] \
        $failing_status [regexp {failed on the numpy and scipy check} $failing_output]
} -result {2 1 {not run} 2 1}

test setup-10 {the test runner stops on the set-up before it looks at the test files} -body {
    set runner [file join $::amber_test_root tests all.tcl]
    lassign [run_setup [list PATH=$all_tools AMBER_PYTHON=/no/such/python] $runner] status output
    list $status [regexp {Python "/no/such/python" is not found} $output] [regexp {no test files matched} $output]
} -result {2 1 0}

cleanupTests
