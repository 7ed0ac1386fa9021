"""Settling figures of dac8 from the transient that benches/settle.sp writes.

The bench writes three tables into $SIGNOFF_DIR:

    settle_wave.dat   time and v(vout) of the whole transient
    settle_final.dat  the operating point of each code that a step ends in
    settle_steps.dat  each step's edge (the 50 % point of its 100 ps code edge), the end of its
                      window (the next edge) and its start and final codes

A step's settling time runs from its edge to the last exit from its final value ± 0.5 LSB
(LSB = 1.2 V / 256), with the crossing placed by linear interpolation between samples.
fs_settle_ns is the worse of the steps 0 to 255 and 255 to 0, worst_settle_ns the slowest of the
32 steps from codes 0 and 255 into each code 16k+8, and settle_A_to_B_ns each step by name. A step
still outside its band at the end of its window, a step not run, or a table that is missing,
empty or not all finite numbers fails the run and prints no figure.
"""

import math
import os
import pathlib
import sys

import numpy

from . import tables

LSB = 1.2 / 256
BAND = LSB / 2
FULL_SCALE = [(0, 255), (255, 0)]
INTO_MIDDLE = [(start, 16 * k + 8) for start in (0, 255) for k in range(16)]

WAVE = ("settle_wave.dat", ["time", "v(vout)"])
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


def read_run(folder):
    """Waveform, final value by code, and edge and window end by step, from one run's folder."""
    path, wave = read_table(folder, WAVE)
    time, vout = wave[:, 0], wave[:, 1]
    if not numpy.all(numpy.diff(time) > 0):
        raise SettleError(f"{path}: time does not rise on every row")

    path, table = read_table(folder, FINAL)
    codes = whole_codes(path, table[:, 0], "final code")
    if len(set(codes)) != len(codes):
        raise SettleError(f"{path}: a code is given twice")
    final = dict(zip(codes, table[:, 1]))
    needed = sorted({code for step in FULL_SCALE + INTO_MIDDLE for code in step} - set(final))
    if needed:
        raise SettleError(f"{path}: no final value for codes {needed}")

    path, table = read_table(folder, STEPS)
    starts = whole_codes(path, table[:, 2], "start code")
    ends = whole_codes(path, table[:, 3], "final code")
    steps = {}
    for (edge, end), step in zip(table[:, :2], zip(starts, ends)):
        if step in FULL_SCALE + INTO_MIDDLE:
            if step in steps:
                raise SettleError(f"{path}: step {step[0]} to {step[1]} is run twice")
            if not time[0] <= edge < end <= time[-1]:
                raise SettleError(f"{path}: the window of step {step[0]} to {step[1]} is not inside the waveform")
            steps[step] = (edge, end)
    missing = [f"{start} to {code}" for start, code in FULL_SCALE + INTO_MIDDLE if (start, code) not in steps]
    if missing:
        raise SettleError(f"{path}: steps not run: {', '.join(missing[:6])}")
    return time, vout, final, steps


def settling_time(time, vout, edge, end, final):
    """Seconds from the edge to the last exit from final ± BAND, or None if the window ends outside the band.

    Raises SettleError for a step that never leaves the band, since every step measured here is 7 LSB or more.
    """
    inside = (time > edge) & (time <= end)
    t = numpy.concatenate([[edge], time[inside]])
    v = numpy.concatenate([[numpy.interp(edge, time, vout)], vout[inside]])
    outside = numpy.abs(v - final) > BAND
    if outside[-1]:
        return None
    if not outside.any():
        raise SettleError(f"output already within 0.5 LSB of {final:.6g} V at the edge at {edge * 1e6:.6g} us")

    last = numpy.flatnonzero(outside)[-1]
    level = final + math.copysign(BAND, v[last] - final)
    fraction = (v[last] - level) / (v[last] - v[last + 1])
    return t[last] - edge + fraction * (t[last + 1] - t[last])


def figures(time, vout, final, steps):
    times = {}
    unsettled = []
    for step in FULL_SCALE + INTO_MIDDLE:
        edge, end = steps[step]
        found = settling_time(time, vout, edge, end, final[step[1]])
        if found is None:
            left = abs(numpy.interp(end, time, vout) - final[step[1]]) / LSB
            unsettled.append(f"step {step[0]} to {step[1]} is {left:.3g} LSB from its final value "
                             f"at the end of its {(end - edge) * 1e9:.0f} ns window")
        times[step] = found
    if unsettled:
        raise SettleError("; ".join(unsettled))

    worst = max(INTO_MIDDLE, key=lambda step: times[step])
    found = {
        "fs_settle_ns": max(times[step] for step in FULL_SCALE) * 1e9,
        "worst_settle_ns": times[worst] * 1e9,
        "worst_settle_from_code": worst[0],
        "worst_settle_to_code": worst[1],
    }
    for step in FULL_SCALE + INTO_MIDDLE:
        found[f"settle_{step[0]}_to_{step[1]}_ns"] = times[step] * 1e9
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("prista.settle: SIGNOFF_DIR is not set")
    try:
        found = figures(*read_run(folder))
    except SettleError as error:
        sys.exit(f"prista.settle: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
