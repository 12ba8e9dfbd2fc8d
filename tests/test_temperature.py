import dataclasses
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import calibration, equations, temperature  # noqa: E402
from scofab.temperature import TemperatureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "temperature"
FIT = dataclasses.replace(calibration.NOMINAL, ring_shunt=10e-6, ring_amps=90e-6)
HELD = {-40.0: 960.0, 7.0: 990.0, 47.0: 1005.0, 125.0: 1020.0}


def table_tt():
    return temperature.drift_table(27.0, 1000.0, HELD)


# DRIFT TABLE

def test_drift_table_is_ratio_to_the_corner_in_rising_temperature():
    assert table_tt() == [(-40.0, 0.96), (7.0, 0.99), (27.0, 1.0), (47.0, 1.005), (125.0, 1.02)]


def test_drift_table_at_a_hot_corner_takes_its_inward_point_and_the_cold_end():
    table = temperature.drift_table(125.0, 1000.0, {105.0: 1010.0, -40.0: 950.0})
    assert table == [(-40.0, 0.95), (105.0, 1.01), (125.0, 1.0)]


def test_drift_table_without_an_inward_point_fails():
    held = dict(HELD)
    del held[47.0]
    with pytest.raises(TemperatureError, match="47"):
        temperature.drift_table(27.0, 1000.0, held)


@pytest.mark.parametrize("bad", [0.0, -5.0, float("nan"), "990"])
def test_drift_table_with_a_frequency_that_is_not_positive_fails(bad):
    with pytest.raises(TemperatureError):
        temperature.drift_table(27.0, 1000.0, {**HELD, 7.0: bad})


def test_ratio_between_points_is_linear():
    assert temperature.ratio_at(table_tt(), -16.5) == pytest.approx(0.975)
    assert temperature.ratio_at(table_tt(), 86.0) == pytest.approx(1.0125)


def test_ratio_outside_the_table_fails():
    with pytest.raises(TemperatureError, match="outside"):
        temperature.ratio_at(table_tt(), 130.0)


# CODES FROM THE FIT

def test_code_puts_the_scaled_ring_on_the_target():
    code = temperature.code_for(FIT, 3, 16, 0.98)
    assert 0 < code < 1023
    assert FIT.frequency(3, FIT.dac(code)) * 0.98 == pytest.approx(16 * equations.REFERENCE_HZ, rel=1e-9)


def test_slower_ring_asks_a_higher_code():
    table = table_tt()
    path = temperature.code_path(FIT, 2, 18, 500, table, [27.0, -40.0, 125.0])
    assert path[0] == pytest.approx(500)
    assert path[1] > 500 > path[2]


def test_code_past_a_rail_is_carried_on_beyond_it():
    low = temperature.code_for(FIT, 2, 18, 0.5)
    high = temperature.code_for(FIT, 2, 18, 2.0)
    assert high < 0 and low > 1023


def test_ramp_ends_leave_out_the_corner_temperature():
    assert temperature.ramp_ends(27.0) == [-40.0, 125.0]
    assert temperature.ramp_ends(125.0) == [-40.0]
    with pytest.raises(TemperatureError):
        temperature.ramp_ends(150.0)


def test_ramp_passes_every_point_of_the_table_on_its_way():
    assert temperature.ramp_knots(table_tt(), 27.0, -40.0) == [7.0, -40.0]
    assert temperature.ramp_knots(table_tt(), 27.0, 125.0) == [47.0, 125.0]


def test_predicted_margin_is_the_nearer_rail_along_the_ramp():
    table = table_tt()
    locks = {18: (2, 900)}
    cold = temperature.code_path(FIT, 2, 18, 900, table, [-40.0])[0]
    margins = temperature.predicted_margins(FIT, locks, table, 27.0)
    assert margins[18][-40.0] == pytest.approx(1023 - cold)
    assert margins[18][125.0] == pytest.approx(123)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_ratio_is_the_smallest_margin_in_either_order(order):
    values = {1: {-40.0: 50.0, 125.0: 300.0}, 2: {-40.0: 200.0, 125.0: 20.0}}
    names = {1: 13, 2: 19}
    margins = {names[key]: values[key] for key in order}
    assert temperature.worst_ratio(margins, -40.0) == 13
    assert temperature.worst_ratio(margins, 125.0) == 19


def test_ramp_rate_asks_its_share_of_the_slew_on_the_steepest_segment():
    table = table_tt()
    lines, rate = temperature.ramp_plan(FIT, 2, 18, 500, table, 27.0, -40.0)
    path = temperature.code_path(FIT, 2, 18, 500, table, [27.0, 7.0, -40.0])
    steepest = max(abs(path[1] - path[0]) / 20.0, abs(path[2] - path[1]) / 47.0)
    assert rate * 1e3 * steepest == pytest.approx(temperature.TRACKING * temperature.SLEW, rel=1e-9)
    assert [degrees for degrees, _ in lines] == [7.0, -40.0, -40.0]
    assert lines[0][1] * equations.TREF * rate * 1e3 == pytest.approx(20.0, rel=1e-4)
    assert lines[1][1] * equations.TREF * rate * 1e3 == pytest.approx(47.0, rel=1e-4)
    assert lines[2][1] == temperature.HOLD_CYCLES


def test_ramp_rate_is_never_below_the_realistic_rate():
    table = temperature.drift_table(27.0, 1000.0, {-40.0: 300.0, 7.0: 990.0, 47.0: 1005.0, 125.0: 1020.0})
    _, rate = temperature.ramp_plan(FIT, 2, 18, 500, table, 27.0, -40.0)
    assert rate == pytest.approx(temperature.REALISTIC)


