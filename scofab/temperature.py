import math
import re
from pathlib import Path

import numpy

from scofab import calibration, equations, model, vco

CODES = 1024
SLEW = 2.0 ** -11 * equations.REFERENCE_HZ  # LSB/s at the finest gear
TRACKING = 0.75  # share of that slew the steepest part of a ramp asks for
REALISTIC = 1.0  # C/ms, the fastest we expect the die to move
HOLD_CYCLES = 500  # at the end of a ramp
INWARD = vco.INWARD
RANGE = vco.TEMPERATURES
RAMP_MINUTES = 15


# A subclass, so that the bench's handler of calibration errors stops on it as well.
class TemperatureError(calibration.CalibrationError):
    pass


# DRIFT TABLE

def drift_table(temperature, reference, held):
    """(temperature, f / f at the corner's temperature) over the held-code runs, in rising temperature."""
    if not isinstance(reference, (int, float)) or not math.isfinite(reference) or reference <= 0:
        raise TemperatureError(f"held-code frequency at the corner {reference!r} is not a positive number")
    near, far = vco.drift_temperatures(temperature)
    missing = [value for value in near + far if value not in held]
    if missing:
        raise TemperatureError(f"no held-code frequency at {', '.join(f'{value:g}' for value in missing)} C")
    table = {temperature: 1.0}
    for value in near + far:
        hertz = held[value]
        if not isinstance(hertz, (int, float)) or not math.isfinite(hertz) or hertz <= 0:
            raise TemperatureError(f"held-code frequency {hertz!r} at {value:g} C is not a positive number")
        table[value] = hertz / reference
    return sorted(table.items())


def ratio_at(table, degrees):
    temperatures = [value for value, _ in table]
    if not temperatures[0] - 1e-9 <= degrees <= temperatures[-1] + 1e-9:
        raise TemperatureError(f"{degrees:g} C lies outside the drift table ({temperatures[0]:g} to "
                               f"{temperatures[-1]:g} C)")
    return float(numpy.interp(degrees, temperatures, [ratio for _, ratio in table]))


def write_drift(table, path):
    Path(path).write_text("".join(f"{degrees:.3f} {ratio:.9f}\n" for degrees, ratio in table))


# PREDICTION FROM THE FIT

def code_for(fit, band, ratio, factor):
    """Fractional code at which the fitted ring, scaled by factor, runs at N times the reference.

    Below code 0 or above 1023 the code is carried on linearly from the nearest end, so a code past a
    rail still says how far past.
    """
    target = ratio * equations.REFERENCE_HZ / factor
    low_hertz, high_hertz = (fit.frequency(band, fit.dac(code)) for code in (0, CODES - 1))
    if target <= low_hertz:
        step = fit.frequency(band, fit.dac(1)) - low_hertz
        return (target - low_hertz) / step
    if target >= high_hertz:
        step = high_hertz - fit.frequency(band, fit.dac(CODES - 2))
        return CODES - 1 + (target - high_hertz) / step
    return model.code_at(fit, band, target, rounds=50)


def code_path(fit, band, ratio, code, table, temperatures):
    """Code the loop holds at each temperature, from its lock at the table's ratio of 1."""
    anchor = code_for(fit, band, ratio, 1.0)
    return [code + code_for(fit, band, ratio, ratio_at(table, degrees)) - anchor for degrees in temperatures]


def rail_distance(code):
    return min(code, CODES - 1 - code)


def ramp_ends(temperature):
    """Ends of the temperature range a ramp goes to: each end that is not the corner's own."""
    low, high = RANGE
    if not low <= temperature <= high:
        raise TemperatureError(f"corner temperature {temperature:g} C lies outside {low:g} to {high:g} C")
    return [value for value in RANGE if value != temperature]


def ramp_knots(table, start, end):
    """Temperatures of a ramp from start to end: every table point passed, then the end."""
    inside = [degrees for degrees, _ in table if min(start, end) < degrees < max(start, end)]
    return sorted(inside, reverse=end < start) + [end]


def predicted_margins(fit, locks, table, temperature):
    """{N: {end: smallest rail distance along the ramp to that end}} from each N's (band, code) lock."""
    margins = {}
    for ratio, (band, code) in sorted(locks.items()):
        margins[ratio] = {}
        for end in ramp_ends(temperature):
            path = code_path(fit, band, ratio, code, table, ramp_knots(table, temperature, end))
            margins[ratio][end] = min(rail_distance(code), *map(rail_distance, path))
    return margins


