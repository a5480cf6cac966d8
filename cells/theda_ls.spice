* theda_ls: VDDD to VDD level shifter, cross-coupled latch, no static current

.subckt theda_ls VDD VDDD VSS A Y YB

* complement of A (VDDD domain)
* hv PMOS gives only about 6 uA/um at 1.08 V, ss and 0 C, so it is three times the NMOS width
xpi AB A VDDD VDDD sg13_hv_pmos w=6u l=0.45u ng=2
* drives the 10 um pull-down gate in under a nanosecond at every corner
xni AB A VSS VSS sg13_hv_nmos w=2u l=0.45u

* pull-downs
* minimum length, 10 um: 260 uA at ss, 0 C and 1.08 V against 11 uA from a latch PMOS at 3.6 V
xn1 N1 A VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xn2 N2 AB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2

* latch PMOS
* 6 um long to stay weak against the pull-downs, and xp1 twice as wide as xp2 for power-up
xp1 N1 N2 VDD VDD sg13_hv_pmos w=0.6u l=6u
xp2 N2 N1 VDD VDD sg13_hv_pmos w=0.3u l=6u

* latch NMOS
* Only hold the low node. Without them the latch has no regeneration towards VSS while VDDD is
* at 0 V, and a VDD ramp leaves both nodes floating high. xn4 is the wider one for power-up.
xn3 N1 N2 VSS VSS sg13_hv_nmos w=0.3u l=1u
xn4 N2 N1 VSS VSS sg13_hv_nmos w=0.6u l=1u

* power-up tilt
* With VDDD at 0 V both pull-downs are off, and the latch must settle with N1 high (Y low).
* On a fast VDD ramp the caps decide, 38 fF dragging N1 up with VDD and 38 fF holding N2 at VSS.
* On a slow ramp they carry almost nothing and the 2:1 widths of xp1/xp2 and xn4/xn3 decide.
xc1 VDD N1 cap_cmim w=5u l=5u
xc2 N2 VSS cap_cmim w=5u l=5u

* output buffers
* sized for 200 fF of switch and bias gates on each output
xpy Y N1 VDD VDD sg13_hv_pmos w=4u l=0.4u
xny Y N1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xpyb YB N2 VDD VDD sg13_hv_pmos w=4u l=0.4u
xnyb YB N2 VSS VSS sg13_hv_nmos w=2u l=0.45u

* wire load estimates, output runs to the bias, output-stage and divider gates
cwy Y VSS 30f
cwyb YB VSS 30f

.ends theda_ls
