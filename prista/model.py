"""Sizing model of dac8: reference current, transfer curve, matching and settling.

The model follows EE247 Lecture 13, sections "R-String DAC", "R-String DAC Including
Interpolation" and "Relationship INL & SFDR/SNDR", extended to two strings and to the gate
resistance of the trees. doc/model.rst gives the equations.
"""

import math
from dataclasses import dataclass

import numpy

from . import kit

KIT = "sky130"

# sheet resistance of res_xhigh_po, 2000 ohm/sq nominal and 300 ohm/sq at the resistor corners,
# and the body's stated temperature coefficients, which ngspice 45 does not apply
SHEET = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}
TC1 = (-1.47e-3, -5e-7)
TC2 = 2.7e-6
TNOM = 25.0

# mismatch of res_xhigh_po, sw_mm_sky130_fd_pr__res_xhigh_po = 4.64e-2, read as sigma(dR/R) * sqrt(W * L)
MATCH_UM = 0.0464

MAIN_DEVICE = "sky130_fd_pr__res_xhigh_po_5p73"
UNIT_DEVICE = "sky130_fd_pr__res_xhigh_po_0p69"
RADICES = (2, 4, 16)


class ModelError(ValueError):
    """A specification, sizes file or device table that the model refuses."""


@dataclass(frozen=True)
class Condition:
    name: str
    gates: str
    caps: str
    res: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Design:
    main_l: float
    unit_ohm: float
    path_ohm: float
    tree_scale: float
    out_scale: float
    select_radix: int = 16
    out_radix: int = 2
    # drawn reference wiring in series with the main string, vrefp to t16 and vrefn to t0
    wire_p_ohm: float = 0.0
    wire_n_ohm: float = 0.0

    def main_ohm(self, factor=1.0):
        return resistor(MAIN_DEVICE, self.main_l, factor)

    def unit_l(self):
        return kit.length(UNIT_DEVICE, self.unit_ohm)

    def end_l(self):
        ends = self.unit_ohm - self.main_ohm() - 2 * self.path_ohm
        if ends <= 0:
            raise ModelError(f"interp_string.r_ohm: end pieces come out negative for r {self.unit_ohm:g} ohm")
        return kit.length(UNIT_DEVICE, ends / 2)


def resistor(device, length, factor):
    """A res_xhigh_po of drawn length, with its body scaled by the corner and temperature."""
    slope, intercept = kit.XHIGH_PO[device]
    return slope * length * factor + intercept


def body_factor(res, temp, coefficients=True):
    """Body resistance against typical at 25 C; without coefficients, as ngspice 45 simulates it."""
    sheet = SHEET[res]
    if not coefficients:
        return sheet / SHEET["typical"]
    rise = temp - TNOM
    return sheet / SHEET["typical"] * (1 + (TC1[0] + TC1[1] * sheet) * rise + TC2 * rise**2)


# device tables
class Gates:
    """On-resistance and capacitance of the two transmission gates against node voltage."""

    def __init__(self, table):
        try:
            self.taps = numpy.array(table["taps_v"], dtype=float)
            self.gates = table["gates"]
            for name in ("tgate", "tgate_out"):
                gate = self.gates[name]
                for key in ("ron_ohm", "c_off_f", "c_on_f"):
                    for corner, values in gate[key].items():
                        row = numpy.array(values, dtype=float)
                        if row.shape != self.taps.shape or not numpy.all(row > 0):
                            raise ModelError(f"gates: {name}.{key}.{corner} is not {len(self.taps)} positive numbers")
                        gate[key][corner] = row
        except (KeyError, TypeError, ValueError) as error:
            if isinstance(error, ModelError):
                raise
            raise ModelError(f"gates: not a gate table ({error!r})")

    def reference(self, name):
        gate = self.gates[name]
        return gate["nfet_w"], gate["nfet_nf"], gate["pfet_w"], gate["pfet_nf"]

    def lookup(self, name, key, corner, volts):
        table = self.gates[name][key]
        if corner not in table:
            raise ModelError(f"gates: {name} has no {key} at {corner}")
        return numpy.interp(volts, self.taps, table[corner])

    def ron(self, name, corner, volts, scale):
        return self.lookup(name, "ron_ohm", corner, volts) / scale

    def c_off(self, name, corner, volts, scale):
        return self.lookup(name, "c_off_f", corner, volts) * scale

    def c_on(self, name, corner, volts, scale):
        return self.lookup(name, "c_on_f", corner, volts) * scale


