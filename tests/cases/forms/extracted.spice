* The cells of a bench
* lna_core, typed in the form that Magic's extraction writes
.subckt lna_core G S D CAS RG RD BIAS SB VSS
X0 S G x VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 x G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 D CAS x VSS sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X3 xr RG S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 RD CAS xr VSS sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X5 S G x VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u
+ w=4u l=0.13u pre_layout=0
X6 x CAS D VSS sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X7 S RG xr VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X8 BIAS BIAS SB VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X9 SB BIAS BIAS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X10 S VSS S VSS sg13_lv_nmos ad=1.36p pd=8.68u as=2.5p ps=20u w=4u l=0.13u pre_layout=0
X11 x VSS x VSS sg13_lv_nmos ad=1.33p pd=7.38u as=0 ps=0 w=7u l=0.13u pre_layout=0
Cw0 G S 3.86512e-15
Cw1 G x 3.08976e-15
Cw2 CAS x 1.80516e-15
Cw3 D x 5.01006e-15
Cw4 G VSS 1.48499e-14
.ends lna_core

* bias_mirror
.subckt bias_mirror BIAS BIAS_MID G CAS VDD VSS
XCOPY x G S VSS sg13_lv_nmos w=4u l=0.13u
.ends bias_mirror
