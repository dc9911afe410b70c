* Gate feed and bias decoupling for the LNA core
.subckt bias_mirror BIAS BIAS_MID G CAS OFF EN VDD VSS

* GATE CHOKE
* About 4.9 kohm of rhigh. M1's gate leaks about 40 nA, which dropped 0.9 mV across the 22 kohm
* choke and put M1's gate under the centre of the replica's chord, 1.2 % of gm. Here it drops
* 0.2 mV, for 0.16 dB of NF and 0.09 dB of S21 at tt. A 32-times copy in MR's gate took 20 ns
* to settle against the 100 ns phase.
XRCH BIAS_MID G VSS rhigh w=1u l=3.2u

* BIAS DECOUPLING
XCB BIAS VSS cap_cmim w=40u l=40u
XCM BIAS_MID VSS cap_cmim w=40u l=40u

* CASCODE GATE
* CAS draws no DC current and sits at VDD, with 2 kohm and 3.8 pF filtering supply noise off M2's gate
XRCAS VDD CAS VSS rppd w=1u l=8u
XCC CAS VSS cap_cmim w=50u l=50u

* CORE POWER-DOWN
* Holds BIAS at VSS while band 2 is chosen or EN is low. The DAC and I_delta keep running into the
* switch while band 2 is chosen, so VBP sees no step when band 1 is chosen again; in sleep they
* are off with VBP. Without the switch BIAS would drift down through MB alone and M1 would draw
* its subthreshold current for milliseconds.
XIOFP OFFN OFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIOFN OFFN OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* OFFI, NAND of OFFN and EN, is high when the band is off or the amplifier sleeps
XNOFP1 OFFI OFFN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNOFP2 OFFI EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNOFN1 OFFI OFFN NOFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNOFN2 NOFM EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOFFN BIAS OFFI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends bias_mirror
