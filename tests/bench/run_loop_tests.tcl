#!/usr/bin/env tclsh
# Tests of the loop-gain measurement and the clamp search of the stability bench

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests common.tcl]
set cases_folder [file join $root tests cases stability]
set measure [file join $root bench loop_gain.tcl]
set top [file join $root spice comparator.spice]

# Same sweep as the bench
set sweep {1 1e10 40}

# Loop cases: name, deck, and either {margin DEG TOLERANCE HZ LOW_GAIN} with
# the unity frequency and the low-frequency gain held to 0.5%, or
# {error TEXT}. The decks give their analytic margins in their title lines.
set loop_cases {
    {two_pole_wide two_pole_wide.sp {margin 66.79 0.1 455.0e3 50}}
    {two_pole_narrow two_pole_narrow.sp {margin 43.65 0.1 334.0e3 50}}
    {three_pole_unstable three_pole_unstable.sp {margin -9.78 0.1 180.1e3 50}}
    {crossings_first_worst crossings_first_worst.sp {margin 28.49 0.1 10.03e3 100}}
    {crossings_last_worst crossings_last_worst.sp {margin 19.86 0.1 25.73e6 30}}
    {positive_feedback positive_feedback.sp {error "positive feedback"}}
    {below_unity below_unity.sp {error "stays below unity"}}
}

# Gain-margin cases: name, deck, and either {gain DB TOLERANCE HZ} with the
# phase crossover held to 0.5%, or {error TEXT}.
set gain_cases {
    {gain_three_pole_stable three_pole_stable.sp {gain 4.77 0.02 151.66e3}}
    {gain_three_pole_unstable three_pole_unstable.sp {gain -3.19 0.02 151.66e3}}
    {gain_two_pole_no_crossover two_pole_wide.sp {error "never reaches -180 degrees"}}
    {gain_below_unity below_unity.sp {error "never reaches -180 degrees"}}
}

# Sensitivity cases: name, deck, and either {peak VALUE HZ} with the peak of
# 1/|1 + T| held to 0.2% and its frequency to 5% (the grid has 40 points a
# decade), or {error TEXT}. The two-pole peak is 1.2648 at 891 kHz on the
# sweep's grid.
set sensitivity_cases {
    {sensitivity_two_pole two_pole_wide.sp {peak 1.2648 891.3e3}}
    {sensitivity_below_unity peaked_below_unity.sp {peak 1.2533 1.122e6}}
    {sensitivity_top_too_high flat_gain.sp {error "not below 0.05"}}
}

# Sensitivity peaks of made-up loop gains {frequency re im}, the larger
# peak first and then last
set peak_cases {
    {peak_first_worst {{100 0.5 0} {1e3 -0.3 0} {1e4 -0.2 0} {1e5 0.001 0}} {1.42857 1e3}}
    {peak_last_worst {{100 0.5 0} {1e3 -0.2 0} {1e4 -0.3 0} {1e5 0.001 0}} {1.42857 1e4}}
}

# Worst of several overdrives: name, entries {overdrive_mv peak}, and the
# overdrive expected, or {error TEXT}; the largest peak first, in the
# middle and last
set worst_cases {
    {worst_first {{20 1.31} {100 1.28} {300 1.29}} 20}
    {worst_middle {{20 1.25} {100 1.302} {300 1.29}} 100}
    {worst_last {{20 1.25} {100 1.28} {300 1.2874}} 300}
    {worst_none {} {error "no overdrive was measured"}}
}

# File cases: name, probe file, expected error
set file_cases {
    {file_missing absent.txt "is missing"}
    {file_garbled garbled.txt "line 4: 'x1.2e-03' is not a finite number"}
    {file_short_line short_line.txt "line 3: 9 columns expected, found 7"}
    {file_one_run one_run.txt "not that of the two probe runs"}
    {file_frequency_falls frequency_falls.txt "line 4: frequency 100 does not rise"}
}

