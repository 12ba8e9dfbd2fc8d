import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from scofab import calibration, model  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# READING THE RESET LOG

def test_clean_reset_reads_zero():
    assert logic.reset_unknowns(case("reset_clean.log")) == 0


def test_unknown_preset_reads_every_dac_line():
    assert logic.reset_unknowns(case("reset_preset_unknown.log")) == 36


def test_log_cut_short_fails():
    with pytest.raises(logic.LogicError, match="summary"):
        logic.reset_unknowns(case("reset_cut_short.log"))


def test_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns("")


def test_count_that_disagrees_with_the_list_fails():
    text = case("reset_preset_unknown.log").replace("unknown_bits 36", "unknown_bits 35")
    with pytest.raises(logic.LogicError, match="lists 36"):
        logic.reset_unknowns(text)


def test_log_with_no_checks_fails():
    with pytest.raises(logic.LogicError, match="read the outputs"):
        logic.reset_unknowns("checks 0\nunknown_bits 0\n")


# READING THE CLOSED-LOOP LOGS

def test_passing_case_reads_no_failure():
    assert calibration.outcome(case("loop_pass.log"), "cold") == ([], [])


def test_failing_case_reads_each_fail_line():
    failed, errors = calibration.outcome(case("loop_wrong_band.log"), "wrong_band")
    assert len(failed) == 3 and not errors
    assert all(line.startswith("FAIL wrong_band") for line in failed)


def test_model_error_counts_beside_a_pass():
    failed, errors = calibration.outcome(case("loop_model_error.log"), "cold")
    assert not failed and len(errors) == 1 and "UP and DN" in errors[0]


def test_time_out_fails():
    with pytest.raises(calibration.CalibrationError, match="did not close"):
        calibration.outcome(case("loop_time_out.log"), "cold")


def test_pass_beside_a_fail_line_fails():
    with pytest.raises(calibration.CalibrationError, match="beside"):
        calibration.outcome(case("loop_pass_beside_fail.log"), "cold")


def test_count_that_disagrees_with_the_fail_lines_fails():
    text = case("loop_wrong_band.log").replace("FAILED wrong_band, 3 of", "FAILED wrong_band, 2 of")
    with pytest.raises(calibration.CalibrationError, match="3 FAIL lines"):
        calibration.outcome(text, "wrong_band")


def test_empty_loop_log_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.outcome("", "cold")


# THE BENCH

def test_bench_prints_both_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "CASES", [("cold", {"ratio": 20}), ("refused", {})])
    logic.main()
    assert capsys.readouterr().out.split("\n")[:2] == ["reset_unknowns = 0", "failures = 0"]


def test_bench_counts_the_failed_checks_of_a_case(tmp_path):
    assert logic.closed_loop(tmp_path, [("one_slope", {}), ("cold", {"ratio": 12})], log=lambda text: None) == 0


# Each of these fell into the acquisition limit cycle while the aid counted with the pump on.
@pytest.mark.parametrize("name, settings", [("wrong_band", {}), ("slip", {"offset": -0.15}),
                                            ("relock", {"offset": -0.3})])
def test_start_far_off_locks(name, settings, tmp_path):
    assert logic.closed_loop(tmp_path, [(name, settings)], log=lambda text: None) == 0


def test_wake_that_slips_locks_without_a_false_lock(tmp_path):
    assert logic.closed_loop(tmp_path, [("wake", {"offset": 0.12})], log=lambda text: None) == 0


def test_quiet_lock_meets_the_lock_rule(tmp_path):
    assert logic.closed_loop(tmp_path, [("quiet", {"ratio": 20, "windows": 50})], log=lambda text: None) == 0


def test_quiet_lock_without_noise_is_checked_as_well(tmp_path):
    settings = {"ratio": 16, "windows": 50, "jitter_fs": 0, "ring_jitter_fs": 0}
    assert logic.closed_loop(tmp_path, [("quiet", settings)], log=lambda text: None) == 0


def quiet_spread(fit, folder):
    """Phase error rms (ps) of a quiet lock at N = 20 in the closed-loop testbench built with fit."""
    program = calibration.build(folder / "build", fit)
    text = calibration.run(program, folder / "run", "quiet", ratio=20, windows=50)
    return float(re.search(r"^quiet lock at N = 20: .*, ([\d.]+) ps rms$", text, re.M).group(1))


# The ring's phase walks by the same step whatever share of idac the offset sinks take, so a fit with the
# shunt holds a quiet lock as tightly as the plan's figures, which have none.
def test_ring_walk_does_not_grow_with_the_shunt(tmp_path):
    shunted = model.Fit(**json.loads((ROOT / "tests" / "cases" / "model" / "fit_tt_release_two.json").read_text()))
    assert shunted.ring_shunt > 0 and calibration.NOMINAL.ring_shunt == 0
    plain = quiet_spread(calibration.NOMINAL, tmp_path / "nominal")
    shunt = quiet_spread(shunted, tmp_path / "shunted")
    assert shunt == pytest.approx(plain, rel=0.15)


def test_bench_fails_when_a_case_times_out(tmp_path):
    with pytest.raises(logic.LogicError, match="did not close"):
        logic.closed_loop(tmp_path, [("cold", {"ratio": 20, "limit_us": 20})], log=lambda text: None)


def test_bench_fails_on_an_unknown_case(tmp_path):
    assert logic.closed_loop(tmp_path, [("no_such_case", {})], log=lambda text: None) == 1


def test_bench_without_its_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                          env=env, cwd=ROOT, timeout=600)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_bench_fails_when_the_logic_does_not_compile(tmp_path, monkeypatch):
    broken = tmp_path / "rtl"
    (broken / "tb").mkdir(parents=True)
    for source in (ROOT / "rtl").glob("*.sv"):
        (broken / source.name).write_text(source.read_text())
    (broken / "tb" / logic.RESET_BENCH.name).write_text(logic.RESET_BENCH.read_text())
    (broken / "scofab_seq.sv").write_text("module scofab_seq (\n")
    monkeypatch.setattr(logic, "RTL", broken)
    monkeypatch.setattr(logic, "RESET_BENCH", broken / "tb" / logic.RESET_BENCH.name)
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate(tmp_path)
