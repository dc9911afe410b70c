* Gate feed and bias decoupling for the LNA core
.subckt bias_mirror BIAS BIAS_MID G CAS VDD VSS

* GATE CHOKE
* about 22 kohm of rhigh costs under 0.05 dB of NF at the series-resonant gate
XRCH BIAS_MID G VSS rhigh w=1u l=14.7u

* BIAS DECOUPLING
XCB BIAS VSS cap_cmim w=40u l=40u
XCM BIAS_MID VSS cap_cmim w=40u l=40u

* CASCODE GATE
* CAS draws no DC current and sits at VDD, with 2 kohm and 3.8 pF filtering supply noise off M2's gate
XRCAS VDD CAS VSS rppd w=1u l=8u
XCC CAS VSS cap_cmim w=50u l=50u
.ends bias_mirror
