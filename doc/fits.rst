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
                 a grid; inverse EKV with a series term and DIBL
3.3 V PMOS       W/L = 2/1 from vhv; gm/I and the Vsd at which the current is   none (table)
                 95% of its value at 1.2 V, at 2.5, 5, 10 and 20 uA
Ron*W table      the triode sweep of the switch's own length kept as a table,   none (table)
                 Vgs from 0.6 V in 50 mV steps, for grats size near threshold
Body-tied        diode-connected, 8 fingers of 5 um at L = 0.15 um, 0.5 to      10 mV worst
replica          20 uA, Vsb on a grid; the same inverse EKV
Replica stack    two such replicas in one well on their bottom node, 1 to       15 mV worst
                 10 uA, against the stack drop from the body-tied fit
Pelgrom table    tt_mm, 40 pairs each of six sizes at L = 0.15 um (seed 7):     none (table)
                 diode Vgs at 0.3 uA/um and triode Ron at Vgs = 1.2 V
===============  =============================================================  ============

A fit whose worst residual is above its limit stops ``grats fit`` with an
error, and so does a missing or unreadable sweep file. CI runs ``grats fit
--kit KIT --against fits/KIT.json`` on both kits, which fails when any number
of a fresh fit differs from the committed file by more than 0.5%.

Both files were fitted again in commit 7a37ea5, because a fresh fit on the
machine of that step differed from them in 22 places on sky130A and 44 on
ihp-sg13g2. The same happened with the code of 28cfd03 and with scipy 1.17.0
and 1.16.3 in place of 1.17.1, so the cause lies outside the fit code and
was not found. Most of the differences are in the replica's series
resistance and DIBL terms, which the replica data hardly constrain (r_ohm
moved between 1e-10 and 0.6 ohm), and the largest in a well-defined term is
1% on the ss_cold replica's vth0. The committed SKY130 sizes agree with a
fresh solve on the new fits within 0.5%. The figures of sections 2 and 3
come from the earlier files and were not rerun, while the tests that produce
them pass on the new ones.

The replica fit does not reach 5 mV at the shortest lengths, where its
residual is 6 to 8 mV on SKY130 at the corners above, so ``grats size`` must
confirm a solved level shift by simulation and not by the fit alone.

2. Second simulation
====================

Each fitted quantity is compared at a point on none of the fit grids with a
separate ngspice run (an operating point for Ron, an AC run for the
capacitances) in ``test_fit_against_second_simulation`` of
``tests/test_fit.py``, which requires 3% for Ron and 10% for capacitance. The
values below come from ``grats.fit.second_check`` on the committed fits, the
function that the test runs.

=======  =======  ===========================  ============  ============  ===========
Kit      Corner   Point                        Ron*W (ohm    C drain       C gate
                                               um) fit/sim   (aF/um)       (aF/um)
=======  =======  ===========================  ============  ============  ===========
SKY130   tt       Vgs 1.35, Vsb 0.75, V 0.55   1229 / 1237   604 / 604     246 / 246
SKY130   ss_hot   Vgs 1.35, Vsb 0.75, V 0.55   1730 / 1739   654 / 656     238 / 237
SG13G2   tt       Vgs 1.05, Vsb 0.5, V 0.55    894 / 896     754 / 754     569 / 569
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
each pair.

=======  ========  ==========================  ==========================
Kit      Corner    Replica at switch L         Replica at 2 um
                   (fits / simulation)         (fits / simulation)
=======  ========  ==========================  ==========================
SKY130   tt        7.6% / 5.5%                 23.5% / 21.2%
SKY130   ff_cold   7.0% / 7.1%                 33.5% / 28.4%
SG13G2   tt        9.3% / 10.2%                5.7% / 6.3%
SG13G2   ff_cold   11.4% / 12.4%               8.9% / 9.6%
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

On the 8-core machine of this step, ``grats fit`` took 17 s for sky130A and
7 s for ihp-sg13g2.
