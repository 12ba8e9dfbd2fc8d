import concurrent.futures
import json
import math
import multiprocessing
import os
import resource
import sys
import threading
import time
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import calibration, equations, jitter, model, spice
from scofab import temperature
from scofab.measure import MeasureError, figure_lines

# Two workers for the bench's own runs and two for the jitter budget beside them. The fits come before the
# budget starts, so they take all four.
WORKERS = 2
FIT_WORKERS = 2 * WORKERS


def log(text):
    print(text, file=sys.stderr, flush=True)


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def jitter_budget(folder, header, netlist, vdd, fit):
    """The budget in its own process, so that its runs' CPU time can be told from the rest of the bench."""
    began = time.time()
    result = jitter.budget(folder, header, netlist, vdd, fit, workers=WORKERS, log=log)
    spent = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children_seconds() + spent.ru_utime + spent.ru_stime
    return result, {"wall_s": round(time.time() - began, 1), "cpu_s": round(cpu, 1)}


def main():
    vdd = spice.corner()["vdd"]
    corner_temperature = spice.corner()["temp"]
    folder = spice.work_folder()
    includes = spice.signoff_includes()
    began = time.time()
    parts = {}
    lock = threading.Lock()

    def timed(part, work, *arguments):
        """Run one job of a part, adding its wall time and the CPU time of its harness runs to the part."""
        began_job, spent = time.time(), model.thread_seconds()
        result = work(*arguments)
        wall, cpu = time.time() - began_job, model.thread_seconds() - spent
        with lock:
            totals = parts.setdefault(part, {"jobs": 0, "wall_s": 0.0, "harness_cpu_s": 0.0})
            totals["jobs"] += 1
            totals["wall_s"] += wall
            totals["harness_cpu_s"] += cpu
        return result

    # FITS
    fit, costs = model.fit_corner(folder / "fit", includes, vdd, workers=FIT_WORKERS, log=log)
    (folder / "fit.json").write_text(json.dumps(asdict(fit), indent=2, default=str))
    fitted = time.time()
    fit_cpu = children_seconds()
    log(f"fits: {fitted - began:.0f} s wall, {fit_cpu:.0f} s CPU")
    log(f"Rp {fit.rp / 1e3:.3f} kOhm, C2 {fit.c2 * 1e12:.3f} pF, tr {fit.tr * 1e12:.1f} ps, "
        f"Icp {fit.icp_zero * 1e6:.2f} uA + {fit.icp_step * 1e6:.3f} uA a trim step")
    log(f"ring {fit.ring_hz / 1e6:.1f} MHz x ((I - {fit.ring_shunt * 1e6:.2f} uA) / {fit.ring_amps * 1e6:.2f} uA)"
        f"^{fit.ring_exponent:.3f} / (1 + {fit.band_step:.4f} band), gm {fit.gm * 1e6:.2f} uA/V")

    # JITTER BUDGET
    # An estimate from the ring's impulse sensitivity and .noise, not the seeded-noise run of the loop. It
    # takes two workers of its own beside the rest of the bench and lasts about as long. The process is
    # forked while the bench has no other thread.
    budget_pool = concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork"))
    budget_job = budget_pool.submit(jitter_budget, folder / "jitter", os.environ["SIGNOFF_HEADER"],
                                    os.environ["SIGNOFF_NETLIST"], vdd, fit)

    # BUILDS, COLD STARTS AND HELD-CODE DRIFT
    # The Verilator build goes first, as the longest job, and the cold starts last, as the shortest.
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        loop_build = pool.submit(timed, "loop_build", model.verilate, folder / "verilator", fit)
        held_band, jobs = temperature.held_runs(pool, fit, folder / "drift", includes, vdd, corner_temperature)

        def cold_starts():
            logic = calibration.build(folder / "calibration", fit)
            return logic, calibration.search_misses(fit, folder / "calibration", program=logic)

        cold = pool.submit(timed, "cold_starts", cold_starts)
        held = {degrees: job.result() for degrees, job in jobs.items()}
        logic, (misses, details) = cold.result()
        program = loop_build.result()
    prepared = time.time()
    prepared_cpu = children_seconds() - fit_cpu
    for line in details:
        log(f"cold start, {line}")
    table = temperature.drift_table(corner_temperature, held[corner_temperature], held)
    log(f"held band {held_band} code 512: " + ", ".join(f"{degrees:g} C {held[degrees] / 1e6:.2f} MHz ({(ratio - 1) * 100:+.2f} %)"
                                                       for degrees, ratio in table))
    log(f"builds, cold starts and held-code drift: {prepared - fitted:.0f} s wall, {prepared_cpu:.0f} s CPU")

    # A budget that has failed by now stops the bench before the ramps.
    if budget_job.done():
        budget_job.result()

    # WAKES ON TRANSISTORS
    # The whole scofab_pll woken from a long standby at the cold starts' locks gives the ring model its
    # restart and its loss at the pump's return for the wakes below.
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        woken = timed("transistor_wakes", model.wake_runs, pool, folder / "wake", includes, vdd,
                      temperature.lock_points(folder / "calibration", model.WAKE_RATIOS), log)
    transistors_woken = time.time()
    woken_cpu = children_seconds() - fit_cpu - prepared_cpu
    log(f"wakes on transistors: {transistors_woken - prepared:.0f} s wall, {woken_cpu:.0f} s CPU")

    # TEMPERATURE RAMPS, WAKES AND THE LOOP
    locks = temperature.cold_locks(folder / "calibration", calibration.RATIOS)
    margins = temperature.predicted_margins(fit, locks, table, corner_temperature)
    for ratio, ends in margins.items():
        log(f"N = {ratio}, band {locks[ratio][0]}, code {locks[ratio][1]}: predicted rail distance "
            + ", ".join(f"{value:.1f} LSB to {end:g} C" for end, value in ends.items()))
    ramps = []
    for end in temperature.ramp_ends(corner_temperature):
        ratio = temperature.worst_ratio(margins, end)
        band, code = locks[ratio]
        lines, rate = temperature.ramp_plan(fit, band, ratio, code, table, corner_temperature, end)
        ramps.append((ratio, end, lines, rate))
    inward = [degrees for degrees, _ in table if abs(abs(degrees - corner_temperature) - temperature.INWARD) < 1e-6]
    wakes = [(ratio, degrees) for degrees in inward for ratio in calibration.RATIOS]
    found = model.cases(fit)
    log(f"cases (N, band): {found}")

    def ramp_run(ratio, end, lines, rate):
        began_ramp = time.time()
        record = temperature.ramp(logic, folder / "temperature" / f"ramp_n{ratio}_{end:+.0f}c", ratio, table,
                                  corner_temperature, lines)
        log(f"ramp at N = {ratio} to {end:g} C at {rate:.1f} C/ms over {record['cycles']} cycles: code "
            f"{record['start']} to {record['final']}, lowest {record['lowest']}, highest {record['highest']}, "
            f"{record['losses']} losses of lock ({time.time() - began_ramp:.0f} s)")
        return record

    def wake_run(ratio, degrees):
        settings = model.wake_settings(woken, ratio)
        record = temperature.wake(logic, folder / "temperature" / f"wake_n{ratio}_{degrees:+.0f}c", ratio, table,
                                  corner_temperature, degrees, settings)
        log(f"wake at N = {ratio} to {degrees:g} C (drift {(record['drift'] - 1) * 100:+.2f} %, restart "
            f"{settings['restart_ns']} ns, pump loss {settings['pump_loss_ns']} ns): code {record['code']} "
            f"to {record['to_code']}, first window after the wake {record['first']} of {temperature.WINDOW}, "
            f"within 100 ps after {record['us']:.2f} us"
            + (f", {len(record['failed'])} checks failed before standby" if record["failed"] else ""))
        return record

    def case_run(case):
        ratio, band = case
        began_case = time.time()
        result = model.bandwidth_case(program, folder / "verilator" / f"n{ratio}_band{band}", fit, ratio, band)
        log(f"ratio {ratio}, band {band}: counts {result['counts']}, trim {result['trim']}, code {result['code']}, "
            + ", ".join(f"trim {trim}: {corner / 1e6:.3f} MHz (+-{spread * 100:.1f} %), {peak:.2f} dB"
                        for trim, (corner, peak, spread) in sorted(result["measured"].items()))
            + f", {result['third_records']} frequencies read a third time ({time.time() - began_case:.0f} s)")
        return result

    # The ramps are by far the longest runs, so they start first and the short runs fill in beside them.
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ramp_jobs = [pool.submit(timed, "ramps", ramp_run, *ramp) for ramp in ramps]
        wake_jobs = [pool.submit(timed, "wakes", wake_run, *case) for case in wakes]
        case_jobs = [pool.submit(timed, "bandwidth_cases", case_run, case) for case in found]
        ramp_records = [job.result() for job in ramp_jobs]
        wake_records = [job.result() for job in wake_jobs]
        results = [job.result() for job in case_jobs]
    finished = time.time()
    run_cpu = children_seconds() - fit_cpu - prepared_cpu - woken_cpu
    log(f"ramps, wakes and bandwidth cases: {finished - transistors_woken:.0f} s wall, {run_cpu:.0f} s CPU")

    budget, budget_cost = budget_job.result()
    budget_pool.shutdown()
    log("jitter budget (estimate): " + ", ".join(f"{name} {value:.2f} ps" for name, value in budget.sources_ps.items())
        + f", total {budget.total_ps:.2f} ps; {budget_cost['wall_s']:.0f} s wall, {budget_cost['cpu_s']:.0f} s CPU, "
        f"ended {time.time() - finished:.0f} s after the rest of the bench")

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
        "wake_ring_first_ns": max(found.ring_first for found in woken.values()) * 1e9,
        "wake_fb_after_ref_ns": max(found.lateness[0] for found in woken.values()) * 1e9,
        "wake_fb_latest_ns": max(max(found.lateness) for found in woken.values()) * 1e9,
        "wake_pump_loss_ns": max(found.pump_loss for found in woken.values()) * 1e9,
        "kvp_held_error_pct": fit.checks["kvp_held_error"] * 100,
        "cases": len(results),
        "search_misses": misses,
    }
    figures.update({
        "rail_margin_lsb": temperature.rail_margin(ramp_records),
        "rail_margin_predicted_lsb": min(min(ends.values()) for ends in margins.values()),
        "ramp_rate_c_per_ms": min(rate for _, _, _, rate in ramps),
        "ramp_losses": sum(record["losses"] for record in ramp_records),
        "relock_us": temperature.relock_time(wake_records),
        "wake_window_misses": temperature.window_misses(wake_records),
        "held_drift_down_pct": (table[0][1] - 1) * 100,
        "held_drift_up_pct": (table[-1][1] - 1) * 100,
    })
    figures.update(jitter.figures(budget))

    # COSTS
    # The drift runs are ngspice, so their CPU time is the stage's total less the harness runs beside them.
    costs = {"fit_runs_wall_s": costs, "parts": {part: {key: round(value, 1) for key, value in totals.items()}
                                                for part, totals in sorted(parts.items())}}
    costs["parts"]["held_drift"] = {"jobs": len(held), "ngspice_cpu_s": round(
        prepared_cpu - parts["loop_build"]["harness_cpu_s"] - parts["cold_starts"]["harness_cpu_s"], 1)}
    costs["stages"] = {
        "fits": {"wall_s": round(fitted - began, 1), "cpu_s": round(fit_cpu, 1)},
        "builds_cold_starts_drift": {"wall_s": round(prepared - fitted, 1), "cpu_s": round(prepared_cpu, 1)},
        "transistor_wakes": {"wall_s": round(transistors_woken - prepared, 1), "cpu_s": round(woken_cpu, 1)},
        "ramps_wakes_cases": {"wall_s": round(finished - transistors_woken, 1), "cpu_s": round(run_cpu, 1)},
        "jitter_budget": {**budget_cost, "runs_wall_s": budget.costs},
    }
    costs["total"] = {"wall_s": round(time.time() - began, 1),
                      "cpu_s": round(children_seconds() + sum(os.times()[:2]), 1)}
    (folder / "model_costs.json").write_text(json.dumps(costs, indent=2))
    log(f"model bench: {costs['total']['wall_s']:.0f} s wall, {costs['total']['cpu_s']:.0f} s CPU")
    print(figure_lines(figures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, model.ModelError, equations.EquationError,
            calibration.CalibrationError, jitter.JitterError) as failure:
        log(f"model bench stopped: {failure}")
        sys.exit(1)
