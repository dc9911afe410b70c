incalna datasheet
=================

incalna is an ultrawideband low-noise amplifier with start-up bias calibration in IHP SG13G2,
with two bands on their own RF pins. Band 1 (3 to 5 GHz) is a single sg13_lv_nmos cascode stage
with inductive source degeneration. Band 2 (6 to 8 GHz) is an npn13G2 input transistor, Q1, under
an sg13_lv_nmos cascode with inductive emitter degeneration. Each path's input resistance follows
its input device's transconductance, so at start-up a successive-approximation loop trims band
1's 5-bit DAC until a 1/16 replica of M1 has the conductance 2/R_delta, then band 2's 6-bit DAC
until a 1/16 replica of Q1 has the conductance 1/R_delta_hb. Both codes are then held and the
replicas powered down. The codes compensate the process, supply and temperature at PGOOD's
rise. Band 2's S21 misses its 10 dB row when the die is calibrated at ss_cold (-20 C) and then
runs at ss_hot (85 C) with those codes held, so PGOOD must be cycled to calibrate again after a
large change of temperature. BAND chooses the path that is biased, and the other is powered down.

Band 1's drawn core (M1, the cascode M2, the replica and the mirror diode) is 39.4 x 15.6 um. The
replica sits at the centre of M1's row on M1's own source strips, so it shares M1's source, its
centroid and its neighbours. The search keeps the largest code whose gm is under the target, and
a half-unit DAC leg that PD steers in afterwards rounds the held current to within half a step.
The coils are lumped models with a Q of 10 outside the core.

The IP carries its pad frame. Each RF pad (50 fF) has the kit's diodevdd_2kv and diodevss_2kv, the
supply has the kit's nmoscl_2 clamp, and anti-parallel diodevss_2kv join VSS and VSS_RF. Each RF
pad reaches the board through a 1 nH bond wire. At the input the wire, the pad with its diodes, a
2.8 nH shunt coil and a 0.8 pF cmim form the outer section, tuned near 3.2 GHz, and Lg (3.63 nH),
Cdc (3.1 pF) and M1's gate with gm·Ls the inner series section, tuned near 3.9 GHz. The inner
section presents about 28 ohm, which the outer one raises to 50 ohm across the band, and the
pair holds the gain within 3 dB from 3 to 5 GHz and 6 dB lower at 2.4 GHz. The shunt coil also
returns RFIN to VSS, so an ESD pulse on the pad does not reach M1's gate through Cdc. The drain
carries Ld (3.0 nH) with no resistor across it, Cout (0.43 pF), 5.6 ohm in series and 215 ohm from
the RFOUT pad to VSS. The resonances are from the scratch search of the networks, and the 28 ohm
from bench rf in the CI run below (extracted core).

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
     - pad with 2 kV ESD diodes, 1 nH bond wire (0.8 to 1.2 nH) to the board, DC at VSS
       through the shunt coil and blocked by Cdc
   * - RFOUT
     - out
     - 50 ohm
     - pad with 2 kV ESD diodes, 1 nH bond wire (0.8 to 1.2 nH) to the board, DC at VSS
       through 215 ohm and blocked by Cout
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
     - return of Ls, Le and both cores, its own downbonds of 0.1 nH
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
   * - RFIN_HB
     - in
     - 50 ohm
     - band 2's pad with 2 kV ESD diodes, 1 nH bond wire to the board, DC at VSS through its
       6.07 nH shunt coil and blocked by Cdc_hb
   * - RFOUT_HB
     - out
     - 50 ohm
     - band 2's pad with 2 kV ESD diodes, 1 nH bond wire to the board, DC at VSS through
       280 ohm and blocked by Cout_hb
   * - BAND
     - in
     - CMOS
     - asynchronous, 0 biases band 1 and 1 band 2 once DONE is high; a change needs no new
       calibration
   * - DONE
     - out
     - CMOS
     - high once both codes are held and both replicas are down
   * - EN
     - in
     - CMOS
     - asynchronous, high = awake; low turns off the DAC's reference, both bands' bias and the
       sensor's divider, and parks sar_logic with both codes held, so waking needs no new
       calibration

