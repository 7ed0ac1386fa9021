import csv
import json
import subprocess
import sys

import pytest

RUNS = {
    "ron_corners": ("ron", ["tt", "ss", "ss_rlow", "ff"]),
    "ron_at": ("ron", ["ss_rlow temp=27.0 vdd=1.62", "ss_rlow temp=-40.0 vdd=1.62"]),
    "ron_cold": ("ron", ["ss_rlow temp=-40.0"]),
    "cap_corners": ("cap", ["tt", "ss", "ss_rlow", "ff"]),
}
KEYS = {"tt": "tt", "ss": "ss", "ss_rlow": "ss_rlow", "ff": "ff", "ss_rlow temp=27.0 vdd=1.62": "ss_rlow_1v62_27",
        "ss_rlow temp=-40.0 vdd=1.62": "ss_rlow_1v62_m40", "ss_rlow temp=-40.0": "ss_rlow_m40"}
KINDS = {"ron": {"": "ron_ohm"}, "cap": {"coff_": "c_off_f", "con_": "c_on_f"}}
GATES = {"wide": "tgate", "narrow": "tgate_out"}


def value(quantity, gate, run, tap):
    scale = {"ron_ohm": 100.0, "c_off_f": 1e-15, "c_on_f": 3e-15}[quantity]
    return scale * (1 + tap + 20 * list(KEYS.values()).index(run)) * (2 if gate == "tgate_out" else 1)


def write_set(folder, change=None):
    """The four folders of the real runs; change(row, where, value) may alter or drop (None) a row."""
    folders = []
    for name, (bench, runs) in RUNS.items():
        (folder / name / "spec").mkdir(parents=True)
        lines = [["row", "where", "value", "unit", "netlist"]]
        for kind, quantity in KINDS[bench].items():
            for gate in GATES:
                for where in runs:
                    for tap in range(49):
                        row = f"{bench}.{gate}_{kind}tap{tap}"
                        text = repr(value(quantity, GATES[gate], KEYS[where], tap))
                        text = change(row, where, text) if change else text
                        if text is not None:
                            lines.append([row, where, text, "ohm" if bench == "ron" else "F", "schematic"])
        with open(folder / name / "spec" / "values.csv", "w", newline="") as stream:
            csv.writer(stream).writerows(lines)
        folders.append(folder / name)
    return folders


def run(out, folders, root):
    sizes = root / "tests" / "cases" / "dac8_first_point.json"
    return subprocess.run([sys.executable, "-m", "prista.devices", str(out), str(sizes), *map(str, folders)],
                          cwd=root, capture_output=True, text=True)


def test_tables(tmp_path, root):
    sizes = json.loads((root / "tests" / "cases" / "dac8_first_point.json").read_text())
    out = tmp_path / "gates.json"
    done = run(out, write_set(tmp_path), root)
    assert done.returncode == 0, done.stderr
    found = json.loads(out.read_text())
    assert found["generator"].startswith("prista.devices, from signoff sim")
    assert found["taps_v"] == [round(0.025 * tap, 3) for tap in range(49)]
    assert found["taps_v"][-1] == 1.2
    for gate in GATES.values():
        entry = found["gates"][gate]
        assert [entry[key] for key in ("nfet_w", "nfet_nf", "pfet_w", "pfet_nf")] == \
            [sizes[gate][key] for key in ("wn", "nfn", "wp", "nfp")]
        assert list(entry["ron_ohm"]) == list(KEYS.values())
        assert list(entry["c_off_f"]) == list(entry["c_on_f"]) == ["tt", "ss", "ss_rlow", "ff"]
        for quantity in ("ron_ohm", "c_off_f", "c_on_f"):
            for key, numbers in entry[quantity].items():
                assert numbers == [value(quantity, gate, key, tap) for tap in range(49)]


@pytest.mark.parametrize("change, words", [
    (lambda row, where, text: None if (row, where) == ("ron.narrow_tap16", "ss_rlow temp=-40.0") else text,
     "ron_ohm of tgate_out at ss_rlow_m40: no figure for taps 16"),
    (lambda row, where, text: "1.2.3" if row == "cap.wide_con_tap4" else text, "not a positive finite number"),
    (lambda row, where, text: "-" + text if row == "cap.narrow_coff_tap0" else text, "not a positive finite number"),
    (lambda row, where, text: "nan" if row == "ron.wide_tap9" else text, "not a positive finite number"),
])
def test_bad_figure_writes_nothing(tmp_path, root, change, words):
    out = tmp_path / "gates.json"
    done = run(out, write_set(tmp_path, change), root)
    assert done.returncode != 0
    assert words in done.stderr
    assert not out.exists()


def test_missing_folder_writes_nothing(tmp_path, root):
    out = tmp_path / "gates.json"
    folders = write_set(tmp_path)
    done = run(out, folders[:3], root)
    assert done.returncode != 0 and "c_off_f of tgate at tt: no figure" in done.stderr
    done = run(out, folders[:2] + [tmp_path / "nowhere"] + folders[3:], root)
    assert done.returncode != 0 and "nowhere: no such folder" in done.stderr
    (folders[2] / "spec" / "values.csv").unlink()
    done = run(out, folders, root)
    assert done.returncode != 0 and "values.csv: no such file" in done.stderr
    assert not out.exists()


def test_probe_rows_are_the_generated_ones(root):
    done = subprocess.run([sys.executable, "-m", "prista.devices", "--rows"], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.count("\n") == 294
    assert done.stdout in (root / "signoff" / "probes.toml").read_text()
