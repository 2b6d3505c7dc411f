* output buffer: supply current at the trip point and the Schmitt trigger's switching points
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/second_stage.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast=1
* low power runs 20 times slower, so its timeline is scaled by 20
.param unit={fast > 0.5 ? 1u : 20u}

xdut vdd 0 in out pbias pcas output_buffer
xload out 0 0 bench bench load sky130_fd_sc_hd__buf_1

* Only the buffer runs from vdd. The bias block, the second stage and the
* load run from their own supply, so i(vdd) is the buffer's current alone.
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* bias lines
xbias bench 0 ibias fast nbias ncas pbias pcas pdac bias
ibias bench ibias dc 1u
dclamp ibias bench clampdiode
.model clampdiode d is=1e-14
vfast fastsrc 0 {fast*vdd}
xdrvfast fastsrc 0 0 bench bench fast sky130_fd_sc_hd__buf_1

* IN comes from the second stage, whose input the servo moves. A rise on
* OUTA raises MID, so the servo subtracts MID's error. At unit gain MID
* would sit off mid-supply by OUTA itself, so the first operating point's
* OUTA is then held by vhold and the servo only corrects what is left.
xstage bench 0 outa in pbias pcas second_stage
vhold hold sweep dc 0

* After two units at the trip point OUTA falls by 3 mV, which takes MID to
* VSS, and then rises to 3 mV above the trip point, which takes MID to VDD.
* The capacitor slows MID, which the Schmitt trigger's output otherwise lags
* by tens of millivolts. With it, halving the ramps' slope moves a switching
* point by at most 10 mV at tt.
vsweep sweep 0 pwl(0 0 {2*unit} 0 {10*unit} -3m {26*unit} 3m)
cslow xdut.mid 0 20p
eservo outa hold midsupply xdut.mid 1
vmid midsupply 0 {vdd/2}

* means over the second unit, with MID within 0.1 V of mid-supply throughout
.meas tran idd_mean_ua avg par('-i(vdd)*1e6') from={unit} to={2*unit}
.meas tran mid_min min v(xdut.mid) from={unit} to={2*unit}
.meas tran mid_max max v(xdut.mid) from={unit} to={2*unit}
.meas tran mid_error_mv param='max(mid_max - vdd/2, vdd/2 - mid_min)*1000'
.meas tran held param='mid_error_mv < 100'
.meas tran idd_ua param='idd_mean_ua/held'

* MID where the Schmitt trigger's output crosses mid-supply. Both points lie
* below mid-supply, so the output rests at VSS with MID at the trip point.
.meas tran schmitt_low_v find v(xdut.mid) when v(xdut.sch)={vdd/2} rise=1
.meas tran schmitt_high_v find v(xdut.mid) when v(xdut.sch)={vdd/2} fall=1
.meas tran hysteresis_mv param='(schmitt_high_v - schmitt_low_v)*1000'
.meas tran rail_margin_mv param='(vdd/2 - schmitt_high_v)*1000'

.csparam half={vdd/2}
.csparam tstep={unit/100}
.csparam tend={26*unit}
.control
op
let first = v(outa)
alter vhold dc = $&first
op
let servo_error = abs(v(xdut.mid) - half)
if servo_error lt 0.1
  * A failed operating point would pass on silently as a transient one, so
  * the current is read from a transient with the servo opened and OUTA kept.
  let trip = v(outa)
  alter eservo gain=0
  alter vhold dc = $&trip
  tran $&tstep $&tend
else
  echo "servo lost: MID is $&servo_error V from mid-supply"
end
quit
.endc

.end
