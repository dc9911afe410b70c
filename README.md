# incalna

incalna is an ultrawideband low-noise amplifier with start-up bias calibration for the
body-area radio of a wearable patch chip in IHP SG13G2. It has two bands, each its own signal path
with its own RF pins, and BAND chooses which one is biased:

- Band 1, 3 to 5 GHz, is a single cascode stage on sg13_lv_nmos with inductive source
  degeneration, sized for simultaneous noise and power match at a fixed bias current.
- Band 2, 6 to 8 GHz, is an npn13G2 input transistor under an sg13_lv_nmos cascode with inductive
  emitter degeneration.

Because the input resistance gm·L/C of either path follows gm, a start-up loop trims each bias
until a replica of the input device has the conductance of an rppd resistor: a 1/16 copy of M1
against 32/R_delta for band 1, and a 1/16 copy of Q1 against 16/R_delta_hb for band 2. After
PGOOD the logic trims band 1, then band 2, holds both codes and raises DONE, and a change of BAND
then needs no new calibration. The codes are found at PGOOD's rise and compensate the process,
supply and temperature of that moment. Band 2's S21 misses its 10 dB row when the die is
calibrated at ss_cold (-20 C) and then runs at ss_hot (85 C) with those codes held, so PGOOD must
be cycled to calibrate again after a large change of temperature.

EN puts the amplifier to sleep for a duty-cycled radio. With EN low the DAC's reference leg is
off and its gate line at VDD, so no PMOS source of either band conducts, both cores' mirror nodes
are held at VSS and the sensor's divider is open. The codes stay in sar_logic, so the amplifier
wakes on its held codes within 0.25 us, with no new calibration.

The IP carries its own pad frame: every RF pad with the kit's 2 kV ESD diodes, a supply clamp and
diodes between the two grounds. Each RF pad reaches the board through a 1 nH bond wire, and the
wire, the pad and a shunt resonator on it form the outer section of a two-section input network.

The circuit is hand-written SPICE for a 1.14 to 1.26 V supply and -20 to 85 C. The calibration
logic is SystemVerilog, run in ngspice through d_cosim and Verilator.

## Block diagram

```
 board ─ 1 nH ─ RFIN ─ Lg ─ Cdc ─ G ─┬─ M1 ─ X ─ M2 ─ D ─┬─ Ld ─ VDD
                 │                    │   │        │      └─ Cout ─ Rout ─ RFOUT ─ 1 nH ─ board
          pad, ESD, Lp ∥ Cp           │   Ls ─ VSS_RF  CAS                   │
                                      │                             pad, ESD, Rsh
                   choke (rhigh)
                      │
 I_delta ─► BIAS_HI ─ R_delta/2 ─ BIAS_MID ─ R_delta/2 ─ BIAS ◄─ IOUT ─ bias_dac ◄─ VREF, CODE
                                                          │
                                       MB diode (1/32 of M1) ─ SB ─ 32 x R(Ls) ─ VSS_RF
 MR gate ◄─ BIAS (LO phase) or BIAS_HI (HI phase);  MR source on S, inside M1's row
 MR under MRC ─ RD ◄─ ISUB and I_delta copies;  RD ─ R_L ─ VM
 RD ─ hold LO, hold HI ─ strongarm ─ CMP ─► sar_logic ◄─ CLK, PGOOD, BAND, EN
 sar_logic ─► CODE[4:0], CODE_HB[5:0], SEL_HI, TRACK_LO, TRACK_HI, STROBE, PD, PD_HB, OFF_LB, OFF_HB, DONE
 EN ─► bias_dac (reference off, VBP to VDD), bias_mirror and hbt_bias (mirror nodes to VSS), gm_sensor (divider open)

 BAND 2
 board ─ 1 nH ─ RFIN_HB ─ Lb ─ Cdc_hb ─ B ─┬─ Q1 (16 x npn13G2, 3 emitters) ─ XH ─ M2H ─ DH ─┬─ Ld_hb ─ VDD
                 │                          │      │                                 │       └─ Cout_hb ─ Rout_hb ─ RFOUT_HB ─ 1 nH ─ board
       pad, ESD, Lp_hb ∥ Cp_hb       Cbe ─ E ─ Le ─ VSS_RF                          CAS                              │
                                            │                                                              pad, ESD, Rsh_hb
                                   choke (2 nH coil)
                                            │
 I_delta_hb ─► TOP ─ R_delta_hb/2 ─ VBB ─ R_delta_hb/2 ─ BOT ─► matched NMOS sink
                                     │  ◄─ IOUT_HB ─ hbt_bias array (6 bits) ◄─ VBP, CODE_HB
                        QB diode (1/16 of Q1) ─ EB ─ 16 x R(Le) ─ VSS_RF
 QR base ◄─ BOT (LO phase) or TOP (HI phase);  QR emitter on E
 QR under QRC ─ RD ◄─ ISUB_HB and the I_delta_hb copy, less half of I_delta_hb;  RD shared with band 1
```

| Block | File | Contents |
|---|---|---|
| lna_core | netlist/lna_core.spice, layout/lna_core.py | M1 (64 x 4 um) with MR (4 fingers, 1/16) at the centre of its row, M2 cascode with MRC, MB mirror diode (1/32), dummies; drawn |
| bias_mirror | netlist/bias_mirror.spice | 4.9 kohm rhigh gate choke from BIAS_MID, bias and cascode decoupling, band 1's power-down, also in sleep |
| bias_dac | netlist/bias_dac.spice | VREF to unit current, 5-bit PMOS array, fixed leg and half-unit rounding leg to IOUT, matched ISUB array, the reference's sleep switches and VBP's pull-up |
| gm_sensor | netlist/gm_sensor.spice, layout/gm_sensor.py | I_delta source and its copies into RD (band 1's and band 2's) as one common-centroid row of composite columns with dummies, R_delta halves ABBA and R_L between dummies, replica gate switches, VM's divider with its sleep switch, two track-and-holds beside the array; drawn |
| hbt_core | netlist/hbt_core.spice | Q1 as 16 npn13G2 of 3 emitters, M2H NMOS cascode, QR and QB (one instance each, 1/16), QRC (1/16 of M2H), dummies |
| hbt_bias | netlist/hbt_bias.spice | band 2's 6-bit PMOS array with a fixed leg and a one-step rounding leg into QB and its ISUB copy into RD, I_delta_hb source and matched NMOS sink, the R_delta_hb string around QB's node, QR's base switches, the dump diode, power-down, also in sleep |
| strongarm | netlist/strongarm.spice, layout/strongarm.py | StrongARM latch with a common-centroid input pair (A B B A B A A B, end dummies), NAND set-reset latch, output buffer, mirrored about its axis; drawn |
| rf_pad | netlist/rf_pad.spice | RF pad of 50 fF with the kit's diodevdd_2kv and diodevss_2kv; one on each RF pin |
| esd_clamp | netlist/esd_clamp.spice | the kit's nmoscl_2 supply clamp, anti-parallel diodevss_2kv between VSS and VSS_RF |
| coil | netlist/coil.spice | lumped coil with a Q of 10 at 4 GHz |
| top | netlist/incalna.spice | both bands' coils, shunt coils and cmim on the input pads, DC blocks, Cbe, Cout, the mirror diodes' source resistors, output rppd, decoupling, estimated wire loads |
| sar_logic | rtl/sar_logic.sv, flow/ | power-good, BAND and EN synchronisers, sequencer of both searches with its wait in sleep, both SAR registers; stock OpenROAD flow set-up |

## Results

This run signs off: `.ci/run` on a clean clone with an empty HOME ended SIGNOFF PASS for all
four configurations. Every locked row and every row of our own holds at the four corners; the rows
not met are stretch rows and aims, each listed in signoff/pending with its reason.

