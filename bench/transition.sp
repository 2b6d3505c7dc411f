* transition: OUT's 10 to 90% edges after 20 mV steps from 100 mV on the other side
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the comparator comes first, so each sample draws its mismatch as in every other bench
xdut vdd 0 inp inn ibias fast trim4 trim3 trim2 trim1 trim0 center hyst1 hyst0 out comparator
xload out 0 0 bench bench load sky130_fd_sc_hd__buf_1
cwire out 0 20f

.param fast=1 cm=0.3
* low power runs 20 times slower, so its timeline is scaled by 20
.param unit={fast > 0.5 ? 1u : 20u}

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

* INP = INN + trip point + step, with the servo as in the delay bench
vinn innsrc 0 {cm}
vtrip tripsrc innsrc dc 0
eservo servo tripsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 {vdd/2}
vstep inpsrc servo dc 0 pwl(0 -0.1 {unit/20} -0.1 {unit/20+1n} 0.02)
rinn innsrc inn 1k
rinp inpsrc inp 1k

* The edges last a fraction of a nanosecond, far below the step cap, so the
* truncation-error tolerance is tightened instead: at ngspice's default trtol
* the low-power fall read 0.31 ns against 0.16 ns. With trtol 1, halving or
* quartering the cap, halving trtol or halving reltol moved every edge by
* less than 1% at tt in both modes, and a run takes seconds.
.option reltol=1e-4 trtol=1

* Each edge is a short transient of its own, from the operating point 100 mV
* on the far side, which stands for a long wait there.
* Newton starts each operating point with MID at mid-supply, where the
* servo puts it; the Schmitt trigger after MID can tip a marginal start.
.nodeset v(xdut.xbuffer.mid)={vdd/2}

.csparam half={vdd/2}
.csparam level10={0.1*vdd}
.csparam level90={0.9*vdd}
.csparam tstep={unit/2000}
.csparam tend={unit/20 + (fast > 0.5 ? 150n : 3u)}
.csparam tedge={unit/20}
.control
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error lt 0.1
  let trip = v(servo) - v(tripsrc)
  alter eservo gain=0
  alter vtrip dc = $&trip
  tran $&tstep $&tend
  * a failed measure keeps the value set before it
  let rise_s = -1
  meas tran rise_s trig v(out) val=$&level10 rise=1 targ v(out) val=$&level90 rise=1
  if rise_s gt 0
    let rise_ns = rise_s*1e9
    echo "rise_ns = $&rise_ns"
    set rise_value = $&rise_ns
    let after = tedge + 1n
    alter @vstep[pwl] = [ 0 0.1 $&tedge 0.1 $&after -0.02 ]
    tran $&tstep $&tend
    let fall_s = -1
    meas tran fall_s trig v(out) val=$&level90 fall=1 targ v(out) val=$&level10 fall=1
    if fall_s gt 0
      let fall_ns = fall_s*1e9
      echo "fall_ns = $&fall_ns"
      let edge_ns = $rise_value
      if fall_ns gt edge_ns
        let edge_ns = fall_ns
      end
      echo "edge_ns = $&edge_ns"
    else
      echo "OUT did not fall within the window"
    end
  else
    echo "OUT did not rise within the window"
  end
else
  echo "servo lost: the first buffer node is $&servo_error V from mid-supply"
end
quit
.endc

.end
