.. ===========================================================================
.. sky130_tswitch.rst
.. SKY130 T-switch cell datasheet
.. ===========================================================================

=====================
SKY130 T-switch cell
=====================

1. Design
=========

The cell ``tswitch`` joins a row to a column through two series devices that
share the gate drv1. The shunt device ties the middle node mid to vss while the
cell is OFF. All three are ``sky130_fd_pr__nfet_01v8`` with the bulk on vss.
The devices are listed below.

======  =======  =====  ======  ======  =======  ========  ======
Device  Drain    Gate   Source  W (um)  L (um)   Fingers   Finger
======  =======  =====  ======  ======  =======  ========  ======
Ms1     row      drv1   mid     110     0.15     20        5.5 um
Ms2     col      drv1   mid     110     0.15     20        5.5 um
Msh     mid      drv2   vss     10      0.15     2         5 um
======  =======  =====  ======  ======  =======  ========  ======

The ports below are labelled on metal in the top cell.

====  =====  ==========================================
Port  Layer  Use
====  =====  ==========================================
row   met2   row line, either side may carry the source
col   met2   column line
mid   met2   middle node, sensed by the driver's follower
drv1  met1   series gates, V(mid) + V_LS when ON, vss when OFF
drv2  met1   shunt gate, vss when ON, vdd when OFF
vss   met1   substrate tie ring
====  =====  ==========================================

2. Layout
=========

Ms1 and Ms2 are drawn as one row of 40 fingers. The source and drain regions
repeat as row, mid, col, mid, so every mid region is shared by one finger of
each device and the two devices see the same local gradient. The gates are
tied by a poly bar below the row, strapped with li1 along its length. Each
source and drain region carries one column of 16 licons, an li1 strap and a
met1 strap. The met1 straps rise to met2 buses for row and mid above the
devices and fall to the col bus below. The buses are 2 um wide. The shunt
row is placed to the right, and its sources run down in met1 to the rail on
the bottom side of the ring.

A closed p+ tap ring with licons and li1 surrounds the cell, with a met1 rail
on its bottom side. Every diffusion lies within 6 um of the ring's licons.

The cell measures 27.55 um by 15.73 um (433.36 um2), from ``signoff run
signoff/sky130.toml``, whose drc (KLayout deck and Magic's full rules), lvs,
pex and lef checks pass on it.

3. Series width
===============

The series width is set at ss_hot (ss, 125 C, vdd 1.62 V), where the level
shift may reach V_LS,max = 1.34 V at the top of the range. Ron*W of one 5 um
finger at Vgs = 1.34 V and Vds near 0 is given below at three levels of the
range. The values come from ngspice operating points on the kit's models,
in ``tests/test_tswitch.py`` (``test_ron_w_table``).

=======  =====  ======  ==============  ==============  ==============
Corner   T (C)  vdd     Ron*W at 10%    Ron*W at 50%    Ron*W at 90%
=======  =====  ======  ==============  ==============  ==============
ss       125    1.62 V  1548 ohm um     1783 ohm um     1983 ohm um
tt       27     1.80 V  1118 ohm um     1286 ohm um     1419 ohm um
ff       -40    1.98 V  804 ohm um      919 ohm um      1008 ohm um
=======  =====  ======  ==============  ==============  ==============

The path holds two devices in series, so Ron = 2 Ron*W / W. At the top of the
range at ss_hot, W = 110 um gives 2 x 1983 / 110 = 36.1 ohm of channel, which
leaves about 14 ohm of the specification's 50 ohm for contacts, buses and the
tile's lines. The tracking drive holds the overdrive near its value at the top
of the range, so the channel stays near 36 ohm over the range. With a fixed
1.34 V offset instead, the channel would vary by 28% at ss_hot, which is the
body effect that the replica cancels.

At tt with the signal at 0.9 V, the hand calculation gives 2 x 1286 / 110 =
23.4 ohm. ngspice on the cell's netlist, drv1 held at V(mid) + 1.34 V by a
bench source, gives 23.36 ohm (``test_series_ron_against_hand_calculation``).
The netlist extracted by Magic (``signoff extract signoff/sky130.toml
tswitch``) gives 27.58 ohm at the same point. Most of the 4.2 ohm difference
is the kit's 185 ohm per diffusion licon, about 1 ohm on each of the four
sides of the path, and about 1 ohm is in the buses up to the pin labels. Two
licon columns per region would halve the contact share at the cost of twice
the junction area; this is left to ``grats size``.

4. Shunt width
==============

The shunt must hold mid at least 40 dB below the row at 100 MHz in an OFF
cell. The row reaches mid through the coupling capacitance C_rm, and the
shunt's Ron R_sh holds mid down, so that

    V(mid) / V(row) = 2 pi f C_rm R_sh, while R_sh << 1 / (2 pi f C_mid).

The coupling through the OFF channel itself is 0.010 to 0.015 fF in the
kit's model at 10% to 90% of vdd (ngspice AC run at 100 MHz on a 110 um
device at tt, gate and source at 0 V, drain at the level, in
``tests/test_tswitch.py``, ``test_off_channel_coupling``). An earlier figure
of 0.07 fF came from a run that was not kept, and the committed run does not
give it. The extracted netlist gives C_rm = 26.4 fF of wiring coupling (sum of the
capacitors between row and mid nets in the Magic extraction above), mostly
between the adjacent met1 straps. A 5 um finger of the shunt at ss_hot with
drv2 = vdd = 1.62 V and Vds near 0 gives Ron*W = 1166 ohm um
(``test_shunt_ron_w``). With W = 10 um, R_sh = 117 ohm and

    2 pi x 100 MHz x 26.4 fF x 117 ohm = 1.94e-3, or 54 dB below the row.

