import math
import subprocess
import sys

import numpy
import pytest

import post
from prista import fft

UPDATES = 256
HOLD = 1e-6
FIRST = 1e-6
EDGE = 1e-9
n = numpy.arange(UPDATES)


def sine_codes(cycles=23, rows=UPDATES):
    return [round(127.5 + 127.5 * math.sin(2 * math.pi * cycles * k / UPDATES)) for k in range(rows)]


def tone(k, dbc=0.0):
    """A sine in the given bin, dbc below the 0.5 V amplitude of the fundamental."""
    return 0.5 * 10 ** (dbc / 20) * numpy.sin(2 * numpy.pi * k * n / UPDATES)


def clean(*spurs):
    return 0.6 + tone(23) + sum((tone(k, dbc) for k, dbc in spurs), numpy.zeros(UPDATES))


def staircase(samples):
    return [(EDGE, samples), (HOLD, samples)]


def write(folder, levels, codes=None, hold=HOLD, stop=None):
    """The bench's two tables, after one update period that is not sampled.

    levels gives the output by hold at times after its edge starts, from the end of the edge
    to the start of the next, with straight lines in between; stop ends the waveform early.
    """
    codes = sine_codes() if codes is None else codes
    starts = FIRST + numpy.arange(len(codes)) * hold
    time = [0.0, FIRST]
    vout = [0.6, 0.6]
    for index, start in enumerate(starts[:UPDATES]):
        for offset, values in levels:
            time.append(start + offset)
            vout.append(values[index])
    if stop is not None:
        last = numpy.interp(stop, time, vout)
        vout = [value for at, value in zip(time, vout) if at < stop] + [last]
        time = [at for at in time if at < stop] + [stop]

    (folder / "conditions.dat").write_text(" vrefp_v          vrefn_v\n 1.2000000000e+00  0.0\n")
    lines = [" time  v(vout)  i(vrefp)"] + [f" {at:.12e}  {value:.12e}  {-40e-6:.12e}" for at, value in zip(time, vout)]
    (folder / "fft_wave.dat").write_text("\n".join(lines) + "\n")
    lines = [" start_s  end_s  code"] + [f" {start:.12e}  {start + hold:.12e}  {code:.6e}" for start, code in zip(starts, codes)]
    (folder / "fft_codes.dat").write_text("\n".join(lines) + "\n")


def figures(folder, root):
    return post.figures("prista.fft", folder, root)


def fails(folder, root, words):
    done = post.run("prista.fft", folder, root)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and words in done.stderr, done.stderr


# figures by hand
def test_third_harmonic_at_minus_50_dbc(tmp_path, root):
    # bins 23 and 69 hold amplitudes a and a * 10^(-50 / 20), so their powers stand at 10^5 and
    # sfdr = 10 log10(10^5) = 50.00 dB; the harmonic is all the distortion, so sndr is 50.00 dB too
    write(tmp_path, staircase(clean((69, -50))))
    found = figures(tmp_path, root)
    assert found["sfdr_db"] == pytest.approx(50.00, abs=0.005)
    assert found["sndr_db"] == pytest.approx(50.00, abs=0.005)
    assert found["spur_bin"] == 69


@pytest.mark.parametrize("spurs, largest", [([(40, -60), (100, -55)], 100), ([(40, -55), (100, -60)], 40)])
def test_larger_spur_either_order(tmp_path, root, spurs, largest):
    # sndr = -10 log10(10^-5.5 + 10^-6) = 54.19 dB
    write(tmp_path, staircase(clean(*spurs)))
    found = figures(tmp_path, root)
    assert found["sfdr_db"] == pytest.approx(55.00, abs=0.005)
    assert found["spur_bin"] == largest
    assert found["sndr_db"] == pytest.approx(-10 * math.log10(10 ** -5.5 + 10 ** -6), abs=0.005)