def worst_ratio(margins, end):
    """N with the smallest predicted margin on the ramp to end; the lower N on a tie."""
    if not margins:
        raise TemperatureError("no locked ratio to ramp")
    return min(sorted(margins), key=lambda ratio: margins[ratio][end])


def ramp_plan(fit, band, ratio, code, table, start, end, share=TRACKING, hold=HOLD_CYCLES):
    """(lines of (temperature, cycles), rate in C/ms) of a ramp from start to end at one rate.

    The rate asks share of the finest gear's slew on the steepest segment of the predicted code path, so
    the loop follows in lock as it would at any slower rate, and it is never below REALISTIC. The last
    line holds the end temperature.
    """
    knots = ramp_knots(table, start, end)
    path = code_path(fit, band, ratio, code, table, [start] + knots)
    steepest = max(abs(b - a) / abs(t2 - t1) for a, b, t1, t2 in zip(path, path[1:], [start] + knots, knots))
    rate = max(REALISTIC * 1e3, share * SLEW / max(steepest, 1e-6))  # C/s
    lines, previous = [], start
    for degrees in knots:
        lines.append((degrees, max(1, math.ceil(abs(degrees - previous) / rate / equations.TREF))))
        previous = degrees
    lines.append((end, hold))
    return lines, rate * 1e-3


def write_plan(lines, path):
    Path(path).write_text("".join(f"{degrees:.3f} {cycles}\n" for degrees, cycles in lines))


# RUNS

def held_band(fit, hertz=1e9):
    """Band whose code 512 the fitted ring runs nearest hertz, as the vco bench holds it."""
    return min(range(8), key=lambda band: abs(fit.frequency(band, fit.dac(512)) - hertz))


def held_runs(pool, fit, folder, includes, vdd, temperature):
    """Held-code runs of the ring at code 512, at the corner's temperature and at vco.drift_temperatures().

    Returns the band and {temperature: future of the frequency}; the corner's own run takes no .temp line.
    """
    band = held_band(fit)
    scale = fit.frequency(band, fit.dac(512)) / vco.guess_frequency(band, 512, 0.0)
    near, far = vco.drift_temperatures(temperature)

    def one(degrees):
        name = "held_corner" if degrees is None else f"held_{degrees:+.0f}c"
        point = vco.sweep([(band, 512, 0.0)], Path(folder), name, includes, vdd, temperature=degrees, scale=scale)[0]
        return point.frequency

    jobs = {degrees: pool.submit(one, degrees) for degrees in far + near}
    jobs[temperature] = pool.submit(one, None)
    return band, jobs


def cold_locks(folder, ratios):
    """{N: (band, code)} of the cold starts in folder that reached a lock."""
    locks = {}
    for ratio in ratios:
        path = Path(folder) / f"cold_ratio{ratio}.log"
        if not path.is_file():
            raise TemperatureError(f"no cold start log at N = {ratio} ({path})")
        found = calibration.locked_code(path.read_text())
        if found is not None:
            locks[ratio] = found
    return locks


def lock_points(folder, ratios):
    """{N: (band, code, trim)} of the cold starts in folder; each must have reached a lock."""
    points = {}
    for ratio in ratios:
        path = Path(folder) / f"cold_ratio{ratio}.log"
        found = re.findall(r"^LOCK band (\d+) code (\d+) trim (\d+)\b", path.read_text() if path.is_file() else "", re.M)
        if len(found) != 1:
            raise TemperatureError(f"the cold start at N = {ratio} gave {len(found)} locks with a trim ({path})")
        points[ratio] = tuple(map(int, found[0]))
    return points


