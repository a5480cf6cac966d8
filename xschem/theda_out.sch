v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {theda_out: class-AB output stage} -200 -900 0 0 0.4 0.4 {}
T {translinear stacks, 0.5 uA each:
MP = 7 x MDP1, MFP = 2 x MDP2,
and the same for the NMOS side.
Loop devices at L = 4 um, four times
the gate area, halve their mismatch.} -120 -800 0 0 0.25 0.25 {}
T {floating class-AB pair, 1 uA each
of the 2 uA that passes from GP to GN.
MFNC on VBP: with its drain on GP,
MFN held 2.3 V at ff_hot and 3.6 V,
and its avalanche current into GP
took 21 dB off the loop gain.} 600 -800 0 0 0.25 0.25 {}
T {common-source push-pull, Iq 3.7 uA.
Wide devices and Iq near a third of
the 11 uA load peak keep the gate
swing small, which sets the distortion.
Unit fingers match the stack diodes.} 1120 -800 0 0 0.25 0.25 {}
T {Miller compensation from OUT to both
gates, 3.4 pF each, and 16 kOhm nulling
resistors. 3.75 pF would hold the gain-10
crossover at 40 kHz but costs 2 dB of
PSRR at 10 kHz, so 3.4 pF puts it near
42 kHz.} 1440 -800 0 0 0.25 0.25 {}
T {power-down: output devices
and stacks off} 1960 -800 0 0 0.25 0.25 {}
N -120 -600 2340 -600 {lab=VDD}
N -120 120 2340 120 {lab=VSS}
N 20 -510 20 -600 {lab=VDD}
N 20 -480 100 -480 {lab=VDD}
N 20 -450 20 -410 {lab=pa}
N 20 -410 20 -370 {lab=pa}
N 20 -340 100 -340 {lab=VDD}
N 20 -310 20 -240 {lab=VFP}
N 20 -240 20 -170 {lab=VFP}
N 20 -140 100 -140 {lab=VSS}
N 20 -110 20 -70 {lab=sn}
N 20 -70 20 -30 {lab=sn}
N 20 0 100 0 {lab=VSS}
N 20 30 20 120 {lab=VSS}
N 340 -510 340 -600 {lab=VDD}
N 340 -480 420 -480 {lab=VDD}
N 340 -450 340 -410 {lab=sp}
N 340 -410 340 -370 {lab=sp}
N 340 -340 420 -340 {lab=VDD}
N 340 -310 340 -240 {lab=VFN}
N 340 -240 340 -170 {lab=VFN}
N 340 -140 420 -140 {lab=VSS}
N 340 -110 340 -70 {lab=na}
N 340 -70 340 -30 {lab=na}
N 340 0 420 0 {lab=VSS}
N 340 30 340 120 {lab=VSS}
N 600 -320 720 -320 {lab=GP}
N 720 -320 1020 -320 {lab=GP}
N 1020 -320 1220 -320 {lab=GP}
N 600 -160 720 -160 {lab=GN}
N 720 -160 1020 -160 {lab=GN}
N 1020 -160 1220 -160 {lab=GN}
N 720 -320 720 -270 {lab=GP}
N 720 -210 720 -160 {lab=GN}
N 720 -240 800 -240 {lab=VDD}
N 1020 -290 1020 -270 {lab=fnd}
N 1020 -210 1020 -160 {lab=GN}
N 1020 -240 1100 -240 {lab=VSS}
N 1260 -510 1260 -600 {lab=VDD}
N 1260 -480 1340 -480 {lab=VDD}
N 1220 -480 1220 -320 {lab=GP}
N 1260 0 1340 0 {lab=VSS}
N 1260 30 1260 120 {lab=VSS}
N 1220 0 1220 -160 {lab=GN}
N 1260 -450 1260 -240 {lab=OUT}
N 1260 -240 1260 -30 {lab=OUT}
N 1260 -240 1440 -240 {lab=OUT}
N 1440 -240 1600 -240 {lab=OUT}
N 1600 -240 1760 -240 {lab=OUT}
N 1760 -240 1840 -240 {lab=OUT}
N 1440 -290 1440 -240 {lab=OUT}
N 1440 -350 1440 -400 {lab=c1}
N 1440 -460 1440 -500 {lab=GP}
N 1600 -190 1600 -240 {lab=OUT}
N 1600 -130 1600 -90 {lab=c2}
N 1600 -30 1600 10 {lab=GN}
N 2020 -510 2020 -600 {lab=VDD}
N 2020 -480 2100 -480 {lab=VDD}
N 2020 -450 2020 -400 {lab=GP}
N 2340 -510 2340 -600 {lab=VDD}
N 2340 -480 2420 -480 {lab=VDD}
N 2340 -450 2340 -400 {lab=VFP}
N 2020 -30 2020 -80 {lab=GN}
N 2020 0 2100 0 {lab=VSS}
N 2020 30 2020 120 {lab=VSS}
N 2340 -30 2340 -80 {lab=VFN}
N 2340 0 2420 0 {lab=VSS}
N 2340 30 2340 120 {lab=VSS}
N 1020 -460 1100 -460 {lab=VSS}
C {devices/iopin.sym} -120 -600 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} -120 120 0 1 {name=l2 lab=VSS}
C {devices/ipin.sym} -200 -440 0 0 {name=l3 lab=VBP}
C {devices/ipin.sym} -200 -400 0 0 {name=l4 lab=VBPC}
C {devices/ipin.sym} -200 -360 0 0 {name=l5 lab=VBN}
C {devices/ipin.sym} -200 -320 0 0 {name=l6 lab=VBNC}
C {devices/ipin.sym} 600 -320 0 0 {name=l7 lab=GP}
C {devices/ipin.sym} 600 -160 0 0 {name=l8 lab=GN}
C {devices/opin.sym} 1840 -240 0 0 {name=l9 lab=OUT}
C {devices/ipin.sym} -200 -240 0 0 {name=l10 lab=EN_H}
C {devices/ipin.sym} -200 -200 0 0 {name=l11 lab=EN_HB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MDP1
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l12 lab=pa}
C {devices/lab_pin.sym} 100 -480 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l14 lab=pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MDP2
l=4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l15 lab=VFP}
C {devices/lab_pin.sym} 100 -340 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l17 lab=VFP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=MSN
l=10u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l18 lab=VBNC}
C {devices/lab_pin.sym} 100 -140 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l20 lab=sn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSN0
l=10u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l21 lab=VBN}
C {devices/lab_pin.sym} 100 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -480 0 0 {name=MSP0
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 340 -410 0 0 {name=l25 lab=sp}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -340 0 0 {name=MSP
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -340 0 0 {name=l26 lab=VBPC}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l28 lab=VFN}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -140 0 0 {name=MDN2
l=4u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -140 0 0 {name=l29 lab=VFN}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 340 -70 0 0 {name=l31 lab=na}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MDN1
l=4u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 0 0 0 {name=l32 lab=na}
C {devices/lab_pin.sym} 420 0 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -240 0 0 {name=MFP
l=4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l34 lab=VFP}
C {devices/lab_pin.sym} 800 -240 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=MFN
l=4u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l36 lab=VFN}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -480 0 0 {name=MP
l=4u
w=112u
ng=14
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -480 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MN
l=4u
w=28u
ng=14
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 -320 2 0 {name=CC1
model=cap_cmim
w=50e-6
l=45e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1440 -430 2 0 {name=RZ1
w=1u
l=60u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=15.6k
}
C {devices/lab_pin.sym} 1440 -400 0 1 {name=l40 lab=c1}
C {devices/lab_pin.sym} 1440 -500 0 1 {name=l41 lab=GP}
C {sg13g2_pr/cap_cmim.sym} 1600 -160 0 0 {name=CC2
model=cap_cmim
w=50e-6
l=45e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1600 -60 0 0 {name=RZ2
w=1u
l=60u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=15.6k
}
C {devices/lab_pin.sym} 1600 -90 0 0 {name=l42 lab=c2}
C {devices/lab_pin.sym} 1600 10 0 1 {name=l43 lab=GN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -480 0 0 {name=MOFFP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -480 0 0 {name=l44 lab=EN_H}
C {devices/lab_pin.sym} 2100 -480 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l46 lab=GP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -480 0 0 {name=MOFFFP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -480 0 0 {name=l47 lab=EN_H}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 2340 -400 0 0 {name=l49 lab=VFP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MOFFN
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l50 lab=EN_HB}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2020 -80 0 0 {name=l52 lab=GN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 0 0 0 {name=MOFFFN
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l53 lab=EN_HB}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2340 -80 0 0 {name=l55 lab=VFN}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l58 lab=fnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -460 0 0 {name=MFNC
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -460 0 0 {name=l59 lab=VBP}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l60 lab=GP}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l61 lab=fnd}
C {devices/lab_pin.sym} 1100 -460 0 1 {name=l62 lab=VSS}
