Design failures
===============

Each failure met while building and drawing the amplifier, with the run that showed it. Runs named as
``signoff sim`` are of signoff/incalna.toml at the corner given. Scratch runs were made outside the
project while a block was designed and are not kept.

Input capacitance below the plan's estimate
-------------------------------------------

- Symptom: at 301 um the kit's input capacitance with the drain at AC ground was 360 fF, not the
  540 fF of the plan, so the input series resonance would sit high and the loaded Q low.
- Cause: the plan's Cgs per micron was an estimate. The kit's PSP model gives less.
- Fix: M1 was first widened to 448 um (64 x 7 um) to bring Cgs near 510 fF.
- Run: scratch AC operating point of M1 at tt, 0.65 V drain, 4 GHz.

Miller capacitance capped S21 on the wide input device
------------------------------------------------------

- Symptom: with M1 at 448 um and 6 mA, the worst in-band S21 stayed between 9.3 and 10 dB whatever
  the coils, Cout or cascode size.
- Cause: the kit's Cgd is about 0.4 fF/um, 35 % of Cgg. With a Miller gain of 1.3 to 1.8 at X the
  real input capacitance was about 800 fF, which lowered gm/C at the gate.
- Fix: M1 is 256 um (64 x 4 um) and M2 224 um. The gm target became 60 to 64 mS. MR and MB are
  2 x 4 um, still exactly 1/32 of M1.
- Run: scratch S-parameter sweeps of the RF path at tt with the bias set from a bench current.

Stability lost to the supply bond wire
--------------------------------------

- Symptom: mu fell to -0.68 near 1.3 GHz and to about 0.85 above 11 GHz at tt.
- Cause: the 1 nH VDD bond wire resonated with the on-chip decoupling, and the 0.1 nH VSS wire is
  shared by the input loop and the output return, which gave S12 near -27 dB at 3 GHz.
- Fix: a damped decoupling branch (16.5 ohm rppd with 2 x 75 um cmim), 3 kohm rppd across Lg and
  5 ohm rppd in series with Cout. mu then stood at 1.0002 at tt.
- Run: ``signoff sim ... rf --corner tt`` on the undamped top printed mu_min = -0.6766.

Stability margin at ff_cold
---------------------------

- Symptom: mu_min = 0.99981 at 2.2 GHz at ff_cold, while the other three corners read 1.0002
  at 0.1 GHz.
- Cause: two things. Below 1 GHz mu is 1/\|S22\|, and Cout left the output port almost lossless
  there. At 2.2 GHz the gain below the band reaches 13.5 dB with \|S11\| near 0.92, and the shared
  VSS wire feeds the output back to the input. With that wire set to zero in a scratch copy of
  the package, S12 fell by 8 to 10 dB and the dip disappeared.
- Fix: 2 kohm rppd from the output pad to VSS and Ld lowered from 4.75 to 4.5 nH. mu is now
  1.042 or more at every corner, for 0.05 dB of S21.
- Run: ``signoff run signoff/incalna.toml``, row stability, before; ``signoff sim ... rf`` at the
  four corners after.

Operating point of the sensor at -20 C
--------------------------------------

- Symptom: the S-parameter deck at ss_cold fell back to a transient operating point, which the rf
  bench refuses.
- Cause: with PD high, the nodes between parked current sources and off switches float at -20 C,
  where junction leakage is too small to define them.
- Fix: the rf bench decks add 1 Tohm from every node to ground (``rshunt``), far below the
  leakage of any device. The operating point then converges by gmin stepping at every corner.
- Run: ``signoff run signoff/incalna.toml``, bench rf at ss_cold.

Package ground inductance
-------------------------

- Symptom: with the VSS wire at 0.12 nH, mu fell to 0.877 at 2.55 GHz at ff_cold. At 0.2 nH it
  was negative. Below 0.08 nH, S11 at ss_hot rose above -7 dB (-4.99 dB with no wire at all).
  So the amplifier worked only for VSS wires from about 0.08 to 0.10 nH.
- Cause: Ls returned to VSS, so the downbonds were part of the source degeneration, and the same
  wire carried the output and decoupling return. Its voltage fed the output current back into
  M1's source. In the band that added real part to the input, and below the band, where the gain
  peaks, it turned into positive feedback. No value on a shared wire removes both effects.
- Fix: Ls and the core return through a pad of their own, VSS_RF, whose downbonds (0.1 nH
  nominal) are counted as part of Ls. The match was retuned without the borrowed real part: Ls
  coil 0.28 nH, Lg 4.0 nH, Ld 5.0 nH. This costs about 0.7 dB of worst in-band S21 and 0.2 dB
  of NF. The benches rf_vss_low and rf_vss_high hold the amplifier at 0.08 and 0.12 nH of VSS
  wire, and a scratch sweep kept every RF row from 0.05 to 0.15 nH.
- Run: scratch sweep of the calibrated S-parameter deck from 0 to 1 nH at tt, ss_hot and
  ff_cold; ``signoff sim ... rf_vss_high --corner ff_cold`` before (mu_min = 0.877) and after
  (1.056).

Operating point with the split ground at -20 C
----------------------------------------------

- Symptom: with VSS_RF split off, the calibrated S-parameter deck at ss_cold fell back to a
  transient operating point again, with 1 Tohm of rshunt.
- Cause: the same floating nodes between parked devices. Which deck failed moved with Ls.
- Fix: rshunt of 1 Gohm (1.3 nA at most per node, against 0.6 uA for 1 % of gm at RD) and 300
  DC iterations. Every deck of the rf benches then converges by gmin stepping.
- Run: ``signoff sim ... rf --corner ss_cold``.

ISUB left open at the top level
-------------------------------

- Symptom: RD sat at 0.22 to 0.35 V instead of near VM, the trim search ended at code 23 at tt and
  the calibrated gm was 19 % above its target.
- Cause: the DAC's ISUB output was wired to a net of its own in netlist/incalna.spice, so nothing
  took the replica's DC current.
- Fix: ISUB connects to RD. The same run then gave code 15 and a gm error of +2.6 %.
- Run: ``signoff sim ... rf --corner tt``, before and after.

Control lines switched off kicked the DAC reference
---------------------------------------------------

- Symptom: switching a DAC leg off moved VBP by 3 mV with a tail of about 200 ns, which corrupted
  the next comparison.
