* Band 2 core: input HBT, NMOS cascode, HBT replica and mirror diode
.subckt hbt_core B E D CAS RB RD VBB EB VSS

* SIGNAL PATH
* 16 instances of 3 emitters. At about 0.17 mA each the noise optimum's real part sits near
* 50 ohm at 7 GHz, and one instance is the replica's 1/16.
XQ1_1 X B E VSS npn13G2 Nx=3
XQ1_2 X B E VSS npn13G2 Nx=3
XQ1_3 X B E VSS npn13G2 Nx=3
XQ1_4 X B E VSS npn13G2 Nx=3
XQ1_5 X B E VSS npn13G2 Nx=3
XQ1_6 X B E VSS npn13G2 Nx=3
XQ1_7 X B E VSS npn13G2 Nx=3
XQ1_8 X B E VSS npn13G2 Nx=3
XQ1_9 X B E VSS npn13G2 Nx=3
XQ1_10 X B E VSS npn13G2 Nx=3
XQ1_11 X B E VSS npn13G2 Nx=3
XQ1_12 X B E VSS npn13G2 Nx=3
XQ1_13 X B E VSS npn13G2 Nx=3
XQ1_14 X B E VSS npn13G2 Nx=3
XQ1_15 X B E VSS npn13G2 Nx=3
XQ1_16 X B E VSS npn13G2 Nx=3
* An HBT cascode would leave Q1 0.29 V of VCE at -20 C and 1.14 V. The NMOS cascode, one 7 um
* finger per Q1 instance, holds X near 0.6 V.
XM2H D CAS X VSS sg13_lv_nmos w=112u l=0.13u ng=16

* REPLICA AND MIRROR
* QR shares Q1's emitter node, so the coil's drop under Q1 is under QR too and the chord is
* taken from the same emitter level as Q1's VBE.
XQR XR RB E VSS npn13G2 Nx=3
* One finger of M2H, so XR sits at X's level and QR sees Q1's VCE
XQRC RD CAS XR VSS sg13_lv_nmos w=7u l=0.13u ng=1
* QB's emitter returns through its own 16-times copy of the Le coil's resistance at the top level
XQB VBB VBB EB VSS npn13G2 Nx=3

* DUMMIES
* One at each end of Q1's row, base shorted to emitter, collector on X
XQD1 X E E VSS npn13G2 Nx=3
XQD2 X E E VSS npn13G2 Nx=3
* both ends of M2H's row
XD2H X VSS X VSS sg13_lv_nmos w=14u l=0.13u ng=2
* both ends of QRC's island
XD4H XR VSS XR VSS sg13_lv_nmos w=7u l=0.13u ng=1
XD5H RD VSS RD VSS sg13_lv_nmos w=7u l=0.13u ng=1
.ends hbt_core
