import copy
import dataclasses
import json
import math
import pathlib

import numpy
import pytest

from prista import model, size

TYPICAL = model.Condition("tt", "tt", "tt", "typical", 25, 1.8)


def flat_gates(ron=1000.0, c_off=10e-15, c_on=30e-15):
    taps = [0.075 * k for k in range(17)]

    def gate(nw, nnf, pw, pnf):
        return {"nfet_w": nw, "nfet_nf": nnf, "pfet_w": pw, "pfet_nf": pnf,
                "ron_ohm": {"tt": [ron] * 17}, "c_off_f": {"tt": [c_off] * 17}, "c_on_f": {"tt": [c_on] * 17}}

    return model.Gates({"taps_v": taps, "gates": {"tgate": gate(10, 4, 40, 8), "tgate_out": gate(5, 2, 20, 4)}})


# the first design point: R_m of l 5.6 um, r 25 kohm, end pieces for a 2.9 kohm path, binary trees
FIRST = model.Design(main_l=5.6, unit_ohm=25000, path_ohm=2900, tree_scale=1, out_scale=1, select_radix=2, out_radix=2)
SINGLE = model.Design(main_l=5.6, unit_ohm=25000, path_ohm=2900, tree_scale=1, out_scale=1, select_radix=16, out_radix=4)


ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def spec():
    return size.load(ROOT / "specs" / "dac8.toml")


# one hand calculation for each kind of figure
def test_reference_current_by_hand():
    # at 25 C the body is at its nominal value: R_m = 352.49 * 5.6 + 32.12 = 2006.06 ohm,
    # r = 3154.60 * 7.93 - 3.46 = 25012.52 ohm, each end piece 3154.60 * 2.73 - 3.46 = 8608.60 ohm
    # with four gates of 725 ohm a path, R_F = 2 * 2900 + 2 * 8608.60 + 15 * 25012.52 = 398204.97 ohm,
    # R_m || R_F = 1996.01 ohm and I = 1.2 / (15 * 2006.06 + 1996.01) = 37.398 uA,
    # within 0.01 % of the plan's 1.2 / (16 * R_m - R_m^2 / (16 * r)) = 37.396 uA
    _, iref = model.curve(FIRST, flat_gates(725.0), TYPICAL, 1.2)
    assert iref.max() * 1e6 == pytest.approx(37.398, abs=0.001)
    plan = 1.2 / (16 * 2006.064 - 2006.064**2 / (16 * 25012.518))
    assert iref.max() == pytest.approx(plan, rel=2e-4)


def test_reference_wiring_by_hand():
    # 50 ohm of wiring at each end: I = 1.2 / (15 * 2006.06 + 1996.01 + 100) = 37.281 uA, and code 0 sits
    # 50 ohm * I = 1.864 mV higher than without it, plus the path's share, (R_m || R_F) / R_F * (P + R_a)
    wired = dataclasses.replace(FIRST, wire_p_ohm=50.0, wire_n_ohm=50.0)
    gates = flat_gates(725.0)
    vout, iref = model.curve(wired, gates, TYPICAL, 1.2)
    assert iref.max() * 1e6 == pytest.approx(1.2 / (15 * 2006.064 + 1996.01 + 100) * 1e6, abs=0.001)
    branch = 2 * 2900 + 2 * 8608.60 + 15 * 25012.52
    loaded = 2006.064 * branch / (2006.064 + branch)
    assert vout[0] == pytest.approx(iref[0] * (50 + loaded / branch * (2900 + 8608.60)), rel=1e-4)
    # and the block's network at code 0 holds the same point
    net, volts = model.solve(wired, gates, TYPICAL, 0, 1.2, 0.5e-12)
    assert volts["vout"] == pytest.approx(vout[0], rel=1e-3)


