import json
import math
import pathlib
import subprocess
import sys

import pytest

from prista import check, settle, size


ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def spec():
    return size.load(ROOT / "specs" / "dac8.toml")


def test_model_against_ngspice(root):
    # the static and settling benches at tt on the design of tests/cases/model_*.json that the model puts
    # farthest from dac8, two signoff sim runs; make model-check runs every case, and the committed design
    # runs in signoff's clean run of the fault halved_settling_rc
    cases = sorted(str(path) for path in (root / "tests" / "cases").glob("model_*.json"))
    done = subprocess.run([sys.executable, "-m", "prista.check", "specs/dac8.toml", *cases, "--cases-only", "--farthest"],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "by the model: tests/cases/model_r20k.json" in done.stdout.replace(str(root) + "/", "")
    assert "every ratio within 1/1.5 and 1.5, on 1 designs" in done.stdout
    assert len(cases) >= 4 and "dac8_sizes" not in done.stdout.splitlines()


@pytest.mark.parametrize("option", ["--cases-only", "--farthest"])
def test_option_needs_a_case(capsys, option):
    with pytest.raises(SystemExit) as stop:
        check.main(["specs/dac8.toml", option])
    assert stop.value.code == 2
    assert f"{option} needs a SIZES file" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("near.json", "far.json"), ("far.json", "near.json")])
def test_farthest_either_order(monkeypatch, order):
    # far has its 0 to 255 step at 2.0 times the base's and near its current at 1.5 times: ln 2 > ln 1.5
    base = {"iref_ua": 40.0, (0, 255): 100.0}
    figures = {"base.json": base, "near.json": dict(base, iref_ua=60.0), "far.json": {"iref_ua": 40.0, (0, 255): 200.0}}
    monkeypatch.setattr(check.netlist, "load", lambda path: path)
    monkeypatch.setattr(check, "predict", lambda spec, sizes, steps: figures[sizes])
    assert check.farthest({}, "base.json", list(order)) == "far.json"


@pytest.mark.parametrize("case, expected", [({"iref_ua": 20.0, "step": 100.0}, math.log(2)),
                                            ({"iref_ua": 40.0, "step": 50.0}, math.log(2)),
                                            ({"iref_ua": 40.0, "step": 100.0}, 0.0)])
def test_distance_is_symmetric_in_ratio(case, expected):
    # half and twice a figure lie equally far
    assert check.distance(case, {"iref_ua": 40.0, "step": 100.0}) == pytest.approx(expected)


