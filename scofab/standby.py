"""Standby and wake of the ring, DAC and bias as scofab_pll wires them, and the figures from the waveform."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from scofab import equations, loop, vco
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
DIVIDER_LAG = 10e-9  # the sequencer releases the divider on the rising edge half a reference period after the ring
STOP = WAKE + 52e-9
BEFORE = (20e-9, SLEEP)
STANDBY_WINDOW = (SLEEP + 9e-9, WAKE)
AFTER = (WAKE + 40e-9, STOP)

SETTLED = 0.003  # of the period, for the windows before and after
RESTARTED = 0.01  # of the settled period
CURRENT_SETTLED = 0.02  # between the halves of the standby window
STOP_ROOM = 3e-9  # after en falls, for the last edge of the stopping ring and the prescaler's reset

START = ".ic v(xvco.a1)=0 v(xvco.b1)={vdd}"
SPINE = ["* SPINE",
         f"cspine_near clk_out 0 {loop.SPINE_NEAR:g}",
         f"rspine clk_out clk_spine {loop.SPINE_OHMS}",
         f"cspine_far clk_spine 0 {loop.SPINE_FAR:g}"]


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
    enable = f"pwl(0 {{vdd}} {SLEEP:.6g} {{vdd}} {SLEEP + EDGE:.6g} 0 {WAKE:.6g} 0 {WAKE + EDGE:.6g} {{vdd}})"
    release = WAKE + DIVIDER_LAG
    reset = f"pwl(0 0 {SLEEP:.6g} 0 {SLEEP + EDGE:.6g} {{vdd}} {release:.6g} {{vdd}} {release + EDGE:.6g} 0)"
    return block_deck(f"* standby and wake, band {band}, code {code}", includes, band, step, enable, reset, START,
                      STOP, top_text, code)


def block_deck(title, includes, band, step, enable, reset, start, stop, top_text, code):
    kept, loads = cut(top_text if top_text is not None else TOP.read_text())
    logic = {True: "{vdd}", False: "0"}
    supplies = [f"vsupply_{block} vdd_{block} 0 {{vdd}}" for block in BLOCKS]
    lines = [title,
             includes,
             ".option method=trap klu bypass=0",
             "",
             "* SUPPLIES",
             *supplies,
             "",
             "* STANDBY",
             "* The sequencer stops the ring and resets the divider on one edge, and releases the divider half a",
             "* reference period after the ring.",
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
             *SPINE,
             "",
             *(["* START", start] if start else []),
             f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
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

def check_columns(wave, columns, owner):
    """Every column must be in the waveform and hold finite numbers only."""
    for column in columns:
        if column not in wave:
            raise StandbyError(f"{owner} has no column {column}")
        if not numpy.all(numpy.isfinite(wave[column])):
            raise StandbyError(f"{owner}'s {column} holds a value that is not a finite number")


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
    check_columns(wave, columns, "the waveform")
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


# COLD START
# The bias, DAC and ring come up from a supply ramp with settle high and en low, as the sequencer holds them
# through reset and the bias wait, and en rises and settle falls together when the wait ends. A slow ramp
# checks that the start-up fires while the supply creeps past the thresholds, and a fast one that the
# filter capacitors on vdd and on vss both charge from the diodes within the wait.
SEQUENCER = ROOT / "rtl" / "scofab_seq.sv"
RAMPS = {"slow": 100e-6, "fast": 1e-6}
START_TOLERANCE = 0.005
START_STEP_MAX = 25e-9  # while the ring is held
START_TRTOL = 1
START_RING = (40e-9, 72e-9)  # window after en rises, from the restart limit
SETTLE_BEFORE = 10e-9  # averaged before settle falls
AVERAGE = 5e-9  # idac ripples at the ring's frequency, so every quantity is taken as its mean over this

# Probes of the filtered lines: a w=4 l=1 pfet copy cascoded by vbcp, as the pump and DAC take vbt, and a
# copy of the ring's offset sink on vbn, each into half the supply.
PROBES = ["xprobe_bt probe_bt_source vbt vdd_probe vdd_probe sky130_fd_pr__pfet_01v8 w=4 l=1",
          "xprobe_btc probe_bt vbcp probe_bt_source vdd_probe sky130_fd_pr__pfet_01v8 w=4 l=0.5",
          "vprobe_bt probe_bt half 0",
          "xprobe_bn probe_bn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
          "vprobe_bn half probe_bn 0"]

# Quantities held to START_TOLERANCE: the currents that the filtered lines set, vcm, and the unfiltered
# lines referred to the rail of their devices.
START_COLUMNS = {"idac": "i(vidac)", "vbt": "i(vprobe_bt)", "vbn": "i(vprobe_bn)", "vcm": "v(vcm)",
                 "vbcp": "v(vbcp)", "vbp": "v(vbp)", "vbcn": "v(vbcn)"}
FROM_SUPPLY = ("vbcp", "vbp")


@dataclass
class Start:
    start_s: float  # from the supply at its value until every quantity stays within the tolerance
    last: str  # the quantity that settled last
    ring_error: float | None  # ring frequency after the wait against the settled one, None when not running
    settle_step: float  # largest change of a probe current or idac across the settle fall
    settled: bool  # every quantity inside the tolerance at the end and the ring within it


def bias_cycles(text=None):
    """BIAS_CYCLES of the sequencer, the reference cycles that settle stays high after reset."""
    text = SEQUENCER.read_text() if text is None else text
    found = re.search(r"parameter\s+int\s+BIAS_CYCLES\s*=\s*(\d+)", text)
    if not found:
        raise StandbyError("the sequencer sets no BIAS_CYCLES")
    return int(found.group(1))


def bias_wait(text=None):
    return bias_cycles(text) / equations.REFERENCE_HZ


def start_deck(includes, band, step, ramp, wait, top_text=None, code=CODE, final=False):
    """Cold start from a supply ramp of length ramp; final gives the settled point with settle and en low."""
    kept, loads = cut(top_text if top_text is not None else TOP.read_text())
    dac = [index for index, line in enumerate(kept) if line.split()[-1] == "scofab_dac"]
    words = kept[dac[0]].split()
    if words.count("idac") != 1:
        raise StandbyError("the DAC's instance in the top has no single idac pin")
    kept[dac[0]] = " ".join("idac_dac" if word == "idac" else word for word in words)

    release = ramp + wait
    stop = release + START_RING[1]
    if final:
        supply, half, high_then_low = "{vdd}", "{vdd / 2}", "0"
        enable = "0"
    else:
        supply = f"pwl(0 0 {ramp:.6g} {{vdd}})"
        half = f"pwl(0 0 {ramp:.6g} {{vdd / 2}})"
        high_then_low = f"pwl(0 0 {ramp:.6g} {{vdd}} {release:.6g} {{vdd}} {release + EDGE:.6g} 0)"
        enable = f"pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {{vdd}})"
    levels = {True: "logic", False: "0"}
    lines = [f"* cold start, band {band}, code {code}, " + ("settled point" if final else f"ramp {ramp * 1e6:g} us"),
             includes,
             ".option method=trap klu bypass=0",
             "",
             "* SUPPLIES",
             *[f"vsupply_{block} vdd_{block} 0 {supply}" for block in BLOCKS],
             f"vsupply_probe vdd_probe 0 {supply}",
             f"vlogic logic 0 {supply}",
             f"vhalf half 0 {half}",
             "",
             "* SEQUENCER",
             f"venable enable_source 0 {enable}",
             f"renable enable_source en {SOURCE_OHMS}",
             f"vsettle settle_source 0 {high_then_low}",
             f"rsettle settle_source settle {SOURCE_OHMS}",
             f"vreset reset_source 0 {'{vdd}' if final else high_then_low}",
             f"rreset reset_source rst {SOURCE_OHMS}",
             "",
             "* CODE, BAND AND RATIO",
             *[f"r{net} {levels[level]} {net} {SOURCE_OHMS}" for net, level in pins(band, code).items()],
             "",
             "* PUMP OFF",
             "vprop vprop vcm 0",
             "",
             "* BLOCKS FROM SCOFAB_PLL",
             *kept,
             "vidac idac_dac idac 0",
             *loads,
             "",
             *SPINE,
             "",
             "* PROBES",
             *PROBES,
             ""]
    if final:
        lines += [".tran 1n 2n"]
    else:
        # The step is left to the error control, tightened so that the running ring gets 30 or more
        # steps a cycle, while the ramp and the wait stay cheap.
        lines += [f".option trtol={START_TRTOL}",
                  f".tran {step:.4g} {stop:.6g} 0 {START_STEP_MAX:g}"]
    saved = ["v(clk_spine)", "v(en)", "v(settle)", "v(vdd_bias)", *START_COLUMNS.values(), "v(vbt)", "v(vbn)"]
    lines += [".control",
              "run",
              "rusage traniter tranpoints time",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {'final' if final else 'start'}.txt " + " ".join(saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def final_values(wave):
    """Each quantity's settled value, from the last point of the settled-point run."""
    values = {}
    for name, column in START_COLUMNS.items():
        if column not in wave:
            raise StandbyError(f"the settled point has no column {column}")
        values[name] = float(wave[column][-1])
        if not numpy.isfinite(values[name]) or values[name] == 0:
            raise StandbyError(f"the settled {name} is {values[name]!r}")
    values["supply"] = float(wave["v(vdd_bias)"][-1])
    return values


