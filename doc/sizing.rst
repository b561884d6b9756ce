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
compares with the committed file, each figure in its own unit: 0.5% with a
floor of 10 uV for voltages, 0.01 mV for the linearised sigmas in mV, 0.01
points for percentages, 0.05 dB and 0.1 degree, and 0.5% for widths,
currents, resistances, frequencies and capacitances (the ``tolerances`` of
the kit's ``SIZE`` table). The file was written again twice. On the fits of
the held parameters (*Device fits*, section 1.2, commit b489823) the solve
moved no width, finger count or choice, and no figure by more than 0.03%,
except the difference between equations and ngspice of V_LS at ff_cold
(0.0170% against 0.0168%), which the earlier comparison would have failed.
On the Pelgrom table of ten seeds and with the linearised draws taken finger
by finger (*Device fits*, section 6, and section 9.6 below, commit 20c3ffb)
the stack's sigma rose by 15%, and with it the stack comparison, the
mismatch row and the linearised figures of sections 3, 4, 9.2 and 9.3,
again with no width, finger count or choice moved. The file was written
by the run of that command on the tree of commit 2cd8ecf, with one ngspice
run per core on 8 cores, which took 936 s. That commit solves the
follower's input stage and its Miller capacitors (section 9.9), keeps the
shunt's fingers in the kit's width bin of the fitted finger and holds the
series gates on mid in the bandwidth equation (section 3). The file was
last written by the run with ``--jobs 4`` on the tree of commit 6f84501
(1160 s), which added the loop figures at each point (section 9.9) and
moved no other figure. Unless a section names another run, the figures of
sections 1 to 4, 7, 9.3 and 9.9 come from the run on 2cd8ecf, either from
its printout or from the ``sizes/sky130A.json`` that it wrote, and those of
section 9.2 from the run on the tree of commit 20c3ffb.
Sections 5, 6 and 8 and the rest of section 9 name their own, older runs.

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

The stack is chosen from 4704 candidates: one to three replicas, or one
replica under one of four nfet_01v8_lvt elements (section 9.8), of fourteen
finger counts from 2 to 48 of 5 um at L = 0.15 um, 2 to 12 uA in whole units
of the I_LS source, trims of 0 to 10 kohm at +-20%, a cascoded or a simple
I_LS source. A candidate must hold H1 with 20 mV of margin at every
point but the two hv points, H4 at every point, its own Vgs sigma within
1.70 mV, and the driver's static current by design (28 uA of mirror, tails
and output stage, plus I_LS) within 80% of the 50 uA driver_current row,
which leaves 12 uA for I_LS. The 1.70 mV is the 1.9 mV of the V_LS line with
the 0.85 mV of the I_LS chain taken out as a root sum of squares. Of those,
the one whose path sigma of Ron is least at the sign-off corner where it is
largest is taken: the Ron sensitivity to the drive at 50% of vdd from the
fitted Ron*W table, times the root sum of squares of the stack's sigma, the
I_LS chain (0.76% of current sigma through the stack's slope against ln I,
with any trim's I_LS * R at 1.5% of current sigma), the
follower's 1.1 mV and the series pair's thresholds (section 9). The series
width then holds 50 ohm
with the drive at the top of the range, which is the stack's least V_LS over
the trim's corners, cut where node a meets the source's compliance, less the
20 mV follower offset. The shunt width holds isolation_mid 7.5 dB above the
specification's 40 dB at every point with the row junctions of the body-tied
pair coupling row to mid. Section 6 gives the reason for that margin.

The allowances in the budget are given below.

==============================  ============================================
Allowance                       Value
==============================  ============================================
contacts and buses              4.2 ohm, the extracted cell of the first
                                release less its schematic at tt
tile lines                      5.48 ohm, seven pitches of 50 um on 3 um met3
                                at 0.047 ohm per square
follower offset                 20 mV
I_LS source saturation          0.30 V cascoded, 0.17 V simple (the real
                                source needs 0.143 to 0.183 V, section 7)
follower offset sigma           1.1 mV (matched drive split)
driver static current           80% of the driver_current row
row to mid wiring               0.24 fF per um of series width
==============================  ============================================

2. Solved point
===============

The solved sizes of ``grats size`` on commit 2cd8ecf are listed below.

==============  ==========================================================
Part            Size
==============  ==========================================================
stack           nfet_01v8_lvt element 11.2/8 um (2 fingers) above one
                replica 210/0.15 um (42 fingers), I_LS 12 uA, no trim
I_LS source     simple
series pair     135.07 um each (26 x 5.195 um), 135.1 um needed at hv_hot
shunt           20 um (4 x 5 um), 17.3 um needed at ss_hot, every finger
                in the kit's width bin of the fitted 5 um finger (section 3)
==============  ==========================================================

The solve takes the simple source, as every solve since commit 22c0612
has, and the comparison of section 9.8 lists no cascoded stack among its
best eight.

The headroom table below gives V_LS, the node a sum of H1 and its margin,
drv1 less mid (H4, against 1.98 V), the path Ron at its worst level, the
flatness of the path, and the OFF and ON figures of the cell.

=========  ======  ======  =======  ======  =======  ======  ========  =====  ======
Point      V_LS    H1 (V)  H1 mrg   H4 (V)  Ron max  Flat    iso_mid   iso    BW
                                            (ohm)    (%)     (dB)      (dB)   (GHz)
=========  ======  ======  =======  ======  =======  ======  ========  =====  ======
tt         1.204   3.014   0.286    1.224   29.7     0.00    53.3      91.4   25.12
ss_hot     1.148   2.796   0.204    1.168   39.8     0.00    48.8      89.6   22.51
ff_cold    1.208   3.180   0.420    1.228   24.2     0.00    58.5      92.2   27.71
ss_cold    1.332   2.980   0.020    1.352   25.2     0.00    52.6      91.1   23.97
ff_hot     1.043   2.691   0.309    1.063   46.8     0.00    50.3      90.8   26.75
hv_hot     1.148   3.120   -0.120   1.168   50.0     25.75   50.4      90.3   22.68
hv_cold    1.332   3.304   -0.304   1.352   42.6     69.05   54.4      91.5   23.63
=========  ======  ======  =======  ======  =======  ======  ========  =====  ======

H1 binds at ss_cold, where V_LS is highest and exactly the 20 mV margin is
left. The element drifts little, so V_LS is still 1.148 V at ss_hot, and
the width is set at hv_hot, where the top level of the signal leaves node a
at the source's compliance. At hv_hot and hv_cold node a meets the
source's compliance at the upper levels and V_LS falls there, so the
equations give flatness of 25.75% and 69.05% at those crossings, which miss
the 10% row. This is the crossing miss that the plan foresees, and it now
reaches hv_hot as well, because the higher V_LS meets the compliance
sooner. At ff_hot, where the specification asks for no Ron, the pair gives
46.8 ohm (85.4 ohm with the two-replica stack of commit ba384d6).

3. Checks against ngspice
=========================

Each point is run in one ngspice deck: the stack as sized (the element in a
well on its own source above the replica in one well on c), the ON pair at
the top level with its drive, the OFF cell with its ports at 10% of vdd and
the ON cell with the kit's pw2dn diode on mid. The equations take the same
lumped model in a three-node solve, with the well junction at the point's
process and temperature. In the run of ``grats size`` on commit 2cd8ecf,
V_LS agrees within 0.4%, the channel Ron within 4.4% (ff_cold), the
isolation_mid ratio within 2.0% (ss_hot) and the bandwidth within 4.8%
(hv_hot) at every point, and the stack's sigma within 1.4% (1.082 mV of the
equations against 1.067 mV of the tt_mm run). No row differs by more than
10%, so the command exits with 0, and the test that requires no disagreement
passes.

Two changes of that commit brought the last two rows in. On commit ddefdb1
the isolation_mid ratio differed by 15.2% at ff_hot (0.003544 against
0.003077) and the bandwidth by 10.1% at hv_hot (20.71 against 23.03 GHz),
and the bandwidth of the equations lay 4.5 to 10.1% under ngspice at every
point.

