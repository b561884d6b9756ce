.. ===========================================================================
.. sky130_driver.rst
.. SKY130 crosspoint driver and switch cell datasheet
.. ===========================================================================

=====================
SKY130 driver
=====================

1. Design
=========

The cell ``driver`` sets the series gates of one T-switch to V(mid) + V_LS
while the cell is ON and holds them at vss while it is OFF. It is described
in ``grats/circuits/driver.py`` and sized from the ``driver`` section that
grats size writes into ``sizes/sky130A.json``. The cell ``switch_cell`` holds
one ``tswitch`` and one ``driver`` as two instances. Every device is a kit
device, and the cells hold no ideal element and no m=.

The gates track slow signals only. The follower is slew limited, because
its 4 uA tails charge the Miller capacitors, so a 1 MHz signal over the full
range is not tracked, and drv1 less mid, and with it Ron, moves over the
signal's cycle.

The driver has four parts, all fed from vhv except the enable inverters.

1. Follower. A two-stage amplifier copies mid to node c. The input stage
   holds a PMOS pair (``Mpc``, ``Mpm``, body on its tail node ``tp``) and an
   NMOS pair (``Mnc``, ``Mnm``), both of pfet_g5v0d10v5 and nfet_g5v0d10v5.
   The NMOS pair works into PMOS diodes whose mirrors (``Mfc``, ``Mfm``) add
   its signal current to the PMOS pair's, in one NMOS mirror (``Mn3``,
   ``Mn4``). The output device ``Mout`` sinks I_LS and the current of
   ``Mext`` at node c, so c reaches 10% of vdd with ``Mout`` alone below it.
   The loop is compensated by two PMOS capacitors between node z and c, one
   in each orientation, so that one of the two is accumulated at every level,
   behind the triode device ``Mzero``, whose resistance moves the
   right-half-plane zero into the left half-plane.
2. Level shift. ``Mils`` sources I_LS from vhv into node a. The stack from
   a to c holds a diode-connected nfet_01v8_lvt element (``Mshift``) above one
   diode-connected nfet_01v8 replica (``Mrep1``), at the sizes of grats size.
   The replica sits in an isolated p-well on c, whose deep n-well is on vdd.
   The element sits in an isolated p-well of its own on its source s1, whose
   deep n-well is on vhv, because s1 rises above vdd at the top of the range.
   The replica tracks the series pair's threshold, and the element adds a
   shift that hardly drifts with temperature. grats size may instead choose
   two replicas in one well on c, the form of the earlier cell.
3. Buffer. ``Mbufp`` has its source and n-well on node a, ``Mbufn`` its source
   on vss, and the output is drv1. Its input is ``off_hv`` of the level
   shifter. drv2 comes from its own inverter in the vdd domain
   (``Mdrv2p``, ``Mdrv2n``).
4. Bias. ibias enters the diode ``Mbn0``, and ``Mbn1`` mirrors it four times
   into the PMOS diode ``Mbp0``. The NMOS mirror gate ``nbs`` and the PMOS
   mirror gate ``pbs`` are each reached through a pass device and clamped to
   their rail while OFF. The nodes g, c and a are clamped to vss while OFF,
   so that the stack never sees vhv across it.

The ports are listed below.

=====  =========  =======================================================
Port   Domain     Use
=====  =========  =======================================================
en     vdd        enable from the latch, asserted (vdd) for ON
mid    analog     middle node of the T-switch, sensed by the follower
drv1   vhv        series gates: V(mid) + V_LS when ON, vss when OFF
drv2   vdd        shunt gate: vss when ON, vdd when OFF
vdd    supply     enable inverters, drv2
vhv    supply     follower, I_LS source, buffer, level shifter, bias
vss    supply     ground and substrate
ibias  input      1 uA into the cell, always sunk by ``Mbn0``
=====  =========  =======================================================

``switch_cell`` has the ports row, col, en, vdd, vhv, vss and ibias. The
follower's loop bench uses ``driver_open``, the same description with the
inverting input on a port of its own (fb) and c brought out.

The I_LS chain is built of long devices, so that I_LS holds a sigma of about
1% at tt (0.83% in 30 samples from ``.venv/bin/python benches/spread_run.py
current`` on commit 5678fb6). Mirror ratios are counts of one unit, 4/20 um
in one finger for the NMOS and 48/12 um in two fingers of 24 um for the PMOS.
A PMOS unit carries 1 uA, so the I_LS source holds I_LS / 1 uA units. The
PMOS tails ``Mtp`` and ``Mext`` are drawn at L = 4 um with the W/L of four
and twelve PMOS units, so that the follower keeps its headroom. The input
pairs, the devices that fold and mirror their current, the tails and the
Miller capacitors are solved by grats size, the pairs by gate area for offset
and the fold and mirror long, at low gm/ID (*Sizing of the SKY130 cell*,
section 9.9). The devices are listed below as ``netlists/sky130A/driver.spice``
of commit 2cd8ecf holds them, with W the total width of all fingers.

=======  ==============  ======  ======  ======  ====  ======  ======  =======
Device   Model           Drain   Gate    Source  Bulk  W (um)  L (um)  Fingers
=======  ==============  ======  ======  ======  ====  ======  ======  =======
Minvp    pfet_01v8       enb     en      vdd     vdd   1       0.15    1
Minvn    nfet_01v8       enb     en      vss     vss   0.5     0.15    1
Mdrv2p   pfet_01v8       drv2    en      vdd     vdd   4       0.15    2
Mdrv2n   nfet_01v8       drv2    en      vss     vss   2       0.15    1
Mlsn1    nfet_g5v0d10v5  off_hv  en      vss     vss   4       0.5     2
Mlsn2    nfet_g5v0d10v5  on_hv   enb     vss     vss   4       0.5     2
Mlsp1    pfet_g5v0d10v5  off_hv  on_hv   vhv     vhv   1       1       1
Mlsp2    pfet_g5v0d10v5  on_hv   off_hv  vhv     vhv   1       1       1
Mbn0     nfet_g5v0d10v5  ibias   ibias   vss     vss   4       20      1
Mnpass   nfet_g5v0d10v5  ibias   on_hv   nbs     vss   1       0.5     1
Mnclamp  nfet_g5v0d10v5  nbs     off_hv  vss     vss   1       0.5     1
Mbn1     nfet_g5v0d10v5  pb      nbs     vss     vss   16      20      4
Mbp0     pfet_g5v0d10v5  pb      pb      vhv     vhv   192     12      8
Mppass   pfet_g5v0d10v5  pbs     off_hv  pb      vhv   1       0.5     1
Mpclamp  pfet_g5v0d10v5  pbs     on_hv   vhv     vhv   1       0.5     1
Mtp      pfet_g5v0d10v5  tp      pbs     vhv     vhv   64      4       4
Mpc      pfet_g5v0d10v5  x1      c       tp      tp    120     4       6
Mpm      pfet_g5v0d10v5  g       mid     tp      tp    120     4       6
Mtn      nfet_g5v0d10v5  tn      nbs     vss     vss   16      20      4
Mnc      nfet_g5v0d10v5  dc      c       tn      vss   30      4       2
Mnm      nfet_g5v0d10v5  dm      mid     tn      vss   30      4       2
Mdc      pfet_g5v0d10v5  dc      dc      vhv     vhv   6       9       1
Mdm      pfet_g5v0d10v5  dm      dm      vhv     vhv   6       9       1
Mfc      pfet_g5v0d10v5  g       dc      vhv     vhv   6       9       1
Mfm      pfet_g5v0d10v5  x1      dm      vhv     vhv   6       9       1
Mn3      nfet_g5v0d10v5  x1      x1      vss     vss   24      15      3
Mn4      nfet_g5v0d10v5  g       x1      vss     vss   24      15      3
Mout     nfet_g5v0d10v5  c       g       vss     vss   80      2       4
Mext     pfet_g5v0d10v5  c       pbs     vhv     vhv   192     4       8
Mzero    nfet_g5v0d10v5  g       vhv     z       vss   8       2       2
Mcomp    pfet_g5v0d10v5  c       z       c       c     240     10      10
Mcomq    pfet_g5v0d10v5  z       c       z       z     240     10      10
Mils     pfet_g5v0d10v5  a       pbs     vhv     vhv   576     12      24
Mshift   nfet_01v8_lvt   a       a       s1      s1    11.2    8       2
Mrep1    nfet_01v8       s1      s1      c       c     210     0.15    42
Mbufp    pfet_g5v0d10v5  drv1    off_hv  a       a     4       0.5     1
Mbufn    nfet_g5v0d10v5  drv1    off_hv  vss     vss   2       0.5     1
Mclg     nfet_g5v0d10v5  g       off_hv  vss     vss   1       0.5     1
Mclc     nfet_g5v0d10v5  c       off_hv  vss     vss   1       0.5     1
Mcla     nfet_g5v0d10v5  a       off_hv  vss     vss   1       0.5     1
=======  ==============  ======  ======  ======  ====  ======  ======  =======

