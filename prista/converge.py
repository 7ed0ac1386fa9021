"""Compare two runs of benches/settle.sp that differ only in their solver settings.

    python -m prista.converge CANDIDATE REFERENCE [--out FILE]

Each argument is a folder holding the three tables that the bench writes. For every step the
comparison gives both settling times, their difference, and how far vout lies from its final
value at the end of the step's window in each run. It prints one line a step and the largest
difference, and writes the same as JSON with --out. It judges nothing: the bench's settings are
chosen from its figures and the choice is stated in the results page.
"""

import argparse
import json
import pathlib
import sys

import numpy

from . import settle


def residual_lsb(time, vout, end, final, lsb):
    return float(abs(numpy.interp(end, time, vout) - final) / lsb)


def step_figures(folder):
    """Settling time (ns, None when unsettled) and end-of-window residual (LSB) of every step of one
    run, its final values by code, and its LSB."""
    time, vout, iref, final, steps, lsb = settle.read_run(folder)
    found = {}
    for step in settle.STEPS_RUN:
        edge, end = steps[step]
        seconds = settle.settling_time(time, vout, edge, end, final[step[1]], lsb)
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


def text(value, digits=2):
    return "unsettled" if value is None else f"{value:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prista.converge", description=__doc__.splitlines()[0])
    parser.add_argument("candidate")
    parser.add_argument("reference")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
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
    if args.out:
        table = [{"from": step[0], "to": step[1], "candidate_ns": t_c, "reference_ns": t_r,
                  "difference_ns": diff, "candidate_residual_lsb": r_c, "reference_residual_lsb": r_r}
                 for step, t_c, t_r, diff, r_c, r_r in rows]
        with open(args.out, "w") as handle:
            json.dump({"generator": "python -m prista.converge", "candidate": settings[0], "reference": settings[1],
                       "steps": table,
                       "largest": {"from": worst[0], "to": worst[1], "difference_ns": worst_row[3]},
                       "final_shift_lsb": shift}, handle, indent=1)
            handle.write("\n")


if __name__ == "__main__":
    main()
