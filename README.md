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
                      │   Ls ─ VSS  CAS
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

RESULTS_TABLE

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