The currents per ON cell by design are given below. Besides ibias they add
up to 40 uA from vhv, as ``grats size`` prints it on commit 51037e6.

==============================  =============================================
Branch                          Current
==============================  =============================================
ibias (``Mbn0``)                1 uA
PMOS bias (``Mbn1``, ``Mbp0``)  4 uA
PMOS pair tail (``Mtp``)        4 uA
NMOS pair tail (``Mtn``)        4 uA, drawn twice from vhv by the diodes and
                                mirrors
output stage (``Mext``)         12 uA
I_LS (``Mils``)                 12 uA
==============================  =============================================

2. Headroom
===========

grats size checks H1 to H6 of *Grats crosspoint tile: architecture*
(section 2.3) on the switch cell in ngspice, ON at the nine levels and OFF at
10%, 50% and 90% of vdd. V_os is V(c) - V(mid) at the top level. Vsd is the
compliance of the I_LS source, read on a copy of ``Mils`` at the cell's gate
bias where its current falls 2% below the saturated line through 0.8 V and
1 V. H2 is the least saturation margin abs(Vds) - abs(Vdsat) of the worst device of
the pair that serves each level, tail included. H3 is the least loop gain over
the range (section 3) and the follower's error at 10% of vdd against the
20 mV budget. H5 is drv1 of the OFF cell. H6 is the least margin to the
rating over every terminal pair of every driver device, ON and OFF. The
figures below come from ``grats size --kit sky130A --ports 4x4 --ron 50
--flat 10% --iso 50dB@100MHz --bw 400MHz --jobs 3`` on the tree of commit
51037e6, whose output is the ``sizes/sky130A.json`` of that commit. The run
misses no H inequality. It exits with 1 on five disagreements between its
equations and ngspice (*Sizing of the SKY130 cell*, section 3).

=======  =====  ======  ======  =====  =====  ======  =====  =======  =====  =======  ======  ======
Point    H1     H1      V_os    V_LS   Vsd    H2      H3     H3 os    H4     H4       H6 lv   H6 hv
         (V)    margin  (mV)    (V)    (V)    margin  (dB)   (mV)     (V)    margin   margin  margin
=======  =====  ======  ======  =====  =====  ======  =====  =======  =====  =======  ======  ======
tt       2.884  0.416   0.24    1.104  0.160  0.192   72.9   0.27     1.104  0.876    0.180   0.300
ss_hot   2.608  0.392   0.34    0.966  0.183  0.110   59.2   0.52     0.967  1.013    0.360   0.600
ff_cold  3.064  0.536   0.19    1.139  0.143  0.248   80.9   0.23     1.139  0.841    0.000   0.000
ss_cold  2.928  0.072   0.17    1.326  0.144  0.257   75.9   0.18     1.327  0.653    0.360   0.600
ff_hot   2.463  0.537   0.38    0.823  0.182  0.067   57.0   1.03     0.824  1.156    0.360   0.600
hv_hot   2.932  0.068   0.33    0.966  0.183  0.146   67.0   0.42     0.967  1.013    0.000   0.600
hv_cold  3.252  -0.252  0.18    1.326  0.144  0.279   72.7   0.17     1.326  0.654    0.000   0.600
=======  =====  ======  ======  =====  =====  ======  =====  =======  =====  =======  ======  ======

H5 holds at every point, with drv1 of the OFF cell below 1e-16 V. H1 is not
required at hv_hot and hv_cold, where V_LS may fall at the top levels. H1
binds at ss_cold, with 72 mV left. The H6 margins of 0 V come from the
supplies themselves: a 1.8 V inverter across vdd = 1.98 V, and at vhv =
3.60 V the level shifter and the buffer across vhv while OFF. Vsd is 0.183 V at
125 C against the 0.17 V that the sizing budgets for a simple source; the H1
sums above take the Vsd measured at each point.

The input stages were compared in the same run with one pair's tail held off.
A PMOS pair alone keeps 69.4 dB at hv_cold, but leaves saturation at the top
level (H2 margin -0.047 V). An NMOS pair alone loses the bottom of the range
(12.4 dB and 150 mV of error at hv_cold, 40.6 dB at ss_hot). The
complementary stage is therefore kept.

3. Follower loop
================

``benches/driver_loop.sp`` opens the loop with a series source between c and
fb in a copy of the switch cell whose 50 ohm source and load sit at the level.
The loop gain T = -V(c)/V(fb) is read at 1 Hz, and the phase margin and the
unity-gain frequency f_u where abs(T) = 1. A fine sweep of 65 levels over the
range gives the loop gain at 1 Hz, and the hand-over is the span where either
pair's tail carries between 5% and 95% of its largest current. The bench adds
the depletion capacitance of both isolated wells from the kit's pw2dn
parameters at tt. The figures below come from ``.venv/bin/python
benches/driver_run.py loop`` on commit 6a33d27, which exits with 0. The bench
does not print the least gain of the fine sweep, which was read from its logs
by the bench's own figure code.

