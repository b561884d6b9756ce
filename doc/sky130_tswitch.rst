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
cell is OFF. All three are ``sky130_fd_pr__nfet_01v8`` at the kit's minimum
length. Ms1 and Ms2 sit in one isolated p-well whose body is tied to mid, over
a deep n-well whose n-well ring is tied to vdd. Msh stays in the substrate
with its bulk on vss. The widths are those of ``sizes/sky130A.json``, which
grats size solves for this body-tied pair (*Sizing of the SKY130 cell*). The
devices are listed below, at the sizes of commit 5678fb6. The Ron and
isolation figures of sections 3 and 4 come from the cell drawn before it, at
202.4 um and 21.78 um, and were not rerun at these sizes.

======  =======  =====  ======  =====  ======  =======  ========  =======
Device  Drain    Gate   Source  Bulk   W (um)  L (um)   Fingers   Finger
======  =======  =====  ======  =====  ======  =======  ========  =======
Ms1     row      drv1   mid     mid    200.8   0.15     40        5.02 um
Ms2     col      drv1   mid     mid    200.8   0.15     40        5.02 um
Msh     mid      drv2   vss     vss    25.65   0.15     6         4.275 um
======  =======  =====  ======  =====  ======  =======  ========  =======

The ports below are labelled on metal in the top cell.

====  =====  ==========================================================
Port  Layer  Use
====  =====  ==========================================================
row   met2   row line, either side may carry the source
col   met2   column line
mid   met2   middle node and body of the series pair, sensed by the
             driver's follower
drv1  met1   series gates, V(mid) + V_LS when ON, vss when OFF
drv2  met1   shunt gate, vss when ON, vdd when OFF
vss   met1   substrate tie ring
vdd   met1   n-well ring and deep n-well of the isolated p-well
====  =====  ==========================================================

Because the body follows mid, the series pair sees no body effect, and a fixed
gate drive above mid gives a Ron that does not depend on the signal level. The
isolation lies on vdd, which is above mid at every level, so neither junction
of the well is forward biased in any state. The body tie has two costs, both
measured below on the extracted cell. The drain junctions of Ms1 and Ms2 now
couple row and column to mid, which lowers isolation_mid, and the p-well to
deep n-well junction loads mid.

2. Layout
=========

The cell is drawn once for both kits through the interface of *Drawing
interface*. Ms1 and Ms2 are one row of 80 fingers, whose source and drain
regions repeat as row, mid, col, mid, so every mid region is shared by one
finger of each device and both devices see the same local gradient. The gates
are tied by a poly bar below the row, strapped with li1 along its length.
Each source and drain region carries one column of licons, an li1 strap and a
met1 strap. The met1 straps rise to met2 buses for row and mid above the
devices and fall to the col bus below. The buses are 2 um wide.

The row and its gate bar lie inside a p-tap ring on mid, 0.27 um from the
diffusion. Every mid region's li1 strap runs up across that gap to the ring,
which makes the body tie. Outside it lie the n-well ring with its n-tap ring
on vdd, whose met1 rail on the left side carries the vdd label, and the deep
n-well, 1.03 um inside the n-well ring's outer part. The shunt row is placed
1 um to the right of the n-well ring, and its sources run down in met1 to the
rail of a closed p+ tap ring on vss that surrounds the whole cell.

The figures below come from ``grats build --kit sky130A`` (the header of
``netlists/sky130A/tswitch_wells.spice``) and from ``signoff run
signoff/sky130.toml`` on the commit that draws the body-tied cell, whose drc
(the kit's KLayout deck and Magic's full rules), lvs (body on mid, 3 devices
and 7 ports), pex and lef checks pass.

==============================================  =====================
Quantity                                        Value
==============================================  =====================
cell                                            55.200 x 15.830 um
area                                            873.82 um2
footprint at half the 6.3 um deep n-well space  56.485 x 17.115 um
footprint area                                  966.74 um2
p-well over the deep n-well                     325.67 um2, 102.72 um
deep n-well                                     435.71 um2, 110.96 um
==============================================  =====================

The deep n-well spacing (dnwell.2, 6.3 um) sets the tile's pitch: two cells
placed side by side need their deep n-wells 6.3 um apart, so the footprint
is the cell's box grown where needed to keep 3.15 um round the deep n-well.
The bulk-on-vss cell of the previous release measured 764.35 um2.

3. Series width
===============

The series width is set by grats size at ss_hot and at the vdd-max, vhv-min
crossing, at the drive that the replica stack gives there. Ron*W of one 5 um
finger at Vgs = 1.34 V and Vds near 0 is given below with the body tied to
the source and, for comparison, on vss. The values come from ngspice
operating points on the kit's models in ``tests/test_tswitch.py``
(``test_ron_w_body_tied`` and ``test_ron_w_table``).

=======  =====  ======  ===========  ==============  ==============
Corner   T (C)  vdd     Body tied    Bulk on vss,    Bulk on vss,
                                     10% of vdd      90% of vdd
