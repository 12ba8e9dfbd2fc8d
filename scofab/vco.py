import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from scofab import spice
from scofab.measure import MeasureError, charge, crossings

BANDS = tuple(range(8))
CODES = (0, 256, 512, 768, 1023)
MIDDLE = (256, 768)
KVP_POINT = (3, 512)
KVP_STEP = 0.05

STEPS_PER_CYCLE = 50
STEP_MARGIN = 1.1
SOURCE_OHMS = 1000
EDGE = 50e-12
SETTLE = 20e-9  # from the start of a run
STEP_SETTLE = 10e-9  # after a code or band step
CYCLES = 10
KVP_SETTLE = 20e-9  # after a vprop step
KVP_CYCLES = 24
EXTRA_WAITS = 3  # for a window after a step that has not settled
MIN_CYCLES = 8
SHORT_RUNS = 3
SHORT_SCALE = 0.6
SETTLED = 0.003

# HELD CODE OVER TEMPERATURE
TEMPERATURES = (-40.0, 125.0)
INWARD = 20.0

SPINE_NEAR = 0.25e-12
SPINE_OHMS = 100
SPINE_FAR = 0.25e-12
PRESCALER_OUT_LOAD = 5e-15
DAC_WIRE = 100e-15  # the DAC's 60 fF wire load and about 40 fF of its output drains

SUPPLIES = ("vco", "dac", "buf", "bias", "pre")

# SUPPLY PUSHING
PUSH_HZ = 1e9  # N = 20
PUSH_CODE = 512
PUSH_STEP = 0.02

# The operating point is the balanced state, which a noiseless run never leaves, so one stage starts unbalanced.
START = ".ic v(xvco.a1)=0 v(xvco.b1)={vdd}"

# Rough tuning curve for the step and window lengths only; every run checks its real steps per cycle.
GUESS_HZ = 1.32e9  # band 0, code 512
GUESS_BAND_STEP = 0.167
GUESS_SPAN = 0.46  # over the codes, of the code-512 frequency
GUESS_KVP = 0.8  # the gain rises towards the top of vprop's range


class TuningError(ValueError):
    pass


class ShortWindow(MeasureError):
    """A window sized from a guess that was too fast holds too few cycles of a ring that runs."""


class Unsettled(MeasureError):
    def __init__(self, message, index=None):
        super().__init__(message)
        self.index = index


@dataclass
class Window:
    band: int
    code: int
    offset: float
    begin: float  # setting applied
    start: float  # measuring starts
    stop: float

    @property
    def kvp(self):
        return (self.band, self.code) == KVP_POINT and self.offset != 0


@dataclass
class Point:
    band: int
    code: int
    offset: float
    frequency: float
    duty: float
    currents: dict = field(default_factory=dict)
    vdd: float = 0.0
    settle: float = SETTLE
    drift: float = 0.0
    cycles: int = 0
    settled_after: float = 0.0  # from the setting to the last cycle outside SETTLED
    halves: tuple = (0.0, 0.0)  # frequency of the early and late half of the window

    def power(self, *supplies):
        return self.vdd * sum(self.currents[name] for name in supplies)


# CODES AND LEVELS

def dac_pins(code):
    """DAC input levels for a code: 32 per thermometer line high plus the binary remainder."""
    if not 0 <= code <= 1023 or int(code) != code:
        raise TuningError(f"{code} is not a DAC code from 0 to 1023")
    lines = code // 32
    therm = [index < lines for index in range(31)]
    binary = [bool(code >> bit & 1) for bit in range(5)]
    return therm, binary


def band_pins(band):
    if band not in BANDS:
        raise TuningError(f"band {band} is outside 0 to 7")
    return [bool(band >> bit & 1) for bit in range(3)]


def has_cell(netlist_text, cell):
    return re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", netlist_text, re.I | re.M) is not None


def gain(minus, plus, step):
    """Slope from two points taken at -step and +step."""
    if step <= 0:
        raise TuningError(f"step {step} must be positive")
    return (plus - minus) / (2 * step)


# DECK

def guess_frequency(band, code, offset, scale=1.0):
    return (scale * GUESS_HZ / (1 + GUESS_BAND_STEP) ** band * (1 + GUESS_SPAN * (code / 1023 - 0.5))
            * (1 + GUESS_KVP * offset))


