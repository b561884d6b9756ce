..
   ===========================================================================
   design_review.rst
   Design review findings and what covers them
   ===========================================================================

==============================
Crosspoint tile design reviews
==============================

The plan of the crosspoint tile has had four design reviews. The failing cases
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
Pair bench, I_LS chain     1006 s     8
Follower solved            1595 s     8
=========================  =========  =====

The loop and spread benches' run shared the machine with a study that ran
three ngspice runs at once for part of its length. Its fault check took
666 s, because the faults run each configuration on one core and the loop
bench runs there at three corners, clean and planted.

The follower's run (commit 69c3566) had the machine to itself. From
commit 0db7cb4 ``make test`` runs the tests, grats fit with grats size, and
the rules with both sign-offs side by side, so the time is that of the
longest branch, not the sum. In this run the tests took 1394 s, the spec
check of the SKY130 sign-off 781 s and its fault check 638 s. An earlier
clean-clone run of commit d0fc759 stopped after 38 minutes on the sign-off's
lock check, because a pending row's key was not on the locked list; in it
the SKY130 spec check took 1431 s, before the mc and spread decks took the
KLU solver in commit 6f84501.

The pair bench's run (commit 7d924f6, with the regenerated fits)
had the machine to itself. It adds 60 samples of two extracted switch cells
to the SKY130 spec check, which took 410 s in a separate run of ``signoff
run signoff/sky130.toml``, and the run as a whole was shorter than the
previous one, whose time was taken on a shared machine.

5. Review of the matched drive
==============================

The review of the matched drive (*Design review of the crosspoint tile plan*,
section 4) raised five findings. Findings 1 and 2 came with their worked cases
and are fixed in section 2.6 of the plan. Findings 3 to 5 came as a summary,
so their cases are worked by ``studies/matched_drive_review.py``, which writes
``studies/matched_drive_review.json``. The script reads the sizes of the reviewed drive (section 5.5),
the fits and the pair rows of signoff/sky130.toml at run time and makes seven
ngspice runs on the schematic, one thread each and at most three at once.
tests/test_matched_drive_review.py checks each hand formula against a hand
value, and reruns the script against the record within 2e-5.

The cases were first worked on the sizes before the resize of commit 5678fb6
(stack 2 x 80/0.15 um at 3 uA, NMOS mirror unit 2/2 um). Every figure of
sections 5.1 to 5.3 now comes from the one run given below, on the resized
sizes, and the figures of the old sizes are quoted only where a finding moved.

============  ================================================================
Run           Value
============  ================================================================
Command       ``.venv/bin/python studies/matched_drive_review.py``
Commit        ac24a87, with the sizes of 5678fb6 (record rerun on the
              fits of 7a37ea5, unchanged to five digits)
Sizes         stack 2 x 105/0.15 um at 4 uA, series 200.8 um, shunt 25.65 um
ngspice       seven runs, one thread each, at most three at once
Wall time     14 s on 8 cores
============  ================================================================

The record was run again on the sizes of the matched drive (commit
6a33d27: stack 2 x 210/0.15 um at 12 uA, series 166.24 um, shunt
21.24 um, the follower of *Sizing of the SKY130 cell*, section 9) with the
same command. Sections 5.1 to 5.3 keep the figures of the run of commit
ac24a87 as they were; section 5.4 gives what the new run moved.

The five findings are listed below with what covers each.

