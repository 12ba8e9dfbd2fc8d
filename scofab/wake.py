"""The whole scofab_pll woken from a long standby at a lock point, on transistors.

The model bench fits the ring model's restart and its loss of phase at the pump's return to this run. The
deck starts from the operating point with the ring stopped, the divider in reset and the pump off, so every
line and filter sits where a long standby leaves it. The reference runs from the start, so the detector's
reference latch is set when the wake comes, as it is through a standby. The codes, band, trim and ratio are
those of a cold start's lock. en, rst and off move as scofab_seq moves them, a logic delay after the
reference edge that clocks them.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy

from scofab import loop
from scofab.measure import crossings

PERIOD = loop.PERIOD
FIRST_EDGE = 2e-9             # first rising edge of the reference source
WAKE_CYCLE = 2                # the divider is released on the reference's third rising edge
# scofab_seq starts the ring on the falling edge that takes it into its wake state and releases the divider
# on the next rising edge. The pump returns on the falling edge two cycles after the ring (PUMP_DELAY = 2).
RING_RELEASE = -PERIOD / 2    # from the rising edge that releases the divider, s
PUMP_RETURN = 1.5 * PERIOD    # from the same edge, s
WATCH = 2.25 * PERIOD         # run on after the pump's return, s
STEPS_PER_CYCLE = 50
HELD_SPAN = PERIOD / 2        # ring periods before the pump's return that give the held period


ROOT = Path(__file__).resolve().parents[1]


class WakeError(RuntimeError):
    pass


def top_includes(cell_includes):
    """The cells' include lines with scofab_pfdcp and scofab_pll after them."""
    return "\n".join([cell_includes] + [f'.include "{ROOT / "spice" / name}"'
                                         for name in ("scofab_pfdcp.spice", "scofab_pll.spice")])


def release_time():
    """Source time of the divider's release: a logic delay after the reference source's rising edge."""
    return FIRST_EDGE + WAKE_CYCLE * PERIOD + loop.LOGIC_DELAY


def stop_time():
    return release_time() + PUMP_RETURN + WATCH


def step_for(ratio):
    """At least STEPS_PER_CYCLE steps a ring cycle, with 20 % room above N times the reference."""
    return 1 / (STEPS_PER_CYCLE * 1.2 * ratio * loop.REFERENCE_HZ)


