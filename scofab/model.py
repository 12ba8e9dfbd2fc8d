"""Fits of the real-number loop model to block simulations, and runs of the model loop in Icarus or Verilator."""

import concurrent.futures
import math
import os
import re
import tempfile
import threading
import time
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from scofab import equations, loop, pfdcp, spice, vco, wake
from scofab.measure import MeasureError, charge, crossings

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "models"
SOURCES = ["scofab_phase_pkg.sv", "scofab_bias_model.sv", "scofab_pfdcp_model.sv", "scofab_bbpd_model.sv",
           "scofab_dac_model.sv", "scofab_vco_model.sv", "scofab_divider_model.sv", "scofab_loop_model_tb.sv"]
RTL = ROOT / "rtl"
LOGIC = ["scofab_integ.sv", "scofab_integ_step.sv", "scofab_search.sv", "scofab_trim.sv"]

BANDS = 8
RATIOS = tuple(range(12, 21))
MIDDLE = (256, 767)

# FIT POINTS
# Two bands carry the fit and a third is held out. The vprop steps at the middle of the first band and
# the bottom of the second set the transconductance and the shunt, and the third band's checks Kvp.
FIT_BANDS = (1, 6)
HELD_BAND = 3
RING_OFFSET = 0.1
RING_SETTINGS = {
    "ring_a": [(FIT_BANDS[0], 256, 0.0), (FIT_BANDS[0], 512, 0.0), (FIT_BANDS[0], 512, -RING_OFFSET),
               (FIT_BANDS[0], 512, RING_OFFSET), (FIT_BANDS[0], 768, 0.0)],
    "ring_b": [(FIT_BANDS[1], 256, 0.0), (FIT_BANDS[1], 256, RING_OFFSET), (FIT_BANDS[1], 768, 0.0)],
    "ring_c": [(HELD_BAND, 512, 0.0), (HELD_BAND, 512, RING_OFFSET)],
}
FITTED = {(FIT_BANDS[0], 256, 0.0), (FIT_BANDS[0], 768, 0.0), (FIT_BANDS[1], 256, 0.0), (FIT_BANDS[1], 768, 0.0),
          (FIT_BANDS[0], 512, -RING_OFFSET), (FIT_BANDS[0], 512, RING_OFFSET), (FIT_BANDS[1], 256, RING_OFFSET)}
RING_STEP_SETTLE = 13e-9
RING_CYCLES = 14

# ngspice spends about 2 s expanding each DAC instance, so the operating point holds few of them.
DAC_FITTED = (0, 512, 1023)
DAC_HELD = (256,)
TRIM_FITTED = (0, 31)
TRIM_HELD = (16,)
TRIM_DETECTOR = 16

# DETECTOR RUN
DETECTOR_PERIOD = 20e-9
DETECTOR_EDGE = 100e-12
DETECTOR_SMALL = 10e-12
DETECTOR_ERRORS = [DETECTOR_SMALL, DETECTOR_SMALL, -DETECTOR_SMALL, -DETECTOR_SMALL, 500e-12, 1000e-12]
DETECTOR_STEP = 20e-12

# PARTS NOT FITTED
TE0 = 35e-12  # the plan's decision point, as the sampler bench measures the transistor one
RETIME = 200e-12  # counter retiming, moves the phase only
# The transistor wake runs at the ends and middle of the ratios; a model wake takes the nearest.
WAKE_RATIOS = (12, 16, 20)


class ModelError(ValueError):
    pass


# FIT

@dataclass
class Fit:
    vcm: float
    ibt: float
    ibn: float
    dac_codes: list
    dac_amps: list
    icp_zero: float
    icp_step: float
    rp: float
    c2: float
    tr: float
    ring_hz: float
    ring_amps: float
    ring_exponent: float
    band_step: float
    gm: float
    ring_shunt: float = 0.0
    te0: float = TE0
    retime: float = RETIME
    restart: float | None = None  # en rising to the ring model's first edge, s; None where no wake is fitted
    checks: dict = field(default_factory=dict)

    def icp(self, trim):
        return self.icp_zero + trim * self.icp_step

    def dac(self, code):
        return float(numpy.interp(code, self.dac_codes, self.dac_amps))

    def frequency(self, band, amps, offset=0.0):
        return ring_frequency(band, amps, offset, self.ring_hz, self.ring_amps, self.ring_exponent, self.band_step,
                              self.gm, self.ring_shunt)

    def gain(self, amps):
        """Kvp/f in 1/V at vprop = vcm."""
        return self.ring_exponent * self.gm / (amps - self.ring_shunt)

    def kvp(self, band, code):
        """Proportional gain in Hz/V at vprop = vcm."""
        amps = self.dac(code)
        return self.frequency(band, amps) * self.gain(amps)


def ring_frequency(band, amps, offset, hertz, reference, exponent, band_step, gm, shunt=0.0):
    """f = K (I/Iref)^a / (1 + c band) (1 + a gm (vprop - vcm) / I), I the DAC current less a shunt.

    The transconductor adds gm (vprop - vcm) to I, taken to first order as the SystemVerilog ring takes it.
    """
    current = numpy.asarray(amps, float) - shunt
    if numpy.any(current <= 0):
        raise ModelError("the ring current is not positive")
    still = hertz * (current / reference) ** exponent / (1 + band_step * numpy.asarray(band, float))
    return still * (1 + exponent * gm * numpy.asarray(offset, float) / current)


def fit_ring(points, dac, rounds=20):
    """Ring parameters from (band, code, offset, Hz) points, with dac mapping a code to amperes.

    Points at zero offset set K, a and c by least squares in log frequency (c by a search, K and a
    linear for each c). Each vprop step gives Kvp/f at its code, a gm / (I - shunt), and two steps at
    different currents set gm and the shunt. The two fits depend on each other through a and the
    shunt, so they take turns until both hold still.
    """
    still = [(band, dac(code), hertz) for band, code, offset, hertz in points if offset == 0]
    if len({band for band, _, _ in still}) < 2 or len(still) < 3:
        raise ModelError("a ring fit needs points at zero offset in two bands, three at least")
    bands = numpy.array([band for band, _, _ in still], float)
    amps = numpy.array([value for _, value, _ in still])
    logs = numpy.log([hertz for _, _, hertz in still])
    if numpy.unique(amps).size < 2:
        raise ModelError("a ring fit needs two DAC currents")
    gains = ring_gains(points, dac)
    if len(gains) < 2 or len({amps for amps, _ in gains}) < 2:
        raise ModelError("a ring fit needs vprop steps at two DAC currents")

    shunt = 0.0
    for _ in range(rounds):
        reference = float(numpy.exp(numpy.mean(numpy.log(amps - shunt))))
        log_hertz, exponent, step = fit_frequency(bands, (amps - shunt) / reference, logs)
        # Kvp/f = a gm / (I - shunt) is linear in I: (1 / (Kvp/f)) = (I - shunt) / (a gm)
        inverse = numpy.polyfit([value for value, _ in gains], [1 / gain for _, gain in gains], 1)
        if inverse[0] <= 0:
            raise ModelError("the ring's frequency does not rise with vprop")
        new_shunt = -inverse[1] / inverse[0]
        gm = 1 / (inverse[0] * exponent)
        if abs(new_shunt - shunt) < 1e-12:
            break
        shunt = new_shunt
    if not 0 <= shunt < amps.min():
        raise ModelError(f"the ring fit puts {shunt * 1e6:.1f} uA of the DAC current outside the ring")
    return {"ring_hz": float(math.exp(log_hertz)), "ring_amps": reference, "ring_exponent": float(exponent),
            "band_step": float(step), "gm": float(gm), "ring_shunt": float(shunt)}


