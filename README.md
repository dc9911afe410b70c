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
against 32/R_delta for band 1, and a 1/16 copy of Q1 against 16/R_delta_hb for band 2. That holds
the match and the gain over process, supply and temperature. After PGOOD the logic trims band 1,
then band 2, holds both codes and raises DONE, and a change of BAND then needs no new calibration.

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
 RD ─ hold LO, hold HI ─ strongarm ─ CMP ─► sar_logic ◄─ CLK, PGOOD
 sar_logic ─► CODE[4:0], CODE_HB[5:0], SEL_HI, TRACK_LO, TRACK_HI, STROBE, PD, PD_HB, OFF_LB, OFF_HB, DONE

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
| bias_mirror | netlist/bias_mirror.spice | 4.9 kohm rhigh gate choke from BIAS_MID, bias and cascode decoupling, band 1's power-down |
| bias_dac | netlist/bias_dac.spice | VREF to unit current, 5-bit PMOS array, fixed leg and half-unit rounding leg to IOUT, matched ISUB array |
| gm_sensor | netlist/gm_sensor.spice | I_delta source, R_delta halves, replica gate switches, current copies into RD (band 1's and band 2's), R_L, VM, two track-and-holds |
| hbt_core | netlist/hbt_core.spice | Q1 as 16 npn13G2 of 3 emitters, M2H NMOS cascode, QR and QB (one instance each, 1/16), QRC (1/16 of M2H), dummies |
| hbt_bias | netlist/hbt_bias.spice | band 2's 6-bit PMOS array with fixed and half-step legs into QB and its ISUB copy into RD, I_delta_hb source and matched NMOS sink, the R_delta_hb string around QB's node, QR's base switches, power-down |
| strongarm | netlist/strongarm.spice | StrongARM latch, NAND latch, output buffer |
| rf_pad | netlist/rf_pad.spice | RF pad of 50 fF with the kit's diodevdd_2kv and diodevss_2kv; one on each RF pin |
| esd_clamp | netlist/esd_clamp.spice | the kit's nmoscl_2 supply clamp, anti-parallel diodevss_2kv between VSS and VSS_RF |
| coil | netlist/coil.spice | lumped coil with a Q of 10 at 4 GHz |
| top | netlist/incalna.spice | both bands' coils, shunt coils and cmim on the input pads, DC blocks, Cbe, Cout, the mirror diodes' source resistors, output rppd, decoupling, estimated wire loads |
| sar_logic | rtl/sar_logic.sv, flow/ | power-good and BAND synchronisers, sequencer of both searches, both SAR registers; stock OpenROAD flow set-up |

## Results

The figures below come from the `signoff run signoff/incalna.toml` of CI at commit f5d64c4 (`.ci/run`
on a clean clone with an empty HOME), which ended SIGNOFF PASS, at the four locked corners,
calibrated, with the package of benches/package.spice and its 1 nH RF bond wires. lna_core is
simulated from its extraction (Magic, capacitance only) and the other blocks, the pads and the ESD
cells from their schematics, which is what "extracted core" means here. Bench rf is the
transistor-level trim search followed by S-parameters, .noise, the gate's input resistance and M1's
operating point. Bench cal is the whole circuit from power-up with sar_logic in co-simulation.
Bench margin repeats the trim search with VREF 1 % low and 1 % high. Bench model fits the
Verilog-A model at each corner and runs it. doc/datasheet.rst gives the same figures with the
ports and the calibration sequence.

