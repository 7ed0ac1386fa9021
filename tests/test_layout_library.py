"""Every layout script draws with the procedures of layout/lib.tcl, and no procedure is defined twice."""

import re
import shutil

PROC = re.compile(r"^\s*proc\s+(\S+)", re.MULTILINE)
SOURCE = re.compile(r"^\s*source\s+\S*/layout/(lib|mos)\.tcl\s*$", re.MULTILINE)

def definitions(folder):
    found = {}
    for script in sorted(folder.glob("*.tcl")):
        for name in PROC.findall(script.read_text()):
            found.setdefault(name, []).append(script.name)
    return found


def duplicates(folder):
    twice = {}
    for name, scripts in definitions(folder).items():
        if len(scripts) < 2:
            continue
        twice[name] = scripts
    return twice


def unsourced(folder):
    missing = []
    for script in sorted(folder.glob("*.tcl")):
        if script.name == "lib.tcl":
            continue
        sourced = SOURCE.findall(script.read_text())
        wanted = ["lib"] if script.name == "mos.tcl" else ["lib", "mos"]
        if not any(name in wanted for name in sourced):
            missing.append(script.name)
    return missing


def test_no_procedure_is_defined_twice(root):
    assert (root / "layout" / "lib.tcl").is_file()
    assert duplicates(root / "layout") == {}


def test_every_script_sources_the_library(root):
    assert len(list((root / "layout").glob("*.tcl"))) > 2
    assert unsourced(root / "layout") == []


def test_a_duplicated_procedure_is_found(root, tmp_path):
    folder = tmp_path / "layout"
    shutil.copytree(root / "layout", folder)
    with open(folder / "tgate.tcl", "a") as script:
        script.write("\nproc rect {layer x1 y1 x2 y2} {\n    paint $layer\n}\n")
    assert duplicates(folder) == {"rect": ["lib.tcl", "tgate.tcl"]}


def test_a_procedure_defined_twice_in_one_script_is_found(root, tmp_path):
    folder = tmp_path / "layout"
    shutil.copytree(root / "layout", folder)
    with open(folder / "selection.tcl", "a") as script:
        script.write("\nproc stack {x y} {\n    return\n}\n")
    assert "stack" in duplicates(folder)


def test_a_script_without_the_library_is_found(root, tmp_path):
    folder = tmp_path / "layout"
    shutil.copytree(root / "layout", folder)
    script = folder / "nand2.tcl"
    script.write_text(SOURCE.sub("", script.read_text()))
    assert unsourced(folder) == ["nand2.tcl"]
