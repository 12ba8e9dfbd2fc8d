import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import jitter, model
from scofab.jitter import JitterError
from scofab.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9


def tt_loop():
    fit = model.Fit(**json.loads((CASES / "model" / "fit_tt.json").read_text()))
    return jitter.loop_point(fit)


# SYNTHETIC KICKED RING

def kicked_edges(sensitivity, schedule, cycles=90, classes=4, compression=1.0):
    """Edges of several node classes of an ideal ring whose phase jumps by sensitivity(x)*q at each kick.

    The kicks larger than the first are scaled by compression, as a ring out of its linear range would be.
    """
    shifts, shift = [], 0.0
    for kick, charge in schedule:
        phase = ((kick - shift) / PERIOD) % 1.0
        scale = compression if charge > schedule[0][1] else 1.0
        shift -= scale * sensitivity(phase) * charge * PERIOD / (2 * math.pi)
        shifts.append((kick, shift))
    edges = {}
    for index in range(classes):
        times = []
        for cycle in range(cycles):
            moment = cycle * PERIOD + index * PERIOD / classes
            earlier = [value for kick, value in shifts if kick < moment + value]
            times.append(moment + (earlier[-1] if earlier else 0.0))
        edges[f"class{index}"] = numpy.array(times)
    return edges


def sine_sensitivity(phase):
    return 2e13 * math.sin(2 * math.pi * phase) + 5e12


def test_sensitivity_recovers_a_known_function():
    schedule = jitter.kick_schedule(PERIOD, 3.3 * PERIOD)
    edges = kicked_edges(sine_sensitivity, schedule)
    found = jitter.sensitivity(schedule, edges, edges["class0"], PERIOD)
    expected = [sine_sensitivity(phase) for phase in found.phases]
    assert numpy.allclose(found.values, expected, rtol=0, atol=2e11)
    assert found.rms() == pytest.approx(math.sqrt(5e12 ** 2 + 2e13 ** 2 / 2), rel=0.03)
    assert found.dc() == pytest.approx(5e12, rel=0.1)
    assert found.linearity < 0.02


def test_an_edge_half_a_period_before_a_kick_keeps_its_count():
    kick = 10.501 * PERIOD
    shift = 0.004 * PERIOD
    times = numpy.arange(30) * PERIOD
    edges = {"class0": numpy.where(times > kick, times + shift, times)}
    steps = jitter.phase_steps(edges, [(kick, 1e-15)], PERIOD)
    assert steps[0] == pytest.approx(shift, abs=1e-4 * PERIOD)


def test_a_delaying_kick_gives_a_negative_sensitivity():
    schedule = jitter.kick_schedule(PERIOD, 3.3 * PERIOD)
    edges = kicked_edges(lambda phase: -1e13, schedule)
    found = jitter.sensitivity(schedule, edges, edges["class0"], PERIOD)
    assert found.dc() == pytest.approx(-1e13, rel=0.02)


def test_a_nonlinear_double_kick_is_reported():
    schedule = jitter.kick_schedule(PERIOD, 3.3 * PERIOD)
    edges = kicked_edges(lambda phase: 1e13, schedule, compression=0.75)
    found = jitter.sensitivity(schedule, edges, edges["class0"], PERIOD)
    assert found.linearity == pytest.approx(0.25, abs=0.01)


def test_kicked_run_leaves_two_periods_after_the_last_kick():
    schedule = jitter.kick_schedule(PERIOD, 3.3 * PERIOD)
    stop = jitter.kick_stop(schedule, PERIOD)
    last = schedule[-1][0]
    for phase in numpy.linspace(0, 1, 37, endpoint=False):
        rises = (numpy.arange(200) + phase) * PERIOD
        late = rises[(rises > last + jitter.RECOVERY * PERIOD) & (rises <= stop)]
        assert late.size >= 3
    assert stop - last < 6 * PERIOD


def test_kick_phases_spread_over_the_cycle():
    schedule = jitter.kick_schedule(PERIOD, 3.3 * PERIOD)
    phases = jitter.kick_phases(schedule, numpy.arange(100) * PERIOD, PERIOD)
    gaps = numpy.diff(numpy.sort(phases[:-1]))
    assert len(schedule) == jitter.KICKS + 1
    assert schedule[-1][1] == pytest.approx(2 * schedule[0][1])
    assert gaps.max() < 0.1


def test_too_few_edges_around_a_kick_fail():
    schedule = jitter.kick_schedule(PERIOD, 3.3 * PERIOD)
    edges = {"class0": numpy.arange(5) * PERIOD}
    with pytest.raises(MeasureError):
        jitter.sensitivity(schedule, edges, edges["class0"], PERIOD)