| Row | Limit | Worst (corner) | Bench | Netlist |
|---|---|---|---|---|
| NF, 3 to 5 GHz | <= 5 dB | 2.59 dB (ss_hot) | rf | extracted core |
| S11, 3 to 5 GHz | <= -7 dB | -9.72 dB (ff_cold) | rf | extracted core |
| S21, 3 to 5 GHz | >= 10 dB | 12.22 dB (ss_hot) | rf | extracted core |
| mu, 0.1 to 20 GHz | >= 1 | 1.052 (ss_hot) | rf | extracted core |
| R_in_eq at M1's gate, 3.9 GHz (own row) | <= 50 ohm | 28.0 ohm (ss_hot) | rf | extracted core |
| gm error at the held code (own row) | -2 to +2 % | +0.72 % (ss_hot) | rf | extracted core |
| Code margin, VREF 0.6 V +- 1 % (own row) | >= 2 steps | 7 steps (ff_cold) | margin | extracted core |
| S21 spread at 4 GHz, calibrated | <= 2 dB | 1.07 dB (uncalibrated 2.06 dB) | rf | extracted core |
| Settling after power-good | <= 48 cycles | 35 cycles (ss_hot and four of 8 mismatch samples), 30 elsewhere | cal | extracted core |
| Supply current, code held, 1.2 V | <= 9 mA | 7.81 mA (tt) | cal | extracted core |
| Gain of a 4 GHz tone, whole circuit | >= 10 dB | 14.00 dB (ss_hot), 14.67 dB at tt | cal | extracted core |
| S11 with 0.8 nH RF wires (own row) | <= -7 dB | -8.80 dB (ss_hot) | rf_wire_low | extracted core |
| S21 with 0.8 nH RF wires (own row) | >= 10 dB | 12.31 dB (ss_hot) | rf_wire_low | extracted core |
| mu with 0.8 nH RF wires (own row) | >= 1 | 1.079 (ss_hot) | rf_wire_low | extracted core |
| S11 with 1.2 nH RF wires (own row) | <= -7 dB | -8.85 dB (ff_cold) | rf_wire_high | extracted core |
| S21 with 1.2 nH RF wires (own row) | >= 10 dB | 12.08 dB (ss_hot) | rf_wire_high | extracted core |
| mu with 1.2 nH RF wires (own row) | >= 1 | 1.036 (ss_hot) | rf_wire_high | extracted core |
| S11 with a 0.08 nH VSS wire | <= -7 dB | -9.66 dB (ss_hot) | rf_vss_low | extracted core |
| S21 with a 0.12 nH VSS wire | >= 10 dB | 12.21 dB (ss_hot) | rf_vss_high | extracted core |
| mu with a 0.12 nH VSS wire | >= 1 | 1.052 (ss_hot) | rf_vss_high | extracted core |
| Model against transistors, S21 at 4 GHz | <= 1 dB | 0.061 dB (ff_cold) | model | model against extracted core |
| Model's S21, 3 to 5 GHz (own row) | >= 10 dB | 12.22 dB (ss_hot) | model | model |
| Logic bench failures | 0 | 0 of 37 cases | logic | RTL in co-simulation |
| Unknown outputs after reset | 0 | 0 in 150 checks | reset | RTL in Icarus |
| Route violations, stock flow | 0 | 0 | flow | routed sar_logic |
| Setup slack, slow and fast, 5 % derate | >= 0 ns | 49.01 ns (slow) | flow | routed sar_logic |
| Hold slack, slow and fast, 5 % derate | >= 0 ns | 0.122 ns (fast) | flow | routed sar_logic |
| IIP3 at 4 GHz (stretch) | >= -10 dBm | -1.46 dBm (tt only) | iip3 | extracted core |
| S22, 3 to 5 GHz (stretch) | <= -10 dB | -7.95 dB (ss_cold), missed | rf | extracted core |

The matching networks have aims beyond the specification's limits. They are printed at every
corner as stretch rows and gate nothing:

| Aim | Aim's limit | Worst (corner) | Bench | Netlist |
|---|---|---|---|---|
| S11, 3 to 5 GHz | <= -9 dB | -9.72 dB (ff_cold), met | rf | extracted core |
| S21, 3 to 5 GHz | >= 12 dB | 12.22 dB (ss_hot), met | rf | extracted core |
| S21 ripple, 3 to 5 GHz | <= 3 dB | 2.79 dB (ff_cold), met | rf | extracted core |
| In-band S21 minimum less S21 at 2.4 GHz | >= 3 dB | 6.15 dB (ss_hot), met | rf | extracted core |
| Input P1dB at 4 GHz | >= -12 dBm | -14.69 dBm (ff_cold), missed at tt and ff_cold | p1db | extracted core |
| 4 GHz gain lost under a -20 dBm blocker at 2.4 GHz | <= 1 dB | 0.24 dB (ss_hot), met | blocker | extracted core |

