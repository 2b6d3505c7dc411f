* sizing-rule test: logic-driven switches, a switched-in unit, a disabled unit and an off clamp
.include header.spice
.option num_threads=1

.subckt cell vdd vss en nb out1 out2 out3 cout
xi1 enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 out1 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit switched in: en passes nb to its gate line
xs1 gl en nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 gl enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 out2 gl vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit switched off: en pulls its gate line to vss. Its length would fail the
* mirror if the off switch xs4 were taken as on.
xs3 gd en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 gd enb nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 out3 gd vss vss sky130_fd_pr__nfet_01v8 L=3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp on a mirror drain with 30 mV across it, so it would be taken for a
* cascode and fail the saturation margin if it were not recognised
xc1 cout cout out1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vdd vdd 0 1.8
ven en 0 1.8
inb vdd nb 10u
vout1 out1 0 0.75
vout2 out2 0 0.75
vout3 out3 0 0.75
vcout cout 0 0.78
xdut vdd 0 en nb out1 out2 out3 cout cell

.control
op
listing expand > listing.txt
set altshow
show m : vds vgs vth vdsat id gm > op.txt
.endc
.end
