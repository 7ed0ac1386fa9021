Sizing model
============

``prista size specs/dac8.toml`` turns the specification of ``dac8`` into the
sizes file ``specs/dac8_sizes.json`` that the generators read, and writes the
sizing report ``specs/dac8_sizing.md`` beside it. The model behind it is
``prista/model.py``. It follows EE247 Lecture 13 (sections "R-String DAC",
"R-String DAC Including Interpolation" and "Relationship INL & SFDR/SNDR"),
extended to two strings and to the resistance and capacitance of the
transmission-gate trees. B is the number of bits (8), M the main bits (4) and
L the interpolating bits (4).

Inputs
------

The specification gives the bits, vref (1.2 V), vdd, the load (0.5 pF) and
the paths of the limits file, the gate tables, the sizes file and the report.
Rows, limits and corners are read from the locked limits file. The
specification adds the reference-current check at 125 °C with low resistors,
the crossings, and the margin that each prediction must keep:

==================  ==============================================================
row                 a prediction holds when
==================  ==============================================================
dnl, dnl_mismatch   at most 0.8 × 0.5 LSB
inl                 at most 0.8 × 1 LSB
inl_yield           the share of samples with \|INL\| at most 0.8 LSB is at least 0.95
reference_current   at most 0.95 × 60 µA, at every corner and at 125 °C
settling            at most 0.8 × 200 ns
sfdr                at least 45 + 3 dB
==================  ==============================================================

The gate tables ``specs/gates.json`` hold the on-resistance and the
capacitances of both transmission gates at 49 voltages from 0 to 1.2 V in
25 mV steps, as measured by the probes (*Transmission gate and segment
probes*), and the model interpolates linearly between them. A gate of k
times the measured width, with the same finger widths, has 1/k of the
resistance and k times the capacitance.

Equations
---------

==========================  ===========================================================================
quantity                    model
==========================  ===========================================================================
resistors                   R = slope·l·f + heads, from the length fits of the kit module, with the
                            body factor f = (R_sheet / 2000 Ω)·(1 + tc1·ΔT + tc2·ΔT²), R_sheet 1700,
                            2000 or 2300 Ω/sq at the resistor corners, tc1 = −1.47e-3 − 5e-7·R_sheet,
                            tc2 = 2.7e-6, ΔT from 25 °C
transfer curve              segment k loaded by R_F = P_lower + R_a + 15·r + R_b + P_upper, where each
                            path P is one selection gate at the tap's voltage for the single-level
                            selection (log2(16)/log2(radix) gates for a tree of another radix);
                            I = (V_refp − V_refn) / (15·R_m + R_m‖R_F + R_wp + R_wn),
                            v(16k + s) = V_refn + I·(R_wn + k·R_m) + I·(R_m‖R_F)/R_F·(P_lower + R_a + s·r),
                            with R_wp and R_wn the drawn reference wiring of the specification's
                            ``[wiring]``
reference current           the largest I over the codes, which is the lecture's power rule for the
                            segmented string, V_ref / (2^M·R_m − R_m²/(2^L·r)) when P meets its design
end pieces                  R_a = R_b = (r − R_m − 2·P_design)/2, the loading correction R_F = 16·r − R_m
DNL, INL                    endpoint fit of the curve, as the static bench's post script computes it
matching                    σ(ΔR/R) = A_R/√(W·L), A_R = 4.64 %·µm; σ_INL = 2^L·σ_m·√(2^M)/2 LSB;
                            a boundary step adds both end pieces and one unit r
mismatch rows               dnl_mismatch = DNL + 3·σ_DNL; inl_yield from a normal spread of σ_INL
                            about the systematic INL
SFDR                        20·log10(2^B / (INL + 1.96·σ_INL))
τ_max                       0.25·2^M·R_m·C_load and 0.25·2^L·r·C_load, the lecture's figure for each string
settling                    the RC network of the whole block at the final code (below)
==========================  ===========================================================================

The ngspice figures are at 27 °C, where the body factor is 0.997 of its value
at 25 °C, so the model reads 0.3 % high on current against ngspice there.

ngspice as the kit's library sets it up ignores the temperature coefficients of
res_xhigh_po, so a static bench at −40 °C sees the resistors at their 27 °C
value while the transistors are cold. Silicon sees both. ``prista size`` judges
every static figure twice, with the coefficients and without them, and keeps the
worse of the two, so a design holds in both.