=======  ==========  =========  ===========  ==========  =========  ==========
Point    Gain at     Gain at    Least gain   Hand-over   Least PM   Largest
         10% (dB)    50% (dB)   (dB)         (V)         (deg)      f_u (MHz)
=======  ==========  =========  ===========  ==========  =========  ==========
tt       72.9        102.5      72.9         0.63-1.17   61.7       1.53
ss_hot   59.2        98.7       59.2         0.47-1.13   63.0       1.29
ff_cold  80.9        105.1      80.9         0.74-1.19   61.6       1.71
ss_cold  75.9        102.2      75.9         0.79-1.24   66.4       1.57
ff_hot   57.0        98.5       57.0         0.43-1.09   61.1       1.35
hv_hot   67.0        100.4      67.0         0.47-1.14   63.0       1.29
hv_cold  81.5        104.7      72.7         0.79-1.78   63.8       1.56
=======  ==========  =========  ===========  ==========  =========  ==========

The least gain lies at 10% of vdd, except at hv_cold, where it lies in the
hand-over near the top of the range, where node a meets the source's
compliance (81.5 and 77.6 dB at 80 and 90% of vdd). The least phase margin
is the lower of the voltage injection and Tian's method. Every point meets
the 50 dB row by 7.0 dB or more, and the 45 degree margin by 16.1 degrees
or more. The Miller capacitors of the matched follower (*Sizing of the SKY130
cell*, section 9.1) put f_u near 1.3 to 1.7 MHz, where the earlier follower
had 8.9 to 13.1 MHz.

Two second simulations run in the same deck. A copy with a current injected
into fb gives Tian's loop gain, which is exact for any loading of fb. A closed
copy driven at mid gives the error 1 - V(c)/V(mid), which is compared with
1/(1 + T) a decade below f_u. The comparison at 1 Hz is not used, because
there the error holds the follower's common-mode term (about 3e-3 at 10% of
vdd) as well as 1/T. The bench fails where the phase margins differ by more
than 5 degrees, the unity-gain frequencies by more than 10% or the errors by
more than 1 dB at any level. No level disagrees at any point. At 50% of vdd
at tt the margins are 65.9 degrees by voltage injection and 64.5 degrees by
Tian's method, f_u is 1.413 and 1.442 MHz, and the closed-loop error and
1/(1 + T) are -20.72 and -20.81 dB.

The same loop is judged by signoff on the extracted switch cell, as the
bench ``loop`` of ``signoff/sky130.toml`` (``benches/loop.sp`` and
``benches/loop_sweep.sp`` through ``benches/run.py``). The runner opens the
loop in a copy of the extracted netlist. The gates of every finger of
``Mpc`` and ``Mnc`` are moved from their piece of net c to a new port fb,
and the drains of the tails ``Mtp`` and ``Mtn`` to ports of their own, which
0 V sources join to tp and tn to read the tail currents. The devices are
found by the nets of their terminals, and their count must equal the fingers
of the sizes. The opened copies lose only the wiring of c between its node
and the inputs' gates. The nine levels run on three copies (voltage
injection, current injection for Tian's method, and the closed cell). A DC
sweep of 33 levels on the voltage-injected copy alone gives the tail
currents, and the loop gain at 1 Hz is taken at every level of the
hand-over. The kit's junctions of both isolated wells are added to every
copy, with the series resistance of *Sizing of the SKY130 cell*, section
9.5. Both decks use the KLU solver, because each operating point of the
three copies otherwise takes about 25 s. The runner
computes every figure again from the wrdata files and fails where the two
computations or the two openings disagree, with the tolerances given above.
The openings are compared only at levels where both phase margins reach
30 degrees. Near instability the closed cell peaks and its error no longer
follows 1/(1 + T), and such a level fails the 45 degree row by itself. The
figures below come from ``signoff run signoff/sky130.toml`` on commit
91d18c1.

=======  ==========  =========  ===========  ==========  =========  ==========
Corner   Gain at     Gain at    Least gain   Hand-over   Least PM   Largest
         10% (dB)    50% (dB)   (dB)         (V)         (deg)      f_u (MHz)
=======  ==========  =========  ===========  ==========  =========  ==========
tt       72.4        107.1      72.4         0.63-1.17   61.9       1.43
ss_hot   58.4        100.9      58.4         0.49-1.13   61.3       1.20
ff_cold  80.8        113.6      80.8         0.74-1.19   64.3       1.60
=======  ==========  =========  ===========  ==========  =========  ==========

At 10% of vdd the loop gain agrees with the schematic bench within 0.9 dB;
from 50% of vdd up the extracted cell gives 2 to 12 dB more, which no run
has explained. The least phase margin is within 2.7 degrees of the
schematic's (61.9 against 61.7 degrees at tt, 61.3 against 63.0 at ss_hot,
64.3 against 61.6 at ff_cold), and the largest f_u is 6 to 7% lower. On commit cc4983f, with
the earlier follower and I_LS chain, the extracted cell had 7 to 13 degrees
less margin than the schematic. The least margin lies at 60% of vdd at tt
and ss_hot, inside the hand-over.

4. Supply current
=================

``benches/driver_drive.sp`` gives the vhv current and ibias of the ON switch
cell at the nine levels, and the vhv current of the OFF cell at 10%, 50% and
90% of vdd. The figures below, from ``.venv/bin/python benches/driver_run.py
drive`` on commit 6a33d27, are given against the 50 uA of the specification's
driver_current row. The run exits with 0.

=======  ===========  ===========  ==========  ===========
Point    ON, largest  ON, 10%      OFF vhv     OFF drv1
         (uA)         (uA)         (nA)
=======  ===========  ===========  ==========  ===========
tt       42.95        36.13        0.05        below 1 uV
ss_hot   41.90        34.87        0.48        below 1 uV
ff_cold  44.31        37.71        0.04        below 1 uV
ss_cold  43.36        36.82        0.03        below 1 uV
ff_hot   41.97        34.99        2.28        below 1 uV
hv_hot   41.89        34.84        0.48        below 1 uV
hv_cold  43.39        36.78        0.03        below 1 uV
=======  ===========  ===========  ==========  ===========

The current is lowest at the bottom of the range, where the NMOS pair is off
and its diodes and mirrors carry nothing, and largest at 90% of vdd. The 12
uA of I_LS and the 12 uA of the output stage of the matched drive make it
about 17 uA more than before (26.10 uA at tt on commit 5678fb6). The least
margin to the row is 5.69 uA, at ff_cold. At hv_cold the current falls to
32.43 uA at the top level, where the I_LS source leaves saturation
(section 5). Note that the OFF cell still sinks
its 1 uA of ibias in ``Mbn0``, because the input diode stays connected to the
reference.

