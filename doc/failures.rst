Design failures
===============

Each failure met while building the first cut, with the run that showed it. Runs named as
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
- Cause: two things. Below 1 GHz mu is 1/|S22|, and Cout left the output port almost lossless
  there. At 2.2 GHz the gain below the band reaches 13.5 dB with |S11| near 0.92, and the shared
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
