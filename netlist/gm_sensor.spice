* Replica gm sensor: chord source, replica gate switches, drain load and track-and-holds
.subckt gm_sensor VBP BIAS BIAS_MID RG RD HOLD_LO HOLD_HI SEL_HI TRACK_LO TRACK_HI PD PD_HB EN VDD VSS

* The I_delta sources use the bias_dac composite unit (6u/2u under 24u/1u, 9.2 uA at tt).
* Each has a series PMOS of the same size, held on in the main source.

* INPUT INVERTERS
XISP SELB SEL_HI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XISN SELB SEL_HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XILP TLB TRACK_LO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XILN TLB TRACK_LO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIHP THB TRACK_HI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIHN THB TRACK_HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIPP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIPN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* SWITCH DRIVERS
XDSP SELI SELB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDSN SELI SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDLP TLI TLB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDLN TLI TLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDHP THI THB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDHN THI THB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDPP PDI PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDPN PDI PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* LO enable, NOR of SELI and PDI
XELP1 ELM SELI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XELP2 ENLO PDI ELM VDD sg13_lv_pmos w=2u l=0.13u ng=1
XELN1 ENLO SELI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XELN2 ENLO PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XELIP ENLOB ENLO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XELIN ENLOB ENLO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* HI enable, NOR of SELB and PDI
XEHP1 EHM SELB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XEHP2 ENHI PDI EHM VDD sg13_lv_pmos w=2u l=0.13u ng=1
XEHN1 ENHI SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEHN2 ENHI PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEHIP ENHIB ENHI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XEHIN ENHIB ENHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* I_DELTA SOURCE
* 7 units, 64 uA at tt. With the DAC's larger unit an eighth unit lifted the source's drain
* above RD, and at 1.14 V and 85 C the copies then ran 3 % above it.
XDL DM VBP VDD VDD sg13_lv_pmos w=42u l=2u ng=7
XDU DS VBP DM VDD sg13_lv_pmos w=168u l=1u ng=7
XDS DR VSS DS VDD sg13_lv_pmos w=12u l=0.13u ng=2
* 3.1 kohm drops 0.2 V, which lifts this drain to the RD level. The copies then see the same
* headroom as the main source, and their ratio holds where 0.3 V less headroom would cost 1 %.
XRDS DR BIAS_HI VSS rppd w=1u l=11.65u b=0

* R_DELTA
* 2 x 250 ohm, so gm target is 2/500 ohm on the replica (1/16) and 64 mS on M1 at tt.
* 8u wide, which keeps the contact share near 4 % of each half.
XRD1 BIAS_HI BIAS_MID VSS rppd w=8u l=7.43u b=0
XRD2 BIAS_MID BIAS VSS rppd w=8u l=7.43u b=0

* REPLICA GATE
XGLN BIAS ENLO RG VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGLP BIAS ENLOB RG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XGHN BIAS_HI ENHI RG VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGHP BIAS_HI ENHIB RG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XGOFF RG PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* COPY GATE LINE
* The copies into RD have their own gate line, so PD parks it at VDD while the main source runs on
XCTN VBP PDB VBPC VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCTP VBP PDI VBPC VDD sg13_lv_pmos w=4u l=0.13u ng=1
XCOFF VBPC PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* I_DELTA COPIES INTO RD
* Together with ISUB this one carries the replica's DC current
XAL AM VBPC VDD VDD sg13_lv_pmos w=84u l=2u ng=14
XAU AS VBPC AM VDD sg13_lv_pmos w=336u l=1u ng=14
XAS RD VSS AS VDD sg13_lv_pmos w=24u l=0.13u ng=4
* HI phase only. It is steered to VSS in LO, not switched off, so that VBP sees no kick.
XBL BM VBPC VDD VDD sg13_lv_pmos w=84u l=2u ng=14
XBU BS VBPC BM VDD sg13_lv_pmos w=336u l=1u ng=14
XBS RD ENHIB BS VDD sg13_lv_pmos w=24u l=0.13u ng=4
XBD VSS ENHI BS VDD sg13_lv_pmos w=24u l=0.13u ng=4

* DRAIN LOAD
* 1.35 kohm, with VM's 0.9 kohm Thevenin in series, gives 2.9 mV at RD per 1 % of gm error
* and keeps the HI level within 0.15 V of VM across the codes
XRL RD VM VSS rppd w=2u l=10.1u b=0

* MID-RAIL NODE
* VM sits at 0.67 VDD, about 0.8 V. MRC's source follows VDD less one VGS, so this keeps 0.15 V
* or more across MRC and 0.3 V of headroom for the copies into RD at every corner. The 0.9 kohm
* Thevenin keeps the sag from the replica's residual DC current small.
XR1 VDD VM VSS rppd w=2u l=10.1u b=0
XR2 VM VB VSS rppd w=2u l=20.3u b=0
XVMS VB PDB VSF VSS sg13_lv_nmos w=8u l=0.13u ng=2
* and on again for band 2's search
XVMS2 VB PDB2 VSF VSS sg13_lv_nmos w=8u l=0.13u ng=2
* EN low opens the divider's foot, the one current of the sensor that VBP does not carry, so
* a sleep during a search needs no clock to stop it. Twice XVMS's width, so its 25 ohm moves VM
* by under 3 mV, which both phases share.
XVME VSF EN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2
XCVM VM VSS cap_cmim w=26u l=26u

* TRACK AND HOLD
* Both holds are equal, so the switch charge and the comparator kickback are common mode.
* Minimum gates keep the charge near 0.5 mV. The caps are 0.6 pF, 0.54 pF at the low MIM corner.
XTLN RD TLI HOLD_LO VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTLP RD TLB HOLD_LO VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCHL HOLD_LO VSS cap_cmim w=20u l=20u
XTHN RD THI HOLD_HI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTHP RD THB HOLD_HI VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCHH HOLD_HI VSS cap_cmim w=20u l=20u

* BAND 2 COPY INTO RD
* The HI phase of band 2's search pushes a copy of band 2's I_delta into RD, as XB does for band 1.
* It hangs on VBP from power-up, because a parked line joined at the search's start kicked VBP.
XIP2P PDB2 PD_HB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIP2N PDB2 PD_HB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDP2P PDI2 PDB2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP2N PDI2 PDB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEH2P1 EH2M SELB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XEH2P2 ENHI2 PDI2 EH2M VDD sg13_lv_pmos w=2u l=0.13u ng=1
XEH2N1 ENHI2 SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEH2N2 ENHI2 PDI2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEH2IP ENHI2B ENHI2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XEH2IN ENHI2B ENHI2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XB2L B2M VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=4
XB2U B2S VBP B2M VDD sg13_lv_pmos w=96u l=1u ng=4
XB2S RD ENHI2B B2S VDD sg13_lv_pmos w=6u l=0.13u ng=1
XB2D VSS ENHI2 B2S VDD sg13_lv_pmos w=6u l=0.13u ng=1
.ends gm_sensor