The OFF current was compared at tt and 50% of vdd with a second simulation
by ``tests/test_off_current.py``, which fails where the two differ by more
than 5%. The 13 driver devices that touch vhv, each held alone at the node
voltages of the OFF cell, sum to 45.34 pA, and the cell draws 45.34 pA. Most
of it is the gmin of ngspice (1 pS) across the junctions, and with gmin at
1e-15 S the cell draws 8.85 pA. The extracted switch cell draws 200.60 pA at
the same point and 8.91 pA with gmin at 1e-15 S. Magic extracts each finger
as a device of its own (285 devices against 43), and each carries its own
gmin, so the schematic with its fingers apart draws 201.19 pA. These figures
come from ``.venv/bin/python -m pytest tests/test_off_current.py -s`` on the
tree of commit 6a33d27, whose 16 tests pass. No well junction that the
sign-off benches add reaches vhv. The drive bench keeps ngspice's default
reltol: with ``reltol=1e-5`` and gmin at 1e-15 S the extracted OFF cell of
this test settled at 9.11 nA in place of 8.91 pA.

At the bench's default gmin the OFF current at tt and ff_cold was almost all
gmin (84.4 pA against 0.25 pA at ff_cold, in the runs of commit e6a42e2 with
the earlier sizes), so the sign-off drive bench sets gmin to 1e-15 S. In
those runs the extracted cell drew 1.01 nA at ss_hot, and 0.61 nA in a run
of the sign-off deck with the S/D areas and perimeters of the extracted
devices removed, so there the drawn junctions at 125 C make the difference.
Neither figure has been measured on the resized cell.

5. Ron on the driver
====================

``benches/driver_ron.sp`` runs the switch cell with drv1 from its own driver.
The bench drives only en, the supplies, ibias and the 50 ohm source and load,
as the ron bench of the T-switch does. The netlists are schematics, so the
Ron figures hold neither the 4.2 ohm of contacts and buses nor the 5.48 ohm
of tile lines. The limit below is 50 ohm less the tile lines. The figures
come from ``.venv/bin/python benches/driver_run.py ron`` on commit 6a33d27,
which exits with 0.

=======  ========  ========  ========  ==========  ===========
Point    Ron max   Limit     Flatness  H4 stress   state_ok
         (ohm)     (ohm)     (%)       (V)
=======  ========  ========  ========  ==========  ===========
tt       19.17     44.52     1.05      1.104       1
ss_hot   37.19     44.52     1.54      0.967       1
ff_cold  12.58     44.52     0.98      1.139       1
hv_hot   37.42     44.52     2.15      0.967       1
hv_cold  14.82     44.52     21.56     1.326       1
=======  ========  ========  ========  ==========  ===========

With the contact allowance, hv_hot gives 41.6 ohm against 44.52 ohm. At
hv_cold node a reaches 2.990 V at the top level on a 3.00 V rail, the I_LS
source falls into triode and V_LS drops from 1.326 V to 1.208 V. The
flatness there misses the 10% row, which is the crossing miss that the
architecture foresees. Node a, V_LS and Ron per level there are given below.

======  =====  =====  =====  =====  =====  =====  =====  =====  =====
Level   10%    20%    30%    40%    50%    60%    70%    80%    90%
======  =====  =====  =====  =====  =====  =====  =====  =====  =====
a (V)   1.524  1.721  1.919  2.116  2.314  2.511  2.708  2.901  2.990
V_LS    1.326  1.326  1.325  1.324  1.324  1.323  1.322  1.317  1.208
Ron     12.20  12.20  12.21  12.23  12.24  12.25  12.26  12.35  14.82
======  =====  =====  =====  =====  =====  =====  =====  =====  =====

At hv_hot V_LS falls from 0.966 V to 0.960 V over the range, node a reaches
2.742 V, and the flatness is 2.15%. The series pair of the matched drive is
166.24 um wide against 200.8 um before, so Ron at a given drive is higher;
the higher V_LS of the denser stack at 125 C (0.966 against 0.921 V) makes
up for it at hv_hot and ss_hot.

6. Layout
=========

The driver is drawn by ``grats/circuits/driver.py`` through the interface of
*Drawing interface*. Its devices stand in one line, grouped by the well they
sit in. From left to right these are the 1.8 V NMOS devices, the 1.8 V PMOS
devices in an n-well on vdd, the element in an isolated p-well on s1 whose
deep n-well is tied to vhv, the replica in an isolated p-well on c whose deep
n-well is tied to vdd, the 3.3 V NMOS devices, and the 3.3 V PMOS devices in
n-wells on vhv, tp, c, z and a. The element's row lies under an lvtn implant
that encloses its gates by 0.18 um (lvtn.4b), and the two deep n-wells keep
the 6.3 um of dnwell.3 between them. Each device is one row of fingers
with its gate pad on the left. Every substrate group has a p-tap ring on vss
of its own, for the latch-up rule LU.2, every n-well its n-tap ring, and a
p-tap ring on vss surrounds the cell. Each net runs on a 0.5 um met2 track
above the devices, and every S/D region, gate pad and ring rail rises to its
track in met1.

The fingers of the replica stack and of the I_LS chain are given below. The
PMOS devices of the chain are drawn in fingers of 24 um, because a single
48 um finger would put its diffusion more than 15 um from the n-well tap
(LU.3).

====================  ==============  ==========  =======
Device                Model           Finger W/L  Fingers
                                      (um)        each
====================  ==============  ==========  =======
``Mshift``            nfet_01v8_lvt   5.6/8       2
``Mrep1``             nfet_01v8       5/0.15      42
``Mbn0``              nfet_g5v0d10v5  4/20        1
``Mbn1``, ``Mtn``     nfet_g5v0d10v5  4/20        4
``Mbp0``              pfet_g5v0d10v5  24/12       8
``Mils``              pfet_g5v0d10v5  24/12       24
``Mtp``               pfet_g5v0d10v5  16/4        4
``Mext``              pfet_g5v0d10v5  24/4        8
====================  ==============  ==========  =======

``switch_cell`` is the T-switch with the driver placed 2.5 um to its right,
both wired on one set of tracks above them. The T-switch's drv1 and drv2
pads, a mid strap of the shunt, its substrate rail and its isolation rail
rise to the tracks of drv1, drv2, mid, vss and vdd. row and col stay on the
T-switch's buses.

The cells measure as given below. The sizes are the LEF SIZE of ``make
build`` on commit 2cd8ecf. ``signoff run signoff/sky130.toml`` on that build
passes drc (the kit's KLayout deck and Magic's full rules), lvs, pex and lef
on all three cells. The device counts are those of the built netlists.

============  ====================  ==========  ===================
Cell          Size (um)             Area (um2)  LVS
============  ====================  ==========  ===================
driver        1273.1 x 48.8         62128       40 devices, 8 ports
switch_cell   1315.5 x 50.2         66046       43 devices, 7 ports
============  ====================  ==========  ===================

The one-line placement is not compact. On commit 5678fb6 the five long
devices of the I_LS chain took 388 um of the driver's 736.6 um. The matched
drive widens the driver to 1265.0 um, with ``Mils`` at 576/12 um in 24
fingers, two Miller capacitors of 240/10 um and 84 replica fingers; the row
widths of this build have not been measured.

7. Sign-off benches on the extracted switch cell
================================================