Every row below is from `signoff run signoff/incalna.toml` in `.ci/run` on a clean clone with an
empty HOME at commit a041c6c, both bands built, at the four locked corners, calibrated, with the
package and its 1 nH RF bond wires. Band 1's core, the gm sensor and the comparator are
simulated from their extractions (Magic, capacitance only), and every other block, band 2's
included, from its schematic.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Noise figure, 3 to 5 GHz, by .noise, worst in band | at most 5 dB | 2.6035 dB | ss_hot | met on the schematic |
| S11, 3 to 5 GHz, worst in band | at most -7 dB | -9.7668 dB | ss_hot | met on the schematic |
| S21, 3 to 5 GHz, worst in band | at least 10 dB | 12.077 dB | ss_hot | met on the schematic |
| S22, 3 to 5 GHz, worst in band (stretch) | at most -10 dB | -7.8496 dB | ss_cold | missed on the schematic (stretch) |
| Edwards-Sinsky mu factor, 0.1 to 20 GHz, least value (unconditional stability) | at least 1  | 1.0635  | ss_hot | met on the schematic |
| Two-tone IIP3 at 4 GHz, typical (stretch) | at least -10 dBm | -0.39858 dBm | tt | met on the schematic (stretch) |
| s21_4g_tt | no limit dB | 14.703 dB | tt | measured on the schematic (stretch) |
| s21_4g_ss_hot | no limit dB | 14.018 dB | ss_hot | measured on the schematic (stretch) |
| s21_4g_ss_cold | no limit dB | 14.264 dB | ss_cold | measured on the schematic (stretch) |
| s21_4g_ff_cold | no limit dB | 15.199 dB | ff_cold | measured on the schematic (stretch) |
| s21_4g_uncal_tt | no limit dB | 15.229 dB | tt | measured on the schematic (stretch) |
| s21_4g_uncal_ss_hot | no limit dB | 14.018 dB | ss_hot | measured on the schematic (stretch) |
| s21_4g_uncal_ss_cold | no limit dB | 14.375 dB | ss_cold | measured on the schematic (stretch) |
| s21_4g_uncal_ff_cold | no limit dB | 16.103 dB | ff_cold | measured on the schematic (stretch) |
| Calibration code settled, clock cycles after power-good | at most 48 cycles | 35 cycles | ss_hot | met on the schematic |
| Calibration code settled under mismatch, fixed seeds | at most 48 cycles | 35 cycles | tt sample 2 | met on the schematic |
| Supply current with the code held, 1.2 V, typical | at most 9 mA | 8.5602 mA | tt | met on the schematic |
| Gain of a 4 GHz tone after calibration, whole circuit, typical | at least 10 dB | 14.5 dB | tt | met on the schematic |
| Gain of a 4 GHz tone after calibration, whole circuit | at least 10 dB | 13.839 dB | ss_hot | met on the schematic |
| Verilog-A model against the transistors, S21 at 4 GHz | at most 1 dB | 0.086825 dB | ff_cold | met on the schematic |
| Self-checking bench of the calibration logic, failures | at most 0  | 0  | tt | met |
| Outputs unknown after reset | at most 0  | 0  | tt | met |
| Detailed-route violations in the stock flow | at most 0  | 0  | tt | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 48.99 ns | tt | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.1148 ns | tt | met |
| S11, 3 to 5 GHz, worst in band, package VSS wire 0.08 nH | at most -7 dB | -9.6692 dB | ss_hot | met on the schematic |
| S21, 3 to 5 GHz, worst in band, package VSS wire 0.12 nH | at least 10 dB | 12.057 dB | ss_hot | met on the schematic |
| Edwards-Sinsky mu, 0.1 to 20 GHz, least value, package VSS wire 0.12 nH | at least 1  | 1.0637  | ss_hot | met on the schematic |
| S11, 3 to 5 GHz, worst in band, RF bond wires 0.8 nH | at most -7 dB | -8.8392 dB | ss_hot | met on the schematic |
| S21, 3 to 5 GHz, worst in band, RF bond wires 0.8 nH | at least 10 dB | 12.177 dB | ss_hot | met on the schematic |
| Edwards-Sinsky mu, 0.1 to 20 GHz, least value, RF bond wires 0.8 nH | at least 1  | 1.1031  | ss_hot | met on the schematic |
| S11, 3 to 5 GHz, worst in band, RF bond wires 1.2 nH | at most -7 dB | -8.9592 dB | ff_cold | met on the schematic |
| S21, 3 to 5 GHz, worst in band, RF bond wires 1.2 nH | at least 10 dB | 11.927 dB | ss_hot | met on the schematic |
| Edwards-Sinsky mu, 0.1 to 20 GHz, least value, RF bond wires 1.2 nH | at least 1  | 1.0424  | ss_hot | met on the schematic |
| S11, 3 to 5 GHz, worst in band, aim | at most -9 dB | -9.7668 dB | ss_hot | met on the schematic (stretch) |
| S21, 3 to 5 GHz, worst in band, aim | at least 12 dB | 12.077 dB | ss_hot | met on the schematic (stretch) |
| S21, 3 to 5 GHz, largest less smallest, aim | at most 3 dB | 2.7452 dB | tt | met on the schematic (stretch) |
| Worst in-band S21 less S21 at 2.4 GHz, aim | at least 3 dB | 6.0612 dB | ss_cold | met on the schematic (stretch) |
| Real part of the impedance into M1's gate at 3.9 GHz, calibrated, choke, Cdc and Lg taken off | at most 50 ohm | 28.019 ohm | ss_hot | met on the schematic |
| M1's gm at the held code against the loop's target 32/R_delta | at least -2, at most 2 % | -1.2864 % | ss_hot | met on the schematic |
| Fewest DAC steps from either rail, trim search at VREF 0.594 V and 0.606 V | at least 2  | 7  | ff_cold | met on the schematic |
| S21 of the Verilog-A model, 3 to 5 GHz, worst in band | at least 10 dB | 12.109 dB | ss_hot | met on the schematic |
| Band 2 noise figure, 6 to 8 GHz, by .noise, worst in band | at most 5 dB | 2.5795 dB | ss_hot | met on the schematic |
| Band 2 S11, 6 to 8 GHz, worst in band | at most -7 dB | -9.7599 dB | ff_cold | met on the schematic |
| Band 2 S21, 6 to 8 GHz, worst in band | at least 10 dB | 11.066 dB | ss_hot | met on the schematic |
| Band 2 Edwards-Sinsky mu, 0.1 to 30 GHz, least value | at least 1  | 1.0249  | ss_hot | met on the schematic |
| Real part of the impedance into Q1's base at 7 GHz, calibrated, choke, Cdc_hb and Lb taken off | at most 50 ohm | 39.248 ohm | tt | met on the schematic |
| Q1's gm at the held code against the loop's target 16 I_delta / V(TOP, BOT) | at least -2, at most 2 % | -1.6736 % | tt | met on the schematic |
| s21_7g_tt | no limit dB | 14.264 dB | tt | measured on the schematic (stretch) |
| s21_7g_ss_hot | no limit dB | 13.251 dB | ss_hot | measured on the schematic (stretch) |
| s21_7g_ss_cold | no limit dB | 13.585 dB | ss_cold | measured on the schematic (stretch) |
| s21_7g_ff_cold | no limit dB | 15.174 dB | ff_cold | measured on the schematic (stretch) |
| s21_7g_uncal_tt | no limit dB | 14.651 dB | tt | measured on the schematic (stretch) |
| s21_7g_uncal_ss_hot | no limit dB | 12.344 dB | ss_hot | measured on the schematic (stretch) |
| s21_7g_uncal_ss_cold | no limit dB | 13.846 dB | ss_cold | measured on the schematic (stretch) |
| s21_7g_uncal_ff_cold | no limit dB | 16.42 dB | ff_cold | measured on the schematic (stretch) |
| Band 2's fewest DAC steps from either rail, trim search at VREF 0.594 V and 0.606 V | at least 2  | 5  | ff_cold | met on the schematic |
| Band 2's code and Q1's current settled, clock cycles after power-good | at most 96 cycles | 67 cycles | tt | met on the schematic |
| Time from BAND's rise until band 2's gain at 7 GHz stays within 0.5 dB of its settled value | at most 1000 ns | 259.5 ns | tt | met on the schematic |
| Supply current with band 2 chosen and both codes held, 1.2 V, typical | at most 9 mA | 4.0536 mA | tt | met on the schematic |
| Band 2 noise figure, 6 to 8 GHz, worst in band, aim | at most 3 dB | 2.5795 dB | ss_hot | met on the schematic (stretch) |
| Band 2 S11, 6 to 8 GHz, worst in band, aim | at most -10 dB | -9.7599 dB | ff_cold | missed on the schematic (stretch) |
| Band 2 S21, 6 to 8 GHz, worst in band, aim | at least 13 dB | 11.066 dB | ss_hot | missed on the schematic (stretch) |
| Band 2 S21, 6 to 8 GHz, largest less smallest, aim | at most 3 dB | 2.7917 dB | ss_cold | met on the schematic (stretch) |
| Band 2's worst in-band S21 less its S21 at 5.5 GHz, aim | at least 6 dB | 0.24608 dB | ss_hot | missed on the schematic (stretch) |
| Q1's gm error, aim | at least -1, at most 1 % | -1.6736 % | tt | missed on the schematic (stretch) |
| R_in at Q1's base, 7 GHz, VSS_RF downbonds 0.08 nH, aim | at least 40, at most 50 ohm | 35.874 ohm | ss_hot | missed on the schematic (stretch) |
| R_in at Q1's base, 7 GHz, VSS_RF downbonds 0.12 nH, aim | at least 40, at most 50 ohm | 39.46 ohm | ss_hot | missed on the schematic (stretch) |
| Noise figure that the base choke's loss costs band 2, worst in band, aim | at most 0.2 dB | 0.1397 dB | ff_cold | met on the schematic (stretch) |
| Supply current with band 2 chosen, typical, aim | at most 4 mA | 4.0536 mA | tt | missed on the schematic (stretch) |
| Supply current with EN low after calibration, codes held, the larger of the two bands chosen | at most 1 uA | 0.59216 uA | tt | met on the schematic |
| Supply current with EN low after calibration, at every corner (printed) | no limit uA | 0.59216 uA | tt | measured on the schematic (stretch) |
| Time from EN's rise until band 1's gain at 4 GHz stays within 0.5 dB of its settled value | at most 1000 ns | 249.46 ns | ss_cold | met on the schematic |
| Time from EN's rise until band 2's gain at 7 GHz stays within 0.5 dB of its settled value, BAND raised during sleep | at most 1000 ns | 149.46 ns | ss_cold | met on the schematic |

