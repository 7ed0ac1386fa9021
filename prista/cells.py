"""Hdl21 generators for the central cells of dac8."""

import math

import hdl21 as h
import sky130_hdl21 as sky
import sky130_hdl21.primitives as prim

from . import devices, kit, model

KIT = "sky130"

MOS = {
    "sky130_fd_pr__nfet_01v8": ("n", prim.NMOS_1p8V_STD),
    "sky130_fd_pr__pfet_01v8": ("p", prim.PMOS_1p8V_STD),
}

# res_xhigh_po comes in fixed widths (prista.kit), one primitive each
RES = {
    "sky130_fd_pr__res_xhigh_po_0p35": prim.PM_PREC_0p35,
    "sky130_fd_pr__res_xhigh_po_0p69": prim.PM_PREC_0p69,
    "sky130_fd_pr__res_xhigh_po_1p41": prim.PM_PREC_1p41,
    "sky130_fd_pr__res_xhigh_po_2p85": prim.PM_PREC_2p85,
    "sky130_fd_pr__res_xhigh_po_5p73": prim.PM_PREC_5p73,
}

DIRECTIONS = {"in": h.Input, "out": h.Output, "io": h.Inout}
SUPPLIES = [("vdd", "io"), ("vss", "io")]

MIN_L = {"n": 0.15, "p": 0.15}
MIN_FINGER_W = 0.42
MIN_RES_L = 0.5


class SizeError(ValueError):
    """A size or device that the generators refuse."""


