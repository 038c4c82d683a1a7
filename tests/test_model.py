import math
from dataclasses import replace

import numpy as np
import pytest

from jewel_therm import model, model_mismatch, trim
from jewel_therm.waveform import KELVIN, MeasureError


def blocks(celsius=30.0, **changes):
    ring = tuple((v, math.log(0.15e6) + 10 * (v - 0.45), 0.43) for v in np.arange(0.45, 0.6001, 0.025))
    nominal = model.Blocks(celsius=celsius, c2=0.574e-12, vr=0.0528 * (celsius + KELVIN) / 303.15, copy=1.0, k_up=1 / 7, k_down=1 / 8,
                           c1=0.1546e-12, x_mean=0.6, c_int=1.1e-12, ring=ring)
    return replace(nominal, **changes)


def test_model_locks_on_the_equation(tmp_path):
    nominal, halved = blocks(), blocks(k_down=1 / 4)
    results = model.simulate([model.Job(nominal), model.Job(halved)], tmp_path)
    expected = nominal.k_up * nominal.iptat() / (nominal.k_down * nominal.packet(0.43 + 0.006))
    assert results[0].f_hz == pytest.approx(expected, rel=3e-4)
    assert results[1].f_hz == pytest.approx(expected / 2, rel=3e-4)
    assert abs(results[0].halves_c) < 0.01


def test_counted_code_and_reading(tmp_path):
    at_trim, at_70 = blocks(), blocks(70.0)
    first = model.simulate([model.Job(at_trim, window=trim.WINDOW_TOP), model.Job(at_70)], tmp_path)
    assert abs(first[0].count - first[0].f_hz * trim.WINDOW_TOP * 1e-6) <= 1
    word = trim.gain_word(str(first[0].count), trim.TRIM_C)
    second = model.simulate([model.Job(at_70, window=trim.WINDOW_TOP, gain_word=word)], tmp_path, "point")
    assert abs(second[0].count - first[1].f_hz * trim.WINDOW_TOP * 1e-6) <= 1
    # V_R proportional to T reads 70 C within two counts of 0.2 C
    assert model.counted_c(second[0]) == pytest.approx(70.0, abs=0.45)


def test_reading_at_another_window_is_invalid(tmp_path):
    word = trim.gain_word("1534", trim.TRIM_C)
    result = model.simulate([model.Job(blocks(), window=1024, gain_word=word)], tmp_path)[0]
    with pytest.raises(MeasureError):
        model.counted_c(result)


def test_garbled_or_missing_results_fail():
    jobs = [model.Job(blocks())]
    good = "result 0 f_hz 3.7e5 first_hz 3.7e5 second_hz 3.7e5 edges 18 vctrl 0.5 count 0 reading 0 flags 0 valid 0"
    assert model.parse(good, jobs)[0].f_hz == 3.7e5
    with pytest.raises(MeasureError):
        model.parse(good.replace("3.7e5 first", "x first"), jobs)
    with pytest.raises(MeasureError):
        model.parse(good.replace("edges 18 ", ""), jobs)
    with pytest.raises(MeasureError):
        model.parse("", jobs)
    with pytest.raises(MeasureError):
        model.parse(good.replace("f_hz 3.7e5", "f_hz 0"), jobs)


def test_interpolation_is_exact_on_a_quadratic():
    characterised = {t: blocks(t, copy=1 + 1e-4 * t + 2e-6 * t * t) for t in model.CHARACTERISED_C}
    between = model.interpolate(characterised, 45.0)
    assert between.copy == pytest.approx(1 + 1e-4 * 45 + 2e-6 * 45 * 45, rel=1e-9)
    assert between.vr == pytest.approx(0.0528 * (45 + KELVIN) / 303.15, rel=1e-9)
    assert model.interpolate(characterised, 30.0) is characterised[30.0]


def test_rising_cuts_the_flat_top_and_restarts_after_a_fall():
    table = [(0.40, 12.0, 0.4), (0.425, 11.9, 0.4), (0.45, 12.2, 0.4), (0.475, 12.5, 0.4), (0.5, 12.503, 0.4), (0.525, 12.8, 0.4)]
    assert [row[0] for row in model.rising(table)] == [0.425, 0.45, 0.475]
    with pytest.raises(MeasureError):
        model.rising(table[:1])


def test_missing_ring_data_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.ring_table(tmp_path, 30.0, 1.8)


def lock_error_at_70(element, sigma):
    draw = {name: 0.0 for name in [*model_mismatch.SHARES_C, "gain"]}
    draw[element] = 1.0
    locks = {}
    for celsius in (30.0, 70.0):
        drawn = model_mismatch.apply(blocks(celsius), draw, sigma)
        locks[celsius] = drawn.k_up * drawn.iptat() / (drawn.k_down * drawn.packet(0.436))
    return trim.trimmed_error_c(locks[70.0], 70.0, locks[30.0])


@pytest.mark.parametrize("element", ["pair", "ptat_mirror", "iptat_copy", "integrator_pfet", "integrator_nfet"])
def test_each_draw_reads_its_share_at_70(element):
    sigma = model_mismatch.sigmas(blocks(30.0).vr, blocks(70.0).vr)
    assert abs(lock_error_at_70(element, sigma)) == pytest.approx(model_mismatch.SHARES_C[element], rel=0.03)


def test_gain_draw_reads_nothing_after_trim():
    sigma = model_mismatch.sigmas(blocks(30.0).vr, blocks(70.0).vr)
    assert sigma["gain"] > 0
    assert abs(lock_error_at_70("gain", sigma)) < 1e-9


def test_three_sigma_about_the_mean():
    assert model_mismatch.three_sigma([1.0, 3.0]) == pytest.approx(2.0 + 3 * math.sqrt(2))
    assert model_mismatch.three_sigma([3.0, 1.0]) == pytest.approx(2.0 + 3 * math.sqrt(2))
    assert model_mismatch.three_sigma([-1.0, -3.0]) == pytest.approx(2.0 + 3 * math.sqrt(2))
    with pytest.raises(MeasureError):
        model_mismatch.three_sigma([1.0])
    with pytest.raises(MeasureError):
        model_mismatch.three_sigma([1.0, float("nan")])


def sweep_rows(corner, count=len(model.SWEEP_C)):
    rows = ["corner,celsius,f_ptat_mhz,trimmed_error_c,code,counted_error_c,halves_c"]
    return "\n".join(rows + [f"{corner},{5 * n},0.35,0.1,1400,0.2,0.0" for n in range(count)]) + "\n"


def test_sweep_table_joins_the_corners_and_fails_on_a_missing_one(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = tmp_path / corner / "spec" / "model_sweep" / "run"
        folder.mkdir(parents=True)
        (folder / "model_sweep.csv").write_text(sweep_rows(corner))
    model.table(tmp_path, tmp_path / "all.csv")
    lines = (tmp_path / "all.csv").read_text().splitlines()
    assert len(lines) == 1 + 3 * len(model.SWEEP_C)
    assert [line.split(",")[0] for line in lines[1::len(model.SWEEP_C)]] == ["tt", "ss_cold", "ff_hot"]
    (tmp_path / "ff_hot" / "spec" / "model_sweep" / "run" / "model_sweep.csv").write_text(sweep_rows("ff_hot", 3))
    with pytest.raises(MeasureError):
        model.table(tmp_path, tmp_path / "all.csv")
    (tmp_path / "ff_hot" / "spec" / "model_sweep" / "run" / "model_sweep.csv").unlink()
    with pytest.raises(MeasureError):
        model.table(tmp_path, tmp_path / "all.csv")