- Cause: the gate capacitance of the switched cascode coupled into the shared VBP line.
- Fix: every code leg and the HI-phase I_delta copy is steered to VSS instead of switched off.
- Run: scratch transient of the DAC and sensor at tt.

Comparator hysteresis
---------------------

- Symptom: the StrongARM decision depended on its previous result by several mV.
- Cause: the NAND latch loaded the StrongARM output nodes unequally according to its state.
- Fix: buffer inverters between the StrongARM nodes and the NAND latch.
- Run: scratch comparator transient at tt with alternating 1 mV inputs.

Bench faults found on the way
-----------------------------

- ngspice has no ``pi`` in parameter expressions, so the coil model stopped the simulator. The
  constant is written out.
- The trim search decks left RFOUT floating and stopped on a singular matrix. Every deck of the rf
  bench now ends both ports in 50 ohm.
- Port sources make no noise in ``.noise``, so an attenuator between them read 0 dB of noise
  figure. Noise is taken from a deck of its own with the source resistor held at 290 K and a
  noiseless load (tests/test_measure.py checks a 3 dB pad at 27 and 85 C).
- ``ngspice vlnggen`` names its output after the first ``*.v`` file, which gives ``.so`` for
  SystemVerilog sources, and exits 0 when Verilator fails. The Makefile renames the library and
  checks that it exists.

Input resistance above Rs at ff_cold
------------------------------------

- Symptom: once bench rf printed it, r_in_eq_ohm read 48.9 ohm at tt and 50.9 ohm at ff_cold on
  the first cut, and 52.4 and 52.9 ohm at the two hot crossings with bcs passives.
- Cause: the loop holds gm at 32/R_delta, so low rppd raises the target to 71 mS, and
  R_in_eq = gm Ls/Cgs follows it. The first cut had 0.38 nH of Ls in all.
- Fix: Ls coil 0.26 nH, and the coils and drain load retuned on the extracted core, whose gate
  wiring adds to Cgs. r_in_eq_ohm is now 40.6 to 44.9 ohm at the four corners.
- Run: ``signoff sim ... rf`` at the four corners before, ``make crossings`` at commit 2c309d0,
  and ``signoff run signoff/incalna.toml`` after.

S22 attempt 1: drain resonance inside the band
----------------------------------------------

- Symptom: with Ld at 2.5 to 3.5 nH, Cout 18 to 24 um and 0.5 to 1.6 kohm of rppd across Ld, S22
  improved to -5.3 to -6.0 dB, but S11 rose to between -5.6 and -6.3 dB for every Lg from 3.6 to
  5.2 nH and every Ls coil from 0.20 to 0.38 nH, with S21 at 10.3 to 11.2 dB (schematic).
- Cause: with the drain resonant in the band the Miller part of Cgd no longer widens the input
  match. The input's reactance then spans about 97 ohm across the band against 82 ohm on the
  first cut, which no Lg centres within -7 dB at both edges.
- Fix: none in this form. The resonance was kept at the band's lower edge (attempt 3).
- Run: scratch S-parameter sweeps of the calibrated top level at the four corners.

S22 attempt 2: extra gate-source capacitance
--------------------------------------------

- Symptom: a cmim from G to S (8 and 11 um square) with the drain resonant at 3.5 nH brought S11
  back to -7.6 and -8.1 dB, but S21 fell to 9.4 to 9.7 dB, below its row, and 8.2 dB with the
  larger capacitor.
- Cause: the added capacitance lowers the input Q but also gm over the gate's capacitance, which
  sets the gain at 5 GHz.
- Fix: none. Not adopted.
- Run: scratch S-parameter sweeps at the four corners.

S22 attempt 3: damped drain at the band's lower edge
----------------------------------------------------

- Symptom: the kept design, with Ld 4.5 nH, 1.7 kohm rppd across it and Cout 17.5 um, gives S22
  of -3.0 to -3.6 dB on the extracted core. Taking out the 5 ohm series damping as well added
  0.3 to 0.5 dB of S21 but pulled mu down to 0.94 to 0.96.
- Cause: the shunt-inductor load with a series-capacitor L-match maps a high drain resistance
  to 50 ohm at one frequency only. A lumped estimate gives about -7 dB of S22 at best while S21
  holds 10 dB, and the layout's margin leaves less.
- Fix: S21, S11 and r_in_eq were held and S22 taken as far as they allow. The stretch row stays
  listed in signoff/pending with its best figure.
- Run: a Nelder-Mead search over Lg, Ls, Ld, Cout and the damping resistor on the extracted core
  (scratch), then ``signoff run signoff/incalna.toml``.

Wiring capacitance of the first drawn core
------------------------------------------

- Symptom: with the first extraction of the core, S21 fell to 9.60 dB, S11 rose to -6.99 dB and
  mu to 1.012 with the schematic's tuning. Magic gave 43 fF on G (22 fF of it to VSS), 41 fF from
  S to X and 34 fF from X to D.
- Cause: the kit's transistor cell contacts every source and drain strip over the full finger,
  so the Metal1 strips of S and X, and of X and D, ran side by side the whole length of both
  rows. A long Metal2 gate bar added 3 fF on G. Setting single coupling capacitors to zero in a
  scratch copy showed each of G to VSS, G to S and G to X cost about 0.2 dB of S21 at 5 GHz.
- Fix: each strip is contacted only over its own part of the finger, away from the gate bars,
  and each net leaves on its own side through Metal2 stubs to a Metal3 plate. The wiring fell
  from 152 to 64 fF (G 23, S 12, X 20, D 10 fF). The partial contacts add series resistance that
  a capacitance-only extraction does not see, estimated at 0.1 to 0.3 ohm on S and about 0.4 ohm
  on X and D.
- Run: ``signoff extract signoff/lna_core.toml lna_core`` before and after, and ``signoff sim
  ... rf --corner tt`` with the core's layout key.

Core dummies in LVS
-------------------

- Symptom: the schematic's two dummies, with every terminal on VSS, did not match the drawn
  dummies.
- Cause: each drawn dummy finger closes a diffusion island, so its outer strip sits on the net
  of the strip beside it (S, X, XR or RD). Only a dummy with all its terminals on one net is
  dropped in the comparison.
- Fix: netlist/lna_core.spice lists five dummies on those nets, as drawn.
- Run: ``signoff run signoff/lna_core.toml --only drc,lvs,pex``.

Trim transient stopped at a code edge
-------------------------------------

