Design review
=============

This page keeps the findings of four reviews of dac8: the first, made on the design intent before any design work, the second, made by reading that intent and the specification and simulating nothing, the third, on the single-level selection, and the fourth, on the scope of the first release. It gives each finding with its severity, the fix taken and the test or run that covers it. Where that test belongs to a later step, the step is named, and the item stands in ``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Boundary DNL at step 207 to 208 (tap 13, 0.975 V), where both devices of a tree gate run near threshold. With 10/40 µm gates and end pieces sized at tt, DNL reached 0.67 LSB at ss with low resistors and 2.4 to 3.1 LSB at ss and −40 °C.
     - blocks DNL at a crossing
     - ss_rlow (ss transistors, low resistors) is a corner of the specification. The trees and r are sized together on it, with the boundary error budgeted at every tap.
     - On-resistance probe of both gate sizes at every corner (*Transmission gate and segment probes*). The static bench (``benches/static.sp``) runs at all four corners, and with 40 mismatch samples at tt, in every ``signoff run``. On the first design point the worst step at ss_rlow was the one into 208, at 0.262 LSB (*dac8 on the schematic*, earlier design points). ``prista size`` computes the boundary DNL from the tree path at every tap, at every corner and at the 1.62 V crossing, and sizes the trees, r and the end pieces on it (*Sizing model*, search). ``tests/test_model.py`` checks the boundary DNL against a hand calculation and the judging of DNL just past 0.5 LSB. With the single-level selection of the third round the worst boundary step is 0.32 LSB at every corner, and the static bench at ss and −40 °C runs as the row ``dnl_cold`` (0.324 LSB); settle and FFT at that crossing are listed as ``todo:crossing:ss_m40``.
   * - R2
     - The settling bench stepped only into end taps of the interpolating string, where R_out is a few kΩ, so the model check failed on the clean model and passed the halved RC.
     - blocks the model test and its fault
     - The model predicts each step from R_out at its final code, and the settling bench adds the 32 steps into codes 16k+8.
     - The settling bench (``benches/settle.sp``) runs the two full-scale steps and the 32 steps into codes 16k+8 and prints each step under its own name. ``tests/test_settle.py`` places a band exit just before and just after 200 ns and checks a single RC against τ·ln 512. ``make model-check`` compares the model with ngspice at tt on the committed design and the five designs of ``tests/cases/model_*.json``, on both full-scale steps and on the slowest steps from 0 and from 255 into a code 16k+8. pytest runs it on the five designs alone (``tests/test_model_check.py``). The committed design is checked in every ``signoff run`` by the fault ``halved_settling_rc`` of ``signoff/dac8.toml``, which runs ``make model-check CHECK_CASES=`` on that design in a copy of the project, once as it is, where the check must pass, and once with half the capacitance in the settling model, where it must fail (*Sizing model*, model against ngspice).
   * - R3
     - ngspice does not apply res_xhigh_po's temperature coefficients, so a string that draws 50 µA in simulation draws about 63 µA at 125 °C with low resistors.
     - margin risk, seen only in silicon
     - The sizing model applies the stated coefficients and chooses the shortest main segment that keeps 57 µA (60 µA with margin) at 125 °C with low resistors: L 5.4 µm, 1.94 kΩ, 56.88 µA by the model (*Sizing model*). This figure comes from the model, not from a simulation.
     - Temperature probe of one main segment (*Transmission gate and segment probes*). ``tests/test_model.py`` works the body factor at 125 °C with low resistors by hand and judges a hot current of 60.1 and 59.9 µA.
   * - R4
     - The output tree with 2/8 µm gates reached 42 kΩ a gate at 1.0 V at ss and −40 °C, which leaves 3 to 8 LSB of a large FFT step unsettled.
     - likely miss at a crossing
     - The output tree is sized with the rest of the block against the settling row at every corner. ``prista size`` chose a radix-4 tree of 2.5/10 µm gates, two gates in the path to vout.
     - On-resistance probe of ``tgate_out`` (*Transmission gate and segment probes*). The settling bench runs at all four corners in every ``signoff run``. The full-scale steps settle in 55.8 to 81.9 ns, and the slowest step into a code 16k+8 takes 474.4 to 666.7 ns (*dac8 on the schematic*, settling). The FFT bench is still listed (``todo:bench:fft``).
   * - R5
     - A main segment 0 drawn 10 % long moves INL to about 1.5 LSB but leaves the largest DNL near 0.25 LSB, so spec:dnl cannot catch it.
     - blocks every release
     - Two fault entries, ``long_main_segment_dnl`` and ``long_main_segment_inl``. The DNL entry stays listed as a miss. The design is not changed to catch it.
     - ``signoff run`` with the patch planted (later step, ``todo:fault:long_main_segment_dnl`` and ``todo:fault:long_main_segment_inl``).
   * - R6
     - The static bench with ``alterparam`` and reset took about 41 s a run, and a ``.dc`` code ramp returned a false point.
     - margin risk on CI time
     - ``alter`` on the bit sources without reset, one operating point a code.
     - ``benches/static.sp`` steps the bit sources with ``alter`` and no reset. Its run time on both schematics is in *dac8 on the schematic*, timing of one static run. ``prista.static`` refuses a curve with a point outside the references or with current out of vrefp, and ``tests/test_static.py`` plants such points.
   * - R7
     - BSIM4 evaluation ran on several threads with OMP_NUM_THREADS=1.
     - margin risk on CPU sharing
     - ``set num_threads=1`` in the spice init of ``signoff/dac8.toml``.
     - Timed static run on the first design point with and without the setting: 13.94 s of user time in 14.45 s of wall time with it, 25.10 s in 13.53 s without. Every timed run of the third round held one core (*dac8 on the schematic*, timing of one static run).

