incalna calibration of both bands from power-up with the logic in co-simulation, then a tone on each band
.include ../netlist/incalna.spice
.include package.spice
* reltol is ngspice's default, 1e-3, and the step may grow to 10 ns between edges. With 1e-4 and
* 1 ns a run took 19 minutes at tt and 8 with these, with the same settling, codes and currents;
* the tones' gains read about 0.2 dB lower.
.option reltol=1e-3 method=gear

* SUPPLY AND REFERENCE RAMPS
VBOARD BOARD_VDD 0 PWL(0 0 200n {vdd})
* The RF nodes are the board's ends of the RF bond wires
XPKG BOARD_VDD VDD VSS VSS_RF RFIN PAD_RFIN RFOUT PAD_RFOUT RFIN_HB PAD_RFIN_HB RFOUT_HB PAD_RFOUT_HB
+ package
VVREF VREF_SOURCE 0 PWL(0 0 200n {vref})
RVREF VREF_SOURCE VREF 1k

* CLOCK, POWER-GOOD AND BAND
* Rising clock edges cross mid-supply at 50.5 ns + k * 100 ns, and PGOOD rises at 400.5 ns, so
* DONE comes at 7050.5 ns. BAND rises at 7645 ns, after band 1's tone and just before an edge.
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK CLK_SOURCE CLK_PIN 1k
CCLK CLK_PIN 0 5f
VPGOOD PGOOD_SOURCE 0 PWL(0 0 400n 0 401n {vdd})
RPGOOD PGOOD_SOURCE PGOOD_PIN 1k
CPGOOD PGOOD_PIN 0 5f
* EN is high from power-up, as a radio that listens at once would hold it
VEN EN_SOURCE 0 PWL(0 0 200n {vdd})
REN EN_SOURCE EN_PIN 1k
CEN EN_PIN 0 5f
VBAND BAND_SOURCE 0 PWL(0 0 7645n 0 7646n {vdd})
RBAND BAND_SOURCE BAND_PIN 1k
CBAND BAND_PIN 0 5f

* RF SOURCES AND LOADS
* Band 1's tone runs for 20 ns after DONE and the latest settling that the limit allows, so its
* gain is that of the held code. A steady 7 GHz tone through band 2's switch would take over ten
* minutes a run, so band 2 gets six bursts of 1.9 ns from BAND's rise, each read over seven
* periods from 0.45 ns after its start.
VGATE GATE 0 PWL(0 0 7600n 0 7600.1n 1 7620n 1 7620.3n 0)
BRF RF_SOURCE 0 V = 5m * sin(2.513274123e10 * (time - 7.6e-6)) * v(GATE)
RRF RF_SOURCE RFIN 50
RLOAD RFOUT 0 50
VGATE_HB GATE_HB 0 PWL(0 0 7645n 0 7645.3n 1 7646.6n 1 7646.9n 0 7745n 0 7745.3n 1 7746.6n 1
+ 7746.9n 0 7845n 0 7845.3n 1 7846.6n 1 7846.9n 0 7905n 0 7905.3n 1 7906.6n 1 7906.9n 0 7965n 0
+ 7965.3n 1 7966.6n 1 7966.9n 0 8010n 0 8010.3n 1 8011.6n 1 8011.9n 0)
BRF_HB RF_SOURCE_HB 0 V = 5m * sin(4.398229715e10 * time) * v(GATE_HB)
RRF_HB RF_SOURCE_HB RFIN_HB 50
RLOAD_HB RFOUT_HB 0 50

* AMPLIFIER
XDUT PAD_RFIN PAD_RFOUT PAD_RFIN_HB PAD_RFOUT_HB VDD VSS VSS_RF VREF
+ CODE4 CODE3 CODE2 CODE1 CODE0 CODE_HB5 CODE_HB4 CODE_HB3 CODE_HB2 CODE_HB1 CODE_HB0
+ SEL_HI TRACK_LO TRACK_HI STROBE PD PD_HB OFF_LB OFF_HB EN_PIN CMP incalna

