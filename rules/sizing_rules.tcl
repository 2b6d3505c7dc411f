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

# Operating-point tables, each at its own trim code. A lone table may go
# without a code; several must each name theirs.
proc read_tables {} {
    global option
    if {[llength $option(op)] == 0} {
        set option(op) op.txt
    }
    set option(tables) {}
    foreach value $option(op) {
        set code ""
        set path $value
        if {[regexp {^([^=]*)=(.*)$} $value -> given path]} {
            if {![regexp {^[-+]?[0-9]+$} $given]} {
                fail "-op $value: the trim code '$given' is not an integer\n[usage]"
            }
            if {$path eq ""} {
                fail "-op $value names no file\n[usage]"
            }
            scan $given %d code
            if {$code > 0} {
                set code +$code
            }
        } elseif {[llength $option(op)] > 1} {
            fail "-op $value has no trim code, which every table needs when there are several\n[usage]"
        }
        set path [in_run_folder $path]
        if {[info exists seen(code,$code)]} {
            fail "trim code $code is given twice"
        }
        if {[info exists seen(path,$path)]} {
            fail "operating-point file '$path' is given twice"
        }
        set seen(code,$code) 1
        set seen(path,$path) 1
        lappend option(tables) [list $code $path]
    }
}

proc at_code {code} {
    expr {$code eq "" ? "" : " at code $code"}
}

proc open_input {path what {code ""}} {
    if {![file exists $path]} {
        fail "$what file '$path'[at_code $code] is missing"
    }
    if {[file size $path] == 0} {
        fail "$what file '$path'[at_code $code] is empty"
    }
    return [open $path r]
}

# Expanded listing

proc read_listing {path} {
    global device model_type connected
    set channel [open_input $path listing]
    set number 0
    set count 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*[0-9]+ : (.*)$} $line -> card]} {
            # The title line is the only unnumbered line ngspice writes.
            if {$number == 1} {
                continue
            }
            close $channel
            fail "$path line $number: not a numbered listing line: '[clip $line]'"
        }
        set first [string index $card 0]
        if {$first eq "."} {
            if {[regexp -nocase {^\.model\s+(\S+)\s+(\S+)} [string range $card 0 400] -> name type]} {
                set base [string tolower $name]
                regsub {\.[0-9]+$} $base {} base
                set model_type($base) [string tolower $type]
            } elseif {[regexp -nocase {^\.model} $card]} {
                close $channel
                fail "$path line $number: model card without a name and type"
            }
            continue
        }
        if {[string tolower $first] ne "m"} {
            foreach token [lrange [regexp -all -inline {\S+} [string tolower [string range $card 0 400]]] 1 4] {
                set connected($token) 1
            }
            continue
        }

        regsub -all {\s*=\s*} [string tolower $card] {=} card
        set tokens [regexp -all -inline {\S+} $card]
        if {[llength $tokens] < 6} {
            close $channel
            fail "$path line $number: MOSFET card with fewer than four nodes and a model: '[clip $line]'"
        }
        lassign $tokens name drain gate source bulk model
        foreach token [list $drain $gate $source $bulk $model] {
            if {[string first = $token] >= 0} {
                close $channel
                fail "$path line $number: MOSFET card with fewer than four nodes and a model: '[clip $line]'"
            }
        }
        array unset parameter
        foreach token [lrange $tokens 6 end] {
            if {![regexp {^([a-z_][a-z0-9_]*)=(.+)$} $token -> key value] || ![is_number $value]} {
                close $channel
                fail "$path line $number: cannot read parameter '$token' of $name"
            }
            set parameter($key) $value
        }
        foreach key {l w} {
            if {![info exists parameter($key)]} {
                close $channel
                fail "$path line $number: $name has no $key"
            }
        }
        if {[info exists device($name,d)]} {
            close $channel
            fail "$path line $number: device $name appears twice"
        }
        foreach key {d g s b} net [list $drain $gate $source $bulk] {
            set device($name,$key) $net
        }
        set device($name,model) $model
        set device($name,l) $parameter(l)
        set device($name,w) $parameter(w)
        lappend device(names) $name
        incr count
    }
    close $channel
    if {$count == 0} {
        fail "$path holds no MOSFET"
    }
}

# Operating-point table written by 'set altshow' and 'show m : ...'

