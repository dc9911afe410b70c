* Stand-in RF pad for the pad bench, with ngspice's own junction diodes in place of the kit's
.subckt rf_pad PAD VDD VSS
CPAD PAD VSS 50f
DUP PAD VDD pad_diode
DDN VSS PAD pad_diode
.model pad_diode D cjo=30f vj=0.7 m=0.5 rs=10
.ends rf_pad
