incalna datasheet
=================

incalna is a 3 to 5 GHz ultrawideband low-noise amplifier with start-up bias calibration, in IHP
SG13G2 on sg13_lv MOS. It is a single cascode stage with inductive source degeneration, matched
at its input by a gate coil and DC block and at its output by a shunt drain coil and a series
capacitor. Its input resistance gm·Ls/Cgs follows M1's transconductance, so at start-up a
successive-approximation loop trims a 5-bit bias DAC until a 1/32 replica of M1 has the
conductance of an rppd resistor, R_delta. The code is then held and the replica powered down,
which holds the match, the gain and the noise figure over process, supply and temperature.

The drawn core (M1, the cascode M2, the replica and the mirror diode) is 38.3 x 15.6 um. The
replica sits at the centre of M1's row on M1's own source strips, so it shares M1's source, its
centroid and its neighbours. The search keeps the largest code whose gm is under the target, and
a half-unit DAC leg that PD steers in afterwards rounds the held current to within half a step.
The coils are lumped models with a Q of 10 outside the core.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 20 55

   * - Port
     - Direction
     - Level
     - Notes
   * - RFIN
     - in
     - 50 ohm
     - DC blocked by Cdc, refers to board ground
   * - RFOUT
     - out
     - 50 ohm
     - DC blocked by Cout, refers to board ground
   * - VDD
     - supply
     - 1.14 to 1.26 V
     - 1 nH and 0.5 ohm of bond wire in the benches
   * - VSS
     - ground
     - 0 V
     - downbonds of 0.08 to 0.12 nH (0.1 nH nominal)
   * - VSS_RF
     - ground
     - 0 V
     - return of Ls and the core, its own downbonds of 0.1 nH
   * - VREF
     - in
     - 0.60 V
     - source impedance up to 1 kohm, no DC current
   * - CLK
     - in
     - CMOS
     - 10 MHz, to sar_logic
   * - PGOOD
     - in
     - CMOS
     - asynchronous, low resets the loop and its outputs
   * - DONE
     - out
     - CMOS
     - high once the code is held and the replica is down

CODE[4:0], SEL_HI, TRACK_LO, TRACK_HI, STROBE, PD and CMP run between sar_logic and the analog
blocks inside the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -20 to 85 C
   * - Source and load
     - 50 ohm
   * - Clock
     - 10 MHz
   * - Corners of sign-off
     - tt (1.2 V, 27 C); ss_hot (1.14 V, 85 C, wcs passives); ss_cold (1.14 V, -20 C, wcs);
       ff_cold (1.26 V, -20 C, bcs)

Calibration sequence
--------------------

While PGOOD is low every output of sar_logic is at reset: the code is 10000, both holds track,
PD and DONE are low. PGOOD passes a two-flop synchroniser, and the loop waits eight cycles at the
reset code for the bias to settle. Each bit then takes five clock cycles:

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Cycle
     - Step
     - Action
   * - 1
     - track
     - trial bit set, both holds track RD with the replica gate on BIAS
   * - 2
     - hold LO
     - TRACK_LO falls
   * - 3
     - HI phase
     - SEL_HI moves the replica gate to BIAS_HI, I_delta·R_delta above BIAS
   * - 4
     - hold HI
     - TRACK_HI falls
   * - 5
     - compare
     - STROBE fires the StrongARM, and a high CMP (replica gm above 1/R_delta) clears the bit

Bit 4 is tried at the 10th clock edge after PGOOD rises, and DONE and PD rise at the 35th, which
starts cycle 36. PD parks the replica and brings in the DAC's half-unit rounding leg. Without a clock the code stays at 10000, the uncalibrated typical bias. A fall of
PGOOD at any point resets the loop, and a new rise starts it afresh.

.. image:: calibration.png

The transient is bench cal at tt in the run below (extracted core, the other blocks schematic,
sar_logic in co-simulation). The code settles to 11 and the supply current to 7.78 mA.

Results
-------