- Symptom: with the redrawn core, the second comparison of the trim search at tt stopped with
  "Timestep too small" at 2.4 ns, at node xpkg.vdd_w, as the code lines switched.
- Cause: a step-size collapse at the DAC's steering edge, which moved with small changes of the
  circuit. The same deck ran with a tighter truncation-error setting or a larger gmin.
- Fix: the rf bench decks run with trtol=3, which costs about 10 % of run time and adds no
  conductance.
- Run: ``signoff sim ... rf --corner tt``, trial1.log.

DAC range at slow transistors with fast passives
------------------------------------------------

- Symptom: at the crossing ss, 1.14 V, 85 C, bcs the trim search ended at 11111 with the
  comparator low at every trial, and the cal bench at 11101.
- Cause: slow transistors at 85 C need the most current of any case, and the low rppd raises the
  gm target to about 70 mS, which asks for about 40 units against the 41 that code 11111 gave.
- Fix: the fixed legs of IOUT and ISUB are 4 units, not 2, so the codes span 12 to 43 units.
  Every code moved down by two (13 at tt), and ff with slow passives at -20 C still keeps five
  codes above the bottom.
- Run: ``make crossings`` at commit 2c309d0, and again after the change (doc/crossings.rst).

Model high with the cascode gate grounded
-----------------------------------------

- Symptom: with CAS taken as AC ground, the fitted model read 0.84 dB above the transistors' S21
  at 4 GHz at tt, and the core fit could not tell M2's Cgd from the drain capacitance to ground.
- Cause: CAS is decoupled by 3.8 pF through 2 kohm, and at 4 GHz it swings by about a quarter of
  X, which feeds back through M2's gate.
- Fix: the core is fitted as a four-port on G, S, D and CAS, and the model holds CAS with its own
  decoupling. It now reads 0.21 to 0.28 dB high.
- Run: ``signoff sim signoff/incalna.toml model --corner tt``, before and after.

Compiled model wrong for a node pair written twice
--------------------------------------------------

- Symptom: the compiled model's AC response differed from the same equations evaluated in
  incalna/model.py.
- Cause: OpenVAF-reloaded gave wrong AC results where one node pair had contributions in both
  directions, such as I(x, d) and I(d, x).
- Fix: every node pair is written once, in one direction, and a comment in the model says why.
- Run: tests/test_model.py, which compares the compiled model with the equations.

Unknown outputs in the reset test
---------------------------------

- Symptom: with PGOOD set low by a declaration initializer, Icarus showed every output of
  sar_logic as x until the first clock edge (66 unknown outputs counted).
- Cause: the reset is edge-triggered in the RTL, and an initializer makes no event, so the
  asynchronous reset never acted.
- Fix: the testbench drives PGOOD low by an assignment at time zero. The RTL is unchanged.
- Run: bench reset with the initializer variant of benches/reset_tb.sv.

Settling rows that could not fail
---------------------------------

- Symptom: cal.settle_cycles read 35 at every corner and in all eight mismatch samples, and 35
  as well with the comparator's inputs swapped, where the code railed to 00000.
- Cause: the figure was the time from PGOOD to DONE, and sar_logic raises DONE on the 35th edge
  whatever CMP says.
- Fix: benches/cal_post.py reads settling from the analog side (incalna/settling.py): the last
  cycle after PGOOD at which the code pins differ from their final value, or M1's current,
  averaged over the cycle, is more than half a DAC step from its final value. A final code on a
  rail, or a run without DONE, reads the run's whole length of 51 cycles, and the reason goes to
  stderr. The comparator-swap fault has a second entry aimed at row settle.
- Run: ``signoff sim ... cal --corner tt --samples 0`` on a patched copy printed 51 with the
  reason "the code ends on a rail (00000)", where the old reading gave 35.

Replica and M1 at different DC levels
-------------------------------------

- Symptom: gm_error_pct read -4.7, -4.5, -5.7 and -6.4 % at the four corners.
- Cause: three DC differences between MR and M1, each confirmed in a scratch run of the tt
  operating point with the sensor in its LO and HI phases at code 13:

  - M1's source sat 4.48 mV above VSS_RF on the Ls coil's 0.65 ohm, while MR's source was on
    VSS_RF. Moving MR's source to S alone took the error at a fixed code from -4.17 to -1.29 %.
  - G sat 0.90 mV under BIAS_MID, from about 40 nA of M1's gate leakage across the 22 kohm
    choke. Taking the choke down to about 1 kohm as well left -0.14 %.
  - XR sat 7.8 mV under X in the LO phase and 35.3 mV under it in the HI phase. The swing is
    MRC's own response to the chord's current step, as X swings with M1's signal, and the
    offset of about 13 mV at the chord's centre is DIBL, because MRC's drain is at RD.

- Fix: MR is drawn at the centre of M1's row and shares its source strips, so its source is S.
  MB's source returns through a 20.9 ohm rppd, 32 times the coil's resistance. The choke is
  4.9 kohm, which leaves a 0.2 mV drop. MRC stays an exact 1/32 copy of M2.
- Attempts that were dropped:

  - A 20.9 ohm rppd under MR in place of the shared source matched the DC level, but it
    degenerated the replica's chord by gm_MR·R = 4 %, so the loop put M1's gm 3.7 % above its
    target (scratch run at tt, code 13).
  - A 32-times copy of the choke in series with MR's gate (0.70 Mohm of rhigh) copied the
    drop, but the gate then took about 20 ns to settle against the 100 ns phase, and the trim
    search ended at code 21 with a gm error of +10.3 % (``signoff sim ... rf --corner tt``).
  - MRC at 8, 9 and 10 um, to lift XR to X's level, moved the error at a fixed code to -0.95,
    -1.61 and -2.17 %, because a wider MRC swings less than M2 does. A bench source lifting
    MRC's gate by 13 mV centred XR on X and gave -0.54 %, against -0.14 % without it (scratch
    runs at tt).

- Run: ``signoff run signoff/incalna.toml`` at 7960885 read +0.62 to +0.80 % at the four corners,
  and CI at 714ed47, after the I_delta change below, -0.56 to +0.20 %. The core bench's
  replica_ratio is 0.996 to 0.997 (1.032 to 1.041 before).

Held code a step low
--------------------

- Symptom: with the replica matched, the held code still left M1's gm up to one step (2.4 % of
  gm at tt, more at ff_cold) under its target.
- Cause: a high CMP clears the trial bit, so the search keeps the largest code whose gm is still
  under the target. The held code truncates rather than rounds.
