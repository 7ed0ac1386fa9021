import subprocess

import numpy
import pytest

import post

VDD = 1.8


def table(folder, true=None, complement=None, codes=range(16), header=None):
    true = numpy.eye(16) * VDD if true is None else true
    complement = (1 - numpy.eye(16)) * VDD if complement is None else complement
    names = header or ["codes"] + [f"sel{line}" for line in range(16)] + [f"bar{line}" for line in range(16)]
    lines = [" ".join(names)]
    for code in codes:
        lines.append(" ".join(f"{value:.6e}" for value in [code, *true[code], *complement[code]]))
    (folder / "decoder.dat").write_text("\n".join(lines) + "\n")


def run(folder, root, vdd="1.8"):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return post.subprocess_run("prista.decoder", root, env)


def figures(folder, root):
    if not (folder / "decoder_wave.dat").exists():
        wave(folder)
    done = run(folder, root)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_one_hot_table_passes(tmp_path, root):
    table(tmp_path)
    found = figures(tmp_path, root)
    assert found["decoder_errors"] == 0 and found["first_wrong_code"] == -1
    assert found["lowest_high_v"] == VDD and found["highest_low_v"] == 0


def test_two_lines_high_is_an_error(tmp_path, root):
    true = numpy.eye(16) * VDD
    true[5, 9] = VDD
    table(tmp_path, true=true)
    found = figures(tmp_path, root)
    assert found["decoder_errors"] == 1 and found["first_wrong_code"] == 5


def test_no_line_high_is_an_error(tmp_path, root):
    true = numpy.eye(16) * VDD
    true[12, 12] = 0.89
    table(tmp_path, true=true)
    found = figures(tmp_path, root)
    assert found["decoder_errors"] == 1 and found["first_wrong_code"] == 12


def test_complement_that_does_not_match_is_an_error(tmp_path, root):
    complement = (1 - numpy.eye(16)) * VDD
    complement[3, 3] = VDD
    table(tmp_path, complement=complement)
    found = figures(tmp_path, root)
    assert found["decoder_errors"] == 1 and found["first_wrong_code"] == 3


@pytest.mark.parametrize("first, second", [(1.7, 1.6), (1.6, 1.7)])
def test_lowest_high_level_either_order(tmp_path, root, first, second):
    true = numpy.eye(16) * VDD
    true[2, 2], true[9, 9] = first, second
    table(tmp_path, true=true)
    assert figures(tmp_path, root)["lowest_high_v"] == pytest.approx(1.6)


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_highest_low_level_either_order(tmp_path, root, first, second):
    complement = (1 - numpy.eye(16)) * VDD
    complement[4, 4], complement[11, 11] = first, second
    table(tmp_path, complement=complement)
    assert figures(tmp_path, root)["highest_low_v"] == pytest.approx(0.2)


@pytest.mark.parametrize("change, words", [
    (dict(codes=range(15)), "codes are not 0 to 15 once each"),
    (dict(codes=[0] * 16), "codes are not 0 to 15 once each"),
    (dict(header=["codes", "sel0"]), "first line is not the header"),
])
def test_garbled_table_fails(tmp_path, root, change, words):
    wave(tmp_path)
    table(tmp_path, **change)
    done = run(tmp_path, root)
    assert done.returncode != 0 and done.stdout == "" and words in done.stderr


def test_missing_table_and_vdd_fail(tmp_path, root):
    wave(tmp_path)
    done = run(tmp_path, root)
    assert done.returncode != 0 and "decoder.dat: no such file" in done.stderr
    table(tmp_path)
    done = run(tmp_path, root, vdd=None)
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr


def test_decoder_truth_table_in_ngspice(root, tmp_path):
    # one operating point for each value of d7 to d4 at tt, on the committed schematic
    out = tmp_path / "sim"
    done = subprocess.run(["signoff", "sim", "signoff/probes.toml", "decoder", "--corner", "tt", "--schematic",
                           "--samples", "0", "--out", str(out), "-j", "1"],
                          cwd=root, capture_output=True, text=True, timeout=300)
    assert "decoder_errors=0," in done.stdout, done.stdout + done.stderr
    assert "first_wrong_code=-1," in done.stdout
    for step in ("15_to_0", "0_to_15", "7_to_8", "8_to_7"):
        assert f"overlap_{step}_ps=0," in done.stdout


def wave(folder, shifts=None, end=300e-9, step=10e-12):
    """Select lines of gates 0, 7, 8 and 15 as the bench writes them; shifts moves the turn-on
    edge of a gate at a step, by (step, gate), in seconds (negative makes it overlap)."""
    time = numpy.arange(0, end + step / 2, step)
    codes = [(0, 15), (50e-9, 0), (100e-9, 15), (150e-9, 7), (200e-9, 8), (250e-9, 7)]
    columns = []
    for gate in (0, 7, 8, 15):
        on = numpy.zeros_like(time, dtype=bool)
        for index, (start, code) in enumerate(codes):
            stop = codes[index + 1][0] if index + 1 < len(codes) else end + step
            if code == gate:
                delay = 20e-12 + (shifts or {}).get((start, gate), 0.0)
                on |= (time >= start + delay) & (time < stop)
        columns += [numpy.where(on, VDD, 0.0), numpy.where(on, 0.0, VDD)]
    names = ["time"] + [f"xdut.xselect.{kind}0_{gate}" for gate in (0, 7, 8, 15) for kind in ("s", "sb")]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    (folder / "decoder_wave.dat").write_text("\n".join(lines) + "\n")


def test_break_before_make_figures(tmp_path, root):
    table(tmp_path)
    wave(tmp_path)
    found = figures(tmp_path, root)
    for step in ("15_to_0", "0_to_15", "7_to_8", "8_to_7"):
        assert found[f"overlap_{step}_ps"] == 0
        assert found[f"open_{step}_ns"] == pytest.approx(0.02, abs=0.011)


def test_overlap_is_measured(tmp_path, root):
    # gate 8 turns on 120 ps before the edge of the step 7 to 8, while gate 7 is still on
    table(tmp_path)
    wave(tmp_path, shifts={(200e-9, 8): -140e-12})
    found = figures(tmp_path, root)
    assert found["overlap_7_to_8_ps"] == pytest.approx(120, abs=11)
    assert found["overlap_8_to_7_ps"] == 0


def test_long_open_interval_is_measured(tmp_path, root):
    table(tmp_path)
    wave(tmp_path, shifts={(50e-9, 0): 3e-9})
    assert figures(tmp_path, root)["open_15_to_0_ns"] == pytest.approx(3.02, abs=0.011)


def test_short_or_missing_wave_fails(tmp_path, root):
    table(tmp_path)
    done = run(tmp_path, root)
    assert done.returncode != 0 and "decoder_wave.dat: no such file" in done.stderr
    wave(tmp_path, end=220e-9)
    done = run(tmp_path, root)
    assert done.returncode != 0 and "does not cover the step" in done.stderr
