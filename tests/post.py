"""Runs a post script of the benches (python -m prista.static or prista.settle) on a folder of tables."""

import subprocess
import sys


def subprocess_run(module, root, env):
    return subprocess.run([sys.executable, "-m", module], cwd=root, capture_output=True, text=True, env=env)


def run(module, folder, root):
    return subprocess_run(module, root, {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figures(module, folder, root):
    """The figures that the script prints, by name; the script must pass."""
    done = run(module, folder, root)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def fails(module, folder, root, words):
    """The script must fail, print no figure and name the fault in words."""
    done = run(module, folder, root)
    assert done.returncode != 0
    assert done.stdout == ""
    assert words in done.stderr, done.stderr
