from pathlib import Path

import numpy
import pytest

from scofab import spice, standby

CASES = Path(__file__).parent / "cases" / "standby"
VDD = 1.8
STEP = 5e-12
RAMP = 40e-12
PERIOD = 1e-9
FIRST_EDGE = 8e-9  # after the wake
SETTLING = [1.30e-9, 1.10e-9, 1.05e-9, 1.02e-9, 1.005e-9]
CURRENTS = {"bias": (130e-6, 130e-6), "dac": (150e-6, 150e-6), "vco": (700e-6, 30e-6)}  # running, standby


def ring_edges(before=PERIOD, after=PERIOD, settling=SETTLING, standby_edges=(), first_edge=FIRST_EDGE):
    edges = list(numpy.arange(1e-9, standby.SLEEP, before))
    edges += list(standby_edges)
    edge = standby.WAKE + first_edge
    for period in settling:
        edges.append(edge)
        edge += period
    while edge < standby.STOP + 2 * after:
        edges.append(edge)
        edge += after
    return numpy.array(edges)


def fb_edges(edges, counts=None):
    """fb rising 0.1 ns after the first ring edge after the wake and then after every RATIO ring edges."""
    woken = [edge for edge in edges if edge > standby.WAKE]
    if not woken:
        return []
    counts = list(counts or []) + [standby.RATIO] * len(woken)
    rises, index = [], 0
    for count in counts:
        if index >= len(woken):
            break
        rises.append(woken[index] + 0.1e-9)
        index += count
    return rises


def pulses(time, rises, width=2e-9):
    signal = numpy.zeros_like(time)
    for rise in rises:
        signal[(time >= rise) & (time < rise + width)] = VDD
    return signal