def guess_scale(points):
    """Largest ratio of measured to guessed frequency over the points, to size later runs of the same corner."""
    if not points:
        raise TuningError("no points to scale the guess from")
    return max(point.frequency / guess_frequency(point.band, point.code, point.offset) for point in points)


def plan(settings, settle=SETTLE, step_settle=STEP_SETTLE, cycles=CYCLES, extra=None, scale=1.0):
    """Windows for (band, code, offset) settings held one after another, sized from the rough tuning curve.

    A vprop step gets KVP_SETTLE and KVP_CYCLES. extra maps a window's index to a count of extra waits,
    each one more step_settle (or KVP_SETTLE) before that window's measuring starts.
    """
    if not settings:
        raise TuningError("no settings to run")
    extra = extra or {}
    windows, now = [], 0.0
    for index, (band, code, offset) in enumerate(settings):
        dac_pins(code)
        band_pins(band)
        moved = index > 0 and offset != settings[index - 1][2]
        step_wait, count = (KVP_SETTLE, KVP_CYCLES) if moved else (step_settle, cycles)
        wait = settle if index == 0 else step_wait * (1 + extra.get(index, 0))
        length = count / guess_frequency(band, code, offset, scale)
        windows.append(Window(band, code, offset, now, now + wait, now + wait + length))
        now += wait + length
    return windows


def stepped(levels, windows):
    """A source value that takes each window's level at its start, with EDGE-long ramps."""
    if all(level == levels[0] for level in levels):
        return str(levels[0])
    points = [f"0 {levels[0]}"]
    for previous, level, window in zip(levels, levels[1:], windows[1:]):
        if level != previous:
            points.append(f"{window.begin:.6g} {previous} {window.begin + EDGE:.6g} {level}")
    return "pwl(" + " ".join(points) + ")"


def control_lines(windows):
    logic = {True: "{vdd}", False: "0"}
    lines = {f"band{bit}": [logic[band_pins(window.band)[bit]] for window in windows] for bit in range(3)}
    text = []
    for net, levels in lines.items():
        text += [f"v{net} {net}_source 0 {stepped(levels, windows)}",
                 f"r{net} {net}_source {net} {SOURCE_OHMS}"]
    return text


