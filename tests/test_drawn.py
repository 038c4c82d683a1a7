from pathlib import Path

import pytest

from jewel_therm import drawn
from jewel_therm.waveform import MeasureError


def extracted_like(text, drop=None):
    """circuit/jt_ptat.sp with its transistors numbered as an extraction numbers them, half with drain and source swapped."""
    lines, n = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and "fet" in words[5]:
            if words[0] == drop:
                continue
            if n % 2:
                words[1], words[3] = words[3], words[1]
            line, n = " ".join([f"X{n}", *words[1:]]), n + 1
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_extracted_core_takes_its_schematic_names():
    schematic = (Path(drawn.ROOT) / "circuit" / "jt_ptat.sp").read_text()
    named = drawn.schematic_names(extracted_like(schematic))
    assert sorted(drawn.fet_lines(named.splitlines()), key=lambda item: item[1]) == \
        sorted(drawn.fet_lines(schematic.splitlines()), key=lambda item: item[1])
    assert drawn.schematic_names(schematic) == schematic


def test_extracted_core_with_a_device_missing_is_refused():
    schematic = (Path(drawn.ROOT) / "circuit" / "jt_ptat.sp").read_text()
    with pytest.raises(MeasureError):
        drawn.schematic_names(extracted_like(schematic, drop="xm2c"))


def test_a_device_drawn_the_other_way_round_is_turned_back_with_its_junctions():
    schematic = (Path(drawn.ROOT) / "circuit" / "jt_ptat.sp").read_text()
    named = drawn.schematic_names(extracted_like(schematic))
    line = next(line for line in named.splitlines() if line.startswith("xm1a "))
    assert line.split()[1:4] == ["d1", "a", "vssa"]
    assert "ad=2.9" in line and "as=5.8" in line and "pd=20.29" in line and "ps=40.58" in line
