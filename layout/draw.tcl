# Drawing procedures shared by the layout scripts: devices from the kit's
# generators, metal2 track channels, stubs, vias and ports

# Start cell NAME in the folder LAYOUT_OUT names. Magic would read cells left
# by an earlier run from that folder, so they are deleted first.
proc layout_begin {cell} {
    if {![info exists ::env(LAYOUT_OUT)] || $::env(LAYOUT_OUT) eq ""} {
        puts stderr "$cell: LAYOUT_OUT is not set"
        exit 1
    }
    set out [file normalize $::env(LAYOUT_OUT)]
    file mkdir $out
    cd $out
    foreach old [glob -nocomplain *.mag $cell.gds] {
        file delete $old
    }
    set ::layout_cell $cell
    snap internal
    drc off
    load $cell -force
}

# Save the cell and write its GDS; with LAYOUT_DRC set, also list Magic's
# full-rule errors in the log.
proc layout_end {} {
    select top cell
    save $::layout_cell
    gds write $::layout_cell.gds
    if {[info exists ::env(LAYOUT_DRC)] && $::env(LAYOUT_DRC) ne ""} {
        drc style drc(full)
        drc on
        drc check
        drc catchup
        puts "drc: [drc list count total] errors"
        foreach {why boxes} [drc listall why] {
            puts "drc: $why ([llength $boxes]): [lrange $boxes 0 2]"
        }
    }
    quit -noprompt
}

# Units and shapes, in um on the 5 nm grid

proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Generated devices

# Rectangles of a generated cell by layer, and its fixed box, in um
proc generated_shapes {cell} {
    writeall force $cell
    set handle [open $cell.mag r]
    set layer ""
    set shapes [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set shapes fixed [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $shapes
}

proc bounds {rectangles} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rectangles {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Place a device with its fixed box's lower-left corner at (x, y) and keep
# its fingers, gate contacts and guard ring in top-cell coordinates. Gate
# contacts are drawn on one side only ("top" or "bottom"), so the
# source and drain stripes leave from the other side.
proc device {name model x y parameters {gates top}} {
    global dev
    set before [cellname list children $::layout_cell]
    box values [um $x] [um $y] [um $x] [um $y]
    set side [expr {$gates eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    magic::gencell sky130::$model $name {*}$parameters guard 1 {*}$side viagl 100 viagr 100 viagt 0 viagb 0
    set cell ""
    foreach child [cellname list children $::layout_cell] {
        if {$child ni $before} {
            set cell $child
        }
    }
    if {$cell eq ""} {
        # the same parameters as an earlier device reuse its cell
        foreach known [array names dev *,cell] {
            set other [lindex [split $known ,] 0]
            if {$dev($other,parameters) eq [list $model $parameters $gates]} {
                set cell $dev($known)
            }
        }
    }
    if {$cell eq ""} {
        error "device $name: the generator made no cell ([cellname list children $::layout_cell])"
    }
    load $::layout_cell
    set shapes [generated_shapes $cell]
    lassign [dict get $shapes fixed] fx1 fy1 fx2 fy2
    set dx [expr {$x - $fx1}]
    set dy [expr {$y - $fy1}]

    set fingers {}
    foreach layer {nmos pmos nmoslvt pmoslvt pmoshvt} {
        if {[dict exists $shapes $layer]} {
            foreach r [dict get $shapes $layer] {
                lassign $r a b c d
                lappend fingers [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
            }
        }
    }
    set fingers [lsort -real -index 0 $fingers]
    set pads {}
    foreach r [dict get $shapes polycont] {
        lassign $r a b c d
        lappend pads [list [expr {($a + $c) / 2 + $dx}] [expr {($b + $d) / 2 + $dy}]]
    }
    set pads [lsort -real -index 0 $pads]
    if {[llength $pads] != [llength $fingers]} {
        error "device $name: [llength $fingers] fingers but [llength $pads] gate contacts"
    }
    set taps {}
    foreach layer {psubdiff psubdiffcont nsubdiff nsubdiffcont} {
        if {[dict exists $shapes $layer]} {
            set taps [concat $taps [dict get $shapes $layer]]
        }
    }
    lassign [bounds $taps] rx1 ry1 rx2 ry2

    set dev($name,cell) $cell
    set dev($name,parameters) [list $model $parameters $gates]
    set dev($name,fingers) $fingers
    set dev($name,pads) $pads
    set dev($name,gates) $gates
    set dev($name,ring) [list [expr {$rx1 + $dx}] [expr {$ry1 + $dy}] [expr {$rx2 + $dx}] [expr {$ry2 + $dy}]]
    set dev($name,box) [list $x $y [expr {$fx2 + $dx}] [expr {$fy2 + $dy}]]
    lassign [lindex $fingers 0] a b c d
    set dev($name,diffusion) [list $b $d]
}

proc width {name} {
    global dev
    lassign $dev($name,box) x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc height {name} {
    global dev
    lassign $dev($name,box) x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# x of source/drain stripe k, 0 at the left end of the row
proc stripe {name k} {
    global dev
    set fingers $dev($name,fingers)
    set count [llength $fingers]
    if {$k < 0 || $k > $count} {
        error "device $name has no stripe $k"
    }
    if {$k == 0} {
        lassign [lindex $fingers 0] a b c d
        lassign [lindex $fingers 1] e
        set gap [expr {$count > 1 ? $e - $c : 0.29}]
        return [expr {$a - $gap / 2}]
    }
    if {$k == $count} {
        lassign [lindex $fingers end] a b c d
        set gap 0.29
        if {$count > 1} {
            lassign [lindex $fingers end-1] e f g
            set gap [expr {$a - $g}]
        }
        return [expr {$c + $gap / 2}]
    }
    lassign [lindex $fingers [expr {$k - 1}]] a b c d
    lassign [lindex $fingers $k] e
    return [expr {($c + $e) / 2}]
}

# Channels and tracks

# A channel is a band of horizontal metal2 tracks, slot 0 at the top.
set pitch 0.7
proc channel {name top slots} {
    global channel pitch
    set channel($name,top) $top
    set channel($name,slots) $slots
    return [expr {$top - 0.6 - $slots * $pitch}]
}

proc track_y {name slot} {
    global channel pitch
    if {$slot >= $channel($name,slots)} {
        error "channel $name has no slot $slot"
    }
    return [expr {$channel($name,top) - 0.5 - $slot * $pitch}]
}

# net -> slot of each channel
proc slot {channel_name net slot} {
    global track
    set track($channel_name,$net) $slot
}

proc reach {channel_name net x} {
    global track span
    if {![info exists track($channel_name,$net)]} {
        error "net $net has no track in channel $channel_name"
    }
    lappend span($channel_name,$net) $x
    return [track_y $channel_name $track($channel_name,$net)]
}

# Gate contact of finger i to a track of its gate channel
proc gate {name i channel_name net} {
    global dev
    lassign [lindex $dev($name,pads) $i] x y
    set target [reach $channel_name $net $x]
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$target + ($target > $y ? 0.23 : -0.23)}]
    via1 $x $target
}

# Join the gate contacts of fingers i to j
proc bar {name i j} {
    global dev
    lassign [lindex $dev($name,pads) $i] x1 y
    lassign [lindex $dev($name,pads) $j] x2
    rect metal1 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
}

# Source or drain stripe k to a track, leaving on the side away from the gates
proc sd {name k channel_name net} {
    global dev
    set x [stripe $name $k]
    lassign $dev($name,diffusion) bottom top
    set target [reach $channel_name $net $x]
    if {$dev($name,gates) eq "top"} {
        set from [expr {$bottom + min(0.3, ($top - $bottom) / 2)}]
        rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$target - 0.23}]
    } else {
        set from [expr {$top - min(0.3, ($top - $bottom) / 2)}]
        rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$target + 0.23}]
    }
    via1 $x $target
}

# Guard ring to its supply track, from the ring's left or right side
proc tap {name side channel_name net} {
    global dev
    lassign $dev($name,ring) x1 y1 x2 y2
    set x [expr {$side eq "left" ? $x1 + 0.085 : $x2 - 0.085}]
    set target [reach $channel_name $net $x]
    if {$target < $y1} {
        rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.5}] [expr {$x + 0.13}] [expr {$target - 0.23}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y2 - 0.5}] [expr {$x + 0.13}] [expr {$target + 0.23}]
    }
    via1 $x $target
}

