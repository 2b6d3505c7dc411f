* rules: operating points at the balanced trip point, trim codes 0, +15 and -15
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast=1 cm=0.3 hyst=0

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
* HYST from the setting, 00 unless a row asks for another
vhyst1 hyst1src 0 {hyst > 1.5 ? vdd : 0}
vhyst0 hyst0src 0 {(hyst > 0.5 && hyst < 1.5) || hyst > 2.5 ? vdd : 0}
xdrvh1 hyst1src 0 0 bench bench hyst1 sky130_fd_sc_hd__buf_1
xdrvh0 hyst0src 0 0 bench bench hyst0 sky130_fd_sc_hd__buf_1

* servo on the second-stage output through the first buffer stage, so the
* starved inverter sits at its threshold too
* The servo's differential voltage is split about the common mode. A part
* trimmed to code -15 or +15 cancels its own offset with both inputs at the
* common mode, so the pair's source must not follow a lone input 25 mV below it.
* At unit gain the buffer node sits off mid-supply by the trip voltage (20 mV
* at codes -15 and +15), and a high gain does not converge, so each trip point
* is found twice: the first one's input is then held by vtrip and the servo
* only corrects what is left.
eservo servo 0 xdut.xbuffer.mid midsupply 1
vmid midsupply 0 {vdd/2}
vtrip trip 0 dc 0
binp inpsrc 0 v = {cm} + 0.5*(v(servo) + v(trip))
binn innsrc 0 v = {cm} - 0.5*(v(servo) + v(trip))
rinn innsrc inn 1k
rinp inpsrc inp 1k

* Newton starts each operating point with MID at mid-supply, where the
* servo puts it; the Schmitt trigger after MID can tip a marginal start.
.nodeset v(xdut.xbuffer.mid)={vdd/2}

* With the hysteresis on, OUT is held low, where it rests with the first
* buffer node at mid-supply, so that Newton's trial points cannot flip the
* steering of the pull units and the servo finds the trip point in effect.
rholdout out outlow {hyst > 0.5 ? 1 : 1e12}
voutlow outlow 0 0

.csparam vhigh={vdd}
.csparam half={vdd/2}
.control
listing expand > listing.txt
set altshow

* A table is written only while the servo holds the buffer node. The checker
* needs all three, so a lost trip point fails the run.
op
let first = v(inpsrc) - v(innsrc)
alter vtrip dc = $&first
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error lt 0.1
  let trip_mv = (v(inpsrc) - v(innsrc))*1000
  echo "trip_mv = $&trip_mv"
  show m : vds vgs vth vdsat id gm > op_zero.txt
else
  echo "servo lost at code 0: the first buffer node is $&servo_error V from mid-supply"
end

alter vmagnitude dc = $&vhigh
op
let first = v(inpsrc) - v(innsrc)
alter vtrip dc = $&first
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error lt 0.1
  let trip_mv = (v(inpsrc) - v(innsrc))*1000
  echo "trip_plus15_mv = $&trip_mv"
  show m : vds vgs vth vdsat id gm > op_plus15.txt
else
  echo "servo lost at code +15: the first buffer node is $&servo_error V from mid-supply"
end

alter vsign dc = $&vhigh
op
let first = v(inpsrc) - v(innsrc)
alter vtrip dc = $&first
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error lt 0.1
  let trip_mv = (v(inpsrc) - v(innsrc))*1000
  echo "trip_minus15_mv = $&trip_mv"
  show m : vds vgs vth vdsat id gm > op_minus15.txt
else
  echo "servo lost at code -15: the first buffer node is $&servo_error V from mid-supply"
end
quit
.endc

.end
