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

main_string
-----------

The 16 segments of res_xhigh_po_5p73 (l 5.4 µm) and four dummies sit in one
generated array of two rows of ten, with one guard ring, so that every
segment has the same neighbours. The rows run in opposite directions, so that
segments 7 and 8 are stacked in one column. Every segment keeps its n end at
the bottom, so the top pad of one segment and the bottom pad of the next are
joined through a lane of metal2, 0.28 µm wide, in the 0.48 µm gap between
their columns, which clears both bodies by 0.1 µm. The lane goes on to the
cell's edge as the tap's exit (t1 to t8 on the south edge, t8 to t15 on the
north edge) and widens to 0.5 µm once it is past the pads' vias. The fold
between the rows is drawn as one more such joint: the two lanes of its column
meet through a U over the heads of the dummy beside it, as long as a lane
between the pads of one row, with the same vias and jogs.

Each end of the string leaves its pad twice: on a lane beside the end
segment, which takes the reference, and on a strip from the middle of the
pad, which the top cell takes to the selection as the tap, so that the
reference wiring's drop stays out of t0 and t16. The lane of an end also gives
the end segment a lane on both sides, as every other segment has. The
dummies are tied to the ring at both ends, which is vss.

Magic's extraction with wire resistance of ``main_string`` alone (``extresist``
on the flattened cell from ``make layout`` at commit 9931db0, then one ngspice
operating point at tt with 1.2 V across it, run by hand and not kept) gives
each segment this much metal in series between its tap pins:

====================  ==============
segments              metal (Ω)
====================  ==============
1 to 6, 9 to 14       11.15
7 and 8 (the fold)    9.13 and 9.10
0 and 15              10.65 and 10.59
====================  ==============

The same run on the cell before the lanes gave 9.80 Ω, 6.82 Ω at the fold and
10.03 and 9.90 Ω at the ends. Added to a string of equal segments, the new
figures bend the main taps by at most 0.017 LSB from the endpoint line with t8
taken at the fold's north end, as the top cell takes it, against 0.022 LSB
before (computed from the table, not simulated). The lanes add about
1.4 Ω to a joint, and the U makes the fold a joint like the others.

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
resistor has its n end at the bottom. As in the main string, the top pad of one
unit joins the bottom pad of the next through a metal2 lane in the gap between
them, and the lane goes on to the bottom edge as the tap's exit. The end
pieces join the units below both end arrays, and every unit and end piece has
a lane on both sides over its whole length. Each tap and both ends leave on
metal2 at the bottom edge, in the order bottom, i0 to i15, top. The dummies are
tied to their rings at both ends, which are vss.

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

The selection is 16 rows. Their pitch is the least that keeps apart the gates
of every column (NOR2 over NOR2, NAND2 over NAND2, and in the predecoder
column NAND2 over NOR2), and never less than the height of a ``tgate``: 8.39
µm for the committed sizes, where the decoder gates abut from row to row, and
7.58 to 8.22 µm at the other tree scales of the search space (the selection
drawn from the committed sizes at each scale, 2026-12-25, drc and lvs clean).
Each decoder gate
is centred on its own output riser, so a NAND2 and a NOR2 of different heights
share a row, and their supply rails and wells are joined across any gap
between rows. Row k holds lower gate k, upper gate k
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

The 20 ``tgate_out`` gates sit in one row, at a pitch of 5.76 µm for the
committed sizes. In each group
of five the second-level gate sits in the middle, flipped, so that one metal2
bar at the height of the b straps forms the group's inner node. A channel of 16
metal3 select tracks lies above the row, and the two ``decoder4`` rows above
it, side by side over the middle of the tree. Where the decoders are wider
than the tree (selection gates of 60/240 µm and more with output gates of
2.5/10 µm), the cell takes their width, and the tree's vdd rail and the vout
line run on to its east end. i0 to i15 enter on metal3 at the bottom edge, vout leaves on metal4 at the
right edge, and the phases enter on metal4 at the top edge. The tree's vss rail
and the decoders' vss rail are not joined in the cell. Each ends in a vss pin
at the left edge, so that the decoders' switching current stays out of the
rail that ties the tree's bulk; the cell's extraction joins the two through
the substrate, as lvs sees it.

Other sizes
-----------

Every layout script draws what the sizes file says, within the search space of
``prista size`` (``prista/space.py``: main segments of 1 to 40 µm, units of 10
to 40 kΩ with end pieces from 1 µm, selection gates of 20/80 to 80/320 µm,
output gates of 2.5/10 to 10/40 µm in an output tree of radix 4). The scripts share one Tcl
library, ``layout/lib.tcl``, which holds the kit's rule numbers that they use,
and no script defines a procedure of its own under another's name
(``tests/test_layout_library.py``). The top cell widens its west column for a
long main string or for more jog columns of t8 to t15, and its row for a wide
output cell.

Three designs besides dac8 stress the generators. Each was drawn whole and
judged by ``make designs`` on 2026-12-25 at commit 0c45dab, which runs
``signoff run signoff/dac8.toml --only drc,lvs,pex -D variant=-NAME -D
netlists=build/designs/NAME/netlist -D gds=build/designs/NAME/gds -D
bench_netlist=`` for each. All three passed drc, lvs and pex on every cell
(12 of 12 items each). The area is signoff's ``dac8.area_um2``.

==========  ===============================================  =============  ===========
design      what differs from dac8                           selection      dac8 area
                                                             (µm²)          (µm²)
