#!/usr/bin/env tclsh
# Tests of the figures read from a flow run

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases_folder [file join $root tests cases flow]
set reader [file join $root flow report.tcl]

# name, route metrics, final metrics, DRC count, corner slack report, and
# either {figures VIOLATIONS SETUP_NS HOLD_NS} or {error TEXT}. The routed
# case is a run of the flow on trim_search; the counts cases sum to 3 + 1
# (the later antenna count) + 2 + 5 + 1 + 7 + 11 + 13.
set flow_cases {
    {routed routed_route.json routed_final.json routed_drc.rpt routed_slack.rpt {figures 0 798.3484 0.2313}}
    {counts_slow_first counts_route.json counts_final.json counts_drc.rpt slack_slow_first.rpt {figures 43 12.5 -0.0312}}
    {counts_fast_first counts_route.json counts_final.json counts_drc.rpt slack_fast_first.rpt {figures 43 12.5 -0.0312}}
    {setup_negative routed_route.json routed_final.json routed_drc.rpt slack_negative.rpt {figures 0 -3.25 0.1}}
    {route_missing absent.json routed_final.json routed_drc.rpt routed_slack.rpt {error "absent.json is missing"}}
    {final_missing routed_route.json absent.json routed_drc.rpt routed_slack.rpt {error "absent.json is missing"}}
    {drc_missing routed_route.json routed_final.json absent.rpt routed_slack.rpt {error "DRC count"}}
    {slack_missing routed_route.json routed_final.json routed_drc.rpt absent.rpt {error "corner slack report"}}
    {route_garbled garbled_route.json routed_final.json routed_drc.rpt routed_slack.rpt {error "line 3: unparsed"}}
    {route_no_drc no_drc_route.json routed_final.json routed_drc.rpt routed_slack.rpt {error "has no detailedroute__route__drc_errors"}}
    {route_negative negative_route.json routed_final.json routed_drc.rpt routed_slack.rpt {error "is '-1', not a count"}}
    {final_text routed_route.json text_final.json routed_drc.rpt routed_slack.rpt {error "finish__timing__drv__max_cap is '\"N/A\"', not a count"}}
    {final_truncated routed_route.json truncated_final.json routed_drc.rpt routed_slack.rpt {error "no complete metrics object"}}
    {final_empty routed_route.json empty_final.json routed_drc.rpt routed_slack.rpt {error "no complete metrics object"}}
    {drc_garbled routed_route.json routed_final.json garbled_drc.rpt routed_slack.rpt {error "holds '13 errors', not a count"}}
    {slack_no_fast routed_route.json routed_final.json routed_drc.rpt slack_no_fast.rpt {error "no line for the fast corner"}}
    {slack_untimed routed_route.json routed_final.json routed_drc.rpt slack_untimed.rpt {error "line 1: slack"}}
    {slack_nan routed_route.json routed_final.json routed_drc.rpt slack_nan.rpt {error "slack 'nan' is not a finite number"}}
    {slack_garbled routed_route.json routed_final.json routed_drc.rpt slack_garbled.rpt {error "line 2: unparsed"}}
    {slack_twice routed_route.json routed_final.json routed_drc.rpt slack_twice.rpt {error "line 3: corner slow again"}}
}

proc run_flow_case {route final drc slack expect} {
    global cases_folder
    set paths [lmap name [list $route $final $drc $slack] {file join $cases_folder $name}]
    set status [catch {flow_figures {*}$paths} result]
    if {[lindex $expect 0] eq "error"} {
        set text [lindex $expect 1]
        if {!$status} {
            return [list "got '$result', expected an error"]
        }
        if {[string first $text $result] < 0} {
            return [list "error '$result' lacks '$text'"]
        }
        return {}
    }
    if {$status} {
        return [list "error '$result', expected figures"]
    }
    lassign $expect -> violations setup hold
    set problems {}
    if {[dict get $result violations] != $violations} {
        lappend problems "violations [dict get $result violations], expected $violations"
    }
    foreach {key want} [list setup_slack_ns $setup hold_slack_ns $hold] {
        set got [dict get $result $key]
        if {abs($got - $want) > 1e-9} {
            lappend problems "$key $got, expected $want"
        }
    }
    return $problems
}

if {![file readable $reader]} {
    puts "FAIL setup: $reader is missing"
    exit 1
}
source $reader

set failures 0
foreach case $flow_cases {
    lassign $case name route final drc slack expect
    set problems [run_flow_case $route $final $drc $slack $expect]
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failures
    } else {
        puts "pass $name"
    }
}
puts "failures = $failures"
exit [expr {$failures > 0}]
