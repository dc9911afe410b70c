* Five-bit binary bias DAC with a matched subtraction output
.subckt bias_dac VREF CODE4 CODE3 CODE2 CODE1 CODE0 PD EN IOUT ISUB VBP VDD VSS

* Every PMOS source is a composite of a 6u/2u long device under a 24u/1u cascode, both gated
* from VBP. One such pair is one unit (9.2 uA at tt) and a weight of N is N fingers of each.
* The cascode holds the long device near 0.15 V, so the current moves under 0.5 % between
* 0.35 V and 0.65 V of headroom at every corner.
* Each source is steered to its output or dumped to VSS, never switched off. Switching a
* source off moved the charge under its gate and kicked VBP by 3 mV, which took over 200 ns
* to settle on the 30 pF of the gate line.
* The off-side switch pulls its node only to a PMOS threshold above VSS, near the IOUT level.

* REFERENCE
* 0.21 V across 1.4 kohm gives 148 uA. W/L 48u/1u puts VGS near 0.39 V there at tt.
* The unit sits 14 % above the 8.1 uA of a first cut with 6.7 kohm under a 4-unit reference, so
* that the codes keep two steps from either rail from slow MOS with fast passives at 85 C to fast
* MOS with slow passives at -20 C.
* The reference is 16 units, not 4, because its diode's gm sets how fast the 30 pF gate line
* recovers from a kick. With 4 units a kick at band 2's power-down held M1 3.8 % high for three
* cycles (about 130 ns); with 16 it is back within 100 ns, for 110 uA more.
XNREF VBP VREFG XS VSS sg13_lv_nmos w=48u l=1u ng=12
XRREF XS VSS VSS rppd w=8u l=42.8u b=0
* 16 units, so the LSB is a sixteenth of the reference
XPREFL PREF VBP VDD VDD sg13_lv_pmos w=96u l=2u ng=16
* Diode closed on the cascode drain
XPREFU VBP VBP PREF VDD sg13_lv_pmos w=384u l=1u ng=16
* VBP follows VDD through 0.6 pF, so supply steps leave the unit current alone
XCVBP VBP VDD cap_cmim w=20u l=20u

* SLEEP
* EN low takes XNREF's gate from VREF to VSS, so the reference leg draws nothing, and pulls VBP
* to VDD, which turns off every PMOS source on the line: both DAC arrays, ISUB, both I_delta
* sources and their copies. The gate is switched rather than the foot of XRREF, so no switch
* drop sits in series with the 1.4 kohm that sets the unit. The gate draws no DC current, so
* minimum switches pass VREF exactly; with the 1 kohm of VREF's source they charge XNREF's
* 0.5 pF in a few ns.
XIENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XVRTN VREF EN VREFG VSS sg13_lv_nmos w=1u l=0.13u ng=1
XVRTP VREF ENB VREFG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XVRGD VREFG ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 4u pulls the 30 pF gate line to VDD in about 100 ns; on waking it only adds its drain to VBP
XVBPU VBP EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* INPUT INVERTERS
XIC4P C4B CODE4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC4N C4B CODE4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIC3P C3B CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC3N C3B CODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIC2P C2B CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC2N C2B CODE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIC1P C1B CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC1N C1B CODE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIC0P C0B CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC0N C0B CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIPDP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIPDN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* STEERING DRIVERS
XDC4P C4T C4B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDC4N C4T C4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDC3P C3T C3B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDC3N C3T C3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDC2P C2T C2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDC2N C2T C2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDC1P C1T C1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDC1N C1T C1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDC0P C0T C0B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDC0N C0T C0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDPDP PDI PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDPDN PDI PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* IOUT ARRAY
* Steering switches are 1.5u of PMOS per unit, about 20 mV drop at full current
XO4L O4M VBP VDD VDD sg13_lv_pmos w=96u l=2u ng=16
XO4U O4S VBP O4M VDD sg13_lv_pmos w=384u l=1u ng=16
XO4S IOUT C4B O4S VDD sg13_lv_pmos w=24u l=0.13u ng=4
XO4D VSS C4T O4S VDD sg13_lv_pmos w=24u l=0.13u ng=4
XO3L O3M VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=8
XO3U O3S VBP O3M VDD sg13_lv_pmos w=192u l=1u ng=8
XO3S IOUT C3B O3S VDD sg13_lv_pmos w=12u l=0.13u ng=2
XO3D VSS C3T O3S VDD sg13_lv_pmos w=12u l=0.13u ng=2
XO2L O2M VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=4
XO2U O2S VBP O2M VDD sg13_lv_pmos w=96u l=1u ng=4
XO2S IOUT C2B O2S VDD sg13_lv_pmos w=6u l=0.13u ng=1
XO2D VSS C2T O2S VDD sg13_lv_pmos w=6u l=0.13u ng=1
XO1L O1M VBP VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XO1U O1S VBP O1M VDD sg13_lv_pmos w=48u l=1u ng=2
XO1S IOUT C1B O1S VDD sg13_lv_pmos w=3u l=0.13u ng=1
XO1D VSS C1T O1S VDD sg13_lv_pmos w=3u l=0.13u ng=1
XO0L O0M VBP VDD VDD sg13_lv_pmos w=6u l=2u ng=1
XO0U O0S VBP O0M VDD sg13_lv_pmos w=24u l=1u ng=1
XO0S IOUT C0B O0S VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XO0D VSS C0T O0S VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
* Fixed leg of 4 units with its switch held on. With I_delta's 7 units the codes span 11 to
* 42 units, which covers slow MOS with fast passives at 85 C (about 38 units) and fast MOS
* with slow passives at -20 C (about 14 units) with VREF 1 % off either way.
XOFL OFM VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=4
XOFU OFS VBP OFM VDD sg13_lv_pmos w=96u l=1u ng=4
XOFS IOUT VSS OFS VDD sg13_lv_pmos w=6u l=0.13u ng=1
* Half a unit, steered into IOUT once PD is high. The search keeps the largest code whose gm is
* under the target, so the held code reads up to a step low. This leg turns that into half a
* step either side. It is dumped to VSS during the search, so ISUB needs no copy of it.
XOHL OHM VBP VDD VDD sg13_lv_pmos w=3u l=2u ng=1
XOHU OHS VBP OHM VDD sg13_lv_pmos w=12u l=1u ng=1
XOHS IOUT PDB OHS VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XOHD VSS PDI OHS VDD sg13_lv_pmos w=1.5u l=0.13u ng=1