def wave_file(path, edges, enable=(standby.SLEEP, standby.WAKE), divider_edges=(), drop=None, currents=CURRENTS,
              counts=None, fb_rises=None):
    """A wrdata table with a square clock rising at the given edges, en, the divider and the supply currents."""
    time = numpy.arange(0, standby.STOP + 1e-9, STEP)
    corners = [(0.0, 0.0)]
    for start, end in zip(edges[:-1], edges[1:]):
        middle = start + min(end - start, 2 * PERIOD) / 2
        corners += [(start - RAMP / 2, 0.0), (start + RAMP / 2, VDD), (middle - RAMP / 2, VDD), (middle + RAMP / 2, 0.0)]
    clock = numpy.interp(time, *zip(*corners))
    fall, rise = enable
    en = numpy.where((time >= fall) & (time < rise), 0.0, VDD) if fall < rise else \
        numpy.where((time >= rise) & (time < fall), VDD, 0.0)
    prescaled = numpy.zeros_like(time)
    for index, edge in enumerate(sorted(divider_edges)):
        prescaled[time >= edge] = VDD * ((index + 1) % 2)
    fb = pulses(time, fb_edges(edges, counts) if fb_rises is None else fb_rises)
    columns = {"time": time, "v(clk_spine)": clock, "v(en)": en, "v(prescaled)": prescaled, "v(ring)": clock,
               "v(fb)": fb}
    asleep = (time >= standby.SLEEP + 2e-9) & (time < standby.WAKE + 5e-9)
    for block in standby.BLOCKS:
        running, resting = currents.get(block, (50e-6, 1e-9))
        columns[f"i(vsupply_{block})"] = -numpy.where(asleep, resting, running)
    if drop:
        del columns[drop]
    numpy.savetxt(path, numpy.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return spice.read_table(path)


def read(tmp_path, **options):
    keys = ("before", "after", "settling", "standby_edges", "first_edge")
    edge_options = {key: options.pop(key) for key in keys if key in options}
    return standby.read(wave_file(tmp_path / "wave.txt", ring_edges(**edge_options), **options), VDD)


# FIGURES

def test_currents_frequencies_and_restart(tmp_path):
    result = read(tmp_path)
    assert result.standby_a == pytest.approx(310e-6, rel=1e-3)
    assert result.running_a == pytest.approx(980e-6, rel=1e-3)
    assert result.before_hz == pytest.approx(1e9, rel=1e-4)
    assert result.after_hz == pytest.approx(1e9, rel=1e-4)
    assert result.restart_s == pytest.approx(FIRST_EDGE + sum(SETTLING[:4]), abs=0.05e-9)
    assert result.standby_divider_edges == 0
    assert result.standby_fb_edges == 0
    assert result.restarted
    figures = result.figures()
    assert figures["standby_ua"] == pytest.approx(310, rel=1e-3)
    assert figures["restart_ns"] == pytest.approx(12.47, abs=0.05)
    assert figures["wake_count_first"] == 13
    assert figures["wake_count_error"] == 0


def test_shift_has_its_sign(tmp_path):
    faster = read(tmp_path, after=0.995e-9).figures()["wake_shift_pct"]
    slower = read(tmp_path, before=0.995e-9).figures()["wake_shift_pct"]
    assert faster == pytest.approx(100 / 0.995 - 100, abs=0.01)
    assert slower == pytest.approx(99.5 - 100, abs=0.01)


def test_divider_edges_in_standby_are_counted(tmp_path):
    edges = [standby.SLEEP + 5e-9, standby.SLEEP + 6e-9, standby.SLEEP + 8e-9]
    assert read(tmp_path, divider_edges=edges).standby_divider_edges == 3
    assert read(tmp_path, divider_edges=[standby.SLEEP + 1e-9]).standby_divider_edges == 0


# COUNT AFTER THE WAKE

def test_count_error_takes_the_worst_period_in_either_order(tmp_path):
    assert read(tmp_path, counts=[14, 13]).figures()["wake_count_error"] == 1
    assert read(tmp_path, counts=[13, 14]).figures()["wake_count_error"] == 1
    short = read(tmp_path, counts=[13, 11]).figures()
    assert short["wake_count_error"] == 2
    assert short["wake_count_first"] == 13
    assert read(tmp_path, counts=[26]).figures()["wake_count_first"] == 26


def test_whole_counts_start_after_the_wake():
    ring = numpy.arange(1, 40) * 1e-9
    fb = numpy.array([2.1e-9, 15.1e-9, 22.1e-9, 35.1e-9])
    assert standby.whole_counts(ring, fb, 10e-9) == [7, 13]
    assert standby.whole_counts(ring, fb, 0.0) == [13, 7, 13]
    assert standby.whole_counts(ring, fb[:1], 0.0) == []


def test_fb_edges_in_standby_are_counted(tmp_path):
    rises = fb_edges(ring_edges()) + [standby.SLEEP + 5e-9, standby.SLEEP + 9e-9]
    result = read(tmp_path, fb_rises=sorted(rises))
    assert result.standby_fb_edges == 4
    assert result.figures()["wake_count_error"] == 0


def test_restarted_ring_without_a_whole_fb_period_fails(tmp_path):
    with pytest.raises(standby.StandbyError, match="no whole fb period"):
        read(tmp_path, fb_rises=[standby.WAKE + 9e-9])
    with pytest.raises(standby.StandbyError, match="no whole fb period"):
        read(tmp_path, fb_rises=[])


# RESTART

def test_ring_that_never_restarts_reads_as_the_whole_window(tmp_path):
    edges = numpy.arange(1e-9, standby.SLEEP, PERIOD)
    result = standby.read(wave_file(tmp_path / "wave.txt", edges), VDD)
    assert not result.restarted
    assert result.restart_s == pytest.approx(52e-9, abs=0.1e-9)
    figures = result.figures()
    assert figures["restart_ns"] > 40
    assert "wake_shift_pct" not in figures and "after_mhz" not in figures and "wake_count_error" not in figures
    assert figures["standby_ua"] == pytest.approx(310, rel=1e-3)


def test_ring_still_settling_at_the_end_reads_as_the_whole_window(tmp_path):
    result = read(tmp_path, first_edge=36e-9, settling=list(numpy.linspace(1.3e-9, 1.05e-9, 20)))
    assert not result.restarted
    assert result.figures()["restart_ns"] == pytest.approx(52, abs=0.1)
    assert not read(tmp_path, settling=[1.0e-9, 1.02e-9] * 30).restarted


def test_late_restart_is_measured(tmp_path):
    late = read(tmp_path, first_edge=41e-9, settling=[])
    assert late.restarted
    assert late.figures()["restart_ns"] == pytest.approx(41, abs=0.05)
    assert late.counts == [] and "wake_count_error" not in late.figures()
    slow = read(tmp_path, first_edge=30e-9)
    assert slow.figures()["restart_ns"] == pytest.approx(30 + sum(SETTLING[:4]) * 1e9, abs=0.05)
    assert slow.figures()["wake_count_error"] == 0


def test_restart_takes_the_last_period_outside_the_tolerance():
    wake = 0.0
    late = numpy.cumsum([5e-9, 1.3e-9, 1e-9, 1e-9, 1.05e-9] + [1e-9] * 10)
    early = numpy.cumsum([5e-9, 1.05e-9, 1e-9, 1e-9, 1.3e-9] + [1e-9] * 10)
    assert standby.restart_time(late, wake, 1e9) == pytest.approx(9.35e-9)
    assert standby.restart_time(early, wake, 1e9) == pytest.approx(9.35e-9)
    first = numpy.cumsum([5e-9, 1.3e-9] + [1e-9] * 10)
    assert standby.restart_time(first, wake, 1e9) == pytest.approx(6.3e-9)
    clean = numpy.cumsum([5e-9] + [1e-9] * 10)
    assert standby.restart_time(clean, wake, 1e9) == pytest.approx(5e-9)


def test_restart_counts_only_edges_after_the_wake():
    edges = numpy.concatenate([numpy.arange(0, 10e-9, 1e-9), 20e-9 + numpy.arange(12) * 1e-9])
    assert standby.restart_time(edges, 12e-9, 1e9) == pytest.approx(8e-9)


def test_restart_fails_without_a_settled_end():
    edges = numpy.cumsum([5e-9] + [1e-9] * 8 + [1.3e-9])
    with pytest.raises(standby.StandbyError, match="not settled"):
        standby.restart_time(edges, 0.0, 1e9)
    with pytest.raises(standby.StandbyError, match="did not restart"):
        standby.restart_time(numpy.array([5e-9, 6e-9]), 0.0, 1e9)
    with pytest.raises(standby.StandbyError, match="not positive"):
        standby.restart_time(edges, 0.0, 0.0)


# BAD RUNS

def test_ring_that_keeps_running_fails(tmp_path):
    edges = numpy.arange(standby.SLEEP + 4e-9, standby.WAKE, 1e-9)
    with pytest.raises(standby.StandbyError, match="kept running"):
        read(tmp_path, standby_edges=edges)


def test_ring_that_never_runs_fails(tmp_path):
    edges = numpy.concatenate([[1e-9, 2e-9], standby.WAKE + FIRST_EDGE + numpy.arange(60) * PERIOD])
    with pytest.raises(standby.StandbyError, match="before standby; the ring did not run"):
        standby.read(wave_file(tmp_path / "wave.txt", edges), VDD)


def test_unsettled_ring_before_standby_fails(tmp_path):
    edges = ring_edges()
    edges[(edges > 25e-9) & (edges < standby.SLEEP)] += 0.2e-9
    with pytest.raises(standby.StandbyError, match="not settled before standby"):
        standby.read(wave_file(tmp_path / "wave.txt", edges), VDD)


def test_enable_in_the_wrong_order_fails(tmp_path):
    with pytest.raises(standby.StandbyError, match="en must fall once"):
        read(tmp_path, enable=(standby.WAKE, standby.SLEEP))


def test_missing_column_fails(tmp_path):
    with pytest.raises(standby.StandbyError, match="no column i\\(vsupply_dac\\)"):
        read(tmp_path, drop="i(vsupply_dac)")
    with pytest.raises(standby.StandbyError, match="no column v\\(fb\\)"):
        read(tmp_path, drop="v(fb)")


def test_short_run_fails(tmp_path):
    wave = wave_file(tmp_path / "wave.txt", ring_edges())
    keep = wave["time"] < standby.AFTER[0]
    with pytest.raises(standby.StandbyError, match="before the window after the wake ends"):
        standby.read({name: column[keep] for name, column in wave.items()}, VDD)


def test_value_that_is_not_a_number_fails(tmp_path):
    wave = wave_file(tmp_path / "wave.txt", ring_edges())
    wave["i(vsupply_vco)"][100] = numpy.nan
    with pytest.raises(standby.StandbyError, match="not a finite number"):
        standby.read(wave, VDD)


@pytest.mark.parametrize("later", [-60e-6, -20e-6])
def test_standby_current_still_moving_has_no_figure(tmp_path, later):
    wave = wave_file(tmp_path / "wave.txt", ring_edges())
    middle = sum(standby.STANDBY_WINDOW) / 2
    wave["i(vsupply_vco)"][(wave["time"] > middle) & (wave["time"] < standby.WAKE)] = later
    result = standby.read(wave, VDD)
    assert result.standby_a is None
    assert result.standby_halves[0] == pytest.approx(310e-6, rel=2e-3)
    assert result.standby_halves[1] == pytest.approx(280e-6 - later, rel=2e-3)
    figures = result.figures()
    assert "standby_ua" not in figures
    assert figures["restart_ns"] == pytest.approx(12.47, abs=0.05)


def test_standby_current_within_the_settling_band_is_kept(tmp_path):
    wave = wave_file(tmp_path / "wave.txt", ring_edges())
    middle = sum(standby.STANDBY_WINDOW) / 2
    wave["i(vsupply_vco)"][(wave["time"] > middle) & (wave["time"] < standby.WAKE)] = -34e-6
    assert standby.read(wave, VDD).standby_a == pytest.approx(312e-6, rel=2e-3)


def test_garbled_wave_fails():
    with pytest.raises(spice.SimulationError, match="not numbers"):
        spice.read_table(CASES / "wave_garbled.txt")


def test_too_few_steps_a_cycle_fail(tmp_path):
    result = read(tmp_path)
    standby.check_steps(result, 1 / (50 * 1e9))
    with pytest.raises(standby.StandbyError, match="fewer than 50"):
        standby.check_steps(result, 1 / (40 * 1e9))


# CUT FROM THE TOP

def test_cut_keeps_the_blocks_on_their_own_supplies():
    kept, loads = standby.cut((CASES / "top.spice").read_text())
    assert kept[0] == "xbias vdd_bias 0 vdd_bias settle vbn vbp vbcn vbcp vbt vcm scofab_bias"
    assert kept[1] == "xdac therm0 bin0 vbt vbcp settle idac vdd_dac 0 scofab_dac"
    assert [line.split()[0] for line in kept] == ["xbias", "xdac", "xvco", "xoutbuf", "xprescaler", "xcounter"]
    assert loads == ["cw_ring ring 0 15f", "cw_vbt vbt 0 30f"]
    assert standby.enable_ties(kept) == {"bias": "vdd_bias", "vco": "en"}


def test_cut_needs_exactly_one_instance_a_block():
    with pytest.raises(standby.StandbyError, match="2 instances xbias"):
        standby.cut((CASES / "top_two_biases.spice").read_text())
    with pytest.raises(standby.StandbyError, match="0 instances xcp"):
        standby.cut((CASES / "top.spice").read_text(), blocks=("cp",))
    with pytest.raises(standby.StandbyError, match="no .subckt scofab_pll"):
        standby.cut((CASES / "wave_garbled.txt").read_text())


# DECK

def test_deck_holds_the_code_band_and_timeline():
    text = standby.deck(".include cells", 3, 20e-12, top_text=(CASES / "top.spice").read_text())
    lines = text.split("\n")
    assert "vtherm15 therm15_source 0 {vdd}" in lines
    assert "vtherm16 therm16_source 0 0" in lines
    assert all(f"vbin{bit} bin{bit}_source 0 0" in lines for bit in range(5))
    assert ["vband0 band0_source 0 {vdd}", "vband1 band1_source 0 {vdd}", "vband2 band2_source 0 0"] == \
        [line for line in lines if line.startswith("vband")]
    assert ["vp0 p0_source 0 0", "vp1 p1_source 0 {vdd}", "vp2 p2_source 0 {vdd}", "vp3 p3_source 0 0"] == \
        [line for line in lines if line.startswith("vp") and line[2].isdigit()]
    assert "vs s_source 0 {vdd}" in lines
    assert not any(line.startswith("vmc") or line.startswith("ccounter") for line in lines)
    assert "venable enable_source 0 pwl(0 {vdd} 3.2e-08 {vdd} 3.205e-08 0 4.7e-08 0 4.705e-08 {vdd})" in lines
    assert "vreset reset_source 0 pwl(0 0 3.2e-08 0 3.205e-08 {vdd} 5.7e-08 {vdd} 5.705e-08 0)" in lines
    assert ".tran 2e-11 9.9e-08 0 2e-11" in lines
    assert [line.split()[0] for line in lines if line.startswith("vsupply_")] == \
        [f"vsupply_{block}" for block in standby.BLOCKS]
    assert "xcounter prescaled p0 s mc fb rst vdd_counter 0 scofab_counter" in lines
    assert "xpfdcp" not in text


def test_step_gives_the_margin_over_fifty_a_cycle():
    assert standby.step_for(1e9) == pytest.approx(1 / (50 * 1.1 * 1e9))
    assert standby.step_for(0.5e9) == pytest.approx(2 * standby.step_for(1e9))


# COLD START

FINAL = {"idac": -120e-6, "vbt": 10e-6, "vbn": 10e-6, "vcm": 0.85, "vbcp": 0.32, "vbp": 0.54, "vbcn": 1.09,
         "supply": VDD}
START_RAMP = 1e-6
START_WAIT = 1.28e-6


def start_wave(settling=200e-9, ring_hz=1e9, ring_scale=1.0, late=None, step_after=0.0):
    """Cold-start table: every quantity settles exponentially from zero, and the ring runs after the wait."""
    release = START_RAMP + START_WAIT
    time = numpy.concatenate([numpy.arange(0, release, 5e-9),
                              numpy.arange(release, release + standby.START_RING[1] + 1e-9, 10e-12)])
    wave = {"time": time}
    for name, column in standby.START_COLUMNS.items():
        target = VDD - FINAL[name] if name in standby.FROM_SUPPLY else FINAL[name]
        value = target * (1 - numpy.exp(-numpy.maximum(time - START_RAMP, 0) / settling))
        value = numpy.where(time < START_RAMP, target * time / START_RAMP * 0.5, value)
        if name == late:
            value = value * 1.02
        if name in ("idac", "vbt", "vbn"):
            value = numpy.where(time > release, value * (1 + step_after), value)
        wave[column] = VDD - value if name in standby.FROM_SUPPLY else value
    wave["v(settle)"] = numpy.where(time < release, VDD, 0.0)
    phase = numpy.maximum(time - release - 5e-9, 0) * ring_hz * ring_scale
    wave["v(clk_spine)"] = numpy.where((time > release + 5e-9) & (phase % 1 < 0.5), VDD, 0.0)
    return wave


def test_bias_cycles_come_from_the_sequencer():
    assert standby.bias_cycles("parameter int BIAS_CYCLES = 64,  // wait") == 64
    assert standby.bias_wait("parameter int BIAS_CYCLES = 64,") == pytest.approx(1.28e-6)
    assert standby.bias_cycles() > 0
    with pytest.raises(standby.StandbyError, match="no BIAS_CYCLES"):
        standby.bias_cycles("parameter int TIMEOUT = 64")


def test_start_deck_ramps_and_releases_after_the_wait():
    text = standby.start_deck(".include cells", 3, 20e-12, 1e-6, 1.28e-6, top_text=(CASES / "top.spice").read_text())
    lines = text.split("\n")
    assert "vsupply_bias vdd_bias 0 pwl(0 0 1e-06 {vdd})" in lines
    assert "vsettle settle_source 0 pwl(0 0 1e-06 {vdd} 2.28e-06 {vdd} 2.28005e-06 0)" in lines
    assert "venable enable_source 0 pwl(0 0 2.28e-06 0 2.28005e-06 {vdd})" in lines
    assert "xdac therm0 bin0 vbt vbcp settle idac_dac vdd_dac 0 scofab_dac" in lines
    assert "vidac idac_dac idac 0" in lines
    assert "rtherm15 logic therm15 1000" in lines and "rtherm16 0 therm16 1000" in lines
    assert ".tran 2e-11 2.352e-06 0 2.5e-08" in lines
    assert f".option trtol={standby.START_TRTOL}" in lines


def test_start_deck_settled_point_holds_settle_and_en_low():
    text = standby.start_deck(".include cells", 3, 20e-12, 0, 1.28e-6, top_text=(CASES / "top.spice").read_text(),
                              final=True)
    lines = text.split("\n")
    assert "vsupply_dac vdd_dac 0 {vdd}" in lines
    assert "vsettle settle_source 0 0" in lines and "venable enable_source 0 0" in lines
    assert "vreset reset_source 0 {vdd}" in lines
    assert "wrdata final.txt" in text and ".tran 1n 2n" in lines


def test_running_mean_averages_the_ring_ripple():
    time = numpy.arange(0, 40e-9, 10e-12)
    ripple = 1 + 0.05 * numpy.sin(2 * numpy.pi * time / 1e-9)
    mean = standby.running_mean(time, ripple)
    assert numpy.all(numpy.abs(mean[time >= standby.AVERAGE] - 1) < 1e-3)
    assert mean[0] == ripple[0]


def test_last_outside_takes_the_point_after_the_last_miss():
    time = numpy.arange(6.0)
    assert standby.last_outside(time, [0, 0.9, 1.1, 1.0, 1.004, 0.996], 1.0) == 3.0
    assert standby.last_outside(time, [1.0] * 6, 1.0) == 0.0
    assert standby.last_outside(time, [1.0] * 5 + [1.01], 1.0) is None


def test_start_is_timed_from_the_supply():
    start = standby.read_start(start_wave(), FINAL, START_RAMP, START_WAIT, 1e9)
    assert start.settled
    assert start.start_s == pytest.approx(200e-9 * numpy.log(200), abs=6e-9)
    assert abs(start.ring_error) < 1e-3
    assert 0 < start.settle_step < numpy.exp(-START_WAIT / 200e-9)


def test_start_with_a_line_outside_at_the_end_reads_as_the_whole_run():
    wave = start_wave(late="vbn")
    start = standby.read_start(wave, FINAL, START_RAMP, START_WAIT, 1e9)
    assert not start.settled and start.last == "vbn"
    assert start.start_s == pytest.approx(wave["time"][-1] - START_RAMP)


def test_start_with_the_ring_off_its_frequency_is_not_settled():
    start = standby.read_start(start_wave(ring_scale=1.01), FINAL, START_RAMP, START_WAIT, 1e9)
    assert not start.settled and start.ring_error == pytest.approx(0.01, abs=1e-3)


def test_step_across_the_settle_fall_is_measured():
    start = standby.read_start(start_wave(settling=50e-9, step_after=0.002), FINAL, START_RAMP, START_WAIT, 1e9)
    assert start.settle_step == pytest.approx(0.002, rel=1e-3)
    assert start.settled


def test_final_values_need_every_column():
    wave = {column: numpy.array([FINAL[name]]) for name, column in standby.START_COLUMNS.items()}
    wave["v(vdd_bias)"] = numpy.array([VDD])
    assert standby.final_values(wave)["vcm"] == 0.85
    del wave["v(vcm)"]
    with pytest.raises(standby.StandbyError, match="no column v\\(vcm\\)"):
        standby.final_values(wave)
