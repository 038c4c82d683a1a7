from pathlib import Path

import pytest

from jewel_therm.netcap import femtofarads, main, net_caps, shares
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


def test_shares_of_one_net():
    _, pairs = net_caps((CASES / "net_caps.spice").read_text())
    assert shares(pairs, "a") == [("vssa", pytest.approx(15.0)), ("b", pytest.approx(2.0))]


def test_shares_of_an_unknown_net_fail():
    _, pairs = net_caps((CASES / "net_caps.spice").read_text())
    with pytest.raises(MeasureError):
        shares(pairs, "c1top")


def test_command_prints_totals_then_shares(capsys):
    main(["netcap", str(CASES / "net_caps.spice"), "b"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "vssa = 18.0"
    assert "b to a = 2.0000" in lines
    assert "b to vssa = 3.0000" in lines
