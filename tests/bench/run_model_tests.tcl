#!/usr/bin/env tclsh
# Tests of the model bench's arithmetic and of the model's delay law and hysteresis

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench model model_measure.tcl]

set build [file join $root build model-test]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-build"} {
    set build [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: run_model_tests.tcl ?-build FOLDER?"
    exit 2
}
file mkdir $build
set cases [file join $root tests cases model]

set failures 0
set count 0

proc check {name condition detail} {
    incr ::count
    if {$condition} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: $detail"
        incr ::failures
    }
}

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

proc refused {name script pattern} {
    set caught [catch {uplevel #0 $script} message]
    check $name [expr {$caught && [string match $pattern $message]}] "expected an error like '$pattern', got '$message'"
}

# the law itself
check current_small [near [preamp_current 100 10 0.01] 1e-3 1e-8] [preamp_current 100 10 0.01]
check current_saturates [near [preamp_current 100 10 1000] 10 1e-6] [preamp_current 100 10 1000]
check current_tanh [near [preamp_current 100 10 100] [expr {10*tanh(1.0)}] 1e-12] [preamp_current 100 10 100]
check charge_without_lag [near [law_charge 50 1e-9 2] 100 1e-6] [law_charge 50 1e-9 2]
check charge_lags_by_tau [near [law_charge 1000 10 2] 1980 1e-6] [law_charge 1000 10 2]
check delay_without_lag [near [law_delay 20 100 1e-9 2] 70 1e-6] [law_delay 20 100 1e-9 2]
set delay [law_delay 20 25 30 0.5]
check delay_meets_charge [near [law_charge [expr {$delay - 20}] 30 0.5] 25 1e-9] $delay

# an edge's law from its three delays: a known answer comes back
set currents {0.1 2 9}
set delays {}
foreach current $currents {
    lappend delays [law_delay 20 25 30 $current]
}
set law [edge_law $currents $delays]
check law_t0 [near [dict get $law t0_ns] 20 1e-6] $law
check law_q [near [dict get $law q_fc] 25 1e-6] $law
check law_tau [near [dict get $law tau_ns] 30 1e-6] $law

# delays that would need a negative t0 get t0 = 0 and the outer two exactly
set delays {}
foreach current $currents {
    lappend delays [expr {[law_delay 0 25 30 $current] - 2.0}]
}
set law [edge_law $currents $delays]
check law_no_negative_t0 [near [dict get $law t0_ns] 0 0] $law
foreach index {0 2} {
    set current [lindex $currents $index]
    set expected [lindex $delays $index]
    set got [law_delay 0 [dict get $law q_fc] [dict get $law tau_ns] $current]
    check law_through_point_$index [near $got $expected 1e-6] "$got against $expected"
}

# ff_hot's falling edge in fast mode, flatter than the law can follow: the
# law still goes through 1 and 100 mV and comes within 6% at 20 mV
set currents {}
foreach overdrive $law_overdrives {
    lappend currents [preamp_current 104.541 11.7712 $overdrive]
}
set delays {218.2299 53.25412 26.17232}
set law [edge_law $currents $delays]
check flat_law_t0 [expr {[dict get $law t0_ns] >= 0}] $law
foreach index {0 1 2} tolerance {1e-6 3.2 1e-6} {
    set current [lindex $currents $index]
    set expected [lindex $delays $index]
    set got [law_delay [dict get $law t0_ns] [dict get $law q_fc] [dict get $law tau_ns] $current]
    check flat_law_point_$index [near $got $expected $tolerance] "$got against $expected"
}

refused law_two_points {edge_law {0.1 9} {300 40}} "*three*"
refused law_delays_rise {edge_law {0.1 2 9} {300 40 50}} "*do not fall*"
refused law_currents_fall {edge_law {2 0.1 9} {300 60 40}} "*do not grow*"
refused law_negative_delay {edge_law {0.1 2 9} {300 60 -40}} "*not a positive number*"
refused law_garbled_delay {edge_law {0.1 2 9} {300 6x0 40}} "*not a positive number*"

# a mode's parameters from block readings with a known answer (V, A and s)
set readings [dict create trip0 1e-3 trip_plus 31e-3 trip_minus -29e-3 gm 100e-6 imax 10e-6]
foreach overdrive $law_overdrives {
    set current [preamp_current 100 10 $overdrive]
    dict set readings rise$overdrive [expr {[law_delay 20 25 30 $current]*1e-9}]
    dict set readings fall$overdrive [expr {[law_delay 5 20 80 $current]*1e-9}]
}
set values [mode_parameters $readings]
check offset [near [dict get $values offset_mv] 1.0 1e-9] [dict get $values offset_mv]
check step [near [dict get $values step_mv] 2.0 1e-9] [dict get $values step_mv]
check gm [near [dict get $values gm_us] 100.0 1e-9] [dict get $values gm_us]
check imax [near [dict get $values imax_ua] 10.0 1e-9] [dict get $values imax_ua]
foreach {name expected} {rise_t0_ns 20 rise_q_fc 25 rise_tau_ns 30 fall_t0_ns 5 fall_q_fc 20 fall_tau_ns 80} {
    check $name [near [dict get $values $name] $expected 1e-5] [dict get $values $name]
}

# readings that must not give parameters
refused missing_reading {mode_parameters [dict remove $readings gm] } "*no gm*"
refused missing_edge_reading {mode_parameters [dict remove $readings fall20]} "*no fall20*"
refused nan_reading {mode_parameters [dict replace $readings rise1 NaN]} "*rise1*"
refused negative_imax {mode_parameters [dict replace $readings imax -1e-6]} "*imax*not positive*"
refused code_does_not_move {mode_parameters [dict replace $readings trip_plus -30e-3]} "*does not rise*"
refused edge_slower_at_more_overdrive {mode_parameters [dict replace $readings fall100 1e-6]} "fall edge:*do not fall*"

# the parameter file names every parameter of both modes once
set text [parameter_text $values $values]
check parameter_lines [expr {[llength [split $text \n]] == 20}] $text
check parameter_name [regexp -line {^lp\.fall_tau_ns 80$} $text] $text

# worse edge and the absolute error
check worse_rise [near [worse_edge 50 40 x] 50 0] [worse_edge 50 40 x]
check worse_fall [near [worse_edge 40 50 x] 50 0] [worse_edge 40 50 x]
check error_slower [near [delay_error_pct 60 50] 20.0 1e-9] [delay_error_pct 60 50]
check error_faster_is_positive [near [delay_error_pct 40 50] 20.0 1e-9] [delay_error_pct 40 50]
check error_twice_as_fast [expr {[delay_error_pct 25 50] > 20}] [delay_error_pct 25 50]
refused missing_edge {worse_edge 50 {} x} "*delay of ''*"
refused garbled_edge {worse_edge 50 abc x} "*delay of 'abc'*"
refused zero_transistors {delay_error_pct 40 0} "*transistors*"
refused garbled_model {delay_error_pct abc 50} "*model*"

# a transistor edge missing from its segment gives a lower bound
check edge_present [expr {[edge_or_bound 45.0 1999.5] eq {45.0 0}}] [edge_or_bound 45.0 1999.5]
check edge_missing [expr {[edge_or_bound -1e9 1999.5] eq {1999.5 1}}] [edge_or_bound -1e9 1999.5]
refused edge_zero {edge_or_bound 0 1999.5} "*delay of '0'*"
refused edge_garbled {edge_or_bound 4x5 1999.5} "*delay of '4x5'*"
check bound_error [near [bounded_error_pct 59.4 1999.5 1] 97.029 0.001] [bounded_error_pct 59.4 1999.5 1]
check measured_model_slower [near [bounded_error_pct 60 50 0] 20.0 1e-9] [bounded_error_pct 60 50 0]
refused bound_model_slower {bounded_error_pct 2500 1999.5 1} "*error is unknown*"

# the model itself, fed the bench's steps, against the law
set model [file join $root model comparator.sv]
set testbench [file join $root bench model model_tb.sv]
set program [file join $build model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $program $testbench $model 2>@1} message]} {
    check model_compiles 0 $message
} else {
    proc run_model {file args} {
        return [exec vvp -n $::program +comparator_params=[file join $::cases $file] {*}$args 2>@1]
    }

    # known.txt, as its lines give the law
    set known {
        fast {gm 100 imax 10 rise {20 25 30} fall {5 20 80}}
        lp {gm 5 imax 0.5 rise {400 20 300} fall {0 20 900}}
    }
    set output [run_model known.txt +hysteresis]
    foreach mode {fast lp} {
        set law [dict get $known $mode]
        foreach overdrive $law_overdrives {
            set current [preamp_current [dict get $law gm] [dict get $law imax] $overdrive]
            foreach edge {rise fall} {
                set expected [law_delay {*}[dict get $law $edge] $current]
                set name ${mode}_$edge${overdrive}_ns
                if {[catch {log_value $output $name} got]} {
                    check model_$name 0 $got
                } else {
                    check model_$name [near $got $expected [expr {0.002 + 1e-5*$expected}]] "$got against $expected"
                }
            }
        }

        # HYST 11 pulls 24 units, 12 steps on each side of the trip point
        foreach setting {00 11} expected {0 24} {
            set name ${mode}_hysteresis${setting}_steps
            if {[catch {log_value $output $name} got]} {
                check model_$name 0 $got
            } else {
                check model_$name [near $got $expected 0.2] "$got steps against $expected"
            }
        }
    }

    # a model twice as fast as those transistors must miss the 20% row
    set output [run_model twice_as_fast.txt]
    foreach overdrive $law_overdrives {
        set current [preamp_current 100 10 $overdrive]
        set transistors [worse_edge [law_delay 20 25 30 $current] [law_delay 5 20 80 $current] transistors]
        set model [worse_edge [log_value $output fast_rise${overdrive}_ns] [log_value $output fast_fall${overdrive}_ns] model]
        set error [delay_error_pct $model $transistors]
        check model_twice_as_fast_misses_$overdrive [expr {$error > 20}] "error $error %"
    }

    refused model_missing_file {run_model absent.txt} "*cannot read*"
    refused model_lacks_a_parameter {run_model lacks_gm.txt} "*lacks fast.gm_us*"
    refused model_garbled_line {run_model garbled.txt} "*not \"name value\"*"
    refused model_unknown_name {run_model unknown.txt} "*unknown parameter*"
    refused model_zero_charge {run_model zero_charge.txt} "*not set*"
}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