Every figure below is from the ``signoff run signoff/incalna.toml`` of CI at commit 714ed47, calibrated,
with the package of benches/package.spice, and the core's own row from ``signoff run
signoff/lna_core.toml`` at the same commit. Both ended SIGNOFF PASS. "Extracted core" means that
lna_core is simulated from its extraction (Magic, capacitance only) and the other blocks from their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 12 24 10 24

   * - Row
     - Limit
     - Worst (corner)
     - Bench
     - Netlist
   * - NF, 3 to 5 GHz
     - <= 5 dB
     - 2.33 dB (ss_hot)
     - rf
     - extracted core
   * - S11, 3 to 5 GHz
     - <= -7 dB
     - -8.11 dB (ss_cold)
     - rf
     - extracted core
   * - S21, 3 to 5 GHz
     - >= 10 dB
     - 10.75 dB (ss_hot)
     - rf
     - extracted core
   * - mu, 0.1 to 20 GHz
     - >= 1
     - 1.045 (ss_hot)
     - rf
     - extracted core
   * - R_in_eq at M1's gate, 3.9 GHz (own row)
     - <= 50 ohm
     - 46.3 ohm (ff_cold)
     - rf
     - extracted core
   * - gm error at the held code (own row)
     - -2 to +2 %
     - -0.56 % (ff_cold)
     - rf
     - extracted core
   * - Code margin, VREF 0.6 V +- 1 % (own row)
     - >= 2 steps
     - 7 steps (ff_cold)
     - margin
     - extracted core
   * - S21 spread at 4 GHz, calibrated
     - <= 2 dB
     - 0.76 dB (uncalibrated 1.68 dB)
     - rf
     - extracted core
   * - Settling after power-good
     - <= 48 cycles
     - 35 cycles (30 to 35 at the corners and in 8 mismatch samples)
     - cal
     - extracted core
   * - Supply current, code held, 1.2 V
     - <= 9 mA
     - 7.78 mA (tt)
     - cal
     - extracted core
   * - Gain of a 4 GHz tone, whole circuit
     - >= 10 dB
     - 13.97 dB (ss_hot), 14.45 dB at tt
     - cal
     - extracted core
   * - S11 with a 0.08 nH VSS wire
     - <= -7 dB
     - -8.00 dB (ss_cold)
     - rf_vss_low
     - extracted core
   * - S21 with a 0.12 nH VSS wire
     - >= 10 dB
     - 10.73 dB (ss_hot)
     - rf_vss_high
     - extracted core
   * - mu with a 0.12 nH VSS wire
     - >= 1
     - 1.045 (ss_hot)
     - rf_vss_high
     - extracted core
   * - Model against transistors, S21 at 4 GHz
     - <= 1 dB
     - 0.29 dB (ff_cold)
     - model
     - model against extracted core
   * - Model's S21, 3 to 5 GHz (own row)
     - >= 10 dB
     - 10.87 dB (ss_hot)
     - model
     - model
   * - Logic bench failures
     - 0
     - 0 of 37 cases
     - logic
     - RTL in co-simulation
   * - Unknown outputs after reset
     - 0
     - 0 in 150 checks
     - reset
     - RTL in Icarus
   * - Route violations, stock flow
     - 0
     - 0
     - flow
     - routed sar_logic
   * - Setup slack, slow and fast, 5 % derate
     - >= 0 ns
     - 49.01 ns (slow)
     - flow
     - routed sar_logic
   * - Hold slack, slow and fast, 5 % derate
     - >= 0 ns
     - 0.122 ns (fast)
     - flow
     - routed sar_logic
   * - R_in into G, M1 at its gm target (lna_core row)
     - <= 50 ohm
     - 47.3 ohm (ff_cold)
     - core
     - extracted core alone
   * - IIP3 at 4 GHz, tt (stretch)
     - >= -10 dBm
     - -0.43 dBm
     - iip3
     - extracted core
   * - S22, 3 to 5 GHz (stretch)
     - <= -10 dB
     - -3.03 dB (ss_cold), missed
     - rf
     - extracted core

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - NF max
     - S11 max
     - S21 min
     - S21 at 4 GHz
     - Model S21 at 4 GHz
     - Model S21 min
     - R_in_eq
     - gm error
   * - tt
     - 11
     - 2.01 dB
     - -8.71 dB
     - 11.06 dB
     - 14.53 dB
     - 14.78 dB
     - 11.20 dB
     - 44.6 ohm
     - -0.50 %
   * - ss_hot
     - 17
     - 2.33 dB
     - -8.15 dB
     - 10.75 dB
     - 14.14 dB
     - 14.36 dB
     - 10.87 dB
     - 42.8 ohm
     - +0.20 %
   * - ss_cold
     - 15
     - 1.72 dB
     - -8.11 dB
     - 10.84 dB
     - 14.32 dB
     - 14.55 dB
     - 10.96 dB
     - 41.7 ohm
     - -0.20 %
   * - ff_cold
     - 7
     - 1.77 dB
     - -8.78 dB
     - 11.36 dB
     - 14.90 dB
     - 15.19 dB
     - 11.51 dB
     - 46.3 ohm
     - -0.56 %

Settling is the last cycle after PGOOD's rise at which the code differs from its final value or
M1's current, averaged over the cycle, lies more than half a DAC step from its final value. It
reads 35 at ss_hot and 30 at tt, ss_cold and ff_cold, and 30 or 35 in the eight mismatch samples
(codes 9 to 13 at tt): 30 where bit 0 stays set, 35 where it is cleared. A code that ends on a
rail would read the run's whole length of 51 cycles. With VREF at 0.594 and 0.606 V the trim
search gives codes 12 and 11 at tt, 17 and 16 at ss_hot, 16 and 14 at ss_cold, and 8 and 7 at
ff_cold.

.. image:: rf_corners.png

The S-parameter and NF curves are from the rf folders of the same run, and the calibration
transient from its cal folder at tt. ``make plots`` makes both from build/signoff/incalna/spec
after a whole ``signoff run signoff/incalna.toml``.

The model is fitted at each corner from the extracted core's four-port Y-parameters at the
calibrated operating point and from the passives' own Y-parameters, and reads 0.22 to 0.29 dB
above the transistors at 4 GHz. It leaves out the package's VDD and VSS wires.

Rows not met
------------

.. list-table::
   :header-rows: 1
   :widths: 25 15 25 35

   * - Row
     - Limit
     - Best figure
     - Reason
   * - S22, 3 to 5 GHz (stretch)
     - <= -10 dB
     - -3.03 to -3.62 dB by corner
     - The shunt-inductor output trades its match against S21 at the 5 GHz edge. Three attempts
       are recorded in failures.rst, and the row stays in signoff/pending.

Layout
------

.. image:: lna_core_layout.png

The drawn core is made by layout/lna_core.py (``make gds``, picture by ``make layout-png``). In the
lna_core run it has zero DRC errors and matches its schematic in LVS. Its extracted wiring is
22.6 fF on G, 10.7 fF on S, 18.2 fF on X and 9.7 fF on D. M1's 64 fingers and the replica's two
share one diffusion row, with the replica's pair at its centre, and the mirror diode has an
island of its own beside the cascode row.