def depth(radix, bits):
    """Levels of a radix tree over bits select bits."""
    per_level = int(math.log2(radix))
    if radix not in RADICES or bits % per_level:
        raise ModelError(f"radix {radix} does not make whole levels of {bits} bits")
    return bits // per_level


def scale_of(sizes, gates, name):
    """Width of a gate against the measured one, with the same finger widths."""
    try:
        wn, nfn, wp, nfp = (sizes[name][key] for key in ("wn", "nfn", "wp", "nfp"))
    except KeyError as error:
        raise ModelError(f"{name}.{error.args[0]}: missing")
    rwn, rnfn, rwp, rnfp = gates.reference(name)
    scale = wn / rwn
    if not math.isclose(wp / rwp, scale) or not math.isclose(nfn / rnfn, scale) or not math.isclose(nfp / rnfp, scale):
        raise ModelError(f"{name}: widths and fingers must keep the measured gate's proportions "
                         f"({rwn}/{rnfn} and {rwp}/{rnfp})")
    return scale


def design_of(sizes, gates):
    try:
        main = sizes["main_string"]
        interp = sizes["interp_string"]
        wiring = sizes.get("wiring", {})
        design = Design(main["l"], interp["r_ohm"], interp["path_ohm"],
                        scale_of(sizes, gates, "tgate"), scale_of(sizes, gates, "tgate_out"),
                        sizes["select_tree"]["radix"], sizes["output_tree"]["radix"],
                        float(wiring.get("vrefp_ohm", 0.0)), float(wiring.get("vrefn_ohm", 0.0)))
    except (KeyError, TypeError) as error:
        raise ModelError(f"sizes: missing {error}")
    if main.get("device") != MAIN_DEVICE or interp.get("device") != UNIT_DEVICE:
        raise ModelError(f"sizes: the model knows only {MAIN_DEVICE} and {UNIT_DEVICE}")
    return design


# static
def curve(design, gates, condition, vref, bits=8, main_bits=4, coefficients=True, vrefn=0.0):
    """Output and reference current at every code, from the loaded main string and the tree paths,
    with the main string between vrefn and vref."""
    segments = 2**main_bits
    taps = 2 ** (bits - main_bits)
    factor = body_factor(condition.res, condition.temp, coefficients)
    main = design.main_ohm(factor)
    unit = resistor(UNIT_DEVICE, design.unit_l(), factor)
    end = resistor(UNIT_DEVICE, design.end_l(), factor)

    gates_in_path = depth(design.select_radix, main_bits)
    span = vref - vrefn
    vout = numpy.empty(2**bits)
    iref = numpy.empty(2**bits)
    for k in range(segments):
        lower = gates_in_path * gates.ron("tgate", condition.gates, vrefn + span * k / segments, design.tree_scale)
        upper = gates_in_path * gates.ron("tgate", condition.gates, vrefn + span * (k + 1) / segments,
                                          design.tree_scale)
        branch = lower + 2 * end + (taps - 1) * unit + upper
        loaded = main * branch / (main + branch)
        current = span / ((segments - 1) * main + loaded + design.wire_p_ohm + design.wire_n_ohm)
        through = current * loaded / branch
        codes = slice(k * taps, (k + 1) * taps)
        vout[codes] = vrefn + current * (design.wire_n_ohm + k * main) + through * (lower + end + unit * numpy.arange(taps))
        iref[codes] = current
    return vout, iref


