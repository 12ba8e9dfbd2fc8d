import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scofab import calibration  # noqa: E402

RTL = ROOT / "rtl"
MODULES = ["scofab_integ", "scofab_integ_step", "scofab_search", "scofab_trim", "scofab_lockdet", "scofab_seq", "scofab_regs",
           "scofab_ctrl"]
RESET_BENCH = RTL / "tb" / "scofab_ctrl_reset_tb.sv"
OUTPUT_BITS = 71

# CLOSED-LOOP CASES
# The model takes the plan's nominal figures, with seeded noise on the reference and in the ring. Each
# case is its own run of one build, and every FAIL line and every model assertion counts as one failure.
CASES = [
    ("cold", {"ratio": 12}),
    ("cold", {"ratio": 16}),
    ("cold", {"ratio": 20}),
    ("slip", {"offset": -0.2}),
    ("slip", {"offset": 0.2}),
    ("slip", {"offset": -0.15}),
    ("wrong_band", {}),
    ("too_slow", {}),
    ("too_fast", {}),
    ("refused", {}),
    ("relock", {"offset": 0.3}),
    ("relock", {"offset": -0.3}),
    ("one_slope", {}),
    ("standby", {}),
    ("wake", {"offset": 0.12}),
    ("wake", {"offset": -0.12}),
    ("quiet", {"ratio": 12}),
    ("quiet", {"ratio": 16}),
    ("quiet", {"ratio": 20}),
]


class LogicError(Exception):
    pass


def reset_unknowns(text):
    """Output bits of scofab_ctrl seen unknown after reset, from the reset testbench's log."""
    listed = re.findall(r"^UNKNOWN (\w+)\[(\d+)\]", text, re.MULTILINE)
    summary = re.findall(r"^unknown_bits (\d+)$", text, re.MULTILINE)
    checks = re.findall(r"^checks (\d+)$", text, re.MULTILINE)
    if len(summary) != 1 or len(checks) != 1:
        raise LogicError("the reset testbench did not finish with one summary")
    if int(checks[0]) < 2:
        raise LogicError(f"the reset testbench read the outputs {checks[0]} times")
    count = int(summary[0])
    if count != len(set(listed)) or count > OUTPUT_BITS:
        raise LogicError(f"the reset testbench lists {len(set(listed))} unknown bits but counts {count}")
    return count


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicError(f"{tool} is not on PATH")
    sources = [str(RESET_BENCH)] + [str(RTL / f"{name}.sv") for name in MODULES]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "reset.vvp", *sources], cwd=folder,
                           capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed: {build.stderr.strip()[-2000:]}")
    run = subprocess.run(["vvp", "-n", "reset.vvp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed with code {run.returncode}: {run.stderr.strip()[-2000:]}")
    return run.stdout


def closed_loop(folder, cases=None, log=None):
    """Failed checks of the closed-loop testbench over the cases; a case that cannot run raises."""
    log = log or (lambda text: print(text, file=sys.stderr, flush=True))
    try:
        program = calibration.build(folder, calibration.NOMINAL)
    except calibration.CalibrationError as failure:
        raise LogicError(str(failure)) from None
    failures = 0
    for case, settings in CASES if cases is None else cases:
        began = time.time()
        try:
            text = calibration.run(program, folder, case, **settings)
            failed, errors = calibration.outcome(text, case)
        except calibration.CalibrationError as failure:
            raise LogicError(str(failure)) from None
        failures += len(failed) + len(errors)
        shown = [line for line in text.splitlines() if line and not line.startswith("T ") and "$finish" not in line]
        for line in shown[:40]:
            log(line)
        log(f"{case} {settings}: {len(failed)} failed checks, {len(errors)} model errors, "
            f"{time.time() - began:.1f} s")
    return failures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("$SIGNOFF_DIR is not set; run the bench through signoff")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder)
    for line in log.splitlines():
        if line.startswith("UNKNOWN"):
            print(line, file=sys.stderr)
    print(f"reset_unknowns = {reset_unknowns(log)}")
    print(f"failures = {closed_loop(folder / 'loop')}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, subprocess.TimeoutExpired) as failure:
        print(f"logic bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
