"""Static and full-scale figures of dac8 on several netlists, side by side.

    python -m prista.compare NAME=FOLDER [NAME=FOLDER ...]

Each FOLDER is the --out of one signoff sim of signoff/wires.toml with the benches static and
fullscale at one corner. The figures are those of prista.static and prista.settle, with the
largest |DNL| over the steps into the codes 16k (a new main segment) and over those into 16k+8,
and the largest change of DNL and of INL at any code against the first run.
"""

import pathlib
import sys

import numpy

from . import settle, static, tables

ROWS = [
    ("dnl_lsb", "largest |DNL| (LSB)", "{:.4f}"),
    ("dnl_code", "at code", "{:.0f}"),
    ("inl_lsb", "largest |INL| (LSB)", "{:.4f}"),
    ("inl_code", "at code", "{:.0f}"),
    ("dnl_16k_lsb", "largest |DNL| into 16k (LSB)", "{:.4f}"),
    ("dnl_16k8_lsb", "largest |DNL| into 16k+8 (LSB)", "{:.4f}"),
    ("dnl_moved_lsb", "largest DNL change (LSB)", "{:.4f}"),
    ("inl_moved_lsb", "largest INL change (LSB)", "{:.4f}"),
    ("iref_ua", "reference current (uA)", "{:.3f}"),
    ("offset_lsb", "offset (LSB)", "{:.4f}"),
    ("gain_error_lsb", "gain error (LSB)", "{:.4f}"),
    ("settle_0_to_255_ns", "0 to 255 (ns)", "{:.2f}"),
    ("settle_255_to_0_ns", "255 to 0 (ns)", "{:.2f}"),
]


class CompareError(Exception):
    pass


def one_run(folder):
    """Figures, DNL by step and INL by code of one run's folder."""
    runs = {bench: sorted((folder / "spec" / bench).glob("*/")) for bench in ("static", "fullscale")}
    for bench, found in runs.items():
        if len(found) != 1:
            raise CompareError(f"{folder}: {len(found)} runs of {bench}, not one")
    try:
        vout, iref = static.read_curve(runs["static"][0] / "static.dat")
        vrefp, vrefn = tables.conditions(runs["static"][0], static.CurveError)
        found = static.figures(vout, iref, vrefp, vrefn)
        figures = settle.figures(*settle.read_run(runs["fullscale"][0], settle.FULL_SCALE), settle.FULL_SCALE)
    except (static.CurveError, settle.SettleError) as failure:
        raise CompareError(str(failure))
    timing, unsettled = figures
    if unsettled:
        raise CompareError(f"{folder}: {'; '.join(unsettled)}")
    found.update(timing)
    lsb = (vout[-1] - vout[0]) / (len(vout) - 1)
    inl = (vout - vout[0]) / lsb - numpy.arange(len(vout))
    dnl = numpy.diff(vout) / lsb - 1
    found["dnl_16k_lsb"] = max(abs(dnl[16 * k - 1]) for k in range(1, 16))
    found["dnl_16k8_lsb"] = max(abs(dnl[16 * k + 7]) for k in range(16))
    return found, dnl, inl


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args or any("=" not in arg for arg in args):
        sys.exit("usage: python -m prista.compare NAME=FOLDER [NAME=FOLDER ...]")
    names, columns = [], []
    for arg in args:
        name, folder = arg.split("=", 1)
        try:
            columns.append(one_run(pathlib.Path(folder)))
        except CompareError as error:
            sys.exit(f"prista.compare: {error}")
        names.append(name)
    _, first_dnl, first_inl = columns[0]
    for found, dnl, inl in columns:
        found["dnl_moved_lsb"] = float(numpy.max(numpy.abs(dnl - first_dnl)))
        found["inl_moved_lsb"] = float(numpy.max(numpy.abs(inl - first_inl)))
    width = max(len(label) for _, label, _ in ROWS)
    print(" " * width + "".join(f"  {name:>12}" for name in names))
    for key, label, form in ROWS:
        print(f"{label:<{width}}" + "".join(f"  {form.format(found[key]):>12}" for found, _, _ in columns))


if __name__ == "__main__":
    main()
