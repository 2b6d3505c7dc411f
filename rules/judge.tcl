# Sizing-rule checker: the rules and the recognition report

# Rules

proc violation {text} {
    global violations current_code
    if {$current_code eq ""} {
        lappend violations "violation: $text"
    } else {
        lappend violations "violation at code $current_code: $text"
    }
}

proc same_length {first second} {
    set scale [expr {max(abs($first), abs($second), 1e-30)}]
    expr {abs($first - $second) <= 1e-6 * $scale}
}

proc check_lengths {kind reference members} {
    global device
    foreach name $members {
        if {$name eq $reference} {
            continue
        }
        if {![same_length $device($reference,l) $device($name,l)]} {
            violation [format "%s %s %s: unequal lengths %g and %g" $kind \
                    $device($reference,label) $device($name,label) $device($reference,l) $device($name,l)]
        }
    }
}

proc check_vds_match {kind firsts seconds} {
    global device bound
    set worst -1
    foreach first $firsts {
        foreach second $seconds {
            set difference [expr {abs($device($first,vds) - $device($second,vds))}]
            if {$difference > $worst} {
                set worst $difference
                set pair [list $first $second]
            }
        }
    }
    if {$worst > $bound(vds_match)} {
        lassign $pair first second
        violation [format "%s %s %s: Vds differs by %.1f mV, more than %.0f mV" $kind \
                $device($first,label) $device($second,label) [expr {1000 * $worst}] [expr {1000 * $bound(vds_match)}]]
    }
}

proc apply_rules {} {
    global device group bound option violations bound_devices least_device
    set violations {}
    set bound_devices {}
    foreach id $group(list) {
        set kind $group($id,kind)
        switch -- $kind {
            mirror {
                set reference [lindex $group($id,references) 0]
                check_lengths mirror $reference $group($id,members)
                foreach output $group($id,outputs) {
                    check_vds_match mirror $group($id,references) [list $output]
                }
                if {$option(fast)} {
                    foreach name $group($id,members) {
                        if {$device($name,overdrive) < $bound(overdrive)} {
                            violation [format "mirror %s: overdrive %.1f mV, less than %.0f mV in fast mode" \
                                    $device($name,label) [expr {1000 * $device($name,overdrive)}] [expr {1000 * $bound(overdrive)}]]
                        }
                    }
                }
            }
            cascode {
                check_lengths cascode [lindex $group($id,members) 0] $group($id,members)
            }
            pair {
                check_lengths pair [lindex $group($id,first) 0] $group($id,members)
                check_vds_match pair $group($id,first) $group($id,second)
            }
            uncertain {
                continue
            }
        }
        foreach name $group($id,members) {
            if {$name ni $bound_devices} {
                lappend bound_devices $name
                set device($name,kind) $kind
            }
        }
    }

    set least ""
    set least_device ""
    foreach name $bound_devices {
        set margin $device($name,margin)
        if {$least eq "" || $margin < $least} {
            set least $margin
            set least_device $name
        }
        if {$margin < $bound(saturation)} {
            violation [format "%s %s: saturation margin %.1f mV, less than %.0f mV" $device($name,kind) \
                    $device($name,label) [expr {1000 * $margin}] [expr {1000 * $bound(saturation)}]]
        }
    }
    return $least
}

# Recognition report

proc labels {names} {
    global device
    set result {}
    foreach name $names {
        lappend result $device($name,label)
    }
    return [join $result " "]
}

proc report_section {least path} {
    global device group option logic violations bound_devices note current_code
    set lines {}
    if {$current_code eq ""} {
        lappend lines "operating points $path"
    } else {
        lappend lines "Trim code $current_code, operating points $path"
    }
    lappend lines ""
    lappend lines "supplies: [join $option(supply) " "]"
    set given {}
    set derived {}
    foreach net [lsort [array names logic]] {
        if {$logic($net) eq "given"} {lappend given $net} else {lappend derived $net}
    }
    lappend lines "logic nets given: [join $given " "]"
    lappend lines "logic nets derived: [join $derived " "]"
    lappend lines ""

    foreach name [by_label $device(inside)] {
        set role $device($name,role)
        if {[string match "switch*" $role] || $role in {"logic gate" disabled "tied off" capacitor clamp}} {
            set text "$role $device($name,label) (gate $device($name,g))"
            if {$role eq "switch on" && $device($name,cd) eq $device($name,cs)} {
                append text ", joins $device($name,d) and $device($name,s) into $device($name,cd)"
            }
            lappend lines "$text, no rule"
            if {$role eq "clamp"} {
                lappend lines [format "    carries %.3g A against %.3g A in the largest channel beside it" \
                        $device($name,current) $device($name,largest)]
            }
        }
    }
    foreach name [by_label $device(inside)] {
        if {$device($name,role) eq "finger"} {
            lappend lines "finger $device($name,label) of $device($device($name,finger_of),label), judged with it"
        }
    }
    if {[info exists note]} {
        foreach text $note {
            lappend lines $text
        }
    }
    lappend lines ""

    foreach id $group(list) {
        switch -- $group($id,kind) {
            mirror {
                lappend lines "$id $group($id,polarity), gate $group($id,gate), source $group($id,source)"
                lappend lines "    references [labels $group($id,references)]"
                lappend lines "    outputs [labels $group($id,outputs)]"
            }
            cascode {
                lappend lines "$id $group($id,polarity), gate $group($id,gate), over $group($id,mirror)"
                lappend lines "    members [labels $group($id,members)]"
            }
            pair {
                lappend lines "$id $group($id,polarity), source $group($id,source)"
                lappend lines "    gate [lindex $group($id,gates) 0]: [labels $group($id,first)]"
                lappend lines "    gate [lindex $group($id,gates) 1]: [labels $group($id,second)]"
            }
            uncertain {
                lappend lines "$id $group($id,polarity), source $group($id,source), more than two gate nets, no rule"
                lappend lines "    devices [labels $group($id,members)]"
            }
        }
    }
    set loose {}
    foreach name [by_label $device(inside)] {
        if {$device($name,role) eq ""} {
            lappend loose $name
        }
    }
    lappend lines "in no group, no rule: [labels $loose]"
    lappend lines ""

    lappend lines [format "%-40s %-10s %8s %8s %8s %8s %8s %10s" device group l vds vdsat margin vgs-vth id]
    foreach name $bound_devices {
        lappend lines [string trimright [format "%-40s %-10s %8g %8.4f %8.4f %8.1f %8.1f %10.3g %s" $device($name,label) \
                $device($name,role) $device($name,l) $device($name,vds) $device($name,vdsat) \
                [expr {1000 * $device($name,margin)}] [expr {1000 * $device($name,overdrive)}] \
                $device($name,current) [expr {$device($name,reversed) ? "reversed" : ""}]]]
    }
    if {$least eq ""} {
        lappend lines "(no rule-bound device)"
    } else {
        lappend lines "(margin and vgs-vth in mV, id in A, least margin [format %.3f [expr {1000 * $least}]] mV)"
    }
    lappend lines ""
    lappend lines "[llength $violations] violations"
    foreach text $violations {
        lappend lines $text
    }
    return $lines
}

proc write_report {lines} {
    global option
    if {[catch {
        set channel [open $option(report) w]
        puts $channel [join $lines \n]
        close $channel
    } message]} {
        fail "cannot write report $option(report): $message"
    }
}
