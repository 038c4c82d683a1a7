"""Leakage bench: benches/leakage.sp on the cells' netlists with jt_ptat's devices under their schematic names.

    python3 -m jewel_therm.leakage

The deck reads junction currents device by device (@m...[ibd], [ibs]), and the extraction numbers
jt_ptat's devices and draws some with drain and source exchanged, so the deck runs on a copy of
the netlist that jewel_therm.drawn renames and turns back.
"""
import os
import sys
from pathlib import Path

from . import drawn, spice
from .waveform import MeasureError

DECK = Path(__file__).resolve().parent.parent / "benches" / "leakage.sp"


def main():
    header, netlist, folder = spice.signoff_paths()
    named = folder / "cells_named.spice"
    named.write_text(drawn.schematic_names(netlist.read_text()))
    body = DECK.read_text().split("\n", 1)[1]
    deck = "\n".join(["* junction leakage, jt_ptat under its schematic names", f".include {header}",
                      f".temp {os.environ['SIGNOFF_TEMP']}", f".param vdd={os.environ['SIGNOFF_VDD']}", f".include {named}", body])
    found = spice.values(spice.run(deck, folder, "leakage", stepping=True))
    figures = {name: value for name, value in found.items() if name.startswith(("leak_", "i_r_na", "vr_mv", "det_v", "sbs_off_pa"))}
    if "leak_r_pct" not in figures:
        raise MeasureError("the leakage deck printed no leak_r_pct")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except KeyError as missing:
        sys.exit(f"leakage: {missing} is not set: run this bench through signoff")
    except MeasureError as error:
        sys.exit(f"leakage: {error}")
