* Band 2 bias: six-bit DAC array, I_delta source and sink, R_delta string, replica base switches
.subckt hbt_bias VBP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 PD OFF EN SEL_HI VBB TOP BOT RB RD VDD VSS

* The array hangs on band 1's reference line VBP. Its step is 0.225 of band 1's unit, a 1.35u/2u
* device under a 5.4u/1u cascode (2.1 uA at tt), because an HBT's gm follows its current and one
* step must move Q1's gm by under 2 % at every corner. Fast MOS at -20 C needs the fewest steps.

* INPUT GATES
* Each code bit is a NAND with OFFB, so a powered-down band steers every bit to the dump.
XIC5P C5B CODE5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC5Q C5B OFFB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC5N C5B CODE5 N5M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC5M N5M OFFB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC4P C4B CODE4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC4Q C4B OFFB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC4N C4B CODE4 N4M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC4M N4M OFFB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC3P C3B CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC3Q C3B OFFB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC3N C3B CODE3 N3M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC3M N3M OFFB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC2P C2B CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC2Q C2B OFFB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC2N C2B CODE2 N2M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC2M N2M OFFB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC1P C1B CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC1Q C1B OFFB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC1N C1B CODE1 N1M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC1M N1M OFFB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC0P C0B CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC0Q C0B OFFB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIC0N C0B CODE0 N0M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIC0M N0M OFFB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIPDP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIPDN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Rounding leg into QB once PD is high, unless the band is powered down
XIHSP HSB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIHSQ HSB OFFB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIHSN HSB PD HSM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIHSM HSM OFFB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDHSP HST HSB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDHSN HST HSB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIOFFP OFFN OFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIOFFN OFFN OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* OFFI, NAND of OFFN and EN, powers the band down when it is not chosen or the amplifier sleeps
XNOFP1 OFFI OFFN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNOFP2 OFFI EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNOFN1 OFFI OFFN NOFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNOFN2 NOFM EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XISELP SELB SEL_HI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XISELN SELB SEL_HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* SWITCH DRIVERS
XDC5P C5T C5B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDC5N C5T C5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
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
XDOFFP OFFB OFFI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDOFFN OFFB OFFI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDSELP SELI SELB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDSELN SELI SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* IOUT ARRAY INTO QB
* Every source is steered to QB's node or to the dump DMP, which sits a VBE up like QB's node
* and near RD's level, so no steering edge and no power-down moves the cascodes' drains by more
* than about 60 mV. Steering to VSS moved them 0.7 V at DONE and pulled VBP down by 6 mV, which
* held M1 3.8 % high for three cycles.
XO5L O5M VBP VDD VDD sg13_lv_pmos w=43.2u l=2u ng=32
XO5U O5S VBP O5M VDD sg13_lv_pmos w=172.8u l=1u ng=32
XO5S VBB C5B O5S VDD sg13_lv_pmos w=12u l=0.13u ng=2
XO5D DMP C5T O5S VDD sg13_lv_pmos w=12u l=0.13u ng=2
XO4L O4M VBP VDD VDD sg13_lv_pmos w=21.6u l=2u ng=16
XO4U O4S VBP O4M VDD sg13_lv_pmos w=86.4u l=1u ng=16
XO4S VBB C4B O4S VDD sg13_lv_pmos w=6u l=0.13u ng=1
XO4D DMP C4T O4S VDD sg13_lv_pmos w=6u l=0.13u ng=1
XO3L O3M VBP VDD VDD sg13_lv_pmos w=10.8u l=2u ng=8
XO3U O3S VBP O3M VDD sg13_lv_pmos w=43.2u l=1u ng=8
XO3S VBB C3B O3S VDD sg13_lv_pmos w=3u l=0.13u ng=1
XO3D DMP C3T O3S VDD sg13_lv_pmos w=3u l=0.13u ng=1
XO2L O2M VBP VDD VDD sg13_lv_pmos w=5.4u l=2u ng=4
XO2U O2S VBP O2M VDD sg13_lv_pmos w=21.6u l=1u ng=4
XO2S VBB C2B O2S VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XO2D DMP C2T O2S VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XO1L O1M VBP VDD VDD sg13_lv_pmos w=2.7u l=2u ng=2
XO1U O1S VBP O1M VDD sg13_lv_pmos w=10.8u l=1u ng=2
XO1S VBB C1B O1S VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XO1D DMP C1T O1S VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XO0L O0M VBP VDD VDD sg13_lv_pmos w=1.35u l=2u ng=1
XO0U O0S VBP O0M VDD sg13_lv_pmos w=5.4u l=1u ng=1
XO0S VBB C0B O0S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XO0D DMP C0T O0S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* Fixed leg of 47 steps, so the codes span 47 to 110 steps. QB needs about 53 steps at ff_cold
* and 101 at ss_hot, and VREF 1 % off moves that by 4.5 %.
XOFL OFM VBP VDD VDD sg13_lv_pmos w=63.45u l=2u ng=47
XOFU OFS VBP OFM VDD sg13_lv_pmos w=253.8u l=1u ng=47
* The fixed leg too goes to the dump when the band is powered down
XOFS VBB OFFI OFS VDD sg13_lv_pmos w=12u l=0.13u ng=2
XOFD DMP OFFB OFS VDD sg13_lv_pmos w=12u l=0.13u ng=2
* Rounding leg, steered into QB once PD is high and to the dump while PD is low or the band is
* powered down. It is a whole step, not half of one, because the loop lands low. The drawn
* comparator kept an "above target" decision with its holds 0.26 mV the other way, and the chord
* reads Q1's gm about 0.75 % low at tt, so half a step held Q1's gm 2.25 % under its target there.
XOHL OHM VBP VDD VDD sg13_lv_pmos w=1.35u l=2u ng=1
XOHU OHS VBP OHM VDD sg13_lv_pmos w=5.4u l=1u ng=1
XOHS VBB HSB OHS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XOHD DMP HST OHS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* ISUB STEERING
* The copy runs from power-up and is steered into RD only during band 2's search, and to the dump
* otherwise, which sits within 0.1 V of RD. A gate line
* parked at VDD and joined to VBP when band 2's search began pulled VBP up, and M1's current fell
* from 7.4 to 4.8 mA for a cycle, which read as band 1 settling at cycle 39.
XISW RD PDI ISH VDD sg13_lv_pmos w=12u l=0.13u ng=2
XISD DMP PDB ISH VDD sg13_lv_pmos w=12u l=0.13u ng=2

