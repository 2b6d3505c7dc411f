* trim: trip points at codes -15, 0 and +15
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast=1 cm=0.3

xdut vdd 0 inp inn ibias fast trim4 trim3 trim2 trim1 trim0 center hyst1 hyst0 out comparator
xload out 0 0 bench bench load sky130_fd_sc_hd__buf_1

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias dc 1u
dclamp ibias vdd clampdiode
.model clampdiode d is=1e-14

* sign and magnitude are altered between the operating points
vfast fastsrc 0 {fast*vdd}
xdrvfast fastsrc 0 0 bench bench fast sky130_fd_sc_hd__buf_1
vsign signsrc 0 0
vmagnitude magsrc 0 0
vlow low 0 0
xdrvt4 signsrc 0 0 bench bench trim4 sky130_fd_sc_hd__buf_1
xdrvt3 magsrc 0 0 bench bench trim3 sky130_fd_sc_hd__buf_1
xdrvt2 magsrc 0 0 bench bench trim2 sky130_fd_sc_hd__buf_1
xdrvt1 magsrc 0 0 bench bench trim1 sky130_fd_sc_hd__buf_1
xdrvt0 magsrc 0 0 bench bench trim0 sky130_fd_sc_hd__buf_1
xdrvc low 0 0 bench bench center sky130_fd_sc_hd__buf_1
xdrvh1 low 0 0 bench bench hyst1 sky130_fd_sc_hd__buf_1
xdrvh0 low 0 0 bench bench hyst0 sky130_fd_sc_hd__buf_1

vinn innsrc 0 {cm}
eservo inpsrc innsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 {vdd/2}
rinn innsrc inn 1k
rinp inpsrc inp 1k

.csparam vhigh={vdd}
.csparam half={vdd/2}
* Newton starts with MID at mid-supply. Without it, one mismatch sample at
* ss_cold reached a false solution 1.1 V below the trip point, or none, once
* the output buffer had its Schmitt trigger.
.nodeset v(xdut.xbuffer.mid)={vdd/2}

.control
* each operating point counts only while the servo holds the buffer node
op
let trip_zero = (v(inpsrc) - v(innsrc))*1000
let lost = abs(v(xdut.xbuffer.mid) - half) gt 0.1
alter vmagnitude dc = $&vhigh
op
let trip_plus = (v(inpsrc) - v(innsrc))*1000
let lost = abs(v(xdut.xbuffer.mid) - half) gt 0.1
alter vsign dc = $&vhigh
op
let trip_minus = (v(inpsrc) - v(innsrc))*1000
let lost = abs(v(xdut.xbuffer.mid) - half) gt 0.1
let lost_all = op1.lost + op2.lost + op3.lost
let span_up = op2.trip_plus - op1.trip_zero
let span_down = op1.trip_zero - op3.trip_minus
let span_mv = span_up
if span_down lt span_up
  let span_mv = span_down
end
echo "trip_zero_mv = $&op1.trip_zero"
echo "trip_plus_mv = $&op2.trip_plus"
echo "trip_minus_mv = $&op3.trip_minus"
if lost_all eq 0
  echo "span_mv = $&span_mv"
else
  echo "servo lost in $&lost_all of the three operating points"
end
quit
.endc

.end
