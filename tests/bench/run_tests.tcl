#!/usr/bin/env tclsh
# Tests of the benches' own measurements, on behavioural stand-in comparators.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests common.tcl]
set bench_folder [file join $root bench]
set standin [file join $root tests cases bench comparator.spice]
set vdd 1.8

# Deck cases: name, deck, row parameters, stand-in parameters, changes to the
# stand-in, checks. Times in the stand-in are seconds, offsets and steps volts.
# The stand-in decides at the first time point past its trip point, which is
# the end of the 1 ns input edge, while the bench times from its middle. A
# stand-in delay d therefore reads d + 0.5 ns, within 1 ns in low power,
# where the time step is coarser.
set deck_cases {
    {delay_fall_worse delay {fast 1 cm 0.3} {rise 10n fall 30n rise04 10n fall04 30n} {} {
        {figure tpd_ns 30.5 0.25} {figure tpd04_ns 30.5 0.25} {figure trip_mv 0 0.001}}}
    {delay_rise_worse delay {fast 1 cm 0.3} {rise 30n fall 10n rise04 30n fall04 10n} {} {
        {figure tpd_ns 30.5 0.25} {figure tpd04_ns 30.5 0.25}}}
    {delay_twice_as_fast delay {fast 1 cm 0.3} {rise 5n fall 15n rise04 5n fall04 15n} {} {
        {figure tpd_ns 15.5 0.25} {figure tpd04_ns 15.5 0.25}}}
    {delay_small_overdrive_rise_worse delay {fast 1 cm 0.3} {rise 10n fall 20n rise04 50n fall04 40n} {} {
        {figure tpd_ns 20.5 0.25} {figure tpd04_ns 50.5 0.25}}}
    {delay_small_overdrive_fall_worse delay {fast 1 cm 0.3} {rise 20n fall 10n rise04 40n fall04 50n} {} {
        {figure tpd_ns 20.5 0.25} {figure tpd04_ns 50.5 0.25}}}
    {delay_negative_offset delay {fast 1 cm 0.6} {offset -50m rise 10n fall 30n rise04 10n fall04 30n} {} {
        {figure trip_mv -50 0.001} {figure tpd_ns 30.5 0.25} {figure tpd04_ns 30.5 0.25}}}
    {delay_low_power delay {fast 0 cm 0.3} {rise 2000n fall 2500n rise04 2500n fall04 2000n} {} {
        {figure tpd_ns 2500.5 1} {figure tpd04_ns 2500.5 1}}}
    {delay_no_crossing delay {fast 1 cm 0.3} {hold_out 0} {} {
        {missing tpd_ns} {missing tpd04_ns}}}

    {transition_rise_worse transition {fast 1 cm 0.3} {edge_rise 1n edge_fall 0.5n} {} {
        {figure edge_ns 0.8 0.02} {figure rise_ns 0.8 0.02} {figure fall_ns 0.4 0.02}}}
    {transition_fall_worse transition {fast 1 cm 0.3} {edge_rise 0.5n edge_fall 1.5n} {} {
        {figure edge_ns 1.2 0.02} {figure rise_ns 0.4 0.02}}}
    {transition_negative_offset transition {fast 1 cm 0.6} {offset -50m edge_rise 1n edge_fall 2n} {} {
        {figure edge_ns 1.6 0.02}}}
    {transition_low_power transition {fast 0 cm 0.3} {rise 2000n fall 2000n edge_rise 2n edge_fall 1n} {} {
        {figure edge_ns 1.6 0.02} {figure fall_ns 0.8 0.02}}}
    {transition_no_edge transition {fast 1 cm 0.3} {hold_out 0} {} {
        {missing edge_ns}}}
    {transition_edge_after_window transition {fast 1 cm 0.3} {rise 10n fall 300n} {} {
        {missing edge_ns}}}

    {supply_low_worse supply {fast 1 cm 0.3} {idd_low 40u idd_high 10u idd_trip 25u} {} {
        {figure idd_ua 40 0.01} {figure idd_low_ua 40 0.01} {figure idd_high_ua 10 0.01}
        {figure idd_trip_ua 25 0.01} {figure out_low 0 0.01} {figure out_high 1.8 0.01}}}
    {supply_high_worse supply {fast 1 cm 0.3} {idd_low 10u idd_high 40u idd_trip 25u} {} {
        {figure idd_ua 40 0.01} {figure idd_low_ua 10 0.01} {figure idd_high_ua 40 0.01}
        {figure idd_trip_ua 25 0.01}}}
    {supply_low_high_trip supply {fast 1 cm 0.3} {idd_low 40u idd_high 25u idd_trip 10u} {} {
        {figure idd_ua 40 0.01} {figure idd_trip_ua 10 0.01}}}
    {supply_high_low_trip supply {fast 1 cm 0.3} {idd_low 25u idd_high 40u idd_trip 10u} {} {
        {figure idd_ua 40 0.01} {figure idd_trip_ua 10 0.01}}}
    {supply_trip_low_high supply {fast 1 cm 0.3} {idd_low 25u idd_high 10u idd_trip 40u} {} {
        {figure idd_ua 40 0.01} {figure idd_trip_ua 40 0.01} {figure idd_low_ua 25 0.01}
        {figure idd_high_ua 10 0.01}}}
    {supply_trip_high_low supply {fast 1 cm 0.3} {idd_low 10u idd_high 25u idd_trip 40u} {} {
        {figure idd_ua 40 0.01} {figure idd_trip_ua 40 0.01} {figure idd_low_ua 10 0.01}
        {figure idd_high_ua 25 0.01}}}
    {supply_low_power supply {fast 0 cm 0.3} {idd_low 2u idd_high 0.5u idd_trip 1u rise 2000n fall 2000n} {} {
        {figure idd_ua 2 0.001} {figure idd_trip_ua 1 0.001} {figure idd_high_ua 0.5 0.001}}}
    {supply_low_power_trip_worse supply {fast 0 cm 0.3} {idd_low 2u idd_high 0.5u idd_trip 2.5u rise 2000n fall 2000n} {} {
        {figure idd_ua 2.5 0.001} {figure idd_low_ua 2 0.001}}}
    {supply_negative_offset supply {fast 1 cm 0.3} {offset -60m idd_low 10u idd_high 25u idd_trip 40u} {} {
        {figure idd_ua 40 0.01} {figure trip_mv -60 0.001} {figure mid_error_mv 60 0.01}}}
    {supply_offset_beyond_hold supply {fast 1 cm 0.3} {offset 150m idd_low 10u idd_high 25u idd_trip 40u} {} {
        {missing idd_trip_ua} {missing idd_ua}}}
    {supply_servo_drifts supply {fast 1 cm 0.3} {idd_low 10u idd_high 25u idd_trip 40u mid_drift 1e5} {} {
        {missing idd_trip_ua} {missing idd_ua}}}
    {supply_low_level_within supply {fast 1 cm 0.3} {idd_low 10u idd_high 25u idd_trip 40u low_level 0.08 high_level 0.92} {} {
        {figure idd_ua 40 0.01} {figure out_low 0.144 0.001} {figure out_high 1.656 0.001}}}
    {supply_no_low_state supply {fast 1 cm 0.3} {idd_low 40u idd_high 10u idd_trip 25u low_level 0.12} {} {
        {missing idd_ua}}}
    {supply_no_high_state supply {fast 1 cm 0.3} {idd_low 40u idd_high 10u idd_trip 25u high_level 0.88} {} {
        {missing idd_ua}}}
    {supply_shorted supply {fast 1 cm 0.3} {idd_low 40u idd_high 10u idd_trip 25u} {{^rbias .*$} "&\nvshort VDD VSS 0"} {
        {missing idd_ua}}}

    {offset_positive offset {fast 1 cm 0.3} {offset 2.5m} {} {
        {figure vos_mv 2.5 0.001}}}
    {offset_negative offset {fast 1 cm 0.3} {offset -2.5m} {} {
        {figure vos_mv -2.5 0.001}}}
    {offset_negative_beyond_limit offset {fast 1 cm 0.3} {offset -6m} {} {
        {figure vos_mv -6 0.001}}}
    {offset_no_servo_node offset {fast 1 cm 0.3} {offset 2.5m} {{\mmid\M} stage} {
        {missing vos_mv}}}
    {offset_never_moves offset {fast 1 cm 0.3} {hold_out 0} {} {
        {missing vos_mv}}}

    {trim_symmetric trim {fast 1 cm 0.3} {trim_plus 1.5m trim_minus 1.5m} {} {
        {figure span_mv 22.5 0.001} {figure trip_zero_mv 0 0.001}
        {figure trip_plus_mv 22.5 0.001} {figure trip_minus_mv -22.5 0.001}}}
    {trim_smaller_below trim {fast 1 cm 0.3} {trim_plus 1.5m trim_minus 1.3m} {} {
        {figure span_mv 19.5 0.001}}}
    {trim_smaller_above trim {fast 1 cm 0.3} {trim_plus 1.3m trim_minus 1.5m} {} {
        {figure span_mv 19.5 0.001}}}
    {trim_reversed trim {fast 1 cm 0.3} {trim_plus -1.5m trim_minus -1.5m} {} {
        {figure span_mv -22.5 0.001}}}
    {trim_reversed_below trim {fast 1 cm 0.3} {trim_plus 1.5m trim_minus -1.5m} {} {
        {figure span_mv -22.5 0.001}}}
    {trim_negative_offset trim {fast 1 cm 0.3} {offset -10m} {} {
        {figure span_mv 22.5 0.001} {figure trip_zero_mv -10 0.001}}}
    {trim_no_servo_node trim {fast 1 cm 0.3} {} {{\mmid\M} stage} {
        {missing span_mv}}}

    {function_correct function {} {} {} {
        {figure errors 0 0}}}
    {function_one_wrong function {} {fault_cm 0.45} {} {
        {figure errors 1 0}}}
    {function_low_power_inverted function {} {invert_low_power 1} {} {
        {figure errors 15 0}}}
    {function_stuck_low function {} {hold_out 0} {} {
        {figure errors 16 0}}}
    {function_offset_within_overdrive function {} {offset -15m} {} {
        {figure errors 0 0}}}
    {function_offset_beyond_overdrive function {} {offset -30m} {} {
        {figure errors 15 0}}}
    {function_swing_after_mode_change function {} {mode_lag 1u} {} {
        {figure errors 4 0} {figure wrong 0 0} {figure excursions 4 0}}}
    {function_mid_rail function {} {hold_out 0.5} {} {
        {above errors 0}}}
    {function_shorted function {} {} {{^rbias .*$} "&\nvshort VDD VSS 0"} {
        {missing errors}}}
}

