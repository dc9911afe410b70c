* StrongARM comparator with NAND set-reset latch
.subckt strongarm INP INN STROBE CMP VDD VSS

* CLOCK
XISP STB STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XISN STB STROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCKP CLK STB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCKN CLK STB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* TAIL
* A weak tail keeps the input pair near weak inversion while DP and DN fall, which raises the
* gain ahead of the latch and divides the latch's own offset
XTAIL TAIL CLK VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* INPUT PAIR
* 32u/1u each, 1.0 mV sigma of pair threshold from the kit's 3.9 mV um. A 16u/1u pair
* left 2.1 mV of input offset sigma in a 40-sample tt mismatch run.
XINP DP INP TAIL VSS sg13_lv_nmos w=32u l=1u ng=8
XINN DN INN TAIL VSS sg13_lv_nmos w=32u l=1u ng=8
* The pair's row ends on a dummy finger at each side, shorted on TAIL with its gate on VSS
XDPAIR TAIL VSS TAIL VSS sg13_lv_nmos w=8u l=1u ng=2

* LATCH
* 8u/1u, so the latch's offset after the gain of the integration phase stays under the pair's
XLNP OUTN OUTP DP VSS sg13_lv_nmos w=8u l=1u ng=2
XLNN OUTP OUTN DN VSS sg13_lv_nmos w=8u l=1u ng=2
XLPP OUTN OUTP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XLPN OUTP OUTN VDD VDD sg13_lv_pmos w=8u l=1u ng=2

* PRECHARGE
XPOP OUTP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPON OUTN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPDP DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPDN DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* LATCH BUFFERS
* The NAND inputs load the latch by an amount that depends on the held state, which gave
* several mV of hysteresis. Equal inverter pairs isolate them.
XBNP1 ONB OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBNN1 ONB OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBNP2 ONS ONB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBNN2 ONS ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBPP1 OPB OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBPN1 OPB OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBPP2 OPS OPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBPN2 OPS OPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* SET-RESET LATCH
* OUTN falls when INP is above INN, which sets Q
XSAP1 Q ONS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSAP2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSAN1 Q ONS SAM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSAN2 SAM QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSBP1 QB OPS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBP2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBN1 QB OPS SBM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSBN2 SBM Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT BUFFER
XOBP CMP QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XOBN CMP QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* Equal load on Q, so the latch sees no preference
XODP QD Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XODN QD Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends strongarm
