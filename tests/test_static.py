import subprocess
import sys

import numpy
import pytest

import post

LSB = 0.0046
CURRENT = 37e-6


def steps_with(dnl):
    """255 steps in LSB, with the given DNL at some steps (by upper code) and the rest evened out so the sum stays 255."""
    rest = -sum(dnl.values()) / (255 - len(dnl))
    return [1 + dnl.get(code, rest) for code in range(1, 256)]


def curve(steps, offset=0.002, currents=None):
    outputs = [offset]
    for step in steps:
        outputs.append(outputs[-1] + step * LSB)
    return [(code, output, (currents or {}).get(code, CURRENT)) for code, output in enumerate(outputs)]


def bow(start, length, height):
    """A bow of the given INL: length steps up by height / length from start, then as many down."""
    slope = height / length
    return {code: slope for code in range(start, start + length)} | {code: -slope for code in range(start + length, start + 2 * length)}


def write(folder, rows, header="codes             vout_v            iref_a", vrefp=1.2, vrefn=0.0):
    lines = [f" {header}"] + [f" {code:.10e}  {output:.10e}  {current:.10e} " for code, output, current in rows]
    (folder / "static.dat").write_text("\n".join(lines) + "\n")
    write_conditions(folder, vrefp, vrefn)


def write_conditions(folder, vrefp=1.2, vrefn=0.0):
    """The table of the run's references that every bench writes."""
    (folder / "conditions.dat").write_text(f" vrefp_v          vrefn_v\n {vrefp:.10e}  {vrefn:.10e}\n")


def figures(folder, root):
    return post.figures("prista.static", folder, root)


def fails(folder, root, words):
    post.fails("prista.static", folder, root, words)


# hand-worked curve
def test_hand_worked_curve(tmp_path, root):
    # v(c) = 3 mV + 4 mV * c, with code 100 raised by 1.6 mV and code 101 by 0.8 mV, so
    # LSB = (1.023 - 0.003) / 255 = 4 mV
    # DNL(100) = (4 + 1.6) / 4 - 1 = +0.4, DNL(101) = (4 + 0.8 - 1.6) / 4 - 1 = -0.2, DNL(102) = (4 - 0.8) / 4 - 1 = -0.2
    # INL(100) = 1.6 / 4 = 0.4, INL(101) = 0.8 / 4 = 0.2
    # offset = 0.003 / (1.2 / 256) = 0.64, gain error = 1.02 / (1.2 / 256) - 255 = 217.6 - 255 = -37.4
    # current 40 uA at every code but 41.5 uA at code 200
    raised = {100: 0.0016, 101: 0.0008}
    rows = [(code, 0.003 + 0.004 * code + raised.get(code, 0), 41.5e-6 if code == 200 else 40e-6) for code in range(256)]
    write(tmp_path, rows)
    found = figures(tmp_path, root)
    assert found["dnl_lsb"] == pytest.approx(0.4, abs=1e-5)
    assert found["dnl_code"] == 100
    assert found["inl_lsb"] == pytest.approx(0.4, abs=1e-5)
    assert found["inl_code"] == 100
    assert found["inl_ok"] == 1
    assert found["iref_ua"] == pytest.approx(41.5, abs=1e-4)
    assert found["offset_lsb"] == pytest.approx(0.64, abs=1e-5)
    assert found["gain_error_lsb"] == pytest.approx(-37.4, abs=1e-4)


def test_rows_in_any_order(tmp_path, root):
    rows = curve(steps_with({60: 0.25}))
    write(tmp_path, rows[128:] + rows[:128])
    found = figures(tmp_path, root)
    assert found["dnl_lsb"] == pytest.approx(0.25, abs=1e-4)
    assert found["dnl_code"] == 60


# just past each limit
@pytest.mark.parametrize("dnl", [0.51, 0.49, -0.51, -0.49])
def test_dnl_near_limit(tmp_path, root, dnl):
    write(tmp_path, curve(steps_with({208: dnl})))
    found = figures(tmp_path, root)
    assert found["dnl_lsb"] == pytest.approx(abs(dnl), abs=1e-6)
    assert found["dnl_code"] == 208


@pytest.mark.parametrize("inl, ok", [(1.01, 0), (0.99, 1), (-1.01, 0), (-0.99, 1)])
def test_inl_near_limit(tmp_path, root, inl, ok):
    write(tmp_path, curve(steps_with(bow(1, 100, inl))))
    found = figures(tmp_path, root)
    assert found["inl_lsb"] == pytest.approx(abs(inl), abs=1e-6)
    assert found["inl_code"] == 100
    assert found["inl_ok"] == ok
    assert found["dnl_lsb"] < 0.02


