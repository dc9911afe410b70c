* Gate feed and cascode gate decoupling for the model bench's netlist reader
.subckt bias_mirror BIAS BIAS_MID G CAS VDD VSS
XRCH BIAS_MID G VSS rhigh w=1u l=3u
XRCAS VDD CAS VSS rppd w=1u l=7u
XCC CAS VSS cap_cmim w=45u l=45u
.ends bias_mirror
