..
   ===========================================================================
   design_review.rst
   Design review findings and what covers them
   ===========================================================================

==============================
Crosspoint tile design reviews
==============================

The plan of the crosspoint tile has had two design reviews. This table records
each failing case that they raised, the change made for it and the test or run
that will show it stays fixed. In this step only the SKY130 T-switch cell is
built, so most of the covering benches do not exist yet.

1. First design review
======================

The eleven findings of the first design review are listed below. Their figures
come from that review's hand cases and single-device ngspice operating points,
and section numbers in the Fix column refer to the plan of the crosspoint tile.

.. csv-table::
   :header: "#", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 4, 30, 9, 33, 24

   1, "A replica at the switch's own L runs saturated while the switch runs
   near Vds = 0, so flatness fails. A long replica over-compensates.", high,
   "Replica W and L, its place beside the constant element, and I_LS are
   sizing variables of each kit, judged at the worst corner and the crossings
   (2.2, 2.4).", "Not built yet. The grats size report and the ron bench at
   every corner, and the crossings run."
   2, "At ss_hot on SKY130 node a sits a few tens of mV below vhv, so the I_LS
   source sags and flatness fails.", high, "H1 includes the follower offset
   and the source's saturation voltage. V_LS,max is capped at ss_hot, the
   constant element is near 0.15 V, the series devices are widened, and the
   in-loop level shift is the fallback (2.2, 2.3).", "Not built yet. The H1
   check of grats size with the real source, and the ron bench at ss_hot
   printing node a."
   3, "A diode-connected PMOS as the constant element drops too much at 5 uA
   and breaks H1 and H4.", high, "The constant element is a poly resistor on
   both kits (2.2).", "Not built yet. The H4 figure of grats size and of the
   switching bench."
   4, "Monte Carlo on one pair of paths sees half of the line-length spread or
   none of it, and the random terms alone exceed the mismatch row.", high,
   "The mc bench measures all 16 paths in every sample, wiring is equalised by
   position to 1%, and a Pelgrom budget sets a large replica and one large
   I_LS source per cell (2.4, 5).", "Not built yet. The mc bench, and a test
   of the Pelgrom table of grats size against a 40-sample run."
   5, "With the shunt held off, two OFF series devices still isolate the row
   from the column, so the isolation row cannot fail.", high, "A new binding
   row isolation_mid holds the OFF middle node at least 40 dB below its row,
   and the shunt fault targets it (5, 6).", "Not built yet. The ac bench and
   the fault shunt_gate_tied_off."
   6, "The ON-path -3 dB point can lie beyond a 10 GHz sweep, leaving the
   bandwidth row without a figure.", high, "The sweep runs to 50 GHz. Where
   there is no crossing, the deck and the post script give the sweep end as a
   labelled lower bound (5).", "Not built yet. The ac bench, and tests of the
   agreement check with no crossing and with a crossing at the first point."
   7, "OFF cells keep drawing bias through floating mirror gates, and
   subtracting the OFF current hides it.", high, "Every switched mirror gate
   is clamped to its rail while OFF, and idrv is (vhv current + ibias) with
   four cells ON, over four, with nothing subtracted (2.4, 5).", "Not built
   yet. The drive bench, with the all-OFF vhv current printed."
   8, "A shorted level-shift diode opens the path, and a state check that
   voids the run would turn the catch into a crash.", medium, "state_ok is
   printed and never voids a run. A second fault replaces the replica by a
   fixed resistor drop, which fails flatness alone (5, 6).", "Not built yet.
   The faults level_shift_diode_shorted and level_shift_fixed."
   9, "I_LS alone charges the series gates far more slowly than the 30 ns
   stretch row allows, and a larger static I_LS breaks the 50 uA row.",
   medium, "The buffer PMOS source and well are on node a, and a turn-on boost
   of about four times I_LS and the follower tail is capped by H4 (2.2, 2.5).
   The boost now ends on sensing node a (section 2.2).", "Not built yet. The
   switching bench at every corner and at ss -40 C, and the drive bench for
   the static current."
   10, "Five corners, one run per pattern and Monte Carlo on two kits exceed
   the 60 minute CI limit.", high, "Three CI corners (tt, ss_hot, ff_cold)
   with sf and fs moved to the crossings run, one run per bench per corner,
   short transients, and CI timed from step 1 (6.1).", "The timed .ci/run in
   section 3."
   11, "H5 as first written could never hold.", low, "Reworded so that drv1
   of an OFF cell is held at vss (2.3).", "Not built yet. The ron and ac
   benches, on the OFF cells."

