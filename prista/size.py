"""prista size: sizes of dac8 from a specification, by the sizing model."""

import json
import math
import os
import pathlib
import tomllib

from . import kit, model, settle, static

ROWS = {
    "dnl": "static.dnl_lsb",
    "dnl_mismatch": "static.dnl_lsb",
    "inl": "static.inl_lsb",
    "inl_yield": "static.inl_ok",
    "reference_current": "static.iref_ua",
    "settling": "settle.fs_settle_ns",
    "sfdr": "fft.sfdr_db",
}
STRETCH = {"settling_fast": "settle.fs_settle_ns", "worst_settling": "settle.worst_settle_ns", "area": "dac8.area_um2"}

UNITS = range(10000, 40001, 2500)
TREE_SCALES = (2, 3, 4, 5, 6, 8)
OUT_SCALES = (0.5, 1, 1.5, 2)
SELECT_RADIX = 16
AREA_SLACK = 0.05
OUT_RADICES = (4, 2)
LENGTH_STEP = 0.1
END_MIN_UM = 1.0
HOLD_MARGIN = 1.5
HOLD_STEP_US = 0.25
HOLD_MIN_US = 1.0


class SpecError(ValueError):
    """A specification that prista size refuses; nothing is written."""


# specification
def number(table, key, where, whole=False):
    if key not in table:
        raise SpecError(f"{where}{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}{key}: not a number ({value!r})")
    if whole and value != int(value):
        raise SpecError(f"{where}{key}: not a whole number ({value!r})")
    return value


def read_toml(path, what):
    path = pathlib.Path(path)
    if path.is_dir():
        raise SpecError(f"{path}: a folder, not a {what}")
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such {what}")
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot read the {what} ({error.__class__.__name__})")
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})")


PATHS = ("limits", "gates", "sizes", "report")


def load(path):
    """The specification with its limits rows, corners, crossings and gate table; every path in it is
    taken relative to the specification's own folder, and spec["paths"] holds them resolved."""
    path = pathlib.Path(path)
    spec = read_toml(path, "specification")
    base = path.parent
    if spec.get("kit") != model.KIT:
        raise SpecError(f"kit: unknown kit {spec.get('kit')!r}, only {model.KIT!r} is supported")
    for key in ("bits", "main_bits"):
        number(spec, key, "", whole=True)
    if (spec["bits"], spec["main_bits"]) != (8, 4):
        raise SpecError(f"bits, main_bits: the model is written for 8 bits with 4 main bits, got {spec['bits']} and {spec['main_bits']}")
    for key in ("vref", "vdd", "load_pf"):
        if number(spec, key, "") <= 0:
            raise SpecError(f"{key}: must be positive")
    spec.setdefault("vrefn", 0.0)
    if not 0 <= number(spec, "vrefn", "") < spec["vref"]:
        raise SpecError(f"vrefn: must lie from 0 up to below vref ({spec['vref']:g} V), got {spec['vrefn']:g}")
    for key in PATHS:
        if not isinstance(spec.get(key), str) or not spec[key]:
            raise SpecError(f"{key}: missing path")
    spec["paths"] = {key: base / spec[key] for key in PATHS}
    wiring = spec.get("wiring", {})
    if not isinstance(wiring, dict) or set(wiring) - {"vrefp_ohm", "vrefn_ohm"}:
        raise SpecError("wiring: only vrefp_ohm and vrefn_ohm are known")
    wiring = {key: 0.0 for key in ("vrefp_ohm", "vrefn_ohm")} | wiring
    for key in wiring:
        if number(wiring, key, "wiring.") < 0:
            raise SpecError(f"wiring.{key}: must not be negative")
    spec["wiring"] = {"wire_p_ohm": float(wiring["vrefp_ohm"]), "wire_n_ohm": float(wiring["vrefn_ohm"])}
    hot = spec.get("hot")
    if not isinstance(hot, dict) or hot.get("res") not in model.SHEET:
        raise SpecError("hot.res: missing or not one of typical, high, low")
    number(hot, "temp", "hot.")
    number(hot, "max_iref_ua", "hot.")
    margin = spec.get("margin")
    if not isinstance(margin, dict):
        raise SpecError("margin: missing")
    for key in ("dnl", "inl", "settling", "reference_current"):
        if not 0 < number(margin, key, "margin.") <= 1:
            raise SpecError(f"margin.{key}: must lie in (0, 1]")
    if number(margin, "sfdr_db", "margin.") < 0:
        raise SpecError("margin.sfdr_db: must not be negative")

    limits = read_toml(spec["paths"]["limits"], "limits file")
    if limits.get("kit") != model.KIT:
        raise SpecError(f"{spec['limits']}: kit {limits.get('kit')!r} is not {model.KIT!r}")
    spec["rows"] = rows(limits, spec["limits"])
    spec["corners"] = corners(limits, spec["limits"], spec["vdd"])
    spec["crossings"] = crossings(spec.get("crossing", []))
    gates = spec["paths"]["gates"]
    try:
        spec["gate_table"] = model.Gates(json.loads(gates.read_text()))
    except (FileNotFoundError, IsADirectoryError):
        raise SpecError(f"{gates}: no such gate table")
    except (json.JSONDecodeError, UnicodeDecodeError, model.ModelError) as error:
        raise SpecError(f"{gates}: {error}")
    top = float(spec["gate_table"].taps.max())
    if spec["vref"] > top + 1e-9:
        raise SpecError(f"vref: {spec['vref']:g} V is above {top:g} V, the highest tap at which the gate table "
                        f"was measured")
    if spec["vref"] > spec["vdd"]:
        raise SpecError(f"vref: {spec['vref']:g} V is above vdd ({spec['vdd']:g} V)")
    return spec


