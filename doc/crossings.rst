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

``make crossings`` runs bench rf and then bench cal (without mismatch) at each crossing in turn,
one ngspice at a time, which takes about 8 minutes. Every ``signoff sim`` empties its own folder,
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

The table is the output of ``make crossings`` run at commit 2802cb7, with the core simulated from
its extraction, pasted unchanged. Run the target again and replace it after any change to the
circuit or the benches.

=====================  ======  ========  ============  ==========  ==========  ===========
Figure                 Unit    Limit     ss_cold_high  ff_hot_low  ss_hot_bcs  ff_cold_wcs
=====================  ======  ========  ============  ==========  ==========  ===========
Code (rf)                                15 (01111)    13 (01101)  29 (11101)  5 (00101)
RD least               V                 0.864         0.7595      0.8454      0.7465
RD most                V                 0.8995        0.7964      0.8864      0.837
gm error               %                 -4.15         -4.51       -4.24       -4.35
NF worst               dB      ≤ 5       1.644         2.17        2.163       1.672
S11 worst              dB      ≤ -7      -7.695        -8.627      -7.938      -8.289
S21 worst              dB      ≥ 10      10.71         11.09       11.41       10.43
mu least                       ≥ 1       1.046         1.0552      1.0552      1.046
Gate input resistance  ohm     ≤ 50      41.22         46.02       46.38       40.63
Settling               cycles  ≤ 48      35            35          35          35
IDD                    mA      ≤ 9 (tt)  5.636         9.434       9.488       5.97
Code (cal)                               14 (01110)    13 (01101)  27 (11011)  5 (00101)
Tone gain at 4 GHz     dB      ≥ 10      14.08         14.48       14.72       13.91
=====================  ======  ========  ============  ==========  ==========  ===========

Every run finished and nothing missed. The least S21 margin is 0.43 dB, at ff_cold_wcs, and the
gate's input resistance stays at or below 46.4 ohm. The code keeps two codes below the top of the
DAC at ss_hot_bcs (rf 29, cal 27) and five above the bottom at ff_cold_wcs.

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

IDD is 9.4 to 9.5 mA at both hot crossings. It is held to 9 mA only at the typical corner, but it
shows the current that the bcs target asks for.
