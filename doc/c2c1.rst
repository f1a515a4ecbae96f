C2/C1 sweep
===========

The buffer is compensated through its pseudo-cascode. C1 runs from OUT to the first-stage output (gp)
and C2 from OUT to the low-impedance node inside the split PMOS mirror (pc), both cap_cmim. The
product has C2/C1 = 2 (C1 1.05 pF, C2 2.1 pF). This page records the sweep that tests that choice at
every corner, and the whole-macro runs that decided it.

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

All figures come from the schematic of the buffer and the ladder, with the 8 kohm fine unit and the
small end and tap switches, by ``make c2c1`` (3 runs at a time, 13 minutes beside a whole sign-off
run). The core is drawn, but the sweep resizes the capacitors in a copy of the schematic, so no figure
here is extracted.

=====  ===========  =========  ========  =========  ==================  ====================
C2/C1  C1, C2 (pF)  Corner     PM (deg)  GBW (MHz)  SR up, down (V/us)  Settle up, down (ns)
=====  ===========  =========  ========  =========  ==================  ====================
1.0    1.57, 1.57   typ        66.1      39.7       56.1, 45.0          34.0, 34.9
1.0    1.57, 1.57   slow_cold  65.5      37.4       50.2, 40.0          41.0, 37.6
1.0    1.57, 1.57   slow_hot   67.9      30.2       49.5, 40.7          46.2, 41.0
1.0    1.57, 1.57   fast_hot   65.7      42.3       63.1, 50.7          28.1, 32.0
1.4    1.31, 1.84   typ        69.5      43.6       61.8, 47.2          31.1, 36.4
1.4    1.31, 1.84   slow_cold  69.3      40.7       55.0, 41.7          31.8, 39.3
1.4    1.31, 1.84   slow_hot   71.6      32.9       53.6, 42.8          36.1, 43.3
1.4    1.31, 1.84   fast_hot   68.7      46.6       69.6, 53.5          31.1, 33.2
1.7    1.17, 1.98   typ        71.7      46.4       65.5, 48.7          32.5, 37.3
1.7    1.17, 1.98   slow_cold  71.9      43.1       58.2, 43.0          32.9, 40.0
1.7    1.17, 1.98   slow_hot   74.1      34.8       56.0, 44.1          37.2, 44.4
1.7    1.17, 1.98   fast_hot   70.5      49.9       73.8, 55.3          31.8, 34.5
2.0    1.05, 2.10   typ        73.6      49.3       68.8, 49.9          33.0, 37.8
2.0    1.05, 2.10   slow_cold  74.1      45.5       61.0, 44.2          33.7, 40.6
2.0    1.05, 2.10   slow_hot   76.3      36.7       57.7, 45.3          38.0, 45.3
2.0    1.05, 2.10   fast_hot   72.1      53.3       77.7, 57.0          32.1, 35.5
2.2    0.98, 2.17   typ        74.7      51.3       70.9, 50.6          33.2, 38.0
2.2    0.98, 2.17   slow_cold  75.5      47.1       62.7, 45.0          34.0, 40.8
2.2    0.98, 2.17   slow_hot   77.7      37.9       58.4, 46.0          38.5, 45.8
2.2    0.98, 2.17   fast_hot   72.9      55.7       80.0, 58.1          32.2, 35.7
2.5    0.90, 2.25   typ        76.2      54.3       73.7, 51.6          33.5, 38.3
2.5    0.90, 2.25   slow_cold  77.3      49.6       65.0, 46.1          34.3, 41.1
2.5    0.90, 2.25   slow_hot   79.6      39.8       59.1, 47.0          39.3, 46.5
2.5    0.90, 2.25   fast_hot   73.8      59.3       83.3, 59.8          32.5, 35.9
3.0    0.79, 2.36   typ        78.1      59.4       77.5, 53.0          34.6, 39.9
3.0    0.79, 2.36   slow_cold  79.4      62.0       68.1, 47.7          35.0, 41.4
3.0    0.79, 2.36   slow_hot   82.3      42.9       59.5, 48.3          40.4, 47.3
3.0    0.79, 2.36   fast_hot   74.7      65.6       87.9, 62.7          33.8, 36.0
=====  ===========  =========  ========  =========  ==================  ====================

.. figure:: c2c1.png

   Slower of the two full-scale settling times (left) and phase margin (right) against C2/C1, made by
   ``make c2c1`` from the same run.

Phase margin stays between 65.5 deg (C2/C1 = 1, slow_cold) and 82.3 deg, so every ratio keeps the
55 deg limit at every corner. GBW and slew rate rise with the ratio, as C1 shrinks. Settling does not
follow them. The slower step is slowest at slow_hot for every ratio, from 43.3 ns at C2/C1 = 1.4 to
47.3 ns at 3, and at C2/C1 = 1 the step up slows again (46.2 ns) as GBW falls to 30 MHz. We take the
settling tail above 1.4 to be set by the pole-zero pair at pc, which C2 pulls down, rather than by
GBW.

Choice
------

By the rule set for this sweep (best settling at the worst corner, with at least 55 deg of phase margin
at every corner) the sweep points to C2/C1 = 1.4: C1 1.312 pF and C2 1.837 pF, squares of 29.58 and
35.00 um, with 43.3 ns at slow_hot against 45.3 ns at 2. We built that ratio, in the netlist and in the
layout, and ran ``signoff run signoff/vdac.toml`` whole on it. With the extracted core in the macro the
result turned round. Settling up at slow_hot went from 50.3 ns at C2/C1 = 2 to 53.0 ns at 1.4, settling
down from 45.9 to 43.2 ns, and the least phase margin (fast_hot) from 66.9 to 64.0 deg. The slower step
is the one that the settle rows judge, so the product keeps C2/C1 = 2.

The sweep and the whole macro disagree by a few nanoseconds because the sweep resizes a schematic copy
of the core and drives it from ideal selects, while the macro runs the extracted core (about 0.6 pF of
wiring, part of it on gp and pc) behind the controller and level shifters. Over the whole swept range
the sweep's settling moves by only 4 ns, which is smaller than that difference, so the choice is a
shallow one either way. The earlier sweep on the 4 kohm fine unit put the best ratio at 1.0 within the
same few nanoseconds.
