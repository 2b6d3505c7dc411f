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

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MLOAD L=2 W=15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMLOADs lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=lMLOADg lab=PBIAS}
C {lab_pin.sym} 420 30 0 1 {name=lMLOADd lab=LOAD}
N 420 0 520 0 {lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=lMLOADb lab=VDD}
T {6 uA in 6 units} 600 -10 0 0 0.25 0.25 {}
N 420 30 420 110 {lab=LOAD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 140 0 0 {name=MLOADC L=1 W=24 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=lMLOADCg lab=PCAS}
C {lab_pin.sym} 420 170 0 1 {name=lMLOADCd lab=OUT}
N 420 140 520 140 {lab=VDD}
C {lab_pin.sym} 520 140 0 1 {name=lMLOADCb lab=VDD}
T {PMOS cascode, 4 um per uA} 600 130 0 0 0.25 0.25 {}
N 420 170 420 250 {lab=OUT}

C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MAMP L=1 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=lMAMPg lab=IN}
C {lab_pin.sym} 420 310 0 1 {name=lMAMPs lab=VSS}
N 420 280 520 280 {lab=VSS}
C {lab_pin.sym} 520 280 0 1 {name=lMAMPb lab=VSS}
T {regular Vt keeps the folding cascode saturated} 600 270 0 0 0.25 0.25 {}
