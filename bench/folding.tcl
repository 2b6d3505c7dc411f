#!/usr/bin/env tclsh
# folding: least ratio of a folding cascode's current under 100 mV of overdrive to its balanced current

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root rules read.tcl]

proc fail {message} {
    puts stderr "folding: error: $message"
    exit 1
}

proc clip {text} {
    if {[string length $text] > 80} {
        return "[string range $text 0 76]..."
    }
    return $text
}

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
proc is_number {text} {
    regexp $::number_pattern $text
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
set scope m.xdut.xcore.
set sink_gate xdut.nbias
set cascode_gate xdut.ncas

read_listing [file join $folder listing.txt]

# The folding nodes are the drains of the core's sinks on NBIAS, and the
# folding cascodes are the core's devices on NCAS with a channel end there.
# Drain and source are taken together, because an extracted device may
# have them swapped. Fingers of one cascode share its folding node.
foreach name $device(names) {
    if {[string first $scope $name] != 0 || $device($name,g) ne $sink_gate} {
        continue
    }
    foreach net [list $device($name,d) $device($name,s)] {
        if {$net ne "0"} {
            set folding($net) 1
        }
    }
}
if {[array size folding] != 2} {
    fail "the core's NBIAS sinks reach [array size folding] nets besides VSS, not the two folding nodes"
}
foreach name $device(names) {
    if {[string first $scope $name] != 0 || $device($name,g) ne $cascode_gate} {
        continue
    }
    foreach net [list $device($name,d) $device($name,s)] {
        if {[info exists folding($net)]} {
            lappend cascodes($net) $name
        }
    }
}
foreach net [array names folding] {
    if {![info exists cascodes($net)]} {
        fail "no NCAS device of the core has a channel end on the folding node $net"
    }
}

# Current of each folding branch in one table
proc branch_currents {path} {
    global point cascodes
    array unset point
    read_op $path ""
    set currents {}
    foreach net [lsort [array names cascodes]] {
        set sum 0.0
        foreach name $cascodes($net) {
            if {![info exists point($name,id)]} {
                fail "$path has no current for $name"
            }
            set sum [expr {$sum + abs($point($name,id))}]
        }
        dict set currents $net $sum
    }
    return $currents
}

set least ""
foreach code {minus15 plus15} {
    set balanced [branch_currents [file join $folder op_balanced_$code.txt]]
    foreach side {below above} {
        set driven [branch_currents [file join $folder op_${side}_$code.txt]]
        dict for {net current} $balanced {
            if {$current <= 0} {
                fail "the folding branch on $net carries no current at the trip point, code $code"
            }
            set ratio [expr {[dict get $driven $net] / $current}]
            puts [format "%s %s %s: %.4g of %.4g uA" $code $side $net $ratio [expr {$current*1e6}]]
            if {$least eq "" || $ratio < $least} {
                set least $ratio
            }
        }
    }
}
puts [format "least_ratio = %.4f" $least]