From this cell on, the ron, ac, drive and loop benches of
``signoff/sky130.toml`` run on the extracted ``switch_cell``
(``benches/ron_driven.sp``, ``benches/ac_driven.sp``, ``benches/drive.sp``
and the loop decks of section 3, through ``benches/run.py``).
They drive only en, vdd, vhv, ibias and the 50 ohm ports. No bench source sets
drv1. The junctions of both isolated wells are added from the cell's
junction file: the deep n-wells on the cell's ports, and the p-wells of the
T-switch (mid) and the stack (c) on the extracted inner nets, all through
0 V sources (*SKY130 T-switch cell*, section 5), with the series
resistance of *Sizing of the SKY130 cell*, section 9.5. The ron bench prints
node a and V_LS at every level. The ac bench fails where, at 1 MHz, the far
port takes more than 1% more or less current than the driven port gives.
The figures below come from ``signoff run signoff/sky130.toml`` on commit
2cd8ecf (candidate A: the element of 11.2/8 um above one replica, series
135.07 um, shunt 20 um, and the follower that grats size solves, *Sizing of
the SKY130 cell*, section 9.9).

==================  ======  ======  =======  ============  =======
Figure              tt      ss_hot  ff_cold  Limit         Status
==================  ======  ======  =======  ============  =======
ron_max_ohm         23.5    33.3    17.6     at most 50    met
flatness_pct        1.47    1.61    1.45     at most 10    met
isolation_db        78.2    76.3    79.2     at least 50   met
isolation_mid_db    47.0    44.1    49.5     at least 40   met
bw_mhz              12781   10850   14740    at least 400  met
idrv_ua             41.88   40.77   43.32    at most 50    met
ioff_na             0.0089  4.47    0.00039  printed
loop_gain_db        72.9    59.2    81.6     at least 50   met
handover_gain_db    109.9   96.2    111.6    at least 50   met
phase_margin_deg    63.1    62.6    65.0     at least 45   met
stress_v (ron)      1.205   1.150   1.209    at most 1.98  met
stress_v (ac)       1.199   1.144   1.203    at most 1.98  met
==================  ======  ======  =======  ============  =======

Against the two-replica drive of commit 91d18c1, Ron at ss_hot falls from
40.8 to 33.3 ohm with a narrower pair, because V_LS there rises from 0.968
to 1.148 V. isolation_mid at ss_hot rises from 42.6 to 43.6 dB with the
narrower pair and shunt, and the bandwidth from 12.7 to 17.6 GHz. The OFF
current at ss_hot rises from 1.26 to 4.82 nA, which was not separated
between the element's well, whose deep n-well now stands on vhv, and the
element itself.

Against the sign-off run of ddefdb1, the solved follower and the shunt of
20 um (17.26 um before) raise isolation_mid at ss_hot from 43.6 to 44.1 dB
and the phase margin by 0.9 to 1.3 degrees, and leave Ron and the flatness
where they were. The bandwidth falls from 21.8 to 12.8 GHz at tt (17.6 to
10.8 GHz at ss_hot). The ac bench's deck of this run, rerun by hand with
the extracted cell of ddefdb1 in place of this one, gives 21.78 GHz again,
so the fall is the cell's. Its gain 2|V(col)| is within 1.3% of the old up
to 3.4 GHz and then falls faster (0.599 against 0.663 at 11 GHz), so the
fall lies where the driver no longer bootstraps the gates. The same deck
with a third extracted cell, built on the tree of ddefdb1 with this
commit's driver devices and the old shunt of 17.26 um, gives 14.30 GHz. Of
the fall from 21.8 to 12.8 GHz the driver's new devices therefore take 7.5
GHz and the wider shunt 1.5 GHz. Which of the driver's devices couples mid
to the gates at these frequencies was not separated. The bandwidth stays 32
times the specification's 400 MHz at tt and 27 times at ss_hot.

With the tile's lines (5.48 ohm in grats size), ron_max at ss_hot is 38.8 ohm.
isolation_mid at ss_hot is 4.1 dB above the row, with the shunt at 20 um
(21.24 um on commit 91d18c1, when the series pair was 166.24 um). grats size
keeps 7.5 dB of margin on mid in its equations. The bandwidth is about half
that of the T-switch with the ideal bench source. The likely cause is that
the real driver no longer bootstraps the gate capacitance at every
frequency, which no run has separated. The drive bench runs at gmin 1e-15 S. Section 4 gives the
second simulation of the OFF current and the causes of its difference from
the schematic.

The H1 terms of section 2 were compared at tt with the extracted run of
commit 5678fb6. At the top level (1.62 V) the ron bench gave node a = 2.685
V, and grats size gave 1.62 + 0.0006 + 1.070 = 2.691 V for the signal, the
follower offset and V_LS, which agree within 6 mV. That comparison was not
repeated on the matched drive.

The planted fault ``level_shift_diode_shorted`` shorts the element (drain,
gate, source and well on node a) in the schematic and the layout, or the
upper replica of a stack of two. It is run as two entries. The ron_max
entry is caught: V_LS falls to 0.44 to 0.53 V and Ron rises to 15.2 to
33.3 kohm. The ron_flatness entry is not caught, and is listed in
``signoff/pending``: the body tie keeps the path flat at any fixed drive,
so the flatness stays at 5.3% (tt), 3.5% (ss_hot) and 6.9% (ff_cold), under
the 10% row (the sign-off run of 2cd8ecf; 5.2, 3.4 and 6.7% on ddefdb1). The
design was not changed to catch it.

The planted fault ``follower_compensation_small`` builds both compensation
capacitors at a hundredth of their gate area (24/1 um in one finger against
240/10 um in ten) and runs the loop bench against the phase margin row. It
is caught: in the sign-off run of 2cd8ecf the least margin falls to -35.7
degrees at tt, -37.7 at ss_hot and -33.2 at ff_cold. In the run of ddefdb1,
with the follower of attempt 3, it fell to -94.1 degrees at ff_cold and to
-180 degrees at tt and ss_hot. There the
voltage-injected loop gain of one level (two at ss_hot) stays 1 to 4 dB over
0 dB from about 30 MHz to the 1 GHz end of the sweep, so it has no
crossover, and the loop bench claims no margin at that level (-180 degrees)
rather than failing to run. At tt Tian's opening of the same level crosses
at 10.9 MHz with -42 degrees. Two earlier forms
of the fault were dropped, because their operating point at ff_cold fell to
true gmin stepping and one level ran for more than ten minutes. One turned
``Mzero`` off, which leaves node z floating. The other put every terminal of
each capacitor on one net.

The planted fault ``series_quarter_width`` is caught again by ron_max (50.6
to 92.7 ohm, all three corners over 50 ohm, in the sign-off run of 2cd8ecf), now that the
benches give the p-well junction its series resistance (section 12).

8. Crossings
============

