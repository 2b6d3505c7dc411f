* supply: mean VDD current at the trip point, with OUT low and with OUT high
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast=1 cm=0.3 hyst=0
.param unit={fast > 0.5 ? 1u : 20u}

* the comparator comes first, so each sample draws its mismatch as in every other bench
xdut vdd 0 inp inn ibias fast trim4 trim3 trim2 trim1 trim0 center hyst1 hyst0 out comparator
xload out 0 0 bench bench load sky130_fd_sc_hd__buf_1

* the reference, the pin drivers and the load run from their own supply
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

* servo on the first buffer node. In the operating point it has unit gain,
* as in the other benches, and puts INP at the trip point. The 1 F store
* then holds that input through the transient, where a fast servo loop
* around the comparator would oscillate.
vinn innsrc 0 {cm}
gservo 0 trip xdut.xbuffer.mid midsupply 1n
rservo trip 0 1g
cservo trip 0 1
vmid midsupply 0 {vdd/2}
etrip tripsrc innsrc trip 0 1

* INP = INN + trip point + step: the trip point for 4 units, then
* -100 mV for 4 units, then +100 mV for 4 units
vstep inpsrc tripsrc dc 0 pwl(0 0 {4*unit} 0 {4*unit+1n} -0.1 {8*unit} -0.1 {8*unit+1n} 0.1)
rinn innsrc inn 1k
rinp inpsrc inp 1k


* With the hysteresis on, OUT is held low through the operating point,
* where it rests with the first buffer node at mid-supply, so that Newton's
* trial points cannot flip the steering of the pull units. The hold opens
* at once, and the servo's store keeps the trip point in effect.
sholdout out outlow holdctl 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron={hyst > 0.5 ? 1 : 1e12} roff=1e12
vholdctl holdctl 0 pwl(0 1 1n 0)
voutlow outlow 0 0

.tran {unit/200} {12*unit}

* means over the second half of each state
.meas tran trip_mean_ua avg par('-i(vdd)*1e6') from={2*unit} to={4*unit}
.meas tran idd_low_ua avg par('-i(vdd)*1e6') from={6*unit} to={8*unit}
.meas tran idd_high_ua avg par('-i(vdd)*1e6') from={10*unit} to={12*unit}
.meas tran trip_mv find par('v(trip)*1000') at={2*unit}
.meas tran mid_min min v(xdut.xbuffer.mid) from={2*unit} to={4*unit}
.meas tran mid_max max v(xdut.xbuffer.mid) from={2*unit} to={4*unit}
.meas tran out_low find v(out) at={7.9*unit}
.meas tran out_high find v(out) at={11.9*unit}

* Every state must be reached, or the figures are void (a division by
* zero): the first buffer node within 0.1 V of mid-supply for the whole
* trip-point window, OUT low and OUT high. The trip-point current is void
* too when the node was not held.
.meas tran mid_error_mv param='max(mid_max - vdd/2, vdd/2 - mid_min)*1000'
.meas tran held param='mid_error_mv < 100'
.meas tran idd_trip_ua param='trip_mean_ua/held'
.meas tran idd_ua param='max(max(idd_low_ua, idd_high_ua), trip_mean_ua)/(held*(out_low < 0.1*vdd)*(out_high > 0.9*vdd))'

.end
