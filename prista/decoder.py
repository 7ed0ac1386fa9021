"""Truth table and break-before-make of the 4-to-16 decoder, from what benches/decoder.sp writes."""

import os
import pathlib
import sys

import numpy

from . import tables

LINES = 16
HEADER = ["codes"] + [f"sel{line}" for line in range(LINES)] + [f"bar{line}" for line in range(LINES)]

# steps of the upper nibble in the transient, by the time of their edge
STEPS = {(15, 0): 50e-9, (0, 15): 100e-9, (7, 8): 200e-9, (8, 7): 250e-9}
WINDOW = 50e-9
PROBED = [0, 7, 8, 15]
WAVE_HEADER = ["time"] + [f"xdut.xselect.{kind}0_{line}" for line in PROBED for kind in ("s", "sb")]
# a gate conducts once its nfet gate rises or its pfet gate falls past this much
THRESHOLD = 0.4


class DecoderError(Exception):
    pass


def read_levels(path):
    values = tables.read(path, HEADER, DecoderError)
    codes = values[:, 0]
    if sorted(codes.tolist()) != list(range(LINES)):
        raise DecoderError(f"{path}: codes are not 0 to {LINES - 1} once each")
    order = numpy.argsort(codes)
    return values[order, 1:LINES + 1], values[order, LINES + 1:]


def figures(true, complement, vdd):
    """Codes whose lines are not one-hot with matching complements, and the worst levels."""
    if not vdd > 0:
        raise DecoderError(f"vdd {vdd} is not positive")
    wanted = numpy.eye(LINES, dtype=bool)
    wrong = [code for code in range(LINES)
             if not numpy.array_equal(true[code] > vdd / 2, wanted[code])
             or not numpy.array_equal(complement[code] > vdd / 2, ~wanted[code])]
    asserted = numpy.concatenate([true[wanted], complement[~wanted]])
    released = numpy.concatenate([true[~wanted], complement[wanted]])
    return {
        "decoder_errors": len(wrong),
        "first_wrong_code": wrong[0] if wrong else -1,
        "lowest_high_v": asserted.min(),
        "highest_low_v": released.max(),
    }


def read_wave(path):
    values = tables.read(path, WAVE_HEADER, DecoderError)
    time = values[:, 0]
    if len(time) < 2 or not numpy.all(numpy.diff(time) > 0):
        raise DecoderError(f"{path}: time does not rise on every row")
    lines = {}
    for index, line in enumerate(PROBED):
        lines[line] = (values[:, 1 + 2 * index], values[:, 2 + 2 * index])
    for edge in STEPS.values():
        if not (time[0] <= edge - WINDOW / 10 and edge + WINDOW <= time[-1] + 1e-15):
            raise DecoderError(f"{path}: the wave does not cover the step at {edge * 1e9:g} ns")
    return time, lines


def conducts(true, complement, vdd):
    return (true > THRESHOLD) | (complement < vdd - THRESHOLD)


def switching(time, lines, vdd):
    """For each step, how long the old and the new gate conduct together, and how long neither does."""
    found = {}
    for (old, new), edge in STEPS.items():
        inside = (time >= edge - WINDOW / 10) & (time < edge + WINDOW)
        t = time[inside]
        weights = numpy.diff(t, append=t[-1])
        before = conducts(*(line[inside] for line in lines[old]), vdd)
        after = conducts(*(line[inside] for line in lines[new]), vdd)
        found[f"overlap_{old}_to_{new}_ps"] = float(numpy.sum(weights[before & after])) * 1e12
        found[f"open_{old}_to_{new}_ns"] = float(numpy.sum(weights[~before & ~after])) * 1e9
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("prista.decoder: SIGNOFF_DIR or SIGNOFF_VDD is not set")
    try:
        found = figures(*read_levels(pathlib.Path(folder) / "decoder.dat"), float(vdd))
        found.update(switching(*read_wave(pathlib.Path(folder) / "decoder_wave.dat"), float(vdd)))
    except (DecoderError, ValueError) as error:
        sys.exit(f"prista.decoder: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
