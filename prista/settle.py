"""Settling figures of dac8 from the transient that benches/settle.sp writes.

A step's settling time runs from the 50 % point of its code edge to the last exit from its
final value ± 0.5 LSB, the final value being that code's operating point and the LSB
(vrefp - vrefn) / 256 of the run's conditions.dat. The current out of vrefp and the excursion
of vout are taken over the same window.

A step that lies within the band at its edge and never leaves it settles in 0 ns. The steps 127 to
128 and back span one code and do so where the two outputs lie less than 0.5 LSB apart, as with a
DNL below -0.5 LSB. Every other step measured here spans 7 codes or more, so one that never leaves
the band did not follow its codes, and the run fails.

With --full-scale the run holds the two full-scale steps alone (benches/fullscale.sp), and only
their figures are printed.

A step still outside the band at the end of its window has no figure: it is named on stderr, and
so are the figures that need it (fs_settle_ns for a full-scale step, worst_settle_ns for a step
into a code 16k+8), which are not printed. Every other figure of the run is printed.
"""

import math
import os
import pathlib
import sys

import numpy

from . import tables

CODES = 256
FULL_SCALE = [(0, 255), (255, 0)]
INTO_MIDDLE = [(start, 16 * k + 8) for start in (0, 255) for k in range(16)]
MID_SCALE = [(127, 128), (128, 127)]
STEPS_RUN = FULL_SCALE + INTO_MIDDLE + MID_SCALE
TRANSITIONS = FULL_SCALE + MID_SCALE
GUARD = 10e-9

WAVE = ("settle_wave.dat", ["time", "v(vout)", "i(vrefp)"])
FINAL = ("settle_final.dat", ["final_codes", "final_v"])
STEPS = ("settle_steps.dat", ["edge_s", "end_s", "from_code", "to_code"])


class SettleError(Exception):
    pass


def read_table(folder, table):
    name, header = table
    path = pathlib.Path(folder) / name
    values = tables.read(path, header, SettleError)
    if not len(values):
        raise SettleError(f"{path}: header only")
    return path, values


def whole_codes(path, column, label):
    if not numpy.all((column == numpy.round(column)) & (column >= 0) & (column <= 255)):
        raise SettleError(f"{path}: a {label} is not a code from 0 to 255")
    return [int(code) for code in column]


def read_run(folder, run=STEPS_RUN):
    """Waveform, final value by code, edge and window end by step, and the LSB, from one run's folder."""
    folder = pathlib.Path(folder)
    vrefp, vrefn = tables.conditions(folder, SettleError)
    path, wave = read_table(folder, WAVE)
    time, vout, iref = wave[:, 0], wave[:, 1], -wave[:, 2]
    if not numpy.all(numpy.diff(time) > 0):
        raise SettleError(f"{path}: time does not rise on every row")

    path, table = read_table(folder, FINAL)
    codes = whole_codes(path, table[:, 0], "final code")
    if len(set(codes)) != len(codes):
        raise SettleError(f"{path}: a code is given twice")
    final = dict(zip(codes, table[:, 1]))
    needed = sorted({code for step in run for code in step} - set(final))
    if needed:
        raise SettleError(f"{path}: no final value for codes {needed}")

    path, table = read_table(folder, STEPS)
    starts = whole_codes(path, table[:, 2], "start code")
    ends = whole_codes(path, table[:, 3], "final code")
    steps = {}
    for (edge, end), step in zip(table[:, :2], zip(starts, ends)):
        if step in run:
            if step in steps:
                raise SettleError(f"{path}: step {step[0]} to {step[1]} is run twice")
            if not time[0] <= edge < end <= time[-1]:
                raise SettleError(f"{path}: the window of step {step[0]} to {step[1]} is not inside the waveform")
            steps[step] = (edge, end)
    missing = [f"{start} to {code}" for start, code in run if (start, code) not in steps]
    if missing:
        raise SettleError(f"{path}: steps not run: {', '.join(missing[:6])}")
    return time, vout, iref, final, steps, (vrefp - vrefn) / CODES


