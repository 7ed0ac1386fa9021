"""Merge the fingers of every transistor in a netlist that Magic extracted.

    python -m prista.merge EXTRACTED OUT

Magic writes each finger of a multi-finger transistor as a device of its own, so an extracted dac8
holds six times the transistors of its schematic (the selection alone nine times), and on the
selection ngspice solved each operating point about forty times slower. Fingers that share their model, length, gate and bulk and join the same two
nets (in either order) are one transistor: they become one device with the summed width, nf the
number of fingers, and on each of the two nets the summed area and perimeter of the diffusion that
the fingers put there. Every other line is kept.
"""

import pathlib
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
PARAMETER = re.compile(r"(\w+)=(\S+)")


class MergeError(Exception):
    pass


def parse(line, number):
    words = line.split()
    models = [index for index, word in enumerate(words) if MOS.fullmatch(word)]
    if len(models) != 1 or models[0] != 5:
        return None
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        match = PARAMETER.fullmatch(word)
        if not match:
            raise MergeError(f"line {number}: cannot read {word!r} of {name}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise MergeError(f"line {number}: {match[1]} of {name} is not a number: {match[2]!r}")
    for key in ("w", "l"):
        if key not in values or values[key] <= 0:
            raise MergeError(f"line {number}: {name} has no positive {key}")
    if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
        raise MergeError(f"line {number}: {name} has nf or m already")
    return name, drain, gate, source, bulk, model, values


def merge(text):
    """The netlist with parallel fingers merged, and (devices read, devices written)."""
    lines = text.splitlines()
    groups = {}
    order = []
    kept = []
    for number, line in enumerate(lines, start=1):
        device = parse(line, number) if line[:1] in "Xx" else None
        if device is None:
            kept.append((len(order), line))
            continue
        name, drain, gate, source, bulk, model, values = device
        key = (model, values["l"], gate, bulk, frozenset((drain, source)) if drain != source else (drain,))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0, "w": 0.0,
                           "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["w"] += values["w"]
        # a finger may face either way; its diffusion belongs to the net it touches
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] += values.get(area, 0.0)
            group["perimeter"][net] += values.get(perimeter, 0.0)
    written = []
    for key in order:
        model, length, gate, bulk, _ = key
        group = groups[key]
        drain, source = group["drain"], group["source"]
        area, perimeter = group["area"], group["perimeter"]
        if drain == source:
            halves = [value / 2 for value in (area[drain], perimeter[drain])]
            ad, pd, as_, ps = halves + halves
        else:
            ad, pd, as_, ps = area[drain], perimeter[drain], area[source], perimeter[source]
        written.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                       f"w={group['w']:.6g} l={length:.6g} nf={group['fingers']} ad={ad:.6g} "
                       f"as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
    # devices go where the first of them stood, before the line that followed it
    out = []
    position = 0
    for index, line in kept:
        while position < index:
            out.append(written[position])
            position += 1
        out.append(line)
    out += written[position:]
    count = sum(group["fingers"] for group in groups.values())
    return "\n".join(out) + "\n", (count, len(written))


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        sys.exit("usage: python -m prista.merge EXTRACTED OUT")
    source, out = map(pathlib.Path, args)
    if not source.is_file():
        sys.exit(f"prista.merge: {source}: no such file")
    try:
        text, (read, written) = merge(source.read_text())
    except MergeError as error:
        sys.exit(f"prista.merge: {source}: {error}")
    if read == 0:
        sys.exit(f"prista.merge: {source}: no transistor found")
    out.write_text(text)
    print(f"prista.merge: {read} fingers into {written} devices, {out}")


if __name__ == "__main__":
    main()
