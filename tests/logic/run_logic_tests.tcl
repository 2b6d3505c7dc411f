#!/usr/bin/env tclsh
# Tests of the logic bench's readers and of its runner's refusals

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests common.tcl]
source [file join $root bench logic logic_results.tcl]
set cases_folder [file join $root tests cases logic]
set runner [file join $root bench logic logic.tcl]

set build ""
foreach {option value} $argv {
    if {$option ne "-build" || $value eq ""} {
        usage
    }
    set build [file normalize $value]
}
if {$build eq ""} {
    usage
}

# Parameter cases: name, file, and either {values NAME VALUE ...} or {error TEXT}
set parameter_cases {
    {parameters_tt model_tt.txt {values fast.offset_mv 0 fast.step_mv 1.533 fast.gm_us 110.9 fast.imax_ua 11.8
        fast.rise_t0_ns 28.92 fast.rise_q_fc 22.91 fast.rise_tau_ns 17.79 fast.fall_t0_ns 0 fast.fall_q_fc 21.37
        fast.fall_tau_ns 86.2 lp.offset_mv 0 lp.step_mv 1.731 lp.gm_us 7.483 lp.imax_ua 0.5925 lp.rise_t0_ns 457.4
        lp.rise_q_fc 14.25 lp.rise_tau_ns 190.7 lp.fall_t0_ns 0 lp.fall_q_fc 20.62 lp.fall_tau_ns 855.4}}
    {parameters_late model_late.txt {values fast.rise_t0_ns 900 fast.fall_t0_ns 900 fast.rise_q_fc 1.9
        lp.rise_t0_ns 18000 lp.fall_t0_ns 18000 lp.fall_q_fc 1.9}}
    {parameters_missing absent.txt {error "are missing"}}
    {parameters_lacks_gm params_lacks_gm.txt {error "lacks lp.gm_us"}}
    {parameters_garbled params_garbled.txt {error "line 5: '3x5' is not a finite number"}}
    {parameters_nan params_nan.txt {error "line 4: 'nan' is not a finite number"}}
    {parameters_unknown params_unknown.txt {error "line 10: unknown parameter fast.fall_charge_fc"}}
    {parameters_twice params_twice.txt {error "line 7: fast.step_mv is given twice"}}
    {parameters_three_words params_three_words.txt {error "line 3: 'name value' expected, found 'fast.step_mv 1.5 mV'"}}
}

# Log cases: name, reader, log, and either {count N} or {error TEXT}
set log_cases {
    {bench_clean bench_failures bench_clean.log {count 0}}
    {bench_two_failures bench_failures bench_two_failures.log {count 2}}
    {bench_no_summary bench_failures bench_no_summary.log {error "no 'failures = N' line"}}
    {bench_two_summaries bench_failures bench_two_summaries.log {error "'failures = N' appears 2 times"}}
    {bench_count_mismatch bench_failures bench_count_mismatch.log
        {error "declares 4 cases, but 2 passed and 1 failed"}}
    {bench_failures_mismatch bench_failures bench_failures_mismatch.log
        {error "counts 0 failures, but 1 cases failed"}}
    {bench_fatal bench_failures bench_fatal.log {error "reported 'FATAL: logic_bench.sv:538"}}
    {bench_empty bench_failures bench_empty.log {error "no 'cases = N' line"}}
    {bench_no_cases bench_failures bench_no_cases.log {error "ran no case"}}
    {reset_clean reset_unknowns reset_clean.log {count 0}}
    {reset_unknowns reset_unknowns reset_unknowns.log {count 5}}
    {reset_sum_mismatch reset_unknowns reset_sum_mismatch.log {error "counts 4 unknowns, but its cases add up to 5"}}
    {reset_pass_with_unknowns reset_unknowns reset_pass_with_unknowns.log
        {error "case released_idle says PASS with 3 unknowns"}}
    {reset_missing_total reset_unknowns reset_missing_total.log {error "no 'reset_unknowns = N' line"}}
    {reset_no_checks reset_unknowns reset_no_checks.log {error "ran 2 cases and 0 checks"}}
    {reset_garbled_case reset_unknowns reset_garbled_case.log
        {error "unreadable case line 'PASS reset released_idle unknowns=x'"}}
}

