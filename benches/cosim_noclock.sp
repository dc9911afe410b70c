incalna calibration logic held in reset with no clock

VSUPPLY supply 0 {vdd}

* DRIVERS
* PGOOD is low from t = 0 and CLK never toggles, so only the asynchronous
* reset can set the outputs. The library must be built with --x-initial-edge.
* BAND is high, which must not reach OFF_LB or OFF_HB. EN falls at 300 ns and rises
* at 600 ns, a sleep and a wake with neither a clock nor PGOOD.
VCLK clk_source 0 0
RCLK clk_source clk_pin 50
CCLK clk_pin 0 20f
VPGOOD pgood_source 0 0
RPGOOD pgood_source pgood_pin 50
CPGOOD pgood_pin 0 20f
VCMP cmp_source 0 0
RCMP cmp_source cmp_pin 50
CCMP cmp_pin 0 20f
RBAND supply band_pin 50
CBAND band_pin 0 20f
VEN en_source 0 PWL(0 {vdd} 300n {vdd} 301n 0 600n 0 601n {vdd})
REN en_source en_pin 50
CEN en_pin 0 20f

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
tran 10n 1u

* LEVELS AT THE END
let last = length(time) - 1
let threshold = v(supply)[last] / 2
let final_code = 16*(v(code4_pin)[last] gt threshold) + 8*(v(code3_pin)[last] gt threshold)
let final_code = final_code + 4*(v(code2_pin)[last] gt threshold) + 2*(v(code1_pin)[last] gt threshold)
let final_code = final_code + (v(code0_pin)[last] gt threshold)
let final_code_hb = 32*(v(code_hb5_pin)[last] gt threshold) + 16*(v(code_hb4_pin)[last] gt threshold)
let final_code_hb = final_code_hb + 8*(v(code_hb3_pin)[last] gt threshold) + 4*(v(code_hb2_pin)[last] gt threshold)
let final_code_hb = final_code_hb + 2*(v(code_hb1_pin)[last] gt threshold) + (v(code_hb0_pin)[last] gt threshold)
let final_sel_hi = v(sel_hi_pin)[last] gt threshold
let final_track_lo = v(track_lo_pin)[last] gt threshold
let final_track_hi = v(track_hi_pin)[last] gt threshold
let final_strobe = v(strobe_pin)[last] gt threshold
let final_pd = v(pd_pin)[last] gt threshold
let final_pd_hb = v(pd_hb_pin)[last] gt threshold
let final_off_lb = v(off_lb_pin)[last] gt threshold
let final_off_hb = v(off_hb_pin)[last] gt threshold
let final_done = v(done_pin)[last] gt threshold
echo code = $&final_code
echo code_hb = $&final_code_hb
echo sel_hi = $&final_sel_hi
echo track_lo = $&final_track_lo
echo track_hi = $&final_track_hi
echo strobe = $&final_strobe
echo pd = $&final_pd
echo pd_hb = $&final_pd_hb
echo off_lb = $&final_off_lb
echo off_hb = $&final_off_hb
echo done = $&final_done

* OUTPUTS THAT MOVE AFTER 100 NS
let settled = time gt 100n
let outputs_moved = 0
foreach pin code4_pin code3_pin code2_pin code1_pin code0_pin code_hb5_pin code_hb4_pin code_hb3_pin code_hb2_pin code_hb1_pin code_hb0_pin sel_hi_pin track_lo_pin track_hi_pin strobe_pin pd_pin pd_hb_pin off_lb_pin off_hb_pin done_pin
  let swing = vecmax(v($pin) * settled) - vecmin(v($pin) + 10 * (1 - settled))
  let outputs_moved = outputs_moved + (swing gt threshold)
end
echo outputs_moved = $&outputs_moved
.endc

.end
