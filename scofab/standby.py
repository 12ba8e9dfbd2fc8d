"""Standby and wake of the ring, DAC and bias as scofab_pll wires them, and the figures from the waveform."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from scofab import loop, vco
from scofab.measure import MeasureError, charge, crossings

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "scofab_pll.spice"

BLOCKS = ("bias", "dac", "vco", "outbuf", "prescaler", "counter")
STANDBY_SUPPLIES = ("bias", "dac", "vco")
CODE = 512
RATIO = 13  # has a swallow count, so the modulus control is exercised after the reset

# Band whose code-512 frequency lies nearest 1 GHz at the corner, and that frequency, from the vco bench at tt
# and its development runs at ss and ff. The frequency sizes the time step only, and every run checks its own.
GUESSES = {"tt": (2, 926e6), "ss": (0, 1050e6), "ff": (3, 960e6)}

STEPS_PER_CYCLE = 50
STEP_MARGIN = 1.1
SOURCE_OHMS = 1000
EDGE = 50e-12

# TIMELINE
# The settled window after the wake starts 40 ns after en rises, the restart limit, so that a ring that has not
# settled by the end of the run reads as a restart of the whole 52 ns and misses the row.
SLEEP = 32e-9  # en falls
WAKE = 47e-9  # en rises
STOP = WAKE + 52e-9
BEFORE = (20e-9, SLEEP)
STANDBY_WINDOW = (SLEEP + 9e-9, WAKE)
AFTER = (WAKE + 40e-9, STOP)

SETTLED = 0.003  # of the period, for the windows before and after
RESTARTED = 0.01  # of the settled period
CURRENT_SETTLED = 0.02  # between the halves of the standby window
STOP_ROOM = 3e-9  # after en falls, for the last edge of the stopping ring and the prescaler's reset

START = ".ic v(xvco.a1)=0 v(xvco.b1)={vdd}"


class StandbyError(MeasureError):
    pass


@dataclass
class Result:
    before_hz: float
    after_hz: float | None  # None when the ring has not settled by the end of the run
    running_a: float
    standby_a: float | None  # None when the standby current has not settled in its window
    restart_s: float
    wake_s: float
    standby_divider_edges: int
    standby_fb_edges: int
    standby_halves: tuple
    counts: list  # ring edges in each whole fb period after the wake, none when the ring came back too late

    @property
    def restarted(self):
        return self.after_hz is not None

    @property
    def shift(self):
        return self.after_hz / self.before_hz - 1

    @property
    def count_error(self):
        return max(abs(count - RATIO) for count in self.counts)

    def figures(self):
        figures = {"running_ua": self.running_a * 1e6, "restart_ns": self.restart_s * 1e9,
                   "before_mhz": self.before_hz / 1e6, "standby_divider_edges": self.standby_divider_edges,
                   "standby_fb_edges": self.standby_fb_edges}
        # A current still moving, or a ring that has not come back, has no settled figure, so its rows get none.
        if self.standby_a is not None:
            figures["standby_ua"] = self.standby_a * 1e6
        if self.restarted:
            figures.update({"after_mhz": self.after_hz / 1e6, "wake_shift_pct": self.shift * 100})
        if self.restarted and self.counts:
            figures.update({"wake_count_first": self.counts[0], "wake_count_error": self.count_error})
        return figures


# CUT FROM THE TOP

def cut(text, blocks=BLOCKS):
    """Instances of the named blocks in scofab_pll and the wire loads on their nets, each block on its own supply.

    vss becomes ground and vdd becomes vdd_BLOCK, so a pin that the top ties to the supply follows the block's
    own supply.
    """
    text = re.sub(r"\n\+", " ", text)
    found = re.search(r"^\.subckt\s+scofab_pll\b.*?$(.*?)^\.ends\b", text, re.I | re.M | re.S)
    if not found:
        raise StandbyError("the top holds no .subckt scofab_pll ... .ends")
    body = [line.split() for line in found.group(1).split("\n") if line.strip() and not line.startswith("*")]

    kept, nets = [], set()
    for block in blocks:
        words = [line for line in body if line[0].lower() == f"x{block}" and line[-1].lower() == f"scofab_{block}"]
        if len(words) != 1:
            raise StandbyError(f"the top has {len(words)} instances x{block} of scofab_{block}, not one")
        nodes = [{"vdd": f"vdd_{block}", "vss": "0"}.get(node, node) for node in words[0][1:-1]]
        nets.update(nodes)
        kept.append(" ".join([words[0][0], *nodes, words[0][-1]]))

    loads = []
    for line in body:
        if line[0].lower().startswith("cw_") and line[1] in nets:
            loads.append(" ".join([line[0], line[1], "0" if line[2] == "vss" else line[2], *line[3:]]))
    return kept, loads


def enable_ties(kept):
    """The nodes on the bias's and the ring's enable pins."""
    ties = {}
    for line in kept:
        words = line.split()
        if words[-1] == "scofab_bias":
            ties["bias"] = words[3]
        elif words[-1] == "scofab_vco":
            ties["vco"] = words[7]
    return ties


# DECK

def pins(band, code):
    therm, binary = vco.dac_pins(code)
    levels = {f"therm{index}": level for index, level in enumerate(therm)}
    levels.update({f"bin{bit}": level for bit, level in enumerate(binary)})
    levels.update({f"band{bit}": level for bit, level in enumerate(vco.band_pins(band))})
    program, swallow = loop.ratio_pins(RATIO)
    levels.update({f"p{bit}": level for bit, level in enumerate(program)})
    levels["s"] = bool(swallow)
    return levels


def step_for(hertz):
    return 1 / (STEPS_PER_CYCLE * STEP_MARGIN * hertz)


def deck(includes, band, step, top_text=None, code=CODE):
    kept, loads = cut(top_text if top_text is not None else TOP.read_text())
    logic = {True: "{vdd}", False: "0"}
    supplies = [f"vsupply_{block} vdd_{block} 0 {{vdd}}" for block in BLOCKS]
    enable = f"pwl(0 {{vdd}} {SLEEP:.6g} {{vdd}} {SLEEP + EDGE:.6g} 0 {WAKE:.6g} 0 {WAKE + EDGE:.6g} {{vdd}})"
    reset = f"pwl(0 0 {SLEEP:.6g} 0 {SLEEP + EDGE:.6g} {{vdd}} {WAKE:.6g} {{vdd}} {WAKE + EDGE:.6g} 0)"
    lines = [f"* standby and wake, band {band}, code {code}",
             includes,
             ".option method=trap klu bypass=0",
             "",
             "* SUPPLIES",
             *supplies,
             "",
             "* STANDBY",
             "* The divider's reset moves with en, as the sequencer registers both from one state.",
             f"venable enable_source 0 {enable}",
             f"renable enable_source en {SOURCE_OHMS}",
             f"vreset reset_source 0 {reset}",
             f"rreset reset_source rst {SOURCE_OHMS}",
             f"rsettle 0 settle {SOURCE_OHMS}",
             "",
             "* CODE, BAND AND RATIO",
             *[f"v{net} {net}_source 0 {logic[level]}\nr{net} {net}_source {net} {SOURCE_OHMS}"
               for net, level in pins(band, code).items()],
             "",
             "* PUMP OFF",
             "vprop vprop vcm 0",
             "",
             "* BLOCKS FROM SCOFAB_PLL",
             *kept,
             *loads,
             "",
             "* SPINE",
             f"cspine_near clk_out 0 {loop.SPINE_NEAR:g}",
             f"rspine clk_out clk_spine {loop.SPINE_OHMS}",
             f"cspine_far clk_spine 0 {loop.SPINE_FAR:g}",
             "",
             "* START",
             START,
             f".tran {step:.4g} {STOP:.6g} 0 {step:.4g}",
             ".control",
             "run",
             "rusage traniter tranpoints time",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata wave.txt v(clk_spine) v(en) v(prescaled) v(ring) v(fb) "
             + " ".join(f"i(vsupply_{block})" for block in BLOCKS),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# WAVEFORM

def settled(edges, label):
    """Frequency over the edges, which must hold every period within SETTLED of the mean."""
    if edges.size < 9:
        raise StandbyError(f"only {edges.size} rising edges {label}; the ring did not run")
    hertz = (edges.size - 1) / (edges[-1] - edges[0])
    worst = numpy.abs(numpy.diff(edges) * hertz - 1).max()
    if worst > SETTLED:
        raise StandbyError(f"ring not settled {label}: one period is {worst * 100:.2f} % off the mean")
    return hertz


def whole_counts(ring, fb, wake):
    """Ring edges in each whole fb period after the wake, an fb edge closing the period it ends."""
    ring, fb = numpy.asarray(ring, float), numpy.asarray(fb, float)
    fb = fb[fb > wake]
    return [int(numpy.count_nonzero((ring > start) & (ring <= stop))) for start, stop in zip(fb[:-1], fb[1:])]


def restart_time(edges, wake, hertz, tolerance=RESTARTED):
    """Time from wake to the start of the first period from which every period lies within tolerance of 1 / hertz."""
    if not hertz > 0:
        raise StandbyError(f"settled frequency {hertz!r} is not positive")
    edges = numpy.asarray(edges, float)
    edges = edges[edges > wake]
    if edges.size < 3:
        raise StandbyError(f"only {edges.size} rising edges after the wake at {wake * 1e9:.2f} ns; the ring did not restart")
    off = numpy.nonzero(numpy.abs(numpy.diff(edges) * hertz - 1) > tolerance)[0]
    if off.size and off[-1] == edges.size - 2:
        raise StandbyError("the last period of the run lies outside the tolerance; the ring has not settled")
    return float(edges[off[-1] + 1] - wake) if off.size else float(edges[0] - wake)


def mean_current(time, current, start, stop):
    return -charge(time, current, start, stop) / (stop - start)


def read(wave, vdd):
    """Frequencies, currents and restart time of one standby run's waveform."""
    columns = ["time", "v(clk_spine)", "v(en)", "v(prescaled)", "v(ring)", "v(fb)"] + \
        [f"i(vsupply_{block})" for block in BLOCKS]
    for column in columns:
        if column not in wave:
            raise StandbyError(f"the waveform has no column {column}")
        if not numpy.all(numpy.isfinite(wave[column])):
            raise StandbyError(f"the waveform's {column} holds a value that is not a finite number")
    time = wave["time"]
    if time[-1] < AFTER[1] * 0.999:
        raise StandbyError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the window after the wake ends")

    falls = crossings(time, wave["v(en)"], vdd / 2, "fall")
    rises = crossings(time, wave["v(en)"], vdd / 2, "rise")
    if falls.size != 1 or rises.size != 1 or not falls[0] < rises[0]:
        raise StandbyError(f"en must fall once and then rise once, not {falls.size} falls and {rises.size} rises")
    sleep, wake = float(falls[0]), float(rises[0])

    edges = crossings(time, wave["v(clk_spine)"], vdd / 2, "rise")
    before_hz = settled(edges[(edges >= BEFORE[0]) & (edges <= sleep)], "before standby")
    if edges[(edges > sleep + STOP_ROOM) & (edges < wake)].size:
        raise StandbyError("the ring kept running after en fell")

    # RESTART
    # A ring with no settled window at the end has not restarted, and the restart reads as the whole window.
    try:
        after_hz = settled(edges[(edges >= AFTER[0]) & (edges <= AFTER[1])], "after the wake")
    except StandbyError:
        after_hz = None
    if after_hz is None:
        restart = AFTER[1] - wake
    else:
        restart = restart_time(edges[edges <= AFTER[1]], wake, after_hz)

    # COUNT AFTER THE WAKE
    ring = crossings(time, wave["v(ring)"], vdd / 2, "rise")
    fb = crossings(time, wave["v(fb)"], vdd / 2, "rise")
    counts = whole_counts(ring, fb[fb <= AFTER[1]], wake)
    woken = ring[(ring > wake) & (ring <= AFTER[1])]
    if after_hz is not None and not counts and woken.size > 2 * RATIO + 1:
        raise StandbyError(f"{woken.size} ring edges after the wake, but no whole fb period")

    supplies = [wave[f"i(vsupply_{block})"] for block in STANDBY_SUPPLIES]
    start, stop = STANDBY_WINDOW
    if not sleep < start:
        raise StandbyError("en fell inside the standby current's window")
    middle = (start + stop) / 2
    halves = tuple(sum(mean_current(time, current, a, b) for current in supplies)
                   for a, b in ((start, middle), (middle, stop)))
    standby = sum(halves) / 2
    if not standby > 0:
        raise StandbyError(f"standby current {standby * 1e6:.3f} uA is not positive")
    if abs(halves[1] - halves[0]) > CURRENT_SETTLED * standby:
        standby = None
    first, last = edges[(edges >= BEFORE[0]) & (edges <= sleep)][[0, -1]]
    running = sum(mean_current(time, current, first, last) for current in supplies)

    asleep = (sleep + STOP_ROOM, wake)
    divider = crossings(time, wave["v(prescaled)"], vdd / 2, "both")
    held = int(numpy.count_nonzero((divider > asleep[0]) & (divider < asleep[1])))
    fb_any = crossings(time, wave["v(fb)"], vdd / 2, "both")
    fb_held = int(numpy.count_nonzero((fb_any > asleep[0]) & (fb_any < asleep[1])))
    return Result(before_hz, after_hz, running, standby, restart, wake, held, fb_held, halves, counts)


def check_steps(result, step):
    """The run must hold STEPS_PER_CYCLE steps in the fastest settled period."""
    fastest = max(result.before_hz, result.after_hz or 0)
    if step * fastest * STEPS_PER_CYCLE > 1.0001:
        raise StandbyError(f"{1 / (step * fastest):.1f} steps a cycle at {fastest / 1e6:.1f} MHz, "
                           f"fewer than {STEPS_PER_CYCLE}")
