import math
from pathlib import Path

import numpy as np
import pytest

from jewel_therm import spread
from jewel_therm.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
KELVIN_70 = 343.15


def test_lock_at_balance_is_the_sink_frequency():
    assert spread.lock(0.36e6, 0.6, 0.0, 4e-9, 0.6) == pytest.approx(0.36e6, rel=1e-12)


def test_lock_scales_with_the_copies():
    # the pfet copy 1 % above the nfet copy: the loop runs 1 % faster; twice the copy, twice the frequency
    assert spread.lock(0.36e6, 0.6, 0.04e-9, 4e-9, 0.6) == pytest.approx(0.3636e6, rel=1e-12)
    assert spread.lock(0.36e6, 0.6, 4e-9, 4e-9, 0.6) == pytest.approx(0.72e6, rel=1e-12)
    assert spread.lock(0.36e6, 0.6, -0.04e-9, 4e-9, 0.6) == pytest.approx(0.3564e6, rel=1e-12)


def test_lock_takes_the_amplifier_offset_into_the_packet():
    # X 1 % above the X that the sink was set for: each packet carries 1 % more, the loop runs slower
    assert spread.lock(0.36e6, 0.6, 0.0, 4e-9, 0.606) == pytest.approx(0.36e6 / 1.01, rel=1e-12)


@pytest.mark.parametrize("values", [(0.36e6, 0.6, 0.0, 0.0, 0.6), (0.36e6, 0.6, float("nan"), 4e-9, 0.6),
                                    (0.36e6, 0.6, 0.0, 4e-9, None), (-0.36e6, 0.6, 0.0, 4e-9, 0.6), (0.36e6, 0.6, -5e-9, 4e-9, 0.6)])
def test_no_lock_from_a_garbled_point(values):
    with pytest.raises(MeasureError):
        spread.lock(*values)


def test_slope_error_of_a_gain_is_zero_and_of_a_slope_is_its_share():
    assert spread.slope_error_c(0.36e6, 0.40e6, 0.36e6 * 1.02, 0.40e6 * 1.02) == pytest.approx(0.0, abs=1e-9)
    assert spread.slope_error_c(0.36e6, 0.40e6, 0.36e6, 0.40e6 * 1.001) == pytest.approx(KELVIN_70 * math.log(1.001), rel=1e-12)
    assert spread.slope_error_c(0.36e6, 0.40e6, 0.36e6 * 1.001, 0.40e6) == pytest.approx(-KELVIN_70 * math.log(1.001), rel=1e-12)


def test_share_is_the_root_sum_of_squares():
    assert spread.share([(300.0, 1e-3), (400.0, 1e-3)]) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(MeasureError):
        spread.share([])


def test_kit_sigma():
    assert spread.vth_sigma("pfet", 2, 20) == pytest.approx(5.856e-3 / math.sqrt(40), rel=1e-12)
    factor = (0.008 * 8 / 9.5 + 0.992) * (0.035 * 7 / 20 + 0.965) * (0.001 * 56 / 190 + 0.999)
    assert spread.vth_sigma("nfet", 20, 9.5) == pytest.approx(3.356e-3 / math.sqrt(190) * factor, rel=1e-12)
    with pytest.raises(MeasureError):
        spread.vth_sigma("nfet", 0, 9.5)
    with pytest.raises(MeasureError):
        spread.vth_sigma("npn", 1, 1)


def test_mim_ratio_sigma():
    unit = 4.7e-3 / 8.05
    assert spread.ratio_sigma() == pytest.approx(unit * math.sqrt(1.25), rel=1e-12)


def test_sizes_from_the_cells():
    found = spread.sizes((CASES / "spread_cells.sp").read_text())
    assert found == {"jt_ptat.xm1a": ("nfet", 20.0, 9.5), "jt_ptat.xp1a": ("pfet", 2.0, 20.0), "jt_integrator.xpo": ("pfet", 2.0, 20.0)}


def test_a_transistor_without_its_length_fails():
    with pytest.raises(MeasureError):
        spread.sizes((CASES / "spread_cells_garbled.sp").read_text())


