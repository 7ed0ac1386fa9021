import json
import math

import pytest

from prista import converge
from test_settle import response, write


def run_pair(tmp_path, candidate, reference):
    folders = []
    for name, taus in (("candidate", candidate), ("reference", reference)):
        folder = tmp_path / name
        folder.mkdir()
        write(folder, *response(taus=taus))
        (folder / "run.sp").write_text(f"* {name}\noption method=gear\ntran 0.5n 69u 0 2n\n")
        folders.append(folder)
    return folders


def test_difference_by_hand(tmp_path):
    # 0 to 255 with tau 20 ns against 21 ns: 20 * ln(510) = 124.69 ns against 130.93 ns
    folders = run_pair(tmp_path, {(0, 255): 20e-9}, {(0, 255): 21e-9})
    out = tmp_path / "out.json"
    converge.main([str(folders[0]), str(folders[1]), "--out", str(out)])
    found = json.loads(out.read_text())
    assert (found["largest"]["from"], found["largest"]["to"]) == (0, 255)
    assert found["largest"]["difference_ns"] == pytest.approx(-math.log(510), rel=2e-3)
    assert found["final_shift_lsb"] == 0
    assert found["candidate"] == "option method=gear; tran 0.5n 69u 0 2n"
    assert converge.read_record(out) == found


@pytest.mark.parametrize("options, line", [([], "does not agree within 1 ns and 0.01 LSB: step 0 to 255 differs by -6.23 ns"),
                                           (["--tolerance", "6.3"], "agrees within 6.3 ns and 0.01 LSB on every step"),
                                           (["--tolerance", "6.2"], "does not agree within 6.2 ns and 0.01 LSB")])
def test_judged_on_the_last_line(tmp_path, capsys, options, line):
    # the same 6.23 ns on 0 to 255 as above, 20 ns * ln(510) against 21 ns * ln(510), judged against the tolerance given
    folders = run_pair(tmp_path, {(0, 255): 20e-9}, {(0, 255): 21e-9})
    converge.main([str(folders[0]), str(folders[1])] + options)
    assert capsys.readouterr().out.splitlines()[-1].startswith(line)


@pytest.mark.parametrize("options", [["--tolerance", "0"], ["--residual", "-0.01"]])
def test_limits_above_zero(tmp_path, options):
    folders = run_pair(tmp_path, {}, {})
    with pytest.raises(SystemExit):
        converge.main([str(folders[0]), str(folders[1])] + options)


@pytest.mark.parametrize("first, second", [((0, 72), (255, 184)), ((255, 184), (0, 72))])
def test_largest_difference_either_order(tmp_path, first, second):
    # the step given 30 ns in the candidate differs more than the one given 25 ns
    folders = run_pair(tmp_path, {first: 30e-9, second: 25e-9}, {})
    candidate, _, _ = converge.step_figures(folders[0])
    reference, _, _ = converge.step_figures(folders[1])
    assert converge.compare(candidate, reference)[1] == first


def test_unsettled_counts_as_largest(tmp_path):
    # 0 to 120 at 400 ns leaves about 100 LSB at the end of its window in the candidate
    folders = run_pair(tmp_path, {(0, 120): 400e-9, (0, 255): 30e-9}, {})
    candidate, _, _ = converge.step_figures(folders[0])
    reference, _, _ = converge.step_figures(folders[1])
    rows, worst = converge.compare(candidate, reference)
    assert worst == (0, 120)
    row = next(row for row in rows if row[0] == (0, 120))
    assert row[1] is None and row[3] is None
    assert row[4] > 1


def test_residual_by_hand(tmp_path):
    # tau 100 ns on 0 to 136 (136 LSB): after 1 us less half the edge, 136 * exp(-9.9995) = 6.17e-3 LSB
    folders = run_pair(tmp_path, {(0, 136): 100e-9}, {})
    candidate, _, _ = converge.step_figures(folders[0])
    assert candidate[(0, 136)][1] == pytest.approx(136 * math.exp(-(1e-6 - 50e-12) / 100e-9), rel=1e-2)


def test_missing_table_fails(tmp_path):
    folders = run_pair(tmp_path, {}, {})
    (folders[1] / "settle_final.dat").unlink()
    with pytest.raises(SystemExit, match="settle_final.dat"):
        converge.main([str(folders[0]), str(folders[1])])


def test_garbled_table_fails(tmp_path):
    folders = run_pair(tmp_path, {}, {})
    path = folders[0] / "settle_wave.dat"
    lines = path.read_text().splitlines()
    lines[5] = " 1.0e-9  nan?  4e-5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="settle_wave.dat"):
        converge.main([str(folders[0]), str(folders[1])])


def test_deck_with_two_tran_lines_fails(tmp_path):
    folders = run_pair(tmp_path, {}, {})
    (folders[0] / "run.sp").write_text("tran 1n 1u\ntran 1n 2u\n")
    with pytest.raises(SystemExit, match="not one tran line"):
        converge.main([str(folders[0]), str(folders[1])])


def test_runs_of_other_references_fail(tmp_path):
    folders = run_pair(tmp_path, {}, {})
    (folders[1] / "conditions.dat").write_text(" vrefp_v vrefn_v\n 1.0 0\n")
    with pytest.raises(SystemExit, match="different references"):
        converge.main([str(folders[0]), str(folders[1])])
