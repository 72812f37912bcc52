# Timed path against ngspice

namespace eval amber::timing {
    # Stated input transition, clock period and output load
    variable transition 100e-12
    variable period 10e-9
    variable load 20e-15

    # Bound on whole timed paths against ngspice
    variable bound 0.1

    # Count margins within the 1 fs that both tools print as ties, because figures that tie in decimal need not tie in binary
    variable resolution 1e-15

    # Transient before and after the input edge
    variable settle 100e-12
    variable window 1e-9
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Every timed path turns the edge at in over at out, and the register path at q over at d
    variable output_edge {rise fall fall rise}

    # Stages of each timed path, the latch paths with GATE held high
    variable paths {
        chain {
            stage1 amber_inv_1 {A in Y first}
            stage2 amber_nand2_1 {A first B au_vpwr Y second}
            stage3 amber_inv_4 {A second Y out}
        }
        dice {
            stage1 amber_inv_1 {A in Y data}
            stage2 amber_dice_1 {D data GATE au_vpwr Q out}
        }
        dlatch {
            stage1 amber_inv_1 {A in Y data}
            stage2 amber_dlatch_1 {D data GATE au_vpwr Q out}
        }
    }

    # Arrival of the edge at in after the opening edge of GATE in OpenSTA, well inside the open half period
    variable latch_delay 1e-9

    # Write check of a latch driven by a library cell: each event's edges of D and GATE, 1 ns apart,
    # and the levels that D and Q must show 4.9 ns after the event starts
    variable write_events {
        open_rise {D rise} {D 1 Q 1}
        open_fall {D fall} {D 0 Q 0}
        closed_rise {GATE fall D rise} {D 1 Q 0}
        opens_on_1 {GATE rise} {D 1 Q 1}
        closed_fall {GATE fall D fall} {D 0 Q 1}
        opens_on_0 {GATE rise} {D 0 Q 0}
    }
    variable write_start 1e-9
    variable write_period 5e-9
    variable write_spacing 1e-9
    variable write_read 4.9e-9

    # A level check needs no fine step, only edges that the step resolves
    variable write_step 5e-12

