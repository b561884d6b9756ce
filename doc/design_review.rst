..
   ===========================================================================
   design_review.rst
   Design review findings and what covers them
   ===========================================================================

==============================
Crosspoint tile design reviews
==============================

The plan of the crosspoint tile has had three design reviews. The failing cases
they raised, the change made for each and the run that will cover it are
recorded here. The T-switch cell of each kit and grats size on SKY130 are
built so far.

1. First design review
======================

The eleven findings of the first design review are listed below. Their figures
come from its hand cases and single-device ngspice operating points. Numbers
in the Fix column are sections of the plan of the crosspoint tile.

.. csv-table::
   :header: "#", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 4, 30, 9, 33, 24

   1, "A replica at the switch's own L runs saturated, so flatness fails. A
   long one over-compensates.", high, "Replica W, L and place, and I_LS, sized
   per kit at the worst corner and crossings (2.2, 2.4).", "grats fit gives
   the flatness of a replica at the switch's L and at 2 um, at tt and
   ff_cold, from its fits and from a simulation (*Device fits*, section 3).
   grats size, the ron bench with the driver and the crossings run are not
   built yet."
   2, "At ss_hot on SKY130 node a sits tens of mV below vhv, so the I_LS source
   sags.", high, "H1 with follower offset and source saturation, V_LS,max
   capped, constant element near 0.15 V, wider series devices, in-loop level
   shift as fallback (2.2, 2.3).", "grats fit gives the saturation voltage
   of the 3.3 V PMOS, 0.70 to 0.88 V at W/L = 2/1 on SKY130 (*Device fits*,
   section 4). H1 in grats size with the real source and the ron bench at
   ss_hot printing node a are not built yet."
   3, "A diode-connected PMOS constant element drops too much and breaks H1
   and H4.", high, "Poly resistor on both kits (2.2).", "Not built yet. The H4
   figure of grats size and the switching bench."
   4, "Monte Carlo on one pair of paths misses the line-length spread.", high,
   "All 16 paths in every sample, wiring equalised to 1%, large replica and
   I_LS source (2.4, 5).", "Not built yet. The mc bench, grats size's Pelgrom
   table against a 40-sample run."
   5, "A shunt held off cannot fail the isolation row.", high, "New binding
   row isolation_mid (40 dB), which the shunt fault targets (5, 6).", "The ac
   bench on the T-switch prints isolation_mid_db, and the fault
   shunt_gate_tied_off fails it in signoff run. The tile version is not built
   yet."
   6, "The -3 dB point can lie beyond a 10 GHz sweep.", high, "Sweep to
   50 GHz, no crossing given as a labelled lower bound (5).", "The ac bench
   sweeps to 50 GHz and prints bw_lower_bound. tests/test_figures.py holds
   the cases with no crossing, a crossing at the first point and a lower
   bound that the two computations disagree on."
   7, "OFF cells keep bias through floating mirror gates, hidden by
   subtraction.", high, "Mirror gates clamped to their rail while OFF, idrv
   with four ON over four and nothing subtracted (2.4, 5).", "The tile is not
   built yet. The drive bench prints the vhv current of one OFF switch cell
   (9.4 pA extracted at tt with gmin at 1e-15 S), and tests/test_off_current.py compares it on
   the schematic with the cell's vhv devices alone. The clamped sources pass
   14 fA each with gmin at 1e-15 S (*SKY130 driver*, section 4)."
   8, "A shorted level-shift diode opens the path, and a voiding state check
   would crash the run.", medium, "state_ok printed and never voiding, extra
   fault with a fixed resistor drop (5, 6).", "The ron bench prints state_ok
   and never voids a run on it (tests/test_figures.py, a low drive gives 0).
   The fault level_shift_diode_shorted is not built yet, because the driver
   is not. The fault level_shift_fixed is retired, because with the body tie a
   fixed drop is what the design intends against level (*Grats crosspoint
   tile: architecture*, section 6)."
   9, "I_LS alone turns the cell on far slower than the 30 ns stretch row.",
   medium, "Buffer PMOS source and well on node a, turn-on boost capped by H4
   (2.2, 2.5), now ended by sensing node a (section 2.2).", "Not built yet.
   The switching bench at every corner and ss -40 C, the drive bench."
   10, "Five corners and Monte Carlo on two kits exceed the 60 minute CI
   limit.", high, "CI corners tt, ss_hot and ff_cold, one run per bench per
   corner, short transients (6.1).", "The timed .ci/run in section 3."
   11, "H5 as first written could never hold.", low, "drv1 of an OFF cell held
   at vss (2.3).", "Not built yet. The ron and ac benches, OFF cells."

2. Second review
================

The second review of the plan raised five cases. Cases 3 and 5 were run on the
SKY130 T-switch schematic by tests/test_second_review.py, with the drive held
by a bench source. The others were worked by hand, because the decoder and
the driver are not built yet. The rules that came out of them are in *Rules
for blocks not built yet*, and the pending rows named below stay open.

