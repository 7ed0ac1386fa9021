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

The floorplan follows the cells' sizes. A main string wider than the
interpolating string widens the west column, and an output that would reach
under the selection's phase pins moves the selection east, since those phases
rise on metal2 past the output's east end. The lowest main taps, whose
landings would cross the interpolating string, pass above it on lines that
keep a metal3 space from every landing, so their number follows the string's
height.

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

Coherent FFT
------------

``benches/fft.sp`` drives the code sine round(127.5 + 127.5·sin(2π·23·n/256)),
n = 0 to 255, into dac8 with the load and references of ``conditions.spice``,
one update every 1 µs. A first slot holds the code of sample 255, so that the
sequence runs as a periodic one and no sample is the power-up operating point.
``prista.fft`` takes vout 10 ns before each update and gives the SFDR, SNDR and
ENOB of a plain FFT of the 256 samples, without a window. Row ``sfdr`` (at least
45 dB) runs in every ``signoff run`` at the four corners. The whole
``signoff run signoff/dac8.toml -j 4`` of 2026-12-25 at commit 00f05a4 gave:

========  =========  =========  ======  ==========
corner    SFDR (dB)  SNDR (dB)  ENOB    spur bin
========  =========  =========  ======  ==========
tt        59.04      48.93      7.836   109
ss        59.05      48.93      7.836   109
ss_rlow   59.04      48.94      7.837   109
ff        59.04      48.93      7.836   109
========  =========  =========  ======  ==========

The row holds with 14 dB to spare at every corner.

**Second checks at tt.** The same code sine looked up on the extracted
transfer curve of the static bench at tt (``python -m prista.fft --static
build/signoff/dac8/spec/static/tt``, no new simulation) gives 59.04 dB, within
0.01 dB of the transient, so the output has settled to its static value when it
is sampled. The ideal 8-bit quantised sine (``python -m prista.fft --ideal``)
gives 58.90 dB, with its largest spur in bin 57, and an SNDR of 49.35 dB. The
estimate SFDR ≈ 20·log10(2^B/INL) of *EE247 Lecture 13* (section
"Relationship INL & SFDR/SNDR") gives 58.4 dB at the extracted INL of 0.308 LSB
at tt. The sizing model applies the same estimate to the INL plus 1.96 σ of
mismatch and gives 49.8 dB (``specs/dac8_sizing.md``).

The quantisation error of a coherent sine is periodic with the sine, so its
power, 49.35 dB below the fundamental, falls on harmonics of the fundamental
folded into the 127 bins, not spread as noise. On average a bin carries
−70.4 dBc (49.35 dB plus 10·log10(127)), but the harmonics are uneven and the
largest reaches −58.9 dBc at 256 samples. No 8-bit DAC shows much more than
about 59 dB on this record, whatever its linearity, and the DAC's own error of
0.3 LSB adds to those harmonics in varying phase. With the shape of the
extracted tt curve kept and its INL scaled (``python -m prista.fft --static
build/signoff/dac8/spec/static/tt --inl X``), the figure is 59.45 dB at
0.208 LSB, 59.04 dB at 0.308 LSB and 58.65 dB at 0.408 LSB. A change of
0.1 LSB in INL therefore moves the figure by about 0.4 dB here, against the
2.5 dB that the estimate gives between 0.308 and 0.408 LSB.

**FFT bench integration.** The bench integrates by gear with a 20 ns step
limit. The choice was made on copies of ``spec/fft/tt/run.sp`` from ``signoff
sim signoff/dac8.toml fft --corner tt -j 1 --out build/wip/fft_ext`` on the
extracted netlist, made from the deck of commit 00f05a4 with a 5 ns step limit
before the choice, each run by ngspice on one core (``taskset -c N``) on
2026-12-25 with only the step limit or method changed:

=====================  ==========  ==========
setting                SFDR (dB)   one core
=====================  ==========  ==========
gear, 1 ns             59.0426     10 min 56 s
gear, 2 ns             59.0426     6 min 11 s
gear, 5 ns             59.0426     2 min 53 s
gear, 10 ns            59.0424     2 min 8 s
gear, 20 ns (chosen)   59.0418     1 min 31 s
gear, 50 ns            59.0380     1 min 19 s
trap, 5 ns             59.0617     3 min 44 s
=====================  ==========  ==========

