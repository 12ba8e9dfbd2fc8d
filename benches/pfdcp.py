import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import pfdcp, spice
from scofab.measure import MeasureError, crossings, figure_lines

ROOT = Path(__file__).resolve().parents[1]

# REFERENCE
PERIOD = 20e-9
REFERENCE_EDGE = 100e-12
REFERENCE_OHMS = 50

# DIVIDER CLOCK
# The counter runs at N = 12 (P = 6, S = 0) on a 300 MHz prescaler output, as in the loop at 600 MHz. Its
# retiming flop and fb driver are the same at every ratio, and the lowest P keeps the run short.
PROGRAM = 6
CLOCK_PERIOD = PERIOD / PROGRAM
CLOCK_EDGE = 50e-12
CLOCK_OHMS = 1000
PIN_OHMS = 1000
RELEASE = 3e-9

# RUN
COARSE_STEP = 100e-12    # 200 points a reference cycle
CALIBRATION_CYCLES = 2
STOP_MARGIN = 1e-9
ERROR_TOLERANCE = 2e-12   # the detector's input load moves with its state, so targets are met to this
EDGE_TOLERANCE = 0.1e-12  # the two 10 ps errors, where the rows begin, close to the detector's step
REPAIRS = 3               # placement runs after the sweep

# STEP NEAR THE EDGES
# The step is held to FINE_STEP from FINE_BEFORE ahead of each compared edge (ref and fb at the detector) to
# FINE_AFTER behind it, and to twice that over the edges that launch them (the counter's clock edge ahead of
# fb, the reference source edge ahead of ref) and on to PUMP_AFTER, which covers the pump's current edges
# about 250 ps after the earlier and 390 ps after the later compared edge. SCOFAB_PFDCP_FINE_STEP_PS
# overrides the step for a check run.
FINE_STEP = float(os.environ.get("SCOFAB_PFDCP_FINE_STEP_PS", "5")) * 1e-12
FINE_BEFORE = 30e-12
FINE_AFTER = 150e-12
PUMP_AFTER = 450e-12
FB_LAUNCH = 500e-12
REF_LAUNCH = 150e-12
MARKS_A_SOURCE = 400
TRIM = 16

# SWEEP
# The errors are measured in this order, after a warm-up cycle at the last of them. The sweep is cut into RUNS
# transients that run side by side. Each starts with a warm-up at the error before its own first one, so every
# measured cycle follows the same cycle as in one long run.
MAIN_ERRORS = [10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1000e-12]
SMALL_ERRORS = [0.0, 1e-12, -1e-12, 2e-12, -2e-12, 5e-12, -5e-12]
ERRORS = SMALL_ERRORS + [side * error for error in MAIN_ERRORS for side in (1, -1)]
SWEEP = ERRORS[-1:] + ERRORS
RUNS = 2   # --runs sets another count

# AIM AND REPAIRS
# Near fb the reference reaches the detector a fraction of a picosecond later than in the calibration run. The two
# 10 ps errors, where the rows begin close to the detector's step, must be met more closely than that, and their
# charge depends on the cycles before them. A first run of the sweep up to them, with the same cycles as the whole
# sweep, measures how far each lands from its target, and the sweep places them by that. An error that the sweep
# still finds too far from its target is run again in a short run: a warm-up at the error that comes before it in
# the sweep and then the error itself, placed by what it missed by, until it is met or REPAIRS runs have been made.
# Neighbouring errors share a run.
EDGE_ERRORS = [MAIN_ERRORS[0], -MAIN_ERRORS[0]]
AIM_STOP = max(SWEEP.index(error) for error in EDGE_ERRORS) + 1

UP_SWITCH = [("@m.xdut.xcp.xpupm.msky130_fd_pr__pfet_01v8[id]", 1)]
DN_SWITCH = [("@m.xdut.xcp.xndnm.msky130_fd_pr__nfet_01v8[id]", 1)]

# FIXTURES
# With --fixtures the block comes alone from signoff (the drawn cell's own configuration), and the blocks
# around it are included from their schematics.
FIXTURES = ["scofab_bias", "scofab_refbuf", "scofab_counter", "scofab_bbpd"]

# RING INPUT
# The ring is held stopped, so vprop sees only its transconductor. The bench keeps that stage and the DAC current
# input that it feeds, copied from the oscillator's netlist, and leaves out the stopped ring, its band bank and its
# restorer, which took a quarter of every time point.
RING_INPUT = ["xndiode", "xnoffset", "xnprop", "xrdeg", "xpload", "xpcopy"]
RING_PORTS = ["idac", "vprop", "vbn", "vdd", "vss"]


