* second stage: threshold, the IN level that puts OUT at mid-supply
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/output_buffer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast=1

xdut vdd 0 in out pbias pcas second_stage
xbias vdd 0 ibias fast nbias ncas pbias pcas pdac bias
xbuffer vdd 0 out bufout pbias pcas output_buffer
xload bufout 0 0 bench bench load sky130_fd_sc_hd__buf_1

* the reference, the FAST driver and the load run from their own supply
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias dc 1u
dclamp ibias vdd clampdiode
.model clampdiode d is=1e-14

vfast fastsrc 0 {fast*vdd}
xdrvfast fastsrc 0 0 bench bench fast sky130_fd_sc_hd__buf_1

* servo: IN follows OUT's distance from mid-supply. The gain is 1000, not
* the unit gain of the other benches, because the threshold is an absolute
* level near 0.55 V and a unit gain would leave OUT that far from mid-supply.
eservo insrc 0 out midsupply 1000
vmid midsupply 0 {vdd/2}
rin insrc in 1k

.csparam half={vdd/2}
.control
op
* the servo must hold OUT, or there is no threshold to print
let servo_error = abs(v(out) - half)
if servo_error lt 0.01
  let threshold_v = v(in)
  echo "threshold_v = $&threshold_v"
else
  echo "servo lost: OUT is $&servo_error V from mid-supply"
end
quit
.endc

.end
