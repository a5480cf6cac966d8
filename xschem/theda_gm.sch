v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {theda_gm: double-port transconductance stage} -300 -1080 0 0 0.4 0.4 {}
T {Tails, 1 uA each, cascoded for about 1 GOhm at 50 Hz.
gm1/gm2 is the ratio of the tail currents, so their match
sets the gain spread. Each tail is three 60/10 um segments
in series, nine times the unit area at the unit W/L, which
took sigma(g10) at tt from 0.36 % to 0.15 % (40 samples).
L above 10 um needs the stack.} -120 -960 0 0 0.25 0.25 {}
T {Input quad, weak inversion, 1000 um2 each for flicker.
Wells tied to their own tail node, so gm1/gm2
does not move with the common mode.} 300 200 0 0 0.25 0.25 {}
T {turn-round PMOS diode, 1 uA,
two 10 um segments in series
for flicker} 2500 -880 0 0 0.25 0.25 {}
T {x2 source into GP, own cascode
gate VBPO, so it stays saturated
under abs(Vgs) of MP} 2860 -880 0 0 0.25 0.25 {}
T {X and Y: low-voltage cascode NMOS diodes, 1 uA, and X mirrored 1:1
into the turn-round diode. Every X and Y mirror device is three
10 um segments in series (L = 30 um), because hv NMOS flicker
referred to the input falls as 1/L^2.} 1820 800 0 0 0.25 0.25 {}
T {x2 sink from GN,
own cascode gate VBNO} 2860 800 0 0 0.25 0.25 {}
N -120 -700 3220 -700 {lab=VDD}
N -120 760 3220 760 {lab=VSS}
N 20 -630 20 -700 {lab=VDD}
N 20 -600 100 -600 {lab=VDD}
N 20 -570 20 -530 {lab=t1s2}
N 20 -530 20 -490 {lab=t1s2}
N 20 -460 100 -460 {lab=VDD}
N 20 -430 20 -390 {lab=t1s1}
N 20 -390 20 -350 {lab=t1s1}
N 20 -320 100 -320 {lab=VDD}
N 20 -290 20 -250 {lab=t1}
N 20 -250 20 -210 {lab=t1}
N 20 -180 100 -180 {lab=VDD}
N 20 -150 20 -100 {lab=S1}
N 20 -100 340 -100 {lab=S1}
N 340 -100 660 -100 {lab=S1}
N 340 -100 340 -30 {lab=S1}
N 660 -100 660 -30 {lab=S1}
N 340 0 420 0 {lab=S1}
N 660 0 740 0 {lab=S1}
N 340 30 340 80 {lab=X}
N 660 30 660 80 {lab=Y}
N 980 0 1060 0 {lab=S2}
N 1300 0 1380 0 {lab=S2}
N 980 30 980 80 {lab=Y}
N 1300 30 1300 80 {lab=X}
N 980 -100 980 -30 {lab=S2}
N 1300 -100 1300 -30 {lab=S2}
N 980 -100 1300 -100 {lab=S2}
N 1300 -100 1620 -100 {lab=S2}
N 1620 -150 1620 -100 {lab=S2}
N 1620 -630 1620 -700 {lab=VDD}
N 1620 -600 1700 -600 {lab=VDD}
N 1620 -570 1620 -530 {lab=t2s2}
N 1620 -530 1620 -490 {lab=t2s2}
N 1620 -460 1700 -460 {lab=VDD}
N 1620 -430 1620 -390 {lab=t2s1}
N 1620 -390 1620 -350 {lab=t2s1}
N 1620 -320 1700 -320 {lab=VDD}
N 1620 -290 1620 -250 {lab=t2}
N 1620 -250 1620 -210 {lab=t2}
N 1620 -180 1700 -180 {lab=VDD}
N 1940 170 1940 120 {lab=X}
N 1940 200 2020 200 {lab=VSS}
N 1940 230 1940 270 {lab=xs}
N 1940 270 1940 310 {lab=xs}
N 1940 340 2020 340 {lab=VSS}
N 1940 370 1940 410 {lab=xd1}
N 1940 410 1940 450 {lab=xd1}
N 1940 480 2020 480 {lab=VSS}
N 1940 510 1940 550 {lab=xd2}
N 1940 550 1940 590 {lab=xd2}
N 1940 620 2020 620 {lab=VSS}
N 1940 650 1940 760 {lab=VSS}
N 2260 170 2260 120 {lab=Y}
N 2260 200 2340 200 {lab=VSS}
N 2260 230 2260 270 {lab=ys}
N 2260 270 2260 310 {lab=ys}
N 2260 340 2340 340 {lab=VSS}
N 2260 370 2260 410 {lab=yd1}
N 2260 410 2260 450 {lab=yd1}
N 2260 480 2340 480 {lab=VSS}
N 2260 510 2260 550 {lab=yd2}
N 2260 550 2260 590 {lab=yd2}
N 2260 620 2340 620 {lab=VSS}
N 2260 650 2260 760 {lab=VSS}
N 2580 -630 2580 -700 {lab=VDD}
N 2580 -600 2660 -600 {lab=VDD}
N 2580 -570 2580 -530 {lab=tr1}
N 2580 -530 2580 -490 {lab=tr1}
N 2580 -460 2660 -460 {lab=VDD}
N 2580 -430 2580 -390 {lab=trs}
N 2580 -390 2580 -350 {lab=trs}
N 2580 -320 2660 -320 {lab=VDD}
N 2580 -290 2580 -60 {lab=TR}
N 2580 -60 2580 170 {lab=TR}
N 2580 200 2660 200 {lab=VSS}
N 2580 230 2580 270 {lab=xo}
N 2580 270 2580 310 {lab=xo}
N 2580 340 2660 340 {lab=VSS}
N 2580 370 2580 410 {lab=xo1}
N 2580 410 2580 450 {lab=xo1}
N 2580 480 2660 480 {lab=VSS}
N 2580 510 2580 550 {lab=xo2}
N 2580 550 2580 590 {lab=xo2}
N 2580 620 2660 620 {lab=VSS}
N 2580 650 2580 760 {lab=VSS}
N 2900 -630 2900 -700 {lab=VDD}
N 2900 -600 2980 -600 {lab=VDD}
N 2900 -570 2900 -530 {lab=gpa}
N 2900 -530 2900 -490 {lab=gpa}
N 2900 -460 2980 -460 {lab=VDD}
N 3220 -630 3220 -700 {lab=VDD}
N 3220 -600 3300 -600 {lab=VDD}
N 3220 -570 3220 -530 {lab=gpb}
N 3220 -530 3220 -490 {lab=gpb}
N 3220 -460 3300 -460 {lab=VDD}
N 2900 -430 2900 -380 {lab=gps}
N 3220 -430 3220 -380 {lab=gps}
N 2900 -380 3060 -380 {lab=gps}
N 3060 -380 3220 -380 {lab=gps}
N 3060 -380 3060 -350 {lab=gps}
N 3060 -320 3140 -320 {lab=VDD}
N 3060 -290 3060 -240 {lab=GP}
N 3060 -240 3500 -240 {lab=GP}
N 3060 170 3060 120 {lab=GN}
N 3060 120 3500 120 {lab=GN}
N 3060 200 3140 200 {lab=VSS}
N 3060 230 3060 270 {lab=gns}
N 2900 270 3060 270 {lab=gns}
N 3060 270 3220 270 {lab=gns}
N 2900 270 2900 310 {lab=gns}
N 3220 270 3220 310 {lab=gns}
N 2900 340 2980 340 {lab=VSS}
N 2900 370 2900 410 {lab=yoa1}
N 2900 410 2900 450 {lab=yoa1}
N 2900 480 2980 480 {lab=VSS}
N 2900 510 2900 550 {lab=yoa2}
N 2900 550 2900 590 {lab=yoa2}
N 2900 620 2980 620 {lab=VSS}
N 2900 650 2900 760 {lab=VSS}
N 3220 340 3300 340 {lab=VSS}
N 3220 370 3220 410 {lab=yob1}
N 3220 410 3220 450 {lab=yob1}
N 3220 480 3300 480 {lab=VSS}
N 3220 510 3220 550 {lab=yob2}
N 3220 550 3220 590 {lab=yob2}
N 3220 620 3300 620 {lab=VSS}
N 3220 650 3220 760 {lab=VSS}
C {devices/iopin.sym} -120 -700 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} -120 760 0 1 {name=l2 lab=VSS}
C {devices/ipin.sym} -240 -600 0 0 {name=l3 lab=VBP}
C {devices/ipin.sym} -240 -560 0 0 {name=l4 lab=VBPC}
C {devices/ipin.sym} -240 -520 0 0 {name=l5 lab=VBN}
C {devices/ipin.sym} -240 -480 0 0 {name=l6 lab=VBNC}
C {devices/ipin.sym} -240 -440 0 0 {name=l7 lab=VBPO}
C {devices/ipin.sym} -240 -400 0 0 {name=l8 lab=VBNO}
C {devices/ipin.sym} 300 0 0 0 {name=l9 lab=INP}
C {devices/ipin.sym} 620 0 0 0 {name=l10 lab=INN}
C {devices/ipin.sym} 940 0 0 0 {name=l11 lab=FB}
C {devices/ipin.sym} 1260 0 0 0 {name=l12 lab=REF}
C {devices/opin.sym} 3500 -240 0 0 {name=l13 lab=GP}
C {devices/opin.sym} 3500 120 0 0 {name=l14 lab=GN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MT13
l=10u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l15 lab=VBP}
C {devices/lab_pin.sym} 100 -600 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l17 lab=t1s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=MT12
l=10u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 100 -460 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l20 lab=t1s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=MT11
l=10u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l23 lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MT1C
l=10u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l24 lab=VBPC}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l26 lab=S1}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M1A
l=5u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 0 0 1 {name=l27 lab=S1}
C {devices/lab_pin.sym} 340 80 0 0 {name=l28 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M1B
l=5u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 0 0 1 {name=l29 lab=S1}
C {devices/lab_pin.sym} 660 80 0 0 {name=l30 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M2A
l=5u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l31 lab=S2}
C {devices/lab_pin.sym} 980 80 0 0 {name=l32 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M2B
l=5u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l33 lab=S2}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l35 lab=S2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=MT23
l=10u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l36 lab=VBP}
C {devices/lab_pin.sym} 1700 -600 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l38 lab=t2s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -460 0 0 {name=MT22
l=10u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -460 0 0 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 1700 -460 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1620 -390 0 0 {name=l41 lab=t2s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -320 0 0 {name=MT21
l=10u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 1700 -320 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l44 lab=t2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -180 0 0 {name=MT2C
l=10u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -180 0 0 {name=l45 lab=VBPC}
C {devices/lab_pin.sym} 1700 -180 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 200 0 0 {name=MXC
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l47 lab=VBNC}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1940 120 0 0 {name=l49 lab=X}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l50 lab=xs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 340 0 0 {name=MXD1
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 340 0 0 {name=l51 lab=X}
C {devices/lab_pin.sym} 2020 340 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1940 410 0 0 {name=l53 lab=xd1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 480 0 0 {name=MXD2
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l54 lab=X}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1940 550 0 0 {name=l56 lab=xd2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 620 0 0 {name=MXD3
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 620 0 0 {name=l57 lab=X}
C {devices/lab_pin.sym} 2020 620 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 200 0 0 {name=MYC
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l59 lab=VBNC}
C {devices/lab_pin.sym} 2340 200 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 2260 120 0 0 {name=l61 lab=Y}
C {devices/lab_pin.sym} 2260 270 0 0 {name=l62 lab=ys}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 340 0 0 {name=MYD1
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 340 0 0 {name=l63 lab=Y}
C {devices/lab_pin.sym} 2340 340 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l65 lab=yd1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 480 0 0 {name=MYD2
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l66 lab=Y}
C {devices/lab_pin.sym} 2340 480 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2260 550 0 0 {name=l68 lab=yd2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 620 0 0 {name=MYD3
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 620 0 0 {name=l69 lab=Y}
C {devices/lab_pin.sym} 2340 620 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -600 0 0 {name=MTR2
l=10u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -600 0 0 {name=l71 lab=TR}
C {devices/lab_pin.sym} 2660 -600 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 2580 -530 0 0 {name=l73 lab=tr1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -460 0 0 {name=MTR1
l=10u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -460 0 0 {name=l74 lab=TR}
C {devices/lab_pin.sym} 2660 -460 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 2580 -390 0 0 {name=l76 lab=trs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -320 0 0 {name=MTRC
l=10u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -320 0 0 {name=l77 lab=VBPC}
C {devices/lab_pin.sym} 2660 -320 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2580 -60 0 0 {name=l79 lab=TR}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 200 0 0 {name=MXOC
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 200 0 0 {name=l80 lab=VBNC}
C {devices/lab_pin.sym} 2660 200 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 2580 270 0 0 {name=l82 lab=xo}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 340 0 0 {name=MXO1
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 340 0 0 {name=l83 lab=X}
C {devices/lab_pin.sym} 2660 340 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 2580 410 0 0 {name=l85 lab=xo1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 480 0 0 {name=MXO2
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 480 0 0 {name=l86 lab=X}
C {devices/lab_pin.sym} 2660 480 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2580 550 0 0 {name=l88 lab=xo2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 620 0 0 {name=MXO3
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 620 0 0 {name=l89 lab=X}
C {devices/lab_pin.sym} 2660 620 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -600 0 0 {name=MGPA2
l=10u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 -600 0 0 {name=l91 lab=TR}
C {devices/lab_pin.sym} 2980 -600 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 2900 -530 0 0 {name=l93 lab=gpa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -460 0 0 {name=MGPA1
l=10u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 -460 0 0 {name=l94 lab=TR}
C {devices/lab_pin.sym} 2980 -460 0 1 {name=l95 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -600 0 0 {name=MGPB2
l=10u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l96 lab=TR}
C {devices/lab_pin.sym} 3300 -600 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 3220 -530 0 0 {name=l98 lab=gpb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -460 0 0 {name=MGPB1
l=10u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 -460 0 0 {name=l99 lab=TR}
C {devices/lab_pin.sym} 3300 -460 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 2900 -380 0 0 {name=l101 lab=gps}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -320 0 0 {name=MGPC
l=2u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -320 0 0 {name=l102 lab=VBPO}
C {devices/lab_pin.sym} 3140 -320 0 1 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 200 0 0 {name=MYOC
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l104 lab=VBNO}
C {devices/lab_pin.sym} 3140 200 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l106 lab=gns}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 340 0 0 {name=MYOA1
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 340 0 0 {name=l107 lab=Y}
C {devices/lab_pin.sym} 2980 340 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 2900 410 0 0 {name=l109 lab=yoa1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 480 0 0 {name=MYOA2
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 480 0 0 {name=l110 lab=Y}
C {devices/lab_pin.sym} 2980 480 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2900 550 0 0 {name=l112 lab=yoa2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 620 0 0 {name=MYOA3
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 620 0 0 {name=l113 lab=Y}
C {devices/lab_pin.sym} 2980 620 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 340 0 0 {name=MYOB1
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 340 0 0 {name=l115 lab=Y}
C {devices/lab_pin.sym} 3300 340 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 3220 410 0 0 {name=l117 lab=yob1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 480 0 0 {name=MYOB2
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 480 0 0 {name=l118 lab=Y}
C {devices/lab_pin.sym} 3300 480 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 3220 550 0 0 {name=l120 lab=yob2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 620 0 0 {name=MYOB3
l=10u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 620 0 0 {name=l121 lab=Y}
C {devices/lab_pin.sym} 3300 620 0 1 {name=l122 lab=VSS}
