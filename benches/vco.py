import concurrent.futures
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import divider, spice, vco
from scofab.measure import MeasureError, figure_lines

WORKERS = int(os.environ.get("SCOFAB_VCO_WORKERS", "2"))
RATIOS = (12, 13, 20)
NEAR_HZ = 1e9
TOP = (divider.RING_BAND, vco.CODES[-1], divider.RING_OFFSET)


def log(text):
    print(text, file=sys.stderr, flush=True)


def band_settings(band):
    settings = [(band, code, 0.0) for code in vco.CODES]
    if band == vco.KVP_POINT[0]:
        place = settings.index((*vco.KVP_POINT, 0.0)) + 1
        settings[place:place] = [(*vco.KVP_POINT, -vco.KVP_STEP), (*vco.KVP_POINT, vco.KVP_STEP)]
    if band == TOP[0]:
        settings.append(TOP)
    return settings


def main():
    includes = spice.signoff_includes()
    vdd = spice.corner()["vdd"]
    folder = spice.work_folder()
    began = time.time()
    costs = {}

    def timed(name, work):
        start = time.time()
        result = work()
        costs[name] = time.time() - start
        log(f"{name}: {costs[name]:.0f} s")
        return result

    def band_run(band):
        points = timed(f"band{band}", lambda: vco.sweep(band_settings(band), folder, f"band{band}", includes, vdd))
        for point in points:
            log(f"band {point.band} code {point.code} offset {point.offset * 1e3:+.0f} mV: "
                f"{point.frequency / 1e6:.2f} MHz over {point.cycles} cycles (halves {point.drift * 100:+.3f} %), "
                f"duty {point.duty * 100:.2f} %, ring and DAC {point.power('vco', 'dac') * 1e3:.3f} mW, "
                f"buffer {point.power('buf') * 1e3:.3f} mW")
        return points

    # The divider waits for the top frequency from band 0, so band 0 and the divider go first on one worker.
    def first_band_and_divider():
        points = band_run(TOP[0])
        top = next(point for point in points if (point.band, point.code, point.offset) == TOP)
        clock = divider.ring_clock(TOP[1], TOP[0], TOP[2], vco.START)
        misses = timed("divider", lambda: divider.divider_misses(folder / "divider", includes, clock, RATIOS,
                                                                  top.frequency, vdd=vdd))
        return points, misses

    # TUNING TABLE AND DIVIDER
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        first = pool.submit(first_band_and_divider)
        others = [pool.submit(band_run, band) for band in vco.BANDS if band != TOP[0]]
        points, misses = first.result()
        for job in others:
            points += job.result()

    table = {(point.band, point.code): point.frequency for point in points if point.offset == 0}
    vco.write_table(table, folder / "tuning.csv")
    log(f"wall {time.time() - began:.0f} s, runs {sum(costs.values()):.0f} s of one core")

    # FIGURES
    low, high = vco.middle_coverage(table)
    minus, plus = [next(point.frequency for point in points if (point.band, point.code, point.offset) == setting)
                   for setting in ((*vco.KVP_POINT, -vco.KVP_STEP), (*vco.KVP_POINT, vco.KVP_STEP))]
    near = min((point for point in points if point.offset == 0), key=lambda point: abs(point.frequency - NEAR_HZ))
    log(f"figures at about 1 GHz from band {near.band} code {near.code} ({near.frequency / 1e6:.1f} MHz)")
    figures = {
        "fmin_mhz": min(table.values()) / 1e6,
        "fmax_mhz": max(table.values()) / 1e6,
        "overlap_pct": vco.overlap_pct(table),
        "mid_gap_mhz": vco.middle_gap(table) / 1e6,
        "mid_overlap_mhz": vco.middle_overlap(table) / 1e6,
        "mid_low_mhz": low / 1e6,
        "mid_high_mhz": high / 1e6,
        "kvp_mhz_per_v": vco.gain(minus, plus, vco.KVP_STEP) / 1e6,
        "ring_power_mw": near.power("vco", "dac") * 1e3,
        "buffer_power_mw": near.power("buf") * 1e3,
        "duty_pct": near.duty * 100,
        "divider_misses": misses,
    }
    print(figure_lines(figures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as failure:
        log(f"vco bench stopped: {failure}")
        sys.exit(1)
