import math

import numpy
import pytest

from scofab import measure


def square(frequency, duty=0.5, stop=20e-9, step=1e-12, delay=0.0):
    time = numpy.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, numpy.where(phase < duty, 1.8, 0.0)


def test_rising_and_falling_edges():
    time = numpy.array([0, 1, 2, 3, 4, 5], float)
    signal = numpy.array([0, 1, 1, 0, 0, 1], float)
    assert numpy.allclose(measure.crossings(time, signal, 0.5, "rise"), [0.5, 4.5])
    assert numpy.allclose(measure.crossings(time, signal, 0.5, "fall"), [2.5])
    assert numpy.allclose(measure.crossings(time, signal, 0.5, "both"), [0.5, 2.5, 4.5])


def test_interpolation_is_linear():
    edges = measure.crossings([0.0, 10.0], [0.0, 2.0], 0.5)
    assert edges == pytest.approx([2.5])


def test_frequency_of_known_square():
    time, signal = square(1e9)
    assert measure.frequency(time, signal, 0.9) == pytest.approx(1e9, rel=1e-3)
    time, signal = square(0.5e9)
    assert measure.frequency(time, signal, 0.9) == pytest.approx(0.5e9, rel=1e-3)


def test_frequency_needs_enough_edges():
    time, signal = square(0.2e9, stop=10e-9)
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.frequency(time, signal, 0.9)


def test_charge_of_a_pulse_has_its_sign():
    time = numpy.linspace(0, 10e-9, 10001)
    current = numpy.where((time >= 2e-9) & (time < 3e-9), 100e-6, 0.0)
    assert measure.charge(time, current, 0, 10e-9) == pytest.approx(100e-15, rel=2e-3)
    assert measure.charge(time, -current, 0, 10e-9) == pytest.approx(-100e-15, rel=2e-3)
    assert measure.charge(time, current, 0, 2.5e-9) == pytest.approx(50e-15, rel=4e-3)


def test_charge_window_outside_run_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.charge([0, 1e-9], [0, 0], 0, 2e-9)


def test_garbled_inputs_fail():
    with pytest.raises(measure.MeasureError, match="same length"):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError, match="not monotonic"):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError, match="edge must be"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_figure_lines_refuse_missing_values():
    assert measure.figure_lines({"fmax_mhz": 1234.5}) == "fmax_mhz = 1234.5"
    with pytest.raises(measure.MeasureError, match="fmin_mhz"):
        measure.figure_lines({"fmin_mhz": math.nan})
    with pytest.raises(measure.MeasureError, match="spe_ps"):
        measure.figure_lines({"spe_ps": None})
