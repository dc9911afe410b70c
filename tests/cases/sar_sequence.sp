incalna calibration logic through a full sequence with a patterned comparator

.param vdd=1.2
.param cmp_bit4=1 cmp_bit3=0 cmp_bit2=1 cmp_bit1=0 cmp_bit0=1
.param cmp_hb_bit5=1 cmp_hb_bit4=0 cmp_hb_bit3=1 cmp_hb_bit2=0 cmp_hb_bit1=1 cmp_hb_bit0=0

VSUPPLY supply 0 {vdd}

* DRIVERS
* Rising clock edges cross mid-supply at 50.5 ns + k * 100 ns. PGOOD rises at
* 300.5 ns, so edge n after it lies at 250.5 ns + n * 100 ns, and falls again
* at 8300.5 ns, between edges 80 and 81.
VCLK clk_source 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK clk_source clk_pin 50
CCLK clk_pin 0 20f
VPGOOD pgood_source 0 PWL(0 0 300n 0 301n {vdd} 8300n {vdd} 8301n 0)
RPGOOD pgood_source pgood_pin 50
CPGOOD pgood_pin 0 20f

* BAND rises in band 1's search (cycle 18) and falls in band 2's (cycle 48), then
* rises and falls after DONE, in cycles 71 and 76.
VBAND band_source 0 PWL(0 0 2000n 0 2001n {vdd} 5000n {vdd} 5001n 0
+ 7300n 0 7301n {vdd} 7800n {vdd} 7801n 0)
RBAND band_source band_pin 50
CBAND band_pin 0 20f

* EN is held high, so the sequence runs without a sleep
REN supply en_pin 50
CEN en_pin 0 20f

* COMPARATOR PATTERN
* CMP for band 1's bit k is valid from the middle of its strobe cycle to the
* middle of the next cycle, around edge 15 + 5 * (4 - k), and for band 2's bit k
* around edge 42 + 5 * (5 - k), so a read one edge early or late sees it low.
VCMP cmp_source 0 PWL(0 0
+ 1700n 0 1701n {cmp_bit4*vdd} 1800n {cmp_bit4*vdd} 1801n 0
+ 2200n 0 2201n {cmp_bit3*vdd} 2300n {cmp_bit3*vdd} 2301n 0
+ 2700n 0 2701n {cmp_bit2*vdd} 2800n {cmp_bit2*vdd} 2801n 0
+ 3200n 0 3201n {cmp_bit1*vdd} 3300n {cmp_bit1*vdd} 3301n 0
+ 3700n 0 3701n {cmp_bit0*vdd} 3800n {cmp_bit0*vdd} 3801n 0
+ 4400n 0 4401n {cmp_hb_bit5*vdd} 4500n {cmp_hb_bit5*vdd} 4501n 0
+ 4900n 0 4901n {cmp_hb_bit4*vdd} 5000n {cmp_hb_bit4*vdd} 5001n 0
+ 5400n 0 5401n {cmp_hb_bit3*vdd} 5500n {cmp_hb_bit3*vdd} 5501n 0
+ 5900n 0 5901n {cmp_hb_bit2*vdd} 6000n {cmp_hb_bit2*vdd} 6001n 0
+ 6400n 0 6401n {cmp_hb_bit1*vdd} 6500n {cmp_hb_bit1*vdd} 6501n 0
+ 6900n 0 6901n {cmp_hb_bit0*vdd} 7000n {cmp_hb_bit0*vdd} 7001n 0)
RCMP cmp_source cmp_pin 50
CCMP cmp_pin 0 20f

* LOGIC
AINPUT [en_pin band_pin cmp_pin pgood_pin clk_pin] [en band cmp pgood clk] input_bridge
.model input_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p

ALOGIC [en band cmp pgood clk]
+ [code4 code3 code2 code1 code0 code_hb5 code_hb4 code_hb3 code_hb2 code_hb1 code_hb0
+ sel_hi track_lo track_hi strobe pd pd_hb off_lb off_hb done] sar
.model sar d_cosim simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=300p

AOUTPUT [code4 code3 code2 code1 code0 code_hb5 code_hb4 code_hb3 code_hb2 code_hb1 code_hb0
+ sel_hi track_lo track_hi strobe pd pd_hb off_lb off_hb done]
+ [code4_pin code3_pin code2_pin code1_pin code0_pin code_hb5_pin code_hb4_pin code_hb3_pin
+ code_hb2_pin code_hb1_pin code_hb0_pin sel_hi_pin track_lo_pin track_hi_pin strobe_pin pd_pin
+ pd_hb_pin off_lb_pin off_hb_pin done_pin]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* LOADS
CCODE4 code4_pin 0 20f
CCODE3 code3_pin 0 20f
CCODE2 code2_pin 0 20f
CCODE1 code1_pin 0 20f
CCODE0 code0_pin 0 20f
CCODEHB5 code_hb5_pin 0 20f
CCODEHB4 code_hb4_pin 0 20f
CCODEHB3 code_hb3_pin 0 20f
CCODEHB2 code_hb2_pin 0 20f
CCODEHB1 code_hb1_pin 0 20f
CCODEHB0 code_hb0_pin 0 20f
CSEL sel_hi_pin 0 20f
CTRACKLO track_lo_pin 0 20f
CTRACKHI track_hi_pin 0 20f
CSTROBE strobe_pin 0 20f
CPD pd_pin 0 20f
CPDHB pd_hb_pin 0 20f
COFFLB off_lb_pin 0 20f
COFFHB off_hb_pin 0 20f
CDONE done_pin 0 20f

.control
tran 5n 8.5u
set wr_singlescale
set wr_vecnames
wrdata sequence.txt v(clk_pin) v(pgood_pin) v(band_pin) v(cmp_pin) v(code4_pin) v(code3_pin)
+ v(code2_pin) v(code1_pin) v(code0_pin) v(code_hb5_pin) v(code_hb4_pin) v(code_hb3_pin)
+ v(code_hb2_pin) v(code_hb1_pin) v(code_hb0_pin) v(sel_hi_pin) v(track_lo_pin) v(track_hi_pin)
+ v(strobe_pin) v(pd_pin) v(pd_hb_pin) v(off_lb_pin) v(off_hb_pin) v(done_pin)
.endc

.end
