v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -60 120 -60 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTA dir=out}
B 5 117.5 17.5 122.5 22.5 {name=FOLDP dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=FOLDN dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=NBIAS dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=NCAS dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=PBIAS dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PCAS dir=in}
T {VDD} 0 -87 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 73 0 0 0.2 0.2 {hcenter=true}
T {INP} -95 -67 0 0 0.2 0.2 {}
T {INN} -95 -47 0 0 0.2 0.2 {}
T {OUTA} 95 -67 0 1 0.2 0.2 {}
T {FOLDP} 95 13 0 1 0.2 0.2 {}
T {FOLDN} 95 33 0 1 0.2 0.2 {}
T {NBIAS} -95 -7 0 0 0.2 0.2 {}
T {NCAS} -95 13 0 0 0.2 0.2 {}
T {PBIAS} -95 33 0 0 0.2 0.2 {}
T {PCAS} -95 53 0 0 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 115 0 0 0.25 0.25 {hcenter=true}
