import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import divider, spice, vco
from scofab.measure import MeasureError, figure_lines

WORKERS = int(os.environ.get("SCOFAB_VCO_WORKERS", "2"))
RATIOS = (12, 13, 20)
NEAR_HZ = 1e9


def log(text):
    print(text, file=sys.stderr, flush=True)


def main():
    includes = spice.signoff_includes()
    vdd = spice.corner()["vdd"]
    folder = spice.work_folder()

    # TUNING TABLE
    points = [(band, code, 0.0) for band in vco.BANDS for code in vco.CODES]
    points += [(*vco.KVP_POINT, -vco.KVP_STEP), (*vco.KVP_POINT, vco.KVP_STEP)]

    # A point that needed a longer settling time raises it for the points that start after it.
    settle = [vco.SETTLE]

    def one(point):
        result = vco.run_point(*point, folder=folder, includes=includes, vdd=vdd, settle=settle[0])
        settle[0] = max(settle[0], result.settle)
        log(f"band {result.band} code {result.code} offset {result.offset * 1e3:+.0f} mV: "
            f"{result.frequency / 1e6:.2f} MHz, duty {result.duty * 100:.2f} %, "
            f"ring and DAC {result.power('vco', 'dac') * 1e3:.3f} mW, buffer {result.power('buf') * 1e3:.3f} mW")
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, points))

    table = {(point.band, point.code): point.frequency for point in results if point.offset == 0}
    vco.write_table(table, folder / "tuning.csv")

    # FIGURES
    low, high = vco.middle_coverage(table)
    minus, plus = [point.frequency for point in results if point.offset != 0]
    near = min((point for point in results if point.offset == 0), key=lambda point: abs(point.frequency - NEAR_HZ))
    log(f"figures at about 1 GHz from band {near.band} code {near.code} ({near.frequency / 1e6:.1f} MHz)")
    figures = {
        "fmin_mhz": min(table.values()) / 1e6,
        "fmax_mhz": max(table.values()) / 1e6,
        "overlap_pct": vco.overlap_pct(table),
        "mid_gap_mhz": vco.middle_gap(table) / 1e6,
        "mid_low_mhz": low / 1e6,
        "mid_high_mhz": high / 1e6,
        "kvp_mhz_per_v": vco.gain(minus, plus, vco.KVP_STEP) / 1e6,
        "ring_power_mw": near.power("vco", "dac") * 1e3,
        "buffer_power_mw": near.power("buf") * 1e3,
        "duty_pct": near.duty * 100,
    }

    # DIVIDER AT THE TOP FREQUENCY
    top = one((vco.BANDS[0], vco.CODES[-1], divider.RING_OFFSET))
    clock = divider.ring_clock(vco.CODES[-1], vco.BANDS[0], divider.RING_OFFSET, vco.START)
    figures["divider_misses"] = divider.divider_misses(folder / "divider", includes, clock, RATIOS,
                                                       top.frequency, vdd=vdd)
    print(figure_lines(figures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as failure:
        log(f"vco bench stopped: {failure}")
        sys.exit(1)
