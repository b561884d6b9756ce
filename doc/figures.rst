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
kit. The bench holds drv1 at V(mid) + V_LS with a controlled source (V_LS =
1.3 V on SKY130 and 1.1 V on SG13G2) and drives drv2 from 0 V or vdd. They
come from ``signoff run signoff/sky130.toml`` and ``signoff run
signoff/sg13g2.toml`` on the commit that adds this file, and are read from
each run's spec/values.csv.

2. Figures
==========

The table gives each figure at tt, ss_hot and ff_cold.

.. csv-table::
   :header: "Figure", "SKY130 tt", "ss_hot", "ff_cold", "SG13G2 tt", "ss_hot", "ff_cold", "Limit"

   "ron_max (ohm)",       31.9,  43.1,  22.2,  31.9,   38.2,   29.2,   "at most 50"
   "flatness (%)",        24.4,  26.9,  19.9,  23.4,   19.1,   25.8,   "at most 10"
   "isolation (dB)",      90.4,  90.3,  90.4,  95.0,   95.0,   95.0,   "at least 50"
   "isolation_mid (dB)",  53.7,  51.2,  56.1,  65.4,   62.2,   67.1,   "at least 40"
   "bw (MHz)",            17871, 14731, 21978, ">50000", ">50000", ">50000", "at least 400"

On SG13G2 no ON path falls 3 dB below its 1 MHz value within the sweep, so
the bench reports the sweep end (50 GHz) as a lower bound.

3. Open rows
============

Flatness is missed on both kits because the fixed offset of the bench
leaves the body effect of the series devices uncancelled. The row stays in
``signoff/pending`` until the driver, whose replica cancels it, is built.
Mismatch, driver current and read-back need the tile and are not measured.
