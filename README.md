# PRISTA

PRISTA turns a DAC specification into a sized, simulated and laid-out segmented resistor-string DAC on SKY130 with 1.8 V devices. The first block is `dac8`, an 8-bit DAC made of a 4-bit main string of res_xhigh_po and a 4-bit interpolating string, with nfet_01v8/pfet_01v8 transmission-gate trees. The generators are written with Hdl21 and sky130-hdl21, layouts are drawn by Magic Tcl scripts, and simulation uses batch ngspice on the kit's combined model library.

## Use

On a fresh machine, from the project's root:

    make
    make test

`make` creates the virtual environment `.venv` with the command `.venv/bin/prista`, writes every netlist and `conditions.spice` under `netlist/` from `specs/dac8_sizes.json`, draws every layout into `build/gds/`, and writes the extracted netlist of dac8 that the benches simulate, `build/extracted/dac8_merged.spice`. `make test` runs the unit tests, among them the sizing model against ngspice on the one design of `tests/cases/model_*.json` whose predicted figures lie farthest from dac8's (`python -m prista.check ... --cases-only --farthest`), then `signoff run signoff/dac8.toml`, and then `make design-dnl025 CHECKS=drc,lvs` (below), and fails when any of them fails.

The sizes file comes from the sizing model. `make size` runs `prista size specs/dac8.toml`, which writes `specs/dac8_sizes.json` and the sizing report `specs/dac8_sizing.md` and prints the paths of the two files. A following `make` rebuilds the netlists and layouts from the new sizes. `make model-check` compares the model's settling and reference current with ngspice at tt, on dac8 and on every design `tests/cases/model_*.json`. `make crossings` runs the static, settle and FFT benches on the extracted dac8 at the three crossings of the design review (ss at −40 °C, ff at 125 °C and 1.62 V, ff transistors with high resistors), which no row names, into `build/crossings`.

`make wires` writes `build/extracted/dac8_wires.spice`, dac8 with the wire resistance of the strings' nets, and `make wire-compare` runs the static bench and the full-scale steps at tt on it, on the bench netlist and on Magic's whole extraction with wire resistance, and prints their figures side by side. It takes about 40 minutes and no CI run starts it (*dac8 after extraction*, wire resistance).

`prista size --help` describes the command and its one argument, the specification. While it searches, `prista size` writes one progress line to standard error for each of the 13 values of the interpolating unit r, as the value is started, for example `prista size: r 35 kohm (11 of 13), 28 candidates meet every row so far`. A refused specification exits 1 with one line on standard error, `prista size: ` followed by what is wrong, and nothing is written. The specification, its limits file and gate table, and both output paths are checked before the search, so a refusal there is the only line printed. An unknown key in any table of the specification is refused that way with a line that names the file and the key (`prista size: specs/dac8.toml: unknown key vref_n` for `vref_n = 0.2` written in place of `vrefn`), and so is an output path that cannot be written (`prista size: specs/none/dac8_sizing.md: no folder specs/none to write it in`). A specification that no candidate meets is refused after the search, and its line, `prista size: no sizes meet the specification; ` followed by each row that no candidate met with its best figure, comes last, after the progress lines.

## Sizing and verifying another specification

A specification is a TOML file like `specs/dac8.toml`. Its paths (limits, gate table, sizes file, report) are taken relative to the specification's own folder. Its `vref`, `vrefn` and `load_pf` reach every bench through the sizes file: `prista netlist` writes them into `conditions.spice` beside the netlists, every bench takes vrefp, vrefn and its load from there and writes the references it ran with into its folder, and the post scripts judge every figure in LSB of (vrefp − vrefn)/256. `tests/cases/spec_vref1.toml` (vrefp 1.0 V) is such a specification; for it:

    .venv/bin/prista size tests/cases/spec_vref1.toml
    make netlist SIZES=tests/cases/spec_vref1_sizes.json NETDIR=build/vref1/netlist
    signoff sim signoff/dac8.toml static settle --corner tt,ss,ss_rlow,ff --schematic --samples 0 -j 2 \
        -D netlists=build/vref1/netlist --out build/vref1/sim
    .venv/bin/python -m prista.check tests/cases/spec_vref1.toml

The first writes `tests/cases/spec_vref1_sizes.json` and its report, the second the netlists of that design, and the third runs the static and settle benches on its schematic at the four corners on two cores (`-j 2`, as signoff otherwise takes every core), leaving each run's figures in its post log and every row's figure in `build/vref1/sim/spec/values.csv`. The last compares the model with ngspice at tt on that design and exits 0 when every ratio of model to ngspice lies within 1/1.5 and 1.5, or 1 with `model-check: model and ngspice disagree by more than 1.5: ...` naming each ratio outside. `signoff run signoff/dac8.toml -j 2 -D netlists=... -D gds=...` runs the whole sign-off on the other design. The settle bench holds each code for the time a code of the conditions file, which `prista size` sets to 1.5 times the model's slowest step into a code 16k+8, and at least 1 µs.

