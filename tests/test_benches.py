import math
from pathlib import Path

import pytest

from jewel_therm import design, loop
from jewel_therm.waveform import MeasureError


def test_starting_vctrl_interpolates_log_frequency():
    curve = [(0.6, 0.1e6), (0.8, 0.4e6), (1.0, 1.6e6)]
    assert loop.starting_vctrl(curve, 0.2e6) == pytest.approx(0.7, abs=1e-9)
    assert loop.starting_vctrl(curve, 0.8e6) == pytest.approx(0.9, abs=1e-9)


def test_falling_ring_curve_fails():
    with pytest.raises(MeasureError):
        loop.starting_vctrl([(0.6, 0.4e6), (0.8, 0.3e6)], 0.35e6)


def test_flat_top_is_cut():
    curve = [(0.6, 0.1e6), (0.8, 0.4e6), (1.0, 1.6e6), (1.2, 1.605e6), (1.4, 1.9e6)]
    assert loop.starting_vctrl(curve, 0.8e6) == pytest.approx(0.9, abs=1e-9)
    with pytest.raises(MeasureError):
        loop.starting_vctrl(curve, 1.7e6)


def test_a_slow_point_that_falls_restarts_the_curve():
    curve = [(0.40, 0.18e6), (0.425, 0.21e6), (0.45, 0.19e6), (0.50, 0.25e6), (0.525, 0.38e6)]
    assert loop.starting_vctrl(curve, 0.30e6) == pytest.approx(0.50 + 0.025 * math.log(0.30 / 0.25) / math.log(0.38 / 0.25), abs=1e-9)


def test_curve_slope_between_the_points_around():
    curve = [(0.50, 0.25e6), (0.525, 0.38e6), (0.55, 0.53e6)]
    assert loop.curve_slope(curve, 0.51) == pytest.approx(math.log(0.38 / 0.25) / 0.025, rel=1e-12)


def test_target_off_the_curve_fails():
    with pytest.raises(MeasureError):
        loop.starting_vctrl([(0.6, 0.1e6), (0.8, 0.4e6)], 0.05e6)


def test_a_ring_that_never_ran_fails():
    with pytest.raises(MeasureError):
        loop.starting_vctrl([(0.6, 0.4e6)], 0.35e6)


def test_lock_formula():
    ideal = design.K_RATIO * 4 * 1e6 / 0.6 * 8.617333262e-5 * 303.15 * math.log(5)
    assert design.lock_frequency(30.0, vr_over_ideal=1.0, q_over_ideal=1.0) == pytest.approx(ideal, rel=1e-12)


def _run(**fields):
    preset = loop.Preset(0.5, (("x", 0.6),), 0.36e6, 16.0)
    return loop.Run("trim", 30.0, 1.8, preset, **fields)


def test_runs_without_ripple_get_a_dc_supply_and_a_fine_step():
    deck = loop.sources([_run()])
    assert "vsupply vsup 0 {vdd}\n" in deck and "pulse" not in deck.split("\n")[0]
    assert _run().max_step_ns() == loop.DC_MAX_STEP_NS


def test_the_ripple_bench_keeps_its_pulse_on_both_runs():
    runs = [_run(pulsed=True), _run(pulsed=True, step_ns=2, params=(("ripple", 0.1),))]
    deck = loop.sources(runs)
    assert deck.startswith("vsupply vsup vstart pulse({vdd-ripple/2} ")
    assert "vsupplystart vstart 0 pwl(0 {ripple/2} 1n 0)" in deck
    assert [run.max_step_ns() for run in runs] == [loop.MAX_STEP_NS, 20]


def test_a_run_with_its_own_ceiling_writes_it_into_the_transient():
    run = _run(pulsed=True, step_ns=2, ceiling_ns=2, stop_us=170)
    deck = loop.loop_deck("header.spice", "cells.spice", [run])
    assert "tran 2n 170u 0 2n" in deck


def test_ripple_on_a_dc_supply_fails():
    with pytest.raises(MeasureError):
        loop.sources([_run(params=(("ripple", 0.1),))])


def test_a_launch_that_mixes_supplies_fails():
    with pytest.raises(MeasureError):
        loop.sources([_run(), _run(pulsed=True)])


CASES = Path(__file__).parent / "cases"


def test_internal_nodes_leave_out_ports_and_other_cells():
    assert loop.internal_nodes(CASES / "loop_cell.sp", "jt_cell") == ["hold", "mid"]


def test_a_device_that_is_not_the_kits_fails():
    with pytest.raises(MeasureError):
        loop.internal_nodes(CASES / "loop_cell_garbled.sp", "jt_cell")


def test_a_missing_cell_fails():
    with pytest.raises(MeasureError):
        loop.internal_nodes(CASES / "loop_cell.sp", "jt_ptat")


def test_every_node_inside_the_core_is_preset():
    assert {"xptat.a", "xptat.r", "xptat.d1", "xptat.d2", "xptat.x"} <= set(loop.CORE_NODES.values())
    assert not {"xptat.vdda", "xptat.iptat", "xptat.c1top"} & set(loop.CORE_NODES.values())
