"""The Makefile's entry points as a user of another specification meets them."""

import json
import os
import subprocess

from prista import check


def make(root, *args, env=None):
    return subprocess.run(["make", "--no-print-directory", *args], cwd=root, capture_output=True, text=True,
                          env=env or os.environ)


def test_size_takes_the_specification(root):
    done = make(root, "-n", "size", "SPEC=other/spec.toml")
    assert done.returncode == 0, done.stderr
    assert ".venv/bin/prista size other/spec.toml" in done.stdout


def test_layout_with_absolute_sizes(tmp_path, root):
    # one cell drawn from a sizes file and into a folder both given as absolute paths
    sizes = root / "specs" / "dac8_sizes.json"
    done = make(root, f"SIZES={sizes}", f"GDSDIR={tmp_path}", f"{tmp_path}/input_inverter.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "input_inverter.gds").stat().st_size > 0


def test_layout_refusal_is_one_line(tmp_path, root):
    # a 4:1 selection lies outside the search space: make prints the script's line and the log's path
    sizes = json.loads((root / "specs" / "dac8_sizes.json").read_text())
    sizes["select_tree"]["radix"] = 4
    source = tmp_path / "sizes.json"
    source.write_text(json.dumps(sizes))
    gds = tmp_path / "gds"
    done = make(root, f"SIZES={source}", f"GDSDIR={gds}", f"{gds}/selection.gds")
    assert done.returncode != 0
    lines = done.stderr.splitlines()
    refusals = [line for line in lines if line.startswith("layout: ")]
    assert refusals == ["layout: selection: no layout for a 4:1 selection of 16 segments"], done.stderr
    assert f"make: selection not drawn; Magic's log is {tmp_path}/layout/selection/magic.out" in lines
    assert not any("Magic" in line and "log" not in line for line in lines), done.stderr
    assert not (gds / "selection.gds").exists()


def test_layout_without_pdk_root(tmp_path, root):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = make(root, f"GDSDIR={tmp_path}", f"{tmp_path}/input_inverter.gds", env=env)
    assert done.returncode != 0
    assert "PDK_ROOT does not hold sky130A's magicrc" in done.stderr
    assert not (tmp_path / "input_inverter.gds").exists()


def test_netlists_into_another_folder(tmp_path, root):
    done = make(root, f"NETDIR={tmp_path}", "netlist")
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "conditions.spice").read_text() == (root / "netlist" / "conditions.spice").read_text()
    assert (tmp_path / "dac8.spice").is_file()


def test_model_check_names_a_missing_simulator(root, monkeypatch, capsys):
    monkeypatch.chdir(root)
    monkeypatch.setenv("PATH", "/nonexistent")
    assert check.main(["specs/dac8.toml"]) == 1
    assert "model-check: cannot run: signoff and ngspice not on PATH" in capsys.readouterr().err


def test_prista_command_in_the_venv(tmp_path, root):
    # from another folder, without the project's root on the path
    done = subprocess.run([str(root / ".venv" / "bin" / "prista"), "netlist", str(root / "specs" / "dac8_sizes.json"),
                           "--out", str(tmp_path / "netlist")], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "netlist" / "dac8.spice").is_file()
