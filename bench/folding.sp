* folding: each folding cascode's current at 100 mV of overdrive either way, against its balanced current
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast=1 cm=0.3 hyst=3

xdut vdd 0 inp inn ibias fast trim4 trim3 trim2 trim1 trim0 center hyst1 hyst0 out comparator
xload out 0 0 bench bench load sky130_fd_sc_hd__buf_1

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias dc 1u
dclamp ibias vdd clampdiode
.model clampdiode d is=1e-14

* sign and magnitude are altered between the codes
vfast fastsrc 0 {fast*vdd}
xdrvfast fastsrc 0 0 bench bench fast sky130_fd_sc_hd__buf_1
vsign signsrc 0 0
vmagnitude magsrc 0 {vdd}
vlow low 0 0
xdrvt4 signsrc 0 0 bench bench trim4 sky130_fd_sc_hd__buf_1
xdrvt3 magsrc 0 0 bench bench trim3 sky130_fd_sc_hd__buf_1
xdrvt2 magsrc 0 0 bench bench trim2 sky130_fd_sc_hd__buf_1
xdrvt1 magsrc 0 0 bench bench trim1 sky130_fd_sc_hd__buf_1
xdrvt0 magsrc 0 0 bench bench trim0 sky130_fd_sc_hd__buf_1
xdrvc low 0 0 bench bench center sky130_fd_sc_hd__buf_1
vhyst1 hyst1src 0 {hyst > 1.5 ? vdd : 0}
vhyst0 hyst0src 0 {(hyst > 0.5 && hyst < 1.5) || hyst > 2.5 ? vdd : 0}
xdrvh1 hyst1src 0 0 bench bench hyst1 sky130_fd_sc_hd__buf_1
xdrvh0 hyst0src 0 0 bench bench hyst0 sky130_fd_sc_hd__buf_1

* The servo, split about the common mode as in the rules bench, puts the
* input at the trip point in effect; vtrip then holds it, and vdrive adds
* the overdrive.
eservo servo 0 xdut.xbuffer.mid midsupply 1
vmid midsupply 0 {vdd/2}
vtrip trip 0 dc 0
vdrive drive 0 dc 0
binp inpsrc 0 v = {cm} + 0.5*(v(servo) + v(trip) + v(drive))
binn innsrc 0 v = {cm} - 0.5*(v(servo) + v(trip) + v(drive))
rinn innsrc inn 1k
rinp inpsrc inp 1k

.nodeset v(xdut.xbuffer.mid)={vdd/2}

* OUT is held in the state it takes, so that Newton's trial points cannot
* flip the pull units' steering: low at the trip point, where it rests with
* the first buffer node at mid-supply, and at 100 mV of overdrive on the
* rail that the input calls for.
rholdout out holdlevel 1
vholdlevel holdlevel 0 0

.csparam vhigh={vdd}
.csparam half={vdd/2}
.control
listing expand > listing.txt
set altshow

* code -15
alter vsign dc = $&vhigh
alter eservo gain = 1
alter vtrip dc = 0
alter vdrive dc = 0
alter vholdlevel dc = 0
op
let first = v(inpsrc) - v(innsrc)
alter vtrip dc = $&first
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error lt 0.1
  let trip_mv = (v(inpsrc) - v(innsrc))*1000
  echo "trip_minus15_mv = $&trip_mv"
  show m : vds vgs vth vdsat id > op_balanced_minus15.txt
  let held = v(inpsrc) - v(innsrc)
  alter eservo gain = 0
  alter vtrip dc = $&held
  alter vdrive dc = -0.1
  op
  show m : vds vgs vth vdsat id > op_below_minus15.txt
  alter vdrive dc = 0.1
  alter vholdlevel dc = $&vhigh
  op
  show m : vds vgs vth vdsat id > op_above_minus15.txt
else
  echo "servo lost at code -15: the first buffer node is $&servo_error V from mid-supply"
end

* code +15
alter vsign dc = 0
alter eservo gain = 1
alter vtrip dc = 0
alter vdrive dc = 0
alter vholdlevel dc = 0
op
let first = v(inpsrc) - v(innsrc)
alter vtrip dc = $&first
op
let servo_error = abs(v(xdut.xbuffer.mid) - half)
if servo_error lt 0.1
  let trip_mv = (v(inpsrc) - v(innsrc))*1000
  echo "trip_plus15_mv = $&trip_mv"
  show m : vds vgs vth vdsat id > op_balanced_plus15.txt
  let held = v(inpsrc) - v(innsrc)
  alter eservo gain = 0
  alter vtrip dc = $&held
  alter vdrive dc = -0.1
  op
  show m : vds vgs vth vdsat id > op_below_plus15.txt
  alter vdrive dc = 0.1
  alter vholdlevel dc = $&vhigh
  op
  show m : vds vgs vth vdsat id > op_above_plus15.txt
else
  echo "servo lost at code +15: the first buffer node is $&servo_error V from mid-supply"
end
quit
.endc

.end