def test_boundary_dnl_by_hand():
    # four gates of 1 kohm make each path 1100 ohm longer than the 2900 ohm the end pieces assume,
    # so R_F = 2 * 4000 + 2 * 8608.60 + 15 * 25012.52 = 400404.97 ohm and a boundary step is
    # x = (R_m + R_F) / r - 15 = 1.08839 interior steps; with 15 such boundaries among 255 steps,
    # DNL = 240 * 0.08839 / (255 + 15 * 0.08839) = +0.0828 LSB at every boundary, the first at code 16;
    # the plan's rough (2 * 4000 - 2 * 2900) / r gives 0.088
    vout, iref = model.curve(FIRST, flat_gates(1000.0), TYPICAL, 1.2)
    dnl = numpy.diff(vout) / ((vout[-1] - vout[0]) / 255) - 1
    assert dnl[15] == pytest.approx(0.08276, abs=1e-4)
    assert dnl[16 * 13 - 1] == pytest.approx(0.08276, abs=1e-4)
    assert dnl[16] == pytest.approx(-15 * 0.08839 / (255 + 15 * 0.08839), abs=1e-4)


def test_single_level_boundary_dnl_by_hand():
    # one gate of 1 kohm a path, 1900 ohm short of the 2900 ohm the end pieces assume:
    # R_F = 2 * 1000 + 2 * 8608.60 + 15 * 25012.52 = 394404.97 ohm, a boundary step is
    # x = (2006.06 + 394404.97) / 25012.52 - 15 = 0.84850 interior steps, and
    # DNL = 255 * x / (240 + 15 * x) - 1 = -0.14387 LSB at every boundary
    vout, _ = model.curve(SINGLE, flat_gates(1000.0), TYPICAL, 1.2)
    dnl = numpy.diff(vout) / ((vout[-1] - vout[0]) / 255) - 1
    assert dnl[15] == pytest.approx(-0.14387, abs=1e-4)
    assert dnl[16 * 9 - 1] == pytest.approx(-0.14387, abs=1e-4)


@pytest.mark.parametrize("radix, levels", [(2, 4), (4, 2), (16, 1)])
def test_path_has_one_gate_a_level(radix, levels):
    # the interpolating current crosses one gate a level on each side; with gates of 1 kohm
    # and no end pieces, vout at code 0 is I_F * levels * 1 kohm above vrefn
    design = model.Design(5.6, 25000, 0.0, 1, 1, radix, 2)
    gates = flat_gates(1000.0)
    net, volts = model.solve(design, gates, TYPICAL, 0, 1.2, 0.5e-12)
    current = (volts["bottom"] - volts["i0"]) / -model.resistor(model.UNIT_DEVICE, design.end_l(), 1.0)
    assert volts["bottom"] == pytest.approx(current * levels * 1000.0, rel=1e-6)


def test_ngspice_case_is_worse_when_cold(spec):
    # ngspice leaves the resistors at their 27 C value, so at -40 C the gates weigh more against r
    # than in silicon; at 125 C it is the other way round
    gates = flat_gates(6000.0)
    spec = dict(spec, gate_table=gates)
    for temp, coefficients in ((-40, False), (125, True)):
        condition = model.Condition("tt", "tt", "tt", "typical", temp, 1.8)
        vout, iref = model.curve(SINGLE, gates, condition, 1.2, coefficients=coefficients)
        expected = size.static.figures(vout, iref, 1.2, 0.0)["dnl_lsb"]
        vout, iref = model.curve(SINGLE, gates, condition, 1.2, coefficients=not coefficients)
        other = size.static.figures(vout, iref, 1.2, 0.0)["dnl_lsb"]
        assert expected > other
        assert size.static_figures(spec, SINGLE, condition)["dnl_lsb"] == expected


def test_settling_of_one_rc_by_hand():
    # one node of 10 kohm and 1 pF stepping 1.2 V: it leaves the band of 1.2 V / 512 at
    # t = tau * ln(512) = 10 ns * 6.2383 = 62.383 ns
    g, b, c = numpy.array([[1e-4]]), numpy.array([1.2e-4]), numpy.array([1e-12])
    seconds = model.settling_time(g, b, c, numpy.array([0.0]), 0, 1.2 / 512)
    assert seconds * 1e9 == pytest.approx(10 * math.log(512), rel=1e-4)