def ring_gains(points, dac):
    """(DAC current, Kvp/f) at every code with a vprop step: from a pair at -offset and +offset, or from
    one step and the same code at zero offset."""
    found = {}
    for band, code, offset, hertz in points:
        found.setdefault((band, code), {})[offset] = hertz
    gains = []
    for (band, code), sides in found.items():
        steps = sorted(offset for offset in sides if offset)
        if len(steps) >= 2 and steps[0] < 0 < steps[-1]:
            low, high = steps[0], steps[-1]
            gains.append((dac(code), 2 * (sides[high] - sides[low]) / ((sides[high] + sides[low]) * (high - low))))
        elif steps and 0.0 in sides:
            gains.append((dac(code), (sides[steps[-1]] / sides[0.0] - 1) / steps[-1]))
    return gains


def fit_frequency(bands, currents, logs):
    """log K, a and c of log f = log K + a log(current) - log(1 + c band), c by a search."""
    def solve(step):
        matrix = numpy.column_stack([numpy.ones_like(currents), numpy.log(currents)])
        target = logs + numpy.log(1 + step * bands)
        coefficients, *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
        residual = matrix @ coefficients - target
        return float(residual @ residual), coefficients

    steps = numpy.linspace(-0.05, 2.0, 206)
    best = steps[int(numpy.argmin([solve(step)[0] for step in steps]))]
    low, high = best - 0.01, best + 0.01
    for _ in range(60):
        one, two = low + (high - low) / 3, high - (high - low) / 3
        if solve(one)[0] < solve(two)[0]:
            high = two
        else:
            low = one
    step = (low + high) / 2
    log_hertz, exponent = solve(step)[1]
    if exponent <= 0:
        raise ModelError(f"the ring's frequency does not rise with current (exponent {exponent:.3f})")
    return float(log_hertz), float(exponent), float(step)


def ring_errors(points, fit):
    """Relative error of the fitted ring at each point, keyed by (band, code, offset)."""
    return {(band, code, offset): float(fit.frequency(band, fit.dac(code), offset) / hertz - 1)
            for band, code, offset, hertz in points}


def line_fit(xs, ys):
    xs, ys = numpy.asarray(xs, float), numpy.asarray(ys, float)
    if numpy.unique(xs).size < 2:
        raise ModelError("a line needs two different points")
    slope, offset = numpy.polyfit(xs, ys, 1)
    return float(offset), float(slope)


# DECKS

def bits(value, width):
    return [value >> bit & 1 for bit in range(width)]


