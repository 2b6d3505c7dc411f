# Core layout: input pair, folding stage, trim DAC and hysteresis, from the kit's device generators

source [file join [file dirname [file normalize [info script]]] draw.tcl]
layout_begin core

# Floorplan, top to bottom: the DAC unit row, the PMOS mirrors with the DAC
# cascodes and inverters, the two input pair rows with the DAC switches, the
# NMOS folding stage with the hysteresis switches, logic and reference to its
# right, and the hysteresis pull unit row. Each strip takes its gate tracks
# from the channel on its gate side and its source and drain tracks from the
# other.

set pmos sky130_fd_pr__pfet_01v8
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
set nmos_lvt sky130_fd_pr__nfet_01v8_lvt

set top_track [channel top 0 2]
slot top PDAC 0
slot top VDD 1

# DAC unit row: 31 units of 1.2/12, the tied-off unit beside the half-step
# unit, and a dummy at each end
set strip_a [expr {$top_track - 2.51}]
device dacu $pmos 0 $strip_a {w 1.2 l 12 nf 34}
set row_bottom [lindex $dev(dacu,box) 1]

set ab_bottom [channel ab $row_bottom 12]
foreach {net number} {VDD 0 UB3 1 UB2 2 UB1 3 UB0 4 UC 5} {
    slot ab $net $number
}
foreach {net number} {PBIAS 6 PCAS 7 MIRR 8} {
    slot ab $net $number
}
foreach {net number} {KC 6 KB0 7 KB1 8 KB2 9 KB3 10} {
    slot ab $net $number
}
foreach {net number} {TRIM0 6 TRIM1 7 TRIM2 8 TRIM3 9 TRIM4 10 CENTER 11} {
    slot ab $net $number
}

# Strip B: PMOS mirrors of the preamp, DAC cascodes and the local inverters
set strip_b [expr {$ab_bottom - 6.88}]
device ptail $pmos 0 $strip_b {w 2.5 l 2 nf 12}
device ptailc $pmos_lvt 30.62 $strip_b {w 4 l 1 nf 12}
device pload $pmos 49.24 $strip_b {w 2.5 l 2 nf 20}
device plnc $pmos_lvt 98.2 $strip_b {w 2 l 0.5 nf 10}
device plpc $pmos_lvt 114.2 $strip_b {w 2 l 0.5 nf 10}

# The cascodes sit midway between unit-row stripes, whose stubs pass them.
device kc $pmos_lvt [expr {11 * 12.29 + 5.5}] $strip_b {w 0.42 l 1 nf 1} bottom
device kb0 $pmos_lvt [expr {12 * 12.29 + 5.5}] $strip_b {w 0.7 l 1 nf 1} bottom
device kb1 $pmos_lvt [expr {13 * 12.29 + 5.5}] $strip_b {w 1.39 l 1 nf 1} bottom
device kb2 $pmos_lvt [expr {14 * 12.29 + 5.5}] $strip_b {w 2.78 l 1 nf 1} bottom
device kb3 $pmos_lvt [expr {15 * 12.29 + 5.5}] $strip_b {w 5.57 l 1 nf 1} bottom

device ip01 $pmos 205 $strip_b {w 0.84 l 0.26 nf 2}
device in01 $nmos 209.5 $strip_b {w 0.42 l 0.26 nf 2}
device ip23 $pmos 214 $strip_b {w 0.84 l 0.26 nf 2}
device in23 $nmos 218.5 $strip_b {w 0.42 l 0.26 nf 2}
device ipsc $pmos 223 $strip_b {w 0.84 l 0.26 nf 2}
device insc $nmos 227.5 $strip_b {w 0.42 l 0.26 nf 2}

set bc_bottom [channel bc $strip_b 16]
foreach {net number} {VDD 0 TAILS 1 TAIL 2 LOADN 3 LOADP 4 MIRR 5 OUTA 6 INP 7 INN 8} {
    slot bc $net $number
}
foreach {net number} {VSS 1 PCAS 2 B0B 3 B1B 4 B2B 5 B3B 6 SB 7 CB 8
        TRIM0 9 TRIM1 10 TRIM2 11 TRIM3 12 TRIM4 13 CENTER 14 DUMP 15} {
    slot bc $net $number
}