CODE[4:0], CODE_HB[5:0], SEL_HI, TRACK_LO, TRACK_HI, STROBE, PD, PD_HB, OFF_LB, OFF_HB and CMP run
between sar_logic and the analog blocks inside the IP. EN goes to both.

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

While PGOOD is low every output of sar_logic is at reset: the codes are 10000 and 100000, both
holds track, PD, OFF_LB, OFF_HB and DONE are low and PD_HB is high, so both cores are biased at
their reset codes. PGOOD passes a two-flop synchroniser, and the loop waits eight cycles at the
reset code for the bias to settle. Each bit of either band then takes five clock cycles:

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Cycle
     - Step
     - Action
   * - 1
     - track
     - trial bit set, both holds track RD with the replica's gate or base at the chord's foot
   * - 2
     - hold LO
     - TRACK_LO falls
   * - 3
     - HI phase
     - SEL_HI moves the replica's gate or base to the chord's top and pushes the band's
       I_delta copy into RD
   * - 4
     - hold HI
     - TRACK_HI falls
   * - 5
     - compare
     - STROBE fires the StrongARM, and a high CMP (replica gm above its target) clears the bit

Band 1's bit 4 is tried at the 10th clock edge after PGOOD rises. At the 35th edge band 1's code
is final, PD parks MR and brings in band 1's half-unit leg, and PD_HB falls, which moves the
sensor to QR. After two settle cycles band 2's bit 5 is tried at the 37th edge, and at the 67th
band 2's code is final, PD_HB parks QR and brings in band 2's one-step rounding leg, and DONE
rises. From then on BAND, through its own two-flop synchroniser, chooses the core that is biased,
two to three cycles after it moves. Without a clock the codes stay at 10000 and 100000, the uncalibrated
typical biases, with both cores on. A fall of PGOOD at any point resets the loop, and a new rise
starts it afresh. The codes are not trimmed again while PGOOD stays high, so a large change of
temperature needs a new PGOOD rise.

EN passes its own two-flop synchroniser, which a fall of EN or of PGOOD clears at once. If EN
falls before DONE, the sequencer parks in its settle step at the next edge with both holds
tracking, and keeps both codes, the bit under trial, PD and PD_HB. Once EN is high again the band
settles for 8 cycles and the interrupted bit is tried again. A PGOOD rise with EN low waits in
the settle step. After DONE, EN changes nothing in the logic, and BAND acts on the OFF lines as
when awake. EN does nothing while PGOOD is low.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - State
     - CODE, CODE_HB
     - SEL_HI, STROBE
     - TRACK_LO, TRACK_HI
     - PD, PD_HB
     - DONE
   * - EN low before DONE, to the end of the 8-cycle settle after the wake
     - held
     - 0, 0
     - 1, 1
     - held
     - 0
   * - EN low after DONE
     - held
     - 0, 0
     - 0, 0
     - 1, 1
     - 1

.. image:: calibration.png

The transient is bench cal at tt in the run below (extracted core, the other blocks schematic,
sar_logic in co-simulation). The code settles to 11 and the supply current to 8.56 mA.

Sleep
-----

With EN low the DAC's reference device has its gate on VSS and a PMOS holds the gate line VBP at
VDD, so no PMOS source of either band conducts. Both bands' mirror nodes are held at VSS, and the
sensor's divider is open. sar_logic keeps both codes, so the amplifier returns on its held codes
without a new calibration, on the band that BAND chooses. EN reaches the analog blocks directly,
so the amplifier sleeps and wakes with the clock stopped.

