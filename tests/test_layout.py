import json
import os
import shutil
import subprocess


MAGIC = shutil.which("magic") or "magic"


def run_magic(root, tmp_path, sizes, cell, script):
    source = tmp_path / "sizes.json"
    source.write_text(json.dumps(sizes) if isinstance(sizes, dict) else sizes)
    gds = tmp_path / f"{cell}.gds"
    env = dict(os.environ, PRISTA_ROOT=str(root), PRISTA_SIZES=str(source), PRISTA_CELL=cell, PRISTA_GDS=str(gds))
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    result = subprocess.run(
        [MAGIC, "-dnull", "-noconsole", "-rcfile", rc, str(root / "layout" / script)],
        cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
    )
    return result, gds


def test_tgate_layout_is_written(root, tmp_path, sizes):
    result, gds = run_magic(root, tmp_path, sizes, "tgate", "tgate.tcl")
    assert result.returncode == 0, result.stdout[-2000:]
    assert gds.stat().st_size > 1000


def test_layout_refuses_a_missing_entry(root, tmp_path, sizes):
    del sizes["inverter"]
    result, gds = run_magic(root, tmp_path, sizes, "inverter", "inverter.tcl")
    assert result.returncode != 0
    assert "no entry inverter" in result.stderr
    assert not gds.exists()


def test_layout_refuses_a_negative_width(root, tmp_path, sizes):
    sizes["tgate"]["wp"] = -40
    result, gds = run_magic(root, tmp_path, sizes, "tgate", "tgate.tcl")
    assert result.returncode != 0
    assert "size wp is not a positive number" in result.stderr
    assert not gds.exists()


def test_layout_refuses_garbled_sizes(root, tmp_path):
    result, gds = run_magic(root, tmp_path, '{"tgate": {', "tgate", "tgate.tcl")
    assert result.returncode != 0
    assert not gds.exists()
