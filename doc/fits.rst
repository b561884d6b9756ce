.. ===========================================================================
.. fits.rst
.. Device fits of grats fit
.. ===========================================================================

==============
Device fits
==============

1. Method
=========

``grats fit --kit KIT`` writes ``fits/KIT.json`` from one ngspice run per
corner. The runs go to a worker pool with one thread each, in a run folder of
their own, and a progress line counts the corners. SKY130 uses
``sky130.lib.spice`` of the combined models. SG13G2 uses the kit's OSDI
models with ``cornerMOSlv.lib`` and ``cornerMOShv.lib``. The corners are those
of the specification and the crossings, as listed below. On SKY130 the
Pelgrom table is one more run of the pool.

=========  =======  ======
Corner     Process  T (C)
=========  =======  ======
tt         tt       27
ss_hot     ss       125
ff_cold    ff       -40
sf         sf       27
fs         fs       27
ss_cold    ss       -40
ff_hot     ff       125
=========  =======  ======

The supply does not enter the device sweeps, so fast and hot at low supply is
the corner ff_hot. The quantities are fitted as follows.

===============  =============================================================  ============
Quantity         Sweep and equation                                             Limit
===============  =============================================================  ============
Triode Ron*W     one finger at Vds = 2.5 mV, Vgs and Vsb on a grid, three       3% worst
                 lengths; Ron*W = c + (a + b (Vgs + Vth)) / (Vgs - Vth),
                 Vth = Vth0 + gamma (sqrt(2phi + Vsb) - sqrt(2phi)), on points
                 at least 0.3 V above threshold; Rs*W from c against L
OFF capacitance  one OFF finger (gate at 0 V) with the layout's ad, pd, as,     3% worst
                 ps, drain or source driven at 1 MHz from 0 V up; junction per
                 um fitted as cj0 / (1 + V / pb)^m from 0.2 V, overlap per um
                 kept as a table
Replica Vgs      diode-connected, 1 um wide, four lengths, 2 to 26 uA, Vsb on   10 mV worst
                 a grid; inverse EKV with a series term
3.3 V PMOS       W/L = 2/1 from vhv; gm/I and the Vsd at which the current is   none (table)
                 95% of its value at 1.2 V, at 2.5, 5, 10 and 20 uA
Ron*W table      the triode sweep of the switch's own length kept as a table,   none (table)
                 Vgs from 0.6 V in 50 mV steps, for grats size near threshold
Body-tied        diode-connected, 8 fingers of 5 um at L = 0.15 um, 0.5 to      10 mV worst
replica          20 uA, Vsb on a grid; the same inverse EKV
Replica stack    two such replicas in one well on their bottom node, 1 to       15 mV worst
                 10 uA, against the stack drop from the body-tied fit
Pelgrom table    tt_mm, 400 pairs each of six sizes at L = 0.15 um (40 a run,  none (table)
                 seeds 7 to 16): diode Vgs at 0.3 uA/um and triode Ron at
                 Vgs = 1.2 V
===============  =============================================================  ============

A fit whose worst residual is above its limit stops ``grats fit`` with an
error, and so does a missing or unreadable sweep file.

1.1 Held parameters
-------------------

Every fit is a bounded least-squares problem run to tight tolerances, and a
parameter that the sweep cannot determine is held and written down as held,
with its reason, in the fit's ``held`` table. Two rules apply.

* The diode's Vds is its Vgs, so a DIBL term divides the whole of the inverse
  EKV, and 1 + dibl scales vth0, gamma, n and r_ohm together. No sweep of a
  diode separates it, so dibl is held at 0 in every replica fit and the other
  four absorb it. The lower bound of n is 2/3, the reach that n / (1 + dibl)
  had while dibl was fitted up to 0.5.
* A parameter that ends within 1% of its range from a bound is fitted again
  held on that bound, and stays held where the fitted curve moves by less than
  a hundredth of its comparison tolerance (section 1.2). On the sweeps of
  ``grats fit`` on the tree of commit b489823 the largest move of a held parameter is 0.0019 of that
  hundredth and the smallest move that keeps a parameter free is 4.3 times
  it, so no choice sits near its bar. The terms held this way are the series
  term of the SKY130 body-tied replica at every corner and of 22 of the 28
  SG13G2 replica fits, the drive term of 11 of the 21 SKY130 triode fits, phi2
  on its floor in 12 SKY130 fits of the shortest length, and n of the 2 um
  SKY130 replica at ss_hot and ff_hot.