1. The shunt's fingers were 4.315 um wide, no wider than the 5 um finger of
   the fitted Ron*W table, and so fell in the kit's width bin below the
   table's. One finger of each in ngspice at vgs 1.62 V and Vds 5 mV gave a
   Ron*W 14.6% lower at 4.315 um than at 5 um at ff 125 C, and 0.3% higher
   at tt 27 C, which matched the 15.2% at ff_hot and the 0.2% at tt. The
   shunt now takes the least total width whose even count of fingers lies
   in the bin of the fitted finger, from 5 um up to 7 um (``finger_bin_um``
   of the kit's ``SIZE`` table, from the bins of the kit's nfet_01v8): four
   fingers of 5 um, 20 um where 17.3 um is needed, because two fingers of
   8.63 um would leave the bin.
2. The equations took the series pair's overlap and half its channel charge
   as a capacitance from each port to mid. The gates follow mid, through the
   driver in the cell and through a behavioural source at V(mid) plus the
   drive in the check's deck, so that charge flows between the port and the
   gates and not into mid. The ngspice operating point of one series device
   of that deck at tt (one run of the deck on the sizes of ddefdb1, not
   kept) gives 90.6 fF from drain to its other terminals (cdd) and 65.3 fF
   of junction (capbd), 156 fF in all, against a bridge of 185.7 fF in the
   equations. The equations now hold that charge's
   capacitance from each port to a node at V(mid), and only the junctions
   bridge the ports to mid.

Both the equations and the deck hold the gates on mid at every frequency,
which the driver does only within its loop's bandwidth (f_u up to
1.6 MHz, section 9.9). The ac bench of sign-off measures the extracted cell
with its driver. The bandwidth of both lies near 23 GHz, far above the
400 MHz of the specification.

The stack's sigma comes from the Pelgrom table of grats fit for the replica,
taken per finger and over the square root of the fingers, because the layout
draws each finger as a device of its own and the kit draws each one alone,
and from the kit's own term for the element. Its check is a tt_mm run of 200
stacks over five seeds, each device drawn as its fingers, as extraction gives
it.

A grid of eleven widths from 90% to 110% of the series width and three drives
at hv_hot in ngspice gives a smallest passing width of 132.7 um at the
solved drive, 1.8% under the 135.1 um solved.

4. Mismatch row before layout
=============================

The row's statistic is drawn at tt for 2000 repeats of 40 samples. In each
sample every path and level gets its own draws of the stack (1.08 mV, the
element and one replica), the I_LS chain (1.33 mV, its current sigma through
the stack's slope at tt), the follower (1.1 mV, its budget of the matched
drive) and the series pair (0.81 mV in Vth, 0.15% in Ron), on the 1%
nominal spread, and Ron is taken from the fitted Ron*W table at the drive
less the draw. The sensitivity at the solved drive of 1.18 V is 1.83% per
10 mV, so one path has 0.43% of sigma. A second computation, linear in one
combined sigma with another seed, agrees within 1%. Both are given below,
from ``grats size`` on commit 2cd8ecf, which gives the figures of the run on
commit ddefdb1 again.

===============  ==========  ==========
Statistic        First       Second
===============  ==========  ==========
median           3.09%       3.10%
95th percentile  3.33%       3.34%
===============  ==========  ==========

The row's statistic is met before layout, 3.33% against 5% at the 95th
percentile. It would hold 5% with the follower's offset up to 3.26 mV. The
tile's 16-path form of the row is not built, so the row itself stays
pending; the pair rows of the mc bench stand in (section 9).

5. Bulk connections compared
============================

The width needed, the device flatness with the stack and isolation_mid with
the shunt sized for each are given below for the two bulk connections, as
the run on 5678fb6 writes them to the sizes file.

=========  ============  ============  ===========  ===========  =========  =========
Point      Width, tied   Width, vss    Flat, tied   Flat, vss    iso_mid    iso_mid
           (um)          (um)          (%)          (%)          tied (dB)  vss (dB)
=========  ============  ============  ===========  ===========  =========  =========
tt         91            189           0            90           52.0       51.4
ss_hot     201           885           0            279          47.5       47.7
ff_cold    60            108           0            66           57.2       55.4
hv_hot     201           1245          0            415          49.1       49.2
hv_cold    126           1111          132          1804         53.1       53.1
=========  ============  ============  ===========  ===========  =========  =========

With the bulk on vss the same stack leaves the body effect uncancelled. The
width grows 1.8 times at ff_cold, about twice at tt and 4.4 to 8.8 times at
the hot and hv points, and the flatness exceeds the 10% row at every point.
The body tie costs a shunt of 25.65 um against 8.55 um for the same
isolation_mid.

6. Against the drawn cell
=========================

The body-tied T-switch was drawn at the sizes of commit 22c0612 (series
202.4 um, shunt 21.78 um) and run through ``signoff run signoff/sky130.toml``
on the commit that draws the body-tied cell (*SKY130 T-switch cell*,
sections 2 to 6). ``grats build`` on commit 5678fb6 draws the cell at
200.8 um and 25.65 um, but *SKY130 T-switch cell* still gives the figures of
the earlier cell, and they were not rerun for this comparison. The table
compares them at ss_hot, where the width and the shunt are set, with the
estimates of the solve that the cell was drawn from and of the run on
5678fb6.

======================  ===================  ===================  ===================
Quantity                grats size, 22c0612  drawn cell           grats size, 5678fb6
======================  ===================  ===================  ===================
series, shunt           202.4 um, 21.78 um   202.4 um, 21.78 um   200.8 um, 25.65 um
p-well area, perimeter  287.6 um2, 98.2 um   325.7 um2, 102.7 um  285.9 um2, 98.1 um
Ron without lines       44.5 ohm             43.5 ohm             44.5 ohm
contacts and buses      4.2 ohm              3.7 ohm (tt, 0.9 V)  4.2 ohm
isolation_mid           46.0 dB              42.2 dB              47.5 dB
isolation               85.5 dB              76.5 dB              86.7 dB
bandwidth               15.0 GHz             25.9 GHz             15.0 GHz
======================  ===================  ===================  ===================

On the earlier cell the Ron estimate held within 2.3%. The well estimate
leaves out the body ring and the gate bar, which lie inside the p-well.
isolation_mid was 3.8 dB lower than estimated, so of the 6.0 dB margin of
that solve only 2.2 dB was left on the drawn T-switch. Commit 5678fb6 raised
the margin to 7.5 dB. The reason recorded with the kit's budget is that the
extracted switch cell holds mid 6.2 dB nearer its row than the equations at
ss_hot (39.8 against 46.0 dB), because the driver's tracks add coupling to
mid that the T-switch's wiring term leaves out. The run behind the 39.8 dB is
not named there. If the same 6.2 dB holds at the new sizes, 1.3 dB of margin
is left on the switch cell. No isolation_mid of the resized cell is given
here.

The row-to-mid wiring allowance is still scaled from the first release's
110 um cell. The extraction of the earlier cell gives 52.3 fF at 202.4 um
against 48.6 fF from the allowance. At 200.8 um the allowance gives 48.2 fF,
and the extracted wiring of the resized cell was not read for this document.

7. Driver
=========

grats size also writes the ``driver`` section of ``sizes/sky130A.json``. The
device table comes from the kit's driver table, with the mirror ratios as
counts of one unit. grats size solves the stack, I_LS and the I_LS source,
the follower's two tails, its input stage and its Miller capacitors
(section 9.9); the other devices are the kit's. The NMOS unit is 4/20 um in
one finger and the PMOS unit 48/12 um in two fingers of 24 um. ``Mbn0``
holds one NMOS unit, ``Mbn1`` four, and ``Mbp0`` four PMOS units, so that
``Mbn1`` feeds 4 uA into ``Mbp0`` and a PMOS unit carries 1 uA. The I_LS
source ``Mils`` is I_LS over that unit current, twelve units at 12 uA
(576/12 um in 24 fingers). The tails ``Mtn`` and ``Mtp`` take what the
current share leaves, four units each (4 uA); ``Mtp`` is drawn at
L = 4 um with one finger of 16/4 um per unit (64/4 um in four fingers), the
W/L of its units. The output stage's ``Mext`` keeps 192/4 um in eight
fingers, the W/L of twelve units (12 uA). The static current by design is
40 uA. grats size then runs the switch cell with its driver in ngspice at
every point and prints H1 to H6 with the real devices, the loop gain of the
follower and a comparison of the input stages (*SKY130 driver*, sections 2
and 3). A missed H inequality is listed with the disagreements and makes
grats size exit with 1. None is missed in the run of section 1. The real
I_LS source needs 0.143 to 0.183 V (0.183 V at 125 C), within the 0.17 V
that the sizing budgets except at the hot points, where H1 has 208 to
314 mV in hand; the H1 margin at ss_cold is 65 mV with the real source and
follower, against the 20 mV of section 2.


