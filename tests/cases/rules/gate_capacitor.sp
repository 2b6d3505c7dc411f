* sizing-rule test: PMOS mirror with a MOS capacitor on its gate net
.include header.spice
.option num_threads=1

.subckt cell vdd vss out
xm1 g g vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 out g vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1 vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
iref g vss 5u
.ends

vdd vdd 0 1.8
vout out 0 0.6
xdut vdd 0 out cell

.control
op
listing expand > listing.txt
set altshow
show m : vds vgs vth vdsat id gm > op.txt
.endc
.end