def dac_deck(codes, includes, vdd, temperature=None):
    """Operating points of the bias and the transistor DAC sourcing into the running ring's idac input, a code
    at a time."""
    inputs = [f"therm{index}" for index in range(31)] + [f"bin{bit}" for bit in range(5)]
    lines = [f"* DAC into the ring at codes {', '.join(map(str, codes))}", includes]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += [".option klu bypass=0",
              "",
              "* SUPPLIES",
              "vsupply vdd 0 {vdd}",
              "vsupply_dac vdd_dac 0 {vdd}",
              "",
              "* BIAS, DAC AND RING",
              *[f"v{net} {net} 0 0" for net in inputs],
              "xbias vdd 0 vdd 0 vbn vbp vbcn vbcp vbt vcm scofab_bias",
              f"xdac {' '.join(inputs)} vbt vbcp 0 idac_dac vdd_dac 0 scofab_dac",
              "vsense idac_dac idac 0",
              "vprop vprop vcm 0",
              "xvco idac vprop vcm 0 0 0 vdd vbn vbp out outb vdd 0 scofab_vco",
              "",
              ".control"]
    for code in codes:
        therm, binary = dac_pins(code)
        levels = dict(zip(inputs, therm + binary))
        lines += [f"alter v{net} dc = {vdd if high else 0:g}" for net, high in levels.items()]
        lines += ["op", f"echo dac code {code}", "print i(vsense) i(vsupply_dac)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_dac(text, codes):
    """{code: (output amps, supply amps)} from the log of dac_deck(); both positive."""
    found = {}
    blocks = re.split(r"^dac code (\d+)\s*$", text, flags=re.M)
    for code, block in zip(blocks[1::2], blocks[2::2]):
        values = spice.measures(block, ["i(vsense)", "i(vsupply_dac)"])
        found[int(code)] = (values["i(vsense)"], -values["i(vsupply_dac)"])
    missing = [code for code in codes if code not in found]
    if missing:
        raise MeasureError(f"the DAC run gives no current at codes {missing}")
    for code, (out, supply) in found.items():
        if not 0 < out < supply:
            raise MeasureError(f"the DAC gives {out * 1e6:.2f} uA out of {supply * 1e6:.2f} uA drawn at code {code}")
    return {code: found[code] for code in codes}


def at_supply(deck_text, supply):
    """The deck with every supply at supply volts in place of the corner's vdd parameter; None keeps it."""
    if supply is None:
        return deck_text
    if not 0 < supply < 2.5:
        raise TuningError(f"supply {supply!r} V is outside 0 to 2.5 V")
    return deck_text.replace("{vdd}", f"{supply:.6g}")


def dac_drive(codes, folder, includes, vdd, temperature=None, supply=None):
    """The transistor DAC's output and supply current at each code, with its output in the ring's own input."""
    codes = sorted(set(codes))
    vdd = supply if supply is not None else vdd
    text = spice.run(at_supply(dac_deck(codes, includes, vdd, temperature), supply), folder, "dac")
    if temperature is not None:
        check_temperature(text, temperature, "dac")
    return read_dac(text, codes)


def drive_lines(windows, drive):
    """Current sources that take the DAC's place: its output into idac and the rest of its supply current."""
    outputs = [f"{drive[window.code][0]:.6e}" for window in windows]
    rests = [f"{drive[window.code][1] - drive[window.code][0]:.6e}" for window in windows]
    return [f"idac_out vdd_dac idac {stepped(outputs, windows)}",
            f"idac_rest vdd_dac 0 {stepped(rests, windows)}",
            f"cdac_out idac 0 {DAC_WIRE:g}"]


def deck(windows, includes, step, drive, prescaler=True, temperature=None):
    missing = sorted({window.code for window in windows} - set(drive))
    if missing:
        raise TuningError(f"no DAC current for codes {missing}")
    offsets = [f"{window.offset:g}" for window in windows]
    first = windows[0]
    lines = [f"* ring from band {first.band}, code {first.code}, vprop - vcm = {first.offset * 1e3:g} mV, "
             f"{len(windows)} settings",
             includes]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    # Device bypass stays off: at ff it let the operating point settle on stale device currents,
    # and the ring then started from a state the bias leaves only after about 40 ns.
    lines += [".option method=trap klu bypass=0",
              "",
              "* SUPPLIES",
              *[f"vsupply_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES],
              "",
              "* ENABLE",
              "venable enable_source 0 {vdd}",
              f"renable enable_source en {SOURCE_OHMS}",
              "",
              "* BAND LINES",
              *control_lines(windows),
              "",
              "* BIAS AND DAC CURRENT",
              "xbias vdd_bias 0 vdd_bias 0 vbn vbp vbcn vbcp vbt vcm scofab_bias",
              *drive_lines(windows, drive),
              "",
              "* RING",
              f"vprop vprop vcm {stepped(offsets, windows)}",
              "xvco idac vprop vcm band0 band1 band2 en vbn vbp out outb vdd_vco 0 scofab_vco",
              "",
              "* OUTPUT BUFFER AND SPINE",
              "xbuf out clk_root vdd_buf 0 scofab_outbuf",
              f"cspine_near clk_root 0 {SPINE_NEAR:g}",
              f"rspine clk_root clk_spine {SPINE_OHMS}",
              f"cspine_far clk_spine 0 {SPINE_FAR:g}"]
    if prescaler:
        lines += ["",
                  "* PRESCALER LOAD",
                  "xprescaler out 0 prescaler_out 0 vdd_pre 0 scofab_prescaler",
                  f"cprescaler prescaler_out 0 {PRESCALER_OUT_LOAD:g}"]
    stop = windows[-1].stop + 4 * step
    lines += ["",
              "* START",
              START,
              f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata wave.txt v(clk_spine) " + " ".join(f"i(vsupply_{name})" for name in SUPPLIES),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# WAVEFORMS

def duty(time, signal, level):
    """Mean high time over whole periods, as a fraction, from the first rising crossing on."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising edges, too few to take a duty cycle")
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges between rising edges at {start:g} and {end:g} s")
        highs.append((inside[0] - start) / (end - start))
    return float(numpy.mean(highs))


def drift(edges):
    """Frequency of the late half of the edges over that of the early half, less one."""
    middle = edges.size // 2
    early = middle / (edges[middle] - edges[0])
    late = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    return late / early - 1, early, late


def settled_frequency(time, signal, level, start, stop=None):
    """Frequency from start to stop, checked against the drift between the two halves of the window."""
    keep = (time >= start) & (time <= (stop if stop is not None else time[-1]))
    edges = crossings(time[keep], signal[keep], level, "rise")
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges from {start:g} s; the ring did not run")
    if edges.size < MIN_CYCLES + 1:
        raise ShortWindow(f"only {edges.size} rising edges from {start:g} s, {MIN_CYCLES + 1} needed")
    moved, early, late = drift(edges)
    if abs(moved) > SETTLED:
        raise Unsettled(f"frequency still moving: {early / 1e6:.2f} then {late / 1e6:.2f} MHz")
    hertz = (edges.size - 1) / (edges[-1] - edges[0])
    worst = numpy.abs(numpy.diff(edges) * hertz - 1).max()
    if worst > SETTLED:
        raise Unsettled(f"frequency still moving: one cycle is {worst * 100:.2f} % off the window's mean")
    return hertz, edges


def settling_time(time, signal, level, begin, hertz, stop=None):
    """Time from begin to the end of the last cycle whose period lies more than SETTLED off 1 / hertz.

    The cycle that holds begin counts, so a step never reads as settled before the first whole cycle after it.
    """
    if not hertz > 0:
        raise MeasureError(f"settled frequency {hertz!r} is not positive")
    keep = (time >= begin) & (time <= (stop if stop is not None else time[-1]))
    edges = crossings(time[keep], signal[keep], level, "rise")
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} rising edges after {begin:g} s; the ring did not run")
    off = numpy.nonzero(numpy.abs(numpy.diff(edges) * hertz - 1) > SETTLED)[0]
    return float(edges[off[-1] + 1] - begin) if off.size else float(edges[0] - begin)


def read_windows(wave, windows, vdd, signal="v(clk_spine)"):
    """One Point for each window of a run's waveform; a window whose frequency still moves raises Unsettled."""
    for column in ("time", signal, *[f"i(vsupply_{name})" for name in SUPPLIES]):
        if column not in wave:
            raise MeasureError(f"the waveform has no column {column}")
        if not numpy.all(numpy.isfinite(wave[column])):
            raise MeasureError(f"the waveform's {column} holds a value that is not a finite number")
    time = wave["time"]
    if windows[-1].stop > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the last window ends at {windows[-1].stop:g} s")

    points = []
    for index, window in enumerate(windows):
        label = f"band {window.band} code {window.code} at {window.offset * 1e3:+.0f} mV"
        try:
            hertz, edges = settled_frequency(time, wave[signal], vdd / 2, window.start, window.stop)
        except Unsettled as failure:
            raise Unsettled(f"{label}: {failure}", index) from None
        except ShortWindow as failure:
            raise ShortWindow(f"{label}: {failure}") from None
        except MeasureError as failure:
            raise MeasureError(f"{label}: {failure}") from None
        keep = (time >= edges[0]) & (time <= edges[-1])
        high = duty(time[keep], wave[signal][keep], vdd / 2)
        span = edges[-1] - edges[0]
        currents = {supply: -charge(time, wave[f"i(vsupply_{supply})"], edges[0], edges[-1]) / span
                    for supply in SUPPLIES}
        moved, early, late = drift(edges)
        after = settling_time(time, wave[signal], vdd / 2, window.begin, hertz, window.stop)
        points.append(Point(window.band, window.code, window.offset, hertz, high, currents, vdd,
                            window.start - window.begin, moved, edges.size - 1, after, (early, late)))
    return points


# RUNS

def sweep(settings, folder, name, includes=None, vdd=None, temperature=None, prescaler=True, settle=SETTLE,
          scale=1.0, margin=STEP_MARGIN, drive=None, supply=None):
    """Run (band, code, offset) settings one after another in one deck, the ring started once; one Point each.

    The DAC's output and supply currents at each code come first from the transistor DAC's operating point
    into the ring, and current sources carry them in the run, because the DAC's static devices would take
    most of each time point. drive may hold them already (dac_drive() at the run's temperature), which
    saves the operating-point run when several runs share their codes.

    A window that has not settled is run again with more wait before it: the start-up window doubles its
    settle up to three times (the bias start-up varies by corner), and a window after a step gets up to
    EXTRA_WAITS extra waits. Past those bounds the run stops with Unsettled. scale multiplies the guessed
    frequencies that size the windows and the time step, and margin is the time step's headroom above them.
    supply runs every block at that supply instead of the corner's.
    """
    includes = includes or spice.signoff_includes()
    vdd = vdd if vdd is not None else spice.corner()["vdd"]
    if supply is not None:
        if drive is not None:
            raise TuningError("a run at its own supply takes the DAC's currents at that supply, not given ones")
        vdd = supply
    folder = Path(folder)
    fastest = max(guess_frequency(*setting, scale) for setting in settings)
    step = 1 / (STEPS_PER_CYCLE * margin * fastest)
    if drive is None:
        drive = dac_drive([code for _, code, _ in settings], folder / name / "dac", includes, vdd, temperature,
                          supply)
    extra, starts, shorts = {}, 0, 0
    for _ in range(4 + SHORT_RUNS + EXTRA_WAITS * len(settings)):
        windows = plan(settings, settle, extra=extra, scale=scale)
        text = spice.run(at_supply(deck(windows, includes, step, drive, prescaler, temperature), supply),
                         folder / name, name)
        if temperature is not None:
            check_temperature(text, temperature, name)
        wave = spice.read_table(folder / name / "wave.txt")
        try:
            points = read_windows(wave, windows, vdd)
        except ShortWindow as failure:
            # The ring runs slower than its guess, so every window of the run is sized again for fewer hertz.
            shorts += 1
            if shorts > SHORT_RUNS:
                raise MeasureError(f"{name}: {failure}, after {SHORT_RUNS} longer runs") from None
            scale *= SHORT_SCALE
            print(f"{name}: run again with windows for {scale:.2f} of the guessed frequencies ({failure})",
                  file=sys.stderr, flush=True)
            continue
        except Unsettled as failure:
            if failure.index == 0:
                starts += 1
                if starts > 3:
                    raise Unsettled(f"{name}: start-up not settled after {settle * 1e9:g} ns ({failure})", 0) from None
                print(f"{name}: start-up not settled after {settle * 1e9:g} ns, run again with "
                      f"{2 * settle * 1e9:g} ns ({failure})", file=sys.stderr, flush=True)
                settle *= 2
                continue
            extra[failure.index] = extra.get(failure.index, 0) + 1
            if extra[failure.index] > EXTRA_WAITS:
                raise Unsettled(f"{name}: not settled after {EXTRA_WAITS} extra waits ({failure})",
                                failure.index) from None
            print(f"{name}: run again with {extra[failure.index]} extra waits before window {failure.index} "
                  f"({failure})", file=sys.stderr, flush=True)
            continue
        write_windows(points, windows, folder / name / "windows.csv")
        fastest = max(point.frequency for point in points)
        if 1 / fastest >= STEPS_PER_CYCLE * step * 0.999:
            return points
        step = 1 / (STEPS_PER_CYCLE * 1.05 * fastest)
    raise TuningError(f"{name}: no settled run with {STEPS_PER_CYCLE} steps a cycle")


def check_temperature(text, temperature, name):
    """The ngspice log must show the analysis at the requested temperature, not the corner's own."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP\s*=\s*(\S+)", text)]
    if not found:
        raise spice.SimulationError(f"{name}: the log does not state the analysis temperature")
    if any(abs(value - temperature) > 1e-6 for value in found):
        raise spice.SimulationError(f"{name}: the analysis ran at {found} C, not {temperature:g} C")


def write_windows(points, windows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "offset_mv", "begin_ns", "start_ns", "stop_ns", "mhz", "drift_pct", "cycles",
                         "settled_ns"])
        for point, window in zip(points, windows):
            writer.writerow([point.band, point.code, f"{point.offset * 1e3:g}", f"{window.begin * 1e9:.3f}",
                             f"{window.start * 1e9:.3f}", f"{window.stop * 1e9:.3f}",
                             f"{point.frequency / 1e6:.3f}", f"{point.drift * 100:+.4f}", point.cycles,
                             f"{point.settled_after * 1e9:.2f}"])


def run_point(band, code, offset=0.0, folder=None, name=None, includes=None, vdd=None, temperature=None,
              prescaler=None, settle=SETTLE):
    """Frequency, duty cycle and supply currents of the ring at one band, DAC code and vprop - vcm.

    The deck uses the real bias, ring and output buffer, the transistor DAC's currents at the code, and the
    prescaler's clock input when the netlist holds it. Currents are positive out of each supply and averaged over whole cycles. The start-up
    time doubles from settle until the frequency holds still, and the one used is returned with the point.
    """
    folder = Path(folder) if folder else spice.work_folder()
    name = name or f"band{band}_code{code}" + (f"_{offset * 1e3:+.0f}mv" if offset else "")
    if prescaler is None:
        prescaler = has_cell(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "scofab_prescaler")
    return sweep([(band, code, offset)], folder, name, includes, vdd, temperature, prescaler, settle)[0]


# TUNING TABLE

def check_table(table):
    """A tuning table maps (band, code) to a frequency in Hz; every band and code must be there and positive."""
    if not isinstance(table, dict):
        raise TuningError("the tuning table must map (band, code) to a frequency")
    for band in BANDS:
        for code in CODES:
            if (band, code) not in table:
                raise TuningError(f"the tuning table has no frequency for band {band}, code {code}")
            value = table[(band, code)]
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise TuningError(f"band {band}, code {code} has frequency {value!r}, not a positive number")
        values = [table[(band, code)] for code in CODES]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise TuningError(f"frequency does not rise with code in band {band}")
    return table


def band_range(table, band, codes=CODES):
    values = [table[(band, code)] for code in codes]
    return min(values), max(values)


def middle_codes():
    return [code for code in CODES if MIDDLE[0] <= code <= MIDDLE[1]]


def overlap_pct(table):
    """Smallest overlap of neighbouring bands' full ranges, as % of the slower band's code-512 frequency.

    Positive means the ranges overlap, negative means a gap between them.
    """
    check_table(table)
    worst = math.inf
    for band in BANDS[:-1]:
        low_a, high_a = band_range(table, band)
        low_b, high_b = band_range(table, band + 1)
        slower = min(table[(band, 512)], table[(band + 1, 512)])
        worst = min(worst, (min(high_a, high_b) - max(low_a, low_b)) / slower * 100)
    return worst


def middle_gap(table):
    """Largest gap between neighbouring bands' middle halves in Hz; zero or less means they overlap."""
    check_table(table)
    worst = -math.inf
    for band in BANDS[:-1]:
        low_a, high_a = band_range(table, band, middle_codes())
        low_b, high_b = band_range(table, band + 1, middle_codes())
        worst = max(worst, max(low_a, low_b) - min(high_a, high_b))
    return worst


def middle_overlap(table):
    """Smallest overlap between neighbouring bands' middle halves in Hz; below zero is a gap."""
    return -middle_gap(table)


def middle_coverage(table):
    """Lowest and highest frequency reached by any middle half."""
    check_table(table)
    ranges = [band_range(table, band, middle_codes()) for band in BANDS]
    return min(low for low, _ in ranges), max(high for _, high in ranges)


def write_table(table, path):
    check_table(table)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"code_{code}_mhz" for code in CODES])
        for band in BANDS:
            writer.writerow([band] + [f"{table[(band, code)] / 1e6:.3f}" for code in CODES])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path} does not exist")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["band"] + [f"code_{code}_mhz" for code in CODES]:
        raise TuningError(f"{path} does not start with the tuning table's header")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(CODES) + 1:
            raise TuningError(f"{path} line {number} has {len(row)} fields, not {len(CODES) + 1}")
        try:
            band = int(row[0])
            values = [float(value) * 1e6 for value in row[1:]]
        except ValueError:
            raise TuningError(f"{path} line {number} holds a field that is not a number") from None
        if band not in BANDS or (band, CODES[0]) in table:
            raise TuningError(f"{path} line {number} names band {band} twice or out of range")
        for code, value in zip(CODES, values):
            table[(band, code)] = value
    return check_table(table)


