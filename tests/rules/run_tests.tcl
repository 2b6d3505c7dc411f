#!/usr/bin/env tclsh
# Tests of the sizing-rule checker on small ngspice decks.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests common.tcl]
set checker [file join $root rules sizing_rules.tcl]
set deck_folder [file join $root tests cases rules]
set common {-scope xdut -supply vdd -supply 0}

# Cases: name, deck, checker options, environment, changes to the copied
# inputs, checks. In the environment, @folder stands for the case's folder,
# and -dir is left out when SIGNOFF_DIR is set.
set cases {
    {clean clean {-fast 1} {} {} {
        {exit 0} {violations == 0} {margin_of xdut.xm1} {margin 212.562 0.5}
        {report_line "mirror1 nmos, gate iref, source 0"} {report_line "references xdut.xm1"}
        {report_line "outputs xdut.xm3"} {report_line "cascode1 nmos, gate ncas, over mirror1"}
        {report_line "members xdut.xm2 xdut.xm4"} {report_line "pair1 pmos, source tail"}
        {report_line "gate inn: xdut.xp2"} {report_line "gate inp: xdut.xp1"}}}
    {clean_extracted clean_extracted {-fast 1} {} {} {
        {exit 0} {violations == 0} {margin_of xdut.x5} {margin 212.562 0.5}
        {report_line "references xdut.x5"} {report_line "outputs xdut.x1"}
        {report_line "members xdut.x2 xdut.x3"} {report_line "gate inn: xdut.x0"}
        {report_line "gate inp: xdut.x4"}}}
    {fingers_merged fingers {-fast 1} {} {} {
        {exit 0} {violations == 0} {margin_of xdut.x3a}
        {report_line "finger xdut.x1b of xdut.x1a, judged with it"}
        {report_line "finger xdut.xd3 of xdut.xd1, judged with it"}
        {report_line "references xdut.x1a"} {report_line "outputs xdut.x3a"}
        {report_line "in no group, no rule: xdut.xd1"}}}
    {finger_unequal_length fingers {-fast 1} {} {{replace listing.txt {(m\.xdut\.x3b\.msky130_fd_pr__nfet_01v8 [^\n]* l=\s*)\S+} {\12.5}}} {
        {exit 0} {violations == 1}
        {stdout_line "violation: mirror xdut.x1a xdut.x3b: unequal lengths 2 and 2.5"}}}
    {unequal_length unequal_length {-fast 0} {} {} {
        {exit 0} {violations == 1}
        {stdout_line "violation: mirror xdut.xm1 xdut.xm2: unequal lengths 2 and 3"}}}
    {pair_triode pair_triode {-fast 0} {} {} {
        {exit 0} {violations >= 1} {margin -66.4 0.5}
        {stdout "violation: pair xdut.xp1: saturation margin"}}}
    {pair_unequal_length clean {-fast 1} {} {{replace listing.txt {(m\.xdut\.xp1\.msky130_fd_pr__pfet_01v8_lvt [^\n]* l=\s*)\S+} {\11.5}}} {
        {exit 0} {violations == 1}
        {stdout_line "violation: pair xdut.xp2 xdut.xp1: unequal lengths 1 and 1.5"}}}
    {cascode_unequal_length clean {-fast 1} {} {{replace listing.txt {(m\.xdut\.xm4\.msky130_fd_pr__nfet_01v8 [^\n]* l=\s*)\S+} {\11.5}}} {
        {exit 0} {violations == 1}
        {stdout_line "violation: cascode xdut.xm2 xdut.xm4: unequal lengths 1 and 1.5"}}}
    {vds_mismatch vds_mismatch {-fast 0} {} {} {
        {exit 0} {violations == 2}
        {stdout "violation: mirror xdut.xm1 xdut.xm2: Vds differs by 144."}
        {stdout "violation: pair xdut.xp2 xdut.xp1: Vds differs by 200."}}}
    {overdrive_fast low_overdrive {-fast 1} {} {} {
        {exit 0} {violations == 2} {stdout "violation: mirror xdut.xm1: overdrive 15."}}}
    {overdrive_low_power low_overdrive {-fast 0} {} {} {
        {exit 0} {violations == 0}}}
    {overdrive_mode_from_environment low_overdrive {} {SIGNOFF_FAST 1} {} {
        {exit 0} {violations == 2}}}
    {least_margin_first margin_first {-fast 0} {} {} {
        {exit 0} {op_position xdut.xm1 first} {margin_of xdut.xm1} {margin 574.123 0.5}}}
    {least_margin_last margin_last {-fast 0} {} {} {
        {exit 0} {op_position xdut.xmz last} {margin_of xdut.xmz} {margin 518.577 0.5}}}
    {switch_clamp_disabled exclusions {-logic en -fast 1} {} {} {
        {exit 0} {violations == 0} {margin 568.577 0.5}
        {report_line "logic nets derived: xdut.enb"}
        {report_line "logic gate xdut.xi1 (gate en), no rule"}
        {report_line "switch on xdut.xs1 (gate en), joins xdut.gl and nb into nb, no rule"}
        {report_line "switch off xdut.xs2 (gate xdut.enb), no rule"}
        {report_line "disabled xdut.xm4 (gate xdut.gd), no rule"}
        {report_line "clamp xdut.xc1 (gate cout), no rule"}
        {report_line "outputs xdut.xm2 xdut.xm3"}}}
    {stacked_gates stacked_gate {-logic en -logic sel -fast 1} {} {} {
        {exit 0} {violations == 0}
        {report_line "logic nets derived: xdut.nand xdut.nor"}
        {report_line "switch off xdut.xs1 (gate xdut.nor), no rule"}
        {report_line "disabled xdut.xm3 (gate xdut.gl), no rule"}}}
    {switches_without_logic_net exclusions {-fast 1} {} {} {
        {exit 0} {violations >= 1} {report_line "cascode1 nmos, gate en, over mirror1"}}}
    {gate_capacitor gate_capacitor {-fast 1} {} {} {
        {exit 0} {violations == 0} {report_line "capacitor xdut.xc1 (gate xdut.g), no rule"}
        {report_line "references xdut.xm1"} {report_line "outputs xdut.xm2"}}}
    {gate_capacitor_drain_moved gate_capacitor {-fast 1} {} {{replace listing.txt {(m\.xdut\.xc1\.msky130_fd_pr__pfet_01v8_lvt )vdd} {\1out}}} {
        {exit 0} {violations >= 1} {report_line "outputs xdut.xc1 xdut.xm2"}}}
    {bank_fast bank_fast {-logic fast -fast 1} {} {} {
        {exit 0} {violations == 0}
        {report_line "disabled xdut.xb1 (gate xdut.glb), no rule"}
        {report_line "tied off xdut.xb2 (gate xdut.gcb), no rule"}
        {report_line "references xdut.xa1"} {report_line "members xdut.xa2 xdut.xo2"}}}
    {bank_low_power bank_lp {-logic fast -fast 0} {} {} {
        {exit 0} {violations == 0}
        {report_line "references xdut.xa1 xdut.xb1"} {report_line "outputs xdut.xo1"}
        {report_line "members xdut.xa2 xdut.xb2 xdut.xo2"}}}
    {bank_transmission_gates bank_tg {-logic fast -fast 0} {} {} {
        {exit 0} {violations == 0} {report_line "logic nets derived: xdut.fastb"}
        {report_line "references xdut.xa1 xdut.xb1"} {report_line "outputs xdut.xo1"}
        {report_line "members xdut.xa2 xdut.xb2 xdut.xo2"}}}
    {gate_line gate_line {-fast 1} {} {} {
        {exit 0} {violations == 0}
        {report_line "references xdut.xr1"} {report_line "outputs xdut.xo1 xdut.xo2"}
        {report_line "members xdut.xo1c xdut.xo2c xdut.xrc"}
        {report_line "gate line xdut.nline joins xdut.nref through resistors, with no DC current"}}}
    {gate_line_loaded gate_line {-fast 1} {} {{replace listing.txt {c\.xdut\.cline xdut\.nline 0 1p} {i.xdut.cline xdut.nline 0 1e-9}}} {
        {exit 1} no_figures {stderr "no mirror, cascode or differential pair"}
        {report_line "in no group, no rule: xdut.xo1 xdut.xo1c xdut.xo2 xdut.xo2c xdut.xr1 xdut.xrc"}}}
    {weak_cascode weak_cascode {-fast 0} {} {} {
        {exit 0} {violations == 0} {below_threshold xdut.xm2} {below_threshold xdut.xc1} {margin_of xdut.xm4}
        {report_line "cascode1 nmos, gate iref, over mirror1"} {report_line "members xdut.xm2 xdut.xm4"}
        {report_line "clamp xdut.xc1 (gate out), no rule"}}}
    {weak_cascode_unequal_length weak_cascode {-fast 0} {} {{replace listing.txt {(xm2:nshort_model l=\s*)\S+} {\11.5}}} {
        {exit 0} {violations == 1}
        {stdout_line "violation: cascode xdut.xm2 xdut.xm4: unequal lengths 1.5 and 1"}}}
    {weak_cascode_squeezed_margin weak_cascode {-fast 0} {} {{replace op.txt {(xm2:nshort_model\.[0-9]+\n\s+vds\s+\S+\n\s+vgs\s+\S+\n\s+vth\s+\S+\n\s+vdsat\s+)\S+} {\10.54}}} {
        {exit 0} {violations == 1} {margin_of xdut.xm2}
        {stdout "violation: cascode xdut.xm2: saturation margin 18."}}}
    {codes_least_first codes {-fast 0 -op -15=op_low.txt -op 0=op_mid.txt -op +15=op_high.txt} {} {} {
        {exit 0} {violations == 0} {margin_of xdut.xma op_low.txt} {margin 498.577 0.5}
        {stdout_line "least margin 498.577 mV on xdut.xma at code -15"}}}
    {codes_least_last codes {-fast 0 -op -15=op_high.txt -op 0=op_mid.txt -op +15=op_low.txt} {} {} {
        {exit 0} {violations == 0} {margin_of xdut.xma op_low.txt} {margin 498.577 0.5}
        {stdout_line "least margin 498.577 mV on xdut.xma at code +15"}}}
    {codes_least_tied codes {-fast 0 -op -15=op_low.txt -op 0=op_mid.txt -op 15=op_copy.txt} {} {{copy op_low.txt op_copy.txt}} {
        {exit 0} {violations == 0} {margin 498.577 0.5}
        {stdout_line "least margin 498.577 mV on xdut.xma at codes -15 and +15"}}}
    {codes_violations_counted steered {-logic en -fast 0 -op -15=op_on.txt -op 0=op_off.txt -op +15=op_low.txt} {} {} {
        {exit 0} {violations == 3} {margin_of xdut.xm2 op_low.txt}
        {stdout_line "violation at code 0: mirror xdut.xm1 xdut.xm4: unequal lengths 2 and 3"}
        {stdout_line "violation at code +15: mirror xdut.xm1 xdut.xm4: unequal lengths 2 and 3"}
        {stdout "violation at code +15: mirror xdut.xm1 xdut.xm2: Vds differs by 255."}
        {report_line "disabled xdut.xm4 (gate xdut.gd), no rule"} {report_line "disabled xdut.xm3 (gate xdut.gl), no rule"}}}

    {missing_op clean {-fast 1} {} {{delete op.txt}} {
        {exit 1} no_figures {stderr "operating-point file"} {stderr "is missing"}}}
    {empty_op clean {-fast 1} {} {{empty op.txt}} {
        {exit 1} no_figures {stderr "is empty"}}}
    {missing_listing clean {-fast 1} {} {{delete listing.txt}} {
        {exit 1} no_figures {stderr "listing file"} {stderr "is missing"}}}
    {garbled_op_value clean {-fast 1} {} {{replace op.txt {vdsat\s+0\.18} {vdsat 0.1x8}}} {
        {exit 1} no_figures {stderr "cannot parse"}}}
    {op_without_altshow clean {-fast 1} {} {{copy op_table.txt op.txt}} {
        {exit 1} no_figures {stderr "cannot parse"}}}
    {op_missing_device clean {-fast 1} {} {{drop_block op.txt m.xdut.xm3.msky130_fd_pr__nfet_01v8}} {
        {exit 1} no_figures {stderr "m.xdut.xm3.msky130_fd_pr__nfet_01v8 of the listing has no operating point"}}}
    {op_extra_device clean {-fast 1} {} {{append op.txt "m.xdut.xm9.msky130_fd_pr__nfet_01v8:\n    model = xdut.xm9:nshort_model.20\n  vds 0.5\n  vgs 0.7\n  vth 0.5\n  vdsat 0.1\n  id 1e-06\n"}} {
        {exit 1} no_figures {stderr "m.xdut.xm9.msky130_fd_pr__nfet_01v8 of"} {stderr "is not in the listing"}}}
    {op_model_mismatch clean {-fast 1} {} {{replace op.txt {xdut\.xm3:nshort_model} {xdut.xm2:nshort_model}}} {
        {exit 1} no_figures {stderr "gives model xdut.xm2:nshort_model"}}}
    {op_missing_value clean {-fast 1} {} {{replace op.txt {\n\s*vdsat\s+\S+} {}}} {
        {exit 1} no_figures {stderr "has no vdsat"}}}
    {op_missing_id clean {-fast 1} {} {{replace op.txt {\n\s*id\s+\S+} {}}} {
        {exit 1} no_figures {stderr "has no id"}}}
    {garbled_op_id clean {-fast 1} {} {{replace op.txt {(\n\s*id\s+)\S+} {\11.0x-5}}} {
        {exit 1} no_figures {stderr "cannot parse"}}}
    {codes_missing_table codes {-fast 0 -op -15=op_low.txt -op 0=op_mid.txt -op +15=op_high.txt} {} {{delete op_mid.txt}} {
        {exit 1} no_figures {stderr "op_mid.txt' at code 0 is missing"}}}
    {codes_empty_table codes {-fast 0 -op -15=op_low.txt -op 0=op_mid.txt -op +15=op_high.txt} {} {{empty op_high.txt}} {
        {exit 1} no_figures {stderr "op_high.txt' at code +15 is empty"}}}
    {codes_garbled_table codes {-fast 0 -op -15=op_low.txt -op 0=op_mid.txt -op +15=op_high.txt} {} {{replace op_high.txt {vdsat\s+0\.18} {vdsat 0.1x8}}} {
        {exit 1} no_figures {stderr "op_high.txt line"} {stderr "cannot parse"}}}
    {codes_without_code codes {-fast 0 -op op_low.txt -op 0=op_mid.txt} {} {} {
        {exit 1} no_figures {stderr "-op op_low.txt has no trim code"}}}
    {codes_repeated codes {-fast 0 -op 0=op_low.txt -op 0=op_mid.txt} {} {} {
        {exit 1} no_figures {stderr "trim code 0 is given twice"}}}
    {codes_same_table codes {-fast 0 -op -15=op_low.txt -op +15=op_low.txt} {} {} {
        {exit 1} no_figures {stderr "op_low.txt' is given twice"}}}
    {codes_bad_code codes {-fast 0 -op low=op_low.txt} {} {} {
        {exit 1} no_figures {stderr "the trim code 'low' is not an integer"}}}
    {garbled_listing_card clean {-fast 1} {} {{replace listing.txt {(m\.xdut\.xm3\.msky130_fd_pr__nfet_01v8 \S+ \S+) [^\n]*} {\1}}} {
        {exit 1} no_figures {stderr "fewer than four nodes"}}}
    {garbled_listing_line clean {-fast 1} {} {{replace listing.txt {\n(\s*[0-9]+ : vdd vdd)} "\nvdd 0 1.8 garbled\n\\1"}} {
        {exit 1} no_figures {stderr "not a numbered listing line"}}}
    {garbled_listing_resistor gate_line {-fast 1} {} {{replace listing.txt {(r\.xdut\.xfilter\.rbody) [^\n]*} {\1}}} {
        {exit 1} no_figures {stderr "resistor card with fewer than two nodes"}}}
    {garbled_listing_length clean {-fast 1} {} {{replace listing.txt {(xm1:nshort_model l=\s*)\S+} {\12.0u0}}} {
        {exit 1} no_figures {stderr "cannot read parameter"}}}
    {run_folder_from_environment clean {-fast 1} {SIGNOFF_DIR @folder} {} {
        {exit 0} {violations == 0} {margin 212.562 0.5}}}
    {no_run_folder clean {-fast 1} {SIGNOFF_DIR ""} {} {
        {exit 1} no_figures {stderr "the run folder is not given"}}}
    {no_mode clean {} {} {} {
        {exit 1} no_figures {stderr "the mode is not given"}}}
    {bad_mode clean {-fast 2} {} {} {
        {exit 1} no_figures {stderr "must be 0 or 1"}}}
    {bad_mode_from_environment clean {} {SIGNOFF_FAST yes} {} {
        {exit 1} no_figures {stderr "must be 0 or 1"}}}
    {unknown_option clean {-fsat 1} {} {} {
        {exit 1} no_figures {stderr "unknown option '-fsat'"}}}
    {unknown_supply clean {-supply vddx -fast 1} {} {} {
        {exit 1} no_figures {stderr "supply net 'vddx' is connected to no device"}}}
    {wrong_scope clean {-scope xnone -fast 1} {} {} {
        {exit 1} no_figures {stderr "no MOSFET under scope 'xnone'"}}}
    {no_group no_group {-fast 1} {} {} {
        {exit 1} no_figures {stderr "no mirror, cascode or differential pair"}}}
}

