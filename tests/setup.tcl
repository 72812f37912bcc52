# Test set-up
namespace eval setup {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Stop the runner before any test
    proc stop {message} {
        puts stderr "set-up: $message"
        exit 2
    }

    # Return the numpy and scipy versions of a Python, with missing for a module that does not import
    proc modules {python} {
        set script "for name in ('numpy', 'scipy'):\n    try:\n        print(name, __import__(name).__version__)\n    except ImportError:\n        print(name, 'missing')"
        if {[catch {exec $python -c $script 2>@1} output]} {
            stop "$python failed on the numpy and scipy check:\n$output"
        }
        set versions {}
        foreach name {numpy scipy} {
            if {![regexp -line "^$name (\\S+)\$" $output -> version]} {
                stop "$python gave no version of $name in the numpy and scipy check:\n$output"
            }
            dict set versions $name $version
        }
        return $versions
    }

    # Find the tools that the tests call
    set missing {}
    foreach tool {ngspice sta yosys sha256sum taskset patch} {
        if {[auto_execok $tool] eq ""} {
            lappend missing $tool
        }
    }
    if {[llength $missing] > 0} {
        stop "not on PATH: [join $missing {, }]. The test runner cannot install these, so install them and run it again."
    }
    puts "set-up: ngspice, sta, yosys, sha256sum, taskset and patch are on PATH"

    # Find the checkers' Python
    set python [expr {[info exists ::env(AMBER_PYTHON)] ? $::env(AMBER_PYTHON) : "python3"}]
    if {[auto_execok $python] eq ""} {
        stop "the checkers' Python \"$python\" is not found. Set AMBER_PYTHON to a Python 3 or put python3 on PATH."
    }

    # Install numpy and scipy when one is missing
    set versions [modules $python]
    set absent [dict keys [dict filter $versions value missing]]
    if {[llength $absent] > 0} {
        if {![info exists ::env(PIP_CACHE_DIR)] && !([info exists ::env(HOME)] && [file isdirectory $::env(HOME)] && [file writable $::env(HOME)])} {
            set ::env(PIP_CACHE_DIR) [file join $root build cache pip]
            puts "set-up: HOME is unset, empty or not writable, so pip caches in $::env(PIP_CACHE_DIR)"
        }
        puts "set-up: $python lacks [join $absent { and }], installing numpy and scipy with pip"
        flush stdout
        if {[catch {exec $python -m pip install --quiet --disable-pip-version-check numpy scipy >@stdout 2>@stderr} message]} {
            stop "pip could not install numpy and scipy into $python ($message)"
        }
        set versions [modules $python]
        set absent [dict keys [dict filter $versions value missing]]
        if {[llength $absent] > 0} {
            stop "$python still lacks [join $absent { and }] after pip install"
        }
    }
    puts "set-up: $python has numpy [dict get $versions numpy] and scipy [dict get $versions scipy]"
    flush stdout
}
