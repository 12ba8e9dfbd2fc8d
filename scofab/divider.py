import math
import sys
from pathlib import Path

import numpy

from scofab import spice, vco
from scofab.measure import MeasureError, charge, crossings

RATIOS = (12, 13, 20)
RING_NET = "ring"
FB_LOAD = 10e-15  # detector and sampler inputs
SOURCE_OHMS = 1000
RESET_EDGE = 100e-12
PULSE_EDGE = 50e-12

STEPS_PER_CYCLE = 50
RELEASE = 6e-9
HOLD = 1.5e-9  # reset window between ratios
LINE_DELAY = 0.5e-9  # lines move this long after reset rises
PERIODS = 5
LEAD = 6  # ring periods from release to the first fb edge, with room
LATE_MARGIN = 1.1  # room for a ring slower than the caller's estimate
EARLY_MARGIN = 1.1  # and for one faster
TOLERANCE = 0.25  # ring periods

# REAL RING AT ITS TOP FREQUENCY
RING_CODE = 1023
RING_BAND = 0
RING_OFFSET = 0.35
SPINE_NEAR = 0.25e-12
SPINE_OHMS = 100
SPINE_FAR = 0.25e-12


class DividerError(ValueError):
    pass


def settings(ratio):
    """Program count P and swallow S for N = 2P + S."""
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not 12 <= ratio <= 20:
        raise DividerError(f"ratio {ratio!r} is not an integer from 12 to 20")
    return ratio // 2, ratio % 2


# DECK

def ring_clock(code, drive, band=RING_BAND, offset=RING_OFFSET, start=""):
    """Bias, ring, output buffer and spine, with the ring's out on the prescaler's clock net.

    drive holds the transistor DAC's output and supply current at code (vco.dac_drive()), which current
    sources carry into the ring. start holds any lines the ring needs to start, such as an .ic on its own nodes.
    """
    if not 0 <= code <= 1023:
        raise DividerError(f"DAC code {code} is outside 0 to 1023")
    if not 0 <= band <= 7:
        raise DividerError(f"band {band} is outside 0 to 7")
    out, supply = drive
    if not 0 < out < supply:
        raise DividerError(f"the DAC's {out * 1e6:.2f} uA out of {supply * 1e6:.2f} uA drawn cannot be")
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(3))
    return "\n".join([
        "venable enable_source 0 {vdd}",
        f"renable enable_source en {SOURCE_OHMS}",
        "xbias vdd 0 en 0 vbn vbp vbcn vbcp vbt vcm scofab_bias",
        f"* DAC at code {code}",
        f"idac_out vdd idac {out:.6e}",
        f"idac_rest vdd 0 {supply - out:.6e}",
        f"cdac_out idac 0 {vco.DAC_WIRE:g}",
        f"vprop vprop vcm {offset:g}",
        f"xvco idac vprop vcm {bits} en vbn vbp {RING_NET} ring_b vdd 0 scofab_vco",
        f"xbuf {RING_NET} clk_root vdd 0 scofab_outbuf",
        f"cspine_near clk_root 0 {SPINE_NEAR:g}",
        f"rspine clk_root clk_spine {SPINE_OHMS}",
        f"cspine_far clk_spine 0 {SPINE_FAR:g}",
        start,
    ])


