import math
import subprocess
import sys

import numpy
import pytest

import post

LSB = 1.2 / 256
HOLD = 1e-6
EDGE = 100e-12
SAMPLE = 0.5e-9


IREF = 40e-6


def sequence():
    """The codes of benches/settle.sp, one a 1 us slot."""
    codes = [0, 255, 0]
    for k in range(16):
        codes += [16 * k + 8, 0]
    codes[-1] = 255
    for k in range(16):
        codes += [16 * k + 8, 255]
    return codes[:-1] + [127, 128, 127]


def final(code, moved=None):
    return 0.0017 + (code + (moved or {}).get(code, 0)) * LSB


def response(tau=20e-9, taus=None, shapes=None, moved=None):
    """Time and output: each slot settles from where the last one ended towards its code's final value.

    taus gives a time constant by (from, to) step; shapes gives a function of the time since the edge
    that replaces the exponential for a step; moved shifts the final value of a code by some LSB.
    """
    codes = sequence()
    per_slot = int(round(HOLD / SAMPLE))
    # the transient stops at the end of the last slot, as the bench's does
    time = numpy.arange(len(codes) * per_slot + 1) * SAMPLE
    vout = numpy.empty_like(time)
    vout[:per_slot] = final(codes[0])
    for s in range(1, len(codes)):
        step = (codes[s - 1], codes[s])
        slot = slice(s * per_slot, (s + 1) * per_slot + (s == len(codes) - 1))
        since = time[slot] - (s * HOLD + EDGE / 2)
        start = vout[s * per_slot - 1]
        end = final(codes[s], moved)
        if shapes and step in shapes:
            vout[slot] = shapes[step](since, start, end)
        else:
            t = (taus or {}).get(step, tau)
            vout[slot] = end + (start - end) * numpy.exp(-numpy.maximum(since, 0) / t)
    return time, vout


def write(folder, time, vout, drop_step=None, final_header="final_codes             final_v", iref=None, vrefp=1.2,
          moved=None):
    """The bench's four tables; iref is the current out of vrefp, 40 uA throughout unless given."""
    (folder / "conditions.dat").write_text(f" vrefp_v          vrefn_v\n {vrefp:.10e}  0.0\n")
    codes = sequence()
    iref = numpy.full_like(time, IREF) if iref is None else iref
    # the bench writes i(vrefp), the current into the source, which is minus the current it gives
    lines = [" time  v(vout)  i(vrefp)"] + [f" {t:.12e}  {v:.12e}  {-i:.12e}" for t, v, i in zip(time, vout, iref)]
    (folder / "settle_wave.dat").write_text("\n".join(lines) + "\n")
    finals = [0, 255] + [16 * k + 8 for k in range(16)] + [127, 128]
    lines = [f" {final_header}"] + [f" {code:.6e}  {final(code, moved):.12e}" for code in finals]
    (folder / "settle_final.dat").write_text("\n".join(lines) + "\n")
    lines = [" edge_s  end_s  from_code  to_code"]
    for s in range(1, len(codes)):
        if (codes[s - 1], codes[s]) != drop_step:
            lines.append(f" {s * HOLD + EDGE / 2:.12e}  {(s + 1) * HOLD:.12e}  {codes[s - 1]:.6e}  {codes[s]:.6e}")
    (folder / "settle_steps.dat").write_text("\n".join(lines) + "\n")


def figures(folder, root):
    return post.figures("prista.settle", folder, root)


def fails(folder, root, words):
    post.fails("prista.settle", folder, root, words)


def test_single_rc_by_hand(tmp_path, root):
    # one RC of tau = 20 ns: a full-scale step of 255 LSB leaves the band of 0.5 LSB when
    # 255 * exp(-t / tau) = 0.5, so t = tau * ln(510) = 20 ns * 6.2344 = 124.69 ns, and
    # tau * ln(512) = 124.77 ns is within 0.1 % of it
    write(tmp_path, *response(tau=20e-9))
    found = figures(tmp_path, root)
    assert found["fs_settle_ns"] == pytest.approx(20 * math.log(510), rel=1e-3)
    assert found["fs_settle_ns"] == pytest.approx(20 * math.log(512), rel=2e-3)
    # into code 248 from code 0: 248 LSB, so 20 ns * ln(496) = 124.13 ns, the slowest of the 32
    assert found["worst_settle_ns"] == pytest.approx(20 * math.log(496), rel=1e-3)
    assert (found["worst_settle_from_code"], found["worst_settle_to_code"]) == (0, 248)
    # into code 8 from code 0: 8 LSB, so 20 ns * ln(16) = 55.45 ns
    assert found["settle_0_to_8_ns"] == pytest.approx(20 * math.log(16), rel=1e-3)
    assert len([name for name in found if name.startswith("settle_")]) == 36


