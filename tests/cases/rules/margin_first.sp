* sizing-rule test: least saturation margin on the reference xm1, first in op.txt and first checked
.include header.spice
.option num_threads=1

* ngspice writes op.txt in reverse instance order.
.subckt cell vdd vss iref outa outb
xma outa iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb outb iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

vdd vdd 0 1.8
iref vdd iref 10u
vouta outa 0 0.80
voutb outb 0 0.85
xdut vdd 0 iref outa outb cell

.control
op
listing expand > listing.txt
set altshow
show m : vds vgs vth vdsat id gm > op.txt
.endc
.end