def deck(includes, band, code, trim, ratio):
    """The wake deck at a lock point; waveforms go to wave.txt."""
    program, swallow = loop.ratio_pins(ratio)
    release = release_time()
    edge = loop.REFERENCE_EDGE
    levels = {**{f"therm{index}": int(index < code >> 5) for index in range(31)},
              **{f"bin{index}": code >> index & 1 for index in range(5)},
              **{f"band{index}": bit for index, bit in enumerate(loop.code_bits(band, 3))},
              **{f"trim{index}": bit for index, bit in enumerate(loop.code_bits(trim, 5))},
              **{f"p{index}": program[index] for index in range(4)}, "s": swallow}
    high = {1: "logic", 0: "0"}

    def step(name, time, rising):
        low_high = ("0", "{vdd}") if rising else ("{vdd}", "0")
        return [f"v{name} {name}_source 0 pwl(0 {low_high[0]} {time:.6g} {low_high[0]} {time + edge:.6g} "
                f"{low_high[1]})", f"r{name} {name}_source {name} {loop.PIN_OHMS}"]

    ports = ["ref_in", "clk_out", "fb", "early", "ref"] + loop.THERM + loop.BINARY + \
            ["band0", "band1", "band2"] + [f"trim{index}" for index in range(5)] + \
            ["p0", "p1", "p2", "p3", "s", "off", "en", "settle", "rst", "vdd", "0"]
    vectors = ["v(ref)", "v(fb)", "v(en)", "v(rst)", "v(off)", "v(xpll.ring)"]
    stop = stop_time()
    lines = [
        f"* whole scofab_pll woken from a long standby at N = {ratio}, band {band}, code {code}, trim {trim}",
        includes,
        ".option method=trap klu",
        "",
        "* SUPPLIES",
        "vsupply vdd 0 {vdd}",
        "vlogic logic 0 {vdd}",
        "",
        "* REFERENCE",
        *loop.fixed_reference(FIRST_EDGE),
        "",
        "* STANDBY AND WAKE",
        *step("en", release + RING_RELEASE, True),
        *step("rst", release, False),
        *step("off", release + PUMP_RETURN, False),
        f"rsettle 0 settle {loop.PIN_OHMS}",
        "",
        "* CODE, BAND, TRIM AND RATIO",
        *[f"r{name} {high[level]} {name} {loop.PIN_OHMS}" for name, level in levels.items()],
        "",
        "* PLL",
        loop.wrap(ports + ["scofab_pll"], "xpll"),
        f"cspine_near clk_out 0 {loop.SPINE_NEAR:g}",
        f"rspine clk_out clk_spine {loop.SPINE_OHMS}",
        f"cspine_far clk_spine 0 {loop.SPINE_FAR:g}",
        "",
        f".tran {step_for(ratio):.4g} {stop:.6g} 0 {step_for(ratio):.4g}",
        ".control",
        "save " + " ".join(vectors),
        "run",
        "rusage traniter tranpoints time",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Wake:
    ring_first: float        # en rising to the first ring edge, s
    fb_first: float          # en rising to the first fb edge, s
    lateness: list           # each fb edge less the reference edge it pairs with, from the release on, s
    pump_loss: float         # the ring's extra time over the reference period after the pump's return, s
    held_period: float       # ring period before the pump's return, s

    def figures(self):
        return {"ring_first_ns": self.ring_first * 1e9, "fb_first_ns": self.fb_first * 1e9,
                "fb_after_ref_ns": self.lateness[0] * 1e9, "fb_latest_ns": max(self.lateness) * 1e9,
                "pump_loss_ns": self.pump_loss * 1e9}


def one_crossing(time, values, level, direction, name):
    found = crossings(time, values, level, direction)
    if found.size != 1:
        raise WakeError(f"{name} must cross half the supply once, not {found.size} times")
    return float(found[0])


def read(wave, vdd):
    """The wake's edges and the pump's loss from a run of deck.

    The first fb edge after the release ends the detector's stale pulse of the reference edge that released
    the divider, so the k-th fb edge pairs with the k-th reference edge from that one. The pump's loss is
    the sum, over the ring periods that end within a reference period after off falls, of their excess over
    the mean period in the half period before.
    """
    for column in ("time", "v(ref)", "v(fb)", "v(en)", "v(rst)", "v(off)", "v(xpll.ring)"):
        if column not in wave:
            raise WakeError(f"the wake run has no column {column}")
        if not numpy.all(numpy.isfinite(wave[column])):
            raise WakeError(f"the wake run's {column} holds a value that is not a number")
    time = wave["time"]
    level = vdd / 2
    woken = one_crossing(time, wave["v(en)"], level, "rise", "en")
    released = one_crossing(time, wave["v(rst)"], level, "fall", "rst")
    returned = one_crossing(time, wave["v(off)"], level, "fall", "off")
    refs = crossings(time, wave["v(ref)"], level, "rise")
    fbs = crossings(time, wave["v(fb)"], level, "rise")
    rings = crossings(time, wave["v(xpll.ring)"], level, "rise")
    if fbs[fbs < released].size:
        raise WakeError("fb rose while the divider was held in reset")
    if not refs.size or numpy.min(numpy.abs(refs - released)) > 1e-9:
        raise WakeError("no reference edge within 1 ns of the divider's release")
    releasing = refs[numpy.argmin(numpy.abs(refs - released))]
    ring = rings[rings > woken]
    if not ring.size:
        raise WakeError("the ring did not restart")
    if fbs.size < 2 or fbs[-1] < returned + PERIOD:
        raise WakeError(f"{fbs.size} fb edges, the last before a reference period after the pump's return")
    paired = releasing + numpy.arange(fbs.size) * PERIOD
    held = ring[(ring >= returned - HELD_SPAN) & (ring < returned)]
    if held.size < 4:
        raise WakeError(f"{held.size} ring edges in the half period before the pump's return, 4 at least")
    held_period = float(numpy.mean(numpy.diff(held)))
    after = ring[ring >= held[-1]]
    periods = numpy.diff(after)
    ends = after[1:]
    window = (ends > returned) & (ends <= returned + PERIOD)
    if not numpy.any(window):
        raise WakeError("no ring period ends in the reference period after the pump's return")
    loss = float(numpy.sum(periods[window] - held_period))
    return Wake(float(ring[0] - woken), float(fbs[0] - woken), [float(value) for value in fbs - paired], loss,
                held_period)