# Strip C: first input pair row (ABBA), DAC switches and the dump diode
set strip_c [expr {$bc_bottom - 11.31}]
device pair1 $pmos_lvt 0 $strip_c {w 10 l 1 nf 34}
# The mirror's gate capacitor fills the gap beside the pair row.
device pcapm $pmos_lvt 62 $strip_c {w 5 l 4 nf 3}
device dselc $nmos 148 $strip_c {w 0.42 l 0.26 nf 2}
device dsel01 $nmos 152 $strip_c {w 0.42 l 0.26 nf 4}
device dsel23 $nmos 157 $strip_c {w 0.42 l 0.26 nf 4}
device dsteer $nmos 162 $strip_c {w 0.42 l 0.26 nf 10}
device ddump $nmos_lvt 170 $strip_c {w 5 l 0.5 nf 4}

set cd_bottom [channel cd $strip_c 14]
foreach {net number} {VDD 0 TAIL 1 FOLDP 2 FOLDN 3 INP 4 INN 5} {
    slot cd $net $number
}
foreach {net number} {VSS 0 DUMP 1 SB0 4 SB1 5 SB2 6 SB3 7 SC 8 KC 9 KB0 10 KB1 11 KB2 12 KB3 13} {
    slot cd $net $number
}

# Strip D: second input pair row (BAAB)
set strip_d [expr {$cd_bottom - 11.31}]
device pair2 $pmos_lvt 0 $strip_d {w 10 l 1 nf 34}

set de_bottom [channel de $strip_d 8]
foreach {net number} {VDD 0 TAIL 1 FOLDP 2 FOLDN 3 NBIAS 4 VSS 5 NCAS 6 OUTA 7} {
    slot de $net $number
}
foreach {net number} {PULL 4 G1 0 G2 1 G3 2 OFF 0 HYST1 7 LOW 2 HIGH 3 OUT 4
        HYST0 5 FULLB 2 ON 3 PCAS 0 PDAC 1} {
    slot de $net $number
}

# Strip E: folding sinks (ABBA), folding cascodes and the output clamps
set strip_e [expr {$de_bottom - 5.26}]
device nsink $nmos 0 $strip_e {w 3 l 4 nf 18}
device ncasn $nmos 80.4 $strip_e {w 2.5 l 1 nf 10}
device ncasp $nmos 96.5 $strip_e {w 2.5 l 1 nf 10}
device nclh $nmos 112.6 $strip_e {w 2 l 0.5 nf 1}
device ncll $nmos 116.6 $strip_e {w 4 l 0.5 nf 1}

# Hysteresis devices right of the clamps, 2.3 um apart to clear the n-well
# spacing. The switches have their gates below, so that their drains reach
# the folding tracks above.
set x 121
foreach {name model parameters gates} [list \
        mstn $nmos {w 2 l 0.15 nf 1} bottom \
        mstp $nmos {w 2 l 0.15 nf 1} bottom \
        ms1 $nmos {w 1 l 0.15 nf 1} bottom \
        ms2 $nmos {w 1 l 0.15 nf 1} bottom \
        ms3 $nmos {w 1 l 0.15 nf 1} bottom \
        hnorp $pmos {w 0.84 l 0.26 nf 4} top \
        hnorn $nmos {w 0.42 l 0.26 nf 4} top \
        hinvp $pmos {w 0.84 l 0.26 nf 2} top \
        hinvn $nmos {w 0.42 l 0.26 nf 2} top \
        honp $pmos {w 0.84 l 0.26 nf 1} top \
        honn $nmos {w 0.42 l 0.26 nf 1} top \
        hmodep $pmos {w 0.84 l 0.26 nf 5} top \
        hmoden $nmos {w 0.42 l 0.26 nf 5} top \
        href $nmos {w 0.42 l 0.26 nf 3} top \
        hch $nmos {w 0.42 l 1 nf 1} top \
        hkh $pmos_lvt {w 0.42 l 1 nf 1} top \
        huh $pmos {w 1.2 l 12 nf 1} top] {
    device $name $model $x $strip_e $parameters $gates
    set x [expr {$x + [width $name] + 2.3}]
    # room after the cascode for the XH, PCAS and PDAC jumpers
    if {$name eq "hch"} {
        set x [expr {$x + 1}]
    }
}