# Clamp cases: name, netlist, and either {clamp SUBCKT NODE NAMES} or
# {error TEXT}, then lines that the probed copy must hold exactly.
set clamp_cases {
    {clamp_hierarchy clamp_hierarchy.spice {clamp preamp FOLDN {XMCLAMPH}} {
        ".global stability_x stability_y"
        "XMCLAMPH OUTA OUTA stability_x VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        "XMCLAMPL VDD NCAS OUTA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16"
        "+ pd=8.58 ps=8.58"
        "vstability_link stability_y FOLDN 0"}}
    {clamp_flat_fingers clamp_flat_fingers.spice {clamp core xpreamp_FOLDN {X7 X12}} {
        "X7 OUTA OUTA stability_x VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5"
        "X12 stability_x OUTA OUTA VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5"
        "X3 OUTA OUTA OUTA VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5"
        "vstability_link stability_y xpreamp_FOLDN 0"}}
    {clamp_missing clamp_missing.spice {error "no NMOS with drain and gate on an OUTA port"} {}}
    {clamp_split_fingers clamp_split_fingers.spice {error "different nets: FOLDN FOLDP"} {}}
}

# Deck of a loop case: the circuit, then the probe and its two runs

proc write_loop_deck {path circuit data} {
    global sweep
    set text [string trimright [read_text $circuit]]
    regsub -nocase {\n\.end$} $text {} text
    write_text $path "$text\n\n[probe_elements]\n\n.control\n[probe_runs $data {*}$sweep]\nquit\n.endc\n.end\n"
}

proc run_loop_case {name deck expect {measure phase_margin}} {
    global build cases_folder
    set circuit [file join $cases_folder $deck]
    if {![file readable $circuit]} {
        return [list "case deck $circuit is missing"]
    }
    set folder [file join $build $name]
    file delete -force $folder
    file mkdir $folder
    set data [file join $folder probe.txt]
    write_loop_deck [file join $folder run.sp] $circuit $data

    set ::env(SPICE_USERINIT_DIR) [file join $build init]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        return [list "ngspice failed: [lindex [split $message \n] 0]"]
    }
    foreach line [split [read_text [file join $folder ngspice.log]] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            return [list "ngspice reported '[string trim $line]'"]
        }
    }

    set status [catch {$measure [tian_loop_gain [read_probe_file $data]]} result]
    return [check_result $status $result $expect]
}

proc check_result {status result expect} {
    lassign $expect kind
    switch -- $kind {
        margin {
            lassign $expect -> margin tolerance unity low_gain
            if {$status} {
                return [list "error '$result', expected a margin of $margin deg"]
            }
            set problems {}
            set got [dict get $result phase_margin_deg]
            if {abs($got - $margin) > $tolerance} {
                lappend problems "phase margin [format %.3f $got] deg, expected $margin within $tolerance"
            }
            set got [dict get $result unity_hz]
            if {abs($got/$unity - 1) > 0.005} {
                lappend problems "unity at [format %.5g $got] Hz, expected $unity"
            }
            set got [dict get $result low_gain]
            if {abs($got/$low_gain - 1) > 0.005} {
                lappend problems "low-frequency gain [format %.5g $got], expected $low_gain"
            }
            return $problems
        }
        peak {
            lassign $expect -> peak frequency
            if {$status} {
                return [list "error '$result', expected a peak of $peak"]
            }
            set problems {}
            set got [dict get $result peak]
            if {abs($got/$peak - 1) > 0.002} {
                lappend problems "peak [format %.5g $got], expected $peak"
            }
            set got [dict get $result peak_hz]
            if {abs($got/$frequency - 1) > 0.05} {
                lappend problems "peak at [format %.5g $got] Hz, expected $frequency"
            }
            return $problems
        }
        gain {
            lassign $expect -> gain tolerance crossover
            if {$status} {
                return [list "error '$result', expected a gain margin of $gain dB"]
            }
            set problems {}
            set got [dict get $result gain_margin_db]
            if {abs($got - $gain) > $tolerance} {
                lappend problems "gain margin [format %.3f $got] dB, expected $gain within $tolerance"
            }
            set got [dict get $result phase_hz]
            if {abs($got/$crossover - 1) > 0.005} {
                lappend problems "phase crossover at [format %.5g $got] Hz, expected $crossover"
            }
            return $problems
        }
        error {
            set text [lindex $expect 1]
            if {!$status} {
                return [list "got '$result', expected an error"]
            }
            if {[string first $text $result] < 0} {
                return [list "error '$result' lacks '$text'"]
            }
            return {}
        }
        default {
            return [list "unknown expectation $kind"]
        }
    }
}

