# Timed path against ngspice

namespace eval amber::timing {
    # Stated input transition and output load
    variable transition 100e-12
    variable load 20e-15

    # Bound on whole timed paths against ngspice
    variable bound 0.1

    # Transient before and after the input edge
    variable settle 100e-12
    variable window 1e-9
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Three inversions turn the edge at in over at out
    variable output_edge {rise fall fall rise}
    variable stages {
        stage1 amber_inv_1 {A in Y first}
        stage2 amber_nand2_1 {A first B au_vpwr Y second}
        stage3 amber_inv_4 {A second Y out}
    }
}

proc amber::timing::Fail {message} {
    return -code error -level 2 -errorcode {AMBER TIMING} $message
}

# Read a number that must be finite and positive
proc amber::timing::Positive {label value} {
    variable number
    if {![regexp "^${number}\$" $value] || ![amber::units::finite $value] || !($value > 0)} {
        Fail "$label '$value' is not a finite positive number"
    }
    return [expr {double($value)}]
}

# Read the options of a chain run
proc amber::timing::Options {arguments} {
    variable transition
    variable load
    set options [dict create -transition $transition -load $load]
    if {[llength $arguments] % 2 != 0} {
        Fail "options must come in pairs, got '$arguments'"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            Fail "unknown option '$name', expected -transition or -load"
        }
        dict set options $name [Positive $name $value]
    }
    return $options
}

# Run an OpenSTA script with settings in its environment
proc amber::timing::Run {script settings} {
    if {[auto_execok sta] eq ""} {
        Fail "OpenSTA (sta) is not on PATH"
    }
    set assignments {}
    dict for {name value} $settings {
        lappend assignments $name=$value
    }
    set command [list env {*}$assignments sta -no_init -no_splash -exit [amber::path sta $script]]
    if {[catch {open |[concat $command {< /dev/null 2>@1}] r} channel]} {
        Fail "cannot start OpenSTA: $channel"
    }
    set text [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    return [list $text $status]
}

# Refuse OpenSTA output that warns, errs or comes with a failed exit
proc amber::timing::Screen {text status} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {warning|error} $line]} {
            Fail "OpenSTA reported '$line'"
        }
        if {$line ne ""} {
            lappend lines $line
        }
    }
    if {$status ne "0"} {
        Fail "OpenSTA exited with status $status"
    }
    return $lines
}

# Parse the output of the chain script into delays in seconds
proc amber::timing::parse {text {status 0}} {
    variable number
    set delays {}
    foreach line [Screen $text $status] {
        if {![regexp {^path (rise|fall) = (\S+)$} $line -> edge value]} {
            Fail "OpenSTA printed '$line', expected 'path rise = DELAY' or 'path fall = DELAY'"
        }
        if {[dict exists $delays $edge]} {
            Fail "OpenSTA printed the $edge path twice, again in '$line'"
        }
        if {![regexp "^${number}\$" $value] || ![amber::units::finite $value]} {
            Fail "OpenSTA printed '$value', not a number, in '$line'"
        }
        dict set delays $edge [expr {$value * 1e-9}]
    }
    foreach edge {rise fall} {
        if {![dict exists $delays $edge]} {
            Fail "OpenSTA printed no $edge path"
        }
    }
    return [dict create rise [dict get $delays rise] fall [dict get $delays fall]]
}

# Check that OpenSTA reads libraries with no warning
proc amber::timing::check_liberty {libs} {
    if {[llength $libs] == 0} {
        Fail "no Liberty file to read"
    }
    lassign [Run read_liberty.tcl [dict create AMBER_LIBERTY $libs]] text status
    set lines [Screen $text $status]
    set expected {}
    foreach library $libs {
        lappend expected "read $library"
    }
    if {$lines ne $expected} {
        Fail "OpenSTA printed '[join $lines {; }]', expected '[join $expected {; }]'"
    }
    return $libs
}

# Time the chain in OpenSTA
# Returns a dict: rise and fall delays in seconds from an edge at in to the arrival at out.
proc amber::timing::sta {libs args} {
    set options [Options $args]
    if {[llength $libs] == 0} {
        Fail "no Liberty file to time the chain with"
    }
    foreach library $libs {
        if {![file isfile $library] || ![file readable $library]} {
            Fail "Liberty file $library cannot be read"
        }
    }

    # Pass the settings in the library units of ns and pF
    set settings [dict create \
        AMBER_LIBERTY $libs \
        AMBER_TRANSITION [format %.6g [expr {[dict get $options -transition] * 1e9}]] \
        AMBER_LOAD [format %.6g [expr {[dict get $options -load] * 1e12}]]]
    lassign [Run time_chain.tcl $settings] text status
    return [parse $text $status]
}

# Write the PWL points of one input edge after the settling delay
# Returns the points and the time the edge takes.
proc amber::timing::Wave {header transition edge vdd} {
    variable settle
    set points [amber::header::ramp $header $transition $edge]
    set wave [list 0 [amber::deck::number [expr {[lindex $points 0 1] * $vdd}]]]
    foreach point $points {
        lassign $point time fraction
        lappend wave [amber::deck::number [expr {$settle + $time}]] [amber::deck::number [expr {$fraction * $vdd}]]
    }
    return [list [join $wave] [lindex $points end 0]]
}

