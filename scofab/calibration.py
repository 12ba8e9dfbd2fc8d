import re
import shutil
from pathlib import Path

from scofab import model

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
LOGIC = ["scofab_integ", "scofab_integ_step", "scofab_search", "scofab_trim", "scofab_lockdet", "scofab_seq", "scofab_regs", "scofab_ctrl"]
MODELS = ["scofab_phase_pkg", "scofab_bias_model", "scofab_pfdcp_model", "scofab_bbpd_model", "scofab_dac_model",
          "scofab_vco_model", "scofab_divider_model"]
TESTBENCH = RTL / "tb" / "scofab_ctrl_loop_tb.sv"
RATIOS = tuple(range(12, 21))
MIDDLE = (256, 767)
MINUTES = 5

# NOMINAL LOOP
# The plan's figures: DAC 80 to 120 uA (bands of about +-25%), ring exponent 1.2, 22% band step, Icp of
# 16 fixed units and 3.9 uA a trim step, Rp 4 kOhm, C2 4 pF, tr 100 ps, te0 35 ps, and gm for Kvp of
# 403 MHz/V at 1 GHz, which puts the crossover at 2 pi 1.6 MHz with 125 uA at N = 20. The plan gives no
# restart, so the ring restarts as the transistors' first fb edge after a wake at tt has it (8.86 ns after en).
NOMINAL = model.Fit(vcm=0.85, ibt=10e-6, ibn=10e-6, dac_codes=[0, 512, 1023], dac_amps=[80e-6, 100e-6, 120e-6],
                    icp_zero=62.4e-6, icp_step=3.9e-6, rp=4e3, c2=4e-12, tr=100e-12, ring_hz=1.3e9,
                    ring_amps=100e-6, ring_exponent=1.2, band_step=0.22, gm=33.6e-6, te0=35e-12, retime=200e-12,
                    restart=8.66e-9)


class CalibrationError(RuntimeError):
    pass


def sources():
    return [*(ROOT / "models" / f"{name}.sv" for name in MODELS), *(RTL / f"{name}.sv" for name in LOGIC), TESTBENCH]


def build(folder, fit, files=None):
    """Compile the closed-loop testbench in folder with the fit's parameters; returns the program."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CalibrationError(f"{tool} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.svh").write_text(model.header(fit))
    target = folder / "ctrl_loop.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder), "-o", str(target),
               *map(str, files or sources())]
    try:
        returncode, text = model.run_program(command, folder, "iverilog.log", MINUTES)
    except TimeoutError as failure:
        raise CalibrationError(str(failure)) from None
    if returncode != 0 or not target.is_file():
        raise CalibrationError(f"iverilog failed on the closed-loop testbench: {text.strip()[:600]}")
    return target


def outcome(text, name):
    """(failed checks, model errors) of one case's log; a log without its closing line fails."""
    failed = re.findall(r"^FAIL\b.*$", text, re.M)
    errors = re.findall(r"^(?:ERROR|FATAL|Error|Fatal)\b.*$", text, re.M)
    passed = re.findall(r"^PASS (\S+), (\d+) checks$", text, re.M)
    missed = re.findall(r"^FAILED (\S+), (\d+) of (\d+) checks$", text, re.M)
    if len(passed) + len(missed) != 1:
        raise CalibrationError(f"{name}: the testbench did not close with one PASS or FAILED line")
    if passed and (failed or int(passed[0][1]) == 0):
        raise CalibrationError(f"{name}: PASS printed beside {len(failed)} failed checks, or after none")
    if missed and int(missed[0][1]) != len(failed):
        raise CalibrationError(f"{name}: {len(failed)} FAIL lines against {missed[0][1]} failed checks counted")
    return failed, errors


def run(program, folder, case, minutes=MINUTES, **settings):
    """Run one case of the testbench in folder with plusargs; returns its log. A crash or a time-out raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = "_".join([case, *(f"{key}{value:g}" if isinstance(value, float) else f"{key}{value}"
                             for key, value in settings.items())])
    command = ["vvp", "-n", str(program), f"+case={case}", *(f"+{key}={value}" for key, value in settings.items())]
    try:
        returncode, text = model.run_program(command, folder, f"{name}.log", minutes)
    except TimeoutError:
        raise CalibrationError(f"{name} had not finished after {minutes} minutes") from None
    if returncode != 0:
        raise CalibrationError(f"{name}: vvp stopped with code {returncode} (see {name}.log)")
    return text


def locked_code(text):
    """(band, code) of the lock that a cold start reached, or None when it reached none."""
    found = re.findall(r"^LOCK band (\d+) code (\d+)\b", text, re.M)
    if len(found) > 1:
        raise CalibrationError("a cold start printed more than one lock")
    return tuple(map(int, found[0])) if found else None


def search_misses(fit, folder, ratios=RATIOS, program=None):
    """Cold starts from reset with the fitted models that do not lock with the code in its middle half.

    Returns the count and one line for each N. A model assertion, a crash or a log cut short raises,
    because such a run says nothing about the search. The testbench is built in folder unless given.
    """
    folder = Path(folder)
    program = program or build(folder, fit)
    count, details = 0, []
    for ratio in ratios:
        text = run(program, folder, "cold", ratio=ratio)
        failed, errors = outcome(text, f"cold start at N = {ratio}")
        if errors:
            raise CalibrationError(f"cold start at N = {ratio}: {errors[0]}")
        reached = locked_code(text)
        good = reached is not None and MIDDLE[0] <= reached[1] <= MIDDLE[1]
        count += not good
        where = f"band {reached[0]}, code {reached[1]}" if reached else "no lock"
        details.append(f"N = {ratio}: {where}" + ("" if good else ", miss") +
                       (f", {len(failed)} failed checks" if failed else ""))
    return count, details