def operating_deck(includes, dac_codes, trims):
    """Operating point of the bias, its probe devices, a DAC for each code and a pump for each trim.

    Each pump's vprop and vcm are held at copies of the bias's vcm, so that the pumps load neither
    vcm nor each other, and the last pump drives DN at the detector's trim.
    """
    rail = {1: "vdd", 0: "0"}
    lines = [f"* bias, DAC at codes {', '.join(map(str, dac_codes))}, pump at trims {', '.join(map(str, trims))}",
             includes, ".option klu", "",
             "* SUPPLY AND BIAS",
             "vsupply vdd 0 {vdd}",
             "xbias vdd 0 vdd 0 vbn vbp vbcn vbcp vbt vcm scofab_bias",
             "",
             "* PROBES",
             "* A copy of the bias's own vbt reference device, cascoded, and a vbn unit measure the bias currents.",
             "xprobe_t probe_tc vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "xprobe_tc probe_t vbcp probe_tc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "vprobe_t probe_t 0 0.9",
             "xprobe_n probe_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "vprobe_n vdd probe_n 0.9",
             "",
             "* DACS"]
    for index, code in enumerate(dac_codes):
        therm = [rail[int(line < code // 32)] for line in range(31)]
        binary = [rail[bit] for bit in bits(code, 5)]
        lines.append(loop.wrap(therm + binary + ["vbt", "vbcp", "0", f"idac{index}", "vdd", "0", "scofab_dac"],
                               f"xdac{index}"))
        lines.append(f"vdac{index} idac{index} 0 0.75")
    lines += ["", "* PUMPS"]
    for index, trim in enumerate(list(trims) + [TRIM_DETECTOR]):
        down = index == len(trims)
        pins = ["0", "vdd", "vdd", "0"] if down else ["vdd", "0", "0", "vdd"]
        lines.append(loop.wrap(pins + [rail[bit] for bit in bits(trim, 5)] +
                               ["0", "vbt", "vbcn", "vbcp", f"cm{index}", f"prop{index}", "vdd", "0", "scofab_cp"],
                               f"xcp{index}"))
        lines += [f"ecm{index} cm{index} 0 vcm 0 1",
                  f"ehold{index} hold{index} 0 vcm 0 1",
                  f"vpump{index} prop{index} hold{index} 0"]
    lines += ["", ".control", "op", "print v(vcm) i(vprobe_t) i(vprobe_n)",
              *[f"print i(vdac{index})" for index in range(len(dac_codes))],
              *[f"print i(vpump{index})" for index in range(len(trims) + 1)],
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


FILTER_HERTZ = (1e3, 3e6, 10e6, 30e6)


def filter_deck(includes):
    """Small-signal impedance of the pump's output, off, between vprop and vcm, with the ring's input on it."""
    return "\n".join([
        "* pump output impedance, off, between vprop and vcm",
        includes, "",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 vdd 0 vbn vbp vbcn vbcp vbt vcm scofab_bias",
        "xcp 0 vdd 0 vdd vdd 0 0 0 0 vdd vbt vbcn vbcp vcm vprop vdd 0 scofab_cp",
        "* The ring is stopped; only its transconductor input loads vprop.",
        "idac vdd idac 100u",
        "xvco idac vprop vcm 0 0 0 0 vbn vbp vco_out vco_outb vdd 0 scofab_vco",
        "cvco_out vco_out 0 20f",
        "cvco_outb vco_outb 0 20f",
        "iprobe 0 vprop dc 0 ac 1",
        "",
        ".control",
        "ac lin 1 1e3 1e3",
        "let z = v(vprop) - v(vcm)",
        "print real(z) imag(z)",
        *[line for hertz in FILTER_HERTZ[1:] for line in
          (f"ac lin 1 {hertz:g} {hertz:g}", "let z = v(vprop) - v(vcm)", "print real(z) imag(z)")],
        ".endc", ".end"]) + "\n"


def read_filter(text):
    """Impedance at each FILTER_HERTZ from the filter deck's output, in the order run."""
    reals = re.findall(r"^\s*real\(z\)\s*=\s*(\S+)", text, re.M)
    imaginaries = re.findall(r"^\s*imag\(z\)\s*=\s*(\S+)", text, re.M)
    if len(reals) != len(FILTER_HERTZ) or len(imaginaries) != len(FILTER_HERTZ):
        raise ModelError(f"the filter run printed {len(reals)} impedances, {len(FILTER_HERTZ)} expected")
    try:
        return [complex(float(a), float(b)) for a, b in zip(reals, imaginaries)]
    except ValueError:
        raise ModelError("the filter run printed an impedance that is not a number") from None


def filter_values(impedances, hertz=FILTER_HERTZ):
    """Rp from the lowest frequency, C2 from the admittance at the second, and the model's error at the others."""
    if len(impedances) != len(hertz) or len(hertz) < 3:
        raise ModelError("the filter needs an impedance at each of three frequencies or more")
    rp = 1 / (1 / impedances[0]).real
    c2 = (1 / impedances[1]).imag / (2 * math.pi * hertz[1])
    if rp <= 0 or c2 <= 0:
        raise ModelError(f"the filter reads Rp = {rp:g} and C2 = {c2:g}, not both positive")
    errors = [abs(equations.filter_impedance(f, rp, c2)) / abs(z) - 1 for f, z in zip(hertz[2:], impedances[2:])]
    return rp, c2, float(max(errors, key=abs))


def detector_schedule(errors=DETECTOR_ERRORS, period=DETECTOR_PERIOD, first=4e-9):
    """Source edge times (ref, fb) for one cycle at each error, fb minus ref."""
    ref, fb = [], []
    for cycle, error in enumerate(errors):
        base = first + cycle * period + 1e-9
        ref.append(base - max(0.0, error))
        fb.append(base - max(0.0, -error))
    return ref, fb


def clock_source(name, edges, vdd, period=DETECTOR_PERIOD, edge=DETECTOR_EDGE):
    points = ["0 0"]
    for rise in edges:
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + edge:.6e} 0"]
    return f"v{name} {name}_source 0 pwl(" + " ".join(points) + ")"


def detector_deck(includes, vdd, switch_vectors, errors=DETECTOR_ERRORS):
    ref, fb = detector_schedule(errors)
    stop = 4e-9 + len(errors) * DETECTOR_PERIOD + 1e-9
    trims = " ".join("vdd" if bit else "0" for bit in bits(TRIM_DETECTOR, 5))
    return "\n".join([
        "* detector and pump, charge at small and large phase errors",
        includes, ".option method=trap klu", "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 {vdd}",
        "xbias vdd 0 vdd 0 vbn vbp vbcn vbcp vbt vcm scofab_bias", "",
        "* CLOCKS",
        clock_source("ref", ref, vdd), clock_source("fb", fb, vdd),
        "rref ref_source ref_in 50", "rfb fb_source fb_in 50",
        "xrefbuf ref_in ref refb vdd 0 scofab_refbuf",
        "xfbbuf fb_in fb fbb vdd 0 scofab_refbuf",
        "cref_load ref 0 40f", "cfb_load fb 0 40f", "",
        "* DETECTOR AND PUMP",
        "xpfd ref fb up upb dn dnb vdd 0 scofab_pfd",
        f"xcp up upb dn dnb {trims} 0 vbt vbcn vbcp vcm vprop vdd 0 scofab_cp", "",
        "* RING INPUT ON VPROP",
        "idac vdd idac 100u",
        "xvco idac vprop vcm 0 0 0 0 vbn vbp vco_out vco_outb vdd 0 scofab_vco",
        "cvco_out vco_out 0 20f", "cvco_outb vco_outb 0 20f", "",
        ".control",
        f"save {switch_vectors[0]} {switch_vectors[1]}",
        f"tran 1p {stop:.6e} 0 {DETECTOR_STEP:.3e}",
        "rusage traniter tranpoints time",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata wave.txt {switch_vectors[0]} {switch_vectors[1]}",
        ".endc", ".end"]) + "\n"


def detector_charges(wave, switch_vectors, errors=DETECTOR_ERRORS, period=DETECTOR_PERIOD, first=4e-9):
    """Net charge into vprop in each cycle of the detector run."""
    for name in switch_vectors:
        if name not in wave:
            raise MeasureError(f"the detector run's waveform has no {name}")
    time = wave["time"]
    current = wave[switch_vectors[0]] - wave[switch_vectors[1]]
    return [charge(time, current, first + cycle * period, first + (cycle + 1) * period) for cycle in range(len(errors))]


def detector_values(errors, charges):
    """Pump current in the pulse and tr, from the last cycle at each error."""
    last = dict(zip(errors, charges))
    for needed in (DETECTOR_SMALL, -DETECTOR_SMALL, 500e-12, 1000e-12):
        if needed not in last:
            raise MeasureError(f"the detector run has no cycle at {needed * 1e12:g} ps")
    current = (last[1000e-12] - last[500e-12]) / 500e-12
    if current <= 0:
        raise MeasureError(f"the UP charge does not grow from 500 ps to 1 ns ({current * 1e6:.1f} uA)")
    return current, pfdcp.pulse_width(last[DETECTOR_SMALL], last[-DETECTOR_SMALL], DETECTOR_SMALL, current)


def ring_run(settings, folder, name, includes, vdd):
    """vco.sweep with longer waits and windows after each step, because Kvp comes from a 0.1 V step."""
    fastest = max(vco.guess_frequency(*setting) for setting in settings)
    step = 1 / (vco.STEPS_PER_CYCLE * vco.STEP_MARGIN * fastest)
    settle = vco.SETTLE
    drive = vco.dac_drive([code for _, code, _ in settings], Path(folder) / name / "dac", includes, vdd)
    for _ in range(4):
        windows = vco.plan(settings, settle, RING_STEP_SETTLE, RING_CYCLES)
        spice.run(vco.deck(windows, includes, step, drive, True), Path(folder) / name, name)
        wave = spice.read_table(Path(folder) / name / "wave.txt")
        try:
            points = vco.read_windows(wave, windows, vdd)
        except vco.Unsettled as failure:
            if failure.index == 0:
                settle *= 2
                continue
            # A step too coarse for a ring that outran its guess scatters the cycles by a few tenths of a
            # percent, which reads as unsettled, so such a run is repeated at the finer step first.
            fastest = fastest_window(wave, windows, vdd)
            if 1 / fastest >= vco.STEPS_PER_CYCLE * step * 0.999:
                raise
            step = 1 / (vco.STEPS_PER_CYCLE * 1.05 * fastest)
            continue
        fastest = max(point.frequency for point in points)
        if 1 / fastest >= vco.STEPS_PER_CYCLE * step * 0.999:
            return points
        step = 1 / (vco.STEPS_PER_CYCLE * 1.05 * fastest)
    raise ModelError(f"{name}: no settled run with {vco.STEPS_PER_CYCLE} steps a cycle after four tries")


def fastest_window(wave, windows, vdd, signal="v(clk_spine)"):
    """Highest mean frequency over the measuring parts of the windows, settled or not."""
    if "time" not in wave or signal not in wave:
        raise MeasureError(f"the waveform needs time and {signal}")
    highest = 0.0
    for window in windows:
        keep = (wave["time"] >= window.start) & (wave["time"] <= window.stop)
        edges = crossings(wave["time"][keep], wave[signal][keep], vdd / 2, "rise")
        if edges.size < 2:
            raise MeasureError(f"band {window.band} code {window.code}: {edges.size} rising edges in the window")
        highest = max(highest, (edges.size - 1) / (edges[-1] - edges[0]))
    return highest


# PARAMETER FILE

def header(fit):
    """The fit as SystemVerilog defines for the Icarus build."""
    if list(fit.dac_codes) != list(DAC_FITTED):
        raise ModelError(f"the DAC model takes codes {DAC_FITTED}, not {fit.dac_codes}")
    values = {"FIT_VCM": fit.vcm, "FIT_IBT": fit.ibt, "FIT_IBN": fit.ibn, "FIT_ICP_ZERO": fit.icp_zero,
              "FIT_ICP_STEP": fit.icp_step, "FIT_RP": fit.rp, "FIT_C2": fit.c2, "FIT_TR": fit.tr,
              "FIT_RING_HZ": fit.ring_hz, "FIT_RING_AMPS": fit.ring_amps, "FIT_RING_EXPONENT": fit.ring_exponent,
              "FIT_BAND_STEP": fit.band_step, "FIT_GM": fit.gm, "FIT_RING_SHUNT": fit.ring_shunt, "FIT_TE0": fit.te0,
              "FIT_RETIME": fit.retime}
    values.update({f"FIT_DAC_{code}": value for code, value in zip(fit.dac_codes, fit.dac_amps)})
    # Without a fitted restart the ring model starts at once; a wake run passes its own.
    values["FIT_RESTART"] = fit.restart if fit.restart is not None else 0.0
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}, not a number")
    return "".join(f"`define {name} {value:.12e}\n" for name, value in values.items())


# ICARUS

def fit_folder(folder, fit, tools):
    """The build folder with the fit's defines in fit.svh, once every tool is found on PATH."""
    for tool in tools:
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.svh").write_text(header(fit))
    return folder


def build(folder, fit):
    """Compile the models, the RTL and the harness in folder with the fit's defines."""
    folder = fit_folder(folder, fit, ("iverilog", "vvp"))
    target = folder / "loop_model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder), "-o", str(target),
               *[str(MODELS / name) for name in SOURCES], *[str(RTL / name) for name in LOGIC]]
    # iverilog looks for an include in its working folder first, so it runs in the fit's own folder.
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed on the models: {(done.stdout + done.stderr).strip()[:400]}")
    return target


# VERILATOR
# The same sources as the Icarus build, compiled to one program a fit. The C++ is built on one job and
# without -march=native, because gcc 12 miscompiles under it on some hosts.
VERILATOR_OPTIONS = ["--binary", "--timing", "-O3", "--build-jobs", "1", "--x-assign", "0", "--x-initial", "0",
                     "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY"]


def verilate(folder, fit, top="scofab_loop_model_tb", sources=None):
    """Compile the harness with the fit's defines into a Verilator program in folder; returns the program."""
    folder = fit_folder(folder, fit, ("verilator", "make"))
    target = folder / "obj" / top
    files = sources or [*(MODELS / name for name in SOURCES), *(RTL / name for name in LOGIC)]
    command = ["verilator", *VERILATOR_OPTIONS, "--top-module", top, f"-I{folder}", "--Mdir", str(folder / "obj"),
               "-o", top, *map(str, files)]
    try:
        returncode, text = run_program(command, folder, "verilator.log", minutes=10)
    except TimeoutError as failure:
        raise ModelError(str(failure)) from None
    if returncode != 0 or not target.is_file():
        errors = [line for line in text.split("\n") if "%Error" in line or "error:" in line]
        raise ModelError(f"verilator failed on the models: {' '.join(errors)[:400] or 'see verilator.log'}")
    return target


def command_for(program):
    """Command line that runs a built harness: vvp for an Icarus program, the program itself otherwise."""
    program = Path(program)
    return ["vvp", "-n", str(program)] if program.suffix == ".vvp" else [str(program)]


# Icarus starts an $error line with ERROR, Verilator with %Error after an optional [time].
FAILURE = re.compile(r"^(?:\[\d+\]\s*)?%?(?:ERROR|FATAL|Error|Fatal)\b.*$", re.M)


def harness_failure(text, returncode):
    """Why a harness run failed, or None: the first error line, a non-zero exit or a missing DONE line."""
    failed = FAILURE.search(text)
    if failed:
        return failed.group(0).strip()
    if returncode != 0 or not re.search(r"^DONE$", text, re.M):
        return f"the harness stopped before its end (exit {returncode})"
    return None


# PROGRAM RUNS
# Each run's CPU time is taken from the kernel's record of the child and added to its thread's total, so a
# bench can charge every job of a worker pool to its own part.
_spent = threading.local()


def thread_seconds():
    """CPU seconds of the programs that run_program has run in this thread so far."""
    return getattr(_spent, "seconds", 0.0)


def run_program(command, folder, log_name, minutes):
    """Run command in folder with its output in folder/log_name; returns (exit code, output).

    A run still going after minutes is stopped and raises TimeoutError.
    """
    folder = Path(folder)
    log = folder / log_name
    with open(log, "wb") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    stopped = threading.Event()

    def stop():
        stopped.set()
        process.kill()

    timer = threading.Timer(minutes * 60, stop)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    _spent.seconds = thread_seconds() + usage.ru_utime + usage.ru_stime
    if stopped.is_set():
        raise TimeoutError(f"{command[0]} had not finished after {minutes} minutes")
    return process.returncode, log.read_text(errors="replace")


def simulate(program, folder, arguments, name, minutes=10):
    """Run the harness with plusargs in folder and return what it printed. An $error or $fatal fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [*command_for(program), *[f"+{key}={value}" for key, value in arguments.items()]]
    try:
        returncode, text = run_program(command, folder, f"{name}.log", minutes)
    except TimeoutError:
        raise ModelError(f"{name} had not finished after {minutes} minutes") from None
    failure = harness_failure(text, returncode)
    if failure:
        raise ModelError(f"{name}: {failure} (see {folder / (name + '.log')})")
    return text


# MEASUREMENT OF THE MODEL LOOP

def tone(times, values, hertz):
    """Complex amplitude of a sine at hertz in values sampled at times, over whole periods (one DFT bin)."""
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    if times.shape != values.shape or times.size < 8:
        raise MeasureError("a tone needs times and values of the same length, eight at least")
    if not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.isfinite(times)):
        raise MeasureError("a time or value is not a finite number")
    span = times[-1] - times[0] + (times[1] - times[0])
    periods = span * hertz
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3 * max(1.0, periods):
        raise MeasureError(f"the record holds {periods:.3f} periods of {hertz:g} Hz, not a whole number")
    centred = values - numpy.mean(values)
    return complex(2 * numpy.mean(centred * numpy.exp(-2j * math.pi * hertz * times)))


def segments(text):
    """The harness's records: for each RECORD line, its trim, hertz, and ref and fb edges (s)."""
    found, current = [], None
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "RECORD":
                current = {"trim": int(words[1]), "hertz": float(words[2]), "cycles": int(words[3]),
                           "nominal": [], "ref": [], "fb": []}
                found.append(current)
            elif words[0] in ("LOCKED", "DONE", "SLOPE"):
                current = None
            elif words[0] == "R" and current is not None:
                current["nominal"].append(float(words[2]) * 1e-9)
                current["ref"].append(float(words[3]) * 1e-9)
            elif words[0] == "F" and current is not None:
                current["fb"].append(float(words[1]) * 1e-9)
        except (ValueError, IndexError):
            raise ModelError(f"the harness printed a line that cannot be read: {line}") from None
    return found


def transfer(record):
    """Closed-loop phase transfer fb/ref at the record's modulation frequency, from its edges."""
    nominal, ref, fb = (numpy.array(record[key]) for key in ("nominal", "ref", "fb"))
    if nominal.size != record["cycles"]:
        raise MeasureError(f"a record at {record['hertz']:g} Hz holds {nominal.size} of {record['cycles']} cycles")
    errors = loop.phase_errors(ref, fb)
    reference = tone(nominal, ref - nominal, record["hertz"])
    if abs(reference) == 0:
        raise MeasureError(f"the reference carries no modulation at {record['hertz']:g} Hz")
    return tone(nominal, ref + errors - nominal, record["hertz"]) / reference


def response_figures(frequencies, gains_db, span=1.6):
    """-3 dB point, its relative uncertainty and the peaking (dB, never below zero) of a measured response.

    The -3 dB point comes from a quadratic in log frequency through the points within a factor span of
    the first crossing, which averages out the dither of the integral path. One point that lies more
    than OUTLIER_DB off the quadratic is left out, because a tone of the sigma-delta can fall on a
    modulation frequency. The uncertainty is the fit's residual carried through its slope.
    """
    order = numpy.argsort(frequencies)
    frequencies, gains_db = numpy.asarray(frequencies, float)[order], numpy.asarray(gains_db, float)[order]
    crossing = equations.corner_frequency(frequencies, gains_db)
    offsets = numpy.log(frequencies / crossing)
    near = numpy.abs(offsets) <= math.log(span)
    if numpy.count_nonzero(near) < 4:
        raise MeasureError(f"only {numpy.count_nonzero(near)} points lie within a factor {span} of "
                           f"{crossing / 1e6:.3f} MHz, four are needed")
    if numpy.count_nonzero(near) > 5:
        # Each point is left out in turn, and the one whose absence best fits the rest goes if it lies
        # more than OUTLIER_DB off that fit.
        def without(index):
            keep = near.copy()
            keep[index] = False
            curve = numpy.polyfit(offsets[keep], gains_db[keep], 2)
            return float(numpy.sum((numpy.polyval(curve, offsets[keep]) - gains_db[keep]) ** 2)), curve

        index = min(numpy.nonzero(near)[0], key=lambda index: without(index)[0])
        if abs(numpy.polyval(without(index)[1], offsets[index]) - gains_db[index]) > OUTLIER_DB:
            near[index] = False
    curve, residual, *_ = numpy.polyfit(offsets[near], gains_db[near], 2, full=True)
    roots = [root.real for root in numpy.roots(curve - [0, 0, -3.0]) if abs(root.imag) < 1e-12]
    if not roots:
        raise MeasureError(f"the response near {crossing / 1e6:.3f} MHz does not cross -3 dB")
    offset = min(roots, key=abs)
    slope = 2 * curve[0] * offset + curve[1]
    count = numpy.count_nonzero(near)
    spread = math.sqrt(float(residual[0]) / (count - 3)) if count > 3 and residual.size else 0.0
    uncertainty = spread * math.sqrt(3 / count) / abs(slope)
    return crossing * math.exp(offset), uncertainty, float(max(numpy.max(gains_db), 0.0))


MIN_RECORD = 1000
MODULATION = 15e-12
OUTLIER_DB = 0.4

# READINGS AT ONE FREQUENCY
# A tone of the integral path's sigma-delta can fall on the modulation bin of one record and shift its gain
# by more than a dB, while the loop's own response reads the same in every record. Each frequency is
# therefore recorded at two lengths, whose sigma-delta histories differ, and a third length is recorded
# where they disagree by more than AGREEMENT_DB. Two that agree give their mean, three give their median.
RECORD_LENGTHS = (MIN_RECORD, 1300, 1700)
AGREEMENT_DB = 0.3
RATIOS_OF_CORNER = (0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.1, 1.25, 1.5, 2.0)
EXTRA_RATIOS = (2.4, 3.0, 3.6, 4.5)


def modulation_plan(predicted, ratios=RATIOS_OF_CORNER, shortest=MIN_RECORD):
    """(Hz, cycles) of each modulation around the predicted -3 dB point.

    Each frequency is moved so that a whole number of its periods fills a record of whole reference
    cycles, at least shortest cycles long.
    """
    if predicted <= 0 or predicted >= equations.REFERENCE_HZ / 2:
        raise ModelError(f"a predicted -3 dB point of {predicted:g} Hz cannot be swept")
    plan = []
    for ratio in ratios:
        cycles_per_period = equations.REFERENCE_HZ / (predicted * ratio)
        periods = max(1, math.ceil(shortest / cycles_per_period))
        cycles = int(round(periods * cycles_per_period))
        plan.append((periods * equations.REFERENCE_HZ / cycles, cycles))
    return plan


def readings_plan(predicted, ratios=RATIOS_OF_CORNER, lengths=RECORD_LENGTHS[:2]):
    """(Hz, cycles, index of the frequency in ratios) of a record at each length for each frequency."""
    return [(*modulation_plan(predicted, ratios=(ratio,), shortest=length)[0], group)
            for group, ratio in enumerate(ratios) for length in lengths]


def group_readings(records, groups):
    """{group: [(Hz, gain dB), ...]} of one trim's records, taken in plan order with the group of each line."""
    if len(records) != len(groups):
        raise MeasureError(f"{len(records)} records for a plan of {len(groups)} lines")
    found = {}
    for record, group in zip(records, groups):
        gain = abs(transfer(record))
        if not math.isfinite(gain) or gain <= 0:
            raise MeasureError(f"the record at {record['hertz']:g} Hz gives a gain of {gain}")
        found.setdefault(group, []).append((record["hertz"], 20 * math.log10(gain)))
    return found


def consensus(readings, agreement=AGREEMENT_DB):
    """(Hz, gain dB) of one frequency from records of different lengths, or None when two records disagree.

    Two records within agreement of each other give their mean. Three or more give the median record,
    which a tone on one of them cannot move, while a peak of the loop itself reads in all of them.
    """
    if len(readings) < 2:
        raise MeasureError(f"{len(readings)} record at a frequency, two at least are needed")
    hertz = numpy.array([reading[0] for reading in readings], float)
    gains = numpy.array([reading[1] for reading in readings], float)
    if not numpy.all(numpy.isfinite(hertz)) or not numpy.all(numpy.isfinite(gains)) or numpy.any(hertz <= 0):
        raise MeasureError("a record's frequency or gain is not a finite number")
    if numpy.max(hertz) > 1.05 * numpy.min(hertz):
        raise MeasureError(f"records at {numpy.min(hertz):g} to {numpy.max(hertz):g} Hz do not share a frequency")
    if len(readings) == 2:
        if abs(gains[0] - gains[1]) > agreement:
            return None
        return float(math.sqrt(hertz[0] * hertz[1])), float(numpy.mean(gains))
    if len(readings) % 2 == 0:
        raise MeasureError(f"{len(readings)} records at a frequency have no middle one")
    middle = numpy.argsort(gains)[len(gains) // 2]
    return float(hertz[middle]), float(gains[middle])


# FITTING RUNS

def fit_corner(folder, includes, vdd, workers=2, log=print):
    """Every block simulation of the fit at the corner, run in folder. Returns the Fit and each run's cost."""
    folder = Path(folder)
    costs = {}

    def timed(name, work):
        began = time.time()
        result = work()
        costs[name] = round(time.time() - began, 1)
        log(f"{name}: {costs[name]} s")
        return result

    def ring(name):
        return timed(name, lambda: ring_run(RING_SETTINGS[name], folder / "ring", name, includes, vdd))

    # Longest runs first, so the workers end at about the same time at every corner.
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        ring_a = pool.submit(ring, "ring_a")
        ring_b = pool.submit(ring, "ring_b")
        charges = pool.submit(detector_run, folder, includes, vdd, timed)
        ring_c = pool.submit(ring, "ring_c")
        found = pool.submit(operating_run, folder, includes, timed)
        impedances = pool.submit(filter_run, folder, includes, timed)
        points = ring_a.result() + ring_b.result() + ring_c.result()
        fit = assemble(found.result(), impedances.result(), charges.result(), points, log)
        return fit, costs


def block_runs(folder, includes, vdd, timed):
    """The operating point, filter and detector runs of the fit: everything but the ring."""
    found = operating_run(folder, includes, timed)
    impedances = filter_run(folder, includes, timed)
    charges = detector_run(folder, includes, vdd, timed)
    return found, impedances, charges


def operating_run(folder, includes, timed):
    folder = Path(folder)
    codes = list(DAC_FITTED + DAC_HELD)
    trims = list(TRIM_FITTED + TRIM_HELD)
    text = timed("operating", lambda: spice.run(operating_deck(includes, codes, trims), folder / "operating",
                                                "operating"))
    names = ["v(vcm)", "i(vprobe_t)", "i(vprobe_n)"] + [f"i(vdac{index})" for index in range(len(codes))] + \
            [f"i(vpump{index})" for index in range(len(trims) + 1)]
    return spice.measures(text, names)


def filter_run(folder, includes, timed):
    folder = Path(folder)
    return read_filter(timed("filter", lambda: spice.run(filter_deck(includes), folder / "filter", "filter")))


def detector_run(folder, includes, vdd, timed):
    folder = Path(folder)
    cp_text = (ROOT / "spice" / "scofab_cp.spice").read_text()
    vectors = loop.switch_vectors(cp_text, path="xcp")
    timed("detector", lambda: spice.run(detector_deck(includes, vdd, vectors), folder / "detector", "detector"))
    wave = spice.read_table(folder / "detector" / "wave.txt")
    return detector_charges(wave, vectors)


def wake_runs(pool, folder, includes, vdd, locks, log=print):
    """Whole scofab_pll woken from a long standby at the cold starts' locks of WAKE_RATIOS, on transistors.

    locks maps N to (band, code, trim). Returns {N: Wake}. The model's ring restarts at the first fb edge
    less the retiming, so that its first fb edge lands where the transistors' does, and it holds its phase
    for the fitted loss when the pump returns.
    """
    def one(ratio):
        band, code, trim = locks[ratio]
        run_folder = Path(folder) / f"n{ratio}"
        began = time.time()
        spice.run(wake.deck(wake.top_includes(includes), band, code, trim, ratio), run_folder, "wake")
        found = wake.read(spice.read_table(run_folder / "wave.txt"), vdd)
        log(f"wake of scofab_pll at N = {ratio}, band {band}, code {code}, trim {trim}: first ring edge "
            f"{found.ring_first * 1e9:.3f} ns and first fb edge {found.fb_first * 1e9:.3f} ns after en, fb less its "
            f"reference edge " + ", ".join(f"{value * 1e9:.2f}" for value in found.lateness)
            + f" ns, {found.pump_loss * 1e9:.2f} ns lost at the pump's return ({time.time() - began:.0f} s)")
        return found

    missing = [ratio for ratio in WAKE_RATIOS if ratio not in locks]
    if missing:
        raise ModelError(f"no cold-start lock at N = {missing} for the wake runs")
    jobs = {ratio: pool.submit(one, ratio) for ratio in WAKE_RATIOS}
    return {ratio: job.result() for ratio, job in jobs.items()}


def wake_settings(woken, ratio, retime=RETIME):
    """Plusargs of a model wake at N from the transistor wake at the nearest fitted ratio (below on a tie)."""
    nearest = min(woken, key=lambda fitted: (abs(fitted - ratio), fitted))
    found = woken[nearest]
    return {"restart_ns": f"{(found.fb_first - retime) * 1e9:.4f}", "pump_loss_ns": f"{max(found.pump_loss, 0.0) * 1e9:.4f}"}


def band_fit(found, impedances, charges, band, points, log=print):
    """A Fit that holds for one band only, from that band's own ring points (code, offset, Hz).

    The loop bench compares the model with the transistors at one band, so it measures only that band: the
    points at zero offset set K and a, and one vprop step sets gm with no shunt. The band term is then folded
    into K.
    """
    still = [(code, hertz) for code, offset, hertz in points if offset == 0]
    steps = [(code, offset, hertz) for code, offset, hertz in points if offset]
    if len({code for code, _ in still}) < 2 or not steps:
        raise ModelError("a band fit needs two codes at zero offset and one vprop step")
    blocks = assemble_blocks(found, impedances, charges)
    amps = numpy.array([float(numpy.interp(code, blocks["dac_codes"], blocks["dac_amps"])) for code, _ in still])
    exponent, log_hertz = numpy.polyfit(numpy.log(amps / amps.mean()), numpy.log([hertz for _, hertz in still]), 1)
    if exponent <= 0:
        raise ModelError(f"the ring's frequency does not rise with current (exponent {exponent:.3f})")
    code, offset, hertz = steps[0]
    centre = dict(still).get(code)
    if centre is None:
        raise ModelError(f"the vprop step at code {code} has no point at zero offset beside it")
    current = float(numpy.interp(code, blocks["dac_codes"], blocks["dac_amps"]))
    gm = (hertz / centre - 1) / offset * current / exponent
    fit = Fit(ring_hz=float(math.exp(log_hertz)), ring_amps=float(amps.mean()), ring_exponent=float(exponent),
              band_step=0.0, gm=float(gm), **{key: value for key, value in blocks.items() if key != "checks"})
    fit.checks = blocks["checks"]
    fit.checks["ring_fit_error"] = max((fit.frequency(band, fit.dac(code)) / hertz - 1 for code, hertz in still),
                                       key=abs)
    log(f"band {band} fit: {fit.ring_hz / 1e6:.2f} MHz at {fit.ring_amps * 1e6:.2f} uA, exponent {exponent:.3f}, "
        f"gm {gm * 1e6:.2f} uA/V, worst point {fit.checks['ring_fit_error'] * 100:+.2f} %")
    return fit


def assemble_blocks(found, impedances, charges):
    """Bias, DAC, pump, filter and detector parameters, with their errors at the points held out."""
    codes = list(DAC_FITTED + DAC_HELD)
    trims = list(TRIM_FITTED + TRIM_HELD)
    # ngspice gives a source's current flowing into its positive node, so currents out of the DAC read negative.
    amps = {code: found[f"i(vdac{index})"] for index, code in enumerate(codes)}
    amps = {code: value if value > 0 else -value for code, value in amps.items()}
    dac_codes = sorted(DAC_FITTED)
    dac_amps = [amps[code] for code in dac_codes]
    if any(later <= earlier for earlier, later in zip(dac_amps, dac_amps[1:])):
        raise ModelError("the DAC current does not rise with code: " +
                         ", ".join(f"{code}: {amps[code] * 1e6:.2f} uA" for code in dac_codes))
    pumps = {trim: found[f"i(vpump{index})"] for index, trim in enumerate(trims)}
    down = found[f"i(vpump{len(trims)})"]
    dac_error = max((float(numpy.interp(code, dac_codes, dac_amps)) / amps[code] - 1 for code in DAC_HELD), key=abs)

    icp_zero, icp_step = line_fit(TRIM_FITTED, [pumps[trim] for trim in TRIM_FITTED])
    if icp_step <= 0 or icp_zero + icp_step * 31 <= 0:
        raise ModelError(f"the pump current does not rise with trim ({icp_step * 1e6:.2f} uA a step)")
    trim_error = max(((icp_zero + icp_step * trim) / pumps[trim] - 1 for trim in TRIM_HELD), key=abs)

    rp, c2, filter_error = filter_values(impedances)
    pulse_current, tr = detector_values(DETECTOR_ERRORS, charges)
    if not 0 < tr < DETECTOR_PERIOD / 4:
        raise ModelError(f"the detector's tr reads {tr * 1e12:.1f} ps")
    checks = {
        "dac_held_error": dac_error,
        "trim_held_error": trim_error,
        "filter_error": filter_error,
        "pulse_current_ratio": pulse_current / (icp_zero + icp_step * TRIM_DETECTOR),
        "dn_up_ratio": -down / pumps[TRIM_DETECTOR] if TRIM_DETECTOR in pumps else float("nan"),
    }
    return {"vcm": found["v(vcm)"], "ibt": abs(found["i(vprobe_t)"]), "ibn": abs(found["i(vprobe_n)"]),
            "dac_codes": dac_codes, "dac_amps": dac_amps, "icp_zero": icp_zero, "icp_step": icp_step, "rp": rp,
            "c2": c2, "tr": tr, "checks": checks}


def assemble(found, impedances, charges, points, log=print):
    """The Fit from the fitting runs' results, with its errors at the points held out."""
    blocks = assemble_blocks(found, impedances, charges)
    dac_codes, dac_amps = blocks["dac_codes"], blocks["dac_amps"]
    table = dict(zip(dac_codes, dac_amps))
    ring_points = [(point.band, point.code, point.offset, point.frequency) for point in points]
    fitted = [point for point in ring_points if point[:3] in FITTED]
    parameters = fit_ring(fitted, lambda code: float(numpy.interp(code, list(table), list(table.values()))))
    fit = Fit(**{key: value for key, value in blocks.items() if key != "checks"}, **parameters)
    errors = ring_errors(ring_points, fit)
    held = {key: value for key, value in errors.items() if key not in FITTED}
    still = {(band, code): hertz for band, code, offset, hertz in ring_points if offset == 0}
    kvp_checks = {}
    for band, code, offset, hertz in ring_points:
        if offset and (band, code, offset) not in FITTED and (band, code) in still:
            found_gain = (hertz / still[(band, code)] - 1) / offset
            model_gain = (fit.frequency(band, fit.dac(code), offset) / fit.frequency(band, fit.dac(code)) - 1) / offset
            kvp_checks[(band, code)] = model_gain / found_gain - 1
    fit.checks = {
        **blocks["checks"],
        "ring_fit_error": max((value for key, value in errors.items() if key in FITTED), key=abs),
        "ring_held_error": max(held.values(), key=abs),
        "kvp_held_error": max(kvp_checks.values(), key=abs) if kvp_checks else float("nan"),
    }
    measured = {point[:3]: point[3] for point in ring_points}
    for key, value in sorted(errors.items()):
        band, code, offset = key
        log(f"ring band {band} code {code} {offset * 1e3:+.0f} mV: {measured[key] / 1e6:.2f} MHz, "
            f"model {value * 100:+.2f} % ({'fitted' if key in FITTED else 'held out'})")
    return fit


# BANDWIDTH SWEEP

SLOPE_CYCLES = 512  # reference cycles counted at each end of the slope, as scofab_search counts them
FIXED_UNITS = 16  # pump units below trim 0
LOCK_CYCLES = 400
SETTLE_CYCLES = 150
TARGET_CROSSOVER = 2 * math.pi * 1.6e6


def logic_ktrim(path=RTL / "scofab_trim.sv"):
    """Ktrim as the logic holds it, from the one localparam of scofab_trim_pkg."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise ModelError(f"Ktrim cannot be read: {failure}") from None
    found = re.findall(r"^\s*localparam\s+int\s+KTRIM\s*=\s*(\d+)\s*;", text, re.M)
    if len(found) != 1 or int(found[0]) <= 0:
        raise ModelError(f"{path} holds {len(found)} KTRIM values where one positive value is needed")
    return int(found[0])


# Ktrim is a constant of the logic, fitted once at tt. The bench prints the value that its own corner's
# equations would give (ktrim_fit) beside it.
KTRIM = logic_ktrim()


def reached(fit, band, ratio):
    """True when the band's middle half, by the fitted ring at vprop = vcm, reaches N times the reference."""
    target = ratio * equations.REFERENCE_HZ
    return fit.frequency(band, fit.dac(MIDDLE[0])) <= target <= fit.frequency(band, fit.dac(MIDDLE[1]))


def cases(fit):
    """(N, band) for every N and every band whose middle half reaches 50 N MHz."""
    found = [(ratio, band) for ratio in RATIOS for band in range(BANDS) if reached(fit, band, ratio)]
    missing = [ratio for ratio in RATIOS if not any(case[0] == ratio for case in found)]
    if missing:
        raise ModelError(f"no band's middle half reaches N = {', '.join(map(str, missing))} at this corner")
    return found


def code_at(fit, band, hertz, rounds=40):
    """Fractional code at which the fitted ring runs at hertz, by bisection over the DAC's 0 to 1023."""
    low, high = 0.0, 1023.0
    for _ in range(rounds):
        middle = (low + high) / 2
        if fit.frequency(band, fit.dac(middle)) < hertz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def lock_code(fit, band, ratio):
    """Code at which the fitted ring runs at N times the reference."""
    return code_at(fit, band, ratio * equations.REFERENCE_HZ)


def expected(fit, band, ratio, ktrim=KTRIM):
    """What the equations expect for a case: slope count, trim code, Kvp, crossover and -3 dB point."""
    slope = SLOPE_CYCLES * (fit.frequency(band, fit.dac(768)) - fit.frequency(band, fit.dac(256))) / (
        ratio * equations.REFERENCE_HZ)
    trim = equations.trim_code(ktrim, slope, FIXED_UNITS)
    kvp = fit.kvp(band, lock_code(fit, band, ratio))
    wc = equations.crossover(kvp, fit.icp(trim), fit.rp, ratio)
    corner, peaking = equations.predicted_bandwidth(equations.cycle_gain(wc), fit.rp, fit.c2)
    return {"slope": slope, "trim": trim, "kvp": kvp, "crossover": wc, "corner": corner, "peaking": peaking}


def ktrim_fit(fit):
    """Ktrim that puts the crossover at 2 pi 1.6 MHz, the median over the cases of slope x ideal pump units."""
    values = []
    for ratio, band in cases(fit):
        case = expected(fit, band, ratio)
        icp = TARGET_CROSSOVER * ratio / (case["kvp"] * fit.rp)
        values.append(case["slope"] * (FIXED_UNITS + (icp - fit.icp_zero) / fit.icp_step))
    return float(numpy.median(values))


def equilibrium(fit, band, ratio, trim):
    """Accumulator (code x 2^11) at which the loop holds te0 with one UP pulse of te0 + tr a cycle.

    The pulse leaves vprop - vcm = Icp (te0 + tr) Rp / Tref on average, and the ring model is linear in
    vprop, so the code is where f(code) (1 + Kvp/f v) is N times the reference.
    """
    offset = fit.icp(trim) * (fit.te0 + fit.tr) * fit.rp / equations.TREF
    target = ratio * equations.REFERENCE_HZ
    low, high = 0.0, 1023.0
    for _ in range(60):
        middle = (low + high) / 2
        amps = fit.dac(middle)
        if fit.frequency(band, amps) * (1 + fit.gain(amps) * offset) < target:
            low = middle
        else:
            high = middle
    if not 0 < low < 1023:
        raise ModelError(f"band {band} cannot hold N = {ratio} with trim {trim} inside the DAC's codes")
    return int(round((low + high) / 2 * 2 ** 11))


def neighbours(trim):
    return [value for value in (trim - 1, trim, trim + 1) if 0 <= value < 2 ** 5]


def bandwidth_case(program, folder, fit, ratio, band, ktrim=KTRIM):
    """The logic's slope count and trim, then the -3 dB point, its uncertainty and the peaking at the trim and
    its neighbours. ktrim must be the logic's own, since it only sets the sweep's frequencies."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = simulate(program, folder, {"mode": "slope", "ratio": ratio, "band": band}, "slope")
    slope = records(text, "SLOPE")
    if len(slope) != 1:
        raise ModelError(f"N = {ratio}, band {band}: the harness printed {len(slope)} slope lines")
    low, high, trim, code = (int(value) for value in slope[0])

    guess = expected(fit, band, ratio, ktrim)
    settings = {"mode": "bandwidth", "ratio": ratio, "band": band, "trim": trim, "lock": LOCK_CYCLES,
                "settle": SETTLE_CYCLES, "plan": "plan.txt", "depth": f"{MODULATION * 1e9:g}"}
    settings.update({f"start{index}": equilibrium(fit, band, ratio, value)
                     for index, value in enumerate(neighbours(trim))})

    def sweep(plan, name):
        (folder / "plan.txt").write_text("".join(f"{hertz:.9e} {cycles}\n" for hertz, cycles in plan))
        found = {}
        for record in segments(simulate(program, folder, settings, name)):
            errors = loop.phase_errors(record["ref"], record["fb"])
            if numpy.min(errors) <= 0:
                raise ModelError(f"N = {ratio}, band {band}, trim {record['trim']}: the phase error reached "
                                 f"{numpy.min(errors) * 1e12:.1f} ps at {record['hertz'] / 1e6:.3f} MHz, on the DN "
                                 f"side of the detector")
            found.setdefault(record["trim"], []).append(record)
        if sorted(found) != neighbours(trim):
            raise ModelError(f"N = {ratio}, band {band}: records at trims {sorted(found)}, not {neighbours(trim)}")
        for value, held in found.items():
            if len(held) != len(plan):
                raise ModelError(f"N = {ratio}, band {band}, trim {value}: {len(held)} records of {len(plan)}")
        return found

    def read(ratios, name):
        plan = readings_plan(guess["corner"], ratios, RECORD_LENGTHS[:2])
        groups = {value: group_readings(held, [group for _, _, group in plan])
                  for value, held in sweep([line[:2] for line in plan], name).items()}
        undecided = sorted({group for readings in groups.values() for group, found in readings.items()
                            if consensus(found) is None})
        if undecided:
            third = [modulation_plan(guess["corner"], ratios=(ratios[group],), shortest=RECORD_LENGTHS[2])[0]
                     for group in undecided]
            for value, held in sweep(third, name + "_third").items():
                for group, reading in group_readings(held, undecided).items():
                    groups[value][group] += reading
        thirds[name] = len(undecided)
        return {value: [consensus(readings[group]) for group in sorted(readings)] for value, readings in groups.items()}

    def figures(results):
        measured = {}
        for value, points in results.items():
            corner, uncertainty, peaking = response_figures([point[0] for point in points],
                                                            [point[1] for point in points])
            measured[value] = (corner, peaking, uncertainty)
        return measured

    # A corner that lies past the plan's highest frequency gets one more sweep above it, and no more.
    thirds = {}
    results = read(RATIOS_OF_CORNER, "bandwidth")
    try:
        measured = figures(results)
    except equations.EquationError:
        extra = read(EXTRA_RATIOS, "bandwidth_extra")
        results = {value: results[value] + extra[value] for value in results}
        measured = figures(results)
    return {"ratio": ratio, "band": band, "counts": (low, high), "trim": trim, "code": code, "guess": guess,
            "measured": measured, "third_records": sum(thirds.values())}


def records(text, kind):
    """Numbers of the harness's lines that start with kind, one row a line."""
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] == kind:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise ModelError(f"the harness printed a {kind} line that is not numbers: {line}") from None
    return rows


# STEP RESPONSE

def model_step(parameters, band, code, fraction, gear, vprop, phase_error, cycles, ratio=20, trim=16,
               step_cycle=1, folder=None):
    """Phase error (s, fb minus ref) of every reference cycle of the model loop through a 200 ps reference step.

    parameters  a Fit, as fit_corner returns it for the corner
    band        ring band, 0 to 7
    code        integer DAC code the integral path starts at, 0 to 1023
    fraction    the accumulator's 11 fraction bits, 0 to 2047
    gear        the integral path's gear, 0 (2^0 LSB a cycle) to 11 (2^-11)
    vprop       vprop - vcm just before the first compared edge, V
    phase_error fb minus ref of the first compared pair of edges, s
    cycles      reference cycles returned, counted from that first pair
    ratio       N, 12 to 20
    trim        Icp trim code, 0 to 31
    step_cycle  the reference moves 200 ps later after this many cycles
    folder      run folder for the build and logs; a temporary one when not given

    vprop decays on Rp C2 from the preset to the first fb edge, so a first run finds that time and a second
    starts vprop high enough to reach the given value there. The last run places the first reference edge
    phase_error before the first fb edge and records every edge.
    """
    if not 0 <= code <= 1023 or not 0 <= fraction < 2048 or not 0 <= gear <= 11 or not 0 <= trim <= 31:
        raise ModelError(f"code {code}, fraction {fraction}, gear {gear} or trim {trim} is out of range")
    if not 0 < step_cycle < cycles:
        raise ModelError(f"the step after {step_cycle} cycles falls outside the {cycles} cycles run")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder) if folder else Path(scratch)
        program = build(folder, parameters)
        settings = {"mode": "step", "ratio": ratio, "band": band, "code": int(code), "fraction": int(fraction),
                    "gear": int(gear), "offset": f"{vprop:.9g}", "trim": int(trim), "cycles": int(cycles) + 1,
                    "step_cycle": int(step_cycle)}
        def first_edge(name):
            text = simulate(program, folder, settings, name)
            first, preset = records(text, "FIRST"), records(text, "PRESET")
            if len(first) != 1 or len(preset) != 1:
                raise ModelError(f"the {name} run gave no first fb edge")
            return first[0][0], first[0][0] - preset[0][0]

        _, wait = first_edge("step_probe")
        settings["offset"] = f"{vprop * math.exp(wait * 1e-9 / (parameters.rp * parameters.c2)):.9g}"
        first, _ = first_edge("step_start")
        settings["first"] = f"{first - phase_error * 1e9:.9f}"
        text = simulate(program, folder, settings, "step")
    ref = numpy.array([row[2] for row in records(text, "R")]) * 1e-9
    fb = numpy.array([row[0] for row in records(text, "F")]) * 1e-9
    if ref.size < cycles:
        raise ModelError(f"the step run gave {ref.size} reference edges of {cycles}")
    return loop.phase_errors(ref[:cycles], fb)
