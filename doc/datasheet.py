"""Writes doc/datasheet.md from doc/datasheet.in.md and one sign-off run's spec/values.csv and spec/table.md.

    python3 doc/datasheet.py RUN_FOLDER RUN_NAME SHARES_FOLDER SHARES_NAME

RUN_FOLDER is the sign-off's build/signoff/jewel_therm of the run, RUN_NAME the words that name
that run in the datasheet (for example "the clean-clone run of .ci/run on commit 1234567").
SHARES_FOLDER is the --out folder of `signoff sim ... spread_shares --corner tt`, which the
sign-off does not run because no row reads it, and SHARES_NAME names that run.
"""
import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jewel_therm import spice  # noqa: E402
CORNERS = ("tt", "ss_cold", "ff_hot")
# the benches whose netlist holds jt_ptat, which the sign-off takes from its extraction
EXTRACTED = {"conversion", "conversion_supply", "supply", "ripple", "startup", "loop_step", "power", "spread",
             "ptat_vr", "ptat_startup", "leakage", "model"}
VIEWS = {"model_mismatch": "model", "counter_bench": "RTL", "counter_flow": "routed counter"}


def specs():
    """[spec] of the locked limits and the project's own rows, in that order."""
    found = []
    for path in (ROOT / "signoff" / "jewel_therm.limits.toml", ROOT / "signoff" / "jewel_therm.toml"):
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def view(spec):
    bench = spec["figure"].split(".")[0]
    if bench in VIEWS:
        return VIEWS[bench]
    if bench == "model":
        return "model against the extracted core"
    return "extracted core" if bench in EXTRACTED else "schematic"


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def number(value):
    return f"{value:.4g}"


def rows_table(folder):
    values = {}
    with open(folder / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except ValueError:
                continue
            corner = row["where"].split()[0]
            values.setdefault((row["row"], corner), []).append(value)
    status = {}
    for line in (folder / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) >= 8:
            status[cells[0]] = cells[7]
    lines = ["| Row | Corner | Min | Typical | Max | Limit | Unit | Status | View |", "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs():
        about = spec.get("about", spec["name"])
        # The sign-off says "on the schematic" wherever a bench holds an undrawn block; the view column says what was drawn.
        overall = next((text for key, text in status.items() if key.startswith(about)), "not run").replace(" on the schematic", "")
        corners = ["tt"] if "samples" in spec else spec.get("corners", CORNERS)
        for corner in corners:
            found = values.get((spec["name"], corner))
            low, typical, high = (number(min(found)), number(statistics.median(found)), number(max(found))) if found else ("", "", "")
            if found and "statistic" not in spec:
                inside = all(spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf")) for value in found)
                verdict = "met" if inside else "missed"
            else:
                verdict = overall
            if spec.get("stretch"):
                verdict += " (stretch)"
            lines.append(f"| {spec['name']} | {corner} | {low} | {typical} | {high} | {limit(spec)} | {spec.get('unit', '')} | {verdict} | {view(spec)} |")
    return "\n".join(lines)


def error_at_70(folder):
    """Trimmed error at 70 C at each corner and supply, from the conversion benches and the model's sweep."""
    found = {}
    with open(folder / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split()[0]
            found.setdefault((row["row"], corner, row["where"]), []).append(float(row["value"]))
    sweep = {row["corner"]: float(row["trimmed_error_c"]) for row in csv.DictReader(open(ROOT / "doc" / "model_sweep.csv"))
             if float(row["celsius"]) == 70}
    lines = ["| Corner | 1.62 V | 1.8 V | 1.98 V | model, 1.8 V |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        nominal = next((values[0] for (row, where_corner, where), values in found.items()
                        if row == "trimmed_error" and where_corner == corner and "temp=70" in where), None)
        # conversion_supply prints its four points in the order 0 C at 1.62 and 1.98 V, then 70 C at 1.62 and 1.98 V
        ends = next((values for (row, where_corner, _), values in found.items() if row == "trimmed_error_supply" and where_corner == corner), [])
        if nominal is None or len(ends) != 4 or corner not in sweep:
            sys.exit(f"datasheet: the run or the sweep lacks the trimmed error at 70 C at {corner}")
        lines.append(f"| {corner} | {ends[2]:+.2f} C | {nominal:+.2f} C | {ends[3]:+.2f} C | {sweep[corner]:+.2f} C |")
    return "\n".join(lines)


def bench_figures(folder, bench, corner="tt"):
    """{name: value} that one bench printed at a corner, from its run folder's command log."""
    logs = sorted((folder / "spec" / bench).glob(f"{corner}*/command.log"))
    if len(logs) != 1:
        sys.exit(f"datasheet: {len(logs)} command logs of {bench} at {corner} in {folder}")
    return spice.values(logs[0].read_text())


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    folder, run, shares_folder, shares_run = Path(argv[1]), argv[2], Path(argv[3]), argv[4]
    shares = bench_figures(shares_folder, "spread_shares")
    power = bench_figures(folder, "power")
    if not shares or not power:
        sys.exit(f"datasheet: {folder} holds no spread_shares or power log at tt")
    share_lines = ["| Element | C at one sigma |", "|---|---|"] + [
        f"| {name[len('share_'):-2].replace('_', ' ')} | {float(value):.3f} |" for name, value in shares.items() if name.startswith("share_")]
    power_lines = ["| Block | Current (nA) |", "|---|---|"] + [
        f"| {name[:-3]} | {float(value):.1f} |" for name, value in power.items() if name.endswith("_na")]
    text = (ROOT / "doc" / "datasheet.in.md").read_text()
    for key, value in {"{{run}}": run, "{{rows}}": rows_table(folder), "{{shares}}": "\n".join(share_lines),
                       "{{power}}": "\n".join(power_lines), "{{error70}}": error_at_70(folder), "{{core_uw}}": f"{float(power['core_uw']):.3f}", "{{shares_run}}": shares_run}.items():
        if key not in text:
            sys.exit(f"datasheet: doc/datasheet.in.md has no {key}")
        text = text.replace(key, value)
    (ROOT / "doc" / "datasheet.md").write_text(text)


if __name__ == "__main__":
    main(sys.argv)
