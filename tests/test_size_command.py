"""prista size as a user meets it: bad inputs, the outputs, and paths relative to the specification."""

import json
import shutil
import subprocess
import sys

import pytest

from prista import model, size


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


def test_report_names_the_tighter_current_limit(tmp_path, root, monkeypatch):
    # hot.max_iref_ua of 65 uA is looser than the row's 60 uA, so the report quotes the row
    spec_path = project_copy(tmp_path, root, lambda text: text.replace("max_iref_ua = 60", "max_iref_ua = 65"))
    design = committed_design(root, size.load(spec_path))
    monkeypatch.setattr(size, "search", lambda spec, progress=None: design)
    size.run(spec_path)
    report = (tmp_path / "specs" / "dac8_sizing.md").read_text()
    assert "against 60 uA, the limit of the row reference_current" in report
    assert "The row that binds is " in report


def test_report_names_the_tighter_hot_limit(tmp_path, root, monkeypatch):
    spec_path = project_copy(tmp_path, root, lambda text: text.replace("max_iref_ua = 60", "max_iref_ua = 58"))
    design = committed_design(root, size.load(spec_path))
    monkeypatch.setattr(size, "search", lambda spec, progress=None: design)
    size.run(spec_path)
    report = (tmp_path / "specs" / "dac8_sizing.md").read_text()
    assert "against 58 uA, the specification's hot.max_iref_ua" in report