def test_each_temperature_resets_then_sets_its_temperature_then_runs():
    text = spread.deck("header.spice", "cells.spice", [0.0, 30.0, 70.0], 1.8)
    lines = text.splitlines()
    analyses = [n for n, line in enumerate(lines) if line.split()[:1] in (["tran"], ["op"], ["dc"])]
    for celsius in (0, 30, 70):
        n = lines.index(f"option temp={celsius}")
        assert lines[n - 1] == "reset"
        assert lines[min(m for m in analyses if m > n)].startswith("tran ")
        assert not [m for m in analyses if lines.index("reset", n - 1) < m < n]
    assert "vfeed vfeed 0 {vlock}" in lines
    assert text.count("dc vselect 0 44 1") == 0
    shared = spread.deck("header.spice", "cells.spice", [0.0, 30.0, 70.0], 1.8, shares=(30.0, 70.0))
    assert shared.count("dc vselect 0 44 1") == 4


def test_the_blocks_stand_in_the_top_levels_order():
    order = [line.split()[0] for line in spread.CIRCUIT.splitlines() if line.split()[-1].startswith("jt_")]
    top = [line.split()[0].lower() for line in (Path(spread.loop.ROOT) / "circuit" / "jewel_therm.sp").read_text().splitlines()
           if line.split() and line.split()[-1].startswith("jt_")]
    assert order == top


def synthetic(moves, c2_move=0.0, width=4.0):
    """Points, sweeps and a netlist in which each device moves f_70 by moves[path] and f_30 not at all."""
    points, sweeps = {}, {}
    for celsius, hertz in ((30.0, 0.36e6), (70.0, 0.40e6)):
        points[celsius] = (hertz, 0.6, 0.0, 4e-9, 0.6)
        rows = []
        for path in spread.devices():
            ratio = 1 + (moves.get(path, 0.0) if celsius == 70.0 else 0.0)
            rows.append((4e-9 * (ratio - 1), 4e-9, 0.6))
        ratio = 1 + (c2_move if celsius == 70.0 else 0.0)
        rows.append((4e-9 * (ratio - 1), 4e-9, 0.6))
        sweeps[celsius] = rows
    lines = []
    for block, cell in spread.BLOCKS.items():
        lines.append(f".subckt {cell} a b")
        lines += [f"{path.split('.')[1]} d g s b sky130_fd_pr__{'pfet' if path in spread.ELEMENTS['converter'] else 'nfet'}_01v8 w={width} l={width}"
                  for path in spread.devices() if path.startswith(block + ".")]
        lines.append(".ends")
    return points, sweeps, "\n".join(lines)


def test_shares_known_answer():
    move = 1e-4
    result = spread.shares(*synthetic({path: move for path in spread.ELEMENTS["pair"]}, c2_move=2e-5))
    slope = KELVIN_70 * math.log(1 + move) / spread.DELTA_V
    assert result["pair"] == pytest.approx(slope * spread.vth_sigma("nfet", 4, 4) * math.sqrt(12), rel=1e-9)
    assert result["c2_c1"] == pytest.approx(KELVIN_70 * math.log(1 + 2e-5) / spread.DELTA_C2 * spread.ratio_sigma(), rel=1e-9)
    assert result["ptat_mirror"] == pytest.approx(0.0, abs=1e-12)


def test_shares_catch_a_doubled_offset():
    single = spread.shares(*synthetic({"xconverter.xuc": 1e-4}))["converter"]
    assert spread.shares(*synthetic({"xconverter.xuc": 2e-4}))["converter"] == pytest.approx(2 * single, rel=1e-3)
    assert single == pytest.approx(KELVIN_70 * math.log(1.0001) / spread.DELTA_V * spread.vth_sigma("pfet", 4, 4), rel=1e-9)


def test_a_short_sweep_fails():
    points, sweeps, netlist = synthetic({})
    sweeps[70.0] = sweeps[70.0][:-1]
    with pytest.raises(MeasureError):
        spread.shares(points, sweeps, netlist)