.. csv-table::
   :header: "#", "Failing case", "Severity", "Covered by", "Status"
   :widths: 4, 30, 9, 30, 27

   1, "The V_LS line is spent by the two 80/0.15 um replicas alone, so one
   path has 0.70% against 0.65%.", high, "mc bench, signoff/sky130.toml
   (pair rows at tt and ss_hot), and the resize of the I_LS chain and the
   stack in grats size", "Fixed. The pair rows are met at tt and ss_hot
   with the stack of candidate A since commit ddefdb1 (section 5.5)."
   2, "The split is set at tt, where the sensitivity is lower than at
   ss_hot.", high, "mc bench, signoff/sky130.toml (pair rows at tt and
   ss_hot)", "Fixed in the plan. The pair rows run at both corners."
   3, "Raising V_LS by a denser stack may be out of reach within H1, and stacks
   were chosen by sensitivity at tt.", high, "Section 5.1.
   test_a_denser_stack_raises_v_ls_within_h1 (an expected failure) and
   test_binding_point_is_ss_hot", "Holds with the budgets of grats size.
   grats size now ranks the stacks by the path sigma of Ron at ss_hot. A
   stack of one replica under an nfet_01v8_lvt element raises V_LS at ss_hot
   by 0.18 V within H1 (section 5.5)."
   4, "The row-shared fallback has a high fault of its own.", high, "Section
   5.2. test_row_sensed_drive_within_per_path_budget (an expected
   failure)", "Holds. The asymmetry alone is 5.6 to 50 times the per-path
   budget."
   5, "A start-up case of medium severity.", medium, "Section 5.3.
   test_turn_on_holds_h4", "Worked for en rising. The start-up is more than
   twice as long with the resized chain. The boost and the switching bench are not
   built. Without the boost, the extracted cell exceeds H4 at turn-on at ss,
   -40 C with vdd at 1.62 V (*SKY130 driver*, section 12)."

5.1 Denser stacks
-----------------

The case takes the committed stack and every denser stack of the kit's
candidate grid at the same count, either with fewer fingers at the same I_LS
or with more I_LS on the same 21 fingers. With the resize the family holds
eight narrower stacks at 4 uA and two at 5 and 6 uA, where it held six and
three for the old stack. V_LS is grats size's stack solve on the body-tied
replica fit of each corner. The H1 bound at ss -40 C (vdd 1.62 V, vhv
3.00 V) is the one that grats size judges a stack by,
3.00 - 1.458 - 0.02 - 0.20 - 0.02 = 1.302 V with the simple source, and the
resize did not change it. The sensitivity S is grats size's
-d ln(Ron)/dVgs of the fitted Ron*W table, at the drive of the top level. An
ngspice run of every stack at the three corners, and of the ON pair stepped
5 mV either side of each drive at tt and ss_hot, agrees within 0.8% on V_LS
and 2.2% on S.

The stacks of the run of commit ac24a87 are listed below, with the committed
one first (V_LS in V, S in % per 10 mV, stack sigma in mV from the Pelgrom
table against the budget of 1.70 mV).

=========================  =====  ======  =======  ====  ====  ======  =====
Stack                      V_LS   V_LS    V_LS     H1    S     S       Sigma
                           tt     ss_hot  ss -40C        tt    ss_hot
=========================  =====  ======  =======  ====  ====  ======  =====
2 x 105/0.15 um at 4 uA    1.071  0.925   1.300    yes   2.83  4.81    1.69
2 x 10/0.15 um at 4 uA     1.265  1.185   1.460    no    1.55  1.76    5.45
2 x 20/0.15 um at 4 uA     1.206  1.105   1.410    no    1.82  2.26    3.86
2 x 30/0.15 um at 4 uA     1.172  1.060   1.383    no    2.02  2.67    3.15
2 x 40/0.15 um at 4 uA     1.149  1.029   1.363    no    2.17  3.02    2.73
2 x 50/0.15 um at 4 uA     1.130  1.004   1.348    no    2.30  3.34    2.44
2 x 60/0.15 um at 4 uA     1.116  0.985   1.336    no    2.41  3.65    2.23
2 x 80/0.15 um at 4 uA     1.093  0.954   1.318    no    2.62  4.19    1.93
2 x 100/0.15 um at 4 uA    1.075  0.930   1.303    no    2.79  4.69    1.73
2 x 105/0.15 um at 5 uA    1.089  0.948   1.315    no    2.65  4.30    1.69
2 x 105/0.15 um at 6 uA    1.103  0.968   1.326    no    2.52  3.93    1.69
=========================  =====  ======  =======  ====  ====  ======  =====

