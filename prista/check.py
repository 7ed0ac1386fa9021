"""make model-check: the sizing model against ngspice on the committed dac8 netlist at tt."""

import json
import pathlib
import shutil
import subprocess
import sys

from . import model, settle, size, static

LIMIT = 1.5
CORNER = "tt"


class CheckError(Exception):
    pass


def simulate(root, folder):
    """Static and settling benches at tt on the schematic, side by side, one ngspice thread each."""
    runs = {}
    for bench in ("static", "settle"):
        out = folder / bench
        shutil.rmtree(out, ignore_errors=True)
        command = ["signoff", "sim", "signoff/dac8.toml", bench, "--corner", CORNER, "--schematic",
                   "--samples", "0", "--out", str(out)]
        log = open(folder / f"{bench}.out", "w")
        runs[bench] = (subprocess.Popen(command, cwd=root, stdout=log, stderr=subprocess.STDOUT), log)
    # signoff sim also exits 1 when a row misses, so the run is judged by the data it left
    for bench, (process, log) in runs.items():
        process.wait()
        log.close()
        if "Not a sign-off" not in pathlib.Path(log.name).read_text():
            raise CheckError(f"signoff sim of {bench} exited with {process.returncode}; see {log.name}")
    return read_results(folder)


def read_results(folder):
    """Static and settling figures from the folders that simulate wrote, or CheckError."""
    try:
        curve = static.figures(*static.read_curve(folder / "static" / "spec" / "static" / CORNER / "static.dat"))
        steps = settle.figures(*settle.read_run(folder / "settle" / "spec" / "settle" / CORNER))
    except (static.CurveError, settle.SettleError) as error:
        raise CheckError(f"ngspice results unreadable: {error}")
    return curve, steps


def predict(root, spec_path, steps):
    """The model's reference current and the settling of each step in steps, in uA and ns."""
    spec = size.load(spec_path, root)
    sizes = json.loads((root / spec["sizes"]).read_text())
    design = model.design_of(sizes, spec["gate_table"])
    condition = next(corner for corner in spec["corners"] if corner.name == CORNER)
    load = spec["load_pf"] * 1e-12
    found = {"iref_ua": size.static_figures(spec, design, condition)["iref_ua"]}
    for start, end in steps:
        seconds = model.step(design, spec["gate_table"], condition, start, end, spec["vref"], load)
        if seconds is None:
            raise CheckError(f"the model's step {start} to {end} does not settle")
        found[(start, end)] = seconds * 1e9
    return found


def compare(simulated, predicted):
    """Rows of (figure, model, ngspice, ratio), for the current, both full-scale steps and the slowest step."""
    slowest = (int(simulated["worst_settle_from_code"]), int(simulated["worst_settle_to_code"]))
    model_slowest = max(settle.INTO_MIDDLE, key=lambda step: predicted[step])
    rows = [("iref_ua", predicted["iref_ua"], simulated["iref_ua"])]
    for step in settle.FULL_SCALE:
        rows.append((f"settle_{step[0]}_to_{step[1]}_ns", predicted[step], simulated[f"settle_{step[0]}_to_{step[1]}_ns"]))
    rows.append((f"slowest 16k+8, ngspice's {slowest[0]} to {slowest[1]} against the model's "
                 f"{model_slowest[0]} to {model_slowest[1]} (ns)", predicted[model_slowest], simulated["worst_settle_ns"]))
    rows.append((f"settle_{slowest[0]}_to_{slowest[1]}_ns", predicted[slowest], simulated[f"settle_{slowest[0]}_to_{slowest[1]}_ns"]))
    return [(name, value, measured, value / measured) for name, value, measured in rows]


def disagreements(rows):
    """The rows of compare whose ratio lies outside 1/LIMIT to LIMIT, as 'figure ratio'."""
    return [f"{name} {ratio:.3f}" for name, _, _, ratio in rows if not 1 / LIMIT <= ratio <= LIMIT]


def main(argv=None):
    args = argv if argv is not None else sys.argv[1:]
    root = pathlib.Path.cwd()
    spec_path = args[0] if args else "specs/dac8.toml"
    folder = root / "build" / "model-check"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        simulated, steps = simulate(root, folder)
        simulated.update(steps)
        predicted = predict(root, spec_path, settle.FULL_SCALE + settle.INTO_MIDDLE)
    except (CheckError, size.SpecError, model.ModelError) as error:
        print(f"model-check: cannot run: {error}", file=sys.stderr)
        return 1

    rows = compare(simulated, predicted)
    print(f"{'figure':70s} {'model':>10s} {'ngspice':>10s} {'ratio':>7s}")
    for name, value, measured, ratio in rows:
        print(f"{name:70s} {value:10.4g} {measured:10.4g} {ratio:7.3f}")
    failed = disagreements(rows)
    if failed:
        print(f"model-check: model and ngspice disagree by more than {LIMIT}: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"model-check: every ratio within 1/{LIMIT} and {LIMIT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
