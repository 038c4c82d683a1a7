"""Mismatch spread of f_PTAT and of the trimmed error, from block operating points combined by the loop's equation.

    python3 -m jewel_therm.spread --points 0,70            f_PTAT at 30 C and the trimmed error at each point
    python3 -m jewel_therm.spread --points 0,70 --shares   and each element's share of the 70 C trimmed error

The loop locks where the integrator's two copies carry equal currents on VCTRL:

    a_p c_p I_r = a_n a_c f q,   I_r = I_r(R),   R = 1/(C2 f_ref),   q = C1 X_e

with I_r the core's current with its resistor node r loaded by the switched C2's resistance, c_p
jt_ptat's I_PTAT copy over I_r, a_p and a_n the integrator's pfet and nfet copy ratios (1/7 and
1/8 drawn), a_c the converter's output copy over its pass device, and q the charge that each
packet draws from X. Every threshold offset sits in a_p, a_n, a_c, c_p, or in I_r through V_R; the
capacitors sit in R and q, and the ring in q through FPTAT's duty.

One operating point holds the currents: jt_ptat with r loaded by R, the integrator on IPTAT and
IOUT with VCTRL held by a source near lock, and the converter with its C1 switches open and X
regulated by its own amplifier against a sink I_s = f_s C1 X_s. The converter's VCTRL port (the
feedforward unit) and the ring each have a source of their own at the same voltage, which keeps the
ring's start-up boost, which an operating point can leave on, out of the balance. The nfet copy then carries I_n = a_n a_c I_s, and with
I_h the current that the circuit pushes into the VCTRL source, I_h + I_n = a_p c_p I_r, so

    f = f_s (I_h + I_n) / I_n * X_s / X_e

The converter's pass and copy pairs exchange roles every period, so each operating point is solved
in both roles, with the exchange's select lines held by sources, and I_h, I_n and X are their
means. The operating point runs twice at each temperature, the second time with f_s and X_s from
the first, so that the mirrors carry the lock's currents.

C2 and C1 are the sample's own instances, measured by ramps with everything that switches with
them: on C2TOP, C2's four units, its wire and its switches' junctions, ramped to V_R; on C1TOP, C1,
jt_ptat's and the top level's wire loads and both converter switches, ramped to VREF, so that the
6 fF at the top level is in q. The packet's charge is C1 times X at the end of PHI1F. X's mean is
the operating point's X, which carries the amplifier's offset, and X at the end of PHI1F lies
below it by the packet's dip on X times one half less FPTAT's duty D, about 0.034 % of q for each
percent of duty:

    X_e = X + X_DIP (D - 1/2),   D = D_held + DUTY_RIPPLE

D_held is the sample's own ring's duty, run with VCTRL held near lock before the ramps, and
DUTY_RIPPLE what VCTRL's ripple adds in the closed loop. The duty falls by about 2.1 % from 30 to
70 C (conversion at tt), which reads +0.25 C at 70 C.

The blocks are instantiated in the top level's order, with the ring and both phase generators
beside them, so that a seed gives each device the draw that it has in the whole-loop benches'
deck.

Each element's share of the 70 C trimmed error is its sensitivity times the kit's sigma. A copy of
the cells' netlists puts a source in series with the gate of each device of the elements; a DC
sweep at 30 and 70 C, in each role of the exchanged pairs, moves one of them by DELTA_V a point
(and R by DELTA_C2 at the last point), and

    share = (273.15 + 70) sqrt(sum over devices of ((d ln f_70 - d ln f_30) / DELTA_V * sigma_i)^2)

with sigma_i the kit's vth0 sigma for that device's W and L. C2/C1 has a share of the same form,
from the step of R and the sigma of the MIM ratio. The shares are in C at one sigma. Each sweep
point solves from scratch under the kit's HSPICE compatibility mode, about 50 CPU s a sweep, so the
shares are a launch of their own at the nominal draw.
"""
import argparse
import math
import os
import re
import sys

from . import design, drawn, loop, spice, trim, waveform
from .waveform import MeasureError

