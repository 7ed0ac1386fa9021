import pytest

from prista import swap

SCHEMATIC = """* top
.SUBCKT top
+ a b vss
xpart
+ a b vss
+ part
.ENDS

.SUBCKT part
+ p n vss
rx p n vss sky130_fd_pr__res_xhigh_po_0p69 l='1'
.ENDS
"""

EXTRACTED = """* part, extracted by Magic
.subckt part p n vss
X0 p n vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=1
C0 p vss 1.5f
.ends part
"""


def folders(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    (netlists / "top.spice").write_text(schematic)
    (netlists / "other.spice").write_text(".SUBCKT other\n+ x\n.ENDS\n")
    (tmp_path / "part.spice").write_text(extracted)
    return netlists, tmp_path / "part.spice", tmp_path / "out"


def test_swap_in_place(tmp_path):
    netlists, extracted, out = folders(tmp_path)
    assert swap.swap(netlists, extracted, out) == ["top.spice"]
    text = (out / "top.spice").read_text()
    assert "C0 p vss 1.5f" in text and "rx p n vss" not in text
    # the instance and the rest of the file stay as they were
    assert text.startswith("* top\n.SUBCKT top a b vss\nxpart a b vss part\n.ENDS\n")
    assert (out / "other.spice").read_text() == (netlists / "other.spice").read_text()


def test_ports_in_another_order_fail(tmp_path):
    netlists, extracted, out = folders(tmp_path, EXTRACTED.replace(".subckt part p n vss", ".subckt part n p vss"))
    with pytest.raises(swap.SwapError, match="part has ports p n vss, the extracted one n p vss"):
        swap.swap(netlists, extracted, out)
    assert not out.exists()


def test_cell_defined_nowhere_fails(tmp_path):
    netlists, extracted, out = folders(tmp_path, EXTRACTED.replace("part", "piece"))
    with pytest.raises(swap.SwapError, match="no netlist defines piece"):
        swap.swap(netlists, extracted, out)


@pytest.mark.parametrize("text, words", [
    (EXTRACTED.replace(".ends part\n", ""), "has no .ends"),
    (EXTRACTED + EXTRACTED.replace("part", "second"), "2 subcircuits, not one"),
    ("", "0 subcircuits, not one"),
])
def test_garbled_extraction_fails(tmp_path, text, words):
    netlists, extracted, out = folders(tmp_path, text)
    with pytest.raises(swap.SwapError, match=words):
        swap.swap(netlists, extracted, out)


def test_missing_extraction_fails(tmp_path):
    netlists, extracted, out = folders(tmp_path)
    extracted.unlink()
    with pytest.raises(swap.SwapError, match="no such file"):
        swap.swap(netlists, extracted, out)


def test_existing_output_refused(tmp_path):
    netlists, extracted, out = folders(tmp_path)
    out.mkdir()
    with pytest.raises(swap.SwapError, match="already exists"):
        swap.swap(netlists, extracted, out)