def late_excursion(seconds):
    """Settled at once, then outside the band from 50 ns until the given time after the edge."""
    def shape(since, start, end):
        away = (since > 50e-9) & (since < seconds)
        return numpy.where(since < 0, start, end + numpy.where(away, 0.8 * LSB, 0.0))
    return shape


@pytest.mark.parametrize("seconds", [199.9e-9, 200.1e-9])
def test_band_exit_near_limit(tmp_path, root, seconds):
    write(tmp_path, *response(shapes={(255, 0): late_excursion(seconds)}))
    found = figures(tmp_path, root)
    # the last exit is the end of the excursion, within one sample of 0.5 ns
    assert found["fs_settle_ns"] == pytest.approx(seconds * 1e9, abs=0.5)
    assert (found["fs_settle_ns"] > 200) == (seconds > 200e-9)


@pytest.mark.parametrize("taus, worst", [({(0, 255): 30e-9, (255, 0): 25e-9}, 30 * math.log(510)),
                                         ({(0, 255): 25e-9, (255, 0): 30e-9}, 30 * math.log(510))])
def test_worse_full_scale_step(tmp_path, root, taus, worst):
    write(tmp_path, *response(taus=taus))
    assert figures(tmp_path, root)["fs_settle_ns"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("taus, step", [({(0, 72): 40e-9, (255, 184): 35e-9}, (0, 72)),
                                        ({(0, 72): 35e-9, (255, 184): 40e-9}, (255, 184))])
def test_slowest_step(tmp_path, root, taus, step):
    # both steps are 72 LSB or 71 LSB; 40 ns * ln(144) = 198.8 ns, against 124 ns for the rest
    write(tmp_path, *response(taus=taus))
    found = figures(tmp_path, root)
    assert (found["worst_settle_from_code"], found["worst_settle_to_code"]) == step
    size = abs(final(step[1]) - final(step[0])) / LSB
    assert found["worst_settle_ns"] == pytest.approx(40 * math.log(2 * size), rel=1e-3)


def test_one_code_step_by_hand(tmp_path, root):
    # 127 to 128 and back are 1 LSB: with tau = 20 ns the output enters the band of 0.5 LSB at
    # 20 ns * ln(2) = 13.86 ns
    write(tmp_path, *response(tau=20e-9))
    found = figures(tmp_path, root)
    assert found["settle_127_to_128_ns"] == pytest.approx(20 * math.log(2), rel=1e-3)
    assert found["settle_128_to_127_ns"] == pytest.approx(20 * math.log(2), rel=1e-3)


@pytest.mark.parametrize("apart, seconds", [(0.55, 20e-9 * math.log(1.1)), (0.45, 0.0)])
def test_one_code_step_near_the_band(tmp_path, root, apart, seconds):
    # code 128 moved down to lie 0.55 or 0.45 LSB above code 127: the first leaves the band for
    # 20 ns * ln(0.55 / 0.5) = 1.91 ns, the second starts within it and settles in 0 ns
    moved = {128: apart - 1}
    write(tmp_path, *response(tau=20e-9, moved=moved), moved=moved)
    found = figures(tmp_path, root)
    assert found["settle_127_to_128_ns"] == pytest.approx(seconds * 1e9, abs=0.01)
    assert found["settle_128_to_127_ns"] == pytest.approx(seconds * 1e9, abs=0.01)
    assert found["fs_settle_ns"] == pytest.approx(20 * math.log(510), rel=1e-3)


def test_longer_step_within_the_band_fails(tmp_path, root):
    # 0 to 8 already at its final value when its edge comes: the output did not follow the codes
    write(tmp_path, *response(shapes={(0, 8): lambda since, start, end: numpy.full_like(since, end)}))
    fails(tmp_path, root, "already within 0.5 LSB")


def run(folder, root):
    done = post.run("prista.settle", folder, root)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}, done.stderr