def pulse_clock(frequency, edge=PULSE_EDGE):
    """A pulse source with real edges through two inverters onto the clock net, for work without the ring."""
    period = 1 / frequency
    return "\n".join([
        f"vclock clock_source 0 pulse(0 {{vdd}} {period:.6g} {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})",
        "xpclock1 clock_mid clock_source vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xnclock1 clock_mid clock_source 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"xpclock2 {RING_NET} clock_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"xnclock2 {RING_NET} clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ])


def schedule(ratios, frequency, release=RELEASE, periods=PERIODS, hold=HOLD):
    """Windows (ratio, release, end) of one run: each ratio counts from its release to its end, then reset is
    held for hold while the program and swallow lines move to the next ratio."""
    if not ratios:
        raise DividerError("no ratios to count")
    if not frequency > 0:
        raise DividerError(f"ring frequency estimate {frequency!r} is not positive")
    windows = []
    for ratio in ratios:
        settings(ratio)
        end = release + (periods * ratio + LEAD) * LATE_MARGIN / frequency
        windows.append((ratio, release, end))
        release = end + hold
    return windows


def line_source(name, levels, windows):
    """A PWL source for one program or swallow line, moving inside each reset window."""
    level = {1: "{vdd}", 0: "0"}
    points = [f"0 {level[levels[0]]}"]
    for previous, current, (_, _, end) in zip(levels, levels[1:], windows):
        if previous != current:
            points += [f"{end + LINE_DELAY:.6g} {level[previous]}", f"{end + LINE_DELAY + PULSE_EDGE:.6g} {level[current]}"]
    source = f"pwl({' '.join(points)})" if len(points) > 1 else level[levels[0]]
    return [f"v{name} {name}_source 0 {source}", f"r{name} {name}_source {name} {SOURCE_OHMS}"]


def deck(windows, includes, clock, step):
    settings_list = [settings(ratio) for ratio, _, _ in windows]
    controls = []
    for bit in range(4):
        controls += line_source(f"p{bit}", [program >> bit & 1 for program, _ in settings_list], windows)
    controls += line_source("s", [swallow for _, swallow in settings_list], windows)
    reset = ["0 {vdd}"]
    for _, release, end in windows:
        reset += [f"{release:.6g} {{vdd}}", f"{release + RESET_EDGE:.6g} 0", f"{end:.6g} 0", f"{end + RESET_EDGE:.6g} {{vdd}}"]
    ratios = ", ".join(str(ratio) for ratio, _, _ in windows)
    return "\n".join([
        f"* divider count at N = {ratios}",
        includes,
        # Device bypass stays off: at ff it let the operating point keep stale device currents, and the
        # ring then ran at half speed through the first windows.
        ".option method=trap klu bypass=0",
        "",
        "* SUPPLIES",
        "vsupply vdd 0 {vdd}",
        "vsupply_divider vdd_divider 0 {vdd}",
        "",
        "* CLOCK",
        clock,
        "",
        "* RATIO AND RESET",
        *controls,
        f"vreset reset_source 0 pwl({' '.join(reset)})",
        f"rreset reset_source rst {SOURCE_OHMS}",
        "",
        "* DIVIDER",
        f"xprescaler {RING_NET} mc prescaler_out rst vdd_divider 0 scofab_prescaler",
        "xcounter prescaler_out p0 p1 p2 p3 s mc fb rst vdd_divider 0 scofab_counter",
        f"cfb fb 0 {FB_LOAD:g}",
        "",
        f".save v({RING_NET}) v(fb) i(vsupply_divider)",
        f".tran {step:.4g} {windows[-1][2] + RESET_EDGE:.6g} 0 {step:.4g}",
        ".control",
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata edges.txt v({RING_NET}) v(fb) i(vsupply_divider)",
        ".endc",
        ".end",
    ]) + "\n"


# COUNTING

def fb_periods(ring_edges, fb_edges, release):
    """Length of each fb period after release, in ring periods.

    Each fb edge is placed on the ring's edge index by interpolation, so a fixed delay from the ring
    to fb that lands near a ring edge cannot move a period by one.
    """
    ring_edges = numpy.asarray(ring_edges, float)
    fb_edges = numpy.asarray(fb_edges, float)
    for name, edges in (("ring", ring_edges), ("fb", fb_edges)):
        if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)):
            raise DividerError(f"the {name} edges are not a list of finite times")
        if numpy.any(numpy.diff(edges) <= 0):
            raise DividerError(f"the {name} edges are not in increasing order")
    if ring_edges.size < 2:
        raise DividerError(f"only {ring_edges.size} ring edges; the clock did not run")
    fb_edges = fb_edges[fb_edges > release]
    if fb_edges.size and fb_edges[0] < ring_edges[0]:
        raise DividerError("fb rose after reset but before the first ring edge")

    # An fb edge after the last ring edge can't be placed, and its period is left out
    fb_edges = fb_edges[fb_edges <= ring_edges[-1]]
    place = numpy.interp(fb_edges, ring_edges, numpy.arange(ring_edges.size, dtype=float))
    return numpy.diff(place)


def miscount(periods, ratio, least=PERIODS):
    """Why the fb periods do not show the ratio, or None when every one holds exactly ratio ring periods."""
    periods = numpy.asarray(periods, float)
    if periods.size < least:
        return f"only {periods.size} fb periods after reset, {least} needed"
    wrong = numpy.nonzero(numpy.abs(periods - ratio) > TOLERANCE)[0]
    if wrong.size:
        shown = ", ".join(f"{periods[index]:.2f}" for index in wrong[:5])
        return f"{wrong.size} of {periods.size} fb periods are not {ratio} ring periods ({shown})"
    return None


