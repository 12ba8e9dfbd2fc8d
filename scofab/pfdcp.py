"""Charge, overlap and pulse-width figures of the detector and pump bench."""

import itertools
import re

import numpy

from scofab.measure import MeasureError, charge, crossings


def cycle_charges(time, current, starts, period):
    """Net charge of current over one period from each start time."""
    if period <= 0:
        raise MeasureError(f"period must be positive, not {period}")
    return [charge(time, current, start, start + period) for start in starts]


def longest_overlap(time, first, second, level):
    """Longest stretch of time during which both signals are above level."""
    time = numpy.asarray(time, float)
    first, second = numpy.asarray(first, float), numpy.asarray(second, float)
    if not (time.shape == first.shape == second.shape) or time.size < 2:
        raise MeasureError("time and both signals need the same length of at least two points")
    if not numpy.all(numpy.isfinite(first)) or not numpy.all(numpy.isfinite(second)):
        raise MeasureError("a signal holds a value that is not a finite number")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    # Crossings of the lower of the two signals, interpolated within each step
    margin = numpy.minimum(first, second) - level
    above = margin > 0
    longest, start = 0.0, (time[0] if above[0] else None)
    for i in numpy.nonzero(above[1:] != above[:-1])[0]:
        t = time[i] - margin[i] * (time[i + 1] - time[i]) / (margin[i + 1] - margin[i])
        if above[i + 1]:
            start = t
        else:
            longest = max(longest, t - start)
            start = None
    if start is not None:
        longest = max(longest, time[-1] - start)
    return longest


def detector_figures(errors, charges):
    """Worst right-sign charge and worst growth between neighbouring errors, each side of zero.

    errors and charges are paired; errors of zero are left out. Returns (sign_min, growth_min).
    """
    errors, charges = numpy.asarray(errors, float), numpy.asarray(charges, float)
    if errors.shape != charges.shape or errors.ndim != 1:
        raise MeasureError("errors and charges must be lists of the same length")
    if not numpy.all(numpy.isfinite(charges)) or not numpy.all(numpy.isfinite(errors)):
        raise MeasureError("an error or a charge is not a finite number")
    if len(set(errors.tolist())) != errors.size:
        raise MeasureError("an error appears twice")

    sign_min, growth_min = None, None
    for side in (1, -1):
        chosen = side * errors > 0
        if numpy.count_nonzero(chosen) < 2:
            raise MeasureError(f"need at least two errors of sign {side:+d}")
        order = numpy.argsort(side * errors[chosen])
        signed = side * charges[chosen][order]
        growth = numpy.diff(signed)
        sign_min = signed.min() if sign_min is None else min(sign_min, signed.min())
        growth_min = growth.min() if growth_min is None else min(growth_min, growth.min())
    return float(sign_min), float(growth_min)


def pulse_width(charge_late, charge_early, error, current):
    """Minimum pulse width tr from the charge step across zero error.

    charge_late is the charge at +error (ref first), charge_early at -error; each is current * (error + tr).
    """
    if current <= 0:
        raise MeasureError(f"pump current must be positive, not {current}")
    if error < 0:
        raise MeasureError(f"error must be given as a magnitude, not {error}")
    return (charge_late - charge_early) / (2 * current) - error


def step_marks(times):
    """PWL points with a corner at each time. ngspice lands on every corner, so the time step can't be longer
    than the spacing of the times."""
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("step marks need at least two times in rising order")
    return " ".join(f"{time:.6e} {index % 2}m" for index, time in enumerate(times))


def mark_times(windows):
    """Sorted times with a corner every step inside each (start, stop, step) window. Where windows overlap, a
    time closer than half its own step to the last one kept is dropped, so that no step gets shorter."""
    times = []
    for start, stop, step in windows:
        if not step > 0 or not stop > start:
            raise MeasureError(f"a window needs a positive step and length, not {step:g} over {start:g} to {stop:g}")
        count = int(numpy.ceil((stop - start) / step))
        times += [(start + index * step, step) for index in range(count + 1)]
    kept = []
    for time, step in sorted(times):
        if not kept or time - kept[-1] >= step / 2:
            kept.append(time)
    return kept


def input_errors(time, ref, fb, level, starts, period):
    """fb minus ref at level, from the single rising edge of each in every cycle [start, start + period)."""
    ref_edges, fb_edges = crossings(time, ref, level), crossings(time, fb, level)
    errors = []
    for start in starts:
        ref_in = ref_edges[(ref_edges >= start) & (ref_edges < start + period)]
        fb_in = fb_edges[(fb_edges >= start) & (fb_edges < start + period)]
        if ref_in.size != 1 or fb_in.size != 1:
            raise MeasureError(f"the cycle from {start * 1e9:.3f} ns holds {ref_in.size} ref and {fb_in.size} fb "
                               f"rising edges, one of each expected")
        errors.append(float(fb_in[0] - ref_in[0]))
    return errors


