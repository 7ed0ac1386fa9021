"""Transmission gate tables for the sizing model, from the spec/values.csv of signoff sim runs."""

import csv
import json
import math
import pathlib
import re
import sys

from . import files

GENERATOR = "prista.devices, from signoff sim of benches/ron.sp and benches/cap.sp (signoff/probes.toml); do not edit"
TAPS = 49
TAP_STEP = 0.025
# the highest vrefp that the gate tables cover, in V
MAX_VREF = round((TAPS - 1) * TAP_STEP, 3)
GATES = {"wide": "tgate", "narrow": "tgate_out"}
QUANTITIES = {"": "ron_ohm", "coff_": "c_off_f", "con_": "c_on_f"}
RON_RUNS = ["tt", "ss", "ss_rlow", "ff", "ss_rlow_1v62_27", "ss_rlow_1v62_m40", "ss_rlow_m40"]
CAP_RUNS = ["tt", "ss", "ss_rlow", "ff"]
RUNS = {"ron_ohm": RON_RUNS, "c_off_f": CAP_RUNS, "c_on_f": CAP_RUNS}
HEADER = ["row", "where", "value", "unit", "netlist"]
ROW = re.compile(r"(ron|cap)\.(wide|narrow)_(coff_|con_|)tap(\d+)")
CORNER = re.compile(r"[a-z]\w*")
CONDITION = re.compile(r"(vdd|temp)=(-?\d+(?:\.\d+)?)")


class DevicesError(Exception):
    pass


def run_key(where):
    """Key of a run from the where column: 'ss_rlow temp=-40.0 vdd=1.62' gives ss_rlow_1v62_m40."""
    corner, *changes = where.split()
    if not CORNER.fullmatch(corner):
        raise DevicesError(f"cannot read the run {where!r}")
    conditions = {}
    for change in changes:
        match = CONDITION.fullmatch(change)
        if not match or match[1] in conditions:
            raise DevicesError(f"cannot read the run {where!r}: only vdd and temp, once each, are known")
        conditions[match[1]] = float(match[2])
    key = corner
    if "vdd" in conditions:
        key += "_" + f"{conditions['vdd']:g}".replace(".", "v")
    if "temp" in conditions:
        key += "_" + f"{conditions['temp']:g}".replace("-", "m")
    return key


def read_values(folder):
    """{(quantity, gate, run, tap): value} of the ron and cap rows in one folder's spec/values.csv."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not pathlib.Path(folder).is_dir():
        raise DevicesError(f"{folder}: no such folder")
    if not path.is_file():
        raise DevicesError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DevicesError(f"{path}: first line is not the header {','.join(HEADER)}")

    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise DevicesError(f"{path}: line {number} does not have {len(HEADER)} fields")
        name, where, text = line[:3]
        match = ROW.fullmatch(name)
        if not match:
            continue
        bench, gate, kind, tap = match.groups()
        if (bench == "ron") != (kind == "") or int(tap) >= TAPS:
            raise DevicesError(f"{path}: line {number}: unknown row {name}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise DevicesError(f"{path}: line {number}: {name} at {where} is {text!r}, not a positive finite number")
        key = (QUANTITIES[kind], GATES[gate], run_key(where), int(tap))
        if key in found:
            raise DevicesError(f"{path}: line {number}: {name} at {where} is given twice")
        found[key] = value
    return found


def tables(folders, sizes_path):
    """The gate tables from the runs in folders, with the gates' widths from the sizes file that the
    probes' netlists were written from."""
    found = {}
    for folder in folders:
        for key, value in read_values(folder).items():
            if key in found:
                raise DevicesError(f"{folder}: {key[0]} of {key[1]} at {key[2]} tap {key[3]} is also in an earlier folder")
            found[key] = value

    try:
        sizes = json.loads(pathlib.Path(sizes_path).read_text())
        widths = {gate: sizes[gate] for gate in GATES.values()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DevicesError(f"{sizes_path}: not a sizes file with both gates ({error.__class__.__name__})")
    gates = {}
    for gate in GATES.values():
        size = widths[gate]
        entry = {"nfet_w": size["wn"], "nfet_nf": size["nfn"], "pfet_w": size["wp"], "pfet_nf": size["nfp"]}
        for quantity, runs in RUNS.items():
            extra = sorted({key[2] for key in found if key[:2] == (quantity, gate)} - set(runs))
            if extra:
                raise DevicesError(f"{quantity} of {gate}: unexpected runs {', '.join(extra)}; known are {', '.join(runs)}")
            entry[quantity] = {}
            for run in runs:
                missing = [tap for tap in range(TAPS) if (quantity, gate, run, tap) not in found]
                if missing:
                    raise DevicesError(f"{quantity} of {gate} at {run}: no figure for taps {', '.join(map(str, missing))}")
                entry[quantity][run] = [found[quantity, gate, run, tap] for tap in range(TAPS)]
        gates[gate] = entry
    return {"generator": GENERATOR, "taps_v": [round(TAP_STEP * tap, 3) for tap in range(TAPS)], "gates": gates}


def dumps(document):
    """JSON with two-space indents, each list of numbers on one line."""
    text = json.dumps(document, indent=2)
    return re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + re.sub(r",\s+", ", ", match[1]) + "]", text) + "\n"


def rows():
    """The stretch rows of signoff/probes.toml, one for each figure that the two probes print."""
    lines = []
    for bench, kinds in (("ron", [""]), ("cap", ["coff_", "con_"])):
        unit = "ohm" if bench == "ron" else "F"
        for gate in GATES:
            for kind in kinds:
                for tap in range(TAPS):
                    name = f"{bench}.{gate}_{kind}tap{tap}"
                    lines.append(f'  {{name = "{name}", figure = "{name}", unit = "{unit}", stretch = true}},')
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--rows"]:
        print(rows(), end="")
        return
    if len(argv) < 3:
        sys.exit("usage: python -m prista.devices OUT_JSON SIZES FOLDER...")
    out, sizes, folders = pathlib.Path(argv[0]), argv[1], argv[2:]
    if not out.parent.is_dir():
        sys.exit(f"prista.devices: {out.parent}: no such folder")
    try:
        text = dumps(tables(folders, sizes))
    except DevicesError as error:
        sys.exit(f"prista.devices: {error}; nothing written")
    files.write_all([(out, text)])
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