def test_farthest_unreadable_case_fails(tmp_path, root):
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    done = subprocess.run([sys.executable, "-m", "prista.check", "specs/dac8.toml", str(bad), "--farthest"],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("model-check: cannot run:") and "bad.json" in done.stderr


def test_help_is_no_specification(tmp_path):
    done = subprocess.run([sys.executable, "-m", "prista.check", "--help"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    assert " ".join(done.stdout.split()).startswith("usage: python -m prista.check [-h] [--cases-only] [--farthest] spec [sizes ...]")
    assert list(tmp_path.iterdir()) == []


def test_runs_in_the_project_from_another_folder(tmp_path, root, monkeypatch):
    # the specification is found from the current folder, the designs are made in the project
    monkeypatch.chdir(tmp_path)
    seen = {}

    def designs_of(where, paths):
        seen.update(root=where, paths=paths)
        raise check.CheckError("stopped before the netlists")

    monkeypatch.setattr(check, "designs_of", designs_of)
    spec = pathlib.Path("spec") / "dac8.toml"
    spec.parent.mkdir()
    for name in ("dac8.toml", "gates.json"):
        (tmp_path / "spec" / name).write_text((root / "specs" / name).read_text())
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "dac8.limits.toml").write_text((root / "signoff" / "dac8.limits.toml").read_text())
    assert check.main([str(spec), "other.json"]) == 1
    assert seen == {"root": root, "paths": [spec.parent / "dac8_sizes.json", "other.json"]}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["signoff", "spec"]


# the comparison of make model-check, on made-up figures


def figures(model_times=None, ngspice_times=None):
    """ngspice figures and model figures with every ratio 1, unless changed by the caller."""
    simulated = {"iref_ua": 40.0}
    predicted = {"iref_ua": 40.0}
    for step in settle.FULL_SCALE + settle.INTO_MIDDLE:
        simulated[f"settle_{step[0]}_to_{step[1]}_ns"] = 100.0
        predicted[step] = 100.0
    for step, value in (ngspice_times or {}).items():
        simulated[f"settle_{step[0]}_to_{step[1]}_ns"] = value
    predicted.update(model_times or {})
    return simulated, predicted


def test_ratio_is_model_over_ngspice():
    # model 60 uA against ngspice 40 uA: 60 / 40 = 1.5, not 40 / 60 = 0.667
    simulated, predicted = figures()
    predicted["iref_ua"] = 60.0
    rows = check.compare(simulated, predicted)
    assert rows[0][0] == "iref_ua"
    assert rows[0][3] == pytest.approx(1.5)


@pytest.mark.parametrize("ratio, agrees", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_ratio_near_limit(ratio, agrees):
    simulated, predicted = figures()
    predicted[(255, 0)] = 100.0 * ratio
    failed = check.disagreements(check.compare(simulated, predicted))
    assert failed == ([] if agrees else [f"settle_255_to_0_ns {ratio:.3f}"])


@pytest.mark.parametrize("start, first, second", [(0, (0, 216), (0, 24)), (0, (0, 24), (0, 216)),
                                                  (255, (255, 8), (255, 136)), (255, (255, 136), (255, 8))])
def test_slowest_either_order(start, first, second):
    # the model's slowest step from start is set against ngspice's slowest from start, whichever
    # step each is; ngspice's slowest is second, at 600 ns, the model's first, at 700 ns
    simulated, predicted = figures(model_times={first: 700.0, second: 500.0}, ngspice_times={second: 600.0})
    rows = check.compare(simulated, predicted)
    name, value, measured, _ = next(row for row in rows if row[0].startswith(f"slowest from {start},"))
    assert f"ngspice's {second[0]} to {second[1]} against the model's {first[0]} to {first[1]}" in name
    assert (value, measured) == (700.0, 600.0)
    # and the model on ngspice's slowest step: 500 against 600
    same = next(row for row in rows if row[0] == f"settle_{second[0]}_to_{second[1]}_ns")
    assert (same[1], same[2]) == (500.0, 600.0)


def test_slowest_from_255_alone_disagrees():
    # every step from 0 agrees; the model has 255 to 136 at 1323 / 3.5 = 378 ns against ngspice's 1323 ns
    simulated, predicted = figures(model_times={(255, 136): 378.0}, ngspice_times={(255, 136): 1323.0})
    failed = check.disagreements(check.compare(simulated, predicted))
    assert failed and all("136" in item for item in failed)


def test_design_uses_its_own_references(root, spec):
    # the same sizes with vrefp 1.0 V instead of 1.2 V draw 1.0 / 1.2 of the current
    sizes = json.loads((root / "specs" / "dac8_sizes.json").read_text())
    full = check.predict(spec, sizes, [])["iref_ua"]
    sizes["conditions"]["vrefp"] = 1.0
    assert check.predict(spec, sizes, [])["iref_ua"] == pytest.approx(full / 1.2, rel=1e-9)


def test_design_without_conditions_refused(root, spec):
    sizes = json.loads((root / "specs" / "dac8_sizes.json").read_text())
    del sizes["conditions"]
    with pytest.raises(check.CheckError, match="conditions"):
        check.predict(spec, sizes, [])


def test_two_designs_of_one_name_refused(tmp_path, root, spec):
    path = root / "specs" / "dac8_sizes.json"
    with pytest.raises(check.CheckError, match="a second design named dac8_sizes"):
        check.designs_of(tmp_path, [path, path])


def test_unreadable_results_fail(tmp_path):
    static_dat = tmp_path / "static" / "spec" / "static" / check.CORNER / "static.dat"
    static_dat.parent.mkdir(parents=True)
    static_dat.write_text(" codes vout_v iref_a\n 0 0.001 nan\n")
    with pytest.raises(check.CheckError, match="ngspice results unreadable"):
        check.read_results(tmp_path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(check.CheckError, match="0 static runs at tt"):
        check.read_results(tmp_path)


def test_missing_settle_results_fail(tmp_path):
    (tmp_path / "static" / "spec" / "static" / "tt_temp_27_vdd_1.8").mkdir(parents=True)
    with pytest.raises(check.CheckError, match="no such file"):
        check.read_results(tmp_path)
