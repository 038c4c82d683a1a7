"""Loop model against the transistors, with its parameters from block operating points.

    python3 -m jewel_therm.model           the trim and the point that signoff sets, model and transistors
    python3 -m jewel_therm.model sweep     the model alone, 0 to 70 C in 5 C steps, full conversions
    python3 -m jewel_therm.model mismatch  the model alone over 200 mismatch draws, trimmed at 30 C

The model (model/jt_loop_model.sv) runs the loop's equations:

    I_PTAT = c_p C2 f_ref V_R
    C_int dVCTRL/dt = k_up I_PTAT                    between FPTAT edges
    VCTRL -= k_down C1 (X + X_DIP (D - 1/2)) / C_int  at each rising FPTAT edge
    f = ring(VCTRL), D = duty(VCTRL)

so that it locks at f = k I_PTAT / (C1 X_e) with k = k_up / k_down. One ngspice launch gives each
temperature's figures: C2 and C1 from ramps with everything that switches with them, C_int from a
step of VCTRL, and one operating point of jt_ptat with r loaded by 1/(C2 f_ref), the integrator and
the converter with a sink on X at the lock, in both roles of the exchanged pairs (the spread bench's
method at the nominal draw). The ring's f and duty against VCTRL come from the ring probe of the
whole-loop runs.
"""
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import conversion, counter, design, loop, spice, spread, trim, waveform
from .waveform import KELVIN, MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "jt_model_bench.sv", ROOT / "model" / "jt_loop_model.sv", ROOT / "rtl" / "jt_window_counter.sv"]
CHARACTERISED_C = (0.0, 30.0, 70.0)
SWEEP_C = tuple(float(celsius) for celsius in range(0, 71, 5))
SETTLE_US = loop.SETTLE_US
AVERAGE_US = loop.AVERAGE_US
STEP_V = 0.05
# a gain word whose gain is zero, for a conversion whose code alone is wanted
CODE_ONLY = trim.WINDOW_TOP << 20


@dataclass(frozen=True)
class Blocks:
    """One temperature's block figures, in the model's terms."""
    celsius: float
    c2: float
    vr: float
    copy: float
    k_up: float
    k_down: float
    c1: float
    x_mean: float
    c_int: float
    ring: tuple

    def iptat(self):
        return self.copy * self.c2 * design.F_REF * self.vr

    def duty(self, vctrl):
        volts, _, duties = np.array(self.ring).T
        return float(np.interp(vctrl, volts, duties)) + spread.DUTY_RIPPLE

    def packet(self, duty):
        return self.c1 * (self.x_mean + spread.X_DIP * (duty - 0.5))

    def lock(self):
        """(f, VCTRL) of the lock, found by the equation and the ring's curve, which the end segments
        extend as the model's ring does."""
        volts, log_f, _ = np.array(self.ring).T
        vctrl = float(np.mean(volts))
        for _ in range(4):
            f = self.k_up * self.iptat() / (self.k_down * self.packet(self.duty(vctrl)))
            vctrl = ring_vctrl(volts, log_f, math.log(f))
        return f, vctrl


def ring_vctrl(volts, log_f, target):
    """VCTRL at which ln f is target, linear between the points and along the end segments beyond them."""
    s = int(np.clip(np.searchsorted(log_f, target) - 1, 0, len(volts) - 2))
    return float(volts[s] + (target - log_f[s]) * (volts[s + 1] - volts[s]) / (log_f[s + 1] - log_f[s]))


def ring_table(folder, celsius, volts):
    """((VCTRL, ln f, duty), ...) of the ring probe's rising curve at one condition."""
    table = []
    for n, vctrl in enumerate(loop.PROBE_VCTRL):
        time, value = waveform.read(Path(folder) / f"ring{loop.tag(celsius, volts)}_{n}.data", ["clk"])["clk"]
        start, stop = loop.PROBE_START_US * 1e-6, loop.PROBE_US * 1e-6
        try:
            f = waveform.mean_frequency(waveform.rising_edges(time, value, volts / 2), start, stop)
            duty = spread.duty(time, value, volts / 2, start, stop)
        except MeasureError:
            continue
        table.append((vctrl, math.log(f), duty))
    return rising(table)


