"""make model-check: the sizing model against ngspice at tt, on one or more designs.

The first design is the one that SPEC's sizes file holds; each SIZES file given after it is another
design of the same specification (its rows, corners and gate table), with its own references and
load from its "conditions". For each design the netlists are written into
build/model-check/NAME/netlist of the project, the static and settle benches run at tt on them through
signoff sim, and the model's figures are compared with ngspice's: the reference current, both
full-scale steps, and the slowest step from 0 and from 255 into the codes 16k+8. Every ratio, model
over ngspice, must lie within 1/1.5 and 1.5. With --cases-only the design of SPEC's sizes file is left
out; with --farthest only the SIZES file whose predicted figures lie farthest from that design's, by
the largest |ln(ratio)| of any figure, is kept. Paths are taken relative to the current folder, and the runs are made in the project that holds
this package, from whatever folder the command starts.
"""

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys

from . import cells, model, netlist, settle, size, static, tables

LIMIT = 1.5
CORNER = "tt"
BENCHES = ("static", "settle")


# the project that holds this package, where signoff sim must run
ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/dac8.toml"


class CheckError(Exception):
    pass


def tools():
    missing = [tool for tool in ("signoff", "ngspice") if shutil.which(tool) is None]
    if missing:
        raise CheckError(f"{' and '.join(missing)} not on PATH")


def cores():
    return max(1, len(os.sched_getaffinity(0)))


def simulate(root, designs, corner):
    """Both benches at tt on every design's schematic, at most one signoff sim a core, one ngspice thread each.

    designs maps a name to its folder; returns the figures of each, by name. The static bench runs at
    the corner's own temperature and supply alone, not at those of the rows that add crossings.
    """
    only_corner = {"static": ["--at", f"temp={corner.temp:g}", "--at", f"vdd={corner.vdd:g}"], "settle": []}
    jobs = [(name, folder, bench) for name, folder in designs.items() for bench in BENCHES]
    running = []
    while jobs or running:
        while jobs and len(running) < cores():
            name, folder, bench = jobs.pop(0)
            out = folder / bench
            shutil.rmtree(out, ignore_errors=True)
            command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--schematic",
                       "--samples", "0", "-j", "1", "-D", f"netlists={folder / 'netlist'}", "--out", str(out)]
            command += only_corner[bench]
            log = open(folder / f"{bench}.out", "w")
            running.append((subprocess.Popen(command, cwd=root, stdout=log, stderr=subprocess.STDOUT), log, name, bench))
        process, log, name, bench = running.pop(0)
        process.wait()
        log.close()
        # signoff sim also exits 1 when a row misses, so the run is judged by the data it left
        if "Not a sign-off" not in pathlib.Path(log.name).read_text():
            for other in running:
                other[0].kill()
            raise CheckError(f"{name}: signoff sim of {bench} exited with {process.returncode}; see {log.name}")
    return {name: read_results(folder) for name, folder in designs.items()}


def read_results(folder):
    """Static and settling figures from the folders that simulate wrote, or CheckError."""
    runs = sorted((folder / "static" / "spec" / "static").glob(f"{CORNER}*"))
    if len(runs) != 1:
        raise CheckError(f"ngspice results unreadable: {len(runs)} static runs at {CORNER} in {folder}, not one")
    try:
        run = runs[0]
        curve = static.figures(*static.read_curve(run / "static.dat"), *tables.conditions(run, static.CurveError))
        steps, unsettled = settle.figures(*settle.read_run(folder / "settle" / "spec" / "settle" / CORNER))
    except (static.CurveError, settle.SettleError) as error:
        raise CheckError(f"ngspice results unreadable: {error}")
    if unsettled:
        raise CheckError(f"ngspice: {'; '.join(unsettled)}")
    found = dict(curve)
    found.update(steps)
    return found


def predict(spec, sizes, steps):
    """The model's reference current and the settling of each step in steps, in uA and ns, for one
    design under the specification's gate table, with the design's own references and load."""
    design = model.design_of(sizes, spec["gate_table"])
    try:
        vrefp, vrefn, load, _ = cells.conditions(sizes)
    except (KeyError, cells.SizeError) as error:
        raise CheckError(f"sizes: conditions: {error}")
    spec = dict(spec, vref=vrefp, vrefn=vrefn, load_pf=load * 1e12)
    condition = next(corner for corner in spec["corners"] if corner.name == CORNER)
    found = {"iref_ua": size.static_figures(spec, design, condition)["iref_ua"]}
    for start, end in steps:
        seconds = model.step(design, spec["gate_table"], condition, start, end, vrefp, load, vrefn=vrefn)
        if seconds is None:
            raise CheckError(f"the model's step {start} to {end} does not settle")
        found[(start, end)] = seconds * 1e9
    return found


def slowest(times, start):
    """The step from start into a code 16k+8 with the largest time in times (by step)."""
    return max((step for step in settle.INTO_MIDDLE if step[0] == start), key=lambda step: times[step])


