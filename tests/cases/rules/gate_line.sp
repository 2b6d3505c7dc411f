* sizing-rule test: low-voltage cascode NMOS reference with a level resistor, and a filter to its outputs' gate line
.include header.spice
.option num_threads=1

.subckt bank vdd vss iref out1 out2
* reference: the level resistor carries the branch current and lifts the cascode gate
xlevel iref nref vss sky130_fd_pr__res_high_po W=0.35 L=400 mult=1
xrc nref iref nr vss sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr1 nr nref vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* filter between the reference and the outputs' gate line, no DC current
xfilter nref nline vss sky130_fd_pr__res_high_po W=0.35 L=50 mult=1
cline nline vss 1p

* outputs, cascoded from the level resistor's top
xo1 n1 nline vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo1c out1 iref n1 vss sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xo2 n2 nline vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo2c out2 iref n2 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends

vdd vdd 0 1.8
iref vdd iref 1u
vout1 out1 0 0.9
vout2 out2 0 0.9
xdut vdd 0 iref out1 out2 bank

.control
op
listing expand > listing.txt
set altshow
show m : vds vgs vth vdsat id gm > op.txt
.endc
.end