set e_bottom [channel e $strip_e 6]
foreach {net number} {VSS 0 FOLDP 1 FOLDN 2 MIRR 3 OUTA 4 VDD 5} {
    slot e $net $number
}
foreach {net number} {GN 1 GP 2 ON 3 HYST1 4 FULL 4 LOW 1 HIGH 2 OFF 1 FULLB 2 NHYS 3 KH 1 UH 2 XH 4} {
    slot e $net $number
}

# Strip F: hysteresis pull units with a dummy at each end
set strip_f [expr {$e_bottom - 1.68}]
device hunit $nmos 0 $strip_f {w 0.42 l 12 nf 28}

set f_bottom [channel f $strip_f 5]
foreach {net number} {VSS 0 G1 1 G2 2 G3 3 XH 4} {
    slot f $net $number
}

foreach {names bottom top} [list dacu $strip_a $top_track \
        {ptail ptailc pload plnc plpc kc kb0 kb1 kb2 kb3 ip01 in01 ip23 in23 ipsc insc} $strip_b $ab_bottom \
        {pair1 pcapm dselc dsel01 dsel23 dsteer ddump} $strip_c $bc_bottom \
        pair2 $strip_d $cd_bottom \
        {nsink ncasn ncasp nclh ncll mstn mstp ms1 ms2 ms3 hnorp hnorn hinvp hinvn
            honp honn hmodep hmoden href hch hkh huh} $strip_e $de_bottom \
        hunit $strip_f $e_bottom] {
    foreach name $names {
        fits $name $bottom $top
    }
}

# DAC unit row

# Pairs of units share a drain stripe. Each group sits symmetrically about
# the row's centre, except the single-unit group and the half-step unit,
# which take the two pairs beside it.
foreach {stripe net} {2 UB3 4 UB2 6 UB3 8 UB1 10 UB3 12 UB2 14 UB3 16 UB0
        18 UC 20 UB3 22 UB2 24 UB3 26 UB1 28 UB3 30 UB2 32 UB3} {
    sd dacu $stripe ab $net
}
for {set k 1} {$k <= 33} {incr k 2} {
    sd dacu $k ab VDD
}
sd dacu 0 ab VDD
sd dacu 34 ab VDD
bar dacu 1 17
gate dacu 9 top PDAC
bar dacu 19 32
gate dacu 25 top PDAC
foreach finger {0 18 33} {
    gate dacu $finger top VDD
}
tap dacu left ab VDD

# Tail source and its cascode
for {set k 0} {$k <= 12} {incr k} {
    sd ptail $k bc [expr {$k % 2 ? "TAILS" : "VDD"}]
    sd ptailc $k bc [expr {$k % 2 ? "TAIL" : "TAILS"}]
}
bar ptail 0 11
gate ptail 6 ab PBIAS
bar ptailc 0 11
gate ptailc 6 ab PCAS
tap ptail left bc VDD
tap ptailc left bc VDD

# Load mirror, halves interdigitated ABBA ABBA AB
foreach {stripe net} {1 LOADN 3 LOADP 5 LOADP 7 LOADN 9 LOADN 11 LOADP 13 LOADP 15 LOADN 17 LOADN 19 LOADP} {
    sd pload $stripe bc $net
}
for {set k 0} {$k <= 20} {incr k 2} {
    sd pload $k bc VDD
}
bar pload 0 19
gate pload 10 ab MIRR
tap pload left bc VDD

# Load cascodes
for {set k 0} {$k <= 10} {incr k} {
    sd plnc $k bc [expr {$k % 2 ? "MIRR" : "LOADN"}]
    sd plpc $k bc [expr {$k % 2 ? "OUTA" : "LOADP"}]
}
foreach name {plnc plpc} {
    bar $name 0 9
    gate $name 5 ab PCAS
    tap $name left bc VDD
}

# Gate capacitor on MIRR, channel and ring on VDD
for {set k 0} {$k <= 3} {incr k} {
    sd pcapm $k cd VDD
}
bar pcapm 0 2
gate pcapm 0 bc MIRR
tap pcapm left cd VDD

# DAC cascodes, source and drain up to the unit tracks
foreach {name unit cascode} {kc UC KC kb0 UB0 KB0 kb1 UB1 KB1 kb2 UB2 KB2 kb3 UB3 KB3} {
    sd $name 0 ab $unit
    sd $name 1 ab $cascode
    gate $name 0 bc PCAS
    tap $name left ab VDD
}

