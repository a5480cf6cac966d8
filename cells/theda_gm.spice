* THEDA double-port transconductance stage
.subckt theda_gm VDD VSS VBP VBPC VBN VBNC VBPO VBNO INP INN FB REF GP GN

* tails, 1 uA each, cascoded for about 1 GOhm at 50 Hz
* gm1/gm2 is the tails' current ratio, so their match sets the gain spread. Each tail is
* three 60/10 um segments in series, nine times the area of the unit at the unit's W/L,
* which took sigma(g10) at tt from 0.36% to 0.15% (40 samples). L above 10 um needs the stack.
XMT11 t1 VBP t1s1 VDD sg13_hv_pmos w=60u l=10u ng=6
XMT12 t1s1 VBP t1s2 VDD sg13_hv_pmos w=60u l=10u ng=6
XMT13 t1s2 VBP VDD VDD sg13_hv_pmos w=60u l=10u ng=6
XMT1C S1 VBPC t1 VDD sg13_hv_pmos w=20u l=10u ng=2
XMT21 t2 VBP t2s1 VDD sg13_hv_pmos w=60u l=10u ng=6
XMT22 t2s1 VBP t2s2 VDD sg13_hv_pmos w=60u l=10u ng=6
XMT23 t2s2 VBP VDD VDD sg13_hv_pmos w=60u l=10u ng=6
XMT2C S2 VBPC t2 VDD sg13_hv_pmos w=20u l=10u ng=2

* port 1 (INP, INN) and port 2 (FB, REF): weak inversion, 1000 um2 each for flicker,
* wells tied to their own tail node so gm1/gm2 does not move with common mode
XM1A X INP S1 S1 sg13_hv_pmos w=200u l=5u ng=20
XM1B Y INN S1 S1 sg13_hv_pmos w=200u l=5u ng=20
XM2A Y FB S2 S2 sg13_hv_pmos w=200u l=5u ng=20
XM2B X REF S2 S2 sg13_hv_pmos w=200u l=5u ng=20

* X: low-voltage cascode NMOS diode, 1 uA. Every X and Y mirror device is three 10 um
* segments in series (L = 30 um), because hv NMOS flicker referred to the input falls as 1/L^2
XMXC X VBNC xs VSS sg13_hv_nmos w=10u l=10u ng=1
XMXD1 xs X xd1 VSS sg13_hv_nmos w=20u l=10u ng=2
XMXD2 xd1 X xd2 VSS sg13_hv_nmos w=20u l=10u ng=2
XMXD3 xd2 X VSS VSS sg13_hv_nmos w=20u l=10u ng=2
* X mirror out 1:1 into the turn-round diode
XMXO1 xo X xo1 VSS sg13_hv_nmos w=20u l=10u ng=2
XMXO2 xo1 X xo2 VSS sg13_hv_nmos w=20u l=10u ng=2
XMXO3 xo2 X VSS VSS sg13_hv_nmos w=20u l=10u ng=2
XMXOC TR VBNC xo VSS sg13_hv_nmos w=10u l=10u ng=1

* turn-round PMOS diode, 1 uA, two 10 um segments in series for flicker
XMTR1 trs TR tr1 VDD sg13_hv_pmos w=20u l=10u ng=2
XMTR2 tr1 TR VDD VDD sg13_hv_pmos w=20u l=10u ng=2
XMTRC TR VBPC trs VDD sg13_hv_pmos w=40u l=10u ng=4
* x2 source into GP, own cascode gate VBPO so it stays saturated under abs(Vgs) of MP
XMGPA1 gps TR gpa VDD sg13_hv_pmos w=20u l=10u ng=2
XMGPA2 gpa TR VDD VDD sg13_hv_pmos w=20u l=10u ng=2
XMGPB1 gps TR gpb VDD sg13_hv_pmos w=20u l=10u ng=2
XMGPB2 gpb TR VDD VDD sg13_hv_pmos w=20u l=10u ng=2
XMGPC GP VBPO gps VDD sg13_hv_pmos w=80u l=2u ng=8

* Y: low-voltage cascode NMOS diode, 1 uA
XMYC Y VBNC ys VSS sg13_hv_nmos w=10u l=10u ng=1
XMYD1 ys Y yd1 VSS sg13_hv_nmos w=20u l=10u ng=2
XMYD2 yd1 Y yd2 VSS sg13_hv_nmos w=20u l=10u ng=2
XMYD3 yd2 Y VSS VSS sg13_hv_nmos w=20u l=10u ng=2
* x2 sink from GN, own cascode gate VBNO
XMYOA1 gns Y yoa1 VSS sg13_hv_nmos w=20u l=10u ng=2
XMYOA2 yoa1 Y yoa2 VSS sg13_hv_nmos w=20u l=10u ng=2
XMYOA3 yoa2 Y VSS VSS sg13_hv_nmos w=20u l=10u ng=2
XMYOB1 gns Y yob1 VSS sg13_hv_nmos w=20u l=10u ng=2
XMYOB2 yob1 Y yob2 VSS sg13_hv_nmos w=20u l=10u ng=2
XMYOB3 yob2 Y VSS VSS sg13_hv_nmos w=20u l=10u ng=2
XMYOC GN VBNO gns VSS sg13_hv_nmos w=20u l=2u ng=2

.ends theda_gm
