"""Jitter estimate from the ring's impulse sensitivity and .noise at the blocks' bias points."""

import concurrent.futures
import json
import math
import re
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy

from scofab import equations, model, spice, vco
from scofab.measure import MeasureError, crossings

# BAND OF THE ROW
LOW_HZ = 10e3
HIGH_HZ = 25e6
RATIO = 20
LATENCY = 1.5  # integral path, reference cycles from comparison to frequency

# KICKS
KICKS = 20
KICK_CHARGE = 1e-15
KICK_WIDTH = 20e-12
KICK_SPACING = 2 + (3 - math.sqrt(5)) / 2  # cycles; the golden fraction spreads the phases evenly
RECOVERY = 1.0  # cycles after a kick before its edges count
TAIL_CYCLES = 3
STEPS_PER_CYCLE = 200
SETTLE = 20e-9
CLEAN_CYCLES = 3
LINEARITY_LIMIT = 0.2
DRIFT_LIMIT = 0.01

RING_NODES = ("a1", "b1", "a2", "b2", "a3", "b3")
KICKED = "a1"
SUPPLIES = {"vdd", "vss", "0"}

# NOISE
STATES = 16
NOISE_SWEEP = "dec 5 1e3 3e9"
RING_SWEEP = "dec 2 1e3 3e9"  # 16 states of about 600 devices, so fewer points
CAPACITANCE_HZ = 1e9

# DETECTOR EDGES
# Each edge is an operating point halfway through the transition, with the driving gate's inputs held at
# their final levels. Dynamic nodes that float at DC are held where the precharge leaves them. With ref
# high the detector's ref arm and fb seen node both float, and at ff an operating point with them free
# converged only by a transient, to a half-switched latch, so every edge holds them.
LATCH = {"xpfd.refarm": "vdd", "xpfd.fbseen": "vdd"}
DETECTOR_EDGES = {
    "refbuf_inb": ("xrefbuf.inb", {"in": "vdd", **LATCH}),
    "refbuf_out": ("xrefbuf.out", {"in": "vdd", "xrefbuf.inb": "0", **LATCH}),
    "refgrantb": ("xpfd.refgrantb", {"in": "vdd", "xpfd.fbgrantb": "vdd", **LATCH}),
    "upx": ("xpfd.upx", {"in": "vdd", "xpfd.refgrantb": "0", **LATCH}),
    "upxb": ("xpfd.upxb", {"in": "vdd", "xpfd.upx": "vdd", **LATCH}),
    "upxd": ("xpfd.upxd", {"in": "vdd", "xpfd.upxb": "0", **LATCH}),
    "up": ("xpfd.up", {"in": "vdd", "xpfd.upxd": "0", **LATCH}),
}
REFBUF_EDGES = ("refbuf_inb", "refbuf_out")
# The reset path ends the UP pulse through as many gates as the ref path starts it, so the detector's
# ref-path variance is counted twice.
RESET_SHARE = 2.0
DETECTOR_LOAD = 40e-15

SOURCES = ("ring_inverters", "ring_mirrors", "dac_bias", "pump_rp", "refbuf_detector", "quantisation")


class JitterError(ValueError):
    pass


# LOOP

@dataclass
class Loop:
    band: int
    code: float
    hertz: float
    kvp: float  # Hz/V
    kdac: float  # Hz/A
    lsb_hz: float
    icp: float
    trim: int
    rp: float
    c2: float
    te0: float
    tr: float
    ratio: int = RATIO
    quantisation_lsb_hz: float = 0.0  # worst band position at this ratio
    quantisation_band: int = 0


def ring_slope(fit, band, amps):
    """df/dI of the fitted ring in Hz/A. The fit's shunt takes no part in the ring's current, so the slope is
    a f / (I - shunt), not a f / I."""
    return fit.ring_exponent * float(fit.frequency(band, amps)) / (amps - fit.ring_shunt)


def loop_point(fit, ratio=RATIO):
    """Band, code and loop constants where the fitted ring runs at ratio times the reference.

    The band whose middle half holds the frequency closest to its centre is used for the ring, and the band
    that puts it lowest in its middle half (largest LSB against the DAC current) for quantisation.
    """
    reached = [band for band in range(model.BANDS) if model.reached(fit, band, ratio)]
    if not reached:
        raise JitterError(f"no band's middle half reaches {ratio * equations.REFERENCE_HZ / 1e6:g} MHz")
    codes = {band: model.lock_code(fit, band, ratio) for band in reached}
    band = min(reached, key=lambda band: abs(codes[band] - 512))

    def lsb(band):
        code = codes[band]
        slope = (fit.dac(min(code + 1, 1023)) - fit.dac(max(code - 1, 0))) / (min(code + 1, 1023) - max(code - 1, 0))
        return ring_slope(fit, band, fit.dac(code)) * slope

    worst = max(reached, key=lsb)
    case = model.expected(fit, band, ratio)
    code = codes[band]
    hertz = float(fit.frequency(band, fit.dac(code)))
    return Loop(band=band, code=code, hertz=hertz, kvp=case["kvp"],
                kdac=ring_slope(fit, band, fit.dac(code)), lsb_hz=lsb(band), icp=fit.icp(case["trim"]),
                trim=case["trim"], rp=fit.rp, c2=fit.c2, te0=fit.te0, tr=fit.tr, ratio=ratio,
                quantisation_lsb_hz=lsb(worst), quantisation_band=worst)