At ss the bench's 20 ns gave 59.0544 dB against 59.0566 dB at 2 ns
(``signoff sim ... fft --corner ss -j 1``, both on one core). The sample is
taken 990 ns after its edge, when the output has settled, so the step limit
matters little, and trapezoidal integration is the one setting that moves the
figure by more than 0.005 dB.

Under two cores, ``taskset -c 0,1 signoff sim signoff/dac8.toml fft --corner
tt,ss,ss_rlow,ff -j 2 --out build/wip/fft_cost`` took 5 min 9 s for the four
corners (9 min 50 s of CPU time, about 2 min 27 s a corner, with the other
cores of the machine busy) on 2026-12-25 at commit 24b70cf. This is what the
row adds to CI.

Crossings
---------

``make crossings`` runs the static, settle and FFT benches on the extracted
netlist at the three crossings of the design review, which
``signoff/crossings.toml`` adds as corners for ``signoff sim`` alone: ss at
−40 °C and 1.8 V with high resistors (ss_m40), ff at 125 °C and 1.62 V with low
resistors (ff_125_1v62), and ff transistors with high resistors at 27 °C
(ff_rhigh). The run of 2026-12-25 at commit 5c42922, on the layout with the
taps rerouted off the strings (``make crossings JOBS=6``, 3 min 52 s on six
cores), gave:

===========  ========  ========  =========  ==============  ======================  =========
crossing     DNL       INL       iref       0 to 255 (ns)   slowest into 16k+8      SFDR
             (LSB)     (LSB)     (µA)                       (ns)                    (dB)
===========  ========  ========  =========  ==============  ======================  =========
ss_m40       0.3237    0.3084    33.76      109.8           825.0 (0 to 216)        59.02
ff_125_1v62  0.3258    0.3021    45.84      78.6            534.9 (0 to 184)        59.05
ff_rhigh     0.3236    0.3082    33.73      102.7           707.9 (0 to 200)        59.05
===========  ========  ========  =========  ==============  ======================  =========

The first run, on the files of commit 00f05a4 before the taps moved, gave the
same static figures and SFDR within 0.001 dB, and settling within 0.5 ns.
``signoff/crossings.toml`` takes its benches from ``signoff/dac8.toml``, so
the static bench also runs there at the supplies and temperatures of the rows
``dnl_low_supply`` and ``dnl_cold``, and every such run held DNL at 0.324 LSB
or less.

Every binding row holds at the three crossings. ngspice does not apply
res_xhigh_po's temperature coefficients, so at ff and 125 °C it shows 45.84 µA
where the sizing model, with the coefficients, gives 56.88 µA at 125 °C with
low resistors against the 60 µA of row reference_current (*Sizing report of
dac8*). For the same reason the ss_m40 row shows both strings at their 27 °C
resistance while the transistors are at −40 °C. By the stated coefficients a
segment at −40 °C is 1.17 times its simulated value (*Transmission gate and
segment probes*, Segment resistance against temperature), and every time
constant of the strings grows with it, so in silicon the settling times of
ss_m40 are longer and its reference current lower than the table gives. The
stretch rows miss at the crossings as at the corners: full-scale settling
reaches 109.8 ns and the slowest step into a code 16k+8 reaches 825.0 ns, both
at ss_m40 without the temperature coefficients, which ``signoff/pending``
records.

Planted faults
--------------

The specification's fault is main segment 0 drawn 10 % long. Drawn so in the
layout alone (``tests/faults/long_main_segment_layout.patch``), it is caught by
lvs, which compares the resistors' lengths: ``signoff run signoff/dac8.toml
--only lvs`` in a copy with the patch failed main_string and dac8 on
``xrs0 ... L=5.4 in the schematic and ... L=5.94 in the layout``, and
``signoff extract`` refuses the same layout, so no row can be simulated on it.
The faults that must reach the rows draw the segment long in the netlist
generator and the layout alike (``tests/faults/long_main_segment.patch``), so
that the extraction matches its schematic. The patches come from
``tests/faults/long_segment.py``. The 10 % longer string grows by 0.54 µm a
row, and ``layout/dac8.tcl`` widens its west column when the main string needs
it; the committed layout comes out the same.

