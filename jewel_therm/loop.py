"""Whole-loop runs that start near lock.

Each condition (temperature, supply) gets two probes before the loop runs. The ring's curve comes
from short runs of jt_vco alone at fixed VCTRL, and gives the VCTRL at which the ring runs at the
formula's lock frequency. In the open loop, a source clocks the converter's phase generator at
that frequency in place of the ring, the integrator's output is held at that VCTRL, and the
converter, core and integrator run for 125 us from a supply ramp, with the top level's wire
loads. The open loop gives the settled voltages of the nodes that the operating point can't find:
every node inside jt_ptat (the core's current level is free while the C2 switches are open), and
the converter's X and pass gate G (no packets flow at DC). The loop starts with VCTRL at the held
value.

The settle after the start is the loop's own pole on VCTRL, so its length follows the start's
distance from the lock. The held value sat 1.0 and 0.0 mV above the loop's mean VCTRL at tt, 30
and 70 C. The open loop's two currents on VCTRL are not used for the lock frequency: averaged at
the end of the probe from the ramp they miss the lock by up to 1.6 %, because X is still settling.
The ring was left out of the open loop because it cost 30 % of that run; with the clock source,
jt_ptat's nodes at the end moved by 0.06 mV at most and G by 0.8 mV (tt, 30 C, 160 us).
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, spice, waveform
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "loop_fixture.sp"
# The locks lie near 0.47 to 0.56 V over the corners, temperatures and supply ends. Points from
# 0.60 V run the ring at 0.7 to 0.9 MHz near its flat top, where they cost the most, and no lock
# needs them.
PROBE_VCTRL = tuple(round(0.425 + 0.025 * n, 3) for n in range(7))
PROBE_START_US = 4
# The slowest useful point needs three edges after the ring's start: at 16 us the 0.500 V point at
# tt, 0 C and 1.62 V gave none, and the lock at 0.344 MHz fell below the curve's first point.
PROBE_US = 20
# X, which the ramp leaves 0.33 V above VREF, still moves by 0.4 mV between the averages over 130
# to 140 and 150 to 160 us (tt, 30 C), and X and G at the loop's own means changed nothing. Ending
# at 125 us moved the conversion's halves by 0.05 C at most and none the worse (ff_hot, ss_cold
# and tt at 70 C), and cut a point's cost by about 4 %.
OPEN_US = 125
OPEN_AVERAGE_US = 10
SETTLE_US = 70
AVERAGE_US = 50
OPTIONS = ".option method=gear reltol=1e-3"
# A 100 ns ceiling on the time step, in place of the print step's 10 ns, runs the loop 1.7 times
# faster and moves 10 us averages of f_PTAT by 0.02 % at most (conversion at tt, 30 C), where the
# supply's pulse holds the steps near a nanosecond.
MAX_STEP_NS = 100
# On a DC supply the steps grow until the solver rejects them: at 100 ns, f_PTAT scattered by 1 %
# from period to period and the run cost as much as at 10 ns. With the ring closed through its
# restoring stage, 10 ns leaves a period scatter of 0.04 % at tt and 30 C and 0.21 % at ss_cold, 0 C
# and 1.62 V, which falls to 0.14 % at 5 ns and 0.05 % at 2 ns for about 1.4 times the cost.
DC_MAX_STEP_NS = 10


def internal_nodes(path, cell):
    """The nodes of a subcircuit that are not its ports, from its netlist's device lines."""
    ports, nodes = None, set()
    for line in Path(path).read_text().lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1:2] == [cell]:
            ports = set(words[2:])
        elif words[0] == ".ends" and ports is not None:
            break
        elif ports is not None and words[0].startswith("x"):
            model = next((n for n, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise MeasureError(f"{path}: no kit device on the line {line!r}")
            nodes.update(words[1:model])
    if ports is None:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    inside = sorted(nodes - ports)
    if not inside:
        raise MeasureError(f"{path}: {cell} has no internal nodes")
    return inside


# Nodes that the operating point can't place, preset from the end of the open loop. Every node
# inside jt_ptat is read 5 ns before the end, on the same phase of f_ref as the loop's start: preset
# from averages over the switching ripple, I_PTAT crept by 0.8 % over the first 100 us of the loop
# (tt, 27 C), and with only a, b, r, the top of C2 and the cascode biases preset, the operating
# point placed the rest and I_PTAT started 0.5 % low, which threw VCTRL for 80 us. A measure at the
# end itself falls out of ngspice's interval. The converter's nodes follow the ring's phase, so they
# are averaged.
CORE_NODES = {f"ptat_{node}": f"xptat.{node}" for node in internal_nodes(ROOT / "circuit" / "jt_ptat.sp", "jt_ptat")}
CONVERTER_NODES = {"g": "xconverter.g", "x": "xconverter.x"}
PRESET_NODES = {**CORE_NODES, **CONVERTER_NODES}


@dataclass(frozen=True)
class Preset:
    vctrl: float
    nodes: tuple
    f_lock: float
    slope: float

    def voltages(self):
        return {"vctrl": self.vctrl, **dict(self.nodes)}


def tag(celsius, volts):
    return f"_{celsius:g}C_{volts:g}V".replace(".", "p").replace("-", "m")


def ring_deck(header, netlist, conditions):
    """jt_vco alone, loaded as in the loop, run once at each probe VCTRL for each (celsius, volts).

    The points run one after another on one instance: rings side by side in one transient
    share its time steps, and ten of them ran six times slower than ten runs of one.
    """
    lines = ["* ring curve probe", f".include {header}", f".include {netlist}", OPTIONS, f".param vdd={conditions[0][1]} vc={PROBE_VCTRL[0]}",
             "vsupply vdda 0 {vdd}", "vctrl vc 0 {vc}", "xvco vdda 0 vc clk jt_vco", "cload clk 0 14f",
             "xload vdda 0 clk p1 p2 jt_phases", ".ic v(xvco.r1)=0", ".save v(clk)", ".control", "set num_threads=1"]
    for celsius, volts in conditions:
        lines += [f"alterparam vdd={volts}"]
        for n, vctrl in enumerate(PROBE_VCTRL):
            lines += [f"alterparam vc={vctrl}", "reset", f"option temp={celsius}", f"tran 5n {PROBE_US}u 0 20n", f"wrdata ring{tag(celsius, volts)}_{n}.data v(clk)"]
    return "\n".join(lines + [".endc", ".end", ""])


def ring_curve(folder, celsius, volts):
    curve = []
    for n, vctrl in enumerate(PROBE_VCTRL):
        waves = waveform.read(Path(folder) / f"ring{tag(celsius, volts)}_{n}.data", ["clk"])
        edges = waveform.rising_edges(*waves["clk"], volts / 2)
        try:
            curve.append((vctrl, waveform.mean_frequency(edges, PROBE_START_US * 1e-6, PROBE_US * 1e-6)))
        except MeasureError:
            continue
    return curve


def starting_vctrl(curve, frequency):
    """VCTRL at which the ring runs at frequency, interpolated in log frequency along its rising curve.

    The curve is cut where it stops rising by 1 % a step, because the ring's top frequency is
    bounded and the flat end would make the interpolation ambiguous. Below the target, a step that
    falls starts the curve again: the slowest points hold few periods in the probe's window.
    """
    rising = curve[:1]
    for vctrl, hertz in curve[1:]:
        if hertz < rising[-1][1] and rising[-1][1] < frequency:
            rising = []
        elif hertz < 1.01 * rising[-1][1]:
            break
        rising.append((vctrl, hertz))
    if len(rising) < 2:
        raise MeasureError(f"the ring's curve rises over {len(rising)} of the probe's VCTRL values")
    volts, hertz = np.array(rising).T
    if not hertz[0] <= frequency <= hertz[-1]:
        raise MeasureError(f"{frequency / 1e6:.3f} MHz lies outside the ring's rising curve, {hertz[0] / 1e6:.3f} to {hertz[-1] / 1e6:.3f} MHz")
    return float(np.interp(np.log(frequency), np.log(hertz), volts))


OPEN_CIRCUIT = """vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdda 10
vreference vref 0 0.6
vclock fclock 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclock fclock fref 200
xreference vdda 0 fref phi1r phi2r jt_phases
xpfr vdda vddp 0 sky130_fd_pr__res_high_po_0p35 l=35
xpfc vddp 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xptat vddp 0 phi1r phi2r iptat ibias c1top jt_ptat
xintegrator vdda 0 iptat ioutm vctrl jt_integrator
vfeedbackclock fclockf 0 pulse(0 {vdd} 0.1u 1n 1n {0.5/flock-1e-9} {1/flock})
rfeedbackclock fclockf fptat 200
cpin fptat 0 10f
xfeedback vdda 0 fptat phi1f phi2f jt_phases
xconverter vdda 0 vref phi1f phi2f c1top ibias iout vctrl jt_converter
vmiout iout ioutm 0
vhold vctrl 0 {vhold}"""
OPEN_FIGURES = {**{name: f"v({node})" for name, node in PRESET_NODES.items()}, "iout": "i(vmiout)"}


def wire_loads():
    """The top level's wire loads, for the open loop that takes its blocks apart.

    Without them the open loop balanced 4.5 % above the closed loop's lock at tt and 30 C, because
    the 6 fF on C1TOP is charged to X and emptied with every packet, as C1 is.
    """
    lines = (ROOT / "circuit" / "jewel_therm.sp").read_text().lower().splitlines()
    loads = [line.replace(" vssa ", " 0 ") for line in lines if line.startswith("cw")]
    if not loads:
        raise MeasureError("circuit/jewel_therm.sp holds no wire loads (cw lines)")
    return "\n".join(loads)


def curve_slope(curve, vctrl):
    """d ln f / d VCTRL of the ring's curve at vctrl, from the two probe points around it."""
    volts, hertz = np.array(curve).T
    n = int(np.clip(np.searchsorted(volts, vctrl), 1, len(volts) - 1))
    return float(np.log(hertz[n] / hertz[n - 1]) / (volts[n] - volts[n - 1]))


def open_deck(header, netlist, conditions, holds, locks):
    """The loop cut at VCTRL: the converter clocked at the formula's lock, the integrator's output held."""
    lines = ["* open loop probe", f".include {header}", f".include {netlist}", OPTIONS,
             f".param vdd={conditions[0][1]} vhold={holds[0]:.5f} flock={locks[0]:.1f}", OPEN_CIRCUIT, wire_loads(),
             ".save " + " ".join(OPEN_FIGURES.values()), ".control", "set num_threads=1"]
    start, stop = (OPEN_US - OPEN_AVERAGE_US) * 1e-6, OPEN_US * 1e-6
    for n, ((celsius, volts), hold, lock) in enumerate(zip(conditions, holds, locks)):
        lines += [f"alterparam vdd={volts}", f"alterparam vhold={hold:.5f}", f"alterparam flock={lock:.1f}", "reset", f"option temp={celsius}",
                  f"tran 10n {OPEN_US}u 0 {MAX_STEP_NS}n"]
        lines += [f"meas tran {name}_{n} find v({node}) at={stop - 5e-9:.9g}" for name, node in CORE_NODES.items()]
        lines += [f"meas tran {name}_{n} avg {vector} from={start:.6g} to={stop:.6g}" for name, vector in OPEN_FIGURES.items() if name not in CORE_NODES]
    return "\n".join(lines + [".endc", ".end", ""])


def presets(header, netlist, folder, conditions):
    """{(celsius, volts): Preset} from the two probes, each one ngspice launch for all conditions."""
    conditions = list(dict.fromkeys(conditions))
    spice.run(ring_deck(header, netlist, conditions), folder, "ring")
    curves = [ring_curve(folder, *condition) for condition in conditions]
    locks = [design.lock_frequency(celsius) for celsius, _ in conditions]
    holds = [starting_vctrl(curve, lock) for curve, lock in zip(curves, locks)]
    found = spice.values(spice.run(open_deck(header, netlist, conditions, holds, locks), folder, "open"))
    result = {}
    for n, ((celsius, volts), curve, f_lock) in enumerate(zip(conditions, curves, locks)):
        try:
            state = {name: found[f"{name}_{n}"] for name in OPEN_FIGURES}
        except KeyError as missing:
            raise MeasureError(f"the open-loop probe printed no {missing} at {celsius} C, {volts} V") from None
        if not state["iout"] > 0:
            raise MeasureError(f"the converter drew no current in the open-loop probe at {celsius} C, {volts} V")
        result[(celsius, volts)] = Preset(holds[n], tuple((name, state[name]) for name in PRESET_NODES), f_lock, curve_slope(curve, holds[n]))
    return result


@dataclass(frozen=True)
class Run:
    """One transient of the loop: its data file's name, condition, start and the deck's own settings."""
    name: str
    celsius: float
    volts: float
    preset: Preset
    stop_us: float = SETTLE_US + AVERAGE_US
    step_ns: float = 10
    params: tuple = ()
    vectors: tuple = ("v(fptat)",)
    pulsed: bool = False
    ceiling_ns: float = None

    def settings(self):
        return {**DECK_DEFAULTS, **dict(self.params)}

    def max_step_ns(self):
        if self.ceiling_ns is not None:
            return self.ceiling_ns
        return min(self.step_ns * 10, MAX_STEP_NS) if self.pulsed else min(self.step_ns, DC_MAX_STEP_NS)


# supply ripple in volts peak to peak, VREF step in volts and its time in us
DECK_DEFAULTS = {"ripple": 0, "dref": 0, "tstep": 40}
# A pulse's edges put a breakpoint every 40 ns even at zero amplitude, and the loop ran at about
# twice the cost of a DC supply, so only the ripple bench's launch carries it. The pulse starts at
# its low level, ripple/2 below the supply at which the probe took the presets, so a second source
# lifts it by ripple/2 over its first 1 ns rise: the supply starts at vdd and follows the pulse
# from 1 ns on.
SUPPLIES = {False: "vsupply vsup 0 {vdd}",
            True: "vsupply vsup vstart pulse({vdd-ripple/2} {vdd+ripple/2} 0 1n 1n 39n 80n)\n"
                  "vsupplystart vstart 0 pwl(0 {ripple/2} 1n 0)"}
REFERENCE_STEP = "vrefstep refstep 0 pwl(0 0 {tstep*1u} 0 {tstep*1u+1u} {dref})"


def sources(runs):
    """The supply and VREF step of one launch, whose runs share one netlist and so one kind of supply."""
    kinds = {run.pulsed for run in runs}
    if any(run.settings()["ripple"] and not run.pulsed for run in runs):
        raise MeasureError("a run with supply ripple must be on the pulsed supply")
    if len(kinds) != 1:
        raise MeasureError("a launch mixes runs on a DC supply with runs on the pulsed one")
    return SUPPLIES[kinds.pop()] + "\n" + REFERENCE_STEP


def loop_deck(header, netlist, runs, fixture=FIXTURE, prefix="xdut."):
    """One launch for all runs; the fixture holds the circuit, .ic presets come from each run's Preset."""
    body = Path(fixture).read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    first = runs[0]
    nodes = {"vctrl": "vctrl", **PRESET_NODES}
    params = " ".join(f"{name}0={value:.7f}" for name, value in first.preset.voltages().items())
    extra = " ".join(f"{key}={value}" for key, value in first.settings().items())
    lines = ["* whole loop", f".include {header}", f".include {netlist}", OPTIONS,
             f".param vdd={first.volts} {params} {extra}", sources(runs), body,
             ".ic " + " ".join(f"v({prefix}{node})={{{name}0}}" for name, node in nodes.items()) + f" v({prefix}xvco.r1)=0",
             ".save " + " ".join(sorted({vector for run in runs for vector in run.vectors})), ".control", "set num_threads=1"]
    for run in runs:
        lines += [f"alterparam vdd={run.volts}"]
        lines += [f"alterparam {name}0={value:.7f}" for name, value in run.preset.voltages().items()]
        lines += [f"alterparam {key}={value}" for key, value in run.settings().items()]
        lines += ["reset", f"option temp={run.celsius}", f"tran {run.step_ns:g}n {run.stop_us:g}u 0 {run.max_step_ns():g}n", f"wrdata {run.name}.data {' '.join(run.vectors)}"]
    return "\n".join(lines + [".endc", ".end", ""])


def window(settle_us=SETTLE_US, average_us=AVERAGE_US):
    return settle_us * 1e-6, (settle_us + average_us) * 1e-6


def edges(folder, run, names=("fptat",)):
    waves = waveform.read(Path(folder) / f"{run.name}.data", list(names))
    return {name: waveform.rising_edges(*waves[name], run.volts / 2) for name in names}