Settling
--------

The first-order step time, R_out(final code)·(C_load + C_tree)·ln(2^(B+1)·ΔV/V_FS),
misses the recharge of the interpolating string. After a step that changes
the main segment, every tap of the string (with the output tree's gates hanging
on it) must move, and near its ends the string's own time constant, not
R_out, sets the last exit from the band. The model therefore builds the linear
RC network of the whole block at the final code: the main string between the
references, both trees and the output tree with every gate of them (on gates as
their resistance at the node's voltage with half their on capacitance at each
side, off gates as their off capacitance at both sides), the interpolating
string and the load. With the single-level selection the bottom and the top
node of the interpolating string each carry one on gate and 15 off gates. Every
select line sits at a rail while the network settles, so the capacitance from a
gate to its select line is capacitance to ground, as the capacitance probe
measures it (*Transmission gate and segment probes*). The initial node voltages are the operating point of the
same network at the starting code. The step response follows from the
eigenvectors of C^−½·G·C^−½, and the settling time is the last time at which
vout lies outside ±0.5 LSB of its final value, found on a 0.25 ns grid and then
by bisection. The first-order figure is still printed in the sizing report, for
comparison.

Search
------

The main segment is the shortest on a 0.1 µm grid from 1 to 40 µm whose current at 125 °C with
low resistors holds with margin. The lower and upper selections are single-level
(radix 16). r is tried from 10 kΩ to 40 kΩ in steps of 2.5 kΩ and the selection
gates at 2, 3, 4, 5, 6 and 8 times the measured 10/40 µm gate. For each r and
gate width, the path that the end pieces are sized for is chosen by a ternary
search to minimise the largest \|DNL\| over the corners and every binding
crossing (ss_rlow at 1.62 V at 27 °C and −40 °C, ss_rlow and ss at −40 °C and
1.8 V), which centres the boundary error between the strong gates near the
rails and the weak ones near 0.9 V. A candidate whose static rows hold is then
tried with a radix-4 output tree with output gates of 0.5 to 2 times the
measured 5/20 µm gate, against the settling row. A binary output tree is not
searched and the layout generators do not draw it. Without decoders it ranks
about 3 % smaller, but on the committed design it settled in 125.6 ns against
72.4 ns for radix 4 with 2.5/10 µm gates (the model's figures through
``prista.size`` in Python on 2026-12-25, not kept), and the search writes the
fastest design within 5 % of the least area, so radix 4 was chosen for every
specification in ``specs`` and ``tests/cases`` while both were searched. The
search space (main segment 1 to 40 µm, r, the gate scales and the radices) is
``prista/space.py``, which the layout generators must draw whole;
``make space`` draws its corners and judges them by drc and lvs. The area estimate
counts the gates of the three trees, the NAND2 and NOR2 gates of their
decoders, and both strings. Of the candidates whose every row holds, the one
that settles fastest among those within 5 % of the least area is written. A
specification that no candidate meets is refused, and the message names each
row that no candidate met, with its best figure. A wrong kit (nokit), a missing
field, a non-number, an unknown key in any table of the specification, an
output path that cannot be written or a limits row that the model has no
figure for is refused before the search, and nothing is written.

The sizes that ``prista size specs/dac8.toml`` wrote are listed in the sizing
report ``specs/dac8_sizing.md``, with the row that binds (reference_current at
125 °C), and at the top of *dac8 on the schematic*. What bound the selection
and r, by the model's figures
for neighbouring candidates (run on 2026-12-25 through ``prista.size`` in
Python, not kept): with 40/160 µm gates and r of 35 kΩ, DNL at ss_rlow, 1.62 V
and −40 °C is 0.408 LSB against the 0.400 LSB allowed with margin; with
50/200 µm gates and r of 32.5 kΩ, dnl_mismatch at ss is 0.417 LSB. After the
end pieces centre the boundary error, DNL is nearly the same at every corner and
crossing (0.323 to 0.326 LSB), so the slow-cold crossings set the gate width
and the spread of the boundary step sets r. The sizing report gives every predicted figure at every corner and
crossing.

Sizes file
----------

The search writes the sizes file, and the netlists, the layouts and the
benches' conditions are made from it. Lengths and widths are in µm.

