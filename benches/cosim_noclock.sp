incalna calibration logic held in reset with no clock

VSUPPLY supply 0 {vdd}

* DRIVERS
* PGOOD is low from t = 0 and CLK never toggles, so only the asynchronous
* reset can set the outputs. The library must be built with --x-initial-edge.
VCLK clk_source 0 0
RCLK clk_source clk_pin 50
CCLK clk_pin 0 20f
VPGOOD pgood_source 0 0
RPGOOD pgood_source pgood_pin 50
CPGOOD pgood_pin 0 20f
VCMP cmp_source 0 0
RCMP cmp_source cmp_pin 50
CCMP cmp_pin 0 20f

* LOGIC
AINPUT [cmp_pin pgood_pin clk_pin] [cmp pgood clk] input_bridge
.model input_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p

ALOGIC [cmp pgood clk] [code4 code3 code2 code1 code0 sel_hi track_lo track_hi strobe pd done] sar
.model sar d_cosim simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=300p

AOUTPUT [code4 code3 code2 code1 code0 sel_hi track_lo track_hi strobe pd done]
+ [code4_pin code3_pin code2_pin code1_pin code0_pin sel_hi_pin track_lo_pin track_hi_pin strobe_pin pd_pin done_pin]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* LOADS
CCODE4 code4_pin 0 20f
CCODE3 code3_pin 0 20f
CCODE2 code2_pin 0 20f
CCODE1 code1_pin 0 20f
CCODE0 code0_pin 0 20f
CSEL sel_hi_pin 0 20f
CTRACKLO track_lo_pin 0 20f
CTRACKHI track_hi_pin 0 20f
CSTROBE strobe_pin 0 20f
CPD pd_pin 0 20f
CDONE done_pin 0 20f

.control
tran 10n 1u

* LEVELS AT THE END
let last = length(time) - 1
let threshold = v(supply)[last] / 2
let final_code = 16*(v(code4_pin)[last] gt threshold) + 8*(v(code3_pin)[last] gt threshold)
let final_code = final_code + 4*(v(code2_pin)[last] gt threshold) + 2*(v(code1_pin)[last] gt threshold)
let final_code = final_code + (v(code0_pin)[last] gt threshold)
let final_sel_hi = v(sel_hi_pin)[last] gt threshold
let final_track_lo = v(track_lo_pin)[last] gt threshold
let final_track_hi = v(track_hi_pin)[last] gt threshold
let final_strobe = v(strobe_pin)[last] gt threshold
let final_pd = v(pd_pin)[last] gt threshold
let final_done = v(done_pin)[last] gt threshold
echo code = $&final_code
echo sel_hi = $&final_sel_hi
echo track_lo = $&final_track_lo
echo track_hi = $&final_track_hi
echo strobe = $&final_strobe
echo pd = $&final_pd
echo done = $&final_done
.endc

.end
