Range crossings
===============

The four sign-off corners move process, supply, temperature and the passives together, in the
directions that the specification pairs. A crossing takes the ends of those ranges in the
combinations the corners leave out, such as slow transistors with fast passives or the slow
process at high supply. Before the corners count as closed we run the shortest benches of every
block once at each crossing, outside CI.

Corners
-------

The crossings are added to the locked corners by crossings/incalna.toml, which includes the sign-off
configuration. It lives outside signoff/, so CI never runs it.

============  =======  ======  ===========  =============
Corner        Process  VDD     Temperature  res, cap, hbt
============  =======  ======  ===========  =============
ss_cold_high  ss       1.26 V  -20 C        wcs
ff_hot_low    ff       1.14 V  85 C         bcs
ss_hot_bcs    ss       1.14 V  85 C         bcs
ff_cold_wcs   ff       1.26 V  -20 C        wcs
============  =======  ======  ===========  =============

Running them
------------

``make crossings`` runs bench rf, bench cal (without mismatch) and bench margin at each crossing in
turn, one ngspice at a time, which takes about 16 minutes. Every ``signoff sim`` empties its own folder,
so the target keeps each run's output in build/crossings/BENCH_CORNER.log and copies its run folder
to build/crossings/runs/BENCH_CORNER. incalna/crossings.py then writes the table below to
build/crossings/crossings.rst and prints it.

A cell reads MISS where a figure breaks its limit. IDD is judged by the specification at the
typical corner alone, so its limit is shown and never marked here. Misses alone leave the target
passing. A run that failed or never finished, a figure the run did not print, and a figure line
that cannot be read are failures: the table is still written, the cell names the fault, and the
target exits non-zero. Note that ``signoff sim`` also exits 1 when a row misses, so a non-zero exit
fails the run only when no missed row appears in its output.

Results
-------

The table is the output of ``make crossings`` run at commit b3ed84b, with the pad frame in every
bench and the core simulated from its extraction, pasted unchanged. The commits after it changed
the model, the benches p1db and forms and the planted faults, and none of the decks or netlists
that this table runs. Run the target again and replace it after any change to the circuit or the
benches.

.. code-block:: text

   Run at commit b3ed84b.

=====================  ======  ========  ============  ==========  ==========  ===========
Figure                 Unit    Limit     ss_cold_high  ff_hot_low  ss_hot_bcs  ff_cold_wcs
=====================  ======  ========  ============  ==========  ==========  ===========
Code (rf)                                12 (01100)    12 (01100)  27 (11011)  4 (00100)
RD least               V                 0.8717        0.7753      0.853       0.7434
RD most                V                 0.9009        0.8125      0.8856      0.8528
gm error               %       ≥ -2 ≤ 2  -0.912        1.98        1.2         1.88
NF worst               dB      ≤ 5       1.943         2.683       2.702       1.926
S11 worst              dB      ≤ -7      -9.764        -9.756      -10.28      -9.637
S21 worst              dB      ≥ 10      12.28         12.8        12.77       12.2
mu least                       ≥ 1       1.0533        1.0658      1.064       1.0559
Gate input resistance  ohm     ≤ 50      27.89         26.41       27.1        27.4
Settling               cycles  ≤ 48      35            30          35          35
IDD                    mA      ≤ 9 (tt)  6.061         10.08       10.17       6.492
Code (cal)                               12 (01100)    11 (01011)  24 (11000)  4 (00100)
Tone gain at 4 GHz     dB      ≥ 10      14.21         14.83       15.02       14.15
Code, VREF 1 % low                       13 (01101)    12 (01100)  27 (11011)  4 (00100)
Code, VREF 1 % high                      12 (01100)    11 (01011)  26 (11010)  3 (00011)
Code margin            steps   ≥ 2       12            11          4           3
=====================  ======  ========  ============  ==========  ==========  ===========

Every run finished and nothing missed. S21 keeps at least 12.2 dB and S11 -9.6 dB or better at
every crossing, and the gate's input resistance stays near 27 ohm. The code keeps three steps
above the bottom of the DAC at ff_cold_wcs and four below the top at ss_hot_bcs with VREF 1 % off
either way.

The gm error is the thinnest figure here: +1.98 % at ff_hot_low and +1.88 % at ff_cold_wcs,
against +1.06 and +1.29 % before the matching networks were retuned. The held code is the same at
ff_hot_low, so the shift comes from the operating point rather than the search. One likely part is
that Ld went from 4.5 to 3.0 nH, whose lower DC resistance lifts D, and with it X, by about 28 mV
at tt and more at the fast crossings, while the replica's drain XR stays at RD. No run has
separated it yet. The corners read +0.12 to +0.72 % in the CI run at f5d64c4, so the row holds
there with margin, and we keep the crossings on watch (design review P3).

Where the trim search and the logic differ by one or two codes, a bit was decided within a few
millivolts of the threshold. The two benches start each comparison from different states: the
trim search from an operating point at the previous code, the logic from the comparison before.

Earlier misses
--------------

The first run, at commit 2c309d0 on the schematic core, missed twice, and both were mended:

- The gate's input resistance read 52.4 ohm at ff_hot_low and 52.9 ohm at ss_hot_bcs. Both have
  bcs passives, so the loop's gm target is about 70 mS there. The coils were retuned on the drawn
  core with Ls at 0.26 nH, and the same crossings now read 46.0 and 46.4 ohm.
- At ss_hot_bcs the trim search railed at 11111 and the logic stopped at 11101, because slow
  transistors at 85 C with the bcs target ask for the most current of any case. The DAC's fixed
  legs grew from 2 to 4 units, and the code now lands at 29 and 27.

The run at 2802cb7, before the replica was matched to M1, read a gm error of -4.15 to -4.51 %
at the four crossings and the code 29 at ss_hot_bcs. A run at 102d922, with the larger DAC unit
and I_delta still at 8 units, read +3.59 % at ff_hot_low and +2.56 % at ss_hot_bcs, because the
I_delta copies into RD ran 3 % high there (doc/failures.rst). I_delta now has 7 units.

IDD is 10.0 to 10.4 mA at both hot crossings. It is held to 9 mA only at the typical corner, but it
shows the current that the bcs target asks for.
