v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 80 0 0 {name=p3 lab=OUT}
C {ipin.sym} 40 120 0 0 {name=p4 lab=HYST[1:0]}
C {iopin.sym} 40 160 0 0 {name=p5 lab=FOLDP}
C {iopin.sym} 40 200 0 0 {name=p6 lab=FOLDN}
C {ipin.sym} 40 240 0 0 {name=p7 lab=NCAS}
C {ipin.sym} 40 280 0 0 {name=p8 lab=PCAS}
C {ipin.sym} 40 320 0 0 {name=p9 lab=PDAC}

T {decision from OUT} 360 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MLOWP L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMLOWPs lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=lMLOWPg lab=OUT}
C {lab_pin.sym} 420 30 0 1 {name=lMLOWPd lab=LOW}
N 420 0 520 0 {lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=lMLOWPb lab=VDD}
T {local inverter, OUT sees one gate} 600 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MLOWN L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=lMLOWNd lab=LOW}
C {lab_pin.sym} 380 140 0 0 {name=lMLOWNg lab=OUT}
C {lab_pin.sym} 420 170 0 1 {name=lMLOWNs lab=VSS}
N 420 140 520 140 {lab=VSS}
C {lab_pin.sym} 520 140 0 1 {name=lMLOWNb lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 400 280 0 0 {name=MHIGHP L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=lMHIGHPs lab=VDD}
C {lab_pin.sym} 380 280 0 0 {name=lMHIGHPg lab=LOW}
C {lab_pin.sym} 420 310 0 1 {name=lMHIGHPd lab=HIGH}
N 420 280 520 280 {lab=VDD}
C {lab_pin.sym} 520 280 0 1 {name=lMHIGHPb lab=VDD}
T {second inverter for the FOLDP side} 600 270 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MHIGHN L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=lMHIGHNd lab=HIGH}
C {lab_pin.sym} 380 420 0 0 {name=lMHIGHNg lab=LOW}
C {lab_pin.sym} 420 450 0 1 {name=lMHIGHNs lab=VSS}
N 420 420 520 420 {lab=VSS}
C {lab_pin.sym} 520 420 0 1 {name=lMHIGHNb lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 400 560 0 0 {name=MGNP1 L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=lMGNP1s lab=VDD}
C {lab_pin.sym} 380 560 0 0 {name=lMGNP1g lab=HIGH}
C {lab_pin.sym} 420 590 0 1 {name=lMGNP1d lab=GNM}
N 420 560 520 560 {lab=VDD}
C {lab_pin.sym} 520 560 0 1 {name=lMGNP1b lab=VDD}
T {NOR, pull FOLDN while OUT is low and a setting is on} 600 550 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MGNP0 L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=lMGNP0s lab=GNM}
C {lab_pin.sym} 380 700 0 0 {name=lMGNP0g lab=OFF}
C {lab_pin.sym} 420 730 0 1 {name=lMGNP0d lab=GN}
N 420 700 520 700 {lab=VDD}
C {lab_pin.sym} 520 700 0 1 {name=lMGNP0b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=MGNN1 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=lMGNN1d lab=GN}
C {lab_pin.sym} 380 840 0 0 {name=lMGNN1g lab=HIGH}
C {lab_pin.sym} 420 870 0 1 {name=lMGNN1s lab=VSS}
N 420 840 520 840 {lab=VSS}
C {lab_pin.sym} 520 840 0 1 {name=lMGNN1b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=MGNN0 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=lMGNN0d lab=GN}
C {lab_pin.sym} 380 980 0 0 {name=lMGNN0g lab=OFF}
C {lab_pin.sym} 420 1010 0 1 {name=lMGNN0s lab=VSS}
N 420 980 520 980 {lab=VSS}
C {lab_pin.sym} 520 980 0 1 {name=lMGNN0b lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=MGPP1 L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=lMGPP1s lab=VDD}
C {lab_pin.sym} 380 1120 0 0 {name=lMGPP1g lab=LOW}
C {lab_pin.sym} 420 1150 0 1 {name=lMGPP1d lab=GPM}
N 420 1120 520 1120 {lab=VDD}
C {lab_pin.sym} 520 1120 0 1 {name=lMGPP1b lab=VDD}
T {NOR, pull FOLDP while OUT is high and a setting is on} 600 1110 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 1260 0 0 {name=MGPP0 L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=lMGPP0s lab=GPM}
C {lab_pin.sym} 380 1260 0 0 {name=lMGPP0g lab=OFF}
C {lab_pin.sym} 420 1290 0 1 {name=lMGPP0d lab=GP}
N 420 1260 520 1260 {lab=VDD}
C {lab_pin.sym} 520 1260 0 1 {name=lMGPP0b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MGPN1 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=lMGPN1d lab=GP}
C {lab_pin.sym} 380 1400 0 0 {name=lMGPN1g lab=LOW}
C {lab_pin.sym} 420 1430 0 1 {name=lMGPN1s lab=VSS}
N 420 1400 520 1400 {lab=VSS}
C {lab_pin.sym} 520 1400 0 1 {name=lMGPN1b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 400 1540 0 0 {name=MGPN0 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1510 0 1 {name=lMGPN0d lab=GP}
C {lab_pin.sym} 380 1540 0 0 {name=lMGPN0g lab=OFF}
C {lab_pin.sym} 420 1570 0 1 {name=lMGPN0s lab=VSS}
N 420 1540 520 1540 {lab=VSS}
C {lab_pin.sym} 520 1540 0 1 {name=lMGPN0b lab=VSS}

T {setting decode} 1560 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MNORP1 L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMNORP1s lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=lMNORP1g lab=HYST[1]}
C {lab_pin.sym} 1620 30 0 1 {name=lMNORP1d lab=NORM}
N 1620 0 1720 0 {lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=lMNORP1b lab=VDD}
T {NOR, low for any setting but 00} 1800 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 140 0 0 {name=MNORP0 L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 110 0 1 {name=lMNORP0s lab=NORM}
C {lab_pin.sym} 1580 140 0 0 {name=lMNORP0g lab=HYST[0]}
C {lab_pin.sym} 1620 170 0 1 {name=lMNORP0d lab=OFF}
N 1620 140 1720 140 {lab=VDD}
C {lab_pin.sym} 1720 140 0 1 {name=lMNORP0b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1600 280 0 0 {name=MNORN1 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=lMNORN1d lab=OFF}
C {lab_pin.sym} 1580 280 0 0 {name=lMNORN1g lab=HYST[1]}
C {lab_pin.sym} 1620 310 0 1 {name=lMNORN1s lab=VSS}
N 1620 280 1720 280 {lab=VSS}
C {lab_pin.sym} 1720 280 0 1 {name=lMNORN1b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1600 420 0 0 {name=MNORN0 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=lMNORN0d lab=OFF}
C {lab_pin.sym} 1580 420 0 0 {name=lMNORN0g lab=HYST[0]}
C {lab_pin.sym} 1620 450 0 1 {name=lMNORN0s lab=VSS}
N 1620 420 1720 420 {lab=VSS}
C {lab_pin.sym} 1720 420 0 1 {name=lMNORN0b lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1600 560 0 0 {name=MONP L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=lMONPs lab=VDD}
C {lab_pin.sym} 1580 560 0 0 {name=lMONPg lab=OFF}
C {lab_pin.sym} 1620 590 0 1 {name=lMONPd lab=ON}
N 1620 560 1720 560 {lab=VDD}
C {lab_pin.sym} 1720 560 0 1 {name=lMONPb lab=VDD}
T {on for 01, 10 and 11} 1800 550 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MONN L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=lMONNd lab=ON}
C {lab_pin.sym} 1580 700 0 0 {name=lMONNg lab=OFF}
C {lab_pin.sym} 1620 730 0 1 {name=lMONNs lab=VSS}
N 1620 700 1720 700 {lab=VSS}
C {lab_pin.sym} 1720 700 0 1 {name=lMONNb lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1600 840 0 0 {name=MNANDP1 L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=lMNANDP1s lab=VDD}
C {lab_pin.sym} 1580 840 0 0 {name=lMNANDP1g lab=HYST[1]}
C {lab_pin.sym} 1620 870 0 1 {name=lMNANDP1d lab=FULLB}
N 1620 840 1720 840 {lab=VDD}
C {lab_pin.sym} 1720 840 0 1 {name=lMNANDP1b lab=VDD}
T {NAND, low for 11 only} 1800 830 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 980 0 0 {name=MNANDP0 L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 950 0 1 {name=lMNANDP0s lab=VDD}
C {lab_pin.sym} 1580 980 0 0 {name=lMNANDP0g lab=HYST[0]}
C {lab_pin.sym} 1620 1010 0 1 {name=lMNANDP0d lab=FULLB}
N 1620 980 1720 980 {lab=VDD}
C {lab_pin.sym} 1720 980 0 1 {name=lMNANDP0b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1600 1120 0 0 {name=MNANDN1 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1090 0 1 {name=lMNANDN1d lab=FULLB}
C {lab_pin.sym} 1580 1120 0 0 {name=lMNANDN1g lab=HYST[1]}
C {lab_pin.sym} 1620 1150 0 1 {name=lMNANDN1s lab=NANDM}
N 1620 1120 1720 1120 {lab=VSS}
C {lab_pin.sym} 1720 1120 0 1 {name=lMNANDN1b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1600 1260 0 0 {name=MNANDN0 L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=lMNANDN0d lab=NANDM}
C {lab_pin.sym} 1580 1260 0 0 {name=lMNANDN0g lab=HYST[0]}
C {lab_pin.sym} 1620 1290 0 1 {name=lMNANDN0s lab=VSS}
N 1620 1260 1720 1260 {lab=VSS}
C {lab_pin.sym} 1720 1260 0 1 {name=lMNANDN0b lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MFULLP L=0.26 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=lMFULLPs lab=VDD}
C {lab_pin.sym} 1580 1400 0 0 {name=lMFULLPg lab=FULLB}
C {lab_pin.sym} 1620 1430 0 1 {name=lMFULLPd lab=FULL}
N 1620 1400 1720 1400 {lab=VDD}
C {lab_pin.sym} 1720 1400 0 1 {name=lMFULLPb lab=VDD}
T {on for 11} 1800 1390 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 1540 0 0 {name=MFULLN L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 1 {name=lMFULLNd lab=FULL}
C {lab_pin.sym} 1580 1540 0 0 {name=lMFULLNg lab=FULLB}
C {lab_pin.sym} 1620 1570 0 1 {name=lMFULLNs lab=VSS}
N 1620 1540 1720 1540 {lab=VSS}
C {lab_pin.sym} 1720 1540 0 1 {name=lMFULLNb lab=VSS}

T {reference} 2760 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MUH L=12 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lMUHs lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=lMUHg lab=PDAC}
C {lab_pin.sym} 2820 30 0 1 {name=lMUHd lab=UH}
N 2820 0 2920 0 {lab=VDD}
C {lab_pin.sym} 2920 0 0 1 {name=lMUHb lab=VDD}
T {1 DAC base unit, 1.2/12, 86 nA fast and 6.4 nA low power at tt} 3000 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 140 0 0 {name=MKH L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 110 0 1 {name=lMKHs lab=UH}
C {lab_pin.sym} 2780 140 0 0 {name=lMKHg lab=PCAS}
C {lab_pin.sym} 2820 170 0 1 {name=lMKHd lab=KH}
N 2820 140 2920 140 {lab=VDD}
C {lab_pin.sym} 2920 140 0 1 {name=lMKHb lab=VDD}
T {cascode as on the DAC's half-step unit} 3000 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 280 0 0 {name=MENH L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 250 0 1 {name=lMENHd lab=NHYS}
C {lab_pin.sym} 2780 280 0 0 {name=lMENHg lab=ON}
C {lab_pin.sym} 2820 310 0 1 {name=lMENHs lab=KH}
N 2820 280 2920 280 {lab=VSS}
C {lab_pin.sym} 2920 280 0 1 {name=lMENHb lab=VSS}
T {feeds the reference while any setting is on} 3000 270 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=MDH L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=lMDHd lab=KH}
C {lab_pin.sym} 2780 420 0 0 {name=lMDHg lab=OFF}
C {lab_pin.sym} 2820 450 0 1 {name=lMDHs lab=VSS}
N 2820 420 2920 420 {lab=VSS}
C {lab_pin.sym} 2920 420 0 1 {name=lMDHb lab=VSS}
T {dumps the unit at 00, so PDAC's load never changes} 3000 410 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 560 0 0 {name=MOFFH L=0.26 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 530 0 1 {name=lMOFFHd lab=NHYS}
C {lab_pin.sym} 2780 560 0 0 {name=lMOFFHg lab=OFF}
C {lab_pin.sym} 2820 590 0 1 {name=lMOFFHs lab=VSS}
N 2820 560 2920 560 {lab=VSS}
C {lab_pin.sym} 2920 560 0 1 {name=lMOFFHb lab=VSS}
T {holds every pull unit off at 00} 3000 550 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MCH L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=lMCHd lab=NHYS}
C {lab_pin.sym} 2780 700 0 0 {name=lMCHg lab=NCAS}
C {lab_pin.sym} 2820 730 0 1 {name=lMCHs lab=XH}
N 2820 700 2920 700 {lab=VSS}
C {lab_pin.sym} 2920 700 0 1 {name=lMCHb lab=VSS}
T {as long as the folding cascodes, so the reference Vds sits near the folding node} 3000 690 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=MRH L=12 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=lMRHd lab=XH}
C {lab_pin.sym} 2780 840 0 0 {name=lMRHg lab=NHYS}
C {lab_pin.sym} 2820 870 0 1 {name=lMRHs lab=VSS}
N 2820 840 2920 840 {lab=VSS}
C {lab_pin.sym} 2920 840 0 1 {name=lMRHb lab=VSS}
T {unit, 0.42/12: 140 mV overdrive at ss_cold in fast mode} 3000 830 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 980 0 0 {name=MRHD L=12 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 950 0 1 {name=lMRHDd lab=XH}
C {lab_pin.sym} 2780 980 0 0 {name=lMRHDg lab=VSS}
C {lab_pin.sym} 2820 1010 0 1 {name=lMRHDs lab=VSS}
N 2820 980 2920 980 {lab=VSS}
C {lab_pin.sym} 2920 980 0 1 {name=lMRHDb lab=VSS}
T {tied-off unit that shares the reference's drain in the row} 3000 970 0 0 0.25 0.25 {}

T {pull units} 3960 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MG1 L=12 W=2.52 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=lMG1d lab=G1}
C {lab_pin.sym} 3980 0 0 0 {name=lMG1g lab=NHYS}
C {lab_pin.sym} 4020 30 0 1 {name=lMG1s lab=VSS}
N 4020 0 4120 0 {lab=VSS}
C {lab_pin.sym} 4120 0 0 1 {name=lMG1b lab=VSS}
T {6 units, on for 01, 10 and 11} 4200 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 4000 140 0 0 {name=MG2 L=12 W=2.52 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 110 0 1 {name=lMG2d lab=G2}
C {lab_pin.sym} 3980 140 0 0 {name=lMG2g lab=NHYS}
C {lab_pin.sym} 4020 170 0 1 {name=lMG2s lab=VSS}
N 4020 140 4120 140 {lab=VSS}
C {lab_pin.sym} 4120 140 0 1 {name=lMG2b lab=VSS}
T {6 units, on for 10 and 11} 4200 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 4000 280 0 0 {name=MG3 L=12 W=5.04 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 250 0 1 {name=lMG3d lab=G3}
C {lab_pin.sym} 3980 280 0 0 {name=lMG3g lab=NHYS}
C {lab_pin.sym} 4020 310 0 1 {name=lMG3s lab=VSS}
N 4020 280 4120 280 {lab=VSS}
C {lab_pin.sym} 4120 280 0 1 {name=lMG3b lab=VSS}
T {12 units, on for 11} 4200 270 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 4000 420 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 390 0 1 {name=lMS1d lab=G1}
C {lab_pin.sym} 3980 420 0 0 {name=lMS1g lab=ON}
C {lab_pin.sym} 4020 450 0 1 {name=lMS1s lab=PULL}
N 4020 420 4120 420 {lab=VSS}
C {lab_pin.sym} 4120 420 0 1 {name=lMS1b lab=VSS}
T {group switches, a few mV at 1 uA} 4200 410 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 4000 560 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 530 0 1 {name=lMS2d lab=G2}
C {lab_pin.sym} 3980 560 0 0 {name=lMS2g lab=HYST[1]}
C {lab_pin.sym} 4020 590 0 1 {name=lMS2s lab=PULL}
N 4020 560 4120 560 {lab=VSS}
C {lab_pin.sym} 4120 560 0 1 {name=lMS2b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 4000 700 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 670 0 1 {name=lMS3d lab=G3}
C {lab_pin.sym} 3980 700 0 0 {name=lMS3g lab=FULL}
C {lab_pin.sym} 4020 730 0 1 {name=lMS3s lab=PULL}
N 4020 700 4120 700 {lab=VSS}
C {lab_pin.sym} 4120 700 0 1 {name=lMS3b lab=VSS}

T {steering} 5160 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=MSTN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 1 {name=lMSTNd lab=FOLDN}
C {lab_pin.sym} 5180 0 0 0 {name=lMSTNg lab=GN}
C {lab_pin.sym} 5220 30 0 1 {name=lMSTNs lab=PULL}
N 5220 0 5320 0 {lab=VSS}
C {lab_pin.sym} 5320 0 0 1 {name=lMSTNb lab=VSS}
T {pulls FOLDN while OUT is low, which raises the trip point} 5400 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 5200 140 0 0 {name=MSTP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 110 0 1 {name=lMSTPd lab=FOLDP}
C {lab_pin.sym} 5180 140 0 0 {name=lMSTPg lab=GP}
C {lab_pin.sym} 5220 170 0 1 {name=lMSTPs lab=PULL}
N 5220 140 5320 140 {lab=VSS}
C {lab_pin.sym} 5320 140 0 1 {name=lMSTPb lab=VSS}
T {pulls FOLDP while OUT is high, which lowers it; both off at 00} 5400 130 0 0 0.25 0.25 {}
