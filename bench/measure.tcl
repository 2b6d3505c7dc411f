# Readings from ngspice logs for the calibration bench

# NaN differs from itself, and an infinity has no finite size
proc is_finite {number} {
    return [expr {$number == $number && abs($number) < 1e300}]
}

# Value of "name = number" as ngspice prints a measure or a print; an error if
# it is missing, printed twice with different values, or not a number.
proc log_value {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> text]} {
            if {![string is double -strict $text]} {
                error "$name is '$text', not a number"
            }
            if {![is_finite $text]} {
                error "$name is '$text', which is not finite"
            }
            lappend found $text
        }
    }
    if {[llength $found] == 0} {
        error "the log has no value for $name"
    }
    if {[llength [lsort -unique -real $found]] > 1} {
        error "the log has several values for $name: $found"
    }
    return [lindex $found 0]
}

# Logic level of an analog bridge output; anything between 10% and 90% of
# the supply is an error, not a guess.
proc logic_level {value vdd what} {
    if {$value < 0.1*$vdd} {
        return 0
    }
    if {$value > 0.9*$vdd} {
        return 1
    }
    error "$what sits at $value V, between the logic levels"
}

# Code bits {sign bit3 bit2 bit1 bit0} at the end of a search. The search
# must have finished, with the half-step unit off.
proc search_bits {log vdd} {
    if {[logic_level [log_value $log finished] $vdd "cal_done"] != 1} {
        error "the search did not finish"
    }
    if {[logic_level [log_value $log centered] $vdd "center"] != 0} {
        error "center is still high after the search"
    }
    set bits {}
    foreach name {sign bit3 bit2 bit1 bit0} {
        lappend bits [logic_level [log_value $log $name] $vdd $name]
    }
    return $bits
}

# Sign-magnitude code as a signed number, -15 to +15
proc signed_code {bits} {
    if {[llength $bits] != 5} {
        error "a code has 5 bits, not [llength $bits]"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "a code bit is 0 or 1, not '$bit'"
        }
    }
    lassign $bits sign bit3 bit2 bit1 bit0
    set magnitude [expr {8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0}]
    return [expr {$sign ? -$magnitude : $magnitude}]
}

proc trip_from_log {log} {
    return [log_value $log trip_mv]
}

# The residual is judged by its size, whatever its sign
proc residual {trip_mv} {
    if {![string is double -strict $trip_mv]} {
        error "trip point '$trip_mv' is not a number"
    }
    if {![is_finite $trip_mv]} {
        error "trip point '$trip_mv' is not finite"
    }
    return [expr {abs($trip_mv)}]
}