def test_unsettled_middle_step(tmp_path, root):
    # 0 to 120 with tau 400 ns is about 120 * exp(-2.5) = 9.8 LSB away at the end of its window: its own
    # figure and worst_settle_ns are missing and named, the full-scale figure and every other step stand
    write(tmp_path, *response(taus={(0, 120): 400e-9}))
    found, said = run(tmp_path, root)
    assert "step 0 to 120 is" in said and "worst_settle_ns is not printed" in said
    assert "settle_0_to_120_ns" not in found and "worst_settle_ns" not in found
    assert found["fs_settle_ns"] == pytest.approx(20 * math.log(510), rel=1e-3)
    assert found["settle_0_to_136_ns"] == pytest.approx(20 * math.log(2 * 136), rel=1e-3)


def test_unsettled_full_scale_step(tmp_path, root):
    # 255 to 0 unsettled voids fs_settle_ns alone; the slowest step into a code 16k+8 stands
    write(tmp_path, *response(taus={(255, 0): 400e-9}))
    found, said = run(tmp_path, root)
    assert "step 255 to 0 is" in said and "fs_settle_ns is not printed" in said
    assert "fs_settle_ns" not in found and "settle_255_to_0_ns" not in found
    assert found["settle_0_to_255_ns"] == pytest.approx(20 * math.log(510), rel=1e-3)
    assert (found["worst_settle_from_code"], found["worst_settle_to_code"]) == (0, 248)


def test_band_in_lsb_of_the_runs_vref(tmp_path, root):
    # the steps are laid out in 1.2 V / 256 but the run's vrefp is 1.0 V, so the band is 1.0 V / 512:
    # a full-scale step of 255 * 1.2 / 256 V leaves it at tau * ln(510 * 1.2) = 20 ns * 6.4167 = 128.3 ns
    write(tmp_path, *response(tau=20e-9), vrefp=1.0)
    found = figures(tmp_path, root)
    assert found["fs_settle_ns"] == pytest.approx(20 * math.log(510 * 1.2), rel=1e-3)


def test_no_conditions(tmp_path, root):
    write(tmp_path, *response())
    (tmp_path / "conditions.dat").unlink()
    fails(tmp_path, root, "conditions.dat: no such file")


def test_step_not_run(tmp_path, root):
    write(tmp_path, *response(), drop_step=(255, 40))
    fails(tmp_path, root, "steps not run: 255 to 40")


@pytest.mark.parametrize("name", ["settle_wave.dat", "settle_final.dat", "settle_steps.dat"])
def test_missing_file(tmp_path, root, name):
    write(tmp_path, *response())
    (tmp_path / name).unlink()
    fails(tmp_path, root, "no such file")


@pytest.mark.parametrize("name", ["settle_wave.dat", "settle_final.dat", "settle_steps.dat"])
def test_empty_file(tmp_path, root, name):
    write(tmp_path, *response())
    (tmp_path / name).write_text("")
    fails(tmp_path, root, "empty")


@pytest.mark.parametrize("line", [" 1.0e-09  0.1", " 1.0e-09  nan  0", " 1.0e-09  1.2e-0x  0", " 1.0e-09  0.1  0.2  0.3"])
def test_garbled_row(tmp_path, root, line):
    write(tmp_path, *response())
    lines = (tmp_path / "settle_wave.dat").read_text().splitlines()
    lines[3] = line
    (tmp_path / "settle_wave.dat").write_text("\n".join(lines) + "\n")
    fails(tmp_path, root, "row 4")


def test_garbled_header(tmp_path, root):
    write(tmp_path, *response(), final_header="codes final")
    fails(tmp_path, root, "header")


def test_time_going_back(tmp_path, root):
    time, vout = response()
    time[1000], time[1001] = time[1001], time[1000]
    write(tmp_path, time, vout)
    fails(tmp_path, root, "time does not rise")