* ISUB GATE LINE
* The subtraction array has its own gate line, so PD can park it at VDD and save its current
XGTN VBP PDB VBPS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XGTP VBP PDI VBPS VDD sg13_lv_pmos w=4u l=0.13u ng=1
XGOFF VBPS PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ISUB ARRAY
* Every leg is twice its IOUT leg, because MR is 1/16 of M1 and MB 1/32
XS4L S4M VBPS VDD VDD sg13_lv_pmos w=192u l=2u ng=32
XS4U S4S VBPS S4M VDD sg13_lv_pmos w=768u l=1u ng=32
XS4S ISUB C4B S4S VDD sg13_lv_pmos w=48u l=0.13u ng=8
XS4D VSS C4T S4S VDD sg13_lv_pmos w=48u l=0.13u ng=8
XS3L S3M VBPS VDD VDD sg13_lv_pmos w=96u l=2u ng=16
XS3U S3S VBPS S3M VDD sg13_lv_pmos w=384u l=1u ng=16
XS3S ISUB C3B S3S VDD sg13_lv_pmos w=24u l=0.13u ng=4
XS3D VSS C3T S3S VDD sg13_lv_pmos w=24u l=0.13u ng=4
XS2L S2M VBPS VDD VDD sg13_lv_pmos w=48u l=2u ng=8
XS2U S2S VBPS S2M VDD sg13_lv_pmos w=192u l=1u ng=8
XS2S ISUB C2B S2S VDD sg13_lv_pmos w=12u l=0.13u ng=2
XS2D VSS C2T S2S VDD sg13_lv_pmos w=12u l=0.13u ng=2
XS1L S1M VBPS VDD VDD sg13_lv_pmos w=24u l=2u ng=4
XS1U S1S VBPS S1M VDD sg13_lv_pmos w=96u l=1u ng=4
XS1S ISUB C1B S1S VDD sg13_lv_pmos w=6u l=0.13u ng=2
XS1D VSS C1T S1S VDD sg13_lv_pmos w=6u l=0.13u ng=2
XS0L S0M VBPS VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XS0U S0S VBPS S0M VDD sg13_lv_pmos w=48u l=1u ng=2
XS0S ISUB C0B S0S VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0D VSS C0T S0S VDD sg13_lv_pmos w=3u l=0.13u ng=2
* Fixed leg, as in IOUT
XSFL SFM VBPS VDD VDD sg13_lv_pmos w=48u l=2u ng=8
XSFU SFS VBPS SFM VDD sg13_lv_pmos w=192u l=1u ng=8
XSFS ISUB VSS SFS VDD sg13_lv_pmos w=12u l=0.13u ng=2
.ends bias_dac