def step_windows(ref_edges, fb_edges):
    """(start, stop, step) windows of fine steps around the compared edges and their launching edges."""
    windows = []
    for edges, launch in ((ref_edges, REF_LAUNCH), (fb_edges, FB_LAUNCH)):
        for edge in edges:
            windows += [(edge - launch, edge - FINE_BEFORE, 2 * FINE_STEP),
                        (edge - FINE_BEFORE, edge + FINE_AFTER, FINE_STEP),
                        (edge + FINE_AFTER, edge + PUMP_AFTER, 2 * FINE_STEP)]
    return windows


def inverter(name, output, node_in, wn):
    wp = 2 * wn
    return (f"xp{name} {output} {node_in} vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l=0.15 ad={0.29 * wp:.4g} "
            f"as={0.29 * wp:.4g} pd={2 * (wp + 0.29):.4g} ps={2 * (wp + 0.29):.4g}\n"
            f"xn{name} {output} {node_in} 0 0 sky130_fd_pr__nfet_01v8 w={wn:g} l=0.15 ad={0.29 * wn:.4g} "
            f"as={0.29 * wn:.4g} pd={2 * (wn + 0.29):.4g} ps={2 * (wn + 0.29):.4g}\n")


def reference(rises, vdd):
    """PWL reference with a rising edge at each time and a 50% duty cycle."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [f"{rise - REFERENCE_EDGE / 2:.6e} 0", f"{rise + REFERENCE_EDGE / 2:.6e} {vdd}",
                   f"{fall - REFERENCE_EDGE / 2:.6e} {vdd}", f"{fall + REFERENCE_EDGE / 2:.6e} 0"]
    return f"vref ref_source 0 pwl({' '.join(points)})"


def cycle_weight(error):
    """Rough cost of a cycle at an error: its step marks, at about five time points each, and the coarse steps and
    counter edges of the rest of the period."""
    return 5 * len(pfdcp.mark_times(step_windows([-error], [0.0]))) + 2 * PERIOD / COARSE_STEP


def deck(includes, vdd, rises, stop, windows, probes):
    """The bench deck. The step marks are PWL sources on their own nodes, because every corner of a source is
    a breakpoint that ngspice must land on."""
    trims = " ".join("vdd" if TRIM >> bit & 1 else "0" for bit in range(5))
    program = "\n".join(f"rp{bit} {'vdd' if PROGRAM >> bit & 1 else '0'} p{bit} {PIN_OHMS}" for bit in range(4))
    times = pfdcp.mark_times(windows) if windows else []
    chunks = [times[index:index + MARKS_A_SOURCE] for index in range(0, len(times), MARKS_A_SOURCE)]
    marks = "\n".join(f"vmarks{index} marks{index} 0 pwl({pfdcp.step_marks(chunk)})\nrmarks{index} marks{index} 0 1k"
                      for index, chunk in enumerate(chunks) if len(chunk) > 1)
    return f"""* detector and pump with the loop's edges, charge per cycle against phase error
{includes}
.option method=trap
.option klu

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 vdd 0 vbn vbp vbcn vbcp vbt vcm scofab_bias

* REFERENCE
{reference(rises, vdd)}
rref ref_source ref_in {REFERENCE_OHMS}
xrefbuf ref_in ref refb vdd 0 scofab_refbuf
cw_refb refb 0 5f

* FEEDBACK FROM THE COUNTER
vclock clock_source 0 pulse(0 {vdd} {CLOCK_PERIOD / 4:.6g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} \
{CLOCK_PERIOD / 2 - CLOCK_EDGE:.6g} {CLOCK_PERIOD:.6g})
rclock clock_source clock_in {CLOCK_OHMS}
{inverter('clock1', 'clock_mid', 'clock_in', 1)}{inverter('clock2', 'prescaled', 'clock_mid', 2)}\
cw_prescaled prescaled 0 5f
vrst rst_source 0 pwl(0 {vdd} {RELEASE:.6g} {vdd} {RELEASE + REFERENCE_EDGE:.6g} 0)
rrst rst_source rst {PIN_OHMS}
{program}
rs 0 s {PIN_OHMS}
xcounter prescaled p0 p1 p2 p3 s mc fb rst vdd 0 scofab_counter
{inverter('mcload', 'mc_load', 'mc', 0.42)}cw_mc mc 0 5f

