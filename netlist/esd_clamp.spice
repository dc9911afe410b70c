* Supply clamp and the diodes between the two grounds
.subckt esd_clamp VDD VSS VSS_RF

* SUPPLY CLAMP
* The kit's 2 kV clamp, to match the RF pads' diodes. Its gate sits on VSS, so it leaks only.
XCL VDD VSS nmoscl_2

* GROUND DIODES
* Anti-parallel, so a discharge between the two ground pads has a path either way, while the
* RF return stays off VSS in normal operation (no DC across them)
XGU VDD VSS_RF VSS diodevss_2kv
XGD VDD VSS VSS_RF diodevss_2kv
.ends esd_clamp
