#!/usr/bin/env tclsh
# Tests of the readings of the datasheet plot runs, on made-up logs and tables

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests common.tcl]
source [file join $root bench measure.tcl]
source [file join $root doc plots readings.tcl]
set cases_folder [file join $root tests cases plots]

if {[llength $argv] != 2 || [lindex $argv 0] ne "-build"} {
    usage
}
set build [file normalize [lindex $argv 1]]
file mkdir $build

proc case_text {name} {
    global cases_folder
    return [read_text [file join $cases_folder $name]]
}

proc case_path {name} {
    global cases_folder
    return [file join $cases_folder $name]
}

# Cases: name, script, expectation. {values LIST TOLERANCE} compares a list
# of numbers, {equal VALUE} a result as it stands, {error PATTERN} an error
# whose message matches the glob pattern.
set cases {
    {delay_fall_worse_second_of_two {decision_delays [case_text delay_two_overdrives.log] 1 1e-6}
        {values {4.419797e-08 4.592471e-08 4.592471e-08} 1e-12}}
    {delay_first_of_two {decision_delays [case_text delay_two_overdrives.log] 0 1e-6}
        {values {4.767990e-07 5.200976e-07 5.200976e-07} 1e-12}}
    {delay_rise_worse {decision_delays [case_text delay_rise_worse.log] 0 20e-6}
        {values {6.853e-07 4.222e-07 6.853e-07} 1e-12}}
    {delay_failed_fall {decision_delays [case_text delay_failed_fall.log] 0 1e-6}
        {error "*no value for fall_0*"}}
    {delay_rise_beyond_segment {decision_delays [case_text delay_late_rise.log] 0 1e-6}
        {error "rise_0 is 2.044698e-06 s, outside its 1e-06 s input segment"}}
    {delay_garbled_fall {decision_delays [case_text delay_garbled.log] 0 1e-6}
        {error "*fall_0 is '4.59x471e-08', not a number*"}}
    {delay_missing_overdrive {decision_delays [case_text delay_rise_worse.log] 1 20e-6}
        {error "*no value for rise_1*"}}

    {label_negative {code_label -15} {equal m15}}
    {label_zero {code_label 0} {equal p0}}
    {label_positive {code_label 7} {equal p7}}
    {label_beyond_range {code_label 16} {error "a trim code is an integer from -15 to +15, not '16'"}}
    {label_fraction {code_label 2.5} {error "a trim code is an integer from -15 to +15, not '2.5'"}}
    {levels_negative {code_levels -5} {equal {1 0 1 0 1}}}
    {levels_positive {code_levels 10} {equal {0 1 0 1 0}}}
    {levels_least {code_levels -15} {equal {1 1 1 1 1}}}
    {levels_zero {code_levels 0} {equal {0 0 0 0 0}}}
    {levels_beyond_range {code_levels -16} {error "a trim code is an integer from -15 to +15, not '-16'"}}

    {trip_negative_code {held_trip [case_text trim_held.log] m15} {values {-22.9568} 1e-9}}
    {trip_positive_code {held_trip [case_text trim_held.log] p3} {values {4.54127} 1e-9}}
    {trip_servo_lost {held_trip [case_text trim_lost.log] p15}
        {error "servo lost at p15: the first buffer node is 0.12 V from mid-supply"}}
    {trip_not_printed {held_trip [case_text trim_no_trip.log] p2} {error "*no value for trip_p2*"}}
    {trip_other_code {held_trip [case_text trim_held.log] p15} {error "*no value for mid_error_p15*"}}

    {table_columns {read_table [case_path supply_through_trip.txt] {supply mid level} 5}
        {values {-1.0e-03 -5.0e-05 0.0 5.0e-05 1.0e-03
            -5.03354512e-05 -5.03318822e-05 -5.33148421e-05 -4.66347931e-05 -4.43207710e-05
            1.79999982 1.79999982 0.899996751 1.12227617e-05 1.12227600e-05
            7.40914178e-06 7.40914253e-06 2.79679745e-03 1.79999952 1.79999952} 1e-15}}
    {table_point_count {read_table [case_path supply_through_trip.txt] {supply mid level} 41}
        {error "*supply_through_trip.txt has 5 points, not 41"}}
    {table_other_columns {read_table [case_path supply_other_columns.txt] {supply mid level} 3}
        {error "*supply_other_columns.txt has the columns 'v-sweep supply level', not a scale and 'supply mid level'"}}
    {table_nan {read_table [case_path supply_nan.txt] {supply mid level} 3}
        {error "*supply_nan.txt line 3 holds 'nan', not a finite number"}}
    {table_short_row {read_table [case_path supply_short_row.txt] {supply mid level} 3}
        {error "*supply_short_row.txt line 3 has 3 values, not 4"}}
    {table_missing {read_table [case_path no_such_table.txt] {supply mid level} 3}
        {error "table *no_such_table.txt is missing"}}

    {supply_through_trip {supply_curve [read_table [case_path supply_through_trip.txt] {supply mid level} 5] 1.8}
        {values {-1 50.3354512 -0.05 50.3318822 0 53.3148421 0.05 46.6347931 1 44.3207710} 1e-6}}
    {supply_current_sign {supply_curve [read_table [case_path supply_current_sign.txt] {supply mid level} 5] 1.8}
        {error "VDD delivers -50.3354512 uA; its source current has the wrong sign"}}
    {supply_input_swapped {supply_curve [read_table [case_path supply_out_swapped.txt] {supply mid level} 3] 1.8}
        {error "OUT is 1.79999952e+00 V at the lowest input, not low"}}
    {supply_misses_trip {supply_curve [read_table [case_path supply_no_trip.txt] {supply mid level} 3] 1.8}
        {error "no point reaches the trip point*"}}

    {table_written {
        set path [file join $build table.dat]
        write_table $path {code fast_mv} {{-1 -1.518} {0 -0.003874}}
        read_text $path} {equal "# code fast_mv\n-1 -1.518\n0 -0.003874\n"}}
    {table_row_too_long {write_table /dev/null {code fast_mv} {{-1 -1.518 2}}}
        {error "a row of /dev/null has 3 values, not 2"}}
}

proc check {result expect} {
    set problems {}
    switch [lindex $expect 0] {
        values {
            lassign $expect - wanted tolerance
            set flat [concat {*}$result]
            if {[llength $flat] != [llength $wanted]} {
                return [list "got [llength $flat] values ($flat), not [llength $wanted]"]
            }
            foreach got $flat want $wanted {
                if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
                    lappend problems "got $got, not $want"
                }
            }
        }
        equal {
            if {$result ne [lindex $expect 1]} {
                lappend problems "got '$result', not '[lindex $expect 1]'"
            }
        }
        default {
            lappend problems "expected an error, got the result '$result'"
        }
    }
    return $problems
}

set failures 0
foreach case $cases {
    lassign $case name script expect
    set code [catch $script result]
    if {$code == 1} {
        if {[lindex $expect 0] eq "error" && [string match [lindex $expect 1] $result]} {
            set problems {}
        } else {
            set problems [list "error '$result'"]
        }
    } else {
        set problems [check $result $expect]
    }
    if {[llength $problems] == 0} {
        puts "pass $name"
    } else {
        incr failures
        puts "FAIL $name: [join $problems {; }]"
    }
}
puts "failures = $failures"
exit [expr {$failures > 0}]