2.1 Read-back and the decoder
-----------------------------

The checkerboard writes the value a0 xor b0, and the final clr only tests the
latches that are ON at that moment, so a decoder that ignores or swaps address
bits reads back without error. Nothing was simulated. The status is not built
yet, and the address walk is a rule of the read-back bench (*Rules for blocks
not built yet*, section 2, and pending row grats:bench:readback).

2.2 Turn-on boost
-----------------

A boost ended by a timer keeps 20 uA in the level shift after node a has
settled, which raises its drop and carries drv1 about 0.45 V above its static
level by the estimate of the case. Nothing was simulated. The status is not
built yet. The boost now ends on sensing node a, and the switching bench
reports the peak against H4 (*Rules for blocks not built yet*, sections 1
and 3, and pending rows grats:cell:sky130_driver, grats:cell:sg13g2_driver
and grats:bench:switching).

2.3 vdd at maximum with vhv at minimum
---------------------------------------

At SKY130 vdd 1.98 V and vhv 3.00 V, H1 leaves 3.00 - 1.782 - 0.05 - 0.15 =
1.02 V for V_LS against about 1.34 V as sized. tests/test_second_review.py
held the drive at V(mid) + V_LS at the ss process with the signal at 1.782 V,
and gave the Ron below.

======  ================  ================
Temp    V_LS = 1.34 V     V_LS = 1.02 V
======  ================  ================
125 C   37.4 ohm          128 ohm
-40 C   27.0 ohm          185 ohm
======  ================  ================

The case held, and is worse than the case estimated. On the bulk-on-vss cell
of the previous release, at the series width of grats size (202.4 um) and
with the drive that the crossing leaves at the top of the range (0.903 V at
125 C and 0.978 V at -40 C, from sizes/sky130A.json), the test gave 235 and
201 ohm of channel.

