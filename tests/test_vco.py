import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import spice, vco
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


def test_slow_ring_gives_a_short_window_and_not_a_stopped_one():
    time = numpy.linspace(0, 40e-9, 40001)
    signal = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 0.2e9 * time)
    with pytest.raises(vco.ShortWindow, match="only 6 rising edges"):
        vco.settled_frequency(time, signal, 0.9, 10e-9)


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


# WINDOWS OF ONE RUN

def stepped_wave(rates, bounds, chirp=0.0, points=40001):
    """Sine on clk_spine whose frequency is rates[k] from bounds[k] on, plus a chirp (Hz/s) in the last window."""
    time = numpy.linspace(0, bounds[-1], points)
    rate = numpy.select([time < bound for bound in bounds[1:-1]], rates[:-1], rates[-1])
    rate = rate + chirp * numpy.clip(time - bounds[-2], 0, None)
    phase = numpy.concatenate(([0.0], numpy.cumsum((rate[1:] + rate[:-1]) / 2 * numpy.diff(time))))
    wave = {"time": time, "v(clk_spine)": 0.9 + 0.9 * numpy.sin(2 * numpy.pi * phase)}
    for index, name in enumerate(vco.SUPPLIES):
        wave[f"i(vsupply_{name})"] = numpy.full_like(time, -(index + 1) * 1e-4)
    return wave


def two_windows():
    return [vco.Window(3, 0, 0.0, 0.0, 10e-9, 30e-9), vco.Window(3, 1023, 0.05, 30e-9, 35e-9, 50e-9)]


def test_two_windows_of_known_frequency():
    points = vco.read_windows(stepped_wave([800e6, 1.1e9], [0, 30e-9, 50e-9]), two_windows(), 1.8)
    assert [point.frequency for point in points] == [pytest.approx(800e6, rel=1e-4), pytest.approx(1.1e9, rel=1e-4)]
    assert [(point.band, point.code, point.offset) for point in points] == [(3, 0, 0.0), (3, 1023, 0.05)]
    assert [point.settle for point in points] == [pytest.approx(10e-9), pytest.approx(5e-9)]
    assert points[1].cycles == 16
    assert points[0].duty == pytest.approx(0.5, abs=0.01)
    assert points[1].currents["vco"] == pytest.approx(1e-4)
    assert points[1].power("dac", "pre") == pytest.approx(1.8 * 7e-4)


def test_window_starts_after_the_step():
    # The step at 30 ns lies before the second window's measuring starts, so its edges never mix in.
    points = vco.read_windows(stepped_wave([1.1e9, 800e6], [0, 30e-9, 50e-9]), two_windows(), 1.8)
    assert [point.frequency for point in points] == [pytest.approx(1.1e9, rel=1e-4), pytest.approx(800e6, rel=1e-4)]


def test_moving_window_fails():
    # 1.1 GHz rising by 10 MHz a ns: the halves of the second window differ by about 0.7 %.
    wave = stepped_wave([800e6, 1.1e9], [0, 30e-9, 50e-9], chirp=1e16)
    with pytest.raises(vco.Unsettled, match="band 3 code 1023 at \\+50 mV: frequency still moving") as failure:
        vco.read_windows(wave, two_windows(), 1.8)
    assert failure.value.index == 1


def test_moving_first_window_is_flagged_as_the_start():
    wave = stepped_wave([800e6, 1.1e9], [0, 30e-9, 50e-9])
    windows = two_windows()
    windows[0].start, windows[0].stop = 25e-9, 35e-9
    with pytest.raises(vco.Unsettled) as failure:
        vco.read_windows(wave, windows, 1.8)
    assert failure.value.index == 0


def test_garbled_waveforms_fail():
    wave = stepped_wave([800e6, 1.1e9], [0, 30e-9, 50e-9])
    del wave["i(vsupply_dac)"]
    with pytest.raises(MeasureError, match="no column i\\(vsupply_dac\\)"):
        vco.read_windows(wave, two_windows(), 1.8)

    wave = stepped_wave([800e6, 1.1e9], [0, 30e-9, 50e-9])
    wave["v(clk_spine)"][20000] = numpy.nan
    with pytest.raises(MeasureError, match="not a finite number"):
        vco.read_windows(wave, two_windows(), 1.8)

    wave = stepped_wave([800e6, 1.1e9], [0, 30e-9, 45e-9])
    with pytest.raises(MeasureError, match="before the last window ends"):
        vco.read_windows(wave, two_windows(), 1.8)

    wave = stepped_wave([800e6, 1.1e9], [0, 30e-9, 50e-9])
    wave["v(clk_spine)"][(wave["time"] > 36e-9)] = 1.8
    with pytest.raises(MeasureError, match="band 3 code 1023 at \\+50 mV: only 2 rising edges .* did not run"):
        vco.read_windows(wave, two_windows(), 1.8)


