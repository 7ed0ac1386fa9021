dac8 after extraction
=====================

The top cell ``dac8`` (``layout/dac8.tcl``) places the five signed-off cells
and routes them in a bounding box of 145.11 × 193.71 µm, 28109 µm². From south
to north: ``bit_buffers`` on the south edge with d0 to d7 on it, a channel for
the phases, ``output`` turned 180° so that its phases face the buffers and vout
leaves on the west edge, a channel of metal3 tracks from the interpolating taps
to the output with the bottom and top buses above them, and ``selection``. The
west column beside the selection holds ``interp_string``, mirrored so that its
taps come in the output's order, and ``main_string``, turned so that t8 to t16
face the selection's taps. vrefp and vrefn leave on metal2 at the north edge,
vdd on metal1 at the west edge and vss on metal1 at the south edge; vrefn and
vss are separate nets.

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
resistance; ``todo:extraction:wire_resistance`` lists the gap. Its effect at tt
is measured under *Wire resistance* below.

The reference wiring in series with the main string is about 4.8 Ω from each
pin to the end segment's terminal in the extraction with wire resistance, most
of it inside ``main_string``. The sizing model counts it (``[wiring]`` of the
specification), and it moves the reference current by 0.03 %. The metal
between the taps inside ``main_string``, about 9.8 Ω a segment, is left out
of the model (*Sizing model*, not modelled). The longest main tap (t0, about
153 µm of metal3 and metal4, 0.8 µm wide) is about 9 Ω, against the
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

Wire resistance
---------------

The benches simulate the extraction with capacitance only. ``make wires``
writes a netlist of dac8 with the wire resistance of the nets that carry the
main string's current or feed the interpolating string, and ``make
wire-compare`` runs the static bench and the full-scale steps at tt on that
netlist, on the bench netlist and on Magic's whole extraction with wire
resistance, and prints their figures side by side. Both are rerun as they
stand on a changed layout.

``make wires`` takes the extraction of ``signoff/dac8_rc.toml`` (``signoff
extract signoff/dac8_rc.toml dac8 --to build/extracted/rc``, 40027 resistors)
through ``python -m prista.wires`` and ``python -m prista.merge`` into
``build/extracted/dac8_wires.spice``. The resistors of vrefp, vrefn, t1 to
t15, bottom, top, i0 to i15 and vout are kept (``WIRE_NETS`` of the Makefile),
t0 and t16 being vrefn and vrefp in dac8, and every other net is one node
again, as in the bench netlist. On a resistive net Magic gives each finger of
a transistor a terminal node of its own, behind the resistance of its
diffusion and contacts. These nodes are joined for the fingers of one
transistor, which keeps each finger's resistance in parallel and lets
prista.merge join the fingers into the bench netlist's 392 devices. Wire nodes
that hold no device terminal or port are then eliminated, fewest neighbours
first, while one has at most eight. The elimination is exact at dc and moves
each eliminated node's capacitance to its neighbour of least resistance. The
netlist keeps 580 resistors and all 5322 fF of Magic's capacitance.

``make wire-compare`` runs ``signoff sim signoff/wires.toml static fullscale
--corner tt`` on each netlist and ``python -m prista.compare`` on the runs.
``benches/fullscale.sp`` runs the first three slots of the settle bench (codes
0, 255 and 0) with its integration, and gives the bench netlist's full-scale
times of the settle bench to every printed digit (92.0405 and 85.6232 ns).

The figures below were run on 2026-12-25 on the layout of commit 00f05a4, with
``make wires`` and the benches of ``make wire-compare`` as of commit 09710f5,
one netlist and bench at a time on one core. The column with the fingers apart
comes from ``python -m prista.wires ... --apart`` without elimination (9217
resistors, 2268 devices), and Magic's whole extraction is its netlist as
written (40027 resistors, 2492 devices). Without the elimination (2240
resistors) every figure of ``make wires`` is the same to the digits shown.