# Runner cases: name, options (CASES/ is this folder of cases), environment
# changes (EMPTY is an empty folder), expected message. Each must exit
# non-zero and print no figure.
set runner_cases {
    {runner_no_folder {} {SIGNOFF_DIR ""} "environment variable SIGNOFF_DIR is not set"}
    {runner_no_icarus {} {PATH EMPTY} "iverilog is not installed"}
    {runner_no_parameters {-cases CASES/absent} {} "absent/model_tt.txt are missing"}
    {runner_model_refuses {-cases CASES/zero_step} {} "logic_bench stopped"}
    {runner_compile_error {-rtl CASES/broken_rtl.sv} {} "logic_bench does not compile"}
    {runner_unknown_option {-seed 3} {} "unknown option '-seed'"}
}

proc run_parameter_case {name file expect} {
    global cases_folder
    set failed [catch {model_parameters [file join $cases_folder $file]} result]
    lassign $expect kind
    if {$kind eq "error"} {
        set text [lindex $expect 1]
        if {!$failed} {
            return [list "read without error, expected '$text'"]
        }
        if {[string first $text $result] < 0} {
            return [list "error '$result' lacks '$text'"]
        }
        return {}
    }
    if {$failed} {
        return [list "failed: $result"]
    }
    set problems {}
    foreach {key value} [lrange $expect 1 end] {
        if {![dict exists $result $key]} {
            lappend problems "$key missing"
        } elseif {[dict get $result $key] != $value} {
            lappend problems "$key is [dict get $result $key], expected $value"
        }
    }
    return $problems
}

proc run_log_case {name reader file expect} {
    global cases_folder
    set path [file join $cases_folder $file]
    if {![file readable $path]} {
        return [list "case log $path is missing"]
    }
    set failed [catch {$reader [read_text $path]} result]
    lassign $expect kind value
    if {$kind eq "error"} {
        if {!$failed} {
            return [list "read $result without error, expected '$value'"]
        }
        if {[string first $value $result] < 0} {
            return [list "error '$result' lacks '$value'"]
        }
        return {}
    }
    if {$failed} {
        return [list "failed: $result"]
    }
    if {$result != $value} {
        return [list "count $result, expected $value"]
    }
    return {}
}

proc run_runner_case {name options environment message} {
    global build cases_folder runner root
    set folder [file join $build $name]
    file delete -force $folder
    file mkdir $folder
    set arguments [string map [list CASES/ $cases_folder/] $options]

    # Only the keys changed here are restored, because unsetting the whole
    # env array unlinks it from the process environment.
    set saved {}
    foreach key [concat SIGNOFF_DIR [dict keys $environment]] {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        } else {
            dict set saved $key ""
        }
    }
    set ::env(SIGNOFF_DIR) $folder
    foreach {key value} $environment {
        if {$value eq "EMPTY"} {
            set empty [file join $folder empty]
            file mkdir $empty
            set value $empty
        }
        if {$value eq ""} {
            unset -nocomplain ::env($key)
        } else {
            set ::env($key) $value
        }
    }
    set failed [catch {exec [info nameofexecutable] $runner {*}$arguments 2>@1} output]
    dict for {key value} $saved {
        if {$value eq ""} {
            unset -nocomplain ::env($key)
        } else {
            set ::env($key) $value
        }
    }

    set problems {}
    if {!$failed} {
        lappend problems "exited 0"
    }
    if {[string first $message $output] < 0} {
        lappend problems "output lacks '$message': [string trim $output]"
    }
    if {[regexp -line {^\w+ = } $output]} {
        lappend problems "printed a figure"
    }
    return $problems
}

# run
file mkdir $build
set total 0
set failures 0
foreach item $parameter_cases {
    lassign $item name file expect
    set problems [run_parameter_case $name $file $expect]
    incr total
    if {[llength $problems]} {
        incr failures
        puts "FAIL $name: [join $problems {; }]"
    } else {
        puts "PASS $name"
    }
}
foreach item $log_cases {
    lassign $item name reader file expect
    set problems [run_log_case $name $reader $file $expect]
    incr total
    if {[llength $problems]} {
        incr failures
        puts "FAIL $name: [join $problems {; }]"
    } else {
        puts "PASS $name"
    }
}
foreach item $runner_cases {
    lassign $item name options environment message
    set problems [run_runner_case $name $options $environment $message]
    incr total
    if {[llength $problems]} {
        incr failures
        puts "FAIL $name: [join $problems {; }]"
    } else {
        puts "PASS $name"
    }
}
puts "$failures of $total logic runner tests failed"
exit [expr {$failures > 0}]
