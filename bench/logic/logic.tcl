#!/usr/bin/env tclsh
# logic: self-checking bench of the search logic around the comparator model, and its reset test

set here [file dirname [file normalize [info script]]]
set bench_name logic
source [file join $here .. command.tcl]
source [file join $here logic_results.tcl]

set root [file normalize [pwd]]
set cases [file join $root tests cases logic]
set rtl [file join $root rtl trim_search.sv]

# other parameter files or RTL, for the runner's tests
foreach {option value} $argv {
    switch -- $option {
        -cases {set cases [file normalize $value]}
        -rtl {set rtl [file normalize $value]}
        default {fail "unknown option '$option'"}
    }
}
if {[llength $argv] % 2} {
    fail "option '[lindex $argv end]' has no value"
}

set folder [need SIGNOFF_DIR]
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
need_file $rtl "search logic"
set model [need_file [file join $root model comparator.sv] "comparator model"]
set bench [need_file [file join $here logic_bench.sv] "logic bench"]
set reset [need_file [file join $here logic_reset.sv] "reset test"]

# The late model is the review's comparator, whose answers come close to a
# period after their trials.
set defines {}
foreach {prefix name} {"" model_tt.txt LATE_ model_late.txt} {
    if {[catch {model_parameters [file join $cases $name]} parameters]} {
        fail $parameters
    }
    dict for {key value} $parameters {
        lappend defines "-Plogic_bench.$prefix[string toupper [string map {. _} $key]]=$value"
    }
}

proc simulate {name sources defines} {
    global folder
    set program [file join $folder $name.vvp]
    set compile_log [file join $folder $name.compile.log]
    set log [file join $folder $name.log]
    file delete -force $program $log
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $name -o $program {*}$defines {*}$sources \
            > $compile_log 2>@1}]} {
        fail "$name does not compile; see $compile_log"
    }
    if {[catch {exec vvp -n $program > $log 2>@1} message]} {
        fail "$name stopped ($message); see $log"
    }
    return [read_file $log]
}

set bench_log [simulate logic_bench [list $rtl $model $bench] $defines]
if {[catch {bench_failures $bench_log} failures]} {
    fail "logic_bench: $failures; see [file join $folder logic_bench.log]"
}
set reset_log [simulate logic_reset [list $rtl $reset] {}]
if {[catch {reset_unknowns $reset_log} unknowns]} {
    fail "logic_reset: $unknowns; see [file join $folder logic_reset.log]"
}

foreach line [split "$bench_log\n$reset_log" \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
