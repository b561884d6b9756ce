.. ===========================================================================
.. rules.rst
.. Own SG13G2 rule scripts
.. ===========================================================================

=========================
Own SG13G2 rule scripts
=========================

1. Rules
========

Two of the kit's rules are measured on every SG13G2 build by the project's
own KLayout Python scripts, which ``make rules`` runs on each built GDS. Each
script reports every violation with its rule and place in the top cell's
um, ends with the line ``NAME: N violations`` and exits 1 on any. A missing
or unreadable file, a missing top cell or an absent layer that the rule needs
ends with exit 2, so a check that cannot run never passes. The rules are
given below.

=============================  ==================================================================
Script                         Rule
=============================  ==================================================================
rules/sg13g2_lu_b.py           LU.b: every part of N+ Activ in PWell within 20 um of a pSD PWell tie
rules/sg13g2_wide_spacing.py   M1.e 0.22 um beside a line wider than 0.3 um, M2.e to M5.e 0.24 um
                               beside a line wider than 0.39 um, both over a run above 1 um; M1.f
                               to M5.f 0.6 um where width and run pass 10 um; TM2.bR 5 um beside
                               a line wider than 5 um over a run above 50 um
=============================  ==================================================================

The layers are derived as in the kit's deck. PWell is the layout less
PWellBlock, NWell and the DigiSub outline, N+ Activ is Activ outside pSD and
nSDBlock, and a wide line is what survives a shrink and regrow by half the
width limit. LU.b is measured as a true circular distance.

2. Tests
========

``tests/test_rules.py`` runs both scripts on small layouts that
``tests/cases/rule_layouts.py`` writes at test time. It holds cases just
inside and just past every limit (19.9 and 20.1 um, 0.23 and 0.21 um, a run
of 0.9 and 1.1 um, a width of 0.29 and 0.31 um), two unequal distances in
both orders, a missing file, a garbled file and a layout without the needed
layer. One passing and one failing case of each rule, and the cases below,
are also run through the kit's own KLayout deck (``ihp-sg13g2.drc`` with
only the latch-up or metal tables), and the two must report the same.

3. Differences from the kit's deck
==================================

The three cases below differ from the kit's deck. Each stays in the tests as
an expected failure.

==================  ===================================================================
Case                Difference
==================  ===================================================================
LU.b, long strip    The kit flags only N+ shapes that touch no grown tie, so the part of
                    one strip from 10 to 30 um away that lies past 20 um passes the kit.
                    The script flags it, as the rule's text (any portion) asks.
LU.b, diagonal      The kit grows the ties in octagon steps, which reach up to 21.6 um
                    along 22.5 degree diagonals. N+ at 21 um on such a diagonal passes
                    the kit and fails the script.
Two wide lines      The kit's M1.e check blanks the gap between two lines that are both
                    wide, so two 0.4 um Metal1 lines 0.21 um apart pass the kit. The
                    script flags them.
==================  ===================================================================

On the built T-switch both scripts report no violation, so none of these
cases bears on the cell.
