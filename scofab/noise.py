"""Seeded noise for the model loop from the block noise runs, and the jitter and DN pulses of its run."""

import dataclasses
import math
from pathlib import Path

import numpy

from scofab import equations, jitter, loop, model, vco
from scofab.measure import MeasureError

RATIO = 20
TE0 = 20e-12  # the floor that te0_window and te0_mismatch hold
SEED = 20
LOCK_CYCLES = 500
CYCLES = 10000
LOW_HZ = jitter.LOW_HZ
HIGH_HZ = jitter.HIGH_HZ


class NoiseError(ValueError):
    pass


# SOURCES

def noise_fit(fit, te0=TE0):
    """The corner's fit with the decision point te0 from the model's detector step and no offset."""
    return dataclasses.replace(fit, te0=te0, offset=0.0)


def decks(includes, vdd, point, netlist_text):
    """The budget's control, pump and detector-edge decks at the loop point, by run name."""
    prescaler = vco.has_cell(netlist_text, "scofab_prescaler")
    jitter.check_edges(netlist_text)
    found = {"control": jitter.control_noise_deck(includes, vdd, point, prescaler),
             "pump": jitter.pump_noise_deck(includes, vdd, point)}
    found.update({f"edge_{name}": jitter.detector_noise_deck(includes, vdd, point, {name: edge})
                  for name, edge in jitter.DETECTOR_EDGES.items()})
    return found


def densities(folder, vdd, point, netlist_text, frequencies):
    """Control current density at idac (A^2/Hz) and timing density at the detector's input (s^2/Hz) from the
    runs under folder, with the budget's own conversions.

    The ring's own devices that the budget takes through the impulse sensitivity are left out, since that
    needs the kicked ring.
    """
    folder = Path(folder)
    reached = jitter.reach(jitter.ring_devices(netlist_text))
    grid, groups = jitter.control_current(jitter.read_raw(folder / "control" / "control.raw"), reached)
    current = sum(jitter.log_interpolate(frequencies, grid, density) for density in groups.values())
    timing = jitter.pump_timing(frequencies, jitter.read_raw(folder / "pump" / "pump.raw"), point)
    detector, _ = jitter.detector_timing(frequencies, folder, vdd)
    return current, timing + detector


# SEQUENCES

def sequence(frequencies, density, count, rate, generator):
    """count samples at rate of Gaussian noise with the one-sided density (unit^2/Hz) given on frequencies.

    White noise is shaped in the frequency domain. Below the grid the density is held at its first value, and
    the mean is zero.
    """
    frequencies, density = numpy.asarray(frequencies, float), numpy.asarray(density, float)
    if frequencies.shape != density.shape or frequencies.size < 2 or numpy.any(numpy.diff(frequencies) <= 0):
        raise NoiseError("a density needs rising frequencies and one value for each")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
        raise NoiseError("a density is negative or not a finite number")
    if count < 16:
        raise NoiseError(f"{count} samples are too few to shape")
    bins = numpy.fft.rfftfreq(count, 1 / rate)
    if bins[-1] > frequencies[-1] * (1 + 1e-9):
        raise NoiseError(f"the density ends at {frequencies[-1]:g} Hz, below half the rate {rate / 2:g} Hz")
    shaped = numpy.zeros_like(bins)
    inside = bins > 0
    shaped[inside] = jitter.log_interpolate(numpy.maximum(bins[inside], frequencies[0]), frequencies, density)
    return numpy.fft.irfft(numpy.fft.rfft(generator.standard_normal(count)) * numpy.sqrt(shaped * rate / 2), n=count)


def write_noise(path, timing, current):
    """The noise file of the model's noise run: timing noise (ns) and control current (A), a line an edge."""
    timing, current = numpy.asarray(timing, float), numpy.asarray(current, float)
    if timing.shape != current.shape or not numpy.all(numpy.isfinite(timing)) or not numpy.all(numpy.isfinite(current)):
        raise NoiseError("the timing and current noise must be finite and of one length")
    Path(path).write_text("".join(f"{edge * 1e9:.9e} {amps:.9e}\n" for edge, amps in zip(timing, current)))


# MEASUREMENT

def integrated_jitter(errors, rate=equations.REFERENCE_HZ, low=LOW_HZ, high=HIGH_HZ):
    """rms (s) of a timing error sampled once a reference cycle, from low to high.

    The record loses its mean and slope, is weighted by a Hann window and its periodogram is summed over the
    bins from low to high.
    """
    errors = numpy.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 64:
        raise MeasureError(f"{errors.size} timing errors are too few for a spectrum")
    if not numpy.all(numpy.isfinite(errors)):
        raise MeasureError("a timing error is not a finite number")
    count = errors.size
    if not 0 < low < high <= rate / 2 or low < 2 * rate / count:
        raise MeasureError(f"{low:g} to {high:g} Hz cannot be read from {count} cycles at {rate:g} Hz")
    index = numpy.arange(count)
    detrended = errors - numpy.polyval(numpy.polyfit(index, errors, 1), index)
    window = numpy.hanning(count)
    power = numpy.abs(numpy.fft.rfft(detrended * window)) ** 2 / (rate * numpy.sum(window ** 2))
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    bins = numpy.fft.rfftfreq(count, 1 / rate)
    band = (bins >= low) & (bins <= high)
    return math.sqrt(float(numpy.sum(power[band])) * rate / count)


def read_run(text, cycles):
    """Timing errors of fb against the nominal reference (s) over the recorded cycles, and the DN pulse count."""
    counted = model.records(text, "DNCOUNT")
    if len(counted) != 1 or int(counted[0][1]) != cycles:
        raise NoiseError(f"the noise run printed {len(counted)} DN counts for {cycles} cycles")
    nominal = numpy.array([row[1] for row in model.records(text, "R")]) * 1e-9
    fb = numpy.array([row[0] for row in model.records(text, "F")]) * 1e-9
    if nominal.size != cycles:
        raise NoiseError(f"the noise run recorded {nominal.size} reference edges of {cycles}")
    return loop.phase_errors(nominal, fb), int(counted[0][0])


# RUN

def case(fit, ratio=RATIO):
    """Band, trim and start accumulator of the noise run: the budget's loop point, at its equilibrium."""
    point = jitter.loop_point(fit, ratio)
    return point, model.equilibrium(fit, point.band, ratio, point.trim)


def noise_run(folder, fit, point, start, current, timing, ratio=RATIO, seed=SEED, lock=LOCK_CYCLES,
              cycles=CYCLES, low=LOW_HZ):
    """The seeded-noise run of the model loop. Returns the rms jitter (s) over the band, the DN count and the
    rms of each noise sequence."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequencies = jitter.frequency_grid()
    generator = numpy.random.default_rng(seed)
    count = lock + cycles + 16
    timing_noise = sequence(frequencies, timing, count, equations.REFERENCE_HZ, generator)
    current_noise = sequence(frequencies, current, count, equations.REFERENCE_HZ, generator)
    write_noise(folder / "noise.txt", timing_noise, current_noise)
    program = model.build(folder, fit)
    settings = {"mode": "noise", "ratio": ratio, "band": point.band, "trim": point.trim, "start0": start,
                "lock": lock, "cycles": cycles, "noise": "noise.txt"}
    text = model.simulate(program, folder, settings, "noise", minutes=20)
    errors, pulses = read_run(text, cycles)
    return {"jitter": integrated_jitter(errors, low=low), "dn_pulses": pulses, "error_rms": float(numpy.std(errors)),
            "error_mean": float(numpy.mean(errors)), "timing_rms": float(numpy.std(timing_noise)),
            "current_rms": float(numpy.std(current_noise))}