==================================  ==========================================  ==========================================
table                               fields                                      read by
==================================  ==========================================  ==========================================
``generator``, ``kit``              the command that wrote the file, and the    the generators, which refuse another kit
                                    kit (sky130)
``main_string``                     ``device``, ``w``, ``l``, ``segments``,     the netlist, ``layout/main_string.tcl``,
                                    ``rows`` (rows of the drawn array)          and the model (R_m from ``l``)
``interp_string``                   ``device``, ``w``, ``taps``, ``r_ohm``      the netlist and ``layout/interp_string.tcl``
                                    (r), ``path_ohm`` (P_design)                (the unit's length from r, each end
                                                                                piece's from (r − R_m − 2·P_design)/2),
                                                                                and the model (r and P_design)
``tgate``, ``tgate_out``            ``nfet``, ``pfet``, ``wn``, ``nfn``,        the netlists, ``layout/tgate.tcl``, and
                                    ``wp``, ``nfp``, ``l``                      the model, which scales the gate tables
                                                                                by ``wn`` over the measured width and
                                                                                refuses other finger widths
``inverter``, ``input_inverter``    the same fields                             the netlists and the layouts only
``nand2``, ``nor2``                 the same fields                             the netlists and the layouts only
``select_tree``, ``output_tree``    ``radix``                                   the netlists (levels and decoders),
                                                                                ``layout/dac8.tcl``, and the model (gates
                                                                                in a path, the settling network)
``wiring``                          ``vrefp_ohm``, ``vrefn_ohm``, copied from   the model only (R_wp and R_wn)
                                    the specification's ``[wiring]``
``conditions``                      ``vrefp``, ``vrefn``, ``load_pf``,          ``conditions.spice``, which every bench
                                    ``hold_us`` (the settle bench's time a      reads, and the model check (each design's
                                    code)                                       references and load)
==================================  ==========================================  ==========================================

Model against ngspice
---------------------

``make model-check`` writes the netlists of each design into
``build/model-check/NAME/netlist``, runs the static bench at tt (27 °C, 1.8 V)
and the settle bench at tt on them through ``signoff sim``, and compares the
model with them. Each ratio, model over ngspice, must lie within 1/1.5 and 1.5,
on the reference current, both full-scale steps, and the slowest step from 0
and from 255 into the codes 16k+8 (the model's slowest against ngspice's
slowest, and the model on ngspice's slowest step). Besides the committed design
it runs the designs of ``tests/cases/model_*.json``, each the committed sizes
with one thing moved: r of 20 kΩ, 30/120 µm selection gates, main segments of
l 8.0 µm, a 1 pF load (with 2 µs a code in the settle bench), and vrefp of
1.0 V. These files hold no reference wiring, which the model then takes as
0 Ω. The run of 2026-12-25 at commit 4acc4ab (``python -m prista.check
specs/dac8.toml tests/cases/model_*.json tests/cases/spec_vref1_sizes.json
tests/cases/spec_load1p_sizes.json`` on two cores, 14 minutes, the last two
being the designs that ``prista size`` chose for the specifications
``tests/cases/spec_vref1.toml`` and ``tests/cases/spec_load1p.toml``) gave
these ratios:

==================  =======  ============  ============  ===========================  ============================
design              iref     0 to 255      255 to 0      slowest from 0 (ngspice's    slowest from 255 (ngspice's
                                                         step, ns)                    step, ns)
==================  =======  ============  ============  ===========================  ============================
dac8                1.004    0.899         0.827         0.975 (0 to 200, 567.4)      0.940 (255 to 88, 551.0)
r 20 kΩ             1.005    0.915         0.790         0.978 (0 to 168, 351.5)      0.941 (255 to 104, 350.8)
30/120 µm gates     1.005    0.901         0.830         0.973 (0 to 216, 559.3)      0.941 (255 to 72, 538.1)
main l 8.0 µm       1.005    0.899         0.823         0.972 (0 to 184, 595.4)      0.940 (255 to 104, 590.8)
1 pF load           1.005    0.924         0.911         0.988 (0 to 216, 1000.2)     0.964 (255 to 56, 970.1)
vrefp 1.0 V         1.005    0.935         0.835         0.974 (0 to 216, 553.1)      0.945 (255 to 88, 547.8)
spec_vref1          1.005    0.935         0.835         0.975 (0 to 232, 551.3)      0.945 (255 to 72, 542.9)
spec_load1p         1.005    0.924         0.911         0.988 (0 to 216, 1000.2)     0.964 (255 to 56, 970.1)
==================  =======  ============  ============  ===========================  ============================