# One ngspice run per deck, shared by the cases that use it

proc simulate {deck} {
    global simulated
    if {[info exists simulated($deck)]} {
        return $simulated($deck)
    }
    set simulated($deck) [simulate_deck $deck]
    return $simulated($deck)
}

proc simulate_deck {deck} {
    global build deck_folder header_error
    if {$header_error ne ""} {
        return "cannot simulate: $header_error"
    }
    if {[auto_execok ngspice] eq ""} {
        return "cannot simulate: ngspice is not on the PATH"
    }
    set source [file join $deck_folder $deck.sp]
    if {![file exists $source]} {
        return "deck $source is missing"
    }
    set folder [file join $build decks $deck]
    file delete -force $folder
    file mkdir $folder
    file copy $source [file join $folder $deck.sp]
    file copy [file join $build header.spice] [file join $folder header.spice]

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck.sp > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        return "ngspice failed on $deck.sp: $message (see [file join $folder ngspice.log])"
    }
    foreach line [split [read_text [file join $folder ngspice.log]] \n] {
        if {[regexp -nocase {\merror\M} $line]} {
            return "ngspice reported '$line' on $deck.sp"
        }
    }
    set tables [glob -nocomplain -directory $folder op*.txt]
    if {[llength $tables] == 0} {
        return "ngspice wrote no operating-point table for $deck.sp"
    }
    foreach file [concat [list [file join $folder listing.txt]] $tables] {
        if {![file exists $file] || [file size $file] == 0} {
            return "ngspice wrote no [file tail $file] for $deck.sp"
        }
    }
    return ""
}