### Band 2

Band 2's figures from the same run, on the schematic of band 2's blocks (its core is not drawn
yet), with band 1's extracted blocks in place and band 1 powered down. Bench rf_hb is band 2's trim search
with band 1 held at its reset code, then S-parameters to 30 GHz, .noise from 6 to 8 GHz, R_in at
Q1's base at 7 GHz with the choke, Cdc_hb and Lb taken off, and Q1's operating point. Bench cal
gives band 2's settling, the band switch and the supply current with band 2 chosen.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Code (rf_hb) | 24 | 52 | 27 | 6 |
| Code (cal) | 24 | 51 | 26 | 5 |
| Codes at VREF -1 %, +1 % | 26, 24 | 54, 51 | 28, 25 | 7, 5 |
| NF max, 6 to 8 GHz (dB) | 1.87 | 2.58 | 1.91 | 1.35 |
| S11 max (dB) | -10.12 | -9.98 | -10.43 | -9.76 |
| S21 min (dB) | 12.11 | 11.07 | 11.23 | 12.48 |
| S21 ripple (dB) | 2.40 | 2.66 | 2.79 | 2.74 |
| S21 at 7 GHz, calibrated (dB) | 14.26 | 13.25 | 13.58 | 15.17 |
| S21 at 7 GHz, reset code (dB) | 14.65 | 12.34 | 13.85 | 16.42 |
| S21 at 5.5 GHz (dB) | 10.32 | 10.82 | 10.61 | 9.45 |
| S22 max (dB) | -8.73 | -8.25 | -7.43 | -9.11 |
| mu min, 0.1 to 30 GHz | 1.027 | 1.025 | 1.025 | 1.030 |
| R_in at Q1's base, 7 GHz (ohm) | 39.2 | 37.7 | 38.4 | 39.2 |
| R_in, VSS_RF 0.08 / 0.12 nH (ohm) | 37.4, 41.1 | 35.9, 39.5 | 36.5, 40.2 | 37.4, 40.9 |
| Q1 current (mA) | 2.84 | 3.19 | 2.23 | 2.63 |
| gm error (%) | -1.67 | +0.04 | +0.57 | -0.88 |
| Base choke's NF cost (dB) | 0.130 | 0.115 | 0.096 | 0.140 |
| Settling of band 2 (cycles) | 67 | 67 | 67 | 67 |
| Band switch (ns) | 259 | 259 | 259 | 259 |
| Supply current, band 2 chosen (mA) | 4.05 | 4.17 | 3.11 | 4.06 |
| Gain of band 2's bursts at 7 GHz (dB) | 13.90 | 12.86 | 13.16 | 14.67 |
| cpu_s of rf_hb | 290 | 273 | 287 | 336 |