Bench sleep calibrates both bands from power-up with the logic in co-simulation, sleeps 1 us with
band 1 chosen and wakes under 4 GHz tone bursts, then sleeps again, raises BAND during that sleep
and wakes band 2 under 7 GHz bursts. The sleep current is the mean supply current over the last
200 ns of each sleep. The wake time runs from EN's rise to the first burst from which the gain
stays within 0.5 dB of its settled value, with bursts 50 ns apart near the wake. The figures
below are from the CI run at a041c6c, on the extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 10 10 13 13 11 11 16 16

   * - Corner
     - Codes held
     - Sleep current, band 1 chosen
     - Sleep current, band 2 chosen
     - Wake, band 1
     - Wake, band 2
     - Gain after wake, 4 GHz
     - Gain after wake, 7 GHz
   * - tt
     - 11, 24
     - 0.592 uA
     - 0.580 uA
     - 199 ns
     - 149 ns
     - 14.45 dB
     - 13.90 dB
   * - ss_hot
     - 16, 51
     - 1.224 uA
     - 1.210 uA
     - 199 ns
     - 149 ns
     - 13.79 dB
     - 12.87 dB
   * - ss_cold
     - 15, 26
     - 0.105 uA
     - 0.095 uA
     - 249 ns
     - 149 ns
     - 14.03 dB
     - 13.16 dB
   * - ff_cold
     - 7, 5
     - 0.354 uA
     - 0.343 uA
     - 149 ns
     - 99 ns
     - 14.93 dB
     - 14.66 dB

The rows of our own are a sleep current of at most 1 uA at tt, printed at the other corners, and
a wake of at most 1000 ns on either band at every corner. Of the 0.59 uA at tt the kit's supply
clamp, nmoscl_2, leaks about 0.43 uA (an operating point of the sleeping circuit, a scratch run),
and at ss_hot the leakage of the whole circuit reaches 1.22 uA. sar_logic's own leakage is not
counted, because it runs as RTL.

Results
-------