8. Driver mismatch study
========================

This section records a study of the driver's device sizes and currents on
the schematic, made before commit 5678fb6 rebuilt the I_LS chain. No size of
``sizes/sky130A.json`` was changed by it. At that time the spread bench of
the extracted switch cell gave a follower offset of 3.57 mV and a V_LS spread
of 6.73 mV (one sigma at 50% of vdd), against the 0.99 mV and 2.17 mV that
the mismatch row of the earlier solve left for them. In the sign-off run on
commit 5678fb6 the spread bench gives 3.99 mV and 1.73 mV (*SKY130 driver*,
section 9), and the row leaves 1.49 mV for the follower (section 4). The study was not rerun, so
its bars and figures below are those of the earlier driver.

8.1 Method
----------

``.venv/bin/python studies/driver_mismatch.py`` applies each candidate to a
copy of the committed sizes and writes that copy to its run folder
(``build/driver_mismatch/NAME/sizes.json``). A candidate gives the NMOS and
PMOS mirror units, the finger count of a mirror device, or a device its own
W, L and fingers. I_LS stays 3 uA, so the I_LS source holds as many PMOS units
as 3 uA needs. Every candidate gets the linearised sigmas of
``benches/spread_run.py linear``: each of the 40 driver devices is drawn by
one kit sigma alone at tt, and the changes are added as a root sum of
squares. A candidate named after ``--check`` also gets, at the seven points
of section 1, the headroom deck and H1 to H6 of grats size, the follower loop
bench and the drive bench of *SKY130 driver* (sections 2 to 4). Every run is
one ngspice thread, with at most three at once. ``--record`` merges the
figures into ``studies/driver_mismatch.json``.

The bars of the study are listed below. The phase margin bar holds the
project's 45 degrees after the 7 to 13 degrees that the extracted cell loses
against the schematic (*SKY130 driver*, section 3).

===================================  ============================================
Figure                               Bar
===================================  ============================================
offset sigma at 10, 50 and 90%       0.99 mV or less
V_LS sigma at 10, 50 and 90%         2.17 mV or less
H1 to H6                             as grats size checks them, H1 with 20 mV
least loop gain, hand-over included  50 dB or more
least phase margin                   58 degrees or more
f_u                                  5 MHz or more, the least over the points
                                     of each point's largest
driver current per ON cell           35 uA or less
===================================  ============================================

8.2 Candidates
--------------

The candidates are listed below. Each changes the driver as it was committed
before the I_LS chain was rebuilt of long devices, with an NMOS unit of
2/2 um, a PMOS unit of 16/4 um, ``Mbn1`` and ``Mbp0`` of one unit each and
I_LS at 3 uA. The candidate committed is that driver. A mirror unit is one
finger, and fixed W/L scales W and L by the same factor.

==================  ===========================================================
Candidate           Change
==================  ===========================================================
committed           none
stage_x4            the ten devices of the input stage (pairs, PMOS diodes and
                    mirrors, NMOS mirror) x4 in gate area at fixed W/L
stage_x9            the same, x9
pairs_big           pairs x9 (``Mpc``, ``Mpm`` 60/6 um) and x16 (``Mnc``,
                    ``Mnm`` 40/4 um), mirrors as in mirrors_long
tails_6u            pairs_big with both tails at 6 uA (``Mtp``, ``Mtn`` 6 units)
mirrors_long        PMOS diodes and mirrors 2/4 um (their area, twice as long),
                    ``Mn3``, ``Mn4`` 8/8 um
bias_long_n         NMOS unit 2/16 um
bias_long_n_big_p   NMOS unit 2/16 um, PMOS unit 32/8 um, ``Mbn1`` and ``Mbp0``
                    3 units each
bias                bias_long_n_big_p with ``Mtp`` and ``Mext`` kept at
                    64/4 um
bias_pmos_long      bias with the PMOS diodes and mirrors at 2/4 um
bias_mirrors        bias_pmos_long with ``Mn3``, ``Mn4`` at 4/8 um
bias_mirrors_pairs  bias_mirrors with the pairs x2.25 in area at fixed W/L and
                    ``Mcomp``, ``Mcomq`` at 40/10 um
==================  ===========================================================

From bias_long_n_big_p on, ``Mbn1`` feeds 3 uA into ``Mbp0``, so the PMOS
unit still carries 1 uA and ``Mils`` holds 3 units of 32/8 um. In bias and
the candidates built on it, ``Mtp`` and ``Mext`` keep 64/4 um, whose W/L is
that of 4 units of 32/8 um. This saves 1536 um2 of gate against
bias_long_n_big_p.

The linearised sigmas at tt are given below, with the change of the driver's
gate area (1684 um2 committed) and the static vhv current by design, without
ibias.

==================  ======  ======  ======  ======  =======  =======
Candidate           Offset  Offset  Offset  V_LS    Area     Current
                    10%     50%     90%     50%     (um2)    (uA)
                    (mV)    (mV)    (mV)    (mV)
==================  ======  ======  ======  ======  =======  =======
committed           3.25    3.37    3.44    6.33    0        20.0
stage_x4            1.60    1.67    1.71    6.33    +588     20.0
stage_x9            1.07    1.11    1.13    6.33    +1568    20.0
pairs_big           1.28    1.42    1.37    6.33    +1004    20.0
tails_6u            1.25    1.28    1.25    6.33    +1140    26.0
mirrors_long        2.90    2.58    2.68    6.33    +64      20.0
bias_long_n         3.25    3.28    3.46    2.85    +168     20.0
bias_long_n_big_p   3.25    3.28    3.46    2.07    +3048    22.0
bias                3.24    3.21    3.38    2.07    +1512    22.0
bias_pmos_long      3.24    2.78    2.83    2.07    +1512    22.0
bias_mirrors        2.94    2.53    2.65    2.07    +1512    22.0
bias_mirrors_pairs  2.07    1.91    1.96    2.07    +1837    22.0
==================  ======  ======  ======  ======  =======  =======

8.3 Checks on the schematic
---------------------------

The candidates that were checked are given below. PM is the least phase
margin over every level and point. f_u is the least over the points of each
point's largest unity-gain frequency, the figure of *SKY130 driver*
(section 3), and the lowest f_u over every level follows it. Gain is the
least loop gain, and hand-over is the least gain inside the hand-over. Vsd is
the compliance of the I_LS source over the points, and the H1 margin is that
of ss_cold, where H1 binds. The current is the largest vhv current with
ibias of the ON cell from the drive bench.

==================  =====  =====  =====  =====  =====  ===========  ======  ======  =======
Candidate           PM     f_u    f_u    Gain   Hand-  Vsd          H1      H2      Current
                                  low           over                margin  margin
                    (deg)  (MHz)  (MHz)  (dB)   (dB)   (V)          (V)     (V)     (uA)
==================  =====  =====  =====  =====  =====  ===========  ======  ======  =======
committed           64.7   8.87   2.83   59.7   62.3   0.163-0.212  0.080   0.111   21.7
stage_x4            39.7   6.93   2.62   64.6   74.2   0.163-0.212  0.080   0.135   21.5
pairs_big           28.8   6.72   2.48   65.4   73.6   0.163-0.212  0.080   0.052   21.4
bias                67.8   8.33   2.88   59.7   63.1   0.143-0.184  0.098   0.110   24.6
bias_pmos_long      64.5   8.02   2.88   59.7   66.8   0.143-0.184  0.098   0.110   24.4
bias_mirrors        60.1   7.58   0.05   6.1    67.2   0.143-0.184  0.097   -0.181  24.4
==================  =====  =====  =====  =====  =====  ===========  ======  ======  =======

