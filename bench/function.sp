* function: power-up, 20 mV decisions over the common-mode range, both modes
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Timeline (us): supply ramp 0-10 in fast mode, fast decisions 30-42,
* low power 44-140 with its decisions 70-130, fast 140-148, low power
* 148-190, fast from 190 with its decisions 196-208. Each mode change holds
* the input 20 mV on one side, +20 mV for the pair at 44 and 140 and -20 mV
* for the pair at 148 and 190. Every decision holds for one segment and is
* sampled near its end.

* the comparator comes first, so each sample draws its mismatch as in every other bench
xdut vdd 0 inp inn ibias fast trim4 trim3 trim2 trim1 trim0 center hyst1 hyst0 out comparator
xload out 0 0 bench bench load sky130_fd_sc_hd__buf_1

* supplies, from all-zero nodes
vdd vdd 0 pwl(0 0 10u {vdd})
vbench bench 0 pwl(0 0 10u {vdd})

* bias reference from its own source, clamped to VDD
ibias bench ibias dc 1u
dclamp ibias vdd clampdiode
.model clampdiode d is=1e-14

* mode and trim pins through kit cells
vfast fastsrc 0 pwl(0 {vdd} 44u {vdd} 44.001u 0 140u 0 140.001u {vdd}
+ 148u {vdd} 148.001u 0 190u 0 190.001u {vdd})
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

* inputs through 1 kOhm at common mode 0, 0.3 and 0.6 V, 20 mV either side
vinn innsrc 0 pwl(0 0
+ 34u 0 34.001u 0.3 38u 0.3 38.001u 0.6 42u 0.6 42.001u 0.3
+ 70u 0.3 70.001u 0 90u 0 90.001u 0.3 110u 0.3 110.001u 0.6 130u 0.6 130.001u 0.3
+ 196u 0.3 196.001u 0 200u 0 200.001u 0.3 204u 0.3 204.001u 0.6)
vinp inpsrc 0 pwl(0 -0.02
+ 30u -0.02 30.001u 0.02 32u 0.02 32.001u -0.02 34u -0.02 34.001u 0.32
+ 36u 0.32 36.001u 0.28 38u 0.28 38.001u 0.62 40u 0.62 40.001u 0.58
+ 42u 0.58 42.001u 0.32 70u 0.32 70.001u -0.02 80u -0.02 80.001u 0.02
+ 90u 0.02 90.001u 0.28 100u 0.28 100.001u 0.32 110u 0.32 110.001u 0.58
+ 120u 0.58 120.001u 0.62 130u 0.62 130.001u 0.32 146u 0.32 146.001u 0.28
+ 170u 0.28 170.001u 0.32 180u 0.32 180.001u 0.28 196u 0.28 196.001u 0.02
+ 198u 0.02 198.001u -0.02 200u -0.02 200.001u 0.32 202u 0.32 202.001u 0.28
+ 204u 0.28 204.001u 0.62 206u 0.62 206.001u 0.58)
rinn innsrc inn 1k
rinp inpsrc inp 1k

* the time benches' tolerances (design notes, Time step)
.option reltol=1e-4 trtol=1
.tran 20n 208u uic

* samples, high where INP is above INN; a level between 10% and 90% of VDD
* counts as wrong
.meas tran out1 find v(out) at=31.9u
.meas tran out2 find v(out) at=33.9u
.meas tran out3 find v(out) at=35.9u
.meas tran out4 find v(out) at=37.9u
.meas tran out5 find v(out) at=39.9u
.meas tran out6 find v(out) at=41.9u
.meas tran out7 find v(out) at=43.9u
.meas tran out8 find v(out) at=69.5u
.meas tran out9 find v(out) at=79.5u
.meas tran out10 find v(out) at=89.5u
.meas tran out11 find v(out) at=99.5u
.meas tran out12 find v(out) at=109.5u
.meas tran out13 find v(out) at=119.5u
.meas tran out14 find v(out) at=129.5u
.meas tran out15 find v(out) at=139.5u
.meas tran out16 find v(out) at=145.9u
.meas tran out17 find v(out) at=147.9u
.meas tran out18 find v(out) at=169.5u
.meas tran out19 find v(out) at=179.5u
.meas tran out20 find v(out) at=189.5u
.meas tran out21 find v(out) at=195.9u
.meas tran out22 find v(out) at=197.9u
.meas tran out23 find v(out) at=199.9u
.meas tran out24 find v(out) at=201.9u
.meas tran out25 find v(out) at=203.9u
.meas tran out26 find v(out) at=205.9u
.meas tran out27 find v(out) at=207.9u
.meas tran wrong param='(out1<0.9*vdd)+(out2>0.1*vdd)+(out3<0.9*vdd)+(out4>0.1*vdd)
+ +(out5<0.9*vdd)+(out6>0.1*vdd)+(out7<0.9*vdd)+(out8<0.9*vdd)+(out9>0.1*vdd)
+ +(out10<0.9*vdd)+(out11>0.1*vdd)+(out12<0.9*vdd)+(out13>0.1*vdd)+(out14<0.9*vdd)
+ +(out15<0.9*vdd)+(out16<0.9*vdd)+(out17>0.1*vdd)+(out18>0.1*vdd)+(out19<0.9*vdd)
+ +(out20>0.1*vdd)+(out21>0.1*vdd)+(out22<0.9*vdd)+(out23>0.1*vdd)+(out24<0.9*vdd)
+ +(out25>0.1*vdd)+(out26<0.9*vdd)+(out27>0.1*vdd)'

* OUT's furthest swing towards the wrong rail from each mode change to the
* next sample; leaving its rail's 10% band counts as an excursion
.meas tran swing1 min v(out) from=44u to=69.5u
.meas tran swing2 min v(out) from=140u to=145.9u
.meas tran swing3 max v(out) from=148u to=169.5u
.meas tran swing4 max v(out) from=190u to=195.9u
.meas tran excursions param='(swing1<0.9*vdd)+(swing2<0.9*vdd)+(swing3>0.1*vdd)+(swing4>0.1*vdd)'
.meas tran errors param='wrong+excursions'

.end