- Fix: a half-unit leg of the DAC is steered into IOUT once PD is high, so the held current
  lies within half a step of the target either way.
- Run: the op deck of bench rf at tt with codes 9, 10 and 11, which read -1.83, +0.62 and
  +2.99 % with the leg in (scratch, from the decks of the run above).

DAC range with the replica matched
----------------------------------

- Symptom: before the change, the trim search at the ss_hot_bcs crossing with VREF 1 % low
  ended at code 30, one step from the top rail. Matching the replica raises M1's gm by about
  5 %, and so its current by about 8 %, which would have railed that crossing.
- Cause: the codes spanned 12 to 43 units of 8.1 uA, and slow transistors with fast passives at
  85 C asked for about 41 of them.
- Fix: the DAC's reference rppd went from 6.7 to 5.6 kohm, so the unit is 9.2 uA at tt, 14 %
  larger. I_delta went from 8 to 7 units, which keeps it near its old 64 uA (see the next
  entry), so the codes span 11 to 42 units. The fixed leg stays at 4 units, and the half-unit
  leg lies outside the search.
- Run: ``signoff sim crossings/incalna.toml margin --corner ss_hot_bcs`` before (codes 30 and 28),
  and the same bench on the schematic core after, at the two outer crossings (ss_hot_bcs 28 and
  28, ff_cold_wcs 3 and 2), before ``make crossings`` on the extracted core.

I_delta copies off their ratio at 1.14 V and 85 C
-------------------------------------------------

- Symptom: with the larger DAC unit and I_delta still at 8 units, ``make crossings`` at 102d922
  read gm_error_pct +3.59 % at ff_hot_low and +2.56 % at ss_hot_bcs, against -0.8 to +0.8 % at
  the other crossings and the corners. The trial logs showed bit 2 at ff_hot_low decided on
  0.8 mV between the RD levels, where the replica's chord lay 3 % above its target.
- Cause: I_delta's main source drops its current through 3.1 kohm, which lifts its drain to RD's
  level. With 14 % more current the drain sat 45 mV above RD at ff_hot_low and 20 mV above at
  ss_hot_bcs, 0.22 to 0.28 V under VDD, and the composite sources lose current fast with
  headroom there. The copies into RD ran 2.7 and 3.0 % above I_delta (0.2 % at tt), so the HI
  level read as if the replica's gm were 3 % lower.
- Fix: I_delta is 7 units of the larger unit, 64 uA at tt as before, so the 3.1 kohm lifts its
  drain by 0.2 V again.
- Run: scratch operating points of the crossings' decks in the LO and HI phases, then
  ``signoff sim crossings/incalna.toml rf`` at ff_hot_low (+1.06 %) and ss_hot_bcs (+0.37 %)
  after the change.

S11 with the pad frame
----------------------

- Symptom: with the pad frame in the benches (1 nH RF bond wires, 50 fF pads, the kit's ESD
  diodes on both RF pads) and the matching networks unchanged, S11 read -6.47 dB at tt and
  -6.25 dB at ss_cold, against the -7 dB row, while S21 held at 10.7 dB or more.
- Cause: the wire adds 1 nH in series with Lg and the pad puts about 105 fF across the input
  between them, which moved the input's resonance below the band and raised the resistance that
  it presents at 5 GHz.
- Fix: the wire and the pad became the outer section of a two-section input network, with the
  next entry's search.
- Run: ``signoff sim signoff/incalna.toml rf --corner tt`` at 11e40a8, and scratch S-parameter
  runs at the held codes of the four corners.

Flat gain with a single input section
-------------------------------------

- Symptom: with the pad frame, a search over the old network's parts (Lg with its damping rppd,
  Cdc, Ls, Ld with its damping rppd, Cout, the series and shunt output rppd) that also asked
  for at most 3 dB of in-band ripple and 3 dB less gain at 2.4 GHz than in the band held the
  worst in-band S21 to 8.1 to 9.3 dB, under the 10 dB row. A shunt coil on the output pad
  changed little. Relaxing the aims bought S21 slowly: 9.8 dB with 4 dB of ripple and 1 dB of
  rejection, 10.4 dB with 5 dB of ripple and none.
- Cause: a single series section is a second-order bandpass around M1's input. Flattening it
  takes loss (damping resistors of 250 to 400 ohm across Lg and Ld), and its skirt at 2.4 GHz is
  too shallow to give rejection without the loss.
- Fix: a shunt coil and a cmim on the RFIN pad, resonant with the pad near 3.2 GHz, make the
  outer section of a staggered two-section input with the series section near 3.9 GHz. The
  same search then reached S21 of 12.2 dB with 2.8 dB of ripple, 6 dB of rejection and S11 of
  -9.7 dB at the worst corner, with no damping resistor on either coil.
- Run: scratch searches (differential evolution, then Nelder-Mead) on the four-corner
  S-parameters of the circuit with the tuned parts taken out as an eight-port from ngspice at
  each corner's held code and put back in numpy, which matched ngspice's own S-parameters
  within 0.05 dB. The kept design was then run in ngspice at the four corners and both wire
  ends.

S22 attempt 4: output match with the pad frame
----------------------------------------------

- Symptom: with the two-section input, the output network (Ld, Cout, the series and shunt
  output rppd, and optionally a shunt coil on the RFOUT pad and a cmim on the drain) was searched
  for the lowest S22 at a floor on the worst in-band S21, with S11 under -9.6 dB, ripple under
  2.8 dB and mu over 1.04 held. The worst-corner S22 came to -7.0 dB at an S21 floor of 12.5 dB,
  -7.9 dB at 12.2 dB, -8.2 dB at 12.0 dB, -9.3 dB at 11.0 dB and -9.5 dB at 10.8 dB.
- Cause: the drain is a current source loaded by Ld, so the output's real part comes from the
  shunt rppd on the pad. Lowering it towards 50 ohm matches the port but takes the gain with it,
  and -10 dB was not reached at any S21 floor with margin on the 10 dB row.
- Fix: the design keeps S21 at the 12 dB aim and takes S22 as far as that allows, -7.95 dB at
  ss_cold in ngspice at the held codes (the sign-off figures are in the README). The stretch row
  stays listed in signoff/pending with its best figure. This is the fourth attempt.
- Run: the scratch searches of the entry above, and the kept design in ngspice at the four
  corners.

MB's source copy after the Ls change
------------------------------------

