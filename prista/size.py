"""prista size: sizes of dac8 from a specification, by the sizing model, and the search that finds them."""

import json
import math

from . import files, kit, model, settle, space, static
from .space import OUT_RADICES, OUT_SCALES, SELECT_RADIX, TREE_SCALES, UNITS
from .spec import SpecError, load

AREA_SLACK = 0.05
HOLD_MARGIN = 1.5
HOLD_STEP_US = 0.25
HOLD_MIN_US = 1.0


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
          margin["reference_current"] * limits["reference_current"]["limit"])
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
    """Shortest main segment of the search space whose hot reference current holds with margin."""
    allowed = spec["margin"]["reference_current"] * spec["rows"]["reference_current"]["limit"]
    factor = model.body_factor(spec["hot"]["res"], spec["hot"]["temp"])
    for length in space.MAIN_LENGTHS:
        main = model.resistor(model.MAIN_DEVICE, length, factor)
        if (spec["vref"] - spec["vrefn"]) / (2 ** spec["main_bits"] * main) * 1e6 <= allowed:
            return length
    raise SpecError(f"reference_current: no main segment up to {space.MAIN_LENGTHS[-1]:g} um holds {allowed:.1f} uA at {spec['hot']['temp']} C")


def centred_path(spec, length, unit, scale):
    """The tree path that the end pieces are sized for, chosen to centre the boundary DNL."""
    paths = space.path_range(length, unit)
    if paths is None:
        return None
    top = paths[1]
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


def tree_gates(radix, bits=4):
    """Transmission gates in a tree of radix-to-1 levels over bits select bits."""
    return sum(2**bits // radix**level for level in range(model.depth(radix, bits)))


def decoder_gates(radix, bits=4):
    """NAND2 and NOR2 gates that make the select lines of a tree."""
    return {2: 0, 4: 8 * (bits // 2), 16: 48}[radix]


def area(design, gates):
    """Rough drawn area in um2, only to rank candidates."""
    wn, _, wp, _ = gates.reference("tgate")
    select = 2 * tree_gates(design.select_radix) * design.tree_scale * (wn + wp)
    wn, _, wp, _ = gates.reference("tgate_out")
    out = tree_gates(design.out_radix) * design.out_scale * (wn + wp)
    decoders = (decoder_gates(design.select_radix) + decoder_gates(design.out_radix)) * design.tree_scale * 6
    main = 16 * kit.WIDTH_UM[model.MAIN_DEVICE] * design.main_l * 3
    interp = (15 * design.unit_l() + 2 * design.end_l()) * kit.WIDTH_UM[model.UNIT_DEVICE] * 4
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
                        feasible.append((area(design, spec["gate_table"]), slowest, design))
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
    # the measured gates of the gate table, scaled
    gates = spec["gate_table"]
    scale, out = design.tree_scale, design.out_scale
    buffer = max(1, math.ceil(out)) if design.out_radix == 2 else 1

    def gate(base, factor):
        wn, nfn, wp, nfp = base
        return {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
                "wn": wn * factor, "nfn": int(nfn * factor), "wp": wp * factor, "nfp": int(nfp * factor), "l": 0.15}

    # Both decoder stages turn a line on through series devices and off through a single one at
    # least twice as strong, so that the old selection opens before the new one closes.

    return {
        "generator": f"prista size {source}; do not edit",
        "kit": model.KIT,
        "main_string": {"device": model.MAIN_DEVICE, "w": kit.WIDTH_UM[model.MAIN_DEVICE], "l": design.main_l,
                        "segments": 16, "rows": 2},
        "interp_string": {"device": model.UNIT_DEVICE, "w": kit.WIDTH_UM[model.UNIT_DEVICE], "taps": 16,
                          "r_ohm": design.unit_ohm,
                          "path_ohm": design.path_ohm},
        "tgate": gate(gates.reference("tgate"), scale),
        "tgate_out": gate(gates.reference("tgate_out"), out),
        "inverter": gate((4, 2, 10, 4), buffer),
        "input_inverter": gate((1, 1, 2.5, 1), 1),
        "nand2": logic(max(1, 0.4 * scale), 1.6 * scale),
        "nor2": logic(max(1, 0.4 * scale), max(1, 0.4 * scale)),
        "select_tree": {"radix": design.select_radix},
        "output_tree": {"radix": design.out_radix},
        "wiring": {"vrefp_ohm": design.wire_p_ohm, "vrefn_ohm": design.wire_n_ohm},
        "conditions": {"vrefp": spec["vref"], "vrefn": spec["vrefn"], "load_pf": spec["load_pf"], "hold_us": hold_us},
    }



def writable(path):
    """SpecError unless path can be written: its folder exists and takes a new file, and it is no folder."""
    folder = path.parent
    if path.is_dir():
        raise SpecError(f"{path}: a folder, not a file that can be written")
    if not folder.is_dir():
        raise SpecError(f"{path}: no folder {folder} to write it in")
    try:
        files.can_write(path)
    except OSError as error:
        raise SpecError(f"{path}: cannot be written ({error.strerror or error})")
    if path.exists() and not path.is_file():
        raise SpecError(f"{path}: not a plain file")


def run(source, progress=None):
    """Size the block and write the sizes file and the report; raise SpecError and write nothing on failure.

    Every output path is tried before the search, so that a path that cannot be written is refused at once.
    """
    from . import report

    spec = load(source)
    for key in ("sizes", "report"):
        writable(spec["paths"][key])
    if spec["paths"]["sizes"].resolve() == spec["paths"]["report"].resolve():
        raise SpecError("sizes and report: the same file")
    design = search(spec, progress)
    statics = predict_static(spec, design)
    settles = predict_settling(spec, design)
    middles = predict_settling(spec, design, settle.INTO_MIDDLE)
    text = report.text(spec, source, design, statics, settles, middles)
    sizes = sizes_of(design, spec, str(source), hold_of(middles))
    try:
        files.write_all([(spec["paths"]["sizes"], json.dumps(sizes, indent=2) + "\n"), (spec["paths"]["report"], text)])
    except OSError as error:
        raise SpecError(f"cannot write the outputs ({error})")
    return spec, design