# STEP RESPONSE AND GAIN

def code_steps(points):
    """Points reached by a DAC code step alone (same band and vprop as the point before, another code)."""
    return [point for before, point in zip(points, points[1:])
            if (before.band, before.offset) == (point.band, point.offset) and before.code != point.code]


def worst_settling(points):
    """Longest time from a DAC code step to the end of the last cycle outside SETTLED, over the points given."""
    steps = code_steps(points)
    if not steps:
        raise TuningError("no DAC code step among the points")
    return max(point.settled_after for point in steps)


def kvp(minus, plus, step=KVP_STEP):
    """Gain in Hz/V from the windows at -step and +step, and its spread between the early and late halves.

    The spread is the difference of the gains taken from the two halves alone, as a fraction of the gain,
    and bounds how far an unsettled window could move the figure.
    """
    whole = gain(minus.frequency, plus.frequency, step)
    early = gain(minus.halves[0], plus.halves[0], step)
    late = gain(minus.halves[1], plus.halves[1], step)
    if not whole > 0:
        raise TuningError(f"frequency does not rise with vprop ({minus.frequency:g} to {plus.frequency:g} Hz)")
    return whole, abs(late - early) / whole


# SUPPLY PUSHING

def pushing_band(table, hertz=PUSH_HZ):
    """Band whose middle half holds hertz furthest inside its ends."""
    check_table(table)
    margins = {}
    for band in BANDS:
        low, high = band_range(table, band, middle_codes())
        margins[band] = min(hertz / low - 1, high / hertz - 1)
    band = max(BANDS, key=lambda band: margins[band])
    if margins[band] < 0:
        raise TuningError(f"no band's middle half holds {hertz / 1e6:g} MHz")
    return band


