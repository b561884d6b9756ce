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
which gives 1.1 V at every corner. Neither cell has an isolated well yet, so
no junction diode is added. The figures come from ``signoff run
signoff/sky130.toml`` and ``signoff run signoff/sg13g2.toml`` on the commit
that takes the bench drive from the sizes file, and are read from each run's
spec/values.csv.

2. Figures
==========

The table gives each figure at tt, ss_hot and ff_cold.

.. csv-table::
   :header: "Figure", "SKY130 tt", "ss_hot", "ff_cold", "SG13G2 tt", "ss_hot", "ff_cold", "Limit"

   "ron_max (ohm)",       41.1,  177.9, 24.8,  31.9,     38.2,     29.2,     "at most 50"
   "flatness (%)",        75.6,  256.1, 51.0,  23.4,     19.1,     25.8,     "at most 10"
   "isolation (dB)",      79.2,  79.2,  78.9,  95.0,     95.0,     95.0,     "at least 50"
   "isolation_mid (dB)",  51.6,  49.6,  53.1,  65.4,     62.2,     67.1,     "at least 40"
   "bw (MHz)",            10082, 6970,  12486, ">50000", ">50000", ">50000", "at least 400"
   "H4 stress, ron (V)",  1.051, 0.906, 1.091, 1.101,    1.101,    1.101,    "at most 1.98, 1.32"
   "H4 stress, ac (V)",   1.050, 0.903, 1.091, 1.100,    1.100,    1.100,    "at most 1.98, 1.32"

On SG13G2 no ON path falls 3 dB below its 1 MHz value within the sweep, so
the bench reports the sweep end (50 GHz) as a lower bound.

3. Open rows
============

Flatness is missed on both kits because the series devices have their bulk
on vss and the bench drive holds one offset over the signal range, which
leaves the body effect uncancelled. The SKY130 drive is that of the
body-tied pair, lower than the former fixed 1.3 V, so Ron is missed at
ss_hot as well. Both SKY130 rows stay in ``signoff/pending`` until the
body-tied cell exists, and the SG13G2 flatness row until the driver exists.
Mismatch, driver current and read-back need the tile and are not measured.
