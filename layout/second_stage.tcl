# Second stage layout: PMOS load and its cascode over the NMOS amplifier

source [file join [file dirname [file normalize [info script]]] draw.tcl]
layout_begin second_stage

# Floorplan, top to bottom: the load row, then the cascode beside the
# amplifier. Every device has its gates on top, so each row takes its gate
# tracks from the channel above and its source and drain tracks from the
# channel below. The load's drain reaches the cascode's source through a
# metal3 jumper.

set pmos sky130_fd_pr__pfet_01v8
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8

set top_bottom [channel top 0 1]
slot top PBIAS 0

# Load row: six PBIAS units of 2.5/2
set row_load [expr {$top_bottom - 3.81}]
device mload $pmos 0 $row_load {w 2.5 l 2 nf 6}

set mid_bottom [channel mid $row_load 3]
slot mid VDD 0
slot mid LOAD 1
slot mid PCAS 2
slot mid IN 2

# Cascode and amplifier row
set row_out [expr {$mid_bottom - 5.31}]
device mloadc $pmos_lvt 0 $row_out {w 4 l 1 nf 6}
# Each generated well reaches 0.265 um past its device's box, so the
# cascode's n-well and the amplifier's p-well keep the boxes 0.53 um apart.
device mamp $nmos [expr {[width mloadc] + 0.53}] $row_out {w 2.5 l 1 nf 4}

# The amplifier's ring is tapped on its right, which leaves room for LOAD
# and VSS to share a slot.
channel bottom $row_out 2
slot bottom LOAD 0
slot bottom VSS 0
slot bottom OUT 1

fits mload $row_load $top_bottom
fits mloadc $row_out $mid_bottom
fits mamp $row_out $mid_bottom

# Load
for {set k 0} {$k <= 6} {incr k} {
    sd mload $k mid [expr {$k % 2 ? "LOAD" : "VDD"}]
}
bar mload 0 5
gate mload 3 top PBIAS
tap mload left mid VDD

# Cascode
for {set k 0} {$k <= 6} {incr k} {
    sd mloadc $k bottom [expr {$k % 2 ? "OUT" : "LOAD"}]
}
bar mloadc 0 5
gate mloadc 2 mid PCAS
tap mloadc left mid VDD

# Amplifier
for {set k 0} {$k <= 4} {incr k} {
    sd mamp $k bottom [expr {$k % 2 ? "OUT" : "VSS"}]
}
bar mamp 0 3
gate mamp 1 mid IN
tap mamp right bottom VSS

jump LOAD 4.0 mid bottom

draw_tracks

# Ports
foreach {net channel_name} {VDD mid VSS bottom IN mid OUT bottom PBIAS top PCAS mid} {
    pin $net $channel_name $net
}

layout_end