stage_x4 and pairs_big also fail the loop bench's agreement of the opened
and the closed loop, which grats size lists as a miss: pairs_big at every
point, with phase margins up to 15 degrees apart, and stage_x4 at four
points, mostly in the closed-loop error. bias_mirrors fails H2 at
ff_hot, hv_hot and ss_hot, where the PMOS pair leaves saturation at the low
levels and no pair serves them, because the 4/8 um NMOS mirror raises x1.
H3 then fails at ff_hot and ss_hot, with 6.1 dB of loop gain and 107 mV of
error at 10% of vdd at ff_hot.

The loop bench itself, ``.venv/bin/python benches/driver_run.py loop --sizes
build/driver_mismatch/bias_pmos_long/sizes.json``, gives the same figures for
bias_pmos_long with no disagreement at any level and exit code 0: least gain
59.7 dB at ff_hot, least phase margin 64.5 degrees at ff_cold and largest f_u
8.02 to 11.86 MHz.

8.4 Findings
------------

The follower offset falls with the square root of the input stage's gate
area at fixed W/L (3.37, 1.67 and 1.11 mV at 50% of vdd for x1, x4 and x9),
so 0.99 mV needs about x12. At x4 the least phase margin falls from 64.7 to
39.7 degrees and the largest f_u at ff_hot from 8.87 to 6.93 MHz. The larger
pairs with longer mirrors (pairs_big) reach 1.42 mV at 28.8 degrees. Which of
the enlarged devices costs the margin was not separated. No candidate meets
0.99 mV, and the two checked candidates under 2.5 mV lose 25 and 36 degrees.

A longer mirror of the same area lowers its own term in proportion to its
length, because its gm falls with its W/L while its Vth sigma stays. The
PMOS diodes and mirrors at 2/4 um halve their terms (1.07 to 0.51 mV each at
50%) for 3.3 degrees of margin (bias_pmos_long, 64.5 against 67.8 degrees
of bias). The NMOS mirror cannot follow, because its gate voltage sets x1
and so the PMOS pair's headroom at the bottom of the range (bias_mirrors).
Raising both tails to 6 uA takes pairs_big from 1.42 to 1.28 mV for 6 uA
more.

The V_LS spread is set by the cell's bias mirror. The NMOS unit at 2/16 um
(gm/Id lower, sigma Vth smaller) takes ``Mbn0`` and ``Mbn1`` from 4.0 mV each
to 0.54 mV, which leaves 2.85 mV with ``Mbp0`` at 1.75 mV. The PMOS unit at
32/8 um, with ``Mbp0`` fed 3 uA, brings ``Mbp0`` and ``Mils`` to 0.49 mV each
and V_LS to 2.07 mV against 2.17 mV, of which the stack holds 1.85 mV. The
longer PMOS unit at the same W/L also lowers the source's compliance from
0.163 to 0.212 V to 0.143 to 0.184 V, so the H1 margin at ss_cold grows from
80 to 98 mV. The source was therefore not moved toward weak inversion.

8.5 Proposal
------------

bias_pmos_long is proposed. It meets the V_LS budget (2.07 mV), keeps every H
inequality, 59.7 dB of loop gain, 64.5 degrees of phase margin and f_u of
8.02 MHz or more, and draws 24.4 uA, for 1512 um2 more gate area and 2 uA
more by design. Its sizes differ from the committed ones as listed below.

======  ==============  ============  ============  =========
Device  Model           Committed     Proposed      Current
                        W/L (um), nf  W/L (um), nf  (uA)
======  ==============  ============  ============  =========
Mbn0    nfet_g5v0d10v5  2/2, 1        2/16, 1       1
Mbn1    nfet_g5v0d10v5  2/2, 1        6/16, 3       3
Mtn     nfet_g5v0d10v5  8/2, 4        8/16, 4       4
Mbp0    pfet_g5v0d10v5  16/4, 1       96/8, 3       3
Mils    pfet_g5v0d10v5  48/4, 3       96/8, 3       3
Mdc     pfet_g5v0d10v5  4/2, 1        2/4, 1        up to 2
Mdm     pfet_g5v0d10v5  4/2, 1        2/4, 1        up to 2
Mfc     pfet_g5v0d10v5  4/2, 1        2/4, 1        up to 2
Mfm     pfet_g5v0d10v5  4/2, 1        2/4, 1        up to 2
======  ==============  ============  ============  =========

It lowers the offset from 3.37 to 2.78 mV at 50% of vdd, but not at 10%
(3.24 mV), where the PMOS pair and the NMOS mirror alone serve. The offset
budget of 0.99 mV is not met by any candidate that keeps the loop's bars,
so it needs a change beyond the sizes and currents of this follower, or a
new split of the row's budget (section 4). Against the 1.49 mV of the run on
commit 5678fb6 the outcome is the same. The linearised offsets of stage_x9,
pairs_big and tails_6u lie under 1.49 mV, but pairs_big misses the phase
margin bar and the other two were not checked. The Monte Carlo spread bench
on the extracted cell has not been run with these sizes.

8.6 Commands
------------

The figures of this section come from the runs below, in this order, and
``studies/driver_mismatch.json`` holds them. Each run merges its candidates
into the record, and the last prints every candidate.

1. ``.venv/bin/python studies/driver_mismatch.py --only
   pairs_big,stage_x4,bias_long_n_big_p,committed,stage_x9,tails_6u,bias_long_n,mirrors_long
   --check pairs_big,stage_x4 --record``
2. ``.venv/bin/python studies/driver_mismatch.py --only bias_pmos_long
   --check committed,bias_pmos_long --record``
3. ``.venv/bin/python benches/driver_run.py loop --sizes
   build/driver_mismatch/bias_pmos_long/sizes.json --out
   build/driver_mismatch/bias_pmos_long/loop_bench``
4. ``.venv/bin/python studies/driver_mismatch.py --only
   bias,bias_mirrors,bias_mirrors_pairs --check bias,bias_mirrors --record``

The first run was made before the script took ``--points`` and recorded the
f_u column, and its two checks take that column from their points when the
record is read. bias_mirrors_pairs was checked in an earlier run whose record
was lost, so only its linearised sigmas are given here.


9. Matched drive
================

The pair rows of the mc bench ask 2.76% (3 sigma of the difference of two
paths) at tt and at ss_hot. The split of the plan gives 1.1 mV to the
follower's offset, 1.9 mV to V_LS and 0.6 mV to the series pair's
thresholds. Before this sizing the extracted pair gave 6.31 to 7.46% at
ss_hot and 3.50 to 3.93% at tt, with a follower offset of 3.99 mV
(*SKY130 driver*, section 10).

9.1 Follower
------------

The linearised run (each driver device drawn one kit sigma alone on the
schematic switch cell at tt, ``benches/spread_run.py linear``) put 1.18,
1.02, 0.99, 0.97 and 0.94 mV of offset on the PMOS pair, the NMOS pair, the
PMOS mirror of the folded branch, its diodes and the NMOS mirror, 3.24 mV in
all at 50% of vdd. In strong inversion a mirror device's share referred to the
input goes as its Pelgrom coefficient over L, whatever its width, so the
mirrors were made long and the pairs large in gate area. Three recorded
attempts led to the sizes now in the kit's driver table. Each is a file of
``studies/follower_attempts/`` and was run by
``.venv/bin/python studies/follower_attempts.py ATTEMPT OUT --base
build/base_sizes.json --jobs 3`` on the sizes of commit ed7667c (stack
2 x 105/0.15 um at 4 uA), which print the linearised offset at tt and the H
table with the loop bench at all seven points.

==========  ===================================  ===================  =======================
Attempt     Change against ed7667c               Offset at 10/50/90%  Loop
                                                 (mV, linearised)
==========  ===================================  ===================  =======================
1           pairs 80/4 and 40/4 um, PMOS         1.10 / 0.94 / 0.89   phase margin 25.5 to
            mirrors 4/8 um, NMOS mirror 8/12 um                       44.4 deg; H2 missed at
                                                                      ff_hot; the two
                                                                      openings disagree at
                                                                      every point
