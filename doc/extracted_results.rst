dac8 after extraction
=====================

The top cell ``dac8`` (``layout/dac8.tcl``) places the five signed-off cells
and routes them in a bounding box of 148.11 × 193.71 µm, 28690 µm². From south
to north: ``bit_buffers`` on the south edge with d0 to d7 on it, a channel for
the phases, ``output`` turned 180° so that its phases face the buffers and vout
leaves on the west edge, a channel of metal3 tracks from the interpolating taps
to the output with the bottom and top buses above them, and ``selection``. The
west column beside the selection holds ``interp_string``, mirrored so that its
taps come in the output's order, and ``main_string``, turned so that t8 to t16
face the selection's taps. vrefp and vrefn leave on metal2 at the north edge,
vdd on metal1 at the south end of the west edge and vss on metal1 at the east
edge (*dac8 cells as drawn*, supplies of the top cell); vrefn and vss are
separate nets.

Extraction
----------

``signoff run signoff/dac8.toml`` checks drc on the kit's KLayout deck and
Magic's full rules, lvs against ``netlist/dac8.spice`` (429 devices and 13 ports
match), and pex on the netlist that the benches simulate (below), 5322 fF of
wiring. ``make signoff`` then runs ``signoff run signoff/dac8_rc.toml --only pex``,
whose dac8 is extracted with wire resistance (``parasitics = "rc"``): 5322 fF
and 39977 resistors of wiring, passing pex in 39 s (2026-12-25). The benches do
not simulate that netlist. Magic writes every finger of a transistor as a device of its own, and
with the wire resistance splitting every net, one operating point of the
selection alone took 3.5 minutes (*dac8 cells as drawn*, the selection
extracted). ``make extracted`` therefore takes Magic's extraction with
capacitance only (``signoff extract signoff/dac8.toml dac8 -D bench_netlist=``)
and joins the fingers of each transistor with ``python -m prista.merge``: 2492
fingers into 392 devices. signoff runs every row on that netlist
(``extracted`` of the cell dac8), after pex has checked that it matches the
schematic and holds Magic's capacitance. So the benches see every device and every
extracted capacitance, including coupling between nets, and no wire
resistance; ``todo:extraction:wire_resistance`` lists the gap.

The reference wiring in series with the main string is about 4.8 Ω from each
pin to the end segment's terminal in the extraction with wire resistance, most
of it inside ``main_string``. The sizing model counts it (``[wiring]`` of the
specification), and it moves the reference current by 0.03 %. The metal
between the taps inside ``main_string``, about 11 Ω a segment (*dac8 cells
as drawn*, main_string), is left out of the model (*Sizing model*, not
modelled). The longest main tap (t0, about 120 µm of metal4 0.45 µm wide and
33 µm of metal3 0.8 µm wide) is about 14.5 Ω by its squares, against the
interpolating string's 5.92 kΩ selection path.

A static run on the extracted netlist takes about twice the schematic's time and
a settle run about 1.8 times. The benches solve with KLU (``option klu`` in the
spice options of ``signoff/dac8.toml``), which gave the same outputs as the
default solver to every printed digit on 64 codes of the static bench and
settling times within 0.01 ns on every step of the settle bench at tt, with
the static run about 15 % shorter (both decks run by hand on 2026-12-25).

Figures
-------

The whole ``signoff run signoff/dac8.toml -j 5`` of 2026-12-25 (commit
3b493b8, with ``todo`` rows of the pending list as then) gave on the extracted
netlist, beside the schematic's figures of *dac8 on the schematic*:

========  ===================  ===================  ===================  =====================  =====================
corner    DNL (LSB),           INL (LSB),           iref (µA),           0 to 255 (ns),         slowest into 16k+8
          schematic,           schematic,           schematic,           schematic,             (ns), schematic,
          extracted            extracted            extracted            extracted              extracted
========  ===================  ===================  ===================  =====================  =====================
tt        0.3230, 0.3231       0.3076, 0.3078       38.77, 38.77         68.4, 92.0             567.4, 625.4
ss        0.3232, 0.3233       0.3078, 0.3079       33.73, 33.73         81.9, 109.0            666.7, 733.3
ss_rlow   0.3224, 0.3226       0.3071, 0.3072       45.57, 45.57         62.1, 81.7             499.5, 548.7
ff        0.3227, 0.3229       0.3073, 0.3075       45.57, 45.57         55.8, 75.8             474.4, 523.7
========  ===================  ===================  ===================  =====================  =====================

=========================  ===================  ===================
row                        schematic            extracted
=========================  ===================  ===================
dnl_cold, ss, −40 °C       0.3236               0.3237
dnl_cold, ss_rlow, −40 °C  0.3228               0.3230
dnl_low_supply, 27 °C      0.3222               0.3224
dnl_low_supply, −40 °C     0.3227               0.3229
=========================  ===================  ===================

Over the 40 mismatch samples at tt, DNL lies between 0.309 and 0.355 LSB
(sample 19) and INL reaches 0.903 LSB, so every sample has \|INL\| at most 1 LSB.
The samples of the extracted netlist are not the same draws as the schematic's
(0.348 and 0.827 LSB): the extracted devices have other names, so the same
seeds give other mismatch. Every binding row with a bench holds after
extraction: DNL, INL, the reference current and settling at the four corners,
dnl_mismatch and inl_yield over the samples, and both slow-cold rows. The area
row, a stretch row, holds at 28109 µm² against 30000 µm².

Every static figure moves by less than 0.001 LSB. The settling times grow by
32 to 36 % on the full-scale steps and by about 10 % on the slowest steps into
a code 16k+8. Both buses between the selection and the interpolating string
carry about 0.87 pF of extracted capacitance each, on top of the gates' own
junctions, which the schematic already has. Most of it lies inside the 16
wide gates on each bus, between the interleaved metal of a gate's a and b
fingers, so it couples the bus to the main taps. An extraction of one
``tgate`` alone gives its b terminal 49.8 fF, 42.5 fF of it to a, and in
dac8's extraction from ``make extracted`` 704 fF of bottom's 871 fF and of
top's 876 fF is to the tap nets (both run on 2026-12-25 at commit 4acc4ab, the
first with ``make build/gds/tgate.gds`` and ``signoff extract
signoff/dac8.toml tgate``, the capacitances summed from the extracted
netlists by a script that was not kept). After a step into a new segment
the interpolating string recharges through the selection with these buses at
its ends, so the full-scale steps, which the bus capacitance dominates, slow
the most. Row settling holds with 91 ns to spare at ss.