The triode fit uses the points at least 0.3 V above threshold. The first
choice of points is the upper half of the Vgs range at each Vsb and each later
one comes from the threshold of the fit before, until the choice repeats. A
point near the floor can make two choices alternate (the 0.15 um SKY130 fit
at ss_hot), and then the points common to both are fitted. The earlier first
choice, a fit on every point, depended on where that fit started, because the
clamped overdrive makes its cost rough below threshold.

Each fit also records the condition number of its Jacobian over the free
parameters, with every column scaled to unit length. A fit whose condition
is over 1e5 stops ``grats fit``, because a flat direction is left. In the
files written by ``grats fit`` on commit b489823 the conditions lie between 58 and 2400. Before dibl was held
the replica fits lay near 2e8.

1.2 Comparison with the committed file
--------------------------------------

CI runs ``grats fit --kit KIT --against fits/KIT.json`` on both kits. The
comparison reads what a fit is for. Each fitted curve is evaluated with the
committed and with the fresh parameters at every point of its sweep grid
(the triode fit on the grid points above its overdrive floor) and at the
check point of section 2, and the two curves are compared in the units of the
data. The tables of simulated data (the Ron*W table, the capacitance tables,
the stack drops, the PMOS points and the Pelgrom sigmas) are compared in the
same units. The tolerances are given once in the kit's ``FIT`` table, as
follows.

==============  ==========  ===================================================
Key             Tolerance   Applies to
==============  ==========  ===================================================
vgs_mv          0.5 mV      replica curves, stack drops, PMOS Vsg and Vsat,
                            V_LS and shift of the flatness study
ron_pct         0.5%        triode curves, the Ron*W table, the series split at
                            the check point, flatness (in points)
cap_pct         0.5%        junction curves and the capacitance tables
gain_pct        0.5%        PMOS gm/I
sigma_pct       0.5%        Pelgrom coefficients and sigmas
parameter_pct   0.5%        parameters that the fit determines
==============  ==========  ===================================================

A parameter is compared only where the fit determines it, which is taken to
mean that the change of that parameter which moves the fitted curve by its
tolerance (RMS over the grid, the other free parameters fitted again, from the
linearised Jacobian) is under ``parameter_pct`` of its value. On the committed
files no replica parameter passes that test, because vth0, n, ispec_a and
r_ohm still trade against each other at the 0.5 mV level. The held
parameters of both files must be the same, and so must every count, grid and
name. A difference over its tolerance exits 1, and a missing or unreadable
file or key exits 2.

The earlier comparison held every number of the file to 0.5%. On this
machine (8 cores of an AMD EPYC) a fresh fit with the code of commit 4a5ce72
differed from the committed files in 22 places on sky130A and 44 on
ihp-sg13g2, while the sweep data agreed to six digits. The differences lay on
dibl and on terms at their bounds, and the files had already been fitted
again once for that cause in commit 7a37ea5. With the held parameters, fits
started from two other initial points give parameters within 0.2% and curves
within the tolerances (``test_a_fresh_fit_from_other_starts_agrees`` of
``tests/test_fit_compare.py``). Both files were then fitted again with the
held parameters. Their replica, junction and stack curves lie within the
tolerances of the old files. The triode fits take other points, so three
triode curves move by 0.7 to 1.4% and the series split by up to 2.6%, and
the flatness of the 2 um SKY130 replica at ff_cold moves by 1.0 point. The
triode fits and the series split enter the check point and none of the
sizes. A fresh ``grats size`` on the new fits agrees with the
sizes file of commit 4a5ce72 within the tolerances of its figures (section 1
of *Sizing of the SKY130 cell*), and the sizes file was written again from it.

The replica fit does not reach 5 mV at the shortest lengths, where its
residual is 6 to 8 mV on SKY130 at the corners above, so ``grats size`` must
confirm a solved level shift by simulation and not by the fit alone.

2. Second simulation
====================

Each fitted quantity is compared at a point on none of the fit grids with a
separate ngspice run (an operating point for Ron, an AC run for the
capacitances) in ``test_fit_against_second_simulation`` of
``tests/test_fit.py``, which requires 3% for Ron and 10% for capacitance. The
values below come from ``grats.fit.second_check`` on the committed fits of the
held parameters (commit b489823), the function that the test runs.

