* offset: trip point at code 0
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast=1 cm=0.3

* the comparator comes first, so each sample draws its mismatch as in every other bench
xdut vdd 0 inp inn ibias fast trim4 trim3 trim2 trim1 trim0 center hyst1 hyst0 out comparator
xload out 0 0 bench bench load sky130_fd_sc_hd__buf_1

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias dc 1u
dclamp ibias vdd clampdiode
.model clampdiode d is=1e-14

vfast fastsrc 0 {fast*vdd}
xdrvfast fastsrc 0 0 bench bench fast sky130_fd_sc_hd__buf_1
vlow low 0 0
xdrvt4 low 0 0 bench bench trim4 sky130_fd_sc_hd__buf_1
xdrvt3 low 0 0 bench bench trim3 sky130_fd_sc_hd__buf_1
xdrvt2 low 0 0 bench bench trim2 sky130_fd_sc_hd__buf_1
xdrvt1 low 0 0 bench bench trim1 sky130_fd_sc_hd__buf_1
xdrvt0 low 0 0 bench bench trim0 sky130_fd_sc_hd__buf_1
xdrvc low 0 0 bench bench center sky130_fd_sc_hd__buf_1
xdrvh1 low 0 0 bench bench hyst1 sky130_fd_sc_hd__buf_1
xdrvh0 low 0 0 bench bench hyst0 sky130_fd_sc_hd__buf_1

* servo: INP = INN + offset, set so that the first buffer node sits at mid-supply
vinn innsrc 0 {cm}
eservo inpsrc innsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 {vdd/2}
rinn innsrc inn 1k
rinp inpsrc inp 1k

* Newton starts each operating point with MID at mid-supply, where the
* servo puts it; the Schmitt trigger after MID can tip a marginal start.
.nodeset v(xdut.xbuffer.mid)={vdd/2}

.csparam half={vdd/2}
.control
op
* the servo must hold the buffer node, or there is no trip point to print
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error lt 0.1
  let vos_mv = (v(inpsrc) - v(innsrc))*1000
  echo "vos_mv = $&vos_mv"
else
  echo "servo lost: the first buffer node is $&servo_error V from mid-supply"
end
quit
.endc

.end