* ISUB ARRAY INTO RD
XS5L S5M VBP VDD VDD sg13_lv_pmos w=43.2u l=2u ng=32
XS5U S5S VBP S5M VDD sg13_lv_pmos w=172.8u l=1u ng=32
XS5S ISH C5B S5S VDD sg13_lv_pmos w=12u l=0.13u ng=2
XS5D DMP C5T S5S VDD sg13_lv_pmos w=12u l=0.13u ng=2
XS4L S4M VBP VDD VDD sg13_lv_pmos w=21.6u l=2u ng=16
XS4U S4S VBP S4M VDD sg13_lv_pmos w=86.4u l=1u ng=16
XS4S ISH C4B S4S VDD sg13_lv_pmos w=6u l=0.13u ng=1
XS4D DMP C4T S4S VDD sg13_lv_pmos w=6u l=0.13u ng=1
XS3L S3M VBP VDD VDD sg13_lv_pmos w=10.8u l=2u ng=8
XS3U S3S VBP S3M VDD sg13_lv_pmos w=43.2u l=1u ng=8
XS3S ISH C3B S3S VDD sg13_lv_pmos w=3u l=0.13u ng=1
XS3D DMP C3T S3S VDD sg13_lv_pmos w=3u l=0.13u ng=1
XS2L S2M VBP VDD VDD sg13_lv_pmos w=5.4u l=2u ng=4
XS2U S2S VBP S2M VDD sg13_lv_pmos w=21.6u l=1u ng=4
XS2S ISH C2B S2S VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XS2D DMP C2T S2S VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XS1L S1M VBP VDD VDD sg13_lv_pmos w=2.7u l=2u ng=2
XS1U S1S VBP S1M VDD sg13_lv_pmos w=10.8u l=1u ng=2
XS1S ISH C1B S1S VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XS1D DMP C1T S1S VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XS0L S0M VBP VDD VDD sg13_lv_pmos w=1.35u l=2u ng=1
XS0U S0S VBP S0M VDD sg13_lv_pmos w=5.4u l=1u ng=1
XS0S ISH C0B S0S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS0D DMP C0T S0S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSFL SFM VBP VDD VDD sg13_lv_pmos w=63.45u l=2u ng=47
XSFU SFS VBP SFM VDD sg13_lv_pmos w=253.8u l=1u ng=47
XSFS ISH VSS SFS VDD sg13_lv_pmos w=12u l=0.13u ng=2