# Calibration cases: name, script run with bench/measure.tcl sourced, and
# either {value NUMBER TOLERANCE}, {equal TEXT} or {error TEXT}.
set search_log {
Circuit: * trim search
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 3205
sign                =  1.800000e+00
bit3                =  1.432100e-09
bit2                =  1.800000e+00
bit1                =  0.000000e+00
bit0                =  1.799999e+00
finished            =  1.800000e+00
centered            =  2.000000e-09
ngspice-45 done
}

set measure_cases {
    {residual_negative {residual -3.0} {value 3.0 1e-12}}
    {residual_positive {residual 1.2} {value 1.2 1e-12}}
    {residual_printed_form {residual -3.000000e+00} {value 3.0 1e-12}}
    {residual_not_a_number {residual failed} {error "not a number"}}
    {residual_nan {residual nan} {error "not finite"}}
    {residual_infinite {residual -inf} {error "not finite"}}
    {trip_nan {trip_from_log "trip_mv = nan\n"} {error "not finite"}}
    {residual_from_log {residual [trip_from_log "trip_mv = -3.000000e+00\n"]} {value 3.0 1e-12}}
    {trip_missing {trip_from_log "vos_mv = 1.0\n"} {error "no value for trip_mv"}}
    {trip_garbled {trip_from_log "trip_mv = 1.0x\n"} {error "not a number"}}
    {trip_two_values {trip_from_log "trip_mv = 1.0\ntrip_mv = 2.0\n"} {error "several values"}}

    {code_minus_15 {signed_code {1 1 1 1 1}} {equal -15}}
    {code_plus_15 {signed_code {0 1 1 1 1}} {equal 15}}
    {code_plus_1 {signed_code {0 0 0 0 1}} {equal 1}}
    {code_plus_8 {signed_code {0 1 0 0 0}} {equal 8}}
    {code_minus_6 {signed_code {1 0 1 1 0}} {equal -6}}
    {code_negative_zero {signed_code {1 0 0 0 0}} {equal 0}}
    {code_four_bits {signed_code {0 1 1 1}} {error "5 bits"}}
    {code_garbled_bit {signed_code {0 1 x 1 1}} {error "0 or 1"}}
    {code_bit_out_of_range {signed_code {0 0 0 0 2}} {error "0 or 1"}}

    {search_bits {search_bits $search_log 1.8} {equal {1 0 1 0 1}}}
    {search_code {signed_code [search_bits $search_log 1.8]} {equal -5}}
    {search_lower_supply {search_bits [string map {1.800000e+00 1.600000e+00 1.799999e+00 1.600000e+00} $search_log] 1.62} {equal {1 0 1 0 1}}}
    {search_missing_bit {search_bits [regsub -line {^bit1 .*$} $search_log {}] 1.8} {error "no value for bit1"}}
    {search_bit_mid_rail {search_bits [regsub -line {^(bit2\s+=\s+)\S+} $search_log {\19.000000e-01}] 1.8} {error "between the logic levels"}}
    {search_not_finished {search_bits [regsub -line {^(finished\s+=\s+)\S+} $search_log {\10.000000e+00}] 1.8} {error "did not finish"}}
    {search_finish_missing {search_bits [regsub -line {^finished .*$} $search_log {}] 1.8} {error "no value for finished"}}
    {search_center_high {search_bits [regsub -line {^(centered\s+=\s+)\S+} $search_log {\11.800000e+00}] 1.8} {error "center is still high"}}
    {search_bit_not_a_number {search_bits [regsub -line {^(bit0\s+=\s+)\S+} $search_log {\1failed}] 1.8} {error "not a number"}}
    {search_bit_twice {search_bits "$search_log\nbit3 = 1.800000e+00\n" 1.8} {error "several values"}}
}

