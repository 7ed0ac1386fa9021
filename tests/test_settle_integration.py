"""The settle bench's integration against a tighter run, from the records of prista.converge.

Each record in tests/cases compares one run of the tt deck of benches/settle.sp with a run of
the same deck by gear with a 0.5 ns step limit (dac8 on the schematic, settle bench integration).
The bench's own setting must be the one whose record agrees on every step.
"""

import json
import pathlib

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TOLERANCE_NS = 1.0
RESIDUAL_LSB = 0.01


def record(name):
    return json.loads((CASES / name).read_text())


def agrees(found):
    """Every step settled in both runs within TOLERANCE_NS, and every step from 255 ends within
    RESIDUAL_LSB of its final value."""
    for step in found["steps"]:
        if step["difference_ns"] is None or abs(step["difference_ns"]) > TOLERANCE_NS:
            return False
        if step["from"] == 255 and step["candidate_residual_lsb"] > RESIDUAL_LSB:
            return False
    return True


def bench_setting(root):
    lines = [line.strip() for line in (root / "benches" / "settle.sp").read_text().splitlines()]
    return "; ".join([line for line in lines if line.startswith("option method")] +
                     [line for line in lines if line.startswith("tran ")])


def test_bench_uses_the_setting_that_agrees(root):
    chosen = record("settle_integration_gear_2ns.json")
    assert chosen["candidate"] == bench_setting(root)
    assert chosen["reference"] == "option method=gear; tran 0.25n $&stop 0 0.5n"
    assert agrees(chosen)
    assert len(chosen["steps"]) == 36


@pytest.mark.parametrize("name", ["settle_integration_trap_2ns.json", "settle_integration_trap_0p25ns.json"])
def test_trapezoidal_records_disagree(name):
    # the bench's earlier trap with 2 ns (1.85 ns off on 255 to 248) and trap with 0.25 ns (9.44 ns)
    assert not agrees(record(name))


def test_unsettled_step_disagrees():
    found = record("settle_integration_gear_2ns.json")
    found["steps"][5]["difference_ns"] = None
    assert not agrees(found)


@pytest.mark.parametrize("difference, residual, holds", [(0.99, 0.0, True), (1.01, 0.0, False), (-1.01, 0.0, False),
                                                          (0.0, 0.0099, True), (0.0, 0.0101, False)])
def test_tolerance_near_its_limits(difference, residual, holds):
    found = record("settle_integration_gear_2ns.json")
    step = next(step for step in found["steps"] if step["from"] == 255)
    step["difference_ns"] = difference
    step["candidate_residual_lsb"] = residual
    for other in found["steps"]:
        if other is not step:
            other["difference_ns"], other["candidate_residual_lsb"] = 0.0, 0.0
    assert agrees(found) == holds