def running_mean(time, values, window=AVERAGE):
    """Mean of values over the window that ends at each point, from the run's start where it is shorter."""
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    area = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (values[1:] + values[:-1]) / 2)])
    start = numpy.maximum(time - window, time[0])
    span = time - start
    mean = values.copy()
    wide = span > 0
    mean[wide] = (area[wide] - numpy.interp(start[wide], time, area)) / span[wide]
    return mean


def last_outside(time, values, final, tolerance=START_TOLERANCE):
    """Time of the first point after the last one outside tolerance of final; None when the end is outside."""
    off = numpy.nonzero(numpy.abs(numpy.asarray(values, float) / final - 1) > tolerance)[0]
    if not off.size:
        return float(time[0])
    if off[-1] == len(time) - 1:
        return None
    return float(time[off[-1] + 1])


def read_start(wave, final, ramp, wait, ring_hz):
    """Start time, ring error and settle step of one cold-start run."""
    check_columns(wave, ["time", "v(clk_spine)", "v(settle)", *START_COLUMNS.values()], "the cold start")
    time = wave["time"]
    vdd = final["supply"]
    release = ramp + wait
    if time[-1] < (release + START_RING[1]) * 0.999:
        raise StandbyError(f"the cold start ends at {time[-1] * 1e9:.2f} ns, before its ring window ends")
    falls = crossings(time, wave["v(settle)"], vdd / 2, "fall")
    if falls.size != 1:
        raise StandbyError(f"settle must fall once, not {falls.size} times")
    fall = float(falls[0])

    # SETTLING
    # The ring's restart pulls on idac for a few nanoseconds after en rises. The standby restart row judges
    # that window, so it is left out here.
    kept = (time < fall) | (time >= fall + START_RING[0])
    times = {}
    for name, column in START_COLUMNS.items():
        values = running_mean(time, wave[column])
        target = final[name]
        if name in FROM_SUPPLY:
            values, target = vdd - values, vdd - target
        times[name] = last_outside(time[kept], values[kept], target)
    late = [name for name, value in times.items() if value is None]
    last = late[0] if late else max(times, key=times.get)

    # RING AFTER THE WAIT
    edges = crossings(time, wave["v(clk_spine)"], vdd / 2, "rise")
    window = edges[(edges >= fall + START_RING[0]) & (edges <= fall + START_RING[1])]
    try:
        ring_error = settled(window, "after the bias wait") / ring_hz - 1
    except StandbyError:
        ring_error = None

    # ACROSS THE SETTLE FALL
    before = (time >= fall - SETTLE_BEFORE) & (time < fall)
    if not numpy.any(before):
        raise StandbyError("no point of the cold start lies just before settle falls")
    steps = [abs(float(running_mean(time, wave[START_COLUMNS[name]])[-1])
                 / float(numpy.mean(wave[START_COLUMNS[name]][before])) - 1) for name in ("idac", "vbt", "vbn")]

    ok = not late and ring_error is not None and abs(ring_error) <= START_TOLERANCE
    start = max(0.0, max(times.values()) - ramp) if ok else time[-1] - ramp
    return Start(start, last, ring_error, max(steps), ok)