def rising(table):
    """The table cut where ln f stops rising by 1 % a point, below which a fall starts it again."""
    kept = list(table[:1])
    for row in table[1:]:
        if row[1] < kept[-1][1]:
            kept = [row]
        elif row[1] < kept[-1][1] + math.log(1.01):
            break
        else:
            kept.append(row)
    if len(kept) < 2:
        raise MeasureError(f"the ring's curve rises over {len(kept)} probe points")
    return tuple(kept)


RAMPS = "vctrl vctrl 0 pwl(0 {vlock} 0.2u {vlock} 0.3u {vlock+0.05})"
INTEGRATOR = "xintegrator vdda 0 iptatm iout vctrl jt_integrator\nviptat iptatm iptat 0"
SOURCES_ON_VCTRL = ("vctrl", "vfeed", "vring")


def circuit():
    """The spread bench's blocks, with a meter in I_PTAT's line and a step of VCTRL on its three sources."""
    text = spread.CIRCUIT
    for old, new in (("xintegrator vdda 0 iptat iout vctrl jt_integrator", INTEGRATOR),
                     ("vctrl vctrl 0 {vlock}", RAMPS),
                     ("vfeed vfeed 0 {vlock}", RAMPS.replace("vctrl vctrl", "vfeed vfeed")),
                     ("vring vring 0 {vlock}", RAMPS.replace("vctrl vctrl", "vring vring"))):
        if old not in text:
            raise MeasureError(f"the spread bench's circuit has no line {old!r}")
        text = text.replace(old, new)
    return text


def deck(header, netlist, conditions, supply):
    """One launch: at each (celsius, VCTRL near lock) the ramps, C_int's step and the spread bench's two ops."""
    keep = spread.keep
    lines = ["* loop model parameters, block operating points", ".global spread_select", f".include {header}", f".include {netlist}",
             spread.OPTIONS, f".param vdd={supply} vr_ramp=0.05 vlock=0.52 c2_point=-2", circuit(), loop.wire_loads(),
             ".nodeset " + " ".join(f"v({node})={value}" for node, value in spread.NODESET.items()),
             ".save i(vc1) i(vc2) i(viptat) v(xptat.r) " + " ".join(f"i({name})" for name in SOURCES_ON_VCTRL) + " " + " ".join(spread.SWEPT),
             ".control", "set num_threads=1", "set numdgt=8"]
    for celsius, vlock in conditions:
        t = spread.tag(celsius)
        vr = design.VR_OVER_IDEAL * design.thermal_voltage(celsius) * math.log(5)
        lines += [f"alterparam vr_ramp={vr:.5f}", f"alterparam vlock={vlock:.4f}", "reset", f"option temp={celsius:g}", spread.TOLERANCES,
                  "tran 10n 1.4u", "meas tran q2 integ i(vc2) from=0 to=1.4u", "meas tran q1 integ i(vc1) from=0 to=1.4u",
                  *keep(f"c2_{t}", f"-q2/{vr:.5f}"), *keep(f"c1_{t}", "-q1/0.6")]
        # the step's charge less the sources' own current before it
        for name in SOURCES_ON_VCTRL:
            lines += [f"meas tran s{name} integ i({name}) from=0.15u to=0.45u", f"meas tran d{name} avg i({name}) from=0.05u to=0.15u"]
        charge = " + ".join(f"(s{name} - 0.3u*d{name})" for name in SOURCES_ON_VCTRL)
        lines += [*keep(f"cint_{t}", f"-({charge})/{STEP_V}"),
                  *keep(f"rload_{t}", f"1/($c2_{t}*{design.F_REF:g})"), f"alter rr = $rload_{t}",
                  *keep(f"fs_{t}", f"{design.lock_frequency(celsius):.6g}"),
                  *keep(f"xs_{t}", f"{design.V_REF + spread.X_DIP * (spread.DUTY - 0.5):.6g}"), *spread.sink(t),
                  *spread.operating_point(f"a_{t}", supply),
                  *keep("packet", f"$a_{t}_x + {spread.X_DIP * (spread.DUTY - 0.5):.6g}"),
                  *keep(f"fs_{t}", f"$fs_{t}*($a_{t}_h + $a_{t}_n)/$a_{t}_n*$xs_{t}/$packet"), *keep(f"xs_{t}", "$packet"), *spread.sink(t),
                  *spread.operating_point(f"b_{t}", supply), *keep(f"vr_{t}", "v(xptat.r)"), *keep(f"iptat_{t}", "i(viptat)")]
    return "\n".join(lines + [".endc", ".end", ""])


