* sizing-rule test: simple NMOS mirror in weak inversion, below the fast-mode overdrive bound
.include header.spice
.option num_threads=1

.subckt cell vdd vss iref out
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 out iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

vdd vdd 0 1.8
iref vdd iref 0.5u
vout out 0 0.55
xdut vdd 0 iref out cell

.control
op
listing expand > listing.txt
set altshow
show m : vds vgs vth vdsat id gm > op.txt
.endc
.end
