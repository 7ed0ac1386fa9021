"""Static figures of dac8 from the transfer curve that benches/static.sp writes.

The curve is $SIGNOFF_DIR/static.dat: a header "codes vout_v iref_a", then one row
a code from 0 to 255 with the output in volts and the current into vrefp in amperes.
The references of the run are $SIGNOFF_DIR/conditions.dat, "vrefp_v vrefn_v" and one row.

Every figure uses an endpoint fit. With v(c) the output at code c:

    LSB        = (v(255) - v(0)) / 255
    INL(c)     = (v(c) - v(0)) / LSB - c             for c = 0 to 255
    DNL(c)     = (v(c) - v(c - 1)) / LSB - 1         for c = 1 to 255
    offset     = (v(0) - vrefn) / LSB_ideal
    gain error = (v(255) - v(0)) / LSB_ideal - 255   with LSB_ideal = (vrefp - vrefn) / 256

dnl_lsb and inl_lsb are the largest magnitudes, dnl_code and inl_code the codes where
they fall (the upper code of the step for DNL), inl_ok is 1 when inl_lsb <= 1, and
iref_ua is the largest current into vrefp in uA. An output more than 1 mV outside the
references, or a current that is not into vrefp, fails the run like a garbled file.
"""

import os
import pathlib
import sys

import numpy

from . import tables

CODES = 256
SLACK = 0.001
HEADER = ["codes", "vout_v", "iref_a"]


class CurveError(Exception):
    pass


def read_curve(path):
    """Output and reference current by code, or CurveError for a file that is not one whole curve."""
    values = tables.read(path, HEADER, CurveError)
    for number, (code, _, _) in enumerate(values, start=2):
        if code != round(code) or not 0 <= code < CODES:
            raise CurveError(f"{path}: row {number} has no code from 0 to {CODES - 1}: {code:g}")

    codes = [int(code) for code in values[:, 0]]
    if len(set(codes)) != len(codes):
        repeated = sorted({code for code in codes if codes.count(code) > 1})
        raise CurveError(f"{path}: codes given twice: {repeated[:8]}")
    if len(codes) != CODES:
        missing = sorted(set(range(CODES)) - set(codes))
        raise CurveError(f"{path}: {len(codes)} codes, not {CODES}; missing {missing[:8]}")

    curve = values[numpy.argsort(values[:, 0])]
    return curve[:, 1], curve[:, 2]


def figures(vout, iref, vrefp, vrefn):
    # an output beyond the references, or current returned into vrefp, is no solution of a resistor
    # string but a false point of ngspice, so it voids the curve rather than passing as DNL
    false = numpy.flatnonzero((vout < vrefn - SLACK) | (vout > vrefp + SLACK) | (iref <= 0))
    if false.size:
        raise CurveError(f"{false.size} false operating points, output outside {vrefn:g} to {vrefp:g} V or current "
                         f"out of vrefp, at codes {false[:8].tolist()}")

    lsb = (vout[-1] - vout[0]) / (len(vout) - 1)
    if not lsb > 0:
        raise CurveError(f"full scale is {vout[-1] - vout[0]:.6g} V, so there is no LSB to measure in")
    ideal_lsb = (vrefp - vrefn) / CODES
    inl = (vout - vout[0]) / lsb - numpy.arange(len(vout))
    dnl = numpy.diff(vout) / lsb - 1
    dnl_step = int(numpy.argmax(numpy.abs(dnl)))
    inl_code = int(numpy.argmax(numpy.abs(inl)))
    return {
        "dnl_lsb": abs(dnl[dnl_step]),
        "dnl_code": dnl_step + 1,
        "inl_lsb": abs(inl[inl_code]),
        "inl_code": inl_code,
        "inl_ok": int(abs(inl[inl_code]) <= 1.0),
        "iref_ua": iref.max() * 1e6,
        "offset_lsb": (vout[0] - vrefn) / ideal_lsb,
        "gain_error_lsb": (vout[-1] - vout[0]) / ideal_lsb - (CODES - 1),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("prista.static: SIGNOFF_DIR is not set")
    try:
        folder = pathlib.Path(folder)
        found = figures(*read_curve(folder / "static.dat"), *tables.conditions(folder, CurveError))
    except CurveError as error:
        sys.exit(f"prista.static: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
