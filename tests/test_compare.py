import pytest

import test_settle
import test_static
from prista import compare


def run_folder(base, dnl=None, tau=20e-9):
    """A folder as signoff sim leaves it after static and fullscale at tt."""
    static = base / "spec" / "static" / "tt"
    static.mkdir(parents=True)
    test_static.write(static, test_static.curve(test_static.steps_with(dnl or {})))
    fullscale = base / "spec" / "fullscale" / "tt"
    fullscale.mkdir(parents=True)
    time, vout = test_settle.response(tau=tau)
    slots = time <= 3 * test_settle.HOLD
    test_settle.write(fullscale, time[slots], vout[slots])
    return base


def table(text):
    return {line[:30].strip(): line[30:].split() for line in text.splitlines()[1:]}


def test_two_runs_by_hand(tmp_path, capsys):
    # 0.3 LSB more on the step into code 32, a boundary 16k, and into code 40, a code 16k+8; 25 ns
    # against 20 ns on the full-scale steps
    first = run_folder(tmp_path / "first")
    second = run_folder(tmp_path / "second", {32: 0.3, 40: -0.2}, tau=25e-9)
    compare.main([f"bench={first}", f"wires={second}"])
    rows = table(capsys.readouterr().out)
    assert float(rows["largest |DNL| into 16k (LSB)"][1]) == pytest.approx(0.3, abs=2e-3)
    assert float(rows["largest |DNL| into 16k+8 (LSB)"][1]) == pytest.approx(0.2, abs=2e-3)
    assert float(rows["largest DNL change (LSB)"][0]) == 0
    assert float(rows["largest DNL change (LSB)"][1]) == pytest.approx(0.3, abs=2e-3)
    assert float(rows["0 to 255 (ns)"][1]) / float(rows["0 to 255 (ns)"][0]) == pytest.approx(1.25, rel=2e-3)


def test_missing_bench_fails(tmp_path):
    folder = run_folder(tmp_path / "run")
    for path in sorted((folder / "spec" / "fullscale").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    with pytest.raises(SystemExit, match="0 runs of fullscale, not one"):
        compare.main([f"bench={folder}"])


def test_garbled_curve_fails(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / "spec" / "static" / "tt" / "static.dat").write_text("codes\n")
    with pytest.raises(SystemExit, match="first line is not the header"):
        compare.main([f"bench={folder}"])


def test_name_without_folder_fails():
    with pytest.raises(SystemExit, match="usage"):
        compare.main(["bench"])