`python -m prista.check --help` gives the model check's usage. It can be started from any folder. The specification and sizes files are taken relative to the current folder, and each design's netlists and runs go into `build/model-check/NAME` of the project that holds the `prista` package, where `signoff sim` runs. It prints a table of model, ngspice and ratio for each design on standard output. A check that cannot run exits 1 with one line `model-check: cannot run: ...` on standard error. One such case is a copy of the package whose parent folder holds no `signoff/dac8.toml`, and so is not the project.

The layout scripts draw every size that `prista size` may choose: its search space is written once, in `prista/space.py`, and the sizer searches nothing outside it. `make layout SIZES=tests/cases/spec_vref1_sizes.json GDSDIR=build/vref1/gds` draws that design whole. A size that a script still cannot draw stops `make` with one line from the script, `layout: CELL: ` and the reason, for example `layout: selection: no layout for a 4:1 selection of 16 segments`, followed by `make: CELL not drawn; Magic's log is ...` with the path of Magic's log, which is not printed.

`make design-NAME` writes the netlists of `tests/cases/spec_NAME_sizes.json` into `build/designs/NAME/netlist`, draws it into `build/designs/NAME/gds`, and runs `signoff run signoff/dac8.toml --only drc,lvs,pex` on it under the name `dac8-NAME` (`-D variant=-NAME`), so that dac8's own report in `build/signoff/dac8` stays. `make designs` does so for the three designs that stress the layout generators: `vref1` (vrefp 1.0 V, 60/240 µm selection gates), `dnl025` (a DNL row of 0.25 LSB, 80/320 µm selection gates, the widest that the sizer chooses) and `iref30` (a reference current row of 30 µA, 11 µm main segments). `make space` draws the four corners of the search space that `python -m prista.space build/space` writes and judges each by drc and lvs under `dac8-space_NAME`. No CI run starts these two targets; `make test` runs `make design-dnl025 CHECKS=drc,lvs`, the design that differs from dac8 in the most cells' sizes.

## Tools

The project needs these tools on PATH, with `PDK_ROOT` pointing at a folder that holds `sky130A`:

| tool | use |
|---|---|
| `signoff` | sign-off of every cell: DRC, LVS, extraction and the specification rows |
| Magic | layout generation in batch, and extraction inside `signoff` |
| Netgen, KLayout | LVS and DRC inside `signoff` |
| ngspice | every simulation |
| Python 3.11 | the generators, in `.venv` |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| d[7:0] | input | code, d[7] the MSB, 1.8 V CMOS levels; each pin drives one 1/2.5 µm inverter |
| vrefp | input | upper reference, the specification's vref (1.2 V for dac8); it must never exceed vdd by more than 0.3 V |
| vrefn | input | lower reference, the specification's vrefn (0 V for dac8), on a source of its own in every bench |
| vout | output | unbuffered output |
| vdd | supply | 1.8 V, for the logic and the wells of the transmission gates |
| vss | supply | ground and substrate |

With vdd at 0 and vrefp at 1.2 V every pfet of the selection conducts and its junctions forward-bias into the well at vdd, so vrefp sources milliamperes, most of it into vdd. The input capacitance of the code pins and the current out of vrefp against vdd are in *dac8 on the schematic*, pins and power-up.

## Cells