def test_settling_of_two_rc_by_hand():
    # two equal sections of 10 kohm and 1 pF: the rates are (3 -+ sqrt 5) / 2 / tau, and from a
    # start at 0 V the far node follows 1.2 * (1 - 1.1708 exp(-0.38197 t / tau) + 0.1708 exp(-2.618 t / tau));
    # the slow term reaches 1.2 V / 512 at tau * ln(1.1708 * 512) / 0.38197 = 167.45 ns
    g = numpy.array([[2e-4, -1e-4], [-1e-4, 1e-4]])
    b = numpy.array([1.2e-4, 0.0])
    c = numpy.array([1e-12, 1e-12])
    seconds = model.settling_time(g, b, c, numpy.zeros(2), 1, 1.2 / 512)
    assert seconds * 1e9 == pytest.approx(10 * math.log(0.5 * (1 + 3 / math.sqrt(5)) * 512) / ((3 - math.sqrt(5)) / 2), rel=1e-3)


def test_tau_max_by_hand():
    # 0.25 * 16 * 2006.06 ohm * 0.5 pF = 4.012 ns and 0.25 * 16 * 25 kohm * 0.5 pF = 50 ns
    main, interp = model.tau_max(FIRST, 1.0, 0.5e-12)
    assert main * 1e9 == pytest.approx(4.0121, abs=1e-4)
    assert interp * 1e9 == pytest.approx(50.0, abs=1e-9)


def test_inl_spread_by_hand():
    # sigma_m = 4.64 % um / sqrt(5.73 um * 5.6 um) = 0.8191 %, so 16 * 0.008191 * sqrt(16) / 2 = 0.2621 LSB
    spread = model.mismatch(FIRST)
    assert spread["sigma_main"] == pytest.approx(0.008191, abs=1e-6)
    assert spread["sigma_inl_lsb"] == pytest.approx(0.2621, abs=1e-4)


def test_sfdr_by_hand():
    # 20 * log10(256 / 0.5) = 54.19 dB, and 1.44 LSB of INL is the last that holds 45 dB
    assert model.sfdr_db(0.5) == pytest.approx(54.185, abs=1e-3)
    assert model.sfdr_db(1.42) > 45 > model.sfdr_db(1.46)


def test_hot_body_factor_by_hand():
    # low sheet 1700 ohm/sq at 125 C: tc1 = -1.47e-3 - 5e-7 * 1700 = -2.32e-3, so
    # 0.85 * (1 - 0.232 + 2.7e-6 * 100^2) = 0.85 * 0.795 = 0.6758
    assert model.body_factor("low", 125) == pytest.approx(0.85 * 0.795, abs=1e-4)


# just past each limit, with no margin
def statics_for(spec, changes=None):
    names = [corner.name for corner in spec["corners"]]
    found = {name: {"dnl": 0.2, "dnl_code": 16, "dnl_mismatch": 0.3, "inl": 0.3, "inl_yield": 1.0,
                    "reference_current": 40.0, "sfdr": 50.0} for name in names}
    for condition, _ in spec["crossings"]:
        found[condition.name] = {"dnl": 0.2, "dnl_code": 16, "inl": 0.3}
    found["hot"] = {"reference_current": 50.0}
    for (where, row), value in (changes or {}).items():
        found[where][row] = value
    return found


def settles_for(spec, slow=None):
    found = {corner.name: {(0, 255): 100.0, (255, 0): 90.0} for corner in spec["corners"]}
    for (where, step), value in (slow or {}).items():
        found[where][step] = value
    return found


@pytest.fixture
def plain(spec):
    plain = copy.copy(spec)
    plain["margin"] = {"dnl": 1, "inl": 1, "settling": 1, "reference_current": 1, "sfdr_db": 0}
    return plain


def verdict(spec, statics, settles, row):
    return next(item for item in size.judge(spec, statics, settles) if item[0] == row)


@pytest.mark.parametrize("value, holds", [(60.1, False), (59.9, True)])
def test_hot_current_near_limit(plain, value, holds):
    found = verdict(plain, statics_for(plain, {("hot", "reference_current"): value}), settles_for(plain), "reference_current")
    assert found[1:3] == (value, "hot")
    assert found[4] is holds


@pytest.mark.parametrize("row, value, holds", [("dnl", 0.51, False), ("dnl", 0.49, True), ("inl", 1.01, False),
                                               ("inl", 0.99, True), ("sfdr", 44.9, False), ("sfdr", 45.1, True),
                                               ("inl_yield", 0.949, False), ("inl_yield", 0.951, True)])
def test_rows_near_limit(plain, row, value, holds):
    found = verdict(plain, statics_for(plain, {("ss", row): value}), settles_for(plain), row)
    assert found[1:3] == (value, "ss")
    assert found[4] is holds