def rows(limits, where):
    found = {}
    for row in limits.get("spec", []):
        name = row.get("name")
        known = STRETCH if row.get("stretch") else ROWS
        if name not in known or row.get("figure") != known[name]:
            raise SpecError(f"{where}: row {name!r} of figure {row.get('figure')!r} has no figure in the model")
        bounds = [key for key in ("max", "min") if key in row]
        if len(bounds) != 1:
            raise SpecError(f"{where}: row {name} needs exactly one of max and min")
        found[name] = {"bound": bounds[0], "limit": number(row, bounds[0], f"{where}: {name}."),
                       "stretch": bool(row.get("stretch")), "unit": row.get("unit", "")}
    missing = sorted(set(ROWS) - set(found))
    if missing:
        raise SpecError(f"{where}: rows {', '.join(missing)} missing")
    return found


def corners(limits, where, vdd):
    found = []
    for corner in limits.get("corner", []):
        name = corner.get("name")
        if not isinstance(name, str):
            raise SpecError(f"{where}: a corner has no name")
        res = corner.get("res", "typical")
        if res not in model.SHEET:
            raise SpecError(f"{where}: corner {name}: res {res!r} is not one of typical, high, low")
        found.append(model.Condition(name, name, name, res, number(corner, "temp", f"{where}: {name}."),
                                     number(corner, "vdd", f"{where}: {name}.")))
    if not found:
        raise SpecError(f"{where}: no corners")
    return found


def crossings(tables):
    found = []
    for table in tables:
        name = table.get("name", "?")
        for key in ("name", "ron", "caps", "res"):
            if not isinstance(table.get(key), str):
                raise SpecError(f"crossing {name}: {key} missing")
        if table["res"] not in model.SHEET:
            raise SpecError(f"crossing {name}: res {table['res']!r} is not one of typical, high, low")
        if not isinstance(table.get("binds"), bool):
            raise SpecError(f"crossing {name}: binds must be true or false")
        condition = model.Condition(name, table["ron"], table["caps"], table["res"],
                                    number(table, "temp", f"crossing {name}."), number(table, "vdd", f"crossing {name}."))
        found.append((condition, table["binds"]))
    return found