The test now runs the body-tied cell (test_case3_ron_at_high_vdd_low_vhv,
vdd 1.98 V, ss, schematic netlist with the well's isolation on 1.98 V). It
gives 39.2 ohm of channel at 125 C and 24.7 ohm at -40 C, which with the
contact (4.2 ohm) and tile-line (5.48 ohm) allowances of grats size is 48.9
and 34.4 ohm, so the case is met and the test is an ordinary one. The margin
at 125 C is 1.1 ohm. grats size gives 50.0 and 34.9 ohm at the same points.
The crossings run on the extracted switch cell with its driver must still
include this point at slow process, hot and cold (*Rules for blocks not built
yet*, sections 4 and 5, and pending row grats:doc:crossings).

2.4 Mismatch budget
-------------------

For 16 normal samples the mean range is 3.532 sigma and its standard deviation
0.750 sigma. By hand calculation, 1.2% sigma per path gives 3.532 x 1.2 +
3 x 0.750 x 1.2 = 6.94%, above the specification's 5%, and the row allows at
most 5 / (3.532 + 2.25) = 0.865% before the 1% nominal spread. The case held,
and grats size is not built yet. The budget is now 0.8% per path (*Rules for
blocks not built yet*, section 4, and pending row grats:cli:size).

2.5 H4 and the column-side oxide
--------------------------------

tests/test_second_review.py ran the T-switch at tt and 27 C, with a 50 ohm
source from 1.62 V (0.9 x vdd), a 50 ohm load to vss and drv1 held at
V(mid) + 1.34 V. It gave the figures below.

==================  ==============  ==============
Quantity            110 um cell     202.4 um cell
==================  ==============  ==============
drv1 - V(mid)       1.340 V         1.340 V
drv1 - V(col)       1.481 V         1.427 V
drv1 - V(row)       1.147 V         1.238 V
Ron                 26.0 ohm        13.2 ohm
==================  ==============  ==============

The first column is the cell of the first release. The second is the cell at
the series width of grats size, from the same test on the present build. The
case held, because the column end sees 0.09 to 0.14 V more than H4 measured
from mid. The 1.48 V stays below the SKY130 limit of 1.98 V, but the same drop
would break the SG13G2 limit of 1.32 V. H4 is now drv1 less the lowest of
V(row), V(mid) and V(col), with the load and source as above. The test checks
the new H4 on the SKY130 cell with the bench drive and passes. The driver is
not built yet (*Rules for blocks not built yet*, sections 1 and 3, and the two
driver pending rows).

3. Review of the change to a body-tied switch
=============================================

The five findings of the review of the change are listed below with the run
or test that covers each. Numbers in the Fix column are sections of the plan
of the crosspoint tile. The figures come from ``grats size --kit sky130A
--ports 4x4 --ron 50 --flat 10% --iso 50dB@100MHz --bw 400MHz``, recorded in
sizes/sky130A.json.

.. csv-table::
   :header: "#", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 4, 30, 9, 27, 30

   1, "V_LS sized down to about 1.0 V puts Ron at 4.3 to 4.9% per 10 mV, and
   the mismatch statistic near 14.5%.", high, "V_LS sized for the sign-off
   corners, falling at the top levels only at the vdd-max, vhv-min crossing
   (2.3, 2.4).", "grats size computes the statistic from the fitted Ron*W
   table at tt (2.85% per 10 mV at the solved drive of 1.05 V). It gives 6.1%
   median and 6.6% at the 95th percentile with the follower at its 2.5 mV
   budget, so the row is not met before layout and the follower must stay
   under about 1 mV (test_mismatch_row_before_layout, an expected failure).
   On the extracted body-tied cell the ron bench at the sized V_LS of each
   sign-off corner gives 0.0005 to 0.0021% flatness, and at the crossing's
   top-of-range drive the cell holds Ron (test_case3_ron_at_high_vdd_low_vhv).
   The crossing run of the extracted switch cell prints node a and V_LS
   per level (*SKY130 driver*, section 8). The mc bench is not built yet."
   2, "At the crossing the I_LS source has 0.2 V and sags, and a 40 dB loop
   adds gain error.", high, "H3 at 50 dB, source sag budgeted, cascode where
   H1 leaves room (2.3, 2.4).", "grats size finds no stack that meets H1 at
   slow and cold with a cascoded source (0.30 V) and takes a simple one
   (0.20 V), with 23 mV of H1 margin there. The real source needs 0.212 V
   at 125 C. The follower's loop bench (benches/driver_run.py loop) gives
   59.7 dB at the least, at ff_hot, over the range with the hand-over, and
   grats size prints H3 at every point. On the extracted switch cell the
   loop bench of signoff gives 60.4 dB at the least (ss_hot), 88.2 dB in
   the hand-over and 57.7 degrees of phase margin (ff_cold), and the fault
   follower_compensation_small is caught by the phase margin row (-29.9
   to -31.1 degrees). The ron bench on the extracted
   switch cell with its own driver gives 0.56 to 1.78% flatness at the
   sign-off corners, and the crossing run (studies/sky130_crossings.toml)
   13.8% at hv_cold, where V_LS falls from 1.30 to 1.20 V at the top level
   only."
   3, "A resistor-sized shift fails H1 at its high corner and Ron at its low
   one.", high, "A diode stack, at most a small trim, resistor corners in H1
   (2.2, 2.3).", "grats size tries trims of 0, 5 and 10 kohm at +-20% and
   takes none. H1 and Ron are judged at the trim's corners
   (test_h1_holds_where_required, test_width_three_percent_under_fails_ron).
   The ron bench at ss_hot, with V_LS = 0.923 V from the sizes file on the
   extracted body-tied cell, gives 43.5 ohm (48.9 ohm with the tile's lines),
   and on the extracted switch cell with its own driver 40.3 ohm (45.8 ohm).
   grats size prints H1 with the real I_LS source at every point."
   4, "The 0.86% ceiling leaves out the spread, the three levels and the
   sampling spread.", medium, "0.65% per path (2.4).", "grats size draws all
   three, with the 1% nominal spread, over 2000 repeats of 40 samples, and a
   second numpy computation agrees within 5% (test_mismatch_second_computation_agrees,
   test_statistic_against_range_constants)."
   5, "A 1/0.15 replica has 21.5 mV of Vgs sigma, and a wide one drops too
   little.", high, "A stack of two wide replicas in one well on c (2.2,
   2.4).", "grats size solves 2 x 80/0.15 um at 3 uA. The Pelgrom table of
   grats fit gives 1.93 mV for it, and a 40-instance tt_mm run of the stack
   gives 2.42 mV, a 20% disagreement that grats size prints (an expected
   failure of test_equations_agree_with_ngspice). The stack's drop per corner
   feeds H1 in grats size, and the driven ron bench prints V_LS per level."

Of what the reviewer found sound, the two planted faults still fail their
rows on the body-tied cell in ``signoff run signoff/sky130.toml``. The
isolation stays on vdd, above mid at every level, and the ron bench fails any
level where the load current departs from the source current by more than
1%, which a forward-biased well junction would cause.

4. CI time
==========

The whole .ci/run is timed on the machine that runs it, and the time is
recorded below together with that machine's core count. The driver's run
overlapped another CI run on the same machine for most of its length. Each run is bash
.ci/run on a clean clone with an empty HOME, after the commit that ends the
step.

=========================  =========  =====
Step                       Time       Cores
=========================  =========  =====
SKY130 T-switch            68 s       8
ron and ac benches         104 s      8
SG13G2 T-switch, rules     149 s      8
grats fit                  206 s      8
Parallel build repair      249 s      8
grats size on SKY130       399 s      8
Body-tied SKY130 T-switch  494 s      8
Driver and switch cell     1078 s     8
Loop and spread benches    2032 s     8
=========================  =========  =====

The loop and spread benches' run shared the machine with a study that ran
three ngspice runs at once for part of its length. Its fault check took
666 s, because the faults run each configuration on one core and the loop
bench runs there at three corners, clean and planted.