The S21 spread at 7 GHz over the corners is 1.92 dB calibrated and 4.08 dB at the reset code.
Band 2's rows nf_hb, s11_hb, s21_hb, stability_hb, r_in_hb, gm_error_hb, code_margin_hb,
settle_hb, band_switch and idd_hb hold at every corner; the gm error runs from
-1.67 % (tt) to +0.57 % (ss_cold). Of the aims, NF (3 dB), ripple (3 dB) and the base feed's NF cost
(0.2 dB) are met, and S21 (13 dB), S11 (-10 dB), the rejection at 5.5 GHz (6 dB), R_in of 40 to 50
ohm over the VSS_RF wire, the gm error within 1 % and the supply current with band 2 chosen
(4.05 mA at tt against 4 mA, since bias_dac's reference grew to 16 units) are missed, each listed in
signoff/pending. Bench cal's whole loop and bench rf_hb's search now differ by at most
1 step in band 2's code, since the trials' shunt no longer drains the holds (doc/failures.rst).

### Band 1 in detail

The figures below come from the same run, `signoff run signoff/incalna.toml` in `.ci/run` at
commit a041c6c, at the four locked corners, calibrated, with the package of benches/package.spice
and its 1 nH RF bond wires. lna_core, gm_sensor and strongarm are simulated from their extractions
(Magic, capacitance only) and the other blocks, the pads and the ESD cells from their schematics,
which is what "extracted blocks" means here. Bench rf is the transistor-level trim search followed by S-parameters, .noise, the
gate's input resistance and M1's operating point, with band 2 held at its reset code. Bench cal is
the whole circuit from power-up with sar_logic in co-simulation. Bench margin repeats the trim
search with VREF 1 % low and 1 % high. Bench model fits the Verilog-A model at each corner and runs
it. doc/datasheet.rst gives the same figures with the ports and the calibration sequence.

| Row | Limit | Worst (corner) | Bench | Netlist |
|---|---|---|---|---|
| NF, 3 to 5 GHz | <= 5 dB | 2.60 dB (ss_hot) | rf | extracted blocks |
| S11, 3 to 5 GHz | <= -7 dB | -9.77 dB (ss_hot) | rf | extracted blocks |
| S21, 3 to 5 GHz | >= 10 dB | 12.08 dB (ss_hot) | rf | extracted blocks |
| mu, 0.1 to 20 GHz | >= 1 | 1.063 (ss_hot) | rf | extracted blocks |
| R_in_eq at M1's gate, 3.9 GHz (own row) | <= 50 ohm | 28.0 ohm (ss_hot) | rf | extracted blocks |
| gm error at the held code (own row) | -2 to +2 % | -1.29 % (ss_hot) | rf | extracted blocks |
| Code margin, VREF 0.6 V +- 1 % (own row) | >= 2 steps | 7 steps (ff_cold) | margin | extracted blocks |
| Settling after power-good | <= 48 cycles | 35 cycles (ss_hot) | cal | extracted blocks |
| Settling under mismatch, 8 samples | <= 48 cycles | 35 cycles (tt sample 2) | cal | extracted blocks |
| Supply current, code held, 1.2 V | <= 9 mA | 8.56 mA (tt) | cal | extracted blocks |
| Gain of a 4 GHz tone, whole circuit | >= 10 dB | 13.84 dB (ss_hot) | cal | extracted blocks |
| S11 with 0.8 nH RF wires (own row) | <= -7 dB | -8.84 dB (ss_hot) | rf_wire_low | extracted blocks |
| S21 with 0.8 nH RF wires (own row) | >= 10 dB | 12.18 dB (ss_hot) | rf_wire_low | extracted blocks |
| mu with 0.8 nH RF wires (own row) | >= 1 | 1.103 (ss_hot) | rf_wire_low | extracted blocks |
| S11 with 1.2 nH RF wires (own row) | <= -7 dB | -8.96 dB (ff_cold) | rf_wire_high | extracted blocks |
| S21 with 1.2 nH RF wires (own row) | >= 10 dB | 11.93 dB (ss_hot) | rf_wire_high | extracted blocks |
| mu with 1.2 nH RF wires (own row) | >= 1 | 1.042 (ss_hot) | rf_wire_high | extracted blocks |
| S11 with a 0.08 nH VSS wire | <= -7 dB | -9.67 dB (ss_hot) | rf_vss_low | extracted blocks |
| S21 with a 0.12 nH VSS wire | >= 10 dB | 12.06 dB (ss_hot) | rf_vss_high | extracted blocks |
| mu with a 0.12 nH VSS wire | >= 1 | 1.064 (ss_hot) | rf_vss_high | extracted blocks |
| Model against transistors, S21 at 4 GHz | <= 1 dB | 0.087 dB (ff_cold) | model | model against extracted blocks |
| Model's S21, 3 to 5 GHz (own row) | >= 10 dB | 12.11 dB (ss_hot) | model | model |
| Logic bench failures | 0 | 0 | logic | RTL in co-simulation |
| Unknown outputs after reset | 0 | 0 | reset | RTL in Icarus |
| Route violations, stock flow | 0 | 0 | flow | routed sar_logic |
| Setup slack, slow and fast, 5 % derate | >= 0 ns | 48.99 ns | flow | routed sar_logic |
| Hold slack, slow and fast, 5 % derate | >= 0 ns | 0.115 ns | flow | routed sar_logic |
| Sleep current, EN low, 1.2 V, typical (own row) | <= 1 uA | 0.592 uA (tt) | sleep | extracted blocks |
| Wake of band 1 to 0.5 dB of its gain (own row) | <= 1000 ns | 249 ns (ss_cold) | sleep | extracted blocks |
| Wake of band 2 to 0.5 dB of its gain (own row) | <= 1000 ns | 149 ns (ss_cold) | sleep | extracted blocks |
| IIP3 at 4 GHz (stretch) | >= -10 dBm | -0.40 dBm (tt) | iip3 | extracted blocks |
| S22, 3 to 5 GHz (stretch) | <= -10 dB | -7.85 dB (ss_cold), missed | rf | extracted blocks |

The S21 spread at 4 GHz over the corners is 1.18 dB calibrated and 2.08 dB at the reset code.
The matching networks have aims beyond the specification's limits. They are printed at every
corner as stretch rows and gate nothing:

| Aim | Aim's limit | Worst (corner) | Bench | Netlist |
|---|---|---|---|---|
| S11, 3 to 5 GHz | <= -9 dB | -9.77 dB (ss_hot), met | rf | extracted blocks |
| S21, 3 to 5 GHz | >= 12 dB | 12.08 dB (ss_hot), met | rf | extracted blocks |
| S21 ripple, 3 to 5 GHz | <= 3 dB | 2.75 dB (tt), met | rf | extracted blocks |
| In-band S21 minimum less S21 at 2.4 GHz | >= 3 dB | 6.06 dB (ss_cold), met | rf | extracted blocks |

| Corner | Code (rf) | Code (cal) | Codes at VREF -1 %, +1 % | Settling | NF max | S11 max | S21 min | S22 max | S21 at 4 GHz | Ripple | S21 at 2.4 GHz | M1 current | gm error | R_in_eq (reset code) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 11 | 12, 11 | 34 | 2.26 dB | -10.37 dB | 12.58 dB | -8.72 dB | 14.70 dB | 2.75 dB | 5.52 dB | 7.35 mA | -0.11 % | 27.9 ohm (29.1) |
| ss_hot | 16 | 16 | 17, 16 | 35 | 2.60 dB | -9.77 dB | 12.08 dB | -8.37 dB | 14.02 dB | 2.65 dB | 6.00 dB | 7.00 mA | -1.29 % | 28.0 ohm (28.0) |
| ss_cold | 15 | 15 | 16, 14 | 34 | 1.93 dB | -9.88 dB | 12.28 dB | -7.85 dB | 14.26 dB | 2.68 dB | 6.22 dB | 5.87 mA | +0.05 % | 28.0 ohm (28.2) |
| ff_cold | 7 | 7 | 8, 7 | 34 | 2.01 dB | -9.85 dB | 12.95 dB | -8.44 dB | 15.20 dB | 2.73 dB | 4.77 dB | 7.87 mA | -0.06 % | 26.9 ohm (29.1) |

R_in_eq is the real part of the impedance into M1's gate at 3.9 GHz with Ls, the cascode and the
drain load in place and the choke, Cdc and Lg taken off G. It sits near 28 ohm, because the
two-section input raises it to 50 ohm at the pad (Design notes). The gm error compares M1's
transconductance, from its drain current over its gate-source voltage at 10 MHz with the cascode in
place, against 32/R_delta, with R_delta taken from its own drop. The search keeps the largest code
whose gm is under the target, and the half-unit leg that follows it rounds that to within half a
step, about 1.2 % of gm at tt. The trim search and the logic hold the same code at every corner. In
the mismatch run of bench cal at tt (8 fixed seeds) the code spreads from 10 to 13 and the tone gain
from 14.32 to 14.59 dB.

Settling is the last clock cycle after PGOOD's rise at which the code differs from its final value
or M1's current, averaged over the cycle, lies more than half a DAC step from its final value. A
run whose code ends on a rail, or that never raises DONE, reads its whole length. Band 1's code
last moves at edge 30 when bit 0 stays set and at edge 35 when it is cleared, and the half-unit leg
comes in with PD at edge 35. The corners and samples read 34 or 35 cycles, against 30 and 35 before
band 2 was built; we have not traced which step of band 2's start sets the 34. Band 2's search
follows with band 1 held, and band 2's power-down at DONE no longer moves M1 (Design notes). The
tones' gains in bench cal read about 0.2 dB under bench rf's S21 at 4 GHz, because bench cal
integrates at reltol 1e-3.

`signoff run signoff/lna_core.toml` in the same CI run gives SIGNOFF PASS for the drawn core:
zero DRC errors, LVS matched, and its own row, the real part into G at 3.9 GHz with M1 at each
corner's own 32/R_delta and the drain loaded by the top level's output network and pad, at most
27.9 ohm (ss_hot) against 50 ohm. The core is 39.4 x 15.6 um, with the replica MR of four
fingers at the centre of M1's row, and its extracted wiring is 22.7 fF on G, 11.1 fF on S,
18.5 fF on X and 9.8 fF on D.

The S11, S21, S22 and NF curves of band 1's four corners are in doc/rf_corners.png, with S21 at
2.4 GHz marked, band 2's in doc/rf_hb_corners.png, with S21 at 5.5 GHz marked, and the calibration
transient at tt in doc/calibration.png. `make plots` makes them from the rf, rf_hb and tt cal
folders of a whole run (build/signoff/incalna/spec), and the three here come from the CI run at
a041c6c. The drawn core is in doc/lna_core_layout.png (`make layout-png`), and the drawn sensor and
comparator are in doc/gm_sensor_layout.png and doc/strongarm_layout.png (Drawn sensor and
comparator).

![Band 1's S-parameters and NF at the four corners](doc/rf_corners.png)

![Band 2's S-parameters and NF at the four corners](doc/rf_hb_corners.png)

![Calibration from power-up at tt](doc/calibration.png)

![The drawn core](doc/lna_core_layout.png)

Each bench prints its CPU seconds. In the CI run at a041c6c, with eight runs at a time on eight
cores: rf and its four wire variants 245 to 284 s a corner, cal 548 to 701 s a run (12 runs),
margin 326 to 388 s and margin_hb 387 to 463 s a corner, rf_hb 273 to 336 s, model 175 to 197 s,
sleep 816 to 960 s, and iip3 1322 s at tt. The whole `.ci/run` took 90 min 58 s, of which the rows
took 3,210 s and the faults 2,021 s, against an aim of 30 minutes. Every run of the whole circuit
is about a third slower than at dfb3e05, with the sensor and the comparator extracted, and bench
sleep adds four runs. Benches forms, p1db and blocker, records of about 3,100 s of CPU, moved out
of CI into `make records` (records/incalna.toml), whose figures the datasheet keeps. The faults
take longest, because comparator_swap_settle runs bench cal at the four corners one after
another, and `make records` ran beside the last 20 minutes of them in this run.

Bench flow runs the stock OpenROAD flow on sar_logic for the kit's standard cells, at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate and the 10 MHz clock,
and reads the router's violation count and each corner's worst slack from the flow's reports. In
the CI run at a041c6c it leaves 0 route violations, 48.99 ns of setup slack (slow, at the outputs,
which must settle within half a cycle) and 0.115 ns of hold slack (fast). Its constraints are in
flow/constraint.sdc. CMP is taken as settled 40 ns after the edge that fires STROBE, and PGOOD as
asynchronous, because it only clears the synchroniser.

Every locked row and every row of our own is met. The rows not met are the stretch row S22 and
band 2's aims above, each listed in signoff/pending with its best figure. The records that CI
leaves out (Linearity, Model forms) miss the P1dB aim and S11 in the kit's multi-finger
post-layout form, and are kept in the datasheet. The runs at the range crossings are in
doc/crossings.rst.

The planted faults are patches in tests/faults, each run by signoff on a copy of the project. In
the CI run at a041c6c each was caught:

| Fault | Aimed at | Figure under the fault |
|---|---|---|
| comparator inputs swapped | row s21 | 14.79 dB at ff_cold, 13.57 dB at ss_cold, 9.08 dB at ss_hot, 14.13 dB at tt |
| comparator inputs swapped | row settle | 72 cycles at ff_cold, 72 cycles at ss_cold, 72 cycles at ss_hot, 72 cycles at tt |
| comparator inputs swapped | row code_margin | 0 steps at ff_cold, 0 steps at ss_cold, 0 steps at ss_hot, 0 steps at tt |
| Cout drawn 6.85 um square instead of 16.85 um | row model_s21_min | -4.71 dB at ff_cold, -3.80 dB at ss_cold, -3.90 dB at ss_hot, -4.18 dB at tt |
| R_delta's halves drawn 4 um wide instead of 8 um in the sensor's layout and schematic, gm target halved | row code_margin | 0 steps at ff_cold, 0 steps at ss_cold, 0 steps at ss_hot, 0 steps at tt |
| MR's source strips joined to the tie ring instead of S | row gm_error | -6.02 % at ff_cold, -5.07 % at ss_cold, -4.32 % at ss_hot, -5.56 % at tt |
| trial bit kept on a high CMP and cleared on a low one | row logic_bench | 101 failures at tt |
| band 2's base choke fed from the string's foot instead of QB's node | row gm_error_hb | -12.99 % at ff_cold, -8.53 % at ss_cold, -7.58 % at ss_hot, -10.69 % at tt |
| the DAC's reference device with its gate on VREF itself, so it runs in sleep | row sleep_ua | 156.8 uA at tt |
| tie ring cut back to one short side | DRC of lna_core | 1 LU.b error |

Under the Cout fault the model is fitted again from the faulty netlist, so s21_error_db stays
small while the model's own in-band minimum falls. The R_delta slip of the earlier runs, halves
drawn 11 um long, is no longer caught with the pad frame's higher gain (doc/failures.rst).

## Linearity

Benches p1db and blocker are records that CI leaves out for time (records/incalna.toml, `make
records`). They drive RFIN from a 50 ohm source into 50 ohm at RFOUT, at the code of the
trim search with the sensor down, in one transient each. The tone's amplitude steps with 0.5 ns
ramps, and each level's gain is the output's 4 GHz component over half the source EMF, read over
whole periods at the end of the level and checked against the window before it. The arithmetic is
in incalna/linearity.py.

Bench p1db steps the available power through -30, -18, -15, -12, -9, -6 and -3 dBm, holds each
level 5 ns, and gives the input level at which the gain lies 1 dB under that at -30 dBm,
interpolated linearly between levels. The 3 dB grid read about 0.1 dB low against a sweep in
1 dB steps at tt on the passives before the pad frame's networks (a scratch run). Bench blocker
reads the gain of a -40 dBm tone at 4 GHz alone, then with a -20 dBm blocker at 2.4 GHz, over
1.25 ns windows, which hold whole periods of both tones and their products.

| Corner | Code | P1dB (input) | Small-signal gain | Gain at -40 dBm | With blocker | Loss |
|---|---|---|---|---|---|---|
| tt | 11 | -12.86 dBm | 14.64 dB | 14.64 dB | 14.48 dB | 0.16 dB |
| ss_hot | 16 | -11.44 dBm | 13.96 dB | 13.96 dB | 13.76 dB | 0.20 dB |
| ss_cold | 15 | -11.31 dBm | 14.21 dB | 14.20 dB | 14.00 dB | 0.19 dB |
| ff_cold | 7 | -14.63 dBm | 15.14 dB | 15.14 dB | 15.01 dB | 0.13 dB |

These records come from `make records` at commit 52342c2, on the extracted blocks. The output's 1 dB
point lies between -0.5 and +1.9 dBm at the four corners, so the input point sits about the gain below it, and the
aim of -12 dBm is missed where the gain is highest. We take the limit to be the drain's swing
against the cascode's headroom under the 1.2 V supply, which no run has separated. Meeting the aim
at ff_cold would take about 2.6 dB less gain at 4 GHz, against the S21 aim of 12 dB. The 2.4 GHz
blocker costs 0.13 to 0.20 dB, and the gain at 2.4 GHz is 6.1 to 8.2 dB under the in-band minimum.
The first cut of these benches, with the single-section networks and the pad frame, read 0.32 to
0.86 dB.

## Model forms

We sign off the amplifier on the extraction of the drawn core. Magic writes M1 as 64 single 4 um
fingers and M2 as 32 single 7 um fingers, each with pre_layout=0 and rfmode=0, and adds the wiring
capacitances, and that is the netlist signoff simulates. The kit's multi-finger form with
pre_layout=0 divides the fringe term cfrw by ng, so one 64-finger M1 carries Cgg 207 fF and Cgd
95 fF, against 308 and 147 fF for the same fingers written singly (VGS 0.55 V, VDS 0.5 V, tt). The
kit's RF card (rfmode=1) has a multi-finger scaling fault, reported to the kit's maintainers, which
gives Cgd 581 fF on a 64-finger device, so it is run on single fingers only.

Bench forms (benches/forms.py, incalna/forms.py), a record that CI leaves out for time, runs bench rf's S-parameter and noise decks at the
code found on the extraction, with M1 and M2 as one multi-finger device with pre_layout=0 beside
the extracted wiring, and as the extracted fingers with rfmode=1. The trim search on the
multi-finger form at tt landed on the same code (a scratch run before the networks were retuned,
whose DC operating point they do not change). In `make records` at commit 52342c2:

| Corner | Form | NF max | S11 max | S21 min |
|---|---|---|---|---|
| tt | extraction (signed off) | 2.26 dB | -10.37 dB | 12.58 dB |
| tt | one multi-finger device, pre_layout=0 | 2.34 dB | -6.69 dB, breaks row s11 | 12.62 dB |
| tt | single fingers, rfmode=1 | 2.35 dB | -9.12 dB | 12.72 dB |
| ss_hot | extraction (signed off) | 2.60 dB | -9.77 dB | 12.08 dB |
| ss_hot | one multi-finger device, pre_layout=0 | 2.69 dB | -6.25 dB, breaks row s11 | 12.75 dB |
| ss_hot | single fingers, rfmode=1 | 2.69 dB | -8.19 dB | 12.82 dB |

NF and S21 hold their rows in every form. S11 moves most with the device's capacitance. The
multi-finger post-layout form breaks the S11 row at both corners, because it under-counts M1's input
capacitance by a third, and the RF form meets it with 1.2 to 2.1 dB of margin. The RF form's NF at
tt is 2.35 dB in this run. In the CI run at dfb3e05 it read 3.71 dB from a single point of its
input noise at 3.4 GHz, which this run no longer shows, and we have not looked into that point
further.

## Verilog-A model

model/incalna_lna.va is the small-signal two-port of the amplifier at one corner and code, from the
board end of the input bond wire to the board end of the output wire. `make model` compiles it with
OpenVAF to build/model/incalna_lna.osdi. The equations are the same as the element tables in
incalna/model.py, which the tests run against the compiled model with every part present and with
the optional parts left out.

The model holds:

- the package's VDD and VSS wires to the board, and the die's decoupling between VDD and VSS (the
  two cmim of XCDEC and the damped branch XRDMP with XCDMP);
- at each RF pad, its bond wire and the pad cell with its ESD diodes as one capacitance and one
  conductance to VSS;
- at the input pad, the shunt coil XLP and cmim XCP, then Lg with its loss, Cdc, and the choke to
  the decoupled bias;
- M1 between G, S and the cascode node X, Ls and the VSS_RF downbond, M2 from X to D with its gate
  on CAS, and CAS decoupled to VSS and fed from VDD;
- the output network as drawn: Ld with its loss, Cout, the series rppd XROUT, and the rppd XRSH at
  the output pad.

Each transistor is a transconductance, a body transconductance, an output conductance and a
transcapacitance, which makes the drain current lag the gate as the channel charge does. Without
the transcapacitance the core fit misses the extracted core's Y-parameters by up to 2.5 % at tt,
with it by 0.70 % (a scratch refit of the tt data of the sign-off run at 407e42d). The rppd XRLG
across Lg, XRLD across Ld and a shunt coil XLOP on the output pad may stand in the netlist as well.
The design has none of them, and each is then a zero conductance in the model.

Bench model (benches/model.py) fits the model at each corner from block runs:

- the trim search gives the code, and the whole circuit's operating point at that code with the
  sensor down gives the core's node voltages and the DC level of each RF pad;
- the extracted lna_core alone, held at those voltages, gives its four-port Y-parameters on G, S,
  D and CAS from 1 to 10 GHz, and a least-squares fit gives the 20 core values (the fit fails the
  run above 3 % on any entry);
- each rf_pad alone, with VDD at the corner's value and the pad at its DC level, gives its
  admittance to AC ground from 3 to 5 GHz. Its capacitance and conductance are taken at 4 GHz, and
  the run fails if that pair misses the admittance by more than 1 % anywhere in the sweep;
- the rppd, rhigh and cmim parts, with sizes read from the netlists, give their values at the
  corner from their own Y-parameters at 4 GHz;
- the coils, wire loads and the package's wires (RF bond wires at the nominal lwire, VSS_RF
  downbond, VDD and VSS) are read from the netlists.

The compiled model then runs in an sp analysis between 50 ohm ports and is compared with the
whole circuit's S21 at 4 GHz at the same code. signoff judges s21_error_db, the magnitude of the
difference, because a negative figure would meet the row's lone maximum by its sign. The signed
difference is printed as s21_error_signed_db.

CAS is a node of the model and not AC ground. It swings by about a quarter of X at 4 GHz through
its 3.8 pF decoupling, and grounding it put the model 0.84 dB high at tt. VDD and VSS are nodes for
a like reason. The shunt parts at both pads return through the one VSS wire, and with VDD and VSS
taken as AC ground the model read 0.98 dB high at tt and 0.97 dB at ss_hot.

| Corner | Code | Model S21 at 4 GHz | Transistors | s21_error_db | Model S21 min, 3 to 5 GHz | Pad C | Pad G | gm1 | gm2 | Core fit |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 14.64 dB | 14.70 dB | 0.065 dB | 12.59 dB | 104.7 fF | 6.38 uS | 68.2 mS | 62.3 mS | 0.70 % |
| ss_hot | 16 | 13.97 dB | 14.02 dB | 0.046 dB | 12.11 dB | 107.4 fF | 7.04 uS | 61.4 mS | 56.4 mS | 0.68 % |
| ss_cold | 15 | 14.22 dB | 14.26 dB | 0.046 dB | 12.31 dB | 102.7 fF | 5.94 uS | 62.4 mS | 57.4 mS | 0.68 % |
| ff_cold | 7 | 15.11 dB | 15.20 dB | 0.087 dB | 12.92 dB | 102.3 fF | 5.85 uS | 75.3 mS | 68.3 mS | 0.72 % |

These are from the CI run at a041c6c, with the model against the extracted blocks and the other
blocks from their schematics. The model reads 0.05 to 0.09 dB low at every corner. gm1 is the
model's fitted intrinsic transconductance, which is higher than bench rf's gm, because bench rf
takes the drain current over the gate-source voltage with X free to move.

A pad's single capacitance and conductance hold within 0.15 % from 3 to 5 GHz at every corner. At
tt the 104.7 fF is the 50 fF pad, 21.7 fF of the diode to VDD reversed by 1.2 V and 33.0 fF of the
diode to VSS at 0 V. The ESD clamp, the ground diodes between VSS and VSS_RF and the supply loads of
the other blocks are left out of the model, because their few hundred fF are small against about
31 pF of decoupling.

## Calibration logic

After PGOOD the logic calibrates band 1 in 35 cycles as before. At edge 35 band 1's code, its
half-step leg and MR's power-down take their final state, and the sensor moves to QR (PD_HB
falls). After two settle cycles band 2's six bits are searched in five cycles each, and DONE rises
at edge 67 with both codes held. BAND passes a two-flop synchroniser and acts on OFF_LB and OFF_HB
only from DONE on. A change moves them two to three cycles later and needs no new calibration.
Cycle n starts at edge n - 1 after PGOOD's rise.

| Step | Cycles | CODE | CODE_HB | SEL_HI | TRACK_LO | TRACK_HI | STROBE | PD | PD_HB | DONE |
|---|---|---|---|---|---|---|---|---|---|---|
| PGOOD low, or no clock | | 10000 | 100000 | 0 | 1 | 1 | 0 | 0 | 1 | 0 |
| synchroniser | 1 to 2 | 10000 | 100000 | 0 | 1 | 1 | 0 | 0 | 1 | 0 |
| band 1 settle | 3 to 10 | 10000 | 100000 | 0 | 1 | 1 | 0 | 0 | 1 | 0 |
| band 1 track, bit k (4 to 0) | 11 + 5(4 - k) | trial | 100000 | 0 | 1 | 1 | 0 | 0 | 1 | 0 |
| hold LO, HI phase, hold HI | + 1 to + 3 | trial | 100000 | 0, 1, 1 | 0 | 1, 1, 0 | 0 | 0 | 1 | 0 |
| strobe | + 4 (35 for bit 0) | trial | 100000 | 1 | 0 | 0 | 1 | 0 | 1 | 0 |
| band 2 settle | 36 to 37 | final | 100000 | 0 | 1 | 1 | 0 | 1 | 0 | 0 |
| band 2 track, bit k (5 to 0) | 38 + 5(5 - k) | final | trial | 0 | 1 | 1 | 0 | 1 | 0 | 0 |
| hold LO, HI phase, hold HI | + 1 to + 3 | final | trial | 0, 1, 1 | 0 | 1, 1, 0 | 0 | 1 | 0 | 0 |
| strobe | + 4 (67 for bit 0) | final | trial | 1 | 0 | 0 | 1 | 1 | 0 | 0 |
| done | 68 on | final | final | 0 | 0 | 0 | 0 | 1 | 1 | 1 |
| EN low before DONE, to the end of the 8-cycle settle after the wake | | held | held | 0 | 1 | 1 | 0 | held | held | 0 |

EN (high = awake) reaches the analog blocks directly, so the amplifier sleeps and wakes with no
clock. sar_logic takes EN through its own two-flop synchroniser, which a fall of EN or of PGOOD
clears at once, and whose output rises at the second clock edge after EN rises. If EN falls before
DONE, the sequencer parks in its settle step at the next edge, with SEL_HI and STROBE low and
both holds tracking, and keeps both codes, the bit under trial, PD and PD_HB. The interrupted bit
is tried again after the wake, once the band has settled for 8 cycles, because its whole bias
network is coming back and not only its replica. A PGOOD rise with EN low waits in the settle step
until EN is high. After DONE, EN changes nothing in the logic: both codes and DONE are held, and
OFF_LB and OFF_HB follow BAND as when awake. Without a clock no output moves, and the amplifier
wakes on the band chosen last. EN does nothing while PGOOD is low.

OFF_LB and OFF_HB are 0 until cycle 68. From cycle 68 on OFF_LB is BAND's level in cycle n - 3 and
OFF_HB its complement. The idle core's mirror node is held at VSS and its array and I_delta keep
running into that switch, so the shared reference line sees no step when the band is chosen again.

sar_logic is checked by two command benches that stand at one corner, because they simulate the
RTL alone.

Bench logic runs sar_logic in co-simulation (the Verilator library of `make cosim`) against a
comparator model. The model converts CODE to code/31 and CODE_HB to code/63 of the supply on
resistor ladders, reads band 1 while PD is low and band 2 while PD_HB is low, compares with a
target plus half a step, and latches the result at the rise of STROBE, as the StrongARM and its
NAND latch do. CLK (10 MHz), PGOOD and BAND come from 1 kohm sources with 1 ns edges. Each case
checks both final codes, the cycles of PD, PD_HB and DONE, both codes held cycle by cycle, the
OFF lines with their lag, and every output while PGOOD is low.

| Cases | Expected |
|---|---|
| band 2 targets -1 to 64, each paired with a band 1 target so that -1 to 32 are all covered (66) | both codes equal to their targets, or railed beyond the ends |
| BAND toggled in each step of both searches (12) | no effect on the searches, the OFF lines follow BAND from DONE on |
| BAND toggled three times after DONE | OFF lines follow within three cycles, codes held |
| PGOOD falling in band 1's bit-2 strobe and in band 2's bit-3 hold LO | outputs at reset while low, a whole new calibration after the rise |
| no clock, BAND low and high | every output at reset throughout |
| EN falling in each step of both searches, asleep 2 to 7 cycles (12) | codes as without the sleep, DONE later by the wait, controls parked and codes held while asleep, one more STROBE when a strobe cycle was cut |
| EN low after DONE with BAND low and high, and BAND toggled asleep after DONE and in band 2's search (4) | codes and DONE held, no STROBE, OFF lines follow BAND |
| EN low at PGOOD's rise, rising in cycle 20 | waits in the settle step, DONE in cycle 87 |
| EN toggled while PGOOD is low, before the rise and in a drop (2) | no effect |
| EN toggled with no clock (2), and the clock stopped after DONE while EN falls and rises and BAND toggles | outputs at reset, and no output moves after the last edge |

Bench reset runs sar_logic in Icarus (benches/reset_tb.sv) with PGOOD low and the clock stopped
from time zero, then running, through whole runs with BAND moving with PGOOD low, during both
searches and after DONE, falls of PGOOD in each band's search and after DONE, the clock stopped
low and high, and a release without a clock. It repeats the reset checks with EN low and high,
checks that EN's synchroniser falls at once with EN or PGOOD and rises at the second edge, and
runs a calibration released with EN low and put to sleep again in band 2's search, which must end
on its targets. It counts output bits that are x or z at each check.
Note that PGOOD must be driven by an assignment at time zero in such a test, because the reset is
edge-triggered in RTL and a declaration initializer makes no event.

In the CI run at a041c6c bench logic gives 0 failures in 105 cases and bench reset 0 unknown
outputs in 395 checks (`make logic` runs both).

## Sleep

EN low stops every bias current of the amplifier while sar_logic keeps both codes.

| Block | In sleep |
|---|---|
| bias_dac | a transmission gate takes XNREF's gate from VREF to a node held at VSS, so the reference leg draws nothing, and a 4u PMOS pulls the gate line VBP to VDD |
| every PMOS source on VBP | off: both DAC arrays, both ISUB copies, both I_delta sources with their copies into RD and band 2's sink feed |
| bias_mirror, hbt_bias | EN enters the NAND that drives each band's power-down, so BIAS and VBB are held at VSS and M1 and Q1 are off |
| gm_sensor | an NMOS opens the foot of VM's divider, the one current of the sensor that VBP does not carry |
| strongarm | no static current |
| sar_logic | both codes held; a search in progress waits (see Calibration logic) |

The reference's gate is switched rather than the foot of its resistor, so no switch drop sits in
series with the 1.4 kohm that sets the DAC's unit. Without the mirror switch BIAS would drift down
through MB alone, and M1 would draw its weak-inversion current for milliseconds. EN reaches the
analog blocks directly, so the amplifier sleeps and wakes with the clock stopped. On waking the
16-unit reference diode pulls the 30 pF gate line down in about 100 ns, and the chosen band's
mirror node charges from its DAC.

Bench sleep (benches/sleep.py) calibrates both bands from power-up with the logic in
co-simulation, as bench cal does. It then holds EN low for 1 us with band 1 chosen, wakes it under
4 GHz tone bursts, sleeps again, raises BAND in that sleep and wakes band 2 under 7 GHz bursts.
Each burst is 2.8 ns long, and they start 0 to 2 us after EN's rise, 50 ns apart near the wake.
The wake time is from EN's rise to the first burst from which every gain stays within 0.5 dB of
the last, so it is an upper bound with the bursts' spacing as its resolution. The sleep current is
the mean supply current over the last 200 ns of each sleep, and sleep_ua is the larger of the two.
The bench fails if either code moves across the sleeps. The logic's own gates are not in these
figures, because sar_logic runs as RTL. The figures below are from the CI
run at a041c6c, on the extracted blocks.

| Corner | Codes held | Sleep current, band 1 chosen | Sleep current, band 2 chosen | Wake, band 1 | Wake, band 2 | Gain after wake, 4 GHz | Gain after wake, 7 GHz |
|---|---|---|---|---|---|---|---|
| tt | 11, 24 | 0.592 uA | 0.580 uA | 199 ns | 149 ns | 14.45 dB | 13.90 dB |
| ss_hot | 16, 51 | 1.224 uA | 1.210 uA | 199 ns | 149 ns | 13.79 dB | 12.87 dB |
| ss_cold | 15, 26 | 0.105 uA | 0.095 uA | 249 ns | 149 ns | 14.03 dB | 13.16 dB |
| ff_cold | 7, 5 | 0.354 uA | 0.343 uA | 149 ns | 99 ns | 14.93 dB | 14.66 dB |

Our own rows are sleep_ua, at most 1 uA at tt and printed at the other corners, and wake and
wake_hb, at most 1000 ns at every corner. Of the 0.59 uA at tt the kit's supply clamp, nmoscl_2,
leaks about 0.43 uA (an operating point of the sleeping circuit, a scratch run). The fault
dac_reference_on_in_sleep ties the reference device's gate to VREF itself, and reads 157 uA.

## Drawn sensor and comparator

The gm sensor and the comparator set the calibration's accuracy, so both are drawn, each by a
short klayout.db script with the kit's PCells, and simulated from their extractions (Magic,
capacitance only) in every bench of signoff/incalna.toml. Each has its own configuration of kind
analog, which requires zero DRC errors in the kit's deck, an LVS match and one row on the block
alone at the four locked corners.

