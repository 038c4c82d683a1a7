"""The drawn core's extraction read with its schematic's device names."""
import re
from pathlib import Path

from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def swap_channel(words):
    """A transistor line with drain and source exchanged, and their areas and perimeters."""
    words = list(words)
    words[1], words[3] = words[3], words[1]
    for n, word in enumerate(words[6:], 6):
        key, _, value = word.partition("=")
        if key.lower() in SWAPPED and value:
            words[n] = f"{SWAPPED[key.lower()]}={value}"
    return words


def fet_lines(lines):
    """(index, name, (gate, bulk, model, w, l, drain and source)) of each transistor line."""
    found = []
    for n, line in enumerate(lines):
        words = line.lower().split()
        if len(words) > 5 and words[0].startswith("x") and words[5].startswith("sky130_fd_pr__") and "fet" in words[5]:
            values = dict(re.findall(r"\b(w|l)\s*=\s*([0-9.eE+-]+)", line.lower()))
            if set(values) != {"w", "l"}:
                raise MeasureError(f"no W and L on {line!r}")
            key = (words[2], words[4], words[5], round(float(values["w"]), 3), round(float(values["l"]), 3), frozenset((words[1], words[3])))
            found.append((n, words[0], key))
    return found


def schematic_names(netlist_text, cell="jt_ptat", schematic=ROOT / "circuit" / "jt_ptat.sp"):
    """The cells' netlists with an extracted cell's transistors renamed as in its schematic.

    The extraction numbers its devices, and the elements and probes name them as drawn. Each
    schematic device takes an extracted one with the same gate, bulk, model, size and channel
    nets; parallel units are alike, so which of them takes which name does not matter. A device
    drawn with drain and source the other way round is turned back, with its junctions, so that
    ibd and ibs read the schematic's terminals.
    """
    lines = netlist_text.splitlines()
    start = next((n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise MeasureError(f"the netlist holds no {cell}")
    end = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    drawn = fet_lines(lines[start:end])
    schematic_lines = Path(schematic).read_text().splitlines()
    wanted = [(name, key) for _, name, key in fet_lines(schematic_lines)]
    schematic_order = {words[0]: words[1] for words in (line.lower().split() for line in schematic_lines) if words and words[0] in dict(wanted)}
    if {name for _, name, _ in drawn} == {name for name, _ in wanted}:
        return netlist_text
    if len(drawn) != len(wanted):
        raise MeasureError(f"{cell} holds {len(drawn)} transistors in the netlist and {len(wanted)} in its schematic")
    free = list(drawn)
    for name, key in wanted:
        match = next((item for item in free if item[2] == key), None)
        if match is None:
            raise MeasureError(f"no transistor of the extracted {cell} matches {name} of its schematic")
        free.remove(match)
        n = start + match[0]
        words = lines[n].split()
        if words[1].lower() != schematic_order[name]:
            words = swap_channel(words)
        lines[n] = " ".join([name, *words[1:]])
    return "\n".join(lines) + "\n"