# PHASE NOISE INTEGRATION

def test_integral_of_a_power_law():
    frequencies = numpy.geomspace(1e3, 1e8, 50)
    density = 1e-2 / frequencies ** 2
    assert jitter.integrate(frequencies, density) == pytest.approx(1e-2 * (1 / 10e3 - 1 / 25e6), rel=1e-9)


def test_integral_of_flicker_and_flat_spectra():
    frequencies = numpy.geomspace(1e3, 1e8, 30)
    assert jitter.integrate(frequencies, 1 / frequencies) == pytest.approx(math.log(2500), rel=1e-9)
    assert jitter.integrate(frequencies, 0 * frequencies + 2e-12) == pytest.approx(2e-12 * (25e6 - 10e3), rel=1e-9)


def test_jitter_of_a_known_spectrum():
    # L(f) = -100 dBc/Hz flat over the band at 1 GHz: Sphi = 2e-10 rad^2/Hz
    frequencies = numpy.geomspace(1e3, 1e8, 20)
    density = numpy.full_like(frequencies, 2e-10)
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert jitter.jitter(frequencies, density, 1e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(11.24e-12, rel=1e-3)


def test_integration_outside_the_grid_fails():
    frequencies = numpy.geomspace(1e5, 1e8, 20)
    with pytest.raises(JitterError):
        jitter.integrate(frequencies, 1 / frequencies)


def test_a_negative_or_missing_density_fails():
    frequencies = numpy.geomspace(1e3, 1e8, 20)
    with pytest.raises(JitterError):
        jitter.integrate(frequencies, -1 / frequencies)
    with pytest.raises(JitterError):
        jitter.integrate(frequencies, numpy.full_like(frequencies, numpy.nan))


def test_quantisation_is_first_order_shaped():
    low, high = jitter.quantisation_density(numpy.array([1e4, 2e4]), 0.5e6)
    assert low / high == pytest.approx(1.0, rel=1e-3)
    assert jitter.quantisation_density(numpy.array([1e4]), 1e6)[0] == pytest.approx(
        4 * jitter.quantisation_density(numpy.array([1e4]), 0.5e6)[0])


# LOOP SHAPING

def test_loop_shaping_far_below_and_far_above_the_bandwidth():
    loop = tt_loop()
    low, high = numpy.array([1e3]), numpy.array([24e6])
    assert jitter.ring_transfer(low, loop, 2e-12)[0] < 1e-4
    assert jitter.reference_transfer(low, loop, 2e-12)[0] == pytest.approx(1.0, abs=0.01)
    assert jitter.ring_transfer(high, loop, 2e-12)[0] == pytest.approx(1.0, abs=0.3)
    assert jitter.reference_transfer(high, loop, 2e-12)[0] < 0.05


def test_loop_shaping_crosses_near_the_bandwidth():
    loop = tt_loop()
    frequencies = numpy.geomspace(1e5, 20e6, 400)
    reference = jitter.reference_transfer(frequencies, loop, 2e-12)
    corner = frequencies[numpy.nonzero(reference < 0.5)[0][0]]
    assert 1.2e6 < corner < 4e6


def test_loop_point_at_1_ghz():
    loop = tt_loop()
    assert loop.hertz == pytest.approx(1e9, rel=1e-6)
    assert loop.kvp > 0 and loop.kdac > 0
    assert loop.lsb_hz == pytest.approx(0.44e6, rel=0.1)
    assert loop.quantisation_lsb_hz >= loop.lsb_hz


def test_ring_gain_counts_the_shunt():
    parameters = json.loads((CASES / "model" / "fit_tt.json").read_text())
    fit = model.Fit(**dict(parameters, ring_shunt=50e-6, ring_amps=50e-6, ring_exponent=0.85))
    loop = jitter.loop_point(fit)
    amps = fit.dac(loop.code)
    step = 1e-9
    slope = (fit.frequency(loop.band, amps + step) - fit.frequency(loop.band, amps - step)) / (2 * step)
    assert loop.kdac == pytest.approx(slope, rel=1e-4)
    assert loop.kdac > 1.5 * fit.ring_exponent * loop.hertz / amps
    frequencies = [fit.frequency(loop.band, fit.dac(code)) for code in (loop.code - 1, loop.code + 1)]
    assert loop.lsb_hz == pytest.approx((frequencies[1] - frequencies[0]) / 2, rel=0.01)


def test_loop_above_half_the_reference_fails():
    with pytest.raises(JitterError):
        jitter.open_loop(numpy.array([30e6]), tt_loop(), 2e-12)


def test_seeded_noise_amplitudes_are_in_seconds():
    result = jitter.Budget(loop={}, sources_ps={}, total_ps=0.0, isf={}, sigma_ps=1.0, reference_cycle_ps=5.0,
                           ring_cycle_ps=40.0, ring_flicker_hz2=7e6)
    amplitudes = jitter.seeded_noise(result)
    assert amplitudes["reference_s"] == pytest.approx(5e-12)
    assert amplitudes["ring_s"] == pytest.approx(40e-12)
    assert amplitudes["ring_flicker_hz2_per_hz_at_10khz"] == pytest.approx(7e6)


# NOISE OUTPUT

@pytest.fixture(scope="module")
def noise_raw(tmp_path_factory):
    """The binary raw file that ngspice writes for the nfet noise deck, made afresh with the PDK's tt models."""
    folder = tmp_path_factory.mktemp("noise")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"
    (folder / "header.spice").write_text(f'.lib "{library}" tt\n')
    shutil.copy(CASES / "jitter" / "nfet_noise.sp", folder)
    done = subprocess.run(["ngspice", "-b", "nfet_noise.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "nfet_noise.raw"


def test_raw_noise_output_is_read(noise_raw):
    vectors = jitter.read_raw(noise_raw)
    total, flicker = jitter.device_noise(vectors)
    assert list(total) == ["x1.xn"]
    assert vectors["frequency"][0] == pytest.approx(1e3)
    assert numpy.all(flicker["x1.xn"] < total["x1.xn"])
    assert flicker["x1.xn"][0] / flicker["x1.xn"][1] == pytest.approx(2.63, rel=0.05)


def test_missing_noise_output_fails():
    with pytest.raises(JitterError, match="not written"):
        jitter.read_raw(CASES / "jitter" / "absent.raw")


def test_truncated_noise_output_fails(noise_raw, tmp_path):
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(noise_raw.read_bytes()[:-12])
    with pytest.raises(JitterError, match="bytes"):
        jitter.read_raw(truncated)


def test_text_in_place_of_noise_output_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: noise\nno values here\n")
    with pytest.raises(JitterError, match="not a binary raw"):
        jitter.read_raw(garbled)


def test_output_without_device_noise_fails():
    with pytest.raises(JitterError, match="no device"):
        jitter.device_noise({"frequency": numpy.array([1.0]), "onoise_spectrum": numpy.array([1.0])})


def test_printed_value_must_be_there_once(tmp_path):
    path = tmp_path / "current.txt"
    path.write_text("i(vedge) = -4.2e-04\n")
    assert jitter.printed(path, "i(vedge)") == pytest.approx(-4.2e-4)
    path.write_text("i(vedge) = nonsense\n")
    with pytest.raises(JitterError):
        jitter.printed(path, "i(vedge)")
    path.write_text("")
    with pytest.raises(JitterError):
        jitter.printed(path, "i(vedge)")


# RING DEVICES

def test_ring_devices_reach_one_two_or_six_nodes():
    text = (Path(__file__).resolve().parents[1] / "spice" / "scofab_vco.spice").read_text()
    reached = jitter.reach(jitter.ring_devices(text))
    assert reached["xna1"] == 1 and reached["xpkeepb2"] == 1 and reached["xnswitcha1_1"] == 1
    assert reached["xnsink1"] == 2 and reached["xpsource3"] == 2
    assert reached["xnleg"] == 6 and reached["xpdiode"] == 6
    assert "xndiode" not in reached and "xnprop" not in reached


def test_detector_edges_name_real_nets():
    text = "".join((Path(__file__).resolve().parents[1] / "spice" / f"scofab_{cell}.spice").read_text()
                   for cell in ("refbuf", "pfd"))
    jitter.check_edges(text)
    with pytest.raises(JitterError, match="no net"):
        jitter.check_edges(text, {"missing": ("xpfd.nowhere", {})})


# RING LENGTH COPIES

def test_ring_copy_changes_the_twelve_inverters_only():
    from scofab import ringlength

    text = (Path(__file__).resolve().parents[1] / "spice" / "scofab_vco.spice").read_text()
    longer = ringlength.with_length(text, 0.3)
    changed = [(old, new) for old, new in zip(text.split("\n"), longer.split("\n")) if old != new]
    assert len(changed) == 12
    assert all(" l=0.3 " in new and new.split()[0][:3] in ("xna", "xnb", "xpa", "xpb") for _, new in changed)
    with pytest.raises(JitterError, match="twelve"):
        ringlength.with_length(text.replace("xna1 ", "xinv1 "), 0.3)


def test_reference_buffer_edges_hold_the_detector_latch():
    loop = tt_loop()
    for name in jitter.REFBUF_EDGES:
        deck = jitter.detector_noise_deck("* models", 1.89, loop, {name: jitter.DETECTOR_EDGES[name]})
        assert " xe0pfd.refarm 0 1.89" in deck and " xe0pfd.fbseen 0 1.89" in deck


def test_ring_noise_runs_number_their_states_from_first():
    states = [{node: 0.9 for node in jitter.RING_NODES} for _ in range(8)]
    devices = {"xna1": ("a1", "b3", "0", "sky130_fd_pr__nfet_01v8")}
    deck = jitter.ring_noise_deck("* models", 1.8, tt_loop(), states, False, devices, first=8)
    assert "write state8_0.raw" in deck and "write state15_0.raw" in deck and "state7_" not in deck
    assert "capacitance15.txt" in deck and "setplot noise15" in deck and "setplot noise17" not in deck


# PHASE NOISE FILE AND FIGURES

def test_phase_noise_file_is_read_by_source():
    frequencies, densities = jitter.read_phase_noise(CASES / "jitter" / "phase_noise.txt")
    assert list(densities) == list(jitter.SOURCES)
    assert frequencies[0] == 1e3 and frequencies[-1] == 25e6
    # The DAC and bias line is 0.1/f^2 rad^2/Hz, so 0.1 (1/10 kHz - 1/25 MHz) rad^2 over the row's band.
    expected = math.sqrt(0.1 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert jitter.jitter(frequencies, densities["dac_bias"], 1e9) == pytest.approx(expected, rel=1e-9)


def test_phase_noise_file_round_trip(tmp_path):
    frequencies, densities = jitter.read_phase_noise(CASES / "jitter" / "phase_noise.txt")
    jitter.write_phase_noise(tmp_path / "copy.txt", frequencies, densities)
    again, found = jitter.read_phase_noise(tmp_path / "copy.txt")
    assert numpy.array_equal(again, frequencies)
    assert all(numpy.array_equal(found[name], densities[name]) for name in jitter.SOURCES)
    with pytest.raises(JitterError, match="no phase noise for quantisation"):
        jitter.write_phase_noise(tmp_path / "short.txt", frequencies,
                                 {name: densities[name] for name in jitter.SOURCES[:-1]})


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [lines[0].replace("dac_bias", "dac")] + lines[1:], "does not start with the columns"),
    (lambda lines: lines[:2], "at least two rows"),
    (lambda lines: lines[:3] + [lines[3].replace("1.000000e-12", "-1.000000e-12", 1)] + lines[4:], "negative"),
    (lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:], "not positive and rising"),
    (lambda lines: lines[:2] + [lines[2].replace("1.000000e-10", "nan", 1)] + lines[3:], "not a finite number"),
    (lambda lines: lines[:2] + [lines[2] + " 1.0"] + lines[3:], "not numbers"),
])
def test_damaged_phase_noise_files_fail(tmp_path, edit, message):
    lines = (CASES / "jitter" / "phase_noise.txt").read_text().splitlines()
    path = tmp_path / "phase_noise.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(JitterError, match=message):
        jitter.read_phase_noise(path)


