v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 80 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} 40 120 0 0 {name=p4 lab=FAST}
C {opin.sym} 40 160 0 0 {name=p5 lab=NBIAS}
C {opin.sym} 40 200 0 0 {name=p6 lab=NCAS}
C {opin.sym} 40 240 0 0 {name=p7 lab=PBIAS}
C {opin.sym} 40 280 0 0 {name=p8 lab=PCAS}
C {opin.sym} 40 320 0 0 {name=p9 lab=PDAC}

T {mode inverter} 360 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MFASTP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMFASTPs lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=lMFASTPg lab=FAST}
C {lab_pin.sym} 420 30 0 1 {name=lMFASTPd lab=FASTB}
N 420 0 520 0 {lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=lMFASTPb lab=VDD}
T {minimum inverter for switch gates} 600 -10 0 0 0.25 0.25 {}
N 420 30 420 110 {lab=FASTB}

C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MFASTN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=lMFASTNg lab=FAST}
C {lab_pin.sym} 420 170 0 1 {name=lMFASTNs lab=VSS}
N 420 140 520 140 {lab=VSS}
C {lab_pin.sym} 520 140 0 1 {name=lMFASTNb lab=VSS}
T {minimum inverter for switch gates} 600 130 0 0 0.25 0.25 {}

T {low-power switches} 360 220 0 0 0.4 0.4 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=MSWBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=lMSWBNd lab=NBREF}
C {lab_pin.sym} 380 340 0 0 {name=lMSWBNg lab=FASTB}
C {lab_pin.sym} 420 370 0 1 {name=lMSWBNs lab=NBSW}
N 420 340 520 340 {lab=VSS}
C {lab_pin.sym} 520 340 0 1 {name=lMSWBNb lab=VSS}
T {passes NBREF in low power} 600 330 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MSWBP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=lMSWBPs lab=NBSW}
C {lab_pin.sym} 380 480 0 0 {name=lMSWBPg lab=FAST}
C {lab_pin.sym} 420 510 0 1 {name=lMSWBPd lab=NBREF}
N 420 480 520 480 {lab=VDD}
C {lab_pin.sym} 520 480 0 1 {name=lMSWBPb lab=VDD}
T {passes NBREF in low power} 600 470 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=MSWBD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=lMSWBDd lab=NBSW}
C {lab_pin.sym} 380 620 0 0 {name=lMSWBDg lab=FAST}
C {lab_pin.sym} 420 650 0 1 {name=lMSWBDs lab=VSS}
N 420 620 520 620 {lab=VSS}
C {lab_pin.sym} 520 620 0 1 {name=lMSWBDb lab=VSS}
T {switched units off in fast mode} 600 610 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 400 800 2 0 {name=RLVLS W=0.35 L=53.75 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=lRLVLSm lab=LVLM}
C {lab_pin.sym} 400 830 0 1 {name=lRLVLSp lab=NBREF}
N 420 800 520 800 {lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=lRLVLSb lab=VSS}
T {last quarter of the lift, shorted in low power, where the folding node sits lower} 600 790 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MSWLN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=lMSWLNd lab=LVLM}
C {lab_pin.sym} 380 960 0 0 {name=lMSWLNg lab=FASTB}
C {lab_pin.sym} 420 990 0 1 {name=lMSWLNs lab=NBREF}
N 420 960 520 960 {lab=VSS}
C {lab_pin.sym} 520 960 0 1 {name=lMSWLNb lab=VSS}
T {2 um keeps it under 3 kOhm at ss_cold, where a PMOS at 0.6 V would not conduct} 600 950 0 0 0.25 0.25 {}

T {reference unit} 960 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/res_high_po.sym} 1020 0 2 0 {name=RLVL W=0.35 L=161.25 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lRLVLm lab=IBIAS}
C {lab_pin.sym} 1020 30 0 1 {name=lRLVLp lab=LVLM}
N 1040 0 1120 0 {lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=lRLVLb lab=VSS}
T {with RLVLS, 200 kOhm lifts the cascode gate in fast mode} 1200 -10 0 0 0.25 0.25 {}
C {lab_pin.sym} 1020 110 0 1 {name=lMREFC1d lab=NBREF}

C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MREFC1 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=lMREFC1g lab=IBIAS}
C {lab_pin.sym} 1020 170 0 1 {name=lMREFC1s lab=REF1}
N 1020 140 1120 140 {lab=VSS}
C {lab_pin.sym} 1120 140 0 1 {name=lMREFC1b lab=VSS}
T {unit cascode, 2.5 um per uA} 1200 130 0 0 0.25 0.25 {}
N 1020 170 1020 250 {lab=REF1}

C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=MREF1 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 280 0 0 {name=lMREF1g lab=NBREF}
C {lab_pin.sym} 1020 310 0 1 {name=lMREF1s lab=VSS}
N 1020 280 1120 280 {lab=VSS}
C {lab_pin.sym} 1120 280 0 1 {name=lMREF1b lab=VSS}
T {unit, 1 uA fast, 50 nA low power} 1200 270 0 0 0.25 0.25 {}

