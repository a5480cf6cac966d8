v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XGM"
}
V {}
S {}
E {}
L 4 -100 -220 100 -220 {}
L 4 100 -220 100 220 {}
L 4 100 220 -100 220 {}
L 4 -100 220 -100 -220 {}
L 4 0 -240 0 -220 {}
L 4 0 220 0 240 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 -120 180 -100 180 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=VDD dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
B 5 -122.5 -182.5 -117.5 -177.5 {name=VBP dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VBPC dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VBN dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VBNC dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBPO dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VBNO dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=INP dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=INN dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=FB dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=REF dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=GP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=GN dir=out}
T {VDD} 0 -215 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 202 0 0 0.2 0.2 {hcenter=true}
T {VBP} -95 -186 0 0 0.2 0.2 {}
T {VBPC} -95 -146 0 0 0.2 0.2 {}
T {VBN} -95 -106 0 0 0.2 0.2 {}
T {VBNC} -95 -66 0 0 0.2 0.2 {}
T {VBPO} -95 -26 0 0 0.2 0.2 {}
T {VBNO} -95 14 0 0 0.2 0.2 {}
T {INP} -95 54 0 0 0.2 0.2 {}
T {INN} -95 94 0 0 0.2 0.2 {}
T {FB} -95 134 0 0 0.2 0.2 {}
T {REF} -95 174 0 0 0.2 0.2 {}
T {GP} 95 -26 0 1 0.2 0.2 {}
T {GN} 95 14 0 1 0.2 0.2 {}
T {@symname} 20 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -240 0 0 0.2 0.2 {}
