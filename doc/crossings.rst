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

The table is the output of ``make crossings`` at commit 2c309d0, pasted unchanged. Run the target
again and replace it after any change to the circuit or the benches.

=====================  ======  ========  ============  ==========  ==========  ===========
Figure                 Unit    Limit     ss_cold_high  ff_hot_low  ss_hot_bcs  ff_cold_wcs
=====================  ======  ========  ============  ==========  ==========  ===========
Code (rf)                                17 (10001)    15 (01111)  31 (11111)  7 (00111)
RD least               V                 0.8812        0.7509      0.8377      0.7547
RD most                V                 0.9104        0.7996      0.8842      0.8321
gm error               %                 -3.57         -4.62       -4.31       -3.91
NF worst               dB      ≤ 5       1.662         2.252       2.235       1.708
S11 worst              dB      ≤ -7      -7.893        -8.377      -8.844      -8.005
S21 worst              dB      ≥ 10      11.12         11.4        11.81       10.7
mu least                       ≥ 1       1.046         1.0552      1.0552      1.046
Gate input resistance  ohm     ≤ 50      45.86         52.44 MISS  52.94 MISS  44.83
Settling               cycles  ≤ 48      35            35          35          35
IDD                    mA      ≤ 9 (tt)  5.606         9.376       9.435       5.934
Code (cal)                               16 (10000)    15 (01111)  29 (11101)  7 (00111)
Tone gain at 4 GHz     dB      ≥ 10      14.55         14.96       15.29       14.27
=====================  ======  ========  ============  ==========  ==========  ===========

Every run finished. NF, S11, S21, mu, settling and the tone gain hold at all four crossings. The
least S21 margin is 0.7 dB, at ff_cold_wcs.

What missed
-----------

- The gate's input resistance is 52.4 ohm at ff_hot_low and 52.9 ohm at ss_hot_bcs, against
  50 ohm. Both crossings have bcs passives, and the loop holds gm at 32/R_delta, so the low rppd
  raises the gm target to 70.3 mS from the 58.7 mS of the two wcs crossings. R_in_eq follows gm
  with Ls fixed at 0.28 nH plus the VSS_RF bond wire. These runs cannot separate the res corner
  from temperature, because both hot crossings are also the bcs ones. rppd moves only about 1.8 %
  over temperature against 10 % for the res corner, so the res corner is the likely cause. A
  smaller Ls, with Lg retuned, is the remedy.
- At ss_hot_bcs the rf bench's trim search ended at the rail, 11111. The comparator stayed low at
  every trial, and at 11111 RD's two levels were 0.8842 V and 0.8837 V, so the target lies at the
  top of the DAC's range (slow transistors at 85 C asked for the most current of any crossing). The
  cal bench, with the logic in the loop, stopped at 11101 there, two codes lower. M1's gm
  still sat 4.3 % under its target, in line with the other crossings, so the range just reaches
  the target but leaves no margin for mismatch.
- IDD is 9.4 mA at both hot crossings. It is not a limit there, but it shows the current that
  the bcs target asks for.