Every figure below is from the ``signoff run signoff/incalna.toml`` of CI at commit a041c6c,
calibrated, with the package of benches/package.spice and its 1 nH RF bond wires, and the drawn
blocks' own rows from signoff/lna_core.toml, signoff/gm_sensor.toml and signoff/strongarm.toml in
the same CI run. All four configurations ended SIGNOFF PASS. "Extracted blocks" means that
lna_core, gm_sensor and strongarm are simulated from their extractions (Magic, capacitance only)
and the other blocks, band 2's included, the pads and the ESD cells from their schematics.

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
     - 2.60 dB (ss_hot)
     - rf
     - extracted blocks
   * - S11, 3 to 5 GHz
     - <= -7 dB
     - -9.77 dB (ss_hot)
     - rf
     - extracted blocks
   * - S21, 3 to 5 GHz
     - >= 10 dB
     - 12.08 dB (ss_hot)
     - rf
     - extracted blocks
   * - mu, 0.1 to 20 GHz
     - >= 1
     - 1.063 (ss_hot)
     - rf
     - extracted blocks
   * - R_in_eq at M1's gate, 3.9 GHz (own row)
     - <= 50 ohm
     - 28.0 ohm (ss_hot)
     - rf
     - extracted blocks
   * - gm error at the held code (own row)
     - -2 to +2 %
     - -1.29 % (ss_hot)
     - rf
     - extracted blocks
   * - Code margin, VREF 0.6 V +- 1 % (own row)
     - >= 2 steps
     - 7 steps (ff_cold)
     - margin
     - extracted blocks
   * - Settling after power-good
     - <= 48 cycles
     - 35 cycles (ss_hot)
     - cal
     - extracted blocks
   * - Settling under mismatch, 8 samples
     - <= 48 cycles
     - 35 cycles (tt sample 2)
     - cal
     - extracted blocks
   * - Supply current, code held, 1.2 V
     - <= 9 mA
     - 8.56 mA (tt)
     - cal
     - extracted blocks
   * - Gain of a 4 GHz tone, whole circuit
     - >= 10 dB
     - 13.84 dB (ss_hot)
     - cal
     - extracted blocks
   * - S11 with 0.8 nH RF wires (own row)
     - <= -7 dB
     - -8.84 dB (ss_hot)
     - rf_wire_low
     - extracted blocks
   * - S21 with 0.8 nH RF wires (own row)
     - >= 10 dB
     - 12.18 dB (ss_hot)
     - rf_wire_low
     - extracted blocks
   * - mu with 0.8 nH RF wires (own row)
     - >= 1
     - 1.103 (ss_hot)
     - rf_wire_low
     - extracted blocks
   * - S11 with 1.2 nH RF wires (own row)
     - <= -7 dB
     - -8.96 dB (ff_cold)
     - rf_wire_high
     - extracted blocks
   * - S21 with 1.2 nH RF wires (own row)
     - >= 10 dB
     - 11.93 dB (ss_hot)
     - rf_wire_high
     - extracted blocks
   * - mu with 1.2 nH RF wires (own row)
     - >= 1
     - 1.042 (ss_hot)
     - rf_wire_high
     - extracted blocks
   * - S11 with a 0.08 nH VSS wire
     - <= -7 dB
     - -9.67 dB (ss_hot)
     - rf_vss_low
     - extracted blocks
   * - S21 with a 0.12 nH VSS wire
     - >= 10 dB
     - 12.06 dB (ss_hot)
     - rf_vss_high
     - extracted blocks
   * - mu with a 0.12 nH VSS wire
     - >= 1
     - 1.064 (ss_hot)
     - rf_vss_high
     - extracted blocks
   * - Model against transistors, S21 at 4 GHz
     - <= 1 dB
     - 0.087 dB (ff_cold)
     - model
     - model against extracted blocks
   * - Model's S21, 3 to 5 GHz (own row)
     - >= 10 dB
     - 12.11 dB (ss_hot)
     - model
     - model
   * - Logic bench failures
     - 0
     - 0
     - logic
     - RTL in co-simulation
   * - Unknown outputs after reset
     - 0
     - 0
     - reset
     - RTL in Icarus
   * - Route violations, stock flow
     - 0
     - 0
     - flow
     - routed sar_logic
   * - Setup slack, slow and fast, 5 % derate
     - >= 0 ns
     - 48.99 ns
     - flow
     - routed sar_logic
   * - Hold slack, slow and fast, 5 % derate
     - >= 0 ns
     - 0.115 ns
     - flow
     - routed sar_logic
   * - Sleep current, EN low, 1.2 V, typical (own row)
     - <= 1 uA
     - 0.592 uA (tt)
     - sleep
     - extracted blocks
   * - Wake of band 1 to 0.5 dB of its gain (own row)
     - <= 1000 ns
     - 249 ns (ss_cold)
     - sleep
     - extracted blocks
   * - Wake of band 2 to 0.5 dB of its gain (own row)
     - <= 1000 ns
     - 149 ns (ss_cold)
     - sleep
     - extracted blocks
   * - R_in into G, M1 at its gm target (lna_core row)
     - <= 50 ohm
     - 27.9 ohm (ss_hot)
     - core
     - extracted core alone
   * - Held difference per % of gm (gm_sensor row)
     - >= 2 mV
     - 2.24 mV (ss_cold)
     - sensor
     - extracted sensor alone
   * - 1 mV resolved, either sign (strongarm row)
     - <= 20 ns
     - 4.92 ns (ss_hot)
     - decision
     - extracted comparator alone
   * - IIP3 at 4 GHz (stretch)
     - >= -10 dBm
     - -0.40 dBm (tt)
     - iip3
     - extracted blocks
   * - S22, 3 to 5 GHz (stretch)
     - <= -10 dB
     - -7.85 dB (ss_cold), missed
     - rf
     - extracted blocks

The matching networks have aims beyond the specification's limits, printed at every corner and
gating nothing:

.. list-table::
   :header-rows: 1
   :widths: 35 15 35 15

   * - Aim
     - Aim's limit
     - Worst (corner)
     - Bench
   * - S11, 3 to 5 GHz
     - <= -9 dB
     - -9.77 dB (ss_hot), met
     - rf
   * - S21, 3 to 5 GHz
     - >= 12 dB
     - 12.08 dB (ss_hot), met
     - rf
   * - S21 ripple, 3 to 5 GHz
     - <= 3 dB
     - 2.75 dB (tt), met
     - rf
   * - In-band S21 minimum less S21 at 2.4 GHz
     - >= 3 dB
     - 6.06 dB (ss_cold), met
     - rf

