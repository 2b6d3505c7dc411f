# Readings of the datasheet plot runs, on top of log_value (bench/measure.tcl)

# Rising and falling delay of one overdrive and the worse of the two, in
# seconds. An edge later than its own input segment belongs to another
# segment, so it is an error.
proc decision_delays {log index segment} {
    set delays {}
    foreach edge {rise fall} {
        set delay [log_value $log ${edge}_$index]
        if {$delay <= 0 || $delay >= $segment} {
            error "${edge}_$index is $delay s, outside its [format %g $segment] s input segment"
        }
        lappend delays $delay
    }
    lassign $delays rise fall
    return [list $rise $fall [expr {max($rise, $fall)}]]
}

proc check_code {code} {
    if {![string is integer -strict $code] || $code < -15 || $code > 15} {
        error "a trim code is an integer from -15 to +15, not '$code'"
    }
}

# Log names of a trim code: m15 for -15, p0 for 0, p15 for +15
proc code_label {code} {
    check_code $code
    return [expr {$code < 0 ? "m[expr {-$code}]" : "p$code"}]
}

# Pin levels of a code, TRIM[4] (the sign) first
proc code_levels {code} {
    check_code $code
    set magnitude [expr {abs($code)}]
    return [list [expr {$code < 0}] [expr {$magnitude >> 3 & 1}] [expr {$magnitude >> 2 & 1}] \
        [expr {$magnitude >> 1 & 1}] [expr {$magnitude & 1}]]
}

# Trip point of one operating point, in mV. It counts only while the servo
# held the first buffer node within 0.1 V of mid-supply.
proc held_trip {log label} {
    set error [log_value $log mid_error_$label]
    if {$error < 0 || $error >= 0.1} {
        error "servo lost at $label: the first buffer node is $error V from mid-supply"
    }
    return [log_value $log trip_$label]
}

# Table written by ngspice's wrdata with wr_singlescale and wr_vecnames: the
# scale and then exactly the named vectors. Returns one list of numbers a
# column, the scale first.
proc read_table {path names count} {
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {[llength $header] != [llength $names] + 1 || [lrange $header 1 end] ne $names} {
        error "$path has the columns '[join $header { }]', not a scale and '$names'"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $count} {
        error "$path has [llength $rows] points, not $count"
    }
    set columns [lrepeat [llength $header] {}]
    set number 1
    foreach row $rows {
        incr number
        if {[llength $row] != [llength $header]} {
            error "$path line $number has [llength $row] values, not [llength $header]"
        }
        set index 0
        foreach value $row {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "$path line $number holds '$value', not a finite number"
            }
            lset columns $index [concat [lindex $columns $index] [list $value]]
            incr index
        }
    }
    return $columns
}

# Supply current in uA from the current of the VDD source, which flows out of
# its positive node and so reads negative
proc supply_ua {amps} {
    set current [expr {-1e6*$amps}]
    if {$current <= 0} {
        error "VDD delivers $current uA; its source current has the wrong sign"
    }
    return $current
}

# Input offset (mV) and supply current (uA) of every point of a sweep from
# the columns {input supply mid level} of read_table. Below the trip point
# OUT is low and above it high, and a sweep through the trip point holds a
# point with the first buffer node within 0.1 V of mid-supply.
proc supply_curve {columns vdd} {
    lassign $columns inputs supplies mids levels
    if {[lindex $levels 0] >= 0.1*$vdd} {
        error "OUT is [lindex $levels 0] V at the lowest input, not low"
    }
    if {[lindex $levels end] <= 0.9*$vdd} {
        error "OUT is [lindex $levels end] V at the highest input, not high"
    }
    set through 0
    foreach mid $mids {
        if {abs($mid - $vdd/2) < 0.1} {
            set through 1
        }
    }
    if {!$through} {
        error "no point reaches the trip point: the first buffer node never comes within 0.1 V of mid-supply"
    }
    set curve {}
    foreach input $inputs amps $supplies {
        lappend curve [expr {1e3*$input}] [supply_ua $amps]
    }
    return $curve
}

# Table for gnuplot: a comment line naming the columns, then the rows
proc write_table {path names rows} {
    set text "# [join $names { }]\n"
    foreach row $rows {
        if {[llength $row] != [llength $names]} {
            error "a row of $path has [llength $row] values, not [llength $names]"
        }
        append text "[join $row { }]\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
