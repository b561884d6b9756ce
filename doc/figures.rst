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
isolated well. The figures come from ``signoff run signoff/sky130.toml`` on
the commit that adds the drive bench and ``signoff run signoff/sg13g2.toml``
on the commit that draws the body-tied SKY130 cell, read from each run's
spec/values.csv, at the three sign-off corners of each kit.

2. Figures
==========

The table gives each figure at tt, ss_hot and ff_cold.

.. csv-table::
   :header: "Figure", "SKY130 tt", "ss_hot", "ff_cold", "SG13G2 tt", "ss_hot", "ff_cold", "Limit"

   "ron_max (ohm)",       20.9,   40.3,   15.0,   30.7,     37.0,     28.1,     "at most 50"
   "flatness (%)",        0.74,   1.78,   0.56,   24.6,     19.8,     27.1,     "at most 10"
   "isolation (dB)",      71.5,   69.8,   72.4,   93.8,     93.8,     93.8,     "at least 50"
   "isolation_mid (dB)",  43.4,   40.6,   45.6,   59.8,     56.6,     61.4,     "at least 40"
   "bw (MHz)",            14981,  12087,  18159,  ">50000", ">50000", ">50000", "at least 400"
   "driver current (uA)", 21.34,  21.46,  21.48,  "none",   "none",   "none",   "at most 50"
   "H4 stress, ron (V)",  1.071,  0.927,  1.109,  1.101,    1.101,    1.101,    "at most 1.98, 1.32"
   "H4 stress, ac (V)",   1.068,  0.923,  1.107,  1.100,    1.100,    1.100,    "at most 1.98, 1.32"

On SG13G2 no ON path falls 3 dB below its 1 MHz value within the sweep, so
the bench reports the sweep end (50 GHz) as a lower bound.

3. Open rows
============

Flatness is missed on SG13G2 because its series devices have their bulk on
vss and the bench drive holds one offset over the signal range, which leaves
the body effect uncancelled. That row stays in ``signoff/pending`` until the
SG13G2 pair is body tied and driven. On SKY130 every row that one switch cell
can measure is met on its own driver. Mismatch and read-back need the tile
and are not measured, and the driver current is that of one cell, not of the
tile with four cells ON.
