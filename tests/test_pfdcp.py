import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import pfdcp
from scofab.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "pfdcp"


def pulse_train(pulses, stop=41e-9, step=1e-12):
    """Current in amperes: a list of (start, width, amplitude) rectangles with 20 ps edges."""
    time = numpy.arange(0, stop, step)
    current = numpy.zeros_like(time)
    for start, width, amplitude in pulses:
        rise = numpy.clip((time - start) / 20e-12, 0, 1)
        fall = numpy.clip((time - start - width) / 20e-12, 0, 1)
        current += amplitude * (rise - fall)
    return time, current


def read_case(name):
    rows = numpy.loadtxt(CASES / name, comments="#", ndmin=2)
    return rows[:, 0], rows[:, 1]


# CHARGE PER CYCLE

def test_known_pulse_charge():
    # 125 uA for 110 ps is 13.75 fC, in the second of two cycles
    time, current = pulse_train([(25e-9, 110e-12, 125e-6)])
    charges = pfdcp.cycle_charges(time, current, [0.0, 20e-9], 20e-9)
    assert charges[0] == pytest.approx(0.0, abs=1e-18)
    assert charges[1] == pytest.approx(13.75e-15, rel=1e-3)


def test_charge_sign_follows_current():
    time, current = pulse_train([(5e-9, 300e-12, -125e-6)])
    charge, = pfdcp.cycle_charges(time, current, [0.0], 20e-9)
    assert charge == pytest.approx(-37.5e-15, rel=1e-3)


def test_double_current_is_caught():
    time, single = pulse_train([(5e-9, 200e-12, 125e-6)])
    _, double = pulse_train([(5e-9, 200e-12, 250e-6)])
    one, = pfdcp.cycle_charges(time, single, [0.0], 20e-9)
    two, = pfdcp.cycle_charges(time, double, [0.0], 20e-9)
    assert two / one == pytest.approx(2.0, rel=1e-3)
    assert one == pytest.approx(25e-15, rel=1e-3)


def test_window_outside_run_fails():
    time, current = pulse_train([(5e-9, 200e-12, 125e-6)])
    with pytest.raises(MeasureError, match="outside the run"):
        pfdcp.cycle_charges(time, current, [30e-9], 20e-9)


def test_bad_period_fails():
    time, current = pulse_train([(5e-9, 200e-12, 125e-6)])
    with pytest.raises(MeasureError, match="period"):
        pfdcp.cycle_charges(time, current, [0.0], 0.0)


# OVERLAP

def test_overlap_from_case_file():
    # dn passes 0.9 V rising at 1.20 ns and up passes it falling at 1.39 ns
    time, up = read_case("overlap_up.txt")
    _, dn = read_case("overlap_dn.txt")
    assert pfdcp.longest_overlap(time, up, dn, 0.9) == pytest.approx(190e-12, rel=1e-6)


def test_overlap_longest_in_both_orders():
    time = numpy.arange(0, 10e-9, 1e-12)
    short = (time > 1e-9) & (time < 1.05e-9)
    long = (time > 5e-9) & (time < 5.2e-9)
    up = numpy.where(short | long, 1.8, 0.0)
    assert pfdcp.longest_overlap(time, up, up, 0.9) == pytest.approx(200e-12, abs=2e-12)
    up = numpy.where(short | long, 1.8, 0.0)[::-1]
    assert pfdcp.longest_overlap(time, up, up, 0.9) == pytest.approx(200e-12, abs=2e-12)


def test_exclusive_pulses_have_no_overlap():
    time = numpy.arange(0, 10e-9, 1e-12)
    up = numpy.where((time > 1e-9) & (time < 1.5e-9), 1.8, 0.0)
    dn = numpy.where((time > 1.5e-9) & (time < 2e-9), 1.8, 0.0)
    assert pfdcp.longest_overlap(time, up, dn, 0.9) == 0.0


