from pathlib import Path

import pytest

from jewel_therm.netcap import femtofarads, net_caps
from jewel_therm.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def test_sums_each_net_and_leaves_devices_out():
    total, pairs = net_caps((CASES / "net_caps.spice").read_text())
    assert total["a"] == pytest.approx(17.0)
    assert total["b"] == pytest.approx(5.0)
    assert total["vssa"] == pytest.approx(18.0)
    assert pairs[("a", "b")] == pytest.approx(2.0)


def test_units():
    assert femtofarads("1.5e-14") == pytest.approx(15.0)
    assert femtofarads("2f") == pytest.approx(2.0)
    assert femtofarads("3fF") == pytest.approx(3.0)
    assert femtofarads("0.003p") == pytest.approx(3.0)
    assert femtofarads("40a") == pytest.approx(0.04)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        net_caps((CASES / "net_caps_garbled.spice").read_text())


def test_netlist_without_wiring_fails():
    with pytest.raises(MeasureError):
        net_caps("X1 a vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9\n")