The ron bench on the extracted switch cell was run at the crossings with
``signoff run studies/sky130_crossings.toml --only spec``, outside CI. The
configuration holds tt and the crossings of grats size under their own
names. The figures below come from that command on commit 2cd8ecf, the
driver of candidate A with the follower that grats size solves, in 385 s;
it ends SIGNOFF FAIL on the miss below, as it is meant to outside CI.

=======  =====  ======  ======  ========  ==========  =========
Point    T (C)  vdd     vhv     Ron max   Ron with    Flatness
                                (ohm)     lines       (%)
=======  =====  ======  ======  ========  ==========  =========
hv_hot   125    1.98 V  3.00 V  35.29     40.77       7.63
hv_cold  -40    1.98 V  3.00 V  22.95     28.43       20.73
ss_cold  -40    1.62 V  3.00 V  19.20     24.68       1.07
ff_hot   125    1.62 V  3.00 V  38.78     44.26       1.93
=======  =====  ======  ======  ========  ==========  =========

Ron holds the limit at every crossing. At hv_cold the flatness misses, as
the architecture foresees at vdd maximum with vhv minimum (*Grats
crosspoint tile: architecture*, section 2.3): node a meets the compliance
of the I_LS source at the top of the range and V_LS falls there only. The
configuration holds vdd maximum with vhv minimum at slow transistors at
125 C and -40 C only. With the same rails the flatness row also fails at
slow transistors at 27 C and at typical transistors at -40 C, for the same
cause, in runs of the ron bench on the extracted cell that are outside the
configuration and not kept. Node a and V_LS per level at hv_cold are given
below.

========  =====  =====  =====  =====  =====  =====  =====  =====  =====
Level     10%    20%    30%    40%    50%    60%    70%    80%    90%
========  =====  =====  =====  =====  =====  =====  =====  =====  =====
a (V)     1.529  1.726  1.923  2.119  2.316  2.512  2.709  2.896  2.975
V_LS (V)  1.332  1.330  1.329  1.328  1.326  1.325  1.323  1.312  1.193
========  =====  =====  =====  =====  =====  =====  =====  =====  =====

At hv_hot V_LS now stands at 1.149 V and falls to 1.106 V at the top level,
where node a reaches 2.887 V, so the flatness there rises from 2.03% with
the two-replica stack (run of 6a33d27) to 7.63%, inside the row (7.57% on
a2c1524, with the follower of attempt 3). At hv_cold
it rises from 17.4% to 20.7%. At ff_hot V_LS is 1.032 to 1.042 V and Ron
38.8 ohm, against 0.811 to 0.816 V and 68.1 ohm with the two-replica stack.
The flatness row binds at the worst corner, so the misses at vdd maximum
with vhv minimum stand in the crossings row of ``signoff/pending``.

The same configuration runs the loop bench of section 3 at the crossings.
The figures below come from the same run.

=======  ===========  ===========  =========
Point    Least gain   Hand-over    Least PM
         (dB)         gain (dB)    (deg)
=======  ===========  ===========  =========
ff_hot   57.1         94.0         60.8
hv_hot   67.1         92.1         62.5
hv_cold  77.2         77.2         68.6
ss_cold  76.0         110.8        70.4
=======  ===========  ===========  =========

Every crossing meets the three loop rows. At hv_hot and hv_cold, with vdd at
1.98 V on a vhv of 3.00 V, the current of the PMOS pair's tail falls at the
top of the range (from 3.9 uA to 1.9 uA at 90% of vdd at hv_cold, in the
run of commit 5678fb6), so the hand-over span reaches 90% of vdd. The
hand-over spans and crossover frequencies of this run were not read.

9. Random offset and V_LS spread
================================

The spread bench (``benches/spread.sp``, through ``benches/run.py``) runs the
extracted switch cell ON with its 50 ohm source and load at 10%, 50% and 90%
of vdd. It drives only en, vdd, vhv, ibias and the two 50 ohm ports, and
prints the follower offset V(c) - V(mid) and V_LS = V(a) - V(c) at each
level in mV. signoff runs it in 30 samples at tt, each with its own seed and
the kit's mismatch section, and every sample keeps its draw over the three
levels. A sample whose header does not switch on the kit's mismatch
(MC_MM_SWITCH = 1) fails. The follower's row keeps the 0.99 mV of the
mismatch row (*Sizing of the SKY130 cell*, section 4), under the 1.1 mV of
the matched drive split, and the V_LS row takes the split's 1.9 mV (*Grats
crosspoint tile: architecture*, section 2.6); it stood at 2.17 mV until
commit 2cd8ecf. Both rows are stretch rows, so they are printed and gate
nothing.

The sigmas are given below. The Monte Carlo figures come from ``signoff run
signoff/sky130.toml`` on commit 2cd8ecf, as the sigma with n - 1 that signoff
takes (the 10% and 90% columns computed the same way from the samples'
logs), and the linearised ones from the same method in ``grats size`` on the
schematic (the run of *Sizing of the SKY130 cell*, section 1).

=====================  ======  ======  ======  ==============  ========
Sigma (mV)             10%     50%     90%     Limit (50%)     Status
=====================  ======  ======  ======  ==============  ========
offset, Monte Carlo    1.12    0.87    0.82    at most 0.99    met
offset, linearised     0.87    0.81    0.83
V_LS, Monte Carlo      1.67    1.67    1.66    at most 1.9     met
V_LS, linearised               1.64
=====================  ======  ======  ======  ==============  ========

Both rows are met at 50% of vdd. At 10% of vdd the 30 samples give 1.12 mV
of offset, over the split's 1.1 mV, which takes the worst of the three
levels, and 29% over the linearised 0.87 mV. The same bench on the same
extracted cell in 130 samples with fixed seeds (``signoff run
studies/sky130_offset_samples.toml --only spec``, outside CI, on the build
of commit 2cd8ecf, in 264 s with the KLU solver that the spread and mc
decks now take; a first run with the default solver gave the same four
figures to six digits) gives 0.94, 0.80 and 0.79 mV of offset at 10, 50
and 90% of vdd and 1.74 mV of V_LS at 50%, all within the split; so the 30
samples are a high draw at 10% of vdd, as a 30-sample sigma with a standard
error of about 13% allows. The follower that grats size solves (*Sizing
of the SKY130 cell*, section 9.9) holds the offset at the bottom of the
range as the follower of attempt 3 did (0.861 against 0.868 mV by hand) and
lets it rise where both pairs serve (0.81 against 0.74 mV linearised at
50%). In the sign-off run of ddefdb1, with the follower of attempt 3, the
30 samples gave 1.03 mV at 50% of vdd.

