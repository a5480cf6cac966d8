v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {theda: instrumentation amplifier, top level} -400 -860 0 0 0.4 0.4 {}
T {control pins into the VDD domain} -260 -760 0 0 0.25 0.25 {}
T {loop: v(FB) - v(REF) = (gm1/gm2)(v(INP) - v(INN)),
gain 10 or 50 set by the divider tap} 480 -400 0 0 0.25 0.25 {}
N -260 -500 -100 -500 {lab=EN}
N -260 -200 -100 -200 {lab=G50}
N -260 260 -120 260 {lab=IBIAS}
N 300 60 480 60 {lab=INP}
N 300 100 480 100 {lab=INN}
N 300 180 480 180 {lab=REF}
N 720 -20 880 -20 {lab=GP}
N 720 20 880 20 {lab=GN}
N 1120 -40 1160 -40 {lab=OUT}
N 1160 -40 1400 -40 {lab=OUT}
N 1160 -40 1160 240 {lab=OUT}
N 1160 240 1200 240 {lab=OUT}
C {devices/iopin.sym} -400 -700 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} -400 -660 0 1 {name=l2 lab=VSS}
C {devices/iopin.sym} -400 -620 0 1 {name=l3 lab=VDDD}
C {devices/iopin.sym} -260 260 0 1 {name=l4 lab=IBIAS}
C {devices/ipin.sym} 300 60 0 0 {name=l5 lab=INP}
C {devices/ipin.sym} 300 100 0 0 {name=l6 lab=INN}
C {devices/iopin.sym} 300 180 0 1 {name=l7 lab=REF}
C {devices/opin.sym} 1400 -40 0 0 {name=l8 lab=OUT}
C {devices/ipin.sym} -260 -500 0 0 {name=l9 lab=EN}
C {devices/ipin.sym} -260 -200 0 0 {name=l10 lab=G50}
C {theda_ls.sym} 0 -500 0 0 {name=XLSEN}
C {devices/lab_pin.sym} -40 -580 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 40 -580 0 1 {name=l12 lab=VDDD}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 100 -520 0 1 {name=l14 lab=EN_H}
C {devices/lab_pin.sym} 100 -480 0 1 {name=l15 lab=EN_HB}
C {theda_ls.sym} 0 -200 0 0 {name=XLSG50}
C {devices/lab_pin.sym} -40 -280 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 40 -280 0 1 {name=l17 lab=VDDD}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l19 lab=G50_H}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l20 lab=G50_HB}
C {theda_bias.sym} 0 300 0 0 {name=XBIAS}
C {devices/lab_pin.sym} 0 140 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 0 460 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -120 300 0 0 {name=l23 lab=EN_H}
C {devices/lab_pin.sym} -120 340 0 0 {name=l24 lab=EN_HB}
C {devices/lab_pin.sym} 120 200 0 1 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 120 240 0 1 {name=l26 lab=VBPC}
C {devices/lab_pin.sym} 120 280 0 1 {name=l27 lab=VBN}
C {devices/lab_pin.sym} 120 320 0 1 {name=l28 lab=VBNC}
C {devices/lab_pin.sym} 120 360 0 1 {name=l29 lab=VBPO}
C {devices/lab_pin.sym} 120 400 0 1 {name=l30 lab=VBNO}
C {theda_gm.sym} 600 0 0 0 {name=XGM}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 600 240 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l33 lab=VBP}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l34 lab=VBPC}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l35 lab=VBN}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l36 lab=VBNC}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l37 lab=VBPO}
C {devices/lab_pin.sym} 480 20 0 0 {name=l38 lab=VBNO}
C {devices/lab_pin.sym} 480 140 0 0 {name=l39 lab=FB}
C {theda_out.sym} 1000 -40 0 0 {name=XOUT}
C {devices/lab_pin.sym} 1000 -240 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1000 160 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l43 lab=VBPC}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l44 lab=VBN}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l45 lab=VBNC}
C {devices/lab_pin.sym} 880 60 0 0 {name=l46 lab=EN_H}
C {devices/lab_pin.sym} 880 100 0 0 {name=l47 lab=EN_HB}
C {theda_fb.sym} 1300 300 0 0 {name=XFB}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l50 lab=REF}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l51 lab=G50_H}
C {devices/lab_pin.sym} 1200 360 0 0 {name=l52 lab=G50_HB}
C {devices/lab_pin.sym} 1400 300 0 1 {name=l53 lab=FB}
