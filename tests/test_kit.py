import pytest

from prista import kit


def test_main_segment_matches_the_temperature_probe():
    # benches/rtemp.sp measured 2006.1 ohm for one main segment at tt and 27 C
    assert kit.resistance("sky130_fd_pr__res_xhigh_po_5p73", 5.6) == pytest.approx(2006.1, rel=1e-3)


def test_length_inverts_resistance():
    for device in kit.XHIGH_PO:
        length = kit.length(device, 20000)
        assert kit.resistance(device, length) == pytest.approx(20000, rel=2e-3)


def test_interp_unit_by_hand():
    # (25000 + 3.46) / 3154.60 = 7.9260 um, on the 0.01 um grid 7.93 um
    assert kit.length("sky130_fd_pr__res_xhigh_po_0p69", 25000) == 7.93


def test_unknown_device():
    with pytest.raises(KeyError):
        kit.length("sky130_fd_pr__res_nokit", 1000)
