#!/usr/bin/env tclsh
# Tests of the model bench's arithmetic and of the model's delay law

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

# block readings with a known answer
set readings [dict create trip0 1e-3 trip_plus 31e-3 trip_minus -29e-3 gm 100e-6 \
    q_fall 40e-15 q_rise 60e-15 t0_rise 20e-9 t0_fall 15e-9]
set values [mode_parameters $readings 20.0]
check offset [near [dict get $values offset_mv] 1.0 1e-9] [dict get $values offset_mv]
check step [near [dict get $values step_mv] 2.0 1e-9] [dict get $values step_mv]
check gm [near [dict get $values gm_us] 100.0 1e-9] [dict get $values gm_us]

# rise 20 + 40/2 = 40 ns, fall 15 + 60/2 = 45 ns, so the falling edge's charge
check slower_fall_q [near [dict get $values q_fc] 60.0 1e-9] [dict get $values q_fc]
check slower_fall_t0 [near [dict get $values t0_ns] 15.0 1e-9] [dict get $values t0_ns]

# and the other order: rise 30 + 20 = 50 ns
dict set readings t0_rise 30e-9
set values [mode_parameters $readings 20.0]
check slower_rise_q [near [dict get $values q_fc] 40.0 1e-9] [dict get $values q_fc]
check slower_rise_t0 [near [dict get $values t0_ns] 30.0 1e-9] [dict get $values t0_ns]

# a smaller overdrive weighs the charge more: at 5 mV, rise 30 + 80, fall 15 + 120
set values [mode_parameters $readings 5.0]
check overdrive_moves_edge [near [dict get $values q_fc] 60.0 1e-9] [dict get $values q_fc]

# readings that must not give parameters
refused missing_reading {mode_parameters [dict remove $readings gm] 20.0} "*no gm*"
refused nan_reading {mode_parameters [dict replace $readings q_rise NaN] 20.0} "*q_rise*"
refused negative_charge {mode_parameters [dict replace $readings q_fall -1e-15] 20.0} "*q_fall*not positive*"
refused code_does_not_move {mode_parameters [dict replace $readings trip_plus -30e-3] 20.0} "*does not rise*"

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

# the model itself, fed the bench's steps: t0 + Q/(gm Vod) = 20 + 100/(100*20) us
set model [file join $root model comparator.sv]
set testbench [file join $root bench model model_tb.sv]
set program [file join $build model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $program $testbench $model 2>@1} message]} {
    check model_compiles 0 $message
} else {
    proc run_model {file} {
        set output [exec vvp -n $::program +comparator_params=[file join $::cases $file] 2>@1]
        return [list [log_value $output rise20_ns] [log_value $output fall20_ns]]
    }
    lassign [run_model known.txt] rise fall
    check model_known_rise [near $rise 70.0 0.5] $rise
    check model_known_fall [near $fall 70.0 0.5] $fall

    # a model twice as fast as those transistors must miss the 20% row
    lassign [run_model twice_as_fast.txt] rise fall
    set error [delay_error_pct [worse_edge $rise $fall model] 70.0]
    check model_twice_as_fast_misses [expr {$error > 20}] "error $error %"

    refused model_missing_file {run_model absent.txt} "*cannot read*"
    refused model_lacks_a_parameter {run_model lacks_gm.txt} "*lacks some*"
    refused model_garbled_line {run_model garbled.txt} "*not \"name value\"*"
    refused model_unknown_name {run_model unknown.txt} "*unknown parameter*"
    refused model_zero_charge {run_model zero_charge.txt} "*not set*"
}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
