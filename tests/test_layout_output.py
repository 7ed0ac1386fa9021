import json

from conftest import ROOT
from test_layout import run_magic

LEAVES = {"tgate_out": "tgate.tcl", "nand2": "nand2.tcl", "nor2": "nor2.tcl"}


def draw_output(root, tmp_path, sizes):
    for cell, script in LEAVES.items():
        result, gds = run_magic(root, tmp_path, sizes, cell, script)
        assert result.returncode == 0, result.stdout[-2000:]
    return run_magic(root, tmp_path, sizes, "output", "output.tcl")


# selection gates at scale 8 over a tree of output scale 0.5: the decoders are wider than the tree
def test_output_is_drawn_with_decoders_wider_than_the_tree(root, tmp_path):
    sizes = json.loads((ROOT / "tests" / "cases" / "spec_dnl025_sizes.json").read_text())
    result, gds = draw_output(root, tmp_path, sizes)
    assert result.returncode == 0, result.stdout[-2000:]
    assert gds.stat().st_size > 10000


# the widest tree under the narrowest gates, whose straps come nearest their input bars
def test_output_is_drawn_at_output_scale_2_with_the_smallest_gates(root, tmp_path, sizes):
    sizes["tgate_out"].update(wn=10, nfn=4, wp=40, nfp=8)
    sizes["nand2"].update(wn=1, nfn=1, wp=3.2, nfp=2)
    sizes["nor2"].update(wn=1, nfn=1, wp=1, nfp=1)
    result, gds = draw_output(root, tmp_path, sizes)
    assert result.returncode == 0, result.stdout[-2000:]
    assert gds.stat().st_size > 10000


def test_output_refuses_a_binary_tree_in_one_line(root, tmp_path, sizes):
    sizes["output_tree"]["radix"] = 2
    result, gds = run_magic(root, tmp_path, sizes, "output", "output.tcl")
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == ["layout: output: output_tree radix 2: only radix 4 is drawn"]
    assert not gds.exists()