.. list-table::
   :header-rows: 1
   :widths: 10 6 9 9 9 9 9 9 9 9 8

   * - Corner
     - Code
     - NF max
     - S11 max
     - S21 min
     - S22 max
     - S21 at 4 GHz
     - Model S21 at 4 GHz
     - Model S21 min
     - R_in_eq
     - gm error
   * - tt
     - 11
     - 2.26 dB
     - -10.37 dB
     - 12.58 dB
     - -8.72 dB
     - 14.70 dB
     - 14.64 dB
     - 12.59 dB
     - 27.9 ohm
     - -0.11 %
   * - ss_hot
     - 16
     - 2.60 dB
     - -9.77 dB
     - 12.08 dB
     - -8.37 dB
     - 14.02 dB
     - 13.97 dB
     - 12.11 dB
     - 28.0 ohm
     - -1.29 %
   * - ss_cold
     - 15
     - 1.93 dB
     - -9.88 dB
     - 12.28 dB
     - -7.85 dB
     - 14.26 dB
     - 14.22 dB
     - 12.31 dB
     - 28.0 ohm
     - +0.05 %
   * - ff_cold
     - 7
     - 2.01 dB
     - -9.85 dB
     - 12.95 dB
     - -8.44 dB
     - 15.20 dB
     - 15.11 dB
     - 12.92 dB
     - 26.9 ohm
     - -0.06 %

Settling is the last cycle after PGOOD's rise at which the code differs from its final value or
M1's current, averaged over the cycle, lies more than half a DAC step from its final value. It
reads 35 at ss_hot, 34 at tt, 34 at ss_cold and 34 at ff_cold, and 34 or 35 in the eight mismatch
samples (codes 10 to 13 at tt). A code that ends on a rail would read the run's whole length.
With VREF at 0.594 and 0.606 V the trim search gives codes 12 and 11 at tt, 17 and 16 at
ss_hot, 16 and 14 at ss_cold, and 8 and 7 at ff_cold.

.. image:: rf_corners.png

The S-parameter and NF curves are from the rf folders of the same run, and the calibration
transient from its cal folder at tt. ``make plots`` makes both from build/signoff/incalna/spec
after a whole ``signoff run signoff/incalna.toml``.

The model is fitted at each corner from the extracted core's four-port Y-parameters at the
calibrated operating point, from each pad cell's admittance at its bias and from the passives' own
Y-parameters, and reads 0.05 to 0.09 dB under the transistors at 4 GHz. It holds the RF bond
wires, the pads with their ESD diodes, the package's VDD and VSS wires and the die's decoupling.

Linearity
---------

Benches p1db and blocker are records that CI leaves out for time, run by ``make records``. Bench
p1db steps a 4 GHz tone from 50 ohm through -30 to -3 dBm of available power in one transient, holds each level 5 ns and interpolates the input level at which the gain lies 1 dB
under its value at -30 dBm. Bench blocker reads the gain of a -40 dBm tone at 4 GHz alone and with
a -20 dBm blocker at 2.4 GHz. In `make records` at commit 52342c2, on the extracted blocks:

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - Input P1dB
     - Small-signal gain
     - Gain lost under the blocker
   * - tt
     - -12.86 dBm
     - 14.64 dB
     - 0.16 dB
   * - ss_hot
     - -11.44 dBm
     - 13.96 dB
     - 0.20 dB
   * - ss_cold
     - -11.31 dBm
     - 14.21 dB
     - 0.19 dB
   * - ff_cold
     - -14.63 dBm
     - 15.14 dB
     - 0.13 dB

The output's 1 dB point lies between -0.5 and +1.9 dBm at every corner, so the input point sits
about the gain below it, and the aim of -12 dBm is missed at tt and ff_cold, where the gain is
highest. IIP3 at 4 GHz is -0.40 dBm at tt, with tones 20 MHz apart.

Model forms
-----------