=================================  ==========  ==========  ==========  ==========
figure at tt                       bench       make        fingers     Magic's
                                   netlist     wires       apart       whole RC
=================================  ==========  ==========  ==========  ==========
largest \|DNL\| (LSB)              0.3231      0.3198      0.3199      0.3199
largest \|INL\| (LSB)              0.3078      0.3084      0.3089      0.3089
largest \|DNL\| into 16k (LSB)     0.3231      0.3198      0.3199      0.3199
largest \|DNL\| into 16k+8 (LSB)   0.0205      0.0208      0.0208      0.0208
largest DNL change (LSB)           0           0.0043      0.0048      0.0048
largest INL change (LSB)           0           0.0254      0.0244      0.0244
iref (µA)                          38.769      38.580      38.579      38.579
offset (LSB)                       0.3109      0.3165      0.3167      0.3167
gain error (LSB)                   0.3778      0.3696      0.3694      0.3694
0 to 255 (ns)                      92.04       92.68       92.71       93.18
255 to 0 (ns)                      85.62       86.22       86.22       86.73
static run (s)                     35          38          515         2288
full-scale run (s)                 19          22          82          261
=================================  ==========  ==========  ==========  ==========

The largest changes are taken over every code against the bench netlist. The
run times are those of ``signoff sim``, with its check of the netlist (about
10 s), on a machine whose other cores were busy.

Wire resistance lowers the reference current by 0.49 %. Nearly all of it is
the metal between the taps inside ``main_string``, which the sizing model
leaves out and estimates at 0.46 % (*Sizing model*, not modelled). Every
segment but the two of the fold carries about the same metal, so the curve is
scaled: the gain error falls by 0.008 LSB and the offset grows by 0.006 LSB.
Segments 7 and 8 carry less, so the INL of a code changes by up to 0.025 LSB.
The change grows to +0.022 LSB over segments 0 to 6, falls to −0.022 LSB
across segments 7 and 8 and returns to zero over segments 9 to 15, while the
largest \|INL\| moves by 0.001 LSB and the largest \|DNL\| by 0.003 LSB. The
static figures of ``make wires`` lie within 0.0006 LSB of Magic's whole
extraction, and its INL within 0.004 LSB at every code, a bow that the joining
of the fingers adds. With the fingers apart the two agree within 1e-7 LSB at
every code, so the resistance of the other nets, which carry no current at dc,
moves no static figure.

The full-scale steps (0 to 255 and 255 to 0) grow by 0.64 and 0.60 ns on the
strings' nets and by 1.14 and 1.11 ns in Magic's whole extraction, against the
row's 200 ns. Joining the fingers changes them by 0.03 ns at most. The rest
comes from the other nets: the same joining and elimination with every net
kept gives 93.09 and 86.65 ns, and with vdd and vss added to the strings' nets
92.81 and 86.44 ns (full-scale runs alone, made by hand with ``python -m
prista.wires`` and not kept). The supplies' resistance also lets the edge from
0 to 255 kick vout 0.51 LSB outside the span of the step in Magic's whole
extraction, against 0.11 LSB without it. No row limits that excursion.

The bench netlist stays the extraction with capacitance only. On the netlist
of ``make wires``, ngspice took 36 % longer on a static run, 30 % on a settle
run and 15 % on an FFT run at tt (the decks that ``signoff sim`` wrote, run
directly on one core twice in turn with the bench netlist's, with CPU times
over both of 65.3 against 48.0 s, 345.4 against 265.1 s and 333.7 against
289.2 s). Over the 48 static, 4 settle and 4 FFT runs of the sign-off, with 44
s for the extraction with resistance, that adds about 12 minutes of one core
at tt's run times, some 6 minutes of CI on two cores, for a change of at most
0.004 LSB in the largest \|DNL\| and \|INL\|, 0.5 % in the reference current
and 1.3 % in full-scale settling. ``make wire-compare`` is therefore run by
hand on each new layout, and ``todo:extraction:wire_resistance`` holds what no
bench simulates.
