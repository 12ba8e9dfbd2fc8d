import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
MODULES = ["scofab_integ", "scofab_search", "scofab_trim", "scofab_lockdet", "scofab_seq", "scofab_regs",
           "scofab_ctrl"]
RESET_BENCH = RTL / "tb" / "scofab_ctrl_reset_tb.sv"
OUTPUT_BITS = 70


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


if __name__ == "__main__":
    try:
        main()
    except (LogicError, subprocess.TimeoutExpired) as failure:
        print(f"logic bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