# SETTINGS IN ONE DECK

def test_plan_places_windows_back_to_back():
    windows = vco.plan([(2, 0, 0.0), (2, 512, 0.0)], settle=20e-9, step_settle=4e-9, cycles=10)
    assert windows[0].begin == 0 and windows[0].start == pytest.approx(20e-9)
    assert windows[1].begin == pytest.approx(windows[0].stop)
    assert windows[1].start - windows[1].begin == pytest.approx(4e-9)
    assert windows[1].stop - windows[1].start == pytest.approx(10 / vco.guess_frequency(2, 512, 0.0))


def test_band_lines_and_dac_current_step_at_each_window():
    windows = vco.plan([(5, 0, 0.0), (5, 33, 0.0), (4, 33, 0.0)])
    lines = dict(line.split(" ", 1) for line in vco.control_lines(windows) if line.startswith("v"))
    second, third = windows[1].begin, windows[2].begin
    assert "vtherm0" not in lines
    assert lines["vband0"] == f"band0_source 0 pwl(0 {{vdd}} {third:.6g} {{vdd}} {third + vco.EDGE:.6g} 0)"
    assert lines["vband2"] == "band2_source 0 {vdd}"
    drive = {0: (93e-6, 190e-6), 33: (97e-6, 190e-6)}
    sources = dict(line.split(" ", 1) for line in vco.drive_lines(windows, drive) if line.startswith("i"))
    assert sources["idac_out"] == (f"vdd_dac idac pwl(0 9.300000e-05 {second:.6g} 9.300000e-05 "
                                   f"{second + vco.EDGE:.6g} 9.700000e-05)")
    assert sources["idac_rest"] == (f"vdd_dac 0 pwl(0 9.700000e-05 {second:.6g} 9.700000e-05 "
                                    f"{second + vco.EDGE:.6g} 9.300000e-05)")
    with pytest.raises(vco.TuningError, match="33"):
        vco.deck(windows, "", 1e-11, {0: (93e-6, 190e-6)})


