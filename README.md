# incalna

incalna is a 3 to 5 GHz ultrawideband low-noise amplifier with start-up bias calibration, for the
body-area radio of a wearable patch chip in IHP SG13G2. It is a single cascode stage with inductive
source degeneration, sized for simultaneous noise and power match at a fixed bias current. Because
the input resistance gm·Ls/Cgs follows gm, a start-up loop trims the bias until a 1/32 replica of
the input device has the conductance of an rppd resistor. That holds the match and the gain over
process, supply and temperature.

The circuit is hand-written SPICE on sg13_lv MOS for a 1.14 to 1.26 V supply and -20 to 85 C. The
calibration logic is SystemVerilog, run in ngspice through d_cosim and Verilator.

## Block diagram

```
 RFIN ─ Lg ─ Cdc ─ G ─┬─ M1 ─ X ─ M2 ─ D ─┬─ Ld ─ VDD
                      │   │        │      └─ Cout ─ Rout ─ RFOUT
                      │   Ls ─ VSS_RF  CAS
                   choke (rhigh)
                      │
 I_delta ─► BIAS_HI ─ R_delta/2 ─ BIAS_MID ─ R_delta/2 ─ BIAS ◄─ IOUT ─ bias_dac ◄─ VREF, CODE
                                                          │
                                       MB diode (1/32 of M1) ─ SB ─ 32 x R(Ls) ─ VSS_RF
 MR gate ◄─ BIAS (LO phase) or BIAS_HI (HI phase);  MR source on S, inside M1's row
 MR under MRC ─ RD ◄─ ISUB and I_delta copies;  RD ─ R_L ─ VM
 RD ─ hold LO, hold HI ─ strongarm ─ CMP ─► sar_logic ◄─ CLK, PGOOD
 sar_logic ─► CODE[4:0], SEL_HI, TRACK_LO, TRACK_HI, STROBE, PD, DONE
```

| Block | File | Contents |
|---|---|---|
| lna_core | netlist/lna_core.spice, layout/lna_core.py | M1 (64 x 4 um) with MR at the centre of its row, M2 cascode with MRC, MB mirror diode, dummies; drawn |
| bias_mirror | netlist/bias_mirror.spice | 4.9 kohm rhigh gate choke from BIAS_MID, bias and cascode decoupling |
| bias_dac | netlist/bias_dac.spice | VREF to unit current, 5-bit PMOS array, fixed leg and half-unit rounding leg to IOUT, matched ISUB array |
| gm_sensor | netlist/gm_sensor.spice | I_delta source, R_delta halves, replica gate switches, current copies into RD, R_L, VM, two track-and-holds |
| strongarm | netlist/strongarm.spice | StrongARM latch, NAND latch, output buffer |
| coil | netlist/coil.spice | lumped coil with a Q of 10 at 4 GHz |
| top | netlist/incalna.spice | coils, Cdc, Cout, MB's source resistor, drain and output damping, decoupling, estimated wire loads |
| sar_logic | rtl/sar_logic.sv, flow/ | power-good synchroniser, sequencer, SAR register; stock OpenROAD flow set-up |

## Results

The figures below come from the `signoff run signoff/incalna.toml` of CI at commit 714ed47, which ended
SIGNOFF PASS, at the four locked corners, calibrated, with the package of benches/package.spice. lna_core is simulated from
its extraction (Magic, capacitance only) and the other blocks from their schematics, which is what
"extracted core" means here. Bench rf is the transistor-level trim search followed by S-parameters,
.noise, the gate's input resistance and M1's operating point. Bench cal is the whole circuit from
power-up with sar_logic in co-simulation. Bench margin repeats the trim search with VREF 1 % low
and 1 % high. Bench model fits the Verilog-A model at each corner and runs it. doc/datasheet.rst
gives the same figures with the ports and the calibration sequence.

