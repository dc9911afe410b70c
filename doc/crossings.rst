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

The table is the output of ``make crossings`` run at commit 714ed47, with the core simulated from
its extraction, pasted unchanged (the run was made with edits to the documents only, hence
"dirty"). Run the target again and replace it after any change to the circuit or the benches.

.. code-block:: text

   Run at commit 714ed47-dirty.

=====================  ======  ========  ============  ==========  ==========  ===========
Figure                 Unit    Limit     ss_cold_high  ff_hot_low  ss_hot_bcs  ff_cold_wcs
=====================  ======  ========  ============  ==========  ==========  ===========
Code (rf)                                13 (01101)    12 (01100)  27 (11011)  4 (00100)
RD least               V                 0.8717        0.7792      0.8549      0.7489
RD most                V                 0.9021        0.8173      0.8874      0.8571
gm error               %       ≥ -2 ≤ 2  1             1.06        0.374       1.29
NF worst               dB      ≤ 5       1.714         2.401       2.405       1.737
S11 worst              dB      ≤ -7      -8.13         -8.761      -8.702      -8.617
S21 worst              dB      ≥ 10      10.94         11.19       11.46       10.68
mu least                       ≥ 1       1.046         1.0552      1.0552      1.046
Gate input resistance  ohm     ≤ 50      42.36         47.27       47.35       41.85
Settling               cycles  ≤ 48      35            30          34          35
IDD                    mA      ≤ 9 (tt)  6.051         10.01       10.36       6.468
Code (cal)                               12 (01100)    11 (01011)  25 (11001)  4 (00100)
Tone gain at 4 GHz     dB      ≥ 10      14.22         14.44       14.72       14.09
Code, VREF 1 % low                       13 (01101)    12 (01100)  28 (11100)  4 (00100)
Code, VREF 1 % high                      12 (01100)    12 (01100)  27 (11011)  4 (00100)
Code margin            steps   ≥ 2       12            12          3           4
=====================  ======  ========  ============  ==========  ==========  ===========

0 misses, 0 failures.

Every run finished and nothing missed. The gm error stays within 0.37 to 1.29 %, the least S21
margin is 0.68 dB at ff_cold_wcs, and the gate's input resistance stays at or below 47.4 ohm.
With VREF 1 % off either way the code keeps three steps below the top of the DAC at ss_hot_bcs
and four above the bottom at ff_cold_wcs.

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