2           pairs 160/4 and 60/4 um, PMOS        0.87 / 0.81 / 0.79   phase margin 58.3 to
            mirrors 6/8 um, NMOS mirror 16/10                         72.9 deg; the openings
            um, output stage 20 uA, Miller                            disagree by 5 to 10 deg
            capacitors 60/10 um                                       at six points
3           pairs 160/4 and 60/4 um, PMOS        0.87 / 0.74 / 0.71   phase margin 56.2 to
            mirrors 8/12 um, NMOS mirror 16/10                        61.9 deg, no
            um, output stage 12 uA, Miller                            disagreement, H1 to H6
            capacitors 240/10 um, Mzero 8/2 um                        held; f_u 1.26 to
                                                                      1.71 MHz
==========  ===================================  ===================  =======================

The openings of attempt 2 disagree because the voltage injection at the
follower's inverting input holds only while the output impedance at c is
well below the input impedance there. A Middlebrook reading of the two
injections of attempt 2 at ss_hot (output over input impedance, from the
voltage and Tian loop gains) gave 4% at 10% of vdd and 13% at 60%. Mzero of
1/2 um put the compensation's zero near the crossover, so the Miller path
stopped holding c low there. Attempt 3 sets that zero well above the
crossover with Mzero 8/2 um and four times the Miller capacitance, and the
openings agree within the bench's 5 degrees at every level and point. The
cost is a slower follower: its largest crossover falls from 13.1 to 1.7 MHz.
Attempt 3 is the committed follower; with the stack of section 9.2 its
linearised offset is the same (0.87 / 0.74 / 0.71 mV) and its least phase
margin on the schematic 61.1 degrees at ff_hot, with loop gain of 56.9 dB
or more (section 7).

9.2 Stack
---------

A V_LS sigma of 1.81 mV at ss_hot (stack 1.67 mV, I_LS chain 0.70 mV) and a
sensitivity near 3.6% per 10 mV there leave no room for the pair rows at
ss_hot even with no follower offset. grats size therefore ranks the stacks
by the path sigma of Ron at the corner where it is largest (section 1), with
I_LS up to the 12 uA that the current share leaves. The best eight of the 62
candidates that hold H1, H4 and their sigma are printed and listed below,
from the solve on the Pelgrom table of ten seeds (section 1), which raised
every stack's sigma by 15% and left 62 of the 82 candidates of the earlier
table within the 1.70 mV budget. Every one binds at ss_hot and uses the
simple source without a trim, and the committed stack stays the best.

=====  ======  ======  ======  =========  ========  ========  ======  =========
Count  W (um)  I_LS    V_LS    S (% per   Stack     Drive     Path    Series
               (uA)    hot     10 mV)     (mV)      (mV)      (%)     (um)
=====  ======  ======  ======  =========  ========  ========  ======  =========
2      210     12      0.968   3.93       1.371     2.081     0.817   166.1
2      240     12      0.954   4.19       1.283     2.017     0.845   176.1
2      180     10      0.965   3.98       1.481     2.155     0.858   168.1
2      210     10      0.948   4.30       1.371     2.071     0.890   180.0
2      150     8       0.961   4.06       1.622     2.251     0.914   171.1
2      240     10      0.934   4.59       1.283     2.008     0.922   191.8
2      180     8       0.941   4.45       1.481     2.143     0.953   185.9
2      210     8       0.925   4.81       1.372     2.060     0.990   200.6
=====  ======  ======  ======  =========  ========  ========  ======  =========

The denser stack raises V_LS at 125 C (0.968 V against 0.925 V of the old
2 x 105/0.15 um at 4 uA) because each replica sits nearer its zero-tempco
point, and the cold corner rises less (1.326 V against 1.300 V), within H1's
26 mV of margin there. The sensitivity at ss_hot falls from 4.81 to 3.93% per
10 mV (equations), and the wider stack's sigma from 1.69 to 1.19 mV. The
cost is 8 uA more static current, 40 uA by design. The comparison is made
on the equations only, and its S is that of the fitted Ron*W table, which
lies above the slope measured on the extracted cell (2.52 against 2.19% per
10 mV at tt before this sizing, *SKY130 driver*, section 10).

9.3 What grats size prints
--------------------------

grats size now also draws every driver device one kit sigma alone at tt and
at ss_hot, prints the offset at 10, 50 and 90% of vdd and V_LS for each
device that moves one by 0.05 mV or more, and predicts the pair statistic
from those sigmas, the sensitivity of the equations and the series pair
(3 sqrt 2 times the path sigma). Each device is drawn by its kit sigma as
drawn, that is one finger's draw, scaled by the kit at the finger's width,
over the root of the fingers (section 9.6). The run of section 1 gives the
figures below.

======  =====================  ========  ============  =====================
Point   Offset 10/50/90%       V_LS      S (% per      Pair predicted
        (mV)                   (mV)      10 mV)        10/50/90% (%)
======  =====================  ========  ============  =====================
tt      0.869 / 0.809 / 0.827  1.641     1.83          1.69 / 1.67 / 1.68
ss_hot  0.874 / 0.845 / 0.865  1.689     1.96          1.83 / 1.82 / 1.82
======  =====================  ========  ============  =====================

These are the figures of the solved follower (section 9.9) over the stack
of candidate A (section 9.8). The prediction meets 2.76% at both points; on
the two-replica stack and the follower of attempt 3 it gave 2.01 to 1.95%
at tt and 3.15 to 3.06% at ss_hot (run on commit 20c3ffb). The extracted
pair of sign-off is the measurement that the rows take (sections 9.4, 9.8
and 9.9).

9.4 Extracted pair
------------------

The first sign-off run of this design, on commit 8ea0e17 with the mc deck
still taking one operating point per level, gave a follower offset sigma of
0.715 mV at tt (30 samples) and a V_LS sigma of 1.763 mV, and the pair
statistic 1.66 / 1.66 / 1.67% at tt. At ss_hot 15 of 20 samples converged,
five timed out at 900 s, and the loop bench found no operating point at 80
and 90% of vdd. Rerun with a dc sweep in the mc deck, 19 samples gave 3.25
/ 3.19 / 3.29%; the twentieth converged only with its well areas moved by
0.1 um2. Commit 420c80d then put gmin 1e-10 S into every deck, which did not
cure the top of the range. Section 9.5 gives the cause and the fix.

``signoff run signoff/sky130.toml`` on commit 91d18c1, with the fix, ran
every sample and every level, in 649 s with the machine to itself (363 s
of it in the spec check, against 1587 s for the spec check of 8ea0e17):

======================  =====================  =====================  =========
Figure                  tt                     ss_hot                 Limit
======================  =====================  =====================  =========
Pair 10/50/90% (3       1.66 / 1.66 / 1.67     3.20 / 3.12 / 3.11     2.76
sigma plus the mean)    (40 samples)           (20 samples)
Follower offset sigma   0.715 mV (30 samples)                         0.99 mV
V_LS sigma              1.763 mV                                      2.17 mV
Ron max                 22.9 ohm               40.8 ohm               50 ohm
Flatness                0.92%                  1.46%                  10%
isolation_mid           45.4 dB                42.6 dB                40 dB
Driver current          41.9 uA                40.9 uA                50 uA
Least phase margin      61.9 deg               61.3 deg               45 deg
H4 (ron bench)          1.104 V                0.972 V                1.98 V
======================  =====================  =====================  =========

