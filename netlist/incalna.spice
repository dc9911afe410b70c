* incalna analog top: coils, coupling capacitors, leaf blocks and wire loads
.include coil.spice

.subckt incalna RFIN RFOUT VDD VSS VSS_RF VREF CODE4 CODE3 CODE2 CODE1 CODE0
+ SEL_HI TRACK_LO TRACK_HI STROBE PD CMP

* INPUT MATCH
* Two sections, each a resonator. The RFIN bond wire, the pad with its ESD diodes, XCP and XLP
* form the outer, shunt section, tuned near 3.2 GHz. Lg, Cdc and M1's gate with gm*Ls form the
* inner, series section, tuned near 3.9 GHz. Staggered, they hold S11 under -9 dB from 3 to 5 GHz
* while the inner section sees about 30 ohm, and they cut the gain at 2.4 GHz by 6 dB.
* XLP also returns RFIN to VSS at DC, so an ESD pulse on the pad no longer reaches M1's gate
* through Cdc.
XLP RFIN VSS coil l=2.8n
* with the pad's 105 fF, about 0.9 pF in all on the pad
XCP RFIN VSS cap_cmim w=23u l=23u
XLG RFIN GA coil l=3.63n
* 3.1 pF, so Cdc takes part in the inner resonance rather than only blocking DC
XCDC GA G cap_cmim w=45.7u l=45.7u
* Ls and the core return through their own pad, because a VSS wire shared with the output
* and decoupling return couples the output back into the input loop and pulled mu under 1
* for VSS wires above 0.1 nH. The 0.16 nH coil and the 0.1 nH downbonds put R_in_eq near 30 ohm,
* which the outer section raises to 50 ohm.
XLS S VSS_RF coil l=0.16n
* 32 times the coil's 0.402 ohm under MB, so the mirror diode sees M1's source drop
XRSB SB VSS_RF VSS rppd w=16u l=0.53u b=0

* OUTPUT MATCH
* Ld, Cout, the pad and its bond wire load the drain with a broad peak of about 120 ohm near
* 3.4 GHz, and the gain stays within 3 dB from 3 to 5 GHz. No resistor across Ld, because the low
* drain load already holds the input off the drain's resonance.
XLD VDD D coil l=3.0n
XCOUT D DO cap_cmim w=16.85u l=16.85u
* 215 ohm from the pad to VSS gives the port real loss. Without it S22 is near -4 dB and mu falls
* to 0.8, and it costs 1.3 dB of S21.
XRSH RFOUT VSS VSS rppd w=2u l=1.4u
* 5.6 ohm in series with the output damps the drain at high frequency for mu
XROUT DO RFOUT VSS rppd w=40u l=0.6u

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
