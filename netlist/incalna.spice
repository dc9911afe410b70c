* incalna analog top: coils, coupling capacitors, leaf blocks and wire loads
.include coil.spice

.subckt incalna RFIN RFOUT VDD VSS VSS_RF VREF CODE4 CODE3 CODE2 CODE1 CODE0
+ SEL_HI TRACK_LO TRACK_HI STROBE PD CMP

* INPUT MATCH
XLP RFIN VSS coil l=2.29n
XCP RFIN VSS cap_cmim w=25.8u l=25.8u
* Lg resonates the input near 3.9 GHz, and 0.26 nH on chip plus the 0.1 nH VSS_RF bond wire set R_in_eq
XLG RFIN GA coil l=3.75n
XCDC GA G cap_cmim w=60.4u l=60.4u
* Ls and the core return through their own pad, because a VSS wire shared with the output
* and decoupling return couples the output back into the input loop and pulled mu under 1
* for VSS wires above 0.1 nH
XLS S VSS_RF coil l=0.153n
* 32 times the coil's 0.654 ohm under MB, so the mirror diode sees M1's source drop
XRSB SB VSS_RF VSS rppd w=10u l=0.535u b=0

* OUTPUT MATCH
* Ld and Cout put the drain resonance near 3 GHz, at the band's lower edge, where the drain's
* Miller part still widens the input match. 1.7 kohm across Ld lowers its Q to flatten the gain.
XLD VDD D coil l=2.58n
XRLD VDD D VSS rppd w=1u l=218u b=0
XCOUT D DO cap_cmim w=18.5u l=18.5u
* 2 kohm from the pad to VSS gives the port real loss below the band, because Cout
* alone leaves |S22| near 1 there and mu only just above 1
XRSH RFOUT VSS VSS rppd w=1u l=25.9u
* 5 ohm in series with the output damps the drain at high frequency for mu
XROUT DO RFOUT VSS rppd w=8u l=0.662u
XLOP RFOUT VSS coil l=30n

* PAD FRAME
XPADIN RFIN VDD VSS rf_pad
XPADOUT RFOUT VDD VSS rf_pad
XESD VDD VSS VSS_RF esd_clamp

* CORE AND BIAS
XCORE G S D CAS RG RD BIAS SB VSS_RF lna_core
XMIRROR BIAS BIAS_MID G CAS VDD VSS bias_mirror
XDAC VREF CODE4 CODE3 CODE2 CODE1 CODE0 PD BIAS RD VBP VDD VSS bias_dac
XSENSOR VBP BIAS BIAS_MID RG RD HOLD_LO HOLD_HI SEL_HI TRACK_LO TRACK_HI PD VDD VSS gm_sensor
XCMP HOLD_LO HOLD_HI STROBE CMP VDD VSS strongarm

* SUPPLY DECOUPLING
XCDEC1 VDD VSS cap_cmim w=70u l=70u
XCDEC2 VDD VSS cap_cmim w=70u l=70u
* the damped branch takes the Q out of the 1 nH supply wire resonance near 1.3 GHz
XRDMP VDD VDMP VSS rppd w=20u l=1u
XCDMP1 VDMP VSS cap_cmim w=75u l=75u
XCDMP2 VDMP VSS cap_cmim w=75u l=75u

* ESTIMATED WIRE LOADS
* The extracted core carries its own wiring on G and D, so only the routes from its edge to
* Cdc and to Ld and Cout are left here.
CW_G G VSS 5f
CW_D D VSS 8f
CW_RD RD VSS 10f
CW_BIAS BIAS VSS 20f
.ends incalna
