* centre: midpoint of the two trip points with the hysteresis on, against the trip point with HYST at 00
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast=1 cm=0.3 hyst=3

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

* HYST starts at 00 and is set after the first trip point
vhyst1 hyst1src 0 0
vhyst0 hyst0src 0 0
xdrvh1 hyst1src 0 0 bench bench hyst1 sky130_fd_sc_hd__buf_1
xdrvh0 hyst0src 0 0 bench bench hyst0 sky130_fd_sc_hd__buf_1

* servo: INP = INN + trip point, with the first buffer node at mid-supply
vinn innsrc 0 {cm}
eservo inpsrc innsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 {vdd/2}
rinn innsrc inn 1k
rinp inpsrc inp 1k

.nodeset v(xdut.xbuffer.mid)={vdd/2}

* With the hysteresis on, OUT is held at each rail in turn, which sets the
* pull units' steering, and the servo finds that state's trip point: the
* rising one with OUT low, the falling one with OUT high. These are the
* trip points of an infinitely slow ramp. Held high, OUT fights the buffer's
* pull-down, which draws current from the hold alone.
rholdout out holdlevel 1e12
vholdlevel holdlevel 0 0

.csparam half={vdd/2}
.csparam high={vdd}
.csparam hyst1level={hyst > 1.5 ? vdd : 0}
.csparam hyst0level={(hyst > 0.5 && hyst < 1.5) || hyst > 2.5 ? vdd : 0}
.control
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error ge 0.1
  echo "servo lost with HYST at 00: the first buffer node is $&servo_error V from mid-supply"
  quit
end
let trip00_mv = (v(inpsrc) - v(innsrc))*1000
echo "trip00_mv = $&trip00_mv"
set trip00 = "$&trip00_mv"

alter vhyst1 dc = $&hyst1level
alter vhyst0 dc = $&hyst0level
alter rholdout resistance = 1
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error ge 0.1
  echo "servo lost with OUT low: the first buffer node is $&servo_error V from mid-supply"
  quit
end
let rise_mv = (v(inpsrc) - v(innsrc))*1000
echo "rise_mv = $&rise_mv"
set rise = "$&rise_mv"

alter vholdlevel dc = $&high
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error ge 0.1
  echo "servo lost with OUT high: the first buffer node is $&servo_error V from mid-supply"
  quit
end
let fall_mv = (v(inpsrc) - v(innsrc))*1000
echo "fall_mv = $&fall_mv"
let window_mv = $rise - fall_mv
let centre_mv = abs(($rise + fall_mv)/2 - $trip00)
echo "window_mv = $&window_mv"
echo "centre_mv = $&centre_mv"
quit
.endc

.end
