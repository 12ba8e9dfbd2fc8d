from pathlib import Path

import numpy
import pytest

from scofab import divider, spice

CASES = Path(__file__).parent / "cases" / "divider"
PERIOD = 1 / 1.4e9
VDD = 1.8


def edges(ratio, periods=6, delay=0.37, count=None):
    """Ring edges at whole periods and fb edges every ratio of them, delay ring periods late."""
    count = count or (periods + 2) * ratio
    ring = numpy.arange(count) * PERIOD
    fb = (numpy.arange(1, periods + 2) * ratio + delay) * PERIOD
    return ring, fb[fb < ring[-1]]


def wave_file(path, ring_edges, fb_edges, step=PERIOD / 50):
    """A wrdata table with square ring and fb waveforms rising at the given edges."""
    time = numpy.arange(0, ring_edges[-1] + 2 * PERIOD, step)
    ring = numpy.where(((time - ring_edges[0]) / PERIOD) % 1 < 0.5, VDD, 0.0)
    ring[time < ring_edges[0]] = 0.0
    fb = numpy.zeros_like(time)
    for start in fb_edges:
        fb[(time >= start) & (time < start + 2 * PERIOD)] = VDD
    current = numpy.full_like(time, -200e-6)
    numpy.savetxt(path, numpy.column_stack([time, ring, fb, current]), header="time v(ring) v(fb) i(vsupply_divider)",
                  comments="")
    return path


# SETTINGS

def test_ratio_splits_into_program_and_swallow():
    assert divider.settings(12) == (6, 0)
    assert divider.settings(13) == (6, 1)
    assert divider.settings(20) == (10, 0)


@pytest.mark.parametrize("ratio", [11, 21, 12.0, True, "13"])
def test_ratio_outside_range_fails(ratio):
    with pytest.raises(divider.DividerError, match="12 to 20"):
        divider.settings(ratio)


def test_deck_sets_program_bits_in_order():
    thirteen = divider.deck(13, "", "", 1e-12, 1e-9, 1e-10)
    assert "vp0 p0_source 0 0\n" in thirteen
    assert "vp1 p1_source 0 {vdd}\n" in thirteen
    assert "vp2 p2_source 0 {vdd}\n" in thirteen
    assert "vp3 p3_source 0 0\n" in thirteen
    assert "vs s_source 0 {vdd}\n" in thirteen
    twenty = divider.deck(20, "", "", 1e-12, 1e-9, 1e-10)
    assert "vp1 p1_source 0 {vdd}\n" in twenty
    assert "vp2 p2_source 0 0\n" in twenty
    assert "vp3 p3_source 0 {vdd}\n" in twenty
    assert "vs s_source 0 0\n" in twenty


def test_ring_clock_sets_code_and_band():
    top = divider.ring_clock(1023, 0).split("\n")
    dac = next(line for line in top if line.startswith("xdac")).split()
    assert dac[1:37] == ["vdd"] * 36
    vco = next(line for line in top if line.startswith("xvco")).split()
    assert vco[4:7] == ["0", "0", "0"] and vco[10] == "ring"
    low = divider.ring_clock(33, 1).split("\n")
    dac = next(line for line in low if line.startswith("xdac")).split()
    assert dac[1:37] == ["vdd"] + ["0"] * 30 + ["vdd", "0", "0", "0", "0"]
    vco = next(line for line in low if line.startswith("xvco")).split()
    assert vco[4:7] == ["vdd", "0", "0"]
    with pytest.raises(divider.DividerError, match="code"):
        divider.ring_clock(1024)


# COUNTING

@pytest.mark.parametrize("ratio", [12, 13, 20])
def test_known_ratio_counts_right(ratio):
    ring, fb = edges(ratio)
    periods = divider.fb_periods(ring, fb, 0)
    assert len(periods) == 6
    assert numpy.allclose(periods, ratio)
    assert divider.miscount(periods, ratio) is None


def test_fb_on_a_ring_edge_still_counts_right():
    ring, fb = edges(13, delay=1.0)
    fb += numpy.resize([1e-15, -1e-15], fb.size)
    assert divider.miscount(divider.fb_periods(ring, fb, 0), 13) is None