def test_a_garbled_sweep_point_fails():
    points, sweeps, netlist = synthetic({})
    sweeps[30.0][5] = (0.0, float("nan"), 0.6)
    with pytest.raises(MeasureError):
        spread.shares(points, sweeps, netlist)


def test_a_device_missing_from_the_netlist_fails():
    points, sweeps, netlist = synthetic({})
    with pytest.raises(MeasureError):
        spread.shares(points, sweeps, netlist.replace("xpo ", "xpx "))


def test_offsets_go_on_each_devices_own_gate():
    points, sweeps, netlist = synthetic({})
    text = spread.offset_netlist(netlist)
    n = spread.devices().index("xptat.xm2b")
    assert f"xm2b d g_offset{n} s b sky130_fd_pr__nfet_01v8 w=4.0 l=4.0" in text
    assert f"boffset{n} g_offset{n} g v = 0.001*(abs(v(spread_select) - {n}) < 0.5)" in text
    with pytest.raises(MeasureError):
        spread.offset_netlist(netlist.replace("xno1 ", "xnx "))


def test_sweep_file(tmp_path):
    path = tmp_path / "sweep.data"
    path.write_text("0 -1e-12 0 4e-9 0 0.6\n1 2e-12 1 4e-9 1 0.6\n")
    assert spread.sweep(path, 2) == [(-1e-12, 4e-9, 0.6), (2e-12, 4e-9, 0.6)]
    with pytest.raises(MeasureError):
        spread.sweep(path, 3)
    with pytest.raises(MeasureError):
        spread.sweep(tmp_path / "missing.data", 2)


def square(duty, period=2.5e-6, stop=14e-6, high=1.8, edge=5e-9):
    points = [(0.0, 0.0)]
    start = 1e-6
    while start + period < stop:
        fall = start + duty * period
        points += [(start, 0.0), (start + edge, high), (fall, high), (fall + edge, 0.0)]
        start += period
    points.append((stop, 0.0))
    return tuple(np.array(column) for column in zip(*points))


def test_duty_of_a_clock():
    time, value = square(0.43)
    assert spread.duty(time, value, 0.9, 2e-6, 12e-6) == pytest.approx(0.43, abs=1e-9)


def test_duty_needs_two_whole_periods():
    time, value = square(0.43, period=6e-6)
    with pytest.raises(MeasureError):
        spread.duty(time, value, 0.9, 2e-6, 12e-6)


def test_packet_at_the_end_of_phi1f():
    assert spread.packet(0.6, 0.5) == pytest.approx(0.6, abs=1e-15)
    assert spread.packet(0.6, 0.4) == pytest.approx(0.6 - spread.X_DIP * 0.1, abs=1e-15)
    # a longer pulse draws more charge, and the loop then runs slower
    assert spread.lock(0.36e6, 0.6, 0.0, 4e-9, spread.packet(0.6, 0.6)) < 0.36e6
    with pytest.raises(MeasureError):
        spread.packet(0.6, 0.0)


def printed(copies=(3.4e-9, 3.5e-9), holds=(1e-11, -1e-11), xs=(0.6004, 0.6004)):
    found = {}
    for prefix in ("a_0", "b_0"):
        for state, copy, hold, x in zip(spread.STATES, copies, holds, xs):
            found.update({f"{prefix}_n{state}": copy, f"{prefix}_h{state}": hold, f"{prefix}_x{state}": x})
    return found


def test_a_locked_point_passes():
    spread.check_point(printed(), 0.0)


@pytest.mark.parametrize("bad", [dict(copies=(4.6e-12, 3.5e-9)), dict(holds=(2e-7, 0.0)), dict(xs=(0.678, 0.6004)),
                                 dict(copies=(2.0e-9, 3.7e-9))])
def test_a_dead_core_or_converter_fails(bad):
    with pytest.raises(MeasureError):
        spread.check_point(printed(**bad), 0.0)


def test_a_missing_role_fails():
    found = printed()
    del found["b_0_xb"]
    with pytest.raises(MeasureError):
        spread.check_point(found, 0.0)