# Metal3 jumper between the tracks of one net in two channels
proc jump {net x first second} {
    set y1 [reach $first $net $x]
    set y2 [reach $second $net $x]
    rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
    via2 $x $y1
    via2 $x $y2
}

# Tracks cover their contacts, and two nets on one slot must not overlap
proc draw_tracks {} {
    global track span
    foreach key [lsort [array names span]] {
        lassign [split $key ,] channel_name net
        set xs [lsort -real $span($key)]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        set slot $track($key)
        foreach other [array names used $channel_name,$slot,*] {
            lassign $used($other) a b
            if {$x1 < $b + 0.3 && $a < $x2 + 0.3} {
                error "tracks $net and [lindex [split $other ,] 2] overlap in channel $channel_name slot $slot"
            }
        }
        set used($channel_name,$slot,$net) [list $x1 $x2]
        set y [track_y $channel_name $slot]
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# Port label on the left end of a net's track
proc pin {net channel_name label} {
    global span track
    set xs [lsort -real $span($channel_name,$net)]
    set x [expr {[lindex $xs 0] - 0.15}]
    set y [track_y $channel_name $track($channel_name,$net)]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $label FreeSans 0.2 0 0 0 c metal2
    port make
}

# A device must fit the strip that the channels leave for it
proc fits {name bottom top} {
    global dev
    lassign $dev($name,box) x1 y1 x2 y2
    if {$y1 < $bottom - 1e-6 || $y2 > $top + 1e-6} {
        error "device $name ($y1 to $y2) does not fit its strip ($bottom to $top)"
    }
}