# Model header and ngspice start-up, as sign-off writes them

proc write_setup {build} {
    set reason [write_model_header [file join $build header.spice]]
    if {$reason ne ""} {
        return $reason
    }

    file mkdir [file join $build init]
    write_text [file join $build init .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" ""} \n]
    if {[auto_execok ngspice] eq ""} {
        return "ngspice is not on the PATH"
    }
    return ""
}

# Stand-in copy with the case's parameters and changes

proc write_standin {path parameters changes} {
    global standin
    if {![file readable $standin]} {
        error "stand-in netlist $standin is missing"
    }
    set text [read_text $standin]
    if {![regexp -indices {\.subckt comparator [^\n]*(\n\+[^\n]*)*} $text header]} {
        error "no comparator subcircuit in $standin"
    }
    set line [string range $text {*}$header]
    foreach {name value} $parameters {
        if {![regsub "(\[ \n+\])$name=\\S+" $line "\\1$name=$value" line]} {
            error "the stand-in has no parameter $name"
        }
    }
    set text [string replace $text {*}$header $line]
    foreach {pattern replacement} $changes {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "pattern '$pattern' not found in the stand-in"
        }
    }
    write_text $path $text
}

# Runnable deck: model header and parameters before the bench deck and again
# after it, as sign-off places them. ngspice keeps the last value of a
# parameter, so the deck's own defaults would otherwise win.