# RECORDS

def test_ramp_record_from_a_run():
    record = temperature.read_ramp((CASES / "ramp_pass.log").read_text())
    assert record == {"ratio": 19, "band": 2, "start": 653, "lowest": 652, "highest": 661, "final": 661,
                      "losses": 0, "lock": 1, "move": 0, "search": 0, "cycles": 20200, "failed_after": 0}


@pytest.mark.parametrize("name", ["ramp_garbled.log", "ramp_cut_short.log"])
def test_ramp_record_garbled_or_missing_fails(name):
    with pytest.raises(TemperatureError):
        temperature.read_ramp((CASES / name).read_text())


def ramp_record(lowest, highest):
    return {"ratio": 20, "lowest": lowest, "highest": highest}


@pytest.mark.parametrize("reverse", [False, True])
def test_rail_margin_is_the_nearer_rail_of_the_worst_ramp_in_either_order(reverse):
    records = [ramp_record(40, 700), ramp_record(300, 1000)]
    assert temperature.rail_margin(records[::-1] if reverse else records) == 23
    records = [ramp_record(12, 700), ramp_record(300, 1000)]
    assert temperature.rail_margin(records[::-1] if reverse else records) == 12


def test_rail_margin_of_no_ramp_fails():
    with pytest.raises(TemperatureError):
        temperature.rail_margin([])


def test_relock_record_from_a_run():
    record = temperature.read_relock((CASES / "relock_pass.log").read_text())
    assert record["ratio"] == 19 and record["to"] == 7.0 and record["drift"] == pytest.approx(0.992444)
    assert record["us"] == pytest.approx(1.7901) and record["lock"] == 1
    assert (record["code"], record["to_code"]) == (653, 669)


def test_relock_record_missing_fails():
    with pytest.raises(TemperatureError):
        temperature.read_relock((CASES / "relock_cut_short.log").read_text())


def wake_record(ratio, us, lock=1, failed=(), failed_after=0):
    return {"ratio": ratio, "to": 7.0, "us": us, "lock": lock, "failed": list(failed), "failed_after": failed_after}


@pytest.mark.parametrize("reverse", [False, True])
def test_relock_time_is_the_longest_in_either_order(reverse):
    records = [wake_record(20, 1.5), wake_record(13, 3.25)]
    assert temperature.relock_time(records[::-1] if reverse else records) == 3.25


HELD_FAIL = "FAIL drift_wake: wake at N = 20: last edge off by 100 ps or more at 2152 of 2500, lock 1, search 0"


@pytest.mark.parametrize("record", [wake_record(20, -1.0), wake_record(20, 1.0, lock=0),
                                    wake_record(20, 1.0, failed=["FAIL drift_wake: UP and DN high together"],
                                                failed_after=1),
                                    wake_record(20, 1.0, failed=[HELD_FAIL], failed_after=2)])
def test_wake_that_failed_another_check_fails(record):
    with pytest.raises(TemperatureError):
        temperature.relock_time([wake_record(13, 1.0), record])


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("us", [43.07, -1.0])
def test_wake_that_did_not_hold_reads_as_the_whole_watch(reverse, us):
    records = [wake_record(13, 1.0), wake_record(20, us, failed=[HELD_FAIL], failed_after=1)]
    assert temperature.relock_time(records[::-1] if reverse else records) == 50.0


def test_check_failed_in_the_cold_start_before_standby_leaves_the_relock_time():
    record = wake_record(20, 2.5, failed=["FAIL drift_wake: fb period of 40.000 ring cycles"])
    assert temperature.relock_time([wake_record(13, 1.0), record]) == 2.5


def test_cold_locks_need_every_log(tmp_path):
    (tmp_path / "cold_ratio12.log").write_text("LOCK band 5 code 429 trim 20 slope 100 moves 0 cycles 2000 (x)\n")
    assert temperature.cold_locks(tmp_path, (12,)) == {12: (5, 429)}
    with pytest.raises(TemperatureError, match="N = 13"):
        temperature.cold_locks(tmp_path, (12, 13))


# RUNS IN ICARUS

def test_wake_after_a_larger_drift_takes_longer(tmp_path):
    program = calibration.build(tmp_path / "build", FIT)
    small = temperature.wake(program, tmp_path / "small", 20, table_tt(), 27.0, 47.0)
    large = temperature.wake(program, tmp_path / "large", 20, table_tt(), 27.0, 7.0)
    assert small["drift"] == pytest.approx(1.005) and large["drift"] == pytest.approx(0.99)
    assert large["to_code"] > large["code"] and small["to_code"] < small["code"]
    assert 0.2 < small["us"] < 5.0 and not small["failed"]
    assert large["us"] > small["us"] and not large["failed"]


def test_ramp_follows_the_drift_table(tmp_path):
    program = calibration.build(tmp_path / "build", FIT)
    table = temperature.drift_table(27.0, 1000.0, {-40.0: 998.0, 7.0: 998.0, 47.0: 1000.0, 125.0: 1000.0})
    record = temperature.ramp(program, tmp_path / "ramp", 20, table, 27.0, [(7.0, 8000), (7.0, 3000)])
    expected = temperature.code_path(FIT, record["band"], 20, record["start"], table, [7.0])[0]
    assert record["lock"] == 1 and record["losses"] == 0
    assert abs(record["final"] - expected) <= 2
    assert record["highest"] >= record["final"] > record["start"]