def test_missing_phase_noise_file_fails(tmp_path):
    with pytest.raises(JitterError, match="run the model bench"):
        jitter.read_phase_noise(tmp_path / "phase_noise.txt")


def test_phase_noise_plot_from_a_run_folder(tmp_path):
    from scofab import plots

    (tmp_path / "jitter").mkdir()
    shutil.copy(CASES / "jitter" / "phase_noise.txt", tmp_path / "jitter")
    png = tmp_path / "phase_noise_tt.png"
    plots.phase_noise(tmp_path, png, "case")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_budget_figures_give_every_source_and_the_lsb_but_no_row():
    result = jitter.Budget(loop={"lsb_hz": 0.64e6}, sources_ps={name: 1.0 for name in jitter.SOURCES},
                           total_ps=math.sqrt(6), isf={"gamma_rms": 0.98, "gamma_dc": 0.11}, sigma_ps=1.0,
                           reference_cycle_ps=5.0, ring_cycle_ps=40.0)
    found = jitter.figures(result)
    assert found["dac_lsb_mhz"] == pytest.approx(0.64)
    assert found["jitter_budget_ps"] == pytest.approx(math.sqrt(6))
    assert all(f"jitter_{name}_ps" in found for name in jitter.SOURCES)
    assert "jitter_ps" not in found
