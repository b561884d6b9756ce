..
   ===========================================================================
   blocks.rst
   Rules for crosspoint blocks not yet built
   ===========================================================================

==================================
Rules for blocks not built yet
==================================

The driver exists as a schematic only (*SKY130 driver*). Its layout and
turn-on boost, the read-back and switching benches and the crossings run of
the crosspoint tile do not exist yet. The rules below bind them when they are
built, in addition to the plan of the crosspoint tile. Each rule comes
from a case of the second review, listed in *Crosspoint tile design reviews*,
section 2.

1. Driver
=========

H4 is taken from the lowest terminal of the T-switch. At every instant,
turn-on included, drv1 less the lowest of V(row), V(mid) and V(col) must stay
within the limit given below for each kit.

========  ==========
Kit       H4 limit
========  ==========
SKY130    1.98 V
SG13G2    1.32 V
========  ==========

The turn-on boost ends when node a is sensed to reach V(c) + V_LS. A timer
must never end it alone, because a boost that outlasts the charging of the
series gates keeps 20 uA in the level shift. That raises its drop and carries
drv1 about 0.45 V above its static level (estimate of the second review,
case 2), past H4.

H1 must hold at vdd maximum with vhv minimum, not only at ss_hot. On SKY130
that point leaves 1.02 V for V_LS against about 1.34 V as first sized (hand
calculation of the second review, case 3). The schematic driver holds H1
with 80 mV at ss_cold, and at vdd maximum with vhv minimum V_LS falls at the
top level only (*SKY130 driver*, section 2).

2. Read-back bench
==================

The bench writes and reads through the decoder at transistor level. Every
step compares all 16 latch nets and dout with the expected state, and every
mismatch counts as one error. The steps are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Step
     - Action
     - Expected
   * - 1
     - Checkerboard (a0 xor b0), then its inverse, over all 16 latches
     - The written pattern
   * - 2
     - clr
     - All latches OFF
   * - 3
     - For each of the 16 addresses in turn, write ON, read, then write OFF
     - Only the addressed latch ON, dout high at that address only
   * - 4
     - Write all 16 latches ON
     - All latches ON
   * - 5
     - clr
     - All latches OFF

Step 3 is needed because the checkerboard alone cannot see a decoder that
ignores or swaps address bits. Step 4 makes the final clr act on every latch.

3. Switching bench
==================

Besides t_on_ns, the bench reports the peak of drv1 less the lowest of
V(row), V(mid) and V(col) over the whole turn-on transient and compares it
with H4. It is run with the row source (50 ohm) at 10% and at 90% of vdd and
the column loaded by 50 ohm to vss, at every corner. The cell is written
through the decoder, so the boost and the latch edge are the real ones.

4. grats size
=============

grats size is built for SKY130 (*Sizing of the SKY130 cell*). The mismatch
budget is 0.65% sigma of Ron per path, which holds the 95th percentile of the
row's statistic near 4.6% with the 1% nominal spread (*Grats crosspoint tile:
architecture*, section 2.4). grats size computes that statistic before layout
from its Pelgrom table and the fitted Ron*W table, with every term drawn on
its own at each of the three levels. H1 is checked at vdd maximum with vhv
minimum at slow process, hot and cold, where V_LS may fall at the top levels.

5. Crossings run
================

The crossings run adds the corners below to those of the plan, with vdd at
its maximum and vhv at its minimum.

========  =======  ======  ======  =============
Kit       Process  vdd     vhv     Temperature
========  =======  ======  ======  =============
SKY130    ss       1.98 V  3.00 V  125 C, -40 C
SG13G2    ss       1.32 V  3.00 V  125 C, -40 C
========  =======  ======  ======  =============
