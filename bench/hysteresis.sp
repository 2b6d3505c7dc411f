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

* HYST is set from the row before the first operating point
vhyst1 hyst1src 0 0
vhyst0 hyst0src 0 0
xdrvh1 hyst1src 0 0 bench bench hyst1 sky130_fd_sc_hd__buf_1
xdrvh0 hyst0src 0 0 bench bench hyst0 sky130_fd_sc_hd__buf_1

* INP = INN + servo + ramp. The servo holds the first buffer node at
* mid-supply in the operating points and is then opened, so that the ramp
* alone sets the input.
vinn innsrc 0 {cm}
vtrip tripsrc innsrc dc 0
eservo servo tripsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 {vdd/2}
eramp inpsrc servo ramp 0 1

* The ramp: from below the window, a move to 1.5 mV short of the rising
* trip point of an infinitely slow ramp, the fine ramp up to 1 mV beyond
* it, a move above the window, a move to 1.5 mV short of the falling trip
* point and the fine ramp down. Moves take a time unit, the fine ramps
* 0.2 mV a unit.
.param finefor={12.5*unit}
.param t1={unit} t2={3*unit} t3={t2 + finefor + 2*unit} t4={t3 + 3*unit} t5={t4 + 3*unit} tend={t5 + finefor + 2*unit}
bramp ramp 0 v = v(below) + (v(risefrom) - v(below))*min(1, max(0, (time - {t1})/{unit}))
+ + (v(riseto) - v(risefrom))*min(1, max(0, (time - {t2})/{finefor}))
+ + (v(above) - v(riseto))*min(1, max(0, (time - {t3})/{unit}))
+ + (v(fallfrom) - v(above))*min(1, max(0, (time - {t4})/{unit}))
+ + (v(fallto) - v(fallfrom))*min(1, max(0, (time - {t5})/{finefor}))
vbelow below 0 0
vrisefrom risefrom 0 0
vriseto riseto 0 0
vabove above 0 0
vfallfrom fallfrom 0 0
vfallto fallto 0 0
rinn innsrc inn 1k
rinp inpsrc inp 1k

* Newton starts each operating point with MID at mid-supply, where the
* servo puts it; the Schmitt trigger after MID can tip a marginal start.
.nodeset v(xdut.xbuffer.mid)={vdd/2}

* With the hysteresis on, OUT is held in each state while the servo finds
* that state's trip point, as an infinitely slow ramp would: the rising one
* with OUT low, the falling one with OUT high. Held, OUT cannot flip the
* pull units' steering under Newton's trial points. It is let go for the
* ramps, which start on their own side of the window. Halving the fine
* ramp's rate and the step cap moved no trip point by more than 0.09 mV at
* tt (design notes, Hysteresis).
rholdout out holdlevel 1e12
vholdlevel holdlevel 0 0

.param far={hyst < 0.5 ? 10m : hyst < 1.5 ? 17m : hyst < 2.5 ? 23m : 36m}
.csparam half={vdd/2}
.csparam high={vdd}
.csparam hyst1level={hyst > 1.5 ? vdd : 0}
.csparam hyst0level={(hyst > 0.5 && hyst < 1.5) || hyst > 2.5 ? vdd : 0}
.csparam far={far}
.csparam tstep={unit/10}
.csparam tend={tend}
.option reltol=1e-4 trtol=1

.control
alter vhyst1 dc = $&hyst1level
alter vhyst0 dc = $&hyst0level
alter rholdout resistance = 1
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error ge 0.1
  echo "servo lost with OUT low: the first buffer node is $&servo_error V from mid-supply"
  quit
end
let static_rise = v(servo) - v(tripsrc)
set static_rise = "$&static_rise"
alter vholdlevel dc = $&high
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error ge 0.1
  echo "servo lost with OUT high: the first buffer node is $&servo_error V from mid-supply"
  quit
end
let static_fall = v(servo) - v(tripsrc)
let static_rise_mv = $static_rise*1000
let static_fall_mv = static_fall*1000
echo "static_rise_mv = $&static_rise_mv"
echo "static_fall_mv = $&static_fall_mv"

* A rising point more than 0.1 mV below the falling one is a dead band,
* where OUT has no stable state and a ramp sees it oscillate, so that window
* is the figure. With HYST at 00 the two points agree within microvolts.
if $static_rise lt static_fall - 0.1m
  let window_mv = static_rise_mv - static_fall_mv
  echo "dead band: the rising trip point lies below the falling one"
  echo "window_mv = $&window_mv"
  quit
end

let below = static_fall - far
let above = $static_rise + far
let risefrom = $static_rise - 1.5m
let riseto = $static_rise + 1m
let fallfrom = static_fall + 1.5m
let fallto = static_fall - 1m
alter vbelow dc = $&below
alter vrisefrom dc = $&risefrom
alter vriseto dc = $&riseto
alter vabove dc = $&above
alter vfallfrom dc = $&fallfrom
alter vfallto dc = $&fallto
alter eservo gain = 0
alter rholdout resistance = 1e12
save out ramp
tran $&tstep $&tend 0 $&tstep
meas tran rising find v(ramp) when v(out)=$&half rise=1
meas tran falling find v(ramp) when v(out)=$&half fall=1
let rise_mv = rising*1000
let fall_mv = falling*1000
let window_mv = rise_mv - fall_mv
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "window_mv = $&window_mv"
quit
.endc

.end
