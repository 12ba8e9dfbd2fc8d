"""Small PNG plots of bench results for the README."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from scofab import loop, spice, vco  # noqa: E402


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


def lock(run_folder, png, title):
    run_folder = Path(run_folder)
    settling_runs = sorted((run_folder / "settle").glob("run*/wave.txt"))
    if not settling_runs:
        raise spice.SimulationError(f"{run_folder / 'settle'} holds no settling run")
    figure, (settling, held) = pyplot.subplots(1, 2, figsize=(7, 3), dpi=100, gridspec_kw={"width_ratios": [3, 1]})
    panels = ((settling, settling_runs[-1], "settling run"),
              (held, run_folder / "transistors" / "held" / "wave.txt", "held"),
              (held, run_folder / "transistors" / "step" / "wave.txt", "200 ps step"))
    for axes, wave_path, label in panels:
        wave = spice.read_table(wave_path)
        level = max(wave["v(ref)"]) / 2
        ref_edges, errors = loop.compared(wave, level)
        axes.plot((ref_edges - ref_edges[0]) * 1e6 if axes is held else ref_edges * 1e6, errors * 1e12,
                  marker=".", markersize=4, label=label)
        axes.axhline(0, color="0.6", linewidth=0.5)
        axes.set(xlabel="time (us)")
    settling.set_title("settling run", fontsize=9)
    held.set_title("transistor runs", fontsize=9)
    held.legend(fontsize=6)
    settling.set_ylabel("fb - ref (ps)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("tuning", "lock"))
    parser.add_argument("source", help="tuning.csv of the vco bench, or the loop bench's run folder")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    {"tuning": tuning, "lock": lock}[arguments.kind](arguments.source, arguments.png, arguments.title)


if __name__ == "__main__":
    main()
