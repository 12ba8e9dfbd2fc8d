"""Small PNG plots of bench results for the README."""

import argparse
import math
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from scofab import jitter, spice, vco  # noqa: E402


def tuning(table_path, png, title):
    table = vco.read_table(table_path)
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for band in vco.BANDS:
        axes.plot(vco.CODES, [table[(band, code)] / 1e6 for code in vco.CODES], marker="o", markersize=3,
                  label=f"band {band}")
    axes.axvspan(256, 767, color="0.9", zorder=0)
    axes.axhspan(600, 1000, color="tab:green", alpha=0.08, zorder=0)
    axes.set(xlabel="DAC code", ylabel="output frequency (MHz)", title=title)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(png)


# LOCK TRANSIENT
# The loop bench writes lock_errors.csv with one row a compared reference edge: the run ("settling" has the
# ring and dividers as the stand-in fitted at the corner, "held" and "step" are every block as transistors),
# the edge's time in its run and its phase error.
LOCK_COLUMNS = ("run", "time_us", "error_ps")
LOCK_RUNS = ("settling", "held", "step")
LOCK_BAND_PS = 100


def write_lock_errors(path, runs):
    """lock_errors.csv from {run: (edge times in s, errors in s)}, for every run of LOCK_RUNS."""
    if set(runs) != set(LOCK_RUNS):
        raise spice.SimulationError(f"lock errors need the runs {', '.join(LOCK_RUNS)}, not {', '.join(runs)}")
    rows = [",".join(LOCK_COLUMNS)]
    for run in LOCK_RUNS:
        times, errors = runs[run]
        if len(times) != len(errors) or not len(times):
            raise spice.SimulationError(f"the {run} run has {len(times)} edges and {len(errors)} errors")
        rows += [f"{run},{time * 1e6:.6f},{error * 1e12:.2f}" for time, error in zip(times, errors)]
    Path(path).write_text("\n".join(rows) + "\n")


def read_lock_errors(path):
    """{run: (times in us, errors in ps)} from the loop bench's lock_errors.csv; every run must be present."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(name.strip() for name in lines[0].split(",")) != LOCK_COLUMNS:
        raise spice.SimulationError(f"{path} does not start with the columns {','.join(LOCK_COLUMNS)}")
    found = {run: ([], []) for run in LOCK_RUNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(LOCK_COLUMNS) or fields[0] not in found:
            raise spice.SimulationError(f"{path} line {number} is not a row of a known run: {line!r}")
        try:
            time, error = float(fields[1]), float(fields[2])
        except ValueError:
            raise spice.SimulationError(f"{path} line {number} holds no numbers: {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(error)):
            raise spice.SimulationError(f"{path} line {number} holds a value that is not finite: {line!r}")
        found[fields[0]][0].append(time)
        found[fields[0]][1].append(error)
    for run, (times, _) in found.items():
        if not times:
            raise spice.SimulationError(f"{path} holds no edge of the {run} run")
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise spice.SimulationError(f"the {run} run's edges in {path} are not in time order")
    return {run: (numpy.array(times), numpy.array(errors)) for run, (times, errors) in found.items()}


def lock(errors_path, png, title):
    found = read_lock_errors(errors_path)
    figure, (settling, held) = pyplot.subplots(1, 2, figsize=(7, 3), dpi=100, gridspec_kw={"width_ratios": [3, 1]})
    panels = ((settling, "settling", "settling"), (held, "held", "held"), (held, "step", "200 ps step"))
    for axes in (settling, held):
        axes.axhspan(-LOCK_BAND_PS, LOCK_BAND_PS, color="tab:green", alpha=0.1, zorder=0)
        axes.axhline(0, color="0.6", linewidth=0.5)
        axes.set(xlabel="time (us)")
    for axes, run, label in panels:
        times, errors = found[run]
        axes.plot(times - (times[0] if axes is held else 0), errors, marker=".", markersize=4, linewidth=0.8,
                  label=label)
    held.legend(fontsize=6, loc="lower right")
    low = min(-1.2 * LOCK_BAND_PS, *(float(numpy.min(found[run][1])) for run in LOCK_RUNS))
    high = max(1.2 * LOCK_BAND_PS, *(float(numpy.max(found[run][1])) for run in LOCK_RUNS))
    for axes in (settling, held):
        axes.set_ylim(low - 20, high + 20)
    settling.set_title("settling run: ring and dividers fitted at the corner, other blocks transistors", fontsize=8)
    held.set_title("every block transistors", fontsize=8)
    settling.set_ylabel("fb - ref (ps), band +-100 ps")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


# PHASE NOISE
# The model bench writes the budget's phase noise by source to jitter/phase_noise.txt in its run folder.

def phase_noise(run_folder, png, title):
    frequencies, densities = jitter.read_phase_noise(Path(run_folder) / "jitter" / jitter.PHASE_NOISE)
    keep = (frequencies >= jitter.LOW_HZ) & (frequencies <= jitter.HIGH_HZ)
    if numpy.count_nonzero(keep) < 2:
        raise jitter.JitterError(f"{run_folder} has too few frequencies from {jitter.LOW_HZ:g} to {jitter.HIGH_HZ:g} Hz")
    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=90)

    # L(f) is half the one-sided phase density
    for name, density in densities.items():
        axes.semilogx(frequencies[keep], 10 * numpy.log10(density[keep] / 2 + 1e-30), label=name.replace("_", " "))
    total = sum(densities.values())
    axes.semilogx(frequencies[keep], 10 * numpy.log10(total[keep] / 2 + 1e-30), color="black", linewidth=1.5,
                  label="total")
    axes.set(xlabel="offset (Hz)", ylabel="L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -170))
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("tuning", "lock", "phase-noise"))
    parser.add_argument("source", help="tuning.csv of the vco bench, lock_errors.csv of the loop bench, or a model "
                                       "bench run folder")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    {"tuning": tuning, "lock": lock, "phase-noise": phase_noise}[arguments.kind](arguments.source, arguments.png,
                                                                                 arguments.title)


if __name__ == "__main__":
    main()
