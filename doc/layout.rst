.. ===========================================================================
.. layout.rst
.. Kit-neutral drawing interface of the cells
.. ===========================================================================

=====================
Drawing interface
=====================

1. Design
=========

Each cell is drawn once, in its circuit file under grats/circuits, against a
drawer that ``grats.layout.drawer(kit, cell)`` returns for the kit. The
drawers live in grats/layout (sky130.py and sg13g2.py), and each kit's
layers, metal roles and drawing rules live in its module under grats/kits.
Dimensions are in nm on a 5 nm grid. A cell names the first and second metal
as the roles m1 and m2, which the kit maps to met1 and met2 on SKY130 and to
Metal1 and Metal2 on SG13G2.

The calls of the interface are listed below with what each kit draws.

==================  ==============================  ==============================
Call                SKY130                          SG13G2
==================  ==============================  ==============================
row                 own row of any of the four      the kit's sg13_lv_nmos PCell
                    devices of section 3:           flattened, with a GatPoly bar
                    diffusion, poly fingers, a      added under the finger ends;
                    licon column, li1 and mcons on  S/D strip k carries the k-th
                    every S/D region, a poly bar    net of the row; other models
                    below or above the fingers      and a bar above or shared are
                    with licons and li1, or the     not drawn yet
                    bar of another row
gate_strap          li1 from the S/D regions of a   not drawn yet
                    net to the row's gate bar
gate_pad            mcon and met1 on one bar end    Cont and Metal1 on one bar end
strap, via_column   met1 strap, vias to met2        Metal1 strap, Via1 to Metal2
bus, pin            met2 shape, pin and label       Metal2 shape, pin and label
tap_ring            p+ or n+ tap ring, licons and   p+ tap ring with Metal1 all
                    li1 all round, met1 rail on     round; the rail is one side
                    the bottom or left side
nwell               n-tap ring on a net in its own  not drawn yet
                    n-well, under hvi when thick
thick_oxide         hvi over a box                  not drawn yet
isolated_well       p-tap ring on the body, n-well  not drawn yet
                    ring with n-tap on the
                    isolation net, deep n-well
body_tie            li1 from every S/D region of    not drawn yet
                    the body net to the body ring
==================  ==============================  ==============================

A row returns its diffusion box, the centre and net of every S/D region, the
gate bar and the vertical reach of the S/D contacts on the first metal. A
ring returns its outer and inner boxes and its rail. An n-well returns the
same as a ring, with the n-well box and its spacing to any other n-well, and
an isolated well returns its two rings, the deep well and its outer edge.
The circuit file places the rows, buses and rings from these boxes, so the
same code holds on both kits.

A cell with many nets, such as the driver, is wired by ``grats.layout.route``
on top of the same calls. Its devices stand in one line, and each net gets
one 0.5 um second-metal track above them, 0.5 um from the next, in the order
of its first terminal. Every terminal (an S/D region or a gate pad) rises in
a first-metal strap to its own track and is joined to it by a via column, so
straps cross the other tracks without touching them. Two straps closer than
the strap width plus the first-metal spacing are refused.

2. Isolated p-well on SKY130
============================

The isolated well follows the rules measured in *Isolated p-wells on SKY130
and SG13G2*, section 1. The dimensions that the drawer uses are listed below.

==================================  =======  ==============================
Dimension                           Value    Source
==================================  =======  ==============================
device diffusion to p-tap ring      0.27 um  difftap.3
gate bar to p-tap ring              0.54 um  twice difftap.3, not minimised
p-tap ring width                    0.34 um  the cell's tap rings
p-tap to n-well inner edge          0.13 um  nwell.5a, 7 (Magic)
n-well inside the deep n-well edge  1.03 um  nwell.6
n-well outside the deep n-well      0.40 um  nwell.5a, 7 (Magic)
n-tap ring width                    0.34 um  centred in the 1.43 um n-well
==================================  =======  ==============================

The body ring carries no metal. Its li1 meets the li1 of the body's S/D
regions, which the body tie extends across the 0.27 um gap. The n-tap ring
has a met1 rail on its left side, where no strap crosses it, and the
isolation port is labelled there.

