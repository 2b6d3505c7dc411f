* second stage: threshold, the IN level at which the comparator rests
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

* At the trip point the comparator holds the buffer's first node MID at
* mid-supply, so OUT sits at the buffer's own threshold, not at mid-supply.
* The servo moves IN against MID's distance from mid-supply. Its gain is
* 1000, not the unit gain of the other benches, because the threshold is an
* absolute level near 0.55 V and a unit gain would leave MID that far off.
eservo insrc 0 midsupply xbuffer.mid 1000
vmid midsupply 0 {vdd/2}
rin insrc in 1k

.csparam half={vdd/2}
.control
op
* the servo must hold MID, or there is no threshold to print
let servo_error = abs(v(xbuffer.mid) - half)
if servo_error lt 0.01
  let threshold_v = v(in)
  let out_v = v(out)
  echo "threshold_v = $&threshold_v"
  echo "out_v = $&out_v"
else
  echo "servo lost: MID is $&servo_error V from mid-supply"
end
quit
.endc

.end
