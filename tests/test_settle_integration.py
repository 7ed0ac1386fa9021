"""The settle bench's integration against a tighter run, from the records of prista.converge.

Each record in tests/cases compares one run of the tt deck of benches/settle.sp with a run of
the same deck by gear with a 0.5 ns step limit (dac8 on the schematic, settle bench integration).
The bench's own setting must be the one whose record agrees on every step, as prista.converge
judges it.
"""

import json
import pathlib

import pytest

from prista import converge, settle

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def record(name):
    return converge.read_record(CASES / name)


def bench_setting(root):
    lines = [line.strip() for line in (root / "benches" / "settle.sp").read_text().splitlines()]
    return "; ".join([line for line in lines if line.startswith("option method")] +
                     [line for line in lines if line.startswith("tran ")])


def test_bench_uses_the_setting_that_agrees(root):
    chosen = record("settle_integration_gear_2ns.json")
    assert chosen["candidate"] == bench_setting(root)
    assert chosen["reference"] == "option method=gear; tran 0.25n $&stop 0 0.5n"
    assert converge.agrees(chosen)
    assert len(chosen["steps"]) == 36


@pytest.mark.parametrize("name, words", [("settle_integration_trap_2ns.json", "step 255 to 248 differs by -1.85 ns"),
                                         ("settle_integration_trap_0p25ns.json", "step 255 to 248 differs by -9.44 ns")])
def test_trapezoidal_records_disagree(name, words):
    # the bench's earlier trap with 2 ns (1.85 ns off on 255 to 248) and trap with 0.25 ns (9.44 ns)
    found = record(name)
    assert not converge.agrees(found)
    assert words in converge.disagreements(found)


def test_unsettled_step_disagrees():
    found = record("settle_integration_gear_2ns.json")
    step = next(step for step in found["steps"] if (step["from"], step["to"]) == (0, 40))
    step["candidate_ns"], step["difference_ns"] = None, None
    assert converge.disagreements(found) == ["step 0 to 40 is unsettled"]


def with_one_step(start, difference, residual):
    """The chosen record with every step in exact agreement but one."""
    found = record("settle_integration_gear_2ns.json")
    for step in found["steps"]:
        step["difference_ns"], step["candidate_residual_lsb"] = 0.0, 0.0
    step = next(step for step in found["steps"] if step["from"] == start)
    step["difference_ns"], step["candidate_residual_lsb"] = difference, residual
    return found


@pytest.mark.parametrize("start", [0, 255])
@pytest.mark.parametrize("difference, residual, holds", [(0.99, 0.0, True), (-0.99, 0.0, True),
                                                          (1.01, 0.0, False), (-1.01, 0.0, False),
                                                          (0.0, 0.0099, True), (0.0, 0.0101, False)])
def test_tolerance_near_its_limits(start, difference, residual, holds):
    assert converge.agrees(with_one_step(start, difference, residual)) == holds


@pytest.mark.parametrize("difference, residual, holds", [(0.49, 0.0019, True), (-0.51, 0.0, False), (0.0, 0.0021, False)])
def test_tolerance_given(difference, residual, holds):
    found = with_one_step(255, difference, residual)
    assert converge.agrees(found, tolerance_ns=0.5, residual_lsb=0.002) == holds


def test_missing_record_fails(tmp_path):
    with pytest.raises(settle.SettleError, match="no such file"):
        converge.read_record(tmp_path / "nothing.json")


def garble(found, how):
    steps = found["steps"]
    if how == "not JSON":
        return "{\"steps\": ["
    if how == "no steps":
        del found["steps"]
    elif how == "a step dropped":
        steps.pop(3)
    elif how == "a step twice":
        steps[3] = dict(steps[4])
    elif how == "a key dropped":
        del steps[3]["candidate_residual_lsb"]
    elif how == "a word for a number":
        steps[3]["difference_ns"] = "small"
    elif how == "a residual below 0":
        steps[3]["candidate_residual_lsb"] = -0.001
    elif how == "a code as text":
        steps[3]["from"] = "0"
    return json.dumps(found)


@pytest.mark.parametrize("how, words", [("not JSON", "not JSON"), ("no steps", "no list of steps"),
                                        ("a step dropped", "35 given"), ("a step twice", "each once"),
                                        ("a key dropped", "has no candidate_residual_lsb"),
                                        ("a word for a number", "not a finite number"),
                                        ("a residual below 0", "is negative"),
                                        ("a code as text", "not from one code to another")])
def test_garbled_record_fails(tmp_path, how, words):
    path = tmp_path / "record.json"
    path.write_text(garble(json.loads((CASES / "settle_integration_gear_2ns.json").read_text()), how))
    with pytest.raises(settle.SettleError, match=words):
        converge.read_record(path)
