from pathlib import Path

import numpy
import pytest

from scofab import dac, spice

CASES = Path(__file__).parent / "cases" / "dac"
LSB = 35e-9
OFFSET = 82e-6


def staircase(steps=None, lsb=LSB):
    """idac at codes 0..1023 with equal steps, except the given steps (code: size in LSB) into a code."""
    step = numpy.full(dac.CODES - 1, 1.0)
    for code, size in (steps or {}).items():
        step[code - 1] = size
    return OFFSET + lsb * numpy.concatenate(([0.0], numpy.cumsum(step)))


def table(codes, current):
    return {"v-sweep": numpy.asarray(codes, float), "idac": numpy.asarray(current, float)}


# LINEARITY
def test_straight_line_has_no_error():
    result = dac.linearity(staircase())
    assert numpy.abs(result["dnl"]).max() < 1e-9
    assert result["inl_max_lsb"] < 1e-9
    assert result["carry_spread_lsb"] < 1e-9
    assert result["lsb"] == pytest.approx(LSB, rel=1e-9)


def test_missing_step_gives_minus_one_at_its_code():
    result = dac.linearity(staircase({300: 0.0}))
    assert result["dnl_min_lsb"] == pytest.approx(-1.0, abs=1e-9)
    assert result["dnl_min_code"] == 300
    assert result["dnl_max_lsb"] == pytest.approx(1023 / 1022 - 1, abs=1e-9)
    assert result["inl_max_lsb"] == pytest.approx(723 / 1022, abs=1e-9)
    assert result["inl_max_code"] == 300


def test_double_step_and_scale():
    result = dac.linearity(staircase({700: 2.0}))
    assert result["dnl_max_lsb"] == pytest.approx(2 * 1023 / 1024 - 1, abs=1e-9)
    assert result["dnl_max_code"] == 700
    assert result["lsb"] == pytest.approx(LSB * 1024 / 1023, rel=1e-9)

    doubled = dac.linearity(2 * staircase({700: 2.0}))
    assert doubled["lsb"] == pytest.approx(2 * result["lsb"], rel=1e-9)
    assert doubled["dnl_max_lsb"] == pytest.approx(result["dnl_max_lsb"], abs=1e-9)
    assert dac.linearity(staircase(lsb=LSB / 2))["lsb"] == pytest.approx(LSB / 2, rel=1e-9)


@pytest.mark.parametrize("first, second, worst", [(0.3, 0.6, 200), (0.6, 0.3, 800)])
def test_smallest_step_in_both_orders(first, second, worst):
    result = dac.linearity(staircase({200: first, 800: second}))
    assert result["dnl_min_code"] == worst
    assert result["dnl_min_lsb"] == pytest.approx(min(first, second) * 1023 / (1023 - 1.1) - 1, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(1.8, 1.5, 100), (1.5, 1.8, 900)])
def test_largest_step_in_both_orders(first, second, worst):
    result = dac.linearity(staircase({100: first, 900: second}))
    assert result["dnl_max_code"] == worst
    assert result["dnl_max_lsb"] == pytest.approx(max(first, second) * 1023 / (1023 + 1.3) - 1, abs=1e-9)