def slot_start(step):
    codes = sequence()
    index = next(s for s in range(1, len(codes)) if (codes[s - 1], codes[s]) == step)
    return index * HOLD + EDGE / 2


def test_vrefp_current_by_hand(tmp_path, root):
    # on the step 0 to 255 the current jumps to 40 uA + 2 mA at the first sample after the edge and
    # decays with 5 ns: the peak is 2040 uA and the charge beyond the final 40 uA is 2 mA * 5 ns = 10 pC
    time, vout = response()
    iref = numpy.full_like(time, IREF)
    since = time - slot_start((0, 255))
    first = since[since >= 0].min()
    pulse = (since >= first) & (since < HOLD)
    iref += numpy.where(pulse, 2e-3 * numpy.exp(-numpy.maximum(since - first, 0) / 5e-9), 0)
    write(tmp_path, time, vout, iref=iref)
    found = figures(tmp_path, root)
    assert found["vrefp_peak_0_to_255_ua"] == pytest.approx(2040, rel=2e-3)
    assert found["vrefp_charge_0_to_255_pc"] == pytest.approx(10.0, rel=0.02)
    assert found["vrefp_peak_255_to_0_ua"] == pytest.approx(40)
    assert found["vrefp_charge_255_to_0_pc"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_vrefp_peak_either_order(tmp_path, root, first, second):
    # two pulses in the window of the step 127 to 128; the peak is the larger, whichever comes first
    time, vout = response()
    iref = numpy.full_like(time, IREF)
    since = time - slot_start((127, 128))
    iref[numpy.argmin(abs(since - 10e-9))] += first
    iref[numpy.argmin(abs(since - 30e-9))] += second
    write(tmp_path, time, vout, iref=iref)
    assert figures(tmp_path, root)["vrefp_peak_127_to_128_ua"] == pytest.approx(3040)


def test_excursion_outside_the_step(tmp_path, root):
    # 127 to 128 dips 3 LSB below its start before it settles; 128 to 127 stays inside its span
    def dip(since, start, end):
        away = (since > 5e-9) & (since < 20e-9)
        return numpy.where(since < 5e-9, start, numpy.where(away, start - 3 * LSB, end))
    write(tmp_path, *response(shapes={(127, 128): dip}))
    found = figures(tmp_path, root)
    assert found["excursion_127_to_128_lsb"] == pytest.approx(3.0, abs=0.01)
    assert found["excursion_128_to_127_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert found["excursion_0_to_255_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_no_folder(root):
    done = subprocess.run([sys.executable, "-m", "prista.settle"], cwd=root, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


def full_scale(folder, root):
    done = subprocess.run([sys.executable, "-m", "prista.settle", "--full-scale"], cwd=root, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    return done, {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_full_scale_alone(tmp_path, root):
    # the first three slots of the sequence, as benches/fullscale.sp runs them: 20 ns * ln(510)
    time, vout = response(tau=20e-9)
    slots = time <= 3 * HOLD
    write(tmp_path, time[slots], vout[slots])
    lines = (tmp_path / "settle_steps.dat").read_text().splitlines()
    (tmp_path / "settle_steps.dat").write_text("\n".join(lines[:3]) + "\n")
    done, found = full_scale(tmp_path, root)
    assert done.returncode == 0, done.stderr
    assert found["fs_settle_ns"] == pytest.approx(20 * math.log(510), rel=1e-3)
    assert set(found) == {"fs_settle_ns", "settle_0_to_255_ns", "settle_255_to_0_ns"} | {
        f"{name}_{step}_{unit}" for step in ("0_to_255", "255_to_0")
        for name, unit in (("vrefp_peak", "ua"), ("vrefp_charge", "pc"), ("excursion", "lsb"))}
    # the whole bench's tables hold the same two steps
    write(tmp_path, *response(tau=20e-9))
    assert full_scale(tmp_path, root)[1]["fs_settle_ns"] == pytest.approx(found["fs_settle_ns"], rel=1e-9)


def test_full_scale_step_missing(tmp_path, root):
    write(tmp_path, *response(), drop_step=(255, 0))
    done, found = full_scale(tmp_path, root)
    assert done.returncode != 0 and not found
    assert "steps not run: 255 to 0" in done.stderr