2. Second review
================

The second review of the plan raised five cases. Two of them were run on the
SKY130 T-switch schematic by tests/test_second_review.py, with the driver
replaced by a bench source. The other three were worked by hand, because the
decoder and the driver are not built yet. Their status is summarised below,
and the rules that came out of them are in *Rules for blocks not built yet*.

.. csv-table::
   :header: "Case", "Subject", "Status", "Rule now in"
   :widths: 6, 30, 18, 46

   1, "Read-back blind to address faults", "not built yet", "*Rules for
   blocks not built yet*, section 2, and pending row grats:bench:readback"
   2, "Timed boost carries drv1 past H4", "not built yet", "*Rules for blocks
   not built yet*, sections 1 and 3, and pending rows grats:cell:sky130_driver,
   grats:cell:sg13g2_driver and grats:bench:switching"
   3, "H1 at vdd maximum with vhv minimum", "still open and listed", "*Rules
   for blocks not built yet*, sections 4 and 5, and pending row
   grats:doc:crossings"
   4, "Mismatch budget too loose", "held, not built yet", "*Rules for blocks
   not built yet*, section 4, and pending row grats:cli:size"
   5, "H4 taken from mid only", "held, rule changed", "*Rules for blocks not
   built yet*, sections 1 and 3, and the two driver pending rows"

2.1 Read-back and the decoder
-----------------------------

The checkerboard writes the value a0 xor b0, so a decoder that ignores or
swaps address bits can still read it back without error. The final clr only
tests the latches that are ON at that moment. Nothing was simulated, because
the decoder and the read-back bench are not built yet. The bench will walk
every address ON alone and set all 16 latches ON before the final clr.

2.2 Turn-on boost
-----------------

A boost ended by a timer keeps 20 uA in the level shift after node a has
settled, which raises its drop and carries drv1 about 0.45 V above its static
level by the estimate of the case. This was not simulated, because the driver
is not built yet. The boost must now end when node a is sensed to reach
V(c) + V_LS, and the switching bench reports the peak against H4.

2.3 vdd at maximum with vhv at minimum
---------------------------------------

At SKY130 vdd 1.98 V and vhv 3.00 V, H1 leaves 3.00 - 1.782 - 0.05 - 0.15 =
1.02 V for V_LS against the 1.34 V that was sized. tests/test_second_review.py
held the drive at V(mid) + V_LS with a bench source on the T-switch schematic
at ss, with the signal at 1.782 V. The resulting Ron is given below.

======  ================  ================
Temp    V_LS = 1.34 V     V_LS = 1.02 V
======  ================  ================
125 C   37.4 ohm          128 ohm
-40 C   27.0 ohm          185 ohm
======  ================  ================

The case held, and the loss is worse than the case estimated. The test is kept
as an expected failure, a listed miss, until the driver and grats size close
the headroom.

2.4 Mismatch budget
-------------------

For 16 normal samples the mean range is 3.532 sigma and its standard deviation
0.750 sigma. By hand calculation, a sigma of 1.2% per path gives
3.532 x 1.2 + 3 x 0.750 x 1.2 = 6.94%, above the specification's 5%. The row
allows at most 5 / (3.532 + 2.25) = 0.865% per path even before the 1% nominal
spread is added, so the budget is now 0.8% per path.

2.5 H4 and the column-side oxide
--------------------------------

tests/test_second_review.py ran the SKY130 T-switch schematic at tt and 27 C,
with a 50 ohm source from 1.62 V (0.9 x vdd), a 50 ohm load to vss and drv1
held at V(mid) + 1.34 V. The gate voltages it measured are given below.

==================  ========
Quantity            Value
==================  ========
drv1 - V(mid)       1.340 V
drv1 - V(col)       1.481 V
drv1 - V(row)       1.147 V
Ron                 26.0 ohm
==================  ========

The column end sees 0.14 V more than H4 measured from mid. On SKY130 1.48 V
stays below the 1.98 V limit, but on SG13G2 the same drop would break the
1.32 V limit. H4 is therefore taken from the lowest of V(row), V(mid) and
V(col). The test checks the new H4 on the SKY130 cell with the bench drive,
and passes.

3. CI time
==========

The whole .ci/run is timed on the machine that runs it, and the time is
recorded below together with that machine's core count.