SHARE_C = 70.0
DELTA_V = 1e-3
DELTA_C2 = 1e-3
# The packet's dip on X (converter_charge at tt, 0.37 MHz), FPTAT's duty that the sink is first set for, and
# the duty that the closed loop adds to the held ring's through VCTRL's ripple (conversion at tt,
# 30 C, against its ring probe at the lock's VCTRL: 50.0 % against 49.2 %)
X_DIP = 0.0201
DUTY = 0.50
DUTY_RIPPLE = 0.008
# the held ring's duty window in us, which holds two whole periods of the slowest samples (0.28 MHz at 0 C on tt)
RING_US = (2, 16)
RING = "option reltol=1e-3 abstol=1e-12 vntol=1e-6"
# VCTRL near lock (the conversion's presets at tt); the cascoded copies move by about 0.02 % for 10 mV
VCTRL = {0.0: 0.529, 30.0: 0.516, 70.0: 0.503}
# the kit's vth0 mismatch in V um and the MIM's in um, each over the square root of the area
NFET_SIGMA = 3.356e-3
PFET_SIGMA = 5.856e-3
MIM_SIGMA = 4.7e-3
MIM_GROWTH_UM = 0.15
C1_UNITS, C2_UNITS, MIM_UNIT_UM = 1, 4, 7.9

BLOCKS = {"xptat": "jt_ptat", "xintegrator": "jt_integrator", "xconverter": "jt_converter"}
ELEMENTS = {
    "pair": ["xptat." + name for name in ("xm1a", "xm1b", *(f"xm2{c}" for c in "abcdefghij"))],
    "m2x": ["xptat.xm2x"],
    "ptat_mirror": ["xptat.xp1a", "xptat.xp1b", "xptat.xp2a", "xptat.xp2b"],
    "iptat_copy": ["xptat.xc1a", "xptat.xc1b"],
    "integrator_pfet": [f"xintegrator.xpd{n}" for n in range(1, 8)] + ["xintegrator.xpo"],
    "integrator_nfet": [f"xintegrator.xnd{n}" for n in range(1, 9)] + ["xintegrator.xno1"],
    "converter": ["xconverter.xua", "xconverter.xub", "xconverter.xuc", "xconverter.xud"],
    "amplifier": ["xconverter.xi1", "xconverter.xi2", "xconverter.xl1", "xconverter.xl2"],
}
MIRRORS = ("ptat_mirror", "iptat_copy", "integrator_pfet", "integrator_nfet", "converter")

