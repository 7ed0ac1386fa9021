"""Hdl21 generators for the central cells of dac8."""

import math

import hdl21 as h
import sky130_hdl21 as sky
import sky130_hdl21.primitives as prim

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
    device = sizes.get("device", "")
    if device not in RES:
        raise SizeError(f"{where}.device: unknown device {device!r}")
    width, resistor = RES[device]
    if "w" in sizes and abs(number(sizes, "w", where) - width) > 1e-9:
        raise SizeError(f"{where}.w: {device} is {width} um wide, got {sizes['w']}")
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


def check(sizes):
    """Refuse a sizes file before anything is written."""
    if not isinstance(sizes, dict):
        raise SizeError("sizes: not a table")
    check_kit(sizes.get("kit"))
    for key in ("main_string", "tgate", "tgate_out", "inverter"):
        if not isinstance(sizes.get(key), dict):
            raise SizeError(f"{key}: missing")


def cells(sizes):
    """Every cell, by its netlist name."""
    check(sizes)
    return {
        "tgate": tgate(sizes["tgate"], "tgate"),
        "tgate_out": tgate(sizes["tgate_out"], "tgate_out"),
        "inverter": inverter(sizes["inverter"], "inverter"),
        "main_string": main_string(sizes["main_string"], "main_string"),
    }
