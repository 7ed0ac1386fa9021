"""Compare two runs of benches/settle.sp that differ only in their solver settings.

    python -m prista.converge CANDIDATE REFERENCE [--out FILE] [--tolerance NS] [--residual LSB]

Each argument is a folder holding the three tables that the bench writes. For every step the
comparison gives both settling times, their difference, and how far vout lies from its final
value at the end of the step's window in each run. It prints one line a step and the largest
difference, and writes the same as JSON with --out.

The candidate agrees with the reference when every step settles in both runs, the settling
times differ by at most the tolerance (1 ns unless given), and every step of the candidate ends
its window within the residual (0.01 LSB unless given) of its final value. The last line of the
output says whether it does; the exit status does not, since a run that disagrees is a finding
about the settings, not a failure of the comparison.
"""

import argparse
import json
import math
import pathlib
import sys

import numpy

from . import settle

TOLERANCE_NS = 1.0
RESIDUAL_LSB = 0.01
TIMES = ("candidate_ns", "reference_ns", "difference_ns")
RESIDUALS = ("candidate_residual_lsb", "reference_residual_lsb")


def residual_lsb(time, vout, end, final, lsb):
    return float(abs(numpy.interp(end, time, vout) - final) / lsb)


def step_figures(folder):
    """Settling time (ns, None when unsettled) and end-of-window residual (LSB) of every step of one
    run, its final values by code, and its LSB."""
    time, vout, iref, final, steps, lsb = settle.read_run(folder)
    found = {}
    for step in settle.STEPS_RUN:
        edge, end = steps[step]
        seconds = settle.settling_time(time, vout, edge, end, final[step[1]], lsb, abs(step[1] - step[0]))
        found[step] = (None if seconds is None else seconds * 1e9,
                       residual_lsb(time, vout, end, final[step[1]], lsb))
    return found, final, lsb


def compare(candidate, reference):
    """Rows of (step, candidate ns, reference ns, difference ns, candidate residual, reference residual),
    and the step with the largest difference in settling time.

    A step unsettled in either run has no difference; it counts as the largest, since an unsettled
    step cannot be compared.
    """
    rows = []
    worst, worst_key = None, -1.0
    for step in settle.STEPS_RUN:
        (t_c, r_c), (t_r, r_r) = candidate[step], reference[step]
        diff = None if t_c is None or t_r is None else t_c - t_r
        key = float("inf") if diff is None else abs(diff)
        if key > worst_key:
            worst, worst_key = step, key
        rows.append((step, t_c, t_r, diff, r_c, r_r))
    return rows, worst


def setting(folder):
    """The integration lines of the run's deck: its 'option method' line, if any, and its tran line."""
    deck = pathlib.Path(folder) / "run.sp"
    if not deck.is_file():
        raise settle.SettleError(f"{deck}: no such file")
    lines = [line.strip() for line in deck.read_text().splitlines()]
    method = [line for line in lines if line.startswith("option method")]
    tran = [line for line in lines if line.startswith("tran ")]
    if len(tran) != 1 or len(method) > 1:
        raise settle.SettleError(f"{deck}: not one tran line and at most one option method line")
    return "; ".join(method + tran)


def record(rows, worst, settings, shift):
    """The comparison as --out writes it."""
    table = [{"from": step[0], "to": step[1], "candidate_ns": t_c, "reference_ns": t_r,
              "difference_ns": diff, "candidate_residual_lsb": r_c, "reference_residual_lsb": r_r}
             for step, t_c, t_r, diff, r_c, r_r in rows]
    worst_row = next(row for row in rows if row[0] == worst)
    return {"generator": "python -m prista.converge", "candidate": settings[0], "reference": settings[1],
            "steps": table, "largest": {"from": worst[0], "to": worst[1], "difference_ns": worst_row[3]},
            "final_shift_lsb": shift}