=======  =====  ======  ===========  ==============  ==============
ss       125    1.62 V  1483 ohm um  1548 ohm um     1983 ohm um
tt       27     1.80 V  1070 ohm um  1118 ohm um     1419 ohm um
ff       -40    1.98 V  770 ohm um   804 ohm um      1008 ohm um
=======  =====  ======  ===========  ==============  ==============

With the body tied, the three levels give the same Ron*W to four digits. The
path holds two devices in series, so Ron = 2 Ron*W / W. At tt with the signal
at 0.9 V, the hand calculation gives 2 x 1070 / 202.4 = 10.57 ohm, and ngspice
on the cell's netlist with drv1 held at V(mid) + 1.34 V gives 10.53 ohm
(``test_series_ron_against_hand_calculation``, within 3%). The netlist
extracted by Magic gives 14.22 ohm at the same point, so contacts and wiring
add 3.7 ohm, under the 4.2 ohm allowance that grats size carries.

4. Shunt width and isolation
============================

The shunt must hold mid at least 40 dB below the row at 100 MHz in an OFF
cell. The row reaches mid through the coupling capacitance C_rm, and the
shunt's Ron R_sh holds mid down, so that

    V(mid) / V(row) = 2 pi f C_rm R_sh, while R_sh << 1 / (2 pi f C_mid).

With the body on mid, C_rm holds the drain junctions of Ms1 as well as the
wiring. The extraction gives 52.3 fF of wiring between the row and mid nets,
and the junctions are in the device model through the extracted ad and pd. A
3.63 um shunt finger at ss_hot with drv2 = vdd = 1.62 V gives Ron*W =
1166 ohm um (``test_shunt_ron_w``), so 21.78 um gives R_sh = 53.5 ohm. The ac
bench gives 42.2 dB at ss_hot, 2.2 dB above the row. grats size estimates
46.0 dB there, so its coupling estimate is 3.8 dB short on the drawn cell.
The coupling through the OFF channel itself is 0.010 to 0.015 fF at 10% to
90% of vdd (110 um device at tt, ``test_off_channel_coupling``).

5. Well junctions
=================

Magic extracts the junctions of the isolated well as fixed capacitors, three
to five times below the kit's diode models and with no diode (*Isolated
p-wells on SKY130 and SG13G2*, section 3). grats build therefore writes the
kit's junction diodes for the drawn well into
``netlists/sky130A/tswitch_wells.spice``: ``pw2dn`` from mid to vdd at the
p-well's area and perimeter, and ``ps2dn`` from vss to vdd at the deep
n-well's. The areas and perimeters are measured on the drawn shapes with
KLayout regions (the p-well is the deep n-well less the n-well), and a test
reads them again from the GDS (``test_built_well_against_its_gds``). The ac
and ron benches instantiate this file beside the cell, through 0 V sources,
because the kit's series resistance falls to picoohms at these areas and a
direct tie broke current conservation in the operating point by up to half
the path current. The ron bench now fails a level whose load current departs
from the source current by more than 1%. Since commit 6a33d27 every deck of
the benches also sets the junctions' series resistance to the kit's
``WELL_RS`` after every reset (*Sizing of the SKY130 cell*, section 9.5).

The added capacitance at tt is compared below with the hand calculation
A Cj / (1 + V/Pb)^Mj + P Cjsw / (1 + V/Php)^Mjsw from the model file's
parameters (``test_built_well_junctions_against_hand_calculation``).

==========================  ========  ==========  ==========
Junction                    Reverse   ngspice     Hand
==========================  ========  ==========  ==========
p-well (mid) to deep well   0.9 V     121.36 fF   121.36 fF
substrate to deep well      1.8 V     83.84 fF    83.84 fF
==========================  ========  ==========  ==========

Magic's own fixed capacitors stay in the extracted netlist (46.0 fF between
mid and vdd, 61.5 fF between vdd and vss), so at 0.9 V the bench carries
about 40% more capacitance on mid than the kit's models alone, which is
pessimistic for the bandwidth.

6. Bench figures
================

The figures of this section are those of the T-switch alone with a bench
source on drv1, from the commit that draws the body-tied cell. From the commit
that adds the driver, ``signoff/sky130.toml`` runs the ron, ac and drive
benches on the switch cell with its own driver instead (*SKY130 driver*,
section 7).

The ron and ac benches run on the cell extracted by Magic with wiring
resistance and capacitance, with the well junctions of section 5. signoff
runs each bench once per corner through ``benches/run.py``, which writes the
corner's gate drive, the cell instance and the junctions into an include
beside the deck. The driver does not exist yet, so drv1 is a controlled
source of the bench at the drive that grats size assumes for the driver,

    drv1 = V(mid) + min(V_LS, vhv - V(mid) - V_os - V_sd) - V_os,

