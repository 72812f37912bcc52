# Units of measure

namespace eval amber::units {
    variable dimensions {
        time        {fs -15 ps -12 ns -9 us -6 ms -3 s 0}
        charge      {aC -18 fC -15 pC -12 nC -9 C 0}
        voltage     {uV -6 mV -3 V 0}
        capacitance {aF -18 fF -15 pF -12 nF -9 F 0}
        temperature {degC 0}
        fraction    {% -2}
        sigma       {sigma 0}
        ratio       {x 0}
        angle       {deg 0}
    }
    variable nouns {
        time "a time" charge "a charge" voltage "a voltage" capacitance "a capacitance"
        temperature "a temperature" fraction "a fraction"
        sigma "a sigma level" ratio "a ratio" angle "an angle"
    }
}

# Throw a unit error
proc amber::units::Fail {message} {
    return -code error -level 2 -errorcode {AMBER UNIT} $message
}

# Return the dimension a unit belongs to, or an empty string
proc amber::units::dimension_of {unit} {
    variable dimensions
    dict for {dimension units} $dimensions {
        if {[dict exists $units $unit]} {
            return $dimension
        }
    }
    return {}
}

# Return the units of a dimension
proc amber::units::units_of {dimension} {
    variable dimensions
    if {![dict exists $dimensions $dimension]} {
        Fail "unknown dimension \"$dimension\", expected one of [join [dict keys $dimensions]]"
    }
    return [dict keys [dict get $dimensions $dimension]]
}

# Parse a value with its unit into SI units
proc amber::units::parse {value dimension} {
    variable dimensions
    variable nouns
    set units [units_of $dimension]
    set expected "expected [dict get $nouns $dimension] in [join $units]"

    # Split the number from its unit
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([-+]?[0-9]+))?([A-Za-z%]*)$}
    if {![regexp $pattern $value -> mantissa exponent unit]} {
        Fail "\"$value\" is not a number with a unit, $expected"
    }
    if {$unit eq {}} {
        Fail "\"$value\" has no unit, $expected"
    }
    set found [dimension_of $unit]
    if {$found eq {}} {
        Fail "\"$value\" has an unknown unit \"$unit\", $expected"
    }
    if {$found ne $dimension} {
        Fail "\"$value\" is [dict get $nouns $found], $expected"
    }

    # Shift the decimal exponent so the value is rounded only once
    if {$exponent eq {}} {
        set exponent 0
    }
    set shift [dict get $dimensions $dimension $unit]
    set number [expr {double("${mantissa}e[expr {$exponent + $shift}]")}]
    if {![finite $number]} {
        Fail "\"$value\" is not [dict get $nouns $dimension] of finite size"
    }
    return $number
}

# Tell whether a value is a finite number
proc amber::units::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }

    # Catch the comparison because expr throws on NaN
    if {[catch {expr {abs($value) <= 1.7976931348623157e308}} inside]} {
        return 0
    }
    return $inside
}

# Parse a plain non-negative integer
proc amber::units::count {value} {
    if {![regexp {^[0-9]+$} $value]} {
        Fail "\"$value\" is not a count, expected a plain non-negative integer"
    }

    # Drop leading zeros so the digits are never read as octal
    set digits [string trimleft $value 0]
    if {$digits eq {}} {
        return 0
    }
    return [expr {$digits + 0}]
}

# Format a charge in fC with six significant digits
proc amber::units::format_fc {coulombs} {
    if {![finite $coulombs]} {
        Fail "\"$coulombs\" is not a finite charge in coulombs"
    }
    return [format %.6g [expr {$coulombs * 1e15}]]
}