def test_overlap_rejects_garbled_input():
    time = numpy.arange(0, 1e-9, 1e-12)
    up = numpy.zeros_like(time)
    with pytest.raises(MeasureError, match="same length"):
        pfdcp.longest_overlap(time, up[:-1], up, 0.9)
    garbled = up.copy()
    garbled[10] = numpy.nan
    with pytest.raises(MeasureError, match="finite"):
        pfdcp.longest_overlap(time, garbled, up, 0.9)


def test_missing_case_file_fails():
    with pytest.raises(OSError):
        read_case("no_such_case.txt")


# SIGN AND GROWTH

ERRORS = [10e-12, 20e-12, 50e-12, -10e-12, -20e-12, -50e-12]


def ideal(errors, current=125e-6, tr=100e-12):
    return [numpy.sign(e) * current * (abs(e) + tr) for e in errors]


def test_ideal_detector_figures():
    sign_min, growth_min = pfdcp.detector_figures(ERRORS, ideal(ERRORS))
    assert sign_min == pytest.approx(125e-6 * 110e-12)
    assert growth_min == pytest.approx(125e-6 * 10e-12)


def test_swapped_sign_is_caught():
    charges = ideal(ERRORS)
    charges[4] = -charges[4]
    sign_min, _ = pfdcp.detector_figures(ERRORS, charges)
    assert sign_min == pytest.approx(-125e-6 * 120e-12)


def test_worst_growth_picked_in_both_orders():
    charges = ideal(ERRORS)
    charges[1] = 125e-6 * 105e-12  # UP at 20 ps below UP at 10 ps
    _, growth = pfdcp.detector_figures(ERRORS, charges)
    assert growth == pytest.approx(-125e-6 * 5e-12)
    _, growth = pfdcp.detector_figures(ERRORS[::-1], charges[::-1])
    assert growth == pytest.approx(-125e-6 * 5e-12)


def test_worst_sign_picked_on_either_side():
    up_bad = ideal(ERRORS)
    up_bad[0] = -1e-15
    dn_bad = ideal(ERRORS)
    dn_bad[3] = 2e-15
    assert pfdcp.detector_figures(ERRORS, up_bad)[0] == pytest.approx(-1e-15)
    assert pfdcp.detector_figures(ERRORS, dn_bad)[0] == pytest.approx(-2e-15)


def test_detector_figures_reject_bad_lists():
    with pytest.raises(MeasureError, match="same length"):
        pfdcp.detector_figures(ERRORS, ideal(ERRORS)[:-1])
    with pytest.raises(MeasureError, match="at least two"):
        pfdcp.detector_figures([10e-12, 20e-12, -10e-12], ideal([10e-12, 20e-12, -10e-12]))
    with pytest.raises(MeasureError, match="finite"):
        pfdcp.detector_figures(ERRORS, ideal(ERRORS)[:-1] + [float("nan")])
    with pytest.raises(MeasureError, match="twice"):
        pfdcp.detector_figures(ERRORS[:-1] + [10e-12], ideal(ERRORS))


# PULSE WIDTH

def test_pulse_width_from_step():
    charges = ideal([10e-12, -10e-12], tr=100e-12)
    assert pfdcp.pulse_width(charges[0], charges[1], 10e-12, 125e-6) == pytest.approx(100e-12)
    assert pfdcp.pulse_width(charges[0], charges[1], 10e-12, 250e-6) == pytest.approx(45e-12)


def test_pulse_width_rejects_bad_current():
    with pytest.raises(MeasureError, match="positive"):
        pfdcp.pulse_width(1e-15, -1e-15, 10e-12, 0.0)


# STEP MARKS

def test_mark_times_hold_each_step():
    times = pfdcp.mark_times([(0.0, 100e-12, 10e-12), (100e-12, 150e-12, 5e-12)])
    steps = numpy.diff(times)
    assert times[0] == 0.0 and times[-1] == pytest.approx(150e-12)
    assert steps[:10] == pytest.approx([10e-12] * 10)
    assert steps[10:] == pytest.approx([5e-12] * 10)


