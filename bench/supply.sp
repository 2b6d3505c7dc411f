* supply: mean VDD current with OUT low and with OUT high
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast=1 cm=0.3
.param unit={fast > 0.5 ? 1u : 20u}

* the comparator comes first, so each sample draws its mismatch as in every other bench
xdut vdd 0 inp inn ibias fast trim4 trim3 trim2 trim1 trim0 center out comparator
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

* -100 mV for 4 units, then +100 mV for 4 units
vinn innsrc 0 {cm}
vinp inpsrc 0 pwl(0 {cm-0.1} {4*unit} {cm-0.1} {4*unit+1n} {cm+0.1})
rinn innsrc inn 1k
rinp inpsrc inp 1k


.tran {unit/200} {8*unit}

* means over the second half of each state
.meas tran idd_low avg i(vdd) from={2*unit} to={4*unit}
.meas tran idd_high avg i(vdd) from={6*unit} to={8*unit}
.meas tran out_low find v(out) at={3.9*unit}
.meas tran out_high find v(out) at={7.9*unit}
* both output states must be reached, or the figure is void (a division by zero)
.meas tran idd_ua param='-min(idd_low, idd_high)*1e6/((out_low < 0.1*vdd)*(out_high > 0.9*vdd))'

.end
