incalna calibration from power-up with the logic in co-simulation, then a 4 GHz tone
.include ../netlist/incalna.spice
.include package.spice
.option reltol=1e-4 method=gear

* SUPPLY AND REFERENCE RAMPS
VBOARD BOARD_VDD 0 PWL(0 0 200n {vdd})
* RFIN and RFOUT are the board's ends of the RF bond wires
XPKG BOARD_VDD VDD VSS VSS_RF RFIN PAD_RFIN RFOUT PAD_RFOUT package
VVREF VREF_SOURCE 0 PWL(0 0 200n {vref})
RVREF VREF_SOURCE VREF 1k

* CLOCK AND POWER-GOOD
* Rising clock edges cross mid-supply at 50.5 ns + k * 100 ns, and PGOOD rises at 400.5 ns.
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK CLK_SOURCE CLK_PIN 1k
CCLK CLK_PIN 0 5f
VPGOOD PGOOD_SOURCE 0 PWL(0 0 400n 0 401n {vdd})
RPGOOD PGOOD_SOURCE PGOOD_PIN 1k
CPGOOD PGOOD_PIN 0 5f

* RF SOURCE AND LOAD
* The tone starts after the latest settling that the limit allows (48 cycles), so the
* gain is that of the held code.
VRF RF_SOURCE 0 dc 0 SIN(0 5m 4e9 5.5u)
RRF RF_SOURCE RFIN 50
RLOAD RFOUT 0 50

* AMPLIFIER
XDUT PAD_RFIN PAD_RFOUT VDD VSS VSS_RF VREF CODE4 CODE3 CODE2 CODE1 CODE0
+ SEL_HI TRACK_LO TRACK_HI STROBE PD CMP incalna

* LOGIC
AINPUT [CMP PGOOD_PIN CLK_PIN] [cmp_d pgood_d clk_d] input_bridge
.model input_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p
ALOGIC [cmp_d pgood_d clk_d] [code4_d code3_d code2_d code1_d code0_d sel_hi_d track_lo_d track_hi_d strobe_d pd_d done_d] sar
.model sar d_cosim simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=300p
AOUTPUT [code4_d code3_d code2_d code1_d code0_d sel_hi_d track_lo_d track_hi_d strobe_d pd_d done_d]
+ [CODE4_OUT CODE3_OUT CODE2_OUT CODE1_OUT CODE0_OUT SEL_HI_OUT TRACK_LO_OUT TRACK_HI_OUT STROBE_OUT PD_OUT DONE]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* LOGIC OUTPUT RESISTANCE
RCODE4 CODE4_OUT CODE4 200
RCODE3 CODE3_OUT CODE3 200
RCODE2 CODE2_OUT CODE2 200
RCODE1 CODE1_OUT CODE1 200
RCODE0 CODE0_OUT CODE0 200
RSEL SEL_HI_OUT SEL_HI 200
RTRACKLO TRACK_LO_OUT TRACK_LO 200
RTRACKHI TRACK_HI_OUT TRACK_HI 200
RSTROBE STROBE_OUT STROBE 200
RPD PD_OUT PD 200
CDONE DONE 0 5f
CCMP CMP 0 5f

* SAVED VECTORS
* XLS carries M1's source current, and MR's too while PD is low, because MR's source sits on S.
.save v(RF_SOURCE) v(RFOUT) v(PGOOD_PIN) v(DONE) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(xdut.hold_lo) v(xdut.hold_hi) i(VBOARD) l.xdut.xls.l1#branch

* MEASURES
.meas tran idd_a avg i(VBOARD) from=5.3u to=5.5u
.meas tran code4_v find v(CODE4) at=5.52u
.meas tran code3_v find v(CODE3) at=5.52u
.meas tran code2_v find v(CODE2) at=5.52u
.meas tran code1_v find v(CODE1) at=5.52u
.meas tran code0_v find v(CODE0) at=5.52u

.control
tran 0.5n 5.52u
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(RF_SOURCE) v(RFOUT)
wrdata calibration.txt v(PGOOD_PIN) v(DONE) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(xdut.hold_lo) v(xdut.hold_hi) i(VBOARD) l.xdut.xls.l1#branch
rusage cputime
.endc
.end