As before the resize, no denser stack raises V_LS at tt within H1. The
committed stack lies 1.9 mV under the bound at ss -40 C (2.9 mV for the old
stack). The grid now offers a smaller step, one finger fewer
(2 x 100/0.15 um, 5% more current per width), which raises V_LS by 3.9 mV at
tt and by 3.1 mV at ss -40 C, so it passes the bound by 1.2 mV. The smallest
step of current (5 uA) passes it by 12.5 mV. The spread of V_LS from
ss -40 C to ss 125 C falls with density (376 mV committed, 275 mV at
2 x 10/0.15 um), but too slowly to help. The ngspice run gives the same
result at every stack.

The binding corner is still ss_hot, where the committed stack has 4.81% per
10 mV against 2.83% at tt. Within this family the ranking by S is the same at
tt and at ss_hot, because V_LS rises with density at both. A choice made at
tt would therefore pick the same stack, but it understates the gain at the
binding corner by 1.4 to 1.7 times (one step of current lowers S by 6.3% at
tt and by 10.6% at ss_hot). Only the committed stack of the family holds
H1, so no choice by S is left within the budgets of grats size. The resize
did not change how grats size chooses. It still picks the stack that needs
the narrowest series pair, not the least S at any corner, so the rule of the
plan's section 2.6 is not in its code yet.

The reach depends on the H1 budgets. With the source and follower of the
committed driver as grats size's headroom deck measures them at ss -40 C
(0.144 V and 0.8 mV in place of 0.20 V and 20 mV), the bound is 1.377 V,
against 1.359 V with the old source (0.163 V at 3 uA). Every stack from
2 x 40/0.15 um at 4 uA on then holds H1, but the resize also lowered the
stack sigma budget from 2.5 to 1.70 mV, and every narrower stack exceeds it
(1.73 mV at 2 x 100/0.15 um). Only more current on the committed 21 fingers
holds both, with S at ss_hot of 4.30% per 10 mV at 5 uA and 3.93% at 6 uA
against 4.81%. Before the resize five denser stacks held both, down to 3.45%.
This is not settled, because the measured figures leave out the mismatch of
the follower and the source, the source was measured at 4 uA only, and
neither stack has been run in the headroom deck.

5.2 Row-shared fallback
-----------------------

With the follower on the row line, drv1 is V(row) + V_LS, so the drive of the
series pair against mid moves by the signal current times one device's
channel, in the direction of that current. The current is that of a 50 ohm
source at the level into a 50 ohm load to vss through the path at tt
(27.9 ohm). One device's channel is half of 18.2 ohm. The contacts and the
row line between the sensed point and the cell add to it and are left out, so
the figures below are the least. The linear Ron change uses the sensitivity
of the sizes file (2.83% per 10 mV at tt). The fitted Ron*W table and an
ngspice run of the ON pair at tt, with the drive sensed on mid or on the row
and the source on either side, give the other columns (row sources / row
sinks). The figures of the run of commit ac24a87 are given below.

=====  ======  =========  ======  ===============  ===============
Level  I       Vgs shift  Linear  Ron*W table      ngspice
(vdd)  (mA)    (mV)       (%)     (%)              (%)
=====  ======  =========  ======  ===============  ===============
10%    1.41    12.8       3.63    -3.48 / +3.79    -3.69 / +4.11
90%    12.67   115.3      32.7    -23.6 / +52.1    -30.0 / +168.9
=====  ======  =========  ======  ===============  ===============

The pair rows allow 2.76 / (3 sqrt 2) = 0.65% per path. The resize left the
asymmetry nearly where it was (115.3 mV of shift at 90% against 114.9 mV),
because the series pair (200.8 um against 202.4 um) and the drive at the top
level hardly changed. The shift is systematic, but it follows the direction
of the signal. The shift of one path alone is 5.6 times the budget at 10% of
vdd and 50 times at 90% by the linear figure, and two paths of one row that
carry current in opposite directions differ by about twice as much. With the
current into the row at 90%, the channel rises from 21.2 to 56.9 ohm on the
schematic, because the lower drive raises the resistance that sets the
shift. The fault is high, as reported.