@pytest.mark.parametrize("value, holds", [(200.1, False), (199.9, True)])
def test_settling_near_limit(plain, value, holds):
    found = verdict(plain, statics_for(plain), settles_for(plain, {("ss_rlow", (255, 0)): value}), "settling")
    assert found[1:3] == (value, "ss_rlow")
    assert found[4] is holds


def test_crossing_binds_dnl(plain):
    found = verdict(plain, statics_for(plain, {("ss_rlow_1v62_27", "dnl"): 0.51}), settles_for(plain), "dnl")
    assert found[1:3] == (0.51, "ss_rlow_1v62_27")
    assert not found[4]
    found = verdict(plain, statics_for(plain, {("ss_m40", "dnl"): 0.51}), settles_for(plain), "dnl")
    assert found[1:3] == (0.51, "ss_m40")
    assert not found[4]


# worst of unequal values, both orders
@pytest.mark.parametrize("first, second, worst", [(0.3, 0.25, "tt"), (0.25, 0.3, "ff")])
def test_worst_dnl_either_order(plain, first, second, worst):
    statics = statics_for(plain, {("tt", "dnl"): first, ("ff", "dnl"): second})
    assert verdict(plain, statics, settles_for(plain), "dnl")[1:3] == (0.3, worst)


@pytest.mark.parametrize("first, second, worst", [(46.0, 47.0, "tt"), (47.0, 46.0, "ss")])
def test_least_sfdr_either_order(plain, first, second, worst):
    statics = statics_for(plain, {("tt", "sfdr"): first, ("ss", "sfdr"): second})
    assert verdict(plain, statics, settles_for(plain), "sfdr")[1:3] == (46.0, worst)


@pytest.mark.parametrize("up, down", [(150.0, 140.0), (140.0, 150.0)])
def test_worse_full_scale_step_either_order(plain, up, down):
    settles = settles_for(plain, {("ff", (0, 255)): up, ("ff", (255, 0)): down})
    assert verdict(plain, statics_for(plain), settles, "settling")[1:3] == (150.0, "ff")


# specifications that are refused
def write_spec(tmp_path, root, change=None, limits_change=None):
    text = (root / "specs" / "dac8.toml").read_text()
    limits = (root / "signoff" / "dac8.limits.toml").read_text()
    if change:
        text = change(text)
    if limits_change:
        limits = limits_change(limits)
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "specs").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "dac8.limits.toml").write_text(limits)
    (tmp_path / "specs" / "gates.json").write_text((root / "specs" / "gates.json").read_text())
    (tmp_path / "specs" / "dac8.toml").write_text(text)
    return tmp_path / "specs" / "dac8.toml"


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('kit = "sky130"', 'kit = "nokit"'), "unknown kit 'nokit'"),
    (lambda text: text.replace("vref = 1.2\n", ""), "vref: missing"),
    (lambda text: text.replace("bits = 8", 'bits = "eight"'), "bits: not a number"),
    (lambda text: text.replace("load_pf = 0.5", "load_pf = -0.5"), "load_pf: must be positive"),
    (lambda text: text.replace("temp = 125", "temp = nan"), "hot.temp: not a number"),
    (lambda text: text.replace("[margin]", "[margins]"), "unknown key margins"),
    (lambda text: text[:text.index("[margin]")], "margin: missing"),
    (lambda text: text.replace("vref = 1.2", "vref = 1.2\nvref = 1.3"), "not TOML"),
    (lambda text: text.replace('limits = "../signoff/dac8.limits.toml"', 'limits = "../signoff/none.toml"'), "no such limits file"),
    (lambda text: text.replace("vref = 1.2", "vref = 1.3"), "vref: 1.3 V is above 1.2 V"),
    (lambda text: text.replace("vrefn = 0.0", "vrefn = 1.2"), "vrefn: must lie from 0 up to below vref"),
    (lambda text: text.replace("vrefn = 0.0", "vrefn = -0.1"), "vrefn: must lie from 0 up to below vref"),
    (lambda text: text.replace('gates = "gates.json"', 'gates = "."'), "no such gate table"),
    (lambda text: text.replace("vrefp_ohm = 4.8", "vrefp_ohm = -1"), "wiring.vrefp_ohm: must not be negative"),
    (lambda text: text.replace("vrefn_ohm = 4.8", "vrefn_ohm = 4.8\nvrefx_ohm = 1"), "unknown key wiring.vrefx_ohm"),
    (lambda text: "hot = 1\n" + text.replace('[hot]\nres = "low"\ntemp = 125\n', ""), "hot is not a table"),
])
def test_garbled_spec(tmp_path, root, change, words):
    path = write_spec(tmp_path, root, change)
    with pytest.raises(size.SpecError, match=words.replace("(", r"\(").replace(")", r"\)")):
        size.run(path)
    assert not (tmp_path / "specs" / "dac8_sizes.json").exists()