| Row | Limit | Worst (corner) | Bench | Netlist |
|---|---|---|---|---|
| NF, 3 to 5 GHz | <= 5 dB | 2.33 dB (ss_hot) | rf | extracted core |
| S11, 3 to 5 GHz | <= -7 dB | -8.11 dB (ss_cold) | rf | extracted core |
| S21, 3 to 5 GHz | >= 10 dB | 10.75 dB (ss_hot) | rf | extracted core |
| mu, 0.1 to 20 GHz | >= 1 | 1.045 (ss_hot) | rf | extracted core |
| R_in_eq at M1's gate, 3.9 GHz (own row) | <= 50 ohm | 46.3 ohm (ff_cold) | rf | extracted core |
| gm error at the held code (own row) | -2 to +2 % | -0.56 % (ff_cold), -0.50 % at tt | rf | extracted core |
| Code margin, VREF 0.6 V +- 1 % (own row) | >= 2 steps | 7 steps (ff_cold) | margin | extracted core |
| S21 spread at 4 GHz, calibrated | <= 2 dB | 0.76 dB (uncalibrated 1.68 dB) | rf | extracted core |
| Settling after power-good | <= 48 cycles | 35 cycles (ss_hot and five of 8 mismatch samples), 30 elsewhere | cal | extracted core |
| Supply current, code held, 1.2 V | <= 9 mA | 7.78 mA (tt) | cal | extracted core |
| Gain of a 4 GHz tone, whole circuit | >= 10 dB | 13.97 dB (ss_hot), 14.45 dB at tt | cal | extracted core |
| S11 with a 0.08 nH VSS wire | <= -7 dB | -8.00 dB (ss_cold) | rf_vss_low | extracted core |
| S21 with a 0.12 nH VSS wire | >= 10 dB | 10.73 dB (ss_hot) | rf_vss_high | extracted core |
| mu with a 0.12 nH VSS wire | >= 1 | 1.045 (ss_hot) | rf_vss_high | extracted core |
| Model against transistors, S21 at 4 GHz | <= 1 dB | 0.29 dB (ff_cold) | model | model against extracted core |
| Model's S21, 3 to 5 GHz (own row) | >= 10 dB | 10.87 dB (ss_hot) | model | model |
| Logic bench failures | 0 | 0 of 37 cases | logic | RTL in co-simulation |
| Unknown outputs after reset | 0 | 0 in 150 checks | reset | RTL in Icarus |
| Route violations, stock flow | 0 | 0 | flow | routed sar_logic |
| Setup slack, slow and fast, 5 % derate | >= 0 ns | 49.01 ns (slow) | flow | routed sar_logic |
| Hold slack, slow and fast, 5 % derate | >= 0 ns | 0.122 ns (fast) | flow | routed sar_logic |
| IIP3 at 4 GHz (stretch) | >= -10 dBm | -0.43 dBm (tt only) | iip3 | extracted core |
| S22, 3 to 5 GHz (stretch) | <= -10 dB | -3.03 dB (ss_cold), missed | rf | extracted core |

| Corner | Code (rf) | Code (cal) | Codes at VREF -1 %, +1 % | Settling | NF max | S11 max | S21 min | S21 at 4 GHz | Ripple | S21 at 2.4 GHz | M1 current | gm error | R_in_eq (reset code) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 11 | 12, 11 | 30 | 2.01 dB | -8.71 dB | 11.06 dB | 14.53 dB | 5.95 dB | 13.39 dB | 7.34 mA | -0.50 % | 44.6 ohm (47.1) |
| ss_hot | 17 | 16 | 17, 16 | 35 | 2.33 dB | -8.15 dB | 10.75 dB | 14.14 dB | 5.87 dB | 13.59 dB | 7.22 mA | +0.20 % | 42.8 ohm (42.4) |
| ss_cold | 15 | 15 | 16, 14 | 30 | 1.72 dB | -8.11 dB | 10.84 dB | 14.32 dB | 5.98 dB | 13.68 dB | 5.87 mA | -0.20 % | 41.7 ohm (42.2) |
| ff_cold | 7 | 7 | 8, 7 | 30 | 1.77 dB | -8.78 dB | 11.36 dB | 14.90 dB | 5.94 dB | 13.03 dB | 7.84 mA | -0.56 % | 46.3 ohm (51.7) |

R_in_eq is the real part of the impedance into M1's gate at 3.9 GHz with Ls, the cascode and the
drain load in place and the choke, Cdc and Lg taken off G. The gm error compares M1's
transconductance, from its drain current over its gate-source voltage at 10 MHz with the cascode in
place, against 32/R_delta, with R_delta taken from its own drop. The replica shares M1's source
strips and so its source, and the core bench's replica_ratio (the replica's chord times 32 over
M1's, at the same gate voltage) reads 0.996 to 0.997. The search keeps the largest code whose gm is
under the target, and the half-unit leg that follows it rounds that to within half a step, about
1.2 % of gm at tt. At ss_hot the trim search and the logic differ by one code, where bit 0 is
decided within a millivolt. In the mismatch run at tt the code spreads from 9 to 13 and the tone
gain from 14.12 to 14.66 dB.