def number(sizes, key, where):
    if key not in sizes:
        raise SizeError(f"{where}.{key}: missing")
    value = sizes[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizeError(f"{where}.{key}: not a number ({value!r})")
    if not math.isfinite(value) or value <= 0:
        raise SizeError(f"{where}.{key}: must be positive, got {value}")
    return value


def count(sizes, key, where, least=1):
    value = number(sizes, key, where)
    if value != int(value) or value < least:
        raise SizeError(f"{where}.{key}: must be a whole number of at least {least}, got {value}")
    return int(value)


def check_kit(kit):
    if kit != KIT:
        raise SizeError(f"kit: unknown kit {kit!r}, only {KIT!r} is supported")


def res_device(sizes, where):
    """The res_xhigh_po named in sizes and its Hdl21 primitive; a width, if given, must be the device's."""
    device = sizes.get("device", "")
    if device not in RES:
        raise SizeError(f"{where}.device: unknown device {device!r}")
    width, resistor = kit.WIDTH_UM[device], RES[device]
    if "w" in sizes and abs(number(sizes, "w", where) - width) > 1e-9:
        raise SizeError(f"{where}.w: {device} is {width} um wide, got {sizes['w']}")
    return device, resistor


def mos_device(name, kind, where):
    if name not in MOS:
        raise SizeError(f"{where}: unknown device {name!r}")
    if MOS[name][0] != kind:
        raise SizeError(f"{where}: {name} is not a {kind}fet")
    return MOS[name][1]


def mos(sizes, prefix, kind, where):
    device = mos_device(sizes.get(prefix, ""), kind, f"{where}.{prefix}")
    width = number(sizes, "w" + kind, where)
    fingers = count(sizes, "nf" + kind, where)
    length = number(sizes, "l", where)
    if length < MIN_L[kind]:
        raise SizeError(f"{where}.l: {length} um is under the {MIN_L[kind]} um minimum")
    if width / fingers < MIN_FINGER_W:
        raise SizeError(f"{where}.w{kind}: finger width {width / fingers:.3f} um is under {MIN_FINGER_W} um")
    return device(sky.MosParams(w=width, l=length, nf=fingers))


def new_module(name, ports):
    """A module whose ports are (name, direction) pairs; direction is in, out or io."""
    module = h.Module(name=name)
    for port, direction in ports:
        module.add(DIRECTIONS[direction](name=port))
    return module


def tgate(sizes, name="tgate"):
    """nfet gate on en, pfet gate on enb, wells on the supplies."""
    where = name
    nfet = mos(sizes, "nfet", "n", where)
    pfet = mos(sizes, "pfet", "p", where)
    cell = new_module(name, [("a", "io"), ("b", "io"), ("en", "in"), ("enb", "in")] + SUPPLIES)
    cell.add(nfet(d=cell.a, g=cell.en, s=cell.b, b=cell.vss), name="mn")
    cell.add(pfet(d=cell.a, g=cell.enb, s=cell.b, b=cell.vdd), name="mp")
    return cell


def inverter(sizes, name="inverter"):
    where = name
    nfet = mos(sizes, "nfet", "n", where)
    pfet = mos(sizes, "pfet", "p", where)
    cell = new_module(name, [("a", "in"), ("y", "out")] + SUPPLIES)
    cell.add(nfet(d=cell.y, g=cell.a, s=cell.vss, b=cell.vss), name="mn")
    cell.add(pfet(d=cell.y, g=cell.a, s=cell.vdd, b=cell.vdd), name="mp")
    return cell


def nand2(sizes, name="nand2"):
    """Series nfets from y (input a) down to vss (input b), parallel pfets."""
    where = name
    nfet = mos(sizes, "nfet", "n", where)
    pfet = mos(sizes, "pfet", "p", where)
    cell = new_module(name, [("a", "in"), ("b", "in"), ("y", "out")] + SUPPLIES)
    middle = cell.add(h.Signal(name="x"))
    cell.add(nfet(d=cell.y, g=cell.a, s=middle, b=cell.vss), name="mna")
    cell.add(nfet(d=middle, g=cell.b, s=cell.vss, b=cell.vss), name="mnb")
    cell.add(pfet(d=cell.y, g=cell.a, s=cell.vdd, b=cell.vdd), name="mpa")
    cell.add(pfet(d=cell.y, g=cell.b, s=cell.vdd, b=cell.vdd), name="mpb")
    return cell


def nor2(sizes, name="nor2"):
    """Series pfets from vdd (input a) down to y (input b), parallel nfets."""
    where = name
    nfet = mos(sizes, "nfet", "n", where)
    pfet = mos(sizes, "pfet", "p", where)
    cell = new_module(name, [("a", "in"), ("b", "in"), ("y", "out")] + SUPPLIES)
    middle = cell.add(h.Signal(name="x"))
    cell.add(pfet(d=middle, g=cell.a, s=cell.vdd, b=cell.vdd), name="mpa")
    cell.add(pfet(d=cell.y, g=cell.b, s=middle, b=cell.vdd), name="mpb")
    cell.add(nfet(d=cell.y, g=cell.a, s=cell.vss, b=cell.vss), name="mna")
    cell.add(nfet(d=cell.y, g=cell.b, s=cell.vss, b=cell.vss), name="mnb")
    return cell


def main_string(sizes, name="main_string"):
    """Segments from t0 (vrefn) up to t16 (vrefp), dummies shorted to vss."""
    where = name
    _, resistor = res_device(sizes, where)
    length = number(sizes, "l", where)
    if length < MIN_RES_L:
        raise SizeError(f"{where}.l: {length} um is under the {MIN_RES_L} um minimum")
    segments = count(sizes, "segments", where, least=2)
    rows = count(sizes, "rows", where)
    if segments % rows:
        raise SizeError(f"{where}.rows: {segments} segments do not fill {rows} equal rows")

    taps = [f"t{index}" for index in range(segments + 1)]
    cell = new_module(name, [(tap, "io") for tap in taps] + [("vss", "io")])
    unit = resistor(sky.Sky130PrecResParams(l=length))
    for index in range(segments):
        low = getattr(cell, taps[index])
        high = getattr(cell, taps[index + 1])
        cell.add(unit(p=high, n=low, b=cell.vss), name=f"rs{index}")
    for index in range(2 * rows):
        cell.add(unit(p=cell.vss, n=cell.vss, b=cell.vss), name=f"rd{index}")
    return cell


def interp_string(sizes, main_ohm, name="interp_string"):
    """Taps i0 (bottom) to i15 (top) between end pieces ra and rb."""
    where = name
    device, resistor = res_device(sizes, where)
    taps = count(sizes, "taps", where, least=2)
    unit_ohm = number(sizes, "r_ohm", where)
    path_ohm = number(sizes, "path_ohm", where)

    # loading correction: both end pieces and both tree paths make up r - R_m
    ends_ohm = unit_ohm - main_ohm - 2 * path_ohm
    if ends_ohm <= 0:
        raise SizeError(
            f"{where}.r_ohm: end pieces come out negative, r {unit_ohm:g} ohm is below "
            f"R_m {main_ohm:.0f} ohm plus both tree paths {2 * path_ohm:g} ohm"
        )
    lengths = {"unit": kit.length(device, unit_ohm), "end": kit.length(device, ends_ohm / 2)}
    for part, length in lengths.items():
        if length < MIN_RES_L:
            raise SizeError(f"{where}: {part} piece of {length:.2f} um is under the {MIN_RES_L} um minimum")

    names = [f"i{index}" for index in range(taps)]
    cell = new_module(name, [("bottom", "io"), ("top", "io")] + [(tap, "io") for tap in names] + [("vss", "io")])
    unit = resistor(sky.Sky130PrecResParams(l=lengths["unit"]))
    end = resistor(sky.Sky130PrecResParams(l=lengths["end"]))
    cell.add(end(p=cell.i0, n=cell.bottom, b=cell.vss), name="ra")
    for index in range(taps - 1):
        low = getattr(cell, names[index])
        high = getattr(cell, names[index + 1])
        cell.add(unit(p=high, n=low, b=cell.vss), name=f"ri{index}")
    cell.add(end(p=cell.top, n=getattr(cell, names[-1]), b=cell.vss), name="rb")
    return cell


def levels(inputs, where):
    depth = int(math.log2(inputs)) if inputs > 0 else 0
    if 2**depth != inputs or depth < 1:
        raise SizeError(f"{where}: {inputs} inputs is not a power of two")
    return depth


def radix_of(sizes, inputs, where):
    """Radix of a tree from its sizes entry and the tree's depth; it must divide the inputs into whole levels."""
    radix = count(sizes, "radix", where, least=2)
    if radix not in model.RADICES:
        raise SizeError(f"{where}.radix: must be one of {', '.join(map(str, model.RADICES))}, got {radix}")
    try:
        return radix, model.depth(radix, levels(inputs, where))
    except model.ModelError:
        raise SizeError(f"{where}.radix: {inputs} inputs do not make whole levels of {radix}")


def select_ports(radix, depth):
    """One-hot select lines of a tree, s{level}_{input} and their complements sb{level}_{input}."""
    return [f"{kind}{level}_{index}" for level in range(depth) for kind in ("s", "sb") for index in range(radix)]


def tree(gate, radix, inputs, name):
    """inputs to out through levels of radix-to-1 gates; gate m of a group passes on s{level}_m."""
    depth = model.depth(radix, levels(inputs, name))
    ports = [(f"in{index}", "io") for index in range(inputs)] + [("out", "io")]
    ports += [(line, "in") for line in select_ports(radix, depth)]
    cell = new_module(name, ports + SUPPLIES)
    nodes = [getattr(cell, f"in{index}") for index in range(inputs)]
    for level in range(depth):
        last = level == depth - 1
        outputs = []
        for group in range(len(nodes) // radix):
            out = cell.out if last else cell.add(h.Signal(name=f"n{level + 1}_{group}"))
            for index in range(radix):
                cell.add(gate(a=nodes[radix * group + index], b=out,
                              en=getattr(cell, f"s{level}_{index}"), enb=getattr(cell, f"sb{level}_{index}"),
                              vdd=cell.vdd, vss=cell.vss),
                         name=f"g{level + 1}_{group}_{index}")
            outputs.append(out)
        nodes = outputs
    return cell


def decoder4(parts, name="decoder4"):
    """2-to-4 decoder of bit phases: s_m from a NOR2 of the phases that are high when the code is not m,
    sb_m from a NAND2 of those that are high when it is."""
    ports = phase_ports(2) + [(f"{kind}{index}", "out") for kind in ("s", "sb") for index in range(4)]
    cell = new_module(name, ports + SUPPLIES)
    for index in range(4):
        wrong = [getattr(cell, f"{'dn' if (index >> bit) & 1 else 'dp'}{bit}") for bit in range(2)]
        right = [getattr(cell, f"{'dp' if (index >> bit) & 1 else 'dn'}{bit}") for bit in range(2)]
        cell.add(parts["nor2"](a=wrong[0], b=wrong[1], y=getattr(cell, f"s{index}"), vdd=cell.vdd, vss=cell.vss),
                 name=f"on{index}")
        cell.add(parts["nand2"](a=right[0], b=right[1], y=getattr(cell, f"sb{index}"), vdd=cell.vdd, vss=cell.vss),
                 name=f"off{index}")
    return cell


def decoder16(parts, name="decoder16"):
    """4-to-16 decoder of bit phases, predecoded in pairs of bits.

    The true line comes from NAND2 then NOR2, the complement from NOR2 then NAND2, so each has a
    path of its own. Both gates that turn a line on do it through their series devices and both
    that turn it off through a single device, so every line releases before the next one closes.
    """
    ports = phase_ports(4) + [(f"{kind}{index}", "out") for kind in ("s", "sb") for index in range(16)]
    cell = new_module(name, ports + SUPPLIES)

    # predecode, active high from NOR2 and active low from NAND2
    high = {}
    low = {}
    for pair in range(2):
        for index in range(4):
            bits = [2 * pair, 2 * pair + 1]
            wrong = [getattr(cell, f"{'dn' if (index >> n) & 1 else 'dp'}{bit}") for n, bit in enumerate(bits)]
            right = [getattr(cell, f"{'dp' if (index >> n) & 1 else 'dn'}{bit}") for n, bit in enumerate(bits)]
            high[pair, index] = cell.add(h.Signal(name=f"p{pair}_{index}"))
            low[pair, index] = cell.add(h.Signal(name=f"pb{pair}_{index}"))
            cell.add(parts["nor2"](a=wrong[0], b=wrong[1], y=high[pair, index], vdd=cell.vdd, vss=cell.vss),
                     name=f"pre_on{pair}_{index}")
            cell.add(parts["nand2"](a=right[0], b=right[1], y=low[pair, index], vdd=cell.vdd, vss=cell.vss),
                     name=f"pre_off{pair}_{index}")

    # final stage
    for index in range(16):
        first, second = index & 3, index >> 2
        cell.add(parts["nor2"](a=low[0, first], b=low[1, second], y=getattr(cell, f"s{index}"),
                               vdd=cell.vdd, vss=cell.vss), name=f"on{index}")
        cell.add(parts["nand2"](a=high[0, first], b=high[1, second], y=getattr(cell, f"sb{index}"),
                                vdd=cell.vdd, vss=cell.vss), name=f"off{index}")
    return cell


def bit_buffers(parts, bits, name="bit_buffers"):
    """Both phases of every code bit: a small input inverter, then a second inverter."""
    ports = [(f"d{index}", "in") for index in range(bits)]
    ports += [(f"{phase}{index}", "out") for phase in ("dp", "dn") for index in range(bits)]
    cell = new_module(name, ports + SUPPLIES)
    for index in range(bits):
        true = getattr(cell, f"dp{index}")
        complement = getattr(cell, f"dn{index}")
        cell.add(parts["input_inverter"](a=getattr(cell, f"d{index}"), y=complement, vdd=cell.vdd, vss=cell.vss),
                 name=f"buf{index}_0")
        cell.add(parts["inverter"](a=complement, y=true, vdd=cell.vdd, vss=cell.vss), name=f"buf{index}_1")
    return cell


def phase_ports(bits):
    return [(f"{phase}{bit}", "in") for phase in ("dp", "dn") for bit in range(bits)]


def select_lines(cell, parts, radix, bits):
    """The one-hot select lines of every level of a tree, from the phases of bits, by tree port name.

    Radix 2 takes the phases themselves; radix 4 and 16 add a decoder a level.
    """
    per_level = levels(radix, cell.name)
    lines = {}
    for level in range(model.depth(radix, bits)):
        phases = {f"{phase}{n}": getattr(cell, f"{phase}{level * per_level + n}")
                  for phase in ("dp", "dn") for n in range(per_level)}
        if radix == 2:
            lines[f"s{level}_0"], lines[f"s{level}_1"] = phases["dn0"], phases["dp0"]
            lines[f"sb{level}_0"], lines[f"sb{level}_1"] = phases["dp0"], phases["dn0"]
            continue
        outputs = {}
        for kind in ("s", "sb"):
            for index in range(radix):
                outputs[f"{kind}{index}"] = lines[f"{kind}{level}_{index}"] = cell.add(
                    h.Signal(name=f"{kind}{level}_{index}"))
        decoder = parts["decoder4" if radix == 4 else "decoder16"]
        cell.add(decoder(**phases, **outputs, vdd=cell.vdd, vss=cell.vss), name=f"dec{level}")
    return lines


def selection(parts, radix, bits, name="selection"):
    """Lower and upper trees on one set of select lines: lower input k is t_k, upper input k is t_(k+1)."""
    segments = 2**bits
    ports = [(f"t{index}", "io") for index in range(segments + 1)] + [("bottom", "io"), ("top", "io")]
    cell = new_module(name, ports + phase_ports(bits) + SUPPLIES)
    lines = select_lines(cell, parts, radix, bits)
    lower = {f"in{index}": getattr(cell, f"t{index}") for index in range(segments)}
    upper = {f"in{index}": getattr(cell, f"t{index + 1}") for index in range(segments)}
    cell.add(parts["lower_tree"](**lower, out=cell.bottom, **lines, vdd=cell.vdd, vss=cell.vss), name="lower")
    cell.add(parts["upper_tree"](**upper, out=cell.top, **lines, vdd=cell.vdd, vss=cell.vss), name="upper")
    return cell


def output(parts, radix, bits, name="output"):
    """Output tree from the interpolating taps to vout, with its decoders."""
    taps = 2**bits
    ports = [(f"i{index}", "io") for index in range(taps)] + [("vout", "io")]
    cell = new_module(name, ports + phase_ports(bits) + SUPPLIES)
    lines = select_lines(cell, parts, radix, bits)
    inputs = {f"in{index}": getattr(cell, f"i{index}") for index in range(taps)}
    cell.add(parts["output_tree"](**inputs, out=cell.vout, **lines, vdd=cell.vdd, vss=cell.vss), name="tree")
    return cell


def dac8(sizes, parts, name="dac8"):
    """Bit buffers, main string, selection, interpolating string and output tree."""
    main = sizes["main_string"]
    segments = count(main, "segments", "main_string", least=2)
    taps = count(sizes["interp_string"], "taps", "interp_string", least=2)
    main_bits = levels(segments, "main_string.segments")
    interp_bits = levels(taps, "interp_string.taps")
    bits = main_bits + interp_bits

    code = [(f"d{index}", "in") for index in range(bits)]
    cell = new_module(name, code + [("vrefp", "in"), ("vrefn", "in"), ("vout", "out")] + SUPPLIES)

    phases = {f"{phase}{index}": cell.add(h.Signal(name=f"{phase}{index}"))
              for phase in ("dp", "dn") for index in range(bits)}
    cell.add(parts["bit_buffers"](**{f"d{index}": getattr(cell, f"d{index}") for index in range(bits)},
                                  **phases, vdd=cell.vdd, vss=cell.vss), name="bits")

    # main string, t0 on vrefn and the top tap on vrefp
    tap = [cell.vrefn] + [cell.add(h.Signal(name=f"t{index}")) for index in range(1, segments)] + [cell.vrefp]
    string = {f"t{index}": node for index, node in enumerate(tap)}
    cell.add(parts["main_string"](**string, vss=cell.vss), name="main")

    # interpolating string across the chosen segment
    bottom = cell.add(h.Signal(name="bottom"))
    top = cell.add(h.Signal(name="top"))
    inner = {f"i{index}": cell.add(h.Signal(name=f"i{index}")) for index in range(taps)}
    cell.add(parts["interp_string"](bottom=bottom, top=top, **inner, vss=cell.vss), name="interp")

    high = {f"{phase}{index}": phases[f"{phase}{index + interp_bits}"]
            for phase in ("dp", "dn") for index in range(main_bits)}
    low = {f"{phase}{index}": phases[f"{phase}{index}"] for phase in ("dp", "dn") for index in range(interp_bits)}
    cell.add(parts["selection"](**string, bottom=bottom, top=top, **high, vdd=cell.vdd, vss=cell.vss),
             name="select")
    cell.add(parts["output"](**inner, vout=cell.vout, **low, vdd=cell.vdd, vss=cell.vss), name="output")
    return cell


# the tables of a sizes file
SIZE_KEYS = ("main_string", "interp_string", "tgate", "tgate_out", "inverter", "input_inverter", "nand2", "nor2",
             "select_tree", "output_tree", "conditions")


def conditions(sizes):
    """The references and the load of the specification, and the settle bench's time a code, as the benches
    read them: (vrefp, vrefn, load in F, hold in s)."""
    table = sizes["conditions"]
    vrefn = table.get("vrefn", None)
    if isinstance(vrefn, bool) or not isinstance(vrefn, (int, float)) or not math.isfinite(vrefn) or vrefn < 0:
        raise SizeError(f"conditions.vrefn: must be a number of at least 0, got {vrefn!r}")
    vrefp = number(table, "vrefp", "conditions")
    load = number(table, "load_pf", "conditions")
    hold = number(table, "hold_us", "conditions")
    if not vrefn < vrefp <= devices.MAX_VREF:
        raise SizeError(f"conditions: need vrefn < vrefp <= {devices.MAX_VREF} V, got {vrefn} and {vrefp}")
    return vrefp, vrefn, load * 1e-12, hold * 1e-6


def check(sizes):
    """Refuse a sizes file before anything is written."""
    if not isinstance(sizes, dict):
        raise SizeError("sizes: not a table")
    check_kit(sizes.get("kit"))
    for key in SIZE_KEYS:
        if not isinstance(sizes.get(key), dict):
            raise SizeError(f"{key}: missing")


def main_ohm(sizes):
    return kit.resistance(sizes["device"], sizes["l"])


def cells(sizes):
    """Every cell, by its netlist name."""
    check(sizes)
    conditions(sizes)
    parts = {
        "tgate": tgate(sizes["tgate"], "tgate"),
        "tgate_out": tgate(sizes["tgate_out"], "tgate_out"),
        "inverter": inverter(sizes["inverter"], "inverter"),
        "input_inverter": inverter(sizes["input_inverter"], "input_inverter"),
        "nand2": nand2(sizes["nand2"], "nand2"),
        "nor2": nor2(sizes["nor2"], "nor2"),
        "main_string": main_string(sizes["main_string"], "main_string"),
    }
    parts["interp_string"] = interp_string(sizes["interp_string"], main_ohm(sizes["main_string"]))

    segments = count(sizes["main_string"], "segments", "main_string", least=2)
    taps = count(sizes["interp_string"], "taps", "interp_string", least=2)
    select_radix, _ = radix_of(sizes["select_tree"], segments, "select_tree")
    output_radix, _ = radix_of(sizes["output_tree"], taps, "output_tree")
    if 4 in (select_radix, output_radix):
        parts["decoder4"] = decoder4(parts)
    if 16 in (select_radix, output_radix):
        parts["decoder16"] = decoder16(parts)
    for name in ("lower_tree", "upper_tree"):
        parts[name] = tree(parts["tgate"], select_radix, segments, name)
    parts["output_tree"] = tree(parts["tgate_out"], output_radix, taps, "output_tree")

    main_bits = levels(segments, "main_string.segments")
    interp_bits = levels(taps, "interp_string.taps")
    parts["bit_buffers"] = bit_buffers(parts, main_bits + interp_bits)
    parts["selection"] = selection(parts, select_radix, main_bits)
    parts["output"] = output(parts, output_radix, interp_bits)
    parts["dac8"] = dac8(sizes, parts)
    return parts

