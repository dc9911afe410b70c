Design review
=============

The plan was reviewed before design work by reading it against the specification and the kit's
model files, and by hand calculation. A second reading of the plan added the package ground case
(C1). The first cut was then read and re-run, and the plans for the drawn core, the model and the
logic reviewed, which gave R11 to R17. The built IP was read and re-run as a whole, which gave
R18 to R24. The plan of the second band was reviewed before any design work, which gave R25 to
R29, and the repaired rows were read and re-run under mismatch, which gave R30. Each finding below
names the case that fails, how much it matters, what we changed and the run or test that now shows
it. R15 and R16 belong to the model. Our own runs with the pad frame added P1 to P3, those of
the second band P4 to P7, and the sleep mode and the drawn sensor and comparator P8 to P13.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lg sized on Cgs alone while Cdc sits in series: the input resonates high with a loaded Q
       near 0.95, and S11 at 3 GHz is worse than -7 dB.
     - blocks S11
     - Loaded Q and Lg are computed on Cgs in series with Cdc at the slow corner, Cdc at least
       10 Cgs. The kit's Cgd adds a Miller part, so Lg and Ls come from an S-parameter search
       around the sizing script's values, with M1 at 256 um.
     - Row s11 at every corner (bench rf), test_sizing loaded-Q case.
   * - R2
     - The four sizing bounds have no common solution: with the simplified R_opt,
       R_in_eq/R_opt is at least 1.15 once the bandwidth bound holds.
     - margin
     - incalna/sizing.py prints every bound with its margin. The bandwidth bound, R_in_eq <= Rs
       and the loaded-Q limit bind. R_in_eq <= R_opt is printed as a margin.
     - tests/test_sizing.py known-answer cases.
   * - R3
     - The replica drain ran from 0.2 V to 1.03 V over corners, so MR went into triode or the
       injected current copy lost its ratio.
     - blocks calibration
     - MRC holds MR's drain at M1's drain voltage. ISUB removes the replica's DC current, and R_L
       returns RD to the mid-rail node VM.
     - Bench rf prints rd_min_v and rd_max_v of every comparison at every corner.
   * - R4
     - The DAC span of the plan was 2.55:1 against a 3.6 to 8.3 mA need, so the code railed at
       crossings.
     - blocks rows at crossings
     - Span of about 4:1 on M1's current including the fixed leg and I_delta, with VREF - VGS
       near 0.2 V at tt.
     - Figure rf.code at every corner and cal.code in every mismatch sample.
   * - R5
     - The chord from BIAS to BIAS + dV measured gm 5 to 12 % above M1's operating point.
     - margin
     - The choke is fed from the midpoint of R_delta, so M1 sits at the centre of the chord.
     - Bench rf prints gm_error_pct at every corner.
   * - R6
     - Comparator kickback on a single floating input moved the decision by 10 to 30 mV.
     - blocks spread goal
     - Two equal track-and-holds, so kickback and switch charge are common mode. Five cycles a
       bit, 36 in all.
     - Rows settle and settle_mismatch, rf.gm_error_pct.
   * - R7
     - Verilator fires no edge at time zero, so a reset held low from t = 0 did not act until the
       first clock.
     - false claim
     - The co-simulation library is built with --x-initial-edge.
     - tests/test_cosim.py runs benches/cosim_noclock.sp and expects CODE = 10000.
   * - R8
     - A calibration transient capped at a 1 ps step would take 30 to 60 minutes a run.
     - blocks CI by time-out
     - benches/cal.sp uses a 0.5 ns TSTEP and lets truncation error and breakpoints set the
       steps. The tone runs only for the last 20 ns.
     - Figure cal.cpu_s.
   * - R9
     - S21 at the 5 GHz edge was thinner than budgeted.
     - margin
     - Drain resonance placed high in the band, gm raised within the current row if short.
     - Row s21 at every corner.
   * - R10
     - The calibrated spread budget left out the rppd target (+-10 %) and Cout's MIM corner.
     - margin
     - Budget of 1.5 dB naming both terms. The limit of 2 dB is unchanged.
     - Goal s21_spread_db.
   * - C1
     - RFIN and RFOUT refer to board ground, so the VSS downbonds sat in series with Ls. With
       1 nH there S11 is near -6 dB at resonance, and a bench with an ideal VSS passes every row.
       Simulated, the shared wire also coupled the output return into the input loop: the design
       held only from 0.08 to 0.10 nH, with mu at 0.877 for 0.12 nH at ff_cold.
     - blocks S11, S21 and stability
     - Board ground is the RF reference. Ls and the core return through their own pad, VSS_RF,
       whose 0.1 nH of downbonds count as part of Ls in sizing and are in every rf and cal run
       (benches/package.spice). VSS carries the rest, with 0.08 to 0.12 nH allowed.
     - Benches rf_vss_low and rf_vss_high with rows s11_vss_low, s21_vss_high and
       stability_vss_high at every corner.
   * - R11
     - The input resistance that the calibration is for was never shown. With Lg, its damping and
       Cdc taken off, 45 to 53 ohm was left at M1's gate, the most at ff_cold, where the loop's
       target is about 72 mS.
     - blocks own row, false claim
     - Bench rf prints r_in_eq_ohm (and r_in_eq_uncal_ohm at the reset code), and a row of our
       own holds it at 50 ohm or less. The coils were retuned on the extracted core (Ls coil
       0.26 nH, Lg 3.65 nH). incalna/sizing.py derives W, Ls and Lg from the bounds and prints
       its R_in_eq beside the circuit's.
     - Row r_in_eq at every corner (bench rf, extracted core), row r_in_core of
       signoff/lna_core.toml, tests/test_sizing.py.
   * - R12
     - The gain peaked near 2.9 GHz, below the band, and fell 6.6 to 7.2 dB across it. S22 was
       -2.2 dB, and S21 and S22 trade on a shunt-inductor output.
     - margin, blocks stretch row s22
     - Drain resonance moved to the band's lower edge (3.05 GHz) with 1.7 kohm rppd across Ld.
       S21 on the schematic is 11.6 dB or more. S22 stays listed with its best figure after
       three recorded attempts.
     - Rows s21 and s22 at every corner, figures rf.s21_ripple_db and rf.s21_2g4_db.
   * - R13
     - The schematic left 0.76 dB of S11 and 0.96 dB of S21 margin, and the drawn core adds
       capacitance at G, S, X and D.
     - margin
     - The core was redrawn with each strip contacted only over its own part of the finger,
       which cut its wiring from 152 to 64 fF, and the coils outside the core were retuned on
       the extraction. Only the wire loads that the extraction covers were taken off.
     - Rows nf, s11, s21, stability and r_in_eq on the extracted core at every corner.
   * - R14
     - The comparator's kick drops both holds by about 0.2 V and shrinks the held difference by
       about 30 %.
     - watch
     - None. The decision stays right, and gate-capacitance mismatch of the input pair is in the
       mismatch run.
     - Row settle_mismatch, cal.code in each sample (11 to 14 at tt).
   * - R15
     - A model without the cascode node X reads 1.9 to 2.6 dB high at 4 GHz.
     - blocks row model
     - The model holds X with M2's gm and gds and the capacitance at X, and CAS with its
       decoupling. It reads 0.21 to 0.28 dB high.
     - Row model at every corner, bench model (``signoff run signoff/incalna.toml`` at 407e42d:
       0.21 to 0.28 dB).
   * - R16
     - A circuit fault cannot move s21_error_db, because the model is fitted again from the same
       operating point.
     - blocks the fault requirement
     - The model prints its own in-band S21 minimum, held by a row of our own, and the fault is
       aimed at that row.
     - The [[fault]] of tests/faults/cout_digit_dropped.patch on row model_s21_min (see P1; the
       long R_delta of the first entry is no longer caught with the pad frame).
   * - R17
     - A substrate-tie ring with one side missing still leaves every N+ area within about 15 um
       of a tie, so that fault fails nothing.
     - blocks the layout fault
     - The fault cuts the ring back to one short side, which the kit's deck fails on LU.b, and
       a test runs our own LU.b script on the same GDS.
     - The [[fault]] of signoff/lna_core.toml, tests/test_core_layout.py.
   * - R18
     - The settling rows could not fail: the figure was the time from PGOOD to DONE, which
       sar_logic raises on the 35th edge whatever CMP says, so a railed code read 35 too.
     - blocks rows settle and settle_mismatch
     - Settling is read from the code pins and M1's current (incalna/settling.py). A code on a
       rail, or no DONE, reads the run's length of 51 cycles. The comparator-swap fault has a
       second entry aimed at row settle.
     - Rows settle and settle_mismatch, the [[fault]] comparator_swap_settle,
       tests/test_settling.py.
   * - R19
     - ``make`` stopped on a clean clone, because signoff needs the compiled model and only
       ``make test`` built it. CI ran only ``make test``.
     - blocks the two-command set-up
     - Target table depends on the model and the core's GDS, and .ci/run runs ``make`` and then
       ``make test``.
     - .ci/run on a clean clone.
   * - R20
     - No RF pads, ESD or bond wires. With a 1 nH RF wire, a 50 fF pad and the kit's ESD diodes
       S11 reads -6.4 dB at ss_hot and ff_cold.
     - blocks a product, costs row s11
     - Every RF bench carries the pad frame: 1 nH RF bond wires with their loss, 50 fF pads with
       the kit's diodevdd_2kv and diodevss_2kv (rf_pad), the nmoscl_2 clamp and anti-parallel
       diodes between VSS and VSS_RF (esd_clamp). The wire, the pad and a shunt resonator on it
       are the outer section of a two-section input network, and Lg is now 3.63 nH.
     - Rows nf, s11, s21 and stability with the pad frame, and rows s11_wire_low,
       s21_wire_low, stability_wire_low, s11_wire_high, s21_wire_high and stability_wire_high
       with 0.8 and 1.2 nH wires (benches rf, rf_wire_low, rf_wire_high).
   * - R21
     - M1's capacitance differs by a third between the kit's model forms, and the extracted core
       in RF mode reads S11 -4.93 dB at ss_hot, against 0.65 dB of S11 margin.
     - margin
     - Rows stay on the extraction's single fingers in rfmode=0. Bench forms prints NF, S11 and
       S21 at tt and ss_hot with M1 and M2 as one multi-finger device with pre_layout=0 and as
       single fingers in rfmode=1. The multi-finger form breaks row s11 (about -6.7 dB),
       because the kit divides the fringe term by the finger count; the RF form holds every row.
       The datasheet states the form signed off and the spread.
     - Bench forms and its printed rows, listed in signoff/pending where missed.
   * - R22
     - The replica was not matched to M1 at DC: M1's source 4.5 mV above VSS_RF on the coil, G
       0.9 mV under BIAS_MID across the choke, XR under X. gm_error_pct read -4.5 to -6.4 %.
     - margin
     - MR sits at the centre of M1's row on its source strips, MB over a 32-times copy of the
       coil's resistance, the choke is 4.9 kohm, and a half-step DAC leg after the search turns
       truncation into rounding. MRC stays an exact copy of M2, because a wider one moved the
       error away from zero (failures.rst). A row of our own holds the error within 2 %.
     - Row gm_error at every corner (bench rf), the core bench's replica_ratio, the [[fault]] of
       tests/faults/replica_source_to_ring.patch.
   * - R23
     - The gain peaks near 3.1 GHz and gives 2.4 GHz 2.3 to 2.8 dB more than 5 GHz. Nothing
       measures compression or a 2.4 GHz blocker.
     - margin
     - The two-section input and a low drain load without damping give a gain within 3 dB from 3
       to 5 GHz and 6 dB lower at 2.4 GHz, with S11 under -9 dB. Benches p1db and blocker print
       the 1 dB compression point and the gain lost under a -20 dBm blocker at 2.4 GHz.
     - Printed rows s11_aim, s21_aim, s21_ripple_aim, s21_2g4_rejection_aim, p1db and
       blocker_loss at every corner; doc/failures.rst for the fourth S22 attempt.
   * - R24
     - At the ss_hot_bcs crossing the code was 29 of 31, and VREF 11 mV low railed it.
     - watch
     - The DAC unit is 14 % larger, so the codes keep two steps from either rail with VREF 1 %
       off. Bench margin runs the trim search at 0.594 and 0.606 V.
     - Row code_margin at every corner, the [[fault]] comparator_swap_margin, the margin row
       of doc/crossings.rst.
   * - P1
     - With the pad frame's higher gain, R_delta's halves drawn long (gm target down by a third)
       left the model's in-band S21 at 9.945 dB at ss_cold and 10.04 dB at ss_hot, caught by
       0.055 dB at one corner. Halving the target still left 9.80 dB, because the DAC's fixed
       legs keep M1 near 3 mA at code 00000.
     - blocks the fault requirement
     - The model's gain row takes a slip that it sees directly, Cout drawn 6.85 um for 16.85 um.
       The halved R_delta is aimed at row code_margin, which it rails.
     - The [[fault]] entries of tests/faults/cout_digit_dropped.patch and
       tests/faults/r_delta_narrow.patch.
   * - P2
     - With the shunt parts of both pads returning through the one VSS wire, the model with VDD
       and VSS at AC ground read 0.98 dB above the transistors at tt, against the 1 dB row.
     - blocks row model
     - The model holds the package's VDD and VSS wires and the die's decoupling, each read from
       the netlists.
     - Row model at every corner, tests/test_model.py.
   * - P3
     - The gm error at the fast crossings reads +1.98 % (ff_hot_low) and +1.88 % (ff_cold_wcs)
       with the retuned networks, against +1.06 and +1.29 % before.
     - watch
     - None yet. The corners hold the row with margin, and the crossings are run again after any
       change to the circuit.
     - doc/crossings.rst.
   * - R25
     - A resistor copy in QR's base divides the chord by r_pi/(r_pi + N·Rb): with Q1 fed
       through 2 kohm and QR through 32 kohm the gm error read +11 to +54 %, and the 2 kohm
       feed alone cost 0.17 to 0.29 dB of NF.
     - blocks gm_error_hb
     - No copy. Q1's base is fed from QB's node through a 2 nH lumped coil (XLCH, 5 ohm), so
       Q1's base current drops under 0.06 mV. The choke's noise is counted in NF.
     - Row gm_error_hb at every corner and the printed nf_hb_choke_cost_db (bench rf_hb).
   * - R26
     - Q1's base current crossing the lower half of the R_delta string shrinks the chord by
       IB/(2 I_delta), +12 % of gm at ss_hot.
     - blocks gm_error_hb
     - QB sits at the centre tap, band 2's I_delta is pushed into the top and a matched NMOS
       sink pulls it from the foot, and Q1 is fed from QB's node. The sink sees the source's
       headroom and a drain near the foot's level, so the two agree within 3 %.
     - Row gm_error_hb at ss_hot, the [[fault]] of tests/faults/base_choke_from_string_foot.patch.
   * - R27
     - The shared I_delta source's 0.2 V level shift leaves no headroom on a string a VBE up,
       +10 % of gm at ss_cold.
     - blocks gm_error_hb
     - Band 2 has its own source into the top of its string, with no resistor, and its copy into
       RD sees the same headroom.
     - Row gm_error_hb at ss_cold.
   * - R28
     - One DAC for both bands would leave M1 unbiased during band 2's search and read settle near
       69 cycles.
     - blocks settle
     - Each band has its own array and I_delta on the shared reference line. Band 1's code, its
       half-step leg and MR's power-down take their final state at edge 35, where band 1's
       search ends, and band 2 is searched from edge 37.
     - Rows settle, settle_mismatch and settle_hb (bench cal).
   * - R29
     - Band 1's unit moves an HBT's gm by 4 to 6 % a step.
     - costs gm_error_hb
     - Band 2's array has a step of 0.225 of band 1's unit over six bits with a fixed leg of 47
       steps and a half-step rounding leg, so a step moves Q1's gm by 1.0 to 1.9 %.
     - Rows gm_error_hb and code_margin_hb at every corner (benches rf_hb, margin_hb).
   * - R30
     - Over 24 mismatch samples at tt band 1's gm error spread from -4.2 to +4.4 % against a
       row of +-2 % at the corners.
     - watch
     - `make mismatch` runs benches rf and rf_hb at tt with 24 fixed seeds. By hand from the
       kit's coefficients MR leads (2.49 %), then the DAC step (0.63 %), M1's own draw (0.44 %)
       and the comparator pair (0.41 %). MR is now 4 fingers (1/16 of M1) with MRC 2 fingers,
       ISUB and both copies into RD doubled and R_L and VM's divider halved. Sigma fell from
       2.69 to 2.09 %, 1.93 % with band 2 present, against the 1.5 % aim (doc/failures.rst).
     - `make mismatch` and its record in doc/datasheet.rst.
   * - P4
     - With a 10 mV chord the replica's chord read 3 % above Q1's gm at its centre at
       ff_cold, three times the exponential's sinh(x)/x, because self-heating bends the replica's
       curve. Q1's gm error read -2.2 %.
     - margin
     - The chord is now 6 mV (I_delta 37 uA). The held difference per per cent of gm falls to
       about 0.8 mV at the holds, so the comparator's offset weighs more under mismatch.
     - Row gm_error_hb at ff_cold; doc/failures.rst.
   * - P5
     - Band 2's gm error moves with the supply and temperature, from -1.3 % at ff_cold to +2.6 %
       at ss_hot (CI at e62cfc8), against the row's 2 % and the aim of +-1 %.
     - blocks gm_error_hb at ss_hot
     - QR's base switches are 64u, a quarter of the drop whose difference between the two phases
       narrowed the chord by 0.8 % at ss_hot. QB's node moving with QR's base current (0.4 %) and
       the emitter node moving with QR's step (0.3 %) are left. ``signoff sim ... rf_hb`` then
       reads -1.65 to +1.42 %.
     - Row gm_error_hb and the printed aim gm_error_hb_aim at every corner; doc/failures.rst.

   * - P6
     - Under 23 fixed-seed mismatch samples at tt band 2's gm error spreads from -15.8 to +22.2 %
       (sigma 7.8 %), codes 10 to 41, while R_in at Q1's base (37.8 to 42.2 ohm) and S21
       (11.4 to 13.2 dB) hold. The 24th sample stopped in its first trial on "timestep too small"
       in one of Q1's instances.
     - blocks band 2's accuracy under mismatch
     - None yet. Band 2's held difference is about 0.8 mV at RD per per cent of gm, a quarter of
       band 1's after R_L was halved and I_delta_hb cut to 37 uA, so the comparator's offset and
       the copies' mismatch weigh four times as much. The terms are not yet named.
     - `make mismatch` (bench rf_hb), signoff/pending.
   * - P7
     - With band 2 built, band 2's power-down at DONE pulls VBP through the arrays' drains and
       holds M1 3.8 % high for three cycles at ss_hot, so row settle reads 68 cycles. Benches
       rf_wire_low and margin_hb stop at ss_cold on a time step too small in Q1.
     - blocks settle, code_margin_hb and the wire rows at ss_cold
     - Band 2's arrays steer to a dump node a VBE up (an npn13G2 diode), a powered-down band
       steers every source there, and bias_dac's reference is 16 units, so VBP recovers four
       times faster. A trim trial whose time step collapses in a Q1 instance runs again under the
       next of three integrators, and says so (doc/failures.rst).
     - Rows settle, settle_mismatch, code_margin_hb and s11_wire_low, s21_wire_low,
       stability_wire_low at ss_cold.
   * - P8
     - Sleep with only the cores' power-down: the DAC's reference (148 uA), VM's divider during a
       search (0.3 mA) and every PMOS source on VBP keep running, and a mirror node left to
       drift down through its diode keeps M1 in weak inversion for milliseconds.
     - blocks sleep_ua
     - EN switches XNREF's gate to VSS and pulls VBP to VDD, so every PMOS source of the IP is
       off. Each band's power-down NAND takes EN, so BIAS and VBB are held at VSS, and the
       sensor opens the divider's foot. The floor left at tt is mostly the kit's supply clamp.
       The fault dac_reference_on_in_sleep ties XNREF's gate to VREF again.
     - Row sleep_ua at tt and sleep_ua_corners printed at every corner (bench sleep); the fault.
   * - P9
     - Waking must not need the logic: a radio may stop the clock while the amplifier sleeps,
       and a wake that waited for a clock edge would never come.
     - blocks wake and wake_hb
     - EN reaches the analog blocks directly, and the logic only keeps the codes. The reference
       pulls the 30 pF gate line down in about 100 ns, and the chosen band's mirror node charges
       from its DAC.
     - Rows wake and wake_hb at every corner (bench sleep); the logic bench's wake cases with and
       without a clock, and ``make cosim-noclock``.
   * - P10
     - EN falling in the middle of a search leaves a bit half decided with the bias collapsing
       under it, and a PGOOD rise with EN low would calibrate a sleeping circuit.
     - blocks both codes
     - The sequencer parks in its settle step, keeps the codes and the bit under trial, and tries
       that bit again after an 8-cycle settle on either band once EN is high.
     - Bench logic's sleep cases in each step of both searches, at PGOOD's rise and while PGOOD is
       low; bench reset's EN checks.
   * - P11
     - On the first extraction of the drawn sensor THI ran beside HOLD_HI's stub and the held
       difference moved by 0.8 mV, one step of band 2's code at tt.
     - blocks gm_error_hb
     - The hold switches are drawn so that no gate line runs along its own hold (doc/failures.rst).
       The sensor's block row reads the held difference per per cent of gm on its extraction.
     - Row sensor_gain at every corner (signoff/gm_sensor.toml); row gm_error_hb.
   * - P12
     - The drawn comparator's OUTP carries a little more wiring than OUTN, and with 0.26 mV at
       its inputs in band 2's last trial at tt it kept its previous decision. Band 2's held
       difference is 0.8 mV per per cent of gm, so its loop landed a step low.
     - costs gm_error_hb
     - Band 2's rounding leg is a whole step instead of half of one, which centres the spread of
       Q1's gm error over the corners (doc/failures.rst). The comparator's own row shows that
       it resolves 1 mV either way within 20 ns from the opposite decision.
     - Rows gm_error_hb at every corner (bench rf_hb) and resolve (signoff/strongarm.toml).
   * - P13
     - Every node of the trim trials carried 1 Gohm to ground, which drained the 0.6 pF holds and
       the comparator's floating nodes, so HOLD_LO, held 200 ns longer, read 0.8 mV low on the
       schematic and 2.4 mV low with the comparator extracted.
     - blocks gm_error_hb (a bench error)
     - The trials' shunt is 100 Gohm, a hundredth of the drain, which still lets the operating
       point converge at -20 C.
     - Row gm_error_hb (bench rf_hb) beside the codes of bench cal.
   * - P14
     - Codes found at ss_cold and held at ss_hot: band 2's S21 misses its 10 dB row.
     - costs S21
     - README and the datasheet say to cycle PGOOD after a large change of temperature.
     - No bench holds codes across temperature.
