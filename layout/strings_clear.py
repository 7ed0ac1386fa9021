import sys

import klayout.db as db

# run as: klayout -b -r layout/strings_clear.py -rd gds=FILE
# No resistor body of the strings (poly.res, 66/13) may lie under li1 or
# metal. The li1 and metal1 heads that the kit's generator draws over the
# ends of a body are its own contacts, so those two layers are judged only
# on the body that the heads leave free. Exits 1 on any shape over a body,
# and on a file that cannot be read or holds no body.

BODY = (66, 13)
METALS = {"li1": 67, "metal1": 68, "metal2": 69, "metal3": 70, "metal4": 71, "metal5": 72}
PURPOSES = (20, 16)
HEAD_LAYERS = (67, 68)
GENERATED = "sky130_fd_pr__res_*"


def fail(message):
    print(f"strings_clear: {message}", file=sys.stderr)
    sys.exit(1)


def flattened(layout, top, layer, datatype, cells=None):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    if cells is not None:
        shapes.unselect_all_cells()
        shapes.select_cells(cells)
    return db.Region(shapes).merged()


def um(box, dbu):
    return " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))


def main(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells")
    top = tops[0]
    dbu = layout.dbu

    bodies = flattened(layout, top, *BODY)
    if bodies.is_empty():
        fail(f"no resistor body (66/13) in {top.name}")

    heads = db.Region()
    for layer in HEAD_LAYERS:
        for purpose in PURPOSES:
            heads += flattened(layout, top, layer, purpose, GENERATED)
    free = bodies - heads

    found = 0
    for name, layer in METALS.items():
        metal = db.Region()
        for purpose in PURPOSES:
            metal += flattened(layout, top, layer, purpose)
        under = free if layer in HEAD_LAYERS else bodies
        for piece in (metal & under).merged().each():
            found += 1
            print(f"strings_clear: {name} over a resistor body at {um(piece.bbox(), dbu)}", file=sys.stderr)
    if found:
        fail(f"{found} pieces of metal over the resistor bodies of {top.name}")
    print(f"strings_clear: {top.name}: {bodies.count()} resistor bodies, {bodies.area() * dbu * dbu:.2f} um2, no metal over them")


main(gds)