That leaves 14 dB above the specification's 40 dB for the bench's terminations
and the tile's wiring. A coupling gate path (row to drv1 through Cgd of about
26 fF, drv1 held by the driver's pull-down) adds less than 1e-4 for a
pull-down of 1 kohm or less. The ac bench measures the figure on the
extracted cell (section 5).

5. Bench figures
================

The ron and ac benches run on the cell extracted by Magic with wiring
resistance and capacitance. Until the driver exists, the bench holds drv1 at
V(mid) + 1.3 V with a controlled source and drives drv2 from 0 V (ON) or vdd
(OFF). These sources belong to the bench. The ron bench steps the signal over
nine levels from 10% to 90% of vdd with a 50 ohm source at the level + 5 mV
and a 50 ohm load at the level - 5 mV. The ac bench sweeps 1 MHz to 50 GHz
with each port driven in turn through 50 ohm, and forms the S-parameters in
scikit-rf. Every figure is computed by the deck and again by the post script,
which fails the run when the two differ by more than 1% (0.5 dB for dB
figures).

The figures below come from ``signoff run signoff/sky130.toml`` on the commit
that adds this section.

==================  ==========  ==========  ==========  ============  =======
Figure              tt          ss_hot      ff_cold     Limit         Status
==================  ==========  ==========  ==========  ============  =======
ron_max_ohm         31.9        43.1        22.2        at most 50    met
flatness_pct        24.4        26.9        19.9        at most 10    missed
isolation_db        90.4        90.3        90.4        at least 50   met
isolation_mid_db    53.7        51.2        56.1        at least 40   met
bw_mhz              17871       14731       21978       at least 400  met
==================  ==========  ==========  ==========  ============  =======

The flatness is missed because the fixed offset leaves the body effect of the
series devices uncancelled. This is the case that the replica in the driver
removes, so the row stays pending until the driver exists. At ss_hot the
extracted path leaves 6.9 ohm of the 50 ohm for the tile's lines.

Two figures are compared at tt with hand calculations in
``tests/test_ac_hand.py``. The OFF isolation follows from the extracted
row-to-column wiring capacitance of 0.38 fF, with the row unloaded and the
column loaded by one port, as -20 log10(2 x 2 pi f C x 50 ohm) = 92.4 dB
against 90.4 dB from the bench. The ON bandwidth follows from open-circuit
time constants of the row, mid and column nodes, with node capacitances of
131.5, 41.2 and 78.3 fF from a separate ngspice AC run on the extracted
netlist and Ron = 29.1 ohm, which gives 20.5 GHz against 17.9 GHz. The test
accepts 3 dB and 35%, so a factor of 2 in either figure fails it.

Two planted faults guard the cell. ``series_quarter_width`` draws and
describes Ms1 with 5 of its 20 fingers and must fail ron_max.
``shunt_gate_tied_off`` ties the shunt gate to vss in the schematic and the
layout and must fail isolation_mid, because isolation cannot see the shunt
(the first design review, finding 5). Both are caught in the run above.

6. Not yet measured
===================

The schematic netlist carries no ad, as, pd or ps, so it has no junction
capacitance. Only the extracted netlist should be used for AC figures. The
driver, the tile and the mc, drive and read-back benches are not built yet,
and their rows stand in ``signoff/pending``.
