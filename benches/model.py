import concurrent.futures
import json
import math
import sys
import time
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import calibration, equations, model, spice
from scofab.measure import MeasureError, figure_lines

WORKERS = 2


def log(text):
    print(text, file=sys.stderr, flush=True)


def main():
    vdd = spice.corner()["vdd"]
    folder = spice.work_folder()
    includes = spice.signoff_includes()
    began = time.time()

    # FITS
    fit, costs = model.fit_corner(folder / "fit", includes, vdd, workers=WORKERS, log=log)
    (folder / "fit.json").write_text(json.dumps(asdict(fit), indent=2, default=str))
    fitted = time.time()
    log(f"fits: {fitted - began:.0f} s wall")
    log(f"Rp {fit.rp / 1e3:.3f} kOhm, C2 {fit.c2 * 1e12:.3f} pF, tr {fit.tr * 1e12:.1f} ps, "
        f"Icp {fit.icp_zero * 1e6:.2f} uA + {fit.icp_step * 1e6:.3f} uA a trim step")
    log(f"ring {fit.ring_hz / 1e6:.1f} MHz x ((I - {fit.ring_shunt * 1e6:.2f} uA) / {fit.ring_amps * 1e6:.2f} uA)"
        f"^{fit.ring_exponent:.3f} / (1 + {fit.band_step:.4f} band), gm {fit.gm * 1e6:.2f} uA/V")

    # COLD STARTS
    misses, details = calibration.search_misses(fit, folder / "calibration")
    for line in details:
        log(f"cold start, {line}")

    # LOOP
    program = model.build(folder / "icarus", fit)
    found = model.cases(fit)
    log(f"cases (N, band): {found}")

    def run(case):
        ratio, band = case
        began_case = time.time()
        result = model.bandwidth_case(program, folder / "icarus" / f"n{ratio}_band{band}", fit, ratio, band)
        log(f"ratio {ratio}, band {band}: counts {result['counts']}, trim {result['trim']}, code {result['code']}, "
            + ", ".join(f"trim {trim}: {corner / 1e6:.3f} MHz (+-{spread * 100:.1f} %), {peak:.2f} dB"
                        for trim, (corner, peak, spread) in sorted(result["measured"].items()))
            + f" ({time.time() - began_case:.0f} s)")
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, found))
    log(f"model loop: {time.time() - fitted:.0f} s wall")

    # FIGURES
    corners = [corner for result in results for corner, _, _ in result["measured"].values()]
    peaks = [peak for result in results for _, peak, _ in result["measured"].values()]
    spreads = [spread for result in results for _, _, spread in result["measured"].values()]
    trims = [result["trim"] for result in results]
    crossovers = [equations.crossover(fit.kvp(result["band"], result["code"]), fit.icp(result["trim"]), fit.rp,
                                      result["ratio"]) / (2 * math.pi) for result in results]
    reference = max(results, key=lambda result: result["ratio"])
    figures = {
        "bw_min_mhz": min(corners) / 1e6,
        "bw_max_mhz": max(corners) / 1e6,
        "peaking_db": max(peaks),
        "bw_uncertainty_pct": max(spreads) * 100,
        "crossover_min_mhz": min(crossovers) / 1e6,
        "crossover_max_mhz": max(crossovers) / 1e6,
        "trim_min": min(trims),
        "trim_max": max(trims),
        "ktrim": model.KTRIM,
        "ktrim_fit": model.ktrim_fit(fit),
        "kvp_mhz_per_v": fit.kvp(reference["band"], reference["code"]) / 1e6,
        "icp_ua": fit.icp(reference["trim"]) * 1e6,
        "rp_kohm": fit.rp / 1e3,
        "c2_pf": fit.c2 * 1e12,
        "fp_mhz": equations.filter_pole(fit.rp, fit.c2) / 1e6,
        "tr_ps": fit.tr * 1e12,
        "ring_fit_error_pct": fit.checks["ring_fit_error"] * 100,
        "ring_held_error_pct": fit.checks["ring_held_error"] * 100,
        "kvp_held_error_pct": fit.checks["kvp_held_error"] * 100,
        "cases": len(results),
        "search_misses": misses,
    }
    costs["fit_wall_s"] = round(fitted - began, 1)
    costs["loop_wall_s"] = round(time.time() - fitted, 1)
    (folder / "model_costs.json").write_text(json.dumps(costs, indent=2))
    print(figure_lines(figures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, model.ModelError, equations.EquationError,
            calibration.CalibrationError) as failure:
        log(f"model bench stopped: {failure}")
        sys.exit(1)