def test_mark_times_merge_overlapping_windows():
    # The fine window inside the coarse one keeps its own step and adds no shorter step at either end
    times = pfdcp.mark_times([(0.0, 200e-12, 10e-12), (52e-12, 101e-12, 5e-12)])
    steps = numpy.diff(times)
    assert steps.min() >= 5e-12 * 0.999
    assert steps.max() <= 10e-12 * 1.5
    assert numpy.count_nonzero(numpy.isclose(steps, 5e-12, rtol=1e-3)) >= 9


def test_mark_times_reject_bad_window():
    with pytest.raises(MeasureError, match="positive step"):
        pfdcp.mark_times([(0.0, 100e-12, 0.0)])
    with pytest.raises(MeasureError, match="positive step"):
        pfdcp.mark_times([(100e-12, 50e-12, 5e-12)])


def test_step_marks_alternate_levels():
    text = pfdcp.step_marks([0.0, 5e-12, 10e-12])
    assert text.split() == ["0.000000e+00", "0m", "5.000000e-12", "1m", "1.000000e-11", "0m"]
    with pytest.raises(MeasureError, match="rising order"):
        pfdcp.step_marks([0.0, 5e-12, 5e-12])


# ERRORS AT THE INPUTS

def edges_wave(rises, stop=60e-9, step=1e-12, edge=40e-12, high=5e-9):
    time = numpy.arange(0, stop, step)
    wave = numpy.zeros_like(time)
    for rise in rises:
        wave += 1.8 * (numpy.clip((time - rise + edge / 2) / edge, 0, 1)
                       - numpy.clip((time - rise - high + edge / 2) / edge, 0, 1))
    return time, wave


def test_input_errors_sign_and_size():
    # fb 30 ps after ref in the first cycle (ref first, positive), 50 ps ahead of it in the second
    time, ref = edges_wave([10e-9, 30e-9])
    _, fb = edges_wave([10.03e-9, 29.95e-9])
    errors = pfdcp.input_errors(time, ref, fb, 0.9, [0.0, 20e-9], 20e-9)
    assert errors == pytest.approx([30e-12, -50e-12], abs=0.1e-12)


def test_input_errors_need_one_edge_of_each():
    time, ref = edges_wave([10e-9])
    _, fb = edges_wave([10.03e-9, 12e-9], high=1e-9)
    with pytest.raises(MeasureError, match="1 ref and 2 fb"):
        pfdcp.input_errors(time, ref, fb, 0.9, [0.0], 20e-9)


# CHARGE STEP

def test_charge_step_between_neighbours():
    errors = [-10e-12, -5e-12, 0.0, 5e-12, 10e-12]
    charges = [-3e-15, -1e-15, 1e-15, 2e-15, 3e-15]
    assert pfdcp.charge_step(errors, charges) == pytest.approx(-2.5e-12)
    assert pfdcp.charge_step(errors[::-1], charges[::-1]) == pytest.approx(-2.5e-12)


def test_charge_step_across_dead_zone():
    # No pulse at -2 to +2 ps; the step lies between the last DN and the first UP point
    errors = [-10e-12, -5e-12, -2e-12, 0.0, 2e-12, 5e-12, 10e-12]
    charges = [-15e-15, -6e-15, 0.01e-15, 0.0, -0.01e-15, 6e-15, 15e-15]
    assert pfdcp.charge_step(errors, charges) == pytest.approx(0.0, abs=1e-15)
    shifted = [-15e-15, -6e-15, 0.0, 0.0, 0.0, 2e-15, 15e-15]
    assert pfdcp.charge_step(errors, shifted) == pytest.approx(2.5e-12)