proc run_file_case {file want} {
    global cases_folder
    set status [catch {phase_margin [tian_loop_gain [read_probe_file [file join $cases_folder $file]]]} result]
    return [check_result $status $result [list error $want]]
}

proc run_clamp_case {file expect lines} {
    global cases_folder top
    set path [file join $cases_folder $file]
    if {![file readable $path]} {
        return [list "case netlist $path is missing"]
    }
    set text [read_text $path]
    set status [catch {find_clamp $text} clamp]
    if {[lindex $expect 0] eq "error"} {
        return [check_result $status $clamp $expect]
    }
    if {$status} {
        return [list "error '$clamp', expected a clamp"]
    }
    lassign $expect -> subckt node names
    set problems {}
    foreach {key want} [list subckt $subckt node $node names $names] {
        if {[dict get $clamp $key] ne $want} {
            lappend problems "$key is '[dict get $clamp $key]', expected '$want'"
        }
    }
    set placed [count_instances [list $text [read_text $top]] $subckt]
    if {$placed != 1} {
        lappend problems "$subckt is placed $placed times with the top level, not once"
    }

    set probed [split [insert_probe $text $clamp] \n]
    foreach line $lines {
        if {[lsearch -exact $probed $line] < 0} {
            lappend problems "the probed copy lacks '$line'"
        }
    }
    set link [lsearch -glob $probed vstability_link*]
    if {$link < 0 || [lindex $probed $link+1] ne ".ends"} {
        lappend problems "the link is not the last line of its subcircuit"
    }
    if {[llength [lsearch -all -glob $probed *stability_x*]] != [llength $names] + 1} {
        lappend problems "stability_x appears [llength [lsearch -all -glob $probed *stability_x*]] times"
    }
    return $problems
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
file mkdir $build
if {![file readable $measure]} {
    puts "FAIL setup: $measure is missing"
    exit 1
}
source $measure

set setup_error ""
if {[auto_execok ngspice] eq ""} {
    set setup_error "ngspice is not on the PATH"
}
file mkdir [file join $build init]
write_text [file join $build init .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"

set failures 0
# each list of simulated cases with the measurement it checks
foreach {cases measure} [list $loop_cases phase_margin $gain_cases gain_margin $sensitivity_cases sensitivity_peak] {
    foreach case $cases {
        lassign $case name deck expect
        if {$setup_error ne ""} {
            set problems [list "cannot simulate: $setup_error"]
        } elseif {[catch {run_loop_case $name $deck $expect $measure} problems]} {
            set problems [list "runner error: $problems"]
        }
        report $name $problems
    }
}
foreach case $peak_cases {
    lassign $case name rows expect
    set status [catch {sensitivity_peak $rows} result]
    report $name [check_result $status $result [list peak {*}$expect]]
}
foreach case $worst_cases {
    lassign $case name entries expect
    set entries [lmap entry $entries {list [lindex $entry 0] [dict create peak [lindex $entry 1]]}]
    set status [catch {worst_overdrive $entries} result]
    if {[lindex $expect 0] eq "error"} {
        report $name [check_result $status $result $expect]
    } elseif {$status} {
        report $name [list "error '$result', expected $expect mV"]
    } elseif {[lindex $result 0] != $expect} {
        report $name [list "worst at [lindex $result 0] mV, expected $expect mV"]
    } else {
        report $name {}
    }
}
foreach case $file_cases {
    lassign $case name file want
    if {[catch {run_file_case $file $want} problems]} {
        set problems [list "runner error: $problems"]
    }
    report $name $problems
}
foreach case $clamp_cases {
    lassign $case name file expect lines
    if {[catch {run_clamp_case $file $expect $lines} problems]} {
        set problems [list "runner error: $problems"]
    }
    report $name $problems
}
puts "failures = $failures"
exit [expr {$failures > 0}]