def settling_time(time, vout, edge, end, final, lsb, codes):
    """Seconds from the edge to the last exit from final ± lsb / 2, or None if the window ends outside the band.

    codes is the number of codes that the step spans. A step of one code that stays within the band
    from its edge on settles in 0 s; a longer one raises SettleError.
    """
    band = lsb / 2
    inside = (time > edge) & (time <= end)
    t = numpy.concatenate([[edge], time[inside]])
    v = numpy.concatenate([[numpy.interp(edge, time, vout)], vout[inside]])
    outside = numpy.abs(v - final) > band
    if outside[-1]:
        return None
    if not outside.any():
        if codes > 1:
            raise SettleError(f"output already within 0.5 LSB of {final:.6g} V at the edge at {edge * 1e6:.6g} us, "
                              f"on a step of {codes} codes")
        return 0.0

    last = numpy.flatnonzero(outside)[-1]
    level = final + math.copysign(band, v[last] - final)
    fraction = (v[last] - level) / (v[last] - v[last + 1])
    return t[last] - edge + fraction * (t[last + 1] - t[last])


def transition(time, vout, iref, edge, end, start, final):
    """Peak current out of vrefp, the charge it gives beyond its final current, and how far vout
    strays outside the span from its start to its final value, over one step's window.

    The window stops short of its end by GUARD, because the next code edge starts there and its
    gate charge shows in the current.
    """
    stop = end - GUARD
    inside = (time >= edge) & (time <= stop)
    t, v, i = time[inside], vout[inside], iref[inside]
    if t.size < 2:
        raise SettleError(f"fewer than two samples in the window at {edge * 1e6:.6g} us")
    settled = numpy.interp(stop, time, iref)
    excess = i - settled
    charge = float(numpy.sum((excess[1:] + excess[:-1]) / 2 * numpy.diff(t)))
    low, high = min(start, final), max(start, final)
    excursion = max(float(v.max()) - high, low - float(v.min()), 0.0)
    return float(i.max()), charge, excursion


def figures(time, vout, iref, final, steps, lsb, run=STEPS_RUN):
    """The figures by name, and a sentence for each step that did not settle in its window."""
    times = {}
    unsettled = []
    for step in run:
        edge, end = steps[step]
        found = settling_time(time, vout, edge, end, final[step[1]], lsb, abs(step[1] - step[0]))
        if found is None:
            left = abs(numpy.interp(end, time, vout) - final[step[1]]) / lsb
            unsettled.append(f"step {step[0]} to {step[1]} is {left:.3g} LSB from its final value "
                             f"at the end of its {(end - edge) * 1e9:.0f} ns window")
        times[step] = found

    found = {}
    if all(times[step] is not None for step in FULL_SCALE):
        found["fs_settle_ns"] = max(times[step] for step in FULL_SCALE) * 1e9
    else:
        unsettled.append("so fs_settle_ns is not printed")
    middle = set(INTO_MIDDLE) <= set(run)
    if middle and all(times[step] is not None for step in INTO_MIDDLE):
        worst = max(INTO_MIDDLE, key=lambda step: times[step])
        found["worst_settle_ns"] = times[worst] * 1e9
        found["worst_settle_from_code"] = worst[0]
        found["worst_settle_to_code"] = worst[1]
    elif middle:
        unsettled.append("so worst_settle_ns is not printed")
    for step in run:
        if times[step] is not None:
            found[f"settle_{step[0]}_to_{step[1]}_ns"] = times[step] * 1e9
    for step in [step for step in TRANSITIONS if step in run]:
        edge, end = steps[step]
        start = numpy.interp(edge, time, vout)
        peak, charge, excursion = transition(time, vout, iref, edge, end, start, final[step[1]])
        name = f"{step[0]}_to_{step[1]}"
        found[f"vrefp_peak_{name}_ua"] = peak * 1e6
        found[f"vrefp_charge_{name}_pc"] = charge * 1e12
        found[f"excursion_{name}_lsb"] = excursion / lsb
    return found, unsettled


def main():
    args = sys.argv[1:]
    if args not in ([], ["--full-scale"]):
        sys.exit("usage: python -m prista.settle [--full-scale]")
    run = FULL_SCALE if args else STEPS_RUN
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("prista.settle: SIGNOFF_DIR is not set")
    try:
        found, unsettled = figures(*read_run(folder, run), run)
    except SettleError as error:
        sys.exit(f"prista.settle: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if unsettled:
        print(f"prista.settle: {'; '.join(unsettled)}", file=sys.stderr)


if __name__ == "__main__":
    main()
