v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XFB"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 100 0 80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=OUT dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=REF dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=FB dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=G50_H dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=G50_HB dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 82 0 0 0.2 0.2 {hcenter=true}
T {OUT} -75 -66 0 0 0.2 0.2 {}
T {REF} -75 -26 0 0 0.2 0.2 {}
T {G50_H} -75 14 0 0 0.2 0.2 {}
T {G50_HB} -75 54 0 0 0.2 0.2 {}
T {FB} 75 -6 0 1 0.2 0.2 {}
T {@symname} 20 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -120 0 0 0.2 0.2 {}
