* THEDA class-AB output stage
.subckt theda_out VDD VSS VBP VBPC VBN VBNC GP GN OUT EN_H EN_HB

* common-source push-pull, Iq 3.7 uA
* Wide devices and Iq near a third of the 11 uA load peak keep the gate swing small, which sets
* the distortion at 50 Hz. Fingers of 8/4 um (PMOS) and 2/4 um (NMOS) match the stack diodes.
XMP OUT GP VDD VDD sg13_hv_pmos w=112u l=4u ng=14
XMN OUT GN VSS VSS sg13_hv_nmos w=28u l=4u ng=14

* floating class-AB pair, 1 uA each of the 2 uA that passes from GP to GN
XMFP GN VFP GP VDD sg13_hv_pmos w=16u l=4u ng=4
XMFN fnd VFN GN VSS sg13_hv_nmos w=4u l=4u ng=4
* cascode for MFN, gate on VBP
* With its drain on GP, MFN held 2.3 V at ff_hot and 3.6 V, and its avalanche current into GP
* took 21 dB off the loop gain. The cascode leaves MFN about 1.25 V there.
XMFNC GP VBP fnd VSS sg13_hv_nmos w=4u l=2u ng=1

* translinear stacks, 0.5 uA each: MP = 7 x MDP1, MFP = 2 x MDP2 (and the same for NMOS)
* Loop devices are 4 um long at the W/L that 2 um ones would have, so each has four times
* the gate area and half the Vt mismatch that sets Iq. Each diode is two fingers, placed
* symmetrically in its partner's row.
XMDP1 pa pa VDD VDD sg13_hv_pmos w=16u l=4u ng=2
XMDP2 VFP VFP pa VDD sg13_hv_pmos w=8u l=4u ng=2
XMSN VFP VBNC sn VSS sg13_hv_nmos w=5u l=10u ng=1
XMSN0 sn VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XMDN1 na na VSS VSS sg13_hv_nmos w=4u l=4u ng=2
XMDN2 VFN VFN na VSS sg13_hv_nmos w=2u l=4u ng=2
XMSP VFN VBPC sp VDD sg13_hv_pmos w=10u l=10u ng=1
XMSP0 sp VBP VDD VDD sg13_hv_pmos w=10u l=10u ng=1

* Miller compensation from OUT to both gates, 3.4 pF each, and 16 kOhm nulling resistors
* With the wider output devices, 3.75 pF would hold the gain-10 crossover at 40 kHz, but the
* ripple current that each capacitor draws through its gate costs 2 dB of PSRR at 10 kHz.
* 3.4 pF puts the crossover near 42 kHz and keeps that PSRR above 40.5 dB.
XCC1 OUT c1 cap_cmim w=50u l=45u
XRZ1 c1 GP VSS rppd w=1u l=60u
XCC2 OUT c2 cap_cmim w=50u l=45u
XRZ2 c2 GN VSS rppd w=1u l=60u

* power-down: both output devices and the stacks off
XMOFFP GP EN_H VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMOFFN GN EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMOFFFP VFP EN_H VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMOFFFN VFN EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends theda_out
