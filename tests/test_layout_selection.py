import re

import pytest

from prista.size import logic
from test_layout import run_magic

PIN = re.compile(r"^selection: pin (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)


def scaled(sizes, scale):
    sizes["tgate"].update(wn=10 * scale, nfn=4 * scale, wp=40 * scale, nfp=8 * scale)
    sizes["nand2"] = logic(max(1, 0.4 * scale), 1.6 * scale)
    sizes["nor2"] = logic(max(1, 0.4 * scale), max(1, 0.4 * scale))
    return sizes


# the least and the greatest gate scale of the sizer's search
@pytest.mark.parametrize("scale", [2, 8])
def test_selection_draws_the_tree_scale(root, tmp_path, sizes, scale):
    sizes = scaled(sizes, scale)
    for leaf in ("tgate", "nand2", "nor2"):
        result, gds = run_magic(root, tmp_path, sizes, leaf, f"{leaf}.tcl")
        assert result.returncode == 0, result.stderr
    result, gds = run_magic(root, tmp_path, sizes, "selection", "selection.tcl")
    assert result.returncode == 0, result.stderr + result.stdout[-2000:]
    assert gds.stat().st_size > 10000

    # the faces that the top cell reads
    pins = {name: (layer, *map(float, box)) for name, layer, *box in PIN.findall(result.stdout)}
    for k in range(17):
        layer, x1, *_ = pins[f"t{k}"]
        assert (layer, x1) == ("metal2", 0.0)
    for name in ("bottom", "top"):
        layer, _, y1, *_ = pins[name]
        assert (layer, y1) == ("metal3", 0.0)
    for name in [f"{polarity}{bit}" for polarity in ("dp", "dn") for bit in range(4)]:
        layer, _, y1, *_ = pins[name]
        assert (layer, y1) == ("metal2", 0.0)
    assert pins["vdd"][0] == pins["vss"][0] == "metal1"


def test_selection_refuses_another_radix(root, tmp_path, sizes):
    sizes["select_tree"]["radix"] = 8
    result, gds = run_magic(root, tmp_path, sizes, "selection", "selection.tcl")
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].endswith("no layout for a 8:1 selection of 16 segments")
    assert not gds.exists()
