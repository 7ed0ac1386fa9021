"""The sizes that prista size may choose, which the layout generators must draw, and the corners of that
space written out as sizes files (python -m prista.space FOLDER).

The output tree is searched at radix 4 only. Radix 2 needs no decoders and so ranks a few percent smaller,
but it is slower at every scale, and the search keeps the faster of two designs within AREA_SLACK of each
other, so it never chose radix 2; the layout generators do not draw it.
"""

import argparse
import json
import pathlib
import sys

from . import kit, model

MAIN_LENGTHS = [round(step * 0.1, 3) for step in range(10, 401)]
UNITS = range(10000, 40001, 2500)
TREE_SCALES = (2, 3, 4, 5, 6, 8)
OUT_SCALES = (0.5, 1, 1.5, 2)
OUT_RADICES = (4,)
SELECT_RADIX = 16
END_MIN_UM = 1.0


def path_range(main_l, unit_ohm):
    """The tree paths that leave both end pieces at least END_MIN_UM long, as (0, highest), or None."""
    main = model.resistor(model.MAIN_DEVICE, main_l, 1.0)
    top = (unit_ohm - main - 2 * kit.resistance(model.UNIT_DEVICE, END_MIN_UM)) / 2
    return None if top <= 0 else (0.0, top)


def corners():
    """Designs at the edges of the space, by name: every scale's least and greatest, the main segment's
    shortest and longest, and the end pieces' shortest and longest."""
    least, most = MAIN_LENGTHS[0], MAIN_LENGTHS[-1]
    chosen = {
        "least": (least, UNITS[0], "short_ends", TREE_SCALES[0], OUT_SCALES[0]),
        "most": (most, UNITS[-1], "long_ends", TREE_SCALES[-1], OUT_SCALES[-1]),
        "wide_decoders": (least, UNITS[-1], "long_ends", TREE_SCALES[-1], OUT_SCALES[0]),
        "wide_tree": (most, UNITS[-1], "short_ends", TREE_SCALES[0], OUT_SCALES[-1]),
    }
    designs = {}
    for name, (main_l, unit, path, scale, out) in chosen.items():
        low, high = path_range(main_l, unit)
        path_ohm = round(high - 5, -1) if path == "short_ends" else 10.0
        designs[name] = model.Design(main_l, unit, path_ohm, scale, out, SELECT_RADIX, OUT_RADICES[0])
    return designs


def main(argv=None):
    from . import size
    from .spec import SpecError, load

    parser = argparse.ArgumentParser(prog="python -m prista.space",
                                     description="Write the sizes of the corners of prista size's search space, "
                                                 "one FOLDER/space_NAME_sizes.json each, to be drawn with "
                                                 "make layout SIZES=... GDSDIR=...")
    parser.add_argument("folder", type=pathlib.Path, help="an existing folder for the sizes files")
    parser.add_argument("--spec", default="specs/dac8.toml", help="the specification whose gate table and "
                        "conditions the sizes take (default specs/dac8.toml)")
    args = parser.parse_args(argv)
    if not args.folder.is_dir():
        print(f"prista.space: no folder {args.folder}", file=sys.stderr)
        return 1
    try:
        spec = load(args.spec)
    except SpecError as error:
        print(f"prista.space: {error}", file=sys.stderr)
        return 1
    for name, design in corners().items():
        sizes = size.sizes_of(design, spec, f"python -m prista.space, corner {name}")
        path = args.folder / f"space_{name}_sizes.json"
        path.write_text(json.dumps(sizes, indent=2) + "\n")
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