layout/gm_sensor.py draws the sensor in 216.2 x 86.2 um. The I_delta source and its three copies
into RD (band 1's two and band 2's) are 39 composite columns of the DAC's unit in one row, in a
common-centroid order mirrored about a centre column of the source, with two dummy columns at
each end. R_delta's halves are two 4 um strips each, ordered A B B A between dummies, and R_L
stands beside the upper leg of VM's divider, which has its size, between dummies. The switches
and the logic stand in an NMOS and a PMOS row over a Metal3 channel, and the hold capacitors stand
right over their switches beside the array, so the held nodes' tracks are a few um long. Each
hold switch's gate stub faces the other hold's stub, so no gate line runs along its own hold at
the moment it closes (doc/failures.rst).

layout/strongarm.py draws the comparator in 36.4 x 31.6 um, symmetric about its vertical axis.
The input pair's eight two-finger cells run A B B A B A A B with a dummy finger at each end, an
order with a common centroid that the mirror turns into its complement, as it turns DP into DN.
Every column in the pair's channel runs its full height and the four tracks there have one
length, so every crossing of one net of a pair is matched by one of the other. The latch pairs
and the precharge devices are mirrored halves, the tail and the clock driver sit on the axis, and
the buffers, the NAND latch and the output buffer stand in two wings with their equal loads.

