strongarm decision on 1 mV of either sign at the holds' common mode, from a wrong held state
* One comparator sees INP 1 mV above INN and must raise CMP, the other the reverse and must
* lower it. Each latch starts on the other decision, so both outputs have to switch.

.param vcm={0.67*vdd}
.param half=0.5m

VVDD VDD 0 {vdd}
VVSS VSS 0 0

* HOLDS
* The holds are the sensor's 0.6 pF MIM capacitors. 1 Mohm feeds set their levels at the
* operating point and leave them floating for the 20 ns of a decision, as the open track
* switches do, so the kickback stays on them.
VHIGH HIGH 0 {vcm+half}
VLOW LOW 0 {vcm-half}
RPOS_P HIGH INP_POS 1meg
RPOS_N LOW INN_POS 1meg
RNEG_P LOW INP_NEG 1meg
RNEG_N HIGH INN_NEG 1meg
XCPOS_P INP_POS VSS cap_cmim w=20u l=20u
XCPOS_N INN_POS VSS cap_cmim w=20u l=20u
XCNEG_P INP_NEG VSS cap_cmim w=20u l=20u
XCNEG_N INN_NEG VSS cap_cmim w=20u l=20u

* STROBE
* The logic's output drives STROBE through about 200 ohm with a 100 ps edge
VSTROBE STROBE_SOURCE 0 PWL(0 0 2n 0 2.1n {vdd})
RSTROBE_POS STROBE_SOURCE STROBE_POS 200
RSTROBE_NEG STROBE_SOURCE STROBE_NEG 200

* COMPARATORS, LOADED BY THE LOGIC'S INPUT
XPOS INP_POS INN_POS STROBE_POS CMP_POS VDD VSS strongarm
XNEG INP_NEG INN_NEG STROBE_NEG CMP_NEG VDD VSS strongarm
CPOS CMP_POS 0 5f
CNEG CMP_NEG 0 5f

* Held state opposite to the decision: CMP_POS starts low and CMP_NEG high
.ic v(xpos.q)=0 v(xpos.qb)={vdd} v(xneg.q)={vdd} v(xneg.qb)=0

.control
tran 10p 30n
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(strobe_pos) v(strobe_neg) v(cmp_pos) v(cmp_neg)
.endc
.end