The series gates of one cell hold 0.72 pF at tt (2 W L Cox with the kit's
8.3 fF/um2, and four gate edges of overlap from the fits). When a cell turns
on, its buffer joins its discharged gates to the row's node a. With the
gates of k other ON cells on node a, and the node's own capacitance left
out, node a falls at once by drv1 / (k + 1), and I_LS must then refill one
cell's gate charge. The drop and the refill time are given below, at one
cell's 4 uA and at four times that.

=====  =====  =====  =====  =====  ========  ========
Level  drv1   Drop   Drop   Drop   Refill    Refill
(vdd)  (V)    k = 1  k = 2  k = 3  at 4 uA   at 16 uA
=====  =====  =====  =====  =====  ========  ========
10%    1.251  0.626  0.417  0.313  224 ns    56 ns
90%    2.691  1.346  0.897  0.673  482 ns    121 ns
=====  =====  =====  =====  =====  ========  ========

Every ON cell of the row therefore loses 0.31 to 1.35 V of drive for 56 to
482 ns whenever another cell of the row turns on, which is a disturbance of
the signal path and not only of its Ron. The drops are nearly those of the
old sizes, and the refill is a quarter shorter (75 to 648 ns at 3 uA) because
I_LS rose by a third. The case holds.

One follower then serves four buffers and one stack. If the row's stack is
four times wider at four times I_LS, its V_LS is unchanged (1.071 V) and the
figures of node a are those of one cell, as listed below.

=============================  ==========  ==========  ==================
Figure                         Per cell    Row         Row at one cell's
                                                       I_LS
=============================  ==========  ==========  ==================
Gates on node a                0.72 pF     2.87 pF     2.87 pF
Stack slope dV_LS/dI_LS        19.8 kohm   4.95 kohm   19.8 kohm
Pole of node a                 11.2 MHz    11.2 MHz    2.8 MHz
Slew of node a                 5.58 V/us   5.58 V/us   1.39 V/us
Current sunk by the follower   8 uA        20 uA       8 uA
=============================  ==========  ==========  ==================

The pole and slew of node a rose by about a third with I_LS (8.3 MHz and
4.15 V/us per cell at 3 uA). The row driver keeps them only at four times
I_LS, where its follower sinks 20 uA into four buffers' load, against 16 uA
with the old sizes. Its loop was not run with that load. The fallback fails
the pair rows by the asymmetry alone, so its comparison in grats size is
needed only if the per-cell driver cannot meet the split.

5.3 Start-up at en rising
-------------------------