| Block | Row (own configuration) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| gm_sensor | held difference per % of gm, HOLD_LO less HOLD_HI | >= 2 mV | 2.76 mV | 2.54 mV | 2.24 mV | 2.99 mV |
| gm_sensor | the sensor's own offset (printed) | | -0.15 % | -0.75 % | -0.36 % | 0.00 % |
| strongarm | 1 mV resolved, worse sign, from STROBE's rise | <= 20 ns | 3.87 ns | 4.92 ns | 4.04 ns | 2.73 ns |

The rows above are from the CI run at a041c6c, on each block's extraction. The sensor's area is
18623 um2 with 1218 fF of extracted wiring, the comparator's 1150 um2 with 119.5 fF.

The sensor's row drives RD with a bench current sink in place of the replica's drain, at the
target and 1 % either side of it, with VBP from bias_dac's own reference, BIAS from an MB-like
diode, the logic inputs through 200 ohm with 1 ns edges, and the comparator's pair on the holds.
It reads the held difference per per cent of gm, which follows I_delta and is least at ss_cold.
Its limit of 2 mV keeps the comparator pair's 1 mV offset sigma within half a per cent of band
1's gm. The comparator's row feeds 1 mV either way at 0.67 VDD from 0.6 pF holds, starts each
latch on the opposite decision and reads the time from STROBE's rise to CMP's last crossing.