def open_loop(frequency, loop, sigma):
    """Open-loop gain G of the sampled-data loop, in fb time over reference time.

    The proportional path is recovered from the closed-loop response of the equations, G = H/(1 - H); the
    integral path adds Ki*Tref^2*z^(1 - latency)/(z - 1)^2 with Ki from the linearised sampler at sigma.
    """
    frequency = numpy.asarray(frequency, float)
    if numpy.any(frequency <= 0) or numpy.any(frequency > equations.REFERENCE_HZ / 2):
        raise JitterError("the loop is sampled: frequencies must lie above 0 and up to half the reference")
    wc = equations.crossover(loop.kvp, loop.icp, loop.rp, loop.ratio)
    closed = equations.proportional_response(frequency, equations.cycle_gain(wc), loop.rp, loop.c2)
    proportional = closed / (1 - closed)
    ki = equations.integral_gain(equations.step_frequency(loop.lsb_hz), equations.sampler_gain(sigma), loop.ratio)
    z = numpy.exp(2j * math.pi * frequency * equations.TREF)
    integral = ki * equations.TREF ** 2 * z ** (1 - LATENCY) / (z - 1) ** 2
    return proportional + integral


def ring_transfer(frequency, loop, sigma):
    """|1/(1 + G)|^2, the loop's high-pass on noise of the ring and its control."""
    return numpy.abs(1 / (1 + open_loop(frequency, loop, sigma))) ** 2


def reference_transfer(frequency, loop, sigma):
    """|G/(1 + G)|^2, the loop's low-pass on timing noise at the detector's input."""
    gain = open_loop(frequency, loop, sigma)
    return numpy.abs(gain / (1 + gain)) ** 2


# SPECTRA

