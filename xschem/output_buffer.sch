v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 80 0 0 {name=p3 lab=IN}
C {opin.sym} 40 120 0 0 {name=p4 lab=OUT}
C {ipin.sym} 40 160 0 0 {name=p5 lab=PBIAS}
C {ipin.sym} 40 200 0 0 {name=p6 lab=PCAS}

T {starved first inverter} 360 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MSTARVE L=2 W=5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMSTARVEs lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=lMSTARVEg lab=PBIAS}
C {lab_pin.sym} 420 30 0 1 {name=lMSTARVEd lab=STARVE}
N 420 0 520 0 {lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=lMSTARVEb lab=VDD}
T {2 uA, below the second-stage current} 600 -10 0 0 0.25 0.25 {}
N 420 30 420 110 {lab=STARVE}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 140 0 0 {name=MSTARVEC L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=lMSTARVECg lab=PCAS}
C {lab_pin.sym} 420 170 0 1 {name=lMSTARVECd lab=STARVEC}
N 420 140 520 140 {lab=VDD}
C {lab_pin.sym} 520 140 0 1 {name=lMSTARVECb lab=VDD}
T {cascode holds the bank Vds} 600 130 0 0 0.25 0.25 {}
N 420 170 420 250 {lab=STARVEC}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 280 0 0 {name=MINV1P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=lMINV1Pg lab=IN}
C {lab_pin.sym} 420 310 0 1 {name=lMINV1Pd lab=MID}
N 420 280 520 280 {lab=VDD}
C {lab_pin.sym} 520 280 0 1 {name=lMINV1Pb lab=VDD}
T {wide low Vt for ss_cold headroom} 600 270 0 0 0.25 0.25 {}
N 420 310 420 390 {lab=MID}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 420 0 0 {name=MINV1N L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 420 0 0 {name=lMINV1Ng lab=IN}
C {lab_pin.sym} 420 450 0 1 {name=lMINV1Ns lab=VSS}
N 420 420 520 420 {lab=VSS}
C {lab_pin.sym} 520 420 0 1 {name=lMINV1Nb lab=VSS}
T {sets the threshold, pulls down the wide output gate} 600 410 0 0 0.25 0.25 {}

T {starved output inverter} 1060 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MSTARVE2 L=2 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=lMSTARVE2s lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=lMSTARVE2g lab=PBIAS}
C {lab_pin.sym} 1120 30 0 1 {name=lMSTARVE2d lab=STARVE2}
N 1120 0 1220 0 {lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=lMSTARVE2b lab=VDD}
T {one unit caps the crowbar current at the trip point} 1300 -10 0 0 0.25 0.25 {}
N 1120 30 1120 110 {lab=STARVE2}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 140 0 0 {name=MSTARVE2C L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 140 0 0 {name=lMSTARVE2Cg lab=PCAS}
C {lab_pin.sym} 1120 170 0 1 {name=lMSTARVE2Cd lab=STARVEC2}
N 1120 140 1220 140 {lab=VDD}
C {lab_pin.sym} 1220 140 0 1 {name=lMSTARVE2Cb lab=VDD}
T {one cascode unit, as above the first inverter} 1300 130 0 0 0.25 0.25 {}
N 1120 170 1120 250 {lab=STARVEC2}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 280 0 0 {name=MINV2P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 280 0 0 {name=lMINV2Pg lab=MID}
C {lab_pin.sym} 1120 310 0 1 {name=lMINV2Pd lab=OUT}
N 1120 280 1220 280 {lab=STARVEC2}
C {lab_pin.sym} 1220 280 0 1 {name=lMINV2Pb lab=STARVEC2}
T {wide low Vt in its own well for ss_cold headroom} 1300 270 0 0 0.25 0.25 {}
N 1120 310 1120 390 {lab=OUT}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 420 0 0 {name=MINV2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 420 0 0 {name=lMINV2Ng lab=MID}
C {lab_pin.sym} 1120 450 0 1 {name=lMINV2Ns lab=VSS}
N 1120 420 1220 420 {lab=VSS}
C {lab_pin.sym} 1220 420 0 1 {name=lMINV2Nb lab=VSS}
T {low Vt holds OUT low against one unit} 1300 410 0 0 0.25 0.25 {}