| Corner | Code (rf) | Code (cal) | Codes at VREF -1 %, +1 % | Settling | NF max | S11 max | S21 min | S22 max | S21 at 4 GHz | Ripple | S21 at 2.4 GHz | M1 current | gm error | R_in_eq (reset code) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 11 | 12, 11 | 30 | 2.26 dB | -10.24 dB | 12.61 dB | -8.70 dB | 14.70 dB | 2.75 dB | 5.43 dB | 7.36 mA | +0.12 % | 27.7 ohm (28.8) |
| ss_hot | 17 | 16 | 17, 16 | 35 | 2.59 dB | -9.72 dB | 12.22 dB | -8.52 dB | 14.12 dB | 2.65 dB | 6.07 dB | 7.24 mA | +0.72 % | 28.0 ohm (27.9) |
| ss_cold | 15 | 15 | 16, 14 | 30 | 1.93 dB | -9.76 dB | 12.33 dB | -7.95 dB | 14.26 dB | 2.67 dB | 6.15 dB | 5.88 mA | +0.18 % | 27.8 ohm (28.0) |
| ff_cold | 7 | 7 | 7, 7 | 30 | 2.01 dB | -9.72 dB | 12.92 dB | -8.43 dB | 15.18 dB | 2.79 dB | 4.66 dB | 7.89 mA | +0.21 % | 26.5 ohm (28.8) |

R_in_eq is the real part of the impedance into M1's gate at 3.9 GHz with Ls, the cascode and the
drain load in place and the choke, Cdc and Lg taken off G. It sits near 28 ohm, because the
two-section input raises it to 50 ohm at the pad (Design notes). The gm error compares M1's
transconductance, from its drain current over its gate-source voltage at 10 MHz with the cascode in
place, against 32/R_delta, with R_delta taken from its own drop. The replica shares M1's source
strips and so its source, and the core bench's replica_ratio (the replica's chord times 32 over
M1's, at the same gate voltage) reads 0.995 to 0.996. The search keeps the largest code whose gm is
under the target, and the half-unit leg that follows it rounds that to within half a step, about
1.2 % of gm at tt. At ss_hot the trim search and the logic differ by one code, where bit 0 is
decided within a millivolt. In the mismatch run at tt the code spreads from 8 to 13 and the tone
gain from 14.46 to 14.92 dB.

Settling is the last clock cycle after PGOOD's rise at which the code differs from its final value
or M1's current, averaged over the cycle, lies more than half a DAC step from its final value. A
run whose code ends on a rail, or that never raises DONE, reads its whole length of 51 cycles. The
code last moves at edge 30 when bit 0 stays set and at edge 35 when it is cleared, which gives
the 30 and 35 of the table. The half-unit leg comes in with PD at edge 35 and moves M1's current
by just under half a step, and the gate's 4.9 kohm choke settles it within the next cycle.

`signoff run signoff/lna_core.toml` in the same CI run gives SIGNOFF PASS for the drawn core:
zero DRC errors, LVS matched, and its own row, the real part into G at 3.9 GHz with M1 at each
corner's own 32/R_delta and the drain loaded by the top level's output network and pad, at most
28.0 ohm (ss_hot) against 50 ohm. The core is 38.3 x 15.6 um, and its extracted wiring is 22.6 fF on
G, 10.7 fF on S, 18.2 fF on X and 9.7 fF on D. The layout did not change with the pad frame.

The S11, S21, S22 and NF curves of the four corners are in doc/rf_corners.png, with S21 at 2.4 GHz
marked, and the calibration transient at tt in doc/calibration.png. `make plots` makes both from the
rf folders and the tt cal folder of a whole run (build/signoff/incalna/spec), and the two here come
from the CI run at f5d64c4. The drawn core is in doc/lna_core_layout.png (`make layout-png`).

![S-parameters and NF at the four corners](doc/rf_corners.png)

![Calibration from power-up at tt](doc/calibration.png)

![The drawn core](doc/lna_core_layout.png)