def test_sine_in_white_noise(tmp_path, root):
    # noise of mean square 0.5^2 / 2 * 10^-4 with no part at DC or in bin 23 puts sndr at exactly
    # 40.00 dB (Parseval), so enob = (40 - 1.76) / 6.02 = 6.352
    noise = numpy.random.default_rng(5).normal(size=UPDATES)
    basis = numpy.column_stack([numpy.ones(UPDATES), tone(23), numpy.cos(2 * numpy.pi * 23 * n / UPDATES)])
    noise -= basis @ numpy.linalg.lstsq(basis, noise, rcond=None)[0]
    noise *= math.sqrt(0.125e-4 / numpy.mean(noise ** 2))
    write(tmp_path, staircase(clean() + noise))
    found = figures(tmp_path, root)
    assert found["sndr_db"] == pytest.approx(40.00, abs=0.005)
    assert found["enob"] == pytest.approx(6.352, abs=0.001)


def test_spur_at_nyquist(tmp_path, root):
    # 0.5 * 10^-2.5 * (-1)^n has a mean square of its amplitude squared, twice that of a sine
    # of the same amplitude, so it stands at -50 + 3.01 dBc and sfdr = 46.99 dB in bin 128
    samples = clean() + 0.5 * 10 ** -2.5 * (-1.0) ** n
    write(tmp_path, staircase(samples))
    found = figures(tmp_path, root)
    assert found["sfdr_db"] == pytest.approx(50 - 10 * math.log10(2), abs=0.005)
    assert found["spur_bin"] == 128


# the sample instant
def test_sampled_before_the_edge(tmp_path, root):
    # for 20 ns after each edge the output carries a spur in bin 50 at -30 dBc; before the next
    # edge it is the sine with its -60 dBc harmonic alone
    settled = clean((69, -60))
    glitch = settled + tone(50, -30)
    write(tmp_path, [(EDGE, glitch), (20e-9, glitch), (21e-9, settled), (HOLD, settled)])
    found = figures(tmp_path, root)
    assert found["sfdr_db"] == pytest.approx(60.00, abs=0.005)
    assert found["spur_bin"] == 69
    # sampled 10 ns after each edge instead
    assert fft.figures(glitch)["sfdr_db"] == pytest.approx(30.00, abs=0.005)


def test_sampled_10_ns_before_the_edge(tmp_path, root):
    # the output ramps from settled - d to settled + d over the last 20 ns of each hold, d being a
    # -30 dBc spur in bin 50: only the midpoint, 10 ns before the edge, is free of it, and a sample
    # 15 ps off leaves 0.0015 d there, which pulls sndr 0.01 dB below 60.00
    settled = clean((69, -60))
    away = tone(50, -30)
    write(tmp_path, [(EDGE, settled - away), (HOLD - 20e-9, settled - away), (HOLD, settled + away)])
    found = figures(tmp_path, root)
    assert found["sfdr_db"] == pytest.approx(60.00, abs=0.005)
    assert found["sndr_db"] == pytest.approx(60.00, abs=0.005)


# just past each limit of the record
@pytest.mark.parametrize("hold, refused", [(HOLD + 2e-12, True), (HOLD - 2e-12, True),
                                           (HOLD + 0.5e-12, False), (HOLD - 0.5e-12, False)])
def test_hold_near_limit(tmp_path, root, hold, refused):
    write(tmp_path, staircase(clean((69, -50))), hold=hold)
    if refused:
        fails(tmp_path, root, "not 1 us within 1 ps")
    else:
        assert figures(tmp_path, root)["sfdr_db"] == pytest.approx(50.00, abs=0.005)


def test_hold_out_of_step(tmp_path, root):
    write(tmp_path, staircase(clean()))
    lines = (tmp_path / "fft_codes.dat").read_text().splitlines()
    start, end, code = map(float, lines[100].split())
    lines[100] = f" {start + 2e-12:.12e}  {end + 2e-12:.12e}  {code:.6e}"
    (tmp_path / "fft_codes.dat").write_text("\n".join(lines) + "\n")
    fails(tmp_path, root, "row 101 starts at")


