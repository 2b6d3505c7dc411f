# Sizing-rule checker: devices, logic nets, switches and building blocks from connectivity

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
# cascode gates) must not turn the bias line into logic. A walk back to a
# net already seen, such as the start of a NOR's series stack, goes on.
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
            } elseif {[info exists visited($other)]} {
                continue
            } elseif {[info exists gate_devices($other)]} {
                return 0
            } else {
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

# The net that a chain of joins leads to: through the global switch and
# gate-line joins, or through the parent array named by the caller
proc root {net {parents ::join_parent}} {
    upvar 1 $parents parent
    while {[info exists parent($net)]} {
        set net $parent($net)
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
}

# Gate lines behind resistors. A net that can carry DC current (a MOSFET
# channel, or any element but a capacitor or resistor) bounds the resistor
# network. The nets between such bounds that reach only one of them drive
# nothing but gates and capacitors, so they carry no DC current and sit at
# that net's voltage, and they are joined to it. A filter between a
# mirror's reference and its outputs' gate line thus leaves the mirror
# whole, while a resistor that carries a branch current between two bounds
# (a cascode gate's lift) keeps its nets apart.
proc find_gate_lines {} {
    global device resistor dc_attached join_parent option note
    set prefix "r.$option(scope)."
    foreach name $device(names) {
        foreach key {d s} {
            set carries($device($name,$key)) 1
        }
    }
    foreach net [array names dc_attached] {
        set carries($net) 1
    }

    foreach name $resistor(names) {
        if {[string first $prefix $name] != 0} {
            continue
        }
        lassign $resistor($name,nodes) first second
        set inner {}
        foreach net [list $first $second] {
            if {![info exists carries($net)]} {
                lappend inner $net
                set free($net) 1
            }
        }
        if {[llength $inner] == 2} {
            set a [root $first line_parent]
            set b [root $second line_parent]
            if {$a ne $b} {
                set line_parent($a) $b
            }
        } elseif {[llength $inner] == 1} {
            set bound [expr {[lindex $inner 0] eq $first ? $second : $first}]
            lappend bounded([lindex $inner 0]) $bound
        }
    }

    foreach net [array names free] {
        lappend line([root $net line_parent]) $net
    }
    foreach key [lsort [array names line]] {
        set nets [lsort $line($key)]
        set bounds {}
        foreach net $nets {
            if {[info exists bounded($net)]} {
                foreach bound $bounded($net) {
                    if {$bound ni $bounds} {
                        lappend bounds $bound
                    }
                }
            }
        }
        if {[llength $bounds] > 1} {
            continue
        }
        set keep [expr {[llength $bounds] == 1 ? [lindex $bounds 0] : [lindex $nets 0]}]
        set gates {}
        foreach net $nets {
            set first [root $net]
            set second [root $keep]
            if {$first eq $second} {
                continue
            }
            set kept [preferred $first $second]
            set dropped [expr {$kept eq $first ? $second : $first}]
            set join_parent($dropped) $kept
            if {[info exists ::gate_devices($net)]} {
                lappend gates $net
            }
        }
        if {[llength $gates] > 0} {
            lappend note "gate line [join $gates {, }] joins $keep through resistors, with no DC current"
        }
    }
}

# Every device's terminals on the nets that the joins kept
proc settle_joins {} {
    global device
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
