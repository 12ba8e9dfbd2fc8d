import numpy
import pytest

from scofab import loop, model, spice, temperature, wake

VDD = 1.8
STEP = 10e-12
RING = 1.0e-9


def square(time, edges, width):
    """High for width after each edge."""
    high = numpy.zeros_like(time)
    for edge in edges:
        high[(time >= edge) & (time < edge + width)] = VDD
    return high


def wave(path, ring_first=9e-9, fb_late=2e-9, stretch=0.5e-9, stretched=4, drop=None, early_fb=False):
    """A wake run: en, rst and off as the deck moves them, the ring from ring_first after en, a few ring
    periods after off each stretch longer, and fb on every 20th ring edge from the first after the release,
    with the first fb_late after its reference edge."""
    release = wake.release_time()
    time = numpy.arange(0, wake.stop_time(), STEP)
    ref_edges = wake.FIRST_EDGE + numpy.arange(10) * loop.PERIOD + 0.1e-9
    woken = release + wake.RING_RELEASE
    returned = release + wake.PUMP_RETURN
    ring_edges, edge, left = [], woken + ring_first, stretched
    while edge < time[-1]:
        ring_edges.append(edge)
        extra = stretch if left and edge + RING > returned else 0.0
        left -= bool(extra)
        edge += RING + extra
    ring_edges = numpy.array(ring_edges)
    releasing = ref_edges[numpy.argmin(numpy.abs(ref_edges - release))]
    fb_edges = [releasing + fb_late + index * loop.PERIOD for index in range(5)]
    if early_fb:
        fb_edges = [release - 3e-9] + fb_edges
    columns = {"time": time, "v(ref)": square(time, ref_edges, loop.PERIOD / 2),
               "v(fb)": square(time, fb_edges, 2e-9),
               "v(en)": numpy.where(time >= woken, VDD, 0.0),
               "v(rst)": numpy.where(time >= release, 0.0, VDD),
               "v(off)": numpy.where(time >= returned, 0.0, VDD),
               "v(xpll.ring)": square(time, ring_edges, RING / 2)}
    if drop:
        del columns[drop]
    numpy.savetxt(path, numpy.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return spice.read_table(path)


def test_wake_gives_the_edges_and_the_loss_at_the_pump_return(tmp_path):
    found = wake.read(wave(tmp_path / "wave.txt"), VDD)
    assert found.ring_first == pytest.approx(9e-9, abs=2 * STEP)
    assert found.lateness[0] == pytest.approx(2e-9, abs=2 * STEP)
    assert max(found.lateness) == pytest.approx(2e-9, abs=2 * STEP)
    assert found.pump_loss == pytest.approx(4 * 0.5e-9, abs=4 * STEP)
    assert found.held_period == pytest.approx(RING, abs=STEP)
    figures = found.figures()
    assert figures["fb_latest_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["pump_loss_ns"] == pytest.approx(2.0, abs=0.05)


def test_fb_past_the_falling_edge_reads_as_late(tmp_path):
    found = wake.read(wave(tmp_path / "wave.txt", fb_late=11e-9, stretch=0.0), VDD)
    assert found.figures()["fb_after_ref_ns"] == pytest.approx(11.0, abs=0.05)
    assert found.pump_loss == pytest.approx(0.0, abs=2 * STEP)


def test_fb_while_the_divider_is_held_fails(tmp_path):
    with pytest.raises(wake.WakeError, match="held in reset"):
        wake.read(wave(tmp_path / "wave.txt", early_fb=True), VDD)


@pytest.mark.parametrize("drop", ["v(ref)", "v(fb)", "v(en)", "v(rst)", "v(off)", "v(xpll.ring)"])
def test_wake_run_missing_a_column_fails(tmp_path, drop):
    with pytest.raises(wake.WakeError, match="no column"):
        wake.read(wave(tmp_path / "wave.txt", drop=drop), VDD)


def test_ring_that_does_not_restart_fails(tmp_path):
    with pytest.raises(wake.WakeError):
        wake.read(wave(tmp_path / "wave.txt", ring_first=200e-9), VDD)


def test_deck_moves_the_pins_as_the_sequencer_does():
    text = wake.deck(".include cells", 1, 673, 17, 20)
    lines = text.split("\n")
    release = wake.release_time()
    assert lines[0] == "* whole scofab_pll woken from a long standby at N = 20, band 1, code 673, trim 17"
    assert f"ven en_source 0 pwl(0 0 {release + wake.RING_RELEASE:.6g} 0 " \
           f"{release + wake.RING_RELEASE + loop.REFERENCE_EDGE:.6g} {{vdd}})" in lines
    assert f"voff off_source 0 pwl(0 {{vdd}} {release + wake.PUMP_RETURN:.6g} {{vdd}} " \
           f"{release + wake.PUMP_RETURN + loop.REFERENCE_EDGE:.6g} 0)" in lines
    assert "rtherm20 logic therm20 1000" in lines and "rtherm21 0 therm21 1000" in lines
    assert "rbin0 logic bin0 1000" in lines and "rband0 logic band0 1000" in lines
    assert not any(line.startswith(".ic") for line in lines)


def test_model_wake_takes_the_nearest_fitted_ratio():
    found = {ratio: wake.Wake(8e-9, 9e-9 + ratio * 1e-10, [1e-9], ratio * 1e-10, 1e-9) for ratio in (12, 16, 20)}
    assert model.wake_settings(found, 13)["restart_ns"] == f"{(9e-9 + 1.2e-9 - model.RETIME) * 1e9:.4f}"
    assert model.wake_settings(found, 14)["pump_loss_ns"] == f"{1.2:.4f}"
    assert model.wake_settings(found, 19)["pump_loss_ns"] == f"{2.0:.4f}"
    negative = {12: wake.Wake(8e-9, 9e-9, [1e-9], -0.3e-9, 1e-9)}
    assert model.wake_settings(negative, 12)["pump_loss_ns"] == "0.0000"


def test_window_misses_count_every_read_but_the_window():
    records = [{"first": 64}, {"first": 65}, {"first": -1}, {"first": 64}]
    assert temperature.window_misses(records) == 2
    with pytest.raises(temperature.TemperatureError):
        temperature.window_misses([])


def test_lock_points_need_a_trim(tmp_path):
    (tmp_path / "cold_ratio12.log").write_text("LOCK band 5 code 429 trim 20 slope 100 moves 0 cycles 2000 (x)\n")
    (tmp_path / "cold_ratio16.log").write_text("LOCK band 5 code 429 (x)\n")
    assert temperature.lock_points(tmp_path, (12,)) == {12: (5, 429, 20)}
    with pytest.raises(temperature.TemperatureError, match="N = 16"):
        temperature.lock_points(tmp_path, (12, 16))