Every ratio lies within 0.790 and 1.005. The model is fast by 9 to 21 % on
the step 255 to 0, the least ratio of each design. It leaves out the bit
buffers and the decoders' delay (below), which weigh most on the shortest steps.
On the committed design the model gives 38.93 µA, 61.51 ns, 50.63 ns and
553.2 ns against ngspice's 38.77 µA, 68.41 ns, 61.25 ns and 567.4 ns.

The fault ``halved_settling_rc`` of ``signoff/dac8.toml``
(``tests/faults/halved_settling_rc.patch``, every capacitance of the settling
model halved) is checked by ``signoff run``, which runs ``make model-check
CHECK_CASES=``, on the committed design alone, in a copy of the project once
without the patch and once with it. ``signoff run signoff/dac8.toml --only
faults -j 2``, on the same day at the same commit (170 s), gave the figures
of the dac8 row above without the patch. With it the settling ratios fell to
0.450, 0.413, 0.487 and 0.470, the current stayed at 1.004, and the check
failed with "model and ngspice disagree", so the fault was caught.

Not modelled
------------

The model leaves out the bit buffers, the decoders' own delay and the charge
that the switching gates inject, the coupling capacitance across an off gate,
and the resistance of res_xhigh_po against its voltage. The temperature
coefficients of the resistors are applied by hand. Against ngspice, which runs
without them, the static figures at −40 °C agree: the model gives 0.323 to
0.326 LSB at the four slow-cold crossings, and the static bench 0.322 to
0.324 LSB (*dac8 on the schematic*, slow-cold rows). Figures with the
coefficients at temperatures away from 27 °C were never compared with a
simulation.

The metal inside ``main_string`` is not counted either. ``[wiring]`` holds
only the 4.8 Ω from each reference pin to the end segment. Magic's extraction
with wire resistance of ``main_string`` alone (``extresist`` on the flattened
cell from ``make layout``, then one ngspice operating point at tt with 1.2 V
across it beside the schematic, run by hand on 2026-12-25 at commit 4acc4ab
and not kept) gives each segment between its two tap pins this much metal in
series:

====================  ==============
segments              metal (Ω)
====================  ==============
1 to 6, 9 to 14       9.8
7 and 8 (the fold)    6.8
0 and 15              10.0 and 9.9
====================  ==============

Of the end segments' metal, 4.4 Ω (t0) and 4.3 Ω (t16) lie between the pin and
the resistor and are already part of ``[wiring]``, which leaves 142.5 Ω
uncounted, 0.46 % of the string. Because nearly every segment carries the same
metal, it scales the string rather than bending the transfer curve. The
model's curve with the measured metal added to each segment (computed in
Python on the committed sizes, not kept) gives a reference current 0.46 %
lower at tt (38.75 against 38.93 µA) and 0.67 % lower at 125 °C with low
resistors, where a segment is 1.32 kΩ (56.49 against 56.88 µA, with the metal
at its extracted value). INL rises by 0.003 to 0.006 LSB over the corners and
crossings (0.307 against 0.303 LSB at tt), all of it from the two shorter fold
segments, since the same curve with 9.8 Ω in every segment leaves INL within
0.001 LSB. DNL moves by less than 0.001 LSB. Leaving the metal out therefore
errs high on reference_current, the row that binds, and moves the static
figures by less than 0.01 LSB. No bench of a row simulates wire resistance
(``todo:extraction:wire_resistance``). A simulation at tt of Magic's
extraction with wire resistance gives 0.49 % less reference current and moves
the largest DNL and INL by less than 0.004 LSB (*dac8 after extraction*, wire
resistance). These figures describe the layout before the
taps moved into lanes between the resistor columns. The same kind of run on
the rerouted ``main_string`` gives 11.15 Ω a segment and 9.13 and 9.10 Ω for
the two fold segments (*dac8 cells as drawn*, main_string), which the model
leaves out in the same way; its effect on the current and INL was not
recomputed.
