"""Put a cell's extracted netlist in place of its schematic subcircuit in a copy of the netlists.

    python -m prista.swap NETLISTS EXTRACTED OUT

NETLISTS is a folder of netlists as prista netlist writes them, EXTRACTED the flat netlist that
signoff extract writes for one cell, OUT a new folder. Every file of NETLISTS is copied to OUT, and
in each that defines the cell, its subcircuit is replaced by the extracted one. The ports must be
the same names in the same order, since every instance of the cell connects by position.
"""

import pathlib
import re
import shutil
import sys

SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


class SwapError(Exception):
    pass


def joined(text):
    """Lines with SPICE continuations joined, as (first line number, text)."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def blocks(text):
    """{name: (ports, first line index, last line index)} of the subcircuits in joined lines."""
    found = {}
    lines = joined(text)
    open_at = None
    for index, (_, line) in enumerate(lines):
        match = SUBCKT.match(line)
        if match:
            if open_at is not None:
                raise SwapError(f"subcircuit {match[1]} starts inside another")
            open_at, name, ports = index, match[1], match[2].split()
        elif ENDS.match(line):
            if open_at is None:
                raise SwapError(".ends without .subckt")
            if name in found:
                raise SwapError(f"subcircuit {name} defined twice")
            found[name] = (ports, open_at, index)
            open_at = None
    if open_at is not None:
        raise SwapError(f"subcircuit {name} has no .ends")
    return found, lines


def extracted_cell(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SwapError(f"{path}: no such file")
    found, lines = blocks(path.read_text())
    if len(found) != 1:
        raise SwapError(f"{path}: {len(found)} subcircuits, not one")
    name, (ports, first, last) = next(iter(found.items()))
    return name, ports, [line for _, line in lines[first:last + 1]]


def swap(netlists, extracted, out):
    """Copy netlists to out with the extracted cell in place; the names of the files changed."""
    netlists, out = pathlib.Path(netlists), pathlib.Path(out)
    name, ports, body = extracted_cell(extracted)
    if not netlists.is_dir():
        raise SwapError(f"{netlists}: no such folder")
    if out.exists():
        raise SwapError(f"{out}: already exists")
    changed = {}
    for path in sorted(netlists.glob("*.spice")):
        found, lines = blocks(path.read_text())
        if name not in found:
            continue
        schematic, first, last = found[name]
        if schematic != ports:
            raise SwapError(f"{path}: {name} has ports {' '.join(schematic)}, the extracted one "
                            f"{' '.join(ports)}")
        text = [line for _, line in lines[:first]] + [f"* {name}: extracted, put in place by prista.swap"]
        text += body + [line for _, line in lines[last + 1:]]
        changed[path.name] = "\n".join(text) + "\n"
    if not changed:
        raise SwapError(f"{netlists}: no netlist defines {name}")
    shutil.copytree(netlists, out)
    for file, text in changed.items():
        (out / file).write_text(text)
    return sorted(changed)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3:
        sys.exit("usage: python -m prista.swap NETLISTS EXTRACTED OUT")
    try:
        changed = swap(*args)
    except (SwapError, OSError) as error:
        sys.exit(f"prista.swap: {error}")
    for file in changed:
        print(f"{args[2]}/{file}")


if __name__ == "__main__":
    main()