The linearised sigma draws each of the 40 driver devices by one kit sigma
alone and adds the changes as a root sum of squares. The drawn device takes
a copy of the kit's subcircuit in which the random Vth term has a fixed draw
in place of AGAUSS. The kit states that term as sw_mm_vth0 / sqrt(W L), with
W and L in um: 8.2 mV um for nfet_g5v0d10v5, 12.0 mV um for pfet_g5v0d10v5
and 3.356 mV um for nfet_01v8. The nfet_01v8 term is also scaled by the
kit's L and W factors of its delvto. The layout draws each finger as a
device of its own, which extraction keeps, and the kit scales each finger's
draw at the finger's width, so a device's sigma as drawn is one finger's
over the root of its fingers. For the replicas, 42 fingers of 5 um, that is
12.6% over one instance of 210 um. The drawn copy takes the draw that moves
the whole instance by that sigma, and every run checks that delvto of the
drawn device moved by exactly that amount. The tests hold the two sigmas
within 35% of each other at every level, because the standard error of a
30-sample sigma is about 13%. Against the record of the sign-off run of
2cd8ecf (``tests/fixtures/spread_sky130A.json``, written by
``.venv/bin/python benches/spread_run.py record build/signoff/sky130``) the
offset lies 22% under its Monte Carlo figure at 10% of vdd, 7% under at 50%
and within 1% at 90%, and V_LS 2% under at every level. On the two-replica
drive of commit 91d18c1 V_LS lay 20% under it, and before the finger scaling
27%, past the bar. On ddefdb1 the Monte Carlo offset lay 38% over the
linearised at 50% and 90% (1.03 and 0.98 mV against 0.74 and 0.71 mV), past
the bar, and samples 31 to 130 of that run gave 0.72 mV at 50%.
The split by device group of *Sizing of the SKY130 cell*, section 9.6,
finds the schematic's Monte Carlo within 1% of the linearised sum, and on
the two-replica cell 1.478 mV of V_LS at 60 samples.

The devices that move either figure by 0.1 mV or more at 50% of vdd at tt
are listed below, with the change for one sigma of each, from the same run
of grats size.

=======  ==============  ========  ==========  ==========  ==========
Device   Model           W/L       Sigma Vth   Offset      V_LS
                         (um)      (mV)        (mV)        (mV)
=======  ==============  ========  ==========  ==========  ==========
Mbn0     nfet_g5v0d10v5  4/20      0.917       0.000       0.956
Mrep1    nfet_01v8       210/0.15  0.924       0.000       0.846
Mbp0     pfet_g5v0d10v5  192/12    0.250       0.000       -0.613
Mshift   nfet_01v8_lvt   11.2/8    0.576       0.000       0.576
Mbn1     nfet_g5v0d10v5  16/20     0.458       0.000       -0.478
Mpc      pfet_g5v0d10v5  120/4     0.548       0.386       -0.003
Mpm      pfet_g5v0d10v5  120/4     0.548       -0.386      0.003
Mils     pfet_g5v0d10v5  576/12    0.144       0.000       0.355
Mnc      nfet_g5v0d10v5  30/4      0.749       0.232       -0.002
Mnm      nfet_g5v0d10v5  30/4      0.749       -0.231      0.002
Mn3      nfet_g5v0d10v5  24/15     0.432       0.221       -0.001
Mn4      nfet_g5v0d10v5  24/15     0.432       -0.222      0.001
Mfc      pfet_g5v0d10v5  6/9       1.633       -0.196      0.001
Mfm      pfet_g5v0d10v5  6/9       1.633       0.195       -0.001
Mdc      pfet_g5v0d10v5  6/9       1.633       0.194       -0.001
Mdm      pfet_g5v0d10v5  6/9       1.633       -0.193      0.001
=======  ==============  ========  ==========  ==========  ==========

The offset is spread over the input stage, the long mirror and the folds,
none of them over 0.39 mV. In V_LS the stack (the replica and the element)
gives 1.02 mV and the I_LS chain (``Mbn0``, ``Mbp0``, ``Mbn1`` and
``Mils``) 1.28 mV at tt; I_LS moves by 0.72% (linearised), under the 1.5%
that the chain is built for. At ss_hot the same run gives 1.69 mV of V_LS
(stack 1.05 mV, chain 1.32 mV), 0.85 mV of offset at 50% of vdd and 0.58%
of I_LS.

The bench runs at the three corners and in the 30 samples, 33 runs, each
one ngspice thread. From commit 6f84501 it takes the KLU solver, which
ran the deck of sample 1 of the sign-off run of 2cd8ecf in 8 s against
12 s, with the same figures to six digits.

10. Pair Monte Carlo
====================

The mc bench (``benches/mc.sp``, through ``benches/run.py``) holds two
extracted switch cells side by side, each with its own driver, ibias source,
well junctions and 50 ohm source and load. It drives only en, vdd, vhv,
ibias and the ports, and takes Ron of both paths at 10%, 50% and 90% of vdd
with 10 mV between each source and its load. Each sample prints (Ron_a - Ron_b) over the
pair's mean Ron in percent at each level and keeps its draw over the three
levels. signoff runs it with fixed seeds at tt and at ss_hot, where Ron is
most sensitive to the drive, and a sample whose header does not switch on
the kit's mismatch fails. The project rows pair_mismatch_10, pair_mismatch
and pair_mismatch_90 take 3 sigma of 40 samples at each level and at both
corners against 2.76%, the sum of two paths of 0.65% each at 3 sigma
(*Grats crosspoint tile: architecture*, sections 2.6 and 2.6.1). The locked
ron_mismatch row runs the same bench in 40 samples at tt, ss_hot and ff_cold
and stays open until the tile exists. From commit 6f84501 the deck
takes the KLU solver: the deck of sample 1 at tt of the sign-off run of
2cd8ecf took 14 s against 34 s with the default solver, the two run side by
side on this machine, with the same figures to six digits, and sample 3 at
ss_hot and at ff_cold gave the same figures to six digits as well.

The figures below come from ``signoff run signoff/sky130.toml`` on commit
2cd8ecf, as the statistic of the rows, the mean plus 3 sigma of the 40
samples at each corner, the larger of its two signs.

=========  ============  ============  ==========  ========
Level      tt (%)        ss_hot (%)    Limit (%)   Status
=========  ============  ============  ==========  ========
10%        1.08          1.25          2.76        met
50%        1.15          1.34          2.76        met
90%        1.19          1.38          2.76        met
=========  ============  ============  ==========  ========

The pair meets its rows at both corners, with the stack of candidate A and
the solved follower. On commit ddefdb1, with the follower of attempt 3, the
same rows gave 1.16 to 1.19% at tt and 1.34 to 1.38% at ss_hot; on commit
20c3ffb, with the two-replica stack, 1.66 to 1.67% at tt and 2.79 to 2.83%
at ss_hot, which missed, because Ron moved 3.9% per 10 mV of drive there
against 2.0% with candidate A (*Sizing of the SKY130 cell*, sections 9.2 to
9.8). On commit 5678fb6 the same bench gave 3.50 to 3.93% at tt and 6.31 to
7.46% at ss_hot.

The bench is compared with a linearised figure by ``.venv/bin/python
benches/mc_run.py linear build/signoff/sky130``, which ``make test`` runs
after the sign-off. It steps the drive of the schematic switch cell by 5 mV
either side of its operating point at tt to find the Ron sensitivity S, and
takes the drive sigma as the root sum of squares of the spread bench's
offset and V_LS sigmas at the same level. The series pair adds the Vth
sigma of its devices as a drive error and its Ron spread as grats size
takes them. The linearised 3 sigma of the difference is 3 sqrt(2) times the
path's sigma. The two must agree within 35% at tt. The figures are given
below, from that command against the sign-off run of commit 2cd8ecf, with
the Monte Carlo taken as 3 sigma of all 40 samples.