| cell | function | state |
|---|---|---|
| `tgate` | selection gate, one on each side of the interpolating string, 50/200 µm in 20 and 40 fingers, L 0.15 µm | drawn; drc, lvs and pex pass in CI |
| `tgate_out` | output tree gate, 2.5/10 µm | drawn; drc, lvs and pex pass in CI |
| `inverter` | second inverter of each code bit, 4/10 µm | drawn; drc, lvs and pex pass in CI |
| `input_inverter` | first inverter of each code bit, the only load on a pin, 1/2.5 µm | drawn; drc, lvs and pex pass in CI |
| `nand2`, `nor2` | decoder gates, 2/8 µm and 2/2 µm (series devices) | drawn; drc, lvs and pex pass in CI |
| `main_string` | 16 segments of res_xhigh_po_5p73, L 5.4 µm, taps t0 to t16, four dummies | drawn; drc, lvs and pex pass in CI |
| `interp_string` | 15 units of res_xhigh_po_0p69 of 35 kΩ in one guarded row with a dummy at each end, and the two end pieces in guarded arrays of their own on either side, each between two dummies of its length | drawn; drc, lvs and pex pass in CI |
| `bit_buffers` | both phases of d[7:0], eight input_inverter and inverter pairs in one row, the pins on the bottom edge and both phases on the top edge | drawn; drc, lvs and pex pass in CI |
| `decoder16`, `decoder4` | 4-to-16 decoder of d[7:4] for the selection, 2-to-4 decoders of the output tree | drawn inside `selection` and `output` |
| `selection` | single-level 16:1 selections of the segment's lower and upper tap (`lower_tree`, `upper_tree`) with `decoder16`, 16 rows of a lower gate, an upper gate and the line's NOR2 and NAND2, taps t0 to t16 on the west edge, bottom and top on the south edge | drawn; drc, lvs and pex pass in CI |
| `output` | radix-4 output tree (`output_tree`) of 20 `tgate_out` in one row, with its two `decoder4` above it; i0 to i15 on the bottom edge, vout on the right edge, dp0 to dp3 and dn0 to dn3 on the top edge | drawn; drc, lvs and pex pass in CI |
| `dac8` | the whole DAC: the five cells above placed and routed in 148.11 × 193.71 µm, pins on the edge, no metal over a resistor body of the strings (`tests/test_layout_clear.py`) | drawn; drc, lvs and pex pass in CI, pex also with wire resistance (`signoff/dac8_rc.toml`), and every row runs on its extraction |

The radix of each tree (2, 4 or 16) is a field of the sizes file, and `prista size` chooses the output tree's.

## Pending

Every binding row of the specification is met after extraction at the four corners, over the 40 mismatch samples and in the project's own rows `dnl_cold` and `dnl_low_supply`, and at the three crossings that `make crossings` runs (*dac8 after extraction*). `signoff/pending` lists what is still open: the stretch rows settling_fast and worst_settling, the planted fault `long_main_segment_dnl`, which spec:dnl cannot catch, a long segment in the middle of the string, which escapes spec:inl, the wire resistance that the benches do not simulate, one corner of the sizer's search space that the top cell does not draw, the model's prediction with the drawn metal, the datasheet step, and every row and fault of dac10, whose locked limits are copied but which is not built yet. `.ci/run` prints the list at its end. No release is cut while it holds a row.

## CI

`.ci/run` installs what it uses, runs `make test` and prints `signoff/pending` and its own run time. On a clean clone of commit 093e80d with an empty HOME, confined to two cores (`taskset -c 2,3`), it took 2414 s on 2026-12-25: the layouts, then pytest (524 passed in 337 s, the model against ngspice on the farthest case among them), then the whole `signoff run`, with every row on the extracted top cell in 1506 s, the FFT at four corners among them, and the five faults in 398 s, then pex with wire resistance in 43 s, and last `make design-dnl025 CHECKS=drc,lvs`, whose drc and lvs took 66 s after its layouts. It exited 0, ending in `SIGNOFF OPEN` with only the rows of `signoff/pending` open. Another CI run used two other cores for the first 7 minutes of it. That run, of commit add67a2 (the same circuits and layouts, before the library took over main_string's array), took 2096 s alone on two cores, with every row in 1201 s. On 2026-12-26 the same run of commit fc88b93 (the same circuits, layouts and benches as 9026079) took 4147 s on two cores (`taskset -c 0,1`) and exited 0, pytest in 631 s and every row in 2667 s, over the 60 minutes of the budget. The machine was slower that day: pytest of 093e80d, run on two other cores of it beside pytest of fc88b93, took 761 s against the 337 s above, and that of fc88b93 708 s.

## Documents

| document | contents |
|---|---|
| `doc/architecture.rst` | the circuit, the folder map, and for each figure its limit row, bench, post script, model function and results section |
| `doc/design_review.rst` | the four review rounds of the design, each finding with its fix and the test or run that covers it |
| `doc/probes.rst` | on-resistance and capacitance of both transmission gates, and the temperature behaviour of one main segment |
| `doc/model.rst` | the sizing model, its search, the sizes file's fields, and its figures against ngspice |
| `specs/dac8_sizing.md` | the sizing report, each predicted figure against its limit at every corner |
| `doc/schematic_results.rst` | static, settling, transition, pin and power-up figures of the dac8 schematic at every corner and crossing, the time of one static run, and two other specifications sized end to end |
| `doc/extracted_results.rst` | the top cell, what its extraction holds, and every row's figure after extraction beside the schematic's |
| `doc/cells.rst` | every drawn cell below the top, its area and floorplan, and the static bench with the extracted selection |