- Symptom: with the Ls coil taken from 0.26 to 0.18 nH, gm_error_pct read +0.79 % at tt, against
  -0.50 % before.
- Cause: the rppd under MB was still 32 times the old coil's 0.654 ohm, so MB's source sat
  higher than M1's and the mirror no longer copied M1's drop.
- Fix: the rppd follows the coil. With the 0.16 nH coil it is 12.9 ohm, 32 times 0.402 ohm.
  The same run with the 0.18 nH coil and its copy read +0.02 %.
- Run: ``signoff sim signoff/incalna.toml rf --corner tt``, before and after.

Planted R_delta fault no longer caught with the pad frame
---------------------------------------------------------

- Symptom: under the planted slip of R_delta's halves drawn 11 um long, which lowers the gm
  target by a third, the model's in-band S21 read 9.945 dB at ss_cold and 10.04 dB at ss_hot,
  against the 10 dB row, so the fault was caught by 0.055 dB at one corner. Halving the target
  (halves drawn 4 um wide) still left 9.80 dB at ss_hot.
- Cause: the two-section input raised the gain by about 1.5 dB, and the DAC's fixed legs and
  I_delta keep M1 near 3 mA even at code 00000, so no sensor slip takes the gain far enough.
- Fix: the model's gain row is now aimed at a slip it sees directly, Cout drawn 6.85 um for
  16.85 um (-3.8 dB at ss_hot under it), and the halved R_delta is aimed at row code_margin,
  which it rails to code 00000.
- Run: ``signoff sim signoff/incalna.toml model`` at ss_cold and ss_hot on patched copies.

Model high with the supply at AC ground
---------------------------------------

- Symptom: with the pad frame in the model and VDD and VSS taken as AC ground, the model read
  0.98 dB above the transistors at 4 GHz at tt and 0.97 dB at ss_hot, against the 1 dB row.
- Cause: the shunt parts at both pads return through the one VSS wire, and the drain coil through
  the VDD wire. In scratch copies of the circuit deck, the VSS wire at 1 pH raised S21 by 0.66 dB
  and the VDD wire at 1 pH by 0.41 dB.
- Fix: the model holds the package's VDD and VSS wires and the die's decoupling, read from the
  netlists. It then reads 0.04 to 0.06 dB low at the four corners.
- Run: ``signoff sim signoff/incalna.toml model`` at tt and ss_hot, before and after.

Compression levels that had not settled
---------------------------------------

- Symptom: with the two-section input, bench p1db stopped at ff_cold, because the gain at
  -18 dBm moved by 0.085 dB between its two 0.5 ns windows, more than the bench's 0.05 dB.
- Cause: each amplitude step rings the input network and the supply wire for a few nanoseconds.
  A scratch transient held at -18 dBm for 40 ns showed the gain wander by about 0.03 dB in 1.5 ns
  windows, and the 2 ns hold of the first cut left too little of it out.
- Fix: each level is held 5 ns and read over two windows of five periods, with a 10 ps step. The
  windows then agree within 0.001 dB at every corner, for about 150 s of CPU a corner.
- Run: ``signoff sim signoff/incalna.toml p1db --corner ff_cold``, before and after.

Band 2's I_delta sink above its source
--------------------------------------

- Symptom: bench rf_hb at tt read the NMOS sink at the foot of band 2's string 13.4 % above the
  source at its top, and 9.8 to 14.6 % at ss_hot and ss_cold. Q1's gm error read +2.5 % at
  ss_hot.
- Cause: the sink's diode was 32u/2u and sat at 0.34 V in weak inversion, while the sink's drain
  sat near 0.78 V at the string's foot. Lengthening both to 4 um did not help.
- Fix: the diode and the sink are 8u/8u, so the diode sits near 0.75 V, close to the foot, and
  its PMOS feed sees the source's headroom. The sink then reads within 3 % of the source at the
  four corners (scratch run of the block at 0.78 V: -0.05 to +0.9 %).
- Run: ``signoff sim signoff/incalna.toml rf_hb`` at tt, ss_hot and ss_cold, before and after.

QR's base current across its switches
-------------------------------------

- Symptom: with the sink matched, Q1's gm error still read +2.5 % at ss_hot, where beta is 318.
- Cause: QR's base current (0.6 uA) crosses the 8u PMOS base switch and half the string in
  both phases, which holds the chord's centre about 0.3 mV under QB's node, where Q1 sits.
- Fix: the base switches are 16u PMOS. ss_hot then read +0.5 % with the 10 mV chord.
- Run: ``signoff sim signoff/incalna.toml rf_hb --corner ss_hot``, before and after.

Band 2's codes outside the planned range
----------------------------------------

- Symptom: with a quarter-unit step and a fixed leg of 42 steps, bench rf_hb held code 6 of 63 at
  ff_cold and 51 at ss_hot, and one step moved Q1's gm by 2.1 % at ff_cold, over the 2 % that
  the step may take.
- Cause: the DAC's unit grows 21 % at ff_cold and shrinks 16 % at ss_hot, while the HBT's
  current at the gm target moves only 7 % either way. The kit's narrow PMOS also carries more
  than a quarter of the 6 um unit.
- Fix: the step is a 1.35u/2u device, 0.225 of band 1's unit, and the fixed leg is 47 steps. The
  codes then read 6 at ff_cold and 54 at ss_hot, a step is 1.0 to 1.9 % of gm, and VREF 1 % off
  keeps 5 steps from the rails (bench margin_hb).
- Run: ``signoff sim signoff/incalna.toml rf_hb`` and ``margin_hb`` at the four corners.

Replica's chord bent by self-heating
------------------------------------

- Symptom: at ff_cold Q1's gm read 2.2 % under its target with the loop balanced. A scratch
  transient of the last trial gave QR's chord over 11.1 mV 3.2 % above Q1's gm at the chord's
  centre, against the exponential's own 1.05 %.
- Cause: npn13G2's self-heating (rth about 4.2 kK/W, 5 ns) follows both the 100 ns phases and the
  10 MHz gm, and its curvature adds to the exponential's. Q1's gm at 1 GHz read 3.8 % above its
  gm at 1 kHz in the same deck.
- Fix: band 2's I_delta is 4 units (37 uA), so the chord is about 6 mV and its curvature a third.
  The errors then read -1.3 % (ff_cold), -0.7 % (tt), +0.3 % (ss_cold) and +1.7 % (ss_hot).
