# Output buffer layout: two current-starved inverters, from the kit's device generators

source [file join [file dirname [file normalize [info script]]] draw.tcl]
layout_begin output_buffer

# Floorplan, top to bottom: the starving sources beside the two NMOS, then
# the cascodes beside the inverter PMOS. The upper strip has its gates on
# top and the lower strip at the bottom, so every source and drain lands in
# the channel between them.

set pmos sky130_fd_pr__pfet_01v8
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt
set nmos_lvt sky130_fd_pr__nfet_01v8_lvt

set top_bottom [channel top 0 1]
foreach net {PBIAS IN MID} {
    slot top $net 0
}

# Strip A: the two PBIAS mirror outputs sharing a ring side, then the
# inverter NMOS, which are of different heights and so keep apart
set strip_a [expr {$top_bottom - 3.81}]
device starve $pmos 0 $strip_a {w 2.5 l 2 nf 2}
device starve2 $pmos 5.72 $strip_a {w 2.5 l 2 nf 1}
device inv1n $nmos_lvt 10.65 $strip_a {w 1.5 l 0.5 nf 1}
device inv2n $nmos_lvt 13.18 $strip_a {w 1 l 0.15 nf 1}

set middle_bottom [channel middle $strip_a 4]
foreach {net number} {VDD 0 MID 0 STARVE 1 STARVE2 1 VSS 1 STARVEC 2 OUT 2 STARVEC2 3} {
    slot middle $net $number
}

# Strip B: the two cascodes, then the inverter PMOS. The cascodes hang from
# the strip's top and their gate stubs run down past them. Magic refuses a
# ring side that only partly overlaps its neighbour's, so XMINV1P stands 2 um
# from the shorter cascode ring instead of sharing it, and XMINV2P, whose
# body is its own source, is 2 um from XMINV1P to clear the n-well spacing.
set strip_b [expr {$middle_bottom - 9.31}]
device starvec $pmos_lvt 0 [expr {$middle_bottom - 5.31}] {w 4 l 1 nf 2} bottom
device starve2c $pmos_lvt 3.72 [expr {$middle_bottom - 5.31}] {w 4 l 1 nf 1} bottom
device inv1p $pmos_lvt 8.15 $strip_b {w 8 l 0.35 nf 1} bottom
device inv2p $pmos_lvt 11.93 $strip_b {w 8 l 0.35 nf 1} bottom

set bottom_bottom [channel bottom $strip_b 1]
foreach net {PCAS IN MID} {
    slot bottom $net 0
}

foreach {names bottom top} [list {starve starve2 inv1n inv2n} $strip_a $top_bottom \
        {starvec starve2c inv1p inv2p} $strip_b $middle_bottom] {
    foreach name $names {
        fits $name $bottom $top
    }
}

# Starving sources, drains between the source stripes
foreach {name nets} {starve {VDD STARVE VDD} starve2 {VDD STARVE2}} {
    set k 0
    foreach net $nets {
        sd $name $k middle $net
        incr k
    }
}
bar starve 0 1
gate starve 0 top PBIAS
gate starve2 0 top PBIAS

# Cascodes. XMSTARVEC's drain takes the outer stripes, because its right
# stripe is only 0.29 um from the STARVE stub of the strip above and must
# land on a lower track.
foreach {name nets} {starvec {STARVEC STARVE STARVEC} starve2c {STARVE2 STARVEC2}} {
    set k 0
    foreach net $nets {
        sd $name $k middle $net
        incr k
    }
}
bar starvec 0 1
gate starvec 0 bottom PCAS
gate starve2c 0 bottom PCAS

# First inverter
sd inv1p 0 middle STARVEC
sd inv1p 1 middle MID
gate inv1p 0 bottom IN
sd inv1n 0 middle VSS
sd inv1n 1 middle MID
gate inv1n 0 top IN

# Output inverter
sd inv2p 0 middle STARVEC2
sd inv2p 1 middle OUT
gate inv2p 0 bottom MID
sd inv2n 0 middle VSS
sd inv2n 1 middle OUT
gate inv2n 0 top MID

# Guard rings, one tap for each pair that shares a ring side, and
# XMINV2P's ring on its own well's net
tap starve left middle VDD
tap starvec left middle VDD
tap inv1p left middle VDD
tap inv1n left middle VSS
tap inv2n left middle VSS
tap inv2p left middle STARVEC2

# Jumpers between channels

jump IN 10.3 top bottom
jump MID 12.9 top middle
jump MID 12.9 middle bottom

draw_tracks

# Ports
foreach {net channel_name label} {VDD middle VDD VSS middle VSS IN top IN OUT middle OUT
        PBIAS top PBIAS PCAS bottom PCAS} {
    pin $net $channel_name $label
}

layout_end
