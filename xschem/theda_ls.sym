v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XLS"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VDDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=out}
B 5 97.5 17.5 102.5 22.5 {name=YB dir=out}
T {VDD} -40 -55 0 0 0.2 0.2 {hcenter=true}
T {VDDD} 40 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 42 0 0 0.2 0.2 {hcenter=true}
T {A} -75 -6 0 0 0.2 0.2 {}
T {Y} 75 -26 0 1 0.2 0.2 {}
T {YB} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 45 0 0 0.2 0.2 {}