Second review
-------------

The second review found its cases by reading the design intent and the specification. Each case was checked by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - case
     - failing case
     - finding
     - action
   * - S1
     - Low supply is simulated only with fast transistors. At ss and vdd 1.62 V the two gate drives of a tree gate lose 180 mV between them at every tap, so a slow die at 1.62 V may miss 0.5 LSB DNL while every corner passes.
     - Held. At ss_rlow and vdd 1.62 V the worst ``tgate`` moves from tap 13 to tap 11 and rises from 1.36 kΩ to 5.00 kΩ at 27 °C, and to 50.3 kΩ (tap 12) at −40 °C, against 8.93 kΩ at 1.8 V and −40 °C (*Transmission gate and segment probes*, on-resistance). A four-gate path at 27 °C is then about 20 kΩ, close to r. The static bench on the schematic at this crossing gave 1.46 LSB DNL at the step into 176 at 27 °C, against 0.262 LSB at ss_rlow and 1.8 V. At −40 °C ngspice stopped on a false operating point at code 250, so that run had no figure (*dac8 on the schematic*, earlier design points).
     - The crossing is the row ``dnl_low_supply`` of ``signoff/dac8.toml``, the project's own, run in every ``signoff run`` at ss_rlow with vdd 1.62 V at 27 °C and −40 °C. ``prista size`` first bound on it at 27 °C only, and the binary trees of 20/80 µm gates gave 0.312 LSB at 27 °C and 4.78 LSB at −40 °C. After the third round's single-level selection of 50/200 µm gates, sized on both temperatures, the row holds: 0.322 LSB at 27 °C and 0.323 LSB at −40 °C (*dac8 on the schematic*, slow-cold rows).
   * - S2
     - Only the complement of each code bit is made inside the block, so the true phase reaching the tree gates is the user's logic high. A valid high of 1.62 V weakens the selected nfets, and pin d[4] drives 800 µm of gate (two trees of eight 2-to-1 stages, each loading the pin with one 10 µm nfet and one 40 µm pfet), about 1 pF.
     - Held. With vdd at 1.8 V and ``en`` at 1.62 V, the worst ``tgate`` at ss_rlow rises from 1.36 kΩ to 5.61 kΩ, at tap 11 (*Transmission gate and segment probes*, gate driven from a code pin). The gate load of 800 µm was counted from the binary trees of that design and not simulated.
     - Fixed in the schematic. Each bit passes ``input_inverter`` (1/2.5 µm) and then ``inverter`` (4/10 µm in the sizes that ``prista size`` wrote), so both phases reaching the trees and the decoders swing from vss to vdd, and a code pin sees only the small first gate. Every bench drives the pins through these buffers. ``benches/pins.sp`` measures the input capacitance of each code pin, low, high and from the charge of one edge (*dac8 on the schematic*, pins and power-up).

