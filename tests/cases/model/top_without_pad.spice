* Top level for the model bench's netlist reader without the input pad
.include coil.spice

.subckt incalna RFIN RFOUT RFIN_HB RFOUT_HB VDD VSS VSS_RF VREF CODE4 CODE3 CODE2 CODE1 CODE0
+ CODE_HB5 CODE_HB4 CODE_HB3 CODE_HB2 CODE_HB1 CODE_HB0
+ SEL_HI TRACK_LO TRACK_HI STROBE PD PD_HB OFF_LB OFF_HB EN CMP

* INPUT MATCH
XLP RFIN VSS coil l=2.2n
XCP RFIN VSS cap_cmim w=20u l=20u
XLG RFIN GA coil l=3.3n
XRLG RFIN GA VSS rppd w=1u l=10u
XCDC GA G cap_cmim w=50u l=50u
XLS S VSS_RF coil l=0.2n

* OUTPUT MATCH
XLD VDD D coil l=2.7n
XRLD VDD D VSS rppd w=1u l=100u b=0
XCOUT D DO cap_cmim w=15u l=15u
XRSH RFOUT VSS VSS rppd w=1u l=20u
XROUT DO RFOUT VSS rppd w=8u l=0.6u
XLOP RFOUT VSS coil l=25n

* PAD FRAME
XPADOUT RFOUT VDD VSS rf_pad

* SUPPLY DECOUPLING
XCDEC1 VDD VSS cap_cmim w=60u l=60u
XCDEC2 VDD VSS cap_cmim w=60u l=60u
XRDMP VDD VDMP VSS rppd w=20u l=1u
XCDMP1 VDMP VSS cap_cmim w=70u l=70u
XCDMP2 VDMP VSS cap_cmim w=70u l=70u

* ESTIMATED WIRE LOADS
CW_G G VSS 6f
CW_D D VSS 9f
.ends incalna