- Run: ``signoff sim signoff/incalna.toml rf_hb`` at the four corners, before and after; scratch
  AC sweep of bench rf_hb's operating-point deck at ff_cold from 1 kHz to 10 GHz.

A parked gate line that kicked the reference
--------------------------------------------

- Symptom: bench cal at tt read band 1's settling at 39 cycles, against 34 before band 2. M1's
  current, averaged over each cycle, fell from 7.4 mA to 4.8 mA in cycle 36 and took five cycles
  to come back.
- Cause: band 2's ISUB array and its I_delta copy into RD had gate lines parked at VDD outside
  band 2's search. At edge 35 both were joined to VBP, whose charge they shared, and every PMOS
  source on VBP, band 1's DAC among them, dropped for a cycle.
- Fix: both hang on VBP from power-up. The ISUB copy is steered into RD only during band 2's
  search and to VSS otherwise, and the HI-phase copy is steered as band 1's is. This costs about
  0.19 mA from power-up. Settling then read 34 cycles.
- Run: ``signoff sim signoff/incalna.toml cal --corner tt --samples 0``, before and after.

A steady 7 GHz tone through the band switch
-------------------------------------------

- Symptom: bench cal at tt did not finish within signoff's 30 minutes.
- Cause: band 1's 4 GHz tone ran on to the end of the run, 420 ns instead of 20 ns, and band 2's
  steady 7 GHz tone ran for 400 ns through the switch. Scratch copies of the deck took 10 minutes
  without the tones, 18 minutes with band 2's bursts and over 18 minutes with band 1's tone alone.
- Fix: band 1's tone is gated off after its 20 ns, and band 2 gets six bursts of 1.9 ns from
  BAND's rise, each read over seven periods. The switch time is then an upper bound at the
  bursts' spacing. The deck's TSTEP is 1 ns. The run takes about 14 minutes at tt.
- Run: ``signoff sim signoff/incalna.toml cal --corner tt --samples 0``, before and after, and the
  scratch copies of its deck.

Band 2's code read on DONE's edge
---------------------------------

- Symptom: bench cal's post script stopped with "v(CODE_HB0) is not a logic level at 7051.4 ns".
- Cause: band 2's last decision and DONE share edge 67, and the script read the final code at
  DONE's rise. The band-2 test of the post script had shown the same as an expected failure.
- Fix: band 2's final code is read half a cycle after DONE, while its settling window still ends
  at DONE.
- Run: ``signoff sim signoff/incalna.toml cal --corner tt --samples 0``; tests/test_settling.py.

Cascode sweep of the sizing script
----------------------------------

- Symptom: the sizing script's cascode sweep returned 59 of 61 rows, with V(X) jumping about.
- Cause: the output DC block was left floating in the DC deck.
- Fix: the port and the DC block are only in the sp deck.
- Run: ``python -m incalna.sizing --band 2``.

Transfer sweep at 85 C
----------------------

- Symptom: the sizing script's wcs 85 C transfer sweep, one operating point a value, failed with
  "gm does not rise steadily" and then returned 380 of 381 rows.
- Cause: with the default tolerances Ic was 0.5 % off at 0.609 V, and with reltol 1e-6 one point
  failed on "timestep too small" (the VBIC temperature limiter gave NaN).
- Fix: a continued DC sweep with reltol 1e-6 and abstol 1e-15.
- Run: ``python -m incalna.sizing --band 2``.

Femtofarads under pytest's default tolerance
--------------------------------------------

- Symptom: a sign flipped on Cmu in a scratch copy of the sizing script still passed its tests.
- Cause: pytest.approx's default absolute tolerance of 1e-12 swallows femtofarad values.
- Fix: ``abs=0`` wherever the expected value is below 1e-6.
- Run: tests/test_sizing.py against planted slips in a scratch copy of incalna/sizing.py.

pd_hb's rise at time zero
-------------------------

- Symptom: the pd_hb edge check in tests/test_cosim.py found a rise with no clock edge before it.
- Cause: the output bridge starts pd_hb from 0 V, so its reset level makes a rise at time zero.
- Fix: crossings are taken only while PGOOD is high.
- Run: ``pytest tests/test_cosim.py``.

Doubled replica current lifted RD
---------------------------------

- Symptom: the first 4-finger replica of band 1 kept R_L as it was and read -1.94 % at ss_cold
  (code 14, +0.18 % at 15 before) and -1.10 % at ss_hot. RD sat at 0.887 to 0.931 V at ss_cold,
  against 0.828 to 0.864 V before.
- Cause: MR's current sits about 4 % under twice MB's, and the difference flows through R_L into
  VM. Doubled, it lifted RD and took headroom from the copies into RD but not from the main
  I_delta source.
- Fix: R_L, the VM divider and its switch are halved. Levels, codes and gm errors are back.
- Run: ``signoff sim signoff/incalna.toml rf`` at the four corners, before and after.

Four-finger replica misses the 1.5 % aim (R30)
----------------------------------------------

- Symptom: over 24 fixed-seed samples at tt band 1's gm error had sigma 2.69 % with the 2-finger
  replica (1/32) and 2.09 % with a 4-finger one (1/16), against an aim of 1.5 %.
- Cause: from the kit's coefficients by hand, MR's own mismatch still gives 1.76 %, the DAC step
  0.63 % and M1's own draw 0.44 %.
- Fix: the 4-finger replica is kept, because every row holds and the spread fell by a fifth. With
  band 2 present the same run gives sigma 1.93 %. An 8-finger replica and a finer step are the
  next attempt.
- Run: ``make mismatch`` before and after the change.

Band 2's power-down at DONE moves M1
------------------------------------

- Symptom: CI at e62cfc8 read row settle at 68 cycles at ss_hot and in mismatch sample 1 at tt,
  against 48, with 34 or 35 elsewhere. M1's current, averaged over each cycle, rose from 7.01 to
  7.28 mA in cycles 67 and 68 and came back over three cycles, more than half a step (0.13 mA).
- Cause: at DONE, with BAND low, QB's node was pulled to VSS and band 2's ISUB copy was steered
  from RD to VSS, so the drains of both band-2 arrays fell by 0.4 to 0.7 V. A scratch transient
  of the whole circuit at ss_hot, codes held at 16 and 52 and PD_HB and OFF_HB stepped, showed VBP
  6 mV down against VDD and M1 up by 0.25 mA. VBP recovers on the reference diode's gm, which
  against the 30 pF of the gate line took about 130 ns.
