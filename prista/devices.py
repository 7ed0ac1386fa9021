"""Transmission gate tables for the sizing model, from the spec/values.csv of signoff sim runs."""

import csv
import json
import math
import os
import pathlib
import re
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZES = ROOT / "specs" / "dac8_sizes.json"

GENERATOR = "prista.devices, from signoff sim of benches/ron.sp and benches/cap.sp (signoff/probes.toml); do not edit"
TAPS = 17
TAP_STEP = 0.075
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


def tables(folders):
    found = {}
    for folder in folders:
        for key, value in read_values(folder).items():
            if key in found:
                raise DevicesError(f"{folder}: {key[0]} of {key[1]} at {key[2]} tap {key[3]} is also in an earlier folder")
            found[key] = value

    sizes = json.loads(SIZES.read_text())
    gates = {}
    for gate in GATES.values():
        size = sizes[gate]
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


def write(path, text):
    """Whole file or nothing: a temporary file in the same folder, renamed over the target."""
    path = pathlib.Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        sys.exit("usage: python -m prista.devices OUT_JSON FOLDER...")
    out, folders = pathlib.Path(argv[0]), argv[1:]
    if not out.parent.is_dir():
        sys.exit(f"prista.devices: {out.parent}: no such folder")
    try:
        text = dumps(tables(folders))
    except DevicesError as error:
        sys.exit(f"prista.devices: {error}; nothing written")
    write(out, text)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
