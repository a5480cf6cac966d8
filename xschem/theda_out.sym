v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XOUT"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VBP dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VBPC dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VBN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBNC dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=GP dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=GN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 -122.5 97.5 -117.5 102.5 {name=EN_H dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=EN_HB dir=in}
T {VDD} 0 -175 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 162 0 0 0.2 0.2 {hcenter=true}
T {VBP} -95 -146 0 0 0.2 0.2 {}
T {VBPC} -95 -106 0 0 0.2 0.2 {}
T {VBN} -95 -66 0 0 0.2 0.2 {}
T {VBNC} -95 -26 0 0 0.2 0.2 {}
T {GP} -95 14 0 0 0.2 0.2 {}
T {GN} -95 54 0 0 0.2 0.2 {}
T {EN_H} -95 94 0 0 0.2 0.2 {}
T {EN_HB} -95 134 0 0 0.2 0.2 {}
T {OUT} 95 -6 0 1 0.2 0.2 {}
T {@symname} 20 -150 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -200 0 0 0.2 0.2 {}