The static bench in clones of commit c9b7af6 with the patch applied, after
``make extracted`` (``signoff sim signoff/dac8.toml static --corner
tt,ss,ss_rlow,ff --samples 0 -j 1``, 2026-12-25), gave:

==================================  ==============  ==============
segment drawn long                  DNL (LSB)       INL (LSB)
==================================  ==============  ==============
none (*Figures* above)              0.3226–0.3233   0.3072–0.3079
segment 0, 10 %, four corners       0.3266–0.3274   1.705–1.708 (code 15)
segment 8, 10 %, tt only            0.3273          0.888 (code 128)
segment 0 at 30 % of its length, tt 0.668           10.58
==================================  ==============  ==============

A segment 10 % long makes each of its 16 steps 1.1 LSB before the endpoint fit,
which moves DNL by only about 0.1 LSB on those steps and leaves the worst DNL
elsewhere, so spec:dnl cannot catch it. INL is the running sum of the extra
0.1 LSB a step. With the long segment at the bottom end, the endpoint fit
spreads its 1.6 LSB over the other 240 codes and INL reaches 1.7 LSB at code
15. With the long segment in the middle, the fit leaves about half of it on
either side, so INL reaches only 0.89 LSB at code 128 and the segment escapes
spec:inl. ``long_main_segment_inl`` (segment 0) is caught,
``long_main_segment_dnl`` is not and stands in ``signoff/pending`` with its
figures, and the middle segment is a recorded run, listed there as
``todo:fault:middle_segment_inl``. It is not planted in CI, because each
fault costs a copy, a rebuild and a row at four corners.

In a whole ``signoff run`` the faults reuse the run's own clean lvs and spec
results: ``taskset -c 2,3`` on a clean clone of commit ea411c4 (``make
rebuilt layout extracted``, then ``signoff run signoff/dac8.toml -j 2``,
2026-12-25) took 30 min 7 s in all, of which the five faults took 345 s.
Alone, ``signoff run signoff/dac8.toml --only faults -j 2`` first reruns every
row of the specification without a patch on one core, and took 50 min 11 s
under ``taskset -c 0,1``, so the faults are checked in the whole run only.
In the clean-clone CI run of commit 5c42922 under ``taskset -c 0,1``
(2026-12-25) the faults took 409 s on two cores. From each fault's patch to
the end of its run: ``long_main_segment_lvs`` 33 s, ``long_main_segment_dnl``
161 s, ``long_main_segment_inl`` 153 s, ``short_main_segment_dnl`` 203 s, and
``halved_settling_rc`` 117 s after its own clean run of 104 s.

To show that spec:dnl catches what it should, ``short_main_segment_dnl`` draws
segment 0 at 30 % of its length (``tests/faults/short_main_segment.patch``),
about −0.7 LSB on each of its steps. Drawn twice its length instead, the
string stopped the top cell of commit c9b7af6 (``layout: no room for the tap
jogs``), so the fault was drawn short.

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

``make wire-compare JOBS=2`` was run again as it stands on the layout with the
taps in lanes between the resistor columns (commit 5c42922, 2026-12-25, 38 min
30 s under ``taskset -c 2,3,4,5``):

=================================  ==========  ==========  ==========
figure at tt                       bench       make        Magic's
                                   netlist     wires       whole RC
=================================  ==========  ==========  ==========
largest \|DNL\| (LSB)              0.3231      0.3191      0.3192
largest \|INL\| (LSB)              0.3078      0.2957      0.2963
largest DNL change (LSB)           0           0.0048      0.0054
largest INL change (LSB)           0           0.0132      0.0160
iref (µA)                          38.769      38.550      38.550
offset (LSB)                       0.3109      0.3326      0.3328
gain error (LSB)                   0.3778      0.3339      0.3337
0 to 255 (ns)                      91.97       92.71       93.18
255 to 0 (ns)                      85.41       86.13       86.60
=================================  ==========  ==========  ==========

The lanes carry more metal than the old strips, so the reference current falls
by 0.56 % and the gain error by 0.044 LSB, while the fold no longer carries
less than the other joints and the INL of a code changes by at most 0.016 LSB.
The text below describes the first run.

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
