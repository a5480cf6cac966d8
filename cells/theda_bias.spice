* THEDA bias distribution
.subckt theda_bias VDD VSS IBIAS EN_H EN_HB VBP VBPC VBN VBNC VBPO VBNO

* master: 0.5 uA from the IBIAS sink, PMOS unit W/L 10u/10u
XMB1 b1 VBP VDD VDD sg13_hv_pmos w=10u l=10u ng=1
XMB1C VBP VBPC b1 VDD sg13_hv_pmos w=10u l=10u ng=1
* series switch, open in power-down so the SoC sink carries nothing
XMSW VBP EN_HB IBIAS VDD sg13_hv_pmos w=2u l=0.5u ng=1

* NMOS master, 0.5 uA, unit W/L 5u/10u (same density as the X and Y mirrors)
* no cascode on this PMOS, so VBN never waits for VBPC at start-up
XMP2 VBN VBP VDD VDD sg13_hv_pmos w=10u l=10u ng=1
XMN2C VBN VBNC n2 VSS sg13_hv_nmos w=5u l=10u ng=1
XMN2 n2 VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1

* VBPC: 0.25 uA into a narrow diode sets the cascode gates below the unit's gate.
* At 0.4 um the stacked tails keep about 0.1 V of saturation margin at ss_cold and 3.0 V.
XMN3 n3 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XMN3C VBPC VBNC n3 VSS sg13_hv_nmos w=2.5u l=10u ng=1
XMPC VBPC VBPC VDD VDD sg13_hv_pmos w=0.4u l=10u ng=1

* VBNC: 0.25 uA from VDD into a narrow NMOS diode
XMP4 VBNC VBP VDD VDD sg13_hv_pmos w=5u l=10u ng=1
XMNC1 VBNC VBNC nc1 VSS sg13_hv_nmos w=0.6u l=10u ng=1
XMNC2 nc1 VBNC VSS VSS sg13_hv_nmos w=0.6u l=10u ng=1

* VBPO: output-branch PMOS cascode gate, close to VDD for headroom under GP
XMN5 n5 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XMN5C VBPO VBNC n5 VSS sg13_hv_nmos w=2.5u l=10u ng=1
XMPO1 VBPO VBPO po1 VDD sg13_hv_pmos w=2u l=10u ng=1
XMPO2 po1 VBPO VDD VDD sg13_hv_pmos w=2u l=10u ng=1

* VBNO: output-branch NMOS cascode gate
XMP6 VBNO VBP VDD VDD sg13_hv_pmos w=5u l=10u ng=1
XMNO1 VBNO VBNO no1 VSS sg13_hv_nmos w=0.8u l=10u ng=1
XMNO2 no1 VBNO VSS VSS sg13_hv_nmos w=0.8u l=10u ng=1

* power-down pulls
XMPU1 VBP EN_H VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMPU2 VBPC EN_H VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMPU3 VBPO EN_H VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMPD1 VBN EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPD2 VBNC EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPD3 VBNO EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* wire load estimates, bias lines routed across the macro
CW1 VBP VSS 30f
CW2 VBPC VSS 30f
CW3 VBN VSS 30f
CW4 VBNC VSS 30f
CW5 VBPO VSS 20f
CW6 VBNO VSS 20f
.ends theda_bias