where V_LS is the level shift of the replica stack at the corner, V_os the
follower offset and V_sd the compliance of the I_LS source, all read from
``sizes/sky130A.json``. A corner that the file does not hold, or holds at
another supply or temperature, fails the run. drv2 is driven from 0 V (ON) or
vdd (OFF), and vdd feeds the isolation. Note that the controlled source
follows mid at every frequency, so it bootstraps the gate capacitance in the
ac bench as no real follower can; the ON bandwidth on the driven switch cell
will be lower. The drive at each sign-off corner is given below. The compliance term does not bind at any of them.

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
1.98 V, as rows of the project's configuration. Every figure is computed by
the deck and again by the runner from the deck's data, and the run fails when
the two differ by more than 1% (0.5 dB for dB figures, 0.01 points for
flatness) or when drv1 departs from the drive above at any level.

The figures below come from ``signoff run signoff/sky130.toml`` on the commit
that draws the body-tied cell, read from the run's spec/values.csv.

==================  ======  ======  =======  ============  =======
Figure              tt      ss_hot  ff_cold  Limit         Status
==================  ======  ======  =======  ============  =======
ron_max_ohm         21.7    43.5    15.4     at most 50    met
flatness_pct        0.0005  0.0013  0.0021   at most 10    met
isolation_db        77.5    76.5    77.9     at least 50   met
isolation_mid_db    45.2    42.2    47.6     at least 40   met
bw_mhz              30092   25905   39014    at least 400  met
stress_v (ron)      1.051   0.904   1.091    at most 1.98  met
stress_v (ac)       1.050   0.903   1.091    at most 1.98  met
==================  ======  ======  =======  ============  =======

Flatness is met with the bench source, so its pending row is dropped and
signoff gates it. Note that the drive is a bench source until the driver
exists. The driver's follower offset, gain error and I_LS source sag will
move V_LS with level, which the ron bench on the driven switch cell must
show. With the lines of the tile (5.48 ohm in grats size), ron_max at ss_hot
is 48.9 ohm, 1.1 ohm under the limit.

The cost of the body tie is given below, as the same benches at the same
drive on the bulk-on-vss cell of the previous release (202.4 um, commit
fbcb514, built from a worktree and extracted with ``signoff extract
signoff/sky130.toml tswitch``, then run with ``benches/run.py`` at each
corner's header with an empty junction file).

==================  ==============  ==============  ==============
Figure              tt              ss_hot          ff_cold
==================  ==============  ==============  ==============
isolation_mid_db    51.6 to 45.2    49.6 to 42.2    53.1 to 47.6
bw_mhz              10082 to 30092  6970 to 25905   12486 to 39014
ron_max_ohm         41.1 to 21.7    177.9 to 43.5   24.8 to 15.4
isolation_db        79.2 to 77.5    79.2 to 76.5    78.9 to 77.9
==================  ==============  ==============  ==============

The body tie costs 5.5 to 7.4 dB of isolation_mid. The bandwidth does not
fall but rises three- to fourfold, because at this drive the bulk-on-vss pair
has two to four times the Ron at mid-range, and the body-tied pair's channel,
junction and gate capacitances are bootstrapped by mid and drv1.

Two figures were compared at tt with hand calculations in
``tests/test_ac_hand.py``. The ON bandwidth follows from the capacitance that
row, mid and column together see to ground (194.3 fF, an ngspice AC run on
the extracted netlist with the well junctions, all three nodes driven
together), driven through (50 + Ron/2) / 2 with Ron = 21.7 ohm, which gives
26.9 GHz against 30.1 GHz from the bench. The test accepts 35%. The OFF
isolation from the row-to-column wiring alone (0.72 fF) gives 86.8 dB by hand
against 77.5 dB from the bench, so that test is a listed expected failure
until the path from row through mid to the column is in the hand calculation.

7. Second review, case 3
========================

At vdd 1.98 V with vhv 3.00 V the drive that the crossing leaves at the top
of the range is 0.903 V at 125 C and 0.978 V at -40 C (sizes/sky130A.json).
At the ss process with the signal at 1.782 V, the cell's netlist gives 39.2
and 24.7 ohm of channel (``test_case3_ron_at_high_vdd_low_vhv``), which with
the contact and line allowances is 48.9 and 34.4 ohm against 50 ohm. The
bulk-on-vss cell gave 235 and 201 ohm at the same points. The crossing run
on the extracted switch cell waits for the driver.

8. Planted faults
=================

Two planted faults guard the cell, and the run above catches both.
``series_quarter_width`` describes and draws Ms1 with 10 of its 40 fingers,
ahead of the Ms2 fingers in the same row, and must fail ron_max.
``shunt_gate_tied_off`` ties the shunt gate to vss in the schematic and the
layout and must fail isolation_mid, because isolation cannot see the shunt
(the first design review, finding 5).

9. Not yet measured
===================

The schematic netlist carries no ad, as, pd or ps, so it has no junction
capacitance. Only the extracted netlist should be used for AC figures. The
driver, the tile and the mc, drive and read-back benches are not built yet,
and their rows stand in ``signoff/pending``.