def test_charge_step_catches_swapped_sign():
    errors = [-10e-12, -5e-12, 5e-12, 10e-12]
    with pytest.raises(MeasureError, match="from DN"):
        pfdcp.charge_step(errors, [3e-15, 1e-15, -1e-15, -3e-15])
    with pytest.raises(MeasureError, match="more than once"):
        pfdcp.charge_step(errors, [-3e-15, 1e-15, -1e-15, 3e-15])


def test_charge_step_rejects_garbled_lists():
    with pytest.raises(MeasureError, match="same length"):
        pfdcp.charge_step([0.0, 1e-12], [1e-15])
    with pytest.raises(MeasureError, match="finite"):
        pfdcp.charge_step([0.0, 1e-12], [float("nan"), 1e-15])


# SWITCH PROBES IN AN EXTRACTED NETLIST

def test_switch_units_found_either_way_round():
    netlist = (CASES / "extracted_switches.spice").read_text()
    probes = pfdcp.switch_probes(netlist, "scofab_pfdcp", "vprop", "upb", "xcp_pout")
    assert probes == [("@m.xdut.x0.msky130_fd_pr__pfet_01v8[id]", 1),
                      ("@m.xdut.x1.msky130_fd_pr__pfet_01v8[id]", -1),
                      ("@m.xdut.x2.msky130_fd_pr__pfet_01v8[id]", 1)]


def test_switch_unit_of_other_gate_or_cell_left_out():
    netlist = (CASES / "extracted_switches.spice").read_text()
    dummy = pfdcp.switch_probes(netlist, "scofab_pfdcp", "xcp_vdum", "up", "xcp_pout")
    assert dummy == [("@m.xdut.x3.msky130_fd_pr__pfet_01v8[id]", 1)]
    down = pfdcp.switch_probes(netlist, "scofab_pfdcp", "vprop", "dn", "xcp_nout")
    assert down == [("@m.xdut.x4.msky130_fd_pr__nfet_01v8[id]", -1)]


def test_missing_switch_or_cell_fails():
    netlist = (CASES / "extracted_switches.spice").read_text()
    with pytest.raises(MeasureError, match="no transistor"):
        pfdcp.switch_probes(netlist, "scofab_pfdcp", "vprop", "dnb", "xcp_nout")
    with pytest.raises(MeasureError, match="no subcircuit"):
        pfdcp.switch_probes(netlist, "scofab_pll", "vprop", "upb", "xcp_pout")
    with pytest.raises(MeasureError, match="no subcircuit"):
        pfdcp.switch_probes("", "scofab_pfdcp", "vprop", "upb", "xcp_pout")


# SWEEP RUNS

def test_sweep_split_into_equal_runs():
    runs = pfdcp.split_sweep([1.0] * 9, 1, 2)
    assert runs == [(1, 5), (5, 9)]
    # every measured cycle once, in order, and each run's warm-up is the cycle before its first
    assert [cycle for start, stop in runs for cycle in range(start, stop)] == list(range(1, 9))


def test_sweep_split_follows_the_cost_in_both_orders():
    heavy_end = [1.0] * 6 + [4.0] * 3
    assert pfdcp.split_sweep(heavy_end, 1, 2) == [(1, 7), (7, 9)]
    heavy_start = [1.0] + [4.0] * 3 + [1.0] * 5
    assert pfdcp.split_sweep(heavy_start, 1, 2) == [(1, 3), (3, 9)]


def test_sweep_split_from_a_later_cycle():
    assert pfdcp.split_sweep([1.0] * 9, 5, 2) == [(5, 7), (7, 9)]
    assert pfdcp.split_sweep([1.0] * 9, 5, 1) == [(5, 9)]