* LOADS ON REF AND FB
* As in the loop, ref and fb also drive the sampler and a logic input, over the top level's wires.
xbbpd ref fb early earlyb vdd 0 scofab_bbpd
{inverter('early', 'early_load', 'early', 0.42)}{inverter('earlyb', 'earlyb_load', 'earlyb', 0.42)}\
{inverter('reflogic', 'ref_logic', 'ref', 0.42)}{inverter('fblogic', 'fb_logic', 'fb', 0.42)}\
cw_ref ref 0 40f
cw_fb fb 0 25f

* DETECTOR AND PUMP
xdut ref fb {trims} 0 vbt vbcn vbcp vcm vprop vdd 0 scofab_pfdcp

* OSCILLATOR INPUT ON VPROP
idac vdd idac 100u
xvco idac vprop vbn vdd 0 scofab_ring_input

* STEP MARKS
{marks}

.control
save v(ref) v(fb) v(xdut.up) v(xdut.dn) v(vprop) v(vcm) {probes}
tran 1p {stop:.6e} 0 {COARSE_STEP:.3e}
rusage totiter traniter tranpoints time
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ref) v(fb) v(xdut.up) v(xdut.dn) v(vprop) v(vcm) {probes}
.endc
.end
"""


def simulate(includes, vdd, folder, name, rises, stop, windows, switches):
    """One run with reference source edges at rises and fine steps in the windows given. Returns time, ref, fb,
    up, dn, the UP and DN switch currents (each summed over its units), vprop and vcm."""
    up_probes, dn_probes = switches
    probes = " ".join(probe for probe, _ in up_probes + dn_probes)
    spice.run(deck(includes, vdd, rises, stop, windows, probes), folder / name, name)
    columns = list(spice.read_table(folder / name / "waves.txt").values())
    if len(columns) != 7 + len(up_probes) + len(dn_probes):
        raise spice.SimulationError(f"{name}: waves.txt has {len(columns)} columns, "
                                    f"{7 + len(up_probes) + len(dn_probes)} expected")
    time, ref, fb, up, dn, vprop, vcm = columns[:7]
    currents = columns[7:]
    up_current = sum(sign * current for (_, sign), current in zip(up_probes, currents[:len(up_probes)]))
    dn_current = sum(sign * current for (_, sign), current in zip(dn_probes, currents[len(up_probes):]))
    return time, ref, fb, up, dn, up_current, dn_current, vprop, vcm


def calibrate(includes, vdd, folder, switches):
    """fb's first rising edge at the detector and the delay from the reference source to ref.

    A short run with the reference well clear of fb gives both. The step windows are placed from the clock
    edges that load the counter after its release and from the reference source edges.
    """
    rises = [RELEASE + PERIOD / 2 + cycle * PERIOD for cycle in range(CALIBRATION_CYCLES)]
    stop = rises[-1] + 2e-9
    falls = [CLOCK_PERIOD * (index + 0.75) for index in range(int(stop / CLOCK_PERIOD) + 1)]
    load = min(fall for fall in falls if fall > RELEASE + REFERENCE_EDGE)
    windows = []
    for cycle in range(CALIBRATION_CYCLES):
        launch = load + cycle * PERIOD
        windows += [(launch - CLOCK_EDGE, launch + FB_LAUNCH + FINE_AFTER, 2 * FINE_STEP),
                    (rises[cycle] - REFERENCE_EDGE, rises[cycle] + REF_LAUNCH + FINE_AFTER, 2 * FINE_STEP)]
    time, ref, fb = simulate(includes, vdd, folder, "calibration", rises, stop, windows, switches)[:3]
    fb_edges = crossings(time, fb, vdd / 2)
    ref_edges = crossings(time, ref, vdd / 2)
    if fb_edges.size != CALIBRATION_CYCLES or ref_edges.size != CALIBRATION_CYCLES:
        raise MeasureError(f"the calibration run shows {fb_edges.size} fb and {ref_edges.size} ref edges, "
                           f"{CALIBRATION_CYCLES} of each expected")
    period = fb_edges[1] - fb_edges[0]
    if abs(period - PERIOD) > 2e-12:
        raise MeasureError(f"fb's period is {period * 1e9:.4f} ns, not {PERIOD * 1e9:g} ns")
    return fb_edges[0], float(numpy.mean(ref_edges - numpy.asarray(rises)))


def setup(fixtures, folder):
    """The deck's include lines and the (probe, sign) lists of the UP and DN switches. The schematic keeps its
    switches by name; an extracted block is searched for its switch units."""
    includes = spice.signoff_includes()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    oscillator = (ROOT / "spice" / "scofab_vco.spice").read_text() if fixtures else netlist
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_input.spice").write_text(
        pfdcp.cell_part(oscillator, "scofab_vco", "scofab_ring_input", RING_PORTS, RING_INPUT))
    includes += f'\n.include "{folder / "ring_input.spice"}"'
    if not fixtures:
        return includes + f'\n.include "{ROOT / "spice" / "scofab_pfdcp.spice"}"', (UP_SWITCH, DN_SWITCH)
    includes += "".join(f'\n.include "{ROOT / "spice" / (name + ".spice")}"' for name in FIXTURES)
    if re.search(r"^\.subckt\s+scofab_cp\s", netlist, re.I | re.M):
        return includes, (UP_SWITCH, DN_SWITCH)
    up = pfdcp.switch_probes(netlist, "scofab_pfdcp", "vprop", "upb", "xcp_pout")
    dn = pfdcp.switch_probes(netlist, "scofab_pfdcp", "vprop", "dn", "xcp_nout")
    return includes, (up, dn)


def tolerance(target):
    return EDGE_TOLERANCE if target in EDGE_ERRORS else ERROR_TOLERANCE


def sweep(includes, vdd, folder, name, errors, first_fb, ref_delay, switches, prime, shifts=None):
    """One run of a cycle at each error in turn, the first a warm-up, each placed earlier by its shift in shifts.
    Returns the errors found at the detector, the net charges and the longest UP and DN overlaps of the measured
    cycles, and vprop - vcm at the end."""
    shifts = shifts or {}
    placed = [error - shifts.get(error, 0.0) for error in errors]
    fb_rises = [first_fb + (cycle + 1) * PERIOD for cycle in range(len(errors))]
    rises = [fb - error - ref_delay for fb, error in zip(fb_rises, placed)]
    stop = fb_rises[-1] + PERIOD / 2 + STOP_MARGIN
    windows = step_windows([fb - error for fb, error in zip(fb_rises, placed)], fb_rises)

    # The counter's first fb edge comes a period before the first reference edge and holds DN that long, which
    # leaves vprop 0.24 V below vcm for the next cycles. One long run recovers from this in its first cycles, so a
    # run that starts later in the sweep gets a reference edge on that fb edge instead.
    if prime:
        rises = [first_fb - ref_delay] + rises
    time, ref, fb, up, dn, up_current, dn_current, vprop, vcm = simulate(
        includes, vdd, folder, name, rises, stop, windows, switches)

    # The pfet's drain current leaves its drain into vprop; the nfet's enters its drain from vprop.
    starts = [fb - PERIOD / 2 for fb in fb_rises[1:]]
    actual = pfdcp.input_errors(time, ref, fb, vdd / 2, starts, PERIOD)
    charges = pfdcp.cycle_charges(time, up_current - dn_current, starts, PERIOD)
    overlaps = []
    for start in starts:
        inside = (time >= start) & (time <= start + PERIOD)
        overlaps.append(pfdcp.longest_overlap(time[inside], up[inside], dn[inside], vdd / 2))
    return actual, charges, overlaps, vprop[-1] - vcm[-1]


def main(fixtures, count):
    vdd = spice.corner()["vdd"]
    folder = spice.work_folder() / "pfdcp"
    includes, switches = setup(fixtures, folder)

    # EDGE PLACEMENT
    first_fb, ref_delay = calibrate(includes, vdd, folder, switches)

    # AIM
    aimed = sweep(includes, vdd, folder, "aim", SWEEP[:AIM_STOP], first_fb, ref_delay, switches, False)[0]
    shifts = {target: found - target for target, found in zip(SWEEP[1:AIM_STOP], aimed) if target in EDGE_ERRORS}

    # SWEEP
    runs = pfdcp.split_sweep([cycle_weight(error) for error in SWEEP], 1, count)
    with ThreadPoolExecutor(max_workers=count) as pool:
        jobs = [pool.submit(sweep, includes, vdd, folder, f"sweep{index + 1}", SWEEP[start - 1:stop], first_fb,
                            ref_delay, switches, start > 1, dict(shifts)) for index, (start, stop) in enumerate(runs)]
        results = [job.result() for job in jobs]

    # ERRORS AND CHARGES
    by_error, overlap = {}, 0.0
    with open(folder / "charges.txt", "w") as report:
        report.write(f"fb first edge {first_fb * 1e9:.4f} ns, reference source to ref {ref_delay * 1e12:.2f} ps\n")
        aim = ", ".join(f"{target * 1e12:g} ps found {shift * 1e12:+.3f} ps off" for target, shift in shifts.items())
        report.write(f"aim run: {aim}, by which the sweep places them\n")
        for index, ((start, stop), (actual, charges, overlaps, settled)) in enumerate(zip(runs, results)):
            report.write(f"sweep{index + 1} after a warm-up at {SWEEP[start - 1] * 1e12:g} ps, "
                         f"vprop - vcm at the end {settled * 1e3:.1f} mV\n")
            report.write("target_ps error_ps charge_fc\n")
            for target, found, charge in zip(SWEEP[start:stop], actual, charges):
                report.write(f"{target * 1e12:8.1f} {found * 1e12:9.3f} {charge * 1e15:10.3f}\n")
                by_error[target] = (found, charge)
            overlap = max([overlap] + overlaps)

        # REPAIRS
        for repair in range(1, REPAIRS + 1):
            blocks = pfdcp.missed_runs(SWEEP, [by_error[target][0] for target in SWEEP],
                                       [tolerance(target) for target in SWEEP])
            if not blocks:
                break
            for start, stop in blocks:
                for target in SWEEP[start:stop]:
                    shifts[target] = shifts.get(target, 0.0) + by_error[target][0] - target
            with ThreadPoolExecutor(max_workers=count) as pool:
                jobs = [pool.submit(sweep, includes, vdd, folder, f"repair{repair}_{index + 1}", SWEEP[start - 1:stop],
                                    first_fb, ref_delay, switches, True, shifts)
                        for index, (start, stop) in enumerate(blocks)]
                repaired = [job.result() for job in jobs]
            report.write(f"repair {repair}\ntarget_ps placed_ps error_ps charge_fc\n")
            for (start, stop), (actual, charges, overlaps, _) in zip(blocks, repaired):
                for target, found, charge in zip(SWEEP[start:stop], actual, charges):
                    report.write(f"{target * 1e12:8.1f} {(target - shifts[target]) * 1e12:9.3f} {found * 1e12:9.3f} "
                                 f"{charge * 1e15:10.3f}\n")
                    by_error[target] = (found, charge)
                overlap = max([overlap] + overlaps)
    for target, (found, _) in by_error.items():
        if abs(found - target) > tolerance(target):
            raise MeasureError(f"an error of {target * 1e12:g} ps came out as {found * 1e12:.3f} ps at the detector "
                               f"after {REPAIRS} repair runs, more than {tolerance(target) * 1e12:g} ps off")

    # FIGURES
    main_errors = [e for e in ERRORS if abs(e) >= MAIN_ERRORS[0]]
    sign_min, growth_min = pfdcp.detector_figures([by_error[e][0] for e in main_errors],
                                                  [by_error[e][1] for e in main_errors])
    (long_error, long_charge), (half_error, half_charge) = by_error[1000e-12], by_error[500e-12]
    icp = (long_charge - half_charge) / (long_error - half_error)
    near = [e for e in ERRORS if abs(e) <= MAIN_ERRORS[1]]
    figures = {
        "sign_charge_min_fc": sign_min * 1e15,
        "growth_min_fc": growth_min * 1e15,
        "overlap_ps": overlap * 1e12,
        "q_up_min_fc": by_error[10e-12][1] * 1e15,
        "icp_ua": icp * 1e6,
    }

    # A detector or pump that never turns from DN to UP near zero has no step, so te_step is left out and the
    # sign row shows why
    try:
        step = pfdcp.charge_step([by_error[e][0] for e in near], [by_error[e][1] for e in near])
        figures["te_step_ps"] = step * 1e12
    except MeasureError as failure:
        print(f"te_step_ps not given: {failure}", file=sys.stderr)

    # A pump whose UP charge does not grow has no pulse width to speak of, so tr is left out
    if icp > 0:
        (late_error, late_charge), (early_error, early_charge) = by_error[10e-12], by_error[-10e-12]
        figures["tr_ps"] = pfdcp.pulse_width(late_charge, early_charge, (late_error - early_error) / 2, icp) * 1e12
        # The same from the 100 ps points, which stay full where the latch leaves 10 ps partly undecided
        (late_error, late_charge), (early_error, early_charge) = by_error[100e-12], by_error[-100e-12]
        figures["tr_wide_ps"] = pfdcp.pulse_width(late_charge, early_charge, (late_error - early_error) / 2,
                                                  icp) * 1e12
    else:
        print(f"tr_ps not given: UP charge fell from 500 ps to 1 ns ({icp * 1e6:.1f} uA)", file=sys.stderr)

    print(figure_lines(figures))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--fixtures", action="store_true")
    parser.add_argument("--runs", type=int, default=RUNS)
    arguments = parser.parse_args()
    try:
        main(arguments.fixtures, arguments.runs)
    except (spice.SimulationError, MeasureError) as failure:
        print(f"pfdcp bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