The pair meets its rows at tt and misses them at ss_hot by 13 to 16%; the
rows stay in ``signoff/pending`` with these figures. The follower offset
and V_LS meet the split of the plan (1.1 and 1.9 mV), so the per-cell
driver holds the split, and the miss comes from the sensitivity at ss_hot:
with these sigmas the path's sigma there is about 0.39% per mV times 1.9 mV
of drive, 0.74%, over the 0.65% per path that the split assumed at the tt
sensitivity. The prediction of section 9.3, made before the finger scaling
of section 9.6, was 2.82 to 2.92%, 6 to 10% under the measured 3.11 to
3.20%, and the Monte Carlo V_LS sigma was 37% over the linearised one. With
the finger scaling the prediction is 3.06 to 3.15%. The rows now take 40
samples at ss_hot, as the plan's split at the binding corner asks, and the
sign-off run of commit 20c3ffb gives 2.79 / 2.80 / 2.83% there (and 1.66 /
1.66 / 1.67% at tt), 1 to 3% over the rows; its first 20 samples are the
3.20 / 3.12 / 3.11% above. The prediction lies 8 to 11% over the 40-sample
figures, because the equations' sensitivity lies above the cell's. The mc
bench's agreement check at tt (``benches/mc_run.py linear``) gives 1.71 to
1.81% linearised against 1.56 to 1.57% (3 sigma of the 40 samples), with
the sensitivity stepped on the cell (1.96% per 10 mV, against 2.52% from the
equations). The stack ranking of section 9.2 finds no stack of the kit's
grid within the driver_current row and H1 with a lower path sigma at
ss_hot, so no further attempt was made on the per-cell driver here.

9.5 Operating points of the extracted cell
------------------------------------------

The first sign-off runs of this design, on commits 8ea0e17 and 420c80d,
found no operating point of the extracted cell at ss_hot at 80 and 90% of
vdd, in the loop bench and in five of twenty mc samples (section 9.4). The
cause is the
kit's pw2dn junction, which the benches add on the isolated wells. Its model
gives the series resistance as 900e-12 over the area, so at the 270 um2 of
the switch cell's p-well the junction has about 3.3e-12 ohm in series, a
conductance of 3e11 S. Alone at 125 C (ngspice-45, the kit's own
``.spiceinit``) it carries 0.18 mA at 0.5 V forward, 8.4 A at 0.9 V and
2.2e11 A at 3 V, and 0.23 nA at 0.5 V reverse. A rounding step of a node
voltage near 1.6 V, about 1e-16 V, is tens of uA in that conductance, so
the solve can lose current into the junction. Single ngspice runs of the
benches' decks on the extracted cell at ss_hot, outside signoff and not
kept, showed:

* In the loop bench at 80% of vdd (three copies, gmin 1e-10 S), Newton,
  dynamic and true gmin stepping and source stepping all failed. Without the
  junctions on the inner nets the operating point converged in 28 s, and
  with SPICE's OFF on them in 14 s.
* With 1 ohm in place of the 0 V sources that hold the junctions, and KLU,
  the operating point converged, but the junctions on mid and c carried 1.7
  and 1.1 uA against their 0.23 nA of leakage.
* With the default solver, ``pivrel=0.1`` and ``reltol=1e-5``, all three
  copies settled with c at 0.403 V against mid at 1.295 V, with 24.6 uA into
  the junction on c, which is reverse biased there by 1.2 V. That is not a
  solution of the circuit.
* mc sample 14 at 90% of vdd found no operating point with the 0 V sources
  and OFF.

The benches therefore give the two kit junctions a series resistance of rs
1 (the kit's ``WELL_RS``; 2.6 to 3.7 mohm at the drawn areas) with
``altermod`` after every reset. This is still far below the well's own
resistance, which extraction leaves out, and it changes the junction's drop
by nanovolts at the currents it carries. With it, in single runs of the
same decks:

* the loop bench's operating point at 80 and 90% of vdd converged in 5 to
  9 s on the extracted netlists of two sign-off runs, with SPICE's OFF or
  without it, and with KLU or the default solver;
* in that operating point c sits 0.4 mV under mid (1.295575 against 1.296000
  V at 80%), and the junctions carry 0.23 and 0.32 nA;
* mc samples 7 and 14 gave the figures that the dc sweep of the earlier deck
  had given for them (-1.56236 / -1.42643 / -1.42088% and 1.230308 /
  1.405293 / 1.500535%), at the default reltol and at 1e-5 alike, in about
  34 s each with four runs at once;
* the junction of 211.1505 um2, which in the kit's form loses about 48 uA
  (``tests/test_wells.py``), carries under 1 nA
  (``test_junction_with_the_benches_series_resistance_carries_no_current``).

The gmin of 1e-10 S of commit 420c80d is gone, and so are the other things
tried on the way: the 1 ohm ties, OFF, ``reltol=1e-5`` and ``pivrel=0.1``.
The mc deck is back to one operating point per level after a reset, as it
was before commit 8ea0e17, with the series resistance set after each reset.
On the netlists of the sign-off run of 91d18c1, ss_hot samples 1, 7 and 14
gave the figures of that run to six digits, in about 26 s each with three
runs at once, where the dc sweep of the branch took 104 to 125 s for
samples 7 and 14. The run of 91d18c1 itself took its levels as three
operating points of one loaded circuit, set by a source in place of a
reset, which gave the same figures for those three samples.

9.6 Split of the V_LS sigma
---------------------------

The Monte Carlo V_LS sigma of the sign-off run (1.763 mV at tt, 30 samples)
lies 37% over the linearised one (1.286 mV), so before the candidates of the
split at the binding corner are costed, the sigma was split by device group
with ``studies/vls_split.py``. Each run switches the kit's mismatch on for
one group of the switch cell's devices and off for the others, which take a
copy of the kit's subcircuit without its random term, and draws fixed seeds
from 1 up. The groups are the stack (``Mrep1``, ``Mrep2``), the I_LS chain
(``Mbn0``, ``Mbn1``, ``Mbp0``, ``Mils``), the follower (pairs, folding and
mirror devices, tails, output stage and compensation) and every other device.
On the extracted cell the decks are those of the sign-off run's spread
samples, and each extracted device is given its schematic name by its model
and the schematic nets of its terminals. With every device drawn, seed 1
gives the sign-off run's sample 1 to 1 uV. The figures below are 1 sigma at
tt, from ``python studies/vls_split.py --point tt --samples 200`` and
``python studies/vls_split.py --extracted build/signoff/sky130 --samples
60`` on the tree of commit b489823 (``studies/vls_split.json``).

==========  ==========  ==========  ===========  ==========  ==========
Group       Linearised  Schematic   Schematic,   Extracted   Offset at
            V_LS (mV)   (200)       fingers      (60)        50%, extr.
                                    apart (200)              (mV)
==========  ==========  ==========  ===========  ==========  ==========
stack       1.137       1.083       1.209        1.444       0.000
chain       0.600       0.570                    0.620       0.002
follower    0.000       0.002                    0.007       0.782
rest        0.000       0.000                    0.000       0.001
all         1.286       1.298                    1.478       0.700
==========  ==========  ==========  ===========  ==========  ==========

On the schematic the Monte Carlo of every device agrees with the linearised
sum within 1%, so the linearisation holds and no group adds a term that the
one-device draws miss. The stack is the group that grows on the extracted
cell. The layout draws each replica as 42 fingers of 5 um, which extraction
gives as separate devices, each with its own draw, and the kit scales the
random Vth term of ``nfet_01v8`` with the device's own width (its delvto is
the random term times 1.5445 at 5/0.15 um and 1.3717 at 210/0.15 um). The
drawn stack therefore has 12.6% more sigma than one instance of 210 um,
which the linearised run and grats size's stack check take. The schematic
with the replicas split into fingers gives 11.6% more, which agrees. The
extracted stack at 60 samples lies 13% over that, within the sampling error
of 60 samples (about 9% of sigma). The chain and the follower agree with
their linearised figures within 7%. With the finger scaling, the expected
V_LS sigma of the extracted cell is about 1.41 mV, and the sign-off run's
1.763 mV at 30 samples is a high draw (the extracted run of every device
gives 1.478 mV at 60 samples).

9.7 Candidate A costed
----------------------