* I_DELTA SOURCE
* 4 of band 1's units, 37 uA at tt, pushed straight into the top of the string. No level-shift
* resistor, because the string already sits a VBE up and the copy into RD sees the same headroom.
* With 7 units the 11 mV chord read 3 % above Q1's gm at its centre at -20 C, three times the
* exponential's own sinh(x)/x, because self-heating bends the replica's curve as well.
XDL DM VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=4
XDU DS VBP DM VDD sg13_lv_pmos w=96u l=1u ng=4
* to the dump when the band is powered down
XDS TOP OFFI DS VDD sg13_lv_pmos w=6u l=0.13u ng=1
XDD DMP OFFB DS VDD sg13_lv_pmos w=6u l=0.13u ng=1

* I_DELTA SINK
* A third copy of the source into an NMOS diode, mirrored 1:1 at the foot of the string, so no
* current but I_delta crosses either half and Q1's base current stays off the string.
* At W/L 1 the diode sits near 0.75 V, close to the string's foot, so the pair sees equal drains
* and its feed the source's headroom. A wide diode sat at 0.34 V in weak inversion and the sink
* ran 11 % above the source, which moved the chord's centre 0.3 mV under QB's node.
XNL NM VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=4
XNU NS VBP NM VDD sg13_lv_pmos w=96u l=1u ng=4
XNS DN VSS NS VDD sg13_lv_pmos w=6u l=0.13u ng=1
XNDI DN DN VSS VSS sg13_lv_nmos w=8u l=8u ng=1
XNSK BOT DN VSS VSS sg13_lv_nmos w=8u l=8u ng=1
* Half of I_delta out of RD during the search. The replica's current at the foot of the chord is
* then matched by ISUB less this sink, and RD stays within 0.1 V of VM.
XNHS RD PDB RDH VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNHK RDH DN VSS VSS sg13_lv_nmos w=4u l=8u ng=1

* R_DELTA STRING
* 2 x 80 ohm, so the chord is 6 mV and the loop holds Q1's gm at 16 / 160 ohm = 100 mS at tt.
XRH1 TOP VBB VSS rppd w=16u l=4.66u b=0
XRH2 VBB BOT VSS rppd w=16u l=4.66u b=0

* REPLICA BASE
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
* QR's base current crosses these switches in both phases. It is larger by 1/beta of the chord's
* current step on TOP than on BOT, so the difference of the two drops narrows the chord. At
* ss_hot a PMOS with its source at 0.73 V has 0.3 V of overdrive, and 16u (about 560 ohm) took
* 0.05 mV, 1 % of the chord and the largest of the terms that read Q1's gm 2.3 % high there.
* 64u take a quarter of that. The NMOS adds little with 0.4 V of VGS at the slow corner.
XGLP BOT ENLOB RB VDD sg13_lv_pmos w=64u l=0.13u ng=16
XGLN BOT ENLO RB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGHP TOP ENHIB RB VDD sg13_lv_pmos w=64u l=0.13u ng=16
XGHN TOP ENHI RB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGOFFR RB PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* CORE POWER-DOWN
* Holds QB's node at VSS, which takes Q1's base down through the choke. The array and I_delta
* keep running, into the dump, so VBP sees no step when the band is chosen again.
XOFFN VBB OFFI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* DUMP
* A diode like QB (3 emitters), so the dump tracks QB's node over the corners. At ss_hot it sits
* at 0.68 V with the search's spare current and at 0.74 V with ISUB in it, against 0.73 V on QB's
* node and 0.78 V on RD.
XQDMP DMP DMP VSS VSS npn13G2 Nx=3
.ends hbt_bias