# Connect one stage of the chain in the cell's port order
proc amber::timing::Stage {cells instance name nets} {
    if {![dict exists $cells $name]} {
        Fail "cell $name is not in the cell list"
    }
    set pins {}
    foreach pin [amber::deck::ports [dict get $cells $name]] {
        if {$pin in {0 au_vpwr}} {
            lappend pins $pin
        } elseif {[dict exists $nets $pin]} {
            lappend pins [dict get $nets $pin]
        } else {
            Fail "port $pin of $name has no net in the chain"
        }
    }
    return "X$instance [join $pins] $name"
}

# Write the ngspice deck of the chain and return its pool job
# models is what amber::deck::models returns.
proc amber::timing::chain_deck {spec models header args} {
    variable settle
    variable window
    variable stages
    variable output_edge
    set options [Options $args]
    set vdd [dict get $spec corner supply]
    set cells [amber::cells::load]

    # Place the cells
    set netlists {}
    set instances {}
    foreach {instance name nets} $stages {
        lappend instances [Stage $cells $instance $name $nets]
        lappend netlists [string trimright [dict get $cells $name text]]
    }

    # Shape both input edges and their thresholds
    set values [dict create]
    set length 0
    foreach edge {rise fall} {
        set key [string toupper $edge]
        lassign [Wave $header [dict get $options -transition] $edge $vdd] wave last
        set length [expr {max($length, $last)}]
        dict set values ${key}_WAVE $wave
        dict set values ${key}_INPUT [amber::deck::number \
            [expr {[amber::header::threshold $header input $edge] * $vdd}]]
        dict set values ${key}_OUTPUT [amber::deck::number \
            [expr {[amber::header::threshold $header output [dict get $output_edge $edge]] * $vdd}]]
    }

    set text [amber::deck::fill chain.sp [dict merge $values [dict create \
        CELLS [join [lmap {instance name nets} $stages {set name}]] \
        MODELS_KIND [dict get $models kind] \
        SECTION [dict get $models section] \
        NGSPICE [amber::deck::ngspice_version] \
        MANIFEST [dict get $models manifest] \
        MODELS [dict get $models line] \
        TEMP [amber::deck::number [dict get $spec corner temp]] \
        NETLISTS [join $netlists \n] \
        VDD [amber::deck::number $vdd] \
        STAGES [join $instances \n] \
        LOAD [amber::deck::number [dict get $options -load]] \
        SETTLE [amber::deck::number $settle] \
        TSTEP [amber::deck::number [dict get $spec timestep]] \
        TSTOP [amber::deck::number [expr {$settle + $length + $window}]]]]]
    return [dict create deck $text label amber_chain records {path} \
        check amber::timing::check_records]
}

# Refuse path records that miss, repeat or lack an edge's delay
proc amber::timing::check_records {records} {
    variable number
    set seen {}
    foreach record $records {
        lassign $record kind keys values
        if {$kind ne "path" || [llength $record] != 3 || [llength $keys] != 1
                || [lindex $keys 0] ni {rise fall} || [llength $values] != 1} {
            Fail "'$record' is not a path record of a rise or a fall"
        }
        set edge [lindex $keys 0]
        if {[dict exists $seen $edge]} {
            Fail "the $edge path is printed twice"
        }
        set value [lindex $values 0]
        if {![regexp "^${number}\$" $value] || ![amber::units::finite $value]} {
            Fail "the $edge path reads '$value', not a delay"
        }
        dict set seen $edge $value
    }
    foreach edge {rise fall} {
        if {![dict exists $seen $edge]} {
            Fail "no $edge path was printed"
        }
    }
}

# Read the chain delays of a pool result in seconds
proc amber::timing::delays {entry} {
    set records [amber::pool::records $entry path]
    set delays {}
    foreach edge {rise fall} {
        if {![dict exists $records [list $edge]]} {
            Fail "the result [dict get $entry key] has no $edge path"
        }
        dict set delays $edge [amber::pool::value [lindex [dict get $records [list $edge]] 0]]
    }
    return $delays
}

# Compare the OpenSTA delays with the ngspice delays edge by edge
proc amber::timing::compare {sta spice args} {
    variable bound
    set options [dict create -relative $bound]
    foreach {name value} $args {
        if {$name ne "-relative"} {
            Fail "unknown option '$name', expected -relative"
        }
        dict set options $name [Positive -relative $value]
    }
    set relative [dict get $options -relative]

    set result {}
    set failures {}
    foreach edge {rise fall} {
        set pair {}
        foreach source {sta spice} tool {OpenSTA ngspice} figures [list $sta $spice] {
            if {[catch {dict exists $figures $edge} found] || !$found} {
                Fail "the $tool $edge delay is missing"
            }
            set value [dict get $figures $edge]
            if {![amber::units::finite $value] || !($value > 0)} {
                Fail "the $tool $edge delay '$value' is not a finite positive number"
            }
            dict set pair $source $value
        }
        set sta_delay [dict get $pair sta]
        set spice_delay [dict get $pair spice]
        set error [expr {abs($sta_delay - $spice_delay) / $spice_delay}]
        dict set pair error $error
        dict set result $edge $pair
        if {$error > $relative} {
            lappend failures [format "%s path: OpenSTA %.4g ps, ngspice %.4g ps, %.2f%% apart, more than %g%%" \
                $edge [expr {$sta_delay * 1e12}] [expr {$spice_delay * 1e12}] \
                [expr {$error * 100}] [expr {$relative * 100}]]
        }
    }
    if {[llength $failures] > 0} {
        Fail [join $failures \n]
    }
    return $result
}
