* LNA core: input device, cascode, gm replica and bias mirror diode
.subckt lna_core G S D CAS RG RD BIAS SB VSS

* SIGNAL PATH
* 64 x 4 um: Cgd is 0.4 fF/um and its Miller part widens the input match, so the narrower
* device gains about 2 dB over 64 x 7 um at 6 mA and still meets S11 across the band
XM1 X G S VSS sg13_lv_nmos w=256u l=0.13u ng=64
* M2 at 7/8 of M1's width keeps the drain capacitance down while X stays near 0.55 V
XM2 D CAS X VSS sg13_lv_nmos w=224u l=0.13u ng=32

* REPLICA AND MIRROR
* 4 fingers of M1's own 4 um, so MR is 1/16 of M1, while MB stays at 2 fingers (1/32). ISUB and
* both I_delta copies into RD are twice their sources and R_L and VM's divider half, so the target
* stays 32/R_delta and RD keeps its levels. Every finger draws its own threshold and length, and
* with 2 fingers MR's draw set most of the gm error's 2.7 % sigma over 24 mismatch samples at tt.
* MR sits at the centre of M1's row and shares its source strips, so its source is M1's own S,
* 4.5 mV above VSS_RF on the Ls coil. A 32-times resistor copy matched that level too, but it
* degenerated the replica's chord by gm*R = 4 % and put M1's gm 3.7 % above its target.
XMR XR RG S VSS sg13_lv_nmos w=16u l=0.13u ng=4
* 2 fingers of M2's 7 um (1/16 of M2), so XR swings with the chord as X swings with M1's signal.
* Its drain sits at RD, 0.3 V under D, and DIBL holds XR 13 mV under X at the chord's centre.
* Widening the single finger of the first cut to lift XR shrank its swing and moved the gm
* error by about -0.7 % per um.
XMRC RD CAS XR VSS sg13_lv_nmos w=14u l=0.13u ng=2
* MB's source returns through SB and a 32-times copy of the Ls coil's resistance at the top level
XMB BIAS BIAS SB VSS sg13_lv_nmos w=8u l=0.13u ng=2

* DUMMIES
* Every diffusion island ends on a dummy finger with its gate on VSS and its outer strip on
* the net of the strip beside it, so each dummy is shorted and loads only that net.
* both ends of M1's row
XD1 S VSS S VSS sg13_lv_nmos w=8u l=0.13u ng=2
* one at each end of M2's two halves
XD2 X VSS X VSS sg13_lv_nmos w=28u l=0.13u ng=4
* both ends of MB's island
XD3 SB VSS SB VSS sg13_lv_nmos w=8u l=0.13u ng=2
* both ends of MRC's island, whose outer strips are XR as X is in M2's halves
XD4 XR VSS XR VSS sg13_lv_nmos w=14u l=0.13u ng=2
.ends lna_core
