# Bias block layout: NMOS reference bank, PMOS references, cascode bias
# stacks, mode switches, the level-shift resistor and the NBIAS filter

source [file join [file dirname [file normalize [info script]]] draw.tcl]
layout_begin bias

# Floorplan, top to bottom: the DAC reference row, then the NMOS cascode row
# beside the PMOS references, the PMOS switches, the level-shift resistor and
# the DAC reference cascode, then the NMOS unit row beside the NMOS switches
# and the NCAS stack. The DAC row has its gates at the bottom, so its sources
# and drains go up to the top channel and only its gate line reaches the
# channel below. The NBIAS filter's capacitor and resistor stand at the
# block's right, past the DAC row's end, the resistor across strips B and C
# and their channels.

set pmos sky130_fd_pr__pfet_01v8
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8

# Local procedures

# Join stripe k of a device with its gates at the bottom straight to stripe
# j of the device above it, which has its gates on top
proc link {lower k upper j} {
    global dev
    set x [stripe $lower $k]
    if {abs($x - [stripe $upper $j]) > 0.001} {
        error "stripes of $lower and $upper are not in line"
    }
    lassign $dev($lower,diffusion) bottom top
    lassign $dev($upper,diffusion) upper_bottom
    rect metal1 [expr {$x - 0.13}] [expr {$top - 0.3}] [expr {$x + 0.13}] [expr {$upper_bottom + 0.3}]
}

# Tie a dummy finger's gate to stripe k beside it (gates at the bottom)
proc tie {name finger k} {
    global dev
    lassign [lindex $dev($name,pads) $finger] px py
    set x [stripe $name $k]
    lassign $dev($name,diffusion) bottom
    rect metal1 [expr {min($x, $px) - 0.13}] [expr {$py - 0.13}] [expr {max($x, $px) + 0.13}] [expr {$py + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$py - 0.13}] [expr {$x + 0.13}] [expr {$bottom + 0.3}]
}

# Strap stripe k to the side of the device's own ring
proc strap {name k side} {
    global dev
    set x [stripe $name $k]
    lassign $dev($name,ring) x1 y1 x2 y2
    lassign $dev($name,diffusion) bottom top
    set edge [expr {$side eq "left" ? $x1 + 0.085 : $x2 - 0.085}]
    set y [expr {($bottom + $top) / 2}]
    rect metal1 [expr {min($x, $edge) - 0.13}] [expr {$y - 0.13}] [expr {max($x, $edge) + 0.13}] [expr {$y + 0.13}]
}

# Place a high-po resistor of equal segments turned a quarter turn, so its
# segments run along x, with its fixed box's lower-left corner at (x, y).
# The kit's generator leaves the segments unjoined. Its guard ring gets
# metal on the segments' long sides only, so both ends can leave across a
# short side. Heads are kept bottom to top as {y x_left x_right}.
proc resistor {name x y parameters} {
    global dev
    set before [cellname list children $::layout_cell]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$parameters \
        guard 1 viagl 100 viagr 100 viagt 0 viagb 0
    set cell ""
    foreach child [cellname list children $::layout_cell] {
        if {$child ni $before} {
            set cell $child
        }
    }
    if {$cell eq ""} {
        error "resistor $name: the generator made no cell"
    }
    # Magic turns the selection about its lower-left corner, which stays at (x, y).
    load $::layout_cell
    select cell $name
    rotate 90
    select clear
    set shapes [generated_shapes $cell]
    lassign [dict get $shapes fixed] fx1 fy1 fx2 fy2
    set cu [expr {($fx1 + $fx2) / 2}]
    set cv [expr {($fy1 + $fy2) / 2}]
    set cx [expr {$x + ($fy2 - $fy1) / 2}]
    set cy [expr {$y + ($fx2 - $fx1) / 2}]

    # The cell is symmetric about both axes, so the turn's sense does not
    # matter: a point (u, v) of the cell lands at (cx + v, cy - u).
    set heads [dict create]
    foreach r [dict get $shapes xpolycontact] {
        lassign $r a b c d
        set hy [format %.3f [expr {$cy - (($a + $c) / 2 - $cu)}]]
        dict lappend heads $hy [expr {$cx + ($b + $d) / 2 - $cv}]
    }
    set rows {}
    foreach hy [lsort -real [dict keys $heads]] {
        lappend rows [list $hy {*}[lsort -real [dict get $heads $hy]]]
    }
    lassign [bounds [concat [dict get $shapes psubdiff] [dict get $shapes psubdiffcont]]] rx1 ry1 rx2 ry2
    set dev($name,heads) $rows
    set dev($name,box) [list $x $y [expr {$x + $fy2 - $fy1}] [expr {$y + $fx2 - $fx1}]]
    set dev($name,ring) [list [expr {$cx + $ry1 - $cv}] [expr {$cy - ($rx2 - $cu)}] \
        [expr {$cx + $ry2 - $cv}] [expr {$cy - ($rx1 - $cu)}]]
}

