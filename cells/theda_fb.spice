* theda_fb: feedback divider, 50 equal rppd units, taps for gain 10 and 50

.subckt theda_fb OUT REF FB G50_H G50_HB VDD VSS

* Unit 3 um x 86.6 um, 7.5 kOhm at typical (260 Ohm/sq, 11.7 Ohm a head).
* We use 3 um rather than 2 um because it halves the unit mismatch (0.08 %),
* at the cost of rppd capacitance that brings the T10 lag to about 3 deg.

* 45 units, OUT to T10
xr01 OUT s01 VSS rppd w=3u l=86.6u
xr02 s01 s02 VSS rppd w=3u l=86.6u
xr03 s02 s03 VSS rppd w=3u l=86.6u
xr04 s03 s04 VSS rppd w=3u l=86.6u
xr05 s04 s05 VSS rppd w=3u l=86.6u
xr06 s05 s06 VSS rppd w=3u l=86.6u
xr07 s06 s07 VSS rppd w=3u l=86.6u
xr08 s07 s08 VSS rppd w=3u l=86.6u
xr09 s08 s09 VSS rppd w=3u l=86.6u
xr10 s09 s10 VSS rppd w=3u l=86.6u
xr11 s10 s11 VSS rppd w=3u l=86.6u
xr12 s11 s12 VSS rppd w=3u l=86.6u
xr13 s12 s13 VSS rppd w=3u l=86.6u
xr14 s13 s14 VSS rppd w=3u l=86.6u
xr15 s14 s15 VSS rppd w=3u l=86.6u
xr16 s15 s16 VSS rppd w=3u l=86.6u
xr17 s16 s17 VSS rppd w=3u l=86.6u
xr18 s17 s18 VSS rppd w=3u l=86.6u
xr19 s18 s19 VSS rppd w=3u l=86.6u
xr20 s19 s20 VSS rppd w=3u l=86.6u
xr21 s20 s21 VSS rppd w=3u l=86.6u
xr22 s21 s22 VSS rppd w=3u l=86.6u
xr23 s22 s23 VSS rppd w=3u l=86.6u
xr24 s23 s24 VSS rppd w=3u l=86.6u
xr25 s24 s25 VSS rppd w=3u l=86.6u
xr26 s25 s26 VSS rppd w=3u l=86.6u
xr27 s26 s27 VSS rppd w=3u l=86.6u
xr28 s27 s28 VSS rppd w=3u l=86.6u
xr29 s28 s29 VSS rppd w=3u l=86.6u
xr30 s29 s30 VSS rppd w=3u l=86.6u
xr31 s30 s31 VSS rppd w=3u l=86.6u
xr32 s31 s32 VSS rppd w=3u l=86.6u
xr33 s32 s33 VSS rppd w=3u l=86.6u
xr34 s33 s34 VSS rppd w=3u l=86.6u
xr35 s34 s35 VSS rppd w=3u l=86.6u
xr36 s35 s36 VSS rppd w=3u l=86.6u
xr37 s36 s37 VSS rppd w=3u l=86.6u
xr38 s37 s38 VSS rppd w=3u l=86.6u
xr39 s38 s39 VSS rppd w=3u l=86.6u
xr40 s39 s40 VSS rppd w=3u l=86.6u
xr41 s40 s41 VSS rppd w=3u l=86.6u
xr42 s41 s42 VSS rppd w=3u l=86.6u
xr43 s42 s43 VSS rppd w=3u l=86.6u
xr44 s43 s44 VSS rppd w=3u l=86.6u
xr45 s44 t10 VSS rppd w=3u l=86.6u

* 4 units, T10 to T50
xr46 t10 s46 VSS rppd w=3u l=86.6u
xr47 s46 s47 VSS rppd w=3u l=86.6u
xr48 s47 s48 VSS rppd w=3u l=86.6u
xr49 s48 t50 VSS rppd w=3u l=86.6u

* 1 unit, T50 to REF
xr50 t50 REF VSS rppd w=3u l=86.6u

* Tap switches
* FB sits at 1.4 to 1.6 V, so an off device has more than 1.4 V of reverse gate
* drive and leaks only through its junctions. The PMOS halves keep the on
* resistance near 1.3 to 1.7 kOhm at every corner, well under the 7.4 kOhm T50
* source, and minimum lengths keep junctions and gate area at FB small.
xn10 t10 G50_HB FB VSS sg13_hv_nmos w=2u l=0.45u ng=1
xp10 t10 G50_H FB VDD sg13_hv_pmos w=4u l=0.4u ng=1
xn50 t50 G50_H FB VSS sg13_hv_nmos w=2u l=0.45u ng=1
xp50 t50 G50_HB FB VDD sg13_hv_pmos w=4u l=0.4u ng=1

* Wire loads
* tap runs from the string to the switches, about 100 um of Metal2 each
ct10 t10 VSS 10f
ct50 t50 VSS 10f
* FB run to the Gm stage's M2A gate, about 200 um
cfb FB VSS 20f

.ends theda_fb