The rows are signed off on the extraction of the drawn core, in which Magic writes M1 and M2 as
single fingers with pre_layout=0 and rfmode=0, as signoff extracts and simulates them. The kit's
multi-finger form with pre_layout=0 divides the fringe term cfrw by ng and gives a 64-finger M1
about a third less gate capacitance, and the kit's RF card (rfmode=1) has a multi-finger scaling
fault, reported to the kit's maintainers, so it is run on single fingers. Bench forms runs the RF
decks at the extraction's code with M1 and M2 in both other forms (`make records` at
commit 52342c2):

.. list-table::
   :header-rows: 1
   :widths: 12 40 16 16 16

   * - Corner
     - Form
     - NF max
     - S11 max
     - S21 min
   * - tt
     - extraction, signed off
     - 2.26 dB
     - -10.37 dB
     - 12.58 dB
   * - tt
     - one multi-finger device, pre_layout=0
     - 2.34 dB
     - -6.69 dB, breaks the S11 row
     - 12.62 dB
   * - tt
     - single fingers, rfmode=1
     - 2.35 dB
     - -9.12 dB
     - 12.72 dB
   * - ss_hot
     - extraction, signed off
     - 2.60 dB
     - -9.77 dB
     - 12.08 dB
   * - ss_hot
     - one multi-finger device, pre_layout=0
     - 2.69 dB
     - -6.25 dB, breaks the S11 row
     - 12.75 dB
   * - ss_hot
     - single fingers, rfmode=1
     - 2.69 dB
     - -8.19 dB
     - 12.82 dB

NF and S21 hold their rows in every form. The multi-finger post-layout form breaks the S11 row at
both corners, and the RF form meets it with 1.2 to 2.1 dB of margin. Its NF at tt is 2.35 dB
here, where an earlier run read 3.71 dB from a single point of the input noise at 3.4 GHz.

Band 2, 6 to 8 GHz
------------------

Q1 is 16 npn13G2 instances of 3 emitters under an sg13_lv_nmos cascode of 16 fingers of 7 um,
with Le a 0.2 nH coil over VSS_RF's 0.1 nH and 0.15 pF of cmim from base to emitter. QR and QB are
one instance each (1/16), QR on Q1's emitter node and QB at the centre tap of band 2's own
R_delta string (2 x 80 ohm). Band 2's own I_delta (37 uA) enters the top of the string and a
matched NMOS sink leaves its foot, so Q1's base current, fed from QB's node through a 2 nH coil,
crosses no part of the string. The loop holds Q1's gm at 16/R_delta_hb, about 100 mS at tt. The
input is a shunt resonator on the RFIN_HB pad (6.07 nH, 0.29 pF and the pad) and the series
resonance of Lb (1.53 nH), Cdc_hb (0.49 pF) and the base. The output is Ld_hb (2.91 nH), Cout_hb
(0.1 pF), 4.6 ohm in series and 280 ohm at the pad.

