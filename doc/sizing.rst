.. ===========================================================================
.. sizing.rst
.. Sizing of the SKY130 cell by grats size
.. ===========================================================================

============================
Sizing of the SKY130 cell
============================

1. Method
=========

``grats size --kit sky130A --ports 4x4 --ron 50 --flat 10% --iso 50dB@100MHz
--bw 400MHz`` solves the series pair, the shunt and the replica stack of the
body-tied T-switch from ``fits/sky130A.json`` and writes
``sizes/sky130A.json``, which ``grats build`` draws from. CI solves again and
compares with the committed file within 0.5%. Every figure below comes from
that command on the commit that adds this document.

The points of the solve are the sign-off corners of the specification and
four crossings, listed below.

=========  =======  ======  ======  ======  ==========================
Point      Process  T (C)   vdd     vhv     Use
=========  =======  ======  ======  ======  ==========================
tt         tt       27      1.80    3.30    sign-off
ss_hot     ss       125     1.62    3.00    sign-off
ff_cold    ff       -40     1.98    3.60    sign-off
ss_cold    ss       -40     1.62    3.00    H1 and H4
ff_hot     ff       125     1.62    3.00    H1 and H4
hv_hot     ss       125     1.98    3.00    Ron, V_LS falls at the top
hv_cold    ss       -40     1.98    3.00    Ron, V_LS falls at the top
=========  =======  ======  ======  ======  ==========================

The replica stack is chosen from 972 candidates (one to three replicas of 2
to 24 fingers of 5 um at L = 0.15 um, 2 to 6 uA, trims of 0 to 10 kohm at
+-20%, a cascoded or a simple I_LS source). A candidate must hold H1 with
20 mV of margin at every point but the two hv points, H4 at every point, and
its own Vgs sigma within 2.5 mV. Of those, the one that needs the narrowest
series pair where Ron must hold is taken. The series width then holds 50 ohm
with the drive at the top of the range, which is the stack's least V_LS over
the trim's corners, cut where node a meets the source's compliance, less the
20 mV follower offset. The shunt width holds isolation_mid 6 dB above the
specification's 40 dB at every point with the row junctions of the body-tied
pair coupling row to mid.

The allowances in the budget are given below.

==============================  ============================================
Allowance                       Value
==============================  ============================================
contacts and buses              4.2 ohm, the extracted cell of the first
                                release less its schematic at tt
tile lines                      5.48 ohm, seven pitches of 50 um on 3 um met3
                                at 0.047 ohm per square
follower offset                 20 mV
I_LS source saturation          0.30 V cascoded, 0.20 V simple
row to mid wiring               0.24 fF per um of series width
==============================  ============================================

2. Solved point
===============

The solved sizes are listed below.

==============  ==========================================================
Part            Size
==============  ==========================================================
replica stack   2 x 80/0.15 um (16 fingers each), I_LS 3 uA, no trim
I_LS source     simple, because no stack meets H1 at ss_cold with a cascode
series pair     202.4 um each (40 x 5.06 um), 202.2 um needed at ss_hot
shunt           21.78 um (6 x 3.63 um), 21.8 um needed at ss_hot
==============  ==========================================================

The headroom table below gives V_LS, the node a sum of H1 and its margin,
drv1 less mid (H4, against 1.98 V), the path Ron at its worst level, and the
OFF and ON figures of the cell.

=========  ======  ======  =======  ======  =======  ========  =====  ======
Point      V_LS    H1 (V)  H1 mrg   H4 (V)  Ron max  iso_mid   iso    BW
                                            (ohm)    (dB)      (dB)   (GHz)
=========  ======  ======  =======  ======  =======  ========  =====  ======
tt         1.070   2.910   0.390    1.090   27.8     50.5      89.1   16.2
ss_hot     0.923   2.601   0.399    0.943   50.0     46.0      85.5   15.0
ff_cold    1.111   3.113   0.487    1.131   21.7     55.7      91.4   16.8
ss_cold    1.299   2.977   0.023    1.319   20.6     49.8      88.3   16.6
ff_hot     0.781   2.459   0.541    0.801   93.8     47.5      87.8   18.0
hv_hot     0.923   2.925   0.075    0.943   50.0     47.7      86.9   15.3
hv_cold    1.299   3.301   -0.301   1.319   34.9     51.6      89.4   15.8
=========  ======  ======  =======  ======  =======  ========  =====  ======

H1 binds at ss_cold, where the stack's drop is highest, and the stack's
tempco then leaves only 0.92 V at 125 C. The width is therefore set at the
hot corners. At hv_cold node a meets the source's compliance at the upper
levels, V_LS falls to 1.0 V there and the flatness of that crossing is 70%,
the crossing miss that the plan foresees. At ff_hot, where the specification
asks for no Ron, the pair gives 93.8 ohm, because the stack falls to 0.78 V.
That miss is listed in the crossings row of the pending list.

3. Checks against ngspice
=========================

Each point is run in one ngspice deck: the stack as sized in one well on c,
the ON pair at the top level with its drive, the OFF cell with its ports at
10% of vdd and the ON cell with the kit's pw2dn diode on mid. The equations
take the same lumped model in a three-node solve. The rows over 10% are
listed below. V_LS agrees within 0.8% and the channel Ron within 3% at every
point.