Third round: the tap selection
------------------------------

The sized schematic with binary four-level lower and upper trees missed DNL at the slow-cold crossing at the nominal supply (0.513 LSB at ss and 0.795 LSB at ss_rlow, −40 °C, 1.8 V, both at the step into 208), because four gates sat in each DC path of the interpolating string. The lower and upper trees were replaced by single-level 16:1 selections driven by a 4-to-16 decoder. The third round took the revised structure and found five margin risks, T1 to T5, none of which blocks a row. The figures below are from *dac8 on the schematic*.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A segment change is rarely to the adjacent segment. On a step from 255 to 0 an overlap of the old and new selection gates joins tap 0 to tap 15 and tap 1 to vrefp, which draws about 1.24 mA from vrefp at tt and inverts the interpolating string for the overlap. Every bench uses an ideal vrefp, so no row sees it.
     - margin risk for the user's reference
     - The decoder's true line of each selection gate comes from a NAND2 predecoder and a NOR2, its complement from a NOR2 predecoder and a NAND2, so neither is made from the other. In both stages a line is turned on through series devices and turned off through a single device at least twice as strong, so every gate releases before the next one closes.
     - ``benches/decoder.sp`` steps d[7:4] through 15 to 0, 0 to 15, 7 to 8 and 8 to 7 and ``prista.decoder`` measures how long the old and the new gate conduct together: no overlap at tt, ss or ff, and a short interval in which neither conducts (*dac8 on the schematic*, transitions). The settle bench prints the peak and the charge of the current out of vrefp and the excursion of vout on the full-scale steps and on 127 to 128 and back. These figures gate nothing.
   * - T2
     - With vdd at 0 and vrefp at 1.2 V every selection pfet conducts and its junctions forward-bias into the well, so vrefp sources milliamperes, most of it into vdd.
     - margin risk at power-up
     - The README's pin table states that vrefp must not exceed vdd by more than 0.3 V. The design is not changed.
     - ``benches/unpowered.sp`` ramps vdd from 0 to 1.8 V with vrefp at 1.2 V and gives the current out of vrefp and into vdd along the ramp (*dac8 on the schematic*, pins and power-up).
   * - T3
     - A NAND2 predecoder needs both phases of each bit. With one inverter per bit the true phase comes from the pin, which then sees three gates and leads the complement by one gate delay.
     - margin risk (pin load and skew)
     - Each of d[7:0] passes ``input_inverter`` and ``inverter`` in ``bit_buffers``, and the decoders take both phases from these, so a pin sees one 1/2.5 µm gate.
     - ``benches/pins.sp`` measures the input capacitance of every code pin (*dac8 on the schematic*, pins and power-up). ``tests/test_decoder.py`` runs the decoder's truth table at tt in ngspice, one operating point for each value of d[7:4], and checks that exactly one select line and its complement are asserted.
   * - T4
     - A 50/200 µm selection gate is about 10 kΩ at ss, −40 °C and 1.62 V near tap 12, which leaves about 11.7 kΩ/r LSB at the boundary, so r below about 27 kΩ fails dnl_low_supply. With r at 27 kΩ or more the slowest step into a code 16k+8 takes at least about 330 ns at tt.
     - a row at the low end of r; a stretch row out of reach
     - ``prista size`` binds on dnl_low_supply and dnl_cold at 27 °C and −40 °C, judging each crossing both with the resistors' temperature coefficients and without them as ngspice runs it. It chose 50/200 µm selection gates with r of 35 kΩ, and a radix-4 output tree.
     - The static bench runs dnl_cold and dnl_low_supply in every ``signoff run``; both hold on the schematic (*dac8 on the schematic*, slow-cold rows). The slowest step into a code 16k+8 is the stretch row worst_settling, listed in ``signoff/pending``.
   * - T5
     - The CI budget counted 44 static runs, but dnl_cold and dnl_low_supply add four, and the netlist grows by the decoder.
     - margin risk on the 60 minute CI
     - One static run was timed on the revised schematic beside the old one; it takes about 2.3 times as long. The benches and rows are kept; the CI time is measured on two cores.
     - *dac8 on the schematic*, timing of one static run; the two-core CI time is written in the README.

