import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import vco
from scofab.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "vco"
MHZ = 1e6


def gap_table():
    return vco.read_table(CASES / "tuning_gap.csv")


def renumbered(table):
    return {(7 - band, code): value for (band, code), value in table.items()}


# TUNING TABLE FIGURES

def test_overlap_finds_the_gap_between_bands_4_and_5():
    # Bands 4 and 5 leave 416 - 390 = 26 MHz between them, 8 % of band 5 at code 512 (325 MHz).
    assert vco.overlap_pct(gap_table()) == pytest.approx(-8.0, abs=1e-9)


def test_overlap_does_not_depend_on_band_order():
    assert vco.overlap_pct(renumbered(gap_table())) == pytest.approx(-8.0, abs=1e-9)


def test_overlap_is_positive_when_ranges_overlap():
    table = gap_table()
    for code, scale in zip(vco.CODES, (0.8, 0.9, 1.0, 1.1, 1.2)):
        table[(5, code)] = 440e6 * scale
    # Worst pair is now 5 and 6: (1.2 * 280 - 0.8 * 440) / 280 = -5.7 %, then 4 and 5 overlap by 528 - 416.
    assert vco.overlap_pct(table) == pytest.approx((336 - 352) / 280 * 100, abs=1e-9)
    for code, scale in zip(vco.CODES, (0.8, 0.9, 1.0, 1.1, 1.2)):
        table[(5, code)] = 400e6 * scale
    # Now every pair overlaps, least of all 5 and 6: (336 - 320) / 280.
    assert vco.overlap_pct(table) == pytest.approx((336 - 320) / 280 * 100, abs=1e-9)
    assert vco.overlap_pct(table) > 0


def test_middle_gap_between_bands_4_and_5():
    # Band 4 starts its middle half at 468 MHz, band 5 ends its own at 357.5 MHz.
    assert vco.middle_gap(gap_table()) == pytest.approx(110.5 * MHZ, rel=1e-12)
    assert vco.middle_gap(renumbered(gap_table())) == pytest.approx(110.5 * MHZ, rel=1e-12)


def test_middle_gap_is_negative_when_halves_overlap():
    table = gap_table()
    for code, scale in zip(vco.CODES, (0.8, 0.9, 1.0, 1.1, 1.2)):
        table[(5, code)] = 440e6 * scale
    # Largest remaining gap: bands 5 and 6, 0.9 * 440 - 1.1 * 280 = 88 MHz; the rest overlap.
    assert vco.middle_gap(table) == pytest.approx(88 * MHZ, rel=1e-12)
    for code, scale in zip(vco.CODES, (0.8, 0.9, 1.0, 1.1, 1.2)):
        table[(5, code)] = 300e6 * scale
    assert vco.middle_gap(table) == pytest.approx((0.9 * 520 - 1.1 * 300) * MHZ, rel=1e-12)


def test_middle_gap_of_even_steps():
    # Centres 15 % apart: every pair overlaps, the widest gap being the smallest overlap, 0.065 of the slower centre.
    table = {(band, code): 1e9 / 1.15 ** band * scale
             for band in vco.BANDS for code, scale in zip(vco.CODES, (0.8, 0.9, 1.0, 1.1, 1.2))}
    assert vco.middle_gap(table) == pytest.approx(-0.065 * 1e9 / 1.15 ** 7, rel=1e-9)


def test_middle_coverage():
    low, high = vco.middle_coverage(gap_table())
    assert (low, high) == (pytest.approx(216 * MHZ), pytest.approx(1100 * MHZ))


def test_falling_tuning_is_refused():
    table = gap_table()
    for code in vco.CODES:
        table[(2, code)] = 1000e6 - code * 1e5
    with pytest.raises(vco.TuningError, match="band 2"):
        vco.overlap_pct(table)


def test_gain_sign():
    assert vco.gain(730e6, 765e6, 0.05) == pytest.approx(350e6)
    assert vco.gain(765e6, 730e6, 0.05) == pytest.approx(-350e6)
    with pytest.raises(vco.TuningError):
        vco.gain(730e6, 765e6, 0)


# BAD INPUT

def test_missing_point_fails():
    table = gap_table()
    del table[(6, 768)]
    with pytest.raises(vco.TuningError, match="band 6, code 768"):
        vco.middle_gap(table)


def test_nan_fails():
    table = gap_table()
    table[(3, 0)] = float("nan")
    with pytest.raises(vco.TuningError, match="band 3, code 0"):
        vco.overlap_pct(table)


@pytest.mark.parametrize("name, message", [("tuning_garbled.csv", "not a number"),
                                           ("tuning_short.csv", "band 7"),
                                           ("no_such_table.csv", "does not exist")])
def test_bad_files_fail(name, message):
    with pytest.raises(vco.TuningError, match=message):
        vco.read_table(CASES / name)


def test_round_trip(tmp_path):
    vco.write_table(gap_table(), tmp_path / "tuning.csv")
    assert vco.read_table(tmp_path / "tuning.csv") == pytest.approx(gap_table())


# WAVEFORMS

def square(period, high, cycles, steps=200, delay=0.0):
    time = numpy.linspace(0, cycles * period, cycles * steps + 1)
    phase = ((time - delay) % period) / period
    return time, numpy.where(phase < high, 1.8, 0.0) + 0.0 * time


def test_duty_of_a_known_square():
    time, signal = square(1e-9, 0.3, 20, delay=0.13e-9)
    assert vco.duty(time, signal, 0.9) == pytest.approx(0.3, abs=0.01)
    assert vco.duty(time, 1.8 - signal, 0.9) == pytest.approx(0.7, abs=0.01)


def test_duty_needs_edges():
    time = numpy.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        vco.duty(time, numpy.zeros_like(time), 0.9)


def test_settled_frequency_of_a_sine():
    time = numpy.linspace(0, 40e-9, 40001)
    signal = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 1.25e9 * time)
    hertz, _ = vco.settled_frequency(time, signal, 0.9, 10e-9)
    assert hertz == pytest.approx(1.25e9, rel=1e-4)


def test_drifting_frequency_fails():
    time = numpy.linspace(0, 40e-9, 40001)
    signal = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * (1e9 * time + 0.5 * 2e16 * time ** 2))
    with pytest.raises(MeasureError, match="still moving"):
        vco.settled_frequency(time, signal, 0.9, 10e-9)


def test_stopped_ring_fails():
    time = numpy.linspace(0, 40e-9, 4001)
    with pytest.raises(MeasureError, match="did not run"):
        vco.settled_frequency(time, numpy.full_like(time, 1.8), 0.9, 10e-9)


# CODES

@pytest.mark.parametrize("code, lines, binary", [(0, 0, 0), (33, 1, 1), (512, 16, 0), (1023, 31, 31)])
def test_dac_pins(code, lines, binary):
    therm, bits = vco.dac_pins(code)
    assert sum(therm) == lines and all(therm[:lines])
    assert sum(bit << index for index, bit in enumerate(bits)) == binary


@pytest.mark.parametrize("code", [-1, 1024, 2.5])
def test_bad_code_fails(code):
    with pytest.raises(vco.TuningError):
        vco.dac_pins(code)


def test_band_pins():
    assert vco.band_pins(5) == [True, False, True]
    with pytest.raises(vco.TuningError):
        vco.band_pins(8)
