"""Trimmed error of the loop model over mismatch draws, each trimmed at 30 C by its own code.

Each element of the spread bench's shares is drawn once a sample from a normal distribution and
acts where the loop's equation puts it. The pair, the compensation device and jt_ptat's pfet mirror
add a constant voltage to V_R. The copies (I_PTAT's, the integrator's pfet and nfet copies, the
converter's pass and copy units and its amplifier) change a ratio by gm/I times their offset, and
gm/I falls as 1/T, so each ratio error scales as (303.15 K)/T. C2/C1 is a gain. Each element's
sigma is set so that its trimmed error at 70 C equals its share, and a gain draw on C2 brings the
untrimmed sigma/mean of f_PTAT at 30 C to the spread bench's.
"""
import math
import os
import sys
from dataclasses import replace

import numpy as np

from . import model, spice, trim
from .waveform import KELVIN, MeasureError

DRAWS = 200
SEED = 15
# Every full conversion costs about 50 ms in Icarus, so the draws are read every 10 C.
TEMPERATURES_C = tuple(float(celsius) for celsius in range(0, 71, 10))
# Each element's share of the 70 C trimmed error at one sigma, in C, and the untrimmed sigma/mean
# of f_PTAT at 30 C over the spread bench's 30 samples (spread_shares and spread at tt, schematic).
SHARES_C = {"pair": 0.283, "m2x": 0.004, "ptat_mirror": 0.907, "iptat_copy": 0.167, "integrator_pfet": 0.186,
            "integrator_nfet": 0.533, "converter": 0.004, "amplifier": 0.042, "c2_c1": 0.0001}
UNTRIMMED_SIGMA = 0.0283
OFFSETS = ("pair", "m2x", "ptat_mirror")
RATIOS = {"iptat_copy": "copy", "integrator_pfet": "k_up", "integrator_nfet": "k_down", "converter": "k_down", "amplifier": "k_down"}
GAINS = ("c2_c1",)
SHARE_C = 70.0


def gm_scale(celsius):
    return (trim.TRIM_C + KELVIN) / (celsius + KELVIN)


def sigmas(vr_30, vr_70):
    """{element: sigma} in volts of V_R for the offsets and as a fraction for the ratios and gains."""
    kelvin = SHARE_C + KELVIN
    per_volt = kelvin * abs(1 / vr_70 - 1 / vr_30)
    per_ratio = kelvin * abs(gm_scale(SHARE_C) - 1)
    found = {}
    for element, share in SHARES_C.items():
        if element in OFFSETS:
            found[element] = share / per_volt
        elif element in RATIOS:
            found[element] = share / per_ratio
        else:
            found[element] = 0.0
    # the gain draw: what the threshold terms leave of the untrimmed spread at 30 C
    threshold = sum((found[name] / vr_30) ** 2 for name in OFFSETS) + sum(found[name] ** 2 for name in RATIOS)
    found["gain"] = math.sqrt(max(0.0, UNTRIMMED_SIGMA ** 2 - threshold))
    return found


def apply(blocks, draw, sigma):
    """One draw's blocks at one temperature."""
    offset = sum(draw[name] * sigma[name] for name in OFFSETS)
    ratios = {"copy": 1.0, "k_up": 1.0, "k_down": 1.0}
    for element, figure in RATIOS.items():
        ratios[figure] *= 1 + draw[element] * sigma[element] * gm_scale(blocks.celsius)
    gain = (1 + draw["gain"] * sigma["gain"]) * (1 + sum(draw[name] * sigma[name] for name in GAINS))
    return replace(blocks, vr=blocks.vr + offset, copy=blocks.copy * ratios["copy"], k_up=blocks.k_up * ratios["k_up"],
                   k_down=blocks.k_down * ratios["k_down"], c2=blocks.c2 * gain)


def draws(count, seed=SEED):
    generator = np.random.default_rng(seed)
    names = [*SHARES_C, "gain"]
    return [dict(zip(names, generator.standard_normal(len(names)))) for _ in range(count)]


def three_sigma(errors):
    """|mean| + 3 sigma of one temperature's errors."""
    values = np.asarray(errors, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"no 3-sigma figure from {len(values)} errors")
    return abs(float(values.mean())) + 3 * float(values.std(ddof=1))


def main():
    header, netlist, folder = spice.signoff_paths()
    supply = float(os.environ["SIGNOFF_VDD"])
    characterised = model.characterise_alone(header, netlist, folder, model.CHARACTERISED_C, supply)
    nominal = {celsius: model.interpolate(characterised, celsius) for celsius in TEMPERATURES_C}
    sigma = sigmas(characterised[trim.TRIM_C].vr, characterised[SHARE_C].vr)
    samples = [{celsius: apply(blocks, draw, sigma) for celsius, blocks in nominal.items()} for draw in draws(DRAWS)]
    rows = model.conversions(samples, folder, "mismatch", TEMPERATURES_C)

    worst, worst_average = 0.0, 0.0
    for celsius in TEMPERATURES_C:
        at = [row for row in rows if row["celsius"] == celsius]
        counted, averaged = three_sigma([row["counted_error_c"] for row in at]), three_sigma([row["error_c"] for row in at])
        print(f"* {celsius:g} C: 3-sigma counted {counted:.3f} C, averaged {averaged:.3f} C")
        worst, worst_average = max(worst, counted), max(worst_average, averaged)
    f_30 = [row["f_ptat_mhz"] for row in rows if row["celsius"] == trim.TRIM_C]
    print(f"error_3sigma_c = {worst:.4f}")
    print(f"error_3sigma_average_c = {worst_average:.4f}")
    print(f"untrimmed_sigma_pct = {100 * np.std(f_30, ddof=1) / np.mean(f_30):.3f}")
    print(f"worst_draw_c = {max((row['counted_error_c'] for row in rows), key=abs):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model_mismatch: {error}")