def mismatch(design, bits=8, main_bits=4):
    """Sigma of INL at mid-scale and of a boundary step, in LSB."""
    interp_bits = bits - main_bits
    width_main = kit.WIDTH_UM[MAIN_DEVICE]
    width_unit = kit.WIDTH_UM[UNIT_DEVICE]
    main = MATCH_UM / math.sqrt(width_main * design.main_l)
    unit = MATCH_UM / math.sqrt(width_unit * design.unit_l())
    end = MATCH_UM / math.sqrt(width_unit * design.end_l())
    end_ohm = resistor(UNIT_DEVICE, design.end_l(), 1.0)
    inl = 2**interp_bits * main * math.sqrt(2**main_bits) / 2
    boundary = math.hypot(math.sqrt(2) * end * end_ohm / design.unit_ohm, unit)
    dnl = math.hypot(boundary, main)
    return {"sigma_inl_lsb": inl, "sigma_dnl_lsb": dnl, "sigma_main": main}


def sfdr_db(inl_lsb, bits=8):
    return 20 * math.log10(2**bits / inl_lsb)


def tau_max(design, factor, load, bits=8, main_bits=4):
    """The lecture's 0.25 * 2^B * R * C for each string, in seconds."""
    return (0.25 * 2**main_bits * design.main_ohm(factor) * load,
            0.25 * 2 ** (bits - main_bits) * design.unit_ohm * factor * load)


# settling
class Network:
    """Nodes, conductances and capacitances of the whole block at one code; fixed nodes are sources."""

    def __init__(self, fixed):
        self.fixed = dict(fixed)
        self.names = {}
        self.conductance = []
        self.capacitance = {}

    def node(self, name):
        if name not in self.fixed and name not in self.names:
            self.names[name] = len(self.names)

    def resistor(self, a, b, ohms):
        self.node(a)
        self.node(b)
        self.conductance.append((a, b, 1.0 / ohms))

    def capacitor(self, a, farads):
        if a not in self.fixed:
            self.node(a)
            self.capacitance[a] = self.capacitance.get(a, 0.0) + farads

    def matrices(self):
        size = len(self.names)
        g = numpy.zeros((size, size))
        b = numpy.zeros(size)
        for name_a, name_b, value in self.conductance:
            for here, there in ((name_a, name_b), (name_b, name_a)):
                if here in self.fixed:
                    continue
                row = self.names[here]
                g[row, row] += value
                if there in self.fixed:
                    b[row] += value * self.fixed[there]
                else:
                    g[row, self.names[there]] -= value
        c = numpy.array([self.capacitance.get(name, 0.0) for name in self.names])
        return g, b, c


