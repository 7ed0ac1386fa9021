# PRISTA

PRISTA turns a DAC specification into a sized, simulated and laid-out segmented resistor-string DAC on SKY130 with 1.8 V devices. The first block is `dac8`, an 8-bit DAC made of a 4-bit main string of res_xhigh_po and a 4-bit interpolating string, with nfet_01v8/pfet_01v8 transmission-gate trees. The generators are written with Hdl21 and sky130-hdl21, layouts are drawn by Magic Tcl scripts, and simulation uses batch ngspice on the kit's combined model library.

## Use

On a fresh machine, from the project's root:

    make
    make test

`make` creates the virtual environment `.venv`, writes every netlist under `netlist/` from `specs/dac8_sizes.json` and draws every layout into `build/gds/`. `make test` runs the unit tests, among them the sizing model against ngspice, and then `signoff run signoff/dac8.toml`, and fails when either fails.

The sizes file comes from the sizing model. `make size` (which runs `prista size specs/dac8.toml`) writes `specs/dac8_sizes.json` and the sizing report `specs/dac8_sizing.md` from the specification `specs/dac8.toml`, or refuses the specification with the rows that bind and writes nothing; a following `make` rebuilds the netlists and layouts from the new sizes. `make model-check` compares the model's settling and reference current with ngspice at tt.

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

## Cells

| cell | function | state |
|---|---|---|
| `tgate` | transmission gate of the lower and upper trees, nfet 20 µm in 8 fingers, pfet 80 µm in 16 fingers, L 0.15 µm | drawn; drc, lvs and pex pass in CI |
| `tgate_out` | transmission gate of the output tree, nfet 2.5 µm in 1 finger, pfet 10 µm in 2 fingers | drawn; drc, lvs and pex pass in CI |
| `inverter` | drives both phases of one code bit into the trees, nfet 8 µm, pfet 20 µm | drawn; drc, lvs and pex pass in CI |
| `input_inverter` | first inverter of each code bit, a small load on the pin, nfet 1 µm, pfet 2.5 µm | drawn; drc, lvs and pex pass in CI |
| `main_string` | 16 segments of res_xhigh_po_5p73, L 5.4 µm, taps t0 to t16, four dummies | drawn; drc, lvs and pex pass in CI |
| `interp_string` | 15 units of res_xhigh_po_0p69 of 35 kΩ between two end pieces | schematic only |
| `dac8` | the whole DAC: both strings, three trees of 16 inputs and a buffer on every bit | schematic only; its rows run on the schematic in CI |

## Pending

`dac8` has no layout yet, so every row of the specification is still open. The schematic, sized by `prista size`, meets every binding row that has a bench at the four corners (*dac8 on the schematic*, after sizing); sfdr waits for the FFT bench. The project's own row `dnl_low_supply` (ss transistors, low resistors, vdd 1.62 V) is met on the schematic at 27 °C, 0.312 LSB, and missed at −40 °C, 4.78 LSB. `signoff/pending` lists each open row with its reason and schematic figure, and every part of the first release not built yet (the layout of dac8, the FFT bench, two faults and the crossing runs). `.ci/run` prints the list at its end.

## CI

`.ci/run` installs what it uses, runs `make test` and prints `signoff/pending` and its own run time. On a clean clone of commit 9a9f3eb with an empty HOME it took 644 s on 8 cores on 2026-12-24 (pytest 154 passed in 241 s, then the whole `signoff run` with the halved-RC fault in 202 s and the spec benches in 167 s), exit 0, ending in `SIGNOFF OPEN` with only the rows of `signoff/pending` open.

## Documents

| document | contents |
|---|---|
| `doc/design_review.rst` | findings of the plan's review and the second review, with the fix and the test of each |
| `doc/probes.rst` | on-resistance and capacitance of both transmission gates, and the temperature behaviour of one main segment |
| `doc/model.rst` | the sizing model, its search, and its figures against ngspice |
| `specs/dac8_sizing.md` | the sizing report, each predicted figure against its limit at every corner |
| `doc/schematic_results.rst` | static and settling figures of the dac8 schematic at every corner, and the time of one static run |
