* RF pad with its ESD diodes
.subckt rf_pad PAD VDD VSS

* PAD
* The kit's bondpad model is empty, so the pad's own capacitance to the substrate is written in
* for a 60 um pad on TopMetal2 over the substrate
CPAD PAD VSS 50f

* ESD DIODES
* The kit's 2 kV diodes, one to each rail. Together they load the pad with about 55 fF at 0 V,
* the smallest pair that the kit rates for 2 kV HBM.
XDUP VDD PAD VSS diodevdd_2kv
XDDN VDD PAD VSS diodevss_2kv
.ends rf_pad
