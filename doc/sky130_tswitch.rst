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
The widths are those of ``sizes/sky130A.json``, which grats size solves for
the body-tied pair of the next cell (*Sizing of the SKY130 cell*), so this cell
is drawn at those widths with its bulk still on vss. The devices are listed
below.

======  =======  =====  ======  ======  =======  ========  ======
Device  Drain    Gate   Source  W (um)  L (um)   Fingers   Finger
======  =======  =====  ======  ======  =======  ========  ======
Ms1     row      drv1   mid     202.4   0.15     40        5.06 um
Ms2     col      drv1   mid     202.4   0.15     40        5.06 um
Msh     mid      drv2   vss     21.78   0.15     6         3.63 um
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

Ms1 and Ms2 are drawn as one row of 80 fingers. The source and drain regions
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

The cell measures 764.35 um2, from ``signoff run signoff/sky130.toml`` on the
commit that sets the widths of grats size, whose drc (KLayout deck and
Magic's full rules), lvs, pex and lef checks pass on it.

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
range at ss_hot, W = 202.4 um gives 2 x 1983 / 202.4 = 19.6 ohm of channel at
this drive. The width itself is set by grats size for the body-tied pair at
the drive that its replica stack gives (*Sizing of the SKY130 cell*), which is
lower than 1.34 V at hot corners.

At tt with the signal at 0.9 V, the hand calculation gives 2 x 1286 / 202.4 =
12.7 ohm, and ngspice on the cell's netlist with drv1 held at V(mid) + 1.34 V
by a bench source must agree within 10%
(``test_series_ron_against_hand_calculation``). On the cell of the first
release (110 um), Magic's extraction added 4.2 ohm to the schematic's Ron at
that point, mostly the kit's 185 ohm per diffusion licon, and grats size
carries that figure as its contact allowance.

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
give it. On the cell of the first release the Magic extraction gave C_rm =
26.4 fF of wiring coupling (sum of the capacitors between the row and mid
nets), mostly between the adjacent met1 straps, which grats size carries as
0.24 fF per um of series width.

The shunt width of 21.78 um is set by grats size for the body-tied pair,
whose row junctions couple row to mid directly. With the bulk on vss this
cell has only the wiring coupling, so its isolation_mid lies well above the
40 dB row (section 5).

5. Bench figures
================

The ron and ac benches run on the cell extracted by Magic with wiring
resistance and capacitance. signoff runs each bench once per corner through
``benches/run.py``, which writes the corner's gate drive, the cell instance
and the cell's well junctions into an include beside the deck. Until the
driver exists, the bench holds drv1 with a controlled source at the drive that
grats size assumes for the driver,

    drv1 = V(mid) + min(V_LS, vhv - V(mid) - V_os - V_sd) - V_os,

where V_LS is the level shift of the replica stack at the corner, V_os the
follower offset and V_sd the compliance of the I_LS source, all read from
``sizes/sky130A.json``. A corner that the file does not hold, or holds at
another supply or temperature, fails the run. drv2 is driven from 0 V (ON) or
vdd (OFF). These sources belong to the bench. The drive at each sign-off
corner is given below. The compliance term does not bind at any of them.

=======  ========  ========  ========  ==================
Corner   V_LS (V)  V_os (V)  V_sd (V)  drv1 - V(mid) (V)
=======  ========  ========  ========  ==================
tt       1.070     0.020     0.20      1.050
ss_hot   0.923     0.020     0.20      0.903
ff_cold  1.111     0.020     0.20      1.091
=======  ========  ========  ========  ==================

The ron bench steps the signal over nine levels from 10% to 90% of vdd with a
50 ohm source at the level + 5 mV and a 50 ohm load at the level - 5 mV. The
ac bench sweeps 1 MHz to 50 GHz with each port driven in turn through 50 ohm,
and forms the S-parameters in scikit-rf. The H4 stress is drv1 less the lowest
of V(row), V(mid) and V(col), the largest over the nine levels of the ron
bench and at the operating point of the ON cell in the ac bench, against
1.98 V. Every figure is computed by the deck and again by the runner from the
deck's data, and the run fails when the two differ by more than 1% (0.5 dB
for dB figures) or when drv1 departs from the drive above at any level.

Magic extracts the junctions of an isolated p-well as fixed capacitors, three
to five times low and with no diode. The bench therefore instantiates the
kit's pw2dn and ps2dn diodes from the cell's junction file
(``build/sky130A/spice/tswitch_wells.spice``) on the same nodes as the cell.
The cell of this section has no isolated well, so the file holds an empty
subcircuit. grats build does not write the file yet, and the runs below used
an empty subcircuit in its place.

The figures below come from ``signoff run signoff/sky130.toml`` on the
commit that takes the bench drive from the sizes file. They are read from the
run's spec/values.csv.

==================  ======  ======  =======  ============  =======
Figure              tt      ss_hot  ff_cold  Limit         Status
==================  ======  ======  =======  ============  =======
ron_max_ohm         41.1    177.9   24.8     at most 50    missed
flatness_pct        75.6    256.1   51.0     at most 10    missed
isolation_db        79.2    79.2    78.9     at least 50   met
isolation_mid_db    51.6    49.6    53.1     at least 40   met
bw_mhz              10082   6970    12486    at least 400  met
stress_v (ron)      1.051   0.906   1.091    at most 1.98  met
stress_v (ac)       1.050   0.903   1.091    at most 1.98  met
==================  ======  ======  =======  ============  =======

Ron and flatness are missed because this cell still has its bulk on vss, while
the sizes file gives the V_LS of the body-tied pair, which is lower than the
former fixed 1.3 V at every corner. At ss_hot the series devices see the full
body effect at 0.90 V of drive, and Ron rises from 50 ohm at 10% of vdd to
178 ohm at 90%. Both rows stay pending until the body-tied cell exists.

Two figures were compared at tt with hand calculations in
``tests/test_ac_hand.py`` on the cell of the first release. The OFF isolation follows from the extracted
row-to-column wiring capacitance of 0.38 fF, with the row unloaded and the
column loaded by one port, as -20 log10(2 x 2 pi f C x 50 ohm) = 92.4 dB
against 90.4 dB from the bench. The ON bandwidth follows from open-circuit
time constants of the row, mid and column nodes, with node capacitances of
131.5, 41.2 and 78.3 fF from a separate ngspice AC run on the extracted
netlist and Ron = 29.1 ohm, which gives 20.5 GHz against 17.9 GHz. The test
accepts 3 dB and 35%, so a factor of 2 in either figure fails it.
On the 202.4 um cell the bandwidth test still holds, but the row-to-column
wiring alone gives 86.6 dB by hand against 79.2 dB from the bench, so the
isolation test is a listed expected failure until the other coupling path of
the wider cell is in the hand calculation.

Two planted faults guard the cell. ``series_quarter_width`` describes Ms1 at a
quarter of its width and draws it with 5 of its 40 fingers, and must fail
ron_max.
``shunt_gate_tied_off`` ties the shunt gate to vss in the schematic and the
layout and must fail isolation_mid, because isolation cannot see the shunt
(the first design review, finding 5). The run above catches
``shunt_gate_tied_off``. ``series_quarter_width`` can catch nothing while
ron_max fails without it, so it stands pending with that row.

6. Not yet measured
===================

The schematic netlist carries no ad, as, pd or ps, so it has no junction
capacitance. Only the extracted netlist should be used for AC figures. The
driver, the tile and the mc, drive and read-back benches are not built yet,
and their rows stand in ``signoff/pending``.