# Local inverters
foreach {pair first second in_first in_second} {01 B0B B1B TRIM0 TRIM1 23 B2B B3B TRIM2 TRIM3 sc SB CB TRIM4 CENTER} {
    foreach {kind supply} {ip VDD in VSS} {
        set name $kind$pair
        sd $name 0 bc $first
        sd $name 1 bc $supply
        sd $name 2 bc $second
        gate $name 0 ab $in_first
        gate $name 1 ab $in_second
        tap $name left bc $supply
    }
}

# Input pair rows: A is INP into FOLDP, B is INN into FOLDN
foreach {name channel_above channel_below first second} {pair1 bc cd A B pair2 cd de B A} {
    set side(A,gate) INP; set side(A,drain) FOLDP
    set side(B,gate) INN; set side(B,drain) FOLDN
    foreach {from to segment} [list 1 8 $first 9 24 $second 25 32 $first] {
        bar $name $from $to
        gate $name [expr {($from + $to) / 2}] $channel_above $side($segment,gate)
        for {set k [expr {$from + 1}]} {$k <= $to} {incr k 2} {
            sd $name $k $channel_below $side($segment,drain)
        }
    }
    for {set k 1} {$k <= 33} {incr k 2} {
        sd $name $k $channel_below TAIL
    }
    # dummies at both ends, gate and stripes on the tail
    sd $name 0 $channel_below TAIL
    sd $name 34 $channel_below TAIL
    gate $name 0 $channel_above TAIL
    gate $name 33 $channel_above TAIL
    tap $name left $channel_below VDD
}

# Unit selection and sign steering
foreach {name nets gates} {
    dselc {SC KC DUMP} {CENTER CB}
    dsel01 {SB0 KB0 DUMP KB1 SB1} {TRIM0 B0B B1B TRIM1}
    dsel23 {SB2 KB2 DUMP KB3 SB3} {TRIM2 B2B B3B TRIM3}
    dsteer {FOLDP SB0 FOLDN SB1 FOLDP SB2 FOLDN SB3 FOLDP SC FOLDN}
           {SB TRIM4 TRIM4 SB SB TRIM4 TRIM4 SB TRIM4 SB}
} {
    set k 0
    foreach net $nets {
        sd $name $k cd $net
        incr k
    }
    set k 0
    foreach net $gates {
        gate $name $k bc $net
        incr k
    }
    tap $name left cd VSS
}

# Dump diode
for {set k 0} {$k <= 4} {incr k} {
    sd ddump $k cd [expr {$k % 2 ? "DUMP" : "VSS"}]
}
bar ddump 0 3
gate ddump 2 bc DUMP
tap ddump left cd VSS

# Folding sinks, interdigitated ABBA ABBA with a dummy at each end
foreach {stripe net} {2 FOLDP 4 FOLDN 6 FOLDN 8 FOLDP 10 FOLDP 12 FOLDN 14 FOLDN 16 FOLDP} {
    sd nsink $stripe e $net
}
for {set k 1} {$k <= 17} {incr k 2} {
    sd nsink $k e VSS
}
sd nsink 0 e VSS
sd nsink 18 e VSS
bar nsink 1 16
gate nsink 8 de NBIAS
gate nsink 0 de VSS
gate nsink 17 de VSS
tap nsink left e VSS

# Folding cascodes
for {set k 0} {$k <= 10} {incr k} {
    sd ncasn $k e [expr {$k % 2 ? "MIRR" : "FOLDN"}]
    sd ncasp $k e [expr {$k % 2 ? "OUTA" : "FOLDP"}]
}
foreach name {ncasn ncasp} {
    bar $name 0 9
    gate $name 5 de NCAS
    tap $name left e VSS
}

# Output clamps: a diode from OUTA into FOLDN, a follower from NCAS onto OUTA
sd nclh 0 e FOLDN
sd nclh 1 e OUTA
gate nclh 0 de OUTA
tap nclh left e VSS
sd ncll 0 e OUTA
sd ncll 1 e VDD
gate ncll 0 de NCAS
tap ncll left e VSS

# Hysteresis pull switches and steering onto the folding nodes
sd mstn 0 de FOLDN
sd mstn 1 de PULL
gate mstn 0 e GN
sd mstp 0 de PULL
sd mstp 1 de FOLDP
gate mstp 0 e GP
foreach {name unit control} {ms1 G1 ON ms2 G2 HYST1 ms3 G3 FULL} {
    sd $name 0 de $unit
    sd $name 1 de PULL
    gate $name 0 e $control
}
foreach name {mstn mstp ms1 ms2 ms3} {
    tap $name left e VSS
}