def charge_step(errors, charges, floor=0.05e-15):
    """Error at which the net charge turns from DN (negative) to UP (positive), by linear interpolation
    between the last DN point and the first UP point. Charges within floor of zero count as neither.

    The curve must change sign exactly once, from DN at the most negative error to UP at the most positive.
    """
    errors, charges = numpy.asarray(errors, float), numpy.asarray(charges, float)
    if errors.shape != charges.shape or errors.ndim != 1 or errors.size < 2:
        raise MeasureError("errors and charges must be lists of the same length, at least two")
    if not numpy.all(numpy.isfinite(errors)) or not numpy.all(numpy.isfinite(charges)):
        raise MeasureError("an error or a charge is not a finite number")
    order = numpy.argsort(errors)
    errors, charges = errors[order], charges[order]
    signs = numpy.where(charges > floor, 1, numpy.where(charges < -floor, -1, 0))
    pulsed = signs[signs != 0]
    if pulsed.size < 2 or pulsed[0] != -1 or pulsed[-1] != 1:
        raise MeasureError("the charge does not run from DN at the most negative error to UP at the most positive")
    if numpy.count_nonzero(numpy.diff(pulsed)) != 1:
        raise MeasureError("the charge changes sign more than once near zero error")
    low = numpy.nonzero(signs == -1)[0][-1]
    high = numpy.nonzero(signs == 1)[0][0]
    return float(errors[low] - charges[low] * (errors[high] - errors[low]) / (charges[high] - charges[low]))


def switch_probes(netlist, cell, drain, gate, source):
    """ngspice drain-current probes of every transistor of cell whose gate is on gate and whose channel joins
    drain and source, as (probe, sign) pairs. An extracted cell is flat and may give a unit its terminals either
    way round, so sign is -1 where the netlist names source as the drain; the summed current is then the one
    that flows from source to drain."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words:
            lines.append(words)
    if not inside:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")

    probes = []
    for words in lines:
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__") and "fet" in word), None)
        if not words[0].lower().startswith("x") or model is None or len(words) < 6 or words[5] != model:
            continue
        name, first, node_gate, second = words[0].lower(), words[1], words[2], words[3]
        if node_gate != gate or {first, second} != {drain, source}:
            continue
        probes.append((f"@m.xdut.{name}.m{model}[id]", 1 if first == drain else -1))
    if not probes:
        raise MeasureError(f"{cell} has no transistor from {source} to {drain} with its gate on {gate}")
    return probes


def split_sweep(weights, first, parts):
    """Cut a sweep of cycles into parts runs of consecutive cycles, measuring the cycles from first on, so that the
    slowest run is as short as it can be. weights is the cost of every cycle of the sweep.

    Returns (start, stop) pairs. A run simulates the cycles start - 1 to stop - 1 and measures start to stop - 1, so
    its first cycle is a warm-up at the cycle that comes before it in the sweep, and every measured cycle follows
    the same cycle as in one run of the whole sweep.
    """
    weights = [float(weight) for weight in weights]
    if not 1 <= first < len(weights):
        raise MeasureError(f"the first measured cycle must be from 1 to {len(weights) - 1}, not {first}")
    if not 1 <= parts <= len(weights) - first:
        raise MeasureError(f"{len(weights) - first} measured cycles can't be cut into {parts} runs")
    if not all(numpy.isfinite(weight) and weight > 0 for weight in weights):
        raise MeasureError("every cycle needs a positive, finite cost")

    best = None
    for cuts in itertools.combinations(range(first + 1, len(weights)), parts - 1):
        bounds = list(zip((first,) + cuts, cuts + (len(weights),)))
        slowest = max(sum(weights[start - 1:stop]) for start, stop in bounds)
        if best is None or slowest < best[0]:
            best = (slowest, bounds)
    return best[1]


def missed_runs(targets, found, tolerances):
    """(start, stop) index ranges of the cycles from the second on whose found error misses its target by more
    than its tolerance, neighbouring misses joined into one range. The first cycle is a warm-up and is never
    measured."""
    if not len(targets) == len(found) == len(tolerances) or len(targets) < 2:
        raise MeasureError("targets, found errors and tolerances must be lists of the same length, at least two")
    values = numpy.asarray([*targets, *found, *tolerances], float)
    if not numpy.all(numpy.isfinite(values)) or min(tolerances) < 0:
        raise MeasureError("a target, found error or tolerance is not a finite number, or a tolerance is negative")
    runs = []
    for index in range(1, len(targets)):
        if abs(found[index] - targets[index]) <= tolerances[index]:
            continue
        if runs and runs[-1][1] == index:
            runs[-1][1] = index + 1
        else:
            runs.append([index, index + 1])
    return [tuple(run) for run in runs]


def cell_part(netlist, cell, name, ports, devices):
    """A subcircuit called name that holds the named instances of cell as they stand.

    Every named instance must be in cell, and every node that the copies share with an instance left out must be
    one of ports, so that each inner node of the part carries exactly the load that it has in the whole cell.
    """
    lines, inside = [], False
    for line in re.sub(r"\n\+", " ", netlist).splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            cell_ports = words[2:]
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and not words[0].startswith(("*", ".", "$")):
            lines.append(" ".join(line.split("$")[0].split()))
    if not inside:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")

    def nodes(line):
        words = line.split()
        if words[0].lower().startswith("x"):
            return [word for word in words[1:] if "=" not in word][:-1]
        return words[1:5] if words[0].lower().startswith("m") else words[1:3]

    kept = {line.split()[0]: line for line in lines if line.split()[0] in devices}
    missing = [device for device in devices if device not in kept]
    if missing:
        raise MeasureError(f"{cell} has no instance {', '.join(missing)}")
    inner = {node for line in kept.values() for node in nodes(line)} - set(ports)
    for line in lines:
        if line.split()[0] not in kept and inner & set(nodes(line)):
            shared = sorted(inner & set(nodes(line)))
            raise MeasureError(f"{line.split()[0]} of {cell} also loads {', '.join(shared)}, which is not a port")
    unknown = set(ports) - {node for line in kept.values() for node in nodes(line)} - set(cell_ports)
    if unknown:
        raise MeasureError(f"ports {', '.join(sorted(unknown))} are neither ports of {cell} nor nodes of the part")
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + list(kept.values()) + [f".ends {name}"]) + "\n"
