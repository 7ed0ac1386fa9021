"""The sizing report of prista size: the sizes, then each predicted figure against its limit."""

from . import model
from .size import fs_settle, judge, shortfall


def short(device):
    return device.removeprefix("sky130_fd_pr__")


def text(spec, source, design, statics, settles, middles):
    """The report in Markdown."""
    limits = spec["rows"]
    margin = spec["margin"]
    names = [condition.name for condition in spec["corners"]]
    load = spec["load_pf"] * 1e-12
    spread = model.mismatch(design)

    def gate(name, scale):
        wn, _, wp, _ = spec["gate_table"].reference(name)
        return f"{wn * scale:g}/{wp * scale:g}"

    lines = [
        f"# Sizing report of {spec['block']}",
        "",
        f"Written by `prista size {source}` from the sizing model; do not edit. Every figure here is a",
        "prediction of the model, not a simulation.",
        "",
        "| size | value |",
        "|---|---|",
        f"| main segment, {short(model.MAIN_DEVICE)} | l {design.main_l} um, {design.main_ohm():.0f} ohm |",
        f"| interpolating unit r, {short(model.UNIT_DEVICE)} | l {design.unit_l()} um, {design.unit_ohm:.0f} ohm |",
        f"| end pieces R_a and R_b | l {design.end_l()} um each, sized for a tree path of {design.path_ohm:.0f} ohm |",
        f"| lower and upper selection | radix {design.select_radix}, gates {gate('tgate', design.tree_scale)} um |",
        f"| output tree | radix {design.out_radix}, gates {gate('tgate_out', design.out_scale)} um |",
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
    hot_limit = f"{limits['reference_current']['limit']:g} uA, the limit of the row reference_current"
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
