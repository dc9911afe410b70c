* incalna analog top: coils, coupling capacitors, leaf blocks and wire loads
.include coil.spice

.subckt incalna RFIN RFOUT RFIN_HB RFOUT_HB VDD VSS VSS_RF VREF CODE4 CODE3 CODE2 CODE1 CODE0
+ CODE_HB5 CODE_HB4 CODE_HB3 CODE_HB2 CODE_HB1 CODE_HB0
+ SEL_HI TRACK_LO TRACK_HI STROBE PD PD_HB OFF_LB OFF_HB EN CMP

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
XMIRROR BIAS BIAS_MID G CAS OFF_LB EN VDD VSS bias_mirror
XDAC VREF CODE4 CODE3 CODE2 CODE1 CODE0 PD EN BIAS RD VBP VDD VSS bias_dac
XSENSOR VBP BIAS BIAS_MID RG RD HOLD_LO HOLD_HI SEL_HI TRACK_LO TRACK_HI PD PD_HB EN VDD VSS gm_sensor
XCMP HOLD_LO HOLD_HI STROBE CMP VDD VSS strongarm

* BAND 2 INPUT MATCH
* The same two sections as band 1's, a shunt resonator on the RFIN_HB pad and the series
* resonance of Lb, Cdc_hb and Q1's base with gm*Le. XLP_HB also returns the pad to VSS at DC.
XLP_HB RFIN_HB VSS coil l=6.07n
* 0.29 pF, with the pad about 0.4 pF on the pad
XCP_HB RFIN_HB VSS cap_cmim w=13.9u l=13.9u
XLB RFIN_HB GB coil l=1.53n
* 0.49 pF takes part in the series resonance
XCDC_HB GB B cap_cmim w=18u l=18u
* Q1's base is fed from QB's node through a coil, whose 5 ohm drops under 0.1 mV with Q1's
* base current. A resistor here would need a copy in QR's base, and that copy divides the chord.
* At 2 nH the coil is also the shunt arm of the series resonance's base side.
XLCH B VBB coil l=2.01n
* 0.15 pF from base to emitter, which sets R_in near 38 ohm at tt with the 0.2 nH coil
XCBE B E cap_cmim w=10.1u l=10.1u
* Le is twice VSS_RF's 0.1 nH downbonds, so their spread moves R_in by a third of theirs
XLE E VSS_RF coil l=0.2n
* 16 times the Le coil's 0.503 ohm under QB, so the mirror diode sees Q1's emitter drop
XREB EB VSS_RF VSS rppd w=24u l=0.47u b=0
* QB's node is the base's AC ground behind the choke
XCBB VBB VSS cap_cmim w=60u l=60u

* BAND 2 OUTPUT MATCH
* Ld_hb with the drain's capacitance peaks near 7 GHz, Cout_hb and the wire match it to 50 ohm
XLD_HB VDD DH coil l=2.91n
XCOUT_HB DH DOH cap_cmim w=8.1u l=8.1u
* 280 ohm at the pad and 4.6 ohm in series give the port the loss that holds mu up to 30 GHz
XRSH_HB RFOUT_HB VSS VSS rppd w=2u l=1.89u
XROUT_HB DOH RFOUT_HB VSS rppd w=40u l=0.44u

* BAND 2 PAD FRAME
XPADIN_HB RFIN_HB VDD VSS rf_pad
XPADOUT_HB RFOUT_HB VDD VSS rf_pad

* BAND 2 CORE AND BIAS
XCORE_HB B E DH CAS RB RD VBB EB VSS hbt_core
XBIAS_HB VBP CODE_HB5 CODE_HB4 CODE_HB3 CODE_HB2 CODE_HB1 CODE_HB0 PD_HB OFF_HB EN SEL_HI VBB TOP_HB BOT_HB
+ RB RD VDD VSS hbt_bias

* SUPPLY DECOUPLING
XCDEC1 VDD VSS cap_cmim w=70u l=70u
XCDEC2 VDD VSS cap_cmim w=70u l=70u
* the damped branch takes the Q out of the 1 nH supply wire resonance near 1.3 GHz
XRDMP VDD VDMP VSS rppd w=20u l=1u
XCDMP1 VDMP VSS cap_cmim w=75u l=75u
XCDMP2 VDMP VSS cap_cmim w=75u l=75u

* ESTIMATED WIRE LOADS
* The extracted core carries its own wiring on G and D, so only the routes from its edge to
* Cdc and to Ld and Cout are left here. RD's wiring lies inside the drawn sensor.
CW_G G VSS 5f
CW_D D VSS 8f
CW_BIAS BIAS VSS 20f
CW_B B VSS 10f
CW_DH DH VSS 10f
CW_VBB VBB VSS 20f
.ends incalna
