import subprocess


def test_model_against_ngspice(root):
    # about two minutes: the static and settling benches at tt on the committed netlists
    done = subprocess.run(["make", "-s", "model-check"], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "every ratio within 1/1.5 and 1.5" in done.stdout