@pytest.mark.parametrize("codes, words", [(sine_codes(cycles=22), "not 23 cycles of the sine in 256 updates; row 3 has"),
                                          (sine_codes(cycles=24), "not 23 cycles of the sine in 256 updates; row 3 has"),
                                          (sine_codes(rows=255), "255 rows, not 256"),
                                          (sine_codes(rows=257), "257 rows, not 256")])
def test_codes_not_the_row(tmp_path, root, codes, words):
    write(tmp_path, staircase(clean()), codes=codes)
    fails(tmp_path, root, words)


@pytest.mark.parametrize("short, refused", [(1e-12, True), (0.0, False)])
def test_waveform_ends_near_last_sample(tmp_path, root, short, refused):
    last = FIRST + UPDATES * HOLD - 10e-9
    write(tmp_path, staircase(clean()), stop=last - short)
    if refused:
        fails(tmp_path, root, "the sample of row 257 at 256.9900000 us lies outside the waveform")
    else:
        figures(tmp_path, root)


# records that cannot be read
@pytest.mark.parametrize("name", ["fft_wave.dat", "fft_codes.dat"])
def test_missing_record(tmp_path, root, name):
    write(tmp_path, staircase(clean()))
    (tmp_path / name).unlink()
    fails(tmp_path, root, f"{name}: no such file")


@pytest.mark.parametrize("name, keep, words", [("fft_codes.dat", 201, "200 rows, not 256"),
                                               ("fft_wave.dat", 301, "lies outside the waveform"),
                                               ("fft_wave.dat", 1, "header only"),
                                               ("fft_codes.dat", 0, "empty")])
def test_short_record(tmp_path, root, name, keep, words):
    write(tmp_path, staircase(clean()))
    lines = (tmp_path / name).read_text().splitlines()
    (tmp_path / name).write_text("".join(line + "\n" for line in lines[:keep]))
    fails(tmp_path, root, words)


@pytest.mark.parametrize("name, line", [("fft_wave.dat", " 1.0e-06  volts  -4.0e-05"),
                                        ("fft_wave.dat", " 1.0e-06  6.0e-01"),
                                        ("fft_codes.dat", " 1.0e-06  2.0e-06  one"),
                                        ("fft_codes.dat", " 1.0e-06  2.0e-06"),
                                        ("fft_codes.dat", " 1.0e-06  2.0e-06  nan")])
def test_garbled_record(tmp_path, root, name, line):
    write(tmp_path, staircase(clean()))
    lines = (tmp_path / name).read_text().splitlines()
    lines[2] = line
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    fails(tmp_path, root, f"{name}: row 3 is not 3 finite numbers")


def test_garbled_header(tmp_path, root):
    write(tmp_path, staircase(clean()))
    (tmp_path / "fft_codes.dat").write_text((tmp_path / "fft_codes.dat").read_text().replace("end_s", "stop_s", 1))
    fails(tmp_path, root, "first line is not the header start_s end_s code")


def test_time_going_back(tmp_path, root):
    write(tmp_path, staircase(clean()))
    lines = (tmp_path / "fft_wave.dat").read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    (tmp_path / "fft_wave.dat").write_text("\n".join(lines) + "\n")
    fails(tmp_path, root, "time does not rise")