proc write_deck {path deck rows standin_path} {
    global bench_folder build vdd
    set source [file join $bench_folder $deck.sp]
    if {![file readable $source]} {
        error "deck $source is missing"
    }
    set lines [split [string trimright [read_text $source]] \n]
    if {[string tolower [lindex $lines end]] eq ".end"} {
        set lines [lrange $lines 0 end-1]
    }
    set parameters [list ".param vdd=$vdd"]
    foreach {name value} $rows {
        lappend parameters ".param $name=$value"
    }

    set body {}
    set top 0
    set cells 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\$ROOT/spice/comparator\.spice\s*$} $line]} {
            set line ".include \"$standin_path\""
            incr top
        } elseif {[regexp {^\.include\s+\$PDK_ROOT(/\S+)\s*$} $line -> rest]} {
            set line ".include \"$::env(PDK_ROOT)$rest\""
            incr cells
        } elseif {[string first {$ROOT} $line] >= 0 || [string first {$PDK_ROOT} $line] >= 0} {
            error "$deck.sp: cannot place '$line'"
        }
        lappend body $line
    }
    if {$top != 1 || $cells != 1} {
        error "$deck.sp includes the comparator $top times and the kit cells $cells times, not once each"
    }
    set text [join [list "* $deck on a stand-in comparator" \
            ".include \"[file join $build header.spice]\"" {*}$parameters {*}$body {*}$parameters .end] \n]
    write_text $path "$text\n"
}

# Figures as ngspice prints them, "name = number". A name printed with no
# value, a word such as "failed", or two different values is no figure.