# The top level's blocks in its order; the ring and the phase generators run idle. rhold holds FPTAT
# low in every operating point, because the ring's one DC state lies on its restoring stage's
# unstable branch, and gmin stepping towards it left the converter dead in one role at 0 C. The
# spread bench opens it for the held ring's transient.
CIRCUIT = """vsupply vdda 0 {vdd}
vreference vref 0 0.6
vfref fref 0 0
xreference vdda 0 fref idle1r idle2r jt_phases
xpfr vdda vddp 0 sky130_fd_pr__res_high_po_0p35 l=35
xpfc vddp 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xptat vddp 0 phi1r phi2r iptat ibias c1top jt_ptat
xintegrator vdda 0 iptat iout vctrl jt_integrator
xvco vdda 0 vring fptat jt_vco
xfeedback vdda 0 fptat idle1f idle2f jt_phases
xconverter vdda 0 vref phi1f phi2f c1top ibias iout vfeed jt_converter
cpin fptat 0 10f
rhold fptat 0 1
vphi1r phi1r 0 0
vphi2r phi2r 0 0
vphi1f phi1f 0 0
vphi2f phi2f 0 0
rr xptat.r 0 2e6
vc2 xptat.c2top 0 pwl(0 0 0.2u 0 1.2u {vr_ramp})
vc1 c1top 0 pwl(0 0 0.2u 0 1.2u 0.6)
isink xconverter.x 0 30n
vctrl vctrl 0 {vlock}
vfeed vfeed 0 {vlock}
vring vring 0 {vlock}
vexchangea xconverter.sela 0 0
vexchangeb xconverter.selb 0 {vdd}
vselect spread_select 0 -1
vconductance spread_gc2 0 0
bc2 xptat.r 0 i = v(xptat.r)*v(spread_gc2)*(abs(v(spread_select) - {c2_point}) < 0.5)
.ic v(xvco.r1)=0"""
# Each operating point solves from scratch, and the beta multiplier also balances at zero current,
# where about a third of the mismatch samples landed at 0 C. Every node of the three blocks is
# therefore preset near its lock value (op at tt, 30 C; those near VDDA as drops below it).
NODESET = {"xptat.a": "0.377", "xptat.vcn": "0.544", "xptat.d1": "0.144", "xptat.d2": "0.146", "xptat.f1": "0.147",
           "xptat.f2": "0.145", "xptat.fp": "0.185", "xptat.r": "0.0498", "xptat.x": "0",
           "xptat.b": "{vdd - 1.009}", "xptat.vcp": "{vdd - 0.971}", "xptat.e1": "{vdd - 0.139}", "xptat.e2": "{vdd - 0.138}",
           "xptat.fm": "{vdd - 0.029}", "xptat.fn": "{vdd - 0.186}",
           "xintegrator.ncb": "0.518", "xintegrator.nbr": "0.518", "xintegrator.pcb": "0.855", "iout": "0.132",
           **{f"xintegrator.ni{n}": "0.132" for n in range(1, 9)}, "xintegrator.no1": "0.132",
           **{f"xintegrator.pi{n}": "{vdd - 0.180}" for n in range(1, 8)}, "xintegrator.po": "{vdd - 0.181}",
           "xconverter.x": "0.600", "xconverter.tail": "0.228", "xconverter.nbias": "0.448", "xconverter.d": "{vdd - 0.851}",
           "xconverter.g": "{vdd - 0.761}", "xconverter.npass": "{vdd - 0.775}", "xconverter.ncopy": "{vdd - 0.775}",
           **{f"xconverter.u{unit}": "{vdd - 0.774}" for unit in "abcd"}}
# Shares are differences of 1e-4 of f_PTAT. At reltol 1e-4 the operating points agree with those
# at 1e-3 within 1e-7 of f_PTAT; at 1e-5 the direct solution failed and gmin stepping left the
# core or the converter dead in one role at 0 C in several samples, and at 1e-6 the 70 C ramp
# stopped on a time step too small.
OPTIONS = ".option gmin=1e-15"
TOLERANCES = "option reltol=1e-4 abstol=1e-14 vntol=1e-7"
RETRIES = ("option reltol=1e-3 abstol=1e-13 vntol=1e-6", "option reltol=3e-4 abstol=3e-14 vntol=3e-7", "option reltol=1e-3 abstol=1e-12 vntol=1e-6")
DEAD_A = 1e-10
NFET_COPY = "@m.xintegrator.xnoc1.msky130_fd_pr__nfet_01v8[id]"
STATES = ("a", "b")
SWEPT = ("i(vctrl)", NFET_COPY, "v(xconverter.x)")


def devices():
    return [path for paths in ELEMENTS.values() for path in paths]


def tag(celsius):
    return f"{celsius:g}".replace("-", "m")


