v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XTHEDA"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 -40 -160 -40 -140 {}
L 4 40 -160 40 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 120 0 140 0 {}
B 5 -42.5 -162.5 -37.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 37.5 -162.5 42.5 -157.5 {name=VDDD dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=IBIAS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=INP dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=INN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=REF dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=EN dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=G50 dir=in}
T {VDD} -40 -135 0 0 0.2 0.2 {hcenter=true}
T {VDDD} 40 -135 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 122 0 0 0.2 0.2 {hcenter=true}
T {IBIAS} -115 -106 0 0 0.2 0.2 {}
T {INP} -115 -66 0 0 0.2 0.2 {}
T {INN} -115 -26 0 0 0.2 0.2 {}
T {REF} -115 14 0 0 0.2 0.2 {}
T {EN} -115 54 0 0 0.2 0.2 {}
T {G50} -115 94 0 0 0.2 0.2 {}
T {OUT} 115 -6 0 1 0.2 0.2 {}
T {@symname} 30 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -160 0 0 0.2 0.2 {}