# ONE RUN

def read_counts(path, windows, vdd, periods=PERIODS):
    """Count each window of one run's edges.txt; a list of (ratio, reason for a miss or None, fb periods,
    ring frequency, divider power), one a window."""
    wave = spice.read_table(path)
    for column in ("time", f"v({RING_NET})", "v(fb)", "i(vsupply_divider)"):
        if column not in wave:
            raise DividerError(f"{path} has no column {column}")
    time = wave["time"]
    try:
        ring = crossings(time, wave[f"v({RING_NET})"], vdd / 2, "rise")
        fb = crossings(time, wave["v(fb)"], vdd / 2, "rise")
    except MeasureError as error:
        raise DividerError(f"{path}: {error}") from None

    counts = []
    for ratio, release, end in windows:
        settings(ratio)
        if time[-1] < end:
            raise DividerError(f"{path} stops at {time[-1]:.4g} s, before the N = {ratio} window ends")
        inside = ring[(ring > release) & (ring <= end)]
        if inside.size < periods * ratio + LEAD:
            seen = f" at {(inside.size - 1) / (inside[-1] - inside[0]) / 1e6:.0f} MHz" if inside.size > 1 else ""
            raise DividerError(f"{path}: only {inside.size} ring edges in the N = {ratio} window{seen}, too few for "
                               f"{periods} fb periods; the clock stopped or ran slower than the run was sized for")
        hertz = (inside.size - 1) / (inside[-1] - inside[0])

        # fb edges in the reset windows are left out
        lengths = fb_periods(ring, fb[fb <= end], release)
        watts = -charge(time, wave["i(vsupply_divider)"], inside[0], inside[-1]) / (inside[-1] - inside[0]) * vdd
        counts.append((ratio, miscount(lengths, ratio, periods), lengths, hertz, watts))
    return counts


def tally(counts, folder):
    """Number of windows miscounted; writes divider.csv in folder and a line a ratio on stderr."""
    rows = ["ratio,fb_periods,shortest,longest,ring_mhz,divider_mw,verdict"]
    misses = 0
    for ratio, reason, lengths, hertz, watts in counts:
        shortest = float(lengths.min()) if lengths.size else math.nan
        longest = float(lengths.max()) if lengths.size else math.nan
        print(f"divider N = {ratio}: {lengths.size} fb periods of {shortest:.3f} to {longest:.3f} ring periods at "
              f"{hertz / 1e6:.1f} MHz, divider {watts * 1e3:.3f} mW: {reason or 'counts right'}", file=sys.stderr)
        rows.append(f"{ratio},{lengths.size},{shortest:.4f},{longest:.4f},{hertz / 1e6:.2f},{watts * 1e3:.4f},"
                    f"{'miss' if reason else 'ok'}")
        misses += reason is not None
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "divider.csv").write_text("\n".join(rows) + "\n")
    return misses


def divider_misses(folder, includes, clock, ratios=RATIOS, frequency=1.5e9, release=RELEASE, periods=PERIODS,
                   vdd=None, hold=HOLD):
    """Number of ratios that the prescaler and counter miscount on the given clock.

    clock holds the deck lines that drive the prescaler's clock net, named ring, from the nets vdd and 0
    (ring_clock() gives the real ring at its top frequency). frequency is the expected ring frequency and
    sets the step and the window lengths. One ngspice run counts every ratio in turn: reset is released at
    release, every fb period in the window must hold exactly N ring periods over at least periods fb periods,
    then reset is held for hold while the lines move to the next ratio. A run that fails or cannot be read
    raises.
    """
    vdd = vdd if vdd is not None else spice.corner()["vdd"]
    windows = schedule(ratios, frequency, release, periods, hold)
    step = 1 / (STEPS_PER_CYCLE * frequency * EARLY_MARGIN)
    folder = Path(folder)
    spice.run(deck(windows, includes, clock, step), folder, "divider")
    counts = read_counts(folder / "edges.txt", windows, vdd, periods)
    for ratio, _, _, hertz, _ in counts:
        if 1 / (hertz * step) < STEPS_PER_CYCLE:
            raise DividerError(f"the ring ran at {hertz / 1e6:.0f} MHz in the N = {ratio} window, more than "
                               f"{EARLY_MARGIN:g} times the {frequency / 1e6:.0f} MHz estimate, so the time step "
                               f"is too coarse")
    return tally(counts, folder)
