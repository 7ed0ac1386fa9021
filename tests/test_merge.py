import pytest

from prista import merge

FINGERS = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.6 ps=4 w=2.5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.5 as=0.7 ps=4.5 w=2.5 l=0.15
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.15
C0 a vss 1.2f
X3 a vss b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=2.5 l=0.15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_by_hand():
    # X0 and X1 are one nfet of two fingers facing opposite ways: on net a 0.4 + 0.7 = 1.1 um2 and
    # 3 + 4.5 = 7.5 um, on net b 0.6 + 0.5 = 1.1 um2 and 4 + 3.5 = 7.5 um; the pfet and the nfet with
    # another gate stay as they are
    text, (read, written) = merge.merge(FINGERS)
    assert (read, written) == (4, 3)
    first = devices(text)[0]
    assert first[:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert first[6:] == ["w=5", "l=0.15", "nf=2", "ad=1.1", "as=1.1", "pd=7.5", "ps=7.5"]
    assert devices(text)[1][6:9] == ["w=5", "l=0.15", "nf=1"]
    assert "C0 a vss 1.2f" in text and text.splitlines()[-1] == ".ends cell"


def test_other_length_stays_apart():
    text, (read, written) = merge.merge(FINGERS.replace("w=2.5 l=0.15\nX1", "w=2.5 l=0.3\nX1"))
    assert (read, written) == (4, 4)


@pytest.mark.parametrize("line, words", [
    ("X9 a g b vss sky130_fd_pr__nfet_01v8 w=2.5 l=x", "l of X9 is not a number"),
    ("X9 a g b vss sky130_fd_pr__nfet_01v8 w=2.5", "X9 has no positive l"),
    ("X9 a g b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2", "X9 has nf or m already"),
    ("X9 a g b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 junk", "cannot read 'junk'"),
])
def test_garbled_device_fails(line, words):
    with pytest.raises(merge.MergeError, match=words):
        merge.merge(FINGERS.replace(".ends cell", line + "\n.ends cell"))


def test_no_transistor_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a\n.ends cell\n")
    with pytest.raises(SystemExit, match="no transistor found"):
        merge.main([str(source), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