@pytest.mark.parametrize("rise, dip, worst", [(0.9, 0.4, 256), (0.4, 0.9, 768)])
def test_inl_takes_either_sign(rise, dip, worst):
    result = dac.linearity(staircase({256: 1 + rise, 257: 1 - rise, 768: 1 - dip, 769: 1 + dip}))
    assert result["inl_max_code"] == worst
    assert result["inl_max_lsb"] == pytest.approx(max(rise, dip), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_carry_spread_uses_only_carries(order):
    carries = {32 * unit: 1 + order * 0.01 * unit for unit in range(1, 32)}
    carries[33] = 3.0
    result = dac.linearity(staircase(carries))
    average = (1023 + order * 0.01 * 496 + 2.0) / 1023
    assert result["carry_spread_lsb"] == pytest.approx(0.30 / average, abs=1e-9)
    assert result["carries"].size == 31


# BAD INPUT
def test_short_or_flat_or_broken_input_fails():
    with pytest.raises(dac.LinearityError, match="at least"):
        dac.linearity(staircase()[:40])
    with pytest.raises(dac.LinearityError, match="does not rise"):
        dac.linearity(staircase()[::-1])
    broken = staircase()
    broken[17] = numpy.nan
    with pytest.raises(dac.LinearityError, match="code 17"):
        dac.linearity(broken)


def staircase_table(current, hold=dac.HOLD, glitch=5e-6):
    """A staircase as ngspice writes it: two time points a code, the first at the switch and off by the glitch."""
    time, code, value = [0.0], [0.0], [current[0] + glitch]
    for index, level in enumerate(current):
        applied = max(index - 0.25, 0) * hold
        if index:
            time.append(applied)
            code.append(index)
            value.append(level + glitch)
        time.append(applied + 0.75 * hold - (0.25 * hold if not index else 0))
        code.append(index)
        value.append(level)
    return {"time": numpy.array(time), "v(code)": numpy.array(code, float), "idac": numpy.array(value)}


def test_sweep_takes_the_settled_point_of_every_code():
    current = staircase({300: 0.0})
    assert numpy.array_equal(dac.read_sweep(staircase_table(current)), current)


def test_sweep_table_must_hold_every_code():
    columns = staircase_table(staircase())
    skipped = {name: numpy.delete(values, [8, 9]) for name, values in columns.items()}
    with pytest.raises(dac.LinearityError, match="row 8 holds step 5 after step 3"):
        dac.read_sweep(skipped)
    short = {name: values[:-4] for name, values in columns.items()}
    with pytest.raises(dac.LinearityError, match="ends at step 1021, not 1023"):
        dac.read_sweep(short)
    early = dict(columns, time=columns["time"].copy())
    early["time"][11] -= 0.6 * dac.HOLD
    with pytest.raises(dac.LinearityError, match="step 5 was last sampled 0.15 of a hold"):
        dac.read_sweep(early)
    unswitched = {name: numpy.delete(values, 10) for name, values in columns.items()}
    with pytest.raises(dac.LinearityError, match="step 5 was last sampled 0.75 of a hold after it was applied, in 1 time"):
        dac.read_sweep(unswitched)
    with pytest.raises(dac.LinearityError, match="not time, idac and v\\(code\\)"):
        dac.read_sweep(spice.read_table(CASES / "sweep_wrong_names.txt"))
    with pytest.raises(dac.LinearityError, match="ends at step 3"):
        dac.read_sweep(spice.read_table(CASES / "sweep_short.txt"))
    with pytest.raises(spice.SimulationError, match="not numbers"):
        spice.read_table(CASES / "sweep_garbled.txt")
    with pytest.raises(spice.SimulationError, match="was not written"):
        spice.read_table(CASES / "sweep_absent.txt")


def test_code_clock_holds_each_code(tmp_path):
    deck = ["* code clock", f"bcode code 0 {dac.code_clock(1e-3)}", "rcode code 0 1k", ".option method=gear trtol=1e7",
            ".control", "set wr_singlescale", "set wr_vecnames", "tran 0.5m 7.5m 0 0.5m",
            "wrdata clock.txt v(code)", ".endc", ".end"]
    spice.run("\n".join(deck), tmp_path, "clock")
    columns = spice.read_table(tmp_path / "clock.txt")
    rows = dac.settled_rows(columns["time"], columns["v(code)"], 8, 1e-3)
    assert numpy.array_equal(columns["v(code)"][rows], numpy.arange(8))
    assert numpy.all(columns["time"][rows][1:] - (numpy.arange(1, 8) - 0.25) * 1e-3 >= 0.5e-3)


# CODE LINES
def test_code_lines():
    assert dac.code_lines(0) == [0] * 36
    assert dac.code_lines(1023) == [1] * 36
    assert dac.code_lines(32 * 5 + 19) == [1] * 5 + [0] * 26 + [1, 1, 0, 0, 1]
    with pytest.raises(dac.LinearityError, match="outside"):
        dac.code_lines(1024)


def test_bench_drivers_follow_the_code(tmp_path):
    names = dac.line_names()
    lines = ["* code line drivers", "vcode code 0 0"]
    lines += [f"b{name} {name} 0 {dac.line_source(index, 1.8)}" for index, name in enumerate(names)]
    lines += [f"r{name} {name} 0 1k" for name in names]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "dc vcode 0 1023 1",
              f"wrdata lines.txt {' '.join(f'v({name})' for name in names)}", ".endc", ".end"]
    spice.run("\n".join(lines), tmp_path, "lines")
    columns = spice.read_table(tmp_path / "lines.txt")
    levels = numpy.column_stack([columns[f"v({name})"] for name in names]) > 0.9
    expected = numpy.array([dac.code_lines(code) for code in range(dac.CODES)], bool)
    assert numpy.array_equal(columns["v-sweep"], numpy.arange(dac.CODES))
    assert numpy.array_equal(levels, expected)


# COMPLIANCE
def test_compliance_table_takes_settled_points():
    steps = dac.compliance_steps()
    voltage = 0.3 + 0.01 * numpy.arange(steps)
    settled = staircase_table(100e-6 + 1e-6 * voltage)
    columns = {"time": settled["time"], "v(level)": settled["v(code)"], "idac_1023": settled["idac"],
               "v(forced)": 0.3 + 0.01 * settled["v(code)"]}
    forced, current = dac.read_compliance(columns, 1023, steps)
    assert numpy.allclose(forced, voltage)
    assert numpy.array_equal(current, 100e-6 + 1e-6 * voltage)
    with pytest.raises(dac.LinearityError, match="not \\['idac_0'"):
        dac.read_compliance(columns, 0, steps)


def test_compliance_of_a_sloped_source():
    voltage = numpy.linspace(0.3, 1.2, 91)
    current = 100e-6 * (1 - 0.01 * (voltage - 0.75))
    assert dac.compliance(voltage, current, 0.4, 1.1) == pytest.approx(0.0035, rel=1e-6)
    with pytest.raises(dac.LinearityError, match="does not cover"):
        dac.compliance(voltage[voltage < 1.0], current[voltage < 1.0], 0.4, 1.1)
    with pytest.raises(dac.LinearityError, match="not a current out of the DAC"):
        dac.compliance(voltage, -current, 0.4, 1.1)
