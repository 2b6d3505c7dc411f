* sizing-rule test: a NOR and a NAND of logic inputs drive the switches of a unit
.include header.spice
.option num_threads=1

.subckt cell vdd vss en sel nb out1 out2
xnp1 norm en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 nor sel norm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 nor en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn2 nor sel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xap1 nand en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap2 nand sel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan1 nand en andm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan2 andm sel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 out1 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The NOR is low, so its switch is off; the NAND is high and pulls the
* unit's gate line to vss. Its length would fail the mirror if either gate
* output were not taken as logic.
xs1 gl nor nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 gl nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 out2 gl vss vss sky130_fd_pr__nfet_01v8 L=3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

vdd vdd 0 1.8
ven en 0 1.8
vsel sel 0 0
inb vdd nb 10u
vout1 out1 0 0.75
vout2 out2 0 0.75
xdut vdd 0 en sel nb out1 out2 cell

.control
op
listing expand > listing.txt
set altshow
show m : vds vgs vth vdsat id gm > op.txt
.endc
.end
