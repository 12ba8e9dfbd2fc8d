import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# A value-change dump of a few signals, written here rather than kept as a file: reference toggling every
# 10 ns, a two-bit accumulator aliased as code, a thermometer bit and a lock bit unknown until 20 ns.
VCD_SIGNALS = """\
$scope module scofab_ctrl_loop_tb $end
$var wire 1 ! ref_clk $end
$scope module dut $end
$var wire 1 " reference $end
$var wire 2 # code [1:0] $end
$var wire 1 $ lock $end
$var wire 4 % KTRIM [3:0] $end
$scope module integ $end
$var wire 2 # accumulator [1:0] $end
$var wire 3 & therm [2:0] $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b1010 %
$end
#0
$dumpvars
0!
1"
b00 #
x$
b1 &
$end
"""
VCD_CHANGES = [(10000, ['0"', "1!", "b01 #"]), (20000, ['1"', "1$"]), (30000, ['0"', "b11 #"]), (40000, ['1"']),
               (50000, ['0"', "b10 #", "b11 &"]), (60000, ['1"']), (70000, ['0"']), (80000, ['1"']),
               (90000, ['0"']), (100000, ['1"'])]


def vcd(timescale=True, last=100000):
    """The dump to last ps, with its timescale block or a comment in its place."""
    marker = "$timescale" if timescale else "$comment"
    lines = ["$date", "\ta case written by tests/test_flow.py", "$end", marker, "\t1ps", "$end"]
    lines += VCD_SIGNALS.splitlines()
    for moment, changes in VCD_CHANGES:
        if moment <= last:
            lines += [f"#{moment}", *changes]
    return "\n".join(lines) + "\n"


VCDS = {"locked_small.vcd": vcd(), "locked_no_timescale.vcd": vcd(timescale=False),
        "locked_cut_short.vcd": vcd(last=80000)}


# TIMING REPORT

def test_routed_report_reads_its_worst_paths():
    assert flow.worst_slacks(case("timing_met.rpt")) == pytest.approx((0.4812, 0.1037))


def test_negative_slack_keeps_its_sign():
    setup, hold = flow.worst_slacks(case("timing_hold_violated.rpt"))
    assert hold == pytest.approx(-0.0625)
    assert setup == pytest.approx(0.4812)


@pytest.mark.parametrize("name, expected", [
    ("timing_slow_worse.rpt", (0.4812, 0.2041)),
    ("timing_fast_worse.rpt", (0.3125, 0.1037)),
])
def test_worst_is_taken_over_both_corners(name, expected):
    assert flow.worst_slacks(case(name)) == pytest.approx(expected)


@pytest.mark.parametrize("name", [
    "timing_cut_short.rpt",
    "timing_no_derate.rpt",
    "timing_half_derate.rpt",
    "timing_no_paths.rpt",
    "timing_garbled_slack.rpt",
    "timing_missing_corner.rpt",
])
def test_broken_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")


# ROUTING

def test_clean_route_reads_zero():
    assert flow.route_violations(case("route_clean.rpt"), case("route_clean.log")) == 0
    assert flow.antenna_violations(case("route_clean.log")) == 0


def test_listed_violations_are_counted():
    assert flow.route_violations(case("route_three.rpt"), case("route_three.log")) == 3


def test_antenna_counts_take_the_last_check():
    assert flow.antenna_violations(case("route_antenna.log")) == 5


@pytest.mark.parametrize("report, log", [
    ("route_three.rpt", "route_clean.log"),
    ("route_clean.rpt", "route_three.log"),
    ("route_clean.rpt", "route_unfinished.log"),
    ("route_clean.rpt", "route_no_count.log"),
])
def test_route_reports_that_disagree_or_stop_fail(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(report), case(log))


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(case("route_no_count.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


# SWITCHING ACTIVITY

SCOPE = "scofab_ctrl_loop_tb/dut"


def test_vcd_gives_rates_and_duties_of_known_signals():
    activity = flow.vcd_activity(VCDS["locked_small.vcd"], SCOPE, 0.0, 100.0)
    assert activity["reference"] == pytest.approx((2.0, 0.5))
    assert activity["integ.accumulator[0]"] == pytest.approx((0.4, 0.4))
    assert activity["integ.accumulator[1]"] == pytest.approx((0.2, 0.7))
    assert activity["integ.therm[1]"] == pytest.approx((0.2, 0.5))
    assert activity["integ.therm[2]"] == pytest.approx((0.0, 0.0))


def test_vcd_names_every_alias_and_leaves_out_other_scopes():
    activity = flow.vcd_activity(VCDS["locked_small.vcd"], SCOPE, 0.0, 100.0)
    assert activity["code[1]"] == activity["integ.accumulator[1]"]
    assert "ref_clk" not in activity and "scofab_ctrl_loop_tb.ref_clk" not in activity


def test_vcd_leaves_out_a_bit_unknown_in_the_window():
    assert "lock" not in flow.vcd_activity(VCDS["locked_small.vcd"], SCOPE, 0.0, 100.0)
    assert flow.vcd_activity(VCDS["locked_small.vcd"], SCOPE, 20.0, 60.0)["lock"] == pytest.approx((0.0, 1.0))


def test_vcd_counts_only_inside_the_window():
    activity = flow.vcd_activity(VCDS["locked_small.vcd"], SCOPE, 20.0, 60.0)
    assert activity["reference"] == pytest.approx((2.0, 0.5))
    assert activity["integ.accumulator[0]"] == pytest.approx((0.5, 0.75))


@pytest.mark.parametrize("name, scope, end", [
    ("locked_no_timescale.vcd", SCOPE, 100.0),
    ("locked_cut_short.vcd", SCOPE, 100.0),
    ("locked_small.vcd", "scofab_ctrl_loop_tb/other", 100.0),
    ("locked_small.vcd", SCOPE, 0.0),
])
def test_broken_vcd_fails(name, scope, end):
    with pytest.raises(flow.FlowError):
        flow.vcd_activity(VCDS[name], scope, 0.0, end)


def test_register_activity_script_braces_bit_names():
    script = flow.register_activity_script({"integ.therm[2]": (0.25, 0.5)})
    assert "{integ.therm[2]} {0.25 0.5}" in script
    assert script.startswith("array set register_activity {")


def test_dump_window_reads_its_two_lines():
    log = "DUMP from 51530.998738 ns\nquiet lock\nDUMP to 60111.999102 ns\nPASS quiet, 12 checks\n"
    assert flow.dump_window(log) == pytest.approx((51530.998738, 60111.999102))
    with pytest.raises(flow.FlowError):
        flow.dump_window("DUMP from 51530.998738 ns\nPASS quiet, 12 checks\n")


# POWER AND CELLS

def test_power_report_reads_each_corner():
    assert flow.power_figures(case("power_met.rpt")) == pytest.approx((1.62, 2.32))


def test_power_corners_are_read_by_name_not_by_order():
    assert flow.power_figures(case("power_fast_first.rpt")) == pytest.approx((1.62, 2.32))


@pytest.mark.parametrize("name", [
    "power_no_fast.rpt",
    "power_garbled_total.rpt",
    "power_unannotated.rpt",
    "power_cut_short.rpt",
])
def test_broken_power_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.power_figures(case(name))


def test_routed_cells_leave_out_taps_and_fill_only():
    assert flow.routed_cells(case("power_met.rpt")) == (501, 1601)


@pytest.mark.parametrize("name", ["power_garbled_cells.rpt", "power_cut_short.rpt"])
def test_broken_cell_list_fails(name):
    with pytest.raises(flow.FlowError):
        flow.routed_cells(case(name))
