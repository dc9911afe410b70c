* LNA core: input device, cascode, gm replica and bias mirror diode
.subckt lna_core G S D CAS RG RD BIAS VSS

* SIGNAL PATH
* 64 x 4 um: Cgd is 0.4 fF/um and its Miller part widens the input match, so the narrower
* device gains about 2 dB over 64 x 7 um at 6 mA and still meets S11 across the band
XM1 X G S VSS sg13_lv_nmos w=256u l=0.13u ng=64
* M2 at 7/8 of M1's width keeps the drain capacitance down while X stays near 0.55 V
XM2 D CAS X VSS sg13_lv_nmos w=224u l=0.13u ng=32

* REPLICA AND MIRROR
* 2 fingers of M1's own 4 um, so MR and MB are exactly 1/32 of M1
XMR XR RG VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
* one 7 um finger of M2's 32
XMRC RD CAS XR VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMB BIAS BIAS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* DUMMIES
* Every diffusion island ends on a dummy finger with its gate on VSS and its outer strip on
* the net of the strip beside it, so each dummy is shorted and loads only that net.
* one finger at each end of M1's two halves
XD1 S VSS S VSS sg13_lv_nmos w=16u l=0.13u ng=4
* one at each end of M2's two halves
XD2 X VSS X VSS sg13_lv_nmos w=28u l=0.13u ng=4
* both ends of the MR MB MB MR island
XD3 XR VSS XR VSS sg13_lv_nmos w=8u l=0.13u ng=2
* the two ends of MRC's island
XD4 XR VSS XR VSS sg13_lv_nmos w=7u l=0.13u ng=1
XD5 RD VSS RD VSS sg13_lv_nmos w=7u l=0.13u ng=1
.ends lna_core