Settling is the last clock cycle after PGOOD's rise at which the code differs from its final value
or M1's current, averaged over the cycle, lies more than half a DAC step from its final value. A
run whose code ends on a rail, or that never raises DONE, reads its whole length of 51 cycles. The
code last moves at edge 30 when bit 0 stays set and at edge 35 when it is cleared, which gives
the 30 and 35 of the table. The half-unit leg comes in with PD at edge 35 and moves M1's current
by just under half a step, and the gate's 4.9 kohm choke settles it within the next cycle.

`signoff run signoff/lna_core.toml` at the same commit gives SIGNOFF PASS for the drawn core:
zero DRC errors, LVS matched, and its own row, the real part into G at 3.9 GHz with M1 at each
corner's own 32/R_delta, at most 47.3 ohm (ff_cold) against 50 ohm. The core is 38.3 x 15.6 um, and
its extracted wiring is 22.6 fF on G, 10.7 fF on S, 18.2 fF on X and 9.7 fF on D. The schematic
alone was not run again for this table.

The S11, S21 and NF curves of the four corners are in doc/rf_corners.png and the calibration
transient at tt in doc/calibration.png. `make plots` makes both from the rf folders and the tt cal
folder of the same run (build/signoff/incalna/spec). The drawn core is in doc/lna_core_layout.png
(`make layout-png`).

![S-parameters and NF at the four corners](doc/rf_corners.png)

![Calibration from power-up at tt](doc/calibration.png)

![The drawn core](doc/lna_core_layout.png)

Each bench prints its CPU seconds: rf about 50 s a corner, cal about 115 s a run (13 runs), margin
about 80 s a corner, iip3 about 270 s at tt, model about 50 s a corner, and flow about 46 s of wall
time on two cores. CI (`.ci/run` on a clean clone of 0a0a312, 8 cores, empty HOME) took 18 min 12 s
of wall time and gave the same row figures as the run at 714ed47. `make` took about 4 min of
that, and `signoff run` on signoff/incalna.toml about 14 min, of which the rows took 401 s and the
faults 425 s. The faults cost the most, because the comparator fault reruns benches cal and
margin at every corner and the replica fault rebuilds the core and reruns bench rf at every
corner. signoff/lna_core.toml took about 20 s.

Bench flow runs the stock OpenROAD flow on sar_logic for the kit's standard cells, at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate and the 10 MHz clock,
and reads the router's violation count and each corner's worst slack from the flow's reports. In
the CI run at 714ed47 it leaves 0 route violations, 49.01 ns of setup slack (slow, at the outputs, which must settle within
half a cycle) and 0.122 ns of hold slack (fast), and takes about 46 s on two cores. Its constraints
are in flow/constraint.sdc. CMP is taken as settled 40 ns after the edge that fires STROBE, and
PGOOD as asynchronous, because it only clears the synchroniser.

The one row not met is the S22 stretch row, listed in signoff/pending with its best figure.
The runs at the range crossings are in doc/crossings.rst.

The planted faults are patches in tests/faults, each run by signoff on a copy of the project. In
the CI run at 0a0a312 each was caught:

| Fault | Aimed at | Figure under the fault |
|---|---|---|
| comparator inputs swapped | row s21 | 7.71 dB at ss_hot (code railed) |
| comparator inputs swapped | row settle | 51 cycles at every corner (code railed) |
| comparator inputs swapped | row code_margin | 0 steps at every corner (code railed) |
| R_delta's halves drawn 11 um instead of 7.43 um, gm target down by a third | row model_s21_min | 8.56 dB at ss_cold, under 10 dB at three corners |
| MR's source strips joined to the tie ring instead of S | row gm_error | -4.6 to -6.4 % at the four corners |
| trial bit kept on a high CMP and cleared on a low one | row logic_bench | 35 failures of 37 cases |
| tie ring cut back to one short side | DRC of lna_core | 1 LU.b error |

Under the R_delta fault the model is fitted again at the faulty operating point, so s21_error_db
stays small (0.17 dB at ss_hot on a patched copy) while the model's own in-band minimum falls.

## Verilog-A model