# predictions
def static_figures(spec, design, condition):
    """Static figures with the resistors' temperature coefficients, as in silicon, and without them,
    as ngspice gives them; each figure is the worse of the two."""
    both = []
    for coefficients in (True, False):
        vout, iref = model.curve(design, spec["gate_table"], condition, spec["vref"], coefficients=coefficients,
                                 vrefn=spec["vrefn"])
        both.append(static.figures(vout, iref, spec["vref"], spec["vrefn"]))
    found = dict(max(both, key=lambda figures: figures["dnl_lsb"]))
    for name in ("inl_lsb", "iref_ua"):
        found[name] = max(figures[name] for figures in both)
    found["inl_ok"] = int(found["inl_lsb"] <= 1.0)
    return found


def yield_of(inl, sigma, limit):
    """Share of samples with |INL| at or below the limit, for a normal spread about the systematic INL."""
    def below(x):
        return 0.5 * (1 + math.erf(x / (sigma * math.sqrt(2))))
    return below(limit - inl) - below(-limit - inl)


def predict_static(spec, design):
    """Static rows at every corner, and DNL at every crossing, by condition name."""
    spread = model.mismatch(design)
    margin = spec["margin"]
    found = {}
    for condition in spec["corners"]:
        figures = static_figures(spec, design, condition)
        inl95 = figures["inl_lsb"] + 1.96 * spread["sigma_inl_lsb"]
        found[condition.name] = {
            "dnl": figures["dnl_lsb"],
            "dnl_code": figures["dnl_code"],
            "dnl_mismatch": figures["dnl_lsb"] + 3 * spread["sigma_dnl_lsb"],
            "inl": figures["inl_lsb"],
            "inl_yield": yield_of(figures["inl_lsb"], spread["sigma_inl_lsb"], margin["inl"] * spec["rows"]["inl"]["limit"]),
            "reference_current": figures["iref_ua"],
            "sfdr": model.sfdr_db(inl95),
        }
    for condition, _ in spec["crossings"]:
        figures = static_figures(spec, design, condition)
        found[condition.name] = {"dnl": figures["dnl_lsb"], "dnl_code": figures["dnl_code"], "inl": figures["inl_lsb"]}
    hot = model.Condition("hot", spec["corners"][0].gates, spec["corners"][0].caps, spec["hot"]["res"],
                          spec["hot"]["temp"], spec["vdd"])
    found["hot"] = {"reference_current": static_figures(spec, design, hot)["iref_ua"]}
    return found


def predict_settling(spec, design, steps=((0, 255), (255, 0))):
    """Settling of each step at every corner, in ns; None where a step does not settle."""
    load = spec["load_pf"] * 1e-12
    found = {}
    for condition in spec["corners"]:
        times = {}
        for start, end in steps:
            seconds = model.step(design, spec["gate_table"], condition, start, end, spec["vref"], load,
                                 vrefn=spec["vrefn"])
            times[(start, end)] = None if seconds is None else seconds * 1e9
        found[condition.name] = times
    return found


def fs_settle(times):
    values = [times[(0, 255)], times[(255, 0)]]
    return math.inf if None in values else max(values)


# judging
def judge(spec, statics, settles):
    """Each binding row's worst prediction against its limit with margin: (row, value, where, holds)."""
    margin = spec["margin"]
    verdicts = []

    def worst(name, values, bound, allowed):
        pick = max if bound == "max" else min
        where, value = pick(values.items(), key=lambda item: item[1])
        holds = value <= allowed if bound == "max" else value >= allowed
        verdicts.append((name, value, where, allowed, holds, bound))

    limits = spec["rows"]
    names = [condition.name for condition in spec["corners"]]
    binding = names + [condition.name for condition, binds in spec["crossings"] if binds]
    worst("dnl", {name: statics[name]["dnl"] for name in binding}, "max", margin["dnl"] * limits["dnl"]["limit"])
    worst("dnl_mismatch", {name: statics[name]["dnl_mismatch"] for name in names}, "max",
          margin["dnl"] * limits["dnl_mismatch"]["limit"])
    worst("inl", {name: statics[name]["inl"] for name in names}, "max", margin["inl"] * limits["inl"]["limit"])
    worst("inl_yield", {name: statics[name]["inl_yield"] for name in names}, "min", limits["inl_yield"]["limit"])
    worst("reference_current", {name: statics[name]["reference_current"] for name in names + ["hot"]}, "max",
          margin["reference_current"] * min(limits["reference_current"]["limit"], spec["hot"]["max_iref_ua"]))
    worst("sfdr", {name: statics[name]["sfdr"] for name in names}, "min", limits["sfdr"]["limit"] + margin["sfdr_db"])
    if settles is not None:
        worst("settling", {name: fs_settle(settles[name]) for name in names}, "max",
              margin["settling"] * limits["settling"]["limit"])
    return verdicts


