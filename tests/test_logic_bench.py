import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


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


# THE BENCH

def test_bench_prints_zero_unknowns(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, cwd=ROOT, timeout=600)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "reset_unknowns = 0"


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
