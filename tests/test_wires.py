import pytest

from prista import merge, wires

NFET = "sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=2.5 l=0.15"

# a is a kept net in three pieces, b a net whose two pieces join again, g the gate
EXTRACTED = f"""* cell, extracted by Magic
.subckt cell a b g vss
X0 a__n1 g b__n1 vss {NFET}
X1 b__n2 g a__n2 vss {NFET}
Rw0 a a__n1 100
Rw1 a a__n1 100
Rw2 a__n1 a__n2 30
Rw3 b b__n1 7
Rw4 b__n1 b__n2 9
Cw0 a__n2 vss 2e-15
Cw1 b__n1 vss 1e-15
Cw2 b__n2 vss 3e-15
Cw3 b b__n2 5e-15
.ends cell
"""


def elements(text, letter):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith(letter)}


def by_nodes(text, letter):
    return {tuple(sorted(words[:2])): float(words[2]) for words in elements(text, letter).values()}


def test_other_nets_joined():
    text, (read, written, moved, removed) = wires.keep(EXTRACTED, ["a"], apart=True)
    assert (read, written, moved, removed) == (5, 2, 0, 0)
    # 100 ohm || 100 ohm, and a's other resistor as it was
    assert by_nodes(text, "R") == {("a", "a__n1"): pytest.approx(50), ("a__n1", "a__n2"): pytest.approx(30)}
    # b's pieces are one node: its capacitors to vss add up, and the one from b to b is dropped
    assert by_nodes(text, "C") == {("a__n2", "vss"): pytest.approx(2e-15), ("b", "vss"): pytest.approx(4e-15)}
    assert elements(text, "X")["X0"][:4] == ["a__n1", "g", "b", "vss"]
    assert text.splitlines()[1] == ".subckt cell a b g vss" and text.splitlines()[-1] == ".ends cell"


def test_fingers_joined_then_merged():
    # the fingers' terminals on a become one node, which drops the 30 ohm between them; prista.merge
    # then sees one transistor of two fingers
    text, (_, written, moved, _) = wires.keep(EXTRACTED, ["a"])
    assert (written, moved) == (1, 1)
    assert by_nodes(text, "R") == {("a", "a__n1"): pytest.approx(50)}
    assert by_nodes(text, "C") == {("a__n1", "vss"): pytest.approx(2e-15), ("b", "vss"): pytest.approx(4e-15)}
    merged, (read, written) = merge.merge(text)
    assert (read, written) == (2, 1)
    assert "nf=2" in merged


def test_chain_reduced_exactly():
    # a -- 10 -- a__n1 -- 20 -- a__n2 at the device: one resistor of 30 ohm, and the internal node's
    # capacitor goes to a, the nearer of its two neighbours
    chain = f""".subckt cell a g vss
X0 a__n2 g vss vss {NFET}
Rw0 a a__n1 10
Rw1 a__n1 a__n2 20
Cw0 a__n1 vss 4e-15
.ends cell
"""
    text, (_, written, _, removed) = wires.keep(chain, ["a"], limit=8)
    assert (written, removed) == (1, 1)
    assert by_nodes(text, "R") == {("a", "a__n2"): pytest.approx(30)}
    assert by_nodes(text, "C") == {("a", "vss"): pytest.approx(4e-15)}


def test_star_reduced_to_a_triangle():
    # three device nodes joined through one internal node of 10, 20 and 40 ohm: the triangle's
    # sides are (10 * 20 + 20 * 40 + 40 * 10) / the opposite arm, 1400 / 40, 1400 / 20 and 1400 / 10
    star = f""".subckt cell a g vss
X0 a__n1 g vss vss {NFET}
X1 a__n2 g vss vss {NFET}
X2 a__n3 g vss vss {NFET.replace("l=0.15", "l=0.3")}
Rw0 a__n1 a__n0 10
Rw1 a__n2 a__n0 20
Rw2 a__n3 a__n0 40
.ends cell
"""
    text, (_, written, _, removed) = wires.keep(star, ["a"], apart=True, limit=8)
    assert (written, removed) == (3, 1)
    assert by_nodes(text, "R") == {("a__n1", "a__n2"): pytest.approx(35), ("a__n1", "a__n3"): pytest.approx(70),
                                   ("a__n2", "a__n3"): pytest.approx(140)}


def test_limit_keeps_a_busy_node():
    star = ".subckt cell a g vss\n" + "".join(
        f"X{index} a__n{index} g vss vss {NFET.replace('l=0.15', f'l=0.{index + 15}')}\nRw{index} a__n{index} a__hub 10\n"
        for index in range(4)) + ".ends cell\n"
    assert wires.keep(star, ["a"], limit=3)[1][3] == 0
    assert wires.keep(star, ["a"], limit=4)[1][3] == 1


@pytest.mark.parametrize("line, words", [
    ("Rw9 a b__n1 5", "Rw9 joins two nets, a and b"),
    ("Rw9 a a__n1 five", "Rw9 has no value in ohms"),
    ("Cw9 a vss", "a capacitor needs two nodes and a value"),
    ("L1 a vss 1n", "unknown element L1"),
])
def test_garbled_line_fails(line, words):
    with pytest.raises(wires.WiresError, match=words):
        wires.keep(EXTRACTED.replace(".ends cell", line + "\n.ends cell"), ["a"])


def test_netlist_without_resistance_fails(tmp_path):
    source = tmp_path / "c.spice"
    source.write_text("\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("R")) + "\n")
    with pytest.raises(SystemExit, match="no wire resistor, not an extraction with resistance"):
        wires.main([str(source), str(tmp_path / "out.spice"), "a"])
    assert not (tmp_path / "out.spice").exists()


def test_no_resistor_on_the_nets_fails(tmp_path):
    source = tmp_path / "rc.spice"
    source.write_text(EXTRACTED)
    with pytest.raises(SystemExit, match="no wire resistor on vrefp t"):
        wires.main([str(source), str(tmp_path / "out.spice"), "vrefp", "t[0-9]*"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        wires.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "a"])