``grats build`` writes beside each netlist a file ``CELL_wells.spice`` with
the kit's junction diodes of every isolated well, at the area and perimeter
of the drawn p-well (deep n-well less n-well) and of the deep n-well,
measured with KLayout regions on the cell's shapes. The same file records the
cell's box and its footprint, the box grown where needed so that every deep
n-well keeps half of the 6.3 um deep n-well spacing (dnwell.2) to the
footprint's edge. A cell of a kit with no isolated well gets an empty
subcircuit.

3. Device rows on SKY130
========================

The row call takes the device's SPICE model as its model keyword, and the
kit module names the four models that it draws. The gate length may not be
shorter than the model's minimum, and every finger must be at least 0.42 um
wide (diff/tap.2). The models and what a row of each draws are listed below.

==============================  ==============  =======  ==============================
Model                           Implant         Minimum  Added layers
                                                length
==============================  ==============  =======  ==============================
sky130_fd_pr__nfet_01v8         nsdm            0.15 um  none
sky130_fd_pr__pfet_01v8         psdm            0.15 um  none
sky130_fd_pr__nfet_g5v0d10v5    nsdm            0.50 um  hvi 0.185 um and hvntm
                                                         0.185 um round the row
sky130_fd_pr__pfet_g5v0d10v5    psdm            0.50 um  hvi 0.185 um round the row
==============================  ==============  =======  ==============================

A PMOS row is placed inside an n-well drawn by the nwell call. Its n-tap ring
carries any net, so a PMOS can have its n-well on its own source. A thick
n-well is covered by hvi exactly, so every HV n-well lies inside the thick
oxide (nwell.9). The caller keeps each n-well at the spacing that the call
returns from every other n-well, and places the rows and rings by the
dimensions below.

==================================  ========  ==============================
Dimension                           Value     Source
==================================  ========  ==============================
n-well spacing                      1.27 um   nwell.2a
thick n-well spacing to any n-well  2.00 um   hvnwell.8
n-well enclosure of the n-tap ring  0.18 um   diff/tap.10
thick n-well enclosure of the ring  0.33 um   hvdifftap.17, 19
p-tap ring to an n-well             0.13 um   diff/tap.11
p-tap ring to a thick n-well        0.43 um   hvdifftap.20
n+ diffusion to an n-well           0.34 um   diff/tap.9
thick n+ diffusion to an n-well     0.43 um   hvdifftap.18, 24
row extent to its tap ring          0.27 um   difftap.3
thick NMOS row to its p-tap ring    0.37 um   hvdifftap.15b, hvntm.6a
hvi enclosure of a row              0.185 um  hvdifftap.22 asks 0.18 um
hvntm enclosure of a row            0.185 um  hvntm.3
tap ring end cut to its corner      0.12 um   licon.7
==================================  ========  ==============================

The hvi of a row ends 0.185 um outside its poly and diffusion, so two thick
areas closer than 0.7 um apart (hvi.2a) must be joined by a thick_oxide box.
A thick NMOS beside a thick n-well is one such case. Poly may not cross an
hvi edge (hvpoly.14), so a gate bar is never shared between a thin and a
thick row.

A second row shares a gate bar when the bar of the first row is given as its
bar argument. Its fingers reach that bar across at least the 0.27 um bar gap,
and the bar and its li1 are lengthened to span them. The licons of a shared
bar are those of the row that drew it.

The gate strap joins an S/D region to the gate bar in li1, which makes a
diode-connected device or a gate-to-drain tie. A region past the end of the
bar gets an li1 run along the bar's centre line. The strap and the body tie
leave the region's mcons to the caller, which must cover them with met1
(m1.4).

The test cells of tests/test_rows.py cover each model in a current mirror
(a diode-connected reference and an output in one row, a second output
sharing the gate bar from above), and a PMOS follower whose n-well is its
source net beside a PMOS in an n-well on vhv and a thick NMOS. Each cell
passes the kit's sign-off KLayout deck, Magic's full rules, LVS against its
own schematic, and the front-end rules of the kit's full KLayout deck, which
holds the thick-oxide diffusion rules that the sign-off deck lacks.