Fourth round: the first release
-------------------------------

The fourth round read the intended scope of the first release and of other specifications, the limits and the project as it stood, and looked for failures between the parts. It found five, U1 to U5 (*Design review of the dac8 plan*, section "Fourth round"). The FFT bench added three findings of its own, V1 to V3, the planted layout faults three more, W1 to W3, and the layout of the strings and supplies five, X1 to X5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The specification's fault, main segment 0 drawn 10 % long, moves the largest DNL by about 0.1 LSB at most, so ``long_main_segment_dnl`` is never caught, and an open fault blocks every release.
     - blocks every release
     - The entry stays, listed under its signoff key with its figures. A second fault that spec:dnl can see, one interpolating unit drawn twice its length, is planted beside it.
     - The faults step (``todo:fault:long_main_segment_dnl`` and ``todo:fault:long_main_segment_inl`` in ``signoff/pending`` until then).
   * - U2
     - The CI time with the FFT at four corners, two layout faults and a second design reaches the 60 minute limit, while the model check ran on every design of ``tests/cases`` in pytest.
     - CI over its limit
     - CI is planned to 50 minutes on two cores. pytest runs the model check on the one case that the model puts farthest from dac8 (``python -m prista.check --farthest``, model_r20k), and ``make model-check`` runs every case at reviews. The FFT step limit was chosen by comparison.
     - The two-core time of a clean-clone CI run, in the README; the FFT bench's one-core cost in *dac8 after extraction*, FFT bench integration.
   * - U3
     - Once the model counts the gates' own metal, ``make model-check`` against the schematic, which has none, loses its margin or the halved-RC fault its catch.
     - breaks the model test or its fault
     - Two predictions, device-only against the schematic and with the drawn metal against the extracted netlist, each within 1.5.
     - Not built yet: the model does not count the drawn metal today, and the model check compares it with the schematic only (``todo:model:drawn_metal``).
   * - U4
     - A datasheet test in pytest would run before the sign-off on a fresh clone and find no run, and another design signed off from ``signoff/dac8.toml`` would empty dac8's report folder.
     - a check that cannot run, or a lost report
     - The datasheet check is a ``make test`` step after ``signoff run`` that fails when the run is missing, and every other design runs under a sign-off name of its own.
     - The datasheet step, not built yet (``todo:datasheet``).
   * - U5
     - A fault patch is a diff of generators that later steps rewrite, a longer segment may not fit the top cell, and a fault's build started outside the copy imports the original package through the venv's ``prista.pth``.
     - a fault reported uncaught for the wrong reason
     - Every change of code under a fault remakes its patch and shows it caught, and fault builds import the copy's own sources.
     - The faults check in every ``signoff run``. ``tests/faults/halved_settling_rc.patch`` was remade when the sizing code was split, and the fault was caught (``signoff run signoff/dac8.toml -j 6`` at commit 4acc4ab, faults, 173 s).
   * - V1
     - The ideal 8-bit quantised sine of this record has an SFDR of only 58.90 dB, so the row measures mostly quantisation, and the lecture's estimate 20·log10(2^B/INL) (58.4 dB at the tt INL of 0.308 LSB) overstates how the figure moves with INL.
     - a row that reads INL weakly
     - None needed for the row, which holds with 14 dB to spare. The results page gives the figure's sensitivity to INL from the static curve.
     - ``python -m prista.fft --ideal``, ``--static`` and ``--inl`` (*dac8 after extraction*, coherent FFT).
   * - V2
     - Trapezoidal integration moves the figure by 0.02 dB against gear on the same netlist, and a step limit chosen without comparison could spend ten times the CPU time.
     - margin risk on CI time
     - Gear with a 20 ns step limit, within 0.001 dB of gear at 1 ns at tt and 0.002 dB of gear at 2 ns at ss.
     - *dac8 after extraction*, FFT bench integration.
   * - V3
     - The code sine is exactly 127.5 at n = 0 and n = 128, where a rounding of sin(23π) below zero would drive 127 in place of 128 on one sample.
     - a bench that drives other codes than the row's
     - The deck computes the codes in ngspice, and ``prista.fft`` refuses a record whose codes differ from its own, row by row.
     - ``tests/test_fft.py`` (codes of 22 and 24 cycles refused), and every FFT run.
   * - W1
     - A main segment drawn long in the layout alone was expected to pass LVS, so that only the rows after extraction could find it. signoff's lvs compares the resistors' lengths and fails it (L 5.94 against 5.4), and ``signoff extract`` refuses the layout, so such a fault never reaches a row.
     - a fault that cannot reach its row
     - ``long_main_segment_lvs`` plants the layout-only fault for lvs. The faults for spec:dnl and spec:inl draw the segment long in the netlist generator and the layout alike.
     - The faults check in every ``signoff run``; *dac8 after extraction*, planted faults.
   * - W2
     - Main segment 8 drawn 10 % long gives INL of only 0.888 LSB at tt, because the endpoint fit leaves half of the error on either side, so spec:inl misses a long segment in the middle of the string.
     - a fault the rows miss
     - None in the design. The run is recorded, not planted, for its CI cost.
     - *dac8 after extraction*, planted faults; ``todo:fault:middle_segment_inl`` in ``signoff/pending``.
   * - W3
     - Main segment 0 drawn twice its length, the fault that spec:dnl was to catch, made the string too wide for the top cell of commit c9b7af6, and a build that stops is no catch. After the taps were rerouted, the 10 % longer segment stopped it too.
     - a fault that cannot be built
     - ``short_main_segment_dnl`` draws the segment at 30 % of its length, which leaves the cell's size alone (DNL 0.668 LSB at tt). ``layout/dac8.tcl`` widens its west column for a wider main string, so the 10 % faults build.
     - The faults check in every ``signoff run``.
   * - X1
     - Main tap lines t0 to t7 of the top cell crossed the bodies of main segments 0 to 7 (0 to 69 % of each), and t0 and t1 crossed the interpolating unit row. Metal over a high-resistance poly body shifts its value in silicon, unevenly from segment to segment, which is INL that no simulation shows.
     - margin risk on INL in silicon
     - t0 to t7 run down a metal4 channel west of the main string, and t0 and t1 pass above the interpolating string and drop east of its bodies.
     - ``tests/test_layout_clear.py`` (``layout/strings_clear.py`` on ``dac8.gds``), drc and lvs, and every row after extraction.
   * - X2
     - Inside both strings every tap strip ran over its own segment or unit: 16 metal2 strips (43.2 µm²) in ``main_string`` and 18 (38.3 µm²) in ``interp_string``.
     - margin risk on INL in silicon
     - Each tap runs in a metal2 lane in the 0.48 µm gap between resistor columns.
     - ``tests/test_layout_clear.py`` on both cells.
   * - X3
     - The metal between tap joints was uneven: the metal1 fold carried about 3 Ω less than the other joints, and plain 0.2 µm lanes would have made that 5.7 Ω.
     - margin risk on INL
     - 0.28 µm lanes and a fold drawn as one more lane joint give 11.15 Ω a joint and 9.1 Ω at the fold, at most 0.017 LSB off the endpoint line.
     - A Magic extraction with wire resistance of ``main_string`` alone with one operating point at tt, run by hand and written up in *dac8 cells as drawn*; no CI run, and no bench simulates wire resistance (``todo:extraction:wire_resistance``).
   * - X4
     - Both supply trunks were 1 µm metal1 (about 24 Ω on vdd), and the strings' guard rings shared vss with the logic through the selection.
     - margin risk from supply drop and return current
     - Trunks sized for about 1 % drop at the logic's peak current, and the rings and the output tree each have their own line to the vss pin.
     - drc and lvs, and the trunks' resistances by their squares in *dac8 cells as drawn*; not simulated.
   * - X5
     - t16's tap branched off the vrefp riser near the north edge, so the riser's drop lay in the end tap.
     - margin risk on the top end of the curve
     - Each end pad of the main string has separate exits for the reference and for the selection's tap.
     - lvs connectivity only; no test checks the split.