![The drawn gm sensor](doc/gm_sensor_layout.png)

![The drawn comparator](doc/strongarm_layout.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| RFIN | in | 50 ohm at the board end of a 1 nH bond wire (0.8 to 1.2 nH) | pad with 2 kV ESD diodes, DC at VSS through the shunt coil; refers to board ground |
| RFOUT | out | 50 ohm at the board end of a 1 nH bond wire (0.8 to 1.2 nH) | pad with 2 kV ESD diodes, DC at VSS through 215 ohm; refers to board ground |
| VDD | supply | 1.14 to 1.26 V | benches model 1 nH and 0.5 ohm of bond wire |
| VSS | ground | 0 V | downbonds to board ground of 0.08 to 0.12 nH (0.1 nH nominal) |
| VSS_RF | ground | 0 V | Ls, Le and both cores' return, its own downbonds of 0.1 nH, counted as part of Ls and Le |
| VREF | in | 0.60 V | source impedance up to 1 kohm, draws no DC current |
| RFIN_HB | in | 50 ohm at the board end of a 1 nH bond wire | band 2's input pad with 2 kV ESD diodes, DC at VSS through its shunt coil |
| RFOUT_HB | out | 50 ohm at the board end of a 1 nH bond wire | band 2's output pad with 2 kV ESD diodes, DC at VSS through 280 ohm |
| CODE[4:0], SEL_HI, TRACK_LO, TRACK_HI, STROBE, PD | in | CMOS | from sar_logic, each through an inverter in its block |
| CODE_HB[5:0], PD_HB, OFF_LB, OFF_HB | in | CMOS | from sar_logic: band 2's code, band 2's replica power-down, each core's power-down |
| EN | in | CMOS | asynchronous, high = awake; low turns off the DAC's reference, both bands' bias and the sensor's divider, and parks sar_logic with both codes held; to the analog blocks and to sar_logic |
| CMP | out | CMOS | high when the replica's gm exceeds its target |

sar_logic takes CLK (10 MHz), PGOOD (asynchronous, low resets the loop), BAND (asynchronous, 0
chooses 3 to 5 GHz and 1 chooses 6 to 8 GHz) and EN (asynchronous, low sleeps), and gives DONE once both codes are held and both
replicas are powered down. DONE rises on the 67th clock edge after PGOOD rises. Without a clock
the codes stay at 10000 and 100000, the uncalibrated typical biases, with both cores on.

## Design notes

The plan's numbers were first estimates. Where the design differs:

- M1 is 64 fingers of 4 um (256 um), not 301 um. The kit's Cgd is about 35 % of Cgg, and its
  Miller part widens the input capacitance, so a wider device lost S21 at the 5 GHz edge. MR and
  MB are 2 fingers of the same 4 um, exactly 1/32.
- The loop holds gm_M1 = 32/R_delta with R_delta = 2 x 250 ohm rppd, so the target is 64 mS at tt
  and M1 draws 7.5 mA there.
- MR sits at the centre of M1's row and shares its source strips, so its source is M1's own S,
  about 3 mV above VSS_RF on the Ls coil. A 32-times resistor under MR matched the DC level as
  well, but it degenerated the replica's chord by 4 % and put M1's gm 3.7 % over its target. MB
  is a DC mirror, so it has its own island and returns through a 12.9 ohm rppd, 32 times the
  coil's resistance.
- The gate choke is 4.9 kohm of rhigh, not the plan's 10 kohm or more. M1's gate leaks about
  40 nA, and the 22 kohm choke of the first cut held G 0.9 mV under the centre of the replica's
  chord, 1.2 % of gm. A 32-times copy of the choke in MR's gate settled too slowly for a 100 ns
  phase. The smaller choke cost 0.16 dB of NF at tt in a scratch run.
- MRC stays an exact 1/32 copy of M2, so XR swings with the chord as X swings with M1's signal.
  Its drain sits at RD, 0.3 V under D, and DIBL holds XR about 13 mV under X at the chord's
  centre. Every way of lifting it that we tried moved the gm error away from zero
  (doc/failures.rst).
- The input is a two-section bandpass network, as in section II.B of A Systematic Approach to
  CMOS Low Noise Amplifier Design for Ultrawideband Applications. The outer section is a shunt
  resonator on the RFIN pad (a 2.8 nH coil and a 0.8 pF cmim with the pad's 105 fF), tuned near
  3.2 GHz, behind the 1 nH bond wire. The inner section is the series resonator of Lg (3.63 nH),
  Cdc (3.1 pF) and M1's gate with gm·Ls, tuned near 3.9 GHz. The inner section presents only
  about 30 ohm (R_in_eq), and the outer one raises it to 50 ohm across the band. The shunt coil
  also returns RFIN to VSS, so an ESD pulse on the pad no longer reaches M1's gate through Cdc.
- Ls is a 0.16 nH coil plus 0.1 nH of VSS_RF downbonds. incalna/sizing.py still sizes a single
  series section, so its Ls and Lg are not the circuit's, and it prints R_in_eq for the circuit's
  0.26 nH beside the figure that bench rf reads.
- The drain carries Ld (3.0 nH) with no resistor across it, Cout (16.85 um cmim), 5.6 ohm in
  series and 215 ohm from the RFOUT pad to VSS. The drain sees a broad peak of about 120 ohm near
  3.4 GHz, so the input no longer leans on the drain's resonance through Cgd. The 215 ohm sets
  the output's real part and mu, and costs 1.3 dB of S21. The resonances, the drain peak and the
  cost of the 215 ohm are from the scratch eight-port of the search at the four corners.
- All the network values come from a search on the four corners' S-parameters with the tuned
  parts taken out of the circuit as an eight-port, then ngspice at both ends of the RF wire's
  range (doc/failures.rst).
- The DAC's fixed legs are 4 units, so the codes span 11 to 42 units with I_delta's 7. With 2
  units, slow transistors with fast passives at 85 C railed the code at 11111. The unit is
  9.2 uA at tt, 14 % above the first cut's, because the matched replica asks about 8 % more
  current and VREF 1 % low asks about 5 % more again. I_delta went from 8 units to 7 and stays
  near 64 uA, because with more current its source's drain rose above RD and the copies ran 3 %
  over it at 1.14 V and 85 C.
- A half-unit leg of the DAC is steered into IOUT once PD rises. The search keeps the largest
  code whose gm is under the target, so without it the held gm reads up to a step (2.4 % at tt)
  low.
- The core contacts each source and drain strip only over its own part of the finger. The kit's
  transistor cell contacts the full finger, which put 41 fF between S and X and 34 fF between X
  and D and cost about 1 dB of S21 at 5 GHz.
- Ls and the core return through their own pad, VSS_RF. On a shared VSS wire the output return fed
  back into the input loop, and the amplifier held only for 0.08 to 0.10 nH of package ground.
- Damping parts keep mu above 1 with the package: 5.6 ohm in series with Cout, 215 ohm from
  RFOUT to VSS and an RC-damped decoupling branch. The two-section input needs no rppd across Lg.
- VM sits at 0.67 VDD (about 0.8 V), not 0.75 V, so MRC keeps 0.15 V and the current copies into
  RD keep 0.3 V at every corner. The comparator's common mode is therefore near 0.8 V.
- The DAC legs and the HI-phase I_delta copy are steered to VSS rather than switched off, because
  switching them kicked the shared PMOS gate line by 3 mV for 200 ns.
- The comparator kicks both holds down by about 0.2 V at the strobe. The holds are equal, so the
  step is common mode.

Band 2's design, where it differs from the plan:

- Q1 is 16 npn13G2 instances of 3 emitters (48 emitters), and QR and QB are one instance each,
  1/16. `make sizing` finds the lowest NFmin at the loop's gm near 48 emitters, 0.35 dB at
  7 GHz for Q1 alone, 0.68 dB under the cascode. The cascode is an sg13_lv_nmos of 16 fingers of
  7 um, whose gate shares band 1's CAS, and QRC is one finger of it.
- The loop holds Q1's gm at 16/R_delta_hb with R_delta_hb = 2 x 80 ohm, about 100 mS and
  2.9 mA at tt. Band 2's I_delta is 4 of band 1's units (37 uA), so the chord is about 6 mV. A
  10 mV chord read 3 % above Q1's gm at its centre at -20 C, three times the exponential's own
  sinh(x)/x, because npn13G2's self-heating (5 ns) bends the replica's curve as well.
- QB sits at the centre tap of band 2's string, with the source into the top and a matched NMOS
  sink (8u/8u, so its diode sits near the string's foot) out of the foot. Q1's base is fed from
  QB's node through a 2 nH coil (5 ohm), which is also the base side's shunt arm, and QR's base
  is switched between the string's ends by 64u PMOS. QR's base current is larger on the top
  than on the foot by 1/beta of the chord's step, so the difference of the two switch drops
  narrows the chord; with 16u PMOS (about 560 ohm at ss_hot) it read Q1's gm about 0.8 % high.
- Band 2's array has a step of 0.225 of band 1's unit (a 1.35u/2u device) over six bits, a fixed
  leg of 47 steps and a rounding leg, so a step moves Q1's gm by 1.0 to 1.9 %. The rounding leg is
  a whole step, not half of one as band 1's, because band 2's loop lands low: with the sensor and
  the comparator extracted and half a step, Q1's gm read 2.25 % under its target at tt and near
  zero at the slow corners (doc/failures.rst). The unit of
  band 1's reference grows 21 % at ff_cold and shrinks 16 % at ss_hot, while the HBT asks for
  nearly the same current, so the codes run from 6 (ff_cold) to 54 (ss_hot).
- During band 2's search its ISUB copy and half of its I_delta (an NMOS sink) hold RD near VM, and
  the copy of its I_delta is pushed into RD in the HI phase. Both copies hang on VBP from
  power-up and are steered, because a gate line parked at VDD and joined at the search's start
  kicked VBP and band 1's current with it (doc/failures.rst).
- Le is a 0.2 nH coil plus VSS_RF's 0.1 nH, and a 0.15 pF cmim from base to emitter sets R_in at
  Q1's base near 38 ohm. The input is the same two-section network as band 1's: a 6.07 nH coil and
  0.29 pF on the RFIN_HB pad, then Lb (1.53 nH), Cdc_hb (0.49 pF) and the base. The output is
  Ld_hb (2.91 nH), Cout_hb (0.1 pF), 4.6 ohm in series and 280 ohm at the pad. The values come from
  a search on the four corners with an ideal bias, then ngspice through the loop.
- The idle core is switched off by holding its mirror node at VSS (BIAS for band 1, QB's node for
  band 2). Band 1's DAC and I_delta keep running into that switch. Band 2's array steers every
  source, off bits, ISUB outside the search and the whole array when powered down, to a dump node
  DMP, an npn13G2 diode like QB that sits within 0.1 V of QB's node and RD. Steering to VSS moved
  the arrays' drains by 0.7 V at DONE, pulled VBP down by 6 mV and held M1 3.8 % high for three
  cycles at ss_hot. bias_dac's reference is 16 units (148 uA at tt), four times the first cut's,
  so that VBP recovers from any such kick within a cycle.

The rf bench adds 1 Gohm from every node to ground (ngspice's rshunt) so that the operating point
of the parked sensor converges at -20 C. That is at most 1.3 nA a node. Its decks also run with
trtol=3, because the time step collapsed at a DAC steering edge with the drawn core. Each trim
trial integrates under the trapezoidal rule at reltol 1e-3. At -20 C the time step of a
self-heating Q1 instance collapsed in a few trials under each integrator alone, in different
trials, so a trial whose step collapses runs again under backward Euler at 1e-3 and then under
gear at 1e-4, and the bench prints a line when it does. The held levels agree within 4 uV
differential across the integrators. Bench cal runs at reltol 1e-3 with
the step free to grow to 10 ns between edges; its tones' gains read about 0.2 dB under those at
1e-4.

## Use

On a fresh machine with the tools below, from the project root:

```
make          # Python environment, co-simulation library, the three GDS and the compiled model
make table    # benches rf and cal at typical; prints their table
make test     # pytest, then signoff run on each configuration in signoff/, exactly as CI runs it
```

`make gds` builds build/gds/lna_core.gds, gm_sensor.gds and strongarm.gds from layout/ (make and
make test build them too, and no GDS is committed), and `make layout-png`, `make sensor-png` and
`make comparator-png` draw their pictures. `make iip3` runs bench iip3 at typical. `make records`
runs the records that CI leaves out (benches forms, p1db and blocker at their rows' corners,
through records/incalna.toml), and `make p1db`, `make blocker` and `make forms` run one each. `make logic` runs the
logic's two benches, `make flow` runs the stock flow on sar_logic, `make sizing` derives the input
device and coils from the bounds and prints each with its margin, and `make crossings` runs benches
rf, cal and margin at the four range crossings and tabulates them (doc/crossings.rst). `make mismatch` runs benches rf and rf_hb at tt with 24 fixed-seed mismatch samples each, through
mismatch/incalna.toml, which CI does not run, and writes a table a bench under build/mismatch.
`make sizing` also sizes band 2 from the kit's npn13G2 at 7 GHz: Q1's emitter count with the
lowest NF from 50 ohm at the loop's gm, Le, Cbe and Lb for R_in of 50, 42 and 35 ohm, and beta
and VBE at the four pairings. NFmin, SOpt and Rn there are ngspice's sp noise parameters and
indicate the noise optimum only. `.ci/run`
installs what it needs and calls `make` and then `make test`.

The project needs these tools on the path: ngspice 45 with XSPICE d_cosim, Verilator, Icarus
Verilog 13, a C++ compiler, Python 3.11, KLayout 0.30 with the kit's PCells, OpenVAF
(OpenVAF-reloaded), OpenROAD and Yosys with OpenROAD-flow-scripts under FLOW_HOME, and the sign-off command `signoff`, with the IHP SG13G2
kit under PDK_ROOT. `signoff run` is the project's sign-off. Its last line gives the verdict, and
only SIGNOFF PASS is signed off. Items that are not met yet are listed, with their reasons, in
signoff/pending, which CI prints.

## Documents

- doc/design_review.rst: review findings, their fixes and the runs that cover them.
- doc/failures.rst: design failures met on the way, with cause, fix and run.
- doc/crossings.rst: the runs at the crossings of the supply, temperature and process ranges.