# Join the heads of segments i and j on one end ("left" or "right")
proc head_link {name i j end} {
    global dev
    set first [lindex $dev($name,heads) $i]
    set second [lindex $dev($name,heads) $j]
    set x [lindex $first [expr {$end eq "left" ? 1 : 2}]]
    rect metal1 [expr {$x - 0.13}] [lindex $first 0] [expr {$x + 0.13}] [lindex $second 0]
}

# A dummy segment's two heads to the nearer long side of the ring
proc head_dummy {name i} {
    global dev
    lassign [lindex $dev($name,heads) $i] y left right
    lassign $dev($name,ring) x1 y1 x2 y2
    set edge [expr {$i == 0 ? $y1 + 0.085 : $y2 - 0.085}]
    foreach x [list $left $right] {
        rect metal1 [expr {$x - 0.13}] [expr {min($y, $edge)}] [expr {$x + 0.13}] [expr {max($y, $edge)}]
    }
}

# A terminal head out past the ring's short side at x, then to a track.
# The segment leaves from its head on the side of x.
proc head_out {name i x channel_name net} {
    global dev
    lassign [lindex $dev($name,heads) $i] y left right
    set head [expr {abs($x - $left) < abs($x - $right) ? $left : $right}]
    set outer [expr {$head > $x ? $x - 0.13 : $x + 0.13}]
    set target [reach $channel_name $net $x]
    rect metal1 $outer [expr {$y - 0.13}] $head [expr {$y + 0.13}]
    if {$target < $y} {
        rect metal1 [expr {$x - 0.13}] [expr {$target - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$target + 0.23}]
    }
    via1 $x $target
}

# The ring's lower long side to a track below it at x
proc ring_down {name x channel_name net} {
    global dev
    lassign $dev($name,ring) x1 y1
    set target [reach $channel_name $net $x]
    rect metal1 [expr {$x - 0.13}] [expr {$target - 0.23}] [expr {$x + 0.13}] [expr {$y1 + 0.15}]
    via1 $x $target
}

