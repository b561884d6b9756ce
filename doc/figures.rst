.. ===========================================================================
.. figures.rst
.. Crosspoint cell figures on both kits
.. ===========================================================================

==========================
Crosspoint cell figures
==========================

1. Conditions
=============

On SKY130 the figures are those of the switch cell, the T-switch with its own
driver, extracted by Magic with wiring resistance and capacitance. The benches
drive only en, vdd, vhv, ibias and the 50 ohm ports, and add the kit's
junction diodes of both isolated wells (*SKY130 driver*, section 7). On SG13G2
they are those of the T-switch alone, whose bench holds drv1 with a
controlled source at V(mid) + 1.1 V from the kit's fixed bench table and
drives drv2 from 0 V or vdd. The SG13G2 pair has its bulk on vss and no
isolated well. The SKY130 figures come from ``signoff run
signoff/sky130.toml`` on commit 2cd8ecf, the driver of candidate A with the
follower that grats size solves (*SKY130 driver*, section 7), and the SG13G2
figures from ``signoff run signoff/sg13g2.toml`` in the clean-clone CI run
of commit 3332df9, read from each run's spec/values.csv, at the three
sign-off corners of each kit.

2. Figures
==========

The table gives each figure at tt, ss_hot and ff_cold.

.. csv-table::
   :header: "Figure", "SKY130 tt", "ss_hot", "ff_cold", "SG13G2 tt", "ss_hot", "ff_cold", "Limit"

   "ron_max (ohm)",                     23.5,   33.3,   17.6,   30.7,     37.0,     28.1,     "at most 50"
   "flatness (%)",                      1.47,   1.61,   1.45,   24.6,     19.8,     27.1,     "at most 10"
   "isolation (dB)",                    78.2,   76.3,   79.2,   93.8,     93.8,     93.8,     "at least 50"
   "isolation_mid (dB)",                47.0,   44.1,   49.5,   59.8,     56.6,     61.4,     "at least 40"
   "bw (MHz)",                          12781,  10850,  14740,  ">50000", ">50000", ">50000", "at least 400"
   "driver current (uA)",               41.88,  40.77,  43.32,  "none",   "none",   "none",   "at most 50"
   "H4 static, ron DC (V)",             1.205,  1.150,  1.209,  1.101,    1.101,    1.101,    "at most 1.98, 1.32"
   "H4 static, ac operating point (V)", 1.199,  1.144,  1.203,  1.100,    1.100,    1.100,    "at most 1.98, 1.32"

On SG13G2 no ON path falls 3 dB below its 1 MHz value within the sweep, so
the bench reports the sweep end (50 GHz) as a lower bound.

Both H4 rows are static. The ron bench takes drv1 less the lowest terminal
at DC, and the ac bench at its small-signal operating point. With a moving
signal the SKY130 cell exceeds H4. A 1 MHz sine that takes the row over 10
to 90% of vdd lifts drv1 less the lowest terminal above 1.98 V at -40 C,
because the follower slews, so drv1 stays near the signal's mean plus V_LS
while mid reaches the bottom of the range (*SKY130 driver*, section 1).

3. Open rows
============

Flatness is missed on SG13G2 because its series devices have their bulk on
vss and the bench drive holds one offset over the signal range, which leaves
the body effect uncancelled. That row stays in ``signoff/pending`` until the
SG13G2 pair is body tied and driven. On SKY130 every row that one switch cell
can measure is met on its own driver, except flatness at vdd maximum with
vhv minimum (*SKY130 driver*, section 8), and the pair rows of the mc bench
are met at tt and ss_hot (1.08 to 1.19% and 1.25 to 1.38% against 2.76%,
the same run). The 16-path mismatch row and read-back need the tile and are
not measured, and the driver current is that of one cell, not of the tile
with four cells ON.