def blocks(found, celsius, ring):
    """Blocks from one temperature's printed figures."""
    t = spread.tag(celsius)
    spread.check_point(found, celsius)
    value = {name: spread.figure(found, f"{name}_{t}") for name in ("c2", "c1", "cint", "fs", "xs", "vr", "iptat")}
    value.update({name: spread.figure(found, f"b_{t}_{name[-1]}") for name in ("b_h", "b_n", "b_x")})
    for name in ("c2", "c1", "cint", "vr", "iptat"):
        if not value[name] > 0:
            raise MeasureError(f"{name} = {value[name]:.4g} at {celsius:g} C")
    sink = value["fs"] * value["c1"] * value["xs"]
    return Blocks(celsius=celsius, c2=value["c2"], vr=value["vr"], copy=value["iptat"] / (value["c2"] * design.F_REF * value["vr"]),
                  k_up=(value["b_h"] + value["b_n"]) / value["iptat"], k_down=value["b_n"] / sink, c1=value["c1"],
                  x_mean=value["b_x"], c_int=value["cint"], ring=tuple(ring))


def characterise(header, netlist, folder, conditions, supply):
    """{celsius: Blocks} from one launch of the block deck; conditions are (celsius, VCTRL near lock), and
    the ring probe's data for each must already be in folder."""
    found = spice.values(spice.run(deck(header, netlist, conditions, supply), folder, "blocks"))
    return {celsius: blocks(found, celsius, ring_table(folder, celsius, supply)) for celsius, _ in conditions}


def interpolate(characterised, celsius):
    """Blocks at any temperature: quadratic through the characterised ones in V_R/T and each other figure,
    and ln f and duty at each probe point that every temperature's curve holds."""
    temperatures = sorted(characterised)
    if celsius in characterised:
        return characterised[celsius]

    def through(values):
        return float(np.polyval(np.polyfit(temperatures, values, len(temperatures) - 1), celsius))

    points = [characterised[t] for t in temperatures]
    common = sorted(set.intersection(*({row[0] for row in blocks.ring} for blocks in points)))
    rings = [{row[0]: row for row in blocks.ring} for blocks in points]
    ring = tuple((v, through([r[v][1] for r in rings]), through([r[v][2] for r in rings])) for v in common)
    scale = (celsius + KELVIN)
    return Blocks(celsius=celsius, c2=through([b.c2 for b in points]), vr=scale * through([b.vr / (b.celsius + KELVIN) for b in points]),
                  copy=through([b.copy for b in points]), k_up=through([b.k_up for b in points]), k_down=through([b.k_down for b in points]),
                  c1=through([b.c1 for b in points]), x_mean=through([b.x_mean for b in points]), c_int=through([b.c_int for b in points]),
                  ring=rising(ring))


@dataclass(frozen=True)
class Job:
    blocks: Blocks
    window: int = 0
    gain_word: int = CODE_ONLY
    settle_us: float = SETTLE_US
    average_us: float = AVERAGE_US


def job_line(number, job):
    b = job.blocks
    f, vctrl = b.lock()
    # start half a packet's step below the lock's mean, where the ramp starts after an edge
    start = vctrl - 0.5 * b.k_down * b.packet(b.duty(vctrl)) / b.c_int
    head = [number, job.settle_us, job.average_us, job.window, f"{job.gain_word:08x}", b.celsius, b.c2, b.vr, b.copy, b.k_up, b.k_down,
            b.c1, b.x_mean, spread.X_DIP, spread.DUTY_RIPPLE, b.c_int, start, len(b.ring)]
    words = [f"{word:.9g}" if isinstance(word, float) else str(word) for word in head]
    words += [f"{value:.9g}" for row in b.ring for value in row]
    return " ".join(words)


@dataclass(frozen=True)
class Result:
    f_hz: float
    halves_c: float
    count: int
    reading: int
    valid: bool


