import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import sampler, spice
from scofab.measure import MeasureError, figure_lines


def main():
    includes = spice.signoff_includes()
    vdd = spice.corner()["vdd"]
    folder = spice.work_folder()
    count = 0

    def simulate(delays):
        nonlocal count
        count += 1
        name = f"run{count:02d}"
        text = spice.run(sampler.deck(includes, vdd, delays), folder / name, name)
        print(f"{name}: fb minus ref {', '.join(f'{delay * 1e12:.4f}' for delay in delays)} ps", file=sys.stderr)
        return text

    figures = sampler.Search(simulate, vdd).figures()
    print(figure_lines(figures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, sampler.SamplerError, MeasureError) as failure:
        print(f"sampler bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
