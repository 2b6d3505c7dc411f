#!/usr/bin/env tclsh
# trim_search through the stock OpenROAD flow on sky130hd

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# run folder
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder $::env(SIGNOFF_DIR)
} else {
    fail "usage: run.tcl FOLDER, or set SIGNOFF_DIR"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "environment variable $name does not name a folder"
    }
}
set work [file join [file normalize $folder] orfs]
file delete -force $work
file mkdir $work

# An outer make (make check) would hand its flags and jobserver to the flow's.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}

# the flow and its KLayout DRC, on one core
set log [file join $work flow.log]
if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work NUM_CORES=1 all drc >& $log}]} {
    set channel [open $log r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-9 end] \n]
    fail "the flow stopped; see $log"
}

# figures
set logs [file join $work logs sky130hd trim_search base]
set reports [file join $work reports sky130hd trim_search base]
if {[catch {flow_figures [file join $logs 5_2_route.json] [file join $logs 6_report.json] \
        [file join $reports 6_drc_count.rpt] [file join $reports 6_corner_slack.rpt]} figures]} {
    fail $figures
}
puts "violations = [dict get $figures violations]"
puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
puts [format "hold_slack_ns = %.4f" [dict get $figures hold_slack_ns]]