def test_missed_ring_edge_is_caught():
    ring, fb = edges(12)
    ring = numpy.delete(ring, 30)
    reason = divider.miscount(divider.fb_periods(ring, fb, 0), 12)
    assert reason is not None and "1 of 6" in reason and "11.00" in reason


def test_missed_fb_edge_is_caught():
    ring, fb = edges(20)
    reason = divider.miscount(divider.fb_periods(ring, numpy.delete(fb, 3), 0), 20)
    assert reason is not None and "40.00" in reason


def test_ratio_off_by_one_is_caught_both_ways():
    ring, fb = edges(13)
    periods = divider.fb_periods(ring, fb, 0)
    assert "not 12" in divider.miscount(periods, 12)
    assert "not 14" in divider.miscount(periods, 14)
    assert divider.miscount(periods, 13) is None


def test_one_long_and_one_short_period_are_both_caught():
    ring, fb = edges(12)
    fb[2] += PERIOD
    reason = divider.miscount(divider.fb_periods(ring, fb, 0), 12)
    assert "2 of 6" in reason and "13.00" in reason and "11.00" in reason


def test_periods_before_release_are_left_out():
    ring, fb = edges(12)
    early = numpy.concatenate([[3.5 * PERIOD], fb])
    assert divider.miscount(divider.fb_periods(ring, early, 0), 12) is not None
    assert divider.miscount(divider.fb_periods(ring, early, 4 * PERIOD), 12) is None


def test_too_few_periods_is_a_miss():
    ring, fb = edges(12, periods=3)
    reason = divider.miscount(divider.fb_periods(ring, fb, 0), 12)
    assert reason is not None and "only 3 fb periods" in reason


def test_fb_that_never_rises_is_a_miss():
    ring, _ = edges(12)
    assert "only 0" in divider.miscount(divider.fb_periods(ring, [], 0), 12)


# GARBLED INPUT

def test_garbled_edges_fail():
    ring, fb = edges(12)
    with pytest.raises(divider.DividerError, match="increasing"):
        divider.fb_periods(ring[::-1], fb, 0)
    with pytest.raises(divider.DividerError, match="finite"):
        divider.fb_periods(numpy.append(ring, numpy.nan), fb, 0)
    with pytest.raises(divider.DividerError, match="did not run"):
        divider.fb_periods([1e-9], fb, 0)


def test_waveform_file_counts_right(tmp_path):
    ring, fb = edges(13, periods=6, delay=0.6)
    reason, periods, hertz, watts = divider.read_counts(wave_file(tmp_path / "edges.txt", ring, fb), 13, VDD, 0)
    assert reason is None and len(periods) == 6
    assert hertz == pytest.approx(1.4e9, rel=1e-3)
    assert watts == pytest.approx(200e-6 * VDD, rel=1e-3)


def test_waveform_file_with_wrong_ratio_is_a_miss(tmp_path):
    ring, fb = edges(12, periods=6)
    reason, *_ = divider.read_counts(wave_file(tmp_path / "edges.txt", ring, fb), 13, VDD, 0)
    assert "not 13" in reason


def test_short_run_fails(tmp_path):
    ring, fb = edges(20, periods=6, count=100)
    with pytest.raises(divider.DividerError, match="too few"):
        divider.read_counts(wave_file(tmp_path / "edges.txt", ring, fb), 20, VDD, 0)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="was not written"):
        divider.read_counts(tmp_path / "edges.txt", 12, VDD)
    with pytest.raises(spice.SimulationError, match="not numbers"):
        divider.read_counts(CASES / "garbled.txt", 12, VDD)
    with pytest.raises(divider.DividerError, match="no column v\\(fb\\)"):
        divider.read_counts(CASES / "no_fb.txt", 12, VDD)


def test_no_ratios_fails(tmp_path):
    with pytest.raises(divider.DividerError, match="no ratios"):
        divider.divider_misses(tmp_path, "", "", ratios=())
