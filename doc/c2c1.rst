C2/C1 sweep
===========

The buffer is compensated through its pseudo-cascode. C1 runs from OUT to the first-stage output (gp)
and C2 from OUT to the low-impedance node inside the split PMOS mirror (pc), both cap_cmim. The
product has C2/C1 = 2 (C1 1.05 pF, C2 2.1 pF). This page records the sweep that tests that choice at
every corner.

What is held
------------

We hold C1 + C2 at 3.15 pF and move charge between the two. This follows section 3.3 of "A low-power
high-speed driving circuit for spatial light modulators" (Journal of Semiconductors 33(2), 2012). Its
analysis puts the dominant pole at the origin, so C1 no longer trades against a Miller pole, and it
lowers C1 to push the right-half-plane zero out while raising C2 to keep the sum. The paper reports the
best C2/C1 between 1.4 and 2.2 with the sum held. A fixed sum also keeps the MIM area of the core the
same, and the paper notes that the earlier pseudo-cascode design it builds on predicts a slew rate set
by that sum. Holding C1
instead would keep GBW but grow the area to 4.2 pF at C2/C1 = 3.

Each capacitor is a square cap_cmim sized from its area term (1.5 fF/um2), as in the product netlist,
so the copy at C2/C1 = 2 is the product buffer line for line.

How it runs
-----------

``make c2c1`` runs meas/sweeps/c2c1.py. For each ratio it writes a copy of ip/vdac_buffer.sp with the
two capacitors resized into build/sweeps/c2c1/, and runs ``signoff sim bench/sweeps/c2c1.toml loop
step`` at typ, slow_cold, slow_hot and fast_hot with that copy as the listed vdac_buffer cell. The
configuration sits outside signoff/ because CI runs every configuration there. Its corners and
[spice] options are those of signoff/vdac.toml and must be kept equal to them. The loop bench gives
the least phase margin over its six codes and the GBW at that code. The step bench (core driven
through the ladder, 2 pF) gives the 20 to 80 % slew rates and the full-scale settling to 0.5 LSB from
the code edge. The script then writes build/sweeps/c2c1/results.csv, and the same command with
``--plot`` draws the figure below and with ``--table`` prints the table. The whole sweep (7 ratios, 4
corners, 56 runs, 2 at a time) took 13.5 minutes.

Results
-------

All figures come from the schematic (no block is drawn), by ``make c2c1`` on the tree of this page.

=====  ===========  =========  ========  =========  ==================  ====================
C2/C1  C1, C2 (pF)  Corner     PM (deg)  GBW (MHz)  SR up, down (V/us)  Settle up, down (ns)
=====  ===========  =========  ========  =========  ==================  ====================
1.0    1.57, 1.57   typ        68.1      38.8       55.9, 44.5          34.3, 37.4
1.0    1.57, 1.57   slow_cold  67.7      41.8       50.0, 39.7          36.1, 40.1
1.0    1.57, 1.57   slow_hot   69.7      30.9       50.0, 40.3          40.5, 44.5
1.0    1.57, 1.57   fast_hot   67.0      40.5       62.8, 50.0          32.0, 34.2
1.4    1.31, 1.84   typ        71.7      48.1       61.6, 46.5          34.8, 38.5
1.4    1.31, 1.84   slow_cold  71.1      46.6       55.0, 41.2          36.7, 40.9
1.4    1.31, 1.84   slow_hot   73.5      33.7       55.1, 42.2          41.6, 45.7
1.4    1.31, 1.84   fast_hot   70.4      44.4       69.4, 52.4          32.6, 36.0
1.7    1.17, 1.98   typ        73.4      52.1       65.5, 47.8          35.1, 38.7
1.7    1.17, 1.98   slow_cold  73.1      50.3       58.4, 42.5          36.8, 41.3
1.7    1.17, 1.98   slow_hot   76.0      40.2       58.5, 43.5          42.5, 46.3
1.7    1.17, 1.98   fast_hot   72.1      54.2       73.8, 54.0          32.9, 36.5
2.0    1.05, 2.10   typ        74.6      56.5       68.9, 48.8          35.7, 38.8
2.0    1.05, 2.10   slow_cold  74.5      54.4       61.4, 43.7          37.4, 41.6
2.0    1.05, 2.10   slow_hot   77.6      43.3       61.6, 44.6          43.2, 47.1
2.0    1.05, 2.10   fast_hot   73.1      58.9       77.9, 55.5          33.2, 36.5
2.2    0.98, 2.17   typ        75.1      59.6       71.1, 49.5          36.3, 39.1
2.2    0.98, 2.17   slow_cold  75.2      57.3       63.3, 44.5          38.0, 41.8
2.2    0.98, 2.17   slow_hot   78.5      45.4       63.5, 45.2          43.5, 47.6
2.2    0.98, 2.17   fast_hot   73.4      62.2       80.3, 56.5          33.7, 36.5
2.5    0.90, 2.25   typ        75.3      64.8       74.2, 50.3          36.6, 40.9
2.5    0.90, 2.25   slow_cold  75.8      61.9       65.9, 45.5          38.3, 42.0
2.5    0.90, 2.25   slow_hot   79.5      48.9       66.1, 46.1          43.6, 48.0
2.5    0.90, 2.25   fast_hot   73.2      67.7       83.8, 58.0          34.6, 36.4
3.0    0.79, 2.36   typ        74.0      74.7       78.6, 51.5          36.5, 41.2
3.0    0.79, 2.36   slow_cold  75.5      70.7       69.9, 46.9          38.2, 41.8
3.0    0.79, 2.36   slow_hot   80.0      55.3       69.8, 47.4          44.0, 48.2
3.0    0.79, 2.36   fast_hot   71.1      78.3       89.0, 60.8          34.6, 36.7
=====  ===========  =========  ========  =========  ==================  ====================

.. figure:: c2c1.png

   Slower of the two full-scale settling times (left) and phase margin (right) against C2/C1, made by
   ``make c2c1`` from the same run.

Phase margin stays between 67.0 deg (C2/C1 = 1, fast_hot) and 80.0 deg, so every ratio keeps the
55 deg limit at every corner. GBW and slew rate rise with the ratio, as C1 shrinks. Settling does not
follow them. It is slowest at slow_hot everywhere and grows from 44.5 ns at C2/C1 = 1 to 48.2 ns at 3,
only 3.7 ns over the whole range. We take the settling tail to be set by the pole-zero pair at pc,
which C2 pulls down, rather than by GBW.

Recommendation
--------------

By the rule set for this sweep (best settling at the worst corner, with at least 55 deg of phase margin
at every corner) the best ratio is C2/C1 = 1: C1 = C2 = 1.575 pF, each a 32.40 um square of cap_cmim,
with 44.5 ns at slow_hot against 47.1 ns for the product's ratio of 2. Note that 1 is the end of the
swept range, so the optimum may lie below it, and that this ratio costs GBW: 30.9 MHz at slow_hot,
below the 40 MHz that the buffer targets at the slow corners, and 39.7 V/us of slew down at
slow_cold. If that GBW target is kept, the lowest ratio that meets it at every corner is 1.7 (C1
1.17 pF, C2 1.98 pF, 27.89 and 36.36 um squares), with 46.3 ns at slow_hot. Either gains only 1 to
3 ns against the 100 ns limit. The product netlist still has C2/C1 = 2, and the sweep should be run
again on the extracted core before the ratio is changed, since extraction adds capacitance on gp and
pc.