def compare(simulated, predicted):
    """Rows of (figure, model, ngspice, ratio): the current, both full-scale steps, and for the steps
    from 0 and from 255 into the codes 16k+8 the slowest of each against the other's slowest, and the
    model on ngspice's slowest step."""
    measured = {step: simulated[f"settle_{step[0]}_to_{step[1]}_ns"] for step in settle.FULL_SCALE + settle.INTO_MIDDLE}
    rows = [("iref_ua", predicted["iref_ua"], simulated["iref_ua"])]
    for step in settle.FULL_SCALE:
        rows.append((f"settle_{step[0]}_to_{step[1]}_ns", predicted[step], measured[step]))
    for start in (0, 255):
        theirs, ours = slowest(measured, start), slowest(predicted, start)
        rows.append((f"slowest from {start}, ngspice's {theirs[0]} to {theirs[1]} against the model's "
                     f"{ours[0]} to {ours[1]} (ns)", predicted[ours], measured[theirs]))
        rows.append((f"settle_{theirs[0]}_to_{theirs[1]}_ns", predicted[theirs], measured[theirs]))
    return [(name, value, found, value / found) for name, value, found in rows]


def disagreements(rows):
    """The rows of compare whose ratio lies outside 1/LIMIT to LIMIT, as 'figure ratio'."""
    return [f"{name} {ratio:.3f}" for name, _, _, ratio in rows if not 1 / LIMIT <= ratio <= LIMIT]


def distance(figures, base):
    """The largest |ln(ratio)| between two designs' predicted figures."""
    return max(abs(math.log(figures[key] / base[key])) for key in base)


def farthest(spec, base, cases):
    """The path in cases whose design the model predicts farthest from the design of base, a sizes file."""
    steps = settle.FULL_SCALE + settle.INTO_MIDDLE
    reference = predict(spec, netlist.load(base), steps)
    return max(cases, key=lambda path: distance(predict(spec, netlist.load(path), steps), reference))


def designs_of(root, paths):
    """Each design's name, its sizes and a fresh folder with its netlists, from the sizes files given."""
    found = {}
    for path in paths:
        path = pathlib.Path(path)
        name = path.stem
        if name in found:
            raise CheckError(f"{path}: a second design named {name}")
        try:
            sizes = netlist.load(path)
            folder = root / "build" / "model-check" / name
            shutil.rmtree(folder, ignore_errors=True)
            netlist.write(path, folder / "netlist")
        except (netlist.NetlistError, cells.SizeError) as error:
            raise CheckError(f"{path}: {error}")
        found[name] = (sizes, folder)
    return found


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python -m prista.check", description="Compare the sizing model with ngspice at tt (make model-check).",
        epilog="Each design's netlists and runs go into build/model-check/NAME of the project; exit 0 when every "
               "ratio lies within 1/1.5 and 1.5.")
    parser.add_argument("spec", help="the specification, whose sizes file is the first design")
    parser.add_argument("sizes", nargs="*", help="sizes files of further designs under the same specification")
    parser.add_argument("--cases-only", action="store_true", help="leave out the design of the specification's sizes file")
    parser.add_argument("--farthest", action="store_true",
                        help="of the SIZES files, keep only the design whose predicted figures lie farthest from the "
                             "specification's design")
    args = parser.parse_args(argv)
    if (args.cases_only or args.farthest) and not args.sizes:
        parser.error(f"{'--cases-only' if args.cases_only else '--farthest'} needs a SIZES file")
    return args


def main(argv=None):
    args = arguments(argv)
    root = ROOT
    try:
        if not (root / CONFIG).is_file():
            raise CheckError(f"{root} holds no {CONFIG}, so it is not the project that this package belongs to")
        tools()
        spec = size.load(args.spec)
        cases = args.sizes
        if args.farthest:
            cases = [farthest(spec, spec["paths"]["sizes"], cases)]
            print(f"farthest from {spec['paths']['sizes']} by the model: {cases[0]}")
        designs = designs_of(root, ([] if args.cases_only else [spec["paths"]["sizes"]]) + cases)
        corner = next(corner for corner in spec["corners"] if corner.name == CORNER)
        simulated = simulate(root, {name: folder for name, (_, folder) in designs.items()}, corner)
        predicted = {name: predict(spec, sizes, settle.FULL_SCALE + settle.INTO_MIDDLE)
                     for name, (sizes, _) in designs.items()}
    except (CheckError, size.SpecError, model.ModelError, netlist.NetlistError, cells.SizeError) as error:
        print(f"model-check: cannot run: {error}", file=sys.stderr)
        return 1

    failed = []
    for name in designs:
        rows = compare(simulated[name], predicted[name])
        print(f"{name}")
        print(f"  {'figure':78s} {'model':>10s} {'ngspice':>10s} {'ratio':>7s}")
        for figure, value, measured, ratio in rows:
            print(f"  {figure:78s} {value:10.4g} {measured:10.4g} {ratio:7.3f}")
        failed += [f"{name}: {item}" for item in disagreements(rows)]
    if failed:
        print(f"model-check: model and ngspice disagree by more than {LIMIT}: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"model-check: every ratio within 1/{LIMIT} and {LIMIT}, on {len(designs)} designs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
