v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 80 0 0 {name=p3 lab=TRIM[4:0]}
C {ipin.sym} 40 120 0 0 {name=p4 lab=CENTER}
C {iopin.sym} 40 160 0 0 {name=p5 lab=FOLDP}
C {iopin.sym} 40 200 0 0 {name=p6 lab=FOLDN}
C {ipin.sym} 40 240 0 0 {name=p7 lab=PDAC}
C {ipin.sym} 40 280 0 0 {name=p8 lab=PCAS}

T {local inverters} 360 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MIB0P L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMIB0Ps lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=lMIB0Pg lab=TRIM[0]}
C {lab_pin.sym} 420 30 0 1 {name=lMIB0Pd lab=B0B}
N 420 0 520 0 {lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=lMIB0Pb lab=VDD}
T {local inverter for steering} 600 -10 0 0 0.25 0.25 {}
N 420 30 420 110 {lab=B0B}

C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MIB0N L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=lMIB0Ng lab=TRIM[0]}
C {lab_pin.sym} 420 170 0 1 {name=lMIB0Ns lab=VSS}
N 420 140 520 140 {lab=VSS}
C {lab_pin.sym} 520 140 0 1 {name=lMIB0Nb lab=VSS}
T {local inverter for steering} 600 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MIB1P L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=lMIB1Ps lab=VDD}
C {lab_pin.sym} 380 320 0 0 {name=lMIB1Pg lab=TRIM[1]}
C {lab_pin.sym} 420 350 0 1 {name=lMIB1Pd lab=B1B}
N 420 320 520 320 {lab=VDD}
C {lab_pin.sym} 520 320 0 1 {name=lMIB1Pb lab=VDD}
T {local inverter for steering} 600 310 0 0 0.25 0.25 {}
N 420 350 420 430 {lab=B1B}

C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=MIB1N L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 460 0 0 {name=lMIB1Ng lab=TRIM[1]}
C {lab_pin.sym} 420 490 0 1 {name=lMIB1Ns lab=VSS}
N 420 460 520 460 {lab=VSS}
C {lab_pin.sym} 520 460 0 1 {name=lMIB1Nb lab=VSS}
T {local inverter for steering} 600 450 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MIB2P L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=lMIB2Ps lab=VDD}
C {lab_pin.sym} 380 640 0 0 {name=lMIB2Pg lab=TRIM[2]}
C {lab_pin.sym} 420 670 0 1 {name=lMIB2Pd lab=B2B}
N 420 640 520 640 {lab=VDD}
C {lab_pin.sym} 520 640 0 1 {name=lMIB2Pb lab=VDD}
T {local inverter for steering} 600 630 0 0 0.25 0.25 {}
N 420 670 420 750 {lab=B2B}

C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MIB2N L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 780 0 0 {name=lMIB2Ng lab=TRIM[2]}
C {lab_pin.sym} 420 810 0 1 {name=lMIB2Ns lab=VSS}
N 420 780 520 780 {lab=VSS}
C {lab_pin.sym} 520 780 0 1 {name=lMIB2Nb lab=VSS}
T {local inverter for steering} 600 770 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MIB3P L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lMIB3Ps lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=lMIB3Pg lab=TRIM[3]}
C {lab_pin.sym} 1020 30 0 1 {name=lMIB3Pd lab=B3B}
N 1020 0 1120 0 {lab=VDD}
C {lab_pin.sym} 1120 0 0 1 {name=lMIB3Pb lab=VDD}
T {local inverter for steering} 1200 -10 0 0 0.25 0.25 {}
N 1020 30 1020 110 {lab=B3B}

C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MIB3N L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=lMIB3Ng lab=TRIM[3]}
C {lab_pin.sym} 1020 170 0 1 {name=lMIB3Ns lab=VSS}
N 1020 140 1120 140 {lab=VSS}
C {lab_pin.sym} 1120 140 0 1 {name=lMIB3Nb lab=VSS}
T {local inverter for steering} 1200 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MISP L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=lMISPs lab=VDD}
C {lab_pin.sym} 980 320 0 0 {name=lMISPg lab=TRIM[4]}
C {lab_pin.sym} 1020 350 0 1 {name=lMISPd lab=SB}
N 1020 320 1120 320 {lab=VDD}
C {lab_pin.sym} 1120 320 0 1 {name=lMISPb lab=VDD}
T {local inverter for steering} 1200 310 0 0 0.25 0.25 {}
N 1020 350 1020 430 {lab=SB}