# Input changes

proc change {folder step} {
    set action [lindex $step 0]
    set path [file join $folder [lindex $step 1]]
    switch -- $action {
        delete {
            file delete $path
        }
        empty {
            write_text $path ""
        }
        copy {
            file copy -force $path [file join $folder [lindex $step 2]]
        }
        append {
            write_text $path "[read_text $path][lindex $step 2]"
        }
        replace {
            set text [read_text $path]
            if {![regsub -- [lindex $step 2] $text [lindex $step 3] text]} {
                error "pattern [lindex $step 2] not found in [lindex $step 1]"
            }
            write_text $path $text
        }
        drop_block {
            set header "[lindex $step 2]:"
            set kept {}
            set inside 0
            set found 0
            foreach line [split [read_text $path] \n] {
                if {$line eq $header} {
                    set inside 1
                    set found 1
                    continue
                }
                if {$inside && [regexp {^\s} $line]} {
                    continue
                }
                set inside 0
                lappend kept $line
            }
            if {!$found} {
                error "no block $header in [lindex $step 1]"
            }
            write_text $path [join $kept \n]
        }
        default {
            error "unknown change $action"
        }
    }
}

# Checks

proc figure {stdout name} {
    if {[regexp -line "^$name = (\\S+)\$" $stdout -> value]} {
        return $value
    }
    return ""
}