# Join stripe k of a device with its gates at the bottom to stripe j of its
# neighbour in metal1, over their rings' tops
proc bridge {first k second j} {
    global dev
    set x1 [stripe $first $k]
    set x2 [stripe $second $j]
    lassign $dev($first,diffusion) bottom top
    set from [expr {$top - min(0.3, ($top - $bottom) / 2)}]
    set y [expr {[lindex $dev($first,ring) 3] + 0.4}]
    foreach x [list $x1 $x2] {
        rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect metal1 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
}

# Channels and strips

set top_bottom [channel top 0 2]
slot top VDD 0
slot top DREF 1

# Strip A: the DAC reference, 18 units with a dummy at each end
set strip_a [expr {$top_bottom - 2.51}]
device dref $pmos 0 $strip_a {w 1.2 l 12 nf 20} bottom

set ab_bottom [channel ab $strip_a 5]
foreach {net number} {PDAC 0 IBIAS 1 VDD 3 PBIAS 4 NCAS 4} {
    slot ab $net $number
}
foreach {net number} {PREF 1 PCX 1 DREF 1 FAST 1 SRCN 2 PCAS 2 FASTB 2} {
    slot ab $net $number
}

# Strip B, left to right: the NMOS cascode row, the PMOS references and
# cascode stacks (gates at the bottom, hung from the strip's top), the PMOS
# switches over their NMOS partners, the NCAS cascode copy, the resistor,
# the DAC reference cascode and the filter capacitor
set strip_b [expr {$ab_bottom - 5.63}]
set strip_b_top $ab_bottom

set bc_bottom [channel bc $strip_b 8]
foreach {net number} {NBREF 0 PBIAS 1 PDAC 2 PCAS 3 SNKP 4 SNKD 5 VSS 6 LVLM 7} {
    slot bc $net $number
}
foreach {net number} {NBSW 1 FASTB 1 NCASF 1 IBIAS 2 NBIAS 4 PCASF 5 NCAS 5 NCX 5} {
    slot bc $net $number
}

# Strip C: the NMOS unit row, then the NMOS switches and the NCAS stack
set strip_c [expr {$bc_bottom - 2.76}]

channel bottom $strip_c 2
foreach {net number} {NBIAS 0 FAST 0 NCAS 0 NBSW 1 FASTB 1 NCASF 1} {
    slot bottom $net $number
}

# NMOS reference bank

# Roles in the unit row: S a switched unit (XMREF2 to XMREF20), A the live
# unit XMREF1, P the PBIAS sink, C the PCAS sink, D the DAC sink's whole
# unit and N its narrow one (both on in both modes), E its low-power unit,
# X a dummy. A sits in the middle of the row with the sinks around it. N
# and E are narrower, so their rings stand 0.5 um from their neighbours'
# instead of sharing their sides.
set bank {X S S S S S S S S E S N C A P D S S S S S S S S S S X}
array set unit_width {N 0.89 E 1.2}
set pitch_unit 5.43
set unit_gap 0.5

# Cascodes sit over their units, stripe for stripe: each unit's drain is
# its cascode's source. The DAC sink's cascode sits over its whole unit.
set count(S) 1
set x 0
set position 0
foreach role $bank {
    set narrow [info exists unit_width($role)]
    if {$narrow} {
        set x [expr {$x + $unit_gap}]
    }
    switch $role {
        X {set unit [expr {$position == 0 ? "dummy_left" : "dummy_right"}]; set cascode ""}
        S {set unit ref[incr count(S)]; set cascode refc$count(S)}
        A {set unit ref1; set cascode refc1}
        P {set unit snkp; set cascode snkpc}
        C {set unit snkc; set cascode snkcc}
        D {set unit snkd1; set cascode snkdc}
        N {set unit snkd2; set cascode ""}
        E {set unit snkd3; set cascode ""}
    }
    set width [expr {$narrow ? $unit_width($role) : 1.5}]
    device $unit $nmos $x $strip_c [list w $width l 4 nf 1] bottom
    fits $unit $strip_c $bc_bottom
    set bank_unit($position) $unit
    set bank_cascode($position) $cascode
    if {$cascode ne ""} {
        set width [expr {$role eq "D" ? 3.75 : 2.5}]
        device $cascode $nmos $x $strip_b [list w $width l 1 nf 1]
        fits $cascode $strip_b $strip_b_top
    }
    set x [expr {$x + $pitch_unit + ($narrow ? $unit_gap : 0)}]
    incr position
}
set bank_right $x

# Unit gates, drains and sources
for {set position 0} {$position < [llength $bank]} {incr position} {
    set role [lindex $bank $position]
    set unit $bank_unit($position)
    set cascode $bank_cascode($position)
    switch $role {
        X {
            tie $unit 0 0
            sd $unit 0 bc VSS
        }
        S - E {gate $unit 0 bottom NBSW}
        A {
            # up over its own finger, so the bottom channel's first slot
            # carries NBIAS alone under the bank
            gate $unit 0 bc NBREF
        }
        default {gate $unit 0 bottom NBIAS}
    }
    switch $role {
        S - A - C {link $unit 0 $cascode 0}
        P {sd $unit 0 bc SNKP}
        D - N - E {sd $unit 0 bc SNKD}
    }
    sd $unit 1 bc VSS
}

# Cascode gates and drains, each ring tapped on its own
for {set position 0} {$position < [llength $bank]} {incr position} {
    set cascode $bank_cascode($position)
    if {$cascode eq ""} {
        continue
    }
    switch [lindex $bank $position] {
        S - A {gate $cascode 0 ab IBIAS; sd $cascode 1 bc NBREF}
        P {gate $cascode 0 ab IBIAS; sd $cascode 0 bc SNKP; sd $cascode 1 bc PBIAS}
        C {gate $cascode 0 ab IBIAS; sd $cascode 1 bc PCAS}
        D {gate $cascode 0 ab IBIAS; sd $cascode 0 bc SNKD; sd $cascode 1 bc PDAC}
    }
    tap $cascode left bc VSS
}

# The unit rings: each narrow unit's, and each run of shared rings
set ring_starts {0}
for {set position 1} {$position < [llength $bank]} {incr position} {
    if {[info exists unit_width([lindex $bank $position])]} {
        lappend ring_starts $position [expr {$position + 1}]
    }
}
foreach position [lsort -integer -unique $ring_starts] {
    tap $bank_unit($position) left bc VSS
}

# The two PBIAS units side by side, XMPREF and XMSRCN, a dummy at each end,
# every drain on the left
set x [expr {$bank_right + 1.1}]
set pref_top [expr {$strip_b_top - 3.81}]
foreach {name role} {pref_dummy_left X pref A srcn B pref_dummy_right X} {
    device $name $pmos $x $pref_top {w 2.5 l 2 nf 1} bottom
    fits $name $strip_b $strip_b_top
    switch $role {
        X {tie $name 0 0; sd $name 0 ab VDD}
        A {gate $name 0 bc PBIAS; sd $name 0 ab PREF}
        B {gate $name 0 bc PBIAS; sd $name 0 ab SRCN}
    }
    sd $name 1 ab VDD
    set x [expr {$x + [width $name]}]
}
tap pref_dummy_left left ab VDD

# Cascodes of the two PBIAS branches and the PCAS diode, sharing ring sides
set x [expr {$x + 1.85}]
set casc_top [expr {$strip_b_top - 5.31}]
device prefc $pmos_lvt $x $casc_top {w 4 l 1 nf 1} bottom
device srcnc $pmos_lvt [expr {$x + [width prefc]}] $casc_top {w 4 l 1 nf 1} bottom
device pct $pmos_lvt [expr {$x + [width prefc] + [width srcnc]}] $casc_top {w 4 l 1 nf 1} bottom
foreach {name nets} {prefc {PREF PBIAS} srcnc {SRCN NCAS} pct {PCX PCAS}} {
    fits $name $strip_b $strip_b_top
    set k 0
    foreach net $nets {
        sd $name $k ab $net
        incr k
    }
    gate $name 0 bc PCAS
}
tap prefc left ab VDD

# PCAS stack bottom: the long triode device and the fast-mode one
set x [expr {$x + [width prefc] + [width srcnc] + [width pct] + 1.85}]
set bottom_top [expr {$strip_b_top - 2.31}]
device pcb $pmos_lvt $x $bottom_top {w 1 l 10 nf 1} bottom
device pcf $pmos_lvt [expr {$x + [width pcb]}] $bottom_top {w 1 l 4 nf 1} bottom
foreach name {pcb pcf} {
    fits $name $strip_b $strip_b_top
    sd $name 0 ab PCX
    sd $name 1 ab VDD
}
gate pcb 0 bc PCAS
gate pcf 0 bc PCASF
tap pcb left ab VDD

# Mode switches: six NMOS in strip C and five PMOS over them in strip B, so
# each transmission gate's stripes meet on the same tracks. Columns: device,
# its stripe nets and gate net; the PMOS row has no device in the last
# column. The first column stands 1.85 um clear of the PCAS stack, so that
# the PMOS over it keeps its n-well spacing.
set column_left [expr {$x + [width pcb] + [width pcf] + 1.85}]
set columns {
    swbd {VSS NBSW} FAST     swpu  {PCASF VDD}  FAST
    swbn {NBSW NBREF} FASTB  swbp  {NBSW NBREF} FAST
    fastn {VSS FASTB} FAST   fastp {VDD FASTB}  FAST
    swpn {PCASF PCAS} FAST   swpp  {PCASF PCAS} FASTB
    swnn {NCAS NCASF} FAST   swnp  {NCAS NCASF} FASTB
    swnd {NCASF VSS} FASTB   {}    {}           {}
}
set x $column_left
foreach {lower lower_nets lower_gate upper upper_nets upper_gate} $columns {
    device $lower $nmos $x $strip_c {w 0.42 l 0.15 nf 1} bottom
    fits $lower $strip_c $bc_bottom
    set k 0
    foreach net $lower_nets {
        sd $lower $k bc $net
        incr k
    }
    gate $lower 0 bottom $lower_gate
    if {$upper ne ""} {
        device $upper $pmos $x $strip_b {w 0.84 l 0.15 nf 1}
        fits $upper $strip_b $strip_b_top
        set k 0
        foreach net $upper_nets {
            # The PMOS sources carry no DC current and reach VDD through
            # their own ring.
            if {$net eq "VDD"} {
                strap $upper $k [expr {$k == 0 ? "left" : "right"}]
            } else {
                sd $upper $k bc $net
            }
            incr k
        }
        gate $upper 0 ab $upper_gate
    }
    set x [expr {$x + 1.58}]
}
tap swbd left bc VSS
tap swpu left ab VDD

# NCAS stack bottom in strip C, after the switches' ring: the two triode
# devices share it, the fast-mode one has its own
device ncb2 $nmos $x $strip_c {w 0.42 l 4 nf 1} bottom
device ncb1 $nmos [expr {$x + [width ncb2]}] $strip_c {w 0.42 l 15 nf 1} bottom
set x [expr {$x + [width ncb2] + [width ncb1] + 0.5}]
device ncf $nmos $x $strip_c {w 0.5 l 8 nf 1} bottom
foreach {name nets gate_net} {ncb2 {VSS {}} NCAS ncb1 {{} NCX} NCAS ncf {NCX VSS} NCASF} {
    fits $name $strip_c $bc_bottom
    set k 0
    foreach net $nets {
        if {$net ne ""} {
            sd $name $k bc $net
        }
        incr k
    }
    gate $name 0 bottom $gate_net
}
tap ncf left bc VSS

# NCY stays off the channel, which NBIAS crosses here
bridge ncb2 1 ncb1 0

# In strip B: the NCAS cascode copy, over the middle of the long triode
# device, whose stripes are far apart, then the low-power switch across the
# level resistor's segment next to NBREF, whose gate reaches FASTB above and
# whose ring stands clear of the switch row
set x [expr {[lindex $dev(ncb1,box) 0] + 5}]
foreach {name parameters nets gate_net gap} {
    nct  {w 2.5 l 1 nf 1}  {NCAS NCX}   NCAS  1.0
    swln {w 2 l 0.15 nf 1} {LVLM NBREF} FASTB 2.2
} {
    device $name $nmos $x $strip_b $parameters
    fits $name $strip_b $strip_b_top
    sd $name 0 bc [lindex $nets 0]
    sd $name 1 bc [lindex $nets 1]
    gate $name 0 ab $gate_net
    tap $name left bc VSS
    set x [expr {[lindex $dev($name,box) 2] + $gap}]
}

# Level-shift resistor: four 53.75 um segments in series between a dummy
# segment at each end. Both ends leave on its left, the upper one past the
# lower one, and the tap above the NBREF segment, which the low-power
# switch shorts, leaves on its right.
resistor rlvl $x $strip_b {w 0.35 l 53.75 nx 6}
fits rlvl $strip_b $strip_b_top
head_link rlvl 1 2 right
head_link rlvl 2 3 left
head_link rlvl 3 4 right
head_dummy rlvl 0
head_dummy rlvl 5
set ring_left [lindex $dev(rlvl,ring) 0]
head_out rlvl 1 [expr {$ring_left - 0.5}] bc IBIAS
head_out rlvl 4 [expr {$ring_left - 1.2}] bc NBREF
head_out rlvl 3 [expr {[lindex $dev(rlvl,ring) 2] + 0.5}] bc LVLM
ring_down rlvl [expr {$ring_left + 20}] bc VSS

# DAC reference cascode, hung from strip B's top at the block's right, its
# gate down to the PCAS track
set x [expr {[lindex $dev(rlvl,box) 2] + 1.5}]
device drefc $pmos_lvt $x [expr {$strip_b_top - 4.61}] {w 3.3 l 1 nf 2} bottom
fits drefc $strip_b $strip_b_top
foreach {k net} {0 DREF 1 PDAC 2 DREF} {
    sd drefc $k ab $net
}
bar drefc 0 1
gate drefc 0 bc PCAS
tap drefc left ab VDD

# Filter capacitor: twelve fingers, sources and drains combed to its own
# ring. It stands on strip B's floor and reaches into the channel above,
# which has no track this far right, and its gates reach NBIAS below.
set x [expr {[lindex $dev(drefc,box) 2] + 2.2}]
device mcapn sky130_fd_pr__nfet_01v8_lvt $x $strip_b {w 5 l 4 nf 12} bottom
fits mcapn $strip_b [expr {[lindex $dev(dref,box) 1] - 1.0}]
lassign $dev(mcapn,ring) ring_left ring_bottom ring_right
lassign $dev(mcapn,diffusion) bottom top
set y [expr {($bottom + $top) / 2}]
rect metal1 [expr {$ring_left + 0.085}] [expr {$y - 0.13}] [expr {$ring_right - 0.085}] [expr {$y + 0.13}]
bar mcapn 0 11
gate mcapn 0 bc NBIAS
tap mcapn left bc VSS

# NBIAS filter: twenty 50 um segments in series between a dummy segment at
# each end, 22 segments tall, so it spans strips B and C and their channels.
# Both ends leave on its left, NBREF from the top one above NBIAS from the
# bottom one, and the lower dummy ties the ring to VSS. Its top stays 0.5 um
# below the DAC row's ring, as when the row reached over it.
set x [expr {[lindex $dev(mcapn,box) 2] + 3.0}]
set filter_top [expr {[lindex $dev(dref,ring) 1] - 0.5}]
resistor rfilt $x [expr {$filter_top - 18.91}] {w 0.35 l 50 nx 22}
fits rfilt [expr {$filter_top - 18.91}] $filter_top
for {set i 1} {$i < 20} {incr i} {
    head_link rfilt $i [expr {$i + 1}] [expr {$i % 2 ? "right" : "left"}]
}
head_dummy rfilt 0
head_dummy rfilt 21
set ring_left [lindex $dev(rfilt,ring) 0]
head_out rfilt 20 [expr {$ring_left - 0.5}] bc NBREF
head_out rfilt 1 [expr {$ring_left - 1.2}] bc NBIAS
head_out rfilt 0 [expr {$ring_left - 1.9}] bc VSS

# DAC reference row: dummies tied to their outer stripes
sd dref 0 top VDD
for {set k 1} {$k <= 19} {incr k} {
    sd dref $k top [expr {$k % 2 ? "VDD" : "DREF"}]
}
sd dref 20 top VDD
bar dref 1 18
gate dref 18 ab PDAC
tie dref 0 0
tie dref 19 20
tap dref left top VDD

# Jumpers between channels

jump VDD [expr {$bank_right + 0.3}] top ab
jump DREF [expr {[stripe drefc 1] + 0.15}] top ab
jump PDAC [expr {[stripe snkdc 1] + 1.5}] bc ab
# IBIAS goes down over the right dummy, which has no cascode.
set spare [lindex $dev(dummy_right,box) 0]
jump IBIAS [expr {$spare - 0.5}] ab bc
jump NBIAS [expr {[stripe snkdc 1] + 3.0}] bc bottom
jump PBIAS [expr {[stripe prefc 1] + 0.6}] bc ab
jump PCAS [expr {[stripe pct 1] + 0.6}] bc ab
jump NBSW [expr {$column_left - 0.45}] bc bottom
jump FAST [expr {$column_left + 0.35}] bottom ab
foreach pair {{bottom bc} {bc ab}} {
    jump FASTB [expr {[stripe fastn 1] + 0.6}] {*}$pair
}
jump NCASF [expr {[stripe swnd 0] + 1.45}] bc bottom
foreach pair {{bottom bc} {bc ab}} {
    jump NCAS [expr {[lindex $dev(nct,box) 0] - 2.0}] {*}$pair
}

draw_tracks

# Ports
foreach {net channel_name} {VDD top VSS bc IBIAS ab FAST bottom NBIAS bottom NCAS ab
        PBIAS bc PCAS bc PDAC ab} {
    pin $net $channel_name $net
}

layout_end