T {switched units, on in low power only} 1560 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MREFC2 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMREFC2d lab=NBREF}
C {lab_pin.sym} 1580 0 0 0 {name=lMREFC2g lab=IBIAS}
C {lab_pin.sym} 1620 30 0 1 {name=lMREFC2s lab=REF2}
N 1620 0 1720 0 {lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=lMREFC2b lab=VSS}
T {cascode held on IBIAS in both modes, so a mode change shares no charge with IBIAS} 1800 -10 0 0 0.25 0.25 {}
N 1620 30 1620 110 {lab=REF2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 140 0 0 {name=MREF2 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 140 0 0 {name=lMREF2g lab=NBSW}
C {lab_pin.sym} 1620 170 0 1 {name=lMREF2s lab=VSS}
N 1620 140 1720 140 {lab=VSS}
C {lab_pin.sym} 1720 140 0 1 {name=lMREF2b lab=VSS}
T {switched unit} 1800 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MREFC3 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=lMREFC3d lab=NBREF}
C {lab_pin.sym} 1580 320 0 0 {name=lMREFC3g lab=IBIAS}
C {lab_pin.sym} 1620 350 0 1 {name=lMREFC3s lab=REF3}
N 1620 320 1720 320 {lab=VSS}
C {lab_pin.sym} 1720 320 0 1 {name=lMREFC3b lab=VSS}
T {unit cascode on IBIAS} 1800 310 0 0 0.25 0.25 {}
N 1620 350 1620 430 {lab=REF3}
C {sky130_fd_pr/nfet_01v8.sym} 1600 460 0 0 {name=MREF3 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 460 0 0 {name=lMREF3g lab=NBSW}
C {lab_pin.sym} 1620 490 0 1 {name=lMREF3s lab=VSS}
N 1620 460 1720 460 {lab=VSS}
C {lab_pin.sym} 1720 460 0 1 {name=lMREF3b lab=VSS}
T {switched unit} 1800 450 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=MREFC4 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=lMREFC4d lab=NBREF}
C {lab_pin.sym} 1580 640 0 0 {name=lMREFC4g lab=IBIAS}
C {lab_pin.sym} 1620 670 0 1 {name=lMREFC4s lab=REF4}
N 1620 640 1720 640 {lab=VSS}
C {lab_pin.sym} 1720 640 0 1 {name=lMREFC4b lab=VSS}
T {unit cascode on IBIAS} 1800 630 0 0 0.25 0.25 {}
N 1620 670 1620 750 {lab=REF4}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=MREF4 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 780 0 0 {name=lMREF4g lab=NBSW}
C {lab_pin.sym} 1620 810 0 1 {name=lMREF4s lab=VSS}
N 1620 780 1720 780 {lab=VSS}
C {lab_pin.sym} 1720 780 0 1 {name=lMREF4b lab=VSS}
T {switched unit} 1800 770 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MREFC5 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=lMREFC5d lab=NBREF}
C {lab_pin.sym} 1580 960 0 0 {name=lMREFC5g lab=IBIAS}
C {lab_pin.sym} 1620 990 0 1 {name=lMREFC5s lab=REF5}
N 1620 960 1720 960 {lab=VSS}
C {lab_pin.sym} 1720 960 0 1 {name=lMREFC5b lab=VSS}
T {unit cascode on IBIAS} 1800 950 0 0 0.25 0.25 {}
N 1620 990 1620 1070 {lab=REF5}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MREF5 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1100 0 0 {name=lMREF5g lab=NBSW}
C {lab_pin.sym} 1620 1130 0 1 {name=lMREF5s lab=VSS}
N 1620 1100 1720 1100 {lab=VSS}
C {lab_pin.sym} 1720 1100 0 1 {name=lMREF5b lab=VSS}
T {switched unit} 1800 1090 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MREFC6 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=lMREFC6d lab=NBREF}
C {lab_pin.sym} 2180 0 0 0 {name=lMREFC6g lab=IBIAS}
C {lab_pin.sym} 2220 30 0 1 {name=lMREFC6s lab=REF6}
N 2220 0 2320 0 {lab=VSS}
C {lab_pin.sym} 2320 0 0 1 {name=lMREFC6b lab=VSS}
T {unit cascode on IBIAS} 2400 -10 0 0 0.25 0.25 {}
N 2220 30 2220 110 {lab=REF6}
C {sky130_fd_pr/nfet_01v8.sym} 2200 140 0 0 {name=MREF6 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 140 0 0 {name=lMREF6g lab=NBSW}
C {lab_pin.sym} 2220 170 0 1 {name=lMREF6s lab=VSS}
N 2220 140 2320 140 {lab=VSS}
C {lab_pin.sym} 2320 140 0 1 {name=lMREF6b lab=VSS}
T {switched unit} 2400 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=MREFC7 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 290 0 1 {name=lMREFC7d lab=NBREF}
C {lab_pin.sym} 2180 320 0 0 {name=lMREFC7g lab=IBIAS}
C {lab_pin.sym} 2220 350 0 1 {name=lMREFC7s lab=REF7}
N 2220 320 2320 320 {lab=VSS}
C {lab_pin.sym} 2320 320 0 1 {name=lMREFC7b lab=VSS}
T {unit cascode on IBIAS} 2400 310 0 0 0.25 0.25 {}
N 2220 350 2220 430 {lab=REF7}
C {sky130_fd_pr/nfet_01v8.sym} 2200 460 0 0 {name=MREF7 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 460 0 0 {name=lMREF7g lab=NBSW}
C {lab_pin.sym} 2220 490 0 1 {name=lMREF7s lab=VSS}
N 2220 460 2320 460 {lab=VSS}
C {lab_pin.sym} 2320 460 0 1 {name=lMREF7b lab=VSS}
T {switched unit} 2400 450 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 640 0 0 {name=MREFC8 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 610 0 1 {name=lMREFC8d lab=NBREF}
C {lab_pin.sym} 2180 640 0 0 {name=lMREFC8g lab=IBIAS}
C {lab_pin.sym} 2220 670 0 1 {name=lMREFC8s lab=REF8}
N 2220 640 2320 640 {lab=VSS}
C {lab_pin.sym} 2320 640 0 1 {name=lMREFC8b lab=VSS}
T {unit cascode on IBIAS} 2400 630 0 0 0.25 0.25 {}
N 2220 670 2220 750 {lab=REF8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 780 0 0 {name=MREF8 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 780 0 0 {name=lMREF8g lab=NBSW}
C {lab_pin.sym} 2220 810 0 1 {name=lMREF8s lab=VSS}
N 2220 780 2320 780 {lab=VSS}
C {lab_pin.sym} 2320 780 0 1 {name=lMREF8b lab=VSS}
T {switched unit} 2400 770 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 960 0 0 {name=MREFC9 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=lMREFC9d lab=NBREF}
C {lab_pin.sym} 2180 960 0 0 {name=lMREFC9g lab=IBIAS}
C {lab_pin.sym} 2220 990 0 1 {name=lMREFC9s lab=REF9}
N 2220 960 2320 960 {lab=VSS}
C {lab_pin.sym} 2320 960 0 1 {name=lMREFC9b lab=VSS}
T {unit cascode on IBIAS} 2400 950 0 0 0.25 0.25 {}
N 2220 990 2220 1070 {lab=REF9}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1100 0 0 {name=MREF9 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1100 0 0 {name=lMREF9g lab=NBSW}
C {lab_pin.sym} 2220 1130 0 1 {name=lMREF9s lab=VSS}
N 2220 1100 2320 1100 {lab=VSS}
C {lab_pin.sym} 2320 1100 0 1 {name=lMREF9b lab=VSS}
T {switched unit} 2400 1090 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MREFC10 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lMREFC10d lab=NBREF}
C {lab_pin.sym} 2780 0 0 0 {name=lMREFC10g lab=IBIAS}
C {lab_pin.sym} 2820 30 0 1 {name=lMREFC10s lab=REF10}
N 2820 0 2920 0 {lab=VSS}
C {lab_pin.sym} 2920 0 0 1 {name=lMREFC10b lab=VSS}
T {unit cascode on IBIAS} 3000 -10 0 0 0.25 0.25 {}
N 2820 30 2820 110 {lab=REF10}
C {sky130_fd_pr/nfet_01v8.sym} 2800 140 0 0 {name=MREF10 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 140 0 0 {name=lMREF10g lab=NBSW}
C {lab_pin.sym} 2820 170 0 1 {name=lMREF10s lab=VSS}
N 2820 140 2920 140 {lab=VSS}
C {lab_pin.sym} 2920 140 0 1 {name=lMREF10b lab=VSS}
T {switched unit} 3000 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MREFC11 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=lMREFC11d lab=NBREF}
C {lab_pin.sym} 2780 320 0 0 {name=lMREFC11g lab=IBIAS}
C {lab_pin.sym} 2820 350 0 1 {name=lMREFC11s lab=REF11}
N 2820 320 2920 320 {lab=VSS}
C {lab_pin.sym} 2920 320 0 1 {name=lMREFC11b lab=VSS}
T {unit cascode on IBIAS} 3000 310 0 0 0.25 0.25 {}
N 2820 350 2820 430 {lab=REF11}
C {sky130_fd_pr/nfet_01v8.sym} 2800 460 0 0 {name=MREF11 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 460 0 0 {name=lMREF11g lab=NBSW}
C {lab_pin.sym} 2820 490 0 1 {name=lMREF11s lab=VSS}
N 2820 460 2920 460 {lab=VSS}
C {lab_pin.sym} 2920 460 0 1 {name=lMREF11b lab=VSS}
T {switched unit} 3000 450 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MREFC12 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=lMREFC12d lab=NBREF}
C {lab_pin.sym} 2780 640 0 0 {name=lMREFC12g lab=IBIAS}
C {lab_pin.sym} 2820 670 0 1 {name=lMREFC12s lab=REF12}
N 2820 640 2920 640 {lab=VSS}
C {lab_pin.sym} 2920 640 0 1 {name=lMREFC12b lab=VSS}
T {unit cascode on IBIAS} 3000 630 0 0 0.25 0.25 {}
N 2820 670 2820 750 {lab=REF12}
C {sky130_fd_pr/nfet_01v8.sym} 2800 780 0 0 {name=MREF12 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 780 0 0 {name=lMREF12g lab=NBSW}
C {lab_pin.sym} 2820 810 0 1 {name=lMREF12s lab=VSS}
N 2820 780 2920 780 {lab=VSS}
C {lab_pin.sym} 2920 780 0 1 {name=lMREF12b lab=VSS}
T {switched unit} 3000 770 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 960 0 0 {name=MREFC13 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=lMREFC13d lab=NBREF}
C {lab_pin.sym} 2780 960 0 0 {name=lMREFC13g lab=IBIAS}
C {lab_pin.sym} 2820 990 0 1 {name=lMREFC13s lab=REF13}
N 2820 960 2920 960 {lab=VSS}
C {lab_pin.sym} 2920 960 0 1 {name=lMREFC13b lab=VSS}
T {unit cascode on IBIAS} 3000 950 0 0 0.25 0.25 {}
N 2820 990 2820 1070 {lab=REF13}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=MREF13 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 1100 0 0 {name=lMREF13g lab=NBSW}
C {lab_pin.sym} 2820 1130 0 1 {name=lMREF13s lab=VSS}
N 2820 1100 2920 1100 {lab=VSS}
C {lab_pin.sym} 2920 1100 0 1 {name=lMREF13b lab=VSS}
T {switched unit} 3000 1090 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MREFC14 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=lMREFC14d lab=NBREF}
C {lab_pin.sym} 3380 0 0 0 {name=lMREFC14g lab=IBIAS}
C {lab_pin.sym} 3420 30 0 1 {name=lMREFC14s lab=REF14}
N 3420 0 3520 0 {lab=VSS}
C {lab_pin.sym} 3520 0 0 1 {name=lMREFC14b lab=VSS}
T {unit cascode on IBIAS} 3600 -10 0 0 0.25 0.25 {}
N 3420 30 3420 110 {lab=REF14}
C {sky130_fd_pr/nfet_01v8.sym} 3400 140 0 0 {name=MREF14 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 140 0 0 {name=lMREF14g lab=NBSW}
C {lab_pin.sym} 3420 170 0 1 {name=lMREF14s lab=VSS}
N 3420 140 3520 140 {lab=VSS}
C {lab_pin.sym} 3520 140 0 1 {name=lMREF14b lab=VSS}
T {switched unit} 3600 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 3400 320 0 0 {name=MREFC15 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 290 0 1 {name=lMREFC15d lab=NBREF}
C {lab_pin.sym} 3380 320 0 0 {name=lMREFC15g lab=IBIAS}
C {lab_pin.sym} 3420 350 0 1 {name=lMREFC15s lab=REF15}
N 3420 320 3520 320 {lab=VSS}
C {lab_pin.sym} 3520 320 0 1 {name=lMREFC15b lab=VSS}
T {unit cascode on IBIAS} 3600 310 0 0 0.25 0.25 {}
N 3420 350 3420 430 {lab=REF15}
C {sky130_fd_pr/nfet_01v8.sym} 3400 460 0 0 {name=MREF15 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 460 0 0 {name=lMREF15g lab=NBSW}
C {lab_pin.sym} 3420 490 0 1 {name=lMREF15s lab=VSS}
N 3420 460 3520 460 {lab=VSS}
C {lab_pin.sym} 3520 460 0 1 {name=lMREF15b lab=VSS}
T {switched unit} 3600 450 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 3400 640 0 0 {name=MREFC16 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 610 0 1 {name=lMREFC16d lab=NBREF}
C {lab_pin.sym} 3380 640 0 0 {name=lMREFC16g lab=IBIAS}
C {lab_pin.sym} 3420 670 0 1 {name=lMREFC16s lab=REF16}
N 3420 640 3520 640 {lab=VSS}
C {lab_pin.sym} 3520 640 0 1 {name=lMREFC16b lab=VSS}
T {unit cascode on IBIAS} 3600 630 0 0 0.25 0.25 {}
N 3420 670 3420 750 {lab=REF16}
C {sky130_fd_pr/nfet_01v8.sym} 3400 780 0 0 {name=MREF16 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 780 0 0 {name=lMREF16g lab=NBSW}
C {lab_pin.sym} 3420 810 0 1 {name=lMREF16s lab=VSS}
N 3420 780 3520 780 {lab=VSS}
C {lab_pin.sym} 3520 780 0 1 {name=lMREF16b lab=VSS}
T {switched unit} 3600 770 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 3400 960 0 0 {name=MREFC17 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 930 0 1 {name=lMREFC17d lab=NBREF}
C {lab_pin.sym} 3380 960 0 0 {name=lMREFC17g lab=IBIAS}
C {lab_pin.sym} 3420 990 0 1 {name=lMREFC17s lab=REF17}
N 3420 960 3520 960 {lab=VSS}
C {lab_pin.sym} 3520 960 0 1 {name=lMREFC17b lab=VSS}
T {unit cascode on IBIAS} 3600 950 0 0 0.25 0.25 {}
N 3420 990 3420 1070 {lab=REF17}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1100 0 0 {name=MREF17 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1100 0 0 {name=lMREF17g lab=NBSW}
C {lab_pin.sym} 3420 1130 0 1 {name=lMREF17s lab=VSS}
N 3420 1100 3520 1100 {lab=VSS}
C {lab_pin.sym} 3520 1100 0 1 {name=lMREF17b lab=VSS}
T {switched unit} 3600 1090 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MREFC18 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=lMREFC18d lab=NBREF}
C {lab_pin.sym} 3980 0 0 0 {name=lMREFC18g lab=IBIAS}
C {lab_pin.sym} 4020 30 0 1 {name=lMREFC18s lab=REF18}
N 4020 0 4120 0 {lab=VSS}
C {lab_pin.sym} 4120 0 0 1 {name=lMREFC18b lab=VSS}
T {unit cascode on IBIAS} 4200 -10 0 0 0.25 0.25 {}
N 4020 30 4020 110 {lab=REF18}
C {sky130_fd_pr/nfet_01v8.sym} 4000 140 0 0 {name=MREF18 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 140 0 0 {name=lMREF18g lab=NBSW}
C {lab_pin.sym} 4020 170 0 1 {name=lMREF18s lab=VSS}
N 4020 140 4120 140 {lab=VSS}
C {lab_pin.sym} 4120 140 0 1 {name=lMREF18b lab=VSS}
T {switched unit} 4200 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 4000 320 0 0 {name=MREFC19 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 290 0 1 {name=lMREFC19d lab=NBREF}
C {lab_pin.sym} 3980 320 0 0 {name=lMREFC19g lab=IBIAS}
C {lab_pin.sym} 4020 350 0 1 {name=lMREFC19s lab=REF19}
N 4020 320 4120 320 {lab=VSS}
C {lab_pin.sym} 4120 320 0 1 {name=lMREFC19b lab=VSS}
T {unit cascode on IBIAS} 4200 310 0 0 0.25 0.25 {}
N 4020 350 4020 430 {lab=REF19}
C {sky130_fd_pr/nfet_01v8.sym} 4000 460 0 0 {name=MREF19 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 460 0 0 {name=lMREF19g lab=NBSW}
C {lab_pin.sym} 4020 490 0 1 {name=lMREF19s lab=VSS}
N 4020 460 4120 460 {lab=VSS}
C {lab_pin.sym} 4120 460 0 1 {name=lMREF19b lab=VSS}
T {switched unit} 4200 450 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 4000 640 0 0 {name=MREFC20 L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 610 0 1 {name=lMREFC20d lab=NBREF}
C {lab_pin.sym} 3980 640 0 0 {name=lMREFC20g lab=IBIAS}
C {lab_pin.sym} 4020 670 0 1 {name=lMREFC20s lab=REF20}
N 4020 640 4120 640 {lab=VSS}
C {lab_pin.sym} 4120 640 0 1 {name=lMREFC20b lab=VSS}
T {unit cascode on IBIAS} 4200 630 0 0 0.25 0.25 {}
N 4020 670 4020 750 {lab=REF20}
C {sky130_fd_pr/nfet_01v8.sym} 4000 780 0 0 {name=MREF20 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 780 0 0 {name=lMREF20g lab=NBSW}
C {lab_pin.sym} 4020 810 0 1 {name=lMREF20s lab=VSS}
N 4020 780 4120 780 {lab=VSS}
C {lab_pin.sym} 4120 780 0 1 {name=lMREF20b lab=VSS}
T {switched unit} 4200 770 0 0 0.25 0.25 {}

T {PMOS reference} 4560 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=MPREF L=2 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=lMPREFs lab=VDD}
C {lab_pin.sym} 4580 0 0 0 {name=lMPREFg lab=PBIAS}
C {lab_pin.sym} 4620 30 0 1 {name=lMPREFd lab=PREF}
N 4620 0 4720 0 {lab=VDD}
C {lab_pin.sym} 4720 0 0 1 {name=lMPREFb lab=VDD}
T {2.5/2 per uA, regular Vt} 4800 -10 0 0 0.25 0.25 {}
N 4620 30 4620 110 {lab=PREF}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 140 0 0 {name=MPREFC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4580 140 0 0 {name=lMPREFCg lab=PCAS}
C {lab_pin.sym} 4620 170 0 1 {name=lMPREFCd lab=PBIAS}
N 4620 140 4720 140 {lab=VDD}
C {lab_pin.sym} 4720 140 0 1 {name=lMPREFCb lab=VDD}
T {PMOS cascode, 4 um per uA} 4800 130 0 0 0.25 0.25 {}
N 4620 170 4620 250 {lab=PBIAS}

C {sky130_fd_pr/nfet_01v8.sym} 4600 280 0 0 {name=MSNKPC L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 280 0 0 {name=lMSNKPCg lab=IBIAS}
C {lab_pin.sym} 4620 310 0 1 {name=lMSNKPCs lab=SNKP}
N 4620 280 4720 280 {lab=VSS}
C {lab_pin.sym} 4720 280 0 1 {name=lMSNKPCb lab=VSS}
T {cascode from the reference gate} 4800 270 0 0 0.25 0.25 {}
N 4620 310 4620 390 {lab=SNKP}

C {sky130_fd_pr/nfet_01v8.sym} 4600 420 0 0 {name=MSNKP L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 420 0 0 {name=lMSNKPg lab=NBIAS}
C {lab_pin.sym} 4620 450 0 1 {name=lMSNKPs lab=VSS}
N 4620 420 4720 420 {lab=VSS}
C {lab_pin.sym} 4720 420 0 1 {name=lMSNKPb lab=VSS}
T {1 unit for the PMOS reference, 1.0 uA fast and 50 nA low power, the same density as every PBIAS copy} 4800 410 0 0 0.25 0.25 {}

T {PCAS stack} 5160 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 0 0 0 {name=MPCB L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 1 {name=lMPCBs lab=VDD}
C {lab_pin.sym} 5180 0 0 0 {name=lMPCBg lab=PCAS}
C {lab_pin.sym} 5220 30 0 1 {name=lMPCBd lab=PCX}
N 5220 0 5320 0 {lab=VDD}
C {lab_pin.sym} 5320 0 0 1 {name=lMPCBb lab=VDD}
T {triode bottom, sets the low-power folding node} 5400 -10 0 0 0.25 0.25 {}
N 5220 30 5220 110 {lab=PCX}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 140 0 0 {name=MPCT L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 140 0 0 {name=lMPCTg lab=PCAS}
C {lab_pin.sym} 5220 170 0 1 {name=lMPCTd lab=PCAS}
N 5220 140 5320 140 {lab=VDD}
C {lab_pin.sym} 5320 140 0 1 {name=lMPCTb lab=VDD}
T {copy of a PMOS cascode} 5400 130 0 0 0.25 0.25 {}
N 5220 170 5220 250 {lab=PCAS}

C {sky130_fd_pr/nfet_01v8.sym} 5200 280 0 0 {name=MSNKCC L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 280 0 0 {name=lMSNKCCg lab=IBIAS}
C {lab_pin.sym} 5220 310 0 1 {name=lMSNKCCs lab=SNKC}
N 5220 280 5320 280 {lab=VSS}
C {lab_pin.sym} 5320 280 0 1 {name=lMSNKCCb lab=VSS}
T {cascode from the reference gate} 5400 270 0 0 0.25 0.25 {}
N 5220 310 5220 390 {lab=SNKC}

C {sky130_fd_pr/nfet_01v8.sym} 5200 420 0 0 {name=MSNKC L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 420 0 0 {name=lMSNKCg lab=NBIAS}
C {lab_pin.sym} 5220 450 0 1 {name=lMSNKCs lab=VSS}
N 5220 420 5320 420 {lab=VSS}
C {lab_pin.sym} 5320 420 0 1 {name=lMSNKCb lab=VSS}
T {1 unit feeds the PCAS stack} 5400 410 0 0 0.25 0.25 {}

T {PCAS fast mode} 5760 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 0 0 0 {name=MPCF L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 1 {name=lMPCFs lab=VDD}
C {lab_pin.sym} 5780 0 0 0 {name=lMPCFg lab=PCASF}
C {lab_pin.sym} 5820 30 0 1 {name=lMPCFd lab=PCX}
N 5820 0 5920 0 {lab=VDD}
C {lab_pin.sym} 5920 0 0 1 {name=lMPCFb lab=VDD}
T {lowers the stack in fast mode} 6000 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 5800 160 0 0 {name=MSWPU L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 130 0 1 {name=lMSWPUs lab=VDD}
C {lab_pin.sym} 5780 160 0 0 {name=lMSWPUg lab=FAST}
C {lab_pin.sym} 5820 190 0 1 {name=lMSWPUd lab=PCASF}
N 5820 160 5920 160 {lab=VDD}
C {lab_pin.sym} 5920 160 0 1 {name=lMSWPUb lab=VDD}
T {MPCF off in low power} 6000 150 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 5800 320 0 0 {name=MSWPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 290 0 1 {name=lMSWPNd lab=PCAS}
C {lab_pin.sym} 5780 320 0 0 {name=lMSWPNg lab=FAST}
C {lab_pin.sym} 5820 350 0 1 {name=lMSWPNs lab=PCASF}
N 5820 320 5920 320 {lab=VSS}
C {lab_pin.sym} 5920 320 0 1 {name=lMSWPNb lab=VSS}
T {connects MPCF in fast mode} 6000 310 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 5800 480 0 0 {name=MSWPP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 450 0 1 {name=lMSWPPs lab=PCASF}
C {lab_pin.sym} 5780 480 0 0 {name=lMSWPPg lab=FASTB}
C {lab_pin.sym} 5820 510 0 1 {name=lMSWPPd lab=PCAS}
N 5820 480 5920 480 {lab=VDD}
C {lab_pin.sym} 5920 480 0 1 {name=lMSWPPb lab=VDD}
T {connects MPCF in fast mode} 6000 470 0 0 0.25 0.25 {}

T {DAC reference} 6360 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 6400 0 0 0 {name=MDREF L=12 W=21.6 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 1 {name=lMDREFs lab=VDD}
C {lab_pin.sym} 6380 0 0 0 {name=lMDREFg lab=PDAC}
C {lab_pin.sym} 6420 30 0 1 {name=lMDREFd lab=DREF}
N 6420 0 6520 0 {lab=VDD}
C {lab_pin.sym} 6520 0 0 1 {name=lMDREFb lab=VDD}
T {18 DAC units, 1.2/12 each, sets the base unit: 1.55 uA fast (86 nA a unit) and 115 nA low power (6.4 nA a unit) at tt} 6600 -10 0 0 0.25 0.25 {}
N 6420 30 6420 110 {lab=DREF}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 140 0 0 {name=MDREFC L=1 W=6.6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6380 140 0 0 {name=lMDREFCg lab=PCAS}
C {lab_pin.sym} 6420 170 0 1 {name=lMDREFCd lab=PDAC}
N 6420 140 6520 140 {lab=VDD}
C {lab_pin.sym} 6520 140 0 1 {name=lMDREFCb lab=VDD}
T {PMOS cascode at the DAC density} 6600 130 0 0 0.25 0.25 {}
N 6420 170 6420 250 {lab=PDAC}

C {sky130_fd_pr/nfet_01v8.sym} 6400 280 0 0 {name=MSNKDC L=1 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6380 280 0 0 {name=lMSNKDCg lab=IBIAS}
C {lab_pin.sym} 6420 310 0 1 {name=lMSNKDCs lab=SNKD}
N 6420 280 6520 280 {lab=VSS}
C {lab_pin.sym} 6520 280 0 1 {name=lMSNKDCb lab=VSS}
T {cascode from the reference gate, 1.5 units} 6600 270 0 0 0.25 0.25 {}
N 6420 310 6420 390 {lab=SNKD}

C {sky130_fd_pr/nfet_01v8.sym} 6400 420 0 0 {name=MSNKD1 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6380 420 0 0 {name=lMSNKD1g lab=NBIAS}
C {lab_pin.sym} 6420 450 0 1 {name=lMSNKD1s lab=VSS}
N 6420 420 6520 420 {lab=VSS}
C {lab_pin.sym} 6520 420 0 1 {name=lMSNKD1b lab=VSS}
T {whole unit, on in both modes} 6600 410 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 6400 560 0 0 {name=MSNKD2 L=4 W=0.89 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 530 0 1 {name=lMSNKD2d lab=SNKD}
C {lab_pin.sym} 6380 560 0 0 {name=lMSNKD2g lab=NBIAS}
C {lab_pin.sym} 6420 590 0 1 {name=lMSNKD2s lab=VSS}
N 6420 560 6520 560 {lab=VSS}
C {lab_pin.sym} 6520 560 0 1 {name=lMSNKD2b lab=VSS}
T {on in both modes, 0.89 um carries 0.55 of a unit at tt (0.52 at ss_cold, narrow-width effect)} 6600 550 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 6400 700 0 0 {name=MSNKD3 L=4 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 670 0 1 {name=lMSNKD3d lab=SNKD}
C {lab_pin.sym} 6380 700 0 0 {name=lMSNKD3g lab=NBSW}
C {lab_pin.sym} 6420 730 0 1 {name=lMSNKD3s lab=VSS}
N 6420 700 6520 700 {lab=VSS}
C {lab_pin.sym} 6520 700 0 1 {name=lMSNKD3b lab=VSS}
T {low power only, 1.2 um carries 0.76 of a unit at tt (narrow-width effect)} 6600 690 0 0 0.25 0.25 {}

T {NCAS stack} 6960 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=MSRCN L=2 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 1 {name=lMSRCNs lab=VDD}
C {lab_pin.sym} 6980 0 0 0 {name=lMSRCNg lab=PBIAS}
C {lab_pin.sym} 7020 30 0 1 {name=lMSRCNd lab=SRCN}
N 7020 0 7120 0 {lab=VDD}
C {lab_pin.sym} 7120 0 0 1 {name=lMSRCNb lab=VDD}
T {1 unit feeds the NCAS stack} 7200 -10 0 0 0.25 0.25 {}
N 7020 30 7020 110 {lab=SRCN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 7000 140 0 0 {name=MSRCNC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6980 140 0 0 {name=lMSRCNCg lab=PCAS}
C {lab_pin.sym} 7020 170 0 1 {name=lMSRCNCd lab=NCAS}
N 7020 140 7120 140 {lab=VDD}
C {lab_pin.sym} 7120 140 0 1 {name=lMSRCNCb lab=VDD}
T {PMOS cascode} 7200 130 0 0 0.25 0.25 {}
N 7020 170 7020 250 {lab=NCAS}

C {sky130_fd_pr/nfet_01v8.sym} 7000 280 0 0 {name=MNCT L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6980 280 0 0 {name=lMNCTg lab=NCAS}
C {lab_pin.sym} 7020 310 0 1 {name=lMNCTs lab=NCX}
N 7020 280 7120 280 {lab=VSS}
C {lab_pin.sym} 7120 280 0 1 {name=lMNCTb lab=VSS}
T {copy of the folding cascode} 7200 270 0 0 0.25 0.25 {}
N 7020 310 7020 390 {lab=NCX}

C {sky130_fd_pr/nfet_01v8.sym} 7000 420 0 0 {name=MNCB1 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6980 420 0 0 {name=lMNCB1g lab=NCAS}
C {lab_pin.sym} 7020 450 0 1 {name=lMNCB1s lab=NCY}
N 7020 420 7120 420 {lab=VSS}
C {lab_pin.sym} 7120 420 0 1 {name=lMNCB1b lab=VSS}
T {triode bottom, upper part} 7200 410 0 0 0.25 0.25 {}
N 7020 450 7020 530 {lab=NCY}

C {sky130_fd_pr/nfet_01v8.sym} 7000 560 0 0 {name=MNCB2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6980 560 0 0 {name=lMNCB2g lab=NCAS}
C {lab_pin.sym} 7020 590 0 1 {name=lMNCB2s lab=VSS}
N 7020 560 7120 560 {lab=VSS}
C {lab_pin.sym} 7120 560 0 1 {name=lMNCB2b lab=VSS}
T {triode bottom, lower part: folding node 0.15 to 0.20 V in low power} 7200 550 0 0 0.25 0.25 {}

T {NCAS fast mode} 7560 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/nfet_01v8.sym} 7600 0 0 0 {name=MNCF L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 -30 0 1 {name=lMNCFd lab=NCX}
C {lab_pin.sym} 7580 0 0 0 {name=lMNCFg lab=NCASF}
C {lab_pin.sym} 7620 30 0 1 {name=lMNCFs lab=VSS}
N 7620 0 7720 0 {lab=VSS}
C {lab_pin.sym} 7720 0 0 1 {name=lMNCFb lab=VSS}
T {lowers the stack in fast mode} 7800 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 7600 160 0 0 {name=MSWND L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 130 0 1 {name=lMSWNDd lab=NCASF}
C {lab_pin.sym} 7580 160 0 0 {name=lMSWNDg lab=FASTB}
C {lab_pin.sym} 7620 190 0 1 {name=lMSWNDs lab=VSS}
N 7620 160 7720 160 {lab=VSS}
C {lab_pin.sym} 7720 160 0 1 {name=lMSWNDb lab=VSS}
T {MNCF off in low power} 7800 150 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 7600 320 0 0 {name=MSWNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 290 0 1 {name=lMSWNNd lab=NCAS}
C {lab_pin.sym} 7580 320 0 0 {name=lMSWNNg lab=FAST}
C {lab_pin.sym} 7620 350 0 1 {name=lMSWNNs lab=NCASF}
N 7620 320 7720 320 {lab=VSS}
C {lab_pin.sym} 7720 320 0 1 {name=lMSWNNb lab=VSS}
T {connects MNCF in fast mode} 7800 310 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 7600 480 0 0 {name=MSWNP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 450 0 1 {name=lMSWNPs lab=NCASF}
C {lab_pin.sym} 7580 480 0 0 {name=lMSWNPg lab=FASTB}
C {lab_pin.sym} 7620 510 0 1 {name=lMSWNPd lab=NCAS}
N 7620 480 7720 480 {lab=VDD}
C {lab_pin.sym} 7720 480 0 1 {name=lMSWNPb lab=VDD}
T {connects MNCF in fast mode} 7800 470 0 0 0.25 0.25 {}

T {NBIAS filter} 8160 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/res_high_po.sym} 8220 0 2 0 {name=RFILT W=0.35 L=1000 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 8220 -30 0 1 {name=lRFILTm lab=NBREF}
C {lab_pin.sym} 8220 30 0 1 {name=lRFILTp lab=NBIAS}
N 8240 0 8320 0 {lab=VSS}
C {lab_pin.sym} 8320 0 0 1 {name=lRFILTb lab=VSS}
T {1 MOhm at tt into the NBIAS line's 4 pF, so every mirror follows a mode change together, about 4 us} 8400 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 8200 280 0 0 {name=MCAPN L=4 W=60 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8180 280 0 0 {name=lMCAPNg lab=NBIAS}
C {lab_pin.sym} 8220 250 0 1 {name=lMCAPNd lab=VSS}
C {lab_pin.sym} 8220 310 0 1 {name=lMCAPNs lab=VSS}
N 8220 280 8320 280 {lab=VSS}
C {lab_pin.sym} 8320 280 0 1 {name=lMCAPNb lab=VSS}
T {2 pF gate capacitor to VSS, not to VDD, so supply ripple stays off the sinks' gate line} 8400 270 0 0 0.25 0.25 {}