proc op_values {path device} {
    set text [read_text $path]
    set pattern "(?:^|\n)[string map {. \\.} $device]\\.msky130_fd_pr__\[a-z0-9_\]+:\n((?:\[ \t\]\[^\n\]*\n?)*)"
    if {![regexp -- $pattern $text -> block]} {
        error "no block for $device in [file tail $path]"
    }
    foreach key {vds vdsat vgs vth} {
        if {![regexp -line "^\\s*$key\\s+(\\S+)\\s*\$" $block -> value($key)]} {
            error "no $key for $device in [file tail $path]"
        }
    }
    return [array get value]
}

proc op_margin {path device} {
    array set value [op_values $path $device]
    return [expr {1000 * (abs($value(vds)) - abs($value(vdsat)))}]
}

proc check {result folder item} {
    set stdout [dict get $result stdout]
    set stderr [dict get $result stderr]
    set code [dict get $result code]
    set kind [lindex $item 0]
    switch -- $kind {
        exit {
            set want [lindex $item 1]
            if {$code != $want} {
                return "exit code $code, expected $want (stderr: [string trim $stderr])"
            }
        }
        violations {
            lassign $item -> relation want
            set value [figure $stdout violations]
            if {$value eq ""} {
                return "no violations figure"
            }
            if {!([expr "$value $relation $want"])} {
                return "violations = $value, expected $relation $want"
            }
        }
        margin {
            lassign $item -> want tolerance
            set value [figure $stdout margin_mv]
            if {$value eq "" || abs($value - $want) > $tolerance} {
                return "margin_mv = '$value', expected $want within $tolerance"
            }
        }
        margin_of {
            lassign $item -> device table
            if {$table eq ""} {
                set table op.txt
            }
            set want [op_margin [file join $folder $table] "m.$device"]
            set value [figure $stdout margin_mv]
            if {$value eq "" || abs($value - $want) > 0.002} {
                return "margin_mv = '$value', but $device has [format %.4f $want] mV in $table"
            }
        }
        below_threshold {
            set device [lindex $item 1]
            array set value [op_values [file join $folder op.txt] "m.$device"]
            if {abs($value(vgs)) >= abs($value(vth))} {
                return "$device is not below threshold in op.txt: Vgs $value(vgs), Vth $value(vth)"
            }
        }
        op_position {
            lassign $item -> device position
            set names [regexp -all -inline -line {^m\.\S+:$} [read_text [file join $folder op.txt]]]
            set index [expr {$position eq "first" ? 0 : [llength $names] - 1}]
            if {![string match "m.$device.*" [lindex $names $index]]} {
                return "$device is not $position in op.txt"
            }
        }
        stdout {
            if {[string first [lindex $item 1] $stdout] < 0} {
                return "stdout lacks '[lindex $item 1]'"
            }
        }
        stdout_line {
            if {[lindex $item 1] ni [split $stdout \n]} {
                return "stdout lacks the line '[lindex $item 1]'"
            }
        }
        stderr {
            if {[string first [lindex $item 1] $stderr] < 0} {
                return "stderr lacks '[lindex $item 1]' (stderr: [string trim $stderr])"
            }
        }
        no_figures {
            if {[regexp -line {^\S+ = \S+$} $stdout]} {
                return "figures printed on a failed run"
            }
        }
        report_line {
            set path [file join $folder sizing_rules.rpt]
            if {![file exists $path]} {
                return "no report"
            }
            set lines {}
            foreach line [split [read_text $path] \n] {
                lappend lines [string trim $line]
            }
            if {[lindex $item 1] ni $lines} {
                return "report lacks the line '[lindex $item 1]'"
            }
        }
        default {
            return "unknown check $kind"
        }
    }
    return ""
}