The figures are from the CI run at a041c6c (`.ci/run` on a clean clone with an empty HOME), benches
rf_hb, margin_hb and cal, at the four corners, calibrated, on the schematic of band 2's blocks (band 2's core is not drawn yet) with
band 1's extracted core in place and powered down.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Code (rf_hb)
     - 24
     - 52
     - 27
     - 6
   * - Code (cal)
     - 24
     - 51
     - 26
     - 5
   * - Codes at VREF -1 %, +1 %
     - 26, 24
     - 54, 51
     - 28, 25
     - 7, 5
   * - NF max, 6 to 8 GHz (dB)
     - 1.87
     - 2.58
     - 1.91
     - 1.35
   * - S11 max (dB)
     - -10.12
     - -9.98
     - -10.43
     - -9.76
   * - S21 min (dB)
     - 12.11
     - 11.07
     - 11.23
     - 12.48
   * - S21 ripple (dB)
     - 2.40
     - 2.66
     - 2.79
     - 2.74
   * - S21 at 7 GHz, calibrated (dB)
     - 14.26
     - 13.25
     - 13.58
     - 15.17
   * - S21 at 7 GHz, reset code (dB)
     - 14.65
     - 12.34
     - 13.85
     - 16.42
   * - S21 at 5.5 GHz (dB)
     - 10.32
     - 10.82
     - 10.61
     - 9.45
   * - S22 max (dB)
     - -8.73
     - -8.25
     - -7.43
     - -9.11
   * - mu min, 0.1 to 30 GHz
     - 1.027
     - 1.025
     - 1.025
     - 1.030
   * - R_in at Q1's base, 7 GHz (ohm)
     - 39.2
     - 37.7
     - 38.4
     - 39.2
   * - R_in, VSS_RF 0.08 / 0.12 nH (ohm)
     - 37.4, 41.1
     - 35.9, 39.5
     - 36.5, 40.2
     - 37.4, 40.9
   * - Q1 current (mA)
     - 2.84
     - 3.19
     - 2.23
     - 2.63
   * - gm error (%)
     - -1.67
     - +0.04
     - +0.57
     - -0.88
   * - Base choke's NF cost (dB)
     - 0.130
     - 0.115
     - 0.096
     - 0.140
   * - Settling of band 2 (cycles)
     - 67
     - 67
     - 67
     - 67
   * - Band switch (ns)
     - 259
     - 259
     - 259
     - 259
   * - Supply current, band 2 chosen (mA)
     - 4.05
     - 4.17
     - 3.11
     - 4.06
   * - Gain of band 2's bursts at 7 GHz (dB)
     - 13.90
     - 12.86
     - 13.16
     - 14.67
   * - cpu_s of rf_hb
     - 290
     - 273
     - 287
     - 336

.. image:: rf_hb_corners.png

The S-parameter and NF curves of band 2 are from the rf_hb folders of the same run.

The spread of band 2's S21 at 7 GHz over the four corners is 1.92 dB calibrated and
4.08 dB at the reset code. The gm error moves with the supply and temperature, from
-1.67 % at tt to +0.57 % at ss_cold, because QB's node and Q1's emitter node move with QR's
base current and its chord step, and npn13G2's self-heating bends QR's chord at -20 C
(doc/failures.rst). Band 2's rounding leg is a whole step, which centres that spread. Band 2's
aims are printed at every corner and gate nothing. Bench cal's whole loop and bench rf_hb's search
differ by at most 1 step in band 2's code.

Of the aims, NF (3 dB), ripple (3 dB) and the base feed's NF cost (0.2 dB) are met. S21 (13 dB,
11.07 dB at ss_hot), S11 (-10 dB, -9.76 dB at ff_cold), the rejection at 5.5 GHz (6 dB,
0.25 dB at ss_hot), R_in of 40 to 50 ohm over the VSS_RF wire (35.9 ohm at ss_hot), the gm error
within 1 % and the supply current with band 2 chosen (4.05 mA at tt against 4 mA) are missed,
each listed in signoff/pending. Every row of band 2 is met.

Replica mismatch
----------------