========  ===================  ==========  ==========  ==========
Point     Quantity             Equations   ngspice     Difference
========  ===================  ==========  ==========  ==========
ff_cold   isolation_mid ratio  0.001643    0.001827    10.1%
ff_cold   bandwidth            16.84 GHz   18.91 GHz   10.9%
ff_hot    isolation_mid ratio  0.004208    0.003421    23.0%
tt        stack sigma          1.93 mV     2.42 mV     20.0%
========  ===================  ==========  ==========  ==========

``grats size`` exits with 1 on these, and the test that requires none is an
expected failure. The stack's sigma comes from the Pelgrom table of grats
fit, taken per finger and over the square root of the fingers, because the
kit draws one mismatch per instance. A 40-instance tt_mm run of the stack
gives 2.42 mV, which is still within the 2.5 mV budget.

A grid of eleven widths from 90% to 110% of the solved one and three drives
at hv_hot in ngspice gives a smallest passing width of 197.2 um at the
solved drive, 2.5% under the 202.2 um solved.

4. Mismatch row before layout
=============================

The row's statistic is drawn at tt for 2000 repeats of 40 samples. In each
sample every path and level gets its own draws of the replica stack
(1.93 mV), the I_LS source (1.0 mV, its budget), the follower (2.5 mV, its
budget) and the series pair (0.57 mV in Vth, 0.11% in Ron), on the 1%
nominal spread, and Ron is taken from the fitted Ron*W table at the drive
less the draw. The sensitivity at the solved drive of 1.05 V is 2.85% per
10 mV, so one path has 0.96% of sigma. A second computation, linear in one
combined sigma with another seed, agrees within 0.5%.

===============  ==========  ==========
Statistic        First       Second
===============  ==========  ==========
median           6.10%       6.11%
95th percentile  6.60%       6.62%
===============  ==========  ==========

The row is not met before layout. It holds the 95th percentile at 5% only
with the follower's offset at 0.99 mV or less, which the follower of the next
issue must meet.

5. Bulk connections compared
============================

The width needed, the device flatness with the stack and isolation_mid with
the shunt sized for each are given below for the two bulk connections.

=========  ============  ============  ===========  ===========  =========  =========
Point      Width, tied   Width, vss    Flat, tied   Flat, vss    iso_mid    iso_mid
           (um)          (um)          (%)          (%)          tied (dB)  vss (dB)
=========  ============  ============  ===========  ===========  =========  =========
tt         91            190           0            91           50.5       49.9
ss_hot     202           904           0            284          46.0       46.2
ff_cold    60            109           0            67           55.7       53.9
hv_hot     202           1274          0            422          47.7       47.7
hv_cold    126           1111          132          1801         51.6       51.6
=========  ============  ============  ===========  ===========  =========  =========

With the bulk on vss the same stack leaves the body effect uncancelled, so
the width grows four to nine times and the flatness exceeds the 10% row at
every point. The body tie costs a shunt of 21.78 um against 7.25 um for the
same isolation_mid.

6. Against the drawn cell
=========================

The body-tied cell drawn at these sizes (*SKY130 T-switch cell*) was run
through ``signoff run signoff/sky130.toml``. The sizing estimates are
compared below with the drawn and extracted cell at ss_hot, where the width
and the shunt are set.

======================  ===================  ===================
Quantity                grats size           drawn cell
======================  ===================  ===================
p-well area, perimeter  287.6 um2, 98.2 um   325.7 um2, 102.7 um
Ron without lines       44.5 ohm             43.5 ohm
contacts and buses      4.2 ohm              3.7 ohm (tt, 0.9 V)
isolation_mid           46.0 dB              42.2 dB
isolation               85.5 dB              76.5 dB
bandwidth               15.0 GHz             25.9 GHz
======================  ===================  ===================

The Ron estimate holds within 2.3%. The well estimate leaves out the body
ring and the gate bar, which lie inside the p-well. isolation_mid is 3.8 dB
lower than estimated, so of the 6 dB margin only 2.2 dB is left on the drawn
cell. The row-to-mid wiring allowance is still scaled from the first
release's 110 um cell, where the extraction now gives 52.3 fF at 202.4 um
against 48.6 fF from the allowance.

7. Driver
=========

grats size also writes the ``driver`` section of ``sizes/sky130A.json``. The
device table comes from the kit's driver table, with the mirror ratios as
finger counts of one unit, and the I_LS source is I_LS / ibias units of the
PMOS mirror (three units of 16/4 um at 1 uA). grats size then runs the switch
cell with its driver in ngspice at every point and prints H1 to H6 with the
real devices, the loop gain of the follower and a comparison of the input
stages (*SKY130 driver*, sections 2 and 3). A missed H inequality is listed
with the disagreements and makes grats size exit with 1. None is missed at
the commit that adds the driver. The real I_LS source needs 0.212 V at
125 C against the 0.20 V that this sizing budgets, and the H1 margin at
ss_cold is 80 mV with the real follower's offset against the 23 mV above.