def shortfall(verdicts):
    """How far the worst row lies past its allowed value, as a ratio of at most 1 when every row holds."""
    ratios = []
    for _, value, _, allowed, _, bound in verdicts:
        if bound == "max":
            ratios.append(value / allowed)
        else:
            ratios.append(allowed / value if value > 0 else math.inf)
    return max(ratios)


# search
def main_length(spec):
    """Shortest main segment, on a 0.1 um step, whose hot reference current holds with margin."""
    allowed = spec["margin"]["reference_current"] * min(spec["hot"]["max_iref_ua"], spec["rows"]["reference_current"]["limit"])
    factor = model.body_factor(spec["hot"]["res"], spec["hot"]["temp"])
    for step in range(10, 401):
        length = round(step * LENGTH_STEP, 3)
        main = model.resistor(model.MAIN_DEVICE, length, factor)
        if (spec["vref"] - spec["vrefn"]) / (2 ** spec["main_bits"] * main) * 1e6 <= allowed:
            return length
    raise SpecError(f"reference_current: no main segment up to 40 um holds {allowed:.1f} uA at {spec['hot']['temp']} C")


def centred_path(spec, length, unit, scale):
    """The tree path that the end pieces are sized for, chosen to centre the boundary DNL."""
    main = model.resistor(model.MAIN_DEVICE, length, 1.0)
    top = (unit - main - 2 * kit.resistance(model.UNIT_DEVICE, END_MIN_UM)) / 2
    if top <= 0:
        return None
    conditions = list(spec["corners"]) + [condition for condition, binds in spec["crossings"] if binds]

    def worst(path):
        design = model.Design(length, unit, path, scale, 1, SELECT_RADIX, **spec["wiring"])
        return max(static_figures(spec, design, condition)["dnl_lsb"] for condition in conditions)

    low, high = 0.0, top
    for _ in range(30):
        one, two = low + (high - low) / 3, high - (high - low) / 3
        if worst(one) <= worst(two):
            high = two
        else:
            low = one
    return round((low + high) / 2, -1)


def tree_gates(radix, inputs=16):
    """Transmission gates in a tree of radix-to-1 levels."""
    total, nodes = 0, inputs
    while nodes > 1:
        total += nodes
        nodes //= radix
    return total


