"""Runs ngspice decks for the benches and reads back what they wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy

STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue"]

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
                   r"is not a valid .* line|no such vector|could not find", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|^\s*error: measure\s+(\S+)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def signoff_includes():
    """The .include lines of the corner's models and of the cells under test, as signoff hands them over."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not Path(path).is_file():
            raise SimulationError(f"${variable} is not set or names no file; run the bench through signoff")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def corner():
    """The corner's name, process, supply and temperature from signoff's environment."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                "seed": os.environ.get("SIGNOFF_SEED", "")}
    except KeyError as missing:
        raise SimulationError(f"${'SIGNOFF_' + missing.args[0][8:]} is not set; run the bench through signoff") from None


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("$SIGNOFF_DIR is not set; run the bench through signoff")
    return Path(folder)


def run(deck, folder, name, minutes=30):
    """Run one deck in its own folder on one thread. Returns ngspice's output; raises on any error or failed measure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}; see {name}.log")
    if found := ERROR.search(text):
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}' on {path}; see {name}.log")
    if found := FAILED_MEASURE.search(text):
        raise SimulationError(f"measure {found.group(1) or found.group(2)} failed on {path}; see {name}.log")
    return text


def measures(text, names):
    """The values of the named .meas or print lines; every name must be there exactly once, as a number."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.I | re.M)
        if len(values) != 1:
            raise SimulationError(f"expected one value of {name}, found {len(values)}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise SimulationError(f"{name} = {values[0]} is not a number") from None
    return found


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise SimulationError(f"{path} has no header line of vector names")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}
