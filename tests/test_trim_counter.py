import csv
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from jewel_therm import counter, trim

CASES = Path(__file__).parent / "cases"
FREF_PERIOD_PS = 1_000_000


def counter_cases():
    rows = []
    for line in (CASES / "counter_cases.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, window, period, high, phase, word, code, flags, reading = line.split()
        rows.append((name, int(window), int(period), int(high), int(phase), int(word, 16),
                     counter.Result(int(code), int(flags), int(reading))))
    return rows


def trim_cases():
    with open(CASES / "trim_cases.csv", newline="") as stream:
        return list(csv.DictReader(stream))


def misses(model):
    """Names of the counter cases whose exact answer the model does not give."""
    wrong = []
    for name, window, period, high, phase, word, expected in counter_cases():
        result = model.convert(window, word, FREF_PERIOD_PS, period, high, phase)
        if (result.count, result.flags, result.reading) != (expected.count, expected.flags, expected.reading):
            wrong.append(name)
    return wrong


def faulty_counter(tmp_path, patch_name):
    copy = tmp_path / "counter.py"
    shutil.copy(counter.__file__, copy)
    subprocess.run(["patch", "--quiet", str(copy), str(CASES / patch_name)], check=True)
    spec = importlib.util.spec_from_file_location(f"counter_{tmp_path.name}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def code_of(model, case_name):
    name, window, period, high, phase, word, expected = next(case for case in counter_cases() if case[0] == case_name)
    return model.count(window, FREF_PERIOD_PS, period, high, phase)


def expected_word(case_name):
    return int(next(row for row in trim_cases() if row["name"] == case_name)["expect"], 16)


def test_counter_model_gives_every_exact_answer():
    assert len(counter_cases()) == 15
    assert misses(counter) == []


@pytest.mark.parametrize("row", trim_cases(), ids=lambda row: row["name"])
def test_gain_word(row):
    arguments = (row["code"], float(row["celsius"]), int(row["window"]), float(row["fref_hz"]))
    if row["expect"] == "refused":
        with pytest.raises(trim.TrimError):
            trim.gain_word(*arguments)
    else:
        assert trim.gain_word(*arguments) == int(row["expect"], 16)


def test_trimmed_reading_is_exact_at_trim():
    trimmed = 0
    for name, window, period, high, phase, word, expected in counter_cases():
        if expected.flags or window != trim.WINDOW_TOP:
            continue
        low, high_mhz = trim.allowed_mhz(trim.TRIM_C)
        if not low <= expected.count / window <= high_mhz:
            continue
        gain_word = trim.gain_word(str(expected.count), trim.TRIM_C)
        assert counter.reading(expected.count, gain_word) == 19402, name
        trimmed += 1
    assert trimmed >= 4


def test_edge_level_code_to_gain_word():
    assert code_of(counter, "duty25_high_at_open") == 1474
    assert trim.gain_word(str(code_of(counter, "duty25_high_at_open")), 30.0) == expected_word("high_at_open_at_30")


def test_inverted_fptat_edge_is_caught(tmp_path):
    model = faulty_counter(tmp_path, "trim_fault_falling_edge.patch")
    wrong = misses(model)
    assert {"duty25_high_at_open", "duty25_close_in_high"} <= set(wrong)
    assert trim.gain_word(str(code_of(model, "duty25_high_at_open")), 30.0) != expected_word("high_at_open_at_30")


def test_gate_on_both_fref_edges_is_caught(tmp_path):
    model = faulty_counter(tmp_path, "trim_fault_both_fref_edges.patch")
    assert "full_window_036" in misses(model)
    code = code_of(model, "full_window_036")
    assert code == 737
    with pytest.raises(trim.TrimError, match="outside"):
        trim.gain_word(str(code), 30.0)


@pytest.mark.parametrize("text, message", [(None, "missing"), ("", "missing"), ("1475 x", "garbled"), ("1e3", "garbled")])
def test_reading_errors_say_why(text, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.parse_code(text)


def test_command_refuses_without_a_code(capsys):
    assert trim.main(["--temp", "30"]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_prints_the_gain_word(capsys):
    assert trim.main(["--code", "1475", "--temp", "30"]) == 0
    assert capsys.readouterr().out.strip() == "gain_word = 0xfff0d275"
