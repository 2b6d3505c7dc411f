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
T {sets the threshold, pulls MID down} 600 410 0 0 0.25 0.25 {}

T {starved Schmitt trigger} 1060 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MSTARVE2 L=2 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=lMSTARVE2s lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=lMSTARVE2g lab=PBIAS}
C {lab_pin.sym} 1120 30 0 1 {name=lMSTARVE2d lab=STARVE2}
N 1120 0 1220 0 {lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=lMSTARVE2b lab=VDD}
T {one PBIAS unit, 1.0 uA fast and 50 nA low power at the trip point} 1300 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 140 0 0 {name=MSTARVE2C L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=lMSTARVE2Cs lab=STARVE2}
C {lab_pin.sym} 1080 140 0 0 {name=lMSTARVE2Cg lab=PCAS}
C {lab_pin.sym} 1120 170 0 1 {name=lMSTARVE2Cd lab=STARVEC2}
N 1120 140 1220 140 {lab=VDD}
C {lab_pin.sym} 1220 140 0 1 {name=lMSTARVE2Cb lab=VDD}
T {one cascode unit, as above the first inverter} 1300 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 280 0 0 {name=MSCHP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 250 0 1 {name=lMSCHPs lab=STARVEC2}
C {lab_pin.sym} 1080 280 0 0 {name=lMSCHPg lab=MID}
C {lab_pin.sym} 1120 310 0 1 {name=lMSCHPd lab=SCH}
N 1120 280 1220 280 {lab=VDD}
C {lab_pin.sym} 1220 280 0 1 {name=lMSCHPb lab=VDD}
T {small regular-Vt gate on MID, off at the trip point} 1300 270 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 420 0 0 {name=MSCHN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=lMSCHNs lab=VSS}
C {lab_pin.sym} 1080 420 0 0 {name=lMSCHNg lab=MID}
C {lab_pin.sym} 1120 390 0 1 {name=lMSCHNd lab=SCH}
N 1120 420 1220 420 {lab=VSS}
C {lab_pin.sym} 1220 420 0 1 {name=lMSCHNb lab=VSS}
T {sinks one unit with MID near 0.5 V, the upper switching point} 1300 410 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 560 0 0 {name=MSCHFB L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 530 0 1 {name=lMSCHFBs lab=STARVEC2}
C {lab_pin.sym} 1080 560 0 0 {name=lMSCHFBg lab=SCH}
C {lab_pin.sym} 1120 590 0 1 {name=lMSCHFBd lab=FB}
N 1120 560 1220 560 {lab=VDD}
C {lab_pin.sym} 1220 560 0 1 {name=lMSCHFBb lab=VDD}
T {feedback: takes the unit to VSS while SCH is low (1.0 uA fast, 50 nA low power at the trip point), which lowers the lower switching point} 1300 550 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 700 0 0 {name=MSCHEN L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 730 0 1 {name=lMSCHENs lab=VSS}
C {lab_pin.sym} 1080 700 0 0 {name=lMSCHENg lab=IN}
C {lab_pin.sym} 1120 670 0 1 {name=lMSCHENd lab=FB}
N 1120 700 1220 700 {lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=lMSCHENb lab=VSS}
T {copy of MINV1N: passes the unit near the trip point and cuts it with MID at VDD} 1300 690 0 0 0.25 0.25 {}

T {unstarved output chain} 2960 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 0 0 0 {name=MBUF1P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=lMBUF1Ps lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=lMBUF1Pg lab=SCH}
C {lab_pin.sym} 3020 30 0 1 {name=lMBUF1Pd lab=BUF1}
N 3020 0 3120 0 {lab=VDD}
C {lab_pin.sym} 3120 0 0 1 {name=lMBUF1Pb lab=VDD}
T {high Vt as in the kit cells: a 0.15 um regular PMOS leaks 50 nA/um at ff_hot} 3200 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 3000 140 0 0 {name=MBUF1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=lMBUF1Ns lab=VSS}
C {lab_pin.sym} 2980 140 0 0 {name=lMBUF1Ng lab=SCH}
C {lab_pin.sym} 3020 110 0 1 {name=lMBUF1Nd lab=BUF1}
N 3020 140 3120 140 {lab=VSS}
C {lab_pin.sym} 3120 140 0 1 {name=lMBUF1Nb lab=VSS}
T {smallest load on SCH, low threshold} 3200 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 280 0 0 {name=MBUF2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3020 250 0 1 {name=lMBUF2Ps lab=VDD}
C {lab_pin.sym} 2980 280 0 0 {name=lMBUF2Pg lab=BUF1}
C {lab_pin.sym} 3020 310 0 1 {name=lMBUF2Pd lab=BUF2}
N 3020 280 3120 280 {lab=VDD}
C {lab_pin.sym} 3120 280 0 1 {name=lMBUF2Pb lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3000 420 0 0 {name=MBUF2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 450 0 1 {name=lMBUF2Ns lab=VSS}
C {lab_pin.sym} 2980 420 0 0 {name=lMBUF2Ng lab=BUF1}
C {lab_pin.sym} 3020 390 0 1 {name=lMBUF2Nd lab=BUF2}
N 3020 420 3120 420 {lab=VSS}
C {lab_pin.sym} 3120 420 0 1 {name=lMBUF2Nb lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 560 0 0 {name=MBUF3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3020 530 0 1 {name=lMBUF3Ps lab=VDD}
C {lab_pin.sym} 2980 560 0 0 {name=lMBUF3Pg lab=BUF2}
C {lab_pin.sym} 3020 590 0 1 {name=lMBUF3Pd lab=BUF3}
N 3020 560 3120 560 {lab=VDD}
C {lab_pin.sym} 3120 560 0 1 {name=lMBUF3Pb lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MBUF3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 730 0 1 {name=lMBUF3Ns lab=VSS}
C {lab_pin.sym} 2980 700 0 0 {name=lMBUF3Ng lab=BUF2}
C {lab_pin.sym} 3020 670 0 1 {name=lMBUF3Nd lab=BUF3}
N 3020 700 3120 700 {lab=VSS}
C {lab_pin.sym} 3120 700 0 1 {name=lMBUF3Nb lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 840 0 0 {name=MBUF4P L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3020 810 0 1 {name=lMBUF4Ps lab=VDD}
C {lab_pin.sym} 2980 840 0 0 {name=lMBUF4Pg lab=BUF3}
C {lab_pin.sym} 3020 870 0 1 {name=lMBUF4Pd lab=OUT}
N 3020 840 3120 840 {lab=VDD}
C {lab_pin.sym} 3120 840 0 1 {name=lMBUF4Pb lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3000 980 0 0 {name=MBUF4N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1010 0 1 {name=lMBUF4Ns lab=VSS}
C {lab_pin.sym} 2980 980 0 0 {name=lMBUF4Ng lab=BUF3}
C {lab_pin.sym} 3020 950 0 1 {name=lMBUF4Nd lab=OUT}
N 3020 980 3120 980 {lab=VSS}
C {lab_pin.sym} 3120 980 0 1 {name=lMBUF4Nb lab=VSS}
T {drives one kit buffer and 20 fF within 0.5 ns} 3200 970 0 0 0.25 0.25 {}
