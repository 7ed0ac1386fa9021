import pytest

from test_layout import run_magic


@pytest.mark.parametrize("cell", ["nand2", "nor2"])
def test_gate_layout_is_written(root, tmp_path, sizes, cell):
    result, gds = run_magic(root, tmp_path, sizes, cell, f"{cell}.tcl")
    assert result.returncode == 0, result.stdout[-2000:]
    assert gds.stat().st_size > 1000


# odd and even finger counts change which strips carry the series node
@pytest.mark.parametrize("cell", ["nand2", "nor2"])
@pytest.mark.parametrize("nfn, nfp", [(2, 3), (3, 2)])
def test_gate_layout_follows_the_fingers(root, tmp_path, sizes, cell, nfn, nfp):
    sizes[cell].update(wn=1.2 * nfn, nfn=nfn, wp=1.5 * nfp, nfp=nfp)
    result, gds = run_magic(root, tmp_path, sizes, cell, f"{cell}.tcl")
    assert result.returncode == 0, result.stdout[-2000:]
    assert gds.stat().st_size > 1000


def test_gate_layout_refuses_a_missing_entry(root, tmp_path, sizes):
    del sizes["nand2"]
    result, gds = run_magic(root, tmp_path, sizes, "nand2", "nand2.tcl")
    assert result.returncode != 0
    assert "no entry nand2" in result.stderr
    assert not gds.exists()


def test_gate_layout_refuses_a_negative_width(root, tmp_path, sizes):
    sizes["nor2"]["wn"] = -2
    result, gds = run_magic(root, tmp_path, sizes, "nor2", "nor2.tcl")
    assert result.returncode != 0
    assert "size wn is not a positive number" in result.stderr
    assert not gds.exists()