def block(design, gates, condition, code, vref, load, guess, bits=8, main_bits=4, vrefn=0.0):
    """The network at a code, each gate at the voltage of its nodes in guess (by node name)."""
    interp_bits = bits - main_bits
    segments = 2**main_bits
    taps = 2**interp_bits
    factor = body_factor(condition.res, condition.temp)
    main = design.main_ohm(factor)
    unit = resistor(UNIT_DEVICE, design.unit_l(), factor)
    end = resistor(UNIT_DEVICE, design.end_l(), factor)
    # main string between the references, through their wiring where it is drawn
    low = "vrefn" if design.wire_n_ohm > 0 else "t0"
    high = "vrefp" if design.wire_p_ohm > 0 else f"t{segments}"
    net = Network({low: vrefn, high: vref})
    if design.wire_n_ohm > 0:
        net.resistor("vrefn", "t0", design.wire_n_ohm)
    if design.wire_p_ohm > 0:
        net.resistor(f"t{segments}", "vrefp", design.wire_p_ohm)
    for index in range(segments):
        net.resistor(f"t{index}", f"t{index + 1}", main)

    # interpolating string
    net.resistor("bottom", "i0", end)
    for index in range(taps - 1):
        net.resistor(f"i{index}", f"i{index + 1}", unit)
    net.resistor(f"i{taps - 1}", "top", end)

    segment = code >> interp_bits
    tap = code & (taps - 1)
    trees = [
        ("lower", "tgate", [f"t{index}" for index in range(segments)], "bottom", segment, design.tree_scale,
         design.select_radix),
        ("upper", "tgate", [f"t{index + 1}" for index in range(segments)], "top", segment, design.tree_scale,
         design.select_radix),
        ("out", "tgate_out", [f"i{index}" for index in range(taps)], "vout", tap, design.out_scale,
         design.out_radix),
    ]
    for prefix, gate, inputs, output, select, scale, radix in trees:
        nodes = inputs
        count = depth(radix, int(math.log2(len(inputs))))
        per_level = int(math.log2(radix))
        for level in range(count):
            chosen = (select >> (per_level * level)) & (radix - 1)
            outputs = []
            for group in range(len(nodes) // radix):
                out = output if level == count - 1 else f"{prefix}{level + 1}_{group}"
                for side in range(radix):
                    a = nodes[radix * group + side]
                    volts = net.fixed.get(a, guess.get(a, 0.0))
                    if side == chosen:
                        net.resistor(a, out, gates.ron(gate, condition.gates, volts, scale))
                        half = gates.c_on(gate, condition.caps, volts, scale) / 2
                        net.capacitor(a, half)
                        net.capacitor(out, half)
                    else:
                        net.capacitor(a, gates.c_off(gate, condition.caps, volts, scale))
                        net.capacitor(out, gates.c_off(gate, condition.caps, volts, scale))
                outputs.append(out)
            nodes = outputs
    net.capacitor("vout", load)
    return net


def solve(design, gates, condition, code, vref, load, bits=8, main_bits=4, vrefn=0.0):
    """The network at a code and its operating point, each gate at its solved node voltage."""
    guess = {}
    for _ in range(3):
        net = block(design, gates, condition, code, vref, load, guess, bits, main_bits, vrefn)
        g, b, _ = net.matrices()
        volts = numpy.linalg.solve(g, b)
        guess = dict(zip(net.names, volts))
    return net, guess


def settling_time(g, b, c, start, node, band, horizon=5e-6, points=20001):
    """Seconds until the node last leaves final +- band, from start at time 0; None if it never settles."""
    final = numpy.linalg.solve(g, b)
    root = 1 / numpy.sqrt(c)
    rates, modes = numpy.linalg.eigh(root[:, None] * g * root[None, :])
    weights = modes.T @ ((start - final) / root)
    shape = root[node] * modes[node] * weights

    def error(t):
        return numpy.exp(-numpy.outer(numpy.atleast_1d(t), rates)) @ shape

    times = numpy.linspace(0, horizon, points)
    outside = numpy.flatnonzero(numpy.abs(error(times)) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == points - 1:
        return None
    low, high = times[last], times[last + 1]
    for _ in range(40):
        middle = (low + high) / 2
        if abs(error(middle)[0]) > band:
            low = middle
        else:
            high = middle
    return high


def step(design, gates, condition, start, end, vref, load, bits=8, main_bits=4, before=None, vrefn=0.0):
    """Settling of one code step into the load, from the old operating point."""
    if before is None:
        before = solve(design, gates, condition, start, vref, load, bits, main_bits, vrefn)[1]
    net, after = solve(design, gates, condition, end, vref, load, bits, main_bits, vrefn)
    g, b, c = net.matrices()
    if not numpy.all(c > 0):
        raise ModelError("settling: a node of the block has no capacitance")
    initial = numpy.array([before.get(name, after[name]) for name in net.names])
    band = (vref - vrefn) / 2**bits / 2
    return settling_time(g, b, c, initial, net.names["vout"], band)


def first_order(design, gates, condition, start, end, vref, load, bits=8, main_bits=4, vrefn=0.0):
    """The first-order R_out(final code) * C * ln(2^(B+1) * dV / V_FS), with C the load and the output tree."""
    net, after = solve(design, gates, condition, end, vref, load, bits, main_bits, vrefn)
    before = solve(design, gates, condition, start, vref, load, bits, main_bits, vrefn)[1]
    g, _, c = net.matrices()
    out = net.names["vout"]
    r_out = numpy.linalg.inv(g)[out, out]
    tree = sum(value for name, value in net.capacitance.items() if name.startswith("out") or name == "vout")
    swing = abs(after["vout"] - before["vout"])
    return r_out * tree * math.log(2 ** (bits + 1) * swing / (vref - vrefn)), r_out, tree
