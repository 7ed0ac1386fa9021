"""The sizer's search space, which the layout generators draw: every size in it netlists, and its corners."""

import json
import subprocess
import sys

import pytest

from prista import cells, kit, model, size, space
from prista.spec import load


@pytest.fixture
def spec(root):
    return load(root / "specs" / "dac8.toml")


def test_the_sizer_searches_the_space():
    assert size.UNITS is space.UNITS and size.TREE_SCALES is space.TREE_SCALES
    assert size.OUT_SCALES is space.OUT_SCALES and size.OUT_RADICES == (4,)


@pytest.mark.parametrize("scale", space.TREE_SCALES)
@pytest.mark.parametrize("out", space.OUT_SCALES)
def test_every_scale_gives_gates_that_netlist(spec, scale, out):
    design = model.Design(5.4, 35000, 5920.0, scale, out, space.SELECT_RADIX, space.OUT_RADICES[0])
    sizes = size.sizes_of(design, spec)
    for name in ("tgate", "tgate_out", "inverter", "nand2", "nor2"):
        gate = sizes[name]
        assert gate["nfn"] >= 1 and gate["nfp"] >= 1
        assert gate["wn"] / gate["nfn"] >= cells.MIN_FINGER_W and gate["wp"] / gate["nfp"] >= cells.MIN_FINGER_W
    # the logic gates' fingers are 1 um or more
    for name in ("nand2", "nor2"):
        assert sizes[name]["wn"] / sizes[name]["nfn"] >= 1 and sizes[name]["wp"] / sizes[name]["nfp"] >= 1
    cells.cells(sizes)


def test_corners_lie_in_the_space_and_netlist(spec):
    corners = space.corners()
    assert sorted(corners) == ["least", "most", "wide_decoders", "wide_tree"]
    lengths = {design.main_l for design in corners.values()}
    assert lengths == {space.MAIN_LENGTHS[0], space.MAIN_LENGTHS[-1]}
    assert {design.tree_scale for design in corners.values()} == {min(space.TREE_SCALES), max(space.TREE_SCALES)}
    assert {design.out_scale for design in corners.values()} == {min(space.OUT_SCALES), max(space.OUT_SCALES)}
    ends = []
    for design in corners.values():
        assert design.unit_ohm in space.UNITS
        parts = cells.cells(size.sizes_of(design, spec))
        ends.append(float(parts["interp_string"].instances["ra"].of.params.l))
    # the end pieces at their shortest, the search's least of END_MIN_UM, and far longer
    assert min(ends) == pytest.approx(space.END_MIN_UM, abs=0.05)
    assert max(ends) > 5 * space.END_MIN_UM


def test_path_range_leaves_the_shortest_end():
    low, high = space.path_range(1.0, 10000)
    main = model.resistor(model.MAIN_DEVICE, 1.0, 1.0)
    assert low == 0 and 10000 - main - 2 * high == pytest.approx(2 * kit.resistance(model.UNIT_DEVICE, space.END_MIN_UM))
    # a main segment longer than the unit leaves no path
    assert space.path_range(40.0, 10000) is None


def test_space_command_writes_the_corners(tmp_path, root):
    done = subprocess.run([sys.executable, "-m", "prista.space", str(tmp_path)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == [f"space_{name}_sizes.json" for name in ("least", "most", "wide_decoders", "wide_tree")]
    sizes = json.loads((tmp_path / "space_most_sizes.json").read_text())
    assert sizes["main_string"]["l"] == space.MAIN_LENGTHS[-1] and sizes["tgate"]["wn"] == 80


def test_space_command_refuses_a_missing_folder(tmp_path, root):
    done = subprocess.run([sys.executable, "-m", "prista.space", str(tmp_path / "none")], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.strip() == f"prista.space: no folder {tmp_path / 'none'}"
