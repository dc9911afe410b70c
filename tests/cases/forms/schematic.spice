* A small core of the same form as netlist/lna_core.spice: M1 of 3 x 4 um, M2 of 2 x 7 um
.subckt lna_core G S D CAS RG RD BIAS SB VSS
XM1 X G S VSS sg13_lv_nmos w=12u l=0.13u ng=3
XM2 D CAS X VSS sg13_lv_nmos w=14u l=0.13u ng=2
XMR XR RG S VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMRC RD CAS XR VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMB BIAS BIAS SB VSS sg13_lv_nmos w=8u l=0.13u ng=2
XD1 S VSS S VSS sg13_lv_nmos w=8u l=0.13u ng=2
XD2 X VSS X VSS sg13_lv_nmos w=14u l=0.13u ng=2
.ends lna_core