=========  ==========  ============  ============  ============
Level      S           Drive sigma   Linearised    Monte Carlo
           (%/10 mV)   (mV)          3 sigma (%)   3 sigma (%)
=========  ==========  ============  ============  ============
10%        1.44        1.92          1.41          1.08
50%        1.44        1.84          1.37          1.15
90%        1.44        1.88          1.39          1.18
=========  ==========  ============  ============  ============

The two agree within 17 to 30%, and the command exits with 0; the
linearised figure lies above the Monte Carlo at every level. The
sensitivity comes from one operating point at 50% of vdd and is used at all
three levels, because the schematic bench steps a single drive. It is 1.44%
per 10 mV on the cell, against the 1.83% of grats size's equations at tt
(*Sizing of the SKY130 cell*, section 9.3), which therefore predict a pair
statistic above the measured one. On the two-replica drive of commit
91d18c1 it was 1.96% per 10 mV on the cell against 2.52% in the equations.

11. Commands
============

The benches run at every point of ``sizes/sky130A.json`` (the ron bench at
the sign-off corners and the two hv points), with at most three ngspice runs
at once, and exit with 1 on a miss or on a run that cannot be read. The
linearised spread runs at tt only, and exits with 1 where it lies more than
35% from the Monte Carlo record of section 9. The I_LS run draws the
schematic switch cell in 30 samples of the kit's mismatch at tt, with fixed
seeds, and exits with 1 where the sigma of I_LS reaches 1.5%. The pair run
reads the folder of a sign-off run and compares 3 sigma of the mc bench's
pair difference at tt with the spread bench's sigmas times the Ron
sensitivity to a 5 mV step of drive. It exits with 1 where the two lie more
than 35% apart.

==================================================================  ==============================
Command                                                             Result
==================================================================  ==============================
``.venv/bin/python benches/driver_run.py loop``                     section 3
``.venv/bin/python benches/driver_run.py drive``                    section 4
``.venv/bin/python benches/driver_run.py ron``                      section 5
``.venv/bin/python benches/spread_run.py linear``                   section 9
``.venv/bin/python benches/spread_run.py current``                  sigma of I_LS at tt
``.venv/bin/python benches/mc_run.py linear build/signoff/sky130``  pair statistic against its
                                                                    linearised figure
``signoff run studies/sky130_offset_samples.toml --only spec``      offset and V_LS sigmas in 130
                                                                    samples, section 9
``signoff run studies/sky130_crossings.toml --only spec``           section 8
==================================================================  ==============================

12. Not yet measured
====================

The driver has no guard ring or turn-on boost yet, and its input comes from
en, not from a latch. Without the boost, drv1 less the lowest of row, mid
and column exceeds the 1.98 V of H4 at turn-on at ss and -40 C with vdd at
1.62 V, with vhv at 3.00 V and at 3.60 V and the signal at 10% of vdd, in
transient runs of the extracted cell that are not kept. While pbs settles,
node a is pulled below vss, and when the bias arrives the follower's output
overshoots before it settles through the Miller capacitors. The switching
bench that must report this peak is not built. The follower's random
offset and the V_LS spread are measured at tt only (section 9). In the
schematic benches of sections 3 to 5 the junction capacitance of the wells takes the tt parameters at every
corner, while the sign-off benches of section 7 use the kit's diodes on 0 V
sources, with the series resistance of *Sizing of the SKY130 cell*, section
9.5. H6 is checked at DC only.

The saturation margins of H2 are read from the models' Vdsat.
``tests/test_h2_hand.py`` compares them with a hand Vdsat, (Vgst + 2 Vt) / n
with Vgst taken from Vgs - Vth through the moderate-inversion interpolation
and n = 1 + gmbs/gm, for the six devices of both input pairs (``Mtp``,
``Mpc``, ``Mpm``, ``Mtn``, ``Mnc``, ``Mnm``). It runs the headroom deck of
grats size at tt and holds every device margin within 15% of the hand Vdsat
at 10% and 50% of vdd, and it checks that the pairs served at each of the
nine levels and the H2 margin follow from the hand margins. The same
comparison at ss_hot and 50% of vdd misses and is kept as a strict expected
failure. On the follower of commit 2cd8ecf the hand Vdsat there is 178 mV
against the model's 145 mV for ``Mtp`` (+22%) and 119 mV against 92 mV for
the PMOS pair (+30%): the model's Vdsat of pfet_g5v0d10v5 implies a
bulk-charge factor above the slope factor that the hand takes from
gmbs/gm. The H2 margin at tt and 10% of vdd also misses, by 12.5 mV against
its bar of 11.4 mV (15% of the Vdsat of ``Mpc``, whose 120/4 um run at an
inversion coefficient near 0.2), and is kept as a second strict expected
failure. On that commit ``.venv/bin/python -m pytest -rx
tests/test_h2_hand.py`` gives 20 passes and these two expected failures.

The behavioural capacitors of the well junctions stop a transient at its
first step, so the transient benches need another form of them. With the
kit's pw2dn diode in their place, the operating point at hv_cold settled with
7.3 uA through the reverse-biased junction of the stack's well and c held at
0.24 V, which is why the benches do not use it.

The same diode misbehaved in the sign-off benches at some areas. In
ngspice-45 with the kit's pw2dn model, a junction of 211.1505 um2 held 0.18
V in reverse sinks about 48 uA from its anode to ground, while one of 211.15
um2 carries 0.2 pA (``tests/test_wells.py``, kept as an expected failure).
The switch cell of the planted fault ``series_quarter_width`` draws its mid
p-well at exactly that area, so its ron bench lost 8 to 59% of the path
current into mid and stopped on the 1% balance check instead of printing
Ron. Since the benches give the junctions the series resistance of the
kit's ``WELL_RS`` (*Sizing of the SKY130 cell*, section 9.5), the same
junction carries under 1 nA and the fault is caught by ron_max (section 7).
The loss goes with the model's series resistance. The
kit's rs of 900e-12 ohm is divided by the area in um2, so the junction
carries about 4e-12 ohm (2.3e11 S) in series, and one rounding step of a
node voltage near 1.6 V (about 3.5e-16 V) is already 80 uA in it. A copy of
the subcircuit without its rs line carries 0.2 pA at the same area, and the
same deck with ``.option klu`` gives -16.7 uA in place of 48 uA (single
ngspice runs of that deck, not kept). The error is therefore one of
conditioning, and its size depends on the exact area; it is also what
stopped the extracted cell's operating points at ss_hot at the top of the
range. The ron and mc benches
check the current balance of each path at every level, and the ac bench that
of its ports at 1 MHz, so a loss of this kind stops them rather than
passing. The spread bench has no such check.
