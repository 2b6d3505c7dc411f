v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -120 -40 -100 -40 {}
L 7 -120 -20 -100 -20 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=OUT dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=HYST[1:0] dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=FOLDP dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=FOLDN dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=NCAS dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=PCAS dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PDAC dir=in}
T {VDD} 0 -67 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 53 0 0 0.2 0.2 {hcenter=true}
T {OUT} -95 -47 0 0 0.2 0.2 {}
T {HYST[1:0]} -95 -27 0 0 0.2 0.2 {}
T {FOLDP} 95 -47 0 1 0.2 0.2 {}
T {FOLDN} 95 -27 0 1 0.2 0.2 {}
T {NCAS} -95 13 0 0 0.2 0.2 {}
T {PCAS} -95 33 0 0 0.2 0.2 {}
T {PDAC} -95 53 0 0 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.25 0.25 {hcenter=true}