def test_sweep_on_a_shared_drive_runs_no_dac_and_needs_every_code(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("no simulation may start")

    monkeypatch.setattr(vco, "dac_drive", no_run)
    monkeypatch.setattr(spice, "run", no_run)
    with pytest.raises(vco.TuningError, match="768"):
        vco.sweep([(3, 512, 0.0), (3, 768, 0.0)], tmp_path, "band3", "* models", 1.8, drive={512: (140e-6, 191e-6)})


def dac_log(values):
    text = ["Circuit: * DAC into the ring"]
    for code, out, supply in values:
        text += [f"dac code {code}", f"i(vsense) = {out:e}", f"i(vsupply_dac) = {-supply:e}"]
    return "\n".join(text) + "\n"


def test_dac_currents_are_read_by_code():
    found = vco.read_dac(dac_log([(0, 93e-6, 190e-6), (512, 140e-6, 191e-6)]), [0, 512])
    assert found[0] == pytest.approx((93e-6, 190e-6), rel=1e-9)
    assert found[512] == pytest.approx((140e-6, 191e-6), rel=1e-9)


def test_dac_currents_missing_or_garbled_fail():
    with pytest.raises(MeasureError, match="512"):
        vco.read_dac(dac_log([(0, 93e-6, 190e-6)]), [0, 512])
    with pytest.raises(MeasureError, match="drawn"):
        vco.read_dac(dac_log([(0, 93e-6, 90e-6)]), [0])
    with pytest.raises(MeasureError, match="drawn"):
        vco.read_dac(dac_log([(0, -93e-6, 190e-6)]), [0])
    with pytest.raises(spice.SimulationError):
        vco.read_dac("dac code 0\ni(vsense) = nan?\n", [0])


def test_empty_plan_fails():
    with pytest.raises(vco.TuningError):
        vco.plan([])


def test_middle_overlap_is_minus_the_gap():
    assert vco.middle_overlap(gap_table()) == pytest.approx(-110.5 * MHZ, rel=1e-12)
    table = {(band, code): 1e9 / 1.15 ** band * scale
             for band in vco.BANDS for code, scale in zip(vco.CODES, (0.8, 0.9, 1.0, 1.1, 1.2))}
    assert vco.middle_overlap(table) == pytest.approx(0.065 * 1e9 / 1.15 ** 7, rel=1e-9)


# STEP RESPONSE

def settling_wave(before, after, begin, tau, stop, points=200001):
    """Sine whose frequency moves from before to after at begin, closing the gap as exp(-t / tau)."""
    time = numpy.linspace(0, stop, points)
    rate = numpy.where(time < begin, before, after + (before - after) * numpy.exp(-(time - begin) / tau))
    phase = numpy.concatenate(([0.0], numpy.cumsum((rate[1:] + rate[:-1]) / 2 * numpy.diff(time))))
    return time, 0.9 + 0.9 * numpy.sin(2 * numpy.pi * phase)


@pytest.mark.parametrize("before, after", [(800e6, 1.1e9), (1.1e9, 800e6)])
def test_settling_time_of_a_known_step(before, after):
    # The error falls from |before / after - 1| to 0.3 % after tau * ln(error / 0.003), within a cycle or so.
    tau = 2e-9
    time, signal = settling_wave(before, after, 30e-9, tau, 80e-9)
    expected = tau * math.log(abs(before / after - 1) / vco.SETTLED)
    found = vco.settling_time(time, signal, 0.9, 30e-9, after)
    assert found == pytest.approx(expected, abs=1.5e-9)
    slower = vco.settling_time(*settling_wave(before, after, 30e-9, 2 * tau, 80e-9), 0.9, 30e-9, after)
    assert slower == pytest.approx(2 * expected, abs=2e-9)


def test_settling_time_of_a_still_ring_is_its_first_edge():
    time, signal = settling_wave(1e9, 1e9, 30e-9, 2e-9, 60e-9)
    assert vco.settling_time(time, signal, 0.9, 30e-9, 1e9) <= 1e-9


def test_settling_time_needs_edges():
    time = numpy.linspace(0, 40e-9, 4001)
    with pytest.raises(MeasureError, match="did not run"):
        vco.settling_time(time, numpy.zeros_like(time), 0.9, 10e-9, 1e9)
    with pytest.raises(MeasureError, match="not positive"):
        vco.settling_time(*settling_wave(1e9, 1e9, 30e-9, 2e-9, 60e-9), 0.9, 30e-9, 0.0)


def test_one_long_cycle_is_not_settled():
    # Ten 1 ns cycles, the sixth 1 % long: the halves differ by 0.2 %, but that cycle lies 0.9 % off the mean.
    edges = numpy.arange(11) * 1e-9
    edges[6:] += 0.01e-9
    time = numpy.linspace(0, 10.5e-9, 105001)
    signal = numpy.zeros_like(time)
    for start in edges:
        signal[(time >= start) & (time < start + 0.5e-9)] = 1.8
    with pytest.raises(vco.Unsettled, match="one cycle is 0.89 % off"):
        vco.settled_frequency(time, signal, 0.9, 0.0)


def point(band, code, offset, settled_after, frequency=1e9, halves=(1e9, 1e9)):
    return vco.Point(band, code, offset, frequency, 0.5, settled_after=settled_after, halves=halves)


def test_worst_settling_takes_code_steps_only():
    points = [point(2, 0, 0.0, 20e-9), point(2, 256, 0.0, 4e-9), point(2, 512, 0.0, 7e-9),
              point(2, 512, 0.05, 30e-9), point(1, 512, 0.05, 25e-9), point(1, 768, 0.05, 5e-9)]
    assert vco.worst_settling(points) == pytest.approx(7e-9)
    points[1].settled_after, points[2].settled_after = 7e-9, 4e-9
    assert vco.worst_settling(points) == pytest.approx(7e-9)
    with pytest.raises(vco.TuningError, match="no DAC code step"):
        vco.worst_settling(points[2:5])


def test_kvp_and_its_spread():
    minus = point(3, 512, -0.05, 0, 790e6, (789.8e6, 790.2e6))
    plus = point(3, 512, 0.05, 0, 830e6, (830.0e6, 830.0e6))
    gain, spread = vco.kvp(minus, plus)
    assert gain == pytest.approx(400e6)
    # Early halves give 402 MHz/V, late halves 398 MHz/V.
    assert spread == pytest.approx(4e6 / 400e6)
    with pytest.raises(vco.TuningError, match="does not rise"):
        vco.kvp(plus, minus)


# HELD CODE

@pytest.mark.parametrize("temperature, near, far", [(27, [7, 47], [-40, 125]), (125, [105], [-40]),
                                                    (-40, [-20], [125]), (110, [90], [-40, 125])])
def test_drift_temperatures(temperature, near, far):
    assert vco.drift_temperatures(temperature) == (near, far)


def test_drift_temperatures_outside_the_range_fail():
    with pytest.raises(vco.TuningError, match="outside"):
        vco.drift_temperatures(150)


def test_drift_figures_of_known_points():
    held = {7: 1.01e9, 47: 0.98e9, -40: 1.05e9, 125: 0.96e9}
    figures = vco.drift_figures(27, 1e9, held)
    assert figures["drift_inward_pct"] == pytest.approx(-2.0)
    assert figures["drift_down_pct"] == pytest.approx(5.0)
    assert figures["drift_up_pct"] == pytest.approx(-4.0)
    assert figures["drift_span_pct"] == pytest.approx(9.0)
    held[7], held[47] = 0.98e9, 1.01e9
    assert vco.drift_figures(27, 1e9, held)["drift_inward_pct"] == pytest.approx(-2.0)


def test_drift_figures_at_a_hot_corner():
    figures = vco.drift_figures(125, 1e9, {105: 1.02e9, -40: 1.06e9})
    assert figures == {"drift_inward_pct": pytest.approx(2.0), "drift_down_pct": pytest.approx(6.0),
                       "drift_up_pct": 0.0, "drift_span_pct": pytest.approx(6.0)}


def test_drift_figures_need_every_point():
    with pytest.raises(vco.TuningError, match="no held-code frequency at 47, 125 C"):
        vco.drift_figures(27, 1e9, {7: 1e9, -40: 1e9})
    with pytest.raises(vco.TuningError, match="not a positive number"):
        vco.drift_figures(-40, 1e9, {-20: float("nan"), 125: 1e9})


def test_check_temperature():
    vco.check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000", 125, "held")
    with pytest.raises(spice.SimulationError, match="not -40 C"):
        vco.check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000", -40, "held")
    with pytest.raises(spice.SimulationError, match="does not state"):
        vco.check_temperature("no such line", -40, "held")


# MIDDLE HALVES

def test_margin_inside():
    # 1000 MHz: band 0's middle half 900 to 1100, 10 % below its top. 600 MHz: band 3's, 549 to 671.
    assert vco.margin_inside(gap_table(), 1000e6) == pytest.approx(10.0)
    assert vco.margin_inside(gap_table(), 600e6) == pytest.approx((600 / 549 - 1) * 100)
    # 400 MHz lies between band 5 (to 357.5) and band 4 (from 468).
    assert vco.margin_inside(gap_table(), 400e6) == pytest.approx((357.5 / 400 - 1) * 100)
    assert vco.margin_inside(renumbered(gap_table()), 600e6) == pytest.approx((600 / 549 - 1) * 100)


def test_span_per_code():
    assert vco.span_per_code(gap_table()) == pytest.approx(0.4 / 1023)
    table = gap_table()
    table[(0, 1023)] = 1300e6
    assert vco.span_per_code(table) == pytest.approx((0.4 * 7 + 0.5) / 8 / 1023)


def test_wide_table_from_a_case_file():
    table = vco.read_table(CASES / "tuning_wide.csv")
    assert vco.middle_coverage(table) == (pytest.approx(375.7703e6), pytest.approx(1450e6))
    assert vco.margin_inside(table, 600e6) > 3 and vco.margin_inside(table, 1000e6) > 3
    assert vco.middle_overlap(table) > 0


# WAITS

def test_plan_waits_longer_after_a_vprop_step_and_on_extra_waits():
    settings = [(3, 512, 0.0), (3, 512, -0.05), (3, 768, 0.0), (3, 1023, 0.0)]
    windows = vco.plan(settings, settle=20e-9, step_settle=10e-9, cycles=10, extra={3: 2})
    waits = [window.start - window.begin for window in windows]
    assert waits == [pytest.approx(20e-9), pytest.approx(vco.KVP_SETTLE), pytest.approx(vco.KVP_SETTLE),
                     pytest.approx(30e-9)]
    assert windows[1].stop - windows[1].start == pytest.approx(vco.KVP_CYCLES / vco.guess_frequency(3, 512, -0.05))
    assert windows[3].stop - windows[3].start == pytest.approx(10 / vco.guess_frequency(3, 1023, 0.0))


def test_guess_scale_takes_the_largest_ratio():
    points = [point(2, 512, 0.0, 0, 1.2 * vco.guess_frequency(2, 512, 0.0)),
              point(5, 0, 0.0, 0, 0.9 * vco.guess_frequency(5, 0, 0.0))]
    assert vco.guess_scale(points) == pytest.approx(1.2)
    assert vco.guess_scale(points[::-1]) == pytest.approx(1.2)
    assert vco.guess_frequency(2, 512, 0.0, 1.2) == pytest.approx(1.2 * vco.guess_frequency(2, 512, 0.0))
    with pytest.raises(vco.TuningError):
        vco.guess_scale([])


def test_dac_deck_sets_each_code_with_the_supply_value():
    deck = vco.dac_deck([33, 0], "", 1.71).split("\n")
    first = deck.index("alter vtherm0 dc = 1.71")
    assert deck[first + 31] == "alter vbin0 dc = 1.71" and deck[first + 32] == "alter vbin1 dc = 0"
    assert "alter vtherm1 dc = 0" in deck[first:first + 36]
    assert deck[first + 36:first + 39] == ["op", "echo dac code 33", "print i(vsense) i(vsupply_dac)"]
    assert not any("{vdd}" in line for line in deck if line.startswith("alter"))


# SUPPLY PUSHING

def test_pushing_band_holds_1_ghz_furthest_inside():
    # Band 1 holds 1000 MHz 3.7 % above its low end, band 2 5.9 % below its high end.
    assert vco.pushing_band(vco.read_table(CASES / "tuning_wide.csv")) == 2
    assert vco.pushing_band(gap_table()) == 0
    assert vco.pushing_band(renumbered(gap_table())) == 7


def test_pushing_band_fails_when_no_middle_half_holds_the_frequency():
    with pytest.raises(vco.TuningError, match="no band's middle half holds 400 MHz"):
        vco.pushing_band(gap_table(), 400e6)


def pushed(frequency, supply, band=2, code=512):
    return vco.Point(band, code, 0.0, frequency, 0.5, vdd=supply)


def test_pushing_slope():
    slope = vco.pushing(pushed(998e6, 1.78), pushed(1003e6, 1.82), 0.02)
    assert slope == pytest.approx(5e6 / 0.04)
    assert vco.pushing(pushed(1003e6, 1.78), pushed(998e6, 1.82), 0.02) == pytest.approx(-5e6 / 0.04)


def test_pushing_needs_matching_points():
    with pytest.raises(vco.TuningError, match="not 0.04 V"):
        vco.pushing(pushed(998e6, 1.78), pushed(1003e6, 1.83), 0.02)
    with pytest.raises(vco.TuningError, match="band, code or vprop"):
        vco.pushing(pushed(998e6, 1.78), pushed(1003e6, 1.82, band=1), 0.02)
    with pytest.raises(vco.TuningError, match="not a positive number"):
        vco.pushing(pushed(math.nan, 1.78), pushed(1003e6, 1.82), 0.02)


def test_supply_replaces_the_vdd_parameter_in_every_deck():
    drive = {512: (150e-6, 400e-6)}
    windows = vco.plan([(2, 512, 0.0)])
    deck = vco.at_supply(vco.deck(windows, "* models", 1e-12, drive), 1.82)
    assert "{vdd}" not in deck
    assert "vsupply_vco vdd_vco 0 1.82" in deck and ".ic v(xvco.a1)=0 v(xvco.b1)=1.82" in deck
    dac = vco.at_supply(vco.dac_deck([512], "* models", 1.82), 1.82)
    assert "{vdd}" not in dac and "vsupply vdd 0 1.82" in dac and "alter vtherm0 dc = 1.82" in dac
    assert vco.at_supply("v1 a 0 {vdd}", None) == "v1 a 0 {vdd}"
    with pytest.raises(vco.TuningError):
        vco.at_supply("v1 a 0 {vdd}", 18)


def test_sweep_at_its_own_supply_takes_no_given_dac_currents(tmp_path):
    with pytest.raises(vco.TuningError, match="at that supply"):
        vco.sweep([(2, 512, 0.0)], tmp_path, "push", "* models", vdd=1.8, supply=1.82, drive={512: (1e-4, 2e-4)})