==========  ===============================================  =============  ===========
dac8        (the committed sizes)                            15405          28690
``vref1``   vrefp 1.0 V: gates 60/240 µm, NAND2 2.4/9.6 µm,  17083          31181
            main segments 4.5 µm
``dnl025``  a DNL row of 0.25 LSB: gates 80/320 µm, NAND2    20066          35849
            3.2/12.8 µm, unit 37.5 kΩ with longer end pieces
``iref30``  a reference current row of 30 µA: main           15405          30813
            segments 11 µm
==========  ===============================================  =============  ===========

``make test`` draws ``dnl025``, which differs from dac8 in the most cells'
sizes, and judges it by drc and lvs under the name ``dac8-dnl025``, so that a
generator that draws only the committed sizes fails CI. ``make space`` draws
the four corners of the search space and judges each by drc and lvs. In the
run of 0c45dab the corners ``least`` (23018 µm²), ``most`` (48973 µm²) and
``wide_decoders`` (35591 µm²) passed both on every cell. ``wide_tree`` (main
segments 40 µm, units of 40 kΩ with 1 µm end pieces, 20/80 µm selection gates
and 10/40 µm output gates) is not drawn: with the selection's rows at 7.58 µm
the taps t0 to t2 land beside the interpolating string, where only two taps
can pass above it, and the top cell stops with one line saying so. It stands
in ``signoff/pending``.

Resistor bodies clear of metal
------------------------------

Metal over a high-resistance poly body shifts its value in silicon, and a
shift that differs from one segment or unit to the next is INL that no
simulation shows. The project's layout rule is therefore that no li1 or metal
shape (metal1 to metal5) overlaps a resistor body of either string: the
res_xhigh_po body between its heads, which the kit marks with poly.res
(66/13). The only exception is the kit generator's own li1 and metal1 heads,
which reach 0.08 µm over each end of a body; li1 and metal1 are judged on the
body that those heads leave free, and metal2 to metal5 on the whole body.
Wires in the strings run in the gaps between the columns or over the heads,
and the top cell's wires run between and around the two strings.

``layout/strings_clear.py`` checks the rule with KLayout (``klayout -b -r
layout/strings_clear.py -rd gds=FILE``), and ``tests/test_layout_clear.py``
runs it on the built ``main_string``, ``interp_string`` and ``dac8``. On the
build of commit d779f9a (``make layout``) it found 20, 23 and 43 resistor
bodies and no metal over any of them. The test also checks that one metal
shape reaching 5 nm over a body fails, for each of the six layers, that one
touching a body passes, and that a truncated GDS and a cell with no body fail.

Supplies of the top cell
------------------------

The logic draws its supply current in short peaks when codes change. A
transient of the extracted dac8 at ff, 27 °C and 1.8 V, stepping the codes 0,
255, 0, 127, 128 and 127 every 100 ns with 100 ps edges, drew at most 10.6 mA
from vdd (on the step from 255 to 0) and returned at most 10.1 mA through
vss, against 0.46 µA between steps and 24 µA on average. The same steps on
the schematic, with each block on a supply source of its own, gave peaks of
6.3 mA into ``bit_buffers``, 6.1 mA into ``selection`` and 3.2 mA into
``output``. Both decks were run by hand with ngspice on the netlists of commit
00f05a4 and were not kept.

vdd enters at the south-west corner. It runs up the west edge to the
selection's north rail, past the output's vdd side, and along the south edge
to the buffers' rail. The logic's vss runs on the east edge from the buffers'
rail to the selection's south rail, and the vss pin sits on it. The output's
decoders return on this trunk. The guard rings of both strings and the output
tree's vss rail have lines of their own to the pin, so no other block's
current flows in them: a spine in the gap between the interpolating string and
the selection joins the two rings, and two lines above the output, one for the
rings and one for the tree, end at the pin. The rings no longer join the
selection's vss.

Each resistance below is the number of squares of the drawn trunk, its
length over its width, times the kit's sheet resistance of 0.125 Ω per square
for metal1 and for metal2 (Magic's extraction rules for sky130A). The lengths
and widths are those that ``layout/dac8.tcl`` prints when it draws the cell.
Where metal2 runs over metal1, the two are joined at both ends and taken in
parallel.

=========================  ===========================  ===========  ============
trunk                      drawn                        length (µm)  R (Ω)
=========================  ===========================  ===========  ============
vdd, west edge             metal1 4 µm, metal2 3.4 µm   192.7        3.3
vdd, south edge            metal1 4 µm                  48.4         1.5
vss, east edge             metal1 3 µm                  56.8         2.4
vss, output's decoders     metal1 2 µm                  24.1         1.5
vss, output tree's line    metal1 1.5 µm                25.9         2.2
vss, rings' spine          metal1 0.8 µm                82.5         12.9
vss, rings' line           metal1 1.5 µm                110.2        9.2
=========================  ===========================  ===========  ============

From the vss pin the east trunk is 0.3 Ω to the selection's south rail and
1.9 Ω to the buffers' rail. At the peaks above, the drop from a pin to a
block's rail is at most 20 mV on vdd (the selection, at the far end of the
west trunk) and 19 mV on vss (all 10.1 mA taken through the trunk to the
buffers), about 1 % of vdd. The previous trunks, 1 µm of metal1 each, were
about 24 Ω (vdd) and 7 Ω (vss, east edge) end to end. The rings' and the
tree's lines carry no block's supply current, so their resistance sets no
drop that matters.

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
