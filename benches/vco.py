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
EDGES_HZ = (600e6, 1000e6)
TOP = (divider.RING_BAND, vco.CODES[-1], divider.RING_OFFSET)
# Until a run of this corner has been measured, windows are sized for a ring 15 % slower than the guess
# and the time step for one 35 % faster.
FIRST_SCALE = 0.85
FIRST_MARGIN = 1.35 / FIRST_SCALE
ORDER = (7, 6, 0, 1, 2, 3, 4, 5)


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
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.work_folder()
    began = time.time()
    costs = {}
    scales = []

    def timed(name, work):
        start = time.time()
        result = work()
        costs[name] = time.time() - start
        log(f"{name}: {costs[name]:.0f} s")
        return result

    # A time step too coarse for the corner's real frequency costs a whole second run, so the runs take the
    # guess from the runs of this corner that have finished.
    # Windows are sized from the slowest ratio of measured to guessed frequency so far, and the time step
    # from the fastest.
    def sizing():
        if not scales:
            return {"scale": FIRST_SCALE, "margin": FIRST_MARGIN}
        return {"scale": min(scales), "margin": vco.STEP_MARGIN * max(scales) / min(scales)}

    # DAC CURRENTS
    # Every band and the divider run at the corner's own temperature on codes from CODES, so one operating-point
    # run of the transistor DAC serves them all. The held-code runs make their own at their temperatures.
    drive = timed("dac", lambda: vco.dac_drive(vco.CODES, folder / "dac", includes, vdd))

    def band_run(band):
        points = timed(f"band{band}", lambda: vco.sweep(band_settings(band), folder, f"band{band}", includes, vdd,
                                                         drive=drive, **sizing()))
        scales.extend(vco.guess_scale([point]) for point in points)
        for point in points:
            log(f"band {point.band} code {point.code} offset {point.offset * 1e3:+.0f} mV: "
                f"{point.frequency / 1e6:.2f} MHz over {point.cycles} cycles (halves {point.drift * 100:+.3f} %), "
                f"settled {point.settled_after * 1e9:.1f} ns after the step, duty {point.duty * 100:.2f} %, "
                f"ring and DAC {point.power('vco', 'dac') * 1e3:.3f} mW, buffer {point.power('buf') * 1e3:.3f} mW")
        return points

    def divider_run(top):
        clock = divider.ring_clock(TOP[1], drive[TOP[1]], TOP[0], TOP[2], vco.START)
        return timed("divider", lambda: divider.divider_misses(folder / "divider", includes, clock, RATIOS,
                                                                top.frequency, vdd=vdd))

    def top_band_run(band):
        points = band_run(band)
        top = next(point for point in points if (point.band, point.code, point.offset) == TOP)
        return points, top, divider_run(top)

    def held_run(band, temperature):
        name = f"held_{temperature:+.0f}c"
        point = timed(name, lambda: vco.sweep([(band, 512, 0.0)], folder, name, includes, vdd,
                                              temperature=temperature, **sizing())[0])
        log(f"held band {band} code 512 at {temperature:g} C: {point.frequency / 1e6:.2f} MHz")
        return point

    def push_run(band, sign):
        supply = vdd + sign * vco.PUSH_STEP
        name = f"push_{supply * 1e3:.0f}mv"
        point = timed(name, lambda: vco.sweep([(band, vco.PUSH_CODE, 0.0)], folder, name, includes,
                                              supply=supply, **sizing())[0])
        log(f"band {band} code {vco.PUSH_CODE} at {supply:g} V: {point.frequency / 1e6:.3f} MHz "
            f"(halves {point.drift * 100:+.3f} %)")
        return point

    # TUNING TABLE
    # The divider waits for the top frequency of band 0 and follows it on the same worker, ahead of the bands
    # still queued, because it is the longest run. The held-code runs wait for the table.
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {band: pool.submit(top_band_run if band == TOP[0] else band_run, band) for band in ORDER}
        first, top, misses = jobs[TOP[0]].result()
        bands = {band: first if band == TOP[0] else job.result() for band, job in jobs.items()}
        points = [point for band in vco.BANDS for point in bands[band]]

        table = {(point.band, point.code): point.frequency for point in points if point.offset == 0}
        vco.write_table(table, folder / "tuning.csv")

        # HELD CODE OVER TEMPERATURE
        held_band = vco.nearest_band(table, NEAR_HZ)
        near, far = vco.drift_temperatures(corner["temp"])
        held = {temperature: pool.submit(held_run, held_band, temperature) for temperature in near + far}

        # SUPPLY PUSHING
        # The bias, DAC, ring, buffer and prescaler supplies move together.
        push_band = vco.pushing_band(table)
        pushed = [pool.submit(push_run, push_band, sign) for sign in (-1, 1)]
        held = {temperature: job.result().frequency for temperature, job in held.items()}
        push_low, push_high = [job.result() for job in pushed]
    log(f"wall {time.time() - began:.0f} s, runs {sum(costs.values()):.0f} s of one core")

    # FIGURES
    low, high = vco.middle_coverage(table)
    minus, plus = [next(point for point in points if (point.band, point.code, point.offset) == setting)
                   for setting in ((*vco.KVP_POINT, -vco.KVP_STEP), (*vco.KVP_POINT, vco.KVP_STEP))]
    kvp, spread = vco.kvp(minus, plus)
    near_point = min((point for point in points if point.offset == 0), key=lambda point: abs(point.frequency - NEAR_HZ))
    log(f"figures at about 1 GHz from band {near_point.band} code {near_point.code} "
        f"({near_point.frequency / 1e6:.1f} MHz); held code in band {held_band}")
    vprop_steps = [point for point in points if point.offset != 0]
    figures = {
        "fmin_mhz": min(table.values()) / 1e6,
        "fmax_mhz": max(table.values()) / 1e6,
        "overlap_pct": vco.overlap_pct(table),
        "mid_gap_mhz": vco.middle_gap(table) / 1e6,
        "mid_overlap_mhz": vco.middle_overlap(table) / 1e6,
        "mid_low_mhz": low / 1e6,
        "mid_high_mhz": high / 1e6,
        "margin_600_pct": vco.margin_inside(table, EDGES_HZ[0]),
        "margin_1000_pct": vco.margin_inside(table, EDGES_HZ[1]),
        "span_per_code_ppm": vco.span_per_code(table) * 1e6,
        "kvp_mhz_per_v": kvp / 1e6,
        "kvp_spread_pct": spread * 100,
        "settle_ns": vco.worst_settling(points) * 1e9,
        "vprop_settle_ns": max(point.settled_after for point in vprop_steps) * 1e9,
        "top_mhz": top.frequency / 1e6,
        "ring_power_mw": near_point.power("vco", "dac") * 1e3,
        "buffer_power_mw": near_point.power("buf") * 1e3,
        "duty_pct": near_point.duty * 100,
        "divider_misses": misses,
        "held_band": held_band,
        "push_band": push_band,
        "supply_pushing_mhz_per_v": vco.pushing(push_low, push_high) / 1e6,
        **vco.drift_figures(corner["temp"], table[(held_band, 512)], held),
    }
    print(figure_lines(figures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as failure:
        log(f"vco bench stopped: {failure}")
        sys.exit(1)
