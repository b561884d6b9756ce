.. ===========================================================================
.. figures.rst
.. Crosspoint cell figures on both kits
.. ===========================================================================

==========================
Crosspoint cell figures
==========================

1. Conditions
=============

The figures below are those of the T-switch cell alone, extracted by Magic
with wiring resistance and capacitance, at the three sign-off corners of each
kit. The bench holds drv1 with a controlled source at V(mid) + min(V_LS,
vhv - V(mid) - V_os - V_sd) - V_os and drives drv2 from 0 V or vdd. On SKY130
the drive terms of each corner come from the sizes file (*Sizing of the
SKY130 cell*), which gives drv1 - V(mid) = 1.050, 0.903 and 1.091 V at tt,
ss_hot and ff_cold. On SG13G2 they come from the kit's fixed bench table,
which gives 1.1 V at every corner. The SKY130 pair is body tied in an
isolated p-well, and the bench adds the kit's junction diodes of that well.
The SG13G2 pair has its bulk on vss and no isolated well. The figures come
from ``signoff run signoff/sky130.toml`` and ``signoff run
signoff/sg13g2.toml`` on the commit that draws the body-tied SKY130 cell, and
are read from each run's spec/values.csv.

2. Figures
==========

The table gives each figure at tt, ss_hot and ff_cold.

.. csv-table::
   :header: "Figure", "SKY130 tt", "ss_hot", "ff_cold", "SG13G2 tt", "ss_hot", "ff_cold", "Limit"

   "ron_max (ohm)",       21.7,   43.5,   15.4,   30.7,     37.0,     28.1,     "at most 50"
   "flatness (%)",        0.0005, 0.0013, 0.0021, 24.6,     19.8,     27.1,     "at most 10"
   "isolation (dB)",      77.5,   76.5,   77.9,   93.8,     93.8,     93.8,     "at least 50"
   "isolation_mid (dB)",  45.2,   42.2,   47.6,   59.8,     56.6,     61.4,     "at least 40"
   "bw (MHz)",            30092,  25905,  39014,  ">50000", ">50000", ">50000", "at least 400"
   "H4 stress, ron (V)",  1.051,  0.904,  1.091,  1.101,    1.101,    1.101,    "at most 1.98, 1.32"
   "H4 stress, ac (V)",   1.050,  0.903,  1.091,  1.100,    1.100,    1.100,    "at most 1.98, 1.32"

On SG13G2 no ON path falls 3 dB below its 1 MHz value within the sweep, so
the bench reports the sweep end (50 GHz) as a lower bound.

3. Open rows
============

Flatness is missed on SG13G2 because its series devices have their bulk on
vss and the bench drive holds one offset over the signal range, which leaves
the body effect uncancelled. That row stays in ``signoff/pending`` until the
SG13G2 pair is body tied. On SKY130 every row that the T-switch alone can
measure is met, with the bench source in place of the driver. Mismatch,
driver current and read-back need the driver and the tile and are not
measured.
