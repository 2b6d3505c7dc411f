* function: power-up, 20 mV decisions over the common-mode range, both modes
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Timeline (us): supply ramp 0-10, fast-mode decisions 30-42, low power
* from 42, its decisions 100-160, fast again from 160, decisions 170-182.
* Every decision holds for one segment and is sampled near its end.

* the comparator comes first, so each sample draws its mismatch as in every other bench
xdut vdd 0 inp inn ibias fast trim4 trim3 trim2 trim1 trim0 center out comparator
xload out 0 0 bench bench load sky130_fd_sc_hd__buf_1

* supplies, from all-zero nodes
vdd vdd 0 pwl(0 0 10u {vdd})
vbench bench 0 pwl(0 0 10u {vdd})

* bias reference from its own source, clamped to VDD
ibias bench ibias dc 1u
dclamp ibias vdd clampdiode
.model clampdiode d is=1e-14

* mode and trim pins through kit cells
vfast fastsrc 0 pwl(0 {vdd} 42u {vdd} 42.001u 0 160u 0 160.001u {vdd})
xdrvfast fastsrc 0 0 bench bench fast sky130_fd_sc_hd__buf_1
vlow low 0 0
xdrvt4 low 0 0 bench bench trim4 sky130_fd_sc_hd__buf_1
xdrvt3 low 0 0 bench bench trim3 sky130_fd_sc_hd__buf_1
xdrvt2 low 0 0 bench bench trim2 sky130_fd_sc_hd__buf_1
xdrvt1 low 0 0 bench bench trim1 sky130_fd_sc_hd__buf_1
xdrvt0 low 0 0 bench bench trim0 sky130_fd_sc_hd__buf_1
xdrvc low 0 0 bench bench center sky130_fd_sc_hd__buf_1

* inputs through 1 kOhm: common mode 0, 0.3, 0.6 V, each +20 then -20 mV
vinn innsrc 0 pwl(0 0
+ 34u 0 34.001u 0.3 38u 0.3 38.001u 0.6
+ 100u 0.6 100.001u 0 120u 0 120.001u 0.3 140u 0.3 140.001u 0.6
+ 170u 0.6 170.001u 0 174u 0 174.001u 0.3 178u 0.3 178.001u 0.6)
vinp inpsrc 0 pwl(0 -0.02
+ 30u -0.02 30.001u 0.02 32u 0.02 32.001u -0.02 34u -0.02 34.001u 0.32
+ 36u 0.32 36.001u 0.28 38u 0.28 38.001u 0.62 40u 0.62 40.001u 0.58
+ 100u 0.58 100.001u 0.02 110u 0.02 110.001u -0.02 120u -0.02 120.001u 0.32
+ 130u 0.32 130.001u 0.28 140u 0.28 140.001u 0.62 150u 0.62 150.001u 0.58
+ 170u 0.58 170.001u 0.02 172u 0.02 172.001u -0.02 174u -0.02 174.001u 0.32
+ 176u 0.32 176.001u 0.28 178u 0.28 178.001u 0.62 180u 0.62 180.001u 0.58)
rinn innsrc inn 1k
rinp inpsrc inp 1k


.option reltol=1e-4
.tran 20n 182u uic

* samples, expected 1 0 1 0 ...; a level between 10% and 90% of VDD counts as wrong
.meas tran out1 find v(out) at=31.9u
.meas tran out2 find v(out) at=33.9u
.meas tran out3 find v(out) at=35.9u
.meas tran out4 find v(out) at=37.9u
.meas tran out5 find v(out) at=39.9u
.meas tran out6 find v(out) at=41.9u
.meas tran out7 find v(out) at=109.5u
.meas tran out8 find v(out) at=119.5u
.meas tran out9 find v(out) at=129.5u
.meas tran out10 find v(out) at=139.5u
.meas tran out11 find v(out) at=149.5u
.meas tran out12 find v(out) at=159.5u
.meas tran out13 find v(out) at=171.9u
.meas tran out14 find v(out) at=173.9u
.meas tran out15 find v(out) at=175.9u
.meas tran out16 find v(out) at=177.9u
.meas tran out17 find v(out) at=179.9u
.meas tran out18 find v(out) at=181.9u
.meas tran errors param='(out1<0.9*vdd)+(out2>0.1*vdd)+(out3<0.9*vdd)+(out4>0.1*vdd)
+ +(out5<0.9*vdd)+(out6>0.1*vdd)+(out7<0.9*vdd)+(out8>0.1*vdd)+(out9<0.9*vdd)
+ +(out10>0.1*vdd)+(out11<0.9*vdd)+(out12>0.1*vdd)+(out13<0.9*vdd)+(out14>0.1*vdd)
+ +(out15<0.9*vdd)+(out16>0.1*vdd)+(out17<0.9*vdd)+(out18>0.1*vdd)'

.end