# worst of unequal values, both orders
@pytest.mark.parametrize("dnl, code", [({50: 0.3, 150: -0.4}, 150), ({50: -0.4, 150: 0.3}, 50)])
def test_worst_dnl(tmp_path, root, dnl, code):
    write(tmp_path, curve(steps_with(dnl)))
    found = figures(tmp_path, root)
    assert found["dnl_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert found["dnl_code"] == code


@pytest.mark.parametrize("first, second, code", [(0.6, -0.8, 139), (-0.8, 0.6, 19)])
def test_worst_inl(tmp_path, root, first, second, code):
    write(tmp_path, curve(steps_with(bow(1, 19, first) | bow(121, 19, second))))
    found = figures(tmp_path, root)
    assert found["inl_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert found["inl_code"] == code


@pytest.mark.parametrize("currents", [{10: 41e-6, 240: 43e-6}, {10: 43e-6, 240: 41e-6}])
def test_largest_current(tmp_path, root, currents):
    write(tmp_path, curve(steps_with({}), currents=currents))
    assert figures(tmp_path, root)["iref_ua"] == pytest.approx(43, abs=1e-6)


def test_offset_and_gain(tmp_path, root):
    # full scale 255 * 4.6 mV against 255 * 1.2 V / 256, offset 2 mV
    write(tmp_path, curve(steps_with({})))
    found = figures(tmp_path, root)
    assert found["offset_lsb"] == pytest.approx(0.002 * 256 / 1.2, abs=1e-6)
    assert found["gain_error_lsb"] == pytest.approx(255 * 0.0046 * 256 / 1.2 - 255, abs=1e-6)


# files that are no curve
def test_missing_file(tmp_path, root):
    fails(tmp_path, root, "no such file")


def test_empty_file(tmp_path, root):
    (tmp_path / "static.dat").write_text("")
    fails(tmp_path, root, "empty")


def test_header_only(tmp_path, root):
    write(tmp_path, [])
    fails(tmp_path, root, "0 codes, not 256")


def test_short_curve(tmp_path, root):
    write(tmp_path, curve(steps_with({}))[:255])
    fails(tmp_path, root, "255 codes, not 256; missing [255]")


def test_duplicated_code(tmp_path, root):
    rows = curve(steps_with({}))
    rows[7] = (6, rows[7][1], rows[7][2])
    write(tmp_path, rows)
    fails(tmp_path, root, "codes given twice: [6]")


@pytest.mark.parametrize("line", [" 1.0e+00  4.6e-03", " 1.0e+00  4.6e-03  3.7e-05  0", " 1.0e+00  4.6e-0x  3.7e-05",
                                  " 1.0e+00  nan  3.7e-05", " 1.5e+00  4.6e-03  3.7e-05", " 2.56e+02  4.6e-03  3.7e-05"])
def test_garbled_row(tmp_path, root, line):
    write(tmp_path, curve(steps_with({})))
    lines = (tmp_path / "static.dat").read_text().splitlines()
    lines[2] = line
    (tmp_path / "static.dat").write_text("\n".join(lines) + "\n")
    fails(tmp_path, root, "row 3")


def test_garbled_header(tmp_path, root):
    write(tmp_path, curve(steps_with({})), header="code vout iref")
    fails(tmp_path, root, "header")


def test_no_folder(tmp_path, root):
    done = subprocess.run([sys.executable, "-m", "prista.static"], cwd=root, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


# false operating points
@pytest.mark.parametrize("code, output, current", [(7, 2.553, 37e-6), (48, -0.704, 37e-6), (11, 0.05, -0.5457)])
def test_false_point(tmp_path, root, code, output, current):
    rows = curve(steps_with({}))
    rows[code] = (code, output, current)
    write(tmp_path, rows)
    fails(tmp_path, root, f"false operating points, output outside 0 to 1.2 V or current out of vrefp, at codes [{code}]")


def test_no_full_scale(tmp_path, root):
    write(tmp_path, [(code, 0.6, CURRENT) for code in range(256)])
    fails(tmp_path, root, "no LSB")


# hand-worked four-code curve, through the figures alone
def test_four_code_curve():
    from prista import static

    # v = 0, 1.1, 1.9, 3.0 mV: LSB = 3.0 / 3 = 1.0 mV
    # DNL = 1.1 - 1, 0.8 - 1, 1.1 - 1 = +0.1, -0.2, +0.1, so the worst is 0.2 at the step into code 2
    # INL = 0, 0.1, -0.1, 0, so the worst is 0.1 at code 1, the first of the two equal magnitudes
    vout = numpy.array([0.0, 1.1e-3, 1.9e-3, 3.0e-3])
    found = static.figures(vout, numpy.full(4, 40e-6), 1.2, 0.0)
    assert found["dnl_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert found["dnl_code"] == 2
    assert found["inl_lsb"] == pytest.approx(0.1, abs=1e-9)
    assert found["inl_code"] == 1
    assert found["iref_ua"] == pytest.approx(40, abs=1e-9)


# the bound of a false operating point: 1 mV outside 0 to 1.2 V, or no current out of vrefp
@pytest.mark.parametrize("code, output, current, false", [
    (3, -0.0009, 37e-6, False), (3, -0.0011, 37e-6, True),
    (255, 1.2009, 37e-6, False), (255, 1.2011, 37e-6, True),
    (9, None, 1e-9, False), (9, None, 0.0, True),
])
def test_false_point_near_limit(code, output, current, false):
    from prista import static

    vout = numpy.linspace(0.0, 1.2, 256)
    iref = numpy.full(256, 37e-6)
    if output is not None:
        vout[code] = output
    iref[code] = current
    if false:
        with pytest.raises(static.CurveError, match=rf"at codes \[{code}\]"):
            static.figures(vout, iref, 1.2, 0.0)
    else:
        static.figures(vout, iref, 1.2, 0.0)


# the references come from the run's conditions.dat
def test_offset_and_gain_in_lsb_of_the_runs_vref(tmp_path, root):
    # vrefp 1.0 V: LSB_ideal = 1.0 / 256 = 3.90625 mV; v(c) = 2 mV + 3.8 mV * c
    # offset = 2 / 3.90625 = 0.512, gain error = 255 * 3.8 / 3.90625 - 255 = 248.064 - 255 = -6.936
    write(tmp_path, [(code, 0.002 + 0.0038 * code, CURRENT) for code in range(256)], vrefp=1.0)
    found = figures(tmp_path, root)
    assert found["offset_lsb"] == pytest.approx(0.512, abs=1e-6)
    assert found["gain_error_lsb"] == pytest.approx(-6.936, abs=1e-6)
    # the same curve judged at 1.2 V would give 0.4267 and -47.44
    assert found["offset_lsb"] != pytest.approx(0.002 / (1.2 / 256), abs=1e-3)


def test_offset_from_vrefn(tmp_path, root):
    # vrefp 1.1 V, vrefn 0.1 V: LSB_ideal = 1.0 / 256; v(0) = 0.102 V, so the offset is 2 mV, 0.512 LSB
    write(tmp_path, [(code, 0.102 + 0.0038 * code, CURRENT) for code in range(256)], vrefp=1.1, vrefn=0.1)
    assert figures(tmp_path, root)["offset_lsb"] == pytest.approx(0.512, abs=1e-6)


@pytest.mark.parametrize("output, false", [(1.0009, False), (1.0011, True)])
def test_false_point_at_the_runs_vref(tmp_path, root, output, false):
    rows = [(code, 0.0039 * code, CURRENT) for code in range(256)]
    rows[255] = (255, output, CURRENT)
    write(tmp_path, rows, vrefp=1.0)
    if false:
        fails(tmp_path, root, "output outside 0 to 1 V")
    else:
        figures(tmp_path, root)


def test_no_conditions(tmp_path, root):
    write(tmp_path, curve(steps_with({})))
    (tmp_path / "conditions.dat").unlink()
    fails(tmp_path, root, "conditions.dat: no such file")


@pytest.mark.parametrize("text, words", [
    (" vrefp_v vrefn_v\n 1.2 nan\n", "row 2 is not 2 finite numbers"),
    (" vrefp vrefn\n 1.2 0\n", "first line is not the header"),
    (" vrefp_v vrefn_v\n 1.2 0\n 1.0 0\n", "2 rows, not one"),
    (" vrefp_v vrefn_v\n 0.5 0.5\n", "is not below vrefp"),
])
def test_garbled_conditions(tmp_path, root, text, words):
    write(tmp_path, curve(steps_with({})))
    (tmp_path / "conditions.dat").write_text(text)
    fails(tmp_path, root, words)