Candidate A of the split at the binding corner keeps one body-tied replica
and puts an ``nfet_01v8_lvt`` element above it, diode connected in an
isolated p-well on its own source. ``python studies/candidate_a.py`` on the
tree of commit 32a8dc7 simulates today's stack and four elements on the
schematic, each at the stack's 12 uA from an ideal source, at every point of
the sizes file, and steps the current by 1% either way for each device's
slope. The costing then takes, at tt and ss_hot, the sensitivity of the
equations at 50% of vdd with the budget's follower offset and source, the
element's and the replica's Vth sigma as drawn (the kit's term, the element
adding it as it stands), the I_LS chain's current sigma of the linearised
run (0.58% at ss_hot) through both slopes added, the worst follower offset
of the three levels (0.875 mV at ss_hot) and the series pair's 0.73 mV. The
H1 margin is what H1 leaves at ss_cold after the budget's 20 mV. The figures
below are from ``studies/candidate_a.json``.

================  ======  ======  ======  =====  =====  =====  ======  ======  ======  ======
Stack             V_LS    V_LS    H1 m    S tt   S      S hot  Stack   Chain   Path    Pair
                  cold    hot     (V)                   ff_c   (mV)    (mV)    hot     hot
                  (V)     (V)                                                  (%)     (%)
================  ======  ======  ======  =====  =====  =====  ======  ======  ======  ======
today, 2 x 210    1.325   0.963   0.007   2.54   2.36   4.02   1.326   0.653   0.762   3.23
A, 16/8 um        1.289   1.080   0.043   2.15   2.14   2.48   1.042   1.147   0.494   2.10
A, 11.2/8 um      1.327   1.137   0.005   1.87   1.92   2.04   1.089   1.317   0.439   1.86
A, 24/8 um        1.253   1.027   0.079   2.47   2.39   3.05   1.004   0.995   0.569   2.41
A, 32/16 um       1.286   1.076   0.046   2.17   2.15   2.51   0.954   1.144   0.489   2.08
================  ======  ======  ======  =====  =====  =====  ======  ======  ======  ======

