# Deck cost levers against the decks without them

namespace eval amber::levers {
    variable names {step early predict}
}

# Throw a lever error
proc amber::levers::Fail {message} {
    return -code error -level 2 -errorcode {AMBER LEVERS} $message
}

# Return a spec with one lever taken out
# step puts back the plain time step, early drops the early stop and predict drops the
# predicted bracket.
proc amber::levers::without {spec lever plain_step} {
    variable names
    switch -- $lever {
        step {
            if {![amber::units::finite $plain_step] || $plain_step <= 0} {
                Fail "the plain time step \"$plain_step\" must be a positive time"
            }
            return [dict replace $spec timestep $plain_step]
        }
        early {
            return [dict replace $spec early_stop {}]
        }
        predict {
            return [dict replace $spec samples [dict remove [dict get $spec samples] predict]]
        }
        default {
            Fail "unknown lever \"$lever\", expected one of [join $names {, }]"
        }
    }
}

# Return the first points of a cell's Monte Carlo stream, or of the SSS stream of a scale
proc amber::levers::draw {spec cells name count scale} {
    set flat [amber::qcrit::models $spec]
    set params [amber::kit::mismatch_params [lindex $flat 1]]
    set dimension [llength [amber::sample::variables [dict get $cells $name] $params]]
    set stream [expr {$scale == 1 ? $amber::mc::stream : [amber::sss::stream_of $scale]}]
    set random [amber::random::stream [dict get $spec samples seed] $stream]
    set values [amber::random::normals random [expr {$count * $dimension}]]
    set points {}
    for {set first 0} {$first < [llength $values]} {incr first $dimension} {
        lappend points [lmap value [lrange $values $first [expr {$first + $dimension - 1}]] {expr {$scale * $value}}]
    }
    return $points
}

# Return the nominal Qcrit of every pair of some cells under a spec, as a dict of cell name to pairs
proc amber::levers::nominal {spec cells names jobs} {
    set plan [amber::qcrit::plan $spec $cells $names]
    set fields [amber::deck::models [amber::qcrit::models $spec]]
    set decks {}
    foreach name $names {
        set job [amber::deck::qcrit $spec [dict get $cells $name] [dict get $plan $name] $fields]
        dict set job label "$name nominal"
        lappend decks $job
    }
    set nominal {}
    foreach name $names result [amber::pool::run $decks -jobs $jobs] {
        dict for {pair value} [amber::sample::values $result] {
            if {$value eq "none"} {
                Fail "$name [join $pair] reads none at nominal, so a sample bracket has no start"
            }
            dict set nominal $name $pair $value
        }
    }
    return $nominal
}

# Measure every pair of some cells at their points under a spec
# points is a dict of cell name to a list of points. A cell of models (a dict of cell name to
# its model) starts its predicted brackets from that model, and any other cell's gradient is
# measured under the spec. Returns a dict of cell name to a list, one per point, of dicts of
# pair to the Qcrit and bracket records, and the models used.
proc amber::levers::measure {spec cells points jobs {models {}}} {
    set names [dict keys $points]
    set plan [amber::qcrit::plan $spec $cells $names]
    set flat [amber::qcrit::models $spec]

    # Start every bracket from the nominal Qcrit of the same spec
    set nominal [nominal $spec $cells $names $jobs]

    # Run the sample decks, predicting brackets where the spec asks
    set id [amber::sample::create $spec $cells $plan $nominal $flat -jobs $jobs \
        -bracket [dict get $spec samples bracket] -label levers]
    set measured {}
    set used {}
    try {
        foreach name $names {
            if {[dict exists $spec samples predict]} {
                if {[dict exists $models $name]} {
                    amber::sample::use_model $id $name [dict get $models $name] [dict get $spec samples predict]
                } else {
                    amber::sample::predict $id $name 1.0 [dict get $spec samples predict] \
                        [amber::path build levers gradient $name.tsv] "amber::levers::measure"
                }
                dict set used $name [amber::sample::model $id $name]
            }
            amber::sample::context $id levers 1 0 0
            dict set measured $name [amber::sample::records $id $name [dict get $points $name]]
        }
    } finally {
        amber::sample::destroy $id
    }
    return [list $measured $used]
}

# Compare the Qcrit of two measurements of the same points
# Returns the largest relative deviation of a number, where it lies, the count of pairs whose
# none, lost or failed reading does not match, and the count of pairs whose bracket records differ.
proc amber::levers::compare {reference other} {
    if {[lsort [dict keys $reference]] ne [lsort [dict keys $other]]} {
        Fail "the measurements hold other cells: [dict keys $reference] against [dict keys $other]"
    }
    set worst 0.0
    set where ""
    set nones 0
    set brackets 0
    dict for {name rows} $reference {
        set others [dict get $other $name]
        if {[llength $rows] != [llength $others]} {
            Fail "$name has [llength $rows] points against [llength $others]"
        }
        set index 0
        foreach row $rows row_other $others {
            dict for {pair record} $row {
                if {![dict exists $row_other $pair]} {
                    Fail "$name point $index has no [join $pair] in the second measurement"
                }
                set value [dict get $record qcrit]
                set value_other [dict get $row_other $pair qcrit]
                if {[dict get $record bracket] ne [dict get $row_other $pair bracket]} {
                    incr brackets
                }
                if {$value in {none lost failed} || $value_other in {none lost failed}} {
                    if {$value ne $value_other} {
                        incr nones
                    }
                    continue
                }
                if {!($value > 0) || !($value_other > 0)} {
                    Fail "$name point $index [join $pair] has a Qcrit that is not a charge above 0"
                }
                set deviation [expr {abs($value_other - $value) / $value}]
                if {$deviation > $worst} {
                    set worst $deviation
                    set where "$name point $index [join $pair]"
                }
            }
            incr index
        }
    }
    return [dict create worst $worst where $where nones $nones brackets $brackets]
}
