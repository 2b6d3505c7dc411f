* hysteresis: rising and falling trip points by slow ramps, one HYST setting
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast=1 cm=0.3 hyst=3
.param unit={fast > 0.5 ? 1u : 20u}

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

* HYST starts at 00 for the trip point and is set before the ramps
vhyst1 hyst1src 0 0
vhyst0 hyst0src 0 0
xdrvh1 hyst1src 0 0 bench bench hyst1 sky130_fd_sc_hd__buf_1
xdrvh0 hyst0src 0 0 bench bench hyst0 sky130_fd_sc_hd__buf_1

* INP = INN + trip point + ramp. The servo holds the first buffer node at
* mid-supply in the operating point with HYST at 00, then is opened and its
* value kept, so every ramp is counted from that trip point.
vinn innsrc 0 {cm}
vtrip tripsrc innsrc dc 0
eservo servo tripsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 {vdd/2}
bramp ramp 0 v = v(from) + (v(near) - v(from))*min(1, max(0, (time - v(moveat))/v(movefor)))
+ + (v(beyond) - v(near))*min(1, max(0, (time - v(rampat))/v(rampfor)))
eramp inpsrc servo ramp 0 1
vfrom from 0 0
vnear near 0 0
vbeyond beyond 0 0
vmoveat moveat 0 1
vmovefor movefor 0 1
vrampat rampat 0 1
vrampfor rampfor 0 1
rinn innsrc inn 1k
rinp inpsrc inp 1k

* Newton starts each operating point with MID at mid-supply, where the
* servo puts it; the Schmitt trigger after MID can tip a marginal start.
.nodeset v(xdut.xbuffer.mid)={vdd/2}

* Each edge starts outside the window, where OUT has one state, and moves
* at once to 3 mV short of the least trip point that its row allows. A
* coarse ramp at 2 mV a time unit then finds the trip point roughly, and a
* fine ramp at 0.2 mV a unit from 1.5 mV short of it gives the figure.
* Halving the fine ramp's rate and the step cap moved no trip point by more
* than 0.09 mV at tt (design notes, Hysteresis).
.param least={hyst < 0.5 ? 0 : hyst < 1.5 ? 3.5m : hyst < 2.5 ? 7m : 14m}
.param most={hyst < 0.5 ? 0.5m : hyst < 1.5 ? 6.5m : hyst < 2.5 ? 13m : 26m}
.csparam half={vdd/2}
.csparam hyst1level={hyst > 1.5 ? vdd : 0}
.csparam hyst0level={(hyst > 0.5 && hyst < 1.5) || hyst > 2.5 ? vdd : 0}
.csparam far={most + 10m}
.csparam short={least - 3m}
.csparam long={most + 3m}
.csparam unit={unit}
.csparam coarserate={2m/unit}
.csparam finerate={0.2m/unit}
.csparam tstep={unit/100}
.option reltol=1e-4 trtol=1

.control
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error ge 0.1
  echo "servo lost: the first buffer node is $&servo_error V from mid-supply"
  quit
end
let trip = v(servo) - v(tripsrc)
let trip00_mv = trip*1000
echo "trip00_mv = $&trip00_mv"
alter eservo gain = 0
alter vtrip dc = $&trip
alter vhyst1 dc = $&hyst1level
alter vhyst0 dc = $&hyst0level
alter vmoveat dc = $&unit
alter vmovefor dc = $&unit

* rising edge, from below
let start = -far
let near = short
let beyond = long
let rampat = 3*unit
let rampfor = (long - short)/coarserate
let tend = rampat + rampfor + unit
alter vfrom dc = $&start
alter vnear dc = $&near
alter vbeyond dc = $&beyond
alter vrampat dc = $&rampat
alter vrampfor dc = $&rampfor
stop when v(out) > $&half
tran $&tstep $&tend 0 $&tstep
delete all
meas tran coarse find v(ramp) when v(out)=$&half rise=1
let near = coarse - 1.5m
let beyond = coarse + 1m
let rampat = 4*unit
let rampfor = 2.5m/finerate
let tend = rampat + rampfor + unit
alter vnear dc = $&near
alter vbeyond dc = $&beyond
alter vrampat dc = $&rampat
alter vrampfor dc = $&rampfor
stop when v(out) > $&half
tran $&tstep $&tend 0 $&tstep
delete all
meas tran level find v(ramp) when v(out)=$&half rise=1
let rise_mv = level*1000
set rise = "$&rise_mv"
echo "rise_mv = $rise"

* falling edge, from above
let start = far
let near = -short
let beyond = -long
let rampat = 3*unit
let rampfor = (long - short)/coarserate
let tend = rampat + rampfor + unit
alter vfrom dc = $&start
alter vnear dc = $&near
alter vbeyond dc = $&beyond
alter vrampat dc = $&rampat
alter vrampfor dc = $&rampfor
stop when v(out) < $&half
tran $&tstep $&tend 0 $&tstep
delete all
meas tran coarse find v(ramp) when v(out)=$&half fall=1
let near = coarse + 1.5m
let beyond = coarse - 1m
let rampat = 4*unit
let rampfor = 2.5m/finerate
let tend = rampat + rampfor + unit
alter vnear dc = $&near
alter vbeyond dc = $&beyond
alter vrampat dc = $&rampat
alter vrampfor dc = $&rampfor
stop when v(out) < $&half
tran $&tstep $&tend 0 $&tstep
delete all
meas tran level find v(ramp) when v(out)=$&half fall=1
let fall_mv = level*1000
set fall = "$&fall_mv"
echo "fall_mv = $fall"

let window_mv = $rise - $fall
echo "window_mv = $&window_mv"
quit
.endc

.end
