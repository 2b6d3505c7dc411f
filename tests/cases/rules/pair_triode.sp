* sizing-rule test: PMOS pair whose drains sit too close to its source
.include header.spice
.option num_threads=1

.subckt cell vdd vss inp inn outp outn tail
xp1 outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 outn inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

vdd vdd 0 1.8
vinp inp 0 0.5
vinn inn 0 0.5
voutp outp 0 1.15
voutn outn 0 1.15
itail vdd tail 10u
xdut vdd 0 inp inn outp outn tail cell

.control
op
listing expand > listing.txt
set altshow
show m : vds vgs vth vdsat id gm > op.txt
.endc
.end