def integrate(frequencies, density, low=LOW_HZ, high=HIGH_HZ):
    """Integral of a one-sided density from low to high, exact for a power law between grid points."""
    frequencies, density = numpy.asarray(frequencies, float), numpy.asarray(density, float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise JitterError("frequencies and density need the same length of at least two")
    if numpy.any(numpy.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise JitterError("frequencies must be positive and rising")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
        raise JitterError("a density is negative or not a finite number")
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9) or low >= high:
        raise JitterError(f"{low:g} to {high:g} Hz lies outside the grid {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    inside = (frequencies > low) & (frequencies < high)
    grid = numpy.concatenate(([low], frequencies[inside], [high]))
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequencies), numpy.log(numpy.maximum(density, 1e-300))))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter(frequencies, phase_density, carrier, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter (s) of a one-sided phase density (rad^2/Hz) at the carrier."""
    return math.sqrt(integrate(frequencies, phase_density, low, high)) / (2 * math.pi * carrier)


def quantisation_density(frequencies, lsb_hz):
    """Phase density (rad^2/Hz) of a first-order sigma-delta on the DAC, held for each reference cycle."""
    frequencies = numpy.asarray(frequencies, float)
    shaped = 4 * numpy.sin(math.pi * frequencies * equations.TREF) ** 2
    held = numpy.sinc(frequencies * equations.TREF) ** 2
    return lsb_hz ** 2 / 12 * 2 * equations.TREF * shaped * held / frequencies ** 2


# IMPULSE SENSITIVITY

def kick_schedule(period, start, kicks=KICKS, charge=KICK_CHARGE):
    """(time, charge) of each kick: kicks of charge a spacing apart, then one of twice the charge."""
    times = [start + index * KICK_SPACING * period for index in range(kicks + 1)]
    return [(moment, charge * (2 if index == kicks else 1)) for index, moment in enumerate(times)]


def kick_stop(schedule, period):
    """End of the kicked run. The period drift needs two whole periods after the last kick's recovery, so
    the run goes on for the recovery and three more cycles whatever the phase of that kick."""
    return schedule[-1][0] + (RECOVERY + TAIL_CYCLES) * period


def kick_source(schedule, node, width=KICK_WIDTH):
    points = ["0 0"]
    for moment, charge in schedule:
        peak = 2 * charge / width
        points += [f"{moment - width / 2:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + width / 2:.6e} 0"]
    return f"ikick 0 {node} pwl(" + " ".join(points) + ")"


def phase_steps(edges, schedule, period, recovery=RECOVERY):
    """Edge shift (s, later is positive) from each kick, from every class of edge (node and direction).

    The edges between the previous kick's recovery and this kick, and between this kick's recovery and
    the next kick, are fitted together with one local period, an offset for each class and the shift.
    Edges are counted by their place in their class's series, because a count rounded from the time to the
    kick slips by one cycle when an edge lies half a period from the kick and the kick moves it across.
    """
    times = [moment for moment, _ in schedule]
    bounds = times + [math.inf]
    steps = []
    for index, moment in enumerate(times):
        before_start = (times[index - 1] if index else -math.inf) + recovery * period
        after_stop = bounds[index + 1]
        rows, targets, classes = [], [], []
        for name, series in edges.items():
            series = numpy.sort(numpy.asarray(series, float))
            places = numpy.arange(series.size)
            before = (series >= before_start) & (series < moment)
            after = (series >= moment + recovery * period) & (series < after_stop)
            if not before.any() or not after.any():
                continue
            classes.append(name)
            for chosen, later in ((before, 0.0), (after, 1.0)):
                for value, place in zip(series[chosen], places[chosen]):
                    rows.append((len(classes) - 1, int(place), later))
                    targets.append(value - moment)
        if len(classes) < max(1, len(edges) // 2) or len(rows) < len(classes) + 3:
            raise MeasureError(f"kick {index} at {moment:g} s has edges around it in only {len(classes)} classes")
        matrix = numpy.zeros((len(rows), len(classes) + 2))
        for row, (column, cycles, later) in enumerate(rows):
            matrix[row, column] = 1.0
            matrix[row, -2] = cycles
            matrix[row, -1] = later
        solution, *_ = numpy.linalg.lstsq(matrix, numpy.array(targets), rcond=None)
        steps.append(float(solution[-1]))
    return numpy.array(steps)


def kick_phases(schedule, rises, period):
    """Cycle phase (0 to 1, from the kicked node's rising crossing) of each kick."""
    rises = numpy.asarray(rises, float)
    phases = []
    for moment, _ in schedule:
        earlier = rises[rises <= moment]
        if earlier.size == 0:
            raise MeasureError(f"no rising edge of the kicked node before the kick at {moment:g} s")
        phases.append(((moment - earlier[-1]) / period) % 1.0)
    return numpy.array(phases)


@dataclass
class Sensitivity:
    phases: list  # 0 to 1 from the kicked node's rising crossing
    values: list  # rad/C, phase advance per charge into the node
    hertz: float
    linearity: float  # double kick against the single kicks, as a share of the largest value
    drift: float

    def at(self, phases):
        order = numpy.argsort(self.phases)
        x = numpy.asarray(self.phases)[order]
        y = numpy.asarray(self.values)[order]
        return numpy.interp(numpy.asarray(phases) % 1.0, numpy.concatenate(([x[-1] - 1], x, [x[0] + 1])),
                            numpy.concatenate(([y[-1]], y, [y[0]])))

    def rms(self):
        grid = numpy.linspace(0, 1, 1000, endpoint=False)
        return float(numpy.sqrt(numpy.mean(self.at(grid) ** 2)))

    def dc(self):
        grid = numpy.linspace(0, 1, 1000, endpoint=False)
        return float(numpy.mean(self.at(grid)))


def sensitivity(schedule, edges, rises, period):
    """The impulse sensitivity from the single kicks, and the double kick's error against it."""
    steps = phase_steps(edges, schedule, period)
    phases = kick_phases(schedule, rises, period)
    charges = numpy.array([charge for _, charge in schedule])
    values = -2 * math.pi * steps / period / charges
    single = charges == charges.min()
    if numpy.count_nonzero(single) < 8:
        raise MeasureError(f"only {numpy.count_nonzero(single)} single kicks, too few for a sensitivity")
    result = Sensitivity(list(phases[single]), list(values[single]), 1 / period, 0.0, 0.0)
    largest = numpy.max(numpy.abs(values[single]))
    if largest == 0:
        raise MeasureError("no kick moved the ring's phase")
    result.linearity = float(numpy.max(numpy.abs(values[~single] - result.at(phases[~single]))) / largest) \
        if numpy.any(~single) else float("nan")
    return result


# DECKS

def code_lines(band, code, vdd):
    therm, binary = vco.dac_pins(int(round(code)))
    levels = {f"therm{index}": therm[index] for index in range(31)}
    levels.update({f"bin{bit}": binary[bit] for bit in range(5)})
    levels.update({f"band{bit}": level for bit, level in enumerate(vco.band_pins(band))})
    return [f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items()]


def ring_block(band, code, vdd, prescaler):
    dac_inputs = " ".join([f"therm{index}" for index in range(31)] + [f"bin{bit}" for bit in range(5)])
    lines = ["* CODE AND BAND", *code_lines(band, code, vdd), "",
             "* BIAS, DAC AND RING",
             f"ven en 0 {vdd}",
             "xbias vdd 0 vdd 0 vbn vbp vbcn vbcp vbt vcm scofab_bias",
             f"xdac {dac_inputs} vbt vbcp 0 idac vdd 0 scofab_dac",
             "vprop vprop vcm 0",
             "xvco idac vprop vcm band0 band1 band2 en vbn vbp out outb vdd 0 scofab_vco",
             "xbuf out clk_root vdd 0 scofab_outbuf",
             f"cspine_near clk_root 0 {vco.SPINE_NEAR:g}",
             f"rspine clk_root clk_spine {vco.SPINE_OHMS}",
             f"cspine_far clk_spine 0 {vco.SPINE_FAR:g}"]
    if prescaler:
        lines += ["xprescaler out 0 prescaler_out 0 vdd 0 scofab_prescaler",
                  f"cprescaler prescaler_out 0 {vco.PRESCALER_OUT_LOAD:g}"]
    return lines


def kick_deck(includes, vdd, loop, schedule, step, stop, prescaler):
    saved = " ".join(f"v(xvco.{node})" for node in RING_NODES)
    return "\n".join([
        f"* ring impulse sensitivity, band {loop.band}, code {round(loop.code)}, {len(schedule)} kicks",
        includes, ".option method=trap klu bypass=0", "",
        f"vsupply vdd 0 {vdd}",
        *ring_block(loop.band, loop.code, vdd, prescaler), "",
        "* KICKS",
        kick_source(schedule, f"xvco.{KICKED}"), "",
        vco.START.replace("{vdd}", f"{vdd}"),
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "rusage traniter tranpoints time",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata kicks.txt {saved}",
        ".endc", ".end"]) + "\n"


def noise_vectors(devices):
    names = []
    for name, (_, _, _, model_name) in devices.items():
        names += [f"onoise.m.xvco.{name}.m{model_name}", f"onoise.m.xvco.{name}.m{model_name}.1overf"]
    return names


def ring_noise_deck(includes, vdd, loop, states, prescaler, devices, first=0, chunk=24):
    """Noise current into the kicked node with every ring node held at each state of the cycle.

    The states are numbered in the files from first on, so that several runs can share the cycle.
    """
    vectors = noise_vectors(devices)
    lines = [f"* ring noise at states {first} to {first + len(states) - 1} of the cycle, band {loop.band}, "
             f"code {round(loop.code)}",
             includes, "", f"vsupply vdd 0 {vdd}", *ring_block(loop.band, loop.code, vdd, prescaler), "",
             "* HELD RING NODES"]
    for node in RING_NODES:
        stimulus = " ac 1" if node == KICKED else ""
        lines += [f"vhold_{node} xvco.{node} hold_{node} 0",
                  f"vset_{node} hold_{node} 0 dc {states[0][node]:.6f}{stimulus}"]
    lines += [f"hsense sense 0 vhold_{KICKED} 1", "", ".control", "set num_threads=1", "set filetype=binary"]
    for index, state in enumerate(states):
        number = first + index
        lines += [f"alter @vset_{node}[dc] = {state[node]:.6f}" for node in RING_NODES]
        lines += [f"noise v(sense) vset_{KICKED} {RING_SWEEP} 1",
                  f"setplot noise{2 * index + 1}",
                  *[f"write state{number}_{part}.raw frequency " + " ".join(vectors[start:start + chunk])
                    for part, start in enumerate(range(0, len(vectors), chunk))],
                  f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                  f"print imag(i(vhold_{KICKED})) > capacitance{number}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def control_noise_deck(includes, vdd, loop, prescaler):
    """Noise at the ring's sink gate, referred to a current into idac, for the DAC, bias and ring input."""
    return "\n".join([
        f"* control noise, band {loop.band}, code {round(loop.code)}",
        includes, "", f"vsupply vdd 0 {vdd}", *ring_block(loop.band, loop.code, vdd, prescaler), "",
        "* Held ring nodes: the ring's balanced operating point has no meaning for its mirrors' noise.",
        *[f"vset_{node} xvco.{node} 0 {vdd if index % 2 else 0}" for index, node in enumerate(RING_NODES)],
        "iprobe 0 idac dc 0 ac 1", "",
        ".control", "set num_threads=1", "set filetype=binary",
        f"noise v(xvco.vn) iprobe {NOISE_SWEEP} 1",
        "setplot noise1",
        "write control.raw",
        ".endc", ".end"]) + "\n"


def pump_noise_deck(includes, vdd, loop):
    """Noise current into vprop held at vcm, with UP on at the trim code."""
    trims = " ".join("vdd" if loop.trim >> bit & 1 else "0" for bit in range(5))
    return "\n".join([
        f"* pump and Rp noise, trim {loop.trim}",
        includes, "", f"vsupply vdd 0 {vdd}",
        "xbias vdd 0 vdd 0 vbn vbp vbcn vbcp vbt vcm scofab_bias",
        f"vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        f"xcp up upb dn dnb {trims} 0 vbt vbcn vbcp vcm vprop vdd 0 scofab_cp",
        "vhold vprop held 0",
        "vset held vcm 0 ac 1",
        "hsense sense 0 vhold 1", "",
        ".control", "set num_threads=1", "set filetype=binary",
        f"noise v(sense) vset {NOISE_SWEEP} 1",
        "setplot noise1",
        "write pump.raw",
        ".endc", ".end"]) + "\n"


def detector_noise_deck(includes, vdd, loop, edges):
    """A copy of the reference buffer and detector for each edge, held halfway through it."""
    trims = " ".join("vdd" if loop.trim >> bit & 1 else "0" for bit in range(5))
    lines = ["* reference buffer and detector edges", includes, "", f"vsupply vdd 0 {vdd}",
             "xbias vdd 0 vdd 0 vbn vbp vbcn vbcp vbt vcm scofab_bias"]
    control = [".control", "set num_threads=1", "set filetype=binary", "op"]
    for index, (name, (node, held)) in enumerate(edges.items()):
        copy = f"e{index}"

        def local(net):
            return f"{copy}_{net}"

        lines += ["", f"* EDGE {name.upper()}",
                  f"x{copy}refbuf {local('in')} {local('ref')} {local('refb')} vdd 0 scofab_refbuf",
                  f"c{copy}load {local('ref')} 0 {DETECTOR_LOAD:g}",
                  f"v{copy}fb {local('fb')} 0 0",
                  f"x{copy}pfd {local('ref')} {local('fb')} {local('up')} {local('upb')} {local('dn')} {local('dnb')} vdd 0 scofab_pfd",
                  ]
        if node == "xpfd.up":
            lines += [f"x{copy}cp {local('up')} {local('upb')} {local('dn')} {local('dnb')} {trims} 0 vbt vbcn vbcp "
                      f"vcm {local('vprop')} vdd 0 scofab_cp",
                      f"v{copy}prop {local('vprop')} vcm 0"]
        lines += [f"v{copy}hold{position} {held_net(copy, net)} 0 {vdd if level == 'vdd' else 0}"
                  for position, (net, level) in enumerate(held.items())]
        lines += [f"v{copy}edge {held_net(copy, node)} {copy}_mid 0",
                  f"v{copy}set {copy}_mid 0 dc {vdd / 2} ac 1",
                  f"h{copy}sense {copy}_sense 0 v{copy}edge 1"]
        control += [f"print i(v{copy}edge) > current{index}.txt"]
    for index in range(len(edges)):
        control += [f"noise v(e{index}_sense) ve{index}set {NOISE_SWEEP}",
                    f"setplot noise{2 * index + 1}",
                    f"write edge{index}.raw frequency onoise_spectrum"]
    control += [f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                *[f"print imag(i(ve{index}edge)) > capacitance_edge{index}.txt" for index in range(len(edges))]]
    return "\n".join(lines + [""] + control + [".endc", ".end"]) + "\n"


PINS = {"xrefbuf.in": "in", "xrefbuf.out": "ref", "xrefbuf.outb": "refb", "xpfd.ref": "ref", "xpfd.fb": "fb",
        "xpfd.up": "up", "xpfd.upb": "upb", "xpfd.dn": "dn", "xpfd.dnb": "dnb"}


def held_net(copy, net):
    """A net of an edge's copy: a pin name or a path inside the copy's buffer or detector."""
    net = PINS.get(net, net)
    if "." not in net:
        return f"{copy}_{net}"
    cell, inner = net.split(".", 1)
    if cell not in ("xrefbuf", "xpfd"):
        raise JitterError(f"edge net {net} is neither a pin nor inside the buffer or detector")
    return f"x{copy}{cell[1:]}.{inner}"


def check_edges(netlist_text, edges=DETECTOR_EDGES):
    """Every inner net that an edge holds must exist in its cell, because ngspice makes a new net otherwise."""
    cells = {"xrefbuf": "scofab_refbuf", "xpfd": "scofab_pfd"}
    for name, (node, held) in edges.items():
        for net in [node, *held]:
            net = PINS.get(net, net)
            if "." not in net:
                continue
            cell, inner = net.split(".", 1)
            found = re.search(rf"^\s*\.subckt\s+{cells[cell]}\b.*?^\s*\.ends", netlist_text, re.I | re.M | re.S)
            if not found or not re.search(rf"^\s*x\S+\s+(\S+\s+){{0,3}}{re.escape(inner)}\s", found.group(0), re.I | re.M):
                raise JitterError(f"edge {name}: {cells[cell]} has no net {inner}")


# RAW FILES

def read_raw(path):
    """Vectors of a binary ngspice raw file of real values, by name."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise JitterError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace")
    try:
        variables = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M).group(1))
        flags = re.search(r"^Flags:\s*(.*)$", header, re.M).group(1)
        listing = header.split("Variables:\n", 1)[1].strip("\n").split("\n")
    except (AttributeError, IndexError, ValueError):
        raise JitterError(f"{path} has no readable header") from None
    if "complex" in flags:
        raise JitterError(f"{path} holds complex values, not a noise spectrum")
    names = [line.split()[1] for line in listing if line.strip()]
    if len(names) != variables:
        raise JitterError(f"{path} lists {len(names)} of {variables} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise JitterError(f"{path} holds {len(body)} bytes of values, {8 * variables * points} expected")
    values = numpy.frombuffer(body, "<f8").reshape(points, variables)
    if not numpy.all(numpy.isfinite(values)):
        raise JitterError(f"{path} holds a value that is not a finite number")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


def device_noise(vectors):
    """Each device's total and flicker density (A/sqrt(Hz) or V/sqrt(Hz)) by instance path."""
    total, flicker = {}, {}
    for name, value in vectors.items():
        found = re.fullmatch(r"onoise\.m\.(.+)\.m[\w]+?(\.1overf)?", name)
        if found:
            target = flicker if found.group(2) else total
            target[found.group(1)] = value
            continue
        found = re.fullmatch(r"onoise_r\.(.+)\.(rbody|rhead)(_1overf)?", name)
        if found:
            target = flicker if found.group(3) else total
            target[found.group(1)] = numpy.sqrt(target.get(found.group(1), 0) ** 2 + value ** 2)
    if not total:
        raise JitterError("the noise output holds no device contributions")
    for device in total:
        flicker.setdefault(device, numpy.zeros_like(total[device]))
    return total, flicker


def spectrum(vectors):
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise JitterError("the noise output has no frequency or onoise_spectrum")
    return vectors["frequency"], vectors["onoise_spectrum"]


def printed(path, name):
    """A single value that ngspice printed to a file with 'print > file'."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path} was not written")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.M | re.I)
    if len(found) != 1:
        raise JitterError(f"{path} holds {len(found)} values of {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise JitterError(f"{path} gives {name} = {found[0]}, not a number") from None


# RING DEVICES

def ring_devices(netlist_text, cell="scofab_vco"):
    """MOS instances of the ring cell with their drain, gate and source nets."""
    found = re.search(rf"^\s*\.subckt\s+{cell}\b.*?^\s*\.ends", netlist_text, re.I | re.M | re.S)
    if not found:
        raise JitterError(f"the netlist has no {cell}")
    devices = {}
    for line in found.group(0).split("\n"):
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0].lower().startswith("x") and re.search(r"[np]fet", words[5], re.I):
            devices[words[0].lower()] = tuple(word.lower() for word in words[1:4]) + (words[5].lower(),)
    for node in RING_NODES:
        if not any(node in (drain, source) for drain, _, source, _ in devices.values()):
            raise JitterError(f"no device of {cell} drives ring node {node}")
    return devices


def reach(devices):
    """How many ring nodes each device's noise reaches coherently: 1 (a node), 2 (a stage) or 6 (all)."""
    supplies = SUPPLIES
    ring = set(RING_NODES)
    reached = {name: 1 for name, (drain, _, source, _) in devices.items() if {drain, source} & ring}
    stage_nodes = {net for name in reached for net in (devices[name][0], devices[name][2])} - ring - supplies
    for name, (drain, _, source, _) in devices.items():
        if name not in reached and {drain, source} & stage_nodes:
            reached[name] = 2
    shared = {devices[name][1] for name, count in reached.items() if count == 2} - supplies
    for name, (drain, _, source, _) in devices.items():
        if name not in reached and {drain, source} & shared:
            reached[name] = 6
    return reached


# SPECTRA OF EACH SOURCE

def log_interpolate(frequencies, grid, values):
    return numpy.exp(numpy.interp(numpy.log(frequencies), numpy.log(grid), numpy.log(numpy.maximum(values, 1e-300))))


def ring_spectra(frequencies, isf, states, reached, carrier):
    """Free-running phase density of the ring's inverters and of its mirrors, from the held-node noise.

    White noise reaches the phase through the rms of sensitivity times noise over the cycle at every node.
    Flicker noise of a device reaches it through the mean of that product, summed coherently over the
    nodes that the device feeds.
    """
    grid = states[0]["frequency"]
    phases = numpy.arange(len(states)) / len(states)
    values = isf.at(phases)
    white = {"ring_inverters": 0.0, "ring_mirrors": 0.0}
    flicker = {"ring_inverters": numpy.zeros_like(frequencies), "ring_mirrors": numpy.zeros_like(frequencies)}
    for device, count in reached.items():
        group = "ring_inverters" if count == 1 else "ring_mirrors"
        totals = numpy.array([state["total"][device] for state in states]) ** 2
        flickers = numpy.array([state["flicker"][device] for state in states]) ** 2
        thermal = numpy.maximum(totals - flickers, 0)
        at_carrier = numpy.array([log_interpolate([carrier], grid, row)[0] for row in thermal])
        white[group] += len(RING_NODES) * numpy.mean(values ** 2 * at_carrier)
        low = numpy.array([log_interpolate(frequencies, grid, row) for row in flickers])
        coherent = numpy.abs(numpy.mean(values[:, None] * numpy.sqrt(low), axis=0))
        flicker[group] += len(RING_NODES) * count * coherent ** 2
    return {group: (white[group] + flicker[group]) / (2 * math.pi * frequencies) ** 2 for group in white}


def edge_density(frequencies, grid, density, current, capacitance, vdd):
    """Timing density (s^2/Hz) at the detector's input from one edge's held-node noise current."""
    window = capacitance * vdd / (2 * current)
    white = log_interpolate([1e8], grid, density ** 2)[0]
    low = numpy.maximum(log_interpolate(frequencies, grid, density ** 2) - white, 0)
    variance = white * window / (2 * current ** 2)
    return 2 * variance * equations.TREF + low * window ** 2 / current ** 2, math.sqrt(variance)


# BUDGET

@dataclass
class Budget:
    loop: dict
    sources_ps: dict
    total_ps: float
    isf: dict
    sigma_ps: float
    reference_cycle_ps: float
    ring_cycle_ps: float
    ring_flicker_hz2: float = 0.0  # frequency noise at 10 kHz, Hz^2/Hz, falling as 1/f
    costs: dict = field(default_factory=dict)
    edges_ps: dict = field(default_factory=dict)


def frequency_grid(low=1e3, high=HIGH_HZ, points=400):
    return numpy.geomspace(low, high, points)


NOT_CONVERGED = re.compile(r"source stepping failed|no convergence|singular matrix", re.I)


def timed_run(deck, folder, name):
    began = time.time()
    text = spice.run(deck, folder, name)
    if found := NOT_CONVERGED.search(text):
        raise spice.SimulationError(f"ngspice reported '{found.group(0)}' in {name}; see {folder / name}.log")
    return text, time.time() - began


def cycle_states(wave, rises, period, count=STATES):
    """Ring node voltages at count evenly spaced phases of one cycle before the first kick."""
    start = rises[-1]
    states = []
    for index in range(count):
        moment = start + index * period / count
        states.append({node: float(numpy.interp(moment, wave["time"], wave[f"v(xvco.{node})"]))
                       for node in RING_NODES})
    return states


def budget(folder, header, netlist, vdd, corner_parameters, ratio=RATIO, workers=2, log=print):
    """Jitter of each source and the total, 10 kHz to 25 MHz, at the corner (an estimate).

    corner_parameters is the model's Fit at the corner. The kicked ring runs on one worker while the noise
    runs of the control, pump and detector edges follow one another on the other, and then the ring's noise
    runs on both at the states of the cycle that the kicked run recorded.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    includes = f'.include "{header}"\n.include "{netlist}"'
    netlist_text = Path(netlist).read_text()
    prescaler = vco.has_cell(netlist_text, "scofab_prescaler")
    loop = loop_point(corner_parameters, ratio)
    log(f"jitter: band {loop.band}, code {loop.code:.1f} ({loop.hertz / 1e6:.1f} MHz by the fit), Kvp "
        f"{loop.kvp / 1e6:.1f} MHz/V, Kdac {loop.kdac / 1e12:.2f} MHz/uA, LSB {loop.lsb_hz / 1e6:.3f} MHz, "
        f"trim {loop.trim}")
    costs = {}

    # KICKED RING, CONTROL, PUMP AND DETECTOR
    period = 1 / loop.hertz
    start = SETTLE + CLEAN_CYCLES * period
    schedule = kick_schedule(period, start)
    stop = kick_stop(schedule, period)
    step = period / STEPS_PER_CYCLE / 1.1
    check_edges(netlist_text)
    decks = {"kicks": kick_deck(includes, vdd, loop, schedule, step, stop, prescaler),
             "control": control_noise_deck(includes, vdd, loop, prescaler),
             "pump": pump_noise_deck(includes, vdd, loop)}
    # Each edge is its own small run: with every copy in one deck the operating point does not converge.
    decks.update({f"edge_{name}": detector_noise_deck(includes, vdd, loop, {name: edge})
                  for name, edge in DETECTOR_EDGES.items()})

    # The kicked ring takes most of the time, so the noise runs share the other worker.
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, 2))) as pool:
        kicked = pool.submit(timed_run, decks["kicks"], folder / "kicks", "kicks")
        others = pool.submit(lambda: {name: timed_run(deck, folder / name, name)
                                      for name, deck in decks.items() if name != "kicks"})
        results = {"kicks": kicked.result(), **others.result()}
    costs.update({name: round(seconds, 1) for name, (_, seconds) in results.items()})

    # SENSITIVITY
    wave = spice.read_table(folder / "kicks" / "kicks.txt")
    time_axis = wave["time"]
    swing = wave[f"v(xvco.{KICKED})"]
    level = (numpy.max(swing[time_axis > SETTLE]) + numpy.min(swing[time_axis > SETTLE])) / 2
    edges = {}
    for node in RING_NODES:
        for direction in ("rise", "fall"):
            series = crossings(time_axis, wave[f"v(xvco.{node})"], level, direction)
            edges[f"{node}_{direction}"] = series[series > SETTLE]
    rises = edges[f"{KICKED}_rise"]
    clean = rises[rises < schedule[0][0] - RECOVERY * period]
    if clean.size < 2:
        raise MeasureError("the ring has fewer than two rising edges before the first kick")
    measured = float(numpy.mean(numpy.diff(clean)))
    late = rises[rises > schedule[-1][0] + RECOVERY * period]
    drift = float(numpy.mean(numpy.diff(late)) / measured - 1) if late.size > 1 else float("nan")
    if not math.isfinite(drift) or abs(drift) > DRIFT_LIMIT:
        raise MeasureError(f"the ring's period moved by {drift * 100:.2f} % over the kicks, more than "
                           f"{DRIFT_LIMIT * 100:g} %")
    isf = sensitivity(schedule, edges, rises, measured)
    isf.drift = drift
    if not isf.linearity <= LINEARITY_LIMIT:
        raise MeasureError(f"the double kick is off the single kicks by {isf.linearity * 100:.0f} % of the "
                           f"largest sensitivity, so the kicks are not small")
    log(f"jitter: ring at {isf.hertz / 1e6:.1f} MHz, sensitivity rms {isf.rms() * 1e-15:.4f} and dc "
        f"{isf.dc() * 1e-15:+.4f} rad/fC, double kick off by {isf.linearity * 100:.1f} %")

    # RING NOISE OVER THE CYCLE
    states = cycle_states(wave, clean, measured)
    devices = ring_devices(netlist_text)
    reached = reach(devices)
    used = {name: devices[name] for name in reached}
    # The states are split between the workers, because this run waits for the kicked ring.
    runs = max(1, min(workers, 2))
    share = math.ceil(STATES / runs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=runs) as pool:
        jobs = {f"ring{part}": pool.submit(timed_run, ring_noise_deck(includes, vdd, loop, states[first:first + share],
                                                                      prescaler, used, first),
                                           folder / "ring", f"ring{part}")
                for part, first in enumerate(range(0, STATES, share))}
        costs.update({name: round(job.result()[1], 1) for name, job in jobs.items()})
    records = []
    for index in range(STATES):
        vectors = {}
        for path in sorted((folder / "ring").glob(f"state{index}_*.raw")):
            vectors.update(read_raw(path))
        if not vectors:
            raise JitterError(f"the ring noise run wrote nothing for state {index}")
        total, flicker = device_noise(vectors)
        missing = [name for name in reached if f"xvco.{name}" not in total]
        if missing:
            raise JitterError(f"state {index} has no noise from {', '.join(missing[:4])}")
        records.append({"frequency": vectors["frequency"],
                        "total": {name: total[f"xvco.{name}"] for name in reached},
                        "flicker": {name: flicker[f"xvco.{name}"] for name in reached}})
    capacitance = numpy.mean([abs(printed(folder / "ring" / f"capacitance{index}.txt", f"imag(i(vhold_{KICKED}))"))
                              for index in range(STATES)]) / (2 * math.pi * CAPACITANCE_HZ)
    charge_swing = capacitance * (numpy.max(swing[time_axis > SETTLE]) - numpy.min(swing[time_axis > SETTLE]))

    # SPECTRA
    control = read_raw(folder / "control" / "control.raw")
    control_grid, output = spectrum(control)
    if "inoise_spectrum" not in control:
        raise JitterError("the control noise has no inoise_spectrum to refer it to idac")
    gain = output / numpy.maximum(control["inoise_spectrum"], 1e-300)
    total, _ = device_noise(control)
    in_ring = {f"xvco.{name}" for name in reached}
    groups = {"dac_bias": 0.0, "ring_mirrors": 0.0}
    for device, density in total.items():
        if device.startswith("xdac.") or device.startswith("xbias."):
            groups["dac_bias"] = groups["dac_bias"] + (density / gain) ** 2
        elif device.startswith("xvco.") and device not in in_ring:
            groups["ring_mirrors"] = groups["ring_mirrors"] + (density / gain) ** 2
    for group, current in groups.items():
        if isinstance(current, float):
            raise JitterError(f"the control noise holds no device of the {group} group")

    def ring_referred(grid):
        """Free-running phase density of every source at the ring and its control."""
        free = ring_spectra(grid, isf, records, reached, isf.hertz)
        for group, current in groups.items():
            free[group] = free.get(group, 0) + loop.kdac ** 2 * log_interpolate(grid, control_grid, current) / grid ** 2
        free["quantisation"] = quantisation_density(grid, loop.quantisation_lsb_hz)
        return free

    frequencies = frequency_grid()
    free = ring_referred(frequencies)

    pump = read_raw(folder / "pump" / "pump.raw")
    grid, _ = spectrum(pump)
    total, flicker = device_noise(pump)
    duty = (loop.te0 + loop.tr) / equations.TREF
    resistor = sum(total[name] ** 2 for name in total if name.startswith("xcp.xrp"))
    if isinstance(resistor, int):
        raise JitterError("the pump noise holds no contribution of Rp (xcp.xrp)")
    switched_white = sum(total[name] ** 2 - flicker[name] ** 2 for name in total if not name.startswith("xcp.xrp"))
    switched_flicker = sum(flicker[name] ** 2 for name in total if not name.startswith("xcp.xrp"))
    pump_current = (log_interpolate(frequencies, grid, resistor) + duty * log_interpolate(frequencies, grid, numpy.maximum(switched_white, 1e-300))
                    + duty ** 2 * log_interpolate(frequencies, grid, numpy.maximum(switched_flicker, 1e-300)))
    timing = {"pump_rp": pump_current * (equations.TREF / loop.icp) ** 2}

    detector_density = numpy.zeros_like(frequencies)
    edges_ps = {}
    for name in DETECTOR_EDGES:
        run = folder / f"edge_{name}"
        vectors = read_raw(run / "edge0.raw")
        grid, density = spectrum(vectors)
        current = abs(printed(run / "current0.txt", "i(ve0edge)"))
        edge_capacitance = abs(printed(run / "capacitance_edge0.txt", "imag(i(ve0edge))")) / (2 * math.pi * CAPACITANCE_HZ)
        if current <= 0 or edge_capacitance <= 0:
            raise JitterError(f"edge {name} has current {current:g} A and capacitance {edge_capacitance:g} F")
        density_edge, sigma = edge_density(frequencies, grid, density, current, edge_capacitance, vdd)
        share = 1.0 if name in REFBUF_EDGES else RESET_SHARE
        detector_density += share * density_edge
        edges_ps[name] = sigma * 1e12
    timing["refbuf_detector"] = detector_density

    # LOOP SHAPING
    carrier = loop.ratio * equations.REFERENCE_HZ
    sigma = 2e-12
    shaped = {}
    for _ in range(8):
        ring_gain = ring_transfer(frequencies, loop, sigma)
        reference_gain = reference_transfer(frequencies, loop, sigma)
        shaped = {name: density * ring_gain for name, density in free.items()}
        shaped.update({name: (2 * math.pi * carrier) ** 2 * density * reference_gain
                       for name, density in timing.items()})
        error = sum(density * ring_gain / (2 * math.pi * carrier) ** 2 for density in free.values()) + \
            sum(density * ring_gain for density in timing.values())
        sigma = max(math.sqrt(integrate(frequencies, error, frequencies[0], frequencies[-1])),
                    equations.SIGMA_FLOOR)
    sources = {name: jitter(frequencies, shaped[name], carrier) * 1e12 for name in SOURCES}
    total_ps = math.sqrt(sum(value ** 2 for value in sources.values()))

    # PER-CYCLE AMPLITUDES FOR THE SEEDED RUN
    # The ring's noise splits into white frequency noise, a random walk of phase from cycle to cycle, and
    # flicker frequency noise, which the seeded run must shape as 1/f itself.
    ring_free = sum(density for name, density in free.items() if name != "quantisation")
    white_fm = float(ring_free[-1] * frequencies[-1] ** 2)
    ring_cycle = math.sqrt(2 * math.pi ** 2 * white_fm * equations.TREF) / (2 * math.pi * carrier)
    ring_flicker = max(float(log_interpolate([LOW_HZ], frequencies, ring_free * frequencies ** 2)[0]) - white_fm, 0.0)
    reference_white = sum(log_interpolate([1e6], frequencies, density)[0] for density in timing.values())
    reference_cycle = math.sqrt(reference_white * equations.REFERENCE_HZ / 2)

    result = Budget(loop=asdict(loop), sources_ps=sources, total_ps=total_ps,
                    isf={"phases": isf.phases, "rad_per_fc": [value * 1e-15 for value in isf.values],
                         "hertz": isf.hertz, "rms_rad_per_fc": isf.rms() * 1e-15, "dc_rad_per_fc": isf.dc() * 1e-15,
                         "gamma_rms": isf.rms() * charge_swing, "gamma_dc": isf.dc() * charge_swing,
                         "qmax_fc": charge_swing * 1e15, "linearity": isf.linearity, "drift": isf.drift},
                    sigma_ps=sigma * 1e12, reference_cycle_ps=reference_cycle * 1e12, ring_cycle_ps=ring_cycle * 1e12,
                    ring_flicker_hz2=ring_flicker,
                    costs=costs, edges_ps=edges_ps)
    write_phase_noise(folder / PHASE_NOISE, frequencies, {name: shaped[name] for name in SOURCES})
    (folder / "budget.json").write_text(json.dumps(asdict(result), indent=1, default=float))
    return result


# PHASE NOISE FILE
# One row a frequency: the offset in Hz, then each source's one-sided phase density after the loop in rad^2/Hz.
PHASE_NOISE = "phase_noise.txt"


def write_phase_noise(path, frequencies, densities):
    missing = [name for name in SOURCES if name not in densities]
    if missing:
        raise JitterError(f"no phase noise for {', '.join(missing)}")
    numpy.savetxt(path, numpy.column_stack([frequencies] + [densities[name] for name in SOURCES]),
                  header="hertz " + " ".join(f"{name}_rad2_per_hz" for name in SOURCES))


def read_phase_noise(path):
    """(frequencies, {source: density}) from a budget's phase noise file, with every source of SOURCES."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path} is missing; run the model bench first")
    lines = path.read_text().splitlines()
    expected = ["hertz"] + [f"{name}_rad2_per_hz" for name in SOURCES]
    if not lines or lines[0].lstrip("# ").split() != expected:
        raise JitterError(f"{path} does not start with the columns {' '.join(expected)}")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise JitterError(f"{path} holds a row that is not numbers: {failure}") from None
    if table.shape[1] != len(expected) or table.shape[0] < 2:
        raise JitterError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, at least two rows of "
                          f"{len(expected)} expected")
    if not numpy.all(numpy.isfinite(table)):
        raise JitterError(f"{path} holds a value that is not a finite number")
    frequencies = table[:, 0]
    if frequencies[0] <= 0 or numpy.any(numpy.diff(frequencies) <= 0):
        raise JitterError(f"the frequencies of {path} are not positive and rising")
    if numpy.any(table[:, 1:] < 0):
        raise JitterError(f"{path} holds a negative density")
    return frequencies, {name: table[:, column] for column, name in enumerate(SOURCES, start=1)}


def seeded_noise(result):
    """Noise amplitudes for the seeded-noise run of the model.

    reference_s   rms white timing noise at the detector's input, one value a reference edge (s)
    ring_s        rms phase step of the free-running ring over one reference period from its white
                  frequency noise, as output time (s)
    ring_flicker  the ring's flicker frequency noise at 10 kHz (Hz^2/Hz), to be shaped as 1/f
    """
    return {"reference_s": result.reference_cycle_ps * 1e-12, "ring_s": result.ring_cycle_ps * 1e-12,
            "ring_flicker_hz2_per_hz_at_10khz": result.ring_flicker_hz2}


def figures(result):
    """Figures for the model bench; every one is an estimate."""
    lines = {"jitter_budget_ps": result.total_ps}
    lines.update({f"jitter_{name}_ps": value for name, value in result.sources_ps.items()})
    lines["isf_rms"] = result.isf["gamma_rms"]
    lines["isf_dc"] = result.isf["gamma_dc"]
    lines["dac_lsb_mhz"] = result.loop["lsb_hz"] / 1e6
    return lines
