"""prista size as a user meets it: bad inputs, the outputs, and paths relative to the specification."""

import json
import shutil
import subprocess
import sys

import pytest

from prista import model, size
from prista.__main__ import main


def project_copy(tmp_path, root, change=None):
    """The specification, limits and gate table in a fresh folder; returns the specification's path."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "specs").mkdir()
    shutil.copy(root / "signoff" / "dac8.limits.toml", tmp_path / "signoff")
    shutil.copy(root / "specs" / "gates.json", tmp_path / "specs")
    text = (root / "specs" / "dac8.toml").read_text()
    (tmp_path / "specs" / "dac8.toml").write_text(change(text) if change else text)
    return tmp_path / "specs" / "dac8.toml"


def prista_size(spec, cwd):
    return subprocess.run([sys.executable, "-m", "prista", "size", str(spec)], cwd=cwd, capture_output=True, text=True)


def outputs(tmp_path):
    return sorted(path.name for path in (tmp_path / "specs").iterdir() if path.name not in ("dac8.toml", "gates.json"))


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("vref = 1.2", "vref = 1.5"), "vref: 1.5 V is above 1.2 V"),
    (lambda text: text.replace('report = "dac8_sizing.md"', 'report = "none/dac8_sizing.md"'), "no folder"),
    (lambda text: text.replace('sizes = "dac8_sizes.json"', 'sizes = "."'), "a folder, not a file"),
    (lambda text: text.replace('report = "dac8_sizing.md"', 'report = "dac8_sizes.json"'), "the same file"),
    (lambda text: text.replace('kit = "sky130"', 'kit = "nokit"'), "unknown kit 'nokit'"),
])
def test_bad_input_one_line_nothing_written(tmp_path, root, change, words):
    spec = project_copy(tmp_path, root, change)
    done = prista_size(spec, tmp_path)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("prista size: ") and words in lines[0], done.stderr
    assert "Traceback" not in done.stderr
    assert outputs(tmp_path) == []


def test_folder_as_specification(tmp_path, root):
    done = prista_size(tmp_path, root)
    assert done.returncode == 1
    assert done.stderr.strip() == f"prista size: {tmp_path}: a folder, not a specification"


def test_no_specification(tmp_path, root):
    done = prista_size(tmp_path / "none.toml", root)
    assert done.returncode == 1
    assert done.stderr.strip() == f"prista size: {tmp_path / 'none.toml'}: no such specification"


def committed_design(root, spec):
    sizes = json.loads((root / "specs" / "dac8_sizes.json").read_text())
    return model.design_of(sizes, spec["gate_table"])


def test_paths_relative_to_the_specification(tmp_path, root, monkeypatch):
    # run from another folder: the outputs land beside the specification, not in the working folder
    spec_path = project_copy(tmp_path, root)
    work = tmp_path / "elsewhere"
    work.mkdir()
    monkeypatch.chdir(work)
    design = committed_design(root, size.load(spec_path))
    monkeypatch.setattr(size, "search", lambda spec, progress=None: design)
    size.run(spec_path)
    assert outputs(tmp_path) == ["dac8_sizes.json", "dac8_sizing.md"]
    assert list(work.iterdir()) == []
    sizes = json.loads((tmp_path / "specs" / "dac8_sizes.json").read_text())
    assert {key: sizes["conditions"][key] for key in ("vrefp", "vrefn", "load_pf")} == {"vrefp": 1.2, "vrefn": 0.0, "load_pf": 0.5}


def test_both_or_neither(tmp_path, root, monkeypatch):
    # the report's folder takes no files (/proc), found only when it is written: the sizes file must not stay
    spec_path = project_copy(tmp_path, root, lambda text: text.replace(
        'report = "dac8_sizing.md"', 'report = "/proc/prista_dac8_sizing.md"'))
    design = committed_design(root, size.load(spec_path))
    monkeypatch.setattr(size, "search", lambda spec, progress=None: design)
    monkeypatch.setattr(size, "writable", lambda path: None)
    with pytest.raises(size.SpecError, match="cannot write the outputs"):
        size.run(spec_path)
    assert outputs(tmp_path) == []


def test_hot_current_is_held_to_the_row(tmp_path, root, monkeypatch):
    # the reference current at 125 C has no limit of its own: a row of 58 uA is quoted for it
    spec_path = project_copy(tmp_path, root)
    limits = tmp_path / "signoff" / "dac8.limits.toml"
    limits.write_text(limits.read_text().replace('figure = "static.iref_ua"\nmax = 60', 'figure = "static.iref_ua"\nmax = 58'))
    design = committed_design(root, size.load(spec_path))
    monkeypatch.setattr(size, "search", lambda spec, progress=None: design)
    size.run(spec_path)
    report = (tmp_path / "specs" / "dac8_sizing.md").read_text()
    assert "against 58 uA, the limit of the row reference_current" in report
    assert "The row that binds is " in report


# a key of no table, misspelt in each table of the specification
@pytest.mark.parametrize("change, key", [
    (lambda text: text.replace("vrefn = 0.0", "vref_n = 0.2"), "vref_n"),
    (lambda text: text.replace("vrefn_ohm = 4.8", "vrefn_ohms = 4.8"), "wiring.vrefn_ohms"),
    (lambda text: text.replace("temp = 125", "temperature = 125"), "hot.temperature"),
    (lambda text: text.replace("binds = true", "bind = true", 1), "crossing.bind"),
    (lambda text: text.replace("sfdr_db = 3", "sfdr = 3"), "margin.sfdr"),
    # the hot current's limit is the row's now, so its key of old is refused
    (lambda text: text.replace("[hot]", "[rows]\nreference_curent = 30\n\n[hot]"), "rows.reference_curent"),
    (lambda text: text.replace("temp = 125", "temp = 125\nmax_iref_ua = 60"), "hot.max_iref_ua"),
])
def test_unknown_key_refused(tmp_path, root, change, key):
    spec = project_copy(tmp_path, root, change)
    done = prista_size(spec, tmp_path)
    assert done.returncode == 1
    assert done.stderr.strip() == f"prista size: {spec}: unknown key {key}"
    assert outputs(tmp_path) == []


@pytest.mark.parametrize("row, words", [
    ("dnl = 0", "rows.dnl: must be positive"),
    ('dnl = "0.25"', "rows.dnl: not a number"),
])
def test_bad_own_row_refused(tmp_path, root, row, words):
    spec = project_copy(tmp_path, root, lambda text: text.replace("[hot]", f"[rows]\n{row}\n\n[hot]"))
    done = prista_size(spec, tmp_path)
    assert done.returncode == 1
    assert done.stderr.strip().startswith(f"prista size: {words}"), done.stderr
    assert outputs(tmp_path) == []


def test_own_row_replaces_the_limits_file(tmp_path, root, monkeypatch):
    # a design's own reference current row of 30 uA, in place of the limits file's 60 uA
    spec_path = project_copy(tmp_path, root, lambda text: text.replace("[hot]", "[rows]\nreference_current = 30\n\n[hot]"))
    spec = size.load(spec_path)
    assert spec["rows"]["reference_current"]["limit"] == 30
    assert spec["rows"]["dnl"]["limit"] == 0.5
    design = committed_design(root, spec)
    monkeypatch.setattr(size, "search", lambda spec, progress=None: design)
    size.run(spec_path)
    assert "against 30 uA, the limit of the row reference_current" in (tmp_path / "specs" / "dac8_sizing.md").read_text()


def test_unwritable_report_refused_before_the_search(tmp_path, root, monkeypatch):
    # /proc takes no new file, even for root, for whom os.access says that it does
    spec_path = project_copy(tmp_path, root, lambda text: text.replace(
        'report = "dac8_sizing.md"', 'report = "/proc/prista_dac8_sizing.md"'))

    def search(spec, progress=None):
        raise AssertionError("the search ran")

    monkeypatch.setattr(size, "search", search)
    with pytest.raises(size.SpecError, match="prista_dac8_sizing.md: cannot be written"):
        size.run(spec_path)
    assert outputs(tmp_path) == []


def test_refusal_after_the_search_is_the_last_line(tmp_path, root, monkeypatch, capsys):
    # a settling limit of 10 ns is out of reach: the progress lines come first, the refusal last
    spec_path = project_copy(tmp_path, root)
    limits = tmp_path / "signoff" / "dac8.limits.toml"
    limits.write_text(limits.read_text().replace('figure = "settle.fs_settle_ns"\nmax = 200',
                                                 'figure = "settle.fs_settle_ns"\nmax = 10'))
    monkeypatch.setattr(size, "UNITS", range(35000, 37501, 2500))
    assert main(["size", str(spec_path)]) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert captured.out == ""
    assert [line.split(" (")[0] for line in lines[:-1]] == ["prista size: r 35 kohm", "prista size: r 37.5 kohm"]
    assert lines[-1].startswith("prista size: no sizes meet the specification; settling binds")
    assert outputs(tmp_path) == []


def test_help_describes_the_argument():
    done = subprocess.run([sys.executable, "-m", "prista", "size", "--help"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "the specification, a TOML file whose paths are taken relative to its own folder" in " ".join(done.stdout.split())