def test_no_folder(root):
    done = subprocess.run([sys.executable, "-m", "prista.fft"], cwd=root, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


# second checks
def command(root, *arguments):
    done = subprocess.run([sys.executable, "-m", "prista.fft", *arguments], cwd=root, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    return done, {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_ideal_quantiser(root):
    # the amplitude of each bin by its own correlation with a cosine and a sine, bin 128 by that with (-1)^n
    codes = numpy.array(sine_codes(), dtype=float)
    phase = 2 * numpy.pi * numpy.outer(numpy.arange(1, 128), n) / UPDATES
    amplitude = 2 / UPDATES * numpy.hypot(numpy.cos(phase) @ codes, numpy.sin(phase) @ codes)
    amplitude = numpy.append(amplitude, abs((-1.0) ** n @ codes) / UPDATES)
    spurs = numpy.delete(amplitude, 22)
    spur = int(numpy.argmax(spurs))

    done, found = command(root, "--ideal")
    assert done.returncode == 0, done.stderr
    assert found["sfdr_db"] == pytest.approx(20 * math.log10(amplitude[22] / spurs[spur]), abs=1e-4)
    assert found["spur_bin"] == spur + 2
    assert found["sfdr_db"] == pytest.approx(58.90, abs=0.005)


def test_static_curve(tmp_path, root):
    # a straight curve gives the ideal quantiser's figures; one bowed by 2 LSB * sin(pi c / 255)^2, that is
    # 1 + cos(pi sin(theta)) LSB on the sine, adds a second harmonic of 2 J2(pi) = 0.9709 LSB against the
    # fundamental's 127.5 LSB, so sfdr = 20 log10(127.5 / 0.9709) = 42.37 dB, within 0.1 dB of the
    # quantised figure
    codes = numpy.arange(256)
    rows = "".join(f" {code:.10e}  {0.002 + 0.0046 * code:.10e}  {37e-6:.10e}\n" for code in codes)
    (tmp_path / "static.dat").write_text(" codes vout_v iref_a\n" + rows)
    done, straight = command(root, "--static", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert straight == pytest.approx(command(root, "--ideal")[1], abs=1e-4)

    bowed = 0.002 + 0.0046 * (codes + 2 * numpy.sin(numpy.pi * codes / 255) ** 2)
    rows = "".join(f" {code:.10e}  {output:.10e}  {37e-6:.10e}\n" for code, output in zip(codes, bowed))
    (tmp_path / "static.dat").write_text(" codes vout_v iref_a\n" + rows)
    done, found = command(root, "--static", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert found["spur_bin"] == 46
    assert found["sfdr_db"] == pytest.approx(42.37, abs=0.1)


def test_static_curve_missing(tmp_path, root):
    done, _ = command(root, "--static", str(tmp_path))
    assert done.returncode != 0
    assert done.stderr.splitlines() == [f"prista.fft: {tmp_path}/static.dat: no such file"]


def write_curve(folder, outputs):
    rows = "".join(f" {code:.10e}  {output:.10e}  {37e-6:.10e}\n" for code, output in enumerate(outputs))
    (folder / "static.dat").write_text(" codes vout_v iref_a\n" + rows)


@pytest.mark.parametrize("peak, sfdr, within", [("2", 42.37, 0.1), ("1", 48.39, 0.2)])
def test_static_curve_inl_scaled(tmp_path, root, peak, sfdr, within):
    # the bow above at 2 LSB kept, and halved to 1 LSB: its second harmonic falls to J2(pi) = 0.4854 LSB,
    # so sfdr = 20 log10(127.5 / 0.4854) = 48.39 dB; the quantised sine's own part of bin 46 moves the
    # smaller spur more, and the run gives 48.24 dB
    codes = numpy.arange(256)
    write_curve(tmp_path, 0.002 + 0.0046 * (codes + 2 * numpy.sin(numpy.pi * codes / 255) ** 2))
    done, found = command(root, "--static", str(tmp_path), "--inl", peak)
    assert done.returncode == 0, done.stderr
    assert found["spur_bin"] == 46
    assert found["sfdr_db"] == pytest.approx(sfdr, abs=within)


@pytest.mark.parametrize("arguments", [["--inl", "0.3"], ["--static", "FOLDER", "--inl", "-0.1"],
                                       ["--static", "FOLDER", "--inl", "small"]])
def test_inl_scale_refused(tmp_path, root, arguments):
    write_curve(tmp_path, 0.002 + 0.0046 * numpy.arange(256))
    done, _ = command(root, *[str(tmp_path) if word == "FOLDER" else word for word in arguments])
    assert done.returncode == 2
    assert "--inl" in done.stderr


def test_straight_curve_has_no_inl_to_scale(tmp_path, root):
    write_curve(tmp_path, 0.002 + 0.0046 * numpy.arange(256))
    done, _ = command(root, "--static", str(tmp_path), "--inl", "0.3")
    assert done.returncode == 1
    assert done.stderr.splitlines() == ["prista.fft: the curve has no INL to scale"]
