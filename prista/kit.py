"""Width and resistance against drawn length of the kit's res_xhigh_po."""

# slope (ohm/um) and intercept (ohm) of R = slope * l + intercept at tt and 27 C, drawn
# through the ngspice points at l = 1 and 20 um of benches/rtable.sp; the points at 2, 5
# and 10 um lie within 0.1 % of the line
XHIGH_PO = {
    "sky130_fd_pr__res_xhigh_po_0p35": (7375.97, -213.34),
    "sky130_fd_pr__res_xhigh_po_0p69": (3154.60, -3.46),
    "sky130_fd_pr__res_xhigh_po_1p41": (1477.13, 48.15),
    "sky130_fd_pr__res_xhigh_po_2p85": (715.83, 46.85),
    "sky130_fd_pr__res_xhigh_po_5p73": (352.49, 32.12),
}

# drawn width of each, in um, which the device's name also gives
WIDTH_UM = {
    "sky130_fd_pr__res_xhigh_po_0p35": 0.35,
    "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
    "sky130_fd_pr__res_xhigh_po_1p41": 1.41,
    "sky130_fd_pr__res_xhigh_po_2p85": 2.85,
    "sky130_fd_pr__res_xhigh_po_5p73": 5.73,
}

LENGTH_GRID = 0.01


def resistance(device, length):
    slope, intercept = XHIGH_PO[device]
    return slope * length + intercept


def length(device, ohms):
    """Drawn length for a resistance, on the layout grid."""
    slope, intercept = XHIGH_PO[device]
    return round(round((ohms - intercept) / slope / LENGTH_GRID) * LENGTH_GRID, 3)
