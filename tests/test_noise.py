import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import jitter, model, noise
from scofab.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
RATE = 50e6


def release_two_fit():
    return model.Fit(**json.loads((CASES / "model" / "fit_tt_release_two.json").read_text()))


# SEQUENCES

def test_white_density_gives_its_variance():
    frequencies = jitter.frequency_grid()
    density = numpy.full_like(frequencies, 4e-24)
    samples = noise.sequence(frequencies, density, 40000, RATE, numpy.random.default_rng(1))
    assert numpy.std(samples) == pytest.approx(math.sqrt(4e-24 * RATE / 2), rel=0.03)
    assert abs(numpy.mean(samples)) < 1e-3 * numpy.std(samples)


def test_flicker_density_gives_its_integral():
    frequencies = jitter.frequency_grid()
    density = 1e-20 * 1e4 / frequencies
    count = 40000
    samples = noise.sequence(frequencies, density, count, RATE, numpy.random.default_rng(2))
    lowest = RATE / count
    expected = 1e-16 * math.log((RATE / 2) / lowest)
    assert numpy.var(samples) == pytest.approx(expected, rel=0.2)
    # most of the power lies at low frequency, so neighbouring samples agree
    assert numpy.corrcoef(samples[:-1], samples[1:])[0, 1] > 0.5


def test_sequence_is_seeded():
    frequencies = jitter.frequency_grid()
    density = numpy.full_like(frequencies, 1.0)
    first = noise.sequence(frequencies, density, 256, RATE, numpy.random.default_rng(5))
    again = noise.sequence(frequencies, density, 256, RATE, numpy.random.default_rng(5))
    other = noise.sequence(frequencies, density, 256, RATE, numpy.random.default_rng(6))
    assert numpy.array_equal(first, again)
    assert not numpy.allclose(first, other)


@pytest.mark.parametrize("change", ["negative", "nan", "short_grid", "few"])
def test_sequence_refuses_bad_input(change):
    frequencies = jitter.frequency_grid()
    density = numpy.full_like(frequencies, 1.0)
    count = 256
    if change == "negative":
        density[10] = -1.0
    elif change == "nan":
        density[10] = math.nan
    elif change == "short_grid":
        frequencies, density = frequencies[:200], density[:200]
    else:
        count = 8
    with pytest.raises(noise.NoiseError):
        noise.sequence(frequencies, density, count, RATE, numpy.random.default_rng(1))


# INTEGRATED JITTER

def test_tone_inside_the_band_gives_its_rms():
    index = numpy.arange(10000)
    errors = 30e-12 + 10e-12 * numpy.sin(2 * math.pi * 1e6 * index / RATE)
    assert noise.integrated_jitter(errors) == pytest.approx(10e-12 / math.sqrt(2), rel=0.02)


def test_tone_below_the_band_is_left_out():
    index = numpy.arange(10000)
    inside = 2e-12 * numpy.sin(2 * math.pi * 3e6 * index / RATE)
    below = 20e-12 * numpy.sin(2 * math.pi * 100e3 * index / RATE)
    found = noise.integrated_jitter(inside + below, low=1e6)
    assert found == pytest.approx(2e-12 / math.sqrt(2), rel=0.05)


def test_white_errors_give_their_share_of_the_band():
    errors = numpy.random.default_rng(3).normal(0, 4e-12, 10000)
    assert noise.integrated_jitter(errors) == pytest.approx(4e-12, rel=0.05)
    assert noise.integrated_jitter(errors, high=12.5e6) == pytest.approx(4e-12 / math.sqrt(2), rel=0.05)


def test_a_slope_is_not_jitter():
    errors = numpy.linspace(0, 500e-12, 10000)
    assert noise.integrated_jitter(errors) < 1e-15


@pytest.mark.parametrize("errors", [numpy.zeros(32), numpy.r_[numpy.zeros(999), math.nan]])
def test_integrated_jitter_refuses_short_or_garbled_records(errors):
    with pytest.raises(MeasureError):
        noise.integrated_jitter(errors)


def test_integrated_jitter_refuses_a_band_the_record_cannot_resolve():
    with pytest.raises(MeasureError, match="cannot be read"):
        noise.integrated_jitter(numpy.zeros(2000))


# HARNESS OUTPUT

def test_run_log_reads_as_errors_and_pulses():
    errors, pulses = noise.read_run((CASES / "model" / "noise_run.log").read_text(), 4)
    assert pulses == 3
    assert errors * 1e12 == pytest.approx([25.0, -5.0, 40.0, 12.5], abs=1e-3)


@pytest.mark.parametrize("cut", ["DNCOUNT", "R 602 "])
def test_run_log_missing_a_line_fails(cut):
    text = "\n".join(line for line in (CASES / "model" / "noise_run.log").read_text().split("\n")
                     if not line.startswith(cut))
    with pytest.raises(noise.NoiseError):
        noise.read_run(text, 4)


def test_run_log_with_a_garbled_line_fails():
    text = (CASES / "model" / "noise_run.log").read_text().replace("DNCOUNT 3 4", "DNCOUNT three 4")
    with pytest.raises(model.ModelError):
        noise.read_run(text, 4)


def test_run_log_of_another_length_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_run((CASES / "model" / "noise_run.log").read_text(), 5)


# NOISE RUN

def test_noise_fit_takes_te0_without_offset():
    fit = dataclasses.replace(release_two_fit(), te0=38e-12, offset=-1e-12)
    found = noise.noise_fit(fit)
    assert found.te0 == pytest.approx(20e-12)
    assert found.offset == 0.0
    assert found.rp == fit.rp


def test_quiet_run_has_no_dn_pulses_and_loud_run_has_many(tmp_path):
    # A retiming delay of a whole ring period lets the ring change between the count edge and fb.
    fit = dataclasses.replace(noise.noise_fit(release_two_fit()), retime=1e-9)
    point, start = noise.case(fit)
    frequencies = jitter.frequency_grid()
    quiet = numpy.zeros_like(frequencies)
    calm = noise.noise_run(tmp_path / "quiet", fit, point, start, quiet, quiet, lock=200, cycles=2000, low=100e3)
    assert calm["dn_pulses"] == 0
    assert calm["error_mean"] == pytest.approx(20e-12, abs=6e-12)
    timing = numpy.full_like(frequencies, 2 * (15e-12) ** 2 / RATE)
    current = (4e-10) ** 2 * 1e4 / frequencies + (5e-11) ** 2
    loud = noise.noise_run(tmp_path / "loud", fit, point, start, current, timing, lock=200, cycles=2000,
                           low=100e3)
    assert loud["dn_pulses"] > 100
    assert loud["timing_rms"] == pytest.approx(15e-12, rel=0.1)
    assert loud["jitter"] > 5 * calm["jitter"]


def test_noise_run_without_enough_noise_lines_fails(tmp_path):
    fit = noise.noise_fit(release_two_fit())
    point, start = noise.case(fit)
    program = model.build(tmp_path, fit)
    noise.write_noise(tmp_path / "noise.txt", numpy.zeros(20), numpy.zeros(20))
    with pytest.raises(model.ModelError, match="noise file"):
        model.simulate(program, tmp_path, {"mode": "noise", "ratio": 20, "band": point.band, "trim": point.trim,
                                           "start0": start, "lock": 200, "cycles": 100, "noise": "noise.txt"}, "short")
