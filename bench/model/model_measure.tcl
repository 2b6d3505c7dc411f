# Readings and arithmetic of the model bench

source [file join [file dirname [info script]] .. measure.tcl]

# One mode's parameters from its block readings. Each edge has its own charge
# and back-end delay, and the model carries the edge that is slower at the
# comparison overdrive. Readings are in V, A, C and s; the result in mV, uS,
# fC and ns, keyed as the model's parameter file names them.
proc mode_parameters {readings overdrive_mv} {
    foreach name {trip0 trip_plus trip_minus gm q_fall q_rise t0_fall t0_rise} {
        if {![dict exists $readings $name]} {
            error "the block runs give no $name"
        }
        set $name [dict get $readings $name]
        if {![is_finite [set $name]]} {
            error "$name is not finite"
        }
    }
    if {$trip_plus <= $trip_minus} {
        error "the trip point does not rise with the code ([format %.3g $trip_minus] V at -15, [format %.3g $trip_plus] V at +15)"
    }
    foreach name {gm q_fall q_rise t0_fall t0_rise} {
        if {[set $name] <= 0} {
            error "$name is [set $name], not positive"
        }
    }

    # OUT rises when OUTA falls from its upper clamp, and falls when OUTA rises
    set gm_us [expr {$gm*1e6}]
    set slowest {}
    foreach edge {rise fall} outa {fall rise} {
        set q_fc [expr {[set q_$outa]*1e15}]
        set t0_ns [expr {[set t0_$edge]*1e9}]
        set delay [expr {$t0_ns + $q_fc/($gm_us*$overdrive_mv)*1e3}]
        if {$slowest eq "" || $delay > [lindex $slowest 0]} {
            set slowest [list $delay $q_fc $t0_ns]
        }
    }
    return [dict create \
        offset_mv [expr {$trip0*1e3}] \
        step_mv [expr {($trip_plus - $trip_minus)*1e3/30.0}] \
        t0_ns [lindex $slowest 2] \
        q_fc [lindex $slowest 1] \
        gm_us $gm_us]
}

# The model's parameter file, fast mode and low power
proc parameter_text {fast lp} {
    set lines {}
    foreach mode {fast lp} {
        foreach name {offset_mv step_mv t0_ns q_fc gm_us} {
            lappend lines [format "%s.%s %.6g" $mode $name [dict get [set $mode] $name]]
        }
    }
    return [join $lines \n]
}

# Worse edge of a pair of delays, each of which must be there and positive
proc worse_edge {rise fall what} {
    foreach value [list $rise $fall] {
        if {![string is double -strict $value] || ![is_finite $value] || $value <= 0} {
            error "$what has a delay of '$value'"
        }
    }
    return [expr {max($rise, $fall)}]
}

# Absolute error of the model's delay against the transistors', in percent
proc delay_error_pct {model transistors} {
    if {![string is double -strict $transistors] || $transistors <= 0} {
        error "the transistors' delay is '$transistors'"
    }
    if {![string is double -strict $model] || $model <= 0} {
        error "the model's delay is '$model'"
    }
    return [expr {abs(double($model) - $transistors)/$transistors*100.0}]
}

# Delay of one transistor edge in ns, or where the edge never came within its
# segment (the deck leaves a negative value), the segment itself as a lower
# bound. Returns the delay and 1 if it is a bound.
proc edge_or_bound {value segment} {
    if {![string is double -strict $value] || ![is_finite $value] || $value == 0} {
        error "the transistors have a delay of '$value'"
    }
    if {$value < 0} {
        return [list $segment 1]
    }
    return [list $value 0]
}

# Error of the model against a transistor delay that may be a lower bound.
# Against a bound the error is a lower bound too, as long as the model is
# faster than the bound; otherwise nothing can be said.
proc bounded_error_pct {model transistors bound} {
    if {$bound && $model >= $transistors} {
        error "the transistors gave no edge within [format %.4g $transistors] ns, and the model's [format %.4g $model] ns is no faster, so the error is unknown"
    }
    return [delay_error_pct $model $transistors]
}