def decoder_gates(radix, bits=4):
    """NAND2 and NOR2 gates that make the select lines of a tree."""
    return {2: 0, 4: 8 * (bits // 2), 16: 48}[radix]


def area(design):
    """Rough drawn area in um2, only to rank candidates."""
    select = 2 * tree_gates(design.select_radix) * design.tree_scale * 50
    out = tree_gates(design.out_radix) * design.out_scale * 25
    decoders = (decoder_gates(design.select_radix) + decoder_gates(design.out_radix)) * design.tree_scale * 6
    main = 16 * 5.73 * design.main_l * 3
    interp = (15 * design.unit_l() + 2 * design.end_l()) * 0.69 * 4
    return (select + out + decoders) * 1.5 + main + interp


def search(spec, progress=None):
    """The chosen design; progress, if given, is called with a line of text after each value of r."""
    length = main_length(spec)
    feasible = []
    nearest = {}
    met = set()

    def note(verdicts):
        for verdict in verdicts:
            name, value, where, allowed, holds, bound = verdict
            if holds:
                met.add(name)
            ratio = shortfall([verdict])
            if name not in nearest or ratio < nearest[name][0]:
                nearest[name] = (ratio, value, where, allowed)
        return all(verdict[4] for verdict in verdicts)

    for number_of, unit in enumerate(UNITS, start=1):
        if progress:
            progress(f"r {unit / 1000:g} kohm ({number_of} of {len(UNITS)}), {len(feasible)} candidates meet every row so far")
        for scale in TREE_SCALES:
            path = centred_path(spec, length, unit, scale)
            if path is None:
                continue
            design = model.Design(length, unit, path, scale, 1, SELECT_RADIX, **spec["wiring"])
            statics = predict_static(spec, design)
            if not note(judge(spec, statics, None)):
                continue
            for radix in OUT_RADICES:
                for out in OUT_SCALES:
                    design = model.Design(length, unit, path, scale, out, SELECT_RADIX, radix, **spec["wiring"])
                    settles = predict_settling(spec, design)
                    if note(judge(spec, statics, settles)):
                        slowest = max(fs_settle(times) for times in settles.values())
                        feasible.append((area(design), slowest, design))
    if not feasible:
        never = [name for name in nearest if name not in met] or sorted(nearest)
        failing = [f"{name} binds: best {nearest[name][1]:.4g} at {nearest[name][2]} against {nearest[name][3]:.4g} with margin"
                   for name in never]
        raise SpecError("no sizes meet the specification; " + "; ".join(failing))
    # the smallest design, unless one within AREA_SLACK of it settles faster
    least = min(item[0] for item in feasible)
    close = [item for item in feasible if item[0] <= least * (1 + AREA_SLACK)]
    return min(close, key=lambda item: (item[1], item[0]))[2]


# output
def logic(wn, wp, finger=2.0):
    """A logic gate's devices, in fingers of at most finger um; the layouts need 1 um fingers or more."""
    wn, wp = round(wn, 2), round(wp, 2)
    return {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
            "wn": wn, "nfn": math.ceil(wn / finger - 1e-9), "wp": wp, "nfp": math.ceil(wp / finger - 1e-9), "l": 0.15}


def hold_of(middles):
    """The settle bench's time a code, in us: HOLD_MARGIN times the model's slowest step into a code
    16k+8 at any corner, rounded up to HOLD_STEP_US, and at least HOLD_MIN_US."""
    slowest = max(time for times in middles.values() for time in times.values() if time is not None)
    steps = math.ceil(HOLD_MARGIN * slowest / 1000 / HOLD_STEP_US - 1e-9)
    return max(HOLD_MIN_US, round(steps * HOLD_STEP_US, 6))


def sizes_of(design, spec, source="specs/dac8.toml", hold_us=HOLD_MIN_US):
    scale, out = design.tree_scale, design.out_scale
    buffer = max(1, math.ceil(out)) if design.out_radix == 2 else 1

    def gate(wn, nfn, wp, nfp, factor):
        return {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
                "wn": wn * factor, "nfn": int(nfn * factor), "wp": wp * factor, "nfp": int(nfp * factor), "l": 0.15}

    # Both decoder stages turn a line on through series devices and off through a single one at
    # least twice as strong, so that the old selection opens before the new one closes.

    return {
        "generator": f"prista size {source}; do not edit",
        "kit": model.KIT,
        "main_string": {"device": model.MAIN_DEVICE, "w": 5.73, "l": design.main_l, "segments": 16, "rows": 2},
        "interp_string": {"device": model.UNIT_DEVICE, "w": 0.69, "taps": 16, "r_ohm": design.unit_ohm,
                          "path_ohm": design.path_ohm},
        "tgate": gate(10, 4, 40, 8, scale),
        "tgate_out": gate(5, 2, 20, 4, out),
        "inverter": gate(4, 2, 10, 4, buffer),
        "input_inverter": gate(1, 1, 2.5, 1, 1),
        "nand2": logic(max(1, 0.4 * scale), 1.6 * scale),
        "nor2": logic(max(1, 0.4 * scale), max(1, 0.4 * scale)),
        "select_tree": {"radix": design.select_radix},
        "output_tree": {"radix": design.out_radix},
        "wiring": {"vrefp_ohm": design.wire_p_ohm, "vrefn_ohm": design.wire_n_ohm},
        "conditions": {"vrefp": spec["vref"], "vrefn": spec["vrefn"], "load_pf": spec["load_pf"], "hold_us": hold_us},
    }


def report(spec, source, design, statics, settles, middles):
    """The sizing report in Markdown: sizes, then each predicted figure against its limit."""
    limits = spec["rows"]
    margin = spec["margin"]
    names = [condition.name for condition in spec["corners"]]
    load = spec["load_pf"] * 1e-12
    spread = model.mismatch(design)
    lines = [
        f"# Sizing report of {spec['block']}",
        "",
        f"Written by `prista size {source}` from the sizing model; do not edit. Every figure here is a",
        "prediction of the model, not a simulation.",
        "",
        "| size | value |",
        "|---|---|",
        f"| main segment, res_xhigh_po_5p73 | l {design.main_l} um, {design.main_ohm():.0f} ohm |",
        f"| interpolating unit r, res_xhigh_po_0p69 | l {design.unit_l()} um, {design.unit_ohm:.0f} ohm |",
        f"| end pieces R_a and R_b | l {design.end_l()} um each, sized for a tree path of {design.path_ohm:.0f} ohm |",
        f"| lower and upper selection | radix {design.select_radix}, gates {10 * design.tree_scale:g}/{40 * design.tree_scale:g} um |",
        f"| output tree | radix {design.out_radix}, gates {5 * design.out_scale:g}/{20 * design.out_scale:g} um |",
        "",
        "## Rows at each corner",
        "",
        "A row holds when its prediction is within the limit scaled by the margin of the specification.",
        "",
        "| row | limit | " + " | ".join(names) + " | holds |",
        "|---|---|" + "---|" * len(names) + "---|",
    ]
    verdicts = {verdict[0]: verdict for verdict in judge(spec, statics, settles)}

    def row(name, values, unit, digits):
        bound = "at most" if limits[name]["bound"] == "max" else "at least"
        cells = " | ".join(f"{value:.{digits}f}" for value in values)
        _, _, where, allowed, holds, _ = verdicts[name]
        lines.append(f"| {name} ({unit}) | {bound} {limits[name]['limit']:g}, allowed {allowed:.{digits}f} | {cells} | "
                     f"{'yes' if holds else 'no'}, worst at {where} |")

    row("dnl", [statics[name]["dnl"] for name in names], "LSB", 3)
    row("dnl_mismatch", [statics[name]["dnl_mismatch"] for name in names], "LSB, DNL + 3 sigma", 3)
    row("inl", [statics[name]["inl"] for name in names], "LSB", 3)
    row("inl_yield", [statics[name]["inl_yield"] for name in names], "share", 4)
    row("reference_current", [statics[name]["reference_current"] for name in names], "uA", 2)
    row("sfdr", [statics[name]["sfdr"] for name in names], "dB, from INL + 1.96 sigma", 1)
    row("settling", [fs_settle(settles[name]) for name in names], "ns", 1)

    hot = spec["hot"]
    row_limit = limits["reference_current"]["limit"]
    if row_limit <= hot["max_iref_ua"]:
        hot_limit = f"{row_limit:g} uA, the limit of the row reference_current"
    else:
        hot_limit = f"{hot['max_iref_ua']:g} uA, the specification's hot.max_iref_ua"
    ranked = sorted(verdicts.values(), key=lambda verdict: -shortfall([verdict]))
    name, value, where, allowed, _, _ = ranked[0]
    lines += [
        "",
        f"At {hot['temp']:g} C with {hot['res']} resistors, by the stated temperature coefficients, the reference "
        f"current is {statics['hot']['reference_current']:.2f} uA against {hot_limit}.",
        "",
        f"The row that binds is {name}: {value:.4g} at {where} against {allowed:.4g} allowed with margin "
        f"({shortfall([ranked[0]]) * 100:.1f} % of it). The next are "
        + ", ".join(f"{other[0]} ({shortfall([other]) * 100:.1f} %)" for other in ranked[1:4]) + ".",
        "",
        "## Crossings",
        "",
        "| crossing | vdd (V) | temp (C) | binds | DNL (LSB) | at code | INL (LSB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for condition, binds in spec["crossings"]:
        figures = statics[condition.name]
        lines.append(f"| {condition.name} | {condition.vdd:g} | {condition.temp:g} | {'yes' if binds else 'no'} | "
                     f"{figures['dnl']:.3f} | {figures['dnl_code']} | {figures['inl']:.3f} |")

    lines += [
        "",
        "## Settling",
        "",
        "Each step by the RC network of the block, and the first-order R_out(final code)·C·ln(2^(B+1)·ΔV/V_FS).",
        "",
        "| corner | 0 to 255 (ns) | 255 to 0 (ns) | slowest into 16k+8 (ns) | step | first order, 0 to 255 (ns) | τ_max main, interpolating (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for condition in spec["corners"]:
        times = settles[condition.name]
        middle = middles[condition.name]
        slowest = max(middle, key=lambda key: middle[key])
        first, _, _ = model.first_order(design, spec["gate_table"], condition, 0, 255, spec["vref"], load,
                                        vrefn=spec["vrefn"])
        factor = model.body_factor(condition.res, condition.temp)
        taus = model.tau_max(design, factor, load)
        lines.append(f"| {condition.name} | {times[(0, 255)]:.1f} | {times[(255, 0)]:.1f} | {middle[slowest]:.1f} | "
                     f"{slowest[0]} to {slowest[1]} | {first * 1e9:.1f} | {taus[0] * 1e9:.2f}, {taus[1] * 1e9:.1f} |")

    lines += [
        "",
        "## Matching",
        "",
        f"σ(ΔR/R) of a main segment is {spread['sigma_main'] * 100:.2f} %, σ of mid-scale INL "
        f"{spread['sigma_inl_lsb']:.3f} LSB and σ of a boundary step {spread['sigma_dnl_lsb']:.3f} LSB.",
        "",
    ]
    return "\n".join(lines)


def writable(path):
    """SpecError unless path can be written: its folder exists and takes files, and it is no folder."""
    folder = path.parent
    if path.is_dir():
        raise SpecError(f"{path}: a folder, not a file that can be written")
    if not folder.is_dir():
        raise SpecError(f"{path}: no folder {folder} to write it in")
    if not os.access(folder, os.W_OK | os.X_OK) or (path.exists() and not os.access(path, os.W_OK)):
        raise SpecError(f"{path}: cannot be written")


def write_both(files):
    """Write every (path, text) or none: each goes to a temporary file first, then all are moved in."""
    temporary = []
    try:
        for path, text in files:
            spare = path.with_name(f".{path.name}.tmp")
            temporary.append(spare)
            spare.write_text(text)
        for (path, _), spare in zip(files, temporary):
            os.replace(spare, path)
    except OSError as error:
        for spare in temporary:
            spare.unlink(missing_ok=True)
        raise SpecError(f"cannot write the outputs ({error})")


def run(source, progress=None):
    """Size the block and write the sizes file and the report; raise SpecError and write nothing on failure."""
    spec = load(source)
    for key in ("sizes", "report"):
        writable(spec["paths"][key])
    if spec["paths"]["sizes"].resolve() == spec["paths"]["report"].resolve():
        raise SpecError("sizes and report: the same file")
    design = search(spec, progress)
    statics = predict_static(spec, design)
    settles = predict_settling(spec, design)
    middles = predict_settling(spec, design, settle.INTO_MIDDLE)
    text = report(spec, source, design, statics, settles, middles)
    sizes = sizes_of(design, spec, str(source), hold_of(middles))
    write_both([(spec["paths"]["sizes"], json.dumps(sizes, indent=2) + "\n"), (spec["paths"]["report"], text)])
    return spec, design