proc read_op {path code} {
    global point
    set required {vds vgs vth vdsat id}
    set channel [open_input $path operating-point $code]
    set number 0
    set current ""
    set names {}
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^(\S+):\s*$} $line -> name]} {
            set name [string tolower $name]
            if {[info exists point($name,seen)]} {
                close $channel
                fail "$path line $number: device $name appears twice"
            }
            set point($name,seen) 1
            lappend names $name
            set current $name
            continue
        }
        if {$current eq ""} {
            close $channel
            fail "$path line $number: cannot parse '[clip $line]' before the first device"
        }
        if {[regexp {^\s*model\s*=\s*(\S+)\s*$} $line -> model]} {
            set point($current,model) [string tolower $model]
            continue
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)\s*$} $line -> key value] && [is_number $value]} {
            set point($current,[string tolower $key]) $value
            continue
        }
        close $channel
        fail "$path line $number: cannot parse '[clip $line]'"
    }
    close $channel
    if {[llength $names] == 0} {
        fail "$path holds no device"
    }
    foreach name $names {
        foreach key $required {
            if {![info exists point($name,$key)]} {
                fail "$path: device $name has no $key"
            }
        }
    }
    set point(names) $names
}

proc match_inputs {path} {
    global device point option
    foreach name $device(names) {
        if {![info exists point($name,seen)]} {
            fail "device $name of the listing has no operating point in $path"
        }
    }
    foreach name $point(names) {
        if {![info exists device($name,d)]} {
            fail "device $name of $path is not in the listing $option(listing)"
        }
        if {[info exists point($name,model)]} {
            set base $point($name,model)
            regsub {\.[0-9]+$} $base {} base
            if {$base ne $device($name,model)} {
                fail "$path gives model $point($name,model) for $name, the listing $device($name,model)"
            }
        }
    }
}

# Devices under the scope, with values in the frame of the effective source

proc display_name {name} {
    set short [string range $name 2 end]
    regsub {\.msky130_fd_pr__[a-z0-9_]+$} $short {} short
    return $short
}

proc prepare_devices {} {
    global device point model_type option reverse_vds
    set prefix "m.$option(scope)."
    set inside {}
    foreach name $device(names) {
        if {[string first $prefix $name] != 0} {
            continue
        }
        set base $device($name,model)
        if {![info exists model_type($base)]} {
            fail "no model card for $base, the model of $name"
        }
        switch -- $model_type($base) {
            nmos {set device($name,pol) nmos}
            pmos {set device($name,pol) pmos}
            default {fail "model $base of $name is of type $model_type($base), not nmos or pmos"}
        }
        foreach key {vds vgs vth vdsat id} {
            set value($key) $point($name,$key)
        }

        # ngspice's BSIM4 reports PMOS values multiplied by the device type.
        # Should a model report them with their physical sign, turn them over.
        if {$device($name,pol) eq "pmos" && $value(vth) < 0} {
            foreach key {vds vgs vth vdsat id} {
                set value($key) [expr {-$value($key)}]
            }
        }

        # Drain and source as drawn may be swapped, as in an extracted netlist.
        set device($name,reversed) 0
        if {$value(vds) < $reverse_vds} {
            set value(vgs) [expr {$value(vgs) - $value(vds)}]
            set value(vds) [expr {-$value(vds)}]
            set swap $device($name,d)
            set device($name,d) $device($name,s)
            set device($name,s) $swap
            set device($name,reversed) 1
        }
        set device($name,vds) $value(vds)
        set device($name,vgs) $value(vgs)
        set device($name,vth) [expr {abs($value(vth))}]
        set device($name,vdsat) [expr {abs($value(vdsat))}]
        set device($name,current) [expr {abs($value(id))}]
        set device($name,overdrive) [expr {$value(vgs) - abs($value(vth))}]
        set device($name,margin) [expr {$value(vds) - abs($value(vdsat))}]
        set device($name,label) [display_name $name]
        lappend inside $name
    }
    if {[llength $inside] == 0} {
        fail "no MOSFET under scope '$option(scope)'"
    }
    set device(inside) $inside
}

proc check_nets {} {
    global device option connected
    foreach name $device(names) {
        foreach key {d g s b} {
            set connected($device($name,$key)) 1
        }
    }
    foreach kind {supply logic} {
        foreach net $option($kind) {
            if {![info exists connected($net)]} {
                fail "$kind net '$net' is connected to no device"
            }
        }
    }
}

# Logic nets

# A net is logic when it is the output of a static CMOS gate of logic
# inputs. From the net we walk through the channels of the devices on it,
# and every device met must have a logic gate. The walk stops at supplies
# and at logic nets, must reach one of them, and must meet both polarities.
# A net passed on the way must be inside a stack, so one that drives a gate
# ends the search: a pass gate onto a bias line (IBIAS onto the switched
# cascode gates) must not turn the bias line into logic.
proc gate_output {start} {
    global device channel_devices gate_devices logic supply
    set queue [list $start]
    set visited($start) 1
    set reached 0
    set polarities {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {![info exists channel_devices($net)]} {
            continue
        }
        foreach name $channel_devices($net) {
            if {![info exists logic($device($name,g))]} {
                return 0
            }
            if {$device($name,pol) ni $polarities} {
                lappend polarities $device($name,pol)
            }
            set other [expr {$device($name,d) eq $net ? $device($name,s) : $device($name,d)}]
            if {[info exists supply($other)] || [info exists logic($other)]} {
                set reached 1
            } elseif {[info exists gate_devices($other)]} {
                return 0
            } elseif {![info exists visited($other)]} {
                set visited($other) 1
                lappend queue $other
            }
        }
    }
    return [expr {$reached && [llength $polarities] == 2}]
}