proc read_figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        return [list missing "not printed"]
    }
    set values [lsort -unique [dict get $figures $name]]
    if {[llength $values] > 1} {
        return [list missing "printed as [join $values {, }]"]
    }
    set value [lindex $values 0]
    if {$value eq ""} {
        return [list missing "printed with no value"]
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        return [list missing "printed as '$value'"]
    }
    return [list number $value]
}

proc run_ngspice {folder} {
    global build
    set ::env(SPICE_USERINIT_DIR) [file join $build init]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > ngspice.log 2>@1} message]
    cd $here
    set log [read_text [file join $folder ngspice.log]]
    set errors {}
    if {$status} {
        lappend errors "ngspice failed: [lindex [split $message \n] 0]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            lappend errors [string trim $line]
        }
    }
    return [list $log $errors]
}

proc run_deck_case {name deck rows parameters changes checks} {
    global build setup_error
    if {$setup_error ne ""} {
        return [list "cannot simulate: $setup_error"]
    }
    set folder [file join $build decks $name]
    file delete -force $folder
    file mkdir $folder
    if {[catch {
        write_standin [file join $folder comparator.spice] $parameters $changes
        write_deck [file join $folder run.sp] $deck $rows [file join $folder comparator.spice]
    } message]} {
        return [list "cannot prepare the run: $message"]
    }
    lassign [run_ngspice $folder] log errors
    set figures [read_figures $log]
    set where "see [file join $folder ngspice.log]"

    set problems {}
    foreach check $checks {
        lassign $check kind figure_name
        lassign [figure $figures $figure_name] status value
        switch -- $kind {
            figure {
                lassign $check -> -> want tolerance
                if {[llength $errors] > 0} {
                    lappend problems "ngspice reported '[lindex $errors 0]' ($where)"
                    return $problems
                }
                if {$status ne "number"} {
                    lappend problems "$figure_name is missing, $value ($where)"
                } elseif {abs($value - $want) > $tolerance} {
                    lappend problems "$figure_name = $value, expected $want within $tolerance"
                }
            }
            above {
                set limit [lindex $check 2]
                if {$status eq "number" && $value <= $limit} {
                    lappend problems "$figure_name = $value, expected no figure or one above $limit"
                }
            }
            missing {
                if {$status eq "number"} {
                    lappend problems "$figure_name = $value, expected no figure"
                }
            }
            default {
                lappend problems "unknown check $kind"
            }
        }
    }
    return $problems
}

proc run_measure_case {script expect} {
    global bench_folder search_log
    set measure [file join $bench_folder measure.tcl]
    if {![file readable $measure]} {
        return [list "$measure is missing"]
    }
    set interpreter [interp create]
    try {
        $interpreter eval [list source $measure]
        $interpreter eval [list set search_log $search_log]
        set status [catch {$interpreter eval $script} result]
    } finally {
        interp delete $interpreter
    }
    lassign $expect kind want tolerance
    switch -- $kind {
        value {
            if {$status} {
                return [list "error '$result', expected $want"]
            }
            if {![string is double -strict $result] || abs($result - $want) > $tolerance} {
                return [list "got '$result', expected $want"]
            }
        }
        equal {
            if {$status} {
                return [list "error '$result', expected '$want'"]
            }
            if {$result ne $want} {
                return [list "got '$result', expected '$want'"]
            }
        }
        error {
            if {!$status} {
                return [list "got '$result', expected an error"]
            }
            if {$want ne "" && [string first $want $result] < 0} {
                return [list "error '$result' lacks '$want'"]
            }
        }
        default {
            return [list "unknown expectation $kind"]
        }
    }
    return {}
}

proc report {name problems} {
    global failures
    if {[llength $problems] == 0} {
        puts "pass $name"
    } else {
        incr failures
        puts "FAIL $name: [join $problems {; }]"
    }
    flush stdout
}

# Main

if {[llength $argv] != 2 || [lindex $argv 0] ne "-build"} {
    usage
}
set build [file normalize [lindex $argv 1]]
file delete -force [file join $build decks]
file mkdir $build
set setup_error [write_setup $build]

set failures 0
foreach case $measure_cases {
    lassign $case name script expect
    if {[catch {run_measure_case $script $expect} problems]} {
        set problems [list "runner error: $problems"]
    }
    report $name $problems
}
foreach case $deck_cases {
    lassign $case name deck rows parameters changes checks
    if {[catch {run_deck_case $name $deck $rows $parameters $changes $checks} problems]} {
        set problems [list "runner error: $problems"]
    }
    report $name $problems
}
puts "failures = $failures"
exit [expr {$failures > 0}]
