v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 80 0 0 {name=p3 lab=INP}
C {ipin.sym} 40 120 0 0 {name=p4 lab=INN}
C {opin.sym} 40 160 0 0 {name=p5 lab=OUTA}
C {iopin.sym} 40 200 0 0 {name=p6 lab=FOLDP}
C {iopin.sym} 40 240 0 0 {name=p7 lab=FOLDN}
C {ipin.sym} 40 280 0 0 {name=p8 lab=NBIAS}
C {ipin.sym} 40 320 0 0 {name=p9 lab=NCAS}
C {ipin.sym} 40 360 0 0 {name=p10 lab=PBIAS}
C {ipin.sym} 40 400 0 0 {name=p11 lab=PCAS}

T {tail and input pair} 360 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MTAIL L=2 W=30 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMTAILs lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=lMTAILg lab=PBIAS}
C {lab_pin.sym} 420 30 0 1 {name=lMTAILd lab=TAILS}
N 420 0 520 0 {lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=lMTAILb lab=VDD}
T {12 PBIAS units, 12.0 uA at tt and 12.1 uA at ss_cold} 600 -10 0 0 0.25 0.25 {}
N 420 30 420 110 {lab=TAILS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 140 0 0 {name=MTAILC L=1 W=48 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=lMTAILCg lab=PCAS}
C {lab_pin.sym} 420 170 0 1 {name=lMTAILCd lab=TAIL}
N 420 140 520 140 {lab=VDD}
C {lab_pin.sym} 520 140 0 1 {name=lMTAILCb lab=VDD}
T {tail cascode, 4 um per uA} 600 130 0 0 0.25 0.25 {}
N 420 170 420 250 {lab=TAIL}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 280 0 0 {name=MINP L=1 W=320 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=lMINPg lab=INP}
C {lab_pin.sym} 420 310 0 1 {name=lMINPd lab=FOLDP}
N 420 280 520 280 {lab=VDD}
C {lab_pin.sym} 520 280 0 1 {name=lMINPb lab=VDD}
T {320/1 for 0.86 mV sigma, body at VDD} 600 270 0 0 0.25 0.25 {}
N 420 310 420 390 {lab=FOLDP}

C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MSINKP L=4 W=24 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 420 0 0 {name=lMSINKPg lab=NBIAS}
C {lab_pin.sym} 420 450 0 1 {name=lMSINKPs lab=VSS}
N 420 420 520 420 {lab=VSS}
C {lab_pin.sym} 520 420 0 1 {name=lMSINKPb lab=VSS}
T {8 fingers of 3 um, each 2.17 NBIAS units of 1.5 um (narrow-width effect), so 17.3 uA at tt and 18.0 uA at ss_cold, above the tail plus the DAC} 600 410 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 280 0 0 {name=MINN L=1 W=320 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 250 0 1 {name=lMINNs lab=TAIL}
C {lab_pin.sym} 980 280 0 0 {name=lMINNg lab=INN}
C {lab_pin.sym} 1020 310 0 1 {name=lMINNd lab=FOLDN}
N 1020 280 1120 280 {lab=VDD}
C {lab_pin.sym} 1120 280 0 1 {name=lMINNb lab=VDD}
T {matched to MINP} 1200 270 0 0 0.25 0.25 {}
N 1020 310 1020 390 {lab=FOLDN}

C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MSINKN L=4 W=24 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 420 0 0 {name=lMSINKNg lab=NBIAS}
C {lab_pin.sym} 1020 450 0 1 {name=lMSINKNs lab=VSS}
N 1020 420 1120 420 {lab=VSS}
C {lab_pin.sym} 1120 420 0 1 {name=lMSINKNb lab=VSS}
T {matched to MSINKP} 1200 410 0 0 0.25 0.25 {}

T {mirror side} 1560 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MLOADN L=2 W=25 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMLOADNs lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=lMLOADNg lab=MIRR}
C {lab_pin.sym} 1620 30 0 1 {name=lMLOADNd lab=LOADN}
N 1620 0 1720 0 {lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=lMLOADNb lab=VDD}
T {load mirror reference} 1800 -10 0 0 0.25 0.25 {}
N 1620 30 1620 110 {lab=LOADN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 140 0 0 {name=MLOADNC L=0.5 W=20 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 140 0 0 {name=lMLOADNCg lab=PCAS}
C {lab_pin.sym} 1620 170 0 1 {name=lMLOADNCd lab=MIRR}
N 1620 140 1720 140 {lab=VDD}
C {lab_pin.sym} 1720 140 0 1 {name=lMLOADNCb lab=VDD}
T {PMOS cascode, 2 um per uA at L 0.5, so the clamp loop sees LOADN at a high pole} 1800 130 0 0 0.25 0.25 {}
N 1620 170 1620 250 {lab=MIRR}

C {sky130_fd_pr/nfet_01v8.sym} 1600 280 0 0 {name=MCASN L=1 W=25 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 280 0 0 {name=lMCASNg lab=NCAS}
C {lab_pin.sym} 1620 310 0 1 {name=lMCASNs lab=FOLDN}
N 1620 280 1720 280 {lab=VSS}
C {lab_pin.sym} 1720 280 0 1 {name=lMCASNb lab=VSS}
T {folding cascode, 11.3 uA at tt and 12.0 uA at ss_cold} 1800 270 0 0 0.25 0.25 {}

T {output side} 2160 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MLOADP L=2 W=25 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=lMLOADPs lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=lMLOADPg lab=MIRR}
C {lab_pin.sym} 2220 30 0 1 {name=lMLOADPd lab=LOADP}
N 2220 0 2320 0 {lab=VDD}
C {lab_pin.sym} 2320 0 0 1 {name=lMLOADPb lab=VDD}
T {load mirror, regular Vt} 2400 -10 0 0 0.25 0.25 {}
N 2220 30 2220 110 {lab=LOADP}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 140 0 0 {name=MLOADPC L=0.5 W=20 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 140 0 0 {name=lMLOADPCg lab=PCAS}
C {lab_pin.sym} 2220 170 0 1 {name=lMLOADPCd lab=OUTA}
N 2220 140 2320 140 {lab=VDD}
C {lab_pin.sym} 2320 140 0 1 {name=lMLOADPCb lab=VDD}
T {PMOS cascode, same density and length as MLOADNC} 2400 130 0 0 0.25 0.25 {}
N 2220 170 2220 250 {lab=OUTA}

C {sky130_fd_pr/nfet_01v8.sym} 2200 280 0 0 {name=MCASP L=1 W=25 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 280 0 0 {name=lMCASPg lab=NCAS}
C {lab_pin.sym} 2220 310 0 1 {name=lMCASPs lab=FOLDP}
N 2220 280 2320 280 {lab=VSS}
C {lab_pin.sym} 2320 280 0 1 {name=lMCASPb lab=VSS}
T {folding cascode, 11.3 uA at tt and 12.0 uA at ss_cold} 2400 270 0 0 0.25 0.25 {}

T {output clamps} 2760 -140 0 0 0.4 0.4 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MCLAMPH L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lMCLAMPHd lab=OUTA}
C {lab_pin.sym} 2780 0 0 0 {name=lMCLAMPHg lab=OUTA}
C {lab_pin.sym} 2820 30 0 1 {name=lMCLAMPHs lab=FOLDN}
N 2820 0 2920 0 {lab=VSS}
C {lab_pin.sym} 2920 0 0 1 {name=lMCLAMPHb lab=VSS}
T {upper clamp, off at the trip point} 3000 -10 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 140 0 0 {name=MCLAMPL L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 110 0 1 {name=lMCLAMPLd lab=VDD}
C {lab_pin.sym} 2780 140 0 0 {name=lMCLAMPLg lab=NCAS}
C {lab_pin.sym} 2820 170 0 1 {name=lMCLAMPLs lab=OUTA}
N 2820 140 2920 140 {lab=VSS}
C {lab_pin.sym} 2920 140 0 1 {name=lMCLAMPLb lab=VSS}
T {lower clamp, sources below the trip point} 3000 130 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 280 0 0 {name=MCAPM L=4 W=15 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 250 0 1 {name=lMCAPMd lab=VDD}
C {lab_pin.sym} 2780 280 0 0 {name=lMCAPMg lab=MIRR}
C {lab_pin.sym} 2820 310 0 1 {name=lMCAPMs lab=VDD}
N 2820 280 2920 280 {lab=VDD}
C {lab_pin.sym} 2920 280 0 1 {name=lMCAPMb lab=VDD}
T {gate capacitor on MIRR, about 0.45 pF, makes the mirror pole dominant in the clamp loop; low Vt stays inverted in low power} 3000 270 0 0 0.25 0.25 {}