proc find_logic {} {
    global device option channel_devices gate_devices logic supply
    foreach net $option(supply) {
        set supply($net) 1
    }
    foreach net $option(logic) {
        set logic($net) given
    }
    foreach name $device(inside) {
        lappend gate_devices($device($name,g)) $name
        lappend channel_devices($device($name,d)) $name
        if {$device($name,s) ne $device($name,d)} {
            lappend channel_devices($device($name,s)) $name
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach net [lsort [array names channel_devices]] {
            if {[info exists logic($net)] || [info exists supply($net)]} {
                continue
            }
            if {[gate_output $net]} {
                set logic($net) derived
                set changed 1
            }
        }
    }
}

# Net joins through conducting switches

proc root {net} {
    global join_parent
    while {[info exists join_parent($net)]} {
        set net $join_parent($net)
    }
    return $net
}

proc preferred {first second} {
    global supply
    foreach net [list $first $second] {
        if {[info exists supply($net)]} {
            return $net
        }
    }
    if {[string length $first] != [string length $second]} {
        return [expr {[string length $first] < [string length $second] ? $first : $second}]
    }
    return [lindex [lsort [list $first $second]] 0]
}

proc find_switches {} {
    global device logic supply join_parent switch_on_fraction note
    foreach name $device(inside) {
        set device($name,role) ""
        if {![info exists logic($device($name,g))]} {
            continue
        }
        if {[info exists logic($device($name,d))] || [info exists logic($device($name,s))]} {
            set device($name,role) "logic gate"
            continue
        }
        set on [expr {$device($name,vgs) > $switch_on_fraction * $device($name,vth)}]
        set device($name,role) [expr {$on ? "switch on" : "switch off"}]
        if {!$on} {
            continue
        }
        set first [root $device($name,d)]
        set second [root $device($name,s)]
        if {$first eq $second} {
            continue
        }
        if {[info exists supply($first)] && [info exists supply($second)]} {
            lappend note "switch $device($name,label) conducts between supplies $first and $second, which stay apart"
            continue
        }
        set keep [preferred $first $second]
        set drop [expr {$keep eq $first ? $second : $first}]
        set join_parent($drop) $keep
    }
    foreach name $device(inside) {
        foreach key {d g s} {
            set device($name,c$key) [root $device($name,$key)]
        }
    }
}

# Building blocks

proc by_label {names} {
    global device
    set pairs {}
    foreach name $names {
        lappend pairs [list $device($name,label) $name]
    }
    set sorted {}
    foreach pair [lsort -index 0 $pairs] {
        lappend sorted [lindex $pair 1]
    }
    return $sorted
}

proc find_groups {} {
    global device supply logic group
    set group(list) {}
    set active {}
    foreach name $device(inside) {
        if {$device($name,role) ne ""} {
            continue
        }
        if {$device($name,cg) eq $device($name,cs)} {
            set device($name,role) disabled
            continue
        }
        # drain and source on one net: a gate capacitor, with no channel current
        if {$device($name,cd) eq $device($name,cs)} {
            set device($name,role) capacitor
            continue
        }
        if {[info exists supply($device($name,cg))]
                && $device($name,vgs) < $::switch_on_fraction * $device($name,vth)} {
            set device($name,role) "tied off"
            continue
        }
        lappend active $name
    }

    # An extracted netlist splits a multi-finger device into parallel
    # devices with the same terminals. They are one device here, or a lone
    # diode would read as a mirror of its own fingers. The first by name
    # stands for the others, which share its voltages and so its result.
    set kept {}
    foreach name [by_label $active] {
        # each instance has a model card of its own, named instance:model
        set model [lindex [split $device($name,model) :] end]
        set key [join [list $device($name,pol) $model $device($name,l) \
                $device($name,cd) $device($name,cg) $device($name,cs)] |]
        if {[info exists first_finger($key)]} {
            set device($name,role) finger
            set device($name,finger_of) $first_finger($key)
            continue
        }
        set first_finger($key) $name
        lappend kept $name
    }
    set active $kept

    # Current mirrors: common gate and source, at least one reference
    foreach name $active {
        set gate $device($name,cg)
        if {[info exists supply($gate)] || [info exists logic($gate)]} {
            continue
        }
        lappend candidate($device($name,pol)|$gate|$device($name,cs)) $name
    }
    set count 0
    foreach key [lsort [array names candidate]] {
        set members $candidate($key)
        if {[llength $members] < 2} {
            continue
        }
        lassign [split $key |] polarity gate source
        set references {}
        set outputs {}
        foreach name $members {
            set reference 0
            if {$device($name,cd) eq $gate} {
                set reference 1
            } else {
                foreach other $active {
                    if {$other ne $name && $device($other,pol) eq $polarity
                            && $device($other,cs) eq $device($name,cd)
                            && $device($other,cd) eq $gate
                            && $device($other,cg) ne $gate} {
                        set reference 1
                        break
                    }
                }
            }
            if {$reference} {
                lappend references $name
            } else {
                lappend outputs $name
            }
        }
        if {[llength $references] == 0} {
            continue
        }
        set id mirror[incr count]
        set group($id,kind) mirror
        set group($id,polarity) $polarity
        set group($id,gate) $gate
        set group($id,source) $source
        set group($id,references) [by_label $references]
        set group($id,outputs) [by_label $outputs]
        set group($id,members) [concat $group($id,references) $group($id,outputs)]
        lappend group(list) $id
        foreach name $group($id,members) {
            set device($name,role) $id
            set mirror_drain($polarity|$device($name,cd)) $id
        }
    }

    # Clamps: floating diodes that carry almost none of their nets' current
    foreach name $device(inside) {
        if {$device($name,cd) ne $device($name,cs)} {
            lappend channels($device($name,cd)) $name
            lappend channels($device($name,cs)) $name
        }
    }
    foreach name $active {
        if {$device($name,role) ne "" || $device($name,cd) ne $device($name,cg)
                || [info exists supply($device($name,cs))]} {
            continue
        }
        set largest 0.0
        foreach net [list $device($name,cd) $device($name,cs)] {
            foreach other $channels($net) {
                if {$other ne $name && $device($other,current) > $largest} {
                    set largest $device($other,current)
                }
            }
        }
        # A diode alone on its nets has nothing to be measured against.
        if {$largest > 0 && $device($name,current) < $::clamp_fraction * $largest} {
            set device($name,role) clamp
            set device($name,largest) $largest
        }
    }

    # Differential pairs: common floating source, two gate nets
    foreach name $active {
        set source $device($name,cs)
        if {$device($name,role) ne "" || $device($name,cd) eq $device($name,cg)
                || [info exists supply($source)] || [info exists logic($source)]} {
            continue
        }
        lappend tail($device($name,pol)|$source) $name
    }
    set count 0
    set uncertain 0
    foreach key [lsort [array names tail]] {
        array unset half
        foreach name $tail($key) {
            lappend half($device($name,cg)) $name
        }
        set gates [lsort [array names half]]
        if {[llength $gates] < 2} {
            continue
        }
        lassign [split $key |] polarity source
        if {[llength $gates] > 2} {
            set id uncertain[incr uncertain]
            set group($id,kind) uncertain
            set group($id,polarity) $polarity
            set group($id,source) $source
            set group($id,members) [by_label $tail($key)]
            lappend group(list) $id
            foreach name $group($id,members) {
                set device($name,role) $id
            }
            continue
        }
        set id pair[incr count]
        set group($id,kind) pair
        set group($id,polarity) $polarity
        set group($id,source) $source
        set group($id,gates) $gates
        set group($id,first) [by_label $half([lindex $gates 0])]
        set group($id,second) [by_label $half([lindex $gates 1])]
        set group($id,members) [concat $group($id,first) $group($id,second)]
        lappend group(list) $id
        foreach name $group($id,members) {
            set device($name,role) $id
        }
    }

    # Cascodes: common bias gate, sources on the drains of one mirror
    foreach name $active {
        set gate $device($name,cg)
        set below $device($name,pol)|$device($name,cs)
        if {$device($name,role) ne "" || [info exists supply($gate)] || [info exists logic($gate)]
                || ![info exists mirror_drain($below)]} {
            continue
        }
        lappend stack($device($name,pol)|$gate|$mirror_drain($below)) $name
    }
    set count 0
    foreach key [lsort [array names stack]] {
        lassign [split $key |] polarity gate mirror
        set id cascode[incr count]
        set group($id,kind) cascode
        set group($id,polarity) $polarity
        set group($id,gate) $gate
        set group($id,mirror) $mirror
        set group($id,members) [by_label $stack($key)]
        lappend group(list) $id
        foreach name $group($id,members) {
            set device($name,role) $id
        }
    }

    set bound_groups 0
    foreach id $group(list) {
        if {$group($id,kind) ne "uncertain"} {
            incr bound_groups
        }
    }
    return $bound_groups
}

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
