* sizing-rule test: one common-source NMOS, which forms no mirror, cascode or pair
.include header.spice
.option num_threads=1

.subckt cell vdd vss in out
xm1 out in vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

vdd vdd 0 1.8
vin in 0 0.7
vout out 0 0.9
xdut vdd 0 in out cell

.control
op
listing expand > listing.txt
set altshow
show m : vds vgs vth vdsat id gm > op.txt
.endc
.end