While the cell is OFF, the switched PMOS mirror node pbs (the gates of the
I_LS source Mils, the follower's tail Mtp and its output source Mext) is
clamped to vhv, the switched NMOS mirror node nbs (the gates of Mbn1 and the
follower's tail Mtn) is clamped to vss, and node a, c and g are clamped to
vss. At en rising the clamps release. Mnpass joins nbs to the diode node of
Mbn0, and nbs must rise to its bias on the 1 uA of ibias alone. Only then
can Mbn1 pull pbs, with the mirror's diode node pb, down from vhv on its
4 uA. Neither I_LS nor the follower's PMOS tail flows until pbs has fallen
by a threshold. I_LS then charges the series gates through the buffer to
V(mid) + V_LS.

The hand figure is the sum of the three times, C_nbs V(nbs) / I_bias +
C_bias (vhv - V(pbs)) / I(Mbn1) + C_gates (level + V_LS) / I_LS. The charge
of the diode node of Mbn0 is shared with nbs at en and returns to the same
level, so only the gates on nbs count in C_nbs. C_nbs (1.57 pF) is the sum
of cgg of Mbn1 and Mtn, C_bias (7.7 pF) that of the four PMOS on pbs and pb,
both at the ON operating point, and C_gates is that of section 5.2. The nbs
term is new. The long units of the resized I_LS chain put 640 um2 of gate on
nbs, 32 times the area of the old chain, and raise C_bias from 1.14 to
7.7 pF, while Mbn1 carries 4 uA in place of 1 uA.

The transient run holds the schematic switch cell at 50% of vdd with 50 ohm
at each end, en rising at 20 ns, and the well junctions as fixed capacitors
at the level. A waveform is settled when it stays within 10 mV of its final
value, timed from the en edge. nbs is timed to 90% of its final value
instead, because it moves again while pbs falls. The results of the run of
commit ac24a87 are given below.

=======  =====  =====  =====  =====  =====  =====  =====  ======  ======  =====
Point    Hand   Hand   Hand   Hand   nbs    pbs    Drive  Lowest  Lowest  H4
         nbs    bias   gates  total  90%    (us)   (us)   a (V)   c (V)   peak
         (us)   (us)   (us)   (us)   (us)                                 (V)
=======  =====  =====  =====  =====  =====  =====  =====  ======  ======  =====
tt       1.75   2.16   0.35   4.26   1.34   3.06   3.14   -0.475  -0.191  1.170
ss_hot   1.69   1.96   0.28   3.93   1.47   3.24   3.29   -0.492  -0.207  0.947
ff_cold  1.77   2.27   0.37   4.42   1.27   2.87   3.10   -0.372  -0.161  1.311
=======  =====  =====  =====  =====  =====  =====  =====  ======  ======  =====

The cell now takes 3.1 to 3.3 us from en to its settled drive at the
sign-off corners, more than twice the 1.3 to 1.5 us of the old sizes. nbs
takes 1.3 to 1.5 us to reach 90% of its level, pbs settles 1.6 to 1.8 us
after that, and I_LS charging the gates is the smallest part. The hand sum
lies 20 to 43% above the run, because Mbn1 starts before nbs reaches its
level, I_LS starts before pbs settles, and cgg at the ON point overstates the
gate charge below threshold. Without the nbs term it would lie 15 to 32%
below the run. The shunt releases at the en edge, so break-before-make
holds, but the path stays open with mid floating for that time. The drive
settles without passing H4 (1.31 V at the most against 1.98 V).

After en, node a goes 0.37 to 0.49 V below vss and c 0.16 to 0.21 V below,
deeper than the 0.33 to 0.42 V and 0.15 to 0.18 V of the old sizes, and
deepest at ss_hot (125 C). Node a carries the n-well of the buffer PMOS, so
that well is forward biased against the substrate by as much. The schematic
holds no well diode, and the run does not show which coupling pulls node a
down.

The case holds as medium. Left for the turn-on boost: the boost of the plan's
section 2.5 raises the current into node a and the follower's tail, but both
are mirrored from pbs, and pbs cannot fall before nbs has risen, so a boost
fed from the same mirrors cannot start before both have settled. The boost
must also pull nbs up and pb and pbs down at en. Left for the switching
bench: the time from en to the settled drive, the lowest node a and c with
the extracted cell's well diodes, and H4, at every corner and at ss -40 C.
vhv arriving before vdd and ibias arriving after en were not worked.

5.4 Run on the matched drive
----------------------------

``.venv/bin/python studies/matched_drive_review.py`` on the sizes of commit
6a33d27 wrote the committed record. What moved:

* Finding 3. The committed stack is now 2 x 210/0.15 um at 12 uA, chosen by
  grats size for the least path sigma of Ron at ss_hot (*Sizing of the
  SKY130 cell*, section 9.2). It gives V_LS 1.103, 0.968 and 1.326 V at tt,
  ss_hot and ss -40 C, against the bound of 1.332 V there, with S of 2.52 and
  3.93% per 10 mV at tt and ss_hot and 1.19 mV of stack sigma. None of the
  twelve narrower stacks at 12 uA holds H1, so the family again offers no
  raise of V_LS within H1, and the ranking by S is the same at tt and ss_hot.
  With the measured source the bound at ss -40 C is 1.378 V. The finding
  holds, and grats size now ranks by sensitivity at the binding corner. On
  the extracted pair the matched drive gives 1.66 to 1.67% at tt and 3.11
  to 3.20% at ss_hot against 2.76% (sign-off run of commit 91d18c1,
  *Sizing of the SKY130 cell*, section 9.4).
* Finding 4. At tt the row-sensed drive shifts Vgs by 14.0 mV at 10% of vdd
  and 125.9 mV at 90% (3.52% and 31.7% of Ron linear, -3.38 / +3.68% and
  -22.96 / +50.52% from the Ron*W table), 5.4 to 48.7 times the per-path
  budget. The finding holds.
* Finding 5. From en to the settled drive the schematic now takes 5.01, 5.47
  and 4.63 us at tt, ss_hot and ff_cold (3.1 to 3.3 us before), because the
  I_LS source of 576/12 um and the output stage's 192/4 um load pbs; pbs
  settles 4.84 to 5.42 us after en. Node a goes down to -0.378 to -0.509 V
  and the H4 peak is 0.965 to 1.137 V against 1.98 V. The boost of the next
  issue must cover it.

5.5 Candidate A
---------------

Candidate A of the plan's split at the binding corner was built on commit
ddefdb1 (*Sizing of the SKY130 cell*, section 9.8). grats size chose an
nfet_01v8_lvt element of 11.2/8 um above one replica of 210/0.15 um at
12 uA. It gives V_LS 1.204, 1.148 and 1.332 V at tt, ss_hot and ss -40 C,
with H1 at its 20 mV margin at ss -40 C, and S of 1.83 and 1.96% per 10 mV
at tt and ss_hot. The element's well on its own source has its deep n-well
on vhv, as the plan asks, and the replica's well stays on c with its deep
n-well on vdd. On the extracted pair the sign-off run of ddefdb1 gives 1.16
to 1.19% at tt and 1.34 to 1.38% at ss_hot against 2.76%, so finding 1 is
closed and finding 3 no longer binds. The review record was not rerun on
these sizes. It keeps the two-replica sizes of commit ba384d6 as its input,
in ``studies/matched_drive_review_sizes.json``, so that sections 5.1 to 5.4
stay the review of that drive.


5.6 Follower solved
-------------------

On commit 2cd8ecf grats size solves the follower's tails, input stage and
Miller capacitors, which the kit's table held since the three recorded
attempts (*Sizing of the SKY130 cell*, section 9.9). It takes the stage of
least gate area whose hand offset meets 0.880 mV at tt and ss_hot with the
fold and the mirror at gm/ID of 12 1/V or less: 120/4 um PMOS pairs, 30/4
um NMOS pairs, folds of 6/9 um and a mirror of 24/15 um, 2136 um2 against
2464 um2 for attempt 3, and keeps the Miller capacitors of 240/10 um, the
smallest of its list that hold 55 degrees at every point. The sign-off run
of that commit meets the pair rows at tt (1.08 to 1.19%) and ss_hot (1.25
to 1.38%), the follower's 0.99 mV row at 50% of vdd (0.87 mV) and the V_LS
row at the split's 1.9 mV (1.67 mV). The split's follower term, the worst
of 10, 50 and 90% of vdd, misses at 10% in the same 30 samples (1.12 mV
against 1.1 mV; 0.87 mV linearised); 130 samples of the same bench, run
outside CI, give 0.94 mV there and hold the split at every level. The
bandwidth on the extracted cell falls from 21.8 to 12.8 GHz at tt (*SKY130
driver*, section 7), still 32 times the specification.

The same commit brings the equations of grats size within 4.8% of ngspice
at every point: the shunt's fingers stay in the kit's width bin of the
fitted finger (the shunt grows from 17.26 to 20 um), and the bandwidth
equation holds the series gates on mid, as the driver and the check's
deck do (*Sizing of the SKY130 cell*, section 3). The README's command of
grats size now exits with 0.