model/incalna_lna.va is the small-signal two-port from RFIN to RFOUT at one corner and code, and
`make model` compiles it with OpenVAF to build/model/incalna_lna.osdi. It holds the input series
network (Lg with its loss and the rppd across it, Cdc, the choke), M1 between G, S and the cascode
node X, Ls and the VSS_RF downbond, M2 from X to D with its gate on CAS, CAS with its own
decoupling, and the output network as drawn at the top level (Ld with its loss and its rppd, Cout,
the 5 ohm series and 2 kohm shunt rppd). Each transistor is a transconductance, a body
transconductance, an output conductance and a transcapacitance, which makes the drain current lag
the gate as the channel charge does. Without the transcapacitance the core fit misses the
extracted core's Y-parameters by up to 2.5 % at tt, with it by 0.70 % (a scratch refit of the tt
data of the sign-off run at 407e42d). The equations are the same as in incalna/model.py, which
the tests run against the compiled model.

Bench model (benches/model.py) fits the model at each corner from block runs:

- the trim search gives the code, and the whole circuit's operating point at that code with the
  sensor down gives the core's node voltages;
- the extracted lna_core alone, held at those voltages, gives its four-port Y-parameters on G, S,
  D and CAS from 1 to 10 GHz, and a least-squares fit gives the 20 core values (the fit fails the
  run above 3 % on any entry);
- the rppd, rhigh and cmim parts, with sizes read from the netlists, give their values at the
  corner from their own Y-parameters at 4 GHz, and the coils, wire loads and downbond are read
  from the netlists.

The compiled model then runs in an sp analysis between 50 ohm ports and is compared with the
whole circuit's S21 at 4 GHz at the same code. signoff judges s21_error_db, the magnitude of the
difference, because a negative figure would meet the row's lone maximum by its sign. The signed
difference is printed as s21_error_signed_db.

CAS is a node of the model and not AC ground. It swings by about a quarter of X at 4 GHz through
its 3.8 pF decoupling, and grounding it put the model 0.84 dB high at tt.

| Corner | Code | Model S21 at 4 GHz | Transistors | s21_error_db | Model S21 min, 3 to 5 GHz | gm1 | Cgs | Cgd1 | gm2 | Core fit |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 14.78 dB | 14.53 dB | 0.25 dB | 11.20 dB | 68.1 mS | 188 fF | 125 fF | 62.3 mS | 0.72 % |
| ss_hot | 17 | 14.36 dB | 14.14 dB | 0.22 dB | 10.87 dB | 62.6 mS | 184 fF | 123 fF | 57.6 mS | 0.70 % |
| ss_cold | 15 | 14.55 dB | 14.32 dB | 0.23 dB | 10.96 dB | 62.4 mS | 189 fF | 125 fF | 57.4 mS | 0.70 % |
| ff_cold | 7 | 15.19 dB | 14.90 dB | 0.29 dB | 11.51 dB | 75.1 mS | 195 fF | 127 fF | 68.2 mS | 0.74 % |

These are from the CI run at 714ed47. gm1 is the model's fitted intrinsic transconductance, which is
higher than bench rf's gm, because bench rf takes the drain current over the gate-source voltage
with X free to move.

The model reads 0.2 to 0.3 dB high at every corner. It takes VDD, the choke's far end and the far
side of the CAS decoupling as AC ground, so the package's VDD and VSS wires are left out.

## Calibration logic

sar_logic is checked by two command benches that stand at one corner, because they simulate the
RTL alone.

Bench logic runs sar_logic in co-simulation (the Verilator library of `make cosim`) against a
comparator model. The model converts the code pins to code/31 of the supply on a resistor ladder,
compares that with a target plus half a step, and latches the result at the rise of STROBE, as the
StrongARM and its NAND latch do. CLK (10 MHz) and PGOOD come from 1 kohm sources with 1 ns edges.
Each case fails on a wrong final code, a DONE rise outside cycle 36 after the last rise of PGOOD,
a wrong PD level at the end, or any output off its reset level while PGOOD is low.

| Cases | Expected |
|---|---|
| targets 0 to 31 | code equal to the target |
| target -1, target 32 | code 0, code 31 |
| PGOOD falls during the strobe of bit 2, low across three edges, rises again | outputs at reset while low, code 13 and DONE in cycle 36 after the new rise |
| no clock, held low or held high | DONE and PD low, code 10000 throughout |

Bench reset runs sar_logic in Icarus (benches/reset_tb.sv) with PGOOD low and the clock stopped
from time zero, then running, through a whole run, a fall of PGOOD during a comparison, the clock
stopped low and high, and a release without a clock. It counts output bits that are x or z at
each check. Note that PGOOD must be driven by an assignment at time zero in such a test, because
the reset is edge-triggered in RTL and a declaration initializer makes no event.

