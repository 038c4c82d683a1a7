"""Wiring capacitance on each net of an extracted netlist."""
import re
import sys
from collections import defaultdict

from .waveform import MeasureError

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise MeasureError("unreadable capacitance: " + text)
    suffix = match.group(2).lower()
    if suffix.endswith("f") and len(suffix) > 1:
        suffix = suffix[:-1]
    if suffix not in SCALE:
        raise MeasureError("unknown unit on capacitance: " + text)
    return float(match.group(1)) * SCALE[suffix]


def net_caps(netlist):
    """Sum of the capacitors on each net in fF, and each pair's share; devices are left out."""
    total = defaultdict(float)
    pairs = defaultdict(float)
    seen = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise MeasureError("short capacitor line: " + line)
        a, b = fields[1], fields[2]
        value = femtofarads(fields[3])
        total[a] += value
        total[b] += value
        pairs[tuple(sorted((a, b)))] += value
        seen = True
    if not seen:
        raise MeasureError("no wiring capacitor in the netlist")
    return dict(total), dict(pairs)


def shares(pairs, net):
    """Each other net's share of the capacitance on net, in fF, largest first."""
    found = [(b if a == net else a, value) for (a, b), value in pairs.items() if net in (a, b)]
    if not found:
        raise MeasureError("no wiring capacitor on net " + net)
    return sorted(found, key=lambda item: -item[1])


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/jt_ptat.spice"
    with open(path) as handle:
        total, pairs = net_caps(handle.read())
    for net, value in sorted(total.items(), key=lambda item: -item[1]):
        print("%s = %.1f" % (net, value))
    for net in argv[2:]:
        for other, value in shares(pairs, net):
            print("%s to %s = %.4f" % (net, other, value))


if __name__ == "__main__":
    main(sys.argv)
