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

- Symptom: mu_min = 0.99981 at 2.2 GHz at ff_cold, while the other three corners read 1.0002.
- Cause: below the band the gain reaches 20 dB, and at ff_cold the higher gm and lower MIM values
  add to it, so the damping left no margin.
- Fix: see the stability entry of signoff/pending until the margin is restored.
- Run: ``signoff run signoff/incalna.toml``, row stability.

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