C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=MISN L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 460 0 0 {name=lMISNg lab=TRIM[4]}
C {lab_pin.sym} 1020 490 0 1 {name=lMISNs lab=VSS}
N 1020 460 1120 460 {lab=VSS}
C {lab_pin.sym} 1120 460 0 1 {name=lMISNb lab=VSS}
T {local inverter for steering} 1200 450 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MICP L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=lMICPs lab=VDD}
C {lab_pin.sym} 980 640 0 0 {name=lMICPg lab=CENTER}
C {lab_pin.sym} 1020 670 0 1 {name=lMICPd lab=CB}
N 1020 640 1120 640 {lab=VDD}
C {lab_pin.sym} 1120 640 0 1 {name=lMICPb lab=VDD}
T {local inverter for steering} 1200 630 0 0 0.25 0.25 {}
N 1020 670 1020 750 {lab=CB}

C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=MICN L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 780 0 0 {name=lMICNg lab=CENTER}
C {lab_pin.sym} 1020 810 0 1 {name=lMICNs lab=VSS}
N 1020 780 1120 780 {lab=VSS}
C {lab_pin.sym} 1120 780 0 1 {name=lMICNb lab=VSS}
T {local inverter for steering} 1200 770 0 0 0.25 0.25 {}

T {half-step slice} 1560 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MUC L=12 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMUCs lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=lMUCg lab=PDAC}
C {lab_pin.sym} 1620 30 0 1 {name=lMUCd lab=UC}
N 1620 0 1720 0 {lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=lMUCb lab=VDD}
T {1 unit, 1.2/12, 86 nA fast and 6.4 nA low power at tt} 1800 -10 0 0 0.25 0.25 {}
N 1620 30 1620 110 {lab=UC}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 140 0 0 {name=MKC L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 140 0 0 {name=lMKCg lab=PCAS}
C {lab_pin.sym} 1620 170 0 1 {name=lMKCd lab=KC}
N 1620 140 1720 140 {lab=VDD}
C {lab_pin.sym} 1720 140 0 1 {name=lMKCb lab=VDD}
T {cascode holds the unit Vds} 1800 130 0 0 0.25 0.25 {}
N 1620 170 1620 250 {lab=KC}

C {sky130_fd_pr/nfet_01v8.sym} 1600 280 0 0 {name=MSC L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 280 0 0 {name=lMSCg lab=CENTER}
C {lab_pin.sym} 1620 310 0 1 {name=lMSCs lab=SC}
N 1620 280 1720 280 {lab=VSS}
C {lab_pin.sym} 1720 280 0 1 {name=lMSCb lab=VSS}
T {steers to the sign switches} 1800 270 0 0 0.25 0.25 {}
N 1620 310 1620 390 {lab=SC}

C {sky130_fd_pr/nfet_01v8.sym} 1600 420 0 0 {name=MPC L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 420 0 0 {name=lMPCg lab=TRIM[4]}
C {lab_pin.sym} 1620 450 0 1 {name=lMPCs lab=FOLDP}
N 1620 420 1720 420 {lab=VSS}
C {lab_pin.sym} 1720 420 0 1 {name=lMPCb lab=VSS}
T {into FOLDP on a negative sign} 1800 410 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 560 0 0 {name=MNC L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=lMNCd lab=SC}
C {lab_pin.sym} 1580 560 0 0 {name=lMNCg lab=SB}
C {lab_pin.sym} 1620 590 0 1 {name=lMNCs lab=FOLDN}
N 1620 560 1720 560 {lab=VSS}
C {lab_pin.sym} 1720 560 0 1 {name=lMNCb lab=VSS}
T {into FOLDN on a positive sign} 1800 550 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MDC L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=lMDCd lab=KC}
C {lab_pin.sym} 1580 720 0 0 {name=lMDCg lab=CB}
C {lab_pin.sym} 1620 750 0 1 {name=lMDCs lab=DUMP}
N 1620 720 1720 720 {lab=VSS}
C {lab_pin.sym} 1720 720 0 1 {name=lMDCb lab=VSS}
T {dumps when not selected} 1800 710 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 860 0 0 {name=MUCD L=12 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=lMUCDs lab=VDD}
C {lab_pin.sym} 1580 860 0 0 {name=lMUCDg lab=VDD}
C {lab_pin.sym} 1620 890 0 1 {name=lMUCDd lab=UC}
N 1620 860 1720 860 {lab=VDD}
C {lab_pin.sym} 1720 860 0 1 {name=lMUCDb lab=VDD}
T {tied-off unit that shares the half-step unit's drain in the row} 1800 850 0 0 0.25 0.25 {}

T {slice 0} 2160 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MUB0 L=12 W=2.4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=lMUB0s lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=lMUB0g lab=PDAC}
C {lab_pin.sym} 2220 30 0 1 {name=lMUB0d lab=UB0}
N 2220 0 2320 0 {lab=VDD}
C {lab_pin.sym} 2320 0 0 1 {name=lMUB0b lab=VDD}
T {2 units, 1.2/12 each} 2400 -10 0 0 0.25 0.25 {}
N 2220 30 2220 110 {lab=UB0}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 140 0 0 {name=MKB0 L=1 W=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 140 0 0 {name=lMKB0g lab=PCAS}
C {lab_pin.sym} 2220 170 0 1 {name=lMKB0d lab=KB0}
N 2220 140 2320 140 {lab=VDD}
C {lab_pin.sym} 2320 140 0 1 {name=lMKB0b lab=VDD}
T {cascode holds the unit Vds} 2400 130 0 0 0.25 0.25 {}
N 2220 170 2220 250 {lab=KB0}

C {sky130_fd_pr/nfet_01v8.sym} 2200 280 0 0 {name=MSB0 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 280 0 0 {name=lMSB0g lab=TRIM[0]}
C {lab_pin.sym} 2220 310 0 1 {name=lMSB0s lab=SB0}
N 2220 280 2320 280 {lab=VSS}
C {lab_pin.sym} 2320 280 0 1 {name=lMSB0b lab=VSS}
T {steers to the sign switches} 2400 270 0 0 0.25 0.25 {}
N 2220 310 2220 390 {lab=SB0}

C {sky130_fd_pr/nfet_01v8.sym} 2200 420 0 0 {name=MPB0 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 420 0 0 {name=lMPB0g lab=SB}
C {lab_pin.sym} 2220 450 0 1 {name=lMPB0s lab=FOLDP}
N 2220 420 2320 420 {lab=VSS}
C {lab_pin.sym} 2320 420 0 1 {name=lMPB0b lab=VSS}
T {positive code into FOLDP} 2400 410 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 560 0 0 {name=MNB0 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 530 0 1 {name=lMNB0d lab=SB0}
C {lab_pin.sym} 2180 560 0 0 {name=lMNB0g lab=TRIM[4]}
C {lab_pin.sym} 2220 590 0 1 {name=lMNB0s lab=FOLDN}
N 2220 560 2320 560 {lab=VSS}
C {lab_pin.sym} 2320 560 0 1 {name=lMNB0b lab=VSS}
T {negative code into FOLDN} 2400 550 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=MDB0 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 690 0 1 {name=lMDB0d lab=KB0}
C {lab_pin.sym} 2180 720 0 0 {name=lMDB0g lab=B0B}
C {lab_pin.sym} 2220 750 0 1 {name=lMDB0s lab=DUMP}
N 2220 720 2320 720 {lab=VSS}
C {lab_pin.sym} 2320 720 0 1 {name=lMDB0b lab=VSS}
T {dumps when not selected} 2400 710 0 0 0.25 0.25 {}

T {slice 1} 2760 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MUB1 L=12 W=4.8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lMUB1s lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=lMUB1g lab=PDAC}
C {lab_pin.sym} 2820 30 0 1 {name=lMUB1d lab=UB1}
N 2820 0 2920 0 {lab=VDD}
C {lab_pin.sym} 2920 0 0 1 {name=lMUB1b lab=VDD}
T {4 units, 1.2/12 each} 3000 -10 0 0 0.25 0.25 {}
N 2820 30 2820 110 {lab=UB1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 140 0 0 {name=MKB1 L=1 W=1.39 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 140 0 0 {name=lMKB1g lab=PCAS}
C {lab_pin.sym} 2820 170 0 1 {name=lMKB1d lab=KB1}
N 2820 140 2920 140 {lab=VDD}
C {lab_pin.sym} 2920 140 0 1 {name=lMKB1b lab=VDD}
T {cascode holds the unit Vds} 3000 130 0 0 0.25 0.25 {}
N 2820 170 2820 250 {lab=KB1}

C {sky130_fd_pr/nfet_01v8.sym} 2800 280 0 0 {name=MSB1 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 280 0 0 {name=lMSB1g lab=TRIM[1]}
C {lab_pin.sym} 2820 310 0 1 {name=lMSB1s lab=SB1}
N 2820 280 2920 280 {lab=VSS}
C {lab_pin.sym} 2920 280 0 1 {name=lMSB1b lab=VSS}
T {steers to the sign switches} 3000 270 0 0 0.25 0.25 {}
N 2820 310 2820 390 {lab=SB1}

C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=MPB1 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 420 0 0 {name=lMPB1g lab=SB}
C {lab_pin.sym} 2820 450 0 1 {name=lMPB1s lab=FOLDP}
N 2820 420 2920 420 {lab=VSS}
C {lab_pin.sym} 2920 420 0 1 {name=lMPB1b lab=VSS}
T {positive code into FOLDP} 3000 410 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 560 0 0 {name=MNB1 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 530 0 1 {name=lMNB1d lab=SB1}
C {lab_pin.sym} 2780 560 0 0 {name=lMNB1g lab=TRIM[4]}
C {lab_pin.sym} 2820 590 0 1 {name=lMNB1s lab=FOLDN}
N 2820 560 2920 560 {lab=VSS}
C {lab_pin.sym} 2920 560 0 1 {name=lMNB1b lab=VSS}
T {negative code into FOLDN} 3000 550 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 720 0 0 {name=MDB1 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 690 0 1 {name=lMDB1d lab=KB1}
C {lab_pin.sym} 2780 720 0 0 {name=lMDB1g lab=B1B}
C {lab_pin.sym} 2820 750 0 1 {name=lMDB1s lab=DUMP}
N 2820 720 2920 720 {lab=VSS}
C {lab_pin.sym} 2920 720 0 1 {name=lMDB1b lab=VSS}
T {dumps when not selected} 3000 710 0 0 0.25 0.25 {}

T {slice 2} 3360 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MUB2 L=12 W=9.6 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=lMUB2s lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=lMUB2g lab=PDAC}
C {lab_pin.sym} 3420 30 0 1 {name=lMUB2d lab=UB2}
N 3420 0 3520 0 {lab=VDD}
C {lab_pin.sym} 3520 0 0 1 {name=lMUB2b lab=VDD}
T {8 units, 1.2/12 each} 3600 -10 0 0 0.25 0.25 {}
N 3420 30 3420 110 {lab=UB2}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 140 0 0 {name=MKB2 L=1 W=2.78 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 140 0 0 {name=lMKB2g lab=PCAS}
C {lab_pin.sym} 3420 170 0 1 {name=lMKB2d lab=KB2}
N 3420 140 3520 140 {lab=VDD}
C {lab_pin.sym} 3520 140 0 1 {name=lMKB2b lab=VDD}
T {cascode holds the unit Vds} 3600 130 0 0 0.25 0.25 {}
N 3420 170 3420 250 {lab=KB2}

C {sky130_fd_pr/nfet_01v8.sym} 3400 280 0 0 {name=MSB2 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 280 0 0 {name=lMSB2g lab=TRIM[2]}
C {lab_pin.sym} 3420 310 0 1 {name=lMSB2s lab=SB2}
N 3420 280 3520 280 {lab=VSS}
C {lab_pin.sym} 3520 280 0 1 {name=lMSB2b lab=VSS}
T {steers to the sign switches} 3600 270 0 0 0.25 0.25 {}
N 3420 310 3420 390 {lab=SB2}

C {sky130_fd_pr/nfet_01v8.sym} 3400 420 0 0 {name=MPB2 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 420 0 0 {name=lMPB2g lab=SB}
C {lab_pin.sym} 3420 450 0 1 {name=lMPB2s lab=FOLDP}
N 3420 420 3520 420 {lab=VSS}
C {lab_pin.sym} 3520 420 0 1 {name=lMPB2b lab=VSS}
T {positive code into FOLDP} 3600 410 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 3400 560 0 0 {name=MNB2 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 530 0 1 {name=lMNB2d lab=SB2}
C {lab_pin.sym} 3380 560 0 0 {name=lMNB2g lab=TRIM[4]}
C {lab_pin.sym} 3420 590 0 1 {name=lMNB2s lab=FOLDN}
N 3420 560 3520 560 {lab=VSS}
C {lab_pin.sym} 3520 560 0 1 {name=lMNB2b lab=VSS}
T {negative code into FOLDN} 3600 550 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 3400 720 0 0 {name=MDB2 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 690 0 1 {name=lMDB2d lab=KB2}
C {lab_pin.sym} 3380 720 0 0 {name=lMDB2g lab=B2B}
C {lab_pin.sym} 3420 750 0 1 {name=lMDB2s lab=DUMP}
N 3420 720 3520 720 {lab=VSS}
C {lab_pin.sym} 3520 720 0 1 {name=lMDB2b lab=VSS}
T {dumps when not selected} 3600 710 0 0 0.25 0.25 {}

T {slice 3} 3960 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MUB3 L=12 W=19.2 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=lMUB3s lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=lMUB3g lab=PDAC}
C {lab_pin.sym} 4020 30 0 1 {name=lMUB3d lab=UB3}
N 4020 0 4120 0 {lab=VDD}
C {lab_pin.sym} 4120 0 0 1 {name=lMUB3b lab=VDD}
T {16 units, 1.2/12 each} 4200 -10 0 0 0.25 0.25 {}
N 4020 30 4020 110 {lab=UB3}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 140 0 0 {name=MKB3 L=1 W=5.57 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3980 140 0 0 {name=lMKB3g lab=PCAS}
C {lab_pin.sym} 4020 170 0 1 {name=lMKB3d lab=KB3}
N 4020 140 4120 140 {lab=VDD}
C {lab_pin.sym} 4120 140 0 1 {name=lMKB3b lab=VDD}
T {cascode holds the unit Vds} 4200 130 0 0 0.25 0.25 {}
N 4020 170 4020 250 {lab=KB3}

C {sky130_fd_pr/nfet_01v8.sym} 4000 280 0 0 {name=MSB3 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 280 0 0 {name=lMSB3g lab=TRIM[3]}
C {lab_pin.sym} 4020 310 0 1 {name=lMSB3s lab=SB3}
N 4020 280 4120 280 {lab=VSS}
C {lab_pin.sym} 4120 280 0 1 {name=lMSB3b lab=VSS}
T {steers to the sign switches} 4200 270 0 0 0.25 0.25 {}
N 4020 310 4020 390 {lab=SB3}

C {sky130_fd_pr/nfet_01v8.sym} 4000 420 0 0 {name=MPB3 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 420 0 0 {name=lMPB3g lab=SB}
C {lab_pin.sym} 4020 450 0 1 {name=lMPB3s lab=FOLDP}
N 4020 420 4120 420 {lab=VSS}
C {lab_pin.sym} 4120 420 0 1 {name=lMPB3b lab=VSS}
T {positive code into FOLDP} 4200 410 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 4000 560 0 0 {name=MNB3 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 530 0 1 {name=lMNB3d lab=SB3}
C {lab_pin.sym} 3980 560 0 0 {name=lMNB3g lab=TRIM[4]}
C {lab_pin.sym} 4020 590 0 1 {name=lMNB3s lab=FOLDN}
N 4020 560 4120 560 {lab=VSS}
C {lab_pin.sym} 4120 560 0 1 {name=lMNB3b lab=VSS}
T {negative code into FOLDN} 4200 550 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 4000 720 0 0 {name=MDB3 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 690 0 1 {name=lMDB3d lab=KB3}
C {lab_pin.sym} 3980 720 0 0 {name=lMDB3g lab=B3B}
C {lab_pin.sym} 4020 750 0 1 {name=lMDB3s lab=DUMP}
N 4020 720 4120 720 {lab=VSS}
C {lab_pin.sym} 4120 720 0 1 {name=lMDB3b lab=VSS}
T {dumps when not selected} 4200 710 0 0 0.25 0.25 {}

T {dump node} 4560 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 0 0 0 {name=MDUMP L=0.5 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=lMDUMPd lab=DUMP}
C {lab_pin.sym} 4580 0 0 0 {name=lMDUMPg lab=DUMP}
C {lab_pin.sym} 4620 30 0 1 {name=lMDUMPs lab=VSS}
N 4620 0 4720 0 {lab=VSS}
C {lab_pin.sym} 4720 0 0 1 {name=lMDUMPb lab=VSS}
T {holds DUMP at 0.26 to 0.52 V} 4800 -10 0 0 0.25 0.25 {}