In the runs at 407e42d and 714ed47 bench logic gives 0 failures in 37 cases and bench reset 0 unknown outputs
in 150 checks (`make logic` runs both).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| RFIN | in | 50 ohm | DC blocked by Cdc; refers to board ground |
| RFOUT | out | 50 ohm | DC blocked by Cout; refers to board ground |
| VDD | supply | 1.14 to 1.26 V | benches model 1 nH and 0.5 ohm of bond wire |
| VSS | ground | 0 V | downbonds to board ground of 0.08 to 0.12 nH (0.1 nH nominal) |
| VSS_RF | ground | 0 V | Ls and core return, its own downbonds of 0.1 nH, counted as part of Ls |
| VREF | in | 0.60 V | source impedance up to 1 kohm, draws no DC current |
| CODE[4:0], SEL_HI, TRACK_LO, TRACK_HI, STROBE, PD | in | CMOS | from sar_logic, each through an inverter in its block |
| CMP | out | CMOS | high when the replica's gm exceeds 1/R_delta |

sar_logic takes CLK (10 MHz) and PGOOD (asynchronous, low resets the loop) and gives DONE once the
code is held and the replica is powered down. DONE rises on the 35th clock edge after PGOOD rises.
Without a clock the code stays at 10000, the uncalibrated typical bias.

## Design notes

The plan's numbers were first estimates. Where the design differs:

- M1 is 64 fingers of 4 um (256 um), not 301 um. The kit's Cgd is about 35 % of Cgg, and its
  Miller part widens the input capacitance, so a wider device lost S21 at the 5 GHz edge. MR and
  MB are 2 fingers of the same 4 um, exactly 1/32.
- The loop holds gm_M1 = 32/R_delta with R_delta = 2 x 250 ohm rppd, so the target is 64 mS at tt
  and M1 draws 7.5 mA there.
- MR sits at the centre of M1's row and shares its source strips, so its source is M1's own S,
  about 4.5 mV above VSS_RF on the Ls coil. A 32-times resistor under MR matched the DC level as
  well, but it degenerated the replica's chord by 4 % and put M1's gm 3.7 % over its target. MB
  is a DC mirror, so it has its own island and returns through a 20.9 ohm rppd, 32 times the
  coil's resistance.
- The gate choke is 4.9 kohm of rhigh, not the plan's 10 kohm or more. M1's gate leaks about
  40 nA, and the 22 kohm choke of the first cut held G 0.9 mV under the centre of the replica's
  chord, 1.2 % of gm. A 32-times copy of the choke in MR's gate settled too slowly for a 100 ns
  phase. The smaller choke cost 0.16 dB of NF at tt in a scratch run.
- MRC stays an exact 1/32 copy of M2, so XR swings with the chord as X swings with M1's signal.
  Its drain sits at RD, 0.3 V under D, and DIBL holds XR about 13 mV under X at the chord's
  centre. Every way of lifting it that we tried moved the gm error away from zero
  (doc/failures.rst).
- Ls (0.26 nH coil plus 0.1 nH of VSS_RF downbonds), Lg (3.65 nH), Ld (4.5 nH with 1.7 kohm rppd
  across it) and Cout (17.5 um cmim) come from a search on the S-parameters of the extracted core
  at the four corners, holding S21, S11, R_in_eq and mu together. incalna/sizing.py derives 248 um,
  0.29 nH and 4.03 nH from the bounds and prints 53 ohm of R_in_eq on Cin for the circuit's sizes,
  against the 43.6 ohm that bench rf reads at tt, because it takes the drain as a resistive 120 ohm
  load and leaves out the core's wiring at G.
- The drain resonance sits at the band's lower edge (S21 peaks near 3.05 GHz), not inside the
  band. Moved further in, the Miller part of Cgd no longer widened the input match and S11 missed
  its row. The in-band ripple fell from about 7 dB to 6 dB, and S21 at 2.4 GHz from 15.5 to 13 dB.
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
- Damping parts keep mu above 1 with the package: 3 kohm across Lg, 5 ohm in series with Cout,
  2 kohm from RFOUT to VSS and an RC-damped decoupling branch.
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
and no GDS is committed). `make iip3` runs the two-tone bench at typical, `make logic` runs the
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
