import subprocess

import pytest

from prista import check, settle


def test_model_against_ngspice(root):
    # about two minutes: the static and settling benches at tt on the committed netlists
    done = subprocess.run(["make", "-s", "model-check"], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "every ratio within 1/1.5 and 1.5" in done.stdout


# the comparison of make model-check, on made-up figures


def figures(slowest=(0, 216), model_times=None):
    """ngspice figures and model figures with every ratio 1, unless changed by the caller."""
    simulated = {"iref_ua": 40.0, "worst_settle_ns": 600.0,
                 "worst_settle_from_code": slowest[0], "worst_settle_to_code": slowest[1]}
    predicted = {"iref_ua": 40.0}
    for step in settle.FULL_SCALE + settle.INTO_MIDDLE:
        simulated[f"settle_{step[0]}_to_{step[1]}_ns"] = 100.0
        predicted[step] = 100.0
    simulated[f"settle_{slowest[0]}_to_{slowest[1]}_ns"] = 600.0
    predicted[slowest] = 600.0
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


@pytest.mark.parametrize("first, second, slowest", [(700.0, 500.0, (0, 216)), (500.0, 700.0, (255, 24))])
def test_model_slowest_either_order(first, second, slowest):
    # the model's slowest step into a code 16k+8 is set against ngspice's worst, whichever step it is
    simulated, predicted = figures(model_times={(0, 216): first, (255, 24): second})
    rows = check.compare(simulated, predicted)
    name, value, measured, _ = rows[3]
    assert f"the model's {slowest[0]} to {slowest[1]}" in name
    assert (value, measured) == (700.0, 600.0)


def test_unreadable_results_fail(tmp_path):
    static_dat = tmp_path / "static" / "spec" / "static" / check.CORNER / "static.dat"
    static_dat.parent.mkdir(parents=True)
    static_dat.write_text(" codes vout_v iref_a\n 0 0.001 nan\n")
    with pytest.raises(check.CheckError, match="ngspice results unreadable"):
        check.read_results(tmp_path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(check.CheckError, match="no such file"):
        check.read_results(tmp_path)