def test_unknown_row_refused(tmp_path, root):
    path = write_spec(tmp_path, root, limits_change=lambda text: text.replace('figure = "fft.sfdr_db"', 'figure = "fft.thd_db"'))
    with pytest.raises(size.SpecError, match="row 'sfdr' of figure 'fft.thd_db' has no figure in the model"):
        size.run(path)


def test_impossible_spec_names_the_row(tmp_path, root, capsys):
    # 60 uA of reference current with 10 ns full-scale settling
    path = write_spec(tmp_path, root, limits_change=lambda text: text.replace(
        'figure = "settle.fs_settle_ns"\nmax = 200', 'figure = "settle.fs_settle_ns"\nmax = 10'))
    with pytest.raises(size.SpecError, match="settling binds: best"):
        size.run(path)
    assert not (tmp_path / "specs" / "dac8_sizes.json").exists()
    assert not (tmp_path / "specs" / "dac8_sizing.md").exists()


def test_committed_sizes_come_from_the_spec(root, spec):
    # the sizes file and report as prista size writes them today
    said = []
    design = size.search(spec, said.append)
    sizes = json.loads((root / "specs" / "dac8_sizes.json").read_text())
    hold = sizes["conditions"]["hold_us"]
    assert sizes == json.loads(json.dumps(size.sizes_of(design, spec, hold_us=hold)))
    # the search says where it is, once for each value of r
    assert len(said) == len(size.UNITS) and said[0].startswith("r 10 kohm (1 of 13)")


@pytest.mark.parametrize("change, words", [
    (lambda table: table["gates"]["tgate"]["ron_ohm"]["tt"].pop(), "tgate.ron_ohm.tt is not 49 positive numbers"),
    (lambda table: table["gates"]["tgate_out"]["c_on_f"]["ss"].__setitem__(3, -1e-15), "tgate_out.c_on_f.ss is not 49"),
    (lambda table: table["gates"].pop("tgate_out"), "not a gate table"),
])
def test_garbled_gate_table(root, change, words):
    table = json.loads((root / "specs" / "gates.json").read_text())
    change(table)
    with pytest.raises(model.ModelError, match=words):
        model.Gates(table)


def test_gate_of_other_proportions_refused(root):
    gates = model.Gates(json.loads((root / "specs" / "gates.json").read_text()))
    sizes = json.loads((root / "specs" / "dac8_sizes.json").read_text())
    sizes["tgate"]["nfp"] = 12
    with pytest.raises(model.ModelError, match="tgate: widths and fingers must keep the measured gate's proportions"):
        model.design_of(sizes, gates)


@pytest.mark.parametrize("slowest, hold", [(600.0, 1.0), (700.0, 1.25), (1166.0, 1.75), (1167.0, 2.0)])
def test_hold_near_its_steps(slowest, hold):
    # 1.5 times the slowest step, rounded up to 0.25 us, at least 1 us: 1.5 * 700 ns = 1.05 us -> 1.25 us,
    # 1.5 * 1166 ns = 1.749 us -> 1.75 us, 1.5 * 1167 ns = 1.7505 us -> 2 us
    middles = {"tt": {(0, 8): 100.0, (0, 200): slowest}, "ss": {(0, 8): None, (0, 216): slowest - 10}}
    assert size.hold_of(middles) == hold


@pytest.mark.parametrize("first, second", [(700.0, 900.0), (900.0, 700.0)])
def test_hold_from_the_slowest_corner_either_order(first, second):
    assert size.hold_of({"tt": {(0, 200): first}, "ss": {(0, 200): second}}) == 1.5