S is in % per 10 mV. The element of W/L 2 (16/8 um) raises V_LS at ss_hot by
0.117 V, brings S there from 4.02 to 2.48% per 10 mV, and meets the 0.50%
per path of the split at ss_hot (0.494%) and at tt (0.430%), where today's
stack gives 0.762% and 0.487%. Its slope against current (144 mV per unit of
ln I, the replica's 54 mV) nearly doubles the chain's term, which is now the
largest after the stack, so the margin to 0.50% is small. The chain taken
toward 0.4% of current sigma, as the plan asks, would bring it to about
0.8 mV and the path near 0.45%. W/L 1.4 takes nearly all the H1 room for a
lower S. The figures are estimates: the sensitivity of the equations lies
above the extracted cell's (section 9.4), the stacks are not drawn, the
element's well with its deep n-well on vhv is not built, and ff_cold is
costed by S alone. No candidate was built or run through sign-off, so the
pair rows stay pending.

9.8 Candidate A built
---------------------

grats size now offers the stack of candidate A beside the stacks of
replicas. The kit lists four elements of ``nfet_01v8_lvt`` (11.2/8, 16/8,
24/8 and 32/16 um, two fingers each). Each sits above one replica, in an
isolated p-well tied to its own source, so its Vgs depends only on the
process, the temperature and I_LS. grats size simulates that Vgs in ngspice
at every point of the sizes file and every I_LS of the grid, and 1% of
current either side for its slope, and adds it to the replica's V_LS from
the fits. The element's threshold sigma is the kit's own term as drawn. The
I_LS chain is charged as a current sigma of 0.76% through the stack's slope
against ln I_LS, which gives the 0.85 mV of the former budget through two
replicas at 125 C and grows with the element's steeper slope. The stack is
then chosen as before, by the least path sigma of Ron at the binding corner
among the stacks that hold H1 with its 20 mV margin, H4, the stack's sigma
budget and the current share.

The best stacks of the run of ``grats size`` on commit ddefdb1 are given
below, with the best stack of two replicas last. S is in % per 10 mV at
ss_hot, the binding corner of every row, and the H1 margin is what is left
after the 20 mV budget at the tightest point (ss_cold).

=========  ===============  =====  ======  =====  ======  ======  ======  ======  ========  ======
Element    Replicas         I_LS   V_LS    S      Stack   Chain   Drive   Path    Series    H1 m
(um)       (um)             (uA)   hot     hot    (mV)    (mV)    (mV)    (%)     (um)      (V)
                                   (V)
=========  ===============  =====  ======  =====  ======  ======  ======  ======  ========  ======
11.2/8     1 x 210/0.15     12     1.148   1.96   1.082   1.705   2.433   0.477   135.1     0.020
11.2/8     1 x 240/0.15     12     1.142   2.01   1.033   1.703   2.410   0.483   135.1     0.024
11.2/8     1 x 100/0.15     10     1.146   1.98   1.447   1.593   2.544   0.502   135.1     0.022
32/16      1 x 80/0.15      12     1.130   2.08   1.504   1.485   2.511   0.523   135.1     0.033
16/8       1 x 80/0.15      12     1.134   2.05   1.561   1.490   2.549   0.524   135.1     0.030
24/8       1 x 210/0.15     12     1.079   2.48   0.997   1.563   2.297   0.570   135.1     0.024
none       2 x 210/0.15     12     0.968   3.93   1.371   0.818   2.068   0.812   166.1     0.026
=========  ===============  =====  ======  =====  ======  ======  ======  ======  ========  ======

The element of 11.2/8 um over one replica of 210/0.15 um at 12 uA is
chosen, of 4704 candidates of which 909 pass. It raises V_LS at ss_hot from
0.968 to 1.148 V, and so lowers S there from 3.93 to 1.96% per 10 mV. Its
chain term is twice that of two replicas, but the path sigma still falls
from 0.812 to 0.477%. The element is 0.660 to 0.716 V over the points (ff
125 C to ss -40 C), so V_LS now moves 184 mV between ss_cold and ss_hot
against 358 mV before. It takes H1 to its 20 mV margin at ss_cold, where
the driver's headroom deck with the real devices leaves 65 mV. The higher
drive at the hot corners lets the series pair fall from 166.24 to 135.07 um
and the shunt from 21.24 to 17.26 um for the same Ron and isolation_mid
targets. The mismatch row before layout falls from 3.99 to 3.33% at the
95th percentile.

The stack's sigma with the element agrees with its ngspice check, drawn
finger by finger over 200 stacks: 1.082 against 1.067 mV. V_LS of the
whole stack in ngspice agrees with the sum of the simulated element and the
replica's fit within 0.4% at every point. The linearised draws of grats size
give a V_LS sigma of 1.64 mV at tt and 1.69 mV at ss_hot, of which the
reference diode ``Mbn0`` is now the largest term (0.96 and 0.97 mV), ahead
of the replica (0.85 mV) and the element (0.58 mV). The pair predicted from
them is 1.69, 1.66 and 1.65% at tt and 1.83, 1.80 and 1.78% at ss_hot.

The cell was drawn at these sizes and run through ``signoff run
signoff/sky130.toml`` on commit ddefdb1. The pair rows are met at both
corners, as given below with the statistic of the row (the mean plus 3 sigma
of 40 samples).

=======  =====  =====  =====  ===================
Corner   10%    50%    90%    Before (91d18c1)
=======  =====  =====  =====  ===================
tt       1.19   1.16   1.18   1.66 to 1.67
ss_hot   1.38   1.34   1.37   2.79 to 2.83 (20c3ffb)
=======  =====  =====  =====  ===================

The measured pair lies 25 to 30% under the prediction, as it did for the
two-replica stack at tt (section 9.4), because the equations' sensitivity
lies above that of the extracted cell. An earlier build with the element of
16/8 um, the old series pair and shunt, drawn to check the layout before
grats size was changed, gave 1.33 to 1.38% at tt and 1.65 to 1.71% at
ss_hot in the same rows. It was not committed.

The V_LS sigma of the sign-off run is 1.61 mV (30 samples at tt), within
the 2.17 mV row. The follower offset is 1.03 mV in the same 30 samples,
over its 0.99 mV stretch row. The follower is unchanged, and samples 31 to
130 of the same bench and extracted netlist, run outside signoff, give
0.72 mV, and all 130 give 0.81 mV, against 0.74 mV linearised. The first 30
samples are a high draw of the new netlist's random sequence, which the
element's and the narrower pair's devices moved.

Every other row measured at the three CI corners stays met. The
equations and ngspice still differ by more than 10% at two points (section
3), isolation_mid at ff_hot (15.2%) and the bandwidth at hv_hot (10.1%).
The equations now take the well junction at each process and temperature
from the kit's own terms (``sw_pw_dnw_cj``, cta, ctp, tpb and tphp), which
removed the disagreements of the bandwidth at ff_cold and ff_hot. Two tests
compare that junction with the kit's diode in ngspice at ff 125 C and
ss -40 C within 1%.

9.9 Follower solved
-------------------

grats size now solves the follower's devices that the kit's table held
(``grats/size/follower.py``). The run of section 1 gives the figures of this
section.

Tails. Each pair's tail is the PMOS or NMOS unit repeated as often as the
driver's share of the driver_current row (80% of 50 uA) allows once
``Mbn1`` (4 uA), the output stage (12 uA) and I_LS (12 uA) are paid. The
NMOS pair's current flows twice from vhv, through the fold's diodes and
through their mirror, so three tails are paid, and each gets four units
(4 uA), as before.

Offset. Every device of the input stage moves the offset by its threshold's
sigma times its gm over the gm of the pairs that serve the level. Both
pairs sum into one NMOS mirror (``Mn3``, ``Mn4``) through the PMOS fold
(``Mdc``, ``Mdm``, ``Mfc``, ``Mfm``), so where both pairs serve

    sigma^2 = (2 (gp sp)^2 + 2 (gn sn)^2 + 4 (gf sf)^2 + 2 (g3 s3)^2) / (gp + gn)^2

and at the bottom, where the NMOS pair is off and the mirror carries only
the PMOS pair's current,

    sigma^2 = (2 (gp sp)^2 + 2 (g3' s3)^2) / gp^2.

Each s is the kit's Vth sigma as drawn, and each g comes from one ngspice
operating point per point (tt and ss_hot) with every candidate device alone,
diode-connected at its branch current with its body on its source. The
candidates are the PMOS pair in 2 to 16 fingers of 20/4 um, the NMOS pair in
2 to 8 fingers of 15/4 um, five folds at W/L 2/3 (4/6 to 12/18 um) and four
mirrors at W/L 1.6 (8/5 to 32/20 um): the fold's and the mirror's W/L hold
their Vgs where the pairs' headroom (H2) asks, so only their length is
chosen. The target is the split's 1.1 mV less 20%, 0.880 mV, because a
30-sample sigma spreads by 13% at one sigma (1 / sqrt(2 x 29)). The stage
of least gate area whose worse figure at tt and ss_hot meets the target,
with the fold and the mirror at gm/ID of 12 1/V or less, is taken; a tie in
area goes to the lower offset. 256 of the 560 candidates pass, and the
nearest six are given below as the run printed them. The stage of attempt 3
(section 9.1) is given last, from the same hand sum and gm deck
(``grats.size.follower``) run on its shapes alone on the tree of commit
1abc6a3; its gm/ID of fold and mirror is 10.89 1/V.

==========  ==========  =====  =======  =========  ========
PMOS pair   NMOS pair   Fold   Mirror   Worst      Area
(um)        (um)        (um)   (um)     (mV)       (um2)
==========  ==========  =====  =======  =========  ========
120/4       30/4        6/9    24/15    0.861      2136
160/4       30/4        8/12   16/10    0.868      2224
160/4       60/4        6/9    16/10    0.868      2296
120/4       30/4        8/12   24/15    0.861      2304
120/4       60/4        6/9    24/15    0.861      2376
200/4       30/4        6/9    16/10    0.863      2376
160/4       60/4        8/12   16/10    0.868      2464
==========  ==========  =====  =======  =========  ========

The solve takes 120/4 um pairs of PMOS in six fingers, 30/4 um NMOS pairs
in two, folds of 6/9 um and a mirror of 24/15 um in three fingers. The
PMOS pair and the mirror set the bottom of the range, where the figure is
worst, so the solve moves area from the NMOS pair and the fold to the
mirror. The gm/ID of the fold and the mirror is at most 10.86 1/V over
both points.

The hand sum and the linearised run (each device drawn alone on the
schematic switch cell, section 9.3) agree within 2.6% for the solved stage:

=======  ======================  ======================
Point    Hand: bottom / both     Linearised: 10 / 50 /
         (mV)                    90% (mV)
=======  ======================  ======================
tt       0.861 / 0.830           0.869 / 0.809 / 0.827
ss_hot   0.859 / 0.850           0.874 / 0.845 / 0.865
=======  ======================  ======================

The hand sum leaves out the NMOS pair's body effect (its body is on vss),
which the gm deck does not take, and the hand-over between the pairs, where
neither formula holds alone. Against the stage of attempt 3 the offset at
the bottom is the same (0.861 against 0.868 mV), and the offset where both
pairs serve is higher (0.830 against 0.719 mV by hand at tt), for 13% less
gate area. At ss_hot that run gives 0.865 and 0.736 mV for attempt 3.

Compensation. The Miller capacitors are the smallest of the kit's list
(60/10, 120/10, 240/10 and 360/10 um) for which the loop bench on the
schematic switch cell holds 55 degrees (the row's 45 and 10 for the
extracted cell's wiring), its loop gain of 50 dB and the agreement of its
two openings at all seven points.

============  ============  ==========  =========  ==============  ========
Capacitors    Least margin  Loop gain   Largest    Disagreements   Verdict
(um)          (deg)         (dB)        f_u (MHz)
============  ============  ==========  =========  ==============  ========
60/10         34.5          58.2        4.61       11              fails
120/10        48.9          58.2        2.83       0               fails
240/10        62.8          58.2        1.60       0               passes
============  ============  ==========  =========  ==============  ========

The solve keeps 240/10 um, the size of attempt 3. Each size tried runs the
loop bench at seven points, three at once, which took about 2 minutes per
size in this run. grats size prints the loop figures of the size it keeps at
every sign-off corner and crossing, as below, from its run with ``--jobs 4``
on the tree of commit 6f84501, which wrote them into the sizes
file and moved no other figure.

=======  ======  =======  ===========  =======
Point    PM      Gain     Hand-over    f_u
         (deg)   (dB)     gain (dB)    (MHz)
=======  ======  =======  ===========  =======
tt       63.5    73.3     99.4         1.44
ss_hot   64.6    60.0     93.2         1.20
ff_cold  63.5    81.2     102.1        1.60
ss_cold  68.2    76.1     102.4        1.49
ff_hot   62.8    58.2     90.9         1.27
hv_hot   64.6    67.6     93.0         1.21
hv_cold  66.9    75.9     75.9         1.48
=======  ======  =======  ===========  =======

No input stage of other devices of the kit was compared in this run: the
comparison of PMOS alone, NMOS alone and both pairs of section 7 stands.

The cell was drawn at these sizes and run through ``signoff run
signoff/sky130.toml`` on commit 2cd8ecf (SIGNOFF OPEN, on the pending rows
only). Every row measured at the three CI corners is met, the pair rows
at both corners (the mean plus 3 sigma of 40 samples):

=======  =====  =====  =====  =====================
Corner   10%    50%    90%    With attempt 3
                              (ddefdb1)
=======  =====  =====  =====  =====================
tt       1.08   1.15   1.19   1.19 / 1.16 / 1.18
ss_hot   1.25   1.34   1.38   1.38 / 1.34 / 1.37
=======  =====  =====  =====  =====================

The 30 samples of the spread bench give a follower offset of 0.87 mV at
50% of vdd, within the 0.99 mV row (1.03 mV on ddefdb1), and V_LS 1.67 mV,
within the row of 1.9 mV that this commit sets from the split. At 10% of
vdd the same samples give 1.12 mV of offset, over the split's 1.1 mV, which
takes the worst of the three levels; the linearised figure there is
0.87 mV. 130 samples of the same bench on the same cell, run outside CI,
give 0.94, 0.80 and 0.79 mV at 10, 50 and 90% of vdd and 1.74 mV of V_LS,
within the split at every level (*SKY130 driver*, section 9). The least phase
margin on the extracted cell is 62.6 degrees (ss_hot), against 61.4 with
attempt 3.
