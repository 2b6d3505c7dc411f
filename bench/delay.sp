* delay: 20 mV and 0.4 mV overdrive from 100 mV on the other side, both edges
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the comparator comes first, so each sample draws its mismatch as in every other bench
xdut vdd 0 inp inn ibias fast trim4 trim3 trim2 trim1 trim0 center hyst1 hyst0 out comparator
xload out 0 0 bench bench load sky130_fd_sc_hd__buf_1

.param fast=1 cm=0.3 hyst=0
* low power runs 20 times slower, so its timeline is scaled by 20
.param unit={fast > 0.5 ? 1u : 20u}
.param t1={unit} t2={2*unit} t3={3*unit} t4={4*unit} t5={5*unit} t6={6*unit} t7={7*unit}
* the 0.4 mV edges are left out with the hysteresis on
.param tend={hyst > 0.5 ? 4*unit : 8*unit}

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
* HYST from the setting, 00 unless a row asks for another
vhyst1 hyst1src 0 {hyst > 1.5 ? vdd : 0}
vhyst0 hyst0src 0 {(hyst > 0.5 && hyst < 1.5) || hyst > 2.5 ? vdd : 0}
xdrvh1 hyst1src 0 0 bench bench hyst1 sky130_fd_sc_hd__buf_1
xdrvh0 hyst0src 0 0 bench bench hyst0 sky130_fd_sc_hd__buf_1

* INP = INN + trip point + step. The servo holds the first buffer node at
* mid-supply in the operating point, then is opened and its value kept.
* With the hysteresis on, each step is also moved out by half the window,
* so that it starts beyond the far trip point and ends beyond the trip
* point in effect.
vinn innsrc 0 {cm}
vtrip tripsrc innsrc dc 0
eservo servo tripsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 {vdd/2}
vstep step 0 dc 0 pwl(0 -0.1
+ {t1} -0.1 {t1+1n} 0.02 {t2} 0.02 {t2+1n} 0.1
+ {t3} 0.1 {t3+1n} -0.02 {t4} -0.02 {t4+1n} -0.1
+ {t5} -0.1 {t5+1n} 0.0004 {t6} 0.0004 {t6+1n} 0.1
+ {t7} 0.1 {t7+1n} -0.0004)
vwindow window 0 0
bstep inpsrc servo v = v(step) + v(window)*sgn(v(step))
rinn innsrc inn 1k
rinp inpsrc inp 1k


* delays from the middle of each 1 ns input edge
.meas tran rise20 trig at={t1+0.5n} targ v(out) val={vdd/2} td={t1} rise=1
.meas tran fall20 trig at={t3+0.5n} targ v(out) val={vdd/2} td={t3} fall=1
.meas tran tpd_ns param='max(rise20, fall20)*1e9'

* With this reltol and trtol, halving the step moves every delay by less
* than 1% (design notes, Time step). At the default reltol a 20 mV edge moved
* by 16%; at the default trtol, with the Schmitt trigger in the buffer, the
* low-power 20 mV edges moved by up to 3%.
.option reltol=1e-4 trtol=1

* Newton starts each operating point with MID at mid-supply, where the
* servo puts it; the Schmitt trigger after MID can tip a marginal start.
.nodeset v(xdut.xbuffer.mid)={vdd/2}

* With the hysteresis on, OUT is held low in the operating point, where it
* rests with the first buffer node at mid-supply, so that the servo finds
* the rising trip point; the hold is opened before the steps.
rholdout out outlow {hyst > 0.5 ? 1 : 1e12}
voutlow outlow 0 0

.csparam half={vdd/2}
.csparam hyst1level={hyst > 1.5 ? vdd : 0}
.csparam hyst0level={(hyst > 0.5 && hyst < 1.5) || hyst > 2.5 ? vdd : 0}
.csparam tend={tend}
.csparam t5={t5} t5mid={t5+0.5n} t7={t7} t7mid={t7+0.5n}
.csparam tstep={unit/500}
.control
* The trip point with HYST at 00, then with the setting, whose shift is half
* the window
alter vhyst1 dc = 0
alter vhyst0 dc = 0
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error lt 0.1
  let trip = v(servo) - v(tripsrc)
  let trip_mv = trip*1000
  echo "trip_mv = $&trip_mv"
  set trip = "$&trip"
  alter vhyst1 dc = $&hyst1level
  alter vhyst0 dc = $&hyst0level
  op
  let servo_error = abs(v(xdut.xbuffer.mid) - half)
  if servo_error lt 0.1
    let window = abs(v(servo) - v(tripsrc) - $trip)
    let half_window_mv = window*1000
    echo "half_window_mv = $&half_window_mv"
    alter eservo gain=0
    alter vtrip dc = $trip
    alter vwindow dc = $&window
    alter rholdout resistance = 1e12
    tran $&tstep $&tend
    if hyst1level + hyst0level eq 0
      meas tran rise04 trig at=$&t5mid targ v(out) val=$&half td=$&t5 rise=1
      meas tran fall04 trig at=$&t7mid targ v(out) val=$&half td=$&t7 fall=1
      let tpd04_ns = max(rise04, fall04)*1e9
      echo "tpd04_ns = $&tpd04_ns"
    end
  else
    echo "servo lost with the hysteresis on: the first buffer node is $&servo_error V from mid-supply"
  end
else
  echo "servo lost: the first buffer node is $&servo_error V from mid-supply"
end
quit
.endc

.end