- Fix: every off-side switch of band 2's arrays, the ISUB steering and the power-down now go to a
  dump node DMP, an npn13G2 diode like QB, which sits within 0.1 V of QB's node and RD. A
  powered-down band steers every bit, the fixed and half-step legs and I_delta into the dump, and
  XOFFN pulls only QB's node down. That halved the kick (0.14 mA). The reference of bias_dac is
  16 units instead of 4 (110 uA more), so VBP recovers four times faster: the same transient then
  read a peak of 0.09 mA, back within 10 uA 100 ns later.
- Run: ``signoff sim ... cal --corner ss_hot``: settle 35 cycles, settle_hb 67, band_switch_ns
  259 (68, 67 and 259 before).

Band 2's gm error at ss_hot after the ISUB steering
---------------------------------------------------

- Symptom: CI at e62cfc8 read row gm_error_hb at +2.63 % at ss_hot (code 55), against +1.72 %
  (code 54) before band 2's ISUB copy hung on VBP from power-up.
- Cause: scratch operating points at ss_hot with the code at 55 and QR's base on each end of the
  string split the error. The chord that QR's base-emitter junction sees is 1.5 % narrower than
  the string's drop in the held state that the bench's target uses: 0.8 % from the 16u base
  switches (about 560 ohm with 0.3 V of overdrive, and QR's base current larger by 1/beta of the
  chord's step on TOP than on BOT), 0.4 % from QB's node moving with QR's base current, and 0.3 %
  from the emitter node moving with QR's step. The loop then holds a gm that is too high by as
  much. In the held state QB's node also sits 0.1 mV higher with QR's base current gone.
- Fix: the base switches are 64u PMOS, so their drop is a quarter.
- Run: ``signoff sim ... rf_hb`` at the four corners: gm error +0.22 % (tt), +1.42 % (ss_hot,
  code 54), +1.20 % (ss_cold) and -1.65 % (ff_cold), against +0.54, +2.32, +1.53 and -1.34 %
  before, with the dump and the 16-unit reference in both.

Q1's time step at -20 C
-----------------------

- Symptom: in CI at e62cfc8 bench rf_wire_low at ss_cold stopped in its trial of bit 4 and bench
  margin_hb at ss_cold in its first trial at VREF 1 % low, both on "timestep too small" in
  xq1_1 of hbt_core. Sample 4 of band 2's mismatch run stopped the same way at tt.
- Cause: the trials start from an operating point and integrate 500 ns with a step of up to
  0.5 ns. At -20 C the Newton iterations of the self-heating npn13G2 instances fail to converge at
  some time points, and which trial meets one changes with the integrator. A 9 GHz ringing of band
  2's input, emitter and VSS_RF, which decays by ten times a nanosecond in a scratch transient with
  trapezoidal steps of 2 ps, grew under gear of order 2 in the quiet first 13 ns of one trial.
- Attempts: ngspice's default reltol of 1e-3 with gear moved the failure to margin_hb at VREF 1 %
  high, bit 5. Backward Euler at 1e-3 ran those three trials, but in CI at 4448f5c bench
  rf_wire_high at ss_cold stopped in its trial of bit 0, 1.2 ns after the code's edge.
- Fix: a trial runs under the trapezoidal rule at reltol 1e-3, and only when its time step
  collapses it runs again under backward Euler at 1e-3, then under gear of order 2 at 1e-4, and
  the bench says so in its output. Each of the four trials that stopped runs to its end under the
  trapezoidal rule. Their held levels agree within 70 uV common mode and 4 uV differential with
  those of the integrators that finished, under 0.01 % of either band's gm, and a trial took no
  longer than under gear at 1e-4 in those runs.
- Run: the four failing trial decks under each integrator, then ``signoff sim ... rf_wire_high
  --corner ss_cold`` and CI at dfb3e05, where the ladder ran two trials of bench margin (tt and
  ss_cold) under backward Euler after the trapezoidal rule's step collapsed.

CI over its time
----------------

- Symptom: CI on a clean clone of e62cfc8 took 120 min 46 s, over the 7200 s that a landing
  allows, and its record did not count.
- Cause: bench cal took 19 minutes a run at tt (16 runs: four corners, eight mismatch samples and
  four under the comparator fault), `make` ran benches rf and cal at tt before `make test`, and
  the integrator held a 1 ns step through the quiet parts of every clock cycle.
- Fix: bench cal runs at reltol 1e-3 with the step free to grow to 10 ns between edges: 8 minutes
  at tt with the same settling, codes and currents, the tones' gains 0.2 dB lower. `make` builds
  only, and `make table` runs the two benches.
- Run: the cal deck at tt from e62cfc8 with both settings (486 s against 1150 s); CI at dfb3e05
  took 58 min 58 s, with cal at 340 to 384 s a run.

Bench iip3 over its 30 minutes
------------------------------

- Symptom: in CI at 4448f5c the stretch row iip3 was not measured: bench iip3 at tt had not
  finished after the 30 minutes that signoff gives a run.
- Cause: the two-tone transient ran 250 ns at a fixed 5 ps step (tones 10 MHz apart and a 200 ns
  window), about 26 minutes of CPU with band 2 built, and with the machine full it took longer.
- Fix: the tones are 20 MHz apart, so a 100 ns window holds whole periods of both tones and both
  products, and the run is 150 ns.
- Run: CI at dfb3e05: IIP3 -0.34 dBm at tt (-0.37 dBm at e62cfc8 with 10 MHz), 909 s of CPU.

Held offset from a track beside HOLD_LO on the drawn sensor
-----------------------------------------------------------

- Symptom: the sensor's own bench on the first extraction of gm_sensor read an offset of 11.6 %
  of gm at tt, against -0.12 % on the schematic.
- Cause: HOLD_LO's track ran about 120 um across the channel to its capacitor, beside THB and
  PDB (19 fF and 16 fF). THB moves after HOLD_LO is held and kicked it by about 32 mV.
- Fix: the holds stand right over their switches, so their tracks are a few um long.
- Run: ``signoff sim signoff/gm_sensor.toml sensor --corner tt`` before and after the move.

NBL.a at the end of the sensor's PMOS row
-----------------------------------------

- Symptom: the kit's DRC deck flagged NBL.a at the last ntap of gm_sensor.
- Cause: the deck derives nBuLay from wide NWell, and the row's well ended inside the last ntap's
  own nBuLay, which left a thin notch.
- Fix: the well runs 2 um past the row.
- Run: ``signoff run signoff/gm_sensor.toml --only drc,lvs``.

Band 2's held code a step high on the drawn sensor
--------------------------------------------------

- Symptom: with the sensor simulated from its extraction, bench rf_hb at tt held band 2's code at
  27 instead of 26 and read Q1's gm error as +1.46 % (+0.22 % on the schematic). The sensor's own
  bench read an offset of +0.16 % of band 1's gm at tt, against -0.12 % on the schematic, and
  band 2's held difference per per cent is a quarter of band 1's.
- Cause: XTHN stood beside XTHP, so THI's gate stub ran about 5 um along HOLD_HI's stub from the
  PMOS switch (0.50 fF). THI falls as HOLD_HI is held and moved it by 0.8 mV. In the sensor
  bench's deck at tt, taking that one capacitance out of the extraction moved the held
  difference from +0.44 to -0.44 mV, and no other coupling of either hold moved it by more than
  5 uV.
- Fix: XTHP stands before XTHN, so each gate stub of the hold switches faces the other hold's
  stub, and only TRACK_LO's line, which falls while HOLD_HI still tracks, runs along a hold. The
  sensor's offset on the extraction now lies within 0.05 % of the schematic's at every corner.
- Run: ``signoff sim signoff/incalna.toml rf_hb --corner tt``, the sensor bench's deck at tt with
  each hold's coupling removed in turn (scratch), and ``signoff run signoff/gm_sensor.toml``
  after the change.

Pair channel of the comparator coupled the inputs unequally
-----------------------------------------------------------

- Symptom: the first extraction of strongarm gave 1.09 fF from INN to DP against 0.17 fF from INP
  to DN.
- Cause: the columns to the channel's lower tracks were shorter than those to the upper ones,
  and the DP and DN tracks differed in length.
- Fix: every column in the pair's channel runs its full height, and the four tracks have one
  span.
- Run: ``signoff extract signoff/strongarm.toml strongarm``.

Mirrored pair order gave the comparator a systematic offset
-----------------------------------------------------------

- Symptom: -0.47 mV of offset at tt on the extraction against +0.006 mV on the schematic, read by
  bisection on the tt deck of ``signoff sim signoff/strongarm.toml decision`` (scratch).
- Cause: with the order A B B A A B B A, the sources where the latch and precharge columns drop
  stand beside more gates of XINN than of XINP.
- Fix: A B B A B A A B, which the mirror turns into its complement, brought it to -0.17 mV, and
  INP and INN on the outer tracks, away from DP beside the gate bars, to -0.018 mV.
- Run: the same bisection after each change.

Fault patches broken by the sleep input
---------------------------------------

- Symptom: ``patch --dry-run`` refused comparator_inputs_swapped.patch and
  trial_bit_kept_on_high.patch, and r_delta_narrow.patch, which changed only the schematic, would
  no longer have reached a simulation once the sensor was simulated from its layout.
- Cause: EN changed the lines that the first two patches keep as context, and signoff simulates a
  drawn block's extraction, not its schematic.
- Fix: both patches carry the new context, and the R_delta fault now draws each half's two
  strips 2 um wide in the layout as well, with ``make gds`` as its build. On a patched copy the
  sensor passes the kit's DRC and LVS.
- Run: ``patch -p1 --dry-run`` on every fault, and ``signoff run signoff/gm_sensor.toml --only
  drc,lvs`` on the patched copy.

Trim trials drained the holds through their shunt resistors
-----------------------------------------------------------

- Symptom: with the sensor and the comparator extracted, bench rf_hb held band 2's code at 56
  at ss_hot, Q1's gm 3.2 % over its target, and at tt the trial of bit 0 read CMP low with RD's
  two levels 1.6 mV apart the other way. Between the holds' closing and the strobe, both holds
  fell at a steady rate, and HOLD_LO, which is held 200 ns longer, fell 0.8 mV more than
  HOLD_HI on the schematic and 2.4 mV more with the comparator extracted.
- Cause: the trials' decks set rshunt to 1 Gohm on every node, so that the operating point
  converges at -20 C. That drained the 0.6 pF holds and the comparator's floating nodes, of
  which the extraction has more. Bench cal has no shunt, and its loop held band 2's code one to
  three steps under bench rf_hb's search.
- Fix: the shunt is 100 Gohm, a hundredth of the drain. Without any shunt the same trial holds
  RD's difference within 0.05 mV up to the strobe, with either comparator. 1 Tohm stopped the
  operating point of band 2's feed deck at ff_cold on source stepping, where 100 Gohm and
  10 Gohm converge.
- Run: the trial of bit 0 at tt with each comparator, with and without the shunt (scratch), then
  ``signoff sim signoff/incalna.toml rf_hb`` at the four corners.

Band 2's loop a step low with the drawn comparator
--------------------------------------------------

- Symptom: with the trials' shunt at 1 Tohm, bench rf_hb held code 24 at tt and read Q1's gm
  2.25 % under its target, against the row's 2 %. In the trial of bit 0 the holds stood 0.26 mV
  apart towards "under target", and the drawn comparator, which had decided "over target" in the
  trial's operating point, kept that decision. The schematic's comparator flipped, and so did
  the drawn one from the other starting state or with any one of OUTP's wiring capacitances
  taken out of its extraction. Bench cal's whole loop also held 24 at tt.
- Cause: OUTP's wiring is about 0.06 fF more than OUTN's in the extraction, which with the
  latch's previous state leaves a few tenths of a millivolt of offset, and band 2's held
  difference is only 0.8 mV per per cent of gm. The chord also reads Q1's gm about 0.75 % low at
  tt (review row P5), so both terms push the held gm down, while the slow corners sit near zero.
- Fix: band 2's rounding leg is one step instead of half of one. Q1's gm error then reads -1.67 %
  at tt, +0.04 % at ss_hot, +0.57 % at ss_cold and -0.88 % at ff_cold in bench rf_hb (CI at
  a041c6c), and bench cal's loop holds the same codes as bench rf_hb's search or one step
  under them. Balancing OUTN against OUTP
  to a few hundredths of a femtofarad was not tried, because the pair's random offset (1 mV
  sigma) is larger than the drawn offset.
- Run: ``signoff sim signoff/incalna.toml rf_hb`` at the four corners before and after, the
  trial of bit 0 at tt with the comparator's wiring capacitances removed one at a time
  (scratch), and bench cal at tt.