def offset_netlist(netlist_text):
    """The cells' netlists with a gate offset on each device of the elements, DELTA_V while spread_select is its number.

    The offsets are voltage sources, which draw no mismatch, so the kit's devices keep their draws.
    """
    wanted = {f"{BLOCKS[path.split('.')[0]]}.{path.split('.')[1]}": n for n, path in enumerate(devices())}
    lines, block, done = [], None, set()
    for line in netlist_text.splitlines():
        words = line.split()
        key = f"{block}.{words[0].lower()}" if block and words else None
        if words and words[0].lower() == ".subckt":
            block = words[1].lower()
        elif words and words[0].lower() == ".ends":
            block = None
        if key in wanted and len(words) > 5:
            n, gate = wanted[key], words[2]
            words[2] = f"{gate}_offset{n}"
            lines += [" ".join(words), f"boffset{n} {gate}_offset{n} {gate} v = {DELTA_V:g}*(abs(v(spread_select) - {n}) < 0.5)"]
            done.add(key)
        else:
            lines.append(line)
    missing = sorted(set(wanted) - done)
    if missing:
        raise MeasureError(f"not in the netlist: {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def keep(name, expression):
    """A value kept as a variable, because each analysis starts a plot of its own."""
    return [f"let {name} = {expression}", f'set {name} = "$&{name}"', f"print {name}"]


def exchange(state, supply):
    """The converter's pass and copy pairs in one of their two roles: a passes units A and B, b units C and D."""
    low, high = ("0", f"{supply:g}") if state == "a" else (f"{supply:g}", "0")
    return [f"alter vexchangea dc = {low}", f"alter vexchangeb dc = {high}"]


def solve():
    """An op that is solved again at other tolerances while the core or the converter sits dead.

    The beta multiplier also balances at zero current, and gmin stepping lands there in a few
    samples; another tolerance takes another path. A point still dead after RETRIES fails in check_point.
    """
    lines = ["op"]
    for tolerances in RETRIES:
        lines += [f"if {NFET_COPY} < {DEAD_A:g}", tolerances, "op", TOLERANCES, "end"]
    return lines


def operating_point(prefix, supply):
    """One op at the sink's f_s in each role of the exchanged pairs, keeping I_h, I_n and X averaged over both.

    The pairs exchange roles every period, so IOUT carries the mean of the two copy currents.
    """
    lines = []
    for state in STATES:
        lines += [*exchange(state, supply), *solve(), *keep(f"{prefix}_h{state}", "i(vctrl)"), *keep(f"{prefix}_n{state}", NFET_COPY),
                  *keep(f"{prefix}_x{state}", "v(xconverter.x)")]
    for name in ("h", "n", "x"):
        lines += keep(f"{prefix}_{name}", "(" + " + ".join(f"${prefix}_{name}{state}" for state in STATES) + f")/{len(STATES)}")
    return lines


def sink(t):
    """The sink on X at f_s for the packet C1 X_s."""
    return [*keep("isink", f"$fs_{t}*$c1_{t}*$xs_{t}"), "alter @isink[dc] = $isink"]


def deck(header, netlist, temperatures, supply, shares=()):
    """One launch: at each temperature the ramps and two ops, and at the shares' temperatures a sweep of the offsets.

    The sweep moves one device's gate (or C2) a point, each point starting from the last one's solution.
    """
    c2_point = len(devices())
    lines = ["* mismatch spread, block operating points", ".global spread_select", f".include {header}", f".include {netlist}", OPTIONS,
             f".param vdd={supply} vr_ramp=0.05 vlock=0.52 c2_point={c2_point}", CIRCUIT, loop.wire_loads(),
             ".nodeset " + " ".join(f"v({node})={value}" for node, value in NODESET.items()),
             ".save v(fptat) i(vc1) i(vc2) v(xptat.r) " + " ".join(SWEPT), ".control", "set num_threads=1", "set numdgt=8"]
    for celsius in temperatures:
        t = tag(celsius)
        vr = design.VR_OVER_IDEAL * design.thermal_voltage(celsius) * math.log(5)
        lines += [f"alterparam vr_ramp={vr:.5f}", f"alterparam vlock={VCTRL[celsius]}", "reset", f"option temp={celsius:g}",
                  # the held ring for FPTAT's duty, then the two ramps
                  "alter rhold = 1e15", RING, f"tran 10n {RING_US[1]}u 0 10n", f"wrdata ring_{t}.data v(fptat)", "alter rhold = 1",
                  TOLERANCES, "tran 10n 1.4u", "meas tran q2 integ i(vc2) from=0 to=1.4u", "meas tran q1 integ i(vc1) from=0 to=1.4u",
                  *keep(f"c2_{t}", f"-q2/{vr:.5f}"), *keep(f"c1_{t}", "-q1/0.6"),
                  *keep(f"rload_{t}", f"1/($c2_{t}*{design.F_REF:g})"), f"alter rr = $rload_{t}",
                  # the first op at the formula's lock, the second at the first one's
                  *keep(f"fs_{t}", f"{design.lock_frequency(celsius):.6g}"), *keep(f"xs_{t}", f"{design.V_REF + X_DIP * (DUTY - 0.5):.6g}"), *sink(t),
                  *operating_point(f"a_{t}", supply),
                  *keep("packet", f"$a_{t}_x + {X_DIP * (DUTY - 0.5):.6g}"),
                  *keep(f"fs_{t}", f"$fs_{t}*($a_{t}_h + $a_{t}_n)/$a_{t}_n*$xs_{t}/$packet"), *keep(f"xs_{t}", "$packet"), *sink(t),
                  *operating_point(f"b_{t}", supply), *keep(f"vr_mv_{t}", "1e3*v(xptat.r)"),
                  *keep(f"iptat_na_{t}", "1e9*@m.xptat.xc1c.msky130_fd_pr__nfet_01v8[id]")]
        if celsius in shares:
            lines += [*keep("conductance", f"{DELTA_C2:g}/$rload_{t}"), "alter @vconductance[dc] = $conductance",
                      *(line for state in STATES for line in
                        (*exchange(state, supply), f"dc vselect 0 {c2_point} 1", f"wrdata sweep_{t}_{state}.data {' '.join(SWEPT)}"))]
    return "\n".join(lines + [".endc", ".end", ""])


def lock(f_sink, x_sink, hold, copy, x):
    """Lock frequency from one operating point at the sink's f_s: the loop's equation."""
    for name, value in (("f_s", f_sink), ("X_s", x_sink), ("I_n", copy), ("X", x)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"no lock from {name} = {value!r}")
    if not (isinstance(hold, (int, float)) and math.isfinite(hold)):
        raise MeasureError(f"no lock from I_h = {hold!r}")
    f = f_sink * (hold + copy) / copy * x_sink / x
    if not f > 0:
        raise MeasureError(f"the copies give no lock: I_h = {hold:.4g} A against I_n = {copy:.4g} A")
    return f


def figure(found, name):
    if name not in found:
        raise MeasureError(f"the spread run printed no {name}")
    return found[name]


def point(found, celsius):
    """(f_s, X_s, I_h, I_n, X) of the second op at celsius."""
    t = tag(celsius)
    return tuple(figure(found, name) for name in (f"fs_{t}", f"xs_{t}", f"b_{t}_h", f"b_{t}_n", f"b_{t}_x"))


def check_point(found, celsius):
    """Fails an operating point that holds no lock: a core at zero current, a dead converter, or roles that disagree."""
    t = tag(celsius)
    for prefix in (f"a_{t}", f"b_{t}"):
        copies = [figure(found, f"{prefix}_n{state}") for state in STATES]
        holds = [figure(found, f"{prefix}_h{state}") for state in STATES]
        xs = [figure(found, f"{prefix}_x{state}") for state in STATES]
        if not (min(copies) > DEAD_A and max(copies) < 1.5 * min(copies)):
            raise MeasureError(f"the nfet copy carries {copies} A in the two roles at {celsius:g} C")
        if max(abs(hold) for hold in holds) > 0.3 * min(copies):
            raise MeasureError(f"the copies stand {holds} A from balance at {celsius:g} C, against {min(copies):.3g} A")
        if max(abs(x - design.V_REF) for x in xs) > 0.03:
            raise MeasureError(f"X stands at {xs} V at {celsius:g} C")


def packet(x, duty):
    """X at the end of PHI1F, from X's mean and FPTAT's duty."""
    if not 0.2 < duty < 0.8:
        raise MeasureError(f"no packet from a duty of {duty!r}")
    return x + X_DIP * (duty - 0.5)


def duty(time, value, threshold, start, stop):
    """Mean high time over period of the whole periods that start between start and stop."""
    rises = [edge for edge in waveform.rising_edges(time, value, threshold) if start <= edge <= stop]
    falls = waveform.rising_edges(time, -value, -threshold)
    shares = []
    for rise, following in zip(rises, rises[1:]):
        inside = [edge for edge in falls if rise < edge < following]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period from {rise * 1e6:.3f} us")
        shares.append((inside[0] - rise) / (following - rise))
    if len(shares) < 2:
        raise MeasureError(f"{len(shares)} whole periods of FPTAT between {start * 1e6:g} and {stop * 1e6:g} us")
    return sum(shares) / len(shares)


def ring_duty(path, supply):
    """The held ring's duty at the end of the ramps' run, plus what VCTRL's ripple adds in the loop."""
    time, value = waveform.read(path, ["fptat"])["fptat"]
    return duty(time, value, supply / 2, RING_US[0] * 1e-6, RING_US[1] * 1e-6) + DUTY_RIPPLE


def sweep(path, count):
    """[(I_h, I_n, X)] of each point of one offset sweep, as wrdata wrote them."""
    waves = waveform.read(path, ["h", "n", "x"])
    rows = list(zip(*(waves[name][1] for name in ("h", "n", "x"))))
    if len(rows) != count:
        raise MeasureError(f"{path} holds {len(rows)} points, not {count}")
    return [tuple(float(value) for value in row) for row in rows]


def sizes(netlist_text):
    """{block.instance: (kind, w, l)} of the transistors in the cells' netlists."""
    found, block = {}, None
    for line in netlist_text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            block = words[1]
        elif words[0] == ".ends":
            block = None
        elif block and words[0].startswith("x") and len(words) > 5 and words[5].startswith("sky130_fd_pr__") and "fet" in words[5]:
            values = dict(re.findall(r"\b(w|l)\s*=\s*([0-9.eE+-]+)", line))
            if set(values) != {"w", "l"}:
                raise MeasureError(f"no W and L on {block} {words[0]}")
            found[f"{block}.{words[0]}"] = (words[5][len("sky130_fd_pr__"):][:4], float(values["w"]), float(values["l"]))
    return found


def vth_sigma(kind_name, w, l):
    """The kit's vth0 sigma in V: the nfet's carries the card's geometry factor on delvto, the pfet's does not."""
    if not (w > 0 and l > 0):
        raise MeasureError(f"no sigma for W {w}, L {l}")
    if kind_name == "nfet":
        return NFET_SIGMA / math.sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    if kind_name == "pfet":
        return PFET_SIGMA / math.sqrt(w * l)
    raise MeasureError(f"no sigma for a {kind_name}")


def ratio_sigma():
    """Sigma of C2/C1 from the MIM units' own draws."""
    unit = MIM_SIGMA / (MIM_UNIT_UM + MIM_GROWTH_UM)
    return unit * math.sqrt(1 / C2_UNITS + 1 / C1_UNITS)


def slope_error_c(f_trim, f_point, f_trim_moved, f_point_moved, celsius=SHARE_C):
    """Change of the trimmed error at celsius when both locks move."""
    return (celsius + 273.15) * (math.log(f_point_moved / f_point) - math.log(f_trim_moved / f_trim))


def share(sensitivities):
    """Root sum of squares of (C per V) times (V of sigma) over the devices of one element."""
    terms = list(sensitivities)
    if not terms:
        raise MeasureError("an element with no devices")
    return math.sqrt(sum((slope * sigma) ** 2 for slope, sigma in terms))


def shares(points, sweeps, netlist_text):
    """{element: C at one sigma} of the 70 C trimmed error.

    points[celsius] is the second op's (f_s, X_s, I_h, I_n, X), sweeps[celsius] the offset sweep's
    (I_h, I_n, X), one device a point in the order of devices() and C2 last, at the same f_s and X_s.
    """
    drawn = sizes(netlist_text)
    ends = (trim.TRIM_C, SHARE_C)
    base = [lock(*points[celsius]) for celsius in ends]
    moved = [[lock(*points[celsius][:2], *row) for row in sweeps[celsius]] for celsius in ends]
    if any(len(column) != len(devices()) + 1 for column in moved):
        raise MeasureError("an offset sweep with the wrong number of points")
    slopes = [slope_error_c(*base, f_trim, f_point) for f_trim, f_point in zip(*moved)]
    result, n = {}, 0
    for element, paths in ELEMENTS.items():
        terms = []
        for path in paths:
            key = f"{BLOCKS[path.split('.')[0]]}.{path.split('.')[1]}"
            if key not in drawn:
                raise MeasureError(f"{key} is not in the netlist")
            terms.append((slopes[n] / DELTA_V, vth_sigma(*drawn[key])))
            n += 1
        result[element] = share(terms)
    result["c2_c1"] = share([(slopes[n] / DELTA_C2, ratio_sigma())])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jewel_therm.spread")
    parser.add_argument("--points", default="0,70", help="temperatures of the trimmed error, comma-separated, in C")
    parser.add_argument("--shares", action="store_true", help="each element's share of the 70 C trimmed error too")
    arguments = parser.parse_args(argv)
    points = [float(word) for word in arguments.points.split(",")]
    temperatures = sorted({trim.TRIM_C, *points, *((SHARE_C,) if arguments.shares else ())})
    if any(celsius not in VCTRL for celsius in temperatures):
        raise MeasureError(f"no VCTRL near lock for {temperatures}")
    header, netlist, folder = spice.signoff_paths()
    supply = float(os.environ["SIGNOFF_VDD"])
    cells = netlist.read_text()
    offsets = folder / "cells_offset.spice"
    cells = drawn.schematic_names(cells)
    offsets.write_text(offset_netlist(cells))
    shared = (trim.TRIM_C, SHARE_C) if arguments.shares else ()
    found = spice.values(spice.run(deck(header, offsets, temperatures, supply, shared), folder, "spread"))
    duties = {celsius: ring_duty(folder / f"ring_{tag(celsius)}.data", supply) for celsius in temperatures}
    conditions = {}
    for celsius in temperatures:
        check_point(found, celsius)
        *head, x = point(found, celsius)
        conditions[celsius] = (*head, packet(x, duties[celsius]))
    locks = {celsius: lock(*conditions[celsius]) for celsius in temperatures}

    print(f"f_ptat_mhz = {locks[trim.TRIM_C] / 1e6:.6f}")
    print(f"* 30 C: duty {100 * duties[trim.TRIM_C]:.2f} %")
    for celsius in points:
        print(f"* {celsius:g} C: f_PTAT {locks[celsius] / 1e6:.6f} MHz, V_R {figure(found, f'vr_mv_{tag(celsius)}'):.4f} mV, I_PTAT {figure(found, f'iptat_na_{tag(celsius)}'):.4f} nA, duty {100 * duties[celsius]:.2f} %")
        print(f"trimmed_error_c = {trim.trimmed_error_c(locks[celsius], celsius, locks[trim.TRIM_C]):.4f}")
    if not arguments.shares:
        return
    ends = (trim.TRIM_C, SHARE_C)
    sweeps = {}
    for celsius in ends:
        roles = [sweep(folder / f"sweep_{tag(celsius)}_{state}.data", len(devices()) + 1) for state in STATES]
        sweeps[celsius] = [tuple(sum(values) / len(values) for values in zip(*rows)) for rows in zip(*roles)]
        sweeps[celsius] = [(h, n, packet(x, duties[celsius])) for h, n, x in sweeps[celsius]]
    found_shares = shares(conditions, sweeps, cells)
    for element, value in found_shares.items():
        print(f"share_{element}_c = {value:.4f}")
    print(f"share_mirrors_c = {math.sqrt(sum(found_shares[name] ** 2 for name in MIRRORS)):.4f}")
    print(f"share_total_c = {math.sqrt(sum(value ** 2 for value in found_shares.values())):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"spread: {error}")