def simulate(jobs, folder, name="model"):
    """[Result] of each job from one Icarus run of the model bench."""
    folder = Path(folder).resolve()
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *map(str, SOURCES)], capture_output=True, text=True)
    if compiled.returncode or compiled.stderr.strip():
        raise MeasureError(f"iverilog failed on the model: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    (folder / f"{name}.jobs").write_text("\n".join(job_line(n, job) for n, job in enumerate(jobs)) + "\n")
    done = subprocess.run(["vvp", "-n", str(binary), f"+jobs={name}.jobs"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "jobs done" not in done.stdout:
        raise MeasureError(f"the model bench failed: see {folder / f'{name}.log'}")
    return parse(done.stdout, jobs)


def parse(text, jobs):
    results = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["result"]:
            continue
        if len(words) != 20:
            raise MeasureError(f"garbled model result {line[:80]!r}")
        fields = dict(zip(words[2::2], words[3::2]))
        try:
            number = int(words[1])
            f, first, second = (float(fields[key]) for key in ("f_hz", "first_hz", "second_hz"))
            count, reading, valid = int(fields["count"]), int(fields["reading"]), fields["valid"] == "1"
        except (KeyError, ValueError):
            raise MeasureError(f"garbled model result {line[:80]!r}") from None
        if not (f > 0 and first > 0 and second > 0):
            raise MeasureError(f"the model's job {number} held too few FPTAT edges for a frequency")
        results[number] = Result(f, (second - first) / f * (jobs[number].blocks.celsius + KELVIN), count, reading, valid)
    if sorted(results) != list(range(len(jobs))):
        raise MeasureError(f"the model printed results for {len(results)} of {len(jobs)} jobs")
    return [results[n] for n in range(len(jobs))]


def counted_c(result):
    if not result.valid:
        raise MeasureError(f"the counter flagged its reading invalid (count {result.count})")
    return result.reading / counter.READING_STEPS_PER_K - KELVIN


def bench():
    header, netlist, folder = spice.signoff_paths()
    celsius, supply = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    point, trimming = (celsius, supply), (trim.TRIM_C, conversion.TRIM_VOLTS)
    if supply != conversion.TRIM_VOLTS:
        raise MeasureError(f"the model is characterised at the trim's supply, {conversion.TRIM_VOLTS} V, not {supply} V")

    # transistors: the trim and the point in one launch
    measured, presets = conversion.convert(header, netlist, folder, [point])
    f_trim, _ = measured[trimming]
    f_point, halves = measured[point]
    transistor_c = trim.reading_c(f_point, trim.gain(f_trim))

    # block figures at the two temperatures, from the probe's VCTRL near lock
    conditions = list(dict.fromkeys([(trim.TRIM_C, presets[trimming].vctrl), (celsius, presets[point].vctrl)]))
    characterised = characterise(header, netlist, folder, conditions, supply)

    # model: averages and the trim's code, then the point's code with the gain word
    first = simulate([Job(characterised[trim.TRIM_C], window=trim.WINDOW_TOP), Job(characterised[celsius])], folder, "model")
    word = trim.gain_word(str(first[0].count), trim.TRIM_C)
    second = simulate([Job(characterised[celsius], window=trim.WINDOW_TOP, gain_word=word)], folder, "model_count")
    model_c = trim.reading_c(first[1].f_hz, trim.gain(first[0].f_hz))

    print(f"agreement_c = {model_c - transistor_c:.4f}")
    print(f"f_ptat_30_mhz = {first[0].f_hz / 1e6:.6f}")
    print(f"model_reading_c = {model_c:.4f}")
    print(f"transistor_reading_c = {transistor_c:.4f}")
    print(f"model_counted_c = {counted_c(second[0]):.4f}")
    print(f"model_trim_code = {first[0].count}")
    print(f"model_point_code = {second[0].count}")
    print(f"model_halves_c = {first[1].halves_c:.4f}")
    print(f"transistor_halves_c = {halves:.4f}")
    print(f"transistor_f_30_mhz = {f_trim / 1e6:.6f}")
    for blocks_at in characterised.values():
        f, vctrl = blocks_at.lock()
        print(f"* {blocks_at.celsius:g} C: I_PTAT {blocks_at.iptat() * 1e9:.4f} nA, V_R {blocks_at.vr * 1e3:.4f} mV, C2 {blocks_at.c2 * 1e15:.2f} fF, "
              f"C1 {blocks_at.c1 * 1e15:.2f} fF, X {blocks_at.x_mean:.5f} V, k {blocks_at.k_up / blocks_at.k_down:.5f}, "
              f"C_int {blocks_at.c_int * 1e12:.4f} pF, lock {f / 1e6:.6f} MHz at VCTRL {vctrl:.4f} V")


def characterise_alone(header, netlist, folder, temperatures, supply):
    """{celsius: Blocks} with the ring probe run here, for the model's own runs."""
    conditions = [(celsius, supply) for celsius in temperatures]
    spice.run(loop.ring_deck(header, netlist, conditions), folder, "ring")
    near = [(celsius, loop.starting_vctrl(loop.ring_curve(folder, celsius, supply), design.lock_frequency(celsius))) for celsius in temperatures]
    return characterise(header, netlist, folder, near, supply)


def conversions(points, folder, name, temperatures=SWEEP_C):
    """Per draw, the trimmed averages and counted readings at each temperature: two Icarus runs, the
    second with each draw's gain word from its code at 30 C."""
    jobs = [Job(draw[trim.TRIM_C], window=trim.WINDOW_TOP) for draw in points]
    jobs += [Job(draw[celsius]) for draw in points for celsius in temperatures]
    first = simulate(jobs, folder, name)
    trims, averages = first[:len(points)], first[len(points):]
    words = [trim.gain_word(str(result.count), trim.TRIM_C) for result in trims]
    counted = simulate([Job(draw[celsius], window=trim.WINDOW_TOP, gain_word=word) for draw, word in zip(points, words) for celsius in temperatures],
                       folder, f"{name}_count")
    rows = []
    for n, draw in enumerate(points):
        for m, celsius in enumerate(temperatures):
            average, reading = averages[n * len(temperatures) + m], counted[n * len(temperatures) + m]
            rows.append({"draw": n, "celsius": celsius, "f_ptat_mhz": average.f_hz / 1e6,
                         "error_c": trim.trimmed_error_c(average.f_hz, celsius, trims[n].f_hz),
                         "code": reading.count, "counted_error_c": counted_c(reading) - celsius,
                         "halves_c": average.halves_c, "trim_code": trims[n].count})
    return rows


def sweep():
    header, netlist, folder = spice.signoff_paths()
    supply = float(os.environ["SIGNOFF_VDD"])
    characterised = characterise_alone(header, netlist, folder, CHARACTERISED_C, supply)
    rows = conversions([{celsius: interpolate(characterised, celsius) for celsius in SWEEP_C}], folder, "sweep")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    lines = ["corner,celsius,f_ptat_mhz,trimmed_error_c,code,counted_error_c,halves_c"]
    lines += [f"{corner},{row['celsius']:g},{row['f_ptat_mhz']:.6f},{row['error_c']:.4f},{row['code']},{row['counted_error_c']:.4f},{row['halves_c']:.4f}"
              for row in rows]
    (folder / "model_sweep.csv").write_text("\n".join(lines) + "\n")
    print("\n".join("* " + line for line in lines))
    print(f"trim_code = {rows[0]['trim_code']}")
    print(f"worst_error_c = {max(rows, key=lambda row: abs(row['error_c']))['error_c']:.4f}")
    print(f"worst_counted_error_c = {max(rows, key=lambda row: abs(row['counted_error_c']))['counted_error_c']:.4f}")


def table(runs, out, corners=("tt", "ss_cold", "ff_hot")):
    """The sweep's tables of each corner under runs, in one file."""
    lines = []
    for corner in corners:
        found = sorted(Path(runs).glob(f"{corner}/spec/model_sweep/*/model_sweep.csv"))
        if len(found) != 1:
            raise MeasureError(f"{len(found)} sweep tables for {corner} under {runs}")
        rows = found[0].read_text().splitlines()
        if len(rows) != len(SWEEP_C) + 1 or not all(row.startswith(f"{corner},") for row in rows[1:]):
            raise MeasureError(f"{found[0]} is not a whole sweep of {corner}")
        lines += rows if not lines else rows[1:]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv):
    if argv[1:] == []:
        bench()
    elif argv[1:2] == ["table"] and len(argv) == 4:
        table(argv[2], argv[3])
    elif argv[1:] == ["sweep"]:
        sweep()
    elif argv[1:] == ["mismatch"]:
        from . import model_mismatch
        model_mismatch.main()
    else:
        sys.exit("usage: python3 -m jewel_therm.model [sweep | mismatch | table RUNS OUT]")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set: run this bench through signoff")
    except MeasureError as error:
        sys.exit(f"model: {error}")