=======  =======  ===========================  ============  ============  ===========
Kit      Corner   Point                        Ron*W (ohm    C drain       C gate
                                               um) fit/sim   (aF/um)       (aF/um)
=======  =======  ===========================  ============  ============  ===========
SKY130   tt       Vgs 1.35, Vsb 0.75, V 0.55   1230 / 1237   604 / 604     246 / 246
SKY130   ss_hot   Vgs 1.35, Vsb 0.75, V 0.55   1730 / 1739   654 / 656     238 / 237
SG13G2   tt       Vgs 1.05, Vsb 0.5, V 0.55    894 / 896     754 / 754     569 / 568
SG13G2   ss_hot   Vgs 1.05, Vsb 0.5, V 0.55    1127 / 1128   761 / 761     555 / 554
=======  =======  ===========================  ============  ============  ===========

3. Replica and flatness
=======================

The first design review, finding 1, found that a replica of the switch's own
length under-compensates and a long one over-compensates. The fits give the
device flatness of the switch with a replica at I_LS = 5 uA in a 1 um wide
device, the constant element being set so that V_LS is 1.34 V (SKY130) or
1.1 V (SG13G2) at the top of the range (``replica_flatness`` in
``fits/KIT.json``). The same replica and switch finger, joined through an
ideal shift in one ngspice run over the nine levels
(``test_replica_flatness_against_simulation``), give the second column of
each pair. Both columns were run again on the fits of the held parameters
(commit b489823).

=======  ========  ==========================  ==========================
Kit      Corner    Replica at switch L         Replica at 2 um
                   (fits / simulation)         (fits / simulation)
=======  ========  ==========================  ==========================
SKY130   tt        7.5% / 5.5%                 23.8% / 21.2%
SKY130   ff_cold   7.0% / 7.1%                 33.0% / 28.4%
SG13G2   tt        9.5% / 10.2%                5.9% / 6.3%
SG13G2   ff_cold   11.7% / 12.4%               9.2% / 9.6%
=======  ========  ==========================  ==========================

These differ from the hand figures of the review. On SKY130 the short switch
has a weak body effect (the triode fit gives gamma near 0.15), so a replica
of the switch's own length tracks it and a long replica, with gamma near 0.4,
over-compensates. On SG13G2 the long replica does better. The test accepts 2
points between fits and simulation. It holds on SG13G2 and misses on SKY130
by up to 5 points, which stays a listed expected failure, so ``grats size``
must confirm the chosen replica by simulation.

4. PMOS saturation
==================

The 95% saturation voltage of the SKY130 ``pfet_g5v0d10v5`` at W/L = 2/1 is
0.70 to 0.88 V over 2.5 to 20 uA at tt, ss_hot and ff_cold, far above the
0.15 V that the headroom budget H1 gives the I_LS source. The SG13G2
``sg13_hv_pmos`` gives 0.19 to 0.63 V. The I_LS source must therefore be
sized for compliance in ``grats size``, and H1 checked with its real
saturation voltage.

5. Run time
===========

On the 8-core machine of this step (an AMD EPYC), on the tree of commit
20c3ffb, ``grats fit`` took 39 s
for sky130A and 7 s for ihp-sg13g2.

6. Pelgrom table
================

The Pelgrom table holds the single-device sigma of the diode's Vgs and of
the triode Ron at six sizes. ``grats size`` takes the single-finger rows at
the finger width of a device and divides by the square root of its fingers,
because the layout draws each finger as a device of its own and the kit
scales each draw with that device's width. One seed of 40 pairs left the
5/0.15 um row at 5.16 mV, 14% under the kit's own term (3.356 mV um times
1.5445 over the root of the area, 5.985 mV), which was one of the two causes
of the 19.7% between the stack's sigma of ``grats size`` and its ngspice
check (*Sizing of the SKY130 cell*, section 3). The table therefore takes
ten seeds of 40 pairs, since one deck of 400 pairs did not reach its
operating point within 600 s. In the table of commit 20c3ffb the rows at 1,
2 and 5 um lie 1.9% over, 4.6% under and 0.8% under the kit's term (20.79 against 20.41, 10.69 against 11.21 and
5.94 against 5.985 mV), within the sampling error of 400 pairs (3.5%) or
near it.
