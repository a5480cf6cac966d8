v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {theda_bias: bias distribution} -160 -1000 0 0 0.4 0.4 {}
T {PMOS master on the 0.5 uA
IBIAS sink, unit 10u/10u.
XMSW opens in power-down,
so the SoC sink carries
nothing.} -160 -900 0 0 0.25 0.25 {}
T {NMOS master, 0.5 uA, unit
5u/10u, the density of the
X and Y mirrors. XMP2 has
no cascode, so VBN never
waits for VBPC at start-up.} 240 -900 0 0 0.25 0.25 {}
T {VBPC: 0.25 uA into a
narrow diode sets the
cascode gates below the
gate of the unit. At 0.4 um
the stacked tails keep
about 0.1 V of saturation
margin at ss_cold, 3.0 V.} 600 -940 0 0 0.25 0.25 {}
T {VBNC: 0.25 uA from VDD
into a narrow NMOS diode} 920 -900 0 0 0.25 0.25 {}
T {VBPO: output-branch PMOS
cascode gate, close to VDD
for headroom under GP} 1240 -900 0 0 0.25 0.25 {}
T {VBNO: output-branch
NMOS cascode gate} 1560 -900 0 0 0.25 0.25 {}
T {power-down pulls} 1880 -900 0 0 0.25 0.25 {}
T {wire load estimates, bias lines
routed across the macro} 2840 -240 0 0 0.25 0.25 {}
N -120 -640 2580 -640 {lab=VDD}
N -120 160 3480 160 {lab=VSS}
N 20 -550 20 -640 {lab=VDD}
N 20 -520 100 -520 {lab=VDD}
N 20 -490 20 -450 {lab=b1}
N 20 -450 20 -410 {lab=b1}
N 20 -380 100 -380 {lab=VDD}
N 20 -350 20 -310 {lab=VBP}
N 20 -310 20 -270 {lab=VBP}
N 20 -240 100 -240 {lab=VDD}
N 20 -210 20 -140 {lab=IBIAS}
N 20 -140 -80 -140 {lab=IBIAS}
N 340 -550 340 -640 {lab=VDD}
N 340 -520 420 -520 {lab=VDD}
N 340 -490 340 -300 {lab=VBN}
N 340 -300 340 -130 {lab=VBN}
N 340 -100 420 -100 {lab=VSS}
N 340 -70 340 -30 {lab=n2}
N 340 -30 340 10 {lab=n2}
N 340 40 420 40 {lab=VSS}
N 340 70 340 160 {lab=VSS}
N 660 -550 660 -640 {lab=VDD}
N 660 -520 740 -520 {lab=VDD}
N 660 -490 660 -300 {lab=VBPC}
N 660 -300 660 -130 {lab=VBPC}
N 660 -100 740 -100 {lab=VSS}
N 660 -70 660 -30 {lab=n3}
N 660 -30 660 10 {lab=n3}
N 660 40 740 40 {lab=VSS}
N 660 70 660 160 {lab=VSS}
N 980 -550 980 -640 {lab=VDD}
N 980 -520 1060 -520 {lab=VDD}
N 980 -490 980 -300 {lab=VBNC}
N 980 -300 980 -130 {lab=VBNC}
N 980 -100 1060 -100 {lab=VSS}
N 980 -70 980 -30 {lab=nc1}
N 980 -30 980 10 {lab=nc1}
N 980 40 1060 40 {lab=VSS}
N 980 70 980 160 {lab=VSS}
N 1300 -550 1300 -640 {lab=VDD}
N 1300 -520 1380 -520 {lab=VDD}
N 1300 -490 1300 -450 {lab=po1}
N 1300 -450 1300 -410 {lab=po1}
N 1300 -380 1380 -380 {lab=VDD}
N 1300 -350 1300 -240 {lab=VBPO}
N 1300 -240 1300 -130 {lab=VBPO}
N 1300 -100 1380 -100 {lab=VSS}
N 1300 -70 1300 -30 {lab=n5}
N 1300 -30 1300 10 {lab=n5}
N 1300 40 1380 40 {lab=VSS}
N 1300 70 1300 160 {lab=VSS}
N 1620 -550 1620 -640 {lab=VDD}
N 1620 -520 1700 -520 {lab=VDD}
N 1620 -490 1620 -300 {lab=VBNO}
N 1620 -300 1620 -130 {lab=VBNO}
N 1620 -100 1700 -100 {lab=VSS}
N 1620 -70 1620 -30 {lab=no1}
N 1620 -30 1620 10 {lab=no1}
N 1620 40 1700 40 {lab=VSS}
N 1620 70 1620 160 {lab=VSS}
N 1940 -550 1940 -640 {lab=VDD}
N 1940 -520 2020 -520 {lab=VDD}
N 1940 -490 1940 -440 {lab=VBP}
N 2260 -550 2260 -640 {lab=VDD}
N 2260 -520 2340 -520 {lab=VDD}
N 2260 -490 2260 -440 {lab=VBPC}
N 2580 -550 2580 -640 {lab=VDD}
N 2580 -520 2660 -520 {lab=VDD}
N 2580 -490 2580 -440 {lab=VBPO}
N 1940 10 1940 -40 {lab=VBN}
N 1940 40 2020 40 {lab=VSS}
N 1940 70 1940 160 {lab=VSS}
N 2260 10 2260 -40 {lab=VBNC}
N 2260 40 2340 40 {lab=VSS}
N 2260 70 2260 160 {lab=VSS}
N 2580 10 2580 -40 {lab=VBNO}
N 2580 40 2660 40 {lab=VSS}
N 2580 70 2580 160 {lab=VSS}
N 2880 10 2880 -40 {lab=VBP}
N 2880 70 2880 160 {lab=VSS}
N 3000 10 3000 -40 {lab=VBPC}
N 3000 70 3000 160 {lab=VSS}
N 3120 10 3120 -40 {lab=VBN}
N 3120 70 3120 160 {lab=VSS}
N 3240 10 3240 -40 {lab=VBNC}
N 3240 70 3240 160 {lab=VSS}
N 3360 10 3360 -40 {lab=VBPO}
N 3360 70 3360 160 {lab=VSS}
N 3480 10 3480 -40 {lab=VBNO}
N 3480 70 3480 160 {lab=VSS}
C {devices/iopin.sym} -120 -640 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} -120 160 0 1 {name=l2 lab=VSS}
C {devices/iopin.sym} -80 -140 0 1 {name=l3 lab=IBIAS}
C {devices/ipin.sym} -120 -40 0 0 {name=l4 lab=EN_H}
C {devices/ipin.sym} -120 0 0 0 {name=l5 lab=EN_HB}
C {devices/opin.sym} 3640 -560 0 0 {name=l6 lab=VBP}
C {devices/opin.sym} 3640 -520 0 0 {name=l7 lab=VBPC}
C {devices/opin.sym} 3640 -480 0 0 {name=l8 lab=VBN}
C {devices/opin.sym} 3640 -440 0 0 {name=l9 lab=VBNC}
C {devices/opin.sym} 3640 -400 0 0 {name=l10 lab=VBPO}
C {devices/opin.sym} 3640 -360 0 0 {name=l11 lab=VBNO}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -520 0 0 {name=MB1
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l12 lab=VBP}
C {devices/lab_pin.sym} 100 -520 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l14 lab=b1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=MB1C
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l15 lab=VBPC}
C {devices/lab_pin.sym} 100 -380 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l17 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 2 1 {name=MSW
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l18 lab=EN_HB}
C {devices/lab_pin.sym} 100 -240 0 1 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -520 0 0 {name=MP2
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -520 0 0 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l22 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -100 0 0 {name=MN2C
l=10u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l23 lab=VBNC}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l25 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 40 0 0 {name=MN2
l=10u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 40 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 420 40 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -520 0 0 {name=MPC
l=10u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l28 lab=VBPC}
C {devices/lab_pin.sym} 740 -520 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l30 lab=VBPC}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -100 0 0 {name=MN3C
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l31 lab=VBNC}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l33 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 40 0 0 {name=MN3
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 40 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 740 40 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -520 0 0 {name=MP4
l=10u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -520 0 0 {name=l36 lab=VBP}
C {devices/lab_pin.sym} 1060 -520 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l38 lab=VBNC}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -100 0 0 {name=MNC1
l=10u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l39 lab=VBNC}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l41 lab=nc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 40 0 0 {name=MNC2
l=10u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 40 0 0 {name=l42 lab=VBNC}
C {devices/lab_pin.sym} 1060 40 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -520 0 0 {name=MPO2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -520 0 0 {name=l44 lab=VBPO}
C {devices/lab_pin.sym} 1380 -520 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1300 -450 0 0 {name=l46 lab=po1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -380 0 0 {name=MPO1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -380 0 0 {name=l47 lab=VBPO}
C {devices/lab_pin.sym} 1380 -380 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1300 -240 0 0 {name=l49 lab=VBPO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -100 0 0 {name=MN5C
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l50 lab=VBNC}
C {devices/lab_pin.sym} 1380 -100 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l52 lab=n5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 40 0 0 {name=MN5
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 40 0 0 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 1380 40 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -520 0 0 {name=MP6
l=10u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -520 0 0 {name=l55 lab=VBP}
C {devices/lab_pin.sym} 1700 -520 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l57 lab=VBNO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MNO1
l=10u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l58 lab=VBNO}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l60 lab=no1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 40 0 0 {name=MNO2
l=10u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 40 0 0 {name=l61 lab=VBNO}
C {devices/lab_pin.sym} 1700 40 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -520 0 0 {name=MPU1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -520 0 0 {name=l63 lab=EN_H}
C {devices/lab_pin.sym} 2020 -520 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1940 -440 0 0 {name=l65 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -520 0 0 {name=MPU2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -520 0 0 {name=l66 lab=EN_H}
C {devices/lab_pin.sym} 2340 -520 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2260 -440 0 0 {name=l68 lab=VBPC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -520 0 0 {name=MPU3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -520 0 0 {name=l69 lab=EN_H}
C {devices/lab_pin.sym} 2660 -520 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2580 -440 0 0 {name=l71 lab=VBPO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 40 0 0 {name=MPD1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l72 lab=EN_HB}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1940 -40 0 0 {name=l74 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 40 0 0 {name=MPD2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 40 0 0 {name=l75 lab=EN_HB}
C {devices/lab_pin.sym} 2340 40 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 2260 -40 0 0 {name=l77 lab=VBNC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 40 0 0 {name=MPD3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 40 0 0 {name=l78 lab=EN_HB}
C {devices/lab_pin.sym} 2660 40 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2580 -40 0 0 {name=l80 lab=VBNO}
C {devices/capa.sym} 2880 40 0 0 {name=CW1
m=1
value=30f
}
C {devices/lab_pin.sym} 2880 -40 0 0 {name=l81 lab=VBP}
C {devices/capa.sym} 3000 40 0 0 {name=CW2
m=1
value=30f
}
C {devices/lab_pin.sym} 3000 -40 0 0 {name=l82 lab=VBPC}
C {devices/capa.sym} 3120 40 0 0 {name=CW3
m=1
value=30f
}
C {devices/lab_pin.sym} 3120 -40 0 0 {name=l83 lab=VBN}
C {devices/capa.sym} 3240 40 0 0 {name=CW4
m=1
value=30f
}
C {devices/lab_pin.sym} 3240 -40 0 0 {name=l84 lab=VBNC}
C {devices/capa.sym} 3360 40 0 0 {name=CW5
m=1
value=20f
}
C {devices/lab_pin.sym} 3360 -40 0 0 {name=l85 lab=VBPO}
C {devices/capa.sym} 3480 40 0 0 {name=CW6
m=1
value=20f
}
C {devices/lab_pin.sym} 3480 -40 0 0 {name=l86 lab=VBNO}