Each bench prints its CPU seconds. In the CI run at f5d64c4: rf and its four wire variants 82 to
116 s a corner, cal about 200 s a run (13 runs), margin 171 to 191 s a corner, model about 90 s,
forms 113 to 135 s at tt and ss_hot, p1db 241 to 257 s, blocker 96 to 122 s, and iip3 695 s at tt,
the longest single run, 2.6 times its time before the pad frame, which we have not looked into. CI (8 cores, empty HOME) took 41 min 16 s of wall time, of which `make` took
about 5 min, the rows of signoff/incalna.toml 1215 s and its faults 889 s. That is over the
30 minutes that CI aims at. The pad frame added the wire benches rf_wire_low and rf_wire_high, and
with benches forms, p1db and blocker and the longer iip3 about 2,900 s of CPU, and the faults still rerun benches cal
and margin at every corner. signoff/lna_core.toml took about 30 s.

Bench flow runs the stock OpenROAD flow on sar_logic for the kit's standard cells, at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate and the 10 MHz clock,
and reads the router's violation count and each corner's worst slack from the flow's reports. In
the CI run at f5d64c4 it leaves 0 route violations, 49.01 ns of setup slack (slow, at the outputs,
which must settle within half a cycle) and 0.122 ns of hold slack (fast). Its constraints are in
flow/constraint.sdc. CMP is taken as settled 40 ns after the edge that fires STROBE, and PGOOD as
asynchronous, because it only clears the synchroniser.

Every locked row and every row of our own is met. The rows not met are stretch rows, each listed in
signoff/pending with its best figure: S22, the P1dB aim at tt and ff_cold, and S11 with M1 and M2
in the kit's multi-finger post-layout form (Model forms). The runs at the range crossings are in
doc/crossings.rst.

The planted faults are patches in tests/faults, each run by signoff on a copy of the project. In
the CI run at f5d64c4 each was caught:

| Fault | Aimed at | Figure under the fault |
|---|---|---|
| comparator inputs swapped | row s21 | 9.11 dB at ss_hot (code railed) |
| comparator inputs swapped | row settle | 51 cycles at every corner (code railed) |
| comparator inputs swapped | row code_margin | 0 steps at every corner (code railed) |
| Cout drawn 6.85 um square instead of 16.85 um | row model_s21_min | -3.76 to -4.69 dB at the four corners |
| R_delta's halves drawn 4 um wide instead of 8 um, gm target halved | row code_margin | 0 steps at every corner (code at 00000) |
| MR's source strips joined to the tie ring instead of S | row gm_error | -4.14 to -5.76 % at the four corners |
| trial bit kept on a high CMP and cleared on a low one | row logic_bench | 35 failures of 37 cases |
| tie ring cut back to one short side | DRC of lna_core | 1 LU.b error |

Under the Cout fault the model is fitted again from the faulty netlist, so s21_error_db stays
small while the model's own in-band minimum falls. The R_delta slip of the earlier runs, halves
drawn 11 um long, is no longer caught with the pad frame's higher gain (doc/failures.rst).

## Linearity

Benches p1db and blocker drive RFIN from a 50 ohm source into 50 ohm at RFOUT, at the code of the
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
| tt | 11 | -12.94 dBm | 14.63 dB | 14.63 dB | 14.40 dB | 0.23 dB |
| ss_hot | 17 | -11.59 dBm | 14.05 dB | 14.05 dB | 13.81 dB | 0.24 dB |
| ss_cold | 15 | -11.37 dBm | 14.20 dB | 14.20 dB | 13.96 dB | 0.24 dB |
| ff_cold | 7 | -14.69 dBm | 15.11 dB | 15.12 dB | 14.89 dB | 0.23 dB |

These are from the CI run at f5d64c4, on the extracted core. The output's 1 dB point lies between
-0.6 and +1.8 dBm at the four corners, so the input point sits about the gain below it, and the
aim of -12 dBm is missed where the gain is highest. We take the limit to be the drain's swing
against the cascode's headroom under the 1.2 V supply, which no run has separated. Meeting the aim
at ff_cold would take about 2.7 dB less gain at 4 GHz, against the S21 aim of 12 dB. The 2.4 GHz
blocker costs 0.23 to 0.24 dB, and the gain at 2.4 GHz is 6 to 8 dB under the in-band minimum.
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

Bench forms (benches/forms.py, incalna/forms.py) runs bench rf's S-parameter and noise decks at the
code found on the extraction, with M1 and M2 as one multi-finger device with pre_layout=0 beside
the extracted wiring, and as the extracted fingers with rfmode=1. The trim search on the
multi-finger form at tt landed on the same code (a scratch run before the networks were retuned,
whose DC operating point they do not change). In the CI run at f5d64c4:

| Corner | Form | NF max | S11 max | S21 min |
|---|---|---|---|---|
| tt | extraction (signed off) | 2.26 dB | -10.24 dB | 12.61 dB |
| tt | one multi-finger device, pre_layout=0 | 2.34 dB | -6.68 dB, breaks row s11 | 12.63 dB |
| tt | single fingers, rfmode=1 | 2.35 dB | -9.09 dB | 12.72 dB |
| ss_hot | extraction (signed off) | 2.59 dB | -9.72 dB | 12.22 dB |
| ss_hot | one multi-finger device, pre_layout=0 | 2.67 dB | -6.26 dB, breaks row s11 | 12.91 dB |
| ss_hot | single fingers, rfmode=1 | 2.68 dB | -8.22 dB | 12.97 dB |

NF and S21 hold their rows in every form. S11 moves most with the device's capacitance. The
multi-finger post-layout form breaks the S11 row at both corners, because it under-counts M1's
input capacitance by a third, and the RF form meets it with 1.2 to 2.1 dB of margin.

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
| tt | 11 | 14.65 dB | 14.70 dB | 0.050 dB | 12.60 dB | 104.7 fF | 6.38 uS | 68.3 mS | 62.3 mS | 0.72 % |
| ss_hot | 17 | 14.08 dB | 14.12 dB | 0.040 dB | 12.22 dB | 107.4 fF | 7.04 uS | 62.6 mS | 57.6 mS | 0.70 % |
| ss_cold | 15 | 14.22 dB | 14.26 dB | 0.040 dB | 12.32 dB | 102.7 fF | 5.94 uS | 62.4 mS | 57.4 mS | 0.70 % |
| ff_cold | 7 | 15.12 dB | 15.18 dB | 0.061 dB | 12.94 dB | 102.3 fF | 5.85 uS | 75.4 mS | 68.4 mS | 0.74 % |

These are from the CI run at f5d64c4, with the model against the extracted core and the other
blocks from their schematics. The model reads 0.04 to 0.06 dB low at every corner. gm1 is the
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

Bench reset runs sar_logic in Icarus (benches/reset_tb.sv) with PGOOD low and the clock stopped
from time zero, then running, through whole runs with BAND moving with PGOOD low, during both
searches and after DONE, falls of PGOOD in each band's search and after DONE, the clock stopped
low and high, and a release without a clock. It counts output bits that are x or z at each check.
Note that PGOOD must be driven by an assignment at time zero in such a test, because the reset is
edge-triggered in RTL and a declaration initializer makes no event.

In the run at LOGIC_COMMIT bench logic gives 0 failures in 83 cases and bench reset 0 unknown
outputs in 275 checks (`make logic` runs both).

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
| CMP | out | CMOS | high when the replica's gm exceeds its target |

sar_logic takes CLK (10 MHz), PGOOD (asynchronous, low resets the loop) and BAND (asynchronous, 0
chooses 3 to 5 GHz and 1 chooses 6 to 8 GHz), and gives DONE once both codes are held and both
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

The rf bench adds 1 Gohm from every node to ground (ngspice's rshunt) so that the operating point
of the parked sensor converges at -20 C. That is at most 1.3 nA a node. Its decks also run with
trtol=3, because the time step collapsed at a DAC steering edge with the drawn core.

## Use

On a fresh machine with the tools below, from the project root:

```
make          # Python environment, co-simulation build, rf and cal at typical; prints the table
make test     # pytest, then signoff run on each configuration in signoff/, exactly as CI runs it
```

`make gds` builds build/gds/lna_core.gds from layout/lna_core.py (make and make test build it too,
and no GDS is committed). `make iip3`, `make p1db` and `make blocker` run the linearity benches at
typical, `make forms` runs the model-forms bench at tt and ss_hot, `make logic` runs the
logic's two benches, `make flow` runs the stock flow on sar_logic, `make sizing` derives the input
device and coils from the bounds and prints each with its margin, and `make crossings` runs benches
rf, cal and margin at the four range crossings and tabulates them (doc/crossings.rst). `.ci/run`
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