def pushing(minus, plus, step=PUSH_STEP):
    """Frequency against supply in Hz/V from points at the supply less and plus step."""
    for point in (minus, plus):
        if not (math.isfinite(point.frequency) and point.frequency > 0):
            raise TuningError(f"frequency {point.frequency!r} at {point.vdd:g} V is not a positive number")
    if (minus.band, minus.code, minus.offset) != (plus.band, plus.code, plus.offset):
        raise TuningError("the pushing points differ in band, code or vprop")
    if not math.isclose(plus.vdd - minus.vdd, 2 * step, rel_tol=1e-6):
        raise TuningError(f"the pushing points lie {plus.vdd - minus.vdd:g} V apart, not {2 * step:g} V")
    return gain(minus.frequency, plus.frequency, step)


# HELD CODE

def nearest_band(table, hertz=1e9, code=512):
    """Band whose frequency at code lies nearest hertz."""
    check_table(table)
    return min(BANDS, key=lambda band: abs(table[(band, code)] - hertz))


def drift_temperatures(temperature, ends=TEMPERATURES, inward=INWARD):
    """Temperatures of the held-code runs: INWARD either way of the corner's temperature where that lies
    inside the range, then the ends of the range that are not the corner's temperature."""
    low, high = ends
    if not low <= temperature <= high:
        raise TuningError(f"corner temperature {temperature:g} C lies outside {low:g} to {high:g} C")
    near = [value for value in (temperature - inward, temperature + inward) if low <= value <= high]
    far = [value for value in ends if value != temperature]
    return near, far


