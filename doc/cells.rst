dac8 cells as drawn
===================

Every cell below the top cell is drawn by a Magic Tcl script in ``layout/``
from the sizes file, and signed off on its own by ``signoff run
signoff/dac8.toml`` (drc on the kit's KLayout deck and Magic's full rules, lvs
against the cell's own netlist in ``netlist/`` with pins and device sizes, and
extraction). The areas are signoff's ``CELL.area_um2`` figures of the run of
2026-12-25 on the committed sizes (``signoff run signoff/dac8.toml --only
drc,lvs,pex``).

==================  =================================================  ===========  ==============================
cell                contents                                           area (µm²)   bounding box (µm)
==================  =================================================  ===========  ==============================
``tgate``           selection gate, 50/200 µm                          234.57
``tgate_out``       output tree gate, 2.5/10 µm                        37.78
``inverter``        second inverter of a bit, 4/10 µm                  31.49
``input_inverter``  first inverter of a bit, 1/2.5 µm                  22.30
``nand2``           decoder gate, 2/8 µm                               51.89
``nor2``            decoder gate, 2/2 µm                               39.73
``main_string``     16 segments and 4 dummies in two guarded rows      1401.7
``interp_string``   15 units, 2 end pieces and 6 dummies               542.15       31.32 × 17.31
``bit_buffers``     8 pairs of inverters in one row                    457.71       91.91 × 4.98
``selection``       32 ``tgate``, ``decoder16`` of 48 gates            15405        112.08 × 137.45
``output``          radix-4 tree of 20 ``tgate_out``, 2 ``decoder4``   3881.4       116.7 × 33.26
==================  =================================================  ===========  ==============================

The five cells that the top cell places (main_string, selection,
interp_string, output and bit_buffers) add up to 21688 µm². The stretch row
area asks for a bounding box of at most 30000 µm², which leaves 8312 µm²,
28 % of the bound, for the space between them and the routing. selection
alone is 71 % of the five; its 32 gates of 50/200 µm are 7506 µm² of it, and
dnl_low_supply at −40 °C sets their width (*Sizing model*, search).

interp_string
-------------

The 15 units of res_xhigh_po_0p69 (l 11.1 µm) sit in one row of a generated
array with one guard ring and a dummy of the same length at each end. One row
needs no fold. The end pieces ra and rb (l 3.37 µm) are shorter, and one
generated array has one length, so each end piece sits in an array of its own
between two dummies of its length, with the units' width, pitch and
orientation: ra left of the unit row and rb right of it, both centred on the
row's centre line. Every resistor then has poly of its own width 0.48 µm away on
both sides, and a linear gradient across the cell moves ra + rb, which the
loading correction relies on, no more than it moves the mean of the units. Every
resistor has its n end at the bottom. Each tap and both ends leave on metal2 at
the bottom edge, in the order bottom, i0 to i15, top. The dummies are tied to
their rings at both ends, which are vss.

In the top cell, main tap t0 crosses the interpolating string on its way to the
selection. Its metal3, 0.8 µm wide, runs over every body of the unit row (the 15
units and the row's two dummies) from 2.57 to 3.37 µm above their bottom ends,
9.38 µm² of resistor body in all. The metal4 of t0 runs over the whole length of
the dummy between rb and the unit row (2.29 µm² of its 2.33 µm²), and the
metal3 of t1 covers the top 0.14 µm of the same 17 bodies. Every unit is crossed at the same place along its body, and no
metal of the top cell crosses ra or rb. These figures compare the top cell's
metal3 and metal4 with the resistor bodies (layer 66/13) of ``build/gds/dac8.gds``
from ``make layout`` at commit e2b95b2, read with KLayout's Python module on
2026-12-25.

The sizing model takes the mismatch of a resistor as σ(ΔR/R) = 4.64 %·µm /
√(W·L): 1.68 % for a unit, 3.04 % for an end piece and 0.83 % for a main
segment. A boundary step adds both end pieces and one unit, which gives σ of
0.023 LSB for a boundary step (*Sizing model*, equations). The model takes the
end pieces as matched to the units in the same way as the units among
themselves, which the drawn neighbours support but no measurement confirms.

bit_buffers
-----------

Each bit is an ``input_inverter`` followed by an ``inverter`` flipped left to
right, so the two pfets share a well. The eight pairs sit in one row at a pitch
of 11.49 µm, on vdd and vss rails of metal1 along the whole row. d0 to d7 are on
metal2 at the bottom edge, and both phases dp0 to dp7 and dn0 to dn7 on metal2
at the top edge, where the decoders take them.

selection
---------

The selection is 16 rows at a pitch of 8.39 µm, the height of a NAND2, so that
the decoder gates abut from row to row. Row k holds lower gate k, upper gate k
(1.1 µm higher), and the NOR2 and NAND2 that drive select line k and its
complement. Each select line runs straight along its row on metal4, with vias
down to the gate buses. Each main tap enters on metal2 at the west edge
straight into its lower gate, and a short metal3 jog between the two columns
takes it one row down to upper gate k − 1. bottom and top are metal3 buses
2.5 µm wide between the columns, leaving at the south edge. The 16 predecoder
gates sit one a row in a column of their own east of the line gates, and the
phases dp0 to dp3 and dn0 to dn3 enter on metal2 at the south edge.

The main string's taps leave on two edges (t0 to t8 on its south edge, t8 to
t16 on its north edge, 6.21 µm apart), while the selection takes all 17 on its
west edge 8.39 µm apart, so the top cell routes the taps rather than abutting
the two cells.