``make mismatch`` runs benches rf and rf_hb at tt with 24 fixed-seed mismatch samples each (seeds
1 to 24) through mismatch/incalna.toml, which CI does not run. The run below was made on the
netlists of commit a518fb7 (band 1's extracted core, the other blocks schematic), before band 2's
dump node, its 64u base switches, bias_dac's 16-unit reference and the trials' integrators, and
has not been repeated since.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure, 24 samples
     - Band 1 (rf)
     - Band 2 (rf_hb, 23 samples)
     - Without mismatch (band 1, band 2)
   * - Code
     - 9 to 13
     - 10 to 41
     - 11, 25
   * - gm error, mean and sigma
     - +0.50 %, 1.93 %
     - +0.21 %, 7.85 %
     - +0.12 %, -0.71 %
   * - gm error, least and greatest
     - -4.76 to +3.30 %
     - -15.75 to +22.20 %
     - 
   * - R_in at the input device, least to greatest (sigma)
     - 27.33 to 28.18 ohm (0.22)
     - 37.79 to 42.21 ohm (1.10)
     - 27.90, 39.33 ohm
   * - S21 worst in band, least to greatest (sigma)
     - 12.33 to 12.76 dB (0.11)
     - 11.41 to 13.20 dB (0.39)
     - 12.59, 12.15 dB

Band 2's sample 4 stopped in its first trial on "timestep too small" in one of Q1's instances,
so ``make mismatch`` fails and band 2's column holds the other 23. By hand from the kit's
coefficients, band 1's spread comes mostly from MR (2.49 % with 2 fingers, 1.76 % with the 4 now
drawn), the DAC step (0.63 %), M1's own draw (0.44 %) and the comparator's pair (0.41 %). With the
2-finger replica the same run gave sigma 2.69 %. Band 2's held difference per per cent of gm is a
quarter of band 1's, so the comparator and the copies into RD weigh four times as much. Its terms
are not yet named, and the row stays in signoff/pending. R_in and S21 hold their rows in every
sample that ran. The gm error leaves +-2 % in 7 of band 1's 24 samples and in 18 of band 2's 23.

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
     - -8.72 to -7.85 dB by corner
     - The output's real part comes from the 215 ohm on the pad, and a lower one takes S21 under
       its 12 dB aim. Four attempts are recorded in failures.rst, and the row stays in
       signoff/pending.
   * - Input P1dB at 4 GHz (aim, stretch)
     - >= -12 dBm
     - -12.86 dBm at tt, -14.63 dBm at ff_cold, -11.31 and -11.44 dBm at the slow corners
     - The output compresses near 0 dBm under the 1.2 V supply, so the input point falls with
       the gain. A record out of CI (``make records``).
   * - S11 with M1 and M2 as one multi-finger device, pre_layout=0 (stretch)
     - <= -7 dB
     - -6.69 dB at tt, -6.25 dB at ss_hot
     - That form under-counts M1's gate capacitance by a third. It is not the signed-off form.
       A record out of CI (``make records``).

Layout
------

.. image:: lna_core_layout.png

The drawn core is made by layout/lna_core.py (``make gds``, picture by ``make layout-png``). In the
lna_core run it has zero DRC errors and matches its schematic in LVS. Its extracted wiring is
22.7 fF on G, 11.1 fF on S, 18.5 fF on X and 9.8 fF on D. M1's 64 fingers and the replica's four
share one diffusion row, with the replica's four fingers at its centre, and the mirror diode has an
island of its own beside the cascode row.

.. image:: gm_sensor_layout.png

The gm sensor is drawn by layout/gm_sensor.py (``make gds``, picture by ``make sensor-png``) in
216.2 x 86.2 um. The I_delta source and its three copies into RD are 39 composite columns in one
row, a common-centroid order mirrored about a centre column of the source, with two dummy columns
at each end. R_delta's halves are two 4 um strips each, ordered A B B A between dummies, and R_L
and the upper leg of VM's divider stand side by side between dummies. The hold switches stand
right under their capacitors, so the held nodes' tracks are a few um long, and no hold's own gate
line runs along it. In the CI run at a041c6c its own row, the held
difference per per cent of gm on its extraction, reads 2.24 mV at ss_cold at least, against 2 mV,
with 1218 fF of extracted wiring.

.. image:: strongarm_layout.png

The comparator is drawn by layout/strongarm.py (``make gds``, picture by ``make comparator-png``)
in 36.4 x 31.6 um, symmetric about its vertical axis. The input pair's eight two-finger cells run
A B B A B A A B with a dummy at each end, an order with a common centroid that the mirror turns
into its complement, as it turns DP into DN. The latch pairs and the precharge devices are
mirrored halves, the tail and the clock driver sit on the axis, and the buffers, the NAND latch
and the output buffer stand in two wings with their equal loads. In the CI run at a041c6c its own
row resolves 1 mV of either sign within 4.92 ns at ss_hot, against 20 ns, with 119.5 fF of
extracted wiring.

Both blocks have their own configurations, signoff/gm_sensor.toml and signoff/strongarm.toml, of
kind analog, whose runs require zero DRC errors in the kit's deck, an LVS match and the block's
row on its extraction, and signoff/incalna.toml simulates both from their extractions (Magic,
capacitance only). The DAC arrays, the bias mirror and band 2's core are not drawn yet, and are
simulated from their schematics with estimated wire loads.
