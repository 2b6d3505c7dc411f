# Readers of the logic bench's model parameters and logs

set model_parameter_names {
    fast.offset_mv fast.step_mv fast.gm_us fast.imax_ua
    fast.rise_t0_ns fast.rise_q_fc fast.rise_tau_ns fast.fall_t0_ns fast.fall_q_fc fast.fall_tau_ns
    lp.offset_mv lp.step_mv lp.gm_us lp.imax_ua
    lp.rise_t0_ns lp.rise_q_fc lp.rise_tau_ns lp.fall_t0_ns lp.fall_q_fc lp.fall_tau_ns
}

# A parameter file holds "name value" lines of the comparator model, each
# name exactly once, and comments from # to the end of a line. Returns a
# dict of name and value.
proc model_parameters {path} {
    if {![file isfile $path]} {
        error "model parameters $path are missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*} $line {} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> name value]} {
            error "$path line $number: 'name value' expected, found '$line'"
        }
        if {$name ni $::model_parameter_names} {
            error "$path line $number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "$path line $number: $name is given twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e30} {
            error "$path line $number: '$value' is not a finite number"
        }
        dict set parameters $name [format %.12g $value]
    }
    foreach name $::model_parameter_names {
        if {![dict exists $parameters $name]} {
            error "$path lacks $name"
        }
    }
    return $parameters
}

# One line of a log that is "NAME = count", exactly once
proc log_count {log name} {
    set values [regexp -all -inline -line "^[string map {. \\.} $name] = (\\d+)\$" $log]
    if {[llength $values] == 0} {
        error "no '$name = N' line"
    }
    if {[llength $values] > 2} {
        error "'$name = N' appears [expr {[llength $values] / 2}] times"
    }
    return [lindex $values 1]
}

# A simulator's own error line voids a log.
proc check_simulator_lines {log} {
    foreach line [split $log \n] {
        if {[regexp {^(ERROR|FATAL|Error|Fatal)\y} $line]} {
            error "the simulator reported '[string trim $line]'"
        }
    }
}

# Self-checking bench: a PASS or FAIL line for each case, then "cases = N"
# and "failures = N", which must agree with those lines. Returns the
# failures.
proc bench_failures {log} {
    check_simulator_lines $log
    set passed [regexp -all -line {^PASS } $log]
    set failed [regexp -all -line {^FAIL } $log]
    set cases [log_count $log cases]
    set failures [log_count $log failures]
    if {$cases == 0} {
        error "the bench ran no case"
    }
    if {$passed + $failed != $cases} {
        error "the bench declares $cases cases, but $passed passed and $failed failed"
    }
    if {$failed != $failures} {
        error "the bench counts $failures failures, but $failed cases failed"
    }
    return $failures
}

# Reset test: a PASS or FAIL line for each case, ending "unknowns=N", then
# "cases = N", "checks = N" and "reset_unknowns = N", the sum of the cases.
# Returns that sum.
proc reset_unknowns {log} {
    check_simulator_lines $log
    set lines 0
    set sum 0
    foreach line [split $log \n] {
        if {![regexp {^(PASS|FAIL) } $line]} {
            continue
        }
        if {![regexp {^(PASS|FAIL) reset (\S+) unknowns=(\d+)$} $line -> verdict name count]} {
            error "unreadable case line '$line'"
        }
        if {($verdict eq "PASS") != ($count == 0)} {
            error "case $name says $verdict with $count unknowns"
        }
        incr lines
        incr sum $count
    }
    set cases [log_count $log cases]
    set checks [log_count $log checks]
    set total [log_count $log reset_unknowns]
    if {$cases == 0 || $checks == 0} {
        error "the reset test ran $cases cases and $checks checks"
    }
    if {$lines != $cases} {
        error "the reset test declares $cases cases, but has $lines case lines"
    }
    if {$sum != $total} {
        error "the reset test counts $total unknowns, but its cases add up to $sum"
    }
    return $total
}