proc run_case {name deck options environment changes checks} {
    global build checker common
    if {![file exists $checker]} {
        return [list "checker $checker is missing"]
    }
    set problem [simulate $deck]
    if {$problem ne ""} {
        return [list $problem]
    }
    set folder [file join $build cases $name]
    file delete -force $folder
    file mkdir $folder
    foreach file [glob -directory [file join $build decks $deck] *.txt] {
        file copy $file $folder
    }
    foreach step $changes {
        if {[catch {change $folder $step} message]} {
            return [list "cannot prepare the inputs: $message"]
        }
    }

    set place [list -dir $folder]
    foreach {variable value} $environment {
        set ::env($variable) [string map [list @folder $folder] $value]
        if {$variable eq "SIGNOFF_DIR"} {
            set place {}
        }
    }
    set stdout_file [file join $folder stdout.txt]
    set stderr_file [file join $folder stderr.txt]
    set status [catch {exec [info nameofexecutable] $checker {*}$place {*}$common {*}$options \
            > $stdout_file 2> $stderr_file} message details]
    foreach {variable value} $environment {
        unset ::env($variable)
    }
    set code 0
    if {$status} {
        set errorcode [dict get $details -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return [list "checker did not run: $message"]
        }
        set code [lindex $errorcode 2]
    }
    set result [dict create code $code stdout [read_text $stdout_file] stderr [read_text $stderr_file]]

    set problems {}
    foreach item $checks {
        if {[catch {check $result $folder $item} problem]} {
            set problem "check '$item' could not run: $problem"
        }
        if {$problem ne ""} {
            lappend problems $problem
        }
    }
    return $problems
}

# Main

if {[llength $argv] != 2 || [lindex $argv 0] ne "-build"} {
    usage
}
set build [file normalize [lindex $argv 1]]
file mkdir $build
set header_error [write_model_header [file join $build header.spice]]

set failures 0
unset -nocomplain env(SIGNOFF_FAST) env(SIGNOFF_DIR)
foreach case $cases {
    lassign $case name deck options environment changes checks
    if {[catch {run_case $name $deck $options $environment $changes $checks} problems]} {
        set problems [list "runner error: $problems"]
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
