v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XBIAS"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IBIAS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=EN_H dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=EN_HB dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=VBP dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=VBPC dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=VBN dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VBNC dir=out}
B 5 117.5 57.5 122.5 62.5 {name=VBPO dir=out}
B 5 117.5 97.5 122.5 102.5 {name=VBNO dir=out}
T {VDD} 0 -135 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 122 0 0 0.2 0.2 {hcenter=true}
T {IBIAS} -95 -46 0 0 0.2 0.2 {}
T {EN_H} -95 -6 0 0 0.2 0.2 {}
T {EN_HB} -95 34 0 0 0.2 0.2 {}
T {VBP} 95 -106 0 1 0.2 0.2 {}
T {VBPC} 95 -66 0 1 0.2 0.2 {}
T {VBN} 95 -26 0 1 0.2 0.2 {}
T {VBNC} 95 14 0 1 0.2 0.2 {}
T {VBPO} 95 54 0 1 0.2 0.2 {}
T {VBNO} 95 94 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -160 0 0 0.2 0.2 {}