    # The launch flip-flop's reset is driven so that its state can be written through its own inputs
    variable register_stages {
        launch amber_dfrtp_1 {CLK clk D data RESET_B reset Q q}
        stage1 amber_inv_1 {A q Y first}
        stage2 amber_nand2_1 {A first B au_vpwr Y second}
        stage3 amber_inv_4 {A second Y d}
        capture amber_dfrtp_1 {CLK clk D d RESET_B au_vpwr Q out}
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

# Read the options of a run, -transition and -load unless names are given
proc amber::timing::Options {arguments {names {-transition -load}}} {
    variable transition
    variable load
    set options [dict filter [dict create -transition $transition -load $load] script {name value} {
        expr {$name in $names}
    }]
    if {[llength $arguments] % 2 != 0} {
        Fail "options must come in pairs, got '$arguments'"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            Fail "unknown option '$name', expected [join $names { or }]"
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

# Read a number that OpenSTA printed in ns into seconds
proc amber::timing::Number {value line} {
    variable number
    if {![regexp "^${number}\$" $value] || ![amber::units::finite $value]} {
        Fail "OpenSTA printed '$value', not a number, in '$line'"
    }
    return [expr {$value * 1e-9}]
}

# Read path lines into delays in seconds and refuse any other line
proc amber::timing::Paths {lines expected} {
    set delays {}
    foreach line $lines {
        if {![regexp {^path (rise|fall) = (\S+)$} $line -> edge value]} {
            Fail "OpenSTA printed '$line', expected $expected"
        }
        if {[dict exists $delays $edge]} {
            Fail "OpenSTA printed the $edge path twice, again in '$line'"
        }
        dict set delays $edge [Number $value $line]
    }
    foreach edge {rise fall} {
        if {![dict exists $delays $edge]} {
            Fail "OpenSTA printed no $edge path"
        }
    }
    return [dict create rise [dict get $delays rise] fall [dict get $delays fall]]
}

# Parse the output of the chain script into delays in seconds
proc amber::timing::parse {text {status 0}} {
    return [Paths [Screen $text $status] {'path rise = DELAY' or 'path fall = DELAY'}]
}

# Parse the output of the register script into delays and setup checks in seconds
# Returns what parse returns and a key setup, a dict by edge at capture/D of the setup time,
# the D and CLK transitions that it was read at and the slack.
proc amber::timing::parse_register {text {status 0}} {
    set paths {}
    set checks {}
    foreach line [Screen $text $status] {
        if {![regexp {^setup (rise|fall) = (\S+) transition (\S+) clock (\S+) slack (\S+)$} $line \
                -> edge time transition clock slack]} {
            lappend paths $line
            continue
        }
        if {[dict exists $checks $edge]} {
            Fail "OpenSTA printed the $edge setup check twice, again in '$line'"
        }
        foreach name {time transition clock slack} {
            set value [Number [set $name] $line]
            if {$name in {transition clock} && !($value > 0)} {
                Fail "OpenSTA printed a $name of '[set $name]', not positive, in '$line'"
            }
            dict set checks $edge $name $value
        }
    }

    set delays [Paths $paths \
        {'path EDGE = DELAY' or 'setup EDGE = TIME transition SLEW clock SLEW slack SLACK'}]
    foreach edge {rise fall} {
        if {![dict exists $checks $edge]} {
            Fail "OpenSTA printed no setup check for a $edge at capture/D"
        }
    }
    dict set delays setup [dict create rise [dict get $checks rise] fall [dict get $checks fall]]
    return $delays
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

# Refuse an empty list of libraries or one that cannot be read
proc amber::timing::Libraries {libs design} {
    if {[llength $libs] == 0} {
        Fail "no Liberty file to time the $design with"
    }
    foreach library $libs {
        if {![file isfile $library] || ![file readable $library]} {
            Fail "Liberty file $library cannot be read"
        }
    }
}

# Split -path off the options of a run and return the path's name, its stages and the other options
proc amber::timing::Path {arguments} {
    variable paths
    if {[llength $arguments] % 2 != 0} {
        Fail "options must come in pairs, got '$arguments'"
    }
    set name chain
    set rest {}
    foreach {option value} $arguments {
        if {$option eq "-path"} {
            set name $value
        } else {
            lappend rest $option $value
        }
    }
    if {![dict exists $paths $name]} {
        Fail "unknown timed path '$name', expected [join [dict keys $paths] { or }]"
    }
    return [list $name [dict get $paths $name] $rest]
}

# Return the design name of a timed path
proc amber::timing::Design {name} {
    return [expr {$name eq "chain" ? "amber_chain" : "amber_${name}_path"}]
}

# Time a path in OpenSTA, the chain unless -path names another
# Returns a dict: rise and fall delays in seconds from an edge at in to the arrival at out.
proc amber::timing::sta {libs args} {
    variable latch_delay
    lassign [Path $args] name stages arguments
    set options [Options $arguments]
    Libraries $libs [expr {$name eq "chain" ? "chain" : "$name path"}]

    # Pass the settings in the library units of ns and pF
    set settings [dict create \
        AMBER_LIBERTY $libs \
        AMBER_TRANSITION [format %.6g [expr {[dict get $options -transition] * 1e9}]] \
        AMBER_LOAD [format %.6g [expr {[dict get $options -load] * 1e12}]]]
    set script time_chain.tcl
    if {$name ne "chain"} {
        set script time_latch_path.tcl
        dict set settings AMBER_DESIGN [Design $name]
        dict set settings AMBER_DELAY [format %.6g [expr {$latch_delay * 1e9}]]
    }
    lassign [Run $script $settings] text status
    return [parse $text $status]
}

# Time the register path in OpenSTA
# Returns a dict: rise and fall delays in seconds from a clock rise at launch/CLK,
# through that edge at launch/Q, to the arrival at capture/D, and the setup checks
# at capture/D as parse_register returns them.
proc amber::timing::register_sta {libs args} {
    variable period
    set options [Options $args -transition]
    Libraries $libs "register path"

    # Pass the transition and the period in the library unit of ns
    set settings [dict create \
        AMBER_LIBERTY $libs \
        AMBER_TRANSITION [format %.6g [expr {[dict get $options -transition] * 1e9}]] \
        AMBER_PERIOD [format %.6g [expr {$period * 1e9}]]]
    lassign [Run time_register.tcl $settings] text status
    return [parse_register $text $status]
}

# Write the PWL points of a train of edges, each a {start edge} pair
# Returns the points and the time at which the last edge ends.
proc amber::timing::Train {header transition vdd edges} {
    set wave {}
    set end 0.0
    foreach pair $edges {
        lassign $pair start edge
        set points [amber::header::ramp $header $transition $edge]
        if {[llength $wave] == 0} {
            lappend wave 0 [amber::deck::number [expr {[lindex $points 0 1] * $vdd}]]
        }
        foreach point $points {
            lassign $point time fraction
            lappend wave [amber::deck::number [expr {$start + $time}]] [amber::deck::number [expr {$fraction * $vdd}]]
        }
        set end [expr {$start + [lindex $points end 0]}]
    }
    return [list [join $wave] $end]
}

# Write the PWL points of one input edge after the settling delay
# Returns the points and the time the edge takes.
proc amber::timing::Wave {header transition edge vdd} {
    variable settle
    lassign [Train $header $transition $vdd [list [list $settle $edge]]] wave end
    return [list $wave [expr {$end - $settle}]]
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

# Place the stages and collect each cell's netlist once
# Returns the cell names, the netlists and the instance lines.
proc amber::timing::Place {cells stages} {
    set names {}
    set netlists {}
    set instances {}
    foreach {instance name nets} $stages {
        lappend instances [Stage $cells $instance $name $nets]
        if {$name ni $names} {
            lappend names $name
            lappend netlists [string trimright [dict get $cells $name text]]
        }
    }
    return [list $names $netlists $instances]
}

# Return the template values of the models, corner and time step
# A path is simulated at the time step of the Liberty arcs that it checks.
proc amber::timing::Common {spec models} {
    if {[dict size [dict get $spec liberty]] == 0} {
        Fail "[dict get $spec file]: a timed path needs the liberty entry for its time step"
    }
    return [dict merge [amber::deck::corner_fields $spec $models] \
        [dict create TSTEP [amber::deck::number [dict get $spec liberty timestep]]]]
}

# Write the ngspice deck of a timed path, the chain unless -path names another, and return its pool job
# models is what amber::deck::models returns.
proc amber::timing::chain_deck {spec models header args} {
    variable settle
    variable window
    variable output_edge
    lassign [Path $args] name stages arguments
    set options [Options $arguments]
    set vdd [dict get $spec corner supply]
    set cells [amber::cells::load]

    # Place the cells
    lassign [Place $cells $stages] names netlists instances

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

    set design [Design $name]
    set text [amber::deck::fill chain.sp [dict merge $values [Common $spec $models] [dict create \
        DESIGN $design \
        CELLS [join $names] \
        NETLISTS [join $netlists \n] \
        STAGES [join $instances \n] \
        LOAD [amber::deck::number [dict get $options -load]] \
        SETTLE [amber::deck::number $settle] \
        TSTOP [amber::deck::number [expr {$settle + $length + $window}]]]]]
    return [dict create deck $text label $design records {path} \
        check amber::timing::check_records]
}

# Return the name of the cell state that holds at a set of input levels
proc amber::timing::State {cell inputs} {
    dict for {state levels} [dict get $cell states] {
        set given [dict get $levels inputs]
        if {[dict size $given] == [dict size $inputs] && [lsort -stride 2 $given] eq [lsort -stride 2 $inputs]} {
            return $state
        }
    }
    Fail "[dict get $cell name] has no state with the inputs $inputs"
}

# Return the control lines that check every node a state holds on one instance at a time
# A node off by more than 10% of the supply prints an error line that names it, which fails the job.
proc amber::timing::Held {cell instance nets state vdd time before} {
    set lines {}
    dict for {node level} [dict get $cell states $state holds] {
        if {$node in [dict get $cell ports]} {
            set name [dict get $nets $node]
        } else {
            set name x$instance.[string tolower $node]
        }
        lappend lines "meas tran au_vhold find v($name) at=[amber::deck::number $time]" \
            "if abs(au_vhold - [amber::deck::number [expr {$level * $vdd}]]) gt [amber::deck::number [expr {0.1 * $vdd}]]" \
            "  echo error: state $state is not held on $name before $before" "end"
    }
    return $lines
}

# Write the ngspice deck of the register path and return its pool job
# models is what amber::deck::models returns.
proc amber::timing::register_deck {spec models header args} {
    variable settle
    variable window
    variable register_stages
    variable output_edge
    set options [Options $args -transition]
    set transition [dict get $options -transition]
    set vdd [dict get $spec corner supply]
    set cells [amber::cells::load]

    # Place the cells
    lassign [Place $cells $register_stages] names netlists instances
    lassign $register_stages instance name nets
    set launch [dict get $cells $name]

    # Refuse a transition whose edges would overlap
    # Data falls halfway through the clock's high phase, so every edge must end within half a window.
    set span [expr {max([lindex [amber::header::ramp $header $transition rise] end 0],
        [lindex [amber::header::ramp $header $transition fall] end 0])}]
    if {$span >= $window / 2.0} {
        Fail "an edge at a transition of [amber::deck::number $transition] s takes\
            [amber::deck::number $span] s, not less than half the [amber::deck::number $window] s window"
    }

    # Reset the launch flip-flop, then clock a one and a zero through it
    set first [expr {$settle + $window}]
    set second [expr {$first + 2.0 * $window}]
    lassign [Train $header $transition $vdd [list [list $settle rise]]] reset_wave
    lassign [Train $header $transition $vdd [list [list [expr {$first + $window / 2.0}] fall]]] data_wave
    lassign [Train $header $transition $vdd [list [list $first rise] \
        [list [expr {$first + $window}] fall] [list $second rise]]] clock_wave end

    # Check the launch state before each clock rise
    set checks [concat \
        [Held $launch $instance $nets [State $launch {CLK 0 D 1 RESET_B 1}] $vdd $first "the first clock rise"] \
        [Held $launch $instance $nets [State $launch {CLK 0 D 0 RESET_B 1}] $vdd $second "the second clock rise"]]

    set text [amber::deck::fill register_chain.sp [dict merge [Common $spec $models] [dict create \
        CELLS [join $names] \
        NETLISTS [join $netlists \n] \
        STAGES [join $instances \n] \
        CLOCK_WAVE $clock_wave \
        RESET_WAVE $reset_wave \
        DATA_WAVE $data_wave \
        CHECKS [join $checks \n] \
        FIRST [amber::deck::number $first] \
        SECOND [amber::deck::number $second] \
        CLOCK_INPUT [amber::deck::number [expr {[amber::header::threshold $header input rise] * $vdd}]] \
        RISE_OUTPUT [amber::deck::number \
            [expr {[amber::header::threshold $header output [dict get $output_edge rise]] * $vdd}]] \
        FALL_OUTPUT [amber::deck::number \
            [expr {[amber::header::threshold $header output [dict get $output_edge fall]] * $vdd}]] \
        TSTOP [amber::deck::number [expr {$end + $window}]]]]]
    return [dict create deck $text label amber_register records {path} \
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

# Read one edge's delay of a tool, which must be finite and positive
proc amber::timing::Delay {tool figures edge} {
    if {[catch {dict exists $figures $edge} found] || !$found} {
        Fail "the $tool $edge delay is missing"
    }
    set value [dict get $figures $edge]
    if {![amber::units::finite $value] || !($value > 0)} {
        Fail "the $tool $edge delay '$value' is not a finite positive number"
    }
    return $value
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
        set sta_delay [Delay OpenSTA $sta $edge]
        set spice_delay [Delay ngspice $spice $edge]
        set error [expr {abs($sta_delay - $spice_delay) / $spice_delay}]
        dict set result $edge [dict create sta $sta_delay spice $spice_delay error $error]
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

# Check that each OpenSTA edge lies nearer its own ngspice edge than the other one
# Returns a dict by edge of the distances to its own and to the other ngspice edge in seconds.
# This catches a swapped OpenSTA edge that stays within the bound of compare when the ngspice edges are close.
proc amber::timing::nearer {sta spice} {
    variable resolution
    set delays {}
    foreach edge {rise fall} {
        dict set delays sta $edge [Delay OpenSTA $sta $edge]
        dict set delays spice $edge [Delay ngspice $spice $edge]
    }

    set result {}
    set failures {}
    foreach edge {rise fall} other {fall rise} {
        set delay [dict get $delays sta $edge]
        set own [dict get $delays spice $edge]
        set opposite [dict get $delays spice $other]
        set to_own [expr {abs($delay - $own)}]
        set to_other [expr {abs($delay - $opposite)}]
        dict set result $edge [dict create own $to_own other $to_other]
        if {!($to_other - $to_own > $resolution)} {
            lappend failures [format "%s path: OpenSTA %.4f ps lies %.4f ps from the ngspice %s (%.4f ps)\
                and %.4f ps from the ngspice %s (%.4f ps), not nearer its own edge by more than %g ps" \
                $edge [expr {$delay * 1e12}] [expr {$to_own * 1e12}] $edge [expr {$own * 1e12}] \
                [expr {$to_other * 1e12}] $other [expr {$opposite * 1e12}] [expr {$resolution * 1e12}]]
        }
    }
    if {[llength $failures] > 0} {
        Fail [join $failures \n]
    }
    return $result
}

# Write the deck of a latch whose D a library cell drives, and return its pool job
# The driver's input moves D and a source moves GATE through the events of write_events, from GATE
# high and D low. -mismatch is a dict of cell name to what amber::deck::netlist_text takes.
proc amber::timing::write_deck {spec models header driver latch args} {
    variable write_events
    variable write_start
    variable write_period
    variable write_spacing
    variable write_read
    variable write_step
    set options [dict create -transition 50e-12 -load 5e-15 -mismatch {}]
    if {[llength $args] % 2 != 0} {
        Fail "options must come in pairs, got '$args'"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            Fail "unknown option '$name', expected -transition, -load or -mismatch"
        }
        dict set options $name [expr {$name eq "-mismatch" ? $value : [Positive $name $value]}]
    }
    set vdd [dict get $spec corner supply]
    set cells [amber::cells::load]

    # Find the driver's input level that gives each level of D
    if {![dict exists $cells $driver]} {
        Fail "cell $driver is not in the cell list"
    }
    set drive [dict get $cells $driver]
    if {[llength [dict get $drive inputs]] != 1 || [dict size [dict get $drive functions]] != 1} {
        Fail "$driver is not a cell of one input and one output"
    }
    set input [lindex [dict get $drive inputs] 0]
    set output [lindex [dict keys [dict get $drive functions]] 0]
    set inverting [expr {[amber::cells::evaluate $drive $output [list $input 0]] == 1}]

    # Place the driver and the latch
    lassign [Place $cells [list driver $driver [list $input in $output data] \
        latch $latch {D data GATE gate Q q}]] names netlists instances
    set netlists {}
    foreach name $names {
        set mismatch [expr {[dict exists $options -mismatch $name] ? [dict get $options -mismatch $name] : {}}]
        lappend netlists [amber::deck::netlist_text [dict get $cells $name] $mismatch]
    }

    # Schedule the edges and the reads of every event
    set edges {D {} GATE {}}
    set reads {}
    set start $write_start
    foreach {event moves levels} $write_events {
        set time $start
        foreach {pin edge} $moves {
            if {$pin eq "D" && $inverting} {
                set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
            }
            dict lappend edges $pin [list $time $edge]
            set time [expr {$time + $write_spacing}]
        }
        set at [amber::deck::number [expr {$start + $write_read}]]
        lappend reads "meas tran au_vd find v(data) at=$at" "meas tran au_vq find v(q) at=$at" \
            "echo level $event = \$&au_vd \$&au_vq"
        set start [expr {$start + $write_period}]
    }
    set transition [dict get $options -transition]
    lassign [Train $header $transition $vdd [dict get $edges D]] input_wave
    lassign [Train $header $transition $vdd [dict get $edges GATE]] gate_wave

    set text [amber::deck::fill latch_write.sp [dict merge [amber::deck::corner_fields $spec $models] [dict create \
        DRIVER $driver \
        LATCH $latch \
        CELLS [join $names] \
        NETLISTS [join $netlists \n] \
        STAGES [join $instances \n] \
        INPUT_WAVE $input_wave \
        GATE_WAVE $gate_wave \
        LOAD [amber::deck::number [dict get $options -load]] \
        TSTEP [amber::deck::number $write_step] \
        TSTOP [amber::deck::number [expr {$start}]] \
        READS [join $reads \n] \
        COUNT [expr {[llength $write_events] / 3}]]]]
    return [dict create deck $text label "$driver into $latch" records {level} \
        check amber::timing::check_levels]
}

# Return the names of the write check's events
proc amber::timing::WriteEvents {} {
    variable write_events
    return [lmap {event moves levels} $write_events {set event}]
}

# Refuse level records that miss, repeat or garble an event of the write check
proc amber::timing::check_levels {records} {
    variable number
    set events [WriteEvents]
    set seen {}
    foreach record $records {
        lassign $record kind keys values
        if {$kind ne "level" || [llength $record] != 3 || [llength $keys] != 1
                || [lindex $keys 0] ni $events || [llength $values] != 2} {
            Fail "'$record' is not a level record of a write event"
        }
        set event [lindex $keys 0]
        if {[dict exists $seen $event]} {
            Fail "the levels of $event are printed twice"
        }
        foreach value $values {
            if {![regexp "^${number}\$" $value] || ![amber::units::finite $value]} {
                Fail "the levels of $event read '$value', not a voltage"
            }
        }
        dict set seen $event 1
    }
    foreach event $events {
        if {![dict exists $seen $event]} {
            Fail "no levels of $event were printed"
        }
    }
}

# Read the levels of a write check's pool result
# Returns a dict by event of D and Q in volts.
proc amber::timing::write_levels {entry} {
    set records [amber::pool::records $entry level]
    set levels {}
    foreach event [WriteEvents] {
        if {![dict exists $records [list $event]]} {
            Fail "the result [dict get $entry key] has no levels of $event"
        }
        lassign [dict get $records [list $event]] data q
        dict set levels $event [dict create D [amber::pool::value $data] Q [amber::pool::value $q]]
    }
    return $levels
}

# Judge the levels of a write check against each event's D and Q within 10% of the supply
# Returns one line for each event that misses, none when the latch was written every time.
proc amber::timing::write_misses {levels vdd} {
    variable write_events
    variable number
    set misses {}
    foreach {event moves wanted} $write_events {
        if {[catch {dict get $levels $event} read]} {
            Fail "the levels of $event are missing"
        }
        set wrong {}
        foreach pin {D Q} {
            if {[catch {dict get $read $pin} value] || ![regexp "^${number}\$" $value]
                    || ![amber::units::finite $value]} {
                Fail "the $pin level of $event is not a voltage"
            }
            set target [expr {[dict get $wanted $pin] * $vdd}]
            if {abs($value - $target) > 0.1 * $vdd} {
                lappend wrong [format "%s at %.3f V" $pin $value]
            }
        }
        if {[llength $wrong] > 0} {
            lappend misses [format "%s: %s, where D must be at %.3g V and Q at %.3g V" $event [join $wrong {, }] \
                [expr {[dict get $wanted D] * $vdd}] [expr {[dict get $wanted Q] * $vdd}]]
        }
    }
    return $misses
}
