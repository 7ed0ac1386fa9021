"""Tables that the benches write with wrdata or echo: a header line, then rows of numbers."""

import math

import numpy


def read(path, header, error):
    """The rows under header as an array of shape (rows, columns); raise error for a file that is not one.

    A header with no rows gives an empty array; each reader says whether that is enough.
    """
    if not path.is_file():
        raise error(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise error(f"{path}: empty")
    if rows[0] != header:
        raise error(f"{path}: first line is not the header {' '.join(header)}")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            parsed = [float(word) for word in row]
        except ValueError:
            parsed = []
        if len(parsed) != len(header) or not all(map(math.isfinite, parsed)):
            raise error(f"{path}: row {number} is not {len(header)} finite numbers: {' '.join(row)[:80]}")
        values.append(parsed)
    return numpy.array(values, dtype=float).reshape(len(values), len(header))


CONDITIONS = ("conditions.dat", ["vrefp_v", "vrefn_v"])


def conditions(folder, error):
    """vrefp and vrefn of one run, from the conditions.dat that every bench writes into its folder."""
    name, header = CONDITIONS
    path = folder / name
    values = read(path, header, error)
    if len(values) != 1:
        raise error(f"{path}: {len(values)} rows, not one")
    vrefp, vrefn = values[0]
    if not vrefn < vrefp:
        raise error(f"{path}: vrefn {vrefn:g} V is not below vrefp {vrefp:g} V")
    return float(vrefp), float(vrefn)
