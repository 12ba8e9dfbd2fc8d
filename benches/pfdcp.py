import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import pfdcp, spice
from scofab.measure import MeasureError, figure_lines

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 20e-9
EDGE = 100e-12
SOURCE_OHMS = 50
FIRST_EDGE = 4e-9
WARMUP = 2
REPEAT = 2               # cycles at each error; the last one is measured
MAX_STEP = 50e-12       # 400 points a cycle at least; the step shrinks further at every edge
TRIM = 16

MAIN_ERRORS = [10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1000e-12]
SMALL_ERRORS = [0.0, 1e-12, -1e-12, 2e-12, -2e-12, 5e-12, -5e-12]
ERRORS = SMALL_ERRORS + [side * error for error in MAIN_ERRORS for side in (1, -1)]

UP_SWITCH = "@m.xdut.xcp.xpupm.msky130_fd_pr__pfet_01v8[id]"
DN_SWITCH = "@m.xdut.xcp.xndnm.msky130_fd_pr__nfet_01v8[id]"


def schedule():
    """Error of every reference cycle, warm-up first."""
    errors = [ERRORS[-1]] * WARMUP
    for error in ERRORS:
        errors += [error] * REPEAT
    return errors


def clock(name, edges, vdd):
    """PWL clock with a rising edge at each time and a 50% duty cycle."""
    points = ["0 0"]
    for rise in edges:
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return f"v{name} {name}_src 0 pwl(" + " ".join(points) + ")"


def deck(includes, vdd, errors):
    ref_edges, fb_edges = [], []
    for cycle, error in enumerate(errors):
        base = FIRST_EDGE + cycle * PERIOD + 1e-9
        ref_edges.append(base - max(0.0, error))
        fb_edges.append(base - max(0.0, -error))
    stop = FIRST_EDGE + len(errors) * PERIOD
    trims = " ".join("vdd" if TRIM >> bit & 1 else "0" for bit in range(5))
    return f"""* detector and pump, charge per cycle against phase error
{includes}
.include "{ROOT / 'spice' / 'scofab_pfdcp.spice'}"
.option method=trap

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 vdd vbn vbp vbcn vbcp vbt vcm scofab_bias

* CLOCK SOURCES
{clock('ref', ref_edges, vdd)}
{clock('fb', fb_edges, vdd)}
rref ref_src ref_in {SOURCE_OHMS}
rfb fb_src fb_in {SOURCE_OHMS}
xrefbuf ref_in ref refb vdd 0 scofab_refbuf
xfbbuf fb_in fb fbb vdd 0 scofab_refbuf

* NEXT STAGES ON THE CLOCKS
cref_load ref 0 40f
cfb_load fb 0 40f

* DETECTOR AND PUMP
xdut ref fb {trims} 0 vbt vbcn vbcp vcm vprop vdd 0 scofab_pfdcp

* OSCILLATOR ON VPROP
* The ring is held stopped so that the run stays short; vprop still sees the transconductor's input.
idac vdd idac 100u
xvco idac vprop vcm 0 0 0 0 vbn vbp vco_out vco_outb vdd 0 scofab_vco
cvco_out vco_out 0 20f
cvco_outb vco_outb 0 20f

.control
save v(ref) v(fb) v(xdut.up) v(xdut.dn) v(vprop) v(vcm) {UP_SWITCH} {DN_SWITCH}
tran 1p {stop:.6e} 0 {MAX_STEP:.3e}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.up) v(xdut.dn) {UP_SWITCH} {DN_SWITCH} v(vprop) v(vcm)
.endc
.end
"""


def main():
    includes = spice.signoff_includes()
    vdd = spice.corner()["vdd"]
    folder = spice.work_folder() / "pfdcp"
    errors = schedule()

    spice.run(deck(includes, vdd, errors), folder, "pfdcp")
    table = spice.read_table(folder / "waves.txt")
    names = list(table)
    time = table[names[0]]
    up, dn, up_current, dn_current, vprop, vcm = (table[name] for name in names[1:7])

    # CHARGE PER CYCLE
    # The pfet's drain current leaves its drain into vprop; the nfet's enters its drain from vprop.
    current = up_current - dn_current
    starts = [FIRST_EDGE + (WARMUP + REPEAT * k + REPEAT - 1) * PERIOD for k in range(len(ERRORS))]
    charges = pfdcp.cycle_charges(time, current, starts, PERIOD)
    by_error = dict(zip(ERRORS, charges))

    # OVERLAP
    overlap = 0.0
    for k in range(len(ERRORS)):
        start = FIRST_EDGE + (WARMUP + REPEAT * k) * PERIOD
        inside = (time >= start) & (time <= start + REPEAT * PERIOD)
        overlap = max(overlap, pfdcp.longest_overlap(time[inside], up[inside], dn[inside], vdd / 2))

    # FIGURES
    main_errors = [e for e in ERRORS if abs(e) >= MAIN_ERRORS[0]]
    sign_min, growth_min = pfdcp.detector_figures(main_errors, [by_error[e] for e in main_errors])
    icp = (by_error[1000e-12] - by_error[500e-12]) / 500e-12
    figures = {
        "sign_charge_min_fc": sign_min * 1e15,
        "growth_min_fc": growth_min * 1e15,
        "overlap_ps": overlap * 1e12,
        "q_up_min_fc": by_error[10e-12] * 1e15,
        "icp_ua": icp * 1e6,
    }

    # A pump whose UP charge does not grow has no pulse width to speak of, so tr is left out
    if icp > 0:
        figures["tr_ps"] = pfdcp.pulse_width(by_error[10e-12], by_error[-10e-12], 10e-12, icp) * 1e12
    else:
        print(f"tr_ps not given: UP charge fell from 500 ps to 1 ns ({icp * 1e6:.1f} uA)", file=sys.stderr)

    with open(folder / "charges.txt", "w") as report:
        report.write("te_ps charge_fc\n")
        for error in ERRORS:
            report.write(f"{error * 1e12:8.1f} {by_error[error] * 1e15:10.3f}\n")
        report.write(f"vprop - vcm at the end: {(vprop[-1] - vcm[-1]) * 1e3:.1f} mV\n")

    print(figure_lines(figures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as failure:
        print(f"pfdcp bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