def test_sweep_split_rejects_bad_input():
    with pytest.raises(MeasureError, match="first measured"):
        pfdcp.split_sweep([1.0] * 9, 0, 2)
    with pytest.raises(MeasureError, match="can't be cut"):
        pfdcp.split_sweep([1.0] * 4, 2, 3)
    with pytest.raises(MeasureError, match="positive"):
        pfdcp.split_sweep([1.0, 2.0, 0.0, 1.0], 1, 2)
    with pytest.raises(MeasureError, match="positive"):
        pfdcp.split_sweep([1.0, float("nan"), 1.0, 1.0], 1, 2)


# PART OF A CELL

def test_cell_part_copies_the_named_devices():
    netlist = (CASES / "oscillator_input.spice").read_text()
    part = pfdcp.cell_part(netlist, "osc", "osc_input", ["idac", "vprop", "vdd", "vss"],
                           ["xndiode", "xnprop", "xrdeg", "xpload", "xpcopy", "cw_sa"])
    lines = part.splitlines()
    assert lines[0] == ".subckt osc_input idac vprop vdd vss" and lines[-1] == ".ends osc_input"
    assert [line.split()[0] for line in lines[1:-1]] == ["xndiode", "xnprop", "xrdeg", "xpload", "xpcopy", "cw_sa"]
    assert "xpcopy idac ga vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5" in lines
    assert "xnpass" not in part and "$" not in part


def test_cell_part_refuses_a_node_loaded_from_outside():
    netlist = (CASES / "oscillator_input.spice").read_text()
    # cw_sa is left out, so sa would lose part of its load
    with pytest.raises(MeasureError, match="cw_sa .* sa"):
        pfdcp.cell_part(netlist, "osc", "osc_input", ["idac", "vprop", "vdd", "vss"],
                        ["xndiode", "xnprop", "xrdeg", "xpload", "xpcopy"])
    # idac is shared with the standby switch, so it must be a port
    with pytest.raises(MeasureError, match="xnpass .* idac"):
        pfdcp.cell_part(netlist, "osc", "osc_input", ["vprop", "vdd", "vss"],
                        ["xndiode", "xnprop", "xrdeg", "xpload", "xpcopy", "cw_sa"])


def test_cell_part_fails_on_a_missing_device_or_cell():
    netlist = (CASES / "oscillator_input.spice").read_text()
    with pytest.raises(MeasureError, match="no instance xnmirror"):
        pfdcp.cell_part(netlist, "osc", "osc_input", ["idac", "vdd", "vss"], ["xndiode", "xnmirror"])
    with pytest.raises(MeasureError, match="no subcircuit"):
        pfdcp.cell_part(netlist, "ring", "osc_input", ["idac", "vdd", "vss"], ["xndiode"])
    with pytest.raises(MeasureError, match="no subcircuit"):
        pfdcp.cell_part("", "osc", "osc_input", ["idac", "vdd", "vss"], ["xndiode"])


def test_missed_cycles_joined_into_runs():
    targets = [-1000e-12, 0.0, 10e-12, -10e-12, 20e-12, 500e-12]
    found = [0.0, 0.05e-12, 10.3e-12, -9.8e-12, 20.5e-12, 503e-12]
    tolerances = [2e-12, 2e-12, 0.1e-12, 0.1e-12, 2e-12, 2e-12]
    assert pfdcp.missed_runs(targets, found, tolerances) == [(2, 4), (5, 6)]


def test_warm_up_cycle_never_repaired():
    assert pfdcp.missed_runs([0.0, 1e-12], [5e-12, 1e-12], [0.1e-12, 0.1e-12]) == []


def test_missed_runs_reject_bad_lists():
    with pytest.raises(MeasureError):
        pfdcp.missed_runs([0.0, 1e-12], [0.0], [0.1e-12, 0.1e-12])
    with pytest.raises(MeasureError):
        pfdcp.missed_runs([0.0, 1e-12], [0.0, float("nan")], [0.1e-12, 0.1e-12])
    with pytest.raises(MeasureError):
        pfdcp.missed_runs([0.0, 1e-12], [0.0, 1e-12], [0.1e-12, -0.1e-12])
