# Output buffer layout: starved first inverter, starved Schmitt trigger and
# the unstarved output chain, from the kit's device generators

source [file join [file dirname [file normalize [info script]]] draw.tcl]
layout_begin output_buffer

# Floorplan, top to bottom: strip A holds the two PBIAS units and every
# NMOS with their gates on top, strip B the two cascodes and every other
# PMOS with their gates at the bottom. Sources and drains of both strips
# land in the middle channel, and each stage's output reaches the gates of
# the next in the top and bottom channels through metal3 jumpers. Each
# output-chain PMOS stands under its NMOS, so their drain stripes meet on
# one via.
#
# Where a stripe of strip A comes within 0.4 um of a stripe or tap of
# strip B, the net from strip A takes the higher middle track, so the two
# metal1 stubs never overlap in height.

set pmos sky130_fd_pr__pfet_01v8
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt
set pmos_hvt sky130_fd_pr__pfet_01v8_hvt
set nmos sky130_fd_pr__nfet_01v8
set nmos_lvt sky130_fd_pr__nfet_01v8_lvt

set top_bottom [channel top 0 2]
foreach {net number} {PBIAS 0 IN 0 MID 0 SCH 0 BUF1 1 BUF2 0 BUF3 1} {
    slot top $net $number
}

# Strip A. The two PBIAS units share a ring side, and so do XMINV1N and
# its copy XMSCHEN. The chain's rings keep 0.45 um apart and the other
# NMOS 0.6 um.
set strip_a [expr {$top_bottom - 3.81}]
device starve $pmos 0 $strip_a {w 2.5 l 2 nf 2}
device starve2 $pmos 5.72 $strip_a {w 2.5 l 2 nf 1}
device inv1n $nmos_lvt 10.65 $strip_a {w 1.5 l 0.5 nf 1}
device schen $nmos_lvt 12.58 $strip_a {w 1.5 l 0.5 nf 1}
device schn $nmos_lvt 15.11 $strip_a {w 0.42 l 0.5 nf 1}
device buf1n $nmos 17.64 $strip_a {w 0.42 l 0.15 nf 1}
device buf2n $nmos 19.67 $strip_a {w 0.42 l 0.15 nf 1}
device buf3n $nmos 21.70 $strip_a {w 0.42 l 0.15 nf 1}
device buf4n $nmos 23.73 $strip_a {w 0.84 l 0.15 nf 1}

set middle_bottom [channel middle $strip_a 6]
foreach {net number} {VSS 0 STARVE 0 VDD 1 STARVE2 2 FB 2 BUF1 2 BUF3 2
        MID 3 BUF2 3 OUT 3 STARVEC 4 SCH 4 STARVEC2 5} {
    slot middle $net $number
}

# Strip B. Every PMOS but XMINV1P hangs from the strip's top and its gate
# stub runs down past it. XMINV1P stands 2 um from the shorter cascode ring,
# because Magic refuses a ring side that only partly overlaps its
# neighbour's. XMSCHP and XMSCHFB, and the chain's PMOS, keep their boxes
# 0.45 um apart, close enough for their n-wells to merge. Separate wells
# would need 1.27 um.
set strip_b [expr {$middle_bottom - 9.31}]
device starvec $pmos_lvt 0 [expr {$middle_bottom - 5.31}] {w 4 l 1 nf 2} bottom
device starve2c $pmos_lvt 3.72 [expr {$middle_bottom - 5.31}] {w 4 l 1 nf 1} bottom
device inv1p $pmos_lvt 8.15 $strip_b {w 8 l 0.35 nf 1} bottom
device schp $pmos 10.38 [expr {$middle_bottom - 2.31}] {w 1 l 0.5 nf 1} bottom
device schfb $pmos 12.76 [expr {$middle_bottom - 1.73}] {w 0.42 l 0.5 nf 1} bottom
device buf1p $pmos_hvt 17.64 [expr {$middle_bottom - 1.73}] {w 0.42 l 0.15 nf 1} bottom
device buf2p $pmos_hvt 19.67 [expr {$middle_bottom - 2.15}] {w 0.84 l 0.15 nf 1} bottom
device buf3p $pmos_hvt 21.70 [expr {$middle_bottom - 2.15}] {w 0.84 l 0.15 nf 1} bottom
device buf4p $pmos_hvt 23.73 [expr {$middle_bottom - 2.99}] {w 1.68 l 0.15 nf 1} bottom

set bottom_bottom [channel bottom $strip_b 2]
foreach {net number} {PCAS 0 IN 0 MID 1 SCH 0 BUF1 1 BUF2 0 BUF3 1} {
    slot bottom $net $number
}

foreach {names bottom top} [list {starve starve2 inv1n schen schn buf1n buf2n buf3n buf4n} \
        $strip_a $top_bottom {starvec starve2c inv1p schp schfb buf1p buf2p buf3p buf4p} $strip_b $middle_bottom] {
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

# Schmitt trigger
sd schen 0 middle VSS
sd schen 1 middle FB
gate schen 0 top IN
sd schn 0 middle VSS
sd schn 1 middle SCH
gate schn 0 top MID
sd schp 0 middle STARVEC2
sd schp 1 middle SCH
gate schp 0 bottom MID
sd schfb 0 middle STARVEC2
sd schfb 1 middle FB
gate schfb 0 bottom SCH

# Output chain
foreach {stage in out} {1 SCH BUF1 2 BUF1 BUF2 3 BUF2 BUF3 4 BUF3 OUT} {
    sd buf${stage}n 0 middle VSS
    sd buf${stage}n 1 middle $out
    gate buf${stage}n 0 top $in
    sd buf${stage}p 0 middle VDD
    sd buf${stage}p 1 middle $out
    gate buf${stage}p 0 bottom $in
}

# Guard rings, one tap for each group that shares a ring side
foreach name {starve starvec inv1p schp schfb buf1p buf2p buf3p buf4p} {
    tap $name left middle VDD
}
foreach name {inv1n schn buf1n buf2n buf3n buf4n} {
    tap $name left middle VSS
}

# Jumpers between channels
jump IN 10.3 top bottom
jump MID 15.0 top middle
jump MID 11.0 middle bottom
foreach {net x} {SCH 17.2 BUF1 19.4 BUF2 21.45 BUF3 23.5} {
    jump $net $x top middle
    jump $net $x middle bottom
}

draw_tracks

# Ports
foreach {net channel_name label} {VDD middle VDD VSS middle VSS IN top IN OUT middle OUT
        PBIAS top PBIAS PCAS bottom PCAS} {
    pin $net $channel_name $label
}

layout_end