def drift_figures(temperature, reference, held):
    """Held-code drift in % of the frequency at the corner's temperature.

    held maps temperature to frequency for the runs of drift_temperatures(). The inward figure is the
    larger in size of the inward points, down and up are the ends of the range (zero at the corner's own),
    and the span is the highest less the lowest frequency over every point, the corner's included.
    """
    if not reference > 0:
        raise TuningError(f"reference frequency {reference!r} is not positive")
    near, far = drift_temperatures(temperature)
    missing = [value for value in near + far if value not in held]
    if missing:
        raise TuningError(f"no held-code frequency at {', '.join(f'{value:g}' for value in missing)} C")
    for value in held.values():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TuningError(f"held-code frequency {value!r} is not a positive number")
    relative = {value: (held[value] / reference - 1) * 100 for value in near + far}
    inward = max((relative[value] for value in near), key=abs)
    low, high = TEMPERATURES
    every = [reference] + [held[value] for value in near + far]
    return {"drift_inward_pct": inward,
            "drift_down_pct": relative.get(low, 0.0),
            "drift_up_pct": relative.get(high, 0.0),
            "drift_span_pct": (max(every) - min(every)) / reference * 100}


# MIDDLE HALVES

def margin_inside(table, hertz):
    """How far hertz lies inside the middle half that holds it best, in % of the nearer end; negative when
    no middle half holds it."""
    check_table(table)
    best = -math.inf
    for band in BANDS:
        low, high = band_range(table, band, middle_codes())
        best = max(best, min(hertz / low - 1, high / hertz - 1) * 100)
    return best


def span_per_code(table):
    """Mean over the bands of (f at code 1023 - f at code 0) / f at code 512, per code."""
    check_table(table)
    spans = [(table[(band, CODES[-1])] - table[(band, CODES[0])]) / table[(band, 512)] for band in BANDS]
    return sum(spans) / len(spans) / (CODES[-1] - CODES[0])
