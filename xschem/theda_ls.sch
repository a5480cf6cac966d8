v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {theda_ls: VDDD to VDD level shifter, cross-coupled latch, no static current} -320 -680 0 0 0.4 0.4 {}
T {xc1, xc2: power-up tilt, the latch must settle with N1 high (Y low)
while VDDD is still at 0 V. On a fast VDD ramp the caps decide,
38 fF drag N1 up with VDD and 38 fF hold N2 at VSS. On a slow
ramp they carry almost nothing and the 2:1 widths decide.} 200 -600 0 0 0.25 0.25 {}
T {xp1, xp2: L = 6 um to stay weak against
the pull-downs, xp1 twice as wide for power-up} 720 -520 0 0 0.25 0.25 {}
T {buffers sized for 200 fF of switch
and bias gates on each output} 1340 -520 0 0 0.25 0.25 {}
T {xpi three times as wide as xni: hv PMOS
gives only about 6 uA/um at 1.08 V, ss, 0 C
xni drives the 10 um pull-down gates
in under 1 ns at every corner} -320 100 0 0 0.25 0.25 {}
T {xn1, xn2: minimum L, 10 um, 260 uA
at ss, 0 C and 1.08 V against 11 uA
from a latch PMOS at 3.6 V} 100 100 0 0 0.25 0.25 {}
T {xn3, xn4 hold only the low node. Without them the
latch does not regenerate towards VSS while VDDD
is at 0 V, and a VDD ramp leaves both nodes
floating high. xn4 is the wider one for power-up.} 520 100 0 0 0.25 0.25 {}
T {cwy, cwyb: wire load estimates, runs to
the bias, output-stage and divider gates} 1340 100 0 0 0.25 0.25 {}
N 200 -420 1820 -420 {lab=VDD}
N -260 60 1980 60 {lab=VSS}
N -180 -190 -180 -260 {lab=VDDD}
N -180 -260 -260 -260 {lab=VDDD}
N -180 -160 -100 -160 {lab=VDDD}
N -180 0 -100 0 {lab=VSS}
N -180 30 -180 60 {lab=VSS}
N -180 -130 -180 -80 {lab=AB}
N -180 -80 -180 -30 {lab=AB}
N -220 -160 -220 -80 {lab=A}
N -220 -80 -220 0 {lab=A}
N -300 -80 -220 -80 {lab=A}
N 160 -100 240 -100 {lab=VSS}
N 160 -70 160 60 {lab=VSS}
N 160 -130 160 -200 {lab=N1}
N 160 -200 280 -200 {lab=N1}
N 280 -200 480 -200 {lab=N1}
N 280 -270 280 -200 {lab=N1}
N 280 -330 280 -420 {lab=VDD}
N 480 -270 480 -200 {lab=N1}
N 480 -200 480 -130 {lab=N1}
N 480 -330 480 -420 {lab=VDD}
N 480 -70 480 60 {lab=VSS}
N 480 -300 560 -300 {lab=VDD}
N 480 -100 560 -100 {lab=VSS}
N 760 -270 760 -200 {lab=N2}
N 760 -200 760 -130 {lab=N2}
N 760 -330 760 -420 {lab=VDD}
N 760 -70 760 60 {lab=VSS}
N 760 -300 840 -300 {lab=VDD}
N 760 -100 840 -100 {lab=VSS}
N 760 -200 920 -200 {lab=N2}
N 920 -200 1120 -200 {lab=N2}
N 920 -200 920 -130 {lab=N2}
N 920 -70 920 60 {lab=VSS}
N 1120 -200 1120 -130 {lab=N2}
N 1120 -70 1120 60 {lab=VSS}
N 1120 -100 1200 -100 {lab=VSS}
N 1380 -330 1380 -420 {lab=VDD}
N 1380 -300 1460 -300 {lab=VDD}
N 1380 -100 1460 -100 {lab=VSS}
N 1380 -70 1380 60 {lab=VSS}
N 1340 -300 1340 -200 {lab=N1}
N 1340 -200 1340 -100 {lab=N1}
N 1280 -200 1340 -200 {lab=N1}
N 1380 -270 1380 -200 {lab=Y}
N 1380 -200 1380 -130 {lab=Y}
N 1380 -200 1540 -200 {lab=Y}
N 1540 -200 1600 -200 {lab=Y}
N 1540 -200 1540 -130 {lab=Y}
N 1540 -70 1540 60 {lab=VSS}
N 1820 -330 1820 -420 {lab=VDD}
N 1820 -300 1900 -300 {lab=VDD}
N 1820 -100 1900 -100 {lab=VSS}
N 1820 -70 1820 60 {lab=VSS}
N 1780 -300 1780 -200 {lab=N2}
N 1780 -200 1780 -100 {lab=N2}
N 1720 -200 1780 -200 {lab=N2}
N 1820 -270 1820 -200 {lab=YB}
N 1820 -200 1820 -130 {lab=YB}
N 1820 -200 1980 -200 {lab=YB}
N 1980 -200 2040 -200 {lab=YB}
N 1980 -200 1980 -130 {lab=YB}
N 1980 -70 1980 60 {lab=VSS}
C {devices/iopin.sym} 200 -420 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} -260 -260 0 1 {name=l2 lab=VDDD}
C {devices/iopin.sym} -260 60 0 1 {name=l3 lab=VSS}
C {devices/ipin.sym} -300 -80 0 0 {name=l4 lab=A}
C {devices/opin.sym} 1600 -200 0 0 {name=l5 lab=Y}
C {devices/opin.sym} 2040 -200 0 0 {name=l6 lab=YB}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -160 0 0 {name=pi
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {devices/lab_pin.sym} -100 -160 0 1 {name=l7 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=ni
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {devices/lab_pin.sym} -100 0 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l9 lab=AB}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -100 0 0 {name=n1
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l12 lab=N1}
C {sg13g2_pr/cap_cmim.sym} 280 -300 0 0 {name=c1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -300 0 0 {name=p1
l=6u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l13 lab=N2}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -100 0 0 {name=n3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l15 lab=N2}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -300 0 0 {name=p2
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l17 lab=N1}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -100 0 0 {name=n4
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l19 lab=N1}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 920 -100 0 0 {name=c2
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=n2
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l21 lab=AB}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l23 lab=N2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -300 0 0 {name=py
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -100 0 0 {name=ny
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l26 lab=N1}
C {devices/capa.sym} 1540 -100 0 0 {name=cwy
m=1
value=30f
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=pyb
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=nyb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {devices/lab_pin.sym} 1900 -100 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l29 lab=N2}
C {devices/capa.sym} 1980 -100 0 0 {name=cwyb
m=1
value=30f
}
