.. ===========================================================================
.. sg13g2_tswitch.rst
.. SG13G2 T-switch cell datasheet
.. ===========================================================================

=====================
SG13G2 T-switch cell
=====================

1. Design
=========

The SG13G2 cell ``tswitch`` has the topology, ports and port order of the
SKY130 cell. All three devices are ``sg13_lv_nmos`` with the bulk on vss and
the kit's minimum length. The devices are listed below.

======  =======  =====  ======  ======  =======  ========  ======
Device  Drain    Gate   Source  W (um)  L (um)   Fingers   Finger
======  =======  =====  ======  ======  =======  ========  ======
Ms1     row      drv1   mid     64      0.13     16        4 um
Ms2     col      drv1   mid     64      0.13     16        4 um
Msh     mid      drv2   vss     8       0.13     2         4 um
======  =======  =====  ======  ======  =======  ========  ======

The ports below are labelled on metal (text on datatype 25, pin shapes on
datatype 2) in the top cell.

====  ======  ==========================================
Port  Layer   Use
====  ======  ==========================================
row   Metal2  row line
col   Metal2  column line
mid   Metal2  middle node, sensed by the driver's follower
drv1  Metal1  series gates
drv2  Metal1  shunt gate
vss   Metal1  substrate tie ring
====  ======  ==========================================

2. Layout
=========

The cell is drawn with the code of the SKY130 cell through the interface of
*Drawing interface*. Ms1 and Ms2 are one instance of the kit's ``nmos`` PCell
from the SG13_dev library with 32 fingers, placed through klayout.db and
copied flat into the cell. Its Activ, GatPoly, Cont, Metal1 and HeatTrans
shapes are kept, and its pin shapes and texts are dropped. Its source and
drain strips are given the nets row, mid, col, mid in turn, so every mid
strip is shared by one finger of each device. The shunt is a second PCell
instance with two fingers. The routing and the tie ring are drawn by the
project's own code. The row and mid strips rise in 0.26 um Metal1 to the row
and mid buses in Metal2 above the devices, and the col strips fall to the col
bus below. One GatPoly bar under the finger ends ties the gates of Ms1 and
Ms2, with its contact at the left end, and a second bar ties the shunt's two
fingers, with its contact at the right end. A closed ring of pSD Activ with
contacts and Metal1 surrounds the cell. The netlist is the same as that of
the previous release, where the two devices stood side by side.

The cell measures 23.84 um by 14.46 um (344.73 um2), from ``signoff run
signoff/sg13g2.toml`` on the commit that draws both kits through one
interface, whose drc (the kit's KLayout deck), lvs, pex and lef checks pass
on it. The previous layout measured 271.59 um2, and the third bus below the row
adds 3 um of height. The project's own LU.b and wide-metal spacing scripts
(``rules/``) report no violation on the built cell in ``make rules``.

3. Series width
===============

The oxide limit sets the offset on SG13G2. H4 allows 1.32 V between drv1 and
the lowest terminal of the switch. By hand, the column end lies about
0.12 V below mid at the switching bench's load at ff_cold (9.5 mA through
half of a 25 ohm path, second review, case 5), so the level shift is sized for V_LS = 1.1 V at the top of the range. Ron*W
of one 4 um finger at Vgs = 1.1 V and Vds near 0 is given below. The values
come from ngspice operating points on the kit's PSP models in
``tests/test_sg13g2.py`` (``test_ron_w_table``).

=======  =====  ======  ==============  ==============  ==============
Corner   T (C)  vdd     Ron*W at 10%    Ron*W at 50%    Ron*W at 90%
=======  =====  ======  ==============  ==============  ==============
ss       125    1.08 V  939 ohm um      1036 ohm um     1135 ohm um
tt       27     1.20 V  740 ohm um      836 ohm um      934 ohm um
ff       -40    1.32 V  657 ohm um      752 ohm um      849 ohm um
=======  =====  ======  ==============  ==============  ==============

At the top of the range at ss_hot, W = 64 um gives 2 x 1135 / 64 = 35.5 ohm
of channel, about the same share of the 50 ohm as on SKY130, which leaves
14.5 ohm for contacts, buses and the tile's lines.

At tt with the signal at 0.6 V, the hand calculation gives 2 x 836 / 64 =
26.1 ohm, and ngspice on the cell's netlist with drv1 held at V(mid) + 1.1 V
gives 26.11 ohm (``test_series_ron_against_hand_calculation``). The netlist
extracted by Magic for the ron bench gives 27.67 ohm at the same point.

4. Shunt width
==============

The shunt is sized as on SKY130. A 4 um finger at ss_hot with drv2 = vdd =
1.08 V gives Ron*W = 943 ohm um (``test_shunt_ron_w``), so W = 8 um gives
R_sh = 118 ohm. The extraction gives C_rm = 18.4 fF of coupling between row
and mid, mostly between the adjacent row and mid straps of the interdigitated
row. That gives

    2 pi x 100 MHz x 18.4 fF x 118 ohm = 1.37e-3, or 57.3 dB below the row,

against 56.6 dB from the ac bench at ss_hot.

5. Bench figures
================

The ron and ac benches, their runner and the two planted faults are those of
the SKY130 cell. SG13G2 is not sized yet, so the runner takes the gate drive
from a fixed bench table of the kit (V_LS = 1.1 V, no follower offset,
V_sd = 0.2 V) in place of a sizes file. The compliance term leaves at least
3.0 - 1.19 - 0.2 = 1.61 V at the corners (vdd 1.08 to 1.32 V, vhv 3.0 to
3.6 V), so it never binds, and drv1 is V(mid) + 1.1 V at every level. The
cell has no isolated well, and its junction file holds an empty subcircuit.
The H4 stress is judged against 1.32 V. The figures of both kits are given
side by side in *Crosspoint cell figures*.