def read_record(path):
    """A comparison that --out wrote, or SettleError for a file that is missing or not one."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise settle.SettleError(f"{path}: no such file")
    try:
        found = json.loads(path.read_text())
    except ValueError as error:
        raise settle.SettleError(f"{path}: not JSON: {error}")
    try:
        check_record(found)
    except settle.SettleError as error:
        raise settle.SettleError(f"{path}: {error}")
    return found


def number(value, name, optional=False):
    if value is None and optional:
        return
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise settle.SettleError(f"{name} is not a finite number: {value!r}")


def check_record(found):
    """SettleError unless found holds every step of the bench once, each with its two settling times
    (None when unsettled), their difference and two residuals of at least 0."""
    if not isinstance(found, dict) or not isinstance(found.get("steps"), list):
        raise settle.SettleError("no list of steps")
    seen = []
    for index, step in enumerate(found["steps"]):
        if not isinstance(step, dict):
            raise settle.SettleError(f"step {index} is not a table")
        missing = [key for key in ("from", "to") + TIMES + RESIDUALS if key not in step]
        if missing:
            raise settle.SettleError(f"step {index} has no {', '.join(missing)}")
        if not all(type(step[key]) is int for key in ("from", "to")):
            raise settle.SettleError(f"step {index} is not from one code to another: {step['from']!r}, {step['to']!r}")
        label = f"step {step['from']} to {step['to']}"
        for key in TIMES:
            number(step[key], f"{label}: {key}", optional=True)
        for key in RESIDUALS:
            number(step[key], f"{label}: {key}")
            if step[key] < 0:
                raise settle.SettleError(f"{label}: {key} is negative")
        seen.append((step["from"], step["to"]))
    if len(seen) != len(set(seen)) or set(seen) != set(settle.STEPS_RUN):
        raise settle.SettleError(f"the steps are not those of the bench, each once ({len(seen)} given)")


def disagreements(found, tolerance_ns=TOLERANCE_NS, residual_lsb=RESIDUAL_LSB):
    """The steps of a comparison record on which the candidate disagrees with the reference, as
    sentences: unsettled in either run, settling times more than tolerance_ns apart, or the
    candidate more than residual_lsb from its final value at the end of the window."""
    check_record(found)
    said = []
    for step in found["steps"]:
        label = f"step {step['from']} to {step['to']}"
        if step["difference_ns"] is None:
            said.append(f"{label} is unsettled")
        elif abs(step["difference_ns"]) > tolerance_ns:
            said.append(f"{label} differs by {step['difference_ns']:.2f} ns")
        if step["candidate_residual_lsb"] > residual_lsb:
            said.append(f"{label} ends {step['candidate_residual_lsb']:.4f} LSB from its final value")
    return said


def agrees(found, tolerance_ns=TOLERANCE_NS, residual_lsb=RESIDUAL_LSB):
    return not disagreements(found, tolerance_ns, residual_lsb)


def text(value, digits=2):
    return "unsettled" if value is None else f"{value:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prista.converge", description=__doc__.splitlines()[0])
    parser.add_argument("candidate")
    parser.add_argument("reference")
    parser.add_argument("--out")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_NS, help="ns")
    parser.add_argument("--residual", type=float, default=RESIDUAL_LSB, help="LSB")
    args = parser.parse_args(argv)
    if not (args.tolerance > 0 and args.residual > 0):
        parser.error("--tolerance and --residual must be above 0")
    try:
        candidate, final_c, lsb = step_figures(args.candidate)
        reference, final_r, lsb_r = step_figures(args.reference)
        settings = setting(args.candidate), setting(args.reference)
    except settle.SettleError as error:
        sys.exit(f"prista.converge: {error}")
    if abs(lsb - lsb_r) > 1e-9 * lsb:
        sys.exit(f"prista.converge: the runs have different references, LSB {lsb:.6g} and {lsb_r:.6g} V")
    rows, worst = compare(candidate, reference)
    shift = max(abs(final_c[code] - final_r[code]) for code in final_c if code in final_r) / lsb
    print("step        candidate (ns)  reference (ns)  difference (ns)  residual (LSB)")
    for step, t_c, t_r, diff, r_c, r_r in rows:
        print(f"{step[0]:>3} to {step[1]:<3}  {text(t_c):>14}  {text(t_r):>14}  {text(diff):>15}"
              f"  {r_c:.4f}, {r_r:.4f}")
    worst_row = next(row for row in rows if row[0] == worst)
    print(f"largest difference: step {worst[0]} to {worst[1]}, {text(worst_row[3])} ns")
    print(f"largest shift of a final value: {shift:.2e} LSB")
    print(f"candidate: {settings[0]}")
    print(f"reference: {settings[1]}")
    found = record(rows, worst, settings, shift)
    said = disagreements(found, args.tolerance, args.residual)
    within = f"within {args.tolerance:g} ns and {args.residual:g} LSB"
    if said:
        more = f"; and {len(said) - 4} more" if len(said) > 4 else ""
        print(f"does not agree {within}: {'; '.join(said[:4])}{more}")
    else:
        print(f"agrees {within} on every step")
    if args.out:
        with open(args.out, "w") as handle:
            json.dump(found, handle, indent=1)
            handle.write("\n")


if __name__ == "__main__":
    main()
