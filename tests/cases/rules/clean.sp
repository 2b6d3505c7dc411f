* sizing-rule test: wide-swing cascode mirror, cascode group and PMOS pair
.include header.spice
.option num_threads=1

.subckt cell vdd vss iref ncas out inp inn outp outn tail
xm1 n1 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 iref ncas n1 vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 n3 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 out ncas n3 vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 outn inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

vdd vdd 0 1.8
iref vdd iref 10u
vncas ncas 0 1.2
vout out 0 0.9
vinp inp 0 0.5
vinn inn 0 0.5
voutp outp 0 0.2
voutn outn 0 0.2
itail vdd tail 10u
xdut vdd 0 iref ncas out inp inn outp outn tail cell

.control
op
listing expand > listing.txt
set altshow
show m : vds vgs vth vdsat id gm > op.txt
* the same table without altshow, which the checker must refuse
unset altshow
show m : vds vgs vth vdsat id gm > op_table.txt
.endc
.end