def ramp(program, folder, ratio, table, temperature, lines):
    """One ramp after a cold start at N; the RAMPED record of the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_drift(table, folder / "drift.txt")
    write_plan(lines, folder / "plan.txt")
    cycles = sum(count for _, count in lines)
    text = calibration.run(program, folder, "ramp", minutes=RAMP_MINUTES, ratio=ratio, drift="drift.txt",
                           corner=f"{temperature:g}", plan="plan.txt", limit_us=int(cycles * 0.02 + 1000))
    failed, errors = calibration.outcome(text, f"ramp at N = {ratio}")
    if errors:
        raise TemperatureError(f"ramp at N = {ratio}: {errors[0]}")
    record = read_ramp(text)
    record["failed"] = failed
    if record["failed_after"] or not record["lock"]:
        raise TemperatureError(f"ramp at N = {ratio}: {record['failed_after']} checks failed during the ramp, "
                               f"lock {record['lock']} at its end: {failed[-1:]}")
    return record


def wake(program, folder, ratio, table, temperature, degrees, settings=None):
    """Standby at the corner's temperature, wake at degrees; the RELOCK record of the run.

    settings holds the ring's restart and pump loss as plusargs (model.wake_settings)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_drift(table, folder / "drift.txt")
    text = calibration.run(program, folder, "drift_wake", ratio=ratio, drift="drift.txt", corner=f"{temperature:g}",
                           target=f"{degrees:g}", **(settings or {}))
    failed, errors = calibration.outcome(text, f"wake at N = {ratio}")
    if errors:
        raise TemperatureError(f"wake at N = {ratio}: {errors[0]}")
    record = read_relock(text)
    record["failed"] = failed
    return record


# RECORDS

RAMPED = ("ratio", "band", "start", "lowest", "highest", "final", "losses", "lock", "move", "search", "cycles",
          "failed_after")
RELOCK = ("ratio", "band", "from", "to", "drift", "code", "to_code", "us", "lock", "move", "search", "first",
          "failed_after")


def fields(text, word, pattern):
    found = re.findall(rf"^{word} (.*)$", text, re.M)
    if len(found) != 1:
        raise TemperatureError(f"the run printed {len(found)} {word} lines, one expected")
    match = re.fullmatch(pattern, found[0].strip())
    if not match:
        raise TemperatureError(f"the {word} line cannot be read: {found[0].strip()}")
    return match.groups()


def read_ramp(text):
    pattern = (r"ratio (\d+) band (\d+) start (\d+) lowest (\d+) highest (\d+) final (\d+) losses (\d+) "
               r"lock ([01]) move ([01]) search ([01]) cycles (\d+) failed (\d+)")
    record = dict(zip(RAMPED, map(int, fields(text, "RAMPED", pattern))))
    if not record["lowest"] <= record["final"] <= record["highest"] or record["highest"] >= CODES:
        raise TemperatureError(f"the RAMPED line's codes are not in order: {record}")
    return record


def read_relock(text):
    number = r"(-?[0-9.]+(?:e[-+]?\d+)?)"
    pattern = (rf"ratio (\d+) band (\d+) from {number} to {number} drift {number} code (\d+) to (\d+) us {number} "
               r"lock ([01]) move ([01]) search ([01]) first (-?\d+) failed (\d+)")
    values = fields(text, "RELOCK", pattern)
    record = {name: float(value) if name in ("from", "to", "drift", "us") else int(value)
              for name, value in zip(RELOCK, values)}
    return record


def rail_margin(records):
    """Smallest distance of the code from 0 or 1023 over the ramps' records."""
    if not records:
        raise TemperatureError("no ramp records")
    return min(min(record["lowest"], CODES - 1 - record["highest"]) for record in records)


# The testbench watches 2500 fb edges after the wake, and the last 500 must all lie within 100 ps.
WATCH_EDGES = 2500
WINDOW = 64  # reference cycles a count window, scofab_search's WINDOW
WATCH_US = WATCH_EDGES * 1e6 / equations.REFERENCE_HZ
HOLD_CHECK = "last edge off by 100 ps or more"


def window_misses(records, window=WINDOW):
    """Wakes whose first count window after the wake did not read window fb edges, or never closed (-1)."""
    if not records:
        raise TemperatureError("no wake records")
    return sum(record["first"] != window for record in records)


def relock_time(records):
    """Longest relock in us. A wake whose only failed check after standby is the hold of its last edges did
    not come back within the watch, so it reads as the whole watch; any other failed check stops the bench."""
    if not records:
        raise TemperatureError("no wake records")
    times = []
    for record in records:
        held = sum(HOLD_CHECK in line for line in record.get("failed", ()))
        if record["failed_after"] and held == record["failed_after"]:
            times.append(WATCH_US)
        elif record["us"] < 0 or not record["lock"] or record["failed_after"]:
            raise TemperatureError(f"the wake at N = {record['ratio']} to {record['to']:g} C did not relock: "
                                   f"{record.get('failed') or record}")
        else:
            times.append(record["us"])
    return max(times)