# Hysteresis logic and reference branch. A dash is the middle stripe of a
# series pair, which needs no wire.
foreach {name supply stripes gates} {
    hnorp VDD {GN - VDD - GP} {OFF HIGH LOW OFF}
    hnorn VSS {VSS GN VSS GP VSS} {HIGH OFF LOW OFF}
    hinvp VDD {LOW VDD HIGH} {OUT LOW}
    hinvn VSS {LOW VSS HIGH} {OUT LOW}
    honp VDD {ON VDD} {OFF}
    honn VSS {ON VSS} {OFF}
    hmodep VDD {OFF - VDD FULLB VDD FULL} {HYST0 HYST1 HYST1 HYST0 FULLB}
    hmoden VSS {FULLB - VSS OFF VSS FULL} {HYST1 HYST0 HYST0 HYST1 FULLB}
    href VSS {VSS NHYS KH VSS} {OFF ON OFF}
    hch VSS {NHYS XH} {NCAS}
    hkh VDD {UH KH} {PCAS}
    huh VDD {UH VDD} {PDAC}
} {
    set k 0
    foreach net $stripes {
        if {$net ne "-"} {
            sd $name $k e $net
        }
        incr k
    }
    set k 0
    foreach net $gates {
        gate $name $k de $net
        incr k
    }
    tap $name left e $supply
}

# Pull unit row. Pairs share a drain stripe in a common-centroid order about
# the mirror reference (finger 13), and its tied-off twin shares that drain.
set k 2
foreach net {G1 G3 G2 G3 G2 G3 XH G3 G1 G3 G1 G3 G2} {
    sd hunit $k f $net
    incr k 2
}
for {set k 1} {$k <= 27} {incr k 2} {
    sd hunit $k f VSS
}
sd hunit 0 f VSS
sd hunit 28 f VSS
bar hunit 1 13
gate hunit 13 e NHYS
bar hunit 15 26
gate hunit 15 e NHYS
foreach finger {0 14 27} {
    gate hunit $finger e VSS
}
tap hunit left f VSS

# Jumpers between channels

foreach {first second} {top ab ab bc bc cd cd de de e} {
    jump VDD -1.0 $first $second
}
jump VSS 200 bc cd
jump VSS 139 cd de
jump VSS -1.7 de e
jump TAIL 46.5 bc cd
jump TAIL 46.5 cd de
foreach {net x} {FOLDP 47.3 FOLDN 48.1} {
    jump $net $x cd de
    jump $net $x de e
}
jump MIRR 97.2 ab bc
jump MIRR 60 bc e
jump OUTA 130 bc de
jump OUTA 130 de e
jump INP -2.4 bc cd
jump INN -3.1 bc cd
jump PCAS 134 ab bc
foreach {net x} {KC 143.6 KB0 155.9 KB1 168.2 KB2 180.5 KB3 192.8} {
    jump $net $x ab cd
}
foreach {net x} {TRIM0 234 TRIM1 234.8 TRIM2 235.6 TRIM3 236.4 TRIM4 237.2 CENTER 238} {
    jump $net $x ab bc
}
jump DUMP 176 bc cd
jump VSS -1.7 e f
foreach {net x} {G1 128.9 G2 133.21 G3 137.09} {
    jump $net $x de f
}
foreach {net x} {HYST1 135.15 LOW 154.6 HIGH 155.5 ON 163.6 FULLB 173.2 OFF 174.1} {
    jump $net $x e de
}
jump XH 190.8 e f
jump PCAS 196 bc de
jump PDAC 203.39 top de

draw_tracks

# Ports
foreach {net channel_name label} {VDD top VDD VSS e VSS INP bc INP INN bc INN OUTA e OUTA
        TRIM4 ab TRIM[4] TRIM3 ab TRIM[3] TRIM2 ab TRIM[2] TRIM1 ab TRIM[1] TRIM0 ab TRIM[0]
        CENTER ab CENTER NBIAS de NBIAS NCAS de NCAS PBIAS ab PBIAS PCAS ab PCAS PDAC top PDAC
        OUT de OUT HYST1 de HYST[1] HYST0 de HYST[0]} {
    pin $net $channel_name $label
}

layout_end
