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
                                                   MB diode (1/32 of M1)
 MR gate ◄─ BIAS (LO phase) or BIAS_HI (HI phase)
 MR under MRC ─ RD ◄─ ISUB and I_delta copies;  RD ─ R_L ─ VM
 RD ─ hold LO, hold HI ─ strongarm ─ CMP ─► sar_logic ◄─ CLK, PGOOD
 sar_logic ─► CODE[4:0], SEL_HI, TRACK_LO, TRACK_HI, STROBE, PD, DONE
```

| Block | File | Contents |
|---|---|---|
| lna_core | netlist/lna_core.spice | M1 (64 x 4 um), M2 cascode, MR and MRC replica, MB mirror diode, dummies |
| bias_mirror | netlist/bias_mirror.spice | rhigh gate choke from BIAS_MID, bias and cascode decoupling |
| bias_dac | netlist/bias_dac.spice | VREF to unit current, 5-bit PMOS array and fixed leg to IOUT, matched ISUB array |
| gm_sensor | netlist/gm_sensor.spice | I_delta source, R_delta halves, replica gate switches, current copies into RD, R_L, VM, two track-and-holds |
| strongarm | netlist/strongarm.spice | StrongARM latch, NAND latch, output buffer |
| coil | netlist/coil.spice | lumped coil with a Q of 10 at 4 GHz |
| top | netlist/incalna.spice | coils, Cdc, Cout, damping, decoupling, estimated wire loads |
| sar_logic | rtl/sar_logic.sv | power-good synchroniser, sequencer, SAR register |

## Results

All figures below are from the schematic (no layout is drawn yet), calibrated, with the package
of benches/package.spice, from one `signoff run signoff/incalna.toml` at the four locked corners.
Bench rf is the transistor-level trim search followed by S-parameters and .noise. Bench cal is the
whole circuit from power-up with sar_logic in co-simulation.

| Row | Limit | Worst (corner) | Bench |
|---|---|---|---|
| NF, 3 to 5 GHz | <= 5 dB | 2.21 dB (ss_hot) | rf |
| S11, 3 to 5 GHz | <= -7 dB | -7.76 dB (ss_hot) | rf |
| S21, 3 to 5 GHz | >= 10 dB | 10.96 dB (ss_cold) | rf |
| mu, 0.1 to 20 GHz | >= 1 | 1.045 (ss_hot) | rf |
| S21 spread at 4 GHz, calibrated | <= 2 dB | 0.69 dB (uncalibrated 1.65 dB) | rf |
| Settling after power-good | <= 48 cycles | 35 cycles (every corner and 8 mismatch samples) | cal |
| Supply current, code held, 1.2 V | <= 9 mA | 7.25 mA (tt) | cal |
| Gain of a 4 GHz tone, whole circuit | >= 10 dB | 14.39 dB (ss_hot), 14.85 dB at tt | cal |
| S11 with a 0.08 nH VSS wire | <= -7 dB | -7.66 dB (ss_hot) | rf_vss_low |
| S21 with a 0.12 nH VSS wire | >= 10 dB | 10.94 dB (ss_cold) | rf_vss_high |
| mu with a 0.12 nH VSS wire | >= 1 | 1.045 (ss_hot) | rf_vss_high |
| IIP3 at 4 GHz (stretch) | >= -10 dBm | -0.56 dBm (tt only) | iip3 |
| S22, 3 to 5 GHz (stretch) | <= -10 dB | -2.18 dB (ss_cold), missed | rf |

| Corner | Code (rf) | Code (cal) | NF max | S11 max | S21 min | S21 at 4 GHz | M1 current | gm error |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 15 | 1.92 dB | -8.57 dB | 11.30 dB | 14.94 dB | 6.88 mA | +1.8 % |
| ss_hot | 21 | 20 | 2.21 dB | -7.76 dB | 11.03 dB | 14.55 dB | 6.69 mA | +3.0 % |
| ss_cold | 19 | 19 | 1.68 dB | -7.96 dB | 10.96 dB | 14.60 dB | 5.42 mA | +0.8 % |
| ff_cold | 10 | 10 | 1.70 dB | -8.26 dB | 11.45 dB | 15.24 dB | 7.16 mA | -0.9 % |

The trim search of bench rf and the logic in bench cal land on the same code, 15, at tt, and at
ss_cold and ff_cold. At ss_hot they differ by one code (21 and 20), where the comparison of bit 0
sits within a millivolt of the threshold. The gm error is that of M1's operating point against
32/R_delta, with R_delta taken from its own drop. The replica's RD node stays between 0.81 and
0.88 V in every comparison, within 0.08 V of VM. In the mismatch run at tt the code spreads from 12
to 17, and the tone gain from 14.71 to 14.93 dB.

The S11, S21 and NF curves at the four corners are in doc/rf_corners.png (`make plots`, from the
rf folders of the same run).

![S-parameters and NF at the four corners](doc/rf_corners.png)

Each bench prints its CPU seconds: rf about 21 s a corner, cal about 60 s a run (13 runs), iip3
about 130 s at tt. CI (`.ci/run` on a clean clone, 8 cores, empty HOME) took 2 min 51 s
of wall time, of which the sign-off benches took 140 s and the tests 1 s.

The rows that are not met or not built yet are listed in signoff/pending: the Verilog-A model, the
logic's self-checking bench, reset test and stock flow, the drawn core, the planted faults, the
runs at the range crossings, and the S22 stretch row.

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
  and M1 draws 6.9 mA there.
- Ls (0.28 nH coil plus 0.1 nH of VSS_RF downbonds), Lg (4.0 nH) and Ld (5.0 nH) come from an
  S-parameter search around the values of incalna/sizing.py. The script prints Lg 3.8 nH, a loaded
  Q of 1.06 and R_in_eq on Cin of 56 ohm, both past their bounds, because it takes the drain as a
  resistive 120 ohm load. In the circuit the Miller gain at X is 1.3 to 1.8 across the band, and
  S11 meets its row at every corner.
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
of the parked sensor converges at -20 C. That is at most 1.3 nA a node.

## Use

On a fresh machine with the tools below, from the project root:

```
make          # Python environment, co-simulation build, rf and cal at typical; prints the table
make test     # pytest, then signoff run on signoff/incalna.toml, exactly as CI runs it
```

`make iip3` runs the two-tone bench at typical, and `make sizing` prints the sizing bounds with
their margins. `.ci/run` installs what it needs and calls `make test`.

The project needs these tools on the path: ngspice 45 with XSPICE d_cosim, Verilator, a C++
compiler, Python 3.11, and the sign-off command `signoff`, with the IHP SG13G2 kit under
PDK_ROOT. `signoff run` is the project's sign-off. Its last line gives the verdict, and only
SIGNOFF PASS is signed off. Items that are not met yet are listed, with their reasons, in
signoff/pending, which CI prints.

## Documents

- doc/design_review.rst: review findings, their fixes and the runs that cover them.
- doc/failures.rst: design failures met on the way, with cause, fix and run.
