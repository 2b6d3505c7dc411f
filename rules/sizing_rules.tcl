#!/usr/bin/env tclsh
# Sizing-rule checker for an ngspice operating point at the balanced trip point.

# Bounds in volts
array set bound {
    saturation   0.050
    vds_match    0.100
    overdrive    0.100
}

# A switch that passes a bias line near mid-rail can sit below threshold at
# the slow, cold corner and low supply, and still carries no current, so a
# logic-driven device counts as on from half its threshold.
set switch_on_fraction 0.5

# A device that carries no current can show a Vds of a few nanovolts of
# either sign, so a device is only turned round when it is clearly reversed.
set reverse_vds -1e-3

# A diode-connected device in no mirror is a clamp when it carries less than
# this share of the largest current of the other channels on its drain and
# source nets. In weak inversion a live bias diode sits below threshold too,
# so Vgs against Vth cannot tell the two apart.
set clamp_fraction 0.01

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {message} {
    puts stderr "sizing_rules: error: $message"
    exit 1
}

proc usage {} {
    return "usage: sizing_rules.tcl ?-dir RUNDIR? -scope INSTANCE -supply NET ?-supply NET ...?\
            ?-logic NET ...? ?-fast 0|1? ?-listing FILE? ?-op ?CODE=?FILE ...? ?-report FILE?"
}

proc is_number {text} {
    regexp $::number_pattern $text
}

proc clip {text} {
    if {[string length $text] > 80} {
        return "[string range $text 0 76]..."
    }
    return $text
}

# Options

proc read_options {arguments} {
    global option
    array set option {dir "" scope "" supply {} logic {} op {} fast "" listing listing.txt report sizing_rules.rpt}
    set repeated {supply logic}
    if {[llength $arguments] % 2 != 0} {
        fail "options come in pairs\n[usage]"
    }
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![info exists option($name)]} {
            fail "unknown option '$key'\n[usage]"
        }
        if {$value eq ""} {
            fail "option $key has an empty value"
        }
        if {$name in $repeated} {
            lappend option($name) [string tolower $value]
        } elseif {$name eq "op"} {
            lappend option(op) $value
        } else {
            set option($name) $value
        }
    }

    if {$option(dir) eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            fail "the run folder is not given: use -dir or set SIGNOFF_DIR\n[usage]"
        }
        set option(dir) $::env(SIGNOFF_DIR)
    }
    if {$option(scope) eq ""} {
        fail "option -scope is missing\n[usage]"
    }
    if {[llength $option(supply)] == 0} {
        fail "at least one -supply net is needed\n[usage]"
    }
    set option(scope) [string tolower $option(scope)]

    if {$option(fast) eq ""} {
        if {![info exists ::env(SIGNOFF_FAST)] || $::env(SIGNOFF_FAST) eq ""} {
            fail "the mode is not given: use -fast 0|1 or set SIGNOFF_FAST"
        }
        set option(fast) $::env(SIGNOFF_FAST)
    }
    if {![is_number $option(fast)] || ($option(fast) != 0 && $option(fast) != 1)} {
        fail "fast mode must be 0 or 1, got '$option(fast)'"
    }
    set option(fast) [expr {$option(fast) == 1}]

    if {![file isdirectory $option(dir)]} {
        fail "run folder '$option(dir)' does not exist"
    }
    foreach name {listing report} {
        set option($name) [in_run_folder $option($name)]
    }
    read_tables
}

proc in_run_folder {path} {
    if {[file pathtype $path] ne "absolute"} {
        return [file join $::option(dir) $path]
    }
    return $path
}

# Reading, recognising and judging
set rules_folder [file dirname [file normalize [info script]]]
foreach part {read recognise judge} {
    source [file join $rules_folder $part.tcl]
}

# One table: recognition is redone from scratch, because the switch states
# follow the trim code.
proc check_table {code path} {
    global device point group logic supply join_parent channel_devices gate_devices note
    global listing_state current_code violations bound_devices least_device
    foreach name {point group logic supply join_parent channel_devices gate_devices note} {
        unset -nocomplain $name
    }
    array unset device
    array set device $listing_state
    set current_code $code
    set violations {}
    set bound_devices {}
    set least_device ""

    read_op $path $code
    match_inputs $path
    prepare_devices
    find_logic
    find_switches
    find_gate_lines
    settle_joins
    if {[find_groups] == 0} {
        return [dict create groups 0 least "" device "" violations {} \
                lines [report_section "" $path]]
    }
    set least [apply_rules]
    return [dict create groups 1 least $least device $least_device violations $violations \
            lines [report_section $least $path]]
}

proc main {arguments} {
    global option device listing_state
    read_options $arguments
    read_listing $option(listing)
    check_nets
    foreach table $option(tables) {
        lassign $table code path
        close [open_input $path operating-point $code]
    }
    set listing_state [array get device]

    set lines [list "Sizing-rule recognition under scope $option(scope), [expr {$option(fast) ? "fast" : "low-power"}] mode"]
    lappend lines "listing $option(listing)"
    set all_violations {}
    set least ""
    set empty {}
    foreach table $option(tables) {
        lassign $table code path
        set result [check_table $code $path]
        lappend lines "" {*}[dict get $result lines]
        if {![dict get $result groups]} {
            lappend empty [expr {$code eq "" ? $path : "code $code"}]
            continue
        }
        lappend all_violations {*}[dict get $result violations]
        set margin [dict get $result least]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set least_code $code
            set least_device [dict get $result device]
            set least_label [display_name $least_device]
        }
        lappend summary [list $code $margin [display_name [dict get $result device]] \
                [llength [dict get $result violations]]]
    }

    if {[llength $option(tables)] > 1 && [llength $empty] == 0} {
        lappend lines "" [format "%-6s %10s %-40s %s" code margin device violations]
        foreach row $summary {
            lassign $row code margin label count
            lappend lines [format "%-6s %10.3f %-40s %d" $code [expr {1000 * $margin}] $label $count]
        }
        lappend lines "(margin in mV)"
    }
    write_report $lines
    if {[llength $empty] > 0} {
        fail "no mirror, cascode or differential pair found under scope '$option(scope)' in [join $empty {, }] (see $option(report))"
    }

    foreach text $all_violations {
        puts $text
    }
    # Codes where the same device ties within the printed resolution are
    # named together.
    set where [at_code $least_code]
    if {$least_code ne ""} {
        set tied {}
        foreach row $summary {
            if {abs([lindex $row 1] - $least) < 5e-7 && [lindex $row 2] eq $least_label} {
                lappend tied [lindex $row 0]
            }
        }
        if {[llength $tied] > 1} {
            set where " at codes [join [lrange $tied 0 end-1] {, }] and [lindex $tied end]"
        }
    }
    puts [format "least margin %.3f mV on %s%s" [expr {1000 * $least}] $least_label $where]
    puts [format "margin_mv = %.3f" [expr {1000 * $least}]]
    puts "violations = [llength $all_violations]"
}

if {[catch {main $argv} message]} {
    puts stderr "sizing_rules: internal error: $message"
    exit 2
}
