"""Hdl21 generators for the central cells of dac8."""

import math

import hdl21 as h
import sky130_hdl21 as sky
import sky130_hdl21.primitives as prim

from . import kit

KIT = "sky130"

MOS = {
    "sky130_fd_pr__nfet_01v8": ("n", prim.NMOS_1p8V_STD),
    "sky130_fd_pr__pfet_01v8": ("p", prim.PMOS_1p8V_STD),
}

# res_xhigh_po comes in fixed widths, named by the device
RES = {
    "sky130_fd_pr__res_xhigh_po_0p35": (0.35, prim.PM_PREC_0p35),
    "sky130_fd_pr__res_xhigh_po_0p69": (0.69, prim.PM_PREC_0p69),
    "sky130_fd_pr__res_xhigh_po_1p41": (1.41, prim.PM_PREC_1p41),
    "sky130_fd_pr__res_xhigh_po_2p85": (2.85, prim.PM_PREC_2p85),
    "sky130_fd_pr__res_xhigh_po_5p73": (5.73, prim.PM_PREC_5p73),
}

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
    width, resistor = RES[device]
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
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(name=port))
    return module


def tgate(sizes, name="tgate"):
    """nfet gate on en, pfet gate on enb, wells on the supplies."""
    where = name
    nfet = mos(sizes, "nfet", "n", where)
    pfet = mos(sizes, "pfet", "p", where)
    cell = new_module(name, ["a", "b", "en", "enb", "vdd", "vss"])
    cell.add(nfet(d=cell.a, g=cell.en, s=cell.b, b=cell.vss), name="mn")
    cell.add(pfet(d=cell.a, g=cell.enb, s=cell.b, b=cell.vdd), name="mp")
    return cell


def inverter(sizes, name="inverter"):
    where = name
    nfet = mos(sizes, "nfet", "n", where)
    pfet = mos(sizes, "pfet", "p", where)
    cell = new_module(name, ["a", "y", "vdd", "vss"])
    cell.add(nfet(d=cell.y, g=cell.a, s=cell.vss, b=cell.vss), name="mn")
    cell.add(pfet(d=cell.y, g=cell.a, s=cell.vdd, b=cell.vdd), name="mp")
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
    cell = new_module(name, taps + ["vss"])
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
    cell = new_module(name, ["bottom", "top"] + names + ["vss"])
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


def tree(cell, gate, inputs, output, bits, prefix):
    """Binary tree of 2-to-1 stages, the first level on the lowest bit."""
    nodes = inputs
    for level, (true, complement) in enumerate(bits):
        last = level == len(bits) - 1
        outputs = []
        for pair in range(len(nodes) // 2):
            if last:
                out = output
            else:
                out = cell.add(h.Signal(name=f"{prefix}{level + 1}_{pair}"))
            low, high = nodes[2 * pair], nodes[2 * pair + 1]
            cell.add(gate(a=low, b=out, en=complement, enb=true, vdd=cell.vdd, vss=cell.vss),
                     name=f"{prefix}{level + 1}_{pair}_0")
            cell.add(gate(a=high, b=out, en=true, enb=complement, vdd=cell.vdd, vss=cell.vss),
                     name=f"{prefix}{level + 1}_{pair}_1")
            outputs.append(out)
        nodes = outputs


def dac8(sizes, parts, name="dac8"):
    """Main string, interpolating string, three trees and a buffer on every bit."""
    main = sizes["main_string"]
    segments = count(main, "segments", "main_string", least=2)
    taps = count(sizes["interp_string"], "taps", "interp_string", least=2)
    main_bits = levels(segments, "main_string.segments")
    interp_bits = levels(taps, "interp_string.taps")
    bits = main_bits + interp_bits

    code = [f"d{index}" for index in range(bits)]
    cell = new_module(name, code + ["vrefp", "vrefn", "vout", "vdd", "vss"])

    # both phases of every bit come from inverters on vdd
    phases = []
    for index in range(bits):
        complement = cell.add(h.Signal(name=f"dn{index}"))
        true = cell.add(h.Signal(name=f"dp{index}"))
        cell.add(parts["input_inverter"](a=getattr(cell, f"d{index}"), y=complement, vdd=cell.vdd, vss=cell.vss),
                 name=f"buf{index}_0")
        cell.add(parts["inverter"](a=complement, y=true, vdd=cell.vdd, vss=cell.vss), name=f"buf{index}_1")
        phases.append((true, complement))

    # main string, t0 on vrefn and the top tap on vrefp
    tap = [cell.vrefn] + [cell.add(h.Signal(name=f"t{index}")) for index in range(1, segments)] + [cell.vrefp]
    string = {f"t{index}": node for index, node in enumerate(tap)}
    cell.add(parts["main_string"](**string, vss=cell.vss), name="main")

    # interpolating string across the chosen segment
    bottom = cell.add(h.Signal(name="bottom"))
    top = cell.add(h.Signal(name="top"))
    inner = [cell.add(h.Signal(name=f"i{index}")) for index in range(taps)]
    ports = {f"i{index}": node for index, node in enumerate(inner)}
    cell.add(parts["interp_string"](bottom=bottom, top=top, **ports, vss=cell.vss), name="interp")

    tree(cell, parts["tgate"], tap[:segments], bottom, phases[interp_bits:], "lower")
    tree(cell, parts["tgate"], tap[1:], top, phases[interp_bits:], "upper")
    tree(cell, parts["tgate_out"], inner, cell.vout, phases[:interp_bits], "out")
    return cell


def check(sizes):
    """Refuse a sizes file before anything is written."""
    if not isinstance(sizes, dict):
        raise SizeError("sizes: not a table")
    check_kit(sizes.get("kit"))
    for key in ("main_string", "interp_string", "tgate", "tgate_out", "inverter", "input_inverter"):
        if not isinstance(sizes.get(key), dict):
            raise SizeError(f"{key}: missing")


def main_ohm(sizes):
    return kit.resistance(sizes["device"], sizes["l"])


def cells(sizes):
    """Every cell, by its netlist name."""
    check(sizes)
    parts = {
        "tgate": tgate(sizes["tgate"], "tgate"),
        "tgate_out": tgate(sizes["tgate_out"], "tgate_out"),
        "inverter": inverter(sizes["inverter"], "inverter"),
        "input_inverter": inverter(sizes["input_inverter"], "input_inverter"),
        "main_string": main_string(sizes["main_string"], "main_string"),
    }
    parts["interp_string"] = interp_string(sizes["interp_string"], main_ohm(sizes["main_string"]))
    parts["dac8"] = dac8(sizes, parts)
    return parts
