v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=PBIAS dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PCAS dir=in}
T {VDD} 0 -57 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 43 0 0 0.2 0.2 {hcenter=true}
T {IN} -75 -27 0 0 0.2 0.2 {}
T {OUT} 75 -27 0 1 0.2 0.2 {}
T {PBIAS} -75 13 0 0 0.2 0.2 {}
T {PCAS} -75 33 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.25 0.25 {hcenter=true}
