"""Dynamic figures of dac8 from the coherent code sine that benches/fft.sp runs.

The bench updates the code every 1 us (1 MS/s) with code(n) = round(127.5 + 127.5 sin(2 pi 23 n / 256))
for n = 0 to 255, so the record holds exactly 23 cycles in 256 samples. Sample n is vout 10 ns before
the edge that ends hold n, interpolated linearly in the waveform.

The 256 samples go through a plain FFT with no window, because the record is coherent. Bin 0 (DC) is
left out. The power of bins 1 to 127 counts both signs of frequency, and the power of bin 128 counts
once. With P(k) the power of bin k:

    fundamental = bin 23
    sfdr_db     = 10 log10(P(23) / largest P(k))    over k = 1 to 128, k != 23
    spur_bin    = the k of that largest spur (the lowest k of equal spurs)
    sndr_db     = 10 log10(P(23) / sum of P(k))     over k = 1 to 128, k != 23
    enob        = (sndr_db - 1.76) / 6.02

The records are $SIGNOFF_DIR/fft_wave.dat ("time v(vout) i(vrefp)") and $SIGNOFF_DIR/fft_codes.dat
("start_s end_s code", one row a hold, from the start of its code edge to the start of the next).
A record that is not 256 holds of 1 us within 1 ps carrying that code sine, or whose sample instants
lie outside the waveform, fails the run.

python -m prista.fft --static FOLDER gives the same figures for the code sine looked up on the
transfer curve FOLDER/static.dat of a static run (with --inl LSB, its endpoint-fit INL scaled to that
largest magnitude), and python -m prista.fft --ideal for the ideal 8-bit quantised sine, that is the
codes themselves.
"""

import argparse
import os
import pathlib
import sys

import numpy

from . import static, tables

UPDATES = 256
CYCLES = 23
HOLD = 1e-6
HOLD_SLACK = 1e-12
BEFORE_EDGE = 10e-9

WAVE = ("fft_wave.dat", ["time", "v(vout)", "i(vrefp)"])
CODES = ("fft_codes.dat", ["start_s", "end_s", "code"])


class FftError(Exception):
    pass


def sine_codes():
    n = numpy.arange(UPDATES)
    return numpy.round(127.5 + 127.5 * numpy.sin(2 * numpy.pi * CYCLES * n / UPDATES)).astype(int)


def figures(samples):
    """sfdr_db, sndr_db, enob and spur_bin of 256 samples of the code sine."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.shape != (UPDATES,):
        raise FftError(f"{samples.size} samples, not {UPDATES}")

    power = numpy.abs(numpy.fft.rfft(samples)) ** 2
    power[1:UPDATES // 2] *= 2
    fundamental = power[CYCLES]
    others = power[1:].copy()
    others[CYCLES - 1] = 0
    if not fundamental > 0:
        raise FftError(f"no power in the fundamental, bin {CYCLES}")
    if not others.max() > 0:
        raise FftError("no power in any bin but the fundamental, so there is no spur to measure")

    spur = int(numpy.argmax(others))
    sndr = 10 * numpy.log10(fundamental / others.sum())
    return {
        "sfdr_db": float(10 * numpy.log10(fundamental / others[spur])),
        "sndr_db": float(sndr),
        "enob": float((sndr - 1.76) / 6.02),
        "spur_bin": spur + 1,
    }


def read_table(folder, table):
    name, header = table
    path = pathlib.Path(folder) / name
    values = tables.read(path, header, FftError)
    if not len(values):
        raise FftError(f"{path}: header only")
    return path, values


def read_run(folder):
    """vout at the 256 sample instants of one run's folder."""
    path, wave = read_table(folder, WAVE)
    time, vout = wave[:, 0], wave[:, 1]
    if not numpy.all(numpy.diff(time) > 0):
        raise FftError(f"{path}: time does not rise on every row")

    path, holds = read_table(folder, CODES)
    if len(holds) != UPDATES:
        raise FftError(f"{path}: {len(holds)} rows, not {UPDATES}")
    start, end, codes = holds.T

    # rows are numbered as in the file, the header being row 1
    wrong = numpy.flatnonzero(codes != sine_codes())
    if wrong.size:
        row = wrong[0]
        raise FftError(f"{path}: the codes are not {CYCLES} cycles of the sine in {UPDATES} updates; "
                       f"row {row + 2} has {codes[row]:g}, not {sine_codes()[row]}")
    wrong = numpy.flatnonzero(numpy.abs(end - start - HOLD) > HOLD_SLACK)
    if wrong.size:
        row = wrong[0]
        raise FftError(f"{path}: row {row + 2} holds its code {(end[row] - start[row]) * 1e6:.7f} us, "
                       f"not 1 us within 1 ps")
    wrong = numpy.flatnonzero(numpy.abs(start[1:] - end[:-1]) > HOLD_SLACK)
    if wrong.size:
        row = wrong[0] + 1
        raise FftError(f"{path}: row {row + 2} starts at {start[row] * 1e6:.7f} us, "
                       f"not where row {row + 1} ends, {end[row - 1] * 1e6:.7f} us")

    instants = end - BEFORE_EDGE
    wrong = numpy.flatnonzero((instants < time[0]) | (instants > time[-1]))
    if wrong.size:
        row = wrong[0]
        raise FftError(f"{path}: the sample of row {row + 2} at {instants[row] * 1e6:.7f} us lies outside "
                       f"the waveform, {time[0] * 1e6:.7f} to {time[-1] * 1e6:.7f} us")
    return numpy.interp(instants, time, vout)


def scaled(vout, peak):
    """The curve with its endpoint-fit INL scaled to a largest magnitude of peak LSB."""
    lsb = (vout[-1] - vout[0]) / (len(vout) - 1)
    inl = (vout - vout[0]) / lsb - numpy.arange(len(vout))
    largest = numpy.abs(inl).max()
    # a straight curve carries only rounding, which no scale should blow up
    if not largest > 1e-6:
        raise FftError("the curve has no INL to scale")
    return vout[0] + lsb * (numpy.arange(len(vout)) + inl * peak / largest)


def static_samples(folder, peak=None):
    """The output of the code sine looked up on the transfer curve of a static run, with its INL
    scaled to peak LSB if given."""
    try:
        vout, _ = static.read_curve(pathlib.Path(folder) / "static.dat")
    except static.CurveError as error:
        raise FftError(str(error)) from None
    if peak is not None:
        vout = scaled(vout, peak)
    return vout[sine_codes()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prista.fft",
                                     description="Figures of the coherent code sine of dac8, by default from "
                                                 "the run in $SIGNOFF_DIR.")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--static", metavar="FOLDER", help="the code sine on the transfer curve of a static run")
    source.add_argument("--ideal", action="store_true", help="the ideal 8-bit quantised sine")
    parser.add_argument("--inl", type=float, metavar="LSB",
                        help="with --static, the curve's INL scaled to this largest magnitude, its shape kept")
    arguments = parser.parse_args(argv)
    if arguments.inl is not None and not (arguments.static and arguments.inl >= 0):
        parser.error("--inl takes a magnitude of 0 or more, and --static")

    try:
        if arguments.ideal:
            samples = sine_codes()
        elif arguments.static:
            samples = static_samples(arguments.static, arguments.inl)
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                sys.exit("prista.fft: SIGNOFF_DIR is not set")
            samples = read_run(folder)
        found = figures(samples)
    except FftError as error:
        sys.exit(f"prista.fft: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
