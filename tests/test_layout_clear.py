"""The strings' resistor bodies lie under no metal, by layout/strings_clear.py on the built GDS."""

import shutil
import subprocess

import pytest

KLAYOUT = shutil.which("klayout") or "klayout"

# One rectangle added to the top cell at a side of the largest resistor body
# that the kit's heads leave free, 0.6 um long and reaching over the body by
# overlap um.
ADD_SHAPE = """
import klayout.db as db
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(layout.layer(66, 13))).merged()
heads = db.Region(top.begin_shapes_rec(layout.layer(67, 20))).merged()
body = max(bodies.each(), key=lambda polygon: polygon.area()).bbox()
reach = int(round(float(overlap) / layout.dbu))
size = int(round(0.3 / layout.dbu))
x = body.center().x
y = body.center().y
for box in (db.Box(body.right - reach, y - size, body.right - reach + size, y + size),
            db.Box(x - size, body.top - reach, x + size, body.top - reach + size)):
    if (db.Region(box.enlarged(1, 1)) & heads & bodies).is_empty():
        break
top.shapes(layout.layer(int(layer), 20)).insert(box)
layout.write(target)
"""

METALS = {"li1": 67, "metal1": 68, "metal2": 69, "metal3": 70, "metal4": 71, "metal5": 72}


def klayout(script, **values):
    command = [KLAYOUT, "-b", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def check(root, gds):
    return klayout(root / "layout" / "strings_clear.py", gds=gds)


def bodies(sizes, cell):
    main = sizes["main_string"]["segments"] + 2 * sizes["main_string"]["rows"]
    interp = sizes["interp_string"]["taps"] + 7
    return {"main_string": main, "interp_string": interp, "dac8": main + interp}[cell]


def built(root, cell):
    gds = root / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} not built: make layout"
    return gds


@pytest.fixture
def shape(root, tmp_path):
    script = tmp_path / "add_shape.py"
    script.write_text(ADD_SHAPE)

    def add(layer, overlap):
        target = tmp_path / f"dac8_{layer}_{overlap}.gds"
        done = klayout(script, source=built(root, "dac8"), target=target, layer=layer, overlap=overlap)
        assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
        return target
    return add


@pytest.mark.parametrize("cell", ["main_string", "interp_string", "dac8"])
def test_strings_clear_of_metal(root, sizes, cell):
    done = check(root, built(root, cell))
    assert done.returncode == 0, done.stderr
    assert f"{cell}: {bodies(sizes, cell)} resistor bodies" in done.stdout


@pytest.mark.parametrize("name", list(METALS))
def test_one_shape_just_over_a_body_fails(root, shape, name):
    done = check(root, shape(METALS[name], 0.005))
    assert done.returncode == 1
    assert f"strings_clear: {name} over a resistor body" in done.stderr
    assert "1 pieces of metal over the resistor bodies of dac8" in done.stderr


def test_one_shape_touching_a_body_passes(root, shape):
    done = check(root, shape(METALS["metal3"], 0))
    assert done.returncode == 0, done.stderr


def test_garbled_gds_fails(root, tmp_path):
    garbled = tmp_path / "dac8.gds"
    data = built(root, "dac8").read_bytes()
    garbled.write_bytes(data[: len(data) // 2])
    done = check(root, garbled)
    assert done.returncode == 1
    assert "cannot read" in done.stderr


def test_gds_without_bodies_fails(root):
    done = check(root, built(root, "nand2"))
    assert done.returncode == 1
    assert "no resistor body" in done.stderr
