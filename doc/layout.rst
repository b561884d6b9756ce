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
row                 own NMOS row: diffusion, poly   the kit's sg13_lv_nmos PCell
                    fingers, a licon column, li1    flattened, with a GatPoly bar
                    and mcons on every S/D region,  added under the finger ends;
                    a poly bar under the fingers    S/D strip k carries the k-th
                    with licons and li1             net of the row
gate_pad            mcon and met1 on one bar end    Cont and Metal1 on one bar end
strap, via_column   met1 strap, vias to met2        Metal1 strap, Via1 to Metal2
bus, pin            met2 shape, pin and label       Metal2 shape, pin and label
tap_ring            p+ or n+ tap ring, licons and   p+ tap ring with Metal1 all
                    li1 all round, met1 rail on     round; the rail is one side
                    the bottom or left side
isolated_well       p-tap ring on the body, n-well  not drawn yet
                    ring with n-tap on the
                    isolation net, deep n-well
body_tie            li1 from every S/D region of    not drawn yet
                    the body net to the body ring
==================  ==============================  ==============================

A row returns its diffusion box, the centre and net of every S/D region, the
gate bar and the vertical reach of the S/D contacts on the first metal. A
ring returns its outer and inner boxes and its rail, and an isolated well its
two rings, the deep well and its outer edge. The circuit file places the
rows, buses and rings from these boxes, so the same code holds on both kits.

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
