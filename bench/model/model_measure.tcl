# Readings and arithmetic of the model bench

source [file join [file dirname [info script]] .. measure.tcl]

# The overdrives (mV) at which the block runs time each edge, smallest first
set law_overdrives {1 20 100}

# The model's law, as model/comparator.sv states it. Currents in uA, times
# in ns, charges in fC.
proc preamp_current {gm_us imax_ua overdrive_mv} {
    return [expr {$imax_ua*tanh($gm_us*$overdrive_mv*1e-3/$imax_ua)}]
}

# charge that the preamp output takes in time_ns after it leaves its clamp
proc law_charge {time_ns tau_ns current_ua} {
    return [expr {$current_ua*($time_ns - $tau_ns*(1.0 - exp(-double($time_ns)/$tau_ns)))}]
}

# t0 + T, where the charge reaches Q at T
proc law_delay {t0_ns q_fc tau_ns current_ua} {
    set low 0.0
    set high [expr {$q_fc/$current_ua + $tau_ns}]
    while {[law_charge $high $tau_ns $current_ua] < $q_fc} {
        set high [expr {2.0*$high}]
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high)/2.0}]
        if {[law_charge $middle $tau_ns $current_ua] < $q_fc} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$t0_ns + ($low + $high)/2.0}]
}

# The tau at which the same charge is reached in time_small at current_small
# and in time_large at current_large, or an empty string if none. A current
# that lags by more than a hundred times the slower edge is not sought.
proc law_tau {time_small current_small time_large current_large} {
    set low [expr {log(1e-6*$time_large)}]
    set high [expr {log(100.0*$time_small)}]
    set gap_low [expr {[law_charge $time_small [expr {exp($low)}] $current_small] \
        - [law_charge $time_large [expr {exp($low)}] $current_large]}]
    set gap_high [expr {[law_charge $time_small [expr {exp($high)}] $current_small] \
        - [law_charge $time_large [expr {exp($high)}] $current_large]}]
    if {$gap_low*$gap_high > 0} {
        return ""
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high)/2.0}]
        set tau [expr {exp($middle)}]
        set gap [expr {[law_charge $time_small $tau $current_small] - [law_charge $time_large $tau $current_large]}]
        if {$gap*$gap_low > 0} {
            set low $middle
            set gap_low $gap
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high)/2.0)}]
}

# The law through the outer two of three delays for a given t0, as a dict of
# t0_ns, q_fc, tau_ns and gap, the charge by which it misses the middle
# delay; or an empty dict where no tau takes it through the outer two
proc law_through {t0 currents delays} {
    lassign $currents current1 current2 current3
    lassign $delays delay1 delay2 delay3
    set tau [law_tau [expr {$delay1 - $t0}] $current1 [expr {$delay3 - $t0}] $current3]
    if {$tau eq ""} {
        return {}
    }
    set q [law_charge [expr {$delay1 - $t0}] $tau $current1]
    return [dict create t0_ns $t0 q_fc $q tau_ns $tau gap [expr {[law_charge [expr {$delay2 - $t0}] $tau $current2] - $q}]]
}

# One edge's t0, Q and tau from its delays at three overdrives, smallest
# first, and the law's currents there. The law goes through the outer two
# delays, with the smallest t0 of at least zero that takes it through the
# middle one as well; where none does, with the t0 that brings it closest
# there. Returns t0_ns q_fc tau_ns.
proc edge_law {currents delays} {
    if {[llength $currents] != 3 || [llength $delays] != 3} {
        error "an edge needs three currents and three delays"
    }
    foreach value [concat $currents $delays] {
        if {![string is double -strict $value] || ![is_finite $value] || $value <= 0} {
            error "'$value' is not a positive number"
        }
    }
    lassign $currents current1 current2 current3
    lassign $delays delay1 delay2 delay3
    if {!($current1 < $current2 && $current2 < $current3)} {
        error "the currents do not grow with the overdrive ($currents uA)"
    }
    if {!($delay1 > $delay2 && $delay2 > $delay3)} {
        error "the delays do not fall with the overdrive ([join $delays {, }] ns)"
    }

    # t0 from zero to just short of the smallest delay
    set steps 400
    set laws {}
    set previous {}
    for {set index 0} {$index < $steps} {incr index} {
        set law [law_through [expr {$delay3*$index/double($steps)}] $currents $delays]
        if {[dict size $law] && [dict get $law gap] == 0} {
            return [dict remove $law gap]
        }
        if {[dict size $law] && [dict size $previous] && [dict get $law gap]*[dict get $previous gap] < 0} {
            set low $previous
            set high $law
            for {set step 0} {$step < 60} {incr step} {
                set middle [law_through [expr {([dict get $low t0_ns] + [dict get $high t0_ns])/2.0}] $currents $delays]
                if {![dict size $middle]} {
                    break
                }
                if {[dict get $middle gap]*[dict get $low gap] > 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            return [dict remove $high gap]
        }
        if {[dict size $law]} {
            lappend laws $law
        }
        set previous $law
    }
    if {![llength $laws]} {
        error "no t0, Q and tau of the law give delays of [join $delays {, }] ns"
    }

    set closest {}
    foreach law $laws {
        set miss [expr {abs([law_delay [dict get $law t0_ns] [dict get $law q_fc] [dict get $law tau_ns] $current2] \
            - $delay2)}]
        if {$closest eq "" || $miss < [lindex $closest 0]} {
            set closest [list $miss $law]
        }
    }
    return [dict remove [lindex $closest 1] gap]
}

# One mode's parameters from its block readings: trip points and gm from
# operating points, imax with the pair fully steered, and each edge's delays
# at the law's overdrives (keys rise1, fall20 and so on). Readings are in V,
# A and s; the result in mV, uS, uA, ns and fC, keyed as the model's
# parameter file names them.
proc mode_parameters {readings} {
    set names {trip0 trip_plus trip_minus gm imax}
    foreach edge {rise fall} {
        foreach overdrive $::law_overdrives {
            lappend names $edge$overdrive
        }
    }
    foreach name $names {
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
    foreach name {gm imax} {
        if {[set $name] <= 0} {
            error "$name is [set $name], not positive"
        }
    }

    set gm_us [expr {$gm*1e6}]
    set imax_ua [expr {$imax*1e6}]
    set currents {}
    foreach overdrive $::law_overdrives {
        lappend currents [preamp_current $gm_us $imax_ua $overdrive]
    }
    set parameters [dict create \
        offset_mv [expr {$trip0*1e3}] \
        step_mv [expr {($trip_plus - $trip_minus)*1e3/30.0}] \
        gm_us $gm_us \
        imax_ua $imax_ua]
    foreach edge {rise fall} {
        set delays {}
        foreach overdrive $::law_overdrives {
            lappend delays [expr {[set $edge$overdrive]*1e9}]
        }
        if {[catch {edge_law $currents $delays} law]} {
            error "$edge edge: $law"
        }
        dict for {name value} $law {
            dict set parameters ${edge}_$name $value
        }
    }
    return $parameters
}

# The model's parameter file, fast mode and low power
proc parameter_text {fast lp} {
    set lines {}
    foreach mode {fast lp} {
        foreach name {offset_mv step_mv gm_us imax_ua rise_t0_ns rise_q_fc rise_tau_ns fall_t0_ns fall_q_fc fall_tau_ns} {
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