* LOGIC
AINPUT [EN_PIN BAND_PIN CMP PGOOD_PIN CLK_PIN] [en_d band_d cmp_d pgood_d clk_d] input_bridge
.model input_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p
ALOGIC [en_d band_d cmp_d pgood_d clk_d]
+ [code4_d code3_d code2_d code1_d code0_d code_hb5_d code_hb4_d code_hb3_d code_hb2_d code_hb1_d code_hb0_d
+ sel_hi_d track_lo_d track_hi_d strobe_d pd_d pd_hb_d off_lb_d off_hb_d done_d] sar
.model sar d_cosim simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=300p
AOUTPUT [code4_d code3_d code2_d code1_d code0_d code_hb5_d code_hb4_d code_hb3_d code_hb2_d code_hb1_d code_hb0_d
+ sel_hi_d track_lo_d track_hi_d strobe_d pd_d pd_hb_d off_lb_d off_hb_d done_d]
+ [CODE4_OUT CODE3_OUT CODE2_OUT CODE1_OUT CODE0_OUT CODE_HB5_OUT CODE_HB4_OUT CODE_HB3_OUT CODE_HB2_OUT
+ CODE_HB1_OUT CODE_HB0_OUT SEL_HI_OUT TRACK_LO_OUT TRACK_HI_OUT STROBE_OUT PD_OUT PD_HB_OUT OFF_LB_OUT
+ OFF_HB_OUT DONE] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* LOGIC OUTPUT RESISTANCE
RCODE4 CODE4_OUT CODE4 200
RCODE3 CODE3_OUT CODE3 200
RCODE2 CODE2_OUT CODE2 200
RCODE1 CODE1_OUT CODE1 200
RCODE0 CODE0_OUT CODE0 200
RCODE_HB5 CODE_HB5_OUT CODE_HB5 200
RCODE_HB4 CODE_HB4_OUT CODE_HB4 200
RCODE_HB3 CODE_HB3_OUT CODE_HB3 200
RCODE_HB2 CODE_HB2_OUT CODE_HB2 200
RCODE_HB1 CODE_HB1_OUT CODE_HB1 200
RCODE_HB0 CODE_HB0_OUT CODE_HB0 200
RSEL SEL_HI_OUT SEL_HI 200
RTRACKLO TRACK_LO_OUT TRACK_LO 200
RTRACKHI TRACK_HI_OUT TRACK_HI 200
RSTROBE STROBE_OUT STROBE 200
RPD PD_OUT PD 200
RPD_HB PD_HB_OUT PD_HB 200
ROFF_LB OFF_LB_OUT OFF_LB 200
ROFF_HB OFF_HB_OUT OFF_HB 200
CDONE DONE 0 5f
CCMP CMP 0 5f

* SAVED VECTORS
* XLS carries M1's source current, and MR's too while PD is low, because MR's source sits on S.
* XLD_HB carries Q1's collector current alone, because QR's cascode returns to RD.
.save v(RF_SOURCE) v(RFOUT) v(RF_SOURCE_HB) v(RFOUT_HB) v(PGOOD_PIN) v(DONE) v(BAND_PIN)
+ v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(CODE_HB5) v(CODE_HB4) v(CODE_HB3) v(CODE_HB2) v(CODE_HB1) v(CODE_HB0)
+ v(xdut.hold_lo) v(xdut.hold_hi) i(VBOARD) l.xdut.xls.l1#branch l.xdut.xld_hb.l1#branch

* MEASURES
* Supply current with band 1 chosen before BAND rises, and with band 2 chosen at the end
.meas tran idd_a avg i(VBOARD) from=7.4u to=7.6u
.meas tran idd_hb_a avg i(VBOARD) from=7.975u to=8.005u
.meas tran code4_v find v(CODE4) at=8.02u
.meas tran code3_v find v(CODE3) at=8.02u
.meas tran code2_v find v(CODE2) at=8.02u
.meas tran code1_v find v(CODE1) at=8.02u
.meas tran code0_v find v(CODE0) at=8.02u
.meas tran code_hb5_v find v(CODE_HB5) at=8.02u
.meas tran code_hb4_v find v(CODE_HB4) at=8.02u
.meas tran code_hb3_v find v(CODE_HB3) at=8.02u
.meas tran code_hb2_v find v(CODE_HB2) at=8.02u
.meas tran code_hb1_v find v(CODE_HB1) at=8.02u
.meas tran code_hb0_v find v(CODE_HB0) at=8.02u

.control
tran 10n 8.02u
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(RF_SOURCE) v(RFOUT)
wrdata tone_hb.txt v(RF_SOURCE_HB) v(RFOUT_HB)
wrdata calibration.txt v(PGOOD_PIN) v(DONE) v(BAND_PIN) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(CODE_HB5) v(CODE_HB4) v(CODE_HB3) v(CODE_HB2) v(CODE_HB1) v(CODE_HB0) v(xdut.hold_lo) v(xdut.hold_hi) i(VBOARD) l.xdut.xls.l1#branch l.xdut.xld_hb.l1#branch
rusage cputime
.endc
.end