output
------

The 20 ``tgate_out`` gates sit in one row at a pitch of 5.76 µm. In each group
of five the second-level gate sits in the middle, flipped, so that one metal2
bar at the height of the b straps forms the group's inner node. A channel of 16
metal3 select tracks lies above the row, and the two ``decoder4`` rows above
it. i0 to i15 enter on metal3 at the bottom edge, vout leaves on metal4 at the
right edge, and the phases enter on metal4 at the top edge.

The selection extracted
-----------------------

Magic writes each finger of a transistor as a device of its own, so the
extracted selection holds 2256 devices against the schematic's 256. With it in
place of the schematic selection (``python -m prista.swap``) one static run at
ss_rlow took about 22 minutes, some 40 times the schematic's, and was stopped
after 180 codes. ``python -m prista.merge`` joins the fingers of each transistor
into one device (same model, length, gate and bulk between the same two nets)
with the summed width, nf the number of fingers, and the diffusion areas and
perimeters summed on each net. At codes 190 to 194 at ss_rlow, 27 °C, the
merged netlist gave outputs within 0.0015 LSB of the unmerged one (a second
run of the same deck on both, five codes each), so the static bench was run on
the merged extraction:

.. code-block:: sh

   signoff extract signoff/dac8.toml selection
   .venv/bin/python -m prista.merge build/extracted/selection.spice build/xsel_m/selection.spice
   .venv/bin/python -m prista.swap netlist build/xsel_m/selection.spice build/xsel_m/netlist
   signoff sim signoff/dac8.toml static --corner ss_rlow,ss --schematic --samples 0 -D netlists=build/xsel_m/netlist --at temp=27,-40 --out build/xsel_m/sim2

==========================  ==========================  =======================
run                         DNL, schematic (LSB)        DNL, selection
                                                        extracted (LSB)
==========================  ==========================  =======================
ss_rlow, 27 °C              0.3224                      0.3226
ss_rlow, −40 °C             0.3228                      0.3230
ss_rlow, 1.62 V, 27 °C      0.3222                      0.3224
ss_rlow, 1.62 V, −40 °C     0.3227                      0.3229
ss, 27 °C                   0.3232                      0.3233
ss, −40 °C                  0.3236                      0.3237
==========================  ==========================  =======================

The schematic figures are those of *dac8 on the schematic*. At ss_rlow and
−40 °C no boundary step moved by more than 0.0002 LSB against a schematic run
of the same deck (``--at temp=-40 --at vdd=1.8``, made beside it).

The extraction was with capacitance only, which an operating point does not
see, so these runs show what the drawn devices' own junction areas do, not the
wiring's resistance. A second extraction with wire resistance
(``parasitics = "rc"`` for the selection) gave 25603 resistors, from 0.07 Ω to
far above a megaohm where the extractor splits poly and diffusion; one
operating point with it took about 3.5 minutes, so its static run (256 points)
was stopped after three points and gave no figure. The wiring's resistance in
the selection is therefore not measured.
